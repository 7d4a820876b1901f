#!/usr/bin/env python3
"""Closed loop in ngspice, with jorim_logic co-simulated through d_cosim."""

import argparse
import glob
import os
import re
import resource
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "common"))
import loopmeas  # noqa: E402
import opcheck  # noqa: E402
import register_map  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(HERE))
PDK_ROOT = os.environ.get("PDK_ROOT", "")
STDCELLS = f"{PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SPICEINIT = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/.spiceinit"
COSIM = os.path.join(ROOT, "build", "cosim")

TREF = 10e-9
EDGE = 30e-12
RESET_NS = 2.0
# The registers are written through APB before the loop starts. The reference runs at
# 1 GHz while that happens, because every nanosecond of the transistor deck costs
# seconds of CPU and nothing analog is judged before injection starts.
TFAST = 1e-9
FAST_START = 1e-9

# register map of jorim_logic, from its package
REGISTER_MAP = register_map.read()
REGISTERS = {name: REGISTER_MAP[f"ADDR_{register}"] for name, register in (
    ("control", "CONTROL"), ("fcw", "FCW"), ("band", "PRESET_BAND"), ("fine", "PRESET_FINE"),
    ("g", "PRESET_G"), ("k", "PRESET_K"), ("w", "PRESET_W"), ("pedestal", "PEDESTAL"),
    ("loop_gain", "LOOP_GAIN"), ("window", "WINDOW"), ("trim", "TRIM"))}
# fine loop gears: 1 LSB a decision for the first 8 decisions, then 1/8 LSB
ACQUIRE_DECISIONS = 8
ACQUIRE_SHIFT = 0
TRACK_SHIFT = 3
CONTROL_RUN, CONTROL_PRESET, CONTROL_LMS = (
    REGISTER_MAP[name] for name in ("CONTROL_RUN", "CONTROL_START_PRESET", "CONTROL_LMS_ENABLE"))
LOCK_WINDOW = 64

# behavioural laws, as set in model/behavioural/
BEH_RING_HZ_PER_A = 1e9 / 1e-3
BEH_IUNIT = 1.6e-3
BEH_KBAND = 0.015
BEH_KFINE = 3.6621e-5
BEH_TCOARSE = 30e-12
BEH_PEDESTAL = 32
RESET_PEDESTAL = 32
FREE_RUN_STOP = 9e-9
# Injection starts on the third slow reference edge. The sixth and every later edge come
# later by a share of the output period, so the loop tracks from a phase error there.
STEP_EDGE = 5
INJECTION_EDGE = 2
# Injections into the held deck: the first is timed so that the injected edge meets one of the
# ring's own edges after INJECT_AT, within INJECT_AIM.
INJECT_AT = 6e-9
INJECT_SPAN = 1e-9
INJECT_AIM = 6e-12
INJECT_TRIES = 5
INJECT_NUDGE = 0.5e-12
CONVERTER_GUESS = 40e-12
APERTURE_LIMIT = 50e-12
START_ERROR_MIN = 100e-12
PHASE_STEP = 0.35
# reference cycles from the first injection, in make loop and the sign-off bench alike
LOOP_CYCLES = 40
JITTER_CORNERS = ("slow",)
# the model fit's ngspice runs at once, its share of the sign-off run's cores
FIT_JOBS = 4

# ports of every block, net by port name; tail and hold ports are shared by name
BLOCKS = [
    ("ring", "xring", {
        "inj_p": "inj_p", "inj_n": "inj_n", "sel_p": "sel_p", "sel_n": "sel_n",
        "rec_p": "rec_p", "rec_n": "rec_n", "tap_p": "tap_p", "tap_n": "tap_n",
        "vcc": "vcc_a", "vss": "0"}),
    ("tail_dac", "xdac", {"vcc": "vcc_a", "vdd": "vdd_a", "vss": "0"}),
    ("dtc", "xdtc", {"ref": "ref", "s": "s", "trim": "trim", "ref_dtc": "ref_dtc", "inj": "inj",
                     "tdc_clk": "tdc_clk", "vdd": "vdd_a", "vss": "0"}),
    ("edge_pulser", "xpulser", {"ref_dtc": "ref_dtc", "en": "inj_en", "sel": "sel",
                                "vdd": "vdd_a", "vss": "0"}),
    ("cmos2cml", "xc2c_inj", {"in": "inj", "out_p": "inj_p", "out_n": "inj_n",
                              "vcc": "vcc_a", "vdd": "vdd_a", "vss": "0"}),
    ("cmos2cml", "xc2c_sel", {"in": "sel", "out_p": "sel_p", "out_n": "sel_n",
                              "vcc": "vcc_a", "vdd": "vdd_a", "vss": "0"}),
    ("cmos2cml", "xc2c_clk", {"in": "tdc_clk", "out_p": "clk_p", "out_n": "clk_n",
                              "vcc": "vcc_a", "vdd": "vdd_a", "vss": "0"}),
    ("tdc", "xtdc", {"clk_p": "clk_p", "clk_n": "clk_n", "d_p": "rec_p", "d_n": "rec_n",
                     "q": "tdc_q", "clk_cmos": "tdc_clk", "vcc": "vcc_a", "vdd": "vdd_a", "vss": "0"}),
    ("divider", "xdiv", {"in_p": "tap_p", "in_n": "tap_n", "div_out": "div_out",
                         "vcc": "vcc_a", "vdd": "vdd_a", "vss": "0"}),
    ("outbuf", "xout", {"in_p": "tap_p", "in_n": "tap_n", "clk_out": "clk_out",
                        "vcc": "vcc_a", "vdd": "vdd_a", "vss": "0"}),
]
# inter-block wires: net, estimated capacitance in fF (M3 at about 0.2 fF/um)
WIRES = ([(f"{net}_{side}", 4) for net in ("inj", "sel", "clk") for side in "pn"]  # converters to mux and TDC, 20 um
         + [("rec_p", 3), ("rec_n", 3)]                                         # mux inputs to the TDC latch, 10 um
         + [("tap_p", 12), ("tap_n", 12)]                                       # ring tap to divider and outbuf, 60 um
         + [("ref", 8), ("ref_dtc", 3), ("inj", 4), ("tdc_clk", 6), ("sel", 3)]  # DTC side, 15 to 40 um
         + [("tdc_q", 10), ("div_out", 10)]                                     # to the logic, 50 um
         + [(f"tail{i}", 5) for i in range(5)] + [(f"hold{i}", 5) for i in range(4)]  # DAC to ring, 25 um
         + [(f"band{i}", 6) for i in range(6)] + [(f"fine{i}", 6) for i in range(10)]  # logic to DAC, 30 um
         + [(f"k{i}", 6) for i in range(12)] + [(f"f{i}", 6) for i in range(7)]        # logic to DTC, 30 um
         + [(f"p{i}", 6) for i in range(4)] + [("s", 6), ("inj_en", 6), ("trim", 6)])
