* bobuf W- ringing at the swing points, IN held at VCM + 0.3 V and VCM - 0.3 V
.include corner.inc
.include dut.spice
.param cload=0.7p

* supply, one bias source per copy
VDD vdd_src 0 {vdd}
VSS vss 0 0
VCM vcm 0 1.4
IB0 vdd_src ibuf_high 2u
IB1 vdd_src ibuf_low 2u

* each copy nudged by 5 mV at 100 ns
VHIGH in_high 0 pulse(1.7 1.705 100n 1n 1n 400n 2u)
VLOW in_low 0 pulse(1.1 1.105 100n 1n 1n 400n 2u)
XHIGH vdd_src vss in_high vcm wp_high wn_high ibuf_high bobuf
XLOW vdd_src vss in_low vcm wp_low wn_low ibuf_low bobuf
CHIGH wn_high 0 {cload}
CLOW wn_low 0 {cload}

.control
set num_threads=1
set rndseed=1
tran 0.1n 600n
meas tran high_min min v(wn_high) from=300n to=495n
meas tran high_max max v(wn_high) from=300n to=495n
meas tran low_min min v(wn_low) from=300n to=495n
meas tran low_max max v(wn_low) from=300n to=495n
let high_ripple_mv = (high_max - high_min) * 1000
let low_ripple_mv = (low_max - low_min) * 1000
print high_ripple_mv
print low_ripple_mv
.endc
.end
