* cccii stand-in for the Z resistance
.subckt cccii vdd vss y x z ib is
* load the bias inputs
Rib ib vss 1meg
Ris is vss 100k

* load Z with z_conductance to vss
* A G element is used, so a conductance of 0 leaves Z open.
Gz z vss z vss {z_conductance}
.ends
