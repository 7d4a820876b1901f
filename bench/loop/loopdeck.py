"""ngspice decks of the loop bench: the top cell jorim_analog with the deck's own supplies, reference,
code drivers and co-simulated logic."""

import glob
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "common"))
import register_map  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
PDK_ROOT = os.environ.get("PDK_ROOT", "")
STDCELLS = f"{PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
COSIM = os.path.join(ROOT, "build", "cosim")
CODE_DRIVER = os.path.join(ROOT, "bench", "common", "code_driver.inc")
TOP_FILE = os.path.join(ROOT, "circuits", "jorim.sp")
TOP = "jorim_analog"
# top-cell ports on the deck's supply nets; every other port takes its own name
TOP_NETS = {"vcc": "vcc_a", "vdd": "vdd_a", "vss": "0"}
TOP_PORTS = (["ref", "s", "trim", "inj_en"] + [f"band{i}" for i in range(6)] + [f"fine{i}" for i in range(10)]
             + [f"k{i}" for i in range(12)] + [f"f{i}" for i in range(7)] + [f"p{i}" for i in range(4)]
             + ["tdc_q", "div_out", "clk_out", "vcc", "vdd", "vss"])

TREF = 10e-9
EDGE = 30e-12
RESET_NS = 2.0
# The registers are written through APB before the loop starts. The reference runs at
# 1 GHz while that happens, because every nanosecond of the transistor deck costs
# seconds of CPU and nothing analog is judged before injection starts.
TFAST = 1e-9
FAST_START = 1e-9
# Injection starts on the third slow reference edge. The sixth and every later edge come
# later by the phase step, so the loop tracks from a phase error there.
STEP_EDGE = 5
INJECTION_EDGE = 2

REGISTER_MAP = register_map.read()
REGISTERS = {name: REGISTER_MAP[f"ADDR_{register}"] for name, register in (
    ("control", "CONTROL"), ("fcw", "FCW"), ("band", "PRESET_BAND"), ("fine", "PRESET_FINE"),
    ("g", "PRESET_G"), ("k", "PRESET_K"), ("w", "PRESET_W"), ("pedestal", "PEDESTAL"),
    ("band_step", "BAND_STEP"), ("loop_gain", "LOOP_GAIN"), ("window", "WINDOW"), ("trim", "TRIM"))}
# preset.hex entry flags, as model/jorim_cosim.sv reads them
ENTRY_WRITE = 0x1
ENTRY_WAIT = 0x3

OPTIONS_LINE = ".options method=trap rshunt=1e8"
# gmin stepping alone, in steps of 100, for a deck whose default path finds no operating point
OP_RETRY = ".option noopiter gminfactor=100"


class LoopError(Exception):
    pass


# Step sources of the comparison run. The DTC's own trim capacitor moves the TDC's clock pair by
# about 23 ps at tt, 39 fine LSB, which the fine loop can't take out and back in 40 cycles even at
# 1 LSB a decision. The bank stands in for one step of the offset bank that will replace the trim:
# a kit MIM switched onto tdc_clk by a kit switch, as the trim is, driven by the logic's trim line
# while the DTC's own trim stays low.
STEP_SOURCES = ("bank", "trim")


def bank_lines(node, gate, ground):
    return [f"xbank_c {node} bank_bot cap_cmim w=0.95u l=0.95u"
            "  $ a quarter of the trim's MIM, about 6 ps on the TDC's clock pair at tt",
            f"xbank_s bank_bot {gate} {ground} {ground} sg13_lv_nmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13"
            " ps=1.88u pd=1.88u  $ the trim's own switch"]


# inner nodes, by path in the top cell
def inner(node):
    return f"xjorim.xosc.{node}"


KICK_NODE = inner("rec_p")
DIFFERENTIAL = {name: (f"v({inner(name + '_p')})", f"v({inner(name + '_n')})")
                for name in ("rec", "inj", "sel", "clk", "tap")}
SAVED = ([vector for pair in DIFFERENTIAL.values() for vector in pair]
         + ["v(ref)", "v(div_out)", "v(s)", "v(inj_en)", "v(trim)", "v(m_fine)", "v(m_a)", "v(m_p)",
            "i(vvcc)", "i(vvdd_a)"])


# netlist sources

