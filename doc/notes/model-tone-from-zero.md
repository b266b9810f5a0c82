# The single-tone runs started from a dead circuit

The first single-tone runs of the model bench read a stage that expanded by 6.5 dB and a follower that did not
compress at all. The record of z began at 0 V and drifted up by 0.26 V in 5 ns. The supply in benches/pins.spice
ramps from zero in a transient, for the start-up bench, and ngspice takes a transient's operating point at the
sources' time-zero values, so the tones met a circuit that was still starting. The supply's start is now a
parameter, supply_start, which is zero unless a bench sets it. The model bench sets it to vdd, so the tones start
from the operating point that the ac runs use. The stage then compresses by 0.07 dB at -25 dBm at tt, and the
follower by 0.08 dB at code 0. The runs also took 6 minutes at tt, most of it the follower at 16 codes on a 1 ps
grid; the follower is now read at codes 0, 5, 10 and 15 on a 2 ps grid, and the whole bench takes 80 s at tt.

A review then found that the large tone, started 2 ns into the small one, read +0.004 dB with a linear drive,
because its own start had not died away, and that the mean of z and g keep moving for tens of nanoseconds
after a tone starts. The small and the large tone are now two runs from the operating point, each read over
1 to 2 ns, so that their starts cancel in the ratio and the slow bias states have not moved in either. Those
states cannot follow two tones' 100 MHz beat either, so the early window stands for the products that the two
tones make (model-follower-in-situ.md).

