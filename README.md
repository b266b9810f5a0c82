# ARUWA

ARUWA is a folded common-gate low-noise amplifier hard macro for the UWB ranging receiver, in IHP SG13G2
with sg13_lv devices on a 1.2 V supply. It amplifies 3.1 to 8 GHz by 10 dB at 6 GHz into the mixer, and a
4-bit code on pins, chosen once per die by the production trim, sets the gain. It holds its figures from
1.08 to 1.32 V and from -40 to 125 C.

```
                          vdd                 vdd
                           |                   |
                          Lc 11 nH          aruwa_bias (constant-gm reference, start-up,
                           |                   |        replicas for vg1, vg2 and vb)
port - bond wire - rfin - M1 - x - Le 3.6 nH - y - M2 - z - Cc - g - M3 - rfout - port || 100 fF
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

RESULTS_TABLE

## Band-pass section

RESULTS_TECHNIQUE

## Ports of aruwa

| port | direction | DC level | notes |
|---|---|---|---|
| rfin | in | about 0.12 V | source of M1, DC path through Ls; the driver must be AC-coupled |
| rfout | out | about 0.25 V | drives the mixer (100 fF); AC-coupled at the load |
| trim3 to trim0 | in | CMOS, 1 = vdd | gain code, static in operation, trim3 is the MSB, reset code 8 |
| vdd | supply | 1.08 to 1.32 V | |
| vss | ground | 0 V | substrate |

## Build and test

The project needs ngspice, xschem, tclsh, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the
sign-off command of this machine image. `signoff` judges every row of the specification at every corner.
Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, which lists every figure not met yet and every part not built yet.

| command | what it does |
|---|---|
| `make` | netlists the leaf cells from xschem and runs the function and sparam benches at tt |
| `make check` | the test command: the trim tests, then `signoff run` on every configuration in `signoff/` |
| `make s11-single-wire` | S11 with one 1 nH bond wire in place of the double bond, at tt |
| `make technique` | S21 with and without the Le-Ce band-pass section, at tt |
| `make crossings` | the function and start-up benches at the crossings of the corners (outside CI) |

`.ci/run` installs the Debian packages that the checks use and calls `make check`.

## Files

| folder | contents |
|---|---|
| `xschem/` | leaf cells aruwa_stage, aruwa_buffer, aruwa_dac and aruwa_bias, schematic and symbol each |
| `spice/` | hand SPICE above the leaves (aruwa_core, aruwa) and models of the coils and the bond wire |
| `benches/` | the benches: trim, sparam, noise and supply run the trim search themselves, the others are decks |
| `trim/` | the production trim procedure and its ngspice reader |
| `tests/` | trim tests, their cases in `tests/cases/` and the planted fault in `tests/faults/` |
| `tools/` | the DAC's schematic generator and the crossing corners |
| `signoff/` | the locked limits and corners, the configuration and the pending list |
| `doc/` | the design review and the notes on design failures |
