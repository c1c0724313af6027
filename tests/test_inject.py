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
    assert np.trapezoid(current[first], time[first]) == pytest.approx(2e-14, rel=1e-6, abs=0)
    assert np.trapezoid(current[~first], time[~first]) == pytest.approx(-1e-14, rel=1e-6, abs=0)
    assert inject.delivered_charge(time, CENTRES, [2e-14, -1e-14]) == pytest.approx([2e-14, -1e-14], rel=1e-6, abs=0)


def test_packet_is_ten_picoseconds_wide():
    corners = inject.packet_corners(CENTRES)
    assert corners[0] == pytest.approx([0.995e-9, 0.9975e-9, 1.0025e-9, 1.005e-9], rel=1e-9, abs=0)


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
    assert waves["time"][-1] == pytest.approx(5e-9, rel=1e-9, abs=0)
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


# RUNS

SINE = "v1 a 0 sin(0 1 1e9)\nr1 a 0 1k"


def test_run_ending_before_its_stop_fails(tmp_path):
    deck = inject.build_deck("", SINE, 2e-9, 1e-12, ["v(a)"], initial="op")
    waves = inject.run_deck(deck, tmp_path, stop=2e-9)
    assert waves["v(a)"] == pytest.approx(np.sin(2 * np.pi * 1e9 * waves["time"]), abs=1e-6)
    with pytest.raises(SimulationError, match="ended"):
        inject.run_deck(deck, tmp_path, stop=4e-9)


def test_stale_output_is_not_read(tmp_path):
    deck = inject.build_deck("", SINE, 5e-9, 1e-12, ["v(a)"], initial="op")
    inject.run_deck(deck, tmp_path, stop=5e-9)
    with pytest.raises(SimulationError, match="no output"):
        inject.run_deck(deck.replace("wrdata", "echo"), tmp_path, stop=5e-9)


def test_anchor_leads_the_packets():
    text = inject.packet_source("ipacket", "a", CENTRES, 1e-14, anchor=0.5e-9)
    assert text.splitlines()[1:3] == ["+ 0 0", "+ 5.000000000000000e-10 0"]
    with pytest.raises(ValueError):
        inject.packet_source("ipacket", "a", CENTRES, 1e-14, anchor=0.999e-9)


# FINE STEPS AROUND PACKETS

def test_packet_points_with_margin():
    rows = inject.packet_points(CENTRES, margin=10e-12)
    assert rows.shape == (2, 17)
    assert np.diff(rows[0]) == pytest.approx(np.full(16, 1.25e-12), rel=1e-6, abs=0)
    assert rows[1, 0] == pytest.approx(5e-9 - 10e-12, rel=1e-12, abs=0)
    assert inject.packet_points(CENTRES).shape == (2, 4)


def test_packet_source_with_margin_carries_its_charge():
    text = inject.packet_source("ipacket", "a", CENTRES, [2e-14, -1e-14], margin=10e-12)
    points = np.array([[float(value) for value in line.split()[1:]] for line in text.splitlines()[1:-1]])
    assert points.shape == (1 + 2 * 17, 2)
    assert np.all(np.diff(points[:, 0]) > 0)
    first = (points[:, 0] > 0) & (points[:, 0] < 3e-9)
    assert np.trapezoid(points[first, 1], points[first, 0]) == pytest.approx(2e-14, rel=1e-6, abs=0)
    assert np.trapezoid(points[~first, 1], points[~first, 0]) == pytest.approx(-1e-14, rel=1e-6, abs=0)
    outside = np.abs(points[:, 0] - 1e-9) > 5.001e-12
    assert np.all(points[first & outside, 1] == 0)


def test_packet_step_check():
    coarse = np.arange(0, 6e-9, 5e-12)
    fine = np.arange(-30e-12, 30.1e-12, 0.5e-12)
    grid = np.unique(np.concatenate([coarse, *(centre + fine for centre in CENTRES)]))
    assert inject.check_packet_steps(grid, CENTRES, 1e-12, margin=25e-12) == pytest.approx(0.5e-12, rel=1e-6)
    with pytest.raises(ISFError, match="steps by up to 5.00 ps"):
        inject.check_packet_steps(grid, CENTRES, 1e-12, margin=35e-12)
    with pytest.raises(ISFError, match="steps by up to 5.00 ps"):
        inject.check_packet_steps(coarse, CENTRES, 1e-12)


def test_same_steps_check():
    reference = np.arange(0, 6e-9, 1e-12)
    resumed = reference[reference >= 2e-9]
    inject.check_same_steps(reference, resumed, 1e-12)
    with pytest.raises(ISFError, match="time points"):
        inject.check_same_steps(reference, np.delete(resumed, 100), 1e-12)
    with pytest.raises(ISFError, match="stray"):
        inject.check_same_steps(reference, resumed + np.where(resumed > 3e-9, 2e-14, 0.0), 1e-12)
