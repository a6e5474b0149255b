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
