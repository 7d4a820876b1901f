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


class OpCheckError(Exception):
    pass


def read_log(text):
    """(devices, voltages): devices as (name, kind, nodes), voltages by lower-case node name."""
    devices, voltages = [], {}
    table = False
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


def main(path):
    try:
        with open(path) as stream:
            found = stress(stream.read())
    except (OSError, OpCheckError) as error:
        print(f"opcheck: {error}", file=sys.stderr)
        return 1
    for key, (value, name) in sorted(found.items()):
        print(f"{key}_v = {value:.4f}    * {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
