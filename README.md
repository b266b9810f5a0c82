# ARUWA

ARUWA is a folded common-gate low-noise amplifier hard macro for the UWB ranging receiver, in IHP SG13G2
with sg13_lv devices on a 1.2 V supply. It amplifies 3.1 to 8 GHz by 10 dB at 6 GHz into the mixer, and a
4-bit code on pins, chosen once per die by the production trim, sets the gain. It is specified from 1.08 to
1.32 V and from -40 to 125 C. aruwa_stage, aruwa_buffer and aruwa_dac are drawn, and every row is simulated
from their extraction with the coils attached. The rows that the extracted circuit does not meet stand in
`signoff/pending`.

```
                          vdd            vdd
                           |              |
                          Lc 20 nH      aruwa_bias (constant-gm reference, start-up,
                           |              |        replicas for vg1 and vg2, iref)
port - bond wire - rfin - M1 - x - Le 8 nH - y - M2 - z - Cc - g - M3 - rfout - port || 100 fF
                    |  |  vg1              |   vg2  |          |  vdd   |
                  Cin  Ls 10 nH           Ce        RL         Rb      aruwa_dac
                    |  |                   |        |          |        | trim[3:0]
                   vss vss                vss      vss        vdd      vss
```

The input current enters the source of M1 and folds through Le into the source of the PMOS M2, which
develops the output voltage across RL (600 ohm). Lc chokes the fold node x and resonates with the capacitance
there in the lower part of the band, and Le with the capacitance at y (Ce, M2 and its n-well) carries the fold
current towards the upper edge. The source follower M3 drives the 50 ohm port, and the DAC sets its tail
current, so its gain follows the trim code.

The bias is a constant-gm reference whose resistor is the same rppd as RL. Its current rises about 40% from
27 to 125 C, and M1, M2 and the DAC follow it through replicas at their own current density, so gm times RL
holds over temperature. M1's replica carries 25 times the DC drop of Ls and M2's replica is fed from x through
15 times that of Le, so that both gate biases are referred to the node that the device's source sits on.

The start-up pulls pgate down through MSU while the reference is off. MSS, twice MNA on ngate, then pulls the
start-up node down against the weak pull-up MSP, and once settled MSU carries under 0.001% of the reference
branch's current at every corner. The slow die at 1.08 V needs more follower current in the cold than the
constant-gm law gives, so a cold boost adds to iref alone. MNT, 0.18 um long on ngate, sinks one reference
current from MPC whole while the die is warm. Its threshold rises in the cold faster than ngate, and what it
leaves returns five times over to iref, 38% more at ss_cold and 18% at tt, 1.08 V, -40 C. At 27 C and at
ss_hot it adds under 0.1%, so neither the trim nor the hot corner sees it (doc/notes/startup-release-at-cold.md).

M3 sits in a p-well isolated by a deep n-well, and both wells are tied to rfout, so M3 has no body effect
and the p-well's junction carries no signal. Magic's extraction gives no capacitance from a well to the
substrate, so aruwa_core models the junctions of M2's n-well on y and of M3's deep n-well on rfout with the
kit's isolbox model, sized to the drawn wells, which `make rules` checks (doc/notes/isolated-follower.md).

The follower's gate is biased at vdd through Rb (10 kohm), not near 0.85 V. rfout then sits one gate-source
voltage of M3 below the supply, which leaves the DAC every millivolt that M3 does not need at 1.08 V and
125 C. A bias near 0.85 V needs M3 near 0.65 V of gate-source voltage, and the width that this takes put
more capacitance at z than the trim can make up (doc/notes/follower-gate-at-vdd.md).

The DAC's base is 18 cells and its bits 2, 4, 8 and 16 cells, each cell four 1.5 um fingers at 0.13 um on its
own instance, so the base is 9 LSB. Its reference is a two-finger diode fed with iref (72 uA at tt) through a
10 kohm filter. The DAC is the follower's sink at rfout, and its output conductance at code 15 (4.6 mS at tt,
6.5 mS at ss_hot) loads the 50 ohm port; this, and not the drawn capacitance, is the larger cost at the band
edge (doc/notes/layout-parasitics.md).

## Results

Every figure below is from `signoff run signoff/aruwa.toml` (signoff 1.6c), the run of `make check` at commit
c6144aa, with aruwa_stage, aruwa_buffer and aruwa_dac extracted and aruwa_bias as its schematic. Rows after
trim use the code that the trim search picks at the corner's process at 27 C and 1.2 V. The worst corner is
over tt, ss_hot, ss_cold and ff_cold, and a row marked open stands in `signoff/pending`.

