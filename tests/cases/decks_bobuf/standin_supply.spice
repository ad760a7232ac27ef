* bobuf stand-in for the supply current
.subckt bobuf vdd vss in vcm wp wn ibuf
* take the bench's IBUF current to VSS
* It comes from the bench's source ahead of the meter, so it must not be read.
Rib ibuf vss 100k

* hold both outputs
Ep wp vss in vss 1
En wn vcm vcm in 1

* draw the supply current through supply_ohm
Rdd vdd vss {supply_ohm}
.ends
