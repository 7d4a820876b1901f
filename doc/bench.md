# Benches

Every figure here is from the schematic netlists of circuits/ with estimated wire loads.

## Loop bench

The loop bench starts the transistor loop from the model's codes. At its corner it runs the model fit (model/fit.py, two ngspice runs at once) and then a cold start of the model at the loop's channel and the corner's temperature (converge in model/run.py). The codes that the model holds at the end of that run are the presets of both transistor runs: band, fine, g, K, w and the band-step amount. Two runs of bench/dtc/dtc_delay.sp at tap 0 give the delay that the comparison run's step adds to the TDC's clock pair (tdc_pair_ps, the crossing of the tdc_clk converter's outputs). Then the lock run and the comparison run go side by side, two ngspice processes of 40 reference cycles each from the first injection, with the logic co-simulated through d_cosim. `--params FILE` takes a parameter file in place of the fit for development runs, and the sign-off bench refuses it.

Each run's deck holds one instance of jorim_analog from circuits/jorim.sp, which carries the nine blocks and every estimated wire. The deck adds the supplies, the reference through a kit buffer, the kit inverters that drive the code lines from the logic, the co-simulated logic, 100 fF on clk_out and a start-up kick into the mux's recirculating input. Inner nodes are saved and driven by their path in the top cell (v(xjorim.xosc.rec_p), `ikick 0 xjorim.xosc.rec_p ...`). In a sign-off run $SIGNOFF_NETLIST holds the leaf cells and the script adds circuits/jorim.sp, while by hand it includes the leaf files of circuits/ and jorim.sp once each. The registers are written through APB on a 1 GHz reference before the 100 MHz reference starts, and the preset loader in model/jorim_cosim.sv can hold a write until a given number of reference cycles after injection came on.

The lock run starts injection from the model's codes and steps the reference's phase by 0.35 of an output period three cycles later, so the loop tracks from a phase error of at least 100 ps. The fine loop takes 1 LSB a decision for its first 8 decisions and 1/8 LSB after that, and the LMS runs from the ninth decision on. The edge offset is taken over the settled cycles only, which are the locked cycles after the acquisition gear and after the stepped reference edge. start_code_error_lsb is the model's fine code less the mean code over the locked cycles, and the design goal is 8 LSB at most (DR15).

The comparison run checks the model's dynamics against the transistors (DR6, DR19). Its fine loop takes 1 LSB a decision throughout (LOOP_GAIN 0x800). The loader sets the TRIM register 4 reference cycles after injection came on and clears it 23 cycles after, and the model runs from the same codes with the same registers, the same write schedule and the measured step (model_top's +trim_ps, +trim_on and +trim_off). For both, the per-cycle fine codes give the settled shift (the mean code over the 3 cycles before the step goes back, less that before it goes out), the limit cycle's span (the larger peak-to-peak code of those two windows), the settling time (cycles from the step to the first code within that span of the new level) and the time half way back. Each is counted from the run's own step, since the co-simulated loader's step lands two cycles later after injection-on than the model's. model_error_pct is the largest relative error of the model's figures against the transistors', and the bench fails when the shift is under 2.5 times the limit cycle's span.

The step's source is a parameter of the bench (`--step-source`). The DTC's own trim capacitor moves the TDC's clock pair by 22.7 ps at tt (14.3 ps at tdc_clk itself), about 39 fine LSB, which the fine loop can't take out and back in 40 cycles even at 1 LSB a decision. So the default source, bank, stands in for one step of the offset bank that will replace the trim: a kit MIM of 0.95 µm by 0.95 µm switched onto tdc_clk by the trim's own switch size, driven by the logic's trim line while the DTC's trim is held low. It moves the clock pair by 7.9 ps at tt, about 13 LSB. Its switch and plate load tdc_clk even when off, which makes the pair 2.7 ps late against the lock run, so the comparison run's settled code sits a few LSB off the lock run's.

| Figure | Run | Meaning |
|---|---|---|
| locked_cycles, s_toggles, edge_offset_ps, power_mw, start_error_ps | lock | as the rows lock_tt, lock, s_toggles, edge_offset and power read them |
| start_code_error_lsb | lock | model's fine code less the locked run's mean code |
| trim_ps | DTC delay bench | step on the TDC's clock pair |
| code_shift_lsb, settle_cycles, back_cycles | comparison | transistors' settled shift, settling time and time half way back |
| model_code_shift_lsb, model_settle_cycles, model_back_cycles | model | the same from the model |
| limit_cycle_lsb, shift_over_limit_cycle | comparison | span of the limit cycle, and the shift over it (at least 2.5) |
| model_error_pct, model_error_part | both | largest relative error and the figure it fell on |
| cpu_PART_min, cpu_per_cycle_s, step_cpu_per_cycle_s | all | CPU of each part; CPU per reference period of simulated time in each transistor run, register writes included |

