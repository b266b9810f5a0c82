Design review
=============

The plan of ARUWA was reviewed before design by reviewers who had no part in it, working from the
requirements and the plan alone. They worked concrete cases by hand and reported faults that they could
show. A second reading of the revised plan added two cases on the trim range and the noise of the output
branch. Every finding is listed below with the run or figure that now covers it. A case whose part is not
built yet says so, and its row stands in ``signoff/pending``.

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
