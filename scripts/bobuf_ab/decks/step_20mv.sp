* bobuf W- step response into 0.7 pF, step of 20m
.include corner.inc
.include dut.spice
.param cload=0.7p

* supply and bias
VDD vdd_src 0 {vdd}
VSS vss 0 0
IB0 vdd_src ibuf 2u
VCM vcm 0 1.4

* input stepped up from VCM at 100 ns and back at 600 ns
VIN in 0 pulse(1.4 {1.4+20m} 100n 1n 1n 499n 2u)
X1 vdd_src vss in vcm wp wn ibuf bobuf
CWP wp 0 {cload}
CWN wn 0 {cload}

.control
set num_threads=1
set rndseed=1
tran 0.1n 1100n
meas tran v_start find v(wn) at=95n
meas tran v_low find v(wn) at=595n
meas tran v_end find v(wn) at=1095n
meas tran v_min min v(wn) from=100n to=600n
meas tran v_max max v(wn) from=600n to=1100n
let fall_overshoot_pct = 100 * (v_low - v_min) / (v_start - v_low)
let rise_overshoot_pct = 100 * (v_max - v_end) / (v_end - v_low)
let step_gain = (v_low - v_start) / 20m
let settle_err_mv = (v_end - v_start) * 1000
print fall_overshoot_pct
print rise_overshoot_pct
print step_gain
print settle_err_mv
.endc
.end
