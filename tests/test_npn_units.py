# npn13G2 unit tests

from collections import Counter

import pytest

from conftest import CASES, ROOT, cli_error
from etavolt import npn_units
from etavolt.cli import MeasurementError

NETLIST = CASES / "npn_units.spice"
SCHEMATIC = CASES / "npn_units_schematic.sp"
CONFIG = CASES / "npn_units.toml"


def units(text):
    """Count of npn13G2 lines by (nets, nx)."""
    found = Counter()
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[5] == "npn13g2":
            found[(" ".join(fields[1:5]), fields[6])] += 1
    return found


def written(netlist=None, schematic=None):
    devices = npn_units.flatten(npn_units.read_subcircuits([schematic or SCHEMATIC]), "cell")
    return npn_units.as_drawn(NETLIST.read_text() if netlist is None else netlist, devices)


def test_joined_units_are_split_and_real_wide_devices_kept():
    text, groups, rewritten, count = written()
    assert (groups, rewritten, count) == (5, 2, 20)
    assert units(text) == {("out xs_b in vss", "nx=1"): 8, ("big big vss vss", "nx=8"): 2,
                           ("vss vss vss vss", "nx=1"): 8, ("ref xs_b emitter vss", "nx=1"): 1,
                           ("ref xs_b emitter_ vss", "nx=1"): 1}
    assert "X0 out xs_b in vss npn13g2 nx=1" in text and "X0_8 out xs_b in vss npn13g2 nx=1" in text
    assert "X1 big big vss vss npn13g2 nx=8" in text and "X2 big big vss vss npn13g2 nx=8" in text


def test_devices_take_their_parameters_from_the_schematic():
    text, *_ = written()
    dummies = [line for line in text.splitlines() if " vss vss vss vss npn13g2" in line]
    assert len(dummies) == 8 and all(line.endswith("nx=1 selft=0") for line in dummies)
    assert not any("selft" in line for line in text.splitlines() if "vss vss vss vss" not in line)


def test_other_lines_are_kept_in_place():
    text, *_ = written()
    lines = text.splitlines()
    assert lines[0] == ".subckt cell out in ref big vss" and lines[-1] == ".ends cell"
    assert "Cw0 out vss 1.5f" in lines and "X7 emitter vss vss rppd w=1u l=4u b=0" in lines
    assert lines.index("X0 out xs_b in vss npn13g2 nx=1") == 1


def test_flat_schematic_names_nets_as_signoff_does():
    devices = npn_units.flatten(npn_units.read_subcircuits([SCHEMATIC]), "cell")
    nets = {path: nets for path, nets, *_ in devices}
    assert nets["xs_xq_1"] == ["out", "xs_b", "in", "vss"]
    assert nets["xs_xqr_2"] == ["ref", "xs_b", "xs_ref_e2", "vss"]
    assert nets["xdummy_8"] == ["vss"] * 4


def test_twins_with_other_forms_fail(tmp_path):
    schematic = tmp_path / "twins.sp"
    schematic.write_text(SCHEMATIC.read_text().replace("xqr_2 ref b ref_e2 vss npn13G2 Nx=1",
                                                       "xqr_2 ref b ref_e2 vss npn13G2 Nx=2"))
    netlist = NETLIST.read_text().replace("X5 ref xs_b emitter_ vss npn13g2 nx=1", "X5 ref xs_b emitter_ vss npn13g2 nx=2")
    with pytest.raises(MeasurementError, match="may be any of 2 schematic groups of different forms"):
        written(netlist, schematic)


@pytest.mark.parametrize("old, new, message", [
    ("X0 out xs_b in vss npn13g2 nx=8", "X0 out in xs_b vss npn13g2 nx=8", "the schematic holds no npn13G2 on out in xs_b vss"),
    ("X4 ref xs_b emitter vss", "X4 ref nowhere emitter vss", "the schematic holds no npn13G2 on ref nowhere emitter vss"),
    ("X3 vss vss vss vss npn13g2 nx=8", "X3 vss vss vss vss npn13g2 nx=4", "have 4 emitters and the schematic's 8"),
    ("X3 vss vss vss vss npn13g2 nx=8\n", "", "holds 26 npn13G2 emitters and the schematic 34"),
    # a third twin of the two reference units
    (".ends cell", "X9 ref xs_b emitter__ vss npn13g2 nx=1\n.ends cell", "holds 35 npn13G2 emitters and the schematic 34"),
])
def test_group_missing_from_the_schematic_or_of_another_total_fails(old, new, message):
    with pytest.raises(MeasurementError, match=message):
        written(NETLIST.read_text().replace(old, new))


@pytest.mark.parametrize("line, message", [
    ("X9 out xs_b npn13g2 nx=8", "four nets before its model"),
    ("X9 out xs_b in vss npn13g2 nx=", "cannot read the parameter 'nx='"),
    ("X9 out xs_b in vss npn13g2 nx=eight", "Nx must be a whole number"),
    ("X9 out xs_b in vss npn13g2 nx=1.5", "Nx must be a whole number"),
    ("X9 out xs_b in vss npn13g2 nx=8 nx=8", "given twice"),
    ("X9 out xs_b in vss npn13g2 junk", "cannot read"),
])
def test_garbled_device_fails(line, message):
    with pytest.raises(MeasurementError, match=message):
        written(NETLIST.read_text().replace(".ends cell", f"{line}\n.ends cell"))


def test_missing_or_unlisted_input_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "out.spice"
    assert "no such file" in cli_error(npn_units.main, [CONFIG, tmp_path / "none.spice", out])
    assert "no such file" in cli_error(npn_units.main, [tmp_path / "none.toml", NETLIST, out])
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert "0 subcircuits" in cli_error(npn_units.main, [CONFIG, empty, out])
    other = tmp_path / "other.spice"
    other.write_text(NETLIST.read_text().replace("cell", "block"))
    assert "gives no schematic for block" in cli_error(npn_units.main, [CONFIG, other, out])
    assert not out.exists()


def test_written_file_says_where_it_came_from(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "out.spice"
    npn_units.main([str(CONFIG), str(NETLIST), str(out)])
    lines = out.read_text().splitlines()
    assert lines[0] == f"* {out}: written by etavolt/npn_units.py from {NETLIST} and the schematic of cell,"
    assert lines[1] == "* its 5 npn13G2 groups as 20 devices, 2 groups rewritten"
    assert lines[2].startswith("* Units as signoff's extraction writes them")
