"""Layout of a netlist subckt (normally `pump`) from build/netlist/pump.spice.

    python -m pumpclk.layout.build [--netlist build/netlist/pump.spice] [--top pump] [--out build/layout]
                                   [--gds <gds>] [--as-block osc] [--max-height 80]

Writes <out>/<top>.mag (plus the generated device cells) and <out>/<top>.gds. Everything
is derived from the netlist: a changed size or an added device changes the layout.

A block of the pump laid out as a top cell of its own (the oscillator `wfg`, the trim DAC
`trimdac`) takes the pump's floorplan choices for that block with --as-block <block name in the
pump> (osc, trim, ...): every device of the top is in that block (MATCH, ROW_ORDERS), and the
timing and wide nets are renamed from the pump's names to the cell's (xosc.o1 -> o1, a pump net
of a port's name, vsq -> VSQ). --max-height bounds the cell's height (um; default: the MIM
array's height, else the global channel plus 400 um) and the narrowest width that fits is taken.
"""
from __future__ import annotations

import argparse
import json
import subprocess
import sys
import time
from pathlib import Path

from . import devices as D
from .magic import Mag, run_magic, um
from .mim import MimArray
from .route import Block, Channel, Pin, SW

ROOT = Path(__file__).resolve().parents[3]
AREA_BUDGET_UM2 = 30000
GLOBAL_Y0 = 400        # first track of the global channel
PORT_MIN_GAP = 200
# Ports taken where their capacitor's top plates drop to the global channel, not beside the first
# block that uses the net: VOUT at the output capacitor. Beside the doubler, the pin sat on the
# switches' side of ~100 um of VOUT wiring, and each plate edge coupled a sub-ns dip of ~10 mV
# into it (29 mV at the PMOS switches, 3.4 mV at the capacitor; post-layout, ff/125 C/1.98 V)
PORT_AT_CAP = {"VOUT"}


def free_x(taken: list[tuple[int, int]], want: int, lo: int, hi: int, half: int = 60) -> int:
    """An x near `want` whose [x-half, x+half] avoids every taken interval."""
    for step in range(0, hi - lo, 20):
        for x in (want + step, want - step):
            if lo + half <= x <= hi - half and all(x + half <= a or x - half >= b for a, b in taken):
                return x
    raise ValueError("no free x for a pin")


# Floorplan choices (names of the pump netlist; other tops fall back to netlist order).
BLOCK_ORDER = ["dbl", "trim", "clk", "osc", "bias"]   # left to right: the doubler, the trim DAC
                                               # and the drivers under the flying caps (the DAC fills
                                               # the silicon left beside the doubler), the oscillator
                                               # under CL/COUT (VSS plate) right next to the clock
                                               # generator
QUIET = {"bias", "osc"}    # blocks kept under the plates whose bottom is on the substrate net
MIRROR = {"clk"}           # trunk lanes on the right edge: facing the oscillator's lanes, and the
                           # block ends where the quiet blocks begin (VSQ/VTRI: a few um apart)
# Timing nets of the oscillator loop (uA currents: wiring capacitance is loop delay), most important
# first: innermost trunk lanes, lowest channel slots, placement weight. Weights follow the measured
# sensitivity of the post-layout period to each net's extracted capacitance (ns per fF, tt: o1 1.35,
# x 0.64, vsq 0.5, a1 0.33, a4 0.3, vtri 0.28, t1 0.1; s17, vmid, xb ~0).
TIMING = {"xosc.o1": 14, "xosc.x": 7, "vsq": 5, "vtri": 3, "xosc.a1": 3, "xosc.a4": 3, "xosc.t1": 1.5,
          "xosc.s17": 1.5, "xosc.vmid": 1.5, "xosc.xb": 1.5}
RING_NET = "VDD"           # n-well ring of the doubler's deep n-well: on VDD the isolated p-well
                           # (body VDD) to ring junction is at 0 V always, also at a cold start
                           # while VOUT < VDD (on VOUT it was forward biased: parasitic PNP)
