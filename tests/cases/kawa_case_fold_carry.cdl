* Carry gate of a mirror adder with its CI devices and output inverter folded, CO = A & B | CI & (A | B)
.SUBCKT kawa_case_fold_carry CO A B CI VDD VSS
*.PININFO A:I B:I CI:I CO:O VDD:B VSS:B
MN0 X1 A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 X1 B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 COB CI X1 VSS sg13_lv_nmos m=1 w=1.30u l=130.00n ng=2
MN3 X2 A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 COB B X2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 Y1 B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 COB CI Y1 VDD sg13_lv_pmos m=1 w=1.60u l=130.00n ng=2
MP3 Y2 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 COB B Y2 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN5 CO COB VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MP5 CO COB VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
.ENDS
