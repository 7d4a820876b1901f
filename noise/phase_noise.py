"""Phase-noise arithmetic of the noise budget."""

import math

import numpy as np

BOLTZMANN = 1.380649e-23


class NoiseError(Exception):
    pass


# ngspice noise output

def read_noise_raw(path):
    """Frequency and every vector of one ngspice noise-spectrum raw file (binary or ascii).

    Returns (frequency, {name: density}); densities are in V/sqrt(Hz). Names may hold spaces
    (the kit's resistor components do), so variable lines are split on tabs."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise NoiseError(f"can't read {path}: {error}") from error

    names, points, variables, binary, body, plot = [], None, None, None, None, ""
    offset = 0
    while offset < len(data):
        end = data.find(b"\n", offset)
        if end < 0:
            break
        line = data[offset:end].decode("latin-1").rstrip("\r")
        offset = end + 1
        if variables is not None and len(names) < variables and line[:1] in ("\t", " "):
            fields = [field for field in line.strip("\n").split("\t") if field != ""]
            if len(fields) < 3 or not fields[0].strip().isdigit():
                raise NoiseError(f"{path}: bad variable line '{line}'")
            names.append(fields[1].strip().lower())
            continue
        key, _, value = line.partition(":")
        key = key.strip().lower()
        try:
            if key == "plotname":
                plot = value.strip().lower()
            elif key == "flags" and "complex" in value.lower():
                raise NoiseError(f"{path}: complex data is not a noise spectrum")
            elif key == "no. variables":
                variables = int(value)
            elif key == "no. points":
                points = int(value)
        except ValueError as error:
            raise NoiseError(f"{path}: bad header line '{line}'") from error
        if key in ("binary", "values"):
            binary = key == "binary"
            body = data[offset:]
            break

    if body is None or variables is None or points is None or len(names) != variables:
        raise NoiseError(f"{path}: not an ngspice raw file")
    if "noise spectral density" not in plot:
        raise NoiseError(f"{path}: plot '{plot}' is not a noise spectrum")
    if not names or names[0] != "frequency":
        raise NoiseError(f"{path}: the first vector is not frequency")

    if binary:
        count = variables * points
        if len(body) < 8 * count:
            raise NoiseError(f"{path}: {len(body) // 8} values where {count} were expected")
        table = np.frombuffer(body[:8 * count], dtype="<f8").reshape(points, variables)
    else:
        rows = []
        lines = body.decode("latin-1").split("\n")
        position = 0
        try:
            for point in range(points):
                while position < len(lines) and not lines[position].strip():
                    position += 1
                first = lines[position].split()
                if len(first) != 2 or int(first[0]) != point:
                    raise NoiseError(f"{path}: point {point} does not start where expected")
                row = [float(first[1])]
                for line in lines[position + 1:position + variables]:
                    row.append(float(line.strip()))
                position += variables
                rows.append(row)
        except (ValueError, IndexError) as error:
            raise NoiseError(f"{path}: bad or missing value: {error}") from error
        table = np.array(rows, dtype=float)
        if table.shape != (points, variables):
            raise NoiseError(f"{path}: ascii data cut short")

    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: values that are not finite")
    frequency = table[:, 0].copy()
    if points < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError(f"{path}: frequency does not rise")
    vectors = {}
    for index, name in enumerate(names[1:], start=1):
        while name in vectors:
            name += "'"
        vectors[name] = table[:, index].copy()
    return frequency, vectors


def device_psd(vectors, tolerance=0.02):
    """Output noise PSD (V^2/Hz) of each device from one noise run, by device name.

    ngspice gives each device's total as onoise_DEVICE and its parts as onoise_DEVICE_PART;
    a name is a part when a shorter name plus an underscore starts it. The device totals must
    add up to onoise_spectrum, which catches a file read wrongly."""
    if "onoise_spectrum" not in vectors:
        raise NoiseError("no onoise_spectrum in the noise output")
    candidates = {name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"}
    devices = {}
    for name in candidates:
        cuts = [i for i, char in enumerate(name) if char == "_" and i > len("onoise_")]
        if any(name[:i] in candidates for i in cuts):
            continue
        devices[name[len("onoise_"):]] = vectors[name] ** 2
    if not devices:
        raise NoiseError("no device contributions in the noise output")
    total = vectors["onoise_spectrum"] ** 2
    summed = np.sum(list(devices.values()), axis=0)
    scale = np.maximum(total, 1e-300)
    if np.any(np.abs(summed - total) > tolerance * scale):
        raise NoiseError("device contributions do not add up to onoise_spectrum")
    return devices


def integrate_psd(frequency, psd, low, high):
    """Integral of a PSD between low and high, trapezoids in log frequency on the given points."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.shape != psd.shape or frequency.size < 2:
        raise NoiseError("frequency and PSD differ in length or are too short")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9) or high <= low:
        raise NoiseError(f"band {low:g} to {high:g} Hz is outside the spectrum")
    grid = np.geomspace(low, high, 2001)
    values = log_interp(grid, frequency, psd)
    return float(np.trapezoid(values * grid, np.log(grid)))


