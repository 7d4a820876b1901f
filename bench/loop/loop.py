#!/usr/bin/env python3
"""Closed loop in ngspice on the top cell, with jorim_logic co-simulated through d_cosim, and the model bench."""

import argparse
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "common"))
import loopdeck  # noqa: E402
import loopmeas  # noqa: E402
import looppresets  # noqa: E402
import opcheck  # noqa: E402
# the model fit, the noise budget and the DTC spur bench build their decks from these
from loopdeck import (CODE_DRIVER, COSIM, OP_RETRY, OPTIONS_LINE, ROOT, STDCELLS, TREF,  # noqa: E402,F401
                      LoopError, corner_header, driver, free_run_deck, sources, subckt_ports)

SPICEINIT = f"{loopdeck.PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/.spiceinit"

# behavioural laws, as set in model/behavioural/
BEH_RING_HZ_PER_A = 1e9 / 1e-3
BEH_IUNIT = 1.6e-3
BEH_KBAND = 0.015
BEH_KFINE = 3.6621e-5
BEH_TCOARSE = 30e-12
# Injections into the held deck: the first is timed so that the injected edge meets one of the
# ring's own edges after INJECT_AT, within INJECT_AIM.
INJECT_AT = 6e-9
INJECT_SPAN = 1e-9
INJECT_AIM = 6e-12
INJECT_TRIES = 5
INJECT_NUDGE = 0.5e-12
APERTURE_LIMIT = 50e-12
START_ERROR_MIN = 100e-12
PHASE_STEP = 0.35
# reference cycles from the first injection, in make loop and the sign-off bench alike
LOOP_CYCLES = 40
JITTER_CORNERS = ("slow",)
# ngspice runs at once in the fit: one in the model bench, so that the sign-off run's jobs do not
# crowd the loop runs, and three in the loop bench, whose transistor runs wait for it
FIT_JOBS = 1
MODEL_NICENESS = 10
LOOP_FIT_JOBS = 3
# DR19: the trim must move the settled code well clear of the loop's own limit cycle
LIMIT_CYCLE_RATIO = 2.5
# The comparison run costs a whole transistor run, so it is made at tt alone. Slow keeps its
# cores for the lock run, and fast runs the pair.
COMPARE_CORNERS = ("tt",)
# A whole run at fast costs about 80 s of CPU a reference cycle, over 60 min for its 40 cycles and
# past the 45 min that a corner's transistor run may take. There the pair of runs takes its place:
# the model's settling run from the lock run's codes and phase step, fitted at the corner, and a
# short transistor run started in lock from the same codes. The short run must hold the right count
# from its third cycle on (the first two run before the modulator's first output reaches the count,
# in every run and in the model) and step the fine code the right way after each decision whose
# sampled lead is clear of the latch's aperture.
PAIR_CORNERS = ("fast",)
PAIR_CYCLES = 14
PAIR_START_CYCLES = 2
PAIR_LEAD_MIN = 3e-12
PAIR_RIGHT_MIN = 4
# A run at tt that stops on the HBT self-heating NaN (doc/failures.md, Closed loop) runs again with
# the 100 MHz reference 1 ps later, which moves the time grid and so the Newton trial points, at most
# RETRIES times. The tt lock run gates every landing through lock_tt; at slow and fast a second run
# would take the sign-off run past its time.
RETRIES = 2
RETRY_SHIFT = 1.0e-12
RETRY_CYCLES = 50
RETRY_CORNERS = ("tt",)
# On the unshifted reference the tt lock run stopped on the NaN at 101.015 ns in every sign-off run
# since 15e1f8c, and with the code lines on bridges as well, and went through 1 ps later. It starts
# there, so the sign-off run no longer spends ten minutes finding that out again.
FIRST_SHIFT = {"tt": 1.0e-12}
SELF_HEATING_NAN = "temperature limiting function received NaN"
# A run that stops before the first reference edge, where only the operating point and the
# start-up kick have acted, runs once more with the fit's operating-point path (loopdeck.OP_RETRY),
# at every corner. At fast the bridged deck's first operating point, found by source stepping after
# gmin stepping failed, stopped at 0.179 ns on the ring, and that path ran through.
STEP_WINDOW = 3
NGSPICE_TROUBLE = re.compile(r"time\s*=\s*([-+0-9.eE]+)[^\n]*trouble with (\S+)")


# ngspice

def spiceinit(folder):
    text = open(SPICEINIT).read().replace("*setcs", "setcs") if os.path.isfile(SPICEINIT) else ""
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(text + "\nset num_threads=1\n")