| figure | limit | at tt | worst corner | bench |
|---|---|---|---|---|
| S21, 3.1 to 8 GHz, after trim | at least 7 dB | 8.17 dB | 6.21 dB at ss_hot, open. The row also misses at 1.08 V and 125 C with typical and fast devices. | sparam |
| the same, 10 mismatch samples at ss_hot and ss_cold | at least 7 dB | | 6.06 dB at ss_hot, open | sparam |
| S11, 3.1 to 8 GHz, after trim | at most -7 dB | -9.37 dB | -8.52 dB at ff_cold | sparam |
| NF, 3.1 to 8 GHz, after trim | at most 5 dB | 3.26 dB | 4.69 dB at ss_hot | noise |
| Rollett K, 0.5 to 20 GHz, all 16 codes | above 1 | 89 | 73 at ss_hot | stability |
| S21 at 6 GHz after trim, 27 C and 1.2 V | 9 to 11 dB | 10.02 dB (code 9) | 9.78 dB at ss (code 15) | trim |
| the same, 10 mismatch samples at tt | 9 to 11 dB | 9.95 to 10.05 dB | | trim |
| S21 at 6 GHz at code 8, untrimmed | printed | 9.90 dB | 9.12 dB at ss | trim |
| IIP3, two tones at 6 GHz, from the model. The figures are for tones 100 MHz apart. With the tones closer together the transistors' upper side reads lower, which the model does not carry. | at least -10 dBm | -3.18 dBm (code 9) | -6.30 dBm at ss_hot (code 15) | model |
| supply current, trimmed code | at most 14 mA | 11.08 mA | | supply |
| model against transistors, 6 GHz, worst of 16 codes | at most 0.5 dB | 0.088 dB (code 15) | 0.167 dB at ss_hot (code 15) | model |
| 6 GHz tone gain from power-up, code 8 | 7 to 13 dB | 9.87 dB | 7.83 dB at ss_hot | function |
| settling after a supply ramp | at most 10 us | 0.71 us | 1.31 us at ss_cold | startup |
| S21, 3.1 to 10.6 GHz (stretch) | at least 6 dB | -1.16 dB | -2.97 dB at ss_hot | sparam |
| NF at typical (stretch) | at most 4 dB | 3.26 dB | | noise |

The project's own rows, in the same run:

| figure | limit | at tt | worst corner | bench |
|---|---|---|---|---|
| trim span, code 0 to 15, at 6 GHz | at least 2 dB | 2.32 dB | 2.05 dB at ff_cold | trim |
| largest step between codes, at 6 GHz | at most 0.35 dB | 0.33 dB | 0.34 dB at ss | trim |
| code of the typical die | 5 to 10 | 9 | | trim |
| reach both ways less 1 dB and half the largest step | at least 0 dB | -0.66 dB, open | | trim |
| least rise of the gain with code up to the trimmed code | at least 0 dB | 0.118 dB | 0.020 dB at ss_hot | sparam |
| least margin over saturation, codes 0, 8 and 15 | at least 50 mV | 178 mV | 55 mV at ss_hot, a DAC cell at code 15 | headroom |
| loop gain of the reference, 1 kHz to 10 GHz | at most -3 dB | -5.9 dB | -5.7 dB at ss_hot | loop |
| start-up device's current after settling, against the reference branch | at most 1% | 0.00006% | 0.0003% at ss_hot | startup |

The same benches on the schematic netlists of all four cells (`signoff sim signoff/aruwa.toml BENCH --corner
CORNER --schematic --samples 0`, at commit c6144aa), beside the extracted figures:

| figure | schematic, tt | schematic, worst | extracted, tt | extracted, worst |
|---|---|---|---|---|
| S21, 3.1 to 8 GHz | 9.09 dB (code 3) | 7.70 dB at ss_hot (code 7) | 8.17 dB (code 9) | 6.21 dB at ss_hot (code 15) |
| S11, 3.1 to 8 GHz | -9.43 dB | -8.60 dB at ff_cold | -9.37 dB | -8.52 dB at ff_cold |
| NF, 3.1 to 8 GHz | 3.29 dB | 4.46 dB at ss_hot | 3.26 dB | 4.69 dB at ss_hot |

On the schematic every binding row but the model's was met. The drawn cells move the typical die from code
3 to code 9 and the slow die to code 15, and take 1.5 dB from S21 at ss_hot and 8 GHz. The capacitance left
at g and z belongs mostly to M3, M2 and Cc themselves. The larger part of what S21 at ss_hot lacks is the
DAC's conductance and capacitance at rfout: in the fourth layout attempt an ideal current source in its
place raised S21 at ss_hot by 1.8 dB, and no cell of the kit tried came near it within rfout's headroom
(doc/notes/layout-parasitics.md). trim_reach stays open with it (doc/notes/trim-reach.md).

The function bench measures these operating points from the extracted circuit at code 8:

| corner | I1 | I2 |
|---|---|---|
| tt | 5.09 mA | 0.90 mA |
| ss_hot | 5.67 mA | 0.84 mA |
| ss_cold | 3.13 mA | 0.53 mA |
| ff_cold | 4.97 mA | 1.05 mA |

The noise bench prints each device group's share of F - 1 at the frequency where NF is worst, from the
extracted circuit at the trimmed code:

