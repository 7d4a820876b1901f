import math
import sys

import numpy as np
import pytest

import budget
import phase_noise as pn


# noise output files

def write_noise_raw(path, frequency, vectors, plot="Noise Spectral Density Curves", binary=False):
    names = ["frequency"] + list(vectors)
    lines = ["Title: test", "Date: today", f"Plotname: {plot}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequency)}", "Variables:"]
    lines += [f"\t{i}\t{name}\tvoltage-density" for i, name in enumerate(names)]
    table = np.column_stack([frequency] + [vectors[name] for name in vectors])
    if binary:
        with open(path, "wb") as handle:
            handle.write(("\n".join(lines + ["Binary:"]) + "\n").encode())
            handle.write(table.astype("<f8").tobytes())
        return
    lines.append("Values:")
    for point, row in enumerate(table):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def example_vectors():
    frequency = np.array([1e3, 1e4, 1e5, 1e6])
    first = np.array([4e-9, 2e-9, 1e-9, 1e-9])
    second = np.array([3e-9, 3e-9, 3e-9, 3e-9])
    vectors = {
        "onoise_q.xring.xs2.xqa.qnpn13g2": first,
        "onoise_q.xring.xs2.xqa.qnpn13g2_ic": first * 0.6,
        "onoise_n.xring.xs2.xrp.nr1": second,
        "onoise_n.xring.xs2.xrp.nr1_body 1/f noise": second * 0.1,
        "onoise_spectrum": np.sqrt(first ** 2 + second ** 2),
        "inoise_spectrum": np.ones(4),
    }
    return frequency, vectors


@pytest.mark.parametrize("binary", [False, True])
def test_noise_raw_reads_back_and_splits_by_device(tmp_path, binary):
    frequency, vectors = example_vectors()
    path = tmp_path / "noise.raw"
    write_noise_raw(path, frequency, vectors, binary=binary)
    read_frequency, read = pn.read_noise_raw(path)
    assert np.allclose(read_frequency, frequency)
    assert "onoise_n.xring.xs2.xrp.nr1_body 1/f noise" in read
    devices = pn.device_psd(read)
    assert sorted(devices) == ["n.xring.xs2.xrp.nr1", "q.xring.xs2.xqa.qnpn13g2"]
    assert np.allclose(devices["q.xring.xs2.xqa.qnpn13g2"], vectors["onoise_q.xring.xs2.xqa.qnpn13g2"] ** 2)


def test_missing_noise_file_raises(tmp_path):
    with pytest.raises(pn.NoiseError):
        pn.read_noise_raw(tmp_path / "absent.raw")


def test_garbled_value_raises(tmp_path):
    frequency, vectors = example_vectors()
    path = tmp_path / "noise.raw"
    write_noise_raw(path, frequency, vectors)
    text = path.read_text().replace("3.000000000000000e-09", "3.0e-0x", 1)
    path.write_text(text)
    with pytest.raises(pn.NoiseError):
        pn.read_noise_raw(path)


def test_cut_short_raises(tmp_path):
    frequency, vectors = example_vectors()
    path = tmp_path / "noise.raw"
    write_noise_raw(path, frequency, vectors, binary=True)
    data = path.read_bytes()
    path.write_bytes(data[:-16])
    with pytest.raises(pn.NoiseError):
        pn.read_noise_raw(path)


def test_transient_plot_is_not_a_noise_spectrum(tmp_path):
    frequency, vectors = example_vectors()
    path = tmp_path / "noise.raw"
    write_noise_raw(path, frequency, vectors, plot="Transient Analysis")
    with pytest.raises(pn.NoiseError):
        pn.read_noise_raw(path)


def test_devices_that_do_not_add_up_raise():
    _, vectors = example_vectors()
    del vectors["onoise_n.xring.xs2.xrp.nr1"]
    del vectors["onoise_n.xring.xs2.xrp.nr1_body 1/f noise"]
    with pytest.raises(pn.NoiseError):
        pn.device_psd(vectors)


# integration

def test_white_timing_noise_integrates_to_its_jitter():
    frequency = np.geomspace(1e3, 1e8, 50)
    level = 1e-30
    sigma = math.sqrt(pn.integrate_psd(frequency, np.full(50, level), 30e3, 30e6))
    assert sigma == pytest.approx(math.sqrt(level * (30e6 - 30e3)), rel=1e-3)
    doubled = math.sqrt(pn.integrate_psd(frequency, np.full(50, 2 * level), 30e3, 30e6))
    assert doubled / sigma == pytest.approx(math.sqrt(2), rel=1e-6)


