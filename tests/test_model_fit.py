import os
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import pytest

import fit as model_fit
import loop
from loop import LoopError


def deck_of(name, params, **keywords):
    """The deck that block_fit hands to its runner."""
    decks = []

    def run(folder, deck, tag):
        decks.append(deck)
        return "freq_ghz = 2.45\n"

    values = loop.block_fit("unused", name, params, ["* header"], [], run=run, **keywords)
    assert values == {"freq_ghz": 2.45}
    return decks[0]


def test_block_fit_keeps_the_nodesets_by_default():
    deck = deck_of("ring/ring_loaded", {"band": 5, "fine": 421})
    assert ".param band=5" in deck and ".param fine=421" in deck
    assert deck.count(".nodeset") == 1
    assert "+ v(xosc.xdac.vba)=1.39" in deck
    assert "noopiter" not in deck


def test_block_fit_drops_every_nodeset_line_and_adds_options():
    deck = deck_of("ring/fine_step", {"band": 5}, options=(".option noopiter gminfactor=100",), nodesets=False)
    assert ".nodeset" not in deck and "xdac.vba" not in deck
    assert ".option noopiter gminfactor=100" in deck
    # the lines after the nodesets stay, continuation lines of other statements too
    assert "ikicks 0 xstep.xring.s1_p" in deck
    assert "+ step_p step_n vcc vdd vdd_io ring_loaded" in deck
    assert deck.index("noopiter") < deck.index(".tran")


def test_block_fit_of_a_missing_bench_fails():
    with pytest.raises(LoopError):
        deck_of("no_such_bench", {})


def test_operating_point_tries_each_code_on_every_path_first():
    tries = model_fit.operating_point_tries(421)
    assert [code for code, _ in tries] == [421] * 3 + [424] * 3 + [418] * 3 + [428] * 3 + [414] * 3
    assert [path[2] for _, path in tries[:3]] == [True, model_fit.NEIGHBOUR, False]
    assert tries[0][1][1] == () and "gminfactor" in tries[2][1][1][0]


def test_operating_point_tries_stay_inside_the_code_range():
    assert [code for code, _ in model_fit.operating_point_tries(1020)][::3] == [1020, 1023, 1017, 1013]


LOG = """Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
Using SPARSE 1.3 as Direct Linear Solver

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                       1.26
band0                                     1.26
fine0                                        0
xosc.xdac.nb                          0.801465
xosc.xdac.xb0.bitb                 4.56197e-08
xosc.xdac.xf0.bitb                        1.26
xosc.xring.xs1.xqa.t                   2.41763
vdd#branch                         -0.00303951

 Reference value :  0.00000e+00
"""


def test_initial_solution_reads_the_nodes_and_leaves_the_branches():
    nodes = model_fit.initial_solution(LOG)
    assert nodes["xosc.xdac.nb"] == 0.801465 and nodes["xosc.xring.xs1.xqa.t"] == 2.41763
    assert len(nodes) == 7 and "vdd#branch" not in nodes
    assert model_fit.initial_solution("Transient solution failed -\nLast Node Voltages\n") == {}


def test_a_log_being_written_gives_its_solution_once_the_table_has_ended():
    assert model_fit.initial_solution(LOG, whole=True) == model_fit.initial_solution(LOG)
    end = LOG.index("vdd#branch")
    # a row cut short, or the last row still without its newline, is not read
    for cut in (LOG.index("0.801465") + 4, end - 1, LOG.index("vdd#branch")):
        assert model_fit.initial_solution(LOG[:cut], whole=True) is None
    assert model_fit.initial_solution(LOG[:LOG.index("Initial")], whole=True) is None


def test_seeded_runs_try_the_nodeset_path_first():
    tries = model_fit.operating_point_tries(421, seeded=True)
    assert [path[2] for _, path in tries[:3]] == [model_fit.NEIGHBOUR, True, False]
    assert [code for code, _ in tries][::3] == [421, 424, 418, 428, 414]


def test_nodesets_take_the_oscillator_and_set_the_code_nodes_afresh():
    lines = model_fit.nodeset_lines(model_fit.initial_solution(LOG), 2, 1)
    assert lines[0].startswith(".nodeset ") and all(line.startswith("+ ") for line in lines[1:])
    text = " ".join(lines)
    assert "v(xosc.xdac.nb)=0.801465" in text and "v(xosc.xring.xs1.xqa.t)=2.41763" in text
    # band 2 clears bit 0 that band 13 set, fine 1 sets it
    assert "v(band0)=0 " in text and "v(xosc.xdac.xb0.bitb)=1.26" in text
    assert "v(fine0)=1.26" in text and "v(xosc.xdac.xf0.bitb)=0 " in text + " "
    assert "v(vdd)" not in text and "branch" not in text


