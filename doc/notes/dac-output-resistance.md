# The DAC's output resistance cost 1.7 dB

The first DAC, with units of 30 fingers of 1.05 um, lowered S21 at 6 GHz by 1.7 dB against an ideal tail.
At 0.2 to 0.25 V across it, a 0.33 mA unit at 0.13 um has about 2.7 kohm of output resistance, so 16 units
present about 150 ohm beside the 50 ohm port, and the gate lines add real admittance through Cgd. The fingers
were narrowed to 0.55 um, which raises the units' resistance and lowers the drain capacitance at rfout, and
recovered about 0.5 dB. Their vdsat rises to about 0.24 V at ss_hot.

The figures come from block runs of the cell alone, with ideal stand-ins for its neighbours, made while it was designed and not kept in the project.

The drawn DAC has cells of four 1.5 um fingers at 0.13 um. At code 15 its output conductance is still 4.6 mS
at tt and 6.5 mS at ss_hot, and against an ideal source it costs 1.8 dB of S21 at 8 GHz and ss_hot. Longer or
wider cells did worse in the whole circuit, through headroom or drain capacitance (layout-parasitics.md).
