# The drawn cells cost the band edge

With aruwa_stage and aruwa_buffer drawn to the repaired schematics and simulated from their extraction, S21 at
8 GHz and code 15 fell from 8.95 to 3.42 dB at tt. The extraction put 32.6 fF between rfin and x and 22.7 fF
between y and z, the source and drain metal of M1 and M2 running side by side, and 22.2 fF from g to vss,
mostly Cc's bottom plate over the substrate. g is tied to z through Cc, so capacitance at g acts at z, where
RL and about 100 fF already set a pole near 2.5 GHz. Single capacitors added to the schematic showed the cost:
1.5 dB at 6 and 8 GHz for g to vss alone.

Attempts on the extracted cells, each judged with the trim and sparam benches of `signoff/aruwa.toml` at
ss_hot (the last by `signoff run signoff/aruwa.toml`):

| attempt | change | S21 at ss_hot | S21 at 6 GHz, tt, code 15 |
|---|---|---|---|
| 1 | first drawing of stage and buffer, DAC still schematic | 1.45 dB | 8.38 dB |
| 2 | finger metal on one side each for drain and source, Cc one 1 pF unit over a shield on rfout, DAC drawn | 4.90 dB | 9.17 dB |
| 3 | I2 up by half with a wider sink mirror, Le 8 nH, Lc 18 nH, the DAC's tail up by a third and its base at 7.5 LSB | 5.32 dB | 9.71 dB |

In the second drawing rfin to x is 9.0 fF and y to z 5.8 fF, but g keeps 8.0 fF to vss (M3's gate bar and
poly, the gate wire and Rb) and 10.9 fF to the shield on rfout. The extracted z node carries 116 fF against
99 fF on the schematic, and the stage's fold droops 3.3 dB from 5.5 to 8 GHz at ss, 27 C, against 1.6 dB
on the schematic. From 27 C and 1.2 V to 125 C and 1.08 V the stage loses another 1.1 dB at 5.5 GHz and
1.5 dB at 8 GHz, and the follower 0.5 dB.

The third attempt had to hold the gain rows first: at ss the trimmed gain was 8.50 dB and the function bench
read 6.75 dB at ss_hot with the second attempt's bias. The larger tail brings them to 9.10 and 7.22 dB, but it
takes the DAC cells out of saturation at ss_hot and code 15 (7.5 mV of margin) and lets the gain fall by
0.02 dB from code 14 to 15 there. DAC cells of 0.13 um held 38 mV of margin but cost 0.2 dB at 6 GHz, which
took the trimmed gain at ss to 8.92 dB, so the cells stay at 0.2 um.

What is left lies at z and g: M3's input capacitance with its gate wiring, and the fold's tuning against the
extracted capacitance at x and y. The next step is a narrower M3 at a higher current density, which the
follower's gate at vdd leaves room for, with the fold retuned on the extracted stage.
