* Rendered by make render from design/gila_inverter.json and tests/cases/toy/gila_inverter.spice.j2; do not edit
.subckt gila_inverter IN OUT VDD VSS
XMP OUT IN VDD VDD {{ device("MP") }}
XMN OUT IN VSS VSS {{ device("MN") }}
.ends
