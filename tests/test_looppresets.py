import numpy as np
import pytest

import loop
import looppresets
import modelmeas
from loopdeck import LoopError

CODES = {"band": 13, "fine": 613.0, "g": 657.5625, "k": 61.1875, "w": -0.90625, "band_step": 336}


@pytest.fixture
def params(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("corner tt\ntemp_c 27\nref_period_ps 10000\n")
    return str(path)


def test_converged_codes_come_from_a_cold_start_at_the_corner_temperature(monkeypatch, params):
    calls = []

    def converge(path, folder, fcw, temp_c):
        calls.append((fcw, temp_c))
        return dict(CODES)

    monkeypatch.setattr(looppresets.model_run, "converge", converge)
    assert looppresets.converged_codes(params, "unused", 24.515625) == CODES
    assert calls == [(24.515625, 27.0)]


@pytest.mark.parametrize("name, value", [("band", 64), ("fine", -1.0), ("band_step", 0), ("g", 0.0),
                                         ("k", float("nan"))])
def test_converged_codes_out_of_range_fail(monkeypatch, params, name, value):
    monkeypatch.setattr(looppresets.model_run, "converge", lambda *args: dict(CODES, **{name: value}))
    with pytest.raises(LoopError, match=name):
        looppresets.converged_codes(params, "unused", 24.515625)


def test_a_cold_start_out_of_lock_fails(monkeypatch, params):
    def converge(*args):
        raise modelmeas.ModelError("cold start at 24.515625 and 27 C did not end in lock")

    monkeypatch.setattr(looppresets.model_run, "converge", converge)
    with pytest.raises(LoopError, match="did not end in lock"):
        looppresets.converged_codes(params, "unused", 24.515625)


def test_gears_of_the_two_runs():
    assert looppresets.lock_gain() == 0x830
    assert looppresets.compare_gain() == 0x800


def fake_model(tmp_path, inj_cycle=41, on=48, off=70, rows=None):
    """A run_model stand-in that writes a trace whose fine code steps down by 16 while the trim is out."""
    def run_model(params, folder, name, arguments):
        assert arguments["trim_on"] == looppresets.TRIM_ON and arguments["trim_off"] == looppresets.TRIM_OFF
        assert arguments["loop_gain"] == "800" and arguments["start"] == "preset"
        assert arguments["trim_ps"] == "9.7000"
        table = np.zeros((rows or 200, len(modelmeas.TRACE_COLUMNS)))
        table[:, 0] = np.arange(table.shape[0])
        table[:, 5] = 613.02 - 16 * ((table[:, 0] >= on + 2) & (table[:, 0] < off + 2))
        np.savetxt(arguments["trace"], table)
        return {"inj_cycle": inj_cycle, "trim_on_cycle": on, "trim_off_cycle": off}, 0.1
    return run_model


def test_model_step_gives_codes_and_trim_from_injection_on(monkeypatch, tmp_path, params):
    monkeypatch.setattr(looppresets.model_run, "run_model", fake_model(tmp_path))
    fine, trim, _ = looppresets.model_step(params, str(tmp_path), 24.515625, CODES, looppresets.compare_gain(),
                                           9.7e-12)
    assert fine.size == trim.size == looppresets.TRIM_OFF + looppresets.MODEL_TAIL
    assert list(np.nonzero(np.diff(trim))[0] + 1) == [7, 29]
    assert fine[0] == 613 and fine[9] == 597 and fine[31] == 613


def test_model_step_with_a_short_trace_fails(monkeypatch, tmp_path, params):
    monkeypatch.setattr(looppresets.model_run, "run_model", fake_model(tmp_path, rows=100))
    with pytest.raises(LoopError, match="misses cycles"):
        looppresets.model_step(params, str(tmp_path), 24.515625, CODES, looppresets.compare_gain(), 9.7e-12)


def test_model_step_without_a_trim_change_fails(monkeypatch, tmp_path, params):
    monkeypatch.setattr(looppresets.model_run, "run_model", fake_model(tmp_path, on=-1))
    with pytest.raises(LoopError, match="trim"):
        looppresets.model_step(params, str(tmp_path), 24.515625, CODES, looppresets.compare_gain(), 9.7e-12)


def test_comparison_gives_no_error_when_the_step_hides_in_the_limit_cycle(capsys):
    trim = np.array([1 if 6 <= k < 28 else 0 for k in range(44)])
    fine = np.where(np.arange(44) % 4 < 2, 600, 602) - 3 * np.roll(trim, 3)
    reason = loop.compare({"fine": fine, "trim": trim}, fine, trim, 9.7e-12)
    assert "limit cycle" in reason
    printed = capsys.readouterr().out
    assert "shift_over_limit_cycle = 1.17" in printed
    assert "model_error_pct" not in printed


def test_comparison_prints_the_model_error(capsys):
    trim = np.array([1 if 6 <= k < 28 else 0 for k in range(44)])
    fine = np.where(np.arange(44) % 4 < 2, 600, 601) - 16 * np.roll(trim, 2)
    model = np.where(np.arange(44) % 4 < 2, 600, 601) - 8 * np.roll(trim, 2)
    assert loop.compare({"fine": fine, "trim": trim}, model, trim, 9.7e-12) is None
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert 45 < float(printed["model_error_pct"]) < 55
    assert printed["model_error_part"] == "shift"


def fake_settling(inj_cycle=41, rows=200, step_error=-140.5):
    """A run_model stand-in whose trace locks three cycles after injection-on."""
    def run_model(params, folder, name, arguments):
        assert arguments["step_after"] == loop.loopdeck.STEP_EDGE - loop.loopdeck.INJECTION_EDGE
        assert arguments["step_ps"] == "140.0000" and arguments["start"] == "preset"
        table = np.zeros((rows, len(modelmeas.TRACE_COLUMNS)))
        columns = {name: index for index, name in enumerate(modelmeas.TRACE_COLUMNS)}
        table[:, columns["cycle"]] = np.arange(rows)
        table[:, columns["fine"]] = 613.02
        table[:, columns["expected"]] = 49
        table[:, columns["half_periods"]] = np.where(np.arange(rows) < inj_cycle + 4, 50, 49)
        table[:, columns["s"]] = np.arange(rows) % 2
        table[:, columns["error_ps"]] = np.where(np.arange(rows) == inj_cycle + arguments["step_after"] + 1,
                                                 step_error, 12.0)
        np.savetxt(arguments["trace"], table)
        return {"inj_cycle": inj_cycle}, 0.1
    return run_model


def test_model_settling_gives_the_cycles_that_the_lock_run_counts(monkeypatch, tmp_path, params):
    monkeypatch.setattr(looppresets.model_run, "run_model", fake_settling())
    cycles = looppresets.model_settling(params, str(tmp_path), 24.515625, CODES, looppresets.lock_gain(),
                                        140e-12, 40)
    assert cycles["count"].size == 39 and cycles["fine"][0] == 613
    assert list(cycles["count"][:4]) == [50, 50, 50, 49]
    assert cycles["start_error_ps"] == pytest.approx(140.5)


def test_model_settling_with_a_short_trace_fails(monkeypatch, tmp_path, params):
    monkeypatch.setattr(looppresets.model_run, "run_model", fake_settling(rows=60))
    with pytest.raises(LoopError, match="misses cycles"):
        looppresets.model_settling(params, str(tmp_path), 24.515625, CODES, looppresets.lock_gain(), 140e-12, 40)


def test_model_settling_without_injection_fails(monkeypatch, tmp_path, params):
    monkeypatch.setattr(looppresets.model_run, "run_model", fake_settling(inj_cycle=-1))
    with pytest.raises(LoopError, match="injection"):
        looppresets.model_settling(params, str(tmp_path), 24.515625, CODES, looppresets.lock_gain(), 140e-12, 40)

