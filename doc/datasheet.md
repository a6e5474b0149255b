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
| tank | inout | L_C1, 0.665 nH, to the VCC supply |
| emit | inout | L_E2, 0.2 nH, to efoot2 |
| efoot2 | inout | L_E2 |
| rfout | out | RF output pad, 50 ohm load through the pad and bump |
| trim3 to trim0 | in | trim word found on the tester, CMOS levels at VDD. The chip must store it (in fuses, for example) and drive it from power-up, because the trim controller does not keep it through a reset or a power cycle |
| vdd | supply | 1.2 V |
| vss | supply | ground, tied to the RF ports' ground reference with negligible inductance (see Operating conditions) |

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
| L_E1, L_C1, L_E2 (nH), Q of 10 at 28 GHz | | 0.5, 0.665, 0.2 | |
| Pad and bump at each RF pin | | 40 fF, 60 pH | |
| Source and load | | 50 ohm | |

Every S-parameter, noise and stability figure is simulated with vss tied to
the RF ports' ground reference with negligible inductance. Wire inductance in
the vss return is not simulated. With an inductance in the vss return, such
as a flip-chip bump like those on the RF pins (40 fF, 60 pH), Rollett K falls
below 1 at fast_cold and tt, so a reactive source or load can make the
amplifier oscillate.

The trim word found on the tester must reach trim3 to trim0 at every
power-up. The trim controller resets to 1000, where the bias is untrimmed, and
keeps no word through a reset or a power cycle, so the chip must store the
word (in fuses, for example) and drive the pins from it.

The corners are tt (1.2 V, 27 C), slow_cold (ss MOS, worst-case HBT, rppd and
MIM, 1.08 V, -20 C), slow_hot (the same at 85 C) and fast_cold (ff and
best-case passives, 1.32 V, -20 C).

## Electrical characteristics

Least, typical (tt) and greatest over the four corners, after the trim at
27 C and 1.2 V. "Extracted" means the drawn blocks with their extracted
capacitance (`lna_core`, and `bias_ptat` and `trim_dac` with their MOS
fingers joined), the top level's wiring on the routes between the blocks and
on the core's RF pins, and the testbench's pads, bumps and inductors, which is
what every RF figure of the specification is judged on. "Macro" means the
whole macro extracted at once. The runs are named in the last column:

- A: `make datasheet` on 2026-12-25 on commit 5e24b77 (the benches `sparam`,
  `noise_sweep`, `startup` and `p1db` at each corner, then `make records`).
- B: `signoff run -v -j 7 signoff/etavolt.toml` on 2026-12-25 on commit
  5e24b77, with 20 mismatch samples on each process corner for the trim rows
  and 5 for the RF mismatch rows. Its circuit is that of run A.
- C: `make records` within run A, the model fitted at each corner.
- D: `signoff run -j 4 signoff/etavolt_lna.toml` on 2026-12-25 on commit
  10e9970, the macro extracted whole, at the four corners (the transient gain
  at tt, slow_hot and fast_cold). Later commits changed no circuit of the
  macro but the self-heating of the bias core's shorted dummy units.

| Parameter | Least | Typical | Greatest | Limit | Source, run |
|---|---|---|---|---|---|
| S21, least from 26 to 30 GHz (dB) | 10.83 | 11.71 | 11.71 | at least 10 | extracted, A |
| S21, least over 5 mismatch samples at slow_hot and fast_cold (dB) | 10.11 | | | at least 10 | extracted, B |
| S21, least from 26 to 30 GHz, macro (dB) | 10.80 | 11.68 | 11.68 | | macro, D |
| S21 at 28 GHz (dB) | 13.96 | 16.25 | 16.25 | | extracted, C (model bench) |
| Transient gain at 28 GHz, whole circuit (dB) | 13.92 | 16.36 | 16.36 | at least 10 | extracted, B |
| Transient gain at 28 GHz, macro (dB) | 13.94 | 16.34 | 16.34 | | macro, D |
| S11, greatest from 26 to 30 GHz (dB) | -14.55 | -11.88 | -10.69 | at most -8 | extracted, A |
| S11, greatest from 26 to 30 GHz, macro (dB) | -14.58 | -11.94 | -10.77 | | macro, D |
| S22, greatest from 26 to 30 GHz (dB) | -7.75 | **-5.63** | **-4.37** | at most -8, stretch | extracted, A |
| Noise figure at 28 GHz (dB), from .noise | 3.26 | 3.98 | 4.92 | at most 5.0 | extracted, A |
| Rollett K, least from 1 to 60 GHz | 3.30 | 4.22 | 6.11 | above 1 | extracted, A |
| \|delta\|, greatest from 1 to 60 GHz | 0.833 | 0.855 | 0.876 | below 1 | extracted, A |
| Input 1 dB compression at 28 GHz (dBm) | -23.23 | **-20.52** | -18.94 | at least -20 at tt, stretch | extracted, A |
| IC1 at the corner after trim (uA) | 408 | 529 | 607 | | extracted, A |
| IC2 at the corner after trim (mA) | 2.33 | 3.61 | 3.68 | | extracted, A |
| IC1 error after trim (%) | 0.06 | 0.19 to 1.81 | 1.91 | at most 5 | extracted, B |
| IC1 error before trim (%) | -15.5 | -7.0 to 8.6 | 19.9 | printed | extracted, B |
| Power at 1.2 V and 27 C (mW) | | 5.61 | | at most 7.2 at tt | extracted, B |
| Bias settling after a 10 us supply ramp (us) | 0.13 | 0.13 | 0.44 | at most 2 | extracted, A |
| Model S21 error at 28 GHz (dB) | 0.05 | 0.12 | 0.12 | at most 1 | model against extracted, B |
| Model input 1 dB compression (dBm) | -24.53 | -21.85 | -21.21 | | model, C |

