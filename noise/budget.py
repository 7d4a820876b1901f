#!/usr/bin/env python3
"""Integrated jitter of JORIM at 2.45 GHz, an estimate from simulated sensitivities and device noise."""

import argparse
import glob
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "bench", "common"))
sys.path.insert(0, os.path.join(ROOT, "bench", "loop"))
sys.path.insert(0, HERE)
import loop  # noqa: E402
import loopmeas  # noqa: E402
import phase_noise as pn  # noqa: E402

F_OUT = 2.45e9
F_REF = 100e6
BAND = (30e3, 30e6)

# band and fine code near 2.45 GHz, from the loop bench's free-running fit at each corner
CODES = {"slow": (32, 379), "tt": (14, 384)}
SLOPE_LSB = 64
EXTRA_TAIL = 2e-6
FREE_STOP = 5e-9
FREQUENCY_TOLERANCE = 0.01

# top cell, and its oscillator's instance in the free and kick runs
TOP_CELL = os.path.join(ROOT, "circuits", "jorim.sp")
OSCILLATOR = "xosc"

# ring stages in ring order, with the nets of their outputs
STAGES = ["mux", "s1", "s2", "s3", "rec"]
KICKED = "s2"
TAILS = [f"tail{i}" for i in range(5)] + [f"hold{i}" for i in range(4)]

# Charge kicks: 0.5 mA for 2 ps (1 fC) into s2_p and out of s2_n, a golden-ratio number of
# periods apart, so that the kicks fill the cycle evenly whatever the ring's exact period.
# 2 fC moved the edges by up to 6 ps and crossed the output twice when it landed on a crossing.
KICKS = 24
KICK_CURRENT = 0.5e-3
KICK_EDGE = 1e-12
KICK_FLAT = 1e-12
KICK_CHARGE = KICK_CURRENT * (KICK_FLAT + KICK_EDGE)
KICK_SPACING = (1 + math.sqrt(5)) / 2
KICK_START = 1.8e-9
KICK_SETTLE = 0.5
FIT_LEAD = 2.5

# bias points of the noise runs through one cycle
INSTANTS = 10
NOISE_DROPPED = ("divider", "outbuf")
NOISE_SWEEP = "dec 4 1k 30g 1"
HARMONICS = 12

# reference: 100 MHz crystal with a -150 dBc/Hz floor and a 30 dB a decade rise under 10 kHz
CRYSTAL_FLOOR = -150.0
CRYSTAL_CORNER = 10e3

# DTC path: the tap for about half an output period plus the pedestal, and the simple
# per-transition estimate's node capacitance and characteristic voltage
DTC_TAP = 3
DTC_NODE_C = 5e-15
DTC_V_CHAR = 0.3
DTC_FIXED_TRANSITIONS = 6

# fine loop run
LOOP_CYCLES = 1 << 16
LOOP_POINTS = 8
LOOP_FRACTIONS = 8
LOOP_SEED = 7


class BudgetError(Exception):
    pass


# decks

def node(stage, side):
    return f"{stage}_{side}" if stage == "rec" else f"xring.{stage}_{side}"


def held_codes(band, fine):
    codes = {f"band{i}": (band >> i) & 1 for i in range(6)}
    codes |= {f"fine{i}": (fine >> i) & 1 for i in range(10)}
    codes |= {f"p{i}": (int(round(F_OUT / F_REF)) - 16 >> i) & 1 for i in range(4)}
    lines = ["* held codes"]
    for net, bit in codes.items():
        lines.append(f"vsrc_{net} {net}_src 0 {'{vdd}' if bit else '0'}")
        lines.append(loop.driver(net, f"{net}_src"))
    # the DTC's and the pulser's idle outputs, low as in a free run
    lines += [f"xdrv_{net} {net} vdd_io vdd_io 0 sg13g2_inv_1" for net in ("inj", "sel", "tdc_clk")]
    return lines


def oscillator_lines(title, header, files, band, fine):
    """The top cell's oscillator (ring, tail DAC, every block that loads the ring and their wires)
    into the loop deck's 100 fF output load, codes held through the logic's output stage. The DTC
    and pulser are left out: with the reference held they are static and reach the ring only
    through the converters, whose inputs are held low here as in a free run."""
    lines = [title] + header + [f".include {loop.STDCELLS}", f".include {loop.CODE_DRIVER}"]
    lines += [f".include {f}" for f in files]
    lines += [f".include {TOP_CELL}",
              "vvcc vcc_a 0 {vcc}",
              "vvdd_a vdd_a 0 {vdd}",
              "vvdd_io vdd_io 0 {vdd}",
              f"{OSCILLATOR} inj sel tdc_clk " + " ".join(f"band{i}" for i in range(6)),
              "+ " + " ".join(f"fine{i}" for i in range(10)),
              f"+ p0 p1 p2 p3 tdc_q div_out clk_out vcc_a vdd_a 0 jorim_oscillator",
              "cload clk_out 0 100f"]
    return lines + held_codes(band, fine)


