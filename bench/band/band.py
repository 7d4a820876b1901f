#!/usr/bin/env python3
"""Band coverage from the band bench's table of fine ends.

Usage: band.py [RUN_FOLDER]   (default $SIGNOFF_DIR; reads RUN_FOLDER/run.log)

With all 64 bands in the log the doubly covered span is grown from 2.5 GHz. With a
lowest group (from band 0) and a highest group (up to band 63) it is taken at each end.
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
PILOT = re.compile(r"^band_pilot\s+band\s+(\d+)\s+fine\s+(\d+)\s+first_ghz\s+(\S+)\s+tmax_ps\s+(\S+)\s+tries\s+(\d+)\s*$")
FIELDS = re.compile(r"^band_run\s+band\s+(\d+)\s+fine\s+(\d+)\s+first_ghz\s+(\S+)\s+freq_ghz\s+(\S+)"
                    r"\s+swing_mv\s+(\S+)\s+tmax_ps\s+(\S+)\s+tries\s+(\d+)\s*$")


class BandError(Exception):
    pass


def read_runs(text):
    """Rows of the bench log, {(band, fine): (first_ghz, freq_ghz, swing_mv, tmax_ps, tries)}."""
    runs = {}
    for line in text.splitlines():
        if line.startswith("band_pilot"):
            check_pilot(line)
            continue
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


def check_pilot(line):
    """A pilot row only sets the step of the band above it, but one without a frequency
    leaves that step to a guess."""
    match = PILOT.match(line)
    if not match:
        raise BandError(f"unreadable pilot row: {line.strip()}")
    try:
        first = float(match.group(3))
    except ValueError:
        raise BandError(f"unreadable number in: {line.strip()}") from None
    if not (math.isfinite(first) and first > 0):
        raise BandError(f"pilot at band {match.group(1)}, fine {match.group(2)}: no measurement")


def band_ends(runs, bands=BANDS):
    """{band: (low, high)} in GHz from the fine ends of every band that was run. The
    frequency must rise with the fine code, and at fine 0 with the band code."""
    if not runs:
        raise BandError("no bench rows, every run missing")
    present = sorted({b for b, _ in runs})
    missing = [(b, f) for b in present for f in FINE_ENDS if (b, f) not in runs]
    if missing:
        raise BandError(f"{len(missing)} runs missing, first band {missing[0][0]} fine {missing[0][1]}")
    extra = sorted((b, f) for b, f in runs if f not in FINE_ENDS or not 0 <= b < bands)
    if extra:
        raise BandError(f"unexpected run band {extra[0][0]} fine {extra[0][1]}")
    ends = {}
    for band in present:
        low, high = runs[band, FINE_ENDS[0]][1], runs[band, FINE_ENDS[1]][1]
        if high <= low:
            raise BandError(f"band {band}: frequency falls with the fine code ({low:.4f} to {high:.4f} GHz)")
        below = ends.get(band - 1)
        if below and low <= below[0]:
            raise BandError(f"band {band}: frequency falls with the band code "
                            f"({below[0]:.4f} GHz at band {band - 1}, {low:.4f} GHz at band {band}, fine 0)")
        ends[band] = (low, high)
    return ends


def groups(ends):
    """Runs of neighbouring bands, lowest first, each a list of (low, high)."""
    found = []
    for band in sorted(ends):
        if found and band == found[-1][-1] + 1:
            found[-1].append(band)
        else:
            found.append([band])
    return [[ends[b] for b in group] for group in found], [group[0] for group in found]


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
    for low, high in merged_intervals(ends):
        if low <= anchor <= high:
            return low, high
    return None


def merged_intervals(ends):
    merged = []
    for low, high in sorted(double_intervals(ends)):
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    return merged


def reaching(ends, pair):
    """The merged doubly covered interval that holds the given pair's own interval, or None
    when that pair does not overlap."""
    (low_a, high_a), (low_b, high_b) = pair
    low, high = max(low_a, low_b), min(high_a, high_b)
    if low > high:
        return None
    for merged_low, merged_high in merged_intervals(ends):
        if merged_low <= low and high <= merged_high:
            return merged_low, merged_high
    return None


def end_groups(ends, bands=BANDS):
    """The lowest group if it starts at band 0 and the highest if it ends at the top band, each
    as a list of (low, high), or None where that group was not run or holds a single band."""
    runs_of, starts = groups(ends)
    lowest, highest = runs_of[0], runs_of[-1]
    return (lowest if starts[0] == 0 and len(lowest) > 1 else None,
            highest if starts[-1] + len(highest) == bands and len(highest) > 1 else None)


def end_spans(ends, bands=BANDS):
    """(double_low, double_high) from the end groups, each None where that group was not run or
    has no doubly covered interval at its inner end. The low figure is the bottom of the interval
    that reaches the lowest group's top pair, the high figure the top of the one that reaches the
    highest group's bottom pair."""
    lowest, highest = end_groups(ends, bands)
    low = high = None
    if lowest:
        span = reaching(lowest, lowest[-2:])
        low = span and span[0]
    if highest:
        span = reaching(highest, highest[:2])
        high = span and span[1]
    return low, high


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
    except (BandError, OSError) as error:
        print(f"band: {error}", file=sys.stderr)
        return 1

    print("band   fine 0 (GHz)   fine 1023 (GHz)")
    for band, (low, high) in ends.items():
        print(f"{band:4d}   {low:12.4f}   {high:15.4f}")
    if 0 in ends:
        print(f"lowest_ghz = {ends[0][0]:.4f}")
    if BANDS - 1 in ends:
        print(f"highest_ghz = {ends[BANDS - 1][1]:.4f}")
    print(f"bands_run = {len(ends)}")
    print(f"swing_min_mv = {min(r[2] for r in runs.values()):.1f}")
    print(f"settle_pct = {settle:.4f}")
    print(f"steps_per_cycle_min = {steps:.1f}")
    print(f"runs_tried_again = {sum(1 for r in runs.values() if r[4] > 1)}")

    if len(ends) == BANDS:
        span = double_span([ends[b] for b in range(BANDS)])
        if span is None:
            print(f"band: {ANCHOR_GHZ} GHz is not reached by two adjacent bands", file=sys.stderr)
            return 1
        low, high = span
    else:
        low, high = end_spans(ends)
        lowest, highest = end_groups(ends)
        failed = False
        if lowest and low is None:
            print("band: the top two bands of the lowest group share no frequency", file=sys.stderr)
            failed = True
        if highest and high is None:
            print("band: the bottom two bands of the highest group share no frequency", file=sys.stderr)
            failed = True
        if failed:
            return 1
    if low is not None:
        print(f"double_low_ghz = {low:.4f}")
    if high is not None:
        print(f"double_high_ghz = {high:.4f}")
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
