#!/usr/bin/env python3
"""Parameters of the real-number model at one corner, fitted from the block decks on transistors."""

import argparse
import heapq
import itertools
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "bench", "loop"))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "bench", "common"))
import fitmeas  # noqa: E402
import loop  # noqa: E402
import loopdeck  # noqa: E402
import loopmeas  # noqa: E402

ROOT = loop.ROOT
FCW = 24.515625
TREF = loop.TREF
TARGET = FCW / TREF

# loaded ring: six bands at mid code, then five codes in the operating band and three about the
# code at which the loop will lock
GLOBAL_BANDS = (0, 13, 26, 38, 51, 63)
LOCAL_SPAN = 40
GOAL_SPAN = 20
LOCAL_WEIGHT = 1000
LOCAL_ROUNDS = 3
# the model's fine code must land within 8 LSB of the loop's, so the law may miss by 2 at most
LOCAL_LIMIT_LSB = 2.0
GLOBAL_LIMIT_PCT = 3.0
FINE_SPAN_GUESS = 2.85
OP_SHIFTS = (0, 3, -3, 7, -7)
# Operating-point paths, each tried at a code before a neighbouring code: the bench as it is, then
# gmin stepping alone in steps of 100 (as in the band bench) without the DAC's nodesets. At fast
# (band 5, fine 421) Newton from the typical nodesets meets a NaN in the HBT self-heating model at
# 27 and 125 C and in the fine-step bench, and the second path converges at each.
OP_PATHS = (("", (), True), ("_gmin", (loop.OP_RETRY,), False))
# At fast and 27 C the loaded ring's transient collapses on a NaN of the HBT self-heating model
# every 10 ns or so after a sound operating point (1.1 to 19 ns at fine 414 to 428, "trouble with
# xdac.xqca"), and a 1 % change of the step ceiling only moves the failure. Half the step ceiling
# runs through, but the frequency then reads 0.36 % lower, so the three long runs that give the
# temperature law are all run again at half the step when one of them collapses.
LONG_GRID_RETRY = 0.5
TEMPERATURES = (-40.0, 27.0, 125.0)
# The loaded ring's frequency still creeps up after start-up (2450.3 MHz at 2 to 5 ns, 2451.9 from
# 25 ns on, band 14 at tt) while the DAC's bias settles, so every code runs to 12 ns and the three
# runs at the operating codes run to 30 ns, which gives the settled share that scales the rest.
RING_STOP = 12e-9
RING_WINDOW = (6e-9, 12e-9)
LONG_STOP = 30e-9
LONG_WINDOW = (20e-9, 30e-9)
# whole-deck free run, long enough to hold both injections on the same time line
FREE_STOP = 18e-9

STEP_LSB = 16
STEP_AT = 6e-9
STEP_WINDOW_CYCLES = 3
STEP_START = 504
# the fine-step bench walks the crossings until a measure runs past the end of the run
STEP_BENIGN = r"^Error: measure\s+[ab]\s+when\(WHEN\) : out of interval$"

DTC_EDGES = (78, 65)

QUEUE_PAUSE = 2.0
DTC_REPEAT_LIMIT_PS = 1.0


class Slots:
    """At most count holders at once; a waiting holder of lower priority number goes first."""

    def __init__(self, count):
        self.free = count
        self.waiting = []
        self.order = itertools.count()
        self.condition = threading.Condition()

    def acquire(self, priority):
        with self.condition:
            ticket = (priority, next(self.order))
            heapq.heappush(self.waiting, ticket)
            self.condition.wait_for(lambda: self.free > 0 and self.waiting[0] == ticket)
            heapq.heappop(self.waiting)
            self.free -= 1
            self.condition.notify_all()

    def release(self):
        with self.condition:
            self.free += 1
            self.condition.notify_all()


