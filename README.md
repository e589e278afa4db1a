# GILA

GILA sizes, draws and signs off the front end of a Geiger-mode (SPAD) pixel on SKY130. The front end senses the SPAD's anode through an NMOS voltage-controlled resistor, quenches the avalanche actively to 3.3 V, recharges the anode to ground, and passes each detection through level shifters to a 1.8 V Schmitt trigger and the control logic. A designer states the targets in a specification file, and GILA fits the kit's devices in ngspice to an EKV model that holds from weak to strong inversion (`doc/fit.md`), sizes every transistor from equations, renders the netlists from Jinja2 templates, draws the layout through Magic and hands the result to `signoff`.

The front end `gila_fe` is built as a schematic. It holds three cells of our own: `gila_hv` with every thick-oxide device (the VCR, the quench and recharge devices, the level shifters' thick devices and a replica that senses the quench device off), `gila_control` with the thin-oxide latch, delays and gates, and the Schmitt trigger `gila_schmitt`, a six-transistor CMOS trigger in thin oxide at 1.8 V. The trigger and `gila_hv` are drawn and pass DRC, LVS and extraction on their own. The layouts of `gila_control` and of the front end as a whole come next.

| Port | Domain | Direction | Use |
|---|---|---|---|
| ANODE | 3.3 V | inout | SPAD anode |
| VTUNE | 3.3 V | input, analog | gate of the VCR |
| SENSE | 1.8 V | output | one rising edge per detected avalanche |
| HOLD_EXT | 1.8 V | input | extends the hold-off while high |
| VDDH | supply | | 3.3 V |
| VDD | supply | | 1.8 V |
| VSS | supply | | ground and substrate |

The rows are met at VDD = 1.8 V and VDDH = 3.3 V, those of the pulse and retrigger benches with VTUNE set for 10 to 100 kOhm. The benches run at those supplies alone, and the pulse and retrigger benches at the two ends of that range. With `gila_hv` and the trigger extracted, the quench delay fails its row at ss with VDD a few percent low, and at ss and 125 C with VTUNE at VDDH. SENSE can rise once while the supplies come up, with no event, so the counter is cleared after power-up.

The front end's circuit, its SPAD model, benches and figures are in `doc/front_end.md`, the trigger's in `doc/schmitt.md`, and the floorplan and guard rings of `gila_hv` in `doc/layout.md`. The design review and what covers each finding are in `doc/design_review.rst`.

## Use

On a fresh clone:

```
make         # virtual environment, fit, size, render, layout, then signoff
make test    # the unit tests (pytest), one worker per core
```

The steps can also be run one at a time: `make fit`, `make size` (with `SPEC=specs/NAME.toml` for another specification), `make render`, `make layout`, `make ringcheck` and `make signoff`. `make help` lists every target. `python -m gila size SPEC --cell NAME` sizes one cell and the cells that it comes after, and writes only their design points.

The fits, design points, netlists, SPAD model, GDS files and the sign-off report are real targets, so `make` remakes only what is older than its sources, and says `Nothing to be done` when nothing changed:

| Touched | Made again |
|---|---|
| the kit's model library, or the fit's code (`gila/fit.py`, `model.py`, `devices.py`, `kit.py`, `sim.py`, `render.py`) | everything |
| the specification (or another `SPEC`), the equations, the cell table, the sizer's code, the layout writer, or `benches/hyst.sp`, whose ramp and load the trigger is sized for | size onwards |
| a template, or `gila/spad.py` | render onwards |
| `gila/netlist.py` | layout onwards |
| a bench, `signoff/`, a planted fault or any other GILA source | signoff only |

On a clean clone at commit c683dda, pinned to two cores (`taskset -c 0,1`) with an empty HOME, `.ci/run` took 16 min 19 s, `make predict` 408 s of it, and `make test` with two workers 91 s on its own after that run; a second `make` with nothing changed took 0.03 s on a clean clone of 9b609c5. A missing file of a step makes the whole step again. The sizer reads each template's connections, but a changed template is rendered and not sized again, so that a fault planted in a netlist keeps the sizes of the design. A command line that holds only `make render` and `make layout` takes `design/` as it stands and never sizes or fits, so that a planted fault can patch a design point and build from it. A missing design point then stops it with a message that names `make size`. `tests/test_make.py` holds this table and that rule to `make -n`. `make signoff` runs `signoff run signoff/gila.toml` and then records the commit of the tree beside its report, so that every table made from the run can name it.

A cell is added by one descriptor in `gila/cells/` and its own files (equations module, template, layout module and benches). `make size`, `make render`, `make layout`, `make predict`, `make crosscheck` and `make mc500` read the cells from there, and the device models from `gila/devices.py`.

Our own steps after a sign-off:

| Target | What it does |
|---|---|
| `make ringcheck` | reads the GDS of every cell that holds thick-oxide devices (today `gila_hv`) with KLayout, and checks that each thick transistor lies in the hole of a closed tap ring of the right kind (p+ around an NMOS, n+ inside the device's n-well around a PMOS) that is contacted through licon, li1 and mcon to metal1. It prints a line for each device, `guard ring missing: DEVICE at X Y` with the reason for each offender, and exits 1 on any offender, on a missing or unreadable GDS, or on a GDS with no thick transistor. CI runs it before `signoff`, and the planted fault `guard_ring_removed` must make it fail |
| `make pictures` | draws the built GDS of `gila_hv` with the kit's KLayout colours into `doc/gila_hv.png`, the picture in `doc/layout.md`. It is not part of CI |
| `make oplog` | reads the runs of every planted fault that cuts a net (today recharge_open) in the last `make signoff`, and fails where ngspice reached an operating point only after gmin stepping failed (source stepping or its transient operating point), because such a fault would be caught for the wrong reason. Dynamic gmin stepping that completes is ngspice's usual path to the same solution, and the clean runs take it too at cold points |
| `make tables` | writes the generated result tables of each cell's document (`doc/schmitt.md`, `doc/front_end.md`) from the last `make signoff`: every row of the cell with its limit and the prediction beside it, or signoff's reason where it measured none, the layout figures and the planted faults. It fails on a missing or garbled `values.csv`, a row with no value, a report made from other sources than the tree's, or a run with no commit recorded |
| `make predict` | compares every figure that GILA predicts with the bench figure of the same name at each corner and temperature, for the committed design and for each specification in `tests/cases/`, which it sizes afresh and compares only in the cells whose section differs from `specs/default.toml`. For the committed design it reads what the last `make signoff` measured on the extracted netlists and runs `signoff sim` only for the points that no row measures. The own cases run through `signoff sim` on their schematics at tt 27 C, ss 125 C and ff -40 C, one run for each point, a case of the trigger with the samples of the sigma rows at each. A case that changes `gila_fe`, `gila_hv` or `gila_control` runs every bench of the front end on a configuration that `make predict` writes from `signoff/gila.limits.toml`, with the case's SPAD, supply and VCR settings in place of each corner's params and of the rows' `rvcr`, our power-up row and the SPAD model. It runs at each of the three points at every VCR setting, and `signoff sim` must find every row met there; a row that it misses or does not judge is listed as `miss:predict/CASE/spec/ROW`. A configuration with a bench that instantiates a subcircuit that neither a cell nor a `[spice]` include defines, such as the SPAD model, fails before any run. The cases are sized in worker processes, one per core, and each is simulated as soon as it is sized. It also checks that each of them meets the targets it was sized for, in its own predictions (a miss there is a fault of the sizer and fails) and in ngspice. It compares the area that `make size` estimates for each drawn cell (today `gila_hv`) with the bounding box that signoff measured of its layout. It writes `doc/predictions.md`, and fails when a miss over 20 % or a missed sizing target has no `miss:predict/` row on `signoff/pending`, when such a row names a figure that agrees, or when signoff measured a predicted figure at a point that the design point does not predict |
| `make predict-full` | runs `make predict` with every own case at every corner and temperature of the specification table. It also reads the `miss:predict-full/` rows of `signoff/pending`, which list the misses that only this run sees, at points that `make predict` does not run. It is not part of CI |
| `make crosscheck` | extracts each cell whose descriptor in `gila/cells/` has a `crosscheck` table (today `gila_schmitt`), runs that bench through `signoff sim`, and compares its V_HL and V_LH with an independent triangle sweep at tt and 27 C. The sweep takes the bench's supply, ramp, step and load from its `.param` lines and the cell's ports from the descriptor. It fails when either threshold differs by more than 10 mV or by more than 10 %, and prints `swapped` when the bench's V_HL lies below its V_LH. `make crosscheck-thresholds` runs this part alone, and the fault `threshold_swap` runs it on its two copies, so that a later part of the cross-check runs once in CI |
| `make mc500` | runs each bench whose cell lists a figure with a statistic (today the hysteresis bench) over 500 mismatch samples at every corner, and writes `doc/mc500.md`. Our run at commit 22008f5 took 3 min 15 s on 8 cores with a CI run beside it (`doc/mc500.md`). It is not part of CI |
| `make benchmark` | runs `python -m gila size` of the default and the ngspice check of the same front end (`signoff sim signoff/gila.toml` with every bench of `gila_fe` on its schematic at every point, on one core) side by side, each pinned to a core of its own, and writes both times and their ratio to `doc/benchmark.md` with the commit. `make size` runs three times back to back beside the check, and the least time counts. Our run at commit c3363cd on cores 2 and 3 took 9.8 s against 228.0 s, 23.2 times faster (`doc/benchmark.md`). It is a benchmark and not part of CI |

| Path | Contents |
|---|---|
| `specs/` | GILA's input specifications |
| `design/` | design points written by `make size` (committed) |
| `cells/` | netlists rendered by `make render` (committed) |
| `models/` | the behavioural SPAD model that the front end's benches use, rendered by `make render` (committed) |
| `benches/` | ngspice testbenches that `signoff` runs |
| `signoff/` | the sign-off configuration, the specification table and the pending list |
| `doc/` | design notes, the design review and the reports of `make predict` and `make mc500` |
| `gila/` | the Python package |
| `gila/cells/` | the cell table: one descriptor `CELL.toml` for each cell, naming its ports, equations, template, layout, benches and predicted figures |
| `tests/` | unit tests (pytest) |
| `tests/cases/` | own specifications that the tests and `make predict` size (`sigma_tight` and `sigma_wide`, which take a minute or more each, are sized only by `make predict`), the device fits that the tests size from (`fit/`) and a toy cell (`toy/`) |
| `tests/fixtures/` | files from elsewhere that the unit tests read: the output of one `signoff run` (`signoff/`) |
| `tests/faults/` | planted faults, which `signoff` applies to a copy and must catch |

## Tools

GILA needs ngspice, Magic, Netgen and KLayout on the PATH, the SKY130 PDK under `$PDK_ROOT`, and Python 3.11 with numpy, scipy, sympy, jinja2, spicelib and the `klayout` Python module, and pytest with pytest-xdist for the tests (installed into `.venv` by `make`). GILA runs the ngspice that PATH gives, the one that `signoff` runs, and stops with `ngspice is not on PATH` before any run when there is none. Sign-off is the command `signoff`, which must be installed on the machine. It checks DRC, LVS and extraction and re-simulates every row of the specification on the extracted netlists. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`, the list of what is not met or not built yet, which CI prints in full.

## Specification

`signoff/gila.limits.toml` is the specification table, an exact copy of the locked one, and `signoff/gila.toml` includes it. Its limits never change.
