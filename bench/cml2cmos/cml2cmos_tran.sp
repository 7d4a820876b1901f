cml2cmos: delay, duty and device voltages from a CML driver into a kit inverter
.param fin=3e9 swing=0.3 rload=270

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vccd vccd 0 {vcc}
vddd vddd 0 {vdd}

* CML driver stage
vbp bp 0 pulse({vcc-1.15} {vcc-0.75} 0 30p 30p {0.5/fin-30p} {1/fin})
vbn bn 0 pulse({vcc-0.75} {vcc-1.15} 0 30p 30p {0.5/fin-30p} {1/fin})
Xd1 dn bp de 0 npn13G2 Nx=2
Xd2 dp bn de 0 npn13G2 Nx=2
itail de 0 {swing/rload}
* 270 ohm each side
Xrd1 vcc dp 0 rppd w=2u l=1.6u
Xrd2 vcc dn 0 rppd w=2u l=1.6u

* own supplies for the power figure
Xdut dp dn out vccd vddd 0 cml2cmos
Xload y out vdd 0 sg13g2_inv_2

.tran 0.5p 8n
.control
let cases_f = vector(3)
let cases_f[0] = 3e9
let cases_f[1] = 3e9
let cases_f[2] = 0.75e9
let cases_s = vector(3)
let cases_s[0] = 0.25
let cases_s[1] = 0.4
let cases_s[2] = 0.3
let k = 0
while k < 3
  let ff = cases_f[k]
  let ss = cases_s[k]
  alterparam fin = $&ff
  alterparam swing = $&ss
  reset
  run
  * a failed measure keeps its old value
  unlet tin tout tfall tnext tin2 tout2
  let dif = v(dp)-v(dn)
  meas tran tin when dif=0 rise=3 from=2.5n
  meas tran tout when v(out)={vdd/2} rise=1 from=tin
  meas tran tfall when v(out)={vdd/2} fall=1 from=tout
  meas tran tnext when v(out)={vdd/2} rise=1 from=tfall
  meas tran tin2 when dif=0 fall=1 from=tin
  meas tran tout2 when v(out)={vdd/2} fall=1 from=tin2
  let dr = (tout-tin)*1e12
  let df = (tout2-tin2)*1e12
  let duty = 100*(tfall-tout)/(tnext-tout)
  let fg = ff/1e9
  let sm = ss*1000
  echo "case_$&k: $&fg GHz, $&sm mV"
  echo "delay_rise_ps_$&k = $&dr"
  echo "delay_fall_ps_$&k = $&df"
  echo "duty_pct_$&k = $&duty"
  if k = 0
    let vce_a = v(vccd)-v(xdut.sp)
    let vce_b = v(vccd)-v(xdut.sn)
    meas tran vce_max_a max vce_a from=2n
    meas tran vce_max_b max vce_b from=2n
    meas tran vce_min_a min vce_a from=2n
    meas tran vce_min_b min vce_b from=2n
    let vcemax = vce_max_a
    if vce_max_b > vcemax
      let vcemax = vce_max_b
    end
    let vcemin = vce_min_a
    if vce_min_b < vcemin
      let vcemin = vce_min_b
    end
    * LV devices: every node lies between vss and vdd except the level-shifted gates
    meas tran ap_max max v(xdut.ap) from=2n
    meas tran an_max max v(xdut.an) from=2n
    let lvmax = v(vdd)[0]
    if ap_max > lvmax
      let lvmax = ap_max
    end
    if an_max > lvmax
      let lvmax = an_max
    end
    echo "vce_max = $&vcemax"
    echo "vce_min = $&vcemin"
    echo "lv_max = $&lvmax"
    meas tran icc avg i(vccd) from=2n
    meas tran idd avg i(vddd) from=2n
    let pwr = -1000*(icc*v(vcc)[0] + idd*v(vdd)[0])
    echo "power_mw = $&pwr"
  end
  let k = k + 1
end
.endc
.end
