# JORIM

JORIM is the clock generator of an SG13G2 system on chip: a fractional-N multiplying DLL that takes a 100 MHz reference to 2.0 to 3.0 GHz. A five-stage npn13G2 CML ring runs near the target, and once per reference period an injection multiplexer replaces one of its edges with a clean reference edge delayed by a DTC. A 1-bit sub-sampling TDC is used in both gain regions, so a modulo-2 accumulator bit s[k] flips the injected edge and the TDC's decision and the DTC only has to span half an output period.

```
 ref ─► DTC: coarse line ─► fine stage ─► converter ─┬─► edge pulser ─► cmos2cml ─► mux select
            ▲ tap, fine, s, trim                     ├─► pad ─► reverser (s) ─► cmos2cml ─► mux inject
            │                                        └─► pad ─► dummy TG ─► cmos2cml ─► TDC clock
 APB ─► jorim_logic ◄── q ◄── TDC (latch on the mux's recirculating inputs)
            │ band, fine ─► tail DAC ─► ring ─► outbuf ─► clk_out (100 fF)
            └◄── div_out ◄── 2/3 divider chain (modulus from its own accumulator) ◄── ring tap
```

The blocks, their ports and levels are described in doc/blocks.md, the logic and its registers in rtl/README.md, and the review of the plan in doc/design_review.rst.

## Results

Loop figures come from the loop bench run through `signoff sim signoff/jorim.toml loop` at each corner, on the schematic netlists of circuits/ with estimated wire loads, at FCW 24.515625 and 40 reference cycles from the first injection. A clean-clone run of .ci/run on the same circuits and bench gave the same loop figures at every corner and ended in SIGNOFF OPEN with lock_tt met, in 57 minutes of wall time. No block is drawn yet, so nothing here is extracted. Rows marked pending are on signoff/pending with their reason.

| Row | Limit | Figure | Run | State |
|---|---|---|---|---|
| band_low, band_high | 2.0 to 3.0 GHz in two adjacent bands, every corner | doubly covered from 1.733 to 4.103 GHz at tt, 1.449 to 3.141 GHz at slow, 2.035 to 5.291 GHz at fast | band bench, schematic (signoff sim at tt and slow, fast by hand) | pending: band_low missed at fast, and signoff voids the tt run for the errors of its retried codes |
| dtc_range | ≥ 300 ps, 8 mismatch samples | 477.7 / 676.0 / 353.1 ps at tt / slow / fast, worst of samples 1 to 8 / 1 to 4 / 1 to 4 | dtc bench, schematic | pending: met in every sample run, samples 5 to 8 not run at slow and fast |
| dtc_step | ≤ 3 ps after calibration, 8 samples | 4.63 / 6.13 / 3.57 ps, each at a coarse threshold | dtc bench, schematic | pending: missed at every corner |
| lock_tt | ≥ 32 cycles at tt | 36 cycles | loop bench, tt, schematic | met (signoff sim at tt) |
| lock | ≥ 32 cycles, every corner | 36 / 31 / not measured at tt / slow / fast | loop bench, schematic | pending: missed at slow, not measured at fast |
| s_toggles | ≥ 8 | 34 / 29 / not measured | loop bench, schematic | pending: not measured at fast |
| edge_offset | ≤ 4 ps | 140.7 / 37.6 ps / not measured | loop bench, schematic | pending: missed |
| power | ≤ 42 mW analog at tt | 38.6 mW (31.3 at slow) | loop bench, schematic | met |
| model_agreement | ≤ 20 % | not measured | | pending: model not built |
| jitter (stretch 4 ps) | ≤ 6 ps rms at slow, estimate | not measured | | pending: model and noise budget not built |
| frac_spur | ≤ -35 dBc | not measured | | pending: model not built |
| ref_spur (stretch) | ≤ -40 dBc | not measured | | model not built |
| lock_time | ≤ 50 µs | not measured | | pending: model not built |
| temp_ramp | 0 slips | not measured | | pending: model not built |
| logic_bench, logic_cases, logic_reset | 0 failures, ≥ 6 cases, 0 unknown outputs | 0 failures in 16 cases, 0 unknown bits | bench logic (benches/logic.py), model at typical parameters in Verilator, reset in Icarus | met (signoff sim) |
| route, setup_slack, hold_slack, logic_power | 0, ≥ 0 ns, ≥ 0 ns, ≤ 3 mW | not measured | | pending: flow script not built |
| bringup, bringup_steps | 0 failures, ≥ 5 steps | not measured | | pending: bring-up code not built |

