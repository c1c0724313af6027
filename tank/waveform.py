import numpy as np


class WaveformError(ValueError):
    pass


EDGES = ("rising", "falling")


def checked(time, voltage):
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or voltage.ndim != 1:
        raise WaveformError("time and voltage must be one-dimensional")
    if time.size != voltage.size:
        raise WaveformError(f"time has {time.size} points but voltage has {voltage.size}")
    if time.size < 3:
        raise WaveformError(f"waveform has only {time.size} points")
    if not np.all(np.isfinite(time)):
        raise WaveformError("time contains non-finite values")
    if not np.all(np.isfinite(voltage)):
        raise WaveformError("voltage contains non-finite values")
    if np.any(np.diff(time) <= 0):
        index = int(np.argmax(np.diff(time) <= 0))
        raise WaveformError(f"time is not strictly increasing at point {index + 1} (t = {time[index + 1]:.6e} s)")
    return time, voltage


def crossings(time, voltage, level=0.0, edge="rising", order=1):
    """Times at which the voltage passes the level.

    order 1 interpolates linearly between the two points around a crossing.
    order 3 takes the root of the cubic through the two points before and the
    two after, which stays within a fraction of a femtosecond at 80 points a
    cycle where the linear estimate is off by several. The first and last
    intervals, and any crossing whose cubic root falls outside its interval,
    keep the linear estimate.
    """
    time, voltage = checked(time, voltage)
    if edge not in EDGES:
        raise WaveformError(f"edge must be one of {EDGES}, not {edge!r}")
    if order not in (1, 3):
        raise WaveformError(f"interpolation order must be 1 or 3, not {order!r}")

    offset = voltage - level
    if edge == "rising":
        found = np.nonzero((offset[:-1] < 0) & (offset[1:] >= 0))[0]
    else:
        found = np.nonzero((offset[:-1] > 0) & (offset[1:] <= 0))[0]

    before, after = offset[found], offset[found + 1]
    step = time[found + 1] - time[found]
    fraction = before / (before - after)
    linear = time[found] + fraction * step
    if order == 1:
        return linear

    inner = np.nonzero((found >= 1) & (found + 2 < time.size))[0]
    index = found[inner]
    stencil = index[:, None] + np.arange(-1, 3)
    abscissa = (time[stencil] - time[index][:, None]) / step[inner][:, None]
    coefficients = np.linalg.solve(abscissa[:, :, None] ** np.arange(4), offset[stencil][:, :, None])[:, :, 0]
    root = fraction[inner]
    with np.errstate(divide="ignore", invalid="ignore"):
        for _ in range(8):
            value = np.sum(coefficients * root[:, None] ** np.arange(4), axis=1)
            slope = np.sum(coefficients[:, 1:] * np.arange(1, 4) * root[:, None] ** np.arange(3), axis=1)
            root = root - value / slope
    inside = np.isfinite(root) & (root >= 0) & (root <= 1)
    cubic = linear.copy()
    cubic[inner[inside]] = time[index[inside]] + root[inside] * step[inner[inside]]
    return cubic


def last_cycles(time, voltage, cycles, level=0.0, edge="rising"):
    """The last `cycles` whole cycles as their bounding crossings."""
    if int(cycles) != cycles or cycles < 1:
        raise WaveformError(f"cycle count must be a positive integer, not {cycles!r}")
    found = crossings(time, voltage, level, edge)
    if found.size < cycles + 1:
        raise WaveformError(f"waveform has {max(found.size - 1, 0)} whole cycles at level {level} V, "
                            f"{cycles} are needed")
    return found[-cycles - 1:]


def frequency(time, voltage, cycles=10, level=0.0, edge="rising"):
    edges = last_cycles(time, voltage, cycles, level, edge)
    return cycles / (edges[-1] - edges[0])


def period(time, voltage, cycles=10, level=0.0, edge="rising"):
    return 1.0 / frequency(time, voltage, cycles, level, edge)


def differential(positive, negative=None):
    positive = np.asarray(positive, dtype=float)
    if negative is None:
        return positive
    return positive - np.asarray(negative, dtype=float)


def peak_amplitude(time, positive, negative=None, cycles=10, level=0.0):
    """Half the peak-to-peak value of positive minus negative over the last cycles."""
    voltage = differential(positive, negative)
    edges = last_cycles(time, voltage, cycles, level)
    time = np.asarray(time, dtype=float)
    inside = (time >= edges[0]) & (time <= edges[-1])
    window = voltage[inside]
    amplitude = 0.5 * (window.max() - window.min())
    if not amplitude > 0:
        raise WaveformError("waveform is flat over the measured cycles")
    return amplitude


def duty_cycle(time, voltage, cycles=10, level=0.0):
    """Fraction of each period spent above the level, over the last cycles."""
    rising = last_cycles(time, voltage, cycles, level, "rising")
    falling = crossings(time, voltage, level, "falling")

    high = 0.0
    for start, stop in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > start) & (falling < stop)]
        if inside.size != 1:
            raise WaveformError(f"cycle starting at {start:.6e} s has {inside.size} falling crossings")
        high += inside[0] - start
    return high / (rising[-1] - rising[0])


def cycle_mean(time, voltage, reference):
    """Time average of voltage over the whole cycles of reference that the record holds.

    The cycles run from the first to the last rising zero crossing of reference, so a ripple at
    its frequency and harmonics averages out however long the record is.
    """
    time, voltage = checked(time, voltage)
    _, reference = checked(time, reference)
    edges = crossings(time, reference)
    if edges.size < 2:
        raise WaveformError(f"the reference has {edges.size} rising crossings, so no whole cycle")
    start, stop = edges[0], edges[-1]
    inside = (time > start) & (time < stop)
    span = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[np.interp(start, time, voltage)], voltage[inside], [np.interp(stop, time, voltage)]])
    return float(np.sum(np.diff(span) * (values[1:] + values[:-1]) / 2) / (stop - start))
