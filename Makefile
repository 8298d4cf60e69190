# fourphase-pump-clock: boosted gate rail for SKY130 (block `pump`, oscillator `wfg`).
#
# On a fresh machine, two commands:
#   make run    set-up, netlists, benches at the CI conditions (schematic and post-layout),
#               layout with DRC/LVS/extraction, datasheet; prints the datasheet table
#   make test   everything CI checks (unit tests, the same flow, strict spec check, planted faults)
# Other targets: netlist sizing hand sim check crosscheck measfaults layout drc lvs pex post loss datasheet reports unmet release faults gates signoff signoff-report signoff-trim signoff-unmet clean
SHELL := /bin/bash
PY    := .venv/bin/python
# Python's string hashing fixed for every step, as a second guard: the layout generator walks sets
# of net names and now draws in sorted order (tests/test_hashseed.py: two seeds, the same .mag), and
# the network reduction writes the same netlist under any seed; before, two seeds drew the same shapes
# in another order, Magic named the extracted nodes differently (post-layout VOUT and ripple 1-2 mV apart)
export PYTHONHASHSEED := 0
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
SET ?= ci
# post-layout benches: the R+C extraction (no R on VDD/VSS); the DC bench on the C-only one
PEX ?= build/pex/pump.spice
PEX_DC ?= build/pex/pump_c.spice
RESULTS := build/results.json
T := scripts/stage

.PHONY: run test venv deps fixtures unit netlist sizing hand sim post pexr loss captile cells cells-signoff cace check crosscheck measfaults datasheet reports unmet release faults gates signoff signoff-report signoff-trim signoff-unmet clean

run: venv
	@$(T) netlist   $(MAKE) --no-print-directory netlist sizing hand
	@$(T) sim       $(MAKE) --no-print-directory sim
	@$(T) layout    $(MAKE) --no-print-directory layout
	@$(T) drc       $(MAKE) --no-print-directory drc
	@$(T) lvs       $(MAKE) --no-print-directory lvs
	@$(T) pex       $(MAKE) --no-print-directory pex
	@$(T) post      $(MAKE) --no-print-directory post
	@$(T) loss      $(MAKE) --no-print-directory loss
	@$(T) captile   $(MAKE) --no-print-directory captile
	@$(T) cells     $(MAKE) --no-print-directory cells
	@$(T) datasheet $(MAKE) --no-print-directory datasheet

# every stage runs even after one fails (each is checked on its own); the one list of what is not
# met is the very last output, also after a failure; then make test fails if any stage did
test: venv
	@rc=0; \
	$(T) unit      $(MAKE) --no-print-directory unit || rc=1; \
	$(T) run       $(MAKE) --no-print-directory run || rc=1; \
	$(T) check     $(MAKE) --no-print-directory check || rc=1; \
	$(T) crosscheck $(MAKE) --no-print-directory crosscheck || rc=1; \
	$(T) measfaults $(MAKE) --no-print-directory measfaults || rc=1; \
	$(T) faults    $(MAKE) --no-print-directory faults || rc=1; \
	$(T) gates     $(MAKE) --no-print-directory gates || rc=1; \
	if [ $$rc -ne 0 ]; then echo "make test: FAILED (a stage above failed; see its === stage line)"; fi; \
	echo; $(MAKE) --no-print-directory unmet || rc=1; \
	exit $$rc

