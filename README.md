# Etavolt

Etavolt is a 28 GHz low-noise amplifier hard macro for a 5G millimetre-wave
receiver on IHP SG13G2. It runs from 1.2 V (1.08 to 1.32 V) over -20 to 85 C.
A common-base npn13G2 stage takes the input at its emitter, where 1/gm of
50 ohm at 0.52 mA is the match, and drives an emitter follower that feeds the
output pad. A PTAT constant-gm core holds the input stage's gm over
temperature, and a 4-bit current DAC trims the bias from four pins. The input
stage's collector inductor returns to a supply pin of its own (VCC), so the
tester trims on IC1 alone. A synthesizable trim controller in sg13g2_stdcell
(`rtl/trim_ctrl.sv`) runs the binary search of the trim word on the tester's
verdict, and a real-number SystemVerilog model (`model/etavolt_lna.sv`)
stands in for the macro in the radio's top-level simulations. The
[datasheet](doc/datasheet.md) gives the pins, the operating conditions, the
electrical characteristics over the corners and the main curves.

```
          VCC                                              VDD
           |                                                |
         L_C1*                                              | c
           |                                                |
 rfin -- C_DC -- emit1 -- e Q1 c -- tank -- C_IN -- R_S -- b Q2 e -- R_O -- emit -- C_OUT -- rfout
                   |      b                           |                      |
                 L_E1*    +-- C_B1                   R_B2                  L_E2*
                   |      |                           |                      |
                 efoot   R_B1 -- Qr1 <- iref_cb      Qr2 <- iref_ef        efoot2
                   |                                                         |
               R_E1 || C_F1                                             R_E2 || C_F2

 bias_ptat -- pbias --> trim_dac <-- trim3..trim0
                          +--> iref_cb, iref_ef
 * off chip in the testbench: inductors with Q = 10, pad and bump models, 50 ohm ports
```

The circuit is in `design/`, one SPICE subcircuit a block. `lna_core` is
drawn by `layout/lna_core.py` (see [the layout note](doc/layout.rst)), and every
bench simulates its extracted netlist.

| Block | Ports | Contents |
|---|---|---|
| `cb_stage` | rfin emit1 efoot tank iref vss | input DC block (0.22 pF), Q1 (8 units), R_E1 with C_F1, reference Qr1 (4 units, each with its own degeneration), R_B1 and C_B1 |
| `ef_stage` | tank emit efoot2 rfout iref vdd vss | C_IN, R_S (26 ohm), Q2 (3 units), R_O (2.5 ohm), R_E2 with C_F2, reference Qr2, R_B2 of 10 kohm, C_OUT |
| `lna_core` | rfin emit1 efoot tank emit efoot2 rfout iref_cb iref_ef vdd vss | the two RF stages, the drawn core |
| `bias_ptat` | pbias vdd vss | delta-VBE core of 16 + 16 npn13G2, PMOS mirror, start-up |
| `trim_dac` | pbias trim3 trim2 trim1 trim0 iref_cb iref_ef vdd vss | base current of 30 units plus binary cells 1, 2, 4, 8 for each reference |
| `etavolt_lna` | rfin emit1 efoot tank emit efoot2 rfout trim3 trim2 trim1 trim0 vdd vss | top level |

The pins `emit1`, `efoot`, `tank`, `emit` and `efoot2` take the off-chip
inductors L_E1 (0.5 nH from emit1 to efoot), L_C1 (0.4145 nH from VCC to tank)
and L_E2 (0.9 nH from emit to efoot2). Code 0111 is nominal (104 uA on iref_cb,
300 uA on iref_ef), and each code step moves IC1 by about 3.4%.

## Results

Every RF figure below comes from the extracted `lna_core` (capacitance only)
with the bias blocks as schematic, the testbench's inductors, pads and bumps.
The bias figures come from the same netlists. Every figure was printed by
`signoff run -j 8 signoff/etavolt.toml` on 2026-12-24, on the design as
committed with this table, and `make datasheet` on the same day printed the
same sparam, noise and startup figures. `signoff run` in `.ci/run` judges the
same benches. The RF and function benches run the production trim search at
27 C and 1.2 V first and then the corner. The trim rows are 20 mismatch
samples at 27 C and 1.2 V on each process corner, and the range of the samples
is given. In the trim bench the controller's RTL sets the code through
ngspice's d_cosim.

