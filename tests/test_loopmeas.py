from pathlib import Path

import numpy as np
import pytest

import loopmeas

PS = 1e-12
NS = 1e-9


def square(time, period, delay=0.0, rise_shift=0.0, fall_shift=0.0, amplitude=0.3, edge=20 * PS):
    """Differential square wave starting low; rising edges at delay + k*period + rise_shift,
    falling ones half a period later plus fall_shift."""
    out = np.full(time.shape, -amplitude)
    for k in range(int((time[-1] - delay) / period) + 1):
        rise = delay + k * period + rise_shift
        fall = delay + (k + 0.5) * period + fall_shift
        out += 2 * amplitude * np.clip((time - rise) / edge + 0.5, 0, 1)
        out -= 2 * amplitude * np.clip((time - fall) / edge + 0.5, 0, 1)
    return out


def grid(stop, step=1 * PS):
    return np.arange(0, stop, step)


# raw files

def write_raw(path, names, table, binary=True):
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    header += [f"\t{i}\t{name}\t{'time' if name == 'time' else 'voltage'}" for i, name in enumerate(names)]
    if binary:
        text = "\n".join(header + ["Binary:"]) + "\n"
        path.write_bytes(text.encode() + table.astype("<f8").tobytes())
    else:
        body = []
        for index, row in enumerate(table):
            body.append(f"{index}\t{row[0]:.15e}")
            body += [f"\t{value:.15e}" for value in row[1:]]
        path.write_text("\n".join(header + ["Values:"] + body) + "\n")


@pytest.mark.parametrize("binary", [True, False])
def test_raw_round_trip(tmp_path, binary):
    table = np.array([[0.0, 1.0, -2.0], [1e-12, 1.5, -2.5], [2e-12, 2.0, -3.0]])
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(a)", "i(vvcc)"], table, binary)
    vectors = loopmeas.read_raw(path)
    assert np.allclose(vectors["v(a)"], [1.0, 1.5, 2.0])
    assert np.allclose(vectors["i(vvcc)"], [-2.0, -2.5, -3.0])


def test_raw_cut_short_fails(tmp_path):
    table = np.array([[0.0, 1.0], [1e-12, 2.0]])
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(a)"], table)
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.read_raw(path)


def test_raw_missing_or_garbled_fails(tmp_path):
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.read_raw(tmp_path / "none.raw")
    garbled = tmp_path / "g.raw"
    garbled.write_text("this is not a raw file\n")
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.read_raw(garbled)


# tests/cases/raw_known.raw is written by ngspice from tests/cases/raw_known.sp
KNOWN_RAW = Path(__file__).resolve().parent / "cases" / "raw_known.raw"


def test_raw_from_ngspice():
    vectors = loopmeas.read_raw(KNOWN_RAW)
    assert sorted(vectors) == ["i(vramp)", "time", "v(a)"]
    time = vectors["time"]
    assert time.size == 21 and time[-1] == pytest.approx(1 * NS)
    assert vectors["v(a)"] == pytest.approx(time / NS, abs=1e-12)
    assert vectors["i(vramp)"] == pytest.approx(1e-3 * time / NS, abs=1e-15)


@pytest.mark.parametrize("keep", [-8, -200, 120, 0])
def test_raw_from_ngspice_truncated_fails(tmp_path, keep):
    path = tmp_path / "cut.raw"
    path.write_bytes(KNOWN_RAW.read_bytes()[:keep])
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.read_raw(path)


def test_raw_nan_fails(tmp_path):
    table = np.array([[0.0, 1.0], [1e-12, float("nan")]])
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(a)"], table)
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.read_raw(path)


# edges

def test_crossings_interpolate_and_keep_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([-1.0, 3.0, 1.0, -1.0, -2.0])
    rising, _ = loopmeas.crossings(time, signal, 0.0, +1)
    falling, _ = loopmeas.crossings(time, signal, 0.0, -1)
    assert rising == pytest.approx([0.25])
    assert falling == pytest.approx([2.5])
    both, senses = loopmeas.crossings(time, signal)
    assert list(senses) == [1, -1]


def test_crossings_reject_unequal_lengths():
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.crossings(np.arange(3.0), np.arange(4.0))


# injections and offsets

