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

Every figure below is from the schematic netlists of circuits/ with estimated wire loads. No block is drawn yet, so nothing is extracted. The run that made each figure is named in its row. "CI" is a run of .ci/run on a clean clone of commit b66f144, which carried the dtc bench in its sign-off configuration. "Loop runs" are `signoff sim signoff/jorim.toml loop` and the clean-clone CI run of the loop bench with 8 acquisition decisions and a phase step of 0.35 of an output period, the deck that the loop bench writes now (the CI run of b66f144 used 16 decisions and 140 ps, and its tt run stopped at 408 ns on the self-heating NaN of doc/failures.md). The loop bench runs at FCW 24.515625 for 40 reference cycles from the first injection. Rows marked pending are on signoff/pending with their reason, and doc/benches.md describes how each bench works.

| Row | Limit | tt | slow | fast | Run | State |
|---|---|---|---|---|---|---|
| band_low | ≤ 2.0 GHz, two adjacent bands | 1.733 GHz | 1.449 GHz | 2.035 GHz | band bench by hand (make band) | pending: missed at fast; bench not in the sign-off run for its CPU time |
| band_high | ≥ 3.0 GHz, two adjacent bands | 4.103 GHz | 3.141 GHz | 5.291 GHz | band bench by hand | pending: bench not in the sign-off run |
| dtc_range | ≥ 300 ps, worst of 8 samples | 477.7 ps | 670.6 ps | 350.8 ps | CI, dtc bench | pending: met, but the bench is out of the sign-off run for its CPU time |
| dtc_step | ≤ 3 ps, worst of 8 samples | 4.63 ps | 6.13 ps | 3.57 ps | CI, dtc bench | pending: missed at a coarse threshold of sample 4 |
| lock_tt | ≥ 32 cycles at tt | 36 cycles | | | loop runs | met |
| lock | ≥ 32 cycles | 36 | 31 | no whole run yet | loop runs | pending: missed at slow |
| s_toggles | ≥ 8 | 34 | 29 | no whole run yet | loop runs | met at tt and slow |
| edge_offset | ≤ 4 ps | settled offsets about 15 (s = 0) and 32 ps (s = 1) | every decision early at the end | | loop runs | pending: missed |
| sampling_offset_ps | within 2 ps (TDC row) | 24.1 ps | 32.5 ps | 12.7 ps | loop runs and the CI run of b66f144 | missed, see DR14 |
| start_code_error_lsb | ≤ 8 LSB | 4.75 | over 17 | about 2.5 (development run) | loop runs | met at tt and fast |
| power | ≤ 42 mW analog at tt | 38.6 mW | 31.3 mW | | loop runs | met |
| model_agreement | ≤ 20 % | not built | | | | pending |
| jitter | ≤ 6 ps rms at slow (stretch 4), estimate | | 2.02 ps | | noise/budget.py by hand | pending: model bench not in the sign-off run |
| frac_spur | ≤ -35 dBc | -40.6 dBc | | | make model, typical parameter file | pending: the model fails on the fitted files |
| ref_spur (stretch) | ≤ -40 dBc | -18.3 dBc | | | make model, typical parameter file | stretch, missed |
| lock_time | ≤ 50 µs | 10.32 µs | | | make model, typical parameter file | pending, as frac_spur |
| temp_ramp | 0 slips | 0 | | | make model, typical parameter file | pending, as frac_spur |
| logic_bench, logic_cases, logic_reset | 0 failures, ≥ 6 cases, 0 unknown outputs | 0 in 16 cases, 0 bits | | | signoff sim, bench logic (the logic bench around the model in Verilator, the reset bench in Icarus) | met |
| route, setup_slack, hold_slack, logic_power | 0, ≥ 0 ns, ≥ 0 ns, ≤ 3 mW | not built | | | | pending |
| bringup, bringup_steps | 0 failures, ≥ 5 steps | not built | | | | pending |

The "make model" figures come from the model's typical parameter file (tests/cases/model_params_tt.txt), which is typed from the loop bench's figures and is not a corner fit, so they say how the model behaves and not what a corner does. The jitter is an estimate from simulated sensitivities and device noise at 2.45 GHz: ring 0.98, tail DAC bias 1.64, DTC 0.55, reference 0.37, fine dither 0.16 and TDC 0.003 ps (noise/README.md).

At tt the fine code starts 4.75 LSB above the code it settles on (287) and the decisions alternate from cycle 10 on. The count held through the reference's phase step of 140.7 ps. Over the settled cycles the recirculating edge sits about 15 ps (s = 0) and 32 ps (s = 1) after the injected edge, around the TDC's sampling instant. At slow the fine code is still walking down at the end of the run, every decision early, so its 31 locked cycles show the count held and not a settled code. At fast the fit now runs through, since an injection run that stops on the self-heating NaN is run again 0.5 ps later. A development run with 16 acquisition decisions placed the preset about 2.5 LSB above the code where the decisions alternate from cycle 8 on, and was stopped at 410 ns. No whole loop run at fast has been seen yet.

The whole deck costs about 4.3 s of CPU a simulated nanosecond on an idle machine and up to 6 s with other runs beside it, so the loop bench takes about an hour a corner, fits included. The band and dtc benches are kept out of the sign-off run for their CPU time (37 to 72 min a corner for the band bench in one ngspice run, 9 to 13 min a sample for the dtc bench), since in the CI run of b66f144 the loop runs started only after the 24 dtc samples, 35 minutes in, which put that run near its 120-minute limit.

doc/plots/lock_tt.png shows the fine code and the edge offset of the tt run against reference cycle, doc/plots/bands.png the tuning curves of the band bench, doc/plots/phase_noise_slow.png the phase noise by source and doc/plots/model_spur_tt.png the model's edge error and its spectrum at 24.01.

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

Python needs numpy, pytest, spicelib (its RawRead reads the raw files) and matplotlib (only for the plots). The CI script installs them.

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
