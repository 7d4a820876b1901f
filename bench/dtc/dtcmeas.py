#!/usr/bin/env python3
"""DTC range, worst step after calibration and polarity difference, from the edge lines of bench/dtc/dtc.sp."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from dtc_deck import BOW_CODES, FINE_BITS, FINE_CODES, SWEEP_TAP, TAPS

MIDDLE_FINE = FINE_CODES // 2
TOP_FINE = FINE_CODES - 1
ANCHORS = BOW_CODES + (TOP_FINE,)
BITS = (np.arange(FINE_CODES)[:, None] >> np.arange(FINE_BITS)) & 1
BOW_ROUNDS = 40
K_FRACTION = 64
OUTPUT_PERIOD_PS = 1e12 / 2.45e9
POLARITIES = (0, 1)

EDGE_LINE = re.compile(r"^dtc_edge\b.*$", re.M)
EDGE_FIELDS = re.compile(r"dtc_edge +(\d+) +(\d+) +(\d+) +([01]) +(-?\d+) +(-?\d+)\s*")
STOPPED_LINE = re.compile(r"^dtc_stopped\b *(.*?)\s*$", re.M)
CPU_LINE = re.compile(r"^Total analysis time \(seconds\) = *([0-9.eE+-]+)\s*$", re.M)


class MeasureError(Exception):
    pass


def read_edges(text):
    """{(tap, fine, s): [delay_ps, ...]} in edge order, from the bench's log."""
    edges = {}
    lines = EDGE_LINE.findall(text)
    if not lines:
        raise MeasureError("the log holds no dtc_edge line")
    stopped = STOPPED_LINE.findall(text)
    if stopped:
        raise MeasureError(f"the transient stopped in the period of edge {stopped[0] or 'unknown'}")
    for line in lines:
        match = EDGE_FIELDS.fullmatch(line)
        if not match:
            raise MeasureError(f"unreadable edge line: {line!r}")
        tap, fine, polarity = int(match[2]), int(match[3]), int(match[4])
        whole, thousandths = int(match[5]), int(match[6])
        if not (0 <= tap < TAPS and 0 <= fine < FINE_CODES):
            raise MeasureError(f"code out of range: {line!r}")
        if whole < 0 or thousandths < 0 or whole == thousandths == 0:
            raise MeasureError(f"edge {match[1]} found no injected edge within half a period")
        edges.setdefault((tap, fine, polarity), []).append(whole + thousandths / 1000)
    return edges


def read_cpu(text):
    """ngspice's own analysis time in seconds, which it counts as CPU time."""
    match = CPU_LINE.search(text)
    if not match:
        raise MeasureError("the log holds no 'Total analysis time' line")
    return float(match[1])


def needed(edges, code):
    if code not in edges:
        raise MeasureError(f"no edge at tap {code[0]}, fine {code[1]}, s = {code[2]}")
    return edges[code]


def bit_weights(edges, polarity):
    """Delay of the sweep tap at fine 0, the added delay of each fine bit set alone, and the added
    delay at each anchor code."""
    base = needed(edges, (SWEEP_TAP, 0, polarity))[0]
    weights = np.array([needed(edges, (SWEEP_TAP, 1 << bit, polarity))[0] - base for bit in range(FINE_BITS)])
    anchors = np.array([needed(edges, (SWEEP_TAP, fine, polarity))[0] - base for fine in ANCHORS])
    return base, weights, anchors


def bow(load, shape):
    return load + shape[0] * load ** 2 + shape[1] * load ** 3


def bit_loads(weights, shape):
    """Each bit's load on the bow's scale, so that the bow of its load is its own measured weight."""
    loads = weights.copy()
    for _ in range(BOW_ROUNDS):
        slope = 1 + 2 * shape[0] * loads + 3 * shape[1] * loads ** 2
        change = (bow(loads, shape) - weights) / slope
        loads = loads - change
        if not np.max(np.abs(change)) > 1e-12:
            break
    return loads


def fit_bow(weights, anchors):
    """Bow of the fine curve: delay = u + a*u^2 + b*u^3 in the summed load u of the set bits, with
    each bit's load from its own weight and (a, b) fitted to the anchor codes.

    The delay does not add up over the bits: every bit set alone sums to about 6 ps more than code
    127 at tt, since bits set together slow each other's share. Returns (a, b) and the largest miss
    at an anchor in ps."""
    codes = BITS[list(ANCHORS)]

    def misses(shape):
        return bow(codes @ bit_loads(weights, shape), shape) - anchors

    shape = np.zeros(2)
    for _ in range(BOW_ROUNDS):
        base = misses(shape)
        jacobian = np.column_stack([(misses(shape + step) - base) / 1e-9
                                    for step in (np.array([1e-9, 0.0]), np.array([0.0, 1e-9]))])
        change = np.linalg.lstsq(jacobian, base, rcond=None)[0]
        shape = shape - change
        if not np.max(np.abs(change)) > 1e-12:
            break
    final = misses(shape)
    if not np.all(np.isfinite(final)) or not np.all(np.isfinite(bit_loads(weights, shape))):
        raise MeasureError("the fine curve's bow could not be fitted to its anchor codes")
    return shape, float(np.max(np.abs(final)))


