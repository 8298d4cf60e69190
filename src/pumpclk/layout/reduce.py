"""Reduction of the extracted R+C network: fewer nodes, the same circuit where it can be measured.

Magic's `extresist` splits every signal net into a resistor mesh: ~3300 nodes, most of them inside
wires (`net.nN`), with time constants C_node / sum(G) of 0.001-2.4 ps against the benches' 2.5 ns
step limit and ~1 ns clock edges. The simulator still solves every one of them at every time point.

Three steps, each with a stated bound:

* Resistors below `r_short` ohm are shorted (their two ends become one node, named after the
  port, label or device terminal among them): a change at DC of at most r_short times the current.

* TICER node elimination (Sheehan, "TICER: realizable reduction of extracted RC circuits", ICCAD
  1999): a wire node n that carries no device terminal, no port and no label, with neighbours k
  through conductances g_k (G = sum g_k) and time constant tau_n = C_n / G below `tau_max`, is
  removed by Gaussian elimination: g_k*g_j/G is added between every pair of its neighbours (the
  DC conductance between all remaining nodes is unchanged, exactly) and each of its capacitors is
  split among the neighbours in proportion g_k/G (the total capacitance of every net and every
  coupling pair is unchanged, exactly; only where along a ps-fast wire it sits moves). The node of
  least degree goes first, and a node whose removal would join more than `max_degree` neighbours
  is kept (fill-in).
* Parallel resistors and parallel capacitors between the same two nodes are merged (exact).
* Parallel identical devices (`merge_parallel`: the same model, the same nodes, the same
  parameters) become one device with m = their count (exact: SPICE scales one device by m). The
  trim DAC's 221 unit pfets, on nets extracted without resistance, are 8 devices then.

What stays: every node a device, a port or a label touches, and every resistor path between them
with its DC resistance (exact but for the shorted sub-r_short resistors). `Stats` tells how many
nodes, resistors and capacitors went.
"""
from __future__ import annotations

import heapq
import re
from collections import defaultdict
from dataclasses import dataclass

_SI = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
_WIRE = re.compile(r"\.n\d+$")   # extresist's points inside a wire (device terminals are `.tN`)


def value(v: str) -> float:
    v = v.strip()
    try:
        return float(v)
    except ValueError:
        if v.lower().endswith("meg"):
            return float(v[:-3]) * 1e6
        return float(v[:-1]) * _SI[v[-1]]


@dataclass
class Stats:
    nodes_before: int
    nodes_after: int
    r_before: int
    r_after: int
    c_before: int
    c_after: int
    eliminated: int
    tau_max: float
    worst_tau: float  # largest time constant of an eliminated node (s)
    shorted: int = 0  # nodes joined through resistors below r_short
    r_short: float = 0.0

    def line(self) -> str:
        return (f"{self.nodes_before} -> {self.nodes_after} R-network nodes, {self.r_before} -> {self.r_after} "
                f"resistors, {self.c_before} -> {self.c_after} capacitors ({self.shorted} nodes joined through "
                f"R < {self.r_short:g} ohm, {self.eliminated} wire nodes eliminated, largest time constant "
                f"{self.worst_tau * 1e12:.2f} ps, bound {self.tau_max * 1e12:g} ps)")


def _parse(text: str):
    """(head lines, device/other lines, tail lines, R {(a,b): g}, C {(a,b): c}, ports, R count, C count)."""
    lines = text.splitlines()
    body: list[str] = []
    head: list[str] = []
    tail: list[str] = []
    rg: dict = defaultdict(float)
    cc: dict = defaultdict(float)
    ports: set = set()
    nr = nc = 0
    in_sub = False
    i = 0
    while i < len(lines):
        line = lines[i]
        # join continuation lines
        while i + 1 < len(lines) and lines[i + 1].startswith("+"):
            line += " " + lines[i + 1][1:]
            i += 1
        i += 1
        tok = line.split()
        low = tok[0].lower() if tok else ""
        if low == ".subckt":
            in_sub = True
            ports.update(tok[2:])
            head.append(line)
            continue
        if low == ".ends":
            in_sub = False
            tail.append(line)
            continue
        if not in_sub:
            (head if not tail else tail).append(line)
            continue
        if tok and tok[0][0] in "Rr" and len(tok) >= 4 and "=" not in tok[3]:
            a, b, r = tok[1], tok[2], value(tok[3])
            nr += 1
            if a == b:
                continue
            if r <= 0:
                raise ValueError(f"reduce: resistor {tok[0]} of {r} ohm")
            rg[_key(a, b)] += 1.0 / r
            continue
        if tok and tok[0][0] in "Cc" and len(tok) >= 4 and "=" not in tok[3]:
            a, b, c = tok[1], tok[2], value(tok[3])
            nc += 1
            if a != b:
                cc[_key(a, b)] += c
            continue
        body.append(line)
    return head, body, tail, rg, cc, ports, nr, nc


def _key(a: str, b: str) -> tuple:
    return (a, b) if a < b else (b, a)


def _rank(n: str, protected: set) -> int:
    """Which name a merged node keeps: a port or label first, then a device terminal, then a wire point."""
    if n in protected:
        return 0
    if _WIRE.search(n):
        return 3
    return 2 if re.search(r"\.t\d+$", n) else 1


