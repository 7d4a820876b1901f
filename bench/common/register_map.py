"""Register map of jorim_logic, read from its SystemVerilog package."""

import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
PACKAGE = os.path.join(ROOT, "rtl", "jorim_registers_pkg.sv")

STATEMENT = re.compile(r"^localparam\s+(?:logic\s*\[(\d+):0\]|int)\s+([A-Z][A-Z0-9_]*)\s*=\s*(.+?)\s*;$")
SIZED = re.compile(r"^(\d+)'([hdb])([0-9a-fA-F_]+)$")
DECIMAL = re.compile(r"^\d+$")
NAME = re.compile(r"^[A-Z][A-Z0-9_]*$")
BASES = {"h": 16, "d": 10, "b": 2}


class RegisterMapError(Exception):
    pass


def term(text, constants):
    if match := SIZED.match(text):
        size, base, digits = int(match[1]), BASES[match[2]], match[3].replace("_", "")
        try:
            value = int(digits, base)
        except ValueError:
            raise RegisterMapError(f"bad literal {text!r}") from None
        if value >= 1 << size:
            raise RegisterMapError(f"{text!r} does not fit in {size} bits")
        return value
    if DECIMAL.match(text):
        return int(text)
    if NAME.match(text):
        if text not in constants:
            raise RegisterMapError(f"{text} is used before it is defined")
        return constants[text]
    raise RegisterMapError(f"cannot read the value {text!r}")


def value(text, constants):
    parts = [part.strip() for part in text.split("<<")]
    if len(parts) == 1:
        return term(parts[0], constants)
    if len(parts) == 2:
        return term(parts[0], constants) << term(parts[1], constants)
    raise RegisterMapError(f"cannot read the value {text!r}")


def parse(text):
    """Every constant of the package by name. A line that is not a plain constant fails."""
    constants = {}
    inside = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("//", 1)[0].strip()
        if not line:
            continue
        if re.match(r"^package\s+\w+\s*;$", line):
            inside = True
            continue
        if re.match(r"^endpackage\b", line):
            inside = False
            continue
        match = STATEMENT.match(line)
        if not match or not inside:
            raise RegisterMapError(f"line {number}: cannot read {line!r}")
        width, name, expression = match.groups()
        if name in constants:
            raise RegisterMapError(f"line {number}: {name} defined twice")
        result = value(expression, constants)
        if width is not None and result >= 1 << (int(width) + 1):
            raise RegisterMapError(f"line {number}: {name} does not fit in its {int(width) + 1} bits")
        constants[name] = result
    if inside:
        raise RegisterMapError("the package has no endpackage")
    if not addresses(constants):
        raise RegisterMapError("the package has no register address")
    return constants


def addresses(constants):
    """Register addresses by register name, without the ADDR_ prefix."""
    found = {name[len("ADDR_"):]: address for name, address in constants.items() if name.startswith("ADDR_")}
    if len(set(found.values())) != len(found):
        raise RegisterMapError("two registers share an address")
    return found


def read(path=PACKAGE):
    try:
        with open(path) as stream:
            return parse(stream.read())
    except OSError as error:
        raise RegisterMapError(f"cannot read the register package: {error}") from None


def in_compile_order(paths):
    """SystemVerilog sources with the packages first, since the modules import them."""
    return sorted(paths, key=lambda path: (not path.endswith("_pkg.sv"), path))
