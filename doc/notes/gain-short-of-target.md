# The trimmed gain reaches 10 dB only at the top code at tt

With the real DAC and bias, S21 at 6 GHz at tt was 8.0 dB at code 8 and 8.3 dB at code 15. The fold's
transimpedance is about 230 ohm against RL, because z carries about 80 fF (M2's drain, the follower's input
and Cc's plate) and the pole at z sits near 6 GHz. RL was raised from 400 to 500 ohm, M1's current from 3.0
to 3.5 mA (28 mirror units in place of 24) and Le from 3.6 to 4.5 nH, which gives 9.5 dB at code 8 and 9.8 dB
at code 15. The slow corners remain short of the 9 dB window, and the rows that show it stand in
signoff/pending.

The later figures come from `signoff sim signoff/aruwa.toml sparam --corner tt`.