At tt the fine code starts 4.75 LSB above the code it settles on (287) and the decisions alternate from cycle 10 on; the early share over all 36 locked cycles, acquisition included, is 0.67. The count held through the reference's phase step, so the tt edge offset is the stepped edge itself. Over the settled cycles the recirculating edge sits 15 ps (s = 0) and 32 ps (s = 1) after the injected edge, around the TDC's sampling instant of 24 ps, and the LMS had moved w to 42/64 of a DTC step by the end of the run. At slow the fine code is still walking down in the tracking gear at the end of the run, every decision early, 8.4 LSB under its preset, so its 31 locked cycles show the count held, not a settled code. At fast the bench stops in its fit: the injection into the held deck fails with "timestep too small" on the mux's recirculating pair (doc/failures.md).

The loop bench also prints, at each corner, the fit, the phase error at the stepped reference edge (start_error_ps, at least 100 ps), the select window's lead and closing margin at the mux, the divider's count in every cycle, and the largest and smallest npn13G2 VCE and largest LV and HV MOS voltage at the whole deck's operating point:

| Figure | tt | slow | fast |
|---|---|---|---|
| whole-deck load shift (%) | 3.02 | 0.78 | 5.20 |
| free-running fit (fine LSB; band 14 at tt, 32 at slow) | 384.3 | 378.6 | 413.1 |
| ring's own edge one locked period after an injection, s = 0 / 1 first (ps) | -29.2 / -20.1 | -43.2 / -15.3 | not measured |
| edge train right after an injection (ps) | 1.6 | 2.4 | not measured |
| TDC clock after the injected edge, and sampling instant (ps) | 23.9, 24.1 | 30.9, 32.5 | not measured |
| fine preset (LSB) | 291.6 | 184.5 | not measured |
| DTC gain g (steps a period) and ratio K | 627.2, 58.3 | 486.7, 64.3 | not measured |
| phase error at the stepped edge (ps) | 140.7 | 130.2 | not measured |
| select window lead and closing margin at the mux (ps) | 94.6, 124.0 | 139.0, 101.0 | not measured |
| divider cycles equal to their modulus | every cycle (24 or 25) | every cycle (24 or 25) | not measured |
| VCE min / max (V) | 0.43 / 1.30 | 0.42 / 1.25 | 0.45 / 1.36 |
| largest LV / HV MOS voltage (V) | 1.20 / 2.50 | 1.14 / 2.38 | 1.26 / 2.62 |
| CPU, fit and loop (min), signoff sim / CI run | 17.8, 40.9 / 16.0, 36.6 | 16.8, 38.7 / 15.3, 35.7 | |

The band bench (benches/band.sp) runs the ring and tail DAC with their loop neighbours (the idle inj and sel converters, the TDC, the divider and outbuf into 100 fF) and the estimated wires, at both fine ends of all 64 bands in one ngspice run, and benches/band.py reports the ends of the span around 2.5 GHz in which every frequency lies in two adjacent bands. The tt and slow tables came from `signoff sim`, which voided the tt run for the ngspice errors of five retried codes, so its figures come from benches/band.py run on that log by hand. At fast the first 8 bands came from an interrupted `signoff sim` and the rest from two hand runs of the same deck (benches/ngrun), since a whole fast run takes over an hour. Its frequencies are taken 2 to 6 periods after start-up and read up to 0.5 % low (doc/failures.md). doc/plots/bands.png shows the tuning curves (`make band-plot` redraws it after `make band`).

