# Trim range summary tests

import pytest

from conftest import cli_error
from etavolt import trim_range
from etavolt.cli import MeasurementError, run


def write_run(folder, samples, search_codes=None):
    """A signoff run folder holding one command.log a sample, by number: (code, IC1 uA, before %).

    The search's code equals the controller's unless search_codes gives it by sample.
    """
    search_codes = search_codes or {}
    base = folder / "spec" / "trim"
    (base / "slow_cold").mkdir(parents=True)
    for number, (code, ic1_ua, pretrim) in samples.items():
        path = base / f"slow_cold_temp_27_vcc_1.2_vdd_1.2_sample_{number}"
        path.mkdir()
        error = abs(100 * (ic1_ua / 520 - 1))
        (path / "command.log").write_text(
            f"running the trim search and power-up in {path}\n"
            f"code {code}, IC1 {ic1_ua:.1f} uA\n"
            f"code = {code}\nsearch_code = {search_codes.get(number, code)}\nic1_ua = {ic1_ua}\nic2_ua = 2300\n"
            f"ic1_err_pct = {error}\nic1_pretrim_err_pct = {pretrim}\npower_mw = 4.0\n")
    return folder


SAMPLES = {1: (12, 525.2, -10.0), 2: (11, 512.2, -7.5), 3: (14, 527.6, -15.0)}


def test_summary_of_known_samples(tmp_path):
    summary = trim_range.summarize(trim_range.find_samples(write_run(tmp_path, SAMPLES)), 3)
    assert summary["count"] == 3
    assert summary["pretrim_min"] == -15.0 and summary["pretrim_low_sample"] == 3
    assert summary["pretrim_max"] == -7.5 and summary["pretrim_high_sample"] == 2
    assert summary["pretrim_mean"] == pytest.approx(-32.5 / 3)
    assert summary["pretrim_sigma"] == pytest.approx(3.8188, abs=1e-4)
    assert summary["codes"] == {12: 1, 11: 1, 14: 1}
    assert summary["worst"] == 2
    assert summary["worst_error"] == pytest.approx(-1.5)
    assert summary["error_max"] == pytest.approx(1.4615, abs=1e-4)
    assert summary["over_goal"] == [] and summary["failures"] == []


@pytest.mark.parametrize("errors, worst", [((-1.9, 1.8), 1), ((1.8, -1.9), 2), ((1.9, -1.8), 1)])
def test_worst_error_by_magnitude_in_either_order(tmp_path, errors, worst):
    samples = {n + 1: (8, 520 * (1 + e / 100), 0.0) for n, e in enumerate(errors)}
    summary = trim_range.summarize(trim_range.find_samples(write_run(tmp_path, samples)), 2)
    assert summary["worst"] == worst
    assert summary["worst_error"] == pytest.approx(errors[worst - 1])


def test_end_code_beyond_the_limit_is_reported_and_fails(tmp_path, capsys):
    samples = dict(SAMPLES)
    samples[4] = (15, 520 * 0.93, -25.0)
    folder = write_run(tmp_path, samples)
    summary = trim_range.summarize(trim_range.find_samples(folder), 4)
    assert summary["end_codes"] == [4] and summary["end_over_limit"] == [4]
    assert summary["over_limit"] == [4] and summary["over_goal"] == [4]
    message = cli_error(trim_range.main, [folder, "--samples", 4])
    assert "1 samples beyond 5%" in message
    assert "1111     1 #" in capsys.readouterr().out


def test_report_holds_the_histogram(tmp_path):
    summary = trim_range.summarize(trim_range.find_samples(write_run(tmp_path, SAMPLES)), 3)
    text = trim_range.report("slow_cold", summary)
    assert "  1011     1 #" in text and "  1100     1 #" in text and "  1110     1 #" in text
    assert "  0000     0" in text
    assert "-15.00% (sample 3) to -7.50% (sample 2), mean -10.83%, sigma 3.82%" in text


def test_clean_run_passes(tmp_path, capsys):
    run(trim_range.main, [str(write_run(tmp_path, SAMPLES)), "--samples", "3"])
    out = capsys.readouterr().out
    assert ": 3 samples" in out and "FAILED" not in out


@pytest.mark.parametrize("damage, reason", [
    ("remove folder", "no run folder"),
    ("remove log", "no command.log"),
    ("garble", "unreadable figure"),
    ("drop code", "no code"),
    ("code 16", "code 16.0 outside the word"),
], ids=["folder", "log", "garbled", "no code", "code 16"])
def test_broken_sample_is_a_failure(tmp_path, damage, reason):
    folder = write_run(tmp_path, SAMPLES)
    path = folder / "spec" / "trim" / "slow_cold_temp_27_vcc_1.2_vdd_1.2_sample_2"
    log = path / "command.log"
    if damage == "remove folder":
        log.unlink()
        path.rmdir()
    elif damage == "remove log":
        log.unlink()
    elif damage == "garble":
        log.write_text(log.read_text().replace("ic1_ua = 512.2", "ic1_ua = 512.2.1"))
    elif damage == "drop code":
        log.write_text(log.read_text().replace("code = 11\n", ""))
    else:
        log.write_text(log.read_text().replace("code = 11", "code = 16"))
    summary = trim_range.summarize(trim_range.find_samples(folder), 3)
    assert [number for number, _ in summary["failures"]] == [2]
    assert reason in summary["failures"][0][1]
    assert "1 samples failed" in cli_error(trim_range.main, [folder, "--samples", 3])


def test_fewer_samples_than_asked_fail(tmp_path):
    message = cli_error(trim_range.main, [write_run(tmp_path, SAMPLES), "--samples", 300])
    assert "297 samples failed" in message


def test_missing_run_folder_fails(tmp_path):
    assert "no such folder" in cli_error(trim_range.main, [tmp_path / "absent", "--samples", 3])


def test_run_without_samples_fails(tmp_path):
    (tmp_path / "spec" / "trim" / "slow_cold").mkdir(parents=True)
    with pytest.raises(MeasurementError, match="no sample folders"):
        trim_range.find_samples(tmp_path)


def test_controller_code_other_than_the_search_is_reported_and_fails(tmp_path, capsys):
    folder = write_run(tmp_path, SAMPLES, search_codes={2: 10})
    summary = trim_range.summarize(trim_range.find_samples(folder), 3)
    assert summary["search_differs"] == [2]
    message = cli_error(trim_range.main, [folder, "--samples", 3])
    assert "differs from the search's in 1 samples" in message
    assert "other than the search's: 1 samples [2]" in capsys.readouterr().out


def test_sample_without_the_search_code_fails(tmp_path):
    folder = write_run(tmp_path, SAMPLES)
    log = next((folder / "spec" / "trim").glob("*_sample_1")) / "command.log"
    log.write_text(log.read_text().replace("search_code = 12\n", ""))
    summary = trim_range.summarize(trim_range.find_samples(folder), 3)
    assert summary["failures"] == [(1, "no search_code (the run failed)")]
