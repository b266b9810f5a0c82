# The coil model set the bias and the band edges

The first coil model was L with R = omega L / Q taken at 6 GHz. Used at dc as well, it dropped 0.20 V across
Lc, gave a Q of 5.2 at 3.1 GHz and 13.3 at 8 GHz, and set M1's current through Ls's 37.7 ohm. The model is now
L in series with Rs and with Rp across both, for a Q of 10 at 3.1 and at 8 GHz (spice/surroundings.spice).
Rs is 1.40 ohm for each nH, so Ls carries 14.0 ohm.

One run of each model on the same first-circuit netlist, Cx already removed, with the 20 pF port blocks of
that time (`signoff sim signoff/aruwa.toml sparam` and `noise`, then `function` at tt):

| figure | old model, tt | new model, tt | old model, ss_hot | new model, ss_hot |
|---|---|---|---|---|
| S21 at 3.1, 6, 8 GHz | 9.47, 8.94, 8.28 dB | 10.88, 9.85, 9.03 dB | 7.52, 6.64, 5.39 dB | 8.95, 7.54, 6.18 dB |
| S11, worst in band | -12.4 dB | -9.3 dB | -14.8 dB | -11.9 dB |
| NF, worst in band | 4.62 dB | 3.68 dB | 6.16 dB | 5.12 dB |
| Lc's share of F - 1 | 0.12 | 0.05 | 0.18 | 0.08 |
| I1 from the function bench | 3.88 mA | 6.26 mA | | |

I1 rose by 61% because the vg1 replica still carried the old 37.7 ohm drop of Ls. The replica's source
resistor is now 50 times the new Rs, so M1's current follows the coil only through its real drop. The 1 nF
port blocks that replaced the 20 pF ones raised S11 by a further 0.3 dB at tt and 0.6 dB at ss_hot in the
same run.
