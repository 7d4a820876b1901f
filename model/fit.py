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
from concurrent.futures import Future, ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "bench", "loop"))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "bench", "common"))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "bench", "dtc"))
import dtc_deck  # noqa: E402
import dtcmeas  # noqa: E402
import fitmeas  # noqa: E402
import loop  # noqa: E402
import loopdeck  # noqa: E402
import loopmeas  # noqa: E402

ROOT = loop.ROOT
FCW = 24.515625
TREF = loop.TREF
TARGET = FCW / TREF

# loaded ring: six bands at mid code, the band's two ends, a long run at the free-running code that
# gives the settled share and the fine step, and three codes about the code at which the loop will lock
GLOBAL_BANDS = (0, 13, 26, 38, 51, 63)
# Bands 26, 38 and 63 start from the operating point of a band below, since on the bench's own
# path they failed at fast (about 6,000 Newton iterations each) and band 26 at slow, while 0, 13
# and 51 converged at every corner.
BAND_SOURCES = {26: 13, 38: 51, 63: 51}
SPAN_CODES = (0, 1023)
LOCAL_MARGIN = 40
GOAL_SPAN = 20
LOCAL_ROUNDS = 3
# At 1000 the far bands, which a cubic meets only within 0.4 % at slow, pulled the law 1.46 LSB
# off codes about the locked one that lie on a line within 0.3 LSB.
LOCAL_WEIGHT = 1e5
# the model's fine code must land within 8 LSB of the loop's, so the law may miss by 2 at most
LOCAL_LIMIT_LSB = 2.0
GLOBAL_LIMIT_PCT = 3.0
FINE_SPAN_GUESS = 2.85
OP_SHIFTS = (0, 3, -3, 7, -7)
# Operating-point paths, each tried at a code before a neighbouring code: the bench as it is, then
# gmin stepping alone in steps of 100 (as in the band bench) without the DAC's nodesets. At fast
# (band 5, fine 421) Newton from the typical nodesets meets a NaN in the HBT self-heating model at
# 27 and 125 C, and the second path converges at each.
#
# Between the two, a failed code is tried from the operating point of the nearest code that has
# converged at the same temperature, every node given as a .nodeset. At fast (-40 C) that converged
# in about 15 Newton iterations at band 26, fine 512 from band 13, where both other paths failed.
# It stays a retry: a run started from another operating point, even one within Newton's tolerance
# of its own, read 7 to 25 ppm off over 6 to 12 ns (band 5, fine 338 to 381 at fast), so every
# code that converges as the bench has it keeps that path.
NEIGHBOUR = "neighbour"
OP_PATHS = (("", (), True), ("_nodeset", (), NEIGHBOUR), ("_gmin", (loop.OP_RETRY,), False))
# At fast and 27 C the loaded ring's transient collapses on a NaN of the HBT self-heating model
# every 10 ns or so after a sound operating point (1.1 to 19 ns at fine 414 to 428, "trouble with
# xdac.xqca"), and a 1 % change of the step ceiling only moves the failure. Half the step ceiling
# runs through, but the frequency then reads 0.36 % lower, so the long runs are all run again at
# half the step when one of them collapses.
LONG_GRID_RETRY = 0.5
TEMPERATURES = (-40.0, 27.0, 125.0)
# The ring's frequency creeps up for about 25 ns after start-up while the DAC's bias settles (2449.6
# MHz at 3 ns, 2451.1 at 15 ns, band 14, fine 370 at tt). Every code in the operating band is timed
# over 6 to 12 ns on one time grid, the bands and the band's ends over 2 to 5 ns, and each set is
# scaled by its own share of the settled frequency from the long run. The step ceiling moves the
# frequency by about 74 ppm for each percent, so every run in the operating band takes the step of
# the target frequency.
BAND_STOP = 5e-9
BAND_WINDOW = (2e-9, 5e-9)
RING_STOP = 12e-9
RING_WINDOW = (6e-9, 12e-9)
SETTLED_WINDOW = (18e-9, 24e-9)
# The long run steps the code by 16 LSB once it has settled, and times the step's response over
# windows of three cycles against the period before it. The period first moves the wrong way by
# about three times its final change and is still moving 10 ns after the step (358 to 374 at tt,
# band 14), so the run goes on for 18 ns after the step, and the last 4 ns give the final change.
STEP_LSB = 16
STEP_AT = 24e-9
STEP_STOP = 42e-9
STEP_FINAL = 4e-9
STEP_WINDOW_CYCLES = 3

# Whole-deck free run, long enough to hold both injections on the same time line. The first
# injection comes after 3 ns, once the ring runs at full swing.
INJECT_AT = 3e-9
FREE_STOP = 15e-9
# The free run ends with one reference edge at s = 0, whose delay to the mux in the deck itself
# aims the injections. dtc_delay.sp's delay with 40 ps for the converters missed it by about 230 ps
# at tt, and each injection run then moved the ring's edge only about half-way, so each polarity
# took two or three whole-deck runs. The s = 1 aim adds the DTC bench's polarity step.
CALIBRATION_SPAN = 1.5e-9


PARTS = ("ring", "ring_long", "ring_temperature", "offsets", "aperture", "dtc")

