* bobuf stand-in for the gain and offset
.subckt bobuf vdd vss in vcm wp wn ibuf
* load the bias input
Rib ibuf vss 100k

* scale IN about VCM at each output, then shift it from VCM
Ep fp vcm in vcm {wp_gain}
Vp wp fp {wp_offset}
En fn vcm in vcm {wn_gain}
Vn wn fn {wn_offset}
.ends