WIDE_NETS = {"VDD": 2, "VSS": 2, "VOUT": 2, "p1": 2, "p2": 2, "xdbl.t1": 2, "xdbl.t2": 2}
# Matched devices (schematic names, lower case) laid as one common-centroid row each, the first
# name of a group nearest the centre. Groups whose units differ in size are left alone.
MATCH = {
    "osc": [["m14", "m15", "mref3", "mcp"], ["m16", "m17"], ["m1", "m2"], ["m7", "m8"],
            ["m3", "m4"], ["m9", "m10"], ["mref4", "m11"], ["mpb1", "mpb2"]],
    # (MNBD/MB1/MB2, the fast tail/load mirror, is not interdigitated: MB1 and MB2 each stay one
    # nf=8 device, so that X and T1 (timing nets) span 4 drains each instead of the whole row)
    "bias": [["mref", "mo1"], ["mpo1", "mpo2"]],
    "trim": [["mtref", "mto"]],
    "clk": [["mc1", "mc2"], ["mc3", "mc4"], ["mct", "mcl"]],
}
# Row kinds bottom to top where not route.ROW_ORDER: the oscillator's transistors sit at the bottom,
# next to the global channel (VSQ/VTRI trunks short), its resistor ladders on top
ROW_ORDERS = {"osc": ["n", "niso", "pv", "p", "r"]}
PLACE_ITERS = 10000        # annealing moves per block (place.py); 0: netlist order


def net_weights(nets, timing: dict | None = None) -> dict:
    """Placement weight of each net: timing nets high, supplies nothing, the rest 1."""
    w = {n: 1.0 for n in nets}
    w.update({n: 3 * v for n, v in (TIMING if timing is None else timing).items()})
    for n in ("VDD", "VSS"):
        w[n] = 0.0
    return w


DNW_GAP = 1000             # after a block with deep n-well: DNW to other n-wells >= 4.5 um


def as_block_names(names: dict, alias: str, ports: list[str]) -> dict:
    """A dict keyed by the pump's net names (TIMING, WIDE_NETS), for a top cell laid out as the
    pump's block `alias`: the block's internal nets lose their instance prefix (xosc.o1 -> o1),
    a pump net whose name is a port's (case aside) becomes that port (vsq -> VSQ), nets of other
    blocks and other pump nets are left out. The order (importance) is kept."""
    upper = {p.lower(): p for p in ports}
    pre = f"x{alias}."
    out = {}
    for n, v in names.items():
        if n.startswith(pre):
            out.setdefault(n[len(pre):], v)
        elif "." not in n and n.lower() in upper:
            out.setdefault(upper[n.lower()], v)
    return out


def _reinit(b: Block):
    b.__init__(b.name, b.devs, ring_net=b.ring_net, wide=b.wide, match=b.match, right=b.right,
               first=b.first, order=b.order, row_order=b.row_order)


def _fit(b: Block, x0: int, y0: int, ymax: int, global_nets: set, wmin: int, wmax: int) -> int:
    """Narrowest width (20 um steps, then 2 um) whose row stack fits below ymax."""
    def ok(w):
        try:
            _reinit(b)
            b.build(x0, y0, w, global_nets)
        except ValueError:
            return False
        return b.y1 <= ymax
    w = wmin
    while not ok(w):
        w += um(10)
        if w > wmax:
            raise ValueError(f"block {b.name} does not fit in height {(ymax - y0) / 200} um")
    lo = w - um(10)
    while w - lo > um(1):
        mid = (lo + w) // 2 // 10 * 10
        if ok(mid):
            w = mid
        else:
            lo = mid
    ok(w)
    return w


def net_label(net: str) -> str:
    """Layout label of a schematic net: nets of the top cell keep their name (vsq, p1), nets
    inside a block are <block>_<net> (xdbl.t1 -> dbl_t1, xosc.vmid -> osc_vmid)."""
    if "." not in net:
        return net
    inst, rest = net.split(".", 1)
    inst = inst[1:] if inst.startswith("x") else inst
    return f"{inst}_{rest}".replace(".", "_")


