* bobuf with a two-stage W- stage whose output is a PMOS source follower
.subckt bobuf VDD VSS IN VCM WP WN IBUF

* IBUF reference and PB diode
XMNRA IBUF IBUF VSS VSS sg13_hv_nmos w=2.9u l=8u ng=2
XMNRB IBUF IBUF VSS VSS sg13_hv_nmos w=2.9u l=8u ng=2
XMNB PB IBUF VSS VSS sg13_hv_nmos w=1.45u l=8u ng=1
XMPB PB PB VDD VDD sg13_hv_pmos w=2.4u l=4u ng=1

* W+ follower, as in the cell but with its tail and pair as parameters
XMPT1 T1 PB VDD VDD sg13_hv_pmos w={2.4u*NTP} l=4u ng={NTP}
XM1A D1 IN T1 T1 sg13_hv_pmos w={WPP} l=0.5u ng={NGP}
XM1B D1 IN T1 T1 sg13_hv_pmos w={WPP} l=0.5u ng={NGP}
XM2A WP WP T1 T1 sg13_hv_pmos w={WPP} l=0.5u ng={NGP}
XM2B WP WP T1 T1 sg13_hv_pmos w={WPP} l=0.5u ng={NGP}
XM3A D1 D1 VSS VSS sg13_hv_nmos w=1.05u l=4u ng=1
XM3B D1 D1 VSS VSS sg13_hv_nmos w=1.05u l=4u ng=1
XM4A WP D1 VSS VSS sg13_hv_nmos w=1.05u l=4u ng=1
XM4B WP D1 VSS VSS sg13_hv_nmos w=1.05u l=4u ng=1

* W- first stage: two strong-inversion PMOS pairs into one NMOS mirror;
* the sides with gates IN and WN drain into the high-impedance node N
XMPT2 T2 PB VDD VDD sg13_hv_pmos w={2.4u*NT} l=4u ng={NT}
XMPT3 T3 PB VDD VDD sg13_hv_pmos w={2.4u*NT} l=4u ng={NT}
XM5A D2 VCM T2 T2 sg13_hv_pmos w={WP} l={LP} ng=1
XM5B D2 VCM T2 T2 sg13_hv_pmos w={WP} l={LP} ng=1
XM6A N IN T2 T2 sg13_hv_pmos w={WP} l={LP} ng=1
XM6B N IN T2 T2 sg13_hv_pmos w={WP} l={LP} ng=1
XM7A D2 VCM T3 T3 sg13_hv_pmos w={WP} l={LP} ng=1
XM7B D2 VCM T3 T3 sg13_hv_pmos w={WP} l={LP} ng=1
XM8A N WN T3 T3 sg13_hv_pmos w={WP} l={LP} ng=1
XM8B N WN T3 T3 sg13_hv_pmos w={WP} l={LP} ng=1
XM9A D2 D2 VSS VSS sg13_hv_nmos w={WM} l={LM} ng={NGM}
XM9B D2 D2 VSS VSS sg13_hv_nmos w={WM} l={LM} ng={NGM}
XM10A N G10 VSS VSS sg13_hv_nmos w={WM} l={LM} ng={NGM}
XM10B N G10 VSS VSS sg13_hv_nmos w={WM} l={LM} ng={NGM}

* the mirror's output gate is filtered, so above its pole only the sides
* at N carry the signal and the mirror sets the balance at DC
XRF1 D2 F1 VSS rppd w=0.5u l={RFL} b=0 m=1
XRF2 F1 G10 VSS rppd w=0.5u l={RFL} b=0 m=1

* level shift from N down to the follower's gate GF: a PMOS unit source into
* N, a PMOS with its gate on VSS, its well on N and a MIM across it, and an
* NMOS unit sink at GF
XMPS N PB VDD VDD sg13_hv_pmos w={2.4u*NS} l=4u ng={NS}
XMSH GF VSS N N sg13_hv_pmos w={WSH} l={LSH} ng=1
XCS N GF cap_cmim w={CSW} l={CSW}
XMNS GF IBUF VSS VSS sg13_hv_nmos w={1.45u*NS} l=8u ng={NS}

* W- output: PMOS source follower from N, its well on WN, fed by a tail
XMPT4 WN PB VDD VDD sg13_hv_pmos w={2.4u*NO} l=4u ng={NO}
XM11A VSS GF WN WN sg13_hv_pmos w={WF} l={LF} ng={NGF}
XM11B VSS GF WN WN sg13_hv_pmos w={WF} l={LF} ng={NGF}
.ends bobuf
