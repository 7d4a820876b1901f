import os

import numpy as np
import pytest

import fitmeas
import loopmeas
from fitmeas import FitError

CASES = os.path.join(os.path.dirname(__file__), "cases")
PARAMS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model", "params")

# a law near the tt ring: 1.685 to 4.08 GHz over 64 bands, fine span 2.85 band steps
LAW = [1.685, 0.028, 2.0e-4, -1.5e-6]
WEIGHT = 2.85 / 1024


def law_points(law=LAW, weight=WEIGHT):
    bands = [0, 13, 26, 38, 51, 63, 14, 14, 14, 14, 14]
    fines = [512] * 6 + [0, 344, 384, 424, 1023]
    freqs = fitmeas.polynomial(law, np.array(bands) + np.array(fines) * weight)
    weights = [1] * 6 + [1, 100, 100, 100, 1]
    return bands, fines, freqs, weights


# ring law

def test_ring_law_recovers_a_known_law():
    coefficients, weight, residuals = fitmeas.ring_law(*law_points())
    assert weight == pytest.approx(WEIGHT, rel=1e-3)
    assert np.allclose(coefficients, LAW, rtol=1e-3, atol=1e-9)
    assert np.max(np.abs(residuals)) < 1e-9


def test_ring_law_tells_a_doubled_fine_weight():
    _, weight, _ = fitmeas.ring_law(*law_points(weight=2 * WEIGHT))
    assert weight == pytest.approx(2 * WEIGHT, rel=1e-3)


def test_ring_law_holds_the_weighted_points_against_a_bend():
    bands, fines, freqs, weights = law_points()
    bent = np.array(freqs)
    bent[0] += 0.05
    bent[5] -= 0.05
    _, _, residuals = fitmeas.ring_law(bands, fines, bent, weights)
    assert np.max(np.abs(residuals[7:10])) < 2e-5
    assert np.max(np.abs(residuals)) > 1e-3


@pytest.mark.parametrize("change", ["short", "nan", "one_band", "zero_weight"])
def test_ring_law_refuses_bad_points(change):
    bands, fines, freqs, weights = (list(v) for v in law_points())
    if change == "short":
        freqs = freqs[:-1]
    elif change == "nan":
        freqs[3] = float("nan")
    elif change == "one_band":
        bands = [14] * len(bands)
    else:
        weights[2] = 0
    with pytest.raises(FitError):
        fitmeas.ring_law(bands, fines, freqs, weights)


def test_operating_point_takes_the_lowest_band_that_reaches_the_target():
    target = fitmeas.polynomial(LAW, 14 + 384 * WEIGHT)
    band, fine = fitmeas.operating_point(LAW, WEIGHT, target)
    assert band == 14 and fine == pytest.approx(384.0, abs=1e-6)
    assert fitmeas.polynomial(LAW, band - 1 + 512 * WEIGHT) < target <= fitmeas.polynomial(LAW, band + 512 * WEIGHT)


def test_operating_point_out_of_reach_fails():
    with pytest.raises(FitError):
        fitmeas.operating_point(LAW, WEIGHT, 9.0)


def test_fine_at_inverts_the_law():
    f = fitmeas.polynomial(LAW, 14 + 287.5 * WEIGHT)
    assert fitmeas.fine_at(LAW, WEIGHT, 14, f) == pytest.approx(287.5, abs=1e-6)
    with pytest.raises(FitError):
        fitmeas.fine_at(LAW, WEIGHT, 14, fitmeas.polynomial(LAW, 17.5))


def test_locked_frequency_sign_and_size():
    # sampling 24 ps after the injected edge and the ring's own edge 25 ps early: the ring must run
    # 49 ps slower over the reference period
    target = 2.4515625e9
    locked = fitmeas.locked_frequency(target, [24e-12, 24e-12], [-20e-12, -30e-12], 10e-9)
    assert locked == pytest.approx(target / 1.0049)
    assert fitmeas.locked_frequency(target, [-5e-12, -5e-12], [5e-12, 5e-12], 10e-9) > target
    with pytest.raises(FitError):
        fitmeas.locked_frequency(target, [24e-12], [-25e-12, -25e-12], 10e-9)


def test_local_slope_and_its_sign():
    assert fitmeas.local_slope([344, 384, 424], [2.440, 2.445, 2.450]) == pytest.approx(0.005 / 40)
    assert fitmeas.local_slope([424, 384, 344], [2.440, 2.445, 2.450]) == pytest.approx(-0.005 / 40)
    with pytest.raises(FitError):
        fitmeas.local_slope([384, 384], [2.44, 2.45])


# temperature

