# Etavolt datasheet

Etavolt is a 28 GHz low-noise amplifier hard macro for a 5G millimetre-wave
receiver on IHP SG13G2. A common-base npn13G2 stage takes the input at its
emitter and is matched to 50 ohm by its own 1/gm at 0.52 mA. An emitter
follower with a series base resistor drives the output pad. A PTAT
constant-gm core holds the input stage's gm over temperature, and a 4-bit
current DAC trims the bias from four pins. The trim controller is a separate
synthesizable block in sg13g2_stdcell that runs the production search on the
tester's verdict of the VCC current. The inductors are off the macro.

A real-number SystemVerilog model (`model/etavolt_lna.sv`) gives the macro's
complex gain, noise figure, compression and IC1 for the radio's top-level
simulations. It is described in the [model note](model.rst).

## Pins

### LNA macro (`etavolt_lna`)

| Pin | Direction | Connect to |
|---|---|---|
| rfin | in | RF input pad, 50 ohm source through the pad and bump |
| emit1 | inout | L_E1, 0.5 nH, to efoot |
| efoot | inout | L_E1 |
| tank | inout | L_C1, 0.4145 nH, to the VCC supply |
| emit | inout | L_E2, 0.9 nH, to efoot2 |
| efoot2 | inout | L_E2 |
| rfout | out | RF output pad, 50 ohm load through the pad and bump |
| trim3 to trim0 | in | trim word from the trim controller, CMOS levels at VDD |
| vdd | supply | 1.2 V |
| vss | supply | ground |

VCC is not a pin of the macro. It is the supply of L_C1, which returns to a
package pin of its own so that the tester can trim on IC1 alone. Code 0111 is
nominal, and each code step moves IC1 by about 3.4%.

### Trim controller (`trim_ctrl`)

| Pin | Direction | Meaning |
|---|---|---|
| clk | in | tester clock, 50 MHz |
| rst_n | in | asynchronous reset, active low, released on a clock edge |
| start | in | a rising edge begins a search |
| verdict_valid | in | a rising edge delivers the tester's verdict while measure is high |
| above | in | the VCC current is above the target |
| trim[3:0] | out | trim word, 1000 after reset |
| measure | out | a trial word has settled for 64 clocks and a verdict is awaited |
| done | out | the search has finished and trim holds its result |

A search tries bit 3 first and clears each bit whose verdict reads above the
target, so four verdicts give the word in about 5.8 us at 50 MHz. start,
verdict_valid and above pass two-stage synchronizers. A verdict edge counts
only if it reaches the pin after measure rises. Held, repeated or early
strobes and a rising edge of start during a search are ignored. done and trim
hold until the next rising edge of start, and a start held high through a
reset does not begin a search.

## Operating conditions

| Condition | Least | Typical | Greatest |
|---|---|---|---|
| VDD and VCC (V) | 1.08 | 1.2 | 1.32 |
| Temperature (C) | -20 | 27 | 85 |
| Trim, once on the tester | | 27 C, 1.2 V, target 530.1 uA on VCC | |
| L_E1, L_C1, L_E2 (nH), Q of 10 at 28 GHz | | 0.5, 0.4145, 0.9 | |
| Pad and bump at each RF pin | | 40 fF, 60 pH | |
| Source and load | | 50 ohm | |

The corners are tt (1.2 V, 27 C), slow_cold (ss MOS, worst-case HBT, rppd and
MIM, 1.08 V, -20 C), slow_hot (the same at 85 C) and fast_cold (ff and
best-case passives, 1.32 V, -20 C).

## Electrical characteristics

Least, typical (tt) and greatest over the four corners, after the trim at
27 C and 1.2 V. "Extracted" means the drawn `lna_core` with its extracted
capacitance and the bias blocks as schematic, which is what every RF figure is
judged on. The runs are named in the last column:

- A: `make datasheet` on 2026-12-24 (the benches `sparam`, `noise_sweep`,
  `startup` and `p1db` at each corner, then `make records`).
- B: `signoff run -j 8 signoff/etavolt.toml` on 2026-12-24, on the design of
  this commit, with 20 mismatch samples on each process corner for the trim
  rows.
- C: `make records` within run A, the model fitted at each corner.

