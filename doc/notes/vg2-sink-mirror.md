# The vg2 sink mirror ran low at the slow corners

vg2 sits only about 0.23 V above vss, so the NMOS mirror that sinks the M2 replica's current has little
drain voltage. At 0.5 um it was 12 to 15% low at the slow corners. At 1 um it is 8 to 12% low there, which
shows up as I2 of 0.67 mA at ss_cold against 0.96 mA at tt. The case is open.

The figures come from block runs of the cell alone, with ideal stand-ins for its neighbours, made while it was designed and not kept in the project.
