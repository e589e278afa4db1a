GILA power-up bench: gila_fe woken with its control latch set, then reset, and one SPAD event after the supply ramp
* The defaults let the deck run by hand; signoff's .params come after them and win.
.param vdd=1.8 vddh=3.3 vbd=10 vex=2 cj=100f rs=1k
* the supplies' ramp, the event's 50 % edge, and the run's end
.param tramp=10u
.param tev=12u
.param tstop=12.5u
* The wake state is pushed: a small current into one latch node while the supplies pass the
* wake-up region, released well before the ramp ends. ipl pushes L (set), ipq Q2 (reset).
.param tpush=5u
.param ipl=1.5u
.param ipq=0
.csparam vdd_c = {vdd}
.csparam tramp_c = {tramp}
.csparam tpush_c = {tpush}
.csparam tstop_c = {tstop}

Vdd vdd 0 PWL(0 0 {tramp} {vdd})
Vddh vddh 0 PWL(0 0 {tramp} {vddh})
Vtune vtune 0 PWL(0 0 {tramp} {vddh})
Vk k 0 {vbd+vex}
Vhold hold 0 0
* one event, 50 ps edges
Vev ev 0 PWL(0 0 {tev-25p} 0 {tev+25p} 1 {tev+1n} 1 {tev+1.05n} 0)
Xspad k anode ev spad vbd={vbd} cj={cj} rs={rs}
Xdut anode vtune sense hold vddh vdd 0 gila_fe
* the counter's input
Csense sense 0 5f
Ipushl 0 xdut.xctl.l PWL(0 {ipl} {tpush} {ipl} {tpush+500n} 0)
Ipushq 0 xdut.xctl.q2 PWL(0 {ipq} {tpush} {ipq} {tpush+500n} 0)

.control
* Work vectors made before the first analysis live in the const plot, where every later plot
* finds them; a measure that fails leaves the value that its vector held.
let set_seen = 0
let q2_push = -1
let vdd_push = -1
let woke_set = 0
let woke_reset = 0
let n = 0
let s = 0
let up = 0
let rises = 0
let rises_set = 0
let rises_reset = 0
* run 1 wakes set, run 2 reset
foreach run 1 2
  if $run = 2
    alterparam ipl = 0
    alterparam ipq = 1.5u
    reset
  end
  tran 1n $&tstop_c 0 5n
  * WAKE STATE. The latch counts as set where it drives SENSE: L and SENSE above half of
  * VDD and Q2 below, while the push holds and VDD is above a quarter of its end value. The
  * set run must be seen so (its own reset may clear it before the push ends); the reset run
  * never, with Q2 above half of VDD at the end of the push.
  let s = (v(xdut.xctl.l) gt v(vdd)/2) * (v(xdut.xctl.q2) lt v(vdd)/2) * (v(sense) gt v(vdd)/2)
  let set_seen = vecmax(s * (time lt tpush_c) * (v(vdd) gt vdd_c/4))
  let q2_push = -1
  let vdd_push = -1
  meas tran q2_push find v(xdut.xctl.q2) at=$&tpush_c
  meas tran vdd_push find v(vdd) at=$&tpush_c
  * SENSE's rising edges through VDD/2 after the ramp: both samples of an edge past its end
  let s = v(sense) gt vdd_c/2
  let n = length(s)
  let up = ((s[1,n-1] - s[0,n-2]) gt 0) * (time[0,n-2] gt tramp_c)
  let rises = floor(mean(up)*length(up) + 0.5)
  if $run = 1
    let woke_set = set_seen
    let rises_set = rises
  else
    let woke_reset = (1 - set_seen) * (vdd_push gt 0) * (q2_push gt vdd_push/2)
    let rises_reset = rises
  end
end
* A run that did not wake in its intended state measured nothing: -1 fails the row.
if woke_set
  echo "sense_rises = $&rises_set"
else
  echo "sense_rises = -1"
end
if woke_reset
  echo "sense_rises = $&rises_reset"
else
  echo "sense_rises = -1"
end
echo "woke_set = $&woke_set"
echo "woke_reset = $&woke_reset"
.endc
.end
