# Production trim of IC1

import re
import shutil
import subprocess
from pathlib import Path

from .cli import (ArgumentParser, MeasurementError, add_run_options, check_run_options, print_figures, progress,
                  run)

ROOT = Path(__file__).resolve().parent.parent

# IC1 at 27 C, where the tester trims
NOMINAL_IC1 = 520e-6

# tester pin level and clock
PIN_HIGH = 1.2
SEARCH_END = 7e-6

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
NGSPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|timestep too small", re.I)
TARGET = re.compile(r"^let target = (\S+)$", re.M)


def error_pct(ic1, nominal=NOMINAL_IC1):
    return 100 * (ic1 - nominal) / nominal


def search_target():
    """The VCC current target that the benches' search and the tester share."""
    found = TARGET.findall((ROOT / "bench" / "trim_search.sp").read_text())
    if len(found) != 1:
        raise MeasurementError(f"bench/trim_search.sp sets the target {len(found)} times, not once")
    return float(found[0])


def controller_deck(header, netlist, target):
    return f"""Etavolt production trim by the trim controller
.include {header}
.include {netlist}
.include {ROOT / "bench" / "dut.sp"}

* tester supplies and contacts
vdd vdd 0 {PIN_HIGH}
vcc vcc 0 {PIN_HIGH}
rsrc pin 0 50
rload pout 0 50

* tester comparator, VCC current against the target
bcompare sense 0 v = 0.5 + 0.5*tanh((-i(vcc) - {target})/1e-6)
acompare [sense] [above] comparator
.model comparator adc_bridge in_low=0.5 in_high=0.5

* trim controller in the tester's loop
atester [above] [trim3_d trim2_d trim1_d trim0_d measure done] tester
.model tester d_cosim simulation="ivlng" sim_args=["trim_tester.vvp"]

* tester pins, 1 ns edges through 1 kohm
adrive [trim3_d trim2_d trim1_d trim0_d] [t3 t2 t1 t0] pins
.model pins dac_bridge out_low=0 out_high={PIN_HIGH} t_rise=1n t_fall=1n
rtrim3 t3 trim3 1k
rtrim2 t2 trim2 1k
rtrim1 t1 trim1 1k
rtrim0 t0 trim0 1k
aflag [done] [done_v] flag
.model flag dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
rdone done_v 0 1meg

.control
option temp=27
save vcc#branch t3 t2 t1 t0 done_v
tran 10n {SEARCH_END}
let ic1 = -vcc#branch
meas tran search_min_ic1 min ic1 from=0.5u to={SEARCH_END}
meas tran pin3 find v(t3) at={SEARCH_END}
meas tran pin2 find v(t2) at={SEARCH_END}
meas tran pin1 find v(t1) at={SEARCH_END}
meas tran pin0 find v(t0) at={SEARCH_END}
meas tran search_done find v(done_v) at={SEARCH_END}
meas tran tester_ic1 find ic1 at={SEARCH_END}
.endc
.end
"""


def pin_bit(name, level):
    if level > 0.9 * PIN_HIGH:
        return 1
    if level < 0.1 * PIN_HIGH:
        return 0
    raise MeasurementError(f"trim pin {name} ends at {level} V, neither low nor high")


def read_controller(figures, target):
    """The code that the controller left on the pins, checked against its run."""
    needed = ["search_min_ic1", "pin3", "pin2", "pin1", "pin0", "search_done", "tester_ic1"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise MeasurementError(f"the controller's run printed no {', '.join(missing)}")
    if figures["search_done"] < 0.5:
        raise MeasurementError("the controller had not raised done by the end of its run")
    if figures["search_min_ic1"] < target / 2:
        raise MeasurementError(f"IC1 fell to {figures['search_min_ic1']} A during the search, the core's zero state")
    return sum(pin_bit(f"trim{bit}", figures[f"pin{bit}"]) << bit for bit in range(4))


def deck(header, netlist, controller_code):
    search = (ROOT / "bench" / "trim_search.sp").read_text()
    levels = "\n".join(f"alter vtrim{bit} dc = {'$&const.corner_vdd' if controller_code >> bit & 1 else 0}"
                       for bit in (3, 2, 1, 0))
    controller = f"""
* set the controller's code at the corner
{levels}
op
let controller_ic2 = l.xle2.l1#branch*1e6
echo "controller_ic2_ua = $&controller_ic2"
"""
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

{search}{controller}
* power up at the code set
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


def judge(figures, controller_code):
    needed = ["pretrim_ic1", "code", "controller_ic2_ua", "final_ic1", "final_power"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise MeasurementError(f"the trim run printed no {', '.join(missing)}")
    if figures["final_ic1"] <= 0:
        raise MeasurementError(f"IC1 after power-up is {figures['final_ic1']} A")

    search_code = figures["code"]
    if search_code != int(search_code) or not 0 <= search_code <= 15:
        raise MeasurementError(f"the search returned code {search_code}")
    return {
        "code": controller_code,
        "search_code": search_code,
        "code_diff": abs(controller_code - search_code),
        "ic1_ua": figures["final_ic1"] * 1e6,
        "ic2_ua": figures["controller_ic2_ua"],
        "ic1_err_pct": abs(error_pct(figures["final_ic1"])),
        "ic1_pretrim_err_pct": error_pct(figures["pretrim_ic1"]),
        "power_mw": figures["final_power"] * 1e3,
    }


def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    return read_figures(path.read_text(errors="replace"))


def run_ngspice(folder, name):
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise MeasurementError(f"ngspice exited with {done.returncode}; see {folder / name}.log")
    return read_figures(log)


def main(argv=None):
    parser = ArgumentParser(prog="python -m etavolt.trim", description="Run the production trim at one corner and sample.")
    add_run_options(parser)
    parser.add_argument("--log", help="judge this log of the search and power-up instead of running")
    parser.add_argument("--controller-log", help="with --log, the log of the controller's run")
    options = parser.parse_args(argv)
    target = search_target()

    # judge logs that are given
    if options.log or options.controller_log:
        if not (options.log and options.controller_log):
            raise MeasurementError("--log and --controller-log go together")
        code = read_controller(read_log(options.controller_log), target)
        print_figures(judge(read_log(options.log), code))
        return

    check_run_options(options)
    for tool in ("ngspice", "iverilog"):
        if shutil.which(tool) is None:
            raise MeasurementError(f"{tool} is not on PATH")

    # compile the controller with the tester
    folder = Path(options.dir)
    progress(f"compiling the trim controller and tester in {folder}")
    sources = [ROOT / "rtl" / "trim_ctrl.sv", ROOT / "bench" / "trim_tester.sv"]
    built = subprocess.run(["iverilog", "-g2012", "-o", "trim_tester.vvp", *map(str, sources)],
                           cwd=folder, capture_output=True, text=True)
    if built.returncode != 0:
        raise MeasurementError(f"iverilog failed: {(built.stdout + built.stderr).strip()}")

    # run the controller against the transistors at the tester's conditions
    (folder / "trim_controller.sp").write_text(controller_deck(options.header, options.netlist, target))
    progress("running the controller's search")
    code = read_controller(run_ngspice(folder, "trim_controller"), target)
    progress(f"the controller set code {code}")

    # run the benches' search, then power up at the controller's code
    (folder / "trim.sp").write_text(deck(options.header, options.netlist, code))
    progress("running the benches' search and the power-up")
    figures = judge(run_ngspice(folder, "trim"), code)
    progress(f"code {code} (search {int(figures['search_code'])}), IC1 {figures['ic1_ua']:.1f} uA")
    print_figures(figures)


if __name__ == "__main__":
    run(main)
