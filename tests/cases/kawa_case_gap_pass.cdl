* A PMOS-only block between two blocks with NMOS, which the router closes without spare sites. This
* is a layout case for DRC and LVS, not a logic cell. The groups are named in its generator source.
.SUBCKT kawa_case_gap_pass Y Z A B C VDD VSS
*.PININFO A:I B:I C:I Y:O Z:O VDD:B VSS:B
MN0 Y C N1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 N1 C Y VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 Y A N1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 N1 A Z VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 N1 C Y VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN5 VSS C Z VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y C VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 Z B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
