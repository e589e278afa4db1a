* Behavioural stand-in for gila_fe, for tests/test_fe_benches.py: no kit models, the real cell's
* ports and the nets that the benches probe (QON, RCH, SOUT; XHV's QN; XCTL's L and Q2).
* The global .param toy_sense sets how SENSE follows the latch: 1 once per quench, 0 never,
* 2 twice (the latch XOR a copy of it 0.3 ns late). Inner states run from 0 to 1.
.subckt gila_fe ANODE VTUNE SENSE HOLD_EXT VDDH VDD VSS
XHV ANODE VTUNE QON RCH DET VDDH VDD VSS fe_toy_hv
XCTL DET HOLD_EXT QON RCH SOUT SENSE VDD VSS fe_toy_control
.ends

.subckt fe_toy_hv ANODE VTUNE QON RCH DET VDDH VDD VSS
* VCR: R = 5 kOhm * VDDH / VTUNE, so 10 kOhm at VTUNE = VDDH/2 and 100 kOhm at VDDH/20
Bvcr ANODE VSS I = V(ANODE,VSS)*V(VTUNE,VSS)/(max(V(VDDH,VSS),1e-3)*5k)
* quench switch from VDDH while QN is low, 500 Ohm; recharge switch to VSS while RCH is high, 5 kOhm
Bqn QN VSS V = V(VDDH,VSS)*(1 - 0.5*(1+tanh((V(QON,VSS)/max(V(VDD,VSS),1e-3) - 0.5)/0.05)))
Bq VDDH ANODE I = (1 - V(QN,VSS)/max(V(VDDH,VSS),1e-3))*V(VDDH,ANODE)/500
Br ANODE VSS I = 0.5*(1+tanh((V(RCH,VSS)/max(V(VDD,VSS),1e-3) - 0.5)/0.05))*V(ANODE,VSS)/5k
* detector: ANODE above 1 V
Bdet DET VSS V = V(VDD,VSS)*0.5*(1+tanh((V(ANODE,VSS) - 1)/0.05))
.ends

.subckt fe_toy_control DET HOLD_EXT QON RCH SOUT SENSE VDD VSS
Bdet1 det1 0 V = 0.5*(1+tanh((V(DET,VSS)/max(V(VDD,VSS),1e-3) - 0.5)/0.05))
Bhold hold1 0 V = 0.5*(1+tanh((V(HOLD_EXT,VSS)/max(V(VDD,VSS),1e-3) - 0.5)/0.05))
* latch L (its state l1 = V(L)/V(VDD)), set by DET, reset while the recharge phase p1 lasts.
* Its DC solutions are rest and a metastable point: the benches' .nodeset on L picks rest.
Blt lt VSS V = V(VDD,VSS)*0.5*(1+tanh((max(V(det1), V(l1))*(1 - V(p1)) - 0.5)/0.05))
Rl lt L 1k
Cl L VSS 10f
Bl1 l1 0 V = V(L,VSS)/max(V(VDD,VSS),1e-3)
* hold-off: the latch delayed by an RC of 3 ns sets the recharge phase, unless HOLD_EXT is high
Bd1 d1s 0 V = V(l1)
Rd1 d1s d1 3k
Cd1 d1 0 1p
* recharge phase p1: set by the hold-off, reset by itself delayed by an RC of 2 ns
Bpt pt 0 V = 0.5*(1+tanh((max(0.5*(1+tanh((V(d1) - 0.5)/0.05))*(1 - V(hold1)), V(p1))*(1 - 0.5*(1+tanh((V(d2) - 0.5)/0.05))) - 0.5)/0.05))
Rp pt p1 1k
Cp p1 0 10f
Bd2 d2s 0 V = V(p1)
Rd2 d2s d2 2k
Cd2 d2 0 1p
* the nets
BQ2 Q2 VSS V = V(VDD,VSS) - V(L,VSS)
Bqon QON VSS V = V(VDD,VSS)*V(l1)
Brch RCH VSS V = V(VDD,VSS)*V(p1)
Bsout SOUT VSS V = V(DET,VSS)
* SENSE: the latch, nothing, or the latch XOR a copy 0.3 ns late
Bl2 l2s 0 V = V(l1)
Rl2 l2s l2 300
Cl2 l2 0 1p
Bl3 l3 0 V = 0.5*(1+tanh((V(l2) - 0.5)/0.05))
Bsense SENSE VSS V = V(VDD,VSS)*({toy_sense*(2-toy_sense)}*V(l1) + {toy_sense*(toy_sense-1)/2}*(V(l1) + V(l3) - 2*V(l1)*V(l3)))
.ends
