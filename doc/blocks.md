# Block interfaces

Every analog block is one subcircuit in circuits/NAME.sp, and the top cell in circuits/jorim.sp joins them with their estimated wires. Each block's own bench loads it with the next stage's real input.

## Top cell

jorim_analog holds the DTC, the edge pulser and jorim_oscillator. jorim_oscillator is the ring with its tail DAC and every block that loads it (the three cmos2cml copies, the TDC, the divider and outbuf), so the band bench, the model's ring fit and the noise budget run the ring as the loop deck has it. The wires are estimated at about 0.2 fF/µm of M3 from the planned floorplan and sit inside the two subcircuits. The 100 fF load on clk_out is outside the cell. The logic drives every code line at vdd.

| Pin | Direction | Domain | Level | Function |
|---|---|---|---|---|
| ref | in | vdd | CMOS | 100 MHz reference |
| band[5:0] | in | vdd | CMOS | oscillator band |
| fine[9:0] | in | vdd | CMOS | fine code of the tail DAC |
| k[11:0] | in | vdd | CMOS, one-hot | DTC coarse tap |
| f[6:0] | in | vdd | CMOS | DTC fine code |
| s | in | vdd | CMOS | polarity of the injected edge, changed on the reference's falling edge |
| trim | in | vdd | CMOS | TDC clock trim, about 10 ps late when high |
| inj_en | in | vdd | CMOS | enables the select window |
| p[3:0] | in | vdd | CMOS | divider modulus less 16 |
| tdc_q | out | vdd | CMOS | TDC decision, 1 when rec_p was above rec_n at the sampling edge (the logic takes it with s) |
| div_out | out | vdd | CMOS | divided ring clock for the logic's counter |
| clk_out | out | vdd | CMOS | 2.0 to 3.0 GHz output, specified into 100 fF |
| vcc | supply | | 2.5 V ±5 % | HBT blocks |
| vdd | supply | | 1.2 V ±5 % | CMOS blocks |
| vss | ground | | 0 V | every block |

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

Every receiver of a CML signal does its own level shifting. No LV MOS device sees more than 1.32 V between any two terminals, except in the divider's clocked CMOS cells, whose held stack nodes are driven past the rails at fast, most at the lowest moduli. No npn13G2 sees more than 1.6 V VCE or less than 0.3 V.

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

## How the blocks work

### Ring

The ring is four delay stages and the multiplexer stage in a loop, closed with one twist. Each delay stage has an amplifier pair on tailk and a cross-coupled hold pair on holdk, both on the same rppd loads, and a 33 fF MIM across its outputs. The tail DAC keeps tailk + holdk constant, so the swing stays near 0.32 V at every code, and moving current from the hold pair to the amplifier pair makes the stage switch sooner, so the frequency rises with the code. The multiplexer stage has two input pairs on one load, the recirculating pair on stage 4's outputs (rec) and the injection pair on inj, and a select pair steers tail4 to one of them. sel reaches the select pair through a compensated divider that moves it down by about 0.19 vcc, below the input pairs. While sel is low the ring runs on its own edges, and while the select window is open the injected edge takes the place of the recirculating one. Two emitter followers on stage 2 give the tap (CML-EF) to the divider and outbuf, and the TDC's data pair sits directly on rec. A typical band sweep ran from 1.685 to 4.082 GHz (tt, schematic). Its deck was removed, and the band bench (bench/band/band.sp) now covers the span.

### Tail DAC

A PTAT core (an 8:1 npn13G2 pair, 11 µA at tt) and a VBE/R branch (21 µA at tt) are copied into a band unit and into a fine unit 384 times smaller, in the ratio that gives the flattest sum over temperature. The reference moves by 0.62 % from -40 to 125 °C at band 32 and fine 512 (bench/tail_dac/ring_dac_ref.sp, tt, schematic). Six band cells and ten fine cells, binary-weighted in units, each steer their current into one of two sums, the amplifier sum for a set bit and the hold sum for a clear one. A fixed 57 units always feed the amplifier sum, and we keep one unit on the hold sum so that the hold side never turns off. npn13G2 cascodes with their bases at vdd hold both sums near 0.4 V, and HV PMOS mirrors fold them up to vcc at three times their value into two npn13G2 diode lines. Each stage's amplifier and hold tails are four-emitter copies of those lines on one shared degeneration resistor, so a stage's total current stays put whatever the split. tail4 is fed from both sums, so it carries the full stage current. A higher band or fine code therefore moves current from holdk to tailk.

### DTC

The coarse line is a chain of twelve cells. A rising ref edge is launched at the cell whose one-hot tap k is set and then passes through every cell between it and the output, one coarse step each, to the fine stage. All pull-downs share one footer on ref, so while ref is low every cell rests with its output low, and a tap change on the reference's falling edge launches nothing. The fine stage loads the line's output node with seven binary-weighted banks of NMOS varactors, 64 fine steps to a coarse step and two coarse steps of fine range. A set bit holds its varactors' sources and drains at vss, so their channels invert and add load as the node rises, while a clear bit holds them at vdd, where they never invert. The cross-latched converter then makes a true and a complementary edge that leave together, because a pass gate stands in for one of the inverters and a weak inverter pair ties the two outputs. The true side is ref_dtc, which goes straight to the edge pulser. After one pad stage on each side, the inj path passes the polarity reverser (two transmission gates chosen by s), and the tdc_clk path passes a dummy reverser with one gate always on and the trim capacitor. With trim high tdc_clk comes 14.3 ps later and the TDC's clock pair, after its converter, 22.7 ps later (bench/dtc/dtc_delay.sp at tap 0, tt, schematic). A copy of that capacitor with its switch held off sits on inj, so both outputs match at trim = 0. At tap 6 and fine code 64 the delay from ref to inj is 628 ps (bench/dtc/dtc_delay.sp, tt, schematic).

