* bobuf supply current without the IBUF source
.include corner.inc
.include dut.spice

* supply with the meter after the IBUF source
VDD vdd_src 0 {vdd}
VIDD vdd_src vdd 0
VSS vss 0 0
IB0 vdd_src ibuf 2u
VCM vcm 0 1.4

* input at VCM
VIN in 0 1.4
X1 vdd vss in vcm wp wn ibuf bobuf

.control
set num_threads=1
set rndseed=1
op
let idd_ua = i(vidd) * 1e6
print idd_ua
.endc
.end
