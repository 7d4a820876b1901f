import sys

import pytest

import loop
import loopdeck
from loopdeck import LoopError

TOP = (".subckt jorim_analog ref s trim inj_en\n+ " + " ".join(f"band{i}" for i in range(6))
       + "\n+ " + " ".join(f"fine{i}" for i in range(10))
       + "\n+ " + " ".join([f"k{i}" for i in range(12)] + [f"f{i}" for i in range(7)])
       + "\n+ p0 p1 p2 p3 tdc_q div_out clk_out vcc vdd vss\n.ends jorim_analog\n")


def top_ports(tmp_path, text=TOP):
    path = tmp_path / "jorim.sp"
    path.write_text(text)
    return loopdeck.subckt_ports([str(path)])


def test_top_instance_puts_the_supplies_on_the_deck_nets(tmp_path):
    line = loopdeck.top_instance(top_ports(tmp_path))
    fields = line.split()
    assert fields[0] == "xjorim" and fields[-1] == "jorim_analog"
    assert fields[1:5] == ["ref", "s", "trim", "inj_en"]
    assert fields[-4:-1] == ["vcc_a", "vdd_a", "0"]
    assert len(fields) == 2 + len(loopdeck.TOP_PORTS)


def test_top_instance_of_the_project_top_cell():
    line = loopdeck.top_instance(loopdeck.subckt_ports([loopdeck.TOP_FILE]))
    assert line.startswith("xjorim ref s trim inj_en band0")


def test_top_instance_fails_without_the_top_cell(tmp_path):
    with pytest.raises(LoopError, match="no subcircuit"):
        loopdeck.top_instance(top_ports(tmp_path, ".subckt ring a b\n.ends\n"))


def test_top_instance_fails_on_a_changed_port(tmp_path):
    with pytest.raises(LoopError, match="trim_n"):
        loopdeck.top_instance(top_ports(tmp_path, TOP.replace(" trim ", " trim_n ")))


def test_missing_netlist_file_fails(tmp_path):
    with pytest.raises(LoopError, match="missing"):
        loopdeck.subckt_ports([str(tmp_path / "none.sp")])


