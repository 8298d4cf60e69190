# fourphase-pump-clock

A boosted gate rail for the analog switches of a duty-cycled sensor front end, on the SKY130 open
PDK, from 1.8 V devices only (nfet_01v8, pfet_01v8, cap_mim_m3_1, res_high_po):

* **`wfg`**: the OTA Schmitt-trigger + gm-C integrator relaxation oscillator of the
  waveform-generator paper (the tunable OTA Schmitt-trigger and gm-C integrator WFG, section II.A,
  "Architecture of the proposed WFG"), with its symmetry stage (2:1 mirror) that
  centres the square wave on VDD/2; sized from Vpp = 2*IB3*R and the slope IB4/CL, in code;
  frequency tuned through IB4.
* **`pump`**: bias from IREF, the oscillator, clock conditioning (two rail-to-rail plate drives
  with a soft start, and the switch phases of a four-phase clock), and a cross-coupled voltage
  doubler with MIM flying capacitors whose NMOS switches (in an isolated p-well in deep n-well)
  have their own boosted phases, off before their plate rises and on after it has fallen, so that
  no charge flows back from a top node above VDD (the loss budget in `reports/hand-analysis.md`:
  that reversion cost 56-106 mV after extraction with the gates on the opposite top nodes), and
  the IB4 trim DAC. Pins
  `VDD VSS EN IREF ITUNE VOUT TRIM0 .. TRIM5` (the trim code, TRIM0 the LSB, static CMOS inputs
  at VDD levels; the mid code 32, TRIM5 high, is the untrimmed setting).
* **`captile`**: a capacitor tile, a cell of its own (`reports/captile.md`): one 28 um MIM plate
  with a pfet_01v8 under it (gate on the top node T, source, drain and n-well on the plate P),
  7.41 pF per tile (schematic, tt) against 1.58 pF of MIM alone, ~8 fF/um2 of its pitch; laid out
  to abut in arrays, DRC 0 on both decks and LVS-clean alone and as a 2x2 array, extracted. The
  pump with 8 tiles per flying capacitor (`pump_tiles`, schematic only) holds 3.21 V at 5 uA from
  1.62 V; it is not the laid-out block (tiles need silicon of their own: see the hand analysis's
  'Capacitor tiles').
* **`wfg` and `trimdac` as blocks of their own** (`reports/wfg.md`, `reports/trimdac.md`, CACE-style
  `cace/wfg.yaml`, `cace/trimdac.yaml`): each laid out alone by the project's generator, DRC 0 on
  both decks, LVS with pins and port order, extracted, and benched after extraction at the CI points;
  the oscillator's clock at both settings over every sign-off corner, temperature and supply, its
  spread untrimmed and trimmed, temperature coefficient at 27 C, supply sensitivity, current per MHz
  and 50-seed mismatch statistics; the DAC's DNL/INL, monotonicity, range, step and current
  (`make cells` in `make run`; `make cells-signoff` for the sign-off part).
* **`trimdac`**: the IB4 trim DAC, a cell of its own: IB4 = ITUNE x (N0 + code)/N_D, a
  multiplying current DAC (the 2 MHz and the 200 kHz ITUNE settings are scaled alike), every
  ratio between identical single-finger pfet units. The production trim procedure finds each
  part's code at 27 C, 1.8 V: `python -m pumpclk trim --corner hh`.

Everything is generated in Python: Hdl21 generators (`src/pumpclk/blocks/`), ngspice benches
(`benches/`), a netlist-driven Magic layout (`src/pumpclk/layout/`), Magic/KLayout DRC, netgen
LVS, Magic extraction.

## Two commands on a fresh machine

```
make run     # set-up, netlists, benches, layout, DRC, LVS, extraction, post-layout benches,
             # datasheet; ends with the datasheet table on screen
make test    # everything CI checks: unit tests, the same flow, the spec check (schematic and
             # post-layout), the planted faults, each of which must be caught, the DRC and LVS
             # gates at their edges; ends by printing the one list of what is not met
```

**What the block does not yet meet** is in one list, `specs/unmet.yaml` (`make unmet` prints it;
`make test` prints it last, also after a failure): every row of the brief not met at a stage, with
its best figure, where it came from and the attempts made, and the brief's cells not yet built
(the third pump stage and the IB4 trim DAC of the next release). The limits in `specs/pump.yaml`
are the brief's own figures, never eased. CI fails on a row that fails or is missing and is not on
that list; `python -m pumpclk check --rows vout,ripple` holds named rows strictly whatever the
list says; `make release` refuses while a listed row lacks its analysis and three attempts.

