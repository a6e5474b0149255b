Etavolt input compression

.include fixture.sp

* supplies, L_C1 on a pin of its own
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}

* 50 ohm source, level set by the sweep
vsrc emf 0 dc 0 sin(0 6.325m 28e9 0.2n)
rsrc emf pin 50
rload pout 0 50

.control
.include start_supplies.sp
.include trim_search.sp

* step the available power from -40 to -4 dBm
* Trapezoidal steps again, because gear would damp the tone.
option method=trap
set wr_vecnames
set wr_singlescale
save emf pout
setplot const
let level_dbm = -40
let amplitude = 0
while const.level_dbm < -3.5
  let const.amplitude = sqrt(8*50*1e-3*10^(const.level_dbm/10))
  alter @vsrc[sin] = [ 0 $&const.amplitude 28e9 0.2n ]
  tran 1p 1.2n 0 1p
  linearize emf pout
  wrdata tone_{$&const.level_dbm}.txt emf pout
  let const.level_dbm = const.level_dbm + 3
end
.endc
.end
