* Width steps at both pitches: a precharged NAND4 with a tapered stack and its output inverter
.SUBCKT kawa_case_domino_taper Z A B C CLK VDD VSS
*.PININFO A:I B:I C:I CLK:I Z:O VDD:B VSS:B
MP0 Y CLK VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN1 Y A X1 VSS sg13_lv_nmos m=1 w=540.00n l=130.00n ng=1
MN2 X1 B X2 VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN3 X2 C X3 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 X3 CLK VSS VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=1
MN5 Z Y VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 Z Y VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
