#!/usr/bin/env python3
"""Parameters of the real-number model at one corner, fitted from block benches on transistors."""

import argparse
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fitmeas  # noqa: E402
import loop  # noqa: E402
import loopmeas  # noqa: E402

ROOT = loop.ROOT
FCW = 24.515625
TREF = loop.TREF
TARGET = FCW / TREF

# loaded ring: six bands at mid code, then five codes in the operating band
GLOBAL_BANDS = (0, 13, 26, 38, 51, 63)
LOCAL_SPAN = 40
LOCAL_WEIGHT = 100
LOCAL_ROUNDS = 3
# the model's fine code must land within 8 LSB of the loop's, so the law may miss by 2 at most
LOCAL_LIMIT_LSB = 2.0
GLOBAL_LIMIT_PCT = 3.0
FINE_SPAN_GUESS = 2.85
TEMPERATURES = (-40.0, 27.0, 125.0)
# The ring's frequency still creeps up by about 0.3 MHz every 3 ns at 9 ns (DAC bias and
# self-heating after start-up), so it is timed late in a longer run.
RING_STOP = 16e-9
RING_WINDOW = (8e-9, 16e-9)
STEP_LSB = 16
STEP_AT = 6e-9
STEP_WINDOW_CYCLES = 3

DTC_EDGES = 141
DTC_REPEAT_LIMIT_PS = 1.0


class Runner:
    """ngspice runs, at most jobs at once, each charged to a part of the fit."""

    def __init__(self, jobs):
        self.slots = threading.Semaphore(jobs)
        self.lock = threading.Lock()
        self.cpu = {}

    def charge(self, part, seconds):
        with self.lock:
            self.cpu[part] = self.cpu.get(part, 0.0) + seconds

    def for_part(self, part):
        def run(folder, deck, name):
            path = os.path.join(folder, name + ".sp")
            with open(path, "w") as handle:
                handle.write(deck)
            env = dict(os.environ, PDK="ihp-sg13g2")
            with self.slots, open(os.path.join(folder, name + ".log"), "w") as log, \
                    open(os.path.join(folder, name + ".err"), "w") as err:
                process = subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=log,
                                           stderr=err, env=env)
                _, status, usage = os.wait4(process.pid, 0)
                process.returncode = os.waitstatus_to_exitcode(status)
            self.charge(part, usage.ru_utime + usage.ru_stime)
            text = open(os.path.join(folder, name + ".log")).read()
            both = text + open(os.path.join(folder, name + ".err")).read()
            if process.returncode != 0 or re.search(r"^\s*(Error|ERROR)\b|simulation aborted|doAnalyses",
                                                    both, re.MULTILINE):
                tail = "\n".join(both.splitlines()[-20:])
                raise loop.LoopError(f"ngspice failed on {folder}/{name}.sp:\n{tail}")
            return text
        return run


def job_folder(base, name):
    folder = os.path.join(base, name)
    os.makedirs(folder, exist_ok=True)
    loop.spiceinit(folder)
    return folder


def corner_temperature(header):
    if os.environ.get("SIGNOFF_TEMP"):
        return float(os.environ["SIGNOFF_TEMP"])
    for line in header:
        match = re.match(r"^\.temp\s+(\S+)", line.strip(), re.IGNORECASE)
        if match:
            return float(match.group(1))
    raise loop.LoopError("the corner header gives no temperature")


def circuits_commit():
    result = subprocess.run(["git", "log", "-1", "--format=%h", "--", "circuits"], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise loop.LoopError(f"no git commit for circuits/: {result.stderr.strip()}")
    commit = result.stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "circuits"], cwd=ROOT,
                           capture_output=True, text=True)
    if dirty.returncode != 0:
        raise loop.LoopError("git status failed on circuits/")
    return commit + (" with local changes" if dirty.stdout.strip() else "")


# loaded ring

