aruwa startup bench
.include spice/surroundings.spice
.include spice/aruwa_core.spice
.include spice/aruwa.spice
.include benches/fixture.spice

rsource p1 0 50
cblock1 p1 pin 1n
cblock2 rfout p2 1n
rload p2 0 50

.control
set num_threads=1
let settle = vector(2)
let release = vector(2)
let ramps = vector(2)
let ramps[0] = 10n
let ramps[1] = 10u
let run = 0
while run < 2
  let ramp = const.ramps[const.run]
  alterparam ramp=$&ramp
  reset
  save xdut.xcore.vg1 xdut.xcore.vg2 xdut.xcore.iref rfout l.xdut.xls.lcoil#branch
  save @n.xdut.xcore.xbias.xmsu.nsg13_lv_nmos[ids] @n.xdut.xcore.xbias.xmpb.nsg13_lv_pmos[ids]
  let stop = ramp + 20u
  tran 10n $&stop uic

  * settled once every bias node stays within 5 mV of its final value
  let last = length(time) - 1
  let error = abs(v(xdut.xcore.vg1) - v(xdut.xcore.vg1)[last])
  let error = error + abs(v(xdut.xcore.vg2) - v(xdut.xcore.vg2)[last])
  let error = error + abs(v(xdut.xcore.iref) - v(xdut.xcore.iref)[last])
  let error = error + abs(v(rfout) - v(rfout)[last])
  let late = (error gt 5m) * time
  let settled = vecmax(late) - const.ramp
  if settled < 0
    let settled = 0
  end

  * a reference that never started has settled only in a wrong state
  let i1 = abs(l.xdut.xls.lcoil#branch[last])
  if i1 < 1m
    let settled = 20u
  end
  let const.settle[const.run] = settled

  * start-up current left in pgate once settled, against the reference branch
  let start_current = abs(@n.xdut.xcore.xbias.xmsu.nsg13_lv_nmos[ids][last])
  let branch_current = abs(@n.xdut.xcore.xbias.xmpb.nsg13_lv_pmos[ids][last])
  if branch_current > 1n
    let const.release[const.run] = 100*start_current/branch_current
  else
    let const.release[const.run] = 100
  end
  let const.run = const.run + 1
end
let settle_fast_us = 1e6*settle[0]
let settle_slow_us = 1e6*settle[1]
let settle_us = vecmax(settle)*1e6
let release_pct = vecmax(release)
print settle_us settle_fast_us settle_slow_us release_pct
.endc
.end
