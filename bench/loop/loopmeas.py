"""Measurements of the closed loop from its transient waveforms."""

import math

import numpy as np
from spicelib import RawRead, SpiceReadException


class MeasureError(Exception):
    pass


# raw file

def read_raw(path):
    """Vectors of an ngspice binary or ascii raw file of one real transient, by lower-case name."""
    try:
        raw = RawRead(str(path), traces_to_read="*", dialect="ngspice", verbose=False)
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from error
    except (SpiceReadException, ValueError, KeyError, IndexError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: not a readable raw file: {error!r}") from error

    # RawRead takes a header cut before its data as a file with no vectors, so the header's
    # counts are checked against what was read.
    try:
        variables = int(raw.get_raw_property("No. Variables"))
        points = int(raw.get_raw_property("No. Points"))
        flags = raw.get_raw_property("Flags").lower()
    except (KeyError, ValueError, AttributeError) as error:
        raise MeasureError(f"{path}: not an ngspice raw file") from error
    if "complex" in flags:
        raise MeasureError(f"{path}: complex data is not a transient")
    names = raw.get_trace_names()
    if variables == 0 or len(names) != variables:
        raise MeasureError(f"{path}: {len(names)} vectors where the header lists {variables}")

    vectors = {}
    for name in names:
        wave = np.asarray(raw.get_trace(name).get_wave(0), dtype=float)
        if wave.shape != (points,):
            raise MeasureError(f"{path}: {name} has {wave.size} points where the header lists {points}")
        vectors[name.lower()] = wave
    if not all(np.all(np.isfinite(wave)) for wave in vectors.values()):
        raise MeasureError(f"{path}: values that are not finite")
    if "time" not in vectors:
        raise MeasureError(f"{path}: no time vector")
    if np.any(np.diff(vectors["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return vectors


# edges

def crossings(time, signal, level=0.0, direction=0):
    """Times where signal crosses level, linearly interpolated; direction +1 rising, -1 falling, 0 both.

    Returns (times, directions)."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - level
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("signal and time differ in length or are too short")
    above = signal > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    sense = np.where(above[index + 1], 1, -1)
    if direction:
        keep = sense == direction
        index, sense = index[keep], sense[keep]
    y0, y1 = signal[index], signal[index + 1]
    t0, t1 = time[index], time[index + 1]
    at = t0 + (t1 - t0) * (-y0) / (y1 - y0)
    return at, sense


def sample(time, signal, at):
    """Signal interpolated at the given times."""
    return np.interp(np.asarray(at, dtype=float), time, signal)


# injections

def injections(time, inj, sel):
    """Injected edges at the mux: one crossing of inj within each select window.

    Returns (times, directions); a window holding no crossing or more than one fails."""
    opens, _ = crossings(time, sel, 0.0, +1)
    closes, _ = crossings(time, sel, 0.0, -1)
    edges, senses = crossings(time, inj, 0.0, 0)
    times, directions = [], []
    for start in opens:
        later = closes[closes > start]
        if later.size == 0:
            break
        stop = later[0]
        inside = (edges > start) & (edges < stop)
        if np.count_nonzero(inside) != 1:
            raise MeasureError(f"select window at {start * 1e9:.3f} ns holds "
                               f"{np.count_nonzero(inside)} injected edges")
        times.append(edges[inside][0])
        directions.append(int(senses[inside][0]))
    if not times:
        raise MeasureError("no injection found")
    return np.array(times), np.array(directions)


def window_margins(time, sel, rec, inj_times, period):
    """Select window at the mux against each injection: (lead, margin).

    lead is the time from the window opening to the injected edge; margin the time from the window
    closing to the ring's next edge, the first recirculating crossing a quarter period or more after
    the injection."""
    opens, _ = crossings(time, sel, 0.0, +1)
    closes, _ = crossings(time, sel, 0.0, -1)
    edges, _ = crossings(time, rec, 0.0, 0)
    leads, margins = [], []
    for at in np.asarray(inj_times, dtype=float):
        before = opens[opens < at]
        after = closes[closes > at]
        following = edges[edges > at + period / 4]
        if before.size == 0 or after.size == 0 or following.size == 0:
            raise MeasureError(f"no whole select window or next ring edge around {at * 1e9:.3f} ns")
        leads.append(at - before[-1])
        margins.append(following[0] - after[0])
    return np.array(leads), np.array(margins)


def nearest_edge(edges, senses, at, direction):
    """Time of the edge of the given direction nearest each time in at."""
    pool = edges[senses == direction]
    if pool.size == 0:
        raise MeasureError("no recirculating edge of that direction")
    index = np.searchsorted(pool, at)
    before = pool[np.clip(index - 1, 0, pool.size - 1)]
    after = pool[np.clip(index, 0, pool.size - 1)]
    return np.where(np.abs(at - before) <= np.abs(after - at), before, after)


def own_edge(edges, senses, direction, injected, period, after):
    """The first edge of the given direction after `after` that the ring would have made without
    the injection at injected, from its own edges of that direction up to half a period before it,
    carried on by whole periods past the last of them."""
    edges, senses = np.asarray(edges, dtype=float), np.asarray(senses)
    if edges.shape != senses.shape or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("the ring's edges must be finite and in time order")
    if not period > 0:
        raise MeasureError("the period must be positive")
    own = edges[(senses == direction) & (edges < injected - period / 2)]
    if own.size == 0:
        raise MeasureError("no edge of the ring's own before the injection")
    later = own[own > after]
    if later.size:
        return float(later[0])
    return float(own[-1] + (np.floor((after - own[-1]) / period) + 1) * period)


def edge_offsets(time, rec, inj_times, inj_directions):
    """Recirculating minus injected edge time at each injection, same edge direction."""
    edges, senses = crossings(time, rec, 0.0, 0)
    offsets = np.empty(len(inj_times))
    for direction in (+1, -1):
        mask = inj_directions == direction
        if np.any(mask):
            offsets[mask] = nearest_edge(edges, senses, inj_times[mask], direction) - inj_times[mask]
    return offsets


def half_period_counts(time, rec, inj_times, period):
    """Recirculating crossings between consecutive injections, counted from a quarter period after each."""
    edges, _ = crossings(time, rec, 0.0, 0)
    if inj_times.size < 2:
        raise MeasureError("fewer than two injections")
    starts = inj_times[:-1] + period / 4
    stops = inj_times[1:] + period / 4
    return np.searchsorted(edges, stops, side="right") - np.searchsorted(edges, starts, side="right")


def free_period(time, signal, window):
    """Mean period of a free-running signal from its rising crossings inside the window, by a
    straight-line fit of crossing time against cycle."""
    edges, _ = crossings(time, signal, 0.0, +1)
    inside = edges[(edges > window[0]) & (edges < window[1])]
    if inside.size < 4:
        raise MeasureError("too few rising crossings to time the free-running period")
    slope, _ = np.polyfit(np.arange(inside.size), inside, 1)
    return slope


def phase_after(time, signal, at, half_period, edges_used=12):
    """Where the edge train that follows an injection at time at stands against it.

    A line is fitted through the first edges_used crossings from a quarter period after at, and
    the returned value is its nearest crossing to at minus at. It is near zero when the injected
    edge sets the ring's phase exactly and negative when the ring comes out of the mux sooner."""
    edges, _ = crossings(time, signal, 0.0, 0)
    after = edges[edges > at + half_period / 2][:edges_used]
    if after.size < edges_used:
        raise MeasureError(f"only {after.size} crossings after the injection at {at * 1e9:.3f} ns")
    steps = np.diff(after)
    if np.any(np.abs(steps - half_period) > 0.25 * half_period):
        raise MeasureError("the crossings after the injection are not a steady half-period train")
    slope, intercept = np.polyfit(np.arange(after.size), after, 1)
    index = np.round((at - intercept) / slope)
    return float(intercept + index * slope - at)


# lock

def locked_run(counts, expected, fine, tolerance=4):
    """Length of the run of cycles at the end whose counts match and whose fine code stays within
    tolerance of the last one."""
    counts = np.asarray(counts)
    expected = np.asarray(expected)
    fine = np.asarray(fine, dtype=float)
    if not (counts.size == expected.size == fine.size) or counts.size == 0:
        raise MeasureError("counts, expected counts and fine codes differ in length")
    good = (counts == expected) & (np.abs(fine - fine[-1]) <= tolerance)
    length = 0
    for flag in good[::-1]:
        if not flag:
            break
        length += 1
    return length


def settling_figures(cycles):
    """Lock figures of a run given per cycle (count, expected, fine, s), such as the model's
    settling run of a pair."""
    locked = locked_run(cycles["count"], cycles["expected"], cycles["fine"])
    result = {"locked_cycles": locked}
    if locked >= 2:
        result["s_toggles"] = toggles(np.asarray(cycles["s"])[len(cycles["count"]) - locked:])
    return result


def sampling_leads(time, rec, clk, inj_times, period):
    """For each injection, the TDC's sampling instant (the rising crossing of its clock pair nearest
    the injection) less the recirculating edge nearest that instant, in seconds. Positive means the
    ring's edge came first, so the ring ran fast."""
    rises, _ = crossings(time, clk, 0.0, +1)
    edges, _ = crossings(time, rec, 0.0, 0)
    if rises.size == 0 or edges.size == 0:
        raise MeasureError("no TDC clock or no recirculating edge")
    leads = []
    for at in np.asarray(inj_times, dtype=float):
        sampled = rises[np.argmin(np.abs(rises - at))]
        if abs(sampled - at) > period:
            raise MeasureError(f"no TDC clock within an output period of the injection at {at * 1e9:.3f} ns")
        leads.append(sampled - edges[np.argmin(np.abs(edges - sampled))])
    return np.array(leads)


# The decision on the edge sampled at injection k moves the DAC code between injections k + 1 and
# k + 2: the retiming flop hands it to the logic at the next reference edge, and the fine loop
# adds it at the one after.
DECISION_LAG = 2


def correction_signs(leads, fine, first, minimum):
    """Code steps that answer the sampled lead the right way (down after a lead, since a higher code
    runs the ring faster) and the wrong way, from cycle first on. Leads under minimum, inside the
    latch's aperture, and cycles without a step are not counted."""
    leads = np.asarray(leads, dtype=float)
    fine = np.asarray(fine, dtype=float)
    if leads.size != fine.size or leads.size == 0:
        raise MeasureError("leads and fine codes differ in length")
    right = wrong = 0
    for k in range(first, leads.size - DECISION_LAG):
        step = fine[k + DECISION_LAG] - fine[k + DECISION_LAG - 1]
        if step == 0 or abs(leads[k]) < minimum:
            continue
        if np.sign(step) == -np.sign(leads[k]):
            right += 1
        else:
            wrong += 1
    return right, wrong


def toggles(values):
    values = np.asarray(values)
    return int(np.count_nonzero(values[1:] != values[:-1]))


def largest_offset(offsets, directions):
    """Largest offset magnitude over the injections of both polarities, and the polarity it fell on.

    A mean would let alternating offsets at the polarity switches cancel, so every edge counts."""
    offsets = np.asarray(offsets, dtype=float)
    directions = np.asarray(directions)
    if offsets.size == 0 or offsets.size != directions.size:
        raise MeasureError("no offsets, or offsets and polarities differ in length")
    worst = int(np.argmax(np.abs(offsets)))
    return abs(offsets[worst]), int(directions[worst])


# divider

def divider_counts(time, tap, div_out, threshold):
    """Ring tap periods (rising crossings) in each whole divider cycle, and the cycle start times."""
    rises, _ = crossings(time, div_out, threshold, +1)
    if rises.size < 2:
        raise MeasureError("fewer than two divider cycles")
    taps, _ = crossings(time, tap, 0.0, +1)
    counts = np.searchsorted(taps, rises[1:]) - np.searchsorted(taps, rises[:-1])
    return counts, rises


# power

def average_power(time, currents_and_voltages, start, stop):
    """Mean of the summed supply power over [start, stop]; currents into the sources' plus nodes."""
    if stop <= start:
        raise MeasureError("empty power window")
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < 2:
        raise MeasureError("too few points in the power window")
    total = 0.0
    for current, voltage in currents_and_voltages:
        power = -np.asarray(current) * voltage
        total += np.trapezoid(power[mask], time[mask]) / (time[mask][-1] - time[mask][0])
    return total


def expected_half_periods(fcw, a):
    """2N + a[k] for each cycle."""
    return 2 * int(math.floor(fcw)) + np.asarray(a, dtype=int)


# whole runs

def loop_figures(wave, fcw, tref, vcc, vdd, step_at, acquire):
    """Figures of one closed-loop run from its waveforms (see loopdeck.SAVED), per cycle k from
    injection k to k + 1 with the codes sampled at the injection. step_at is the time of the
    reference's phase step, or None for a run without one."""
    time = wave["time"]
    period = tref / fcw
    inj_times, inj_dirs = injections(time, wave["inj"], wave["sel"])
    if inj_times.size < 10:
        raise MeasureError(f"only {inj_times.size} injections")

    counts = half_period_counts(time, wave["rec"], inj_times, period)
    a = np.round(sample(time, wave["m_a"], inj_times[:-1])).astype(int)
    s = (sample(time, wave["s"], inj_times) > 0.5 * vdd).astype(int)
    trim = (sample(time, wave["trim"], inj_times) > 0.5 * vdd).astype(int)
    fine = np.round(sample(time, wave["m_fine"], inj_times[:-1])).astype(int)
    expected = expected_half_periods(fcw, a)
    locked = locked_run(counts, expected, fine)
    first = len(counts) - locked

    result = {"injections": int(inj_times.size), "locked_cycles": locked, "fine_final": int(fine[-1])}
    offsets = edge_offsets(time, wave["rec"], inj_times, inj_dirs)
    settled = max(first, acquire + 1)
    if step_at is not None:
        stepped = np.nonzero(inj_times > step_at)[0]
        if stepped.size == 0:
            raise MeasureError("no injection after the reference's phase step")
        result["start_error_ps"] = 1e12 * abs(offsets[stepped[0]])
        # the stepped edge's error is the step itself
        settled = max(settled, stepped[0] + 1)

    # The edge offset counts only settled cycles: locked, past the acquisition gear and past the
    # stepped reference edge.
    result["settled_cycles"] = max(0, len(counts) - settled)
    if locked >= 2:
        window = slice(first, len(counts))
        result["s_toggles"] = toggles(s[first:len(counts)])
        leads, margins = window_margins(time, wave["sel"], wave["rec"], inj_times[window], period)
        result["window_lead_ps"] = 1e12 * float(leads.min())
        result["window_margin_ps"] = 1e12 * float(margins.min())
        result["power_mw"] = 1e3 * average_power(
            time, [(wave["ivcc"], vcc), (wave["ivdd"], vdd)], inj_times[first], inj_times[-1])
    if result["settled_cycles"] >= 2:
        window = slice(settled, len(counts))
        worst, polarity = largest_offset(offsets[window], inj_dirs[window])
        result["edge_offset_ps"] = 1e12 * worst
        result["edge_offset_polarity"] = polarity
    result["polarity_ok"] = int(np.all(np.sign(inj_dirs) == np.where(s == 0, 1, -1)))

    # divider cycles, each against the modulus set at its start
    div_counts, rises = divider_counts(time, wave["tap"], wave["div_out"], 0.5 * vdd)
    moduli = 16 + np.round(sample(time, wave["m_p"], rises[:-1] - 20e-12)).astype(int)
    after = rises[:-1] > inj_times[0]
    if not np.any(after):
        raise MeasureError("no divider cycle after the first injection")
    result["divider_counts"] = sorted(set(int(c) for c in div_counts[after]))
    result["divider_cycles"] = [int(c) for c in div_counts[after]]
    result["divider_ok"] = int(np.all(div_counts[after] == moduli[after]))
    leads = sampling_leads(time, wave["rec"], wave["clk"], inj_times[:-1], period)
    cycles = {"count": counts, "expected": expected, "fine": fine, "s": s[:-1], "trim": trim[:-1],
              "offset_ps": 1e12 * offsets[:-1], "lead_ps": 1e12 * leads, "inj_times": inj_times}
    return result, cycles


# step response of the fine loop

def step_response(fine, trim, window=4):
    """Fine-code response to a trim stepped out and back, from per-cycle fine codes and trim bits.

    The levels are the mean codes over the window cycles before each trim change. Returns the
    settled shift (LSB), the limit cycle's span (largest peak-to-peak code over both windows, at
    least 1 LSB), the cycles from the change to the first code within the span of the new level
    (settle), and the cycles from the change back to the first code past the middle of the two
    levels (back), which is None when the record ends first."""
    fine = np.asarray(fine, dtype=float)
    trim = np.asarray(trim).astype(int)
    if fine.size != trim.size or fine.size == 0:
        raise MeasureError("fine codes and trim bits differ in length")
    changes = np.nonzero(trim[1:] != trim[:-1])[0] + 1
    if changes.size != 2 or trim[changes[0]] != 1:
        raise MeasureError(f"the trim changes {changes.size} times where out and back are expected")
    on, off = changes
    if on < window or off - on < 2 * window:
        raise MeasureError(f"trim out at cycle {on} and back at {off} leave no window of {window} cycles")
    before, out = fine[on - window:on], fine[off - window:off]
    level_before, level_out = float(before.mean()), float(out.mean())
    span = max(float(np.ptp(before)), float(np.ptp(out)), 1.0)
    shift = level_out - level_before
    inside = np.nonzero(np.abs(fine[on:off] - level_out) <= span)[0]
    if inside.size == 0:
        raise MeasureError("the fine code never came to its level after the trim stepped out")
    middle = 0.5 * (level_before + level_out)
    past = np.nonzero((fine[off:] - middle) * np.sign(shift) <= 0)[0]
    return {"shift": shift, "span": span, "settle": int(inside[0]), "back": int(past[0]) if past.size else None}


def model_error(transistors, model):
    """Relative error of the model's step response against the transistors' in percent, the largest
    over the settled shift, the settling time and the time half way back (where the transistor run
    reached it). Returns the error and the figure it fell on."""
    errors = {}
    for key in ("shift", "settle", "back"):
        reference = transistors[key]
        if key == "back" and reference is None:
            continue
        if model[key] is None:
            raise MeasureError(f"the model gives no {key} figure where the transistors do")
        if reference == 0:
            raise MeasureError(f"the transistors' {key} is zero, so no relative error")
        errors[key] = 100 * abs(model[key] - reference) / abs(reference)
    worst = max(errors, key=errors.get)
    return errors[worst], worst
