"""The MIM capacitor array, drawn over the circuits (met3 bottom plates, capm/met4 top plates).

Plates are placed column by column, bottom to top, group after group (a group = plates with
the same top and bottom nets). Plates sharing a bottom net share one met3 sheet; top plates
are joined on met4: up a column by short jumpers, and at the bottom edge by a met4 bus
segment per top net, from which one via3/met3/via2 stack drops each net to met2 (a pin of
the global channel). A group that starts part-way up a column is moved below the group it
shares the column with, and the upper plates then join the previous column of their own net
through a jumper in the row gap.
"""
from __future__ import annotations

from dataclasses import dataclass

from .magic import Mag
from .route import via2, via3

ROW_GAP = 160      # met3 gap between rows of plates (capm to capm 1.2 um)
ROW_GAP_J = 260    # a row gap crossed by a met4 jumper between the bottom-contact strips
COL_GAP = 240      # between sheets of different bottom nets (capm to unrelated met3 >= 1.34 um)
BUS_H = 100        # met4 bus height
BUS_Y = 20         # bus bottom above the array origin
TILE_Y = 350       # lowest plate tile above the array origin (capm 1.34 um above the islands)


def _u(rs):
    return (min(r[0] for r in rs), min(r[1] for r in rs), max(r[2] for r in rs), max(r[3] for r in rs))


def cap_geom(fp):
    """Tile (met3), top plate (met4 over capm) and capm extents of one generated plate."""
    r = fp.rects
    tile = _u(r["metal3"] + r.get("via3", []))
    top = _u(r["mimcapcontact"])
    top = (top[0] - 1, top[1] - 1, top[2] + 1, top[3] + 1)
    return tile, top


@dataclass
class Plate:
    dev: object
    col: int
    row: int
    tx: int = 0
    ty: int = 0


