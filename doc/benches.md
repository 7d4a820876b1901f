# Benches

Every figure here is from the schematic netlists of circuits/ with estimated wire loads.

## Loop bench

The loop bench starts the transistor loop from the model's codes. At its corner it runs the model fit (model/fit.py, three ngspice runs at once) and then a cold start of the model at the loop's channel and the corner's temperature (converge in model/run.py). The codes that the model holds at the end of that run are the presets of both transistor runs: band, fine, g, K, w and the band-step amount. Two runs of bench/dtc/dtc_delay.sp at tap 0 give the delay that the comparison run's step adds to the TDC's clock pair (tdc_pair_ps, the crossing of the tdc_clk converter's outputs). Then the lock run and the comparison run go side by side, two ngspice processes of 40 reference cycles each from the first injection, with the logic co-simulated through d_cosim. `--params FILE` takes a parameter file in place of the fit for development runs, and the sign-off bench refuses it.

Each run's deck holds one instance of jorim_analog from circuits/jorim.sp, which carries the nine blocks and every estimated wire. The deck adds the supplies, the reference through a kit buffer, the logic's output stage on every code line (see Code-line drivers below), the co-simulated logic, 100 fF on clk_out and a start-up kick into the mux's recirculating input. Inner nodes are saved and driven by their path in the top cell (v(xjorim.xosc.rec_p), `ikick 0 xjorim.xosc.rec_p ...`). In a sign-off run $SIGNOFF_NETLIST holds the leaf cells and the script adds circuits/jorim.sp, while by hand it includes the leaf files of circuits/ and jorim.sp once each. The registers are written through APB on a 1 GHz reference before the 100 MHz reference starts, and the preset loader in model/jorim_cosim.sv can hold a write until a given number of reference cycles after injection came on.

A tt lock run that stops on the HBT self-heating NaN runs again with the 100 MHz reference 1 ps later, at most twice, and the bench prints retries; at slow and fast a second run would take the sign-off run past its time. In the clean-clone CI run of 15e1f8c the tt lock run stopped at 101.0 ns, and the same deck with the reference 0.5 ps later stopped at 350.9 ns by hand, 27 locked cycles in.

At fast the pair of runs takes the place of the lock run (PAIR_CORNERS in bench/loop/loop.py), since a reference cycle there costs about 80 s of CPU and 40 cycles would take over an hour, past the 45 minutes that a corner's transistor run may take. The settling run is the model, fitted at fast, started from the lock run's codes with the lock run's gears, register writes and phase step (looppresets.model_settling), and its cycles are counted as the lock run counts them: locked_cycles, s_toggles and start_error_ps come from it. The short run is the transistor deck for 14 reference cycles from the first injection, from the same codes with no phase step. Its figures carry the prefix short_ where they have a namesake from the settling run, and edge_offset_ps, power_mw, the window figures and the divider's counts come from it. It must show the right count in every cycle from the third on, since the first two run before the modulator's first output reaches the count (every run and the model show the same). It must also show corrections of the right sign. For each injection the bench takes the TDC's sampling instant (the rising crossing of its clock pair nearest the injection) less the recirculating edge nearest it (lead_ps in cycles.txt). A lead means that the ring ran fast, and the decision on it moves the DAC code two injections later, so the code must step down between injections k + 1 and k + 2 after a lead at k, and up after a lag. Steps after a lead of under 3 ps, inside the latch's aperture, are not counted, and at least four must be counted with none the wrong way. `make loop CORNER=fast WHOLE=1` runs the whole lock run there instead.

The lock run starts injection from the model's codes and steps the reference's phase by 0.35 of an output period three cycles later, so the loop tracks from a phase error of at least 100 ps. The fine loop takes 1 LSB a decision for its first 8 decisions and 1/8 LSB after that, and the LMS runs from the ninth decision on. The edge offset is taken over the settled cycles only, which are the locked cycles after the acquisition gear and after the stepped reference edge. start_code_error_lsb is the model's fine code less the mean code over the locked cycles, and the design goal is 8 LSB at most (DR15). early_share is the share of early decisions over the locked cycles: near 1 it shows a code still walking at the tracking gear, which the 4 LSB window of locked_cycles can count for 30 cycles and more.

The comparison run checks the model's dynamics against the transistors (DR6, DR19). It runs at tt only. A reference cycle costs about 44 s of CPU at slow, where the lock run already sets the length of the sign-off run, and at fast the pair serves, so slow and fast leave the comparison run out. In the clean-clone CI run of d697f19 the bank step moved the transistors' settled code by -8.33 LSB, 4.2 times the limit cycle, and model_error_pct came out at 120 %: the transistors settled in 5 cycles and the model in 11, and the model's shift of -15.0 LSB is 80 % larger (an edge drift of 0.53 against 0.95 ps per LSB and reference period). Before the code lines went onto bridges the same step had moved the transistors' code by only 1.67 LSB. The transistors' decisions still follow s through the polarity split (DR27), so the comparison waits for the crossbar reverser. Its fine loop takes 1 LSB a decision throughout (LOOP_GAIN 0x800). The loader sets the TRIM register 4 reference cycles after injection came on and clears it 23 cycles after, and the model runs from the same codes with the same registers, the same write schedule and the measured step (model_top's +trim_ps, +trim_on and +trim_off). For both, the per-cycle fine codes give the settled shift (the mean code over the 3 cycles before the step goes back, less that before it goes out), the limit cycle's span (the larger peak-to-peak code of those two windows), the settling time (cycles from the step to the first code within that span of the new level) and the time half way back. Each is counted from the run's own step, since the co-simulated loader's step lands two cycles later after injection-on than the model's. model_error_pct is the largest relative error of the model's figures against the transistors'. When the shift is under 2.5 times the limit cycle's span, or the transistors' code never settles, no model_error_pct is printed and the bench says why, so the row model_agreement stays unmeasured while the lock run's figures stand.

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
| short_locked_cycles, short_s_toggles, count_ok, correction_right, correction_wrong | short (fast) | the short run's own lock figures, its count from the third cycle on, and its code steps after clear decisions |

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

The comparison gave no model error, since the transistors' code did not move. In both runs every decision from the fifth on followed s, because the recirculating edge sat 15 to 25 ps after the injected edge with s = 0 and 50 to 65 ps with s = 1, while the TDC's clock pair crossed 24 to 33 ps after it. The bank did move the TDC's clock pair by 7.4 ps in the comparison run (34.4 against 27.0 ps after the injected edge with s = 0), and it stays inside that split. The model's converged w of -0.9 LSB takes none of it out, so the model, whose fitted polarity offsets differ by about 1 ps, follows the step by 15.7 LSB.

### Run on a fit of today's circuits

`model/fit.py --corner tt --jobs 3` on the circuits of da5cdee (21.5 min of CPU, 8.6 min of wall beside other runs), then `bench/loop/loop.py --corner tt --params` on that file, by hand on a machine loaded with nine to eleven other simulations (schematic). The lock run stopped on the self-heating NaN at 101.016 ns, as the tt run in the CI run of da5cdee had at 101.0 ns, and its rerun on a reference 1 ps later went through. The comparison run went through at the first try.

| Figure | tt |
|---|---|
| preset band, fine, g, K, w, band step | 13, 621.25, 665.47, 67.69, -1.84, 361 |
| locked_cycles of 40, settled_cycles | 38, 31 |
| s_toggles | 36 |
| edge_offset_ps (worst, s = 1) | 54.7 |
| power_mw | 38.6 |
| start_error_ps, start_code_error_lsb | 136.3, 1.04 |
| window_lead_ps, window_margin_ps | 94.5, 125.2 |
| code_shift_lsb, model_code_shift_lsb | -1.67, -19.0 |
| cpu_per_cycle_s, step_cpu_per_cycle_s | 57.7, 58.4 |
| CPU of the lock run (both tries), the comparison run (min) | 55.1, 44.8 |

