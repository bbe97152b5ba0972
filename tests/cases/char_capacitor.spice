* Two inputs of known capacitance to VSS and an output held low by a resistor, for pin capacitance
.subckt kawa_case_capacitor Y A B VDD VSS
C0 A VSS 10f
C1 B VSS 4f
R0 Y VSS 10k
.ends
