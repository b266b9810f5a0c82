# Without its start-up the reference still came on

With the start-up device removed, the reference came on from leakage after 11 to 17 us at tt and in under
4 us at ss_hot, because its loop gain at zero current is about 4. A planted fault that removes the start-up
would then have shown a slow start rather than a dead one. A bleeder MBL, gated by the start-up node, holds
ngate low while the reference is off, and CSU and CNA keep both lines at their rails through a fast ramp.
With XMSU's drain disconnected the reference now stays below 10 nA for 50 us at every corner.

The figures come from block runs of the cell alone, with ideal stand-ins for its neighbours, made while it was designed and not kept in the project.

The repaired reference (1 um NMOS, no cascodes) has no bleeder. With MSU's drain disconnected it still starts from leakage in 1.7 to 4 us at tt, ss_hot and ff_cold, and stays off for the whole 20 us at ss_cold, where the startup row fails. That is how the planted fault startup_disconnected is caught.
