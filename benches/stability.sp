aruwa stability bench
.include spice/surroundings.spice
.include spice/aruwa_core.spice
.include spice/aruwa.spice
.include benches/fixture.spice

.include benches/ports_sparam.spice

.control
set num_threads=1
let k_min = 1e9
let delta_max = 0
let k_min_code = -1
let code = 0
while code < 16
  let bit3 = floor(code/8)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  alterparam trim3=$&bit3
  alterparam trim2=$&bit2
  alterparam trim1=$&bit1
  alterparam trim0=$&bit0
  reset
  sp dec 40 0.5e9 20e9
  let delta = S_1_1*S_2_2 - S_1_2*S_2_1
  let k = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(delta)^2) / (2*mag(S_1_2*S_2_1))
  if vecmin(k) < const.k_min
    let const.k_min = vecmin(k)
    let const.k_min_code = const.code
  end
  if vecmax(mag(delta)) > const.delta_max
    let const.delta_max = vecmax(mag(delta))
  end
  let const.code = const.code + 1
end
print k_min k_min_code delta_max
.endc
.end
