# Extracted netlist tests for the model bench

import pytest

from conftest import CASES, ROOT
from etavolt import model_netlist as netlist
from etavolt.cli import MeasurementError


@pytest.fixture(scope="module")
def owners():
    schematics = {stage: (ROOT / "design" / f"{stage}.sp").read_text() for stage in netlist.STAGES}
    return netlist.stage_owners((ROOT / "design" / "lna_core.sp").read_text(), schematics)


def test_core_nodes_map_to_the_stages(owners):
    assert owners["tank"] == {"cb_stage": "tank", "ef_stage": "tank"}
    assert owners["iref_cb"] == {"cb_stage": "iref"}
    assert owners["xcb_base"] == {"cb_stage": "base"}
    assert owners["xef_b2_in"] == {"ef_stage": "b2_in"}
    assert "vss" not in owners and "emitter_" not in owners


def test_capacitors_go_to_their_stage(owners):
    core = netlist.read_subcircuit((CASES / "model_core.spice").read_text(), "lna_core")
    stages = netlist.assign_capacitors(netlist.extracted_capacitors(core), owners)
    assert sorted(stages["cb_stage"]) == sorted([
        ("tank", "vss", 1.0e-14), ("emit1", "base", 3.0e-15), ("emit1", "vss", 5.0e-16), ("iref", "tank", 4.0e-15),
        ("iref", "vss", 5.0e-16)])
    assert sorted(stages["ef_stage"]) == sorted([
        ("tank", "b2_in", 2.0e-15), ("emit", "rfout", 8.0e-15), ("e2", "emit", 1.4e-14), ("b2", "vss", 7e-15),
        ("iref", "vss", 5.0e-16)])
    assert netlist.node_capacitance(stages["cb_stage"], "emit1") == pytest.approx(3.5e-15)


def test_core_with_an_unknown_stage_fails():
    core = ".subckt lna_core a b vss\nxq a b vss mystery_stage\n.ends lna_core\n"
    with pytest.raises(MeasurementError, match="mystery_stage"):
        netlist.stage_owners(core, {})


def test_stage_copy_carries_the_capacitors():
    schematic = (ROOT / "design" / "cb_stage.sp").read_text()
    text = netlist.stage_with_capacitors(schematic, "cb_stage", "cb_stage_extracted", [("tank", "vss", 1e-14)])
    lines = text.splitlines()
    assert lines[0] == ".subckt cb_stage_extracted rfin emit1 efoot tank iref vss"
    assert "cx0 tank vss 1e-14" in lines
    assert lines[-1] == ".ends cb_stage_extracted"


def test_core_without_capacitors_fails():
    core = [".subckt lna_core a b", "X1 a b cap_cmim l=1u w=1u", ".ends lna_core"]
    with pytest.raises(MeasurementError, match="no capacitors"):
        netlist.extracted_capacitors(core)


def test_garbled_capacitor_line_fails():
    core = [".subckt lna_core a b", "Cw0 a b", ".ends lna_core"]
    with pytest.raises(MeasurementError, match="unexpected capacitor line"):
        netlist.extracted_capacitors(core)


def test_missing_core_fails():
    with pytest.raises(MeasurementError, match="no complete subcircuit lna_core"):
        netlist.read_subcircuit("* nothing here\n", "lna_core")


def test_spice_numbers():
    assert netlist.parse_value("0.4145n") == pytest.approx(0.4145e-9)
    assert netlist.parse_value("40f") == pytest.approx(40e-15)
    assert netlist.parse_value("1.5meg") == pytest.approx(1.5e6)
    with pytest.raises(MeasurementError):
        netlist.parse_value("n0.5")



def test_corner_name_from_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* slow_hot\n.temp 85\n.param vdd=1.08\n.param vcc=1.08\n")
    assert netlist.corner_name(header) == "slow_hot"
    assert netlist.corner_supplies(header) == (1.08, 1.08)
    header.write_text(".temp 85\n")
    with pytest.raises(MeasurementError, match="corner"):
        netlist.corner_name(header)
    with pytest.raises(MeasurementError, match="vdd"):
        netlist.corner_supplies(header)
