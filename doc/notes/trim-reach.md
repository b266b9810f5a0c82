# The trim has too little reach above the typical die

The follower's gain flattens as its current rises, because its gain goes as gm R / (1 + gm R) and gm grows
more slowly than the tail. The steps are therefore largest at code 0, and the top codes add little. A base of
B LSB gives a largest step of about 2.9 dB times ln((B + 1) / B), and the span is about seven times the
largest step for any B from 8 to 9. With steps of at most 0.35 dB the span is then about 2.4 dB, and the code
whose gain lies mid-span in dB is code 4 or 5, so a die trimmed to 10 dB at code 5 or above has less than
1 dB plus half a step left above it.

Attempts, each with its trim curve at 6 GHz at tt, 27 C and 1.2 V, from the exploration decks kept outside
the project (the same benches and search as the trim bench):

| attempt | change | tt code | reach up, down | largest step | margin | other rows |
|---|---|---|---|---|---|---|
| 1 | base 9 LSB, Lc 17 nH | 5 | 1.00, 1.18 dB | 0.31 dB | -0.16 dB | met |
| 2 | base 8 LSB | 5 | 1.11, 1.37 dB | 0.36 dB | -0.07 dB | trim_steps missed (0.36 dB at tt, 0.38 dB at ss) |
| 3 | base 8.5 LSB (cells of half an LSB), M3 70 um, DAC at 0.3 um | 5 | 1.08, 1.29 dB | 0.34 dB | -0.09 dB | headroom missed (2 mV at ss_hot, code 15) |
| design | base 8.5 LSB, M3 80 um, DAC at 0.2 um, Le 9 nH | 9 | 0.49, 1.81 dB | 0.33 dB | -0.68 dB | met on the schematic |

The margin is the smaller reach less 1 dB and half the largest step. The design keeps the DAC cells short and
M3 wide so that the headroom row holds at ss_hot and code 15, and so its tt die trims to code 9. A curve with
both reaches above 1.2 dB and steps under 0.35 dB needs a gain that rises at least as fast in dB at the top
codes as at the bottom, which a follower whose tail is set by a code-linear DAC does not give. The row
stays in signoff/pending with its best figure.

On the extracted cells the drawn stage and buffer cost about 1 dB at 6 GHz, so the typical die trims to
code 15 and no reach is left above it (layout-parasitics.md). Attempts on the extracted cells, the first two
by `signoff run signoff/aruwa.toml`, the third from the exploration decks on the same extracted netlists, the
fourth by `signoff run signoff/aruwa.toml` again:

| attempt | change | tt code | reach up, down | largest step | margin | other rows |
|---|---|---|---|---|---|---|
| 1 | base 7.5 LSB, the tail up a third (third layout attempt) | 15 | 0, 2.36 dB | 0.39 dB at ss | -1.19 dB | trim_steps, gain_rise and headroom missed |
| 2 | base 9 LSB, iref 63 uA, DAC cells at 0.13 um, M3 72 um (fourth layout attempt) | 15 | 0, 2.32 dB | 0.34 dB at ss | -1.16 dB | met |
| 3 | as 2 with Lc 24 nH and iref 77 uA | 9 | 0.42, 1.61 dB | 0.30 dB | -0.73 dB | headroom missed (19 mV at ss_hot), s21_band 5.51 dB |
| 4 | M3 in an isolated p-well on rfout, both wells' junctions modelled, Lc 20 nH, iref 72 uA (isolated-follower.md) | 9 | 0.50, 1.81 dB | 0.34 dB at ss | -0.66 dB | met |

The third attempt moves gain from 8 to 6 GHz and raises the tail, which centres the tt die but takes the
headroom and the band edge that the second keeps. Even with the DAC replaced by an ideal 6.9 mA source, the third
layout attempt's stage with the redrawn follower gave 10.9 dB at 6 GHz, tt and code 15, short of the 11.2 dB that a die trimmed to
10 dB at code 10 or below needs for its reach. The fourth attempt, the design, centres the typical die at
code 9 and meets trim_code, but 0.50 dB of reach is left above it. Its span at tt is 2.32 dB, short of the
2.33 dB that two reaches of 1 dB and half a step need even with the die in the middle, while the base that
holds the steps at ss under 0.35 dB keeps the span there. trim_reach stays in signoff/pending with the
fourth attempt's figure.
