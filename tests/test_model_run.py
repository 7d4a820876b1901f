from pathlib import Path

import numpy as np
import pytest

import modelmeas
import run
from modelmeas import ModelError

ROOT = Path(__file__).resolve().parents[1]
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


def cold_codes(tmp_path, name, fcw, extra=None):
    arguments = {"fcw": fcw, "cycles": 80000}
    arguments.update(extra or {})
    figures, _ = run.run_model(PARAMS, tmp_path, name, arguments)
    assert figures["final_lock"] == 1
    return figures


def test_planted_errors_are_trimmed_by_the_lms(binary, tmp_path):
    clean = cold_codes(tmp_path, "clean", "24.01")
    polarity = cold_codes(tmp_path, "polarity", "24.01", {"polarity_error_ps": 5})
    gain = cold_codes(tmp_path, "gain", "24.01", {"dtc_gain_error_pct": 10})
    # w moves the two polarities apart by 2w DTC steps of about 0.65 ps
    assert polarity["w"] - clean["w"] == pytest.approx(-5 / (2 * 0.6506), abs=0.5)
    assert clean["g"] / gain["g"] == pytest.approx(1.10, abs=0.01)


def ring_slope_ps_per_lsb(fine_code, band):
    """Edge drift a reference period for one fine LSB, from the typical parameter file."""
    words = {line.split()[0]: line.split()[1:] for line in PARAMS.read_text().splitlines()
             if line.split() and not line.startswith("#")}
    poly = np.array([float(v) for v in words["ring_f_ghz"]])
    weight = float(words["ring_fine_weight"][0])
    x = band + fine_code * weight
    frequency = np.polyval(poly[::-1], x)
    slope = np.polyval(np.polyder(poly[::-1]), x) * weight
    return 10000.0 * slope / frequency


def test_trim_step_moves_the_code_by_the_ring_slope(binary, tmp_path):
    trace = tmp_path / "trim.trace"
    arguments = run.preset_arguments(PRESETS)
    arguments.update({"fcw": "24.515625", "cycles": 9000, "trace": trace, "trim_ps": 9.7,
                      "trim_on": 3000, "trim_off": 6000})
    figures, _ = run.run_model(PARAMS, tmp_path, "trim", arguments)
    data = modelmeas.read_trace(trace)
    start = figures["inj_cycle"]
    cycles = data["cycle"] - start
    before = np.median(data["fine"][(cycles > 2000) & (cycles < 3000)])
    during = np.median(data["fine"][(cycles > 5000) & (cycles < 6000)])
    after = np.median(data["fine"][(cycles > 8000)])
    # a later sampling instant needs a slower ring
    assert during - before == pytest.approx(-9.7 / ring_slope_ps_per_lsb(before, PRESETS["band"]), abs=1.5)
    assert after == pytest.approx(before, abs=1.0)


def test_missing_verilator_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(run, "VERILATOR", "noverilator")
    monkeypatch.setattr(run, "BINARY", str(tmp_path / "model_top"))
    monkeypatch.setattr(run, "BUILD", str(tmp_path))
    with pytest.raises(ModelError):
        run.build()


def test_edges_and_the_pull_at_each_injection(binary, tmp_path):
    edges_path = tmp_path / "preset.edges"
    arguments = run.preset_arguments(PRESETS)
    arguments.update({"fcw": "24.515625", "cycles": 6000, "edges": edges_path,
                      "edges_after_lock": 100, "edges_cycles": 4096})
    run.run_model(PARAMS, tmp_path, "edges", arguments)
    edges = modelmeas.read_edges(edges_path)
    assert edges.size == pytest.approx(4096 * 24.515625, abs=3)
    _, period = modelmeas.edge_errors(edges)
    assert period == pytest.approx(10000.0 / 24.515625, rel=1e-6)
    # Each injection pulls the ring forward by the TDC offset less the mux's common skew, a
    # sawtooth of that height at the reference frequency, whose first harmonic reads
    # 20 log10(pull / period) dBc.
    pull = 24.1 - 0.5 * (-20.1 - 29.2)
    assert modelmeas.line_dbc(edges, 100e6) == pytest.approx(20 * np.log10(pull / period), abs=0.5)


def test_forced_ramp_starts_one_band_down_or_else_one_up():
    codes = dict(PRESETS, band_step=343)
    down = run.forced_step_codes(codes, 12, 500.0)
    assert (down["band"], down["fine"]) == (11, 843.0)
    up = run.forced_step_codes(codes, 12, 593.0)
    assert (up["band"], up["fine"]) == (13, 250.0)
    assert down["g"] == PRESETS["g"] and codes["band"] == PRESETS["band"]
    assert run.forced_step_codes(codes, 0, 100.0) is None
    assert run.forced_step_codes(codes, 63, 600.0) is None


def test_parameter_values_are_read_or_refused(tmp_path):
    assert run.param_value(PARAMS, "temp_c") == 27.0
    assert run.ref_period(PARAMS) == 10000.0
    garbled = params_without(tmp_path, "temp_c", "temp_c warm")
    with pytest.raises(ModelError):
        run.param_value(garbled, "temp_c")
    missing = params_without(tmp_path, "temp_c")
    with pytest.raises(ModelError):
        run.param_value(missing, "temp_c")
