GILA retrigger bench: a second SPAD event on gila_fe as ANODE falls through 1.5 V in recharge, counted, and the time to ready
* The defaults let the deck run by hand (give it .param rvcr too: no default, so that a run
* that signoff gives no rvcr fails); signoff's .params come after them and win.
.param vdd=1.8 vddh=3.3 vbd=10 vex=2 cj=100f rs=1k
* the first event's 50 % edge; the second's, out of the first run and moved in for the second;
* and each run's end
.param tev=20n
.param t2=1u
.param tstop=400n
.csparam vdd_c = {vdd}
.csparam vddh_c = {vddh}
.csparam vex_c = {vex}
.csparam rvcr_c = {rvcr}
.csparam tstop_c = {tstop}

Vdd vdd 0 {vdd}
Vddh vddh 0 {vddh}
Vk k 0 {vbd+vex}
Vtune vtune 0 {vddh}
Vhold hold 0 0
* holds ANODE at 0.1 V through 1 mOhm for the trim, and through 1 TOhm (open) in the runs
Vforce af 0 0.1
Rforce anode af 1e12
* two events, 50 ps edges
Vev ev 0 PWL(0 0 {tev-25p} 0 {tev+25p} 1 {tev+1n} 1 {tev+1.05n} 0 {t2-25p} 0 {t2+25p} 1 {t2+1n} 1 {t2+1.05n} 0)
Xspad k anode ev spad vbd={vbd} cj={cj} rs={rs}
Xdut anode vtune sense hold vddh vdd 0 gila_fe
* the counter's input
Csense sense 0 5f
* The control latch has a metastable operating point besides its two states: start it at rest, L low.
.nodeset v(xdut.xctl.l)=0 v(xdut.xctl.q2)={vdd}
.ic v(xdut.xctl.l)=0 v(xdut.xctl.q2)={vdd}

.control
* Work vectors made before the first analysis live in the const plot, where every later
* plot finds them; a measure that fails leaves the value that its vector held.
let lo = 0
let hi = 0
let mid = 0
let iin = 0
let va = 0
let vtune_v = 0
let half = vdd_c/2
let a_lo = 0.1*vex_c
let t15 = -1
let trimmed = 0
let n = 0
let s = 0
let up = 0
let sense_rises = 0
let t_af = -1
let t_sf = -1
let t_rl = -1
let a_end = 0
let s_end = 0
let r_end = 0
let ok = 0
let ready = 0
let recovery_ns = 0
let a_hi = vex_c + 0.5
let t_sr2 = -1
let t_ar2 = -1
let requench_ns = 0

* TRIM: VTUNE such that R = V/I into ANODE, held at 0.1 V, equals rvcr. R falls as VTUNE
* rises; a current below 0.1 V / rvcr, or one out of ANODE (leakage), means R is too high.
alter rforce = 1e-3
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
  if iin < va/rvcr_c
    let lo = mid
  else
    let hi = mid
  end
end
let vtune_v = (lo + hi)/2
let trimmed = (lo gt 0) * (hi lt vddh_c)
alter vtune dc = $&vtune_v
alter rforce = 1e12

* FIRST RUN, one event: where ANODE falls through 1.5 V in its recharge. An rvcr outside the
* VCR's range leaves an end of the bisection unmoved, and then neither run is made, so t15
* keeps its start value and every figure below prints nan.
if trimmed
  tran 50p $&tstop_c
  meas tran t15 when v(anode)=1.5 fall=1
end

* SECOND RUN: the second event there. reset undoes every alter, so VTUNE is trimmed again.
if t15 gt 0
  alterparam t2 = $&t15
  reset
  alter vtune dc = $&vtune_v
  tran 50p $&tstop_c
  * SENSE's rising edges through VDD/2, counted over the whole run
  let s = v(sense) gt half
  let n = length(s)
  let up = (s[1,n-1] - s[0,n-2]) gt 0
  let sense_rises = floor(mean(up)*length(up) + 0.5)
  * the ready instant, as in the pulse bench: the last of ANODE below 0.1 vex, SENSE low and
  * RCH released; the last crossing of a level is a fall exactly when the run ends below it
  let a_end = v(anode)[n-1]
  let s_end = v(sense)[n-1]
  let r_end = v(xdut.rch)[n-1]
  meas tran t_af when v(anode)=$&a_lo cross=last
  meas tran t_sf when v(sense)=$&half cross=last
  meas tran t_rl when v(xdut.rch)=$&half cross=last
  * the second event's quench: to the later of the second SENSE rise and ANODE at vex + 0.5 V
  meas tran t_sr2 when v(sense)=$&half rise=2
  meas tran t_ar2 when v(anode)=$&a_hi rise=1 from=$&t15
  if t_rl lt 0
    let t_rl = 0
  end
  let ready = (t_af + t_sf + abs(t_af - t_sf))/2
  let ready = (ready + t_rl + abs(ready - t_rl))/2
  let ok = (sense_rises eq 2) * (t_af gt t15) * (a_end lt a_lo) * (t_sf gt t15) * (s_end lt half) * (r_end lt half) * (ready gt t15)
else
  let ok = 0
end
if ok
  let recovery_ns = 1e9*(ready - t15)
  echo "recovery_ns = $&recovery_ns"
else
  echo "recovery_ns = nan"
end
if ok * (t_sr2 gt t15) * (t_ar2 gt t15)
  let requench_ns = 1e9*((t_sr2 + t_ar2 + abs(t_sr2 - t_ar2))/2 - t15)
  echo "requench_ns = $&requench_ns"
else
  echo "requench_ns = nan"
end
* with no fall through 1.5 V there was no second run, and nothing was counted
if t15 gt 0
  echo "sense_rises = $&sense_rises"
else
  echo "sense_rises = nan"
end
if trimmed
  echo "vtune_v = $&vtune_v"
else
  echo "vtune_v = nan"
end
.endc
.end
