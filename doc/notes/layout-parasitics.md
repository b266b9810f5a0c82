# The drawn cells cost the band edge

With aruwa_stage and aruwa_buffer drawn to the repaired schematics and simulated from their extraction, S21 at
8 GHz and code 15 fell from 8.95 to 3.42 dB at tt. The extraction put 32.6 fF between rfin and x and 22.7 fF
between y and z, the source and drain metal of M1 and M2 running side by side, and 22.2 fF from g to vss,
mostly Cc's bottom plate over the substrate. g is tied to z through Cc, so capacitance at g acts at z, where
RL and about 100 fF already set a pole near 2.5 GHz. Single capacitors added to the schematic showed the cost:
1.5 dB at 6 and 8 GHz for g to vss alone.

Attempts on the extracted cells, each judged with the trim and sparam benches of `signoff/aruwa.toml` at
ss_hot (the last three by `signoff run signoff/aruwa.toml`):

| attempt | change | S21 at ss_hot | S21 at 6 GHz, tt, code 15 |
|---|---|---|---|
| 1 | first drawing of stage and buffer, DAC still schematic | 1.45 dB | 8.38 dB |
| 2 | finger metal on one side each for drain and source, Cc one 1 pF unit over a shield on rfout, DAC drawn | 4.90 dB | 9.17 dB |
| 3 | I2 up by half with a wider sink mirror, Le 8 nH, Lc 18 nH, the DAC's tail up by a third and its base at 7.5 LSB | 5.32 dB | 9.71 dB |
| 4 | z strapped on Metal3 with RL beside M2, M3's gate taken to Metal5 at the device, DAC cells of 1.5 um fingers at 0.13 um, RL 600 ohm, M3 72 um, DAC base 9 LSB with iref at 63 uA | 5.81 dB | 9.76 dB |
| 5 | M3 in a p-well isolated by a deep n-well on rfout, both wells' junctions modelled, Lc 20 nH, iref 72 uA, MNS 54 um | 6.21 dB | 10.52 dB |

In the second drawing rfin to x is 9.0 fF and y to z 5.8 fF, but g keeps 8.0 fF to vss (M3's gate bar and
poly, the gate wire and Rb) and 10.9 fF to the shield on rfout. The extracted z node carries 116 fF against
99 fF on the schematic, and the stage's fold droops 3.3 dB from 5.5 to 8 GHz at ss, 27 C, against 1.6 dB
on the schematic. From 27 C and 1.2 V to 125 C and 1.08 V the stage loses another 1.1 dB at 5.5 GHz and
1.5 dB at 8 GHz, and the follower 0.5 dB.

The third attempt had to hold the gain rows first: at ss the trimmed gain was 8.50 dB and the function bench
read 6.75 dB at ss_hot with the second attempt's bias. The larger tail brought them to 9.10 and 7.22 dB, but it
took the DAC cells out of saturation at ss_hot and code 15 (7.5 mV of margin) and let the gain fall by
0.02 dB from code 14 to 15 there.

## Where the fourth attempt came from

Removing the extracted capacitors one at a time from the third attempt (exploration decks outside the project,
schematic devices with the extracted wiring added, which read within 0.05 dB of the extraction at 8 GHz)
priced each fF at g or z at about 0.066 dB at 6 and 8 GHz. The largest were g to vss (0.54 dB), g to rfout
(0.40 dB) and the 6.1 fF from z to vss (0.41 dB). The stage's drains now rise to a Metal3 strap across M2
and RL stands beside it, which cut the wiring at z from 10.7 to 6.1 fF. At g only 0.6 fF came off (22.3 to
21.7 fF in the same weighting), because most of it belongs to the devices: about 7 fF is M3's poly heads,
finger ends and the generator's gate bar, and about 6 fF is Cc's bottom plate, which costs the same over
the substrate as over the shield on rfout.

The larger find was the sink at rfout. A dc sweep of the extracted DAC at code 15 gave an output
conductance of 4.6 mS at tt (rfout at 0.38 V) and 6.5 mS at ss_hot (0.25 V), so the 50 ohm load of the
follower is in effect 38 ohm at ss_hot. With the DAC replaced by an ideal 6.9 mA source and 60 fF, S21 at
8 GHz and code 15 rose from 5.61 to 7.41 dB at ss_hot and from 8.07 to 9.34 dB at tt. Cells at 0.13 um
with 1.5 um fingers were the best of a scan from 0.13 to 0.5 um and 1.5 to 5 um fingers (5.65 dB at
ss_hot against at most 5.54 dB for the others): longer cells have more output resistance but lose their
headroom at 0.25 V, and wider cells add drain capacitance at rfout. Shorter cells gave headroom back, so
M3 could be narrower (72 um, which loads z less) and RL smaller (600 ohm, which keeps M2 76 mV out of
triode at ss_hot), and the base of 9 LSB with a smaller iref holds the trim steps and the headroom row.

## What is left

The fifth attempt removes M3's body effect (isolated-follower.md), which gave back what modelling M2's
n-well took and more. S21 at ss_hot now misses by 0.8 dB. The follower's gate is at vdd, so rfout sits at 0.27 V at ss_hot and code 15,
and the sink there has to carry about 6 mA in that headroom. No single device of the kit found here does
this with under about 1 mS and 60 fF, which is what the ideal-source run needs, and a cascode takes another
0.2 V that the follower does not leave. The parasitics left at g and z belong to M3, M2 and Cc themselves.
The row stays in signoff/pending with its best figure.
