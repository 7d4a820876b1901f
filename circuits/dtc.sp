* Digital-to-time converter

* inverter
.subckt dtc_inv a y vdd vss wn=0.5u wp=0.8u l=0.13u
Xn y a vss vss sg13_lv_nmos w={wn} l={l} ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
Xp y a vdd vdd sg13_lv_pmos w={wp} l={l} ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
.ends dtc_inv

* transmission gate
.subckt dtc_tg a y on onb vdd vss wn=1u wp=1.5u
Xn y on a vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
Xp y onb a vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
.ends dtc_tg

* coarse cell
* The cell computes y = ref & (x | k) through an inverting gate and an
* inverter. Every pull-down goes through one shared footer on ref, so while
* ref is low all cells rest at y = 0 in parallel and a change of k launches
* nothing. With ref high the cell with k set launches a rising edge and the
* cells below pass it. Only the nmos pair and the inverter's pmos carry the
* timed edge, so they are the wide devices. The series pmos pair only holds
* the idle cells up while ref is high.
.subckt dtc_cell ref k x y nr vdd vss wn=0.8u wr=0.4u wp=1.4u wo=0.2u
Xnx a x nr vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
Xnk a k nr vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
Xpr a ref vdd vdd sg13_lv_pmos w={wr} l=0.13u ng=1 as={wr*0.34e-6} ad={wr*0.34e-6} ps={2*wr+0.68e-6} pd={2*wr+0.68e-6}
Xpx a x pk vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=5.1e-14 ad=5.1e-14 ps=0.98u pd=0.98u
Xpk pk k vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=5.1e-14 ad=5.1e-14 ps=0.98u pd=0.98u
Xo a y vdd vss dtc_inv wn={wo} wp={wp}
.ends dtc_cell

.subckt dtc ref k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 f0 f1 f2 f3 f4 f5 f6 s trim ref_dtc inj tdc_clk vdd vss

* coarse line, k11 farthest from the output
* 60 um of ref along the twelve cells
cw_ref ref vss 9f

* shared footer
* A footer in each cell left its source node floating at a level set by
* whether that cell passed the previous edge, which moved the first edge
* after a tap change by 1 to 2 ps. The shared node is charged through the
* selected cell at rest, the same every cycle.
Xfoot nr ref vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36e-12 ad=0.68e-12 ps=5.36u pd=2.68u
* footer node along the twelve cells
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
* the first cell's inverter drives the fine bank
Xc0 ref k0 y1 nf nr vdd vss dtc_cell wp=4.7u wo=2u

* fine stage
* Each bit is an NMOS varactor on nf with its source and drain on the bit's
* driver. A set bit holds them at vss, so the channel inverts as nf rises. A
* clear bit holds them at vdd, where it never inverts. No node floats, so the
* first edge after a code change matches the rest. Drivers scale with the
* bit weight to keep the kick from nf the same for every unit.
* unit 0.4 x 0.27 um and the 4.7 um driver set 64 LSB a coarse step
Xv0 fb0 nf fb0 vss sg13_lv_nmos w=0.4u l=0.27u ng=1 m=1 as=1.36e-13 ad=1.36e-13 ps=1.48u pd=1.48u
Xv1 fb1 nf fb1 vss sg13_lv_nmos w=0.4u l=0.27u ng=1 m=2 as=1.36e-13 ad=1.36e-13 ps=1.48u pd=1.48u
Xv2 fb2 nf fb2 vss sg13_lv_nmos w=0.4u l=0.27u ng=1 m=4 as=1.36e-13 ad=1.36e-13 ps=1.48u pd=1.48u
Xv3 fb3 nf fb3 vss sg13_lv_nmos w=0.4u l=0.27u ng=1 m=8 as=1.36e-13 ad=1.36e-13 ps=1.48u pd=1.48u
Xv4 fb4 nf fb4 vss sg13_lv_nmos w=0.4u l=0.27u ng=1 m=16 as=1.36e-13 ad=1.36e-13 ps=1.48u pd=1.48u
Xv5 fb5 nf fb5 vss sg13_lv_nmos w=0.4u l=0.27u ng=1 m=32 as=1.36e-13 ad=1.36e-13 ps=1.48u pd=1.48u
Xv6 fb6 nf fb6 vss sg13_lv_nmos w=0.4u l=0.27u ng=1 m=64 as=1.36e-13 ad=1.36e-13 ps=1.48u pd=1.48u

* bit drivers
Xdn0 fb0 f0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u
Xdp0 fb0 f0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u
Xdn1 fb1 f1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u
Xdp1 fb1 f1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=2 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u
Xdn2 fb2 f2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u
Xdp2 fb2 f2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=4 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u
Xdn3 fb3 f3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u
Xdp3 fb3 f3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=8 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u
Xdn4 fb4 f4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u
Xdp4 fb4 f4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=16 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u
Xdn5 fb5 f5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=32 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u
Xdp5 fb5 f5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=32 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u
Xdn6 fb6 f6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=64 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u
Xdp6 fb6 f6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=64 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u

* cross-latched converter
* The pass gate stands in for one inverter, so ref_dtc and c leave together.
Xta nf ma vdd vss dtc_inv wn=0.6u wp=1u
Xtb ma ref_dtc vdd vss dtc_inv wn=0.8u wp=1.2u
Xtg nf mc vdd vss vdd vss dtc_tg wn=0.6u wp=0.9u
Xcb mc c vdd vss dtc_inv wn=0.8u wp=1.2u
Xlt ref_dtc c vdd vss dtc_inv wn=0.3u wp=0.45u
Xlc c ref_dtc vdd vss dtc_inv wn=0.3u wp=0.45u

* matched pads
* The pulser takes ref_dtc, the true side ahead of the pads. One pad stage
* with the reverser and the converter behind it gives the 40 ps the select
* window needs at fast; wider pads cost 28 ps of that lead.
Xit c it vdd vss dtc_inv wn=0.6u wp=0.9u
Xic ref_dtc ic vdd vss dtc_inv wn=0.6u wp=0.9u
Xtt c tt vdd vss dtc_inv wn=0.6u wp=0.9u
Xtc ref_dtc tc vdd vss dtc_inv wn=0.6u wp=0.9u

* polarity reverser
Xsb s sb vdd vss dtc_inv wn=0.4u wp=0.6u
Xrt it inj sb s vdd vss dtc_tg
Xrc ic inj s sb vdd vss dtc_tg

* dummy reverser, one gate always on and one always off
Xdt tt tdc_clk vdd vss vdd vss dtc_tg
Xdc tc tdc_clk vss vdd vdd vss dtc_tg

* trim capacitor, 1.5 um MIM for about 10 ps behind the pass gate
Xtrimc tdc_clk trim_bot cap_cmim w=1.5u l=1.5u
Xtrims trim_bot trim vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88u pd=1.88u

* same capacitor on inj with its switch held off, so both outputs match at trim = 0
Xinjc inj inj_bot cap_cmim w=1.5u l=1.5u
Xinjs inj_bot vss vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88u pd=1.88u
.ends dtc