def _short(rg: dict, cc: dict, body: list, r_short: float, protected: set):
    """Join the two ends of every resistor below r_short ohm (union-find); two ports never join."""
    parent: dict = {}

    def find(x):
        while parent.get(x, x) != x:
            parent[x] = parent.get(parent[x], parent[x])
            x = parent[x]
        return x

    for (a, b), g in sorted(rg.items(), key=lambda kv: -kv[1]):
        if 1.0 / g >= r_short:
            continue
        ra, rb = find(a), find(b)
        if ra == rb or (ra in protected and rb in protected):
            continue
        if (_rank(rb, protected), rb) < (_rank(ra, protected), ra):
            ra, rb = rb, ra
        parent[rb] = ra
    names = {n: find(n) for n in parent}
    merged = sum(1 for n, r in names.items() if n != r)
    rg2: dict = defaultdict(float)
    for (a, b), g in rg.items():
        a, b = names.get(a, a), names.get(b, b)
        if a != b:
            rg2[_key(a, b)] += g
    cc2: dict = defaultdict(float)
    for (a, b), c in cc.items():
        a, b = names.get(a, a), names.get(b, b)
        if a != b:
            cc2[_key(a, b)] += c
    body2 = []
    for line in body:
        tok = line.split()
        if tok and tok[0][0] in "XxMm":
            out = [tok[0]]
            params = False
            for x in tok[1:]:
                params = params or "=" in x
                out.append(x if params else names.get(x, x))
            line = " ".join(out)
        body2.append(line)
    return rg2, cc2, body2, merged


def merge_parallel(text: str) -> tuple[str, int]:
    """Identical parallel devices (X lines with the same nodes, model and parameters, no m of
    their own) merged into the first of them with m = their count; (text, devices removed)."""
    lines = text.splitlines()
    first: dict = {}
    count: dict = {}
    for i, ln in enumerate(lines):
        tok = ln.split()
        if not tok or tok[0][0] not in "Xx" or any(t.lower().startswith("m=") for t in tok[1:]):
            continue
        key = tuple(tok[1:])
        if key in first:
            count[key] += 1
            lines[i] = None
        else:
            first[key] = i
            count[key] = 1
    gone = 0
    for key, i in first.items():
        if count[key] > 1:
            lines[i] = f"{lines[i]} m={count[key]}"
            gone += count[key] - 1
    return "\n".join(ln for ln in lines if ln is not None) + "\n", gone


def reduce(text: str, tau_max: float = 10e-12, max_degree: int = 6, keep: tuple = (),
           r_short: float = 0.0) -> tuple[str, Stats]:
    """TICER-reduce the R network of one flat subckt netlist (see the module docstring)."""
    head, body, tail, rg, cc, ports, nr0, nc0 = _parse(text)
    dev_nodes = set(ports) | set(keep)
    for line in body:
        tok = line.split()
        for x in tok[1:]:
            if "=" in x:
                break
            dev_nodes.add(x)
    n_before = len({n for ab in rg for n in ab})
    merged = 0
    if r_short > 0:
        rg, cc, body, merged = _short(rg, cc, body, r_short, ports | set(keep))
    radj: dict = defaultdict(dict)
    for (a, b), g in rg.items():
        radj[a][b] = g
        radj[b][a] = g
    cadj: dict = defaultdict(dict)
    for (a, b), c in cc.items():
        cadj[a][b] = c
        cadj[b][a] = c
    rnodes = set(radj)

    def tau(n):
        return sum(cadj[n].values()) / sum(radj[n].values())

    def candidate(n):
        return n not in dev_nodes and _WIRE.search(n) is not None

    heap = [(len(radj[n]), n) for n in rnodes if candidate(n)]
    heapq.heapify(heap)
    gone = 0
    worst = 0.0
    while heap:
        deg, n = heapq.heappop(heap)
        if n not in radj or len(radj[n]) != deg:
            if n in radj and candidate(n):
                heapq.heappush(heap, (len(radj[n]), n))
            continue
        if deg > max_degree:
            continue
        t = tau(n)
        if t >= tau_max:
            continue
        nbrs = radj.pop(n)
        gtot = sum(nbrs.values())
        for k in nbrs:
            del radj[k][n]
        ks = list(nbrs)
        for i, k in enumerate(ks):
            for j in ks[i + 1:]:
                g = nbrs[k] * nbrs[j] / gtot
                radj[k][j] = radj[k].get(j, 0.0) + g
                radj[j][k] = radj[j].get(k, 0.0) + g
        caps = cadj.pop(n, {})
        for m, c in caps.items():
            del cadj[m][n]
            for k in ks:
                if k == m:
                    continue  # the share that lands on the node it couples to is shorted
                share = c * nbrs[k] / gtot
                cadj[k][m] = cadj[k].get(m, 0.0) + share
                cadj[m][k] = cadj[m].get(k, 0.0) + share
        gone += 1
        worst = max(worst, t)
        for k in ks:
            if candidate(k):
                heapq.heappush(heap, (len(radj[k]), k))
    out = list(head) + list(body)
    nr = nc = 0
    seen = set()
    for a in sorted(radj):
        for b, g in sorted(radj[a].items()):
            if (b, a) in seen:
                continue
            seen.add((a, b))
            nr += 1
            out.append(f"R{nr} {a} {b} {1.0 / g:.6g}")
    seen = set()
    for a in sorted(cadj):
        for b, c in sorted(cadj[a].items()):
            if (b, a) in seen or c <= 0:
                continue
            seen.add((a, b))
            nc += 1
            out.append(f"C{nc} {a} {b} {c * 1e15:.6g}f")
    out += tail
    n_after = sum(1 for n in radj if radj[n])
    return "\n".join(out) + "\n", Stats(n_before, n_after, nr0, nr, nc0, nc, gone, tau_max, worst, merged, r_short)