SHARED_PORT = re.compile(r"^(tail|hold|band|fine|k|f|p)\d+$")

SAVED = ["v(rec_p)", "v(rec_n)", "v(inj_p)", "v(inj_n)", "v(sel_p)", "v(sel_n)", "v(clk_p)", "v(clk_n)",
         "v(tap_p)", "v(tap_n)", "v(ref)", "v(div_out)", "v(s)", "v(inj_en)",
         "v(m_fine)", "v(m_a)", "v(m_p)", "i(vvcc)", "i(vvdd_a)"]


class LoopError(Exception):
    pass


# netlist sources

def sources(behavioural):
    """(header lines, block files) for the deck."""
    if behavioural:
        header = corner_header(os.environ.get("SIGNOFF_CORNER", "tt"))
        files = sorted(glob.glob(os.path.join(ROOT, "model", "behavioural", "*.sp")))
        return header, files
    header_file = os.environ.get("SIGNOFF_HEADER")
    netlist_file = os.environ.get("SIGNOFF_NETLIST")
    if header_file or netlist_file:
        for path in (header_file, netlist_file):
            if not path or not os.path.isfile(path):
                raise LoopError(f"signoff file missing: {path}")
        return [f".include {header_file}"], [netlist_file]
    files = sorted(f for f in glob.glob(os.path.join(ROOT, "circuits", "*.sp")) if not f.endswith("jorim.sp"))
    return corner_header(os.environ.get("CORNER", "tt")), files


def corner_header(corner):
    result = subprocess.run(["bash", os.path.join(ROOT, "bench", "common", "corner.sh"), corner],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise LoopError(f"corner.sh {corner}: {result.stderr.strip()}")
    return result.stdout.splitlines()


def subckt_ports(files):
    """Ports of every subcircuit in the files, continuation lines joined."""
    ports = {}
    for path in files:
        if not os.path.isfile(path):
            raise LoopError(f"missing block file {path}")
        lines = open(path).read().splitlines()
        joined = []
        for line in lines:
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
        for line in joined:
            fields = line.split()
            if fields and fields[0].lower() == ".subckt":
                names = [f for f in fields[2:] if "=" not in f]
                ports[fields[1].lower()] = [n.lower() for n in names]
    return ports


def instance_lines(ports):
    lines = []
    for block, instance, nets in BLOCKS:
        if block not in ports:
            raise LoopError(f"no subcircuit {block} in the block files")
        connected = []
        for port in ports[block]:
            if port in nets:
                connected.append(nets[port])
            elif SHARED_PORT.match(port):
                connected.append(port)
            else:
                raise LoopError(f"{block}: no net for port {port}")
        lines.append(f"{instance} {' '.join(connected)} {block}")
    return lines


def spiceinit(folder):
    text = open(SPICEINIT).read().replace("*setcs", "setcs") if os.path.isfile(SPICEINIT) else ""
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(text + "\nset num_threads=1\n")


def run_ngspice(folder, deck, name):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    env = dict(os.environ, PDK="ihp-sg13g2")
    # warnings go to their own file, since they would break the lines of `listing e`
    with open(os.path.join(folder, name + ".log"), "w") as log, \
            open(os.path.join(folder, name + ".err"), "w") as err:
        result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=log,
                                stderr=err, env=env)
    text = open(os.path.join(folder, name + ".log")).read()
    both = text + open(os.path.join(folder, name + ".err")).read()
    if result.returncode != 0 or re.search(r"^\s*(Error|ERROR)\b|simulation aborted|doAnalyses",
                                           both, re.MULTILINE):
        tail = "\n".join(both.splitlines()[-20:])
        raise LoopError(f"ngspice failed on {name}.sp:\n{tail}")
    return text


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


OPTIONS_LINE = ".options method=trap rshunt=1e8"
# gmin stepping alone, in steps of 100, for a deck whose default path finds no operating point
OP_RETRY = ".option noopiter gminfactor=100"
OP_FAILED = re.compile(r"initial timepoint|stepping failed|Transient op failed")


def run_held(folder, deck, name):
    """Run a held deck, and once more with gmin stepping alone if it finds no operating point.
    Near 3.0 GHz at tt the whole deck found none with the default path (band 26, fine 183,
    "trouble with xring.xqr1"), while dynamic gmin stepping converged at once."""
    try:
        return run_ngspice(folder, deck, name)
    except LoopError as error:
        if not OP_FAILED.search(str(error)) or OPTIONS_LINE not in deck:
            raise
        print(f"{name}: no operating point, run again with gmin stepping alone")
        return run_ngspice(folder, deck.replace(OPTIONS_LINE, OPTIONS_LINE + "\n" + OP_RETRY), name + "_gmin")


