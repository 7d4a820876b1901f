ring mux: the idle injection pair's saturation against its current
.param band=32
.param fine=512

vcc vcc 0 {vcc}
vccr vccr 0 {vcc}
vccd vccd 0 {vcc}
vdd vdd 0 {vdd}

* code bits through the logic's output stage
.include $ROOT/bench/common/code_driver.inc
.include $ROOT/bench/common/code_buffers.inc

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

* stand-in loads on rec and tap
.include $ROOT/bench/common/ring_loads.inc

* DAC bias hints for the operating point
.include $ROOT/bench/common/dac_nodeset.inc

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