def test_phase_noise_level_gives_known_jitter():
    # -120 dBc/Hz flat over 30 kHz to 30 MHz at 2.45 GHz: sqrt(2 * 1e-12 * 29.97e6) rad
    frequency = np.geomspace(1e3, 1e8, 50)
    timing = pn.dbc_to_timing(2.45e9, np.full(50, -120.0))
    sigma = math.sqrt(pn.integrate_psd(frequency, timing, 30e3, 30e6))
    expected = math.sqrt(2e-12 * 29.97e6) / (2 * math.pi * 2.45e9)
    assert sigma == pytest.approx(expected, rel=1e-3)
    assert np.allclose(pn.timing_to_dbc(2.45e9, timing), -120.0)


def test_band_outside_the_spectrum_raises():
    frequency = np.geomspace(1e5, 1e8, 10)
    with pytest.raises(pn.NoiseError):
        pn.integrate_psd(frequency, np.ones(10), 30e3, 30e6)


# impulse sensitivity

def test_sinusoidal_isf_gives_its_rms_and_dc():
    generator = np.random.default_rng(1)
    phase = np.sort(np.concatenate([np.arange(24) / 24 + generator.uniform(-0.01, 0.01, 24)])) % 1
    rms, dc = pn.isf_moments(phase, np.cos(2 * np.pi * phase))
    assert rms == pytest.approx(1 / math.sqrt(2), rel=0.01)
    assert abs(dc) < 0.005
    rms, dc = pn.isf_moments(phase, 0.3 + 0.8 * np.sin(2 * np.pi * phase))
    assert rms == pytest.approx(math.sqrt(0.3 ** 2 + 0.8 ** 2 / 2), rel=0.01)
    assert dc == pytest.approx(0.3, rel=0.02)
    _, negative = pn.isf_moments(phase, -0.3 + 0.8 * np.sin(2 * np.pi * phase))
    assert negative == pytest.approx(-0.3, rel=0.02)


def test_isf_with_a_gap_raises():
    phase = np.linspace(0, 0.6, 10)
    with pytest.raises(pn.NoiseError):
        pn.isf_moments(phase, np.cos(2 * np.pi * phase))


def test_stationary_white_source_goes_through_gamma_rms():
    grid = np.arange(256) / 256
    isf = 0.3 + 0.8 * np.cos(2 * np.pi * grid) + 0.2 * np.sin(6 * np.pi * grid)
    dc, harmonic = pn.modulated_sensitivity(100, isf, np.ones(256))
    assert dc == pytest.approx(0.3 ** 2, rel=1e-9)
    assert harmonic[0] == pytest.approx(0.8 ** 2 / 2, rel=1e-9)
    assert harmonic[2] == pytest.approx(0.2 ** 2 / 2, rel=1e-9)
    assert dc + harmonic.sum() == pytest.approx(np.mean(isf ** 2), rel=1e-9)


def test_weights_match_the_direct_product():
    phases = np.arange(10) / 10
    matrix = pn.interpolation_matrix(phases)
    grid = np.arange(256) / 256
    isf = np.sin(2 * np.pi * grid) + 0.1
    amplitude = 1 + 0.5 * np.cos(2 * np.pi * phases) ** 2
    dc_weights, rows = pn.isf_weights(isf, matrix, 5)
    dc, harmonic = pn.modulated_sensitivity(5, isf, matrix @ amplitude)
    assert (amplitude @ dc_weights) ** 2 == pytest.approx(dc, rel=1e-9)
    assert np.allclose(2 * np.abs(rows @ amplitude) ** 2, harmonic, rtol=1e-9)


def synthetic_edges(period, kicks, steps, classes=4, cycles=80):
    times, labels = [], []
    for label in range(classes):
        base = label * period / classes + np.arange(cycles) * period
        base = base + 1e-16 * np.arange(cycles) ** 2
        shift = np.zeros(cycles)
        for kick, step in zip(kicks, steps):
            shift += np.where(base > kick, step, 0.0)
        times.append(base + shift)
        labels.append(np.full(cycles, label))
    return np.concatenate(times), np.concatenate(labels)


def test_phase_steps_are_recovered_with_their_sign():
    period = 400e-12
    kicks = np.array([10.3, 20.7, 31.1, 45.6]) * period
    steps = np.array([2e-12, -1.5e-12, 0.4e-12, 3e-12])
    times, labels = synthetic_edges(period, kicks, steps)
    found, residual = pn.phase_steps(times, labels, kicks, period * 1.001, 0.8 * period)
    assert np.allclose(found, steps, atol=1e-15)
    assert residual < 5e-15


