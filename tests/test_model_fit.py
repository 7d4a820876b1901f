from concurrent.futures import ThreadPoolExecutor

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
    assert "+ v(xdac.vba)=1.39" in deck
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


def ring_with(monkeypatch, tmp_path, failures):
    """A Ring whose runs fail with the given messages in turn, then give 2.4 GHz."""
    ring = model_fit.Ring(str(tmp_path), model_fit.Runner(1), [], [], -40.0)
    calls = []

    def run_code(band, fine, temp, guess, settle, path, grid):
        calls.append((fine, path[0], grid))
        if len(calls) <= len(failures):
            raise LoopError(failures[len(calls) - 1])
        return (2.4e9,)

    monkeypatch.setattr(ring, "run_code", run_code)
    return ring, calls


def test_ring_moves_to_the_next_path_on_an_operating_point_failure(monkeypatch, tmp_path):
    ring, calls = ring_with(monkeypatch, tmp_path, [OP_FAILURE, OP_FAILURE])
    assert ring.measure(5, 421) == (424, 2.4e9)
    assert calls == [(421, "", 1.0), (421, "_gmin", 1.0), (424, "", 1.0)]


def test_a_long_run_that_collapses_late_stops_at_once(monkeypatch, tmp_path):
    ring, calls = ring_with(monkeypatch, tmp_path, [OP_FAILURE, LATE_NAN])
    with pytest.raises(model_fit.StepCollapse):
        ring.measure(5, 421, settle=True)
    assert calls == [(421, "", 1.0), (421, "_gmin", 1.0)]


def test_a_short_run_that_collapses_late_moves_on(monkeypatch, tmp_path):
    ring, calls = ring_with(monkeypatch, tmp_path, [LATE_NAN])
    assert ring.measure(5, 421) == (421, 2.4e9)
    assert calls == [(421, "", 1.0), (421, "_gmin", 1.0)]


def test_long_runs_go_again_on_half_the_step_when_one_collapses(monkeypatch, tmp_path):
    ring = model_fit.Ring(str(tmp_path), model_fit.Runner(1), [], [], -40.0)
    grids = []

    def measure(band, fine, temp, guess, settle, grid):
        grids.append((temp, grid))
        if temp == 27.0 and grid == 1.0:
            raise model_fit.StepCollapse("stopped")
        return (fine, 2.45e9, 2.45e9 * (1 + temp * 1e-6))

    monkeypatch.setattr(ring, "measure", measure)
    with ThreadPoolExecutor(4) as pool:
        runs, grid = model_fit.settled_runs(ring, pool, 5, 421)
    assert grid == model_fit.LONG_GRID_RETRY == 0.5
    assert sorted(grids) == sorted([(t, 1.0) for t in model_fit.TEMPERATURES]
                                   + [(t, 0.5) for t in model_fit.TEMPERATURES])
    assert [run[2] for run in runs] == [2.45e9 * (1 + t * 1e-6) for t in model_fit.TEMPERATURES]


def test_long_runs_fail_when_half_the_step_collapses_too(monkeypatch, tmp_path):
    ring = model_fit.Ring(str(tmp_path), model_fit.Runner(1), [], [], -40.0)

    def measure(band, fine, temp, guess, settle, grid):
        if temp == 125.0:
            raise model_fit.StepCollapse("stopped")
        return (fine, 2.45e9, 2.45e9)

    monkeypatch.setattr(ring, "measure", measure)
    with ThreadPoolExecutor(4) as pool:
        with pytest.raises(model_fit.StepCollapse):
            model_fit.settled_runs(ring, pool, 5, 421)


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


@pytest.mark.parametrize("jobs", [1, 2])
def test_both_polarities_run_with_the_chain_holding_a_slot(jobs):
    runner = model_fit.Runner(jobs)
    runner.slots.acquire(runner.PRIORITY["offsets"])
    with ThreadPoolExecutor(4) as pool:
        job = pool.submit(model_fit.both_polarities, runner, pool, lambda s: {"polarity": s})
        results = job.result(timeout=5)
    assert [r["polarity"] for r in results] == [0, 1]
    runner.slots.release()
    assert runner.slots.free == jobs
