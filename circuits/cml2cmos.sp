* CML to CMOS converter

* core from the divided input pair to one CMOS output, shared with outbuf
.subckt cml2cmos_core ap an out vcc vdd vss

* bias
* Fed from vcc rather than vdd, so the reference moves only 1.3:1 over corners.
Xrb vcc nb vss rppd w=0.5u l=34u $ 0.1 mA reference
Xmb nb nb vss vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ bias diode, 0.3 um like the tails

* preamp
Xa1 bn ap ta vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.8p ad=1.0p ps=7.6u pd=3.8u $ wide pair, keeps the duty near 50 % at slow
Xa2 bp an ta vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.8p ad=1.0p ps=7.6u pd=3.8u $ matches Xa1
Xat ta nb vss vss sg13_lv_nmos w=8u l=0.3u ng=4 as=1.9p ad=1.4p ps=9.9u pd=7.6u $ about 0.6 mA preamp tail
Xlp vdd bp vss rppd w=0.5u l=2u $ 1.16 kohm, 0.7 V full swing at 0.6 mA
Xln vdd bn vss rppd w=0.5u l=2u $ matches Xlp

* mirror stages, one each way
* Two opposite mirror stages, tied by the keeper pair below, give rising and falling
* outputs the same path, so the mirror delay does not show up as duty error.
Xb1 dm bp tb vss sg13_lv_nmos w=3u l=0.13u ng=2 as=0.9p ad=0.5p ps=4.6u pd=2.3u $ half the preamp pair, lighter load on bp
Xb2 ob bn tb vss sg13_lv_nmos w=3u l=0.13u ng=2 as=0.9p ad=0.5p ps=4.6u pd=2.3u $ matches Xb1
Xbt tb nb vss vss sg13_lv_nmos w=5u l=0.3u ng=2 as=1.5p ad=0.9p ps=6.6u pd=3.3u $ stage tail off the same bias diode
Xpm dm dm vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=0.9p ad=0.5p ps=4.6u pd=2.3u $ mirror diode, same width as the pair
Xpo ob dm vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=0.9p ad=0.5p ps=4.6u pd=2.3u $ 1:1 mirror output
Xc1 em bn tc vss sg13_lv_nmos w=3u l=0.13u ng=2 as=0.9p ad=0.5p ps=4.6u pd=2.3u $ matches Xb1, inputs swapped
Xc2 oc bp tc vss sg13_lv_nmos w=3u l=0.13u ng=2 as=0.9p ad=0.5p ps=4.6u pd=2.3u $ matches Xb2, inputs swapped
Xct tc nb vss vss sg13_lv_nmos w=5u l=0.3u ng=2 as=1.5p ad=0.9p ps=6.6u pd=3.3u $ matches Xbt
Xqm em em vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=0.9p ad=0.5p ps=4.6u pd=2.3u $ matches Xpm
Xqo oc em vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=0.9p ad=0.5p ps=4.6u pd=2.3u $ matches Xpo

* inverters and keeper
Xn1 xb ob vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ restores full CMOS levels
Xp1 xb ob vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u $ 1.5x the NMOS for equal edges
Xn3 xc oc vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ matches Xn1
Xp3 xc oc vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u $ matches Xp1
Xn4 xc xb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ weak keeper, 0.5 um stuck at slow
Xp4 xc xb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.23p ad=0.23p ps=2.1u pd=2.1u $ 1.5x the keeper NMOS
Xn5 xb xc vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ matches Xn4
Xp5 xb xc vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.23p ad=0.23p ps=2.1u pd=2.1u $ matches Xp4

* output driver
Xn2 out xb vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.6p ad=0.35p ps=3.2u pd=1.6u $ 2x the inverter, drives one logic input and its wire
Xp2 out xb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=0.9p ad=0.5p ps=4.6u pd=2.3u $ 1.5x the NMOS for equal edges
Xn6 xd xc vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.6p ad=0.35p ps=3.2u pd=1.6u $ dummy driver, same load on xc as on xb
Xp6 xd xc vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=0.9p ad=0.5p ps=4.6u pd=2.3u $ matches Xp2
.ends cml2cmos_core

.subckt cml2cmos in_p in_n out vcc vdd vss

* level shift
* Each follower drops one VBE and the divider keeps 0.65 of the rest, so the common
* mode sits at 0.8 to 1.15 V over corners with half the temperature spread of a VBE.
Xfp vcc in_p sp vss npn13G2 Nx=1 $ one emitter, light load on the CML driver
Xfn vcc in_n sn vss npn13G2 Nx=1 $ matches Xfp
Xr1p sp ap vss rppd w=0.5u l=2.8u $ keeps 0.65 by length with Xr2p, about 0.35 mA
Xr2p ap vss vss rppd w=0.5u l=5.2u $ lower leg of the divider
Xr1n sn an vss rppd w=0.5u l=2.8u $ matches Xr1p
Xr2n an vss vss rppd w=0.5u l=5.2u $ matches Xr2p

xcore ap an out vcc vdd vss cml2cmos_core
.ends cml2cmos
