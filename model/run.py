#!/usr/bin/env python3
"""JORIM's model rows from one corner's parameter file: converged codes, lock time, spurs and the
temperature ramp."""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import modelmeas  # noqa: E402
from modelmeas import ModelError  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench", "common"))
import register_map  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "model", "obj")
BINARY = os.path.join(BUILD, "model_top")
VERILATOR = os.environ.get("VERILATOR", "verilator")
WORKERS = 2

HOME_CHANNEL = 24.515625
LOCK_CHANNELS = (24.0, 24.01, HOME_CHANNEL)
SPUR_CHANNELS = (24.002, 24.01, 24 + 1 / 64, 24.99, 24.998)

# Cold starts search the band, the fine code and the band step (about 30000 cycles) and then
# give the LMS 50000 more.
COLD_CYCLES = 80000
# Preset runs step the reference by 0.35 of an output period eight cycles after injection-on,
# clear of the modulators' first edges, and record edges from 4096 cycles after lock.
STEP_SHARE = 0.35
STEP_AFTER = 8
EDGES_AFTER_LOCK = 4096
EDGE_CYCLES = 1 << 15
PRESET_CYCLES = 60000
MIN_STEP_ERROR_PS = 100.0
# Ramp from a locked preset start at -40 C: 20000 cycles held, then 1e6 cycles to 125 C.
RAMP_HOLD = 20000
RAMP_CYCLES = 1000000
RAMP_FROM_C = -40.0
RAMP_TO_C = 125.0
# A second ramp starts one band low (or high), which the fine code must leave by a band step. Its
# start stays clear of the band controller's thresholds (fine 128 and 895).
FORCED_FINE_LIMIT = 870
# the spectrum starts above the lowest offset of the jitter band
LOWEST_SPUR_HZ = 30e3


def sources():
    rtl = os.path.join(ROOT, "rtl")
    files = register_map.in_compile_order(os.path.join(rtl, name) for name in os.listdir(rtl) if name.endswith(".sv"))
    return files + [os.path.join(ROOT, "model", "jorim_model.sv"), os.path.join(ROOT, "model", "model_top.sv")]


def build():
    """Verilator binary of model_top, rebuilt when a source is newer."""
    files = sources()
    harness = os.path.join(ROOT, "model", "model_harness.svh")
    if os.path.exists(BINARY) and os.path.getmtime(BINARY) >= max(os.path.getmtime(f) for f in files + [harness]):
        return BINARY
    os.makedirs(BUILD, exist_ok=True)
    command = [VERILATOR, "--binary", "--timing", "--timescale", "1ps/1fs", "-j", str(WORKERS),
               "-Wno-fatal", "-Wno-lint", "-Wno-style", f"-I{os.path.join(ROOT, 'model')}", "--top-module", "model_top",
               "-Mdir", BUILD, "-o", "model_top"] + files
    log = os.path.join(BUILD, "build.log")
    try:
        with open(log, "w") as handle:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise ModelError(f"{VERILATOR} not found") from None
    if result.returncode != 0 or not os.path.exists(BINARY):
        raise ModelError(f"Verilator build failed, see {log}")
    return BINARY


def run_model(params, folder, name, arguments):
    """One model run in folder; returns its run.* figures and CPU seconds."""
    os.makedirs(folder, exist_ok=True)
    command = [BINARY, f"+params={os.path.abspath(params)}"] + [f"+{key}={value}" for key, value in arguments.items()]
    log = os.path.join(folder, f"{name}.log")
    # runs go side by side, so each child's CPU time comes from its own wait
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    with open(log) as handle:
        text = handle.read()
    if process.returncode != 0:
        raise ModelError(f"model run {name} failed (exit {process.returncode}): {text[-600:]}")
    return modelmeas.read_figures(text), cpu


def preset_arguments(codes):
    return {"start": "preset", "band": codes["band"], "fine": f"{codes['fine']:.6f}", "g": f"{codes['g']:.6f}",
            "k": f"{codes['k']:.6f}", "w": f"{codes['w']:.6f}", "band_step": codes["band_step"]}


def channel_name(fcw):
    return f"{fcw:.6f}".replace(".", "_")


def converge(params, folder, fcw, temp_c, name=None):
    """Cold start at the channel and temperature, run long; the codes the logic holds at the end."""
    figures, _ = run_model(params, folder, name or f"cold_{channel_name(fcw)}",
                           {"fcw": f"{fcw:.9f}", "cycles": COLD_CYCLES, "temp": f"{temp_c:g}"})
    band, fine, g, k, w, step, valid, lock = modelmeas.require(
        figures, ["band", "fine", "g", "k", "w", "band_step", "band_step_valid", "final_lock"])
    if lock != 1:
        raise ModelError(f"cold start at {fcw} and {temp_c:g} C did not end in lock")
    if valid != 1:
        raise ModelError(f"cold start at {fcw} and {temp_c:g} C measured no band step")
    return {"band": int(band), "fine": fine, "g": g, "k": k, "w": w, "band_step": int(step)}


