ARUWA datasheet
===============

ARUWA is a folded common-gate low-noise amplifier hard macro for the UWB ranging receiver, built in IHP
SG13G2 with sg13_lv devices on a 1.2 V supply. It amplifies 3.1 to 8 GHz into the mixer with 10 dB of gain
at 6 GHz. A 4-bit code on pins sets the gain, and production test chooses it once for each die. The macro
is specified from 1.08 to 1.32 V and from -40 to 125 C. aruwa_stage, aruwa_buffer and aruwa_dac are drawn,
and aruwa_bias is simulated as its schematic.

::

                             vdd            vdd
                              |              |
                             Lc 20 nH      aruwa_bias (constant-gm reference, start-up,
                              |              |        replicas for vg1 and vg2, iref)
   port - bond wire - rfin - M1 - x - Le 8 nH - y - M2 - z - Cc - g - M3 - rfout - port || 100 fF
                       |  |  vg1              |   vg2  |          |  vdd   |
                     Cin  Ls 10 nH           Ce        RL         Rb      aruwa_dac
                       |  |                   |        |          |        | trim[3:0]
                      vss vss                vss      vss        vdd      vss

The input current enters the source of M1 and folds through Le into the source of the PMOS M2, which
develops the output voltage across RL (600 ohm). Lc chokes the fold node x and resonates with its
capacitance in the lower part of the band. Le and the capacitance at y (Ce, M2 and its n-well) carry the fold
current towards the upper band edge. The source follower M3 drives rfout, and the current DAC aruwa_dac is
its sink, so the follower's gain follows the trim code.

The bias is a constant-gm reference whose resistor is the same rppd as RL. M1, M2 and the DAC are fed
through replicas at their own current density, so gm times RL holds over temperature. Its start-up lets go
once the reference runs, leaving under 0.001% of the reference current at every corner. Below about 10 C
at ss and -10 C at tt a cold boost adds to the DAC's reference current (38% at ss_cold), because the slow
die at 1.08 V needs more follower current in the cold than the constant-gm law gives. At 27 C and at ss_hot
it adds under 0.1%.

The follower's gate is biased at vdd through Rb (10 kohm) rather than near 0.85 V. rfout then sits one
gate-source voltage of M3 below the supply, and the DAC keeps every millivolt that M3 does not need at
1.08 V and 125 C. A gate near 0.85 V would leave M3 about 0.65 V of gate-source voltage, and the width of
M3 that this needs put more capacitance at z than the trim can make up. The attempts are recorded in
``doc/notes/follower-gate-at-vdd.md``.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 26 50

   * - Port
     - Direction
     - DC level
     - Function
   * - rfin
     - in
     - about 0.07 V
     - RF input at the source of M1, with its DC path to vss through Ls. The driver must be AC-coupled.
   * - rfout
     - out
     - vdd less the gate-source voltage of M3
     - RF output to the mixer's input, AC-coupled at the load.
   * - trim3 to trim0
     - in
     - CMOS, 1 is vdd
     - Gain code, static in operation. trim3 is the MSB. The trim search starts from code 8.
   * - vdd
     - supply
     - 1.08 to 1.32 V
     - Supply of every block.
   * - vss
     - ground
     - 0 V
     - Ground and substrate.

The level at rfin is I1 of 5.09 mA at tt times the 14.0 ohm DC resistance of Ls, with I1 from the function
bench in ``signoff run signoff/aruwa.toml`` at commit c6144aa. No bench prints the DC level of rfout.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Condition
     - Value
   * - Supply
     - 1.08 to 1.32 V, 1.2 V typical
   * - Temperature
     - -40 to 125 C
   * - Source
     - 50 ohm port through a double bond of 0.5 nH and 0.1 ohm, with a 50 fF pad at rfin
   * - Load
     - 50 ohm port in parallel with the mixer's input of 100 fF at rfout
   * - Trim
     - once for each die at 27 C and 1.2 V

