* cccii and bobuf stand-ins of standin_tank.spice whose buffer makes ngspice abort at 5 us
.subckt cccii vdd vss y x z ib is
* load the bias inputs
Rib ib vss 1meg
Ris is vss 1meg

* integrate V(Z) - V(X) - z_off_v on n and draw 1 mS V(n) out of Z
* Z then sees tank_c x 1e6 H in series with 1e6 / tank_r Ohm to X + z_off_v.
Voff xo x {z_off_v}
Gint vss n z xo 1m
Cint n vss {tank_c}
Rint n vss {tank_r}
Gz z x n vss 1m

* load Z with z_c and z_g to X
Cz z x {z_c}
Gp z x z x {z_g}
.ends

.subckt bobuf vdd vss in vcm wp wn ibuf
* load the bias input
Rib ibuf vss 100k

* follow IN at W+ and mirror it about VCM at W-
Ep wp vss in vss 1
En wn vcm vcm in 1

* stop the transient at 5 us with a source whose value turns to NaN
Bstop stop vss v = sqrt(5e-6 - time)
Rstop stop vss 1k
.ends
