import numpy as np

SAMPLES = 32


class ISFError(ValueError):
    pass


# CROSSING OFFSETS

def _nearest(reference, perturbed):
    index = np.clip(np.searchsorted(reference, perturbed), 1, reference.size - 1)
    left, right = reference[index - 1], reference[index]
    return np.where(perturbed - left < right - perturbed, left, right)


def _matched_delay(reference, perturbed, period):
    """Delay of each perturbed crossing against its nearest reference crossing."""
    delay = perturbed - _nearest(reference, perturbed)
    if np.any(np.abs(delay) > period / 4):
        raise ISFError("a perturbed crossing is more than a quarter period from the reference, "
                       "so the runs cannot be matched")
    return delay


def _packet_phase(crossings, start, centre, period):
    earlier = crossings[crossings < start]
    if earlier.size == 0:
        raise ISFError(f"no crossing before the packet at {centre:.6e} s to set its phase")
    return (2 * np.pi * (centre - earlier[-1]) / period) % (2 * np.pi)


def window_offsets(reference, perturbed, centres, period, half_width=5e-12, window=4, settle=5):
    """Change of the offset against the reference at each packet, and its move across the window.

    The offset is the delay of the perturbed crossings against the reference
    ones, averaged over the last `window` crossings before the next packet (or
    before the end of the run). The window must start at least `settle`
    crossings after the packet, so the amplitude disturbance has died out.
    Both results are in seconds, one per packet.
    """
    reference = np.asarray(reference, dtype=float)
    perturbed = np.asarray(perturbed, dtype=float)
    centres = np.asarray(centres, dtype=float)
    if centres.size == 0:
        raise ISFError("no packets given")
    if np.any(np.diff(centres) <= 0):
        raise ISFError("packet times must increase")
    if reference.size < 2 or perturbed.size < 2:
        raise ISFError("too few crossings")

    # A packet near a zero crossing can add a crossing pair, so only the
    # windows far from the packets are matched against the reference. A
    # crossing counts only where both runs cross on the same side of each
    # packet, because runs far apart in phase can cross either side of it.
    delay = lambda indices: _matched_delay(reference, perturbed[indices], period)
    starts = centres - half_width
    ends = np.append(starts[1:], reference[-1] + period / 4)
    matched = _nearest(reference, perturbed)
    earliest, latest = np.minimum(perturbed, matched), np.maximum(perturbed, matched)

    first = np.nonzero(latest < starts[0])[0][-window:]
    if first.size < window:
        raise ISFError(f"fewer than {window} crossings before the first packet")
    previous = delay(first).mean()

    shifts, moves = [], []
    for centre, end in zip(centres, ends):
        later = np.nonzero((earliest > centre + half_width) & (latest < end))[0]
        if later.size < settle + window:
            raise ISFError(f"packet at {centre:.6e} s is followed by {later.size} crossings, "
                           f"{settle + window} are needed")
        delays = delay(later[-window:])
        shifts.append(delays.mean() - previous)
        moves.append(delays[-1] - delays[0])
        previous = delays.mean()
    return np.array(shifts), np.array(moves)


def drift_ratios(shifts, moves):
    """Move of the offset across each reading window as a fraction of the shift.

    A packet near a zero of the ISF has almost no shift of its own while the
    tails of the packets before it still move the offset, so a shift smaller
    than the rms shift of the sequence is counted as the rms shift.
    """
    shifts = np.asarray(shifts, dtype=float)
    moves = np.asarray(moves, dtype=float)
    if shifts.shape != moves.shape or shifts.ndim != 1 or shifts.size == 0:
        raise ISFError("one drift is needed for each shift")
    if not np.all(np.isfinite(shifts)) or not np.all(np.isfinite(moves)):
        raise ISFError("shifts and drifts must be finite")
    scale = np.maximum(np.abs(shifts), np.sqrt(np.mean(shifts ** 2)))
    if not np.all(scale > 0):
        raise ISFError("the packets shifted nothing")
    return np.abs(moves) / scale