The figures hold at four corners of process, supply and temperature. Slow corners take the kit's
worst-case resistors and capacitors, and fast corners its best-case ones.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - tt
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - ss_hot
     - ss
     - 1.08 V
     - 125 C
     - worst case
   * - ss_cold
     - ss
     - 1.08 V
     - -40 C
     - worst case
   * - ff_cold
     - ff
     - 1.32 V
     - -40 C
     - best case

Coils and surroundings
----------------------

The three coils lie outside the drawn core and are lumped models in ``spice/surroundings.spice``. Each is
L in series with Rs, with Rp across both, which gives a Q of 10 at 3.1 and 8 GHz. With w1 = 2 pi 3.1 GHz and
w2 = 2 pi 8 GHz, Rs = 0.1 L w1 w2 / (w1 + w2), which is 1.40 ohm for each nH, and Rp = L (w1 + w2) / 0.1.
Rp also makes the noise of the coil's substrate loss. The values are those of ``spice/aruwa.spice``.

.. list-table::
   :header-rows: 1
   :widths: 12 28 20 20 20

   * - Coil
     - Between
     - L
     - Rs
     - Rp
   * - Ls
     - rfin and vss
     - 10 nH
     - 14.0 ohm
     - 6.97 kohm
   * - Lc
     - vdd and x
     - 20 nH
     - 28.1 ohm
     - 13.9 kohm
   * - Le
     - x and y
     - 8 nH
     - 11.2 ohm
     - 5.58 kohm

The benches drive rfin from a 50 ohm port through the bond wire model (0.5 nH and 0.1 ohm, with the pad's
50 fF at the die side) and load rfout with a 50 ohm port in parallel with 100 fF. Both ports sit behind
1 nF DC blocks, because neither pin is at 0 V.

Figures
-------

Every row of the specification and every row of the project's own is listed below, from one whole run of
``signoff run signoff/aruwa.toml`` made at commit c6144aa. Rows after trim use the code that the trim
search picks at the corner's process at 27 C and 1.2 V, and the corner's own temperature and supply then
apply. The table is written by ``make datasheet`` (``tools/datasheet.py figures``).

.. include:: datasheet/figures.rst

Curves
------

The curves are written by ``make datasheet`` from the runs that each picture names, with the commit and
the signoff version. Every run simulates the extracted cells with the coils attached, at one corner with no
mismatch samples (``--samples 0``).

.. figure:: datasheet/s21.png

   S21 after trim at the four corners, each at its own temperature and supply, from ``signoff sim
   signoff/aruwa.toml sparam --corner C --samples 0``. The band, the limit of 7 dB in it and the trimmed
   gain of 10 dB at 6 GHz are marked. The legend gives each corner's trimmed code.

.. figure:: datasheet/s11.png

   S11 after trim at the four corners, from the same runs as S21, with the limit of -7 dB in the band.

.. figure:: datasheet/nf.png

   NF after trim at the four corners, from ``signoff sim signoff/aruwa.toml noise --corner C --samples 0``,
   with the limit of 5 dB and the stretch limit of 4 dB at tt.

.. figure:: datasheet/trim.png

   S21 at 6 GHz at every code, at 27 C and 1.2 V, from the trim bench at the process corners tt, ss and ff
   (``signoff sim signoff/aruwa.toml trim``, run at the corners tt, ss_hot and ff_cold) and at the skewed
   corners sf and fs (``signoff sim tools/crossings.toml trim``). The circles mark the codes that the trim
   search picks.

Gain trim
---------

The code is chosen once for each die at production test, at 27 C and 1.2 V, by ``trim/aruwa_trim.tcl``.
The tester applies a code on trim3 to trim0, measures S21 at 6 GHz and writes its readings to a file, one
``code gain_db`` pair a line, in any order, with ``#`` comments allowed. The procedure reads code 8 first and
then bisects the range towards 10 dB, so it needs at most five readings and reads no code twice. It picks the
code whose gain lies nearest 10 dB, the lower one on a tie, and writes that code to the code file.

