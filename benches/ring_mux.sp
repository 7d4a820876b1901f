ring with sel held high, inj passes through the mux
.param band=32
.param fine=512

vcc vcc 0 {vcc}
vccr vccr 0 {vcc}
vccd vccd 0 {vcc}
vdd vdd 0 {vdd}

* code bits through kit buffers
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
xbb0 band0 b0 vdd 0 sg13g2_buf_1
xbb1 band1 b1 vdd 0 sg13g2_buf_1
xbb2 band2 b2 vdd 0 sg13g2_buf_1
xbb3 band3 b3 vdd 0 sg13g2_buf_1
xbb4 band4 b4 vdd 0 sg13g2_buf_1
xbb5 band5 b5 vdd 0 sg13g2_buf_1
xbf0 fine0 f0 vdd 0 sg13g2_buf_1
xbf1 fine1 f1 vdd 0 sg13g2_buf_1
xbf2 fine2 f2 vdd 0 sg13g2_buf_1
xbf3 fine3 f3 vdd 0 sg13g2_buf_1
xbf4 fine4 f4 vdd 0 sg13g2_buf_1
xbf5 fine5 f5 vdd 0 sg13g2_buf_1
xbf6 fine6 f6 vdd 0 sg13g2_buf_1
xbf7 fine7 f7 vdd 0 sg13g2_buf_1
xbf8 fine8 f8 vdd 0 sg13g2_buf_1
xbf9 fine9 f9 vdd 0 sg13g2_buf_1

xdac band0 band1 band2 band3 band4 band5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ tail0 tail1 tail2 tail3 hold0 hold1 hold2 hold3 tail4 vccd vdd 0 tail_dac

* inj as a 1 GHz CML clock with 30 ps edges, sel held high
* The loop has one twist, so a rising inj_p comes back as a falling rec_p.
rinjp vcc inj_p 400
rinjn vcc inj_n 400
iinjp inj_p 0 pulse(0.75m 0 0.2n 30p 30p 470p 1n)
iinjn inj_n 0 pulse(0 0.75m 0.2n 30p 30p 470p 1n)
rselp vcc sel_p 400
rseln vcc sel_n 400
iseln sel_n 0 0.75m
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

bdiff diff 0 v=v(rec_p)-v(rec_n)
binj dinj 0 v=v(inj_p)-v(inj_n)

.control
tran 5p 8n 0 5p
meas tran tcyc trig v(diff) val=0 rise=2 targ v(diff) val=0 rise=6
meas tran tinj trig v(dinj) val=0 rise=5 targ v(diff) val=0 fall=5
meas tran vhi max v(rec_p) from=4n to=8n
meas tran vlo min v(rec_p) from=4n to=8n
let rec_freq_ghz = 4/tcyc/1e9
let inj_to_rec_ps = tinj*1e12
let swing_mv = (vhi-vlo)*1000
print rec_freq_ghz inj_to_rec_ps swing_mv
.endc
.end
