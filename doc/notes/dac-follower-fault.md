# No DAC or follower slip fails iip3

The plan's last planted fault is a sizing slip in aruwa_dac or aruwa_buffer that fails iip3, on the view that
the follower's tail current limits the amplifier's linearity. In the drawn design it does not. At ss_cold, the
corner with the least IIP3 (-7.93 dBm at code 15), the stage's single tone at -25 dBm compresses z by 0.114 dB
and the follower by 0.048 dB, so the stage sets about 70% of the third-order term. For IIP3 to fall below
-10 dBm through the follower alone, the follower's compression must rise 3.4 times at the code that the trim
then picks.

A slip in the DAC's currents does not get there, because the trim search restores the 6 GHz gain with the tail
current. The follower then runs at about the current that it had before. Where the range runs out, the gain
falls, and the input-referred IIP3 rises with it. A narrower M3 lowers the capacitance at z, so the trim picks
a lower code and the follower sees a larger swing at less current. This comes closest, but a narrower M3
also loses gain, and past about 28 um the trim stops at code 15 again.

Each slip below was a patch in a scratch copy of the project, built with `make netlists model layout` and run
with `signoff sim signoff/aruwa.toml model` at the four corners. Its worst IIP3 is given. Every run used the
model with its tanh form, the single tones at -25 dBm unless a run says otherwise, and the design of commit
8058d85.

| slip | part | worst IIP3 | corner | trimmed code there |
|---|---|---|---|---|
| none | | -7.93 dBm | ss_cold | 15 |
| reference diode of 8 fingers, a quarter of every current | aruwa_dac | -9.04 dBm | ss_cold | 15 |
| reference diode of 16 fingers, an eighth | aruwa_dac | -8.18 dBm | ss_cold | 15 |
| M3 of 36 um in 18 fingers | aruwa_buffer | -9.73 dBm | ss_cold | 13 |
| M3 of 28 um in 14 fingers | aruwa_buffer | -9.95 dBm | ss_cold | 15 |
| M3 of 18 um in 9 fingers | aruwa_buffer | -8.50 dBm | ss_hot | 15 |
| none, single tones at -20 dBm | | -8.61 dBm | ss_cold | 15 |
| reference diode of 8 fingers, single tones at -20 dBm | aruwa_dac | -9.32 dBm | ss_cold | 15 |
| reference diode of 16 fingers, single tones at -20 dBm | aruwa_dac | -8.00 dBm | ff_cold | 15 |

Before the model had its tanh form, a compressive cubic could leave the follower at a false operating point,
so these earlier runs are not counted: a reference of 4 fingers (-8.68 dBm), DAC cell fingers of 1.0 and
0.75 um (-8.10 and -8.16 dBm), M3 of 144 um (-6.08 dBm) and M3 at 0.26 um length (-6.45 dBm).
The DAC's layout script cannot draw cells of one or two fingers, cells at
0.5 um length, or decoupling capacitors of 5 um side, and an M3 of 24 um in 36 fingers extracted with no
transconductance.

The fault therefore stays in `signoff/pending`. The design is not made less linear to catch it, and the
measurement level of the model stays at -25 dBm, where the compression is at most 0.13 dB and the cubic term
dominates. A slip in the stage, which sets IIP3, would be caught, but the plan names the DAC and the follower
for this fault.
