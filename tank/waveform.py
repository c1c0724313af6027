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


def crossings(time, voltage, level=0.0, edge="rising"):
    """Times at which the voltage passes the level, by linear interpolation."""
    time, voltage = checked(time, voltage)
    if edge not in EDGES:
        raise WaveformError(f"edge must be one of {EDGES}, not {edge!r}")

    offset = voltage - level
    if edge == "rising":
        found = np.nonzero((offset[:-1] < 0) & (offset[1:] >= 0))[0]
    else:
        found = np.nonzero((offset[:-1] > 0) & (offset[1:] <= 0))[0]

    before, after = offset[found], offset[found + 1]
    fraction = before / (before - after)
    return time[found] + fraction * (time[found + 1] - time[found])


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