| Row | Limit | tt | slow_cold | slow_hot | fast_cold | Bench |
|---|---|---|---|---|---|---|
| Transient gain at 28 GHz (dB) | at least 10 | 16.28 | 14.81 | 13.80 | 15.71 | function |
| S21, least from 26 to 30 GHz (dB) | at least 10 | 11.11 | 11.17 | 10.13 | 10.18 | sparam |
| S11, greatest from 26 to 30 GHz (dB) | at most -8 | -12.52 | -14.22 | -14.00 | -11.18 | sparam |
| Noise figure at 28 GHz (dB), from .noise | at most 5.0 | 4.49 | 4.28 | **5.33** | 3.71 | noise |
| Rollett K, least from 1 to 60 GHz | above 1 | 3.02 | 4.41 | 4.09 | 2.51 | sparam |
| \|delta\|, greatest from 1 to 60 GHz | below 1 | 0.846 | 0.808 | 0.801 | 0.878 | sparam |
| S22, greatest from 26 to 30 GHz (dB), stretch | at most -8 | **-4.51** | **-7.25** | -8.14 | **-3.14** | sparam |
| Input 1 dB compression (dBm), stretch | at least -20 | -18.86 | | | | p1db |
| IC1 error after trim (%) | at most 5 | 0.14 to 1.93 | 0.00 to 1.78 | | 0.18 to 1.81 | trim |
| IC1 error before trim (%), printed | | -4.3 to 6.9 | -13.7 to -3.6 | | 6.7 to 19.0 | trim |
| Controller's code less the RF benches' search code, own row | 0 | 0 | 0 | | 0 | trim |
| Power after trim (mW) | at most 7.2 | 6.88 | | | | trim |
| Model S21 error at 28 GHz (dB) | at most 1 | 0.18 | 0.09 | 0.05 | 0.16 | model |
| Bias settling after the supply ramp (us) | at most 2 | 0.12 | 0.43 | 0.22 | 0.15 | startup |
| IC1 at the end of the start-up run (uA) | at least 300 | 549 | 396 | 583 | 522 | startup |
| IC1 ripple over the last us (%) | at most 1 | 2e-5 | 3e-5 | 2e-5 | 3e-5 | startup |
| IC1 change, input open or grounded (%), own row | at most 1 | 2e-6 | 1e-4 | 1e-7 | 3e-7 | input_dc |
| PTAT loop gain below unity (dB), own row | at least 6 | 9.77 | 9.73 | 9.74 | 9.80 | bias_loop |
| Start-up loop gain below unity (dB), own row | at least 6 | 97.7 | 97.4 | 97.2 | 98.4 | bias_loop |
| IC1 settling after a 0.12 V VDD step (ns), own row | at most 1000 | 104 | 193 | 123 | 93 | supply_step |
| IC1 swing back after the step (%), own row | at most 1 | 0.010 | 0.013 | 0.012 | 0.014 | supply_step |
| Start-up circuit draw after start (uA), own row | at most 2 | 0.59 | 0.48 | 0.34 | 0.96 | bias_chain |
| Release from the zero state (us), own row | at most 2 | 0.018 | 0.126 | 0.108 | 0.008 | bias_chain |
| iref_cb cell headroom at code 1111 (V), own row | at least 0 | 0.206 | 0.082 | 0.101 | 0.312 | bias_chain |

The trim controller's rows need no corner of their own:

| Row | Limit | Figure | Bench |
|---|---|---|---|
| Testbench failures, RTL (56 cases) | 0 | 0 | logic |
| Unknown outputs after reset in Icarus | 0 | 0 | logic |
| Worst setup slack, slow and fast corners with a 5% derate (ns) | at least 0 | 13.65 | flow |
| Worst hold slack, slow and fast corners with a 5% derate (ns) | at least 0 | 0.119 | flow |
| Routing and antenna violations | 0 | 0 | flow |
| Testbench failures with the routed netlist, own row | 0 | 0 | flow |
| Unknown outputs with the routed netlist, own row | 0 | 0 | flow |

