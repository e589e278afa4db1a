PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
SPEC ?= specs/default.toml
CONFIG := signoff/gila.toml
OPEN_NETS := recharge_open  # faults whose patch cuts a net

.PHONY: all help venv test build fit size render layout ringcheck pictures signoff oplog tables predict crosscheck mc500 clean

all: build signoff  ## virtual environment, fit, size, render, layout, then signoff

help:  ## this list
	@sed -nE 's/^([a-z0-9]+):.*## (.*)/\1\t\2/p' $(firstword $(MAKEFILE_LIST)) | expand -t 12

venv: $(VENV)/.installed  ## the virtual environment in .venv, with GILA and pytest

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

test: venv  ## the unit tests (pytest)
	$(PY) -m pytest -q

build: fit size render layout  ## fit, size, render and layout

fit: venv  ## fit the kit's devices in ngspice into build/fit
	$(PY) -m gila fit

size: venv  ## size every cell from SPEC (default specs/default.toml) into design/
	$(PY) -m gila size $(SPEC)

render: venv  ## render the netlists in cells/ from design/
	$(PY) -m gila render

layout: venv  ## draw each cell through Magic into build/gds
	$(PY) -m gila layout

ringcheck: venv  ## check the guard ring around every thick-oxide device of the built layouts
	$(PY) -m gila ringcheck

pictures: venv  ## draw the built layout of gila_hv into doc/gila_hv.png for doc/layout.md
	$(PY) -m gila picture gila_hv --out doc

signoff: venv  ## run signoff on signoff/gila.toml and record the commit beside its report
	signoff run $(CONFIG)
	$(PY) -m gila stamp

oplog: venv  ## fail where a fault that cuts a net ran on a fallback operating point in the last signoff
	$(PY) -m gila oplog $(OPEN_NETS)

tables: venv  ## write the result tables of the cell documents from the last signoff
	$(PY) -m gila tables

predict: venv  ## compare the predictions with the benches; writes doc/predictions.md
	$(PY) -m gila predict

crosscheck: venv  ## each threshold bench against a triangle sweep at tt and 27 C
	$(PY) -m gila crosscheck

mc500: venv  ## the mismatch benches over 500 samples; writes doc/mc500.md
	$(PY) -m gila mc500 --cores $(shell nproc)

clean:  ## remove build/
	rm -rf build
