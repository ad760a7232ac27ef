# Two-stage W- study

These scripts hold attempt 4 of the W- gain-error row (balanced buffer design note, section W- gain error). The buffer in bobuf_dda.spice keeps the cell's W+ follower and bias and replaces W- with two strong-inversion PMOS pairs, an NMOS mirror and a common-source output stage with a Miller MIM and an rppd nulling resistor. Each file in sizings/ sets its parameters, and d1 is the sizing that every figure of the note comes from.

## Running

You need PDK_ROOT set, ngspice on the path and, for the kick, the benches of `make benches`. Run from anywhere; every result goes under build/studies/bobuf_dda.

| Command | Runs |
|---|---|
| `./run_all.sh` | every bench at tt, ss_hot, ff_cold and ss_cold for the sizings in SIZINGS (default d1, low_rz, inner_load) and writes results.txt; the sizing `cell` runs the class-A buffer of cells/bobuf.spice |
| `./mismatch.sh d1` | the offset and gain rows of signoff/bobuf.toml with 30 samples on the schematic, in a scratch clone that holds the sizing as cells/bobuf.spice |
| `./kick.sh FIRST SECOND [RS]` | the check's inductor kick at ff_cold and code 15, with the W- of FIRST in block 1 and of SECOND in block 2 (a sizing, `cell` or `class_ab`), and judges the ring ratio against 0.1 |

Two different sizings cannot share one kick, because their parameters are global. The benches come from ../bobuf_ab/decks, except bw_noload (W- with 1 fF) and delay (the phase lag of W- at 10 MHz into 0.7 pF, as a time) in decks/.
