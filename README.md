# ARUWA

ARUWA is a folded common-gate low-noise amplifier hard macro for the UWB ranging receiver, in IHP SG13G2
with sg13_lv devices on a 1.2 V supply. It amplifies 3.1 to 8 GHz by 10 dB at 6 GHz into the mixer, and a
4-bit code on pins, chosen once per die by the production trim, sets the gain. It is specified from 1.08 to
1.32 V and from -40 to 125 C. The rows that the schematic does not meet yet at every corner are marked open
below and stand in `signoff/pending`.

```
                          vdd                 vdd
                           |                   |
                          Lc 11 nH          aruwa_bias (constant-gm reference, start-up,
                           |                   |        replicas for vg1, vg2 and vb)
port - bond wire - rfin - M1 - x - Le 4.5 nH - y - M2 - z - Cc - g - M3 - rfout - port || 100 fF
                    |  |  vg1 |               |  vg2  |          |  vdd   |
                  Cin  Ls    Cx              Ce       RL         Rb      aruwa_dac
                    |  |      |               |       |          |        | trim[3:0]
                   vss vss   vss             vss     vss         vb      vss
```

The input current enters the source of M1 and folds through Le into the source of the PMOS M2, which
develops the output voltage across RL. Lc chokes the fold node x, and the shunt capacitance at x, Le and the
capacitance at y (Ce and M2) form a band-pass: the choke resonance lifts the low band edge and the Le
section peaks the fold current near the upper edge. The source follower M3 drives the 50 ohm port, and the
DAC sets its tail current, so its gain follows the trim code.

## Results

Every figure below is from the schematic netlists of the four leaf cells with estimated wire loads, simulated
by `signoff run signoff/aruwa.toml` (the run of `make check`) in the bench named in the last column. Rows
after trim use the code that the trim search picks at the corner's process at 27 C and 1.2 V. The worst
corner is over tt, ss_hot, ss_cold and ff_cold, and a row marked open stands in `signoff/pending`.

| figure | limit | at tt | worst corner | from | bench |
|---|---|---|---|---|---|
| S21, 3.1 to 8 GHz, after trim | at least 7 dB | 9.10 dB | 5.38 dB at ss_hot, open | schematic | sparam |
| S11, 3.1 to 8 GHz, after trim | at most -7 dB | -12.7 dB | -11.0 dB at ff_cold | schematic | sparam |
| NF, 3.1 to 8 GHz, after trim | at most 5 dB | 4.29 dB | 6.06 dB at ss_hot, open | schematic | noise |
| Rollett K, 0.5 to 20 GHz, all 16 codes | above 1 | 157 | 132 at ff_cold | schematic | stability |
| S21 at 6 GHz after trim, 27 C and 1.2 V | 9 to 11 dB | 9.96 dB (code 15) | 9.49 dB at ss (code 15) | schematic | trim |
| the same, 10 mismatch samples at tt | 9 to 11 dB | 9.56 to 10.05 dB | | schematic | trim |
| S21 at 6 GHz at code 8, untrimmed | printed | 9.51 dB | 8.99 dB at ss | schematic | trim |
| trim span, code 0 to 15, at 6 GHz | at least 2 dB | 2.51 dB | 2.20 dB at ff_cold | schematic | trim |
| IIP3, two tones at 6 GHz | at least -10 dBm | not built | | model | open |
| supply current, trimmed code | at most 14 mA | 11.9 mA | | schematic | supply |
| model against transistors, 6 GHz | at most 0.5 dB | not built | | model | open |
| 6 GHz tone gain from power-up, code 8 | 7 to 13 dB | 9.51 dB | 7.22 dB at ss_hot | schematic | function |
| settling after a supply ramp | at most 10 us | 0.73 us | 1.16 us at ss_cold | schematic | startup |
| S21, 3.1 to 10.6 GHz (stretch) | at least 6 dB | 4.55 dB | 0.99 dB at ss_hot | schematic | sparam |
| NF at typical (stretch) | at most 4 dB | 4.29 dB | | schematic | noise |

