# Flow report tests

import json
from pathlib import Path

import pytest

from conftest import CASES, cli_error
from etavolt import flow
from etavolt.cli import MeasurementError

FIXTURES = Path(__file__).resolve().parent / "fixtures"


def fixture(name):
    # drop the line that says where the report came from
    return (FIXTURES / name).read_text().split("\n", 1)[1]


def corners_text():
    return fixture("flow_6_finish_corners.rpt")


def make_run(tmp_path, corners=None, drc="", antennas="", sdc=None, finish=None, route=None):
    """A flow work folder holding the reports that judge reads."""
    run = flow.FlowRun(tmp_path / "flow")
    for folder in (run.reports, run.logs, run.results):
        folder.mkdir(parents=True)
    (run.reports / "6_finish_corners.rpt").write_text(corners_text() if corners is None else corners)
    (run.reports / "5_route_drc.rpt").write_text(drc)
    (run.reports / "drt_antennas.log").write_text(antennas)
    (run.results / "6_final.sdc").write_text(
        "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n" if sdc is None else sdc)
    metrics = {
        "finish__timing__setup__ws": 13.6502,
        "finish__timing__hold__ws": 0.123963,
        "finish__design__instance__count__stdcell": 179,
        "finish__design__instance__area__stdcell": 3046.38,
    }
    metrics.update(finish or {})
    (run.logs / "6_report.json").write_text(json.dumps(metrics))
    router = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}
    router.update(route or {})
    (run.logs / "5_2_route.json").write_text(json.dumps(router))
    return run


# worst slack at each corner

def test_real_report_gives_each_corner():
    worst = flow.read_corner_slacks(corners_text())
    assert worst[("setup", "slow")] == pytest.approx(13.6502)
    assert worst[("setup", "fast")] == pytest.approx(14.9012)
    assert worst[("hold", "slow")] == pytest.approx(0.3682)
    assert worst[("hold", "fast")] == pytest.approx(0.1240)


def test_corners_are_read_by_name_and_negative_slack_kept():
    worst = flow.read_corner_slacks((CASES / "flow_corners_fast_first.rpt").read_text())
    assert worst[("setup", "fast")] == pytest.approx(-0.4)
    assert worst[("setup", "slow")] == pytest.approx(1.25)
    assert worst[("hold", "fast")] == pytest.approx(0.21)
    assert worst[("hold", "slow")] == pytest.approx(-0.03)


def test_worst_over_corners_takes_the_lower(tmp_path):
    # the real run is worst at slow for setup and at fast for hold
    figures = flow.judge(make_run(tmp_path))
    assert figures["setup_slack_ns"] == pytest.approx(13.6502)
    assert figures["hold_slack_ns"] == pytest.approx(0.1240)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.3682)
    assert figures["cells"] == 179
    assert figures["area_um2"] == pytest.approx(3046.38)
    assert figures["violations"] == 0


def test_worst_over_corners_in_the_other_order(tmp_path):
    # the case is worst at fast for setup and at slow for hold
    run = make_run(tmp_path, corners=(CASES / "flow_corners_fast_first.rpt").read_text(),
                   finish={"finish__timing__setup__ws": -0.4, "finish__timing__hold__ws": -0.03})
    figures = flow.judge(run)
    assert figures["setup_slack_ns"] == pytest.approx(-0.4)
    assert figures["hold_slack_ns"] == pytest.approx(-0.03)


def test_slack_unlike_the_flows_own_fails(tmp_path):
    run = make_run(tmp_path, finish={"finish__timing__setup__ws": 14.9012})
    with pytest.raises(MeasurementError, match="flow reports"):
        flow.judge(run)


@pytest.mark.parametrize("section", ["==== setup fast", "==== hold slow"])
def test_missing_corner_fails(section):
    lines = corners_text().splitlines()
    start = lines.index(section)
    end = next((i for i in range(start + 1, len(lines)) if lines[i].startswith("====")), len(lines))
    with pytest.raises(MeasurementError, match="no (setup|hold) section"):
        flow.read_corner_slacks("\n".join(lines[:start] + lines[end:]))


def test_section_without_a_path_fails():
    text = corners_text().split("==== hold fast")[0] + "==== hold fast\nNo paths found.\n"
    with pytest.raises(MeasurementError, match="hold section for the fast corner holds no path"):
        flow.read_corner_slacks(text)


def test_repeated_section_fails():
    with pytest.raises(MeasurementError, match="reported twice"):
        flow.read_corner_slacks(corners_text() + "\n==== setup slow\n   1.0000   slack (MET)\n")


@pytest.mark.parametrize("old, new", [
    ("13.6502   slack (MET)", "13.65O2   slack (MET)"),
    ("13.6502   slack (MET)", "13.6502   slack"),
    ("0.1240   slack (MET)", "inf   slack (MET)"),
])
def test_garbled_slack_line_fails(old, new):
    with pytest.raises(MeasurementError, match="unparsed slack line"):
        flow.read_corner_slacks(corners_text().replace(old, new))