The comparison gave no model error, since the transistors' settled shift of 1.67 LSB is under 2.5 times the 2 LSB limit cycle.

### Channels outside the project's set

Six lock runs at tt on channels that no bench or test uses, near-integer ones near both ends among them (schematic). The first three ran by hand with `bench/loop/loop.py --corner tt --fcw FCW --params model/params/tt.txt --lock-only`, the model's cold start on the committed typical file giving the presets, three runs at once beside the sign-off run. Three other channels (21.75, 23.3 and 28.125) were started and stopped again then, to leave the machine to the sign-off run, so they have no figures.

| FCW | Presets (band, fine) | locked_cycles of 40 | s_toggles | edge_offset_ps | start_code_error_lsb | cpu_per_cycle_s | Result |
|---|---|---|---|---|---|---|---|
| 20.03 | 4, 643.75 | 17 when it stopped | 0 | 88.8 | 3.87 | not counted | stopped at 230.873 ns on the self-heating NaN ("timestep too small" on xjorim.xosc.xdac.xqcb) |
| 26.6 | 18, 443 | 32 | 25 | 68.9 | -5.25 | 76.8 | ran through |
| 29.97 | 26, 400.25 | 37 | 2 | 33.0 | 6.30 | 75.2 | ran through |
| 21.98 | 8, 564.25 | 38 | 2 | 53.7 | 4.70 | 56.0 | ran through |
| 23.25 | 10, 756.75 | 37 | 18 | 46.3 | 1.07 | 61.8 | ran through |
| 28.02 | 21, 522 | 32 | 1 | 42.5 | -3.38 | 61.2 | ran through; the bench then failed its own check, since the phase error at the stepped edge was 99.6 ps against its 100 ps floor |

The last three ran later on the circuits of da5cdee, with presets from the model's cold start on a fit of those circuits (the fit of the run above), by hand with `--params` on that file and `--lock-only`, three runs at once beside three to eight other simulations. All three ran through without a retry.

The run at 20.03 printed the figures of the cycles it reached and exited 1, as the sign-off bench would. Its CPU was not counted because the bench dropped the CPU of a stopped run then, which it no longer does.

### Ends of the range

Two runs of `bench/loop/loop.py --corner tt` outside CI (schematic) tried the loop near each end of the range.

At FCW 20.515625 (2.05 GHz) the presets took band 6 and fine 258.4, with the TDC sampling 23.8 ps after the injected edge. The loop held 32 locked cycles of 40 with 30 toggles of s, an edge offset of 55.3 ps and a start code error of -3.0 LSB, at 38.5 mW, with the select window opening 94.4 ps ahead of the injected edge and closing 165.9 ps before the ring's next edge. The presets took 16.8 min of CPU and the loop 42.9 min. The bench then failed its own check, since the phase error at the stepped edge was only 79.6 ps. The step of 0.35 of an output period (170.6 ps) came at the fifth reference edge, while the loop was still pulling in from 120 ps off, and took most of that error out.

At FCW 29.515625 (2.95 GHz) the run stopped in the presets after 6.9 min of CPU, when the held deck at band 26, fine 183 found no operating point ("trouble with xring.xqr1"). The same deck converged with gmin stepping alone (`.option noopiter gminfactor=100`) in 1.2 min, and the bench now runs a held deck once more that way when its operating point fails. The run has not been repeated yet.

### Code-line drivers

The logic drives every code line through its output stage, which the benches model with one shared fixture, bench/common/code_driver.inc. A dac_bridge (model code_dac) gives the logic's level with an 80 ps rise and a 45 ps fall, and a 1.35 kΩ resistor (subcircuit code_driver) carries it onto the line. Static codes come from a source at the code's own level into the same resistor. Every deck that sets a code line takes the fixture: the lock, comparison and held decks of bench/loop/loopdeck.py, the fit's loaded ring (bench/ring/ring_loaded.sp) and DTC delay bench, the band bench, the static codes of bench/common/code_buffers.inc, the other ring, DTC and pulser benches and the noise budget's decks. Kit cells stay where they carry a timing edge or stand for an analog block's output: the reference buffer (xrefbuf), the logic's clock inverter (xclkinv), and the idle inj, sel and tdc_clk lines of the ring benches. The DTC sign-off bench keeps its own 2 kΩ rppd drivers.

The fixture is sized from the kit sg13g2_inv_1 on vdd_io, which the decks used before. A short deck (a 20 ps input ramp, the inverter loaded by one fine line, that is 6 fF of wire and one tail DAC cell, schematic) gave these figures. The resistor is the mean of the two output resistances at tt, and the bridge's edges give the fine line the inverter's own 10 to 90 % edges at tt. We keep the tt values at slow and fast.

| Figure (fine line) | tt | slow | fast |
|---|---|---|---|
| inverter output resistance, high and low (kΩ) | 1.72, 0.98 | 2.33, 1.38 | 1.20, 0.80 |
| inverter rise, fall, 10 to 90 % (ps) | 75.8, 53.7 | 104.5, 77.9 | 53.1, 41.3 |
| inverter delay, rising and falling output (ps) | 40.4, 34.1 | 54.5, 47.9 | 29.4, 26.2 |
| fixture rise, fall (ps) | 75.5, 53.5 | 74.6, 50.2 | 74.3, 53.5 |
| fixture delay (ps) | 53.9, 35.6 | 53.6, 35.4 | 54.3, 35.9 |

On the DTC's heavier lines at tt the inverter gave 99.0 and 57.2 ps on a k line (one coarse cell) and the fixture 85.3 and 49.5 ps, and on the s line 76.1 and 52.9 ps against 71.7 and 48.5 ps. The DTC's codes change well away from its edges (k and f 0.2 ns after the falling reference edge, s while the reference is low), and the fine and band codes reach the ring through a DAC that settles over nanoseconds, so the edge only needs to be real.

Note that a dac_bridge whose out_low lies above out_high steps its output in one time step and ignores t_rise and t_fall. The old code_dac model was such an inverted bridge, so the kit inverters behind it had given the code lines their only edge.

The fixture takes the 43 kit inverters off the code lines of the loop deck, 86 of its 564 MOS devices. On 5 ns cuts of the tt lock deck (the presets of the last CI run, register writes on the 1 GHz reference, schematic, one ngspice run each, before and after taken in turn three times at a load average of 5 to 7 on eight cores):

| Figure | kit inverters | fixture |
|---|---|---|
| transient Newton iterations, accepted time points | 3314, 868 | 3276, 860 |
| Newton iterations an accepted point | 3.82 | 3.81 |
| operating point iterations | 886 | 1135 |
| transient CPU (s), three runs | 35.3, 28.6, 32.8 | 27.0, 24.6, 23.2 |
| CPU a transient Newton iteration (ms), mean | 9.7 | 7.6 |
| ngspice CPU (s), three runs | 44.5, 38.6, 40.8 | 37.0, 33.1, 33.3 |

So the Newton work is unchanged and each iteration costs about a fifth less, since the 86 PSP devices are gone. The operating point takes about 250 iterations more, once a run.

