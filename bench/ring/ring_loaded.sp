ring and tail DAC on the ring's loop loads, free-running at one code pair
.param band=14
.param fine=384
.param tmax=8p
.param tstop=16n

* supplies, the code drivers on their own
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vdd_io vdd_io 0 {vdd}

* codes through the logic's output stage
.include $ROOT/bench/common/code_driver.inc
vb0 band0_src 0 {vdd*(floor(band/1)-2*floor(band/2))}
vb1 band1_src 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 band2_src 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 band3_src 0 {vdd*(floor(band/8)-2*floor(band/16))}
vb4 band4_src 0 {vdd*(floor(band/16)-2*floor(band/32))}
vb5 band5_src 0 {vdd*(floor(band/32)-2*floor(band/64))}
vf0 fine0_src 0 {vdd*(floor(fine/1)-2*floor(fine/2))}
vf1 fine1_src 0 {vdd*(floor(fine/2)-2*floor(fine/4))}
vf2 fine2_src 0 {vdd*(floor(fine/4)-2*floor(fine/8))}
vf3 fine3_src 0 {vdd*(floor(fine/8)-2*floor(fine/16))}
vf4 fine4_src 0 {vdd*(floor(fine/16)-2*floor(fine/32))}
vf5 fine5_src 0 {vdd*(floor(fine/32)-2*floor(fine/64))}
vf6 fine6_src 0 {vdd*(floor(fine/64)-2*floor(fine/128))}
vf7 fine7_src 0 {vdd*(floor(fine/128)-2*floor(fine/256))}
vf8 fine8_src 0 {vdd*(floor(fine/256)-2*floor(fine/512))}
vf9 fine9_src 0 {vdd*(floor(fine/512)-2*floor(fine/1024))}
xdb0 band0_src band0 code_driver
xdb1 band1_src band1 code_driver
xdb2 band2_src band2 code_driver
xdb3 band3_src band3 code_driver
xdb4 band4_src band4 code_driver
xdb5 band5_src band5 code_driver
xdf0 fine0_src fine0 code_driver
xdf1 fine1_src fine1 code_driver
xdf2 fine2_src fine2 code_driver
xdf3 fine3_src fine3 code_driver
xdf4 fine4_src fine4 code_driver
xdf5 fine5_src fine5 code_driver
xdf6 fine6_src fine6 code_driver
xdf7 fine7_src fine7 code_driver
xdf8 fine8_src fine8 code_driver
xdf9 fine9_src fine9 code_driver

* divider modulus 24 and the DTC side held low
xdp0 0 p0 code_driver
xdp1 0 p1 code_driver
xdp2 0 p2 code_driver
xdp3 vdd_io p3 code_driver
xd_inj inj vdd_io vdd_io 0 sg13g2_inv_1
xd_sel sel vdd_io vdd_io 0 sg13g2_inv_1
xd_tdc_clk tdc_clk vdd_io vdd_io 0 sg13g2_inv_1

* ring and DAC with every block that loads the ring, and their wires
xosc inj sel tdc_clk band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ p0 p1 p2 p3 tdc_q div_out clk_out vcc vdd 0 jorim_oscillator
cload clk_out 0 100f

* DAC bias hints for the operating point
.nodeset v(xosc.xdac.nb)=0.727 v(xosc.xdac.pg)=1.30 v(xosc.xdac.pc)=1.40 v(xosc.xdac.d2)=1.45 v(xosc.xdac.d1)=0.727
+ v(xosc.xdac.ec)=0.70 v(xosc.xdac.vbn)=0.287 v(xosc.xdac.vfn)=0.11 v(xosc.xdac.pda)=1.44 v(xosc.xdac.pdb)=1.62
+ v(xosc.xdac.vba)=1.39 v(xosc.xdac.vbb)=1.36 v(xosc.xdac.vbt)=1.41 v(xosc.xdac.c2)=1.09 v(xosc.xdac.e2)=0.055
+ v(xosc.xdac.ed)=0.585 v(xosc.xdac.edt)=0.593 v(xosc.xdac.suma)=0.43 v(xosc.xdac.sumb)=0.46

* start-up kick
ikick 0 xosc.rec_p pulse(0 0.3m 0.2n 20p 20p 50p 1)

* Without rshunt the operating point fails on the HBT self-heating NaN. The loop deck's 1e8
* drew about 4 nA to ground from the mid node of every fine DAC cell, near three fine units,
* so each set bit weighed about 2.6 LSB more than its share (fine 319 ran 1.7 MHz faster
* than 320 at tt, band 14). 1e10 still converges and leaves under 0.03 LSB a bit.
.options method=trap rshunt=1e10
.save v(xosc.rec_p) v(xosc.rec_n)
.tran {tmax/5} {tstop} 0 {tmax}
.control
run
rusage totiter traniter tranpoints trantime
write ring_loaded.raw
.endc
.end