def test_code_nodes_follow_each_bit():
    nodes = model_fit.code_nodes(5, 512, 1.2)
    assert [nodes[f"band{bit}"] for bit in range(6)] == [1.2, 0, 1.2, 0, 0, 0]
    assert nodes["fine9"] == 1.2 and nodes["xosc.xdac.xf9.bitb"] == 0 and nodes["xosc.xdac.xf8.bitb"] == 1.2


OP_FAILURE = "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with xdac.xq1"
LATE_NAN = "doAnalyses: TRAN:  Timestep too small; time = 9.21156e-09, timestep = 1.01975e-23: trouble with xdac.xqca"


def ring_edges(freq=2.45e9, stop=42e-9, step_at=None, step=0.0):
    """Rising edges of a ring whose period changes by step (s) at step_at, settling with 1 ns."""
    edges = [0.3e-9]
    while edges[-1] < stop:
        t = edges[-1]
        change = step * (1 - np.exp(-(t - step_at) / 1e-9)) if step_at is not None and t > step_at else 0.0
        edges.append(t + 1 / freq + change)
    return np.array(edges)


def ring_with(monkeypatch, tmp_path, failures, edges=None):
    """A Ring whose runs fail with the given messages in turn, then give a 2.45 GHz ring."""
    ring = model_fit.Ring(str(tmp_path), model_fit.Runner(1), [], [], -40.0)
    calls = []

    def run_once(name, band, schedule, stop, part, temp, guess, grid, path, announce=False):
        calls.append((schedule[0][1], path[0], grid))
        if len(calls) <= len(failures):
            raise LoopError(failures[len(calls) - 1])
        return ring_edges() if edges is None else edges

    monkeypatch.setattr(ring, "run_once", run_once)
    return ring, calls


def test_ring_moves_to_the_next_path_on_an_operating_point_failure(monkeypatch, tmp_path):
    ring, calls = ring_with(monkeypatch, tmp_path, [OP_FAILURE, OP_FAILURE])
    code, freq = ring.measure(5, 421)
    assert code == 424 and freq == pytest.approx(2.45e9)
    assert calls == [(421, "", 1.0), (421, "_gmin", 1.0), (424, "", 1.0)]
    assert ring.points[5, 424] == (pytest.approx(2.45e9), model_fit.RING_WINDOW)


def test_a_long_run_that_collapses_late_stops_at_once(monkeypatch, tmp_path):
    ring, calls = ring_with(monkeypatch, tmp_path, [OP_FAILURE, LATE_NAN])
    with pytest.raises(model_fit.StepCollapse):
        ring.settle(5, 421, -40.0, 1.0, True)
    assert calls == [(421, "", 1.0), (421, "_gmin", 1.0)]


def test_a_short_run_that_collapses_late_moves_on(monkeypatch, tmp_path):
    ring, calls = ring_with(monkeypatch, tmp_path, [LATE_NAN])
    assert ring.measure(5, 421)[0] == 421
    assert calls == [(421, "", 1.0), (421, "_gmin", 1.0)]


def test_the_long_run_gives_shares_and_the_step(monkeypatch, tmp_path):
    # 2 fs a cycle slower over the last 10 ns: the period change, its sign and its 1 ns settling
    ring, _ = ring_with(monkeypatch, tmp_path, [], ring_edges(step_at=model_fit.STEP_AT, step=2e-15))
    result = ring.settle(5, 421, -40.0, 1.0, True)
    assert result["code"] == 421 and result["settled"] == pytest.approx(2.45e9)
    assert result["shares"][model_fit.RING_WINDOW] == pytest.approx(1.0)
    assert result["step"]["dperiod_fs"] == pytest.approx(2.0, rel=0.01)
    assert result["step"]["tau"] == pytest.approx(1e-9, rel=0.2)
    assert result["step"]["hz_per_lsb"] < 0
    assert ring.points[5, 421][1] == model_fit.RING_WINDOW


def test_long_runs_go_again_on_half_the_step_when_one_collapses(monkeypatch, tmp_path):
    monkeypatch.setattr(model_fit, "QUEUE_PAUSE", 0.0)
    ring = model_fit.Ring(str(tmp_path), model_fit.Runner(1), [], [], -40.0)
    grids = []

    def settle(band, fine, temp, grid, step):
        grids.append((temp, grid, step))
        if temp == 27.0 and grid == 1.0:
            raise model_fit.StepCollapse("stopped")
        return {"code": fine, "settled": 2.45e9 * (1 + temp * 1e-6)}

    monkeypatch.setattr(ring, "settle", settle)
    with ThreadPoolExecutor(4) as pool:
        runs, grid = model_fit.settled_runs(ring, pool, 5, 421, True)
    assert grid == model_fit.LONG_GRID_RETRY == 0.5
    assert sorted(grids) == sorted([(t, g, t == -40.0) for t in model_fit.TEMPERATURES for g in (1.0, 0.5)])
    assert [run["settled"] for run in runs] == [2.45e9 * (1 + t * 1e-6) for t in model_fit.TEMPERATURES]


