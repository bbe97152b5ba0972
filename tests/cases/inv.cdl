* Inverter at drive 1
.SUBCKT inv Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
.ENDS
