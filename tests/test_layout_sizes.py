# Layout script size reading tests

import os
import shutil
import subprocess

import pytest

from conftest import ROOT


def draw(tmp_path, edits=(), block="lna_core"):
    """Run a layout script in a copy of layout/ and design/ with the schematic lines edited."""
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE must name a Python with the klayout module"
    for folder in ("layout", "design"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    for name, old, new in edits:
        path = tmp_path / "design" / name
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new))
    environment = dict(os.environ, KLAYOUT_PATH=os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout"))
    result = subprocess.run([python, f"layout/{block}.py"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300, env=environment)
    print(f"{block}.py exit {result.returncode}: {(result.stdout + result.stderr).strip().splitlines()[-1:]}")
    return result


def test_committed_sizes_draw(tmp_path):
    result = draw(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "14 npn13G2 units" in result.stdout
    assert (tmp_path / "build/layout/lna_core.gds").stat().st_size > 0


def test_smaller_c_out_draws(tmp_path):
    result = draw(tmp_path, [("ef_stage.sp", "cap_cmim w=48u l=48u", "cap_cmim w=25u l=25u")])
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("name, old, new, message", [
    ("ef_stage.sp", "xr_s b2_in b2 vss rppd w=5.6u", "xr_s b2_in b2 vss rppd w=5.6q", "ef_stage.sp:13: cannot read the size"),
    ("ef_stage.sp", "xc_in tank b2_in cap_cmim w=10u l=10u", "xc_in tank b2_in cap_cmim w=10u", "xc_in has no l"),
    ("ef_stage.sp", "xc_vdd vdd vss cap_cmim", "* xc_vdd vdd vss cap_cmim", "no xc_vdd (cap_cmim) in ef_stage"),
    ("cb_stage.sp", "xq1_7  tank base emit1 vss npn13G2 Nx=1", "xq1_7  tank base emit1 vss npn13G2 Nx=2",
     "xq1_7 differs from the other xq1 units"),
    ("cb_stage.sp", "xqr1_4 iref ref_base ref_e4 vss npn13G2 Nx=1\n", "", "cb_stage has 4 xr_er1, the floorplan draws 3"),
    ("cb_stage.sp", "xr_b1 iref base vss rppd w=1u l=7.468u b=0", "xr_b1 iref base vss rppd w=1u l=7.468u b=1",
     "xr_b1 has b=1"),
    ("ef_stage.sp", "xr_b2 iref b2 vss rppd", "xr_b2 iref b2 vss rhigh", "the floorplan knows only"),
])
def test_unreadable_or_missing_device_stops_the_drawing(tmp_path, name, old, new, message):
    result = draw(tmp_path, [(name, old, new)])
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "build/layout/lna_core.gds").exists()


def test_committed_bias_core_draws(tmp_path):
    result = draw(tmp_path, block="bias_ptat")
    assert result.returncode == 0, result.stderr
    assert "16 + 16 npn13G2 units and 8 dummies, 24 mirror units" in result.stdout
    assert (tmp_path / "build/layout/bias_ptat.gds").stat().st_size > 0


@pytest.mark.parametrize("old, new, message", [
    ("xq1_3 base base vss vss npn13G2 Nx=1", "xq1_3 base base vss vss npn13G2 Nx=2", "xq1_3 differs from the other xq1 units"),
    ("xq2_16 pbias base emitter vss npn13G2 Nx=8\n", "", "the common centroid needs equal counts"),
    ("xmp_diode pbias pbias vdd vdd sg13_lv_pmos w=384u l=1u ng=96", "xmp_diode pbias pbias vdd vdd sg13_lv_pmos w=384u l=1u ng=90",
     "xmp_base and xmp_diode differ in size"),
    ("xr_ptat_4 ptat3 vss vss rppd w=4u l=2.63u b=0", "xr_ptat_4 ptat3 vss vss rppd w=4u l=2.63u b=2", "xr_ptat_4 differs"),
    ("xmn_kick pbias kick vss vss", "* xmn_kick pbias kick vss vss", "no xmn_kick (sg13_lv_nmos) in bias_ptat"),
    ("xq_dummy_8 vss vss vss vss npn13G2 Nx=1 selft=0\n", "", "xq_dummy has 7 units of Nx=1"),
])
def test_bias_core_stops_on_sizes_that_do_not_fit(tmp_path, old, new, message):
    result = draw(tmp_path, [("bias_ptat.sp", old, new)], block="bias_ptat")
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "build/layout/bias_ptat.gds").exists()