def test_without_the_temperature_law_only_the_fit_temperature_runs(monkeypatch, tmp_path):
    ring = model_fit.Ring(str(tmp_path), model_fit.Runner(1), [], [], 125.0)
    temps = []

    def settle(band, fine, temp, grid, step):
        temps.append(temp)
        return {"code": fine, "settled": 2.45e9}

    monkeypatch.setattr(ring, "settle", settle)
    with ThreadPoolExecutor(4) as pool:
        runs, grid = model_fit.settled_runs(ring, pool, 5, 421, False)
    assert temps == [125.0] and grid == 1.0
    assert runs[:2] == [None, None] and runs[2]["settled"] == 2.45e9


def test_the_share_waits_for_the_fit_temperature_alone(monkeypatch, tmp_path):
    from concurrent.futures import Future
    ring = model_fit.Ring(str(tmp_path), model_fit.Runner(1), [], [], 27.0)
    ring.home = Future()
    ring.home.set_result({"shares": {model_fit.RING_WINDOW: 1.0002}})
    ring.settling = Future()
    assert ring.share(model_fit.RING_WINDOW) == 1.0002
    collapsed = Future()
    collapsed.set_exception(model_fit.StepCollapse("stopped"))
    ring.home = collapsed
    ring.settling.set_result(([None, {"shares": {model_fit.RING_WINDOW: 0.9998}}, None], 0.5))
    assert ring.share(model_fit.RING_WINDOW) == 0.9998


def test_a_temperature_without_an_operating_point_leaves_the_law_unfitted(monkeypatch, tmp_path):
    monkeypatch.setattr(model_fit, "QUEUE_PAUSE", 0.0)
    ring = model_fit.Ring(str(tmp_path), model_fit.Runner(1), [], [], -40.0)

    def settle(band, fine, temp, grid, step):
        if temp == 27.0:
            raise LoopError("no operating point at band 5, fine 408 411 405 415 401, 27 C")
        return {"code": fine, "settled": 2.45e9}

    monkeypatch.setattr(ring, "settle", settle)
    with ThreadPoolExecutor(4) as pool:
        runs, grid = model_fit.settled_runs(ring, pool, 5, 408, True)
    assert runs[1] is None and runs[0]["settled"] == runs[2]["settled"] == 2.45e9 and grid == 1.0


def test_the_fit_temperature_without_an_operating_point_stops_the_fit(monkeypatch, tmp_path):
    monkeypatch.setattr(model_fit, "QUEUE_PAUSE", 0.0)
    ring = model_fit.Ring(str(tmp_path), model_fit.Runner(1), [], [], 27.0)

    def settle(band, fine, temp, grid, step):
        if temp == 27.0:
            raise LoopError("no operating point at band 5, fine 408, 27 C")
        return {"code": fine, "settled": 2.45e9}

    monkeypatch.setattr(ring, "settle", settle)
    with ThreadPoolExecutor(4) as pool:
        with pytest.raises(LoopError, match="no operating point"):
            model_fit.settled_runs(ring, pool, 5, 408, True)


def test_long_runs_fail_when_half_the_step_collapses_too(monkeypatch, tmp_path):
    monkeypatch.setattr(model_fit, "QUEUE_PAUSE", 0.0)
    ring = model_fit.Ring(str(tmp_path), model_fit.Runner(1), [], [], -40.0)

    def settle(band, fine, temp, grid, step):
        if temp == 125.0:
            raise model_fit.StepCollapse("stopped")
        return {"code": fine, "settled": 2.45e9}

    monkeypatch.setattr(ring, "settle", settle)
    with ThreadPoolExecutor(4) as pool:
        with pytest.raises(model_fit.StepCollapse):
            model_fit.settled_runs(ring, pool, 5, 421, True)