def fine_curve(base, weights, shape):
    """Delay at every fine code of the sweep tap, from the bit weights and the bow."""
    return base + bow(BITS @ bit_loads(weights, shape), shape)


def tap_ends(edges, fine, polarity):
    """Delay of every tap at one fine code, last measurement of each."""
    return np.array([needed(edges, (tap, fine, polarity))[-1] for tap in range(TAPS)])


def fit_law(points):
    """Least-squares fit of delay = a + w*s + lsb*(K*tap + fine), with K rounded as its register holds it.
    One gain and one ratio serve both polarities, as the logic keeps them; points of one polarity
    alone leave w out.

    points is a list of (tap, fine, s, delay_ps). Returns (a, w, lsb, K)."""
    taps, fines, polarities, delays = (np.array(column, dtype=float) for column in zip(*points))
    offsets = [np.ones_like(taps)] + ([polarities] if np.ptp(polarities) > 0 else [])
    design = np.column_stack(offsets + [fines, taps])
    *_, lsb, coarse = np.linalg.lstsq(design, delays, rcond=None)[0]
    if lsb <= 0 or coarse <= 0:
        raise MeasureError(f"the fit gives no rising delay (fine {lsb:.4g} ps, tap {coarse:.4g} ps)")
    ratio = round(coarse / lsb * K_FRACTION) / K_FRACTION
    design = np.column_stack(offsets + [ratio * taps + fines])
    solution = np.linalg.lstsq(design, delays, rcond=None)[0]
    offset, lsb = solution[0], solution[-1]
    polarity_offset = solution[1] if len(offsets) == 2 else 0.0
    return offset, polarity_offset, lsb, ratio


def fine_code(total, tap, ratio):
    """The logic's fine code for a total in 1/64 LSB, as rtl/modulators.sv rounds and clamps it."""
    fine6 = total - tap * round(ratio * K_FRACTION)
    if fine6 < -32:
        return 0
    return min((fine6 + 32) >> 6, FINE_CODES - 1)


def boundary_pairs(ratio):
    """(tap, fine) either side of each coarse threshold, for totals 1/64 LSB apart."""
    k64 = round(ratio * K_FRACTION)
    pairs = []
    for i in range(TAPS - 1):
        threshold = ((2 * i + 3) * k64) >> 1
        pairs.append(((i, fine_code(threshold - 1, i, ratio)), (i + 1, fine_code(threshold, i + 1, ratio))))
    return pairs


class Delays:
    """Delay at any code of one polarity, from the rebuilt fine curve scaled to each tap's own fine span."""

    def __init__(self, curve, low, high):
        self.curve, self.low = curve, low
        self.scale = (high - low) / (curve[-1] - curve[0])

    def __call__(self, tap, fine):
        return self.low[tap] + (self.curve[fine] - self.curve[0]) * self.scale[tap]


def polarity_figures(edges, polarity):
    base, weights, anchors = bit_weights(edges, polarity)
    if np.any(weights <= 0) or anchors[-1] <= 0:
        raise MeasureError(f"a fine bit at s = {polarity} adds no delay")
    shape, bow_miss = fit_bow(weights, anchors)
    curve = fine_curve(base, weights, shape)
    low, high = tap_ends(edges, 0, polarity), tap_ends(edges, FINE_CODES - 1, polarity)
    return {
        "weights": weights,
        "curve": curve,
        "closure": anchors[-1] - weights.sum(),
        "bow_miss": bow_miss,
        "low": low,
        "high": high,
        "delays": Delays(curve, low, high),
    }


def step_errors(delays, lsb, ratio):
    """Fine step errors along the sweep tap, then the error across each coarse threshold."""
    sweep = np.array([delays(SWEEP_TAP, fine) for fine in range(FINE_CODES)])
    fine_errors = np.diff(sweep) - lsb
    boundary_errors = []
    for (tap_low, fine_low), (tap_high, fine_high) in boundary_pairs(ratio):
        measured = delays(tap_high, fine_high) - delays(tap_low, fine_low)
        law = lsb * (ratio * (tap_high - tap_low) + fine_high - fine_low)
        boundary_errors.append(measured - law)
    return fine_errors, np.array(boundary_errors), np.diff(sweep)


def law_points(side, polarity):
    """The sweep tap at every fine code and every other tap at its ends and middle code, the
    middle taken from its ends and the fine curve."""
    delays = side["delays"]
    points = [(SWEEP_TAP, fine, polarity, delays(SWEEP_TAP, fine)) for fine in range(FINE_CODES)]
    points += [(tap, fine, polarity, delays(tap, fine)) for fine in (0, MIDDLE_FINE, FINE_CODES - 1)
               for tap in range(TAPS) if tap != SWEEP_TAP]
    return points