def test_temperature_coefficients_known_answer():
    t1, t2 = -2e-4, 3e-7
    temps = np.array([-40.0, 27.0, 125.0])
    freqs = 2.45 * (1 + t1 * (temps - 27) + t2 * (temps - 27) ** 2)
    assert fitmeas.temperature_coefficients(temps, freqs, 27) == pytest.approx((t1, t2), rel=1e-6)
    # the same law seen from the hot end
    hot = freqs / freqs[2]
    fit1, fit2 = fitmeas.temperature_coefficients(temps[::-1], hot[::-1], 125)
    scale = freqs[1] / freqs[2]
    assert fit1 == pytest.approx((t1 + 2 * 98 * t2) * scale, rel=1e-6)
    assert fit2 == pytest.approx(t2 * scale, rel=1e-6)


@pytest.mark.parametrize("temps, freqs, at", [([-40, 27], [1, 1], 27), ([-40, 27, 125], [1, 1, 1], 60),
                                             ([-40, 27, 27], [1, 1, 1], 27), ([-40, 27, 125], [1, 0, 1], 27)])
def test_temperature_coefficients_refuse_bad_runs(temps, freqs, at):
    with pytest.raises(FitError):
        fitmeas.temperature_coefficients(temps, freqs, at)


# step response

def windows_of(delay, tau, window=1.2e-9, count=12, offset=0.3e-9):
    ends = offset + window * np.arange(1, count + 1)
    return ends, fitmeas.first_order_mean(ends - window, ends, delay, tau)


def test_step_response_known_answer():
    ends, response = windows_of(1.0e-9, 2.0e-9)
    delay, tau, rms = fitmeas.step_response(ends, 180 * response, 180, 1.2e-9)
    assert delay == pytest.approx(1.0e-9, rel=1e-3)
    assert tau == pytest.approx(2.0e-9, rel=1e-3)
    assert rms < 1e-6


def test_step_response_tells_a_doubled_time_constant_and_a_negative_step():
    ends, response = windows_of(0.5e-9, 4.0e-9)
    delay, tau, _ = fitmeas.step_response(ends, -90 * response, -90, 1.2e-9)
    assert tau == pytest.approx(4.0e-9, rel=1e-3)
    assert delay == pytest.approx(0.5e-9, rel=1e-2)


@pytest.mark.parametrize("change", ["short", "zero_final", "nan", "order"])
def test_step_response_refuses_bad_input(change):
    ends, response = windows_of(1e-9, 2e-9)
    final = 1.0
    if change == "short":
        ends, response = ends[:3], response[:3]
    elif change == "zero_final":
        final = 0.0
    elif change == "nan":
        response[4] = np.nan
    else:
        ends = ends[::-1]
    with pytest.raises(FitError):
        fitmeas.step_response(ends, response, final, 1.2e-9)


# ring frequency

def ring_edges(freq=2.45e9, start=0.3e-9, stop=12e-9, creep=0.0):
    """Rising edges of a ring whose frequency rises by creep (a fraction) over the run."""
    edges = [start]
    while edges[-1] < stop:
        edges.append(edges[-1] + 1 / (freq * (1 + creep * edges[-1] / stop)))
    return np.array(edges)


def test_window_frequency_known_answer():
    assert fitmeas.window_frequency(ring_edges(), (6e-9, 12e-9)) == pytest.approx(2.45e9, rel=1e-9)
    assert fitmeas.window_frequency(ring_edges(4.9e9), (6e-9, 12e-9)) == pytest.approx(4.9e9, rel=1e-9)


def test_window_frequency_follows_its_own_window():
    edges = ring_edges(creep=1e-3)
    early = fitmeas.window_frequency(edges, (2e-9, 4e-9))
    late = fitmeas.window_frequency(edges, (10e-9, 12e-9))
    assert late / early - 1 == pytest.approx(2 / 3 * 1e-3, rel=0.05)


@pytest.mark.parametrize("change", ["few", "backwards", "nan", "empty_window"])
def test_window_frequency_refuses_bad_edges(change):
    edges, window = ring_edges(), (6e-9, 12e-9)
    if change == "few":
        window = (6e-9, 7e-9)
    elif change == "backwards":
        edges = edges[::-1]
    elif change == "nan":
        edges[20] = np.nan
    else:
        window = (12e-9, 6e-9)
    with pytest.raises(FitError):
        fitmeas.window_frequency(edges, window)


def test_period_windows_known_answer():
    edges = 1e-9 + 400e-12 * np.arange(20)
    edges[10:] += 3e-12 * np.arange(1, 11)
    ends, periods = fitmeas.period_windows(edges, 1.1e-9, 3)
    assert ends[0] == pytest.approx(edges[4])
    assert periods[0] == pytest.approx(400e-12)
    assert periods[-1] == pytest.approx(403e-12)
    assert len(ends) == (edges.size - 2) // 3


