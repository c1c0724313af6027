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


# CORRELATED NODE CURRENTS

def node_spectra(mixing, densities):
    """Spectra of node currents sum_s mixing[node][s] x_s from independent sources x_s."""
    keys = list(mixing)
    gains = {key: np.asarray(mixing[key], dtype=float) for key in keys}
    spectra = {key: np.full(32, np.sum(gains[key] ** 2 * densities)) for key in keys}
    for index, first in enumerate(keys):
        for second in keys[index + 1:]:
            spectra[first + second] = np.full(32, np.sum((gains[first] - gains[second]) ** 2 * densities))
    return spectra


def test_weighted_density_known_answer():
    # i_p = 2 x - y, i_t = -3 x + 0.5 y with S_x = 1e-22 and S_y = 3e-22
    densities = np.array([1e-22, 3e-22])
    spectra = node_spectra({"p": [2.0, -1.0], "t": [-3.0, 0.5]}, densities)
    weights = {"p": -0.7, "t": 0.4}
    expected = (-0.7 * 2 + 0.4 * -3) ** 2 * 1e-22 + (-0.7 * -1 + 0.4 * 0.5) ** 2 * 3e-22
    assert noise.weighted_density(weights, spectra) == pytest.approx(np.full(32, expected), rel=1e-9, abs=0)
    # the pair order does not matter
    swapped = node_spectra({"t": [-3.0, 0.5], "p": [2.0, -1.0]}, densities)
    assert noise.weighted_density({"t": 0.4, "p": -0.7}, swapped) == pytest.approx(np.full(32, expected), rel=1e-9, abs=0)


def test_opposite_correlated_sources_cancel():
    # one source entering p and t with opposite signs, equal dc terms
    spectra = node_spectra({"p": [1.0], "t": [-1.0]}, np.array([5e-22]))
    assert spectra["pt"][0] == pytest.approx(4 * 5e-22, rel=1e-12, abs=0)
    assert noise.weighted_density({"p": 0.3, "t": 0.3}, spectra) == pytest.approx(np.zeros(32), abs=1e-40)
    # same signs add in amplitude
    same = node_spectra({"p": [1.0], "t": [1.0]}, np.array([5e-22]))
    assert noise.weighted_density({"p": 0.3, "t": 0.3}, same) == pytest.approx(np.full(32, 0.36 * 5e-22), rel=1e-9, abs=0)


def test_uncorrelated_sources_add_as_powers():
    spectra = node_spectra({"p": [1.0, 0.0], "t": [0.0, 1.0]}, np.array([2e-22, 7e-22]))
    assert noise.weighted_density({"p": -0.9, "t": 0.2}, spectra) == pytest.approx(
        np.full(32, 0.81 * 2e-22 + 0.04 * 7e-22), rel=1e-9, abs=0)


def test_coil_between_tank_nodes_by_cross_spectra():
    # 4kT/Rp between tankp and tankn is i_p = x, i_n = -x, so it is weighted by Gamma_p - Gamma_n
    tankp = -0.5 * np.sin(GRID) + 0.1 * np.cos(2 * GRID)
    tankn = isf.half_period_shift(tankp)
    density = noise.thermal_current_density(RP, 300.0)
    spectra = {"p": np.full(32, density), "n": np.full(32, density), "pn": np.full(32, 4 * density)}
    assert noise.weighted_density({"p": tankp, "n": tankn}, spectra) == pytest.approx(
        (tankp - tankn) ** 2 * density, rel=1e-9, abs=1e-40)


