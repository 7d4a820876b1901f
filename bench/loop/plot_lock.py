#!/usr/bin/env python3
"""Lock transient plot from a loop run: fine code and edge error against reference cycle.

Usage: plot_lock.py RUN_FOLDER OUT.png
Reads RUN_FOLDER/cycles.txt and RUN_FOLDER/figures.txt, both written by bench/loop/loop.py.
"""

import os
import sys

import numpy as np


def main(folder, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    path = os.path.join(folder, "cycles.txt")
    table = np.loadtxt(path, ndmin=2)
    if table.shape[0] < 2 or table.shape[1] != 5:
        print(f"plot_lock: {path} holds no cycle table", file=sys.stderr)
        return 1
    count, expected, fine, s, offset = table.T
    cycle = np.arange(table.shape[0])
    right = count == expected
    title = "JORIM loop"
    notes = os.path.join(folder, "figures.txt")
    if os.path.isfile(notes):
        title = open(notes).readline().strip() or title

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5), dpi=100)
    top.step(cycle, fine, where="post", color="tab:blue")
    top.set_ylabel("fine code (LSB)")
    top.set_title(title, fontsize=9)
    top.grid(alpha=0.3)

    rising, falling = s == 0, s == 1
    bottom.plot(cycle[rising], offset[rising], "o", ms=3, color="tab:green", label="rising injection (s = 0)")
    bottom.plot(cycle[falling], offset[falling], "s", ms=3, color="tab:orange", label="falling injection (s = 1)")
    if np.any(~right):
        bottom.plot(cycle[~right], offset[~right], "x", ms=6, color="tab:red", label="wrong count")
    bottom.axhline(0, color="0.5", lw=0.8)
    bottom.set_ylabel("ring minus injected edge (ps)")
    bottom.set_xlabel("reference cycle after the first injection")
    bottom.grid(alpha=0.3)
    bottom.legend(fontsize=7, loc="upper right")

    figure.tight_layout()
    figure.savefig(out)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