def test_period_windows_refuse_a_short_train():
    with pytest.raises(FitError):
        fitmeas.period_windows(1e-9 + 400e-12 * np.arange(5), 2e-9, 3)


# offsets

def test_mux_offset_sign_and_size():
    half = 204e-12
    rises = 1e-9 + 2 * half * np.arange(60)
    # ring's own edge 20 ps before 49 half-periods from the first injection
    assert fitmeas.mux_offset(6e-9, 6e-9 + 49 * half - 20e-12, rises, 49) == pytest.approx(-20e-12)
    assert fitmeas.mux_offset(6e-9, 6e-9 + 49 * half + 7e-12, rises, 49) == pytest.approx(7e-12)
    # an even count lands a whole number of periods on
    assert fitmeas.mux_offset(6e-9, 6e-9 + 48 * half, rises, 48) == pytest.approx(0, abs=1e-18)


def test_mux_offset_follows_a_creeping_free_run():
    # the free period shrinks by 0.1 % over the run; a fixed period would be 3.7 ps off
    periods = 408e-12 * (1 - 1e-3 * np.linspace(0, 1, 59))
    rises = 1e-9 + np.concatenate([[0], np.cumsum(periods)])
    start = rises[10] + 50e-12
    ideal = np.interp(10 + 50e-12 / periods[10] + 24.5, np.arange(60), rises)
    assert fitmeas.mux_offset(start, ideal - 20e-12, rises, 49) == pytest.approx(-20e-12, abs=1e-15)
    assert abs(ideal - start - 49 * 204e-12) > 3e-12


@pytest.mark.parametrize("rises, count", [(1e-9 + 408e-12 * np.arange(20), 49), (1e-9 + 408e-12 * np.arange(60), 0),
                                          (np.linspace(20e-9, 1e-9, 60), 49)])
def test_mux_offset_refuses_short_or_garbled_free_runs(rises, count):
    with pytest.raises(FitError):
        fitmeas.mux_offset(6e-9, 16e-9, rises, count)


def test_tdc_offset_sign():
    assert fitmeas.tdc_offset(1.024e-9, 1.0e-9, 0.5e-12) == pytest.approx(24.5e-12)
    assert fitmeas.tdc_offset(1.0e-9, 1.024e-9, 0.0) == pytest.approx(-24e-12)


# DTC

def test_cubic_crossings_beat_the_time_step():
    # a bent 20 ps edge sampled every 8 ps, at phases that move against the time grid
    time = np.arange(0, 4e-9, 8e-12)
    cubic, linear = [], []
    for shift in np.linspace(0, 8e-12, 9):
        edge = 1e-9 + shift
        shape = np.tanh((time - edge) / 20e-12)
        wave = shape + 0.5 * shape ** 2
        rising = fitmeas.crossings_cubic(time, wave, 0.0, +1)
        assert rising.size == 1 and fitmeas.crossings_cubic(time, wave, 0.0, -1).size == 0
        cubic.append(abs(rising[0] - edge))
        linear.append(abs(loopmeas.crossings(time, wave, 0.0, +1)[0][0] - edge))
        assert fitmeas.crossings_cubic(time, -wave, 0.0, -1)[0] == pytest.approx(rising[0])
    assert max(cubic) < 0.1e-12
    assert max(cubic) < 0.25 * max(linear)


@pytest.mark.parametrize("change", ["short", "nan", "backwards"])
def test_cubic_crossings_refuse_garbled_waves(change):
    time = np.arange(0, 1e-9, 8e-12)
    wave = np.sin(2 * np.pi * time / 0.4e-9)
    if change == "short":
        wave = wave[:-1]
    elif change == "nan":
        wave[10] = np.nan
    else:
        time = time[::-1]
    with pytest.raises(FitError):
        fitmeas.crossings_cubic(time, wave, 0.0, +1)


def test_edge_delays_pairs_each_reference_edge():
    ref = np.array([0.3, 3.9, 7.5]) * 1e-9
    out = ref + np.array([600, 640, 610]) * 1e-12
    assert fitmeas.edge_delays(ref, out, 3) == pytest.approx([600e-12, 640e-12, 610e-12])


@pytest.mark.parametrize("out", [[0.9, 4.5], [0.9, 4.5, 8.1, 8.2], [0.2, 4.5, 8.1], [4.0, 4.5, 8.1]])
def test_edge_delays_refuses_missing_extra_or_misplaced_edges(out):
    with pytest.raises(FitError):
        fitmeas.edge_delays(np.array([0.3, 3.9, 7.5]) * 1e-9, np.array(out) * 1e-9, 3)


def tables(pedestal=620.0, coarse=38.0, lsb=0.65):
    return pedestal + coarse * np.arange(12), pedestal + coarse + lsb * np.arange(128)