def figures(text):
    values = {}
    for match in re.finditer(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE):
        values[match.group(1).lower()] = float(match.group(2))
    return values


# presets

def behavioural_presets(fcw):
    target = fcw / TREF
    rate = target / (BEH_RING_HZ_PER_A * BEH_IUNIT) - 1
    band = int(round((rate - BEH_KFINE * 512) / BEH_KBAND))
    fine = (rate - BEH_KBAND * band) / BEH_KFINE
    if not 0 <= band <= 63 or not 0 <= fine < 1024:
        raise LoopError(f"FCW {fcw} is out of the behavioural ring's reach")
    lsb = BEH_TCOARSE / 64
    return {"band": band, "fine": fine, "lsb": lsb, "k": 64.0,
            "g": (1 / target) / lsb, "w": 0.0, "pedestal": BEH_PEDESTAL}


def block_fit(folder, name, params, header, files, run=None, options=(), nodesets=True):
    """Run one of the block fits with its .param lines rewritten, any option lines added, and
    without its .nodeset lines unless nodesets."""
    run = run or run_ngspice
    path = os.path.join(ROOT, "bench", name + ".sp")
    if not os.path.isfile(path):
        raise LoopError(f"missing fit bench {path}")
    lines = open(path).read().splitlines()
    body = []
    in_nodeset = False
    for line in lines[1:]:
        if line.lower().startswith(".nodeset") or (in_nodeset and line.startswith("+")):
            in_nodeset = True
            if not nodesets:
                continue
        else:
            in_nodeset = False
        match = re.match(r"^\.param\s+(\w+)\s*=", line)
        if match and match.group(1) in params:
            line = f".param {match.group(1)}={params[match.group(1)]}"
        body.append(line)
    deck = "\n".join([lines[0]] + header + [f".include {STDCELLS}"]
                     + [f".include {f}" for f in files] + list(options) + body) + "\n"
    tag = os.path.basename(name) + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items()))
    return figures(run(folder, deck, tag))


