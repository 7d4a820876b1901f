# Benches

Every figure here is from the schematic netlists of circuits/ with estimated wire loads.

## Loop bench

The loop bench works in four steps at its corner. The ring's own bench (benches/ring_freq.sp) places band and fine, and two free runs of the whole deck correct the fine code for the real loads on the ring. Three runs of benches/dtc_delay.sp give the DTC's gain and fine-to-coarse ratio. Two injections into the held deck, the first timed onto one of the ring's own edges and the second (2N + a) half-periods later, show how far one locked reference period moves the ring's own edge, and the TDC clock's crossing in the same runs plus the aperture from benches/tdc_aperture.sp give the TDC's sampling instant. The fine preset goes where the recirculating edge meets that instant, and a third free run at the estimate places it exactly, since the DAC's low bits do not carry the code far. The loop run itself writes the registers on a 1 GHz reference, switches to 100 MHz, starts injection from the presets, and steps the reference's phase by 0.35 of an output period three cycles later, so the loop tracks from a phase error of at least 100 ps. The fine loop takes 1 LSB a decision for its first 8 decisions and 1/8 LSB after that, and the LMS runs from the ninth decision on. The edge offset is taken over the settled cycles only, which are the locked cycles after the acquisition gear and after the stepped reference edge.

## Band bench

The band bench (benches/band.sp) runs the ring and tail DAC with their loop neighbours (the idle inj and sel converters, the TDC, the divider and outbuf into 100 fF) and the estimated wires, at both fine ends of all 64 bands in one ngspice run, and benches/band.py reports the ends of the span around 2.5 GHz in which every frequency lies in two adjacent bands. The tt and slow tables came from `signoff sim`, which voided the tt run for the ngspice errors of five retried codes, so its figures come from benches/band.py run on that log by hand. At fast the first 8 bands came from an interrupted `signoff sim` and the rest from two hand runs of the same deck (benches/ngrun), since a whole fast run takes over an hour. Its frequencies are taken 2 to 6 periods after start-up and read up to 0.5 % low (doc/failures.md). doc/plots/bands.png shows the tuning curves (`make band-plot` redraws it after `make band`).

## DTC bench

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

## Crossings bench

`make crossings` runs benches/crossings.py, which runs each block's shortest bench once at each crossing of benches/corner.sh (slow_cold, fast_hot and high_hot), one ngspice run at a time through benches/ngrun, and rewrites the table of doc/crossings.md with each block's key figure, whether it works, and its CPU time. Its judges read the `name = value` lines of each log, and a run that stops, a failed measure that a figure rests on or a missing figure fails the block. The idle-device benches (benches/ring_idle_pair.sp and benches/tdc_idle_pair.sp) run only where the block's own headroom bench finds an npn13G2 under 0.3 V, and they give the current of each device while it is under 0.3 V and its gain ic/ib there against its gain above 0.45 V at the same current. With `--blocks` the script runs some blocks only and keeps the other rows of the table. The whole run took 33.3 minutes of CPU, so it stays out of the sign-off run.

## Model parameters

The real-number model takes one parameter file a corner. benches/model_fit.py measures it from block benches on transistors and writes it, one `name value ...` line a parameter, with a first line that names the corner and the commit of circuits/ it came from. tests/cases/model_fit_tt.txt and model_fit_slow.txt are its files for tt and slow. The fast file is still open (see below), and its test in tests/test_fitmeas.py is a listed miss. It runs by hand with the header of benches/corner.sh, or as a signoff command bench, where it takes $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_TEMP and $SIGNOFF_DIR:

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
