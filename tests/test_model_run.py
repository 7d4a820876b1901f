import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import modelmeas  # noqa: E402
import run  # noqa: E402
from modelmeas import ModelError  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "model_params_tt.txt"
PRESETS = {"band": 13, "fine": 645.75, "g": 630.0, "k": 58.3, "w": -3.5, "band_step": 354}


@pytest.fixture(scope="module")
def binary():
    return run.build()


def test_cold_start_locks_with_s_toggling(binary, tmp_path):
    trace = tmp_path / "cold.trace"
    figures, _ = run.run_model(PARAMS, tmp_path, "cold", {"fcw": "24.515625", "cycles": 36000, "trace": trace})
    assert figures["final_lock"] == 1 and figures["lock_losses"] == 0
    assert figures["count"] in (1023, 1024, 1025)
    data = modelmeas.read_trace(trace)
    locked = data["lock"] > 0
    assert np.count_nonzero(locked) > 1000
    # a[k] is 1 on 31 of 32 edges at this channel, so s toggles on nearly every edge
    toggles = np.count_nonzero(np.diff(data["s"][locked]) != 0)
    assert toggles > 0.9 * np.count_nonzero(locked)
    assert np.all(data["half_periods"][locked] == data["expected"][locked])
    assert np.all(np.isin(data["half_periods"][locked], (49, 50)))
    # the ring's own edge sits at the TDC's sampling instant, 24.1 ps after the injected edge
    assert np.median(data["error_ps"][locked]) == pytest.approx(24.1, abs=2.0)


def test_preset_start_locks_within_a_window(binary, tmp_path):
    trace = tmp_path / "preset.trace"
    arguments = run.preset_arguments(PRESETS)
    arguments.update({"fcw": "24.515625", "cycles": 1500, "trace": trace, "step_ps": 143, "step_after": 8})
    figures, _ = run.run_model(PARAMS, tmp_path, "preset", arguments)
    data = modelmeas.read_trace(trace)
    assert modelmeas.lock_time_us(data, 10000.0) == pytest.approx(10.3, abs=0.2)
    assert modelmeas.step_error_ps(data, figures["inj_cycle"] + 9) == pytest.approx(-143, abs=3)


def params_without(tmp_path, key, replacement=None):
    lines = []
    for line in PARAMS.read_text().splitlines():
        if line.split() and line.split()[0] == key:
            if replacement is None:
                continue
            line = replacement
        lines.append(line)
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("key, replacement", [("dtc_fine_ps", None), ("ring_step_tau_ps", "ring_step_tau_ps fast"),
                                              ("mux_offset_ps", "mux_offset_ps -29.2"),
                                              ("corner", "corner tt\nring_gain_ghz 1")])
def test_bad_parameter_file_stops_the_model(binary, tmp_path, key, replacement):
    params = params_without(tmp_path, key, replacement)
    with pytest.raises(ModelError):
        run.run_model(params, tmp_path, "bad", {"fcw": "24.515625", "cycles": 100})


def test_missing_parameter_file_stops_the_model(binary, tmp_path):
    with pytest.raises(ModelError):
        run.run_model(tmp_path / "none.txt", tmp_path, "none", {"fcw": "24.515625", "cycles": 100})
