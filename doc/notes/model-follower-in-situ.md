# The follower compresses alone and expands in the amplifier

The model's IIP3 at tt read -6.47 dBm, where two tones into the extracted transistors (`make two-tone`) read
-3.20 dBm. k3 then came from the compression of z in the whole amplifier and gm3 from the follower's block,
driven at z from an ideal source, where the follower compresses (0.08 dB at code 0 and -25 dBm). In the
amplifier the mean of z moves with the tone's power, and that step reaches g through Cc, which Rb lets go
only over about 10 ns. Within the first nanoseconds the follower therefore gains a little with the tone: at tt
and code 9 z compresses by 0.078 dB and p2 by only 0.053 dB. Two tones 100 MHz apart move z's mean at the beat,
well above the 16 MHz corner of Rb and Cc, so in the amplifier this expansion works against the stage's
compression in the third-order products too. The block alone cannot show it, and the model took the follower
as compressive.

The single tones are now read at z and p2 of the whole amplifier, and k3 and gm3 at code 8 are set so that
the model's own single tone compresses z and p2 as the transistors' does. gm3's slope over the codes still
comes from the follower's block at codes 0, 5, 10 and 15. The model bench stops when the model misses either
compression by more than a tenth. The model's IIP3 at tt is now -3.18 dBm against the transistors' -3.20 dBm,
and its least IIP3 over the corners is -6.30 dBm at ss_hot (`signoff sim signoff/aruwa.toml model`).
