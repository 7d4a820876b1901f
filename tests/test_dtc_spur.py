import sys
from pathlib import Path

import pytest

import dtc_spur
import fitmeas
import loop

TYPICAL = Path(dtc_spur.PARAMS).read_text()
CURVE = [0.7 * code for code in range(128)]


def fake_run(monkeypatch, level, fcw=24.002):
    monkeypatch.setattr(dtc_spur, "fine_curve", lambda folder: ((500.0, [0.0] * 12, CURVE), 12.0))
    monkeypatch.setattr(dtc_spur, "worst_spur", lambda params, folder: (level, fcw))


# parameter file

def test_fine_curve_replaces_only_the_fine_table():
    values = fitmeas.parse_params(dtc_spur.with_fine_curve(TYPICAL, CURVE))
    typical = fitmeas.parse_params(TYPICAL)
    assert values["dtc_fine_ps"] == pytest.approx(CURVE)
    assert values["dtc_fine_ps"][1] == pytest.approx(0.7)
    for key in typical:
        if key != "dtc_fine_ps":
            assert values[key] == typical[key]


def test_short_fine_curve_fails():
    with pytest.raises(fitmeas.FitError, match="dtc_fine_ps has 127 values"):
        dtc_spur.with_fine_curve(TYPICAL, CURVE[:-1])


def test_garbled_parameter_file_fails():
    with pytest.raises(fitmeas.FitError):
        dtc_spur.with_fine_curve(TYPICAL.replace("ref_period_ps 10000", "ref_period_ps ten"), CURVE)


# the limit

@pytest.mark.parametrize("level, status, word", [(-34.9, 1, "FAIL"), (-35.1, 0, "PASS"), (-20.0, 1, "FAIL")])
def test_spur_against_the_limit(monkeypatch, tmp_path, capsys, level, status, word):
    fake_run(monkeypatch, level)
    assert dtc_spur.main(["--run", str(tmp_path)]) == status
    out = capsys.readouterr().out
    assert f"{word} frac_spur {level:.2f} dBc at FCW 24.002" in out
    assert f"dtc_spur.frac_spur_dbc = {level:.2f}" in out
    assert "dtc_spur.fine_lsb_ps = 0.7000" in out


def test_failed_simulation_exits_non_zero(monkeypatch, tmp_path, capsys):
    def broken(folder):
        raise loop.LoopError("ngspice failed on dtc_codes")

    monkeypatch.setattr(dtc_spur, "fine_curve", broken)
    assert dtc_spur.main(["--run", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "ngspice failed" in captured.err
    assert "PASS" not in captured.out


def test_missing_parameter_file_exits_non_zero(monkeypatch, tmp_path):
    fake_run(monkeypatch, -40.0)
    monkeypatch.setattr(dtc_spur, "PARAMS", str(tmp_path / "missing.txt"))
    assert dtc_spur.main(["--run", str(tmp_path)]) == 1
