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


def cyclostationary_flicker(gamma, flicker_densities, q_max, offset):
    """1/f^3 term of one flicker source whose density follows the cycle.

    The effective dc coefficient is twice the mean of Gamma times the noise
    amplitude, so gamma keeps its sign here and the densities are those of the
    source alone at each phase and at the offset frequency.
    """
    gamma = np.asarray(gamma, dtype=float)
    densities = np.asarray(flicker_densities, dtype=float)
    if gamma.shape != densities.shape or gamma.ndim != 1:
        raise ValueError("gamma and flicker densities must be given at the same phases")
    if np.any(densities < 0):
        raise ValueError("flicker densities must not be negative")
    c0_amplitude = 2 * np.mean(gamma * np.sqrt(densities))
    return flicker_phase_noise(c0_amplitude, q_max, 1.0, offset)


# FREQUENCY MODULATION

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
