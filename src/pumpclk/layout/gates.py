"""The DRC and LVS gates at their edges: small cases one grid step (5 nm) past a rule, which the
checks must fail, and the same cases at the rule, which they must pass (`make gates`, in make test).

    python -m pumpclk.layout.gates [--work build/gates]

  DRC, for each routing and device layer the layout uses (li1, met1-met4, poly, diff, nwell, capm):
                a wire one grid step narrower than the layer's width rule and at it, two wires one
                grid step closer than its spacing rule and at it; met1/met2 enclosure of a via1 cut
                one grid step under the rule (via.4a, m2.4) and at it. Each deck (Magic drc(full),
                KLayout sky130A_mr.drc) must name the rule on the case past it and report 0 errors
                on the case at it. One case only Magic sees (a diffusion without a substrate tap
                within the latch-up distance, LU.2): the table says which deck saw it.
  MOS width     an nfet_01v8 drawn W = 0.42 um by the kit's generator against a schematic of
                W = 0.425 um (one grid step off, 1.2 %: netgen's W tolerance is 1 %): LVS fails
                on a property error with the topology matched; against W = 0.42 it passes

The DRC cases are drawn by a KLayout script (layout/drc_cells.py, shapes on the kit's GDS layers),
the LVS case by the project's Magic writer and the kit's device generator, into build/gates/,
never committed; the checks are the flow's own (layout/signoff.py drc and lvs). The same gates on
the real block are the planted faults of make faults (spacing, lvs_*). Exit status 0 only if every
case gives its expected verdict.
"""
from __future__ import annotations

import argparse
import contextlib
import io
import json
import re
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .devices import Dev, generate
from .magic import Mag, run_magic, um
from .signoff import drc, lvs, threads

ROOT = Path(__file__).resolve().parents[3]
STEP = 0.005      # the manufacturing grid (um)
W_DRAWN = 0.42    # the nfet of the LVS case (um; the kit's minimum)

# the kit's GDS layers (layer, datatype)
GDS = {"li1": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20), "poly": (66, 20),
       "diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20), "nwell": (64, 20), "capm": (89, 44),
       "licon": (66, 44), "via1": (68, 44)}
# layer: width rule, spacing rule (um), the wires' length and a comfortable width, and the names
# each deck gives the two rules (Magic's text, KLayout's category)
RULES = {
    "li1": (0.17, 0.17, 2.0, 0.5, ("(li.1)", "(li.3)"), ("li.1", "li.3")),
    "met1": (0.14, 0.14, 2.0, 0.5, ("(met1.1)", "(met1.2)"), ("m1.1", "m1.2")),
    "met2": (0.14, 0.14, 2.0, 0.5, ("(met2.1)", "(met2.2)"), ("m2.1", "m2.2")),
    "met3": (0.30, 0.30, 2.0, 0.8, ("(met3.1)", "(met3.2)"), ("m3.1", "m3.2")),
    "met4": (0.30, 0.30, 2.0, 0.8, ("(met4.1)", "(met4.2)"), ("m4.1", "m4.2")),
    "poly": (0.15, 0.21, 2.0, 0.5, ("(poly.1a)", "(poly.2)"), ("poly.1a", "poly.2")),
    "diff": (0.15, 0.27, 2.0, 0.5, ("(diff/tap.1)", "(diff/tap.3)"), ("difftap.1_a", "difftap.3")),
    "nwell": (0.84, 1.27, 5.0, 2.0, ("(nwell.1)", "(nwell.2a)"), ("nwell.1", "nwell.2a")),
    "capm": (1.0, 0.84, 3.0, 2.0, ("(capm.1)", "(capm.2a)"), ("capm.1", "capm.2a")),
}
VIA_ENCL = 0.055  # met1 and met2 enclosure of a via1 cut (via.4a, m2.4); 0.085 on two opposite sides (via.5a, m2.5)


def _tap(x: float, y: float, implant: str) -> list:
    """A 0.6 um tap at (x, y) in its implant, with a licon and li1 on it."""
    return [("tap", [(x, y, x + 0.6, y + 0.6)]), (implant, [(x - 0.13, y - 0.13, x + 0.73, y + 0.73)]),
            ("licon", [(x + 0.215, y + 0.215, x + 0.385, y + 0.385)]), ("li1", [(x + 0.1, y + 0.1, x + 0.5, y + 0.5)])]


