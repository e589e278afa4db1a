# gila_schmitt

`gila_schmitt` is the conventional six-transistor CMOS Schmitt trigger in thin oxide at 1.8 V. It takes the down level shifter's node and drives the control logic. The output is inverted, so an avalanche, which pulls the shifter's node low, makes it rise.

| Port | Direction | Use |
|---|---|---|
| IN | input | from the down level shifter |
| OUT | output | inverted, with hysteresis |
| VDD | supply | 1.8 V |
| VSS | supply | ground and substrate |

MN1 and MN2 form the input stack to VSS, with the middle node `nmid`, and MP1 and MP2 the stack to VDD, with `pmid`. The feedback pair MN3 (VDD to `nmid`) and MP3 (VSS to `pmid`) has its gates on OUT. With the input rising, MN3 holds `nmid` up until MN1 has pulled it low enough for MN2 to turn on, which sets V_HL. MP3 does the same for V_LH with the input falling.

## Sizing

`make size` finds each threshold from the trigger's static transfer curve. For each output level it solves the input level at which all six devices, in the EKV model of `doc/fit.md`, are in equilibrium with both middle nodes settled, and the extremes of that curve near each rail are the static folds. The fold and its sensitivities agree with static DC sweeps of the schematic in ngspice within 11 mV and 0.02 at tt.

The bench reads the thresholds on a ramp, and on a ramp the trip comes later than the fold. At -40 C the weak PMOS holds the output with about 55 pA at the V_HL fold, so the output falls only once the NMOS stack sinks nanoamperes into its capacitance. `make size` therefore follows the output from each fold to VDD/2 while the input ramps on, at the ramp and load of `benches/hyst.sp` (20 us, 5 fF). The output's capacitance is the load plus two thirds of the gate area of both feedback devices, 10.6 fF for the 1 um trigger, against 9.5 to 11.2 fF from an AC analysis of the schematic at its V_HL fold. A time integration by scipy's stiff solver agrees with the stepped result within 2 mV (`tests/test_schmitt_equations.py`). Sigma of each threshold is the root sum of squares of each device's sensitivity on the ramp times its fitted sigma VT, over all six devices, because the opposite stack still conducts at each trip point.

The sizing takes the smallest trigger that holds 1.5 times the 150 mV row at the worst point and a sigma of 15 mV, from widths of 1, 2 and 4 um at L = 0.5 um. L = 0.5 um keeps the leakage low, because MP1 and MN3 are off at rest, and cuts sigma VT to about 7 mV for a 1 um nfet_01v8. The smallest case already holds both targets, so every device is 1 x 0.5 um (`design/gila_schmitt.json`).

## Results

Predictions are from `design/gila_schmitt.json` as sized from the fits of `doc/fit.md`. The simulated figures are from `signoff run signoff/gila.toml` at commit 38b14fa, on the extracted netlist, with the hysteresis bench `benches/hyst.sp` (20 us ramps up and down, 5 fF load). The drawn cell is 4.21 x 4.10 um (17.3 um2), clean in the kit's KLayout deck and in Magic's full rules, and matches its schematic in LVS.

| Corner | Temp (C) | V_HL predicted (mV) | V_HL simulated (mV) | V_LH predicted (mV) | V_LH simulated (mV) | Hysteresis predicted (mV) | Hysteresis simulated (mV) |
|---|---|---|---|---|---|---|---|
| tt | -40 | 1137 | 1150 | 481 | 473 | 656 | 677 |
| tt | 27 | 1109 | 1122 | 520 | 515 | 589 | 607 |
| tt | 125 | 1110 | 1116 | 559 | 559 | 551 | 557 |
| ss | -40 | 1148 | 1159 | 478 | 468 | 670 | 691 |
| ss | 27 | 1116 | 1131 | 522 | 516 | 594 | 615 |
| ss | 125 | 1114 | 1121 | 562 | 561 | 553 | 560 |
| ff | -40 | 1127 | 1140 | 483 | 476 | 644 | 665 |
| ff | 27 | 1102 | 1115 | 518 | 514 | 584 | 601 |
| ff | 125 | 1106 | 1111 | 556 | 557 | 550 | 554 |

| Corner | Temp (C) | Sigma V_HL simulated (mV) | Sigma V_LH simulated (mV) |
|---|---|---|---|
| tt | -40 | 6.53 | 6.03 |
| tt | 125 | 5.21 | 4.76 |
| ss | -40 | 6.53 | 6.37 |
| ss | 125 | 5.25 | 4.79 |
| ff | -40 | 6.51 | 5.59 |
| ff | 125 | 5.20 | 4.74 |

The predicted sigma is 5.3 mV for V_HL and 8.1 mV for V_LH at every point, since sigma VT is fitted at 27 C only. The sigmas were taken over 40 mismatch samples.

Every row of this cell is met with wide margin. The worst hysteresis is 554 mV at ff and 125 C, against at least 150 mV, and the worst sigma is 6.53 mV, against at most 20 mV. The planted fault `schmitt_feedback_short` ties the feedback gates to their sources, and the same run measured 4 to 18 mV of hysteresis with it, so the row catches it.

## Open points

- Every predicted figure of the default and of the three specifications in `tests/cases` is within 20 % of ngspice on the schematic at every point (`doc/predictions.md`). The sigmas are still predicted 4 to 17 % low at most points, and the 40-sample sigmas that they are compared with scatter by about 11 %.
- A DC sweep was tried first for the bench, but under ngspice's `hsa` behaviour it lost the branch and gave swapped thresholds. Without `hsa`, with 0.02 mV steps and abstol 1e-15 A, a DC sweep follows the branch to the fold.
