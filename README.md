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

Every figure below is from the schematic netlists of circuits/ with estimated wire loads, or from the model where the row says so. No block is drawn yet, so nothing is extracted. The run that made each figure is named in its row. "CI 6f92b25" is a run of .ci/run on a clean clone of that commit, and "CI b66f144" one of that commit, which carried the dtc bench and a 16-decision acquisition gear.

| Row | Limit | tt | slow | fast | Run | State |
|---|---|---|---|---|---|---|
| band_low | ≤ 2.0 GHz, two adjacent bands | 1.733 GHz | 1.449 GHz | 2.035 GHz | CI 6f92b25, band bench | pending: missed at fast |
| band_high | ≥ 3.0 GHz, two adjacent bands | 4.103 GHz | 3.142 GHz | 5.291 GHz | CI 6f92b25, band bench | met |
| dtc_range | ≥ 300 ps, every one of 8 samples | 519.4 ps | 731.7 ps | 395.4 ps | tt: signoff sim of the dtc bench, 8 samples; slow and fast: the previous dtc bench by hand, sample 4 | met at tt; slow and fast wait for the CI run |
| dtc_step | ≤ 3 ps, every one of 8 samples | 5.59 ps | 7.44 ps without mismatch | | tt: signoff sim of the dtc bench, 8 samples; slow: the same bench by hand without mismatch | pending: missed, since the reversed polarity's fine LSB is 14 % below the true one's and the logic keeps one LSB and one K |
| lock_tt | ≥ 32 cycles at tt | 35 cycles | | | CI 6f92b25, loop bench | met |
| lock | ≥ 32 cycles | 35 | 31 | 38 | CI 6f92b25; fast from CI b66f144 | pending: missed at slow, no figure at fast in CI 6f92b25 |
| s_toggles | ≥ 8 | 33 | 29 | 36 | CI 6f92b25; fast from CI b66f144 | pending: no figure at fast in CI 6f92b25, where the run stopped on the self-heating NaN at 357.7 ns |
| edge_offset | ≤ 4 ps | 52.0 ps | 31.3 ps | 44.6 ps | CI 6f92b25; fast from CI b66f144 | pending: missed |
| sampling_offset_ps | within 2 ps (TDC row) | 24.1 ps | 32.5 ps | 12.7 ps | loop runs and CI b66f144 | missed, see DR14 |
| start_code_error_lsb | ≤ 8 LSB | 6.08 | 6.38 | 1.7 | CI 6f92b25; fast from CI b66f144 | met |
| power | ≤ 42 mW analog at tt | 38.6 mW | 31.3 mW | | loop runs | met |
| model_agreement | ≤ 20 % | not built | | | | pending |
| jitter | ≤ 6 ps rms at slow (stretch 4), estimate | | 2.03 ps | | CI 6f92b25, noise budget in the model bench | pending: the model bench's fit stopped |
| frac_spur | ≤ -35 dBc | -39.9 dBc | -34.2 dBc | -23.5 dBc | model/run.py on each corner's fitted file (model) | pending: missed at slow and fast |
| ref_spur (stretch) | ≤ -40 dBc | -17.6 dBc | -15.5 dBc | -18.6 dBc | the same (model) | stretch, missed |
| lock_time | ≤ 50 µs | 10.32 µs | 10.32 µs | 10.32 µs | the same (model) | pending: the model bench's fit stopped |
| temp_ramp | 0 slips | 0 | 0 | 0 | the same (model) | pending: the model bench's fit stopped |
| logic_bench, logic_cases, logic_reset | 0 failures, ≥ 6 cases, 0 unknown outputs | 0 in 16 cases, 0 bits | | | signoff sim, bench logic (the logic bench around the model in Verilator, the reset bench in Icarus) | met |
| route, setup_slack, hold_slack, logic_power | 0, ≥ 0 ns, ≥ 0 ns, ≤ 3 mW | not built | | | | pending |
| bringup, bringup_steps | 0 failures, ≥ 5 steps | not built | | | | pending |

The model figures come from model/run.py on the parameter files that model/fit.py fitted at each corner (model/params/tt.txt, slow.txt and fast.txt). The model bench, which fits the model again at each corner, is out of the sign-off run again: in the clean-clone CI run of 6f92b25 its fit stopped at tt and slow on its own check that the ring law meets the codes about the locked one within 2 LSB (3.49 and 2.97 LSB). At slow the TDC samples the two polarities 2.9 ps apart, and at fast a cold start near an integer leaves the LMS's DTC gain 21 to 24 % low (doc/failures.md, Model). The jitter is an estimate from simulated sensitivities and device noise at 2.45 GHz: ring 0.98, tail DAC bias 1.64, DTC 0.55, reference 0.37, fine dither 0.16 and TDC 0.003 ps (noise/README.md). The DTC figures are from the coarse cells with four times the width of their timed devices. At tt they come from the dtc bench that times both polarities against one law, and at slow and fast from the previous bench, which timed s = 0 alone. The 8 samples of CI b66f144, with the cells as first drawn, met dtc_range at every corner (worst 477.7 / 670.6 / 350.8 ps) and missed dtc_step (4.63 / 6.13 / 3.57 ps).

In the CI run of 6f92b25 the tt loop started 6 LSB above the code it settled on (281), which it held from cycle 22 on with decisions mixed, and the count held through the reference's phase step. Over the settled cycles the recirculating edge sat 52.0 ps from the injected edge, around the TDC's sampling instant 24.0 ps after it. At slow the fine code walked down from 201 to 193 at 1/8 LSB a decision to the end of the run, every decision early, so its 31 locked cycles show the count held and not a settled code, and its start code error of 6.38 LSB is taken against a code still moving. The loop near the ends of the range is described in doc/benches.md.

The whole deck costs about 4.3 s of CPU a simulated nanosecond on an idle machine and up to 6 s with other runs beside it, so the loop bench takes about an hour a corner, fits included, and 90 minutes at fast. The model bench's fit takes about 50 to 70 min of CPU a corner with one ngspice run at a time. The band bench's sign-off run takes the lowest and highest four bands only (about 6 min of CPU a corner). The dtc bench takes 3.7 to 4.6 min of CPU a sample at tt (24 samples over the three corners), and the command of the DTC's planted fault, `make dtc-spur`, about 1.5 min. Both are in the sign-off run.

doc/plots/lock_tt.png shows the fine code and the edge offset of the tt run against reference cycle, doc/plots/bands.png the tuning curves of the band bench, doc/plots/phase_noise_slow.png the phase noise by source and doc/plots/model_spur_tt.png the model's edge error and its spectrum at 24.01. doc/crossings.md has each block's shortest bench at the three crossings (`make crossings`, outside CI).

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
