* bobuf with a two-stage W- stage
.subckt bobuf VDD VSS IN VCM WP WN IBUF

* IBUF reference and PB diode
XMNRA IBUF IBUF VSS VSS sg13_hv_nmos w=2.9u l=8u ng=2
XMNRB IBUF IBUF VSS VSS sg13_hv_nmos w=2.9u l=8u ng=2
XMNB PB IBUF VSS VSS sg13_hv_nmos w=1.45u l=8u ng=1
XMPB PB PB VDD VDD sg13_hv_pmos w=2.4u l=4u ng=1

* W+ follower, as in the cell
XMPT1 T1 PB VDD VDD sg13_hv_pmos w=50.4u l=4u ng=21
XM1A D1 IN T1 T1 sg13_hv_pmos w=25.65u l=0.5u ng=3
XM1B D1 IN T1 T1 sg13_hv_pmos w=25.65u l=0.5u ng=3
XM2A WP WP T1 T1 sg13_hv_pmos w=25.65u l=0.5u ng=3
XM2B WP WP T1 T1 sg13_hv_pmos w=25.65u l=0.5u ng=3
XM3A D1 D1 VSS VSS sg13_hv_nmos w=1.05u l=4u ng=1
XM3B D1 D1 VSS VSS sg13_hv_nmos w=1.05u l=4u ng=1
XM4A WP D1 VSS VSS sg13_hv_nmos w=1.05u l=4u ng=1
XM4B WP D1 VSS VSS sg13_hv_nmos w=1.05u l=4u ng=1

* W- first stage: two strong-inversion PMOS pairs into one NMOS mirror
XMPT2 T2 PB VDD VDD sg13_hv_pmos w={2.4u*NT} l=4u ng={NT}
XMPT3 T3 PB VDD VDD sg13_hv_pmos w={2.4u*NT} l=4u ng={NT}
XM5A N VCM T2 T2 sg13_hv_pmos w={WP} l={LP} ng=1
XM5B N VCM T2 T2 sg13_hv_pmos w={WP} l={LP} ng=1
XM6A D2 IN T2 T2 sg13_hv_pmos w={WP} l={LP} ng=1
XM6B D2 IN T2 T2 sg13_hv_pmos w={WP} l={LP} ng=1
XM7A N VCM T3 T3 sg13_hv_pmos w={WP} l={LP} ng=1
XM7B N VCM T3 T3 sg13_hv_pmos w={WP} l={LP} ng=1
XM8A D2 WN T3 T3 sg13_hv_pmos w={WP} l={LP} ng=1
XM8B D2 WN T3 T3 sg13_hv_pmos w={WP} l={LP} ng=1
XM9A D2 D2 VSS VSS sg13_hv_nmos w={WM} l={LM} ng=1
XM9B D2 D2 VSS VSS sg13_hv_nmos w={WM} l={LM} ng=1
XM10A N D2 VSS VSS sg13_hv_nmos w={WM} l={LM} ng=1
XM10B N D2 VSS VSS sg13_hv_nmos w={WM} l={LM} ng=1

* W- output stage with Miller capacitor and nulling resistor
XMPT4 WN PB VDD VDD sg13_hv_pmos w={2.4u*NO} l=4u ng={NO}
XM11A WN N VSS VSS sg13_hv_nmos w={WO} l={LO} ng={NGO}
XM11B WN N VSS VSS sg13_hv_nmos w={WO} l={LO} ng={NGO}
XCC N NZ cap_cmim w={CCW} l={CCW}
XRZ NZ WN VSS rppd w=0.5u l={RZL} b=0 m=1
.ends bobuf
