outbuf: duty and delay from a ring-like tap into 100 fF
.param fin=3e9

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vccd vccd 0 {vcc}
vddd vddd 0 {vdd}
vss vss 0 0

* CML stage and tap followers as in the ring
vbp bp 0 pulse({vcc-1.15} {vcc-0.75} 0 30p 30p {0.5/fin-30p} {1/fin})
vbn bn 0 pulse({vcc-0.75} {vcc-1.15} 0 30p 30p {0.5/fin-30p} {1/fin})
Xd1 dn bp de vss npn13G2 Nx=1
Xd2 dp bn de vss npn13G2 Nx=1
itail de 0 1.1m
Xrd1 vcc dp vss rppd w=2u l=2.7u
Xrd2 vcc dn vss rppd w=2u l=2.7u
Xfp vcc dp tp vss npn13G2 Nx=1
Xfn vcc dn tn vss npn13G2 Nx=1
Xrtp tp vss vss rppd w=1u l=14u
Xrtn tn vss vss rppd w=1u l=14u

* own supplies for the power figure
Xdut tp tn clk_out vccd vddd vss outbuf
cl clk_out 0 100f

.tran 0.5p 6n
.control
let fl = vector(2)
let fl[0] = 3e9
let fl[1] = 2e9
let k = 0
while k < 2
  let ff = fl[k]
  alterparam fin = $&ff
  reset
  run
  unlet tin tout tfall tnext
  let dif = v(tp)-v(tn)
  meas tran tin when dif=0 rise=3 from=3n
  meas tran tout when v(clk_out)={vdd/2} rise=1 from=tin
  meas tran tfall when v(clk_out)={vdd/2} fall=1 from=tout
  meas tran tnext when v(clk_out)={vdd/2} rise=1 from=tfall
  meas tran tpsw max dif from=3n
  let dly = (tout-tin)*1e12
  let duty = 100*(tfall-tout)/(tnext-tout)
  let fg = ff/1e9
  let tsw = tpsw*1000
  echo "case_$&k: $&fg GHz"
  echo "delay_ps_$&k = $&dly"
  echo "duty_pct_$&k = $&duty"
  echo "tap_swing_mv_$&k = $&tsw"
  if k = 0
    meas tran ap_max max v(xdut.ap) from=2n
    meas tran an_max max v(xdut.an) from=2n
    let lvmax = v(vddd)[0]
    if ap_max > lvmax
      let lvmax = ap_max
    end
    if an_max > lvmax
      let lvmax = an_max
    end
    echo "lv_max = $&lvmax"
    echo "vce_max = none, no npn13G2 in the block"
    meas tran icc avg i(vccd) from=2n
    meas tran idd avg i(vddd) from=2n
    let pwr = -1000*(icc*v(vccd)[0] + idd*v(vddd)[0])
    echo "power_mw = $&pwr"
  end
  let k = k + 1
end
.endc
.end
