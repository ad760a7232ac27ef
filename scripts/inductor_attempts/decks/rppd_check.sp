* rppd resistance against length
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.param len=97u
V1 a 0 1
XR a 0 0 rppd w=0.5u l={len} b=0 m=1
.control
set num_threads=1
foreach l 25u 49u 98u 196u
alterparam len=$l
reset
op
let r = 1/abs(i(v1))
echo "FIG len $l r_ohm $&r"
end
.endc
.end