@pytest.mark.parametrize("source, old, new", [
    ("fixture", "13.6502   slack (MET)", "-13.6502   slack (MET)"),
    ("case", "-0.4000   slack (VIOLATED)", "0.4000   slack (VIOLATED)"),
])
def test_slack_sign_against_its_verdict_fails(source, old, new):
    text = corners_text() if source == "fixture" else (CASES / "flow_corners_fast_first.rpt").read_text()
    with pytest.raises(MeasurementError, match="marked"):
        flow.read_corner_slacks(text.replace(old, new))


def test_violation_that_rounds_to_zero_stays_negative():
    text = corners_text().replace("0.1240   slack (MET)", "-0.0000   slack (VIOLATED)")
    assert flow.read_corner_slacks(text)[("hold", "fast")] == pytest.approx(-0.0001)


# routing and antenna violations

def test_drc_report_counts_violations():
    assert flow.read_drc_report(fixture("flow_route_drc.rpt")) == 5
    assert flow.read_drc_report("") == 0


def test_drc_violation_without_box_fails():
    lines = fixture("flow_route_drc.rpt").splitlines()
    del lines[2]
    with pytest.raises(MeasurementError, match="bounding box"):
        flow.read_drc_report("\n".join(lines))


def test_garbled_drc_line_fails():
    text = fixture("flow_route_drc.rpt").replace("bbox = (49.3400,", "bbox = (49.34OO,")
    with pytest.raises(MeasurementError, match="unparsed DRC line"):
        flow.read_drc_report(text)


def test_antenna_report_counts_nets():
    assert flow.read_antenna_report(fixture("flow_antennas.log")) == 0
    assert flow.read_antenna_report((CASES / "flow_antennas_violated.log").read_text()) == 2
    assert flow.read_antenna_report("") == 0


def test_garbled_antenna_line_fails():
    text = (CASES / "flow_antennas_violated.log").read_text().replace("Required ratio:  200.00", "Required ratio: 2OO", 1)
    with pytest.raises(MeasurementError, match="unparsed antenna line"):
        flow.read_antenna_report(text)


def test_antenna_detail_before_a_net_fails():
    text = (CASES / "flow_antennas_violated.log").read_text().split("\n", 1)[1]
    with pytest.raises(MeasurementError, match="unparsed antenna line"):
        flow.read_antenna_report(text)


def test_violations_add_routing_and_antenna(tmp_path):
    run = make_run(tmp_path, drc=fixture("flow_route_drc.rpt"), antennas=(CASES / "flow_antennas_violated.log").read_text(),
                   route={"detailedroute__route__drc_errors": 5, "detailedroute__antenna__violating__nets": 2})
    figures = flow.judge(run)
    assert (figures["drc_violations"], figures["antenna_violations"], figures["violations"]) == (5, 2, 7)


def test_report_unlike_the_routers_count_fails(tmp_path):
    run = make_run(tmp_path, route={"detailedroute__route__drc_errors": 3})
    with pytest.raises(MeasurementError, match="drc_errors"):
        flow.judge(run)


# missing or incomplete runs

@pytest.mark.parametrize("name", ["reports/6_finish_corners.rpt", "reports/5_route_drc.rpt", "reports/drt_antennas.log",
                                  "results/6_final.sdc", "logs/6_report.json", "logs/5_2_route.json"])
def test_missing_report_fails(tmp_path, name):
    run = make_run(tmp_path)
    folder, file = name.split("/")
    (getattr(run, folder) / file).unlink()
    with pytest.raises(MeasurementError, match=file.replace(".", r"\.")):
        flow.judge(run)


def test_missing_metric_fails(tmp_path):
    run = make_run(tmp_path)
    (run.logs / "6_report.json").write_text(json.dumps({"finish__timing__setup__ws": 13.6502}))
    with pytest.raises(MeasurementError, match="finish__timing__hold__ws"):
        flow.judge(run)


@pytest.mark.parametrize("sdc", ["", "set_timing_derate -early 0.9500\n", "set_timing_derate -early 0.9000\nset_timing_derate -late 1.1000\n"])
def test_missing_derate_fails(tmp_path, sdc):
    with pytest.raises(MeasurementError, match="derate"):
        flow.judge(make_run(tmp_path, sdc=sdc))


def test_missing_logic_bench_fails_after_the_flow_figures(tmp_path, monkeypatch, capsys):
    run = make_run(tmp_path)
    monkeypatch.setattr(flow, "LOGIC_BENCH", tmp_path / "absent.py")
    message = cli_error(flow.main, ["--read", run.work])
    assert "routed netlist was not simulated" in message
    assert "setup_slack_ns = 13.6502" in capsys.readouterr().out


def test_missing_work_folder_fails(tmp_path):
    message = cli_error(flow.main, ["--read", tmp_path / "absent"])
    assert "no such folder" in message


# the routed netlist's logic bench

def test_logic_figures_are_renamed():
    figures = flow.read_logic_figures("failures = 0\nunknown_outputs = 3\n")
    assert figures == {"routed_failures": 0, "routed_unknown_outputs": 3}


@pytest.mark.parametrize("text, match", [
    ("failures = 0\n", "unknown_outputs"),
    ("failures = none\nunknown_outputs = 0\n", "unparsed figure"),
    ("", "failures"),
])
def test_bad_logic_output_fails(text, match):
    with pytest.raises(MeasurementError, match=match):
        flow.read_logic_figures(text)
