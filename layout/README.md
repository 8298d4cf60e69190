# Layout of `pump`

The layout is generated from `build/netlist/pump.spice` every time (`make layout`); nothing is
drawn by hand, so a size or a device changed in the Hdl21 generators changes the layout.
Code: `src/pumpclk/layout/` (Python writing Magic `.mag` files; Magic, netgen, KLayout and ngspice
do the rest). Targets: `mk/layout.mk`.

| command | what | output |
|---|---|---|
| `make layout` | devices, placement, routing, MIM array, geometry facts | `build/gds/pump.gds`, `build/layout/*.mag`, `build/layout/pump_layout.json`, `reports/pump_layout.png` |
| `make drc [GDS=..]` | Magic `drc(full)` + KLayout `sky130A_mr.drc` (feol, beol, offgrid; no density) | exit 0 only if both report 0 |
| `make lvs [GDS=..]` | Magic extraction in a fresh process from the GDS + netgen (`sky130A_setup.tcl`) | `build/lvs/<gds>/pump_lvs.out` |
| `make pex [GDS=..]` | flat Magic extraction: R+C without R on VDD/VSS, its reduction (the simulation netlist), C only; ngspice `.op` of each (`make pex-rcfull` adds R+C on every net, a reference) | `build/pex/pump.spice` (reduced), `pump_rc.spice`, `pump_c.spice` (`pump_rcfull.spice`) |
| `make pex-time` | ngspice transient (2 us, `benches/pump_tran.spice`) of the extracted netlists, wall time | printed |
| `make layout-faults` | opened flying-cap plate, two nets shorted, met1 spacing cut, a doubler switch and one trim DAC unit mis-sized, the IB3 mirror gate line and the code pin TRIM3 cut, a deep n-well left out | fails unless LVS/DRC catch each |

