# Decks of the model bench

from pathlib import Path

from .model_netlist import instance_line

ROOT = Path(__file__).resolve().parent.parent

# The row compares S21 at this frequency. The blocks are fitted over the records' band.
COMPARE_HZ = 28e9
FIT_START_HZ = 20e9
FIT_STOP_HZ = 40e9
FIT_POINTS = 21

# bias sweeps around the fit point, where codes 7 and 15 only check the fit
# VDD spans 0.12 V each side, the specification's range about 1.2 V, because IC2 bends
# where the iref_ef cells leave saturation. VCC feeds only L_C1, and IC1 moves little with it.
SWEEP_CODES = (0, 1, 2, 4, 8, 7, 15)
SWEEP_TEMPS = (-20.0, 27.0, 85.0)
SUPPLY_STEPS = {"vdd": (-0.12, -0.06, 0.06, 0.12), "vcc": (-0.06, 0.06)}

# the CB stage's ports 1 to 3 and the follower's ports 4 to 6, row by row
BLOCK_ENTRIES = ([f"S_{row}_{col}" for row in (1, 2, 3) for col in (1, 2, 3)]
                 + [f"S_{row}_{col}" for row in (4, 5, 6) for col in (4, 5, 6)])

# Passives measured alone at the corner: model name, stage, instance
PASSIVES = [("R_E1", "cb_stage", "xr_e1"), ("C_F1", "cb_stage", "xc_f1"), ("C_IN", "ef_stage", "xc_in"),
            ("R_O", "ef_stage", "xr_o"), ("R_E2", "ef_stage", "xr_e2"), ("C_F2", "ef_stage", "xc_f2")]


# Sweep points

def step_name(supply, step):
    return f"{supply}_{'up' if step > 0 else 'down'}{round(abs(step) * 1000)}"


def sweep_points(code, vdd, vcc, temp):
    """(code, vdd, vcc, temp_c) of each bias sweep point, by name."""
    points = {f"code_{sweep}": (sweep, vdd, vcc, temp) for sweep in SWEEP_CODES}
    points.update({f"temp_{index}": (code, vdd, vcc, sweep) for index, sweep in enumerate(SWEEP_TEMPS)})
    for step in SUPPLY_STEPS["vdd"]:
        points[step_name("vdd", step)] = (code, vdd + step, vcc, temp)
    for step in SUPPLY_STEPS["vcc"]:
        points[step_name("vcc", step)] = (code, vdd, vcc + step, temp)
    return points


def bias_names():
    """Figures of the bias sweeps: IC1 as bias_POINT and IE2 as ie2_POINT."""
    names = list(sweep_points(0, 0.0, 0.0, 0.0))
    return [f"bias_{name}" for name in names] + [f"ie2_{name}" for name in names]


# Deck pieces

def code_levels(code, supply="$&const.corner_vdd"):
    return "\n".join(f"alter vtrim{bit} dc = {supply if code >> bit & 1 else 0}" for bit in (3, 2, 1, 0))


def passive_lines(schematics):
    lines = []
    for name, stage, instance in PASSIVES:
        tokens = instance_line(schematics[stage], stage, instance)
        node = f"p_{name.lower()}"
        model = [token for token in tokens[1:] if "=" not in token][-1]
        parameters = [token for token in tokens if "=" in token]
        # rppd has a bulk pin, cap_cmim has none
        pins = f"{node} 0 0" if model.lower() == "rppd" else f"{node} 0"
        lines.append(f"{tokens[0]}_alone {pins} {model} {' '.join(parameters)}")
        lines.append(f"vp_{name.lower()} {node} 0 dc 0 ac 1")
    return "\n".join(lines)


def sweep_text(name, settings):
    """Set one sweep point, take its operating point and print IC1 and IE2."""
    return f"""{settings}
op
let const.ic1 = -i(vcc)
let const.ie2 = l.xle2.l1#branch
echo "bias_{name} = $&const.ic1"
echo "ie2_{name} = $&const.ie2"
"""


# Decks

def lna_deck(header, netlist):
    return f"""Etavolt model check, whole LNA
.include {header}
.include {netlist}
.include {ROOT / "bench" / "fixture.sp"}

* supplies, L_C1 on a pin of its own
vdd vdd 0 {{vdd}}
vcc vcc 0 {{vcc}}

* 50 ohm ports outside the bumps
vport1 pin 0 dc 0 ac 1 portnum 1 z0 50
vport2 pout 0 dc 0 ac 0 portnum 2 z0 50

.control
.include {ROOT / "bench" / "start_supplies.sp"}
.include {ROOT / "bench" / "trim_search.sp"}

* S21 at the code found
sp lin 1 {COMPARE_HZ:g} {COMPARE_HZ:g}
let s21_re = real(S_2_1)
let s21_im = imag(S_2_1)
echo "lna_s21_re = $&s21_re"
echo "lna_s21_im = $&s21_im"
.endc
.end
"""


