* cccii drain-source room of the devices that run short of it
.param ibias=23.5u

* supply and bias
VDD vdd_src 0 {vdd}
VSS vss 0 0
IB0 vdd_src ib {ibias}
IS0 vdd_src is 5u

* ports at VCM
VY y 0 1.4
VX x 0 1.4
VZ z 0 1.4
X1 vdd_src vss y x z ib is cccii

.control
set num_threads=1
op
let vsd_source_v = v(vdd_src) - v(x1.g1)
let vds_sink_v = v(x1.g2)
let vds_m3_v = v(x1.pd) - v(x)
let vsd_m4_v = v(x) - v(x1.nd)
let vds_ncasc_v = v(z) - v(x1.nc)
let vsd_pcasc_v = v(x1.pc) - v(z)
let min_v = vecmin(vsd_source_v)
if vds_sink_v < min_v
  let min_v = vds_sink_v
end
if vds_m3_v < min_v
  let min_v = vds_m3_v
end
if vsd_m4_v < min_v
  let min_v = vsd_m4_v
end
if vds_ncasc_v < min_v
  let min_v = vds_ncasc_v
end
if vsd_pcasc_v < min_v
  let min_v = vsd_pcasc_v
end
print vsd_source_v
print vds_sink_v
print vds_m3_v
print vsd_m4_v
print vds_ncasc_v
print vsd_pcasc_v
print min_v
.endc
.end