def run_timed(folder, deck, name):
    """One ngspice run in folder: its log and its own CPU seconds, so that runs side by side are
    charged apart."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    env = dict(os.environ, PDK="ihp-sg13g2")
    # warnings go to their own file, since they would break the lines of `listing e`
    with open(os.path.join(folder, name + ".log"), "w") as log, \
            open(os.path.join(folder, name + ".err"), "w") as err:
        process = subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=log, stderr=err, env=env)
        _, status, usage = os.wait4(process.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime
    text = open(os.path.join(folder, name + ".log")).read()
    both = text + open(os.path.join(folder, name + ".err")).read()
    if os.waitstatus_to_exitcode(status) != 0 or re.search(r"^\s*(Error|ERROR)\b|simulation aborted|doAnalyses",
                                                           both, re.MULTILINE):
        tail = "\n".join(both.splitlines()[-20:])
        place = failure_place(both)
        where = f" at {place[0] * 1e9:.3f} ns on {place[1]}" if place else ""
        error = LoopError(f"ngspice failed on {name}.sp{where}:\n{tail}")
        error.cpu = cpu
        raise error
    return text, cpu


def failure_place(text):
    """(time, device) of a transient that stopped on a device, or None."""
    match = NGSPICE_TROUBLE.search(text)
    if not match:
        return None
    return float(match.group(1)), match.group(2).removesuffix("-instance")


def run_ngspice(folder, deck, name):
    return run_timed(folder, deck, name)[0]


# gmin stepping alone, for a deck whose default path finds no operating point
OP_FAILED = re.compile(r"initial timepoint|stepping failed|Transient op failed")


def run_held(folder, deck, name, run=None):
    """Run a held deck (with run, or run_ngspice), and once more with gmin stepping alone if it
    finds no operating point. Near 3.0 GHz at tt the whole deck found none with the default path
    (band 26, fine 183, "trouble with xring.xqr1"), while dynamic gmin stepping converged at once."""
    run = run or run_ngspice
    try:
        return run(folder, deck, name)
    except LoopError as error:
        if not OP_FAILED.search(str(error)) or OPTIONS_LINE not in deck:
            raise
        print(f"{name}: no operating point, run again with gmin stepping alone")
        return run(folder, deck.replace(OPTIONS_LINE, OPTIONS_LINE + "\n" + OP_RETRY), name + "_gmin")


def figures(text):
    values = {}
    for match in re.finditer(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE):
        values[match.group(1).lower()] = float(match.group(2))
    return values


def bench_body(lines, params, nodesets=True, rewrite=None):
    """A bench deck's lines after its title, with $ROOT as signoff sets it, its .param lines
    rewritten from params, its .nodeset lines left out unless nodesets, and every other line through
    rewrite where given."""
    body = []
    in_nodeset = False
    for line in lines[1:]:
        line = re.sub(r"\$ROOT\b|\$\{ROOT\}", lambda _: ROOT, line)
        if line.lower().startswith(".nodeset") or (in_nodeset and line.startswith("+")):
            in_nodeset = True
            if not nodesets:
                continue
        else:
            in_nodeset = False
        match = re.match(r"^\.param\s+(\w+)\s*=", line)
        if match and match.group(1) in params:
            line = f".param {match.group(1)}={params[match.group(1)]}"
        body.append(rewrite(line) if rewrite else line)
    return body


def block_fit(folder, name, params, header, files, run=None, options=(), nodesets=True):
    """Run one of the block benches with its .param lines rewritten, any option lines added, and
    without its .nodeset lines unless nodesets."""
    run = run or run_ngspice
    path = os.path.join(ROOT, "bench", name + ".sp")
    if not os.path.isfile(path):
        raise LoopError(f"missing fit bench {path}")
    lines = open(path).read().splitlines()
    body = bench_body(lines, params, nodesets)
    deck = "\n".join([lines[0]] + header + [f".include {STDCELLS}"]
                     + [f".include {f}" for f in files] + list(options) + body) + "\n"
    tag = os.path.basename(name) + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items()))
    return figures(run(folder, deck, tag))


# held deck

def inject_twice(folder, header, files, ports, fcw, band, code, free_edges, free_senses, half, polarity,
                 delay, run=None, inject_at=INJECT_AT):
    """Two injections into the held deck, the first timed onto one of the ring's own edges.

    The first injection has polarity s and the second, (2N + a) half-periods later, the polarity
    that the logic would give it. Returns, for the second injection, the ring's own edge against
    the injected edge (offset), the TDC clock's crossing against it (clock) and its polarity, the
    edge train's lead after the first (lead), the reference-to-mux delay that hit the edge (delay),
    and both injected edges at the mux (first, second) with the half-periods between them."""
    run = run or run_ngspice
    direction = 1 if polarity == 0 else -1
    halves = int(round(2 * fcw))
    pool = free_edges[(free_senses == direction) & (free_edges > inject_at)]
    if pool.size == 0:
        raise LoopError("the free run has no ring edge to inject onto")
    second_polarity = polarity ^ (halves & 1)
    second_direction = 1 if second_polarity == 0 else -1
    rise = pool[0] - delay
    offsets = np.array([np.nan])
    met = False
    for attempt in range(INJECT_TRIES):
        later = rise + halves * half
        title = f"* JORIM deck held at band {band}, fine {code}, injections with s = {polarity}, {second_polarity}"
        deck = loopdeck.free_run_deck(title, header, files, ports, fcw, band, code, later + delay + INJECT_SPAN,
                             injections=[(rise, polarity), (later, second_polarity)])
        try:
            # The s = 1 deck at band 13, fine 745 at tt took the self-heating NaN in its operating
            # point, which gmin stepping alone passes.
            run_held(folder, deck, f"inject_s{polarity}_{attempt}", run)
        except LoopError as error:
            # The HBT model's self-heating took a NaN on the mux's recirculating pair at fast in
            # one such run and the step collapsed; the same deck 0.5 ps later runs through.
            if "Timestep too small" not in str(error):
                raise
            print(f"fit_inject_s{polarity}_{attempt}: timestep too small, injection moved by "
                  f"{INJECT_NUDGE * 1e12:.1f} ps")
            rise += INJECT_NUDGE
            continue
        raw = loopmeas.read_raw(os.path.join(folder, "free.raw"))
        time = raw["time"]
        rec = loopdeck.difference(raw, "rec")
        times, senses = loopmeas.injections(time, loopdeck.difference(raw, "inj"), loopdeck.difference(raw, "sel"))
        if times.size != 2 or senses[0] != direction or senses[1] != second_direction:
            raise LoopError(f"two injections of directions {direction}, {second_direction} "
                            f"expected, got {senses.tolist()}")
        offsets = loopmeas.edge_offsets(time, rec, times, senses)
        delay = pool[0] - rise - offsets[0]
        if abs(offsets[0]) <= INJECT_AIM:
            clocks, _ = loopmeas.crossings(time, loopdeck.difference(raw, "clk"), 0.0, +1)
            clock = loopmeas.nearest_edge(clocks, np.ones(clocks.size), times[1:], 1)[0] - times[1]
            return {"offset": offsets[1], "clock": clock, "lead": -loopmeas.phase_after(time, rec, times[0], half),
                    "delay": delay, "first": times[0], "second": times[1], "half_periods": halves,
                    "polarity": second_polarity}
        # The ring's edges before the injection are those of this deck itself, which at fast with
        # s = 1 ran 125 ps off the free run's from start-up, so the next run is aimed at them.
        ring_edges, ring_senses = loopmeas.crossings(time, rec, 0.0, 0)
        try:
            target = np.array([loopmeas.own_edge(ring_edges, ring_senses, direction, times[0], 2 * half, inject_at)])
        except loopmeas.MeasureError:
            target = pool
        rise, met = next_rise(rise, times[0], target, offsets[0], met)
    raise LoopError(f"the injection missed the ring's edge by {offsets[0] * 1e12:.1f} ps "
                    f"after {INJECT_TRIES} runs")


def next_rise(rise, injected, ring_edges, offset, met):
    """Reference edge of the next run after an injection that missed the ring's edge, and whether
    the injected edge has met the ring's own edge.

    The ring's edge moves about half-way towards an injection that misses it, so its offset alone
    corrects only half the miss. Until the injected edge meets the nearest of ring_edges, the edges
    that the ring would have made without it, the next run is aimed onto that edge from the
    reference-to-mux delay that this run showed, and from then on by the offset, since an aim
    from the delay again would only go back."""
    if not met:
        miss = injected - ring_edges[np.argmin(np.abs(ring_edges - injected))]
        if abs(miss) > INJECT_AIM:
            return rise - miss, False
    return rise + offset, True


# start codes

def behavioural_presets(fcw):
    target = fcw / TREF
    rate = target / (BEH_RING_HZ_PER_A * BEH_IUNIT) - 1
    band = int(round((rate - BEH_KFINE * 512) / BEH_KBAND))
    fine = (rate - BEH_KBAND * band) / BEH_KFINE
    if not 0 <= band <= 63 or not 0 <= fine < 1024:
        raise LoopError(f"FCW {fcw} is out of the behavioural ring's reach")
    lsb = BEH_TCOARSE / 64
    return {"band": band, "fine": fine, "k": 64.0, "g": (1 / target) / lsb, "w": 0.0, "band_step": None}


def trim_step(folder, header, files, source, run=None):
    """Delay that the step source adds to the TDC's clock pair at this corner, from the DTC delay
    bench at tap 0."""
    delays = []
    for trim in (0, 1):
        if source == "trim":
            values = block_fit(folder, "dtc/dtc_delay", {"tap": 0, "fine": 0, "s": 0, "trim": trim}, header, files,
                               run=run)
        else:
            bank = loopdeck.bank_lines("tdc_clk", "bank", "vss") + [
                f"vbank bank_src 0 {{vdd*{trim}}}", "xbbank bank_src bank code_driver"]
            values = block_fit(folder, "dtc/dtc_delay", {"tap": 0, "fine": 0, "s": 0, "trim": 0, "bank": trim},
                               header, files, run=run, options=bank)
        if "tdc_pair_ps" not in values:
            raise LoopError("dtc_delay printed no tdc_pair_ps")
        delays.append(values["tdc_pair_ps"] * 1e-12)
    step = delays[1] - delays[0]
    if not 1e-12 < step < 50e-12:
        raise LoopError(f"the trim moves the TDC clock by {step * 1e12:.2f} ps")
    return step


def relay(command, folder, name, rename, cpu=None):
    """Run one part of the model bench and print its figures under this bench's names; its CPU
    seconds go into cpu[name] as well, failed or not."""
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=handle, text=True)
        output = process.stdout.read()
        _, status, usage = os.wait4(process.pid, 0)
    for line in output.splitlines():
        match = re.match(r"^([A-Za-z_][\w.]*) = (\S+)$", line.strip())
        if match:
            print(f"{rename(match.group(1))} = {match.group(2)}")
    seconds = usage.ru_utime + usage.ru_stime
    if cpu is not None:
        cpu[name] = seconds
    if os.waitstatus_to_exitcode(status) != 0:
        tail = open(log).read().strip().splitlines()[-5:]
        raise LoopError(f"{name} failed: {' | '.join(tail)}")
    return seconds


def model_bench(folder, corner):
    """The noise budget at slow, block fits at the corner, and the model's rows from them."""
    # The fast loop bench sets the length of the sign-off run and runs beside these fits, so the
    # model bench and its ngspice runs give way to it.
    os.nice(MODEL_NICENESS)
    cpu = 0.0
    if corner in JITTER_CORNERS:
        cpu += relay([sys.executable, "noise/budget.py", "--corner", corner, "--run", os.path.join(folder, "noise")],
                     folder, "noise", lambda name: name.removeprefix("model.").replace(".", "_"))
    params = os.path.join(folder, "model_params.txt")
    cpu += relay(looppresets.fit_command(corner, os.path.join(folder, "fit"), params, FIT_JOBS) + ["--temperature"],
                 folder, "fit", lambda name: name.replace(".", "_"))
    cpu += relay([sys.executable, "model/run.py", "--params", params, "--run", os.path.join(folder, "model"),
                  "--build", os.path.join(folder, "obj")], folder, "model",
                 lambda name: name.removeprefix("model.").replace(".", "_"))
    print(f"cpu_model_bench_min = {cpu / 60:.2f}")


