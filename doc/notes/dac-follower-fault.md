# Finding a DAC or follower slip that fails iip3

The last planted fault is a sizing slip in aruwa_dac or aruwa_buffer that fails iip3. Most slips do not,
because the trim search restores the 6 GHz gain with the tail current, so the follower runs at about the
current that it had before, and where the range runs out the gain falls and the input-referred IIP3 rises
with it. A narrower M3 lowers the capacitance at z, so the trim picks a lower code, but it also loses gain.

Each slip was a patch in a scratch copy of the project at commit 8058d85, built with `make netlists model
layout` and run with `signoff sim signoff/aruwa.toml model` at the four corners. The first runs used the
model as it was fitted then, with gm3 from the follower's block alone, whose IIP3 read 3.3 dB below the
transistors' two tones at tt (model-follower-in-situ.md). With that fit no slip fell below -10 dBm:

| slip | part | worst IIP3 | corner |
|---|---|---|---|
| none | | -7.93 dBm | ss_cold |
| reference diode of 8 fingers, a quarter of every current | aruwa_dac | -9.04 dBm | ss_cold |
| reference diode of 16 fingers, an eighth | aruwa_dac | -8.18 dBm | ss_cold |
| M3 of 36 um in 18 fingers | aruwa_buffer | -9.73 dBm | ss_cold |
| M3 of 28 um in 14 fingers | aruwa_buffer | -9.95 dBm | ss_cold |
| M3 of 18 um in 9 fingers | aruwa_buffer | -8.50 dBm | ss_hot |

With the model fitted to the whole amplifier's single tones at z and p2, the same bench gives the figures
below, at commit 4a19dd9 for the first two rows and 22c5cfb for the others, which differs from it only in
tests and in the two-tone bench's check of its floor:

| slip | part | worst IIP3 | corner |
|---|---|---|---|
| none | | -6.30 dBm | ss_hot |
| reference diode of 8 fingers | aruwa_dac | -7.30 dBm | ss_cold |
| reference diode of 16 fingers | aruwa_dac | -11.44 dBm | ss_cold, missed |
| M3 of 28 um in 14 fingers | aruwa_buffer | -6.63 dBm | ss_hot |

The reference at 16 fingers, the MSB's count in the reference's place, leaves 0.6 mA at code 15 at ss_cold,
where the slow die trims to code 15, and the follower's tail can no longer carry the output. It is the
planted fault dac_reference_msb (tests/faults/dac_reference_msb.patch). The design itself is unchanged for it.

The DAC's layout script cannot draw cells of one or two fingers, cells at 0.5 um length, or decoupling
capacitors of 5 um side, and an M3 of 24 um in 36 fingers extracted with no transconductance, so those slips
were not run.
