* Inputs that charge 10 fF through a resistor, for the tail of a capacitance window
* The longest window at 0.174 ns is 5.84 ns. The two resistors leave the charge in its last quarter,
* above the current at its end, just inside and just past 1e-3 of the edge's charge.
.subckt kawa_case_rc_inside Y A VDD VSS
R0 A N 65.0k
C0 N VSS 10f
R1 Y VSS 10k
.ends

.subckt kawa_case_rc_past Y A VDD VSS
R0 A N 65.8k
C0 N VSS 10f
R1 Y VSS 10k
.ends

* A switch bypasses the resistor while A is high, so only the fall is slow
.model bypass sw vt=0.6 vh=0 ron=100 roff=1e12

.subckt kawa_case_rc_slow_fall Y A VDD VSS
R0 A N 100k
S0 A N A VSS bypass
C0 N VSS 10f
R1 Y VSS 10k
.ends

* Here the switch closes while A is more than 0.6 V below VDD, so only the rise is slow
.subckt kawa_case_rc_slow_rise Y A VDD VSS
R0 A N 100k
S0 A N VDD A bypass
C0 N VSS 10f
R1 Y VSS 10k
.ends

* A steady 120 nA through the pin, which would fill any window's tail but moves nothing
.subckt kawa_case_rc_leaky Y A VDD VSS
C0 A VSS 10f
R0 A VSS 10meg
R1 Y VSS 10k
.ends
