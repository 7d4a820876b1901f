ring mux: the idle injection pair's saturation against its current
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
save all
save @q.xring.xqi1.qnpn13g2[ic]
save @q.xring.xqi2.qnpn13g2[ic]
save @q.xring.xqs1.qnpn13g2[ic] @q.xring.xqs2.qnpn13g2[ic]
tran 5p 12n 0 5p

* window after start-up
let w = time gt 6n
let lo = -10*(1 - w)

* idle pair, sel low: collector and base of each device against the shared emitter
let vce1 = v(xring.mux_n) - v(xring.einj)
let vce2 = v(xring.mux_p) - v(xring.einj)
let vbc1 = v(inj_p) - v(xring.mux_n)
let vbc2 = v(inj_n) - v(xring.mux_p)
let ic1 = @q.xring.xqi1.qnpn13g2[ic]
let ic2 = @q.xring.xqi2.qnpn13g2[ic]
let tail4_ma = mean(@q.xring.xqs1.qnpn13g2[ic] + @q.xring.xqs2.qnpn13g2[ic])*1000
let idle_vce_min = vecmin(vce1*w + 10*(1 - w))
let v2 = vecmin(vce2*w + 10*(1 - w))
if v2 < idle_vce_min
  let idle_vce_min = v2
end
let idle_vbc_max = vecmax(vbc1*w + lo)
let v2 = vecmax(vbc2*w + lo)
if v2 > idle_vbc_max
  let idle_vbc_max = v2
end

* current of each idle device while under 0.3 V, against tail4
let sat1 = w*(vce1 lt 0.3)
let sat2 = w*(vce2 lt 0.3)
let idle_sat_ua = vecmax(ic1*sat1 + ic2*sat2)*1e6
let idle_share_pct = idle_sat_ua/1000/tail4_ma*100
let sat_time_pct = mean(sat1 + sat2)/mean(w)*100

print idle_vce_min idle_vbc_max idle_sat_ua tail4_ma idle_share_pct sat_time_pct
.endc
.end
