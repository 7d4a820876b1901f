#!/usr/bin/env python3
"""The model's fractional spur with the DTC's own fine curve, fitted at tt on transistors."""

import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
for folder in (os.path.join(ROOT, "bench", "common"), os.path.join(ROOT, "bench", "loop"), os.path.join(ROOT, "model")):
    sys.path.insert(0, folder)
import fitmeas  # noqa: E402
import loop  # noqa: E402
import loopmeas  # noqa: E402
import fit as model_fit  # noqa: E402
import modelmeas  # noqa: E402
import run as model_run  # noqa: E402

PARAMS = os.path.join(ROOT, "tests", "cases", "model_params_tt.txt")
FRAC_SPUR_LIMIT_DBC = -35.0


def fine_curve(folder):
    """Pedestal, tap and fine tables of the DTC at tt, from both parts of bench/dtc/dtc_codes.sp."""
    os.environ["CORNER"] = "tt"
    header, files = loop.sources(False)
    runner = model_fit.Runner(1)
    parts = [model_fit.dtc_part(folder, runner, header, files, part) for part in (0, 1)]
    # The two halves of the sweep may meet with any step here, since a misweighted fine bit moves
    # that step by many LSB and the model has to see the curve as it is.
    table = fitmeas.dtc_table(*parts, repeat_limit=model_fit.DTC_REPEAT_LIMIT_PS, step_limit=float("inf"))
    return table, runner.cpu.get("dtc", 0.0)


def with_fine_curve(params_text, fines):
    """The parameter file with its fine table replaced, every other line as it was."""
    fitmeas.parse_params(params_text)
    lines = ["# tests/cases/model_params_tt.txt with the DTC's fine curve fitted at tt by bench/dtc/dtc_spur.py "
             "(schematic)"]
    for line in params_text.splitlines():
        if line.split()[:1] == ["dtc_fine_ps"]:
            line = "dtc_fine_ps " + " ".join(f"{value:.4f}" for value in fines)
        lines.append(line)
    text = "\n".join(lines) + "\n"
    fitmeas.parse_params(text)
    return text


def worst_spur(params, folder):
    """Worst fractional spur over the model's spur channels, and its channel."""
    model_run.build()
    period = model_run.ref_period(params)

    def channel(fcw):
        codes = model_run.converge(params, folder, fcw)
        edges = model_run.preset_run(params, folder, fcw, codes, period)["edges"]
        level, _ = modelmeas.worst_spur(modelmeas.read_edges(edges), 1e12 / period, model_run.LOWEST_SPUR_HZ)
        return level

    with ThreadPoolExecutor(model_run.WORKERS) as pool:
        spurs = dict(zip(model_run.SPUR_CHANNELS, pool.map(channel, model_run.SPUR_CHANNELS)))
    return modelmeas.worst(spurs)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "dtc_spur"), help="run folder")
    args = parser.parse_args(argv)
    folder = os.path.abspath(args.run)
    os.makedirs(folder, exist_ok=True)
    try:
        (_, _, fines), ngspice_cpu = fine_curve(folder)
        params = os.path.join(folder, "model_params_tt.txt")
        with open(PARAMS) as handle:
            text = with_fine_curve(handle.read(), fines)
        with open(params, "w") as handle:
            handle.write(text)
        level, fcw = worst_spur(params, folder)
    except (loop.LoopError, loopmeas.MeasureError, fitmeas.FitError, modelmeas.ModelError, OSError) as error:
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
