* Ring tail DAC: band and fine codes steer a constant total between amplifier and hold tails

* steering cell, bit high sends the cell current to out_a
.subckt tail_dac_cell bit out_a out_b vbn vdd vss wt=1 wu=0.5e-6 lu=4e-6
* complement from the smallest kit inverter
xinv bitb bit vdd vss sg13g2_inv_1
xsrc mid vbn vss vss sg13_lv_nmos w={wu} l={lu} m={wt} as={wu*0.3e-6} ad={wu*0.3e-6} ps={2*wu+0.6e-6} pd={2*wu+0.6e-6} $ binary weight by unit count
xsa out_a bit mid vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 as=0.15e-12 ad=0.15e-12 ps=1.6e-6 pd=1.6e-6 $ 0.5 um, whose gate charge on the sums leaves the ring 12 to 14 ns to settle after a fine step at tt (0.15 um with a smaller fold settled within 7 ns, but the loop deck found no operating point)
xsb out_b bitb mid vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 as=0.15e-12 ad=0.15e-12 ps=1.6e-6 pd=1.6e-6 $ matches xsa
.ends tail_dac_cell

.subckt tail_dac band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ tail0 tail1 tail2 tail3 hold0 hold1 hold2 hold3 tail4 vcc vdd vss

* PTAT core
* Self-heating stays off in the microampere bias devices, because with it the operating
* point does not converge once the ring is attached.
xmr1 pg pg vcc vcc sg13_hv_pmos w=10e-6 l=4e-6 as=3e-12 ad=3e-12 ps=20.6e-6 pd=20.6e-6 $ HV for the vcc rail, long for matching at 11 uA
xmr2 nb pg vcc vcc sg13_hv_pmos w=10e-6 l=4e-6 as=3e-12 ad=3e-12 ps=20.6e-6 pd=20.6e-6 $ 1:1 with xmr1
xrdrop pg c2 vss rppd w=0.5e-6 l=40e-6 $ keeps q2 under 1.6 V VCE at 2.625 V
xq1 nb nb vss vss npn13G2 Nx=1 selft=0 $ unit side of the 8:1 pair
xq2 c2 nb e2 vss npn13G2 Nx=8 selft=0 $ 8:1 for 54 mV of delta VBE
xr1 e2 vss vss rppd w=0.5e-6 l=10.4e-6 $ 10 uA PTAT
* start-up leak
xmst nb vss vcc vcc sg13_hv_pmos w=0.3e-6 l=10e-6 as=0.09e-12 ad=0.09e-12 ps=1.2e-6 pd=1.2e-6 $ long and narrow, a few percent of the core current

* VBE/R from a two-diode stack and a follower
xmr5 d2 pg vcc vcc sg13_hv_pmos w=10e-6 l=4e-6 as=3e-12 ad=3e-12 ps=20.6e-6 pd=20.6e-6 $ copy of the core current into the stack
xq5 d2 d2 d1 vss npn13G2 Nx=1 selft=0 $ upper diode, two VBE for the follower base
xq7 d1 d1 vss vss npn13G2 Nx=1 selft=0 $ lower diode
xq8 pc d2 ec vss npn13G2 Nx=1 selft=0 $ follower, one VBE across xr3
xr3 ec vss vss rppd w=0.5e-6 l=65e-6 $ VBE/R share set for the flattest total over -40 to 125 C
xmr9 pc pc vcc vcc sg13_hv_pmos w=10e-6 l=4e-6 m=4 as=3e-12 ad=3e-12 ps=20.6e-6 pd=20.6e-6 $ wide for headroom over q8, 21 uA at tt

