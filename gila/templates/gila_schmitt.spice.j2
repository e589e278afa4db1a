* Rendered by make render from design/gila_schmitt.json and gila/templates/gila_schmitt.spice.j2; do not edit
.subckt gila_schmitt IN OUT VDD VSS
* INPUT STACK
XMP1 pmid IN VDD VDD {{ device("MP1") }}
XMP2 OUT IN pmid VDD {{ device("MP2") }}
XMN2 OUT IN nmid VSS {{ device("MN2") }}
XMN1 nmid IN VSS VSS {{ device("MN1") }}
* FEEDBACK PAIR
XMP3 VSS OUT pmid VDD {{ device("MP3") }}
XMN3 VDD OUT nmid VSS {{ device("MN3") }}
.ends
