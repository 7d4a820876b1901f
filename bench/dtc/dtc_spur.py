#!/usr/bin/env python3
"""The model's fractional spur with the DTC's own fine curve, timed at tt on transistors."""

import argparse
import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
for folder in (HERE, os.path.join(ROOT, "model")):
    sys.path.insert(0, folder)
import dtc_deck  # noqa: E402
import dtcmeas  # noqa: E402
import fitmeas  # noqa: E402
import modelmeas  # noqa: E402
import run as model_run  # noqa: E402

PARAMS = os.path.join(ROOT, "tests", "cases", "model_params_tt.txt")
FRAC_SPUR_LIMIT_DBC = -35.0
# the two channels where the curve's errors showed most: 24.002 clean, 24.01 with fine bit 4 doubled
CHANNELS = (24.002, 24.01)


def fine_curve(folder):
    """Fine curve of the sweep tap at s = 0 relative to fine 0, from the bench's fine codes at tt
    without mismatch, and ngspice's CPU seconds."""
    deck = os.path.join(folder, "dtc_fine.sp")
    dtc_deck.main(["--fine-only", "--output", deck])
    run = os.path.join(folder, "dtc_fine")
    result = subprocess.run([os.path.join(ROOT, "bench", "common", "ngrun"), "tt", deck, run],
                            stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    if result.returncode != 0:
        raise dtcmeas.MeasureError(f"the fine-code run failed: {result.stderr.strip()[-400:]}")
    with open(os.path.join(run, "run.log"), errors="replace") as handle:
        text = handle.read()
    edges = dtcmeas.read_edges(text)
    base, weights, anchors = dtcmeas.bit_weights(edges, 0)
    shape, _ = dtcmeas.fit_bow(weights, anchors)
    curve = dtcmeas.fine_curve(base, weights, shape)
    return curve - curve[0], dtcmeas.read_cpu(text)


def with_fine_curve(params_text, fines):
    """The parameter file with its fine table replaced, every other line as it was."""
    fitmeas.parse_params(params_text)
    lines = ["# tests/cases/model_params_tt.txt with the DTC's fine curve timed at tt by bench/dtc/dtc_spur.py "
             "(schematic)"]
    for line in params_text.splitlines():
        if line.split()[:1] == ["dtc_fine_ps"]:
            line = "dtc_fine_ps " + " ".join(f"{value:.4f}" for value in fines)
        lines.append(line)
    text = "\n".join(lines) + "\n"
    fitmeas.parse_params(text)
    return text


def worst_spur(params, folder):
    """Worst fractional spur over the channels, and its channel."""
    model_run.build()
    period = model_run.ref_period(params)
    temp_c = model_run.param_value(params, "temp_c")

    def channel(fcw):
        codes = model_run.converge(params, folder, fcw, temp_c)
        edges = model_run.preset_run(params, folder, fcw, codes, period, temp_c)["edges"]
        level, _ = modelmeas.worst_spur(modelmeas.read_edges(edges), 1e12 / period, model_run.LOWEST_SPUR_HZ)
        return level

    with ThreadPoolExecutor(model_run.WORKERS) as pool:
        spurs = dict(zip(CHANNELS, pool.map(channel, CHANNELS)))
    return modelmeas.worst(spurs)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "dtc_spur"), help="run folder")
    args = parser.parse_args(argv)
    folder = os.path.abspath(args.run)
    os.makedirs(folder, exist_ok=True)
    try:
        fines, ngspice_cpu = fine_curve(folder)
        params = os.path.join(folder, "model_params_tt.txt")
        with open(PARAMS) as handle:
            text = with_fine_curve(handle.read(), fines)
        with open(params, "w") as handle:
            handle.write(text)
        level, fcw = worst_spur(params, folder)
    except (dtcmeas.MeasureError, fitmeas.FitError, modelmeas.ModelError, OSError) as error:
        print(f"dtc_spur: {error}", file=sys.stderr)
        return 1

    steps = [b - a for a, b in zip(fines, fines[1:])]
    print(f"dtc_spur.fine_lsb_ps = {fines[-1] / (len(fines) - 1):.4f}")
    print(f"dtc_spur.fine_step_min_ps = {min(steps):.4f}")
    print(f"dtc_spur.fine_step_max_ps = {max(steps):.4f}")
    print(f"dtc_spur.frac_spur_dbc = {level:.2f}")
    print(f"dtc_spur.frac_spur_fcw = {fcw}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"dtc_spur.cpu_ngspice_s = {ngspice_cpu:.1f}")
    print(f"dtc_spur.cpu_s = {sum(u.ru_utime + u.ru_stime for u in usage):.1f}")
    if level > FRAC_SPUR_LIMIT_DBC:
        print(f"FAIL frac_spur {level:.2f} dBc at FCW {fcw}, above {FRAC_SPUR_LIMIT_DBC:g} dBc")
        return 1
    print(f"PASS frac_spur {level:.2f} dBc at FCW {fcw}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
