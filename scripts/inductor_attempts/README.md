# Grounded inductor study at the 1 uA DAC step

This folder holds the benches of the grounded inductor (two `cccii` cores, two `bobuf` buffers, one 8 pF cap_cmim, driven from VCM through Rs) for the core sized at I_lsb = 1.0 uA, with R_FF (rppd) in series with CFF.

## Running

You need PDK_ROOT set and ngspice on the path. `./reproduce.sh` clones the project into `repo/`, sizes the core and the buffer there (spec with `i_lsb_ua 1.0`, `rx_high_code_kohm 3.14`, `wn_inductor` at 30 MHz), copies the netlists into `cells/` and reruns attempt A1, the point that the specification now holds (CFF 15 x 15 um, one rppd of w 0.5 um and l 98 um in place of the four segments that the tool draws). It takes about 90 s with two ngspice runs at a time. The study replaces the sized feedforward branch of the core with its own, so one size run serves every attempt.

Any other point is run with, for example:

    python3 study.py NAME --cff 18 --rff-l 98 --rff-w 0.5 --buffer bobuf_wn30 --sweep-rs 10,12.5,15,22

`--rff-l 0` gives a bare CFF. A buffer for another W- bandwidth inside the inductor is made with `./make_buffer.sh MHZ`, which writes `cells/bobuf_wnMHZ.spice`.

## Files

| Path | Contents |
|---|---|
| study.py | writes the decks, runs them (at most two at a time) and stores results/NAME.json |
| summarize.py | per-attempt tables: phase, L, Z1 offset, tau, resonance, kicks |
| compact.py | one line per attempt |
| predictors.py | largest stable drive at code 15: L/tau from the phase, -Re(Z_in) at resonance, kick bracket |
| runs/NAME/BENCH/run.sp | every deck as it ran, with its run.log, wide.txt (AC) or kick.txt (transient) |
| cells/ | core variants and buffer netlists |
| results/ | compact.txt and predictors.txt of the attempts in the CCCII+ core design note; each run adds its JSON and logs |

## Benches

The phase deck runs the operating point (Z1, IN and WN1 against VCM), an AC sweep from 50 kHz to 500 kHz in 5 kHz steps and a wide sweep from 1 kHz to 100 MHz. Z_in is V(in) over the current in Rs. L is imag(Z_in)/ω at 100 kHz.

The kick deck starts from the operating point and pushes 1 uA for 100 ns into `in` at t = 0, with a 10 ns step limit. The ratio is the peak-to-peak of V(in) from 18 to 20 us over that of the first 2 us. A run that stops early (timestep too small) is counted as a failure, because every such run was already oscillating by volts.

The negative of Re(Z_in) where Im(Z_in) falls through zero near the code-15 self-resonance is the largest stable drive, to within the kick sweep's step in every attempt that was kicked.
