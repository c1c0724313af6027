from pathlib import Path

import numpy as np
import pytest

from tank import inject, isf, waveform
from tank.isf import ISFError

FIXTURE = Path(__file__).parent / "cases" / "lc_fixture.spice"
CAPACITANCE = 2.1103e-12
INDUCTANCE = 2e-9
AMPLITUDE = 0.7716                                  # describing-function amplitude of the tanh
SLOTS = [2, 10, 18, 26]


@pytest.fixture(scope="module")
def oscillator(tmp_path_factory):
    # Start at the final amplitude so that 20 cycles settle the fixture.
    circuit = f"xlc out lcfixture\n.ic v(xlc.tank)={AMPLITUDE}"
    return inject.Oscillator(f".include {FIXTURE}", circuit, ("v(xlc.tank)",),
                             folder=tmp_path_factory.mktemp("isf"), workers=2)


@pytest.fixture(scope="module")
def cycle(oscillator):
    return inject.find_cycle(oscillator, 8e-9)


@pytest.fixture(scope="module")
def q_max(cycle):
    return CAPACITANCE * cycle[2]


@pytest.fixture(scope="module")
def sequence(oscillator, cycle, q_max):
    first_crossing, period, _ = cycle
    return inject.sequential_isf(oscillator, "xlc.tank", q_max, first_crossing, period)


def test_fixture_settles(cycle):
    _, period, amplitude = cycle
    assert 1 / period == pytest.approx(1 / (2 * np.pi * np.sqrt(INDUCTANCE * CAPACITANCE)), rel=2e-3)
    assert amplitude == pytest.approx(AMPLITUDE, rel=0.01)


def test_sequential_isf(sequence):
    assert sequence.gamma_rms == pytest.approx(np.sqrt(0.5), rel=0.03)
    assert abs(sequence.c0) < 0.03
    assert sequence.gamma[0] == pytest.approx(1.0, abs=0.05)     # a packet at the rising edge advances
    assert sequence.gamma[16] == pytest.approx(-1.0, abs=0.05)
    isf.check_agreement(*sequence.by_size.values())


def test_reference_without_zero_charge_sources_fails(oscillator, cycle, q_max):
    first_crossing, period, _ = cycle
    with pytest.raises(ISFError, match="breakpoints"):
        inject.sequential_isf(oscillator, "xlc.tank", q_max, first_crossing, period,
                              name="unshared", reference_sources=False)


def test_single_packets_match_sequence(oscillator, cycle, q_max, sequence):
    first_crossing, period, _ = cycle
    phases, single = inject.single_packet_isf(oscillator, "xlc.tank", q_max, first_crossing,
                                              period, SLOTS)
    assert phases == pytest.approx(2 * np.pi * np.array(SLOTS) / 32, abs=0.02)
    sequential = sequence.gamma[SLOTS]
    assert np.sqrt(np.mean(single ** 2)) == pytest.approx(np.sqrt(np.mean(sequential ** 2)), rel=0.02)
    assert single == pytest.approx(sequential, abs=0.02)


def test_reversed_injection_flips_sign(oscillator, cycle, q_max):
    first_crossing, period, _ = cycle
    slots = [0, 16]
    _, normal = inject.single_packet_isf(oscillator, "xlc.tank", q_max, first_crossing, period,
                                         slots, name="normal")
    _, reversed_ = inject.single_packet_isf(oscillator, "0", q_max, first_crossing, period, slots,
                                            return_node="xlc.tank", name="reversed")
    assert normal == pytest.approx([1.0, -1.0], abs=0.05)
    assert reversed_ == pytest.approx(-normal, abs=0.01)


def test_fixture_waveform(oscillator, cycle):
    waves = inject.read_wrdata(oscillator.folder / "cycle" / inject.OUTPUT)
    time, voltage = oscillator.observed(waves)
    assert waveform.duty_cycle(time, voltage) == pytest.approx(0.5, abs=0.005)
    assert waveform.frequency(time, voltage) == pytest.approx(1 / cycle[1], rel=1e-6)
