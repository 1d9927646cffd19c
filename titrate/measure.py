"""Waveform measurements used by the benches."""
import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked of it."""


def check_waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value must be one-dimensional and of equal length")
    if time.size < 2:
        raise MeasureError("waveform has fewer than two points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasureError("waveform holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, value


def _window(time, value, start, stop):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(
            f"window {start:.4g} to {stop:.4g} s lies outside the waveform "
            f"({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    edge_time = np.concatenate(([start], time[inside], [stop]))
    edge_value = np.concatenate(([np.interp(start, time, value)], value[inside],
                                 [np.interp(stop, time, value)]))
    return edge_time, edge_value


def mean_over(time, value, start, stop):
    """Time-weighted mean of value between start and stop."""
    time, value = check_waveform(time, value)
    t, v = _window(time, value, start, stop)
    return float(np.trapezoid(v, t) / (stop - start))


def ripple_pp(time, value, period, stop, periods):
    """Peak-to-peak over a whole number of clock periods that end at stop."""
    time, value = check_waveform(time, value)
    if period <= 0 or periods < 1:
        raise MeasureError("period must be positive and at least one period taken")
    t, v = _window(time, value, stop - periods * period, stop)
    return float(v.max() - v.min())


def period_means(time, value, period, stop, periods):
    """Means over each of the whole clock periods that end at stop, oldest first."""
    time, value = check_waveform(time, value)
    if period <= 0 or periods < 1:
        raise MeasureError("period must be positive and at least one period taken")
    _window(time, value, stop - periods * period, stop)
    starts = stop - period * np.arange(periods, 0, -1)
    return np.array([mean_over(time, value, start, start + period) for start in starts])


def drift(time, value, period, stop, periods):
    """Spread of the period means over the periods that end at stop, largest minus smallest."""
    means = period_means(time, value, period, stop, periods)
    return float(means.max() - means.min())


def window_means(time, value, start, stop, period=100e-9):
    """Means of the whole periods from start up to stop, where the last may end a hair early."""
    count = int(np.floor((stop - start) / period + 1e-6))
    if count < 1:
        raise MeasureError("window is shorter than one period")
    end = min(start + count * period, np.asarray(time)[-1])
    return period_means(time, value, period, end, count)


def settled_after(time, value, start, stop, band, period=100e-9, final_periods=10):
    """Time from start after which every period mean stays within band of the final level.

    The final level is the mean of the last final_periods periods before stop, so a
    window that is still moving there reads as settled late, never early.
    """
    if band <= 0:
        raise MeasureError("band must be positive")
    means = window_means(time, value, start, stop, period)
    if means.size <= final_periods:
        raise MeasureError("window holds no more periods than the final level needs")
    final = means[-final_periods:].mean()
    outside = np.flatnonzero(np.abs(means - final) > band)
    return (0.0 if outside.size == 0 else float((outside[-1] + 1) * period)), float(final)


def settling_time(time, value, target, band, start, stop):
    """Time from start until value last enters target +- band, within start..stop.

    Raises MeasureError when the value is still outside the band at stop.
    """
    time, value = check_waveform(time, value)
    if band <= 0:
        raise MeasureError("band must be positive")
    t, v = _window(time, value, start, stop)
    outside = np.abs(v - target) > band
    if outside[-1]:
        raise MeasureError(
            f"value {v[-1]:.4g} is outside {target:.4g} +- {band:.3g} at the window's end")
    if not outside.any():
        return 0.0
    last = np.flatnonzero(outside)[-1]
    # interpolate the crossing into the band
    v0, v1 = v[last] - target, v[last + 1] - target
    edge = band if v0 > 0 else -band
    fraction = (edge - v0) / (v1 - v0) if v1 != v0 else 1.0
    return float(t[last] + fraction * (t[last + 1] - t[last]) - start)


def first_crossing(time, value, level, rising=True, start=None):
    """Time at which value first crosses level in the given direction after start."""
    time, value = check_waveform(time, value)
    begin = time[0] if start is None else start
    above = value > level
    steps = np.flatnonzero((above[1:] != above[:-1]) & (time[1:] > begin))
    for index in steps:
        if above[index + 1] == rising:
            v0, v1 = value[index], value[index + 1]
            return float(time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index]))
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g}")


def worst(values):
    """The value of largest magnitude, with its sign.

    Between a positive and a negative value of equal magnitude the positive
    one is returned, whatever their order.
    """
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to choose from")
    largest = np.abs(values).max()
    return float(values[np.abs(values) == largest].max())
