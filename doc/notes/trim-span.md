# The trim spanned less than 2 dB

With 8 base units and 15 code units of 0.33 mA, the span from code 0 to code 15 at 6 GHz was 1.47 to
1.86 dB at the four corners, because the follower's gain saturates with current and the DAC's output
resistance falls as units switch on. With 5 base units the span was 2.73 to 3.25 dB, but the function bench, as it
sampled the tone then, gave 6.97 dB at code 8 at ss_hot, below the row's 7 dB. With 6 base units the span is
2.20 to 2.67 dB and the function row holds at ss_hot (7.22 dB in the last run), so the base is 6 units. The figures come from `signoff run
signoff/aruwa.toml --only spec`.

The drawn DAC's base is 9 LSB (18 cells of half an LSB) with iref at 63 uA, which holds the largest step at
0.34 dB and the span at 2.05 to 2.46 dB over the process corners in `signoff run signoff/aruwa.toml` (trim-reach.md).