def log_interp(at, frequency, psd):
    """PSD interpolated in log-log; flat beyond the ends of the sweep."""
    at = np.asarray(at, dtype=float)
    floor = 1e-300
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(np.maximum(psd, floor))))


# impulse sensitivity

def phase_steps(times, classes, kicks, period, settle):
    """Shift of the edge train caused by each kick, by one least-squares fit over every crossing.

    times and classes are the crossing times and a label for each kind of crossing (node and
    direction). Each class runs on one line n*period + offset, a cubic in n takes the slow drift,
    and each kick adds a step. Crossings within settle after a kick are left out, since the
    ring's amplitude is still recovering there. Returns (steps, residual rms); a step is
    positive when the kick made the later edges late."""
    times = np.asarray(times, dtype=float)
    classes = np.asarray(classes)
    kicks = np.sort(np.asarray(kicks, dtype=float))
    if times.size == 0 or times.shape != classes.shape:
        raise NoiseError("no crossings, or crossings and classes differ in length")
    if kicks.size == 0:
        raise NoiseError("no kicks")
    keep = np.ones(times.size, dtype=bool)
    for kick in kicks:
        keep &= ~((times > kick) & (times < kick + settle))
    times, classes = times[keep], classes[keep]
    segment = np.searchsorted(kicks, times)
    for index in range(kicks.size + 1):
        if np.count_nonzero(segment == index) < 3:
            raise NoiseError(f"fewer than 3 crossings between kick {index} and the next")

    labels = sorted(set(classes.tolist()))
    origin = times.min()
    cycle = np.zeros(times.size)
    for label in labels:
        mine = classes == label
        first = times[mine].min()
        cycle[mine] = np.round((times[mine] - first) / period)
    scaled = (times - origin) / (times.max() - origin)
    columns = [(classes == label).astype(float) for label in labels]
    columns += [cycle * period, scaled ** 2, scaled ** 3]
    columns += [(segment >= k + 1).astype(float) for k in range(kicks.size)]
    matrix = np.column_stack(columns)
    # cycle*period has its own column so the period itself is fitted as a scale factor
    solution, _, rank, _ = np.linalg.lstsq(matrix, times, rcond=None)
    if rank < matrix.shape[1]:
        raise NoiseError("the phase fit is singular")
    residual = times - matrix @ solution
    return solution[-kicks.size:], float(np.sqrt(np.mean(residual ** 2)))


def periodic_grid(phase, values, points=256):
    """Values at phases in cycles, linearly interpolated onto a uniform periodic grid."""
    phase = np.mod(np.asarray(phase, dtype=float), 1.0)
    values = np.asarray(values, dtype=float)
    if phase.size < 4 or phase.shape != values.shape:
        raise NoiseError("too few points, or phases and values differ in length")
    order = np.argsort(phase)
    phase, values = phase[order], values[order]
    if np.max(np.diff(np.concatenate([phase, [phase[0] + 1]]))) > 0.25:
        raise NoiseError("the points leave more than a quarter of the cycle uncovered")
    grid = np.arange(points) / points
    wrapped_phase = np.concatenate([phase - 1, phase, phase + 1])
    wrapped = np.concatenate([values, values, values])
    return grid, np.interp(grid, wrapped_phase, wrapped)


