* bobuf bandwidth of W+ and W- with no load but 1 fF
.include corner.inc
.include dut.spice
.param cload=1f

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
ac dec 100 10k 1g
let wp_rel_db = db(v(wp) / v(wp)[0])
let wn_rel_db = db(v(wn) / v(wn)[0])
meas ac wp_hz when wp_rel_db=-3.0103 fall=1
meas ac wn_hz when wn_rel_db=-3.0103 fall=1
let wp_mhz = wp_hz / 1e6
let wn_mhz = wn_hz / 1e6
let wn_peak_db = vecmax(wn_rel_db)
print wp_mhz
print wn_mhz
print wn_peak_db
.endc
.end
