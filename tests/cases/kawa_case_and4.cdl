* Four-input AND, Y = A & B & C & D: a NAND4 onto Z and an output inverter, NMOS 740 nm and PMOS 1120 nm
.SUBCKT kawa_case_and4 Y A B C D VDD VSS
*.PININFO A:I B:I C:I D:I Y:O VDD:B VSS:B
MN0 Z A N1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 N1 B N2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 N2 C N3 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 N3 D VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Z A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 Z B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 Z C VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 Z D VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN4 Y Z VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP4 Y Z VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
