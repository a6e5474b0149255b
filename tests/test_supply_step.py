# Supply step figure tests

import numpy as np
import pytest

from conftest import FILE_FAULTS, cli_error, cli_figures, uneven_time, write_wrdata
from etavolt import supply_step
from etavolt.cli import MeasurementError

STOP = 25e-6
EDGES = (15e-6, 20e-6)
I0 = 500e-6
ARGS = ["--supply", "v(vdd)", "--current", "ic1"]


def time_grid():
    # put samples on every corner of the supply
    corners = [10e-6, EDGES[0], EDGES[0] + 1e-9, EDGES[1], EDGES[1] + 1e-9]
    return np.union1d(uneven_time(STOP, 4e-9), corners)


def supply_wave(time, low, high):
    return np.interp(time, [0, 10e-6, EDGES[0], EDGES[0] + 1e-9, EDGES[1], EDGES[1] + 1e-9, STOP],
                     [0, low, low, high, high, low, low])


def response(time, levels, kicks, tau, ring=0.0):
    """IC1 stepping to levels[k] as each edge ends, starting kicks[k] beyond it and decaying."""
    current = np.full_like(time, I0)
    for edge, level, kick in zip(EDGES, levels, kicks):
        after = time >= edge + 1e-9
        delay = time[after] - edge - 1e-9
        shape = np.exp(-delay / tau) * (np.cos(2 * np.pi * ring * delay) if ring else 1.0)
        current[after] = level + kick * shape
    return current


def test_exponential_recovery_settles_at_its_known_time():
    time = time_grid()
    current = response(time, [505e-6, I0], [20e-6, -20e-6], tau=50e-9)
    figures, context = supply_step.step_figures(time, supply_wave(time, 1.08, 1.2), current)
    assert context["edges"] == pytest.approx(np.add(EDGES, 0.02e-9), abs=1e-12)
    # the return edge kicks 20 uA against 500 uA and decays to the 1% band
    assert figures["peak_pct"] == pytest.approx(4.0, rel=1e-3)
    # timed from the start of the edge, 1 ns before the response
    assert figures["settle_ns"] == pytest.approx(1 + 50 * np.log(4), rel=0.003)
    assert figures["rebound_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["shift_pct"] == pytest.approx(1.0, rel=1e-3)
    assert figures["ic1_ua"] == pytest.approx(500.0, rel=1e-4)


def test_ringing_gives_its_rebound():
    time = time_grid()
    tau, ring = 200e-9, 5e6
    current = response(time, [I0, I0], [50e-6, 50e-6], tau=tau, ring=ring)
    figures, _ = supply_step.step_figures(time, supply_wave(time, 1.08, 1.2), current)
    # the first swing back comes half a period later
    assert figures["rebound_pct"] == pytest.approx(10 * np.exp(-0.5 / (ring * tau)), rel=0.02)
    assert figures["peak_pct"] == pytest.approx(10.0, rel=1e-3)


@pytest.mark.parametrize("rings", [(5e6, 0.0), (0.0, 5e6)], ids=["first rings", "second rings"])
def test_ringing_edge_sets_the_rebound(rings):
    time = time_grid()
    current = np.full_like(time, I0)
    tau = 200e-9
    for edge, ring in zip(EDGES, rings):
        after = time >= edge + 1e-9
        delay = time[after] - edge - 1e-9
        shape = np.exp(-delay / tau) * (np.cos(2 * np.pi * ring * delay) if ring else 1.0)
        current[after] = I0 + 50e-6 * shape
    figures, context = supply_step.step_figures(time, supply_wave(time, 1.08, 1.2), current)
    print(f"rebound by edge: {[round(result['rebound_pct'], 3) for result in context['results']]}")
    assert figures["rebound_pct"] == pytest.approx(10 * np.exp(-0.5 / (5e6 * tau)), rel=0.02)


def test_step_down_from_a_high_supply():
    time = time_grid()
    current = response(time, [490e-6, I0], [-10e-6, 10e-6], tau=50e-9)
    figures, context = supply_step.step_figures(time, supply_wave(time, 1.32, 1.2), current)
    assert context["edges"] == pytest.approx(EDGES, abs=1e-9)
    assert figures["shift_pct"] == pytest.approx(-2.0, rel=1e-3)


@pytest.mark.parametrize("taus", [(100e-9, 20e-9), (20e-9, 100e-9)], ids=["first slower", "second slower"])
def test_slower_edge_sets_the_settle_time(taus):
    time = time_grid()
    current = np.full_like(time, I0)
    for edge, tau in zip(EDGES, taus):
        after = time >= edge + 1e-9
        current[after] = I0 + 25e-6 * np.exp(-(time[after] - edge - 1e-9) / tau)
    figures, _ = supply_step.step_figures(time, supply_wave(time, 1.08, 1.2), current)
    assert figures["settle_ns"] == pytest.approx(100 * np.log(5), rel=0.02)


def test_no_step_fails():
    time = time_grid()
    with pytest.raises(MeasurementError, match="no supply step"):
        supply_step.step_figures(time, supply_wave(time, 1.2, 1.2), np.full_like(time, I0))


def test_core_off_fails():
    time = time_grid()
    with pytest.raises(MeasurementError, match="core is off"):
        supply_step.step_figures(time, supply_wave(time, 1.08, 1.2), np.full_like(time, 1e-7))


def test_current_that_never_settles_gives_the_whole_span():
    time = time_grid()
    current = I0 * (1 + 0.1 * np.sin(2 * np.pi * 1e6 * time))
    figures, _ = supply_step.step_figures(time, supply_wave(time, 1.08, 1.2), current)
    assert figures["settle_ns"] > 4000


def test_current_outside_the_band_at_the_end_fails():
    time = time_grid()
    current = response(time, [505e-6, I0], [20e-6, -20e-6], tau=50e-9)
    current[-1] = 1.1 * I0
    with pytest.raises(MeasurementError, match="still outside"):
        supply_step.step_figures(time, supply_wave(time, 1.08, 1.2), current)


def good_file(tmp_path):
    time = time_grid()
    current = response(time, [505e-6, I0], [20e-6, -20e-6], tau=50e-9)
    return write_wrdata(tmp_path / "supply_step.txt", ["time", "v(vdd)", "ic1"],
                        [time, supply_wave(time, 1.08, 1.2), current])


def test_cli_prints_every_figure(tmp_path, capsys):
    values = cli_figures(supply_step.main, [good_file(tmp_path), *ARGS], capsys)
    assert list(values) == ["settle_ns", "peak_pct", "rebound_pct", "shift_pct", "ic1_ua"]


@pytest.mark.parametrize("fault", FILE_FAULTS)
def test_file_faults(tmp_path, file_faults, fault):
    path = file_faults(good_file(tmp_path))[fault]
    print(f"{fault}: {cli_error(supply_step.main, [path, *ARGS])}")
