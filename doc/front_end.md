# Front end

`gila_fe` senses the SPAD's anode, quenches it to VDDH, holds it off, recharges it to VSS and reports each avalanche as one rising edge on SENSE. The SPAD's cathode sits at vbd + vex off chip, and ANODE rests at VSS through the VCR.

| Port | Domain | Direction | Use |
|---|---|---|---|
| ANODE | 3.3 V | inout | SPAD anode |
| VTUNE | 3.3 V | input, analog | gate of the VCR |
| SENSE | 1.8 V | output | one rising edge per detected avalanche, high until the front end re-arms |
| HOLD_EXT | 1.8 V | input | extends the hold-off while high; tied low in the benches |
| VDDH | supply | | 3.3 V, quench, recharge and level shifters |
| VDD | supply | | 1.8 V, trigger and control |
| VSS | supply | | ground, one substrate tap net |

The rows are met at VDD = 1.8 V and VDDH = 3.3 V, those of the pulse and retrigger benches with VTUNE set for 10 to 100 kOhm. The benches run at those supplies alone, and the pulse and retrigger benches at the two ends of that range. With `gila_hv` and the trigger extracted, the quench delay fails its row at ss with VDD a few percent low, and at ss and 125 C with VTUNE at VDDH.

It contains three cells of our own, each with its own template, design point and layout module:

- `gila_hv` holds every thick-oxide device (`nfet_g5v0d10v5`, `pfet_g5v0d10v5`). It is drawn with its guard rings (`doc/layout.md`).
- `gila_control` holds the thin-oxide latch, delays and gates. Its layout is not built yet.
- `gila_schmitt` is the trigger of `doc/schmitt.md`, with DET on its input and SOUT on its output.

## Circuit

| Device | Cell | Nets (D G S) | Job |
|---|---|---|---|
| MVCR | gila_hv | ANODE VTUNE VSS | voltage-controlled resistor, 10 to 100 kOhm |
| MQ | gila_hv | ANODE QN VDDH | quench, on while QN is low |
| MR | gila_hv | ANODE RCH VSS | recharge, gate driven at 1.8 V |
| MD | gila_hv | DET ANODE VSS | down shifter, pulls DET low when ANODE rises |
| MUN1, MUN2, MUP1, MUP2 | gila_hv | QN, QNB | cross-coupled up shifter from QON and QONB to QN |
| MS | gila_hv | QS QN VDDH | replica of MQ, senses the quench device |
| MSP | gila_hv | QS QONB VSS | weak pull-down of QS once the quench is released |
| MSD | gila_hv | QOFF QS VSS | down shifter of QS into the 1.8 V domain |
| MPUD, MPUQ | gila_control | DET, QOFF | weak pull-ups, always on |
| latch and gates | gila_control | | set gate, NAND latch, SENSE driver, quench command |
| DH, DR, DL | gila_control | D1, D2, ARM | hold-off, recharge and arming delays |

An avalanche lifts ANODE through the SPAD's series resistance. MD pulls DET down against its weak pull-up, and SOUT rises. At rest ARM is high, so the set gate fires and the latch sets. SENSE rises and QON rises, the up shifter pulls QN low, and MQ lifts ANODE to VDDH, where the SPAD sits VDDH - vex below breakdown and the avalanche stops.

The hold-off delay DH starts when the latch sets. It is a weak PMOS of the same size as DET's pull-up, charging a PMOS capacitor, and it is discharged at once when the latch resets. When it has charged and HOLD_EXT is low, the hold-off has expired (E), QON falls and QN rises.

RCH waits for the quench device to be sensed off. MS is a small copy of MQ with the same gate and source, and MSP pulls its drain QS down only after the quench has been released. QS falls once MS's current is smaller than MSP's, which is when MQ carries a few tens of microamperes at most, and MSD then lets QOFF rise. A fixed gate delay from QN would let MQ and MR conduct together, because QN rises in 0.5 to 1.2 ns.

