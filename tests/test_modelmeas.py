import math

import numpy as np
import pytest

import modelmeas
from modelmeas import ModelError

PERIOD_PS = 407.9
REF_HZ = 100e6


def modulated(amplitudes_ps, frequencies_hz, count=1 << 16, period_ps=PERIOD_PS, drift_ps=0.0):
    """Rising edges with sinusoidal time modulation, optionally on a slow period error."""
    index = np.arange(count, dtype=float)
    edges = index * (period_ps + drift_ps) + 1234.5
    for amplitude, frequency in zip(amplitudes_ps, frequencies_hz):
        edges += amplitude * np.sin(2 * np.pi * frequency * index * period_ps * 1e-12 + 0.3)
    return edges


def expected_dbc(amplitude_ps, period_ps=PERIOD_PS):
    return 20 * math.log10(math.pi * amplitude_ps / period_ps)


# spurs

def test_known_sinusoid_level():
    edges = modulated([1.0], [1.3217e6])
    level, frequency = modelmeas.worst_spur(edges, REF_HZ, 30e3)
    assert level == pytest.approx(expected_dbc(1.0), abs=0.5)
    assert frequency == pytest.approx(1.3217e6, rel=0.01)
    assert modelmeas.line_dbc(edges, 1.3217e6) == pytest.approx(expected_dbc(1.0), abs=0.5)


def test_twice_the_amplitude_is_six_db():
    small = modelmeas.line_dbc(modulated([0.5], [2.71e6]), 2.71e6)
    large = modelmeas.line_dbc(modulated([1.0], [2.71e6]), 2.71e6)
    assert large - small == pytest.approx(6.02, abs=0.2)


def test_straight_line_removed():
    edges = modulated([], [], drift_ps=0.37)
    level, _ = modelmeas.worst_spur(edges, REF_HZ, 30e3)
    assert level < -100


def test_sinusoid_on_a_period_error():
    edges = modulated([1.0], [0.75e6], drift_ps=2.5)
    level, _ = modelmeas.worst_spur(edges, REF_HZ, 30e3)
    assert level == pytest.approx(expected_dbc(1.0), abs=0.5)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_spur_picks_the_larger_in_either_order(order):
    amplitudes = [0.2, 1.0] if order else [1.0, 0.2]
    frequencies = [0.9e6, 4.3e6] if order else [4.3e6, 0.9e6]
    level, frequency = modelmeas.worst_spur(modulated(amplitudes, frequencies), REF_HZ, 30e3)
    assert frequency == pytest.approx(frequencies[amplitudes.index(1.0)], rel=0.01)
    assert level == pytest.approx(expected_dbc(1.0), abs=0.5)


def test_reference_line_is_left_to_its_own_row():
    edges = modulated([3.0, 0.1], [REF_HZ, 1.7e6])
    level, frequency = modelmeas.worst_spur(edges, REF_HZ, 30e3)
    assert frequency == pytest.approx(1.7e6, rel=0.01)
    assert modelmeas.line_dbc(edges, REF_HZ) == pytest.approx(expected_dbc(3.0), abs=0.5)


def test_close_in_band_leaves_out_higher_lines():
    edges = modulated([3.0, 0.5], [620e6, 1.9e6])
    level, frequency = modelmeas.worst_spur(edges, REF_HZ, 30e3, REF_HZ / 2)
    assert frequency == pytest.approx(1.9e6, rel=0.01)
    assert level == pytest.approx(expected_dbc(0.5), abs=0.5)
    assert modelmeas.worst_spur(edges, REF_HZ, 30e3)[1] == pytest.approx(620e6, rel=0.01)


def test_line_outside_the_spectrum_fails():
    with pytest.raises(ModelError):
        modelmeas.line_dbc(modulated([1.0], [1e6]), 5e9)


# worst of channels

@pytest.mark.parametrize("figures, channel", [({24.0: 10.3, 24.01: 20.6}, 24.01),
                                              ({24.0: 20.6, 24.01: 10.3}, 24.0)])
def test_worst_in_either_order(figures, channel):
    assert modelmeas.worst(figures) == (max(figures.values()), channel)


def test_worst_of_nothing_fails():
    with pytest.raises(ModelError):
        modelmeas.worst({})


def test_worst_of_a_nan_fails():
    with pytest.raises(ModelError):
        modelmeas.worst({24.0: float("nan"), 24.01: 1.0})


# traces

def trace(cycles=3000, inj_from=10, lock_from=1034, error=24.0):
    count = len(modelmeas.TRACE_COLUMNS)
    table = np.zeros((cycles, count))
    column = {name: i for i, name in enumerate(modelmeas.TRACE_COLUMNS)}
    table[:, column["cycle"]] = np.arange(cycles)
    table[inj_from:, column["inj"]] = 1
    table[lock_from:, column["lock"]] = 1
    table[inj_from + 1:, column["half_periods"]] = 49
    table[inj_from + 1:, column["expected"]] = 49
    table[:, column["error_ps"]] = error
    return {name: table[:, i].copy() for i, name in enumerate(modelmeas.TRACE_COLUMNS)}


