import os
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


def test_operating_point_tries_each_code_on_both_paths_first():
    tries = model_fit.operating_point_tries(421)
    assert [code for code, _ in tries] == [421, 421, 424, 424, 418, 418, 428, 428, 414, 414]
    assert [path[2] for _, path in tries[:2]] == [True, False]
    assert tries[0][1][1] == () and "gminfactor" in tries[1][1][1][0]


def test_operating_point_tries_stay_inside_the_code_range():
    assert [code for code, _ in model_fit.operating_point_tries(1020)] == [1020, 1020, 1023, 1023, 1017, 1017,
                                                                             1013, 1013]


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

    def run_once(name, band, schedule, stop, part, temp, guess, grid, path):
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
    assert "vf0 fine0_src 0 {vdd*(1-floor(fine/1)+2*floor(fine/2))}" in deck


def test_ring_deck_steps_each_bit_at_its_time():
    # 370 to 386: bits 4, 5 and 6 fall, bit 7 rises; a set bit drives its inverter's input low
    deck = model_fit.ring_deck([], [], 14, [(0.0, 370), (24e-9, 386)], 34e-9, 8.158e-12)
    lines = {line.split()[0]: line for line in deck.splitlines() if line.startswith("vf")}
    assert len(lines) == 10
    for bit in range(10):
        before = "0" if (370 >> bit) & 1 else "{vdd}"
        after = "0" if (386 >> bit) & 1 else "{vdd}"
        assert lines[f"vf{bit}"].endswith(f"pwl(0 {before} 24.0000n {before} 24.0200n {after})")
    assert lines["vf4"].endswith("pwl(0 0 24.0000n 0 24.0200n {vdd})")
    assert lines["vf7"].endswith("pwl(0 {vdd} 24.0000n {vdd} 24.0200n 0)")
    assert lines["vf1"].endswith("pwl(0 0 24.0000n 0 24.0200n 0)")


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