class Runner:
    """ngspice runs, at most jobs at once, each charged to a part of the fit. Runs that the rest of
    the fit waits for take the free slots first."""

    PRIORITY = {"ring": 0, "offsets": 1, "dtc": 2, "aperture": 2, "ring_step": 3, "ring_temperature": 3}

    def __init__(self, jobs):
        self.jobs = jobs
        self.slots = Slots(jobs)
        self.lock = threading.Lock()
        self.cpu = {}

    def charge(self, part, seconds):
        with self.lock:
            self.cpu[part] = self.cpu.get(part, 0.0) + seconds

    def for_part(self, part, benign=None, held=False):
        """A runner in the form of loop.run_ngspice. Log lines matching benign are not errors. With
        held, the caller holds a slot for the run."""
        def run(folder, deck, name):
            with open(os.path.join(folder, name + ".sp"), "w") as handle:
                handle.write(deck)
            env = dict(os.environ, PDK="ihp-sg13g2")
            if not held:
                self.slots.acquire(self.PRIORITY[part])
            try:
                with open(os.path.join(folder, name + ".log"), "w") as log, \
                        open(os.path.join(folder, name + ".err"), "w") as err:
                    process = subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=log,
                                               stderr=err, env=env)
                    _, status, usage = os.wait4(process.pid, 0)
            finally:
                if not held:
                    self.slots.release()
            returncode = os.waitstatus_to_exitcode(status)
            self.charge(part, usage.ru_utime + usage.ru_stime)
            text = open(os.path.join(folder, name + ".log")).read()
            both = text + open(os.path.join(folder, name + ".err")).read()
            if benign:
                both = "\n".join(line for line in both.splitlines() if not re.match(benign, line.strip()))
            if returncode != 0 or re.search(r"^\s*(Error|ERROR)\b|simulation aborted|doAnalyses",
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


def last_log(folder):
    logs = [os.path.join(folder, name) for name in os.listdir(folder) if name.endswith(".log")]
    if not logs:
        raise loop.LoopError(f"no ngspice log in {folder}")
    return open(max(logs, key=os.path.getmtime)).read()


def operating_point_failed(error):
    """ngspice found no operating point, or lost the DAC's bias in the first nanoseconds, which
    happens at some codes at fast ("trouble with xdac.xqca" at 1.06 ns, band 5, 27 C)."""
    return bool(re.search(r"initial timepoint|stepping failed|iteration limit|Timestep too small", str(error)))


class StepCollapse(loop.LoopError):
    """A long run stopped after a sound operating point."""


def transient_stopped(error):
    """The run stopped after its operating point, on a step that collapsed (the HBT self-heating
    model's NaN temperature, "trouble with xdac.xqca" at 9.2 ns, band 5, fine 421, 27 C at fast)."""
    match = re.search(r"Timestep too small; time = ([-+0-9.eE]+)", str(error))
    return bool(match) and float(match.group(1)) > 0


def codes_near(fine):
    """fine, then the neighbouring codes tried where its operating point fails."""
    codes = []
    for shift in OP_SHIFTS:
        if 0 <= fine + shift <= 1023 and fine + shift not in codes:
            codes.append(fine + shift)
    return codes


def operating_point_tries(fine):
    """(code, operating-point path) in the order tried."""
    return [(code, path) for code in codes_near(fine) for path in OP_PATHS]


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
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "circuits"], cwd=ROOT,
                           capture_output=True, text=True)
    if dirty.returncode != 0:
        raise loop.LoopError("git status failed on circuits/")
    return result.stdout.strip() + (" with local changes" if dirty.stdout.strip() else "")


# loaded ring

