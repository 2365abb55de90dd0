* isoand_x1: X = A & !ISO, clamps X low while ISO is asserted
.SUBCKT isoand_x1 X A ISO VDD VSS
*.PININFO A:I ISO:I X:O VDD:B VSS:B
* ISO inverter
MN0 isob ISO VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP0 isob ISO VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
* NAND of A and isob; isob sits at the foot of the stack so a floating A finds it cut
MN1 n1 isob VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN2 y A n1 VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP1 y isob VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP2 y A VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
* output inverter
MN3 X y VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP3 X y VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
