* bobuf input step at which M6 keeps 50 mV over V_DS,sat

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
save all @n.x1.xm6a.nsg13_hv_pmos[vdss]
dc VIN 1.4 1.0 -0.005
let room = v(x1.t2) - v(wn) - @n.x1.xm6a.nsg13_hv_pmos[vdss]
meas dc in_edge when room=0.05 fall=1
let swing_v = 1.4 - in_edge
print swing_v
.endc
.end
