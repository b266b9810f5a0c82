# A plain diode reference set the DAC units 22% low

With the reference diode's drain at its gate voltage, about 0.6 V, units whose drains sit at rfout near
0.25 V carried only 0.78 times the intended current, and a plain replica moved by 6% with vdd. The reference
now sits under a wide diode-connected cascode that holds its drain near the rfout level, and each bit's
replica units have their own cascode at the same current density.

The figures come from block runs of the cell alone, with ideal stand-ins for its neighbours, made while it was designed and not kept in the project.

The repaired DAC has no replica units, and its reference is a plain one-finger diode again. The ratio error that its drain voltage causes is fixed for a die and is taken out by the trim, and rfout now sits 0.27 to 0.65 V above vss.
