# Design failures

Each entry is a failure met while building JORIM, with its cause and the fix that was taken. Figures come from schematic ngspice runs of the bench named, unless the entry says otherwise.

## Ring and tail DAC

- **A plain CML ring ran at 16 GHz.** An npn13G2 stage delays only a few ps. We added a 33 fF MIM capacitor across each stage output.
- **The reference could settle in a low-current state.** With the VBE/R resistor across the delta-VBE diode, the start-up could not leave it (nb stuck at 0.2 to 0.3 V). VBE/R moved to its own diode-and-follower branch, and a long HV PMOS leak starts the core.
- **A VBE/R follower sat at 0.24 V VCE.** Its HV PMOS diode needed 1.56 V. We widened that PMOS four times.
- **HV NMOS cascodes gated at vdd put the DAC sums at 0.05 V**, with the cells in triode. npn13G2 cascodes with their bases at vdd replaced them.
- **The operating point went NaN once the ring was attached** (trouble with the DAC's first npn) at some codes and at slow. Newton diverged through the HBT self-heating model of the microampere bias devices. Self-heating is off (`selft=0`) on those bias devices only.
- **The select pair sat at 0.307 V VCE at -40 °C and 2.375 V.** The sel level shift went from 0.16·vcc to 0.19·vcc, giving 0.37 V.
- **The reference drifted 9.2 % at fast.** The LV mirror units ran deep in subthreshold. Narrow, long units and a rebalanced VBE/R share brought the drift to 3.8 % (bench/tail_dac/ring_dac_ref.sp).
- **Open: band step 1.86 % near 2.45 GHz** against about 1.4 % planned, since frequency is concave in a linear binary DAC code. **The idle inj pair of the mux dropped to 0.20 V VCE at 125 °C** (bench/ring/ring_headroom.sp), below the 0.3 V floor. It now sits at 0.33 V at slow and 0.29 V at high_hot, where it carries the 107 µA of its emitter bleed, 11 % of tail4. One npn13G2 at that VCE and current keeps 99 % of its gain at 0.8 V, with its base-collector junction at 0.39 V (bench/ring/ring_idle_pair.sp and bench/common/npn_gain_vce.sp, schematic), so that junction takes no real base current and the pair does no harm.
- **The ring took 12 to 14 ns to settle after an 8 LSB fine step at typical** (bench/ring/fine_step.sp, schematic), against one reference period. Every fine switch that changes puts its gate charge on the sums, and the charge of one 0.5 µm switch is worth tens of fine LSB held for a reference period. The fold's 20 µm by 1 µm PMOS cleared it with a time constant near 3 ns. A code change first moved the period by up to 21 times its final change, in a direction set by the number of bits that flipped rather than by the step (a step down first sped the ring up), and left the ring's phase 14 to 36 ps away at typical. Self-heating played no real part: with it off in every ring and DAC device the kick was 12 % smaller. The fine switches are now 0.15 µm wide and the fold PMOS 10 µm by 0.5 µm. The ring then settles within 10 % in 4.4 to 6.8 ns at typical, 4.5 to 5.7 ns at slow (the carry below apart) and 3.0 to 7.0 ns at fast, and an 8 LSB step without a carry leaves 2 to 5 ps of phase kick. Fine span (2.85, 2.86 and 2.99 band steps), mean fine LSB (132, 81 and 217 kHz at typical, slow and fast), reference drift (0.44, 0.34 and 4.1 %) and the DAC's device voltages at the corners and crossings (VCE 0.38 to 1.29 V, LV MOS at most 1.26 V) are within budget.
- **Open: the DAC fix is backed out again.** With the 0.15 µm fine switches and the 10 µm by 0.5 µm fold, the whole loop deck found no operating point at tt ("timestep too small" on the mux's recirculating pair at the first time point, after gmin and source stepping failed), although the held free runs of the deck converged at every corner. The figures above come from bench/ring/fine_step.sp with the fix in place; circuits/tail_dac.sp is back to the 0.5 µm switches and the 20 µm by 1 µm fold until the loop deck's operating point is found with it.
- **Open: a step across the 511 to 512 carry at slow takes 14 ns** (504 to 512 at band 32, bench/ring/fine_step.sp). Seven bits flip, the ring first slows by 70 times the final change, and the fold clears it with about 2 ns at 125 °C, while the fine mirror's gate keeps a 40 µV offset that decays over microseconds. Wider fine switches shorten it only to 12.9 ns (0.3 µm) and 10.5 ns (0.5 µm), so the fold must get faster at slow. The carry also kicks the phase by 45 ps at slow and 25 ps at fast.
- **An 8 LSB step was lost in the simulator's rounding.** It moves the period by about 0.18 ps. A measured time comes back with six digits (10 fs at 20 ns), 50 steps a cycle put 8 % on the final change, and with reltol=1e-5 the change came out as +5 fs against -178 fs. The bench times each crossing of the stepped ring against a held twin on the same time grid, at 200 steps a cycle and the default tolerances. Its typical figure agrees within 2 % with the slope of two bench/ring/ring_freq.sp runs 512 LSB apart.
- **The fine-step bench found no operating point at fast** at band 5 and every fine code tried between 364 and 512 except 504 ("trouble with xq1"). The old DAC failed at 376 and 512 as well. Both copies start at fine_start and take fine_from at 1 ns, and the fast runs start at 504.
- **The band bench found no operating point without rshunt** (gmin and source stepping failed, with a NaN in the HBT self-heating limiter), as in the loop deck, and with it the default path took about 1300 Newton iterations, 6 s of CPU a code. The bench uses the loop deck's rshunt=1e8 and gmin stepping alone in steps of 100 (about 900 iterations). Steps of 1000 took about 600 but left the first time point on a NaN in the DAC's xq1 ("timestep too small") at band 11, fine 0 and band 15, fine 1023 at tt, and steps of 100 do the same at band 6, fine 0. Other gmin steps failed again there, while the same run with rshunt 10 % off converges (2.0028 GHz, against 2.0029 GHz from a steps-of-1000 run), so the bench tries a failed code twice more with rshunt at 90 and 110 MΩ and prints the number of tries. Open: signoff voids any run that prints an ngspice error, and the tt run needed a retry at five codes (band 6, 27, 30 and 55 at fine 0, band 55 at fine 1023), all of which then converged, so `signoff sim` gave no tt figure. The bench needs an operating-point path that never fails, such as a nodeset for the DAC's core at each corner. The sign-off run now takes only bands 0 to 3 and 60 to 63, where no retry was needed at any corner, but `make band` at tt still retried at five codes with the bottom-band cells of doc/attempts/band_low.md in the DAC (band 20, 49 and 52 at fine 1023, band 24 and 27 at fine 0).
- **The ring speeds up for several nanoseconds after start-up.** The hold tails' bias line (vbb in the DAC) falls by 20 mV once the ring swings, with a time constant near 2 ns, and at band 63, fine 1023 the period fell from 242.0 ps in the first nanosecond to 240.5 ps after 10 ns (a 14 ns run of the band bench's circuit at tt, schematic). A settled measurement would cost about 8 ns a code. The band bench times periods 2 to 6 after its kick instead, so its frequencies read low by up to about 0.5 % (4.137 GHz at that code against 4.159 GHz), and it prints the change between its two windows (band.settle_pct: 0.35 % at tt, 0.23 % at slow). The bias is nearly the same for neighbouring codes, so it hardly moves the double coverage.
- **The band bench's frequencies move by about 0.5 % with the time step.** Band 8, fine 0 at fast gave 2.5769 GHz at 51 steps a cycle and 2.5627 GHz at 117 (band bench, schematic, the second from a run that started at band 8 with a finer ceiling). Fifty steps a cycle is the project's rule for frequency, so the figures stand, but a row within 0.5 % of its limit should be rerun with a finer step.
- **The band bench costs 38 min of CPU at tt and 36 min at slow** (`signoff sim`), against the 10 minutes planned. The loaded ring with its neighbours (about 550 devices) costs 6 to 7 ms a Newton iteration, each code needs about 900 iterations for its operating point, and each cycle 50 steps of about four iterations, so a code costs 15 to 20 s even with only six cycles simulated. The fast corner takes about twice as long.
- **Open: band_low is missed at fast.** Band 0 starts at 1.939 GHz and band 1 at 2.035 GHz (band bench, fast, schematic), so only one band reaches 2.0 GHz. Two cells of 384 fine units on the hold sum at bands 0 to 3, driven from kit gates on the band code, brought band 1 down to 1.943 GHz, but with them the loop's ring bench (bench/ring/ring_freq.sp) found no operating point at band 31 at tt, so they were taken out again (doc/attempts/band_low.md).
- **The band bench cost 37 to 72 min of CPU a corner and printed ngspice errors at tt.** Each code took about 830 Newton iterations for its operating point at tt and slow, and about 3700 at fast, where gmin stepping failed on a NaN in the HBT self-heating limiter before source stepping took over. Its transient took about 1600 iterations for about 390 time points, and there were 128 codes. The sign-off run now takes both fine ends of bands 0 to 3 and 60 to 63 only, with a short pilot run at band 59 to set the step ceiling of band 60, and at -40 °C the operating point goes straight to source stepping (about 500 iterations). Source stepping alone failed at tt (a NaN, then "timestep too small" at band 0, fine 0), so tt and slow keep gmin stepping. `make band` still runs all 64 bands for the plot and the continuity of the double coverage.
- **rshunt loads the internal gate node of every device instance.** With rshunt=1e8 each added instance on the band diode took about 4 nA of its 4.5 µA (a unit diode with and without one extra cell differed by 0.11 mV at slow, and by 27 nV without rshunt), which moved band 32, fine 334 by 10 fine LSB at slow although its sums did not change. On the fine diode, near 0.09 V, the same artifact is about 1 nA. The artifact is in every simulated mirror of the DAC (about 35 nA on the band diode's nine instances), so its currents read a little low wherever rshunt is set.
- **The loaded ring's frequency creeps for about 25 ns after start-up.** At band 14 and fine 365 it ran at 2450.38 MHz over 6 to 12 ns and at 2450.87 MHz over 20 to 30 ns, and a 40 ns run at fine 384 rose from 2450.3 MHz at 2 to 5 ns to 2451.9 MHz from 25 ns on (bench/ring/ring_loaded.sp, tt, schematic). That is 1.6 MHz, about 12 fine LSB, and the whole deck's free runs, which the loop bench times over 4 to 9 ns, read the same way (2449.95 MHz over 4 to 9 ns against 2450.76 over 13 to 18 ns at band 14, fine 365). The model fit times every code over 6 to 12 ns and scales its law by the settled share of one 30 ns run at the operating codes. Open: the loop bench's own presets still come from the early window.
- **The DAC's operating point with the ring loaded failed at band 26, fine 512** ("trouble with xdac.xq1" at the initial time point, bench/ring/ring_loaded.sp at tt). The model fit takes the nearest of fine ± 3 and ± 7 that converges (515 there).
- **At the fast process the DAC lost its operating point once the temperature was raised.** The loaded ring at band 5 (ff, 1.26 / 2.625 V) found no operating point at fine 421 at 27 and 125 °C and at fine 424 at 125 °C, and at fine 424 and 27 °C the run stopped with "timestep too small" at 1.06 ns on xdac.xqca (bench/ring/ring_loaded.sp, run by model/fit.py). The fine-step bench failed at the same code from its own start and from 504. In each case Newton from the DAC's nodesets, which hold typical values, handed the HBT self-heating model a NaN temperature ("The temperature limiting function received NaN"), and gmin and source stepping failed after it. The fit now tries a failed code again without the nodesets and with gmin stepping alone in steps of 100 (`.option noopiter gminfactor=100`) before it takes a neighbouring code. That path converged at fine 421 at 27 and 125 °C and in the fine-step bench. At 27 °C it gave the same frequency as the bench's own path with only the nodesets left out, and as the gmin path with them kept (2453.373 MHz, all three within 1 kHz), while both of those failed at 125 °C.
- **At fast and 27 °C the loaded ring's transient collapsed every 10 ns or so** once its operating point was found ("timestep too small" on xdac.xqca or xdac.xqda at 1.1, 2.7, 5.9, 9.2 and 19 ns over fine 414 to 428, in the 30 ns runs of the temperature law). The DAC's nodes showed nothing out of the ordinary up to the failure, and the step had sat at its ceiling of 8.158 ps, so we take it for the self-heating NaN again. A 1 % smaller ceiling only moved the failure (to 12.5 ns), so the fit ran out of codes. Half the ceiling ran through 30 ns, but read 2444.9 MHz where the full ceiling read 2453.7 MHz over the same 6 to 12 ns, 0.36 % lower, so one run cannot simply be repeated on a finer grid. When a long run collapses, the fit now runs all three temperatures again at half the ceiling, which keeps the temperature law on one grid (bench/ring/ring_loaded.sp through model/fit.py at fast, schematic).
- **Open: the reference drifts 5.26 % at fast_hot** (ff MOS, wcs passives and HBTs, 1.14 / 2.375 V), against the 5 % budget: tail4 runs at 0.774, 0.772 and 0.812 mA at -40, 27 and 125 °C (bench/tail_dac/ring_dac_ref.sp, make crossings). The rise above 27 °C comes with the high-resistance passives, while the slow and cold and the high and hot crossings drift 0.29 and 1.08 %. The VBE/R and PTAT shares need balancing again at wcs passives, at fast MOS.

## DTC

- **Two gates a coarse step were too slow** (60 ps at tt, 95 ps at slow, so 1.5 ps fine steps at slow). The line became one inverting pseudo-differential NAND/NOR cell a step, with the rails swapped every cell and weak keepers.
- **The rails were skewed by 36 ps at tap 0**, because the complement of ref went through one extra inverter. A pass gate now stands in for that inverter.
- **Fine code 63 came out slower than 64.** PMOS capacitors switched from the code bits put the bit buffers in series with the capacitors. An NMOS-switched capacitor bank replaced them.
- **Delay depended on earlier cycles** (first edge 12 ps off, 20 ps jumps): with the switch under the capacitor, the bottom plate was pushed below ground and the off switch conducted. The switch moved to the top plate, and the fine node's edge is now rising.
- **The smallest MIM gave a 2 ps fine step.** The unit capacitor is an NMOS gate.
- **The top fine bit was 4 to 5 ps heavy**, because the switch gates couple to the fine node and the code driver's impedance set each bit's weight. Each unit switch now has its own unit driver.
- **The trim was 28 ps** with a 2.6 µm MIM and the off trim capacitor made tdc_clk 7 ps late. A 1.5 µm MIM gives 9.7 ps, and a matching dummy on inj brings the mismatch to 1.7 ps.
- **The slow sweep lost an edge** with a 2.6 ns period, because the line merged two pulses. The sweep period is 3.6 ns.
- **A failed `.meas` kept its old value** and printed stale delays. Each measure is reset before it runs.
- **One 4.84 ps fine step at slow** right after a jump from tap 11 to tap 6 (in a sweep deck since removed, a point the dtc bench bench/dtc/dtc.sp now covers), against the 1.0 ps budget. The old line restored through narrow series devices and had not settled 1.75 ns after a tap-11 edge, so the next edge started early. The reworked line rests every cell in parallel while ref is low; the largest step at slow is now 0.96 ps.
- **374 MOS instances made the DTC the largest CPU cost of the loop deck.** The coarse line became twelve 7-MOS cells with one shared footer on ref, and each fine bit one varactor and one driver sized by its weight: 138 instances.
- **A footer in each coarse cell moved the first edge after a tap change** by -1.0 to -1.4 ps at tt, since each footer node floated at a level set by the previous edge. One shared footer brought it to 0.00 ps.
- **The tap 0 to 1 step was 16 ps** instead of about 55 ps, with the injection stack narrower than the pass device. Both are now of equal width.
- **The last cell, a plain NAND, stepped 35.7 ps** against 38 ps. It is a full cell with its input held low.
- **The pulser opened only 15 to 20 ps before the injected edge at fast** (DR3). ref_dtc is now the converter's own output, one pad stage ahead of inj, which gives 50.8 ps at fast (bench/edge_pulser/pulser_window.sp). Wider pads cut the lead to 23 ps, so they stay narrow.
- **The select window closed 2 ps before the injected edge at slow with s = 1** (the loop bench's injection into the held deck: window 6.277 to 6.422 ns, injected edge at 6.425 ns), because the injected edge also passes the pads and the reverser. Two more small inverters in the pulser's width delay keep it open 67 to 125 ps past the injected edge with s = 0, while it still closes 42 ps before the ring's next edge at 3.0 GHz and slow (bench/edge_pulser/pulser_window.sp: lead 77 / 111 / 51 ps, open after the injected edge 88 / 125 / 67 ps at tt / slow / fast).
- **The DTC bench first timed every edge 61 ps late, with fine steps scattered from -3.2 to +3.8 ps** (bench/dtc/dtc.sp at tt, first ten fine codes at tap 6, schematic). The time step was capped at 50 ps, 200 steps a reference period, and the default truncation tolerance hardly shortened it across the line's edges. A 5 ps cap gave steady 0.69 to 0.70 ps steps but cost 2000 points a period. The bench keeps the 50 ps cap with trtol=0.2, which times the first edge 0.7 ps later than the 5 ps run.
- **The DTC bench gave delays in whole picoseconds late in its run**, and a first typical pair of mismatch samples showed 2.1 ps boundary errors built from that rounding. A measured time keeps six digits, which is 1 ps at 1.6 µs. Each delay is now measured as one trig-targ interval from the nominal launch time, which keeps 1 fs.
- **Coarse-step mismatch broke the 3 ps step at every corner.** Under mismatch the coarse steps of one sample differed by up to 6.6 ps at tt and 9.5 ps at slow, and the one fitted K left 4.63, 6.13 and 3.57 ps at the tap 0 to 1 threshold of sample 4 at tt, slow and fast (bench/dtc/dtc.sp, samples 1 to 8, schematic). The timed devices of the coarse cells are now four times as wide, and sample 4 gives 1.20, 1.97 and 0.98 ps (doc/attempts/dtc_step.md). Open: sample 2 at slow still gives 3.25 ps at the tap 0 to 1 threshold, which the wider cells left 1.7 ps longer than the others at tt even without mismatch.
- **Open: the reversed polarity has a smaller gain.** With s = 1 the injected edge comes 20.7 ps later than with s = 0 at tap 0 and fine 0, but only 9.9 ps later at tap 11 and fine 127 (tt, sample 1; 31.9 and 17.6 ps at slow). The offset w is one number for every code, so up to half that change would reach the edge offset.
- **The DTC's delays depended on the time step.** Against a 2 ps step, taps 0 to 5 at tt came out 0.7 % long with an 8 ps step and 5 % long with 20 ps (bench/dtc/dtc_codes.sp). Straight-line crossings between time points also left a sawtooth of about 0.1 ps on the fine steps, repeating every 12 codes as the edge moved across the 8 ps grid. The code sweep runs at 8 ps, since 2 ps would take about 30 minutes of CPU, and times each crossing from a cubic through four points, which leaves about 0.02 ps.
- **The first fine code after a tap-11 edge came 0.2 ps late**, so the step from fine 0 to 1 read 0.55 ps against 0.71 ps for the next. The code sweep settles one more edge at tap 0 before the fine codes.
- **The DTC bench cost 9 to 13 minutes of CPU a sample**, so its 24 samples did not fit the CI run. The 50 ps step cap spent about 200 of a period's 480 time points while the circuit rested, and 13 of the 169 edges timed middle codes that no figure needs. The cap went up, since trtol=0.2 already keeps every edge at 3 to 10 ps steps, and the fit takes each tap's middle from its ends. A sample now costs 450 to 550 s of CPU beside other runs, which is still above the 3 minutes we aimed at. The rising edge, the falling edge that rests the line and the code change need about 250 points a period at this trtol, and a looser trtol times tap 11 late by several ps.
- **A 1 ns step cap stopped the DTC bench at fast** (sample 4, wider coarse cells) with "timestep too small" at a reference edge, 1450.3 ns into the run, on a node of the reference buffer. ngspice's smallest step is 1e-11 of the cap, so the 1 ns cap gave up twenty times sooner than the old 50 ps one. The cap is 0.2 ns, and the same run went through.
- **bench/dtc/dtc_delay.sp found no operating point at slow and cold** (ss MOS, bcs passives and HBTs, 1.14 / 2.375 V, -40 °C). The HBT self-heating model of a cmos2cml load got a NaN temperature, and gmin stepping, source stepping and the transient operating point all failed. The crossing runs of the DTC carry the loop deck's rshunt of 100 MΩ, which converges there (range 667 ps) and moves the delay at tap 0 by 0.26 ps at fast_hot. The bench itself is unchanged, since the loop bench's fits use it.

- **A 3.6 ns reference period in the DTC bench cut every delay by 3.1 to 4.5 ps** against 10 ns (tt, no mismatch, tap 0 the most), which would move the tap 0 to 1 threshold step by about 1 ps, and it saved no CPU, since the time goes into the edges. The bench keeps 10 ns. Open: which node does not settle within a 1.8 ns half period.
- **The DTC's fine curve is not the sum of its bits.** Timed alone, the seven bits sum to 85.5 ps at tt against 79.7 ps at code 127 (7.4 ps past it at slow), so a summed curve was 1.9 ps off at code 63. The bench also times codes 31, 63 and 96 and fits a cubic bow in the summed load, which brings the rebuilt curve within 0.20 ps a step of the full sweep at tt and 0.30 ps at slow.
- **Open: the DTC bench costs 4 to 6 min of CPU a sample**, against 2 min planned. trtol 0.5 and 1.0 move the delays by up to 1.9 and 3.7 ps against 0.1, and Gear is slower, so trtol stays 0.2 and the 70 edges cost what they cost.
  Levers measured since, without mismatch against the same deck (schematic):
  - trtol 1 outside each timed span (from the reference edge to just past the injected edge), with trtol 0.2 inside it, on the whole bench at each corner: 22 % fewer Newton iterations at tt, 23 % at slow, and 165 to 205 s of ngspice CPU a sample at tt. It moved the 68 delays by up to 0.20 ps at tt, 0.25 ps at slow and 0.17 ps at fast, and the sum of the single bits by 0.4 ps. It is not in the bench, since no mismatch sample has run with it and looser settings stopped on a timestep too small at the inj converter's HBT (next item).
  - On sixteen edges of the sequence at tt, unless said: trtol 2 or 3 between the timed spans stopped the runs on a timestep too small at the inj converter's HBT during a falling edge, trtol 3 at tt and trtol 2 (with a 0.5 ns cap and 300 ps code edges) at slow.
  - Changing the codes 2.5 ns after the falling edge in place of 0.2 ns: 2 % more iterations, and delays moved by up to 0.30 ps.
  - Code edges of 300 ps through the 2 kOhm, or a 0.5 ns step cap: 1.5 % and 5 % fewer iterations.
  - itl4=40 and `.options newtrunc`: no change, since every rejected point (one attempted point in four) is rejected for truncation error.
  Under mismatch, against the CI run of the same deck (schematic):
  - A sample takes about 98,500 Newton iterations at every corner, 38 % of them in the timed spans and 34 % in the code change and rest that set the footer node's level for the next edge.
  - trtol 1 outside the timed spans takes about 22 % out at every corner but moved one delay of slow sample 1 by 0.243 ps, and even then a sample costs 170 to 195 s.
  - Any change of the step history moves the delays by about 0.06 to 0.07 ps rms. A 0.19 ns step cap in place of 0.2 ns moved single delays of sample 1 by up to 0.22 ps at tt and 0.28 ps at slow, and against half the step cap the old setting itself moved them by up to 0.248 ps at slow, so no setting can be shown to hold every delay within 0.2 ps. The bench now runs trtol 1 outside the timed spans, which is as close to the finer run as the old setting (Benches, DTC bench, run time of a sample). The 2 minutes a sample stay open.
- **Timing each DTC code from its own operating point gave every delay 12.8 to 13.3 ps long** (tt, sample 1, one short transient a code). At the operating point the footer node nr sits at 1.03 V, while in the running bench the foot empties it on every rising reference edge and it charges back only through the selected cell while ref is low. The bench keeps its 100 MHz sequence with its warm-up edges.
- **reltol 2e-3 from the injected edge on stopped slow sample 1 of the DTC bench** on a timestep too small at the inj converter's bias HBT (xc2c_inj.xqc), 0.16 ns after the injected edge of the second warm-up period. trtol 1 alone there went through at slow, as did trtol 1 from the injected edge to the next reference edge at tt, slow and fast.
- **make dtc-spur had been broken since the model runs took the corner's temperature.** dtc_spur.py now passes the parameter file's temperature to the model's runs.
- **Open: the reversed polarity has a lower fine gain.** Its fine LSB is 0.539 ps against 0.628 ps at tt, so s = 1 less s = 0 falls from 16.3 to 4.9 ps along the fine code, on every tap alike (dtc bench, tt, no mismatch). With one gain, one K and one offset w, as the logic keeps them, the worst step is 4.62 ps at tt and 7.44 ps at slow without mismatch, and 4.17 to 5.59 ps over the eight tt samples. Each polarity on a law of its own gives 1.19 to 3.06 ps. The rising and falling edges cross through different devices after the fine stage, which the crossbar reverser of DR27 removes.

## Converters and pulser

- **cml2cmos gave 11 % duty at slow.** Its tail was biased from vdd and its input common mode sat at 0.58 of the follower level, so the tail went into triode. The tail is biased from vcc, the input divider keeps 0.65 of the level, and the pair is wider.
- **cml2cmos stuck at slow** with 0.5 µm keepers. They are 0.3 µm now.
- **cmos2cml's pair drains reached 1.44 V at fast**, lifted through Cgd with the cascode emitters at vdd. A smaller Nx=2 bias diode at lower current, 50 µA bleeds and a smaller pair fixed it.
- **cmos2cml gave 50 ps edges** while both gates were low at the rising edge. A pass gate and an inverter balance the two gate drives.
- **A pass-gate pulser opening loaded ref_dtc** and cut the lead from 37 to 11 ps at tt. The pulser went back to a NAND and an inverter.
- **A keeper in the pulser's NAND made a bistable node**, and the operating point failed at slow. A 0.4 µm PMOS on ref_dtc replaced it.

## TDC

- **The latch sampled 8.5 ps before the clock crossing**, since its output lags its data through the load. A series rppd and a MIM at the clock-pair bases delay the clock to match.
- **The sampling instant moved 3.5 ps from -40 to 125 °C** with a series resistor alone. Letting the MIM carry most of the delay cut it to 1.3 ps (bench/tdc/tdc_aperture.sp).
- **The idle half of the sampling latch fell to 0.20 V VCE at 125 °C** (0.16 V at 2.625 V). Larger bleeds made the track swing too large. At slow and at fast_hot the latch now falls to 0.27 V at 65 µA, 17 % of its tail, where one npn13G2 keeps 99 % of its gain (bench/tdc/tdc_idle_pair.sp and bench/common/npn_gain_vce.sp, schematic), so it does no harm there. **Open: at high_hot a conducting latch device falls to 0.19 V** while it carries up to 687 µA, and one npn13G2 at that VCE and current keeps only 88 % of its gain, with its base-collector junction at 0.58 V. The aperture (0.0 ps) and the resolution (0.54 ns) still hold there. A smaller latch swing or a level shift ahead of the regenerative pair's bases would fix it, and either moves the sampling instant.
- **The TDC sampled 23.9 ps after the injected edge's crossing at the mux at tt** (33.4 ps at slow, 15.3 ps at fast; bench/tdc/tdc_sampling.sp, schematic), close to the loop's pilot_clock_ps, so the loop aimed the ring at a late instant (DR14). Most of it came before the converters. tdc_clk also clocks the TDC's output flop through about 10 µm more wire, and those 3 fF behind the DTC's pass gate put the tdc_clk edge 17.1 ps behind inj at tt (23.4 ps at slow). The DTC now carries the same flop input and a 2 fF MIM on inj. The converter copies then still differed by 2.6 ps at tt, with the inj copy the slower one. A follower dummy on inj in the ring and an injection-pair dummy on clk in the TDC cut that to 0.1 ps at tt and 2.3 ps at slow, and a larger aperture capacitor (2.4 µm MIM in the TDC and in the ring's dummy) centres the sampling instant: 0.79 / -0.61 / 0.65 ps at tt / slow / fast, and 0.18 to 1.73 ps from -40 to 125 °C at tt. The dummy pair runs at 0.4 mA, half of tail4, because 0.8 mA left the clk copy 0.4 ps late at tt and cost 1 mW more. The dummies draw about 0.9 mA from vcc. Open: the converter outputs still differ by 2.3 ps at slow and 1.0 ps at fast, against the 0.7 ps that the edge-offset budget gives the copies.
- **Open: the load dummies of the TDC fix are backed out again.** The copy of the flop load on inj delays the injected edge by about 17 ps, and the select window from the pulser then closed 16 ps before it (the loop bench's first injection into the held deck at tt: window 6.314 to 6.418 ns, injected edge at 6.434 ns), so nothing was injected and the loop bench stopped. The window is only about 104 ps wide. The pulser's window must be widened, and its lead and close margin checked at 2.0 and 3.0 GHz (bench/edge_pulser/pulser_window.sp), before the dummies go back in.
- **bench/tdc/tdc_aperture.sp stopped the loop bench's fit with "Error: measure tq ... out of interval"** once the fit ran it, since it timed q after every sample while q only crosses where the decision flips. It now times q only on the sample where q changed, and the other samples keep tq at the clock crossing, which no figure uses.
- **A bench driven from kit buffers showed only half of that skew** (14.8 ps at tt against 24.7 ps from the DTC), since the extra tdc_clk load costs less behind a buffer than behind a pass gate. bench/tdc/tdc_sampling.sp drives both converters from the DTC itself.
- **netgen read cw_lp as a device of class `$`**, because its wire comment stood at the end of the line, and netgen, unlike ngspice, has no inline comments. It would also have taken the last word of a comment on a parameterless instance (a kit cell or a default dtc_tg) for the subcircuit's name. An LVS of the netlist against itself, commented and bare, showed it. Inline reasons now go only after a name=value parameter, and wire capacitors and parameterless instances carry their comment on the line above.
- **The sampling bench found no operating point with the select side on** (gmin and source stepping failed, with a NaN in the HBT self-heating limiter). As in the loop, the bench starts with the window closed, and the pulser opens it before the edge.
- **Open: the fractional spur misses at slow, -34.2 dBc at 24.01** (model/run.py on model/params/slow.txt, model), against the specification's -35 dBc. The TDC samples the two polarities at different offsets after the injected edge (33.97 ps for s = 0 and 31.08 ps for s = 1 in the slow fit), so one locked reference period pulls the ring by a different amount for each polarity, and the output's phase steps between the runs of s = 0 and s = 1, which repeat at the fraction's own rate (1.0 MHz at 24.01). The offset w cannot take it out, since it moves the DTC only at the polarity changes. In model runs of a copy of the slow file with the two TDC offsets set to their mean, the worst spur at 24.01 fell to -38.1 dBc, while setting the two mux offsets equal changed nothing (-34.2 dBc). Bringing the TDC's sampling instant within 2 ps of the injected edge for both polarities, as the TDC row asks, should close it.

## Divider

- **The tail under the reference generator sat at 2.1 V VCE.** A diode-connected npn13G2 now sits above it.
- **The first HV NMOS level shifter dropped only 0.3 V**, since HV NMOS current at 1.2 V gate drive is small. It was widened and given a 1:2 rppd divider.
- **ngspice stopped with "timestep too small" at an input crossing** at a step of T/50; 0.75·T/50 runs cleanly in the divider bench.
- **Conducting CML devices sat at 0.21 V VCE at 125 °C** with 300 mV swing. A 250 mV swing gives 0.27 V, still short of 0.3 V.
- **A new p acts one divider cycle later** than first assumed: the chain reads p in the last few input periods before div_out rises. Each testbench compares every cycle with the p of the cycle before. No cycle has a mixed modulus.
- **The first cut cost 125 s of CPU for 20 ns** (73 npn13G2 and kit-cell CMOS cells), hours inside the loop deck. The CML cells became four latches each with the gates merged as NOR inputs, the CMOS cells hand-built clocked-CMOS latches, and one small converter clocks the third cell: 123 devices, 19.5 s for 20 ns.
- **The divider's operating point did not converge** with held CMOS nodes floating at DC. Its operating-point bench uses static inputs and `rshunt` of 100 MΩ.
- **Held CMOS nodes were pushed 0.45 V past the rails** by gate coupling, 1.65 V across one device at tt. Capacitors of 6 to 14 fF on the held nodes and the held inputs moved to the rail end of each stack give 1.32 V at tt.
- **NOR inputs sat at 0.23 to 0.29 V VCE at slow** with 250 to 290 mV swing. Swings of 210 to 250 mV and a reference 105 mV under vcc give 0.346 V (bench/divider/divider_tran.sp).
- **Open: 1.38 V across one LV device at fast** in the fourth cell's latch stack during switching (bench/divider/divider_tran.sp), against 1.32 V. It is unchanged with the coupled clock (1.385 V at 3 and at 2 GHz, bench/divider/divider_tran.sp at fast by hand, schematic).
- **bench/common/opcheck.py dropped three LV devices of a hand-run listing.** ngspice writes its warning that the `listing` output will be truncated to stderr in the middle of a long line, and bench/common/ngrun logs both streams together, so those device lines lost their model name and were skipped without a word. opcheck now takes the warning out, which joins the line again, and fails on a kit MOS line that it cannot read. The figures of bench/divider/divider_op.sp at tt did not change, and the loop bench was not hit, since it writes warnings to their own file.
- **Open: bench/divider/divider_tran.sp stops at high_hot** (tt MOS, bcs passives and HBTs, 1.26 / 2.625 V, 125 °C) with "timestep too small" after the HBT self-heating model receives a NaN temperature, at the end of the supply ramp on a follower of the small converter (xk2.xfn, 3 GHz) and in the bench's input pair (2 GHz). A longer ramp, rshunt, a tighter reltol and Gear integration each stopped the same way, and only a third of the maximum step ran through a 3 ns run (doc/attempts/crossings.md). A whole run at that step would cost about 21 minutes of CPU, so the divider has no figure at that crossing yet.
- **Open: at fast and 2 GHz every divider cycle is one input period off** (bench/divider/divider_tran.sp at fast, schematic): 17 and 30 against 16 and 31, and 25 and 22 against 24 and 23, while at 3 GHz all 12 checked cycles hold their modulus. Each pair sums to the right count, so the chain takes the new p one cycle early, a race between the p register on div_out and the chain's read of p. The loop's early divider cycles at fast (divider_ok = 0, DR17) may be the same race.
- **Open: at fast the divider also miscounts inside the loop at 2.45 GHz.** In the fast lock run of the clean-clone CI run of 8a2b3c9 (FCW 24.515625, schematic) the divider counted 25 in 11 of the 20 divider cycles whose modulus was 24 (cycles 3 to 9 and 25 to 38 after the first injection), and never counted 24 where the modulus was 25; the bench printed divider_ok = 0. At tt every one of the 40 cycles matched its modulus. The ring held its count between injections in every cycle, so the lock figures stand, but the logic's clock from div_out runs one input period long in those cycles. The cause is not found yet, nor whether it is the one of the item above.
- **The divider stopped with slow devices at -40 °C and low supply.** With the slow corner's own models (mos_ss, hbt_wcs, res_wcs, cap_wcs) at -40 °C and 1.14 / 2.375 V, div_out gave no edge on the free ring at 2.071 and 3.008 GHz (`signoff sim signoff/jorim.toml divider --corner slow --at temp=-40`, wrong_cycles = 4, schematic). The first CML cell's clock pairs sat one VBE under the ring tap, itself one VBE under vcc, so their resistor tails kept 0.44 to 0.57 V and a third less current than at tt, and the toggle latches' swing no longer cleared vref. No bench had met the case: the sign-off slow corner is hot, the slow_cold crossing sets bcs HBTs against ss MOS, and divider_tran.sp drives the divider from levels about 60 mV above the ring tap's. The first cell now takes the tap through 260 fF MIM caps onto a bias line 0.36 vcc under vcc, which does not move with VBE, so its tails keep 0.62 V there against 0.75 V at tt, and the row divider_slow_cold gives wrong_cycles = 0.
- **Tail sinks under the first cell's clock pairs mended the count but failed two sign-off benches.** LV NMOS sinks of 5 µm by 0.5 µm added 36 fF to the tail node, whose dip at every clock crossing starved the latch at its hand-over, and the first cell stopped even at tt; sinks of 0.13 µm length ran into their triode region at slow and -40 °C. Single npn13G2 tails on a base line held by 600 fF divided at every corner (bench/divider/divider_ring.sp by hand, schematic), but the band deck then aborted runs on the self-heating NaN or a failed operating point at bands 0 to 3 (7 at tt and 2 at slow in the clean-clone CI run of 062f16f), and the slow lock run held 31 locked cycles against 32. The coupled clock took their place.
- **With the coupled clock the oscillator's operating point failed at many codes.** We ran the band deck's circuit through an operating point at each of its 16 codes at tt, slow and fast, three times a code in one ngspice process, by hand (schematic); ngspice resets the self-heating NaN once a process, so a code that fails its second run aborts in the band deck. With both sides of the bias line equal the first cell rests at its balanced point, and at fast 7 of the 16 codes failed with the line 0.24 vcc under vcc and 10 with it 0.36 vcc under vcc and 7.2 µm tails. An offset of 27 mV between the two sides removed those, but 2 or 3 codes still failed at slow, and every change to the self-heating of the latches' devices or to the first cell's tails moved the failures between codes and corners. With self-heating off in every clock pair (1 to 2 K of warming) and tails of 6.6 and 11.6 µm no code failed at any of the three corners, and the band deck tried no run again at tt, slow or fast. Tails of 7.2 µm there had missed the second cell's swallow at slow, 125 °C and 3.002 GHz (28 against 30), where the resistor tails had counted right.
- **Open: with fast devices at 125 °C the free-ring runs near 2.1 to 2.4 GHz stop on the self-heating NaN** (bench/divider/divider_ring.sp by hand at bands 0 to 4, three tries each, at 1.14 / 2.375 V and at 1.26 / 2.625 V, schematic), so the divider has no count there; at 2.57, 2.88, 3.25 and 3.52 GHz it counts right. Elsewhere it counts right at tt, slow and fast devices at both supply ends and at -40 and 125 °C, with moduli 16, 20, 30 and 31 from 1.78 to 3.36 GHz.
- **Open: the divider counts 28 against 30 at slow, 125 °C and 3.020 GHz** on the free ring (band 57, fine 512), and right at 3.002 GHz (band 56), before and after the coupled clock (bench/divider/divider_ring.sp by hand, schematic), where the second cell's output reaches its converter with too little swing and the modulus return comes too late for the second cell's swallow.

## Logic

- **The coarse tap thresholds were one K off**, (2i+1)K/2 instead of (2i+3)K/2, which drove the fine code negative and clamped it to 0. The DR4 identity test caught it.
- **The lock attempt limit counted windows**, and eight 64-cycle windows were shorter than the fine loop's pull-in, so the loop restarted for ever. The limit counts 8192 cycles.
- **An early-stopping fine search left the band-step correction at 0** and marked it invalid with a 256-cycle window. The search runs all ten bits.
- **The LMS gain step for g was too small** at 2^-4 (15 of 60 steps corrected in 8000 cycles). Its default is 2^-2.
- **A band step in lock ran the ring a whole band fast for one reference period.** The band controller set the new band on the clock that decided the step, while the fine loop took the opposite shift a clock later, so the DAC saw the band a period ahead of the fine code. In the logic bench around the model (case band_step_lock, typical parameters) the edge error jumped by 108 ps right after the step, half-way to a slip. The band now waits a clock for the shift, so both move on the same clock, and the jump is 2 ps. tb_band_step checks that both move together.
- **Open: a polarity error beyond w's range is flagged through K.** With 180 ps planted (logic bench, case calibration_fail, typical parameters) K reached its lower limit of 32 after about 900 cycles while w had only come to -30. The ±w of the code moves the coarse tap on nearly every change of s once w is large, so K's regressor picks up the polarity error as well. The failure flag is right, but software that reads which parameter railed would blame K.
- **Timing estimates showed -1.9 to -4.3 ns** before buffering, from an unregistered Gray decode, a 33×21 multiplier and unsplit code paths. The decode is registered, the rescale is serial and the code and LMS paths are split.
- **The model never locked at slow on near-integer channels.** At FCW 24.002 on the slow fit file the searches and the pull-in went right and the count held, but the locked fine code sat about 7 LSB higher while s = 1 than while s = 0 (545.6 to 545.8 against 538.9 to 539.4 at 27 °C), because the TDC samples the two polarities at different offsets (33.97 and 31.08 ps after the injected edge in the slow fit), and 2.9 ps is 7.4 fine LSB at slow's 0.39 ps a LSB and reference period. s held for about 248 cycles at a time, so the code left the ±4 LSB of lock detection in every 1024-cycle window, and after 8192 cycles the attempt restarted the searches. The 80000-cycle cold run of model/run.py happened to end inside a band probe at mid code (band 23, fine 512, count 1002), which looked like a failed search. Lock detection now allows ±16 LSB, which a loop still pulling in at 1/8 LSB a cycle leaves within 128 cycles (tests/logic/tb_lock_levels.sv, which fails on the old limit).
- **Open: a band step in lock moves the band one reference cycle before the fine code's correction.** band_control registers the new band and the fine shift together, and fine_loop applies the shift on the next edge, so the ring runs a whole band step fast for one cycle. The model shows the ring's edge 114 ps off its settled place for one cycle (`make model`, second ramp, typical parameter file), and 94 ps with an instant DAC, against the 204 ps that would slip at 2.45 GHz.
- **Open: the first injected edges of a preset start use codes from a pipeline still filling.** The sequencer enables the modulators one cycle before injection, while their pipeline is four registers deep, so the first two injected edges came with a[k] = 0 and DTC codes that were not yet the channel's (model run at 24.515625, typical parameter file). The model counts them as two slips against 2N + a at injection-on, outside the ramp's window.

## Closed loop

- **vlnggen names its library after a .v source** and writes a hidden `.so` for .sv sources. Each library is built in its own folder and renamed.
- **The d_cosim Verilator shim corrupts vectors over 32 bits** (it tests bits with `1 << i` on an int), and the logic has 43 output bits. The tap leaves the wrapper as a 4-bit code that XSPICE gates decode, and the band is held at its preset and checked every cycle in the logic's log.
- **`$fopen` in the wrapper crashed ngspice** (double free), since the shim drops the Verilator context after setup. The cycle log goes through `$display` into the ngspice log.
- **Two d_cosim instances with the same `irreversible` value crash ngspice.** The behavioural divider counter uses `irreversible=2`, and both libraries are linked with -Bsymbolic.
- **The behavioural pulser opened a window on the reference's falling edge.** Its window is gated by ref_dtc.
- **A swapped TDC sign still held the count** for tens of cycles in the behavioural loop, because injection holds the phase while the fine code creeps at 1/8 LSB a cycle. The loop script prints the share of early decisions and the logic's own lock beside the count.
- **The whole transistor deck found no operating point** (gmin and source stepping failed). The loop decks set `rshunt=1e8`, 100 MΩ from every node to ground; 1 GΩ served at tt but not at fast. It moves the ring by about 0.03 %. Open: it also breaks the fine DAC. 100 MΩ draws about 4.4 nA from each cell's 0.44 V switch node, more than the 1.2 nA of the LSB cell, so in the DAC's operating point at typical (bench/tail_dac/ring_dac_ref.sp with the ring's tails held) the tail0 current steps +70, +19, +69, -31 and +69 nA over fine codes 0 to 5 instead of 19 nA each. Codes 3 to 4 and 7 to 8 run backwards, which a bang-bang loop can dither on.
- **A free run of the whole deck stopped with "timestep too small" on the mux's rec pair** at 5.1 ns (tt) and at the first time point (fast). The idle pair's emitter node floated while its select side was off. Bleed resistors on both mux emitter nodes fixed it. Damped trap (xmu=0.3) also ran, but it moved the ring's frequency by 1.3 %, so it was dropped.
- **The ring's own bench misplaced the fine preset by hundreds of steps.** The whole deck's real loads moved the ring by -0.5 % with the first-cut divider and by +0.8 to +5.2 % with the reworked one (fit_load_shift_pct in the development runs at slow, tt and fast). The loop script measures that ratio with a free run of the whole deck, searches the band again for the scaled target, and moves the fine code with a second free run.
- **The fine code walked for the whole loop run and lock was never held** (development runs of 24 cycles and the 56-cycle sign-off run of the first landing, every decision early at tt). Frozen-code runs at tt, the loop bench's deck with the fine loop's step set to zero from a scratch driver that is not kept in the project, showed why. Right after an injection the ring's edge train stands only about 1 ps off the injected edge, but one locked reference period later the ring's own edge comes 22 to 27 ps early against the free run at the same code, and the TDC decided 15 to 24 ps after the injected edge. The locked code therefore lay 40 to 70 LSB under the free-running fit, and a pilot run, whose mean over six early injections moved with the fine loop's own steps, missed it. The bench now injects twice into the held deck, the first injection timed onto one of the ring's own edges and the second (2N + a) half-periods later with s toggled, and places the fine preset where that period's offset meets the TDC's sampling instant (doc/attempts/lock.md).
- **Open: at slow the fine loop limit-cycles over about 11 LSB** (sign-off run of this commit: after turning at 206.4 at cycle 68, ten late decisions in a row). A bang-bang loop with a two-cycle decision delay should overshoot by about 2 LSB, so the ring's frequency seems to follow the DAC code several reference periods late. bench/ring/fine_step.sp showed the DAC's fold settling over 12 to 14 ns with a phase kick of up to 36 ps at every code change (see Ring and tail DAC).
- **The TDC clock's crossing at the latch is 27 to 36 ps after the injected edge at the mux** (pilot_clock_ps at tt and slow). The clk copy of cmos2cml drives the TDC's follower and delay network, a heavier load than the mux's injection pair that the inj copy drives, so the copies no longer match (DR2, DR9). A pilot that aimed the ring at that crossing moved the fine code 87 steps too far at tt, and the loop then walked back up, so the loop still settles near the injected edge and the TDC samples earlier than its clock crossing in the loop. Load dummies on both converter copies fixed it (TDC section), and the loop bench now takes the sampling instant from the TDC clock's crossing in the deck plus the aperture of bench/tdc/tdc_aperture.sp.
- **The whole transistor deck cost 7 to 9 s of CPU a simulated nanosecond** with the first-cut blocks (about 1000 devices), so 200 reference cycles would have taken hours a corner. The register writes now run on a 1 GHz reference, kit inverters replace the buffers on the code lines, and the DTC (374 to 138 MOS) and the divider (to 123 devices) were cut down: about 4.4 s a nanosecond in the 24-cycle development runs. The sign-off loop bench covers 56 reference cycles from the first injection.
- **At fast the injection into the held deck stopped with "timestep too small" on the mux's recirculating pair** (xring.xqr1, at 11.64 ns, a few hundred ps after the reference's falling edge and the change of s). The log shows the cause: the HBT model's self-heating got a NaN temperature ("The temperature limiting function received NaN") and the step collapsed. The same run stopped to the picosecond in `signoff sim` and in a development run, so it is a property of that deck, and a run saved up to 2 ps before the failure shows nothing out of the ordinary on the pair (VCE 0.51 V, 4.5 K of self-heating). The fit now moves the injection by 0.5 ps and runs again after such a failure, which gets through at fast.
- **Open: at fast the loop run itself stops at 124.65 ns** with the same NaN, now on xring.xs2.xqa (development run of the loop bench at fast, preset band 5, fine 360.4). On the failing injection deck, three changes each ran through: reltol 1e-4 (1.9 times the time points), half the maximum step (1.9 times) and Gear integration (1.1 times). The first two would double the loop run's CPU time, and Gear damps the ring, so each needs a check of the ring's frequency and of the tt lock before it goes into the loop bench.

- **The whole deck found no operating point near 3.0 GHz at tt** (the loop bench's held deck at band 26, fine 183, FCW 29.515625: gmin and source stepping failed, then "trouble with xring.xqr1" at the initial time point). Dynamic gmin stepping alone (`.option noopiter gminfactor=100`) converged in the same deck, so the bench runs a held deck once more with it when the operating point fails.
- **At 2.05 GHz the phase step took the start error out instead of making it** (loop bench at FCW 20.515625, tt). The step of 0.35 of an output period came at the fifth reference edge while the loop was still 120 ps off, and left 79.6 ps at the stepped edge, under the bench's 100 ps floor. Open: the step must come after the loop has settled, or its sign must follow the error it meets.
- **The bottom-band cells of the DAC broke the loop's presets at tt.** With two hold-sum cells for bands 0 to 3, bench/ring/ring_freq.sp found no operating point at band 31, fine 512 ("trouble with xdac.xq1"), also without nodesets and with gmin stepping alone. The cells were taken out again (doc/attempts/band_low.md).

- **Open: the fast loop stopped on the self-heating NaN again** (clean-clone CI run of 6f92b25, loop bench at fast: "timestep too small" on xring.xqr1 at 357.7 ns, about 30 reference cycles after the first injection, after "The temperature limiting function received NaN"). The deck differs from the one that ran through at fast in the CI run of 70a84fb only in the DTC's wider coarse cells, and we take the stop for the same numerical failure met before. A retry that moves the run's time grid, as the injection runs of the presets do, is the next step.

- **Open: the self-heating NaN comes from wild Newton trial points that ngspice then restarts from.** We trapped the first invalid floating-point operation under a debugger in two of the failing decks (schematic). In bench/divider/divider_tran.sp at high_hot (a 3 ns copy at 3 GHz, stop at 1.0225 ns) it is VBIC's high-injection term sqrt(q1² + 4·q2) of xdiv.xc1.xe1.xh2, at a trial point with the thermal node at +42 K, Vbei at -10.3 V and 113 V across the internal collector resistance. With the base-emitter junction reverse biased q1 sits at its floor, and q2 ≈ -IS(T)/IKF falls below -q1²/4 once the device is above about 425 K, so the root takes a negative argument. The "trouble with" line names xk2.xfn only because it was the last device to fail to converge. In bench/ring/ring_loaded.sp at fast (band 5, fine 424, 27 °C, stop at 1.058 ns) the first invalid operation is a square root inside PSP103, and the NaN reached the HBTs through the solution vector. In both, every later iteration starts from the NaN solution, so no smaller step recovers. The same divider run had 25 earlier trial points with the thermal node beyond 10 K (up to 100 K, the limiter's step) that step rejection recovered. ngspice 45 limits neither VBIC's internal collector and base nodes nor the transient Newton step (nodedamping acts in operating points only), and the thermal limiter resets a NaN only once a process. selft=0 removes both failures but is not an option wherever dissipation matters, and qbm=1, Gear and itl4=4 do not remove them. A fix needs a bounded transient Newton step or a restart from the last accepted point inside the simulator, so the loop bench still fails plainly when a run stops on it, with the time and device in its message.
- **Open: the ring's frequency is not converged at 50 steps an output cycle.** In the whole deck at tt (band 14, fine 281, free run over 45 to 56.7 ns, schematic) the ring reads 2434.72 MHz at 50 steps a cycle and 2440.24 MHz at 100, 2260 ppm or about 40 fine LSB apart. Step-control settings move it by 50 to 2200 ppm (`set xtrtol=7` by -2220 ppm at tt and -1311 ppm at fast, `.options reltol=2e-3` by +88 ppm at tt and +542 ppm at slow). The fits and the loop runs share the step ceiling and the options, so the loop is consistent with its fits, but no setting passes a 0.02 % check against half the ceiling, the present one included. No solver setting was changed.
- **Open: a reference cycle of the whole deck costs about 51 / 44 / 79 s of CPU at tt / slow / fast** (iteration counts of a 62 ns cut of the loop deck at each corner, at 7.9 ms an iteration measured on a lightly loaded machine, schematic). Newton takes 4.6 / 4.3 / 6.2 iterations an accepted point, and 13 % of the attempted points at tt (22 % at fast) are rejected for truncation error, since XSPICE forces trtol to 1. Self-heating is not the cause (selft=0 changes the count by under 1 %), nor are the code-line kit cells, the bridge edges or PSP limiting. Newton starts each point from the previous one, and in this deck some node always swings a large share of its range within a step, so no point converges in two iterations (a six-stage inverter chain at the same ceiling takes 3.4). The code lines now go through a bridge with real edges and a 1.35 kΩ resistor in every deck, the fits' included, in place of kit inverters. That leaves the Newton work as it was and takes about a fifth off the CPU of an iteration at tt (Benches, Code-line drivers). The fast corner stays over the 60 s budget.
- **Open: the fast corner's extra cost is the HBTs' Newton work at -40 °C, in the ring's delay stages first.** We cut the lock run's deck (FCW 24.515625, the model's presets band 13, fine 618.75 at tt and band 4, fine 700 at fast) to 4 to 25 ns and read `rusage` every 2 to 5 ns, so these figures are for the register writes on the 1 GHz reference (schematic, the 2 to 4 or 2 to 5 ns window unless said). The whole deck took 661 to 679 Newton iterations a ns at tt and 983 to 991 at fast, with 151 against 168 accepted and 22 against 39 rejected points a ns, so 4.4 against 5.9 iterations an accepted point. A 75 ns cut of the same decks gives the same ratio once the loop runs: from the first injection at 60 ns to 75 ns it took 650 to 669 iterations a ns at tt and 997 to 1009 at fast, with 4.6 against 6.2 iterations a point and 13 to 14 % against 22 % of the points rejected, as in the 62 ns cut above. The oscillator alone (bench/ring/ring_loaded.sp at the deck's 8.16 ps ceiling, held codes, no XSPICE and so no rejected point) shows nearly the same ratio: 528 at tt against 721 at fast, at both corners' bands alike (512 and 773 with the bands swapped), all of it in iterations a point (4.3 against 5.8). Moving temperature alone settles it. The tt models at -40 °C take 890 to 899 a ns, the fast models at 27 °C take 743 to 779 (with gmin stepping for the operating point), tt with only the HBTs at -40 °C (dtemp=-67 on every npn13G2) takes 853 to 862 and tt with only the MOS at -40 °C takes 680 to 695. At fast, the HBTs put back to 27 °C (dtemp=+67) bring the deck from 983 to 788, which leaves the ff models about a third of the gap, in more accepted and rejected points. Self-heating plays no part at fast either (selft=0 on every HBT, 980 against 983 to 991).
- **Per block, the ring's switching pairs carry most of it.** With one block's HBTs at -40 °C in the tt deck, the ring took the deck to 821 iterations a ns (+24 %), the divider to 727 (+10 %), the TDC and the converters to 690 (+4 %) and the DAC to 669 (+1 %), against 661. In bench/ring/ring_freq.sp at tt (487 a ns, 657 at fast) the delay stages' amplifier pairs alone at -40 °C gave 626, their hold pairs 609, the mux pairs 521, and the select pair and the tap followers none (488 and 487), while all of the ring's HBTs gave 659, the fast figure. The block benches at the same ceiling and window show the same split (tt against fast, iterations a ns): cml2cmos_tran 578 against 677, outbuf_tran 531 against 628, tdc_aperture 559 against 657, cmos2cml_tran 335 against 329, dtc_delay 247 against 247 (no edge in the window), pulser_window 487 against 685 (its bench ring runs free). divider_tran stopped at fast with "timestep too small" on its input pair at 1.6 ps with the 8.16 ps ceiling, so the divider has only its in-deck figure. Nothing rings. At fast the ring's waveforms have steeper edges, flatter tops and a small kink before each rising edge, and no node swings at a frequency of its own (all node voltages of a 5 ns cut at each corner). Our reading is that each step moves the stages' junctions by about 28 % more thermal voltages at -40 °C (20.1 against 25.7 mV), and Newton starts each point from the previous one. No fix was found. A lower step ceiling costs more (the oscillator at fast took 876 iterations a ns at 6.12 ps and 1116 at 4.08 ps), the clock output's 100 fF load behind 100 Ω saves 6 % but is not the stated load, and a circuit change in the stages would move the ring and every fit. The fast corner's operating point also takes 3738 iterations against 886 at tt, about 30 s of CPU a run.
- **CPU time per iteration follows the machine's load.** Identical decks took 7.9 to 13.3 ms a Newton iteration as the load went from 3 to 11 on eight cores, so CPU budgets are checked on iteration counts or on a quiet machine.

- **The DTC's trim is too large for the comparison run.** It moves the TDC's clock pair by 22.7 ps at tt (14.3 ps at tdc_clk, bench/dtc/dtc_delay.sp, schematic), about 39 fine LSB, which takes more than 40 cycles out and back even at 1 LSB a decision. The comparison run steps a kit MIM of 0.95 µm by 0.95 µm onto tdc_clk instead, through a switch of the trim's size driven by the logic's trim line, which moves the clock pair by 7.9 ps. That capacitor belongs to the bench, not to the IP, and stands in for the offset bank until the bank exists.
- **Open: the comparison run's step hides inside the polarity split.** At tt (bench/loop/loop.py by hand on model/params/tt.txt, schematic) the recirculating edge sat 15 to 25 ps after the injected edge with s = 0 and 50 to 65 ps with s = 1, and every decision from the fifth on followed s, so the transistors' code moved -0.33 LSB for the step against the model's -15.7 LSB. The model's converged w (-0.9 LSB) leaves the split in place, while the model's fitted polarity offsets differ by only about 1 ps.
- **The model took a 0 ps comparison step.** The bench passed the step in seconds, and model_top reads picoseconds.

- **The model fit stopped on its own DTC law run once the DTC bench paused at its injected edges** (model/fit.py by hand at tt, schematic). The fit's runner takes any doAnalyses line as an ngspice failure, and the DTC deck now stops at each injected edge to change trtol, so ngspice printed "doAnalyses: pause requested" at every stop, and at the first stop it repeated the operating point's "Too many iterations without convergence" from before gmin stepping found it. The runner now drops a doAnalyses line only where "simulation interrupted" follows it (without_pauses), and a failed transient, which ends in "simulation(s) aborted", still fails. signoff's own DTC bench took the same runs without complaint.
- **The model bench's one-job fit locked at tt** (clean-clone CI run of 8ea1112). The held deck's chain took the fit's only slot and then waited for the DTC's polarity step, whose second run was queued for that slot. The three-job fits of the loop bench never met it. The chain now waits for the step before it takes a slot.
- **The noise budget found no fine-code slope in its DAC run** (clean-clone CI run of 8ea1112, model bench at slow: "the DAC's steered current does not move with the fine code"). When the code lines moved from kit inverters to bridges with true levels, the DAC deck's held sources followed, but its `alter` lines for the second code still wrote the inverted levels, which left the code where it was. They now write the true levels, and a test reads them back for every bit that changes. The budget then gave 2.03 ps at slow as before (by hand, schematic).
- **At fast the bridged loop deck stopped at 0.179 ns, before its first reference edge** (clean-clone CI run of 8ea1112, the pair's short run, "timestep too small" on xjorim.xosc.xring.xs1.xqc after the self-heating NaN). Gmin stepping had failed and source stepping had found the operating point. The same deck with the fit's operating-point path (`.option noopiter gminfactor=100`) or with gmin at 1e-11 ran through its first 2 ns (by hand, fast, schematic). A transistor run that stops before the first reference edge now runs once more on the fit's path, at every corner, and the bench prints op_retry.
- **The tt lock run of the sign-off run stopped on the self-heating NaN at 101.0 ns** (clean-clone CI run of 15e1f8c, "timestep too small" on xjorim.xosc.xdac.xqca, whose self-heating is already off), about six reference cycles after injection came on, so lock_tt had no figure. The same stop came at 230.873 ns at FCW 20.03 (xdac.xqcb, by hand, tt). The same deck with the reference 0.5 ps later stopped at 350.862 ns on xjorim.xosc.xdac.xqdb, 27 locked cycles in (by hand, tt, schematic). Since the simulator cannot bound its trial points (see above), the loop bench now runs a tt lock run that stops on the NaN again with the 100 MHz reference 1 ps later each time, which moves the time grid, at most twice, and prints the retries. At slow and fast a second run would take the sign-off run past its time, so a stop there stands. The first try stopped at 101.015 ns in every sign-off run since, and again with the code lines on bridges (by hand, tt, schematic), and the try 1 ps later went through each time, so the tt lock run now starts with the reference 1 ps later and the retries follow from there (reference_shift_ps). The cause is unchanged.

## Model

- **The first typical parameter file put the channel's free-running code at the transistor loop's locked one** (band 14, fine 290), and the model then locked at fine 192. Every injection pulls the ring's phase forward by the TDC's sampling instant less the mux's path skew (24.1 + 24.65 ps at tt), so the locked code sits about 100 LSB below the free-running one. The file now places 2.4515625 GHz at fine 384.3, the loop bench's free-running fit, and the model locks at 286 from those presets, within the loop's 287 to 292.
- **The edge file started with one time written hundreds of times.** While edges were not recorded, the index of the last rising edge moved only at the model's own events, so the first edge search after the record started found the phase already past it. The index now follows the phase at every event, and an edge is written only when the phase has reached the next one.
- **Open: the reference spur is -18.3 dBc** on the typical parameter file (`make model`), against the stretch row's -40 dBc. The 48.7 ps pull at every injection makes the output's edge error a sawtooth at the reference frequency. Both parts come from the mux, whose injected path is faster than its recirculating one, and from the TDC's late sampling instant, so bringing the TDC within 2 ps of the injected edge removes only half of it. In model runs at 24.01 with only the TDC offset changed in a copy of the typical file, the reference spur is -18.6 dBc with the sampling instant 24.1 ps after the injected edge, -24.5 dBc at 0 ps and -92.7 dBc at -24.65 ps, where the pull vanishes, and the worst fractional spur goes from -40.9 to -50.3 and -60.9 dBc. The edge that matters for the output is the recirculating one as it leaves the mux, so the TDC should sample the mux's skew ahead of the injected edge.

- **The temperature ramp started out of lock on the fitted tt file.** Its presets were the codes converged at 27 °C, and the fitted ring (-396 ppm/K, -1.19 ppm/K²) runs 2.1 % faster at -40 °C, beyond the capture range of 1/2N (2.04 % at 24.5). model/run.py now converges the channel by a cold start at -40 °C and starts both ramps from those codes, as a user would lock at the ramp's first temperature. At tt the home ramp then starts at band 12, fine 593 (band 13, fine 613 at 27 °C). The second ramp, one band lower, would have started at fine 936, past the band controller's threshold of 895, so it starts one band higher when the lower band does not fit (band 13, fine 259). Both ramps ran without a slip.
- **The model ran every corner at 27 °C.** model/run.py gave its cold and preset runs no temperature, so on the slow file the ring ran 7.3 % faster than its own 125 °C fit. The runs now take temp_c from the parameter file.
- **Open: the fractional spur misses by far at fast** (model/run.py on model/params/fast.txt, model): -23.45 dBc at 24.998 and -25.39 dBc at 24.002, both about 400 kHz, the rate at which s changes there (every 250 reference cycles), against the specification's -35 dBc (-32.2 dBc at 24.01). Each spur channel starts from the codes of its own cold start, and near an integer the LMS hardly moves g in those 80000 cycles: at fast it left g at 650.6 and 651.6 (from its reset value of 600), where the home channel converged to 840.0, which is 823.8 and 857.9 once rescaled by FCW as a channel change does. The DTC then spans only 76 to 79 % of what each run of s needs, which makes a sawtooth at that rate. With g taken from the home channel and rescaled, the same preset runs gave -38.3 dBc at 24.998 and -37.2 dBc at 24.002. At tt and slow the cold starts left g within 9 % of the rescaled home value, and the spurs there stayed at -36.3 dBc or below at those two channels. The g update needs more weight near an integer, or the cold start a better first g. Equal TDC or mux offsets for the two polarities did not help at fast (-22.3 dBc).
- **The model bench's fit would have waited for ever.** bench/loop/loop.py runs the fit with one ngspice run at a time (FIT_JOBS = 1), while model/fit.py's offset chain held one slot and asked for a second to run its two injections side by side. With a single job they now run one after the other (tests/test_model_fit.py).

- **The model fit's ring law missed the codes about the locked one by 3.49 LSB at tt and 2.97 at slow** (clean-clone CI run of 6f92b25). The loaded ring ran with the loop deck's `rshunt=1e8`, which draws about 4 nA to ground from the mid node of every fine DAC cell, near three of the cell's 1.5 nA units, and that current follows the cell's bit. Each set bit weighed about 2.6 LSB too much and the frequency jumped at every carry: at band 14 and tt fine 319 ran 1.67 MHz faster than 320 (2444.665 against 2442.994 MHz over 6 to 12 ns, bench/ring/ring_loaded.sp, schematic). With `rshunt=1e10` they read 2444.055 and 2444.164 MHz, while without rshunt or at 1e9 the operating point fails on the self-heating NaN. ring_loaded.sp runs at 1e10, and the fit gives 0.20 / 0.04 / 0.07 LSB at tt / slow / fast (model/fit.py by hand, schematic). Open: the loop deck, the band bench and the held-deck runs keep 1e8, so the transistor loop's fine DAC keeps the 2.6 LSB steps that the model no longer has.
- **The far bands pulled the ring law 1.46 LSB off the codes about the locked one at slow**, which lie on a line within 0.3 LSB (model/fit.py at slow, schematic). A cubic meets the six far bands only within about 0.4 %, and at a weight of 1000 the local codes gave way. They weigh 1e5 now, which leaves 0.04 LSB, with the global residual at 0.46 %.
- **The fit timed the operating band on two step ceilings 0.54 % apart**, the locked frequency's and the target's, which read the ring 40 ppm (0.65 LSB) apart at band 14, fine 288, tt. Every run in the band takes the target's ceiling.
- **Stepping the fine code inside one ring run does not settle within 10 ns.** From 350 to 330 at tt the frequency first rose by 16 MHz (110 LSB) and was still 0.2 MHz off 11 ns later, and from 358 to 374 the period first moved the wrong way by three times its final change (bench/ring/ring_loaded.sp with the fine code stepped, band 14, schematic). The fit keeps one run a code and takes the step response from its single 16 LSB step, 18 ns long. At fast that fit is rough (dead time 0 ps, time constant 17 ps).
- **Open: at fast and 27 °C the loaded ring at rshunt 1e10 found no operating point** at fine 405 to 415 on either operating-point path (model/fit.py --temperature at fast, schematic). A temperature other than the corner's that finds no operating point leaves the committed file's temperature law in place, and the fit prints fit.temperature_law_fitted = 0.
- **Open: the DTC's fine curve read saturated at slow in the fit's old two-part sweep** (56 ps over fine 0 to 127 under tap steps of 59 to 73 ps, bench/dtc/dtc_codes.sp at a 3.6 ns period, schematic), which left the model's fractional spur at -19.7 dBc on model/params/slow.txt. The dtc bench at 10 ns shows no such saturation at slow (range 749.3 ps, worst step 2.5 ps at s = 0 on its own law, without mismatch), and the fit now times the DTC as that bench does.
- **Open: the held deck's first injection misses the ring's edge by about 180 ps.** inject_twice aims from dtc_delay.sp's 365.6 ps plus 40 ps for the converter, while the delay that meets the ring's edge is 222 to 231 ps at tt, and each run corrects about half the miss, so each polarity takes two or three whole-deck runs (about 4 of the held-deck part's 10 min of CPU).
- **At fast the held deck's s = 1 injection took three whole-deck runs** (two more than s = 0, which cost about 3 minutes of CPU and 3.7 of wall time in the fit). With s = 1 from time 0 the recirculating pair starts in the other sense, and the ring's falling edges came 125 ps later than in the free run at s = 0 that the injection was aimed from (4.5 ps later at slow, the same edges at tt; model/fit.py, schematic). The first injection met the free run's edge and missed the ring's own. A run that misses is now aimed at the ring's own edge in that run, carried on from its edges before the injection, so s = 1 takes two runs at fast.
- **Starting the injection runs from the free run's operating point moved the ring by 21 to 26 ps at 3 ns** (held deck at fast, every node of the free run's initial solution as a `.nodeset`, model/fit.py, schematic). It cut the operating point from 3,748 to 12 Newton iterations, but both injections then missed on their first run, which cost more than it saved. The injection runs start as the bench has them.
- **Open: a `.nodeset` start saves no Newton iterations at slow.** The loaded ring at band 32, fine 202 and 125 °C took 2,992 iterations for its operating point on the bench's path and 3,028 with its own printed solution as nodesets, and the band's ends and the codes about the locked one took 2,400 to 2,800 from the long run's point. Whatever the start, the first Newton pass hands the HBT self-heating model a NaN and dynamic gmin stepping follows. Gmin stepping alone took 2,833 (`noopiter gminfactor=100`), a factor of 1000 failed after 4,873, and source stepping alone failed (ring_loaded.sp cut to 30 ps, slow, schematic). At fast the same nodesets converge in 12 to 16 iterations, so the saving there is real.
- **Open: the model fit misses its budget of 15 minutes of CPU and 6 of wall time at slow and fast** (Benches, Model parameters). The operating points of the loaded ring, about 2,800 Newton iterations each at slow, the held deck's whole-deck runs and the 42 ns long run are most of what is left, and none of them can be shortened without moving a fitted parameter.
- **The slow lock run walked for all 40 cycles, from a start code that the law placed on a band it had not measured.** With the divider's coupled clock it held 31 locked cycles against 32 (`signoff sim signoff/jorim.toml loop --corner slow` on 5a75c13, schematic). Every decision after the second was early, so the fine code fell 1/8 LSB a cycle from 478 to 474 (early_share 1.000), and the 4 LSB window counted a walk, not a settled loop. The modulus sequence was the modulator's for the run's own div_out: 40 changes in its 46 divider cycles, each within 1 ns after a div_out rise, and a first-order accumulator of 33/64 fits it from the FCW write on (a script by hand on the run's waveforms). The fit had chosen band 32, the first band whose mid code a cubic through six bands puts above the target, and fitted the law about its codes; the logic's band search, and the model's cold start, took band 31. Across the band code's top carry band 31 runs 0.6 % (about 190 LSB) faster than the law said, so the code that the run walked towards lay far under 474 (not run to its end): bench/ring/ring_loaded.sp at band 31, fine 474 to 490 gave 2.4513 to 2.4526 GHz against 2.4358 to 2.4370 from the law, and the held loop deck at band 31, fine 474 gave 2.4500 GHz (by hand, schematic). The fit now measures mid codes outwards from the cubic's band and fits the law about the highest band that runs below the target, as the logic's search ends. At slow that is band 30; the preset went to band 30, fine 629, the loop settles near 622.6 with late decisions among the early ones (early_share 0.812), and the run holds 32 locked cycles with start_code_error_lsb 5.84 (`signoff sim signoff/jorim.toml loop --corner slow`, schematic).
- **The fit's injection deck found no operating point at tt after the band change.** At band 13, fine 745 the s = 1 deck took the self-heating NaN in its operating point on each of its five tries, which move only the injection. It now runs again on gmin stepping alone, as the held decks do, which ran through by hand.

## Noise budget

- **The held-node noise runs found no operating point at some instants of the cycle.** With every ring output held by a source, the first Newton step handed the HBT self-heating model a NaN temperature, and gmin and source stepping then took minutes or ended in "timestep too small" on the mux's rec pair (two instants of ten at slow). Each instant now runs in its own deck, with the self-heating nodes held at their free-run values as well, every other node started from its value at the instant, and the divider and outbuf left out. Each operating point then converges in about 10 s.
- **One deck for all instants wrote a wrong spectrum.** ngspice carries on after an aborted noise analysis, and `setplot previous` then reached an older instant's plot, which the budget would have read as its own. With one deck an instant, a failed analysis stops the budget.
- **2 fC kicks moved the edges by up to 6 ps** and made a second crossing when one landed on a crossing. The kicks are 1 fC.
- **The ISF fit left a 10 ps residual** while it held the ring's start-up edges (the first period is 478 ps against 408 ps). The fit starts 2.5 periods before the first kick.
- **Kicks a rational number of periods apart bunched in pairs** once the ring ran 0.1 % off its nominal period, which left gaps of a tenth of a cycle in a sharply peaked ISF. They are a golden-ratio number of periods apart.
- **Open: at fast the injection into the held deck stops with "timestep too small" on the mux's recirculating pair** (xring.xqr1, at 11.64 ns, a few hundred ps after the reference's falling edge and the change of s; `signoff sim` of the loop bench at fast). The bench then prints no loop figure at fast. A development run at tt with the TDC's load dummies put back stopped the same way on the other device of the pair (xring.xqr2, at 6.62 ns, during the first injection). The same pair stopped the first free runs before its emitter bleeds went in, so the idle pair's emitter node is the first suspect, and both failures came with the wider select window, which leaves that pair off for longer; the first landing's loop ran at fast with the narrow window.
- **The mux offset picked up the ring's start-up creep and lost its duty error** in the model fit's first cuts. Counted against a fixed half-period from the held deck's free run over 4 to 9 ns, the ring's own edge 49 half-periods after an injection came 2.4 ps earlier than against the free run's own edges on the same time line (tt). Counting on every crossing of the free run took out the ring's duty error, which belongs in the offset (-33.9 / -23.7 ps instead of -29.6 / -28.2 ps for the edge replaced with s = 1 / 0). The fit now counts whole periods on the free run's rising edges.
- **The DTC's first edge after the held deck's idle start comes about 6 ps late.** In the two-injection runs at tt the second injected edge came 6.2 ps early against the first plus 49 free half-periods, averaged over both polarities, and the code sweep's settling edge was 7.5 ps later than the next one at the same code (533.6 against 526.0 ps, bench/dtc/dtc_codes.sp). The model fit takes the mux offset from the first injected edge's own crossing. Open: the loop bench's period offset is taken against the second injected edge, so its fine preset carries that lateness.
- **spicelib's RawRead refused the noise budget's spectra** ("field 'onoise_n.xc2c_clk.xb1.nsg13_lv_nmos_flicker' occurs more than once", noise/budget.py at slow under `signoff sim` of the model bench, schematic), since the kit's OSDI devices name some noise contributions twice. noise/phase_noise.py keeps its own reader, which gives a repeated name a prime.

## Benches and sign-off

- **The CI run of da5cdee did not finish within its 120 minutes, and its tt and slow loop benches printed no figure.** Both transistor runs at tt and slow reached the end of their 40 cycles, and the bench then stopped with "TypeError: 'bool' object is not callable", because the flag that said whether a comparison run was made had the name of the comparison function. The flag was renamed, and tests/test_loop_main.py now runs the loop bench's main path on stand-in results at a corner with the comparison and one without, so such a slip fails in a second. The spec check took 7022 s: each corner fits the model twice (in the model bench and the loop bench), the 24 DTC samples run ahead of the loop benches, the comparison run ran beside the lock run at tt and slow, and a reference cycle at fast costs about 79 s of CPU on a quiet machine and more under load. The comparison run is now made at tt alone.
- **The order of elements in a deck moves ngspice's figures.** Moving the ring's inj and sel hold from before xring to after it changed bench/ring/ring_headroom.sp's VCE figures by up to 5 µV (vce_min 0.3960189 to 0.3960174 V at tt) with the same devices. The include files of bench/common keep each deck's element order, and the hold stays inline.
- **signoff did not find outbuf's converter core.** signoff takes a subcircuit from another cell's schematic only when its name is a cell name, so outbuf's cml2cmos_core was not found. outbuf's [[cell]] entry in signoff/jorim.toml lists both circuits/outbuf.sp and circuits/cml2cmos.sp.
