import pytest

from benches import vcorun
from tests.conftest import ROOT

CASES = ROOT / "tests" / "cases"


def use(monkeypatch, netlist):
    for name, value in {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
                        "SIGNOFF_HEADER": "header.spice", "SIGNOFF_DIR": "."}.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / netlist))


def test_flat_core_joins_the_path(monkeypatch):
    use(monkeypatch, "core_flat.spice")
    assert vcorun.net("xvco.xcore.xtail.gate") == "xvco.xcore.xtail_gate"
    assert vcorun.net("xvco.xcore.xvaractor.vgb") == "xvco.xcore.xvaractor_vgb"


def test_nets_above_the_blocks_keep_their_names(monkeypatch):
    use(monkeypatch, "core_flat.spice")
    assert vcorun.net("xvco.xcore.ntail") == "xvco.xcore.ntail"
    assert vcorun.net("xvco.pbias") == "xvco.pbias"


def test_schematic_core_keeps_the_path(monkeypatch):
    use(monkeypatch, "core_blocks.spice")
    assert vcorun.net("xvco.xcore.xtail.gate") == "xvco.xcore.xtail.gate"


def test_missing_net_fails(monkeypatch):
    use(monkeypatch, "core_flat.spice")
    with pytest.raises(vcorun.BenchError):
        vcorun.net("xvco.xcore.xtail.timer")


def test_missing_core_fails(monkeypatch):
    use(monkeypatch, "lc_fixture.spice")
    with pytest.raises(vcorun.BenchError):
        vcorun.net("xvco.xcore.xtail.gate")