| group | tt, 8 GHz | ss_hot, 8 GHz |
|---|---|---|
| M1 | 0.31 | 0.46 |
| M2 | 0.15 | 0.25 |
| RL | 0.15 | 0.24 |
| DAC | 0.22 | 0.50 |
| follower M3 and Rb | 0.15 | 0.29 |
| bias | 0.07 | 0.09 |
| Le loss | 0.05 | 0.07 |
| Lc and Ls loss, bond wire, well junctions, others | 0.03 | 0.04 |
| F - 1 in all | 1.12 | 1.94 |

At ss_hot the DAC, which the slow die drives at code 15, has the largest share.

## Band-pass section and the single bond wire

`make technique` compares the fold with and without its Le-Ce section on the schematic at tt, each after its
own trim search:

| S21 after trim | 3.1 GHz | 6 GHz | 8 GHz | trim code |
|---|---|---|---|---|
| with Le and Ce | 11.98 dB | 9.97 dB | 9.09 dB | 3 |
| Le shorted, Ce removed | 14.58 dB | 9.74 dB | 6.32 dB | 15 |

Without the section the choke alone folds the current, and S21 falls by 8.3 dB from 3.1 to 8 GHz. With it
the fall is 2.9 dB. `make s11-single-wire` replaces the double bond by one 1 nH wire of 0.2 ohm, on the
extracted cells at tt: S11 is then at most -6.80 dB over the band, which misses -7 dB as the plan expects
of this case, and S21 at least 8.29 dB.

## Behavioural model

`model/aruwa_lna.va`, compiled by OpenVAF, is a small-signal model of the macro with the pins of the macro and
a third-order term in the stage and in the follower. The model bench (`benches/model.tcl`) fits its parameters
at each corner from runs of the extracted stage in the whole amplifier, of the extracted follower with the
DAC, and from single 6 GHz tones on both, then runs the trim search and a two-tone test on the model and
compares its 6 GHz gain with the transistors' at all 16 codes. Its IIP3 at tt is -3.18 dBm. The same two tones
into the extracted transistors (`make two-tone`, read from 60 to 100 ns once their bias has settled) read
-3.75 dBm at tt and code 9, and -6.24 dBm at ss_hot, where the model reads -6.30 dBm. These runs are outside
CI, at tt and ss_hot on commit de14bed with the settled window of doc/notes/two-tone-settling.md, and at
ss_cold and ff_cold on commit c6144aa. The transistors' two sides differ by up to 3.4 dB (at ff_cold), which
the model's cubic terms do not carry. At ss_cold and ff_cold the model reads above both sides, 1.09 and
3.57 dB above the lesser. The equations, the fit and the parameters at each corner are in
`doc/datasheet.rst`.

The datasheet, `doc/datasheet.rst`, gives every figure with its minimum, typical and maximum over the
corners and its source, and the main curves. `make datasheet` writes its plots and tables.

## Crossings

`make crossings` runs the shortest benches outside CI, from the extracted cells, at the crossings of the
ranges. The corners are in `tools/crossing_corners.toml`, which `tools/crossings.toml` adds to
`signoff/aruwa.toml`. Misses stand in `signoff/pending`. Figures from the run at commit c6144aa:

| crossing | gain at 6 GHz, code 8 | I1, I2 | settling | start-up's current left | least margin over saturation |
|---|---|---|---|---|---|
| ss, 1.08 V, -40 C, worst-case passives | 8.52 dB | 3.13, 0.53 mA | 1.31 us | 0.00000002% | 117 mV, DAC at code 15 |
| ff, 1.08 V, 125 C, best-case passives | 8.61 dB | 7.39, 1.12 mA | 0.66 us | 0.011% | -89 mV, M2, open |
| ss, 1.2 V, 27 C, best-case passives | 9.73 dB | 5.29, 0.90 mA | 0.74 us | 0.000002% | 177 mV |
| ff, 1.2 V, 27 C, worst-case passives | 10.03 dB | 4.94, 0.91 mA | 0.76 us | 0.0005% | 131 mV |
| ss, 1.08 V, 125 C, best-case passives | 7.97 dB | 6.68, 0.99 mA | 0.76 us | 0.0002% | -13 mV, MNS, open |

At -40 C the target also runs the startup and sparam benches at the other ends of the supply range and
at the skewed corners. S21 and S11 are from 3.1 to 8 GHz at the code that the trim search picks at the
corner's process at 27 C and 1.2 V, and `signoff sim` adds 10 mismatch samples:

| crossing | code | S21 | S21, least of 10 samples | S11 | settling | start-up's current left |
|---|---|---|---|---|---|---|
| ss_cold_high (ss, 1.32 V, worst-case passives) | 15 | 9.47 dB | 8.97 dB | -10.35 dB | 0.89 us | 0.00000002% |
| ff_cold_low (ff, 1.08 V, best-case passives) | 4 | 7.10 dB | 6.81 dB, open | -9.54 dB | 0.63 us | 0.00001% |
| tt_cold_low (tt, 1.08 V) | 9 | 7.41 dB | 6.96 dB, open | -10.70 dB | 0.90 us | 0.000001% |
| tt_cold_high (tt, 1.32 V) | 9 | 9.16 dB | 8.83 dB | -9.45 dB | 0.67 us | 0.000001% |
| sf_cold (sf, 1.08 V) | 9 | 7.56 dB | 7.06 dB | -10.68 dB | 0.83 us | 0.0000002% |
| fs_cold (fs, 1.08 V) | 8 | 7.22 dB | 6.87 dB, open | -10.64 dB | 0.98 us | 0.000004% |

