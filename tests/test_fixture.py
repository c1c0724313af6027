from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from benches import isf as bench
from tank import inject, isf, waveform
from tank.isf import ISFError

FIXTURE = Path(__file__).parent / "cases" / "lc_fixture.spice"
SLOW_FIXTURE = Path(__file__).parent / "cases" / "lc_slow_fixture.spice"
CAPACITANCE = 2.1103e-12
INDUCTANCE = 2e-9
AMPLITUDE = 0.7716                                  # describing-function amplitude of the tanh
SLOTS = [2, 10, 18, 26]
TARGETS = {"tank": ("xlc.tank", "0"), "reversed": ("0", "xlc.tank")}


@pytest.fixture(scope="module")
def oscillator(tmp_path_factory):
    # Start at the final amplitude so that 20 cycles settle the fixture.
    circuit = f"xlc out lcfixture\n.ic v(xlc.tank)={AMPLITUDE}"
    return inject.Oscillator(f".include {FIXTURE}", circuit, ("v(xlc.tank)",),
                             folder=tmp_path_factory.mktemp("isf"), workers=2)


@pytest.fixture(scope="module")
def start(oscillator):
    return inject.settle(oscillator, TARGETS, 8e-9, 600e-9)


@pytest.fixture(scope="module")
def q_max(start):
    return CAPACITANCE * start.amplitude


@pytest.fixture(scope="module")
def sequence(oscillator, start, q_max):
    return inject.sequential_isf(oscillator, start, "tank", q_max)


def test_fixture_settles(start):
    assert 1 / start.period == pytest.approx(1 / (2 * np.pi * np.sqrt(INDUCTANCE * CAPACITANCE)), rel=2e-3)
    assert start.amplitude == pytest.approx(AMPLITUDE, rel=0.01)
    assert start.first < start.time < start.anchor < start.time + 4e-12


def test_sequential_isf(sequence):
    assert sequence.gamma_rms == pytest.approx(np.sqrt(0.5), rel=0.03)
    assert abs(sequence.c0) < 0.03
    assert sequence.gamma[0] == pytest.approx(1.0, abs=0.05)     # a packet at the rising edge advances
    assert sequence.gamma[16] == pytest.approx(-1.0, abs=0.05)
    isf.check_agreement(*sequence.by_size.values())


def test_reference_without_zero_charge_sources_fails(oscillator, start, q_max):
    with pytest.raises(ISFError, match="breakpoints"):
        inject.single_packet_isf(oscillator, start, "tank", q_max, [0], name="unshared",
                                 reference_sources=False)


def test_single_packets_match_sequence(oscillator, start, q_max, sequence):
    phases, single = inject.single_packet_isf(oscillator, start, "tank", q_max, SLOTS)
    assert phases == pytest.approx(2 * np.pi * np.array(SLOTS) / 32, abs=0.02)
    sequential = sequence.gamma[SLOTS]
    assert np.sqrt(np.mean(single ** 2)) == pytest.approx(np.sqrt(np.mean(sequential ** 2)), rel=0.02)
    assert single == pytest.approx(sequential, abs=0.02)


def test_reversed_injection_flips_sign(oscillator, start, q_max):
    slots = [0, 16]
    _, normal = inject.single_packet_isf(oscillator, start, "tank", q_max, slots, name="normal")
    _, reversed_ = inject.single_packet_isf(oscillator, start, "reversed", q_max, slots, name="reversed")
    assert normal == pytest.approx([1.0, -1.0], abs=0.05)
    assert reversed_ == pytest.approx(-normal, abs=0.01)


def test_coarse_steps_between_packets(oscillator, start, q_max, sequence):
    # the isf bench's steps and tolerances between packets, at most 1 ps within its margin
    coarse = replace(oscillator, header=f"{oscillator.header}\n{bench.TOLERANCES}", max_step=bench.STEP,
                     margin=bench.MARGIN)
    coarse_start = inject.settle(coarse, TARGETS, 8e-9, 600e-9, name="coarse_settle")
    result = inject.sequential_isf(coarse, coarse_start, "tank", q_max, name="coarse")
    assert result.gamma_rms == pytest.approx(np.sqrt(0.5), rel=0.03)
    assert abs(result.c0) < 0.03
    assert result.gamma == pytest.approx(sequence.gamma, abs=0.01)
    with pytest.raises(ISFError, match="margin"):
        inject.sequential_isf(replace(coarse, margin=0.0), coarse_start, "tank", q_max, name="unfine")
    with pytest.raises(ISFError, match="largest step"):
        inject.sequential_isf(coarse, start, "tank", q_max, name="mixed")


def test_fixture_waveform(oscillator, start):
    time, voltage = oscillator.observed(start.waves)
    assert waveform.duty_cycle(time, voltage) == pytest.approx(0.5, abs=0.005)
    assert waveform.frequency(time, voltage) == pytest.approx(1 / start.period, rel=1e-6)


# SLOW NODE
# The slow fixture's capacitance follows a node that drains over about 245 cycles, which adds
# -0.25 to its ISF (c0 of -0.50) long after each packet.

@pytest.fixture(scope="module")
def slow(tmp_path_factory):
    # the slow node starts at its mean under the coil current, 1.63 mV below zero at the peak
    circuit = f"xls out lcslow\n.ic v(xls.tank)={AMPLITUDE} v(xls.slow)=-1.63m"
    oscillator = inject.Oscillator(f".include {SLOW_FIXTURE}", circuit, ("v(xls.tank)",),
                                   folder=tmp_path_factory.mktemp("slow"), workers=2)
    start = inject.settle(oscillator, {"tank": ("xls.tank", "0")}, 8e-9, 600e-9)
    return oscillator, start, CAPACITANCE * start.amplitude


def test_slow_node_c0_from_single_packets(slow):
    # read after 1200 cycles, when 0.7 % of the slow part is still to come
    oscillator, start, q_max = slow
    _, gamma = inject.single_packet_isf(oscillator, start, "tank", q_max, [0, 16], spacing=1200, name="long")
    assert gamma.sum() == pytest.approx(-0.50, abs=0.03)        # c0 plus even harmonics


def test_slow_node_fails_drift_check(slow):
    oscillator, start, q_max = slow
    with pytest.raises(ISFError, match="drifts"):
        inject.sequential_isf(oscillator, start, "tank", q_max, name="checked")


def test_slow_node_unchecked_reads_c0_low(slow):
    # Without the drift check the sequence misses half of c0. The sizes then differ by more than
    # the 5 % allowed, because the large packets' block reads the slow tails of the small one,
    # which had the other sign.
    oscillator, start, q_max = slow
    result = inject.sequential_isf(oscillator, start, "tank", q_max, drift=np.inf, tolerance=np.inf,
                                   name="unchecked")
    assert result.c0 == pytest.approx(-0.22, abs=0.05)
    assert isf.check_agreement(*result.by_size.values(), tolerance=np.inf) > 0.05
    assert result.drift > 0.05
