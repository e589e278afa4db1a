# Device fits

GILA sizes the front end from fits of four of the kit's MOS devices. The thin-oxide nfet_01v8 and pfet_01v8 make up the 1.8 V Schmitt trigger and the control logic, and the thick-oxide nfet_g5v0d10v5 and pfet_g5v0d10v5 the 3.3 V side, where the front end quenches the SPAD and shifts levels. `python -m gila fit` (the command of `make fit`) writes the fits to `build/fit/tt.json`, `ss.json`, `ff.json` and `mismatch.json`, and `gila.fit.lookup` and `gila.fit.sigma_vt` serve them to the sizing. `make fit` runs it only when the kit's model library or the fit's own code is newer than the files.

## Model

Every device, length, corner and temperature gets its own set of parameters of a source-referenced EKV model (`gila/model.py`), which holds from weak to strong inversion:

- I = IS (if - ir) / D x (1 + CLM (VDS - VDSeff)), with IS = 2 n uCox W/L UT^2
- if and ir = ln^2(1 + exp((VGS - VT') / 2 n UT)) and ln^2(1 + exp((VGS - VT' - n VDS) / 2 n UT))
- VT' = VT + gamma (sqrt(phi + VSB) - sqrt(phi)) - DIBL x VDS
- D = 1 + theta x VOV + theta_VDS x VDSeff, where VOV is the smoothed overdrive and VDSeff the smoothed lesser of VDS and VDSsat

VT and uCox are the named outputs. In strong inversion and small VDS the model reduces to R = (1 + theta VOV) / (uCox W/L VOV), which is the VCR equation with its mobility degradation. A positive theta_VDS stands for velocity saturation, and a negative one for a drain series resistance that costs more current in triode than in saturation. The current and its derivative are continuous across every region (`tests/test_model.py`), and phi is 0.842 V for every device, from the cards' channel doping of 1.7e17 cm^-3.

## Extraction

Each process corner is one ngspice session that loads the kit's library once and changes the temperature in the session to -40, 27 and 125 C. All devices are 1 um wide, with drain and source areas and perimeters as the schematic draws them (`gila.render.junctions`), so that the off current carries the drain junction. The thin devices are fitted at L = 0.15, 0.25, 0.5, 1.0 and 2.0 um with a 1.8 V supply, and the thick ones at L = 0.5 um, the shortest bin of both thick models, and 1.0 um with a 3.3 V supply.

| Sweep | Bias |
|---|---|
| Gate | 0 V to the supply in 180 steps (10 mV thin, 18.3 mV thick) |
| Drain | 50 mV, and 1/6, 1/3, 1/2, 2/3 and 1 of the supply |
| Body | VSB from 0 V to 2/3 of the supply in five steps, at every drain level |

The model is fitted by least squares of log ID over every point from 0.3 V below VT up, starting from square-law values (VT and uCox in triode, gamma and DIBL from the saturation VTs at the peak of the transconductance). A fit that stops without converging, or curves that do not rise with the gate, are errors that name the device, the length, the corner and the temperature, and the command then writes no file. The error is reported over the range that the design uses, VGS from 0.2 V below VT to the supply and VDS from 50 mV to the supply. Ioff is the drain current at VGS = 0 V and VDS at the supply. The PMOS figures are magnitudes. gmin is lowered to 1e-18 S, because the default 1e-12 S passes more current across each drain junction than a cold device leaks.

Sigma VT is fitted under the model's own definition of VT. Each size is drawn 200 times from the section `tt_mm` at 27 C, one deck per size with its own seed, and each draw is fitted in VT and uCox with the other parameters held at the nominal tt fit of its length. The fit refuses a size whose draws repeat and any two sizes whose draws correlate by more than 0.8. The thin devices are drawn at W = 0.5, 1, 2, 4 and 8 um and L = 0.15, 0.5 and 1 um, and the thick ones at W = 1, 2 and 4 um and L = 0.5 and 1 um.

## Mismatch law

The sizer takes sigma VT from a law per device type, so that any width and length within the drawn range can be sized:

- sigma_VT^2 = A^2 / (W L) + B^2 / (W L)^2

The first term is Pelgrom's area law. The second grows at narrow widths and short lengths together. The kit's nfet_01v8 shows it, because the kit scales that device's VT slope by the same geometry factors as its corner shift (see "Sigma VT against the kit" below). A and B are fitted by non-negative least squares of the relative error in sigma^2 over the drawn grid, so B comes out zero where the draws do not ask for it. A size outside the drawn range of W or L is refused with the device and the range named.

