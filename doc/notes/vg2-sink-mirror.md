# The vg2 sink mirror ran low at the slow corners

vg2 sits only about 0.23 V above vss, so the NMOS mirror that sinks the M2 replica's current has little
drain voltage. At 0.5 um it was 12 to 15% low at the slow corners. At 1 um it is 8 to 12% low there, which
shows up as I2 of 0.67 mA at ss_cold against 0.96 mA at tt.

The figures come from block runs of the cell alone, with ideal stand-ins for its neighbours, made while it was designed and not kept in the project.

The repaired sink mirror (MND and MNS, 1 um long, 4.5 to 1) keeps more than 50 mV of margin at every corner (headroom bench). I2 is 0.40 mA at ss_cold against 0.69 mA at tt, because the constant-gm reference lowers every current in the cold.
