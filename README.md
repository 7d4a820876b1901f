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

Loop figures come from two runs of the loop bench (schematic netlists of circuits/ with estimated wire loads, FCW 24.515625). The development run took 24 reference cycles from the first injection, with the fine preset from the free runs alone. The sign-off run of this commit takes 56 cycles after a pilot run; its fit and pilot figures are below, and its loop figures had not finished when this file was written. No block is drawn yet, so nothing here is extracted. Rows marked pending are on signoff/pending with their reason.

| Row | Limit | Figure | Run | State |
|---|---|---|---|---|
| band_low, band_high | 2.0 to 3.0 GHz in two adjacent bands, every corner | typical sweep: 1.685 to 4.082 GHz over the bands, span 2.42 | benches/ring_sweep.sp, tt, schematic | pending: band bench not built |
| dtc_range | ≥ 300 ps, 8 mismatch samples | 498 / 696 / 368 ps at tt / slow / fast, no mismatch | benches/dtc_sweep.sp, schematic | pending: DTC bench not built |
| dtc_step | ≤ 3 ps after calibration, 8 samples | largest fine step 0.70 / 0.96 / 0.51 ps, no mismatch | benches/dtc_sweep.sp, schematic | pending: DTC bench not built |
| lock_tt | ≥ 32 cycles at tt | 9 cycles; in the sign-off run the fine code still walked 1 LSB a cycle at cycle 74 (380.4 to 347.4) | development run and sign-off run, tt, schematic | pending: missed |
| lock | ≥ 32 cycles, every corner | 9 / 9 / 9 cycles at tt / slow / fast; in the sign-off run the fine code dithered within 367 to 369 at fast from cycle 45 on, and limit-cycled over about 11 LSB at slow | development run and sign-off run, schematic | pending: missed |
| s_toggles | ≥ 8 | 8 / 8 / 8 in the locked cycles | development run, schematic | pending: counted in too few locked cycles |
| edge_offset | ≤ 4 ps | 39.7 / 53.9 / 40.9 ps | development run, schematic | pending: missed |
| power | ≤ 42 mW analog at tt | 38.6 mW (31.2 at slow, 47.9 at fast) | development run, schematic | met in the development run |
| model_agreement | ≤ 20 % | not measured | | pending: model not built |
| jitter (stretch 4 ps) | ≤ 6 ps rms at slow, estimate | not measured | | pending: model and noise budget not built |
| frac_spur | ≤ -35 dBc | not measured | | pending: model not built |
| ref_spur (stretch) | ≤ -40 dBc | not measured | | model not built |
| lock_time | ≤ 50 µs | not measured | | pending: model not built |
| temp_ramp | 0 slips | not measured | | pending: model not built |
| logic_bench, logic_cases, logic_reset | 0 failures, ≥ 6 cases, 0 unknown outputs | RTL's own tests: 7 benches, all pass | make logic-test, Icarus | pending: logic bench around the model not built |
| route, setup_slack, hold_slack, logic_power | 0, ≥ 0 ns, ≥ 0 ns, ≤ 3 mW | not measured | | pending: flow script not built |
| bringup, bringup_steps | 0 failures, ≥ 5 steps | not measured | | pending: bring-up code not built |

The loop bench also prints, at each corner, the preset fit (band, fine, DTC gain g and ratio K), the pilot's edge offset, the phase error at the stepped reference edge (start_error_ps, at least 100 ps), the select window's lead and closing margin at the mux, the divider's count in every cycle, and the largest and smallest npn13G2 VCE and largest LV and HV MOS voltage at the whole deck's operating point:

Sign-off run of this commit, fit and pilot:

| Figure | tt | slow | fast |
|---|---|---|---|
| preset band | 14 | 32 | 5 |
| preset fine (LSB) | 380.4 | 235.4 | 372.1 |
| DTC gain g (steps a period) | 627.4 | 486.9 | 813.5 |
| DTC ratio K | 58.3 | 64.3 | 54.9 |
| whole-deck load shift (%) | 3.02 | 0.78 | 5.22 |
| pilot edge offset (ps) | -1.5 | -47.0 | -34.8 |
| TDC clock after injected edge (ps) | 27.6 | 35.8 | 16.6 |
| pilot fine move (LSB) | -2.8 | -140.6 | -37.3 |
| VCE min / max (V) | 0.43 / 1.30 | 0.42 / 1.25 | 0.45 / 1.36 |
| largest LV / HV MOS voltage (V) | 1.20 / 2.50 | 1.14 / 2.38 | 1.26 / 2.62 |

The loop figures of the 24-cycle development run (tt / slow / fast): phase error at the stepped edge 179.4 / 183.2 / 107.3 ps, select window lead at the mux 93.2 / 137.5 / 65.4 ps and closing margin 188.7 / 187.2 / 190.6 ps, every decision early in the locked cycles, and every divider cycle 24 or 25 periods. Each divider cycle equalled its modulus at tt and slow; at fast some early cycles did not (divider_ok = 0), which is open.

doc/plots/lock_tt.png shows the fine code and the edge offset of the development run at tt against reference cycle (`make plots` redraws it from build/loop/tt_24.515625).

CPU time of the loop bench at tt: 31.8 minutes for the development run (fits and 24 cycles). The whole deck costs about 4.3 s of CPU a simulated nanosecond, so the sign-off run (fits, pilot and 56 cycles) takes about 65 minutes a corner, the three corners side by side.


## Getting started

The machine needs the tools that the CI script checks for (ngspice 45, Verilator, Icarus Verilog, Yosys, the IHP SG13G2 kit under $PDK_ROOT) and `signoff`, the project's sign-off command. Only a run of `signoff run` whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the list of open items, signoff/pending.

```
make loop      # the typical transistor loop at FCW 24.515625 (FCW=... for another channel)
make test      # every test, then signoff run on each configuration in signoff/
```

`make loop` builds the co-simulated logic, fits the presets at the corner, runs the closed loop on transistors with the logic co-simulated through d_cosim and Verilator, prints its figures and writes doc/plots/lock_tt.png. It runs 40 reference cycles from the first injection, as the sign-off bench does; CYCLES=200 gives a longer run, at about 4 to 6 s of CPU a simulated nanosecond. `make loop-behavioural` runs the same loop on behavioural blocks. Its figures start with beh_ and feed no row.

The loop bench works in four steps at its corner. The ring's own bench (benches/ring_freq.sp) places band and fine, and two free runs of the whole deck correct the fine code for the real loads on the ring. Three runs of benches/dtc_delay.sp give the DTC's gain and fine-to-coarse ratio. Two injections into the held deck, the first timed onto one of the ring's own edges and the second (2N + a) half-periods later, show how far one locked reference period moves the ring's own edge, and the TDC clock's crossing in the same runs plus the aperture from benches/tdc_aperture.sp give the TDC's sampling instant. The fine preset goes where the recirculating edge meets that instant, and a third free run at the estimate places it exactly, since the DAC's low bits do not carry the code far. The loop run itself writes the registers on a 1 GHz reference, switches to 100 MHz, starts injection from the presets, and steps the reference's phase by 0.35 of an output period three cycles later, so the loop tracks from a phase error of at least 100 ps. The fine loop takes 1 LSB a decision for its first 8 decisions and 1/8 LSB after that, and the LMS runs from the ninth decision on.

Python needs numpy, pytest and matplotlib (matplotlib only for the plots). The CI script installs them.

## Repository

| Folder | Holds |
|---|---|
| circuits/ | one block a file, hand-written SPICE subcircuits with size reasons |
| benches/ | block benches (plain ngspice decks), the loop script, its measurements and the behavioural blocks |
| rtl/ | synthesisable SystemVerilog, one module a file |
| model/ | the d_cosim wrapper around the logic |
| signoff/ | the sign-off configuration, the copy of the locked limits, the open items |
| doc/ | block interfaces, review table, design failures, attempts, plots |
| tests/ | unit tests of the measurements, the logic's own benches, cases and planted faults |
