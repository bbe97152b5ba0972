* Small cells for the rival bench's tests: ideal switches, an inverter at the kit's sizes and a pass gate
.model rival_fast sw vt=0.6 vh=0 ron=100 roff=1e12
.model rival_rise sw vt=0.6 vh=0 ron=10k roff=1e12
.model rival_fall sw vt=0.6 vh=0 ron=5k roff=1e12

* Nearly a step at the typical corner: both switches turn at 0.6 V, half of VDD
.subckt kawa_case_rival_drive Y A VDD VSS
S0 VDD Y VDD A rival_fast
S1 Y VSS A VSS rival_fast
C0 Y VSS 1f
.ends

* Pull-up twice the pull-down, into 15 fF; the bench adds 5 fF, so the rise is 10k x 20f and the fall 5k x 20f
.subckt kawa_case_rival_rc Y A VDD VSS
S0 VDD Y VDD A rival_rise
S1 Y VSS A VSS rival_fall
C0 Y VSS 15f
.ends

* sg13g2_inv_1 as its schematic draws it
.subckt kawa_case_rival_inv Y A VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends

.subckt kawa_case_rival_stage Y A VDD VSS
X0 Y A VDD VSS kawa_case_rival_inv
C0 Y VSS 20f
.ends

* A transmission gate held on, so Y is charged from A's driver and never from VDD
.subckt kawa_case_rival_pass Y A VDD VSS
XN A VDD Y VSS sg13_lv_nmos w=0.74u l=0.13u
XP A VSS Y VDD sg13_lv_pmos w=1.12u l=0.13u
C0 Y VSS 30f
.ends
