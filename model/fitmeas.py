"""Fitting arithmetic of the model's parameters, and the parameter file."""

import math

import numpy as np


class FitError(Exception):
    pass


# parameter file

# key, number of values, word or number
PARAMETERS = [
    ("corner", 1, str),
    ("temp_c", 1, float),
    ("ref_period_ps", 1, float),
    ("ring_f_ghz", 4, float),
    ("ring_fine_weight", 1, float),
    ("ring_tc_per_k", 2, float),
    ("ring_fine_hz_per_lsb", 1, float),
    ("ring_step_delay_ps", 1, float),
    ("ring_step_tau_ps", 1, float),
    ("mux_offset_ps", 2, float),
    ("tdc_offset_ps", 2, float),
    ("dtc_pedestal_ps", 1, float),
    ("dtc_tap_ps", 12, float),
    ("dtc_fine_ps", 128, float),
]
CORNERS = ("tt", "slow", "fast")


def check_params(values):
    """Every key present with its count of finite values, and nothing else."""
    known = {key for key, _, _ in PARAMETERS}
    extra = sorted(set(values) - known)
    if extra:
        raise FitError(f"unknown parameters: {' '.join(extra)}")
    for key, count, kind in PARAMETERS:
        if key not in values:
            raise FitError(f"parameter {key} missing")
        value = values[key]
        items = [value] if isinstance(value, (str, int, float)) else list(value)
        if len(items) != count:
            raise FitError(f"parameter {key} has {len(items)} values, {count} expected")
        if kind is str:
            if items[0] not in CORNERS:
                raise FitError(f"corner '{items[0]}' is none of {', '.join(CORNERS)}")
        elif not all(isinstance(item, (int, float)) and math.isfinite(item) for item in items):
            raise FitError(f"parameter {key} has a value that is not a finite number")


def format_params(values, first_line):
    check_params(values)
    lines = [f"# {first_line}"]
    for key, count, kind in PARAMETERS:
        value = values[key]
        items = [value] if isinstance(value, (str, int, float)) else list(value)
        text = " ".join(items if kind is str else (f"{item:.6g}" for item in items))
        lines.append(f"{key} {text}")
    return "\n".join(lines) + "\n"


def parse_params(text):
    values = {}
    kinds = {key: (count, kind) for key, count, kind in PARAMETERS}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        key = fields[0]
        if key not in kinds:
            raise FitError(f"line {number}: unknown parameter {key}")
        if key in values:
            raise FitError(f"line {number}: {key} given twice")
        count, kind = kinds[key]
        if kind is str:
            items = fields[1:]
        else:
            try:
                items = [float(field) for field in fields[1:]]
            except ValueError as error:
                raise FitError(f"line {number}: {error}") from error
        values[key] = items[0] if count == 1 and len(items) == 1 else items
    check_params(values)
    return values


# run cost

RUSAGE = {"Total iterations": "totiter", "Transient iterations": "traniter", "Transient timepoints": "tranpoints"}


def rusage_counts(text):
    """Newton iterations and time points from ngspice's `rusage totiter traniter tranpoints`, in
    any order. A count that is missing stays out, since a run stopped before its rusage has none."""
    counts = {}
    for line in text.splitlines():
        label, _, value = line.partition("=")
        key = RUSAGE.get(label.strip())
        if key is None:
            continue
        if not value.strip().isdigit():
            raise FitError(f"rusage line '{line.strip()}' has no count")
        if key in counts:
            raise FitError(f"rusage gives {label.strip()} twice")
        counts[key] = int(value)
    return counts


def refine(cost, ranges, points=21, rounds=12):
    """Minimum of cost over a box, by a grid that shrinks about its best point each round."""
    ranges = [tuple(float(v) for v in r) for r in ranges]
    bounds = list(ranges)
    best = None
    for _ in range(rounds):
        axes = [np.linspace(low, high, points) for low, high in bounds]
        for point in np.stack(np.meshgrid(*axes, indexing="ij"), -1).reshape(-1, len(bounds)):
            value = cost(point)
            if best is None or value < best[0]:
                best = (value, point)
        bounds = [(max(outer[0], centre - 2 * (high - low) / (points - 1)),
                   min(outer[1], centre + 2 * (high - low) / (points - 1)))
                  for centre, (low, high), outer in zip(best[1], bounds, ranges)]
    return best[1]


