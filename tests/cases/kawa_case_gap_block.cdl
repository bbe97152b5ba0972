* A PMOS-only block between two blocks with NMOS, whose NMOS rows meet across it. This is a layout
* case for DRC and LVS, not a logic cell: with A high and C low, Y is driven both ways.
.SUBCKT kawa_case_gap_block Y Z A B C VDD VSS
*.PININFO A:I B:I C:I Y:O Z:O VDD:B VSS:B
* left
MN0 Y A Z VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 Y B Z VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 VSS A N1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 VDD C Y VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* middle
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* right
MN2 VSS C N1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN5 N1 A Y VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP2 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
