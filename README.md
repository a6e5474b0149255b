# Etavolt

Etavolt is a 28 GHz low-noise amplifier hard macro for a 5G millimetre-wave
receiver on IHP SG13G2. It runs from 1.2 V (1.08 to 1.32 V) over -20 to 85 C.
A common-base npn13G2 stage takes the input at its emitter, where 1/gm of
50 ohm at 0.52 mA is the match, and drives an emitter follower that feeds the
output pad. A PTAT constant-gm core holds the input stage's gm over
temperature, and a 4-bit current DAC trims the bias from four pins. The input
stage's collector inductor returns to a supply pin of its own (VCC), so the
tester trims on IC1 alone.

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

The circuit is in `design/`, one SPICE subcircuit a block.

| Block | Ports | Contents |
|---|---|---|
| `cb_stage` | rfin emit1 efoot tank iref vss | input DC block, Q1 (8 units), R_E1 with C_F1, reference Qr1 (2 units), R_B1 and C_B1 |
| `ef_stage` | tank emit efoot2 rfout iref vdd vss | C_IN, R_S, Q2 (4 units), R_O, R_E2 with C_F2, reference Qr2, R_B2 of 10 kohm, C_OUT |
| `lna_core` | rfin emit1 efoot tank emit efoot2 rfout iref_cb iref_ef vdd vss | the two RF stages |
| `bias_ptat` | pbias vdd vss | delta-VBE core of 8 + 8 npn13G2, PMOS mirror, start-up |
| `trim_dac` | pbias trim3 trim2 trim1 trim0 iref_cb iref_ef vdd vss | base current plus binary cells 1, 2, 4, 8 for each reference |
| `etavolt_lna` | rfin emit1 efoot tank emit efoot2 rfout trim3 trim2 trim1 trim0 vdd vss | top level |

The pins `emit1`, `efoot`, `tank`, `emit` and `efoot2` take the off-chip
inductors L_E1 (0.51 nH from emit1 to efoot), L_C1 (0.62 nH from VCC to tank)
and L_E2 (0.77 nH from emit to efoot2). Code 1000 is nominal, and every code
step moves both references by 2.9%.

## Results

Every figure below comes from the schematic with estimated wire loads and the
testbench's inductors, pads and bumps. Each was printed by
`signoff sim signoff/etavolt.toml BENCH --corner CORNER` for the bench and
corner of its column, and `signoff run signoff/etavolt.toml` in `.ci/run`
printed the same worst figures on a clean clone. The RF and function benches run the production trim
search at 27 C and 1.2 V first and then the corner. The trim rows are 20
mismatch samples at 27 C and 1.2 V on each process corner, and the range of the
samples is given.

| Row | Limit | tt | slow_cold | slow_hot | fast_cold | Bench |
|---|---|---|---|---|---|---|
| Transient gain at 28 GHz (dB) | at least 10 | 14.29 | 12.14 | 11.14 | 16.19 | function |
| S21, least from 26 to 30 GHz (dB) | at least 10 | 11.77 | **9.44** | **8.53** | 13.05 | sparam |
| S11, greatest from 26 to 30 GHz (dB) | at most -8 | -18.97 | -18.96 | -19.13 | -19.00 | sparam |
| Noise figure at 28 GHz (dB), from .noise | at most 5.0 | 4.49 | 4.36 | **5.39** | 3.76 | noise |
| Rollett K, least from 1 to 60 GHz | above 1 | 8.59 | 11.35 | 9.47 | 8.00 | sparam |
| \|delta\|, greatest from 1 to 60 GHz | below 1 | 0.840 | 0.811 | 0.812 | 0.868 | sparam |
| S22, greatest from 26 to 30 GHz (dB), stretch | at most -8 | **-4.83** | **-5.64** | **-5.38** | **-4.65** | sparam |
| Input 1 dB compression (dBm), stretch | at least -20 | **-20.90** | | | | p1db |
| IC1 error after trim (%) | at most 5 | 0.07 to 1.41 | 0.01 to 1.40 | | 0.11 to 1.73 | trim |
| IC1 error before trim (%), printed | | -10.0 to 10.0 | -18.4 to -0.1 | | -0.3 to 21.7 | trim |
| Power after trim (mW) | at most 7.2 | 3.93 | | | | trim |
| Bias settling after the supply ramp (us) | at most 2 | 0.03 | 0.29 | 0.07 | 0.06 | startup |
| IC1 at the end of the start-up run (uA) | at least 300 | 512 | 374 | 549 | 482 | startup |
| IC1 ripple over the last us (%) | at most 1 | 2e-5 | 2e-5 | 2e-5 | 2e-5 | startup |
| IC1 change, input open or grounded (%), own row | at most 1 | 1e-6 | 5e-7 | 7e-7 | 2e-6 | input_dc |

