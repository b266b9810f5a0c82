# The follower's body effect, and the wells that the extraction left out

With its bulk on vss, M3 lost part of its gain to gmb and sat one body effect higher in threshold, which
took headroom from the DAC below rfout. Exploration decks on the extracted cells, with M3's bulk moved to
rfout, read 0.75 dB more at 6 GHz and tt and 25 mV more margin for the DAC at ss_hot and code 15.

M3 and its dummies now sit in a p-well isolated by a deep n-well. The p-well's taps and the n-well ring
around the deep n-well are both on rfout, so the p-well junction carries no signal, and only the deep
n-well's junction to the substrate (40 to 51 fF in the kit's model) loads rfout. With the deep n-well on vdd the p-well
junction, about 1 fF per um2, would load rfout with 168 fF and leave S21 at ss_hot where it was. The review
of this change is cases 38 to 53 of doc/design_review.rst.

The review also found that Magic's extraction of the kit gives no capacitance from a well to the
substrate, so M2's n-well on y had been in no run since the cells were drawn (case 42). Modelled, it took
0.44 dB from S21 at 6 GHz and tt. Both wells' junctions are now instances of the kit's isolbox model in
aruwa_core, with both inner terminals on the well's net, sized to the outer edge of each drawn n-well.
`make rules` runs tools/well_check.py, which fails when the drawing and aruwa_core disagree, and the
follower bench carries the junction on rfout as well.

The gain that the isolated follower gave back was spent as follows: Lc went from 18 to 20 nH, which moves
gain from 8 to 6 GHz and centres the typical die, iref from 63 to 72 uA, and the vg2 sink MNS from 36 to
54 um, because Lc's larger drop had taken MNS within 45 mV of triode at ss_hot.

| figure, `signoff run signoff/aruwa.toml` | before | after |
|---|---|---|
| S21 at ss_hot, 3.1 to 8 GHz | 5.81 dB | 6.21 dB |
| code of the typical die | 15 | 9 |
| reach margin at tt | -1.16 dB | -0.66 dB |
| trimmed S21 at 6 GHz at ss | 9.15 dB | 9.78 dB |
| NF at ss_hot | 4.59 dB | 4.69 dB |
| least margin over saturation | 58 mV | 55 mV |
| Rollett K, worst | 90 | 73 |

The before column does not model M2's n-well.
