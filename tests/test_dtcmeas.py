import sys
from pathlib import Path

import pytest

import dtc_deck
import dtcmeas

CASES = Path(__file__).resolve().parent / "cases"


def linear(tap, fine):
    return 100.0 + 0.5 * (60 * tap + fine)


def log_text(delay=linear, reversed_offset=7.0):
    """Edge lines as the bench prints them, for the bench's own code sequence."""
    lines = ["Transient analysis time = 1.0"]
    for n, (tap, fine, polarity) in enumerate(dtc_deck.sequence()):
        if n < dtc_deck.WARM_UP:
            continue
        value = delay(tap, fine) + (reversed_offset if polarity else 0.0)
        whole = int(value // 1)
        lines.append(f"dtc_edge {n} {tap} {fine} {polarity} {whole} {round((value - whole) * 1000)}")
    return "\n".join(lines) + "\n"


def figures(text):
    return dtcmeas.measure(dtcmeas.read_edges(text))


# known curves

def test_linear_law_has_no_step_error():
    result = figures(log_text())
    assert result["lsb_ps"] == pytest.approx(0.5, abs=1e-4)
    assert result["ratio"] == pytest.approx(60.0)
    assert result["range_ps"] == pytest.approx(0.5 * (60 * 11 + 127), abs=2e-3)
    assert result["step_ps"] < 0.01
    assert result["polarity_ps"] == pytest.approx(7.0, abs=2e-3)


def test_twice_the_delay_shows():
    result = figures(log_text(lambda tap, fine: 2 * linear(tap, fine)))
    assert result["lsb_ps"] == pytest.approx(1.0, abs=1e-4)
    assert result["range_ps"] == pytest.approx(60 * 11 + 127, abs=2e-3)
    assert result["step_ps"] < 0.01


def test_fine_step_error_is_found_with_its_sign():
    result = figures(log_text(lambda tap, fine: linear(tap, fine) + 1.5 * (fine >= 40)))
    assert result["step_ps"] == pytest.approx(1.5, abs=0.1)
    assert result["step_signed_ps"] > 0
    assert dtcmeas.describe(result["step_at"]) == "fine 39 to 40"


@pytest.mark.parametrize("error", [2.0, -2.0])
def test_boundary_error_is_found(error):
    result = figures(log_text(lambda tap, fine: linear(tap, fine) + error * (tap >= 5)))
    assert 1.6 < result["step_ps"] < 2.05
    assert result["step_signed_ps"] * error > 0
    assert result["boundary_error_ps"] == result["step_ps"]
    assert dtcmeas.describe(result["step_at"]) == "tap 4 to 5"
    assert result["fine_error_ps"] < 0.1


def test_falling_law_fails():
    with pytest.raises(dtcmeas.MeasureError):
        figures(log_text(lambda tap, fine: 1000.0 - linear(tap, fine)))


# worst of unequal values, both orders

@pytest.mark.parametrize("first, second, where", [(1.5, -2.5, "fine 89 to 90"), (2.5, -1.5, "fine 39 to 40")])
def test_worst_step_in_either_order(first, second, where):
    def curve(tap, fine):
        return linear(tap, fine) + first * (fine >= 40) + second * (fine >= 90)

    result = figures(log_text(curve))
    assert result["step_ps"] == pytest.approx(max(abs(first), abs(second)), abs=0.15)
    assert dtcmeas.describe(result["step_at"]) == where


@pytest.mark.parametrize("offset_at_top, s0_is_shorter", [(5.0, True), (-5.0, False)])
def test_range_takes_the_shorter_polarity(offset_at_top, s0_is_shorter):
    def curve(tap, fine):
        return linear(tap, fine)

    text = log_text(curve)
    top = dtc_deck.TAPS - 1, dtc_deck.FINE_CODES - 1
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["dtc_edge"] and (int(words[2]), int(words[3]), words[4]) == (*top, "1"):
            value = int(words[5]) + int(words[6]) / 1000 + offset_at_top
            whole = int(value // 1)
            words[5:7] = [str(whole), str(round((value - whole) * 1000))]
        lines.append(" ".join(words))
    result = figures("\n".join(lines))
    s0 = 0.5 * (60 * 11 + 127)
    assert result["range_ps"] == pytest.approx(s0 if s0_is_shorter else s0 - 5.0, abs=2e-3)


# the logic's code split

def test_boundary_codes_follow_the_logic():
    pairs = dtcmeas.boundary_pairs(64.0)
    assert pairs[0] == ((0, 96), (1, 32))
    assert pairs[-1][1][0] == 11
    assert len(pairs) == dtc_deck.TAPS - 1


def test_fine_code_clamps_like_the_logic():
    assert dtcmeas.fine_code(-40, 0, 64.0) == 0
    assert dtcmeas.fine_code(200 * 64, 0, 64.0) == 127
    assert dtcmeas.fine_code(64 * 10 + 31, 0, 64.0) == 10
    assert dtcmeas.fine_code(64 * 10 + 32, 0, 64.0) == 11


# missing and garbled input

def test_no_edges_fails():
    with pytest.raises(dtcmeas.MeasureError, match="no dtc_edge"):
        dtcmeas.read_edges("Transient analysis time = 1.0\n")


def test_garbled_line_fails():
    lines = log_text().splitlines()
    words = lines[10].split()
    words[3] = "x"
    lines[10] = " ".join(words)
    with pytest.raises(dtcmeas.MeasureError, match="unreadable"):
        dtcmeas.read_edges("\n".join(lines))


def test_missed_edge_fails():
    lines = log_text().splitlines()
    words = lines[20].split()
    words[5:7] = ["-1000001", "0"]
    lines[20] = " ".join(words)
    with pytest.raises(dtcmeas.MeasureError, match="no injected edge"):
        dtcmeas.read_edges("\n".join(lines))


def test_missing_code_fails():
    lines = [line for line in log_text().splitlines() if not line.startswith("dtc_edge 5 ")]
    with pytest.raises(dtcmeas.MeasureError, match=f"no edge at tap {dtc_deck.SWEEP_TAP}, fine 3"):
        figures("\n".join(lines))


def test_missing_log_exits_non_zero(tmp_path, capsys):
    assert dtcmeas.main(["dtcmeas.py", str(tmp_path / "run.log")]) != 0


def test_main_prints_figures(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(log_text())
    assert dtcmeas.main(["dtcmeas.py", str(log)]) == 0
    out = capsys.readouterr().out
    assert "range_ps = 393.5000" in out
    assert "step_ps = 0.00" in out


# the bench's codes

def test_sequence_holds_every_code_the_figures_use():
    codes = dtc_deck.sequence()[dtc_deck.WARM_UP:]
    assert [(dtc_deck.SWEEP_TAP, fine, 0) for fine in range(dtc_deck.FINE_CODES)] == codes[:dtc_deck.FINE_CODES]
    for tap in range(dtc_deck.TAPS):
        assert (tap, 0, 0) in codes and (tap, dtc_deck.FINE_CODES - 1, 0) in codes
    assert (0, 0, 1) in codes and (dtc_deck.TAPS - 1, dtc_deck.FINE_CODES - 1, 1) in codes


def test_sequence_has_one_edge_for_each_code_beyond_the_sweep():
    codes = dtc_deck.sequence()[dtc_deck.WARM_UP:]
    assert len(codes) == dtc_deck.FINE_CODES + 2 * dtc_deck.TAPS + 2


def test_deck_runs_every_edge_without_a_tight_step_cap():
    text = dtc_deck.deck()
    edges = len(dtc_deck.sequence())
    stop = dtc_deck.FIRST_EDGE_NS + edges * dtc_deck.PERIOD_NS
    assert f".tran 5p {stop:.3f}n 0 {dtc_deck.MAX_STEP_NS:g}n" in text
    assert dtc_deck.MAX_STEP_NS >= 0.2
    assert "trtol=0.2" in text
    assert f"while n < {edges}" in text


@pytest.mark.parametrize("bow", [0.004, -0.004])
def test_bowed_fine_curve_moves_k_against_its_middles(bow):
    def curve(tap, fine):
        return linear(tap, fine) + bow * fine * (127 - fine)

    # A raised middle code reads as a shorter coarse step, so K falls.
    result = figures(log_text(curve))
    assert result["lsb_ps"] == pytest.approx(0.5, abs=1e-3)
    assert result["fine_error_ps"] == pytest.approx(abs(bow) * 126, abs=2e-3)
    assert (result["ratio"] - 60.0) * (1 if bow > 0 else -1) < -1.0


def test_committed_deck_is_the_generators():
    deck = Path(dtc_deck.__file__).with_name("dtc.sp")
    assert deck.read_text() == dtc_deck.deck()


# a typical mismatch sample of the bench, schematic

def test_typical_sample():
    result = figures((CASES / "dtc_tt.log").read_text())
    assert result["range_ps"] == pytest.approx(487.598, abs=1e-3)
    assert result["step_ps"] == pytest.approx(2.594, abs=1e-3)
    assert dtcmeas.describe(result["step_at"]) == "tap 7 to 8"
    assert result["repeat_ps"] < 0.2

