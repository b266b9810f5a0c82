# The start-up never let go at -40 C

MSS, whose gate is ngate, must pull the start-up node down against the weak pull-up MSP once the reference
runs. It was 2 um by 0.13 um, and at -40 C its threshold lies above ngate (0.46 V at ss_cold), so it sank
0.44 uA, no more than MSP gives. The node rested at 0.62 V and MSU kept sinking 2.77 uA from pgate while MPB
carried 13.1 uA. The reference therefore ran 62% above its own loop's 8.1 uA at ss_cold, and every cold
figure was made with this leak. The startup bench read only the time to settle, which the leak does not
move, so nothing failed.

The startup bench now prints MSU's current at the end of each run against MPB's (startup_release, at most
1%). On the old cell it read 21.16% at ss_cold and 5.3 to 25.7% at every -40 C crossing (`signoff sim`, one
run each).

MSS is now two MNA, 8 fingers of 1 um by 1 um on ngate, so it follows the reference and sinks twice its
current where MSP gives 0.3 to 1.1 uA. MSU then carries under 0.001% of MPB's current at every corner and
-40 C crossing. The planted fault startup_release_weak puts the short MSS back.

## What the leak held up

Without the leak, S21 from 3.1 to 8 GHz at the trimmed code fell from 8.51 to 6.73 dB at ss_cold and to
6.91 dB at tt, 1.08 V, -40 C. At ss and 1.08 V it reads 6.97 dB at 27 C and 6.95 dB at 0 C as well, so the
slow die at low supply is short at every temperature and the cold adds only 0.24 dB. 27 C and 125 C must
not move, because the trim is read at 27 C, where follower_span is also held, and ss_hot holds the headroom
row at 55 mV. Of the three currents, 20% more gave 0.47 dB at ss_cold in the DAC, 0.14 dB in I1 and 0.15 dB in I2.

Attempts, in exploration decks on the extracted netlists with the trimmed codes of the design (tt 9, ss 15,
ff 4), S21 from 3.1 to 8 GHz:

| attempt | change | ss_cold | tt, 1.08 V, -40 C | ss_hot | 27 C |
|---|---|---|---|---|---|
| 1 | reference NMOS 0.3 um, RREF set again for 13.1 uA at tt | 6.61 dB | 6.98 dB | 6.10 dB | ss loses 0.11 dB at 6 GHz |
| 2 | cold boost of iref, MNT 14 um by 0.13 um, five times | 7.33 dB | 7.44 dB | 6.21 dB | iref 7.3% up at ss, 1.2 V |
| 3 | cold boost of iref, MNT 18 um by 0.18 um, five times | 7.55 dB | 7.41 dB | 6.21 dB | iref under 0.1% up |
| 4 | as 3 with MNT 16 um | 7.64 dB | 7.57 dB | 6.21 dB | iref 0.24% up at ss, 1.2 V |

A shorter reference NMOS flattens the current both ways about 27 C, so the hot current falls as much as the
cold one rises, and ss_hot lost 0.12 dB. It was left out.

The cold boost adds to iref alone. MPC feeds one reference current into a node that MNT, with its gate on
ngate, sinks whole while the die is warm. MNT's threshold rises in the cold faster than ngate, which the
long MNA sets, so below about 10 C at ss and -10 C at tt MNT leaves part of the current, which MNE takes and
MNF, MPE and MPF return five times over to iref. A 0.13 um MNT already boosted iref at ss and 27 C, where the
trim is read. At 0.18 um it adds 38% at ss_cold, 18% at tt, 1.08 V, -40 C, 2% at ff, 1.08 V, -40 C, and under
0.1% at every corner at 27 C and at ss_hot. The knee follows MNT's threshold, so its mismatch spreads the
boost at ss_cold over 19 to 50% in the first ten mismatch samples, where S21 reads 7.11 to 7.86 dB at code 15.

Attempt 3 is the design. In `make crossings` at commit c6144aa the die of every -40 C crossing meets 7 dB
(7.10 dB at ff, 1.08 V, the least), but the mismatch samples that `signoff sim` adds there reach 6.81 dB at
ff, 6.87 dB at fs and 6.96 dB at tt, all at 1.08 V, where MNT leaves little of MPC's current. With the old
start-up's leak the same samples read at least 7.10 dB at ff and 7.64 dB at tt (exploration decks at codes 4
and 9). Attempt 4 moves the knee towards the fast die, 7.25 dB at ff, 1.08 V, -40 C, but its samples there
still reach 6.83 dB, and it boosts iref at ss and 27 C, where the trim is read, so it was left out. These
samples stand in signoff/pending as crossing_cold_mismatch.

The headroom row leaves out MNT, which sinks its branch in triode while the die is warm, and the diodes MNE
and MPE, which are then without current.
