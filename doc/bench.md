# Benches

Every figure here is from the schematic netlists of circuits/ with estimated wire loads.

## Loop bench

The loop bench works in four steps at its corner. The ring's own bench (bench/ring/ring_freq.sp) places band and fine, and two free runs of the whole deck correct the fine code for the real loads on the ring. Three runs of bench/dtc/dtc_delay.sp give the DTC's gain and fine-to-coarse ratio. Two injections into the held deck, the first timed onto one of the ring's own edges and the second (2N + a) half-periods later, show how far one locked reference period moves the ring's own edge, and the TDC clock's crossing in the same runs plus the aperture from bench/tdc/tdc_aperture.sp give the TDC's sampling instant. The fine preset goes where the recirculating edge meets that instant, and a third free run at the estimate places it exactly, since the DAC's low bits do not carry the code far. The loop run itself writes the registers on a 1 GHz reference, switches to 100 MHz, starts injection from the presets, and steps the reference's phase by 0.35 of an output period three cycles later, so the loop tracks from a phase error of at least 100 ps. The fine loop takes 1 LSB a decision for its first 8 decisions and 1/8 LSB after that, and the LMS runs from the ninth decision on. The edge offset is taken over the settled cycles only, which are the locked cycles after the acquisition gear and after the stepped reference edge.

### Ends of the range

Two runs of `bench/loop/loop.py --corner tt` outside CI (schematic) tried the loop near each end of the range.

At FCW 20.515625 (2.05 GHz) the presets took band 6 and fine 258.4, with the TDC sampling 23.8 ps after the injected edge. The loop held 32 locked cycles of 40 with 30 toggles of s, an edge offset of 55.3 ps and a start code error of -3.0 LSB, at 38.5 mW, with the select window opening 94.4 ps ahead of the injected edge and closing 165.9 ps before the ring's next edge. The presets took 16.8 min of CPU and the loop 42.9 min. The bench then failed its own check, since the phase error at the stepped edge was only 79.6 ps. The step of 0.35 of an output period (170.6 ps) came at the fifth reference edge, while the loop was still pulling in from 120 ps off, and took most of that error out.

At FCW 29.515625 (2.95 GHz) the run stopped in the presets after 6.9 min of CPU, when the held deck at band 26, fine 183 found no operating point ("trouble with xring.xqr1"). The same deck converged with gmin stepping alone (`.option noopiter gminfactor=100`) in 1.2 min, and the bench now runs a held deck once more that way when its operating point fails. The run has not been repeated yet.

## Band bench

The band bench (bench/band/band.sp) runs the ring and tail DAC with their loop neighbours (the idle inj and sel converters, the TDC, the divider and outbuf into 100 fF) and the estimated wires. Each run starts from its own operating point and a kick at one band and fine code, and times periods 4 to 6 after start-up, so its frequencies read up to 0.5 % low (doc/failures.md). The step ceiling is 2 % above the frequency expected from the two bands below, which keeps every cycle at 50 steps or more.

In the sign-off run (bench band in signoff/jorim.toml) the deck takes both fine ends of bands 0 to 3 and 60 to 63, with a short pilot run at band 59 that stands in for the two bands below band 60. bench/band/band.py checks that the frequency rises with the fine code and, at fine 0, with the band code. It gives double_low_ghz as the bottom of the doubly covered interval that reaches the top pair of bands 0 to 3, and double_high_ghz as the top of the one that reaches the bottom pair of bands 60 to 63. The bands in between are not run there, so the double coverage from 2.0 to 3.0 GHz rests on `make band`, which runs all 64 bands at each corner outside CI, grows the doubly covered span from 2.5 GHz and redraws doc/plots/bands.png.

| Corner | double_low_ghz | double_high_ghz | CPU | Run |
|---|---|---|---|---|
| tt | 1.7329 | 4.1030 | 5.2 min | the sign-off deck through bench/common/ngrun, schematic |
| slow | 1.4490 | 3.1415 | 5.7 min | the same |
| fast | 2.0348 | 5.2911 | 6.3 min | the same |

