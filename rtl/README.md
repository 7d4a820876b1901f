# JORIM logic

The logic is one synthesisable module, jorim_logic, clocked by the inverted reference, so every register moves on the reference's falling edge, after the TDC has resolved the last edge. The div_out counter and the divider modulus accumulator run on div_out, and the only crossing back is the Gray-coded count through a two-flop synchroniser.

At start-up the band controller searches the band and then the fine code by counting div_out over the lock window, and then measures the fine-code change that one band step needs. In lock a band step and its fine-code shift take effect on the same clock. Injection then starts, and the fine loop, the LMS and lock watch run side by side. A preset start loads band, fine, g, K and w, and BAND_STEP with its valid bit from an earlier band search, and goes straight to injection. Without a valid BAND_STEP the band is never stepped in lock, so a drift that runs the fine code to a rail drops lock and the searches run again. A failed start or a loss of lock restarts through the searches, whatever the start mode, until new band or fine presets are written. An FCW write drops lock at once, discards the count window, rescales g by FCW_old/FCW_new and restarts acquisition.

The divider divides by the FCW on average, so a window of W reference cycles counts W div_out edges at the right frequency. Lock needs a count within ±1 of W and the fine code within ±16 LSB of its value at the window start, since the locked code sits at a different level for each polarity s (7.4 LSB apart at slow). The searches accept a count within W/1024 (at least 1), which is the 0.1 % of the specification only for W ≥ 1024.

## Modules

| Module | Clock | Content |
|---|---|---|
| jorim_logic | clk, div_out | top level, decision pipeline (e[k] = tdc_q XOR s[k] with the s, r and tap of edge k) |
| registers | clk | APB slave, map below |
| sequencer | clk | start, searches, injection, restarts, rescale |
| band_control | clk | band and fine searches, band-step measurement, band steps in lock |
| modulators | clk | modulo-2 accumulator, first-order ΔΣ, DTC code and tap/fine split |
| fine_loop | clk | 10.6-bit fine accumulator, acquisition gain for a register-set count of decisions after injection starts |
| lms | clk | g, K and w calibration, serial g rescale |
| lock_detect | clk | lock, loss of lock, 8192-cycle attempt limit |
| count_window | clk | back-to-back count windows |
| div_counter | div_out, clk | Gray counter and synchroniser |
| divider_modulus | div_out | modulus accumulator, div_p |
| reset_sync | both | reset release on the second edge of each clock |

## DTC code

The code for edge k, in DTC steps, is pedestal + g·(1 − r[k])/2 + w when s[k] = 1, and the same with −w when s[k] = 0. The tap is the number of thresholds (2i + 3)·K/2 (i = 0 to 10) below the code, and the fine code is the rest, code − tap·K, rounded and held to 0 to 127. This keeps the fine code between K/2 and 3K/2 except at the first and last taps. With the logic's own g and K describing an ideal DTC, Tref + D[k+1] − D[k] = (2N + a[k])·Tv/2 holds within one DTC step on every edge (tests/logic/tb_identity.sv).

The LMS updates, with e = 1 for an early ring edge and step sizes 2^−μ:

| Parameter | Regressor of edge k | Update when e = 1 | Limits |
|---|---|---|---|
| g | r[k−1] − r[k] | g decreases | 64 to 2048 |
| w | s[k] − s[k−1] | w decreases | −127 to 127 |
| K | tap[k] − tap[k−1] | K increases | 32 to 96 |

Updates run once the fine loop has left its acquisition gear, only on fractional channels, and never during a rescale. A parameter held at a limit sets the calibration failure flag, which a preset load clears.

## Register map

Byte addresses, 32-bit registers, zero-wait APB (pready is always 1). Fixed-point fields are unsigned unless marked signed.