Figures in bold miss their limit. The S21 and noise rows at the slow corners
are on the pending list with these figures. The real-number model, the trim
controller, its flow and the drawn core are not built yet, so their rows
are pending too. `signoff/pending` lists every open row with its reason, and CI
prints it.

## Sign-off

The project is judged by `signoff`, a sign-off command that must be installed
on the machine (`signoff help`). It runs the project's benches at the corners
of the specification, with fixed-seed mismatch samples where a row asks for
them, and holds every figure to its limit. The limits are in
`signoff/etavolt.limits.toml`, an exact copy of the locked file, and
`signoff/etavolt.toml` adds the cells, the benches and the project's own rows.
Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all
that failed is on the pending list.

## Running it

You need ngspice 45, the IHP SG13G2 PDK in `$PDK_ROOT`, Python 3 with venv,
and `signoff`. The first `make` builds a Python environment in `build/venv`
with scikit-rf, NumPy and pytest.

To run the whole LNA at the typical corner and print its results:

    make typical

To pass the tests, which runs pytest and then `signoff run` on every
configuration in `signoff/` and prints the pending list:

    make test

`.ci/run` installs what is missing, rebuilds the Python environment and runs
`make test`. To run one bench at one corner while you work, use
`make bench BENCH=sparam CORNER=slow_hot`, or `make typical CORNER=fast_cold`
for every bench at one corner.

## Testbenches

| Bench | What it runs | Figures |
|---|---|---|
| `function` | trim search, 20 ns of stationary bias, then a -40 dBm tone at 28 GHz for 1 ns from 50 ohm | gain_db, bias_drift_pct |
| `sparam` | trim search, `.sp` from 1 to 60 GHz, `python -m etavolt.sparam` | s21_min_db, s11_max_db, s22_max_db, k_min, delta_max |
| `noise` | trim search, `.noise` at 28 GHz with the source at 290 K and a noiseless load, `python -m etavolt.noise` | nf_db |
| `p1db` | trim search, 1.2 ns transients from -40 to -4 dBm in 3 dB steps, `python -m etavolt.compression` | ip1db_dbm, gain_small_db |
| `trim` | `python -m etavolt.trim`: code 1000, the search, then a power-up transient at the code found | ic1_err_pct, ic1_pretrim_err_pct, power_mw |
| `startup` | both supplies ramp from 0 in 10 us through 1 ohm at code 1000, `python -m etavolt.startup` | settle_us, ic1_ua, ripple_pct, half_us |
| `input_dc` | IC1 at code 1000 with rfin terminated, open and grounded | ic1_source_shift_pct |
| `bias_chain` | `bias_ptat` and `trim_dac` into stand-in mirror references, codes 0000, 1000 and 1111, supply ramp and release from the zero state | block figures, judged by no row |

`signoff run` skips `bias_chain`, because no row uses it. It is the bias
blocks' own bench, so run it with `make bench BENCH=bias_chain` after you
change either block.

Every bench that runs the search prints `code`, `ic1_ua` and `ic2_ua`. The
search fails the run when a trial reads less than half the target current,
which is the core's zero state, or when IC1 lies more than 30% from its PTAT
value at the corner before the analysis.

The search keeps the largest code whose VCC current is at most 527.6 uA, half
an LSB above the nominal 520 uA at 27 C. IC1 is PTAT, so after the trim at
27 C it reads 421 uA at slow_cold and 617 uA at slow_hot in the sparam runs.

## Layout of the repository

| Folder | Holds |
|---|---|
| `design/` | one SPICE subcircuit a block |
| `bench/` | ngspice testbenches, the shared fixture and trim search, `bench/models/` with the inductor and pad models |
| `etavolt/` | Python measurement code: S-parameters, noise figure, tone gain, compression, start-up figures and the trim command |
| `tests/` | pytest tests, with the inputs that they use in `tests/cases/` |
| `signoff/` | sign-off configuration, the limits copy and the pending list |
| `doc/` | the design review table and notes on each design failure met |