| Parameter | Least | Typical | Greatest | Limit | Source, run |
|---|---|---|---|---|---|
| S21, least from 26 to 30 GHz (dB) | 10.13 | 11.11 | 11.17 | at least 10 | extracted, A |
| S21 at 28 GHz (dB) | 13.89 | 16.19 | 16.19 | | extracted, C (model bench) |
| Transient gain at 28 GHz, whole circuit (dB) | 13.80 | 16.28 | 16.28 | at least 10 | extracted, B |
| S11, greatest from 26 to 30 GHz (dB) | -14.22 | -12.52 | -11.18 | at most -8 | extracted, A |
| S22, greatest from 26 to 30 GHz (dB) | -8.14 | **-4.51** | **-3.14** | at most -8, stretch | extracted, A |
| Noise figure at 28 GHz (dB), from .noise | 3.71 | 4.49 | **5.33** | at most 5.0 | extracted, A |
| Rollett K, least from 1 to 60 GHz | 2.51 | 3.02 | 4.41 | above 1 | extracted, A |
| \|delta\|, greatest from 1 to 60 GHz | 0.801 | 0.846 | 0.878 | below 1 | extracted, A |
| Input 1 dB compression at 28 GHz (dBm) | -21.99 | -18.86 | -17.87 | at least -20 at tt, stretch | extracted, A |
| IC1 at the corner after trim (uA) | 422 | 514 | 621 | | extracted, A |
| IC2 at the corner after trim (mA) | 2.78 | 4.70 | 4.94 | | extracted, A |
| IC1 error after trim (%) | 0.00 | 0.14 to 1.93 | 1.93 | at most 5 | extracted, B |
| IC1 error before trim (%) | -13.7 | -4.3 to 6.9 | 19.0 | printed | extracted, B |
| Power at 1.2 V and 27 C (mW) | | 6.88 | | at most 7.2 at tt | extracted, B |
| Bias settling after a 10 us supply ramp (us) | 0.12 | 0.12 | 0.43 | at most 2 | extracted, A |
| Model S21 error at 28 GHz (dB) | 0.05 | 0.18 | 0.18 | at most 1 | model against extracted, B |
| Model input 1 dB compression (dBm) | -20.65 | -18.19 | -18.19 | | model, C |

Figures in bold miss their limit. The noise figure at slow_hot misses the
specification's 5.0 dB by 0.33 dB. Six recorded attempts, described in the
[RF stages note](rf-stages.rst) and its failure notes, left L_C1's loss and
Q1's noise at 85 C on the slow HBT as its cause, and closing it needs a change
of the architecture. The row stays on the pending list with that figure. S22
is a stretch row and misses at tt, slow_cold and fast_cold, and the compression stretch
row is met at tt (-18.86 dBm), though the slow corners fall below -20 dBm.
The typical column of the trim rows gives the range of the 20 samples at tt.
IC2 is 2.8 to 2.9 mA at the slow corners against 4.7 mA at tt, because the
trim DAC's iref_ef cells leave saturation there and stop following the code.
Five recorded attempts did not close that without costing S21, and the item
stays on the pending list. IC1, which sets the match and the trim, is not
affected.

The model's compression is 0.7 dB optimistic at tt and 1.3 to 2.2 dB
optimistic at the slow corners, where IC2 is 2.8 to 2.9 mA, because it clips
each stage at zero current and leaves out the follower's gradual bend. At
fast_cold it is 0.9 dB pessimistic.

### Trim controller

| Parameter | Slow, 1.08 V, 125 C | Fast, 1.32 V, -40 C | Limit |
|---|---|---|---|
| Worst setup slack at 50 MHz, 5% derate (ns) | 13.65 | 14.91 | at least 0 |
| Worst hold slack, 5% derate (ns) | 0.355 | 0.119 | at least 0 |

The routed controller has 178 cells (3059 um2 of cells in a 150 by 150 um
die) and no routing or antenna violations. Its testbench (56 cases) passes on
the RTL and on the routed netlist. These figures are from run B, and the
[flow note](flow.rst) gives the settings. In the trim bench the controller's
RTL runs in the loop with the transistors through ngspice's d_cosim at every
corner and sample of run B, and it set the same code as the RF benches'
search on all 60 samples, and on all 600 samples of `make trim300` (see the
[trim range note](trim-range.rst)).

## Curves

Every curve below comes from run A. The caption under each plot names its
source. `make datasheet` reruns the benches and the model and redraws the
plots with `python -m etavolt.datasheet`, and `make datasheet-plots` redraws
them from the last runs.

S21, S11 and S22 of the extracted core at the four corners, with the band from
26 to 30 GHz shaded:

![S-parameters](datasheet_sparameters.png)

Noise figure from `.noise` with the source at 290 K:

![Noise figure](datasheet_noise.png)

IC1 from the model, against temperature at the code trimmed on each corner,
and against the trim code at the tester's 27 C and 1.2 V:

![IC1](datasheet_ic1.png)

Start-up of IC1 at code 1000 while both supplies ramp from 0 in 10 us:

![Start-up](datasheet_startup.png)

S21 and noise figure from 20 to 40 GHz from the model, fitted at each corner.
The model row compares them with the extracted core only at 28 GHz, where they
agree within 0.18 dB of S21 at every corner:

![Model S21 and NF](datasheet_model_band.png)

Gain against input power at 28 GHz, the model's curves and the extracted
core's transient points:

![Compression](datasheet_compression.png)

Layout of `lna_core`, 263.7 by 117.2 um, drawn by `layout/lna_core.py`:

![lna_core layout](lna_core_layout.png)

Layout of the routed trim controller, from `make flow-png`:

![trim_ctrl layout](trim_ctrl_layout.png)
