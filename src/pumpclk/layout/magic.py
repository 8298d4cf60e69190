"""Running Magic in batch and reading/writing its .mag files.

Coordinates are Magic internal units (magscale 1 2 with the sky130A tech: 1 unit = 5 nm);
every number in this package is an integer in those units unless named *_um.
"""
from __future__ import annotations

import os
import subprocess
import time
from collections import defaultdict
from pathlib import Path

from .. import kit

UM = 200  # internal units per micrometre


def um(x: float) -> int:
    """Micrometres -> internal units (rounded to the 5 nm grid)."""
    return int(round(x * UM))


def pdk_root() -> Path:
    return kit.pdk_root()


def rcfile() -> Path:
    return kit.root() / "libs.tech/magic/sky130A.magicrc"


def run_magic(script: Path, cwd: Path, log: Path | None = None) -> str:
    """Run a Magic Tcl script in a fresh batch process; returns stdout+stderr."""
    cmd = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile()), str(Path(script).resolve())]
    t0 = time.time()
    p = subprocess.run(cmd, cwd=cwd, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    out = p.stdout + p.stderr
    if log is not None:
        log.write_text(out)
    if p.returncode != 0:
        raise RuntimeError(f"magic {script} failed (rc {p.returncode}), see {log}\n{out[-2000:]}")
    _ = time.time() - t0
    return out


def read_mag(path: Path) -> tuple[dict[str, list[tuple[int, int, int, int]]], dict[str, str]]:
    """Rectangles per layer and the string properties of a .mag file."""
    rects: dict[str, list] = defaultdict(list)
    props: dict[str, str] = {}
    layer = None
    for line in Path(path).read_text().splitlines():
        if line.startswith("<< "):
            layer = line[3:-3].strip()
            continue
        tok = line.split()
        if not tok:
            continue
        if tok[0] == "rect" and layer not in (None, "checkpaint"):
            rects[layer].append(tuple(int(t) for t in tok[1:5]))
        elif tok[0] == "string" and layer == "properties":
            props[tok[1]] = " ".join(tok[2:])
    return dict(rects), props


class Mag:
    """A cell written directly as a .mag file: paint rectangles and subcell uses."""

    # Contacts are written after plain layers so that they win where both are painted.
    ORDER = ["dnwell", "nwell", "pwell", "ndiff", "pdiff", "psubdiff", "nsubdiff", "poly",
             "locali", "metal1", "metal2", "metal3", "metal4", "metal5",
             "psubdiffcont", "nsubdiffcont", "ndiffc", "pdiffc", "polycont", "viali", "via1",
             "via2", "via3", "via4"]

    def __init__(self, name: str):
        self.name = name
        self.rects: dict[str, list] = defaultdict(list)
        self.uses: list[tuple] = []  # (cell, inst, transform(a..f), bbox)
        self.labels: list[tuple] = []  # (layer, x, y, text, port_index)

    def rect(self, layer: str, x0: int, y0: int, x1: int, y1: int):
        if x1 < x0:
            x0, x1 = x1, x0
        if y1 < y0:
            y0, y1 = y1, y0
        if x1 == x0 or y1 == y0:
            raise ValueError(f"{self.name}: empty {layer} rect {x0} {y0} {x1} {y1}")
        self.rects[layer].append((int(x0), int(y0), int(x1), int(y1)))

    def use(self, cell: str, inst: str, transform: tuple, bbox: tuple):
        self.uses.append((cell, inst, tuple(int(t) for t in transform), tuple(int(b) for b in bbox)))

    def label(self, layer: str, rect: tuple, text: str, port: int | None = None):
        self.labels.append((layer, tuple(int(v) for v in rect), text, port))

    def write(self, path: Path):
        out = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
        layers = [l for l in self.ORDER if l in self.rects] + \
                 sorted(l for l in self.rects if l not in self.ORDER)
        for l in layers:
            out.append(f"<< {l} >>")
            for r in self.rects[l]:
                out.append("rect %d %d %d %d" % r)
        for cell, inst, t, bb in self.uses:
            out.append(f"use {cell}  {inst}")
            out.append("timestamp 0")
            out.append("transform %d %d %d %d %d %d" % t)
            out.append("box %d %d %d %d" % bb)
        if self.labels:
            out.append("<< labels >>")
            for layer, (x0, y0, x1, y1), text, port in self.labels:
                out.append(f"rlabel {layer} {x0} {y0} {x1} {y1} 0 {text}")
                if port is not None:
                    out.append(f"port {port} nsew")
        out.append("<< end >>")
        Path(path).write_text("\n".join(out) + "\n")
