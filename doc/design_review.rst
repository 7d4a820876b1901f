Design review
=============

The plan was reviewed before design work began, and again later from the specification and the plan alone. Each finding below has a failing case worked by hand, the fix taken into the design, and the test or run that covers it. The state column says whether that test has run and what it showed.

States: *met* (run, and the case is handled), *missed* (run, and the case still fails), *not run* (the covering test does not exist yet; the place where it will run is named, and the item is on signoff/pending).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 20 10

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - State
   * - DR1
     - serious
     - A five-stage ring with fixed resistor loads tunes at most 1.25:1 (0.116/RC to 0.144/RC), while the bands need about 2.3:1 over corners.
     - Stage delay follows the DAC current (constant-swing load); 6-bit band; low-TC DAC reference.
     - The band bench (bench/band/band.sp) prints the span at tt and at the corners for rows band_low and band_high.
     - missed at fast: the loaded ring spans 2.48 at tt, 2.25 at slow and 2.75 at fast, but at fast the doubly covered span starts at 2.035 GHz (band bench, schematic); at the crossings the ring runs at 2.42 to 3.98 GHz at its test code (doc/crossings.md)
   * - DR2
     - serious
     - CMOS levels from the reverser, dummy TG and pulser leave no room for an npn13G2 select pair and tail, and an HBT latch output would over-stress LV gates.
     - cmos2cml and cml2cmos converters, identical copies on inj, sel and tdc_clk; static shifters on p0 and p1; timed shifter on the mod return.
     - Converter decks at the corners and crossings print the largest VCE and LV voltage; the loop bench prints both at the operating point.
     - converters met at every corner and crossing (VCE 0.73 to 1.46 V, LV at most 1.29 V, their own decks); missed in the divider (0.27 V VCE) and at 125 °C in the ring mux and TDC latch (0.20 V)
   * - DR3
     - serious
     - The pulser and the reverser act on the same edge, so the select window opens after the injected edge has passed.
     - Matched pads after the split, with the pulser taking ref_dtc one pad stage ahead of inj, and a four-stage width delay in the pulser that keeps the window open past the injected edge with s = 1 at slow.
     - Pulser bench with the mux as load; the loop bench prints the window's lead and closing margin.
     - met in bench/edge_pulser/pulser_window.sp (schematic): lead 77 / 111 / 51 ps with s = 0 and 81 / 121 / 58 ps with s = 1 at tt / slow / fast, window open 88 / 125 / 67 ps past the injected edge with s = 0, closing margin at 3.0 GHz 78 / 42 / 99 ps with s = 0 and 82 / 51 / 106 ps with s = 1; the loop bench (schematic): lead 94.6 ps and closing margin 124.0 ps at tt, 139.0 and 101.0 ps at slow, not measured at fast; the crossings are not run yet
   * - DR4
     - serious
     - With D proportional to r[k], FCW 24.515625 settles 0.13 % slow and the count fails; integer and N.5 channels hide it.
     - D[k] = (1 − r[k])·Tv/2 plus a pedestal, keeping Tref + D[k+1] − D[k] = (2N + a[k])·Tv/2.
     - Logic test asserts the identity every cycle at 24.515625 and 24.984375; transistor loop count at 24.515625.
     - met in the logic test (3200 checks at both channels) and in the logic bench around the model (worst identity error 0.71 and 0.63 DTC steps at the two channels); transistor loop: every count equals 2N + a[k] in the locked cycles at tt and slow (loop bench, schematic)
   * - DR5
     - serious
     - Fine loop, then LMS, then a 1024-cycle window takes 50.24 µs against the 50 µs limit.
     - Lock watch starts with injection beside the LMS; presets hold g, K and w.
     - Model row lock_time.
     - met on the model's typical parameter file: 10.32 µs, the same at 24.0, 24.01 and 24.515625 (make model); not run on the corner fits, on which the model's runs still fail (signoff/pending)
   * - DR6
     - serious
     - A reference phase step is absorbed by the next injection, so a model with a 2× slope error still agrees with the transistors.
     - Phase step at the detector through the register-driven trim capacitor in the tdc_clk path; compare fine-code trajectory and settling time.
     - Loop bench row model_agreement, with a test in which a 2× slope error fails.
     - not run: the model takes the trim step (model/model_top.sv, and a test of the code shift against the ring slope), but the loop bench's comparison run and the test with a 2× slope error are not built (signoff/pending)
   * - DR7
     - serious
     - A 5-bit fine stage gives 1.7 to 2.0 ps steps at slow, and a 1.5 ps boundary error breaks the 3 ps step limit.
     - 7-bit fine stage, 64 steps a coarse step; the LMS trims the fine-to-coarse ratio K; range budget 330 ps at fast.
     - DTC bench with 8 mismatch samples, rows dtc_range and dtc_step.
     - missed at every corner: worst step 4.63 / 6.13 / 3.57 ps at tt / slow / fast, each at a coarse threshold (dtc bench, mismatch samples 1 to 8 / 1 to 4 / 1 to 4, schematic), since one K cannot follow the coarse-step mismatch. Range 477.7 / 676.0 / 353.1 ps, met in every sample run
   * - DR8
     - serious
     - Co-simulated from presets with a 1024-cycle window, the transistor loop needs over 3000 reference cycles, about 300 minutes a corner.
     - The loop bench starts from preset codes fitted at its corner and counts the ring directly, capped near 200 cycles.
     - CPU time of the typical loop run, recorded in the README.
     - recorded: 4.3 to 4.4 s of CPU a simulated nanosecond with the reworked DTC and divider (development runs); the sign-off bench runs 56 cycles from the first injection, not 200, and is recorded in the README
   * - DR9
     - serious
     - TDC data taken through an emitter follower skews the sampling instant by 2.4 to 4.2 ps against the mux, which ±w can't cancel.
     - The TDC data pair hangs on the mux's own recirculating input nodes.
     - Loop bench row edge_offset; TDC bench of the sampling instant at -40 and 125 °C.
     - built; sampling instant -0.46 to +0.80 ps from -40 to 125 °C (bench/tdc/tdc_aperture.sp); edge_offset row missed: tens of ps in the development runs, with the TDC clock crossing 27 to 36 ps after the injected edge (pilot_clock_ps) because the clk converter copy drives a heavier load than the inj copy
   * - DR10
     - serious
     - A reference clock can't count a 64 to 190 MHz div_out, so band search ends at band 31 and lock never asserts.
     - Gray-coded counter clocked by div_out, read through a two-flop synchroniser.
     - Logic bench cases with div_out at 64, 100 and 190 MHz.
     - met: tests/logic/tb_window at 64, 100 and 190 MHz, and the logic bench around the model (counts 655 to 656, 1024 and 1945 to 1946 in 1024 reference cycles)
   * - DR11
     - serious
     - Correlating e with s and the code leaves w untrimmed (injection resets the phase), and on integer channels w integrates the fine loop's drift.
     - Differenced regressors aligned to edge k; updates stop on integer channels; g rescaled on a channel change.
     - Model and logic cases at N + 0.01, N + 0.002 and 20.0 with a planted polarity offset and gain error.
     - met in tests/logic/tb_lms and in the logic bench around the model: with a planted 5 ps polarity offset and a 10 % gain error at N + 0.01, N + 0.002 and 20.0, g comes within 0.5 % and the polarity jump is under 0.1 ps, and g, K and w stay at their presets on 20.0 and on a ramped integer channel (typical parameter file)
   * - DR12
     - minor
     - The modulus from the reference's falling edge races the divider's reload, giving mixed moduli and off-by-one counts.
     - The divider's modulus comes from its own accumulator clocked by div_out; lock allows a count of ±1.
     - Transistor loop prints the period count of every divider cycle; divider bench with p changing each cycle.
     - met in bench/divider/divider_tran.sp with p changing every cycle; transistor loop: met in the development runs at tt, slow and fast: every divider cycle 24 or 25 periods and equal to its modulus
   * - DR13
     - minor
     - At 2.625 V and 125 °C a tail under a direct-coupled pair reaches 1.73 V VCE, above the 1.6 V rating.
     - Upper VCE line in the headroom budget, at least 0.35 V of emitter degeneration, low-impedance base drive.
     - Operating-point check of every npn13G2 in the crossing runs; the loop bench prints the largest VCE.
     - missed: 0.20 V VCE at 125 °C in the ring mux and TDC latch (crossing runs of their decks); whole-deck operating point met at the three corners: VCE 0.42 to 1.36 V, LV at most 1.26 V (development runs)

