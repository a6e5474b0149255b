# Start-up figure tests

import numpy as np
import pytest

from conftest import FILE_FAULTS, cli, cli_error, figures, uneven_time, write_wrdata
from etavolt import startup

STOP = 20e-6
RAMP = 10e-6
I0 = 500e-6
ARGS = ["--supply", "v(vdd)", "--current", "ic1"]


def supply_ramp(time):
    return 1.2 * np.minimum(time / RAMP, 1.0)


def exponential_start(time, start, tau):
    return np.where(time > start, I0 * (1 - np.exp(-(time - start) / tau)), 0.0)


def measure(time, current):
    return startup.startup_figures(time, supply_ramp(time), current)[0]


def test_settled_before_t90_gives_exactly_zero():
    time = uneven_time(STOP, 2e-9)
    values = measure(time, exponential_start(time, 0.0, 0.3e-6))
    assert values["settle_us"] == 0.0
    assert values["half_us"] == pytest.approx(0.3 * np.log(2), abs=1e-3)


def test_late_settle_is_timed_from_t90():
    time = uneven_time(STOP, 2e-9)
    values = measure(time, exponential_start(time, 9.5e-6, 0.3e-6))
    assert values["settle_us"] == pytest.approx(0.5 + 0.3 * np.log(50), abs=1e-3)
    assert values["half_us"] == pytest.approx(9.5 + 0.3 * np.log(2), abs=1e-3)
    assert values["ic1_ua"] == pytest.approx(500.0, rel=1e-6)
    assert values["ripple_pct"] == pytest.approx(0.0, abs=1e-6)


def glitch(time, start, height):
    # shape a trapezoid of 100 ns with 10 ns edges
    corners = [start, start + 10e-9, start + 110e-9, start + 120e-9]
    return np.interp(time, corners, [0, height, height, 0])


@pytest.mark.parametrize("heights", [(0.10, 0.05), (0.05, 0.10)], ids=["big first", "big last"])
def test_last_excursion_sets_the_settle_time(heights):
    starts = (12e-6, 15e-6)
    corners = [s + offset for s in starts for offset in (0, 10e-9, 110e-9, 120e-9)]
    time = np.union1d(uneven_time(STOP, 2e-9), corners)
    current = exponential_start(time, 1e-6, 0.3e-6)
    for start, height in zip(starts, heights):
        current = current + I0 * glitch(time, start, height)

    values = measure(time, current)
    late = heights[1]
    back_in_band = 15e-6 + 110e-9 + 10e-9 * (late - 0.02) / late
    assert values["settle_us"] == pytest.approx((back_in_band - 9e-6) * 1e6, abs=1e-3)


def test_ripple_of_a_known_sine():
    time = uneven_time(STOP, 1e-9)
    current = exponential_start(time, 1e-6, 0.3e-6) + 2e-6 * np.sin(2 * np.pi * 10e6 * time)
    values = measure(time, current)
    assert values["ic1_ua"] == pytest.approx(500.0, rel=1e-5)
    assert values["ripple_pct"] == pytest.approx(0.8, abs=1e-3)
    assert values["settle_us"] == 0.0


def test_core_that_never_starts(tmp_path):
    time = uneven_time(STOP, 20e-9)
    path = write_wrdata(tmp_path / "dead.txt", ["time", "v(vdd)", "ic1"],
                        [time, supply_ramp(time), np.full_like(time, 1e-6)])
    assert cli_error(startup.main, [path, *ARGS]) == "error: core never starts (IC1 = 1 uA)"


def good_file(tmp_path):
    time = uneven_time(STOP, 20e-9)
    return write_wrdata(tmp_path / "startup.txt", ["time", "v(vdd)", "ic1"],
                        [time, supply_ramp(time), exponential_start(time, 9.5e-6, 0.3e-6)])


def test_cli_through_subprocess(tmp_path):
    result = cli("startup", good_file(tmp_path), *ARGS)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["settle_us", "ic1_ua", "ripple_pct", "half_us"]
    assert values["settle_us"] == pytest.approx(0.5 + 0.3 * np.log(50), abs=0.02)

    result = cli("startup", good_file(tmp_path), "--supply", "v(vdd)", "--current", "i(vcc)")
    assert result.returncode != 0
    assert result.stderr.strip().splitlines()[-1].startswith("error: ")
    assert "no column 'i(vcc)'" in result.stderr


def test_scale_repeated_without_singlescale(tmp_path, capsys):
    time = uneven_time(STOP, 20e-9)
    path = write_wrdata(tmp_path / "pairs.txt", ["time", "v(vdd)", "time", "ic1"],
                        [time, supply_ramp(time), time, exponential_start(time, 9.5e-6, 0.3e-6)])
    startup.run(startup.main, [str(path), *ARGS])
    assert "half_us" in capsys.readouterr().out


def test_time_going_backwards(tmp_path):
    time = uneven_time(STOP, 20e-9)
    time[100], time[101] = time[101], time[100]
    path = write_wrdata(tmp_path / "backwards.txt", ["time", "v(vdd)", "ic1"],
                        [time, supply_ramp(time), np.full_like(time, I0)])
    assert "goes backwards" in cli_error(startup.main, [path, *ARGS])


def test_run_shorter_than_ripple_window(tmp_path):
    time = uneven_time(0.5e-6, 2e-9)
    path = write_wrdata(tmp_path / "short.txt", ["time", "v(vdd)", "ic1"],
                        [time, np.full_like(time, 1.2), np.full_like(time, I0)])
    assert "shorter than the ripple window" in cli_error(startup.main, [path, *ARGS])


@pytest.mark.parametrize("fault", FILE_FAULTS)
def test_file_faults(tmp_path, file_faults, fault):
    path = file_faults(good_file(tmp_path))[fault]
    print(f"{fault}: {cli_error(startup.main, [path, *ARGS])}")
