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
            "s": np.arange(CYCLES) % 2, "offset_ps": np.full(CYCLES, 3.0), "trim": trim,
            "inj_times": np.array([1e-6])}


def stand_in_result(locked):
    return {"start_error_ps": 150.0, "locked_cycles": locked, "settled_cycles": locked, "s_toggles": 20,
            "edge_offset_ps": 3.0, "edge_offset_polarity": 1.0, "power_mw": 40.0, "window_lead_ps": 90.0,
            "window_margin_ps": 160.0, "divider_cycles": [24, 25], "divider_counts": [24, 25],
            "divider_ok": 1, "polarity_ok": 1, "fine_final": 300, "logic_lock": 1}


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


def test_a_corner_without_the_comparison_still_reports_the_lock(bench, monkeypatch, capsys):
    corner = next(name for name in ("fast", "slow", "tt") if name not in loop.COMPARE_CORNERS)
    assert run_main(monkeypatch, bench, corner) == 0
    out = capsys.readouterr().out
    assert "locked_cycles = 34" in out
    assert "model_error_pct" not in out