QUEUE_PAUSE = 2.0
WATCH_PAUSE = 0.5
RUSAGE_LINE = "rusage totiter traniter tranpoints trantime"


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

    # The long run and the held deck's chain set the wall time, since the codes about the locked one
    # wait for both. The band's ends and those codes go next, then the aperture and the DTC.
    PRIORITY = {"ring_long": 0, "offsets": 0, "ring": 1, "dtc": 2, "aperture": 2, "ring_temperature": 3}

    def __init__(self, jobs):
        self.jobs = jobs
        self.slots = Slots(jobs)
        self.lock = threading.Lock()
        self.cpu = {}
        self.spans = {}
        self.counts = {}
        self.records = []
        self.started = time.time()

    def charge(self, part, seconds, start, end, counts=None, name=""):
        with self.lock:
            self.cpu[part] = self.cpu.get(part, 0.0) + seconds
            first, last = self.spans.get(part, (start, end))
            self.spans[part] = (min(first, start), max(last, end))
            totals = self.counts.setdefault(part, dict.fromkeys(fitmeas.RUSAGE.values(), 0))
            for key, value in (counts or {}).items():
                totals[key] += value
            self.records.append((part, name, start - self.started, end - self.started, seconds, counts or {}))

    def write_records(self, path):
        """One line a run in the order of its start: part, run, start and end (s from the fit's
        start), CPU seconds and ngspice's counts."""
        keys = list(fitmeas.RUSAGE.values())
        with open(path, "w") as handle:
            handle.write("\t".join(["part", "run", "start_s", "end_s", "cpu_s"] + keys) + "\n")
            for part, name, start, end, cpu, counts in sorted(self.records, key=lambda r: r[2]):
                handle.write("\t".join([part, name, f"{start:.1f}", f"{end:.1f}", f"{cpu:.1f}"]
                                       + [str(counts.get(key, "")) for key in keys]) + "\n")

    def wall(self, part):
        """Time from the start of the part's first run to the end of its last."""
        first, last = self.spans.get(part, (0.0, 0.0))
        return last - first

    def for_part(self, part, held=False, priority=None, watch=None, paused=False):
        """A runner in the form of loop.run_ngspice. With paused, the DTC deck's pauses are not
        errors (without_pauses). With held, the caller holds a slot for the run. priority, where given, replaces the part's.
        watch, where given, is handed the log while the run goes on until it returns True."""
        def run(folder, deck, name):
            with open(os.path.join(folder, name + ".sp"), "w") as handle:
                handle.write(counted(deck))
            env = dict(os.environ, PDK="ihp-sg13g2")
            if not held:
                self.slots.acquire(self.PRIORITY[part] if priority is None else priority)
            start = time.time()
            looking = watch
            try:
                with open(os.path.join(folder, name + ".log"), "w") as log, \
                        open(os.path.join(folder, name + ".err"), "w") as err:
                    process = subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=log,
                                               stderr=err, env=env)
                    while True:
                        pid, status, usage = os.wait4(process.pid, os.WNOHANG if looking else 0)
                        if pid:
                            break
                        if looking(open(os.path.join(folder, name + ".log")).read()):
                            looking = None
                        else:
                            time.sleep(WATCH_PAUSE)
            finally:
                if not held:
                    self.slots.release()
            returncode = os.waitstatus_to_exitcode(status)
            text = open(os.path.join(folder, name + ".log")).read()
            try:
                counts = fitmeas.rusage_counts(text)
            except fitmeas.FitError as error:
                raise loop.LoopError(f"{folder}/{name}.log: {error}") from error
            self.charge(part, usage.ru_utime + usage.ru_stime, start, time.time(), counts,
                        os.path.join(os.path.basename(folder), name))
            if looking:
                looking(text)
            both = text + open(os.path.join(folder, name + ".err")).read()
            if paused:
                both = without_pauses(both)
            if returncode != 0 or re.search(r"^\s*(Error|ERROR)\b|simulation aborted|doAnalyses",
                                            both, re.MULTILINE):
                tail = "\n".join(both.splitlines()[-20:])
                raise loop.LoopError(f"ngspice failed on {folder}/{name}.sp:\n{tail}")
            return text
        return run


def counted(deck):
    """The deck with ngspice's iteration and time-point counts printed after its run, where its
    control block does not print them already."""
    if "rusage" in deck:
        return deck
    lines = deck.split("\n")
    for index, line in enumerate(lines):
        if line.strip().lower() == "run":
            return "\n".join(lines[:index + 1] + [RUSAGE_LINE] + lines[index + 1:])
    return deck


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


def initial_solution(text, whole=False):
    """Node voltages of the transient's operating point from ngspice's log, branch currents left out.
    With whole, from a log still being written: None until the table has ended on a line of its own."""
    match = re.search(r"Initial Transient Solution\s*\n-+\s*\n\s*Node\s+Voltage\s*\n-+\s+-+[ \t]*\n", text)
    nodes = {}
    if not match:
        return None if whole else nodes
    lines = text[match.end():].split("\n")
    # the last piece has no newline yet, so a row there may be cut short
    for line in lines[:-1] if whole else lines:
        fields = line.split()
        if len(fields) != 2:
            break
        try:
            value = float(fields[1])
        except ValueError:
            break
        if "#" not in fields[0]:
            nodes[fields[0]] = value
    else:
        if whole:
            return None
    return nodes


def code_nodes(band, fine, vdd):
    """Nodes of the ring deck that follow the code: the code lines and each DAC cell's inverted bit."""
    nodes = {}
    for prefix, cell, code, bits in (("band", "xb", band, 6), ("fine", "xf", fine, 10)):
        for bit in range(bits):
            level = (code >> bit) & 1
            nodes[f"{prefix}{bit}"] = vdd * level
            nodes[f"xosc.xdac.{cell}{bit}.bitb"] = vdd * (1 - level)
    return nodes


