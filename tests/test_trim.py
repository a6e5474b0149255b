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
    figures = trim.judge(trim.read_figures((CASES / "trim_run.log").read_text()), 5)
    assert figures["code"] == 5
    assert figures["ic1_err_pct"] == pytest.approx(0.5)
    assert figures["ic1_pretrim_err_pct"] == pytest.approx(8.0)
    assert figures["power_mw"] == pytest.approx(3.9316)
    assert figures["ic1_ua"] == pytest.approx(522.6)


def test_error_after_trim_is_a_magnitude():
    text = (CASES / "trim_run.log").read_text().replace("5.226000e-04", "5.174000e-04")
    figures = trim.judge(trim.read_figures(text), 5)
    assert figures["ic1_err_pct"] == pytest.approx(0.5)


@pytest.mark.parametrize("name", ["pretrim_ic1", "code", "controller_ic2_ua", "final_ic1", "final_power"])
def test_missing_figure_fails(name):
    lines = [line for line in (CASES / "trim_run.log").read_text().splitlines() if not line.startswith(name)]
    with pytest.raises(MeasurementError, match=name):
        trim.judge(trim.read_figures("\n".join(lines)), 5)


def test_ngspice_error_fails():
    text = (CASES / "trim_run.log").read_text() + "Error: the trim search met the core's zero state in 4 trials\n"
    with pytest.raises(MeasurementError, match="zero state"):
        trim.read_figures(text)


def test_garbled_figure_is_not_read():
    text = (CASES / "trim_run.log").read_text().replace("code = 5", "code = five")
    with pytest.raises(MeasurementError, match="code"):
        trim.judge(trim.read_figures(text), 5)


def test_code_outside_the_word_fails():
    text = (CASES / "trim_run.log").read_text().replace("code = 5", "code = 16")
    with pytest.raises(MeasurementError, match="code 16"):
        trim.judge(trim.read_figures(text), 5)


def test_missing_log_fails(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        trim.run(trim.main, ["--log", str(tmp_path / "absent.log"), "--controller-log", str(CASES / "trim_controller.log")])
    assert "error:" in str(stop.value)


def test_deck_measures_before_trim_at_the_nominal_code():
    text = trim.deck("header.spice", "cells.spice", 6)
    before = text[: text.index('echo "pretrim_ic1')]
    steps = [line.split()[1:] for line in before.splitlines() if line.startswith(("alter vtrim", "op"))]
    print(f"steps before the pretrim figure: {steps}")
    # code 0111, then its operating point
    assert steps[1:] == [["vtrim3", "dc", "=", "0"], ["vtrim2", "dc", "=", "$&pin_high"],
                         ["vtrim1", "dc", "=", "$&pin_high"], ["vtrim0", "dc", "=", "$&pin_high"], []]
    assert before.rstrip().endswith("let pretrim_ic1 = -i(vcc)")


def test_deck_searches_against_the_target():
    text = trim.deck("header.spice", "cells.spice", 6)
    targets = [line for line in text.splitlines() if line.startswith("let target")]
    assert targets == ["let target = 530.1e-6"]
    # the search must come after the pretrim point and before the power-up
    assert text.index("pretrim_ic1") < text.index("let target") < text.index("tran 5n 15u")


# the controller's run

def controller_figures(**changes):
    figures = trim.read_figures((CASES / "trim_controller.log").read_text())
    figures.update(changes)
    return figures


def test_controller_code_reads_the_pins_most_significant_first():
    assert trim.read_controller(controller_figures(), 530.1e-6) == 0b0011
    swapped = controller_figures(pin3=1.2, pin2=1.2, pin1=0.0, pin0=0.0)
    assert trim.read_controller(swapped, 530.1e-6) == 0b1100


def test_controller_without_done_fails():
    with pytest.raises(MeasurementError, match="done"):
        trim.read_controller(controller_figures(search_done=0.0), 530.1e-6)


def test_controller_in_the_zero_state_fails():
    with pytest.raises(MeasurementError, match="zero state"):
        trim.read_controller(controller_figures(search_min_ic1=200e-6), 530.1e-6)


def test_pin_between_levels_fails():
    with pytest.raises(MeasurementError, match="trim2"):
        trim.read_controller(controller_figures(pin2=0.6), 530.1e-6)


@pytest.mark.parametrize("name", ["pin0", "search_done", "search_min_ic1"])
def test_controller_missing_figure_fails(name):
    figures = controller_figures()
    del figures[name]
    with pytest.raises(MeasurementError, match=name):
        trim.read_controller(figures, 530.1e-6)


@pytest.mark.parametrize("controller, search", [(5, 7), (7, 5)])
def test_code_difference_is_a_magnitude(controller, search):
    text = (CASES / "trim_run.log").read_text().replace("code = 5", f"code = {search}")
    figures = trim.judge(trim.read_figures(text), controller)
    assert (figures["code"], figures["search_code"], figures["code_diff"]) == (controller, search, 2)


def test_tester_compares_the_vcc_current_with_the_benches_target():
    assert trim.search_target() == pytest.approx(530.1e-6)
    text = trim.controller_deck("header.spice", "cells.spice", 530.1e-6)
    comparator = [line for line in text.splitlines() if line.startswith("bcompare")]
    assert comparator == ["bcompare sense 0 v = 0.5 + 0.5*tanh((-i(vcc) - 0.0005301)/1e-6)"]


def test_deck_powers_up_at_the_controllers_code():
    text = trim.deck("header.spice", "cells.spice", 0b1001)
    steps = text[text.index("* set the controller's code"): text.index("* power up")]
    alters = [line for line in steps.splitlines() if line.startswith("alter")]
    assert alters == ["alter vtrim3 dc = $&const.corner_vdd", "alter vtrim2 dc = 0",
                      "alter vtrim1 dc = 0", "alter vtrim0 dc = $&const.corner_vdd"]


def test_log_options_go_together():
    with pytest.raises(SystemExit) as stop:
        trim.run(trim.main, ["--log", str(CASES / "trim_run.log")])
    assert "together" in str(stop.value)


def test_case_logs_give_the_controllers_figures(capsys):
    trim.run(trim.main, ["--log", str(CASES / "trim_run.log"), "--controller-log", str(CASES / "trim_controller.log")])
    printed = capsys.readouterr().out
    assert "code = 3\n" in printed and "search_code = 5\n" in printed and "code_diff = 2\n" in printed
