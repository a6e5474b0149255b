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

The circuit is in `design/`, one SPICE subcircuit a block. Every block is
drawn: `lna_core`, `bias_ptat` and `trim_dac` by `layout/lna_core.py`,
`layout/bias_ptat.py` and `layout/trim_dac.py`, and the macro `etavolt_lna`
by `layout/etavolt_lna.py`, which places the three and writes the macro's
LEF abstract (see [the layout note](doc/layout.rst)). Every bench simulates
the blocks' extracted netlists.

| Block | Ports | Contents |
|---|---|---|
| `cb_stage` | rfin emit1 efoot tank iref vss | input DC block (0.22 pF), Q1 (7 units), R_E1 with C_F1, reference Qr1 (4 units, each with its own degeneration), R_B1 and C_B1 |
| `ef_stage` | tank emit efoot2 rfout iref vdd vss | C_IN (0.15 pF), R_S (35 ohm), Q2 (2 units), R_O (7.3 ohm), emitter shunt C_E2 (0.12 pF), R_E2 with C_F2, reference Qr2, R_B2 of 10 kohm, C_OUT (3.46 pF) |
| `lna_core` | rfin emit1 efoot tank emit efoot2 rfout iref_cb iref_ef vdd vss | the two RF stages, the drawn core |
| `bias_ptat` | pbias vdd vss | delta-VBE core of 16 + 16 npn13G2 in a common-centroid array with dummies, the PTAT rppd as four matched segments, PMOS mirror interdigitated with dummies, start-up; drawn, 122.5 by 80.8 um |
| `trim_dac` | pbias trim3 trim2 trim1 trim0 iref_cb iref_ef vdd vss | base current of 30 units plus binary cells 1, 2, 4, 8 for each reference, each output's cells one point-symmetric array of unit PMOS with dummies; drawn, 133.1 by 128.3 um |
| `etavolt_lna` | rfin emit1 efoot tank emit efoot2 rfout trim3 trim2 trim1 trim0 vdd vss | top level: the three drawn blocks, their routes, TopMetal2 bump landings for rfin, rfout, vdd and vss, the inductor and trim pins at the edge; drawn, 285.62 by 278.76 um, with a LEF abstract |

The pins `emit1`, `efoot`, `tank`, `emit` and `efoot2` take the off-chip
inductors L_E1 (0.5 nH from emit1 to efoot), L_C1 (0.665 nH from VCC to tank)
and L_E2 (0.2 nH from emit to efoot2). L_E2 is small so that its DC resistance
is a small part of the follower's degeneration, and C_E2 resonates it near the
band. Code 0111 is nominal (104 uA on iref_cb, 300 uA on iref_ef), and each
code step moves IC1 by about 3.4%. IC2 is about 3.5 mA at tt.

## Results

