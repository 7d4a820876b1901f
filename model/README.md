# JORIM real-number model

jorim_model (model/jorim_model.sv) holds jorim_logic and the analog blocks as equations, one reference period at a time. It runs in Verilator (`verilator --binary --timing --timescale 1ps/1fs`) and reads one parameter file per corner, written by benches/model_fit.py (tests/cases/model_params_tt.txt holds typical figures for the tests).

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

jorim_logic's internals stay reachable as model.logic_core.

## Equations

For reference edge k the reference rises at t_ref[k] = k·Tref + ref_shift_ps, and the DTC code that the logic put out on the falling edge before it gives

D[k] = dtc_pedestal_ps + dtc_tap_ps[tap] + dtc_fine_ps[fine], and t_inj[k] = t_ref[k] + D[k].

The ring is a phase counted in half-periods, with rising edges on even counts. Its frequency is

f = (c0 + c1·x + c2·x² + c3·x³) · (1 + t1·ΔT + t2·ΔT²), with x = band + fine · ring_fine_weight and ΔT = T − temp_c.

A code change at the logic's clock edge reaches x after ring_step_delay_ps and then settles with ring_step_tau_ps. Since x relaxes exponentially, each power of the cubic integrates in closed form, and the divider and edge times come from Newton steps on that integral.

The mux offsets split into a common path skew c = (m0 + m1)/2 and a duty term δ = (m0 − m1)/2. After an injection of polarity p at t_inj[k−1], the ring's own edge of polarity q lands at

t_rec = t_inj[k−1] + (2N + a)·Tv/2 + c + (q − p)·δ,

which is mux_offset_ps[p] whenever the polarity changes, as it does in the fit's two injections. The TDC samples at t_s = t_inj[k] + tdc_offset_ps[s[k]]. t_rec[k] is the edge of polarity s[k] nearest t_s, and

tdc_q = (t_rec[k] < t_s) XOR s[k],

so the logic's e = tdc_q XOR s is 1 for an early ring edge. The injection then moves the ring's phase onto the injected edge, and the index of the replaced edge advances by 2N + a[k−1] in every cycle without a slip.

The divider counts rising edges and rises after 16 + div_p ring periods, with div_p read just after its own rising edge as the logic's modulus accumulator sets it. Its falling edge comes halfway through the cycle.
