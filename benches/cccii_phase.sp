* cccii phase of I_Z over V_Y
.param ibias=1u

* supply and bias
VDD vdd_src 0 {vdd}
VSS vss 0 0
IB0 vdd_src ib {ibias}
IS0 vdd_src is 5u

* X and Z at VCM, Y driven
VY y 0 dc 1.4 ac 1
VX x 0 1.4
VZ z 0 1.4
X1 vdd_src vss y x z ib is cccii

.control
set num_threads=1
ac dec 50 10k 500k
let phase = 180/pi*cph(i(vz))
let shift_deg = vecmax(abs(phase - phase[0]))
let gain_us = mag(i(vz)[0])*1e6
print shift_deg
print gain_us
.endc
.end
