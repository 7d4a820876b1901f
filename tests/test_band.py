import sys

import pytest

import band

# geometric bands: band step 1.5 %, fine span 2.85 band steps, band 0 from 1.7 GHz
STEP = 1.015
SPAN = STEP ** 2.85


def geometric(bands=64, start=1.7):
    return [(start * STEP ** b, start * STEP ** b * SPAN) for b in range(bands)]


def log_text(ends, first_shift=0.0, swing=310.0, tmax_ps=None):
    lines = ["Circuit: ring and tail dac on their loop loads", "t2 = 1.2e-09"]
    for b, (low, high) in enumerate(ends):
        for fine, freq in zip(band.FINE_ENDS, (low, high)):
            step = tmax_ps if tmax_ps is not None else 1e3 / (50 * freq * 1.02)
            lines.append(f"band_run band {b} fine {fine} first_ghz {freq * (1 + first_shift):.6f} "
                         f"freq_ghz {freq:.6f} swing_mv {swing} tmax_ps {step:.5f} tries 1")
    return "\n".join(lines) + "\n"


# coverage arithmetic

def test_geometric_bands_known_span():
    ends = geometric()
    low, high = band.double_span(ends)
    # band 0 and band 1 overlap from band 1's bottom, band 62 and 63 up to band 62's top
    assert low == pytest.approx(1.7 * STEP)
    assert high == pytest.approx(1.7 * STEP ** 62 * SPAN)


def test_pair_takes_the_inner_ends_in_either_order():
    rising = [(2.0, 2.6), (2.2, 2.8)]
    falling = [(2.2, 2.8), (2.0, 2.6)]
    assert band.double_intervals(rising) == [(2.2, 2.6)]
    assert band.double_intervals(falling) == [(2.2, 2.6)]


def test_disjoint_neighbours_give_no_interval():
    assert band.double_intervals([(2.0, 2.2), (2.3, 2.5)]) == []


def test_gap_below_anchor_raises_the_low_end():
    ends = geometric()
    # Band 10 spans only 1.5 band steps, so nothing between its top and band 12's
    # bottom lies in two adjacent bands.
    low, high = ends[10]
    ends[10] = (low, low * STEP ** 1.5)
    double_low, double_high = band.double_span(ends)
    assert ends[10][0] < 2.5
    assert double_low > ends[10][1]
    assert double_low == pytest.approx(ends[12][0])
    assert double_high == pytest.approx(1.7 * STEP ** 62 * SPAN)


def test_gap_above_anchor_lowers_the_high_end():
    ends = geometric()
    low, high = ends[40]
    ends[40] = (low, low * STEP ** 1.5)
    double_low, double_high = band.double_span(ends)
    assert ends[40][0] > 2.5
    assert double_low == pytest.approx(1.7 * STEP)
    assert double_high < ends[42][0]
    assert double_high == pytest.approx(ends[40][1])


def test_anchor_in_a_gap_gives_none():
    ends = geometric()
    around = min(range(64), key=lambda b: abs(ends[b][0] - 2.5))
    for b in (around - 1, around, around + 1):
        low, _ = ends[b]
        ends[b] = (low, low * STEP ** 0.5)
    assert band.double_span(ends) is None


def test_touching_intervals_merge():
    ends = [(2.0, 2.4), (2.2, 2.6), (2.4, 3.0), (2.6, 3.2)]
    assert band.double_span(ends, anchor=2.5) == (2.2, 3.0)


# table reading

def test_reads_every_run():
    runs = band.read_runs(log_text(geometric()))
    assert len(runs) == 128
    assert runs[0, 0][1] == pytest.approx(1.7)
    assert runs[0, 1023][1] == pytest.approx(1.7 * SPAN, rel=1e-6)


def test_fine_ends_swapped_fail():
    ends = geometric()
    ends[5] = (ends[5][1], ends[5][0])
    with pytest.raises(band.BandError, match="band 5"):
        band.band_ends(band.read_runs(log_text(ends)))


def test_missing_run_fails():
    text = "\n".join(line for line in log_text(geometric()).splitlines()
                     if not line.startswith("band_run band 17 fine 1023"))
    with pytest.raises(band.BandError, match="missing"):
        band.band_ends(band.read_runs(text))


