# Tone gain tests

import numpy as np
import pytest

from conftest import FILE_FAULTS, cli, cli_error, cli_figures, figures, uneven_time, write_wrdata
from etavolt import tone

F0 = 28e9
ARGS = ["--f0", F0, "--source", "v(emf)", "--load", "v(out)"]


def write_tone(path, cycles=40, amplitude=0.01, seed=1):
    w = 2 * np.pi * F0
    time = uneven_time(cycles / F0, 1 / (100 * F0), seed)
    emf = 0.3 + amplitude * (np.sin(w * time) + 0.1 * np.sin(2 * w * time))
    load = -0.2 + amplitude * (2 * np.sin(w * time + 1.0) + 0.5 * np.sin(2 * w * time - 0.4))
    return write_wrdata(path, ["time", "v(emf)", "v(out)"], [time, emf, load])


def test_known_amplitude_ratio(tmp_path, capsys):
    values = cli_figures(tone.main, [write_tone(tmp_path / "tone.txt"), *ARGS], capsys)
    assert values["gain_db"] == pytest.approx(20 * np.log10(4.0), abs=1e-3)


def test_other_frequency_gives_its_own_answer(tmp_path, capsys):
    path = write_tone(tmp_path / "tone.txt")
    args = ["--f0", 2 * F0, "--source", "v(emf)", "--load", "v(out)"]
    values = cli_figures(tone.main, [path, *args], capsys)
    assert values["gain_db"] == pytest.approx(20.0, abs=1e-2)


def test_uniform_and_uneven_steps_agree(tmp_path):
    uneven = write_tone(tmp_path / "uneven.txt", seed=7)
    w = 2 * np.pi * F0
    time = np.arange(0, 40 / F0, 1 / (50 * F0))
    even = write_wrdata(tmp_path / "even.txt", ["time", "v(emf)", "v(out)"],
                        [time, 0.01 * np.sin(w * time), 0.02 * np.sin(w * time + 1.0)])
    gains = [tone.transducer_gain_db(*tone.tone_phasors(tone.read_wrdata(path), F0, "v(emf)", "v(out)", 20))
             for path in (uneven, even)]
    assert gains == pytest.approx([20 * np.log10(4.0)] * 2, abs=2e-3)


def write_burst(path, start_cycles=20, tone_cycles=28, tail_cycles=0, settle_cycles=2.5):
    """A tone that starts after a quiet stretch, with a load envelope that rises as 1 - exp(-t/tau)."""
    w = 2 * np.pi * F0
    stop = (start_cycles + tone_cycles + tail_cycles) / F0
    time = uneven_time(stop, 1 / (100 * F0), seed=3)
    since = time - start_cycles / F0
    on = (since >= 0) & (since < tone_cycles / F0)
    emf = np.where(on, 0.01 * np.sin(w * since), 0.0)
    envelope = np.where(since >= 0, 1 - np.exp(-np.clip(since, 0, None) * F0 / settle_cycles), 0.0)
    load = np.where(on, 0.05 * envelope * np.sin(w * since + 0.7), 0.0)
    return write_wrdata(path, ["time", "v(emf)", "v(out)"], [time, emf, load])


def test_window_starts_after_the_envelope_settles(tmp_path, capsys):
    # The last 20 of 28 cycles start while the envelope is still 4% low, and read 0.04 dB low.
    path = write_burst(tmp_path / "burst.txt")
    values = cli_figures(tone.main, [path, *ARGS, "--cycles", 12], capsys)
    assert values["gain_db"] == pytest.approx(20 * np.log10(10.0), abs=0.005)

    table = tone.read_wrdata(path)
    grid = np.arange(8 * 64, 28 * 64) / (64 * F0) + 20 / F0
    old = 20 * np.log10(2 * abs(tone.fundamental(grid, np.interp(grid, table.scale, table.column("v(out)")), F0))
                        / abs(tone.fundamental(grid, np.interp(grid, table.scale, table.column("v(emf)")), F0)))
    assert 20 * np.log10(10.0) - old > 0.03


def test_window_ends_with_the_tone(tmp_path, capsys):
    path = write_burst(tmp_path / "burst.txt", tail_cycles=30, settle_cycles=1.0)
    values = cli_figures(tone.main, [path, *ARGS], capsys)
    assert values["gain_db"] == pytest.approx(20 * np.log10(10.0), abs=0.01)


def test_unsettled_tone(tmp_path):
    path = write_burst(tmp_path / "slow.txt", settle_cycles=6.0)
    assert "settled tone" in cli_error(tone.main, [path, *ARGS])


def test_too_few_cycles(tmp_path):
    path = write_tone(tmp_path / "short.txt", cycles=15)
    assert "15 cycles" in cli_error(tone.main, [path, *ARGS])


def test_zero_source(tmp_path):
    time = uneven_time(30 / F0, 1 / (100 * F0))
    path = write_wrdata(tmp_path / "quiet.txt", ["time", "v(emf)", "v(out)"],
                        [time, np.zeros_like(time), 1e-3 * np.sin(2 * np.pi * F0 * time)])
    assert "no amplitude" in cli_error(tone.main, [path, *ARGS])


def test_node_names_match_with_or_without_v(tmp_path, capsys):
    path = write_tone(tmp_path / "tone.txt")
    values = cli_figures(tone.main, [path, "--f0", F0, "--source", "emf", "--load", "V(out)"], capsys)
    assert values["gain_db"] == pytest.approx(20 * np.log10(4.0), abs=1e-3)


def test_missing_column(tmp_path):
    path = write_tone(tmp_path / "tone.txt")
    assert "no column 'v(load)'" in cli_error(tone.main, [path, "--f0", F0, "--source", "v(emf)",
                                                          "--load", "v(load)"])


@pytest.mark.parametrize("fault", FILE_FAULTS)
def test_file_faults(tmp_path, file_faults, fault):
    path = file_faults(write_tone(tmp_path / "tone.txt"))[fault]
    print(f"{fault}: {cli_error(tone.main, [path, *ARGS])}")


def test_cli_through_subprocess(tmp_path):
    path = write_tone(tmp_path / "tone.txt")
    result = cli("tone", path, *ARGS)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["gain_db"] == pytest.approx(12.0412, abs=1e-3)

    result = cli("tone", path, *ARGS, "--cycles", "60")
    assert result.returncode != 0
    assert result.stderr.strip().startswith("error: run holds")
    assert result.stdout == ""
