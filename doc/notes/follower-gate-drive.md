# The follower needed more gate drive than vdd allows

M3 at 60 um carrying 4.5 mA needed about 0.84 V of gate-source voltage with its source at 0.2 V, because its
bulk sits at vss. A vb near 0.85 V could not hold rfout near 0.25 V at the upper codes. The vb replica now
follows the code, and its source is held at the rfout level by a follower loop, so vb rises with the tail
current. vb still comes within 0.03 V of vdd at the slow corners and code 15, which leaves rfout and the DAC
short of headroom there.

The figures come from an ideal-bias run of the stage and follower, made while they were sized and not kept in the project.

The case is closed by the repaired design, whose follower gate sits at vdd (follower-gate-at-vdd.md).
