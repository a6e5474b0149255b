Etavolt core gain at 28 GHz, drawn core alone

.include ../bench/models/ind_q10.sp
.include ../bench/models/pad_bump.sp

* core with the bench inductors and flip-chip ports
* L_C1 is re-centred on the compact drawing's extraction, so that the core alone peaks in the band.
xdut rfin emit1 efoot tank emit efoot2 rfout iref_cb iref_ef vdd 0 lna_core
xle1 emit1 efoot ind_q10 l=0.5n
xlc1 vcc tank ind_q10 l=0.665n
xle2 emit efoot2 ind_q10 l=0.2n
xpad_in rfin pin pad_bump
xpad_out rfout pout pad_bump

* supplies, L_C1 on a pin of its own
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}

* bias currents as the trim DAC gives them at its nominal code 0111
icb vdd iref_cb 105u
ief vdd iref_ef 310u

* 50 ohm ports outside the bumps
vport1 pin 0 dc 0 ac 1 portnum 1 z0 50
vport2 pout 0 dc 0 ac 0 portnum 2 z0 50

.control
* print the collector currents
op
let ic1_ua = -i(vcc)*1e6
let ic2_ua = -i(vdd)*1e6 - 415
echo "ic1_ua = $&ic1_ua"
echo "ic2_ua = $&ic2_ua"

* sweep S21 from 15 to 40 GHz in 0.5 GHz steps
sp lin 51 15e9 40e9
let s21 = db(s_2_1)
let gain_db = s21[26]

* find the peak, which the bench inductors place
let k = 0
let best = 0
while k < length(s21)
  if s21[k] > s21[best]
    let best = k
  end
  let k = k + 1
end
let peak_db = s21[best]
let peak_ghz = real(frequency[best])/1e9
echo "gain_db = $&gain_db"
echo "peak_db = $&peak_db"
echo "peak_ghz = $&peak_ghz"
.endc
.end
