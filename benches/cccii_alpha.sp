* cccii current gain from X to Z
.param ibias=1u

* supply and bias
VDD vdd_src 0 {vdd}
VSS vss 0 0
IB0 vdd_src ib {ibias}
IS0 vdd_src is 5u

* Y and Z at VCM, X driven by a current
VY y 0 1.4
VZ z 0 1.4
IX 0 x dc 0 ac 1
X1 vdd_src vss y x z ib is cccii

.control
set num_threads=1
ac lin 1 100k 100k
let alpha = mag(i(vz))
print alpha
.endc
.end