def test_a_failed_code_goes_on_from_the_nearest_published_operating_point(monkeypatch, tmp_path):
    ring, calls = ring_with(monkeypatch, tmp_path, [OP_FAILURE])
    paths = []
    run_once = ring.run_once

    def recording(name, band, schedule, stop, part, temp, guess, grid, path, announce=False):
        paths.append(path)
        return run_once(name, band, schedule, stop, part, temp, guess, grid, path)

    monkeypatch.setattr(ring, "run_once", recording)
    solution = model_fit.initial_solution(LOG)
    ring.solutions = {(5, 338, -40.0): solution, (5, 358, 27.0): {"vdd": 1.0}, (13, 512, -40.0): {"vdd": 2.0}}
    assert ring.nearest(5, 378, -40.0) is None
    ring.publish()
    assert ring.nearest(5, 378, -40.0) is solution
    assert ring.measure(5, 378)[0] == 378
    assert calls == [(378, "", 1.0), (378, "_nodeset", 1.0)]
    assert paths[1][1] == tuple(model_fit.nodeset_lines(solution, 5, 378)) and paths[1][2] is False


def test_the_nodeset_path_waits_for_a_published_operating_point(monkeypatch, tmp_path):
    ring, calls = ring_with(monkeypatch, tmp_path, [OP_FAILURE])
    ring.solutions = {(5, 338, -40.0): {"vdd": 1.2}}
    ring.measure(5, 378)
    assert calls == [(378, "", 1.0), (378, "_gmin", 1.0)]


def test_a_run_keeps_its_own_operating_point(monkeypatch, tmp_path):
    ring = model_fit.Ring(str(tmp_path), model_fit.Runner(1), [], [], -40.0)
    monkeypatch.setattr(ring.runner, "for_part", lambda part, **keywords: lambda folder, deck, name: LOG)
    monkeypatch.setattr(model_fit, "last_log", lambda folder: LOG)
    monkeypatch.setattr(model_fit.loopmeas, "read_raw", lambda path: {
        "time": np.linspace(0, 5e-9, 4001), "v(xosc.rec_p)": np.sin(2 * np.pi * 2.45e9 * np.linspace(0, 5e-9, 4001)),
        "v(xosc.rec_n)": np.zeros(4001)})
    ring.measure(5, 338, "band")
    assert ring.solutions[5, 338, -40.0]["xosc.xdac.nb"] == 0.801465 and ring.published == {}


def test_bands_that_fail_go_on_from_those_that_ran(monkeypatch, tmp_path):
    ring = model_fit.Ring(str(tmp_path), model_fit.Runner(1), [], [], -40.0)
    calls = []

    def run_once(name, band, schedule, stop, part, temp, guess, grid, path, announce=False):
        calls.append((band, path[0], sorted(ring.published), path[1]))
        if band in (13, 26) and path[0] == "":
            raise LoopError(OP_FAILURE)
        ring.solutions[band, schedule[0][1], temp] = {"vdd": 1.26 + band * 1e-3}
        return ring_edges(2e9 + band * 1e7, stop)

    monkeypatch.setattr(ring, "run_once", run_once)
    with ThreadPoolExecutor(8) as pool:
        freqs = model_fit.band_sweep(ring, pool, model_fit.band_jobs(ring, pool))
    assert freqs == pytest.approx([2e9 + band * 1e7 for band in model_fit.GLOBAL_BANDS], rel=1e-4)
    # band 13 fails on the bench's path and goes on once every first run has ended
    assert [call[:2] for call in calls if call[0] == 13] == [(13, ""), (13, "_nodeset")]
    assert [key[0] for key in calls[-1][2]] == [0, 26, 38, 51, 63] and calls[-1][:2] == (13, "_nodeset")
    # the bands with a source start from it, and without its point go on from their own path
    for band, source in ((38, 51), (63, 51)):
        seeded = [call for call in calls if call[0] == band]
        assert len(seeded) == 1 and seeded[0][1] == "_nodeset"
        assert seeded[0][3] == tuple(model_fit.nodeset_lines({"vdd": 1.26 + source * 1e-3}, band, 512))
    assert [call[:2] for call in calls if call[0] == 26] == [(26, ""), (26, "_gmin")]


def test_ring_stops_on_any_other_failure(monkeypatch, tmp_path):
    ring, calls = ring_with(monkeypatch, tmp_path, ["ngspice failed: Error: unknown subckt"])
    with pytest.raises(LoopError):
        ring.measure(5, 500)
    assert len(calls) == 1


def test_ring_fails_when_no_code_runs(monkeypatch, tmp_path):
    ring, calls = ring_with(monkeypatch, tmp_path, [OP_FAILURE] * 10)
    with pytest.raises(LoopError, match="no operating point"):
        ring.measure(5, 421)
    assert len(calls) == 10


# ring deck

