* Digital-to-time converter

* inverter
.subckt dtc_inv a y vdd vss wn=0.5u wp=0.8u l=0.13u
Xn y a vss vss sg13_lv_nmos w={wn} l={l} ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6} $ width set by each instance
Xp y a vdd vdd sg13_lv_pmos w={wp} l={l} ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6} $ width set by each instance
.ends dtc_inv

* transmission gate
.subckt dtc_tg a y on onb vdd vss wn=1u wp=1.5u
Xn y on a vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6} $ 1 um default, reverser and its dummy
Xp y onb a vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6} $ 1.5x the NMOS for equal edges
.ends dtc_tg

* coarse cell, y = ref & (x | k)
* Every pull-down goes through the shared footer on ref, so while ref is low all cells
* rest at y = 0 and a change of k launches nothing.
.subckt dtc_cell ref k x y nr vdd vss wn=3.2u wr=0.4u wp=5.6u wo=0.8u
Xnx a x nr vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6} $ passes the edge from the previous cell, 3.2 um to halve the coarse-step mismatch of 0.8 um
Xnk a k nr vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6} $ launches the edge at the selected tap, as wide as Xnx, since it sets the threshold steps too
Xpr a ref vdd vdd sg13_lv_pmos w={wr} l=0.13u ng=1 as={wr*0.34e-6} ad={wr*0.34e-6} ps={2*wr+0.68e-6} pd={2*wr+0.68e-6} $ rests the cell while ref is low, off the timed path
Xpx a x pk vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=5.1e-14 ad=5.1e-14 ps=0.98u pd=0.98u $ minimum, only holds idle cells up while ref is high
Xpk pk k vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=5.1e-14 ad=5.1e-14 ps=0.98u pd=0.98u $ minimum, as Xpx
Xo a y vdd vss dtc_inv wn={wo} wp={wp} $ wide PMOS carries the rising edge and is half the coarse-step mismatch, the NMOS only rests y
.ends dtc_cell

.subckt dtc ref k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 f0 f1 f2 f3 f4 f5 f6 s trim ref_dtc inj tdc_clk vdd vss

* coarse line, k11 farthest from the output
* ref wire, 60 um along the twelve cells
cw_ref ref vss 9f

* shared footer
* One footer serves every cell, because a footer in each cell floated at a level set by
* the previous edge and moved the first edge after a tap change.
Xfoot nr ref vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36e-12 ad=0.68e-12 ps=5.36u pd=2.68u $ sinks every cell's edge, 4 um to keep the load on ref
* footer node wire, 60 um along the twelve cells
cw_nr nr vss 9f

* cells, the last one with its input held low
Xc11 ref k11 vss y11 nr vdd vss dtc_cell
Xc10 ref k10 y11 y10 nr vdd vss dtc_cell
Xc9 ref k9 y10 y9 nr vdd vss dtc_cell
Xc8 ref k8 y9 y8 nr vdd vss dtc_cell
Xc7 ref k7 y8 y7 nr vdd vss dtc_cell
Xc6 ref k6 y7 y6 nr vdd vss dtc_cell
Xc5 ref k5 y6 y5 nr vdd vss dtc_cell
Xc4 ref k4 y5 y4 nr vdd vss dtc_cell
Xc3 ref k3 y4 y3 nr vdd vss dtc_cell
Xc2 ref k2 y3 y2 nr vdd vss dtc_cell
Xc1 ref k1 y2 y1 nr vdd vss dtc_cell
Xc0 ref k0 y1 nf nr vdd vss dtc_cell wp=4.7u wo=2u $ 4.7 um PMOS sets the fine LSB with the varactor bank, now under the other cells' 5.6 um, and the tap 0 to 1 step runs 1.7 ps long at tt

