from pathlib import Path

import pytest

import crossings

CASES = Path(__file__).resolve().parent / "cases"


def figures(text, required=()):
    return crossings.read_figures(text, required)


def test_pulser_case_known_answer():
    found = figures((CASES / "crossings_pulser_window.log").read_text(), ["tinj", "tclose"])
    text, faults = crossings.judge_pulser({"pulser_window": found})
    # worst of s = 0 and s = 1: lead 112.065, close margin 52.062
    assert text == "lead 112 ps, close margin 52 ps"
    assert faults == []


@pytest.mark.parametrize("leads", [(35.0, 80.0), (80.0, 35.0)])
def test_pulser_worst_lead_in_both_orders(leads):
    text = (f"lead_ps_s0 = {leads[0]}\nlead_ps_s1 = {leads[1]}\n"
            "close_margin_3g_ps_s0 = 60\nclose_margin_3g_ps_s1 = 31\n")
    summary, faults = crossings.judge_pulser({"pulser_window": figures(text)})
    assert summary == "lead 35 ps, close margin 31 ps"
    assert faults == ["lead 35 ps under 40 ps"]


def test_measure_failure_voids_the_figures():
    text = (CASES / "crossings_pulser_window.log").read_text()
    text += " meas tran tinj when di=0 fall=1 from=tref failed!\n"
    with pytest.raises(crossings.CrossingError, match="tinj"):
        figures(text, ["tinj"])
    # a failure of a measure the figure does not rest on is allowed
    figures(text, ["tclose"])


def test_missing_figure_fails():
    found = figures("lead_ps_s0 = 80\nclose_margin_3g_ps_s0 = 60\nclose_margin_3g_ps_s1 = 60\n")
    assert crossings.cell("edge pulser", crossings.judge_pulser, {"pulser_window": found})[1] == "fails"
    with pytest.raises(crossings.CrossingError, match="lead_ps_s1"):
        crossings.judge_pulser({"pulser_window": found})


def test_garbled_log_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.judge_ring({"ring_freq": figures("freq_ghz = \nswing_mv = abc\n"), "ring_headroom": {}})


def test_ring_swing_and_headroom():
    ring = figures("freq_ghz = 2.4\nswing_mv = 320\n")
    head = figures("vce_min = 0.35\nvce_max = 1.2\nlv_max = 1.2\nvce_min_active = 0.2\n")
    text, faults = crossings.judge_ring({"ring_freq": ring, "ring_headroom": head})
    assert text == "2.40 GHz, 320 mV, VCE 0.20 to 1.20 V, LV 1.20 V"
    assert faults == ["VCE 0.20 V under 0.3 V"]
    half = figures("freq_ghz = 2.4\nswing_mv = 160\n")
    head = figures("vce_min = 0.4\nvce_max = 1.7\nlv_max = 1.2\nvce_min_active = 0.4\n")
    _, faults = crossings.judge_ring({"ring_freq": half, "ring_headroom": head})
    assert faults == ["swing 160 mV under 250 mV", "VCE 1.70 V over 1.6 V"]


@pytest.mark.parametrize("share, ratio, works", [(0.05, 0.5, True), (2.0, 0.5, False), (2.0, 0.95, True),
                                                 (2.0, 1.2, False)])
def test_ring_idle_pair_judged_on_its_current_and_gain(share, ratio, works):
    ring = figures("freq_ghz = 2.4\nswing_mv = 320\n")
    head = figures("vce_min = 0.29\nvce_max = 1.2\nlv_max = 1.2\nvce_min_active = 0.4\n")
    idle = figures(f"idle_vce_min = 0.29\nidle_share_pct = {share}\nidle_sat_ua = 20\n")
    gain = figures(f"gain_ratio = {ratio}\n")
    runs = {"ring_freq": ring, "ring_headroom": head, "ring_idle_pair": idle, "ring_idle_pair_gain": gain}
    text, faults = crossings.judge_ring(runs)
    assert text.endswith(f"idle inj pair 0.29 V at {share:.2f} % of tail4, gain ratio {ratio:.2f}")
    expected = [f"idle inj pair carries {share:.2f} % of tail4 under 0.3 V at gain ratio {ratio:.2f}"]
    assert faults == ([] if works else expected)


