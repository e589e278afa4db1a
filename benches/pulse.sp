GILA pulse bench: one SPAD event on gila_fe, its quench delay, dead time and the pulses that time it
* The defaults let the deck run by hand (give it .param rvcr too: no default, so that a run
* that signoff gives no rvcr fails); signoff's .params come after them and win.
.param vdd=1.8 vddh=3.3 vbd=10 vex=2 cj=100f rs=1k
* the event's 50 % edge, and the run's end
.param tev=20n
.param tstop=400n
.csparam vdd_c = {vdd}
.csparam vddh_c = {vddh}
.csparam vex_c = {vex}
.csparam rvcr_c = {rvcr}
.csparam tev_c = {tev}
.csparam tstop_c = {tstop}

Vdd vdd 0 {vdd}
Vddh vddh 0 {vddh}
Vk k 0 {vbd+vex}
Vtune vtune 0 {vddh}
Vhold hold 0 0
* holds ANODE at 0.1 V through 1 mOhm for the trim, and through 1 TOhm (open) in the run
Vforce af 0 0.1
Rforce anode af 1e12
* one event, 50 ps edges
Vev ev 0 PWL(0 0 {tev-25p} 0 {tev+25p} 1 {tev+1n} 1 {tev+1.05n} 0)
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
let a_hi = vex_c + 0.5
let a_lo = 0.1*vex_c
let qn_thr = vddh_c - 0.9
let n = 0
let s = 0
let up = 0
let sense_rises = 0
let t_sr = -1
let t_ar = -1
let t_af = -1
let t_sf = -1
let t_rr = -1
let t_rf = -1
let t_rl = -1
let t_qr = -1
let t_qf = -1
let t_of = -1
let t_nr = -1
let a_end = 0
let s_end = 0
let r_end = 0
let ok = 0
let trimmed = 0
let ready = 0
let quench_delay_ns = 0
let dead_time_ns = 0
let holdoff_ns = 0
let rch_width_ns = 0
let return_ns = 0
let overlap_ns = 0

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

* An rvcr outside the VCR's range leaves an end of the bisection unmoved. The run is skipped
* then, so every measure keeps its start value and every figure below prints nan.
if trimmed
  tran 50p $&tstop_c
  * SENSE's rising edges through VDD/2, counted over the whole run
  let s = v(sense) gt half
  let n = length(s)
  let up = (s[1,n-1] - s[0,n-2]) gt 0
  let sense_rises = floor(mean(up)*length(up) + 0.5)
  * where each waveform ends: the last crossing of a level is a fall exactly when the run ends below it
  let a_end = v(anode)[n-1]
  let s_end = v(sense)[n-1]
  let r_end = v(xdut.rch)[n-1]
  meas tran t_sr when v(sense)=$&half rise=1
  meas tran t_ar when v(anode)=$&a_hi rise=1
  meas tran t_af when v(anode)=$&a_lo cross=last
  meas tran t_sf when v(sense)=$&half cross=last
  meas tran t_rr when v(xdut.rch)=$&half rise=1
  meas tran t_rf when v(xdut.rch)=$&half fall=1
  meas tran t_rl when v(xdut.rch)=$&half cross=last
  meas tran t_qr when v(xdut.qon)=$&half rise=1
  meas tran t_qf when v(xdut.qon)=$&half fall=1
  meas tran t_of when v(xdut.sout)=$&half fall=1
  meas tran t_nr when v(xdut.xhv.qn)=$&qn_thr rise=1
end

* QUENCH DELAY: the event to the later of SENSE and ANODE rising, both after the event
let ok = (sense_rises eq 1) * (t_sr gt tev_c) * (t_ar gt tev_c)
if ok
  * the later of two instants: (a + b + |a - b|)/2 (vecmax takes one vector, not two)
  let quench_delay_ns = 1e9*((t_sr + t_ar + abs(t_sr - t_ar))/2 - tev_c)
  echo "quench_delay_ns = $&quench_delay_ns"
else
  echo "quench_delay_ns = nan"
end
* DEAD TIME: the event to the ready instant, the last of ANODE below 0.1 vex, SENSE low and
* RCH released. An RCH that never rose releases nothing; one that ends high is never released.
if t_rl lt 0
  let t_rl = 0
end
let ok = (sense_rises eq 1) * (t_af gt tev_c) * (a_end lt a_lo) * (t_sf gt tev_c) * (s_end lt half) * (r_end lt half)
if ok
  let ready = (t_af + t_sf + abs(t_af - t_sf))/2
  let ready = (ready + t_rl + abs(ready - t_rl))/2
  let dead_time_ns = 1e9*(ready - tev_c)
  echo "dead_time_ns = $&dead_time_ns"
else
  echo "dead_time_ns = nan"
end
if trimmed
  echo "sense_rises = $&sense_rises"
else
  echo "sense_rises = nan"
end
* THE PULSES BEHIND IT, for information
if (t_qr gt 0) * (t_qf gt 0)
  let holdoff_ns = 1e9*(t_qf - t_qr)
  echo "holdoff_ns = $&holdoff_ns"
else
  echo "holdoff_ns = nan"
end
if (t_rr gt 0) * (t_rf gt 0)
  let rch_width_ns = 1e9*(t_rf - t_rr)
  echo "rch_width_ns = $&rch_width_ns"
else
  echo "rch_width_ns = nan"
end
if (t_rr gt 0) * (t_of gt 0)
  let return_ns = 1e9*(t_of - t_rr)
  echo "return_ns = $&return_ns"
else
  echo "return_ns = nan"
end
if (t_rr gt 0) * (t_nr gt 0)
  let overlap_ns = 1e9*(t_nr - t_rr)
  echo "overlap_ns = $&overlap_ns"
else
  echo "overlap_ns = nan"
end
if trimmed
  echo "vtune_v = $&vtune_v"
else
  echo "vtune_v = nan"
end
.endc
.end