The fit checks the law twice and writes nothing when either check fails:

- against every drawn size of the grid, within 25 %;
- against 200 fresh draws at one size per device that the grid does not hold (3 x 0.25 um thin, 3 x 1 um thick), within 25 %. A law off by a factor of sqrt(2) would be 41 % high or 29 % low there.

## Run

| Item | Value |
|---|---|
| Command | `python -m gila fit`, with the defaults (kit sky130, one ngspice run per core) |
| Commit | 17a8fbc, in the clean-clone CI run pinned to two cores |
| Mismatch seeds | 1301 for the first size, one more for each further size, the check sizes last |
| Draws per size | 200 |
| Time | 85 s on eight cores, in a run of the same sources before the commit |
| Repeat | The CI run wrote JSON files byte-identical to that earlier run's |

The tables below were generated by `gila.fit.markdown` from the JSON files of that run (`build/fit/tables.md`). The corner fits are the same as those of commit 2a18e3d with the thin lengths 0.25 and 2.0 um added. Adding the 8 um widths and the check sizes moved the seed of every later size, so the drawn sigmas of pfet_01v8 and of the thick devices differ from the earlier grid by up to 1.6 mV or 13 %. Two independent sets of 200 draws differ by about 7 % (one standard deviation), so that is within twice the expected scatter.

## Fitted values

The thin devices are tabulated at L = 0.5 um, the length of all six devices in `gila_schmitt`, and the thick devices at both fitted lengths. The JSON files hold the other lengths.

### nfet_01v8

| Corner | Temp (C) | L (um) | VT (V) | n | uCox (uA/V2) | Theta (1/V) | Theta VDS (1/V) | Gamma (V^0.5) | DIBL | CLM (1/V) | Ioff (pA/um) | Worst error | With body |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 0.5 | 0.683 | 1.52 | 472.2 | 0.850 | -0.635 | 0.417 | 0.007 | 0.076 | 0.000385 | 22.7% | 22.7% |
| tt | 27 | 0.5 | 0.645 | 1.43 | 359.1 | 0.999 | -0.688 | 0.427 | 0.006 | 0.079 | 0.124 | 19.8% | 19.8% |
| tt | 125 | 0.5 | 0.604 | 1.38 | 279.5 | 1.311 | -0.865 | 0.441 | 0.003 | 0.085 | 30.5 | 17.7% | 17.7% |
| ss | -40 | 0.5 | 0.704 | 1.52 | 433.2 | 0.839 | -0.654 | 0.418 | 0.007 | 0.075 | 0.000167 | 22.1% | 22.1% |
| ss | 27 | 0.5 | 0.665 | 1.43 | 330.4 | 0.994 | -0.698 | 0.428 | 0.006 | 0.078 | 0.0649 | 19.2% | 19.2% |
| ss | 125 | 0.5 | 0.624 | 1.38 | 258.6 | 1.318 | -0.871 | 0.442 | 0.003 | 0.084 | 23.6 | 17.2% | 17.2% |
| ff | -40 | 0.5 | 0.662 | 1.51 | 509.7 | 0.845 | -0.604 | 0.417 | 0.007 | 0.077 | 0.000867 | 23.4% | 23.4% |
| ff | 27 | 0.5 | 0.625 | 1.44 | 389.5 | 1.004 | -0.679 | 0.427 | 0.006 | 0.080 | 0.235 | 20.4% | 20.4% |
| ff | 125 | 0.5 | 0.584 | 1.39 | 301.1 | 1.300 | -0.857 | 0.439 | 0.004 | 0.086 | 41.8 | 18.1% | 18.1% |

### pfet_01v8

