# Noise budget

JORIM's integrated jitter from 30 kHz to 30 MHz at 2.45 GHz is estimated here from simulated sensitivities and device noise. ngspice has no periodic noise analysis and its devices are silent in transient, so no figure below is a simulated jitter: each is an estimate, and the script says so in its output. The specification's limit is 6 ps rms at the slow corner (stretch 4 ps).

```
python3 noise/budget.py --corner slow --run build/noise/slow
```

By hand the corner header comes from bench/common/corner.sh and the blocks from circuits/, as bench/common/ngrun does. Inside a signoff command bench the script reads SIGNOFF_CORNER, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR instead, as bench/loop/loop.py does. It prints `model.jitter_ps` and one `noise.NAME_ps` share for each source, and writes the phase-noise plot into the run folder (`--plot` names another file). It exits non-zero when any simulation or measurement fails.

The ring's band and fine code near 2.45 GHz are known for slow (32, 379) and typical (14, 384), from the loop bench's free-running fits; any other corner needs `--band` and `--fine`, and the script stops if the ring runs more than 1 % from 2.45 GHz. The kick transient takes one core and every other run shares the second, so no more than two ngspice runs are ever active.

## Results

Figures from the schematic at the slow corner (ss, wcs, 1.14/2.375 V, 125 °C), run by hand as above with the ring at 2.4523 GHz (band 32, fine 379). All of them are estimates from simulated sensitivities and device noise, integrated from 30 kHz to 30 MHz.

| Source | Jitter (ps rms) | Architecture budget (ps) |
|---|---|---|
| ring devices, through the ISF | 0.98 | 0.7 |
| tail DAC bias | 1.64 | 0.5 |
| DTC, pads and converter | 0.55 | 0.6 |
| reference | 0.37 | 0.4 |
| TDC decisions | 0.003 | |
| fine-loop dither | 0.16 | 1.0 |
| total (RSS), `model.jitter_ps` | 2.02 | 1.9 |

The estimate meets the specification's 6 ps and its 4 ps stretch. The tail DAC's bias noise is the largest share, over three times its allowance. Most of it is the band reference's diode (xmbd, 46 % of the amplifier-tail noise at 1 MHz) and the VBE/R mirror (xmr10, 17 %), whose noise every band unit copies. The free-running ring would show -79 dBc/Hz at 1 MHz from the DAC alone and -85 dBc/Hz from its own devices. Filtering the band and fine bias lines would cut the bias share.

The same script at typical (1.2/2.5 V, 27 °C, schematic, ring at 2.4506 GHz in band 14, fine 384) gives 3.11 ps: ring 1.59, bias 2.61, DTC 0.33, reference 0.37, TDC 0.002 and fine dither 0.26 ps, with an ISF of 1776 fs/fC rms. The ring reaches 2.45 GHz in a lower band there, with less current in each stage, so at this frequency typical rather than slow is the worse corner for jitter. It still meets the 4 ps stretch.

The other figures of the slow run:

| Figure | Value |
|---|---|
| fine LSB near 2.45 GHz | 78.2 kHz |
| ISF rms and mean (s2, differential kick) | 1408 and -48 fs/fC |
| residual of the phase-step fit | 78 fs |
| ring frequency slope, amplifier tails and holds (sum of four stages) | +0.44 and -0.77 MHz/µA |
| ring's own drift over one reference period, with bias | 4.2 ps rms |
| DTC, pads and converter, each injected edge | 0.74 ps rms |
| TDC input noise as a time | 0.07 ps rms |
| wall time, two cores on a shared machine (three runs) | 2 min 56 s to 4 min 20 s |

doc/plots/phase_noise_slow.png shows L(f) of each source against offset frequency, with the total.

## How each source is found

