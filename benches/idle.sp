GILA idle bench: quiescent current of gila_fe, VDD and VDDH together, with no event
* The defaults let the deck run by hand; signoff's .params come after them and win.
.param vdd=1.8 vddh=3.3 vbd=10 vex=2 cj=100f rs=1k
.csparam vdd_c = {vdd}
.csparam vex_c = {vex}

Vdd vdd 0 {vdd}
Vddh vddh 0 {vddh}
Vk k 0 {vbd+vex}
Vtune vtune 0 {vddh}
Vhold hold 0 0
Vev ev 0 0
Xspad k anode ev spad vbd={vbd} cj={cj} rs={rs}
Xdut anode vtune sense hold vddh vdd 0 gila_fe
* the counter's input
Csense sense 0 5f
* The control latch has a metastable operating point besides its two states: start it at rest, L low,
* and let a short transient release it, because an op alone can still land there.
.nodeset v(xdut.xctl.l)=0 v(xdut.xctl.q2)={vdd}
.ic v(xdut.xctl.l)=0 v(xdut.xctl.q2)={vdd}
* The default gmin passes more current across each junction than a cold device leaks; at 1e-18
* the transient drifts by nanoamperes, at 1e-16 it holds to a few percent of 1e-15.
.option gmin=1e-16

.control
tran 1n 200n
let n = length(time)
* At rest: the SPAD not avalanching (no more than leakage from its cathode), ANODE held at
* VSS by the VCR, the latch reset, SENSE and QON low. Any other state is no idle state, and
* its current is no figure.
let rest = (abs(i(vk)[n-1]) lt 1e-6) * (v(anode)[n-1] lt 0.1*vex_c) * (v(xdut.xctl.l)[n-1] lt vdd_c/2) * (v(sense)[n-1] lt vdd_c/2) * (v(xdut.qon)[n-1] lt vdd_c/2)
let iq_ua = 1e6*(abs(i(vdd)[n-1]) + abs(i(vddh)[n-1]))
if rest
  echo "iq_ua = $&iq_ua"
else
  echo "iq_ua = nan"
end
.endc
.end