def nodeset_lines(solution, band, fine):
    """.nodeset lines for every node inside the oscillator from another code's operating point,
    with the nodes that follow the code set for this one."""
    nodes = {name: value for name, value in solution.items() if "." in name}
    nodes.update((name, value) for name, value in code_nodes(band, fine, solution["vdd"]).items()
                 if name in solution)
    items = [f"v({name})={value:.6g}" for name, value in nodes.items()]
    lines = []
    for start in range(0, len(items), 6):
        lines.append((".nodeset " if start == 0 else "+ ") + " ".join(items[start:start + 6]))
    return lines


def codes_near(fine):
    """fine, then the neighbouring codes tried where its operating point fails."""
    codes = []
    for shift in OP_SHIFTS:
        if 0 <= fine + shift <= 1023 and fine + shift not in codes:
            codes.append(fine + shift)
    return codes


def operating_point_tries(fine, seeded=False):
    """(code, operating-point path) in the order tried; with seeded the nodeset path goes first."""
    paths = OP_PATHS if not seeded else (OP_PATHS[1], OP_PATHS[0]) + OP_PATHS[2:]
    return [(code, path) for code in codes_near(fine) for path in paths]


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

def ring_deck(header, files, band, schedule, stop, tmax, options=(), nodesets=True):
    """bench/ring/ring_loaded.sp at one band, with the fine code held or, for a schedule of more
    than one (time, code), stepped with the edges of the logic's output stage. The DAC's nodesets
    go unless nodesets."""
    path = os.path.join(ROOT, "bench", "ring", "ring_loaded.sp")
    if not os.path.isfile(path):
        raise loop.LoopError(f"missing ring bench {path}")
    if not schedule or schedule[0][0] != 0 or any(b[0] <= a[0] for a, b in zip(schedule, schedule[1:])):
        raise loop.LoopError(f"a code schedule starts at 0 and runs forward: {schedule}")
    if any(not 0 <= code <= 1023 for _, code in schedule):
        raise loop.LoopError(f"a fine code out of range in {schedule}")
    params = {"band": band, "fine": schedule[0][1], "tmax": f"{tmax * 1e12:.3f}p", "tstop": f"{stop * 1e9:g}n"}
    lines = open(path).read().splitlines()
    sources = 0
    rise, fall = loopdeck.code_edges()

    def stepped(line):
        nonlocal sources
        match = re.match(r"^vf(\d)\s+(\S+)\s+0\s", line)
        if not match or len(schedule) < 2:
            return line
        bit = int(match.group(1))

        def level(code):
            return "{vdd}" if (code >> bit) & 1 else "0"

        points = [f"0 {level(schedule[0][1])}"]
        for (at, code), (_, before) in zip(schedule[1:], schedule[:-1]):
            edge = rise if (code >> bit) & 1 else fall
            points += [f"{at * 1e9:.4f}n {level(before)}", f"{(at + edge) * 1e9:.4f}n {level(code)}"]
        sources += 1
        return f"vf{bit} {match.group(2)} 0 pwl({' '.join(points)})"

    body = loop.bench_body(lines, params, nodesets, stepped)
    if len(schedule) > 1 and sources != 10:
        raise loop.LoopError(f"{path}: {sources} fine-code sources where 10 were expected")
    return "\n".join([lines[0]] + header + [f".include {loop.STDCELLS}"] + [f".include {f}" for f in files]
                     + list(options) + body) + "\n"


def top_cell_files(files):
    """The block files with the top cell, whose jorim_oscillator the ring bench instantiates."""
    top = os.path.join(ROOT, "circuits", "jorim.sp")
    if not os.path.isfile(top):
        raise loop.LoopError(f"missing top cell {top}")
    return [f for f in files if os.path.abspath(f) != top] + [top]


