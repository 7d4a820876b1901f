DTC delay at every tap and fine code, one code a reference edge
* Edge 0 settles the line, edges 1 to 12 take taps 0 to 11 at fine 0, and edges 13 to 140
* take fine 0 to 127 at tap 0. The reference runs at 3.6 ns, since each half period must
* outlast the longest delay (1.2 ns at slow), and the codes move 0.3 ns after its falling edge.

* supplies
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}

* reference through a kit buffer
vref ref_src 0 pulse(0 {vdd} 0.3n 30p 30p 1.77n 3.6n)
xrefbuf ref ref_src vdd 0 sg13g2_buf_4

* one-hot taps
vk0 k0_src 0 pwl(0 {vdd} 6.000n {vdd} 6.030n 0 45.600n 0 45.630n {vdd})
vk1 k1_src 0 pulse(0 {vdd} 6.000n 30p 30p 3.57n 1u)
vk2 k2_src 0 pulse(0 {vdd} 9.600n 30p 30p 3.57n 1u)
vk3 k3_src 0 pulse(0 {vdd} 13.200n 30p 30p 3.57n 1u)
vk4 k4_src 0 pulse(0 {vdd} 16.800n 30p 30p 3.57n 1u)
vk5 k5_src 0 pulse(0 {vdd} 20.400n 30p 30p 3.57n 1u)
vk6 k6_src 0 pulse(0 {vdd} 24.000n 30p 30p 3.57n 1u)
vk7 k7_src 0 pulse(0 {vdd} 27.600n 30p 30p 3.57n 1u)
vk8 k8_src 0 pulse(0 {vdd} 31.200n 30p 30p 3.57n 1u)
vk9 k9_src 0 pulse(0 {vdd} 34.800n 30p 30p 3.57n 1u)
vk10 k10_src 0 pulse(0 {vdd} 38.400n 30p 30p 3.57n 1u)
vk11 k11_src 0 pulse(0 {vdd} 42.000n 30p 30p 3.57n 1u)

* fine code as a binary count from edge 13 on
vf0 f0_src 0 pulse(0 {vdd} 49.200n 30p 30p 3.570n 7.200n)
vf1 f1_src 0 pulse(0 {vdd} 52.800n 30p 30p 7.170n 14.400n)
vf2 f2_src 0 pulse(0 {vdd} 60.000n 30p 30p 14.370n 28.800n)
vf3 f3_src 0 pulse(0 {vdd} 74.400n 30p 30p 28.770n 57.600n)
vf4 f4_src 0 pulse(0 {vdd} 103.200n 30p 30p 57.570n 115.200n)
vf5 f5_src 0 pulse(0 {vdd} 160.800n 30p 30p 115.170n 230.400n)
vf6 f6_src 0 pulse(0 {vdd} 276.000n 30p 30p 230.370n 460.800n)
vs s_src 0 0
vtrim trim_src 0 0

* code bits through kit buffers
xbk0 k0 k0_src vdd 0 sg13g2_buf_1
xbk1 k1 k1_src vdd 0 sg13g2_buf_1
xbk2 k2 k2_src vdd 0 sg13g2_buf_1
xbk3 k3 k3_src vdd 0 sg13g2_buf_1
xbk4 k4 k4_src vdd 0 sg13g2_buf_1
xbk5 k5 k5_src vdd 0 sg13g2_buf_1
xbk6 k6 k6_src vdd 0 sg13g2_buf_1
xbk7 k7 k7_src vdd 0 sg13g2_buf_1
xbk8 k8 k8_src vdd 0 sg13g2_buf_1
xbk9 k9 k9_src vdd 0 sg13g2_buf_1
xbk10 k10 k10_src vdd 0 sg13g2_buf_1
xbk11 k11 k11_src vdd 0 sg13g2_buf_1
xbf0 f0 f0_src vdd 0 sg13g2_buf_1
xbf1 f1 f1_src vdd 0 sg13g2_buf_1
xbf2 f2 f2_src vdd 0 sg13g2_buf_1
xbf3 f3 f3_src vdd 0 sg13g2_buf_1
xbf4 f4 f4_src vdd 0 sg13g2_buf_1
xbf5 f5 f5_src vdd 0 sg13g2_buf_1
xbf6 f6 f6_src vdd 0 sg13g2_buf_1
xbs s s_src vdd 0 sg13g2_buf_1
xbtrim trim trim_src vdd 0 sg13g2_buf_1

xdtc ref k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 f0 f1 f2 f3 f4 f5 f6 s trim ref_dtc inj tdc_clk vdd 0 dtc

* next stages, as in the loop deck
xen en vdd 0 sg13g2_tiehi
xpulser ref_dtc en sel vdd 0 edge_pulser
xc2c_sel sel sel_p sel_n vcc vdd 0 cmos2cml
xc2c_inj inj inj_p inj_n vcc vdd 0 cmos2cml
xc2c_clk tdc_clk clk_p clk_n vcc vdd 0 cmos2cml

* copy of the mux's injection pair on inj, conducting as during an injection
xqi1 mi_n inj_p ei 0 npn13G2 Nx=1
xqi2 mi_p inj_n ei 0 npn13G2 Nx=1
xrmp vcc mi_p 0 rppd w=2u l=2.7u $ the mux's own load
xrmn vcc mi_n 0 rppd w=2u l=2.7u
xrei ei 0 0 rppd w=0.5u l=3.2u $ about 0.8 mA, the select pair's tail

* wires, as the loop deck estimates them
cw_ref ref 0 8f $ reference to the DTC, 40 um
cw_ref_dtc ref_dtc 0 3f $ DTC to pulser, 15 um
cw_inj inj 0 4f $ DTC to converter, 20 um
cw_tdc_clk tdc_clk 0 6f $ DTC to converter and TDC flop, 30 um
cw_sel sel 0 3f $ pulser to converter, 15 um
cw_inj_p inj_p 0 4f $ converters to mux and TDC, 20 um
cw_inj_n inj_n 0 4f
cw_sel_p sel_p 0 4f
cw_sel_n sel_n 0 4f
cw_clk_p clk_p 0 4f
cw_clk_n clk_n 0 4f
cw_k0 k0 0 6f $ logic to DTC, 30 um
cw_k1 k1 0 6f
cw_k2 k2 0 6f
cw_k3 k3 0 6f
cw_k4 k4 0 6f
cw_k5 k5 0 6f
cw_k6 k6 0 6f
cw_k7 k7 0 6f
cw_k8 k8 0 6f
cw_k9 k9 0 6f
cw_k10 k10 0 6f
cw_k11 k11 0 6f
cw_f0 f0 0 6f
cw_f1 f1 0 6f
cw_f2 f2 0 6f
cw_f3 f3 0 6f
cw_f4 f4 0 6f
cw_f5 f5 0 6f
cw_f6 f6 0 6f

* 200 steps a 2.45 GHz output period, for timing
.options method=trap
.save v(ref) v(inj_p) v(inj_n)
.tran 0.4p 506.4n 0 2p
.control
run
rusage trantime
write dtc_codes.raw
.endc
.end