def own_fit_step(side, polarity):
    """Worst step of one polarity against a gain and ratio fitted to that polarity alone."""
    _, _, lsb, ratio = fit_law(law_points(side, polarity))
    fine_errors, boundary_errors, _ = step_errors(side["delays"], lsb, ratio)
    return float(np.max(np.abs(np.concatenate([fine_errors, boundary_errors])))), lsb, ratio


def measure(edges):
    sides = [polarity_figures(edges, polarity) for polarity in POLARITIES]
    offset, polarity_offset, lsb, ratio = fit_law(
        [point for polarity, side in zip(POLARITIES, sides) for point in law_points(side, polarity)])
    own = [own_fit_step(side, polarity) for polarity, side in zip(POLARITIES, sides)]

    # every fine step, then each coarse threshold, s = 0 first
    fine_errors, boundary_errors, fine_steps = zip(*(step_errors(side["delays"], lsb, ratio) for side in sides))
    errors = np.concatenate([part for pair in zip(fine_errors, boundary_errors) for part in pair])
    worst = int(np.argmax(np.abs(errors)))

    # s = 1 less s = 0 at both ends of every tap
    differences = np.column_stack([sides[1]["low"] - sides[0]["low"], sides[1]["high"] - sides[0]["high"]])
    widest = np.unravel_index(int(np.argmax(np.abs(differences))), differences.shape)

    ranges = [side["high"][-1] - side["low"][0] for side in sides]
    closures = np.array([side["closure"] for side in sides])
    bow_misses = [side["bow_miss"] for side in sides]

    return {
        "range_ps": min(ranges),
        "range_s0_ps": ranges[0],
        "range_s1_ps": ranges[1],
        "step_ps": abs(errors[worst]),
        "step_signed_ps": errors[worst],
        "step_at": worst,
        "fine_error_ps": max(np.max(np.abs(part)) for part in fine_errors),
        "boundary_error_ps": max(np.max(np.abs(part)) for part in boundary_errors),
        "fine_step_max_ps": max(np.max(part) for part in fine_steps),
        "fine_step_min_ps": min(np.min(part) for part in fine_steps),
        "closure_ps": closures[int(np.argmax(np.abs(closures)))],
        "bow_miss_ps": max(bow_misses),
        "step_own_fit_s0_ps": own[0][0],
        "step_own_fit_s1_ps": own[1][0],
        "lsb_ps": lsb,
        "lsb_s0_ps": own[0][1],
        "lsb_s1_ps": own[1][1],
        "ratio": ratio,
        "g_2g45": OUTPUT_PERIOD_PS / lsb,
        "pedestal_ps": offset,
        "polarity_offset_ps": polarity_offset,
        "polarity_diff_ps": abs(differences[widest]),
        "polarity_diff_signed_ps": differences[widest],
        "polarity_diff_at": (int(widest[0]), (0, FINE_CODES - 1)[widest[1]]),
        "polarity_table": differences,
        "bit_weights": np.array([side["weights"] for side in sides]),
    }


def describe(worst):
    """Where the worst step is, by its index in the list of fine steps and boundaries of both polarities."""
    per_polarity = (FINE_CODES - 1) + (TAPS - 1)
    polarity, index = divmod(worst, per_polarity)
    if index < FINE_CODES - 1:
        return f"s = {polarity}, fine {index} to {index + 1}"
    tap = index - (FINE_CODES - 1)
    return f"s = {polarity}, tap {tap} to {tap + 1}"


def report(figures, cpu):
    """The bench's printed lines: text first, then one 'name = value' line a figure."""
    lines = [f"worst step: {describe(figures.pop('step_at'))}"]
    tap, fine = figures.pop("polarity_diff_at")
    lines.append(f"largest polarity difference: tap {tap}, fine {fine}")
    for tap, (low, high) in enumerate(figures.pop("polarity_table")):
        lines.append(f"polarity difference (s 1 less s 0) at tap {tap}: {low:+.3f} ps at fine 0, "
                     f"{high:+.3f} ps at fine {FINE_CODES - 1}")
    for polarity, weights in enumerate(figures.pop("bit_weights")):
        lines.append(f"fine bit weights at s {polarity} (ps, bit 0 first): " + " ".join(f"{w:.3f}" for w in weights))
    for name, value in figures.items():
        lines.append(f"{name} = {value:.4f}")
    lines.append(f"cpu_s = {cpu:.1f}")
    return lines


def main(argv):
    if len(argv) > 1:
        log = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("usage: dtcmeas.py RUN_LOG (or SIGNOFF_DIR set)", file=sys.stderr)
        return 2
    try:
        text = log.read_text(errors="replace")
        lines = report(measure(read_edges(text)), read_cpu(text))
    except (OSError, MeasureError) as error:
        print(f"dtcmeas: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
