# The vb mirror lost current at the top codes

The PMOS mirror from irep into the M3 replica, at 0.2 um, gave only 69% of I_tail/60 at code 15 because its
output had little headroom under vb, and rfout fell by 48 mV across the codes. At 0.3 um and 150 um wide it
gives 79% and a spread of 34 mV. At the slow corners it still delivers only about 43%.

The figures come from block runs of the cell alone, with ideal stand-ins for its neighbours, made while it was designed and not kept in the project.

The repaired design has no vb mirror, because the follower's gate sits at vdd (follower-gate-at-vdd.md).
