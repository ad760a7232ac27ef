* bobuf output offset from VCM
.include corner.inc
.include dut.spice

* supply and bias
VDD vdd_src 0 {vdd}
VSS vss 0 0
IB0 vdd_src ibuf 2u
VCM vcm 0 1.4

* input at VCM
VIN in 0 1.4
X1 vdd_src vss in vcm wp wn ibuf bobuf

.control
set num_threads=1
set rndseed=1
op
let wp_mv = (v(wp) - v(vcm)) * 1000
let wn_mv = (v(wn) - v(vcm)) * 1000
print wp_mv
print wn_mv
.endc
.end