def test_duplicate_run_fails():
    text = log_text(geometric())
    extra = next(line for line in text.splitlines() if line.startswith("band_run band 3 "))
    with pytest.raises(band.BandError, match="twice"):
        band.read_runs(text + extra + "\n")


@pytest.mark.parametrize("bad", [
    "band_run band 4 fine 0 first_ghz 2.1 freq_ghz 2.1 swing_mv 300 tmax_ps 9",
    "band_run band 4 fine 0 first_ghz 2.1 freq_ghz nan swing_mv 300 tmax_ps 9 tries 1",
    "band_run band 4 fine 0 first_ghz 2.1 freq_ghz 0 swing_mv 300 tmax_ps 9 tries 3",
    "band_run band 4 fine 0 first_ghz 2.1 freq_ghz 2.1x swing_mv 300 tmax_ps 9 tries 1",
    "band_run band four fine 0 first_ghz 2.1 freq_ghz 2.1 swing_mv 300 tmax_ps 9 tries 1",
])
def test_garbled_row_fails(bad):
    with pytest.raises(band.BandError):
        band.read_runs(bad + "\n")


def test_worst_settling_and_steps_in_either_order():
    slow_first = {(0, 0): (2.00, 2.01, 300.0, 9.0, 1), (0, 1023): (2.20, 2.20, 300.0, 9.0, 1)}
    slow_last = {(0, 0): (2.20, 2.20, 300.0, 9.0, 1), (0, 1023): (2.00, 2.01, 300.0, 9.0, 1)}
    for runs in (slow_first, slow_last):
        assert band.settle_pct(runs) == pytest.approx(100 * 0.01 / 2.01)
        assert band.fewest_steps(runs) == pytest.approx(1e3 / (2.20 * 9.0))


# whole script

def run_main(tmp_path, text, capsys):
    (tmp_path / "run.log").write_text(text)
    code = band.main(str(tmp_path))
    return code, capsys.readouterr()


def figures(out):
    values = {}
    for line in out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def test_main_prints_the_span(tmp_path, capsys):
    code, captured = run_main(tmp_path, log_text(geometric()), capsys)
    assert code == 0
    values = figures(captured.out)
    assert values["double_low_ghz"] == pytest.approx(1.7 * STEP, abs=1e-4)
    assert values["double_high_ghz"] == pytest.approx(1.7 * STEP ** 62 * SPAN, abs=1e-4)
    assert values["lowest_ghz"] == pytest.approx(1.7, abs=1e-4)
    assert values["swing_min_mv"] == pytest.approx(310.0)
    assert values["runs_tried_again"] == 0


def test_main_fails_without_the_anchor(tmp_path, capsys):
    ends = geometric()
    around = min(range(64), key=lambda b: abs(ends[b][0] - 2.5))
    for b in (around - 1, around, around + 1):
        ends[b] = (ends[b][0], ends[b][0] * STEP ** 0.5)
    code, captured = run_main(tmp_path, log_text(ends), capsys)
    assert code == 1
    assert "double_low_ghz" not in captured.out
    assert "not reached" in captured.err


def test_main_fails_on_coarse_steps(tmp_path, capsys):
    code, captured = run_main(tmp_path, log_text(geometric(), tmax_ps=9.0), capsys)
    assert code == 1
    assert "steps a cycle" in captured.err


def test_main_fails_unsettled(tmp_path, capsys):
    code, captured = run_main(tmp_path, log_text(geometric(), first_shift=-0.02), capsys)
    assert code == 1
    assert "not settled" in captured.err


def test_main_fails_without_log(tmp_path, capsys):
    assert band.main(str(tmp_path)) == 1
    assert "no bench log" in capsys.readouterr().err


def test_main_fails_on_empty_log(tmp_path, capsys):
    code, captured = run_main(tmp_path, "Circuit: nothing ran\n", capsys)
    assert code == 1
    assert "missing" in captured.err


# lowest and highest groups only

def subset_text(ends, bands, pilots=()):
    text = log_text([ends[b] for b in range(64)])
    keep = [line for line in text.splitlines()
            if not line.startswith("band_run") or int(line.split()[2]) in bands]
    for b in pilots:
        keep.append(f"band_pilot band {b} fine 0 first_ghz {ends[b][0]:.6f} tmax_ps 3.0 tries 1")
    return "\n".join(keep) + "\n"