The addresses, the field positions that the bench scripts share and the width and fraction bits of every fixed-point field (FCW_WIDTH and FCW_FRACTION, and the same for FINE, G, K and W) are defined once, in the package jorim_registers_pkg (rtl/jorim_registers_pkg.sv). The RTL, the logic testbench files and the model import it, the loop and logic scripts read it through bench/common/register_map.py, and tests/test_register_map.py checks this table against it.

| Address | Name | Access | Field | Reset |
|---|---|---|---|---|
| 0x00 | CONTROL | RW | [0] run, [1] start from presets, [2] LMS enable | 0x4 |
| 0x04 | FCW | RW | [20:0] FCW, 5.16, held to 20.0 to 30.0 on write | 24.0 |
| 0x08 | PRESET_BAND | RW | [5:0] band | 32 |
| 0x0C | PRESET_FINE | RW | [15:0] fine code, 10.6 | 512.0 |
| 0x10 | PRESET_G | RW | [18:0] g, DTC steps per output period, 11.8 | 600.0 |
| 0x14 | PRESET_K | RW | [12:0] K, fine steps per coarse tap, 7.6 | 64.0 |
| 0x18 | PRESET_W | RW | [13:0] w, DTC steps, signed 8.6 | 0 |
| 0x1C | PEDESTAL | RW | [9:0] pedestal, DTC steps | 32 |
| 0x20 | BAND_STEP | RW | [9:0] fine codes per band step, [16] valid; written by the band search, and by software with the valid bit for a preset start, since without it a drift that runs the fine code to a rail drops lock and restarts the searches | 0 |
| 0x24 | LOOP_GAIN | RW | [2:0] acquisition shift, [6:4] tracking shift (step 2^−shift LSB), [15:8] acquisition decisions after injection starts | 1, 3, 64 |
| 0x28 | LMS_GAIN | RW | [3:0] μ of g, [7:4] μ of K, [11:8] μ of w | 2, 4, 5 |
| 0x2C | WINDOW | RW | [15:0] lock window in reference cycles, held to 64 to 32768 on write | 1024 |
| 0x30 | TRIM | RW | [0] TDC clock trim (dtc_trim) | 0 |
| 0x34 | STATUS | RO | [0] lock, [1] calibration failure, [2] search failure, [6:4] state | 0 |
| 0x38 | CODES | RO | [15:0] fine code 10.6, [21:16] band | |
| 0x3C | DTC_GAIN | RO | [18:0] working g, 11.8 | |
| 0x40 | DTC_RATIO | RO | [12:0] working K, 7.6 | |
| 0x44 | DTC_OFFSET | RO | [13:0] working w, signed 8.6 | |
| 0x48 | COUNT | RO | [15:0] div_out count of the last window | |
| 0x4C | DTC_CODE | RO | [3:0] tap, [14:8] fine, [16] s | |

Writes to PRESET_BAND or PRESET_FINE allow the next start to use the presets again. The state field reads 0 idle, 1 band search, 2 fine search, 3 band-step measurement, 4 injection, 5 rescale and 6 failed. A search that misses the tolerance three times, or four restarts in a row without lock, stops in state 6 until run is cleared or the FCW is written.

## Tests

`make logic-test` runs the testbench files in tests/logic/ under Icarus after a Verilator lint, and `make logic-synth` checks synthesis with Yosys. Each bench prints one PASS or FAIL line.

| Bench | Checks |
|---|---|
| tb_identity | range-reduction identity within one DTC step on every edge, s parity and a[k] count, at 24.515625 and 24.984375 |
| tb_window | window clamp to 64, counts at div_out of 64, 100 and 190 MHz, modulus 23 or 24 at 23.515625 and set just after div_out rises |
| tb_fcw_clear | lock drops on the cycle after an FCW write, window discarded, g rescaled, the new channel locks |
| tb_preset_loss | preset start without search, loss of lock runs the searches, band-step correction measured, failed preset start searches |
| tb_band_step | no band step without a valid correction, steps up and down once it is valid, band and fine code move on the same clock |
| tb_gear | LOOP_GAIN reset value, acquisition steps for the set count of decisions, then tracking steps, both directions |
| tb_lms | g, K and w converge against a timing model with 10 % gain, 3 % ratio and 5 ps polarity errors; no update on 24.0; calibration failure flagged |
| tb_reset | no unknown output during reset, before the first div_out edge, or over 3000 cycles after |
| tb_lock_levels | lock at 24.002 with the locked code 8 LSB apart for the two polarities, no lock during a 200 LSB pull-in, none with levels 24 LSB apart |

