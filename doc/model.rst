Real-number model
=================

``model/etavolt_lna.sv`` is a real-number SystemVerilog model of the whole
Etavolt macro for the radio's top-level simulations and for the trim
controller's testbench. It solves the LNA's small-signal network at one
frequency, adds the noise of each device at the output, limits the signal by
the two stages' bias currents, and gives IC1 and IC2 against the trim word,
the supplies and the temperature. Every parameter is a real module parameter named
after the circuit element that it stands for, and its default comes from
``model/etavolt_lna_tt.svh``, which the model bench writes at tt.

Ports
-----

============== ===== ==================================================
Port           Dir   Meaning
============== ===== ==================================================
``trim[3:0]``  in    trim word, as on the trim pins
``vdd``        in    VDD in V
``vcc``        in    VCC, the pin of L_C1, in V
``temp_c``     in    die temperature in C
``freq_hz``    in    small-signal frequency in Hz
``pin_dbm``    in    available input power for ``pout_dbm``, in dBm
``icc``        out   current into the VCC pin, which is IC1, in A
``s21_re/im``  out   complex S21 between 50 ohm ports
``s21_db``     out   20 log10 of \|S21\|
``nf_db``      out   noise figure with the source at 290 K
``pout_dbm``   out   output power into 50 ohm at ``pin_dbm``
============== ===== ==================================================

S11 and S22 are internal signals of the instance (``s11_re``, ``s11_im``,
``s22_re``, ``s22_im``). The parameter ``IC1_SKEW`` scales IC1 of a die
(0.05 is 5% high) and is 0 at the fitted corner. An unknown or
high-impedance bit on ``trim`` drives every output to NaN, so that no
comparison downstream can pass on it.

Compile the model with ``iverilog -g2012 -grelative-include`` (or with
``-I model``), because its parameter defaults are included from the file
beside it. It evaluates once at time 0 and then on every change of an input.

Equations
---------

Bias. IC1 and IC2 are each separable in code, temperature and supply::

    x   = DAC_W0 b0 + DAC_W1 b1 + DAC_W2 b2 + DAC_W3 b3
    icc = IC1_CODE0 * (1 + x)
          * (1 + TC1_IC1 dT + TC2_IC1 dT^2)
          * (1 + KVDD_IC1 dV + KVDD2_IC1 dV^2 + KVCC_IC1 (vcc - VCC_FIT))
          * (1 + IC1_SKEW)
    ic2 = IC2_CODE0 * (1 + KDAC_IC2 x + KDAC2_IC2 x^2)
          * (1 + TC1_IC2 dT + TC2_IC2 dT^2)
          * (1 + KVDD_IC2 dV + KVDD2_IC2 dV^2 + KVCC_IC2 (vcc - VCC_FIT))

with dT = temp_c - TEMP_FIT and dV = vdd - VDD_FIT. IC2 has a law of its own,
because the follower's reference has its own headroom. Its iref_ef cells leave
saturation as their current rises or VDD falls (see the bias loop note), so IC2
grows less than the code asks and falls with VDD far faster than IC1: at tt,
from 1.2 to 1.08 V, IC2 falls by 23% where IC1 falls by 3%. It is quadratic in
x, the iref_cb DAC's own step from code 0, which holds IC2 at codes 0 to 15
within 0.5% at tt and 1.9% at slow_cold. ``IC1_SKEW`` scales IC1 only.

Small signal. The network has nine nodes (pin, rfin, emit1, tank, b2, e2,
emit, rfout, pout) and is solved by nodal analysis with 50 ohm at pin and
pout. S21 is 2·Z(pout, pin)/50, and S11 and S22 come from Z(pin, pin) and
Z(pout, pout) in the same way.

=================== =============================================================
Part                Elements
=================== =============================================================
input               L_BUMP, C_PAD + C_RFIN at rfin, C_DC from rfin to emit1
emitter             L_E1 + R_LE1 + (R_E1 \|\| C_F1) to ground, K_E1·gm1 + jωC_E1
Q1                  current -gm1·A0_1/(1 + jf/F_A1)·v(emit1) into the tank,
                    feedback G_EC1 + jωC_EC1 from the tank to emit1
tank                L_C1 + R_LC1 to ground, G_C1 + jωC_TANK
follower input      R_SB2 + 1/(jωC_IN) from the tank to b2, G_B2 + jωC_B2 at b2
Q2                  G_PI2 + jωC_PI2 from b2 to e2, gm2·(v(b2) - v(e2)) into e2,
                    G_E2 + jωC_E2 at e2
output              R_O from e2 to emit, L_E2 + R_LE2 + (R_E2 \|\| C_F2) to ground,
                    C_OUT to rfout, C_PAD + C_RFOUT at rfout, L_BUMP to pout
=================== =============================================================

