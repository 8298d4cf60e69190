"""Sign-off on a GDS: DRC (Magic full deck + KLayout sky130A_mr.drc), LVS (Magic extraction +
netgen), parasitic extraction (Magic). Every tool runs in a fresh process on the GDS it is given,
so a planted fault in a GDS is seen exactly as the tools see it.

    python -m pumpclk.layout.signoff drc --gds build/gds/pump.gds [--top pump]
    python -m pumpclk.layout.signoff lvs --gds build/gds/pump.gds [--netlist build/netlist/pump.spice]
    python -m pumpclk.layout.signoff pex --gds build/gds/pump.gds [--out build/pex/pump.spice]
Exit status 0 only when the check passes.
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from .. import kit
from . import lvschecks
from .magic import rcfile

ROOT = Path(__file__).resolve().parents[3]


def _magic(tcl: str, cwd: Path, name: str) -> str:
    cwd.mkdir(parents=True, exist_ok=True)
    script = cwd / f"{name}.tcl"
    script.write_text(tcl + "\nquit -noprompt\n")
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile()), script.name],
                       cwd=cwd, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    out = p.stdout + p.stderr
    (cwd / f"{name}.log").write_text(out)
    if p.returncode != 0:
        raise RuntimeError(f"magic {name} failed (rc {p.returncode}); see {cwd / (name + '.log')}")
    bad = [ln.strip() for ln in out.splitlines() if ln.startswith(GDS_ERROR) or "Error while reading cell" in ln]
    if bad:
        # a GDS that does not read (empty, truncated, garbled, without the top cell): Magic goes on
        # with an empty or partial cell, whose DRC finds nothing
        raise GdsError(f"magic {name}: the GDS does not read: {bad[0].removeprefix(GDS_ERROR).strip()}")
    return out


class GdsError(RuntimeError):
    """A GDS that Magic cannot read whole."""


GDS_ERROR = "PUMPCLK_GDS_ERROR:"


def _gds_read(gds: Path, top: str) -> str:
    return "\n".join([
        "crashbackups stop",
        "drc off",
        "gds readonly true",
        f"gds read {gds.resolve()}",
        # the top cell must be among the cells read: `load` of a missing one makes a new, empty cell
        f"if {{[lsearch -exact [cellname list allcells] {top}] < 0}} "
        f"{{puts \"{GDS_ERROR} no cell {top} in {gds.name}\"; quit -noprompt}}",
        f"load {top}",
        "select top cell",
    ])


def magic_bbox(gds: Path, top: str, work: Path) -> tuple[float, float]:
    """Width and height (um) of the top cell's bounding box as Magic reads the GDS: the second
    measurement of the area (the first is KLayout's, layout/geom.py)."""
    tcl = _gds_read(gds, top) + "\nset bb [box values]\nputs \"BBOX $bb SCALE [cif scale out]\""
    out = _magic(tcl, work, "bbox")
    m = re.search(r"^BBOX (\S+) (\S+) (\S+) (\S+) SCALE (\S+)", out, re.M)
    if not m:
        raise RuntimeError(f"magic printed no bounding box; see {work / 'bbox.log'}")
    x0, y0, x1, y1, sc = (float(v) for v in m.groups())
    return (x1 - x0) * sc, (y1 - y0) * sc


def threads() -> int:
    """CPUs this process may use (CI runners may have 2), at most 8."""
    try:
        n = len(os.sched_getaffinity(0))
    except AttributeError:
        n = os.cpu_count() or 1
    return max(1, min(n, 8))


# ---------------------------------------------------------------------------------- DRC
def magic_drc_tcl(gds: Path, top: str, report: Path) -> str:
    # the box grown past the cell: with the box on the cell's own bounding box, a met1 wire one
    # grid step too narrow along that edge went unreported (tests: layout/gates.py)
    return _gds_read(gds, top) + f"""
box grow c 2um
drc style drc(full)
drc euclidean on
drc on
drc check
drc catchup
set r [drc listall why]
set f [open {report.resolve()} w]
set total 0
foreach {{why boxes}} $r {{
    set n [llength $boxes]
    incr total $n
    puts $f "$n\\t$why"
    foreach b [lrange $boxes 0 4] {{ puts $f "\\t$b" }}
}}
puts $f "TOTAL $total"
close $f
"""


def klayout_drc_cmd(gds: Path, top: str, report: Path) -> list[str]:
    deck = kit.root() / "libs.tech/klayout/drc/sky130A_mr.drc"
    return ["klayout", "-b", "-r", str(deck), "-rd", f"input={gds.resolve()}", "-rd", f"top_cell={top}",
            "-rd", f"report={report.resolve()}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
            "-rd", f"thr={threads()}"]


def klayout_count(lyrdb: Path) -> tuple[int, dict]:
    """Items per category of a KLayout report database."""
    import xml.etree.ElementTree as ET
    try:
        root = ET.parse(lyrdb).getroot()
    except (ET.ParseError, OSError) as e:
        raise ValueError(f"{lyrdb.name}: {e}") from None
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise ValueError(f"{lyrdb.name}: not a KLayout report with its categories and items sections")
    per: dict[str, int] = {}
    items = root.find("items")
    for it in items:
        cat = (it.findtext("category") or "?").strip("'")
        per[cat] = per.get(cat, 0) + 1
    return sum(per.values()), per


def drc(gds: Path, top: str, work: Path) -> int:
    work.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    kl_report = work / f"{top}_klayout.lyrdb"
    mg_report = work / f"{top}_magic_drc.txt"
    for f in (kl_report, mg_report):
        f.unlink(missing_ok=True)
    kl = subprocess.Popen(klayout_drc_cmd(gds, top, kl_report), cwd=work, stdout=open(work / "klayout_drc.log", "w"),
                          stderr=subprocess.STDOUT)
    ok = True
    try:
        _magic(magic_drc_tcl(gds, top, mg_report), work, "magic_drc")
    except GdsError as e:
        print(f"drc: magic could not check: {e}")
        ok = False
    t_mg = time.time() - t0
    kl.wait()
    t_kl = time.time() - t0
    txt = mg_report.read_text() if mg_report.exists() else ""
    m = re.search(r"^TOTAL (\d+)$", txt, re.M)
    if ok and m:
        n_mg = int(m.group(1))
        print(f"drc: magic drc(full): {n_mg} error boxes ({t_mg:.1f} s)")
        for line in txt.splitlines():
            if not line.startswith("TOTAL"):
                print(f"drc:   {line}")
        if n_mg != 0:
            ok = False
    elif ok:
        print(f"drc: magic wrote no error count (report {mg_report})")
        ok = False
    if kl.returncode != 0 or not kl_report.exists():
        print(f"drc: klayout failed (rc {kl.returncode}); see {work / 'klayout_drc.log'}")
        ok = False
    else:
        try:
            n_kl, per = klayout_count(kl_report)
        except ValueError as e:
            print(f"drc: klayout's report cannot be read: {e}")
            ok = False
        else:
            print(f"drc: klayout sky130A_mr.drc feol+beol+offgrid: {n_kl} errors ({t_kl:.1f} s)")
            for k, v in sorted(per.items()):
                print(f"drc:   {v}\t{k}")
            if n_kl != 0:
                ok = False
    print(f"drc: {'PASS' if ok else 'FAIL'} ({time.time() - t0:.1f} s wall)")
    return 0 if ok else 1


# ---------------------------------------------------------------------------------- LVS
def extract_tcl(gds: Path, top: str, out: Path) -> str:
    return _gds_read(gds, top) + f"""
extract path {out.parent.resolve()}/ext
extract unique
extract all
ext2spice lvs
ext2spice -p {out.parent.resolve()}/ext -o {out.resolve()}
"""


def lvs(gds: Path, top: str, netlist: Path, work: Path) -> int:
    t0 = time.time()
    (work / "ext").mkdir(parents=True, exist_ok=True)
    lay = work / f"{top}_lvs.spice"
    lay.unlink(missing_ok=True)
    _magic(extract_tcl(gds, top, lay), work, "extract")
    t_ext = time.time() - t0
    setup = kit.root() / "libs.tech/netgen/sky130A_setup.tcl"
    report = work / f"{top}_lvs.out"
    report.unlink(missing_ok=True)
    p = subprocess.run(["netgen", "-batch", "lvs", f"{lay.resolve()} {top}", f"{netlist.resolve()} {top}",
                        str(setup), str(report.resolve())], cwd=work, capture_output=True, text=True)
    (work / "netgen.log").write_text(p.stdout + p.stderr)
    rep = report.read_text() if report.exists() else ""
    ok = True
    why = []
    if "Final result: Circuits match uniquely." not in rep:
        ok, _ = False, why.append("circuits do not match uniquely")
    if re.search(r"property error|Property errors were found", rep, re.I):
        ok, _ = False, why.append("property errors")
    if "Cell pin lists are equivalent" not in rep and "Cell pin lists for" not in rep:
        ok, _ = False, why.append("pins not matched")
    if re.search(r"pin lists? (are|is) not equivalent|Top level cell failed pin matching", rep, re.I):
        ok, _ = False, why.append("pin mismatch")
    for line in rep.splitlines():
        if "Number of devices" in line or "Number of nets" in line or line.startswith("Final result"):
            print(f"lvs:   {line.strip()}")
    # what netgen leaves open (layout/lvschecks.py): the port order, every unit of an array
    try:
        order = lvschecks.port_order(lvschecks.subckt_ports(netlist, top), lvschecks.subckt_ports(lay, top))
        tol = lvschecks.kit_mos_tolerance(setup)
        units, summary = lvschecks.unit_arrays(lvschecks.mos_devices(netlist, top),
                                               lvschecks.mos_devices(lay, top), tol)
    except lvschecks.LvsCheckError as e:
        order, units, summary = [], [], ""
        ok, _ = False, why.append(f"port order and unit arrays not checked: {e}")
    else:
        print(f"lvs:   port order: {'the schematic order' if not order else '; '.join(order)}")
        print(f"lvs:   unit arrays: {summary}" + ("" if not units else ": " + "; ".join(units)))
        if order:
            ok, _ = False, why.append("port order differs from the schematic's (" + "; ".join(order) + ")")
        if units:
            ok, _ = False, why.append("array units off their schematic W/L")
    print(f"lvs: extraction {t_ext:.1f} s, netgen {time.time() - t0 - t_ext:.1f} s; report {report}")
    print(f"lvs: {'PASS' if ok else 'FAIL: ' + ', '.join(why)}")
    return 0 if ok else 1


# ---------------------------------------------------------------------------------- PEX
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("what", choices=["drc", "lvs", "pex"])
    ap.add_argument("--gds", type=Path, default=ROOT / "build/gds/pump.gds")
    ap.add_argument("--top", default="pump")
    ap.add_argument("--netlist", type=Path, default=ROOT / "build/netlist/pump.spice")
    ap.add_argument("--work", type=Path, default=None)
    ap.add_argument("--out", type=Path, default=ROOT / "build/pex/pump.spice")
    ap.add_argument("--kinds", default="rc,c",
                    help="pex: extractions to write (rc: R+C and its reduction, the simulation netlist; c: C only; "
                         "rcfull: R on every net, a reference ~20x slower to simulate)")
    a = ap.parse_args(argv)
    try:
        kit.root()
    except kit.KitError as e:
        print(f"{a.what}: error: {e}", file=sys.stderr)
        return 2
    if not a.gds.exists():
        print(f"{a.what}: no GDS at {a.gds}", file=sys.stderr)
        return 2
    work = a.work or ROOT / "build" / a.what / a.gds.stem
    if a.what == "drc":
        return drc(a.gds, a.top, work)
    if a.what == "lvs":
        try:
            return lvs(a.gds, a.top, a.netlist, work)
        except GdsError as e:
            print(f"lvs: FAIL: {e}")
            return 1
    from .pex import pex, variants
    kinds = tuple(k.strip() for k in a.kinds.split(","))
    bad = [k for k in kinds if k not in variants(a.out)]
    if bad:
        print(f"pex: unknown kind {bad[0]!r}; one of {', '.join(variants(a.out))}", file=sys.stderr)
        return 2
    return pex(a.gds, a.top, a.out, work, kinds=kinds)


if __name__ == "__main__":
    sys.exit(main())
