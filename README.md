# GILA

GILA sizes, draws and signs off the front end of a Geiger-mode (SPAD) pixel on SKY130. The front end senses the SPAD's anode through an NMOS voltage-controlled resistor, quenches the avalanche actively to 3.3 V, recharges the anode to ground, and passes each detection through level shifters to a 1.8 V Schmitt trigger and the control logic. A designer states the targets in a specification file, and GILA fits the kit's devices in ngspice to an EKV model that holds from weak to strong inversion (`doc/fit.md`), sizes every transistor from equations, renders the netlists from Jinja2 templates, draws the layout through Magic and hands the result to `signoff`.

The first cell through the whole flow is the Schmitt trigger `gila_schmitt`, a six-transistor CMOS trigger in thin oxide at 1.8 V.

| Port | Direction | Use |
|---|---|---|
| IN | input | from the down level shifter |
| OUT | output | inverted, with hysteresis |
| VDD | supply | 1.8 V |
| VSS | supply | ground and substrate |

Its sizes, predicted thresholds and sign-off figures are in `doc/schmitt.md`. The design review and what covers each finding are in `doc/design_review.rst`.

## Use

On a fresh clone:

```
make         # virtual environment, fit, size, render, layout, then signoff
make test    # the unit tests (pytest)
```

The steps can also be run one at a time: `make fit`, `make size` (with `SPEC=specs/NAME.toml` for another specification), `make render`, `make layout` and `make signoff`. Each wraps a verb of `python -m gila`.

Three checks of our own go beyond `signoff`, and run after a build:

| Target | What it does |
|---|---|
| `make predict` | compares every figure that GILA predicts with ngspice on the schematic at each corner and temperature, for the committed design and for each specification in `tests/cases/`, which it sizes afresh; it also checks that each of them meets the hysteresis and sigma it was sized for. It writes `doc/predictions.md`, and fails when a miss over 20 % or a missed sizing target has no `miss:predict/` row on `signoff/pending`, or such a row names a figure that agrees |
| `make crosscheck` | extracts `gila_schmitt`, runs the hysteresis bench through `signoff sim`, and compares its V_HL and V_LH with an independent triangle sweep at tt and 27 C; it fails when either threshold differs by more than 10 mV or by more than 10 %, and prints `swapped` when the bench's V_HL lies below its V_LH |
| `make mc500` | runs the hysteresis bench over 500 mismatch samples at every corner (about half an hour on eight cores) and writes `doc/mc500.md`; it is not part of CI |

| Path | Contents |
|---|---|
| `specs/` | GILA's input specifications |
| `design/` | design points written by `make size` (committed) |
| `cells/` | netlists rendered by `make render` (committed) |
| `benches/` | ngspice testbenches that `signoff` runs |
| `signoff/` | the sign-off configuration, the specification table and the pending list |
| `gila/` | the Python package |
| `tests/` | unit tests, with `cases/`, `fixtures/` and planted `faults/` |

## Tools

GILA needs ngspice, Magic, Netgen and KLayout on the PATH, the SKY130 PDK under `$PDK_ROOT`, and Python 3.11 with numpy, scipy, sympy, jinja2 and spicelib (installed into `.venv` by `make`). Sign-off is the command `signoff`, which must be installed on the machine. It checks DRC, LVS and extraction and re-simulates every row of the specification on the extracted netlists. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`, the list of what is not met or not built yet, which CI prints in full.

## Specification

`signoff/gila.limits.toml` is the specification table, an exact copy of the locked one, and `signoff/gila.toml` includes it. Its limits never change.