### First runs from the model's codes

The sign-off bench at tt (`signoff sim signoff/jorim.toml loop --corner tt`, schematic) stopped in model/fit.py, whose own check found the ring law 3.49 LSB off the operating codes, so it ran no transistor run. A run by hand with the typical parameter file in place of the fit (`bench/loop/loop.py --corner tt --params model/params/tt.txt`, schematic) gave these figures. That file was fitted on older circuits.

| Figure | tt |
|---|---|
| preset band, fine, g, K, w, band step (model's cold start) | 13, 613, 657.56, 61.19, -0.91, 336 |
| locked_cycles of 40 | 38 |
| start_code_error_lsb | -0.11 |
| s_toggles | 36 |
| edge_offset_ps (worst, s = 1) | 64.7 |
| power_mw | 38.6 |
| start_error_ps | 124.4 |
| window_lead_ps, window_margin_ps | 94.5, 122.5 |
| trim_ps (bank step on the TDC's clock pair) | 7.94 |
| code_shift_lsb, model_code_shift_lsb | -0.33, -15.67 |
| model_settle_cycles, model_back_cycles | 13, 6 |
| cpu_per_cycle_s, step_cpu_per_cycle_s | 66.5, 67.0 |
| CPU of the lock run, the comparison run, the model's cold start and the two DTC runs of the step (min) | 51.0, 51.4, 0.5, 0.4 |

The bench failed its comparison, since the transistors' code did not move. In both runs every decision from the fifth on followed s, because the recirculating edge sat 15 to 25 ps after the injected edge with s = 0 and 50 to 65 ps with s = 1, while the TDC's clock pair crossed 24 to 33 ps after it. The bank did move the TDC's clock pair by 7.4 ps in the comparison run (34.4 against 27.0 ps after the injected edge with s = 0), and it stays inside that split. The model's converged w of -0.9 LSB takes none of it out, so the model, whose fitted polarity offsets differ by about 1 ps, follows the step by 15.7 LSB.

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

The real-number model takes one parameter file a corner. model/fit.py measures it from the block decks on transistors and writes it, one `name value ...` line a parameter, with a first line that names the corner, the commit of circuits/ it came from and, in newer files, the command that wrote it. model/params/tt.txt, model_fit_slow.txt and model_fit_fast.txt are its files for the three corners. It runs by hand with the header of bench/common/corner.sh, or as a signoff command bench, where it takes $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_TEMP and $SIGNOFF_DIR:

```
python3 model/fit.py --corner tt --run build/fit/tt --out build/fit/tt/model_params.txt
```

It keeps at most four ngspice runs going (`--jobs`), prints every fitted figure as `fit.NAME = value` with the CPU time of each part, and exits non-zero with the reason when a run or a fit fails.

| Parameters | Bench | Fit |
|---|---|---|
| ring_f_ghz, ring_fine_weight | bench/ring/ring_loaded.sp: ring and DAC with the loop deck's neighbours on the ring (the three converters, the TDC, the divider, outbuf into 100 fF) and its wires and rshunt | cubic in band + fine × weight by weighted least squares over six bands at mid code, five codes in the operating band and three codes about the locked code |
| ring_tc_per_k | the same deck for 30 ns at -40, 27 and 125 °C | quadratic through the three settled frequencies |
| ring_fine_hz_per_lsb | the three codes about the locked code | straight-line slope |
| ring_step_delay_ps, ring_step_tau_ps | bench/ring/fine_step.sp, 16 LSB up from the operating code | dead time and first-order time constant, least squares on the three-cycle windows |
| mux_offset_ps, tdc_offset_ps | the loop deck held at the operating codes, two injections for each polarity (inject_twice of bench/loop/loop.py), and bench/tdc/tdc_aperture.sp | ring's own edge against 2N + a free half-periods from the first injected edge, and TDC clock crossing plus aperture against the second |
| dtc_pedestal_ps, dtc_tap_ps, dtc_fine_ps | bench/dtc/dtc_codes.sp in two runs, one code a reference edge | delay from the reference to the injected edge's crossing at the converter, timed by cubic crossings |

Every run of the loaded ring and of the fine-step bench is tried first as the bench has it. Where its operating point fails, the same code is tried again without the DAC's nodesets and with gmin stepping alone in steps of 100 (`.option noopiter gminfactor=100`, as in the band bench), and only then a neighbouring code. The nodesets hold typical values of the DAC's bias. At fast (band 5, fine 421) Newton from them handed the HBT self-heating model a NaN temperature at 27 and 125 °C and in the fine-step bench, and the second path converged in each case. At 27 °C the loaded ring gave 2453.373 MHz on either path, and on a third (no nodesets, default stepping), all within 1 kHz. At fast and 27 °C the 30 ns runs of the temperature law then collapsed after their operating point, at random times between 1 and 19 ns (doc/failures.md). When one of the three long runs collapses, all three run again at half the step ceiling, and fit.ring_long_grid prints the share of the ceiling that they ran at. Half the ceiling reads the frequency about 0.36 % lower at fast, so the three must share a grid, while the settled share is a ratio within one run.

The ring is fitted closest where the loop will lock, not where it runs free. One locked reference period puts the ring's own edge at the mux offset from 2N + a free half-periods, and the TDC samples at its offset after the injected edge, so the loop settles at f = f_target / (1 + (tdc − mux) / Tref), with both offsets averaged over s. At tt that is 2438.65 MHz, 91 fine LSB under the free-running code. The ring's frequency still rises by about 0.02 % over the first 25 ns of a run, so every code is timed over 6 to 12 ns and the law is scaled by the settled share of a 30 ns run at the operating codes.

Figures from the schematic, model/fit.py at tt and slow with four and three runs at once and at fast with two, on a machine shared with other simulations:

| Figure | tt | slow | fast |
|---|---|---|---|
| operating band, free-running fine code | 14, 370.3 | 32, 333.9 | 5, 403.8 |
| locked frequency (MHz), locked fine code | 2438.65, 279.3 | 2435.19, 154.1 | 2440.08, 354.5 |
| fine slope at the locked code (kHz a LSB) | 148.1 | 94.6 | 239.2 |
| law against the codes about the locked code (LSB), against every code (%) | 1.52, 0.21 | 1.68, 0.38 | 1.80, 0.39 |
| law against the loaded ring at the free-running code (%) | -0.002 | 0.043 | 0.069 |
| held loop deck against the loaded ring at the same code (%) | 0.0001 | 0.0001 | 0.00003 |
| settled share (ppm) | 199 | 210 | 128 (long runs at half the step) |
| ring_tc_per_k t1 (ppm/K), t2 (ppm/K²) | -396, -1.19 | -809, -0.64 | 201, -2.35 |
| ring_step_delay_ps, ring_step_tau_ps (fit rms, share of the final change) | 4339, 2379 (0.69) | 5842, 2920 (0.91) | 3789, 1940 (0.66) |
| mux_offset_ps s0, s1 | -28.2, -29.6 | -31.8, -37.7 | -33.2, -35.6 |
| tdc_offset_ps s0, s1 | 23.6, 24.5 | 34.0, 31.1 | 14.9, 10.4 |
| dtc_pedestal_ps, dtc_tap_ps tap 11, dtc_fine_ps code 127 | 524.8, 419.1, 79.5 | 737.7, 594.1, 102.6 | 374.7, 306.4, 61.1 |
| CPU (min), wall (min) | 48.3, 26.7 | 50.6, 26.1 | 67.9, 38.4 |

At tt the first landing's 40-cycle loop settled at fine 287, 7.7 LSB above the locked code of the fit, and at slow its code was still walking down (see Results), so it gives no settled figure to compare. The first-order step fits are rough, since the ring's period first moves the wrong way by about twice its final change (fine_step.sp's peak_over_final of -2.1) before it settles. At fast the fine-step bench and the loaded ring at 27 and 125 °C reach their operating points only on the second path, and the three long runs ran at half the step ceiling, since every 30 ns run at 27 °C collapsed at the full one (doc/failures.md). At fast the ring's frequency barely moves from -40 to 27 °C and falls by 3.1 % to 125 °C.

The budget of 8 minutes a corner for the block fits and the model together is not met. The fast fit took 67.9 minutes of CPU: the loaded ring's short runs 18.5 (14 runs of about 1.3 minutes, band 63 the longest), the three temperatures' long runs 16.9 (a full set that collapsed at 27 °C and a second at half the step), the DTC's code sweep 14.3, the held loop deck's free run and injections 12.2, the fine step 4.6 and the TDC aperture 1.4. The operating points that failed on the first path and the set of long runs that collapsed are part of those figures, and tt and slow took about 50 minutes without them. Two cuts would each move their figure by less than its own residual, judged from the fast fit's own runs. The DTC's odd fine codes follow from the even ones within 0.030 ps (0.009 ps rms), under the 0.038 ps by which the sweep's two measurements of tap 0, fine 0 differ, so a sweep of the even codes alone would save about 7 minutes a corner. Timing the loaded ring over 4 to 8 ns of an 8 ns run instead of 6 to 12 ns of 12 ns moves each code in the operating band by 84 to 123 ppm, within 31 ppm (0.35 LSB) of the operating code's own move, which the settled share takes out, and the other bands by up to 470 ppm, under the law's 0.39 % global residual, which would save about 4 minutes. Both together leave the fit near 40 minutes a corner, still five times the budget. The model rows themselves take 1.2 to 1.4 minutes of CPU a corner.