Second review
-------------

These cases were worked from the plan and the specification. Each row says what the design now does about it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 20 10

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - State
   * - R2-1
     - serious
     - After a preset start the band-step fine correction is still at its reset value, so the first band step in lock leaves the fine code near the rail, the band steps again, and the loop slips.
     - The band-step correction is a preset and a readable code; band steps stay blocked until it is valid.
     - tests/logic/tb_band_step; model row temp_ramp from a preset start with a forced band step
     - logic met; ramp not run (model not built)
   * - R2-2
     - serious
     - No run contains a duty error, so an LMS that never updates w passes every row, while silicon shows alternating offsets at polarity switches.
     - The model gets a duty error of either sign and the transistor loop a fixed-seed ring mismatch; w must cancel both; edge_offset reports the largest magnitude over both polarities.
     - loop bench edge_offset (largest magnitude, tests/test_loopmeas.py); model with a duty error; ring mismatch in the loop
     - measurement met; duty error and ring mismatch not built (signoff/pending)
   * - R2-3
     - serious
     - After a write from FCW 24.0 to 25.0, lock stays set while the ring still runs at the old frequency, because integer channels keep s and the DTC code constant.
     - An FCW write clears lock at once, discards the count window and restarts acquisition.
     - tests/logic/tb_fcw_clear; bring-up code checks the model's output frequency when lock returns
     - logic met; bring-up not built
   * - R2-4
     - serious
     - A short lock window accepts a ring locked one cycle off (FCW 30.0, window 20: 19.3 counts against 20).
     - The lock window is clamped to at least 64 reference cycles; the loop bench counts ring half-periods between injections directly.
     - tests/logic/tb_window (clamp); loop bench locked_cycles from ring half-periods
     - met
   * - R2-5
     - serious
     - Stale presets at 125 °C lock at the wrong multiple, lose lock, and the restart loads the same codes for ever.
     - Every restart after a failed preset start or a loss of lock runs the band and fine searches.
     - tests/logic/tb_preset_loss, including a failed preset start
     - met
   * - R2-6
     - serious
     - The band rows read only the end frequencies, so a gap covered by one band only passes.
     - The band bench measures both fine ends of every band and reports the ends of the one continuous doubly covered interval that contains 2.5 GHz, failing if there is none.
     - Band bench, rows band_low and band_high.
     - missed at fast (band_low); met at tt and slow, where a gap would show (band bench, schematic)