def isf_moments(phase, values):
    """(rms, dc) of a function of phase over one cycle, as Gamma_rms and Gamma_dc of an ISF."""
    _, grid = periodic_grid(phase, values)
    return float(np.sqrt(np.mean(grid ** 2))), float(np.mean(grid))


def fourier_magnitudes(grid_values):
    """|c_n| of f(x) = c0/2 + sum c_n cos(n x + theta_n) from one cycle on a uniform grid."""
    spectrum = np.fft.rfft(np.asarray(grid_values, dtype=float)) / len(grid_values)
    magnitude = 2 * np.abs(spectrum)
    return magnitude


def modulated_sensitivity(harmonics, isf_grid, amplitude_grid):
    """Timing PSD factors of one cyclostationary source through one ISF.

    isf_grid is h(x) in s/C and amplitude_grid the source's noise amplitude sqrt(S(x)) at the
    same phases, both on one uniform grid for one frequency. Returns (dc, harmonic) terms such
    that S_x(f) = (dc * S(f) + sum harmonic_n * S(n f0)) / (2 pi f)^2 with S normalised to 1:
    the baseband goes through the mean of the product (Gamma_dc) and noise near the n-th
    harmonic through c_n^2 / 2, which together make up Gamma_rms for a white source."""
    product = np.asarray(isf_grid) * np.asarray(amplitude_grid)
    magnitude = fourier_magnitudes(product)
    dc = (magnitude[0] / 2) ** 2
    harmonic = magnitude[1:harmonics + 1] ** 2 / 2
    return dc, harmonic


def interpolation_matrix(phase, points=256):
    """Matrix that takes values at the given phases (cycles) to a uniform periodic grid, linearly."""
    phase = np.asarray(phase, dtype=float)
    columns = []
    for index in range(phase.size):
        unit = np.zeros(phase.size)
        unit[index] = 1.0
        columns.append(periodic_grid(phase, unit, points)[1])
    return np.column_stack(columns)


def isf_weights(isf_grid, matrix, harmonics):
    """Weights that give modulated_sensitivity straight from amplitudes at the sample phases.

    With a the amplitudes at the phases, the baseband term is (a . dc)^2 and the n-th harmonic
    term 2 |a . rows[n-1]|^2."""
    isf_grid = np.asarray(isf_grid, dtype=float)
    points = isf_grid.size
    weighted = isf_grid[:, None] * matrix
    dc = weighted.mean(axis=0)
    n = np.arange(1, harmonics + 1)[:, None]
    kernel = np.exp(-2j * np.pi * n * np.arange(points)[None, :] / points) / points
    return dc, kernel @ weighted


# shaping by injection

def ring_transfer(frequency, f_ref):
    """|H|^2 of the ring's free-running timing noise at the output of an MDLL.

    The ring's phase restarts at every injection, so a random walk becomes a walk restarted each
    reference period, whose time-averaged spectrum is that of the free walk times
    2 (1 - sinc(2 f / f_ref)): (4/3) pi^2 (f / f_ref)^2 at low offsets."""
    frequency = np.asarray(frequency, dtype=float)
    return 2 * (1 - np.sinc(2 * frequency / f_ref))


def hold_transfer(frequency, f_ref):
    """|H|^2 of an injected edge's timing error, held for one reference period."""
    return np.sinc(np.asarray(frequency, dtype=float) / f_ref) ** 2


def white_edge_psd(sigma, f_ref):
    """Single-sided timing PSD (s^2/Hz) of a white error of sigma on each reference edge."""
    return 2 * sigma ** 2 / f_ref