The ring does not move. bench/ring/ring_loaded.sp (the fit's deck, frequency over 6 to 12 ns of a 12 ns run, schematic) read 2436.7767 against 2436.7761 MHz at tt (band 13, fine 621), 2451.4816 MHz both ways at slow (band 32, fine 340) and 2451.4247 against 2451.4064 MHz at fast (band 5, fine 412), so -0.2, 0.0 and -7.4 ppm. The held loop deck at tt (band 13, fine 621) read 2436.4920 against 2436.4921 MHz. At fast, band 5 the loaded ring's operating point still fails at some codes on either deck, with no pattern: of fine 400 to 420 in steps of 4, the kit inverters failed at 400 and 404 and the fixture at 404, 408 and 420. The fit's neighbouring codes and gmin path cover both.

The DTC's delay follows the source impedance of its code lines. In bench/dtc/dtc_delay.sp at tt the fixture made the DTC 1.4 to 1.9 ps earlier than kit inverters did (tap 0 and tap 6 at s = 0, tap 0 and tap 11 at s = 1, and by the same against the kit buffers that the bench had before), and the TDC's clock pair 1.6 to 1.7 ps earlier, which is within 0.3 ps of a common shift. A 1.72 kΩ resistor, the inverter's high-side value, came within 0.7 ps of the inverter, so the selected tap's k line, which is high, sets it. The loop deck, the held deck and dtc_delay.sp share the fixture, so the fit measures the offsets on the same drivers that the loop runs on. The bank step of the comparison run came out 7.947 ps against 7.942 ps in the last CI run.

A whole tt lock run on the fixture (`bench/loop/loop.py --corner tt --params` on the parameters of the last CI run, `--lock-only`, by hand at a load average of 5 to 7, schematic) gave the figures below, beside the lock run of the kit-inverter deck in that CI run, from the same parameters. It stopped on the self-heating NaN at 101.015 ns, where the old deck stopped at 101.016 ns, and its rerun on a reference 1 ps later went through. The retry took 300,143 Newton iterations for 75,277 accepted points over 460 ns, 4.0 iterations a point and 652 a ns, as the old deck's 650 to 669 a ns once the loop runs.

| Figure | kit inverters (CI) | fixture |
|---|---|---|
| locked_cycles of 40, settled_cycles | 38, 31 | 38, 31 |
| s_toggles | 36 | 36 |
| edge_offset_ps | 60.18 | 60.88 |
| start_error_ps, start_code_error_lsb | 136.2, 2.08 | 137.5, 2.08 |
| window_lead_ps, window_margin_ps | 94.4, 123.7 | 94.1, 123.1 |
| power_mw, fine_final | 38.64, 619 | 38.64, 619 |
| stop on the NaN, retries | 101.016 ns, 1 | 101.015 ns, 1 |
| cpu_per_cycle_s (the retry) | 57.3 | 49.2 |
| CPU of the lock run, both tries (min) | 52.4 | 46.2 |

The CPU figures come from machines under different loads, so the cuts above give the saving: the same Newton work at about a fifth less CPU an iteration.

## Band bench

The band bench (bench/band/band.sp) runs the ring and tail DAC with their loop neighbours (the idle inj and sel converters, the TDC, the divider and outbuf into 100 fF) and the estimated wires, all from jorim_oscillator in the top cell (circuits/jorim.sp). Each run starts from its own operating point and a kick at one band and fine code, and times periods 4 to 6 after start-up, so its frequencies read up to 0.5 % low (doc/failures.md). The step ceiling is 2 % above the frequency expected from the two bands below, which keeps every cycle at 50 steps or more.

In the sign-off run (bench band in signoff/jorim.toml) the deck takes both fine ends of bands 0 to 3 and 60 to 63, with a short pilot run at band 59 that stands in for the two bands below band 60. bench/band/band.py checks that the frequency rises with the fine code and, at fine 0, with the band code. It gives double_low_ghz as the bottom of the doubly covered interval that reaches the top pair of bands 0 to 3, and double_high_ghz as the top of the one that reaches the bottom pair of bands 60 to 63. The bands in between are not run there, so the double coverage from 2.0 to 3.0 GHz rests on `make band`, which runs all 64 bands at each corner outside CI, grows the doubly covered span from 2.5 GHz and redraws doc/plots/bands.png.

| Corner | double_low_ghz | double_high_ghz | CPU | Run |
|---|---|---|---|---|
| tt | 1.7329 | 4.1030 | 5.2 min | the sign-off deck through bench/common/ngrun, schematic |
| slow | 1.4490 | 3.1415 | 5.7 min | the same |
| fast | 2.0348 | 5.2911 | 6.3 min | the same |

These match the old run of all 64 bands (1.733, 4.103, 1.449, 3.141, 2.035 and 5.291 GHz), which took 37 to 72 min of CPU a corner. The CPU figures are from `signoff sim` runs of the same deck with the bottom-band cells of doc/attempts/band_low.md still in the DAC, and the sign-off run in CI gives the figures that count. `make band` still runs all 64 bands for doc/plots/bands.png and the continuity of the double coverage.

`make band-order` runs bands 31 and 32 at tt, after a pilot at band 30, and fails when band 32 runs below band 31 across the top carry of the band code. It takes about 2 min of CPU.

## Divider bench

The divider bench (bench/divider/divider_ring.sp) runs jorim_oscillator from the top cell as the band bench does, with inj, sel and tdc_clk held low, the band, fine and p lines static behind the code drivers, clk_out into 100 fF, and div_out and tdc_q each into a kit inverter, so the divider takes its clock from the ring tap as the loop deck wires it. Each of two runs starts from its own operating point and a kick: the free ring near 2.0 GHz with modulus 20, and near 3.0 GHz with modulus 30. A run lasts 2 ns plus four divider cycles, and one that stops on the self-heating NaN runs again with rshunt 10 % off, at most twice. bench/divider/divider_ring.py counts the tap's rising edges between rises of div_out. It skips the first cycle, which starts from the chain's power-up state, and counts each of the next two as wrong unless it holds 16 + p, also where it never ended. A run that stopped early gives no figure.

The sign-off row divider_slow_cold runs the bench at the slow corner at -40 °C, with the slow corner's own models (mos_ss, hbt_wcs, res_wcs, cap_wcs) at 1.14 / 2.375 V, where the first cell's clock pairs have the least headroom. Its codes (band 13, fine 670 and band 40, fine 512) put the ring at 2.071 and 3.008 GHz there. The divider gives wrong_cycles = 0 there, with 20 and 30 input periods in each checked cycle (`signoff sim signoff/jorim.toml divider --corner slow --at temp=-40`, schematic).

## DTC bench

The DTC bench (bench/dtc/dtc.sp, written by bench/dtc/dtc_deck.py) runs the DTC from a 100 MHz reference through a kit buffer, with its code changed 0.2 ns after every falling reference edge, as the logic does. Each code bit comes through about 2 kOhm of rppd. The edge pulser loads ref_dtc, and inj and tdc_clk drive their own cmos2cml copies, with the wires of the loop deck. One transient times 68 injected edges, after two that settle the line. For s = 0 and then for s = 1 it takes tap 1 at fine 0, at each fine bit set alone (1, 2, 4 up to 64), at 31, 63 and 96, and at 127, and then fine 0 and 127 of every other tap. signoff draws the mismatch. For sample N it loads the kit's mismatch sections and sets seed N, so every MOS device draws its own threshold, mobility, width and length, and the resistors, capacitors and HBTs draw theirs.

bench/dtc/dtcmeas.py rebuilds the fine curve of tap 1 for each polarity from those codes. The delay does not add up over the bits: at tt without mismatch the seven bits set alone add 85.5 ps, while code 127 adds 79.7 ps, since bits set together slow each other's share. We therefore write the delay as u + a·u² + b·u³, where u is the summed load of the set bits. Each bit's load is the one whose delay is its own measured weight, and a and b are fitted to codes 31, 63, 96 and 127. Against the full sweep of all 128 codes of the previous bench (tt, no mismatch, schematic), the rebuilt curve is within 0.26 ps at every code and 0.20 ps at every step, and the bow misses its four codes by 0.07 ps. Every other tap takes the same curve scaled to its own measured span.

The post then fits the logic's code law, delay = pedestal + w·s + LSB·(K·tap + fine), by least squares in place of the LMS, with one LSB and one K for both polarities as the logic keeps them, and K rounded to its register's 1/64. The fit weighs tap 1 at every fine code and every other tap at fine 0, 64 and 127. The worst step is the largest difference between a step of the rebuilt delays and the law's step, over every fine step of tap 1 and over the step across each coarse threshold at the fine codes that the logic picks on either side, for both polarities.

| Figure | Meaning |
|---|---|
| range_ps | tap 11 at fine 127 less tap 0 at fine 0, the shorter polarity (row dtc_range); range_s0_ps and range_s1_ps for each |
| step_ps | worst step against the shared law, either polarity (row dtc_step); step_signed_ps with its sign, and a text line with its place |
| fine_error_ps, boundary_error_ps | worst fine step and worst threshold step against the shared law |
| step_own_fit_s0_ps, step_own_fit_s1_ps | worst step of each polarity against an LSB and K fitted to it alone |
| lsb_ps, ratio, pedestal_ps, polarity_offset_ps | the shared law (LSB, K, pedestal and w); lsb_s0_ps and lsb_s1_ps from the fits of one polarity |
| polarity_diff_ps | largest magnitude of s = 1 less s = 0 at either end of any tap; a text line gives each tap's two values |
| closure_ps | code 127 less the sum of the single bits, for the polarity where it is larger |
| bow_miss_ps | largest miss of the fitted bow at codes 31, 63, 96 and 127 |
| repeat_ps | largest spread of a code timed twice |
| cpu_s | ngspice's analysis time of the run |

The time step is set by trtol=0.2, and the step cap is 0.2 ns. A period takes about 310 time points at tt: about 140 for the rising edge and the loads that follow it, about 125 for the falling edge and the code change after it, and about 40 for the rests. Neither the step control nor the period could give way. Eight edges at a 3.6 ns period took 33.5 s with trtol=0.2, 30.4 s with 0.5, 25.1 s with 1.0 and 44.1 s with 0.1, and against 0.1 the delays moved by 0.22 to 0.43 ps at 0.2, by 0.69 to 1.91 ps at 0.5 and by 1.06 to 3.75 ps at 1.0 (tt, no mismatch). Gear integration with trtol=0.2 took 58.7 s. A 3.6 ns period, which the line's longest delay at slow allows, cut every delay by 3.1 to 3.7 ps on taps 1 to 11 and by 4.2 to 4.5 ps on tap 0 against 10 ns (a first version of this bench at 3.6 ns against the previous bench at 10 ns, tt, no mismatch). That would move the tap 0 to 1 threshold step by about 1 ps, and it saved nothing, since the rests cost few points. The bench therefore keeps the 100 MHz reference. The 70 edges take 223 to 278 s of ngspice analysis time a sample at tt (signoff sim below, beside six to ten other simulations on the machine) and 356 s at slow without mismatch, where the user CPU time of the whole ngspice run was 280 s. That is about twice the 2 minutes a sample of the architecture's CPU budget.

### Run time of a sample

A sample costs about the same number of Newton iterations at every corner (98,559, 93,881 and 99,350 in the transient of sample 1 at tt, slow and fast in the CI run of 9468287), and 2.2 to 2.9 ms of CPU an iteration, depending on the machine's load. Device evaluation sets the cost of an iteration. On the first ten periods of the bench at tt, plain 2 kOhm resistors in place of the twenty code-line rppd and of the two tie cells changed it by less than 3 %, so the bench keeps its kit parts. The iterations of one sample divide as below (tt, sample 1, hand run with signoff's header and start-up file, with stops at the borders of each part of the period, which left every delay within 0.16 ps).

