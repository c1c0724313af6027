import numpy as np
import pytest

from tank import isf, noise

GRID = 2 * np.pi * np.arange(32) / 32

# IDEAL TANK
# 2 nH and 308 ohm differential at 2.45 GHz, 0.95 V peak differential, 300 K
FREQUENCY = 2.45e9
INDUCTANCE = 2e-9
RP = 308.0
AMPLITUDE = 0.95
CAPACITANCE = 1 / ((2 * np.pi * FREQUENCY) ** 2 * INDUCTANCE)
OFFSET = 1e6


def test_tank_q_and_thermal_noise():
    inductance, capacitance, resistance = 1e-9, 1.013e-12, 314.0
    frequency = 1 / (2 * np.pi * np.sqrt(inductance * capacitance))
    assert frequency == pytest.approx(5.00e9, abs=0.005e9)
    assert noise.tank_q(resistance, inductance, frequency) == pytest.approx(10.0, abs=0.05)
    assert noise.thermal_current_density(resistance, 300.0) == pytest.approx(5.28e-23, abs=0.005e-23)
    assert noise.parallel_resistance(10.0, inductance, 5e9) == pytest.approx(314.16, abs=0.01)


def test_flicker_corner():
    assert noise.flicker_corner(0.4, 0.5, 1e6) == pytest.approx(160e3, rel=1e-9)


def test_flicker_term_meets_white_term_at_corner():
    c0, gamma_rms, device_corner, density = 0.4, 0.5, 1e6, 1e-22
    corner = noise.flicker_corner(c0, gamma_rms, device_corner)
    white = noise.phase_noise(gamma_rms, 1e-12, density, corner)
    flicker = noise.flicker_phase_noise(c0, 1e-12, density * device_corner / corner, corner)
    assert flicker == pytest.approx(white, abs=0.01)


def test_ideal_tank_matches_leeson():
    gamma = -np.sin(GRID)
    q_max = CAPACITANCE * AMPLITUDE
    density = noise.thermal_current_density(RP, 300.0)

    judged = noise.phase_noise(isf.gamma_rms(gamma), q_max, density, OFFSET)
    leeson = noise.leeson(FREQUENCY, noise.tank_q(RP, INDUCTANCE, FREQUENCY),
                          AMPLITUDE ** 2 / (2 * RP), OFFSET)
    assert judged == pytest.approx(-130.7, abs=0.3)
    assert judged == pytest.approx(leeson, abs=0.01)
    assert noise.phase_noise_eq21(isf.gamma_rms(gamma), q_max, density, OFFSET) == pytest.approx(
        judged - 10 * np.log10(2), abs=0.01)


def test_ideal_tank_as_tank_nodes():
    # A packet into tankp alone moves the differential voltage by q / (2 C_diff),
    # while q_max = C_node * V_node = (2 C_diff) * (V_diff / 2).
    charge = 1e-15
    shift = -np.sin(GRID) * charge / (2 * CAPACITANCE * AMPLITUDE)
    q_max = (2 * CAPACITANCE) * (AMPLITUDE / 2)
    tankp = shift * q_max / charge
    tankn = isf.half_period_shift(tankp)
    assert tankp.max() == pytest.approx(0.5, abs=0.01)

    density = noise.thermal_current_density(RP, 300.0)
    weighted = (tankp - tankn) ** 2 * density
    judged = noise.cyclostationary_phase_noise(weighted, q_max, OFFSET)
    assert judged == pytest.approx(-130.7, abs=0.3)
    assert judged == pytest.approx(noise.phase_noise(isf.gamma_rms(-np.sin(GRID)),
                                                     CAPACITANCE * AMPLITUDE, density, OFFSET), abs=0.01)
    assert noise.cyclostationary_phase_noise_eq21(weighted, q_max, OFFSET) == pytest.approx(
        judged - 10 * np.log10(2), abs=0.01)

    # weighting by tankp alone reads 6 dB low
    alone = noise.cyclostationary_phase_noise(tankp ** 2 * density, q_max, OFFSET)
    assert judged - alone == pytest.approx(20 * np.log10(2), abs=0.01)


def test_cyclostationary_flicker():
    gamma = 0.2 + np.cos(GRID)
    constant = noise.cyclostationary_flicker(gamma, np.full(32, 4e-20), 1e-12, 1e5)
    assert constant == pytest.approx(noise.flicker_phase_noise(0.4, 1e-12, 4e-20, 1e5), abs=1e-9)

    # noise gated to the half cycle where gamma is positive raises the dc term
    gated = np.where(np.cos(GRID) > 0, 4e-20, 0.0)
    c0 = 2 * np.mean(gamma * np.sqrt(gated / 4e-20))
    assert noise.cyclostationary_flicker(gamma, gated, 1e-12, 1e5) == pytest.approx(
        noise.flicker_phase_noise(c0, 1e-12, 4e-20, 1e5), abs=1e-9)
    assert c0 > 0.4


def test_fm_term():
    # 10 MHz/V and 1e-16 V^2/Hz at 1 MHz give 5e-15 per hertz
    assert noise.fm_phase_noise(10e6, 1e-16, 1e6) == pytest.approx(10 * np.log10(5e-15), abs=1e-9)
    assert noise.fm_phase_noise(10e6, 1e-16, 1e6) == pytest.approx(-143.0, abs=0.05)
    assert noise.fm_phase_noise(20e6, 1e-16, 2e6) == pytest.approx(-143.0, abs=0.05)


def test_total():
    assert noise.total([-130.0, -130.0]) == pytest.approx(-126.99, abs=0.01)
    assert noise.total([-110.0, -140.0]) == pytest.approx(-109.996, abs=0.001)


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        noise.phase_noise(0.7, 1e-12, -1e-22, OFFSET)
    with pytest.raises(ValueError):
        noise.phase_noise(0.7, 1e-12, 1e-22, 0.0)
    with pytest.raises(ValueError):
        noise.effective_density(np.full(32, np.nan))
    with pytest.raises(ValueError):
        noise.total([])