Every figure below comes from the drawn blocks' extractions (capacitance
only): `lna_core`, and `bias_ptat` and `trim_dac` with their MOS fingers
joined and their npn13G2 units written as drawn by `make merged`, with the
top level's wiring on the routes between the blocks and on the core's RF pins
(`bench/routes.sp`), and the testbench's inductors, pads and bumps. Every
figure was printed by `signoff run -v -j 7 signoff/etavolt.toml` on
2026-12-25 on commit 5e24b77, whose spec group passed every row (its planted
faults were left to CI's run). `signoff run` in `.ci/run` judges the same
benches. The RF and function benches run the production trim search at 27 C
and 1.2 V first and then the corner. The trim rows are 20 mismatch samples at
27 C and 1.2 V on each process corner, and the mismatch rows on S21 and NF
are 5 samples each; the range of the samples is given. In the trim bench the
controller's RTL sets the code through ngspice's d_cosim.

| Row | Limit | tt | slow_cold | slow_hot | fast_cold | Bench |
|---|---|---|---|---|---|---|
| Transient gain at 28 GHz (dB) | at least 10 | 16.36 | 15.06 | 13.92 | 15.66 | function |
| S21, least from 26 to 30 GHz (dB) | at least 10 | 11.71 | 11.66 | 11.01 | 10.83 | sparam |
| S21 over 5 mismatch samples (dB), own row | at least 10 | | | 10.11 to 11.31 | 10.32 to 11.34 | sparam |
| S11, greatest from 26 to 30 GHz (dB) | at most -8 | -11.88 | -14.55 | -14.25 | -10.69 | sparam |
| Noise figure at 28 GHz (dB), from .noise | at most 5.0 | 3.98 | 3.93 | 4.92 | 3.26 | noise |
| NF over 5 mismatch samples (dB), own row | at most 5.0 | | | 4.86 to 4.94 | | noise |
| Rollett K, least from 1 to 60 GHz | above 1 | 4.22 | 6.11 | 5.98 | 3.30 | sparam |
| \|delta\|, greatest from 1 to 60 GHz | below 1 | 0.855 | 0.833 | 0.833 | 0.876 | sparam |
| S22, greatest from 26 to 30 GHz (dB), stretch | at most -8 | **-5.63** | **-7.75** | **-7.74** | **-4.37** | sparam |
| Input 1 dB compression (dBm), stretch | at least -20 | **-20.52** | | | | p1db |
| IC1 error after trim (%) | at most 5 | 0.19 to 1.81 | 0.06 to 1.91 | | 0.07 to 1.88 | trim |
| IC1 error before trim (%), printed | | -7.0 to 8.6 | -15.5 to -1.3 | | 2.8 to 19.9 | trim |
| Controller's code less the RF benches' search code, own row | 0 | 0 | 0 | | 0 | trim |
| Power after trim (mW) | at most 7.2 | 5.61 | | | | trim |
| Model S21 error at 28 GHz (dB) | at most 1 | 0.12 | 0.09 | 0.05 | 0.09 | model |
| Model S21 error at tt and 1.08 V, fitted at 1.2 V (dB), own row | at most 1 | 0.10 | | | | model_supply |
| Model IE2 error at tt and 1.08 V, fitted at 1.2 V (%), own row | at most 5 | 0.79 | | | | model_supply |
| Bias settling after the supply ramp (us) | at most 2 | 0.13 | 0.44 | 0.24 | 0.18 | startup |
| IC1 at the end of the start-up run (uA) | at least 300 | 546 | 395 | 587 | 513 | startup |
| IC1 ripple over the last us (%) | at most 1 | below 1e-4 | below 1e-4 | below 1e-4 | below 1e-4 | startup |
| IC1 change, input open or grounded (%), own row | at most 1 | below 1e-5 | below 1e-5 | below 1e-5 | below 1e-5 | input_dc |
| PTAT loop gain below unity (dB), own row | at least 6 | 9.77 | 9.73 | 9.74 | 9.80 | bias_loop |
| Start-up loop gain below unity (dB), own row | at least 6 | 99.1 | 98.7 | 98.3 | 99.9 | bias_loop |
| IC1 settling after a 0.12 V VDD step (ns), own row | at most 1000 | 94 | 182 | 126 | 88 | supply_step |
| IC1 swing back after the step (%), own row | at most 1 | 0.004 | 0.005 | 0.004 | 0.004 | supply_step |
| Start-up circuit draw after start (uA), own row | at most 2 | 0.60 | 0.48 | 0.34 | 0.96 | bias_chain |
| Release from the zero state (us), own row | at most 2 | 0.018 | 0.127 | 0.110 | 0.008 | bias_chain |
| iref_cb cell headroom at code 1111 (V), own row | at least 0 | 0.205 | 0.080 | 0.095 | 0.315 | bias_chain |
| iref_ef cell headroom at code 1000 (V), own row | at least 0 | 0.025 | -0.046 (printed) | -0.092 (printed) | 0.185 | bias_chain |
| iref_ef cell headroom at code 1111 (V), printed | | -0.014 | -0.058 | -0.102 | 0.149 | bias_chain |
| IC2 shift with a tenth of ind_q10's DC resistance (%), own row | within 10 | -0.71 | | | | inductor_dc |
| Power with a tenth of ind_q10's DC resistance (mW), own row | at most 7.2 | 5.54 | | | | inductor_dc |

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

Figures in bold miss their limit, and both are stretch rows, listed in
`signoff/pending` with the iref_ef headroom rows below. S22 misses
because the follower runs at 3.5 mA and R_O of 7.3 ohm, which hold K and the
iref_ef cells' headroom, and the input compression misses by 0.5 dB because
the follower at that current clips before the input stage. The iref_ef cells
leave saturation at the 1.08 V corners, where no size saturates them (VBE of
Q2 and the follower's drops alone exceed what the cells allow), so their rows
there are printed only and IC2 sags to 2.3 to 2.5 mA. Power is bounded at
typical only.

The drawn blocks' own checks each ended SIGNOFF PASS: `signoff/lna_core.toml`
(commit 10e9970, 2026-12-25): DRC clean, LVS match, 237 fF of extracted
wiring, of which 8.85 fF sit on the tank, 7.5 fF behind C_IN and 24.7 fF on
the follower's output node (own rows at most 10, 8 and 25 fF, from the
parasitics bench), the kit's LU.b and wide-metal spacing rules and the
npn13G2 devices by Nx measured by `layout/rules.py`, and a peak gain of 14.1
to 20.9 dB for the core alone at tt, slow_hot and fast_cold;
`signoff/bias_ptat.toml` (commit 7bcbfac) and `signoff/trim_dac.toml`
(commit bfed395): the PTAT core's current within 0.55 to 4.84% of VT ln 8 / R
without mismatch, and both DAC outputs' largest step error 0.09 LSB over 5
samples at three corners; and `signoff/etavolt_lna.toml` (commit 10e9970,
2026-12-25): the whole macro extracted gives 13.94 to 16.34 dB of gain at
28 GHz and S21 of 10.80 to 11.68 dB from 26 to 30 GHz over the corners, S11
at most -10.77 dB and K at least 3.28 (see the layout note). The
architecture's targets over the 27-point PVT grid are recorded in [the grid
note](doc/grid.rst) by `make grid`. The points that miss a target are listed
in `signoff/pending` under the project's own keys, and CI prints that list.