def check_settled(shifts, moves, drift=0.02):
    """Raise unless every reading window moved by at most drift of the shift."""
    ratio = drift_ratios(shifts, moves)
    worst = int(np.argmax(ratio))
    if not ratio[worst] <= drift:
        raise ISFError(f"the delay still drifts across the reading window at "
                       f"{int(np.sum(ratio > drift))} of {ratio.size} packets, by up to "
                       f"{ratio[worst]:.1%} of the shift at packet {worst}, more than {drift:.0%}")
    return float(ratio[worst])


def phase_shifts(reference, perturbed, centres, period, half_width=5e-12, window=4, settle=5,
                 drift=0.02, block=None):
    """Phase shift in radians caused by each packet of a sequence.

    Each packet is credited with the change of the offset at its window (see
    window_offsets), and only once that offset has stopped moving (see
    check_settled). A sequence made of blocks of packets of different sizes
    is checked block by block, so that the small packets' drift is held to
    their own shifts.
    """
    shifts, moves = window_offsets(reference, perturbed, centres, period, half_width, window, settle)
    size = shifts.size if block is None else int(block)
    if size < 1 or shifts.size % size:
        raise ISFError(f"{shifts.size} packets do not split into blocks of {size}")
    for first in range(0, shifts.size, size):
        check_settled(shifts[first:first + size], moves[first:first + size], drift)
    return -2 * np.pi * shifts / period


def measure(reference, perturbed, centres, charges, q_max, period, phase_crossings=None,
            half_width=5e-12, window=4, settle=5, drift=0.02, block=None):
    """Phases and ISF values of a packet sequence.

    reference and perturbed are the crossing times of the observed signal in
    the zero-charge and the injected run. phase_crossings (default
    perturbed) are the rising crossings that set the phase origin.

    A packet of charge q into a node at phase x shifts the oscillator phase by
    Gamma(x) * q / q_max. Phase is 2*pi times the position of the packet centre
    in its cycle, counted from the rising crossing of the observed signal, and a
    positive shift is an advance (earlier crossings).

    q_max is the charge that swings the injection node over its own peak,
    C_node * V_node_peak. For a balanced differential tank this equals
    C_diff * V_diff_peak (C_node = 2 C_diff, V_node = V_diff / 2), so every node
    of the oscillator is normalised by the same q_max. The ISF of one tank node
    then peaks near 0.5, and a source between two nodes a and b is weighted by
    Gamma_a - Gamma_b. The phase noise depends on Gamma / q_max only, so any
    q_max gives the same figure as long as one value is used throughout.
    """
    centres = np.asarray(centres, dtype=float)
    charges = np.broadcast_to(np.asarray(charges, dtype=float), centres.shape)
    if np.any(charges == 0):
        raise ISFError("a packet has zero charge")
    if phase_crossings is None:
        phase_crossings = perturbed
    phase_crossings = np.asarray(phase_crossings, dtype=float)

    shifts = phase_shifts(reference, perturbed, centres, period, half_width, window, settle, drift,
                          block)
    return packet_phases(phase_crossings, centres, period, half_width), shifts * q_max / charges


def packet_phases(crossings, centres, period, half_width=5e-12):
    """Phase of each packet centre in its cycle, from the rising crossings before it."""
    crossings = np.asarray(crossings, dtype=float)
    return np.array([_packet_phase(crossings, centre - half_width, centre, period)
                     for centre in np.asarray(centres, dtype=float)])


# UNIFORM SAMPLES

def uniform(phases, gamma, count=SAMPLES):
    """ISF resampled at count uniform phases 2*pi*j/count.

    Packets land slightly off their nominal phases because earlier packets
    have moved the oscillator. The samples are therefore fitted by a Fourier
    series of count/4 harmonics in the least-squares sense. A fit of nearly
    count/2 harmonics interpolates, and rings wherever a drift of a slot or
    more bunches the phases.
    """
    return uniform_pairs(phases, phases, 1.0, gamma, count)