def _around(layer: str, boxes: list, tap: bool = True) -> list:
    """What a shape needs around it to be legal alone: diffusion its implant and a substrate tap within
    the latch-up distance (unless tap=False), an n-well a pad at each shape's end holding a contacted
    n+ tap (nwell.4), a MIM plate its met3 bottom plate."""
    x0, y0 = min(b[0] for b in boxes), min(b[1] for b in boxes)
    x1, y1 = max(b[2] for b in boxes), max(b[3] for b in boxes)
    if layer == "diff":
        return [("nsdm", [(x0 - 0.5, y0 - 0.5, x1 + 0.5, y1 + 0.5)])] + (_tap(x1 + 2.0, y0, "psdm") if tap else [])
    if layer == "nwell":
        out = []
        for b in boxes:
            out += [("nwell", [(b[0], b[3], b[0] + 2.0, b[3] + 2.0)])] + _tap(b[0] + 0.7, b[3] + 0.7, "nsdm")
        return out
    if layer == "capm":
        return [("met3", [(x0 - 0.5, y0 - 0.5, x1 + 0.5, y1 + 0.5)])]
    return []


def _shapes(parts: list) -> list:
    merged: dict = {}
    for layer, boxes in parts:
        merged.setdefault(layer, []).extend(boxes)
    return [[*GDS[layer], [[round(v, 4) for v in b] for b in boxes]] for layer, boxes in merged.items()]


def drc_cases() -> list[dict]:
    """Every DRC case: name, the cell, its shapes, the expected verdict of each deck and the rule it
    must name (magic, klayout)."""
    out = []
    for layer, (w, s, ln, wide, mrule, krule) in RULES.items():
        for k, (rule, mr, kr) in enumerate((("width", mrule[0], krule[0]), ("spacing", mrule[1], krule[1]))):
            lim = w if k == 0 else s
            for tag, v in (("under", round(lim - STEP, 3)), ("at", lim)):
                boxes = [(0, 0, v, ln)] if k == 0 else [(0, 0, wide, ln), (wide + v, 0, 2 * wide + v, ln)]
                exp = "FAIL" if tag == "under" else "PASS"
                out.append(dict(name=f"{layer} {rule} {v:g} um (rule {lim:g})", top=f"g_{layer}_{rule}_{tag}",
                                shapes=_shapes([(layer, boxes)] + _around(layer, boxes)),
                                expect={"magic": exp, "klayout": exp}, rules={"magic": mr, "klayout": kr}))
    for tag, e in (("under", round(VIA_ENCL - STEP, 3)), ("at", VIA_ENCL)):
        # a met1/met2 wire 0.32 wide (0.085 on both sides of the cut) ending e beyond the cut
        cut, wire = (e, 0.085, e + 0.15, 0.235), (0, 0, 2.0, 0.32)
        exp = "FAIL" if tag == "under" else "PASS"
        out.append(dict(name=f"met1/met2 enclosure of via1 {e:g} um (rule {VIA_ENCL:g})", top=f"g_via1_encl_{tag}",
                        shapes=_shapes([("met1", [wire]), ("met2", [wire]), ("via1", [cut])]),
                        expect={"magic": exp, "klayout": exp}, rules={"magic": "(via.5a - via.4a)", "klayout": "via.4a"}))
    # only Magic's deck holds the latch-up distance: a diffusion with no substrate tap near it
    boxes = [(0, 0, 0.5, 2.0)]
    out.append(dict(name="diff with no substrate tap within 15 um (LU.2, Magic's deck only)", top="g_diff_notap",
                    shapes=_shapes([("diff", boxes)] + _around("diff", boxes, tap=False)),
                    expect={"magic": "FAIL", "klayout": "PASS"}, rules={"magic": "(LU.2)", "klayout": ""}))
    return out


def draw_drc(cases: list[dict], work: Path) -> None:
    """Every DRC case's GDS, drawn by one KLayout run (layout/drc_cells.py)."""
    work.mkdir(parents=True, exist_ok=True)
    for c in cases:
        c["gds"] = str((work / f"{c['top']}.gds").resolve())
        Path(c["gds"]).unlink(missing_ok=True)
    spec = work / "drc_cases.json"
    spec.write_text(json.dumps(cases))
    subprocess.run(["klayout", "-zz", "-rd", f"spec={spec}", "-r", str(ROOT / "layout" / "drc_cells.py")],
                   check=True, capture_output=True)
    missing = [c["top"] for c in cases if not Path(c["gds"]).exists()]
    if missing:
        raise RuntimeError(f"gates: KLayout drew no GDS for {missing[0]}")


def _gds(m: Mag, work: Path) -> Path:
    """Write the cell (and any device cells beside it) and stream it to GDS in Magic."""
    work.mkdir(parents=True, exist_ok=True)
    m.write(work / f"{m.name}.mag")
    tcl = work / "gds.tcl"
    tcl.write_text(f"crashbackups stop\ndrc off\nload {m.name}\ngds write {m.name}.gds\nquit -noprompt\n")
    run_magic(tcl, work, work / "gds.log")
    return work / f"{m.name}.gds"


