# JORIM

JORIM is the clock generator of an SG13G2 system on chip: a fractional-N multiplying DLL that takes a 100 MHz reference to 2.0 to 3.0 GHz. A five-stage npn13G2 CML ring runs near the target, and once per reference period an injection multiplexer replaces one of its edges with a clean reference edge delayed by a DTC. A 1-bit sub-sampling TDC is used in both gain regions, so a modulo-2 accumulator bit s[k] flips the injected edge and the TDC's decision and the DTC only has to span half an output period.

```
           jorim_analog (circuits/jorim.sp)
 ref ─► DTC: coarse line ─► fine stage ─► converter ─┬─► edge pulser ─► cmos2cml ─► mux select
            ▲ k, f, s, trim                          ├─► pad ─► reverser (s) ─► cmos2cml ─► mux inject
            │                                        └─► pad ─► dummy TG ─► cmos2cml ─► TDC clock
 APB ─► jorim_logic ◄── tdc_q ◄── TDC (latch on the mux's recirculating inputs)
            │ band, fine ─► tail DAC ─► ring ─► outbuf ─► clk_out (100 fF)
            └◄── div_out ◄── 2/3 divider chain (modulus p from its own accumulator) ◄── ring tap
```

The analog part is one top cell, jorim_analog in circuits/jorim.sp, which joins the nine blocks of circuits/ with their estimated wires. Its ring with the DAC and every block that loads it is a second subcircuit, jorim_oscillator, which the band bench and the model's ring fit use on their own. The logic (rtl/) drives every code line at vdd. The blocks, their ports and levels are described in doc/blocks.md, the logic and its registers in rtl/README.md, the benches in doc/benches.md, and the review of the plan in doc/design_review.rst.

| Pin | Direction | Domain | Level | Function |
|---|---|---|---|---|
| ref | in | vdd | CMOS | 100 MHz reference |
| band[5:0], fine[9:0] | in | vdd | CMOS | oscillator band and the tail DAC's fine code |
| k[11:0], f[6:0] | in | vdd | CMOS | DTC coarse tap (one-hot) and fine code |
| s | in | vdd | CMOS | polarity of the injected edge |
| trim | in | vdd | CMOS | TDC clock trim |
| inj_en | in | vdd | CMOS | injection enable |
| p[3:0] | in | vdd | CMOS | divider modulus less 16 |
| tdc_q | out | vdd | CMOS | TDC decision |
| div_out | out | vdd | CMOS | divided ring clock |
| clk_out | out | vdd | CMOS | 2.0 to 3.0 GHz output, specified into 100 fF |
| vcc, vdd, vss | supply | | 2.5 V ±5 %, 1.2 V ±5 %, 0 V | HBT blocks, CMOS blocks, ground |

## Results

Every figure below comes from the schematic netlists of circuits/ with estimated wire loads, or from the model where the row says so. No block is drawn yet, so nothing is extracted. "CI d697f19" is the clean-clone run of .ci/run on that commit (`signoff run signoff/jorim.toml`, every bench at every corner and the three planted faults), which ended in SIGNOFF OPEN in 57.4 minutes with 523 tests passed. The history of the CI runs is in doc/benches.md. "sim" is `signoff sim signoff/jorim.toml BENCH --corner CORNER` at each corner on the circuits and the fit of this commit (schematic).

