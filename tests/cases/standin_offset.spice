* cccii stand-in for the offset and the Z current
.subckt cccii vdd vss y x z ib is
* load the bias inputs, so V(ib) is I0 times 1 MOhm
Rib ib vss 1meg
Ris is vss 100k

* hold X at offset_v above Y
Vos x y {offset_v}

* drive zdc_gain times V(ib) out of Z
Gz vss z ib vss {zdc_gain}
.ends