| Corner | Temp (C) | L (um) | VT (V) | n | uCox (uA/V2) | Theta (1/V) | Theta VDS (1/V) | Gamma (V^0.5) | DIBL | CLM (1/V) | Ioff (pA/um) | Worst error | With body |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 0.5 | 1.059 | 2.05 | 162.8 | 1.912 | -3.000 | 0.446 | -0.003 | 0.183 | 0.554 | 18.6% | 25.1% |
| tt | 27 | 0.5 | 0.943 | 1.90 | 125.0 | 1.793 | -2.587 | 0.472 | -0.002 | 0.093 | 0.555 | 17.4% | 17.4% |
| tt | 125 | 0.5 | 0.738 | 1.60 | 71.4 | 0.780 | -1.072 | 0.508 | -0.002 | 0.078 | 12.3 | 16.6% | 16.6% |
| ss | -40 | 0.5 | 1.073 | 2.06 | 152.1 | 1.903 | -3.000 | 0.447 | -0.004 | 0.185 | 0.556 | 18.7% | 25.0% |
| ss | 27 | 0.5 | 0.957 | 1.89 | 116.0 | 1.780 | -2.580 | 0.473 | -0.003 | 0.092 | 0.557 | 18.0% | 18.0% |
| ss | 125 | 0.5 | 0.752 | 1.60 | 66.2 | 0.773 | -1.071 | 0.509 | -0.003 | 0.077 | 12.2 | 16.3% | 16.3% |
| ff | -40 | 0.5 | 1.043 | 2.05 | 174.2 | 1.921 | -3.000 | 0.447 | -0.002 | 0.184 | 0.557 | 19.2% | 25.1% |
| ff | 27 | 0.5 | 0.928 | 1.90 | 134.3 | 1.800 | -2.590 | 0.472 | -0.001 | 0.094 | 0.558 | 17.4% | 17.4% |
| ff | 125 | 0.5 | 0.723 | 1.61 | 77.3 | 0.798 | -1.084 | 0.509 | -0.001 | 0.079 | 12.4 | 16.2% | 16.2% |

### nfet_g5v0d10v5

| Corner | Temp (C) | L (um) | VT (V) | n | uCox (uA/V2) | Theta (1/V) | Theta VDS (1/V) | Gamma (V^0.5) | DIBL | CLM (1/V) | Ioff (pA/um) | Worst error | With body |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 0.5 | 0.950 | 1.90 | 745.5 | 3.288 | -2.138 | 0.474 | 0.031 | 0.031 | 0.0204 | 62.0% | 77.9% |
| tt | 27 | 0.5 | 0.870 | 1.84 | 412.1 | 2.133 | -1.512 | 0.487 | 0.034 | 0.041 | 4.42 | 46.6% | 58.0% |
| tt | 125 | 0.5 | 0.740 | 1.74 | 208.4 | 1.295 | -0.910 | 0.507 | 0.037 | 0.055 | 447 | 32.2% | 40.5% |
| ss | -40 | 0.5 | 1.011 | 1.90 | 678.5 | 3.204 | -2.172 | 0.491 | 0.030 | 0.033 | 0.00514 | 61.2% | 75.1% |
| ss | 27 | 0.5 | 0.926 | 1.82 | 361.0 | 1.977 | -1.407 | 0.502 | 0.032 | 0.046 | 1.47 | 45.2% | 56.3% |
| ss | 125 | 0.5 | 0.802 | 1.75 | 192.2 | 1.299 | -0.962 | 0.524 | 0.035 | 0.057 | 192 | 31.5% | 38.8% |
| ff | -40 | 0.5 | 0.896 | 1.92 | 881.1 | 3.728 | -2.469 | 0.457 | 0.032 | 0.025 | 0.0826 | 64.1% | 79.0% |
| ff | 27 | 0.5 | 0.807 | 1.83 | 445.3 | 2.136 | -1.435 | 0.469 | 0.036 | 0.040 | 13.5 | 47.0% | 60.7% |
| ff | 125 | 0.5 | 0.684 | 1.75 | 236.4 | 1.389 | -0.968 | 0.490 | 0.039 | 0.051 | 1061 | 33.7% | 43.1% |
| tt | -40 | 1 | 0.916 | 1.78 | 350.5 | 1.048 | -0.786 | 0.705 | 0.004 | 0.059 | 0.000874 | 46.5% | 49.2% |
| tt | 27 | 1 | 0.828 | 1.71 | 215.6 | 0.772 | -0.625 | 0.718 | 0.004 | 0.063 | 0.273 | 35.8% | 37.7% |
| tt | 125 | 1 | 0.692 | 1.62 | 122.7 | 0.534 | -0.442 | 0.740 | 0.003 | 0.066 | 45.9 | 24.8% | 28.0% |
| ss | -40 | 1 | 0.958 | 1.79 | 331.1 | 1.066 | -0.832 | 0.706 | 0.004 | 0.059 | 0.000375 | 46.5% | 49.0% |
| ss | 27 | 1 | 0.868 | 1.71 | 199.1 | 0.751 | -0.614 | 0.718 | 0.004 | 0.063 | 0.134 | 34.8% | 37.3% |
| ss | 125 | 1 | 0.733 | 1.62 | 114.3 | 0.526 | -0.443 | 0.739 | 0.003 | 0.066 | 29.0 | 24.4% | 27.7% |
| ff | -40 | 1 | 0.874 | 1.78 | 370.7 | 1.035 | -0.746 | 0.703 | 0.004 | 0.058 | 0.00214 | 46.4% | 49.3% |
| ff | 27 | 1 | 0.786 | 1.71 | 228.3 | 0.763 | -0.599 | 0.717 | 0.004 | 0.063 | 0.559 | 35.7% | 37.8% |
| ff | 125 | 1 | 0.651 | 1.62 | 130.4 | 0.532 | -0.431 | 0.738 | 0.003 | 0.067 | 75.5 | 24.8% | 28.2% |

