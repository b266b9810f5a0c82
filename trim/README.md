# Production trim

`aruwa_trim.tcl` picks the trim[3:0] code whose S21 at 6 GHz is nearest the
target (10 dB unless told otherwise). The first reading is at the reset code
8; a binary search then needs at most five readings, and no code is read
twice. On a tie between the two codes either side of the target the lower
code wins. Within a flat run of equal readings the search keeps the code
next to the target.

A missing or garbled reading, or a reversal of more than 0.2 dB between any
two readings taken (a higher code reading lower), stops the search: no code
file is written and an existing one is left as it was. A smaller reversal
is accepted as a flat step, and the choice uses the readings as read.

## From a tester file

    tclsh trim/aruwa_trim.tcl --tester readings.txt --out code.txt [--target 10]

The file holds one `code gain_db` pair a line, in any order, with `#`
comments and blank lines allowed. A code may repeat only with the same
gain. On success the code goes to `code.txt` and these figures go to
stdout:

    code = 7
    gain6_db = 9.93
    gain6_untrimmed_db = 10.41
    readings = 4

Failures exit with status 1 and one line on stderr; bad arguments print
the usage and exit with status 2.

## From ngspice, in a bench

    source trim/aruwa_trim.tcl
    set session [aruwa_ngspice::start $deck -seed 3 -measure {
        ac lin 1 6e9 6e9
        let gain6_db = db(v(out)/v(in))
        print gain6_db
    }]
    set result [aruwa_trim::search [list aruwa_ngspice::reading $session] 10.0]
    aruwa_trim::report $result

    aruwa_ngspice::select $session [dict get $result code]
    set lines [aruwa_ngspice::send $session {alterparam vdd=1.08} reset \
        {option temp=125} {ac lin 50 3.1e9 8e9} \
        {let s21_db = db(v(out)/v(in))} {print s21_db}]

    set curve [aruwa_trim::curve [list aruwa_ngspice::reading $session]]
    aruwa_ngspice::stop $session

The deck is a netlist without a `.control` section, with parameters
`trim0` to `trim3` (`trim3` is the MSB). The session runs one ngspice in
pipe mode for the whole search and whatever follows, one thread, and sets
each code by `alterparam` and `reset`. The measurement must print one line
`gain6_db = <number>`.

Points to keep in mind:

- Every `reset` draws `agauss()` again. The reader sends `setseed` with the
  session's seed (`-seed`, 1 by default) before each `reset` it is given,
  so all readings of a session see one mismatch draw. Use one session, and
  one seed, per mismatch sample.
- `reset` drops an earlier `option temp=...`; put such options after the
  `reset` and before the analysis. `alterparam` values do survive `reset`.
- After a search the session holds the last code read, not always the one
  chosen: call `aruwa_ngspice::select` before measuring at the chosen code.
- A line with `error`, `failed`, `no such command` or `interrupted` in the
  ngspice output fails the command, and so does ngspice exiting. Each batch
  of commands may take at most `-line-limit` output lines (10000 by
  default); past that the session is closed to further use.
- The deck path must not contain white space.
- `aruwa_trim::curve` reads all 16 codes through the same reader, and
  `aruwa_trim::curve_figures` gives the span, the largest step and the
  reach up and down from a code. They are for characterisation only, not
  part of production.
