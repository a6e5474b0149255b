# Compression point tests

import numpy as np
import pytest

from conftest import cli, cli_error, cli_figures, figures, uneven_time, write_wrdata
from etavolt import compression
from etavolt.cli import MeasurementError

F0 = 28e9
ARGS = ["--f0", F0, "--source", "v(emf)", "--load", "v(out)"]

# Cubic limiter G (x - c x^3) on the matched input voltage x = emf / 2.
# Its gain falls 1 dB where 0.75 c X^2 = 1 - 10^(-1/20), which is X = 0.1 V (-10 dBm available).
GAIN = 5.0
CUBIC = (1 - 10 ** (-1 / 20)) / (0.75 * 0.1 ** 2)


def write_level(path, pin_dbm, seed):
    emf_amplitude = np.sqrt(8 * 50 * 1e-3 * 10 ** (pin_dbm / 10))
    time = uneven_time(12 / F0, 1 / (100 * F0), seed)
    emf = emf_amplitude * np.sin(2 * np.pi * F0 * time)
    x = emf / 2
    return write_wrdata(path, ["time", "v(emf)", "v(out)"], [time, emf, GAIN * (x - CUBIC * x ** 3)])


def sweep(tmp_path, levels):
    return [write_level(tmp_path / f"level_{index}.txt", pin, index) for index, pin in enumerate(levels)]


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_cubic_limiter_in_either_file_order(tmp_path, capsys, order):
    paths = sweep(tmp_path, np.arange(-40, 1, 2.0))
    if order == "falling":
        paths = paths[::-1]
    values = cli_figures(compression.main, [*paths, *ARGS], capsys)
    assert values["ip1db_dbm"] == pytest.approx(-10.0, abs=0.02)
    assert values["gain_small_db"] == pytest.approx(20 * np.log10(GAIN), abs=0.01)


PINS = [-40, -30, -20, -15, -10, -5]
GAINS = [15.0, 15.1, 13.8, 14.5, 13.0, 12.0]


@pytest.mark.parametrize("order", ["as swept", "reversed", "shuffled"])
def test_first_drop_is_used_whatever_the_order(order):
    index = {"as swept": [0, 1, 2, 3, 4, 5], "reversed": [5, 4, 3, 2, 1, 0],
             "shuffled": [3, 0, 5, 2, 4, 1]}[order]
    small, ip1db = compression.input_1db_point([PINS[i] for i in index], [GAINS[i] for i in index])
    assert small == 15.0
    assert ip1db == pytest.approx(-30 + 10 * (14.0 - 15.1) / (13.8 - 15.1))


def test_available_power():
    assert compression.available_power_dbm(np.sqrt(8 * 50 * 1e-3)) == pytest.approx(0.0)
    assert compression.available_power_dbm(1.0, rs=25) == pytest.approx(10 * np.log10(1 / 200 / 1e-3))


def test_lowest_levels_must_agree():
    with pytest.raises(MeasurementError, match="lowest levels are not small-signal"):
        compression.input_1db_point([-40, -30, -20], [15.0, 14.7, 13.0])


def test_sweep_that_never_compresses(tmp_path):
    paths = sweep(tmp_path, [-40, -35, -30])
    assert cli_error(compression.main, [*paths, *ARGS]).startswith("error: no 1 dB compression up to -30.0")


def test_cli_through_subprocess(tmp_path):
    paths = sweep(tmp_path, np.arange(-30, 1, 2.0))
    result = cli("compression", *paths, *ARGS)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["ip1db_dbm", "gain_small_db"]
    assert values["ip1db_dbm"] == pytest.approx(-10.0, abs=0.05)

    broken = tmp_path / "broken.txt"
    broken.write_text(" time            v(emf)          v(out)\n 0.0 1.0\n")
    result = cli("compression", *paths, broken, *ARGS)
    assert result.returncode != 0
    assert result.stderr.strip().splitlines()[-1] == f"error: {broken} line 2: expected 3 numbers, found 2"
    assert result.stdout == ""
