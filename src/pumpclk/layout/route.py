"""Rows of devices, routing channels and trunks: correct-by-construction wiring.

Wiring scheme (all numbers in Magic internal units, 5 nm):
  * Devices sit in rows, all diffusions top-aligned at the row's line `yd`; every device
    terminal is brought to one via1 just under (source/drain strip top) or on (gate bar) the
    row's top edge: a "pin".
  * Above each row lies its channel: horizontal met1 tracks, one net per track segment
    (left-edge assignment). Each pin rises on its own met2 stub to its net's track.
    All pins of a row are at distinct x (at least PIN_MIN apart), so stubs never meet.
  * A net used in more than one channel of a block, a body net, or a net leaving the block
    gets a vertical met2 trunk in a lane at the block's left edge; tracks extend to it.
  * Nets between blocks, to the MIM caps and to the ports meet in the global channel under
    the blocks, whose pins are the trunks, the cap contacts and the port stubs.
Nothing else is drawn on met2 in those places, so no two nets can touch.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from .magic import Mag

VIA = 52        # via1 box (cut 0.15 + 2 x 0.055)
TP = 84         # track pitch
TW = 34         # track width
SW = 52         # stub width
PIN_MIN = 80    # minimum pin spacing in a channel
SEG_GAP = 100   # gap between two nets' intervals on one track (pad ends included)
DEV_GAP = 180   # min distance between strip centres of neighbouring devices
GATE_DX = 84    # gate pin left of the first strip
LANE_GAP = 40
LANE_GAP_CRIT = 140   # next to a critical net's trunk (sidewall coupling ~1/2 of that at 0.2 um)
CRIT_GUARD = 1        # free channel slots kept on each side of a critical net's track
CRIT_GUARDED = 4      # for the first this many critical nets only (each guard lengthens the stubs)
GUARD_W = 82      # guard ring width (contact 0.17 um, p+ overlap 0.12 um each side)
GUARD_ROOM = 450  # below the first row of a block with a substrate guard ring
DNW_NWELL = 900   # deep n-well to an n-well of another net (nwell.7, 4.5 um)
NISO_BASE = 286   # isolated rows: the DNW ring's bottom side lies under the inner tap strip


def via1(m: Mag, x: int, y: int):
    m.rect("via1", x - 26, y - 26, x + 26, y + 26)
    m.rect("metal1", x - 32, y - 26, x + 32, y + 26)
    m.rect("metal2", x - 26, y - 32, x + 26, y + 32)


def via2(m: Mag, x: int, y: int):
    """met2 -> met3 via centred at (x, y)."""
    m.rect("via2", x - 28, y - 28, x + 28, y + 28)
    m.rect("metal2", x - 28, y - 37, x + 28, y + 37)
    m.rect("metal3", x - 50, y - 50, x + 50, y + 50)


def via3(m: Mag, x: int, y: int):
    """met3 -> met4 via centred at (x, y)."""
    m.rect("via3", x - 32, y - 32, x + 32, y + 32)
    m.rect("metal3", x - 50, y - 50, x + 50, y + 50)
    m.rect("metal4", x - 50, y - 50, x + 50, y + 50)


@dataclass
class Pin:
    net: str
    x: int
    y: int              # where the stub starts
    via: bool = True    # draw a via1 at (x, y) (device pins); False: the stub starts on met2
    dev: str = ""       # device (flat name) and terminal it belongs to, e.g. "xosc.mref3:g"


@dataclass
class Track:
    net: str
    slot: int
    n: int
    xl: int
    xr: int
    yc: int = 0
    w: int = TW


class Channel:
    """Horizontal met1 tracks at y0, y0 + TP, ...; pins reach them on met2 stubs."""

    def __init__(self, name: str, y0: int, widths: dict[str, int] | None = None):
        self.name = name
        self.y0 = y0
        self.pins: list[Pin] = []
        self.taps: dict[str, list[int]] = {}   # net -> x of trunks (or other met2 verticals) to join
        self.widths = widths or {}
        self.tracks: dict[str, Track] = {}
        self.nslots = 0
        self.first: list[str] = []             # nets to put on the lowest slots, in this order
        self.crit_top = False                  # ... or above all other nets

    def nets(self) -> set[str]:
        return {p.net for p in self.pins} | set(self.taps)

    def assign(self):
        ivs = {}
        for p in self.pins:
            ivs.setdefault(p.net, []).append(p.x)
        for n, xs in self.taps.items():
            ivs.setdefault(n, []).extend(xs)
        # the stubs' distinctness is what makes the channel safe
        allx = sorted((p.x, p.net) for p in self.pins)
        for (xa, na), (xb, nb) in zip(allx, allx[1:]):
            if xb - xa < PIN_MIN:
                raise ValueError(f"channel {self.name}: pins {na}@{xa} and {nb}@{xb} too close")
        # nets of `self.first` (most important first) take the lowest free slots (nearest the
        # pins: shortest stubs); then the others, left edge first
        # (crit_top, the global channel: the critical nets above all others instead, the most
        # important highest, i.e. nearest the blocks above: their trunks come down the least)
        rank = {n: i for i, n in enumerate(self.first)}
        if self.crit_top:
            key = lambda t: (-rank[t[2]] if t[2] in rank else -len(rank) - 1, t[0], t[1], t[2])  # noqa: E731
        else:
            key = lambda t: (rank.get(t[2], len(rank)), t[0], t[1], t[2])  # noqa: E731
        order = sorted(((min(xs), max(xs), n) for n, xs in ivs.items() if len(xs) > 1), key=key)
        used: list[list[tuple[int, int]]] = []
        guard: list[list[tuple[int, int]]] = []   # beside a critical track: no other net
        floor = 0
        for xl, xr, n in order:
            k = self.widths.get(n, 1)
            g = CRIT_GUARD if rank.get(n, CRIT_GUARDED) < CRIT_GUARDED else 0
            if self.crit_top and n in rank and not floor:
                floor = len(used) + CRIT_GUARD
            s = floor
            while True:
                while len(used) < s + k + g:
                    used.append([])
                    guard.append([])
                free = lambda ivs: all(a - SEG_GAP >= xr or b + SEG_GAP <= xl for a, b in ivs)  # noqa: E731
                if all(free(used[s + i]) and free(guard[s + i]) for i in range(k)) and \
                        (not g or all(free(used[j]) for j in range(max(s - g, 0), s)) and
                         all(free(used[j]) for j in range(s + k, s + k + g))):
                    break
                s += 1
            for i in range(k):
                used[s + i].append((xl, xr))
            for j in list(range(max(s - g, 0), s)) + list(range(s + k, s + k + g)):
                guard[j].append((xl, xr))
            self.tracks[n] = Track(n, s, k, xl, xr)
        while used and not used[-1]:
            used.pop()
        last = used
        self.nslots = len(last)
        for t in self.tracks.values():
            t.yc = self.y0 + t.slot * TP + (t.n - 1) * TP // 2
            t.w = TW + (t.n - 1) * TP

    @property
    def top(self) -> int:
        """Upper edge of the highest track's via pads."""
        return self.y0 + max(self.nslots - 1, 0) * TP + 26 if self.nslots else self.y0 - TP + 26

    def draw(self, m: Mag):
        for t in self.tracks.values():
            m.rect("metal1", t.xl - 32, t.yc - t.w // 2, t.xr + 32, t.yc + t.w // 2)
        for p in self.pins:
            t = self.tracks.get(p.net)
            if t is None:
                continue
            if p.via:
                via1(m, p.x, p.y)
            y0, y1 = sorted((p.y, t.yc))
            if y1 > y0:
                m.rect("metal2", p.x - SW // 2, y0, p.x + SW // 2, y1)
            via1(m, p.x, t.yc)
        for n, xs in sorted(self.taps.items()):   # net order, not the order the taps were found in
            t = self.tracks.get(n)
            if t is None:
                continue
            for x in sorted(xs):
                via1(m, x, t.yc)


# ------------------------------------------------------------------------------- rows
@dataclass
class Placed:
    dev: object
    tx: int
    ty: int
    rot: bool = False   # resistors: rotated 90 degrees (body along x)

    def transform(self):
        if self.rot:
            return (0, -1, self.tx, 1, 0, self.ty)
        return (1, 0, self.tx, 0, 1, self.ty)

    def xf(self, x, y):
        a, b, c, d, e, f = self.transform()
        return a * x + b * y + c, d * x + e * y + f

    def xr(self, r):
        x0, y0 = self.xf(r[0], r[1])
        x1, y1 = self.xf(r[2], r[3])
        return (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


ROW_KINDS = {
    # kind: (device kind, tap diffusion, tap contact, well to paint)
    "n": ("n", "psubdiff", "psubdiffcont", None),
    "p": ("p", "nsubdiff", "nsubdiffcont", "nwell"),
    "r": ("r", "psubdiff", "psubdiffcont", None),
    "niso": ("n", "psubdiff", "psubdiffcont", None),
    "pv": ("p", "nsubdiff", "nsubdiffcont", "nwell"),
}

PAD_LO = {"n": 32, "p": 41}   # gate pad bottom above the diffusion top (kit generator)
PAD_HI = {"n": 78, "p": 87}


def _extent(d) -> tuple[int, int]:
    """Left/right reach of a device around its own origin, pins included (not rotated)."""
    fp = d.fp
    if d.kind in "np":
        s0 = (fp.strips[0][0] + fp.strips[0][2]) // 2
        sl = (fp.strips[-1][0] + fp.strips[-1][2]) // 2
        return min(s0 - GATE_DX - 32, fp.core[0]), max(sl + 32, fp.core[2])
    # resistor, rotated: x' = -y
    return -fp.core[3], -fp.core[1]


@dataclass
class Row:
    kind: str
    body: str
    devs: list
    x0: int = 0
    x1: int = 0
    yb: int = 0
    yd: int = 0
    placed: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    dnw: tuple | None = None   # niso: (x0, y0, x1, y1) of the deep n-well
    ring: str = ""             # niso: net of the n-well ring

    def width_of(self, devs) -> int:
        w = 150
        prev = None
        for d in devs:
            l, r = _extent(d)
            w += (r - l) + (self._gap(prev, d) if prev else 0)
            prev = d
        return w + 150

    @staticmethod
    def _gap(a, b) -> int:
        return 300 if (a.kind == "r" or b.kind == "r") else 120

    def height_of(self) -> int:
        """Diffusion top above the tap strip base (MOS rows), body height (resistor rows)."""
        if self.kind == "r":
            return max(-d.fp.core[0] + d.fp.core[2] for d in self.devs)
        return max(max(198 + d.fp.diff[3] - d.fp.diff[1], 170 + d.fp.diff[3] - d.fp.core[1])
                   for d in self.devs)

    def place(self, x0: int, x1: int, yb: int, align_right: bool = False):
        """Place devices left to right; yb is the row's bottom (tap strip below devices).
        align_right: the devices end at the right edge (the tap strip still spans x0..x1)."""
        if align_right:
            self.place(x0, x1, yb)
            slack = (x1 - self._xend) // 10 * 10
            if slack > 0:
                self.place(x0 + slack, x1, yb)
                self.x0 = x0
            return
        self.x0, self.x1, self.yb = x0, x1, yb
        base = yb + (NISO_BASE if self.kind == "niso" else 0)
        hmax = self.height_of()
        self.yd = base + (298 + hmax if self.kind == "r" else hmax)
        x = x0 + 150
        prev_sr = None
        self.placed, self.pins = [], []
        for d in self.devs:
            l, r = _extent(d)
            if d.kind == "r":
                yc = self.yd - hmax // 2
                tx = x - l
                pl = Placed(d, tx, yc, rot=True)
                ends = [pl.xr(e) for e in d.fp.ends]
                for term, e in zip(("p", "n"), ends):
                    self.pins.append(Pin(d.nets[term], (e[0] + e[2]) // 2, yc, dev=f"{d.name}:{term}"))
                x = tx + r + 300
                prev_sr = None
            else:
                fp = d.fp
                s0 = (fp.strips[0][0] + fp.strips[0][2]) // 2
                tx = x - l
                if prev_sr is not None:
                    tx = max(tx, prev_sr + DEV_GAP - s0)
                ty = self.yd - fp.diff[3]
                pl = Placed(d, tx, ty)
                strips = [pl.xr(s) for s in fp.strips]
                for i, s in enumerate(strips):
                    term = "s" if i % 2 == 0 else "d"
                    self.pins.append(Pin(d.nets[term], (s[0] + s[2]) // 2, self.yd - 32, via=False,
                                         dev=f"{d.name}:{term}"))
                xg = (strips[0][0] + strips[0][2]) // 2 - GATE_DX
                self.pins.append(Pin(d.nets["g"], xg, self.yd + PAD_LO[d.kind] + 26, dev=f"{d.name}:g"))
                prev_sr = (strips[-1][0] + strips[-1][2]) // 2
                x = tx + r + 120
            self.placed.append(pl)
        if x + 30 > x1:
            raise ValueError(f"row overflows: needs {x + 30 - x0}, has {x1 - x0}")
        self._xend = x + 30

    def channel_y0(self) -> int:
        return self.yd + 150

    def dnw_box(self):
        top = self.yd + 100
        for pl in self.placed:
            for r in pl.dev.fp.rects.get("pwell", []) + [pl.dev.fp.core]:
                top = max(top, pl.xr(r)[3] + 40)
        return (self.x0 - 232, self.yb + 80, self.x1 + 232, top + 206)

    def _draw_dnw(self, m: Mag, trunk_x: dict[str, int]):
        """Deep n-well under the row, its n-well ring (on net self.ring) and the ring's tap."""
        x0, y0, x1, y1 = self.dnw_box()
        m.rect("dnwell", x0, y0, x1, y1)
        o = (x0 - 80, y0 - 80, x1 + 80, y1 + 80)
        i = (x0 + 206, y0 + 206, x1 - 206, y1 - 206)
        m.rect("nwell", o[0], o[1], o[2], i[1])
        m.rect("nwell", o[0], i[3], o[2], o[3])
        m.rect("nwell", o[0], i[1], i[0], i[3])
        m.rect("nwell", i[2], i[1], o[2], i[3])
        m.rect("pwell", i[0], i[1], i[2], i[3])   # the isolated p-well: one body node
        yb, a, b = self.yb, self.x0, self.x1
        m.rect("nsubdiff", a, yb + 60, b, yb + 118)
        m.rect("nsubdiffcont", a + 24, yb + 72, b - 24, yb + 106)
        m.rect("locali", a + 8, yb + 72, b - 8, yb + 140)
        m.rect("viali", a + 24, yb + 106, b - 24, yb + 140)
        tx = trunk_x[self.ring]
        m.rect("metal1", min(tx - 32, a + 12), yb + 100, max(tx + 32, b - 12), yb + 146)
        via1(m, tx, yb + 123)

    def draw(self, m: Mag, trunk_x: dict[str, int]):
        dk, tdiff, tcont, well = ROW_KINDS[self.kind]
        for pl in self.placed:
            fp = pl.dev.fp
            m.use(fp.cell, pl.dev.name.replace(".", "_"), pl.transform(), fp.bbox)
            if pl.dev.kind in "np":
                pads = [pl.xr(p) for p in fp.pads]
                strips = [pl.xr(s) for s in fp.strips]
                xg = (strips[0][0] + strips[0][2]) // 2 - GATE_DX
                lo, hi = self.yd + PAD_LO[dk], self.yd + PAD_HI[dk]
                m.rect("metal1", xg - 32, lo, max(p[2] for p in pads), hi)
                for s in strips:   # via1 at the strip top (enclosure extended along the strip)
                    xc = (s[0] + s[2]) // 2
                    m.rect("via1", xc - 26, self.yd - 58, xc + 26, self.yd - 6)
                    m.rect("metal1", xc - 26, self.yd - 64, xc + 26, self.yd)
                    m.rect("metal2", xc - 26, self.yd - 64, xc + 26, self.yd)
            else:
                for e in (pl.xr(e) for e in fp.ends):
                    xc, yc = (e[0] + e[2]) // 2, (e[1] + e[3]) // 2
                    m.rect("metal1", xc - 32, yc - 26, xc + 32, yc + 26)
        # tap strip along the bottom, its met1 rail reaching the body trunk
        yb = self.yb + (NISO_BASE if self.kind == "niso" else 0)
        x0, x1 = self.x0, self.x1
        if self.kind == "niso":
            self._draw_dnw(m, trunk_x)
        m.rect(tdiff, x0, yb + 40, x1, yb + 98)
        m.rect(tcont, x0 + 24, yb + 52, x1 - 24, yb + 86)
        m.rect("locali", x0 + 8, yb + 52, x1 - 8, yb + 120)
        m.rect("viali", x0 + 24, yb + 86, x1 - 24, yb + 120)
        tx = trunk_x[self.body]
        m.rect("metal1", min(tx - 32, x0 + 12), yb + 80, max(tx + 32, x1 - 12), yb + 126)
        via1(m, tx, yb + 103)
        if well:
            m.rect("nwell", x0 - 40, yb + 4, x1 + 40, self.well_top())

    def well_top(self) -> int:
        top = self.yd + 100
        for pl in self.placed:
            for r in pl.dev.fp.rects.get("nwell", []):
                top = max(top, pl.xr(r)[3])
        return top


# ------------------------------------------------------------------------------ matching
def centroid_order(priority: list[str], units: list) -> list:
    """1-D common-centroid sequence of single-finger units. The first device of `priority`
    with an odd unit count takes the centre; then pairs of units are laid symmetrically from
    the centre outwards, one pair per device in turn; leftover single units go outermost.
    E.g. M14 x1, M15 x2, MREF3 x1, MCP x1 -> MREF3 M15 M14 M15 MCP; M16 x2, M17 x2 -> ABBA."""
    by = {n: [u for u in units if u.local == n] for n in priority}
    by = {n: us for n, us in by.items() if us}
    n = sum(len(us) for us in by.values())
    slots: list = [None] * n
    c = n // 2
    left = {k: list(v) for k, v in by.items()}
    if n % 2:
        odd = next((k for k in by if len(left[k]) % 2), next(iter(by)))
        slots[c] = left[odd].pop()
    pairs = [(c - 1 - i, c + i + (n % 2)) for i in range(n // 2)]
    pi = 0
    while any(len(v) >= 2 for v in left.values()):
        for k in by:
            if len(left[k]) >= 2 and pi < len(pairs):
                a, b = pairs[pi]
                slots[a], slots[b] = left[k].pop(), left[k].pop()
                pi += 1
    rest = [u for k in by for u in left[k]]
    for i, j in enumerate(k for k in range(n) if slots[k] is None):
        slots[j] = rest[i]
    return slots


# ------------------------------------------------------------------------------ blocks
ROW_ORDER = ["r", "n", "niso", "pv", "p"]


class Block:
    """A stack of rows with its trunk lanes on the left."""

    def __init__(self, name: str, devs: list, substrate: str = "VSS", nwell_net: str = "VDD",
                 ring_net: str | None = None, wide: dict | None = None, match: list | None = None,
                 right: bool = False, first: list | None = None, order: dict | None = None,
                 row_order: list | None = None):
        self.row_order = list(row_order or ROW_ORDER)   # row kinds, bottom to top
        self.name = name
        self.right = right              # trunk lanes on the right edge (rows to their left)
        self.order: dict = dict(order or {})   # cluster order per row group (place.py)
        self.first = list(first or [])  # critical nets, most important first: innermost lanes,
                                        # lowest channel slots
        self.devs = devs
        self.match = match or []
        self.substrate = substrate
        self.ring_net = ring_net
        self.wide = wide or {}
        self.groups: dict[str, list] = {}
        for d in devs:
            body = d.nets.get("b", substrate)
            if d.kind == "r":
                k = "r"
            elif d.kind == "n":
                k = "n" if body == substrate else "niso"
            else:
                k = "p" if body == nwell_net else "pv"
            self.groups.setdefault((k, body if k != "r" else substrate), []).append(d)
        self.rows: list[Row] = []
        self.guard = False
        self.channels: list[Channel] = []
        self.trunks: dict[str, int] = {}      # net -> x
        self.trunk_w: dict[str, int] = {}
        self.trunk_y: dict[str, list] = {}    # net -> y of connections
        self.x0 = self.y0 = self.x1 = self.y1 = 0

    def clusters(self, devs: list) -> list[list]:
        """Devices in netlist order, matched groups as one common-centroid cluster each."""
        seq = {}
        for grp in self.match:
            units = [d for name in grp for d in devs if d.local == name]
            if units:
                order = centroid_order(grp, units)
                for d in units:
                    seq[d.name] = order
        out, done = [], set()
        for d in devs:
            if d.name in done:
                continue
            c = seq.get(d.name, [d])
            done.update(u.name for u in c)
            out.append(c)
        return out

    def pack(self, inner: int) -> list[Row]:
        """Rows bottom to top: each group's clusters in netlist order, or in self.order (cluster
        indices per group, from place.py), filled left to right from the lanes."""
        rows = []
        for k in self.row_order:
            for (kk, body), devs in self.groups.items():
                if kk != k:
                    continue
                cur: list = []
                probe = Row(k, body, [])
                cl = self.clusters(devs)
                if (kk, body) in self.order:
                    cl = [cl[i] for i in self.order[(kk, body)]]
                for c in cl:
                    if probe.width_of(c) > inner:
                        raise ValueError(f"{self.name}: a cluster of {len(c)} devices is wider than the row")
                    if cur and probe.width_of(cur + c) > inner:
                        rows.append(Row(k, body, cur[::-1] if self.right else cur))
                        cur = []
                    cur += c
                if cur:
                    rows.append(Row(k, body, cur[::-1] if self.right else cur))
        return rows

    def optimize(self, width: int, global_nets: set, weights: dict, iters: int = 4000):
        """Cluster order per row group for this block width (place.py); kept in self.order."""
        from .place import Placer
        nc = len(set(self.trunks) & set(self.first))
        inner = width - self._lanes_width(len(self.trunks)) - 200 - 2 * nc * (LANE_GAP_CRIT - LANE_GAP) \
            - (260 if nc else 0)
        groups = {key: devs for key, devs in self.groups.items()}
        clusters = {key: self.clusters(devs) for key, devs in groups.items()}
        pl = Placer(groups, clusters, inner, self.row_order, weights, global_nets, {"VDD", "VSS"},
                    crit=set(self.first), split=nc > 0, guarded=set(self.first[:CRIT_GUARDED]))
        self.order = pl.run(iters)

    def nets_rows(self, rows) -> dict[str, set]:
        where: dict[str, set] = {}
        for i, r in enumerate(rows):
            for d in r.devs:
                for t, n in d.nets.items():
                    if t == "b":
                        continue
                    where.setdefault(n, set()).add(i)
        return where

    def build(self, x0: int, y0: int, width: int, global_nets: set[str]):
        self.x0, self.y0, self.x1 = x0, y0, x0 + width
        nlanes = ncrit = 0
        for _ in range(4):
            lanes_w = self._lanes_width(nlanes) + 2 * ncrit * (LANE_GAP_CRIT - LANE_GAP) + (260 if ncrit else 0)
            inner = width - lanes_w - 200
            rows = self.pack(inner)
            where = self.nets_rows(rows)
            tn = {n for n, rs in where.items() if len(rs) > 1 or n in global_nets}
            tn |= {r.body for r in rows}
            if self.ring_net and any(r.kind == "niso" for r in rows):
                tn.add(self.ring_net)
            self.guard = any(r.kind == "niso" for r in rows)
            if self.guard:
                tn.add(self.substrate)
            if len(tn) == nlanes and len(tn & set(self.first)) == ncrit:
                break
            nlanes, ncrit = len(tn), len(tn & set(self.first))
        self.rows = rows
        power = [n for n in ("VSS", "VDD") if n in tn]
        crit = [n for n in reversed(self.first) if n in tn and n not in power]
        rest = power + sorted(tn - set(power) - set(crit), key=lambda n: (n not in global_nets, n))
        # lanes, outermost first. With critical nets, their lanes sit alone on the near side (the
        # side of the rows' start, facing the neighbour block they go to) and the others on the far
        # side: critical tracks then cross no lane, and their global hop is short.
        self.split = bool(crit)
        near_left = not self.right

        def lay(names, x, sgn):
            for i, n in enumerate(names):
                w = 100 if n in self.wide else SW
                self.trunks[n] = x + sgn * (w // 2)
                self.trunk_w[n] = w
                self.trunk_y[n] = []
                nxt = names[i + 1] if i + 1 < len(names) else None
                x += sgn * (w + (LANE_GAP_CRIT if n in crit or nxt in crit else LANE_GAP))
            return x - sgn * (LANE_GAP_CRIT if names and names[-1] in crit else LANE_GAP)

        if self.split:
            xl = lay(crit if near_left else rest, x0 + 60, 1)
            xr = lay(rest if near_left else crit, self.x1 - 60, -1)
            rx0, rx1 = xl + 200, xr - 200
        elif self.right:
            xr = lay(rest + crit, self.x1 - 60, -1)
            rx0, rx1 = x0 + 60, xr - 200
        else:
            xl = lay(rest + crit, x0 + 60, 1)
            rx0, rx1 = xl + 200, self.x1 - 60
        yb = y0 + (GUARD_ROOM if self.guard else 0)
        prev = None
        for r in rows:
            if prev is not None:
                ch = self.channels[-1]
                yb = max(ch.top + 28 - 80, prev.yd + 150)
                if r.kind in ("p", "pv") and prev.kind not in ("p", "pv"):
                    yb = max(yb, prev.yd + 130)
                if r.kind == "niso" or prev.kind == "niso" or (r.kind == "pv") != (prev.kind == "pv") \
                        or (r.kind == "pv" and prev.kind == "pv" and r.body != prev.body):
                    # n-wells on different nets (a pv row beside a p row, or two pv rows of other
                    # bodies): as far apart as a p/pv pair (nwell.2a: 1.27 um between the wells)
                    yb = max(yb, prev.yd + (900 if prev.kind != "niso" else 150))
                if prev.kind in ("p", "pv") and r.kind not in ("p", "pv"):
                    # a tap/resistor row above an n-well: p+ tap 0.34 um (68) from the well
                    yb = max(yb, prev.well_top() + 40)
                if prev.kind == "niso" and r.kind in ("p", "pv") and r.body != self.ring_net:
                    # an n-well on another net than the DNW ring: its own well, >= 4.5 um from
                    # the deep n-well (nwell.7); the row's well starts at yb + 4
                    yb = max(yb, prev.dnw_box()[3] + DNW_NWELL + 20)
            iso = r.kind in ("niso", "pv")
            if self.right:
                r.place(rx0 + (400 if iso else 0), rx1 - (150 if iso else 0), yb, align_right=True)
            else:
                r.place(rx0 + (150 if iso else 0), rx1 - (400 if iso else 0), yb)
            ch = Channel(f"{self.name}.row{len(self.channels)}", r.channel_y0(), self.wide)
            ch.first = self.first
            for p in r.pins:
                ch.pins.append(p)
            for n in ch.nets():
                if n in self.trunks:
                    ch.taps[n] = [self.trunks[n]]
            ch.assign()
            for n, t in ch.tracks.items():
                if n in self.trunks:
                    self.trunk_y[n].append(t.yc)
            self.trunk_y[r.body].append(r.yb + (NISO_BASE if r.kind == "niso" else 0) + 103)
            if r.kind == "niso":
                r.ring = self.ring_net
                self.trunk_y[self.ring_net].append(r.yb + 123)
            self.channels.append(ch)
            prev = r
        self.y1 = self.channels[-1].top + 60 if self.channels else y0
        if self.guard:
            self.guard_box = self._guard_box()
            self.y1 = max(self.y1, self.guard_box[3] + 60)
            self.trunk_y[self.substrate].append(self.guard_box[1] + 75)

    def _guard_box(self):
        """Outer edge of the substrate guard ring around the block's wells."""
        boxes = []
        for r in self.rows:
            if r.kind == "niso":
                d = r.dnw_box()
                boxes.append((d[0] - 80, d[1] - 80, d[2] + 80, d[3] + 80))
            elif r.kind in ("p", "pv"):
                boxes.append((r.x0 - 40, r.yb + 4, r.x1 + 40, r.yd + 200))
            else:
                boxes.append((r.x0, r.yb, r.x1, r.yd + 100))
        x0 = min(b[0] for b in boxes) - 160 - GUARD_W
        y0 = min(b[1] for b in boxes) - 160 - GUARD_W
        x1 = max(b[2] for b in boxes) + 160 + GUARD_W
        y1 = max(b[3] for b in boxes) + 160 + GUARD_W
        return (x0, y0, x1, y1)

    def _draw_guard(self, m: Mag):
        """p+ substrate ring (li) around the wells, tied to the substrate net on its bottom side."""
        x0, y0, x1, y1 = self.guard_box
        W = GUARD_W
        sides = ((x0, y0, x1, y0 + W), (x0, y1 - W, x1, y1), (x0, y0, x0 + W, y1), (x1 - W, y0, x1, y1))
        for (a, b, c, d) in sides:
            m.rect("psubdiff", a, b, c, d)
            m.rect("psubdiffcont", a + 24, b + 24, c - 24, d - 24)
            m.rect("locali", a + 8, b + 8, c - 8, d - 8)
        # bottom side: li widened upwards to carry the mcon row of the met1 rail
        m.rect("locali", x0 + 8, y0 + 8, x1 - 8, y0 + 96)
        m.rect("viali", x0 + 100, y0 + 58, x1 - 100, y0 + 92)
        tx = self.trunks[self.substrate]
        m.rect("metal1", min(tx - 32, x0 + 88), y0 + 52, max(tx + 32, x1 - 88), y0 + 98)
        via1(m, tx, y0 + 75)

    @staticmethod
    def _lanes_width(n: int) -> int:
        return 60 + n * (SW + LANE_GAP) + 2 * (100 - SW) + 200

    def draw(self, m: Mag):
        if self.guard:
            self._draw_guard(m)
        for i, (r, ch) in enumerate(zip(self.rows, self.channels)):
            r.draw(m, self.trunks)
            ch.draw(m)
            if i > 0 and r.kind in ("p", "pv") and self.rows[i - 1].kind == r.kind \
                    and self.rows[i - 1].body == r.body:
                q = self.rows[i - 1]
                m.rect("nwell", max(q.x0, r.x0) - 40, q.yd, min(q.x1, r.x1) + 40, r.yb + 10)
            if r.kind in ("p", "pv") and i > 0 and self.rows[i - 1].kind == "niso" and r.body == self.ring_net:
                # a PMOS row whose body is the ring's net shares the DNW ring's n-well
                q = self.rows[i - 1]
                m.rect("nwell", r.x0 - 40, q.dnw_box()[3] - 100, r.x1 + 40, r.yb + 10)
        for n, x in self.trunks.items():
            ys = self.trunk_y[n]
            if not ys:
                continue
            w = self.trunk_w[n]
            lo, hi = min(ys), max(ys)
            if hi > lo:
                m.rect("metal2", x - w // 2, lo - 32, x + w // 2, hi + 32)

