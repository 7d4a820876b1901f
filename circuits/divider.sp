* Multi-modulus divider, 16 to 31

* LV devices with junction areas
.subckt div_n d g s vss w=0.5u
Xm d g s vss sg13_lv_nmos w={w} l=0.13u ng=1 as={w*0.34u} ad={w*0.34u} ps={2*w+0.68u} pd={2*w+0.68u} $ width set by each instance
.ends div_n

.subckt div_p d g s vdd w=1u
Xm d g s vdd sg13_lv_pmos w={w} l=0.13u ng=1 as={w*0.34u} ad={w*0.34u} ps={2*w+0.68u} pd={2*w+0.68u} $ width set by each instance
.ends div_p

* CML latch with a NOR input stage, transparent while ck_p is high
* Inputs a and b are single-ended at collector level and are compared with vref
* at mid-swing, so one stage gives NOR(a, b) without a third level of series gating.
* The tail is a resistor under the clock pair. Self-heating is off in the clock pairs,
* which at 0.2 to 0.4 mW and 11 K/mW warm by 1 to 2 K on average, a few mV of VBE on both
* sides alike. With it on, the oscillator's operating point fails at some codes at slow.
.subckt div_nor_latch a b q_p q_n ck_p ck_n vref vcc vss rload=2.1u rtail=6.8u
Xa q_p a e vss npn13G2 Nx=1 $ NOR input, one emitter
Xb q_p b e vss npn13G2 Nx=1 $ matches Xa
Xr q_n vref e vss npn13G2 Nx=1 $ reference side at mid-swing
Xh1 q_n q_p h vss npn13G2 Nx=1 $ hold pair, one emitter
Xh2 q_p q_n h vss npn13G2 Nx=1 $ matches Xh1
Xc1 e ck_p t vss npn13G2 Nx=1 selft=0 $ clock pair, one emitter, self-heating off as above
Xc2 h ck_n t vss npn13G2 Nx=1 selft=0 $ matches Xc1
Xrt t vss vss rppd w=1u l={rtail} $ tail current set by each cell
Xlp vcc q_p vss rppd w=1u l={rload} $ swing set by each cell
Xln vcc q_n vss rppd w=1u l={rload} $ matches Xlp
.ends div_nor_latch

* CML latch with differential data, transparent while ck_p is high
.subckt div_latch d_p d_n q_p q_n ck_p ck_n vcc vss rload=2.1u rtail=6.8u
Xd1 q_n d_p e vss npn13G2 Nx=1 $ data pair, one emitter
Xd2 q_p d_n e vss npn13G2 Nx=1 $ matches Xd1
Xh1 q_n q_p h vss npn13G2 Nx=1 $ hold pair, one emitter
Xh2 q_p q_n h vss npn13G2 Nx=1 $ matches Xh1
Xc1 e ck_p t vss npn13G2 Nx=1 selft=0 $ clock pair, one emitter, self-heating off as above
Xc2 h ck_n t vss npn13G2 Nx=1 selft=0 $ matches Xc1
Xrt t vss vss rppd w=1u l={rtail} $ tail current set by each cell
Xlp vcc q_p vss rppd w=1u l={rload} $ swing set by each cell
Xln vcc q_n vss rppd w=1u l={rload} $ matches Xlp
.ends div_latch

* CML 2/3 cell
* ck at CML-EF level; fo, mo, mi_n and p_n at collector level. mi_n and p_n are
* active low, which suits the NOR stage (mo = mi AND fo, s = mo AND p).
.subckt div_cml_cell ck_p ck_n fo_p fo_n mi_n mo_p mo_n p_n vref vcc vss rload=2.1u rtail=6.8u rlsync=3.4u rtsync=10.8u
Xp1 fo_p s_p l1_p l1_n ck_n ck_p vref vcc vss div_nor_latch rload={rload} rtail={rtail}
Xp2 l1_p l1_n fo_p fo_n ck_p ck_n vcc vss div_latch rload={rload} rtail={rtail}
Xe1 mi_n fo_n mo_p mo_n ck_n ck_p vref vcc vss div_nor_latch rload={rlsync} rtail={rtsync}
Xe2 mo_n p_n s_p s_n ck_p ck_n vref vcc vss div_nor_latch rload={rlsync} rtail={rtsync}
.ends div_cml_cell