# ring law

def polynomial(coefficients, x):
    return sum(c * np.asarray(x, dtype=float) ** power for power, c in enumerate(coefficients))


def ring_law(bands, fines, freqs, weights, weight_range=(0.5 / 1024, 8.0 / 1024)):
    """Cubic of frequency against x = band + fine * w, weighted least squares.

    The fine weight w is found by a bounded search, with the polynomial fitted linearly for each
    trial. Returns (coefficients c0 to c3, w, residuals in the units of freqs)."""
    bands, fines, freqs, weights = (np.asarray(v, dtype=float) for v in (bands, fines, freqs, weights))
    if not (bands.shape == fines.shape == freqs.shape == weights.shape) or bands.ndim != 1:
        raise FitError("ring points differ in length")
    if bands.size < 6:
        raise FitError(f"only {bands.size} ring points, 6 needed")
    if not np.all(np.isfinite(np.concatenate([bands, fines, freqs, weights]))) or np.any(weights <= 0):
        raise FitError("a ring point is not a finite number or has no weight")
    if np.unique(bands).size < 4 or max(np.unique(fines[bands == b]).size for b in np.unique(bands)) < 2:
        raise FitError("the ring points need four bands and two fine codes in one band")
    root = np.sqrt(weights)

    def solve(w):
        x = bands + fines * w
        matrix = np.vander(x, 4, increasing=True)
        coefficients, *_ = np.linalg.lstsq(matrix * root[:, None], freqs * root, rcond=None)
        return coefficients, freqs - matrix @ coefficients

    def cost(w):
        return float(np.sum(weights * solve(w)[1] ** 2))

    w = float(refine(cost, [weight_range])[0])
    coefficients, residuals = solve(w)
    return coefficients, w, residuals


def fine_at(coefficients, weight, band, target, fine_codes=1024):
    """Fine code at which the law reaches the target in the band."""
    slope = np.polyder(np.asarray(coefficients)[::-1])
    roots = np.roots(np.asarray(coefficients)[::-1] - np.array([0, 0, 0, target]))
    real = [r.real for r in roots if abs(r.imag) < 1e-9 and np.polyval(slope, r.real) > 0]
    near = [x for x in real if band - 1 <= x <= band + (fine_codes + 1) * weight]
    if not near:
        raise FitError(f"the law does not reach {target:.6g} within band {band}")
    fine = (min(near, key=lambda x: abs(x - band - 0.5 * fine_codes * weight)) - band) / weight
    if not 0 <= fine <= fine_codes - 1:
        raise FitError(f"fine code {fine:.1f} for {target:.6g} is out of range in band {band}")
    return float(fine)


def operating_point(coefficients, weight, target, bands=64, mid=512, fine_codes=1024):
    """Band and fine code of the target on the law, the band chosen as the loop's search does:
    the lowest band whose mid fine code reaches the target."""
    for band in range(bands):
        if polynomial(coefficients, band + mid * weight) >= target:
            break
    else:
        raise FitError(f"no band reaches {target:.6g}")
    return band, fine_at(coefficients, weight, band, target, fine_codes)


def locked_frequency(target, tdc_offsets, mux_offsets, ref_period):
    """Frequency at which the ring's own edge meets the TDC's sampling instant on average over
    both polarities: (2N + a) Tv/2 + mux offset = Tref + D[k] - D[k-1] + tdc offset, with the
    DTC steps averaging to (2N + a) half-periods of the target."""
    if len(tdc_offsets) != 2 or len(mux_offsets) != 2 or ref_period <= 0 or target <= 0:
        raise FitError("two offsets of each kind, a positive target and reference period are needed")
    skew = float(np.mean(tdc_offsets) - np.mean(mux_offsets))
    return target / (1 + skew / ref_period)