def loop_waves(offset_rise, offset_fall, period=400 * PS, tref=10 * NS, cycles=4):
    """Ring running at period with injections every tref alternating rising and falling."""
    time = grid(cycles * tref + 2 * NS)
    rec = square(time, period, delay=1 * NS, rise_shift=offset_rise, fall_shift=offset_fall)
    inj_times, sel = [], np.full(time.shape, -0.3)
    inj = np.full(time.shape, -0.3)
    for k in range(cycles):
        # injection k replaces a rising edge when k is even, a falling one when odd
        edge = 1 * NS + k * tref + (0 if k % 2 == 0 else period / 2)
        inj_times.append(edge)
        sel[(time > edge - 50 * PS) & (time < edge + 100 * PS)] = 0.3
        level = 0.3 if k % 2 == 0 else -0.3
        near = (time > edge - 3 * NS) & (time < edge + 3 * NS)
        inj[near] = -level + 2 * level * np.clip((time[near] - edge) / (20 * PS) + 0.5, 0, 1)
    return time, rec, inj, sel, np.array(inj_times)


@pytest.mark.parametrize("rise, fall", [(3 * PS, -5 * PS), (-5 * PS, 3 * PS)])
def test_offsets_by_polarity(rise, fall):
    time, rec, inj, sel, expected = loop_waves(rise, fall)
    times, directions = loopmeas.injections(time, inj, sel)
    assert times == pytest.approx(expected, abs=0.5 * PS)
    assert list(directions) == [1, -1, 1, -1]
    offsets = loopmeas.edge_offsets(time, rec, times, directions)
    assert offsets[directions == 1] == pytest.approx(rise, abs=0.5 * PS)
    assert offsets[directions == -1] == pytest.approx(fall, abs=0.5 * PS)
    worst, polarity = loopmeas.largest_offset(offsets, directions)
    assert worst == pytest.approx(5 * PS, abs=0.5 * PS)
    assert polarity == (1 if abs(rise) > abs(fall) else -1)


def test_largest_offset_sees_cancelling_polarities():
    # +6 ps on every rising injection and -6 ps on every falling one average to zero
    offsets = np.array([6, -6, 6, -6]) * PS
    worst, _ = loopmeas.largest_offset(offsets, np.array([1, -1, 1, -1]))
    assert worst == pytest.approx(6 * PS)


def test_largest_offset_rejects_empty():
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.largest_offset(np.array([]), np.array([]))


def test_offset_sign_is_ring_minus_injection():
    time, rec, inj, sel, _ = loop_waves(7 * PS, 7 * PS)
    times, directions = loopmeas.injections(time, inj, sel)
    offsets = loopmeas.edge_offsets(time, rec, times, directions)
    assert np.all(offsets > 6 * PS)


def test_empty_window_fails():
    time, rec, inj, sel, _ = loop_waves(0, 0)
    inj[:] = -0.3
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.injections(time, inj, sel)


def test_half_period_counts():
    period, tref = 400 * PS, 10 * NS
    time = grid(4 * tref)
    rec = square(time, period, delay=1 * NS)
    inj_times = 1 * NS + tref * np.arange(3)
    counts = loopmeas.half_period_counts(time, rec, inj_times, period)
    assert list(counts) == [50, 50]


def test_locked_run_counts_from_the_end():
    counts = [48, 49, 49, 50, 49, 49]
    expected = [49, 49, 49, 50, 49, 49]
    fine = [600, 605, 606, 607, 606, 606]
    assert loopmeas.locked_run(counts, expected, fine) == 5
    counts[3] = 51
    assert loopmeas.locked_run(counts, expected, fine) == 2


def test_locked_run_fine_window():
    counts = expected = [49] * 5
    assert loopmeas.locked_run(counts, expected, [590, 600, 604, 596, 600]) == 4
    assert loopmeas.locked_run(counts, expected, [600, 605, 600, 600, 600]) == 3


def test_locked_run_rejects_unequal_lengths():
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.locked_run([49, 49], [49], [600, 600])


def test_toggles_and_expected_counts():
    assert loopmeas.toggles([0, 1, 1, 0, 1]) == 3
    assert list(loopmeas.expected_half_periods(24.515625, [1, 2, 1])) == [49, 50, 49]
    assert list(loopmeas.expected_half_periods(24.0, [0, 0])) == [48, 48]


# divider and power

def test_divider_counts():
    period = 400 * PS
    time = grid(60 * NS)
    tap = square(time, period, delay=0.2 * NS)
    div = np.zeros(time.shape)
    starts = [0.25 * NS]
    for modulus in (24, 25, 24, 25, 24):
        starts.append(starts[-1] + modulus * period)
    for start in starts:
        div[(time >= start) & (time < start + 4 * NS)] = 1.2
    counts, rises = loopmeas.divider_counts(time, tap, div, 0.6)
    assert list(counts) == [24, 25, 24, 25, 24]
    assert rises[0] == pytest.approx(starts[0], abs=1 * PS)


