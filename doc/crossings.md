# Crossings

The three sign-off corners put the worst process, supply and temperature together in one direction each. The specification's ranges also allow their crossings, where a slow process meets a cold die or a fast process meets a hot die at low supply, and a block can stop working there while it passes every corner. We run each block's shortest bench once at three crossings with `make crossings`, outside the sign-off run. Every figure on this page is from the schematic netlists of circuits/ with estimated wire loads.

## The crossings

| Crossing | MOS | Passives and HBTs | vdd / vcc | Temperature |
|---|---|---|---|---|
| slow_cold | ss | bcs | 1.14 / 2.375 V | -40 °C |
| fast_hot | ff | wcs | 1.14 / 2.375 V | 125 °C |
| high_hot | tt | bcs | 1.26 / 2.625 V | 125 °C |

The passives and HBTs are set against the MOS at the first two. Typical MOS leaves no side for them at the third, so we took bcs there, because its low VBE and low rppd values put the most VCE across tails and followers at high supply (the upper VCE line of DR13 in the design review). The crossings are defined in bench/common/corner.sh beside the sign-off corners, so any bench runs at one by hand with `bench/common/ngrun high_hot DECK RUNDIR`.

## What each bench must show

bench/common/crossings.py runs the decks below at each crossing, one ngspice run at a time, and judges each block on its own figure. A run that stops, a measure that fails or a figure that is missing counts as a failure, and `make crossings` then exits non-zero.

| Block | Bench | Works when |
|---|---|---|
| ring | ring_freq.sp, ring_headroom.sp, and ring_idle_pair.sp with npn_gain_vce.sp where a device is under 0.3 V | it oscillates with a swing of at least 250 mV, every npn13G2 but the idle inj pair sits within 0.3 to 1.6 V VCE, no LV device sees over 1.32 V, and an idle inj pair under 0.3 V passes the test below |
| tail DAC | ring_dac_ref.sp | the reference drifts at most 5 % over -40 to 125 °C |
| DTC | dtc_delay.sp at tap 0, fine 0 and at tap 11, fine 127 | the range between them is at least 300 ps |
| edge pulser | pulser_window.sp | the window opens at least 40 ps before the injected edge and closes at least 30 ps before the ring's next edge at 3.0 GHz, for both values of s |
| cmos2cml | cmos2cml_tran.sp | the swing is 250 to 400 mV, with the VCE and LV lines above |
| cml2cmos | cml2cmos_tran.sp | the duty is 45 to 55 % at both edges, with the VCE and LV lines |
| TDC | tdc_aperture.sp, and tdc_idle_pair.sp with npn_gain_vce.sp where a latch device is under 0.3 V | a decision flips inside the sweep and resolves within 2 ns, every device outside the latch pairs keeps the VCE and LV lines, and the latch devices under 0.3 V pass the test below |
| divider | divider_tran.sp at 3 and 2 GHz | every divider cycle has its modulus in both runs, with the VCE and LV lines |
| outbuf | outbuf_tran.sp | the duty is 45 to 55 % at both edges, and no LV device sees over 1.32 V |

An npn13G2 under 0.3 V is judged on what it does there. bench/ring/ring_idle_pair.sp and bench/tdc/tdc_idle_pair.sp give the lowest VCE of the devices concerned and the largest current that any of them carries while under 0.3 V, and bench/common/npn_gain_vce.sp then sweeps one npn13G2 at that current and VCE in DC. A device that carries at most 1 % of its tail there, or keeps at least 90 % of its gain at 0.8 V, takes no real base current through its base-collector junction and is counted as working. Pairing the lowest VCE with the largest current is the pessimistic side, since the two need not come at the same instant.

The ring_dac_ref.sp bench sweeps the temperature itself, so at a crossing only its process, passives and supply change. The DTC runs carry the loop deck's `rshunt` of 100 MΩ, because without it the slow and cold operating point failed (see below). It moves the delay at tap 0 by 0.26 ps at fast_hot.

## Results