# transistor runs

def logic_cycles(log_text):
    """Per-cycle lines of the co-simulated logic from the ngspice log."""
    rows = [match.split() for match in re.findall(r"cosim((?: -?\d+){15})", log_text)]
    if not rows:
        raise LoopError("the ngspice log holds no cycle of the logic")
    return rows


def check_logic(rows, band):
    bands = {int(row[3]) for row in rows if row[2] == "1"}
    if not bands:
        raise LoopError("injection never started")
    if bands != {band}:
        raise LoopError(f"the logic moved the band to {sorted(bands)} from its preset {band}")
    taps = {int(row[5]) for row in rows if row[2] == "1"}
    if 15 in taps:
        raise LoopError("the logic drove a DTC tap code that is not one-hot")


def waveforms(path, vdd):
    raw = loopmeas.read_raw(path)
    for name in loopdeck.SAVED:
        if name not in raw:
            raise LoopError(f"{path}: no vector {name}")
    wave = {"time": raw["time"]}
    for name in loopdeck.DIFFERENTIAL:
        wave[name] = loopdeck.difference(raw, name)
    for name in ("ref", "div_out", "s", "inj_en", "trim", "m_fine", "m_a", "m_p"):
        wave[name] = raw[f"v({name})"]
    wave["ivcc"], wave["ivdd"] = raw["i(vvcc)"], raw["i(vvdd_a)"]
    return wave