def test_ring_deck_holds_one_code_on_the_top_cell():
    deck = model_fit.ring_deck(["* header"], ["/blocks.sp", "/top.sp"], 14, [(0.0, 370)], 12e-9, 8.158e-12)
    assert ".param band=14" in deck and ".param fine=370" in deck and ".param tmax=8.158p" in deck
    assert ".param tstop=12n" in deck and "pwl" not in deck
    assert "jorim_oscillator" in deck and "v(xosc.rec_p)" in deck
    assert deck.index(".include /blocks.sp") < deck.index(".include /top.sp") < deck.index("xosc ")
    assert "vf0 fine0_src 0 {vdd*(floor(fine/1)-2*floor(fine/2))}" in deck
    assert "\nxdf0 fine0_src fine0 code_driver" in deck and "sg13g2_inv_1" in deck
    assert f".include {model_fit.ROOT}/bench/common/code_driver.inc" in deck and "$ROOT" not in deck


def test_ring_deck_steps_each_bit_at_its_time():
    # 370 to 386: bits 4, 5 and 6 fall, bit 7 rises, each with its own edge of the output stage
    deck = model_fit.ring_deck([], [], 14, [(0.0, 370), (24e-9, 386)], 34e-9, 8.158e-12)
    lines = {line.split()[0]: line for line in deck.splitlines() if line.startswith("vf")}
    assert len(lines) == 10
    for bit in range(10):
        before = "{vdd}" if (370 >> bit) & 1 else "0"
        after = "{vdd}" if (386 >> bit) & 1 else "0"
        edge = "24.0800n" if (386 >> bit) & 1 else "24.0450n"
        assert lines[f"vf{bit}"].endswith(f"pwl(0 {before} 24.0000n {before} {edge} {after})")
    assert lines["vf4"].endswith("pwl(0 {vdd} 24.0000n {vdd} 24.0450n 0)")
    assert lines["vf7"].endswith("pwl(0 0 24.0000n 0 24.0800n {vdd})")
    assert lines["vf1"].endswith("pwl(0 {vdd} 24.0000n {vdd} 24.0800n {vdd})")


@pytest.mark.parametrize("schedule", [[], [(1e-9, 370)], [(0.0, 370), (0.0, 386)], [(0.0, 1020), (2e-9, 1030)]])
def test_ring_deck_refuses_a_bad_schedule(schedule):
    with pytest.raises(LoopError):
        model_fit.ring_deck([], [], 14, schedule, 34e-9, 8e-12)


def test_top_cell_is_added_once():
    files = model_fit.top_cell_files(["/a/ring.sp", os.path.join(model_fit.ROOT, "circuits", "jorim.sp")])
    assert files == ["/a/ring.sp", os.path.join(model_fit.ROOT, "circuits", "jorim.sp")]


def test_local_codes_stay_in_range():
    assert model_fit.local_codes(300) == [280, 300, 320]
    assert model_fit.local_codes(3) == [0, 20, 40]
    assert model_fit.local_codes(1023) == [983, 1003, 1023]


def test_committed_temperature_law_reads_the_corner_file():
    law = model_fit.committed_temperature_law("tt")
    assert len(law) == 2 and all(np.isfinite(law))
    with pytest.raises(LoopError):
        model_fit.committed_temperature_law("nokit")


@pytest.mark.parametrize("jobs", [1, 2])
def test_both_polarities_run_with_the_chain_holding_a_slot(jobs):
    runner = model_fit.Runner(jobs)
    runner.slots.acquire(runner.PRIORITY["offsets"])
    with ThreadPoolExecutor(4) as pool:
        job = pool.submit(model_fit.both_polarities, runner, pool, lambda s, run: {"polarity": s})
        results = job.result(timeout=5)
    assert [r["polarity"] for r in results] == [0, 1]
    runner.slots.release()
    assert runner.slots.free == jobs


def test_the_second_polarity_holds_a_slot_of_its_own():
    runner = model_fit.Runner(2)
    runner.slots.acquire(runner.PRIORITY["offsets"])
    free = {}

    def inject(polarity, run):
        free[polarity] = runner.slots.free
        return {"polarity": polarity}

    with ThreadPoolExecutor(4) as pool:
        results = pool.submit(model_fit.both_polarities, runner, pool, inject).result(timeout=5)
    assert [r["polarity"] for r in results] == [0, 1]
    # the second polarity ran on the one free slot, and gave it back
    assert free[1] == 0
    assert runner.slots.free == 1


