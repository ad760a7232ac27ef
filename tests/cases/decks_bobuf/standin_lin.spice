* bobuf stand-in for the large-signal gain of W-
.subckt bobuf vdd vss in vcm wp wn ibuf
* load the bias input
Rib ibuf vss 100k

* follow IN at W+
Ep wp vss in vss 1

* mirror IN about VCM at W- with a square term
* The bench's error is then 100 square_k swing in percent.
Bn wn vss v = v(vcm) - (v(in) - v(vcm)) - {square_k} * (v(in) - v(vcm)) * (v(in) - v(vcm))
.ends
