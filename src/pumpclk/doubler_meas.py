"""The doubler's switches and nodes in a pump netlist (schematic or extraction), and what the
start-up bench measures of them per clock period: the charge each charge-transfer switch passes
forward (VDD to a top node for MN, a top node to VOUT for MP) and backward, the plate and top-node
swings and the divider they give, and the edge durations.

A switch is found by what it connects, the same way in the schematic and in an extraction (where
it is several fingers with other names): MN1 is every nfet_01v8 between VDD and T1, MP1 every
pfet_01v8 between T1 and VOUT (T1/T2: the flying capacitors' top nodes, P1/P2 their driven plates).
The bench saves each finger's drain current (ngspice `@m.<path>.msky130_fd_pr__<model>[id]`). The
kit's BSIM4 reports that current's size only, the same sign whichever terminal is the higher
(an nfet at Vds = -0.5 V and +0.5 V, tt, W 1 L 0.15: +596 and +381 uA, against the meter's -/+):
a channel current flows from the higher to the lower of drain and source, so the forward current
of a finger is |id| with the sign of V(the terminal on the net it takes from) - V(the other).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field

import numpy as np

from . import spicenet

# (switch, model, the net it takes charge from, the net it gives it to)
SWITCHES = (("MN1", "nfet", "vdd", "dbl_t1"), ("MN2", "nfet", "vdd", "dbl_t2"),
            ("MP1", "pfet", "dbl_t1", "vout"), ("MP2", "pfet", "dbl_t2", "vout"))
MODEL = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}


def canon(net: str) -> str:
    """A net's name the same in the schematic and in an extraction: 'xdut.xdbl.t1' and
    'xdut.dbl_t1.t3' -> 'dbl_t1'; 'vdd' -> 'vdd'."""
    n = net.lower().removeprefix("xdut.")
    if n.startswith("x") and "." in n:
        # the schematic: <instance>.<net> (its net may end in .t1 like an extraction's subnode)
        blk, rest = n.split(".", 1)
        return f"{blk[1:]}_{rest.replace('.', '_')}"
    # an extraction: the layout's label, and .t<k> for the points of its wire network
    return re.sub(r"\.t\d+$", "", n)


@dataclass
class Finger:
    path: str          # ngspice instance path, e.g. xdut.xdbl.xmn1 or xdut.x266
    model: str         # nfet / pfet
    frm: str           # the node (ngspice name) of the terminal on the net the switch takes from
    to: str            # the node of the terminal on the net it gives to
    nets: dict = field(default_factory=dict)
    gate: str = ""     # the node of its gate

    @property
    def vector(self) -> str:
        """The saved drain current: its name in the raw file."""
        return f"i(@m.{self.path}.m{MODEL[self.model]}[id])"

    @property
    def save(self) -> str:
        return f"@m.{self.path}.m{MODEL[self.model]}[id]"

    def forward(self) -> str:
        """Its forward current as an ngspice expression (method B)."""
        dv = f"(v({self.frm}) - v({self.to}))"
        return f"abs({self.save})*(({dv} gt 0) - ({dv} lt 0))"  # ngspice's control language has no sgn


def find(devs) -> dict[str, list[Finger]]:
    """{switch: [its fingers]} among flat devices (spicenet.flatten of the pump in its bench, with
    the ports on the bench's nets: vdd, vout, ...). A switch that is not there (a faulty block) is
    left out: the figures that need it are then missing."""
    out: dict[str, list[Finger]] = {}
    for name, kind, frm, to in SWITCHES:
        got = []
        for d in devs:
            if spicenet.kind(d.cell) != kind:
                continue
            nd, ns = canon(d.nets["d"]), canon(d.nets["s"])
            if {nd, ns} == {frm, to}:
                a, b = (d.nets["d"], d.nets["s"]) if nd == frm else (d.nets["s"], d.nets["d"])
                got.append(Finger(d.path, kind, a.lower(), b.lower(), {t: canon(n) for t, n in d.nets.items()},
                                  d.nets["g"].lower()))
        if got:
            out[name] = got
    return out


def saves(fingers: dict) -> str:
    """The deck's save line: every node voltage and every finger's drain current."""
    return "save all " + " ".join(f.save for fs in fingers.values() for f in fs)


def switch_current(w: dict, fingers: list[Finger]) -> np.ndarray:
    """A switch's forward current (A): the sum over its fingers of |id| with the sign of the voltage
    from the terminal it takes from to the other."""
    return sum(np.abs(w[f.vector]) * np.sign(w[f.frm] - w[f.to]) for f in fingers)


def charges(t: np.ndarray, i: np.ndarray, a: float, b: float, periods: int) -> tuple[float, float]:
    """(forward, backward) charge per period (C, both >= 0) of a current i over [a, b] holding
    `periods` whole periods: the positive and the negative part integrated apart (trapezoidal on
    the simulator's points, the crossings of zero included by linear interpolation)."""
    k = (t >= a) & (t <= b)
    tk, ik = t[k], i[k]
    # split every interval that crosses zero at its crossing, so that each part has one sign
    ts, is_ = [tk[0]], [ik[0]]
    for j in range(1, len(tk)):
        if (ik[j - 1] < 0) != (ik[j] < 0) and ik[j] != ik[j - 1]:
            tc = tk[j - 1] - ik[j - 1] * (tk[j] - tk[j - 1]) / (ik[j] - ik[j - 1])
            ts.append(tc)
            is_.append(0.0)
        ts.append(tk[j])
        is_.append(ik[j])
    ts, is_ = np.array(ts), np.array(is_)
    pos = np.trapezoid(np.maximum(is_, 0.0), ts)
    neg = -np.trapezoid(np.minimum(is_, 0.0), ts)
    return float(pos / periods), float(neg / periods)


def plates(devs) -> dict:
    """{side: (P node, T node)}: the terminals of the first plate of each flying capacitor, as the
    simulator names them (a capacitor between a dbl_t<k> net and a p<k> net)."""
    out = {}
    for d in devs:
        if spicenet.kind(d.cell) != "cap":
            continue
        top, bot = canon(d.nets["c0"]), canon(d.nets["c1"])
        for k in (1, 2):
            if top == f"dbl_t{k}" and bot == f"p{k}" and k not in out:
                out[k] = (d.nets["c1"].lower(), d.nets["c0"].lower())
    return out  # a side without its capacitor (a faulty block) is left out


def _cross(t, y, level, rising):
    s = y - level
    idx = np.nonzero((s[:-1] < 0) != (s[1:] < 0))[0]
    idx = idx[(s[idx + 1] > s[idx]) == rising]
    return t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])