* both parts copied into the band and fine mirrors
xmr3 vbn pg vcc vcc sg13_hv_pmos w=1.34e-6 l=4e-6 as=0.4e-12 ad=0.4e-12 ps=2.6e-6 pd=2.6e-6 $ PTAT part of the band diode, 1.5 uA at tt
xmr10 vbn pc vcc vcc sg13_hv_pmos w=1.34e-6 l=4e-6 m=4 as=0.4e-12 ad=0.4e-12 ps=2.6e-6 pd=2.6e-6 $ VBE/R part of the band diode, 3.0 uA at tt
xmr4 vfn pg vcc vcc sg13_hv_pmos w=0.38e-6 l=10e-6 as=0.09e-12 ad=0.09e-12 ps=1.2e-6 pd=1.2e-6 $ PTAT part of the fine diode, 0.2 uA at tt
xmr11 vfn pc vcc vcc sg13_hv_pmos w=0.38e-6 l=10e-6 m=4 as=0.09e-12 ad=0.09e-12 ps=1.2e-6 pd=1.2e-6 $ VBE/R part of the fine diode, 0.4 uA at tt
xmbd vbn vbn vss vss sg13_lv_nmos w=0.5e-6 l=4e-6 m=8 as=0.15e-12 ad=0.15e-12 ps=1.6e-6 pd=1.6e-6 $ band unit 0.57 uA at tt, narrow and long to stay off the subthreshold floor at 125 C
xmfd vfn vfn vss vss sg13_lv_nmos w=0.15e-6 l=8e-6 m=384 as=0.05e-12 ad=0.05e-12 ps=0.9e-6 pd=0.9e-6 $ fine unit is a band unit / 360 (0.6 uA over 384 units against 4.5 uA over 8), full fine scale 2.84 band steps

* fixed shares
xmfa suma vbn vss vss sg13_lv_nmos w=0.5e-6 l=4e-6 m=57 as=0.15e-12 ad=0.15e-12 ps=1.6e-6 pd=1.6e-6 $ 57 units, the amplifier share at band 0
xmfb sumb vbn vss vss sg13_lv_nmos w=0.5e-6 l=4e-6 m=1 as=0.15e-12 ad=0.15e-12 ps=1.6e-6 pd=1.6e-6 $ one unit, the hold side never turns off

* band cells
xb0 band0 suma sumb vbn vdd vss tail_dac_cell wt=1 $ 1 band unit, one band step
xb1 band1 suma sumb vbn vdd vss tail_dac_cell wt=2 $ 2 band units
xb2 band2 suma sumb vbn vdd vss tail_dac_cell wt=4 $ 4 band units
xb3 band3 suma sumb vbn vdd vss tail_dac_cell wt=8 $ 8 band units
xb4 band4 suma sumb vbn vdd vss tail_dac_cell wt=16 $ 16 band units
xb5 band5 suma sumb vbn vdd vss tail_dac_cell wt=32 $ 32 band units

* fine cells
xf0 fine0 suma sumb vfn vdd vss tail_dac_cell wt=1 wu=0.15e-6 lu=8e-6 $ 1 fine unit, units match the fine diode
xf1 fine1 suma sumb vfn vdd vss tail_dac_cell wt=2 wu=0.15e-6 lu=8e-6 $ 2 fine units
xf2 fine2 suma sumb vfn vdd vss tail_dac_cell wt=4 wu=0.15e-6 lu=8e-6 $ 4 fine units
xf3 fine3 suma sumb vfn vdd vss tail_dac_cell wt=8 wu=0.15e-6 lu=8e-6 $ 8 fine units
xf4 fine4 suma sumb vfn vdd vss tail_dac_cell wt=16 wu=0.15e-6 lu=8e-6 $ 16 fine units
xf5 fine5 suma sumb vfn vdd vss tail_dac_cell wt=32 wu=0.15e-6 lu=8e-6 $ 32 fine units
xf6 fine6 suma sumb vfn vdd vss tail_dac_cell wt=64 wu=0.15e-6 lu=8e-6 $ 64 fine units
xf7 fine7 suma sumb vfn vdd vss tail_dac_cell wt=128 wu=0.15e-6 lu=8e-6 $ 128 fine units
xf8 fine8 suma sumb vfn vdd vss tail_dac_cell wt=256 wu=0.15e-6 lu=8e-6 $ 256 fine units
xf9 fine9 suma sumb vfn vdd vss tail_dac_cell wt=512 wu=0.15e-6 lu=8e-6 $ 512 fine units

