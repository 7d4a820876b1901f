#!/usr/bin/env python3
"""Band coverage from the band bench's table of fine ends.

Usage: band.py [RUN_FOLDER]   (default $SIGNOFF_DIR; reads RUN_FOLDER/run.log)
"""

import math
import os
import re
import sys

BANDS = 64
FINE_ENDS = (0, 1023)
# The doubly covered interval is grown from the middle of the specification's 2.0 to 3.0 GHz,
# so a gap anywhere inside that range cuts it short on one side.
ANCHOR_GHZ = 2.5
STEPS_PER_CYCLE = 50
# Change between the two measuring windows. The hold bias creeps for a few ns after start-up and
# moves the ring by a few tenths of a percent; a ring that had not started cleanly moves by more.
SETTLE_LIMIT_PCT = 1.0

ROW = re.compile(r"^band_run\b")
FIELDS = re.compile(r"^band_run\s+band\s+(\d+)\s+fine\s+(\d+)\s+first_ghz\s+(\S+)\s+freq_ghz\s+(\S+)"
                    r"\s+swing_mv\s+(\S+)\s+tmax_ps\s+(\S+)\s+tries\s+(\d+)\s*$")


class BandError(Exception):
    pass


def read_runs(text):
    """Rows of the bench log, {(band, fine): (first_ghz, freq_ghz, swing_mv, tmax_ps, tries)}."""
    runs = {}
    for line in text.splitlines():
        if not ROW.match(line):
            continue
        match = FIELDS.match(line)
        if not match:
            raise BandError(f"unreadable bench row: {line.strip()}")
        band, fine = int(match.group(1)), int(match.group(2))
        try:
            values = tuple(float(match.group(i)) for i in range(3, 7))
        except ValueError:
            raise BandError(f"unreadable number in: {line.strip()}") from None
        if not all(math.isfinite(v) and v > 0 for v in values):
            raise BandError(f"band {band}, fine {fine}: no measurement ({line.strip()})")
        if (band, fine) in runs:
            raise BandError(f"band {band}, fine {fine} measured twice")
        runs[band, fine] = values + (int(match.group(7)),)
    return runs


def band_ends(runs, bands=BANDS):
    """(low, high) frequency of every band from the fine ends, in GHz."""
    missing = [(b, f) for b in range(bands) for f in FINE_ENDS if (b, f) not in runs]
    if missing:
        raise BandError(f"{len(missing)} of {2 * bands} runs missing, first band {missing[0][0]} "
                        f"fine {missing[0][1]}")
    extra = sorted(set(runs) - {(b, f) for b in range(bands) for f in FINE_ENDS})
    if extra:
        raise BandError(f"unexpected run band {extra[0][0]} fine {extra[0][1]}")
    ends = []
    for band in range(bands):
        low, high = runs[band, FINE_ENDS[0]][1], runs[band, FINE_ENDS[1]][1]
        if high <= low:
            raise BandError(f"band {band}: frequency falls with the fine code ({low:.4f} to {high:.4f} GHz)")
        ends.append((low, high))
    return ends


def double_intervals(ends):
    """Frequencies that band b and band b + 1 both reach, for every adjacent pair that overlaps."""
    intervals = []
    for (low_a, high_a), (low_b, high_b) in zip(ends, ends[1:]):
        low, high = max(low_a, low_b), min(high_a, high_b)
        if low <= high:
            intervals.append((low, high))
    return intervals


def double_span(ends, anchor=ANCHOR_GHZ):
    """Ends of the largest interval around the anchor in which every frequency lies in two
    adjacent bands, or None when the anchor itself is not doubly covered."""
    merged = []
    for low, high in sorted(double_intervals(ends)):
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    for low, high in merged:
        if low <= anchor <= high:
            return low, high
    return None


def settle_pct(runs):
    """Largest change between the two measuring windows, in percent of the later one."""
    return max(100 * abs(first - freq) / freq for first, freq, *_ in runs.values())


def fewest_steps(runs):
    """Fewest time steps a cycle over all runs, from the step ceiling and the frequency."""
    return min(1 / (freq * 1e9 * tmax * 1e-12) for _, freq, _, tmax, _ in runs.values())


def main(folder):
    path = os.path.join(folder, "run.log")
    try:
        if not os.path.isfile(path):
            raise BandError(f"no bench log {path}")
        runs = read_runs(open(path, errors="replace").read())
        ends = band_ends(runs)
        steps = fewest_steps(runs)
        if steps < STEPS_PER_CYCLE * 0.999:
            raise BandError(f"only {steps:.1f} time steps a cycle in one run")
        settle = settle_pct(runs)
        if settle > SETTLE_LIMIT_PCT:
            raise BandError(f"the ring had not settled: {settle:.3f} % between the measuring windows")
        span = double_span(ends)
    except (BandError, OSError) as error:
        print(f"band: {error}", file=sys.stderr)
        return 1

    print("band   fine 0 (GHz)   fine 1023 (GHz)")
    for band, (low, high) in enumerate(ends):
        print(f"{band:4d}   {low:12.4f}   {high:15.4f}")
    print(f"lowest_ghz = {ends[0][0]:.4f}")
    print(f"highest_ghz = {ends[-1][1]:.4f}")
    print(f"swing_min_mv = {min(r[2] for r in runs.values()):.1f}")
    print(f"settle_pct = {settle:.4f}")
    print(f"steps_per_cycle_min = {steps:.1f}")
    print(f"runs_tried_again = {sum(1 for r in runs.values() if r[4] > 1)}")
    if span is None:
        print(f"band: {ANCHOR_GHZ} GHz is not reached by two adjacent bands", file=sys.stderr)
        return 1
    print(f"double_low_ghz = {span[0]:.4f}")
    print(f"double_high_ghz = {span[1]:.4f}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) > 2:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    run_folder = sys.argv[1] if len(sys.argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not run_folder:
        print("band: no run folder and no SIGNOFF_DIR", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(run_folder))