def dead_times(t, w: dict, sws: dict, pl: dict, vdd: float, a: float, b: float) -> dict:
    """The four-phase clock's dead times over [a, b], for each side's first plate edges there:
    dead_off, how long before its plate starts to rise (crosses 10 % of VDD) the switch's gate has
    fallen through the middle of its swing (from VDD to its largest value in the window);
    dead_on, how long after the plate has fallen through 10 % the gate rises through that middle.
    dead_time is the smaller of the two over both sides (s): > 0 when each NMOS switch is off
    before its plate moves and on only after it has fallen."""
    offs, ons = [], []
    for k in (1, 2):
        p, g = w[pl[k][0]], w[sws[f"MN{k}"][0].gate]
        kk = (t >= a) & (t <= b)
        mid = (vdd + float(g[kk].max())) / 2
        pr = [x for x in _cross(t, p, 0.1 * vdd, True) if a < x < b]
        pf = [x for x in _cross(t, p, 0.1 * vdd, False) if a < x < b]
        gf = _cross(t, g, mid, False)
        gr = _cross(t, g, mid, True)
        if not pr or not pf:
            raise ValueError(f"side {k}: no plate edge in the window")
        before = [x for x in gf if a <= x < pr[0]]
        after = [x for x in gr if x > pf[0]]
        if not before or not after:
            raise ValueError(f"side {k}: the switch's gate has no edge through {mid:.3f} V around its plate's")
        offs.append(pr[0] - before[-1])
        ons.append(after[0] - pf[0])
    return {"dead_off": float(min(offs)), "dead_on": float(min(ons)), "dead_time": float(min(offs + ons))}
