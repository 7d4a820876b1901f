ring and tail DAC, device voltages at one code pair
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

* npn collector and emitter pairs are listed in the control block
* start-up kick
ikick 0 xring.s1_p pulse(0 0.3m 0.2n 20p 20p 50p 1)
bdiff diff 0 v=v(rec_p)-v(rec_n)

.control
tran 5p 12n 0 5p

* npn13G2 devices as collector and emitter nodes, with 0 for the idle inj pair, which is
* off while sel is held low and stays out of vce_min_active
set plus = ( xring.s1_n xring.s1_p xring.s1_p xring.s1_n )
set minus = ( tail0 tail0 hold0 hold0 )
set active = ( 1 1 1 1 )
set plus = ( $plus xring.s2_n xring.s2_p xring.s2_p xring.s2_n )
set minus = ( $minus tail1 tail1 hold1 hold1 )
set active = ( $active 1 1 1 1 )
set plus = ( $plus xring.s3_n xring.s3_p xring.s3_p xring.s3_n )
set minus = ( $minus tail2 tail2 hold2 hold2 )
set active = ( $active 1 1 1 1 )
set plus = ( $plus rec_n rec_p rec_p rec_n )
set minus = ( $minus tail3 tail3 hold3 hold3 )
set active = ( $active 1 1 1 1 )
set plus = ( $plus xring.mux_n xring.mux_p xring.mux_n xring.mux_p xring.erec xring.einj )
set minus = ( $minus xring.erec xring.erec xring.einj xring.einj tail4 tail4 )
set active = ( $active 1 1 0 0 1 1 )
set plus = ( $plus vccr vccr )
set minus = ( $minus tap_p tap_n )
set active = ( $active 1 1 )
set plus = ( $plus tail0 hold0 tail1 hold1 tail2 hold2 tail3 hold3 tail4 )
set minus = ( $minus xdac.e0 xdac.e0 xdac.e1 xdac.e1 xdac.e2t xdac.e2t xdac.e3 xdac.e3 xdac.e4 )
set active = ( $active 1 1 1 1 1 1 1 1 1 )
set plus = ( $plus xdac.c2 xdac.pc xdac.pda xdac.pdb xdac.d2 )
set minus = ( $minus xdac.e2 xdac.ec xdac.suma xdac.sumb xdac.d1 )
set active = ( $active 1 1 1 1 1 )

* lowest and highest VCE of each over the settled window
let vce_min = 10
let vce_max = -10
let vce_min_active = 10
let k = 1
while k <= $#plus
  set collector = $plus[$&k]
  set emitter = $minus[$&k]
  let dv = v($collector)-v($emitter)
  meas tran lo min dv from=6n to=12n
  meas tran hi max dv from=6n to=12n
  if $active[$&k]
    if lo < vce_min_active
      let vce_min_active = lo
    end
  end
  if lo < vce_min
    let vce_min = lo
    set worst_lo = "{$collector}_{$emitter}"
  end
  if hi > vce_max
    let vce_max = hi
    set worst_hi = "{$collector}_{$emitter}"
  end
  let k = k + 1
end

meas tran suma_max max v(xdac.suma) from=6n to=12n
meas tran sumb_max max v(xdac.sumb) from=6n to=12n
let lv_max = suma_max
if sumb_max > lv_max
  let lv_max = sumb_max
end
if v(vdd)[0] > lv_max
  let lv_max = v(vdd)[0]
end
echo lowest vce at $worst_lo highest at $worst_hi
print vce_min vce_max lv_max
print vce_min_active
.endc
.end
