# Layout rule measurement tests

import os
import subprocess

import pytest

from conftest import CASES, ROOT, figures


def klayout_python():
    # The rules script needs the klayout module, which the kit's Python has and the venv has not.
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE must name a Python with the klayout module"
    return python


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layouts")
    built = subprocess.run([klayout_python(), str(CASES / "layout_rules_cases.py"), str(folder)],
                           capture_output=True, text=True, timeout=120)
    print(built.stdout, built.stderr)
    assert built.returncode == 0
    return folder


def rules(*args):
    result = subprocess.run([klayout_python(), "layout/rules.py", *map(str, args)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(f"rules.py exit {result.returncode}: {result.stderr.strip().splitlines()[-1:]}")
    return result


def measure(path, *args):
    result = rules(path, *args)
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)


@pytest.mark.parametrize("case", ["clean", "clean_swapped"])
def test_clean_layout_gives_its_known_figures(layouts, case):
    found = measure(layouts / f"{case}.gds")
    assert found["lub_max_um"] == pytest.approx(15.0, abs=0.03)
    assert found["m1_space_um"] == pytest.approx(0.25, abs=1e-3)
    assert found["mn_space_um"] == pytest.approx(0.26, abs=1e-3)
    assert found["tm2_space_um"] == pytest.approx(5.2, abs=1e-3)
    assert found["m1_faults"] == found["mn_faults"] == found["tm2_faults"] == 0


def test_far_n_plus_area_is_measured_to_the_contacted_tie(layouts):
    assert measure(layouts / "tie_far.gds")["lub_max_um"] == pytest.approx(22.5, abs=0.03)


@pytest.mark.parametrize("case, group, space", [
    ("metal1_close", "m1", 0.20),
    ("metal1_wide_close", "m1", None),
    ("metal3_close", "mn", 0.22),
    ("top_metal2_close", "tm2", 4.5),
])
def test_each_spacing_violation_is_counted_at_its_distance(layouts, case, group, space):
    found = measure(layouts / f"{case}.gds")
    assert found[f"{group}_faults"] == 1
    if space is not None:
        assert found[f"{group}_space_um"] == pytest.approx(space, abs=1e-3)
    others = {"m1", "mn", "tm2"} - {group}
    assert all(found[f"{other}_faults"] == 0 for other in others)


def test_drawn_units_must_match_the_extracted_netlist(layouts, tmp_path):
    netlist = tmp_path / "lna_core.spice"
    netlist.write_text(".subckt lna_core a b c\nX1 a b c vss npn13g2 nx=1\nX2 a b c vss npn13g2 nx=1\n.ends\n")
    assert measure(layouts / "clean.gds", "--netlist", netlist)["lub_max_um"] == pytest.approx(15.0, abs=0.03)
    netlist.write_text(".subckt lna_core a b c\nX1 a b c vss npn13g2 nx=1\n.ends\n")
    result = rules(layouts / "clean.gds", "--netlist", netlist)
    assert result.returncode == 1 and "places 2 npn13G2" in result.stderr
    result = rules(layouts / "clean.gds", "--netlist", tmp_path / "absent.spice")
    assert result.returncode == 1 and "cannot read" in result.stderr


def test_wide_units_count_their_emitters(layouts, tmp_path):
    # The case places one npn13G2, two npn13G2_nx8 and three npn13G2$1: 20 emitters.
    netlist = tmp_path / "bias_ptat.spice"
    netlist.write_text(".subckt bias_ptat a b c\nX1 a a c vss npn13g2 nx=1\nX2 b a c vss npn13g2 nx=8\n"
                       "X3 b a c vss npn13g2 nx=8\nX4 a a c vss npn13g2 nx=3\n.ends\n")
    assert measure(layouts / "clean_wide.gds", "--netlist", netlist)["lub_max_um"] == pytest.approx(15.0, abs=0.03)
    netlist.write_text(".subckt bias_ptat a b c\nX1 a a c vss npn13g2 nx=1\nX2 b a c vss npn13g2 nx=1\n"
                       "X3 b a c vss npn13g2 nx=1\n.ends\n")
    result = rules(layouts / "clean_wide.gds", "--netlist", netlist)
    assert result.returncode == 1 and "places 20 npn13G2" in result.stderr
    # without the copies the drawing's count falls short of the netlist's
    netlist.write_text(".subckt bias_ptat a b c\nX1 a a c vss npn13g2 nx=1\nX2 b a c vss npn13g2 nx=8\n"
                       "X3 b a c vss npn13g2 nx=8\n.ends\n")
    result = rules(layouts / "clean_wide.gds", "--netlist", netlist)
    assert result.returncode == 1 and "places 20 npn13G2" in result.stderr and "holds 17" in result.stderr


def test_devices_are_counted_by_nx(layouts, tmp_path):
    # The case places four units of Nx=1 (one npn13G2, three npn13G2$1) and two npn13G2_nx8.
    netlist = tmp_path / "bias_ptat.spice"
    drawn = [f"X{k} a a c vss npn13g2 nx=1" for k in range(4)] + ["X4 b a c vss npn13g2 nx=8", "X5 b a c vss npn13g2 Nx=8"]
    netlist.write_text("\n".join([".subckt bias_ptat a b c", *drawn, ".ends"]) + "\n")
    assert measure(layouts / "clean_wide.gds", "--netlist", netlist)["npn_form_faults"] == 0

    # the four units joined into one: four units missing and one device of Nx=4 too many
    netlist.write_text(".subckt bias_ptat a b c\nX1 a a c vss npn13g2 nx=4\nX2 b a c vss npn13g2 nx=8\n"
                       "X3 b a c vss npn13g2 nx=8\n.ends\n")
    result = rules(layouts / "clean_wide.gds", "--netlist", netlist)
    assert result.returncode == 0 and figures(result.stdout)["npn_form_faults"] == 5
    assert "4 of Nx=1 + 2 of Nx=8 drawn, 1 of Nx=4 + 2 of Nx=8 in" in result.stderr

    # every emitter a device of its own: sixteen units too many and both wide devices missing
    netlist.write_text("\n".join([".subckt bias_ptat a b c"] + [f"X{k} a a c vss npn13g2" for k in range(20)]
                                  + [".ends"]) + "\n")
    assert measure(layouts / "clean_wide.gds", "--netlist", netlist)["npn_form_faults"] == 18


@pytest.mark.parametrize("nx", ["nx=eight", "nx=1.5", "nx=0", "nx="])
def test_garbled_nx_fails_the_count(layouts, tmp_path, nx):
    netlist = tmp_path / "bias_ptat.spice"
    netlist.write_text(f".subckt bias_ptat a b c\nX1 a a c vss npn13g2 {nx}\n.ends\n")
    result = rules(layouts / "clean_wide.gds", "--netlist", netlist)
    assert result.returncode == 1 and "whose nx is no whole number" in result.stderr and " = " not in result.stdout


def test_missing_netlist_prints_no_count(layouts, tmp_path):
    result = rules(layouts / "clean_wide.gds", "--netlist", tmp_path / "absent.spice")
    assert result.returncode == 1 and "cannot read" in result.stderr and " = " not in result.stdout


def test_drawn_mos_fingers_must_match_the_extracted_netlist(layouts, tmp_path):
    # The case's two gates cross the N+ area at 11 to 13 um, 20 to 22 um.
    netlist = tmp_path / "trim_dac.spice"
    netlist.write_text(".subckt trim_dac a b\nX0 a b a 0 sg13_lv_nmos w=2u l=0.13u\nX1 a b a 0 sg13_lv_nmos w=2u l=0.13u\n.ends\n")
    assert measure(layouts / "two_gates.gds", "--netlist", netlist)["m1_faults"] == 0
    # a joined netlist gives the two fingers as one device with ng=2
    netlist.write_text(".subckt trim_dac a b\nX0 a b a 0 sg13_lv_nmos w=4u l=0.13u ng=2\n.ends\n")
    assert measure(layouts / "two_gates.gds", "--netlist", netlist)["m1_faults"] == 0
    netlist.write_text(".subckt trim_dac a b\nX0 a b a 0 sg13_lv_nmos w=6u l=0.13u ng=3\n.ends\n")
    result = rules(layouts / "two_gates.gds", "--netlist", netlist)
    assert result.returncode == 1 and "has 2 MOS fingers" in result.stderr and "holds 3" in result.stderr
    netlist.write_text(".subckt trim_dac a b\nX0 a b a 0 sg13_lv_nmos w=2u l=0.13u\n.ends\n")
    result = rules(layouts / "two_gates.gds", "--netlist", netlist)
    assert result.returncode == 1 and "has 2 MOS fingers" in result.stderr
    result = rules(layouts / "tie_far.gds", "--netlist", netlist)
    assert result.returncode == 1 and "places no npn13G2 and no MOS" in result.stderr


def test_metal_left_out_must_be_absent(layouts):
    found = measure(layouts / "no_top_metal2.gds", "--without", "TopMetal2")
    assert found["tm2_faults"] == 0 and "tm2_space_um" not in found
    assert found["lub_max_um"] == pytest.approx(15.0, abs=0.03)
    assert found["m1_space_um"] == pytest.approx(0.25, abs=1e-3)
    result = rules(layouts / "clean.gds", "--without", "TopMetal2")
    assert result.returncode == 1 and "which --without says it does not" in result.stderr
    assert " = " not in result.stdout


@pytest.mark.parametrize("case, message", [
    ("no_top_metal2.gds", "has no TopMetal2"),
    ("narrow_top_metal2.gds", "no line on TopMetal2 is wider than 5 um"),
    ("no_n_plus.gds", "no N+ area"),
    ("unreadable.gds", "cannot read"),
    ("absent.gds", "cannot read"),
])
def test_missing_or_unreadable_input_fails(layouts, case, message):
    result = rules(layouts / case)
    assert result.returncode == 1
    assert message in result.stderr
    assert " = " not in result.stdout