Each crossing's own die meets 7 dB at -40 C. The cold boost is weakest at fast and typical dice, whose
MNT sinks more of MPC's current, so at 1.08 V the mismatch samples at ff, tt and fs reach below it. These
stand in `signoff/pending` as crossing_cold_mismatch.

| skewed corner | bench | figures |
|---|---|---|
| sf, 27 C, 1.2 V | trim | code 9, 10.03 dB, span 2.24 dB, largest step 0.32 dB, reach margin -0.68 dB |
| fs, 27 C, 1.2 V | trim | code 8, 9.94 dB, span 2.33 dB, largest step 0.33 dB, reach margin -0.53 dB |
| sf, -40 C, 1.08 V | headroom | 121 mV |
| fs, -40 C, 1.08 V | headroom | 178 mV |

The trimmed gain holds 9 to 11 dB at the skewed corners, and their steps stay under 0.35 dB, though one of
the ten mismatch samples at fs reads 0.350 dB. Their reach misses as at tt. At ff, 125 C and 1.08 V with
best-case rppd the constant-gm currents are highest and the rppd lowest, which puts z, at I2 RL, too close
to y for M2. At ss, 125 C and 1.08 V with best-case rppd the vg2 sink MNS leaves saturation at every code.

The target also runs the three block benches at these crossings and at sf and fs, each on a configuration
that includes its cell's own and `tools/crossing_corners.toml` (`tools/crossings_stage.toml`,
`tools/crossings_buffer.toml` and `tools/crossings_dac.toml`). The figures below are from `signoff sim
tools/crossings_CELL.toml BENCH --corner CORNER` (signoff 1.6c), run once for each bench and corner as
`make crossings` runs them, at commit c6144aa. The follower's row is read at 27 C and 1.2 V with the corner's process and
passives, so its figures at ss_bcs and ss_hot_bcs are the same, and those at ss_cold and ff_hot_low equal
ss and ff in Block benches below.

| crossing | stage S11, 3.1 to 8 GHz | stage transimpedance at 6 GHz | I1, I2 | follower gain, codes 0 and 15 | follower span | DAC current, codes 0 and 15 | DAC least step |
|---|---|---|---|---|---|---|---|
| ss_cold (ss, 1.08 V, -40 C, worst-case passives) | -11.85 dB | 49.97 dB ohm | 3.13, 0.53 mA | -8.12, -6.14 dB | 1.98 dB, open | 1.54, 4.10 mA | 171 uA |
| ff_hot_low (ff, 1.08 V, 125 C, best-case passives) | -9.52 dB | 49.01 dB ohm | 7.39, 1.12 mA | -7.04, -5.39 dB | 1.65 dB, open | 3.01, 8.04 mA | 333 uA |
| ss_bcs (ss, 1.2 V, 27 C, best-case passives) | -9.37 dB | 50.42 dB ohm | 5.29, 0.90 mA | -7.57, -5.93 dB | 1.64 dB, open | 2.03, 5.42 mA | 226 uA |
| ff_wcs (ff, 1.2 V, 27 C, worst-case passives) | -9.38 dB | 50.44 dB ohm | 4.94, 0.91 mA | -7.53, -5.59 dB | 1.94 dB, open | 1.76, 4.70 mA | 196 uA |
| ss_hot_bcs (ss, 1.08 V, 125 C, best-case passives) | -10.25 dB | 49.56 dB ohm | 6.68, 0.99 mA | -7.57, -5.93 dB | 1.64 dB, open | 2.70, 7.19 mA | 300 uA |
| sf (27 C, 1.2 V) | -9.44 dB | 50.58 dB ohm | 5.08, 0.92 mA | -7.66, -5.84 dB | 1.81 dB, open | 1.86, 4.97 mA | 207 uA |
| fs (27 C, 1.2 V) | -9.34 dB | 50.34 dB ohm | 5.09, 0.88 mA | -7.51, -5.64 dB | 1.87 dB, open | 1.88, 5.01 mA | 209 uA |

The stage's S11 and the DAC's monotonic steps hold at every crossing. The follower's span misses 2 dB at
every crossing, as it does at the locked corners, and stands in `signoff/pending` as crossing_follower_span.
It is least with best-case rppd (1.64 dB at ss, 1.65 dB at ff), which raises the reference's current. At
ss_bcs the DAC sinks 2.03 mA at code 0, against 1.87 mA at tt. With worst-case rppd the span is 1.94 to
1.98 dB.

## Block benches

