"""Layout of the capacitor tile `captile` (blocks/captile.py) and of an nx x ny array of it.

    python -m pumpclk.layout.captile [--out build/cells/captile] [--nx 2 --ny 2]
                                     [--plate 28 --nf 2 --l 13.3 --w 52] [--gds-dir build/gds]

Writes <out>/captile.mag, <out>/captile_<nx>x<ny>.mag (plus the two generated device cells),
build/gds/captile.gds and build/gds/captile_<nx>x<ny>.gds, and the schematic netlists of the same
parameters (build/netlist/captile.spice, captile_<nx>x<ny>.spice) for LVS.

The tile, drawn from the generator's parameters (tile coordinates: the capm's lower left at 0, 0):
  * C1: one `magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1` plate. The generator puts its
    bottom-plate contact (a via3 strip with a met4 bar, net P) along the right side, in the gap
    to the next tile: top plates (T, met4) cannot cross that gap beside the plates.
  * M1: `sky130_fd_pr__pfet_01v8` with its n-well tap ring (guard 1, gate contacts at both finger
    ends), centred in the plate's met3 footprint. P: the outer source/drain strips joined to the
    ring on li; every strip via1 -> horizontal met2 bars -> via2 up to the bottom plate's met3 in
    the strip of met3 right of the capm (via2 may not sit under a capm). T: via1 on every gate
    contact bar, met2 bars along the two contact rows joined by a met2 line over the left ring;
    the top row's bar runs right into the gap and up to a met3 island (via2 + via3 stacked) in the
    corner between four plates, under the met4 of T.
  * The met4 of T spans the gap above the plate (a bridge as wide as the top plate, up to the next
    tile's top plate) and a band across the corner (to the right neighbour's bridge), 0.4 um clear
    of the P met4 bars' ends (met4 next to a plate wider than 3 um). Met3 of P fills the gap above
    the plate, 0.4 um clear of the island. The island keeps 1.34 um (Magic capm.11, Euclidean) from
    every capm, and 1.2 um from every capm grown by 0.14 um (KLayout capm.2b_a, square corners).
  * Pitch: x = plate + (P bar's end past the capm) + 0.4 + (the next top plate's met4 inset);
    y = plate + 2 x (the island's corner clearance) + the island's height. Tiles abut on it: the
    bottom plates' met3 overlap in x and meet the fill in y, the top plates' met4 meet bridge and
    band, n-wells closer than 1.27 um are widened to meet.
The array cell only places the tile and carries the T (met4) and P (met3) port labels.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from ..blocks import captile as B
from ..blocks.common import ParamError
from . import devices as D
from .magic import Mag, run_magic
from .route import via1, via2

ROOT = Path(__file__).resolve().parents[3]
MIM = "sky130_fd_pr__cap_mim_m3_1"
PFET = "sky130_fd_pr__pfet_01v8"

# rules, internal units (5 nm)
M4_WIDE = 80        # met4 to met4 next to a shape wider than 3 um (m4.5ab, Magic widespacing): 0.4
M3_WIDE = 80        # met3 to met3 next to a shape wider than 3 um (m3.3cd, Magic met3.3d): 0.4
M2_SPACE = 28       # met2.2: 0.14
CAPM_M3 = 268       # Magic capm.11: capm to unrelated met3 1.34 (Euclidean)
BOTPLATE_GROW = 28  # KLayout capm.2b_a: met3 bottom plate = capm grown 0.14 (square corners) ...
BOTPLATE_M3 = 240   # ... to met3 not touching it 1.2 (Euclidean)
VIA2_CAPM = 20      # Magic capm.8: via2 (0.28 contact) to capm 0.1
NWELL_SPACE = 254   # nwell.2a: 1.27 (n-wells closer than that are merged)
ISLAND_W, ISLAND_H = 121, 80   # T met3 island (0.605 x 0.4 um: area >= 0.24 um2, holds via2 and via3)
M2W = 60            # met2 line width (0.3 um)
BAR_H = 74          # met2 bar height (holds via1's and via2's met2)
PBAR_STEP = 300     # P met2 bars every 1.5 um along the finger
GVIA_STEP = 200     # via1 on the gate bars every 1 um


def bbox(rs):
    return (min(r[0] for r in rs), min(r[1] for r in rs), max(r[2] for r in rs), max(r[3] for r in rs))


def shift(r, dx, dy):
    return (r[0] + dx, r[1] + dy, r[2] + dx, r[3] + dy)


def touch(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


class DrawError(ParamError):
    """A parameter set the tile cannot be drawn for; the message says why, in one line."""


@dataclass
class Tile:
    plate: float
    nf: int
    l: float
    w: float
    name: str = "captile"

    # ------------------------------------------------------------------ devices
    def generate(self, out: Path):
        """Generate the two kit devices in `out` and read their geometry (tile coordinates)."""
        B.check(B.CaptileParams(plate=self.plate, nf=self.nf, l=self.l, w=self.w, name=self.name))
        cap = D.Dev("C1", "c", MIM, dict(w=self.plate, l=self.plate), {}, self.name)
        mos = D.Dev("M1", "p", PFET, dict(w=round(self.w / self.nf, 4), l=self.l, nf=self.nf,
                                          guard=1, topc=1, botc=1), {}, self.name)
        D.generate([cap, mos], out)
        self.cap, self.mos = cap.fp, mos.fp
        r = self.cap.rects
        c = bbox(r["mimcap"])
        self.cap_t = (-c[0], -c[1])                     # capm lower left -> (0, 0)
        t = lambda q: shift(q, *self.cap_t)             # noqa: E731
        self.capm = t(c)
        self.m3 = t(bbox(r["metal3"]))
        cc = bbox(r["mimcapcontact"])
        top = [q for q in r["metal4"] if touch(q, cc)]
        bar = [q for q in r["metal4"] if not touch(q, cc)]
        self.top = t(bbox(top))                         # top plate's met4
        self.pbar = t(bbox(bar))                        # bottom-plate contact's met4 bar (P)
        if not (self.pbar[0] > self.capm[2]):
            raise DrawError("captile: the MIM generator's bottom contact is not right of the plate "
                            "(this layout expects it there)")
        # pfet: centred in the plate's met3 footprint
        p = self.mos.rects
        nw = bbox(p["nwell"])
        dx = (self.m3[0] + self.m3[2] - nw[0] - nw[2]) // 2
        dy = (self.m3[1] + self.m3[3] - nw[1] - nw[3]) // 2
        self.mos_t = (dx, dy)
        s = lambda q: shift(q, dx, dy)                  # noqa: E731
        self.nwell = s(nw)
        mw, mh = (nw[2] - nw[0]) / 200, (nw[3] - nw[1]) / 200
        m3w, m3h = (self.m3[2] - self.m3[0]) / 200, (self.m3[3] - self.m3[1]) / 200
        if mw > m3w or mh > m3h:
            raise DrawError(f"captile: the pfet with its tap ring ({mw:.3g} x {mh:.3g} um) does not fit "
                            f"under the plate's met3 ({m3w:.3g} x {m3h:.3g} um)")
        self.diff = s(bbox(p["pdiff"] + p.get("pmos", [])))
        self.strips = sorted(s(q) for q in p["pdiffc"])             # S/D contact strips (li), left to right
        m1 = D._shapes(p["metal1"])
        pcs = [s(q) for q in p["polycont"]]
        self.pads = sorted(s(q) for q in m1 if any(touch(s(q), pc) for pc in pcs))  # gate bars (met1)
        ring = sorted((s(q) for q in p["nsubdiffcont"]), key=lambda q: q[0])
        tall = [q for q in ring if q[3] - q[1] > q[2] - q[0]]
        self.ring_l, self.ring_r = tall[0], tall[-1]              # ring's left and right columns
        self.pitch()

    # ------------------------------------------------------------------ pitch
    def pitch(self):
        cx1, cy1 = self.capm[2], self.capm[3]
        # x: the next tile's top-plate met4 0.4 um past this tile's P bar
        self.px = self.pbar[2] + M4_WIDE - self.top[0]
        self.gx = self.px - cx1
        # the island centred in the gap between P bars' column and the next plate
        self.ix0 = cx1 + (self.gx - ISLAND_W) // 2
        dxi = min(self.ix0 - cx1, self.px - (self.ix0 + ISLAND_W))
        # y: the island's bottom dyi above the plate's top (Magic: Euclidean 1.34 from the capm corner;
        # KLayout: 1.2 from the capm grown 0.14 with square corners)
        dyi = 0
        while not (math.hypot(dxi, dyi) >= CAPM_M3 and
                   math.hypot(max(dxi - BOTPLATE_GROW, 0), max(dyi - BOTPLATE_GROW, 0)) >= BOTPLATE_M3):
            dyi += 1
        self.gy = 2 * dyi + ISLAND_H
        # the T band across the corner must clear both rows' P bars by 0.4 um and hold the island
        band = (self.pbar[3] - cy1) + M4_WIDE, (self.capm[1] - self.pbar[1]) + M4_WIDE
        self.gy = max(self.gy, band[0] + band[1] + 100)
        self.py = cy1 + self.gy
        self.iy0 = cy1 + (self.gy - ISLAND_H) // 2
        self.island = (self.ix0, self.iy0, self.ix0 + ISLAND_W, self.iy0 + ISLAND_H)
        self.band = (self.top[2] - 20, cy1 + band[0], self.px + self.top[0] + 20, self.py - band[1])
        # the P fill's right edge: 0.4 um from the island (the fill is wider than 3 um)
        if self.island[0] - M3_WIDE <= self.top[2] or self.px + self.m3[0] - self.island[2] < M3_WIDE:
            raise DrawError("captile: no room for the met3 fill beside the T island")

    # ------------------------------------------------------------------ drawing
    def draw(self) -> Mag:
        m = Mag(self.name)
        cap, mos = self.cap, self.mos
        m.use(cap.cell, "C1", (1, 0, self.cap_t[0], 0, 1, self.cap_t[1]), cap.bbox)
        m.use(mos.cell, "M1", (1, 0, self.mos_t[0], 0, 1, self.mos_t[1]), mos.bbox)
        # --- P: outer S/D strips to the tap ring's columns on li
        sl, sr = self.strips[0], self.strips[-1]
        m.rect("locali", self.ring_l[2], sl[1], sl[0], sl[3])
        m.rect("locali", sr[2], sr[1], self.ring_r[0], sr[3])
        # met2 bars across the strips, via2 up to the bottom plate right of the capm
        xv2 = self.capm[2] + VIA2_CAPM + 28 + 4
        y0, y1 = self.diff[1] + 100, self.diff[3] - 100
        n = max(1, (y1 - y0) // PBAR_STEP + 1)
        ys = [y0 + round(k * (y1 - y0) / max(n - 1, 1)) for k in range(n)] if n > 1 else [(y0 + y1) // 2]
        xs = [(q[0] + q[2]) // 2 for q in self.strips]
        xl, xr = min(xs) - 26, max(max(xs) + 26, xv2 + 28)
        for y in ys:
            for x in xs:
                # via1 with its met1 long along the strip (0.085 um enclosure up/down, 0.055 at the
                # sides): strips of a short gate are 0.44 um apart
                m.rect("via1", x - 26, y - 26, x + 26, y + 26)
                m.rect("metal1", x - 26, y - 32, x + 26, y + 32)
                m.rect("metal2", x - 26, y - 32, x + 26, y + 32)
            via2(m, xv2, y)
            m.rect("metal2", xl, y - BAR_H // 2, xr, y + BAR_H // 2)
        # --- T: via1 along every gate bar, met2 bars along the contact rows
        rows: dict[int, list] = {}
        for pad in self.pads:
            yc = (pad[1] + pad[3]) // 2
            rows.setdefault(yc, []).append(pad)
            a, b = pad[0] + 40, pad[2] - 40
            k = max(1, (b - a) // GVIA_STEP + 1)
            for i in range(k):
                via1(m, a + (round(i * (b - a) / (k - 1)) if k > 1 else (b - a) // 2), yc)
        top_y, bot_y = max(rows), min(rows)
        if not (top_y > self.diff[3] and bot_y < self.diff[1]):
            raise DrawError("captile: the pfet's gate contacts are not at both finger ends")
        xtl = self.nwell[0] + 60                       # T line over the left ring
        if xtl + M2W // 2 + M2_SPACE > xl:
            raise DrawError("captile: no room for the gate line left of the source/drain bars")
        xi = (self.island[0] + self.island[2]) // 2
        yi = (self.island[1] + self.island[3]) // 2
        for yc, pads in rows.items():
            xa = xtl - M2W // 2
            xb = max(p[2] for p in pads) - 14
            if yc == top_y:
                xb = max(xb, xi + M2W // 2)
            m.rect("metal2", xa, yc - BAR_H // 2, xb, yc + BAR_H // 2)
        m.rect("metal2", xtl - M2W // 2, bot_y, xtl + M2W // 2, top_y)
        m.rect("metal2", xi - M2W // 2, top_y, xi + M2W // 2, yi)
        # the island: met3, via2 + via3 stacked, met4 of T
        m.rect("metal3", *self.island)
        m.rect("via2", xi - 28, yi - 28, xi + 28, yi + 28)
        m.rect("metal2", xi - 28, yi - 37, xi + 28, yi + 37)
        m.rect("via3", xi - 32, yi - 32, xi + 32, yi + 32)
        m.rect("metal4", xi - 50, yi - 50, xi + 50, yi + 50)
        # --- T met4: bridge up to the next top plate, band across the corner
        tp = self.top
        m.rect("metal4", tp[0], tp[3] - 20, tp[2], self.py + tp[1] + 20)
        m.rect("metal4", *self.band)
        # --- P met3: fill over the gap above the plate (to the next tile's met3), clear of the island
        m.rect("metal3", self.m3[0], self.m3[3] - 20, self.island[0] - M3_WIDE, self.py + self.m3[1] + 20)
        if self.px + self.m3[0] > self.m3[2]:          # bottom plates that do not overlap in x
            m.rect("metal3", self.m3[2] - 20, self.m3[1], self.px + self.m3[0] + 20, self.m3[3])
        # --- n-wells closer than 1.27 um to the neighbour's: widened to meet it
        nw = self.nwell
        gx, gy = self.px - (nw[2] - nw[0]), self.py - (nw[3] - nw[1])
        x0, x1, ny0, ny1 = nw[0], nw[2], nw[1], nw[3]
        if gx < NWELL_SPACE:
            x0, x1 = nw[0] - gx // 2, nw[2] + (gx - gx // 2)
        if gy < NWELL_SPACE:
            ny0, ny1 = nw[1] - gy // 2, nw[3] + (gy - gy // 2)
        if (x0, x1, ny0, ny1) != (nw[0], nw[2], nw[1], nw[3]):
            m.rect("nwell", x0, ny0, x1, ny1)
        # --- ports (subckt order T P), in the gap above the plate
        for layer, text, port in self.port_labels():
            m.label(layer, text[1], text[0], port)
        self.mag = m
        return m

    def port_labels(self, ox: int = 0, oy: int = 0):
        """(layer, (name, rect), port index) of T and P, tile at (ox, oy)."""
        xc = (self.top[0] + self.top[2]) // 2 + ox
        yc = (self.capm[3] + self.py) // 2 + oy
        r = (xc - 50, yc - 50, xc + 50, yc + 50)
        return [("metal4", ("T", r), 1), ("metal3", ("P", r), 2)]

    def cell_bbox(self) -> tuple:
        rs = [q for l, qq in self.mag.rects.items() for q in qq]
        rs.append(shift(self.cap.bbox, *self.cap_t))
        rs.append(shift(self.mos.bbox, *self.mos_t))
        return bbox(rs)

    def array(self, nx: int, ny: int, name: str) -> Mag:
        a = Mag(name)
        bb = self.cell_bbox()
        for j in range(ny):
            for i in range(nx):
                a.use(self.name, f"xt{j}_{i}", (1, 0, i * self.px, 0, 1, j * self.py), bb)
        for layer, (text, r), port in self.port_labels():
            a.rect(layer, *r)                          # the label's own paint (on the tile's T / P)
            a.label(layer, r, text, port)
        return a


def write_gds(out: Path, top: str, gds: Path):
    """GDS of <out>/<top>.mag in a fresh Magic process (as build.py does for the pump)."""
    gds.parent.mkdir(parents=True, exist_ok=True)
    gds.unlink(missing_ok=True)
    tcl = out / f"write_gds_{top}.tcl"
    tcl.write_text(f"crashbackups stop\ndrc off\nload {top}\nselect top cell\n"
                   f"gds write {gds.resolve()}\nquit -noprompt\n")
    run_magic(tcl, out, out / f"write_gds_{top}.log")
    if not gds.exists():
        raise RuntimeError(f"magic wrote no {gds}; see {out / f'write_gds_{top}.log'}")


def build(out: Path, gds_dir: Path, plate: float, nf: int, l: float, w: float, nx: int, ny: int,
          name: str = "captile", netlist_dir: Path | None = None) -> dict:
    out.mkdir(parents=True, exist_ok=True)
    t = Tile(plate, nf, l, w, name)
    t.generate(out)
    t.draw().write(out / f"{name}.mag")
    aname = f"{name}_{nx}x{ny}"
    t.array(nx, ny, aname).write(out / f"{aname}.mag")
    write_gds(out, name, gds_dir / f"{name}.gds")
    write_gds(out, aname, gds_dir / f"{aname}.gds")
    if netlist_dir is not None:
        from .. import netlist
        tile = dict(plate=plate, nf=nf, l=l, w=w, name=name)
        netlist.write(B.captile(**tile), netlist_dir / f"{name}.spice")
        netlist.write(B.caparray(tile=tile, nx=nx, ny=ny, name=aname), netlist_dir / f"{aname}.spice")
    nw = ((t.nwell[2] - t.nwell[0]) / 200, (t.nwell[3] - t.nwell[1]) / 200)
    return dict(tile=name, array=aname, pitch_um=(t.px / 200, t.py / 200),
                tile_pitch_area_um2=round(t.px * t.py / 200 ** 2, 4),
                # the tile's n-well (its junction to the substrate, on P, is not extracted by Magic:
                # the cell's bench adds it from these figures)
                nwell_area_um2=round(nw[0] * nw[1], 4), nwell_perim_um=round(2 * (nw[0] + nw[1]), 4),
                params=dict(plate=plate, nf=nf, l=l, w=w), nx=nx, ny=ny,
                gap_um=(t.gx / 200, t.gy / 200), mos_um=((t.nwell[2] - t.nwell[0]) / 200,
                                                          (t.nwell[3] - t.nwell[1]) / 200),
                met3_um=((t.m3[2] - t.m3[0]) / 200, (t.m3[3] - t.m3[1]) / 200))


def main(argv=None) -> int:
    d = B.CaptileParams()
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", type=Path, default=ROOT / "build/cells/captile")
    ap.add_argument("--gds-dir", type=Path, default=ROOT / "build/gds")
    ap.add_argument("--netlist-dir", type=Path, default=ROOT / "build/netlist",
                    help="where the schematic netlists of the same parameters go ('' : not written)")
    ap.add_argument("--nx", type=int, default=2)
    ap.add_argument("--ny", type=int, default=2)
    ap.add_argument("--plate", type=float, default=d.plate)
    ap.add_argument("--nf", type=int, default=d.nf)
    ap.add_argument("--l", type=float, default=d.l)
    ap.add_argument("--w", type=float, default=d.w)
    ap.add_argument("--name", default=d.name)
    a = ap.parse_args(argv)
    if a.nx < 1 or a.ny < 1:
        print(f"captile: error: {a.nx} x {a.ny} tiles", file=sys.stderr)
        return 2
    t0 = time.time()
    nd = a.netlist_dir if str(a.netlist_dir) not in ("", ".") else None
    try:
        info = build(a.out, a.gds_dir, a.plate, a.nf, a.l, a.w, a.nx, a.ny, a.name, nd)
    except ParamError as e:
        print(f"captile: refused: {str(e).removeprefix('captile: ')}", file=sys.stderr)
        return 2
    px, py = info["pitch_um"]
    (a.out / f"{a.name}_layout.json").write_text(json.dumps(info, indent=1, sort_keys=True))
    print(f"captile: {a.name} plate {a.plate:g} um, pfet nf {a.nf} l {a.l:g} w {a.w:g} um "
          f"(with its ring {info['mos_um'][0]:g} x {info['mos_um'][1]:g} um under met3 "
          f"{info['met3_um'][0]:g} x {info['met3_um'][1]:g} um)")
    print(f"captile: pitch {px:g} x {py:g} um (plate + {info['gap_um'][0]:g} x plate + {info['gap_um'][1]:g}); "
          f"{info['array']}: {a.nx} x {a.ny} tiles")
    print(f"captile: wrote {a.out}/{a.name}.mag, {info['array']}.mag, {a.gds_dir}/{a.name}.gds, "
          f"{info['array']}.gds ({time.time() - t0:.1f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
