* JORIM top cell: the analog blocks of the MDLL and their estimated wires

* Ring and DAC with every block that loads the ring: the three converters into
* the mux and the TDC, the TDC latch, the divider and the output buffer. The
* band bench and the model's ring fit use it on its own, with inj, sel and
* tdc_clk held.
.subckt jorim_oscillator inj sel tdc_clk
+ band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ p0 p1 p2 p3 tdc_q div_out clk_out vcc vdd vss
xdac band0 band1 band2 band3 band4 band5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ tail0 tail1 tail2 tail3 hold0 hold1 hold2 hold3 tail4 vcc vdd vss tail_dac
xring inj_p inj_n sel_p sel_n rec_p rec_n tap_p tap_n
+ tail0 tail1 tail2 tail3 hold0 hold1 hold2 hold3 tail4 vcc vss ring
xc2c_inj inj inj_p inj_n vcc vdd vss cmos2cml
xc2c_sel sel sel_p sel_n vcc vdd vss cmos2cml
xc2c_clk tdc_clk clk_p clk_n vcc vdd vss cmos2cml
xtdc clk_p clk_n rec_p rec_n tdc_q tdc_clk vcc vdd vss tdc
xdiv tap_p tap_n p0 p1 p2 p3 div_out vcc vdd vss divider
xout tap_p tap_n clk_out vcc vdd vss outbuf

* converters to mux and TDC, 20 um of M3 at about 0.2 fF/um
cw_inj_p inj_p vss 4f
cw_inj_n inj_n vss 4f
cw_sel_p sel_p vss 4f
cw_sel_n sel_n vss 4f
cw_clk_p clk_p vss 4f
cw_clk_n clk_n vss 4f
* mux inputs to the TDC latch, 10 um
cw_rec_p rec_p vss 3f
cw_rec_n rec_n vss 3f
* ring tap to divider and outbuf, 60 um
cw_tap_p tap_p vss 12f
cw_tap_n tap_n vss 12f
* DTC and pulser outputs to the converters, 15 to 30 um
cw_inj inj vss 4f
cw_tdc_clk tdc_clk vss 6f
cw_sel sel vss 3f
* to the logic, 50 um
cw_tdc_q tdc_q vss 10f
cw_div_out div_out vss 10f
* DAC to ring, 25 um
cw_tail0 tail0 vss 5f
cw_tail1 tail1 vss 5f
cw_tail2 tail2 vss 5f
cw_tail3 tail3 vss 5f
cw_tail4 tail4 vss 5f
cw_hold0 hold0 vss 5f
cw_hold1 hold1 vss 5f
cw_hold2 hold2 vss 5f
cw_hold3 hold3 vss 5f
* logic to DAC and divider, 30 um
cw_band0 band0 vss 6f
cw_band1 band1 vss 6f
cw_band2 band2 vss 6f
cw_band3 band3 vss 6f
cw_band4 band4 vss 6f
cw_band5 band5 vss 6f
cw_fine0 fine0 vss 6f
cw_fine1 fine1 vss 6f
cw_fine2 fine2 vss 6f
cw_fine3 fine3 vss 6f
cw_fine4 fine4 vss 6f
cw_fine5 fine5 vss 6f
cw_fine6 fine6 vss 6f
cw_fine7 fine7 vss 6f
cw_fine8 fine8 vss 6f
cw_fine9 fine9 vss 6f
cw_p0 p0 vss 6f
cw_p1 p1 vss 6f
cw_p2 p2 vss 6f
cw_p3 p3 vss 6f
.ends jorim_oscillator

* The whole analog part of JORIM. The logic drives every code line from vdd.
.subckt jorim_analog ref s trim inj_en
+ band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 f0 f1 f2 f3 f4 f5 f6
+ p0 p1 p2 p3 tdc_q div_out clk_out vcc vdd vss
xdtc ref k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 f0 f1 f2 f3 f4 f5 f6 s trim ref_dtc inj tdc_clk
+ vdd vss dtc
xpulser ref_dtc inj_en sel vdd vss edge_pulser
xosc inj sel tdc_clk band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ p0 p1 p2 p3 tdc_q div_out clk_out vcc vdd vss jorim_oscillator

* reference in and DTC to pulser, 15 to 40 um
cw_ref ref vss 8f
cw_ref_dtc ref_dtc vss 3f
* logic to DTC and pulser, 30 um
cw_k0 k0 vss 6f
cw_k1 k1 vss 6f
cw_k2 k2 vss 6f
cw_k3 k3 vss 6f
cw_k4 k4 vss 6f
cw_k5 k5 vss 6f
cw_k6 k6 vss 6f
cw_k7 k7 vss 6f
cw_k8 k8 vss 6f
cw_k9 k9 vss 6f
cw_k10 k10 vss 6f
cw_k11 k11 vss 6f
cw_f0 f0 vss 6f
cw_f1 f1 vss 6f
cw_f2 f2 vss 6f
cw_f3 f3 vss 6f
cw_f4 f4 vss 6f
cw_f5 f5 vss 6f
cw_f6 f6 vss 6f
cw_s s vss 6f
cw_inj_en inj_en vss 6f
cw_trim trim vss 6f
.ends jorim_analog