class Ring:
    def __init__(self, base, runner, header, files, temp_c):
        self.base, self.header, self.files, self.temp_c = base, header, files, temp_c
        self.run = runner.for_part("ring")
        self.run_long = runner.for_part("ring_temperature")
        self.points = {}
        self.settling = None

    def share(self):
        """Settled over early frequency of the long run at the fit temperature."""
        runs, _ = self.settling.result()
        _, early, settled = runs[TEMPERATURES.index(self.temp_c)]
        return settled / early

    def measure(self, band, fine, temp=None, guess=None, settle=False, grid=1.0):
        """Frequency in Hz of the loaded ring at one code pair and temperature over RING_WINDOW,
        and with settle also over LONG_WINDOW of a longer run.

        At some codes the DAC's operating point with the ring attached does not converge (trouble
        with xdac.xq1), so a neighbouring fine code takes the place of one that fails there.
        Returns the fine code used with the frequencies."""
        temp = self.temp_c if temp is None else temp
        if not settle and (band, fine, temp) in self.points:
            return fine, self.points[band, fine, temp]
        for code, path in operating_point_tries(fine):
            try:
                frequencies = self.run_code(band, code, temp, guess, settle, path, grid)
            except loop.LoopError as error:
                if not operating_point_failed(error):
                    raise
                if settle and transient_stopped(error):
                    raise StepCollapse(f"the long run at band {band}, fine {code}, {temp:g} C stopped: "
                                       f"{str(error).splitlines()[-1]}") from None
                continue
            if not settle:
                self.points[band, code, temp] = frequencies[0]
            return (code,) + frequencies
        raise loop.LoopError(f"no operating point at band {band}, fine {' '.join(map(str, codes_near(fine)))}, "
                             f"{temp:g} C")

    def run_code(self, band, fine, temp, guess, settle, path=OP_PATHS[0], grid=1.0):
        suffix, options, nodesets = path
        guess = guess or 1.3 * 1.685e9 * (4.082 / 1.685) ** (band / 63)
        name = (f"ring_b{band}_f{fine}_t{temp:g}" + ("_long" if settle else "") + suffix
                + (f"_grid{grid:g}" if grid != 1.0 else ""))
        folder = job_folder(self.base, name)
        header = self.header + ([f".temp {temp:g}"] if temp != self.temp_c else [])
        stop = LONG_STOP if settle else RING_STOP
        params = {"band": band, "fine": fine, "tmax": f"{grid * 1e12 / (50 * guess):.3f}p",
                  "tstop": f"{stop * 1e9:g}n"}
        loop.block_fit(folder, "ring/ring_loaded", params, header, self.files,
                       run=self.run_long if settle else self.run, options=options, nodesets=nodesets)
        match = re.search(r"analysis at TEMP = ([-+0-9.eE]+)", last_log(folder))
        if not match or abs(float(match.group(1)) - temp) > 1e-6:
            raise loop.LoopError(f"{name}: ngspice did not run at {temp:g} C")
        raw = loopmeas.read_raw(os.path.join(folder, "ring_loaded.raw"))
        rec = raw["v(rec_p)"] - raw["v(rec_n)"]
        early = 1 / loopmeas.free_period(raw["time"], rec, RING_WINDOW)
        if settle:
            return early, 1 / loopmeas.free_period(raw["time"], rec, LONG_WINDOW)
        return (early,)


def settled_runs(ring, pool, band, fine):
    """The long runs at every fit temperature on one time grid, and that grid's share of the
    bench's step ceiling."""
    for grid in (1.0, LONG_GRID_RETRY):
        jobs = [pool.submit(ring.measure, band, fine, temp, TARGET, True, grid) for temp in TEMPERATURES]
        results, collapsed = [], None
        for job in jobs:
            try:
                results.append(job.result())
            except StepCollapse as error:
                collapsed = error
        if collapsed is None:
            return results, grid
    raise collapsed


def band_estimate(freqs):
    """Band and fine code of the target from the mid-code sweep, the fine span guessed."""
    bands = np.array(GLOBAL_BANDS, dtype=float)
    curve = np.polyfit(bands, freqs, 3)
    mids = np.polyval(curve, np.arange(64))
    reach = np.nonzero(mids >= TARGET)[0]
    if reach.size == 0 or (reach[0] == 0 and mids[0] > TARGET * 1.05):
        raise loop.LoopError(f"the band sweep ({freqs.min() * 1e-9:.3f} to {freqs.max() * 1e-9:.3f} GHz) "
                             f"does not place {TARGET * 1e-9:.4f} GHz")
    band = int(reach[0])
    slope = np.polyval(np.polyder(curve), band) * FINE_SPAN_GUESS / 1024
    fine = int(round(512 + (TARGET - mids[band]) / slope))
    return band, min(max(fine, LOCAL_SPAN), 1023 - LOCAL_SPAN)