def test_ring_idle_pair_without_its_run_fails():
    ring = figures("freq_ghz = 2.4\nswing_mv = 320\n")
    head = figures("vce_min = 0.29\nvce_max = 1.2\nlv_max = 1.2\nvce_min_active = 0.4\n")
    assert crossings.ring_idle_needed({"ring_headroom": head})
    with pytest.raises(crossings.CrossingError, match="idle_vce_min"):
        crossings.judge_ring({"ring_freq": ring, "ring_headroom": head})
    idle = figures("idle_vce_min = 0.29\nidle_share_pct = 5\nidle_sat_ua = 20\n")
    with pytest.raises(crossings.CrossingError, match="gain_ratio"):
        crossings.judge_ring({"ring_freq": ring, "ring_headroom": head, "ring_idle_pair": idle})
    head = figures("vce_min = 0.31\nvce_max = 1.2\nlv_max = 1.2\nvce_min_active = 0.31\n")
    assert not crossings.ring_idle_needed({"ring_headroom": head})


def test_gain_run_follows_the_idle_bench():
    needed, params = crossings.gain_needed("ring_idle_pair"), crossings.gain_params("ring_idle_pair")
    assert not needed({})
    assert not needed({"ring_idle_pair": figures("idle_vce_min = 0.31\n")})
    found = {"ring_idle_pair": figures("idle_vce_min = 0.2913\nidle_sat_ua = 107.1\n")}
    assert needed(found)
    assert params(found) == {"ie_ua": "107.1", "vce_low": "0.291"}
    # a device that carries nothing is measured at 1 uA
    assert params({"ring_idle_pair": figures("idle_vce_min = 0.25\nidle_sat_ua = 0\n")})["ie_ua"] == "1.0"


def test_ring_headroom_case_known_answer():
    """The high_hot runs: the inj pair at 0.291 V with 107 uA, every other device at 0.401 V or more,
    and one npn13G2 at that VCE and current with 99 % of its gain at 0.8 V."""
    found = figures((CASES / "crossings_ring_headroom.log").read_text())
    idle = figures((CASES / "crossings_ring_idle_pair.log").read_text())
    gain = figures((CASES / "crossings_npn_gain.log").read_text())
    ring = figures("freq_ghz = 3.65\nswing_mv = 315\n")
    runs = {"ring_freq": ring, "ring_headroom": found, "ring_idle_pair": idle, "ring_idle_pair_gain": gain}
    text, faults = crossings.judge_ring(runs)
    assert text == ("3.65 GHz, 315 mV, VCE 0.40 to 1.31 V, LV 1.26 V, "
                    "idle inj pair 0.29 V at 11.32 % of tail4, gain ratio 0.99")
    assert faults == []


def test_dtc_range_sign():
    short, long = figures("delay_ps = 500\n"), figures("delay_ps = 850\n")
    assert crossings.judge_dtc({"dtc_short": short, "dtc_long": long}) == ("range 350 ps", [])
    # swapped runs give a negative range, which must fail
    _, faults = crossings.judge_dtc({"dtc_short": long, "dtc_long": short})
    assert faults == ["range -350 ps under 300 ps"]


@pytest.mark.parametrize("flags", [(1, 0), (0, 1)])
def test_divider_both_runs_must_hold_the_modulus(flags):
    text = "".join(f"modulus_ok = {flag}\nvcemin = 0.4\nvcemax = 1.2\nlvmax = 1.2\n" for flag in flags)
    _, faults = crossings.judge_divider({"divider_tran": figures(text)})
    assert len(faults) == 1 and ("3 GHz" if flags[0] == 0 else "2 GHz") in faults[0]