Figures in bold miss their limit, and both rows are stretch rows. S22 misses
at every corner, and the input compression misses at tt by 0.5 dB, because
the follower runs at 3.6 mA, which holds the trim DAC's iref_ef cells in
saturation at tt. The typical column of the trim rows gives the range of the
20 samples at tt. IC2 is 2.33 to 2.54 mA at the 1.08 V corners against
3.6 mA at tt, because the iref_ef cells leave saturation at 1.08 V, where no
size saturates them. IC1, which sets the match and the trim, is not affected,
and S21, NF and K hold there. Over the 27-point PVT grid every point meets the
specification. The tighter targets of the design miss at seven points (S21 of
10.69 to 10.98 dB at four ff points against 11 dB, NF of 4.92 dB at the three
ss points at 85 C against 4.8 dB), see the [grid note](grid.rst), which ran
on commit b51c839 with the circuit of run A.

The model's compression is 1.0 to 2.3 dB pessimistic against the transistors
(runs A and C), because it clips each stage at zero current, and the follower
at 2.3 to 3.7 mA sets the bend.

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
agree within 0.12 dB of S21 at every corner:

![Model S21 and NF](datasheet_model_band.png)

Gain against input power at 28 GHz, the model's curves and the extracted
core's transient points:

![Compression](datasheet_compression.png)

## Layout

The macro `etavolt_lna` is 285.62 by 278.76 um (79,619 um2), drawn by
`layout/etavolt_lna.py` from its three blocks and handed over as GDS with a
LEF abstract (`make layout`, `make views`). Its origin is the lower left
corner. The RF and supply pins are TopMetal2 bump landings of 30 by 30 um;
the inductor pins are 2 um lines at the edge, and the trim pins the trim
DAC's Metal2 pins on the bottom edge. Every other piece of metal, Metal1 to
TopMetal2, is an obstruction in the abstract.

| Pin | Layer | Box, x1, y1 to x2, y2 (um) | Edge |
|---|---|---|---|
| rfin | TopMetal2 | 19.82, 204.91 to 49.82, 234.91 | bump landing, left half |
| rfout | TopMetal2 | 195.42, 239.16 to 225.42, 269.16 | bump landing, right |
| vdd | TopMetal2 | 142.82, 189.83 to 172.82, 219.83 | bump landing, middle |
| vss | TopMetal2 | 195.42, 140.28 to 225.42, 170.28 | bump landing, right |
| emit1 | Metal4 | 0, 214.01 to 2, 215.01 | left |
| efoot | TopMetal2 | 0, 189.20 to 2, 191.20 | left |
| tank | TopMetal2 | 105.27, 276.76 to 107.27, 278.76 | top |
| emit | TopMetal2 | 186.26, 276.76 to 188.26, 278.76 | top |
| efoot2 | TopMetal2 | 283.62, 173.89 to 285.62, 175.89 | right |
| trim3, trim2, trim1, trim0 | Metal2 | 1.2 by 1 um at x 143.82, 134.82, 125.82, 116.82 | bottom |

The top level adds wiring on the RF pins, 6.4 fF on rfin, 3.8 fF on the tank
and 5.7 fF on rfout among others (the layout note). The extracted figures
above hold it as capacitance to ground, and the macro's own rows judge the
whole extraction.

![etavolt_lna layout](etavolt_lna_layout.png)

The blocks, each drawn by its own script in `layout/`: `lna_core`, 177.4 by
138.5 um (top of the macro); `trim_dac`, 133.1 by 128.3 um (bottom left,
mirrored); `bias_ptat`, 122.5 by 80.8 um (bottom right, mirrored).

![lna_core layout](lna_core_layout.png)

![trim_dac layout](trim_dac_layout.png)

![bias_ptat layout](bias_ptat_layout.png)

Layout of the routed trim controller, from `make flow-png`:

![trim_ctrl layout](trim_ctrl_layout.png)
