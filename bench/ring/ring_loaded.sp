ring and tail DAC on the ring's loop loads, free-running at one code pair
.param band=14
.param fine=384
.param tmax=8p
.param tstop=16n

* supplies, the code drivers on their own
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vdd_io vdd_io 0 {vdd}

* codes, inverted into kit inverters as from the logic
vb0 band0_src 0 {vdd*(1-floor(band/1)+2*floor(band/2))}
vb1 band1_src 0 {vdd*(1-floor(band/2)+2*floor(band/4))}
vb2 band2_src 0 {vdd*(1-floor(band/4)+2*floor(band/8))}
vb3 band3_src 0 {vdd*(1-floor(band/8)+2*floor(band/16))}
vb4 band4_src 0 {vdd*(1-floor(band/16)+2*floor(band/32))}
vb5 band5_src 0 {vdd*(1-floor(band/32)+2*floor(band/64))}
vf0 fine0_src 0 {vdd*(1-floor(fine/1)+2*floor(fine/2))}
vf1 fine1_src 0 {vdd*(1-floor(fine/2)+2*floor(fine/4))}
vf2 fine2_src 0 {vdd*(1-floor(fine/4)+2*floor(fine/8))}
vf3 fine3_src 0 {vdd*(1-floor(fine/8)+2*floor(fine/16))}
vf4 fine4_src 0 {vdd*(1-floor(fine/16)+2*floor(fine/32))}
vf5 fine5_src 0 {vdd*(1-floor(fine/32)+2*floor(fine/64))}
vf6 fine6_src 0 {vdd*(1-floor(fine/64)+2*floor(fine/128))}
vf7 fine7_src 0 {vdd*(1-floor(fine/128)+2*floor(fine/256))}
vf8 fine8_src 0 {vdd*(1-floor(fine/256)+2*floor(fine/512))}
vf9 fine9_src 0 {vdd*(1-floor(fine/512)+2*floor(fine/1024))}
xdb0 band0 band0_src vdd_io 0 sg13g2_inv_1
xdb1 band1 band1_src vdd_io 0 sg13g2_inv_1
xdb2 band2 band2_src vdd_io 0 sg13g2_inv_1
xdb3 band3 band3_src vdd_io 0 sg13g2_inv_1
xdb4 band4 band4_src vdd_io 0 sg13g2_inv_1
xdb5 band5 band5_src vdd_io 0 sg13g2_inv_1
xdf0 fine0 fine0_src vdd_io 0 sg13g2_inv_1
xdf1 fine1 fine1_src vdd_io 0 sg13g2_inv_1
xdf2 fine2 fine2_src vdd_io 0 sg13g2_inv_1
xdf3 fine3 fine3_src vdd_io 0 sg13g2_inv_1
xdf4 fine4 fine4_src vdd_io 0 sg13g2_inv_1
xdf5 fine5 fine5_src vdd_io 0 sg13g2_inv_1
xdf6 fine6 fine6_src vdd_io 0 sg13g2_inv_1
xdf7 fine7 fine7_src vdd_io 0 sg13g2_inv_1
xdf8 fine8 fine8_src vdd_io 0 sg13g2_inv_1
xdf9 fine9 fine9_src vdd_io 0 sg13g2_inv_1

* divider modulus 24 and the DTC side held low
xdp0 p0 vdd_io vdd_io 0 sg13g2_inv_1
xdp1 p1 vdd_io vdd_io 0 sg13g2_inv_1
xdp2 p2 vdd_io vdd_io 0 sg13g2_inv_1
xdp3 p3 0 vdd_io 0 sg13g2_inv_1
xd_inj inj vdd_io vdd_io 0 sg13g2_inv_1
xd_sel sel vdd_io vdd_io 0 sg13g2_inv_1
xd_tdc_clk tdc_clk vdd_io vdd_io 0 sg13g2_inv_1

* ring and DAC
xdac band0 band1 band2 band3 band4 band5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ tail0 tail1 tail2 tail3 hold0 hold1 hold2 hold3 tail4 vcc vdd 0 tail_dac
xring inj_p inj_n sel_p sel_n rec_p rec_n tap_p tap_n
+ tail0 tail1 tail2 tail3 hold0 hold1 hold2 hold3 tail4 vcc 0 ring

