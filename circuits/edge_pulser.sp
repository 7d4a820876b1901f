* Injection select window from the DTC edge
.subckt edge_pulser ref_dtc en sel vdd vss

* enable
Xenn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u $ small, en is static
Xenp enb en vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.8u pd=1.8u $ 1.5x the NMOS

* width delay
* Keep four stages, because the injected edge also passes the pads and, with s = 1, the
* reverser, and two stages closed the window before it at slow.
Xd1n d1 ref_dtc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u $ light load on ref_dtc
Xd1p d1 ref_dtc vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.26p ad=0.26p ps=2.2u pd=2.2u $ 1.5x the NMOS
Xd3n d3 d1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u $ small, about 25 ps a stage at tt
Xd3p d3 d1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.8u pd=1.8u $ 1.5x the NMOS
Xd4n d4 d3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u $ matches Xd3n
Xd4p d4 d3 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.8u pd=1.8u $ matches Xd3p
Xd2n d2 d4 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.3u pd=2.3u $ drives both window gates
Xd2p d2 d4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.4p ad=0.4p ps=2.9u pd=2.9u $ 1.5x the NMOS

* window enable, high while en is set and the delayed edge has not arrived
Xwn1 win enb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.3u pd=2.3u $ NOR pull-down, static input
Xwn2 win d2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.3u pd=2.3u $ closes the window, drives the NAND gates
Xwp1 wm enb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.54p ad=0.54p ps=3.9u pd=3.9u $ 2x the NMOS for the two-high stack
Xwp2 win d2 wm vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.54p ad=0.54p ps=3.9u pd=3.9u $ matches Xwp1

* opening path, two gates from ref_dtc
Xgn1 gx ref_dtc gm vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.6p ad=0.35p ps=3.2u pd=1.6u $ wide, the opening edge falls through it
Xgn2 gm win vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.6p ad=0.35p ps=3.2u pd=1.6u $ matches Xgn1 in the stack
Xgp2 gx win vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=0.9p ad=0.5p ps=4.6u pd=2.3u $ closing edge, 1.5x the NMOS
Xgp1 gx ref_dtc vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u $ small, so ref_dtc mostly drives Xgn1 and the DTC output stays fast
Xon sel gx vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.6p ad=0.35p ps=3.2u pd=1.6u $ drives the sel converter and its wire
Xop sel gx vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.2p ad=0.7p ps=5.6u pd=2.8u $ 2x the NMOS, the opening edge rises here
.ends edge_pulser
