* cccii stand-in for the headroom without the node pc
.subckt cccii vdd vss y x z ib is
* load the bias inputs
Rib ib vss 1meg
Ris is vss 100k

* set five of the internal nodes from vss
Vg1 g1 vss {g1_v}
Vg2 g2 vss {g2_v}
Vpd pd vss {pd_v}
Vnd nd vss {nd_v}
Vnc nc vss {nc_v}
.ends
