* bobuf W- large-signal gain error
.include corner.inc
.include dut.spice
.param swing=0.3

* supply and bias
VDD vdd_src 0 {vdd}
VIDD vdd_src vdd 0
VSS vss 0 0
IB0 vdd_src ibuf 2u
VCM vcm 0 1.4

* input stepped to VCM - swing, VCM and VCM + swing
VSTEP step 0 0
BIN in 0 v = 1.4 + v(step) * {swing}
X1 vdd vss in vcm wp wn ibuf bobuf

.control
set num_threads=1
set rndseed=1
dc VSTEP -1 1 1
let err_pos_pct = 100 * ((v(wn)[2] - v(wn)[1]) / (-(v(in)[2] - v(in)[1])) - 1)
let err_neg_pct = 100 * ((v(wn)[0] - v(wn)[1]) / (-(v(in)[0] - v(in)[1])) - 1)
let idd_pos_ua = i(vidd)[2] * 1e6
let idd_neg_ua = i(vidd)[0] * 1e6
print err_pos_pct
print err_neg_pct
print idd_pos_ua
print idd_neg_ua
.endc
.end
