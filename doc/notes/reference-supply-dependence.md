# The beta multiplier moved with the supply

A plain beta multiplier with 0.13 um NMOS moved its current by 8% for a 10% supply change, through the
drain-induced barrier lowering of the wide device, so gm was 11% low at ss_cold. Both NMOS now have cascodes
from the reference's own gate line and the PMOS mirrors are 2 um long, which brought it to about 3% for 10%.

The figures come from block runs of the cell alone, with ideal stand-ins for its neighbours, made while it was designed and not kept in the project.

The repaired reference is an uncascoded beta multiplier with 1 um NMOS and 1 um PMOS mirrors, because the cascodes left its diode in triode at ss_hot and 1.08 V. Its current moves by 5.5% for a 10% supply change at tt (12.8, 13.6 and 14.2 uA at 1.08, 1.2 and 1.32 V), and I1 by 7%.
