#!/usr/bin/env python3
"""Logic testbench runs: the reset bench and the logic bench around the model."""

import argparse
import glob
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench", "common"))
import register_map  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMS = os.path.join(ROOT, "tests", "cases", "model_params_tt.txt")
MODEL_SOURCES = [os.path.join(ROOT, "model", name) for name in ("jorim_model.sv", "logic_bench.sv")]
VERILATOR_FLAGS = ["--binary", "--timing", "--timescale", "1ps/1fs", "-j", "2",
                   "-Wno-fatal", "-Wno-lint", "-Wno-style", f"-I{os.path.join(ROOT, 'model')}"]

RESET_FIGURE = re.compile(r"^logic\.reset_unknowns = (\S+)$")
RESET_LINE = re.compile(r"^reset (port|register) (\S+) +(\d+) of +(\d+) bits unknown$")
CASE_LINE = re.compile(r"^case (\S+): (PASS|FAIL), (\d+) of (\d+) checks failed$")
CASES_FIGURE = re.compile(r"^logic\.cases = (\S+)$")
FAILURES_FIGURE = re.compile(r"^logic\.failures = (\S+)$")

RESET_PORTS = ["prdata", "pready", "band", "fine", "dtc_tap", "dtc_fine", "dtc_s",
               "dtc_trim", "inj_en", "div_p", "lock"]
REGISTER_ADDRESSES = sorted(register_map.addresses(register_map.read()).values())


class BenchError(Exception):
    pass


def only_figure(text, pattern, name):
    values = [m.group(1) for m in map(pattern.match, text.splitlines()) if m]
    if len(values) != 1:
        raise BenchError(f"{name}: expected one line, found {len(values)}")
    try:
        return int(values[0])
    except ValueError:
        raise BenchError(f"{name}: not a count: {values[0]!r}") from None


def parse_reset(text):
    """Unknown output bits after reset; every port and register must be reported."""
    total = only_figure(text, RESET_FIGURE, "logic.reset_unknowns")
    seen = {}
    for line in text.splitlines():
        match = RESET_LINE.match(line)
        if not match:
            if line.startswith("reset "):
                raise BenchError(f"unparsed line: {line!r}")
            continue
        kind, name, unknown, width = match.groups()
        if int(unknown) > int(width):
            raise BenchError(f"more unknown bits than the width: {line!r}")
        key = (kind, name)
        if key in seen:
            raise BenchError(f"{kind} {name} reported twice")
        seen[key] = int(unknown)
    expected = {("port", p) for p in RESET_PORTS}
    expected |= {("register", f"0x{address:02x}") for address in REGISTER_ADDRESSES}
    missing = expected - set(seen)
    if missing:
        raise BenchError(f"not reported: {sorted(missing)}")
    if sum(seen.values()) != total:
        raise BenchError(f"reset_unknowns {total} is not the sum of the lines {sum(seen.values())}")
    return total, seen


def parse_cases(text):
    """Cases and failed checks of the logic bench, each case line against the totals."""
    cases = []
    for line in text.splitlines():
        match = CASE_LINE.match(line)
        if not match:
            if line.startswith("case "):
                raise BenchError(f"unparsed line: {line!r}")
            continue
        name, verdict, failed, checks = match.group(1), match.group(2), int(match.group(3)), \
            int(match.group(4))
        if checks == 0:
            raise BenchError(f"case {name} made no check")
        if failed > checks or (verdict == "PASS") != (failed == 0):
            raise BenchError(f"inconsistent case line: {line!r}")
        if name in {c[0] for c in cases}:
            raise BenchError(f"case {name} reported twice")
        cases.append((name, verdict, failed, checks))
    count = only_figure(text, CASES_FIGURE, "logic.cases")
    failures = only_figure(text, FAILURES_FIGURE, "logic.failures")
    if count != len(cases):
        raise BenchError(f"logic.cases = {count} against {len(cases)} case lines")
    if failures != sum(c[2] for c in cases):
        raise BenchError(f"logic.failures = {failures} against {sum(c[2] for c in cases)} in the cases")
    return cases, failures


