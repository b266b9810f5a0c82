# The gain falls short at ss_hot and at the top of the band

With the real DAC and bias in place, S21 at 6 GHz at tt was 8.0 dB at code 8 and 8.3 dB at code 15. The
follower's gain is 0.48 and the coupling through Cc 0.95 as planned, but the fold's transimpedance is only
about 230 ohm against RL, because z carries about 80 fF (M2's drain, the follower's input and Cc's plate) and
the pole at z sits near 6 GHz. At 125 C the follower's gm also falls to about 26 mS at 5.7 mA.

Attempts on s21_band, each judged by `signoff run signoff/aruwa.toml`:

| attempt | change | S21 at ss_hot, 3.1 to 8 GHz |
|---|---|---|
| 1 | RL from 400 to 500 ohm, M1 from 3.0 to 3.5 mA, Le from 3.6 to 4.5 nH, DAC fingers from 1.05 to 0.55 um | 5.13 dB |
| 2 | M3 from 60 to 80 um | 5.24 dB, and the trimmed gain at ss fell to 8.97 dB, so it was undone |
| 3 | M1 from 3.5 to 3.9 mA (32 mirror units in place of 28) | 5.38 dB |

At tt the design now trims to code 15 at 9.96 dB with S21 of at least 9.10 dB over the band. The row stays
open with its best figure of 5.38 dB. The levers left are the capacitance at z, the follower's headroom at
the slow corners and the DAC's output resistance.

These were the first circuit's attempts. The repaired design's attempts are in ss-hot-rows.md.