def test_phase_steps_need_edges_between_kicks():
    period = 400e-12
    kicks = np.array([10.3, 10.6]) * period
    times, labels = synthetic_edges(period, kicks, [1e-12, 1e-12])
    with pytest.raises(pn.NoiseError):
        pn.phase_steps(times, labels, kicks, period, 0.8 * period)


# shaping

def test_ring_transfer_low_offsets():
    f_ref = 100e6
    assert pn.ring_transfer(1e5, f_ref) == pytest.approx(4 / 3 * math.pi ** 2 * 1e-6, rel=1e-3)
    assert pn.ring_transfer(f_ref / 2, f_ref) == pytest.approx(2.0)


def test_ring_transfer_matches_a_restarted_random_walk():
    generator = np.random.default_rng(3)
    steps_per_period, periods = 32, 4096
    rate = 100e6 * steps_per_period
    walk = np.cumsum(generator.normal(0, 1, steps_per_period * periods))
    restarted = walk - np.repeat(walk[::steps_per_period], steps_per_period)
    # free walk of unit steps: two-sided rate 1/rate per second of the sampled white drive
    low, high = 2e6, 30e6
    frequency = np.geomspace(low, high, 200)
    free = 2 * rate / (2 * math.pi * frequency) ** 2
    expected = pn.integrate_psd(frequency, free * pn.ring_transfer(frequency, 100e6), low, high)
    measured = pn.band_power(restarted, rate, low, high)
    assert measured == pytest.approx(expected, rel=0.15)


def test_crystal_floor_and_corner():
    assert pn.crystal_dbc(1e6, -150.0, 10e3) == pytest.approx(-150.0, abs=0.01)
    assert pn.crystal_dbc(10e3, -150.0, 10e3) == pytest.approx(-150.0 + 10 * math.log10(2))
    assert pn.crystal_dbc(1e3, -150.0, 10e3) == pytest.approx(-120.0, abs=0.01)


def test_white_edge_error_holds_its_variance():
    sigma, f_ref = 0.5e-12, 100e6
    frequency = np.geomspace(1e3, f_ref / 2, 400)
    total = pn.integrate_psd(frequency, np.full(400, pn.white_edge_psd(sigma, f_ref)), 1e3, f_ref / 2)
    assert total == pytest.approx(sigma ** 2, rel=1e-3)


def test_band_power_of_a_tone():
    rate = 800e6
    t = np.arange(1 << 16) / rate
    tone = 2e-12 * np.sin(2 * np.pi * 5e6 * t)
    assert pn.band_power(tone, rate, 30e3, 30e6) == pytest.approx(2e-24, rel=0.01)
    assert pn.band_power(tone, rate, 10e6, 30e6) < 1e-27


# transitions and the fine loop

def test_transition_jitter_scales_with_capacitance():
    sigma = pn.cmos_transition_jitter(30e-12, 5e-15, 1.2, 0.3, 300.0)
    expected = 30e-12 * math.sqrt(16 / 3 * pn.BOLTZMANN * 300 / (5e-15 * 1.2 * 0.3))
    assert sigma == pytest.approx(expected, rel=1e-12)
    assert pn.cmos_transition_jitter(30e-12, 10e-15, 1.2, 0.3, 300.0) == pytest.approx(sigma / math.sqrt(2))


def test_fine_loop_dither_scales_with_the_slope():
    one = pn.fine_loop_dither(4096, 0.3e-12, 0.0, 0.0, 0.4, seed=1)
    two = pn.fine_loop_dither(4096, 0.6e-12, 0.0, 0.0, 0.4, seed=1)
    assert np.allclose(two, 2 * one)
    assert abs(np.mean(one)) < 0.05e-12
    assert np.max(np.abs(one)) <= 0.3e-12 * 2


def test_fine_loop_noise_adds_power():
    quiet = pn.fine_loop_dither(8192, 0.3e-12, 0.1e-12, 0.0, 0.4, seed=2)
    noisy = pn.fine_loop_dither(8192, 0.3e-12, 0.1e-12, 1e-12, 0.4, seed=2)
    assert pn.band_power(noisy, 800e6, 30e3, 30e6) > pn.band_power(quiet, 800e6, 30e3, 30e6)


def test_fine_loop_needs_cycles():
    with pytest.raises(pn.NoiseError):
        pn.fine_loop_dither(4, 0.3e-12, 0.0, 0.0, 0.4, seed=1)


# budget helpers

def test_dac_slope_needs_both_operating_points():
    assert budget.dac_sensitivity("v(dsense) = 1.0e-6\nv(dsense) = 1.64e-6\n") == pytest.approx(1e-8)
    with pytest.raises(budget.BudgetError):
        budget.dac_sensitivity("v(dsense) = 1.0e-6\n")


