* Rendered by make render from design/gila_hv.json and gila/templates/gila_hv.spice.j2; do not edit
.subckt gila_hv ANODE VTUNE QON QONB RCH DET QOFF VDDH VSS
* VOLTAGE-CONTROLLED RESISTOR
XMVCR ANODE VTUNE VSS VSS {{ device("MVCR") }}
* QUENCH AND RECHARGE
XMQ ANODE QN VDDH VDDH {{ device("MQ") }}
XMR ANODE RCH VSS VSS {{ device("MR") }}
* DOWN SHIFTER, PULLED UP IN GILA_CONTROL
XMD DET ANODE VSS VSS {{ device("MD") }}
* UP SHIFTER TO QN
XMUN1 QN QON VSS VSS {{ device("MUN1") }}
XMUN2 QNB QONB VSS VSS {{ device("MUN2") }}
XMUP1 QNB QN VDDH VDDH {{ device("MUP1") }}
XMUP2 QN QNB VDDH VDDH {{ device("MUP2") }}
* QUENCH-OFF SENSE: REPLICA OF MQ WITH A WEAK PULL-DOWN, AND ITS DOWN SHIFTER
XMS QS QN VDDH VDDH {{ device("MS") }}
XMSP QS QN VSS VSS {{ device("MSP") }}
XMSD QOFF QS VSS VSS {{ device("MSD") }}
.ends
