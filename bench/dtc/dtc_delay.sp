* DTC delay at one code
.param tap=6
.param fine=64
.param s=0
.param trim=0

Vdd vdd 0 {vdd}
Vcc vcc 0 {vcc}
Vss vss 0 0

* reference through a kit buffer
Vref ref_src 0 PULSE(0 {vdd} 0.3n 30p 30p 4.97n 10n)
Xrefbuf ref ref_src vdd vss sg13g2_buf_4

* code bits through the logic's output stage
.include $ROOT/bench/common/code_driver.inc
.param b0={floor(fine/1)-2*floor(fine/2)}
.param b1={floor(fine/2)-2*floor(fine/4)}
.param b2={floor(fine/4)-2*floor(fine/8)}
.param b3={floor(fine/8)-2*floor(fine/16)}
.param b4={floor(fine/16)-2*floor(fine/32)}
.param b5={floor(fine/32)-2*floor(fine/64)}
.param b6={floor(fine/64)-2*floor(fine/128)}
Vk0 k0_src 0 {tap==0 ? vdd : 0}
Vk1 k1_src 0 {tap==1 ? vdd : 0}
Vk2 k2_src 0 {tap==2 ? vdd : 0}
Vk3 k3_src 0 {tap==3 ? vdd : 0}
Vk4 k4_src 0 {tap==4 ? vdd : 0}
Vk5 k5_src 0 {tap==5 ? vdd : 0}
Vk6 k6_src 0 {tap==6 ? vdd : 0}
Vk7 k7_src 0 {tap==7 ? vdd : 0}
Vk8 k8_src 0 {tap==8 ? vdd : 0}
Vk9 k9_src 0 {tap==9 ? vdd : 0}
Vk10 k10_src 0 {tap==10 ? vdd : 0}
Vk11 k11_src 0 {tap==11 ? vdd : 0}
Vf0 f0_src 0 {vdd*b0}
Vf1 f1_src 0 {vdd*b1}
Vf2 f2_src 0 {vdd*b2}
Vf3 f3_src 0 {vdd*b3}
Vf4 f4_src 0 {vdd*b4}
Vf5 f5_src 0 {vdd*b5}
Vf6 f6_src 0 {vdd*b6}
Vs s_src 0 {vdd*s}
Vtrim trim_src 0 {vdd*trim}
Xbk0 k0_src k0 code_driver
Xbk1 k1_src k1 code_driver
Xbk2 k2_src k2 code_driver
Xbk3 k3_src k3 code_driver
Xbk4 k4_src k4 code_driver
Xbk5 k5_src k5 code_driver
Xbk6 k6_src k6 code_driver
Xbk7 k7_src k7 code_driver
Xbk8 k8_src k8 code_driver
Xbk9 k9_src k9 code_driver
Xbk10 k10_src k10 code_driver
Xbk11 k11_src k11 code_driver
Xbf0 f0_src f0 code_driver
Xbf1 f1_src f1 code_driver
Xbf2 f2_src f2 code_driver
Xbf3 f3_src f3 code_driver
Xbf4 f4_src f4 code_driver
Xbf5 f5_src f5 code_driver
Xbf6 f6_src f6 code_driver
Xbs s_src s code_driver
Xbtrim trim_src trim code_driver

Xdtc ref k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 f0 f1 f2 f3 f4 f5 f6 s trim ref_dtc inj tdc_clk vdd vss dtc

* next-stage inputs
Xen en vdd vss sg13g2_tiehi
Xpulser ref_dtc en sel vdd vss edge_pulser
Xinjcml inj inj_p inj_n vcc vdd vss cmos2cml
Xtdccml tdc_clk tdc_p tdc_n vcc vdd vss cmos2cml

.tran 1p 2.2n 0 2p
.control
run
let half = v(vdd)[0]/2
meas tran tref when v(ref)=$&half rise=1
meas tran tinj when v(inj)=$&half cross=1 td=0.3n
meas tran ttdc when v(tdc_clk)=$&half rise=1 td=0.3n
* the TDC's own clock pair, whose crossing the trim moves
let tdc_pair = v(tdc_p)-v(tdc_n)
meas tran tpair when tdc_pair=0 rise=1 td=0.3n
let delay_ps = (tinj-tref)*1e12
let tdc_ps = (ttdc-tref)*1e12
let tdc_pair_ps = (tpair-tref)*1e12
echo "delay_ps = $&delay_ps"
echo "tdc_ps = $&tdc_ps"
echo "tdc_pair_ps = $&tdc_pair_ps"
.endc
.end