The RF benches and the model's whole-LNA deck reach every operating point by
a 60 us transient start of the supplies (`bench/start_supplies.sp`), so the
PTAT core starts on every mismatch sample. signoff notes that these operating
points converged by a transient, which is intended. The trim bench, whose
supplies ramp from 0, keeps the plain operating point. The `ic1_source` row
checks that the input's DC block is in place and open at DC: IC1 does not
move when rfin is left open or grounded instead of terminated.

The design notes hold the detail and the runs behind each figure:
[RF stages](doc/rf-stages.rst), [bias loop](doc/bias-loop.rst),
[trim range](doc/trim-range.rst), [layout](doc/layout.rst),
[corner crossings](doc/crossings.rst), [PVT grid](doc/grid.rst), [model](doc/model.rst),
[trim controller flow](doc/flow.rst) and the
[design review](doc/design_review.rst). Each design failure met is a short
note in `doc/failures/`.

![etavolt_lna layout](doc/etavolt_lna_layout.png)

## Sign-off

The project is judged by `signoff`, a sign-off command that must be installed
on the machine (`signoff help`). It runs the project's benches at the corners
of the specification, with fixed-seed mismatch samples where a row asks for
them, and holds every figure to its limit. The limits are in
`signoff/etavolt.limits.toml`, an exact copy of the locked file, and
`signoff/etavolt.toml` adds the cells, the benches, the project's own rows
and three planted faults: the trim DAC's cells in reverse bit order (caught by
the trim row), R_S at ten times its value in the follower's schematic (caught
by the model row, whose S21 drops by about 6 dB while the drawn core's does
not move) and the controller taking the verdict as a level (caught by the
logic row). Each drawn block has a configuration of its own, with DRC, LVS,
capacitance extraction and rows of the project's own on that block alone:
`signoff/lna_core.toml` (the core, with a planted layout fault),
`signoff/bias_ptat.toml` (the PTAT core's current against its law after a
supply ramp), `signoff/trim_dac.toml` (both outputs' steps over the 16 codes,
with the reversed-bit fault) and `signoff/etavolt_lna.toml` (the whole macro:
DRC, LVS against the four schematics, the LEF check, and the function and
sparam benches on the macro extracted whole). Each measures the kit's LU.b
and wide-metal spacing rules with `layout/rules.py`, which also counts the
npn13G2 devices by Nx in the drawing against the netlist that the benches
simulate (row `npn_forms`). Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that failed is on
the pending list.

The extraction of a drawn MOS holds each finger as a device of its own (1,556
in the macro), which made each transient about ten times slower. `make merged`
extracts the blocks that hold MOS with `signoff extract` and joins the
fingers that stand in parallel into the multi-finger devices of the schematic
(`python -m etavolt.merge_fingers`, into `build/merged/`). signoff's own
extraction also writes npn13G2 units that share their four nets as one
device when their count equals an Nx used elsewhere in the schematic, so
`make merged` then writes each such group as the schematic's devices
(`python -m etavolt.npn_units`), and the rules bench checks the devices by Nx
against the drawing. The configurations simulate those netlists through their
`extracted` keys; the layout note gives the detail.

