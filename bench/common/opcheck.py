"""Device stress at an operating point, from an ngspice log holding `listing e` and the node
voltages, either as `print all` lines or as the table of a transient's initial solution.

npn13G2 devices are judged on VCE (collector and emitter of the VBIC instance), MOS devices on the
largest voltage between any two of their four terminals, LV and HV apart.
"""

import re
import sys

DEVICE = re.compile(r"^\s*\d+\s*:\s*([qn]\.\S+)\s+(.*)$", re.IGNORECASE)
VALUE = re.compile(r"^\s*([^\s=]+)\s*=\s*([-+0-9.eE]+)\s*$")
TABLE_ROW = re.compile(r"^\s*(\S+)\s+([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
# ngspice writes this to stderr in the middle of a long listing line, so a log that holds both
# streams has the line cut in two around it.
LISTING_WARNING = "Warning: output of command 'listing' will be truncated\n"
KIT_MOS = re.compile(r"\.nsg13_(lv|hv)_[np]mos$")


class OpCheckError(Exception):
    pass


def read_log(text):
    """(devices, voltages): devices as (name, kind, nodes), voltages by lower-case node name."""
    devices, voltages = [], {}
    table = False
    text = text.replace(LISTING_WARNING, "")
    for line in text.splitlines():
        if re.match(r"^\s*Node\s+Voltage\s*$", line):
            table = True
            continue
        if table:
            if not line.strip():
                if voltages:
                    table = False
                continue
            if match := TABLE_ROW.match(line):
                voltages[match[1].lower()] = float(match[2])
                continue
            if not line.strip().startswith("-"):
                table = False
        if match := DEVICE.match(line):
            name, rest = match[1].lower(), match[2].split()
            if name.startswith("q.") and len(rest) >= 4:
                devices.append((name, "npn", rest[:3]))
            elif name.startswith("n.") and len(rest) >= 5:
                model = rest[4].lower()
                kind = "hv" if "_hv_" in model else "lv" if "_lv_" in model or "nmoscl" in model else None
                if kind:
                    devices.append((name, kind, rest[:4]))
                    continue
            if KIT_MOS.search(name):
                raise OpCheckError(f"unreadable listing line of {name}")
            continue
        if match := VALUE.match(line):
            voltages[match[1].lower()] = float(match[2])
    return devices, voltages


def voltage(voltages, node):
    node = node.lower()
    if node in ("0", "gnd"):
        return 0.0
    for key in (node, f"v({node})"):
        if key in voltages:
            return voltages[key]
    raise OpCheckError(f"no operating-point voltage for node {node}")


def stress(text):
    """{'vce_max': (value, device), 'vce_min': ..., 'lv_max': ..., 'hv_max': ...} over the log's devices."""
    devices, voltages = read_log(text)
    if not devices:
        raise OpCheckError("the log lists no npn13G2 or MOS device (was `listing e` run?)")
    if not voltages:
        raise OpCheckError("the log has no operating-point voltages")
    found = {}

    def keep(key, value, name, pick):
        if key not in found or pick(value, found[key][0]) != found[key][0]:
            found[key] = (value, name)

    for name, kind, nodes in devices:
        levels = [voltage(voltages, node) for node in nodes]
        if kind == "npn":
            vce = levels[0] - levels[2]
            keep("vce_max", vce, name, max)
            keep("vce_min", vce, name, min)
        else:
            worst = max(abs(a - b) for a in levels for b in levels)
            keep(f"{kind}_max", worst, name, max)
    return found


def node_voltage(node):
    return "0" if node == "0" else f"v({node})"


def transient_lines(text):
    """ngspice control lines that carry the stress of every npn13G2 and LV MOS device in a listing
    through a transient.

    The deck sets w (1 inside the judged window), lo (-10 outside it) and the start values of vcemax,
    vcemin and lvmax, and defines hi and lo2. VCE counts for vcemin only while the device's VBE is
    above 0.6 V, so that off devices do not set it.
    """
    devices, _ = read_log(text)
    lines = []
    for name, kind, nodes in devices:
        if kind == "npn":
            collector, base, emitter = (node_voltage(node) for node in nodes)
            lines += [f"let vce = {collector} - {emitter}",
                      f"let on = w*(({base} - {emitter}) gt 0.6)",
                      "let vcemax = hi(vcemax, vecmax(vce*w + lo))",
                      "let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))"]
        elif kind == "lv":
            terminals = [node_voltage(node) for node in sorted(set(nodes))]
            if len(terminals) < 2:
                continue
            high = low = terminals[0]
            for terminal in terminals[1:]:
                high, low = f"hi({high}, {terminal})", f"lo2({low}, {terminal})"
            lines.append(f"let lvmax = hi(lvmax, vecmax(({high} - {low})*w))")
    if not any(line.startswith("let vce ") for line in lines) or not any("lvmax" in line for line in lines):
        raise OpCheckError("the listing holds no npn13G2 or no LV MOS device (was `listing e` run?)")
    return lines


def main(argv):
    transient = argv[:1] == ["--transient"]
    if transient:
        argv = argv[1:]
    if len(argv) != 1:
        print("usage: opcheck.py [--transient] LOG", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as stream:
            text = stream.read()
        if transient:
            lines = transient_lines(text)
        else:
            found = stress(text)
    except (OSError, OpCheckError) as error:
        print(f"opcheck: {error}", file=sys.stderr)
        return 1
    if transient:
        print("* generated by bench/common/opcheck.py --transient from an ngspice listing; do not edit")
        print("\n".join(lines))
        return 0
    for key, (value, name) in sorted(found.items()):
        print(f"{key}_v = {value:.4f}    * {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
