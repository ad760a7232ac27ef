* cccii stand-in for the phase from Y to Z
.subckt cccii vdd vss y x z ib is
* load the bias inputs
Rib ib vss 1meg
Ris is vss 100k

* low-pass Y into n, the pole at 1/(2 pi 10k lag_c)
Rlag y n 10k
Clag n vss {lag_c}

* drive Z with phase_gm and lead_c from n, and direct_c from Y
* The bench holds Z, so the capacitors to Z load only its VZ. Both buffers
* carry phase_sign, which inverts the whole Z current.
Eb m vss n vss {phase_sign}
Gz vss z m vss {phase_gm}
Clead m z {lead_c}
Ed w vss y vss {phase_sign}
Cdirect w z {direct_c}
.ends