def test_correlated_flicker():
    # a pfet of the pair enters tankp and ntail with opposite signs
    spectra = node_spectra({"p": [1.0], "t": [-1.0]}, np.array([4e-20]))
    c0 = {"p": -0.8, "t": -0.3}
    judged = noise.correlated_flicker(c0, spectra, 1e-12, 1e5)
    assert judged == pytest.approx(noise.flicker_phase_noise(-0.5, 1e-12, 4e-20, 1e5), abs=1e-9)
    powers = noise.total([noise.flicker_phase_noise(-0.8, 1e-12, 4e-20, 1e5),
                          noise.flicker_phase_noise(-0.3, 1e-12, 4e-20, 1e5)])
    assert powers - judged == pytest.approx(10 * np.log10(0.73 / 0.25), abs=1e-9)

    # one node alone is the flicker term with its c0, averaged over the phases
    varying = {"p": np.where(np.cos(GRID) > 0, 8e-20, 0.0)}
    assert noise.correlated_flicker({"p": 0.4}, varying, 1e-12, 1e5) == pytest.approx(
        noise.flicker_phase_noise(0.4, 1e-12, 4e-20, 1e5), abs=1e-9)


@pytest.mark.parametrize("fault", ["missing pair", "nan", "length", "inconsistent", "no nodes"])
def test_bad_cross_spectra_fail(fault):
    spectra = node_spectra({"p": [1.0], "t": [-1.0]}, np.array([4e-20]))
    weights = {"p": 0.5, "t": 0.2}
    if fault == "missing pair":
        del spectra["pt"]
    elif fault == "nan":
        spectra["t"][3] = np.nan
    elif fault == "length":
        spectra["pt"] = spectra["pt"][:31]
    elif fault == "inconsistent":
        spectra["pt"] = 10 * spectra["pt"]
    elif fault == "no nodes":
        weights = {}
    with pytest.raises(ValueError):
        noise.weighted_density(weights, spectra)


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


# COMMON MODE OF A SYMMETRIC PAIR

def test_common_mode_of_independent_nodes_is_half():
    assert noise.common_mode_density(3e-16, 6e-16) == pytest.approx(1.5e-16, rel=1e-12, abs=0)


def test_common_mode_of_shared_noise_is_whole():
    assert noise.common_mode_density(3e-16, 0.0) == pytest.approx(3e-16, rel=1e-12, abs=0)


def test_common_mode_of_opposite_noise_vanishes():
    assert noise.common_mode_density(3e-16, 12e-16) == pytest.approx(0.0, abs=1e-30)


def test_common_mode_refuses_a_difference_beyond_both_nodes():
    with pytest.raises(ValueError):
        noise.common_mode_density(3e-16, 13e-16)


# EXCESS OVER THE WHITE LEVEL

def test_excess_flicker_adds_only_what_the_offset_holds_beyond_the_carrier():
    white = {"p": np.full(32, 2e-22), "t": np.full(32, 1e-22), "pt": np.full(32, 3e-22)}
    slow = {key: 3 * value for key, value in white.items()}
    c0 = {"p": 0.4, "t": -0.6}
    expected = noise.flicker_phase_noise(1.0, 1e-12, 2 * (0.16 * 2e-22 + 0.36 * 1e-22), 1e5)
    assert noise.excess_flicker(c0, slow, white, 1e-12, 1e5) == pytest.approx(expected, abs=1e-9)
    assert noise.excess_flicker(c0, white, slow, 1e-12, 1e5) is None


def test_excess_flicker_keeps_the_sign_of_a_cross_term():
    white = {"p": np.full(32, 1e-22), "t": np.full(32, 1e-22), "pt": np.full(32, 2e-22)}
    shared = {"p": np.full(32, 5e-22), "t": np.full(32, 5e-22), "pt": np.full(32, 2e-22)}
    opposed = {"p": np.full(32, 5e-22), "t": np.full(32, 5e-22), "pt": np.full(32, 18e-22)}
    c0 = {"p": 0.5, "t": 0.5}
    louder = noise.excess_flicker(c0, shared, white, 1e-12, 1e5)
    assert louder == pytest.approx(noise.flicker_phase_noise(1.0, 1e-12, 4e-22, 1e5), abs=1e-9)
    assert noise.excess_flicker(c0, opposed, white, 1e-12, 1e5) is None
