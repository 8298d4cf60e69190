# Layout, DRC, LVS and parasitic extraction of the top cell `pump` (included by the Makefile).
#   make layout            build/gds/pump.gds, build/layout/*.mag, reports/pump_layout.png
#   make drc [GDS=path]    Magic drc(full) + KLayout sky130A_mr.drc (feol, beol, offgrid); 0 errors or fail
#   make lvs [GDS=path]    Magic extraction (fresh process) + netgen vs build/netlist/pump.spice
#   make pex [GDS=path]    build/pex/pump.spice (R+C), checked with an ngspice operating point
#   make signoff           all of the above, with the wall time of each stage
GDS ?= build/gds/pump.gds
LAYOUT_NETLIST ?= build/netlist/pump.spice

.PHONY: layout drc lvs pex signoff layout-faults

$(LAYOUT_NETLIST):
	$(MAKE) netlist

layout: venv $(LAYOUT_NETLIST)
	$(PY) -m pumpclk.layout.build --netlist $(LAYOUT_NETLIST) --out build/layout --gds build/gds/pump.gds \
	    --png reports/pump_layout.png

drc: venv
	$(PY) -m pumpclk.layout.signoff drc --gds $(GDS)

lvs: venv $(LAYOUT_NETLIST)
	$(PY) -m pumpclk.layout.signoff lvs --gds $(GDS) --netlist $(LAYOUT_NETLIST)

pex: venv
	$(PY) -m pumpclk.layout.signoff pex --gds $(GDS) --out build/pex/pump.spice

signoff: layout
	$(MAKE) --no-print-directory drc lvs pex

# planted layout faults (a flying-cap plate opened, two nets shorted, a met1 spacing cut):
# fails unless LVS / DRC catch every one
layout-faults: venv $(LAYOUT_NETLIST)
	$(PY) -m pumpclk.layout.signoff faults --netlist $(LAYOUT_NETLIST)