* CML to CMOS for the divider's own nets
* Followers and a 0.35:0.65 divider put the NMOS pair near 1 V at every corner,
* since the falling VBE and vcc move the follower output the same way.
.subckt div_c2c in_p in_n out outb vcc vdd vss
Xfp vcc in_p sp vss npn13G2 Nx=1 $ one emitter, light load on the second cell
Xfn vcc in_n sn vss npn13G2 Nx=1 $ matches Xfp
Xr1p sp gp vss rppd w=0.5u l=14u $ upper 0.35 of the divider, about 75 uA
Xr2p gp vss vss rppd w=0.5u l=26u $ lower 0.65 of the divider
Xr1n sn gn vss rppd w=0.5u l=14u $ matches Xr1p
Xr2n gn vss vss rppd w=0.5u l=26u $ matches Xr2p
Xm1 dm gp tn vss div_n w=2u $ NMOS pair, switches the tail at 1 V common mode
Xm2 x gn tn vss div_n w=2u $ matches Xm1
Xrt tn vss vss rppd w=0.5u l=3.8u $ resistor tail, about 0.13 mA
Xm3 dm dm vdd vdd div_p w=2u $ mirror load, as wide as the pair
Xm4 x dm vdd vdd div_p w=2u $ 1:1 mirror output
Xn5 outb x vss vss div_n w=0.5u $ small, light load on x
Xp5 outb x vdd vdd div_p w=1u $ 2x the NMOS for equal edges
Xn6 out outb vss vss div_n w=1u $ drives the third cell's clock
Xp6 out outb vdd vdd div_p w=2u $ 2x the NMOS for equal edges
.ends div_c2c

* Clocked CMOS stages, high-impedance while the clock is off
* Held nodes keep their level for at most half a period of the slowest cell clock (7 ns at
* modulus 31 and 2 GHz). Each carries 6 to 14 fF and takes its dynamic input at the rail end
* of its stack, because gate coupling of the next stage otherwise kicks it past the rails.
.subckt div_cinv a y ckn ckp vdd vss
Xp1 u a vdd vdd div_p w=1u $ 2x the NMOS, cells run below 0.9 GHz
Xp2 y ckp u vdd div_p w=1u $ matches Xp1 in the stack
Xn2 y ckn v vss div_n w=0.5u $ small, cells run below 0.9 GHz
Xn1 v a vss vss div_n w=0.5u $ matches Xn2 in the stack
.ends div_cinv

.subckt div_cnand a b y ckn ckp vdd vss
Xpa u a vdd vdd div_p w=1u $ parallel pull-up, as in div_cinv
Xpb u b vdd vdd div_p w=1u $ matches Xpa
Xpc y ckp u vdd div_p w=1u $ clock device, as in div_cinv
Xnc y ckn v vss div_n w=0.75u $ 1.5x for the three-high NMOS stack
Xna v a w vss div_n w=0.75u $ matches Xnc
Xnb w b vss vss div_n w=0.75u $ matches Xnc
.ends div_cnand

.subckt div_cnor a b y ckn ckp vdd vss
Xpa u a vdd vdd div_p w=1.5u $ 1.5x for the three-high PMOS stack
Xpb w b u vdd div_p w=1.5u $ matches Xpa
Xpc y ckp w vdd div_p w=1.5u $ matches Xpa
Xnc y ckn v vss div_n w=0.5u $ clock device, as in div_cinv
Xna v a vss vss div_n w=0.5u $ parallel pull-down, as in div_cinv
Xnb v b vss vss div_n w=0.5u $ matches Xna
.ends div_cnor