### pfet_g5v0d10v5

| Corner | Temp (C) | L (um) | VT (V) | n | uCox (uA/V2) | Theta (1/V) | Theta VDS (1/V) | Gamma (V^0.5) | DIBL | CLM (1/V) | Ioff (pA/um) | Worst error | With body |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 0.5 | 0.973 | 1.63 | 74.8 | 0.684 | -0.655 | 0.538 | 0.029 | 0.097 | 1.91e-05 | 44.3% | 44.3% |
| tt | 27 | 0.5 | 0.846 | 1.53 | 55.4 | 0.570 | -0.487 | 0.545 | 0.028 | 0.101 | 0.00967 | 39.1% | 39.1% |
| tt | 125 | 0.5 | 0.666 | 1.43 | 40.0 | 0.467 | -0.347 | 0.554 | 0.026 | 0.105 | 13.3 | 34.4% | 34.4% |
| ss | -40 | 0.5 | 1.030 | 1.62 | 68.6 | 0.676 | -0.644 | 0.548 | 0.026 | 0.100 | 1.91e-05 | 43.5% | 43.5% |
| ss | 27 | 0.5 | 0.904 | 1.52 | 51.0 | 0.574 | -0.494 | 0.555 | 0.024 | 0.104 | 0.00199 | 38.8% | 38.8% |
| ss | 125 | 0.5 | 0.724 | 1.43 | 37.0 | 0.482 | -0.369 | 0.564 | 0.023 | 0.106 | 4.24 | 34.4% | 34.4% |
| ff | -40 | 0.5 | 0.916 | 1.66 | 82.6 | 0.713 | -0.692 | 0.527 | 0.033 | 0.093 | 3.47e-05 | 43.7% | 43.7% |
| ff | 27 | 0.5 | 0.788 | 1.54 | 60.3 | 0.570 | -0.485 | 0.534 | 0.031 | 0.098 | 0.0496 | 38.5% | 38.5% |
| ff | 125 | 0.5 | 0.609 | 1.44 | 44.0 | 0.475 | -0.351 | 0.545 | 0.030 | 0.103 | 44.4 | 34.7% | 34.7% |
| tt | -40 | 1 | 1.029 | 1.52 | 74.3 | 0.644 | -0.563 | 0.657 | 0.003 | 0.098 | 0.000645 | 48.9% | 48.9% |
| tt | 27 | 1 | 0.906 | 1.47 | 54.9 | 0.587 | -0.492 | 0.659 | 0.002 | 0.100 | 0.000821 | 42.2% | 42.2% |
| tt | 125 | 1 | 0.726 | 1.41 | 38.6 | 0.502 | -0.395 | 0.663 | 0.001 | 0.104 | 0.855 | 37.5% | 37.5% |
| ss | -40 | 1 | 1.071 | 1.51 | 68.2 | 0.624 | -0.550 | 0.657 | 0.003 | 0.098 | 0.00101 | 48.7% | 48.7% |
| ss | 27 | 1 | 0.949 | 1.47 | 51.1 | 0.587 | -0.498 | 0.660 | 0.002 | 0.099 | 0.00108 | 42.9% | 42.9% |
| ss | 125 | 1 | 0.770 | 1.41 | 36.4 | 0.514 | -0.414 | 0.664 | 0.001 | 0.103 | 0.549 | 37.8% | 37.8% |
| ff | -40 | 1 | 0.985 | 1.51 | 79.0 | 0.633 | -0.540 | 0.656 | 0.002 | 0.098 | 0.000392 | 49.6% | 49.6% |
| ff | 27 | 1 | 0.862 | 1.47 | 58.8 | 0.588 | -0.485 | 0.659 | 0.002 | 0.101 | 0.000878 | 43.8% | 43.8% |
| ff | 125 | 1 | 0.681 | 1.40 | 41.0 | 0.495 | -0.382 | 0.662 | 0.001 | 0.105 | 1.54 | 37.9% | 37.9% |

