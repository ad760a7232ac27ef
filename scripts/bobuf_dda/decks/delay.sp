* bobuf W- delay into 0.7 pF at 10 MHz
.include corner.inc
.include dut.spice
.param cload=0.7p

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
ac lin 1 10meg 10meg
let delay_ns = 180 / pi * cph(-v(wn)) / (-360 * 10e6) * 1e9
print delay_ns
.endc
.end
