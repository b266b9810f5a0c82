# S21 and NF at ss_hot on the repaired design

The first circuit read 5.38 dB of S21 and 6.06 dB of NF at ss_hot. On the repaired design each attempt was
judged with the trim, sparam and noise benches at ss_hot (the exploration decks kept outside the project for
the first two, `signoff run signoff/aruwa.toml` for the third):

| attempt | change | S21 at ss_hot | NF at ss_hot |
|---|---|---|---|
| 1 | constant-gm reference with 1 um devices, Cx removed, Le 9.5 nH, Lc 15 nH, Ce 2 um, RL 650 ohm, vb replica for a 90 um M3 | 6.50 dB | not run |
| 2 | follower gate at vdd, M3 60 um, DAC at 0.5 um | 6.32 dB | 4.62 dB |
| 3 | M1 100 um at 5.2 mA, M3 70 to 80 um, DAC cells at 0.2 um, Lc 17 nH, Le 9 nH | 7.28 dB | 4.17 dB |

In the third the droop from 6 to 8 GHz at ss_hot is 1.53 dB, and F - 1 at 5.7 GHz is 1.62, of which M1 gives
0.50, M2 0.34, RL 0.27, the DAC 0.25 and M3 with Rb 0.16. Both rows are met on the schematic. On the extracted cells of the design nf_band holds (4.59 dB at ss_hot) and s21_band
does not (layout-parasitics.md).
