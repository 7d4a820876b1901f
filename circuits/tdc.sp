* 1-bit sub-sampling TDC
.subckt tdc clk_p clk_n d_p d_n q clk_cmos vcc vdd vss

* clock level shift and delay
* The MIM must carry most of the clock delay that matches the latch's output lag, because
* a series resistor alone drifted 3.5 ps over temperature.
Xfp vcc clk_p cs_p vss npn13G2 Nx=1 $ one VBE down for the clock pair
Xfn vcc clk_n cs_n vss npn13G2 Nx=1 $ matches Xfp
Xrfp cs_p vss vss rppd w=0.5u l=14u $ about 0.23 mA follower current
Xrfn cs_n vss vss rppd w=0.5u l=14u $ matches Xrfp
Xrsp cs_p cb_p vss rppd w=0.5u l=1u $ 650 ohm, aperture centring with the capacitor
Xrsn cs_n cb_n vss rppd w=0.5u l=1u $ matches Xrsp
Xcsp cb_p vss cap_cmim w=2u l=2u $ 6 fF, most of the delay
Xcsn cb_n vss cap_cmim w=2u l=2u $ matches Xcsp

* tail bias
Xrb vcc nb vss rppd w=0.5u l=30u $ 0.1 mA reference
Xqb nb nb vss vss npn13G2 Nx=1 $ one emitter against the tail's four
Xqt tl nb vss vss npn13G2 Nx=4 $ 0.4 mA latch tail

* sampling latch
Xqd1 ln d_p ed vss npn13G2 Nx=1 $ smallest device, so the ring's stage 4 sees only its base charge
Xqd2 lp d_n ed vss npn13G2 Nx=1 $ matches Xqd1
Xqr1 ln lp er vss npn13G2 Nx=1 $ regenerative pair, one emitter
Xqr2 lp ln er vss npn13G2 Nx=1 $ matches Xqr1
Xqc1 ed cb_n tl vss npn13G2 Nx=1 $ clock pair, replica of the mux's injection pair
Xqc2 er cb_p tl vss npn13G2 Nx=1 $ matches Xqc1
Xrkd ed vss vss rppd w=0.5u l=75u $ keeps the idle pair's emitters from floating up to the collectors
Xrkr er vss vss rppd w=0.5u l=75u $ matches Xrkd
Xrlp vcc lp vss rppd w=1u l=2.6u $ 330 mV swing at 0.4 mA
Xrln vcc ln vss rppd w=1u l=2.6u $ matches Xrlp
* latch outputs, 20 um of M2 each to the converter
cw_lp lp vss 4f
cw_ln ln vss 4f

* CMOS conversion
Xcv lp ln dq vcc vdd vss cml2cmos

* retiming
* A kit delay gate clocks the smallest kit flop about 0.35 ns after clk_cmos, once the
* latch and the
* converter have settled, and the flop holds q for the whole reference period.
Xd1 ck1 clk_cmos vdd vss sg13g2_dlygate4sd3_1
Xff q ck1 dq vdd vdd vss sg13g2_dfrbpq_1
.ends tdc
