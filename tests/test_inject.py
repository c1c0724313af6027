import numpy as np
import pytest

from tank import inject
from tank.inject import SimulationError
from tank.isf import ISFError

CENTRES = [1e-9, 5e-9]


def test_packet_carries_its_charge():
    time = np.arange(0, 6e-9, 1e-14)
    current = inject.packet_waveform(time, CENTRES, [2e-14, -1e-14])
    first = time < 3e-9
    assert np.trapezoid(current[first], time[first]) == pytest.approx(2e-14, rel=1e-6)
    assert np.trapezoid(current[~first], time[~first]) == pytest.approx(-1e-14, rel=1e-6)
    assert inject.delivered_charge(time, CENTRES, [2e-14, -1e-14]) == pytest.approx([2e-14, -1e-14], rel=1e-6)


def test_packet_is_ten_picoseconds_wide():
    corners = inject.packet_corners(CENTRES)
    assert corners[0] == pytest.approx([0.995e-9, 0.9975e-9, 1.0025e-9, 1.005e-9])


def test_packet_source_direction_and_zero_charge():
    injected = inject.packet_source("ipacket", "xvco.tankp", CENTRES, 1e-14)
    reference = inject.packet_source("ipacket", "xvco.tankp", CENTRES, 0.0)
    assert injected.splitlines()[0] == "ipacket 0 xvco.tankp pwl("
    times = lambda text: [line.split()[1] for line in text.splitlines()[1:-1]]
    assert times(injected) == times(reference)
    assert "1.333333333e-03" in injected
    assert inject.packet_source("i", "a", CENTRES, 1e-14, return_node="b").startswith("i b a pwl(")


def test_overlapping_packets_fail():
    with pytest.raises(ValueError):
        inject.packet_source("i", "a", [1e-9, 1.005e-9], 1e-14)


def test_deck_contents():
    deck = inject.build_deck(".param vdd=1.8", "r1 a 0 1k", 1e-9, 1e-12, ["v(a)"])
    lines = deck.splitlines()
    assert lines[0].startswith("*")
    assert "set num_threads=1" in lines
    assert ".tran 1.000000e-12 1.000000000e-09 0 1.000000e-12 uic" in lines
    assert "wrdata waves.txt v(a)" in lines


def test_run_reads_waveforms(tmp_path):
    circuit = "v1 a 0 sin(0 1 1e9)\nr1 a 0 1k"
    waves = inject.run_deck(inject.build_deck("", circuit, 5e-9, 1e-12, ["v(a)"], initial="op"),
                            tmp_path, stop=5e-9)
    assert waves["time"][-1] == pytest.approx(5e-9)
    assert np.max(waves["v(a)"]) == pytest.approx(1.0, abs=1e-4)


@pytest.mark.parametrize("fault", ["bad element", "missing vector", "failed measure", "no output"])
def test_failed_runs_raise(tmp_path, fault):
    circuit = "v1 a 0 sin(0 1 1e9)\nr1 a 0 1k"
    save = ["v(a)"]
    if fault == "bad element":
        circuit += "\nr2 a b"
    elif fault == "missing vector":
        save = ["v(zz)"]
    elif fault == "failed measure":
        circuit += "\n.meas tran tcross when v(a)=2 rise=1"
    deck = inject.build_deck("", circuit, 5e-9, 1e-12, save, initial="op")
    if fault == "no output":
        deck = deck.replace("wrdata", "echo")
    with pytest.raises(SimulationError):
        inject.run_deck(deck, tmp_path, stop=5e-9)


def test_garbled_output_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(a)\n 1e-12 0.1\n 2e-12 oops\n")
    with pytest.raises(SimulationError):
        inject.read_wrdata(path)
    path.write_text("")
    with pytest.raises(SimulationError):
        inject.read_wrdata(path)


def test_short_run_fails(tmp_path):
    deck = inject.build_deck("", "v1 a 0 1\nr1 a 0 1k", 5e-9, 1e-12, ["v(a)"], initial="op")
    with pytest.raises(SimulationError, match="ended"):
        inject.run_deck(deck, tmp_path, stop=6e-9)


def test_breakpoint_check():
    grid = np.arange(0, 6e-9, 1e-12) + 3.3e-13
    shared = np.sort(np.concatenate([grid, inject.packet_corners(CENTRES).ravel()]))
    inject.check_breakpoints(shared, shared, CENTRES, 1e-12)
    with pytest.raises(ISFError, match="breakpoints"):
        inject.check_breakpoints(grid, shared, CENTRES, 1e-12)