Each cell gives the bench's key figure and whether the block works. The table and the CPU time below it are written by bench/common/crossings.py. The rows of the ring and the TDC come from a second run of the script with `--blocks ring TDC`, made after the idle devices came to be judged on their DC gain, the divider's row from a run with `--blocks divider` on the divider with its coupled clock (7.9 minutes), and the other rows from the whole `make crossings` run before them (33.3 minutes of CPU).

<!-- table written by bench/common/crossings.py (make crossings); do not edit by hand -->
| Block | slow and cold (ss, bcs, 1.14 / 2.375 V, -40 C) | fast and hot (ff, wcs, 1.14 / 2.375 V, 125 C) | high supply and hot (tt, bcs, 1.26 / 2.625 V, 125 C) | CPU (min) |
|---|---|---|---|---|
| ring | 3.98 GHz, 302 mV, VCE 0.37 to 1.18 V, LV 1.14 V; works | 2.42 GHz, 312 mV, VCE 0.38 to 1.12 V, LV 1.14 V; works | 3.65 GHz, 315 mV, VCE 0.40 to 1.31 V, LV 1.26 V, idle inj pair 0.29 V at 11.32 % of tail4, gain ratio 0.99; works | 3.5 |
| tail DAC | drift 0.29 %; works | drift 5.26 %; fails: drift 5.26 % over 5 % | drift 1.08 %; works | 0.2 |
| DTC | range 667 ps; works | range 463 ps; works | range 473 ps; works | 1.3 |
| edge pulser | lead 112 ps, close margin 52 ps; works | lead 62 ps, close margin 77 ps; works | lead 70 ps, close margin 78 ps; works | 4.3 |
| cmos2cml | 281 mV, 123 ps, VCE 1.02 to 1.25 V, LV 1.15 V; works | 295 mV, 85 ps, VCE 1.06 to 1.29 V, LV 1.16 V; works | 317 mV, 85 ps, VCE 1.16 to 1.40 V, LV 1.28 V; works | 0.7 |
| cml2cmos | duty 49.0 %, VCE 0.87 to 1.10 V, LV 1.14 V; works | duty 52.0 %, VCE 0.74 to 1.01 V, LV 1.14 V; works | duty 51.6 %, VCE 0.74 to 0.96 V, LV 1.26 V; works | 2.8 |
| TDC | aperture -0.9 ps, 0.64 ns, VCE 0.53 to 1.30 V, LV 1.25 V; works | aperture 1.6 ps, 0.54 ns, VCE 0.54 to 1.17 V, LV 1.17 V, idle latch half 0.27 V at 16.93 % of its tail, gain ratio 0.99; works | aperture 0.0 ps, 0.54 ns, VCE 0.52 to 1.25 V, LV 1.30 V, idle latch half 0.19 V at 122.78 % of its tail, gain ratio 0.88; fails: idle latch half carries 122.78 % of its tail under 0.3 V at gain ratio 0.88 | 5.5 |
| divider | every modulus, VCE 0.50 to 1.21 V, LV 1.29 V; works | every modulus, VCE 0.34 to 1.09 V, LV 1.25 V; works | no figure (divider_tran: time step too small at xdiv.xk2.xfn) | 7.9 |
| outbuf | duty 48.9 %, LV 1.14 V; works | duty 52.3 %, LV 1.14 V; works | duty 51.9 %, LV 1.26 V; works | 1.3 |

CPU of the whole table: 27.5 min.
<!-- end of the generated table -->

## Failures

**Tail DAC at fast_hot.** The reference drifts 5.26 % over -40 to 125 °C against the 5 % budget of the tail DAC. tail4 runs at 0.774, 0.772 and 0.812 mA at -40, 27 and 125 °C, so the rise comes above 27 °C, with the high-resistance passives against the fast MOS mirrors. The ring itself still runs at every crossing (2.42 GHz at band 32 at fast_hot), and the drift reaches the loop only as band coverage over temperature. The fix it needs is a new balance of the VBE/R and PTAT shares, which moves the ring's bands and the band bench's figures at every corner, so it is listed here and not made.

