import numpy as np

BOLTZMANN = 1.380649e-23


def _db(value):
    value = np.asarray(value, dtype=float)
    if np.any(~np.isfinite(value)) or np.any(value <= 0):
        raise ValueError(f"noise power {value} must be finite and positive")
    return 10 * np.log10(value)


def _omega(offset):
    if not offset > 0:
        raise ValueError(f"offset frequency {offset} must be positive")
    return 2 * np.pi * offset


# TANK

def tank_q(parallel_resistance, inductance, frequency):
    return parallel_resistance / (2 * np.pi * frequency * inductance)


def parallel_resistance(q, inductance, frequency):
    return q * 2 * np.pi * frequency * inductance


def thermal_current_density(resistance, temperature=300.0):
    """One-sided 4kT/R in A^2/Hz."""
    return 4 * BOLTZMANN * temperature / resistance


def leeson(frequency, q, signal_power, offset, temperature=300.0, noise_factor=1.0):
    """Leeson's 1/f^2 skirt in dBc/Hz, 2FkT/P (f0 / (2 Q fm))^2."""
    ratio = frequency / (2 * q * offset)
    return float(_db(2 * noise_factor * BOLTZMANN * temperature / signal_power * ratio ** 2))


# ISF PHASE NOISE
# Densities are one-sided, as ngspice's .noise gives them. The judged 1/f^2
# figure therefore divides by 2 dw^2. The 4 dw^2 of Hajimiri and Lee (Eq. 21)
# assumes two-sided densities and reads 3 dB low here, so it is only printed.

def phase_noise(gamma_rms, q_max, current_density, offset):
    """Judged 1/f^2 phase noise in dBc/Hz."""
    return float(_db(gamma_rms ** 2 / q_max ** 2 * current_density / (2 * _omega(offset) ** 2)))


def phase_noise_eq21(gamma_rms, q_max, current_density, offset):
    """The specification's 4 dw^2 expression, 3 dB below phase_noise."""
    return float(_db(gamma_rms ** 2 / q_max ** 2 * current_density / (4 * _omega(offset) ** 2)))


def flicker_phase_noise(c0, q_max, flicker_density, offset):
    """1/f^3 term in dBc/Hz, with flicker_density the device density at the offset."""
    return float(_db(c0 ** 2 / q_max ** 2 * flicker_density / (8 * _omega(offset) ** 2)))


def flicker_corner(c0, gamma_rms, device_corner):
    """1/f^3 corner of the phase noise from the device's 1/f corner."""
    return c0 ** 2 / (4 * gamma_rms ** 2) * device_corner


# CYCLOSTATIONARY SOURCES

def effective_density(weighted_densities):
    """Gamma_eff_rms^2 * S_i as the mean over uniform phases.

    weighted_densities holds, for each phase, the one-sided density of the
    sum over nodes of Gamma_node(phase) times the noise current into that
    node, so a source between nodes a and b is weighted by Gamma_a - Gamma_b.
    """
    weighted = np.asarray(weighted_densities, dtype=float)
    if weighted.ndim != 1 or weighted.size < 4:
        raise ValueError("weighted densities are needed at four or more phases")
    if np.any(~np.isfinite(weighted)) or np.any(weighted < 0):
        raise ValueError("weighted densities must be finite and not negative")
    return float(weighted.mean())


def cyclostationary_phase_noise(weighted_densities, q_max, offset):
    """Judged 1/f^2 phase noise of ISF-weighted densities, in dBc/Hz."""
    return phase_noise(1.0, q_max, effective_density(weighted_densities), offset)


def cyclostationary_phase_noise_eq21(weighted_densities, q_max, offset):
    return phase_noise_eq21(1.0, q_max, effective_density(weighted_densities), offset)


# CORRELATED NODE CURRENTS
# A node current is described by its own density ("p") and two node currents by the density of
# their difference ("pt" for p minus t), which is what .noise between two sensing nodes gives.
# Their cross-spectrum is then (S_p + S_t - S_pt) / 2.