def transistor_presets(fcw, folder, header, files, ports):
    """Band, fine, g and K at this corner.

    The ring bench (ring and DAC with stand-in loads) places the band and the fine slope; two
    free runs of the whole deck then move the fine code to the target with every real load on
    the ring, since the TDC, divider and buffer slow it by about a percent, hundreds of fine steps."""
    target = fcw / TREF

    measured = {}

    def ring(band, fine):
        if (band, fine) in measured:
            return measured[band, fine]
        values = block_fit(folder, "ring/ring_freq", {"band": band, "fine": fine}, header, files)
        if "freq_ghz" not in values:
            raise LoopError("ring_freq printed no freq_ghz")
        measured[band, fine] = values["freq_ghz"] * 1e9
        return measured[band, fine]

    def free_run(band, fine, operating_point=False):
        title = f"* JORIM deck held at band {band}, fine {fine:.2f}"
        deck = free_run_deck(title, header, files, ports, fcw, band, fine, FREE_RUN_STOP, operating_point)
        text = run_held(folder, deck, f"free_b{band}_f{int(round(fine))}")
        if operating_point:
            stress = opcheck.stress(text)
            for key in ("vce_max", "vce_min", "lv_max", "hv_max"):
                if key in stress:
                    print(f"op_{key}_v = {stress[key][0]:.3f}")
                    print(f"  (device {stress[key][1]})")
        raw = loopmeas.read_raw(os.path.join(folder, "free.raw"))
        rec = raw["v(rec_p)"] - raw["v(rec_n)"]
        period = loopmeas.free_period(raw["time"], rec, (FREE_RUN_STOP - 5e-9, FREE_RUN_STOP))
        return 1 / period, loopmeas.crossings(raw["time"], rec, 0.0, 0)

    def place(goal):
        """Band by binary search at mid fine code on the ring bench, then fine by its slope there."""
        low, high = 0, 63
        for _ in range(6):
            middle = (low + high) // 2
            if ring(middle, 512) < goal:
                low = middle + 1
            else:
                high = middle
        f_low, f_high = ring(low, 256), ring(low, 768)
        if f_high <= f_low:
            raise LoopError("ring frequency does not rise with the fine code")
        slope = (f_high - f_low) / 512
        return low, 256 + (goal - f_low) / slope, f_low, slope

    # The whole deck's real loads move the ring by a few percent from its own bench, so the
    # bench is searched again for the target scaled by the measured ratio.
    band, fine0, f_low, slope = place(target)
    first, _ = free_run(band, fine0)
    ratio = first / (f_low + slope * (fine0 - 256))
    print(f"fit_load_shift_pct = {100 * (ratio - 1):.3f}")
    if abs(ratio - 1) > 2e-4:
        band, fine0, f_low, slope = place(target / ratio)
    if not 0 <= fine0 <= 1023:
        raise LoopError(f"fine code {fine0:.1f} needed in band {band} is out of range")

    # the second run also reports device stress at the operating point
    code = int(fine0)
    second, (free_edges, free_senses) = free_run(band, code, operating_point=True)
    fine_free = code + (target - second) / (slope * ratio)
    if not 0 <= fine_free <= 1023:
        raise LoopError(f"free-running fine code {fine_free:.1f} out of range in band {band}")
    print(f"fit_free_run_ghz = {second * 1e-9:.6f}")
    print(f"fit_fine_free = {fine_free:.2f}")

    def dtc(tap, fine_code):
        values = block_fit(folder, "dtc/dtc_delay", {"tap": tap, "fine": fine_code, "s": 0, "trim": 0},
                           header, files)
        if "delay_ps" not in values:
            raise LoopError("dtc_delay printed no delay_ps")
        return values["delay_ps"] * 1e-12

    d00, d064, d60 = dtc(0, 0), dtc(0, 64), dtc(6, 0)
    lsb = (d064 - d00) / 64
    coarse = (d60 - d00) / 6
    if lsb <= 0 or coarse <= 0:
        raise LoopError("DTC delay does not rise with its codes")

    # Injection moves the ring's phase, at the injected edge through the mux's path skew and
    # over the period through the reference's falling edge and the TDC's kick-back, so the locked
    # ring runs off its free-running fit. Two injections into the held deck show that: the first
    # is timed onto one of the ring's own edges, and the offset of the ring's own edge at the
    # second, (2N + a) half-periods later with s toggled as the logic would, is what one locked
    # reference period adds.
    half = 0.5 / second

    # The TDC samples at its clock's crossing plus its aperture offset, both measured here.
    aperture = block_fit(folder, "tdc/tdc_aperture", {}, header, files)
    if "aperture_ps" not in aperture or abs(aperture["aperture_ps"]) > APERTURE_LIMIT * 1e12:
        raise LoopError(f"tdc_aperture gave no aperture within {APERTURE_LIMIT * 1e12:.0f} ps: "
                        f"{aperture.get('aperture_ps')}")
    aperture = aperture["aperture_ps"] * 1e-12

    # The first injection is timed onto one of the ring's own edges. Timing it onto the TDC's
    # sampling instant, as in lock, moved the preset by under 3 LSB (doc/attempts/lock.md).
    def inject(polarity, delay):
        result = inject_twice(folder, header, files, ports, fcw, band, code, free_edges, free_senses, half,
                              polarity, delay)
        return result["offset"], result["clock"], result["lead"], result["delay"]

    offset_rise, clock_rise, lead_rise, delay = inject(0, d00 + CONVERTER_GUESS)
    offset_fall, clock_fall, lead_fall, _ = inject(1, delay)
    print(f"fit_mux_lead_ps = {0.5e12 * (lead_rise + lead_fall):.2f}")
    print(f"fit_period_offset_rise_ps = {offset_rise * 1e12:.2f}")
    print(f"fit_period_offset_fall_ps = {offset_fall * 1e12:.2f}")
    offset = 0.5 * (offset_rise + offset_fall)
    sampling = 0.5 * (clock_rise + clock_fall) + aperture
    print(f"fit_tdc_clock_ps = {0.5e12 * (clock_rise + clock_fall):.2f}")
    print(f"fit_sampling_ps = {sampling * 1e12:.2f}")

    # Locked where the recirculating edge meets the TDC's sampling instant. The DAC's low bits
    # are not linear enough to carry the code tens of steps from the free run, so a third free
    # run at the estimate places the preset.
    goal = target * (1 - (sampling - offset) / TREF)
    estimate = fine_free + (goal - target) / (slope * ratio)
    if not 0 <= estimate <= 1023:
        raise LoopError(f"fine preset {estimate:.1f} out of range in band {band}")
    check = int(round(estimate))
    third, _ = free_run(band, check)
    fine = check + (goal - third) / (slope * ratio)
    print(f"fit_fine_estimate = {estimate:.2f}")
    print(f"fit_goal_ghz = {goal * 1e-9:.6f}")
    print(f"fit_check_run_ghz = {third * 1e-9:.6f}")
    if not 0 <= fine <= 1023:
        raise LoopError(f"fine preset {fine:.1f} out of range in band {band}")
    return {"band": band, "fine": fine, "lsb": lsb, "k": coarse / lsb,
            "g": (1 / target) / lsb, "w": 0.0, "pedestal": RESET_PEDESTAL, "sampling": sampling}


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
    for attempt in range(INJECT_TRIES):
        later = rise + halves * half
        title = f"* JORIM deck held at band {band}, fine {code}, injections with s = {polarity}, {second_polarity}"
        deck = free_run_deck(title, header, files, ports, fcw, band, code, later + delay + INJECT_SPAN,
                             injections=[(rise, polarity), (later, second_polarity)])
        try:
            run(folder, deck, f"inject_s{polarity}_{attempt}")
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
        rec = raw["v(rec_p)"] - raw["v(rec_n)"]
        times, senses = loopmeas.injections(time, raw["v(inj_p)"] - raw["v(inj_n)"],
                                            raw["v(sel_p)"] - raw["v(sel_n)"])
        if times.size != 2 or senses[0] != direction or senses[1] != second_direction:
            raise LoopError(f"two injections of directions {direction}, {second_direction} "
                            f"expected, got {senses.tolist()}")
        offsets = loopmeas.edge_offsets(time, rec, times, senses)
        delay = pool[0] - rise - offsets[0]
        if abs(offsets[0]) <= INJECT_AIM:
            clocks, _ = loopmeas.crossings(time, raw["v(clk_p)"] - raw["v(clk_n)"], 0.0, +1)
            clock = loopmeas.nearest_edge(clocks, np.ones(clocks.size), times[1:], 1)[0] - times[1]
            return {"offset": offsets[1], "clock": clock, "lead": -loopmeas.phase_after(time, rec, times[0], half),
                    "delay": delay, "first": times[0], "second": times[1], "half_periods": halves,
                    "polarity": second_polarity}
        rise += offsets[0]
    raise LoopError(f"the injection missed the ring's edge by {offsets[0] * 1e12:.1f} ps "
                    f"after {INJECT_TRIES} runs")


def write_preset_file(folder, fcw, presets, acquire=ACQUIRE_DECISIONS):
    def fixed(value, bits):
        return int(round(value * (1 << bits)))

    entries = [
        ("fcw", fixed(fcw, 16)),
        ("band", presets["band"]),
        ("fine", fixed(presets["fine"], 6)),
        ("g", fixed(presets["g"], 8)),
        ("k", fixed(presets["k"], 6)),
        ("w", fixed(presets["w"], 6) & 0x3FFF),
        ("window", LOCK_WINDOW),
        ("loop_gain", (acquire << REGISTER_MAP["LOOP_GAIN_DECISIONS_LSB"])
                      | (TRACK_SHIFT << REGISTER_MAP["LOOP_GAIN_TRACK_SHIFT_LSB"])
                      | (ACQUIRE_SHIFT << REGISTER_MAP["LOOP_GAIN_ACQUIRE_SHIFT_LSB"])),
        ("control", CONTROL_RUN | CONTROL_PRESET | CONTROL_LMS),
    ]
    if presets["pedestal"] != RESET_PEDESTAL:
        raise LoopError(f"pedestal {presets['pedestal']} differs from the register's reset value")
    with open(os.path.join(folder, "preset.hex"), "w") as handle:
        for name, value in entries:
            handle.write(f"1{REGISTERS[name]:02X}{value & 0xFFFFFFFF:08X}\n")
    return len(entries)


