import math

import numpy as np
import pytest

from model import simulate
from model.simulate import ModelError

VDD = 1.8
TEMP = 27
PARAMS = {
    "l_tank": 2.1e-9,
    "c_fixed": 1.8e-12,
    "c_step": 0.12e-12,
    "c_span": 0.3e-12,
    "v_mid": 0.8,
    "v_width": 0.1,
    "c_slope": -0.02e-12,
    "amp0": 0.9,
    "amp_code": 0.02,
    "amp_vtune": -0.05,
    "tau_start": 1e-9,
    "out_fraction": 0.6,
    "i_supply": 3.9e-3,
    "i_off": 2e-9,
}
# the middle point sits on v_mid, where the tanh of a 0.1 V width is steepest
POINTS = [{"code": 0, "vtune": 0.2}, {"code": 3, "vtune": 0.8}, {"code": 7, "vtune": 1.6}]


def expected(point):
    p = PARAMS
    capacitance = (p["c_fixed"] + p["c_step"] * point["code"]
                   + 0.5 * p["c_span"] * (1 - math.tanh((point["vtune"] - p["v_mid"]) / p["v_width"]))
                   + p["c_slope"] * point["vtune"])
    frequency = 1 / (2 * math.pi * math.sqrt(p["l_tank"] * capacitance))
    amplitude = p["amp0"] + p["amp_code"] * point["code"] + p["amp_vtune"] * point["vtune"]
    return frequency, amplitude


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    return simulate.compile_model(tmp_path_factory.mktemp("model"))


def single(osdi, point, folder, cycles, settle=2e-9):
    """Waveforms of one point over the given number of cycles after settle."""
    step, stop = simulate.timing(PARAMS, [point], VDD, cycles, settle)
    circuit = simulate.point_circuit(0, point, VDD)
    return simulate.transient(osdi, PARAMS, circuit, list(simulate.probes(0).values()), stop, step, TEMP, folder)


def test_frequency_and_amplitude_follow_the_equations(osdi, tmp_path):
    results = simulate.run_points(osdi, PARAMS, POINTS, VDD, TEMP, tmp_path, cycles=40)
    assert len(results) == len(POINTS)
    for point, result in zip(POINTS, results):
        frequency, amplitude = expected(point)
        assert result["frequency"] == pytest.approx(frequency, rel=5e-4), point
        assert result["amplitude"] == pytest.approx(amplitude, rel=5e-3), point
        assert result["out_amplitude"] == pytest.approx(PARAMS["out_fraction"] * VDD, rel=5e-3), point
        assert result["supply"] == pytest.approx(PARAMS["i_off"] + PARAMS["i_supply"], rel=1e-6), point


def test_phase_wraps_without_drift(osdi, tmp_path):
    point = POINTS[2]
    frequency, _ = expected(point)
    waves = single(osdi, point, tmp_path, cycles=1000)
    edges = simulate.rising_crossings(waves["time"], waves[simulate.probes(0)["tank"]], 2e-9)
    assert edges.size >= 1001

    # the last crossing after 1000 cycles lies within a millionth of a period of k/f + t0
    count = np.arange(edges.size)
    drift = (edges - (edges[0] + count / frequency)) * frequency
    assert np.max(np.abs(drift)) < 1e-6

    first = (edges[10] - edges[0]) / 10
    last = (edges[-1] - edges[-11]) / 10
    assert last == pytest.approx(first, rel=1e-9)
    assert first == pytest.approx(1 / frequency, rel=1e-9)


def test_disabled_vco_is_quiet(osdi, tmp_path):
    waves = single(osdi, {**POINTS[1], "en": False}, tmp_path, cycles=20)
    names = simulate.probes(0)
    assert np.max(np.abs(waves[names["tank"]])) < 1e-9
    assert np.max(np.abs(waves[names["outp"]])) < 1e-9
    assert -waves[names["current"]] == pytest.approx(PARAMS["i_off"], rel=1e-6)
    with pytest.raises(ModelError, match="does not oscillate"):
        simulate.measure(waves, 0, VDD, 2e-9, 20)


def test_garbled_parameter_name_fails(osdi, tmp_path):
    with pytest.raises(ModelError, match="l_tnak"):
        simulate.run_points(osdi, {**PARAMS, "l_tnak": 2e-9}, POINTS[:1], VDD, TEMP, tmp_path)


def test_parameter_out_of_range_fails(osdi, tmp_path):
    with pytest.raises(ModelError, match="out of bounds"):
        simulate.run_points(osdi, {**PARAMS, "r_out": -100}, POINTS[:1], VDD, TEMP, tmp_path)


def test_missing_compiler_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(simulate.shutil, "which", lambda name: None)
    with pytest.raises(ModelError, match="openvaf"):
        simulate.compile_model(tmp_path)