def uniform_pairs(leading, trailing, share, gamma, count=SAMPLES):
    """ISF at count uniform phases from readings that each sample it at two phases.

    A reading between two runs that carry opposite packets is share times
    Gamma at the leading run's phase plus (1 - share) times Gamma at the
    trailing run's, because the packets have moved the runs apart. The fit
    is that of uniform, with each reading's basis taken at both phases.
    """
    leading = np.asarray(leading, dtype=float)
    trailing = np.asarray(trailing, dtype=float)
    gamma = np.asarray(gamma, dtype=float)
    if leading.size != count or trailing.size != count or gamma.size != count:
        raise ISFError(f"{count} samples are needed, got {gamma.size}")
    share = np.broadcast_to(np.asarray(share, dtype=float), gamma.shape)[:, None]
    harmonics = np.arange(1, count // 4 + 1)

    def basis(x):
        x = np.asarray(x)[:, None]
        return np.hstack([np.ones((x.shape[0], 1)), np.cos(harmonics * x), np.sin(harmonics * x)])

    design = share * basis(leading) + (1 - share) * basis(trailing)
    coefficients, *_ = np.linalg.lstsq(design, gamma, rcond=None)
    grid = 2 * np.pi * np.arange(count) / count
    return basis(grid) @ coefficients


def combine_signs(positive, negative):
    """Average of the ISFs from +q and -q packets, which cancels even-order terms."""
    return 0.5 * (np.asarray(positive, dtype=float) + np.asarray(negative, dtype=float))


def check_agreement(first, second, tolerance=0.05, what="packet sizes"):
    """Raise unless two uniform ISFs differ by at most tolerance in rms terms."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.shape != second.shape:
        raise ISFError(f"ISFs of {what} have different lengths")
    scale = gamma_rms(0.5 * (first + second))
    difference = np.sqrt(np.mean((first - second) ** 2))
    if not np.isfinite(difference) or not difference <= tolerance * scale:
        raise ISFError(f"ISFs of {what} differ by {difference / scale:.1%} rms, "
                       f"more than {tolerance:.0%}")
    return difference / scale


# PARSEVAL

def _samples(gamma):
    gamma = np.asarray(gamma, dtype=float)
    if gamma.ndim != 1 or gamma.size < 4:
        raise ISFError("an ISF needs at least four uniform samples")
    if not np.all(np.isfinite(gamma)):
        raise ISFError("ISF contains non-finite values")
    return gamma


def fourier(gamma):
    """c0 and (c_n, theta_n) of Gamma(x) = c0/2 + sum c_n cos(n x + theta_n)."""
    gamma = _samples(gamma)
    spectrum = np.fft.rfft(gamma) / gamma.size
    c0 = 2 * spectrum[0].real
    amplitude = 2 * np.abs(spectrum[1:])
    if gamma.size % 2 == 0:
        amplitude[-1] /= 2                          # Nyquist term is not doubled
    return c0, amplitude, np.angle(spectrum[1:])


def gamma_rms(gamma):
    """Gamma_rms from c0^2/4 + sum c_n^2/2, which equals the mean of Gamma^2."""
    c0, amplitude, _ = fourier(gamma)
    power = c0 ** 2 / 4 + np.sum(amplitude ** 2) / 2
    if np.asarray(gamma).size % 2 == 0:
        power += amplitude[-1] ** 2 / 2             # sampled cos(pi j) squared is 1
    return float(np.sqrt(power))


def dc_coefficient(gamma):
    return float(fourier(gamma)[0])


def half_period_shift(gamma):
    """ISF of the opposite tank node, Gamma_tankn(x) = Gamma_tankp(x - pi)."""
    gamma = _samples(gamma)
    if gamma.size % 2:
        raise ISFError("a half-period shift needs an even number of samples")
    return np.roll(gamma, gamma.size // 2)