These match the old run of all 64 bands (1.733, 4.103, 1.449, 3.141, 2.035 and 5.291 GHz), which took 37 to 72 min of CPU a corner. The CPU figures are from `signoff sim` runs of the same deck with the bottom-band cells of doc/attempts/band_low.md still in the DAC, and the sign-off run in CI gives the figures that count. `make band` still runs all 64 bands for doc/plots/bands.png and the continuity of the double coverage.

`make band-order` runs bands 31 and 32 at tt, after a pilot at band 30, and fails when band 32 runs below band 31 across the top carry of the band code. It takes about 2 min of CPU.

## DTC bench

The DTC bench (bench/dtc/dtc.sp, written by bench/dtc/dtc_deck.py) runs the DTC from a 100 MHz reference through a kit buffer, with its code changed after every falling reference edge, as the logic does. The edge pulser loads ref_dtc, and inj and tdc_clk drive their own cmos2cml copies, with the wires of the loop deck. One transient times the injected edge at every fine code of tap 1, at fine codes 0 and 127 of every tap, and with s = 1 at tap 0, fine 0 and at tap 11, fine 127, which is 154 timed edges after two that settle the line. bench/dtc/dtcmeas.py then fits the logic's code law, delay = pedestal + LSB·(K·tap + fine), by least squares in place of the LMS, with K rounded to its register's 1/64. It prints the range (tap 11 at fine 127 less tap 0 at fine 0, for the shorter polarity) and the worst step, which is the largest difference between a measured step and the fitted law's step, with s = 0, over every fine step and over the step across each coarse threshold, at the fine codes that the logic picks on either side. A threshold step is taken from the two taps' measured ends, with the fine sweep scaled to each tap's own span. The fit also weighs every tap at fine code 64, taken the same way from its ends. The bench used to measure those middle codes, and on the 24 samples of the CI run of commit b66f144 the interpolated middles move the worst step by 0.013 ps at most, while leaving them out of the fit moves it by up to 0.19 ps. signoff draws the mismatch. For sample N it loads the kit's mismatch sections and sets seed N, so every MOS device draws its own threshold, mobility, width and length, and the resistors, capacitors and HBTs draw theirs.

The time step is set by trtol=0.2, which gives 3 to 10 ps steps across every edge, and the step cap is 0.2 ns. The old 50 ps cap only acted while the circuit rested between edges, where it cost about 200 of the 480 time points of a period. With a 1 ns cap a period takes about 330 time points: about 110 for the rising edge and the loads that follow it, about 95 for the falling edge that rests the line, 20 to 30 for the code change and about 20 for the rest of the period, plus the steps that the truncation check rejects. The 0.2 ns cap adds about 30 points a period, and it is there because a 1 ns cap stopped sample 4 at fast on a timestep too small at a reference edge (doc/failures.md). A looser trtol is no way out either, since 0.5 already times tap 11 about 3 ps later than 0.2 and tap 0 only 0.5 ps later, and a reference with trtol=0.02 puts both earlier again by 0.4 and 2.0 ps (nominal tt, 12 edges). The crossings are interpolated on that grid, so a single delay moves by about 0.05 ps rms (0.2 ps at most) between the old and the new bench, with no offset between them.

| Sample, tt | range, 167 edges (ps) | range, 154 edges (ps) | worst step, 167 edges (ps) | worst step, 154 edges (ps) | CPU, 167 / 154 edges (s) |
|---|---|---|---|---|---|
| 1 | 487.623 | 487.598 | 2.578 (tap 7 to 8) | 2.594 (tap 7 to 8) | 669 / 466 |
| 2 | 490.263 | 490.177 | 2.133 (tap 2 to 3) | 2.207 (tap 2 to 3) | 679 / 448 |
| 4 | 481.366 | 481.245 | 4.631 (tap 0 to 1) | 4.592 (tap 0 to 1) | 681 / 452 |

