* cccii stand-in for the supply current
.subckt cccii vdd vss y x z ib is
* load the bias inputs
* Their currents come from the bench's sources ahead of its meter.
Rib ib vss 1meg
Ris is vss 100k

* draw the supply current through supply_ohm
Rdd vdd vss {supply_ohm}
.ends
