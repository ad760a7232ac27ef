* dac4 stand-in for the static benches
.subckt dac4 vdd vss iref b0 b1 b2 b3 i0 is ibuf
* take the bench's IREF current to VSS
* It comes from the bench's source ahead of the meter, so it must not be read.
Rref iref vss 100k

* push base_ua plus lsb_ua for each unit of the code into I0, the B3 weight
* off by msb_units
Bi0 vdd i0 I = 1e-6*(base_ua + lsb_ua*(v(b0) + 2*v(b1) + 4*v(b2) + (8 + msb_units)*v(b3))/vdd)

* push fixed currents into IS and IBUF
Bis vdd is I = 1e-6*is_ua
Bbuf vdd ibuf I = 1e-6*buf_ua

* draw the rest of the supply current
Bdd vdd vss I = 1e-6*extra_ua
.ends
