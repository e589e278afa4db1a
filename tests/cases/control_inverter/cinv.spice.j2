* Test inverter
.subckt cinv A Y VDD VSS
XMN Y A VSS VSS {{ device("MN") }}
XMP Y A VDD VDD {{ device("MP") }}
.ends
