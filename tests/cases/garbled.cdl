* Inverter whose PMOS line lost its model and sizes
.SUBCKT inv Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
MP0 Y A VDD
.ENDS