Each drawn cell has a command bench in its own configuration, which simulates the cell's extraction with
the other cells that it needs as schematics. The model bench fits the behavioural model to runs of the same
circuits. Every figure below is from `signoff run` (signoff 1.6c) on `signoff/aruwa_stage.toml`,
`signoff/aruwa_buffer.toml` and `signoff/aruwa_dac.toml`, the runs of `make check` at commit c6144aa.

| figure | limit | at tt | worst corner | bench |
|---|---|---|---|---|
| S11 of the stage, 3.1 to 8 GHz, code 8 | at most -7 dB | -9.40 dB | -8.54 dB at ff_cold | stage |
| follower gain at 6 GHz, code 15 less code 0, 27 C and 1.2 V | at least 2 dB | 1.87 dB, open | 1.65 dB at ff_cold, open | follower |
| least rise of the DAC's current from one code to the next | at least 0 | 207 uA | 171 uA at ss_cold | dac |

The stage bench (`benches/stage.tcl`) runs the whole amplifier with the extracted stage, the coils of
`spice/aruwa.spice`, the bond wire and the ports of `benches/ports_sparam.spice`. The follower, the DAC at
the reset code 8 and the bias are schematics, so z carries its real load. A 0 V source in the rfin pin of
aruwa reads the current that enters the macro past the pad, i(rfin). The transimpedance is |v(z)/i(rfin)|,
the input resistance is the real part of v(rfin)/i(rfin), and I1 and I2 are the currents of Ls and Le at
the end of a 5 us transient from zero.

| corner | transimpedance at 3.1, 6 and 8 GHz | input resistance at 6 GHz | I1 | I2 |
|---|---|---|---|---|
| tt | 50.55, 50.45, 50.10 dB ohm | 36.8 ohm | 5.09 mA | 0.90 mA |
| ss_hot | 50.81, 49.74, 49.07 dB ohm | 41.4 ohm | 5.67 mA | 0.84 mA |
| ss_cold | 50.86, 49.97, 49.54 dB ohm | 41.1 ohm | 3.13 mA | 0.53 mA |
| ff_cold | 50.10, 50.76, 50.75 dB ohm | 33.8 ohm | 4.97 mA | 1.05 mA |

The follower bench (`benches/follower.tcl`) drives z of the extracted follower from an ideal source and
loads rfout with the port behind its 1 nF block and the 100 fF of the mixer. The DAC and the bias are
schematics, and rfout carries the deep n-well's junction from aruwa_core. The bias's x pin feeds only the
vg2 replica, so it is tied to vdd. The gain from z to rfout is
read at 6 GHz at every code, at 27 C and 1.2 V, so ss_hot and ss_cold give the same figures. The follower
alone spans less than the amplifier (2.05 dB at ff_cold), because the transimpedance at z also rises with
code. In the stage bench's circuit at ff, 27 C and 1.2 V it rises by 0.25 dB from code 0 to 15 (doc/notes/follower-span.md).

| process | gain at code 0 | gain at code 15 | span | least step |
|---|---|---|---|---|
| tt | -7.61 dB | -5.74 dB | 1.87 dB | 0.051 dB, code 14 to 15 |
| ss | -8.12 dB | -6.14 dB | 1.98 dB | 0.056 dB, code 14 to 15 |
| ff | -7.04 dB | -5.39 dB | 1.65 dB | 0.042 dB, code 14 to 15 |

The DAC bench (`benches/dac.tcl`) holds rfout of the extracted DAC at 0.2 V, the low end of its range,
with the bias as schematic, and reads the current that it sinks at the end of a 5 us transient from zero at
every code. The largest step is given in LSB, the mean step from code 0 to 15.

| corner | code 0 | code 8 | code 15 | least step | largest step |
|---|---|---|---|---|---|
| tt | 1.87 mA | 3.52 mA | 4.97 mA | 207 uA | 1.000 LSB |
| ss_hot | 2.07 mA | 3.91 mA | 5.52 mA | 230 uA | 1.000 LSB |
| ss_cold | 1.54 mA | 2.90 mA | 4.10 mA | 171 uA | 1.000 LSB |
| ff_cold | 1.91 mA | 3.60 mA | 5.09 mA | 212 uA | 1.000 LSB |

Each bench is one ngspice session on one thread with the corner's seed. In `signoff sim` at one corner, the
stage and follower benches take about 5 s and the DAC bench about 30 s.

## Ports of aruwa

| port | direction | DC level | notes |
|---|---|---|---|
| rfin | in | about 0.07 V | source of M1, DC path through Ls; the driver must be AC-coupled |
| rfout | out | vdd less M3's vgs, 0.26 to 0.67 V | drives the mixer (100 fF); AC-coupled at the load |
| trim3 to trim0 | in | CMOS, 1 = vdd | gain code, static in operation, trim3 is the MSB, reset code 8 |
| vdd | supply | 1.08 to 1.32 V | |
| vss | ground | 0 V | substrate |

## Layout

