DTC delay at every tap and fine code, one code a reference edge
* Part 0: edge 0 settles the line, edges 1 to 12 take taps 0 to 11 at fine 0, edge 13
* settles tap 0 again, and edges 14 to 77 take fine 0 to 63. Part 1: edge 0 settles,
* edges 1 to 64 take fine 64 to 127, all at tap 0. The reference runs at 3.6 ns, since
* each half period must outlast the longest delay (1.2 ns at slow), and the codes move
* 0.3 ns after its falling edge.
.param part=0
.param tstop={part == 0 ? 280.1e-9 : 233.3e-9}

* supplies
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}

* reference through a kit buffer
vref ref_src 0 pulse(0 {vdd} 0.3n 30p 30p 1.77n 3.6n)
xrefbuf ref ref_src vdd 0 sg13g2_buf_4

* one-hot taps, tap 0 alone in part 1
vk0 k0_src 0 pwl(0 {vdd} 6.000n {vdd} 6.030n {part == 0 ? 0 : vdd} 45.600n {part == 0 ? 0 : vdd} 45.630n {vdd})
vk1 k1_src 0 pulse(0 {part == 0 ? vdd : 0} 6.000n 30p 30p 3.57n 1u)
vk2 k2_src 0 pulse(0 {part == 0 ? vdd : 0} 9.600n 30p 30p 3.57n 1u)
vk3 k3_src 0 pulse(0 {part == 0 ? vdd : 0} 13.200n 30p 30p 3.57n 1u)
vk4 k4_src 0 pulse(0 {part == 0 ? vdd : 0} 16.800n 30p 30p 3.57n 1u)
vk5 k5_src 0 pulse(0 {part == 0 ? vdd : 0} 20.400n 30p 30p 3.57n 1u)
vk6 k6_src 0 pulse(0 {part == 0 ? vdd : 0} 24.000n 30p 30p 3.57n 1u)
vk7 k7_src 0 pulse(0 {part == 0 ? vdd : 0} 27.600n 30p 30p 3.57n 1u)
vk8 k8_src 0 pulse(0 {part == 0 ? vdd : 0} 31.200n 30p 30p 3.57n 1u)
vk9 k9_src 0 pulse(0 {part == 0 ? vdd : 0} 34.800n 30p 30p 3.57n 1u)
vk10 k10_src 0 pulse(0 {part == 0 ? vdd : 0} 38.400n 30p 30p 3.57n 1u)
vk11 k11_src 0 pulse(0 {part == 0 ? vdd : 0} 42.000n 30p 30p 3.57n 1u)

* fine code as a binary count from edge 14 (part 0) or from 64 at edge 0 (part 1)
vf0 f0_src 0 pulse(0 {vdd} {part == 0 ? 52.800n : 6.000n} 30p 30p 3.570n 7.200n)
vf1 f1_src 0 pulse(0 {vdd} {part == 0 ? 56.400n : 9.600n} 30p 30p 7.170n 14.400n)
vf2 f2_src 0 pulse(0 {vdd} {part == 0 ? 63.600n : 16.800n} 30p 30p 14.370n 28.800n)
vf3 f3_src 0 pulse(0 {vdd} {part == 0 ? 78.000n : 31.200n} 30p 30p 28.770n 57.600n)
vf4 f4_src 0 pulse(0 {vdd} {part == 0 ? 106.800n : 60.000n} 30p 30p 57.570n 115.200n)
vf5 f5_src 0 pulse(0 {vdd} {part == 0 ? 164.400n : 117.600n} 30p 30p 115.170n 230.400n)
vf6 f6_src 0 {part == 0 ? 0 : vdd}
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

* An 8 ps step keeps the tap steps within 0.7 % of a 2 ps run (taps 0 to 5 at tt); 20 ps put
* 5 % on them. 2 ps for the whole sweep would cost about 30 minutes of CPU.
.options method=trap
.save v(ref) v(inj_p) v(inj_n)
.tran 1p {tstop} 0 8p
.control
run
rusage trantime
write dtc_codes.raw
.endc
.end
