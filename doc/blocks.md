# Block interfaces

Every analog block is one subcircuit in circuits/NAME.sp. The loop deck connects them as below, and each block's own bench loads it with the next stage's real input (or that block's subcircuit once it exists).

## Supplies and levels

| Net | Value | Used by |
|---|---|---|
| vcc | 2.5 V ±5 % | HBT blocks (ring, tail DAC, cmos2cml, cml2cmos input side, TDC latch, CML divider cells) |
| vdd | 1.2 V ±5 % | CMOS blocks (DTC, pulser, CMOS divider cells, converter outputs, outbuf chain) |
| vss | 0 V | everything |

| Level | Meaning |
|---|---|
| CMOS | 0 to vdd, single-ended |
| CML | differential pair NAME_p/NAME_n, high level at vcc, swing 250 to 400 mV on each side |
| CML-EF | CML moved down by one emitter follower (high level near vcc − VBE) |

Every receiver of a CML signal does its own level shifting. No LV MOS device sees more than 1.32 V between any two terminals, and no npn13G2 sees more than 1.6 V VCE or less than 0.3 V.

## Ports

| Block | Subcircuit line | Inputs | Outputs |
|---|---|---|---|
| ring | `ring inj_p inj_n sel_p sel_n rec_p rec_n tap_p tap_n tail0 tail1 tail2 tail3 hold0 hold1 hold2 hold3 tail4 vcc vss` | inj, sel (CML, from cmos2cml), tail0..tail3 (sinks under the four delay stages' amplifier pairs), hold0..hold3 (sinks under their cross-coupled hold pairs), tail4 (sink under the mux's select pair) | rec (CML, stage 4 output, the mux's recirculating input, the TDC hangs here), tap (CML-EF from stage 2, to divider and outbuf) |
| tail DAC | `tail_dac band0..band5 fine0..fine9 tail0 tail1 tail2 tail3 hold0 hold1 hold2 hold3 tail4 vcc vdd vss` | band, fine (CMOS, from kit standard cells) | Sinks to the ring's ports of the same names. In each stage tailk + holdk is constant, and a higher code moves current from holdk to tailk, so frequency rises with both codes. tail4 carries the full stage current. |
| DTC | `dtc ref k0..k11 f0..f6 s trim ref_dtc inj tdc_clk vdd vss` | ref (CMOS), one-hot coarse tap k, binary fine f, polarity s, trim (CMOS) | ref_dtc (ahead of the pads, to the pulser), inj (after pad and reverser), tdc_clk (after pad, dummy TG and trim capacitor) |
| edge pulser | `edge_pulser ref_dtc en sel vdd vss` | ref_dtc, en (CMOS, injection enable) | sel window (CMOS) |
| cmos2cml | `cmos2cml in out_p out_n vcc vdd vss` | CMOS | CML |
| cml2cmos | `cml2cmos in_p in_n out vcc vdd vss` | CML | CMOS |
| TDC | `tdc clk_p clk_n d_p d_n q clk_cmos vcc vdd vss` | clk (CML, tdc_clk copy of cmos2cml), d (the ring's rec nodes), clk_cmos (tdc_clk itself, CMOS, clocks the output flop) | q (CMOS), 1 when d_p was above d_n at the sampling edge, held until the next sample has resolved |
| divider | `divider in_p in_n p0 p1 p2 p3 div_out vcc vdd vss` | ring tap (CML-EF), modulus p (CMOS, modulus 16 + p) | div_out (CMOS) |
| outbuf | `outbuf in_p in_n clk_out vcc vdd vss` | ring tap (CML-EF) | clk_out (CMOS into 100 fF) |

## Conventions

- Polarity. With sel high the mux passes inj_p to its output where rec_p passes with sel low. With s = 0 the DTC's rising edge reaches the mux as a rising edge of inj (inj_p − inj_n going positive) and replaces a rising edge of rec. With s = 1 the reverser inverts it, and it replaces a falling edge.
- Decision. e[k] = q XOR s[k] is 1 when the recirculating edge came early, so the fine code steps down.
- Code changes. DTC codes, s, band, fine and p leave their registers through kit standard cells, the DTC code and s on the reference's falling edge and p right after div_out rises.
- Wire loads are plain capacitors named cw_NET with the assumed wire in the comment. MOS devices carry as, ad, ps and pd.

## Logic

The logic is one synthesisable module, jorim_logic, clocked on the rising edge of clk. The chip feeds clk from the reference through an inverter, so every register moves on the reference's falling edge, about 4 ns after the TDC has resolved edge k. A second clock, div_out, runs the div_out counter and the divider's modulus accumulator.

| Port | Dir | Width | Meaning |
|---|---|---|---|
| clk | in | 1 | inverted reference, 100 MHz |
| rst_n | in | 1 | asynchronous reset, active low |
| div_out | in | 1 | divider output, second clock domain |
| tdc_q | in | 1 | TDC decision of the last edge |
| psel, penable, pwrite, paddr[7:0], pwdata[31:0] | in | | APB register access |
| prdata[31:0], pready | out | | APB read data |
| band | out | 6 | ring band code |
| fine | out | 10 | ring fine code (integer part of the 10.6-bit fine accumulator) |
| dtc_tap | out | 12 | one-hot coarse tap of the DTC |
| dtc_fine | out | 7 | DTC fine code |
| dtc_s | out | 1 | polarity s[k] |
| dtc_trim | out | 1 | TDC clock trim, from a register |
| inj_en | out | 1 | injection enable to the edge pulser |
| div_p | out | 4 | divider modulus minus 16, from the divider's own accumulator on div_out |
| lock | out | 1 | lock status |

The co-simulated wrapper (bench code, not product) holds jorim_logic, a preset loader that writes the registers through APB after reset from a file in the run folder, and one input vector and one output vector for d_cosim.