# --- set-up: the project's own venv (pinned versions in pyproject.toml) and the tools
venv: .venv/.done
.venv/.done: pyproject.toml
	@command -v ngspice magic netgen klayout >/dev/null || { echo "missing EDA tools (ngspice, magic, netgen, klayout): see README" >&2; exit 1; }
	@test -d "$(PDK_ROOT)/sky130A" || { echo "no sky130A kit under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; }
	python3 -m venv .venv
	.venv/bin/pip install -q -e .
	touch $@

# the unit tests in one worker process per simulator slot (pumpclk.sim.workers: the CPUs, within a
# container's quota and the memory; pytest-xdist, a file's tests stay in one worker)
unit: venv
	$(PY) -m pytest -q -n $$($(PY) -c 'from pumpclk.sim import workers; print(workers())') --dist loadfile tests

netlist: venv
	$(PY) -m pumpclk netlist

sizing: venv
	$(PY) -m pumpclk sizing

hand: venv
	$(PY) -m pumpclk hand

# schematic benches at the condition set $(SET) (ci: short form; signoff: full PVT + mismatch)
sim: venv
	$(PY) -m pumpclk sim --set $(SET)

# the same pump benches on the extracted netlist
post: venv
	$(PY) -m pumpclk sim --set $(SET) --netlist $(PEX) --dc-netlist $(PEX_DC) --label post_layout

# what the reduction of the wire network and the wiring R change: every pump bench at tt on the
# reduced (simulation), the unreduced R+C and the C-only extraction (~1 h of CPU; not in make test)
pexr: venv
	$(PY) -m pumpclk pexr --reduced build/pex/pump.spice --rc build/pex/pump_rc.spice --c build/pex/pump_c.spice

# the spec check: every row, schematic and post-layout side by side; non-zero on any FAIL
check: venv
	$(PY) -m pumpclk check --stage layout --post post_layout

datasheet: venv
	$(PY) -m pumpclk datasheet

# the doubler's loss budget, schematic against extraction, from the start-up runs of the CI set
# (src/pumpclk/loss.py): into the hand analysis's data and text (reports/hand-analysis.md)
loss: venv
	$(PY) -m pumpclk loss

# the capacitor tile `captile` signed off as a cell (specs/captile.yaml; src/pumpclk/captile_flow.py):
# its layout and a 2x2 array, DRC (both decks) and LVS of each, the tile's extraction; its bench on the
# schematic and the extraction over corners, temperatures and the kit's R/C corners; the pump with tiles
# as its flying capacitors (schematic) through every pump bench; the rows checked strictly, the two
# methods compared; reports/captile.md and the hand analysis's section on tiles. Fails if any step does
captile: venv
	@rc=0; \
	$(PY) -m pumpclk captile signoff || rc=1; \
	$(PY) -m pumpclk captile sim --post || rc=1; \
	$(PY) -m pumpclk captile check || rc=1; \
	$(PY) -m pumpclk captile crosscheck || rc=1; \
	$(PY) -m pumpclk captile report || rc=1; \
	exit $$rc

# the oscillator wfg and the trim DAC signed off as blocks of their own (src/pumpclk/cells.py;
# specs/wfg.yaml, specs/trimdac.yaml): each laid out alone, DRC (both decks), LVS (pins, port order),
# extraction; their benches on the schematic at the CI points (plus the oscillator's temperature and
# supply points and 8 mismatch seeds) and on the extraction at the CI points; the rows checked strictly,
# the two methods compared; reports/wfg.md and reports/trimdac.md (with the last sign-off's part)
cells: venv
	@rc=0; \
	$(PY) -m pumpclk cells signoff || rc=1; \
	$(PY) -m pumpclk cells sim --post || rc=1; \
	$(PY) -m pumpclk cells check || rc=1; \
	$(PY) -m pumpclk cells crosscheck || rc=1; \
	$(PY) -m pumpclk cells report || rc=1; \
	exit $$rc

# the cells' sign-off (not in make test; ~20 CPU-minutes): the schematic at every sign-off corner,
# temperature and supply of specs/pump.yaml, both settings of the oscillator, 50 mismatch seeds; the
# rows held there; the datasheets' sign-off part (run make cells first: the layout and its extraction)
cells-signoff: venv
	@rc=0; \
	$(PY) -m pumpclk cells sim --set signoff || rc=1; \
	$(PY) -m pumpclk cells check --set signoff || rc=1; \
	$(PY) -m pumpclk cells crosscheck --set signoff || rc=1; \
	$(PY) -m pumpclk cells report || rc=1; \
	exit $$rc

# the CACE-style datasheets cace/wfg.yaml and cace/trimdac.yaml from specs/ (committed; tests/test_cells.py
# reads them back and holds them to what this writes)
cace: venv
	$(PY) -m pumpclk cells cace

# every figure of the spec rows (and the others with a second method) against its second,
# independent measurement (src/pumpclk/twomethod.py), schematic and post-layout runs and the area;
# a figure a row needs at a run of the set that neither method measured fails; the whole table in
# build/crosscheck.md
crosscheck: venv
	$(PY) -m pumpclk crosscheck

# planted measurement bugs (a halved ripple, swapped edges, t90 from the wrong edge, ...): each a
# patch of tests/faults/ applied to a copy of the project, whose method A measures the recorded runs
# again; the crosscheck must catch each (src/pumpclk/faults.py, check kind crosscheck)
measfaults: venv
	$(PY) -m pumpclk faults --check crosscheck

# every report re-rendered from its data file (reports/data/*.json), no simulation; the unit tests
# hold the committed reports to what this writes (tests/test_reports.py)
reports: venv
	$(PY) -m pumpclk reports

# files from elsewhere that tests read, copied verbatim (tests/test_brief.py holds the copy to ../shared)
fixtures:
	cp ../shared/BRIEF.md tests/fixtures/BRIEF.md

# the one list of what is not met (specs/unmet.yaml)
unmet: venv
	@$(PY) -m pumpclk unmet

# a release: the datasheet with the unmet list, or the reason none is cut
release: venv
	$(PY) -m pumpclk release

# planted faults: each a patch of tests/faults/ applied to a copy of the project under build/faults/,
# the check the patch names run in that copy; each must be caught, each case just inside a limit and
# the unpatched copy must pass (src/pumpclk/faults.py; the measurement bugs are make measfaults)
faults: venv
	$(PY) -m pumpclk faults --skip-check crosscheck

# full sign-off: PVT x mismatch on schematic; the PVT extremes and the pump's mismatch seeds on the
# extraction (specs/pump.yaml). reports/signoff.md is written before the strict check, so that a
# failing sign-off is recorded; the check judges against the unmet list as it stood before this
# sign-off (a new failure fails make signoff), then the list is updated from what the sign-off found
# (specs/unmet.yaml: failing rows listed for sign-off with their figures), whatever the check said
# A run that fails leaves its figures missing (the check fails them) but does not stop the others,
# nor the later stages: the record shows what ran. PUMPCLK_REUSE=1 takes every run whose folder
# holds a finished run of the same deck on an unchanged netlist (an interrupted sign-off goes on).
signoff: venv
	@mkdir -p build && rm -f build/stages.log
	@$(T) netlist   $(MAKE) --no-print-directory netlist sizing
	@rc=0; \
	$(T) sim       $(MAKE) --no-print-directory sim SET=signoff || rc=1; \
	$(T) layout    $(MAKE) --no-print-directory layout drc lvs pex || exit 1; \
	$(T) post      $(MAKE) --no-print-directory post SET=signoff_post || rc=1; \
	$(T) report    $(MAKE) --no-print-directory signoff-report || rc=1; \
	$(T) check     $(MAKE) --no-print-directory check || rc=1; \
	$(T) unmet     $(MAKE) --no-print-directory signoff-unmet || rc=1; \
	$(T) datasheet $(MAKE) --no-print-directory datasheet || rc=1; \
	exit $$rc

signoff-report: venv
	$(PY) -m pumpclk signoff-report

# the sign-off of the trim rows alone (issue 15): the trim of every corner of the sign-off sets, the
# trimmed clock at every sign-off condition, the DAC alone at every schematic point; on the schematic
# and the extraction (the layout must exist: make layout drc lvs pex), recorded in reports/signoff-trim.md
# (results in build/results_trim.json: the CI's build/results.json stays as it was)
TRIM_RESULTS := build/results_trim.json
signoff-trim: venv
	@rm -f $(TRIM_RESULTS)
	@$(T) trim      $(PY) -m pumpclk sim --set signoff --trim-only --results $(TRIM_RESULTS)
	@$(T) trimpost  $(PY) -m pumpclk sim --set signoff_post --trim-only --netlist $(PEX) --label post_layout --results $(TRIM_RESULTS)
	@$(T) record    $(PY) -m pumpclk trim-record --results $(TRIM_RESULTS)

# the unmet list updated from the sign-off results (python -m pumpclk unmet --update-from)
signoff-unmet: venv
	$(PY) -m pumpclk unmet --update-from $(RESULTS)

clean:
	rm -rf build

# layout, DRC, LVS, extraction (mk/layout.mk)
-include mk/layout.mk
