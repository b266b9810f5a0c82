# The follower's gate could not sit near 0.85 V

The plan budgeted the follower at ss_cold, 1.08 V and code 15 with vb at most about 0.93 V, so that the
device sourcing vb kept 0.15 V. A first repair kept a vb replica (one finger of a 90 um M3 fed at the code-15
density from a PMOS mirror, its source on a resistor that set the rfout level). At ss_hot, 125 C and 1.08 V it
put vb at 0.997 V, 83 mV under vdd, with the PMOS that sources it 107 mV into triode, and M3 needed 0.72 V of
gate-source voltage at 4.3 mA. S21 at ss_hot was 6.50 dB. A wider M3 would lower its vgs, but each 10 um of M3
adds about 8 fF at z, and 30 um more cost 1.1 dB at 6 GHz at tt.

The follower's gate is now biased at vdd through Rb, so rfout sits one vgs below the supply. The DAC gets
everything that M3 leaves, no device sources vb, and the replica and its loop are gone. rfout is 0.27 V at
ss_hot and code 15 and 0.54 V at ff_cold, and the headroom row holds at every corner. The figures come from
runs of the exploration decks kept outside the project, with the cells then netlisted as the repaired design
is, and from `signoff run signoff/aruwa.toml` for the final figures.
