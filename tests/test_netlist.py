import pytest

from layout import netlist
from tests.conftest import ROOT

CASE = (ROOT / "tests" / "cases" / "netlist_fingers.spice").read_text()


def devices(text):
    return [netlist.instance(line) for line in text.splitlines() if line.startswith("X")]


def test_parallel_fingers_merge_with_their_totals():
    text, before, after = netlist.merge(CASE)
    assert (before, after) == (4, 2)
    nets, model, parameters = devices(text)[0]
    assert nets == ["a", "g", "b", "vdd"]
    assert parameters["m"] == "3" and parameters["mult"] == "3"
    # drain a: 2 + 3 (swapped finger's source) + 0, over three fingers
    assert float(parameters["ad"]) == pytest.approx(5 / 3, rel=1e-5)
    assert float(parameters["as"]) == pytest.approx(1 / 3, rel=1e-5)
    assert float(parameters["pd"]) == pytest.approx(22 / 3, rel=1e-5)
    assert float(parameters["ps"]) == pytest.approx(5 / 3, rel=1e-5)


def test_mim_overlap_leaves_the_wiring():
    assert netlist.mim_overlap(35, 35) == pytest.approx(106.86e-15, rel=1e-3, abs=0)
    text, _, _ = netlist.merge(CASE)
    wiring = {tuple(line.split()[1:3]): netlist.value(line.split()[3]) for line in text.splitlines() if line.startswith("C")}
    assert wiring[("a", "b")] == pytest.approx(120e-15 - 106.86e-15, rel=1e-2, abs=0)
    assert wiring[("a", "vdd")] == pytest.approx(2.5e-15, rel=1e-9, abs=0)


def test_mim_without_plate_wiring_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.merge(CASE.replace("C0 a b 120f\n", ""))


def test_plate_wiring_below_the_overlap_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.merge(CASE.replace("C0 a b 120f", "C0 a b 50f"))


def test_garbled_number_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.merge(CASE.replace("ad=2 ", "ad=two "))
