# Trim controller bench output tests

import shutil

import pytest

from conftest import CASES, ROOT, cli_error, cli_figures
from etavolt import logic
from etavolt.cli import MeasurementError

PASS = (CASES / "logic_pass.log").read_text()
FAIL = (CASES / "logic_fail.log").read_text()


def without(text, name):
    return "\n".join(line for line in text.splitlines() if not line.startswith(name))


def test_passing_run_gives_zero_counts():
    assert logic.judge(PASS) == {"failures": 0, "unknown_outputs": 0}


def test_failing_run_keeps_each_count_apart():
    assert logic.judge(FAIL) == {"failures": 2, "unknown_outputs": 5}


@pytest.mark.parametrize("text", [PASS, FAIL], ids=["pass", "fail"])
@pytest.mark.parametrize("name", logic.FIGURES)
def test_missing_figure_fails(text, name):
    with pytest.raises(MeasurementError, match=name):
        logic.read_figures(without(text, name))


@pytest.mark.parametrize("value", ["2x", "-1", "1.5", "", "nan", "two"])
@pytest.mark.parametrize("name", logic.FIGURES)
def test_garbled_count_fails(name, value):
    text = "\n".join(f"{name} = {value}" if line.startswith(name) else line for line in FAIL.splitlines())
    print(f"{name} = {value!r}")
    with pytest.raises(MeasurementError, match=name):
        logic.read_figures(text)


@pytest.mark.parametrize("line", ["cases = 50", "Failures = 0", "failures = 2", "unknown_outputs = 5",
                                  "x_outputs = 0"])
def test_extra_figure_line_fails(line):
    for text in (PASS, FAIL):
        with pytest.raises(MeasurementError):
            logic.read_figures(text.replace("failures = ", f"{line}\nfailures = ", 1))


def test_bench_error_fails():
    text = PASS.replace("failures = 0", "error: the bench passed 200000 cycles without finishing")
    with pytest.raises(MeasurementError, match="200000 cycles"):
        logic.read_figures(text)


def test_count_that_disagrees_with_the_cases_fails():
    with pytest.raises(MeasurementError, match="lists 2 failed cases"):
        logic.judge(FAIL.replace("failures = 2", "failures = 1"))
    with pytest.raises(MeasurementError, match="lists 0 failed cases"):
        logic.judge(PASS.replace("failures = 0", "failures = 1"))


def test_output_without_cases_fails():
    with pytest.raises(MeasurementError, match="no case"):
        logic.judge("failures = 0\nunknown_outputs = 0\n")


def test_log_option_prints_both_figures(capsys):
    assert cli_figures(logic.main, ["--log", CASES / "logic_fail.log"], capsys) == {
        "failures": 2, "unknown_outputs": 5}


def test_missing_log_fails(tmp_path):
    assert "absent.log" in cli_error(logic.main, ["--log", tmp_path / "absent.log"])


def test_run_without_a_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert "SIGNOFF_DIR" in cli_error(logic.main, [])


def test_missing_netlist_fails(tmp_path):
    assert "absent.v" in cli_error(logic.main, ["--dir", tmp_path, "--netlist", tmp_path / "absent.v"])


def test_netlist_without_the_kit_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "trim_ctrl.v"
    netlist.write_text("module trim_ctrl; endmodule\n")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert "PDK_ROOT" in cli_error(logic.main, ["--dir", tmp_path, "--netlist", netlist])


def test_netlist_takes_the_place_of_the_rtl(tmp_path, monkeypatch):
    cells = tmp_path / logic.CELL_MODELS
    cells.mkdir(parents=True)
    for name in logic.CELL_FILES:
        (cells / name).write_text("")
    netlist = tmp_path / "trim_ctrl.v"
    netlist.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    files = logic.sources(logic.MODEL, netlist)
    print(f"sources: {[str(path) for path in files]}")
    assert logic.RTL not in files
    assert files[0] == logic.BENCH
    assert files[2:] == [netlist, cells / "sg13g2_stdcell.v", cells / "sg13g2_udp.v"]
    assert logic.sources(logic.MODEL)[2:] == [logic.RTL]


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasurementError, match="iverilog"):
        logic.simulate(tmp_path, [], tmp_path)


def test_broken_source_fails_to_compile(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module etavolt_lna (\n")
    message = cli_error(logic.main, ["--dir", tmp_path, "--model", broken])
    assert "iverilog exited" in message
    assert (tmp_path / "compile.log").is_file()


def test_bench_runs_on_the_rtl(tmp_path, capsys):
    assert shutil.which("iverilog"), "iverilog is not installed"
    assert (ROOT / "model" / "etavolt_lna.sv").is_file(), "the real-number model is missing"
    figures = cli_figures(logic.main, ["--dir", tmp_path], capsys)
    assert set(figures) == set(logic.FIGURES)
    log = (tmp_path / "logic.log").read_text()
    assert log.count("\ncase search_") == 27
    assert "case range: pass" in log
