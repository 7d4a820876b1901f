TDC latch: the idle half's saturation against its current
* The clock runs at 12 data periods plus a 0.5 ps step, so each sample lands
* 0.5 ps later on the 2.45 GHz data edge than the one before.
* aperture_ps is the sampling instant minus the clock crossing, both taken at the
* TDC pins, so a positive value means the latch samples after the crossing.

.param tdata=408.1633p step=0.5p nsample=6 xfirst=-6p
.param tclock={12*tdata+step}
.csparam nsample={nsample}
.csparam step={step}
.csparam tdata={tdata}
.csparam vddc={vdd}

Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}

* data source stage
Vsp sp 0 pulse({vcc-0.35} {vcc} 0 40p 40p {tdata/2-40p} {tdata})
Vsn sn 0 pulse({vcc} {vcc-0.35} 0 40p 40p {tdata/2-40p} {tdata})
Rsp sp bp 100
Rsn sn bn 100
Xs1 d_n bp ts 0 npn13G2 Nx=2
Xs2 d_p bn ts 0 npn13G2 Nx=2
* Resistor tails here, because an ideal current source tail stopped the run with a
* time-step failure in the source pair when a clock edge met a data edge.
Rts ts 0 2k
Xlsp vcc d_p 0 rppd w=1u l=1.2u
Xlsn vcc d_n 0 rppd w=1u l=1.2u

* mux recirculating pair as seen from stage 4
Xm1 mo_n d_p tm 0 npn13G2 Nx=2
Xm2 mo_p d_n tm 0 npn13G2 Nx=2
Rtm tm 0 2k
Rmp vcc mo_p 375
Rmn vcc mo_n 375
cw_d_p d_p 0 8f
cw_d_n d_n 0 8f

* clock source stage
Vcp cp0 0 pulse({vcc-0.35} {vcc} {3*tdata+5p+xfirst} 30p 30p {tclock/2} {tclock})
Vcn cn0 0 pulse({vcc} {vcc-0.35} {3*tdata+5p+xfirst} 30p 30p {tclock/2} {tclock})
Rcp cp0 bcp 100
Rcn cn0 bcn 100
Xc1 clk_n bcp tc 0 npn13G2 Nx=2
Xc2 clk_p bcn tc 0 npn13G2 Nx=2
Rtc tc 0 2k
Xlcp vcc clk_p 0 rppd w=1u l=1.2u
Xlcn vcc clk_n 0 rppd w=1u l=1.2u
cw_clk_p clk_p 0 8f
cw_clk_n clk_n 0 8f

* CMOS clock
Vck ck0 0 pulse(0 {vdd} {3*tdata-30p+xfirst} 30p 30p {tclock/2} {tclock})
Xbk clk_cmos ck0 vdd 0 sg13g2_buf_1

* device under test
X1 clk_p clk_n d_p d_n q clk_cmos vcc vdd 0 tdc
Cq q 0 5f

* differential probes
Eck ckd 0 clk_p clk_n 1
Edd dd 0 d_p d_n 1
Ell ll 0 x1.lp x1.ln 1

.tran 2p {3*tdata+nsample*tclock+1n} 0 6p
.option method=trap reltol=5e-4


.control
save all
save @q.x1.xqd1.qnpn13g2[ic]
save @q.x1.xqd2.qnpn13g2[ic]
save @q.x1.xqr1.qnpn13g2[ic]
save @q.x1.xqr2.qnpn13g2[ic]
save @q.x1.xqt.qnpn13g2[ic]
run

* after the first sample
let w = time gt (3*tdata + 1n)
let tail_ua = mean(@q.x1.xqt.qnpn13g2[ic])*1e6

* VCE of each latch device and its current while under 0.3 V
let worst_vce = 10
let worst_ua = 0
* xqd1
let vce = v(x1.ln) - v(x1.ed)
let ic = @q.x1.xqd1.qnpn13g2[ic]
let sat = w*(vce lt 0.3)
let low = vecmin(vce*w + 10*(1 - w))
if low < worst_vce
  let worst_vce = low
end
let high = vecmax(ic*sat)*1e6
if high > worst_ua
  let worst_ua = high
end

* xqd2
let vce = v(x1.lp) - v(x1.ed)
let ic = @q.x1.xqd2.qnpn13g2[ic]
let sat = w*(vce lt 0.3)
let low = vecmin(vce*w + 10*(1 - w))
if low < worst_vce
  let worst_vce = low
end
let high = vecmax(ic*sat)*1e6
if high > worst_ua
  let worst_ua = high
end

* xqr1
let vce = v(x1.ln) - v(x1.er)
let ic = @q.x1.xqr1.qnpn13g2[ic]
let sat = w*(vce lt 0.3)
let low = vecmin(vce*w + 10*(1 - w))
if low < worst_vce
  let worst_vce = low
end
let high = vecmax(ic*sat)*1e6
if high > worst_ua
  let worst_ua = high
end

* xqr2
let vce = v(x1.lp) - v(x1.er)
let ic = @q.x1.xqr2.qnpn13g2[ic]
let sat = w*(vce lt 0.3)
let low = vecmin(vce*w + 10*(1 - w))
if low < worst_vce
  let worst_vce = low
end
let high = vecmax(ic*sat)*1e6
if high > worst_ua
  let worst_ua = high
end
let idle_vce_min = worst_vce
let idle_sat_ua = worst_ua
let idle_share_pct = worst_ua/tail_ua*100
print idle_vce_min idle_sat_ua tail_ua idle_share_pct
.endc
.end