The 167-edge figures are from the CI run of commit b66f144 (eight runs at once), and the 154-edge ones from `signoff sim` (samples 1 and 2, two runs at once) and a run of the same run.sp with seed 4, beside five to seven other simulations on the machine, all with the 1 ns cap and the coarse line as first drawn. At slow, sample 4 gives a range of 676.031 ps (676.019 before) and a worst step of 5.964 ps (6.127 before) in 382 s of CPU. With the wider coarse cells of doc/attempts/dtc_step.md and the 0.2 ns cap, sample 4 took 553 s at fast (59900 time points) and 473 s at tt. Every figure is from the schematic.

The figures below are those of the coarse line as first drawn, from the CI run of commit b66f144 with the 167-edge bench.

| Figure, worst sample | tt, samples 1 to 8 | slow, samples 1 to 4 | fast, samples 1 to 4 |
|---|---|---|---|
| range, s = 0 / s = 1 (ps) | 489.1 / 477.7 | 690.8 / 676.0 | 361.1 / 353.1 |
| fine LSB (ps) and K | 0.61 to 0.66, 57.6 to 62.2 | 0.79 to 0.84, 64.0 to 68.4 | 0.47 to 0.51, 53.8 to 58.5 |
| worst step error at a coarse threshold (ps) | 4.63 | 6.13 | 3.57 |
| worst fine step error (ps) | 1.25 | 1.58 | 0.86 |
| coarse step at fine 0 (ps) | 33.2 to 40.2 | 47.2 to 57.7 | 24.0 to 29.1 |
| s = 1 less s = 0 at tap 0 fine 0 / tap 11 fine 127, sample 1 (ps) | 20.7 / 9.9 | 31.9 / 17.6 | 17.5 / 9.5 |
| repeated codes (ps) | 0.17 | 0.12 | 0.05 |

Samples 1 and 2 come from `signoff sim` at each corner, and the others from the same run.sp with only the seed changed, run by hand with signoff's start-up file, since every sample costs 9 to 13 minutes of CPU. Within one sample the coarse steps differ by up to 6.6 ps at tt and 9.5 ps at slow. One K cannot follow that, so every worst step lies at a coarse threshold, and the 3 ps limit is missed at every corner. Sample 4 is the worst at every corner, each time at the tap 0 to 1 threshold, since one seed draws the same device offsets at every corner. Mismatch falls as the root of the gate area, and four times the width of the coarse cells' timed devices took the worst step of sample 4 to 1.20 ps at tt, 1.97 ps at slow and 0.98 ps at fast, while sample 2 at slow still misses with 3.25 ps at the tap 0 to 1 threshold (doc/attempts/dtc_step.md). The reversed polarity also grows less with the code than the true one, by about 11 ps over the range at tt and 14 ps at slow, and the one offset w cannot cancel that.

`make dtc-spur` (bench/dtc/dtc_spur.py) carries the DTC's own fine curve into the model. It runs both parts of the fit's code sweep (bench/dtc/dtc_codes.sp through dtc_part of model/fit.py) at tt, puts the fitted fine table into a copy of the model's typical file in place of its typed curve, and runs the model's cold starts and preset runs at the five spur channels. It fails when the worst fractional spur is above the specification's -35 dBc. On the schematic of this commit the fine LSB is 0.627 ps, the fine steps lie between 0.544 and 0.704 ps, and the worst spur is -38.4 dBc at 24.002 (the typed curve gives -40.6 dBc). The two sweeps take about 810 s of CPU and the model about 25 s. The planted fault tests/faults/dtc_fine_bit_double.patch draws fine bit 4 with 32 units, and the same command then reads fine steps from -9.04 to +10.62 ps and a worst spur of -30.9 dBc at 24.01, and fails.

