* CMOS to CML converter
.subckt cmos2cml in out_p out_n vcc vdd vss

* complementary drive
* Both gate drives pass two stages, and the keepers line up the rest, so that the tail
* never sees both gates low.
Xi1n inb in vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.9u pd=1.9u $ small, light load on in
Xi1p inb in vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.5u pd=2.5u $ 1.5x the NMOS for equal edges
Xi2n ga inb vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2 as=0.5p ad=0.3p ps=2.8u pd=1.4u $ drives the 4 um pair gate
Xi2p ga inb vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.7p ad=0.4p ps=3.8u pd=1.9u $ 1.5x the NMOS for equal edges
Xtgn in vdd ind vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.9u pd=1.9u $ pass gate, the delay of Xi1 without the inversion
Xtgp in vss ind vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.5u pd=2.5u $ matches Xi1p
Xi3n gb ind vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2 as=0.5p ad=0.3p ps=2.8u pd=1.4u $ matches Xi2n
Xi3p gb ind vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.7p ad=0.4p ps=3.8u pd=1.9u $ matches Xi2p
Xk1n ga gb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ weak keeper, a third of the drivers
Xk1p ga gb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.23p ad=0.23p ps=2.1u pd=2.1u $ 1.5x the keeper NMOS
Xk2n gb ga vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ matches Xk1n
Xk2p gb ga vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.23p ad=0.23p ps=2.1u pd=2.1u $ matches Xk1p

* bias
Xrt vcc nt vss rppd w=0.5u l=34u $ 0.1 mA reference from vcc
Xmt nt nt vss vss sg13_lv_nmos w=2u l=0.3u ng=2 as=0.6p ad=0.35p ps=3.2u pd=1.6u $ a sixth of the tail, 0.3 um for matching

* cascode base one VBE above vdd
* The diode returns its current into vdd, which keeps the pair drains near vdd and every
* LV device under 1.32 V.
Xrc vcc nc vss rppd w=0.5u l=30u $ about 36 uA into the diode
Xqc nc nc vdd vss npn13G2 Nx=2 $ two emitters at low current, drains stay under 1.32 V at fast
Xcc nc vss cap_cmim w=8u l=8u $ 97 fF holds the cascode base through the edges

* switching pair
Xm1 dn ga ts vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.2p ad=0.7p ps=5.6u pd=2.8u $ small pair, less Cgd kick on the drains
Xm2 dp gb ts vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.2p ad=0.7p ps=5.6u pd=2.8u $ matches Xm1
Xmt0 ts nt vss vss sg13_lv_nmos w=12u l=0.3u ng=4 as=2.9p ad=2.1p ps=14.9u pd=11.4u $ 0.6 mA tail, 6x Xmt

* bleeds keep the off cascode conducting
Xb1 dn nt vss vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ 58 uA at tt, a tenth of the tail
Xb2 dp nt vss vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ matches Xb1

* cascodes and loads
Xq1 out_n nc dn vss npn13G2 Nx=1 $ cascode, takes the vcc - vdd drop off the LV pair
Xq2 out_p nc dp vss npn13G2 Nx=1 $ matches Xq1
Xr1 vcc out_n vss rppd w=1u l=1.7u $ 0.3 V swing at 0.6 mA
Xr2 vcc out_p vss rppd w=1u l=1.7u $ matches Xr1
.ends cmos2cml
