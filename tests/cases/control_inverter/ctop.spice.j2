* Test top: one inverter
.subckt ctop IN OUT VDD VSS
XINV IN OUT VDD VSS cinv
.ends
