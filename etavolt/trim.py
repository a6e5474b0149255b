# Production trim of IC1

import re
import subprocess
from pathlib import Path

from .cli import (ArgumentParser, MeasurementError, add_run_options, check_run_options, print_figures, progress,
                  run)

ROOT = Path(__file__).resolve().parent.parent

# IC1 at 27 C, where the tester trims
NOMINAL_IC1 = 520e-6

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
NGSPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|timestep too small", re.I)


def error_pct(ic1, nominal=NOMINAL_IC1):
    return 100 * (ic1 - nominal) / nominal


def deck(header, netlist):
    search = (ROOT / "bench" / "trim_search.sp").read_text()
    return f"""Etavolt production trim
.include {header}
.include {netlist}
.include {ROOT / "bench" / "fixture.sp"}

* supplies hold their DC level for the search and ramp from 0 in the closing transient
vdd vdd 0 dc {{vdd}} pwl(0 0 10u {{vdd}})
vcc vcc 0 dc {{vcc}} pwl(0 0 10u {{vcc}})

* tester contacts
rsrc pin 0 50
rload pout 0 50

.control
* measure IC1 before trim at code 0111, the DAC's nominal
op
let pin_high = v(t3)
alter vtrim3 dc = 0
alter vtrim2 dc = $&pin_high
alter vtrim1 dc = $&pin_high
alter vtrim0 dc = $&pin_high
op
let pretrim_ic1 = -i(vcc)
echo "pretrim_ic1 = $&pretrim_ic1"

{search}
* power up at the code found
save vdd vcc vdd#branch vcc#branch
tran 5n 15u 0 5n
let ic1 = -vcc#branch
let power = -(v(vdd)*vdd#branch + v(vcc)*vcc#branch)
meas tran final_ic1 avg ic1 from=14u to=15u
meas tran final_power avg power from=14u to=15u
.endc
.end
"""


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        if NGSPICE_ERROR.search(line):
            raise MeasurementError(f"ngspice reported: {line.strip()}")
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            continue
    return figures


def judge(figures):
    needed = ["pretrim_ic1", "code", "ic2_ua", "final_ic1", "final_power"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise MeasurementError(f"the trim run printed no {', '.join(missing)}")
    if figures["final_ic1"] <= 0:
        raise MeasurementError(f"IC1 after power-up is {figures['final_ic1']} A")

    code = figures["code"]
    if code != int(code) or not 0 <= code <= 15:
        raise MeasurementError(f"the search returned code {code}")
    return {
        "code": code,
        "ic1_ua": figures["final_ic1"] * 1e6,
        "ic2_ua": figures["ic2_ua"],
        "ic1_err_pct": abs(error_pct(figures["final_ic1"])),
        "ic1_pretrim_err_pct": error_pct(figures["pretrim_ic1"]),
        "power_mw": figures["final_power"] * 1e3,
    }


def main(argv=None):
    parser = ArgumentParser(prog="python -m etavolt.trim", description="Run the production trim at one corner and sample.")
    add_run_options(parser)
    parser.add_argument("--log", help="judge this ngspice log instead of running")
    options = parser.parse_args(argv)

    # judge a log that is given
    if options.log:
        path = Path(options.log)
        if not path.is_file():
            raise MeasurementError(f"{path}: no such file")
        print_figures(judge(read_figures(path.read_text(errors="replace"))))
        return

    check_run_options(options)

    # write and run the deck
    folder = Path(options.dir)
    (folder / "trim.sp").write_text(deck(options.header, options.netlist))
    progress(f"running the trim search and power-up in {folder}")
    done = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "trim.log").write_text(log)
    if done.returncode != 0:
        raise MeasurementError(f"ngspice exited with {done.returncode}; see {folder / 'trim.log'}")

    figures = judge(read_figures(log))
    progress(f"code {int(figures['code'])}, IC1 {figures['ic1_ua']:.1f} uA")
    print_figures(figures)


if __name__ == "__main__":
    run(main)
