# ==============================================================================
# test_netlist.py  Subcircuit walking, placements and wire loads
# ==============================================================================

from pathlib import Path

import pytest

from ledra.netlist import NetlistError, find_cell, joined_lines, locate, subcircuits, wire_loads

ROOT = Path(__file__).parent.parent

OSC = ".subckt ledra_osc ich1 ich2 vref active active_b vbcmp fout vdd vss\n.ends ledra_osc\n"

ONE_LEVEL = (".subckt ledra vdd vss\nxcore vdd vss ledra_core\n.ends ledra\n"
             ".subckt ledra_core vdd vss\nxosc ia ib vref active active_b vbcmp fout vdd vss ledra_osc\n"
             "cw_ich1 ia vss 40f\n.ends ledra_core\n")

TWO_LEVELS = (".subckt ledra vdd vss\nxcore vdd vss ledra_core\n.ends ledra\n"
              ".subckt ledra_core vdd vss\nxanalog vdd vss\n+ ledra_analog\n.ends ledra_core\n"
              ".subckt ledra_analog vdd vss\nxosc ia ib vref active active_b vbcmp fout vdd vss ledra_osc\n"
              "cw_ich1 ia vss 40f\ncw_ich2 ib vss 30f\ncw_vref vref vss 10f\n.ends ledra_analog\n")


# ------------------------------------------------------------------------------
# Subcircuits
# ------------------------------------------------------------------------------
def test_continuation_lines_join():
    assert joined_lines("xa a\n+ b\n+ c\n* note\n") == ["xa a  b  c", "* note"]


def test_ports_instances_and_lines():
    cells = subcircuits(".subckt inv a y vdd vss\nxp y a vdd vdd pfet w=1 l=0.15\n"
                        "xn y a vss vss nfet\n+ w=0.5 l=0.15\n* comment\n.ends inv\nxtop q r inv\n")
    assert cells["inv"]["ports"] == ["a", "y", "vdd", "vss"]
    assert cells["inv"]["instances"] == [("xp", "pfet", ["y", "a", "vdd", "vdd"]),
                                         ("xn", "nfet", ["y", "a", "vss", "vss"])]
    assert len(cells["inv"]["lines"]) == 2
    assert list(cells) == ["inv"]


def test_cell_found_through_its_parents():
    path, parent, instance, nets = find_cell(subcircuits(TWO_LEVELS), "ledra", "ledra_osc")
    assert (path, parent, instance) == (("xcore", "xanalog"), "ledra_analog", "xosc")
    assert nets[:2] == ["ia", "ib"]
    assert find_cell(subcircuits(TWO_LEVELS), "ledra", "ledra_dac") is None


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("top,prefix,parent", [
    (ONE_LEVEL, "xdut.xcore", "ledra_core"),
    (TWO_LEVELS, "xdut.xcore.xanalog", "ledra_analog"),
])
def test_cell_located_at_any_depth(top, prefix, parent):
    placement = locate(top, OSC, "ledra_osc")
    assert (placement.prefix, placement.parent) == (prefix, parent)
    assert placement.net("ich1") == f"{prefix}.ia"
    assert placement.node("q") == f"{prefix}.xosc.q"


def test_missing_cell_or_ports_fail():
    with pytest.raises(NetlistError, match="no ledra_osc"):
        locate(".subckt ledra vdd vss\n.ends ledra\n", OSC, "ledra_osc")
    with pytest.raises(NetlistError, match="ports differ"):
        locate(".subckt ledra vdd\nxosc a b c ledra_osc\n.ends ledra\n", OSC, "ledra_osc")
    with pytest.raises(NetlistError, match="ports differ"):
        locate(ONE_LEVEL, "* no cells\n", "ledra_osc")


def test_project_top_reaches_the_core():
    top = (ROOT / "spice" / "ledra.spice").read_text()
    placement = locate(top, (ROOT / "spice" / "ledra_osc.spice").read_text(), "ledra_osc")
    assert placement.prefix.startswith("xdut.")
    assert placement.nets["ich1"] == "ich1" and placement.nets["ich2"] == "ich2"


# ------------------------------------------------------------------------------
# Wire loads
# ------------------------------------------------------------------------------
def test_wire_loads_of_the_given_nets_to_ground():
    assert wire_loads(ONE_LEVEL, "ledra_core", {"ia"}) == ["cw_ich1 ia 0 40f"]
    assert wire_loads(TWO_LEVELS, "ledra_analog", {"ib", "ia"}) == ["cw_ich1 ia 0 40f", "cw_ich2 ib 0 30f"]
    assert wire_loads(TWO_LEVELS, "ledra_analog", {"vbcmp"}) == []


def test_wire_loads_of_a_missing_parent_fail():
    with pytest.raises(NetlistError, match="no subcircuit"):
        wire_loads(ONE_LEVEL, "ledra_analog", {"ia"})
