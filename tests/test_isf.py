import numpy as np
import pytest

from tank import isf
from tank.isf import ISFError

GRID = 2 * np.pi * np.arange(32) / 32
PERIOD = 1 / 2.45e9
Q_MAX = 1.6e-12


def triangle(samples):
    fraction = np.arange(samples) / samples
    return np.clip(1 - np.abs(fraction - 0.1) / 0.1, 0, None)


# PARSEVAL

def test_minus_sine_rms():
    gamma = -np.sin(GRID)
    assert isf.gamma_rms(gamma) == pytest.approx(0.7071, abs=1e-4)
    assert isf.dc_coefficient(gamma) == pytest.approx(0.0, abs=1e-12)


def test_triangle_rms():
    assert isf.gamma_rms(triangle(32)) == pytest.approx(0.2582, abs=5e-4)
    assert isf.gamma_rms(triangle(3200)) == pytest.approx(0.2582, abs=1e-4)
    assert isf.dc_coefficient(triangle(3200)) == pytest.approx(0.2, abs=1e-4)


def test_fourier_coefficients():
    gamma = 0.2 + 0.5 * np.cos(GRID + 0.3) + 0.1 * np.cos(3 * GRID - 1.0)
    c0, amplitude, theta = isf.fourier(gamma)
    assert c0 == pytest.approx(0.4)
    assert amplitude[:3] == pytest.approx([0.5, 0.0, 0.1], abs=1e-12)
    assert theta[[0, 2]] == pytest.approx([0.3, -1.0])


def test_parseval_equals_mean_square():
    rng = np.random.default_rng(7)
    for samples in (32, 33):
        gamma = rng.normal(0.1, 0.5, samples)
        assert isf.gamma_rms(gamma) == pytest.approx(np.sqrt(np.mean(gamma ** 2)), rel=1e-12)


def test_half_period_shift():
    tankp = -0.5 * np.sin(GRID) + 0.1 * np.cos(2 * GRID)
    tankn = isf.half_period_shift(tankp)
    assert tankn == pytest.approx(0.5 * np.sin(GRID) + 0.1 * np.cos(2 * GRID), abs=1e-12)
    assert tankn[16] == tankp[0]


def test_bad_samples_fail():
    with pytest.raises(ISFError):
        isf.gamma_rms([0.1, np.nan, 0.2, 0.3])
    with pytest.raises(ISFError):
        isf.half_period_shift(np.zeros(31))


# RESAMPLING AND CHECKS

def test_uniform_resampling():
    rng = np.random.default_rng(3)
    phases = GRID + rng.uniform(-0.05, 0.05, 32)
    truth = lambda x: np.cos(x) + 0.2 * np.sin(3 * x)
    assert isf.uniform(phases, truth(phases)) == pytest.approx(truth(GRID), abs=1e-9)


def test_paired_readings_taken_apart():
    # two runs a quarter radian either side of the grid, read as the mean of both samples
    truth = lambda x: np.cos(x) - 0.3 + 0.2 * np.sin(3 * x)
    leading, trailing = GRID + 0.25, GRID - 0.25
    share = np.full(32, 0.52)
    readings = share * truth(leading) + (1 - share) * truth(trailing)
    assert isf.uniform_pairs(leading, trailing, share, readings) == pytest.approx(truth(GRID), abs=1e-9)
    assert np.max(np.abs(isf.uniform(GRID, readings) - truth(GRID))) > 0.02
    with pytest.raises(ISFError, match="samples"):
        isf.uniform_pairs(leading[:31], trailing, share, readings)


def test_sign_combination():
    error = 0.05 * np.ones(32)
    gamma = np.cos(GRID)
    assert isf.combine_signs(gamma + error, gamma - error) == pytest.approx(gamma)


def test_agreement_check():
    gamma = np.cos(GRID)
    isf.check_agreement(gamma, 1.02 * gamma)
    with pytest.raises(ISFError, match="differ"):
        isf.check_agreement(gamma, 1.12 * gamma)
    with pytest.raises(ISFError, match="differ"):
        isf.check_agreement(gamma, gamma + 0.08)


# PHASE SHIFTS FROM CROSSINGS

def synthetic_runs(truth, charge, spacing=10, count=32, lead=5, lag=0.0, ratio=0.5):
    """Crossings of an ideal oscillator whose phase steps by truth(x) q / q_max at each packet.

    With a lag, the part lag of each step comes in late, shrinking by ratio
    at every crossing after the packet.
    """
    cycles = lead + spacing * count + spacing
    reference = np.arange(cycles) * PERIOD
    centres = (lead + np.arange(count) * spacing + np.arange(count) / count + 0.01) * PERIOD
    perturbed = reference.copy()
    for centre in centres:
        earlier = perturbed[perturbed < centre - 5e-12][-1]
        phase = 2 * np.pi * (centre - earlier) / PERIOD
        shift = truth(phase) * charge / Q_MAX
        after = reference > centre
        built = 1 - lag * ratio ** np.cumsum(after)[after]
        perturbed[after] -= shift / (2 * np.pi) * PERIOD * built
    return reference, perturbed, centres


def test_measured_isf_known_answer():
    truth = lambda x: np.cos(x) + 0.3
    reference, perturbed, centres = synthetic_runs(truth, 0.02 * Q_MAX)
    phases, gamma = isf.measure(reference, perturbed, centres, 0.02 * Q_MAX, Q_MAX, PERIOD)
    assert gamma == pytest.approx(truth(phases), abs=1e-9)

    uniform = isf.uniform(phases, gamma)
    assert isf.gamma_rms(uniform) == pytest.approx(np.sqrt(0.5 + 0.09), rel=1e-6)
    assert isf.dc_coefficient(uniform) == pytest.approx(0.6, abs=1e-6)


