* Two-input mux, Y = S ? A1 : A0: a select inverter, two tristate inverters onto Z and an output inverter
.SUBCKT kawa_case_mux_select Y A0 A1 S VDD VSS
*.PININFO A0:I A1:I S:I Y:O VDD:B VSS:B
MN0 SN S VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 SN S VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 N0 A0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 Z SN N0 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 P0 A0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 Z S P0 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN3 N1 A1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 Z S N1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP3 P1 A1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 Z SN P1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN5 Y Z VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP5 Y Z VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