def test_divider_needs_two_cycles():
    time = grid(10 * NS)
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.divider_counts(time, np.sin(time * 1e10), np.zeros(time.shape), 0.6)


def test_average_power_sign_and_scale():
    time = np.linspace(0, 10 * NS, 101)
    supply = np.full(time.shape, -4e-3)
    logic = np.full(time.shape, -1e-3)
    power = loopmeas.average_power(time, [(supply, 2.5), (logic, 1.2)], 2 * NS, 8 * NS)
    assert power == pytest.approx(11.2e-3, rel=1e-9)
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.average_power(time, [(supply, 2.5)], 8 * NS, 2 * NS)


# free-running period

def test_free_period_known_answer():
    time = grid(10 * NS)
    wave = square(time, 408 * PS, delay=37 * PS)
    period = loopmeas.free_period(time, wave, (2 * NS, 10 * NS))
    assert period == pytest.approx(408 * PS, abs=0.05 * PS)


def test_free_period_halves_with_frequency():
    time = grid(10 * NS)
    slow = loopmeas.free_period(time, square(time, 816 * PS), (1 * NS, 10 * NS))
    fast = loopmeas.free_period(time, square(time, 408 * PS), (1 * NS, 10 * NS))
    assert slow / fast == pytest.approx(2.0, rel=1e-3)


def test_free_period_needs_crossings():
    time = grid(2 * NS)
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.free_period(time, square(time, 408 * PS), (1.5 * NS, 2 * NS))
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.free_period(time, np.zeros_like(time), (0, 2 * NS))


# select window

def window_waves(leads, closes_after, period=400 * PS, tref=2 * NS):
    """Injections at 1 ns + k*tref, each a window from -lead to +close; the ring edge half a period on."""
    time = grid(len(leads) * tref + 2 * NS)
    sel = np.full(time.shape, -0.3)
    rec = np.full(time.shape, -0.3)
    injections = []
    for k, (lead, close) in enumerate(zip(leads, closes_after)):
        at = 1 * NS + k * tref
        injections.append(at)
        sel[(time > at - lead) & (time < at + close)] = 0.3
        rec[(time >= at) & (time < at + period / 2)] = 0.3
    return time, sel, rec, np.array(injections)


@pytest.mark.parametrize("order", [1, -1])
def test_window_margins_known_answer_both_orders(order):
    leads = np.array([40, 25]) * PS
    closes = np.array([90, 150]) * PS
    time, sel, rec, injections = window_waves(leads[::order], closes[::order])
    lead, margin = loopmeas.window_margins(time, sel, rec, injections, 400 * PS)
    assert lead == pytest.approx(leads[::order], abs=1.5 * PS)
    # next ring edge 200 ps after each injection
    assert margin == pytest.approx((200 * PS - closes)[::order], abs=1.5 * PS)
    assert lead.min() == pytest.approx(25 * PS, abs=1.5 * PS)
    assert margin.min() == pytest.approx(50 * PS, abs=1.5 * PS)


def test_window_margins_need_a_window():
    time, sel, rec, injections = window_waves([40 * PS], [90 * PS])
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.window_margins(time, np.full(time.shape, -0.3), rec, injections, 400 * PS)


# phase of the ring after one injection

@pytest.mark.parametrize("shift", [-23 * PS, 0.0, 31 * PS])
def test_phase_after_known_shift(shift):
    period = 408 * PS
    time = grid(6 * NS, 0.5 * PS)
    at = 2.0 * NS
    # a train whose rising edges sit shift after at, plus whole periods
    wave = square(time, period, delay=at + shift - 4 * period)
    assert loopmeas.phase_after(time, wave, at, period / 2) == pytest.approx(shift, abs=0.3 * PS)


def test_phase_after_sign_follows_the_train():
    period = 408 * PS
    time = grid(6 * NS, 0.5 * PS)
    early = square(time, period, delay=2.0 * NS - 15 * PS - 4 * period)
    late = square(time, period, delay=2.0 * NS + 40 * PS - 4 * period)
    assert loopmeas.phase_after(time, early, 2.0 * NS, period / 2) < 0
    assert loopmeas.phase_after(time, late, 2.0 * NS, period / 2) > 0


def test_phase_after_too_few_edges_fails():
    period = 408 * PS
    time = grid(3 * NS, 0.5 * PS)
    wave = square(time, period, delay=0.1 * NS)
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.phase_after(time, wave, 2.5 * NS, period / 2)


