"""The DRC and LVS gates at their edges: small cases one grid step (5 nm) past a rule, which the
checks must fail, and the same cases at the rule, which they must pass (`make gates`, in make test).

    python -m pumpclk.layout.gates [--work build/gates]

  met1 width    a 2 um met1 wire 0.135 um wide (met1.1: 0.14 um): both DRC decks fail; 0.140 passes
  met1 spacing  two met1 wires 0.135 um apart (met1.2: 0.14 um): both decks fail; 0.140 passes
  MOS width     an nfet_01v8 drawn W = 0.42 um by the kit's generator against a schematic of
                W = 0.425 um (one grid step off, 1.2 %: netgen's W tolerance is 1 %): LVS fails
                on a property error with the topology matched; against W = 0.42 it passes

The cases are drawn here (the project's own Magic writer and the kit's device generator) into
build/gates/, never committed; the checks are the flow's own (layout/signoff.py drc and lvs).
Exit status 0 only if every case gives its expected verdict.
"""
from __future__ import annotations

import argparse
import contextlib
import io
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .devices import Dev, generate
from .magic import Mag, run_magic, um
from .signoff import drc, lvs, threads

ROOT = Path(__file__).resolve().parents[3]
MET1_W = 0.14     # met1.1 minimum width (um)
MET1_S = 0.14     # met1.2 minimum spacing (um)
STEP = 0.005      # the manufacturing grid (um)
W_DRAWN = 0.42    # the nfet of the LVS case (um; the kit's minimum)


def _gds(m: Mag, work: Path) -> Path:
    """Write the cell (and any device cells beside it) and stream it to GDS in Magic."""
    work.mkdir(parents=True, exist_ok=True)
    m.write(work / f"{m.name}.mag")
    tcl = work / "gds.tcl"
    tcl.write_text(f"crashbackups stop\ndrc off\nload {m.name}\ngds write {m.name}.gds\nquit -noprompt\n")
    run_magic(tcl, work, work / "gds.log")
    return work / f"{m.name}.gds"


def met1_width(work: Path, w_um: float) -> Path:
    m = Mag(f"gate_met1_w{int(round(w_um * 1000))}")
    m.rect("metal1", 0, 0, um(w_um), um(2.0))
    return _gds(m, work)


def met1_spacing(work: Path, s_um: float) -> Path:
    m = Mag(f"gate_met1_s{int(round(s_um * 1000))}")
    m.rect("metal1", 0, 0, um(0.5), um(2.0))
    m.rect("metal1", um(0.5 + s_um), 0, um(1.0 + s_um), um(2.0))
    return _gds(m, work)


def nfet_cell(work: Path) -> tuple[Path, Path]:
    """An nfet_01v8 W = W_DRAWN, L = 0.15 from the kit's generator (with its tap ring), its drain,
    source and gate brought out on met1 pads labelled D S G, the ring labelled B. Returns (gds,
    the device's .mag)."""
    d = Dev("m0", "n", "sky130_fd_pr__nfet_01v8", dict(w=W_DRAWN, l=0.15, nf=1, guard=1, topc=1, botc=0),
            {"d": "D", "g": "G", "s": "S", "b": "B"}, "gate")
    generate([d], work)
    fp = d.fp
    m = Mag("gate_nfet")
    m.use(fp.cell, "m0", (1, 0, 0, 0, 1, 0), fp.bbox)
    drop = um(0.6)
    order = {"D": 1, "G": 2, "S": 3, "B": 4}  # the port order of the schematic's subckt line
    for strip, name in zip(sorted(fp.strips), ("S", "D")):  # left strip source, right strip drain
        x0, y0, x1, y1 = strip
        m.rect("metal1", x0, y0 - drop, x1, y0)
        m.label("metal1", (x0, y0 - drop, x1, y0 - drop + um(0.2)), name, port=order[name])
    x0, y0, x1, y1 = fp.pads[0]
    m.rect("metal1", x0, y1, x1, y1 + um(0.4))
    m.label("metal1", (x0, y1 + um(0.2), x1, y1 + um(0.4)), "G", port=order["G"])
    ring = [r for r in fp.rects.get("locali", []) if r[2] <= fp.diff[0] - um(0.2)]
    if not ring:
        raise RuntimeError("gates: the generator drew no tap ring beside the device")
    x0, y0, x1, y1 = min(ring, key=lambda r: r[0])
    m.label("locali", (x0, y0, x1, y1), "B", port=order["B"])
    return _gds(m, work), work / f"{fp.cell}.mag"


