* Rendered by make render from design/gila_fe.json and gila/templates/gila_fe.spice.j2; do not edit
.subckt gila_fe ANODE VTUNE SENSE HOLD_EXT VDDH VDD VSS
XHV ANODE VTUNE QON QONB RCH DET QOFF VDDH VSS gila_hv
XCTL SOUT DET QOFF HOLD_EXT SENSE QON QONB RCH VDD VSS gila_control
XST DET SOUT VDD VSS gila_schmitt
.ends
