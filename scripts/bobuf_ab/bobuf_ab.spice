* bobuf with class-AB W- stage
.subckt bobuf VDD VSS IN VCM WP WN IBUF
* bias: IBUF into two NMOS diodes (4 units), one unit to the PMOS bias diode
XMNRA IBUF IBUF VSS VSS sg13_hv_nmos w=3u l=8u ng=2
XMNRB IBUF IBUF VSS VSS sg13_hv_nmos w=3u l=8u ng=2
XMNB PB IBUF VSS VSS sg13_hv_nmos w=1.5u l=8u ng=1
XMPB PB PB VDD VDD sg13_hv_pmos w=2.5u l=4u ng=1
* W+ tail
XMPT1 T1 PB VDD VDD sg13_hv_pmos w=50u l=4u ng=20
* W+ follower
XM1A D1 IN T1 T1 sg13_hv_pmos w=30u l=0.5u ng=3
XM1B D1 IN T1 T1 sg13_hv_pmos w=30u l=0.5u ng=3
XM2A WP WP T1 T1 sg13_hv_pmos w=30u l=0.5u ng=3
XM2B WP WP T1 T1 sg13_hv_pmos w=30u l=0.5u ng=3
XM3A D1 D1 VSS VSS sg13_hv_nmos w=1u l=4u ng=1
XM3B D1 D1 VSS VSS sg13_hv_nmos w=1u l=4u ng=1
XM4A WP D1 VSS VSS sg13_hv_nmos w=1u l=4u ng=1
XM4B WP D1 VSS VSS sg13_hv_nmos w=1u l=4u ng=1
* W- level shifters, flipped voltage followers
* The shunt gate is driven through a source follower so that the FVF input
* device keeps its drain headroom with IN or WN at VCM + 0.3 V.
XMBI AI PB VDD VDD sg13_hv_pmos w=10u l=4u ng=4
XMFI AI IN XI VSS sg13_hv_nmos w=4u l=1u ng=1
XMLI VDD AI GI VSS sg13_hv_nmos w=1u l=2u ng=1
XMKI GI IBUF VSS VSS sg13_hv_nmos w=6u l=8u ng=4
XMSI XI GI VSS VSS sg13_hv_nmos w=5u l=0.5u ng=1
XMBC1 AC1 PB VDD VDD sg13_hv_pmos w=10u l=4u ng=4
XMFC1 AC1 VCM XC1 VSS sg13_hv_nmos w=4u l=1u ng=1
XMLC1 VDD AC1 GC1 VSS sg13_hv_nmos w=1u l=2u ng=1
XMKC1 GC1 IBUF VSS VSS sg13_hv_nmos w=6u l=8u ng=4
XMSC1 XC1 GC1 VSS VSS sg13_hv_nmos w=5u l=0.5u ng=1
XMBW AW PB VDD VDD sg13_hv_pmos w=10u l=4u ng=4
XMFW AW WN XW VSS sg13_hv_nmos w=4u l=1u ng=1
XMLW VDD AW GW VSS sg13_hv_nmos w=1u l=2u ng=1
XMKW GW IBUF VSS VSS sg13_hv_nmos w=6u l=8u ng=4
XMSW XW GW VSS VSS sg13_hv_nmos w=5u l=0.5u ng=1
XMBC2 AC2 PB VDD VDD sg13_hv_pmos w=10u l=4u ng=4
XMFC2 AC2 VCM XC2 VSS sg13_hv_nmos w=4u l=1u ng=1
XMLC2 VDD AC2 GC2 VSS sg13_hv_nmos w=1u l=2u ng=1
XMKC2 GC2 IBUF VSS VSS sg13_hv_nmos w=6u l=8u ng=4
XMSC2 XC2 GC2 VSS VSS sg13_hv_nmos w=5u l=0.5u ng=1
* clamp gate bias
XMBC VC PB VDD VDD sg13_hv_pmos w=5u l=4u ng=2
XMD1 VC VC VD VSS sg13_hv_nmos w=1u l=8u ng=1
XMD2 VD VD VSS VSS sg13_hv_nmos w=1u l=8u ng=1
* transconductor 1 (IN, VCM), cross-coupled quad
XMC1I Y1I IN XC1 VSS sg13_hv_nmos w=10u l=1u ng=2
XMC1C Y1C VCM XI VSS sg13_hv_nmos w=10u l=1u ng=2
* transconductor 2 (WN, VCM), cross-coupled quad
XMC2W Y2W WN XC2 VSS sg13_hv_nmos w=10u l=1u ng=2
XMC2C Y2C VCM XW VSS sg13_hv_nmos w=10u l=1u ng=2
* drain clamps
* These hold the D2-side quad drains near VCM. The WN-side pair runs in triode
* and is there to match them.
XMQ1I WN VC Y1I VSS sg13_hv_nmos w=20u l=0.5u ng=2
XMQ1C D2 VC Y1C VSS sg13_hv_nmos w=20u l=0.5u ng=2
XMQ2W WN VC Y2W VSS sg13_hv_nmos w=20u l=0.5u ng=2
XMQ2C D2 VC Y2C VSS sg13_hv_nmos w=20u l=0.5u ng=2
* output mirror
XM9 D2 D2 VDD VDD sg13_hv_pmos w=8u l=2u ng=2
XM10 WN D2 VDD VDD sg13_hv_pmos w=8u l=2u ng=2
.ends bobuf
