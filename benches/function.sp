aruwa function bench
.include spice/surroundings.spice
.include spice/aruwa_core.spice
.include spice/aruwa.spice
.include benches/fixture.spice

* -30 dBm available at 6 GHz, switched on once the bias has settled
vsource ps 0 dc 0 sin(0 20m 6e9 3u)
rsource ps p1 50
cblock1 p1 pin 1n
cblock2 rfout p2 1n
rload p2 0 50

.control
set num_threads=1
save v(p2) l.xdut.xls.lcoil#branch l.xdut.xle.lcoil#branch
* a tight truncation error makes the tone take about 38 samples a period;
* the tone is read 10 ns after it starts, once the bias has taken its step
option trtol=1
tran 1n 3.012u uic
meas tran i1 avg l.xdut.xls.lcoil#branch from=2.5u to=3u
meas tran i2 avg l.xdut.xle.lcoil#branch from=2.5u to=3u
meas tran vpp pp v(p2) from=3.010u to=3.012u
let i1_ma = 1e3*abs(i1)
let i2_ma = 1e3*abs(i2)
print i1_ma i2_ma

* no global step is set, so the tone must force its own steps; from fewer
* than 20 samples a period the peak could read more than 0.1 dB low
let window = (time ge 3.010u) and (time le 3.012u)
let samples = mean(window)*length(window)
print samples
if samples ge 240
  let gain6_db = 20*log10(vpp/20m)
  print gain6_db
else
  echo "tone undersampled: no gain"
end
.endc
.end