def tool(command):
    try:
        return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None


def simulate(top, sources, run_dir):
    """Compile and run one bench in Icarus; its log, and whether both steps ended cleanly."""
    image = os.path.join(run_dir, f"{top}.vvp")
    log_path = os.path.join(run_dir, f"{top}.log")
    command = ["iverilog", "-g2012", "-Wno-sensitivity-entire-vector",
               "-Wno-sensitivity-entire-array", "-s", top, "-o", image] + sources
    build = tool(command)
    if build.returncode != 0:
        with open(log_path, "w") as log:
            log.write(build.stdout + build.stderr)
        return build.stdout + build.stderr, False
    run = tool(["vvp", "-n", image])
    text = run.stdout + run.stderr
    with open(log_path, "w") as log:
        log.write(text)
    return text, run.returncode == 0


def rtl_sources(rtl_dir):
    sources = register_map.in_compile_order(glob.glob(os.path.join(rtl_dir, "*.sv")))
    if not sources:
        raise BenchError(f"no RTL in {rtl_dir}")
    return sources


def run_reset(run_dir, rtl_dir=os.path.join(ROOT, "rtl")):
    sources = rtl_sources(rtl_dir) + [os.path.join(ROOT, "model", "logic_reset.sv")]
    text, clean = simulate("logic_reset", sources, run_dir)
    unknowns, seen = parse_reset(text)
    # the bench stops with an error exactly when it found unknown bits
    if clean != (unknowns == 0):
        raise BenchError(f"reset bench exit status does not match its {unknowns} unknown bits")
    for (kind, name), bits in seen.items():
        if bits:
            print(f"reset {kind} {name}: {bits} unknown bits")
    print(f"reset_unknowns = {unknowns}")
    return unknowns == 0


def run_bench(run_dir, params=PARAMS, rtl_dir=os.path.join(ROOT, "rtl")):
    """The logic bench in Verilator, which the model is written for."""
    build_dir = os.path.join(run_dir, "logic_bench")
    log_path = os.path.join(run_dir, "logic_bench.log")
    if not os.path.isfile(params):
        raise BenchError(f"no model parameter file {params}")
    command = ["verilator"] + VERILATOR_FLAGS + ["--top-module", "logic_bench", "-Mdir", build_dir]
    command += rtl_sources(rtl_dir) + MODEL_SOURCES
    build = tool(command)
    if build.returncode != 0:
        with open(log_path, "w") as log:
            log.write(build.stdout + build.stderr)
        raise BenchError(f"Verilator build failed, see {log_path}")
    run = tool([os.path.join(build_dir, "Vlogic_bench"), f"+params={params}"])
    text = run.stdout + run.stderr
    with open(log_path, "w") as log:
        log.write(text)
    if run.returncode != 0:
        raise BenchError(f"logic bench stopped with exit code {run.returncode}, see {log_path}")
    cases, failures = parse_cases(text)
    for line in text.splitlines():
        if line.startswith("case ") or line.startswith("  "):
            print(line)
    print(f"cases = {len(cases)}")
    print(f"failures = {failures}")
    return failures == 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "logic", "bench")))
    parser.add_argument("--params", default=PARAMS, help="the model's parameter file")
    parser.add_argument("--strict", action="store_true",
                        help="exit non-zero on a failed check or an unknown bit as well")
    args = parser.parse_args()
    os.makedirs(args.run, exist_ok=True)

    # A failed check is a figure for the rows to judge; only a bench that did not run
    # or could not be read makes the exit status non-zero without --strict.
    ran = passed = True
    for name, bench in (("logic reset bench", lambda: run_reset(args.run)),
                        ("logic bench", lambda: run_bench(args.run, os.path.abspath(args.params)))):
        try:
            passed &= bench()
        except BenchError as error:
            print(f"{name}: {error}", file=sys.stderr)
            ran = False
    if not ran or (args.strict and not passed):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
