* bobuf gain of W+ and W- at 10 kHz
.include corner.inc
.include dut.spice
.param cload=1p

* supply and bias
VDD vdd_src 0 {vdd}
VSS vss 0 0
IB0 vdd_src ibuf 2u
VCM vcm 0 1.4

* input about VCM, both outputs loaded
VIN in 0 dc 1.4 ac 1
X1 vdd_src vss in vcm wp wn ibuf bobuf
CWP wp 0 {cload}
CWN wn 0 {cload}

.control
set num_threads=1
set rndseed=1
ac lin 1 10k 10k
let wp_gain = real(v(wp))
let wn_gain = real(v(wn))
print wp_gain
print wn_gain
.endc
.end
