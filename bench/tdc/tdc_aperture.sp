* TDC sampling instant, metastable window and resolution
* The clock runs at 12 data periods plus a 0.5 ps step, so each sample lands
* 0.5 ps later on the 2.45 GHz data edge than the one before.
* aperture_ps is the sampling instant minus the clock crossing, both taken at the
* TDC pins, so a positive value means the latch samples after the crossing.

.param tdata=408.1633p step=0.5p nsample=24 xfirst=-6p
.param tclock={12*tdata+step}
.csparam nsample={nsample}
.csparam step={step}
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
run

* one decision a sample
let n = 1
let nmax = nsample
let xs = vector(nmax)
let early = vector(nmax)
let late = vector(nmax)
let tres = vector(nmax)
let qs = vector(nmax)
let tqs = vector(nmax)
let qlast = 0
while n <= nmax
  let i = n - 1
  meas tran tc when v(ckd)=0 rise=$&n
  let tfrom = tc - 200p
  meas tran td when v(dd)=0 rise=1 td=$&tfrom
  let at1 = tc + 40p
  meas tran lat1 find v(ll) at=$&at1
  let at2 = tc + 300p
  meas tran lat2 find v(ll) at=$&at2
  let thr = 0.15
  if lat2 < 0
    let thr = -0.15
    meas tran tr when v(ll)=$&thr fall=1 td=$&tc
  else
    meas tran tr when v(ll)=$&thr rise=1 td=$&tc
  end
  let at3 = tc + 2n
  meas tran qv find v(q) at=$&at3
  let qhalf = vddc/2
  * q only crosses where the decision flips, and a measure with no crossing stops
  * the deck with an error, so the others keep tq = tc
  let tq = tc
  if abs(qv - qlast) > qhalf
    meas tran tq when v(q)=$&qhalf cross=1 td=$&tc
  end
  let qlast = qv
  let xs[i] = (tc - td)*1e12
  let early[i] = lat1
  let late[i] = lat2
  let tres[i] = (tr - tc)*1e12
  let qs[i] = qv
  let tqs[i] = (tq - tc)*1e9
  let xv = xs[i]
  let rv = tres[i]
  echo "sample $&n x_ps $&xv latch40 $&lat1 latch300 $&lat2 q $&qv tres_ps $&rv"
  let n = n + 1
end

* The sources are exactly periodic, so the offsets lie on one line. Fitting its
* intercept removes the time-step error of single crossings.
let fit = mean(xs - step*1e12*vector(nmax))
let xs = fit + step*1e12*vector(nmax)

* flip point from the early latch value, and the offset span that leaves the
* latch under 150 mV at 40 ps
let aperture_ps = 1e6
let meta_window_ps = 1e6
let resolve_ns = 1e6
let k = 1
while k < nmax
  if (late[k-1] < 0) & (late[k] > 0)
    let slope = (early[k]-early[k-1])/(xs[k]-xs[k-1])
    let aperture_ps = -(xs[k-1] - early[k-1]/slope)
    let meta_window_ps = 0.3/slope
    let resolve_ns = tqs[k]
  end
  let k = k + 1
end

* stress over the whole run
let vce_hi = vector(12)
let vce_lo = vector(12)
let vce_hi[0] = maximum(v(vcc) - v(x1.cs_p))
let vce_lo[0] = minimum(v(vcc) - v(x1.cs_p))
let vce_hi[1] = maximum(v(vcc) - v(x1.cs_n))
let vce_lo[1] = minimum(v(vcc) - v(x1.cs_n))
let vce_hi[2] = maximum(v(x1.nb))
let vce_lo[2] = minimum(v(x1.nb))
let vce_hi[3] = maximum(v(x1.tl))
let vce_lo[3] = minimum(v(x1.tl))
let vce_hi[4] = maximum(v(x1.ln) - v(x1.ed))
let vce_lo[4] = minimum(v(x1.ln) - v(x1.ed))
let vce_hi[5] = maximum(v(x1.lp) - v(x1.ed))
let vce_lo[5] = minimum(v(x1.lp) - v(x1.ed))
let vce_hi[6] = maximum(v(x1.ln) - v(x1.er))
let vce_lo[6] = minimum(v(x1.ln) - v(x1.er))
let vce_hi[7] = maximum(v(x1.lp) - v(x1.er))
let vce_lo[7] = minimum(v(x1.lp) - v(x1.er))
let vce_hi[8] = maximum(v(x1.ed) - v(x1.tl))
let vce_lo[8] = minimum(v(x1.ed) - v(x1.tl))
let vce_hi[9] = maximum(v(x1.er) - v(x1.tl))
let vce_lo[9] = minimum(v(x1.er) - v(x1.tl))
let vce_hi[10] = maximum(v(vcc) - v(x1.xcv.sp))
let vce_lo[10] = minimum(v(vcc) - v(x1.xcv.sp))
let vce_hi[11] = maximum(v(vcc) - v(x1.xcv.sn))
let vce_lo[11] = minimum(v(vcc) - v(x1.xcv.sn))
let vce_max = maximum(vce_hi)
let vce_min = minimum(vce_lo)
* every device outside the latch pairs (4 to 7), whose idle half bench/tdc/tdc_idle_pair.sp judges on its current
let vce_min_outside_latch = minimum(vce_lo[0,3])
if minimum(vce_lo[8,11]) < vce_min_outside_latch
  let vce_min_outside_latch = minimum(vce_lo[8,11])
end
let lv = vector(4)
let lv[0] = maximum(v(x1.xcv.ap))
let lv[1] = maximum(v(x1.xcv.an))
let lv[2] = maximum(v(vdd))
let lv[3] = maximum(v(x1.dq))
let lv_max = maximum(lv)

print aperture_ps meta_window_ps resolve_ns vce_max vce_min lv_max
print vce_min_outside_latch
.endc
.end
