"""The loop bench's main path end to end, with every simulation replaced by a stand-in result, so
that a slip in the reporting after the transistor runs shows in seconds."""
import numpy as np
import pytest

import loop
import looppresets

CYCLES = 40
CODES = {"band": 7, "fine": 300.0, "g": 1.0, "k": 64.0, "w": 0.0, "band_step": 0.0}


def stand_in_cycles(shift):
    trim = np.zeros(CYCLES, dtype=int)
    trim[looppresets.TRIM_ON:looppresets.TRIM_OFF] = 1
    fine = np.where(trim == 1, 300 + shift, 300).astype(float)
    for cycle, share in enumerate((0.25, 0.5, 0.75)):
        fine[looppresets.TRIM_ON + cycle] = 300 + shift * share
        fine[looppresets.TRIM_OFF + cycle] = 300 + shift * (1 - share)
    return {"count": np.full(CYCLES, 24), "expected": np.full(CYCLES, 24), "fine": fine,
            "s": np.arange(CYCLES) % 2, "offset_ps": np.full(CYCLES, 3.0), "lead_ps": np.full(CYCLES, 12.0),
            "trim": trim, "inj_times": np.array([1e-6])}


def stand_in_result(locked):
    return {"start_error_ps": 150.0, "locked_cycles": locked, "settled_cycles": locked, "s_toggles": 20,
            "edge_offset_ps": 3.0, "edge_offset_polarity": 1.0, "power_mw": 40.0, "window_lead_ps": 90.0,
            "window_margin_ps": 160.0, "divider_cycles": [24, 25], "divider_counts": [24, 25],
            "divider_ok": 1, "polarity_ok": 1, "fine_final": 300, "logic_lock": 1}


def stand_in_settling():
    count = np.full(CYCLES - 1, 49)
    count[:3] = 50
    return {"count": count, "expected": np.full(CYCLES - 1, 49), "fine": np.full(CYCLES - 1, 300),
            "s": np.arange(CYCLES - 1) % 2, "error_ps": np.zeros(CYCLES - 1), "start_error_ps": 140.0}


@pytest.fixture
def bench(monkeypatch, tmp_path):
    cosim = tmp_path / "cosim"
    cosim.mkdir()
    for library in ("jorim_cosim.so", "divider_count.so"):
        (cosim / library).write_text("")
    monkeypatch.setattr(loop, "COSIM", str(cosim))
    monkeypatch.setattr(loop, "sources", lambda behavioural: ([".param vdd=1.2 vcc=2.5"], []))
    monkeypatch.setattr(loop, "subckt_ports", lambda files: {})
    monkeypatch.setattr(loop.loopdeck, "top_instance", lambda ports: None)
    monkeypatch.setattr(loop, "relay", lambda *args, **kwargs: 0.0)
    monkeypatch.setattr(loop, "trim_step", lambda *args, **kwargs: 7.9e-12)
    monkeypatch.setattr(looppresets, "use_build", lambda folder: None)
    monkeypatch.setattr(looppresets, "converged_codes", lambda params, folder, fcw: dict(CODES))
    monkeypatch.setattr(loop.loopdeck, "write_preset_file", lambda folder, writes, timed: 10)

    def simulate(self, context, cycles, retry=False):
        self.stop = 1e-6 + cycles * loop.TREF
        self.last_cpu = self.cpu = 60.0
        return self

    monkeypatch.setattr(loop.Run, "simulate", simulate)
    monkeypatch.setattr(loop.Run, "measure",
                        lambda self, *args: (stand_in_result(34), stand_in_cycles(-14.0 if self.name == "step" else 0)))
    monkeypatch.setattr(looppresets, "model_step",
                        lambda *args, **kwargs: (stand_in_cycles(-12.0)["fine"], stand_in_cycles(0)["trim"], None))
    monkeypatch.setattr(looppresets, "model_settling", lambda *args, **kwargs: stand_in_settling())
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    return tmp_path


def run_main(monkeypatch, folder, corner):
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("CORNER", corner)
    monkeypatch.setattr("sys.argv", ["loop.py", "--corner", corner, "--run", str(folder / "run")])
    return loop.main()


def test_the_tt_bench_reports_the_lock_and_the_comparison(bench, monkeypatch, capsys):
    assert run_main(monkeypatch, bench, "tt") == 0
    out = capsys.readouterr().out
    assert "locked_cycles = 34" in out
    assert "model_error_pct = " in out
    assert "code_shift_lsb = -14.000" in out and "model_code_shift_lsb = -12.000" in out
    assert f"\nreference_shift_ps = {loop.FIRST_SHIFT.get('tt', 0.0) * 1e12:.1f}" in out


def test_a_corner_without_the_comparison_still_reports_the_lock(bench, monkeypatch, capsys):
    corner = next(name for name in ("fast", "slow", "tt")
                  if name not in loop.COMPARE_CORNERS and name not in loop.PAIR_CORNERS)
    assert run_main(monkeypatch, bench, corner) == 0
    out = capsys.readouterr().out
    assert "locked_cycles = 34" in out
    assert "model_error_pct" not in out


def short_cycles(fine, leads):
    fine = np.asarray(fine, dtype=float)
    return {"count": np.full(fine.size, 49), "expected": np.full(fine.size, 49), "fine": fine,
            "s": np.arange(fine.size) % 2, "offset_ps": np.full(fine.size, 3.0), "lead_ps": np.asarray(leads, float),
            "trim": np.zeros(fine.size, int), "inj_times": np.array([1e-6])}


# the short run at fast by hand: codes and leads at each injection
FINE = [705, 705, 706, 707, 706, 705, 704, 705, 704, 705, 704, 705, 704]
LEADS = [-13.1, 9.1, 128.2, 55.1, 15.9, -0.6, 13.5, -30.6, 14.1, -29.2, 14.0, -27.0, 17.4]


def pair_bench(monkeypatch, fine, leads, count=None):
    def measure(self, *args):
        cycles = short_cycles(fine, leads)
        if count is not None:
            cycles["count"] = np.asarray(count)
        return stand_in_result(11), cycles
    monkeypatch.setattr(loop.Run, "measure", measure)


def test_the_pair_takes_lock_from_the_model_and_the_rest_from_transistors(bench, monkeypatch, capsys):
    pair_bench(monkeypatch, FINE, LEADS)
    assert run_main(monkeypatch, bench, loop.PAIR_CORNERS[0]) == 0
    out = capsys.readouterr().out
    assert "locked_cycles = 36" in out and "short_locked_cycles = 11" in out
    assert "start_error_ps = 140.000" in out
    assert "edge_offset_ps = 3.000" in out
    assert "count_ok = 1" in out and "correction_right = 8" in out and "correction_wrong = 0" in out
    assert "model_error_pct" not in out


def test_a_pair_whose_decisions_step_the_wrong_way_fails(bench, monkeypatch, capsys):
    pair_bench(monkeypatch, FINE, [-lead for lead in LEADS])
    assert run_main(monkeypatch, bench, loop.PAIR_CORNERS[0]) == 1
    assert "correction_wrong = 8" in capsys.readouterr().out


def test_a_pair_that_miscounts_after_its_start_fails(bench, monkeypatch, capsys):
    count = [49] * len(FINE)
    count[5] = 50
    pair_bench(monkeypatch, FINE, LEADS, count)
    assert run_main(monkeypatch, bench, loop.PAIR_CORNERS[0]) == 1
    assert "count_ok = 0" in capsys.readouterr().out