::

   tclsh trim/aruwa_trim.tcl --tester readings.txt --out code.txt [--target 10]

On success it prints ``code``, ``gain6_db`` at that code, ``gain6_untrimmed_db`` at code 8 and the number of
``readings``. The file must hold a reading at every code that the search visits, and a tester that reads all
16 codes can always be used. A missing or garbled reading, or a higher code that reads more than 0.2 dB below
a lower one, stops the search with exit status 1 and one line on stderr. No code file is written then, and
an existing one is left as it was. Bad arguments print the usage and exit with status 2.

The trim, sparam, noise and supply benches run the same search on readings from ngspice, so every figure
after trim in this datasheet uses the code that production test would write.

Behavioural model
-----------------

``model/aruwa_lna.va`` is a small-signal model of the macro around its operating point with a third-order
term in each stage, compiled by OpenVAF (``make model`` writes ``build/model/aruwa_lna.osdi``). Its pins are
those of the macro, and it stands in for the subcircuit ``aruwa`` with the coils, so it drops into the same
fixture. It is written as the equations below, where v is a voltage against vss and the code is read from
trim3 to trim0, each pin being 1 above half of vdd.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Part
     - Equation
   * - input admittance at rfin
     - i_in = gin v(rfin) + cin dv(rfin)/dt + i_L, with lin di_L/dt = v(rfin)
   * - fold
     - x is i_in through a tank of conductance 1/rs, capacitance cfold and inductance lfold, so x = i_in at
       its resonance. The current into z is h0 c(x, k3).
   * - z
     - the stage's own conductance gz and capacitance cz to vss
   * - tail current
     - t = (dac_base + code) / (dac_base + 8)
   * - follower and DAC
     - the current into rfout is gm c(vgs, gm3 / gm) with vgs = v(z) - v(rfout), gm = gm8 t^gm_exp and
       gm3 = gm3_8 + gm3_slope (t - 1). cgs joins z and rfout, cgd joins z and vss, and go = go8 t^go_exp
       and co load rfout.
   * - input noise
     - a white current of density in_noise from rfin to vss
   * - c(u, k)
     - u + k u^3 for k of 0 or more. A compressive k takes the form s tanh(u / s) with s^2 = -1 / (3 k),
       whose third-order term is the same, because the plain cubic turns back and leaves the follower
       false operating points.

The model has no DC levels of its own (rfin and rfout sit at 0 V in it) and draws no supply current. Its
fit is exact at 6 GHz, and its band shape between 3.1 and 8 GHz is an approximation, whose edges the table
below sets beside those of the extracted cells.

The model bench (``benches/model.tcl``, the bench ``model`` of ``signoff/aruwa.toml``) fits the parameters
at each corner from block runs on the extracted cells, with aruwa_bias as its schematic, and nothing is
kept between benches.

- aruwa_stage with the coils, in the whole amplifier at code 8: the input admittance, the transimpedance to
  z and the impedance at z at 3.1, 6 and 8 GHz. The input admittance is met at 6 GHz and lin is taken by
  least squares over the other two points. The fold's share of the input current, the transimpedance over
  the impedance at z, sets h0, cfold and lfold. It rises across the band at every corner, so the fit gives
  no capacitance and a rise of first order (``doc/notes/model-fold-shape.md``). gz and cz are the
  admittance at z less the follower's own at code 8.
- aruwa_buffer with aruwa_dac and the bias, z driven from an ideal source: at each code, the tail current
  from the operating point, the gain into the fixture's load, the admittance at z, and the impedance at
  rfout with z held. These give gm, go, cgs, cgd and co at each code. dac_base comes from the line of tail
  currents, gm and go from power laws in t, and the capacitances are the means over the codes.
