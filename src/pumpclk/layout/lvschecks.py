"""What netgen's comparison leaves open, checked on the two netlists LVS compares:

* port order: netgen matches a top cell's pins by name ("Cell pin lists are equivalent"), so two
  ports swapped in the extracted `.subckt` line pass it, while a block instantiated by position
  would be wired wrong. The extracted cell's port list must equal the schematic's, in order.
* unit arrays: netgen adds the widths of parallel devices (the kit's setup: parallel {w add},
  {l critical}) and compares the sum to 1 %. In an array of N identical units (the trim DAC's MPD,
  95 units) one unit drawn 1.5x wide moves the sum by 0.5/N and passes. Every unit of a schematic
  device with m > 1 is held to the unit's W and L here, within the setup's own tolerance.

Both read plain SPICE (the Hdl21 schematic netlist and Magic's `ext2spice lvs` output); nothing
here runs a tool. Each returns a list of problems, empty when the check holds; a netlist that
cannot be read raises LvsCheckError (the LVS gate then fails: a check that cannot run is no pass).
"""
from __future__ import annotations

import re
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from .. import spicenet

MOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")


class LvsCheckError(RuntimeError):
    """A netlist or the kit's setup that the checks cannot read."""


def subckt_ports(path: Path, top: str) -> list[str]:
    """The port list of `.subckt top` (continuation lines joined), in order."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise LvsCheckError(f"cannot read {path}: {e.strerror}") from None
    for line in spicenet._lines(text):
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == top.lower():
            return [t for t in tok[2:] if "=" not in t]
    raise LvsCheckError(f"{path}: no .subckt {top} line")


def port_order(schematic: list[str], layout: list[str]) -> list[str]:
    """Each position where the layout's port differs from the schematic's, in words."""
    out = []
    for i in range(max(len(schematic), len(layout))):
        s = schematic[i] if i < len(schematic) else "(none)"
        y = layout[i] if i < len(layout) else "(none)"
        if s != y:
            out.append(f"port {i + 1}: {s} in the schematic, {y} in the layout")
    return out


# ------------------------------------------------------------------------------ unit arrays
@dataclass(frozen=True)
class Mos:
    path: str      # instance path (for the report)
    model: str     # kit model name
    w: float       # width of one finger (um)
    l: float       # length (um)
    count: int     # fingers x m of this line
    m: int = 1     # the line's m (an array of m identical devices when > 1)
    d: str = ""
    g: str = ""
    s: str = ""
    b: str = ""


def _num(params: dict, key: str, path: str) -> float:
    if key not in params:
        raise LvsCheckError(f"{path}: no {key}=")
    v = params[key].strip("'\"")
    try:
        return float(v)
    except ValueError:
        raise LvsCheckError(f"{path}: {key}={v} is not a number") from None


def mos_devices(path: Path, top: str) -> list[Mos]:
    """Every nfet_01v8/pfet_01v8 under `top`, flattened: a subckt defined in the file is descended
    into (Magic names its device cells sky130_fd_pr__pfet_01v8_XXXX); a kit model is a device."""
    try:
        subs = spicenet.parse(Path(path).read_text())
    except OSError as e:
        raise LvsCheckError(f"cannot read {path}: {e.strerror}") from None
    low = {k.lower(): v for k, v in subs.items()}
    if top.lower() not in low:
        raise LvsCheckError(f"{path}: no .subckt {top}")
    out: list[Mos] = []

    def walk(sc, pmap: dict, pre: str, depth: int):
        if depth > 20:
            raise LvsCheckError(f"{path}: subckt nesting deeper than 20 at {pre}")
        for inst in sc.insts:
            nets = [pmap.get(n, f"{pre}/{n}") for n in inst.nets]
            ipath = f"{pre}/{inst.name}" if pre else inst.name
            child = low.get(inst.cell.lower())
            if child is not None:
                if len(child.ports) != len(nets):
                    raise LvsCheckError(f"{path}: {ipath} has {len(nets)} nets for {len(child.ports)} ports of "
                                        f"{child.name}")
                walk(child, dict(zip(child.ports, nets)), ipath, depth + 1)
                continue
            model = inst.cell.lower()
            if model not in MOS_MODELS:
                continue
            if len(nets) != 4:
                raise LvsCheckError(f"{path}: {ipath} ({model}) has {len(nets)} terminals, not 4")
            w, l = _num(inst.params, "w", ipath), _num(inst.params, "l", ipath)
            nf = int(round(_num(inst.params, "nf", ipath))) if "nf" in inst.params else 1
            m = int(round(_num(inst.params, "m", ipath))) if "m" in inst.params else 1
            if nf < 1 or m < 1 or w <= 0 or l <= 0:
                raise LvsCheckError(f"{path}: {ipath}: w={w} l={l} nf={nf} m={m}")
            out.append(Mos(ipath, model, w / nf, l, nf * m, m, *nets))

    sc = low[top.lower()]
    walk(sc, {p: p for p in sc.ports}, "", 0)
    return out


def _near(a: float, b: float, tol: float) -> bool:
    return abs(a - b) <= tol * abs(b) + 1e-9


def unit_arrays(schematic: list[Mos], layout: list[Mos], tol: float) -> tuple[list[str], str]:
    """Every unit of each schematic array (a MOS line with m > 1) held to the unit's W and L:
    (problems, a one-line summary). For each unit size (model, W, L) of an array, the fingers of
    that size within `tol` (relative, W and L) drawn in the layout must number the schematic's
    (all its devices, arrays or not); and every layout parallel group (same model, gate, body,
    drain/source pair) that holds such units holds nothing else, which names where a unit is off."""
    arrays = [d for d in schematic if d.m > 1]
    sizes: list[tuple[str, float, float]] = []
    for d in arrays:
        if not any(m == d.model and _near(d.w, w, 1e-6) and _near(d.l, l, 1e-6) for m, w, l in sizes):
            sizes.append((d.model, d.w, d.l))
    problems: list[str] = []
    checked = 0
    for model, w, l in sizes:
        def is_unit(x: Mos) -> bool:
            return x.model == model and _near(x.w, w, tol) and _near(x.l, l, tol)
        n_sch = sum(x.count for x in schematic if is_unit(x))
        n_lay = sum(x.count for x in layout if is_unit(x))
        names = ", ".join(f"{x.path} m={x.m}" for x in arrays if x.model == model and _near(x.w, w, 1e-6)
                          and _near(x.l, l, 1e-6))
        checked += n_lay
        if n_lay != n_sch:
            problems.append(f"{model} units W {w:g} L {l:g} (arrays {names}): {n_lay} drawn within "
                            f"{tol * 100:g} %, {n_sch} in the schematic")
        groups: dict = {}
        for x in layout:
            if x.model == model:
                groups.setdefault((x.g, x.b, frozenset((x.d, x.s))), []).append(x)
        for (g, b, ds), xs in sorted(groups.items(), key=lambda kv: (kv[0][0], kv[0][1], sorted(kv[0][2]))):
            if not any(is_unit(x) for x in xs):
                continue
            odd = [x for x in xs if not is_unit(x)]
            if odd:
                c = Counter((round(x.w, 4), round(x.l, 4)) for x in odd)
                what = "; ".join(f"{n} x W {ww:g} L {ll:g}" for (ww, ll), n in sorted(c.items()))
                problems.append(f"parallel group gate {g} body {b} drain/source {'/'.join(sorted(ds))}: "
                                f"{sum(x.count for x in xs if is_unit(x))} units W {w:g} L {l:g} and {what} "
                                f"({', '.join(x.path for x in odd[:4])})")
    summary = (f"{len(arrays)} arrays in {len(sizes)} unit size(s), {checked} drawn units held to their "
               f"schematic W and L within {tol * 100:g} %")
    return problems, summary


def kit_mos_tolerance(setup: Path) -> float:
    """The relative W and L tolerance that the kit's netgen setup gives nfet_01v8/pfet_01v8 (both
    must be the same single figure)."""
    try:
        text = Path(setup).read_text()
    except OSError as e:
        raise LvsCheckError(f"cannot read the netgen setup {setup}: {e.strerror}") from None
    vals = set()
    for block in re.split(r"\n\s*set devices \{\}", text):
        if re.search(r"lappend devices[^\n]*\bsky130_fd_pr__(n|p)fet_01v8\b(?!_)", block):
            for l_, w_ in re.findall(r"tolerance \{l ([0-9.eE+-]+)\} \{w ([0-9.eE+-]+)\}", block):
                vals |= {float(l_), float(w_)}
            for w_, l_ in re.findall(r"tolerance \{w ([0-9.eE+-]+)\} \{l ([0-9.eE+-]+)\}", block):
                vals |= {float(l_), float(w_)}
    if len(vals) != 1:
        raise LvsCheckError(f"{setup}: the MOS W/L tolerance is not one figure ({sorted(vals) or 'none found'})")
    return vals.pop()