def test_dtc_tables_known_answer():
    pedestal, taps, fines = fitmeas.dtc_tables(*tables())
    assert pedestal == pytest.approx(620.0)
    assert taps[0] == 0 and taps[11] == pytest.approx(11 * 38.0)
    assert fines[0] == 0 and fines[127] == pytest.approx(127 * 0.65)
    assert fines[64] == pytest.approx(64 * 0.65)
    # a coarse step twice as long shows as twice the tap table, and the fine table stays
    _, doubled, same = fitmeas.dtc_tables(*tables(coarse=76.0))
    assert doubled[11] == pytest.approx(2 * taps[11]) and same == pytest.approx(fines)


@pytest.mark.parametrize("change", ["short", "taps_down", "fine_down", "nan", "swapped"])
def test_dtc_tables_refuse_bad_delays(change):
    taps, curve = tables()
    if change == "short":
        curve = curve[:-1]
    elif change == "taps_down":
        taps[5], taps[6] = taps[6], taps[5]
    elif change == "fine_down":
        curve = curve[::-1].copy()
    elif change == "nan":
        curve[40] = np.nan
    else:
        taps, curve = curve, taps
    with pytest.raises(FitError):
        fitmeas.dtc_tables(taps, curve)


# parameter file

def params():
    return {"corner": "tt", "temp_c": 27.0, "ref_period_ps": 10000.0, "ring_f_ghz": LAW,
            "ring_fine_weight": WEIGHT, "ring_tc_per_k": [-2e-4, 3e-7], "ring_fine_hz_per_lsb": 1.3e5,
            "ring_step_delay_ps": 500.0, "ring_step_tau_ps": 3000.0, "mux_offset_ps": [-20.1, -29.2],
            "tdc_offset_ps": [24.0, 24.2], "dtc_pedestal_ps": 620.0, "dtc_tap_ps": list(38.0 * np.arange(12)),
            "dtc_fine_ps": list(0.65 * np.arange(128))}


def test_params_round_trip():
    text = fitmeas.format_params(params(), "generated by model/fit.py")
    assert text.startswith("# generated by model/fit.py\n")
    back = fitmeas.parse_params(text)
    assert back["corner"] == "tt"
    assert back["mux_offset_ps"] == pytest.approx([-20.1, -29.2])
    assert back["dtc_fine_ps"][127] == pytest.approx(0.65 * 127)


@pytest.mark.parametrize("change", ["missing", "count", "nan", "corner", "extra"])
def test_params_writer_refuses_bad_values(change):
    values = params()
    if change == "missing":
        del values["ring_step_tau_ps"]
    elif change == "count":
        values["dtc_tap_ps"] = values["dtc_tap_ps"][:11]
    elif change == "nan":
        values["ring_tc_per_k"] = [float("nan"), 0.0]
    elif change == "corner":
        values["corner"] = "nokit"
    else:
        values["ring_gain"] = 1.0
    with pytest.raises(FitError):
        fitmeas.format_params(values, "x")


@pytest.mark.parametrize("line", ["ring_step_tau_ps 3000 12", "ring_step_tau_ps fast", "ring_gain 1",
                                  "ring_step_tau_ps 3000\nring_step_tau_ps 3000"])
def test_params_reader_refuses_garbled_lines(line):
    text = fitmeas.format_params(params(), "x").replace("ring_step_tau_ps 3000", line)
    with pytest.raises(FitError):
        fitmeas.parse_params(text)


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_generated_files_parse(corner):
    path = os.path.join(PARAMS, f"{corner}.txt")
    text = open(path).read()
    assert text.startswith("# Generated by model/fit.py")
    values = fitmeas.parse_params(text)
    assert values["corner"] == corner


def test_fast_file_names_the_command_that_wrote_it():
    with open(os.path.join(PARAMS, "fast.txt")) as handle:
        first = handle.readline()
    assert "python3 model/fit.py --corner fast" in first


# run cost

RUSAGE = """Total iterations = 5493

Transient iterations = 2460

Transient timepoints = 681

Transient analysis time = 19.8055
"""


def test_rusage_counts_read_in_either_order():
    expected = {"totiter": 5493, "traniter": 2460, "tranpoints": 681}
    assert fitmeas.rusage_counts(RUSAGE) == expected
    assert fitmeas.rusage_counts("\n".join(reversed(RUSAGE.splitlines()))) == expected


def test_rusage_counts_of_a_run_stopped_before_them_are_empty():
    assert fitmeas.rusage_counts("doAnalyses: TRAN:  Timestep too small\n") == {}


@pytest.mark.parametrize("text", ["Total iterations = 54x3\n", "Transient timepoints =\n",
                                  "Total iterations = 1\nTotal iterations = 2\n"])
def test_rusage_counts_refuse_garbled_lines(text):
    with pytest.raises(FitError):
        fitmeas.rusage_counts(text)