def sources(behavioural):
    """(header lines, files to include): the leaf cells, then the top cell."""
    if behavioural:
        header = corner_header(os.environ.get("SIGNOFF_CORNER", "tt"))
        files = sorted(glob.glob(os.path.join(ROOT, "model", "behavioural", "*.sp")))
        return header, files + [TOP_FILE]
    header_file = os.environ.get("SIGNOFF_HEADER")
    netlist_file = os.environ.get("SIGNOFF_NETLIST")
    if header_file or netlist_file:
        for path in (header_file, netlist_file):
            if not path or not os.path.isfile(path):
                raise LoopError(f"signoff file missing: {path}")
        return [f".include {header_file}"], [netlist_file, TOP_FILE]
    files = sorted(f for f in glob.glob(os.path.join(ROOT, "circuits", "*.sp")) if f != TOP_FILE)
    return corner_header(os.environ.get("CORNER", "tt")), files + [TOP_FILE]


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
        joined = []
        for line in open(path).read().splitlines():
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
        for line in joined:
            fields = line.split()
            if fields and fields[0].lower() == ".subckt":
                ports[fields[1].lower()] = [f.lower() for f in fields[2:] if "=" not in f]
    return ports


def top_instance(ports, nets=None):
    """The one instance of the top cell, its ports on the deck's nets (nets renames more of them)."""
    if TOP not in ports:
        raise LoopError(f"no subcircuit {TOP} in the netlist files")
    if sorted(ports[TOP]) != sorted(TOP_PORTS):
        unknown = sorted(set(ports[TOP]) ^ set(TOP_PORTS))
        raise LoopError(f"{TOP} ports differ from the deck's: {' '.join(unknown)}")
    names = TOP_NETS | (nets or {})
    return f"xjorim {' '.join(names.get(port, port) for port in ports[TOP])} {TOP}"


# deck parts

def driver(net, source):
    """The logic's output stage from bench/common/code_driver.inc, fed the true code."""
    return f"xdrv_{net} {source} {net} code_driver"


def code_edges():
    """(rise, fall) of the code bridge, in seconds."""
    text = open(CODE_DRIVER).read()
    edges = [re.search(rf"^\.model code_dac dac_bridge .*\b{name}=([0-9.]+)p", text, re.MULTILINE)
             for name in ("t_rise", "t_fall")]
    if not all(edges):
        raise LoopError(f"no code_dac edges in {CODE_DRIVER}")
    return tuple(float(edge.group(1)) * 1e-12 for edge in edges)


def block_lines(header, files, ports, title, step_source="trim"):
    """Title, includes, supplies and the top cell; with the bank as step source the logic's trim
    line drives the bank and the DTC's own trim is held low."""
    lines = [title] + header + [f".include {STDCELLS}", f".include {CODE_DRIVER}"]
    lines += [f".include {f}" for f in files]
    lines += [
        "* supplies: analog vcc and vdd apart from the logic interface",
        "vvcc vcc_a 0 {vcc}",
        "vvdd_a vdd_a 0 {vdd}",
        "vvdd_io vdd_io 0 {vdd}",
        "* top cell and the output's load",
        top_instance(ports, {"trim": "trim_held"} if step_source == "bank" else None),
        "cload clk_out 0 100f",
    ]
    if step_source == "bank":
        lines += ["* step source: one bank step on tdc_clk", *bank_lines("xjorim.tdc_clk", "trim", "0"),
                  "vtrim_held trim_held_src 0 0", driver("trim_held", "trim_held_src")]
    elif step_source != "trim":
        raise LoopError(f"unknown step source {step_source}")
    return lines


def reference(fast, slow_start, slow_edges, step=0.0, shift=0.0):
    """PWL reference: fast edges for the register writes, then the 100 MHz reference, every edge of
    it later by shift and those from STEP_EDGE on later by step as well."""
    points = [(0.0, 0.0)]
    rises = [FAST_START + i * TFAST for i in range(fast)]
    rises += [slow_start + shift + i * TREF + (step if i >= STEP_EDGE else 0.0) for i in range(slow_edges)]
    widths = [TFAST / 2] * fast + [TREF / 2] * slow_edges
    for rise, width in zip(rises, widths):
        points += [(rise, 0.0), (rise + EDGE, 1.0), (rise + width, 1.0), (rise + width + EDGE, 0.0)]
    text = " ".join(f"{t * 1e9:.6f}n {'{vdd}' if level else '0'}" for t, level in points)
    return f"vref ref_src 0 PWL({text})"