### Worst current error

Over the three temperatures, at VSB = 0 and, in brackets, over the body sweep as well.

| Device | L (um) | tt | ss | ff |
|---|---|---|---|---|
| nfet_01v8 | 0.15 | 40.7% (62.6%) | 41.5% (60.0%) | 53.5% (75.2%) |
| nfet_01v8 | 0.25 | 34.4% (37.4%) | 32.9% (34.3%) | 35.6% (40.4%) |
| nfet_01v8 | 0.5 | 22.7% (22.7%) | 22.1% (22.1%) | 23.4% (23.4%) |
| nfet_01v8 | 1 | 21.2% (21.2%) | 20.6% (21.2%) | 21.8% (21.8%) |
| nfet_01v8 | 2 | 18.6% (18.6%) | 18.7% (18.7%) | 18.0% (18.0%) |
| pfet_01v8 | 0.15 | 30.4% (57.3%) | 28.7% (54.3%) | 33.4% (57.7%) |
| pfet_01v8 | 0.25 | 23.7% (24.8%) | 22.6% (24.2%) | 25.1% (30.0%) |
| pfet_01v8 | 0.5 | 18.6% (25.1%) | 18.7% (25.0%) | 19.2% (25.1%) |
| pfet_01v8 | 1 | 20.2% (23.9%) | 20.0% (23.7%) | 20.4% (24.0%) |
| pfet_01v8 | 2 | 20.9% (23.4%) | 21.0% (23.3%) | 20.9% (23.6%) |
| nfet_g5v0d10v5 | 0.5 | 62.0% (77.9%) | 61.2% (75.1%) | 64.1% (79.0%) |
| nfet_g5v0d10v5 | 1 | 46.5% (49.2%) | 46.5% (49.0%) | 46.4% (49.3%) |
| pfet_g5v0d10v5 | 0.5 | 44.3% (44.3%) | 43.5% (43.5%) | 43.7% (43.7%) |
| pfet_g5v0d10v5 | 1 | 48.9% (48.9%) | 48.7% (48.7%) | 49.6% (49.6%) |

### Sigma VT

Drawn, and in brackets the law's value.

| Device | W (um) | L = 0.15 um (mV) | L = 0.5 um (mV) | L = 1 um (mV) |
|---|---|---|---|---|
| nfet_01v8 | 0.5 | 37.9 (37.9) | 12.6 (12.6) | 7.7 (7.1) |
| nfet_01v8 | 1 | 20.0 (19.9) | 6.7 (7.1) | 4.6 (4.3) |
| nfet_01v8 | 2 | 10.7 (10.8) | 4.0 (4.3) | 2.7 (2.7) |
| nfet_01v8 | 4 | 6.4 (6.2) | 2.4 (2.7) | 2.0 (1.8) |
| nfet_01v8 | 8 | 4.8 (3.8) | 1.8 (1.8) | 1.2 (1.2) |
| pfet_01v8 | 0.5 | 16.8 (19.8) | 11.1 (10.9) | 6.9 (7.7) |
| pfet_01v8 | 1 | 13.3 (14.0) | 8.8 (7.7) | 5.8 (5.4) |
| pfet_01v8 | 2 | 9.4 (9.9) | 5.8 (5.4) | 4.0 (3.8) |
| pfet_01v8 | 4 | 7.1 (7.0) | 4.4 (3.8) | 2.8 (2.7) |
| pfet_01v8 | 8 | 4.9 (5.0) | 3.1 (2.7) | 2.1 (1.9) |
| nfet_g5v0d10v5 | 1 |  | 10.8 (10.8) | 7.1 (7.5) |
| nfet_g5v0d10v5 | 2 |  | 8.1 (7.5) | 5.3 (5.3) |
| nfet_g5v0d10v5 | 4 |  | 6.0 (5.3) | 3.5 (3.7) |
| pfet_g5v0d10v5 | 1 |  | 14.7 (14.9) | 10.8 (10.6) |
| pfet_g5v0d10v5 | 2 |  | 10.5 (10.6) | 7.2 (7.5) |
| pfet_g5v0d10v5 | 4 |  | 7.8 (7.5) | 5.4 (5.3) |