class Run:
    """One closed-loop transistor run in its own folder."""

    def __init__(self, name, folder, writes, timed=(), phase_step=0.0, step_source="trim"):
        self.name, self.folder = name, os.path.join(folder, name)
        os.makedirs(self.folder, exist_ok=True)
        spiceinit(self.folder)
        count = loopdeck.write_preset_file(self.folder, writes, timed)
        self.fast = loopdeck.fast_edges(count)
        self.slow_start = loopdeck.slow_start(count)
        self.phase_step = phase_step
        self.step_source = step_source
        self.cpu = 0.0
        self.last_cpu = 0.0
        self.retries = 0
        self.first_shift = 0.0
        self.op_retry = False
        self.error = None
        self.stop = None
        self.reached = None

    def simulate(self, context, cycles, retry=False):
        header, files, ports, fcw, band, behavioural = context
        self.stop = self.slow_start + (loopdeck.INJECTION_EDGE + cycles) * TREF
        title = f"* JORIM loop, {self.name} run, FCW {fcw}, {'behavioural blocks' if behavioural else 'transistors'}"
        self.retries = 0
        self.op_retry = False
        while True:
            shift = self.first_shift + self.retries * RETRY_SHIFT
            deck = loopdeck.loop_deck(title, header, files, ports, fcw, band, self.fast, self.slow_start, self.stop,
                                      behavioural, self.phase_step, self.step_source, shift, self.op_retry)
            self.error, self.reached = None, None
            try:
                self.log, self.last_cpu = run_timed(self.folder, deck, "loop")
                self.cpu += self.last_cpu
                return self
            except LoopError as error:
                # the log and any raw file that ngspice wrote before it stopped are still read
                self.error = str(error)
                self.last_cpu = getattr(error, "cpu", 0.0)
                self.cpu += self.last_cpu
                place = failure_place(self.error)
                if place:
                    self.reached = place[0]
                log = os.path.join(self.folder, "loop.log")
                self.log = open(log).read() if os.path.isfile(log) else ""
            if not self.op_retry and self.reached is not None and self.reached < loopdeck.FAST_START:
                self.op_retry = True
                print(f"loop: {self.name} run stopped at {self.reached * 1e9:.3f} ns, before the first reference "
                      f"edge, run again on the fit's operating-point path", file=sys.stderr)
                continue
            if not (retry and self.retries < RETRIES and self.stopped_early()):
                return self
            self.retries += 1
            print(f"loop: {self.name} run stopped on the self-heating NaN at {self.reached * 1e9:.3f} ns, "
                  f"run again with the reference {(self.first_shift + self.retries * RETRY_SHIFT) * 1e12:.1f} ps "
                  f"later", file=sys.stderr)

    def stopped_early(self):
        """The run stopped on the self-heating NaN within RETRY_CYCLES reference cycles."""
        err = os.path.join(self.folder, "loop.err")
        text = self.log + (open(err).read() if os.path.isfile(err) else "")
        return (self.reached is not None and SELF_HEATING_NAN in text
                and self.reached < self.slow_start + RETRY_CYCLES * TREF)

    def measure(self, fcw, vcc, vdd, acquire, band):
        step_at = self.slow_start + loopdeck.STEP_EDGE * TREF if self.phase_step else None
        wave = waveforms(os.path.join(self.folder, "loop.raw"), vdd)
        result, cycles = loopmeas.loop_figures(wave, fcw, TREF, vcc, vdd, step_at, acquire)
        if cycles["inj_times"][0] < self.slow_start:
            raise LoopError("injection started during the fast register writes")
        rows = logic_cycles(self.log)
        check_logic(rows, band)
        # A swapped decision sign still holds the count for a few hundred cycles while the fine
        # code creeps, so the share of early decisions and the logic's own lock are shown.
        tail = rows[-result["locked_cycles"]:] if result["locked_cycles"] else []
        if tail:
            result["early_share"] = sum(int(row[9]) for row in tail) / len(tail)
        result["logic_lock"] = int(rows[-1][11])
        return result, cycles

    def cpu_per_cycle(self):
        """CPU seconds per reference period of simulated time in the last attempt, register writes
        included."""
        return self.last_cpu * TREF / (self.reached or self.stop)