doc/plots/lock_tt.png shows the fine code and the edge offset of the tt run against reference cycle (`make plots` redraws it from build/loop/tt_24.515625 after `make loop`).

The whole deck costs about 4.3 s of CPU a simulated nanosecond on an idle machine and up to 6 s with seven runs side by side, so a corner takes about an hour, fits included, the three corners side by side.

The DTC bench (benches/dtc.sp, written by benches/dtc_deck.py) runs the DTC from a 100 MHz reference through a kit buffer, with its code changed after every falling reference edge, as the logic does. The edge pulser loads ref_dtc, and inj and tdc_clk drive their own cmos2cml copies, with the wires of the loop deck. One transient times the injected edge at every fine code of tap 1, at fine codes 0, 64 and 127 of every tap, and with s = 1 at three codes. benches/dtcmeas.py then fits the logic's code law, delay = pedestal + LSB·(K·tap + fine), by least squares in place of the LMS, with K rounded to its register's 1/64. It prints the range (tap 11 at fine 127 less tap 0 at fine 0, for the shorter polarity) and the worst step, which is the largest difference between a measured step and the fitted law's step, with s = 0, over every fine step and over the step across each coarse threshold, at the fine codes that the logic picks on either side. A threshold step is taken from the two taps' measured ends, with the fine sweep scaled to each tap's own span, and the measured middle codes sit within 0.29 ps of that. signoff draws the mismatch. For sample N it loads the kit's mismatch sections and sets seed N, so every MOS device draws its own threshold, mobility, width and length, and the resistors, capacitors and HBTs draw theirs. A sample costs 9 to 13 minutes of CPU (81500 time points at tt), against the 3 minutes that we aimed at. The 128 fine codes need 128 reference periods, and each period needs about 480 time points with the 50 ps step cap and trtol=0.2 that time an edge within 1 ps (doc/failures.md).

| Figure, worst sample | tt, samples 1 to 8 | slow, samples 1 to 4 | fast, samples 1 to 4 |
|---|---|---|---|
| range, s = 0 / s = 1 (ps) | 489.1 / 477.7 | 690.8 / 676.0 | 361.1 / 353.1 |
| fine LSB (ps) and K | 0.61 to 0.66, 57.6 to 62.2 | 0.79 to 0.84, 64.0 to 68.4 | 0.47 to 0.51, 53.8 to 58.5 |
| worst step error at a coarse threshold (ps) | 4.63 | 6.13 | 3.57 |
| worst fine step error (ps) | 1.25 | 1.58 | 0.86 |
| coarse step at fine 0 (ps) | 33.2 to 40.2 | 47.2 to 57.7 | 24.0 to 29.1 |
| s = 1 less s = 0 at tap 0 fine 0 / tap 11 fine 127, sample 1 (ps) | 20.7 / 9.9 | 31.9 / 17.6 | 17.5 / 9.5 |
| repeated codes (ps) | 0.17 | 0.12 | 0.05 |

Samples 1 and 2 come from `signoff sim` at each corner, and the others from the same run.sp with only the seed changed, run by hand with signoff's start-up file, since every sample costs 9 to 13 minutes of CPU. Within one sample the coarse steps differ by up to 6.6 ps at tt and 9.5 ps at slow. One K cannot follow that, so every worst step lies at a coarse threshold, and the 3 ps limit is missed at every corner. Sample 4 is the worst at every corner, each time at the tap 0 to 1 threshold, since one seed draws the same device offsets at every corner. Mismatch falls as the root of the gate area, so we expect four times the area in the coarse cells' timed devices to halve the spread. The other way out is an LMS that trims each threshold on its own. The reversed polarity also grows less with the code than the true one, by about 11 ps over the range at tt and 14 ps at slow, and the one offset w cannot cancel that.

## Getting started

The machine needs the tools that the CI script checks for (ngspice 45, Verilator, Icarus Verilog, Yosys, the IHP SG13G2 kit under $PDK_ROOT) and `signoff`, the project's sign-off command. Only a run of `signoff run` whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the list of open items, signoff/pending.

