* cccii supply current
.param ibias=23.5u

* supply and bias, the bias sources fed ahead of the meter
VDD vdd_src 0 {vdd}
VIDD vdd_src vdd 0
VSS vss 0 0
IB0 vdd_src ib {ibias}
IS0 vdd_src is 5u

* ports at VCM
VY y 0 1.4
VX x 0 1.4
VZ z 0 1.4
X1 vdd vss y x z ib is cccii

.control
set num_threads=1
op
let idd_ua = i(vidd)*1e6
print idd_ua
.endc
.end