def print_lock_figures(result, prefix=""):
    missing = []
    for name in ("start_error_ps", "locked_cycles", "settled_cycles", "s_toggles", "edge_offset_ps",
                 "edge_offset_polarity", "power_mw", "window_lead_ps", "window_margin_ps"):
        if name in result:
            value = result[name]
            print(f"{prefix}{name} = {value:.3f}" if isinstance(value, float) else f"{prefix}{name} = {value}")
        else:
            missing.append(name)
    print(f"divider cycles: {' '.join(str(c) for c in result['divider_cycles'])}")
    print(f"divider counts seen: {' '.join(str(c) for c in result['divider_counts'])}")
    print(f"{prefix}divider_min = {min(result['divider_counts'])}")
    print(f"{prefix}divider_max = {max(result['divider_counts'])}")
    for name in ("divider_ok", "polarity_ok", "fine_final", "logic_lock"):
        print(f"{prefix}{name} = {result[name]}")
    for name in ("early_share", "start_code_error_lsb"):
        if name in result:
            print(f"{prefix}{name} = {result[name]:.3f}")
    return missing


def save_cycles(folder, cycles):
    np.savetxt(os.path.join(folder, "cycles.txt"),
               np.column_stack([cycles["count"], cycles["expected"], cycles["fine"], cycles["s"],
                                cycles["offset_ps"], cycles["lead_ps"]]),
               fmt="%d %d %d %d %.3f %.3f", header="count expected fine s offset_ps lead_ps")


