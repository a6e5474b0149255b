# PVT grid record tests

import numpy as np
import pytest

from conftest import write_s2p
from etavolt import grid
from etavolt.cli import MeasurementError

GOOD_SPARAM = "code=6, ic1_ua=513.5, ic2_ua=4699.4, s21_min_db=11.5, s11_max_db=-12.5, s22_max_db=-8.5, " \
              "k_min=3.02, delta_max=0.845"


def write_grid(folder, sparam=None, noise=None, skip=()):
    """Logs of every grid corner; sparam and noise map (corner, temp) to a figures string that replaces the good one."""
    sparam, noise = sparam or {}, noise or {}
    for process in grid.PROCESSES:
        for supply in grid.SUPPLIES:
            corner = grid.corner_name(process, supply)
            for bench, changes, good in (("sparam", sparam, GOOD_SPARAM), ("noise", noise, "code=6, nf_db=4.5")):
                if (corner, bench) in skip:
                    continue
                lines = [f"{bench} {corner} temp={t:.1f}: {changes.get((corner, t), good)}"
                         for t in grid.TEMPERATURES]
                lines.append(f"row x, met: 1 at {corner}")
                (folder / f"{corner}.{bench}.log").write_text("\n".join(lines) + "\n")
    return folder


def test_full_grid_reads_every_point(tmp_path):
    points, missing = grid.collect(write_grid(tmp_path))
    assert len(points) == 27 and not missing
    assert points[("tt", "1.2", 27.0)]["sparam.ic2_ua"] == 4699.4
    assert points[("ff", "1.32", -20.0)]["noise.nf_db"] == 4.5
    assert not any(grid.misses(figures) for figures in points.values())


@pytest.mark.parametrize("figures, named", [
    ("code=6, ic1_ua=1, ic2_ua=1, s21_min_db=10.9, s11_max_db=-12, s22_max_db=-8, k_min=3, delta_max=0.8", "s21_min_db"),
    ("code=6, ic1_ua=1, ic2_ua=1, s21_min_db=12, s11_max_db=-9.9, s22_max_db=-8, k_min=3, delta_max=0.8", "s11_max_db"),
    ("code=6, ic1_ua=1, ic2_ua=1, s21_min_db=12, s11_max_db=-12, s22_max_db=-8, k_min=1.2, delta_max=0.8", "k_min"),
    ("code=6, ic1_ua=1, ic2_ua=1, s21_min_db=12, s11_max_db=-12, s22_max_db=-8, k_min=3, delta_max=0.91", "delta_max"),
])
def test_each_target_is_held_in_its_own_sense(tmp_path, figures, named):
    points, _ = grid.collect(write_grid(tmp_path, sparam={("ss_1v08", 85.0): figures}))
    assert [item.split()[0] for item in grid.misses(points[("ss", "1.08", 85.0)])] == [named]
    assert not grid.misses(points[("ss", "1.08", 27.0)])


def test_noise_miss_and_its_mirror(tmp_path):
    points, _ = grid.collect(write_grid(tmp_path, noise={("tt_1v08", 85.0): "nf_db=4.81",
                                                         ("tt_1v08", -20.0): "nf_db=4.79"}))
    assert grid.misses(points[("tt", "1.08", 85.0)]) == ["nf_db 4.81"]
    assert grid.misses(points[("tt", "1.08", -20.0)]) == []


def test_failed_point_is_listed_not_passed(tmp_path):
    write_grid(tmp_path)
    log = tmp_path / "tt_1v2.noise.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if "temp=85.0" not in line))
    points, missing = grid.collect(tmp_path)
    assert missing == [(("tt", "1.2", 85.0), ["noise.nf_db"])]
    assert "run failed: no noise.nf_db" in grid.table(points, missing, "test")
    with pytest.raises(SystemExit):
        grid.run(grid.main, ["report", str(tmp_path)])


def test_missing_log_fails(tmp_path):
    write_grid(tmp_path, skip={("ff_1v32", "sparam")})
    with pytest.raises(MeasurementError, match="ff_1v32.sparam.log: no such log"):
        grid.collect(tmp_path)


def test_garbled_figure_fails(tmp_path):
    write_grid(tmp_path, noise={("ss_1v2", 27.0): "nf_db=four"})
    with pytest.raises(MeasurementError, match="unreadable figure"):
        grid.collect(tmp_path)


def test_wrong_corner_in_a_log_fails(tmp_path):
    write_grid(tmp_path)
    (tmp_path / "tt_1v2.sparam.log").write_text(f"sparam tt_1v08 temp=27.0: {GOOD_SPARAM}\n")
    with pytest.raises(MeasurementError, match="corner tt_1v08"):
        grid.collect(tmp_path)


def test_k_table_reads_both_files_in_order(tmp_path):
    frequency = np.linspace(1e9, 60e9, 119)
    s = np.zeros((len(frequency), 2, 2), complex)
    s[:, 1, 0] = 3.0
    s[:, 0, 1] = 0.05
    stable = write_s2p(tmp_path / "stable.s2p", frequency, s)
    s[:, 1, 1] = np.where(frequency > 39e9, 0.99, 0.0)
    worse = write_s2p(tmp_path / "worse.s2p", frequency, s)

    rows = grid.k_table(worse, stable, [10e9, 50e9])
    assert [row[0] for row in rows] == ["schematic", "extracted"]
    # K = (1 - |S22|^2 + |S11 S22 - S12 S21|^2) / (2 |S12 S21|)
    assert rows[1][1] == pytest.approx([(1 + 0.15 ** 2) / 0.3] * 2, rel=1e-6)
    assert rows[0][1][0] == pytest.approx((1 + 0.15 ** 2) / 0.3, rel=1e-6)
    assert rows[0][2] < rows[1][2] and rows[0][3] > 39e9


def test_k_table_frequency_outside_data_fails(tmp_path):
    frequency = np.linspace(1e9, 30e9, 30)
    s = np.zeros((len(frequency), 2, 2), complex)
    s[:, 1, 0], s[:, 0, 1] = 3.0, 0.05
    path = write_s2p(tmp_path / "short.s2p", frequency, s)
    with pytest.raises(MeasurementError, match="outside the data"):
        grid.k_table(path, path, [40e9])
