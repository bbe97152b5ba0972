* Width step at the contacted pitch with little room to spare: a 640 nm NOR4 sharing VSS with a 740 nm output inverter
.SUBCKT kawa_case_or4_step Z A B C D VDD VSS
*.PININFO A:I B:I C:I D:I Z:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN1 Y B VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN2 Y C VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN3 Y D VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP0 P1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 P2 B P1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 P3 C P2 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 Y D P3 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN4 Z Y VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP4 Z Y VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
