* Rendered by make render from design/gila_control.json and gila/templates/gila_control.spice.j2; do not edit
.subckt gila_control SOUT DET QOFF HOLD_EXT SENSE QON QONB RCH VDD VSS
* PULL-UPS OF THE LEVEL SHIFTERS' OUTPUTS
XMPUD DET VSS VDD VDD {{ device("MPUD") }}
XMPUQ QOFF VSS VDD VDD {{ device("MPUQ") }}
* SET, GATED BY THE ARMING DELAY
XMSETN1 SN SOUT set0 VSS {{ device("MSETN1") }}
XMSETN2 set0 ARM VSS VSS {{ device("MSETN2") }}
XMSETP1 SN SOUT VDD VDD {{ device("MSETP1") }}
XMSETP2 SN ARM VDD VDD {{ device("MSETP2") }}
* LATCH
XMLATN1 L SN lat0 VSS {{ device("MLATN1") }}
XMLATN2 lat0 Q2 VSS VSS {{ device("MLATN2") }}
XMLATP1 L SN VDD VDD {{ device("MLATP1") }}
XMLATP2 L Q2 VDD VDD {{ device("MLATP2") }}
XMLAQN1 Q2 RN laq0 VSS {{ device("MLAQN1") }}
XMLAQN2 laq0 L VSS VSS {{ device("MLAQN2") }}
XMLAQP1 Q2 RN VDD VDD {{ device("MLAQP1") }}
XMLAQP2 Q2 L VDD VDD {{ device("MLAQP2") }}
* SENSE DRIVER
XMLNN LN L VSS VSS {{ device("MLNN") }}
XMLNP LN L VDD VDD {{ device("MLNP") }}
XMSNSN SENSE LN VSS VSS {{ device("MSNSN") }}
XMSNSP SENSE LN VDD VDD {{ device("MSNSP") }}
* QUENCH COMMAND
XMQBN1 QONB L qb0 VSS {{ device("MQBN1") }}
XMQBN2 qb0 EB VSS VSS {{ device("MQBN2") }}
XMQBP1 QONB L VDD VDD {{ device("MQBP1") }}
XMQBP2 QONB EB VDD VDD {{ device("MQBP2") }}
XMQONN QON QONB VSS VSS {{ device("MQONN") }}
XMQONP QON QONB VDD VDD {{ device("MQONP") }}
* HOLD-OFF
XMDHP D1 LN VDD VDD {{ device("MDHP") }}
XMDHN D1 LN VSS VSS {{ device("MDHN") }}
XMCDH VDD D1 VDD VDD {{ device("MCDH") }}
XMD1BN D1B D1 VSS VSS {{ device("MD1BN") }}
XMD1BP D1B D1 VDD VDD {{ device("MD1BP") }}
XMEP1 e0 LN VDD VDD {{ device("MEP1") }}
XMEP2 e1 D1B e0 VDD {{ device("MEP2") }}
XMEP3 E HOLD_EXT e1 VDD {{ device("MEP3") }}
XMEN1 E LN VSS VSS {{ device("MEN1") }}
XMEN2 E D1B VSS VSS {{ device("MEN2") }}
XMEN3 E HOLD_EXT VSS VSS {{ device("MEN3") }}
XMEBN EB E VSS VSS {{ device("MEBN") }}
XMEBP EB E VDD VDD {{ device("MEBP") }}
* RECHARGE PULSE
XMANN1 AN E an0 VSS {{ device("MANN1") }}
XMANN2 an0 QOFF VSS VSS {{ device("MANN2") }}
XMANP1 AN E VDD VDD {{ device("MANP1") }}
XMANP2 AN QOFF VDD VDD {{ device("MANP2") }}
XMDRP D2 AN VDD VDD {{ device("MDRP") }}
XMDRN D2 AN VSS VSS {{ device("MDRN") }}
XMCDR VDD D2 VDD VDD {{ device("MCDR") }}
XMRCHDP1 rchd0 AN VDD VDD {{ device("MRCHDP1") }}
XMRCHDP2 RCH D2 rchd0 VDD {{ device("MRCHDP2") }}
XMRCHDN1 RCH AN VSS VSS {{ device("MRCHDN1") }}
XMRCHDN2 RCH D2 VSS VSS {{ device("MRCHDN2") }}
* LATCH RESET AT THE END OF THE PULSE
XMRSTN1 RN E rst0 VSS {{ device("MRSTN1") }}
XMRSTN2 rst0 QOFF rst1 VSS {{ device("MRSTN2") }}
XMRSTN3 rst1 D2 VSS VSS {{ device("MRSTN3") }}
XMRSTP1 RN E VDD VDD {{ device("MRSTP1") }}
XMRSTP2 RN QOFF VDD VDD {{ device("MRSTP2") }}
XMRSTP3 RN D2 VDD VDD {{ device("MRSTP3") }}
* ARMING DELAY, THE MINIMUM SENSE LOW TIME
XMDLP ARM L VDD VDD {{ device("MDLP") }}
XMDLN ARM L VSS VSS {{ device("MDLN") }}
XMCDL VDD ARM VDD VDD {{ device("MCDL") }}
.ends
