import numpy as np


class MeasureError(ValueError):
    pass


def _check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-D vectors of two or more points")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds NaN or infinity")
    return time, value


def integral(time, value, start, stop):
    """Trapezoidal integral of a piecewise-linear waveform from start to stop."""
    time, value = _check(time, value)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside {time[0]:g} to {time[-1]:g}")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.sum(np.diff(grid) * (samples[1:] + samples[:-1]) / 2))


def period_average(time, value, period, start=None, stop=None):
    """Average over each whole period from start; returns period centres and averages."""
    time, value = _check(time, value)
    if period <= 0:
        raise MeasureError("period must be positive")
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    count = int(np.floor((stop - start) / period * (1 + 1e-9)))
    if count < 1:
        raise MeasureError("window shorter than one period")
    edges = start + period * np.arange(count + 1)
    edges[-1] = min(edges[-1], time[-1])
    averages = np.array([integral(time, value, edges[i], edges[i + 1]) / (edges[i + 1] - edges[i])
                         for i in range(count)])
    return (edges[:-1] + edges[1:]) / 2, averages


def window_mean(time, value, period, start, stop):
    """Mean over the whole periods that fit between start and stop."""
    _, averages = period_average(time, value, period, start, stop)
    return float(np.mean(averages))


def ripple(time, value, period, start, stop):
    """Largest peak-to-peak swing inside any one whole period of the window."""
    time, value = _check(time, value)
    count = int(np.floor((stop - start) / period * (1 + 1e-9)))
    if count < 1:
        raise MeasureError("window shorter than one period")
    worst = 0.0
    for index in range(count):
        low, high = start + index * period, start + (index + 1) * period
        inside = (time >= low) & (time <= high)
        samples = np.concatenate((value[inside], np.interp([low, high], time, value)))
        worst = max(worst, float(np.ptp(samples)))
    return worst


def crossing(time, value, level, rising=True, after=None):
    """Time of the first crossing of level in the given direction after a time."""
    time, value = _check(time, value)
    after = time[0] if after is None else after
    above = value >= level
    for index in range(1, time.size):
        if time[index] < after:
            continue
        if rising and above[index] and not above[index - 1]:
            pass
        elif not rising and above[index - 1] and not above[index]:
            pass
        else:
            continue
        t0, t1, v0, v1 = time[index - 1], time[index], value[index - 1], value[index]
        crossed = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if crossed >= after:
            return float(crossed)
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g}")


def settle_time(centres, averages, start, final, tolerance):
    """Time from start to the last entry into final +- tolerance*final, on averaged samples."""
    centres = np.asarray(centres, dtype=float)
    averages = np.asarray(averages, dtype=float)
    band = abs(final) * tolerance
    outside = np.abs(averages - final) > band
    after = centres >= start
    if not np.any(after):
        raise MeasureError("no samples after the start")
    if outside[after][-1]:
        raise MeasureError("the waveform is outside the band at its end")
    late = np.nonzero(after & outside)[0]
    if late.size == 0:
        return 0.0
    last = late[-1]
    t0, t1 = centres[last], centres[last + 1]
    v0, v1 = averages[last], averages[last + 1]
    edge = final + band if v0 > final else final - band
    entry = t0 + (edge - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1
    return float(entry - start)


def overshoot_pct(averages, final):
    """Peak above the final value as a percentage of the final value (never negative)."""
    averages = np.asarray(averages, dtype=float)
    if averages.size == 0 or final == 0:
        raise MeasureError("no samples or zero final value")
    return float(max(0.0, (np.max(averages) - final) / abs(final) * 100))


def step_rebound_pct(averages, final, sense):
    """Rebound beyond the new final value as a share of the peak deviation, in percent.

    sense is -1 for a step that pulls the output below its final value first (more load),
    +1 for one that pushes it above.
    """
    if sense not in (-1, 1):
        raise MeasureError("sense must be -1 or +1")
    averages = np.asarray(averages, dtype=float)
    if averages.size == 0:
        raise MeasureError("no samples")
    away = sense * (averages - final)
    peak_index = int(np.argmax(away))
    deviation = away[peak_index]
    if deviation <= 0:
        raise MeasureError("no deviation after the step")
    rebound = np.max(-away[peak_index:])
    return float(max(0.0, rebound) / deviation * 100)


def drift(time, value, period, start, stop, span):
    """Mean over the last span of the window less the mean over its first span, whole periods each."""
    if span <= 0 or 2 * span > (stop - start) * (1 + 1e-12):
        raise MeasureError(f"two spans of {span:g} do not fit in {start:g} to {stop:g}")
    early = window_mean(time, value, period, start, start + span)
    late = window_mean(time, value, period, stop - span, stop)
    return late - early


def asserted(time, value, level, start, stop):
    """True when the signal lies above level anywhere from start to stop."""
    time, value = _check(time, value)
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside {time[0]:g} to {time[-1]:g}")
    inside = (time >= start) & (time <= stop)
    samples = np.concatenate((value[inside], np.interp([start, stop], time, value)))
    return bool(np.any(samples > level))
