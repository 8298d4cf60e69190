# Layout of `pump`

The layout is generated from `build/netlist/pump.spice` every time (`make layout`); nothing is
drawn by hand, so a size or a device changed in the Hdl21 generators changes the layout.
Code: `src/pumpclk/layout/` (Python writing Magic `.mag` files; Magic, netgen, KLayout and ngspice
do the rest). Targets: `mk/layout.mk`.

| command | what | output |
|---|---|---|
| `make layout` | devices, placement, routing, MIM array | `build/gds/pump.gds`, `build/layout/*.mag`, `reports/pump_layout.png` |
| `make drc [GDS=..]` | Magic `drc(full)` + KLayout `sky130A_mr.drc` (feol, beol, offgrid; no density) | exit 0 only if both report 0 |
| `make lvs [GDS=..]` | Magic extraction in a fresh process from the GDS + netgen (`sky130A_setup.tcl`) | `build/lvs/<gds>/pump_lvs.out` |
| `make pex [GDS=..]` | Magic R+C (`extresist`) and C-only extraction, ngspice `.op` of each | `build/pex/pump.spice`, `build/pex/pump_c.spice` |
| `make layout-faults` | opened flying-cap plate, two nets shorted, met1 spacing cut | fails unless LVS/DRC catch each |

## How it is built
* **Devices**: `magic::gencell sky130::<device>` for every distinct size (no kit standard cell or
  macro). MOS with `guard 0 topc 1 botc 0` (wells and taps are drawn by the rows); nfets in the
  deep n-well keep the generator's own tap ring so that their body is the isolated p-well.
  Where the generator staggers gate contacts (short L, several fingers) and for the units of
  matched groups, a device is drawn as single fingers; netgen merges parallel fingers, so W, L,
  nf are still compared.
* **Rows and channels** (`route.py`): devices top-aligned in rows (NMOS, PMOS in one n-well per
  row stack, horizontal res_high_po rows, the isolated-NMOS row in deep n-well with its n-well
  ring on VOUT, the VOUT PMOS row merged with that ring). Each terminal has one via1 pin on the
  row's top edge; a met2 stub rises to its net's met1 track in the channel above the row; nets
  used in several rows (and body and global nets) get a met2 trunk in lanes on the block's left.
  Pins are at distinct x, so stubs cannot touch: routing is correct by construction.
* **Blocks**: `dbl`, `clk` under the flying caps; `bias`, `osc` under COUT/CL, whose bottom plate
  is VSS (a shield). The doubler has a p+ substrate guard ring on VSS around its wells, and its
  deep n-well stays 5 um from other n-wells. Matched devices are laid in one row as a 1-D common
  centroid (`MATCH` in `build.py`: M14/M15/MREF3/MCP, M16/M17, M1/M2, M7/M8, ...).
* **MIM array** (`mim.py`): the plates over all the circuits (met3/capm/met4 only), 4 rows,
  column by column; one met3 sheet per bottom net, top plates joined on met4 and dropped to met2
  at the bottom edge. A global channel under the blocks joins blocks, cap contacts and the port
  stubs; ports `VDD VSS EN IREF ITUNE VOUT` are met2 labels on the bottom edge.
* **PEX**: Magic writes the substrate node as `<cell>/VSUBS`; it is renamed `VSS` (the substrate
  is tied to VSS by the taps) and the `**FLOATING` remarks are removed. Deep n-well junctions are
  not extracted.