Neither the dtc bench nor the fault dtc_fine_bit_double is in the sign-off configuration yet. The bench's 24 samples cost about 200 min of CPU beside the loop bench, which would hold the CI run past its limit, and signoff runs a fault's command after the bench runs, where `make dtc-spur` would add its 14 min to the end of the run. Both run by hand, and their rows and the fault stay on the pending list.

## Crossings bench

`make crossings` runs bench/common/crossings.py, which runs each block's shortest bench once at each crossing of bench/common/corner.sh (slow_cold, fast_hot and high_hot), one ngspice run at a time through bench/common/ngrun, and rewrites the table of doc/crossings.md with each block's key figure, whether it works, and its CPU time. Its judges read the `name = value` lines of each log, and a run that stops, a failed measure that a figure rests on or a missing figure fails the block. The idle-device decks (bench/ring/ring_idle_pair.sp and bench/tdc/tdc_idle_pair.sp) run only where the block's own headroom bench finds an npn13G2 under 0.3 V, and they give the current of each device while it is under 0.3 V and its gain ic/ib there against its gain above 0.45 V at the same current. With `--blocks` the script runs some blocks only and keeps the other rows of the table. The whole run took 33.3 minutes of CPU, so it stays out of the sign-off run.

## Model parameters

The real-number model takes one parameter file a corner. model/fit.py measures it from the block decks on transistors and writes it, one `name value ...` line a parameter, with a first line that names the corner, the commit of circuits/ it came from and the command that wrote it. model/params/tt.txt, slow.txt and fast.txt are its files for the three corners. It runs by hand with the header of bench/common/corner.sh, or as a signoff command bench, where it takes $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_TEMP and $SIGNOFF_DIR and adds circuits/jorim.sp to the leaf cells itself:

```
python3 model/fit.py --corner tt --run build/fit/tt --out model/params/tt.txt --jobs 3 --temperature
```

It keeps at most `--jobs` ngspice runs going, prints every fitted figure as `fit.NAME = value` with the CPU and wall time of each part (fit.cpu_PART_s, fit.wall_PART_s), and exits non-zero with the reason when a run or a fit fails. The ring's temperature law takes two more long runs, at -40 and 125 °C, so the fit makes them only with `--temperature`, which the model bench passes. Without it the file carries ring_tc_per_k from the corner's committed file, and fit.temperature_law_fitted prints 0.

| Parameters | Bench | Fit |
|---|---|---|
| ring_f_ghz, ring_fine_weight | bench/ring/ring_loaded.sp: jorim_oscillator of circuits/jorim.sp, which holds the DAC, the ring and every block that loads it (the three converters, the TDC, the divider, outbuf into 100 fF) with their wires | cubic in band + fine × weight by weighted least squares over six bands at mid code, both ends of the operating band, the free-running code and three codes about the locked code |
| ring_tc_per_k | the same deck held for 24 ns at -40, 27 and 125 °C | quadratic through the three settled frequencies |
| ring_fine_hz_per_lsb | the three codes about the locked code | straight-line slope |
| ring_step_delay_ps, ring_step_tau_ps | the same deck at the corner's temperature, 16 LSB up at 24 ns and on to 42 ns | dead time and first-order time constant, least squares on three-cycle windows against the period before the step |
| mux_offset_ps, tdc_offset_ps | the loop deck held at the free-running code, two injections for each polarity from 3 ns on (inject_twice of bench/loop/loop.py), and bench/tdc/tdc_aperture.sp | ring's own edge against 2N + a free half-periods from the first injected edge, and TDC clock crossing plus aperture against the second |
| dtc_pedestal_ps, dtc_tap_ps, dtc_fine_ps | bench/dtc/dtc_codes.sp in two runs, one code a reference edge | delay from the reference to the injected edge's crossing at the converter, timed by cubic crossings |

