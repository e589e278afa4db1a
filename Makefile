PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
SPEC ?= specs/default.toml
CONFIG := signoff/gila.toml
OPEN_NETS := recharge_open  # faults whose patch cuts a net
JOBS ?= $(shell nproc)  # pytest workers, one per core that make may use

# FILES
CELLS := $(basename $(notdir $(wildcard gila/cells/*.toml)))
LAID := $(basename $(notdir $(shell grep -l '^layout = "gila' gila/cells/*.toml)))
# The library that gila/kit.py loads; where it is missing, the fit itself names the cause
KIT_LIBRARY := $(wildcard $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice)
FITS := $(addprefix build/fit/,tt.json ss.json ff.json mismatch.json)
POINTS := $(CELLS:%=design/%.json)
NETLISTS := $(CELLS:%=cells/%.spice) models/spad.spice
GDS := $(LAID:%=build/gds/%.gds)
REPORT := build/signoff/gila/report.json

# Sources of each step, beside the files that the step before it wrote. The sizer reads each template's
# connections, but a changed template is rendered, not sized again, so that a fault in a netlist keeps its sizes.
FIT_CODE := gila/fit.py gila/model.py gila/devices.py gila/kit.py gila/sim.py gila/render.py
SIZE_CODE := $(wildcard gila/size.py gila/spec.py gila/design.py gila/area.py gila/bench.py gila/points.py gila/model.py \
	gila/devices.py gila/fit.py gila/kit.py gila/tomlfile.py gila/jsonfile.py gila/cells/* gila/equations/*.py gila/layout/*.py) \
	benches/hyst.sp  # the trigger is sized for this bench's ramp and load
RENDER_CODE := $(wildcard gila/render.py gila/spad.py gila/design.py gila/cells/* gila/templates/*)
LAYOUT_CODE := $(wildcard gila/layout/*.py gila/netlist.py gila/design.py gila/devices.py)
SIGNOFF_INPUTS := $(wildcard signoff/* benches/* tests/faults/* gila/*.py gila/*/*.py) Makefile

# The specification's name is recorded, so that sizing from another one counts as a change
$(shell mkdir -p build && echo '$(SPEC)' | cmp -s - build/spec || echo '$(SPEC)' > build/spec)

.PHONY: all help venv test build fit size render layout ringcheck pictures signoff oplog tables predict predict-full crosscheck \
	crosscheck-thresholds mc500 benchmark clean FORCE
.DELETE_ON_ERROR:

all: build signoff  ## virtual environment, fit, size, render, layout, then signoff; only what changed is made again

help:  ## this list
	@sed -nE 's/^([a-z0-9-]+):.*## (.*)/\1\t\2/p' $(firstword $(MAKEFILE_LIST)) | expand -t 14

venv: $(VENV)/.installed  ## the virtual environment in .venv, with GILA, pytest and pytest-xdist

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

test: venv  ## the unit tests (pytest), on JOBS workers
	$(PY) -m pytest -q -n $(JOBS)

build: $(GDS)  ## fit, size, render and layout, as far as they are out of date

fit: $(FITS)  ## fit the kit's devices in ngspice into build/fit

size: $(POINTS)  ## size every cell from SPEC (default specs/default.toml) into design/

render: $(NETLISTS)  ## render the netlists in cells/ and the SPAD model from design/ as it stands, never sizing

layout: $(GDS)  ## draw each cell that has a layout through Magic into build/gds, never sizing

# The first file of each step leads it and the others follow; a missing one makes the step again. Grouped
# targets (&:) would do the same, but make 4.4 -n does not list what comes after them.
missing = $(if $(filter-out $(wildcard $(1)),$(1)),FORCE)
rest = $(wordlist 2,$(words $(1)),$(1))

$(firstword $(FITS)): $(KIT_LIBRARY) $(FIT_CODE) $(call missing,$(FITS)) | $(VENV)/.installed
	$(PY) -m gila fit
$(call rest,$(FITS)): $(firstword $(FITS)) ;

# A command line of render and layout alone takes design/ as it stands and never sizes or fits. A fault copy
# patches a design point and builds from it, and its timestamps say nothing about what the sizer last read.
AS_DESIGNED := $(if $(MAKECMDGOALS),$(if $(filter-out render layout,$(MAKECMDGOALS)),,yes))

ifdef AS_DESIGNED
$(POINTS):
	$(error $@ is missing; make render and make layout take design/ as it stands, so run make size first)
else
$(firstword $(POINTS)): $(FITS) $(SPEC) build/spec $(SIZE_CODE) $(call missing,$(POINTS)) | $(VENV)/.installed
	$(PY) -m gila size $(SPEC)
$(call rest,$(POINTS)): $(firstword $(POINTS)) ;
endif

$(firstword $(NETLISTS)): $(POINTS) $(RENDER_CODE) $(call missing,$(NETLISTS)) | $(VENV)/.installed
	$(PY) -m gila render
$(call rest,$(NETLISTS)): $(firstword $(NETLISTS)) ;

$(firstword $(GDS)): $(POINTS) $(NETLISTS) $(LAYOUT_CODE) $(call missing,$(GDS)) | $(VENV)/.installed
	$(PY) -m gila layout
$(call rest,$(GDS)): $(firstword $(GDS)) ;

ringcheck: venv  ## check the guard ring around every thick-oxide device of the built layouts
	$(PY) -m gila ringcheck

pictures: venv  ## draw the built layout of gila_hv into doc/gila_hv.png for doc/layout.md
	$(PY) -m gila picture gila_hv --out doc

signoff: $(REPORT)  ## run signoff on signoff/gila.toml and record the commit beside its report

# A failed sign-off leaves no report, so the next make runs it again
$(REPORT): $(POINTS) $(NETLISTS) $(GDS) $(SIGNOFF_INPUTS) | $(VENV)/.installed
	signoff run $(CONFIG)
	$(PY) -m gila stamp

oplog: venv  ## fail where a fault that cuts a net ran on a fallback operating point in the last signoff
	$(PY) -m gila oplog $(OPEN_NETS)

tables: venv  ## write the result tables of the cell documents from the last signoff
	$(PY) -m gila tables

predict: venv  ## compare the predictions with the benches; writes doc/predictions.md
	$(PY) -m gila predict

predict-full: venv  ## the same, with the front-end cases at every corner and temperature; not part of CI
	$(PY) -m gila predict --full

crosscheck: venv  ## every part of the cross-check: each threshold bench against a triangle sweep at tt and 27 C
	$(PY) -m gila crosscheck

crosscheck-thresholds: venv  ## the threshold part alone, as the fault threshold_swap runs it on its copies
	$(PY) -m gila crosscheck --only thresholds

mc500: venv  ## the mismatch benches over 500 samples; writes doc/mc500.md
	$(PY) -m gila mc500 --cores $(shell nproc)

benchmark: $(FITS) | $(VENV)/.installed  ## make size of the default against the ngspice check of its front end, one core each; writes doc/benchmark.md
	$(PY) -m gila benchmark

FORCE:

clean:  ## remove build/
	rm -rf build
