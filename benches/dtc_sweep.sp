* DTC delay sweep over coarse taps and fine codes
* Reference edge n (the first at 0.3 ns, period 3.6 ns) sees: tap 0 at fine 0
* for n = 0, which only settles the line, taps 0 to 11 at fine 0 for n = 1 to 12,
* tap 6 at fine 32 to 96 for n = 13 to 77, and tap 11 at fine 127 for n = 78.
* Codes change 0.3 ns after each falling edge, as from registers clocked by
* the falling reference edge. Each half period must exceed the longest delay
* (1.2 ns at slow), or the line merges two pulses and an edge goes missing.

Vdd vdd 0 {vdd}
Vcc vcc 0 {vcc}
Vss vss 0 0

* reference through a kit buffer
Vref ref_src 0 PULSE(0 {vdd} 0.3n 30p 30p 1.77n 3.6n)
Xrefbuf ref ref_src vdd vss sg13g2_buf_4

* code bits through kit buffers
Vk0 k0_src 0 PWL(0 {vdd*1} 6.000n {vdd*1} 6.030n {vdd*0})
Vk1 k1_src 0 PWL(0 {vdd*0} 6.000n {vdd*0} 6.030n {vdd*1} 9.600n {vdd*1} 9.630n {vdd*0})
Vk2 k2_src 0 PWL(0 {vdd*0} 9.600n {vdd*0} 9.630n {vdd*1} 13.200n {vdd*1} 13.230n {vdd*0})
Vk3 k3_src 0 PWL(0 {vdd*0} 13.200n {vdd*0} 13.230n {vdd*1} 16.800n {vdd*1} 16.830n {vdd*0})
Vk4 k4_src 0 PWL(0 {vdd*0} 16.800n {vdd*0} 16.830n {vdd*1} 20.400n {vdd*1} 20.430n {vdd*0})
Vk5 k5_src 0 PWL(0 {vdd*0} 20.400n {vdd*0} 20.430n {vdd*1} 24.000n {vdd*1} 24.030n {vdd*0})
Vk6 k6_src 0 PWL(0 {vdd*0} 24.000n {vdd*0} 24.030n {vdd*1} 27.600n {vdd*1} 27.630n {vdd*0} 45.600n 
+ {vdd*0} 45.630n {vdd*1} 279.600n {vdd*1} 279.630n {vdd*0})
Vk7 k7_src 0 PWL(0 {vdd*0} 27.600n {vdd*0} 27.630n {vdd*1} 31.200n {vdd*1} 31.230n {vdd*0})
Vk8 k8_src 0 PWL(0 {vdd*0} 31.200n {vdd*0} 31.230n {vdd*1} 34.800n {vdd*1} 34.830n {vdd*0})
Vk9 k9_src 0 PWL(0 {vdd*0} 34.800n {vdd*0} 34.830n {vdd*1} 38.400n {vdd*1} 38.430n {vdd*0})
Vk10 k10_src 0 PWL(0 {vdd*0} 38.400n {vdd*0} 38.430n {vdd*1} 42.000n {vdd*1} 42.030n {vdd*0})
Vk11 k11_src 0 PWL(0 {vdd*0} 42.000n {vdd*0} 42.030n {vdd*1} 45.600n {vdd*1} 45.630n {vdd*0} 
+ 279.600n {vdd*0} 279.630n {vdd*1})
Vf0 f0_src 0 PWL(0 {vdd*0} 49.200n {vdd*0} 49.230n {vdd*1} 52.800n {vdd*1} 52.830n {vdd*0} 56.400n 
+ {vdd*0} 56.430n {vdd*1} 60.000n {vdd*1} 60.030n {vdd*0} 63.600n {vdd*0} 63.630n {vdd*1} 67.200n 
+ {vdd*1} 67.230n {vdd*0} 70.800n {vdd*0} 70.830n {vdd*1} 74.400n {vdd*1} 74.430n {vdd*0} 78.000n 
+ {vdd*0} 78.030n {vdd*1} 81.600n {vdd*1} 81.630n {vdd*0} 85.200n {vdd*0} 85.230n {vdd*1} 88.800n 
+ {vdd*1} 88.830n {vdd*0} 92.400n {vdd*0} 92.430n {vdd*1} 96.000n {vdd*1} 96.030n {vdd*0} 99.600n 
+ {vdd*0} 99.630n {vdd*1} 103.200n {vdd*1} 103.230n {vdd*0} 106.800n {vdd*0} 106.830n {vdd*1} 
+ 110.400n {vdd*1} 110.430n {vdd*0} 114.000n {vdd*0} 114.030n {vdd*1} 117.600n {vdd*1} 117.630n 
+ {vdd*0} 121.200n {vdd*0} 121.230n {vdd*1} 124.800n {vdd*1} 124.830n {vdd*0} 128.400n {vdd*0} 
+ 128.430n {vdd*1} 132.000n {vdd*1} 132.030n {vdd*0} 135.600n {vdd*0} 135.630n {vdd*1} 139.200n 
+ {vdd*1} 139.230n {vdd*0} 142.800n {vdd*0} 142.830n {vdd*1} 146.400n {vdd*1} 146.430n {vdd*0} 
+ 150.000n {vdd*0} 150.030n {vdd*1} 153.600n {vdd*1} 153.630n {vdd*0} 157.200n {vdd*0} 157.230n 
+ {vdd*1} 160.800n {vdd*1} 160.830n {vdd*0} 164.400n {vdd*0} 164.430n {vdd*1} 168.000n {vdd*1} 
+ 168.030n {vdd*0} 171.600n {vdd*0} 171.630n {vdd*1} 175.200n {vdd*1} 175.230n {vdd*0} 178.800n 
+ {vdd*0} 178.830n {vdd*1} 182.400n {vdd*1} 182.430n {vdd*0} 186.000n {vdd*0} 186.030n {vdd*1} 
+ 189.600n {vdd*1} 189.630n {vdd*0} 193.200n {vdd*0} 193.230n {vdd*1} 196.800n {vdd*1} 196.830n 
+ {vdd*0} 200.400n {vdd*0} 200.430n {vdd*1} 204.000n {vdd*1} 204.030n {vdd*0} 207.600n {vdd*0} 
+ 207.630n {vdd*1} 211.200n {vdd*1} 211.230n {vdd*0} 214.800n {vdd*0} 214.830n {vdd*1} 218.400n 
+ {vdd*1} 218.430n {vdd*0} 222.000n {vdd*0} 222.030n {vdd*1} 225.600n {vdd*1} 225.630n {vdd*0} 
+ 229.200n {vdd*0} 229.230n {vdd*1} 232.800n {vdd*1} 232.830n {vdd*0} 236.400n {vdd*0} 236.430n 
+ {vdd*1} 240.000n {vdd*1} 240.030n {vdd*0} 243.600n {vdd*0} 243.630n {vdd*1} 247.200n {vdd*1} 
+ 247.230n {vdd*0} 250.800n {vdd*0} 250.830n {vdd*1} 254.400n {vdd*1} 254.430n {vdd*0} 258.000n 
+ {vdd*0} 258.030n {vdd*1} 261.600n {vdd*1} 261.630n {vdd*0} 265.200n {vdd*0} 265.230n {vdd*1} 
+ 268.800n {vdd*1} 268.830n {vdd*0} 272.400n {vdd*0} 272.430n {vdd*1} 276.000n {vdd*1} 276.030n 
+ {vdd*0} 279.600n {vdd*0} 279.630n {vdd*1})
Vf1 f1_src 0 PWL(0 {vdd*0} 52.800n {vdd*0} 52.830n {vdd*1} 60.000n {vdd*1} 60.030n {vdd*0} 67.200n 
+ {vdd*0} 67.230n {vdd*1} 74.400n {vdd*1} 74.430n {vdd*0} 81.600n {vdd*0} 81.630n {vdd*1} 88.800n 
+ {vdd*1} 88.830n {vdd*0} 96.000n {vdd*0} 96.030n {vdd*1} 103.200n {vdd*1} 103.230n {vdd*0} 110.400n 
+ {vdd*0} 110.430n {vdd*1} 117.600n {vdd*1} 117.630n {vdd*0} 124.800n {vdd*0} 124.830n {vdd*1} 
+ 132.000n {vdd*1} 132.030n {vdd*0} 139.200n {vdd*0} 139.230n {vdd*1} 146.400n {vdd*1} 146.430n 
+ {vdd*0} 153.600n {vdd*0} 153.630n {vdd*1} 160.800n {vdd*1} 160.830n {vdd*0} 168.000n {vdd*0} 
+ 168.030n {vdd*1} 175.200n {vdd*1} 175.230n {vdd*0} 182.400n {vdd*0} 182.430n {vdd*1} 189.600n 
+ {vdd*1} 189.630n {vdd*0} 196.800n {vdd*0} 196.830n {vdd*1} 204.000n {vdd*1} 204.030n {vdd*0} 
+ 211.200n {vdd*0} 211.230n {vdd*1} 218.400n {vdd*1} 218.430n {vdd*0} 225.600n {vdd*0} 225.630n 
+ {vdd*1} 232.800n {vdd*1} 232.830n {vdd*0} 240.000n {vdd*0} 240.030n {vdd*1} 247.200n {vdd*1} 
+ 247.230n {vdd*0} 254.400n {vdd*0} 254.430n {vdd*1} 261.600n {vdd*1} 261.630n {vdd*0} 268.800n 
+ {vdd*0} 268.830n {vdd*1} 276.000n {vdd*1} 276.030n {vdd*0} 279.600n {vdd*0} 279.630n {vdd*1})
Vf2 f2_src 0 PWL(0 {vdd*0} 60.000n {vdd*0} 60.030n {vdd*1} 74.400n {vdd*1} 74.430n {vdd*0} 88.800n 
+ {vdd*0} 88.830n {vdd*1} 103.200n {vdd*1} 103.230n {vdd*0} 117.600n {vdd*0} 117.630n {vdd*1} 
+ 132.000n {vdd*1} 132.030n {vdd*0} 146.400n {vdd*0} 146.430n {vdd*1} 160.800n {vdd*1} 160.830n 
+ {vdd*0} 175.200n {vdd*0} 175.230n {vdd*1} 189.600n {vdd*1} 189.630n {vdd*0} 204.000n {vdd*0} 
+ 204.030n {vdd*1} 218.400n {vdd*1} 218.430n {vdd*0} 232.800n {vdd*0} 232.830n {vdd*1} 247.200n 
+ {vdd*1} 247.230n {vdd*0} 261.600n {vdd*0} 261.630n {vdd*1} 276.000n {vdd*1} 276.030n {vdd*0} 
+ 279.600n {vdd*0} 279.630n {vdd*1})
Vf3 f3_src 0 PWL(0 {vdd*0} 74.400n {vdd*0} 74.430n {vdd*1} 103.200n {vdd*1} 103.230n {vdd*0} 
+ 132.000n {vdd*0} 132.030n {vdd*1} 160.800n {vdd*1} 160.830n {vdd*0} 189.600n {vdd*0} 189.630n 
+ {vdd*1} 218.400n {vdd*1} 218.430n {vdd*0} 247.200n {vdd*0} 247.230n {vdd*1} 276.000n {vdd*1} 
+ 276.030n {vdd*0} 279.600n {vdd*0} 279.630n {vdd*1})
Vf4 f4_src 0 PWL(0 {vdd*0} 103.200n {vdd*0} 103.230n {vdd*1} 160.800n {vdd*1} 160.830n {vdd*0} 
+ 218.400n {vdd*0} 218.430n {vdd*1} 276.000n {vdd*1} 276.030n {vdd*0} 279.600n {vdd*0} 279.630n 
+ {vdd*1})
Vf5 f5_src 0 PWL(0 {vdd*0} 45.600n {vdd*0} 45.630n {vdd*1} 160.800n {vdd*1} 160.830n {vdd*0} 
+ 276.000n {vdd*0} 276.030n {vdd*1})
Vf6 f6_src 0 PWL(0 {vdd*0} 160.800n {vdd*0} 160.830n {vdd*1})
Vs s_src 0 0
Vtrim trim_src 0 0
Xbk0 k0 k0_src vdd vss sg13g2_buf_1
Xbk1 k1 k1_src vdd vss sg13g2_buf_1
Xbk2 k2 k2_src vdd vss sg13g2_buf_1
Xbk3 k3 k3_src vdd vss sg13g2_buf_1
Xbk4 k4 k4_src vdd vss sg13g2_buf_1
Xbk5 k5 k5_src vdd vss sg13g2_buf_1
Xbk6 k6 k6_src vdd vss sg13g2_buf_1
Xbk7 k7 k7_src vdd vss sg13g2_buf_1
Xbk8 k8 k8_src vdd vss sg13g2_buf_1
Xbk9 k9 k9_src vdd vss sg13g2_buf_1
Xbk10 k10 k10_src vdd vss sg13g2_buf_1
Xbk11 k11 k11_src vdd vss sg13g2_buf_1
Xbf0 f0 f0_src vdd vss sg13g2_buf_1
Xbf1 f1 f1_src vdd vss sg13g2_buf_1
Xbf2 f2 f2_src vdd vss sg13g2_buf_1
Xbf3 f3 f3_src vdd vss sg13g2_buf_1
Xbf4 f4 f4_src vdd vss sg13g2_buf_1
Xbf5 f5 f5_src vdd vss sg13g2_buf_1
Xbf6 f6 f6_src vdd vss sg13g2_buf_1
Xbs s s_src vdd vss sg13g2_buf_1
Xbtrim trim trim_src vdd vss sg13g2_buf_1