def _quadratic_form(weights, spectra):
    keys = list(weights)
    pairs = [first + second for index, first in enumerate(keys) for second in keys[index + 1:]]
    missing = [key for key in keys + pairs if key not in spectra]
    if not keys or missing:
        raise ValueError(f"spectra lack {missing or 'every node'}")
    densities = {key: np.asarray(spectra[key], dtype=float) for key in keys + pairs}
    shape = densities[keys[0]].shape
    if len(shape) != 1 or any(value.shape != shape for value in densities.values()):
        raise ValueError("every density must be given at the same phases")
    if any(np.any(~np.isfinite(value)) for value in densities.values()):
        raise ValueError("densities must be finite")
    gains = {key: np.broadcast_to(np.asarray(weights[key], dtype=float), shape) for key in keys}
    if any(np.any(~np.isfinite(gain)) for gain in gains.values()):
        raise ValueError("weights must be finite")

    total = sum(gains[key] ** 2 * densities[key] for key in keys)
    for index, first in enumerate(keys):
        for second in keys[index + 1:]:
            cross = 0.5 * (densities[first] + densities[second] - densities[first + second])
            total = total + 2 * gains[first] * gains[second] * cross
    scale = sum(np.abs(gains[key] ** 2 * densities[key]) for key in keys)
    return total, scale


def weighted_density(weights, spectra):
    """One-sided density of sum_i w_i i_i, that is sum_ij w_i w_j S_ij, at each phase.

    weights maps node keys to a weight, one for all phases or one per phase.
    spectra maps each node key to the density of its current and each pair of
    keys, in the order of weights, to the density of their difference, one
    value per phase.
    """
    total, scale = _quadratic_form(weights, spectra)
    if np.any(total < -1e-3 * np.max(scale)):
        raise ValueError("the weighted density is negative, so the cross-spectra are inconsistent")
    return np.maximum(total, 0.0)


def weighted_parts(weights, groups):
    """Mean over the phases of sum_ij w_i w_j S_ij for each group of sources.

    groups maps a group name to spectra as weighted_density takes them, each
    holding only that group's part of every density. The form is linear in the
    densities, so the parts add up to the whole. A part is not clipped at
    zero, because the slow excess of a group of white sources can read
    slightly negative.
    """
    return {name: float(np.mean(_quadratic_form(weights, spectra)[0])) for name, spectra in groups.items()}


def correlated_flicker(dc_terms, spectra, q_max, offset):
    """1/f^3 term in dBc/Hz of slow node currents that may be correlated.

    dc_terms maps each node key to the c0 of that node's ISF, and spectra
    holds the densities of the slow currents at the offset at each phase, as
    weighted_density takes them. The slow density sum_ij c0_i c0_j S_ij is
    averaged over the phases and enters as the device density of
    flicker_phase_noise.
    """
    density = effective_density(weighted_density(dc_terms, spectra))
    return flicker_phase_noise(1.0, q_max, density, offset)


def excess_flicker(dc_terms, slow, white, q_max, offset):
    """1/f^3 term in dBc/Hz of the slow node currents beyond their white level, or None.

    The white term already weights the carrier densities by the whole ISF, its
    dc term included, so only what the offset holds beyond them is added. Both
    sets of spectra are weighted by the dc terms with their cross-spectra, and
    the difference is taken after the phase average, because the difference of
    two spectral matrices need not be one. None means that the offset holds no
    more than the carrier.
    """
    excess = (effective_density(weighted_density(dc_terms, slow))
              - effective_density(weighted_density(dc_terms, white)))
    if excess <= 0:
        return None
    return flicker_phase_noise(1.0, q_max, excess, offset)


# FREQUENCY MODULATION

def common_mode_density(single, difference):
    """Density of (a + b) / 2 for two symmetric nodes, from the density of a and of a - b."""
    density = single - difference / 4
    if not np.isfinite(density) or density < -1e-6 * single:
        raise ValueError(f"densities {single} and {difference} of a symmetric pair are inconsistent")
    return max(float(density), 0.0)


def fm_phase_noise(sensitivity, voltage_density, offset):
    """Phase noise in dBc/Hz of a slow voltage noise at a node, K^2 S_v / (2 fm^2).

    sensitivity is the measured frequency sensitivity in Hz/V and
    voltage_density the one-sided density in V^2/Hz at the offset.
    """
    if not offset > 0:
        raise ValueError(f"offset frequency {offset} must be positive")
    return float(_db(sensitivity ** 2 * voltage_density / (2 * offset ** 2)))


def total(contributions):
    """Power sum of uncorrelated contributions given in dBc/Hz."""
    values = np.asarray(list(contributions), dtype=float)
    if values.size == 0 or np.any(~np.isfinite(values)):
        raise ValueError("contributions must be finite and not empty")
    return float(10 * np.log10(np.sum(10 ** (values / 10))))
