# Finger joining tests

import pytest

from conftest import CASES, cli_error
from etavolt import merge_fingers
from etavolt.cli import MeasurementError

CASE = CASES / "merge_fingers.spice"


def devices(text):
    """Device lines by name: (nets and model, {parameter: value})."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "XC":
            values = {k: merge_fingers.farads(v) for k, _, v in (field.partition("=") for field in fields[1:] if "=" in field)}
            found[fields[0]] = ([field for field in fields[1:] if "=" not in field], values)
    return found


def joined(text=None):
    result, read, written = merge_fingers.merge(CASE.read_text() if text is None else text)
    return devices(result), read, written


def test_parallel_fingers_become_one_device_with_their_sums():
    found, read, written = joined()
    assert (read, written) == (8, 4)
    nets, values = found["X0"]
    assert nets == ["out", "g", "vdd", "vdd", "sg13_lv_pmos"]
    assert values["w"] == pytest.approx(9e-6) and values["ng"] == 3 and values["l"] == pytest.approx(1e-6)
    # X1 runs from vdd to out, so its source junction joins X0's drain: ad = 1 + 5 + 7 pF, as = 2 + 3 + 11 pF
    assert values["ad"] == pytest.approx(13e-12) and values["as"] == pytest.approx(16e-12)
    assert values["pd"] == pytest.approx(52e-6) and values["ps"] == pytest.approx(64e-6)
    assert values["pre_layout"] == 0
    assert "X1" not in found and "X2" not in found


def test_the_first_finger_sets_the_orientation():
    # The same fingers with the reversed one first: drain and source swap, and so do their junctions.
    lines = CASE.read_text().splitlines()
    first = [k for k, line in enumerate(lines) if line.startswith("X1 ")][0]
    lines.insert(2, lines.pop(first))
    found, _, _ = joined("\n".join(lines) + "\n")
    nets, values = found["X1"]
    assert nets[:3] == ["vdd", "g", "out"]
    assert values["ad"] == pytest.approx(16e-12) and values["as"] == pytest.approx(13e-12)
    assert values["w"] == pytest.approx(9e-6) and values["ng"] == 3


def test_other_gate_width_or_model_stays_apart():
    found, _, _ = joined()
    assert found["X3"][0][1] == "h" and found["X3"][1]["ng"] == 1
    assert found["X4"][1]["w"] == pytest.approx(2e-6) and found["X4"][1]["ng"] == 1
    # a device drawn with ng=2 of 1 um fingers joins a 1 um finger: ng 3, w 3 um
    nets, values = found["X5"]
    assert values["ng"] == 3 and values["w"] == pytest.approx(3e-6)
    assert values["ad"] == pytest.approx(4e-12) and values["as"] == pytest.approx(3e-12)


def test_other_lines_are_kept_as_they_were():
    text, _, _ = merge_fingers.merge(CASE.read_text())
    assert "X7 out in vss vss npn13G2 Nx=1" in text
    assert "C0 out vss 1.5f" in text and "C1 g vss 0.25f" in text
    assert text.splitlines()[0] == ".subckt cell out in vdd vss" and text.splitlines()[-1] == ".ends cell"


@pytest.mark.parametrize("line, message", [
    ("X9 out g vdd vdd sg13_lv_pmos w=3u l=1u ad=", "cannot read the parameter 'ad='"),
    ("X9 out g vdd vdd sg13_lv_pmos w=3u l=1u junk", "cannot read the parameter 'junk'"),
    ("X9 out g vdd sg13_lv_pmos w=3u l=1u", "four nets before its model"),
    ("X9 out g vdd vdd sg13_lv_pmos l=1u", "no positive w"),
    ("X9 out g vdd vdd sg13_lv_pmos w=3u l=1u w=2u", "given twice"),
    ("X9 out g vdd vdd sg13_lv_pmos w=3u l=1u ng=1.5", "whole number"),
    ("X9 out g vdd vdd sg13_lv_pmos w=3u l=1u m=2", "multiplier"),
])
def test_garbled_device_fails(line, message):
    text = CASE.read_text().replace(".ends cell", f"{line}\n.ends cell")
    with pytest.raises(MeasurementError, match=message):
        merge_fingers.merge(text)


def test_missing_empty_or_mosless_netlist_fails(tmp_path):
    assert "no such file" in cli_error(merge_fingers.main, [tmp_path / "none.spice", tmp_path / "out.spice"]).lower()
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert "no .subckt" in cli_error(merge_fingers.main, [empty, tmp_path / "out.spice"])
    bare = tmp_path / "bare.spice"
    bare.write_text(".subckt cell a b\nC0 a b 1f\n.ends cell\n")
    assert "no MOS to join" in cli_error(merge_fingers.main, [bare, tmp_path / "out.spice"])
    assert not (tmp_path / "out.spice").exists()


def test_written_file_says_where_it_came_from(tmp_path):
    out = tmp_path / "out.spice"
    merge_fingers.main([str(CASE), str(out)])
    text = out.read_text()
    assert text.startswith(f"* {out}: written by etavolt/merge_fingers.py from {CASE},")
    assert "its 8 MOS fingers joined into 4 devices" in text
