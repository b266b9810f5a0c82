Design review
=============

The plan of ARUWA was reviewed before design by reviewers who had no part in it, working from the
requirements and the plan alone. They worked concrete cases by hand and reported faults that they could
show. A second reading of the revised plan added two cases on the trim range and the noise of the output
branch. The first circuit was then read and simulated against the plan, which gave cases 15 to 29, and the
repair that followed, which moved beyond the plan, was read by a reviewer who had no part in it (cases 30
on). A proposal to move M3 into an isolated p-well on rfout, with the well's junction modelled in aruwa_core
and a larger DAC reference, was then read against the specification and the plan before it was drawn
(cases 38 on). The behavioural model and its bench were read by a reviewer who had no part in them, with
their tests and one run of the model bench at tt (cases 54 on). Its own figures are exploration runs on extracted netlists edited by hand. The junction
figures in those cases come from ngspice 45 decks of the kit's isolbox model alone (``xiso rfout rfout 0
isolbox w=26u l=10u``, gmin of 1e-20, one thread), kept outside the project and called the isolbox decks
below, and no bench of the project was run for them. Every finding is listed below with the run or figure
that now covers it. A case whose part is not built yet says so, and its row stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - S11 with a single 1 nH bond wire at 8 GHz: +j50 ohm that no shunt network at rfin cancels for an
       input resistance below 40 ohm.
     - serious
     - The RF input is double-bonded (0.5 nH, 0.1 ohm, 50 fF pad). The input resistance is about 35 ohm
       and rfin carries about 0.19 pF with Ls of 10 nH. The single wire is a recorded sensitivity run.
     - Row s11_band at every corner (bench sparam). ``make s11-single-wire`` for the sensitivity case.
   * - 2
     - The pole at z was missing from the gain budget, which put 6 GHz gain 3 dB low.
     - serious
     - z carries only M2's drain, RL, Cc's top plate and the follower's bootstrapped input, about 80 fF.
       RL is 500 ohm, and the Le-Ce section (Le of 4.5 nH) peaks the fold near 8 GHz. The pole still
       costs gain at 8 GHz, and s21_band misses at ss_hot (5.38 dB) and stays open.
     - Rows s21_band and gain6_trimmed at every corner (benches sparam and trim).
   * - 3
     - NF was budgeted at 6 GHz only, while the choke's loss at 3.1 GHz and the output branch at 8 GHz
       raise it at the band edges at ss_hot.
     - serious
     - The noise bench sweeps the whole band and prints the share of F - 1 of each device group at the
       worst frequency, so that the budget is replaced by simulated figures.
     - Row nf_band at every corner (bench noise, figures noise_m1 to noise_other).
   * - 4
     - M2's gate bias referred to vdd ignores the drops across Lc and Le, which are larger than M2's
       overdrive, so I2 collapses. M1's source has the same fault through Ls.
     - serious
     - vg2's replica is fed from the DC level of x through an rppd of the replica ratio times Le's
       resistance. vg1's replica has an rppd at its source that carries Ls's drop.
     - Rows function_typical and function (bench function prints i1_ma and i2_ma at every corner: 3.88
       and 0.89 mA at tt, 3.00 and 0.61 mA at ss_cold).
   * - 5
     - The trim span was short and lopsided with a follower in strong inversion.
     - serious
     - The tail runs from 1.98 to 6.93 mA (6 base units and 15 code units of 0.33 mA), where the
       follower's gain still follows its current. The span is 2.2 to 2.7 dB at the four corners.
     - Row trim_span (span_db at least 2 dB) and gain6_trimmed at every corner, gain6_trimmed_mismatch.
   * - 6
     - The lowest tail current could not carry the output swing at the 1 dB compression point at ff_cold.
     - serious
     - Not fixed in this form. Code 0 carries 1.98 mA at typical, because a larger base current shrinks
       the trim span (case 13). The model bench puts IIP3 at -3.39 dBm at ff_cold (code 4) and -6.30 dBm at
       ss_hot, the least, and -3.40 dBm at ff_cold and code 0.
     - Row iip3 (bench model), and the fault dac_reference_msb, which takes every DAC current to an eighth and
       fails iip3 at ss_cold.
   * - 7
     - The follower bias ran out of supply at ss_cold, 1.08 V, code 15.
     - serious
     - vb is built from a replica of M3 whose current follows the code, with its source held at the rfout
       level by a follower loop. rfout is 0.26 to 0.28 V at tt but falls to 0.19 V at the slow corners and
       code 15, where vb comes within 0.04 V of vdd. This case is still open.
     - Row function at ss_cold (bench function), ``make crossings``, and the pending row vb_headroom.
   * - 8
     - M2 left saturation at the compression point with worst-case rppd.
     - moderate
     - z sits at 0.44 V at tt, 0.42 V at ss_hot and 0.33 V at ss_cold, because I2 falls with worst-case
       rppd. The model bench's single tone at -25 dBm compresses z by 0.06 to 0.13 dB over the corners. A tone
       at the compression point itself is not run.
     - The model bench's single tones (stage_compression_db) and row iip3.
   * - 9
     - A tiny top step made good dice fail the search on a tester with 0.05 dB repeatability.
     - moderate
     - Only a reversal of more than 0.2 dB stops the search. A smaller one is a flat step.
     - Trim tests with reversals of 0.19 and 0.21 dB.
   * - 10
     - The start-up figure was timed from the start of a 10 us ramp.
     - moderate
     - settle_us is timed from the end of the ramp.
     - Row startup (bench startup) and the fault startup_disconnected.
   * - 11
     - A 6 GHz tone through power-up exceeds the bench's time budget.
     - moderate
     - The tone starts at 3 us, once the bias has settled, and no global maximum step is set.
     - The bench times of each CI run.
   * - 12
     - The trim procedure's fault arrived later than the procedure.
     - moderate
     - The fault and the tests come with the procedure.
     - Fault trim_stops_early.
   * - 13
     - The DAC range of 5.0 to 9.05 mA gives about 1.3 dB of trim with M3 in strong inversion, and no row
       checks the span. With 8 base units the first cut spanned 1.47 to 1.86 dB.
     - serious
     - The base current is 6 units and the code adds up to 15 units of 0.33 mA, for a span of 2.2 to
       2.7 dB at 6 GHz. The span is held by a row of the project's own.
     - Row trim_span at every corner (bench trim, figure span_db).
   * - 14
     - The noise budget gave the follower and the DAC about a fifth of their real noise. A DAC of 58 mS
       alone adds 0.29 to F - 1.
     - serious
     - The DAC units run at the lowest gm per ampere that rfout's headroom allows, and the noise bench
       prints the DAC's own share: 0.13 of F - 1 at tt and 0.57 at ss_hot. nf_band misses at ss_hot and
       stays open.
     - Row nf_band (bench noise, figure noise_dac).
   * - 15
     - The bias let the gain fall with temperature: the reference current fell from 9.0 to 8.6 uA from tt
       to ss_hot, and 125 C alone cost 1.37 dB of S21 and added 1.19 dB of NF at 8 GHz.
     - serious
     - A constant-gm reference (1 um NMOS, K of 4) whose resistor is the same rppd as RL. Its current
       rises 40% from 27 to 125 C, and M1, M2 and the DAC follow it through replicas at their own
       current density.
     - Rows s21_band and nf_band at ss_hot, and i1_ma and i2_ma of the function bench at every corner.
   * - 16
     - Devices left saturation at 1.08 V: the DAC units, the vb mirror, the vg2 sink, M1's replica source
       and the reference diode, by 11 to 128 mV.
     - serious
     - Every MOS but the switches and the start-up devices keeps 50 mV over its saturation voltage at every
       corner and at codes 0, 8 and 15. The headroom bench reads each device's margin from the model and
       names the least.
     - Row headroom (bench headroom, figure margin_mv).
   * - 17
     - The coil model set the bias: R = omega L / Q at 6 GHz, used at dc too, dropped 0.20 V across Lc,
       gave a Q of 5.2 at 3.1 GHz and fixed M1's current through Ls's resistance.
     - serious
     - L with a series and a parallel resistor for a Q of 10 at 3.1 and 8 GHz. M1's replica carries 50 times
       Ls's real drop of 14 ohm. The old and the new model are compared in doc/notes/coil-model.md.
     - Every row. doc/notes/coil-model.md for the recorded run.
   * - 18
     - S11 was read through the 20 pF port blocks, which cancelled part of the input's reactance and read
       0.5 to 1.1 dB low.
     - serious
     - Every bench uses 1 nF blocks (benches/ports_sparam.spice and benches/ports_noise.spice). Idle current
       is read 4 us after the blocks have settled.
     - Row s11_band (bench sparam).
   * - 19
     - The follower stack did not fit 1.08 V: vb sat 35 to 40 mV under vdd at the slow corners and code 15,
       and the gain peaked at code 11 at ss_hot.
     - serious
     - The follower's gate is biased at vdd through Rb, so rfout sits one vgs of M3 under the supply and no
       device sources vb. This moves beyond the plan, and doc/notes/follower-gate-at-vdd.md records why.
     - Rows headroom and gain_rise (bench sparam, figure gain_rise_db).
   * - 20
     - The output branch and M2 dominated the noise at ss_hot: F - 1 of 3.04 at 8 GHz.
     - serious
     - The fold is retuned (case 25) and the DAC cells are short and narrow. F - 1 at ss_hot is 1.60 on the
       schematic (M1 0.46, M2 0.25, RL 0.21, DAC 0.32, M3 and Rb 0.20) and 1.88 on the extracted cells,
       where every die at code 15 raises the DAC's share to 0.48.
     - Row nf_band and the noise bench's shares (figures noise_m1 to noise_other).
   * - 21
     - The trim's centring rules conflicted: with a tail linear in code and a follower whose gain flattens,
       a 2 dB span leaves the typical die little reach above it.
     - serious
     - On the schematic a base of 8.5 LSB held the largest step under 0.35 dB, and the typical die trimmed
       to code 9 with 0.49 dB of reach up after three attempts (doc/notes/trim-reach.md). On the extracted
       cells the base is 9 LSB, the steps hold at 0.34 dB and the span at 2.05 dB, but the typical die
       trims to code 15, so the code and reach rows stay open after three attempts on the extraction.
     - Rows trim_code, trim_reach, trim_steps and trim_span (bench trim).
   * - 22
     - The S21 budget at ss_hot did not close: the pole at z alone drooped 1.6 to 2.0 dB from 6 to 8 GHz.
     - serious
     - Cx removed, Le 9 nH, Lc 17 nH, M1 at 5.2 mA, M3 80 um. The schematic read 7.28 dB at ss_hot with
       a droop of 1.53 dB from 6 to 8 GHz. The extracted cells read 5.81 dB after four attempts on them,
       the last of which found the DAC's output conductance at rfout, and the row stays open.
     - Row s21_band (bench sparam, figure droop_db), doc/notes/ss-hot-rows.md and
       doc/notes/layout-parasitics.md.
   * - 23
     - The gain row was not run at the skewed process corners sf and fs.
     - serious
     - ``make crossings`` runs the trim bench at sf and fs at 27 C and 1.2 V, and the headroom bench there at
       -40 C and 1.08 V.
     - The crossing run recorded in the README.
   * - 24
     - The vb replica loop's stability was not shown.
     - serious
     - The loop is gone with the vb replica (case 19). The reference's own loop is positive feedback and is
       stable while its gain stays below 0 dB. The loop bench opens it at MNB's gate and reads -4.6 to
       -5.2 dB at every corner.
     - Row reference_loop (bench loop, figure loop_gain_max_db).
   * - 25
     - The fold was tuned the wrong way for the top of the band: with Le of 4.5 nH and Cx of 45 fF, S21
       drooped 1.9 dB from 6 to 8 GHz at ss_hot and M2 saw about 45 ohm at its source.
     - serious
     - Cx removed, Le 9 nH, Lc 17 nH, Ce the smallest cap_cmim. M2's share of F - 1 at ss_hot is 0.34.
     - Rows s21_band and nf_band, the sparam bench's droop_db.
   * - 26
     - The function bench read its tone as it started, 0.05 dB higher than 8 ns later.
     - moderate
     - The tone is read from 10 to 12 ns after it starts.
     - Rows function_typical and function.
   * - 27
     - Parasitics were missing from the schematic: M2's n-well on y and the cap_cmim plates' capacitance to
       the substrate.
     - moderate
     - aruwa_stage and aruwa_buffer are drawn, and every row is simulated from their extraction. An
       estimate of 22 fF for M2's n-well stood in until then.
     - Every row, with the layout keys in signoff/aruwa.toml.
   * - 28
     - A start-up bleeder was added for the planted fault's sake.
     - moderate
     - Removed. Without MSU the reference stays off for 20 us at ss_cold, so the fault is still caught, and
       it starts from leakage in 1.7 to 4 us at the other corners (doc/notes/reference-self-start.md).
     - Row startup and the fault startup_disconnected.
   * - 29
     - Figures of the plan were wrong: Le's resistance, the Lc resonance, the level of z and the rfout
       block's settling.
     - moderate
     - The figures in the README and the notes come from the named runs of the repaired design. z sits at
       0.45 V at tt (I2 of 0.69 mA through 650 ohm).
     - The README's results.
   * - 30
     - Slow dice with ordinary mismatch missed S21 of 7 dB after trim: at ss with worst-case passives, 7 of
       40 mismatch seeds trimmed to code 15 and read 6.54 to 6.99 dB at 8 GHz. Single small devices set
       the spread: the DAC's one-finger reference (9.1%), the reference's MNA (5.5%) and the one-finger
       replicas of M1 and M2 (4.3% and 4.7%).
     - serious
     - MNA and MNB are four times larger, the replicas of M1 and M2 have two fingers each and the DAC's
       reference two cell fingers. The untrimmed gain's spread over the ten typical samples fell from a
       sigma of 0.37 to 0.27 dB on the schematic. A row of the project's own holds S21 over the band
       under mismatch at the slow corners.
     - Row s21_band_mismatch (bench sparam, 10 samples at ss_hot and ss_cold).
   * - 31
     - The trim range sat off centre and short: 0.54 dB of reach above the typical die, and a span of
       1.95 dB at ss with best-case passives (crossing ss_bcs).
     - serious
     - Not fixed. The follower's gain flattens at the top codes (doc/notes/trim-reach.md), and on the
       extracted cells the typical die trims to code 15.
     - Rows trim_code, trim_reach and trim_span, and the crossing run.
   * - 32
     - The drawn cells no longer matched the repaired schematics, so LVS and ``make check`` failed.
     - serious
     - The three cells are redrawn to the repaired schematics, the stage and buffer with their RF
       couplings cut (rfin to x 9.0 fF, y to z 5.8 fF, a shield under Cc on rfout).
     - The drc, lvs and pex checks of signoff/aruwa_stage.toml, aruwa_buffer.toml and aruwa_dac.toml.
   * - 33
     - M2 kept only 26 mV over its saturation voltage at ff, 125 C, 1.08 V with best-case rppd, because
       the reference current goes as the inverse square of the rppd and z sits at I2 RL.
     - moderate
     - Not fixed. The case is a crossing and is listed in signoff/pending.
     - The headroom bench in ``make crossings`` (corner ff_hot_low).
   * - 34
     - At ss with best-case passives, 125 C and 1.08 V the DAC cells had -10 mV of margin at code 15, and
       the 6 GHz gain peaked at code 9.
     - moderate
     - The corner is added to the crossings (ss_hot_bcs). Its figures stand in the README.
     - ``make crossings``.
   * - 35
     - The band edge had no room for the drawn cells: 7.28 dB at ss_hot on the schematic against the
       plan's 7.7 dB.
     - moderate
     - Not closed. On the extracted cells S21 at ss_hot falls further (doc/notes/layout-parasitics.md).
     - Row s21_band.
   * - 36
     - The follower's gate bias departs from the specification's "near 0.85 V", and nothing recorded why.
     - moderate
     - The README states the bias (vdd through Rb) and its reason, as doc/notes/follower-gate-at-vdd.md
       does. The datasheet will state it too.
     - The README's ports and design sections.
   * - 37
     - The pending list and the benches were out of date: rows under which nothing failed, circuits that
       were gone, and no headroom or reference loop bench.
     - moderate
     - signoff/pending is rewritten from the runs, and the headroom and loop benches are in
       signoff/aruwa.toml with their rows.
     - Rows headroom and reference_loop.
   * - 38
     - The isolated well still misses s21_band and trim_reach. At ss_hot and 8 GHz the exploration read 6.47 dB
       at code 15, but the row is judged at the code that the search picks at ss, 27 C and 1.2 V, where code 15
       now reads 10.06 dB, so the ss die can trim lower and read less. The tt die trims to code 7 with 0.74 dB
       of reach up, short of the 1 dB that trim_reach needs before half a step is added.
     - serious
     - The proposal closes trim_code alone. Its figures must come from the sparam and trim benches with their
       own searches on the drawn well, and it counts as a further recorded attempt on s21_band and trim_reach,
       which stay in signoff/pending until a run meets them. Landed as the fifth layout attempt: ``signoff run
       signoff/aruwa.toml`` reads s21_band 6.21 dB at ss_hot, where the ss die trims to code 15, trim_code 9 and
       trim_reach -0.66 dB. s21_band and trim_reach stay in signoff/pending.
     - Rows s21_band, s21_band_mismatch, trim_code and trim_reach (benches sparam and trim).
   * - 39
     - No noise figure was given for the change. nf_band at ss_hot has 0.41 dB left (4.59 dB), the DAC already
       has the largest share of F - 1 there (0.48 of 1.88), and a reference 14% larger raises the DAC's gm and
       its noise current at every code.
     - serious
     - Run the noise bench at every corner with the change and compare the DAC's share at ss_hot with 0.48. If
       the row loses its margin, the reference stays at 63 uA and the well is taken alone. Run: nf_band reads
       4.69 dB at ss_hot, with the DAC's share 0.50 of F - 1 = 1.94, so the reference stays at 72 uA.
     - Row nf_band and the noise bench's shares (figure noise_dac).
   * - 40
     - With the reference at 72 uA (MPI of 16 fingers) the DAC keeps 55 mV over saturation at ss_hot and code 15
       against the headroom row's 50 mV, with no mismatch. The crossing ss_hot_bcs was already 9 mV into triode
       at MNS and had put the DAC at -10 mV (case 34). The largest step of 0.335 dB at ss and the span of 2.02
       dB at ff lie within 0.015 and 0.02 dB of their rows.
     - serious
     - Before the reference is raised, run the headroom bench with mismatch samples at ss_hot and rerun the
       crossings ss_hot_bcs and ff_hot_low. gain_rise at ss_hot shows whether the gain still rises up to the
       trimmed code once the DAC sits nearer triode (case 19). Run: headroom 55 mV at ss_hot (a DAC cell at code
       15), trim_steps 0.34 dB, trim_span 2.05 dB at ff_cold, gain_rise 0.020 dB at ss_hot, and ``make
       crossings`` again. The headroom bench was not run with mismatch samples.
     - Rows headroom, gain_rise, trim_steps and trim_span (benches headroom, sparam and trim), and ``make
       crossings``. Headroom under mismatch is not covered.
   * - 41
     - The dummies of M3 have gate, source and drain tied to the substrate ring on vss
       (layout/aruwa_buffer.tcl). In a p-well on rfout their N+ is forward biased by rfout, a diode into vss and
       the emitter of an NPN whose collectors are the deep n-well below and M3's drain on vdd beside it. A deck
       of the same kind with the kit's dantenna model standing in for their 2.4 um2 of diffusion reads 29 nA at
       0.45 V and 125 C, and 31 nA at 0.65 V and 27 C. The exploration moved M3's bulk alone.
     - serious
     - Tie the dummies to rfout, replace the p+ ring on vss around M3 by a p-well tap ring on rfout, and draw
       the substrate ring outside the n-well ring. The kit's Magic rules leave the area under the deep n-well
       out of the substrate, so the p-well inside the box must be drawn such that M3 and the dummies extract
       with their own bulk net, and the schematic gives M3's bulk as rfout so that LVS shows it. Done: the
       dummies, the p-tap ring and the n-well ring are on rfout, the substrate ring on vss lies outside the deep
       n-well, and the schematic gives M3's bulk as rfout.
     - The lvs check of signoff/aruwa_buffer.toml (3 devices and 4 ports match; the extraction gives every
       finger of M3 and both dummies their bulk on rfout).
   * - 42
     - Magic's IHP extraction rules give no capacitance from a well to the substrate (left as TBD in the kit's
       deck), and the README lists y with 3.9 fF to vss, so the n-well of M2 on y appears in no extracted run
       since case 27 dropped its 22 fF estimate. A deck of the same kind with the kit's nBuLay-to-substrate
       junction (ddnwpsub) as a proxy for that well of 21.2 by 7.9 um, under which the kit generates nBuLay
       because it is wider than 3 um, reads 32 fF near 1.0 V and 27 C at y, where Ce is 6.3 fF and Le sets the
       fold's upper peak. Modelling the junction on rfout and not this one leaves the two wells inconsistent.
       This was read from the kit's rules and the README, and no extracted netlist was opened.
     - serious
     - Model every well junction that Magic drops in the same way, y first, and retune the fold and rerun the
       ss_hot rows with it before the follower change is judged. Done: aruwa_core models M2's n-well on y with
       the kit's isolbox model, both inner terminals on y, and Lc went to 20 nH with the reference at 72 uA to
       win the gain back (doc/notes/isolated-follower.md).
     - Rows s21_band, s11_band and nf_band at every corner, and tools/well_check.py in ``make rules``.
   * - 43
     - The deep n-well brings kit rules that neither the buffer's script nor the project's checks cover yet.
       NBL.a to NBL.f set a width of 1.0 um, 1.5 um of space on the same net, 3.2 um of p-well to nBuLay and 2.2
       um to an n-well on other nets, and 1.0 and 0.5 um to unrelated N+ and P+. nmosi.b to nmosi.d set a 1.24
       um enclosure of the isolated p-well's active, 0.39 um from the n-well to that active and an unbroken ring
       of 0.62 um. Magic checks nmosi.b to nmosi.d in its full style alone and has NBL.c commented out, while
       tools/magic_drc.tcl runs the default style, drc(fast). The kit generates nBuLay under any n-well wider
       than 3 um, so the wells of M2 and of the DAC's switches count at the top level.
     - moderate
     - Draw the box to these spacings from variables in layout/aruwa_buffer.tcl, with nBuLay at least 2.2 um
       inside the cell's edge so that a neighbour whose n-well reaches its own edge still passes. Run Magic's
       DRC in its full style on aruwa_buffer, and rerun the area row (1209 of 1550 um2). The kit's KLayout deck
       in signoff's drc check passes the cell, with NBL.e, NBL.f and nmosi.b run. Magic's DRC in its full
       style, run once on the three cells, reports no nmosi or NBL error but flags MIM.e at every cap_cmim,
       the generator's own included, which the kit's KLayout deck passes, so the gate keeps the default style.
     - The drc check and area row of signoff/aruwa_buffer.toml (1174 of 1550 um2). Magic's full style is not
       a gate.
   * - 44
     - The kit's isolbox model is marked as an initial model without statistics, for reverse bias only and
       without bipolar action, from -40 to 125 C. The ss and ff corners and the mismatch runs therefore see the
       typical junction. With both terminals on rfout only its nBuLay-to-substrate part acts. The isolbox decks
       read 50.6, 46.9 and 44.2 fF at 0.25, 0.45 and 0.65 V and 27 C, 47.9 to 40.1 fF at 125 C and 45.6 to 40.8
       fF at -40 C, about two thirds of it from the box's edge. The model's xd, left at 0 in the proposal,
       scales that edge term, and xd of 1 and 2 um reads 32.6 and 27.4 fF at 0.25 V and 27 C. The decks confirm
       the reason for tying the deep n-well to rfout, because on vdd it leaves 168 fF on rfout at 8 GHz, 125 C,
       0.25 V and a supply of 1.08 V.
     - moderate
     - Keep xd at 0, the largest capacitance, unless the drawing has the feature that xd describes (the model
       ties its range to the width of the PWell block), and say so beside the instance. Since no corner moves
       the junction, one sparam run at ss_hot with a larger box shows what a spread of it costs. xd stays at 0,
       which gives the largest capacitance, and aruwa_core says that the model stands in for the junctions.
     - The isolbox decks of this review. The sensitivity run with a larger box is not covered yet.
   * - 45
     - The instance in aruwa_core is typed by hand as w=26u l=10u while layout/aruwa_buffer.tcl draws the box,
       so a later change to M3 moves the junction with nothing to flag it. The follower block bench simulates
       aruwa_buffer without aruwa_core, so it and the model fitted to it lose 40 to 51 fF at rfout that the
       amplifier's rows carry.
     - moderate
     - The layout script writes the box's w and l to a SPICE include that aruwa_core and the follower bench both
       read. The instance stays out of the aruwa_buffer schematic, because Magic's IHP extraction has no isolbox
       device and netgen would find it unmatched. The README states that it models a junction and is no designed
       device, since M3 itself stays an sg13_lv_nmos (the kit extracts an NMOS in an isolated p-well as one).
       Done otherwise: tools/well_check.py, run by ``make rules``, fails when the isolbox sizes in aruwa_core
       differ from the outer edge of the drawn n-wells, and the follower bench includes aruwa_core's junction on
       rfout.
     - ``make rules`` and tests/run_well_tests.py, and row follower_span of signoff/aruwa_buffer.toml.
   * - 46
     - The exploration tied M3's bulk straight to rfout, but the isolated p-well reaches its taps through about
       3 kohm per square (the figure that the kit's Magic rules give for nmosi), and the project extracts
       capacitance alone. M3's drain junction drives current through that resistance at 8 GHz, so part of the
       body effect returns at the band edge, and the resistance's thermal noise reaches rfout through gmb. With
       taps along both long sides of M3's 19 um row it is near 100 ohm by hand.
     - moderate
     - Put p-well taps along both long sides of the row, and run the sparam and noise benches once at ss_hot
       with M3's bulk reaching rfout through the resistance taken from the drawing. The p-tap ring surrounds M3
       on all sides. The well's resistance is not simulated.
     - Not covered yet.
   * - 47
     - With the p-well and the deep n-well both on rfout, the vertical PNP (p-well, deep n-well, substrate) has
       emitter and base shorted, and the path from the p-well through the deep n-well and the substrate to an N+
       region on vss fires only if the taps let the p-well rise about 0.6 V over the n-well ring, which the
       ring's small current does not allow. The risk is a negative rfout, which forward biases the deep n-well
       into the substrate and makes it the emitter of a lateral NPN into nearby n-wells (M2's on y, the DAC's on
       vdd). The isolbox decks read 0.25 nA at -0.3 V and 27 C, and 0.59 uA at -0.3 V and 3.1 uA at -0.4 V at
       125 C. The kit's model has no bipolar action to show the rest.
     - moderate
     - Keep the substrate ring on vss between the box and the other cells, keep NBL.d, and keep LU.b in the
       isolated p-well with its own taps on rfout. The datasheet states that rfout must never be driven below
       vss.
     - Not covered yet. No bench drives rfout below vss.
   * - 48
     - rfout gains two junctions that it did not have. The p-well to M3's drain conducts when rfout rises a
       diode drop above vdd, and the deep n-well to the substrate conducts when rfout falls below vss. Neither
       is a qualified ESD device, and the isolbox model holds for reverse bias only. rfout is an internal node
       into the mixer, but a test pad on it would take a zap through these junctions and M3.
     - moderate
     - The datasheet states that rfout has no ESD protection of its own, and that a pad on rfout needs the kit's
       ESD diodes outside the macro.
     - Not covered yet.
   * - 49
     - The change moves beyond the plan with no note. The plan surrounds M3 with substrate ties, its aruwa_core
       holds only the leaf cells and wire loads, and its ports table gives rfout as 0.2 to 0.35 V. The README
       gives rfout as 0.25 to 0.65 V with M3's body on vss and iref as 63 uA. The proposal still quotes that
       range, although rfout rises once the body effect goes. The ports, supply and temperature range are
       unchanged.
     - moderate
     - A note in doc/notes records the isolated well, the tie of both wells to rfout, the junction's model and
       the reference, as doc/notes/follower-gate-at-vdd.md does for the gate bias. The README's ports, design
       and layout sections take the new rfout range from runs at every corner and the crossings. Done:
       doc/notes/isolated-follower.md, and the README's design, ports and layout sections. The rfout range of
       0.26 to 0.67 V comes from exploration decks at the four corners at codes 0 and 15.
     - The README and doc/notes/isolated-follower.md. No bench prints the rfout level yet.
   * - 50
     - rfout gains 40 to 51 fF, and a source follower with a capacitive load shows a negative input resistance
       at high frequency. K was 90 at its worst on the extracted cells, so the margin is large.
     - minor
     - Rerun the stability bench at every corner and all 16 codes with the instance in aruwa_core. Run: K is 73
       at its worst, at ss_hot.
     - Row stability_k (bench stability).
   * - 51
     - The isolated well starts from zero with the supply and follows rfout, so it adds no state to start-up.
       The macro has no power-down pin, and when the supply collapses the well follows rfout down. A load-side
       block whose bias collapses first can push rfout below vss, as it could push M3's source before, now into
       a larger junction (case 47).
     - minor
     - None beyond case 47. The startup bench carries the junction once the instance is in aruwa_core.
     - Row startup and the fault startup_disconnected (bench startup).
   * - 52
     - The deep n-well leaks from rfout into the substrate at 125 C, beside the DAC.
     - minor
     - None needed. The isolbox decks read 0.42 nA at 125 C from 0.25 to 1.32 V, 3.4 fA at 27 C and nothing
       measurable at -40 C. gmin is set to 1e-20 in them, because the default of 1e-12 S across each of the
       model's four diodes reads about 1 pA by itself. The leakage is 2e-7 of the DAC's 1.81 mA at code 0 at
       ss_hot, it moves rfout by about 20 nV, and its shot noise is about 1e-14 A per root hertz, so a
       leakage a hundred times the model's would change nothing.
     - The isolbox decks of this review.
   * - 53
     - With the bulk on vss, substrate noise reached rfout mainly through M3's body (gmb, flat with frequency).
       The isolated well removes that path, and the deep n-well couples the local substrate to rfout through 40
       to 51 fF instead, about 550 ohm at 6 GHz against 17 to 25 ohm at rfout (the port and 1/gm of M3). By a
       hand estimate (gmb a fifth of gm, gm of M3 20 to 40 mS) the coupling falls from about -18 to -20 dB to
       about -27 to -30 dB at 6 GHz, but it rises with frequency, and no bench models the substrate.
     - minor
     - None in the design. The substrate ring beside the box is tied to vss on a wide path, and the datasheet
       gives the coupling as an estimate.
     - Not covered yet.
   * - 54
     - The single tones that set k3 and gm3 were read 0.5 to 1.5 ns after a large tone started within a small
       one. At tt and code 9 the compression of z then rose from 0.072 dB in that window to 0.148 dB by 60 ns,
       and the model's IIP3 with k3 from the later windows fell from -6.47 to -8.52 dBm. The large tone's own
       start read +0.004 dB with a linear drive.
     - serious
     - The small and the large tone are two runs from the operating point read over the same window, so their
       starts cancel. The window stays early, because the states that move later (Rb and Cc, 10 ns) cannot
       follow two tones' 100 MHz beat either. The model's two tones now read -3.18 dBm at tt against -3.75 dBm
       on the transistors, read once their bias has settled (doc/notes/model-tone-from-zero.md,
       doc/notes/model-follower-in-situ.md, doc/notes/two-tone-settling.md).
     - Row iip3 (bench model) and ``make two-tone``.
   * - 55
     - Nothing held the model's nonlinearity. With both cubic terms at zero the model's two tones printed
       +36.7 dBm from numerical noise, and a tanh scale of sqrt(-1/k) in place of sqrt(-1/(3k)) gave -1.74
       dBm, and both would have met the row.
     - serious
     - The model bench stops when the model's single tone misses the transistors' compression of z or of p2
       by more than a tenth, and the two-tone measurement fails when a product is not ten times the line
       midway between the tones. A test compiles the model and recovers k3 and gm3 from its own compression.
     - Row iip3 (bench model) and tests/run_model_tests.tcl.
   * - 56
     - A factor of 2 in the source amplitude, or a flipped sign of cgs in the follower's cubic, passed every
       test; the first would have made the model's IIP3 6 dB optimistic.
     - moderate
     - Tests hold the amplitude of -30 dBm behind 50 ohm to 0.02 V, and recover gm3 from a follower with cgs
       and a complex gain, integrated by backward Euler. Both slips now fail them.
     - tests/run_model_tests.tcl.
   * - 57
     - k3 from z counted the follower's loading of z twice, since the transistors' z already carries it: the
       model compressed z by 0.081 dB against 0.072 dB.
     - minor
     - k3 and gm3 at code 8 are set so that the model's single tone compresses z and p2 as the transistors'
       does, from three points on which both are near linear.
     - Row iip3 (bench model), model_stage_compression_db and model_output_compression_db.
   * - 58
     - The datasheet included a model table that no commit held, and its figure table still gave iip3 and
       model_agreement as not built.
     - moderate
     - Both tables are written by ``make datasheet`` (``tools/datasheet.py figures`` and ``model``) from the
       whole run at 4e714c6 and committed with the plots.
     - doc/datasheet.rst and tests/run_datasheet_tests.py.
   * - 59
     - The model's follower deck included the DAC's and the bias's schematics after the netlist that already
       defined them, so ngspice kept the extraction only by its first-definition rule.
     - minor
     - The deck includes the configuration's netlist alone.
     - The model bench's follower deck.
   * - 60
     - The datasheet called the model's band shape an approximation without a figure. At tt and code 9 the
       model reads 11.02 and 8.38 dB at 3.1 and 8 GHz against 12.05 and 8.17 dB on the transistors.
     - minor
     - The model bench prints S21 at the band's edges and the largest S11 for the model and the transistors at
       the trimmed code, and the datasheet's model table gives them at every corner.
     - doc/datasheet/model.rst.
   * - 61
     - At -40 C MSS could not beat MSP, so MSU sank 21% of the reference current at ss_cold, where S21
       met only through it.
     - moderate
     - MSS is two MNA, and a cold boost of iref holds S21.
     - Row startup_release, fault startup_release_weak.
   * - 62
     - The documents named ss_hot alone where S21 misses in band, though typical and fast dice miss at
       1.08 V and 125 C too, and gave IIP3 without the tones' spacing.
     - minor
     - The documents say both.
     - signoff/pending, README.md and doc/datasheet.rst.