**TDC at high_hot.** The latch's devices fall to 0.19 V VCE while they carry up to 687 µA, more than the tail's mean of 560 µA, so this is a conducting device and not the idle half alone. A conducting device of the data or regenerative pair sits at about its VBE less the latch swing, and at 125 °C and 2.625 V that is too little. One npn13G2 at 0.19 V and 690 µA keeps only 88 % of its gain at 0.8 V (bench/common/npn_gain_vce.sp, base-collector junction at 0.58 V), so it does saturate. The aperture (0.0 ps) and the resolution time (0.54 ns) still hold at this crossing. The fix it needs is a smaller latch swing or a level shift between the latch outputs and the regenerative pair's bases. Both move the sampling instant that the loop rests on, so the change is not made here and the TDC at high_hot is listed for a pending row. At fast_hot the latch falls to 0.27 V at 65 µA, 17 % of its tail, where one npn13G2 keeps 99 % of its gain, so it works there.

**Divider at high_hot.** The bench gives no figure there. Its transient stops with "timestep too small" after the HBT self-heating model receives a NaN temperature, at the end of the supply ramp in a follower of the divider's small converter (3 GHz) and in the bench's own input pair (2 GHz). A longer ramp, rshunt, a tighter reltol and Gear integration each stopped the same way, and a third of the bench's maximum step got through a 3 ns run (doc/attempts/crossings.md). A whole run at that step would cost about 21 minutes of CPU. The divider works at the other two crossings, so this is a simulator failure until a run shows otherwise, but it stays listed with no figure.

**DTC at slow_cold (mended).** bench/dtc/dtc_delay.sp found no operating point there, with a NaN temperature in the HBT self-heating model of a cmos2cml load. The crossing runs carry the loop deck's rshunt of 100 MΩ, which converges and gives a range of 667 ps. No circuit changed, so the sign-off figures are untouched.

## Headroom items of the loop review

The review of the first transistor loop (DR17 in the design review) left five headroom items open. Each is listed below with the bench that now covers it. The slow and fast figures come from hand runs of the same decks with bench/common/ngrun, schematic.

| Item | Review figure | Figure now | Bench, corner | State |
|---|---|---|---|---|
| idle inj pair of the mux | 0.20 V VCE at 125 °C | 0.33 V at slow, so no device is under 0.3 V there; 0.29 V at high_hot, at 107 µA, where one npn13G2 keeps 99 % of its gain | ring_idle_pair.sp and npn_gain_vce.sp, slow and high_hot | does no harm |
| idle half of the TDC latch | 0.20 V VCE at 125 °C | 0.27 V at 65 µA (17 % of the tail) at slow and fast_hot, gain kept 99 %; 0.19 V at 687 µA at high_hot, gain kept 88 % | tdc_idle_pair.sp and npn_gain_vce.sp, slow, fast_hot and high_hot | does no harm at slow and fast_hot; open at high_hot (see above) |
| divider's conducting CML devices | 0.27 V VCE | 0.50 V at slow_cold and 0.34 V at fast_hot, after the swing and reference rework that gave 0.346 V at slow | divider_tran.sp, crossings | met |
| divider LV devices | 1.38 V at fast | LV devices of the last cell exceed 1.32 V at fast, most at the lowest moduli | divider_tran.sp, fast | open, the fourth cell's latch stack needs a fix |
| early divider cycles at fast | divider_ok = 0 in the loop | every one of 12 cycles holds its modulus at 3 GHz, but at 2 GHz every cycle is one input period off (17 and 30 against 16 and 31, 25 and 22 against 24 and 23), as if each cycle took the p of its own cycle | divider_tran.sp, fast | open, a race between the p register and the chain's read of p |

The divider's miss at fast is new to this bench. Each pair of cycles still sums to the right count, so the chain reads p one cycle early rather than miscounting, and the divider held every modulus at both frequencies at the slow_cold and fast_hot crossings. The timing of p against the chain's read of it at fast and 2 GHz has to be looked at before the loop's divider_ok can be trusted at fast.