class Ring:
    def __init__(self, base, runner, header, files, temp_c):
        self.base, self.header, self.files, self.temp_c = base, header, files, temp_c
        self.run = runner.for_part("ring")
        self.run_temperature = runner.for_part("ring_temperature")
        self.points = {}

    def measure(self, band, fine, temp=None, guess=None):
        """Free-running frequency in Hz of the loaded ring at one code pair and temperature."""
        temp = self.temp_c if temp is None else temp
        key = (band, fine, temp)
        if key in self.points:
            return self.points[key]
        guess = guess or 1.3 * 1.685e9 * (4.082 / 1.685) ** (band / 63)
        name = f"ring_b{band}_f{fine}_t{temp:g}"
        folder = job_folder(self.base, name)
        header = self.header + ([f".temp {temp:g}"] if temp != self.temp_c else [])
        params = {"band": band, "fine": fine, "tmax": f"{1e12 / (50 * guess):.3f}p", "tstop": f"{RING_STOP * 1e9:g}n"}
        run = self.run if temp == self.temp_c else self.run_temperature
        loop.block_fit(folder, "ring_loaded", params, header, self.files, run=run)
        log = open(os.path.join(folder, max(glob_logs(folder), key=os.path.getmtime))).read()
        match = re.search(r"analysis at TEMP = ([-+0-9.eE]+)", log)
        if not match or abs(float(match.group(1)) - temp) > 1e-6:
            raise loop.LoopError(f"{name}: ngspice did not run at {temp:g} C")
        raw = loopmeas.read_raw(os.path.join(folder, "ring_loaded.raw"))
        period = loopmeas.free_period(raw["time"], raw["v(rec_p)"] - raw["v(rec_n)"], RING_WINDOW)
        self.points[key] = 1 / period
        return self.points[key]


def glob_logs(folder):
    return [os.path.join(folder, name) for name in os.listdir(folder) if name.endswith(".log")]


def band_estimate(freqs):
    """Band and fine code of the target from the mid-code sweep, the fine span guessed."""
    bands = np.array(GLOBAL_BANDS, dtype=float)
    curve = np.polyfit(bands, freqs, 3)
    mids = np.polyval(curve, np.arange(64))
    reach = np.nonzero(mids >= TARGET)[0]
    if reach.size == 0 or reach[0] == 0 and mids[0] > TARGET * 1.05:
        raise loop.LoopError(f"the band sweep ({freqs.min() * 1e-9:.3f} to {freqs.max() * 1e-9:.3f} GHz) "
                             f"does not place {TARGET * 1e-9:.4f} GHz")
    band = int(reach[0])
    slope = np.polyval(np.polyder(curve), band) * FINE_SPAN_GUESS / 1024
    fine = int(round(512 + (TARGET - mids[band]) / slope))
    return band, min(max(fine, LOCAL_SPAN), 1023 - LOCAL_SPAN)


def fit_ring(ring, pool, global_freqs, band, centre):
    """Local codes about the centre, then the weighted law; a new centre while the law's operating
    point leaves the local span."""
    for _ in range(LOCAL_ROUNDS):
        codes = [(band, 0), (band, 1023)] + [(band, centre + d) for d in (-LOCAL_SPAN, 0, LOCAL_SPAN)]
        guess = TARGET
        list(pool.map(lambda code: ring.measure(*code, guess=guess), codes))
        keys = sorted(k for k in ring.points if k[2] == ring.temp_c)
        bands = [k[0] for k in keys]
        fines = [k[1] for k in keys]
        freqs = np.array([ring.points[k] for k in keys]) * 1e-9
        local = [k[0] == band and abs(k[1] - centre) <= LOCAL_SPAN for k in keys]
        weights = [LOCAL_WEIGHT if near else 1 for near in local]
        coefficients, weight, residuals = fitmeas.ring_law(bands, fines, freqs, weights)
        op_band, op_fine = fitmeas.operating_point(coefficients, weight, TARGET * 1e-9)
        if op_band == band and abs(op_fine - centre) <= LOCAL_SPAN:
            local_fines = [k[1] for k, near in zip(keys, local) if near]
            local_freqs = [ring.points[k] for k, near in zip(keys, local) if near]
            slope = fitmeas.local_slope(local_fines, local_freqs)
            local_residual = max(abs(r) for r, near in zip(residuals, local) if near) * 1e9 / slope
            global_residual = 100 * float(np.max(np.abs(residuals) / freqs))
            return {"coefficients": coefficients, "weight": weight, "band": op_band, "fine": op_fine,
                    "centre": centre, "slope": slope, "local_residual": local_residual,
                    "global_residual": global_residual}
        band, centre = op_band, int(round(min(max(op_fine, LOCAL_SPAN), 1023 - LOCAL_SPAN)))
    raise loop.LoopError(f"the law's operating point did not settle within {LOCAL_ROUNDS} local sweeps")


# fine-code step