class Ring:
    def __init__(self, base, runner, header, files, temp_c):
        self.base, self.header, self.temp_c = base, header, temp_c
        self.files = top_cell_files(files)
        self.runner = runner
        self.points = {}
        self.settling = None
        self.home = None
        self.lock = threading.Lock()
        self.solutions = {}
        self.published = {}
        self.home_source = threading.Event()

    def publish(self):
        """Make the operating points found so far the sources of the nodeset path. The fit calls
        this between its stages alone, so that a retry's source does not hang on which run ended
        first."""
        with self.lock:
            self.published = dict(self.solutions)

    def solution(self, key, temp):
        """The operating point of one earlier run at temp, wherever it has been found."""
        with self.lock:
            return self.solutions.get((key[0], key[1], temp))

    def nearest(self, band, fine, temp):
        """The published operating point closest in band, then in fine code, at temp."""
        with self.lock:
            keys = [key for key in self.published if key[2] == temp]
            if not keys:
                return None
            key = min(keys, key=lambda k: (abs(k[0] - band), abs(k[1] - fine), k[0], k[1]))
            return self.published[key]

    def share(self, window):
        """Settled over early frequency of the long run at the fit temperature, the early one
        timed over the window. The law waits for that run alone, not for the other temperatures."""
        try:
            if self.home is None:
                raise StepCollapse("no long run yet")
            run = self.home.result()
        except StepCollapse:
            runs, _ = self.settling.result()
            run = runs[TEMPERATURES.index(self.temp_c)]
        return run["shares"][window]

    def run(self, name, band, schedule, stop, part, temp=None, guess=None, grid=1.0, long=False, tries=None,
            seeded=False, announce=False):
        """Rising edges of the ring for a code schedule, and the schedule run.

        At some codes the DAC's operating point with the ring attached does not converge (trouble
        with xdac.xq1), so the whole schedule moves to a neighbouring start code where it fails.
        tries, where given, slices the list of tries. seeded starts from the nearest published
        operating point first, or from that of the run at seeded's (band, fine) where it is one,
        and announce sets home_source once this run's point is printed."""
        temp = self.temp_c if temp is None else temp
        guess = guess or 1.3 * 1.685e9 * (4.082 / 1.685) ** (band / 63)
        first = schedule[0][1]
        for code, path in operating_point_tries(first, seeded)[tries or slice(None)]:
            if path[2] == NEIGHBOUR:
                source = (self.solution(seeded, temp) if isinstance(seeded, tuple)
                          else self.nearest(band, code, temp))
                if source is None:
                    continue
                path = (path[0], tuple(nodeset_lines(source, band, code)), False)
            moved = [(at, fine + code - first) for at, fine in schedule]
            try:
                return moved, self.run_once(name, band, moved, stop, part, temp, guess, grid, path,
                                            announce=announce)
            except loop.LoopError as error:
                if not operating_point_failed(error):
                    raise
                if long and transient_stopped(error):
                    raise StepCollapse(f"the long run at band {band}, fine {code}, {temp:g} C stopped: "
                                       f"{str(error).splitlines()[-1]}") from None
        raise loop.LoopError(f"no operating point at band {band}, fine {' '.join(map(str, codes_near(first)))}, "
                             f"{temp:g} C")

    def offer(self, key, text, announce):
        """Keep the operating point printed in a run's log, as soon as its table is whole."""
        solution = initial_solution(text, whole=True)
        if not solution or "vdd" not in solution:
            return False
        with self.lock:
            self.solutions.setdefault(key, solution)
        if announce:
            self.home_source.set()
        return True

    def run_once(self, name, band, schedule, stop, part, temp, guess, grid, path, announce=False):
        suffix, options, nodesets = path
        name = (f"{name}_b{band}_f{schedule[0][1]}_t{temp:g}" + suffix + (f"_grid{grid:g}" if grid != 1.0 else ""))
        folder = job_folder(self.base, name)
        header = self.header + ([f".temp {temp:g}"] if temp != self.temp_c else [])
        deck = ring_deck(header, self.files, band, schedule, stop, grid / (50 * guess), options, nodesets)
        key = (band, schedule[0][1], temp)
        text = self.runner.for_part(part, watch=lambda log: self.offer(key, log, announce))(folder, deck,
                                                                                           "ring_loaded")
        match = re.search(r"analysis at TEMP = ([-+0-9.eE]+)", last_log(folder))
        if not match or abs(float(match.group(1)) - temp) > 1e-6:
            raise loop.LoopError(f"{name}: ngspice did not run at {temp:g} C")
        solution = initial_solution(text or "")
        if "vdd" in solution:
            with self.lock:
                self.solutions.setdefault((band, schedule[0][1], temp), solution)
        raw = loopmeas.read_raw(os.path.join(folder, "ring_loaded.raw"))
        for vector in ("v(xosc.rec_p)", "v(xosc.rec_n)"):
            if vector not in raw:
                raise loop.LoopError(f"{name}: no vector {vector}")
        return fitmeas.crossings_cubic(raw["time"], raw["v(xosc.rec_p)"] - raw["v(xosc.rec_n)"], 0.0, +1)

    def measure(self, band, fine, kind="local", tries=None, seeded=False):
        """Frequency in Hz of the loaded ring at one code pair, before the settled share: a band
        or the band's ends over BAND_WINDOW, a code in the operating band over RING_WINDOW on the
        target's time grid. Returns the fine code run, which is a neighbour where the operating
        point fails, and the frequency."""
        if (band, fine) in self.points:
            return fine, self.points[band, fine][0]
        stop, window = (RING_STOP, RING_WINDOW) if kind == "local" else (BAND_STOP, BAND_WINDOW)
        schedule, edges = self.run(kind, band, [(0.0, fine)], stop, "ring", guess=TARGET if kind != "band" else None,
                                   tries=tries, seeded=seeded)
        code = schedule[0][1]
        self.points[band, code] = (fitmeas.window_frequency(edges, window), window)
        return code, self.points[band, code][0]

    def settle(self, band, fine, temp, grid, step):
        """The long run: the code held to STEP_AT, with step then STEP_LSB up to STEP_STOP. Returns
        the code, the settled frequency, its share over each early window, and the step's response."""
        schedule = [(0.0, fine)] + ([(STEP_AT, fine + STEP_LSB)] if step else [])
        stop = STEP_STOP if step else SETTLED_WINDOW[1]
        part = "ring_long" if temp == self.temp_c else "ring_temperature"
        home = temp == self.temp_c and grid == 1.0
        try:
            schedule, edges = self.run("long", band, schedule, stop, part, temp, TARGET, grid, long=True,
                                       announce=home)
        finally:
            if home:
                self.home_source.set()
        settled = fitmeas.window_frequency(edges, SETTLED_WINDOW)
        shares = {window: settled / fitmeas.window_frequency(edges, window) for window in (BAND_WINDOW, RING_WINDOW)}
        result = {"code": schedule[0][1], "settled": settled, "shares": shares}
        if temp == self.temp_c and grid == 1.0 and (band, schedule[0][1]) not in self.points:
            self.points[band, schedule[0][1]] = (fitmeas.window_frequency(edges, RING_WINDOW), RING_WINDOW)
        if step:
            result["step"] = step_response(edges, schedule[1][0], stop)
        return result


