# Noise contribution table tests

import shutil

import pytest

from conftest import CASES, ROOT
from etavolt import noise_table
from etavolt.cli import MeasurementError


def labels_for(cells):
    names = noise_table.schematic_signatures(ROOT / "design")
    return {instance: names[nets] for instance, nets in noise_table.extracted_signatures(cells).items()
            if nets in names}


def test_known_contributions_add_to_the_total():
    devices, total = noise_table.read_contributions(CASES / "noise_contributions.txt")
    assert total == 4e-9
    # parts of a device (suffixes and 'body thermal noise') are not devices
    assert "onoise_q.xdut.xcore.x26.qnpn13g2_ic" not in devices
    assert not any(" " in name for name in devices)
    assert len(devices) == 7

    rows, factor = noise_table.table(devices, total, labels_for(CASES / "noise_core.spice"))
    parts = {group: part for group, _, part in rows}
    # the two Q1 units add as powers: 2 (4e-18) / 4e-18 of the source
    assert parts["xcb.xq1"] == pytest.approx(2.0)
    assert parts["rsrc"] == pytest.approx(1.0)
    assert parts["xef.xr_s"] == pytest.approx(0.5)
    assert parts["xlc1"] == pytest.approx(0.5)
    assert factor == pytest.approx(4.0)
    assert [row[0] for row in rows][:2] == ["xcb.xq1", "rsrc"]


def test_schematic_names_follow_the_nets():
    labels = labels_for(CASES / "noise_core.spice")
    assert labels["x26"] == labels["x27"] == "xcb.xq1"
    assert labels["x3"] == labels["x6"] == "xef.xr_s"
    assert labels["x30"] == "xef.xq2"
    # the extraction lists R_B2's ends the other way round
    assert labels["x22"] == "xef.xr_b2"


def test_a_part_counted_as_a_device_breaks_the_sum(tmp_path):
    text = (CASES / "noise_contributions.txt").read_text().replace("qnpn13g2_ic", "qnpn13g2ic")
    (tmp_path / "c.txt").write_text(text)
    devices, total = noise_table.read_contributions(tmp_path / "c.txt")
    with pytest.raises(MeasurementError, match="add up"):
        noise_table.table(devices, total, {})


def test_missing_total_fails(tmp_path):
    text = (CASES / "noise_contributions.txt").read_text().replace("onoise_spectrum", "onoise_spectra")
    (tmp_path / "c.txt").write_text(text)
    with pytest.raises(MeasurementError, match="no onoise_spectrum"):
        noise_table.read_contributions(tmp_path / "c.txt")


def test_garbled_value_fails(tmp_path):
    text = (CASES / "noise_contributions.txt").read_text().replace("= 2.0000000000e-09", "= 2.0e-0x", 1)
    (tmp_path / "c.txt").write_text(text)
    with pytest.raises(MeasurementError, match="unreadable"):
        noise_table.read_contributions(tmp_path / "c.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        noise_table.read_contributions(tmp_path / "none.txt")


def test_source_missing_fails():
    devices, total = noise_table.read_contributions(CASES / "noise_contributions.txt")
    devices.pop("onoise_rsrc")
    with pytest.raises(MeasurementError, match="source"):
        noise_table.table(devices, total, {})


def test_contribution_deck_needs_one_noise_line(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* deck\n.control\nnoise v(pout) vsrc lin 1 28e9 28e9\nwrdata x y\n.endc\n")
    assert "noise v(pout) vsrc lin 1 28e9 28e9 1\nsetplot noise1\nprint all" in noise_table.contribution_deck(deck)
    deck.write_text("* deck\n.control\nnoise v(out) vsrc lin 1 28e9 28e9\n.endc\n")
    with pytest.raises(MeasurementError, match="expected one"):
        noise_table.contribution_deck(deck)
