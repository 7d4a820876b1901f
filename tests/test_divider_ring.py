import numpy as np
import pytest

import divider_ring
from loopmeas import MeasureError
from test_loopmeas import NS, PS, grid, square, write_raw

VDD = 1.14


def divider_out(time, starts, high=4 * NS):
    out = np.zeros(time.shape)
    for start, length in zip(starts, np.broadcast_to(high, len(starts))):
        out[(time >= start) & (time < start + length)] = VDD
    return out


def cycle_starts(first, period, moduli):
    starts = [first]
    for modulus in moduli:
        starts.append(starts[-1] + modulus * period)
    return starts


# counting

def test_known_counts_at_2ghz():
    period = 500 * PS
    time = grid(45 * NS)
    tap = square(time, period, delay=0.2 * NS)
    div = divider_out(time, cycle_starts(1.1 * NS, period, [20, 20, 20]))
    right, counts, ring_ghz = divider_ring.channel_counts(time, tap, div, 0.5 * VDD, 20)
    assert right == 2
    assert counts == [20, 20, 20]
    assert ring_ghz == pytest.approx(2.0, rel=1e-3)


def test_ring_twice_as_fast_miscounts():
    period = 250 * PS
    time = grid(45 * NS)
    tap = square(time, period, delay=0.2 * NS)
    div = divider_out(time, cycle_starts(1.1 * NS, 2 * period, [20, 20, 20]))
    right, counts, ring_ghz = divider_ring.channel_counts(time, tap, div, 0.5 * VDD, 20)
    assert right == 0
    assert counts == [40, 40, 40]
    assert ring_ghz == pytest.approx(4.0, rel=1e-3)


def test_falling_edges_are_not_counted():
    # Rises every 20 periods while the falls alternate 2 and 12 periods after them, so
    # cycles taken from the falls would count 30 and 10.
    period = 500 * PS
    time = grid(55 * NS)
    tap = square(time, period, delay=0.2 * NS)
    starts = cycle_starts(1.1 * NS, period, [20, 20, 20, 20])
    div = divider_out(time, starts, [2 * period if k % 2 else 12 * period for k in range(len(starts))])
    right, counts, _ = divider_ring.channel_counts(time, tap, div, 0.5 * VDD, 20)
    assert right == 2
    assert counts == [20, 20, 20, 20]


@pytest.mark.parametrize("moduli, right", [([13, 30, 30], 2), ([30, 31, 30], 1), ([30, 30, 31], 1)])
def test_first_cycle_skipped_and_each_checked_one_counted(moduli, right):
    period = 1 / 3.0 * NS
    time = grid(40 * NS)
    tap = square(time, period, delay=0.1 * NS)
    div = divider_out(time, cycle_starts(0.5 * NS, period, moduli))
    found, counts, _ = divider_ring.channel_counts(time, tap, div, 0.5 * VDD, 30)
    assert counts == moduli
    assert found == right


def test_stuck_divider_has_no_right_cycle():
    period = 500 * PS
    time = grid(40 * NS)
    tap = square(time, period, delay=0.2 * NS)
    right, counts, _ = divider_ring.channel_counts(time, tap, np.full(time.shape, VDD), 0.5 * VDD, 20)
    assert (right, counts) == (0, [])


def test_cycle_that_never_ends_is_wrong():
    period = 500 * PS
    time = grid(30 * NS)
    tap = square(time, period, delay=0.2 * NS)
    div = divider_out(time, cycle_starts(1.1 * NS, period, [20]))
    right, counts, _ = divider_ring.channel_counts(time, tap, div, 0.5 * VDD, 20)
    assert (right, counts) == (0, [20])


def test_dead_ring_fails():
    time = grid(20 * NS)
    with pytest.raises(MeasureError):
        divider_ring.channel_counts(time, np.full(time.shape, -0.3), np.zeros(time.shape), 0.5 * VDD, 20)


# log and runs

ROWS = ("divider_channel 0 band 13 fine 670 modulus 20 vdd 1.14 raw divider_ring_0.raw tries 1 stop_ns 40.6473 of 40.6473\n"
        "divider_channel 1 band 40 fine 512 modulus 30 vdd 1.14 raw divider_ring_1.raw tries 2 stop_ns 41.8671 of 41.8671\n")


def test_channel_rows_read_in_order():
    text = "noise\n" + "\n".join(reversed(ROWS.splitlines())) + "\n"
    rows = divider_ring.read_channels(text)
    assert [r[3] for r in rows] == [20, 30]
    assert rows[1][5] == "divider_ring_1.raw"


@pytest.mark.parametrize("text", [
    ROWS.splitlines()[0] + "\n",
    ROWS + ROWS.splitlines()[1] + "\n",
    ROWS.replace("modulus 30", "modulus x"),
    ROWS.replace("modulus 30", "modulus 40"),
    ROWS.replace("vdd 1.14 raw divider_ring_1", "vdd nan raw divider_ring_1"),
    ROWS.replace("tries 2", "tries"),
    ROWS.replace("stop_ns 41.8671", "stop_ns 6.3660"),
    ROWS.replace("of 41.8671", "of x"),
    "",
])
def test_garbled_or_missing_rows_fail(text):
    with pytest.raises(MeasureError):
        divider_ring.read_channels(text)


def write_run(folder, moduli_by_channel):
    (folder / "run.log").write_text(ROWS)
    for index, (target, moduli) in enumerate(moduli_by_channel):
        period = 1 / target * NS
        time = grid(45 * NS)
        tap = square(time, period, delay=0.1 * NS)
        div = divider_out(time, cycle_starts(0.5 * NS, period, moduli))
        write_raw(folder / f"divider_ring_{index}.raw", ["time", "v(xosc.tap_p)", "v(xosc.tap_n)", "v(div_out)"],
                  np.column_stack([time, tap / 2, -tap / 2, div]))


def test_run_prints_wrong_cycles(tmp_path, capsys):
    write_run(tmp_path, [(2.0, [20, 20, 21, 20]), (3.0, [30, 30, 30, 30])])
    assert divider_ring.main(str(tmp_path)) == 0
    out = capsys.readouterr().out
    assert "wrong_cycles = 1" in out
    assert "right_cycles_1 = 2" in out
    assert "ring_ghz_1 = 3.00" in out
    assert "runs_tried_again = 1" in out


def test_run_with_a_missing_raw_fails(tmp_path):
    write_run(tmp_path, [(2.0, [20, 20, 20]), (3.0, [30, 30, 30])])
    (tmp_path / "divider_ring_1.raw").unlink()
    assert divider_ring.main(str(tmp_path)) == 1


def test_run_without_a_log_fails(tmp_path):
    assert divider_ring.main(str(tmp_path)) == 1
