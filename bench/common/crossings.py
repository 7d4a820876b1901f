"""Each block's shortest bench at the crossings of process, supply and temperature."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CROSSINGS = ("slow_cold", "fast_hot", "high_hot")
CROSSING_TITLES = {
    "slow_cold": "slow and cold (ss, bcs, 1.14 / 2.375 V, -40 C)",
    "fast_hot": "fast and hot (ff, wcs, 1.14 / 2.375 V, 125 C)",
    "high_hot": "high supply and hot (tt, bcs, 1.26 / 2.625 V, 125 C)",
    "tt": "tt", "slow": "slow", "fast": "fast",
}

# headroom of every block
VCE_LOW = 0.3
VCE_HIGH = 1.6
LV_HIGH = 1.32
# An idle device under VCE_LOW is harmless while it carries at most this share of its tail, or
# while its DC gain ic/ib at that VCE and current keeps this share of its gain at 0.8 V, which
# leaves its base-collector junction no real share of the base current.
IDLE_SHARE_PCT = 1.0
IDLE_GAIN_RATIO = 0.9

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(?:at=.*)?$")
MEASURE_FAILED = re.compile(r"^\s*meas\s+\w+\s+(\w+)\b.*failed!\s*$", re.IGNORECASE)
# ngspice goes on after these, with the figures of an aborted run
ABORTED = re.compile(r"Timestep too small.*?trouble with (\S+?)[:\s]|simulation\(s\) aborted|"
                     r"operating point could not be simulated", re.IGNORECASE)
TABLE_START = "<!-- table written by bench/common/crossings.py (make crossings); do not edit by hand -->"
TABLE_END = "<!-- end of the generated table -->"


class CrossingError(Exception):
    pass


class SimulationError(CrossingError):
    """A run that failed, with the CPU seconds that it took."""

    def __init__(self, message, cpu):
        super().__init__(message)
        self.cpu = cpu


class Run:
    """One ngspice run of a bench: its deck, the .param lines it overrides (or a function of the
    block's earlier figures that gives them), the lines it adds, the measures whose failure voids
    its figures, and the test on the block's earlier runs that calls for it (every time if none)."""

    def __init__(self, name, deck, required, params=None, lines=(), needed=None):
        self.name, self.deck, self.required = name, deck, required
        self.params, self.lines, self.needed = params or {}, list(lines), needed


def read_figures(text, required=()):
    """Every `name = value` line of an ngspice log, as lists by name in order of appearance."""
    failed = {match[1].lower() for line in text.splitlines() if (match := MEASURE_FAILED.match(line))}
    bad = sorted(failed & {name.lower() for name in required})
    if bad:
        raise CrossingError(f"measure {', '.join(bad)} failed")
    found = {}
    for line in text.splitlines():
        if match := FIGURE.match(line):
            value = float(match[2])
            if not math.isfinite(value):
                raise CrossingError(f"{match[1]} is not a number")
            found.setdefault(match[1], []).append(value)
    return found


def value(found, name, count=1):
    """The last value of a figure, or the list of its last count values."""
    values = found.get(name, [])
    if len(values) < count:
        raise CrossingError(f"no figure {name}" if not values else f"{name} printed {len(values)} times, not {count}")
    return values[-1] if count == 1 else values[-count:]


def stress_faults(vce_min, vce_max, lv_max):
    faults = []
    if vce_min is not None and vce_min < VCE_LOW:
        faults.append(f"VCE {vce_min:.2f} V under {VCE_LOW} V")
    if vce_max is not None and vce_max > VCE_HIGH:
        faults.append(f"VCE {vce_max:.2f} V over {VCE_HIGH} V")
    if lv_max > LV_HIGH:
        faults.append(f"LV device {lv_max:.2f} V over {LV_HIGH} V")
    return faults


def stress_text(vce_min, vce_max, lv_max):
    if vce_min is None:
        return f"LV {lv_max:.2f} V"
    return f"VCE {vce_min:.2f} to {vce_max:.2f} V, LV {lv_max:.2f} V"


# judges: figures of each run by name, to (cell text, faults)

def idle_check(runs, name, devices, tail):
    """(text, faults) of the idle devices that fall under VCE_LOW, from their own bench and the DC
    gain of one npn13G2 at their lowest VCE and largest current there."""
    found = runs.get(name, {})
    low, share = value(found, "idle_vce_min"), value(found, "idle_share_pct")
    if low >= VCE_LOW:
        return f"{devices} {low:.2f} V", []
    ratio = value(runs.get(name + "_gain", {}), "gain_ratio")
    text = f"{devices} {low:.2f} V at {share:.2f} % of {tail}, gain ratio {ratio:.2f}"
    if not 0 <= share <= IDLE_SHARE_PCT and not IDLE_GAIN_RATIO <= ratio <= 1 / IDLE_GAIN_RATIO:
        return text, [f"{devices} carries {share:.2f} % of {tail} under {VCE_LOW} V at gain ratio {ratio:.2f}"]
    return text, []


def ring_idle_needed(figures):
    return value(figures["ring_headroom"], "vce_min") < VCE_LOW


def tdc_idle_needed(figures):
    return value(figures["tdc_aperture"], "vce_min") < VCE_LOW


def gain_needed(name):
    """Whether the idle bench `name` found a device under VCE_LOW."""
    return lambda figures: name in figures and value(figures[name], "idle_vce_min") < VCE_LOW


def gain_params(name):
    """npn_gain_vce.sp's current and VCE from the idle bench `name`."""
    def params(figures):
        found = figures[name]
        return {"ie_ua": f"{max(value(found, 'idle_sat_ua'), 1.0):.1f}",
                "vce_low": f"{value(found, 'idle_vce_min'):.3f}"}
    return params


def judge_ring(runs):
    freq, swing = value(runs["ring_freq"], "freq_ghz"), value(runs["ring_freq"], "swing_mv")
    head = runs["ring_headroom"]
    stress = value(head, "vce_min_active"), value(head, "vce_max"), value(head, "lv_max")
    faults = [] if freq > 0 else ["no oscillation"]
    if swing < 250:
        faults.append(f"swing {swing:.0f} mV under 250 mV")
    text = f"{freq:.2f} GHz, {swing:.0f} mV, {stress_text(*stress)}"
    faults += stress_faults(*stress)
    # the inj pair is off in this bench and may saturate
    if value(head, "vce_min") < VCE_LOW:
        idle_text, idle_faults = idle_check(runs, "ring_idle_pair", "idle inj pair", "tail4")
        text, faults = f"{text}, {idle_text}", faults + idle_faults
    return text, faults


def judge_dac(runs):
    drift = value(runs["ring_dac_ref"], "ref_drift_pct")
    faults = [f"drift {drift:.2f} % over 5 %"] if not 0 <= drift <= 5 else []
    return f"drift {drift:.2f} %", faults


def judge_dtc(runs):
    short, long = value(runs["dtc_short"], "delay_ps"), value(runs["dtc_long"], "delay_ps")
    span = long - short
    faults = [f"range {span:.0f} ps under 300 ps"] if span < 300 else []
    return f"range {span:.0f} ps", faults


def judge_pulser(runs):
    found = runs["pulser_window"]
    lead = min(value(found, "lead_ps_s0"), value(found, "lead_ps_s1"))
    close = min(value(found, "close_margin_3g_ps_s0"), value(found, "close_margin_3g_ps_s1"))
    faults = []
    if lead < 40:
        faults.append(f"lead {lead:.0f} ps under 40 ps")
    if close < 30:
        faults.append(f"close margin {close:.0f} ps under 30 ps")
    return f"lead {lead:.0f} ps, close margin {close:.0f} ps", faults


def judge_cmos2cml(runs):
    found = runs["cmos2cml_tran"]
    swing = value(found, "swing_mv")
    delay = max(value(found, "delay_rise_ps"), value(found, "delay_fall_ps"))
    stress = value(found, "vce_min"), value(found, "vce_max"), value(found, "lv_max")
    faults = [] if 250 <= swing <= 400 else [f"swing {swing:.0f} mV outside 250 to 400 mV"]
    return f"{swing:.0f} mV, {delay:.0f} ps, {stress_text(*stress)}", faults + stress_faults(*stress)


def duty_faults(duties):
    return [f"duty {duty:.1f} % outside 45 to 55 %" for duty in duties if not 45 <= duty <= 55]


def judge_cml2cmos(runs):
    found = runs["cml2cmos_tran"]
    duties = [value(found, "duty_pct_0"), value(found, "duty_pct_1")]
    worst = max(duties, key=lambda duty: abs(duty - 50))
    stress = value(found, "vce_min"), value(found, "vce_max"), value(found, "lv_max")
    return f"duty {worst:.1f} %, {stress_text(*stress)}", duty_faults(duties) + stress_faults(*stress)


def judge_outbuf(runs):
    found = runs["outbuf_tran"]
    duties = [value(found, "duty_pct_0"), value(found, "duty_pct_1")]
    worst = max(duties, key=lambda duty: abs(duty - 50))
    lv_max = value(found, "lv_max")
    return f"duty {worst:.1f} %, {stress_text(None, None, lv_max)}", duty_faults(duties) + stress_faults(None, None, lv_max)


def judge_tdc(runs):
    found = runs["tdc_aperture"]
    aperture, resolve = value(found, "aperture_ps"), value(found, "resolve_ns")
    stress = value(found, "vce_min_outside_latch"), value(found, "vce_max"), value(found, "lv_max")
    faults = stress_faults(*stress)
    # the bench leaves 1e6 where no decision flipped inside its sweep
    if aperture > 1e5:
        text = "no decision flip in the sweep"
        faults.insert(0, "no aperture")
    else:
        if not 0 <= resolve <= 2:
            faults.insert(0, f"resolves in {resolve:.2f} ns, over 2 ns")
        shown = f"{aperture:.1f}".replace("-0.0", "0.0")
        text = f"aperture {shown} ps, {resolve:.2f} ns"
    text = f"{text}, {stress_text(*stress)}"
    if value(found, "vce_min") < VCE_LOW:
        idle_text, idle_faults = idle_check(runs, "tdc_idle_pair", "idle latch half", "its tail")
        text, faults = f"{text}, {idle_text}", faults + idle_faults
    return text, faults


def judge_divider(runs):
    found = runs["divider_tran"]
    # two runs, 3 and 2 GHz input
    ok = value(found, "modulus_ok", 2)
    stress = min(value(found, "vcemin", 2)), max(value(found, "vcemax", 2)), max(value(found, "lvmax", 2))
    faults = [f"modulus missed at {frequency}" for frequency, flag in zip(("3 GHz", "2 GHz"), ok) if flag != 1]
    moduli = "every modulus" if not faults else "modulus missed"
    return f"{moduli}, {stress_text(*stress)}", faults + stress_faults(*stress)


DTC_RSHUNT = ".option rshunt=1e8"

BLOCKS = [
    ("ring", [Run("ring_freq", "ring/ring_freq.sp", ["tcyc", "vhi", "vlo"]),
              Run("ring_headroom", "ring/ring_headroom.sp", ["lo", "hi", "suma_max", "sumb_max"]),
              Run("ring_idle_pair", "ring/ring_idle_pair.sp", [], needed=ring_idle_needed),
              Run("ring_idle_pair_gain", "common/npn_gain_vce.sp", ["gain_low", "gain_active"],
                  gain_params("ring_idle_pair"), needed=gain_needed("ring_idle_pair"))], judge_ring),
    ("tail DAC", [Run("ring_dac_ref", "tail_dac/ring_dac_ref.sp", [])], judge_dac),
    # The DTC's operating point at slow and cold needs the loop deck's rshunt (doc/crossings.md).
    ("DTC", [Run("dtc_short", "dtc/dtc_delay.sp", ["tref", "tinj"], {"tap": 0, "fine": 0}, [DTC_RSHUNT]),
             Run("dtc_long", "dtc/dtc_delay.sp", ["tref", "tinj"], {"tap": 11, "fine": 127}, [DTC_RSHUNT])], judge_dtc),
    ("edge pulser", [Run("pulser_window", "edge_pulser/pulser_window.sp",
                         ["tref", "trd", "tsel", "tsc", "tinj", "topen", "tclose"])], judge_pulser),
    ("cmos2cml", [Run("cmos2cml_tran", "cmos2cml/cmos2cml_tran.sp",
                      ["tin", "tr", "tin2", "tf", "vhi", "vlo", "vq1max", "vq2max", "vq1min", "vq2min"])],
     judge_cmos2cml),
    ("cml2cmos", [Run("cml2cmos_tran", "cml2cmos/cml2cmos_tran.sp",
                      ["tin", "tout", "tfall", "tnext", "tin2", "tout2"])], judge_cml2cmos),
    ("TDC", [Run("tdc_aperture", "tdc/tdc_aperture.sp", ["tc", "td", "lat1", "lat2", "tr", "qv"]),
             Run("tdc_idle_pair", "tdc/tdc_idle_pair.sp", [], needed=tdc_idle_needed),
             Run("tdc_idle_pair_gain", "common/npn_gain_vce.sp", ["gain_low", "gain_active"],
                 gain_params("tdc_idle_pair"), needed=gain_needed("tdc_idle_pair"))], judge_tdc),
    ("divider", [Run("divider_tran", "divider/divider_tran.sp", ["icc", "idd"])], judge_divider),
    ("outbuf", [Run("outbuf_tran", "outbuf/outbuf_tran.sp", ["tin", "tout", "tfall", "tnext"])], judge_outbuf),
]


def deck_with_params(deck, params, path, added=()):
    """A copy of a bench deck with some of its .param lines set to other values and some lines
    added after its title."""
    with open(deck) as stream:
        lines = stream.read().splitlines()
    for name, setting in params.items():
        pattern = re.compile(rf"^\.param\s+{name}\s*=\s*\S+\s*$", re.IGNORECASE)
        hits = [index for index, line in enumerate(lines) if pattern.match(line)]
        if len(hits) != 1:
            raise CrossingError(f"{os.path.basename(deck)} has {len(hits)} lines `.param {name}=...`, not one")
        lines[hits[0]] = f".param {name}={setting}"
    lines[1:1] = list(added)
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    return path


def simulate(corner, run, folder, earlier=None):
    """Run one bench with bench/common/ngrun; its figures and the CPU seconds it took. earlier holds the
    figures of the block's runs before it."""
    deck = os.path.join(ROOT, "bench", run.deck)
    os.makedirs(folder, exist_ok=True)
    params = run.params(earlier or {}) if callable(run.params) else run.params
    if params or run.lines:
        deck = deck_with_params(deck, params, os.path.join(folder, "bench.sp"), run.lines)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run([os.path.join(ROOT, "bench", "common", "ngrun"), corner, deck, folder],
                            capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = os.path.join(folder, "run.log")
    text = ""
    if os.path.exists(log):
        with open(log) as stream:
            text = stream.read()
    if match := ABORTED.search(text):
        reason = f"time step too small at {match[1]}" if match[1] else match[0].lower()
        raise SimulationError(f"{run.name}: {reason}", cpu)
    if result.returncode != 0 or not text:
        raise SimulationError(f"ngspice failed in {run.name}", cpu)
    try:
        return read_figures(text, run.required), cpu
    except CrossingError as error:
        raise SimulationError(f"{run.name}: {error}", cpu) from error


def cell(block, judge, runs):
    """(text, verdict) of one block at one corner; a judge that can't read its figures fails."""
    try:
        text, faults = judge(runs)
    except CrossingError as error:
        return f"no figure ({error})", "fails"
    if faults:
        return f"{text}; fails: {', '.join(faults)}", "fails"
    return f"{text}; works", "works"


def row(block, cells, minutes):
    return f"| {block} | " + " | ".join(cells) + f" | {minutes:.1f} |"


def table(rows, corners):
    """The markdown table of rows by block, in the order of BLOCKS, and its total CPU minutes."""
    lines = ["| Block | " + " | ".join(CROSSING_TITLES[corner] for corner in corners) + " | CPU (min) |",
             "|---" * (len(corners) + 2) + "|"]
    total = 0.0
    for block, _, _ in BLOCKS:
        if block in rows:
            lines.append(rows[block])
            total += float(rows[block].rstrip(" |").rsplit("|", 1)[1])
    return "\n".join(lines), total


def write_table(path, rows, corners):
    """Rewrite the generated table of a document with the given rows. A partial run keeps the rows
    of the blocks it did not run, so every crossing must be in the run."""
    if list(corners) != list(CROSSINGS):
        raise CrossingError(f"the table of {path} needs every crossing")
    with open(path) as stream:
        doc = stream.read()
    if doc.count(TABLE_START) != 1 or doc.count(TABLE_END) != 1:
        raise CrossingError(f"{path} has no single pair of table markers")
    head, rest = doc.split(TABLE_START)
    old, tail = rest.split(TABLE_END)
    names = [block for block, _, _ in BLOCKS]
    merged = {}
    for line in old.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if line.startswith("| ") and cells[0] in names and len(cells) == len(corners) + 2:
            merged[cells[0]] = line
    merged.update(rows)
    text, total = table(merged, corners)
    body = f"{TABLE_START}\n{text}\n\nCPU of the whole table: {total:.1f} min.\n{TABLE_END}"
    with open(path, "w") as stream:
        stream.write(head + body + tail)
    return total


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=list(CROSSINGS), choices=list(CROSSING_TITLES))
    parser.add_argument("--blocks", nargs="+", help="block names as in the table, default every block")
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "crossings"))
    parser.add_argument("--table", help="markdown file whose generated table is rewritten")
    args = parser.parse_args(argv)
    names = [block for block, _, _ in BLOCKS]
    for block in args.blocks or []:
        if block not in names:
            parser.error(f"unknown block {block!r}, one of {names}")

    results, rows, total, broken = {}, {}, 0.0, []
    for block, runs, judge in BLOCKS:
        if args.blocks and block not in args.blocks:
            continue
        block_seconds = 0.0
        for corner in args.corners:
            figures, seconds = {}, 0.0
            try:
                for run in runs:
                    if run.needed and not run.needed(figures):
                        continue
                    figures[run.name], cpu = simulate(corner, run, os.path.join(args.run, corner, run.name), figures)
                    seconds += cpu
                text, verdict = cell(block, judge, figures)
            except CrossingError as error:
                seconds += getattr(error, "cpu", 0.0)
                text, verdict = f"no figure ({error})", "fails"
                broken.append(f"{block} at {corner}: {error}")
            total += seconds
            block_seconds += seconds
            results.setdefault(block, {})[corner] = (text, verdict)
            print(f"crossings.{block.replace(' ', '_')}.{corner} = {verdict}    * {text}, {seconds / 60:.2f} min CPU",
                  flush=True)
        cells = [results[block][corner][0] for corner in args.corners]
        rows[block] = row(block, cells, block_seconds / 60)

    print(table(rows, args.corners)[0])
    print(f"crossings.cpu_min = {total / 60:.2f}")
    if args.table:
        whole = write_table(args.table, rows, args.corners)
        print(f"crossings.table_cpu_min = {whole:.2f}")
    for line in broken:
        print(f"crossings: {line}", file=sys.stderr)
    failed = [f"{block} at {corner}" for block, row in results.items()
              for corner, (_, verdict) in row.items() if verdict != "works"]
    if failed:
        print(f"crossings: fails: {'; '.join(failed)}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
