"""Waveform measurements on sampled transient vectors (time in s, volts, amperes)."""

import numpy as np


class MeasureError(ValueError):
    pass


def _check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.shape != time.shape:
        raise MeasureError(f"time and value differ in shape ({time.shape} against {value.shape})")
    if time.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the waveform holds a NaN or an infinity")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, value


def crossings(time, value, level, edge="rise", after=None):
    """Times where value crosses level, linearly interpolated; edge is rise, fall or both."""
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"edge must be rise, fall or both, not {edge!r}")
    time, value = _check(time, value)
    above = value >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[change + 1]
    if edge == "rise":
        change = change[rising]
    elif edge == "fall":
        change = change[~rising]
    v0, v1 = value[change], value[change + 1]
    t0, t1 = time[change], time[change + 1]
    with np.errstate(divide="ignore", invalid="ignore"):
        share = np.where(v1 != v0, (level - v0) / (v1 - v0), 0.0)
    times = t0 + share * (t1 - t0)
    if after is not None:
        times = times[times >= after]
    return times


def periods(time, value, level, after=None):
    edges = crossings(time, value, level, "rise", after)
    if edges.size < 2:
        raise MeasureError("fewer than two rising edges: the signal does not toggle")
    return np.diff(edges)


def frequency(time, value, level, after=None, cycles=None):
    """Mean frequency over whole cycles after a time, or over the last few cycles."""
    edges = crossings(time, value, level, "rise", after)
    if cycles is not None:
        edges = edges[-(cycles + 1):]
    if edges.size < 2:
        raise MeasureError("fewer than two rising edges: the signal does not toggle")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty(time, value, level, after=None):
    """High share of each whole period, as a fraction, over all whole periods after a time."""
    rises = crossings(time, value, level, "rise", after)
    falls = crossings(time, value, level, "fall", after)
    if rises.size < 2 or falls.size < 1:
        raise MeasureError("too few edges for a duty cycle")
    lengths = np.diff(rises)
    if np.any(np.abs(lengths - np.median(lengths)) > 0.25 * np.median(lengths)):
        raise MeasureError("periods differ by over 25%: the signal glitches")
    high = []
    for start, stop in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > start) & (falls < stop)]
        if fall.size != 1:
            raise MeasureError("a period holds no fall or more than one: the signal glitches")
        high.append((fall[0] - start) / (stop - start))
    return float(np.mean(high))


def edge_delays(reference, target):
    """For each reference edge, the delay to the first target edge at or after it."""
    reference = np.asarray(reference, dtype=float)
    target = np.asarray(target, dtype=float)
    if reference.size == 0 or target.size == 0:
        raise MeasureError("no edges to pair")
    index = np.searchsorted(target, reference)
    keep = index < target.size
    if not np.any(keep):
        raise MeasureError("no target edge follows any reference edge")
    return target[index[keep]] - reference[keep]


def nearest_offsets(reference, target):
    """For each reference edge, target minus reference for the nearest target edge."""
    reference = np.asarray(reference, dtype=float)
    target = np.asarray(target, dtype=float)
    if reference.size == 0 or target.size == 0:
        raise MeasureError("no edges to pair")
    index = np.clip(np.searchsorted(target, reference), 1, target.size - 1) if target.size > 1 else \
        np.zeros(reference.size, dtype=int)
    if target.size == 1:
        return target[0] - reference
    before = target[index - 1]
    after = target[index]
    pick = np.where(np.abs(after - reference) < np.abs(reference - before), after, before)
    return pick - reference


def integral(time, value, start=None, stop=None):
    """Trapezoidal integral of value over [start, stop], with the ends interpolated."""
    time, value = _check(time, value)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start}..{stop} is not inside the run {time[0]}..{time[-1]}")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)))


def mean(time, value, start=None, stop=None):
    time, value = _check(time, value)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    return integral(time, value, start, stop) / (stop - start)


def charge(time, current, start=None, stop=None):
    """Charge through a probe over a window, in coulombs."""
    return integral(time, current, start, stop)


def supply_power(time, vdd, currents, start=None, stop=None):
    """Mean power drawn from supplies of one voltage; ngspice's source currents are negative
    when the source delivers power."""
    return sum(-vdd * mean(time, current, start, stop) for current in currents)


def worst(values, key=max):
    """The worst of several cases by the given choice, refusing an empty list."""
    values = list(values)
    if not values:
        raise MeasureError("no cases to choose from")
    return key(values)


def exponential_tail(values, time_constants):
    """Least-squares fit of values[k] = final + amplitude * exp(-k / tau), tau searched over
    the given candidates (in samples) and refined between the best one's neighbours.
    Returns final, amplitude, tau, the fit's RMS residual and the part of the exponential
    left at the last sample."""
    values = np.asarray(values, dtype=float)
    taus = np.sort(np.asarray(time_constants, dtype=float))
    if values.ndim != 1 or values.size < 5:
        raise MeasureError("an exponential fit needs at least five samples")
    if not np.all(np.isfinite(values)):
        raise MeasureError("the samples hold a NaN or an infinity")
    if taus.size == 0 or not np.all(np.isfinite(taus)) or np.any(taus <= 0):
        raise MeasureError("the time constants must be positive")
    index = np.arange(values.size)

    def fit(tau):
        basis = np.column_stack([np.ones(values.size), np.exp(-index / tau)])
        (final, amplitude), *_ = np.linalg.lstsq(basis, values, rcond=None)
        rms = float(np.sqrt(np.mean((basis @ (final, amplitude) - values) ** 2)))
        return {"final": float(final), "amplitude": float(amplitude), "tau": float(tau), "rms": rms,
                "remaining": float(amplitude * np.exp(-(values.size - 1) / tau))}

    results = [fit(tau) for tau in taus]
    best = int(np.argmin([result["rms"] for result in results]))
    low, high = np.log(taus[max(best - 1, 0)]), np.log(taus[min(best + 1, taus.size - 1)])
    # golden-section search on log tau inside the bracket
    ratio = (np.sqrt(5) - 1) / 2
    for _ in range(40):
        if high - low < 1e-6:
            break
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if fit(np.exp(left))["rms"] < fit(np.exp(right))["rms"]:
            high = right
        else:
            low = left
    refined = fit(np.exp(0.5 * (low + high)))
    return refined if refined["rms"] <= results[best]["rms"] else results[best]
