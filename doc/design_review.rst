Design review
=============

The plan of ARUWA was reviewed before design by reviewers who had no part in it, working from the
requirements and the plan alone. They worked concrete cases by hand and reported faults that they could
show. A second reading of the revised plan added two cases on the trim range and the noise of the output
branch. The first circuit was then read and simulated against the plan, which gave cases 15 to 29, and the
repair that followed, which moved beyond the plan, was read by a reviewer who had no part in it (cases 30
on). Every finding is listed below with the run or figure that now covers it. A case whose part is not built
yet says so, and its row stands in ``signoff/pending``.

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
       the trim span (case 13). IIP3 at ff_cold and the low codes waits for the model.
     - Row iip3, pending until the model is built.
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
       rppd. The swing at the compression point is not simulated yet.
     - The model's compression runs, pending until the model is built.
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
