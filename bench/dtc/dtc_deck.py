#!/usr/bin/env python3
"""Write bench/dtc/dtc.sp, the DTC bench that steps its code once a reference period."""

import argparse
import sys
from pathlib import Path

TAPS = 12
FINE_BITS = 7
FINE_CODES = 1 << FINE_BITS
SWEEP_TAP = 1
# fine 0, each bit alone, three codes that pin the curve's bow, and the top code
BOW_CODES = (31, 63, 96)
SWEEP_FINES = (0,) + tuple(1 << bit for bit in range(FINE_BITS)) + BOW_CODES + (FINE_CODES - 1,)
TAP_FINES = (0, FINE_CODES - 1)
WARM_UP = 2

# A 3.6 ns period cut every delay by 3.0 to 4.5 ps against 10 ns, by code, and saved no CPU,
# since the edges and not the rests take the time points.
PERIOD_NS = 10.0
FIRST_EDGE_NS = 0.3
EDGE_PS = 30
CLOCK_TO_CODE_NS = 0.2
TRTOL = 0.2
LOOSE_TRTOL = 1.0
MAX_STEP_NS = 0.2

# wires from the logic and to the next stages, M3 at about 0.2 fF/um
WIRES = ([("ref", 8, "reference pin to the DTC, 40 um")]
         + [(f"k{i}", 6, "logic to DTC, 30 um") for i in range(TAPS)]
         + [(f"f{i}", 6, "logic to DTC, 30 um") for i in range(FINE_BITS)]
         + [("s", 6, "logic to DTC, 30 um"), ("trim", 6, "logic to DTC, 30 um"),
            ("ref_dtc", 3, "DTC to pulser, 15 um"), ("inj", 4, "DTC to its converter, 20 um"),
            ("tdc_clk", 6, "DTC to its converter and the TDC flop, 30 um"), ("sel", 3, "pulser output, 15 um (its converter loads the pulser, not the DTC)")]
         + [(f"{net}_{side}", 4, "converter to mux or TDC, 20 um") for net in ("inj", "clk") for side in "pn"])


def sequence(polarities=(0, 1), tap_ends=True):
    """(tap, fine, s) for every reference edge, warm-up edges first. For each polarity, the sweep
    tap at its fine codes, then both fine ends of every other tap."""
    codes = [(SWEEP_TAP, 0, polarities[0])] * WARM_UP
    for polarity in polarities:
        codes += [(SWEEP_TAP, fine, polarity) for fine in SWEEP_FINES]
        if tap_ends:
            codes += [(tap, fine, polarity) for tap in range(TAPS) if tap != SWEEP_TAP for fine in TAP_FINES]
    return codes


def pwl(levels, period, first, change):
    """PWL text of a CMOS bit that takes levels[n] from the falling edge before edge n."""
    points = [f"0 {{vdd*{levels[0]}}}"]
    for n in range(1, len(levels)):
        if levels[n] != levels[n - 1]:
            start = first + (n - 0.5) * period + change
            points.append(f"{start:.3f}n {{vdd*{levels[n - 1]}}}")
            points.append(f"{start + EDGE_PS * 1e-3:.3f}n {{vdd*{levels[n]}}}")
    lines, line = [], "PWL("
    for point in points:
        if len(line) + len(point) > 90:
            lines.append(line.rstrip())
            line = "+ "
        line += point + " "
    lines.append(line.rstrip() + ")")
    return lines


def source(name, levels, period):
    if all(level == levels[0] for level in levels):
        return [f"V{name} {name}_src 0 {{vdd*{levels[0]}}}"]
    text = pwl(levels, period, FIRST_EDGE_NS, CLOCK_TO_CODE_NS)
    return [f"V{name} {name}_src 0 {text[0]}"] + text[1:]


def compose(name, values):
    return [f"compose {name} values " + " ".join(str(value) for value in values)]