aruwa_stage, aruwa_buffer and aruwa_dac are drawn by Magic scripts in `layout/`, which place the kit's own
device generators (sg13_lv_nmos, sg13_lv_pmos, cap_cmim and rppd) and wire them with plain paint and vias.
Every device size is a variable at the top of its script, or for aruwa_dac in `tools/dac_sizes.tcl`. M1,
M2 and M3 have 2 um fingers and a shorted dummy finger at each end, and sit inside tie rings (M3's on rfout). M2
has its own n-well with an n-tap ring on y, its bulk. The coil terminals x and y are on TopMetal2, and
every port is labelled on metal at the cell edge.

The finger columns of M1, M2 and M3 carry Metal1 over their contacts only. Each column of M1 and M3, and each
source column of M2, leaves through vias at its own end, drains on one side of the device and sources on the
other, so that drain and source metal run side by side only over the contacted length. The columns of M1 end
in two vias, the source columns of M2 in one, and those of M3 in four, which keeps most of the follower's
current out of their Metal1. The contacts cover 50% of each finger's width in M1, 20% in M2 (one contact per
column) and all of it in M3. The gates are joined by a Metal1 bar below the fingers alone. The drains of M1 on
x climb through stacked vias to a 1.9 um Metal5 bar over the device, and x takes the inner columns, so that
its junction is the smaller one and no x column faces a dummy. The remaining buses of M1 and M3 are 4 um of
Metal2, for up to 8 mA in M1 and 9 mA in M3 at the fast hot corner. The source bus of M2 (y) is 1 um of Metal2
above the device. The drains of M2 on z rise through vias on their own contacts to a 0.6 um Metal3 strap
across the middle of the device, which keeps z over the gates and diffusion rather than over the n-well, and
there is no bus below the device. RL stands just outside the tie ring of M2 with its z end level with the
strap, and z leaves it on a 0.3 um Metal2 line to the top edge. The upper side of RL's guard ring, beside z,
has no contacts and no metal. Ce lies left of M2 over the gap between the gate banks.

In aruwa_buffer Cc is one 25.8 um unit with its top plate on z. A Metal1 shield on rfout lies under its bottom
plate and 0.3 um past it, so that the plate's capacitance goes to the follower's output, which follows g,
rather than to the substrate. M3 and its dummies stand in a p-well isolated by a deep n-well of 24.6 by
7.3 um. Its p-tap ring lies 1.24 um inside the deep n-well's edge, and an n-well frame from 0.24 um outside
to 0.65 um inside that edge carries an n-tap ring. Both rings and the dummies are on rfout, and the
substrate ring on vss lies 0.5 um outside the deep n-well. The kit's sg13g2::deep_nwell_draw was not used,
because its n-taps straddle the deep n-well's edge, which reads back from GDS as two contact types, and its
n-well overlaps the deep n-well by less than nmosi.d asks. M3 has its source bus (rfout) below the device
over the well and its drain bus (vdd) above, past the n-well ring, so that only source columns face the gate
bar. The gate's via stack stays inside the p-tap ring below M3 and rises to Metal5 and Cc's bottom plate.
Rb stands upright beside the rings without a guard ring of its own, its upper pad in the drain bus and its
g pad joined to the plate's edge on Metal5. The end columns of M3 are drains, which puts the larger junction
on vdd. About 7 fF of what g sees are M3's poly heads, finger ends and the generator's gate bar and about
6 fF Cc's bottom plate, which no drawing of the wiring removes.

aruwa_dac takes its sizes and counts from `tools/dac_sizes.tcl`, which `tools/gen_dac.tcl` also reads for
the schematic. Its 48 cells stand in a 3 by 16 array, point-symmetric about its centre, so that the
base and every bit share one centroid. A shorted four-finger dummy closes each end of every row. Every row has a
tie strip joined to the substrate ring, and its contacts stop 0.27 um short of the ring's. Magic's GDS
output cuts a contact area that holds a 1.52 um square at 0.2 um spacing and the rest at 0.18 um, each on
a grid of its own, so where the 1 um strip of the switch row ran into the ring the two grids put cuts 0.13
um apart. The reference finger stands between two dummies in the switch row above the array. Contacts
cover 30% of each cell finger (two per column), which keeps the Metal1 of the drains beside the source
columns to 0.56 um. With cells of 2 um fingers at 0.13 um, drawn while that length was first tried, a 40% cover raised rfout's
wiring capacitance from 40.2 to 45.3 fF. rfout rises through stacked vias to a Metal4 strap over the middle of
each row, which ends at the outermost drains, and a 4 um Metal5 bus down the middle column joins the
straps and leaves at the bottom edge. Each strap carries its row's share of 9 mA at 2.25 mA per um, the
density of the stage's buses.

The 23 decoupling units of aruwa_dac are single 20 um cap_cmim squares, four to a row, over the switch
rows and the collectors and clear of the rfout straps. Their top plates are joined on TopMetal1 and tied
to the last array row's tie strip, so the schematic gives vss as their top plate. Each group of bottom
plates is tied down to its collector through a via4 on a tab in the gap below the plate, because via4
must keep 0.81 um from the MIM. The ports iref, vdd and trim3 to trim0 are on Metal4, rfout on Metal5,
all at the bottom edge, and vss is on Metal1 at the left edge.

