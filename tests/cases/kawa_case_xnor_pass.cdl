* Transmission-gate XNOR, Y = !(A ^ B): input inverters, two pass gates onto X and a restoring output inverter
.SUBCKT kawa_case_xnor_pass Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 AN A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 AN A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 BN B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 BN B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN2 X BN A VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP2 X B A VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN3 X B AN VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP3 X BN AN VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN4 Y X VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP4 Y X VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
