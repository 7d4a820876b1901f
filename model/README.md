# JORIM real-number model

jorim_model (model/jorim_model.sv) holds jorim_logic and the analog blocks as equations, one reference period at a time. It runs in Verilator (`verilator --binary --timing --timescale 1ps/1fs`) and reads one parameter file per corner, written by model/fit.py (tests/cases/model_params_tt.txt holds typical figures for the tests).

## Interface

Another top instantiates jorim_model and drives the logic's APB bus on the falling edge of clk, as tests/logic/tb_common.svh does. The parameter file comes from the module parameter PARAM_FILE or, when that is empty, from the plusarg +params=FILE. Times are in ps.

| Port | Dir | Type | Meaning |
|---|---|---|---|
| rst_n | in | logic | jorim_logic's asynchronous reset |
| psel, penable, pwrite, paddr[7:0], pwdata[31:0] | in | logic | APB of jorim_logic |
| prdata[31:0], pready | out | logic | APB read data |
| temp_c | in | real | die temperature, moves the ring through ring_tc_per_k |
| ref_shift_ps | in | real | reference edges later by this much (a phase step), read at each falling edge of the reference |
| ring_shift_ppm | in | real | planted ring frequency offset |
| trim_ps | in | real | TDC sampling instant moved by this much while dtc_trim is set |
| div_override_mhz | in | real | when positive, div_out runs at this frequency instead of from the ring |
| polarity_error_ps | in | real | planted delay of the injected edge when s = 1 |
| dtc_gain_error_pct | in | real | planted gain error of the DTC's tap and fine delay |
| fine_bit, fine_bit_error_ps | in | int, real | planted extra delay while DTC fine bit fine_bit is set (-1 for none) |
| record_edges | in | logic | write every rising ring edge to the file named by +edges=FILE |
| clk | out | logic | inverted reference, the logic's clock |
| div_out, tdc_q | out | logic | divider output and TDC decision into the logic |
| band, fine, dtc_tap, dtc_fine, dtc_s, dtc_trim, inj_en, div_p, lock | out | logic | jorim_logic's outputs |
| cycle | out | int | reference edges sampled so far, incremented at the TDC's sampling instant |
| ref_edge_ps, inj_edge_ps | out | real | reference edge and injected edge of the last cycle |
| edge_error_ps | out | real | t_rec − t_inj of the last cycle (the ring's own edge against the injected edge) |
| edge_injected | out | logic | the last edge was injected |
| half_periods, half_periods_expected | out | int | ring half-periods between the last two injected edges, and 2N + a from the modulators (0 when either edge was not injected) |
| slips | out | int | injected cycles so far whose half_periods differed from half_periods_expected |
| div_periods | out | int | modulus of the divider cycle that started last |

jorim_logic's internals stay reachable as model.logic_core, and the last edge's decision and codes as model.edge_early, edge_s, edge_a, edge_tap and edge_fine.

## Equations

For reference edge k the reference rises at t_ref[k] = k·Tref + ref_shift_ps, and the DTC code that the logic put out on the falling edge before it gives

D[k] = dtc_pedestal_ps + dtc_tap_ps[tap] + dtc_fine_ps[fine], and t_inj[k] = t_ref[k] + D[k].

The ring is a phase counted in half-periods, with rising edges on even counts. Its frequency is

f = (c0 + c1·x + c2·x² + c3·x³) · (1 + t1·ΔT + t2·ΔT²), with x = band + fine · ring_fine_weight and ΔT = T − temp_c.

A code change at the logic's clock edge reaches x after ring_step_delay_ps and then settles with ring_step_tau_ps. Since x relaxes exponentially, each power of the cubic integrates in closed form, and the divider and edge times come from Newton steps on that integral.

The two mux offsets are indexed by the polarity s[k] of the edge that is replaced, as the fit measures them with two injections of opposite polarity. They split into a common path skew c = (m0 + m1)/2 and a duty term δ = (m1 − m0)/2, by which falling edges run late. After an injection of polarity p at t_inj[k−1], the ring's own edge of polarity q lands at

t_rec = t_inj[k−1] + (2N + a)·Tv/2 + c + (q − p)·δ,

which is mux_offset_ps[s[k]] whenever the polarity changes, and c when it does not. The TDC samples at t_s = t_inj[k] + tdc_offset_ps[s[k]] (plus trim_ps while dtc_trim is set). t_rec[k] is the edge of polarity s[k] nearest t_s, and

tdc_q = (t_rec[k] < t_s) XOR s[k],

so the logic's e = tdc_q XOR s is 1 for an early ring edge. The injection then moves the ring's phase onto the injected edge, and the index of the replaced edge advances by 2N + a[k−1] in every cycle without a slip.

The divider counts rising edges and rises after 16 + div_p ring periods, with div_p read just after its own rising edge as the logic's modulus accumulator sets it. Its falling edge comes halfway through the cycle.

Note what this does to the output. In lock the ring's own edge reaches the mux's input tdc_offset_ps after the injected edge, and the mux's recirculating path is slower than its injected one by −c, so every injection pulls the ring's phase forward by tdc_offset − c (about 48.7 ps with the typical figures). The locked fine code therefore sits about 0.5 % (some 100 fine LSB) below the free-running code for the channel, as the transistor loop showed, and the output's edge error is a sawtooth at the reference frequency, which sets the reference spur.

The model is noiseless and has no temperature term in the DTC, and a fine-code step moves the ring without the transient kick seen on the fine-step bench.

## Rows

`python3 model/run.py --params FILE --run DIR` (or `make model` on the typical file) builds the Verilator binary of model/model_top.sv once into build/model/obj and runs it with plusargs, two runs at a time. model_top resets the logic, writes the registers through APB, starts cold or from presets, and writes a per-cycle trace and the rising edge times on request. model/modelmeas.py holds the measurements.

| Row | How it is run |
|---|---|
| converged codes (model.band, fine, g, k, w, band_step) | cold start at 24.515625, 80000 reference cycles: band and fine search, band-step measurement, lock and LMS. Every run but the ramps runs at the corner's temperature, temp_c of the parameter file |
| model.lock_time_us | worst of 24.0, 24.01 and 24.515625, each started from its own cold run's codes with a reference step of 0.35 of an output period 8 cycles after injection-on (at least 100 ps, printed as start_error_ps), from injection-on to lock |
| model.frac_spur_dbc | worst of 24.002, 24.01, 24 + 1/64, 24.99 and 24.998: from 2^15 reference cycles of rising edges, 4096 cycles after lock, the largest line of the edge-time error's spectrum (flat-top window, best straight line removed) from 30 kHz to half the output frequency, the reference and its harmonics left out; close_spur gives the largest line below half the reference frequency |
| model.ref_spur_dbc | the line at the reference frequency in the same spectra, worst channel |
| model.ramp_slips | 24.515625 from codes converged by a cold start at -40 °C, as a user would lock at the ramp's first temperature, 20000 cycles held, then 10^6 cycles ramped linearly to 125 °C. A second ramp starts one band lower with the fine code that band needs at -40 °C, or one band higher where that code would lie above 870, too near the band controller's threshold of 895, so that it starts off the home band (model.ramp_other_band_run = 0 says neither fitted). Slips are cycles whose ring ran other than 2N + a half-periods between injections, or whose edge error moved more than half an output period from its median, summed over both ramps |

model_top takes these plusargs:

| Plusarg | Default | Meaning |
|---|---|---|
| +params=FILE | required | the corner's parameter file |
| +fcw=X | required | channel, written to FCW |
| +start=cold or preset | cold | preset sets start-from-presets in CONTROL |
| +band, +fine, +g, +k, +w, +band_step | reset values | presets written through APB (band_step also sets its valid bit) |
| +window, +loop_gain | reset values | WINDOW and LOOP_GAIN (hex) |
| +cycles=N | 20000 | reference cycles to run |
| +step_ps, +step_after | 0, 3 | reference phase step, in cycles after injection-on |
| +temp, +temp_stop, +ramp_start, +ramp_cycles | 27, +temp, 0, 0 | temperature held at +temp, then ramped linearly from ramp_start cycles after injection-on |
| +trim_ps, +trim_on, +trim_off | 0, none, none | TDC clock trim size, and the cycles after injection-on at which TRIM is written to 1 and back to 0 (run.trim_on_cycle and run.trim_off_cycle give the cycles at which dtc_trim changed) |
| +polarity_error_ps, +dtc_gain_error_pct, +fine_bit, +fine_bit_error_ps, +ring_shift_ppm | none | planted errors |
| +trace=FILE | none | one line a cycle, columns as in modelmeas.TRACE_COLUMNS |
| +edges=FILE, +edges_after_lock, +edges_cycles | none | rising edge times for edges_cycles cycles from edges_after_lock cycles after lock |

A sideband of 20·log10(φ/2) dBc stands for a phase deviation of peak φ, so 1 ps of sinusoidal edge modulation at 2.45 GHz reads -42.3 dBc.

## Results

From model/run.py on the files that model/fit.py fitted from the schematic block decks at each corner (model/params/CORNER.txt, circuits/ at a83b8e4), model figures at the corner's temperature:

| Figure | tt | slow | fast |
|---|---|---|---|
| lock_time_us, worst of three channels | 10.32 | 10.32 | 10.32 |
| frac_spur_dbc, worst channel | -39.07 (24.998) | -19.74 (24.998), missed | -21.25 (24.998), missed |
| ref_spur_dbc (stretch), worst channel | -16.79 (24.998) | -15.42 (24.015625) | -18.72 (24.99) |
| ramp_slips, both ramps | 0 (3 and 2 band steps) | 0 (8 and 9 band steps) | 0 (1 and 0 band steps) |
| converged codes at 24.515625 | band 13, fine 618.75, g 661.3, K 68.2, w -1.8, band step 355 | band 31, fine 440, g 631.1, K 96.0, w 1.5, band step 330 | band 4, fine 700, g 854.8, K 65.6, w 0.8, band step 344 |
| home ramp's start at -40 °C | band 12, fine 599 | band 22, fine 448 | band 4, fine 700 |

The slow corner misses the fractional spur row at every channel (-19.7 to -21.5 dBc), since the DTC's fine curve on today's circuits saturates at slow and no longer covers a tap step, so the LMS settles at K = 96 (doc/benches.md, Model parameters). The fast corner misses it at 24.002 and 24.998 (-22.5 and -21.3 dBc, the other channels -32.0 to -33.1 dBc), where a cold start near an integer leaves the LMS's g low (doc/failures.md, Model). The fast file carries the temperature law of the file before it. run.py runs two at a time, which halves the wall time.

From `make model` on tests/cases/model_params_tt.txt, the typical figures of the schematic block decks with estimated temperature and fine-step terms (model, not a corner fit):

| Figure | Value |
|---|---|
| converged codes at 24.515625 | band 13, fine 646, g 629.8, K 58.4, w -3.6, band step 354 |
| lock time | 10.32 µs on all three channels (the first lock window), phase error at the step 142 to 146 ps |
| worst fractional spur | -40.6 dBc at 24.99, 1 MHz beside the 12th reference harmonic; close-in -45.1 dBc at 200 kHz (24.002) |
| reference spur | -18.3 dBc |
| ramp slips | 0 and 0; no lock loss, one band step in the second ramp |
| CPU | 14 to 30 µs a reference cycle, 14 to 30 s a ramp, depending on the machine's load; all rows in 1 to 2 min on two cores |

The reference spur comes from the 48.7 ps pull at every injection described above, and doc/plots/model_spur_tt.png shows that sawtooth and its spectrum at 24.01 (`make model-plot` redraws it after `make model`). A band step moves the band one reference cycle ahead of the fine code's correction, which moves the ring's edge 114 ps off its settled place for one cycle in the second ramp.