def step_response(edges, at, stop):
    """Dead time, time constant and rms misfit of the ring's period after a code step at time at,
    against the period over the 4 ns before it, and the final change over the last STEP_FINAL."""
    before = 1 / fitmeas.window_frequency(edges, (at - STEP_FINAL, at))
    final = 1 / fitmeas.window_frequency(edges, (stop - STEP_FINAL, stop)) - before
    ends, periods = fitmeas.period_windows(edges, at, STEP_WINDOW_CYCLES)
    window = STEP_WINDOW_CYCLES / fitmeas.window_frequency(edges, (at, stop))
    delay, tau, rms = fitmeas.step_response(ends - at, periods - before, final, window)
    period = 1 / fitmeas.window_frequency(edges, (stop - STEP_FINAL, stop))
    return {"delay": delay, "tau": tau, "rms": rms, "hz_per_lsb": -final / period ** 2 / STEP_LSB,
            "dperiod_fs": final * 1e15}


def settled_runs(ring, pool, band, fine, temperature):
    """The long run at the fit temperature with its code step, and with temperature the two
    other temperatures' runs at the same code, all on one time grid. Returns the runs in
    TEMPERATURES order (None for a temperature not run) and the grid's share of the step
    ceiling."""
    # the fit temperature's run first, since the law waits for its share
    temps = [ring.temp_c] + ([t for t in TEMPERATURES if t != ring.temp_c] if temperature else [])
    for grid in (1.0, LONG_GRID_RETRY):
        jobs = {}
        for temp in temps:
            jobs[temp] = pool.submit(ring.settle, band, fine, temp, grid, temp == ring.temp_c)
            if temp == ring.temp_c:
                ring.home = jobs[temp]
                if len(temps) > 1:
                    time.sleep(QUEUE_PAUSE)
        results, collapsed = {}, None
        for temp, job in jobs.items():
            try:
                results[temp] = job.result()
            except StepCollapse as error:
                collapsed = error
            except loop.LoopError as error:
                # At fast and 27 C the loaded ring found no operating point at fine 405 to 415 on
                # either path, while -40 and 125 C ran. The fit then keeps the committed law.
                if temp == ring.temp_c or not str(error).startswith("no operating point"):
                    raise
                print(f"model_fit: {error}; the temperature law stays the committed one", file=sys.stderr)
                results[temp] = None
        if collapsed is None:
            return [results.get(temp) for temp in TEMPERATURES], grid
    raise collapsed


def band_jobs(ring, pool):
    """The first run of every band at mid code: the bench's own path alone, or the nodeset path
    first from the band's source once that has run."""
    def seeded(band, source, job):
        try:
            job.result()
        except loop.LoopError:
            pass
        return ring.measure(band, 512, "band", None, (source, 512))

    jobs = {band: pool.submit(ring.measure, band, 512, "band", slice(1))
            for band in GLOBAL_BANDS if band not in BAND_SOURCES}
    for band, source in BAND_SOURCES.items():
        jobs[band] = pool.submit(seeded, band, source, jobs[source])
    return [jobs[band] for band in GLOBAL_BANDS]


def band_sweep(ring, pool, first):
    """Frequencies of the bands at mid code from their first runs. A band whose operating point
    fails there goes on once every first run has ended, from the nearest band that converged."""
    freqs, failed = {}, []
    for band, job in zip(GLOBAL_BANDS, first):
        try:
            freqs[band] = job.result()[1]
        except loop.LoopError as error:
            if not str(error).startswith("no operating point") or band in BAND_SOURCES:
                raise
            failed.append(band)
    ring.publish()
    retries = {band: pool.submit(ring.measure, band, 512, "band", slice(1, None)) for band in failed}
    for band, job in retries.items():
        freqs[band] = job.result()[1]
    return [freqs[band] for band in GLOBAL_BANDS]


def band_estimate(freqs):
    """The first band whose mid code the sweep's cubic puts at the target or above, and the
    cubic's frequency step a fine code there, the fine span guessed."""
    bands = np.array(GLOBAL_BANDS, dtype=float)
    curve = np.polyfit(bands, freqs, 3)
    mids = np.polyval(curve, np.arange(64))
    reach = np.nonzero(mids >= TARGET)[0]
    if reach.size == 0 or (reach[0] == 0 and mids[0] > TARGET * 1.05):
        raise loop.LoopError(f"the band sweep ({freqs.min() * 1e-9:.3f} to {freqs.max() * 1e-9:.3f} GHz) "
                             f"does not place {TARGET * 1e-9:.4f} GHz")
    band = int(reach[0])
    return band, np.polyval(np.polyder(curve), band) * FINE_SPAN_GUESS / 1024


def search_band(ring, pool, estimate, slope):
    """The band that the logic's band search ends on, the highest band whose mid code runs below
    the target, from mid codes measured from the estimate's neighbours outwards, and the fine code
    of the target there. The law is fitted about that band's codes, where the model's cold start
    presets the transistor runs, since a law fitted on a neighbouring band can miss by a whole
    band's share across a carry of the band code (0.6 % at band 31 at slow, fitted on band 32)."""
    mids = {}

    def mid(band):
        if band not in mids:
            mids[band] = pool.submit(ring.measure, band, 512, "band", None, True)
        code, hz = mids[band].result()
        return hz + (512 - code) * slope

    # the estimate and the band below it side by side, since the search ends on either as a rule
    for band in (estimate - 1, estimate):
        if 0 <= band <= 63:
            mids[band] = pool.submit(ring.measure, band, 512, "band", None, True)
    band = estimate
    while band > 0 and mid(band) >= TARGET:
        band -= 1
    while band < 63 and mid(band + 1) < TARGET:
        band += 1
    if mid(band) >= TARGET:
        raise loop.LoopError(f"band 0 runs at {mid(0) * 1e-9:.4f} GHz at mid code, above the target")
    step = (mid(band + 1) - mid(band)) if band < 63 else slope * 1024 / FINE_SPAN_GUESS
    fine = int(round(512 + (TARGET - mid(band)) / step * 1024 / FINE_SPAN_GUESS))
    return band, min(max(fine, LOCAL_MARGIN), 1023 - LOCAL_MARGIN)