def test_phase_after_wrong_period_fails():
    period = 408 * PS
    time = grid(8 * NS, 0.5 * PS)
    wave = square(time, period, delay=0.1 * NS)
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.phase_after(time, wave, 2.0 * NS, period)


# step response and the model comparison

def bang_bang(trim_ps, kt_ps, cycles=48, on=6, off=28, level=613.4, latency=1, trim_step=9.7):
    """Fine codes of a 1 LSB bang-bang loop whose settled code moves by trim_step / kt_ps while the
    trim is out; the decision sees the code latency cycles late."""
    trim = np.array([1 if on <= k < off else 0 for k in range(cycles)])
    fine = [int(level)]
    for k in range(1, cycles):
        seen = fine[max(0, k - 1 - latency)]
        target = level - trim[k] * trim_step / kt_ps if trim_ps else level
        fine.append(fine[-1] - 1 if seen > target else fine[-1] + 1)
    return np.array(fine), trim


def test_step_response_known_answer():
    fine, trim = bang_bang(True, 0.6)
    response = loopmeas.step_response(fine, trim, 3)
    assert response["shift"] == pytest.approx(-9.7 / 0.6, abs=1.5)
    assert 1.0 <= response["span"] <= 3.0
    assert 11 <= response["settle"] <= 17
    assert 6 <= response["back"] <= 11


def test_step_response_sign_follows_the_step():
    fine, trim = bang_bang(True, 0.6)
    response = loopmeas.step_response(2 * fine[0] - fine, trim, 3)
    assert response["shift"] == pytest.approx(9.7 / 0.6, abs=1.5)
    assert 6 <= response["back"] <= 11


def test_model_with_twice_the_slope_fails():
    transistors = loopmeas.step_response(*bang_bang(True, 0.6), 3)
    steep = loopmeas.step_response(*bang_bang(True, 1.2), 3)
    error, _ = loopmeas.model_error(transistors, steep)
    assert error > 20
    error, _ = loopmeas.model_error(steep, transistors)
    assert error > 20


def test_model_with_the_same_slope_agrees():
    transistors = loopmeas.step_response(*bang_bang(True, 0.6), 3)
    model = loopmeas.step_response(*bang_bang(True, 0.6, level=600.7), 3)
    error, _ = loopmeas.model_error(transistors, model)
    assert error < 10


@pytest.mark.parametrize("trim", [[0] * 48, [1 if 6 <= k < 28 else 0 for k in range(47)],
                                  [1 if k >= 6 else 0 for k in range(48)],
                                  [1 if 1 <= k < 28 else 0 for k in range(48)]])
def test_step_response_needs_out_and_back(trim):
    fine, _ = bang_bang(True, 0.6)
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.step_response(fine, trim, 3)


def test_step_response_ending_before_half_way_back():
    fine, trim = bang_bang(True, 0.6)
    response = loopmeas.step_response(fine[:33], trim[:33], 3)
    assert response["back"] is None
    whole = loopmeas.step_response(fine, trim, 3)
    error, part = loopmeas.model_error(response, whole)
    assert error == 0 and part in ("shift", "settle")
    # the model must reach every figure that the transistors reach
    with pytest.raises(loopmeas.MeasureError, match="back"):
        loopmeas.model_error(whole, response)


def test_model_error_needs_a_transistor_figure():
    zero = {"shift": 0.0, "settle": 15, "back": 9}
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.model_error(zero, {"shift": -16.0, "settle": 15, "back": 9})


def test_settling_figures_count_the_locked_tail():
    count = np.array([50, 50, 49, 49, 49, 49])
    result = loopmeas.settling_figures({"count": count, "expected": np.full(6, 49),
                                        "fine": np.array([300, 301, 301, 300, 301, 300]),
                                        "s": np.array([0, 1, 1, 0, 1, 1])})
    assert result == {"locked_cycles": 4, "s_toggles": 2}


def test_settling_figures_without_lock_give_no_toggles():
    result = loopmeas.settling_figures({"count": np.array([48, 50, 50]), "expected": np.full(3, 49),
                                        "fine": np.array([300, 300, 300]), "s": np.array([0, 1, 0])})
    assert result == {"locked_cycles": 0}


def test_settling_figures_reject_unequal_lengths():
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.settling_figures({"count": np.array([49, 49]), "expected": np.full(3, 49),
                                   "fine": np.array([300, 300, 300]), "s": np.array([0, 1, 0])})


