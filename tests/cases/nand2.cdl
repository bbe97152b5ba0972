* Two-input NAND at drive 1
.SUBCKT nand2 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 X A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
MN1 Y B X VSS sg13_lv_nmos w=740.00n l=130.00n
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
MP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n
.ENDS
