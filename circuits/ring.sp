* Five-stage npn13G2 CML ring with injection multiplexer

* delay stage
* The DAC keeps tail + hold constant, so the swing stays put while the hold share sets the
* delay.
.subckt ring_stage in_p in_n out_p out_n tail hold vcc vss
xrp vcc out_p vss rppd w=2e-6 l=2.7e-6 $ 0.32 V swing at 0.86 mA
xrn vcc out_n vss rppd w=2e-6 l=2.7e-6 $ matches xrp
xqa out_n in_p tail vss npn13G2 Nx=1 $ one emitter, least load on the stage before
xqb out_p in_n tail vss npn13G2 Nx=1 $ matches xqa
xqc out_p out_n hold vss npn13G2 Nx=1 $ hold pair on the DAC's hold share
xqd out_n out_p hold vss npn13G2 Nx=1 $ matches xqc
xcl out_p out_n cap_cmim w=4.7e-6 l=4.7e-6 $ 33 fF, about 1.6 to 4.1 GHz at typical
.ends ring_stage

.subckt ring inj_p inj_n sel_p sel_n rec_p rec_n tap_p tap_n
+ tail0 tail1 tail2 tail3 hold0 hold1 hold2 hold3 tail4 vcc vss

* sel shifted down about 0.19 vcc, compensated divider
xr1p sel_p sel_lp vss rppd w=0.5e-6 l=7.5e-6 $ select pair keeps 0.37 V VCE at 2.375 V and -40 C
xr2p sel_lp vss vss rppd w=0.5e-6 l=32e-6 $ 0.19 vcc shift with xr1p, 0.11 mA at tt
xc1p sel_p sel_lp cap_cmim w=5e-6 l=5e-6 $ 38 fF speed-up, keeps the sel edges sharp
xr1n sel_n sel_ln vss rppd w=0.5e-6 l=7.5e-6 $ matches xr1p
xr2n sel_ln vss vss rppd w=0.5e-6 l=32e-6 $ matches xr2p
xc1n sel_n sel_ln cap_cmim w=5e-6 l=5e-6 $ matches xc1p

* multiplexer stage
xrmp vcc mux_p vss rppd w=2e-6 l=2.7e-6 $ delay-stage load, 0.33 V at 0.85 mA of tail4
xrmn vcc mux_n vss rppd w=2e-6 l=2.7e-6 $ matches xrmp
xqr1 mux_n rec_p erec vss npn13G2 Nx=1 $ recirculating pair, one emitter as in the stages
xqr2 mux_p rec_n erec vss npn13G2 Nx=1 $ matches xqr1
xqi1 mux_n inj_p einj vss npn13G2 Nx=1 $ injection pair, copy of the rec pair
xqi2 mux_p inj_n einj vss npn13G2 Nx=1 $ matches xqi1
xqs1 erec sel_ln tail4 vss npn13G2 Nx=1 $ select pair, switches all of tail4
xqs2 einj sel_lp tail4 vss npn13G2 Nx=1 $ matches xqs1
* Each emitter node keeps a bleed, because the idle pair's node floats without it and the
* loop deck stops.
xrbr erec vss vss rppd w=0.5e-6 l=40e-6 $ about 80 uA, small against tail4
xrbi einj vss vss rppd w=0.5e-6 l=40e-6 $ matches xrbr
xcm mux_p mux_n cap_cmim w=4.7e-6 l=4.7e-6 $ same load as a delay stage

* delay stages, one twist closes the loop
xs1 mux_n mux_p s1_p s1_n tail0 hold0 vcc vss ring_stage
xs2 s1_p s1_n s2_p s2_n tail1 hold1 vcc vss ring_stage
xs3 s2_p s2_n s3_p s3_n tail2 hold2 vcc vss ring_stage
xs4 s3_p s3_n rec_p rec_n tail3 hold3 vcc vss ring_stage

* tap followers
xqtp vcc s2_p tap_p vss npn13G2 Nx=1 $ one emitter, light load on stage 2
xqtn vcc s2_n tap_n vss npn13G2 Nx=1 $ matches xqtp
xretp tap_p vss vss rppd w=1e-6 l=14e-6 $ about 0.4 mA for the divider and outbuf
xretn tap_n vss vss rppd w=1e-6 l=14e-6 $ matches xretp
.ends ring
