# Trim error tests

import pytest

from conftest import CASES
from etavolt import trim
from etavolt.cli import MeasurementError


def test_error_is_relative_to_nominal_with_its_sign():
    assert trim.error_pct(546e-6) == pytest.approx(5.0)
    assert trim.error_pct(494e-6) == pytest.approx(-5.0)
    assert trim.error_pct(1040e-6) == pytest.approx(100.0)


def test_case_log_gives_its_figures():
    figures = trim.judge(trim.read_figures((CASES / "trim_run.log").read_text()))
    assert figures["code"] == 5
    assert figures["ic1_err_pct"] == pytest.approx(0.5)
    assert figures["ic1_pretrim_err_pct"] == pytest.approx(8.0)
    assert figures["power_mw"] == pytest.approx(3.9316)
    assert figures["ic1_ua"] == pytest.approx(522.6)


def test_error_after_trim_is_a_magnitude():
    text = (CASES / "trim_run.log").read_text().replace("5.226000e-04", "5.174000e-04")
    figures = trim.judge(trim.read_figures(text))
    assert figures["ic1_err_pct"] == pytest.approx(0.5)


@pytest.mark.parametrize("name", ["pretrim_ic1", "code", "final_ic1", "final_power"])
def test_missing_figure_fails(name):
    lines = [line for line in (CASES / "trim_run.log").read_text().splitlines() if not line.startswith(name)]
    with pytest.raises(MeasurementError, match=name):
        trim.judge(trim.read_figures("\n".join(lines)))


def test_ngspice_error_fails():
    text = (CASES / "trim_run.log").read_text() + "Error: the trim search met the core's zero state in 4 trials\n"
    with pytest.raises(MeasurementError, match="zero state"):
        trim.read_figures(text)


def test_garbled_figure_is_not_read():
    text = (CASES / "trim_run.log").read_text().replace("code = 5", "code = five")
    with pytest.raises(MeasurementError, match="code"):
        trim.judge(trim.read_figures(text))


def test_code_outside_the_word_fails():
    text = (CASES / "trim_run.log").read_text().replace("code = 5", "code = 16")
    with pytest.raises(MeasurementError, match="code 16"):
        trim.judge(trim.read_figures(text))


def test_missing_log_fails(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        trim.run(trim.main, ["--log", str(tmp_path / "absent.log")])
    assert "error:" in str(stop.value)


def test_deck_measures_before_trim_at_the_nominal_code():
    text = trim.deck("header.spice", "cells.spice")
    before = text[: text.index('echo "pretrim_ic1')]
    steps = [line.split()[1:] for line in before.splitlines() if line.startswith(("alter vtrim", "op"))]
    print(f"steps before the pretrim figure: {steps}")
    # code 0111, then its operating point
    assert steps[1:] == [["vtrim3", "dc", "=", "0"], ["vtrim2", "dc", "=", "$&pin_high"],
                         ["vtrim1", "dc", "=", "$&pin_high"], ["vtrim0", "dc", "=", "$&pin_high"], []]
    assert before.rstrip().endswith("let pretrim_ic1 = -i(vcc)")


def test_deck_searches_against_the_target():
    text = trim.deck("header.spice", "cells.spice")
    targets = [line for line in text.splitlines() if line.startswith("let target")]
    assert targets == ["let target = 530.1e-6"]
    # the search must come after the pretrim point and before the power-up
    assert text.index("pretrim_ic1") < text.index("let target") < text.index("tran 5n 15u")
