"""Measurements on the model's output: figures, cycle traces, edge-time spurs, slips and lock time."""

import math
import warnings

import numpy as np


class ModelError(Exception):
    pass


# per-cycle trace written by model_top, one line a reference cycle
TRACE_COLUMNS = ("cycle", "inj", "s", "a", "band", "fine", "tap", "dtc_fine", "error_ps", "early",
                 "lock", "half_periods", "expected", "g", "k", "w", "div_periods", "slips", "temp_c")

# 5-term flat-top window: its scalloping loss stays under 0.02 dB, so a line between bins reads right
FLAT_TOP = (0.21557895, 0.41663158, 0.277263158, 0.083578947, 0.006947368)


def read_figures(text, prefix="run."):
    """name = value lines with the prefix into a dict of floats. The run must have ended with
    PREFIXdone = 1, and a line with the prefix that does not parse is an error."""
    figures = {}
    for line in text.splitlines():
        if not line.startswith(prefix):
            continue
        name, sep, value = line.partition("=")
        if not sep:
            raise ModelError(f"unparsed model line: {line!r}")
        try:
            figures[name.strip()[len(prefix):]] = float(value)
        except ValueError:
            raise ModelError(f"unparsed model line: {line!r}") from None
    if figures.get("done") != 1.0:
        raise ModelError("the model run did not finish (no done line)")
    return figures


def require(figures, names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"model output lacks {', '.join(missing)}")
    return [figures[name] for name in names]


def read_trace(path):
    """The model's per-cycle trace as a dict of columns."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read trace {path}: {error}") from None
    if table.shape[0] == 0 or table.shape[1] != len(TRACE_COLUMNS):
        raise ModelError(f"trace {path} has {table.shape[1] if table.size else 0} columns, "
                         f"{len(TRACE_COLUMNS)} expected")
    return {name: table[:, i] for i, name in enumerate(TRACE_COLUMNS)}


def read_edges(path):
    """Rising edge times in ps, one a line, strictly increasing."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            edges = np.loadtxt(path, ndmin=1)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read edges {path}: {error}") from None
    if edges.ndim != 1 or edges.size < 64:
        raise ModelError(f"edge file {path} holds {edges.size} edges")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ModelError(f"edge times in {path} are not increasing")
    return edges


# lock time

def lock_time_us(trace, ref_period_ps):
    """Time from the first injected cycle to the first cycle with lock asserted after it."""
    injected = np.flatnonzero(trace["inj"] > 0)
    if injected.size == 0:
        raise ModelError("injection never started")
    start = injected[0]
    locked = np.flatnonzero(trace["lock"][start:] > 0)
    if locked.size == 0:
        raise ModelError("lock never asserted after injection started")
    return (trace["cycle"][start + locked[0]] - trace["cycle"][start]) * ref_period_ps * 1e-6


def step_error_ps(trace, cycle):
    """Jump of the edge error at the cycle where the reference's phase was stepped."""
    index = np.flatnonzero(trace["cycle"] == cycle)
    if index.size != 1 or index[0] == 0:
        raise ModelError(f"cycle {cycle} not in the trace")
    return trace["error_ps"][index[0]] - trace["error_ps"][index[0] - 1]


# slips

def count_slips(trace, first, last, period_ps):
    """Cycle slips among the cycles first..last (inclusive): an injected cycle whose ring ran a
    different number of half-periods from the 2N + a the modulators expected, or whose edge error
    moved more than half an output period from the median of the cycles counted."""
    cycles = trace["cycle"]
    chosen = (cycles >= first) & (cycles <= last)
    if not np.any(chosen):
        raise ModelError(f"no cycles between {first} and {last} in the trace")
    checked = chosen & (trace["expected"] > 0)
    count_error = checked & (trace["half_periods"] != trace["expected"])
    error = trace["error_ps"][checked]
    wide = np.zeros_like(checked)
    if error.size:
        wide[checked] = np.abs(error - np.median(error)) > period_ps / 2
    return int(np.count_nonzero(count_error | wide))


# spurs

def edge_errors(edges):
    """Edge times minus their least-squares straight line against edge number, and the mean period."""
    index = np.arange(edges.size, dtype=float)
    slope, offset = np.polyfit(index, edges, 1)
    return edges - (offset + slope * index), slope


def flat_top(size):
    phase = 2 * np.pi * np.arange(size) / size
    return sum((-1) ** i * a * np.cos(i * phase) for i, a in enumerate(FLAT_TOP))


def phase_spectrum(edges):
    """Sideband levels of the phase modulation (dBc, small-angle) against offset frequency (Hz).
    A phase deviation of peak phi shows at 20 log10(phi / 2)."""
    error, period = edge_errors(edges)
    phase = 2 * np.pi * error / period
    window = flat_top(phase.size)
    spectrum = np.fft.rfft(phase * window)
    peak = 2 * np.abs(spectrum) / window.sum()
    frequency = np.arange(spectrum.size) / (phase.size * period * 1e-12)
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(peak / 2)
    return frequency, level


def line_dbc(edges, frequency_hz, bins=6):
    """Level of the line at a given offset frequency: the largest bin within a few bins of it."""
    frequency, level = phase_spectrum(edges)
    step = frequency[1]
    near = np.abs(frequency - frequency_hz) <= bins * step
    if frequency_hz <= 0 or frequency_hz > frequency[-1] or not np.any(near):
        raise ModelError(f"{frequency_hz:.4g} Hz is outside the spectrum of the edges")
    return float(level[near].max())


def worst_spur(edges, ref_hz, lowest_hz, highest_hz=None, bins=6):
    """Largest line from lowest_hz up to highest_hz (half the output frequency if None), leaving
    out the reference and its harmonics. Returns its level (dBc) and frequency (Hz)."""
    frequency, level = phase_spectrum(edges)
    step = frequency[1]
    keep = frequency >= max(lowest_hz, bins * step)
    if highest_hz is not None:
        keep &= frequency <= highest_hz
    harmonic = np.round(frequency / ref_hz)
    keep &= ~((harmonic >= 1) & (np.abs(frequency - harmonic * ref_hz) <= bins * step))
    if not np.any(keep):
        raise ModelError("no spectrum left outside the reference harmonics")
    index = np.flatnonzero(keep)[np.argmax(level[keep])]
    return float(level[index]), float(frequency[index])


def worst(figures):
    """The largest of a channel-to-figure dict, with its channel."""
    if not figures:
        raise ModelError("no figures to pick a worst from")
    channel = max(figures, key=lambda key: figures[key])
    value = figures[channel]
    if not math.isfinite(value):
        raise ModelError(f"figure of channel {channel} is not finite")
    return value, channel