| cell | devices | size | area | budget | Magic DRC | rule script | KLayout DRC | LVS | wiring |
|---|---|---|---|---|---|---|---|---|---|
| aruwa_stage | M1 w=100u ng=50, M2 w=60u ng=30, RL w=2u l=4.4u | 111.2 x 71.9 um | 8000 um2 | 8500 um2 | 0 errors | 0 violations | 0 errors | match | 97.6 fF |
| aruwa_buffer | M3 w=72u ng=36 in an isolated p-well, Cc 25.8 um, Rb w=0.5u l=19.2u | 28.7 x 40.9 um | 1174 um2 | 1550 um2 | 0 errors | 0 violations | 0 errors | match | 92.3 fF |
| aruwa_dac | 48 cells w=6u ng=4 l=0.13u, 23 cap_cmim 20 um, rfilter w=0.5u l=19u | 87.7 x 163.9 um | 14377 um2 | 15500 um2 | 0 errors | 0 violations | 0 errors | match | 622.6 fF |

The figures are from `make layout-drc`, `make rules` and `signoff run` (signoff 1.6c) on
`signoff/aruwa_stage.toml`, `signoff/aruwa_buffer.toml` and `signoff/aruwa_dac.toml`, where wiring is the pex figure
CELL.wiring_fF. The same run of `signoff/aruwa_buffer.toml` passes its faults check. The MOS junction
areas and perimeters in both schematics are those of the extracted layout.

The wiring capacitance between the RF nets is the sum of the `Cw` lines for each pair in the netlists that
`signoff extract signoff/aruwa_stage.toml` and `signoff extract signoff/aruwa_buffer.toml` write:

| nets | capacitance |
|---|---|
| rfin to x | 9.0 fF |
| x to vss, to vg1 | 3.4 fF, 1.4 fF |
| y to z | 3.5 fF |
| y to vss, to vg2 | 3.9 fF, 4.4 fF |
| z to vss, to vg2 | 1.8 fF, 0.6 fF |
| g to rfout | 14.9 fF |
| g to vss, to vdd | 3.2 fF, 1.6 fF |
| z to vss in aruwa_buffer | 3.3 fF |
| rfout to vss, to vdd | 39.0 fF, 20.5 fF |

g keeps 3.2 fF to vss, from Rb's end, the gate wire outside the well and the edge of Cc's bottom plate
beyond the shield. The gate bar and poly now lie over the well on rfout. Magic also reports the body of each rppd as a floating net with
1.5 fF (RL) and 2.6 fF (Rb) to vss. The extraction holds capacitance only, so neither the partial contact
coverage nor the one-sided gate bar adds resistance in simulation.

The aruwa_dac row comes from `make layout-drc`, `make rules` and `signoff run signoff/aruwa_dac.toml`
(signoff 1.6c). Summed over the capacitors of that run's pex netlist
(`build/signoff/aruwa_dac/netlists/aruwa_dac.spice`), rfout carries 37.0 fF of wiring capacitance, iref
16.7 fF and vbn 163.3 fF.

The cap_cmim generator draws sides of 2 to 30 um only. Cg1 and Cg2 are therefore each an array of four
25.8 um units, written as m=4 in the schematic, and Ce is the smallest unit, 2 um square (6.32 fF).

Magic's IHP output leaves EXTBlock off every rppd, so `tools/add_extblock.py` adds it to the GDS after
Magic has written it. Without it the kit's extraction finds no resistor.

Each cell's configuration of kind analog holds its area row and the row of its block bench (Block benches
below). `signoff/aruwa.toml` simulates the extractions through their `layout` keys.

## Layout rule script

`tools/rule_check.py` measures two of the kit's rules on every drawn cell, beside the DRC of Magic and of
signoff, and `make rules` runs it on `build/gds/CELL.gds` of aruwa_stage, aruwa_buffer and aruwa_dac. It
reads the layer numbers from the kit's KLayout layer properties and derives its layers as the kit's KLayout
deck does. N+ active is Activ outside pSD and the nSD block, the p-well is the cell outside NWell, the PWell
block and the edge of DigiSub, and a substrate tie is Activ under pSD in the p-well.

| rule | layer | least space | beside a line wider than | over a run above |
|---|---|---|---|---|
| M1.e | Metal1 | 0.22 um | 0.3 um | 1 um |
| Mn.e | Metal2 to Metal5 | 0.24 um | 0.39 um | 1 um |
| M1.f, Mn.f | Metal1 to Metal5 | 0.6 um | 10 um | 10 um |
| TM2.bR | TopMetal2 | 5 um | 5 um (IND excluded) | 50 um |

LU.b requires every part of an N+ area in the p-well to lie within 20 um of a substrate tie. The kit's deck
flags only an N+ area that no tie reaches at all, so the script is the stricter of the two there, and it
grows the ties by a 128-sided disc rather than by repeated octagon sizing. The spacing is measured along the
parallel run without KLayout's shielding, and a pair with metal between its edges is dropped instead. With
shielding, the wide line's own metal hides a wide neighbour, and two wide Metal1 lines 0.21 um apart read as
clean (case m1_both_wide).

