* Rendered by make render from design/gila_hv.json and gila/templates/gila_hv.spice.j2; do not edit
.subckt gila_hv ANODE VTUNE QON QONB RCH DET QOFF VDDH VSS
* VOLTAGE-CONTROLLED RESISTOR
XMVCR ANODE VTUNE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=0.9 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38 nrd=0.322222 nrs=0.322222 sa=0 sb=0 sd=0
* QUENCH AND RECHARGE
XMQ ANODE QN VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=3.71 nf=1 ad=1.0759 as=1.0759 pd=8 ps=8 nrd=0.0781671 nrs=0.0781671 sa=0 sb=0 sd=0
XMR ANODE RCH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4.19 nf=1 ad=1.2151 as=1.2151 pd=8.96 ps=8.96 nrd=0.0692124 nrs=0.0692124 sa=0 sb=0 sd=0
* DOWN SHIFTER, PULLED UP IN GILA_CONTROL
XMD DET ANODE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1.33 nf=1 ad=0.3857 as=0.3857 pd=3.24 ps=3.24 nrd=0.218045 nrs=0.218045 sa=0 sb=0 sd=0
* UP SHIFTER TO QN
XMUN1 QN QON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1.71 nf=1 ad=0.4959 as=0.4959 pd=4 ps=4 nrd=0.169591 nrs=0.169591 sa=0 sb=0 sd=0
XMUN2 QNB QONB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1.71 nf=1 ad=0.4959 as=0.4959 pd=4 ps=4 nrd=0.169591 nrs=0.169591 sa=0 sb=0 sd=0
XMUP1 QNB QN VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XMUP2 QN QNB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
* QUENCH-OFF SENSE: REPLICA OF MQ WITH A WEAK PULL-DOWN, AND ITS DOWN SHIFTER
XMS QS QN VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.43 nf=1 ad=0.1247 as=0.1247 pd=1.44 ps=1.44 nrd=0.674419 nrs=0.674419 sa=0 sb=0 sd=0
XMSP QS QN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XMSD QOFF QS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
.ends
