* Folded inverter whose source lists a narrower width at which it routes, Y = !A
.SUBCKT kawa_case_inv_spare Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=1.20u l=130.00n ng=2
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=2.00u l=130.00n ng=2
.ENDS