* cascodes keep the LV cells well under 1.32 V
xqca pda vdd suma vss npn13G2 Nx=1 selft=0 $ base at vdd holds the sums near 0.4 V
xqcb pdb vdd sumb vss npn13G2 Nx=1 selft=0 $ matches xqca

* sums folded up to vcc, times 3
xmda pda pda vcc vcc sg13_hv_pmos w=20e-6 l=1e-6 as=6e-12 ad=6e-12 ps=40.6e-6 pd=40.6e-6 $ HV fold diode, 52 uA at band 32 and tt
xmdb pdb pdb vcc vcc sg13_hv_pmos w=20e-6 l=1e-6 as=6e-12 ad=6e-12 ps=40.6e-6 pd=40.6e-6 $ matches xmda
xmoa vba pda vcc vcc sg13_hv_pmos w=20e-6 l=1e-6 m=3 as=6e-12 ad=6e-12 ps=40.6e-6 pd=40.6e-6 $ 3x, diode line at a quarter of the tail
xmob vbb pdb vcc vcc sg13_hv_pmos w=20e-6 l=1e-6 m=3 as=6e-12 ad=6e-12 ps=40.6e-6 pd=40.6e-6 $ matches xmoa
xmta vbt pda vcc vcc sg13_hv_pmos w=20e-6 l=1e-6 m=3 as=6e-12 ad=6e-12 ps=40.6e-6 pd=40.6e-6 $ 3x of each sum, so tail4 gets the whole stage current
xmtb vbt pdb vcc vcc sg13_hv_pmos w=20e-6 l=1e-6 m=3 as=6e-12 ad=6e-12 ps=40.6e-6 pd=40.6e-6 $ matches xmta

* bias diodes, a and b share their emitter resistor as the tails do
xqda vba vba ed vss npn13G2 Nx=1 selft=0 $ one emitter against the tails' four
xqdb vbb vbb ed vss npn13G2 Nx=1 selft=0 $ matches xqda
xrd ed vss vss rppd w=1e-6 l=10.6e-6 $ 0.59 V at 0.21 mA, the tails' drop at a quarter width
xqdt vbt vbt edt vss npn13G2 Nx=1 selft=0 $ one emitter against tail4's four
xrdt edt vss vss rppd w=1e-6 l=10.6e-6 $ matches xrd

* tails, each amplifier and hold pair on one degeneration resistor
xqa0 tail0 vba e0 vss npn13G2 Nx=4 $ 4x the diode line
xqh0 hold0 vbb e0 vss npn13G2 Nx=4 $ 4x the diode line
xre0 e0 vss vss rppd w=4e-6 l=10.6e-6 $ carries the stage total, 0.59 V at tt whatever the split
xqa1 tail1 vba e1 vss npn13G2 Nx=4 $ matches xqa0
xqh1 hold1 vbb e1 vss npn13G2 Nx=4 $ matches xqh0
xre1 e1 vss vss rppd w=4e-6 l=10.6e-6 $ matches xre0
xqa2 tail2 vba e2t vss npn13G2 Nx=4 $ matches xqa0
xqh2 hold2 vbb e2t vss npn13G2 Nx=4 $ matches xqh0
xre2 e2t vss vss rppd w=4e-6 l=10.6e-6 $ matches xre0
xqa3 tail3 vba e3 vss npn13G2 Nx=4 $ matches xqa0
xqh3 hold3 vbb e3 vss npn13G2 Nx=4 $ matches xqh0
xre3 e3 vss vss rppd w=4e-6 l=10.6e-6 $ matches xre0
xqt4 tail4 vbt e4 vss npn13G2 Nx=4 $ 4x its diode, 0.85 mA at tt
xre4 e4 vss vss rppd w=4e-6 l=10.6e-6 $ same degeneration as the stage tails
.ends tail_dac
