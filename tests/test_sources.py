import numpy as np
import pytest

from benches import isf as bench
from benches.vcorun import BenchError
from tank import noise
from tests.conftest import ROOT

CASES = ROOT / "tests" / "cases"


def groups_of(case):
    return bench.core_groups(bench.core_devices((CASES / case).read_text()))


# CORE INSTANCES

def test_flat_core_sorted_by_nets():
    groups = groups_of("core_sources.spice")
    assert groups == {
        "x0": "tail", "x1": "nfet_pair", "x2": "pfet_pair", "x3": "tail",
        "x4": "tail_filter", "x5": "tail_filter", "x6": "tail_filter", "x7": "tail_filter",
        "x8": "tail", "x9": "varactor", "x10": "varactor_bias", "x11": "bank", "x12": "rest",
    }


def test_schematic_blocks_opened_one_level():
    groups = groups_of("core_tail_block.spice")
    assert groups["xxcp.xmn1"] == "nfet_pair"
    assert groups["xxcp.xmp1"] == "pfet_pair"
    assert groups["xtail.xmt"] == "tail"
    assert groups["xtail.xrf1"] == groups["xtail.xrf2"] == groups["xtail.xcf"] == "tail_filter"
    assert groups["xtail.xmsc"] == "tail"


def test_core_without_filter_fails():
    text = (CASES / "core_sources.spice").read_text().replace("X5 net_7_3 xtail_gate", "X5 net_7_3 net_9_9")
    with pytest.raises(BenchError, match="filter"):
        bench.core_groups(bench.core_devices(text))


def test_netlist_without_core_fails():
    with pytest.raises(BenchError, match="core"):
        bench.core_devices((CASES / "lc_fixture.spice").read_text())


# NOISE SOURCES

def plot(extra=0.0):
    vectors = {
        "frequency": np.array([1e6, 2.45e9]),
        "onoise.m.xvco.xcore.x1.msky130_fd_pr__nfet_01v8_lvt": np.array([3.0, 1.0]),
        "onoise.m.xvco.xcore.x1.msky130_fd_pr__nfet_01v8_lvt.id": np.array([2.0, 1.0]),
        "onoise_r.xvco.xcore.x4.x0.rbody": np.array([1.0, 2.0]),
        "onoise_r.xvco.xcore.x4.x0.rbody_thermal": np.array([1.0, 2.0]),
        "onoise_r.xvco.xbias.xrc.rbody": np.array([2.0, 0.0]),
        "onoise_rtun": np.array([0.0, 2.0]),
    }
    vectors["onoise_spectrum"] = np.sqrt(np.array([14.0, 9.0]) + extra)
    return vectors


def test_sources_summed_by_group():
    parts = bench.grouped_densities(plot(), groups_of("core_sources.spice"), "plot")
    assert parts["nfet_pair"] == pytest.approx([9.0, 1.0])
    assert parts["tail_filter"] == pytest.approx([1.0, 4.0])
    assert parts["bias"] == pytest.approx([4.0, 0.0])
    assert parts["rest"] == pytest.approx([0.0, 4.0])
    assert parts["pfet_pair"] == pytest.approx([0.0, 0.0])


def test_sources_that_miss_the_output_fail():
    with pytest.raises(BenchError, match="add up"):
        bench.grouped_densities(plot(extra=1.0), groups_of("core_sources.spice"), "plot")


def test_unknown_core_instance_fails():
    vectors = plot()
    vectors["onoise.m.xvco.xcore.x99.msky130_fd_pr__nfet_01v8"] = np.array([0.0, 0.0])
    with pytest.raises(BenchError, match="x99"):
        bench.grouped_densities(vectors, groups_of("core_sources.spice"), "plot")


# WEIGHTED PARTS

def test_weighted_parts_add_up_to_the_whole():
    # a source into p alone and one between p and t, whose difference densities follow from their gains
    phases = 2 * np.pi * np.arange(8) / 8
    weights = {"p": 0.5 * np.cos(phases), "t": 0.3 - 0.2 * np.sin(phases)}
    first = {"p": np.full(8, 2.0), "t": np.zeros(8), "pt": np.full(8, 2.0)}
    second = {"p": np.full(8, 1.0), "t": np.full(8, 1.0), "pt": np.full(8, 4.0)}
    whole = {key: first[key] + second[key] for key in first}
    parts = noise.weighted_parts(weights, {"first": first, "second": second})
    assert parts["first"] == pytest.approx(np.mean(2.0 * weights["p"] ** 2))
    assert parts["second"] == pytest.approx(np.mean((weights["p"] - weights["t"]) ** 2))
    assert sum(parts.values()) == pytest.approx(noise.effective_density(noise.weighted_density(weights, whole)))