* CMOS 2/3 cells
* Each clocked stage passes while ckn is high (ckp low). Stages passing while
* ck is low take ckb on ckn and ck on ckp.
* Third cell: mo true, fob static, the swallow bit active low
.subckt div_cmos_cell3 ck ckb fo fob mib mo p vdd vss
Xp1 fob sb x ckb ck vdd vss div_cnand
Xp2 x fo ck ckb vdd vss div_cinv
Xn3 fob fo vss vss div_n w=1u $ 2x, fob also clocks the last cell
Xp3 fob fo vdd vdd div_p w=2u $ 2x the NMOS for equal edges
Xe1 mib fob mo ckb ck vdd vss div_cnor
Xe2 p mo sb ck ckb vdd vss div_cnand
Xc1 x vss cap_cmim w=2u l=2u $ 6 fF holds x against gate coupling
Xc2 fo vss cap_cmim w=2u l=2u $ 6 fF, as Xc1
Xc3 mo vss cap_cmim w=2u l=2u $ 6 fF, as Xc1
Xc4 sb vss cap_cmim w=2u l=2u $ 6 fF, as Xc1
.ends div_cmos_cell3

* Last cell: mi tied high, so its mo is fo delayed by half a clock
.subckt div_cmos_cell4 ck ckb mob p vdd vss
Xp1 s fo x ckb ck vdd vss div_cnor
Xp2 x fob ck ckb vdd vss div_cinv
Xn3 fo fob vss vss div_n w=0.5u $ small, local load only
Xp3 fo fob vdd vdd div_p w=1u $ 2x the NMOS for equal edges
Xe1 fo mob ckb ck vdd vss div_cinv
Xni pb p vss vss div_n w=0.5u $ static inverter for p3
Xpi pb p vdd vdd div_p w=1u $ 2x the NMOS
Xe2 mob pb s ck ckb vdd vss div_cnor
Xc1 x vss cap_cmim w=3u l=3u $ 14 fF, the slowest clock holds longest
Xc2 fob vss cap_cmim w=3u l=3u $ 14 fF, as Xc1
Xc3 mob vss cap_cmim w=3u l=3u $ 14 fF, as Xc1
Xc4 s vss cap_cmim w=3u l=3u $ 14 fF, as Xc1
.ends div_cmos_cell4

* CMOS to collector level, active low
* The HV device takes the full vcc when off. On, it is current-limited at slow
* (about 0.5 V of drop) and the 1:2 divider bounds the drop near vcc/3 at fast,
* which keeps the input stage it drives out of deep reverse bias.
.subckt div_shift in out vcc vss wn=4u rd=11.3u rs=22.8u
Xm d in vss vss sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.3u} ad={wn*0.3u} ps={2*wn+0.6u} pd={2*wn+0.6u} $ HV, minimum length, width set by each instance
Xrs out d vss rppd w=0.5u l={rs} $ twice rd, for the 1:2 divider
Xrd vcc out vss rppd w=0.5u l={rd} $ pull-up, sets the drop with Xrs
.ends div_shift

* A p loaded right after div_out rise k sets the cycle from rise k+1 to k+2.
* div_out rises when the third cell's mo falls, a converter delay after the
* second cell's mo falls. By then the first two cells have read p0 and p1, with the
* p register's clock-to-output and the shifter delay as further margin.
.subckt divider in_p in_n p0 p1 p2 p3 div_out vcc vdd vss

* mid-swing reference for the NOR stages, 105 mV under vcc
Xvr1 vcc vref vss rppd w=1u l=5.4u $ 105 mV at about 75 uA
Xvr2 vref vss vss rppd w=0.5u l=64u $ sets the 75 uA
Xvc vcc vref cap_cmim w=10u l=10u $ 150 fF holds vref against the latches' switching

