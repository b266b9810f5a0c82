# NF misses at ss_hot at 8 GHz

The noise bench gives 6.06 dB at ss_hot, at 8 GHz, against the limit of 5 dB. F - 1 is 3.04, of which M2
gives 1.00, M1 0.63, the DAC 0.57, RL 0.42 and the follower 0.29. The Le section that lifts the gain at the top
of the band also lowers the impedance at M2's source, so M2's channel noise reaches the output there, and at
125 C every device term grows by 1.33 while the gain falls. At tt the worst NF is 4.29 dB, at 3.1 GHz.
Raising M1's current from 3.5 to 3.9 mA lowered the ss_hot figure from 6.17 to 6.06 dB.
The figures come from `signoff run signoff/aruwa.toml`.

This was the first circuit. The repaired design's figures are in ss-hot-rows.md.
