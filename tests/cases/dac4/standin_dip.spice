* dac4 stand-in for a glitch after the clock edge
.subckt dac4 vdd vss iref b0 b1 b2 b3 i0 is ibuf
Rref iref vss 100k

* pull dip_ua out of I0 for 50 ns, 100 ns after the clock edge
Vdip dip vss PULSE(0 {dip_ua} 1.1u 10n 10n 50n 10u)
Bi0 vdd i0 I = 1e-6*(base_ua + lsb_ua*(v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3))/vdd - v(dip))
Bis vdd is I = 5e-6
Bbuf vdd ibuf I = 2e-6

* kick the leg gate line down by kick_mv at the same time
Vpb pb vss PULSE(2.2 {2.2 - kick_mv/1000} 1.1u 10n 10n 50n 10u)
.ends