def fast_edges(entries):
    """Fast reference edges that cover reset, the loader's settling and every write. The sequencer
    then takes two slow edges to enable injection, which the first pass checks."""
    return 3 + 4 + 3 * entries


# loop deck

def driver(net, source, quick):
    """Kit inverter from the logic interface supply, fed the inverted code; with --quick (behavioural
    blocks only) a resistor fed the true code."""
    if quick:
        return f"rdrv_{net} {source} {net} 100"
    return f"xdrv_{net} {net} {source} vdd_io 0 sg13g2_inv_1"


def reference(fast, slow_start, slow_edges, step=0.0):
    """PWL reference: fast edges for the register writes, then the 100 MHz reference, whose edges
    from STEP_EDGE on come later by step."""
    points = [(0.0, 0.0)]
    rises = [FAST_START + i * TFAST for i in range(fast)]
    rises += [slow_start + i * TREF + (step if i >= STEP_EDGE else 0.0) for i in range(slow_edges)]
    widths = [TFAST / 2] * fast + [TREF / 2] * slow_edges
    for rise, width in zip(rises, widths):
        points += [(rise, 0.0), (rise + EDGE, 1.0), (rise + width, 1.0), (rise + width + EDGE, 0.0)]
    text = " ".join(f"{t * 1e9:.6f}n {'{vdd}' if level else '0'}" for t, level in points)
    return f"vref ref_src 0 PWL({text})"


def logic_lines(band, quick):
    low, high = ("0", "{vdd}") if quick else ("{vdd}", "0")
    lines = ["* logic, its outputs inverted into kit inverters",
             f"vrst rst_src 0 PWL(0 {low} {RESET_NS:.3f}n {low} {RESET_NS + 0.03:.3f}n {high})",
             driver("rst_n", "rst_src", quick),
             "xclkinv clk ref vdd_io 0 sg13g2_inv_1",
             "ain [%v(tdc_q) %v(div_out) %v(rst_n) %v(clk)] [d_q d_div d_rst d_clk] in_bridge",
             ".model in_bridge adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p",
             f'.model logic_model d_cosim simulation="{os.path.join(COSIM, "jorim_cosim.so")}" '
             'delay=150p irreversible=1',
             # ngspice crashes when two d_cosim instances share an irreversible value
             f'.model beh_divider_count d_cosim simulation="{os.path.join(COSIM, "divider_count.so")}" '
             'delay=50p irreversible=2']
    outputs = (["o_lock", "o_early", "o_a1", "o_a0", "o_trim"] + [f"o_p{i}" for i in (3, 2, 1, 0)]
               + ["o_en", "o_s"] + [f"o_t{i}" for i in (3, 2, 1, 0)]
               + [f"o_f{i}" for i in range(6, -1, -1)] + [f"o_fine{i}" for i in range(9, -1, -1)])
    lines.append(f"alogic [d_q d_div d_rst d_clk] [{' '.join(outputs)}] logic_model")
    lines.append(".model code_dac dac_bridge out_low={vdd} out_high=0 out_undef={vdd} t_rise=20p t_fall=20p")
    lines.append(".model probe_dac dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=20p t_fall=20p")
    lines.append(".model tap_and d_and rise_delay=10p fall_delay=10p")

    # tap decoder
    for tap in range(12):
        bits = [f"{'' if (tap >> b) & 1 else '~'}o_t{b}" for b in (3, 2, 1, 0)]
        lines.append(f"adec{tap} [{' '.join(bits)}] d_k{tap} tap_and")

    # bridges and kit buffers
    pairs = ([(f"o_fine{i}", f"fine{i}") for i in range(10)] + [(f"o_f{i}", f"f{i}") for i in range(7)]
             + [(f"d_k{i}", f"k{i}") for i in range(12)] + [(f"o_p{i}", f"p{i}") for i in range(4)]
             + [("o_s", "s"), ("o_en", "inj_en"), ("o_trim", "trim")])
    for digital, net in pairs:
        lines.append(f"adac_{net} [{digital}] [{net}_src] {'probe_dac' if quick else 'code_dac'}")
        lines.append(driver(net, f"{net}_src", quick))
    for i in range(6):
        level = high if (band >> i) & 1 else low
        lines.append(f"vband{i} band{i}_src 0 {level}")
        lines.append(driver(f"band{i}", f"band{i}_src", quick))

    # observation only
    for digital in ("o_a1", "o_a0"):
        lines.append(f"adac_{digital} [{digital}] [m_{digital}] probe_dac")
        lines.append(f"rm_{digital} m_{digital} 0 100k")
    lines.append("bm_a m_a 0 v = 2*u(v(m_o_a1)-0.5*{vdd}) + u(v(m_o_a0)-0.5*{vdd})")
    lines.append("bm_fine m_fine 0 v = " + " + ".join(f"{1 << i}*u(v(fine{i})-0.5*{{vdd}})" for i in range(10)))
    lines.append("bm_p m_p 0 v = " + " + ".join(f"{1 << i}*u(v(p{i})-0.5*{{vdd}})" for i in range(4)))
    return lines


