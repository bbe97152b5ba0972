* A cell whose only device names a subcircuit that no netlist holds, so ngspice must stop
.subckt kawa_case_rival_broken Y A VDD VSS
X0 Y A VDD VSS kawa_case_rival_absent
.ends