- Single 6 GHz tones on the transistors, each a run from the operating point read over 1 to 2 ns, at -45
  and -25 dBm of available power. The follower's block at codes 0, 5, 10 and 15, driven as the stage drives
  z, gives gm3 along the line in t. The whole amplifier at the trimmed code gives the compression of z and
  of p2, and k3 and gm3_8 are then set so that the model's own single tone compresses z and p2 as the
  transistors' does. In the amplifier the follower expands where its block alone compresses, because z's
  mean reaches g through Cc (``doc/notes/model-follower-in-situ.md``). The bench stops when the model misses
  either compression by more than a tenth.
- Noise at 6 GHz on the transistors at the trimmed code, referred to the source, sets in_noise so that the
  model's NF at 6 GHz matches.

The bench then runs the production trim search on the model at the corner's process, 27 C and 1.2 V, a
two-tone test on the model at the corner's own temperature and supply (5.95 and 6.05 GHz, -30 dBm of
available power per tone, the lower of the two third-order sides), and the S21 at 6 GHz of the model and of
the extracted transistors at all 16 codes.

.. include:: datasheet/model.rst

The same two tones into the extracted transistors (``make two-tone``, ``signoff sim tools/linearity.toml
two_tone --corner``, at tt and ss_hot at commit de14bed with the settled window of
``doc/notes/two-tone-settling.md``, at ss_cold and ff_cold at commit c6144aa) are read from 60 to 100 ns, because the transistors' bias moves for about 50 ns after the tones start. The model has no
bias network and reads the same IIP3 from 10 to 30 ns as from 60 to 100 ns at tt, so the model bench reads the
earlier window, and its figures below are those of the table above. The two sides of the transistors differ by
up to 3.4 dB, which the model's cubic terms do not carry. The model's single figure lies between them at tt,
above both at ss_cold and ff_cold (1.09 and 3.57 dB above the lesser), and at ss_hot 0.06 dB below the
lesser. The figures are for tones 100 MHz apart. With the tones closer together the transistors' upper side
reads lower, which the model does not carry.

.. list-table:: IIP3 at 6 GHz, model and extracted transistors
   :header-rows: 1

   * - corner
     - code
     - transistors, lower and upper side
     - transistors
     - model
   * - tt
     - 9
     - -2.32 and -3.75 dBm
     - -3.75 dBm
     - -3.18 dBm
   * - ss_hot
     - 15
     - -6.24 and -6.21 dBm
     - -6.24 dBm
     - -6.30 dBm
   * - ss_cold
     - 15
     - -4.91 and -5.30 dBm
     - -5.30 dBm
     - -4.21 dBm
   * - ff_cold
     - 4
     - -1.42 and -4.85 dBm
     - -4.85 dBm
     - -1.28 dBm

Where the model's fit is weak, its figures say so. At ff_cold cin comes out negative, because cin and lin
describe the imaginary part of the input admittance over the band rather than devices. The follower's laws
in t are fitted to M3 and the DAC as drawn.

.. figure:: datasheet/two_tone.png

   Output of the model into 50 ohm with two tones of -30 dBm at 5.95 and 6.05 GHz at the trimmed code at tt,
   from ``signoff sim signoff/aruwa.toml model --corner tt``.

Layout
------

aruwa_stage, aruwa_buffer and aruwa_dac are drawn by the Magic scripts in ``layout/``. The pictures are
written by ``make layout-png`` from the GDS that ``make layout`` builds, and each states the cell's size.

.. figure:: layout/aruwa_stage.png

   aruwa_stage: M1, M2, RL, Ce and the gate bypass capacitors.

.. figure:: layout/aruwa_buffer.png

   aruwa_buffer: M3 in its isolated p-well, Cc and Rb.

.. figure:: layout/aruwa_dac.png

   aruwa_dac: 48 cells in a common-centroid array, the reference and the decoupling capacitors.

Single bond wire
----------------

