GILA VCR bench: gila_fe's VCR resistance at ANODE = 0.1 V against VTUNE, and its current at ANODE = VDDH
* The defaults let the deck run by hand; signoff's .params come after them and win.
.param vdd=1.8 vddh=3.3 vbd=10 vex=2 cj=100f rs=1k
* the VCR's lowest and highest settings, in ohms
.param rvcr_low=1e4 rvcr_high=1e5
.csparam vdd_c = {vdd}
.csparam vddh_c = {vddh}
.csparam rvcr_low_c = {rvcr_low}
.csparam rvcr_high_c = {rvcr_high}

Vdd vdd 0 {vdd}
Vddh vddh 0 {vddh}
Vk k 0 {vbd+vex}
Vtune vtune 0 {vddh}
Vhold hold 0 0
Vev ev 0 0
* ANODE forced at 0.1 V; the current into ANODE is -i(vforce)
Vforce af 0 0.1
Rforce anode af 1m
Xspad k anode ev spad vbd={vbd} cj={cj} rs={rs}
Xdut anode vtune sense hold vddh vdd 0 gila_fe
Csense sense 0 5f
* The control latch has a third, metastable operating point (QON high, the quench device feeding
* ANODE), which a plain op found at -40 C. Each reading is therefore the end of a short transient
* whose operating point holds the latch at rest, L low.
.nodeset v(xdut.xctl.l)=0 v(xdut.xctl.q2)={vdd}
.ic v(xdut.xctl.l)=0 v(xdut.xctl.q2)={vdd}

.control
* Work vectors made before the first analysis live in the const plot and outlive each op's plot.
let lo = 0
let hi = 0
let mid = 0
let iin = 0
let r_min_kohm = 0
let target = 0
let vtune_low_v = 0
let vtune_high_v = 0
let i_low_ua = 0
let i_high_ua = 0
let va = 0
let n = 0
* per setting, low then high: its R, the trimmed VTUNE, whether the trim reached it, the current
let targets = vector(2)
let targets[0] = rvcr_low_c
let targets[1] = rvcr_high_c
let trim = vector(2)
let reached = vector(2)
let current = vector(2)
* R at full VTUNE
tran 10p 0.5n
let n = length(time)
let iin = -i(vforce)[n-1]
let va = v(anode)[n-1]
destroy all
let r_min_kohm = 1e-3*va/iin
echo "r_min_kohm = $&r_min_kohm"
* VTUNE for each setting, by bisection. R falls as VTUNE rises; a current below
* 0.1 V / R, or flowing out of ANODE (leakage at low VTUNE), means R is still too high.
* A setting outside the VCR's range leaves one end of its bisection where it started: hi at
* VDDH when R is above the setting even there, lo at 0 V when R is below it even there. Such a
* setting prints nan and gets no current run, because that end would read as a trim.
foreach k 0 1
  let target = targets[$k]
  let lo = 0
  let hi = vddh_c
  repeat 24
    let mid = (lo + hi)/2
    alter vtune dc = $&mid
    tran 10p 0.5n
    let n = length(time)
    let iin = -i(vforce)[n-1]
    let va = v(anode)[n-1]
    destroy all
    if iin < va/target
      let lo = mid
    else
      let hi = mid
    end
  end
  let trim[$k] = (lo + hi)/2
  let reached[$k] = (lo gt 0) * (hi lt vddh_c)
end
if reached[0]
  let vtune_low_v = trim[0]
  echo "vtune_low_v = $&vtune_low_v"
else
  echo "vtune_low_v = nan"
end
if reached[1]
  let vtune_high_v = trim[1]
  echo "vtune_high_v = $&vtune_high_v"
else
  echo "vtune_high_v = nan"
end
* The VCR's current at ANODE = VDDH. HOLD_EXT high keeps RCH low, and the quench device sits
* at VDS = 0, so the current into ANODE is the VCR's (checked at every corner and temperature:
* the quench and recharge devices carry below 2 nA). The front end sets its latch on the step to
* VDDH, so the reading waits 10 ns for the set to settle.
alter vforce dc = $&vddh_c
alter vhold dc = $&vdd_c
foreach k 0 1
  if reached[$k]
    let mid = trim[$k]
    alter vtune dc = $&mid
    tran 50p 10n
    let n = length(time)
    let iin = -1e6*i(vforce)[n-1]
    destroy all
    let current[$k] = iin
  end
end
if reached[0]
  let i_low_ua = current[0]
  echo "i_low_ua = $&i_low_ua"
else
  echo "i_low_ua = nan"
end
if reached[1]
  let i_high_ua = current[1]
  echo "i_high_ua = $&i_high_ua"
else
  echo "i_high_ua = nan"
end
.endc
.end
