* cccii and bobuf stand-ins for the inductor decks, an ideal gyrator
.subckt cccii vdd vss y x z ib is
* load the bias inputs
Rib ib vss 1meg
Ris is vss 1meg

* carry (V(Y) - V(X)) / rx_ohm out of X into Z, with R_Z from Z to X
Gz x z y x {1 / rx_ohm}
Rz z x {rz_ohm}
.ends

.subckt bobuf vdd vss in vcm wp wn ibuf
* load the bias input
Rib ibuf vss 100k

* follow IN at W+ and scale it about VCM by wn_gain at W-
Ep wp vss in vss 1
En wn vcm in vcm {wn_gain}
.ends