@pytest.mark.parametrize("order", [(0.45, 0.25), (0.25, 0.45)])
def test_divider_worst_stress_in_both_orders(order):
    text = "".join(f"modulus_ok = 1\nvcemin = {low}\nvcemax = {1.0 + low}\nlvmax = {1.0 + low}\n" for low in order)
    text, faults = crossings.judge_divider({"divider_tran": figures(text)})
    assert text == "every modulus, VCE 0.25 to 1.45 V, LV 1.45 V"
    assert faults == ["VCE 0.25 V under 0.3 V", "LV device 1.45 V over 1.32 V"]


def test_divider_single_run_fails():
    with pytest.raises(crossings.CrossingError, match="modulus_ok"):
        crossings.judge_divider({"divider_tran": figures("modulus_ok = 1\nvcemin = 0.4\nvcemax = 1\nlvmax = 1\n")})


@pytest.mark.parametrize("duties", [(50.0, 57.0), (57.0, 50.0)])
def test_duty_worst_in_both_orders(duties):
    text = f"duty_pct_0 = {duties[0]}\nduty_pct_1 = {duties[1]}\nlv_max = 1.2\n"
    summary, faults = crossings.judge_outbuf({"outbuf_tran": figures(text)})
    assert summary == "duty 57.0 %, LV 1.20 V"
    assert faults == ["duty 57.0 % outside 45 to 55 %"]


def test_tdc_without_flip_fails():
    text = "aperture_ps = 1e6\nresolve_ns = 1e6\nvce_min = 0.4\nvce_max = 1.2\nlv_max = 1.2\nvce_min_outside_latch = 0.5\n"
    _, faults = crossings.judge_tdc({"tdc_aperture": figures(text)})
    assert faults == ["no aperture"]
    text = "aperture_ps = 0.8\nresolve_ns = 0.4\nvce_min = 0.4\nvce_max = 1.2\nlv_max = 1.2\nvce_min_outside_latch = 0.5\n"
    assert crossings.judge_tdc({"tdc_aperture": figures(text)}) == ("aperture 0.8 ps, 0.40 ns, VCE 0.50 to 1.20 V, LV 1.20 V", [])


@pytest.mark.parametrize("share, works", [(0.3, True), (1.5, False)])
def test_tdc_idle_latch_half_judged_on_its_current(share, works):
    text = "aperture_ps = 0.8\nresolve_ns = 0.4\nvce_min = 0.15\nvce_max = 1.2\nlv_max = 1.2\nvce_min_outside_latch = 0.5\n"
    found = figures(text)
    assert crossings.tdc_idle_needed({"tdc_aperture": found})
    idle = figures(f"idle_vce_min = 0.15\nidle_share_pct = {share}\nidle_sat_ua = 5\n")
    gain = figures("gain_ratio = 0.4\n")
    summary, faults = crossings.judge_tdc({"tdc_aperture": found, "tdc_idle_pair": idle, "tdc_idle_pair_gain": gain})
    assert summary.endswith(f"idle latch half 0.15 V at {share:.2f} % of its tail, gain ratio 0.40")
    assert faults == ([] if works else ["idle latch half carries 1.50 % of its tail under 0.3 V at gain ratio 0.40"])
    with pytest.raises(crossings.CrossingError, match="idle_share_pct"):
        crossings.judge_tdc({"tdc_aperture": found, "tdc_idle_pair": figures("idle_vce_min = 0.15\n"),
                             "tdc_idle_pair_gain": gain})


def test_tdc_outside_latch_headroom_fails():
    text = "aperture_ps = 0.8\nresolve_ns = 0.4\nvce_min = 0.25\nvce_max = 1.2\nlv_max = 1.2\nvce_min_outside_latch = 0.25\n"
    idle = figures("idle_vce_min = 0.35\nidle_share_pct = 0\n")
    _, faults = crossings.judge_tdc({"tdc_aperture": figures(text), "tdc_idle_pair": idle})
    assert faults == ["VCE 0.25 V under 0.3 V"]


