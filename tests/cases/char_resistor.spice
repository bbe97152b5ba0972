* A resistor across the supplies and two open inputs, for leakage
.subckt kawa_case_resistor Y A B VDD VSS
R0 VDD VSS 100k
R1 Y VSS 10k
.ends
