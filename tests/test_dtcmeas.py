from pathlib import Path

import numpy as np
import pytest

import dtc_deck
import dtcmeas

CASES = Path(__file__).resolve().parent / "cases"
TOP = dtc_deck.FINE_CODES - 1


def linear(tap, fine, polarity):
    return 100.0 + 0.5 * (60 * tap + fine) + 7.0 * polarity


def log_text(delay=linear, cpu=95.5):
    """Edge lines as the bench prints them, for the bench's own code sequence."""
    lines = ["Transient analysis time = 1.0", f"Total analysis time (seconds) = {cpu}"]
    for n, (tap, fine, polarity) in enumerate(dtc_deck.sequence()):
        if n < dtc_deck.WARM_UP:
            continue
        value = delay(tap, fine, polarity)
        whole = int(value // 1)
        lines.append(f"dtc_edge {n} {tap} {fine} {polarity} {whole} {round((value - whole) * 1000)}")
    return "\n".join(lines) + "\n"


def figures(text):
    return dtcmeas.measure(dtcmeas.read_edges(text))


def with_bit_error(bit, error, polarity):
    def curve(tap, fine, s):
        return linear(tap, fine, s) + error * ((fine >> bit) & 1) * (s == polarity)
    return curve


# known curves

def test_linear_law_has_no_step_error():
    result = figures(log_text())
    assert result["lsb_ps"] == pytest.approx(0.5, abs=1e-4)
    assert result["ratio"] == pytest.approx(60.0)
    assert result["range_ps"] == pytest.approx(0.5 * (60 * 11 + 127), abs=2e-3)
    assert result["step_ps"] < 0.01
    assert result["closure_ps"] == pytest.approx(0.0, abs=2e-3)
    assert result["polarity_offset_ps"] == pytest.approx(7.0, abs=2e-3)
    assert result["polarity_diff_ps"] == pytest.approx(7.0, abs=2e-3)
    assert np.allclose(result["bit_weights"], [[0.5 * (1 << bit) for bit in range(7)]] * 2, atol=2e-3)


def test_twice_the_delay_shows():
    result = figures(log_text(lambda tap, fine, s: 2 * linear(tap, fine, s)))
    assert result["lsb_ps"] == pytest.approx(1.0, abs=1e-4)
    assert result["range_ps"] == pytest.approx(60 * 11 + 127, abs=2e-3)
    assert result["polarity_diff_ps"] == pytest.approx(14.0, abs=2e-3)
    assert result["step_ps"] < 0.01


def test_curve_without_a_bow_adds_the_bits():
    weights = np.array([0.5, 1.1, 1.9, 4.2, 7.8, 16.3, 31.7])
    curve = dtcmeas.fine_curve(10.0, weights, (0.0, 0.0))
    assert curve[0] == 10.0
    assert curve[5] == pytest.approx(10.0 + 0.5 + 1.9)
    assert curve[127] == pytest.approx(10.0 + weights.sum())
    assert curve[64] - curve[63] == pytest.approx(31.7 - weights[:6].sum())


def bowed(tap, fine, s, depth=0.0015):
    load = 0.5 * fine
    return 100.0 + 30.0 * tap + load - depth * load ** 2 + 7.0 * s


@pytest.mark.parametrize("depth", [0.0015, -0.0015])
def test_bow_is_rebuilt_from_the_anchors(depth):
    edges = dtcmeas.read_edges(log_text(lambda tap, fine, s: bowed(tap, fine, s, depth)))
    base, weights, anchors = dtcmeas.bit_weights(edges, 0)
    shape, miss = dtcmeas.fit_bow(weights, anchors)
    assert shape[0] == pytest.approx(-depth, rel=0.02)
    assert miss < 0.005
    curve = dtcmeas.fine_curve(base, weights, shape)
    expected = [bowed(dtc_deck.SWEEP_TAP, fine, 0, depth) for fine in range(dtc_deck.FINE_CODES)]
    assert np.max(np.abs(curve - expected)) < 0.005
    # the bits alone sum past code 127 when the curve bends down
    assert np.sign(weights.sum() - anchors[-1]) == np.sign(depth)


def test_bowed_curve_has_no_fine_step_error_but_its_bow():
    result = figures(log_text(bowed))
    assert result["bow_miss_ps"] < 0.005
    assert result["closure_ps"] < -1.0
    # the steps fall from 0.50 to 0.40 ps along the code, about the fitted LSB
    assert 0.03 < result["fine_error_ps"] < 0.07


def test_doubled_fine_bit_shows_as_a_large_step():
    # bit 4 at twice its weight: 8 ps more where it sets
    result = figures(log_text(with_bit_error(4, 8.0, 0)))
    assert result["step_ps"] > 5.0
    assert dtcmeas.describe(result["step_at"]).startswith("s = 0, fine ")
    assert result["bit_weights"][0][4] == pytest.approx(16.0, abs=2e-3)
    assert result["bit_weights"][1][4] == pytest.approx(8.0, abs=2e-3)


@pytest.mark.parametrize("error", [1.5, -1.5])
def test_fine_step_error_is_found_with_its_sign(error):
    result = figures(log_text(with_bit_error(3, error, 1)))
    where = dtcmeas.describe(result["step_at"])
    assert result["step_ps"] == pytest.approx(1.5, abs=0.1)
    assert where.startswith("s = 1, fine ")
    low = int(where.split()[4])
    # the step onto a code with bit 3 newly set carries the error, the step off it the opposite
    assert result["step_signed_ps"] * error * (1 if (low + 1) & 8 else -1) > 0


@pytest.mark.parametrize("error", [2.0, -2.0])
def test_boundary_error_is_found(error):
    result = figures(log_text(lambda tap, fine, s: linear(tap, fine, s) + error * (tap >= 5)))
    assert 1.6 < result["step_ps"] < 2.05
    assert result["step_signed_ps"] * error > 0
    assert result["boundary_error_ps"] == result["step_ps"]
    assert dtcmeas.describe(result["step_at"]) == "s = 0, tap 4 to 5"
    assert result["fine_error_ps"] < 0.1


def test_boundary_error_at_the_reversed_polarity_alone():
    result = figures(log_text(lambda tap, fine, s: linear(tap, fine, s) + 2.0 * (tap >= 8) * s))
    assert dtcmeas.describe(result["step_at"]) == "s = 1, tap 7 to 8"


def test_closure_of_the_bits_is_reported():
    def curve(tap, fine, s):
        return linear(tap, fine, s) + 0.4 * (tap == dtc_deck.SWEEP_TAP and fine == TOP and s == 0)

    result = figures(log_text(curve))
    assert result["closure_ps"] == pytest.approx(0.4, abs=2e-3)


def test_falling_law_fails():
    with pytest.raises(dtcmeas.MeasureError):
        figures(log_text(lambda tap, fine, s: 1000.0 - linear(tap, fine, s)))


# worst of unequal values, both orders

@pytest.mark.parametrize("at_s0, at_s1, polarity", [(1.5, -2.5, 1), (2.5, -1.5, 0)])
def test_worst_step_in_either_order(at_s0, at_s1, polarity):
    def curve(tap, fine, s):
        return linear(tap, fine, s) + (at_s1 if s else at_s0) * ((fine >> 5) & 1)

    result = figures(log_text(curve))
    assert result["step_ps"] == pytest.approx(max(abs(at_s0), abs(at_s1)), abs=0.15)
    assert dtcmeas.describe(result["step_at"]).startswith(f"s = {polarity}, fine ")


@pytest.mark.parametrize("at_tap3, at_tap8, widest", [(2.0, -3.0, (8, 0)), (3.0, -2.0, (3, 0))])
def test_widest_polarity_difference_in_either_order(at_tap3, at_tap8, widest):
    def curve(tap, fine, s):
        extra = {3: at_tap3, 8: at_tap8}.get(tap, 0.0) * (fine == 0)
        return linear(tap, fine, s) + (extra - 7.0) * s

    result = figures(log_text(curve))
    assert result["polarity_diff_ps"] == pytest.approx(3.0, abs=2e-3)
    assert result["polarity_diff_signed_ps"] == pytest.approx(at_tap3 if widest[0] == 3 else at_tap8, abs=2e-3)
    assert result["polarity_diff_at"] == widest


def test_polarity_table_has_both_ends_of_every_tap():
    def curve(tap, fine, s):
        return linear(tap, fine, s) + s * (0.1 * tap if fine == 0 else -0.2 * tap)

    table = figures(log_text(curve))["polarity_table"]
    assert table.shape == (dtc_deck.TAPS, 2)
    assert table[4] == pytest.approx([7.4, 6.2], abs=2e-3)
    assert table[11] == pytest.approx([8.1, 4.8], abs=2e-3)


@pytest.mark.parametrize("offset_at_top, s0_is_shorter", [(5.0, True), (-5.0, False)])
def test_range_takes_the_shorter_polarity(offset_at_top, s0_is_shorter):
    def curve(tap, fine, s):
        return linear(tap, fine, s) + offset_at_top * s * (tap == dtc_deck.TAPS - 1 and fine == TOP)

    result = figures(log_text(curve))
    s0 = 0.5 * (60 * 11 + 127)
    assert result["range_ps"] == pytest.approx(s0 if s0_is_shorter else s0 - 5.0, abs=2e-3)
    assert result["range_s1_ps"] == pytest.approx(s0 + offset_at_top, abs=2e-3)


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


@pytest.mark.parametrize("where", [0, 30, -1])
def test_stopped_transient_fails(where):
    lines = log_text().splitlines()
    lines.insert(where if where >= 0 else len(lines), "dtc_stopped 12")
    with pytest.raises(dtcmeas.MeasureError, match="stopped in the period of edge 12"):
        dtcmeas.read_edges("\n".join(lines))


@pytest.mark.parametrize("line", ["dtc_stopped", "dtc_stopped x1"])
def test_garbled_stop_line_fails(line):
    with pytest.raises(dtcmeas.MeasureError, match="transient stopped"):
        dtcmeas.read_edges(log_text() + line + "\n")


@pytest.mark.parametrize("code", [(dtc_deck.SWEEP_TAP, 16, 1), (7, TOP, 0), (0, 0, 1)])
def test_missing_code_fails(code):
    marks = " ".join(str(value) for value in code)
    lines = [line for line in log_text().splitlines() if not line.split(" ", 2)[-1].startswith(marks + " ")]
    with pytest.raises(dtcmeas.MeasureError, match=f"no edge at tap {code[0]}, fine {code[1]}, s = {code[2]}"):
        figures("\n".join(lines))


def test_missing_log_exits_non_zero(tmp_path):
    assert dtcmeas.main(["dtcmeas.py", str(tmp_path / "run.log")]) != 0


def test_missing_cpu_line_exits_non_zero(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(log_text().replace("Total analysis time (seconds)", "Total analysis"))
    assert dtcmeas.main(["dtcmeas.py", str(log)]) != 0


def test_main_prints_figures(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(log_text())
    assert dtcmeas.main(["dtcmeas.py", str(log)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "range_ps = 393.5000" in out
    assert "polarity_diff_ps = 7.0000" in out
    assert "cpu_s = 95.5" in out
    assert any(line.startswith("step_ps = 0.00") for line in out)
    taps = [line for line in out if line.startswith("polarity difference")]
    assert len(taps) == dtc_deck.TAPS
    # text lines must not read as figures
    assert all(" = " not in line for line in taps)


# the bench's codes

def test_sequence_holds_every_code_the_figures_use():
    codes = dtc_deck.sequence()[dtc_deck.WARM_UP:]
    for polarity in (0, 1):
        for fine in (0, TOP) + tuple(1 << bit for bit in range(dtc_deck.FINE_BITS)):
            assert (dtc_deck.SWEEP_TAP, fine, polarity) in codes
        for tap in range(dtc_deck.TAPS):
            assert (tap, 0, polarity) in codes and (tap, TOP, polarity) in codes


def test_sequence_is_short():
    codes = dtc_deck.sequence()
    assert len(codes) == dtc_deck.WARM_UP + 2 * (dtc_deck.FINE_BITS + 5 + 2 * (dtc_deck.TAPS - 1))
    assert dtc_deck.sequence((0,), tap_ends=False)[dtc_deck.WARM_UP:] == [
        (dtc_deck.SWEEP_TAP, fine, 0) for fine in dtc_deck.SWEEP_FINES]


def test_deck_keeps_its_step_control():
    text = dtc_deck.deck()
    edges = len(dtc_deck.sequence())
    stop = dtc_deck.FIRST_EDGE_NS + edges * dtc_deck.PERIOD_NS
    assert f".tran 5p {stop:.3f}n 0 {dtc_deck.MAX_STEP_NS:g}n" in text
    assert dtc_deck.MAX_STEP_NS >= 0.2
    assert "trtol=0.2" in text
    assert f"while n < {edges}" in text
    assert "rusage time" in text
    assert f"{dtc_deck.PERIOD_NS / 2 - dtc_deck.EDGE_PS * 1e-3:.3f}n {dtc_deck.PERIOD_NS}n)" in text


def test_deck_times_each_edge_at_the_fine_step_alone():
    lines = dtc_deck.deck().splitlines()
    loop = lines.index("* timed edges")
    warm_up = lines.index("* warm-up edges")
    fine, loose = f"option trtol={dtc_deck.TRTOL:g}", f"option trtol={dtc_deck.LOOSE_TRTOL:g}"
    assert lines[warm_up + 1] == loose
    # the fine step holds from the reference edge to the first point past the injected edge
    body = [line.strip() for line in lines[loop:]]
    first_resume = body.index("resume")
    assert body.index("stop when v(inj) > $&half") < body.index(fine) < first_resume
    assert "stop when v(inj) < $&half" in body[:first_resume]
    assert body.index(loose) > first_resume
    assert body.count("echo dtc_stopped $&n") == 2
    assert lines.index("rusage time totiter traniter tranpoints trantime") < lines.index("* every edge from the reference pin to inj")


def test_committed_deck_is_the_generators():
    deck = Path(dtc_deck.__file__).with_name("dtc.sp")
    assert deck.read_text() == dtc_deck.deck()


# one gain and ratio for both polarities

@pytest.mark.parametrize("slower", [0, 1])
def test_polarity_with_its_own_fine_gain_misses_the_shared_law(slower):
    def curve(tap, fine, s):
        gain = 0.44 if s == slower else 0.5
        return 100.0 + 30.0 * tap + gain * fine + 7.0 * s

    result = figures(log_text(curve))
    # a coarse threshold spans about 64 fine codes, each 0.03 ps off the shared LSB
    assert 1.0 < result["step_ps"] < 3.0
    assert ", tap " in dtcmeas.describe(result["step_at"])
    assert result["step_own_fit_s0_ps"] < 0.05 and result["step_own_fit_s1_ps"] < 0.05
    assert result[f"lsb_s{slower}_ps"] == pytest.approx(0.44, abs=1e-3)
    assert result[f"lsb_s{1 - slower}_ps"] == pytest.approx(0.5, abs=1e-3)
    assert 0.44 < result["lsb_ps"] < 0.5


# a typical mismatch sample of the bench, schematic

def test_typical_sample():
    result = figures((CASES / "dtc_tt.log").read_text())
    assert result["range_ps"] == pytest.approx(528.145, abs=1e-3)
    assert result["step_ps"] == pytest.approx(4.1736, abs=1e-4)
    assert dtcmeas.describe(result["step_at"]) == "s = 0, tap 7 to 8"
    assert result["step_own_fit_s0_ps"] == pytest.approx(1.5302, abs=1e-4)
    assert result["polarity_diff_ps"] == pytest.approx(20.969, abs=1e-3)
    assert result["bow_miss_ps"] < 0.1