def met1_width(work: Path, w_um: float) -> Path:
    """A met1 wire w_um wide, 2 um long, by the project's Magic writer (a GDS that reads)."""
    m = Mag(f"gate_met1_w{int(round(w_um * 1000))}")
    m.rect("metal1", 0, 0, um(w_um), um(2.0))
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


def lvs_cases() -> list[tuple]:
    return [(f"nfet W {W_DRAWN} drawn, {W_DRAWN + STEP:.3f} in the schematic", "FAIL", W_DRAWN + STEP),
            (f"nfet W {W_DRAWN} drawn, {W_DRAWN} in the schematic", "PASS", W_DRAWN)]


def deck_results(text: str) -> dict:
    """Each deck's error count and the rules it names, from signoff.drc's output: {deck: (count or
    None when the deck gave none, [rule lines])}."""
    mg = re.search(r"^drc: magic drc\(full\): (\d+) error boxes", text, re.M)
    kl = re.search(r"^drc: klayout sky130A_mr\.drc feol\+beol\+offgrid: (\d+) errors", text, re.M)
    lines = text.splitlines()
    out = {}
    for deck, m in (("magic", mg), ("klayout", kl)):
        if m is None:
            out[deck] = (None, [])
            continue
        i = next(k for k, ln in enumerate(lines) if ln == m.group(0) or ln.startswith(m.group(0)))
        rules = []
        for ln in lines[i + 1:]:
            r = re.match(r"drc:\s+(\d+)\t(.*)$", ln)
            if not r:
                if ln.startswith("drc:   \t"):
                    continue  # Magic's error boxes under its rule
                break
            rules.append(r.group(2).strip())
        out[deck] = (int(m.group(1)), rules)
    return out


def judge_drc(case: dict, work: Path) -> tuple[str, str, str]:
    """(actual, detail, expected): each deck's verdict against its own expectation; a deck that gives
    no count is an ERROR; a deck that fails a case without naming the case's rule is WRONG."""
    rc, text = _run(drc, Path(case["gds"]), case["top"], work / case["top"])
    got = deck_results(text)
    verdicts, notes = [], []
    for deck in ("magic", "klayout"):
        n, rules = got[deck]
        if n is None:
            return "ERROR", f"{deck} gave no error count", "-"
        v = "FAIL" if n > 0 else "PASS"
        named = case["rules"][deck]
        if v == "FAIL" and case["expect"][deck] == "FAIL" and not any(named in r for r in rules):
            return "ERROR", f"{deck} failed without naming {named}: {rules}", "-"
        verdicts.append(v)
        notes.append(f"{deck} {n}" + (f" ({'; '.join(rules)})" if rules else ""))
    seen = [d for d, v in zip(("magic", "klayout"), verdicts) if v == "FAIL"]
    want = [d for d in ("magic", "klayout") if case["expect"][d] == "FAIL"]

    def word(decks):
        return "PASS" if not decks else "FAIL" if len(decks) == 2 else f"FAIL ({decks[0]} only)"
    if rc != (1 if seen else 0):
        return "ERROR", f"drc exit {rc} against the decks' counts", word(want)
    return word(seen), "; ".join(notes), word(want)


def judge_lvs(case: tuple, work: Path) -> tuple[str, str, str]:
    """(actual, detail, expected). A LVS FAIL for the W case needs a property error with the topology
    matched."""
    name, expect, arg = case
    d = work / re.sub(r"[^a-z0-9.]+", "_", name.lower())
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
    dc = drc_cases()
    draw_drc(dc, a.work / "drc")
    lc = lvs_cases()
    # one process per case: each check's report is captured from its own stdout
    with ProcessPoolExecutor(max(1, min(len(dc) + len(lc), threads()))) as ex:
        fd = [ex.submit(judge_drc, c, a.work / "drc") for c in dc]
        fl = [ex.submit(judge_lvs, c, a.work) for c in lc]
        res = [("drc", c["name"], f.result()) for c, f in zip(dc, fd)] + \
              [("lvs", c[0], f.result()) for c, f in zip(lc, fl)]
    print("| case | check | expected | actual | verdict | detail |\n|---|---|---|---|---|---|")
    ok = True
    for check, name, (actual, detail, expect) in res:
        good = actual == expect
        ok &= good
        print(f"| {name} | {check} | {expect} | {actual} | {'ok' if good else 'WRONG'} | {detail} |")
    print(f"gates: {'every check gives its verdict at the edge' if ok else 'a check misjudged an edge case'} "
          f"({len(res)} cases, {time.time() - t0:.0f} s)")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