`.ci/run` calls `make test`. Both need, on the machine: `python3` (3.10-3.12), ngspice 45, Magic,
netgen, KLayout and the sky130A kit (`$PDK`, default sky130A) at `$PDK_ROOT` (default `/opt/pdk`), as on the project's
machines (`../shared/FLOW.md`); the Python packages are installed by the Makefile into the
project's own venv `.venv` (pinned in `pyproject.toml`: hdl21 7.0.0, sky130-hdl21 7.0.0, numpy,
PyYAML, matplotlib, pytest). Every generated file goes to `build/` (ignored by git); the
datasheet and its plots are refreshed in `reports/`. Each stage prints its wall time.

## Where things are

| what | where |
|---|---|
| the brief's figures (the limits), the project's own rows | `specs/pump.yaml` (`tests/test_brief.py` holds them to `../shared/BRIEF.md`) |
| what is not met yet, best figures, attempts | `specs/unmet.yaml` (`make unmet`), the reasoning in `reports/hand-analysis.md` |
| design equations (Vpp = 2*IB3*R_eff, f(IB4), doubler R_out and ripple) | `src/pumpclk/sizing.py` -> `build/sizing.json` |
| the doubler's switches (forward and backward charge per period, dead times) and its loss budget | `src/pumpclk/doubler_meas.py` (every pump bench), `src/pumpclk/loss.py` (`make loss`, in `make run`: the hand analysis's 'Loss budget') |
| generators | `src/pumpclk/blocks/{wfg,bias,trimdac,clkgen,doubler,pump}.py` |
| trim: the DAC's DC bench, the trim search, the trimmed benches | `src/pumpclk/trim.py`, `benches/trimdac_dc.spice` |
| netlists | `make netlist` -> `build/netlist/{wfg,trimdac,pump}.spice` (Hdl21 netlister; `--writer plain` is the project's own fallback writer, tested to give the same circuit) |
| benches | `benches/*.spice` (ngspice decks), `src/pumpclk/benches.py` (stimuli, figures) |
| spec check | `python -m pumpclk check` (table: row, brief, limit, worst, margin, where, verdict); `--rows a,b` strict |
| planted faults | `tests/faults/*.patch`; `make faults` (`src/pumpclk/faults.py`, table in `build/faults/faults.json`) |
| every figure measured twice | `make crosscheck` (`src/pumpclk/twomethod.py`; whole table in `build/crosscheck.md`), `make measfaults` (the measurement-bug patches) |
| DRC and LVS gates at their edges | `make gates` (`src/pumpclk/layout/gates.py`, its cells drawn by `layout/drc_cells.py`): a width and a spacing of li1, met1-met4, poly, diff, nwell and capm and a via1 enclosure one grid step past each rule and at it, both decks each; the real block's LVS edges are patches of `make faults` |
| layout, DRC, LVS, PEX | `make layout drc lvs pex [GDS=path]`, `layout/README.md` |
| results | `build/results.json` |
| datasheet | `reports/datasheet.md` |
| the sign-off of the trim rows | `make signoff-trim` -> `reports/signoff-trim.md` (`src/pumpclk/trimrecord.py`) |
| the capacitor tile: generator, layout, rows, flow, datasheet | `src/pumpclk/blocks/captile.py`, `src/pumpclk/layout/captile.py` (and `layout/cellpex.py`), `specs/captile.yaml`, `src/pumpclk/captile_flow.py` (`make captile`, in `make run`), `reports/captile.md` |
| the oscillator and the DAC alone: flow, rows, datasheets, CACE export | `src/pumpclk/cells.py` (`make cells`, `make cells-signoff`), `specs/{wfg,trimdac}.yaml`, `src/pumpclk/cells_report.py` -> `reports/{wfg,trimdac}.md`, `src/pumpclk/cace.py` (`make cace`) -> `cace/{wfg,trimdac}.yaml` |
| the data each report is rendered from | `reports/data/{datasheet,hand,signoff,signoff_trim,captile,wfg,trimdac}.json` (`make reports` re-renders the text from them; `tests/test_reports.py` holds the committed reports to it) |

## Run time
Stage times of `.ci/run` on a clean clone pinned to 2 CPUs (`taskset -c 0,1`) with an empty HOME
(`scripts/stage` prints each; `build/stages.log` keeps them): at 34e8262 with the machine to itself
(the capacitor tile and the cells signed off alone included); at fa24f0d (the four-phase clock; while
other simulations of mine used 4 of the machine's other 6 CPUs, sharing its memory and L3); at
445c739 with the machine to itself; at 473adb2 before the steps below (while other runs used 2-6 of
the other 6 CPUs):

| stage | s (34e8262) | s (fa24f0d) | s (445c739) | s (473adb2) | what |
|---|---|---|---|---|---|
| unit | 91 | 87 | 53 | 118 | unit tests, one worker per CPU (incl. ngspice runs of the kit's models and a continued ring-oscillator run) |
| netlist | 6 | 4 | 4 | 21 | Hdl21 netlists, sizing, hand analysis |
| sim | 389 | 428 | 430 | 1062 | schematic benches at the CI points, the oscillator's sweeps, 8 mismatch seeds, the DAC, the trim of tt, ss and ff |
| layout | 19 | 20 | 28 | 47 | |
| drc | 12 | 13 | 14 | 23 | Magic drc(full) and KLayout sky130A_mr.drc |
| lvs | 21 | 18 | 25 | 30 | |
| pex | 13 | 12 | 17 | 34 | R+C and C-only extraction, the reduction |
| post | 848 | 904 | 1509 | 2441 | the pump benches (with the supply-ramp bench from fa24f0d) and the trim on the reduced R+C extraction at the CI points |
| loss | 5 | 5 | - | - | the doubler's loss budget |
| captile | 357 | - | - | - | the capacitor tile: layout, DRC, LVS, extraction, its bench (30 runs), the pump with tiles (every pump bench at the CI points, the start-up at two more) |
| cells | 150 | - | - | - | wfg and trimdac alone: layout, DRC, LVS, extraction, benches on schematic and extraction |
| datasheet | 4 | 4 | 9 | 9 | |
| check | 1 | 2 | 2 | 2 | |
| crosscheck | 2 | 1 | 1 | 2 | every figure against its second measurement |
| measfaults | 25 | 24 | 29 | 67 | ten planted measurement bugs, the recorded runs measured again with each |
| faults | 499 | 466 | 396 | 585 | planted faults: schematic ones, each layout fault re-laid-out and checked (two post-layout start-up runs), the cells alone |
| gates | 96 | 102 | 15 | 18 | the DRC and LVS gates at their edges (from 0b25f8a a width and a spacing of each layer, both decks) |
| total | 2538 | 2090 | 2532 | 4459 | the stages' sum (`run` counted once); `.ci/run` took 43 min 8 s with the venv's set-up at 34e8262, 35 min 39 s at fa24f0d, 43 min 0 s at 445c739 (the stages of 473adb2: 74 min 19 s) |

On more CPUs the same `.ci/run` uses one simulator slot per CPU (`sim.workers`: the CPUs this
process may run on, within a container's CPU quota, and at most one slot per 1.5 GB of the memory
available, so that the extracted runs' simulators and measurements fit). On this machine's 8 CPUs
with the machine to itself: at 9dcdeda (5a510db's code) 30 min 30 s; unit 49, sim 210, post 714,
captile 240, cells 125, faults 257, gates 46 s; at most 6.3 GB of memory in use (`free`, sampled
every 2 s). At 5a510db: 31 min 14 s. At 95d4043: 28.8 min of stages and at most 7.8 GB in use
(sampled every 3 s), before the measurements read the raw files mapped and stopped keeping every
stress trace.

The same 2-CPU `.ci/run` of 1d2c507 (5a510db's code) on this machine a day after 34e8262's took
71 min 0 s, over the 60 minutes: unit 96, sim 502, post 1824, captile 546, cells 192, faults 817,
gates 116 s. Its runs were slower, not more: the post stage's simulators took 3611 CPU-seconds,
where 34e8262's post stage had ended in 848 s on the same two CPUs (at most 1696 CPU-seconds). One
trim clock run (tt, code 32, extracted) took 85 s alone on an idle CPU that day. On the machine
that lands changes, the three trim runs that start the post stage ended 38-42 s in, all three at
once.

What keeps the benches affordable, each step shown to move no figure beyond its tolerance at
the CI points (`python -m pumpclk compare NEW.json OLD.json`, tolerances and their reasons in
`src/pumpclk/compare.py`):
* the kit's model library as each deck needs it (`src/pumpclk/models.py`): the section of
  `combined/sky130.lib.spice` with its includes resolved and only the subcircuits the netlist's
  devices need (every line the kit's); ngspice read the whole section for 7-12 s per run, now
  0.1-0.7 s, with the same figures to the last digit (`tests/test_models.py`; `PUMPCLK_FULL_LIB=1`
  loads the kit's `.lib` itself);
* the KLU sparse solver in the transient decks (`.option klu`);
* the extracted wire network reduced (`src/pumpclk/layout/reduce.py`): the R+C netlist as Magic
  writes it has ~3300 nodes, most of them points inside wires with sub-ps time constants; they are
  eliminated exactly at DC, ~700 nodes remain (`make pexr` runs every pump bench at tt on the
  reduced, the unreduced and the C-only netlist and compares them); identical parallel devices
  are one device with m (also in the C-only netlist of the DC bench);
* no bench simulates the start-up again: the 200 kHz, tuning, enable-toggling and supply-ramp
  benches continue the start-up bench's run from its state (every node voltage) at 14 us, 14 us,
  9 us and 15 us (`after`/`t_from` in `src/pumpclk/benches.py`), with their waveforms joined to it;
* a run at the 200 kHz setting only takes a 5 ns step limit (1/1000 of its period), the 2 MHz
  runs 2.5 ns (`benches.TMAX_SLOW`);
* the trim search predicts the code from the clock at the mid code through the sizing equation and
  runs it with its neighbour: 3-4 runs per part in 2-3 rounds, run in a thread beside the main
  batch, whose runs take the next free simulator slot first (`sim.Slots`);
* each stage's runs in one batch, the longest chain of work first, so that both CPUs stay busy;
* the oxide-stress measurement searches a trace only where it can beat the worst so far (both
  methods; exact);
* the unit tests in one worker process per simulator slot (pytest-xdist).

The layout generator and the network reduction walk sets of net names; the generator draws in
sorted order, so that two builds of one netlist write the same .mag under any string-hash seed
(`tests/test_hashseed.py` builds it under two), and the reduction writes the same netlist under any
seed; every Python step of the Makefile still runs with `PYTHONHASHSEED=0`. Two extractions of the
same layout still differ in Magic's node names and in the sixth digit of some capacitances. Before
the sorted order, the same benches on two layouts of one netlist built with different hash seeds
differed by up to 1.7 mV in the 5 uA ripple at 200 kHz and 1.2 mV in its VOUT (ss/125 C/1.62 V,
figures 7x over and 1.3 V under their limits); every other figure within its tolerance.

ngspice runs one process per CPU with one thread each (`set num_threads=1` in each deck's
`.spiceinit`): the default 2 OpenMP threads per process made parallel runs on 2 CPUs over 20x
slower. A run is bounded by a count of time points (`stop after`, `sim.max_points`), never by
seconds.

## Every figure measured twice
Each figure that the spec check holds (and the others the benches report with a second method,
`twomethod.TOLERANCES`) is measured by two independent methods and `make test` holds them against
each other at every run of the CI points (schematic and post-layout); a figure a row needs at a
run its condition set must hold, measured by neither method or at a run that is not there, fails
the crosscheck, as does a comparison of nothing: method A is the Python measurement of the raw file (`src/pumpclk/benches.py`,
`measure.py`); method B is ngspice's own `meas` in the bench deck, run by the simulator on its
in-memory vectors (the clock from the triangle's crossings instead of the square wave's, the supply
current as the charge returned through the block's VSS pin plus the load's instead of the charge
drawn from the supplies, the disabled current likewise; the trim DAC's steps, DNL and LSB from the
supply current's steps instead of IB4's source, computed by code of its own), an exact window minimum on the
simulator's own time points for the oxide stress, Magic's bounding box for the area (A:
KLayout's), and the mismatch statistics over B's per-run figures. Where a figure is a row's worst
case, both must name the same condition. Each tolerance and its reason is in
`twomethod.TOLERANCES`, each far below a factor of 2, a swapped edge or a min reported for a max.
`make measfaults` plants such bugs in method A (a halved ripple, rising and falling edges swapped,
t90 from time zero or from the first enable, the maximum of VOUT for its minimum, a doubled
frequency, a max for the stress window's min, a current left out, the DAC's DNL with its sign
swapped, its steps taken between every other code), each a patch of `tests/faults/` applied to a
copy of the project whose method A measures the project's recorded runs again, and requires the
comparison to catch every one (the unpatched copy must agree).

## Planted faults
Every planted fault and measurement bug is a patch file under `tests/faults/`, a unified diff of
the project's own sources whose first lines say that it is a deliberate test bug, what it changes,
which checks must catch it (or pass it) and at which figure. The product holds no switch that
builds a faulty block. `make faults` (`python -m pumpclk faults`, `src/pumpclk/faults.py`) copies
the tracked tree into `build/faults/<fault>/`, applies the patch there (`git apply`, exact
context), runs the named checks in the copy on the copy's own code (`python -m pumpclk.faults
child`), and records CAUGHT or ESCAPED (PASS or FAIL for a case just inside a limit). A patch that
does not apply, a check that crashes, gives no verdict or leaves its figure unmeasured is an ERROR,
never CAUGHT. The unpatched copy (`none`) must pass every check (the cells signed off alone,
captile, its 2x2 array, wfg and trimdac, with the check kinds `cell_lvs`, `cell_drc_magic` and
`cell_drc_klayout` included); `runner_noop_spec` turns the spec
check into a no-op in a copy, whose own fault runner must then fail. The table is also written to
`build/faults/faults.json`; `--only`, `--check` and `--skip-check` select cases (`make faults`
leaves the measurement bugs to `make measfaults`).

| fault | changes | checks (expected) |
|---|---|---|
| mirror_1to1 | M15 one unit (the 2:1 mirror set to 1:1) | spec osc_runs (the oscillator stops: 0 edges), midpoint (FAIL) |
| midpoint_past / midpoint_inside | M15 10.5 % / 8 % narrow | spec midpoint FAIL (-22.1 mV) / PASS (-18.1 mV) against 20 |
| dac_msb_narrow / dac_msb_inside | the DAC's MSB units 12 % / 5.5 % narrow | spec dac_dnl, dac_monotonic FAIL (-0.92 LSB) / PASS (-0.45 LSB) against 0.5 |
| open_cf | layout: CF2's top plates off their net | LVS FAIL; post-layout start-up bench (ripple) FAIL |
| spacing | layout: met1 0.1 um beyond a track's end | Magic and KLayout DRC FAIL |
| missize | layout: doubler switch MN1 at 1.5 x W | LVS FAIL |
| short / open_bias / no_dnw / trim_open | layout: T1-T2 strap; IB3 mirror gate line cut; deep n-well left out; TRIM3's track cut | LVS FAIL |
| dac_unit | layout: one MSB unit (MPB5, 1 of 32) at 1.5 x W | LVS FAIL |
| lvs_w_past / lvs_w_inside | layout: MN1 W 4 -> 4.05 (+1.25 %) / 4.03 (+0.75 %) | LVS FAIL / PASS, DRC PASS |
| lvs_l_past / lvs_l_inside | layout: M11 L 4 -> 4.045 (+1.125 %) / 4.035 (+0.875 %) | LVS FAIL / PASS, DRC PASS |
| lvs_ports_iref_itune / lvs_ports_trim0_trim1 | layout: two ports' numbers swapped | LVS FAIL (port order), DRC PASS |
| lvs_mpd_unit / lvs_mpf_unit | layout: one unit of MPD (1 of 95) / MPF (1 of 63) at 1.5 x W | LVS FAIL (unit arrays), DRC PASS |
| ripple_half ... dac_step_pairs (10) | method A's measurement bugs | crosscheck FAIL (`make measfaults`) |
| runner_noop_spec | spec.passes made a no-op | the copy's runner on midpoint_past FAILs (ESCAPED) |
| captile_lvs_w_past / captile_lvs_w_inside | the tile's pfet W 26 -> 25.7 (-1.15 %) / 25.78 (-0.85 %) a finger | the tile's LVS FAIL / PASS, DRC PASS |
| captile_island_short / captile_island_close | the P fill over the T island; the island one grid step nearer its plate | LVS of the tile and the 2x2 array FAIL; KLayout DRC of the tile FAIL (capm.2b_a), LVS PASS |
| cells_wfg_ports_ib3_ib4 / cells_trimdac_mpd_unit | wfg alone: IB3 and IB4's port numbers swapped; trimdac alone: one MPD unit at 1.5 x W | the cell's LVS FAIL (port order; unit arrays), DRC PASS |

LVS (`layout/signoff.py`, `layout/lvschecks.py`) holds what netgen leaves open: netgen matches the
top cell's pins by name, so the extracted `.subckt pump` line's port order is held against the
schematic's, and a difference names the ports; netgen adds the widths of parallel devices and
compares the sum to the kit's 1 %, so every unit of an array (a schematic device with m > 1: the
trim DAC's MPD, MPF, MPB1-5) is held to the unit's W and L within that tolerance (the count of such
units, and every parallel group that holds them), which a single unit 1.5 x wide among 95 fails.
The calibration of the schematic cases (the midpoint per % of M15's width, the DNL per % of the
MSB units' width, whose current follows a narrower width only weakly in the kit's W bins) is in
their patches' headers.

## Conditions
`make test` and `make run` use the short form (`SET=ci`): tt 27 C 1.8 V, ss 125 C 1.62 V,
ff -40 C 1.98 V, and an 8-run fixed-seed mismatch run of the oscillator (midpoint, frequency).
`make signoff` runs the full set on the schematic: ss/tt/ff/sf/fs x -40/27/125 C x 1.62/1.80/1.98 V,
the kit's resistor/capacitor corners (hh, ll, hl, lh) at 27 C 1.8 V and at every temperature and
supply extreme, and a 50-run mismatch run; then the same sign-off benches on the R+C extraction at
11 PVT and R/C extremes plus wherever a row had its worst case in the schematic run (`signoff_post`
in `specs/pump.yaml`: the whole set on the extraction would take ~5 h on 8 CPUs), and the extracted
pump's start-up bench at tt under mismatch at the first seeds of the schematic's mismatch run
(`mc_post`; results bench `pump_mc`, which the midpoint and clock_nominal rows hold). It writes
`reports/signoff.md` before the strict check: the commit, what ran per label, the stage times,
where the time goes (per label and bench: runs, summed wall, simulator-CPU and measurement seconds,
which every run of the flow keeps in `results.json`'s meta), the table, the mismatch statistics and
the extracted pump's clock and midpoint per seed beside the schematic oscillator's. After the check
(which judges against the list as it stood) it updates `specs/unmet.yaml` from what it found
(`python -m pumpclk unmet --update-from build/results.json`): each row that fails or is not measured
at a sign-off point is listed for stage sign-off with both labels' worst cases and the better one as
its best; a row listed for the sign-off only that now passes moves to the file's `met:` section with
its analysis and attempts. Seeds, corners and step controls (Gear, trtol=1, 2.5 ns step limit:
`src/pumpclk/sim.py`) are fixed: figures change from machine to machine only in run time. A seed
draws each device's mismatch in netlist order, so the same seed is a different sample of mismatch
in the schematic and in the extraction.

## Using the block
* Frequency: ITUNE sets IB4 1:1 at the trim DAC's mid code 32 (TRIM5 high, TRIM4..TRIM0 low, the
  untrimmed setting); the ITUNE for 2 MHz and for 200 kHz are `itune_2mhz` and
  `itune_200khz` of `build/sizing.json` (`make sizing` prints them), and the datasheet's tuning
  table gives the simulated clock against ITUNE. Untrimmed, the kit's resistor corners move the
  clock (the datasheet and the hand analysis give by how much, from the kit's corner parameters; CL
  is a MOS capacitor, so the MIM corner does not move it).
* Trim: TRIM0..TRIM5 (TRIM0 the LSB, static CMOS inputs) scale IB4 = ITUNE x (N0 + code)/N_D; each
  part is trimmed once at 27 C, 1.8 V. `python -m pumpclk trim --corner hh` runs the trim procedure
  on one simulated part (the extraction build/pex/pump.spice if built, else the schematic; `--netlist`,
  `--label`) and prints the code found, the clock there, its error against 2 MHz and every code
  tried. The datasheet's Trim section has the trim table of the last run, the trimmed clock over its
  conditions and the DAC's figures; the hand analysis's Trim section, the range, step and drift.
* One bench at any point: `.venv/bin/python -m pumpclk bench --corner ss --temp 125 --vdd 1.62
  --itune <itune_2mhz> --load 5u`; generator overrides: `python -m pumpclk netlist --param doubler.n_out=14`.
  Bad values get a one-line error and nothing is written.

## Notes
* Packages: every package the brief names is served by PyPI here (hdl21 7.0.0, sky130-hdl21 7.0.0);
  none was replaced.
* The reference documents are in `../shared/refs/` with their index `INDEX.md` (made by
  `make-index.sh`); they are not copied into this repository.
