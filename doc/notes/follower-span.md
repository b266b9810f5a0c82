# The follower alone spans less than the amplifier

The follower bench drives z of the drawn follower from an ideal source and reads the gain at 6 GHz at every
code, at 27 C and 1.2 V. Its row holds the follower to the 2 dB that the trim span asks of the whole
amplifier. The amplifier spans more than the follower, because the follower's input admittance changes with
its current and the transimpedance at z rises with code, by 0.25 dB from code 0 to 15 at ff, 27 C and 1.2 V
in the stage bench's circuit. The DAC's base sets both spans and the largest trim step, so the follower's
span and trim_steps trade against each other.

| attempt | change | follower span, tt and ff_cold | trim_steps, worst | run |
|---|---|---|---|---|
| 1 | base 7.5 LSB, cells of 2 um fingers at 0.2 um, M3 80 um (third layout attempt) | 1.95, 1.70 dB | 0.39 dB at ss | `signoff run signoff/aruwa_buffer.toml` |
| 2 | base 9 LSB, cells of 1.5 um fingers at 0.13 um, M3 72 um, iref 63 uA (the design) | 1.95, 1.71 dB | 0.34 dB at ss | `signoff run` on both configurations |
| 3 | as 2 with a base of 7.5 LSB and iref 68 uA | 2.27, 2.00 dB | 0.42 dB at ss | `signoff sim signoff/aruwa_buffer.toml follower`, and the exploration decks for the steps |
| 4 | as 2 with M3 in an isolated p-well on rfout, its well's junction on rfout and iref 72 uA (the design) | 1.87, 1.65 dB | 0.34 dB at ss | `signoff run` on both configurations |

The third attempt meets the follower's row and misses trim_steps, a row of the whole amplifier. The design
is the fourth, where the follower's gain is higher and flatter with code. follower_span stays in signoff/pending with its figure.
