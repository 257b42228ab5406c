# dotank flow. `make all`: the reference dco_core through every bench, layout, DRC, LVS, R and C
# extraction and the post-layout benches to its datasheet, published to datasheet/. `make test`: set-up
# plus the whole pytest suite (what CI runs); it writes under build/ only. `make check-lab`: grade one
# lab submission.
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PY311 ?= $(firstword $(wildcard /root/.pyenv/versions/3.11*/bin/python) $(shell command -v python3.11) python3)
PY312 ?= $(firstword $(wildcard /root/.pyenv/versions/3.12*/bin/python) $(shell command -v python3.12))
VENV := .venv/bin/python
# a venv counts as made once its packages are in: a stamp file in it (a failed pip install leaves none)
VENV_OK := .venv/.installed
VENV_PEX_OK := .venv-pex/.installed

.PHONY: all test venv netlist clean check-lab
all: venv
	$(VENV) -m dotank.flow ref --publish

test: venv
	$(VENV) -m pytest -q tests

venv: $(VENV_OK) $(VENV_PEX_OK)

$(VENV_OK): env/requirements-hdl.txt
	rm -rf .venv
	$(PY311) -m venv .venv
	.venv/bin/pip install -q -r env/requirements-hdl.txt
	touch $@

$(VENV_PEX_OK): env/requirements-pex.txt
	@test -n "$(PY312)" || { echo "make: no Python 3.12 for klayout-pex (set PY312=...)"; exit 1; }
	rm -rf .venv-pex
	$(PY312) -m venv .venv-pex
	.venv-pex/bin/pip install -q -r env/requirements-pex.txt
	touch $@

# grade a lab submission: make check-lab LAB=1 SUBMISSION=labs/lab1_bias/student.py
# Labs 1 to 4 need .venv; Lab 5 also extracts its layout, in .venv-pex: both (the venv target)
LAB_NEEDS = $(if $(filter 5,$(LAB)),venv,$(VENV_OK))
check-lab: $(LAB_NEEDS)
	@test -n "$(wildcard labs/lab$(LAB)_*/checker.py)" || { echo "make check-lab: no lab '$(LAB)' (LAB=1 to 5)"; exit 2; }
	@test -f "$(SUBMISSION)" || { echo "make check-lab: no submission file '$(SUBMISSION)'"; exit 2; }
	$(VENV) -m pytest -q -p no:cacheprovider $(wildcard labs/lab$(LAB)_*/checker.py) --submission $(SUBMISSION)

netlist: $(VENV_OK)
	$(VENV) -m dotank.gen build/netlist

clean:
	rm -rf build