def ring_law(ring, band, centre, span):
    """The weighted law through every code measured at the fit temperature, scaled by the settled
    share, the codes within span of the centre in the band weighted."""
    keys = sorted(k for k in ring.points if k[2] == ring.temp_c)
    freqs = np.array([ring.points[k] for k in keys]) * ring.share() * 1e-9
    near = [centre is not None and k[0] == band and abs(k[1] - centre) <= span + max(OP_SHIFTS) for k in keys]
    weights = [LOCAL_WEIGHT if n else 1 for n in near]
    coefficients, weight, residuals = fitmeas.ring_law([k[0] for k in keys], [k[1] for k in keys], freqs,
                                                       weights)
    return coefficients, weight, residuals, keys, freqs, near


def fit_ring(ring, pool, band, goal):
    """Codes about the one that gives the locked frequency, until the law places it within the
    local span of the codes measured last."""
    coefficients, weight, *_ = ring_law(ring, band, None, 0)
    centre = int(round(fitmeas.fine_at(coefficients, weight, band, goal * 1e-9)))
    for _ in range(LOCAL_ROUNDS):
        centre = min(max(centre, GOAL_SPAN), 1023 - GOAL_SPAN)
        codes = [(band, centre + d) for d in (-GOAL_SPAN, 0, GOAL_SPAN)]
        list(pool.map(lambda code: ring.measure(*code, guess=goal), codes))
        coefficients, weight, residuals, keys, freqs, near = ring_law(ring, band, centre, GOAL_SPAN)
        goal_fine = fitmeas.fine_at(coefficients, weight, band, goal * 1e-9)
        if abs(goal_fine - centre) <= GOAL_SPAN:
            local_fines = [k[1] for k, n in zip(keys, near) if n]
            local_freqs = [f * 1e9 for f, n in zip(freqs, near) if n]
            slope = fitmeas.local_slope(local_fines, local_freqs)
            op_band, op_fine = fitmeas.operating_point(coefficients, weight, TARGET * 1e-9)
            return {"coefficients": coefficients, "weight": weight, "band": op_band, "fine": op_fine,
                    "goal_fine": goal_fine, "slope": slope,
                    "local_residual": max(abs(r) for r, n in zip(residuals, near) if n) * 1e9 / slope,
                    "global_residual": 100 * float(np.max(np.abs(residuals) / freqs))}
        centre = int(round(goal_fine))
    raise loop.LoopError(f"the law's locked code did not settle within {LOCAL_ROUNDS} local sweeps")


# fine-code step

def fine_step(base, runner, header, files, band, fine):
    """The fine-step bench at the operating code, on the operating-point paths of the ring, then
    from neighbouring codes with both copies started at STEP_START."""
    tries = [(code, None, path) for code, path in operating_point_tries(fine)]
    tries += [(code, STEP_START, OP_PATHS[0]) for code in codes_near(fine)]
    for code, start, (suffix, options, nodesets) in tries:
        folder = job_folder(base, f"fine_step_{code}" + (f"_from{start}" if start else "") + suffix)
        params = {"band": band, "fine_from": code, "fine_to": code + STEP_LSB, "tstep": f"{STEP_AT * 1e9:g}n"}
        if start:
            params["fine_start"] = start
        try:
            values = loop.block_fit(folder, "ring/fine_step", params, header, files,
                                    run=runner.for_part("ring_step", STEP_BENIGN), options=options,
                                    nodesets=nodesets)
        except loop.LoopError as error:
            if start is None or operating_point_failed(error):
                continue
            raise
        if "settled" in values:
            break
    else:
        raise loop.LoopError(f"the fine step ran at no code near {fine} in band {band}")
    windows = np.array([[float(a), float(b)] for a, b in
                        re.findall(r"^window_end_ns (\S+) change_fs (\S+)", last_log(folder), re.MULTILINE)])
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

