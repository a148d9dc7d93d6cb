from pathlib import Path

import pytest

from caylo import netlist

CASES = Path(__file__).parent / "cases"


def test_wire_load_on_local_nets_only():
    text = netlist.annotate((CASES / "two_stage.spice").read_text(), "two_stage")
    wires = [line.split() for line in text.splitlines() if line.startswith("Cwire_")]
    assert sorted(w[1] for w in wires) == ["mid", "tap"]
    assert all(w[2] == "0" and w[3] == "{cwire}" for w in wires)
    assert text.index("Cwire_mid") < text.index("**.ends")


def test_ports_must_follow_the_plan():
    text = (CASES / "two_stage.spice").read_text().replace("two_stage", "clk_amp")
    with pytest.raises(netlist.NetlistError, match="ports"):
        netlist.annotate(text, "clk_amp")


def test_unknown_element_fails():
    text = (CASES / "two_stage.spice").read_text().replace("R1 y tap", "B1 y tap")
    with pytest.raises(netlist.NetlistError, match="unexpected"):
        netlist.annotate(text, "two_stage")


def test_missing_top_cell_fails():
    text = (CASES / "two_stage.spice").read_text().replace("**.ends", "")
    with pytest.raises(netlist.NetlistError):
        netlist.annotate(text, "two_stage")


def test_every_leaf_netlist_has_its_ports_and_wire_load():
    built = Path(__file__).parent.parent / "build" / "circuits"
    for leaf, ports in netlist.PORTS.items():
        path = built / f"{leaf}.spice"
        assert path.exists(), f"{leaf} was not netlisted"
        text = path.read_text()
        head = [l for l in text.splitlines() if l.startswith("**.subckt")][0].split()
        assert head[2:] == ports
        assert "Cwire_" in text
