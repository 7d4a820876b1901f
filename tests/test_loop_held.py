import pytest

import loop
from loop import LoopError

DECK = "* held deck\n" + loop.OPTIONS_LINE + "\n.end\n"
NO_OPERATING_POINT = ("ngspice failed on free_b26_f183.sp:\nError: Transient op failed, timestep too small\n"
                      "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with xring.xqr1")


def runner(outcomes, calls):
    def run(folder, deck, name):
        calls.append((deck, name))
        outcome = outcomes.pop(0)
        if isinstance(outcome, Exception):
            raise outcome
        return outcome
    return run


def test_held_run_retries_on_a_missing_operating_point(monkeypatch):
    calls = []
    monkeypatch.setattr(loop, "run_ngspice", runner([LoopError(NO_OPERATING_POINT), "ok"], calls))
    assert loop.run_held("unused", DECK, "free_b26_f183") == "ok"
    assert [name for _, name in calls] == ["free_b26_f183", "free_b26_f183_gmin"]
    assert loop.OP_RETRY not in calls[0][0]
    assert calls[1][0].index(loop.OP_RETRY) > calls[1][0].index(loop.OPTIONS_LINE)


def test_held_run_retries_on_the_runner_it_is_given(monkeypatch):
    calls, own = [], []
    monkeypatch.setattr(loop, "run_ngspice", runner([], calls))
    assert loop.run_held("unused", DECK, "inject_s1_0", runner([LoopError(NO_OPERATING_POINT), "ok"], own)) == "ok"
    assert calls == [] and [name for _, name in own] == ["inject_s1_0", "inject_s1_0_gmin"]


def test_held_run_passes_other_failures_on(monkeypatch):
    calls = []
    failure = LoopError("ngspice failed on free.sp:\nError: unknown subckt: xring")
    monkeypatch.setattr(loop, "run_ngspice", runner([failure], calls))
    with pytest.raises(LoopError, match="unknown subckt"):
        loop.run_held("unused", DECK, "free")
    assert len(calls) == 1


def test_held_run_fails_when_the_retry_fails(monkeypatch):
    calls = []
    monkeypatch.setattr(loop, "run_ngspice",
                        runner([LoopError(NO_OPERATING_POINT), LoopError(NO_OPERATING_POINT)], calls))
    with pytest.raises(LoopError, match="initial timepoint"):
        loop.run_held("unused", DECK, "free")
    assert len(calls) == 2


def test_a_stopped_run_keeps_its_place_and_cpu(monkeypatch, tmp_path):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\n"
                    "i=0; while [ $i -lt 20000 ]; do i=$((i+1)); done\n"
                    "echo 'doAnalyses: TRAN:  Timestep too small; time = 2.30873e-07, timestep = 1.2e-23: "
                    "trouble with xjorim.xosc.xdac.xqcb:npn13g2_nx_vbic-instance q.x'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:/usr/bin:/bin")
    with pytest.raises(LoopError) as caught:
        loop.run_timed(str(tmp_path), "* deck\n.end\n", "loop")
    assert "at 230.873 ns on xjorim.xosc.xdac.xqcb" in str(caught.value)
    assert caught.value.cpu > 0


def stopping_runner(monkeypatch, stops):
    """run_timed that stops on the self-heating NaN at each time of stops in turn, then runs
    through; returns the shifts that the decks were written with."""
    shifts = []

    def deck(*args, **kwargs):
        shifts.append(args[-2] if not args[-1] else ("op_retry", args[-2]))
        return "* deck\n"

    def run(folder, text, name):
        if len(shifts) <= len(stops):
            with open(f"{folder}/loop.err", "w") as handle:
                handle.write("The temperature limiting function received NaN.\n")
            error = LoopError(f"ngspice failed on loop.sp at {stops[len(shifts) - 1] * 1e9:.3f} ns on xq1:\n"
                              f"doAnalyses: TRAN:  Timestep too small; time = {stops[len(shifts) - 1]:.6e}, "
                              "timestep = 1e-23: trouble with xq1")
            error.cpu = 10.0
            raise error
        return "log", 20.0

    monkeypatch.setattr(loop.loopdeck, "loop_deck", deck)
    monkeypatch.setattr(loop, "run_timed", run)
    return shifts


CONTEXT = (None, None, None, 24.5, 13, False)


def test_an_early_stop_runs_again_on_a_shifted_reference(monkeypatch, tmp_path):
    run = loop.Run("lock", str(tmp_path), [])
    shifts = stopping_runner(monkeypatch, [run.slow_start + 6 * loop.TREF])
    run.simulate(CONTEXT, 40, retry=True)
    assert run.error is None and run.retries == 1
    assert shifts == [0.0, loop.RETRY_SHIFT]
    assert run.cpu == pytest.approx(30.0) and run.last_cpu == pytest.approx(20.0)


@pytest.mark.parametrize("retry", [True, False])
def test_a_stop_before_the_first_reference_edge_runs_again_on_the_fits_operating_point_path(monkeypatch, tmp_path,
                                                                                            retry):
    run = loop.Run("short", str(tmp_path), [])
    shifts = stopping_runner(monkeypatch, [0.179e-9])
    run.simulate(CONTEXT, 14, retry=retry)
    assert run.error is None and run.op_retry and run.retries == 0
    assert shifts == [0.0, ("op_retry", 0.0)]


def test_the_operating_point_path_is_tried_once(monkeypatch, tmp_path):
    run = loop.Run("short", str(tmp_path), [])
    shifts = stopping_runner(monkeypatch, [0.179e-9, 0.2e-9])
    run.simulate(CONTEXT, 14, retry=False)
    assert run.error and run.op_retry and len(shifts) == 2


def test_the_deck_carries_the_operating_point_path_only_when_asked():
    lines = loop.loopdeck.control_lines(["v(ref)"], 8e-12, 1e-8, op_retry=True)
    assert loop.loopdeck.OP_RETRY in lines
    assert loop.loopdeck.OP_RETRY not in loop.loopdeck.control_lines(["v(ref)"], 8e-12, 1e-8)


def test_a_late_stop_or_no_retry_keeps_the_failure(monkeypatch, tmp_path):
    run = loop.Run("lock", str(tmp_path), [])
    stopping_runner(monkeypatch, [run.slow_start + (loop.RETRY_CYCLES + 1) * loop.TREF])
    run.simulate(CONTEXT, 40, retry=True)
    assert run.error and run.retries == 0
    again = loop.Run("lock", str(tmp_path / "b"), [])
    stopping_runner(monkeypatch, [again.slow_start + 2 * loop.TREF])
    again.simulate(CONTEXT, 40, retry=False)
    assert again.error and again.retries == 0


def test_retries_end_after_their_count(monkeypatch, tmp_path):
    run = loop.Run("lock", str(tmp_path), [])
    early = run.slow_start + 3 * loop.TREF
    shifts = stopping_runner(monkeypatch, [early] * (loop.RETRIES + 1))
    run.simulate(CONTEXT, 40, retry=True)
    assert run.error and run.retries == loop.RETRIES and len(shifts) == loop.RETRIES + 1
