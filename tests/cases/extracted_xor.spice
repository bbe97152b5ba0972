* extracted-style netlist of a six-device cell
.subckt kawa_xor2tg_1 Y A B VDD VSS
X0 B an Y VSS sg13_lv_nmos ad=0.25p pd=2.16u as=0.31p ps=1.575u w=0.74u l=0.13u
X1 an A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X2 A B Y VDD sg13_lv_pmos w=1.12u l=0.13u
X3 Y A B VDD sg13_lv_pmos w=1.12u
+ l=0.13u
X4 Y B an VSS sg13_lv_nmos w=0.74u l=0.13u
X5 an A VDD VDD sg13_lv_pmos w=1.12u l=0.13u m=1
R0 Y Y_1 12.5
C0 Y VSS 0.4f
.ends kawa_xor2tg_1