def ring_law(ring, band, centre, span):
    """The weighted law through every code measured, each scaled by the settled share of its own
    window, the codes within span of the centre in the band weighted, or every code of the band
    without a centre."""
    keys = sorted(ring.points)
    freqs = np.array([ring.points[k][0] * ring.share(ring.points[k][1]) for k in keys]) * 1e-9
    near = [k[0] == band and (centre is None or abs(k[1] - centre) <= span + max(OP_SHIFTS)) for k in keys]
    weights = [LOCAL_WEIGHT if n else 1 for n in near]
    coefficients, weight, residuals = fitmeas.ring_law([k[0] for k in keys], [k[1] for k in keys], freqs,
                                                       weights)
    return coefficients, weight, residuals, keys, freqs, near


def local_codes(centre):
    """The codes about a centre, moved inside the code range."""
    centre = min(max(centre, GOAL_SPAN), 1023 - GOAL_SPAN)
    return [centre + d for d in (-GOAL_SPAN, 0, GOAL_SPAN)]


def fit_ring(ring, pool, band, goal):
    """Codes about the one that gives the locked frequency, until the law places it within the
    span of the codes measured last. The first guess weights the band's own codes, which put it
    within 1 LSB of the end at tt and slow, where the unweighted law missed by 46 LSB at slow."""
    coefficients, weight, *_ = ring_law(ring, band, None, 0)
    centre = int(round(fitmeas.fine_at(coefficients, weight, band, goal * 1e-9)))
    for _ in range(LOCAL_ROUNDS):
        ring.publish()
        codes = local_codes(centre)
        centre = codes[1]
        list(pool.map(lambda code: ring.measure(band, code, seeded=True), codes))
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


# mux and TDC offsets

def both_polarities(runner, pool, inject):
    """inject(0, run) on the slot that the caller holds, and inject(1, run) beside it on a slot of
    its own where there is more than one job. Each holds its slot from one injection run to the
    next, so that the long runs queued behind them do not take it in between, and the held slot
    never idles while the other waits."""
    held = runner.for_part("offsets", held=True)
    if runner.jobs < 2:
        return [inject(0, held), inject(1, held)]

    def second():
        runner.slots.acquire(runner.PRIORITY["offsets"])
        try:
            return inject(1, held)
        finally:
            runner.slots.release()

    job = pool.submit(second)
    return [inject(0, held), job.result()]


def block_jobs(base, runner, pool, header, files):
    """The DTC's polarity step, the TDC's aperture and the DTC's law, which depend on no code of
    the ring. They run one after another on one slot, so that once the band is known the held
    deck and the long run find two slots free."""
    jobs = [Future() for _ in range(3)]
    work = [lambda: dtc_polarity_step(job_folder(base, "dtc_delay"), header, files,
                                      runner.for_part("offsets", priority=runner.PRIORITY["dtc"])),
            lambda: loop.block_fit(job_folder(base, "tdc_aperture"), "tdc/tdc_aperture", {}, header, files,
                                   runner.for_part("aperture")),
            lambda: dtc_law(base, runner, header, files)]

    def chain():
        for job, step in zip(jobs, work):
            try:
                job.set_result(step())
            except Exception as error:  # noqa: BLE001
                job.set_exception(error)

    pool.submit(chain)
    return jobs


def offsets(base, runner, pool, header, files, band, fine, aperture_job, step_job):
    """Two injections into the held loop deck for each polarity, as the loop bench places its preset,
    with the TDC's aperture and the DTC's polarity step from their own benches. The chain holds its
    slots from run to run, so that the long runs queued behind it do not take them in between."""
    run = runner.for_part("offsets", held=True)
    ports = loop.subckt_ports(files)
    folder = job_folder(base, "offsets")
    # The polarity step comes first in the block benches' chain. Waiting for it on a held slot
    # would lock a one-job fit, whose only slot that chain needs.
    step = step_job.result()
    runner.slots.acquire(runner.PRIORITY["offsets"])
    try:
        for code in codes_near(fine):
            title = f"* JORIM deck held at band {band}, fine {code}, one reference edge after the free run"
            deck = loop.free_run_deck(title, header, files, ports, FCW, band, code, FREE_STOP + CALIBRATION_SPAN,
                                      injections=[(FREE_STOP, 0)])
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
        edges, senses = free_edges(raw["time"], rec)
        period = loopmeas.free_period(raw["time"], rec, (INJECT_AT, FREE_STOP))
        early = fitmeas.window_frequency(fitmeas.crossings_cubic(raw["time"], rec, 0.0, +1), RING_WINDOW)
        delay = held_delay(raw)
        aims = (delay, delay + step)

        def inject(polarity, run):
            where = job_folder(base, f"inject_s{polarity}")
            return loop.inject_twice(where, header, files, ports, FCW, band, fine, edges, senses, period / 2,
                                     polarity, aims[polarity], run=run, inject_at=INJECT_AT)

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
    return {"mux": mux, "tdc": tdc, "early_hz": early, "aperture_ps": aperture["aperture_ps"], "fine": fine}


