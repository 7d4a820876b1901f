* CMOS to CML converter
.subckt cmos2cml in out_p out_n vcc vdd vss

* complementary drive
* Both gate drives pass two stages (two inverters, or a pass gate and an inverter), and
* the keeper pair lines up what is left, so the tail never sees both gates low.
Xi1n inb in vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.9u pd=1.9u
Xi1p inb in vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.5u pd=2.5u
Xi2n ga inb vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2 as=0.5p ad=0.3p ps=2.8u pd=1.4u
Xi2p ga inb vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.7p ad=0.4p ps=3.8u pd=1.9u
Xtgn in vdd ind vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.9u pd=1.9u
Xtgp in vss ind vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.5u pd=2.5u
Xi3n gb ind vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2 as=0.5p ad=0.3p ps=2.8u pd=1.4u
Xi3p gb ind vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.7p ad=0.4p ps=3.8u pd=1.9u
Xk1n ga gb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xk1p ga gb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.23p ad=0.23p ps=2.1u pd=2.1u
Xk2n gb ga vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xk2p gb ga vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.23p ad=0.23p ps=2.1u pd=2.1u

* bias
Xrt vcc nt vss rppd w=0.5u l=34u
Xmt nt nt vss vss sg13_lv_nmos w=2u l=0.3u ng=2 as=0.6p ad=0.35p ps=3.2u pd=1.6u

* cascode base one VBE above vdd
* The diode returns its current into vdd. Its emitter sits at vdd, so the cascode
* emitters (the pair's drains) stay within a few tens of mV of vdd at every corner,
* which keeps the LV drains under 1.32 V and every VCE near vcc - vdd.
Xrc vcc nc vss rppd w=0.5u l=30u
Xqc nc nc vdd vss npn13G2 Nx=2
Xcc nc vss cap_cmim w=8u l=8u

* switching pair
Xm1 dn ga ts vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.2p ad=0.7p ps=5.6u pd=2.8u
Xm2 dp gb ts vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.2p ad=0.7p ps=5.6u pd=2.8u
Xmt0 ts nt vss vss sg13_lv_nmos w=12u l=0.3u ng=4 as=2.9p ad=2.1p ps=14.9u pd=11.4u

* bleeds keep the off cascode conducting
Xb1 dn nt vss vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xb2 dp nt vss vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* cascodes and loads
Xq1 out_n nc dn vss npn13G2 Nx=1
Xq2 out_p nc dp vss npn13G2 Nx=1
Xr1 vcc out_n vss rppd w=1u l=1.7u
Xr2 vcc out_p vss rppd w=1u l=1.7u
.ends cmos2cml