def block_lines(header, files, ports, title):
    lines = [title] + header + [f".include {STDCELLS}"] + [f".include {f}" for f in files]
    lines += [
        "* supplies: analog vcc and vdd apart from the logic interface",
        "vvcc vcc_a 0 {vcc}",
        "vvdd_a vdd_a 0 {vdd}",
        "vvdd_io vdd_io 0 {vdd}",
    ]
    lines += ["* blocks"] + instance_lines(ports) + ["cload clk_out 0 100f"]
    lines += ["* wire loads between blocks, from the planned floorplan"]
    lines += [f"cw_{net} {net} 0 {cap}f" for net, cap in WIRES]
    return lines


def control_lines(saved, step, stop, raw="loop.raw", operating_point=False):
    # rshunt gives every node 100 Mohm to ground, without which the operating point of the
    # whole deck does not converge (gmin and source stepping both fail; 1 Gohm was not enough
    # at fast). It moves the ring by about 0.03 %, which the free runs of the fit take in.
    return [
        OPTIONS_LINE,
        f".save {' '.join(saved)}",
        ".control",
        "set filetype=binary",
        # The event nodes keep no history, since the bench reads analog vectors and the logic's
        # own lines only. The same behavioural deck then ran 6 % faster with equal waveforms.
        "esave none",
        *(["listing e"] if operating_point else []),
        f"tran {step * 0.2 * 1e12:.3f}p {stop * 1e9:.3f}n 0 {step * 1e12:.3f}p",
        "rusage totiter traniter tranpoints trantime",
        f"write {raw} " + " ".join(saved),
        ".endc",
        ".end",
    ]


def loop_deck(title, header, files, ports, fcw, presets, fast, slow_start, stop, behavioural, quick,
              phase_step):
    step = 1 / (fcw / TREF) / 50
    lines = block_lines(header, files, ports, title)
    lines += ["* reference through a kit buffer",
              reference(fast, slow_start, int((stop - slow_start) / TREF) + 2, phase_step),
              "xrefbuf ref ref_src vdd_io 0 sg13g2_buf_4"]
    lines += logic_lines(presets["band"], quick)
    if not behavioural:
        lines.append("ikick 0 rec_p PULSE(0 0.3m 0.2n 20p 20p 50p 1)")
    return "\n".join(lines + control_lines(SAVED, step, stop)) + "\n"


def free_run_deck(title, header, files, ports, fcw, band, fine, stop, operating_point=False,
                  injections=()):
    """The loop deck with the logic held: static codes through kit inverters and no injection, so
    the ring runs free with every real load on it. Each entry (time, s) of injections enables the
    pulser and makes the reference rise at that time and fall half a reference period later, with
    the DTC at tap 0; s takes each entry's value at the falling edge before it, as the logic does."""
    step = 1 / (fcw / TREF) / 50
    lines = block_lines(header, files, ports, title)
    codes = {f"band{i}": (band >> i) & 1 for i in range(6)}
    codes |= {f"fine{i}": (int(fine) >> i) & 1 for i in range(10)}
    codes |= {f"k{i}": int(i == 0) for i in range(12)}
    codes |= {f"f{i}": 0 for i in range(7)}
    codes |= {f"p{i}": (int(round(fcw)) - 16 >> i) & 1 for i in range(4)}
    codes |= {"inj_en": int(bool(injections)), "trim": 0}
    if not injections:
        codes["s"] = 0
    lines.append("* held codes, inverted into kit inverters")
    for net, bit in codes.items():
        lines.append(f"vsrc_{net} {net}_src 0 {'0' if bit else '{vdd}'}")
        lines.append(driver(net, f"{net}_src", False))
    if injections:
        def level(bit):
            return "0" if bit else "{vdd}"

        ref = ["0 0"]
        polarity = [f"0 {level(injections[0][1])}"]
        for index, (rise, _) in enumerate(injections):
            fall = rise + TREF / 2
            ref += [f"{rise * 1e9:.6f}n 0", f"{(rise + EDGE) * 1e9:.6f}n {{vdd}}",
                    f"{fall * 1e9:.6f}n {{vdd}}", f"{(fall + EDGE) * 1e9:.6f}n 0"]
            if index + 1 < len(injections):
                before, after = injections[index][1], injections[index + 1][1]
                polarity += [f"{fall * 1e9:.6f}n {level(before)}", f"{(fall + EDGE) * 1e9:.6f}n {level(after)}"]
        lines += [f"vref ref_src 0 PWL({' '.join(ref)})", f"vsrc_s s_src 0 PWL({' '.join(polarity)})",
                  driver("s", "s_src", False)]
        saved = ["v(rec_p)", "v(rec_n)", "v(inj_p)", "v(inj_n)", "v(sel_p)", "v(sel_n)",
                 "v(clk_p)", "v(clk_n)"]
    else:
        lines.append("vref ref_src 0 0")
        saved = ["v(rec_p)", "v(rec_n)"]
    lines += ["xrefbuf ref ref_src vdd_io 0 sg13g2_buf_4",
              "ikick 0 rec_p PULSE(0 0.3m 0.2n 20p 20p 50p 1)"]
    return "\n".join(lines + control_lines(saved, step, stop, "free.raw", operating_point)) + "\n"


# measurement

def waveforms(path, vdd):
    raw = loopmeas.read_raw(path)
    for name in SAVED:
        if name not in raw:
            raise LoopError(f"{path}: no vector {name}")
    wave = {
        "time": raw["time"],
        "rec": raw["v(rec_p)"] - raw["v(rec_n)"],
        "inj": raw["v(inj_p)"] - raw["v(inj_n)"],
        "sel": raw["v(sel_p)"] - raw["v(sel_n)"],
        "clk": raw["v(clk_p)"] - raw["v(clk_n)"],
        "tap": raw["v(tap_p)"] - raw["v(tap_n)"],
    }
    for name in ("ref", "div_out", "s", "inj_en", "m_fine", "m_a", "m_p"):
        wave[name] = raw[f"v({name})"]
    wave["ivcc"], wave["ivdd"] = raw["i(vvcc)"], raw["i(vvdd_a)"]
    wave["vdd"] = vdd
    return wave


