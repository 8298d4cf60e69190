"""A small SPICE netlist reader: subckts, instances, flattening to kit devices.

Used to find every kit device's terminal nets as ngspice names them (for the oxide-stress
check), to count devices, and to compare the two netlist writers.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

DEVICE_PREFIX = "sky130_fd_pr__"
TERMS = {"nfet": ("d", "g", "s", "b"), "pfet": ("d", "g", "s", "b"), "cap": ("c0", "c1"), "res": ("p", "n", "b")}


@dataclass
class Inst:
    name: str
    nets: list[str]
    cell: str
    params: dict = field(default_factory=dict)


@dataclass
class Subckt:
    name: str
    ports: list[str]
    insts: list[Inst] = field(default_factory=list)


def _lines(text: str):
    buf = None
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if buf is not None:
                buf += " " + line[1:]
            continue
        if buf is not None:
            yield buf
        buf = line
    if buf is not None:
        yield buf


def parse(text: str) -> dict[str, Subckt]:
    subs: dict[str, Subckt] = {}
    cur = None
    for line in _lines(text):
        line = re.sub(r"\s*=\s*", "=", line)
        tok = line.split()
        key = tok[0].lower()
        if key == ".subckt":
            ports = [t for t in tok[2:] if "=" not in t]
            cur = Subckt(tok[1], ports)
            subs[tok[1]] = cur
        elif key == ".ends":
            cur = None
        elif cur is not None and key[0] == "x":
            pos = [t for t in tok[1:] if "=" not in t]
            params = dict(t.split("=", 1) for t in tok[1:] if "=" in t)
            cur.insts.append(Inst(tok[0], pos[:-1], pos[-1], params))
    return subs


def parse_file(path: Path) -> dict[str, Subckt]:
    return parse(Path(path).read_text())


def kind(cell: str) -> str | None:
    c = cell.lower()
    if not c.startswith(DEVICE_PREFIX):
        return None
    if "nfet" in c:
        return "nfet"
    if "pfet" in c:
        return "pfet"
    if "cap_mim" in c:
        return "cap"
    if "res_" in c:
        return "res"
    return "other"


@dataclass
class FlatDev:
    path: str  # hierarchical instance path, ngspice style (lower case)
    cell: str
    nets: dict  # terminal -> ngspice vector name of its net ("0" for ground)
    params: dict


def flatten(subs: dict[str, Subckt], top: str, prefix: str, portmap: dict[str, str],
            ground=("0", "vss", "gnd")) -> list[FlatDev]:
    """Flatten `top` instantiated as `prefix` (e.g. 'xdut') with ports mapped to top-level
    net names; internal nets are named '<prefix>.<net>' as ngspice does."""
    out: list[FlatDev] = []
    sc = subs[top]

    def name_of(local: str, pmap: dict, pre: str) -> str:
        if local in pmap:
            return pmap[local]
        return f"{pre}.{local}".lower()

    def walk(sc: Subckt, pmap: dict, pre: str):
        for inst in sc.insts:
            nets = [name_of(n, pmap, pre) for n in inst.nets]
            nets = ["0" if n.lower() in ground else n for n in nets]
            k = kind(inst.cell)
            ipath = f"{pre}.{inst.name}".lower()
            if k is not None:
                terms = TERMS.get(k, tuple(f"t{i}" for i in range(len(nets))))
                out.append(FlatDev(ipath, inst.cell, dict(zip(terms, nets)), inst.params))
            elif inst.cell in subs:
                child = subs[inst.cell]
                walk(child, dict(zip(child.ports, nets)), ipath)
            else:
                raise KeyError(f"{inst.cell}: neither a kit device nor a subckt of this netlist")

    walk(sc, {p: portmap.get(p, p).lower() for p in sc.ports}, prefix.lower())
    return out