With E and QOFF high, RCH rises and MR pulls ANODE to VSS. The recharge delay DR ends the pulse. It is charged by the same weak PMOS as DET's pull-up, so its width tracks the time that the pull-up takes to return DET and SOUT after the recharge, and its capacitor is sized on the schematic so that the pulse lasts twice that return at every corner and temperature (`rch_margin`). After extraction of `gila_hv` and the trigger the return is longer, and the ratio falls below 2 at 125 C with the VCR at 100 kOhm. At the end of the pulse RCH falls and the latch resets, so SENSE falls. The VCR then holds ANODE at VSS until the next avalanche.

After SENSE falls, the arming delay DL keeps the set gate closed for a minimum SENSE low time. An avalanche that arrives during the recharge holds ANODE against MR, near 1.5 V for the default SPAD, which is above the detection threshold, so SOUT is still high when the pulse ends. With a SPAD of higher rs the held level can lie under the threshold, and the avalanche is then detected when the pulse ends and MR lets go. Either way the latch resets, and once ARM rises it sets again: SENSE rises a second time and the avalanche is quenched and counted. A latch that wakes up set runs the same chain from its own level and resets itself, so no state outlives one cycle. SENSE can rise once while the supplies come up, with no event, so the counter is cleared after power-up.

Every thin PMOS that is off at rest has L of 0.25 um or more, because an off `pfet_01v8` at L = 0.15 um leaks 160 nA per micron at ff and 125 C and only 39 pA per micron at L = 0.25 um. Every template passes the drain and source areas and perimeters as Magic draws them (0.29 um of diffusion along the channel for all four device kinds).

## Sizing

`make size` sizes the three cells in turn (the trigger, then `gila_hv`, then `gila_control`) from the fits in `build/fit` and the sections `[hv]`, `[control]` and `[front_end]` of `specs/default.toml`, and writes `design/gila_hv.json`, `design/gila_control.json` and `design/gila_fe.json`. Every current below is the fitted EKV model's at each corner and temperature.

| Device | W/L (um) | Set by |
|---|---|---|
| MVCR | 0.9/1 | R at ANODE = 0.1 V and VTUNE = VDDH under the row's 10 kOhm by the margin `r_min_margin` (1.1) at the worst point, and the 100 kOhm setting at least 50 mV above the fitted VT (`gila/equations/vcr.py`) |
| MQ | 3.71/0.5 | ANODE lifted from vex to vex + 0.5 V within `quench_rise_ns` (0.3 ns) against the VCR at its 10 kOhm setting, from the integral of C dV / I with ANODE's capacitance (cj and 0.67 fF per um of thick drain) (`quench.py`) |
| MR | 4.19/0.5 | ANODE from VDDH to 0.1 vex within `recharge_ns` (1.5 ns) with RCH at 1.8 V, against what MQ still passes at the sensed point (`recharge.py`) |
| MD | 1.33/0.5 | DET from VDD to the trigger's V_LH within 0.2 ns with ANODE at vex, against the pull-up (`shifters.py`), and wider where the detection margin asks for it (below) |
| MUN1, MUN2 | 1.71/0.5 | three times the current of the cross-coupled PMOS with QN at VDDH/2 (`shifters.py`); the skewed corners sf and fs are not fitted, so the ratio is not held there |
| MUP1, MUP2, MSD | 0.42/0.5 | the kit's least width |
| MS | 0.43/0.5 | at the sensed point MQ passes at most 0.2 of MR's current (`shifters.py`) |
| MSP | 0.42/2 | weak, so that QS falls only once MS is nearly off |
| MPUD, MPUQ and the three delay chargers | 1/2 | weak and fitted exactly; a 0.42 um PMOS carries 0.95 to 1.33 times the current of the 1 um fit per micron, which the fits cannot follow |
| MCDH | 2/4.43 | a hold-off of at least `holdoff_min_ns` (5 ns) at the fastest point (`holdoff.py`) |
| MCDR | 2/4.35 | an RCH pulse of `rch_margin` (2.0) times the trigger's return as timed on the schematic, or of the time to bring ANODE below 0.1 vex if that is longer, at every point (`recharge.py`) |
| MCDL | 2/0.27 | a SENSE low time of at least `sense_low_min_ns` (1 ns) before the latch can set again |
| logic | 0.42/0.15 and 0.84/0.25 | NMOS and PMOS of every gate; the set and quench stacks' NMOS 0.84/0.15, the SENSE, QON and RCH drivers 1/0.15 and 2/0.25 |