Figures in bold miss their limit. NF at slow_hot is on the pending list with
its figure and the attempts behind it. So is the headroom of the trim DAC's
iref_ef cells, which leave saturation at the slow corners, where IC2 sags to
2.8 to 2.9 mA. Power is bounded at typical only; the
fast corner draws 7.7 mW. The drawn core's own checks are in
`signoff/lna_core.toml`: DRC clean, LVS match, 386 fF of extracted wiring,
the kit's LU.b and wide-metal spacing rules measured by `layout/rules.py`, and
a peak gain of 13.9 to 19.5 dB for the core alone at tt, slow_hot and
fast_cold (see the layout note). `signoff/pending` lists every open item with
its reason, and CI prints it.

The design notes hold the detail and the runs behind each figure:
[RF stages](doc/rf-stages.rst), [bias loop](doc/bias-loop.rst),
[trim range](doc/trim-range.rst), [layout](doc/layout.rst),
[corner crossings](doc/crossings.rst), [model](doc/model.rst),
[trim controller flow](doc/flow.rst) and the
[design review](doc/design_review.rst). Each design failure met is a short
note in `doc/failures/`.

![lna_core layout](doc/lna_core_layout.png)

## Sign-off

The project is judged by `signoff`, a sign-off command that must be installed
on the machine (`signoff help`). It runs the project's benches at the corners
of the specification, with fixed-seed mismatch samples where a row asks for
them, and holds every figure to its limit. The limits are in
`signoff/etavolt.limits.toml`, an exact copy of the locked file, and
`signoff/etavolt.toml` adds the cells, the benches, the project's own rows
and three planted faults: the trim DAC's cells in reverse bit order (caught by
the trim row), R_S at ten times its value in the follower's schematic (caught
by the model row, whose S21 drops by about 10 dB while the drawn core's does
not move) and the controller taking the verdict as a level (caught by the
logic row). `signoff/lna_core.toml` checks the drawn core
(DRC, LVS, extraction, its own rows and a planted layout fault). Only a last
line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that
failed is on the pending list.

## Running it

