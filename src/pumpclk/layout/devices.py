"""Kit devices of the netlist -> Magic gencell cells, and the geometry the router needs.

Every device of the flattened schematic becomes one or more layout instances:
  * MOS: one gencell instance with the netlist's nf (gencell w is per finger). Where the kit
    generator staggers the gate contacts (short L with several fingers), the device is drawn
    as nf single-finger instances instead; netgen merges parallel fingers, so LVS still
    compares the schematic's W, L and nf.
  * res_high_po: one gencell instance, no guard ring (the row's tap strip ties the substrate).
  * cap_mim_m3_1: one gencell instance per plate (see mim.py).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from .. import spicenet
from .magic import read_mag, run_magic, um

MOS_GEN = dict(guard=0, topc=1, botc=0)
RES_GEN = dict(guard=0)


def _fmt(v) -> str:
    if isinstance(v, float):
        return f"{v:.6g}"
    return str(v)


@dataclass
class Dev:
    """One layout instance of a kit device."""
    name: str          # flat schematic path, plus .fN when split into fingers
    kind: str          # 'n' 'p' 'r' 'c'
    cell: str          # kit device name
    gen: dict          # gencell parameters
    nets: dict         # terminal -> flat net name
    block: str         # top-level instance it belongs to (bias, osc, clk, dbl)
    local: str = ""    # device name inside its block (M14, RD1_0, ...)
    key: str = ""      # gencell parameter key (cells are shared between equal devices)
    fp: "Footprint | None" = None

    def __post_init__(self):
        txt = self.cell + " " + " ".join(f"{k} {_fmt(v)}" for k, v in sorted(self.gen.items()))
        self.key = txt


def _num(params: dict, k: str) -> float:
    v = params[k].strip("'\"")
    return float(v)


def from_netlist(path: Path, top: str = "pump", substrate: str = "VSS") -> tuple[list[Dev], list[str]]:
    """Flat layout devices of subckt `top` and its port list (SPICE order)."""
    subs = spicenet.parse_file(path)
    ports = subs[top].ports
    flat = spicenet.flatten(subs, top, "", {p: p for p in ports}, ground=())
    upper = {p.lower(): p for p in ports}
    devs: list[Dev] = []
    for fd in flat:
        path_ = fd.path.lstrip(".")
        parts = path_.split(".")
        block = (parts[0][1:] if parts[0].startswith("x") else parts[0]) if len(parts) > 1 else top
        local = parts[-1][1:] if parts[-1].startswith("x") else parts[-1]
        nets = {t: upper.get(n, n.lstrip(".")) for t, n in fd.nets.items()}
        k = spicenet.kind(fd.cell)
        if k in ("nfet", "pfet"):
            w, l, nf = _num(fd.params, "w"), _num(fd.params, "l"), int(_num(fd.params, "nf"))
            m = int(_num(fd.params, "m")) if "m" in fd.params else 1
            gen = dict(MOS_GEN, w=round(w / nf, 4), l=l, nf=nf)
            if k == "nfet" and nets["b"] != substrate:
                # isolated p-well (inside deep n-well): the generator's own tap ring and p-well
                # make the body a node of the cell, joined to the row's p-well and its tap
                gen["guard"] = 1
            if m > 1 and nf > 1:
                raise ValueError(f"{path_}: m={m} with nf={nf} is not supported by the layout generator")
            # m > 1 (the trim DAC's units): m identical devices, named as fingers (.f<k>)
            for i in range(m):
                devs.append(Dev(path_ + (f".f{i}" if m > 1 else ""), k[0], fd.cell, gen, nets, block, local))
        elif k == "res":
            gen = dict(RES_GEN, l=_num(fd.params, "l"))
            devs.append(Dev(path_, "r", fd.cell, gen, nets, block, local))
        elif k == "cap":
            gen = dict(w=_num(fd.params, "w"), l=_num(fd.params, "l"))
            devs.append(Dev(path_, "c", fd.cell, gen, nets, block, local))
        else:
            raise ValueError(f"{path_}: device {fd.cell} has no layout generator")
    return devs, ports


def split_count(d: Dev) -> int:
    """Single-finger units of a device split for matching."""
    return d.gen.get("nf", 1)


def split_fingers(d: Dev) -> list[Dev]:
    """nf single-finger copies of a MOS device (same W per finger, same L)."""
    out = []
    for i in range(d.gen["nf"]):
        g = dict(d.gen, nf=1)
        out.append(Dev(f"{d.name}.f{i}", d.kind, d.cell, g, dict(d.nets), d.block, d.local))
    return out


# ----------------------------------------------------------------------------- footprints
@dataclass
class Footprint:
    """Geometry of one generated cell that placement and routing use (cell coordinates)."""
    cell: str                      # Magic cell name
    bbox: tuple                    # of the drawn layers (not the checkpaint)
    kind: str
    diff: tuple | None = None      # MOS diffusion extent (x0, y0, x1, y1)
    strips: list = field(default_factory=list)   # MOS: S/D met1 strips (x0,y0,x1,y1), left to right
    pads: list = field(default_factory=list)     # MOS: gate met1 pads, left to right
    staggered: bool = False        # MOS: some gate contacts below the diffusion
    ends: list = field(default_factory=list)     # res: the two met1 end pads (top, bottom)
    rects: dict = field(default_factory=dict)
    core: tuple = (0, 0, 0, 0)     # bbox without wells


def _union(rs):
    return (min(r[0] for r in rs), min(r[1] for r in rs), max(r[2] for r in rs), max(r[3] for r in rs))


def _touch(a, b, g=0):
    return a[0] - g <= b[2] and b[0] - g <= a[2] and a[1] - g <= b[3] and b[1] - g <= a[3]


def _shapes(rs):
    """Group rectangles of one layer into connected shapes (bounding boxes)."""
    groups: list[list] = []
    for r in rs:
        hit = [g for g in groups if any(_touch(r, q) for q in g)]
        merged = [r]
        for g in hit:
            merged += g
            groups.remove(g)
        groups.append(merged)
    return [_union(g) for g in groups]


def footprint(magfile: Path, kind: str) -> Footprint:
    rects, props = read_mag(magfile)
    draw = [r for l, rs in rects.items() for r in rs]
    fp = Footprint(magfile.stem, _union(draw), kind, rects=rects)
    fp.core = _union([r for l, rs in rects.items() if l not in ("nwell", "pwell", "dnwell") for r in rs])
    m1 = _shapes(rects.get("metal1", []))
    if kind in ("n", "p"):
        dl = "ndiff" if kind == "n" else "pdiff"
        dev = "nmos" if kind == "n" else "pmos"
        fp.diff = _union(rects[dl] + rects[dev])
        cl = "ndiffc" if kind == "n" else "pdiffc"
        conts = sorted(_shapes(rects[cl]))
        fp.strips = sorted(_union([s for s in m1 if _touch(s, c)]) for c in conts)
        pcs = _shapes(rects["polycont"])
        fp.staggered = any(p[3] < fp.diff[1] for p in pcs)
        fp.pads = sorted(_union([s for s in m1 if _touch(s, p)]) for p in pcs if p[1] > fp.diff[3])
    elif kind == "r":
        xs = _shapes(rects["xpolycontact"])
        ends = sorted(xs, key=lambda r: -r[1])
        fp.ends = [_union([s for s in m1 if _touch(s, e)]) for e in ends]
    return fp


def prepare(devs: list[Dev], workdir: Path, split: set[str] = frozenset()) -> list[Dev]:
    """Generate every device; devices named in `split` (units of matched groups) and devices
    whose generator staggers the gate contacts are drawn as single fingers. Returns the final
    list of layout instances (footprints attached)."""
    pre = []
    for d in devs:
        pre += split_fingers(d) if d.name in split and d.gen.get("nf", 1) > 1 else [d]
    devs = pre
    generate(devs, workdir / "pass1")
    out = []
    for d in devs:
        if d.kind in "np" and d.fp.staggered and d.gen["nf"] > 1:
            out += split_fingers(d)
        else:
            out.append(d)
    generate(out, workdir)
    for d in out:
        if d.kind in "np" and d.fp.staggered:
            raise ValueError(f"{d.name}: staggered gate contacts even as a single finger")
    return out


def generate(devs: list[Dev], workdir: Path) -> dict[str, Footprint]:
    """One magic::gencell per distinct parameter set (one Magic run); attach footprints."""
    workdir.mkdir(parents=True, exist_ok=True)
    keys = {}
    for d in devs:
        keys.setdefault(d.key, d)
    lines = ["load devlib -silent", "box values 0 0 0 0"]
    inst = {}
    for i, (key, d) in enumerate(keys.items()):
        inst[key] = f"dev{i}"
        args = " ".join(f"{k} {_fmt(v)}" for k, v in d.gen.items())
        lines.append(f"magic::gencell sky130::{d.cell} dev{i} {args}")
    lines += ["writeall force", "quit -noprompt"]
    tcl = workdir / "gencells.tcl"
    for old in workdir.glob("*.mag"):
        old.unlink()
    tcl.write_text("\n".join(lines) + "\n")
    run_magic(tcl, workdir, workdir / "gencells.log")
    uses = {}
    cur = None
    for line in (workdir / "devlib.mag").read_text().splitlines():
        if line.startswith("use "):
            _, cell, name = line.split()
            uses[name] = cell
    fps = {}
    for key, i in inst.items():
        fps[key] = footprint(workdir / f"{uses[i]}.mag", keys[key].kind)
    for d in devs:
        d.fp = fps[d.key]
    return fps