def compare(step_cycles, model_fine, model_trim, trim_ps):
    """Step response of the comparison run against the model's, printed. Returns the reason why no
    model_error_pct could be formed, or None. A step that the limit cycle hides, or a response
    that never settles, leaves the row unmeasured rather than voiding the lock run's figures."""
    try:
        ours = loopmeas.step_response(step_cycles["fine"], step_cycles["trim"], STEP_WINDOW)
        theirs = loopmeas.step_response(model_fine, model_trim, STEP_WINDOW)
    except loopmeas.MeasureError as error:
        return f"step response: {error}"
    for prefix, response in (("", ours), ("model_", theirs)):
        print(f"{prefix}code_shift_lsb = {response['shift']:.3f}")
        print(f"{prefix}settle_cycles = {response['settle']}")
        if response["back"] is not None:
            print(f"{prefix}back_cycles = {response['back']}")
        if response["shift"] != 0:
            print(f"{prefix}kt_ps_per_lsb = {trim_ps * 1e12 / abs(response['shift']):.4f}")
    # The step takes the code about 13 LSB at tt each way, about 15 cycles even at 1 LSB a
    # decision, so a corner with a smaller edge drift per LSB may end the run before the code is
    # half way back.
    print(f"back_reached = {int(ours['back'] is not None)}")
    print(f"limit_cycle_lsb = {ours['span']:.3f}")
    if ours["span"] > 0:
        print(f"shift_over_limit_cycle = {abs(ours['shift']) / ours['span']:.2f}")
    if abs(ours["shift"]) < LIMIT_CYCLE_RATIO * ours["span"]:
        return (f"no model comparison: the step moved the settled code by {abs(ours['shift']):.2f} LSB, under "
                f"{LIMIT_CYCLE_RATIO} times the limit cycle's {ours['span']:.2f} LSB")
    try:
        error, part = loopmeas.model_error(ours, theirs)
    except loopmeas.MeasureError as error:
        return f"no model comparison: {error}"
    print(f"model_error_pct = {error:.2f}")
    print(f"model_error_part = {part}")
    return None