| Row | Limit | tt | slow | fast | Run | State |
|---|---|---|---|---|---|---|
| band_low | ≤ 2.0 GHz, two adjacent bands | 1.733 GHz | 1.449 GHz | 2.035 GHz | CI d697f19, band bench | pending: missed at fast |
| band_high | ≥ 3.0 GHz, two adjacent bands | 4.103 GHz | 3.142 GHz | 5.291 GHz | CI d697f19, band bench | met |
| divider_slow_cold | 0 wrong divider cycles, slow models at -40 °C | | 0 of 4 (ring at 2.071 and 3.008 GHz) | | `signoff sim signoff/jorim.toml divider --corner slow --at temp=-40`, divider bench | met |
| dtc_range | ≥ 300 ps, every one of 8 samples | 519.4 ps | 723.2 ps | 391.5 ps | CI d697f19, dtc bench, worst of 8 samples | met |
| dtc_step | ≤ 3 ps, every one of 8 samples | 5.59 ps | 8.67 ps | 4.17 ps | CI d697f19, dtc bench, worst of 8 samples against one law for both polarities | pending: missed, the reversed polarity's fine gain (DR27) |
| lock_tt | ≥ 32 cycles at tt | 38 | | | sim, loop bench, lock run on a reference 1 ps late (doc/failures.md) | met |
| lock | ≥ 32 cycles | 38 | 32 | 37 | sim, loop bench (at fast the model's settling run of the pair) | met |
| s_toggles | ≥ 8 | 36 | 30 | 35 | sim, loop bench; at fast the model's settling run of the pair | met |
| edge_offset | ≤ 4 ps | 61.75 ps | 41.32 ps | 38.65 ps | sim, loop bench; at fast the pair's short transistor run | pending: missed (DR26, DR27) |
| start_code_error_lsb | ≤ 8 LSB (design goal) | 2.08 | 5.84 | -0.25 | sim, loop bench (early_share 0.526 / 0.812 / 0.250) | met |
| power | ≤ 42 mW analog at tt | 39.4 mW | 31.6 mW | 49.0 mW | sim, loop bench | met |
| model_agreement | ≤ 20 % | not measured | not run | not run | sim at tt: the bank step moved the settled code by 1.67 LSB, under 2.5 times the limit cycle, so no comparison (120 % in CI d697f19) | pending: missed at tt |
| jitter | ≤ 6 ps rms at slow (stretch 4), estimate | | 2.03 ps | | sim, noise budget in the model bench | met (stretch met) |
| frac_spur | ≤ -35 dBc | -36.15 dBc | -35.08 dBc | -22.01 dBc | sim, model bench (model) | pending: missed at fast |
| ref_spur (stretch) | ≤ -40 dBc | -16.70 dBc | -15.63 dBc | -18.49 dBc | the same (model) | stretch, missed |
| lock_time | ≤ 50 µs | 10.32 µs | 10.32 µs | 10.32 µs | the same (model) | met |
| temp_ramp | 0 slips | 0 | 0 | 0 | the same (model) | met |
| logic_bench, logic_cases, logic_reset | 0 failures, ≥ 6 cases, 0 unknown outputs | 0 failures in 16 cases, 0 unknown outputs | | | CI d697f19, bench logic (the logic bench around the model in Verilator, the reset bench in Icarus) | met |
| route, setup_slack, hold_slack, logic_power | 0, ≥ 0 ns, ≥ 0 ns, ≤ 3 mW | not built | | | | pending |
| bringup, bringup_steps | 0 failures, ≥ 5 steps | not built | | | | pending |

The loop rows come from the loop bench, which fits the model at its corner, starts the transistor runs from the model's converged codes (band, fine, g, K, w and the band-step amount) and runs the whole transistor deck for 40 reference cycles from the first injection, with the logic co-simulated through d_cosim and Verilator. JORIM keeps these whole transistor runs, the stronger of the two tests that the specification allows, wherever one fits in 40 reference cycles and 45 minutes at its corner, which holds at tt and slow. At fast a reference cycle costs about 80 s of CPU, so the 40 cycles would take over an hour, and the pair of runs takes their place. The model's settling run, fitted at fast and started from the same codes and phase step as a lock run, gives locked_cycles, s_toggles and start_error_ps. A short transistor run of 14 reference cycles, started in lock from the model's codes, gives edge_offset and the other figures. It must hold the right count from its third cycle on and step the fine code the right way after every decision whose sampled lead is 3 ps or more, at least four times (count_ok, correction_right, correction_wrong). The comparison run for model_agreement runs at tt only. In the whole fast run of the CI run of 8a2b3c9 the divider counted 25 in 11 of the 20 divider cycles whose modulus was 24 (divider_ok = 0), while the ring held its count between injections (doc/failures.md, Divider). The pair's short run in CI d697f19, on the bridged code lines, counted every divider cycle right (divider_ok = 1).

The model rows come from the model bench, which fits the model at the corner (model/fit.py through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, with the ring's temperature law) and runs the model's rows (model/run.py). The fit takes the ring's temperature law at every corner (fit.temperature_law_fitted = 1 in the sim runs). The jitter is an estimate from simulated sensitivities and device noise at 2.45 GHz: ring 0.98, tail DAC bias 1.64, DTC 0.57, reference 0.37, fine dither 0.16 and TDC 0.003 ps (noise/README.md). The DTC rows come from 8 mismatch samples a corner of the dtc bench, which times the fine bits, three bow codes and both ends of every tap at both polarities and judges the step against one law for both polarities, as the logic keeps it.

A reference cycle of the whole deck costs 45 / 44 / 71 s of CPU at tt / slow / fast in CI d697f19, register writes included, with the code lines on bridges and the logic's output resistance. The loop bench's fit takes 12.8 / 17.6 / 19.2 min of CPU and 6.6 / 8.1 / 9.8 min of wall, and a dtc sample 2.5 to 4.8 min of ngspice analysis time under the run's load. The whole CI run took 57.4 minutes, set by the tt and slow loop benches (their fits, then 40 cycles), so the 60 minute aim is met, while the fit budget of 15 min of CPU and 6 min of wall, the 2 minutes a DTC sample and the 40 s a cycle at tt are not (doc/benches.md, Sign-off runs in CI).

doc/plots/lock_tt.png shows the fine code and the edge offset of a tt lock run against reference cycle, doc/plots/bands.png the tuning curves of the band bench, doc/plots/phase_noise_slow.png the phase noise by source and doc/plots/model_spur_tt.png the model's edge error and its spectrum at 24.01. doc/crossings.md has each block's shortest bench at the three crossings (`make crossings`, outside CI).

## Getting started

The machine needs the tools that the CI script checks for (ngspice 45, Verilator, Icarus Verilog, Yosys, the IHP SG13G2 kit under $PDK_ROOT) and `signoff`, the project's sign-off command. Only a run of `signoff run` whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the list of open items, signoff/pending. On a fresh machine these two commands build the co-simulated logic and run every test and the whole sign-off, as CI does:

```
make           # the co-simulated logic for the transistor loop
make test      # every test, then signoff run on each configuration in signoff/
```

Other targets:

```
make loop      # the typical transistor loop at FCW 24.515625 (FCW=... for another channel)
make bench BLOCK=ring CORNER=slow  # every deck in bench/ring/ at slow into build/bench/ring/, then the block's own script
make dtc       # the DTC bench at CORNER without mismatch, and its figures
make band      # all 64 bands at tt, slow and fast, then doc/plots/bands.png
make model     # the real-number model's rows on the typical parameter file
make logic-bench  # the reset bench and the logic bench around the model (rtl/README.md)
make dtc-spur     # the DTC's fine curve at tt in the model, fractional spur (the fault dtc_fine_bit_double's check)
make band-order   # bands 31 and 32 at tt (the fault band_msb_to_hold's check)
make crossings    # each block's shortest bench at the three crossings, then doc/crossings.md
```

`make loop` builds the co-simulated logic, fits the model at the corner, takes its converged codes as presets, runs the lock run and the comparison run on transistors with the logic co-simulated through d_cosim and Verilator, prints its figures and writes doc/plots/lock_tt.png. It runs LOOP_CYCLES of bench/loop/loop.py (40 reference cycles from the first injection), as the sign-off bench does, and CYCLES=200 gives a longer run, at about 4 to 6 s of CPU a simulated nanosecond. `make loop-behavioural` runs the same loop on behavioural blocks. Its figures start with beh_ and feed no row.

Python needs numpy, pytest, spicelib (its RawRead reads the raw files) and matplotlib (only for the plots). The CI script installs them.

## Repository

| Folder | Holds |
|---|---|
| circuits/ | one block a file, hand-written SPICE subcircuits with size reasons |
| bench/ | one folder a block with its plain ngspice decks and their scripts, the loop script and its measurements in bench/loop/, and the ngspice runner and corner header in bench/common/ |
| rtl/ | synthesisable SystemVerilog, one module a file |
| model/ | the d_cosim wrapper around the logic, the real-number model with its runner, measurements, fit and fitted parameter files (model/params/), the behavioural blocks, and the logic and reset testbench scripts |
| signoff/ | the sign-off configuration, the copy of the locked limits, the open items |
| doc/ | block interfaces, review table, design failures, attempts, plots |
| tests/ | unit tests of the measurements, the logic's own testbench suite, cases and planted faults |
