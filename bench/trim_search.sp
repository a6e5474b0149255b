* production trim search, operating points at 27 C and 1.2 V
* Vectors that outlive an analysis are kept in the const plot, because
* each op makes a new current plot that hides the earlier ones.

* make the search's vectors
* The target sits 1.94% above 520 uA rather than half a step (1.7%), because the step in IC1
* grows to 4.1% at code 0001 and would leave such samples 2.3% low.
setplot const
let corner_temp = 0
let corner_vdd = 0
let corner_vcc = 0
let target = 530.1e-6
let code = 0
let bit = 8
let dead = 0
let trial = 0
let trial_ic1 = 0
let level3 = 0
let level2 = 0
let level1 = 0
let level0 = 0
let ic1_ua = 0
let ic2_ua = 0
let ptat_ua = 0

* take the corner's conditions before the search moves them
op
let const.corner_temp = v(tsense)
let const.corner_vdd = @vdd[dc]
let const.corner_vcc = @vcc[dc]
option temp=27
alter vdd dc = 1.2
alter vcc dc = 1.2

* keep each bit whose VCC current stays at or below the target
while const.bit > 0.5
  let const.trial = const.code + const.bit
  let const.level3 = 1.2*floor(const.trial/8)
  let const.level2 = 1.2*(floor(const.trial/4) - 2*floor(const.trial/8))
  let const.level1 = 1.2*(floor(const.trial/2) - 2*floor(const.trial/4))
  let const.level0 = 1.2*(const.trial - 2*floor(const.trial/2))
  alter vtrim3 dc = $&const.level3
  alter vtrim2 dc = $&const.level2
  alter vtrim1 dc = $&const.level1
  alter vtrim0 dc = $&const.level0
  op
  let const.trial_ic1 = -i(vcc)
  if const.trial_ic1 < const.target/2
    let const.dead = const.dead + 1
  end
  if const.trial_ic1 <= const.target
    let const.code = const.trial
  end
  let const.bit = const.bit/2
end

* fail the run on a trial in the core's zero state
if const.dead > 0
  echo Error: the trim search met the core's zero state in $&const.dead trials
end

* restore the corner and set the code found
let const.level3 = const.corner_vdd*floor(const.code/8)
let const.level2 = const.corner_vdd*(floor(const.code/4) - 2*floor(const.code/8))
let const.level1 = const.corner_vdd*(floor(const.code/2) - 2*floor(const.code/4))
let const.level0 = const.corner_vdd*(const.code - 2*floor(const.code/2))
option temp=$&const.corner_temp
alter vdd dc = $&const.corner_vdd
alter vcc dc = $&const.corner_vcc
alter vtrim3 dc = $&const.level3
alter vtrim2 dc = $&const.level2
alter vtrim1 dc = $&const.level1
alter vtrim0 dc = $&const.level0

* check IC1 against its PTAT value at the corner
op
let const.ic1_ua = -i(vcc)*1e6
let const.ic2_ua = l.xle2.l1#branch*1e6
let const.ptat_ua = 520*(const.corner_temp + 273.15)/300.15
if abs(const.ic1_ua/const.ptat_ua - 1) > 0.3
  echo Error: IC1 of $&const.ic1_ua uA lies outside 30% of its PTAT value of $&const.ptat_ua uA
end
echo "code = $&const.code"
echo "ic1_ua = $&const.ic1_ua"
echo "ic2_ua = $&const.ic2_ua"