def local_slope(fines, freqs):
    """Straight-line slope of frequency against fine code."""
    fines, freqs = np.asarray(fines, dtype=float), np.asarray(freqs, dtype=float)
    if fines.shape != freqs.shape or fines.size < 2 or np.unique(fines).size < 2:
        raise FitError("a slope needs two distinct fine codes")
    if not np.all(np.isfinite(freqs)):
        raise FitError("a frequency is not a finite number")
    return float(np.polyfit(fines, freqs, 1)[0])


def temperature_coefficients(temps, freqs, temp_c):
    """t1, t2 of f(T) = f(temp_c) (1 + t1 dT + t2 dT^2), dT = T - temp_c, through three temperatures."""
    temps, freqs = np.asarray(temps, dtype=float), np.asarray(freqs, dtype=float)
    if temps.shape != (3,) or freqs.shape != (3,) or np.unique(temps).size != 3:
        raise FitError("three distinct temperatures are needed")
    if not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise FitError("a frequency is not a positive number")
    at = np.nonzero(temps == temp_c)[0]
    if at.size != 1:
        raise FitError(f"no run at the fit temperature {temp_c}")
    delta = temps - temp_c
    ratio = freqs / freqs[at[0]] - 1
    keep = delta != 0
    matrix = np.column_stack([delta[keep], delta[keep] ** 2])
    t1, t2 = np.linalg.solve(matrix, ratio[keep])
    return float(t1), float(t2)


# step response

def first_order_mean(start, end, delay, tau):
    """Mean over [start, end] of the unit response 1 - exp(-(t - delay)/tau) after delay, 0 before."""
    start, end = np.asarray(start, dtype=float), np.asarray(end, dtype=float)
    a = np.maximum(start - delay, 0.0)
    b = np.maximum(end - delay, 0.0)
    integral = (b - a) - tau * (np.exp(-a / tau) - np.exp(-b / tau))
    return integral / (end - start)


def step_response(window_ends, changes, final, window):
    """Dead time and first-order time constant of a step response, from the mean change over
    windows of the given length that end at window_ends (times from the step)."""
    ends, changes = np.asarray(window_ends, dtype=float), np.asarray(changes, dtype=float)
    if ends.shape != changes.shape or ends.size < 4:
        raise FitError("a step response needs four windows")
    if not np.all(np.isfinite(np.concatenate([ends, changes]))) or not math.isfinite(final) or final == 0:
        raise FitError("a step response value is not a finite number, or the final change is zero")
    if window <= 0 or np.any(np.diff(ends) <= 0):
        raise FitError("windows must be positive and in time order")
    response = changes / final
    span = ends[-1]

    def residuals(p):
        return first_order_mean(ends - window, ends, p[0], p[1]) - response

    def cost(p):
        return float(np.sum(residuals(p) ** 2))

    delay, tau = refine(cost, [(0.0, span), (1e-3 * span, 2 * span)])
    return float(delay), float(tau), float(np.sqrt(np.mean(residuals((delay, tau)) ** 2)))


# ring frequency and step

