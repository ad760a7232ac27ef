* cccii X resistance at the lowest and highest bias
.param ibias=1u

* supply and bias
VDD vdd_src 0 {vdd}
VSS vss 0 0
IB0 vdd_src ib {ibias}
IS0 vdd_src is 5u

* Y and Z at VCM, X driven by a small current
VY y 0 1.4
VZ z 0 1.4
IX 0 x dc 0 ac 1
X1 vdd_src vss y x z ib is cccii

.control
set num_threads=1
ac lin 1 10k 10k
let rx_low = real(v(x))
alterparam ibias=23.5u
reset
ac lin 1 10k 10k
let rx_high = real(v(x))
let rx_low_kohm = ac1.rx_low/1000
let rx_high_kohm = rx_high/1000
let ratio = ac1.rx_low/rx_high
print rx_low_kohm
print rx_high_kohm
print ratio
.endc
.end
