# The start-up stalled at ss_cold

The first start-up injected current from the PMOS gate line into the NMOS gate line. At ss_cold the cascoded
diode stack takes almost no current at that level, so ngate stayed near 0.44 V for 8 us. The start-up device
XMSU now pulls the PMOS gate line straight to vss, and the reference starts in under 0.6 us.

The figures come from block runs of the cell alone, with ideal stand-ins for its neighbours, made while it was designed and not kept in the project.

MSU still pulls pgate to vss in the repaired reference, which settles in 2.9 us at ss_cold after a 10 ns ramp.
