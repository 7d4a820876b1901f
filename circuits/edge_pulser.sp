* Injection select window from the DTC edge
.subckt edge_pulser ref_dtc en sel vdd vss

* enable
Xenn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
Xenp enb en vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.8u pd=1.8u

* width delay
* Four stages, so the window stays open past the injected edge, which comes after the
* pads and, with s = 1, the reverser; two stages closed it 2 ps early at slow.
Xd1n d1 ref_dtc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
Xd1p d1 ref_dtc vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.26p ad=0.26p ps=2.2u pd=2.2u
Xd3n d3 d1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u $ small, about 25 ps a stage at tt
Xd3p d3 d1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.8u pd=1.8u
Xd4n d4 d3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
Xd4p d4 d3 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.8u pd=1.8u
Xd2n d2 d4 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.3u pd=2.3u
Xd2p d2 d4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.4p ad=0.4p ps=2.9u pd=2.9u

* window enable, high while en is set and the delayed edge has not arrived
Xwn1 win enb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.3u pd=2.3u
Xwn2 win d2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.3u pd=2.3u
Xwp1 wm enb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.54p ad=0.54p ps=3.9u pd=3.9u
Xwp2 win d2 wm vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.54p ad=0.54p ps=3.9u pd=3.9u

* opening path, two gates from ref_dtc
* The NAND's PMOS on ref_dtc is small, so ref_dtc mostly drives the top NMOS and the
* DTC output stays fast.
Xgn1 gx ref_dtc gm vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.6p ad=0.35p ps=3.2u pd=1.6u
Xgn2 gm win vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.6p ad=0.35p ps=3.2u pd=1.6u
Xgp2 gx win vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=0.9p ad=0.5p ps=4.6u pd=2.3u
Xgp1 gx ref_dtc vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u
Xon sel gx vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.6p ad=0.35p ps=3.2u pd=1.6u
Xop sel gx vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.2p ad=0.7p ps=5.6u pd=2.8u
.ends edge_pulser