The timing figures come from `gila/equations/control.py`, which integrates the front end's nets stage by stage through one event (set, hold-off, release, recharge and the latch setting again) with the fitted currents, the devices' gate and junction capacitances and the trigger's own output current. Every corner, temperature and VCR setting is one row of numpy arrays, and each step of a stage takes every device on its nets in one model call, at the nets' levels and again with each net nudged, which gives each node its own conductance. A stage that stalls short of its event, or has not ended once the dead time that the specification allows has passed, stops `make size` with the stage, the point and the nets' levels. The control's three sizing rounds share the trigger's table and the stages up to the quench, which no delay capacitor loads. Triggers of 8 um devices are followed through the whole front end (`tests/cases/wide`): one sized for 2 mV of sigma needs an RCH pulse of 21 ns at ss and 27 C, because the always-on pull-up returns DET slowly across the trigger's input gates, and one sized for 480 mV of hysteresis is refused for a quench delay of up to 3.2 ns. `gila/equations/leakage.py` sums the current of every device that is off at rest at each corner and temperature against `iq_max_ua`. `make size` also estimates the front end's bounding box from Magic-generated device boxes (`gila/area.py`): one p+ ring around the thick NMOS, one VDDH well with its ring around the thick PMOS, the 2.0 um moats, the thin devices in rows and a routing allowance of half the bare row height. The estimate is 650 um2 against the row's 900 um2 (`design/gila_fe.json`, key `area_um2`).

## Any SPAD

GILA sizes the front end for the SPAD and the VCR settings that the specification states. `[front_end]` takes cj 20 to 500 fF, rs 0.5 to 5 kOhm, vex from 0.5 V to VDDH - 0.5 V, any vbd, a VCR reach (`r_min_max_kohm`) of 2 to 100 kOhm and settings (`rvcr_kohm`) at or above the reach, and refuses a value outside these ranges by name. Inside them the sizer checks four conditions and refuses with the condition and its figures where one cannot hold:

| Condition | What is checked | Refusal starts with |
|---|---|---|
| Own rise | The pulse timing follows ANODE through rs and cj until DET falls or ANODE settles, and the quench delay must meet `quench_delay_max_ns` at every point. The refusal gives rs C ln(L / (L - V_det)) at the failing point. | `no size of gila_fe meets its targets` |
| Detection | The avalanche's level on ANODE against the VCR, vex R / (R + rs) for a resistor and solved on the fitted VCR here, clears the detection threshold by `detect_margin_v` (0.2 V) at every point, every setting and VTUNE = VDDH. MD is widened up to 20 um until it holds. | `detection:` |
| Recharge against a second avalanche | An avalanche during the RCH pulse is held where its current through rs meets MR's. The retrigger row needs it detected, either then or once the pulse ends and MR lets go, and the detection margin already covers the second case. So the held level (`hold_v` in `design/gila_hv.json`) is reported and not a condition of its own. The recharge time is sized by `recharge_ns` and the dead time is held to `dead_time_max_ns`. | `no size of gila_fe meets its targets` |
| Quench | vex + 0.5 V must lie below VDDH, MQ is sized to reach it against the VCR at its lowest setting, and with VTUNE = VDDH MQ and the VCR must settle ANODE above vex, so that the SPAD is held under breakdown. | `quench:` |