def fine_step(base, runner, header, files, band, fine):
    folder = job_folder(base, "fine_step")
    params = {"band": band, "fine_from": fine, "fine_to": fine + STEP_LSB, "tstep": f"{STEP_AT * 1e9:g}n"}
    values = loop.block_fit(folder, "fine_step", params, header, files, run=runner.for_part("ring_step"))
    text = open(max(glob_logs(folder), key=os.path.getmtime)).read()
    windows = np.array([[float(a), float(b)] for a, b in
                        re.findall(r"^window_end_ns (\S+) change_fs (\S+)", text, re.MULTILINE)])
    for key in ("freq_ghz", "dperiod_fs", "settled", "settle_ns"):
        if key not in values:
            raise loop.LoopError(f"fine_step printed no {key}")
    if values["settled"] != 1:
        raise loop.LoopError("the ring had not settled by the end of the fine-step run")
    if windows.shape[0] < 4:
        raise loop.LoopError("fine_step printed too few windows")
    window = STEP_WINDOW_CYCLES / (values["freq_ghz"] * 1e9)
    delay, tau, rms = fitmeas.step_response(windows[:, 0] * 1e-9 - STEP_AT, windows[:, 1],
                                            values["dperiod_fs"], window)
    return {"delay": delay, "tau": tau, "rms": rms, "settle_ns": values["settle_ns"],
            "hz_per_lsb": -values["dperiod_fs"] * 1e-15 * (values["freq_ghz"] * 1e9) ** 2 / STEP_LSB}


# mux and TDC offsets

def offsets(base, runner, pool, header, files, band, fine):
    run = runner.for_part("offsets")
    ports = loop.subckt_ports(files)
    folder = job_folder(base, "offsets")
    aperture_job = pool.submit(loop.block_fit, job_folder(base, "tdc_aperture"), "tdc_aperture", {},
                               header, files, run)
    dtc = loop.block_fit(folder, "dtc_delay", {"tap": 0, "fine": 0, "s": 0, "trim": 0}, header, files, run=run)
    if "delay_ps" not in dtc:
        raise loop.LoopError("dtc_delay printed no delay_ps")

    title = f"* JORIM deck held at band {band}, fine {fine}"
    deck = loop.free_run_deck(title, header, files, ports, FCW, band, fine, loop.FREE_RUN_STOP)
    run(folder, deck, "free")
    raw = loopmeas.read_raw(os.path.join(folder, "free.raw"))
    rec = raw["v(rec_p)"] - raw["v(rec_n)"]
    period = loopmeas.free_period(raw["time"], rec, (loop.FREE_RUN_STOP - 5e-9, loop.FREE_RUN_STOP))
    edges, senses = loopmeas.crossings(raw["time"], rec, 0.0, 0)

    def inject(polarity):
        where = job_folder(base, f"inject_s{polarity}")
        return loop.inject_twice(where, header, files, ports, FCW, band, fine, edges, senses, period / 2,
                                 polarity, dtc["delay_ps"] * 1e-12 + loop.CONVERTER_GUESS, run=run)

    results = list(pool.map(inject, (0, 1)))
    aperture = aperture_job.result()
    if "aperture_ps" not in aperture or abs(aperture["aperture_ps"]) > loop.APERTURE_LIMIT * 1e12:
        raise loop.LoopError(f"tdc_aperture gave no aperture within {loop.APERTURE_LIMIT * 1e12:.0f} ps: "
                             f"{aperture.get('aperture_ps')}")
    mux, tdc = [None, None], [None, None]
    for result in results:
        s = result["polarity"]
        mux[s] = fitmeas.mux_offset(result["first"], result["second"] + result["offset"],
                                    result["half_periods"], period / 2)
        tdc[s] = fitmeas.tdc_offset(result["second"] + result["clock"], result["second"],
                                    aperture["aperture_ps"] * 1e-12)
    if None in mux:
        raise loop.LoopError("both injection runs replaced edges of the same polarity")
    return {"mux": mux, "tdc": tdc, "free_ghz": 1e-9 / period, "aperture_ps": aperture["aperture_ps"]}


# DTC

def dtc_sweep(base, runner, header, files):
    folder = job_folder(base, "dtc_codes")
    loop.block_fit(folder, "dtc_codes", {}, header, files, run=runner.for_part("dtc"))
    raw = loopmeas.read_raw(os.path.join(folder, "dtc_codes.raw"))
    vdd = float(np.max(raw["v(ref)"]))
    refs, _ = loopmeas.crossings(raw["time"], raw["v(ref)"], 0.5 * vdd, +1)
    injs, _ = loopmeas.crossings(raw["time"], raw["v(inj_p)"] - raw["v(inj_n)"], 0.0, +1)
    delays = fitmeas.edge_delays(refs, injs, DTC_EDGES) * 1e12
    return fitmeas.dtc_table(delays, repeat_limit=DTC_REPEAT_LIMIT_PS)


# whole fit

