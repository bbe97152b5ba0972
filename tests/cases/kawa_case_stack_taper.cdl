* Width steps at the uncontacted pitch: a precharged NAND3 whose stack tapers from 840 nm at VSS to 640 nm
.SUBCKT kawa_case_stack_taper Y A B CLK VDD VSS
*.PININFO A:I B:I CLK:I Y:O VDD:B VSS:B
MP0 Y CLK VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN1 Y A X1 VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN2 X1 B X2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 X2 CLK VSS VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=1
.ENDS
