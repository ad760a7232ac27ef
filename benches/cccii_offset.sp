* cccii offset and Z current with X unloaded
.param ibias=1u

* supply and bias
VDD vdd_src 0 {vdd}
VIDD vdd_src vdd 0
VSS vss 0 0
IB0 vdd_src ib {ibias}
IS0 vdd_src is 5u

* Y and Z at VCM, X open
VY y 0 1.4
VZ z 0 1.4
X1 vdd vss y x z ib is cccii

.control
set num_threads=1
op
let vos_mv = (v(x) - v(y))*1000
let zdc_ratio = i(vz)/@IB0[dc]
print vos_mv
print zdc_ratio
.endc
.end
