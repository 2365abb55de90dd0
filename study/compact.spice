* compact: biasgate2 cut to minimum devices, thin reservoir on vb, shared keepers
.SUBCKT compact X A VDD VDDH VSS
* INPUT INVERTERS
XMNI an A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMPI an A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMNI2 ab an VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMPI2 ab an VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
* PULL-DOWN DELAY
XMNL1 ad1 ab VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPL1 ad1 ab VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
XMNL2 ad ad1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMPL2 ad ad1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* PULL-DOWNS
XMN1 l vn an VSS sg13_hv_nmos w=1.2u l=0.6u ng=1 m=1
XMN2 r vn ab VSS sg13_hv_nmos w=1.2u l=0.6u ng=1 m=1
* PROTECTION
XMPP1 l vb u1 VDDH sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMPP2 r vb u2 VDDH sg13_hv_pmos w=0.8u l=0.5u ng=1 m=1
* LATCH
XMPC1 u1 u2 VDDH VDDH sg13_hv_pmos w=0.3u l=0.5u ng=1 m=1
XMPC2 u2 u1 VDDH VDDH sg13_hv_pmos w=0.3u l=0.5u ng=1 m=1
* KEEPERS
* Each keeper takes its current from the node that is high, so one device serves both latch nodes and a
* second serves uo from u1.
XMPK u1 p1 u2 VDDH sg13_hv_pmos w=0.3u l=0.5u ng=1 m=1
XMPKO uo p1 u1 VDDH sg13_hv_pmos w=0.3u l=0.5u ng=1 m=1
* BIAS
XMPD1 p1 p1 VDDH VDDH sg13_hv_pmos w=0.3u l=0.5u ng=1 m=1
XMPD2 p2 p2 p1 VDDH sg13_hv_pmos w=0.3u l=0.5u ng=1 m=1
XMPD3 p3 p3 p2 VDDH sg13_hv_pmos w=0.3u l=0.5u ng=1 m=1
XMPD4 vb vb p3 VDDH sg13_hv_pmos w=0.3u l=0.5u ng=1 m=1
XMND vb vb VSS VSS sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1
* The reservoir is a thin NMOS inverted by vn, so it holds vb only while VDD is up.
XMCB vb vn vb VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
* NMOS PROTECTION GATE
* With VDD off MPSW conducts and MPV turns off, so vn settles near vb instead of near VSS.
XMPV vn vb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPSW vn VDD vb VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
* OUTPUT
XMPO uo u1 VDDH VDDH sg13_hv_pmos w=0.8u l=0.5u ng=1 m=1
XMPOP X vb uo VDDH sg13_hv_pmos w=0.8u l=0.5u ng=1 m=1
XMNO X vn ad VSS sg13_hv_nmos w=1.5u l=0.6u ng=1 m=1
.ENDS
