* Mirror full adder, 28 transistors
.SUBCKT kawa_fa_1 CO S A B CI VDD VSS
*.PININFO A:I B:I CI:I CO:O S:O VDD:B VSS:B
* carry
MN0 X1 A VSS VSS sg13_lv_nmos m=1 w=930.00n l=130.00n ng=1
MN1 X1 B VSS VSS sg13_lv_nmos m=1 w=930.00n l=130.00n ng=1
MN2 COB CI X1 VSS sg13_lv_nmos m=1 w=930.00n l=130.00n ng=1
MN3 X2 A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 COB B X2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y1 A VDD VDD sg13_lv_pmos m=1 w=1.24u l=130.00n ng=1
MP1 Y1 B VDD VDD sg13_lv_pmos m=1 w=1.24u l=130.00n ng=1
MP2 COB CI Y1 VDD sg13_lv_pmos m=1 w=1.24u l=130.00n ng=1
MP3 Y2 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 COB B Y2 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* sum
MN5 X3 A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN6 X3 B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN7 X3 CI VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN8 SB COB X3 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN9 X4 A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN10 X5 B X4 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN11 SB CI X5 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP5 Y3 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP6 Y3 B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP7 Y3 CI VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP8 SB COB Y3 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP9 Y4 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP10 Y5 B Y4 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP11 SB CI Y5 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* output inverters
MN12 CO COB VSS VSS sg13_lv_nmos m=1 w=930.00n l=130.00n ng=1
MP12 CO COB VDD VDD sg13_lv_pmos m=1 w=1.24u l=130.00n ng=1
MN13 S SB VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP13 S SB VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