def deck(period=PERIOD_NS, trtol=TRTOL, max_step=MAX_STEP_NS, codes=None, loose_trtol=LOOSE_TRTOL):
    codes = codes or sequence()
    edges = len(codes)
    stop = FIRST_EDGE_NS + edges * period
    taps = [[1 if tap == i else 0 for tap, _, _ in codes] for i in range(TAPS)]
    fines = [[(fine >> b) & 1 for _, fine, _ in codes] for b in range(FINE_BITS)]
    polarity = [s for _, _, s in codes]

    out = ["* DTC delay by fine bit and tap end at both polarities under mismatch, written by bench/dtc/dtc_deck.py", ""]
    out += ["Vdd vdd 0 {vdd}", "Vcc vcc 0 {vcc}", "Vss vss 0 0", ""]

    out += ["* reference through a kit buffer",
            f"Vref ref_src 0 PULSE(0 {{vdd}} {FIRST_EDGE_NS}n {EDGE_PS}p {EDGE_PS}p "
            f"{period / 2 - EDGE_PS * 1e-3:.3f}n {period}n)",
            "Xrefbuf ref ref_src vdd vss sg13g2_buf_4", ""]

    out += ["* codes, changed after each falling reference edge",
            "* Each bit comes through about 2 kOhm of rppd, the output resistance of a small kit buffer.",
            "* Twenty kit buffers would add 80 MOS devices to the 200 that the run evaluates."]
    for i in range(TAPS):
        out += source(f"k{i}", taps[i], period)
    for b in range(FINE_BITS):
        out += source(f"f{b}", fines[b], period)
    out += source("s", polarity, period)
    for name in [f"k{i}" for i in range(TAPS)] + [f"f{b}" for b in range(FINE_BITS)] + ["s"]:
        out.append(f"Xr{name} {name}_src {name} vss rppd w=0.5u l=4u")
    out += ["Xtrim trim vdd vss sg13g2_tielo", ""]

    ports = " ".join([f"k{i}" for i in range(TAPS)] + [f"f{b}" for b in range(FINE_BITS)])
    out += [f"Xdtc ref {ports} s trim ref_dtc inj tdc_clk vdd vss dtc", ""]

    out += ["* next stages",
            "Xen en vdd vss sg13g2_tiehi",
            "Xpulser ref_dtc en sel vdd vss edge_pulser",
            "Xc2c_inj inj inj_p inj_n vcc vdd vss cmos2cml",
            "Xc2c_clk tdc_clk clk_p clk_n vcc vdd vss cmos2cml", ""]

    out += ["* wires"]
    out += [f"cw_{net} {net} 0 {cap}f $ {what}" for net, cap, what in WIRES]
    out.append("")

    warm_end = FIRST_EDGE_NS + WARM_UP * period
    out += ["* trtol sets the step on every edge (3 to 10 ps). The default timed every edge 61 ps late.",
            f"* Each timed edge runs at trtol={trtol:g} from its reference edge to the first time point past",
            f"* its injected edge, and the rest of the period at trtol={loose_trtol:g}.",
            "* The cap only acts while the circuit rests between edges. A 1 ns cap stopped a fast run",
            "* on a timestep too small at a reference edge, since the smallest step is 1e-11 of the cap.",
            f".options method=trap trtol={trtol:g}",
            f".tran 5p {stop:.3f}n 0 {max_step:g}n",
            ".control",
            f"let window = {period / 2:g}n"]
    out += ["", "* codes of every edge"]
    out += compose("tap", [tap for tap, _, _ in codes])
    out += compose("fine", [fine for _, fine, _ in codes])
    out += compose("polarity", polarity)
    out += ["",
            "* warm-up edges",
            f"option trtol={loose_trtol:g}",
            f"stop when time = {warm_end:.3f}n",
            "run",
            f"let first = {WARM_UP}",
            "* A stopped transient starts again from zero on resume, so the loop must not go on.",
            f"if time[length(time)-1] < {warm_end:.3f}n - 1p",
            "  echo dtc_stopped 0",
            f"  let first = {edges}",
            "end",
            "let half = v(vdd)[0]/2",
            "",
            "* timed edges",
            "let n = first",
            f"while n < {edges}",
            f"  let launch = {FIRST_EDGE_NS}n + n*{period}n",
            "  let limit = launch + window",
            "  delete all",
            "  if polarity[n] = 0",
            "    stop when v(inj) > $&half",
            "  else",
            "    stop when v(inj) < $&half",
            "  end",
            "  stop when time = $&limit",
            f"  option trtol={trtol:g}",
            "  resume",
            "  if time[length(time)-1] < launch + 1p",
            "    echo dtc_stopped $&n",
            "    break",
            "  end",
            "  delete all",
            f"  option trtol={loose_trtol:g}",
            f"  let next = {stop:.3f}n",
            f"  if n < {edges - 1}",
            f"    let next = launch + {period}n",
            "    stop when time = $&next",
            "  end",
            "  resume",
            "  if time[length(time)-1] < next - 1p",
            "    echo dtc_stopped $&n",
            "    break",
            "  end",
            "  let n = n + 1",
            "end",
            "rusage time totiter traniter tranpoints trantime"]
    out += ["",
            "* every edge from the reference pin to inj",
            "* The delay is measured as one interval, since a measured time keeps six digits.",
            "* It is reset first, because a failed measure keeps its old value.",
            f"let n = {WARM_UP}",
            f"while n < {edges}",
            f"  let launch = {FIRST_EDGE_NS}n + n*{period}n",
            "  let delay = -1",
            "  if polarity[n] = 0",
            "    meas tran delay trig v(ref) val=$&half td=$&launch rise=1 targ v(inj) val=$&half td=$&launch rise=1",
            "  else",
            "    meas tran delay trig v(ref) val=$&half td=$&launch rise=1 targ v(inj) val=$&half td=$&launch fall=1",
            "  end",
            "  if delay > window",
            "    let delay = -1",
            "  end",
            "  let delay = delay*1e12",
            "  let whole = floor(delay)",
            "  let thousandths = floor((delay - whole)*1000 + 0.5)",
            "  let code_tap = tap[n]",
            "  let code_fine = fine[n]",
            "  let code_polarity = polarity[n]",
            "  echo dtc_edge $&n $&code_tap $&code_fine $&code_polarity $&whole $&thousandths",
            "  let n = n + 1",
            "end",
            ".endc",
            ".end"]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--period", type=float, default=PERIOD_NS, help="reference period in ns")
    parser.add_argument("--trtol", type=float, default=TRTOL, help="truncation error factor")
    parser.add_argument("--max-step", type=float, default=MAX_STEP_NS, help="step cap in ns")
    parser.add_argument("--loose-trtol", type=float, default=LOOSE_TRTOL,
                        help="truncation error factor outside the timed edges")
    parser.add_argument("--fine-only", action="store_true",
                        help="the sweep tap's fine codes at s = 0 alone, for the model's fine curve")
    parser.add_argument("--output", default=str(Path(__file__).with_name("dtc.sp")))
    args = parser.parse_args(argv)
    codes = sequence((0,), tap_ends=False) if args.fine_only else sequence()
    Path(args.output).write_text(deck(args.period, args.trtol, args.max_step, codes, args.loose_trtol))
    return 0


if __name__ == "__main__":
    sys.exit(main())
