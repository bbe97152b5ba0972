* Inverter of ideal switches with unequal pull-up and pull-down resistance, for the characteriser's hand calculation
.subckt kawa_case_switch Y A VDD VSS
.model pull_up sw vt=0.6 vh=0 ron=10k roff=1e12
.model pull_down sw vt=0.6 vh=0 ron=4k roff=1e12
S0 VDD Y VDD A pull_up
S1 Y VSS A VSS pull_down
.ends