```
make loop      # the typical transistor loop at FCW 24.515625 (FCW=... for another channel)
make dtc       # the DTC bench at CORNER without mismatch, and its figures
make band      # the band bench at tt, slow and fast, then doc/plots/bands.png
make test      # every test, then signoff run on each configuration in signoff/
make model     # the real-number model's rows on the typical parameter file
make logic-bench  # the reset bench and the logic bench around the model (rtl/README.md)
```

`make loop` builds the co-simulated logic, fits the presets at the corner, runs the closed loop on transistors with the logic co-simulated through d_cosim and Verilator, prints its figures and writes doc/plots/lock_tt.png. It runs LOOP_CYCLES of benches/loop.py (40 reference cycles from the first injection), as the sign-off bench does, and CYCLES=200 gives a longer run, at about 4 to 6 s of CPU a simulated nanosecond. `make loop-behavioural` runs the same loop on behavioural blocks. Its figures start with beh_ and feed no row.

The loop bench works in four steps at its corner. The ring's own bench (benches/ring_freq.sp) places band and fine, and two free runs of the whole deck correct the fine code for the real loads on the ring. Three runs of benches/dtc_delay.sp give the DTC's gain and fine-to-coarse ratio. Two injections into the held deck, the first timed onto one of the ring's own edges and the second (2N + a) half-periods later, show how far one locked reference period moves the ring's own edge, and the TDC clock's crossing in the same runs plus the aperture from benches/tdc_aperture.sp give the TDC's sampling instant. The fine preset goes where the recirculating edge meets that instant, and a third free run at the estimate places it exactly, since the DAC's low bits do not carry the code far. The loop run itself writes the registers on a 1 GHz reference, switches to 100 MHz, starts injection from the presets, and steps the reference's phase by 0.35 of an output period three cycles later, so the loop tracks from a phase error of at least 100 ps. The fine loop takes 1 LSB a decision for its first 8 decisions and 1/8 LSB after that, and the LMS runs from the ninth decision on.

Python needs numpy, pytest, spicelib (its RawRead reads the raw files) and matplotlib (only for the plots). The CI script installs them.

## Model parameters

The real-number model takes one parameter file a corner. benches/model_fit.py measures it from block benches on transistors and writes it, one `name value ...` line a parameter, with a first line that names the corner and the commit of circuits/ it came from. tests/cases/model_params_tt.txt and model_params_slow.txt are its files for tt and slow. The fast file is still open (see below), so its test in tests/test_fitmeas.py fails. It runs by hand with the header of benches/corner.sh, or as a signoff command bench, where it takes $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_TEMP and $SIGNOFF_DIR:

```
python3 benches/model_fit.py --corner tt --run build/fit/tt --out build/fit/tt/model_params.txt
```

It keeps at most four ngspice runs going (`--jobs`), prints every fitted figure as `fit.NAME = value` with the CPU time of each part, and exits non-zero with the reason when a run or a fit fails.

| Parameters | Bench | Fit |
|---|---|---|
| ring_f_ghz, ring_fine_weight | benches/ring_loaded.sp: ring and DAC with the loop deck's neighbours on the ring (the three converters, the TDC, the divider, outbuf into 100 fF) and its wires and rshunt | cubic in band + fine × weight by weighted least squares over six bands at mid code, five codes in the operating band and three codes about the locked code |
| ring_tc_per_k | the same deck for 30 ns at -40, 27 and 125 °C | quadratic through the three settled frequencies |
| ring_fine_hz_per_lsb | the three codes about the locked code | straight-line slope |
| ring_step_delay_ps, ring_step_tau_ps | benches/fine_step.sp, 16 LSB up from the operating code | dead time and first-order time constant, least squares on the three-cycle windows |
| mux_offset_ps, tdc_offset_ps | the loop deck held at the operating codes, two injections for each polarity (inject_twice of benches/loop.py), and benches/tdc_aperture.sp | ring's own edge against 2N + a free half-periods from the first injected edge, and TDC clock crossing plus aperture against the second |
| dtc_pedestal_ps, dtc_tap_ps, dtc_fine_ps | benches/dtc_codes.sp in two runs, one code a reference edge | delay from the reference to the injected edge's crossing at the converter, timed by cubic crossings |