| Part of each period | Newton iterations a period | Time points attempted a period | Share of the sample |
|---|---|---|---|
| reference edge to the first time point past the injected edge | 551 | 162 | 38.0 % |
| the loads after the injected edge, to the falling reference edge | 233 | 76 | 16.0 % |
| falling edge, to the code change 0.2 ns later | 136 | 44 | 9.4 % |
| code change and rest, to the next reference edge | 504 | 151 | 34.2 % |
| the two warm-up periods, in all | 2285 | | 2.3 % |

The timed part grows with the line's length, from about 310 iterations at tap 0 to about 920 at tap 11, and takes about 360 for the fine codes of tap 1. Two minutes a sample allow 41,000 to 55,000 iterations. The timed parts alone take 37,500 at trtol=0.2, and trtol=0.5 moved the delays by up to 1.9 ps against 0.1 (above), so the rest of every period would have to fall to about a fifth of its cost.

The rest of the period does not settle to an operating point, so it cannot simply be skipped. Timing each code in a short transient of its own, from the operating point with the code applied, gave every delay of sample 1 at tt 12.8 to 13.3 ps longer than the bench, and cost about 890 iterations an edge with its operating point. At the operating point the line's footer node nr sits at 1.03 V. In the running bench the foot pulls it to ground on every rising reference edge, and while ref is low it charges back only through the selected cell, so its level at the next edge, and that edge's delay, depend on how the low phase is integrated.

The delays are reproducible only to about 0.06 to 0.07 ps rms under any change of the step history. Capping the step at 0.19 ns in place of 0.2 ns moved the 68 delays of sample 1 at tt by -0.218 to +0.139 ps (0.059 ps rms, mean -0.015 ps), step_ps by -0.18 ps and one tap's polarity difference by 0.23 ps. At slow the same cap moved them by -0.148 to +0.280 ps (0.073 ps rms, mean +0.009 ps), more than any setting below, and range_ps by +0.20 ps. Every solver change below shows the same spread, centred on zero, so a change that moves no delay by more than 0.2 ps cannot be told from one that only reshuffles the time points.

The largest cut measured keeps trtol=0.2 from each reference edge to the first time point past its injected edge, found by a condition stop on v(inj), so the timed span needs no estimate of the delay, and runs the rest of the period at trtol=1. The warm-up periods run at trtol=1. These are hand runs of that deck against the CI run of 9468287, whose deck is the bench's, on the schematic.

| Sample | tt 1 | tt 2 | slow 1 | fast 1 |
|---|---|---|---|---|
| Newton iterations of the transient, bench / split | 98,559 / 76,326 | 98,663 / 77,218 | 93,881 / 72,426 | 99,350 / 77,886 |
| ngspice analysis time (s), bench in CI / split by hand at a load of 5 to 7 | 283 / 194 | 280 / 177 | 246 / 181 | 229 / 171 |
| change of the 68 delays, least / most (ps) | -0.130 / +0.188 | -0.134 / +0.112 | -0.121 / +0.243 | -0.076 / +0.065 |
| rms change of the delays (ps) | 0.057 | 0.052 | 0.067 | 0.028 |
| range_ps, bench / split | 528.145 / 528.150 | 527.727 / 527.571 | 734.619 / 734.778 | 398.329 / 398.395 |
| step_ps, bench / split | 4.174 / 4.265 | 5.002 / 5.188 | 6.322 / 6.267 | 3.324 / 3.317 |
| polarity_diff_ps, bench / split | 20.969 / 20.960 | 19.768 / 19.742 | 32.303 / 32.122 | 17.747 / 17.747 |
| largest change of a tap's polarity difference (ps) | 0.184 | 0.195 | 0.184 | 0.115 |

