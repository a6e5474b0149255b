# Wiring capacitance tests

import pytest

from conftest import CASES, cli_error, cli_figures
from etavolt import parasitics

CORE = CASES / "parasitics_core.spice"

# Sums of tests/cases/parasitics_core.spice in fF. The b2_in to b2 and e2 to emit couplings count once,
# the cap_cmim instances never, and the second subcircuit's tank capacitor never.
KNOWN = {
    "tank_ff": 5.75,
    "follower_base_ff": 6.35,
    "follower_output_ff": 19.1,
    "emit1_ff": 8.8,
    "rfin_ff": 2.3,
    "rfout_ff": 9.2,
}


def test_case_netlist_gives_its_known_sums(capsys):
    values = cli_figures(parasitics.main, ["--netlist", CORE], capsys)
    assert set(values) == set(KNOWN)
    for name, expected in KNOWN.items():
        assert values[name] == pytest.approx(expected, abs=1e-6), name


def test_netlist_is_taken_from_signoff(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CORE))
    assert cli_figures(parasitics.main, [], capsys)["tank_ff"] == pytest.approx(5.75, abs=1e-6)


def test_scale_suffixes_are_read():
    assert parasitics.farads("0.25f") == pytest.approx(0.25e-15)
    assert parasitics.farads("1.5e-15") == pytest.approx(1.5e-15)
    assert parasitics.farads("2p") == pytest.approx(2e-12)
    assert parasitics.farads("3meg") == pytest.approx(3e6)
    assert parasitics.farads("2fF") is None


def test_doubled_coupling_moves_both_nodes(tmp_path, capsys):
    # Doubling the tank to b2_in coupling must raise both nodes by exactly its value.
    text = CORE.read_text().replace("Cw3 tank xef_b2_in 0.25f", "Cw3 tank xef_b2_in 0.5f")
    path = tmp_path / "doubled.spice"
    path.write_text(text)
    values = cli_figures(parasitics.main, ["--netlist", path], capsys)
    assert values["tank_ff"] == pytest.approx(6.0, abs=1e-6)
    assert values["follower_base_ff"] == pytest.approx(6.6, abs=1e-6)


def broken(tmp_path, name, *edits):
    path = tmp_path / f"{name}.spice"
    text = CORE.read_text()
    for old, new in zip(edits[::2], edits[1::2]):
        assert old in text
        text = text.replace(old, new)
    path.write_text(text)
    return path


@pytest.mark.parametrize("name, old, new, message", [
    ("garbled value", "Cw6 xef_b2 vss 2e-15", "Cw6 xef_b2 vss 2x-15", "cannot read capacitor"),
    ("value with a unit", "Cw6 xef_b2 vss 2e-15", "Cw6 xef_b2 vss 2fF", "cannot read capacitor"),
    ("missing value", "Cw6 xef_b2 vss 2e-15", "Cw6 xef_b2 vss", "cannot read capacitor"),
    ("extra field", "Cw6 xef_b2 vss 2e-15", "Cw6 xef_b2 vss 2e-15 m=2", "cannot read capacitor"),
    ("negative value", "Cw6 xef_b2 vss 2e-15", "Cw6 xef_b2 vss -2e-15", "cannot read capacitor"),
    ("missing node", "rfout", "rfpad", "no net rfout"),
    ("no core", ".subckt lna_core", ".subckt lna_other", "no subcircuit lna_core"),
    ("truncated", ".ends lna_core\n", "", "no .ends"),
    ("stray continuation", "* lna_core, written", "+ lna_core, written", "continuation"),
])
def test_broken_netlist_fails(tmp_path, name, old, new, message):
    assert message in cli_error(parasitics.main, ["--netlist", broken(tmp_path, name.replace(" ", "_"), old, new)])


def test_node_without_wiring_fails(tmp_path):
    path = broken(tmp_path, "rfin_bare", "Cw13 rfin vss 2e-15\n", "", "Cw15 rfin\n+ emit1 3e-16\n", "")
    assert "no wiring capacitor touches rfin" in cli_error(parasitics.main, ["--netlist", path])


def test_netlist_without_capacitors_fails(tmp_path):
    lines = [line for line in CORE.read_text().splitlines(keepends=True) if not line.startswith(("C", "+"))]
    path = tmp_path / "devices_only.spice"
    path.write_text("".join(lines))
    assert "holds no capacitor" in cli_error(parasitics.main, ["--netlist", path])


@pytest.mark.parametrize("content", [None, "", "\n\n"])
def test_missing_or_empty_netlist_fails(tmp_path, content):
    path = tmp_path / "netlist.spice"
    if content is not None:
        path.write_text(content)
    message = cli_error(parasitics.main, ["--netlist", path])
    assert "no such file" in message or "empty" in message


def test_no_netlist_given_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert "no --netlist" in cli_error(parasitics.main, [])


def test_nothing_printed_on_failure(tmp_path, capsys):
    path = broken(tmp_path, "late_fault", "Cw16 iref_cb vss 1e-14", "Cw16 iref_cb vss bad")
    cli_error(parasitics.main, ["--netlist", path])
    assert capsys.readouterr().out == ""
