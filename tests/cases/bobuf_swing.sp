* bobuf input step at which the W- gain falls to half

* supply and bias
VDD vdd 0 {vdd}
VSS vss 0 0
IB0 vdd ibuf 2u
VCM vcm 0 1.4

* input stepped down from VCM
VIN in 0 1.4
X1 vdd vss in vcm wp wn ibuf bobuf

.control
set num_threads=1
dc VIN 1.4 0.6 -0.005
let slope = -deriv(v(wn))
meas dc in_edge when slope=0.5 fall=1
let swing_v = 1.4 - in_edge
print swing_v
.endc
.end
