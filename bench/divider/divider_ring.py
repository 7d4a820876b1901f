#!/usr/bin/env python3
"""Divider counts on the free-running ring, from the runs of bench/divider/divider_ring.sp.

Usage: divider_ring.py [RUN_FOLDER]   (default $SIGNOFF_DIR; reads RUN_FOLDER/run.log and its raw files)
"""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "loop"))
from loopmeas import MeasureError, crossings, read_raw  # noqa: E402

CHANNELS = 2
# The first whole divider cycle starts from the chain's power-up state.
SKIPPED = 1
CHECKED = 2
# A ring that gave fewer edges than this ran no channel at all.
RING_EDGES_MIN = 20

CHANNEL = re.compile(r"^divider_channel\s+(\d+)\s+band\s+(\d+)\s+fine\s+(\d+)\s+modulus\s+(\d+)"
                     r"\s+vdd\s+(\S+)\s+raw\s+(\S+)\s+tries\s+(\d+)\s+stop_ns\s+(\S+)\s+of\s+(\S+)\s*$")


def read_channels(text):
    """Channel rows of the deck's log, [(index, band, fine, modulus, vdd, raw name, tries)] by index."""
    rows = {}
    for line in text.splitlines():
        if not line.startswith("divider_channel"):
            continue
        match = CHANNEL.match(line)
        if not match:
            raise MeasureError(f"unreadable channel row: {line.strip()}")
        index, band, fine, modulus = (int(match.group(i)) for i in range(1, 5))
        try:
            vdd, stop, tstop = (float(match.group(i)) for i in (5, 8, 9))
        except ValueError:
            raise MeasureError(f"unreadable number in: {line.strip()}") from None
        if not 16 <= modulus <= 31 or not 0.9 < vdd < 1.5:
            raise MeasureError(f"channel {index}: modulus {modulus} or vdd {vdd} out of range")
        if not stop >= 0.999 * tstop > 0:
            raise MeasureError(f"channel {index}: the run stopped at {stop:.3f} of {tstop:.3f} ns "
                               f"after {match.group(7)} tries")
        if index in rows:
            raise MeasureError(f"channel {index} listed twice")
        rows[index] = (index, band, fine, modulus, vdd, match.group(6), int(match.group(7)))
    if sorted(rows) != list(range(CHANNELS)):
        raise MeasureError(f"channels {sorted(rows)} in the log, {CHANNELS} expected")
    return [rows[i] for i in range(CHANNELS)]


def channel_counts(time, tap, div_out, threshold, modulus):
    """Checked divider cycles that hold the modulus, the ring periods of every whole cycle, and the
    ring frequency in GHz.

    A cycle is the ring tap's rising crossings from one rise of div_out to the next. The checked
    cycles follow the skipped ones, and a checked cycle that never ended counts as wrong."""
    taps, _ = crossings(time, tap, 0.0, +1)
    if taps.size < RING_EDGES_MIN:
        raise MeasureError(f"the ring gave {taps.size} rising edges, not a run")
    ring_ghz = (taps.size - 1) / (taps[-1] - taps[0]) / 1e9
    rises, _ = crossings(time, div_out, threshold, +1)
    counts = np.searchsorted(taps, rises[1:]) - np.searchsorted(taps, rises[:-1])
    checked = counts[SKIPPED:SKIPPED + CHECKED]
    return int(np.count_nonzero(checked == modulus)), [int(c) for c in counts], ring_ghz


def main(folder):
    try:
        path = os.path.join(folder, "run.log")
        if not os.path.isfile(path):
            raise MeasureError(f"no bench log {path}")
        channels = read_channels(open(path, errors="replace").read())
        wrong = 0
        figures = []
        for index, band, fine, modulus, vdd, raw, _ in channels:
            wave = read_raw(os.path.join(folder, raw))
            names = ("v(xosc.tap_p)", "v(xosc.tap_n)", "v(div_out)")
            missing = [n for n in names if n not in wave]
            if missing:
                raise MeasureError(f"{raw}: no {', '.join(missing)}")
            right, counts, ring_ghz = channel_counts(wave["time"], wave[names[0]] - wave[names[1]],
                                                     wave[names[2]], 0.5 * vdd, modulus)
            print(f"channel {index}: band {band}, fine {fine}, ring {ring_ghz:.4f} GHz, "
                  f"modulus {modulus}, counts {' '.join(map(str, counts)) or 'none'}")
            wrong += CHECKED - right
            figures.append((f"ring_ghz_{index}", f"{ring_ghz:.4f}"))
            figures.append((f"right_cycles_{index}", str(right)))
    except (MeasureError, OSError) as error:
        print(f"divider_ring: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    print(f"runs_tried_again = {sum(1 for row in channels if row[6] > 1)}")
    print(f"wrong_cycles = {wrong}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) > 2:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    run_folder = sys.argv[1] if len(sys.argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not run_folder:
        print("divider_ring: no run folder and no SIGNOFF_DIR", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(run_folder))