Xdtc ref k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 f0 f1 f2 f3 f4 f5 f6 s trim ref_dtc inj tdc_clk vdd vss dtc

* next-stage inputs
Xen en vdd vss sg13g2_tiehi
Xpulser ref_dtc en sel vdd vss edge_pulser
Xinjcml inj inj_p inj_n vcc vdd vss cmos2cml
Xtdccml tdc_clk tdc_p tdc_n vcc vdd vss cmos2cml

.tran 2p 284.5n 0 8p
.control
run
let half = v(vdd)[0]/2
let delay = vector(79)
let n = 0
while n < 79
  let e = n + 1
  let tr = 0
  let ti = -1
  meas tran tr when v(ref)=$&half rise=$&e
  meas tran ti when v(inj)=$&half rise=$&e
  let delay[n] = (ti - tr)*1e12
  let dd = delay[n]
  echo "edge $&n $&dd"
  let n = n + 1
end

* extra inj edges would show up as a glitch
meas tran extra when v(inj)=$&half rise=80

* pad alone, on the last edge
meas tran tpi when v(ref_dtc)=$&half rise=79
meas tran tpo when v(xdtc.it)=$&half rise=79
let pad_ps = (tpo - tpi)*1e12

let coarse = delay[2,12] - delay[1,11]
let fine = delay[14,77] - delay[13,76]
let coarse_step_ps = (delay[12] - delay[1])/11
let coarse_step_max_ps = vecmax(coarse)
let coarse_step_min_ps = vecmin(coarse)
let fine_step_ps = (delay[77] - delay[13])/64
let fine_step_max_ps = vecmax(fine)
let fine_step_min_ps = vecmin(fine)
let range_ps = delay[78] - delay[1]
let fine_per_coarse = (delay[8] - delay[7])/fine_step_ps
let delay_min_ps = delay[1]
echo "range_ps = $&range_ps"
echo "coarse_step_ps = $&coarse_step_ps"
echo "coarse_step_max_ps = $&coarse_step_max_ps"
echo "coarse_step_min_ps = $&coarse_step_min_ps"
echo "fine_step_ps = $&fine_step_ps"
echo "fine_step_max_ps = $&fine_step_max_ps"
echo "fine_step_min_ps = $&fine_step_min_ps"
echo "fine_per_coarse = $&fine_per_coarse"
echo "pad_ps = $&pad_ps"
echo "delay_min_ps = $&delay_min_ps"
.endc
.end