def window_frequency(edges, window):
    """Mean frequency of a train of rising edges inside the window, by a straight line through
    edge time against cycle."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise FitError("the ring's edges must be finite and in time order")
    if not window[0] < window[1]:
        raise FitError(f"window {window} is empty")
    inside = edges[(edges > window[0]) & (edges < window[1])]
    if inside.size < 4:
        raise FitError(f"only {inside.size} rising edges between {window[0] * 1e9:.2f} and "
                       f"{window[1] * 1e9:.2f} ns")
    return float(1 / np.polyfit(np.arange(inside.size), inside, 1)[0])


def period_windows(edges, start, cycles):
    """Mean period over successive windows of the given number of cycles from the first edge
    after start. Returns (window ends, periods)."""
    edges = np.asarray(edges, dtype=float)
    after = edges[edges > start]
    if cycles < 1 or after.size < cycles + 1:
        raise FitError(f"fewer than {cycles + 1} edges after {start * 1e9:.2f} ns")
    count = (after.size - 1) // cycles
    marks = after[::cycles][:count + 1]
    return marks[1:], np.diff(marks) / cycles


# offsets

def mux_offset(first_injection, ring_edge, free_rises, half_periods):
    """Ring's own edge against the ideal (2N + a) half-periods from the first injected edge.

    The half-periods are counted on the rising edges of a free run on the same time line, so a ring
    still creeping after its start-up is followed, while its duty error stays in the offset."""
    free_rises = np.asarray(free_rises, dtype=float)
    if half_periods <= 0:
        raise FitError("half-period count must be positive")
    if free_rises.size < 2 or np.any(np.diff(free_rises) <= 0):
        raise FitError("the free run's rising edges must be in time order")
    index = np.arange(free_rises.size, dtype=float)
    start = np.interp(first_injection, free_rises, index)
    if not free_rises[0] <= first_injection or start + half_periods / 2 > index[-1]:
        raise FitError("the free run does not cover the injected period")
    return float(ring_edge - np.interp(start + half_periods / 2, index, free_rises))


def tdc_offset(clock_crossing, injected_crossing, aperture):
    """TDC sampling instant against the injected edge at the mux; positive samples later."""
    return clock_crossing - injected_crossing + aperture


# DTC

def crossings_cubic(time, signal, level, direction):
    """Times where signal crosses level in the given direction (+1 rising, -1 falling), from a cubic
    through the two points on each side. A straight line between two points of an 8 ps time step
    left a sawtooth of 0.1 ps on the DTC's fine steps, with the edge's phase against the step."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float) - level
    if time.shape != signal.shape or time.size < 4 or np.any(np.diff(time) <= 0):
        raise FitError("time and signal must be of equal length, at least 4 points, time rising")
    if not np.all(np.isfinite(signal)):
        raise FitError("a signal value is not a finite number")
    above = signal > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[np.where(above[index + 1], 1, -1) == direction]
    result = np.empty(index.size)
    for n, i in enumerate(index):
        window = slice(max(i - 1, 0), min(i + 3, time.size))
        origin, scale = time[i], time[i + 1] - time[i]
        x = (time[window] - origin) / scale
        coefficients = np.polyfit(x, signal[window], min(3, x.size - 1))
        roots = [r.real for r in np.roots(coefficients) if abs(r.imag) < 1e-9 and -1e-9 <= r.real <= 1 + 1e-9]
        if roots:
            result[n] = origin + scale * min(roots, key=lambda r: abs(r - 0.5))
        else:
            result[n] = origin - scale * signal[i] / (signal[i + 1] - signal[i])
    return result



def edge_delays(ref_edges, out_edges, count):
    """Delay of each reference edge to the first output edge after it, which must come before
    the next reference edge; exactly count of each."""
    ref_edges, out_edges = np.asarray(ref_edges, dtype=float), np.asarray(out_edges, dtype=float)
    if ref_edges.size != count:
        raise FitError(f"{ref_edges.size} reference edges, {count} expected")
    if out_edges.size != count:
        raise FitError(f"{out_edges.size} output edges for {count} reference edges")
    bounds = np.append(ref_edges[1:], np.inf)
    if np.any(out_edges <= ref_edges) or np.any(out_edges >= bounds):
        raise FitError("an output edge does not follow its own reference edge")
    return out_edges - ref_edges


def dtc_tables(taps, curve, count=12, fines=128):
    """Pedestal, tap and fine tables from the delay of every tap at fine 0 and the fine curve of
    one tap, each table relative to its first entry."""
    taps, curve = np.asarray(taps, dtype=float), np.asarray(curve, dtype=float)
    if taps.shape != (count,) or curve.shape != (fines,):
        raise FitError(f"{taps.size} tap and {curve.size} fine delays, {count} and {fines} expected")
    if not np.all(np.isfinite(np.concatenate([taps, curve]))):
        raise FitError("a DTC delay is not a finite number")
    if np.any(np.diff(taps) <= 0):
        raise FitError("the DTC delay does not rise with the tap")
    if curve[-1] <= curve[0]:
        raise FitError("the DTC delay does not rise with the fine code")
    return float(taps[0]), taps - taps[0], curve - curve[0]