* isoand_x1: X = A & !ISO, clamps X low while ISO is asserted
.SUBCKT isoand_x1 X A ISO VDD VSS
*.PININFO A:I ISO:I X:O VDD:B VSS:B
* n = !(A | ISO); the ISO PMOS sits at the VDD end, so a floating A finds its stack cut
MN0 n A VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN1 n ISO VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MP0 m ISO VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP1 n A m VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
* X = !(n | ISO)
MN2 X ISO VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 X n VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP2 m2 ISO VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 X n m2 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
