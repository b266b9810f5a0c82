# The fold's current gain is not a band-pass

The model was first written with a band-pass of second order for the current that the fold carries into z.
On the extracted amplifier at tt the fold's share of the input current (the transimpedance to z over the
impedance at z) reads 0.80, 1.26 and 1.52 at 3.1, 6 and 8 GHz. Those three points give no band-pass: the fit
of 1/|H|^2 against f^2 and 1/f^2 has a slightly negative f^2 term, and the bench stopped with "no band-pass".
The gain rises across the whole band because Ls takes less of the input current as the frequency rises and Le
carries more of it towards the top. The band-pass of the transimpedance comes from that rise against the
roll-off of RL and the 105 fF at z, which falls from 388 to 180 ohm over the band.

The model now drives z through a tank of conductance 1/rs with its own capacitance and inductance, and the fit
sets the capacitance to zero when the three points give a negative f^2 term, which leaves a rise of first order
that meets the 6 GHz point exactly. z carries RL and its capacitance as gz and cz. At every corner the fit gives
no capacitance, and the model's 6 GHz gain is within 0.17 dB of the transistors' at every code (`signoff sim
signoff/aruwa.toml model`).
