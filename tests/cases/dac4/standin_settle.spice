* dac4 stand-in for the settle bench
.subckt dac4 vdd vss iref b0 b1 b2 b3 i0 is ibuf
Rref iref vss 100k

* weigh the code, then pass it through one pole of tau_ns
Bcode code vss V = (v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3))/vdd
Rpole code slow {tau_ns*1k}
Cpole slow vss 1p

* push base_ua plus lsb_ua for each unit of the filtered code into I0
Bi0 vdd i0 I = 1e-6*(base_ua + lsb_ua*v(slow))
Bis vdd is I = 5e-6
Bbuf vdd ibuf I = 2e-6

* hold the leg gate line
Vpb pb vss 2.2
.ends