def measure(wave, fcw, vcc, vdd, slow_start, acquire):
    time = wave["time"]
    period = TREF / fcw
    inj_times, inj_dirs = loopmeas.injections(time, wave["inj"], wave["sel"])
    if inj_times.size < 10:
        raise LoopError(f"only {inj_times.size} injections")

    # per cycle k, from injection k to k + 1; codes sampled at the injection
    counts = loopmeas.half_period_counts(time, wave["rec"], inj_times, period)
    a = np.round(loopmeas.sample(time, wave["m_a"], inj_times[:-1])).astype(int)
    s = (loopmeas.sample(time, wave["s"], inj_times) > 0.5 * vdd).astype(int)
    fine = np.round(loopmeas.sample(time, wave["m_fine"], inj_times[:-1])).astype(int)
    expected = loopmeas.expected_half_periods(fcw, a)
    locked = loopmeas.locked_run(counts, expected, fine)
    first = len(counts) - locked

    result = {"injections": int(inj_times.size), "locked_cycles": locked,
              "fine_final": int(fine[-1])}
    offsets = loopmeas.edge_offsets(time, wave["rec"], inj_times, inj_dirs)
    stepped = np.nonzero(inj_times > slow_start + STEP_EDGE * TREF)[0]
    if stepped.size == 0:
        raise LoopError("no injection after the reference's phase step")
    result["start_error_ps"] = 1e12 * abs(offsets[stepped[0]])

    # The edge offset counts only settled cycles: locked, past the acquisition gear and past the
    # stepped reference edge, whose error is the step itself.
    settled = max(first, acquire + 1, stepped[0] + 1)
    result["settled_cycles"] = max(0, len(counts) - settled)
    if locked >= 2:
        window = slice(first, len(counts))
        result["s_toggles"] = loopmeas.toggles(s[first:len(counts)])
        leads, margins = loopmeas.window_margins(time, wave["sel"], wave["rec"], inj_times[window], period)
        result["window_lead_ps"] = 1e12 * float(leads.min())
        result["window_margin_ps"] = 1e12 * float(margins.min())
    if result["settled_cycles"] >= 2:
        window = slice(settled, len(counts))
        worst, polarity = loopmeas.largest_offset(offsets[window], inj_dirs[window])
        result["edge_offset_ps"] = 1e12 * worst
        result["edge_offset_polarity"] = polarity
    if locked >= 2:
        result["power_mw"] = 1e3 * loopmeas.average_power(
            time, [(wave["ivcc"], vcc), (wave["ivdd"], vdd)], inj_times[first], inj_times[-1])
    polarity = np.sign(inj_dirs) == np.where(s == 0, 1, -1)
    result["polarity_ok"] = int(np.all(polarity))

    # divider cycles, each against the modulus set at its start
    div_counts, rises = loopmeas.divider_counts(time, wave["tap"], wave["div_out"], 0.5 * vdd)
    moduli = 16 + np.round(loopmeas.sample(time, wave["m_p"], rises[:-1] - 20e-12)).astype(int)
    settled = rises[:-1] > inj_times[0]
    if not np.any(settled):
        raise LoopError("no divider cycle after the first injection")
    result["divider_counts"] = sorted(set(int(c) for c in div_counts[settled]))
    result["divider_cycles"] = [int(c) for c in div_counts[settled]]
    result["divider_ok"] = int(np.all(div_counts[settled] == moduli[settled]))
    return result, offsets, counts, expected, fine, s, inj_times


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


def relay(command, folder, name, rename):
    """Run one part of the model bench and print its figures under this bench's names."""
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=handle, text=True)
    for line in result.stdout.splitlines():
        match = re.match(r"^([A-Za-z_][\w.]*) = (\S+)$", line.strip())
        if match:
            print(f"{rename(match.group(1))} = {match.group(2)}")
    if result.returncode != 0:
        tail = open(log).read().strip().splitlines()[-5:]
        raise LoopError(f"{name} failed: {' | '.join(tail)}")