## How it is built
* **Devices**: `magic::gencell sky130::<device>` for every distinct size (no kit standard cell or
  macro). MOS with `guard 0 topc 1 botc 0` (wells and taps are drawn by the rows); nfets in the
  deep n-well keep the generator's own tap ring so that their body is the isolated p-well.
  Where the generator staggers gate contacts (short L, several fingers) and for the units of
  matched groups, a device is drawn as single fingers; netgen merges parallel fingers, so W, L,
  nf are still compared. A netlist device with m > 1 (the trim DAC's unit groups) is drawn as m
  identical devices; netgen adds their widths.
* **Rows and channels** (`route.py`): devices top-aligned in rows (NMOS, PMOS in one n-well per
  row stack, horizontal res_high_po rows, the isolated-NMOS row in deep n-well with its n-well
  ring on VDD (`RING_NET`), the VOUT PMOS row in its own n-well >= 4.5 um above the deep n-well,
  nwell.7). The ring is on VDD, not VOUT: the isolated p-well (body of MN1/MN2) is on VDD, so
  the p-well/ring junction is at 0 V always; on VOUT it was forward biased at every cold start
  while VOUT < VDD (a parasitic PNP into the substrate). Each terminal has one via1 pin on the
  row's top edge; a met2 stub rises to its net's met1 track in the channel above the row; nets
  used in several rows (and body and global nets) get a met2 trunk in lanes on the block's left.
  Pins are at distinct x, so stubs cannot touch: routing is correct by construction.
* **Blocks**: `dbl`, `trim` (the IB4 trim DAC, in the silicon left beside the doubler) and `clk`
  under the flying caps; `bias`, `osc` under COUT, whose bottom plate
  is VSS (a shield). The doubler has a p+ substrate guard ring on VSS around its wells, and its
  deep n-well stays 5 um from other n-wells. Matched devices are laid in one row as a 1-D common
  centroid (`MATCH` in `build.py`: M14/M15/MREF3/MCP, M16/M17, M1/M2, M7/M8, ...).
* **MIM array** (`mim.py`): the plates over all the circuits (met3/capm/met4 only), 4 rows,
  column by column; one met3 sheet per bottom net, top plates joined on met4 and dropped to met2
  at the bottom edge. A global channel under the blocks joins blocks, cap contacts and the port
  stubs; ports `VDD VSS EN IREF ITUNE VOUT TRIM0 .. TRIM5` are met2 labels on the bottom edge.
* **Net names**: every internal net carries a met1 label (not a port) on one of its tracks, so
  LVS and PEX netlists name it after the schematic: nets of `pump` keep their name (`vsq`,
  `vtri`, `p1`, `p2`, `nb`, ...), nets inside a block are `<block>_<net>` (`dbl_t1`, `dbl_t2`,
  `osc_vmid`, `clk_vdrv`). In a bench with `XDUT ... pump` they are `xdut.vsq`, `xdut.dbl_t1`.
  In the R+C netlist the labelled node keeps the bare name; `vsq.n3`, `vsq.t0` are points of its
  resistor network.
* **Geometry facts** (`build/layout/pump_layout.json`, `layout/geom.py`): measured by KLayout on
  the merged shapes of the written GDS: `area_mm2`, `bbox_um`, deep n-well area/perimeter
  (`dnw_*`), deep n-well plus its n-well ring (`dnw_outer_*`, the junction to the substrate),
  isolated p-well (`pwell_iso_*` = deep n-well not covered by n-well), `dnw_ring_net`.
* **PEX** (`pex.py`): the GDS is flattened (`flatten`, saved, then extracted in a fresh
  process). Flat, because `extresist` on the hierarchical cell joins all devices (which sit in
  subcells) to the net's root node: the earlier 27k-resistor netlist had its supply meshes
  hanging off the pins with no device current through them (it simulated exactly like C-only).
  Magic's `extresist` also puts a net's total capacitance (ground + coupling) on its resistor
  nodes as capacitance to the substrate while `ext2spice` keeps the coupling capacitors, i.e.
  coupling counted twice (magic issue #550: `dbl_t1` 610 fF to ground instead of 12 fF;
  oscillator 13 % slow). `fix_coupling` scales the ground capacitors of each resistive net back
  to (total - coupling); `make pex` fails unless every net's total capacitance in the R+C
  netlists is within 1 % of the C-only extraction.
  `build/pex/pump_rc.spice` has resistance on every net except VDD and VSS (`NO_R_NETS`): ~4.4k
  resistors instead of ~32k. `build/pex/pump.spice` (the simulation netlist) is that netlist
  reduced (`reduce.py`): the wire nodes inside a net (`net.nK`), whose time constants C/sum(G)
  are 0.001-0.3 ps, are removed by TICER elimination (exact at DC, every net's and every
  coupling pair's capacitance kept), and resistors below 10 milliohm are shorted: ~3350 -> ~700
  nodes, ~4500 -> ~1200 resistors, about half the run time with the KLU solver. `make pexr`
  runs every pump bench at tt on the reduced, the unreduced and the C-only netlist and holds the
  reduced one's figures against the unreduced one's (`pumpclk compare` tolerances).
  The numbers below are of the unreduced netlist. Measured on the 16 us start-up bench
  (tt, 1.8 V, ITUNE 2.9 uA, 5 uA load), against R on every net (`pump_rcfull.spice`):
  frequency 1.485 vs 1.482 MHz, VOUT(16 us) 3.392 vs 3.398 V, IDD 81.9 vs 81.3 uA, time to
  VOUT = 3 V 8.73 vs 8.73 us; run time 130 s vs 2300 s. C only (`pump_c.spice`): 1.488 MHz,
  3.385 V, 82.7 uA, 8.71 us, 30 s.
  Magic writes the substrate node as `<cell>/VSUBS`; it is renamed `VSS` (the substrate is tied
  to VSS by the taps) and the `**FLOATING` remarks are removed. Deep n-well junctions are not
  extracted: use the `dnw_*` numbers of the JSON.
