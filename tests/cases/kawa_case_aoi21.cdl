* Two-input AOI at drive 1, Y = !((A1 & A2) | B1): NMOS 740 nm and PMOS 1120 nm, as in the kit's drive-1 cells
.SUBCKT kawa_case_aoi21 Y A1 A2 B1 VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
MN0 Y A1 N1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 N1 A2 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 Y B1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 P1 A1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 P1 A2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 Y B1 P1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