ENDS_BANDS = (0, 1, 2, 3, 60, 61, 62, 63)


def test_end_groups_give_both_figures():
    ends = band.band_ends(band.read_runs(subset_text(geometric(), ENDS_BANDS, pilots=(59,))))
    low, high = band.end_spans(ends)
    assert low == pytest.approx(1.7 * STEP)
    assert high == pytest.approx(1.7 * STEP ** 62 * SPAN)


def test_gap_in_the_lowest_group_raises_the_low_end():
    ends = geometric()
    # Band 1 spans only 1.5 band steps, so nothing between its top and band 3's bottom
    # lies in two adjacent bands.
    ends[1] = (ends[1][0], ends[1][0] * STEP ** 1.5)
    by_band = band.band_ends(band.read_runs(subset_text(ends, ENDS_BANDS)))
    low, high = band.end_spans(by_band)
    assert low == pytest.approx(ends[3][0])
    assert high == pytest.approx(1.7 * STEP ** 62 * SPAN)


def test_gap_in_the_highest_group_lowers_the_high_end():
    ends = geometric()
    ends[61] = (ends[61][0], ends[61][0] * STEP ** 1.5)
    by_band = band.band_ends(band.read_runs(subset_text(ends, ENDS_BANDS)))
    low, high = band.end_spans(by_band)
    assert low == pytest.approx(1.7 * STEP)
    assert high == pytest.approx(ends[61][1])


def test_groups_away_from_the_ends_give_no_figure():
    by_band = band.band_ends(band.read_runs(subset_text(geometric(), (31, 32))))
    assert band.end_spans(by_band) == (None, None)


def test_band_order_in_either_direction():
    ends = geometric()
    rising = band.band_ends(band.read_runs(subset_text(ends, (31, 32))))
    assert rising[32][0] > rising[31][0]
    swapped = list(ends)
    swapped[31], swapped[32] = ends[32], ends[31]
    with pytest.raises(band.BandError, match="band 32: frequency falls with the band code"):
        band.band_ends(band.read_runs(subset_text(swapped, (31, 32))))


@pytest.mark.parametrize("bad", [
    "band_pilot band 59 fine 0 first_ghz 0 tmax_ps 3.0 tries 3",
    "band_pilot band 59 fine 0 first_ghz nan tmax_ps 3.0 tries 1",
    "band_pilot band 59 fine 0 first_ghz 3.9 tries 1",
])
def test_pilot_without_a_frequency_fails(bad):
    with pytest.raises(band.BandError, match="pilot"):
        band.read_runs(bad + "\n")


def test_main_on_the_end_groups(tmp_path, capsys):
    code, captured = run_main(tmp_path, subset_text(geometric(), ENDS_BANDS, pilots=(59,)), capsys)
    assert code == 0
    values = figures(captured.out)
    assert values["bands_run"] == 8
    assert values["double_low_ghz"] == pytest.approx(1.7 * STEP, abs=1e-4)
    assert values["double_high_ghz"] == pytest.approx(1.7 * STEP ** 62 * SPAN, abs=1e-4)


def test_main_fails_when_the_top_pair_of_the_lowest_group_misses(tmp_path, capsys):
    ends = geometric()
    ends[2] = (ends[2][0], ends[2][0] * STEP ** 0.5)
    ends[3] = (ends[2][1] * 1.001, ends[2][1] * 1.001 * SPAN)
    code, captured = run_main(tmp_path, subset_text(ends, ENDS_BANDS), capsys)
    assert code == 1
    assert "double_low_ghz" not in captured.out
    assert "lowest group share no frequency" in captured.err


def test_main_on_the_carry_prints_no_figure(tmp_path, capsys):
    code, captured = run_main(tmp_path, subset_text(geometric(), (31, 32), pilots=(30,)), capsys)
    assert code == 0
    assert "double_low_ghz" not in captured.out and "double_high_ghz" not in captured.out


def test_main_fails_on_a_swapped_top_band_bit(tmp_path, capsys):
    ends = geometric()
    swapped = [ends[b ^ 32] for b in range(64)]
    code, captured = run_main(tmp_path, subset_text(swapped, (31, 32), pilots=(30,)), capsys)
    assert code == 1
    assert "band 32: frequency falls with the band code" in captured.err
