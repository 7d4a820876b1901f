"""Start codes of the transistor runs from the model, and the model's side of the comparison run."""

import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))
import loopdeck  # noqa: E402
import modelmeas  # noqa: E402
import run as model_run  # noqa: E402
from loopdeck import LoopError  # noqa: E402

# fine loop gears of the lock run: 1 LSB a decision for the first 8 decisions, then 1/8 LSB
ACQUIRE_DECISIONS = 8
ACQUIRE_SHIFT = 0
TRACK_SHIFT = 3
LOCK_WINDOW = 64
# The comparison run keeps 1 LSB a decision throughout. The bank step moves the settled code by
# about 13 LSB at tt, about 15 cycles each way even at this gear, so out, a short hold and half
# the way back fill the 40 cycles.
COMPARE_SHIFT = 0
# step out and back, in reference cycles after injection came on
TRIM_ON = 4
TRIM_OFF = 23
# cycles of the model run after injection came on, past the transistor run's end
MODEL_TAIL = 60
MODEL_CYCLES = 400


def lock_gain(acquire=ACQUIRE_DECISIONS):
    return loopdeck.loop_gain_word(acquire, ACQUIRE_SHIFT, TRACK_SHIFT)


def compare_gain(acquire=ACQUIRE_DECISIONS):
    return loopdeck.loop_gain_word(acquire, COMPARE_SHIFT, COMPARE_SHIFT)


def fit_command(corner, folder, out, jobs):
    return [sys.executable, os.path.join(ROOT, "model", "fit.py"), "--corner", corner, "--run", folder,
            "--out", out, "--jobs", str(jobs)]


def use_build(folder):
    """Build the model's Verilator binary in folder, away from any other run's."""
    model_run.BUILD = os.path.abspath(folder)
    model_run.BINARY = os.path.join(model_run.BUILD, "model_top")
    try:
        return model_run.build()
    except modelmeas.ModelError as error:
        raise LoopError(str(error)) from None


def corner_temperature(params):
    try:
        return model_run.param_value(params, "temp_c")
    except modelmeas.ModelError as error:
        raise LoopError(str(error)) from None


def converged_codes(params, folder, fcw):
    """Codes that a cold start of the model holds at the channel and the corner's temperature."""
    try:
        codes = model_run.converge(params, folder, fcw, corner_temperature(params))
    except modelmeas.ModelError as error:
        raise LoopError(f"model cold start: {error}") from None
    for name, low, high in (("band", 0, 63), ("fine", 0, 1023), ("band_step", 1, 1023)):
        if not low <= codes[name] <= high:
            raise LoopError(f"model cold start gave {name} {codes[name]}, outside {low} to {high}")
    for name in ("g", "k"):
        if not codes[name] > 0 or not math.isfinite(codes[name]):
            raise LoopError(f"model cold start gave {name} {codes[name]}")
    return codes


def preset_run(params, folder, name, what, fcw, codes, loop_gain, settings, required):
    """The model from a transistor run's codes and gears, with settings added to its arguments.
    Returns the required figures and the per-cycle trace; what names the run in errors."""
    trace = os.path.join(folder, f"{name}.trace")
    arguments = model_run.preset_arguments(codes)
    arguments.update({"fcw": f"{fcw:.9f}", "temp": f"{corner_temperature(params):g}", "trace": trace,
                      "cycles": MODEL_CYCLES, "window": LOCK_WINDOW, "loop_gain": f"{loop_gain:x}"})
    arguments.update(settings)
    try:
        figures, _ = model_run.run_model(params, folder, name, arguments)
        return modelmeas.require(figures, required), modelmeas.read_trace(trace), figures
    except modelmeas.ModelError as error:
        raise LoopError(f"{what}: {error}") from None


def model_step(params, folder, fcw, codes, loop_gain, step, trim_on=TRIM_ON, trim_off=TRIM_OFF):
    """The model from the same codes, with the same gears, step (seconds) and write schedule as the
    comparison run. Returns per-cycle fine codes (the integer code that the DAC sees) and trim bits
    from injection-on, and the model's own figures."""
    (inj_cycle, on, off), data, figures = preset_run(
        params, folder, "step", "model comparison run", fcw, codes, loop_gain,
        {"trim_ps": f"{step * 1e12:.4f}", "trim_on": trim_on, "trim_off": trim_off},
        ["inj_cycle", "trim_on_cycle", "trim_off_cycle"])
    if inj_cycle < 0 or on < 0 or off < 0:
        raise LoopError(f"model comparison run: injection at {inj_cycle:g}, trim at {on:g} and {off:g}")
    rows = (data["cycle"] >= inj_cycle) & (data["cycle"] < inj_cycle + trim_off + MODEL_TAIL)
    cycles = data["cycle"][rows]
    if cycles.size != trim_off + MODEL_TAIL or np.any(np.diff(cycles) != 1):
        raise LoopError("model comparison run: the trace misses cycles after injection-on")
    trim = ((cycles >= on) & (cycles < off)).astype(int)
    return np.floor(data["fine"][rows] + 1e-9).astype(int), trim, figures


def model_settling(params, folder, fcw, codes, loop_gain, step, cycles):
    """The model from the lock run's codes, gears, write schedule and reference phase step (seconds):
    the settling run of a pair. Returns per-cycle counts, expected counts, fine codes (the integer
    code that the DAC sees), s and edge errors over the cycles that the lock run counts, and the
    edge error of the first cycle after the step in ps, as the lock run measures it."""
    step_after = loopdeck.STEP_EDGE - loopdeck.INJECTION_EDGE
    (inj_cycle,), data, _ = preset_run(params, folder, "settling", "model settling run", fcw, codes, loop_gain,
                                       {"step_ps": f"{step * 1e12:.4f}", "step_after": step_after}, ["inj_cycle"])
    if inj_cycle < 0:
        raise LoopError("model settling run: injection never came on")
    stepped = np.flatnonzero(data["cycle"] == inj_cycle + step_after + 1)
    if stepped.size != 1:
        raise LoopError("model settling run: the trace misses the stepped cycle")
    # the first row after injection-on holds no whole cycle, as the lock run's first injection
    rows = (data["cycle"] > inj_cycle) & (data["cycle"] < inj_cycle + cycles)
    if np.count_nonzero(rows) != cycles - 1 or np.any(np.diff(data["cycle"][rows]) != 1):
        raise LoopError("model settling run: the trace misses cycles after injection-on")
    return {"count": data["half_periods"][rows].astype(int), "expected": data["expected"][rows].astype(int),
            "fine": np.floor(data["fine"][rows] + 1e-9).astype(int), "s": data["s"][rows].astype(int),
            "error_ps": data["error_ps"][rows], "start_error_ps": abs(float(data["error_ps"][stepped[0]]))}