def test_header_values():
    values = budget.header_values([".temp 125", ".param vdd=1.14", ".param vcc=2.375"])
    assert values == {"temp": 125.0, "vdd": 1.14, "vcc": 2.375}


def test_signoff_files_are_read(tmp_path, monkeypatch):
    header = tmp_path / "header.sp"
    header.write_text(".temp 125\n.param vdd=1.14\n.param vcc=2.375\n")
    netlist = tmp_path / "netlist.sp"
    netlist.write_text(".subckt ring a b\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    lines, files, values = budget.corner_context("slow")
    assert lines == [f".include {header}"]
    assert files == [str(netlist)]
    assert values["temp"] == 125.0


def test_missing_signoff_file_fails_the_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent_netlist.sp"))
    monkeypatch.setattr(sys, "argv", ["budget.py", "--corner", "slow", "--run", str(tmp_path / "run")])
    assert budget.main() == 1
    assert "signoff file missing" in capsys.readouterr().err


def test_corner_without_codes_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["budget.py", "--corner", "fast", "--run", str(tmp_path / "run")])
    assert budget.main() == 1
    assert "give --band and --fine" in capsys.readouterr().err


def test_sampled_psd_of_white_noise_holds_its_variance():
    generator = np.random.default_rng(4)
    rate = 800e6
    samples = generator.normal(0, 1e-12, 1 << 16)
    frequency, psd = pn.sampled_psd(samples, rate, 1024)
    assert np.mean(psd[1:-1]) == pytest.approx(2 * 1e-24 / rate, rel=0.05)
    with pytest.raises(pn.NoiseError):
        pn.sampled_psd(samples[:100], rate, 1024)


def test_reference_floor_keeps_its_timing_through_multiplication():
    # -150 dBc/Hz at 100 MHz over 30 kHz to 30 MHz is 0.39 ps, and the same time is -122.2 dBc/Hz at 2.45 GHz
    frequency = np.geomspace(1e3, 1e8, 100)
    timing = pn.dbc_to_timing(100e6, np.full(100, -150.0))
    sigma = math.sqrt(pn.integrate_psd(frequency, timing, 30e3, 30e6))
    assert sigma == pytest.approx(math.sqrt(2e-15 * 29.97e6) / (2 * math.pi * 100e6), rel=1e-3)
    assert pn.timing_to_dbc(2.45e9, timing)[0] == pytest.approx(-150 + 20 * math.log10(24.5), abs=1e-6)


def test_hold_transfer_ends():
    assert pn.hold_transfer(1e3, 100e6) == pytest.approx(1.0, abs=1e-6)
    assert pn.hold_transfer(100e6, 100e6) == pytest.approx(0.0, abs=1e-12)


def test_free_run_deck_wires_the_top_cell_by_its_ports():
    lines = budget.oscillator_lines("* title", [], [], 14, 384)
    text = "\n".join(lines).replace("\n+ ", " ")
    instance = next(line for line in text.splitlines() if line.startswith(budget.OSCILLATOR + " "))
    nets = instance.split()[1:-1]
    ports = budget.loop.subckt_ports([budget.TOP_CELL])["jorim_oscillator"]
    assert nets[:-3] == ports[:-3]
    assert nets[-3:] == ["vcc_a", "vdd_a", "0"]


def test_free_run_names_lose_the_top_cell():
    raw = {"time": 1, "v(xosc.rec_p)": 2, "v(xosc.xring.s2_p)": 3, "xosc.xring.xs1.t": 4, "i(vvcc)": 5}
    assert budget.as_held(raw) == {"time": 1, "v(rec_p)": 2, "v(xring.s2_p)": 3, "xring.xs1.t": 4, "i(vvcc)": 5}


def test_the_dac_deck_steps_the_fine_code_it_says(monkeypatch):
    monkeypatch.setattr(budget, "instance_lines", lambda ports: ["xdac a b c tail_dac"])
    fine = 0b0101100000
    other = fine + budget.SLOPE_LSB
    deck = budget.dac_deck(([], [], {}, 13), fine, {net: 1.0 for net in budget.TAILS}, 1.2)
    first, back = deck.split("op\nprint v(dsense)")[1:3]
    for i in range(10):
        new, old = (other >> i) & 1, (fine >> i) & 1
        if new != old:
            assert f"alter vsrc_fine{i} dc = {1.2 if new else 0}" in first
            assert f"alter vsrc_fine{i} dc = {1.2 if old else 0}" in back
        assert f"vsrc_fine{i} fine{i}_src 0 {'{vdd}' if old else '0'}" in deck