def both_polarities(runner, pool, inject):
    """inject(0) and inject(1), side by side on a second slot where there is one. The caller holds
    one slot already, so with a single job a second would never come free."""
    if runner.jobs < 2:
        return [inject(0), inject(1)]
    runner.slots.acquire(runner.PRIORITY["offsets"])
    try:
        return list(pool.map(inject, (0, 1)))
    finally:
        runner.slots.release()


def offsets(base, runner, pool, header, files, band, fine):
    """Two injections into the held loop deck for each polarity, as the loop bench places its preset,
    and the TDC's aperture from its own bench. The chain holds its slots from run to run, so that
    the long runs queued behind it do not take them in between."""
    run = runner.for_part("offsets", held=True)
    ports = loop.subckt_ports(files)
    folder = job_folder(base, "offsets")
    aperture_job = pool.submit(loop.block_fit, job_folder(base, "tdc_aperture"), "tdc/tdc_aperture", {},
                               header, files, runner.for_part("aperture"))
    runner.slots.acquire(runner.PRIORITY["offsets"])
    try:
        dtc = loop.block_fit(folder, "dtc/dtc_delay", {"tap": 0, "fine": 0, "s": 0, "trim": 0}, header, files,
                             run=run)
        if "delay_ps" not in dtc:
            raise loop.LoopError("dtc_delay printed no delay_ps")

        for code in codes_near(fine):
            title = f"* JORIM deck held at band {band}, fine {code}"
            deck = loop.free_run_deck(title, header, files, ports, FCW, band, code, FREE_STOP)
            try:
                run(folder, deck, f"free_{code}")
                break
            except loop.LoopError as error:
                if not operating_point_failed(error):
                    raise
        else:
            raise loop.LoopError(f"no operating point for the held deck at band {band} near fine {fine}")
        fine = code
        raw = loopmeas.read_raw(os.path.join(folder, "free.raw"))
        rec = loopdeck.difference(raw, "rec")
        edges, senses = loopmeas.crossings(raw["time"], rec, 0.0, 0)
        period = loopmeas.free_period(raw["time"], rec, (loop.INJECT_AT, FREE_STOP))
        early = loopmeas.free_period(raw["time"], rec, RING_WINDOW)

        def inject(polarity):
            where = job_folder(base, f"inject_s{polarity}")
            return loop.inject_twice(where, header, files, ports, FCW, band, fine, edges, senses, period / 2,
                                     polarity, dtc["delay_ps"] * 1e-12 + loop.CONVERTER_GUESS, run=run)

        results = both_polarities(runner, pool, inject)
    finally:
        runner.slots.release()
    aperture = aperture_job.result()
    if "aperture_ps" not in aperture or abs(aperture["aperture_ps"]) > loop.APERTURE_LIMIT * 1e12:
        raise loop.LoopError(f"tdc_aperture gave no aperture within {loop.APERTURE_LIMIT * 1e12:.0f} ps: "
                             f"{aperture.get('aperture_ps')}")
    mux, tdc = [None, None], [None, None]
    for result in results:
        s = result["polarity"]
        mux[s] = fitmeas.mux_offset(result["first"], result["second"] + result["offset"], edges[senses == 1],
                                    result["half_periods"])
        tdc[s] = fitmeas.tdc_offset(result["second"] + result["clock"], result["second"],
                                    aperture["aperture_ps"] * 1e-12)
    if None in mux:
        raise loop.LoopError("both injection runs replaced edges of the same polarity")
    return {"mux": mux, "tdc": tdc, "early_hz": 1 / early, "aperture_ps": aperture["aperture_ps"], "fine": fine}


# DTC

def dtc_part(base, runner, header, files, part):
    folder = job_folder(base, f"dtc_codes_{part}")
    loop.block_fit(folder, "dtc/dtc_codes", {"part": part}, header, files, run=runner.for_part("dtc"))
    raw = loopmeas.read_raw(os.path.join(folder, "dtc_codes.raw"))
    vdd = float(np.max(raw["v(ref)"]))
    refs = fitmeas.crossings_cubic(raw["time"], raw["v(ref)"], 0.5 * vdd, +1)
    injs = fitmeas.crossings_cubic(raw["time"], raw["v(inj_p)"] - raw["v(inj_n)"], 0.0, +1)
    return fitmeas.edge_delays(refs, injs, DTC_EDGES[part]) * 1e12


