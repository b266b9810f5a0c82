# Ce of 40 fF at y cut the upper band

With Ce of 40 fF at the PMOS source and no added capacitance at x, S21 fell from 8.9 dB at 3.1 GHz to 7.6 dB
at 8 GHz in the ideal-bias harness. The capacitance at y (Ce, M2's gate-source capacitance and the wiring) was
already enough for the Le section, so more of it only lowered its corner. Ce was cut to a minimum cap_cmim of
about 5 fF, and a shunt cap_cmim Cx of about 45 fF at x became the first arm of the section. Le went from
3.6 to 4.5 nH once the real bias and DAC were in place, which brought the top of the band back up.

The figures come from an ideal-bias run of the stage and follower, made while they were sized and not kept in the project.

In the repaired design Cx is removed again and Le is 9 nH with Lc at 17 nH, so the fold rises towards the top of the band (ss-hot-rows.md). Ce stays the smallest cap_cmim, 2 um square.