def blocks_deck(header, netlist, stages_file, inductors, code, schematics, supplies=None):
    """The stages and the bias chain at the corner, or at the given (vdd, vcc) in place of its supplies."""
    vdd, vcc = ("{vdd}", "{vcc}") if supplies is None else (f"{supplies[0]:g}", f"{supplies[1]:g}")
    pbias, iref_ef = ("{vdd-0.39}", "{vdd-0.13}") if supplies is None else (
        f"{supplies[0] - 0.39:g}", f"{supplies[0] - 0.13:g}")

    # codes, then temperatures and supplies at the code found
    sweeps = [sweep_text(f"code_{sweep}", f"* code {sweep}\n{code_levels(sweep)}") for sweep in SWEEP_CODES]
    sweeps.append(f"* back to the code found\n{code_levels(code)}\n")
    sweeps += [sweep_text(f"temp_{index}", f"option temp={temp:g}") for index, temp in enumerate(SWEEP_TEMPS)]
    sweeps.append("option temp=$&const.corner_temp\n")
    for source, steps in SUPPLY_STEPS.items():
        for step in steps:
            settings = f"let const.level = const.corner_{source} + {step:g}\nalter {source} dc = $&const.level"
            sweeps.append(sweep_text(step_name(source, step), settings))
            sweeps.append(f"alter {source} dc = $&const.corner_{source}\n")

    entries = " ".join(BLOCK_ENTRIES)
    body = "\n".join(sweeps)
    return f"""Etavolt model blocks
.include {header}
.include {netlist}
.include {ROOT / "bench" / "models" / "ind_q10.sp"}
.include {stages_file}

* Tighten reltol, because the chain of operating points over codes, temperatures and supplies
* diverged at slow_hot with the default with R_S at ten times its value.
.option reltol=1e-5
.nodeset v(pbias)={pbias} v(xbias.base)=0.7 v(iref_cb)=0.84 v(iref_ef)={iref_ef}

* supplies and trim pins as in the fixture
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}
vtrim3 t3 0 0
vtrim2 t2 0 0
vtrim1 t1 0 0
vtrim0 t0 0 0
rtrim3 t3 trim3 1k
rtrim2 t2 trim2 1k
rtrim1 t1 trim1 1k
rtrim0 t0 trim0 1k

* bias chain, with the top level's route loads on its nets and on the stages' pins
.include {ROOT / "bench" / "routes.sp"}
xbias pbias vdd 0 bias_ptat
xdac pbias trim3 trim2 trim1 trim0 iref_cb iref_ef vdd 0 trim_dac
xroutes pbias iref_cb iref_ef rfin emit1 efoot tank emit efoot2 rfout 0 etavolt_routes

* CB stage with L_E1 and its tank, ports at rfin, emit1 and tank
xcb rfin emit1 efoot tank iref_cb 0 cb_stage_extracted
xle1 emit1 efoot ind_q10 l={inductors["xle1"]:g}
xlc1 vcc tank ind_q10 l={inductors["xlc1"]:g}
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
cblock2 emit1 p2 1
vport2 p2 0 dc 0 ac 0 portnum 2 z0 50
cblock3 tank p3 1
vport3 p3 0 dc 0 ac 0 portnum 3 z0 50

* follower with L_E2, ports at its input, emit and rfout
xef tank_ef emit efoot2 rfout iref_ef vdd 0 ef_stage_extracted
xle2 emit efoot2 ind_q10 l={inductors["xle2"]:g}
vport4 tank_ef 0 dc 0 ac 0 portnum 4 z0 50
cblock5 emit p5 1
vport5 p5 0 dc 0 ac 0 portnum 5 z0 50
vport6 rfout 0 dc 0 ac 0 portnum 6 z0 50

* corner temperature, read back by the control block
btemp tsense 0 v=temper
rtemp tsense 0 1meg

* passives alone
{passive_lines(schematics)}

.control
set wr_vecnames
set wr_singlescale
setplot const
let corner_vdd = 0
let corner_vcc = 0
let corner_temp = 0
let ic1 = 0
let ie1 = 0
let ie2 = 0
let level = 0

* take the fit point, then set the code found
op
let const.corner_vdd = @vdd[dc]
let const.corner_vcc = @vcc[dc]
let const.corner_temp = v(tsense)
{code_levels(code)}
op
let const.ic1 = -i(vcc)
let const.ie1 = l.xle1.l1#branch
let const.ie2 = l.xle2.l1#branch
echo "block_ic1 = $&const.ic1"
echo "block_ie1 = $&const.ie1"
echo "block_ie2 = $&const.ie2"
echo "block_temp = $&const.corner_temp"

* both stages over the band
sp lin {FIT_POINTS} {FIT_START_HZ:g} {FIT_STOP_HZ:g}
wrdata blocks_sp.txt {entries}

* passives at 28 GHz
ac lin 1 28e9 28e9
wrdata passives.txt {" ".join(f"i(vp_{name.lower()})" for name, _, _ in PASSIVES)}

{body}.endc
.end
"""