def test_deck_params(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title\n.param tap=6\n.param fine=64\n")
    out = crossings.deck_with_params(str(deck), {"tap": 11, "fine": 127}, str(tmp_path / "out.sp"))
    assert Path(out).read_text() == "title\n.param tap=11\n.param fine=127\n"
    with pytest.raises(crossings.CrossingError):
        crossings.deck_with_params(str(deck), {"trim": 1}, str(tmp_path / "out.sp"))


def test_table_markers(tmp_path):
    doc = tmp_path / "crossings.md"
    doc.write_text("# Crossings\n\nno markers\n")
    ring = crossings.row("ring", ["a", "b", "c"], 3.0)
    with pytest.raises(crossings.CrossingError):
        crossings.write_table(str(doc), {"ring": ring}, crossings.CROSSINGS)
    doc.write_text(f"# Crossings\n\n{crossings.TABLE_START}\nstale\n{crossings.TABLE_END}\n\nprose\n")
    assert crossings.write_table(str(doc), {"ring": ring}, crossings.CROSSINGS) == 3.0
    text = doc.read_text()
    assert "stale" not in text and "| ring | a | b | c | 3.0 |" in text and "3.0 min" in text
    assert text.endswith("prose\n")


def test_partial_run_keeps_the_other_rows(tmp_path):
    doc = tmp_path / "crossings.md"
    doc.write_text(f"{crossings.TABLE_START}\n{crossings.TABLE_END}\n")
    crossings.write_table(str(doc), {"ring": crossings.row("ring", ["a", "b", "c"], 3.0),
                                     "TDC": crossings.row("TDC", ["d", "e", "f"], 4.5)}, crossings.CROSSINGS)
    total = crossings.write_table(str(doc), {"ring": crossings.row("ring", ["x", "y", "z"], 2.0)},
                                  crossings.CROSSINGS)
    text = doc.read_text()
    assert total == 6.5 and "| ring | x | y | z | 2.0 |" in text and "| TDC | d | e | f | 4.5 |" in text
    assert text.index("| ring |") < text.index("| TDC |") and "| a |" not in text
    with pytest.raises(crossings.CrossingError, match="every crossing"):
        crossings.write_table(str(doc), {}, ["slow_cold"])


def test_failed_simulation_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", str(tmp_path))
    common = tmp_path / "bench" / "common"
    common.mkdir(parents=True)
    (common / "ngrun").write_text("#!/bin/sh\necho 'ngspice: deck error' >&2\nexit 1\n")
    (common / "ngrun").chmod(0o755)
    (tmp_path / "bench" / "tail_dac").mkdir()
    (tmp_path / "bench" / "tail_dac" / "ring_dac_ref.sp").write_text("title\n")
    with pytest.raises(crossings.SimulationError, match="ngspice failed in ring_dac_ref"):
        crossings.simulate("tt", crossings.Run("ring_dac_ref", "tail_dac/ring_dac_ref.sp", []), str(tmp_path / "run"))


def test_aborted_run_fails_although_ngspice_exits_zero(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", str(tmp_path))
    common = tmp_path / "bench" / "common"
    common.mkdir(parents=True)
    log = ("doAnalyses: TRAN:  Timestep too small; time = 1.0225e-09, timestep = 6.25e-24: "
           "trouble with xdiv.xk2.xfn:npn13g2_nx_vbic-instance q.xdiv.xk2.xfn.qnpn13g2\\n"
           "modulus_ok = 0.000000e+00\\n")
    (common / "ngrun").write_text(f"#!/bin/sh\nprintf '{log}' > \"$3/run.log\"\nexit 0\n")
    (common / "ngrun").chmod(0o755)
    (tmp_path / "bench" / "divider").mkdir()
    (tmp_path / "bench" / "divider" / "divider_tran.sp").write_text("title\n")
    with pytest.raises(crossings.SimulationError, match="time step too small at xdiv.xk2.xfn"):
        crossings.simulate("high_hot", crossings.Run("divider_tran", "divider/divider_tran.sp", []),
                           str(tmp_path / "run"))