### Law coefficients

| Device | A (mV um) | B (mV um2) | W (um) | L (um) | Worst over the grid | Check size (um) | Law (mV) | Drawn (mV) | Error |
|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | 3.30 | 2.70 | 0.5 to 8 | 0.15 to 1 | 21.3% | 3 x 0.25 | 5.24 | 5.06 | +3.5% |
| pfet_01v8 | 5.43 | 0.00 | 0.5 to 8 | 0.15 to 1 | 18.3% | 3 x 0.25 | 6.27 | 5.93 | +5.6% |
| nfet_g5v0d10v5 | 7.43 | 1.31 | 1 to 4 | 0.5 to 1 | 11.2% | 3 x 1 | 4.31 | 4.37 | -1.3% |
| pfet_g5v0d10v5 | 10.55 | 0.00 | 1 to 4 | 0.5 to 1 | 4.1% | 3 x 1 | 6.09 | 6.70 | -9.0% |

The standard error of a standard deviation from 200 draws is 1 / sqrt(2 x 199), about 5 %, and each entry of this grid carries that scatter.

## Points to watch

### Accuracy of the model

The thin devices at L = 0.5 and 1 um are within 17 to 24 % over the design range, and the worst points lie in moderate inversion, where one slope factor can't follow the device from weak to strong inversion. At L = 0.15 um the error reaches 30 to 54 %. The thick devices reach 44 to 64 %, most of it in triode at VDS = 50 mV, where the model is high near VT and 20 to 30 % low at the full 3.3 V gate. In `tests/test_fit.py` the thick nfet at |VGS| = 3.3 V and |VDS| = 0.1 V, the VCR's bias at its 10 kOhm setting, comes out 27 % below ngspice, outside the test's 25 %. That case is kept as an expected failure and stands on `signoff/pending` as `miss:fit/nfet_g5v0d10v5.triode`, and the thick devices' error as `miss:fit/g5v0d10v5`. Weighting the triode points three or six times in the fit made every device worse, and fitting from 0.5 V below VT instead of 0.3 V raised the thin devices' error to 45 to 57 %, so both were dropped. At -40 C theta_VDS of pfet_01v8 sits on its lower bound of -3.

Against the square law that GILA used before, the model is within 7 % of ngspice for the 0.5 um thick nfet at |VGS| = |VDS| = 3.3 V, where the square law was 2.73 times high, and within 9 % at 1.2 V.

### Off current

With the drain junction drawn, the floor of 1e-14 A that BSIM4 takes for a device without drain area is gone. The off current of pfet_01v8 at L = 0.5 and 1.0 um is gate-induced drain leakage at -40 and 27 C, about 0.56 pA/um in all three corners. The nfet_01v8 cards have no gate-induced leakage (agidl = 0), so its cold entries are now channel and junction leakage alone, 0.0002 to 0.0009 pA/um at -40 C.

### Sigma VT against the kit

The kit draws the VT of pfet_01v8 with 5.856 mV um / sqrt(WL), which is 8.28 mV at 1 x 0.5 um, and fitted 8.4 mV. For nfet_01v8 the kit multiplies its 3.356 mV um / sqrt(WL) by the same geometry factors as its corner shift, 1.506 at 1 x 0.5 um, so 7.15 mV, and fitted 6.7 mV. Both lie within 1.3 standard errors.

### Why the sigma of V_LH was predicted high

The earlier prediction of 8.1 mV for sigma(V_LH) on commit f2ba1b2, against 5.1 to 5.6 mV from ngspice in `make predict` on that commit, had two causes. The square-law trip point gave each pfet of the stack a sensitivity of 0.5 (root sum of squares 0.87), while ngspice gives 0.28 to 0.36 (0.55), and the nfet stack, weakly on at V_LH, adds 0.26. And the fitted sigma VT of 9.3 mV came from 40 draws of the fit deck, whose own sample deviation is 9.47 mV against the kit's 8.28 mV, so it was a high sample and not a fault of the extraction. The extraction read 0.98 of the true shift in a separate check. The model now solves the fold of the trigger's transfer curve, whose sensitivities agree with static ngspice sweeps within 0.02, follows the output along the bench's ramp from there (`doc/schmitt.md`), and draws 200 times per size. `doc/predictions.md` holds the comparison.