def label_nets(m: Mag, ports: list, channels: list):
    """A (non-port) met1 label on one track of every internal net, so that extraction (LVS and
    PEX) names the net after the schematic instead of after a coordinate."""
    done = set(ports)
    for ch in channels:
        for n, t in ch.tracks.items():
            if n in done:
                continue
            done.add(n)
            x = (t.xl + t.xr) // 2
            m.label("metal1", (x, t.yc, x, t.yc), net_label(n))


def build(netlist: Path, top: str, out: Path, gds: Path | None = None, alias: str | None = None,
          max_height: float | None = None) -> dict:
    """alias: lay the top out as the pump's block of that name (every device in block `alias`,
    the pump's timing and wide nets renamed, as_block_names); max_height: the cell's height
    bound (um)."""
    t0 = time.time()
    out.mkdir(parents=True, exist_ok=True)
    devs, ports = D.from_netlist(netlist, top)
    timing, wide_nets = TIMING, WIDE_NETS
    if alias:
        for d in devs:
            d.block = alias
        timing = as_block_names(TIMING, alias, ports)
        wide_nets = as_block_names(WIDE_NETS, alias, ports)
    match = {}
    split = set()
    for blk, groups in MATCH.items():
        for grp in groups:
            units = [d for d in devs if d.block == blk and d.local in grp]
            sig = {(d.kind, d.cell, d.gen.get("w"), d.gen.get("l"), d.nets.get("b")) for d in units}
            if len(units) >= 2 and len(sig) == 1:
                # Order of the group (route.centroid_order: the first odd-count device takes the
                # centre, pairs go symmetrically outwards, leftover single units to the ends, the
                # first of them at the lanes' end). With pairs: the diode-connected reference in the
                # centre, the device driving the most critical timing net next: a single unit of it
                # then sits at the end nearest the lanes, pairs of it nearest the centre.
                # Without pairs: most critical drain first (nearest the lanes).
                rank = {n: i for i, n in enumerate(timing)}   # most important first
                drain = {d.local: d.nets.get("d") for d in units}
                diode = {d.local for d in units if d.nets.get("d") == d.nets.get("g")}
                count = {n: sum(1 for d in units if d.local == n) for n in grp}
                ucount = {n: (D.split_count(next(d for d in units if d.local == n))) for n in grp if count[n]}
                pairs = any(c >= 2 for c in ucount.values())
                grp = sorted(grp, key=lambda n: ((n not in diode) if pairs else 0,
                                                 rank.get(drain.get(n), len(rank))))
                match.setdefault(blk, []).append(grp)
                split |= {d.name for d in units}
            elif len(units) >= 2:
                print(f"layout: note: {blk} {grp}: units differ in size, not matched", file=sys.stderr)
    devs = D.prepare(devs, out, split)
    caps = [d for d in devs if d.kind == "c"]
    circ = [d for d in devs if d.kind != "c"]
    blocks_devs: dict[str, list] = {}
    for d in circ:
        blocks_devs.setdefault(d.block, []).append(d)
    names = [n for n in BLOCK_ORDER if n in blocks_devs] + [n for n in blocks_devs if n not in BLOCK_ORDER]
    seen: dict[str, set] = {}
    for d in devs:
        for t, n in d.nets.items():
            seen.setdefault(n, set()).add("cap" if d.kind == "c" else d.block)
    global_nets = {n for n, bs in seen.items() if len(bs) > 1} | set(ports)
    wide = {n: k for n, k in wide_nets.items()}
    weights = net_weights(seen, timing)

    arr = MimArray(caps) if caps else None
    aw, ah = arr.size() if arr else (0, 0)
    nglob = sum(wide.get(n, 1) for n in global_nets)
    by0 = GLOBAL_Y0 + nglob * 84 + 200
    ymax = ah - 100 if arr else by0 + um(400)
    if max_height is not None:
        ymax = min(ymax, um(max_height))
    blocks = []
    x = 0
    quiet_x = arr.quiet_x() if arr else 0
    for name in names:
        if name in QUIET:
            x = max(x, quiet_x)
        b = Block(name, blocks_devs[name], ring_net=RING_NET, wide=wide, match=match.get(name),
                  right=name in MIRROR, first=list(timing), row_order=ROW_ORDERS.get(name))
        w = _fit(b, x, by0, ymax, global_nets, um(20), um(400))
        if PLACE_ITERS:
            # device order for short wiring of the weighted nets at this width, then the
            # narrowest width that still fits with that order
            b.optimize(w, global_nets, weights, PLACE_ITERS)
            w = _fit(b, x, by0, ymax, global_nets, w, um(400))
        nxt = names[names.index(name) + 1] if name != names[-1] else None
        if name in MIRROR and nxt in QUIET and arr and x + w < quiet_x:
            # end where the quiet blocks start: the mirrored lanes face the next block's lanes
            x = quiet_x - w
            _reinit(b)
            b.build(x, by0, w, global_nets)
        blocks.append(b)
        x = b.x1 + (DNW_GAP if any(r.kind == "niso" for r in b.rows) else 0)
    xmax = max(x, aw)
    gch = Channel("global", GLOBAL_Y0, wide)
    taken = []
    for b in blocks:
        # every trunk reaches down into the global channel: no other met2 stub near its x
        taken += [(tx - 100, tx + 100) for tx in b.trunks.values()]
        for n, tx in b.trunks.items():
            if n in global_nets:
                gch.taps.setdefault(n, []).append(tx)
    m = Mag(top)
    cap_drop: dict = {}
    if arr:
        for kind, n, xa, xb in arr.draw(m, 0, 0):
            want = min(gch.taps.get(n, [xa]), key=lambda t: abs(t - (xa + xb) // 2))
            xw = free_x(taken, min(max(want, xa), xb), xa, xb + (200 if kind == "top" else 0),
                        half=260 if kind == "top" else 110)
            px, py = arr.connect(m, kind, n, xw)
            taken.append((xw - 260, xw + 260) if kind == "top" else (xw - 110, xw + 110))
            gch.pins.append(Pin(n, px, py, via=False))
            if kind == "top":
                cap_drop.setdefault(n, px)
    for i, p in enumerate(ports):
        xs = [cap_drop[p]] if p in PORT_AT_CAP and p in cap_drop else gch.taps.get(p, [xmax // 2])
        x = free_x(taken, xs[0] + 300, 0, xmax)
        taken.append((x - 100, x + 100))
        gch.pins.append(Pin(p, x, 0, via=False))
    gch.first, gch.crit_top = list(timing), True
    gch.assign()
    low = gch.top + 300
    if low < by0 - 100:
        # the blocks come down to the global channel's actual top (its height was an upper bound)
        by0 = low
        for b in blocks:
            trunks, bx0, bw = dict(b.trunks), b.x0, b.x1 - b.x0
            _reinit(b)
            b.build(bx0, by0, bw, global_nets)
            if b.trunks != trunks:
                raise RuntimeError(f"block {b.name}: trunks moved when lowered")
    for b in blocks:
        for n in b.trunks:
            if n in global_nets and n in gch.tracks:
                b.trunk_y[n].append(gch.tracks[n].yc)
        b.draw(m)
    gch.draw(m)
    for i, p in enumerate(ports):
        pin = next(q for q in gch.pins if q.net == p and q.y == 0)
        m.label("metal2", (pin.x - SW // 2, 0, pin.x + SW // 2, 52), p, i + 1)
    label_nets(m, ports, [gch] + [ch for b in blocks for ch in b.channels])
    m.write(out / f"{top}.mag")
    gds = gds or out / f"{top}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    tcl = out / "write_gds.tcl"
    tcl.write_text(f"crashbackups stop\ndrc off\nload {top}\nselect top cell\n"
                   f"gds write {gds.resolve()}\nquit -noprompt\n")
    run_magic(tcl, out, out / "write_gds.log")
    ymax_used = max([b.y1 for b in blocks] + [ah])
    info = dict(top=top, as_block=alias, width_um=xmax / 200, height_um=ymax_used / 200,
                area_um2=round(xmax * ymax_used / 40000, 1), ndev=len(devs),
                blocks={b.name: ((b.x0 / 200, b.x1 / 200), (b.y0 / 200, b.y1 / 200)) for b in blocks},
                t_build=round(time.time() - t0, 2))
    return info


def gds_facts(gds: Path, top: str, work: Path) -> dict:
    """Bounding box and deep n-well / isolated p-well area and perimeter, measured by KLayout on
    the merged shapes of the written GDS (layout/geom.py)."""
    out = work / f"{top}_geom.json"
    out.unlink(missing_ok=True)
    subprocess.run(["klayout", "-zz", "-rd", f"gds={gds}", "-rd", f"top={top}", "-rd", f"out={out}",
                    "-r", str(ROOT / "layout/geom.py")], check=True)
    return json.loads(out.read_text())


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--netlist", default="build/netlist/pump.spice", type=Path)
    ap.add_argument("--top", default="pump")
    ap.add_argument("--out", default="build/layout", type=Path)
    ap.add_argument("--gds", default=None, type=Path)
    ap.add_argument("--png", default=None, type=Path, help="small PNG view of the layout (KLayout)")
    ap.add_argument("--as-block", default=None, metavar="BLOCK",
                    help="lay the top out as the pump's block BLOCK (osc for wfg, trim for trimdac): "
                         "the pump's matching, row order and timing nets of that block")
    ap.add_argument("--max-height", default=None, type=float, metavar="UM",
                    help="bound on the cell's height (um); the narrowest width that fits is taken")
    a = ap.parse_args(argv)
    t0 = time.time()
    info = build(a.netlist, a.top, a.out, gds=a.gds, alias=a.as_block, max_height=a.max_height)
    gds = a.gds or a.out / f"{a.top}.gds"
    if a.png:
        a.png.parent.mkdir(parents=True, exist_ok=True)
        subprocess.run(["klayout", "-zz", "-rd", f"gds={gds}", "-rd", f"png={a.png}", "-rd", "width=800",
                        "-rd", "height=400", "-r", str(ROOT / "layout/png.py")], check=True)
    facts = gds_facts(gds, a.top, a.out)
    w, h = facts["bbox_um"]
    if abs(w - info["width_um"]) > 0.01 or abs(h - info["height_um"]) > 0.01:
        print(f"layout: note: GDS bounding box {w} x {h} um differs from the floorplan's "
              f"{info['width_um']} x {info['height_um']} um; the GDS is reported", file=sys.stderr)
    info.update(width_um=w, height_um=h, area_um2=round(w * h, 1))
    # machine-readable facts for the spec check (area) and the benches (deep n-well diodes)
    spec = dict(top=a.top, gds=str(gds), area_mm2=round(w * h * 1e-6, 6), bbox_um=[w, h],
                area_um2=round(w * h, 1), dnw_ring_net=RING_NET, **{k: v for k, v in facts.items()
                                                                      if k != "bbox_um"},
                ndev=info["ndev"], blocks=info["blocks"], t_build=info["t_build"])
    if a.as_block or a.max_height is not None:
        spec.update(as_block=a.as_block, max_height_um=a.max_height)
    # the second measurement of the area (twomethod.py): Magic's bounding box of the same GDS
    from .signoff import magic_bbox
    mw, mh = magic_bbox(gds, a.top, a.out / "magic_bbox")
    spec.update(m2_area_mm2=mw * mh * 1e-6, m2_bbox_um=[round(mw, 4), round(mh, 4)])
    (a.out / f"{a.top}_layout.json").write_text(json.dumps(spec, indent=1) + "\n")
    print(f"layout: {gds}: {info['width_um']:.2f} x {info['height_um']:.2f} um = {info['area_um2']:.0f} um^2 "
          f"({info['ndev']} device instances)")
    for n, ((x0, x1), (y0, y1)) in info["blocks"].items():
        print(f"layout:   block {n:5s} x {x0:7.2f}..{x1:7.2f}  y {y0:7.2f}..{y1:7.2f} um")
    if info["area_um2"] > AREA_BUDGET_UM2:
        print(f"layout: WARNING: bounding box {info['area_um2']:.0f} um^2 exceeds the "
              f"{AREA_BUDGET_UM2} um^2 budget")
    print(f"layout: done in {time.time() - t0:.1f} s wall")
    return 0


if __name__ == "__main__":
    sys.exit(main())