## Logic bench around the model

model/logic_bench.sv closes the logic's loops around the real-number model (jorim_model) and runs in Verilator on the model's typical parameters (tests/cases/model_params_tt.txt). model/logic_reset.sv resets jorim_logic in Icarus with every input driven and counts the output bits and register bits that read x or z. `make logic-bench` runs both through model/logic.py, which signoff runs as bench logic and which prints reset_unknowns, cases and failures.

Each case prints one line with its verdict, and a missed check prints its own line. Besides its own checks, every count window that the logic closes is counted again from div_out's edges between the same two clock edges, and a difference of more than one is a miss of the case that is running.

| Case | Run | Checks |
|---|---|---|
| cold_start | 24.515625 from reset presets, then 30000 cycles in lock | band search, fine search and step measurement seen, lock, band-step correction within 25 codes of the model's 1/ring_fine_weight, no slip, count 1024 ± 1; its codes are the presets of the later cases |
| preset_start | converged presets, reference stepped by 0.35 of an output period 3 cycles after injection-on | no search, lock within 5000 cycles (50 µs), no slip, s toggles, no calibration failure |
| band_step_lock | cold start, then the ring slowed by 1 ppm a cycle | one band step up, fine code moved by the measured correction, edge error within 40 ps of its value before the step over 64 edges, lock held |
| band_step_preset | preset start with the correction from BAND_STEP (DR23), same drift | as band_step_lock, and no search |
| loss_restart | preset start, then the ring 4 % slower | lock lost, searches run again, relock, codes moved up, count 1024 ± 1 |
| channel_change | preset start, LMS held, FCW to 24.984375 | lock drops on the next clock, rescale state, g scaled by 24.515625/24.984375 within 0.01, relock without slip, s toggles |
| calibration_fail | preset start with 180 ps of planted polarity error | calibration failure flagged and held, a parameter at its limit |
| div_count_64, _100, _190 | div_out forced to 64, 100 and 190 MHz (DR10) | every window and COUNT within ± 1 of 1024 f_div/f_ref, no lock off 100 MHz |
| dr11_24.010, dr11_24.002 | cold start at the channel, then a preset start at -40 °C with 5 ps of polarity error and a 10 % DTC gain error, and a ramp to 125 °C over 10 ms (DR11) | lock held through the ramp, no slip, no calibration failure, then at 125 °C g within 3 % of the true gain and the jump of the edge error where s changes within 1.5 ps of the unplanted run |
| dr11_20.000 | as above at 20.0 | g, K and w exactly at their presets, lock held through the ramp |
| dr11_integer_ramp | 24.0, temperature ramped from 27 to 125 °C over 100000 cycles | fine code ramps by over 100 codes, g, K and w exactly at their presets, lock held through the ramp |
| identity_24.515625, identity_24.984375 | preset start with the LMS off, 8192 cycles (DR4) | Tref + D[k+1] − D[k] = (2N + a[k])·Tv/2 within one DTC step in the logic's own g and K on every injected edge, s flips on odd a[k], no slip, edge error spread under 0.1 Tv |

We plant a polarity error in the model as a delay of the injected edge with s = 1. Injection resets the ring's phase every cycle, so that error shows only on the edge after a change of s, and the DR11 cases judge the jump of the edge error at those edges against the steady edges. In the model at typical parameters the 5 ps error leaves a jump of -4.1 ps with the LMS off, and with it on the jump stays within 0.4 ps of the unplanted run.