def test_ring_law_weights_the_band_or_the_codes_about_the_centre(monkeypatch, tmp_path):
    from concurrent.futures import Future
    ring = model_fit.Ring(str(tmp_path), model_fit.Runner(1), [], [], 27.0)
    ring.home = Future()
    ring.home.set_result({"shares": {model_fit.RING_WINDOW: 1.0, model_fit.BAND_WINDOW: 1.0}})
    for key in [(0, 512), (13, 512), (14, 0), (14, 280), (14, 300), (14, 328), (14, 1023), (26, 512)]:
        ring.points[key] = (2.4e9, model_fit.RING_WINDOW)
    seen = []
    monkeypatch.setattr(model_fit.fitmeas, "ring_law",
                        lambda bands, fines, freqs, weights: seen.append(weights) or ([0, 0, 0, 0], 0.0, freqs * 0))
    model_fit.ring_law(ring, 14, None, 0)
    model_fit.ring_law(ring, 14, 300, 20)
    heavy = model_fit.LOCAL_WEIGHT
    assert seen[0] == [1, 1, heavy, heavy, heavy, heavy, heavy, 1]
    assert seen[1] == [1, 1, 1, heavy, heavy, 1, 1, 1]


# injection aim

def test_next_rise_aims_from_the_shown_delay_onto_the_nearest_edge():
    edges = np.array([3.35e-9, 3.76e-9, 4.17e-9])
    # 227 ps after one edge is 183 ps before the next, which the next run aims at in full
    assert loop.next_rise(2.942e-9, 3.577e-9, edges, 97e-12, False) == (pytest.approx(2.942e-9 + 183e-12), False)
    assert loop.next_rise(2.942e-9, 3.30e-9, edges, -20e-12, False) == (pytest.approx(2.942e-9 + 50e-12), False)


def test_next_rise_takes_the_offset_once_the_injection_meets_the_edge():
    edges = np.array([3.35e-9, 3.76e-9])
    assert loop.next_rise(2.9e-9, 3.353e-9, edges, 139e-12, False) == (pytest.approx(3.039e-9), True)
    # and keeps to it, where an aim from the delay would go back to the run before
    assert loop.next_rise(3.039e-9, 3.489e-9, edges, 60e-12, True) == (pytest.approx(3.099e-9), True)


def held_raw(inj_at, sel_open=None, stop=None):
    """A free run's inj and sel pairs with one select window about an injected rising edge."""
    stop = stop or model_fit.FREE_STOP + model_fit.CALIBRATION_SPAN
    time = np.linspace(0.0, stop, 20001)
    sel_open = inj_at - 0.2e-9 if sel_open is None else sel_open
    sel = np.where((time > sel_open) & (time < inj_at + 0.3e-9), 0.2, -0.2)
    inj = np.clip((time - inj_at) / 20e-12, -1, 1) * 0.2
    raw = {"time": time}
    for name, wave in (("inj", inj), ("sel", sel)):
        plus, minus = loop.loopdeck.DIFFERENTIAL[name]
        raw[plus], raw[minus] = wave / 2, -wave / 2
    return raw


def test_held_delay_times_the_reference_edge_to_the_mux():
    raw = held_raw(model_fit.FREE_STOP + 633e-12)
    assert model_fit.held_delay(raw) == pytest.approx(633e-12, abs=0.5e-12)


@pytest.mark.parametrize("inj_at", [10e-9, None])
def test_held_delay_refuses_a_missing_or_early_injection(inj_at):
    raw = held_raw(inj_at if inj_at else model_fit.FREE_STOP + 0.6e-9,
                   sel_open=None if inj_at else model_fit.FREE_STOP + 2e-9)
    with pytest.raises(LoopError):
        model_fit.held_delay(raw)


def test_free_edges_stop_at_the_reference_edge():
    time = np.linspace(0.0, 16.5e-9, 33001)
    rec = np.sin(2 * np.pi * 2.45e9 * time)
    edges, senses = model_fit.free_edges(time, rec)
    assert edges[-1] < model_fit.FREE_STOP < edges[-1] + 1 / 4.9e9 + 1e-12
    assert set(senses.tolist()) == {1, -1}


def test_polarity_step_is_the_dtc_bench_at_s1_less_s0():
    decks = []

    def run(folder, deck, tag):
        decks.append(deck)
        return "delay_ps = 376.6\n" if ".param s=1" in deck else "delay_ps = 365.6\n"

    step = model_fit.dtc_polarity_step("unused", ["* header"], [], run)
    assert step == pytest.approx(11.0e-12)
    assert all(".param tap=0" in deck and ".param fine=0" in deck for deck in decks)


def test_polarity_step_needs_both_delays():
    with pytest.raises(LoopError):
        model_fit.dtc_polarity_step("unused", ["* header"], [], lambda folder, deck, tag: "tinj = 1e-9\n")


