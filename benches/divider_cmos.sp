* divider CMOS cells at 0.9 GHz: two-cell chain divides by 4 + p2 + 2 p3
.param fck=0.9g tck={1/fck}

Vvdd vdd 0 {vdd}
Vvcc vcc 0 {vcc}

* clock and its complement through kit inverters, 30 ps source edges
Vck cks 0 PULSE(0 {vdd} 0 30p 30p {tck/2-30p} {tck})
Xib ckb cks vdd 0 sg13g2_inv_2
Xic ck ckb vdd 0 sg13g2_inv_2

* p2 = p3 = 1 (7), then p2 = p3 = 0 (4) from 40 ns
Vp pin 0 PWL(0 {vdd} 40n {vdd} 40.05n 0)
Xbp p pin vdd 0 sg13g2_buf_1

* the divider's third and fourth cells with their clock, output and return loads
Xc3 ck ckb fo3 fo3b mo4b mo3 p vdd 0 div_cmos_cell3
Xi4 ck4 fo3b 0 0 div_n w=0.5u
Xj4 ck4 fo3b vdd vdd div_p w=1u
Xc4 ck4 fo3b mo4b p vdd 0 div_cmos_cell4
Xo1 out mo3 0 0 div_n w=1u
Xo2 out mo3 vdd vdd div_p w=2u
Xo3 mo3s out 0 0 div_n w=1u
Xo4 mo3s out vdd vdd div_p w=2u
Xsr mo3s mr_n vcc 0 div_shift wn=8u rd=5.5u rs=11.3u
Xlo dq dqn out dqn vdd vdd 0 sg13g2_dfrbp_1

.option method=trap
.control
set noaskquit
tran 2p 80n 0 20p
let vh = vecmax(v(vdd))/2
let fck = 0.9e9
* periods of mo3 in clock periods, one early and one late in each half
foreach at 2 3 4 8 10 12
  let ta = -1
  let tb = -1
  meas tran ta when v(mo3)=$&vh rise=$at
  let nx = $at + 1
  meas tran tb when v(mo3)=$&vh rise=$&nx
  let count = floor((tb - ta)*fck + 0.5)
  echo rise $at: count = $&count
end
let ta = -1
let tb = -1
meas tran ta when v(mo3)=$&vh rise=3
meas tran tb when v(mo3)=$&vh rise=4
let high_count = floor((tb - ta)*fck + 0.5)
let ta = -1
let tb = -1
meas tran ta when v(mo3)=$&vh rise=10
meas tran tb when v(mo3)=$&vh rise=11
let low_count = floor((tb - ta)*fck + 0.5)
let cmos_ok = (high_count eq 7)*(low_count eq 4)
print high_count low_count cmos_ok
.endc
.end