You need ngspice 45 with its d_cosim library for Icarus, Icarus Verilog 13,
Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`,
the IHP SG13G2 PDK in `$PDK_ROOT`, Magic, Netgen, KLayout with its Python
module, Python 3 with venv, and `signoff`. Set
`PYTHON_EXE` to a Python that has the klayout module if `python3` does not.
The first `make` builds a Python environment in `build/venv` with
scikit-rf, NumPy and pytest, and `make layout` draws the core into
`build/layout/lna_core.gds`.

To run the whole LNA at the typical corner and print its results:

    make typical

To pass the tests, which runs pytest and then `signoff run` on every
configuration in `signoff/` and prints the pending list:

    make test

`.ci/run` installs what is missing, rebuilds the Python environment and runs
`make test`. To run one bench at one corner while you work, use
`make bench BENCH=sparam CORNER=slow_hot`, or `make typical CORNER=fast_cold`
for every bench at one corner.

Longer runs stay out of CI and are recorded in the design notes:

| Target | What it runs |
|---|---|
| `make trim300` | the trim bench with 300 mismatch samples at slow_cold and fast_cold, then the spread, codes, worst error and any sample where the controller's code differs from the search's ([trim range](doc/trim-range.rst)) |
| `make crossings` | the short benches of every block at six crossings of process, supply, temperature and passives ([corner crossings](doc/crossings.rst)) |
| `make layout-png` | the layout picture in `doc/` |
| `make records` | the model bench at the four corners, then the model's compression curve, gain and NF from 20 to 40 GHz, and IC1 against temperature and code as CSV in `build/records/` |
| `make datasheet` | the sparam, noise_sweep, startup and p1db benches at the four corners and `make records`, then the datasheet's plots in `doc/` (`make datasheet-plots` redraws them from the last runs) |
| `make logic` | the trim controller's testbench on the RTL, or with `NETLIST=FILE` on a gate-level netlist |
| `make flow`, `make flow-png` | the trim controller through the stock OpenROAD flow in `build/flow`, and its layout picture |
| `make model-params` | the model's fit at tt, copied into `model/etavolt_lna_tt.svh` as its default parameters |

## Testbenches

| Bench | What it runs | Figures |
|---|---|---|
| `function` | trim search, 20 ns of stationary bias, then a -40 dBm tone at 28 GHz for 1 ns from 50 ohm | gain_db, bias_drift_pct |
| `sparam` | trim search, `.sp` from 1 to 60 GHz in 50 MHz steps, `python -m etavolt.sparam` | s21_min_db, s11_max_db, s22_max_db, k_min, delta_max |
| `noise` | trim search, `.noise` at 28 GHz with the source at 290 K and a noiseless load, `python -m etavolt.noise` | nf_db |
| `p1db` | trim search, 1.2 ns transients from -40 to -4 dBm in 3 dB steps, `python -m etavolt.compression` | ip1db_dbm, gain_small_db |
| `trim` | `python -m etavolt.trim`: the controller's RTL in Icarus through d_cosim with the tester's comparator of the VCC current, at 27 C and 1.2 V; then code 0111, the RF benches' search, and a power-up transient at the controller's code | code, search_code, code_diff, ic1_err_pct, ic1_pretrim_err_pct, power_mw |
| `model` | `python -m etavolt.model`: the whole LNA at 28 GHz at the searched code, the schematic stages with the extracted capacitances and the bias chain at the corner, the model's fit and its run in Icarus | s21_err_db, s21_model_db, s21_lna_db, ic1_model_err_pct, nf_model_db |
| `logic` | `python -m etavolt.logic`: the controller's Icarus testbench around the model and a tester model, no corners | failures, unknown_outputs |
| `flow` | `python -m etavolt.flow`: `flow/run.sh`, the flow's reports at both corners, and the testbench on the routed netlist, no corners | setup_slack_ns, hold_slack_ns, violations, routed_failures, routed_unknown_outputs |
| `startup` | both supplies ramp from 0 in 10 us through 1 ohm at code 1000, `python -m etavolt.startup` | settle_us, ic1_ua, ripple_pct, half_us |
| `input_dc` | IC1 at code 1000 with rfin terminated, open and grounded | ic1_source_shift_pct |
| `bias_chain` | `bias_ptat` and `trim_dac` loaded by `lna_core`, codes 0000, 1000 and 1111, supply ramp and release from the zero state | istart_ua, release_us, margin_cb_hi and block figures |
| `bias_loop` | `python -m etavolt.bias_loop`: the PTAT core and its start-up loop opened at a gate, AC from 1 kHz to 10 GHz at codes 0000 and 1111 | margin_db, peak_phase_deg, startup_margin_db |
| `supply_step` | power-up, then VDD stepped by 0.12 V in 1 ns and back, `python -m etavolt.supply_step` | settle_ns, rebound_pct |
| `core_gain` | the extracted core alone with the bench inductors and fixed reference currents (in `signoff/lna_core.toml`) | peak_db, peak_ghz, gain_db |
| `rules` | `layout/rules.py` on the drawn GDS, no corners (in `signoff/lna_core.toml`) | lub_max_um, m1_faults, mn_faults, tm2_faults |

Every bench that runs the search prints `code`, `ic1_ua` and `ic2_ua`. The
search fails the run when a trial reads less than half the target current,
which is the core's zero state, or when IC1 lies more than 30% from its PTAT
value at the corner before the analysis.

The search keeps the largest code whose VCC current is at most 530.1 uA,
1.94% above the nominal 520 uA at 27 C. IC1 is PTAT, so after the trim at
27 C it reads 422 uA at slow_cold and 621 uA at slow_hot in the sparam runs.

The PTAT core's loop is positive feedback with a gain of 1/(1 + ln 8) at DC,
so it never reaches unity and has no phase margin. Its row is the gain's
distance below unity instead (see the bias loop note).

## Layout of the repository

| Folder | Holds |
|---|---|
| `design/` | one SPICE subcircuit a block |
| `bench/` | ngspice testbenches, the device under test with its bench parts (`dut.sp`), the shared fixture and trim search, the tester around the trim controller (`trim_tester.sv`), the crossing corners, the datasheet's sweeps, `bench/models/` with the inductor and pad models |
| `rtl/`, `tb/` | the trim controller and its Icarus testbench |
| `model/` | the real-number model, its default parameters (written by `make model-params`) and its point driver |
| `flow/` | the OpenROAD flow script, its configuration, constraints and hooks, and the layout picture script |
| `etavolt/` | Python measurement code: S-parameters, noise figure, tone gain, compression, start-up, loop gain, supply step, trim and trim range, the model bench and records, the logic and flow benches, the datasheet's plots |
| `layout/` | the core's KLayout script, the rules script, the picture script and the core's own bench |
| `tests/` | pytest tests, with the inputs that they use in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations, the limits copy and the pending list |
| `doc/` | the datasheet, design notes, the design review table, the layout pictures and plots, and notes on each design failure met |