The split takes 21.6 to 22.9 % of the iterations out at every corner, and one delay of slow sample 1 (tap 3, fine 127, s = 0) moves by 0.243 ps. Against a run at half the step cap (0.1 ns, slow sample 1, by hand) the bench's own setting moved the delays by -0.248 to +0.141 ps and the split by -0.269 to +0.207 ps, so neither holds 0.2 ps, and the split is no further from the finer run than the setting it replaces. The bench now runs the split. Other settings, each against the bench at sample 1, took out less or moved more:

| Setting | Iterations taken out | Delays moved (ps) |
|---|---|---|
| the split as first measured, its fine span ending 40 ps after 1.05 times a delay estimated from the code | 22.5 % at tt | -0.114 to +0.280 at tt |
| the split, and reltol=2e-3 outside the timed spans | 29.3 % at tt | -0.228 to +0.134 at tt |
| trtol=1 from the injected edge to the falling edge alone | 5.9 % at slow | -0.213 to +0.229 at slow |
| the same with reltol=2e-3 | 7.9 % at tt | -0.141 to +0.126 at tt, and slow stopped (next paragraph) |
| a 0.5 ns step cap | 3.3 % at tt | -0.128 to +0.180 at tt |

With reltol=2e-3 after the injected edge, slow sample 1 stopped on a timestep too small at the bias HBT of the inj converter (xc2c_inj.xqc) 0.16 ns after the injected edge of the second warm-up period. Even the split leaves a sample at 72,000 to 78,000 iterations and 170 to 195 s of CPU, so the bench stays above the 2 minutes a sample. Two minutes need fewer timed edges, which the printed figures do not allow, or a check of the delays against the bench's own numerical spread in place of a fixed 0.2 ps.

The new bench and the previous one (154 edges, every fine code of tap 1 at s = 0) agree where they measure the same thing, without mismatch on the schematic. Both ran through bench/common/ngrun. A delay timed by both moves by -0.29 to +0.13 ps between them at slow, where the codes come in another order.

| Figure | previous bench, tt | this bench, tt | previous bench, slow | this bench, slow |
|---|---|---|---|---|
| range, s = 0 / s = 1 (ps) | 538.120 / 526.632 | 538.068 / 526.603 | 749.295 / 733.990 | 749.348 / 733.941 |
| fine LSB at s = 0 (ps) | 0.6279 | 0.6279 | 0.8106 | 0.8093 |
| worst step at s = 0 with its own LSB and K (ps) | 1.302 (tap 0 to 1) | 1.273 | 2.646 (tap 0 to 1) | 2.527 |
| worst step at s = 1 with its own LSB and K (ps) | not measured | 1.837 | not measured | 3.507 |
| worst step against one law for both polarities (ps) | not measured | 4.616 (s = 1, tap 0 to 1) | not measured | 7.436 (s = 1, tap 0 to 1) |
| user CPU of the ngspice run (s) | 519 | 280 | 525 | 280 |

At slow the rebuilt fine curve is within 0.28 ps a code and 0.30 ps a step of the previous bench's full sweep, where the bits alone sum 7.4 ps past code 127.

The reversed polarity has a smaller fine gain than the true one. At tt without mismatch its fine LSB is 0.539 ps against 0.628 ps, so s = 1 less s = 0 falls from 16.0 to 16.3 ps at fine 0 to 4.7 to 5.0 ps at fine 127, on every tap alike. One LSB and one K cannot follow both polarities, so the worst step against the shared law is 4.6 ps without any mismatch, at the tap 0 to 1 threshold of s = 1, while each polarity on its own fit stays at 1.3 ps (s = 0) and 1.8 ps (s = 1). The difference varies along the fine code and not along the taps, so it arises after the fine stage, in the converter or the pads.

At tt, `signoff sim signoff/jorim.toml dtc --corner tt` (8 mismatch samples, schematic, two runs at once) gives ranges from 519.4 to 530.4 ps, so dtc_range holds there. The worst step against the shared law lies between 4.17 and 5.59 ps, so dtc_step is missed in all 8 samples, in seven of them at s = 1 and in four at the tap 0 to 1 threshold. With each polarity on its own fit the worst steps are 1.19 to 2.57 ps at s = 0 and 1.48 to 3.06 ps at s = 1, the last in sample 6. The bow misses its codes by 0.23 ps at most, and s = 1 less s = 0 reaches 8.4 to 21.0 ps. Each sample took 223 to 278 s of ngspice analysis time. Slow and fast have not been run with this bench under mismatch.

`make dtc-spur` (bench/dtc/dtc_spur.py) carries the DTC's own fine curve into the model. It writes the bench with tap 1's fine codes at s = 0 alone (`bench/dtc/dtc_deck.py --fine-only`, 14 edges), runs it at tt without mismatch through bench/common/ngrun, and rebuilds the fine curve as the post does. That curve replaces the fine table in a copy of tests/cases/model_params_tt.txt, and the model runs its cold start and preset run at 24.002 and 24.01, the channels where the fine curve's errors showed most in the earlier five-channel runs. It fails when the worst fractional spur is above the specification's -35 dBc. On the schematic the fine LSB is 0.628 ps, the fine steps lie between 0.543 and 0.740 ps, and the worst spur is -37.6 dBc at 24.002, in 67 s of CPU (54 s of it ngspice). The planted fault tests/faults/dtc_fine_bit_double.patch draws fine bit 4 with 32 units, and the same command, in a copy of the tree with the patch applied, reads fine steps from -9.10 to +10.66 ps and a worst spur of -30.8 dBc at 24.01, and fails with "FAIL frac_spur" in 85 s of CPU, with the model's Verilator build. Both sign-off entries are in signoff/jorim.toml: the bench dtc, and the fault dtc_fine_bit_double with that command.

The previous bench's records are kept below. The figures are those of the coarse line as first drawn, from the CI run of commit b66f144 with the 167-edge bench.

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
| ring_f_ghz, ring_fine_weight | bench/ring/ring_loaded.sp: jorim_oscillator of circuits/jorim.sp, which holds the DAC, the ring and every block that loads it (the three converters, the TDC, the divider, outbuf into 100 fF) with their wires | cubic in band + fine × weight by weighted least squares over six bands at mid code, the mid codes of the bands about the target, both ends of the operating band, the free-running code and three codes about the locked code; the operating band is the highest whose mid code runs below the target, where the logic's band search ends |
| ring_tc_per_k | the same deck held for 24 ns at -40, 27 and 125 °C | quadratic through the three settled frequencies |
| ring_fine_hz_per_lsb | the three codes about the locked code | straight-line slope |
| ring_step_delay_ps, ring_step_tau_ps | the same deck at the corner's temperature, 16 LSB up at 24 ns and on to 42 ns | dead time and first-order time constant, least squares on three-cycle windows against the period before the step |
| mux_offset_ps, tdc_offset_ps | the loop deck held at the free-running code with one reference edge at 15 ns, two injections for each polarity from 3 ns on (inject_twice of bench/loop/loop.py), bench/dtc/dtc_delay.sp at s = 0 and 1, and bench/tdc/tdc_aperture.sp | ring's own edge against 2N + a free half-periods from the first injected edge, and TDC clock crossing plus aperture against the second |
| dtc_pedestal_ps, dtc_tap_ps, dtc_fine_ps | the dtc bench's deck (bench/dtc/dtc_deck.py) without mismatch at s = 0: the sweep tap at fine 0, each fine bit alone, codes 31, 63, 96 and 127, then fine 0 of every other tap, one code a 10 ns reference period | delay from the reference pin to inj, the fine curve rebuilt from the bit weights and a fitted bow (bench/dtc/dtcmeas.py), each table relative to its first entry; 67 s of CPU at tt against 14 min for the two-part sweep of every code at 3.6 ns that it replaced |