def timing_to_dbc(frequency_out, timing_psd):
    """L(f) in dBc/Hz of a single-sided timing PSD at carrier frequency_out."""
    phase_psd = (2 * math.pi * frequency_out) ** 2 * np.asarray(timing_psd, dtype=float)
    return 10 * np.log10(np.maximum(phase_psd / 2, 1e-300))


def dbc_to_timing(frequency_carrier, dbc):
    """Single-sided timing PSD (s^2/Hz) of L(f) in dBc/Hz at the given carrier."""
    return 2 * 10 ** (np.asarray(dbc, dtype=float) / 10) / (2 * math.pi * frequency_carrier) ** 2


def crystal_dbc(frequency, floor_dbc, corner):
    """Crystal reference: a floor, with a 30 dB a decade rise under the corner."""
    frequency = np.asarray(frequency, dtype=float)
    return floor_dbc + 10 * np.log10(1 + (corner / frequency) ** 3)


def cmos_transition_jitter(delay, capacitance, swing, characteristic, temperature):
    """rms jitter of one CMOS transition of the given delay.

    From the ring-oscillator form L = (8/3) (kT/P) (V/V_char) (f0/f)^2 taken back to one
    transition: sigma^2 = (16/3) kT delay^2 / (C V V_char)."""
    kt = BOLTZMANN * temperature
    return delay * math.sqrt(16 / 3 * kt / (capacitance * swing * characteristic))


# fine loop

def fine_loop_dither(cycles, slope, decision_sigma, tdc_sigma, fraction, seed, step=1 / 8,
                     lag=2, points=8, settle=2000):
    """Output timing error of the bang-bang fine loop, points samples a reference period.

    The fine accumulator moves by step LSB a decision, and the DAC takes its integer part lag
    periods later. A code error of d LSB leaves the ring's edge d * slope late by the end of the
    period (slope in s per LSB and period), and the error grows as a ramp from the injected edge.
    Each decision sees that lateness plus Gaussian decision noise and the TDC's own noise."""
    if cycles < 16 or points < 1:
        raise NoiseError("too few cycles or points for the fine-loop run")
    generator = np.random.default_rng(seed)
    noise = generator.normal(0, 1, cycles + settle) * decision_sigma
    noise += generator.normal(0, 1, cycles + settle) * tdc_sigma
    target = 512 + fraction
    accumulator = target
    codes = [math.floor(accumulator)] * (lag + 1)
    lateness = np.empty(cycles + settle)
    for k in range(cycles + settle):
        error = (target - codes[-1 - lag]) * slope
        lateness[k] = error
        if error + noise[k] > 0:
            accumulator += step
        else:
            accumulator -= step
        codes.append(math.floor(accumulator))
    ramp = (np.arange(points) + 0.5) / points
    return (lateness[settle:, None] * ramp[None, :]).ravel()


def band_power(samples, sample_rate, low, high):
    """Power of a sampled signal between low and high, by Parseval on one FFT."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 16:
        raise NoiseError("too few samples")
    spectrum = np.fft.rfft(samples - samples.mean())
    frequency = np.fft.rfftfreq(samples.size, 1 / sample_rate)
    inside = (frequency >= low) & (frequency <= high)
    power = 2 * np.abs(spectrum[inside]) ** 2 / samples.size ** 2
    return float(np.sum(power))


def sampled_psd(samples, sample_rate, segment):
    """Single-sided PSD of a sampled signal, Hann-windowed segments overlapping by half."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < segment or segment < 16:
        raise NoiseError("fewer samples than one segment")
    window = np.hanning(segment)
    scale = 2 / (sample_rate * np.sum(window ** 2))
    starts = range(0, samples.size - segment + 1, segment // 2)
    power = np.zeros(segment // 2 + 1)
    for start in starts:
        piece = samples[start:start + segment]
        power += np.abs(np.fft.rfft((piece - piece.mean()) * window)) ** 2
    power *= scale / len(starts)
    power[0] /= 2
    if segment % 2 == 0:
        power[-1] /= 2
    return np.fft.rfftfreq(segment, 1 / sample_rate), power
