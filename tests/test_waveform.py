import numpy as np
import pytest

from tank import waveform
from tank.waveform import WaveformError

FREQUENCY = 2.45e9
STEP = 1e-12


def sine(cycles=30, frequency=FREQUENCY, phase=0.0):
    time = np.arange(0, cycles / frequency, STEP)
    return time, np.sin(2 * np.pi * frequency * time + phase)


def test_crossings_rising_and_falling():
    time, voltage = sine(phase=0.3)
    period = 1 / FREQUENCY
    rising = waveform.crossings(time, voltage, edge="rising")
    falling = waveform.crossings(time, voltage, edge="falling")

    first_rising = (1 - 0.3 / (2 * np.pi)) * period
    assert rising[0] == pytest.approx(first_rising, abs=1e-15)
    assert falling[0] == pytest.approx(first_rising - period / 2, abs=1e-15)
    assert np.diff(rising) == pytest.approx(np.full(rising.size - 1, period), abs=1e-15)


def test_crossings_at_level():
    time, voltage = sine()
    rising = waveform.crossings(time, 0.7 + 0.5 * voltage, level=0.7 + 0.25)
    assert rising[0] == pytest.approx(np.arcsin(0.5) / (2 * np.pi * FREQUENCY), abs=1e-15)


def test_frequency_uses_last_cycles():
    slow_time, slow = sine(cycles=20, frequency=2.0e9)
    fast_time, fast = sine(cycles=20, frequency=FREQUENCY)
    time = np.concatenate([slow_time, slow_time[-1] + STEP + fast_time])
    voltage = np.concatenate([slow, fast])
    assert waveform.frequency(time, voltage, cycles=10) == pytest.approx(FREQUENCY, rel=1e-6)
    assert waveform.period(time, voltage, cycles=10) == pytest.approx(1 / FREQUENCY, rel=1e-6, abs=0)


def test_differential_peak_amplitude():
    time, voltage = sine()
    positive = 0.7 + 0.475 * voltage
    negative = 0.7 - 0.475 * voltage
    assert waveform.peak_amplitude(time, positive, negative) == pytest.approx(0.95, rel=1e-4)
    assert waveform.peak_amplitude(time, positive - 0.7) == pytest.approx(0.475, rel=1e-4)


def test_duty_cycle():
    time, _ = sine()
    voltage = np.cos(2 * np.pi * FREQUENCY * time) - np.cos(0.3 * np.pi)
    assert waveform.duty_cycle(time, voltage) == pytest.approx(0.3, abs=1e-4)
    assert waveform.duty_cycle(time, -voltage) == pytest.approx(0.7, abs=1e-4)


@pytest.mark.parametrize("garble", ["truncated", "nan", "reversed time", "repeated time", "flat",
                                    "lengths", "points"])
def test_garbled_waveform_fails(garble):
    time, voltage = sine()
    if garble == "truncated":
        keep = time < 5 / FREQUENCY
        time, voltage = time[keep], voltage[keep]
    elif garble == "nan":
        voltage[len(voltage) // 2] = np.nan
    elif garble == "reversed time":
        time[100], time[101] = time[101], time[100]
    elif garble == "repeated time":
        time[100] = time[99]
    elif garble == "flat":
        voltage = np.full_like(voltage, 0.7)
    elif garble == "lengths":
        voltage = voltage[:-1]
    elif garble == "points":
        time, voltage = time[:2], voltage[:2]

    for measure in (waveform.frequency, waveform.peak_amplitude, waveform.duty_cycle):
        with pytest.raises(WaveformError):
            measure(time, voltage, cycles=10)


def test_flat_line_at_level_fails():
    time, _ = sine()
    with pytest.raises(WaveformError, match="whole cycles"):
        waveform.frequency(time, np.zeros_like(time))


@pytest.mark.parametrize("step", [1e-12, 5e-12])
def test_cubic_crossings(step):
    # a sine with 5 % third harmonic, sampled off its crossings
    time = np.arange(0, 30 / FREQUENCY, step) + 1.7e-13
    angle = 2 * np.pi * FREQUENCY * time + 0.3
    voltage = np.sin(angle) + 0.05 * np.sin(3 * angle)
    truth = np.arange(1, 31) / FREQUENCY - 0.3 / (2 * np.pi * FREQUENCY)
    truth = truth[(truth > time[1]) & (truth < time[-2])]
    cubic = waveform.crossings(time, voltage, order=3)
    linear = waveform.crossings(time, voltage)
    assert cubic == pytest.approx(truth, rel=0, abs=0.02e-15 * (step / 1e-12) ** 2)
    if step > 1e-12:
        assert np.max(np.abs(linear - truth)) > 0.5e-15


def test_cubic_crossings_keep_the_edges_linear():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * 1e-12
    first = waveform.crossings(time, [-1.0, 1.0, 4.0, 9.0], order=3)
    last = waveform.crossings(time, [-9.0, -4.0, -1.0, 1.0], order=3)
    assert [first[0], last[0]] == pytest.approx([0.5e-12, 2.5e-12], rel=1e-12, abs=0)
    with pytest.raises(WaveformError):
        waveform.crossings(time, [-1.0, 1.0, 4.0, 9.0], order=2)


# CYCLE MEAN

def test_cycle_mean_removes_ripple_over_a_partial_window():
    time = np.linspace(0, 10.37e-9, 20001)
    reference = np.sin(2 * np.pi * 2.45e9 * time)
    gate = 0.9 + 0.5 * np.sin(2 * np.pi * 2.45e9 * time + 0.3) + 0.05 * np.cos(4 * np.pi * 2.45e9 * time)
    assert waveform.cycle_mean(time, gate, reference) == pytest.approx(0.9, abs=2e-6)


def test_cycle_mean_keeps_an_offset_with_its_sign():
    time = np.linspace(0, 10.37e-9, 20001)
    reference = np.sin(2 * np.pi * 2.45e9 * time)
    gate = -0.004 + 0.5 * np.sin(2 * np.pi * 2.45e9 * time)
    assert waveform.cycle_mean(time, gate, reference) == pytest.approx(-0.004, abs=2e-6)


def test_cycle_mean_refuses_a_record_without_a_whole_cycle():
    time = np.linspace(0, 0.3e-9, 101)
    with pytest.raises(waveform.WaveformError):
        waveform.cycle_mean(time, np.ones_like(time), np.sin(2 * np.pi * 2.45e9 * time))
