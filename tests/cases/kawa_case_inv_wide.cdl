* Inverter at the template's widest devices: NMOS 930 nm, PMOS 1240 nm
.SUBCKT kawa_case_inv_wide Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=930.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.24u l=130.00n ng=1
.ENDS