The script prints each rule's violation count and worst place for every cell. It exits with 1 on a
violation and with 2 on a file that it cannot judge: a missing, empty or unreadable file, anything but one
top cell with shapes, or shapes on a layer that the kit's layer properties do not name. The last guards
against a GDS of another layer set, whose metal would otherwise read as empty and pass.
`tests/run_rule_tests.py` draws the cases of `tests/cases/rule_cases.txt` just inside and just outside every
bound and checks those failures.

`make rules` also runs `tools/well_check.py`, which measures the outer edge of the n-well in aruwa_stage
(M2's, on y) and in aruwa_buffer (around M3's deep n-well, on rfout) and fails unless the isolbox instances
of `spice/aruwa_core.spice` have the same w and l to 10 nm. It fails as well on a missing GDS or core file,
on more than one n-well shape in a cell, and on a well subcircuit without exactly one isolbox instance with
its w and l. `tests/run_well_tests.py` draws such cases.

`make layout-png` writes `doc/layout/CELL.png` of each drawn cell with `tools/layout_png.py`, about 800 px on
the long side in the kit's layer colours, captioned with its source and the cell's size.

## Build and test

The project needs ngspice, xschem, tclsh, Magic, a Python with KLayout's module in `$PYTHON_EXE`, the IHP SG13G2 PDK
under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine image. `signoff` judges every row of
the specification at every corner. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed stands in `signoff/pending`, which lists every figure not met yet and every part
not built yet.

| command | what it does |
|---|---|
| `make` | netlists the leaf cells from xschem, compiles the model, draws the layouts and runs the function and sparam benches at tt |
| `make model` | compiles `model/aruwa_lna.va` with OpenVAF into `build/model/aruwa_lna.osdi` |
| `make layout` | writes the GDS of each drawn cell from its Magic script into `build/gds/` |
| `make layout-drc` | Magic's DRC on each GDS, which fails on any error |
| `make rules` | the project's own LU.b and wide-metal spacing script on every drawn cell's GDS, and the well check |
| `make layout-png` | a picture of every drawn cell in `doc/layout/` |
| `make check` | the test command: the trim, bench measurement, model fit, datasheet and rule script tests, the layouts with their Magic DRC and rule script, then `signoff run` on every configuration in `signoff/` |
| `make s11-single-wire` | S11 with one 1 nH bond wire in place of the double bond, at tt |
| `make two-tone` | two tones at 5.95 and 6.05 GHz into the extracted transistors at tt and the trimmed code, read from 60 to 100 ns, the run that the model's IIP3 is set beside, outside CI |
| `make technique` | S21 with and without the Le-Ce band-pass section, at tt, on the schematic |
| `make crossings` | the function, start-up and headroom benches and the three block benches at the crossings of the corners, the trim and block benches at sf and fs, the headroom bench at sf and fs cold, and the start-up and sparam benches at every -40 C crossing, outside CI |
| `make datasheet` | one named run each of the sparam and noise benches at the four corners, the trim bench at tt, ss, ff, sf and fs and the model bench at tt, then the plots of `doc/datasheet/` and its figure and model tables from the whole run that `make check` leaves, with `tools/datasheet.py` |

`.ci/run` installs the Debian packages that the checks use and calls `make check`.

## Files

| folder | contents |
|---|---|
| `xschem/` | leaf cells aruwa_stage, aruwa_buffer, aruwa_dac and aruwa_bias, schematic and symbol each |
| `model/` | the behavioural model in Verilog-A |
| `spice/` | hand SPICE above the leaves (aruwa_core with the wells' junctions, aruwa) and models of the coils and the bond wire |
| `benches/` | the benches: trim, sparam, noise and supply run the trim search themselves, headroom and loop are commands too, stage, follower and dac are the block benches of the drawn cells, model fits and runs the behavioural model with its measurements and fits in `aruwa_measure.tcl` and `model_fit.tcl`, the others are decks; the port networks are in `ports_sparam.spice` and `ports_noise.spice`, and the supply and trim pins in `pins.spice` |
| `trim/` | the production trim procedure and its ngspice reader |
| `tests/` | tests of the trim procedure, of the benches' measurements, of the model's measurements and fits, of the datasheet writer and of the layout rule script, their cases in `tests/cases/` and the planted faults in `tests/faults/` |
| `layout/` | the Magic scripts of the drawn cells |
| `tools/` | the schematic generators of the DAC (with its sizes) and the bias and their shared writer, the crossing corners and the configurations that run the benches at them, Magic's DRC run, the EXTBlock fix-up of the GDS, the layout rule script, the layout picture writer and the datasheet writer |
| `signoff/` | the locked limits and corners, the configuration and the pending list |
| `doc/` | the design review, the notes on design failures (indexed in `doc/notes/README.md`) and the layout pictures |
| `doc/datasheet.rst` | the datasheet, whose plots and figure table `make datasheet` writes into `doc/datasheet/` |