Here gm1 = icc/VT and gm2 = ic2/(VT + R_DEG2·ic2), with VT at ``temp_c``.
R_DEG2 is the resistance in Q2's emitter and base that degenerates its
transconductance, and R_SB2 holds R_S with Q2's base resistance.

Noise. The output noise density at pout is the sum over these sources, each
through its own transfer impedance from the same network: the 50 ohm source
at 290 K, Q1's collector shot noise (2q·IC1 from the tank to emit1) and base
shot noise (2q·IC1/BETA1), Q1's base resistance RB1 (which drives emit1 and
the tank together), the losses of L_E1, L_C1 and L_E2, R_SB2, Q2's collector
and base shot noise, and R_O. The devices are at ``temp_c``. The load is
noiseless, as on the noise bench.

Compression. Both stages run in class A, so each stage's current clips at
zero when its signal amplitude passes its bias current. The model takes the
signal current in Q1's emitter against IC1 and then the signal current in R_O
(Q2's emitter) against IC2, and scales the output by the fundamental of a sine
clipped at zero, 1/2 + (asin(x) + x·sqrt(1 - x²))/π with x the ratio of bias
to amplitude, for each stage in turn. The result has no fitted parameter.

Where each parameter comes from
-------------------------------

The model bench (``python -m etavolt.model``, bench ``model``) runs one corner
at a time. It first runs the whole LNA, ``etavolt_lna`` with the extracted
``lna_core`` in the fixture of the RF benches, through the production trim
search (``bench/trim_search.sp``), and takes S21 at 28 GHz from an ``sp``
analysis at the code found. It then runs the blocks at the same corner and
code, fits the model to them, runs the model in Icarus and prints the
difference. With ``--fit-supply VOLTS`` the blocks run with VDD and VCC at that
level instead of the corner's, and the model, fitted there, is compared with
the LNA at the corner's supplies. The bench ``model_supply`` runs it so, with
the fit at 1.2 V.

The blocks are the schematic ``cb_stage`` and ``ef_stage`` with the extracted
capacitances placed on their nodes. The bench reads ``design/lna_core.sp`` to
learn which core node is which stage's port, and takes a node that the
extractor names ``xcb_NODE`` or ``xef_NODE`` as that stage's own node. A
capacitor whose two ends are both nodes of one stage stays a capacitor of
that stage, so the 1.5 fF from the tank to the follower's input lands in the
follower. Any other capacitor is grounded at each end that a stage holds, in
the first stage that holds it, so the tank's capacitance to ground is counted
once, in the CB stage. Capacitors between ground, bias nets that the stages
do not name and floating nets are left out. This was chosen over driving the
extracted core port by port, because the core joins the two stages at the
tank, where a port sees only their sum, and because the model needs each
stage's own elements. The split costs little: the two stages' measured Y
matrices, joined again at the tank with the pads and ports, give 16.14 dB at
28 GHz at tt against 16.19 dB for the whole LNA, and they are within 0.17 dB
of it at the other three corners.

One deck holds both stages, each with its bench inductors, split at the tank,
and both biased by ``bias_ptat`` and ``trim_dac`` at the code found. An ``sp``
run from 20 to 40 GHz in 1 GHz steps gives the CB stage's Y matrix at rfin,
emit1 and the tank, and the follower's at its input, emit and rfout.

=============================================== ==========================================================
Parameter                                       Taken from
=============================================== ==========================================================
IC1_CODE0, DAC_W0 to DAC_W3                     IC1 at codes 0, 1, 2, 4 and 8 (codes 7 and 15 check the fit)
IC2_CODE0, KDAC_IC2, KDAC2_IC2                  IC2 at the same codes, least squares on x
TC1_IC1, TC2_IC1, TC1_IC2, TC2_IC2              operating points at -20, 27 and 85 C at the code found
KVDD_IC1, KVDD2_IC1, KVDD_IC2, KVDD2_IC2        operating points at VDD ±0.06 and ±0.12 V, least squares
KVCC_IC1, KVCC_IC2                              operating points at VCC ±0.06 V
BETA1                                           operating point at the code found (BETA2 = BETA1)
C_DC, C_RFIN                                    CB stage Y between rfin and emit1
K_E1, C_E1                                      emit1 admittance less C_DC and the L_E1 branch
A0_1, F_A1                                      transfer from emit1 to the tank, as 1/A = (1 + jf/F)/A0
G_EC1, C_EC1                                    transfer from the tank back to emit1
G_C1, C_TANK                                    tank admittance less L_C1
C_OUT, C_RFOUT                                  follower Y between emit and rfout
R_SB2, R_DEG2, G_B2, C_B2, G_PI2, C_PI2,        follower two-port from the tank to e2, after removing C_OUT,
G_E2, C_E2                                      the L_E2 branch and R_O, solved as a hybrid-pi behind a
                                                series impedance whose reactance is C_IN's
C_IN, R_O, R_E1, C_F1, R_E2, C_F2               the stage's own instance alone at 28 GHz, at the corner
L_E1, L_C1, L_E2 and their losses               the fixture's ``ind_q10`` values
L_BUMP, C_PAD                                   ``pad_bump``
RB1                                             the kit's model card (rbx + rbi of one unit over 8),
                                                not fitted
CODE_FIT, TEMP_FIT, VDD_FIT, VCC_FIT            the fit's code, temperature and supplies
=============================================== ==========================================================

Each G + jωC is a weighted least-squares fit over the sweep, with the points
from 26 to 30 GHz at full weight and the others at 0.05. The bench writes the
parameters as ``etavolt_lna_CORNER.svh`` in its run folder and runs the model
through ``model/etavolt_lna_points.sv`` with the values given by
``defparam``.

The bench prints these figures:

======================= ===================================================================
Figure                  Meaning
======================= ===================================================================
``s21_err_db``          \|S21\| of the model less that of the LNA at 28 GHz, magnitude, dB
``s21_model_db``        model S21 at 28 GHz
``s21_lna_db``          LNA S21 at 28 GHz, extracted core
``code``                trim code from the search
``ic1_ua``              IC1 in the LNA at the corner and code
``ic1_model_ua``        model IC1 at the corner and code
``ic1_model_err_pct``   worst model IC1 error over the bias sweep points
``ie2_ua``              IE2 (Q2's emitter current) in the LNA at the corner and code
``ie2_model_ua``        model IE2, ic2·(1 + 1/BETA2), at the corner and code
``ie2_err_pct``         model IE2 less the LNA's, magnitude, in percent of the LNA's
``ic2_model_err_pct``   worst model IE2 error over the bias sweep points
``nf_model_db``         model noise figure at 28 GHz
======================= ===================================================================

The specification's row ``model`` holds ``s21_err_db`` to 1 dB at every
corner, with the model fitted at the corner. Two rows of the project's own
judge the ``model_supply`` bench at tt with VDD and VCC at 1.08 V, off the fit
at 1.2 V: ``model_off_fit`` holds ``s21_err_db`` to 1 dB and
``model_ic2_off_fit`` holds ``ie2_err_pct`` to 5%. The second is there because
S21 moves little with IC2: with IC2 tied to IC1 in proportion, as the model
had it before, IC2 reads 25% high at that point while S21 errs by only 0.40 dB.

The code is split along the bench's jobs:

============================ ===================================================
Module                       Job
============================ ===================================================
``etavolt/model_netlist.py`` reads the extracted core, the schematics, the
                             fixture's inductors, the pads and the kit header
``etavolt/model_decks.py``   writes the whole-LNA and block decks and names the
                             bias sweep points
``etavolt/model_fit.py``     reads the block run's tables and fits every
                             parameter, with the bias laws' equations
``etavolt/model_run.py``     writes and reads the parameter files and runs the
                             model in Icarus
``etavolt/model.py``         the bench, ``python -m etavolt.model``
============================ ===================================================

Model against transistors
-------------------------

Run on 2026-12-24 by ``make records``, which runs ``signoff sim --out
build/model/CORNER signoff/etavolt.toml model --corner CORNER`` at each corner.
The noise figure of the transistors is from ``signoff sim signoff/etavolt.toml
noise --corner CORNER`` on the same day. Both use the extracted core, and S21
is at 28 GHz. The IC1 and IE2 errors are the worst over the bias sweep points.

=========== ===== ======= ============= ============= ========= ============ ============ ========== ===========
Corner      Code  IC1 uA  LNA S21 dB    Model S21 dB  Error dB  IC1 error %  IE2 error %  LNA NF dB  Model NF dB
=========== ===== ======= ============= ============= ========= ============ ============ ========== ===========
tt          6     513.5   16.18         16.36         0.18      0.57         0.71         4.49       4.55
slow_cold   10    422.4   14.88         14.97         0.10      0.92         1.90         4.28       4.24
slow_hot    10    621.3   13.89         13.94         0.06      0.48         1.01         5.33       5.33
fast_cold   3     437.6   15.43         15.60         0.17      0.57         0.53         3.71       3.81
=========== ===== ======= ============= ============= ========= ============ ============ ========== ===========

Off the fit, ``signoff sim --out build/runs/model_offfit signoff/etavolt.toml
model_supply --corner tt --at vdd=1.08 --at vcc=1.08`` on the same day gives
an S21 error of 0.18 dB (15.82 dB for the LNA, 16.00 dB for the model) and an
IE2 error of 0.6% (3606 uA for the LNA, 3584 uA for the model). Each run of
either bench takes 12 to 17 s of CPU time.

The bench was also run once at the crossings of ``bench/crossings.toml``
(``signoff sim`` with a scratch configuration that includes it and adds the
bench), where the model is within 0.21 dB of the LNA at every crossing. These
crossing runs used the model before IC2 had its own law, when IC2 followed IC1
in proportion, and were not run again.

==================== ===== ======= ============ ============= =========
Crossing             Code  IC1 uA  LNA S21 dB   Model S21 dB  Error dB
==================== ===== ======= ============ ============= =========
slow_cold_hv         10    452.6   15.68        15.81         0.12
fast_hot_lv          3     607.8   15.99        16.19         0.19
slowhbt_fastrc_cold  5     419.8   14.93        15.04         0.11
slowhbt_fastrc_hot   5     620.4   14.13        14.21         0.07
fasthbt_slowrc_cold  8     444.1   15.84        16.01         0.17
fasthbt_slowrc_hot   8     641.8   16.49        16.70         0.21
==================== ===== ======= ============ ============= =========

Across the band the fitted model stays within 0.4 dB of S21 from the two
stages' measured matrices joined at the tank without the fit, from 20 to
40 GHz at all four corners (largest 0.39 dB, at 26 GHz at slow_hot). This
was checked with a Python copy of the model's network on the bench's run
folders, not by a bench, before IC2 had its own law.

The model's compression was compared with the p1db bench (``signoff sim
signoff/etavolt.toml p1db --corner CORNER``, same day, extracted core). The
model's input 1 dB compression point is 0.7 dB above the transistors' at tt
and 0.9 dB below it at fast_cold. It is 1.3 and 2.2 dB above it at slow_cold
and slow_hot, where IC2 is 2.8 to 2.9 mA and the follower compresses before
its current reaches zero.

=========== ======================== ==================
Corner      Transistors P1dB dBm     Model P1dB dBm
=========== ======================== ==================
tt          -18.86                   -18.19
slow_cold   -21.99                   -20.65
slow_hot    -20.64                   -18.45
fast_cold   -17.87                   -18.81
=========== ======================== ==================

Records
-------

``python -m etavolt.model_records [FOLDER] [--params FILE ...]`` runs the
model over its long sweeps and writes one CSV file a sweep and corner to
FOLDER (default ``build/records``). Without ``--params`` it uses the committed
tt fit. ``make records`` first runs the model bench at the four corners and
then writes the records from each corner's fit.

====================================== ======================================================
File                                   Columns
====================================== ======================================================
``model_compression_CORNER.csv``       pin_dbm, pout_dbm, gain_db, compression_db at 28 GHz,
                                       -50 to 0 dBm in 0.5 dB steps
``model_band_CORNER.csv``              freq_ghz, s21_db, s21_re, s21_im, s11_db, s22_db,
                                       nf_db, 20 to 40 GHz in 0.1 GHz steps
``model_ic1_temperature_CORNER.csv``   temp_c, ic1_ua, s21_28ghz_db, nf_28ghz_db, -20 to 85 C
``model_ic1_code_CORNER.csv``          code, ic1_ua at 27 C and 1.2 V, codes 0 to 15
``model_sources.csv``                  corner, code, temperature, supplies and parameter file
====================================== ======================================================

The RF and temperature sweeps run at the corner's code and supplies. Note that
the temperature sweep moves only IC1, gm and the thermal noise, because the
fitted capacitances and losses belong to the corner's own temperature.

Limits of the model
-------------------

The model is fitted at one bias point of each stage and holds its
capacitances and losses fixed, so it follows a change of code, supply or
temperature through gm1 and gm2 alone. VDD is swept ±0.12 V about the fit, so
a corner fitted at 1.08 V reaches 1.2 V for its code record, and the supply
factors are quadratics that should not be taken beyond that span. IC2's code
and supply factors are fitted apart, at the fit's supply and code, so a
change of code at another supply takes the product of the two, which leaves
out the cells' extra loss of headroom there. Q1's base resistance for noise is taken from
the kit's model card at typical at every corner. The compression clips each
stage's current at zero and leaves out the follower's earlier bend at low
IC2, which the table above shows.

On the compact core
-------------------

The core was redrawn and the follower re-sized after the figures above were
recorded. ``signoff run -j 8 signoff/etavolt.toml`` on commit c64a2a0
(2026-12-24) gives an S21 error at 28 GHz of 0.07 dB at tt, 0.09 dB at
slow_cold, 0.06 dB at slow_hot and 0.06 dB at fast_cold, and at tt and 1.08 V,
off the fit, 0.09 dB of S21 and 0.86% of IE2. ``model/etavolt_lna_tt.svh``
was refitted from the model bench at tt on the same commit. The model's NF at
tt reads 3.61 dB against the noise bench's 3.93 dB, which is more than the
0.3 dB that its test allows, so that test is an expected failure and the miss
is on the pending list. The crossings tables above were not rerun.
