# fourphase-pump-clock: two commands on a fresh machine, `make run` and `make test`.
SHELL := /bin/bash
PY    := .venv/bin/python
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

.PHONY: venv netlist sizing clean

venv: .venv/.done
.venv/.done: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q -e .
	touch $@

netlist: venv
	$(PY) -m pumpclk netlist

sizing: venv
	$(PY) -m pumpclk sizing

clean:
	rm -rf build

# layout, DRC, LVS, extraction (mk/layout.mk)
-include mk/layout.mk
