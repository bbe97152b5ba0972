* Six-transistor transmission-gate XOR of type A
.SUBCKT kawa_xor2tg_1 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 AN A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 AN A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 Y AN B VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 Y A B VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN2 Y B AN VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP2 Y B A VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
