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

`make size` solves the switching point of each side in the square law, with the input device in triode or saturation and body effect on the middle and feedback devices, at every corner and temperature from the fits of `make fit`. The closed form with both devices saturated, V_HL = (VDD + k VT1 + VT2 - VT3) / (1 + k) with k = sqrt(beta1 / beta3), seeds it and is what the unit tests check by hand. Sigma of each threshold comes from the sensitivities to VT1, VT2 and VT3 and the fitted sigma VT of each size.

The sizing takes the smallest trigger that holds 1.5 times the 150 mV row at the worst point and a sigma of 15 mV, from widths of 1, 2 and 4 um at L = 0.5 um. L = 0.5 um keeps the leakage low, because MP1 and MN3 are off at rest, and cuts sigma VT to about 6 mV for a 1 um nfet_01v8. The smallest case already holds both targets, so every device is 1 x 0.5 um (`design/gila_schmitt.json`).

## Results

Predictions are from `design/gila_schmitt.json`. The simulated figures are from `signoff run signoff/gila.toml` at commit 38b14fa, on the extracted netlist, with the hysteresis bench `benches/hyst.sp` (20 us ramps up and down, 5 fF load). The drawn cell is 4.21 x 4.10 um (17.3 um2), clean in the kit's KLayout deck and in Magic's full rules, and matches its schematic in LVS.

| Corner | Temp (C) | V_HL predicted (mV) | V_HL simulated (mV) | V_LH predicted (mV) | V_LH simulated (mV) | Hysteresis predicted (mV) | Hysteresis simulated (mV) |
|---|---|---|---|---|---|---|---|
| tt | -40 | 1234 | 1150 | 394 | 473 | 840 | 677 |
| tt | 27 | 1208 | 1122 | 454 | 515 | 754 | 607 |
| tt | 125 | 1177 | 1116 | 542 | 559 | 635 | 557 |
| ss | -40 | 1245 | 1159 | 386 | 468 | 859 | 691 |
| ss | 27 | 1218 | 1131 | 446 | 516 | 772 | 615 |
| ss | 125 | 1187 | 1121 | 534 | 561 | 653 | 560 |
| ff | -40 | 1223 | 1140 | 402 | 476 | 821 | 665 |
| ff | 27 | 1197 | 1115 | 462 | 514 | 735 | 601 |
| ff | 125 | 1167 | 1111 | 551 | 557 | 616 | 554 |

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

- The predicted hysteresis is 11 to 24 % above the simulated one, because the model takes the trip point where the middle device reaches its extrapolated VT. We expect the real loop to close earlier, in weak inversion, but have not simulated that apart. Where it is above 20 % it stands as a `miss:` row on `signoff/pending`, and so does V_LH, up to 22 % low at -40 C. `doc/predictions.md` holds the full comparison with ngspice on the schematic.
- The predicted sigma of V_LH is 27 to 71 % above the simulated one. The fitted sigma VT of the 1 x 0.5 um pfet_01v8 is 9.3 mV from 40 draws, while the simulated sigma of V_LH implies about 6.1 mV through the trip-point sensitivities, and we have not found why. It also stands as a `miss:` row.
- The bench reads the thresholds on 20 us ramps. The regeneration near the trip point is slow. On the schematic at tt and 27 C, a 10 us ramp read V_HL 25 mV and a 40 us ramp 12 mV above a DC sweep run without `hsa`. A DC sweep was tried first, but under ngspice's `hsa` behaviour it lost the branch and gave swapped thresholds.
