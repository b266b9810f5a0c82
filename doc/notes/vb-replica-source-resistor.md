# A resistor under the M3 replica made rfout follow the code

An rppd under the M3 replica carries the replica's current, so its drop, and with it the rfout level, would
have nearly tripled from code 0 to code 15. The replica's source is now held by a follower loop (MNF, MNC and
MNC2) at a level set by a fixed current into RT.

The figures come from block runs of the cell alone, with ideal stand-ins for its neighbours, made while it was designed and not kept in the project.

The repaired design has no vb replica or follower loop, because the follower's gate sits at vdd (follower-gate-at-vdd.md).
