#!/usr/bin/env python3
"""Tuning curves from band bench logs: both fine ends against band, one colour a corner.

Usage: plot_bands.py OUT.png CORNER=RUN_LOG [CORNER=RUN_LOG ...]
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import band  # noqa: E402

COLOURS = {"tt": "tab:green", "slow": "tab:blue", "fast": "tab:red"}


def main(out, pairs):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    curves = []
    for pair in pairs:
        corner, _, path = pair.partition("=")
        if not corner or not path:
            print(f"plot_bands: expected CORNER=RUN_LOG, got {pair}", file=sys.stderr)
            return 2
        try:
            by_band = band.band_ends(band.read_runs(open(path, errors="replace").read()))
            if len(by_band) != band.BANDS:
                raise band.BandError(f"{len(by_band)} of {band.BANDS} bands run, the curves need all (make band)")
        except (band.BandError, OSError) as error:
            print(f"plot_bands: {path}: {error}", file=sys.stderr)
            return 1
        ends = [by_band[b] for b in range(band.BANDS)]
        curves.append((corner, ends, band.double_span(ends)))

    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)
    codes = range(band.BANDS)
    for corner, ends, span in curves:
        colour = COLOURS.get(corner, "0.3")
        label = corner if span is None else f"{corner}: two bands from {span[0]:.3f} to {span[1]:.3f} GHz"
        axes.plot(codes, [low for low, _ in ends], "-", color=colour, lw=1.2, label=label)
        axes.plot(codes, [high for _, high in ends], "--", color=colour, lw=1.2)
    for limit in (2.0, 3.0):
        axes.axhline(limit, color="0.4", lw=0.8, ls=":")
    axes.set_xlabel("band code (solid: fine 0, dashed: fine 1023)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title("Loaded ring and tail DAC, band bench (bench/band/band.sp), schematic", fontsize=9)
    axes.set_xlim(0, band.BANDS - 1)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(out)
    return 0


if __name__ == "__main__":
    if len(sys.argv) < 3:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2:]))