def test_a_run_can_take_a_priority_of_its_own(monkeypatch, tmp_path):
    runner = model_fit.Runner(1)
    seen = []

    def acquire(priority):
        seen.append(priority)
        raise RuntimeError("no ngspice in this test")

    monkeypatch.setattr(runner.slots, "acquire", acquire)
    for run in (runner.for_part("offsets"), runner.for_part("offsets", priority=-1)):
        with pytest.raises(RuntimeError):
            run(str(tmp_path), "* deck\n", "deck")
    assert seen == [runner.PRIORITY["offsets"], -1]


def test_the_long_run_and_the_held_deck_go_first():
    order = model_fit.Runner.PRIORITY
    assert max(order["ring_long"], order["offsets"]) < order["ring"] < min(order["dtc"], order["aperture"])


PAUSED_DECK = """* paused transient
v1 a 0 PULSE(0 1 0.1n 10p 10p 1n 2n)
r1 a b 1k
c1 b 0 10f
.control
option trtol=1
stop when time = 1n
tran 5p 3n
option trtol=0.2
resume
{after}
.endc
.end
"""


def test_the_dtc_decks_pauses_are_no_error(tmp_path):
    run = model_fit.Runner(1).for_part("dtc", paused=True)
    assert "paused" in run(str(tmp_path), PAUSED_DECK.format(after="echo paused"), "paused")


FIRST_PAUSE = """Note: Dynamic gmin stepping completed
62: condition met: stop  when time = 2.03e-08
doAnalyses: Too many iterations without convergence

run simulation interrupted
63 : condition met: stop  when v(inj) > 0.6
doAnalyses: pause requested

simulation interrupted
dtc_edge 1 1 0 0 400 12"""


def test_pauses_leave_the_rest_of_the_report():
    assert model_fit.without_pauses(FIRST_PAUSE).splitlines() == ["Note: Dynamic gmin stepping completed",
                                                                  "", "", "dtc_edge 1 1 0 0 400 12"]


@pytest.mark.parametrize("failure", ["doAnalyses: TRAN:  Timestep too small; time = 1.2e-07\n\ntran simulation(s) aborted",
                                     "doAnalyses: Too many iterations without convergence\n\nrun simulation(s) aborted",
                                     "doAnalyses: iteration limit reached"])
def test_a_failed_transient_is_no_pause(failure):
    assert "doAnalyses" in model_fit.without_pauses(FIRST_PAUSE + "\n" + failure)


def test_a_pause_outside_the_dtc_part_still_fails(tmp_path):
    with pytest.raises(LoopError, match="ngspice failed"):
        model_fit.Runner(1).for_part("dtc")(str(tmp_path), PAUSED_DECK.format(after=""), "paused")


def test_every_run_prints_its_counts():
    deck = "* title\n.tran 1p 1n\n.control\nrun\nprint aperture_ps\n.endc\n.end\n"
    assert model_fit.counted(deck).splitlines()[4] == model_fit.RUSAGE_LINE
    kept = "* title\n.control\nrun\nrusage totiter\n.endc\n"
    assert model_fit.counted(kept) == kept
    assert model_fit.counted("* title\n.tran 1p 1n\n.end\n") == "* title\n.tran 1p 1n\n.end\n"


def test_the_runner_sums_counts_by_part_and_writes_one_line_a_run(tmp_path):
    runner = model_fit.Runner(1)
    runner.charge("ring", 10.0, runner.started + 5, runner.started + 20, {"totiter": 500, "traniter": 300},
                  "band_b0/ring_loaded")
    runner.charge("ring", 4.0, runner.started + 1, runner.started + 4, {}, "band_b13/ring_loaded")
    assert runner.counts["ring"] == {"totiter": 500, "traniter": 300, "tranpoints": 0}
    assert runner.cpu["ring"] == 14.0 and runner.wall("ring") == pytest.approx(19.0)
    runner.write_records(str(tmp_path / "runs.txt"))
    lines = (tmp_path / "runs.txt").read_text().splitlines()
    assert lines[0].split("\t")[:2] == ["part", "run"] and len(lines) == 3
    assert lines[1].split("\t")[1] == "band_b13/ring_loaded"
    assert lines[2].split("\t")[4:] == ["10.0", "500", "300", ""]


def test_the_band_takes_the_long_run_operating_point_while_it_runs(monkeypatch, tmp_path):
    ring = model_fit.Ring(str(tmp_path), model_fit.Runner(1), [], [], -40.0)
    assert not ring.offer((5, 408, -40.0), LOG[:LOG.index("vdd#branch")], True)
    assert not ring.home_source.is_set()
    assert ring.offer((5, 408, -40.0), LOG, True)
    assert ring.home_source.is_set() and ring.solutions[5, 408, -40.0]["xosc.xdac.nb"] == 0.801465