def preset_run(params, folder, fcw, codes, ref_period_ps, temp_c):
    """Preset start with a reference phase step: lock time, the step's edge error and the edges."""
    name = f"preset_{channel_name(fcw)}"
    trace = os.path.join(folder, f"{name}.trace")
    edges = os.path.join(folder, f"{name}.edges")
    arguments = preset_arguments(codes)
    arguments.update({"fcw": f"{fcw:.9f}", "cycles": PRESET_CYCLES, "trace": trace, "edges": edges,
                      "temp": f"{temp_c:g}",
                      "step_ps": f"{STEP_SHARE * ref_period_ps / fcw:.3f}", "step_after": STEP_AFTER,
                      "edges_after_lock": EDGES_AFTER_LOCK, "edges_cycles": EDGE_CYCLES})
    figures, _ = run_model(params, folder, name, arguments)
    inj_cycle, start = modelmeas.require(figures, ["inj_cycle", "edges_start"])
    if start < 0 or start + EDGE_CYCLES > PRESET_CYCLES:
        raise ModelError(f"{name}: lock came too late for {EDGE_CYCLES} cycles of edges")
    data = modelmeas.read_trace(trace)
    return {"lock_us": modelmeas.lock_time_us(data, ref_period_ps),
            "step_error_ps": modelmeas.step_error_ps(data, inj_cycle + STEP_AFTER + 1),
            "edges": edges}


def ramp_run(params, folder, name, codes, ref_period_ps):
    """Locked preset start at -40 C, then the ramp to 125 C; slips counted over the ramp. Also
    returns the band and fine code that the loop held at -40 C."""
    trace = os.path.join(folder, f"{name}.trace")
    arguments = preset_arguments(codes)
    arguments.update({"fcw": f"{HOME_CHANNEL:.9f}", "cycles": RAMP_HOLD + RAMP_CYCLES + 200, "trace": trace,
                      "temp": RAMP_FROM_C, "temp_stop": RAMP_TO_C, "ramp_start": RAMP_HOLD,
                      "ramp_cycles": RAMP_CYCLES})
    figures, cpu = run_model(params, folder, name, arguments)
    inj_cycle, losses, steps = modelmeas.require(figures, ["inj_cycle", "ramp_losses", "ramp_band_steps"])
    data = modelmeas.read_trace(trace)
    first = inj_cycle + RAMP_HOLD + 1
    last = inj_cycle + RAMP_HOLD + RAMP_CYCLES
    start = data["cycle"] == first - 1
    if np.count_nonzero(start) != 1 or data["lock"][start][0] != 1:
        raise ModelError(f"{name}: the ramp started out of lock")
    period = ref_period_ps / HOME_CHANNEL
    return {"slips": modelmeas.count_slips(data, first, last, period), "losses": int(losses),
            "band_steps": int(steps), "cpu_s": cpu, "us_per_cycle": 1e6 * cpu / (RAMP_HOLD + RAMP_CYCLES),
            "cold_band": int(data["band"][start][0]), "cold_fine": float(data["fine"][start][0])}


def forced_step_codes(codes, cold_band, cold_fine):
    """Presets one band lower, with the fine code that band needs at -40 C, so the fine code
    crosses the upper band-step threshold during the ramp. Where that code lies too near the
    threshold, one band higher with its code instead. None when neither band fits."""
    forced = dict(codes)
    lower = cold_fine + codes["band_step"]
    upper = cold_fine - codes["band_step"]
    if cold_band > 0 and lower <= FORCED_FINE_LIMIT:
        forced.update({"band": cold_band - 1, "fine": lower})
    elif cold_band < 63 and upper >= 1023 - FORCED_FINE_LIMIT:
        forced.update({"band": cold_band + 1, "fine": upper})
    else:
        return None
    return forced


def ramp_runs(params, folder, ref_period_ps):
    """Codes converged at the ramp's first temperature, the ramp from them, and the ramp from a
    neighbouring band. A ramp from codes converged at the corner's temperature would start out of
    lock wherever the ring's drift to -40 C exceeds the capture range of 1/2N."""
    codes = converge(params, folder, HOME_CHANNEL, RAMP_FROM_C, "cold_ramp_start")
    ramps = {"ramp_converged": ramp_run(params, folder, "ramp_converged", codes, ref_period_ps)}
    forced = forced_step_codes(codes, ramps["ramp_converged"]["cold_band"], ramps["ramp_converged"]["cold_fine"])
    if forced is not None:
        ramps["ramp_other_band"] = ramp_run(params, folder, "ramp_other_band", forced, ref_period_ps)
    return ramps