def logic_lines(band):
    lines = ["* logic and its output stage",
             f"vrst rst_src 0 PWL(0 0 {RESET_NS:.3f}n 0 {RESET_NS + 0.03:.3f}n {{vdd}})",
             driver("rst_n", "rst_src"),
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
    lines.append(".model probe_dac dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=20p t_fall=20p")
    lines.append(".model tap_and d_and rise_delay=10p fall_delay=10p")

    # tap decoder
    for tap in range(12):
        bits = [f"{'' if (tap >> b) & 1 else '~'}o_t{b}" for b in (3, 2, 1, 0)]
        lines.append(f"adec{tap} [{' '.join(bits)}] d_k{tap} tap_and")

    # bridges and output stage
    pairs = ([(f"o_fine{i}", f"fine{i}") for i in range(10)] + [(f"o_f{i}", f"f{i}") for i in range(7)]
             + [(f"d_k{i}", f"k{i}") for i in range(12)] + [(f"o_p{i}", f"p{i}") for i in range(4)]
             + [("o_s", "s"), ("o_en", "inj_en"), ("o_trim", "trim")])
    for digital, net in pairs:
        lines.append(f"adac_{net} [{digital}] [{net}_src] code_dac")
        lines.append(driver(net, f"{net}_src"))
    for i in range(6):
        lines.append(f"vband{i} band{i}_src 0 {'{vdd}' if (band >> i) & 1 else '0'}")
        lines.append(driver(f"band{i}", f"band{i}_src"))

    # observation only
    for digital in ("o_a1", "o_a0"):
        lines.append(f"adac_{digital} [{digital}] [m_{digital}] probe_dac")
        lines.append(f"rm_{digital} m_{digital} 0 100k")
    lines.append("bm_a m_a 0 v = 2*u(v(m_o_a1)-0.5*{vdd}) + u(v(m_o_a0)-0.5*{vdd})")
    lines.append("bm_fine m_fine 0 v = " + " + ".join(f"{1 << i}*u(v(fine{i})-0.5*{{vdd}})" for i in range(10)))
    lines.append("bm_p m_p 0 v = " + " + ".join(f"{1 << i}*u(v(p{i})-0.5*{{vdd}})" for i in range(4)))
    return lines


def control_lines(saved, step, stop, raw="loop.raw", operating_point=False, op_retry=False):
    # rshunt gives every node 100 Mohm to ground, without which the operating point of the
    # whole deck does not converge (gmin and source stepping both fail; 1 Gohm was not enough
    # at fast). It moves the ring by about 0.03 %, which the fits take in.
    return [
        OPTIONS_LINE,
        *([OP_RETRY] if op_retry else []),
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


def kick():
    return f"ikick 0 {KICK_NODE} PULSE(0 0.3m 0.2n 20p 20p 50p 1)"


# decks

def loop_deck(title, header, files, ports, fcw, band, fast, slow_start, stop, behavioural, phase_step,
              step_source="trim", shift=0.0, op_retry=False):
    step = 1 / (fcw / TREF) / 50
    lines = block_lines(header, files, ports, title, step_source)
    lines += ["* reference through a kit buffer",
              reference(fast, slow_start, int((stop - slow_start) / TREF) + 2, phase_step, shift),
              "xrefbuf ref ref_src vdd_io 0 sg13g2_buf_4"]
    lines += logic_lines(band)
    if not behavioural:
        lines.append(kick())
    return "\n".join(lines + control_lines(SAVED, step, stop, op_retry=op_retry)) + "\n"


def free_run_deck(title, header, files, ports, fcw, band, fine, stop, operating_point=False,
                  injections=()):
    """The loop deck with the logic held: static codes through the logic's output stage and no
    injection, so the ring runs free with every real load on it. Each entry (time, s) of injections
    enables the pulser and makes the reference rise at that time and fall half a reference period
    later, with the DTC at tap 0; s takes each entry's value at the falling edge before it, as the
    logic does."""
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
    lines.append("* held codes")
    for net, bit in codes.items():
        lines.append(f"vsrc_{net} {net}_src 0 {'{vdd}' if bit else '0'}")
        lines.append(driver(net, f"{net}_src"))
    rec = list(DIFFERENTIAL["rec"])
    if injections:
        def level(bit):
            return "{vdd}" if bit else "0"

        code_rise, code_fall = code_edges()
        ref = ["0 0"]
        polarity = [f"0 {level(injections[0][1])}"]
        for index, (rise, _) in enumerate(injections):
            fall = rise + TREF / 2
            ref += [f"{rise * 1e9:.6f}n 0", f"{(rise + EDGE) * 1e9:.6f}n {{vdd}}",
                    f"{fall * 1e9:.6f}n {{vdd}}", f"{(fall + EDGE) * 1e9:.6f}n 0"]
            if index + 1 < len(injections):
                before, after = injections[index][1], injections[index + 1][1]
                edge = code_rise if after > before else code_fall
                polarity += [f"{fall * 1e9:.6f}n {level(before)}", f"{(fall + edge) * 1e9:.6f}n {level(after)}"]
        lines += [f"vref ref_src 0 PWL({' '.join(ref)})", f"vsrc_s s_src 0 PWL({' '.join(polarity)})",
                  driver("s", "s_src")]
        saved = rec + [vector for name in ("inj", "sel", "clk") for vector in DIFFERENTIAL[name]]
    else:
        lines.append("vref ref_src 0 0")
        saved = rec
    lines += ["xrefbuf ref ref_src vdd_io 0 sg13g2_buf_4", kick()]
    return "\n".join(lines + control_lines(saved, step, stop, "free.raw", operating_point)) + "\n"


def difference(raw, name):
    """Differential waveform of an inner pair (rec, inj, sel, clk or tap) from a raw file's vectors."""
    plus, minus = DIFFERENTIAL[name]
    for vector in (plus, minus):
        if vector not in raw:
            raise LoopError(f"no vector {vector}")
    return raw[plus] - raw[minus]


# register writes

def fixed(value, bits):
    return int(round(value * (1 << bits)))


def loop_gain_word(acquire_decisions, acquire_shift, track_shift):
    return ((acquire_decisions << REGISTER_MAP["LOOP_GAIN_DECISIONS_LSB"])
            | (track_shift << REGISTER_MAP["LOOP_GAIN_TRACK_SHIFT_LSB"])
            | (acquire_shift << REGISTER_MAP["LOOP_GAIN_ACQUIRE_SHIFT_LSB"]))


def register_writes(fcw, codes, loop_gain, window):
    """(register, value) in write order; the control word that starts the loop comes last."""
    writes = [("fcw", fixed(fcw, 16)), ("band", codes["band"]), ("fine", fixed(codes["fine"], 6)),
              ("g", fixed(codes["g"], 8)), ("k", fixed(codes["k"], 6)), ("w", fixed(codes["w"], 6) & 0x3FFF)]
    if codes.get("band_step") is not None:
        writes.append(("band_step", (1 << REGISTER_MAP["BAND_STEP_VALID_BIT"]) | int(codes["band_step"])))
    writes += [("window", window), ("loop_gain", loop_gain)]
    control = REGISTER_MAP["CONTROL_RUN"] | REGISTER_MAP["CONTROL_START_PRESET"] | REGISTER_MAP["CONTROL_LMS_ENABLE"]
    return writes + [("control", control)]


def write_preset_file(folder, writes, timed=()):
    """preset.hex for the co-simulated loader: the writes after reset, then each (cycles, register,
    value) of timed once that many reference cycles have passed since injection came on.
    Returns the count of writes made before the loop starts."""
    lines = [f"{ENTRY_WRITE:X}{REGISTERS[name]:02X}{value & 0xFFFFFFFF:08X}" for name, value in writes]
    for cycles, name, value in timed:
        if not 0 <= cycles < 1 << 16:
            raise LoopError(f"timed write after {cycles} cycles is out of the loader's reach")
        lines.append(f"{ENTRY_WAIT:X}00{cycles:08X}")
        lines.append(f"{ENTRY_WRITE:X}{REGISTERS[name]:02X}{value & 0xFFFFFFFF:08X}")
    with open(os.path.join(folder, "preset.hex"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return len(writes)


def fast_edges(writes):
    """Fast reference edges that cover reset, the loader's settling and every write made before the
    loop starts. The sequencer then takes two slow edges to enable injection, which the run checks."""
    return 3 + 4 + 3 * writes


def slow_start(writes):
    return FAST_START + fast_edges(writes) * TFAST + 2e-9