class MimArray:
    def __init__(self, caps: list, nrows: int = 4):
        self.nrows = nrows
        groups: dict[tuple, list] = {}
        for d in caps:
            groups.setdefault((d.nets["c0"], d.nets["c1"]), []).append(d)
        # flying / driven groups first (bottom plate not on the substrate net), largest first;
        # groups sharing a bottom net stay adjacent
        # (the substrate-plate groups smallest first: a lone load cap such as the oscillator's CL
        # then sits at the bottom of the first quiet column, next to the clock/oscillator blocks)
        order = sorted(groups, key=lambda k: (k[1] == "VSS", -len(groups[k]) if k[1] != "VSS" else 0,
                                              k[1], len(groups[k]) if k[1] == "VSS" else -len(groups[k])))
        self.groups = [(k, groups[k]) for k in order]
        cols: list[list] = []
        for k, ds in self.groups:
            for d in ds:
                if not cols or len(cols[-1]) == nrows:
                    cols.append([])
                cols[-1].append(d)
        # a column holding two top nets: the group found in no other column goes to the bottom
        # (every top net needs a plate in the bottom row, on the bus); the other one joins its
        # neighbour column in the row gap. Otherwise the later group goes to the bottom.
        for i, c in enumerate(cols):
            tops = [d.nets["c0"] for d in c]
            if len(set(tops)) > 1:
                first = tops[0]
                elsewhere = {d.nets["c0"] for j, cc in enumerate(cols) if j != i for d in cc}
                lone = [t for t in dict.fromkeys(tops) if t not in elsewhere]
                bottom = lone[0] if lone else next(t for t in tops if t != first)
                c.sort(key=lambda d: d.nets["c0"] != bottom)
        self.cols = cols
        self.plates: list[Plate] = []

    def size(self) -> tuple[int, int]:
        """(width, height) with the array origin at its lower left (bus included)."""
        self._layout(0, 0)
        return self.w, self.h

    def quiet_x(self, substrate: str = "VSS") -> int:
        """x of the first column whose bottom plate is on the substrate net (array at x = 0)."""
        self._layout(0, 0)
        for (xa, _), c in zip(self.colx, self.cols):
            if c[0].nets["c1"] == substrate:
                return xa
        return 0

    def _layout(self, x0: int, y0: int):
        geo = {}
        for c in self.cols:
            for d in c:
                geo[d.name] = cap_geom(d.fp)
        colw = [max(geo[d.name][0][2] - geo[d.name][0][0] for d in c) for c in self.cols]
        rowh = [0] * self.nrows
        for c in self.cols:
            for r, d in enumerate(c):
                t = geo[d.name][0]
                rowh[r] = max(rowh[r], t[3] - t[1])
        self.colx = []
        x = x0
        for i, c in enumerate(self.cols):
            if i > 0 and self.cols[i - 1][0].nets["c1"] != c[0].nets["c1"]:
                x += COL_GAP
            self.colx.append((x, x + colw[i]))
            x += colw[i]
        jump = set()
        for c in self.cols:
            for r in range(1, len(c)):
                if c[r].nets["c0"] != c[r - 1].nets["c0"]:
                    jump.add(r)
        self.rowy = []
        y = y0 + TILE_Y
        for r in range(self.nrows):
            if r > 0:
                y += ROW_GAP_J if r in jump else ROW_GAP
            self.rowy.append((y, y + rowh[r]))
            y += rowh[r]
        self.w = x - x0
        self.h = y - y0
        self.plates = []
        self.geo = geo
        for ci, c in enumerate(self.cols):
            for r, d in enumerate(c):
                tile, _ = geo[d.name]
                tx = self.colx[ci][0] - tile[0]
                ty = self.rowy[r][0] - tile[1]
                self.plates.append(Plate(d, ci, r, tx, ty))

    def draw(self, m: Mag, x0: int, y0: int) -> list[tuple[str, int, int, int]]:
        """Draw at (x0, y0); returns connection windows (net, xlo, xhi, y): a via2 on met2
        may be placed anywhere in [xlo, xhi] at height y (see connect)."""
        self._layout(x0, y0)
        at = {(p.col, p.row): p for p in self.plates}

        def top_rect(p):
            t = self.geo[p.dev.name][1]
            return (t[0] + p.tx, t[1] + p.ty, t[2] + p.tx, t[3] + p.ty)

        for p in self.plates:
            fp = p.dev.fp
            m.use(fp.cell, p.dev.name.replace(".", "_"), (1, 0, p.tx, 0, 1, p.ty), fp.bbox)
        # bottom sheets: one met3 rectangle per run of columns with the same bottom net
        sheets = []
        for ci, c in enumerate(self.cols):
            n = c[0].nets["c1"]
            if sheets and sheets[-1][0] == n:
                sheets[-1][2] = ci
            else:
                sheets.append([n, ci, ci])
        ylo = self.rowy[0][0]
        for n, a, b in sheets:
            yhi = max(self.rowy[len(c) - 1][1] for c in self.cols[a:b + 1])
            m.rect("metal3", self.colx[a][0], ylo, self.colx[b][1], yhi)
        # top plates: jumpers up the columns and across row gaps
        JW = 200
        for ci, c in enumerate(self.cols):
            for r in range(1, len(c)):
                p, q = at[(ci, r - 1)], at[(ci, r)]
                if p.dev.nets["c0"] == q.dev.nets["c0"]:
                    a, b = top_rect(p), top_rect(q)
                    xc = (max(a[0], b[0]) + min(a[2], b[2])) // 2
                    m.rect("metal4", xc - JW, a[3] - 2, xc + JW, b[1] + 2)
                else:
                    # q starts the upper group: join the column to the left (else the right)
                    # in this row gap
                    left = at.get((ci - 1, r))
                    side = ci - 1
                    if left is None or left.dev.nets["c0"] != q.dev.nets["c0"]:
                        left = at.get((ci + 1, r))
                        side = ci + 1
                    if left is None or left.dev.nets["c0"] != q.dev.nets["c0"]:
                        raise ValueError("MIM array: an upper group has no neighbour of its net")
                    gy0, gy1 = self.rowy[r - 1][1], self.rowy[r][0]
                    yc = (gy0 + gy1) // 2
                    b, lt = top_rect(q), top_rect(left)
                    xc = (b[0] + b[2]) // 2
                    xl = (lt[0] + lt[2]) // 2
                    m.rect("metal4", xc - JW, yc - 70, xc + JW, b[1] + 2)
                    m.rect("metal4", min(xl, xc) - JW, yc - 70, max(xl, xc) + JW, yc + 70)
                    lower = at[(side, r - 1)]
                    if lower.dev.nets["c0"] != q.dev.nets["c0"]:
                        m.rect("metal4", xl - JW, yc - 70, xl + JW, lt[1] + 2)
        # bus along the bottom: one segment per top net of the bottom row
        segs = []
        for ci, c in enumerate(self.cols):
            n = c[0].nets["c0"]
            if segs and segs[-1][0] == n:
                segs[-1][2] = ci
            else:
                segs.append([n, ci, ci])
        by0, by1 = y0 + BUS_Y, y0 + BUS_Y + BUS_H
        windows = []
        for n, a, b in segs:
            xa, xb = self.colx[a][0] + 60, self.colx[b][1] - 60
            m.rect("metal4", xa, by0, xb, by1)
            for ci in range(a, b + 1):
                t = top_rect(at[(ci, 0)])
                xc = (t[0] + t[2]) // 2
                m.rect("metal4", xc - JW, by1 - 2, xc + JW, t[1] + 2)
            windows.append(("top", n, xa + 200, xb - 200))
        self.bus = (by0, by1)
        for n, a, b in sheets:
            windows.append(("bot", n, self.colx[a][0] + 200, self.colx[b][1] - 200))
        self.sheet_y = ylo
        return windows

    def connect(self, m: Mag, kind: str, net: str, x: int) -> tuple[int, int]:
        """Drop `net` to a met2 point near x; returns the via2 centre (the met2 pin)."""
        by0, by1 = self.bus
        yc = (by0 + by1) // 2
        if kind == "top":
            via3(m, x, yc)
            via2(m, x + 150, yc)
            m.rect("metal3", x - 50, yc - 50, x + 200, yc + 50)
            return x + 150, yc
        via2(m, x, yc)
        m.rect("metal3", x - 50, yc - 50, x + 50, self.sheet_y + 10)
        return x, yc