### Edge pulser

The pulser opens the select window two gates after the rising edge of ref_dtc, through a NAND and an inverter, and closes it when the same edge has passed four small inverters and pulls the window enable low through a NOR. We take ref_dtc one pad stage ahead of inj, so the window opens before the injected edge reaches the mux and stays open past it. With en low the window enable is held low and sel never rises. With s = 0 the window opens 77 / 111 / 51 ps before the injected edge at tt / slow / fast and closes 78 / 42 / 99 ps before the ring's next edge at 3.0 GHz (bench/edge_pulser/pulser_window.sp, schematic).

### cmos2cml

The CMOS input is split into two gate drives, one through two inverters and one through a pass gate and an inverter, and weak keepers line the two up, so the LV NMOS pair never sees both gates low. The pair switches a 0.6 mA mirror tail into npn13G2 cascodes, whose collectors drive rppd loads at vcc and give about 0.32 V of CML swing (bench/cmos2cml/cmos2cml_tran.sp, tt, schematic). The cascode bases sit one VBE above vdd on a diode that returns its current into vdd, which keeps the pair's drains near vdd and every LV device under 1.32 V. Small bleeds keep the off cascode conducting, so it turns on again quickly. There are three copies, for inj, sel and tdc_clk.

### cml2cmos and outbuf

Emitter followers and a resistive divider bring the CML input down to about 1 V, where an LV NMOS preamp with rppd loads at vdd amplifies it. Two mirror stages facing opposite ways turn the preamp outputs into two single-ended signals, and inverters with a cross-coupled keeper restore full CMOS levels and keep the rising and falling outputs on the same path. An inverter drives the output, with a dummy on the other side so that the keeper sees equal loads. We take the bias from vcc, because a reference from vdd moved too much over corners. At 3.0 GHz and 250 mV of input swing the duty is 51.2 % (bench/cml2cmos/cml2cmos_tran.sp, tt, schematic). outbuf instantiates the same core (cml2cmos_core in circuits/cml2cmos.sp) behind its own divider and without the followers, since the ring tap is already one VBE down. The core's output inverter is the first stage of a taper of about 3.3 a stage that drives the 100 fF load. Its duty is 51.9 % at 3.0 GHz (bench/outbuf/outbuf_tran.sp, tt, schematic).

### TDC

The TDC clock comes from its own cmos2cml copy. Followers move it down by one VBE, and a small rppd and MIM delay it by the time that the latch's output lags its data, so the sampling instant lands on the clock crossing. While the clock is low, the 0.4 mA tail runs through the data pair on the ring's rec nodes and the latch tracks them. At the rising clock crossing the tail moves to the cross-coupled pair, which regenerates and holds the decision. A cml2cmos converts the latch output, and a kit flop clocked about 0.35 ns after clk_cmos, through a kit delay gate, captures it and holds q for the rest of the reference period. With the ring running free at 2.94 GHz, each of four decisions matched the sign of rec at the clock crossing (tt, schematic, in a deck since removed). The aperture bench (bench/tdc/tdc_aperture.sp) and the loop bench now cover the decisions.

### Divider

The divider is a chain of four 2/3 cells. Each cell divides its clock by 2, or by 3 once per output cycle when its p bit is set and the modulus signal from the next, slower cell is active, so the chain divides by 16 + p. The first two cells are CML latches whose NOR input stages compare single-ended inputs with vref, 105 mV under vcc, which gives a gate and a latch in one stage. The first cell takes the ring tap through 260 fF MIM caps onto a bias line 0.36 vcc under vcc, whose n side sits 27 mV under its p side so that the cell holds still without a clock. Its tails then lose the spread of VBE once, not twice, and keep 0.62 V at slow devices, -40 °C and 2.375 V against 0.75 V at tt (operating point of the band bench's deck, schematic). Followers take the first cell's output down to the second cell's clock level. A small converter brings the second cell's output to CMOS, and the last two cells are clocked CMOS latches. p0 and p1 reach the CML cells through static HV NMOS shifters, and the third cell's modulus output returns to the second cell through a faster shifter that settles within two input periods. div_out rises when the third cell's modulus output falls, and a p loaded right after one rise of div_out sets the cycle that starts at the next rise.

## Conventions

- Polarity. With sel high the mux passes inj_p to its output where rec_p passes with sel low. With s = 0 the DTC's rising edge reaches the mux as a rising edge of inj (inj_p − inj_n going positive) and replaces a rising edge of rec. With s = 1 the reverser inverts it, and it replaces a falling edge.
- Decision. e[k] = q XOR s[k] is 1 when the recirculating edge came early, so the fine code steps down.
- Code changes. DTC codes, s, band, fine and p leave their registers through kit standard cells, the DTC code and s on the reference's falling edge and p right after div_out rises.
- Wire loads are plain capacitors named cw_NET with the assumed wire in the comment above them. MOS devices carry as, ad, ps and pd.
- Size reasons. The reason for a size sits at the end of its device line after ` $ `, and only on lines that end in a name=value parameter. netgen does not know inline comments, so it takes the last word of a comment on a parameterless instance for the subcircuit's name and turns a commented capacitor into a device of class `$`. Wire capacitors and parameterless instances get their comment on the line above.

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

The co-simulated wrapper (bench code, not product) holds jorim_logic, a preset loader that writes the registers through APB after reset from a file in the run folder, and one input vector and one output vector for d_cosim. Each line of the file is a flag nibble, an address byte and a data word: flag 1 writes the word, and flag 3 holds the lines after it until the word gives the reference cycles since injection came on (the loop bench's comparison run steps the trim that way).