* first cell's clock, coupled onto a bias line
* The ring tap sits one VBE under vcc and a clock pair's emitters one VBE under its bases.
* MIM caps carry the tap's edges to a line 0.36 vcc under vcc, so the tails lose VBE's
* spread once and keep 0.62 V at slow, -40 C and 2.375 V against 0.75 V at tt. A higher line
* leaves the clock pairs less VCE. The n side sits 27 mV under the p side, so the cell holds
* still without a clock; with both sides equal the oscillator's operating point fails at
* many codes at fast.
Xkp in_p ck1_p cap_cmim w=13u l=13u $ 260 fF, passes 98.6 % of the tap's swing at 3 GHz
Xkn in_n ck1_n cap_cmim w=13u l=13u $ matches Xkp
Xbp vb1p ck1_p vss rppd w=0.5u l=19u $ 10 kohm, corner near 60 MHz, 20 mV of base current drop
Xbn vb1n ck1_n vss rppd w=0.5u l=19u $ matches Xbp
Xvb1 vcc vb1p vss rppd w=1u l=17.4u $ 0.9 V at 0.2 mA
Xvo vb1p vb1n vss rppd w=2u l=0.8u $ 27 mV at 0.2 mA
Xvb2 vb1n vss vss rppd w=1u l=30.2u $ sets the 0.2 mA with Xvb1
Xcb1 vcc vb1p cap_cmim w=10u l=10u $ 150 fF holds the line to vcc through the base currents' edges
Xcb2 vcc vb1n cap_cmim w=10u l=10u $ matches Xcb1

* first cell
* A larger swing leaves the conducting input devices under 0.3 V VCE at 125 C.
Xc1 ck1_p ck1_n fo1_p fo1_n mo2_n mo1_p mo1_n p0_n vref vcc vss div_cml_cell rload=1.7u rtail=6.6u rlsync=2.4u rtsync=11.6u $ toggle latches 0.4 mA and 250 mV, mo and s latches 0.25 mA and 210 mV

* followers to the second cell's clock level
Xf1p vcc fo1_p ck2_p vss npn13G2 Nx=1 $ one emitter, light load on fo1
Xf1n vcc fo1_n ck2_n vss npn13G2 Nx=1 $ matches Xf1p
Xr1p ck2_p vss vss rppd w=1u l=37u $ 0.15 mA
Xr1n ck2_n vss vss rppd w=1u l=37u $ matches Xr1p

* second cell
Xc2 ck2_p ck2_n fo2_p fo2_n mr_n mo2_p mo2_n p1_n vref vcc vss div_cml_cell rload=4u rtail=18u rlsync=4u rtsync=18u $ 0.15 mA a latch, 210 mV at 1.5 GHz

* static shifters on p0, p1
Xs0 p0 p0_n vcc vss div_shift wn=4u rd=11.3u rs=22.8u $ 0.13 mA, p changes once a divider cycle
Xs1 p1 p1_n vcc vss div_shift wn=4u rd=11.3u rs=22.8u $ matches Xs0

* to CMOS
Xk2 fo2_p fo2_n ck3 ck3b vcc vdd vss div_c2c

* CMOS cells
Xc3 ck3 ck3b fo3 fo3b mo4b mo3 p2 vdd vss div_cmos_cell3
Xi4 ck4 fo3b vss vss div_n w=0.5u $ clock inverter for the last cell
Xj4 ck4 fo3b vdd vdd div_p w=1u $ 2x the NMOS for equal edges
Xc4 ck4 fo3b mo4b p3 vdd vss div_cmos_cell4

* output and modulus return
* div_out rises when the third cell's mo falls. The return only has to settle
* while fo2 is low, two input periods of the first cell.
Xo1 div_out mo3 vss vss div_n w=1u $ drives div_out to the logic and the return
Xo2 div_out mo3 vdd vdd div_p w=2u $ 2x the NMOS for equal edges
Xo3 mo3s div_out vss vss div_n w=1u $ drives the 8 um shifter gate
Xo4 mo3s div_out vdd vdd div_p w=2u $ 2x the NMOS for equal edges
Xsr mo3s mr_n vcc vss div_shift wn=8u rd=5.5u rs=11.3u $ twice the p shifters' current, settles within two input periods
.ends divider