def param_value(params, key):
    """One single-valued line of the parameter file."""
    with open(params) as handle:
        for line in handle:
            words = line.split("#")[0].split()
            if words and words[0] == key:
                try:
                    if len(words) != 2:
                        raise ValueError
                    return float(words[1])
                except ValueError:
                    raise ModelError(f"{key} unparsed in {params}") from None
    raise ModelError(f"{key} missing from {params}")


def ref_period(params):
    return param_value(params, "ref_period_ps")


def rows(params, folder):
    """Every model row, as an ordered list of (name, value)."""
    build()
    period = ref_period(params)
    corner_temp = param_value(params, "temp_c")
    channels = sorted(set(LOCK_CHANNELS) | set(SPUR_CHANNELS))
    out = []

    with ThreadPoolExecutor(WORKERS) as pool:
        ramps = pool.submit(ramp_runs, params, folder, period)
        codes = dict(zip(channels, pool.map(lambda fcw: converge(params, folder, fcw, corner_temp), channels)))
        home = codes[HOME_CHANNEL]
        presets = dict(zip(channels, pool.map(
            lambda fcw: preset_run(params, folder, fcw, codes[fcw], period, corner_temp), channels)))
        ramps = ramps.result()

    for fcw in channels:
        if abs(presets[fcw]["step_error_ps"]) < MIN_STEP_ERROR_PS:
            raise ModelError(f"phase error at the step only {presets[fcw]['step_error_ps']:.1f} ps at {fcw}")

    lock, lock_channel = modelmeas.worst({fcw: presets[fcw]["lock_us"] for fcw in LOCK_CHANNELS})
    spurs, refs = {}, {}
    for fcw in SPUR_CHANNELS:
        edges = modelmeas.read_edges(presets[fcw]["edges"])
        level, frequency = modelmeas.worst_spur(edges, 1e12 / period, LOWEST_SPUR_HZ)
        close, close_frequency = modelmeas.worst_spur(edges, 1e12 / period, LOWEST_SPUR_HZ, 0.5e12 / period)
        spurs[fcw] = level
        refs[fcw] = modelmeas.line_dbc(edges, 1e12 / period)
        out.append((f"model.frac_spur_dbc_at_{channel_name(fcw)}", level))
        out.append((f"model.frac_spur_khz_at_{channel_name(fcw)}", frequency * 1e-3))
        out.append((f"model.close_spur_dbc_at_{channel_name(fcw)}", close))
        out.append((f"model.close_spur_khz_at_{channel_name(fcw)}", close_frequency * 1e-3))
    frac, frac_channel = modelmeas.worst(spurs)
    ref, ref_channel = modelmeas.worst(refs)

    for fcw in LOCK_CHANNELS:
        out.append((f"model.lock_time_us_at_{channel_name(fcw)}", presets[fcw]["lock_us"]))
        out.append((f"model.start_error_ps_at_{channel_name(fcw)}", presets[fcw]["step_error_ps"]))
    out += [("model.lock_time_fcw", lock_channel), ("model.frac_spur_fcw", frac_channel),
            ("model.ref_spur_fcw", ref_channel)]
    out.append(("model.ramp_other_band_run", int("ramp_other_band" in ramps)))
    for name, ramp in ramps.items():
        out += [(f"model.{name}_slips", ramp["slips"]), (f"model.{name}_lock_losses", ramp["losses"]),
                (f"model.{name}_band_steps", ramp["band_steps"]), (f"model.{name}_cpu_s", ramp["cpu_s"]),
                (f"model.{name}_us_per_cycle", ramp["us_per_cycle"])]
    out += [("model.band", home["band"]), ("model.fine", home["fine"]), ("model.g", home["g"]),
            ("model.k", home["k"]), ("model.w", home["w"]), ("model.band_step", home["band_step"])]
    out += [("model.lock_time_us", lock), ("model.frac_spur_dbc", frac), ("model.ref_spur_dbc", ref),
            ("model.ramp_slips", sum(ramp["slips"] for ramp in ramps.values()))]
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="the corner's model parameter file")
    parser.add_argument("--run", required=True, help="run folder")
    parser.add_argument("--build", default=None, help="Verilator folder, build/model/obj by default")
    args = parser.parse_args()
    if args.build:
        global BUILD, BINARY
        BUILD = os.path.abspath(args.build)
        BINARY = os.path.join(BUILD, "model_top")
    if not os.path.exists(args.params):
        print(f"model: parameter file {args.params} not found", file=sys.stderr)
        return 1
    try:
        for name, value in rows(args.params, os.path.abspath(args.run)):
            print(f"{name} = {value:.6f}" if isinstance(value, float) else f"{name} = {value}")
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
