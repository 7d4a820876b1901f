#!/usr/bin/env python3
"""DTC range and worst step after calibration, from the edge lines of bench/dtc/dtc.sp."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from dtc_deck import FINE_CODES, SWEEP_TAP, TAPS

MIDDLE_FINE = FINE_CODES // 2
K_FRACTION = 64
OUTPUT_PERIOD_PS = 1e12 / 2.45e9

EDGE_LINE = re.compile(r"^dtc_edge\b.*$", re.M)
EDGE_FIELDS = re.compile(r"dtc_edge +(\d+) +(\d+) +(\d+) +([01]) +(-?\d+) +(-?\d+)\s*")


class MeasureError(Exception):
    pass


def read_edges(text):
    """{(tap, fine, s): [delay_ps, ...]} in edge order, from the bench's log."""
    edges = {}
    lines = EDGE_LINE.findall(text)
    if not lines:
        raise MeasureError("the log holds no dtc_edge line")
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


def needed(edges, code):
    if code not in edges:
        raise MeasureError(f"no edge at tap {code[0]}, fine {code[1]}, s = {code[2]}")
    return edges[code]


def fine_curve(edges):
    """Delay at every fine code of the sweep tap, first measurement of each."""
    return np.array([needed(edges, (SWEEP_TAP, fine, 0))[0] for fine in range(FINE_CODES)])


def tap_ends(edges, fine, polarity=0):
    """Delay of every tap at one fine code, last measurement of each."""
    return np.array([needed(edges, (tap, fine, polarity))[-1] for tap in range(TAPS)])


def fit_law(points):
    """Least-squares fit of delay = a + lsb*(K*tap + fine), with K rounded as its register holds it.

    points is a list of (tap, fine, delay_ps). Returns (a, lsb, K)."""
    taps, fines, delays = (np.array(column, dtype=float) for column in zip(*points))
    design = np.column_stack([np.ones_like(taps), fines, taps])
    (_, lsb, coarse), *_ = np.linalg.lstsq(design, delays, rcond=None)
    if lsb <= 0 or coarse <= 0:
        raise MeasureError(f"the fit gives no rising delay (fine {lsb:.4g} ps, tap {coarse:.4g} ps)")
    ratio = round(coarse / lsb * K_FRACTION) / K_FRACTION
    design = np.column_stack([np.ones_like(taps), ratio * taps + fines])
    (offset, lsb), *_ = np.linalg.lstsq(design, delays, rcond=None)
    return offset, lsb, ratio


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
    """Delay at any code, from the fine sweep scaled to each tap's own fine span."""

    def __init__(self, curve, low, high):
        self.curve, self.low = curve, low
        self.scale = (high - low) / (curve[-1] - curve[0])

    def __call__(self, tap, fine):
        return self.low[tap] + (self.curve[fine] - self.curve[0]) * self.scale[tap]


def measure(edges):
    curve = fine_curve(edges)
    low, high = tap_ends(edges, 0), tap_ends(edges, FINE_CODES - 1)
    delays = Delays(curve, low, high)

    # The fit also weighs each tap at its middle code, taken from its ends and the sweep, which
    # gives the same K as a measured middle to within 0.02 ps of step error.
    middle = np.array([delays(tap, MIDDLE_FINE) for tap in range(TAPS)])
    points = [(SWEEP_TAP, fine, delay) for fine, delay in enumerate(curve)]
    points += [(tap, fine, delay) for fine, row in ((0, low), (MIDDLE_FINE, middle), (FINE_CODES - 1, high))
               for tap, delay in enumerate(row) if tap != SWEEP_TAP]
    offset, lsb, ratio = fit_law(points)

    # every fine step, then the step across each coarse threshold
    fine_errors = np.diff(curve) - lsb
    boundary_errors = []
    for (tap_low, fine_low), (tap_high, fine_high) in boundary_pairs(ratio):
        measured = delays(tap_high, fine_high) - delays(tap_low, fine_low)
        law = lsb * (ratio * (tap_high - tap_low) + fine_high - fine_low)
        boundary_errors.append(measured - law)
    boundary_errors = np.array(boundary_errors)
    errors = np.concatenate([fine_errors, boundary_errors])
    worst = int(np.argmax(np.abs(errors)))

    # the reversed polarity at both ends
    reversed_low = needed(edges, (0, 0, 1))[-1]
    reversed_high = needed(edges, (TAPS - 1, FINE_CODES - 1, 1))[-1]
    offsets = np.array([reversed_low - low[0], reversed_high - high[TAPS - 1]])

    repeats = [max(values) - min(values) for code, values in edges.items() if len(values) > 1]

    return {
        "range_ps": min(high[-1] - low[0], reversed_high - reversed_low),
        "range_s0_ps": high[-1] - low[0],
        "range_s1_ps": reversed_high - reversed_low,
        "step_ps": abs(errors[worst]),
        "step_signed_ps": errors[worst],
        "step_at": worst,
        "fine_error_ps": np.max(np.abs(fine_errors)),
        "boundary_error_ps": np.max(np.abs(boundary_errors)),
        "fine_step_max_ps": np.max(np.diff(curve)),
        "fine_step_min_ps": np.min(np.diff(curve)),
        "lsb_ps": lsb,
        "ratio": ratio,
        "g_2g45": OUTPUT_PERIOD_PS / lsb,
        "pedestal_ps": offset,
        "polarity_ps": float(np.mean(offsets)),
        "polarity_spread_ps": float(np.ptp(offsets)),
        "repeat_ps": max(repeats, default=0.0),
    }


def describe(worst):
    """Where the worst step is, by its index in the list of fine steps and boundaries."""
    if worst < FINE_CODES - 1:
        return f"fine {worst} to {worst + 1}"
    return f"tap {worst - FINE_CODES + 1} to {worst - FINE_CODES + 2}"


def main(argv):
    if len(argv) > 1:
        log = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("usage: dtcmeas.py RUN_LOG (or SIGNOFF_DIR set)", file=sys.stderr)
        return 2
    try:
        figures = measure(read_edges(log.read_text(errors="replace")))
    except (OSError, MeasureError) as error:
        print(f"dtcmeas: {error}", file=sys.stderr)
        return 1
    print(f"worst step: {describe(figures.pop('step_at'))}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