def test_lock_time_from_injection_on():
    assert modelmeas.lock_time_us(trace(), 10000.0) == pytest.approx(10.24)
    assert modelmeas.lock_time_us(trace(inj_from=100, lock_from=2148), 10000.0) == pytest.approx(20.48)


def test_lock_time_needs_lock():
    with pytest.raises(ModelError):
        modelmeas.lock_time_us(trace(lock_from=5000), 10000.0)
    with pytest.raises(ModelError):
        modelmeas.lock_time_us(trace(inj_from=5000), 10000.0)


def test_step_error_sign():
    data = trace()
    data["error_ps"][20:] = 24.0 - 140.0
    assert modelmeas.step_error_ps(data, 20) == pytest.approx(-140.0)
    with pytest.raises(ModelError):
        modelmeas.step_error_ps(data, 99999)


def test_no_slip_in_a_clean_trace():
    assert modelmeas.count_slips(trace(), 100, 2999, PERIOD_PS) == 0


def test_count_off_by_a_period_is_a_slip():
    data = trace()
    data["half_periods"][500] = 51
    data["half_periods"][2000] = 47
    assert modelmeas.count_slips(data, 100, 2999, PERIOD_PS) == 2
    assert modelmeas.count_slips(data, 1000, 2999, PERIOD_PS) == 1


def test_edge_error_beyond_half_a_period_is_a_slip():
    data = trace()
    data["error_ps"][700] = 24.0 + 0.6 * PERIOD_PS
    data["error_ps"][900] = 24.0 - 0.4 * PERIOD_PS
    assert modelmeas.count_slips(data, 100, 2999, PERIOD_PS) == 1


def test_slips_outside_the_trace_fail():
    with pytest.raises(ModelError):
        modelmeas.count_slips(trace(), 5000, 6000, PERIOD_PS)


def write_trace(path, data):
    table = np.column_stack([data[name] for name in modelmeas.TRACE_COLUMNS])
    np.savetxt(path, table, fmt="%.4f")


def test_trace_round_trip(tmp_path):
    path = tmp_path / "run.trace"
    write_trace(path, trace())
    assert modelmeas.lock_time_us(modelmeas.read_trace(path), 10000.0) == pytest.approx(10.24)


def test_garbled_trace_fails(tmp_path):
    path = tmp_path / "run.trace"
    write_trace(path, trace())
    text = path.read_text().splitlines()
    text[5] = text[5].replace("24.0000", "x")
    path.write_text("\n".join(text))
    with pytest.raises(ModelError):
        modelmeas.read_trace(path)
    path.write_text("1 2 3\n4 5 6\n")
    with pytest.raises(ModelError):
        modelmeas.read_trace(path)
    with pytest.raises(ModelError):
        modelmeas.read_trace(tmp_path / "missing.trace")


# edge files and figures

def test_edges_read(tmp_path):
    path = tmp_path / "run.edges"
    np.savetxt(path, modulated([1.0], [1e6], count=4096), fmt="%.6f")
    assert modelmeas.read_edges(path).size == 4096


@pytest.mark.parametrize("text", ["", "12.5\n13.0\n", "\n".join(["1.0", "oops"] + ["2"] * 100),
                                  "\n".join(str(float(i)) for i in range(100, 0, -1))])
def test_garbled_edges_fail(tmp_path, text):
    path = tmp_path / "run.edges"
    path.write_text(text)
    with pytest.raises(ModelError):
        modelmeas.read_edges(path)


def test_missing_edges_fail(tmp_path):
    with pytest.raises(ModelError):
        modelmeas.read_edges(tmp_path / "none.edges")


def test_figures_read():
    text = "- note\nrun.band = 13\nrun.fine = 645.75\nrun.done = 1\n"
    figures = modelmeas.read_figures(text)
    assert figures == {"band": 13.0, "fine": 645.75, "done": 1.0}
    assert modelmeas.require(figures, ["fine", "band"]) == [645.75, 13.0]


@pytest.mark.parametrize("text", ["run.band = 13\n", "run.band = 13\nrun.done = 0\n",
                                  "run.band = thirteen\nrun.done = 1\n", "run.band 13\nrun.done = 1\n", ""])
def test_garbled_figures_fail(text):
    with pytest.raises(ModelError):
        modelmeas.read_figures(text)


def test_missing_figure_fails():
    with pytest.raises(ModelError):
        modelmeas.require({"band": 13.0, "done": 1.0}, ["band", "fine"])