def test_reversed_injection_flips_sign():
    truth = lambda x: np.cos(x)
    reference, perturbed, centres = synthetic_runs(truth, -0.005 * Q_MAX)
    phases, gamma = isf.measure(reference, perturbed, centres, 0.005 * Q_MAX, Q_MAX, PERIOD)
    assert gamma == pytest.approx(-truth(phases), abs=1e-9)
    assert gamma[0] == pytest.approx(-1.0, abs=0.01)


def test_delay_is_a_negative_shift():
    reference = np.arange(40) * PERIOD
    perturbed = reference + np.where(reference > 20.5 * PERIOD, 1e-13, 0.0)
    shifts = isf.phase_shifts(reference, perturbed, [20.5 * PERIOD], PERIOD)
    assert shifts[0] == pytest.approx(-2 * np.pi * 1e-13 / PERIOD)


def test_short_tail_fails():
    reference, perturbed, centres = synthetic_runs(np.cos, 0.005 * Q_MAX)
    keep = reference < centres[-1] + 6 * PERIOD
    with pytest.raises(ISFError, match="followed by"):
        isf.measure(reference[keep], perturbed[keep], centres, 0.005 * Q_MAX, Q_MAX, PERIOD)


def test_unmatched_runs_fail():
    reference = np.arange(60) * PERIOD
    with pytest.raises(ISFError, match="quarter period"):
        isf.phase_shifts(reference, reference + 0.4 * PERIOD, [20.5 * PERIOD], PERIOD)


# SETTLED SHIFTS

def test_drift_ratios():
    shifts = np.array([1.0, -2.0, 0.01, 0.5])
    moves = np.array([0.01, 0.03, -0.02, 0.01])
    rms = np.sqrt(np.mean(shifts ** 2))
    assert isf.drift_ratios(shifts, moves) == pytest.approx([0.01 / rms, 0.015, 0.02 / rms, 0.01 / rms])


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_drift_limit(sign):
    shifts = sign * np.array([1.0, 1.0, 1.0, 1.0])
    assert isf.check_settled(shifts, sign * np.array([0.0, 0.019, 0.0, 0.0])) == pytest.approx(0.019)
    assert isf.check_settled(shifts, -sign * np.array([0.0, 0.019, 0.0, 0.0])) == pytest.approx(0.019)
    for moves in ([0.0, 0.021, 0.0, 0.0], [0.0, 0.0, 0.0, -0.021]):
        with pytest.raises(ISFError, match="drifts"):
            isf.check_settled(shifts, sign * np.array(moves))


def test_drift_of_a_small_shift_counts_the_rms_shift():
    shifts = np.array([1.0, -1.0, 0.001, 1.0])
    isf.check_settled(shifts, [0.0, 0.0, 0.017, 0.0])
    with pytest.raises(ISFError, match="at packet 2"):
        isf.check_settled(shifts, [0.0, 0.0, 0.019, 0.0])


@pytest.mark.parametrize("fault", ["length", "nan", "empty", "no shift"])
def test_bad_drift_inputs_fail(fault):
    shifts, moves = np.ones(4), np.zeros(4)
    if fault == "length":
        moves = np.zeros(3)
    elif fault == "nan":
        moves[1] = np.nan
    elif fault == "empty":
        shifts, moves = np.zeros(0), np.zeros(0)
    elif fault == "no shift":
        shifts = np.zeros(4)
    with pytest.raises(ISFError):
        isf.check_settled(shifts, moves)


def test_window_offsets_of_a_late_shift():
    # a tenth of each step comes in late, halving at every crossing, and the window holds
    # crossings 7 to 10 after each packet but the last
    reference, perturbed, centres = synthetic_runs(np.cos, 0.02 * Q_MAX, lag=0.1, ratio=0.5)
    shifts, moves = isf.window_offsets(reference, perturbed, centres, PERIOD)
    phases, _ = isf.measure(reference, perturbed, centres, 0.02 * Q_MAX, Q_MAX, PERIOD)
    steps = -np.cos(phases) * 0.02 / (2 * np.pi) * PERIOD
    late = 0.1 * (0.5 ** 7 - 0.5 ** 10)
    assert moves[:-1] == pytest.approx(steps[:-1] * late, rel=0.01, abs=0)
    assert isf.drift_ratios(shifts, moves).max() == pytest.approx(late, rel=0.05)


def test_window_of_runs_far_apart_in_phase():
    # The first run crosses 0.03 periods before the second packet and the second run 0.01 after
    # it, so that crossing is left out of the first packet's window.
    cycles = np.arange(60.0)
    centres = np.array([10.5, 28.03])

    def run(offset, steps):
        crossings = cycles + offset
        for centre, step in zip(centres, steps):
            crossings = np.where(crossings > centre, crossings + step, crossings)
        return crossings

    leading, trailing = run(-0.02, [-0.01, -0.05]), run(0.04, [0.01, 0.05])
    shifts, moves = isf.window_offsets(trailing, leading, centres, 1.0, half_width=0.005)
    assert shifts == pytest.approx([-0.02, -0.1], abs=1e-12)
    assert moves == pytest.approx([0.0, 0.0], abs=1e-12)


def test_unsettled_sequence_fails():
    settled = synthetic_runs(np.cos, 0.02 * Q_MAX, lag=0.1, ratio=0.5)
    isf.measure(*settled, 0.02 * Q_MAX, Q_MAX, PERIOD)
    slow = synthetic_runs(np.cos, 0.02 * Q_MAX, lag=0.5, ratio=0.8)
    with pytest.raises(ISFError, match="drifts"):
        isf.measure(*slow, 0.02 * Q_MAX, Q_MAX, PERIOD)