The ring's fine DAC steers units of about 1.5 nA at tt. The loop deck's `rshunt=1e8` draws about 4 nA to ground from the mid node of every fine cell, and that current follows the cell's bit, so each set bit weighs about 2.6 LSB more than its share and the frequency steps at every carry. At band 14 and tt, fine 319 ran 1.67 MHz faster than 320 with it, and 0.11 MHz slower with 1e10 (hand runs of ring_loaded.sp, schematic, 6 to 12 ns). A law smooth in the code cannot follow such steps, which is why the fit stopped in the clean-clone CI run of 6f92b25 with the law 3.49 LSB off the codes about the locked one. The operating point of the loaded ring fails on the HBT self-heating NaN without rshunt and at 1e9, so ring_loaded.sp runs with `rshunt=1e10`, which leaves under 0.03 LSB a bit. The loop deck still carries 1e8 (doc/failures.md).

Bands 0, 13 and 51 and the long run at the free-running code are run first as the bench has it. Bands 26, 38 and 63 start from the operating point of band 13 or 51, and every other code of the operating band from the long run's, because at fast the bench's own path failed at those three bands and at five codes of the band, at about 6,000 Newton iterations a try. ngspice prints every node of the transient's initial solution in its log well before the run goes on, and the fit gives each node inside the oscillator to the next run as a `.nodeset`, with the code lines and the inverted bit of each DAC cell set for the new code. Where that fails, or the source has no operating point, the code goes on the bench's own path, then without the DAC's nodesets and with gmin stepping alone in steps of 100 (`.option noopiter gminfactor=100`, as in the band bench), and only then to a neighbouring code. At fast (band 5, fine 421) Newton from the typical nodesets handed the HBT self-heating model a NaN temperature, and the gmin path converged there.

The sources are fixed, so that no run depends on which run ended first. A band with a source waits for that band's run, the band's ends wait for the long run's printed operating point, and each round of codes about the locked one takes the points of the runs before it. One of bands 0, 13 and 51 that fails on the bench's path goes on from the nearest band that converged once every band's first run has ended. A run started from another operating point reads a few ppm to tens of ppm off the same run started as the bench has it, even when both points lie within Newton's tolerance of each other. At fast, band 5, fine 338, 358 and 381 started from a neighbouring code's point read +20, -7 and +20 ppm over 6 to 12 ns, and fine 338 started from its own printed point read +25 ppm (hand runs of ring_loaded.sp, schematic). The thermal nodes of the HBTs converge only to a few mK, and that is enough to move the time steps that the frequency depends on. The same deck started the same way reads the same to the last digit from run to run. Every code of the operating band now starts from the same point, and the law at the locked code moved by under 0.001 LSB at slow, +0.04 LSB at tt and -0.03 LSB at fast when the band's ends and the codes about the locked one went over to it (Run time, below). A nodeset start saves iterations at tt and fast, where it converges in 12 to 16 Newton iterations. At slow it takes as many as the bench's path (2,400 to 2,800 against 2,500 to 3,000), since the first Newton pass meets the self-heating NaN from any start and dynamic gmin stepping follows (Design failures, Model). When a long run collapses after its operating point, as the 30 ns runs at fast and 27 °C did (doc/failures.md), all long runs go again at half the step ceiling, and fit.ring_long_grid prints the share of the ceiling that they ran at.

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

### Run time

The fit's budget is 15 minutes of CPU and 6 minutes of wall time a corner, since the sign-off run fits every corner twice (the model bench and the loop bench) and the loop bench waits for its fit.

The held deck's injections are aimed from the deck itself. Its free run goes on to 16.5 ns with one reference edge at 15 ns and s = 0, and the delay from that edge to the injected edge at the mux (633 ps at tt) places the first injection of s = 0 onto the ring's first edge after 3 ns. The aim for s = 1 adds dtc_delay.sp's step from s = 0 to s = 1 at tap 0 (11.0 ps at tt, against 7.2 ps in the held deck), since both polarities' injection runs go side by side. The edge comes after every window that the free run is timed over, and at tt every ring edge before 15 ns lay within 1.1 fs of the free run without it. Before, the first aim was dtc_delay.sp's own delay plus 40 ps for the converters (405.6 ps at tt), which put the injected edge 227 ps after the ring's edge. The ring's edge moves only about half-way to an injection that misses it, so the offset alone corrects half the miss, and each polarity took three whole-deck runs at tt. A run that still misses is aimed again from the delay that it showed, onto the ring's own edge in that run, and by its offset once the injected edge meets that edge. The own edge is the first one of the injected direction after 3 ns that the ring would have made without the injection, carried on by whole periods from the run's own edges up to half a period before the injected edge. The injection runs are not the free run, because s = 1 from time 0 starts the recirculating pair in the other sense. At fast the ring of the s = 1 deck ran 125 ps off the free run from start-up (4.5 ps at slow and none at tt), so the injected edge of s = 1 met the free run's edge within 0.1 ps while the ring's own edge lay 139 ps after it. Aimed at the free run's edge and then by its offset, s = 1 took three whole-deck runs there. Aimed at its own edge, it takes two.

The two dtc_delay.sp runs and the TDC's aperture depend on no code of the ring, so they go with the DTC's sweep into the slots that the band sweep leaves. They wait until bands 26, 38 and 63 have asked for their slots, since a slot that band 13 or 51 gives up would otherwise go to a block bench that was already waiting. Once the band is known the held deck's chain takes the first free slot and the long run the next, because the codes about the locked one wait for both, and the band's ends follow as soon as the long run has printed its operating point. The fit writes every run's part, start and end, CPU time and ngspice's counts (`rusage totiter traniter tranpoints`, added to the decks that do not print it) to runs.txt in the run folder, and prints the counts of each part as fit.totiter_PART, fit.traniter_PART and fit.tranpoints_PART.

Figures from `python3 model/fit.py --corner CORNER --jobs 3` without `--temperature` (schematic), at tt before and after these changes and at slow and fast after them. CPU seconds are ngspice's own and depend on the load of the machine, which was shared with other simulations (load average 3 to 10 on 8 cores). The free run of the held deck took 8.6 ms a Newton iteration in the tt run before and 7.3 ms in the tt run after, so at the load of the run before the tt run after would have taken about 17 minutes of CPU. The whole-deck runs of the held deck took 60,039 Newton iterations at tt before and 26,644 after. A first tt run after, made before the dtc_delay.sp runs and the long run went ahead of the other runs, took 17.9 minutes of CPU and 7.0 of wall time at 10.7 ms an iteration, with the same parameters.

| Figure | tt before | tt | slow | fast |
|---|---|---|---|---|
| CPU (s): ring's short runs (six bands, the band's ends, three codes about the locked one) | 441.5 | 387.6 | 591.4 | 973.6 |
| CPU (s): long run | 142.0 | 117.1 | 172.2 | 180.0 |
| CPU (s): held deck's free run and injections, dtc_delay.sp | 548.3 | 221.8 | 289.7 | 661.4 |
| CPU (s): TDC aperture | 73.8 | 67.6 | 92.6 | 93.5 |
| CPU (s): DTC law | 87.5 | 71.4 | 89.8 | 78.3 |
| whole-deck runs of the held deck | 7 | 3 | 3 | 5 |
| CPU total (min) | 21.6 | 14.4 | 20.6 | 33.1 |
| wall (min) | 8.6 | 5.4 | 8.9 | 15.0 |

