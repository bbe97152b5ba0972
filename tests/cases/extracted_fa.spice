* extracted-style netlist of the 28-transistor mirror full adder at its carry-chain sizes
.subckt kawa_fa_1 CO S A B CI VDD VSS
X0 x1 A__label2xt0 VSS__label6xt0 VSS__label6xt1 sg13_lv_nmos w=0.93u l=0.13u
X1 x1 B__label3xt0 VSS__label6xt2 VSS__label6xt3 sg13_lv_nmos w=0.93u l=0.13u
X2 cob CI__label4xt0 x1 VSS__label6xt4 sg13_lv_nmos w=0.93u l=0.13u
X3 x2 A__label2xt1 VSS__label6xt5 VSS__label6xt6 sg13_lv_nmos w=0.74u l=0.13u
X4 cob B__label3xt1 x2 VSS__label6xt7 sg13_lv_nmos w=0.74u l=0.13u
X5 y1 A__label2xt2 VDD__label5xt0 VDD__label5xt1 sg13_lv_pmos w=1.24u l=0.13u
X6 y1 B__label3xt2 VDD__label5xt2 VDD__label5xt3 sg13_lv_pmos w=1.24u l=0.13u
X7 cob CI__label4xt1 y1 VDD__label5xt4 sg13_lv_pmos w=1.24u l=0.13u
X8 y2 A__label2xt3 VDD__label5xt5 VDD__label5xt6 sg13_lv_pmos w=1.12u l=0.13u
X9 cob B__label3xt3 y2 VDD__label5xt7 sg13_lv_pmos w=1.12u l=0.13u
X10 x3 A__label2xt4 VSS__label6xt8 VSS__label6xt9 sg13_lv_nmos w=0.74u l=0.13u
X11 x3 B__label3xt4 VSS__label6xt10 VSS__label6xt11 sg13_lv_nmos w=0.74u l=0.13u
X12 x3 CI__label4xt2 VSS__label6xt12 VSS__label6xt13 sg13_lv_nmos w=0.74u l=0.13u
X13 sb cob x3 VSS__label6xt14 sg13_lv_nmos w=0.74u l=0.13u
X14 x4 A__label2xt5 VSS__label6xt15 VSS__label6xt16 sg13_lv_nmos w=0.74u l=0.13u
X15 x5 B__label3xt5 x4 VSS__label6xt17 sg13_lv_nmos w=0.74u l=0.13u
X16 sb CI__label4xt3 x5 VSS__label6xt18 sg13_lv_nmos w=0.74u l=0.13u
X17 y3 A__label2xt6 VDD__label5xt8 VDD__label5xt9 sg13_lv_pmos w=1.12u l=0.13u
X18 y3 B__label3xt6 VDD__label5xt10 VDD__label5xt11 sg13_lv_pmos w=1.12u l=0.13u
X19 y3 CI__label4xt4 VDD__label5xt12 VDD__label5xt13 sg13_lv_pmos w=1.12u l=0.13u
X20 sb cob y3 VDD__label5xt14 sg13_lv_pmos w=1.12u l=0.13u
X21 y4 A__label2xt7 VDD__label5xt15 VDD__label5xt16 sg13_lv_pmos w=1.12u l=0.13u
X22 y5 B__label3xt7 y4 VDD__label5xt17 sg13_lv_pmos w=1.12u l=0.13u
X23 sb CI__label4xt5 y5 VDD__label5xt18 sg13_lv_pmos w=1.12u l=0.13u
X24 CO__label0xt0 cob VSS__label6xt19 VSS__label6xt20 sg13_lv_nmos w=0.93u l=0.13u
X25 CO__label0xt1 cob VDD__label5xt19 VDD__label5xt20 sg13_lv_pmos w=1.24u l=0.13u
X26 S__label1xt0 sb VSS__label6xt21 VSS__label6xt22 sg13_lv_nmos w=0.74u l=0.13u
X27 S__label1xt1 sb VDD__label5xt21 VDD__label5xt22 sg13_lv_pmos w=1.12u l=0.13u
R0 A__label2xt0 A__label2xt1 8.2
R1 CO__label0xt0 CO__label0xt1 6.5
C0 cob VSS__label6xt0 0.61f
C1 sb VSS__label6xt1 0.55f
C2 A__label2xt0 B__label3xt0 0.12f
.ends kawa_fa_1
