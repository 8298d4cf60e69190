# Layout, DRC, LVS and parasitic extraction of the top cell `pump` (included by the Makefile).
#   make layout            build/gds/pump.gds, build/layout/*.mag, build/layout/pump_layout.json, reports/pump_layout.png
#   make drc [GDS=path]    Magic drc(full) + KLayout sky130A_mr.drc (feol, beol, offgrid); 0 errors or fail
#   make lvs [GDS=path]    Magic extraction (fresh process) + netgen vs build/netlist/pump.spice, the port
#                          order and every unit of an array (layout/lvschecks.py)
#   make pex [GDS=path]    flat extraction: build/pex/pump_rc.spice (R+C, no R on VDD/VSS), pump.spice (its
#                          wire network reduced: the simulation netlist), pump_c.spice (C only),
#                          ngspice .op of each; make pex-rcfull adds pump_rcfull.spice (R on every net)
#   make layout-signoff    layout, then drc lvs pex (the project's `make signoff` is in the Makefile)
GDS ?= build/gds/pump.gds
LAYOUT_NETLIST ?= build/netlist/pump.spice

.PHONY: layout drc lvs pex pex-rcfull pex-time gates layout-signoff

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

# the R+C extraction with R on every net too (reference; not simulated by the flow)
pex-rcfull: venv
	$(PY) -m pumpclk.layout.signoff pex --gds $(GDS) --out build/pex/pump.spice --kinds rc,c,rcfull

# wall time of a 2 us pump transient (benches/pump_tran.spice) on the extracted netlists
pex-time: venv
	$(PY) -m pumpclk.layout.pextime build/pex/pump.spice build/pex/pump_c.spice

layout-signoff: layout
	$(MAKE) --no-print-directory drc lvs pex

# the DRC and LVS gates at their edges on small cells (layout/gates.py): a width and a spacing of each
# layer the layout uses (li1, met1-met4, poly, diff, nwell, capm) and a via1 enclosure, one grid
# step past the rule and at it, each deck judged on its own (and one error only Magic's deck holds);
# a MOS W one grid step off and matching; fails unless each is judged right (the same gates on the
# real block: the lvs_* and spacing patches of make faults)
gates: venv
	$(PY) -m pumpclk.layout.gates