The fitted parameters did not move beyond the run-to-run change of the injection's aim. At tt the ring law and the DTC tables came out exactly as before, and the offsets moved by 0.12 ps at most (mux_offset_ps s0 from -31.76 to -31.64 ps), which moves the locked code by 0.15 LSB. At slow the ring law at the locked code lay within 0.001 LSB and the offsets within 0.06 ps of model/params/slow.txt, whose DTC tables came from the DTC sweep of the previous method. At fast the ring law at the locked code lay within 0.03 LSB and the offsets within 0.07 ps of model/params/fast.txt, which was fitted on circuits/ at a83b8e4.

The fit meets its budget at tt only on a lighter load, and misses it at slow and fast. The ring's short runs are the largest part, and about 10 s of CPU of each is its operating point, which takes about 1,300 Newton iterations on ring_loaded.sp (at tt, band 14, fine 0: the first Newton pass meets the HBT self-heating model's NaN and dynamic gmin stepping follows). The twelve runs of the loaded ring therefore spend about 2 minutes of CPU before their first time step. The codes about the locked one are timed over 6 to 12 ns, and shorter windows moved the law at the locked code by 0.36 to 0.81 LSB against the 6 to 12 ns window (the raw files of the tt run before, timed again over 2 to 5, 3 to 6, 4 to 8 and 5 to 9 ns), so they stay. The slow run was made before the dtc_delay.sp runs and the long run went ahead of the other runs, and the tt and fast runs have every change. At slow the held deck's injections waited 49 s for dtc_delay.sp and the codes about the locked one waited 47 s for the long run, and band 26 ran again on gmin stepping. The temperature law's two long runs take 3 to 4 minutes more and only run with `--temperature`.

At fast the operating point of the loaded ring failed 13 times in the fast run of the table above: on both paths at bands 26, 38 and 63 with fine 512 and at fine 0, 3 and 378 of band 5, and on the first path at fine 1023. Those runs took about 8 of the ring's 16 minutes of CPU, and five codes were measured at a neighbour instead (bands 26, 38 and 63 at 515, fine 7 and 381). With the nodeset path the bench's own path still fails at seven codes, but each of them converges on the next try at the same code, in 12 to 16 Newton iterations against 1,400 to 3,400 at fast for the bench's path at the codes where it converges and about 6,000 to 6,700 for a failed try. No run went to the gmin path or to a neighbouring code. The runs that converge as the bench has it are the same decks on the same path, and bands 0, 13 and 51 and the long run at fine 408 read the same frequencies as before to the last digit. Only fine 1023 of band 5, which had converged on the gmin path, moved, by +42 ppm over 2 to 5 ns.

| Figure (model/fit.py --jobs 3, schematic) | fast before | fast | tt before | tt |
|---|---|---|---|---|
| failed operating points of the loaded ring | 13 | 7 | 0 | 0 |
| codes moved to a neighbour | 5 | 0 | 0 | 0 |
| CPU (s): ring's short runs, long run | 973.6, 180.0 | 764.5, 161.7 | 387.6, 117.1 | 409.1, 147.4 |
| CPU (s): held deck, TDC aperture, DTC law | 661.4, 93.5, 78.3 | 581.2, 76.5, 91.2 | 221.8, 67.6, 71.4 | 262.8, 68.6, 75.2 |
| CPU total (min), wall (min) | 33.1, 15.0 | 27.9, 12.6 | 14.4, 5.4 | 16.1, 5.8 |

The columns before are the fast and tt runs of the table above. The runs after are `python3 model/fit.py --corner fast --jobs 3` and the same at tt with the nodeset path, on the same circuits/ and at a load average between 1 and 8. At tt every run converges as the bench has it, so the tt run after ran the same decks and wrote the same parameters to the last digit, and its higher CPU time is the machine's load. At fast the law at the locked code moved by +0.11 LSB (+0.19 LSB at the free-running code), since the ring law now takes bands 26, 38 and 63 at fine 512, the band's ends at fine 0 and 1023 and the codes about the locked one at 337, 357 and 377. The fine slope went from 224.4 to 224.8 kHz a LSB and the law's residual about the locked code from 0.03 to 0.04 LSB. The held deck, the DTC and the step's response do not use the loaded ring's retries, and their parameters did not move.

The fit since then shares its starting points and aims a missed injection at the ring's own edge (see above). Three of the bands, the band's ends and the codes about the locked one start from a converged operating point, which at tt and fast takes 12 to 16 Newton iterations where the bench's own path took 1,200 to 3,400 or failed at about 6,000. The block benches run one after another in the slots that the band sweep leaves, and the held deck's s = 1 injection hits on its second run at fast instead of its third. The table compares `python3 model/fit.py --corner CORNER --jobs 3` without `--temperature` before these changes (the commit before them, whose parameter files match those of the last clean-clone CI run to the last digit) and after them, on the same circuits/ (schematic), one run after another on a machine shared with other simulations. The iteration counts of the aperture and of dtc_delay.sp in the runs before come from the same decks in the runs after, since those decks did not print them then.

| Figure (model/fit.py --jobs 3, schematic) | slow before | slow | fast before | fast | tt before | tt |
|---|---|---|---|---|---|---|
| load average at the start and the end | 1.3, 4.9 | 3.6, 12.8 | 4.2, 6.3 | 3.9, 3.6 | 12.6, 6.0 | 4.6, 3.9 |
| loaded-ring runs, of them failed operating points | 13, 1 | 12, 0 | 19, 7 | 12, 0 | 12, 0 | 12, 0 |
| Newton iterations of the loaded ring's operating points (thousands) | 41.2 | 31.9 | 57.4 | 10.8 | 17.1 | 6.1 |
| whole-deck runs of the held deck | 3 | 3 | 5 | 4 | 3 | 3 |
| Newton iterations (thousands): ring's short runs, long run | 80.2, 23.8 | 70.9, 23.8 | 119.9, 31.7 | 73.3, 31.7 | 61.5, 23.2 | 50.5, 23.2 |
| Newton iterations (thousands): held deck with dtc_delay.sp, TDC aperture, DTC law | 31.4, 80.7, 31.2 | 31.4, 80.7, 31.2 | 76.4, 94.5, 33.0 | 62.6, 94.5, 33.0 | 32.5, 83.1, 32.9 | 32.6, 83.1, 32.9 |
| CPU (s): ring's short runs, long run | 627.9, 184.3 | 515.0, 145.6 | 703.3, 183.5 | 430.1, 167.9 | 341.4, 108.5 | 311.5, 139.1 |
| CPU (s): held deck with dtc_delay.sp, TDC aperture, DTC law | 288.2, 99.5, 90.5 | 238.7, 78.8, 61.7 | 597.9, 87.0, 77.0 | 484.6, 82.6, 72.9 | 199.3, 63.7, 66.8 | 267.6, 69.7, 76.3 |
| CPU total (min), wall (min) | 21.5, 8.5 | 17.3, 6.2 | 27.5, 12.8 | 20.6, 9.0 | 13.0, 4.9 | 14.4, 5.2 |

