import shutil
from pathlib import Path

import pytest

import logic

ROOT = Path(__file__).resolve().parents[1]


def reset_log(unknown=None, total=None, drop=None):
    unknown = unknown or {}
    lines = []
    for port in logic.RESET_PORTS:
        if port != drop:
            lines.append(f"reset port {port:<12} {unknown.get(port, 0):2d} of 32 bits unknown")
    for address in logic.REGISTER_ADDRESSES:
        name = f"0x{address:02x}"
        lines.append(f"reset register {name:<8} {unknown.get(name, 0):2d} of 32 bits unknown")
    if total is None:
        total = sum(unknown.values())
    lines.append(f"logic.reset_unknowns = {total}")
    return "\n".join(lines) + "\n"


def test_reset_clean():
    total, seen = logic.parse_reset(reset_log())
    assert total == 0
    assert len(seen) == len(logic.RESET_PORTS) + len(logic.REGISTER_ADDRESSES)


def test_reset_counts_bits_of_ports_and_registers():
    total, seen = logic.parse_reset(reset_log({"dtc_trim": 1, "0x30": 1, "fine": 3}))
    assert total == 5
    assert seen[("register", "0x30")] == 1 and seen[("port", "fine")] == 3


@pytest.mark.parametrize("text", [
    reset_log(total=1),                      # figure against the lines
    reset_log(drop="lock"),                  # a port not reported
    reset_log().replace("logic.reset_unknowns = 0\n", ""),
    reset_log().replace("= 0\n", "= zero\n"),
    reset_log().replace("reset port band", "reset port band band"),
    reset_log() + "logic.reset_unknowns = 0\n",
    "",
])
def test_reset_garbled_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_reset(text)


def case_log(cases, count=None, failures=None):
    lines = [f"case {name}: {'PASS' if failed == 0 else 'FAIL'}, {failed} of {checks} checks failed"
             for name, failed, checks in cases]
    lines.append(f"logic.cases = {len(cases) if count is None else count}")
    lines.append(f"logic.failures = {sum(c[1] for c in cases) if failures is None else failures}")
    return "\n".join(lines) + "\n"


def test_cases_counted():
    cases, failures = logic.parse_cases(case_log([("preset", 0, 12), ("cold", 2, 30), ("dr4", 0, 4)]))
    assert [c[0] for c in cases] == ["preset", "cold", "dr4"]
    assert failures == 2
    assert cases[1] == ("cold", "FAIL", 2, 30)


@pytest.mark.parametrize("text", [
    case_log([("preset", 0, 12), ("cold", 2, 30)], count=3),
    case_log([("preset", 0, 12), ("cold", 2, 30)], failures=0),
    case_log([("preset", 0, 12), ("cold", 0, 0)]),
    case_log([("preset", 0, 12), ("preset", 0, 12)]),
    case_log([("preset", 0, 12)]).replace("PASS, 0", "PASS, 1"),
    case_log([("preset", 0, 12)]).replace("PASS, 0 of", "PASS, 0 from"),
    case_log([("preset", 0, 12)]).replace("logic.failures = 0\n", ""),
    "",
])
def test_cases_garbled_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_cases(text)


def test_reset_bench_counts_an_unreset_register(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    registers = rtl / "registers.sv"
    text = registers.read_text()
    assert "            tdc_trim <= 1'b0;\n" in text
    registers.write_text(text.replace("            tdc_trim <= 1'b0;\n", "", 1))
    assert not logic.run_reset(str(tmp_path), str(rtl))
    total, seen = logic.parse_reset((tmp_path / "logic_reset.log").read_text())
    assert seen[("port", "dtc_trim")] == 1 and seen[("register", "0x30")] == 1


def test_bench_without_parameters_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.run_bench(str(tmp_path), str(tmp_path / "nokit_params.txt"))


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic.BenchError):
        logic.run_reset(str(tmp_path))
