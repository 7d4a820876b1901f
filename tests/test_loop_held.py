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