# whole fit

def fit(base, corner, jobs):
    header, files = loop.sources(False)
    temp_c = corner_temperature(header)
    if temp_c not in TEMPERATURES:
        raise loop.LoopError(f"corner temperature {temp_c:g} C is none of the fit temperatures")
    runner = Runner(jobs)
    ring = Ring(base, runner, header, files, temp_c)
    started = time.time()
    # Six band runs fill two rounds of three slots, so one DTC part starts beside them. The runs
    # that the rest of the fit waits for then take the slots before the long runs are queued,
    # since a slot once taken is held to the end of its run.
    with ThreadPoolExecutor(max_workers=32) as pool:
        dtc_jobs = [pool.submit(dtc_part, base, runner, header, files, 0)]
        global_freqs = np.array([r[1] for r in pool.map(lambda band: ring.measure(band, 512), GLOBAL_BANDS)])
        band, centre = band_estimate(global_freqs)

        # the band's span and slope about the free-running code, then codes about the locked one
        codes = [(band, centre + d) for d in (-LOCAL_SPAN, 0, LOCAL_SPAN)] + [(band, 0), (band, 1023)]
        local_jobs = [pool.submit(ring.measure, *code, None, TARGET) for code in codes]
        offsets_job = pool.submit(offsets, base, runner, pool, header, files, band, centre)
        time.sleep(QUEUE_PAUSE)
        ring.settling = pool.submit(settled_runs, ring, pool, band, centre)
        step_job = pool.submit(fine_step, base, runner, header, files, band, centre)
        dtc_jobs.append(pool.submit(dtc_part, base, runner, header, files, 1))
        for job in local_jobs:
            job.result()
        offset = offsets_job.result()
        goal = fitmeas.locked_frequency(TARGET, offset["tdc"], offset["mux"], TREF)
        law = fit_ring(ring, pool, band, goal)

        long_runs, long_grid = ring.settling.result()
        settled = [run[2] for run in long_runs]
        tc = fitmeas.temperature_coefficients(TEMPERATURES, settled, temp_c)
        step = step_job.result()
        pedestal, taps, fines = fitmeas.dtc_table(*(job.result() for job in dtc_jobs),
                                                  repeat_limit=DTC_REPEAT_LIMIT_PS)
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
    # the held loop deck against the loaded ring at the same code, both over RING_WINDOW
    code, ring_hz = ring.measure(band, offset["fine"], guess=TARGET)
    if code != offset["fine"]:
        raise loop.LoopError(f"no operating point for the loaded ring at the held deck's code {offset['fine']}")
    checks = {
        "ring_op_band": law["band"], "ring_op_fine": law["fine"], "ring_locked_ghz": goal * 1e-9,
        "ring_locked_fine": law["goal_fine"],
        "ring_local_residual_lsb": law["local_residual"], "ring_global_residual_pct": law["global_residual"],
        "ring_settled_share_ppm": 1e6 * (ring.share() - 1), "ring_long_grid": long_grid,
        "ring_long_codes": len({run[0] for run in long_runs}),
        "ring_step_rms": step["rms"], "ring_step_settle_ns": step["settle_ns"],
        "ring_step_hz_per_lsb": step["hz_per_lsb"],
        "deck_against_ring_pct": 100 * (offset["early_hz"] / ring_hz - 1),
        "law_at_free_code_pct": 100 * (fitmeas.polynomial(law["coefficients"], band + code * law["weight"])
                                       * 1e9 / (ring_hz * ring.share()) - 1),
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
        command = " ".join(["python3", "model/fit.py"] + sys.argv[1:])
        text = fitmeas.format_params(values, f"Generated by model/fit.py at {corner} "
                                             f"from circuits/ at commit {commit} (schematic): {command}")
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