A target that no size can meet stops `make size` with the figure, the point and the target, and nothing is written. Parts of the box lie outside the region for this circuit. At vex 1.3 V with the default rs the avalanche against the VCR at VTUNE = VDDH clears the threshold by only 0.17 V. At vex 2.8 V the quench target reaches VDDH. cj 200 fF with rs 2 kOhm at vex 1.6 V puts the quench delay over 3 ns at ss and 125 C. These three and an unmeetable dead time are the refused cases of `tests/test_region.py`, and the four own cases of `make predict` lie just inside the edges (`doc/predictions.md`).

## The SPAD model

The benches use a behavioural SPAD of our own, `spad K A EV` in `models/spad.spice`, rendered by `make render` from `gila/templates/spad.spice.j2` with the defaults of the specification's tt corner. It is a bench part with no silicon claim and never enters a cell.

- The junction capacitance cj sits between K and A.
- While its latch state x is set, the avalanche current from K to A is x·max(V(K,A) - vbd, 0)/rs, which is zero at breakdown.
- An event pulse on EV (0 to 1 V) sets the latch only while V(K,A) is above vbd. The latch holds until V(K,A) falls to breakdown, so an event below breakdown is lost and an event during recharge starts an avalanche that is weaker in proportion to its excess.
- The state is a smooth OR of the event and its own hold, gated by "above breakdown" and stepped once more, and it follows that target through a 10 ps RC, which breaks the algebraic loop. A nodeset starts the operating point from reset.

It leaves out detection probability, dark counts, afterpulsing, jitter, build-up statistics, a latching current, leakage below breakdown, noise and the temperature dependence of vbd. `tests/test_spad.py` holds it against hand calculations: with a load R from anode to ground it settles at vex·R/(R + rs), and the latch releases at V(K,A) = vbd.

## Benches

Each bench that runs a transient first trims VTUNE in its control section by bisection, so that the VCR is at the row's setting at ANODE = 0.1 V at every corner (the row parameter `rvcr`, 10 or 100 kOhm in the default design). A setting outside the VCR's range leaves one end of the bisection where it started, at VDDH or at 0 V. The bench then prints nan for every figure and skips its run, because the run would be at the wrong resistance.

| Bench | What it prints |
|---|---|
| `benches/vcr.sp` | `r_min_kohm` at VTUNE = VDDH, `vtune_low_v` and `vtune_high_v` at the lowest and the highest setting (the deck parameters `rvcr_low` and `rvcr_high` in ohms, 10 and 100 kOhm by default), and the VCR's current at ANODE = VDDH for each trim, `i_low_ua` and `i_high_ua`. A setting out of range prints nan for its VTUNE and its current. |
| `benches/pulse.sp` | `quench_delay_ns`, `dead_time_ns`, `sense_rises`, `holdoff_ns`, `rch_width_ns`, `return_ns`, `overlap_ns` |
| `benches/retrig.sp` | `recovery_ns` for a second event as ANODE falls through 1.5 V, `sense_rises` |
| `benches/idle.sp` | `iq_ua`, VDD and VDDH together, with ANODE settled and VTUNE at VDDH |
| `benches/powerup.sp` | `sense_rises` for one event after a 10 us supply ramp, with the latch woken set and woken reset |

## Results

The tables below are generated by `make tables` from the last `make signoff`, on the schematic, because `gila_fe` has no layout yet. Every row is met on the schematic at every point, and stands on `signoff/pending` until it is met after extraction. The predictions beside the rows come from `design/gila_fe.json`, and `doc/predictions.md` compares every predicted figure, the ones without a row included.

Two weaknesses are known and not mended in this change:

- An avalanche that arrives during the RCH pulse is counted, but it is quenched only when the pulse has ended and ARM has charged, several nanoseconds after it arrives against about 2 ns for a first event. The retrigger bench prints this as `requench_ns`, and it stands on `signoff/pending` as `miss:case/requench_in_recharge`.
- The DET and QOFF pull-ups conduct for as long as the quench is on, so a long hold-off through HOLD_EXT draws 18 to 26 uA from VDD (the reviewer's rebuild). No row covers it.

<!-- generated by make tables from signoff's last run; edits between these lines are lost -->

From `signoff run signoff/gila.toml` at commit c683dda (verdict OPEN), on the schematic netlist, with `benches/vcr.sp`, `benches/pulse.sp`, `benches/retrig.sp`, `benches/idle.sp`, `benches/powerup.sp`. Predictions are from `design/gila_fe.json`.

| Row | Point | Measured | Limit | Predicted | Error |
|---|---|---|---|---|---|
| powerup | tt temp=-40 | 1 edges | at least 1 and at most 1 edges |  |  |
| powerup | tt temp=27 | 1 edges | at least 1 and at most 1 edges |  |  |
| powerup | tt temp=125 | 1 edges | at least 1 and at most 1 edges |  |  |
| powerup | ss temp=-40 | 1 edges | at least 1 and at most 1 edges |  |  |
| powerup | ss temp=27 | 1 edges | at least 1 and at most 1 edges |  |  |
| powerup | ss temp=125 | 1 edges | at least 1 and at most 1 edges |  |  |
| powerup | ff temp=-40 | 1 edges | at least 1 and at most 1 edges |  |  |
| powerup | ff temp=27 | 1 edges | at least 1 and at most 1 edges |  |  |
| powerup | ff temp=125 | 1 edges | at least 1 and at most 1 edges |  |  |
| quench_delay | tt rvcr=10000 temp=-40 | 1.999 ns | at most 3 ns | 2 | +0.0% |
| quench_delay | tt rvcr=10000 temp=27 | 2.069 ns | at most 3 ns | 2.14 | +3.4% |
| quench_delay | tt rvcr=10000 temp=125 | 2.162 ns | at most 3 ns | 2.32 | +7.3% |
| quench_delay | tt rvcr=100000 temp=-40 | 1.972 ns | at most 3 ns | 1.98 | +0.4% |
| quench_delay | tt rvcr=100000 temp=27 | 2.016 ns | at most 3 ns | 2.09 | +3.7% |
| quench_delay | tt rvcr=100000 temp=125 | 2.058 ns | at most 3 ns | 2.18 | +5.9% |
| quench_delay | ss rvcr=10000 temp=-40 | 2.244 ns | at most 3 ns | 2.25 | +0.3% |
| quench_delay | ss rvcr=10000 temp=27 | 2.317 ns | at most 3 ns | 2.42 | +4.4% |
| quench_delay | ss rvcr=10000 temp=125 | 2.42 ns | at most 3 ns | 2.64 | +9.1% |
| quench_delay | ss rvcr=100000 temp=-40 | 2.211 ns | at most 3 ns | 2.23 | +0.8% |
| quench_delay | ss rvcr=100000 temp=27 | 2.253 ns | at most 3 ns | 2.36 | +4.7% |
| quench_delay | ss rvcr=100000 temp=125 | 2.296 ns | at most 3 ns | 2.45 | +6.7% |
| quench_delay | ff rvcr=10000 temp=-40 | 1.79 ns | at most 3 ns | 1.78 | -0.6% |
| quench_delay | ff rvcr=10000 temp=27 | 1.846 ns | at most 3 ns | 1.9 | +2.9% |
| quench_delay | ff rvcr=10000 temp=125 | 1.936 ns | at most 3 ns | 2.04 | +5.4% |
| quench_delay | ff rvcr=100000 temp=-40 | 1.761 ns | at most 3 ns | 1.76 | -0.0% |
| quench_delay | ff rvcr=100000 temp=27 | 1.807 ns | at most 3 ns | 1.87 | +3.5% |
| quench_delay | ff rvcr=100000 temp=125 | 1.857 ns | at most 3 ns | 1.95 | +5.0% |
| dead_time | tt rvcr=10000 temp=-40 | 15.49 ns | at most 40 ns | 14.2 | -8.3% |
| dead_time | tt rvcr=10000 temp=27 | 15.77 ns | at most 40 ns | 15.1 | -4.2% |
| dead_time | tt rvcr=10000 temp=125 | 15.65 ns | at most 40 ns | 15.4 | -1.6% |
| dead_time | tt rvcr=100000 temp=-40 | 15.49 ns | at most 40 ns | 14.2 | -8.3% |
| dead_time | tt rvcr=100000 temp=27 | 15.75 ns | at most 40 ns | 15.1 | -4.1% |
| dead_time | tt rvcr=100000 temp=125 | 15.64 ns | at most 40 ns | 15.4 | -1.6% |
| dead_time | ss rvcr=10000 temp=-40 | 17.42 ns | at most 40 ns | 15.7 | -9.9% |
| dead_time | ss rvcr=10000 temp=27 | 17.84 ns | at most 40 ns | 16.7 | -6.4% |
| dead_time | ss rvcr=10000 temp=125 | 17.73 ns | at most 40 ns | 16.9 | -4.7% |
| dead_time | ss rvcr=100000 temp=-40 | 17.42 ns | at most 40 ns | 15.7 | -9.9% |
| dead_time | ss rvcr=100000 temp=27 | 17.83 ns | at most 40 ns | 16.7 | -6.3% |
| dead_time | ss rvcr=100000 temp=125 | 17.71 ns | at most 40 ns | 16.9 | -4.6% |
| dead_time | ff rvcr=10000 temp=-40 | 13.81 ns | at most 40 ns | 12.9 | -6.6% |
| dead_time | ff rvcr=10000 temp=27 | 14.03 ns | at most 40 ns | 13.7 | -2.4% |
| dead_time | ff rvcr=10000 temp=125 | 13.98 ns | at most 40 ns | 14.1 | +0.9% |
| dead_time | ff rvcr=100000 temp=-40 | 13.8 ns | at most 40 ns | 12.9 | -6.5% |
| dead_time | ff rvcr=100000 temp=27 | 14.02 ns | at most 40 ns | 13.7 | -2.3% |
| dead_time | ff rvcr=100000 temp=125 | 13.96 ns | at most 40 ns | 14 | +0.3% |
| retrigger_recovery | tt rvcr=10000 temp=-40 | 20.77 ns | at most 80 ns |  |  |
| retrigger_recovery | tt rvcr=10000 temp=27 | 21.14 ns | at most 80 ns |  |  |
| retrigger_recovery | tt rvcr=10000 temp=125 | 20.85 ns | at most 80 ns |  |  |
| retrigger_recovery | tt rvcr=100000 temp=-40 | 20.65 ns | at most 80 ns |  |  |
| retrigger_recovery | tt rvcr=100000 temp=27 | 20.96 ns | at most 80 ns |  |  |
| retrigger_recovery | tt rvcr=100000 temp=125 | 20.54 ns | at most 80 ns |  |  |
| retrigger_recovery | ss rvcr=10000 temp=-40 | 23.32 ns | at most 80 ns |  |  |
| retrigger_recovery | ss rvcr=10000 temp=27 | 23.91 ns | at most 80 ns |  |  |
| retrigger_recovery | ss rvcr=10000 temp=125 | 23.56 ns | at most 80 ns |  |  |
| retrigger_recovery | ss rvcr=100000 temp=-40 | 23.17 ns | at most 80 ns |  |  |
| retrigger_recovery | ss rvcr=100000 temp=27 | 23.68 ns | at most 80 ns |  |  |
| retrigger_recovery | ss rvcr=100000 temp=125 | 23.15 ns | at most 80 ns |  |  |
| retrigger_recovery | ff rvcr=10000 temp=-40 | 18.55 ns | at most 80 ns |  |  |
| retrigger_recovery | ff rvcr=10000 temp=27 | 18.83 ns | at most 80 ns |  |  |
| retrigger_recovery | ff rvcr=10000 temp=125 | 18.63 ns | at most 80 ns |  |  |
| retrigger_recovery | ff rvcr=100000 temp=-40 | 18.45 ns | at most 80 ns |  |  |
| retrigger_recovery | ff rvcr=100000 temp=27 | 18.69 ns | at most 80 ns |  |  |
| retrigger_recovery | ff rvcr=100000 temp=125 | 18.39 ns | at most 80 ns |  |  |
| quiescent_current | tt temp=-40 | 1.549e-06 uA | at most 1 uA | 3.55e-06 | +129.2% |
| quiescent_current | tt temp=27 | 1.121e-05 uA | at most 1 uA | 1.5e-05 | +33.8% |
| quiescent_current | tt temp=125 | 0.001589 uA | at most 1 uA | 0.00172 | +8.2% |
| quiescent_current | ss temp=-40 | 1.674e-06 uA | at most 1 uA | 3.42e-06 | +104.3% |
| quiescent_current | ss temp=27 | 4.706e-06 uA | at most 1 uA | 7.07e-06 | +50.2% |
| quiescent_current | ss temp=125 | 0.0008377 uA | at most 1 uA | 0.000858 | +2.4% |
| quiescent_current | ff temp=-40 | 1.592e-06 uA | at most 1 uA | 3.75e-06 | +135.5% |
| quiescent_current | ff temp=27 | 3.526e-05 uA | at most 1 uA | 4.41e-05 | +25.1% |
| quiescent_current | ff temp=125 | 0.003754 uA | at most 1 uA | 0.00414 | +10.3% |
| vcr_r_min | tt temp=-40 | 3.783 kOhm | at most 10 kOhm | 4.72 | +24.8% |
| vcr_r_min | tt temp=27 | 4.987 kOhm | at most 10 kOhm | 6.14 | +23.1% |
| vcr_r_min | tt temp=125 | 7.043 kOhm | at most 10 kOhm | 8.41 | +19.4% |
| vcr_r_min | ss temp=-40 | 4.008 kOhm | at most 10 kOhm | 5.08 | +26.8% |
| vcr_r_min | ss temp=27 | 5.34 kOhm | at most 10 kOhm | 6.57 | +23.0% |
| vcr_r_min | ss temp=125 | 7.633 kOhm | at most 10 kOhm | 9.01 | +18.0% |
| vcr_r_min | ff temp=-40 | 3.582 kOhm | at most 10 kOhm | 4.41 | +23.1% |
| vcr_r_min | ff temp=27 | 4.673 kOhm | at most 10 kOhm | 5.73 | +22.6% |
| vcr_r_min | ff temp=125 | 6.523 kOhm | at most 10 kOhm | 7.85 | +20.3% |
| count_error | | not measured: there is no [[bench]] named count yet | at most 1 counts | | |

Planted faults in the same run:

| Fault | Status | signoff says |
|---|---|---|
| guard_ring_removed | pass | the command exited with 2 and printed 'guard ring missing' |
| schmitt_feedback_short | pass | caught by spec:hysteresis: 4.11786 mV (at least 150) at ff temp=125; 9 values from 4.1179 to 17.644, 9 outside |
| threshold_swap | pass | the command exited with 2 and printed 'swapped' |
| quench_w8 | pass | caught by spec:quench_delay/schematic: 6 of 18 runs gave no value: at tt rvcr=10000.0 temp=27, quench_delay_ns has no value: its measure found nothing, or it is not one finite real number; see build/signoff/gila/faults/quench_w8/run/spec/pulse/tt_rvcr_10000.0_temp_27/run.log |
| recharge_open | pass | caught by spec:dead_time/schematic: 10 of 18 runs gave no value: at tt rvcr=100000.0 temp=-40, dead_time_ns has no value: its measure found nothing, or it is not one finite real number; see build/signoff/gila/faults/recharge_open/run/spec/pulse/tt_rvcr_100000.0_temp_-40/run.log |

<!-- end of generated tables -->
