import subprocess
from pathlib import Path

import numpy as np
import pytest

import dtc_deck
import dtc_spur
import dtcmeas
import fitmeas

TYPICAL = Path(dtc_spur.PARAMS).read_text()
CURVE = [0.7 * code for code in range(128)]


def fake_run(monkeypatch, level, fcw=24.002):
    monkeypatch.setattr(dtc_spur, "fine_curve", lambda folder: (CURVE, 12.0))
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
        raise dtcmeas.MeasureError("ngspice failed on dtc_fine")

    monkeypatch.setattr(dtc_spur, "fine_curve", broken)
    assert dtc_spur.main(["--run", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "ngspice failed" in captured.err
    assert "PASS" not in captured.out


def test_missing_parameter_file_exits_non_zero(monkeypatch, tmp_path):
    fake_run(monkeypatch, -40.0)
    monkeypatch.setattr(dtc_spur, "PARAMS", str(tmp_path / "missing.txt"))
    assert dtc_spur.main(["--run", str(tmp_path)]) == 1


# the fine-code run

def fake_ngspice(monkeypatch, delay, status=0):
    """Stands in for bench/common/ngrun: writes the edge lines of the fine-only deck."""
    def run(command, **kwargs):
        folder = Path(command[3])
        folder.mkdir(parents=True, exist_ok=True)
        lines = ["Total analysis time (seconds) = 40.5"]
        for n, (tap, fine, polarity) in enumerate(dtc_deck.sequence((0,), tap_ends=False)):
            value = delay(fine)
            whole = int(value // 1)
            lines.append(f"dtc_edge {n} {tap} {fine} {polarity} {whole} {round((value - whole) * 1000)}")
        (folder / "run.log").write_text("\n".join(lines) + "\n")
        return subprocess.CompletedProcess(command, status, "", "ngspice stopped" if status else "")
    monkeypatch.setattr(dtc_spur.subprocess, "run", run)


@pytest.mark.parametrize("lsb", [0.6, 1.2])
def test_fine_curve_from_the_fine_codes(monkeypatch, tmp_path, lsb):
    fake_ngspice(monkeypatch, lambda fine: 400.0 + lsb * fine)
    curve, cpu = dtc_spur.fine_curve(str(tmp_path))
    assert curve == pytest.approx(lsb * np.arange(128), abs=2e-3)
    assert cpu == 40.5
    assert "while n < 14" in (tmp_path / "dtc_fine.sp").read_text()


def test_doubled_bit_shows_in_the_fine_curve(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, lambda fine: 400.0 + 0.6 * fine + 9.6 * ((fine >> 4) & 1))
    curve, _ = dtc_spur.fine_curve(str(tmp_path))
    assert curve[16] - curve[15] == pytest.approx(0.6 + 9.6, abs=0.01)
    assert curve[32] - curve[31] == pytest.approx(0.6 - 9.6, abs=0.01)


def test_failed_fine_run_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, lambda fine: 400.0 + 0.6 * fine, status=1)
    with pytest.raises(dtcmeas.MeasureError, match="ngspice stopped"):
        dtc_spur.fine_curve(str(tmp_path))
