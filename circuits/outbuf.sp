* Output clock buffer from the ring tap
.subckt outbuf in_p in_n clk_out vcc vdd vss

* level shift
* The tap is already one VBE down, and the divider keeps 0.62 of it, which puts the
* common mode at 0.8 to 1.1 V over corners.
Xr1p in_p ap vss rppd w=0.5u l=3u $ 0.62 of the tap level with Xr2p, about 0.3 mA
Xr2p ap vss vss rppd w=0.5u l=5.2u $ lower leg of the divider
Xr1n in_n an vss rppd w=0.5u l=3u $ matches Xr1p
Xr2n an vss vss rppd w=0.5u l=5.2u $ matches Xr2p

* converter core, its output driver the first taper stage
xcore ap an y1 vcc vdd vss cml2cmos_core

* tapered chain, about 3.3 a stage into 100 fF
Xt2n y2 y1 vss vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.4p ad=1.0p ps=7.4u pd=5.7u $ 3x the first stage
Xt2p y2 y1 vdd vdd sg13_lv_pmos w=9u l=0.13u ng=4 as=2.1p ad=1.6p ps=10.4u pd=8.2u $ 1.5x the NMOS for equal edges
Xt3n clk_out y2 vss vss sg13_lv_nmos w=20u l=0.13u ng=10 as=4.2p ad=3.5p ps=24u pd=20u $ 3.3x the second stage, drives the 100 fF load
Xt3p clk_out y2 vdd vdd sg13_lv_pmos w=30u l=0.13u ng=10 as=6.3p ad=5.3p ps=34u pd=30u $ 1.5x the NMOS for equal edges
.ends outbuf