def model_bench(folder, corner):
    """The noise budget at slow, block fits at the corner, and the model's rows from them."""
    if corner in JITTER_CORNERS:
        relay([sys.executable, "noise/budget.py", "--corner", corner, "--run", os.path.join(folder, "noise")],
              folder, "noise", lambda name: name.removeprefix("model.").replace(".", "_"))
    params = os.path.join(folder, "model_params.txt")
    relay([sys.executable, "model/fit.py", "--corner", corner, "--run", os.path.join(folder, "fit"),
           "--out", params, "--jobs", str(FIT_JOBS), "--temperature"], folder, "fit",
          lambda name: name.replace(".", "_"))
    relay([sys.executable, "model/run.py", "--params", params, "--run", os.path.join(folder, "model"),
           "--build", os.path.join(folder, "obj")], folder, "model",
          lambda name: name.removeprefix("model.").replace(".", "_"))
    print(f"cpu_model_bench_min = {children_cpu() / 60:.2f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", choices=("loop", "model"), default="loop",
                        help="model: block fits and the model's rows only")
    parser.add_argument("--behavioural", action="store_true")
    parser.add_argument("--fcw", type=float, default=24.515625)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--cycles", type=int, default=LOOP_CYCLES,
                        help="reference cycles simulated from the first injection on")
    parser.add_argument("--acquire", type=int, default=ACQUIRE_DECISIONS,
                        help="decisions in the fine loop's acquisition gear")
    parser.add_argument("--phase-step", type=float, default=PHASE_STEP,
                        help="reference phase step after injection starts, share of an output period")
    parser.add_argument("--run", default=None)
    parser.add_argument("--quick", action="store_true",
                        help="behavioural only: resistors in place of the kit inverters on the codes")
    args = parser.parse_args()

    if args.corner:
        os.environ["CORNER"] = args.corner
        os.environ.setdefault("SIGNOFF_CORNER", args.corner)
    folder = os.path.abspath(args.run or os.environ.get("SIGNOFF_DIR") or ".")
    os.makedirs(folder, exist_ok=True)
    prefix = "beh_" if args.behavioural else ""
    if args.bench == "model":
        corner = os.environ.get("SIGNOFF_CORNER") or os.environ.get("CORNER", "tt")
        try:
            model_bench(folder, corner)
        except (LoopError, OSError) as error:
            print(f"loop: {error}", file=sys.stderr)
            return 1
        return 0
    if args.quick and not args.behavioural:
        print("loop: --quick is for behavioural blocks only", file=sys.stderr)
        return 2

    try:
        for library in ("jorim_cosim.so", "divider_count.so"):
            if not os.path.isfile(os.path.join(COSIM, library)):
                raise LoopError(f"missing {os.path.join(COSIM, library)}; run make cosim")
        spiceinit(folder)
        header, files = sources(args.behavioural)
        params = figures("\n".join(line.replace(".param", "", 1) for line in header
                                   if line.startswith(".param")))
        vdd = float(os.environ.get("SIGNOFF_VDD", params.get("vdd", 1.2)))
        vcc = float(os.environ.get("SIGNOFF_VCC", params.get("vcc", 2.5)))
        ports = subckt_ports(files)

        # The step must leave at least START_ERROR_MIN at the stepped edge and stay under half an
        # output period, where the sub-sampling decision would take the wrong sign.
        period = TREF / args.fcw
        phase_step = args.phase_step * period
        if not START_ERROR_MIN < phase_step < 0.5 * period:
            raise LoopError(f"phase step {phase_step * 1e12:.1f} ps outside {START_ERROR_MIN * 1e12:.0f} ps "
                            f"to half a period ({0.5e12 * period:.1f} ps)")

        if args.behavioural:
            presets = behavioural_presets(args.fcw)
        else:
            presets = transistor_presets(args.fcw, folder, header, files, ports)
        title = f"* JORIM loop, FCW {args.fcw}, {'behavioural blocks' if args.behavioural else 'transistors'}"
        entries = write_preset_file(folder, args.fcw, presets, args.acquire)
        fast = fast_edges(entries)
        slow_start = FAST_START + fast * TFAST + 2e-9
        for name in ("band", "fine", "g", "k", "pedestal"):
            print(f"{prefix}preset_{name} = {presets[name]:.6g}")
        if "sampling" in presets:
            print(f"{prefix}sampling_offset_ps = {presets['sampling'] * 1e12:.2f}")
        cpu_fit = children_cpu()
        stop = slow_start + (INJECTION_EDGE + args.cycles) * TREF
        deck = loop_deck(title, header, files, ports, args.fcw, presets, fast, slow_start, stop,
                         args.behavioural, args.quick, phase_step)
        log_text = run_ngspice(folder, deck, "loop")
        check_logic(logic_cycles(log_text), presets["band"])
        wave = waveforms(os.path.join(folder, "loop.raw"), vdd)
        result, offsets, counts, expected, fine, s, inj_times = measure(wave, args.fcw, vcc, vdd, slow_start,
                                                                           args.acquire)
        if inj_times[0] < slow_start:
            raise LoopError("injection started during the fast register writes")

        # A swapped decision sign still holds the count for a few hundred cycles while the
        # fine code creeps, so the share of early decisions and the logic's own lock are shown
        rows = logic_cycles(log_text)
        tail = rows[-result["locked_cycles"]:] if result["locked_cycles"] else []
        if tail:
            result["early_share"] = sum(int(row[9]) for row in tail) / len(tail)
        result["logic_lock"] = int(rows[-1][11])
        if result["locked_cycles"] >= 2:
            result["start_code_error_lsb"] = presets["fine"] - float(np.mean(fine[-result["locked_cycles"]:]))
        np.savetxt(os.path.join(folder, "cycles.txt"),
                   np.column_stack([counts, expected, fine, s[:-1], 1e12 * offsets[:-1]]),
                   fmt="%d %d %d %d %.3f", header="count expected fine s offset_ps")
    except (LoopError, loopmeas.MeasureError, opcheck.OpCheckError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    cpu_all = children_cpu()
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
    print(f"{prefix}divider_ok = {result['divider_ok']}")
    print(f"{prefix}polarity_ok = {result['polarity_ok']}")
    print(f"{prefix}fine_final = {result['fine_final']}")
    print(f"{prefix}logic_lock = {result['logic_lock']}")
    for name in ("early_share", "start_code_error_lsb"):
        if name in result:
            print(f"{prefix}{name} = {result[name]:.3f}")
    print(f"{prefix}cpu_fit_min = {cpu_fit / 60:.2f}")
    print(f"{prefix}cpu_loop_min = {(cpu_all - cpu_fit) / 60:.2f}")
    corner = os.environ.get("SIGNOFF_CORNER") or os.environ.get("CORNER", "tt")
    with open(os.path.join(folder, "figures.txt"), "w") as handle:
        handle.write(f"{corner}, FCW {args.fcw}, {'behavioural' if args.behavioural else 'transistors (schematic)'}, "
                     f"{args.cycles} cycles, locked {result['locked_cycles']}\n")

    # checks that end the bench, after every figure is printed
    failed = False
    if missing:
        print(f"loop: not measured: {' '.join(missing)}", file=sys.stderr)
        failed = True
    if result.get("start_error_ps", 0.0) < START_ERROR_MIN * 1e12:
        print(f"loop: phase error at the stepped edge only {result.get('start_error_ps', 0.0):.1f} ps",
              file=sys.stderr)
        failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