The figures assume the double bond. With one 1 nH wire of 0.2 ohm in its place, S11 reaches -6.80 dB in the
band and misses -7 dB, and S21 stays at least 8.29 dB, with the trim search at code 15. These figures are
from ``make s11-single-wire`` (``signoff sim signoff/aruwa.toml sparam_single_wire --corner tt``, the
extracted cells at tt) at commit c3d95d2.

Unmet rows
----------

These rows stand in ``signoff/pending``. Each figure is from the run named beside it.

.. list-table::
   :header-rows: 1
   :widths: 14 20 10 18 24 14

   * - Row
     - Figure
     - Limit
     - Best figure
     - Reason
     - Run
   * - s21_band
     - S21, 3.1 to 8 GHz, after trim
     - at least 7 dB
     - 6.21 dB at ss_hot, 8 GHz, code 15
     - The row also misses at 1.08 V and 125 C with typical and fast devices. The shortfall at 8 GHz appears
       at every process at 1.08 V and 125 C. At ss_hot the DAC's output conductance and capacitance at rfout
       cost about 1.8 dB against an ideal sink in the fourth layout attempt. Five attempts and the analysis
       are in ``doc/notes/layout-parasitics.md``.
     - ``signoff run signoff/aruwa.toml`` at c6144aa
   * - s21_band_mismatch
     - the same, 10 mismatch samples at ss_hot and ss_cold
     - at least 7 dB
     - 6.06 dB at ss_hot, sample 5
     - The shortfall of s21_band with the mismatch spread on top.
     - ``signoff run signoff/aruwa.toml`` at c6144aa
   * - trim_reach
     - reach up and down from the typical die's code, less 1 dB and half the largest step
     - at least 0 dB
     - -0.66 dB at tt
     - The typical die trims to code 9 with 0.50 dB of reach above it. The span of 2.32 dB at tt, which the
       steps at ss bound, is short of two reaches of 1 dB and half a step. Four attempts are in
       ``doc/notes/trim-reach.md``.
     - ``signoff run signoff/aruwa.toml`` at c6144aa
   * - follower_span
     - follower gain at 6 GHz, code 15 less code 0, at 27 C and 1.2 V, z driven from an ideal source
     - at least 2 dB
     - 1.65 dB at ff_cold, 1.87 dB at tt
     - The amplifier spans 2.05 dB at ff_cold, because the transimpedance at z also rises with code, which the
       follower alone does not see. Four attempts are in ``doc/notes/follower-span.md``.
     - ``signoff run signoff/aruwa_buffer.toml``, as recorded in ``signoff/pending``
   * - s21_wide (stretch)
     - S21, 3.1 to 10.6 GHz, after trim
     - at least 6 dB
     - -2.97 dB at ss_hot
     - S21 falls past 8.5 GHz, where the Le section stops carrying the fold current.
     - ``signoff run signoff/aruwa.toml`` at c6144aa

Two crossings of the ranges also miss the headroom that the plan asks of every device (50 mV over
saturation). At ff, 125 C and 1.08 V with best-case rppd, M2 is 89 mV into triode, because I2 of 1.12 mA
through the best-case RL puts z too close to y. At ss, 125 C and 1.08 V with best-case rppd, the vg2 sink
MNS is 13 mV into triode at codes 0, 8 and 15. Both figures are from ``make crossings``, as recorded in
``signoff/pending``.

At -40 C and 1.08 V the die of every crossing meets 7 dB in the band, but mismatch samples at ff, fs and tt
reach 6.81, 6.87 and 6.96 dB, because the cold boost is weakest at fast and typical dice. These figures are
from ``make crossings`` at commit c6144aa, as recorded in ``signoff/pending``
(``doc/notes/startup-release-at-cold.md``).

The follower's span from code 0 to 15 also stays under 2 dB at every crossing, least at 1.64 dB with
best-case rppd at ss, from ``signoff sim tools/crossings_buffer.toml follower`` at each crossing (README,
Crossings).
