"""Layout of a netlist subckt (normally `pump`) from build/netlist/pump.spice.

    python -m pumpclk.layout.build [--netlist build/netlist/pump.spice] [--top pump] [--out build/layout]

Writes <out>/<top>.mag (plus the generated device cells) and <out>/<top>.gds. Everything
is derived from the netlist: a changed size or an added device changes the layout.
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
from .route import Block, Channel, Pin, SW, via1

ROOT = Path(__file__).resolve().parents[3]
AREA_BUDGET_UM2 = 30000
GLOBAL_Y0 = 400        # first track of the global channel
PORT_MIN_GAP = 200


def free_x(taken: list[tuple[int, int]], want: int, lo: int, hi: int, half: int = 60) -> int:
    """An x near `want` whose [x-half, x+half] avoids every taken interval."""
    for step in range(0, hi - lo, 20):
        for x in (want + step, want - step):
            if lo + half <= x <= hi - half and all(x + half <= a or x - half >= b for a, b in taken):
                return x
    raise ValueError("no free x for a pin")


# Floorplan choices (names of the pump netlist; other tops fall back to netlist order).
BLOCK_ORDER = ["dbl", "clk", "bias", "osc"]   # left to right: the doubler and its drivers under
                                               # the flying caps, the oscillator under COUT (VSS plate)
QUIET = {"bias", "osc"}    # blocks kept under the plates whose bottom is on the substrate net
RING_NET = "VDD"           # n-well ring of the doubler's deep n-well: on VDD the isolated p-well
                           # (body VDD) to ring junction is at 0 V always, also at a cold start
                           # while VOUT < VDD (on VOUT it was forward biased: parasitic PNP)
WIDE_NETS = {"VDD": 2, "VSS": 2, "VOUT": 2, "p1": 2, "p2": 2, "xdbl.t1": 2, "xdbl.t2": 2}
# Matched devices (schematic names, lower case) laid as one common-centroid row each, the first
# name of a group nearest the centre. Groups whose units differ in size are left alone.
MATCH = {
    "osc": [["m14", "m15", "mref3", "mcp"], ["m16", "m17"], ["m1", "m2"], ["m7", "m8"],
            ["m3", "m4"], ["m9", "m10"], ["mref4", "m11"], ["mnbd", "mb1", "mb2"], ["mpb1", "mpb2"]],
    "bias": [["mref", "mo1"], ["mpo1", "mpo2"], ["mtref", "mto"], ["mtp1", "mtp2"]],
    "clk": [["mc1", "mc2"], ["mc3", "mc4"], ["mct", "mcl"]],
}
DNW_GAP = 1000             # after a block with deep n-well: DNW to other n-wells >= 4.5 um


def _fit(b: Block, x0: int, y0: int, ymax: int, global_nets: set, wmin: int, wmax: int) -> int:
    """Narrowest width (20 um steps, then 2 um) whose row stack fits below ymax."""
    def ok(w):
        try:
            b.__init__(b.name, b.devs, ring_net=b.ring_net, wide=b.wide, match=b.match)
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


FAULTS = ("open_cf", "short", "spacing")


def plant(m: Mag, fault: str, blocks: list, gch: Channel):
    """Planted layout faults for the checks to catch (never in a normal build)."""
    if fault == "short":
        # join two tracks of different signal nets in the first channel that has them
        for b in blocks:
            for ch in b.channels:
                ts = sorted((t for n, t in ch.tracks.items() if n not in WIDE_NETS), key=lambda t: t.yc)
                for t1, t2 in zip(ts, ts[1:]):
                    lo, hi = max(t1.xl, t2.xl), min(t1.xr, t2.xr)
                    if hi - lo > 200:
                        x = (lo + hi) // 2
                        m.rect("metal1", x - 40, t1.yc, x + 40, t2.yc)
                        print(f"layout: fault: {t1.net} shorted to {t2.net} in {ch.name}")
                        return
    if fault == "spacing":
        t = next(iter(gch.tracks.values()))
        m.rect("metal1", t.xr + 32 + 20, t.yc - 60, t.xr + 32 + 220, t.yc + 60)
        print(f"layout: fault: met1 0.1 um from the end of the {t.net} track")
        return
    if fault != "open_cf":
        raise ValueError(f"unknown fault {fault}")


def build(netlist: Path, top: str, out: Path, gds: Path | None = None, fault: str | None = None) -> dict:
    t0 = time.time()
    out.mkdir(parents=True, exist_ok=True)
    devs, ports = D.from_netlist(netlist, top)
    match = {}
    split = set()
    for blk, groups in MATCH.items():
        for grp in groups:
            units = [d for d in devs if d.block == blk and d.local in grp]
            sig = {(d.kind, d.cell, d.gen.get("w"), d.gen.get("l"), d.nets.get("b")) for d in units}
            if len(units) >= 2 and len(sig) == 1:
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
    wide = {n: k for n, k in WIDE_NETS.items()}

    arr = MimArray(caps) if caps else None
    aw, ah = arr.size() if arr else (0, 0)
    nglob = sum(wide.get(n, 1) for n in global_nets)
    by0 = GLOBAL_Y0 + nglob * 84 + 200
    ymax = ah - 100 if arr else by0 + um(400)
    blocks = []
    x = 0
    quiet_x = arr.quiet_x() if arr else 0
    for name in names:
        if name in QUIET:
            x = max(x, quiet_x)
        b = Block(name, blocks_devs[name], ring_net=RING_NET, wide=wide, match=match.get(name))
        _fit(b, x, by0, ymax, global_nets, um(20), um(400))
        blocks.append(b)
        x = b.x1 + (DNW_GAP if any(r.kind == "niso" for r in b.rows) else 0)
    xmax = max(x, aw)
    gch = Channel("global", GLOBAL_Y0, wide)
    taken = []
    for b in blocks:
        xs = list(b.trunks.values())
        taken.append((min(xs) - 100, max(xs) + 100))
        for n, tx in b.trunks.items():
            if n in global_nets:
                gch.taps.setdefault(n, []).append(tx)
    m = Mag(top)
    if arr:
        opened = None
        if fault == "open_cf":
            fly = [p for p in arr.plates if p.dev.nets["c1"] != "VSS"]
            opened = max(fly, key=lambda p: (p.row, -p.col)).dev.name if fly else None
            print(f"layout: fault: top plate of {opened} left open")
        for kind, n, xa, xb in arr.draw(m, 0, 0, open_plate=opened):
            want = min(gch.taps.get(n, [xa]), key=lambda t: abs(t - (xa + xb) // 2))
            xw = free_x(taken, min(max(want, xa), xb), xa, xb + (200 if kind == "top" else 0),
                        half=260 if kind == "top" else 110)
            px, py = arr.connect(m, kind, n, xw)
            taken.append((xw - 260, xw + 260) if kind == "top" else (xw - 110, xw + 110))
            gch.pins.append(Pin(n, px, py, via=False))
    for i, p in enumerate(ports):
        xs = gch.taps.get(p, [xmax // 2])
        x = free_x(taken, xs[0] + 300, 0, xmax)
        taken.append((x - 100, x + 100))
        gch.pins.append(Pin(p, x, 0, via=False))
    gch.assign()
    for b in blocks:
        for n in b.trunks:
            if n in global_nets:
                b.trunk_y[n].append(gch.tracks[n].yc)
        b.draw(m)
    gch.draw(m)
    if fault and fault != "open_cf":
        plant(m, fault, blocks, gch)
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
    info = dict(top=top, width_um=xmax / 200, height_um=ymax_used / 200,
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
    ap.add_argument("--fault", choices=FAULTS, default=None, help="plant a layout fault (for the checks)")
    a = ap.parse_args(argv)
    t0 = time.time()
    info = build(a.netlist, a.top, a.out, gds=a.gds, fault=a.fault)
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