The trim span is the project's own row. At tt the function bench measures I1 = 3.88 mA and I2 = 0.89 mA, and
the supply current at code 15 is 11.9 mA.

The noise bench prints each device group's share of F - 1 at the frequency where NF is worst:

| group | tt, 3.1 GHz | ss_hot, 8 GHz |
|---|---|---|
| M1 | 0.53 | 0.63 |
| RL | 0.59 | 0.42 |
| M2 | 0.12 | 1.00 |
| DAC | 0.13 | 0.57 |
| follower M3 and Rb | 0.10 | 0.29 |
| Lc loss | 0.12 | 0.03 |
| Ls loss | 0.05 | 0.01 |
| Le loss | 0.02 | 0.06 |
| bias | 0.02 | 0.03 |
| bond wire and others | 0.003 | 0.004 |
| F - 1 in all | 1.68 | 3.04 |

At ss_hot the fold and the output branch dominate at the top of the band, because the Le section that lifts
the gain there also lowers the source impedance that M2 sees.

## Band-pass section

The Le-Ce section was measured by `make technique` at tt, once as built and once with Le shorted and Ce
removed, each after its own trim search:

| S21 after trim | 3.1 GHz | 6 GHz | 8 GHz | trim code |
|---|---|---|---|---|
| with Le and Ce | 10.01 dB | 9.96 dB | 9.10 dB | 15 |
| Le shorted, Ce removed | 11.33 dB | 8.43 dB | 5.09 dB | 15 |

Without the section the choke alone folds the current, and the band falls by 6 dB from 3.1 to 8 GHz. With it
the band is within 0.9 dB. `make s11-single-wire` replaces the double bond by one 1 nH wire of 0.2 ohm. At tt
S11 is then at most -8.3 dB over the band and S21 at least 8.5 dB.

## Crossings

`make crossings` runs the function and start-up benches outside CI at ss_cold, at ff with 125 C and 1.08 V,
and with slow transistors against best-case passives and fast ones against worst-case passives. The corners
are in `tools/crossings.toml`. Every row held in the last run:

| crossing | gain at 6 GHz, code 8 | settling |
|---|---|---|
| ss, 1.08 V, -40 C, worst-case passives | 8.81 dB | 1.16 us |
| ff, 1.08 V, 125 C, best-case passives | 8.05 dB | 0.57 us |
| ss, 1.2 V, 27 C, best-case passives | 9.18 dB | 0.69 us |
| ff, 1.2 V, 27 C, worst-case passives | 9.70 dB | 0.81 us |

## Ports of aruwa

| port | direction | DC level | notes |
|---|---|---|---|
| rfin | in | about 0.15 V | source of M1, DC path through Ls; the driver must be AC-coupled |
| rfout | out | 0.19 to 0.29 V | drives the mixer (100 fF); AC-coupled at the load |
| trim3 to trim0 | in | CMOS, 1 = vdd | gain code, static in operation, trim3 is the MSB, reset code 8 |
| vdd | supply | 1.08 to 1.32 V | |
| vss | ground | 0 V | substrate |

## Layout

aruwa_stage, aruwa_buffer and aruwa_dac are drawn by Magic scripts in `layout/`, which place the kit's own
device generators (sg13_lv_nmos, sg13_lv_pmos, cap_cmim and rppd) and wire them with plain paint and vias.
Every device size is a variable at the top of its script, or for aruwa_dac in `tools/dac_sizes.tcl`. M1,
M2 and M3 have 2 um fingers and a shorted dummy finger at each end, and sit inside substrate tie rings. M2
has its own n-well with an n-tap ring on y, its bulk. The coil terminals x and y are on TopMetal2, and
every port is labelled on metal at the cell edge.

The finger columns of M1, M2 and M3 carry Metal1 over their contacts only. Each column leaves through vias
at its own end, drains on one side of the device and sources on the other, so that drain and source metal
run side by side only over the contacted length. The columns of M1 and M2 end in two vias, and those of M3
in four, which keeps most of the follower's current out of their Metal1. The contacts cover 50% of each
finger's width in M1, 35% in M2 and all of it in M3. The gates are joined by a Metal1 bar below the fingers
alone. The drains of M1 on x climb through stacked vias to a 1.9 um Metal5 bar over the device, and x takes
the inner columns, so that its junction is the smaller one and no x column faces a dummy. The remaining
buses of M1 and M3 are 4 um of Metal2, for up to 8 mA in M1 and 9 mA in M3 at the fast hot corner. Those of
M2, which carries under 1 mA, are 1 um wide.

