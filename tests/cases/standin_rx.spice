* cccii stand-in for the X resistance
.subckt cccii vdd vss y x z ib is
* load the bias inputs, so V(ib) is I0 times 1 MOhm
Rib ib vss 1meg
Ris is vss 100k

* set the X conductance to rx_gain times V(ib), plus rx_fixed
* The operating point starts at V(ib) = 0, where X has no conductance, so
* ngspice warns of a singular matrix and steps gmin before it converges.
Bx x vss I = v(x)*v(ib)*{rx_gain}
Gx x vss x vss {rx_fixed}
.ends
