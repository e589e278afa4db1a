PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
SPEC ?= specs/default.toml
CONFIG := signoff/gila.toml

.PHONY: all venv test build fit size render layout signoff predict crosscheck mc500 clean

all: build signoff

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

test: venv
	$(PY) -m pytest -q

build: fit size render layout

fit: venv
	$(PY) -m gila fit

size: venv
	$(PY) -m gila size $(SPEC)

render: venv
	$(PY) -m gila render

layout: venv
	$(PY) -m gila layout

signoff:
	signoff run $(CONFIG)

predict: venv
	$(PY) -m gila predict

crosscheck: venv
	$(PY) -m gila crosscheck

mc500: venv
	$(PY) -m gila mc500 --cores $(shell nproc)

clean:
	rm -rf build
