#!/usr/bin/env python3
"""Edge-time error and its spectrum from a model run's edge file.

Usage: plot_spur.py EDGES OUT.png TITLE
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import modelmeas  # noqa: E402


def main(path, out, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        edges = modelmeas.read_edges(path)
    except modelmeas.ModelError as error:
        print(f"plot_spur: {error}", file=sys.stderr)
        return 1
    error, period = modelmeas.edge_errors(edges)
    frequency, level = modelmeas.phase_spectrum(edges)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), dpi=100)
    shown = int(4 * 10000.0 / period)
    top.plot(np.arange(shown) * period * 1e-3, error[:shown], ".-", ms=3, lw=0.6, color="tab:blue")
    top.set_xlabel("time (ns)")
    top.set_ylabel("edge error (ps)")
    top.set_title(title, fontsize=9)
    top.grid(alpha=0.3)

    keep = frequency > 0
    bottom.semilogx(frequency[keep], level[keep], lw=0.6, color="tab:blue")
    bottom.set_xlabel("offset (Hz)")
    bottom.set_ylabel("sideband (dBc)")
    bottom.set_ylim(-120, 0)
    bottom.grid(alpha=0.3, which="both")

    figure.tight_layout()
    figure.savefig(out)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