The ring's fine DAC steers units of about 1.5 nA at tt. The loop deck's `rshunt=1e8` draws about 4 nA to ground from the mid node of every fine cell, and that current follows the cell's bit, so each set bit weighs about 2.6 LSB more than its share and the frequency steps at every carry. At band 14 and tt, fine 319 ran 1.67 MHz faster than 320 with it, and 0.11 MHz slower with 1e10 (hand runs of ring_loaded.sp, schematic, 6 to 12 ns). A law smooth in the code cannot follow such steps, which is why the fit stopped in the clean-clone CI run of 6f92b25 with the law 3.49 LSB off the codes about the locked one. The operating point of the loaded ring fails on the HBT self-heating NaN without rshunt and at 1e9, so ring_loaded.sp runs with `rshunt=1e10`, which leaves under 0.03 LSB a bit. The loop deck still carries 1e8 (doc/failures.md).

Every run of the loaded ring is tried first as the bench has it. Where its operating point fails, the same code is tried again without the DAC's nodesets and with gmin stepping alone in steps of 100 (`.option noopiter gminfactor=100`, as in the band bench), and only then a neighbouring code. At fast (band 5, fine 421) Newton from the typical nodesets handed the HBT self-heating model a NaN temperature, and the second path converged. When a long run collapses after its operating point, as the 30 ns runs at fast and 27 °C did (doc/failures.md), all long runs go again at half the step ceiling, and fit.ring_long_grid prints the share of the ceiling that they ran at.

The step ceiling itself moves the ring's frequency. At band 14, fine 288 and tt a 0.54 % larger ceiling read 40 ppm (0.65 LSB) higher over 6 to 12 ns, and half the ceiling 0.115 % lower (hand runs of ring_loaded.sp with rshunt at 1e8, schematic), more than the 0.02 % that a change of step control may move it, so the ceiling is the loop deck's and stays as it is. Every run in the operating band therefore takes the ceiling of the target frequency, one fiftieth of its period, where the fit before timed the codes about the locked one on the locked frequency's ceiling and the others on the target's. The bands take their own. The ring's frequency also creeps up for about 25 ns after start-up while the DAC's bias settles, 225 ppm from the 6 to 12 ns window to 18 to 24 ns at tt. Codes in the operating band are timed over 6 to 12 ns of 12 ns runs, the bands and the band's ends over 2 to 5 ns of 5 ns runs, and each set is scaled by its own share of the settled frequency in the long run at the free-running code. The long run's first 12 ns also give the free-running code's own point. Stepping the code inside one run would save the runs' start-up, but the fine DAC takes longer than 10 ns to settle after a step. From 350 to 330 at tt the frequency first rose by 16 MHz, 110 LSB, and was still 0.2 MHz off 11 ns later (a hand run of ring_loaded.sp with the code stepped, rshunt at 1e8, schematic).

The ring is fitted closest where the loop will lock, not where it runs free. One locked reference period puts the ring's own edge at the mux offset from 2N + a free half-periods, and the TDC samples at its offset after the injected edge, so the loop settles at f = f_target / (1 + (tdc − mux) / Tref), with both offsets averaged over s. At tt that is 2437.48 MHz, 105 fine LSB under the free-running code.

Figures from the schematic, model/fit.py with three runs at once on a machine shared with other simulations. The tt run (build/fit/tt) weighted the codes about the locked one 1000, took the first guess of the locked code from the unweighted law and ended the step's run at 34 ns. The slow and fast runs (build/fit/slow, build/fit/fast) have every change, and the fast one was made without `--temperature`:

