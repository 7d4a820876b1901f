ring and tail DAC, one code pair
.param band=32
.param fine=512

vcc vcc 0 {vcc}
vccr vccr 0 {vcc}
vccd vccd 0 {vcc}
vdd vdd 0 {vdd}

* code bits through the logic's output stage
.include $ROOT/bench/common/code_driver.inc
vb0 b0 0 {vdd*(floor(band/1)-2*floor(band/2))}
vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 b3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vb4 b4 0 {vdd*(floor(band/16)-2*floor(band/32))}
vb5 b5 0 {vdd*(floor(band/32)-2*floor(band/64))}
vf0 f0 0 {vdd*(floor(fine/1)-2*floor(fine/2))}
vf1 f1 0 {vdd*(floor(fine/2)-2*floor(fine/4))}
vf2 f2 0 {vdd*(floor(fine/4)-2*floor(fine/8))}
vf3 f3 0 {vdd*(floor(fine/8)-2*floor(fine/16))}
vf4 f4 0 {vdd*(floor(fine/16)-2*floor(fine/32))}
vf5 f5 0 {vdd*(floor(fine/32)-2*floor(fine/64))}
vf6 f6 0 {vdd*(floor(fine/64)-2*floor(fine/128))}
vf7 f7 0 {vdd*(floor(fine/128)-2*floor(fine/256))}
vf8 f8 0 {vdd*(floor(fine/256)-2*floor(fine/512))}
vf9 f9 0 {vdd*(floor(fine/512)-2*floor(fine/1024))}
xbb0 b0 band0 code_driver
xbb1 b1 band1 code_driver
xbb2 b2 band2 code_driver
xbb3 b3 band3 code_driver
xbb4 b4 band4 code_driver
xbb5 b5 band5 code_driver
xbf0 f0 fine0 code_driver
xbf1 f1 fine1 code_driver
xbf2 f2 fine2 code_driver
xbf3 f3 fine3 code_driver
xbf4 f4 fine4 code_driver
xbf5 f5 fine5 code_driver
xbf6 f6 fine6 code_driver
xbf7 f7 fine7 code_driver
xbf8 f8 fine8 code_driver
xbf9 f9 fine9 code_driver

xdac band0 band1 band2 band3 band4 band5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ tail0 tail1 tail2 tail3 hold0 hold1 hold2 hold3 tail4 vccd vdd 0 tail_dac

* inj and sel held as CML through 400 ohm, sel low
rinjp vcc inj_p 400
rinjn vcc inj_n 400
iinjp inj_p 0 0.75m
rselp vcc sel_p 400
rseln vcc sel_n 400
iselp sel_p 0 0.75m
xring inj_p inj_n sel_p sel_n rec_p rec_n tap_p tap_n
+ tail0 tail1 tail2 tail3 hold0 hold1 hold2 hold3 tail4 vccr 0 ring

* TDC data pair stand-in on rec
xl1 vcc rec_p el1 0 npn13G2 Nx=1
xl2 vcc rec_n el1 0 npn13G2 Nx=1
il1 el1 0 0.3m
* divider and outbuf stand-ins on tap
xl3 vcc tap_p el3 0 npn13G2 Nx=1
xl4 vcc tap_n el3 0 npn13G2 Nx=1
il3 el3 0 0.3m
xl5 vcc tap_p el5 0 npn13G2 Nx=1
xl6 vcc tap_n el5 0 npn13G2 Nx=1
il5 el5 0 0.3m

* DAC bias hints for the operating point
.nodeset v(xdac.nb)=0.727 v(xdac.pg)=1.30 v(xdac.pc)=1.40 v(xdac.d2)=1.45 v(xdac.d1)=0.727
+ v(xdac.ec)=0.70 v(xdac.vbn)=0.287 v(xdac.vfn)=0.11 v(xdac.pda)=1.44 v(xdac.pdb)=1.62
+ v(xdac.vba)=1.39 v(xdac.vbb)=1.36 v(xdac.vbt)=1.41 v(xdac.c2)=1.09 v(xdac.e2)=0.055
+ v(xdac.ed)=0.585 v(xdac.edt)=0.593 v(xdac.suma)=0.43 v(xdac.sumb)=0.46

* start-up kick
ikick 0 xring.s1_p pulse(0 0.3m 0.2n 20p 20p 50p 1)
bdiff diff 0 v=v(rec_p)-v(rec_n)

.control
tran 5p 15n 0 5p
meas tran tcyc trig v(diff) val=0 rise=1 td=8n targ v(diff) val=0 rise=9 td=8n
meas tran vhi max v(rec_p) from=9n to=15n
meas tran vlo min v(rec_p) from=9n to=15n
meas tran iring avg i(vccr) from=9n to=15n
meas tran idac avg i(vccd) from=9n to=15n
let freq_ghz = 8/tcyc/1e9
let swing_mv = (vhi-vlo)*1000
let vcc_ma = -iring*1000
let dac_vcc_ma = -idac*1000
print freq_ghz swing_mv vcc_ma dac_vcc_ma
.endc
.end