def fit(base, corner, jobs):
    header, files = loop.sources(False)
    temp_c = corner_temperature(header)
    if temp_c not in TEMPERATURES:
        raise loop.LoopError(f"corner temperature {temp_c:g} C is none of the fit temperatures")
    runner = Runner(jobs)
    ring = Ring(base, runner, header, files, temp_c)
    started = time.time()
    with ThreadPoolExecutor(max_workers=16) as pool:
        dtc_job = pool.submit(dtc_sweep, base, runner, header, files)
        global_freqs = np.array(list(pool.map(lambda band: ring.measure(band, 512), GLOBAL_BANDS)))
        band, centre = band_estimate(global_freqs)
        step_job = pool.submit(fine_step, base, runner, header, files, band, centre)
        offsets_job = pool.submit(offsets, base, runner, pool, header, files, band, centre)
        law = fit_ring(ring, pool, global_freqs, band, centre)
        op = (law["band"], law["centre"])
        temps = list(pool.map(lambda temp: ring.measure(*op, temp=temp, guess=TARGET), TEMPERATURES))
        tc = fitmeas.temperature_coefficients(TEMPERATURES, temps, temp_c)
        step = step_job.result()
        offset = offsets_job.result()
        pedestal, taps, fines = dtc_job.result()
    wall = time.time() - started

    if law["local_residual"] > LOCAL_LIMIT_LSB:
        raise loop.LoopError(f"the law misses the operating codes by {law['local_residual']:.2f} LSB")
    if law["global_residual"] > GLOBAL_LIMIT_PCT:
        raise loop.LoopError(f"the law misses a band by {law['global_residual']:.2f} %")

    values = {
        "corner": corner, "temp_c": temp_c, "ref_period_ps": TREF * 1e12,
        "ring_f_ghz": list(law["coefficients"]), "ring_fine_weight": law["weight"],
        "ring_tc_per_k": list(tc), "ring_fine_hz_per_lsb": law["slope"],
        "ring_step_delay_ps": step["delay"] * 1e12, "ring_step_tau_ps": step["tau"] * 1e12,
        "mux_offset_ps": [v * 1e12 for v in offset["mux"]], "tdc_offset_ps": [v * 1e12 for v in offset["tdc"]],
        "dtc_pedestal_ps": pedestal, "dtc_tap_ps": list(taps), "dtc_fine_ps": list(fines),
    }
    checks = {
        "ring_op_band": law["band"], "ring_op_fine": law["fine"],
        "ring_local_residual_lsb": law["local_residual"], "ring_global_residual_pct": law["global_residual"],
        "ring_step_rms": step["rms"], "ring_step_settle_ns": step["settle_ns"],
        "ring_step_hz_per_lsb": step["hz_per_lsb"], "deck_free_run_ghz": offset["free_ghz"],
        "deck_load_shift_pct": 100 * (offset["free_ghz"] * 1e9 /
                                      (fitmeas.polynomial(law["coefficients"], band + centre * law["weight"]) * 1e9) - 1),
        "tdc_aperture_ps": offset["aperture_ps"],
    }
    return values, checks, runner.cpu, wall


def print_values(values, checks):
    for key, count, kind in fitmeas.PARAMETERS:
        if kind is str:
            continue
        value = values[key]
        if count == 1:
            print(f"fit.{key} = {value:.6g}")
        else:
            for index, item in enumerate(value):
                print(f"fit.{key}_{index} = {item:.6g}")
    for key, value in checks.items():
        print(f"fit.{key} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--run", default=None, help="run folder")
    parser.add_argument("--out", default=None, help="parameter file, model_params.txt in the run folder by default")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once")
    args = parser.parse_args()

    corner = args.corner or os.environ.get("SIGNOFF_CORNER")
    if corner not in fitmeas.CORNERS:
        print(f"model_fit: corner '{corner}' is none of {', '.join(fitmeas.CORNERS)}", file=sys.stderr)
        return 2
    if args.corner and not os.environ.get("SIGNOFF_HEADER"):
        os.environ["CORNER"] = args.corner
    base = os.path.abspath(args.run or os.environ.get("SIGNOFF_DIR") or ".")
    os.makedirs(base, exist_ok=True)
    out = os.path.abspath(args.out or os.path.join(base, "model_params.txt"))

    try:
        commit = circuits_commit()
        values, checks, cpu, wall = fit(base, corner, args.jobs)
        text = fitmeas.format_params(values, f"Generated by benches/model_fit.py at {corner} "
                                             f"from circuits/ at commit {commit} (schematic)")
        fitmeas.parse_params(text)
    except (loop.LoopError, loopmeas.MeasureError, fitmeas.FitError, OSError) as error:
        print(f"model_fit: {error}", file=sys.stderr)
        return 1

    with open(out, "w") as handle:
        handle.write(text)
    print_values(values, checks)
    for part in sorted(cpu):
        print(f"fit.cpu_{part}_s = {cpu[part]:.1f}")
    print(f"fit.cpu_total_s = {sum(cpu.values()):.1f}")
    print(f"fit.wall_s = {wall:.1f}")
    print(f"model_fit: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