def clock_and_ring(leads, period=400e-12):
    """A TDC clock rising 20 ps after each injection and a ring edge the given lead before it."""
    time = np.linspace(0, 12e-9, 120001)
    clk = -np.ones_like(time)
    rec = -np.ones_like(time)
    injections = 1e-9 + np.arange(len(leads)) * 1e-9
    for at, lead in zip(injections, leads):
        clk[(time >= at + 20e-12) & (time < at + 0.5 * period)] = 1.0
        rec[(time >= at + 20e-12 - lead) & (time < at + 0.5 * period)] = 1.0
    return time, rec, clk, injections


@pytest.mark.parametrize("leads", [(12e-12, -25e-12, 3e-12), (-25e-12, 12e-12, -3e-12)])
def test_sampling_leads_known_answer_both_orders(leads):
    time, rec, clk, injections = clock_and_ring(leads)
    assert loopmeas.sampling_leads(time, rec, clk, injections, 400e-12) == pytest.approx(leads, abs=0.2e-12)


def test_sampling_leads_need_a_clock_near_each_injection():
    time, rec, clk, injections = clock_and_ring((5e-12, 5e-12))
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.sampling_leads(time, rec, clk, np.append(injections, 8e-9), 400e-12)
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.sampling_leads(time, rec, -np.ones_like(time), injections, 400e-12)


def test_correction_signs_known_answer():
    # a lead (ring fast) at k steps the code down between k + 1 and k + 2; no step at k = 3, a lead
    # inside the aperture at k = 4 and a wrong step at k = 5
    leads = [10, -10, 10, -10, 1, 10, 0, 0]
    fine = [500, 500, 499, 500, 499, 499, 498, 499]
    assert loopmeas.correction_signs(leads, fine, 0, 3) == (3, 1)
    assert loopmeas.correction_signs(leads, fine, 1, 3) == (2, 1)


def test_correction_signs_catch_a_lag_of_one():
    leads = [10, -10, 10, -10, 10, -10, 10, -10]
    answered = [500, 500, 499, 500, 499, 500, 499, 500]
    assert loopmeas.correction_signs(leads, answered, 0, 3) == (6, 0)
    one_early = [500, 499, 500, 499, 500, 499, 500, 499]
    assert loopmeas.correction_signs(leads, one_early, 0, 3) == (0, 6)


def test_correction_signs_reject_unequal_lengths():
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.correction_signs([10, -10], [500, 500, 499], 0, 3)


# aim onto the ring's own edge

def own_edges(first, period, count):
    """Alternating edges of a free ring from a rising one at first."""
    edges = first + np.arange(count) * period / 2
    return edges, np.where(np.arange(count) % 2 == 0, 1, -1)


@pytest.mark.parametrize("direction, expected", [(-1, 3.15e-9), (+1, 2.95e-9)])
def test_own_edge_carries_the_last_edge_before_the_injection_on(direction, expected):
    # own edges up to 2.75 ns, and an injection at 3.035 ns that pulls the ones after
    edges, senses = own_edges(0.55e-9, 0.4e-9, 20)
    kept = edges < 2.8e-9
    at = loopmeas.own_edge(edges[kept], senses[kept], direction, 3.035e-9, 0.4e-9, 2.9e-9)
    assert at == pytest.approx(expected, abs=0.01 * PS)


def test_own_edge_takes_a_measured_edge_after_the_start():
    edges, senses = own_edges(2.0e-9, 0.4e-9, 20)
    at = loopmeas.own_edge(edges, senses, +1, 4.5e-9, 0.4e-9, 3.0e-9)
    assert at == pytest.approx(3.2e-9)
    # edges less than half a period before the injection are the injection's already
    assert loopmeas.own_edge(edges, senses, +1, 3.3e-9, 0.4e-9, 3.0e-9) == pytest.approx(3.2e-9)


@pytest.mark.parametrize("edges, senses, period", [
    (np.array([2.0e-9, 1.8e-9]), np.array([1, -1]), 0.4e-9),
    (np.array([2.0e-9, np.nan]), np.array([1, -1]), 0.4e-9),
    (np.array([2.0e-9, 2.2e-9]), np.array([1, -1]), 0.0),
    (np.array([2.9e-9, 3.1e-9]), np.array([1, -1]), 0.4e-9),
    (np.array([2.0e-9, 2.2e-9]), np.array([1]), 0.4e-9),
])
def test_own_edge_refuses_garbled_edges(edges, senses, period):
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.own_edge(edges, senses, +1, 3.0e-9, period, 3.0e-9)