def _schematic(path: Path, w_um: float) -> Path:
    path.write_text(f"* the LVS gate case: one nfet_01v8\n.subckt gate_nfet D G S B\n"
                    f"X0 D G S B sky130_fd_pr__nfet_01v8 w={w_um:g} l=0.15\n.ends\n")
    return path


def _run(fn, *args) -> tuple[int, str]:
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        rc = fn(*args)
    return rc, buf.getvalue()


def cases(work: Path) -> list[tuple]:
    """(case, check, expected verdict, the GDS maker, its argument)."""
    under = round(MET1_W - STEP, 3)
    s_under = round(MET1_S - STEP, 3)
    return [
        (f"met1 width {under} um", "drc", "FAIL", met1_width, under),
        (f"met1 width {MET1_W} um", "drc", "PASS", met1_width, MET1_W),
        (f"met1 spacing {s_under} um", "drc", "FAIL", met1_spacing, s_under),
        (f"met1 spacing {MET1_S} um", "drc", "PASS", met1_spacing, MET1_S),
        (f"nfet W {W_DRAWN} drawn, {W_DRAWN + STEP:.3f} in the schematic", "lvs", "FAIL", None, W_DRAWN + STEP),
        (f"nfet W {W_DRAWN} drawn, {W_DRAWN} in the schematic", "lvs", "PASS", None, W_DRAWN),
    ]


def judge(case: tuple, work: Path) -> tuple[str, str, str]:
    """(actual verdict, detail, expected). A DRC FAIL needs both decks to count the rule; a LVS
    FAIL for the W case needs a property error with the topology matched."""
    name, check, expect, maker, arg = case
    d = work / re.sub(r"[^a-z0-9.]+", "_", name.lower())
    if check == "drc":
        gds = maker(d, arg)
        rc, text = _run(drc, gds, gds.stem, d / "drc")
        mg = re.search(r"magic drc\(full\): (-?\d+) error boxes", text)
        kl = re.search(r"feol\+beol\+offgrid: (-?\d+) errors", text)
        nm, nk = (int(mg.group(1)) if mg else -1), (int(kl.group(1)) if kl else -1)
        rule = "met1.1" if "width" in name else "met1.2"
        krule = "m1.1" if "width" in name else "m1.2"
        if rc == 0 and nm == 0 and nk == 0:
            return "PASS", "magic 0, klayout 0", expect
        caught = nm > 0 and nk > 0 and rule in text and re.search(rf"\b{re.escape(krule)}\b", text)
        return ("FAIL" if caught else "ERROR"), f"magic {nm}, klayout {nk} ({rule}/{krule})", expect
    gds, _ = nfet_cell(d / "layout")
    rc, text = _run(lvs, gds, "gate_nfet", _schematic(d / "gate_nfet_sch.spice", arg), d / "lvs")
    last = text.strip().splitlines()[-1] if text.strip() else ""
    if rc == 0:
        return "PASS", last, expect
    prop = "property errors" in text and "do not match uniquely" not in text and "pin mismatch" not in text
    return ("FAIL" if prop else "ERROR"), last, expect


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--work", type=Path, default=ROOT / "build" / "gates")
    a = ap.parse_args(argv)
    t0 = time.time()
    cs = cases(a.work)
    # one process per case: each check's report is captured from its own stdout
    with ProcessPoolExecutor(max(1, min(len(cs), threads()))) as ex:
        res = list(ex.map(judge, cs, [a.work] * len(cs)))
    print("| case | check | expected | actual | verdict | detail |\n|---|---|---|---|---|---|")
    ok = True
    for (name, check, *_), (actual, detail, expect) in zip(cs, res):
        good = actual == expect
        ok &= good
        print(f"| {name} | {check} | {expect} | {actual} | {'ok' if good else 'WRONG'} | {detail} |")
    print(f"gates: {'every check gives its verdict at the edge' if ok else 'a check misjudged an edge case'} "
          f"({time.time() - t0:.0f} s)")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