def test_signoff_sources_add_the_top_cell(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.sp", tmp_path / "netlist.sp"
    header.write_text("* header\n")
    netlist.write_text("* leaf cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    lines, files = loopdeck.sources(False)
    assert lines == [f".include {header}"]
    assert files == [str(netlist), loopdeck.TOP_FILE]


def test_signoff_sources_fail_on_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.sp"))
    with pytest.raises(LoopError):
        loopdeck.sources(False)


def test_hand_sources_include_each_leaf_and_the_top_once(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setattr(loopdeck, "corner_header", lambda corner: ["* header"])
    _, files = loopdeck.sources(False)
    assert files[-1] == loopdeck.TOP_FILE and files.count(loopdeck.TOP_FILE) == 1
    names = sorted(path.rsplit("/", 1)[-1] for path in files[:-1])
    assert names == sorted(f"{cell}.sp" for cell in ("ring", "tail_dac", "dtc", "edge_pulser", "cmos2cml",
                                                     "cml2cmos", "tdc", "divider", "outbuf"))


def deck(tmp_path):
    ports = loopdeck.subckt_ports([loopdeck.TOP_FILE])
    return loopdeck.loop_deck("* test deck", ["* header"], [loopdeck.TOP_FILE], ports, 24.515625, 14, 37,
                              40e-9, 80e-9, False, 140e-12)


def test_loop_deck_probes_inner_nodes_and_kicks_the_ring(tmp_path):
    text = deck(tmp_path)
    assert text.startswith("* test deck\n")
    assert "v(xjorim.xosc.rec_p)" in text and "v(xjorim.xosc.tap_n)" in text
    assert "ikick 0 xjorim.xosc.rec_p PULSE" in text
    assert text.count("\nxjorim ") == 1
    assert "\ncload clk_out 0 100f" in text
    # the top cell holds every estimated wire, so the deck adds none
    assert "\ncw_" not in text


def test_code_lines_go_through_the_output_stage(tmp_path):
    text = deck(tmp_path)
    assert f"\n.include {loopdeck.CODE_DRIVER}\n" in text
    assert [line for line in text.splitlines() if "sg13g2_inv" in line] == ["xclkinv clk ref vdd_io 0 sg13g2_inv_1"]
    assert "\nadac_fine0 [o_fine0] [fine0_src] code_dac\nxdrv_fine0 fine0_src fine0 code_driver\n" in text
    assert "\nvband1 band1_src 0 {vdd}\nxdrv_band1 band1_src band1 code_driver\n" in text
    assert "\nvband0 band0_src 0 0\n" in text


def test_code_edges_come_from_the_bridge_model():
    assert loopdeck.code_edges() == pytest.approx((80e-12, 45e-12))


def test_register_writes_end_on_the_control_word():
    codes = {"band": 14, "fine": 500.25, "g": 583.0, "k": 54.0, "w": -1.5, "band_step": 336}
    writes = dict(loopdeck.register_writes(24.515625, codes, 0x830, 64))
    names = [name for name, _ in loopdeck.register_writes(24.515625, codes, 0x830, 64)]
    assert names[-1] == "control"
    assert writes["fine"] == 500 * 64 + 16
    assert writes["w"] == (-96) & 0x3FFF
    assert writes["band_step"] == (1 << loopdeck.REGISTER_MAP["BAND_STEP_VALID_BIT"]) | 336
    assert writes["fcw"] == 24 * 65536 + 33792
    codes["band_step"] = None
    assert "band_step" not in dict(loopdeck.register_writes(24.515625, codes, 0x830, 64))


def test_loop_gain_word_fields():
    assert loopdeck.loop_gain_word(8, 0, 3) == 0x830
    assert loopdeck.loop_gain_word(8, 1, 0) == 0x801


def test_preset_file_holds_timed_writes_after_the_start(tmp_path):
    writes = [("fcw", 0x188400), ("control", 7)]
    count = loopdeck.write_preset_file(tmp_path, writes, [(6, "trim", 1), (28, "trim", 0)])
    lines = (tmp_path / "preset.hex").read_text().split()
    trim = loopdeck.REGISTERS["trim"]
    assert count == 2
    assert lines[0] == f"1{loopdeck.REGISTERS['fcw']:02X}00188400"
    assert lines[2:] == ["30000000006", f"1{trim:02X}00000001", "3000000001C", f"1{trim:02X}00000000"]
    # the loop starts after the immediate writes alone
    assert loopdeck.fast_edges(count) == 3 + 4 + 6


def test_preset_file_rejects_a_wait_out_of_reach(tmp_path):
    with pytest.raises(LoopError):
        loopdeck.write_preset_file(tmp_path, [("control", 7)], [(-1, "trim", 1)])


def test_difference_needs_both_vectors():
    raw = {"v(xjorim.xosc.rec_p)": 1.0}
    with pytest.raises(LoopError, match="rec_n"):
        loopdeck.difference(raw, "rec")


TROUBLE = ("doAnalyses: TRAN:  Timestep too small; time = 3.57719e-07, timestep = 1.25e-19: "
           "trouble with xjorim.xosc.xring.xqr1-instance xjorim.xosc.xring.xqr1")


def test_failure_place_names_the_time_and_device():
    place = loop.failure_place("Reference value : 1.0e-09\n" + TROUBLE + "\n")
    assert place[0] == pytest.approx(357.719e-9)
    assert place[1] == "xjorim.xosc.xring.xqr1"
    assert loop.failure_place("Transient analysis time = 298.3\n") is None


def test_a_stopped_run_fails_with_its_time_and_device(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\necho 'Reference value : 1.0e-09'\necho '{TROUBLE}' >&2\nexit 1\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:" + __import__("os").environ["PATH"])
    with pytest.raises(LoopError, match=r"at 357\.719 ns on xjorim\.xosc\.xring\.xqr1"):
        loop.run_timed(str(tmp_path), "* deck\n.end\n", "loop")


def test_bank_source_drives_the_bank_and_holds_the_dtc_trim():
    ports = loopdeck.subckt_ports([loopdeck.TOP_FILE])
    text = loopdeck.loop_deck("* bank deck", ["* header"], [loopdeck.TOP_FILE], ports, 24.515625, 14, 37,
                              40e-9, 80e-9, False, 140e-12, "bank")
    top = next(line for line in text.splitlines() if line.startswith("xjorim "))
    assert " trim_held " in top and " trim " not in top
    assert "\nxbank_c xjorim.tdc_clk bank_bot cap_cmim" in text
    assert "\nxbank_s bank_bot trim 0 0 sg13_lv_nmos" in text
    assert "\nxdrv_trim trim_src trim code_driver" in text
    assert "\nxdrv_trim_held trim_held_src trim_held code_driver" in text and "\nvtrim_held trim_held_src 0 0" in text
    plain = loopdeck.loop_deck("* trim deck", ["* header"], [loopdeck.TOP_FILE], ports, 24.515625, 14, 37,
                               40e-9, 80e-9, False, 140e-12, "trim")
    assert "xbank" not in plain and "trim_held" not in plain


def test_unknown_step_source_fails():
    ports = loopdeck.subckt_ports([loopdeck.TOP_FILE])
    with pytest.raises(LoopError, match="step source"):
        loopdeck.block_lines(["* header"], [], ports, "* deck", "offset")


@pytest.mark.parametrize("source", ["trim", "bank"])
def test_step_is_the_clock_pair_delay_difference(source):
    decks = []

    def run(folder, deck, name):
        decks.append(deck)
        on = ("vdd*1}" in deck) if source == "bank" else (".param trim=1" in deck)
        return f"delay_ps = 365.6\ntdc_ps = 367.3\ntdc_pair_ps = {512.7 if on else 504.7}\n"

    assert loop.trim_step("unused", ["* header"], [], source, run) == pytest.approx(8.0e-12)
    assert len(decks) == 2
    assert all(("xbank_c tdc_clk" in deck) == (source == "bank") for deck in decks)


def test_step_without_the_pair_figure_fails():
    with pytest.raises(LoopError, match="tdc_pair_ps"):
        loop.trim_step("unused", ["* header"], [], "trim", lambda folder, deck, name: "tdc_ps = 367.3\n")


def test_step_of_the_wrong_sign_fails():
    with pytest.raises(LoopError, match="moves the TDC clock"):
        loop.trim_step("unused", ["* header"], [], "trim",
                       lambda folder, deck, name: f"tdc_pair_ps = {500 if '.param trim=1' in deck else 504}\n")


def test_relay_charges_a_failed_part_and_fails(tmp_path, capsys):
    script = tmp_path / "part.py"
    script.write_text("import sys\nprint('fit.ring_op_band = 14')\nprint('law misses', file=sys.stderr)\nsys.exit(1)\n")
    cpu = {}
    with pytest.raises(LoopError, match="fit failed: law misses"):
        loop.relay([sys.executable, str(script)], str(tmp_path), "fit", lambda name: name.replace(".", "_"), cpu)
    assert "fit" in cpu and cpu["fit"] >= 0
    assert "fit_ring_op_band = 14" in capsys.readouterr().out


def test_held_deck_steps_s_with_the_output_stage_edges():
    ports = loopdeck.subckt_ports([loopdeck.TOP_FILE])
    text = loopdeck.free_run_deck("* held deck", ["* header"], [loopdeck.TOP_FILE], ports, 24.515625, 14, 384, 40e-9,
                                  injections=[(10e-9, 0), (20e-9, 1), (30e-9, 0)])
    source = next(line for line in text.splitlines() if line.startswith("vsrc_s "))
    assert source == ("vsrc_s s_src 0 PWL(0 0 15.000000n 0 15.080000n {vdd} 25.000000n {vdd} 25.045000n 0)")
    assert "\nxdrv_s s_src s code_driver" in text
    assert "\nvsrc_fine7 fine7_src 0 {vdd}\n" in text and "\nvsrc_fine0 fine0_src 0 0\n" in text
