# Trim controller bench in Icarus

import os
import re
import shutil
import subprocess
from pathlib import Path

from .cli import ArgumentParser, MeasurementError, print_figures, progress, run

ROOT = Path(__file__).resolve().parent.parent

BENCH = ROOT / "tb" / "trim_ctrl_tb.sv"
MODEL = ROOT / "model" / "etavolt_lna.sv"
RTL = ROOT / "rtl" / "trim_ctrl.sv"
TOP = "trim_ctrl_tb"
CELL_MODELS = Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
CELL_FILES = ["sg13g2_stdcell.v", "sg13g2_udp.v"]

FIGURES = ("failures", "unknown_outputs")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")
COUNT = re.compile(r"^[0-9]+$")
BENCH_ERROR = re.compile(r"^\s*(error|fatal)\b", re.I)
CASE = re.compile(r"^case (\S+): (pass|FAIL)\b")


def read_figures(text):
    """failures and unknown_outputs from the bench's output, refusing anything else that looks like a figure."""
    figures = {}
    for line in text.splitlines():
        if BENCH_ERROR.match(line):
            raise MeasurementError(f"the bench reported: {line.strip()}")
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name not in FIGURES:
            raise MeasurementError(f"unexpected figure line: {line.strip()}")
        if name in figures:
            raise MeasurementError(f"{name} printed twice")
        if not COUNT.match(value):
            raise MeasurementError(f"{name} is not a count: {value!r}")
        figures[name] = int(value)

    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise MeasurementError(f"the bench ended without {' and '.join(missing)}")
    return figures


def judge(text):
    """The figures, after checking that the cases the bench lists agree with its count of failures."""
    figures = read_figures(text)
    cases = [match.groups() for match in map(CASE.match, text.splitlines()) if match]
    failed = [name for name, verdict in cases if verdict == "FAIL"]
    if not cases:
        raise MeasurementError("the bench ran no case")
    if len(failed) != figures["failures"]:
        raise MeasurementError(f"the bench counts {figures['failures']} failures but lists {len(failed)} failed cases")
    progress(f"{len(cases)} cases, {len(failed)} failed{': ' + ', '.join(failed) if failed else ''}, "
             f"{figures['unknown_outputs']} unknown output samples")
    return figures


def cell_models():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise MeasurementError("PDK_ROOT is not set, so the cell models cannot be found")
    paths = [Path(kit) / CELL_MODELS / name for name in CELL_FILES]
    for path in paths:
        if not path.is_file():
            raise MeasurementError(f"{path}: no such file")
    return paths


def sources(model, netlist=None):
    design = [Path(netlist), *cell_models()] if netlist else [RTL]
    files = [BENCH, Path(model), *design]
    for path in files:
        if not path.is_file():
            raise MeasurementError(f"{path}: no such file")
    return files


def simulate(folder, files, include):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasurementError(f"{tool} is not installed")

    # compile
    command = ["iverilog", "-g2012", "-s", TOP, "-I", str(include), "-o", "trim_ctrl_tb.vvp",
               *[str(path.resolve()) for path in files]]
    progress(f"compiling {len(files)} files in {folder}")
    built = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "compile.log").write_text(" ".join(command) + "\n" + built.stdout + built.stderr)
    if built.returncode != 0:
        # The kit's cell models draw a "sorry" line for each timing check, so quote the first real error.
        lines = (built.stderr + built.stdout).strip().splitlines()
        errors = [line for line in lines if "error" in line.lower()] or lines[:1]
        raise MeasurementError(f"iverilog exited with {built.returncode}: {' '.join(errors[:1])}; "
                               f"see {folder / 'compile.log'}")

    # run
    progress("running the trim controller bench")
    done = subprocess.run(["vvp", "-n", "trim_ctrl_tb.vvp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "logic.log").write_text(log)
    if done.returncode != 0:
        raise MeasurementError(f"vvp exited with {done.returncode}; see {folder / 'logic.log'}")
    return log


def main(argv=None):
    parser = ArgumentParser(prog="python -m etavolt.logic",
                            description="Run the trim controller's Icarus bench on its RTL or on a gate-level netlist.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--netlist", help="gate-level netlist of trim_ctrl in sg13g2_stdcell cells, in place of the RTL")
    parser.add_argument("--model", default=str(MODEL), help="real-number model of the LNA (default: %(default)s)")
    parser.add_argument("--log", help="judge this bench output instead of running")
    options = parser.parse_args(argv)

    # judge a log that is given
    if options.log:
        path = Path(options.log)
        if not path.is_file():
            raise MeasurementError(f"{path}: no such file")
        print_figures(judge(path.read_text(errors="replace")))
        return

    if not options.dir:
        raise MeasurementError("no --dir given and no $SIGNOFF_DIR set")
    folder = Path(options.dir)
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no such folder")

    files = sources(options.model, options.netlist)
    log = simulate(folder, files, Path(options.model).resolve().parent)
    print_figures(judge(log))


if __name__ == "__main__":
    run(main)
