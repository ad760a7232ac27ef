# Two-stage W- study

These scripts hold attempts 4 and 5 of the W- gain-error row (balanced buffer design note, section W- gain error). Both keep the cell's W+ follower and bias and replace W- with two strong-inversion PMOS pairs into an NMOS mirror.

- bobuf_dda.spice (attempt 4): a common-source output stage with a Miller MIM and an rppd nulling resistor. The sizing d1 gives the note's figures of attempt 4.
- bobuf_sf.spice (attempt 5): a PMOS source follower as the output stage, the mirror's output gate behind two rppd segments, and a level shift from the high-impedance node N to the follower's gate (a PMOS with its gate on VSS, a MIM across it, and unit current sources at both ends). The sizing sf1 holds the sizes of the cell (cells/bobuf.spice) and gives the note's figures of attempt 5.
- bobuf_sf_plain.spice: attempt 5 without the level shift, sizing sf_plain.

Each file in sizings/ sets its parameters, and a line `* netlist NAME` names its netlist; a sizing without one uses bobuf_dda.spice.

## Running

You need PDK_ROOT set, ngspice on the path and, for the kick, the benches of `make benches`. Run from anywhere; every result goes under build/studies/bobuf_dda.

| Command | Runs |
|---|---|
| `./run_all.sh` | every bench at tt, ss_hot, ff_cold and ss_cold for the sizings in SIZINGS (default d1, low_rz, inner_load; for attempt 5, SIZINGS="sf1 sf_plain") and writes results.txt; the sizing `cell` runs cells/bobuf.spice, and `extracted` the netlist that the last `signoff run signoff/bobuf.toml` extracted (build/signoff/bobuf/netlists/bobuf.spice), and fails when that file is missing |
| `./mismatch.sh d1` | the offset and gain rows of signoff/bobuf.toml with 30 samples on the schematic, in a scratch clone that holds the sizing as cells/bobuf.spice |
| `./kick.sh FIRST SECOND [RS]` | the check's inductor kick at ff_cold and code 15, with the W- of FIRST in block 1 and of SECOND in block 2 (a sizing, `cell`, `extracted` or `class_ab`, with `extracted` as in run_all.sh), and judges the ring ratio against 0.1 |

Two different sizings cannot share one kick, because their parameters are global. The benches come from ../bobuf_ab/decks, except bw_noload (W- with 1 fF) and delay (the phase lag of W- at 10 MHz into 0.7 pF, as a time) in decks/.

The kick tables of the balanced buffer design note (sections Two-stage W- stage and The grounded inductor with the extracted buffer) come from kick.sh; each row names its two blocks and the drive RS. Each ngspice run of these scripts is stopped after 900 s (kick.sh) or 300 s (run_decks), limits by time that the study scripts keep and the project's checks do not. A kick stopped that way has no ring_ratio line and is judged a failed run. run_decks prints `done 124` for a deck stopped that way, and results.txt then holds only the figures that the deck printed before it, or NO FIGURES.
