* lift2: own-well protection and a leg gate one diode above VDD
.SUBCKT lift2 X A VDD VDDH VSS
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
* MN1 is wider than MN2 so that the channel charge the three vn-gated devices put on vn cancels over a cycle.
XMN1 l vn an VSS sg13_hv_nmos w=1.8u l=0.6u ng=1 m=1
XMN2 r vn ab VSS sg13_hv_nmos w=0.8u l=0.6u ng=1 m=1
* PROTECTION
* Each device sits in an NWell of its own tied to its source, so the low latch node has no body effect to
* overcome and comes down to about vb + 0.4 V.
XMPP1 l vb u1 u1 sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XMPP2 r vb u2 u2 sg13_hv_pmos w=0.8u l=0.5u ng=1 m=1
* LATCH
XMPC1 u1 u2 VDDH VDDH sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
XMPC2 u2 u1 VDDH VDDH sg13_hv_pmos w=0.3u l=0.5u ng=1 m=1
* KEEPERS
XMPK u1 p1 u2 VDDH sg13_hv_pmos w=0.3u l=0.5u ng=1 m=1
XMPKO uo p1 u1 VDDH sg13_hv_pmos w=0.3u l=0.5u ng=1 m=1
* BIAS
XMPD1 p1 p1 VDDH VDDH sg13_hv_pmos w=0.3u l=0.5u ng=1 m=1
XMPD2 p2 p2 p1 VDDH sg13_hv_pmos w=0.3u l=0.5u ng=1 m=1
XMPD3 p3 p3 p2 VDDH sg13_hv_pmos w=0.3u l=0.5u ng=1 m=1
XMPD4 vb vb p3 VDDH sg13_hv_pmos w=0.3u l=0.5u ng=1 m=1
XMND vb vb VSS VSS sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1
* The reservoir goes to VSS, because a plate on VDD drags vb below VSS when VDD is ramped down.
XMCB VSS vb VSS VSS sg13_lv_nmos w=2.5u l=1.5u ng=1 m=1
* LEG GATE
* vn sits one thick NMOS diode above VDD, so a leg whose source is at VDD carries only the feed current scaled
* by its width, while a leg whose source is at VSS gets about 0.6 V more gate drive. MNR gives vn a path to VDD
* when VDDH is off. vn takes no thin-oxide reservoir, whose gate current at the cold slow corner outweighs the
* feed and moves vn by more than 1 V between solver tolerances.
XMPKV vn p1 VDDH VDDH sg13_hv_pmos w=0.3u l=0.5u ng=1 m=1
XMNV vn vn VDD VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMNR VDD VDD vn VSS sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1
* OUTPUT
XMPO uo u1 VDDH VDDH sg13_hv_pmos w=1.4u l=0.5u ng=1 m=1
XMPOP X vb uo VDDH sg13_hv_pmos w=1.4u l=0.5u ng=1 m=1
XMNO X vn ad VSS sg13_hv_nmos w=1.4u l=0.6u ng=1 m=1
.ENDS
