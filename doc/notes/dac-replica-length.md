# A longer replica shifted the ratio over corners

A replica unit of twice the output unit's length shifted I_tail/I_rep by 28% over the corners, because the
threshold voltage of sg13_lv_nmos falls with length. The replica is now one finger of the output unit, at the
same length, and the ratio holds within 29.5 to 30.4.

The figures come from block runs of the cell alone, with ideal stand-ins for its neighbours, made while it was designed and not kept in the project.

The repaired design has no replica units, because the follower's gate sits at vdd (follower-gate-at-vdd.md).
