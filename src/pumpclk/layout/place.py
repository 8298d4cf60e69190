"""Device order inside a block: a small simulated annealing on the sequence of clusters of each
row group (kind, body), minimising a weighted estimate of the wiring the router will draw.

The router (route.py) fills rows from the sequence in order, left to right (from the trunk lanes
outwards), bottom row first; every net used in more than one row, or leaving the block, gets a
trunk in the lanes and one track per row from the lane to its farthest pin. So the estimate is,
per net:
  * one row, block-local:   the span of its pins in that row;
  * otherwise:              the sum over its rows of the farthest pin from the lanes, plus the
                            vertical extent of its rows (down to the global channel for a net
                            leaving the block).
Nets are weighted (timing nets of the oscillator high, supplies zero): wiring capacitance on a
uA node is delay, on a supply it is nothing. Deterministic (seeded).
"""
from __future__ import annotations

import math
import random

ROW_PITCH_EXTRA = 300   # row to row beyond the channel's tracks, estimate (internal units)
TP = 84                 # track pitch (route.TP)


def _extent(d):
    from .route import _extent as ext
    return ext(d)


class Placer:
    def __init__(self, groups: dict, clusters: dict, inner: int, row_order: list, weights: dict,
                 global_nets: set, power: set, crit: set = frozenset(), split: bool = False,
                 guarded: set = frozenset(), seed: int = 1):
        """groups: (kind, body) -> list of clusters (each a list of devices) in netlist order."""
        from .route import Row
        self.keys = [k for kk in row_order for k in groups if k[0] == kk]
        self.seq = {k: list(range(len(clusters[k]))) for k in self.keys}
        self.clusters = clusters
        self.inner = inner
        self.w = weights
        self.glob = global_nets
        self.power = power
        self.crit = set(crit)
        self.guarded = set(guarded)   # critical nets with free slots beside their tracks
        self.split = split   # critical nets' lanes on the near side (row start), the others far
        self.rng = random.Random(seed)
        # per cluster: width (as Row.width_of measures a sequence), pins (net, offset), height
        self.cw, self.cpins, self.ch = {}, {}, {}
        for k in self.keys:
            probe = Row(k[0], k[1], [])
            for i, c in enumerate(clusters[k]):
                pins, x, prev = [], 0, None
                for d in c:
                    l, r = _extent(d)
                    if prev is not None:
                        x += probe._gap(prev, d)
                    if d.kind == "r":
                        pins += [(d.nets["p"], x), (d.nets["n"], x + r - l)]
                    else:
                        pins += [(n, x + (r - l) // 2) for t, n in d.nets.items() if t != "b"]
                    x += r - l
                    prev = d
                self.cw[(k, i)] = x
                self.cpins[(k, i)] = [(n, o) for n, o in pins if self.w.get(n, 1) > 0]
                self.ch[(k, i)] = Row(k[0], k[1], list(c)).height_of()

    def rows(self, seq: dict) -> list[list]:
        """Greedy fill, as Block.pack: [(key, [cluster ids])] bottom to top."""
        out = []
        for k in self.keys:
            cur, w = [], 300
            gap = 300 if k[0] == "r" else 120
            for i in seq[k]:
                cw = self.cw[(k, i)] + (gap if cur else 0)
                if cur and w + cw > self.inner:
                    out.append((k, cur))
                    cur, w = [], 300
                    cw = self.cw[(k, i)]
                cur.append(i)
                w += cw
            if cur:
                out.append((k, cur))
        return out

    def cost(self, seq: dict) -> float:
        far: dict = {}     # net -> {row: (min, max)}
        y, ys = 0, []
        for ri, (k, ids) in enumerate(self.rows(seq)):
            x, h = 150, 0
            nets = set()
            for i in ids:
                for n, o in self.cpins[(k, i)]:
                    a, b = far.setdefault(n, {}).get(ri, (1 << 30, -1))
                    far[n][ri] = (min(a, x + o), max(b, x + o))
                    nets.add(n)
                x += self.cw[(k, i)] + (300 if k[0] == "r" else 120)
                h = max(h, self.ch[(k, i)])
            ys.append(y + h)
            # the channel above the row: about one track per net, two guard slots per critical net
            slots = len(nets - self.power) + 2 * len(nets & self.guarded)
            y += h + ROW_PITCH_EXTRA + TP * slots
        total = 0.0
        for n, rs in far.items():
            wt = self.w.get(n, 1)
            if len(rs) == 1 and n not in self.glob:
                (a, b), = rs.values()
                total += wt * (b - a)
                continue
            yy = [ys[r] for r in rs] + ([0] if n in self.glob else [])
            if self.split and n not in self.crit:
                reach = sum(self.inner - a for a, b in rs.values())
            else:
                reach = sum(b for a, b in rs.values())
            total += wt * (reach + max(yy) - min(yy))
        return total + 0.05 * y

    def run(self, iters: int = 4000) -> dict:
        seq = {k: list(v) for k, v in self.seq.items()}
        movable = [k for k in self.keys if len(seq[k]) > 1]
        cur = best = self.cost(seq)
        best_seq = {k: list(v) for k, v in seq.items()}
        if not movable:
            return best_seq
        t0 = max(cur * 0.02, 1.0)
        for it in range(iters):
            t = t0 * (1 - it / iters) + 1e-9
            k = self.rng.choice(movable)
            s = seq[k]
            old = list(s)
            i, j = self.rng.sample(range(len(s)), 2)
            if self.rng.random() < 0.5:
                s[i], s[j] = s[j], s[i]
            else:
                s.insert(j, s.pop(i))
            c = self.cost(seq)
            if c <= cur or self.rng.random() < math.exp((cur - c) / t):
                cur = c
                if c < best:
                    best, best_seq = c, {kk: list(v) for kk, v in seq.items()}
            else:
                seq[k] = old
        return best_seq
