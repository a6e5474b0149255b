* Emitter-follower output stage

.subckt ef_stage tank emit efoot2 rfout iref vdd vss

* input coupling, 0.15 pF, still four times the follower's input
* Its Metal5 bottom plate sits on the follower's base side, so it is kept small: 18 um
* put 11 fF of wiring there and pulled the tank's capacitance up through R_S.
xc_in tank b2_in cap_cmim w=10u l=10u
* series base resistor, 35 ohm
* It hides the base bus and the follower's input capacitance from the tank, so L_C1 can grow,
* and it holds the follower's input resistance positive. Against 26 ohm it lifts the passband
* and gains about 0.4 dB at the band edges at slow_hot and fast_cold for no NF.
xr_s b2_in b2 vss rppd w=5.6u l=0.5u b=0

* Q2, two units at 1.75 mA, nearer the peak of fT
* Two units rather than three put less capacitance on the tank and raise fT, which shrinks the
* negative output resistance that the tank's inductive side puts on the emitter above the band.
xq2_1  vdd b2 e2 vss npn13G2 Nx=1
xq2_2  vdd b2 e2 vss npn13G2 Nx=1

* R_O, 7.3 ohm, keeps the output resistance positive against the tank's inductive source
* With no wiring on the follower's base, the tank's inductive side drives the emitter's
* output resistance negative above the band. 7 ohm holds K at 1.7 at fast_cold on the
* schematic and gains about 0.8 dB at the band edges against 11 ohm. A wider R_O adds its
* own capacitance to the follower's output node, which has no room left in its budget.
xr_o e2 emit vss rppd w=27u l=0.5u b=0

* emitter foot, 5 ohm, and bypass
xr_e2 efoot2 vss vss rppd w=40u l=0.5u b=0
xc_f2 efoot2 vss cap_cmim w=25.82u l=25.82u

* output coupling, 3.46 pF in series with the pad
* Sized for 1 GHz rather than the band. L_E2 all but shorts the emitter there, so C_OUT's
* reactance sets |S22| and with it |delta|.
xc_out emit rfout cap_cmim w=48u l=48u

* emitter shunt, 0.12 pF, resonates L_E2 with the node's wiring near the band
* L_E2 is only 0.2 nH so that its DC resistance stays small beside the follower's own
* degeneration. Without this capacitor it shunts the emitter and costs about 3 dB of S21.
xc_e2 emit vss cap_cmim w=9u l=9u

* base feed, 10 kohm to stay off the tank
xr_b2 iref b2 vss rppd w=0.5u l=19.189u b=0

* reference, one unit at 0.3 mA
xqr2 iref ref_base ref_e vss npn13G2 Nx=1
* 593 ohm, sets IC2 near 3.5 mA at tt against R_O, L_E2 (3.5 ohm in the benches) and R_E2
* IC2 buys little gain, so it is held low. Every drop under Q2 also sits on the iref_ef
* cells' drain, which keeps about 25 mV above saturation at tt and code 1000.
xr_er2 ref_e vss vss rppd w=2u l=4.3u b=0
* base current drop equal to R_B2's, so the ratio ignores beta
xr_br2 iref ref_base vss rppd w=0.5u l=266.35u b=0
xc_ref iref vss cap_cmim w=20u l=20u

* local supply decoupling for the follower collector
xc_vdd vdd vss cap_cmim w=36u l=36u
.ends ef_stage
