* bobuf stand-in for the bandwidth
.subckt bobuf vdd vss in vcm wp wn ibuf
* load the bias input
Rib ibuf vss 100k

* follow IN at W+ through wp_ohm
Ep fp vss in vss 1
Rp fp wp {wp_ohm}

* mirror IN about VCM at W- through wn_ohm
* The bench's own cload at each output makes the pole 1/(2 pi R cload).
En fn vcm vcm in 1
Rn fn wn {wn_ohm}
.ends