At slow every parameter came out as before to the file's six digits except the fine weight (2.98781e-3 to 2.98782e-3) and the fine slope (79,575.5 to 79,575.8 Hz a LSB), and the law at the locked code (130.27) moved by under 0.001 LSB, since at slow a nodeset start goes through the same gmin stepping as the bench's path. At tt the law moved by +0.04 LSB at the locked code and -0.004 LSB at the free-running code, the fine slope by -0.04 % (133,426 to 133,371 Hz a LSB) and the locked code by -0.06 LSB (265.88), while the offsets, the step's response and the DTC tables came out as before. At fast the law moved by -0.03 LSB at the locked code and by -0.55 LSB at the free-running code 50 LSB above it, the fine slope by -1.0 % (224,760 to 222,461 Hz a LSB) and the fine weight by -1.0 % (2.93466e-3 to 2.9053e-3) with the law's residual over every code unchanged at 0.38 %, and the law's residual about the locked code went from 0.04 to 0.35 LSB, within the fit's 2 LSB. Before, the codes about the locked one started from the bench's path at 357 and from the nodeset path at 337 and 377, and now all three start from the long run's point at 338, 358 and 378, each within the few tens of ppm by which a start moves the ring. mux_offset_ps at s = 0 moved by +0.19 ps, since the s = 1 run that gives it now meets the ring's edge from another aim within the 6 ps window, and with it the locked code moved by +0.11 LSB (357.85). The TDC offsets moved by under 0.01 ps, and the step's response and the DTC tables did not move.

The Newton iterations fell by 7 % at slow, 26 % at fast and 9 % at tt over the parts of the fit that the changes touch (the ring, the long run and the held deck). CPU seconds follow the machine's load as well: the tt run after took 6.2 ms a Newton iteration on the loaded ring against 5.6 ms before, so it took more CPU time than the run before (14.4 against 13.0 minutes) with fewer iterations. The fit meets its budget at tt and misses it at slow and fast, by 2.3 minutes of CPU and 0.2 of wall time at slow and 5.6 minutes of CPU and 3.0 of wall time at fast. Every part left is counted in whole runs whose length a fitted parameter rests on. At slow a nodeset start saves nothing (Design failures, Model), so the loaded ring's twelve operating points still take about 32,000 Newton iterations, a third of the ring's count. At fast the held deck's four whole-deck runs take 62,600 iterations at about 7.7 ms each. The wall time follows the CPU time at slow and tt, where the three jobs stay busy for 90 % of it. At fast they stay busy for 77 % of it, because the s = 1 injection waited 45 s for a slot behind the long run and the DTC's sweep, and its second run then ran alone for 100 s while the codes about the locked one waited for it.

## Sign-off runs in CI

Each landing's CI runs `make test` on a clean clone, which ends in `signoff run signoff/jorim.toml`. signoff takes the benches in the order of the rows of the locked limits (band, dtc, loop, model, logic), eight runs at once, and the planted faults after them.

| Commit | Benches in the run | Wall time | Notes |
|---|---|---|---|
| b66f144 | band (by hand), dtc, loop, logic | not read to the end | the tt loop stopped on the self-heating NaN at 408 ns; the fast loop later held 38 locked cycles with 16 acquisition decisions |
| 6f92b25 | band, loop, model, logic, two faults | 95 min | the model's fit stopped at tt and slow on its 2 LSB check; the fast loop stopped on the NaN at 357.7 ns |
| e3cb073 | band, loop, logic, two faults | 100 min | the landing before the top cell |
| 15e1f8c | band, dtc, loop, model, logic, three faults | not read to the end | a clean-clone run beside development runs; the tt loop stopped on the NaN at 101.0 ns, slow held 31 locked cycles |
| da5cdee | band, dtc, loop, model, logic, three faults | stopped at 120 min | the spec check alone took 7022 s; the tt and slow loop benches ran both transistor runs to their end and then stopped on a TypeError before printing, so they gave no figure |
| 8a2b3c9 | band, dtc, loop, model, logic, three faults | about 111 min | a clean-clone run on this machine, the spec check 5723 s; SIGNOFF FAIL only because the lock row, met at every corner (38 / 32 / 38 locked cycles), was still on the list of open items; another clean-clone run overlapped its last 25 minutes |
| 9468287 | band, dtc, loop, model, logic, three faults | 101.5 min | a clean-clone run on this machine, the spec check 5704 s and the faults 296 s; SIGNOFF OPEN, 469 passed and 0 failed, with the same figures as 8a2b3c9 |
| 8ea1112 | band, dtc, loop, model, logic | stopped at 54 min | a clean-clone run on this machine with the bridged code lines, the DTC's trtol split and the pair at fast; the loop benches started 8.5 min in, tt and slow ended 50 min in (38 and 32 locked cycles at 44 and 43 s a reference cycle), the fast short run stopped at 0.179 ns, the tt model bench's one-job fit locked and the slow model bench's noise budget failed, so the run was stopped (doc/failures.md) |
| d697f19 | band, dtc, loop, model, logic, three faults | 57.4 min | a clean-clone run on this machine; SIGNOFF OPEN, 523 passed and 0 failed; the pair at fast, the fast short run on its operating-point retry (op_retry = 1), the tt lock run on a reference 1 ps late with no NaN stop |
| f78990e | band, dtc, loop, model, logic, three faults | 53.1 min | a clean-clone run on this machine of the docs and open-item reasons that followed d697f19; SIGNOFF OPEN, 523 passed and 0 failed, every figure as in d697f19 |

In the run of d697f19 the band bench and the 24 DTC samples held the slots for the first 10.3 minutes (a sample took 2.5 to 4.8 min of ngspice analysis time under the run's load). The loop benches then ran beside the three model benches. Their fits took 6.6 / 8.1 / 9.8 min of wall and 12.8 / 17.6 / 19.2 min of CPU at tt / slow / fast. The tt lock and comparison runs took 34.8 and 34.5 min of CPU at 45 s a reference cycle and the slow lock run 33.4 min at 44 s, so both benches ended 42 minutes after they started. At fast the pair's short run took 24.3 min of CPU at 71 s a cycle, its first try having stopped at 0.179 ns. The three planted faults then took 192 s, and the whole .ci/run 57.4 minutes. The model benches ended 35 to 45 minutes in, so the tt and slow loop benches set the length of the run.

In the run of 8a2b3c9 the spec check's 95 minutes follow the fast loop bench. The 24 DTC samples and the band bench held the eight slots for the first 13 minutes, so the loop benches started then, beside the three model benches. The fast fit took 18.4 minutes of wall (31 min of CPU) and its lock run 61 minutes of CPU at 80 s a reference cycle. The tt lock run stopped on the self-heating NaN at 101.0 ns and its rerun on a reference 1 ps later went through (50.6 min of CPU for both tries). The three planted faults then ran one after another with their clean runs, about 14 minutes. Since then the model bench runs its ngspice runs at a niceness of 10, so that its fits give way to the loop benches, whose fast lock run sets the length of the whole run.

In the CI run of 6f92b25 the tt loop started 6 LSB above the code it settled on (281), which it held from cycle 22 on with decisions mixed, and the count held through the reference's phase step. Over the settled cycles the recirculating edge sat 52.0 ps from the injected edge, around the TDC's sampling instant 24.0 ps after it. At slow the fine code walked down from 201 to 193 at 1/8 LSB a decision to the end of the run, every decision early, so its 31 locked cycles showed the count held and not a settled code. That bench found its presets on transistors (ring bench runs, whole-deck free runs and two injections, about 18 min of CPU serially) and cost about an hour a corner, 90 minutes at fast.
