* cccii output resistance at Z
.param ibias=23.5u

* supply and bias
VDD vdd_src 0 {vdd}
VSS vss 0 0
IB0 vdd_src ib {ibias}
IS0 vdd_src is 5u

* X and Y at VCM, Z driven by a small voltage
VY y 0 1.4
VX x 0 1.4
VZ z 0 dc 1.4 ac 1
X1 vdd_src vss y x z ib is cccii

.control
set num_threads=1
ac lin 1 10 10
let rz_mohm = -1e-6/real(i(vz))
print rz_mohm
.endc
.end
