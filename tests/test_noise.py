# Noise figure tests

import subprocess
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES, FILE_FAULTS, ROOT, cli, cli_error, cli_figures, figures, write_wrdata
from etavolt import noise

KT0 = noise.BOLTZMANN * 290.0


def test_noise_factor_of_two_is_3_dB():
    assert noise.noise_figure_db(np.sqrt(4 * KT0 * 50 * 2)) == pytest.approx(3.0103, abs=1e-4)


@pytest.mark.parametrize("loss_db", [1.0, 6.0, 20.0])
def test_matched_attenuator_noise_figure_is_its_loss(loss_db):
    # Output port of a matched pad at T0 is a 50 ohm source at T0, halved by the 50 ohm load.
    gain = 10 ** (-loss_db / 10)
    onoise = np.sqrt(4 * KT0 * 50) / 2
    emf_to_load = np.sqrt(gain) / 2
    assert noise.noise_figure_db(onoise / emf_to_load) == pytest.approx(loss_db, abs=1e-9)


def test_single_row_case_file(capsys):
    values = cli_figures(noise.main, [CASES / "noise_28g.txt", "--rs", 50], capsys)
    assert values["nf_db"] == pytest.approx(3.0103, abs=1e-4)


def test_rs_and_t0_enter_the_formula(capsys):
    values = cli_figures(noise.main, [CASES / "noise_28g.txt", "--rs", 100, "--t0", 145], capsys)
    assert values["nf_db"] == pytest.approx(3.0103, abs=1e-4)


def sweep(tmp_path):
    frequency = np.array([26e9, 28e9, 30e9])
    factor = np.array([2.0, 4.0, 8.0])
    inoise = np.sqrt(4 * KT0 * 50 * factor)
    return write_wrdata(tmp_path / "noise.txt", ["frequency", "inoise_spectrum", "onoise_spectrum"],
                        [frequency, inoise, 3 * inoise])


def test_freq_picks_its_row(tmp_path, capsys):
    path = sweep(tmp_path)
    assert cli_figures(noise.main, [path, "--freq", 28e9], capsys)["nf_db"] == pytest.approx(6.0206, abs=1e-4)
    assert cli_figures(noise.main, [path, "--freq", 30.02e9], capsys)["nf_db"] == pytest.approx(9.0309, abs=1e-4)


def test_several_rows_need_freq(tmp_path):
    assert "give --freq" in cli_error(noise.main, [sweep(tmp_path)])


def test_freq_off_grid_is_refused(tmp_path):
    assert "within 0.1%" in cli_error(noise.main, [sweep(tmp_path), "--freq", 29e9])


def test_missing_column(tmp_path):
    path = write_wrdata(tmp_path / "onoise.txt", ["frequency", "onoise_spectrum"], [[28e9], [1e-9]])
    assert "no column 'inoise_spectrum'" in cli_error(noise.main, [path])


def test_no_header(tmp_path):
    path = tmp_path / "bare.txt"
    path.write_text(" 2.80000000e+10  1.26552473e-09 \n")
    assert "wr_vecnames" in cli_error(noise.main, [path])


@pytest.mark.parametrize("fault", FILE_FAULTS)
def test_file_faults(tmp_path, file_faults, fault):
    path = file_faults(sweep(tmp_path))[fault]
    print(f"{fault}: {cli_error(noise.main, [path, '--freq', 28e9])}")


def test_cli_through_subprocess(tmp_path):
    result = cli("noise", CASES / "noise_28g.txt", "--rs", "50")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["nf_db"] == pytest.approx(3.0103, abs=1e-4)

    empty = tmp_path / "empty.txt"
    empty.write_text("")
    result = cli("noise", empty, "--rs", "50")
    assert result.returncode != 0
    assert result.stderr.strip() == f"error: {empty}: file is empty"
    assert result.stdout == ""


def source_line(path):
    lines = [line for line in Path(path).read_text().splitlines() if line.startswith("rsrc ")]
    assert len(lines) == 1, f"{path}: {len(lines)} rsrc lines"
    return lines[0]


def test_bench_source_is_at_290_K():
    # ngspice adds TNOM to a resistor's own temp in .noise, so run the bench's own line.
    deck = CASES / "source_290k.sp"
    assert source_line(deck) == source_line(ROOT / "bench" / "noise.sp")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=CASES, capture_output=True, text=True, timeout=60)
    densities = [float(line.split("=")[1]) for line in result.stdout.splitlines()
                 if line.strip().startswith("onoise_rsrc =")]
    print(f"source noise into the load at -20, 27 and 85 C: {densities}")
    assert len(densities) == 3, result.stdout + result.stderr

    # check each against 50 ohm at 290 K, halved by the load
    expected = np.sqrt(4 * KT0 * 50) / 2
    for density in densities:
        assert density == pytest.approx(expected, rel=2e-4)