* fine stage
* A clear bit holds its varactor's source and drain at vdd, where the channel never
* inverts, so no node floats and the first edge after a code change matches the rest.
Xv0 fb0 nf fb0 vss sg13_lv_nmos w=0.4u l=0.27u ng=1 m=1 as=1.36e-13 ad=1.36e-13 ps=1.48u pd=1.48u $ unit, with Xc0's 4.7 um PMOS gives a fitted K of 63 to 72 fine LSB a coarse step over corners
Xv1 fb1 nf fb1 vss sg13_lv_nmos w=0.4u l=0.27u ng=1 m=2 as=1.36e-13 ad=1.36e-13 ps=1.48u pd=1.48u $ bit 1, two units
Xv2 fb2 nf fb2 vss sg13_lv_nmos w=0.4u l=0.27u ng=1 m=4 as=1.36e-13 ad=1.36e-13 ps=1.48u pd=1.48u $ bit 2, four units
Xv3 fb3 nf fb3 vss sg13_lv_nmos w=0.4u l=0.27u ng=1 m=8 as=1.36e-13 ad=1.36e-13 ps=1.48u pd=1.48u $ bit 3, eight units
Xv4 fb4 nf fb4 vss sg13_lv_nmos w=0.4u l=0.27u ng=1 m=16 as=1.36e-13 ad=1.36e-13 ps=1.48u pd=1.48u $ bit 4, 16 units
Xv5 fb5 nf fb5 vss sg13_lv_nmos w=0.4u l=0.27u ng=1 m=32 as=1.36e-13 ad=1.36e-13 ps=1.48u pd=1.48u $ bit 5, 32 units
Xv6 fb6 nf fb6 vss sg13_lv_nmos w=0.4u l=0.27u ng=1 m=64 as=1.36e-13 ad=1.36e-13 ps=1.48u pd=1.48u $ bit 6, 64 units

* bit drivers, one unit driver for each varactor unit, so the kick from nf weighs the same
* on every bit
Xdn0 fb0 f0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u $ unit driver
Xdp0 fb0 f0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u $ unit driver, holds a clear bit at vdd
Xdn1 fb1 f1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u $ two units
Xdp1 fb1 f1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=2 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u $ two units
Xdn2 fb2 f2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u $ four units
Xdp2 fb2 f2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=4 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u $ four units
Xdn3 fb3 f3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u $ eight units
Xdp3 fb3 f3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=8 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u $ eight units
Xdn4 fb4 f4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u $ 16 units
Xdp4 fb4 f4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=16 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u $ 16 units
Xdn5 fb5 f5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=32 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u $ 32 units
Xdp5 fb5 f5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=32 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u $ 32 units
Xdn6 fb6 f6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=64 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u $ 64 units
Xdp6 fb6 f6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=64 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u $ 64 units

* cross-latched converter
* The pass gate stands in for one inverter, so ref_dtc and c leave together.
Xta nf ma vdd vss dtc_inv wn=0.6u wp=1u $ light load on nf
Xtb ma ref_dtc vdd vss dtc_inv wn=0.8u wp=1.2u $ drives ref_dtc to the pulser and two pads
Xtg nf mc vdd vss vdd vss dtc_tg wn=0.6u wp=0.9u $ same delay as Xta without the inversion
Xcb mc c vdd vss dtc_inv wn=0.8u wp=1.2u $ matches Xtb
Xlt ref_dtc c vdd vss dtc_inv wn=0.3u wp=0.45u $ weak cross latch, lines up ref_dtc and c
Xlc c ref_dtc vdd vss dtc_inv wn=0.3u wp=0.45u $ matches Xlt

* matched pads
* The pads stay narrow, because the pulser taps ref_dtc ahead of them and wider pads cut
* the select window's lead at fast to 23 ps.
Xit c it vdd vss dtc_inv wn=0.6u wp=0.9u $ narrow pad, keeps the select lead
Xic ref_dtc ic vdd vss dtc_inv wn=0.6u wp=0.9u $ matches Xit
Xtt c tt vdd vss dtc_inv wn=0.6u wp=0.9u $ matches Xit
Xtc ref_dtc tc vdd vss dtc_inv wn=0.6u wp=0.9u $ matches Xit

* polarity reverser
Xsb s sb vdd vss dtc_inv wn=0.4u wp=0.6u $ small, s changes only while ref is low
* default 1 / 1.5 um pass gates into the inj converter
Xrt it inj sb s vdd vss dtc_tg
Xrc ic inj s sb vdd vss dtc_tg

* dummy reverser, copies of the reverser gates with one always on and one always off
Xdt tt tdc_clk vdd vss vdd vss dtc_tg
Xdc tc tdc_clk vss vdd vdd vss dtc_tg

* trim capacitor
Xtrimc tdc_clk trim_bot cap_cmim w=1.5u l=1.5u $ 1.5 um MIM, about 10 ps behind the pass gate
Xtrims trim_bot trim vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88u pd=1.88u $ 0.6 um switch, grounds the MIM while trim is high

* same capacitor on inj with its switch held off, so both outputs match at trim = 0
Xinjc inj inj_bot cap_cmim w=1.5u l=1.5u $ matches Xtrimc
Xinjs inj_bot vss vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88u pd=1.88u $ matches Xtrims, held off
.ends dtc