**Ring.** The ring runs free at band 32 and fine 379 as jorim_oscillator of the top cell (circuits/jorim.sp), which holds its tail DAC and every block that loads it (the mux's converters, the TDC, the divider, outbuf and the estimated wires), into the loop deck's 100 fF output load. The DTC and pulser are left out, since with the reference held they are static and reach the ring only through the converters. One transient at 200 steps a cycle puts 24 kicks of 1 fC each into s2_p and out of s2_n, a golden-ratio number of periods apart, so they land all over the cycle. One least-squares fit over every crossing of the five stage outputs gives each kick's phase step, and the step per charge is the timing ISF h(x) in fs/fC (Γ = -2π f0 qmax h).

The noise sources come from .noise at ten instants of one cycle. Every ring output is held by a voltage source at its value in a free run, and so is every self-heating node, whose time constant is far longer than a cycle. The differential current that s2's two sources take, (i_p - i_n)/2, is the short-circuit noise current that the kicks stand for, and ngspice gives each device's share of it. For each device we multiply its noise amplitude at the ten instants by h(x). The mean of that product (Γdc) carries the noise at the offset frequency, flicker included, and its harmonics (together Γrms for a white source) carry the noise near n·f0, as in Hajimiri and Lee, "A general theory of phase noise in electrical oscillators" (IEEE JSSC, 1998). The other four stages are taken as copies of s2 shifted by their delay, so the five stages add as five uncorrelated copies. The divider and outbuf are left out of the noise runs, since they reach the held nodes only through the tap followers and they slowed every operating point, so these decks are built from the blocks and not from the top cell. KLU is never turned on for .noise, and the script checks that the log names the Sparse solver.

**Tail DAC bias.** The DAC alone, its outputs held at the ring's mean tail voltages, gives the noise of the current that the fine code steers (tail minus hold, summed over the four delay stages). Two operating points 64 codes apart give the current of one fine LSB, and two free runs of the ring deck at the same codes give the frequency of one LSB, so the DAC's noise becomes a fine-code noise and then a frequency noise. Its Γdc share is taken only here, because the held-node runs lose the sign of a tail current that switches sides.

**DTC, pads and converter.** This is a simple estimate. bench/dtc/dtc_delay.sp gives the delay from ref to inj at tap 3 (about half an output period plus the pedestal at 2.45 GHz), and that delay is spread over the path's CMOS transitions (two a coarse cell, six more in the converter, pad, reverser and cmos2cml). Each transition gets the thermal jitter of a CMOS gate, σ² = (16/3) kT t_d² / (C V V_char), with C = 5 fF and V_char = 0.3 V. Flicker in the DTC is not included. The pulser only opens the select window and sets no edge, so it adds nothing.

**TDC.** The TDC latch is held tracking at the moment rec crosses, with both rec nodes at their common level. Its output noise integrated over the sweep, divided by its low-frequency gain, is its input-referred noise, and the slope of rec at its crossing turns that into a time. That noise only matters through the decisions of the fine loop.

**Fine loop.** A time-step run of the bang-bang loop (1/8 LSB a decision, integer code to the DAC two periods later, 65536 periods, eight fractional code targets, fixed seeds) gives the ramp that the code error puts on the edges within each period. Each decision also sees the ring's own drift over one period and the DTC error of both injected edges, taken as white. The run without the TDC's noise is the fine loop's dither share, and the extra power with it is the TDC's share.

**Reference.** A 100 MHz crystal with a -150 dBc/Hz floor and a 30 dB a decade rise below 10 kHz (-120 dBc/Hz at 1 kHz), a plausible close-in slope for a crystal oscillator. Its timing error, like the DTC's, reaches the output unchanged, which is N² in phase.

## Shaping by injection

The ring's phase restarts at every injection, so its free-running noise reaches the output as a random walk restarted every reference period. Its time-averaged spectrum is the free-running one times 2(1 - sinc(2f/f_ref)), which is (4/3)π²(f/f_ref)² at low offsets. An injected edge's error (reference and DTC) is held for the whole period, so it gets sinc²(f/f_ref). The fine loop's further suppression of the ring's slow noise is not counted.

## Limits

The stages other than s2 are taken as copies of s2, and the noise a device puts on other stages is added as uncorrelated. The held-node runs leave the divider and outbuf out. A kick or noise current that pushes both sides of a stage the same way is left out, since only the differential ISF is measured. The bias term counts the four delay stages' tail and hold currents, not the mux's select tail. The DTC estimate is a hand formula on a simulated delay, without flicker. The decision noise of the fine loop is taken as white. The DTC's quantization is zero at 2.45 GHz (FCW 24.5, whose residue stays 0) and on fractional channels appears as spurs, which the model's spur row covers.
