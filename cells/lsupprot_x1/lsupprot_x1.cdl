* lsupprot_x1: X = A, from the VDD domain to VDDH, two stages with VDD-gated protection on every thick device
.SUBCKT lsupprot_x1 X A VDD VDDH VSS
*.PININFO A:I X:O VDD:B VDDH:B VSS:B
* input inverter, VDD domain
MNI an A VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MPI an A VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
* pull-downs shared by both stages; d1 and d2 stay below VDD - Vtn
MN1 d1 A VSS VSS sg13_lv_nmos m=1 w=1.08u l=130.00n ng=1
MN2 d2 an VSS VSS sg13_lv_nmos m=1 w=1.08u l=130.00n ng=1
* first stage: protected cross-coupled PMOS
MNP1 l VDD d1 VSS sg13_hv_nmos m=1 w=800.00n l=600.00n ng=1
MNP2 r VDD d2 VSS sg13_hv_nmos m=1 w=800.00n l=600.00n ng=1
MPP1 l VDD u1 VDDH sg13_hv_pmos m=1 w=1.2u l=500.00n ng=1
MPP2 r VDD u2 VDDH sg13_hv_pmos m=1 w=1.2u l=500.00n ng=1
MPC1 u1 u2 VDDH VDDH sg13_hv_pmos m=1 w=300.00n l=700.00n ng=1
MPC2 u2 u1 VDDH VDDH sg13_hv_pmos m=1 w=300.00n l=700.00n ng=1
* second stage: PMOS driven from the first stage's high side, NMOS from the input
MPS1 e1 u2 VDDH VDDH sg13_hv_pmos m=1 w=300.00n l=500.00n ng=1
MPS2 e2 u1 VDDH VDDH sg13_hv_pmos m=1 w=300.00n l=500.00n ng=1
MPP3 m1 VDD e1 VDDH sg13_hv_pmos m=1 w=1.2u l=500.00n ng=1
MPP4 m2 VDD e2 VDDH sg13_hv_pmos m=1 w=1.2u l=500.00n ng=1
MNP3 m1 VDD d1 VSS sg13_hv_nmos m=1 w=800.00n l=600.00n ng=1
MNP4 m2 VDD d2 VSS sg13_hv_nmos m=1 w=800.00n l=600.00n ng=1
* stacked output, pull-up gated from the second stage
MPO1 uo1 e1 VDDH VDDH sg13_hv_pmos m=1 w=1.2u l=500.00n ng=1
MPOP1 X VDD uo1 VDDH sg13_hv_pmos m=1 w=1.2u l=500.00n ng=1
MPO2 uo2 e1 VDDH VDDH sg13_hv_pmos m=1 w=1.2u l=500.00n ng=1
MPOP2 X VDD uo2 VDDH sg13_hv_pmos m=1 w=1.2u l=500.00n ng=1
MNOP X VDD do VSS sg13_hv_nmos m=1 w=1.6u l=600.00n ng=2
MNO do an VSS VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
.ENDS