In aruwa_buffer Cc is one 25.8 um unit with its top plate on z. A Metal1 shield on rfout lies under its bottom
plate and 1.4 um past it, so that the plate's capacitance goes to the follower's output, which follows g,
rather than to the substrate. The shield is 29.8 um wide, under the 30 um at which Metal1 needs slits. M3
has its source bus (rfout) below the device and its drain bus (vdd) above, so that only source columns face
the gate bar. Rb lies across the cell between the shield and M3, and its vdd end reaches the drain bus on
Metal3 outside the tie ring. The end columns of M3 are drains, which puts the larger junction on vdd.

aruwa_dac takes its sizes and counts from `tools/dac_sizes.tcl`, which `tools/gen_dac.tcl` also reads for
the schematic. Its 47 cells stand in a 3 by 17 array, point-symmetric about the centre slot, so that the
base and every bit share one centroid. The centre slot holds a base cell. A shorted four-finger dummy
closes each end of every row, and the four spare slots at the corners hold shorted cells. Every row has a
tie strip joined to the substrate ring, and its contacts stop 0.27 um short of the ring's. Magic's GDS
output cuts a contact area that holds a 1.52 um square at 0.2 um spacing and the rest at 0.18 um, each on
a grid of its own, so where the 1 um strip of the switch row ran into the ring the two grids put cuts 0.13
um apart. The reference finger stands between two dummies in the switch row above the array. Contacts
cover 30% of each cell finger (two per column), which keeps the Metal1 of the drains beside the source
columns to 0.56 um. At the 0.51 um column pitch of the 0.13 um cells, a 40% cover raised rfout's wiring
capacitance from 40.2 to 45.3 fF. rfout rises through stacked vias to a Metal4 strap over the middle of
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
| aruwa_stage | M1 w=100u ng=50, M2 w=60u ng=30, RL w=2u l=4.75u | 111.2 x 72.9 um | 8111 um2 | 8500 um2 | 0 errors | 0 violations | 0 errors | match | 102.5 fF |
| aruwa_buffer | M3 w=80u ng=40, Cc 25.8 um, Rb w=0.5u l=19.2u | 30.8 x 47.1 um | 1449 um2 | 1550 um2 | 0 errors | 0 violations | 0 errors | match | 99.1 fF |
| aruwa_dac | 47 cells w=8u ng=4 l=0.13u, 23 cap_cmim 20 um, rfilter w=0.5u l=19u | 87.7 x 165.4 um | 14508 um2 | 15500 um2 | 0 errors | 0 violations | 0 errors | match | 627.6 fF |

The figures are from `make layout-drc`, `make rules` and `signoff run` (signoff 1.6c) on
`signoff/aruwa_stage.toml` and `signoff/aruwa_buffer.toml`, where wiring is the pex figure
CELL.wiring_fF. The same run of `signoff/aruwa_buffer.toml` passes its faults check. The MOS junction
areas and perimeters in both schematics are those of the extracted layout.

The wiring capacitance between the RF nets is the sum of the `Cw` lines for each pair in the netlists that
`signoff extract signoff/aruwa_stage.toml` and `signoff extract signoff/aruwa_buffer.toml` write:

| nets | capacitance |
|---|---|
| rfin to x | 9.0 fF |
| x to vss, to vg1 | 3.4 fF, 1.4 fF |
| y to z | 5.8 fF |
| y to vss, to vg2 | 3.9 fF, 4.4 fF |
| z to vss, to vg2 | 2.8 fF, 1.9 fF |
| g to rfout | 10.9 fF |
| g to vss, to vdd | 8.0 fF, 1.8 fF |
| z to vss in aruwa_buffer | 3.3 fF |
| rfout to vss, to vdd | 41.3 fF, 20.0 fF |

