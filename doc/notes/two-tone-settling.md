# The transistors' two tones were read before their bias settled

Two tones into the extracted transistors (`make two-tone`) were read from 10 to 30 ns after they started, the
window that the model bench uses. At tt and code 9 that record failed the measurement's check that each
third-order product stands ten times above the line midway between the tones: the lower product was only 3.6
times that line. The means of z and g keep moving for tens of nanoseconds after a tone starts
(model-tone-from-zero.md), so the record was not periodic over the window, and its leakage set the floor.

A record of 100 ns at tt, read over successive windows, shows the midway line falling as the bias settles:

| window | midway line against the lower tone | lower and upper product against that line | IIP3, lower and upper side |
|---|---|---|---|
| 10 to 30 ns | 5.7e-4 | 3.6 and 3.1 | -3.20 and -2.49 dBm |
| 30 to 50 ns | 6.9e-5 | 27 and 33 | -2.67 and -3.66 dBm |
| 60 to 80 ns | 3.0e-5 | 58 and 79 | -2.34 and -3.74 dBm |
| 80 to 100 ns | 1.9e-5 | 91 and 126 | -2.31 and -3.76 dBm |

The transistors' bench now runs 100 ns and reads the two beats from 60 to 100 ns, where both products stand
more than 70 times above the line at tt. The model has no bias network. The model bench, run once at tt with
the same record and window, read -3.178 dBm, as it does from 10 to 30 ns, so it keeps the shorter run.

With the settled window the transistors read as below (`signoff sim tools/linearity.toml two_tone --corner`
at each corner, on commit de14bed with this change to benches/two_tone.tcl), beside the model bench's
figures from the signoff run at commit 4e714c6:

| corner | code | transistors, lower and upper side | transistors | model |
|---|---|---|---|---|
| tt | 9 | -2.32 and -3.75 dBm | -3.75 dBm | -3.18 dBm |
| ss_hot | 15 | -6.24 and -6.21 dBm | -6.24 dBm | -6.30 dBm |
| ss_cold | 15 | -3.87 and -4.59 dBm | -4.59 dBm | -4.25 dBm |
| ff_cold | 4 | -2.46 and -4.54 dBm | -4.54 dBm | -3.39 dBm |

The two sides of the transistors differ by up to 2.1 dB at ff_cold. The model's cubic terms give both sides
the same product. Its single figure lies between them at tt, ss_cold and ff_cold, up to 1.15 dB above the
lesser of the two, and at ss_hot 0.06 dB below the lesser. The least IIP3 over the corners is -6.24 dBm on the
transistors and -6.30 dBm on the model, both at ss_hot.