def pair_figures(result, cycles, settling, failures):
    """A pair's figures: lock from the model's settling run, the rest from the short transistor run,
    whose own lock figures keep the prefix short_. A short run that misses a count after its start,
    steps the code the wrong way after a decision, or makes too few clear steps fails the bench."""
    ours = {f"short_{name}": result[name] for name in ("locked_cycles", "s_toggles") if name in result}
    result = {name: value for name, value in result.items() if name not in ("locked_cycles", "s_toggles")}
    result.update(loopmeas.settling_figures(settling))
    result["start_error_ps"] = settling["start_error_ps"]
    result.update(ours)
    start = slice(PAIR_START_CYCLES, None)
    result["count_ok"] = int(np.all(cycles["count"][start] == cycles["expected"][start]))
    result["correction_right"], result["correction_wrong"] = loopmeas.correction_signs(
        cycles["lead_ps"] * 1e-12, cycles["fine"], PAIR_START_CYCLES, PAIR_LEAD_MIN)
    for name in ("short_locked_cycles", "short_s_toggles", "count_ok", "correction_right", "correction_wrong"):
        if name in result:
            print(f"{name} = {result[name]}")
    if not result["count_ok"]:
        failures.append(f"short run: a count differs from the modulus after cycle {PAIR_START_CYCLES}")
    if result["correction_wrong"] or result["correction_right"] < PAIR_RIGHT_MIN:
        failures.append(f"short run: {result['correction_right']} code steps the right way and "
                        f"{result['correction_wrong']} the wrong way after decisions clear of the aperture")
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", choices=("loop", "model"), default="loop",
                        help="model: block fits and the model's rows only")
    parser.add_argument("--behavioural", action="store_true")
    parser.add_argument("--fcw", type=float, default=24.515625)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--cycles", type=int, default=LOOP_CYCLES,
                        help="reference cycles simulated from the first injection on, in each run")
    parser.add_argument("--acquire", type=int, default=looppresets.ACQUIRE_DECISIONS,
                        help="decisions in the fine loop's acquisition gear")
    parser.add_argument("--phase-step", type=float, default=PHASE_STEP,
                        help="reference phase step after injection starts, share of an output period")
    parser.add_argument("--step-source", choices=loopdeck.STEP_SOURCES, default="bank",
                        help="what steps the TDC's sampling instant in the comparison run")
    parser.add_argument("--params", default=None,
                        help="development only: model parameter file in place of the fit")
    parser.add_argument("--lock-only", action="store_true",
                        help="development only: the lock run without the comparison run")
    parser.add_argument("--run", default=None)
    parser.add_argument("--whole", action="store_true",
                        help="the whole transistor lock run at a corner where the sign-off bench runs the pair")
    args = parser.parse_args()
    # figures reach the log as they come, so a run that is stopped still shows them
    sys.stdout.reconfigure(line_buffering=True)

    if args.corner:
        os.environ["CORNER"] = args.corner
        os.environ.setdefault("SIGNOFF_CORNER", args.corner)
    corner = os.environ.get("SIGNOFF_CORNER") or os.environ.get("CORNER", "tt")
    folder = os.path.abspath(args.run or os.environ.get("SIGNOFF_DIR") or ".")
    os.makedirs(folder, exist_ok=True)
    if args.bench == "model":
        try:
            model_bench(folder, corner)
        except (LoopError, OSError) as error:
            print(f"loop: {error}", file=sys.stderr)
            return 1
        return 0
    if (args.params or args.lock_only) and os.environ.get("SIGNOFF_DIR"):
        print("loop: --params and --lock-only are for development runs; the sign-off bench always fits and "
              "compares", file=sys.stderr)
        return 2
    prefix = "beh_" if args.behavioural else ""
    cpu = {}

    try:
        for library in ("jorim_cosim.so", "divider_count.so"):
            if not os.path.isfile(os.path.join(COSIM, library)):
                raise LoopError(f"missing {os.path.join(COSIM, library)}; run make cosim")
        spiceinit(folder)
        header, files = sources(args.behavioural)
        values = figures("\n".join(line.replace(".param", "", 1) for line in header if line.startswith(".param")))
        vdd = float(os.environ.get("SIGNOFF_VDD", values.get("vdd", 1.2)))
        vcc = float(os.environ.get("SIGNOFF_VCC", values.get("vcc", 2.5)))
        ports = subckt_ports(files)
        loopdeck.top_instance(ports)

        # The step must leave at least START_ERROR_MIN at the stepped edge and stay under half an
        # output period, where the sub-sampling decision would take the wrong sign.
        period = TREF / args.fcw
        phase_step = args.phase_step * period
        if not START_ERROR_MIN < phase_step < 0.5 * period:
            raise LoopError(f"phase step {phase_step * 1e12:.1f} ps outside {START_ERROR_MIN * 1e12:.0f} ps "
                            f"to half a period ({0.5e12 * period:.1f} ps)")

        # start codes: the fit at this corner, then the model's cold start at the channel
        params = None
        if args.behavioural:
            codes = behavioural_presets(args.fcw)
        else:
            params = os.path.abspath(args.params) if args.params else os.path.join(folder, "model_params.txt")
            if not args.params:
                relay(looppresets.fit_command(corner, os.path.join(folder, "fit"), params, LOOP_FIT_JOBS),
                      folder, "fit", lambda name: name.replace(".", "_"), cpu)
            elif not os.path.isfile(params):
                raise LoopError(f"parameter file {params} not found")
            print(f"params_file = {params}")
            before = own_cpu()
            looppresets.use_build(os.path.join(folder, "model_obj"))
            codes = looppresets.converged_codes(params, os.path.join(folder, "model"), args.fcw)
            cpu["model_start"] = own_cpu() - before
            before = own_cpu()
            trim_ps = trim_step(folder, header, files, args.step_source)
            cpu["trim"] = own_cpu() - before
            print(f"step_source = {args.step_source}")
            print(f"trim_ps = {trim_ps * 1e12:.3f}")
        for name in ("band", "fine", "g", "k", "w", "band_step"):
            if codes.get(name) is not None:
                print(f"{prefix}preset_{name} = {codes[name]:.6g}")

        # lock run and comparison run side by side, or the pair
        lock_gain = looppresets.lock_gain(args.acquire)
        pairing = not args.behavioural and not args.whole and corner in PAIR_CORNERS
        settling = None
        if pairing:
            print(f"loop: at {corner} the pair serves: the model's settling run gives locked_cycles, s_toggles "
                  f"and start_error_ps, the short transistor run the rest", file=sys.stderr)
            before = own_cpu()
            settling = looppresets.model_settling(params, os.path.join(folder, "model"), args.fcw, codes, lock_gain,
                                                  phase_step, args.cycles)
            cpu["model_settling"] = own_cpu() - before
            lock = Run("short", folder, loopdeck.register_writes(args.fcw, codes, lock_gain, looppresets.LOCK_WINDOW))
        else:
            lock = Run("lock", folder, loopdeck.register_writes(args.fcw, codes, lock_gain, looppresets.LOCK_WINDOW),
                       phase_step=phase_step)
            lock.first_shift = FIRST_SHIFT.get(corner, 0.0)
        runs = [lock]
        comparing = not args.behavioural and not args.lock_only and not pairing and corner in COMPARE_CORNERS
        if not args.behavioural and not args.lock_only and not comparing:
            print(f"loop: no comparison run at {corner}, for its CPU time{', where the pair serves' if pairing else ''}; "
                  f"model_error_pct is not measured here", file=sys.stderr)
        if comparing:
            step_gain = looppresets.compare_gain(args.acquire)
            timed = [(looppresets.TRIM_ON, "trim", 1), (looppresets.TRIM_OFF, "trim", 0)]
            runs.append(Run("step", folder, loopdeck.register_writes(args.fcw, codes, step_gain,
                                                                     looppresets.LOCK_WINDOW), timed,
                            step_source=args.step_source))
        context = (header, files, ports, args.fcw, codes["band"], args.behavioural)
        with ThreadPoolExecutor(len(runs)) as pool:
            list(pool.map(lambda run: run.simulate(context, PAIR_CYCLES if run is lock and pairing else args.cycles,
                                                   corner in RETRY_CORNERS and run is lock), runs))
    except (LoopError, loopmeas.MeasureError, opcheck.OpCheckError, OSError) as error:
        print_cpu(cpu, prefix)
        print(f"loop: {error}", file=sys.stderr)
        return 1

    # every figure that the runs give, then the checks
    failures, notes = [], []
    results = {}
    for run in runs:
        cpu[f"{run.name}_run"] = run.cpu
        # A comparison run that stops leaves model_error_pct unmeasured and is said plainly, while the
        # lock run's figures stand; a lock run that stops fails the bench.
        lost = failures if run is lock else notes
        if run.error:
            lost.append(f"{run.name} run: {run.error}")
        try:
            results[run.name] = run.measure(args.fcw, vcc, vdd, args.acquire, codes["band"])
        except (LoopError, loopmeas.MeasureError, OSError) as error:
            lost.append(f"{run.name} run: {error}")
    if lock.name in results:
        result, cycles = results[lock.name]
        if result["locked_cycles"] >= 2:
            result["start_code_error_lsb"] = codes["fine"] - float(np.mean(cycles["fine"][-result["locked_cycles"]:]))
        save_cycles(folder, cycles)
        if pairing:
            result = pair_figures(result, cycles, settling, failures)
        missing = print_lock_figures(result, prefix)
        if missing:
            failures.append(f"not measured: {' '.join(missing)}")
        if result.get("start_error_ps", 0.0) < START_ERROR_MIN * 1e12:
            failures.append(f"phase error at the stepped edge only {result.get('start_error_ps', 0.0):.1f} ps")
        with open(os.path.join(folder, "figures.txt"), "w") as handle:
            if pairing:
                handle.write(f"{corner}, FCW {args.fcw}, pair: model settling run of {args.cycles} cycles, locked "
                             f"{result['locked_cycles']}; transistors (schematic), {PAIR_CYCLES} cycles started in "
                             f"lock, count_ok {result['count_ok']}, code steps right {result['correction_right']} "
                             f"wrong {result['correction_wrong']}\n")
            else:
                handle.write(f"{corner}, FCW {args.fcw}, "
                             f"{'behavioural' if args.behavioural else 'transistors (schematic)'}, "
                             f"{args.cycles} cycles, locked {result['locked_cycles']}\n")
    if "step" in results and not any(run.error for run in runs if run.name == "step"):
        result, cycles = results["step"]
        print(f"step_locked_cycles = {result['locked_cycles']}")
        try:
            before = own_cpu()
            model_fine, model_trim, _ = looppresets.model_step(
                params, os.path.join(folder, "model"), args.fcw, codes, looppresets.compare_gain(args.acquire), trim_ps)
            cpu["model_step"] = own_cpu() - before
            reason = compare(cycles, model_fine, model_trim, trim_ps)
            if reason:
                print(f"loop: {reason}", file=sys.stderr)
            np.savetxt(os.path.join(folder, "step_cycles.txt"),
                       np.column_stack([cycles["fine"], cycles["trim"]]), fmt="%d %d", header="fine trim")
        except LoopError as error:
            notes.append(f"no model comparison: {error}")
    for run in runs:
        if run.stop:
            print(f"{prefix}{'' if run is lock else run.name + '_'}cpu_per_cycle_s = {run.cpu_per_cycle():.1f}")
            print(f"{prefix}{'' if run is lock else run.name + '_'}retries = {run.retries}")
            print(f"{prefix}{'' if run is lock else run.name + '_'}op_retry = {int(run.op_retry)}")
            print(f"{prefix}{'' if run is lock else run.name + '_'}reference_shift_ps = "
                  f"{(run.first_shift + run.retries * RETRY_SHIFT) * 1e12:.1f}")
    print_cpu(cpu, prefix)
    for note in notes:
        print(f"loop: {note}", file=sys.stderr)
    for failure in failures:
        print(f"loop: {failure}", file=sys.stderr)
    return 1 if failures else 0


def own_cpu():
    """CPU seconds of this process and its finished children."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def print_cpu(cpu, prefix=""):
    for part, seconds in cpu.items():
        print(f"{prefix}cpu_{part}_min = {seconds / 60:.2f}")
    print(f"{prefix}cpu_total_min = {sum(cpu.values()) / 60:.2f}")


if __name__ == "__main__":
    sys.exit(main())