def test_the_block_benches_run_one_after_another(monkeypatch, tmp_path):
    order = []
    monkeypatch.setattr(model_fit, "dtc_polarity_step", lambda *args: order.append("step") or 11e-12)
    monkeypatch.setattr(model_fit.loop, "block_fit", lambda *args: order.append("aperture") or {"aperture_ps": 1.0})

    def law(*args):
        order.append("law")
        raise LoopError("DTC law: no edges")

    monkeypatch.setattr(model_fit, "dtc_law", law)
    with ThreadPoolExecutor(4) as pool:
        step, aperture, dtc = model_fit.block_jobs(str(tmp_path), model_fit.Runner(1), pool, [], [])
        assert step.result(timeout=5) == 11e-12 and aperture.result(timeout=5) == {"aperture_ps": 1.0}
        with pytest.raises(LoopError, match="DTC law"):
            dtc.result(timeout=5)
    assert order == ["step", "aperture", "law"]


# band of the logic's search

class MidRing:
    """Mid-code frequencies from a table, with the code each band runs at."""

    def __init__(self, mids, codes=None, fail=()):
        self.mids, self.codes, self.fail, self.calls = mids, codes or {}, fail, []

    def measure(self, band, fine, kind="local", tries=None, seeded=False):
        self.calls.append(band)
        if band in self.fail:
            raise LoopError(f"no operating point at band {band}, fine 512")
        return self.codes.get(band, fine), self.mids[band]


# bands 1 % apart, band 30's mid 0.25 of a band below the target
STEP_MIDS = {band: model_fit.TARGET * (1 + 0.01 * (band - 30.25)) for band in range(64)}
STEP_SLOPE = 0.01 * model_fit.TARGET * model_fit.FINE_SPAN_GUESS / 1024


@pytest.mark.parametrize("estimate", [32, 28, 30, 31])
def test_the_search_band_is_the_highest_band_below_the_target_from_either_side(estimate):
    ring = MidRing(STEP_MIDS)
    with ThreadPoolExecutor(4) as pool:
        band, fine = model_fit.search_band(ring, pool, estimate, STEP_SLOPE)
    assert band == 30
    # a quarter of a band above mid code, a band being 1024 / FINE_SPAN_GUESS codes
    assert fine == round(512 + 0.25 * 1024 / model_fit.FINE_SPAN_GUESS)
    assert set(ring.calls) <= {estimate - 1, estimate, 29, 30, 31, 32}


def test_a_band_that_runs_fast_across_a_carry_moves_the_search_down():
    mids = dict(STEP_MIDS)
    mids[31] = model_fit.TARGET * 1.001
    mids[30] = model_fit.TARGET * 1.0005
    with ThreadPoolExecutor(4) as pool:
        band, _ = model_fit.search_band(MidRing(mids), pool, 31, STEP_SLOPE)
    assert band == 29


def test_a_mid_run_on_a_neighbouring_code_is_taken_back_to_mid_code():
    # band 30 ran at code 612 and 0.25 band too fast there; at 512 it is below the target
    mids = dict(STEP_MIDS)
    mids[30] = STEP_MIDS[30] + 100 * STEP_SLOPE
    with ThreadPoolExecutor(4) as pool:
        band, fine = model_fit.search_band(MidRing(mids, codes={30: 612}), pool, 31, STEP_SLOPE)
    assert band == 30 and abs(fine - 602) <= 1


def test_the_search_fails_when_band_0_runs_above_the_target():
    mids = {band: model_fit.TARGET * (1.01 + 0.01 * band) for band in range(64)}
    with ThreadPoolExecutor(4) as pool, pytest.raises(LoopError, match="above the target"):
        model_fit.search_band(MidRing(mids), pool, 2, STEP_SLOPE)


def test_a_band_without_an_operating_point_stops_the_search():
    with ThreadPoolExecutor(4) as pool, pytest.raises(LoopError, match="no operating point"):
        model_fit.search_band(MidRing(STEP_MIDS, fail=(31,)), pool, 32, STEP_SLOPE)


def test_the_estimate_is_the_first_band_the_sweep_puts_above_the_target():
    freqs = np.array([STEP_MIDS[band] for band in model_fit.GLOBAL_BANDS])
    band, slope = model_fit.band_estimate(freqs)
    assert band == 31 and slope == pytest.approx(STEP_SLOPE, rel=1e-6)
    with pytest.raises(LoopError, match="does not place"):
        model_fit.band_estimate(freqs * 0.5)