## Running it

You need ngspice 45 with its d_cosim library for Icarus, Icarus Verilog 13,
Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`,
the IHP SG13G2 PDK in `$PDK_ROOT`, Magic, Netgen, KLayout with its Python
module, Python 3 with venv, and `signoff`. Set
`PYTHON_EXE` to a Python that has the klayout module if `python3` does not.
The first `make` builds a Python environment in `build/venv` with
scikit-rf, NumPy and pytest, `make layout` draws the four layouts into
`build/layout/` (with the macro's LEF), and `make merged` extracts them,
joins their MOS fingers and writes their npn13G2 units as drawn for the
benches; every target that simulates makes both first.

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
| `make layout-png` | the layout pictures in `doc/` |
| `make route-loads` | the macro and its three blocks extracted, and the top level's route capacitances for `bench/routes.sp` (`python -m etavolt.route_loads`) |
| `make views` | what a chip team takes from the macro, in `build/views/` (next section) |
| `make records` | the model bench at the four corners, then the model's compression curve, gain and NF from 20 to 40 GHz, and IC1 against temperature and code as CSV in `build/records/` |
| `make datasheet` | the sparam, noise_sweep, startup and p1db benches at the four corners and `make records`, then the datasheet's plots in `doc/` (`make datasheet-plots` redraws them from the last runs) |
| `make logic` | the trim controller's testbench on the RTL, or with `NETLIST=FILE` on a gate-level netlist |
| `make flow`, `make flow-png` | the trim controller through the stock OpenROAD flow in `build/flow`, and its layout picture |
| `make model-params` | the model's fit at tt, copied into `model/etavolt_lna_tt.svh` as its default parameters |
| `make grid` | sparam and noise at the 27 points of process (ss with worst-case passives, tt, ff with best-case) by supply (1.08, 1.2, 1.32 V) by temperature (-20, 27, 85 C), then the record of every point against the architecture's targets ([PVT grid](doc/grid.rst)) |
| `make noise-table CORNER=C` | the noise bench at one corner, then each instance's part of the noise figure (`python -m etavolt.noise_table`) |

## Views for a chip team

`make views` writes what a chip team takes from the macro into `build/views/`;
none of it is committed. It draws and extracts the layouts first.

| View | File in `build/views/` | Made by |
|---|---|---|
| Layout | `etavolt_lna.gds` | `make layout` (`layout/etavolt_lna.py` over the three blocks' GDS) |
| Abstract | `etavolt_lna.lef` | `make layout` (`layout/lef.py`): CLASS BLOCK, 285.62 by 278.76 um, pins on their own metal, every other metal as an obstruction |
| Schematic netlists | `spice/*.sp` | copies of `design/` |
| Extracted netlist | `spice/etavolt_lna_extracted.spice` | `signoff extract` of the whole macro, capacitance only, each MOS finger a device |
| Extracted netlist, fingers joined and units as drawn | `spice/etavolt_lna_extracted_joined.spice` | `make merged`, the netlist that the macro's benches simulate |
| S-parameters | `sparam/etavolt_lna_CORNER.s2p` for tt, slow_cold, slow_hot and fast_cold | the sparam bench of `signoff/etavolt_lna.toml` on the whole macro extracted with the bench's inductors, pads and bumps (50 ohm ports outside the bumps), at each corner after the production trim (`signoff sim -j 1`, its run folder and log in `build/views-runs/`) |
| Real-number model | `model/etavolt_lna.sv`, `model/etavolt_lna_tt.svh` | copies of `model/` |

## Testbenches

| Bench | What it runs | Figures |
|---|---|---|
| `function` | trim search, 20 ns of stationary bias, a -40 dBm tone at 28 GHz for 2 ns (56 cycles) from 50 ohm, then 3 ns without it; gain over the settled cycles | gain_db, bias_drift_pct (IC1 3 ns after the tone against IC1 before it) |
| `sparam` | trim search, `.sp` from 1 to 60 GHz in 50 MHz steps, `python -m etavolt.sparam` | s21_min_db, s11_max_db, s22_max_db, k_min, delta_max |
| `noise` | trim search, `.noise` at 28 GHz with the source at 290 K and a noiseless load, `python -m etavolt.noise` | nf_db |
| `p1db` | trim search, 1.2 ns transients from -40 to -4 dBm in 3 dB steps, `python -m etavolt.compression` | ip1db_dbm, gain_small_db |
| `trim` | `python -m etavolt.trim`: the controller's RTL in Icarus through d_cosim with the tester's comparator of the VCC current, at 27 C and 1.2 V; then code 0111, the RF benches' search, and a power-up transient at the controller's code | code, search_code, code_diff, ic1_err_pct, ic1_pretrim_err_pct, power_mw |
| `model` | `python -m etavolt.model`: the whole LNA at 28 GHz at the searched code, the schematic stages with the extracted capacitances and the bias chain at the corner, the model's fit and its run in Icarus | s21_err_db, s21_model_db, s21_lna_db, ic1_model_err_pct, ie2_ua, ie2_model_ua, ie2_err_pct, ic2_model_err_pct, nf_model_db |
| `model_supply` | `python -m etavolt.model --fit-supply 1.2`: the model bench fitted at 1.2 V and compared at the row's supply (tt, 1.08 V) | s21_err_db, ie2_err_pct |
| `logic` | `python -m etavolt.logic`: the controller's Icarus testbench around the model and a tester model, no corners | failures, unknown_outputs |
| `flow` | `python -m etavolt.flow`: `flow/run.sh`, the flow's reports at both corners, and the testbench on the routed netlist, no corners | setup_slack_ns, hold_slack_ns, violations, routed_failures, routed_unknown_outputs |
| `startup` | both supplies ramp from 0 in 10 us through 1 ohm at code 1000, `python -m etavolt.startup` | settle_us, ic1_ua, ripple_pct, half_us |
| `input_dc` | IC1 at code 1000 with rfin terminated, open and grounded | ic1_source_shift_pct |
| `bias_chain` | `bias_ptat` and `trim_dac` loaded by `lna_core`, codes 0000, 1000 and 1111, supply ramp and release from the zero state | istart_ua, release_us, margin_cb_hi, margin_ef_mid, margin_ef_hi, ic2_ua and block figures |
| `inductor_dc` | the low-DC-resistance inductor model against ind_q10, then the trim search and power with it and with ind_q10 on the same sample | ic2_lowdc_shift_pct, power_lowdc_mw and the model's own figures |
| `bias_loop` | `python -m etavolt.bias_loop`: the PTAT core and its start-up loop opened at a gate, AC from 1 kHz to 10 GHz at codes 0000 and 1111 | margin_db, peak_phase_deg, startup_margin_db |
| `supply_step` | power-up, then VDD stepped by 0.12 V in 1 ns and back, `python -m etavolt.supply_step` | settle_ns, rebound_pct |
| `core_gain` | the extracted core alone with the bench inductors and fixed reference currents (in `signoff/lna_core.toml`) | peak_db, peak_ghz, gain_db |
| `rules` | `layout/rules.py` on the drawn GDS against the simulated netlist, no corners (in each block's configuration and `signoff/etavolt_lna.toml`) | lub_max_um, m1_faults, mn_faults, tm2_faults, npn_form_faults |
| `ptat_current` | the extracted PTAT core alone, started by a 10 us supply ramp, its current copied out and compared with VT ln 8 / R of a replica resistor chain (in `signoff/bias_ptat.toml`) | iout_ua, ilaw_ua, law_err_pct, drift_pct |
| `dac` | the extracted trim DAC alone, pbias from a diode at the core's current, both outputs held at their node voltages in the macro, the 16 codes swept, `python -m etavolt.dac` (in `signoff/trim_dac.toml`) | step_error_lsb, cb_lsb_ua, ef_lsb_ua and each output's largest step error |
| `parasitics` | `python -m etavolt.parasitics` on the extracted netlist, no corners (in `signoff/lna_core.toml`) | tank_ff, follower_base_ff, follower_output_ff, emit1_ff, rfin_ff, rfout_ff |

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
| `etavolt/` | Python measurement code: S-parameters, noise figure, tone gain, compression, start-up, loop gain, supply step, trim and trim range, the DAC's steps, the model bench and records, the logic and flow benches, the datasheet's plots; and the finger joining and route loads of the extracted netlists |
| `layout/` | the KLayout scripts of the four drawings and their shared primitives (`draw.py`), the LEF writer, the rules script, the picture script and the core's own bench |
| `tests/` | pytest tests, with the inputs that they use in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations, the limits copy and the pending list |
| `doc/` | the datasheet, design notes, the design review table, the layout pictures and plots, and notes on each design failure met |