The ring is fitted closest where the loop will lock, not where it runs free. One locked reference period puts the ring's own edge at the mux offset from 2N + a free half-periods, and the TDC samples at its offset after the injected edge, so the loop settles at f = f_target / (1 + (tdc − mux) / Tref), with both offsets averaged over s. At tt that is 2438.65 MHz, 91 fine LSB under the free-running code. The ring's frequency still rises by about 0.02 % over the first 25 ns of a run, so every code is timed over 6 to 12 ns and the law is scaled by the settled share of a 30 ns run at the operating codes.

Figures from the schematic, benches/model_fit.py at tt and slow with four and three runs at once on a machine shared with other simulations:

| Figure | tt | slow |
|---|---|---|
| operating band, free-running fine code | 14, 370.3 | 32, 333.9 |
| locked frequency (MHz), locked fine code | 2438.65, 279.3 | 2435.19, 154.1 |
| fine slope at the locked code (kHz a LSB) | 148.1 | 94.6 |
| law against the codes about the locked code (LSB), against every code (%) | 1.52, 0.21 | 1.68, 0.38 |
| law against the loaded ring at the free-running code (%) | -0.002 | 0.043 |
| held loop deck against the loaded ring at the same code (%) | 0.0001 | 0.0001 |
| settled share (ppm) | 199 | 210 |
| ring_tc_per_k t1 (ppm/K), t2 (ppm/K²) | -396, -1.19 | -809, -0.64 |
| ring_step_delay_ps, ring_step_tau_ps (fit rms, share of the final change) | 4339, 2379 (0.69) | 5842, 2920 (0.91) |
| mux_offset_ps s0, s1 | -28.2, -29.6 | -31.8, -37.7 |
| tdc_offset_ps s0, s1 | 23.6, 24.5 | 34.0, 31.1 |
| dtc_pedestal_ps, dtc_tap_ps tap 11, dtc_fine_ps code 127 | 524.8, 419.1, 79.5 | 737.7, 594.1, 102.6 |
| CPU (min), wall (min) | 48.3, 26.7 | 50.6, 26.1 |

At tt the first landing's 40-cycle loop settled at fine 287, 7.7 LSB above the locked code of the fit, and at slow its code was still walking down (see Results), so it gives no settled figure to compare. The first-order step fits are rough, since the ring's period first moves the wrong way by about twice its final change (fine_step.sp's peak_over_final of -2.1) before it settles. At fast no file was written yet. The first run stopped where the loaded ring's DAC found no operating point at 27 and 125 °C, and the second at benches/fine_step.sp, whose operating point comes out NaN at the operating code (doc/failures.md). benches/model_fit.py now takes a neighbouring code for the first, and a third run found that starting the fine step's copies at code 504 does not help at fine 421 either. The budget of 8 minutes a corner for the block fits was not met. The fit needs about 50 minutes of CPU a corner, the DTC's code sweep and the two-injection runs of the held loop deck being the largest parts, and the machine ran 10 to 14 simulations at once on 8 cores while it ran.

## Repository

| Folder | Holds |
|---|---|
| circuits/ | one block a file, hand-written SPICE subcircuits with size reasons |
| benches/ | block benches (plain ngspice decks), the loop script, its measurements and the behavioural blocks |
| rtl/ | synthesisable SystemVerilog, one module a file |
| model/ | the d_cosim wrapper around the logic, the real-number model with its runner and measurements (model/README.md), and the logic and reset benches |
| signoff/ | the sign-off configuration, the copy of the locked limits, the open items |
| doc/ | block interfaces, review table, design failures, attempts, plots |
| tests/ | unit tests of the measurements, the logic's own benches, cases and planted faults |