* the ring's neighbours in the loop deck
xc2c_inj inj inj_p inj_n vcc vdd 0 cmos2cml
xc2c_sel sel sel_p sel_n vcc vdd 0 cmos2cml
xc2c_clk tdc_clk clk_p clk_n vcc vdd 0 cmos2cml
xtdc clk_p clk_n rec_p rec_n tdc_q tdc_clk vcc vdd 0 tdc
xdiv tap_p tap_n p0 p1 p2 p3 div_out vcc vdd 0 divider
xout tap_p tap_n clk_out vcc vdd 0 outbuf
cload clk_out 0 100f

* wires, as the loop deck estimates them
cw_inj_p inj_p 0 4f $ converters to mux and TDC, 20 um
cw_inj_n inj_n 0 4f $ converters to mux and TDC, 20 um
cw_sel_p sel_p 0 4f $ converters to mux and TDC, 20 um
cw_sel_n sel_n 0 4f $ converters to mux and TDC, 20 um
cw_clk_p clk_p 0 4f $ converters to mux and TDC, 20 um
cw_clk_n clk_n 0 4f $ converters to mux and TDC, 20 um
cw_rec_p rec_p 0 3f $ mux inputs to the TDC latch, 10 um
cw_rec_n rec_n 0 3f
cw_tap_p tap_p 0 12f $ ring tap to divider and outbuf, 60 um
cw_tap_n tap_n 0 12f
cw_inj inj 0 4f $ DTC side, 15 to 30 um
cw_tdc_clk tdc_clk 0 6f
cw_sel sel 0 3f
cw_tdc_q tdc_q 0 10f $ to the logic, 50 um
cw_div_out div_out 0 10f
cw_tail0 tail0 0 5f $ DAC to ring, 25 um
cw_tail1 tail1 0 5f
cw_tail2 tail2 0 5f
cw_tail3 tail3 0 5f
cw_tail4 tail4 0 5f
cw_hold0 hold0 0 5f
cw_hold1 hold1 0 5f
cw_hold2 hold2 0 5f
cw_hold3 hold3 0 5f
cw_band0 band0 0 6f $ logic to DAC, 30 um
cw_band1 band1 0 6f
cw_band2 band2 0 6f
cw_band3 band3 0 6f
cw_band4 band4 0 6f
cw_band5 band5 0 6f
cw_fine0 fine0 0 6f
cw_fine1 fine1 0 6f
cw_fine2 fine2 0 6f
cw_fine3 fine3 0 6f
cw_fine4 fine4 0 6f
cw_fine5 fine5 0 6f
cw_fine6 fine6 0 6f
cw_fine7 fine7 0 6f
cw_fine8 fine8 0 6f
cw_fine9 fine9 0 6f
cw_p0 p0 0 6f $ logic to divider, 30 um
cw_p1 p1 0 6f
cw_p2 p2 0 6f
cw_p3 p3 0 6f

* DAC bias hints for the operating point
.nodeset v(xdac.nb)=0.727 v(xdac.pg)=1.30 v(xdac.pc)=1.40 v(xdac.d2)=1.45 v(xdac.d1)=0.727
+ v(xdac.ec)=0.70 v(xdac.vbn)=0.287 v(xdac.vfn)=0.11 v(xdac.pda)=1.44 v(xdac.pdb)=1.62
+ v(xdac.vba)=1.39 v(xdac.vbb)=1.36 v(xdac.vbt)=1.41 v(xdac.c2)=1.09 v(xdac.e2)=0.055
+ v(xdac.ed)=0.585 v(xdac.edt)=0.593 v(xdac.suma)=0.43 v(xdac.sumb)=0.46

* start-up kick
ikick 0 rec_p pulse(0 0.3m 0.2n 20p 20p 50p 1)

* rshunt as in the loop deck, where the whole deck needs it for its operating point.
* It moves the ring by about 0.03 % and the fine DAC's low bits, so the fit keeps it.
.options method=trap rshunt=1e8
.save v(rec_p) v(rec_n)
.tran {tmax/5} {tstop} 0 {tmax}
.control
run
rusage trantime
write ring_loaded.raw
.endc
.end