def dtc_polarity_step(folder, header, files, run):
    """Reference-to-mux delay of the DTC bench at s = 1 less that at s = 0, tap 0 and fine 0."""
    delays = []
    for polarity in (0, 1):
        figures = loop.block_fit(folder, "dtc/dtc_delay", {"tap": 0, "fine": 0, "s": polarity, "trim": 0}, header,
                                 files, run=run)
        if "delay_ps" not in figures:
            raise loop.LoopError("dtc_delay printed no delay_ps")
        delays.append(figures["delay_ps"] * 1e-12)
    return delays[1] - delays[0]


def free_edges(time, rec):
    """Crossings of the ring in the held deck's free run, before its reference edge."""
    edges, senses = loopmeas.crossings(time, rec, 0.0, 0)
    kept = edges < FREE_STOP
    return edges[kept], senses[kept]


def held_delay(raw):
    """Reference-to-mux delay of the free run's reference edge at FREE_STOP, s = 0."""
    try:
        times, senses = loopmeas.injections(raw["time"], loopdeck.difference(raw, "inj"),
                                            loopdeck.difference(raw, "sel"))
    except loopmeas.MeasureError as error:
        raise loop.LoopError(f"the held deck's free run: {error}") from error
    if times.size != 1 or senses[0] != 1 or times[0] <= FREE_STOP:
        raise loop.LoopError(f"the held deck's free run gave injections {times.tolist()} of directions "
                             f"{senses.tolist()} where one rising after {FREE_STOP * 1e9:g} ns was expected")
    return float(times[0] - FREE_STOP)


# DTC

def without_pauses(text):
    """ngspice's report minus its pauses. The DTC deck stops at each injected edge to loosen trtol,
    and at every stop ngspice prints the condition, a doAnalyses line and "simulation interrupted".
    At the first stop that doAnalyses line repeats the operating point's last complaint ("Too many
    iterations without convergence", from before gmin stepping found it), so a doAnalyses line
    counts as a pause only where "simulation interrupted" is the next line that is not blank. A
    failed transient ends in "simulation(s) aborted" instead and stays."""
    lines = text.splitlines()
    kept = []
    for index, line in enumerate(lines):
        stripped = line.strip()
        if re.match(r"\d+ ?: condition met: stop\b", stripped) or re.search(r"\bsimulation interrupted$", stripped):
            continue
        if stripped.startswith("doAnalyses:"):
            following = next((later.strip() for later in lines[index + 1:] if later.strip()), "")
            if following.endswith("simulation interrupted"):
                continue
        kept.append(line)
    return "\n".join(kept)


def dtc_law(base, runner, header, files):
    """Pedestal, tap and fine tables of the DTC at s = 0, timed as the dtc bench times it: the
    sweep tap at fine 0, each fine bit alone, the bow codes and the top code, then fine 0 of every
    other tap, one code a 10 ns reference period. The fine curve is rebuilt from the bit weights."""
    folder = job_folder(base, "dtc_law")
    codes = [(dtc_deck.SWEEP_TAP, 0, 0)] * dtc_deck.WARM_UP
    codes += [(dtc_deck.SWEEP_TAP, fine, 0) for fine in dtc_deck.SWEEP_FINES]
    codes += [(tap, 0, 0) for tap in range(dtc_deck.TAPS) if tap != dtc_deck.SWEEP_TAP]
    lines = dtc_deck.deck(codes=codes).splitlines()
    deck = "\n".join([lines[0]] + header + [f".include {loop.STDCELLS}"] + [f".include {f}" for f in files]
                     + lines[1:]) + "\n"
    text = runner.for_part("dtc", paused=True)(folder, deck, "dtc_law")
    try:
        edges = dtcmeas.read_edges(text)
        first, weights, anchors = dtcmeas.bit_weights(edges, 0)
        shape, _ = dtcmeas.fit_bow(weights, anchors)
        curve = dtcmeas.fine_curve(first, weights, shape)
        taps = dtcmeas.tap_ends(edges, 0, 0)
    except dtcmeas.MeasureError as error:
        raise loop.LoopError(f"DTC law: {error}") from error
    return fitmeas.dtc_tables(taps, curve)


# whole fit

def committed_temperature_law(corner):
    """ring_tc_per_k of the corner's committed parameter file, for a fit without --temperature."""
    path = os.path.join(ROOT, "model", "params", f"{corner}.txt")
    if not os.path.isfile(path):
        raise loop.LoopError(f"no {path} to take the temperature law from; run with --temperature")
    try:
        return fitmeas.parse_params(open(path).read())["ring_tc_per_k"]
    except fitmeas.FitError as error:
        raise loop.LoopError(f"{path}: {error}") from error