Review of the first transistor loop
-----------------------------------

The first loop was read as netlists and per-cycle logs and run again at typical from a clean clone. These cases were then worked through the changed parts.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 20 10

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - State
   * - DR14
     - serious
     - The TDC clock crossed 17 to 36 ps after the injected edge at the mux, so the loop aimed the ring at a late instant and the edge offset was 40 to 54 ps.
     - The DTC carries the TDC flop's clock load on inj too, a follower dummy on inj in the ring and an injection-pair dummy on clk in the TDC equalise the converter loads, and a larger aperture capacitor centres the sampling instant. Until that fix is back in the loop, the loop bench takes the sampling instant from the deck and places the fine preset on it.
     - bench/tdc/tdc_sampling.sp at tt, slow and fast; the loop bench prints fit_tdc_clock_ps and fit_sampling_ps from the deck; row edge_offset.
     - missed: sampling_offset_ps 24.1 / 32.5 / 12.7 at tt / slow / fast (loop bench, schematic), since the dummies are still backed out; bench/tdc/tdc_sampling.sp with the dummies gave 0.79 / -0.61 / 0.65 ps; edge_offset missed
   * - DR15
     - serious
     - Presets from free runs and a pilot missed the locked fine code by over 33 LSB, and a 1 LSB gear over the whole run with a slow ring turned into an 11 LSB limit cycle at slow.
     - The fine preset comes from two injections into the held deck and the TDC's sampling instant, both measured at the corner. The acquisition gear lasts a register-set count of decisions (8 in the bench) and the tracking gear is 1/8 LSB. A faster DAC fold with smaller fine switches settles the ring in 3 to 7 ns after a fine-code step (bench/ring/fine_step.sp), but is backed out until the loop deck's operating point converges with it.
     - loop.start_code_error_lsb; bench/ring/fine_step.sp at tt, slow and fast; rows lock_tt and lock.
     - met at tt before this change (36 locked cycles); the loop bench now starts from the model's converged codes, with start code errors of -5.3 to 6.3 LSB at tt on three channels by hand, and the figures of every corner come from the sign-off run; the fitted step response (model/fit.py) has a dead time of about 4 to 6 ns, so the ring does not settle within one reference period; the faster DAC is still backed out
   * - DR16
     - serious
     - The whole deck costs 43 s of CPU a reference cycle, so fits, a pilot and 56 cycles took 65 minutes a corner.
     - No pilot run; the loop run is 40 reference cycles. The model's comparison run comes with the model.
     - cpu_fit_min and cpu_loop_min printed at every corner.
     - met: the loop bench prints the CPU of the fit, of each transistor run and per reference cycle (about 51 / 44 / 79 s a cycle at tt / slow / fast by iteration count, doc/failures.md)
   * - DR17
     - minor
     - Idle pairs of the mux and the TDC latch fall to 0.20 V VCE at 125 °C, divider CML devices sit at 0.27 V, one divider LV device sees 1.38 V at fast, and early divider cycles at fast missed their modulus.
     - Idle devices under 0.3 V are judged on their share of the tail or on the gain of one npn13G2 at their VCE and current (bench/common/npn_gain_vce.sp).
     - operating-point prints of the loop bench at the corners; `make crossings` (doc/crossings.md).
     - shown harmless: the idle inj pair (0.29 V at high_hot, 99 % of its gain) and the idle half of the TDC latch at slow and fast_hot (0.27 V, 99 %); met: the divider's conducting CML devices (0.35 V at fast_hot); open: a conducting TDC latch device at high_hot (0.19 V, 88 %), LV devices of the divider's last cell over 1.32 V at fast, most at the lowest moduli, and the divider taking a new modulus one cycle early at fast and 2 GHz (schematic)
   * - DR18
     - serious
     - A trim step in the run that also gives the edge offset leaves the recirculating edge off by the step.
     - The edge offset is taken in the lock run with the trim at zero; the step belongs to the comparison run.
     - row edge_offset.
     - met: the loop bench keeps the trim at zero and takes the edge offset over the settled cycles only; the comparison run is not built
   * - DR19
     - serious
     - With the loop's slow response, a small trim step 8 cycles after injection cannot tell a model with twice the slope from a right one.
     - Step only after settling, sized to at least 2.5 times the limit cycle, comparing code shift and settling time.
     - row model_agreement.
     - not run: the comparison run is not built (signoff/pending)
   * - DR20
     - serious
     - A follower in front of the mux's injection pair leaves the select pair 0.35 V short at 2.375 V and -40 °C.
     - The injection pair stays driven straight from its converter; the follower sits as a dummy beside it.
     - operating point at slow and cold; row edge_offset.
     - built (circuits/ring.sp); the crossing runs are not run yet
   * - DR21
     - serious
     - The deck's load moves the ring +0.8 to +5.2 % from its own bench, so decisions alias beyond 1/2N.
     - The loop bench measures the ratio with a free run of the whole deck and searches the band again. The band bench (bench/band/band.sp) and the model's ring fit (bench/ring/ring_loaded.sp) carry the ring's loop neighbours and wires.
     - fit_load_shift_pct at every corner; rows band_low and band_high.
     - met: the band bench and the model's ring fit run jorim_oscillator, the ring with every real neighbour and wire; the band rows in the CI run of 15e1f8c are as before (band_low missed at fast, 2.035 GHz; band_high met)
   * - DR22
     - minor
     - The TDC row asks for 2 ps while the budget gave the path 2.3 ps.
     - Converter copies with dummy-matched loads, 0.7 ps.
     - bench/tdc/tdc_sampling.sp.
     - missed at slow and fast: the copies differ by 2.3 and 1.0 ps (schematic)
   * - DR23
     - minor
     - A preset start skips band search, so the band-step amount is never measured.
     - The band-step amount is a preset.
     - tests/logic/tb_band_step.
     - met in the logic and in the logic bench around the model (band step in lock after a preset start moves the edge 2 ps, after the band change was moved onto the fine shift's clock edge)
   * - DR24
     - minor
     - The later time-offset calibration's capacitor bank can only add delay while the first loop's sampling instant was late.
     - Build the TDC path early by half the bank's range, at most 0.5 ps a bank step.
     - when the calibration is built.
     - not built (later work)
   * - DR25
     - serious
     - The LMS started only after 64 acquisition decisions, so it never ran in a 40 to 56 cycle transistor run.
     - The acquisition count is a register (8 in the loop bench), so the LMS runs in the transistor run; the model's converged g, K and w come with the model's corner fits.
     - tests/logic/tb_gear; row edge_offset.
     - built in the logic (tests/logic/tb_gear), and the LMS runs from the ninth decision of the transistor run; g, K and w still start from the loop bench's own fit, since the model's converged codes are not yet taken from corner fits

Review of the loop at three corners
-----------------------------------

The landed loop was read as netlists, logic, model and bench logs, a 5 ns cut of the whole deck was profiled, and the sign-off run was repeated on a clean clone. These cases were then worked through the changed parts.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 20 10

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - met: the transistor runs start from the model's converged g, K and w (CI run of 15e1f8c and runs by hand), and the LMS runs from the ninth decision
   * - DR26
     - serious
     - Nothing senses the static skew between the TDC's sampling instant and the injection instant, so the loop puts the recirculating edge on the sampling instant, 24 / 32 / 13 ps after the injected edge at tt / slow / fast, and the edge offset is 52 / 31 / 45 ps.
     - Background offset calibration: one injection in M skipped, the decision after each skip integrated into a bidirectional offset bank in the TDC clock path, built early by half its range; the retiming flop clocked from ref_dtc through its own buffer.
     - row edge_offset and loop.sampling_offset_ps at every corner; logic bench case converging t from both ends; model row ref_spur.
     - not built (the calibration comes with the crossbar reverser; signoff/pending, edge_offset)
   * - DR27
     - serious
     - The reverser passes a rising or a falling edge into a single-ended converter input, so the polarities cross through different devices: s = 1 less s = 0 is 20.7 / 9.9 ps at two codes at tt, and the difference depends on the code.
     - A TG crossbar on a pseudo-differential pair into a converter with a differential input, the same crossbar as a dummy on tdc_clk; w preset from the measured difference; the lock window back to ±4 LSB.
     - dtc bench prints the polarity difference at every tap end; model row frac_spur at slow; lock detection at ±4 LSB in the logic bench.
     - missed: the dtc bench now times both polarities, and s = 1 less s = 0 falls from 16.3 to 4.9 ps along the fine code on every tap (the reversed polarity's fine LSB is 0.539 ps against 0.628 ps), so one law for both polarities leaves a worst step of 4.17 to 5.59 ps over the eight tt samples (dtc bench, schematic); the crossbar is not built, and the lock detector still allows ±16 LSB, since with ±4 LSB the model never declared lock at 24.002 on the slow fit (tests/logic/tb_lock_levels)
   * - DR28
     - serious
     - The fine loop's gears follow a fixed schedule, so a preset error beyond 8 LSB is slewed at 1/8 LSB a cycle (31 locked cycles at slow), and a cold start near an integer leaves g 21 to 24 % low at fast.
     - The step halves at each sign reversal and doubles after a register-set run of one sign; g starts from the preset or the band search's measured period.
     - row lock at slow; model row frac_spur at fast; logic bench cases from presets 30 LSB off.
     - not built (comes with the offset calibration)
   * - DR29
     - serious
     - The IP exists only as a Python list of blocks and wires inside the loop bench script, and the band, ring and TDC decks each copy the ring's neighbours.
     - circuits/jorim.sp holds the top cell jorim_analog and the ring with its loads, jorim_oscillator; decks with more than one block include it.
     - the loop, band, model-fit and noise decks include the top cell; the README and doc/blocks.md carry its pin table.
     - met: the band deck gives the same figures on the top cell as before (signoff sim band at tt, 1.7329 and 4.103 GHz, schematic); bench/tdc/tdc_sampling.sp and the noise budget's held-node decks keep their own wiring, since they use stand-ins or leave blocks out
   * - DR30
     - serious
     - A reference cycle of the whole deck costs about 61 s of CPU, the block fits 50 to 68 min a corner and the DTC bench 8 min a sample, so the model and DTC benches were out of the sign-off run and CI took 100 of its 120 minutes.
     - Budgets of 40 s a cycle, 15 min of CPU and 6 min of wall time for a corner's fits, 2 min a DTC sample; the loop bench starts from the model's converged codes; the DTC timed by its bit weights and tap ends.
     - CPU of each part printed by every bench; CI within 60 minutes with every bench and fault in the sign-off run.
     - partly met: every bench and fault is in the sign-off run, and the clean-clone CI run of d697f19 took 57.4 minutes; a DTC sample takes 2.5 to 4.8 min of ngspice analysis time there (trtol 1 outside the timed spans), against 2 min; a corner's fit takes 12.8 / 17.6 / 19.2 min of CPU and 6.6 / 8.1 / 9.8 min of wall at tt / slow / fast in that run (model/fit.py --jobs 3 beside the rest of the sign-off run, schematic), so the fit's budget is missed at slow and fast, and by hand on a lighter load 14.4 / 17.3 / 20.6 min of CPU and 5.2 / 6.2 / 9.0 min of wall (doc/benches.md)
   * - DR31
     - minor
     - Cell 0 of the DTC has a narrower output PMOS and drives the fine bank, so its tap 0 to 1 step is 43.3 ps against 41.5 to 42.2 ps, and sample 2 at slow missed the step row there.
     - Identical coarse cells, the fine bank on its own buffer.
     - row dtc_step with 8 samples at every corner.
     - not built (comes with the crossbar and offset bank in the DTC)
   * - DR32
     - minor
     - The model's parameter files were fitted on circuits older than the widened DTC cells.
     - The model bench refits at every corner in the sign-off run; committed parameter files name the commit and command that wrote them.
     - model rows in the sign-off run.
     - met: the model bench refits at every corner in the sign-off run, and model/params/tt.txt, slow.txt and fast.txt are written by model/fit.py with the commit of circuits/ and the command in their first line
   * - DR33
     - serious
     - After a skip the ring edge stands twice the raw skew from the injected edge, so with -30 ps of raw skew at fast the mux passes a runt into the ring once every 16 cycles.
     - Raw skew within ±15 ps at every corner and crossing; t resets to mid-code; the select window open from 40 ps before to 40 ps after the injected edge at fast.
     - pulser bench lead and trailing margin at every corner; logic and model case with a skip at both raw-skew limits.
     - not built (comes with the offset calibration)
   * - DR34
     - serious
     - Skips at M = 16 or 256 alias with the FCW's power-of-two patterns, so one polarity or one pair of DTC codes takes every skip.
     - Skips at a pseudo-random cycle of each window; a bank code for each polarity.
     - model and logic cases at 24.5 and 24.515625 with a planted 2 ps polarity skew, boundary error and 2 % gain error.
     - not built (comes with the offset calibration)
   * - DR35
     - serious
     - A sign integrator steps t at every skip, so t wanders ±1.6 ps and the settled code leaves the ±4 LSB lock window.
     - Bank steps of at most 0.5 ps; an up/down counter that steps t at a net count of four; calibration from the first lock.
     - model row lock_time with the calibration running; logic bench lock within 50 µs from presets 30 LSB off.
     - not built (comes with the offset calibration)
   * - DR36
     - serious
     - In a 40-cycle transistor run skips give one or two decisions, and an idle injection pair that still takes its edge couples 1 to 1.5 ps into the mux.
     - The injection branch is held still in a skipped period; the lock run holds t with no skips; the comparison run forces one skip with t four steps off on either side.
     - mux bench of the idle pair's coupling; the two forced-skip signs in the comparison run at every corner.
     - not built (comes with the offset calibration)
   * - DR37
     - serious
     - Removing the code-line kit cells saves at most 11 %, the crossbar and bank add about 40 MOS, and 40 s a cycle needs Newton cut from 4.3 to about 3 iterations a point.
     - CPU budget of 60 s a cycle now and 40 s as the aim; whole transistor runs while each fits in 40 cycles and 45 minutes of wall time, else the specification's pair of runs.
     - CPU per reference cycle printed at every corner; CI time of every landing.
     - partly met: a reference cycle costs 45 / 44 / 71 s of CPU at tt / slow / fast in the clean-clone CI run of d697f19 (schematic), within 60 s at tt and slow and short of 40 s; the code lines now go through a bridge and the logic's output resistance, which keeps the Newton work and takes about a fifth off the CPU of an iteration; reltol 2e-3 and xtrtol=7 each move the ring by more than 0.02 % or the DTC by more than 0.2 ps somewhere, so neither is in; at fast, where 40 cycles would take over an hour, the specification's pair of runs serves (doc/benches.md, Loop bench)
   * - DR38
     - serious
     - The whole deck dies on the HBT self-heating model (a NaN temperature, then "timestep too small" on xring.xqr1), at fast at 357.7 ns and at tt on a near-integer channel.
     - Find the device and trial point where the thermal node goes bad and remove the cause; self-heating stays on.
     - the loop at tt on six channels outside the project's set; every sign-off run at every corner finishes.
     - open: the cause is found, wild Newton trial points that ngspice restarts from (doc/failures.md, Closed loop), but ngspice 45 offers no bound on the transient Newton step and self-heating stays on; of six runs at tt on channels outside the project's set five ran through and the one at 20.03 stopped; the tt lock run starts on a reference 1 ps late, since on the unshifted reference it stopped at 101.0 ns in every sign-off run, and a run that stops before its first reference edge runs once more on the fit's operating-point path, which the fast short run needed in the clean-clone CI run of d697f19; every loop run of that CI run finished
   * - DR39
     - serious
     - At slow, -40 °C and 2.375 V the first CML cell's tails fall a third short; div_out stops.
     - First cell clocked through MIM caps from a line 0.36 vcc under vcc.
     - row divider_slow_cold.
     - met (divider bench, schematic)
   * - DR40
     - serious
     - The fit fitted band 32, the model preset band 31, 0.6 % off across the top carry; the slow lock run only walked.
     - Fit about the band the search ends on.
     - row lock at slow.
     - met (loop bench, schematic)