| Figure | tt | slow | fast |
|---|---|---|---|
| operating band, free-running fine code | 14, 370.7 | 32, 336.2 | 5, 408.5 |
| locked frequency (MHz), locked fine code | 2437.48, 265.7 | 2435.20, 130.3 | 2440.24, 357.9 |
| fine slope at the locked code (kHz a LSB) | 133.3 | 79.6 | 224.1 |
| law against the codes about the locked code (LSB), against every code (%) | 0.20, 0.20 | 0.04, 0.46 | 0.07, 0.38 |
| law against the loaded ring at the free-running code (%) | 0.004 | 0.001 | -0.005 |
| held loop deck (rshunt 1e8) against the loaded ring at the same code (%) | -0.008 | -0.086 | -0.037 |
| settled share over 6 to 12 ns, over 2 to 5 ns (ppm) | 225, 602 | 190, 480 | 106, 357 |
| ring_tc_per_k t1 (ppm/K), t2 (ppm/K²) | -395, -1.21 | -807, -0.65 | 201, -2.35 |
| ring_step_delay_ps, ring_step_tau_ps (fit rms, share of the final change) | 4366, 1222 (1.29) | 5718, 2928 (0.95) | 0, 17 (0.29) |
| mux_offset_ps s0, s1 | -31.8, -35.9 | -34.4, -35.2 | -32.5, -35.2 |
| tdc_offset_ps s0, s1 | 23.7, 24.3 | 34.0, 30.8 | 14.7, 10.4 |
| dtc_pedestal_ps, dtc_tap_ps tap 11, dtc_fine_ps code 64, code 127 | 521.1, 460.5, 42.0, 79.6 | 720.0, 659.4, 41.6, 56.0 | 371.7, 345.7, 32.5, 61.5 |
| CPU (min): ring short runs, long run, other temperatures, held deck, aperture, DTC | 7.7, 1.7, 4.0, 9.9, 1.4, 13.9 | 9.3, 3.3, 3.3, 10.8, 1.5, 13.8 | 13.6, 3.9, 0.0, 12.9, 1.9, 14.9 |
| CPU (min), wall (min) | 38.5, 18.8 | 42.0, 15.4 | 47.2, 18.0 |

The first-order step fits are rough, since the ring's period first moves the wrong way by about three times its final change before it settles. At fast and 27 °C the loaded ring with rshunt at 1e10 found no operating point at fine 405 to 415 on either path (build/fit/fast_temperature), so fast.txt carries the temperature law of the file before it, fitted on circuits/ at 9a79085. When one of the other temperatures finds no operating point the fit now keeps the committed law, says so, and prints fit.temperature_law_fitted = 0, so that the model bench at fast still runs. At slow the DTC's fine curve saturates, 41.6 ps over codes 0 to 64 and 14.5 ps over 64 to 127, so its range no longer covers a tap step (doc/failures.md).

The fit does not meet its budget of 15 minutes of CPU and 6 minutes of wall time a corner. With three runs at once on a shared machine it took 38.5, 42.0 and 47.2 minutes of CPU at tt, slow and fast and 15 to 19 minutes of wall time, against 48 to 68 and 26 to 38 before. The DTC's code sweep alone takes 13 to 15 minutes of CPU and sets the wall time, since each of its two runs lasts 7 to 9 minutes. The held deck's free run and injections take 10 to 13 minutes. Each polarity needed two or three whole-deck runs, because inject_twice's first aim, dtc_delay.sp's 365.6 ps plus 40 ps at tt, lies about 180 ps from the delay that meets the ring's edge (222 to 231 ps), and each run corrects only about half of the miss. An aim taken from the DTC's own delay in the held deck would take most of the repeated runs out. The ring's short runs take 8 to 14 minutes, of which the six bands at 5 ns are about a third. In a first run at slow the first guess of the locked code was 46 LSB off and a second set of three codes was needed (14.6 minutes), which the guess from the band's own codes takes out (9.3 minutes). That first run also weighted the codes about the locked one 1000, and the far bands then pulled the law 1.46 LSB off them, against 0.04 LSB at 1e5. The temperature law's two long runs take 3 to 4 minutes and only run with `--temperature`.
