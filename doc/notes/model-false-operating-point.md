# The model's cubic gave the follower a false operating point

With the follower's cubic written as gm vgs + gm3 vgs^3, the model at ff_cold read 0.62 dB below its own
earlier figure at code 15 with the same parameters, and model_agreement missed at 0.56 dB. The cubic turns
back for a compressive gm3, so the follower's node equation at DC, go v(rfout) = gm vgs + gm3 vgs^3 with
vgs = -v(rfout), has two more solutions at vgs^2 = (gm + go) / -gm3, about 0.64 V at ff_cold. Which one the
operating point found depended on small changes elsewhere in the model, and the ac analyses then ran about
the wrong one. Each compressive cubic term now takes the form s tanh(u / s) with s^2 = -1 / (3 k), whose
third-order term is the same and which never turns back, so the follower has one operating point. The gain
at ff_cold and code 15 came back to 12.42 dB (`signoff sim signoff/aruwa.toml model`).
