* Transmission gate from A to Y, enabled by B, for the energy of a pass transition
.subckt kawa_case_pass Y A B VDD VSS
X0 BN B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 BN B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X2 A B Y VSS sg13_lv_nmos w=0.74u l=0.13u
X3 A BN Y VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
