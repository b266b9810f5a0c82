# The function bench's tone was sampled by chance

The function bench sets no global maximum step, so the 6 GHz tone is followed only as far as the solver's
truncation error makes it. A test with a tone across a 1 fF load showed the hazard: the 1 ns step fell on the
tone's zero crossings and the bench printed -105 dB. In the macro the capacitances had forced 19 samples a
period, enough to read the peak within 0.12 dB but only by luck. The bench now sets trtol=1, which gives about
38 samples a period in 6 s at tt, and prints no gain from fewer than 20 samples a period. The gain at code 8 at
tt went from 9.45 to 9.51 dB, within 0.003 dB of the S-parameter figure. The figures come from `signoff sim
signoff/aruwa.toml function --corner tt` and `tclsh tests/run_bench_tests.tcl`.