With the shield, g keeps 8.0 fF to vss, from M3's gate bar and gate poly, the gate wire, Rb's end and the
edge of Cc's bottom plate beyond the shield. Magic also reports the body of each rppd as a floating net with
1.6 fF (RL) and 3.1 fF (Rb) to vss. The extraction holds capacitance only, so neither the partial contact
coverage nor the one-sided gate bar adds resistance in simulation.

The aruwa_dac row comes from `make layout-drc`, `make rules` and `signoff run signoff/aruwa_dac.toml`
(signoff 1.6c). Summed over the capacitors of that run's pex netlist
(`build/signoff/aruwa_dac/netlists/aruwa_dac.spice`), rfout carries 40.2 fF of wiring capacitance (32.0 fF
of it to vss), iref 17.2 fF and vbn 159.2 fF.

The cap_cmim generator draws sides of 2 to 30 um only. Cg1 and Cg2 are therefore each an array of four
25.8 um units, written as m=4 in the schematic, which gives 4.010 pF in ngspice at typical against 4.002 pF
for one 51.6 um plate. Ce is the smallest unit, 2 um square (6.32 fF in place of 5.32 fF for a 1.83 um
side). With both changes `signoff sim signoff/aruwa.toml sparam --corner tt` read S21 of 9.483, 8.945 and
8.281 dB at 3.1, 6 and 8 GHz, against 9.471, 8.943 and 8.281 dB with one 51.6 um plate and a 1.83 um Ce.

Magic's IHP output leaves EXTBlock off every rppd, so `tools/add_extblock.py` adds it to the GDS after
Magic has written it. Without it the kit's extraction finds no resistor.

Each cell's configuration of kind analog holds its area row only. `signoff run` passes drc, lvs, pex and
the area row, but reports its spec check as an error ("no binding row is measured by a bench"), which
stands in `signoff/pending`, so both configurations end in `SIGNOFF OPEN`. `signoff/aruwa.toml` simulates
the extractions through their `layout` keys. With them `signoff sim signoff/aruwa.toml sparam --corner tt`
reads S21 of 10.79, 9.32 and 6.19 dB at 3.1, 6 and 8 GHz at code 15.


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
| `make` | netlists the leaf cells from xschem and runs the function and sparam benches at tt |
| `make layout` | writes the GDS of each drawn cell from its Magic script into `build/gds/` |
| `make layout-drc` | Magic's DRC on each GDS, which fails on any error |
| `make rules` | the project's own LU.b and wide-metal spacing script on every drawn cell's GDS |
| `make layout-png` | a picture of every drawn cell in `doc/layout/` |
| `make check` | the test command: the trim, bench measurement and rule script tests, the layouts with their Magic DRC and rule script, then `signoff run` on every configuration in `signoff/` |
| `make s11-single-wire` | S11 with one 1 nH bond wire in place of the double bond, at tt |
| `make technique` | S21 with and without the Le-Ce band-pass section, at tt |
| `make crossings` | the function and start-up benches at the crossings of the corners, outside CI |

`.ci/run` installs the Debian packages that the checks use and calls `make check`.

## Files

| folder | contents |
|---|---|
| `xschem/` | leaf cells aruwa_stage, aruwa_buffer, aruwa_dac and aruwa_bias, schematic and symbol each |
| `spice/` | hand SPICE above the leaves (aruwa_core, aruwa) and models of the coils and the bond wire |
| `benches/` | the benches: trim, sparam, noise and supply run the trim search themselves, the others are decks |
| `trim/` | the production trim procedure and its ngspice reader |
| `tests/` | tests of the trim procedure, of the benches' measurements and of the layout rule script, their cases in `tests/cases/` and the planted faults in `tests/faults/` |
| `layout/` | the Magic scripts of the drawn cells |
| `tools/` | the DAC's schematic generator, the crossing corners, Magic's DRC run, the EXTBlock fix-up of the GDS, the layout rule script and the layout picture writer |
| `signoff/` | the locked limits and corners, the configuration and the pending list |
| `doc/` | the design review and the notes on design failures |