def inside(name):
    """A net of the oscillator as the top level of a free or kick run names it."""
    return f"{OSCILLATOR}.{name}"


def as_held(raw):
    """Vectors of a free or kick run under the names of the held-node decks, which have no top cell."""
    return {re.sub(rf"^(v\(|i\()?{OSCILLATOR}\.", r"\1", key): values for key, values in raw.items()}


# The oscillator side of the loop deck, as jorim_oscillator in circuits/jorim.sp holds it, block by
# block so that the noise runs can leave blocks out. Tail and hold ports are shared by name.
OSCILLATOR_BLOCKS = [
    ("ring", "xring", {
        "inj_p": "inj_p", "inj_n": "inj_n", "sel_p": "sel_p", "sel_n": "sel_n",
        "rec_p": "rec_p", "rec_n": "rec_n", "tap_p": "tap_p", "tap_n": "tap_n",
        "vcc": "vcc_a", "vss": "0"}),
    ("tail_dac", "xdac", {"vcc": "vcc_a", "vdd": "vdd_a", "vss": "0"}),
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
# estimated wires of jorim_oscillator, in fF
OSCILLATOR_WIRES = ([(f"{net}_{side}", 4) for net in ("inj", "sel", "clk") for side in "pn"]
                    + [("rec_p", 3), ("rec_n", 3), ("tap_p", 12), ("tap_n", 12)]
                    + [("inj", 4), ("tdc_clk", 6), ("sel", 3), ("tdc_q", 10), ("div_out", 10)]
                    + [(f"tail{i}", 5) for i in range(5)] + [(f"hold{i}", 5) for i in range(4)]
                    + [(f"band{i}", 6) for i in range(6)] + [(f"fine{i}", 6) for i in range(10)]
                    + [(f"p{i}", 6) for i in range(4)])
SHARED_PORT = re.compile(r"^(tail|hold|band|fine|p)\d+$")


def instance_lines(ports, blocks=OSCILLATOR_BLOCKS):
    lines = []
    for block, instance, nets in blocks:
        if block not in ports:
            raise BudgetError(f"no subcircuit {block} in the block files")
        connected = []
        for port in ports[block]:
            if port in nets:
                connected.append(nets[port])
            elif SHARED_PORT.match(port):
                connected.append(port)
            else:
                raise BudgetError(f"{block}: no net for port {port}")
        lines.append(f"{instance} {' '.join(connected)} {block}")
    return lines


def ring_lines(title, header, files, ports, band, fine, dropped=()):
    """The oscillator's blocks without the dropped ones, codes held through the logic's output
    stage, for the held-node runs, which leave out the divider and outbuf and so cannot take the
    top cell's oscillator."""
    blocks = [entry for entry in OSCILLATOR_BLOCKS if entry[0] not in dropped]
    lines = [title] + header + [f".include {loop.STDCELLS}", f".include {loop.CODE_DRIVER}"]
    lines += [f".include {f}" for f in files]
    lines += ["vvcc vcc_a 0 {vcc}", "vvdd_a vdd_a 0 {vdd}", "vvdd_io vdd_io 0 {vdd}"]
    lines += instance_lines(ports, blocks) + ["cload clk_out 0 100f"]
    used = set(" ".join(lines).split())
    lines += [f"cw_{net} {net} 0 {cap}f" for net, cap in OSCILLATOR_WIRES if net in used]
    return lines + held_codes(band, fine)


def ring_nodes():
    return [node(stage, side) for stage in STAGES for side in "pn"]


def transient_control(saved, period, stop, steps, raw):
    step = period / steps
    return [
        ".options method=trap rshunt=1e8",
        f".save {' '.join(saved)}",
        ".control",
        "set filetype=binary",
        f"tran {step * 0.2 * 1e12:.4f}p {stop * 1e9:.4f}n 0 {step * 1e12:.4f}p",
        "rusage totiter traniter tranpoints trantime",
        f"write {raw} " + " ".join(saved),
        ".endc",
        ".end",
    ]


def free_run(folder, context, fine, name, save_all=False, extra_tail=0.0):
    """Free run of the ring deck: its period and waveforms (every node with save_all, for the
    noise runs' starting points). extra_tail sinks that much more current from each delay
    stage's amplifier tail, for the ring's sensitivity to the tail currents."""
    header, files, _, band = context
    lines = oscillator_lines(f"* JORIM ring deck held at band {band}, fine {fine}", header, files, band, fine)
    lines.append(f"ikick 0 {inside('rec_p')} PULSE(0 0.3m 0.2n 20p 20p 50p 1)")
    if extra_tail:
        lines += [f"iextra{k} {inside(f'tail{k}')} 0 dc {extra_tail:g}" for k in range(4)]
    saved = [f"v({inside(n)})" for n in ring_nodes() + TAILS]
    control = transient_control(saved, 1 / F_OUT, FREE_STOP, 50, f"{name}.raw")
    if save_all:
        control = [line for line in control if not line.startswith(".save")]
        control = [f"write {name}.raw" if line.startswith("write ") else line for line in control]
    loop.run_ngspice(folder, "\n".join(lines + control) + "\n", name)
    raw = as_held(loopmeas.read_raw(os.path.join(folder, f"{name}.raw")))
    rec = vector(raw, "rec_p") - vector(raw, "rec_n")
    period = loopmeas.free_period(raw["time"], rec, (FREE_STOP / 2, FREE_STOP))
    return period, raw


def vector(raw, name):
    for key in (f"v({name})", name):
        if key in raw:
            return raw[key]
    raise BudgetError(f"no vector of {name} in the free run")


def kick_times(period):
    return KICK_START + np.arange(KICKS) * KICK_SPACING * period


def isf_run(folder, context, fine, period):
    header, files, _, band = context
    lines = oscillator_lines(f"* JORIM ring deck, {KICKS} charge kicks into {KICKED}", header, files, band, fine)
    lines.append(f"ikick 0 {inside('rec_p')} PULSE(0 0.3m 0.2n 20p 20p 50p 1)")
    points = ["0 0"]
    for start in kick_times(period):
        for offset, level in ((0, 0), (KICK_EDGE, 1), (KICK_EDGE + KICK_FLAT, 1), (2 * KICK_EDGE + KICK_FLAT, 0)):
            points.append(f"{(start + offset) * 1e9:.6f}n {level * KICK_CURRENT:g}")
    # the source takes charge out of s2_n and puts it into s2_p
    lines.append(f"ikicks {inside(node(KICKED, 'n'))} {inside(node(KICKED, 'p'))} PWL({' '.join(points)})")
    stop = kick_times(period)[-1] + 2.5 * period
    saved = [f"v({inside(n)})" for n in ring_nodes()]
    lines += transient_control(saved, period, stop, 200, "isf.raw")
    loop.run_ngspice(folder, "\n".join(lines) + "\n", "isf")
    return as_held(loopmeas.read_raw(os.path.join(folder, "isf.raw")))


def held_noise_run(folder, context, fine, values, label, analysis):
    """.noise of the ring deck with every ring output held at its voltage at one instant.

    The differential current that s2's holding sources take, half of i_p - i_n, is the
    short-circuit noise current that the ISF's differential kicks stand for, and ngspice reports
    every device's share. The divider and outbuf are left out: they reach the held nodes only
    through the tap followers, and they slow every operating point."""
    header, files, ports, band = context
    lines = ring_lines(f"* JORIM ring deck held at one instant of its cycle ({label})", header, files, ports,
                       band, fine, NOISE_DROPPED)
    instances = {line.split()[0] for line in lines if line.lower().startswith("x")}
    nets = set(" ".join(lines).split())
    present = [name for name in values if name.split(".")[0] in instances or name in nets]
    thermal = [name for name in present if "." in name and name.rsplit(".", 1)[-1] in ("t", "dt")]
    for name in ring_nodes():
        ac = " ac 1" if name == "rec_p" else ""
        lines.append(f"vh_{name.replace('.', '_')} {name} 0 dc {values[name]:.6f}{ac}")
    # The self-heating nodes are held too, at their values in the free run. Their time constants
    # are far longer than a cycle, and left free the operating point diverged through the HBT
    # self-heating model (NaN temperature) at some instants. Every other node starts from its
    # value at the instant, without which the mux's rec pair stopped the operating point.
    for name in thermal:
        lines.append(f"vh_{name.replace('.', '_')} {name} 0 dc {values[name]:.6f}")
    held = set(ring_nodes()) | set(thermal)
    starts = [f"v({name})={values[name]:.6f}" for name in present if name not in held]
    for index in range(0, len(starts), 6):
        lines.append((".nodeset " if index == 0 else "+ ") + " ".join(starts[index:index + 6]))
    p, n = (f"vh_{node(KICKED, side).replace('.', '_')}" for side in "pn")
    lines.append(f"hsense sense 0 poly(2) {p} {n} 0 0.5 -0.5")
    lines.append("vnin nin 0 dc 0 ac 1")
    out = f"noise_{label}.raw"
    lines += [".options rshunt=1e8", ".control", "set filetype=binary",
              f"noise {analysis} {NOISE_SWEEP}", "setplot previous", f"write {out}", ".endc", ".end"]
    text = loop.run_ngspice(folder, "\n".join(lines) + "\n", f"held_{label}")
    if "Using SPARSE" not in text:
        raise BudgetError("the noise run did not use the Sparse solver, and KLU breaks .noise")
    return os.path.join(folder, out)


def held_noise_runs(folder, context, fine, instants, tdc_point):
    paths = {index: held_noise_run(folder, context, fine, values, str(index), "v(sense) vnin")
             for index, values in enumerate(instants)}
    paths["tdc"] = held_noise_run(folder, context, fine, tdc_point, "tdc", "v(xtdc.lp, xtdc.ln) vh_rec_p")
    return paths


def dac_deck(context, fine, tail_voltages, vdd):
    """.noise of the tail DAC alone, its outputs held at the ring's mean tail voltages.

    The senses are the amplifier-tail and hold currents summed over the four delay stages, and
    their difference, which the fine code steers; its DC value at two codes gives the current of
    one fine LSB."""
    header, files, ports, band = context
    lines = [f"* JORIM tail DAC at band {band}, fine {fine}, outputs held"] + header
    lines += [f".include {loop.STDCELLS}", f".include {loop.CODE_DRIVER}"] + [f".include {f}" for f in files]
    lines += ["vvcc vcc_a 0 {vcc}", "vvdd_a vdd_a 0 {vdd}", "vvdd_io vdd_io 0 {vdd}"]
    dac = [line for line in instance_lines(ports) if line.startswith("xdac ")]
    if len(dac) != 1:
        raise BudgetError("no tail DAC instance in the loop deck")
    lines.append(dac[0])
    for net in TAILS:
        lines.append(f"vm_{net} {net} 0 dc {tail_voltages[net]:.6f}")
        lines.append(f"cw_{net} {net} 0 5f")
    codes = {f"band{i}": (band >> i) & 1 for i in range(6)}
    codes |= {f"fine{i}": (fine >> i) & 1 for i in range(10)}
    for net, bit in codes.items():
        lines.append(f"vsrc_{net} {net}_src 0 {'{vdd}' if bit else '0'}")
        lines.append(loop.driver(net, f"{net}_src"))
    steered = [f"vm_tail{i}" for i in range(4)] + [f"vm_hold{i}" for i in range(4)]
    lines.append(f"hdac dsense 0 poly(8) {' '.join(steered)} 0 1 1 1 1 -1 -1 -1 -1")
    lines.append(f"htail tsense 0 poly(4) {' '.join(steered[:4])} 0 1 1 1 1")
    lines.append(f"hhold hsense 0 poly(4) {' '.join(steered[4:])} 0 1 1 1 1")
    lines.append("vnin nin 0 dc 0 ac 1")
    lines += [".options rshunt=1e8", ".control", "set filetype=binary", "op", "print v(dsense)"]
    other = fine + SLOPE_LSB
    for i in range(10):
        if ((fine >> i) & 1) != ((other >> i) & 1):
            level = vdd if (other >> i) & 1 else 0
            lines.append(f"alter vsrc_fine{i} dc = {level}")
    lines += ["op", "print v(dsense)"]
    for i in range(10):
        if ((fine >> i) & 1) != ((other >> i) & 1):
            level = vdd if (fine >> i) & 1 else 0
            lines.append(f"alter vsrc_fine{i} dc = {level}")
    for sense in ("dsense", "tsense", "hsense"):
        lines += [f"noise v({sense}) vnin dec 5 1k 100meg 1", "setplot previous", f"write dac_{sense}.raw"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# measurements

def crossing_table(raw):
    """Crossings of every stage's differential output: times, class labels, s2's rising edges."""
    time_axis = raw["time"]
    times, labels = [], []
    for index, stage in enumerate(STAGES):
        signal = vector(raw, node(stage, 'p')) - vector(raw, node(stage, 'n'))
        at, sense = loopmeas.crossings(time_axis, signal, 0.0, 0)
        times.append(at)
        labels.append(2 * index + (sense > 0))
    kicked = vector(raw, node(KICKED, 'p')) - vector(raw, node(KICKED, 'n'))
    rises, _ = loopmeas.crossings(time_axis, kicked, 0.0, +1)
    return np.concatenate(times), np.concatenate(labels), rises


def isf_from_run(raw, nominal, period):
    """Kick phases and the timing ISF (s/C, positive when a kick delays the later edges), from
    the run whose kicks were spaced by the nominal period, against the measured period."""
    times, labels, rises = crossing_table(raw)
    kicks = kick_times(nominal) + KICK_EDGE + KICK_FLAT / 2
    # the ring's start-up is left out of the fit, whose cubic only follows a slow drift
    late = times > kicks[0] - FIT_LEAD * period
    times, labels = times[late], labels[late]
    steps, residual = pn.phase_steps(times, labels, kicks, period, KICK_SETTLE * period)
    phases = []
    for kick in kicks:
        before = rises[rises < kick]
        if before.size == 0:
            raise BudgetError("a kick came before the first rising edge of the kicked stage")
        phases.append(((kick - before[-1]) / period) % 1.0)
    return np.array(phases), steps / KICK_CHARGE, residual


def instants_from_run(raw, period):
    """Every node's voltage at INSTANTS evenly spread points of the last full cycle of the kicked
    stage and where rec crosses (with both rec nodes at their common level), rec's slope there,
    and the mean tail voltages."""
    time_axis = raw["time"]
    kicked = vector(raw, node(KICKED, 'p')) - vector(raw, node(KICKED, 'n'))
    rises, _ = loopmeas.crossings(time_axis, kicked, 0.0, +1)
    if rises.size < 4:
        raise BudgetError("the free run has too few rising edges")
    start = rises[-3]
    names = [key[2:-1] for key in raw if key.startswith("v(") and key.endswith(")") and "#" not in key]
    instants = []
    for k in range(INSTANTS):
        at = start + k * period / INSTANTS
        instants.append({name: float(np.interp(at, time_axis, vector(raw, name))) for name in names})
    rec = vector(raw, "rec_p") - vector(raw, "rec_n")
    crossings, _ = loopmeas.crossings(time_axis, rec, 0.0, +1)
    crossings = crossings[(crossings > start) & (crossings < time_axis[-2])]
    if crossings.size == 0:
        raise BudgetError("rec does not cross in the last cycles of the free run")
    crossing = crossings[0]
    point = {name: float(np.interp(crossing, time_axis, vector(raw, name))) for name in names}
    middle = 0.5 * (point["rec_p"] + point["rec_n"])
    point["rec_p"] = point["rec_n"] = middle
    index = np.searchsorted(time_axis, crossing)
    slope = abs((rec[index + 1] - rec[index - 1]) / (time_axis[index + 1] - time_axis[index - 1]))
    tails = {net: float(np.mean(vector(raw, net)[time_axis > FREE_STOP / 2])) for net in TAILS}
    return instants, point, slope, tails


def is_dac_device(device):
    return ".xdac." in f".{device}"


def read_held(paths):
    """Device PSDs of the held-node runs: (frequency, devices, array device x instant x f)."""
    frequency, tables = None, []
    for index in range(INSTANTS):
        if index not in paths:
            raise BudgetError(f"no held-node noise run for instant {index}")
        freq, vectors = pn.read_noise_raw(paths[index])
        if frequency is None:
            frequency = freq
        elif freq.shape != frequency.shape or np.any(np.abs(freq / frequency - 1) > 1e-6):
            raise BudgetError(f"{paths[index]}: sweep differs from the other noise runs")
        tables.append(pn.device_psd(vectors))
    devices = sorted(set().union(*[set(table) for table in tables]))
    array = np.zeros((len(devices), INSTANTS, frequency.size))
    for index, table in enumerate(tables):
        for k, device in enumerate(devices):
            if device in table:
                array[k, index] = table[device]
    return frequency, devices, array


def ring_spectra(held, isf_phases, isf_values, offset_frequency):
    """Free-running timing PSD (s^2/Hz) of the ring from the held-node noise runs and the ISF.

    For every device, its noise amplitude at s2's held instants times the ISF gives a baseband
    term (Gamma_dc) and harmonic terms (together Gamma_rms for a white source). The other four
    stages are taken as copies of s2 shifted by their delay, which leaves both terms as they are,
    so the five stages count five times as uncorrelated sources. The tail DAC's baseband share is
    left to the bias term, which keeps its sign through the fine-code slope.
    Returns (PSD, {device: white term})."""
    frequency, devices, spectra = held
    grid, isf = pn.periodic_grid(isf_phases, isf_values)
    matrix = pn.interpolation_matrix(np.arange(INSTANTS) / INSTANTS, grid.size)
    dc, rows = pn.isf_weights(isf, matrix, HARMONICS)
    baseband_mask = np.array([0.0 if is_dac_device(d) else 1.0 for d in devices])
    log_f = np.log(frequency)
    log_psd = np.log(np.maximum(spectra, 1e-300)).reshape(-1, frequency.size)

    def amplitude(at):
        points = np.log(np.atleast_1d(at))
        values = np.array([np.interp(points, log_f, row) for row in log_psd])
        return np.sqrt(np.exp(values)).reshape(len(devices), INSTANTS, -1)

    low = amplitude(offset_frequency)
    baseband = (np.einsum("dif,i->df", low, dc) ** 2 * baseband_mask[:, None]).sum(axis=0)
    high = amplitude(F_OUT * np.arange(1, HARMONICS + 1))
    white_by_device = (2 * np.abs(np.einsum("din,ni->dn", high, rows)) ** 2).sum(axis=1)
    omega = 2 * math.pi * np.asarray(offset_frequency)
    stages = len(STAGES)
    psd = stages * (baseband + white_by_device.sum()) / omega ** 2
    return psd, dict(zip(devices, stages * white_by_device))


def dac_sensitivity(text):
    values = re.findall(r"^v\(dsense\)\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
    if len(values) != 2:
        raise BudgetError(f"the DAC run printed {len(values)} values of v(dsense), not 2")
    low, high = (float(v) for v in values)
    per_lsb = (high - low) / SLOPE_LSB
    if per_lsb == 0:
        raise BudgetError("the DAC's steered current does not move with the fine code")
    return per_lsb


def corner_context(corner):
    """Header lines, block files and header values: signoff's files inside a command bench,
    bench/common/corner.sh and circuits/ by hand."""
    header_file = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header_file or netlist:
        for path in (header_file, netlist):
            if not path or not os.path.isfile(path):
                raise BudgetError(f"signoff file missing: {path}")
        return [f".include {header_file}"], [netlist], header_values(open(header_file).read().splitlines())
    header = loop.corner_header(corner)
    files = sorted(f for f in glob.glob(os.path.join(ROOT, "circuits", "*.sp")) if not f.endswith("jorim.sp"))
    if not files:
        raise BudgetError("no block files in circuits/")
    return header, files, header_values(header)


def header_values(header):
    values = {}
    for line in header:
        match = re.match(r"^\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)", line.strip())
        if match:
            values[match.group(1).lower()] = float(match.group(2))
        match = re.match(r"^\.temp\s+([-+0-9.eE]+)", line.strip())
        if match:
            values["temp"] = float(match.group(1))
    return values


def plot_spectra(path, corner, frequency, curves, total_ps):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(7, 4.5))
    total = np.zeros(frequency.size)
    for name, (axis_frequency, timing) in curves.items():
        level = pn.log_interp(frequency, axis_frequency, timing)
        total += level
        axis.semilogx(axis_frequency, pn.timing_to_dbc(F_OUT, timing), label=name.replace("_", " "))
    axis.semilogx(frequency, pn.timing_to_dbc(F_OUT, total), "k", linewidth=2,
                  label=f"total, {total_ps:.2f} ps rms")
    axis.set_xlim(*BAND)
    axis.set_ylim(-170, -80)
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("L(f) at 2.45 GHz (dBc/Hz)")
    axis.set_title(f"JORIM phase noise by source, {corner}, schematic (estimate)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--run", default=None)
    parser.add_argument("--band", type=int, default=None)
    parser.add_argument("--fine", type=int, default=None)
    parser.add_argument("--plot", default=None, help="phase-noise plot to write, PNG")
    args = parser.parse_args()

    corner = args.corner or os.environ.get("SIGNOFF_CORNER") or "slow"
    folder = os.path.abspath(args.run or os.environ.get("SIGNOFF_DIR") or ".")
    os.makedirs(folder, exist_ok=True)
    started = time.time()
    try:
        if args.band is None or args.fine is None:
            if corner not in CODES:
                raise BudgetError(f"no band and fine code known near 2.45 GHz at {corner}; give --band and --fine")
        band = args.band if args.band is not None else CODES[corner][0]
        fine = args.fine if args.fine is not None else CODES[corner][1]
        header, files, values = corner_context(corner)
        for key in ("vdd", "temp"):
            if f"SIGNOFF_{key.upper()}" in os.environ:
                values[key] = float(os.environ[f"SIGNOFF_{key.upper()}"])
            if key not in values:
                raise BudgetError(f"the corner header gives no {key}")
        vdd = values["vdd"]
        temperature = values["temp"] + 273.15
        loop.spiceinit(folder)
        ports = loop.subckt_ports(files)
        context = (header, files, ports, band)

        # The ISF run takes one core from the start, its kicks spaced by the nominal period; the
        # kicks' phases are read from its own waveform. The free runs, the noise runs and the DTC
        # bench share the other core.
        with ThreadPoolExecutor(max_workers=2) as pool:
            isf_job = pool.submit(isf_run, folder, context, fine, 1 / F_OUT)

            def others():
                period_low, raw_low = free_run(folder, context, fine, "free_low", True)
                if abs(period_low * F_OUT - 1) > FREQUENCY_TOLERANCE:
                    raise BudgetError(f"ring at {1e-9 / period_low:.4f} GHz, more than 1 % from 2.45 GHz "
                                      f"at fine {fine}")
                period_high, _ = free_run(folder, context, fine + SLOPE_LSB, "free_high")
                period_tail, _ = free_run(folder, context, fine, "free_tail", extra_tail=EXTRA_TAIL)
                instants, tdc_point, rec_slope, tails = instants_from_run(raw_low, period_low)
                held = held_noise_runs(folder, context, fine, instants, tdc_point)
                dac_text = loop.run_ngspice(folder, dac_deck(context, fine, tails, vdd), "dac")
                dtc = loop.block_fit(folder, "dtc/dtc_delay", {"tap": DTC_TAP, "fine": 0, "s": 0, "trim": 0},
                                     header, files)
                return period_low, period_high, period_tail, rec_slope, held, dac_text, dtc

            other_job = pool.submit(others)
            raw_isf = isf_job.result()
            period_low, period_high, period_tail, rec_slope, held, dac_text, dtc = other_job.result()
        f_low, f_high = 1 / period_low, 1 / period_high
        f_lsb = (f_high - f_low) / SLOPE_LSB
        if f_lsb <= 0:
            raise BudgetError("ring frequency does not rise with the fine code")

        # ring
        phases, isf, residual = isf_from_run(raw_isf, 1 / F_OUT, period_low)
        isf_rms, isf_dc = pn.isf_moments(phases, isf)
        frequency = np.geomspace(BAND[0], BAND[1], 301)
        held_spectra = read_held(held)
        ring_free, _ = ring_spectra(held_spectra, phases, isf, frequency)
        ring = ring_free * pn.ring_transfer(frequency, F_REF)

        # Bias: the ring's frequency follows the summed amplifier-tail and hold currents with slopes
        # a and b. a comes from the run with extra tail current, a - b from the fine code, which
        # steers current from hold to tail, and the DAC's noise on both sums and their difference
        # gives their cross-spectrum.
        per_lsb = abs(dac_sensitivity(dac_text))
        slope_tail = (1 / period_tail - f_low) / (4 * EXTRA_TAIL)
        slope_hold = slope_tail - 2 * f_lsb / per_lsb
        dac = {}
        for sense in ("dsense", "tsense", "hsense"):
            dac_frequency, vectors = pn.read_noise_raw(os.path.join(folder, f"dac_{sense}.raw"))
            dac[sense] = vectors["onoise_spectrum"] ** 2
        cross = (dac["tsense"] + dac["hsense"] - dac["dsense"]) / 2
        frequency_psd = (slope_tail ** 2 * dac["tsense"] + slope_hold ** 2 * dac["hsense"]
                         + 2 * slope_tail * slope_hold * cross)
        if np.any(frequency_psd < 0):
            raise BudgetError("the DAC's tail and hold noise give a negative frequency noise")

        def bias_free(at):
            return pn.log_interp(at, dac_frequency, frequency_psd) / f_low ** 2 / (2 * math.pi * at) ** 2

        bias = bias_free(frequency) * pn.ring_transfer(frequency, F_REF)

        # DTC, pads and converter
        if "delay_ps" not in dtc:
            raise BudgetError("dtc_delay printed no delay_ps")
        transitions = 2 * (DTC_TAP + 1) + DTC_FIXED_TRANSITIONS
        delay = dtc["delay_ps"] * 1e-12
        sigma_dtc = math.sqrt(transitions) * pn.cmos_transition_jitter(
            delay / transitions, DTC_NODE_C, vdd, DTC_V_CHAR, temperature)
        dtc_psd = pn.white_edge_psd(sigma_dtc, F_REF) * pn.hold_transfer(frequency, F_REF)

        # reference
        reference = pn.dbc_to_timing(F_REF, pn.crystal_dbc(frequency, CRYSTAL_FLOOR, CRYSTAL_CORNER)) \
            * pn.hold_transfer(frequency, F_REF)

        # TDC decision noise, referred to the input through the latch's own gain
        tdc_frequency, tdc_vectors = pn.read_noise_raw(held["tdc"])
        out_psd = tdc_vectors["onoise_spectrum"] ** 2
        gain = float(np.interp(1e6, tdc_frequency, tdc_vectors["onoise_spectrum"] / tdc_vectors["inoise_spectrum"]))
        if gain < 1:
            raise BudgetError(f"TDC latch gain {gain:.2f} at 1 MHz: not tracking")
        sigma_in = math.sqrt(pn.integrate_psd(tdc_frequency, out_psd, tdc_frequency[0], tdc_frequency[-1])) / gain
        sigma_tdc = sigma_in / rec_slope

        # Fine loop: its dither alone, then with the TDC's noise. Each decision also sees the ring's
        # own drift over one reference period and both injected edges' DTC error, taken as white.
        kt = f_lsb / f_low / F_REF
        frequency_full = np.geomspace(1e3, 1e9, 600)
        ring_full, _ = ring_spectra(held_spectra, phases, isf, frequency_full)
        drift = (ring_full + bias_free(frequency_full)) * 4 * np.sin(math.pi * frequency_full / F_REF) ** 2
        period_end = math.sqrt(pn.integrate_psd(frequency_full, drift, frequency_full[0], frequency_full[-1]))
        decision = math.sqrt(period_end ** 2 + 2 * sigma_dtc ** 2)
        one_mhz = np.array([1e6])
        ring_1mhz = float(pn.timing_to_dbc(F_OUT, ring_spectra(held_spectra, phases, isf, one_mhz)[0])[0])
        bias_1mhz = float(pn.timing_to_dbc(F_OUT, bias_free(one_mhz))[0])
        rate = LOOP_POINTS * F_REF
        loop_power = []
        loop_samples = None
        for index in range(LOOP_FRACTIONS):
            fraction = (index + 0.5) / LOOP_FRACTIONS
            samples = pn.fine_loop_dither(LOOP_CYCLES, kt, decision, sigma_tdc, fraction, LOOP_SEED + index,
                                          points=LOOP_POINTS)
            loop_power.append(pn.band_power(samples, rate, *BAND))
            if index == 0:
                loop_samples = samples
        # The code's wander is shared out by the variance each source adds to the decisions.
        tdc_part = sigma_tdc ** 2 / (decision ** 2 + sigma_tdc ** 2)
        loop_var = float(np.mean(loop_power))
        dither_var, tdc_var = loop_var * (1 - tdc_part), loop_var * tdc_part
    except (BudgetError, pn.NoiseError, loop.LoopError, loopmeas.MeasureError, OSError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1

    shares_ps = {
        "ring": math.sqrt(pn.integrate_psd(frequency, ring, *BAND)) * 1e12,
        "bias": math.sqrt(pn.integrate_psd(frequency, bias, *BAND)) * 1e12,
        "dtc": math.sqrt(pn.integrate_psd(frequency, dtc_psd, *BAND)) * 1e12,
        "reference": math.sqrt(pn.integrate_psd(frequency, reference, *BAND)) * 1e12,
        "tdc": math.sqrt(tdc_var) * 1e12,
        "fine_dither": math.sqrt(dither_var) * 1e12,
    }
    total = math.sqrt(sum(v ** 2 for v in shares_ps.values()))
    curves = {"ring": (frequency, ring), "bias": (frequency, bias), "dtc": (frequency, dtc_psd),
              "reference": (frequency, reference)}
    axis_frequency, loop_psd = pn.sampled_psd(loop_samples, rate, 1 << 14)
    inside = (axis_frequency >= BAND[0]) & (axis_frequency <= BAND[1])
    curves["fine_dither"] = (axis_frequency[inside], loop_psd[inside] * (1 - tdc_part))
    curves["tdc"] = (axis_frequency[inside], loop_psd[inside] * tdc_part)
    plot = args.plot or os.path.join(folder, f"phase_noise_{corner}.png")
    plot_spectra(plot, corner, frequency, curves, total)
    print(f"# {corner}, ring at {f_low * 1e-9:.4f} GHz (band {band}, fine {fine}), schematic; every jitter "
          "figure is an estimate from simulated sensitivities and device noise, integrated 30 kHz to 30 MHz")
    print(f"noise.ring_ghz = {f_low * 1e-9:.5f}")
    print(f"noise.fine_lsb_khz = {f_lsb * 1e-3:.2f}")
    print(f"noise.isf_rms_fs_per_fc = {isf_rms:.1f}")
    print(f"noise.isf_dc_fs_per_fc = {isf_dc:.1f}")
    print(f"noise.isf_fit_residual_fs = {residual * 1e15:.2f}")
    print(f"noise.tdc_sigma_ps = {sigma_tdc * 1e12:.4f}")
    print(f"noise.dtc_sigma_ps = {sigma_dtc * 1e12:.4f}")
    print(f"noise.ring_free_dbc_at_1mhz = {ring_1mhz:.1f}")
    print(f"noise.bias_free_dbc_at_1mhz = {bias_1mhz:.1f}")
    print(f"noise.period_drift_ps = {period_end * 1e12:.4f}")
    print(f"noise.tail_slope_hz_per_ua = {slope_tail * 1e-6:.1f}")
    print(f"noise.hold_slope_hz_per_ua = {slope_hold * 1e-6:.1f}")
    for name, value in shares_ps.items():
        print(f"noise.{name}_ps = {value:.4f}")
    print(f"model.jitter_ps = {total:.4f}")
    print(f"noise.wall_s = {time.time() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