def fit(base, corner, runner, temperature=False):
    header, files = loop.sources(False)
    temp_c = corner_temperature(header)
    if temp_c not in TEMPERATURES:
        raise loop.LoopError(f"corner temperature {temp_c:g} C is none of the fit temperatures")
    ring = Ring(base, runner, header, files, temp_c)
    started = time.time()
    with ThreadPoolExecutor(max_workers=32) as pool:
        # The bands first, since every other run waits for them, and the block benches behind
        # them. A slot that a source band leaves would go to a block bench already waiting, so
        # those wait until the bands that start from a source have asked for their slots.
        first = band_jobs(ring, pool)
        for job in [first[GLOBAL_BANDS.index(band)] for band in sorted(set(BAND_SOURCES.values()))]:
            job.exception()
        time.sleep(QUEUE_PAUSE)
        step_job, aperture_job, dtc_job = block_jobs(base, runner, pool, header, files)
        global_freqs = np.array(band_sweep(ring, pool, first))
        ring.publish()
        estimate, slope = band_estimate(global_freqs)
        band, centre = search_band(ring, pool, estimate, slope)

        # the held deck and the long run at the free-running code
        offsets_job = pool.submit(offsets, base, runner, pool, header, files, band, centre, aperture_job, step_job)
        time.sleep(QUEUE_PAUSE)
        ring.settling = pool.submit(settled_runs, ring, pool, band, centre, temperature)

        # The band's other codes start from the long run's operating point, which its log prints
        # long before the run ends, so that every code in the band starts from the same point. At
        # fast that takes 12 to 16 Newton iterations where the bench's own path failed at five
        # codes, and at slow it takes as many as the bench's path.
        while not ring.home_source.wait(WATCH_PAUSE) and not ring.settling.done():
            pass
        ring.publish()
        span_jobs = [pool.submit(ring.measure, band, code, "span", None, True) for code in SPAN_CODES]
        for job in span_jobs:
            job.result()
        offset = offsets_job.result()
        goal = fitmeas.locked_frequency(TARGET, offset["tdc"], offset["mux"], TREF)
        law = fit_ring(ring, pool, band, goal)
        long_runs, long_grid = ring.settling.result()
        pedestal, taps, fines = dtc_job.result()
        code, ring_hz = ring.measure(band, offset["fine"])
    wall = time.time() - started

    if law["local_residual"] > LOCAL_LIMIT_LSB:
        raise loop.LoopError(f"the law misses the operating codes by {law['local_residual']:.2f} LSB")
    if law["global_residual"] > GLOBAL_LIMIT_PCT:
        raise loop.LoopError(f"the law misses a band by {law['global_residual']:.2f} %")
    if code != offset["fine"]:
        raise loop.LoopError(f"no operating point for the loaded ring at the held deck's code {offset['fine']}")

    home = long_runs[TEMPERATURES.index(temp_c)]
    step = home["step"]
    fitted = temperature and None not in long_runs
    if fitted:
        tc = fitmeas.temperature_coefficients(TEMPERATURES, [run["settled"] for run in long_runs], temp_c)
    else:
        tc = committed_temperature_law(corner)
    values = {
        "corner": corner, "temp_c": temp_c, "ref_period_ps": TREF * 1e12,
        "ring_f_ghz": list(law["coefficients"]), "ring_fine_weight": law["weight"],
        "ring_tc_per_k": list(tc), "ring_fine_hz_per_lsb": law["slope"],
        "ring_step_delay_ps": step["delay"] * 1e12, "ring_step_tau_ps": step["tau"] * 1e12,
        "mux_offset_ps": [v * 1e12 for v in offset["mux"]], "tdc_offset_ps": [v * 1e12 for v in offset["tdc"]],
        "dtc_pedestal_ps": pedestal, "dtc_tap_ps": list(taps), "dtc_fine_ps": list(fines),
    }
    share = ring.share(RING_WINDOW)
    checks = {
        "ring_search_band": band, "ring_op_band": law["band"], "ring_op_fine": law["fine"],
        "ring_locked_ghz": goal * 1e-9,
        "ring_locked_fine": law["goal_fine"],
        "ring_local_residual_lsb": law["local_residual"], "ring_global_residual_pct": law["global_residual"],
        "ring_settled_share_ppm": 1e6 * (share - 1),
        "ring_band_share_ppm": 1e6 * (ring.share(BAND_WINDOW) - 1), "ring_long_grid": long_grid,
        "ring_long_codes": len({run["code"] for run in long_runs if run}),
        "ring_step_rms": step["rms"], "ring_step_hz_per_lsb": step["hz_per_lsb"],
        "deck_against_ring_pct": 100 * (offset["early_hz"] / ring_hz - 1),
        "law_at_free_code_pct": 100 * (fitmeas.polynomial(law["coefficients"], band + code * law["weight"])
                                       * 1e9 / (ring_hz * share) - 1),
        "tdc_aperture_ps": offset["aperture_ps"],
        "temperature_law_fitted": int(fitted),
    }
    return values, checks, wall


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
    parser.add_argument("--temperature", action="store_true",
                        help="fit the ring's temperature law from runs at -40 and 125 C as well")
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

    runner = Runner(args.jobs)
    try:
        commit = circuits_commit()
        values, checks, wall = fit(base, corner, runner, args.temperature)
        command = " ".join(["python3", "model/fit.py"] + sys.argv[1:])
        text = fitmeas.format_params(values, f"Generated by model/fit.py at {corner} "
                                             f"from circuits/ at commit {commit} (schematic): {command}")
        fitmeas.parse_params(text)
    except (loop.LoopError, loopmeas.MeasureError, fitmeas.FitError, OSError) as error:
        print(f"model_fit: {error}", file=sys.stderr)
        return 1
    finally:
        runner.write_records(os.path.join(base, "runs.txt"))

    with open(out, "w") as handle:
        handle.write(text)
    print_values(values, checks)
    for part in PARTS:
        print(f"fit.cpu_{part}_s = {runner.cpu.get(part, 0.0):.1f}")
        print(f"fit.wall_{part}_s = {runner.wall(part):.1f}")
        counts = runner.counts.get(part, {})
        for key in fitmeas.RUSAGE.values():
            print(f"fit.{key}_{part} = {counts.get(key, 0)}")
    print(f"fit.cpu_total_s = {sum(runner.cpu.values()):.1f}")
    for key in fitmeas.RUSAGE.values():
        print(f"fit.{key}_total = {sum(counts.get(key, 0) for counts in runner.counts.values())}")
    print(f"fit.wall_s = {wall:.1f}")
    print(f"model_fit: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
