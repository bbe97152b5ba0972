* Width step at a contacted diffusion: a 640/840 NAND stack shares its end diffusions with a 740/1120 inverter
.SUBCKT kawa_case_and2_step Z A B VDD VSS
*.PININFO A:I B:I Z:O VDD:B VSS:B
MN0 Y A X VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN1 X B VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP1 Y B VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN2 Z Y VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP2 Z Y VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
