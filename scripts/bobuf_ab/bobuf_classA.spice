* bobuf class-A buffer of an earlier sizing (W+ tail of 20 units, W- pairs of 50 um halves), written by hand
.subckt bobuf VDD VSS IN VCM WP WN IBUF
* bias: IBUF into two NMOS diodes (4 units), one unit to the PMOS bias diode
XMNRA IBUF IBUF VSS VSS sg13_hv_nmos w=3u l=8u ng=2
XMNRB IBUF IBUF VSS VSS sg13_hv_nmos w=3u l=8u ng=2
XMNB PB IBUF VSS VSS sg13_hv_nmos w=1.5u l=8u ng=1
XMPB PB PB VDD VDD sg13_hv_pmos w=2.5u l=4u ng=1
* tails
XMPT1 T1 PB VDD VDD sg13_hv_pmos w=50u l=4u ng=20
XMPT2 T2 PB VDD VDD sg13_hv_pmos w=90u l=4u ng=36
XMPT3 T3 PB VDD VDD sg13_hv_pmos w=90u l=4u ng=36
* W+ follower
XM1A D1 IN T1 T1 sg13_hv_pmos w=30u l=0.5u ng=3
XM1B D1 IN T1 T1 sg13_hv_pmos w=30u l=0.5u ng=3
XM2A WP WP T1 T1 sg13_hv_pmos w=30u l=0.5u ng=3
XM2B WP WP T1 T1 sg13_hv_pmos w=30u l=0.5u ng=3
XM3A D1 D1 VSS VSS sg13_hv_nmos w=1u l=4u ng=1
XM3B D1 D1 VSS VSS sg13_hv_nmos w=1u l=4u ng=1
XM4A WP D1 VSS VSS sg13_hv_nmos w=1u l=4u ng=1
XM4B WP D1 VSS VSS sg13_hv_nmos w=1u l=4u ng=1
* W- inverting stage: transconductor 1 (VCM, IN) and 2 (VCM, WN diode)
XM5A D2 VCM T2 T2 sg13_hv_pmos w=50u l=0.5u ng=5
XM5B D2 VCM T2 T2 sg13_hv_pmos w=50u l=0.5u ng=5
XM6A WN IN T2 T2 sg13_hv_pmos w=50u l=0.5u ng=5
XM6B WN IN T2 T2 sg13_hv_pmos w=50u l=0.5u ng=5
XM7A D2 VCM T3 T3 sg13_hv_pmos w=50u l=0.5u ng=5
XM7B D2 VCM T3 T3 sg13_hv_pmos w=50u l=0.5u ng=5
XM8A WN WN T3 T3 sg13_hv_pmos w=50u l=0.5u ng=5
XM8B WN WN T3 T3 sg13_hv_pmos w=50u l=0.5u ng=5
XM9A D2 D2 VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XM9B D2 D2 VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XM10A WN D2 VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XM10B WN D2 VSS VSS sg13_hv_nmos w=4u l=4u ng=1
.ends bobuf
