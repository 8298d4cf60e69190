"""Parasitic extraction of one cell's GDS (e.g. the capacitor tile), as pex.py does for the pump:
the GDS is flattened in Magic, then each extraction runs in a fresh process on the saved flat cell.

    python -m pumpclk.layout.cellpex --gds build/gds/captile.gds --top captile --out build/pex/captile.spice
                                     [--netlist build/netlist/captile.spice] [--substrate 0] [--no-ac]
                                     [--no-r VDD,VSS] [--reduce] [--as-block osc]

  <out>               C only (`ext2spice cthresh 0`; identical parallel devices merged into m)
  <out stem>_rc.spice R+C (ext2sim + extresist on every net but --no-r's; extresist's double-counted
                      coupling capacitance undone, pex.fix_coupling), checked per net against the
                      C-only one. With --reduce: its wire network reduced as pex.py reduces the
                      pump's (reduce.py: TICER elimination of the sub-ps wire nodes, exact at DC;
                      identical parallel devices merged into m); the R+C netlist as extracted is
                      then <work>/rc/<top>_rc_extracted.spice.
Both have the top subckt `<top>` with the schematic's pins in the schematic's order (from
--netlist, else blocks/captile.PINS for captile*, else Magic's port order), and Magic's substrate
node (VSUBS) renamed to --substrate: the global ground `0` by default (captile: every bench grounds
the substrate), or a pin of the cell whose taps tie the substrate (VSS of a block of the pump laid
out alone, wfg and trimdac: `--substrate VSS`). A block of the pump (--as-block osc / trim) is
extracted as pex.py extracts the pump: no resistance on pex.NO_R_NETS (its supplies; the trim
DAC's unit nets), renamed to the cell's nets (trim_pt -> pt, ib4 -> IB4), and --reduce. Magic's
metal4/metal3 capacitance inside each MIM plate (already in the device model) is removed as in
pex.py (pex.mim_artifact, pex.fix_mim). Device lines are the kit's subcircuits, for use with
`.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice <corner>`.

For a two-pin cell (a capacitor: pins A B, e.g. captile T P) an ngspice AC check (tt, 1 MHz, A at
DC 1.62 V, B at 0 V) of the schematic and of both extractions prints C(A-B), and for the
extractions C(A-ground) and C(B-ground), with the other pin tied to 0 V (AC) and, for A, floating.
"""
from __future__ import annotations

import argparse
import math
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from .. import kit
from ..sim import write_spiceinit
from . import reduce as rc_reduce
from .pex import (MAX_DEGREE, R_SHORT, TAU_MAX, _net, _val, c_only_tcl, clean, compare_caps, fix_coupling,
                  fix_mim, flatten_tcl, mim_artifact, mim_sizes, net_caps, rc_tcl, rename_top)
from .signoff import GdsError, _magic

ROOT = Path(__file__).resolve().parents[3]
CORNER = "tt"
AC_FREQ = 1e6
AC_VDC = 1.62


def _ports(text: str, top: str) -> list[str]:
    for line in _joined(text):
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == top.lower():
            return [t for t in tok[2:] if "=" not in t]
    raise ValueError(f"no .subckt {top}")


def _joined(text: str) -> list[str]:
    out: list[str] = []
    for ln in text.splitlines():
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:]
        else:
            out.append(ln)
    return out


def set_pins(text: str, top: str, pins: list[str], substrate: str) -> str:
    """The .subckt line of `top` with exactly `pins` in that order: the substrate node is never a
    pin (it is the global ground inside); a pin Magic did not write is an error."""
    lines = text.splitlines()
    for i, line in enumerate(lines):
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == top:
            j = i + 1
            have = tok[2:]
            while j < len(lines) and lines[j].startswith("+"):
                have += lines[j][1:].split()
                j += 1
            missing = [p for p in pins if p not in have]
            if missing:
                raise ValueError(f"cellpex: pins {missing} not in the extracted subckt ({have})")
            extra = [p for p in have if p not in pins and p != substrate]
            if extra:
                raise ValueError(f"cellpex: the extracted subckt has pins {extra} the schematic has not")
            lines[i:j] = [f".subckt {top} {' '.join(pins)}"]
            return "\n".join(lines) + "\n"
    raise ValueError(f"cellpex: no .subckt {top} in the extracted netlist")


def pin_order(top: str, netlist: Path | None, text: str) -> list[str]:
    if netlist is not None:
        return _ports(Path(netlist).read_text(), top)
    if top.startswith("captile"):
        from ..blocks.captile import PINS
        return list(PINS)
    return _ports(text, top)


def block_no_r(block: str, netlist: Path, top: str) -> tuple[str, ...]:
    """pex.NO_R_NETS (the pump's nets extracted without resistance, layout label names) for the
    pump's block `block` laid out alone as `top`: the block's nets lose their label prefix
    (trim_pt -> pt), a pump net named as a port of the cell (case aside) becomes that port
    (ib4 -> IB4, VDD); nets of other blocks and names the cell does not have are left out."""
    from .pex import NO_R_NETS
    text = Path(netlist).read_text()
    ports = {p.lower(): p for p in _ports(text, top)}
    words = set(re.findall(r"[^\s=']+", text))
    out: list[str] = []
    for n in NO_R_NETS:
        if n.startswith(f"{block}_") and n[len(block) + 1:] in words:
            m = n[len(block) + 1:]
        elif n.lower() in ports:
            m = ports[n.lower()]
        else:
            continue
        if m not in out:
            out.append(m)
    return tuple(out)


def pex_cell(gds: Path, top: str, out: Path, work: Path, substrate: str = "0",
             netlist: Path | None = None, no_r: tuple = (), reduce: bool = False) -> dict:
    """Flat C-only (`out`) and R+C (`<out stem>_rc.spice`) extraction of `top` in `gds`; `no_r`:
    nets the R+C one leaves without resistance; `reduce`: its wire network reduced (reduce.py, as
    pex.py). Returns {'c': path, 'rc': path, 'removed_mim': {(a, b): F}, 'worst': (fraction, where),
    'ok': bool, 'counts': {kind: (R, C)}, 'reduced': stats line or None}."""
    t0 = time.time()
    work = Path(work)
    out = Path(out)
    work.mkdir(parents=True, exist_ok=True)
    out.parent.mkdir(parents=True, exist_ok=True)
    flat = f"{top}_flat"
    fdir = work / "flat"
    fdir.mkdir(exist_ok=True)
    (fdir / f"{flat}.mag").unlink(missing_ok=True)
    _magic(flatten_tcl(gds, top, flat), fdir, "flatten")
    if not (fdir / f"{flat}.mag").exists():
        raise RuntimeError(f"cellpex: flattening failed, see {fdir / 'flatten.log'}")
    paths = {"c": out, "rc": out.with_name(out.stem + "_rc.spice")}
    per_plate: dict = {}
    res: dict = {"c": paths["c"], "rc": paths["rc"], "removed_mim": {}, "counts": {}, "reduced": None}

    def head(what: str) -> str:
        return (f"* {top}: {what}; substrate node {substrate}; flat Magic extraction of {gds}\n"
                f"* use with .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice <corner>\n")

    for kind in ("c", "rc"):
        wd = work / kind
        wd.mkdir(exist_ok=True)
        shutil.copy(fdir / f"{flat}.mag", wd / f"{flat}.mag")
        raw = wd / f"{top}_raw.spice"
        raw.unlink(missing_ok=True)
        # R+C: extresist on every net (the capacitor tile has no supply mesh to leave out), or on
        # every net but `no_r` (a block's supplies, as pex.py)
        _magic(c_only_tcl(flat, raw) if kind == "c" else rc_tcl(flat, raw, tuple(no_r)), wd, f"pex_{kind}")
        text = rename_top(clean(raw.read_text(), substrate), flat, top)
        text = set_pins(text, top, pin_order(top, netlist, text), substrate)
        what = "C only" if kind == "c" else ("R+C (extresist on every net)" if not no_r else
                                             f"R+C (extresist on every net but {'/'.join(no_r)})")
        if kind == "rc":
            text, nfix = fix_coupling(text, substrate)
            what += f", coupling double count undone on {nfix} nets"
        if mim_sizes(text):
            need = mim_sizes(text) - set(per_plate)
            if need:
                per_plate.update(mim_artifact(need, work / "mimcal"))
            text, removed = fix_mim(text, per_plate)
            res["removed_mim"][kind] = removed
            what += ", MIM in-plate metal4/metal3 capacitance removed"
        if kind == "c":
            text, npar = rc_reduce.merge_parallel(text)
            what += f", {npar} identical parallel devices merged into m"
        if kind == "rc" and reduce:
            # as pex.py's simulation netlist: the sub-ps wire nodes eliminated, parallel devices merged
            full = wd / f"{top}_rc_extracted.spice"
            full.write_text(head(what + ", as extracted") + text)
            res["counts"]["rc_extracted"] = (len(re.findall(r"^R\S*\s", text, re.M)),
                                             len(re.findall(r"^C\S*\s", text, re.M)))
            res["rc_extracted"] = full
            text, st = rc_reduce.reduce(text, tau_max=TAU_MAX, max_degree=MAX_DEGREE, r_short=R_SHORT)
            text, npar = rc_reduce.merge_parallel(text)
            res["reduced"] = f"{st.line()}; {npar} identical parallel devices merged into m"
            what += f", wire network reduced (pumpclk.layout.reduce: {res['reduced']})"
        paths[kind].write_text(head(what) + text)
        res["counts"][kind] = (len(re.findall(r"^R\S*\s", text, re.M)), len(re.findall(r"^C\S*\s", text, re.M)))
    worst, at = compare_caps(paths["c"].read_text(), paths["rc"].read_text(), ground=substrate)
    if res.get("rc_extracted"):
        # the R+C netlist as extracted too (the reduction keeps every net's capacitance)
        w2, at2 = compare_caps(paths["c"].read_text(), res["rc_extracted"].read_text(), ground=substrate)
        if w2 > worst:
            worst, at = w2, f"{at2}, as extracted"
    res["worst"] = (worst, at)
    res["ok"] = worst < 0.01
    res["per_plate"] = per_plate
    res["t"] = time.time() - t0
    return res


# ------------------------------------------------------------------------------ AC check
AC_DECK = """* {title}
.lib {lib} {corner}
.include {net}
VA a 0 DC {va} AC {aa}
{vb}
XDUT a b {top}
.ac lin 1 {f} {f}
.control
run
{echo}
.endc
.end
"""


def ac_run(net: Path, top: str, work: Path, name: str, drive: str, other: str, f: float = AC_FREQ,
           vdc: float = AC_VDC) -> dict:
    """One AC point of the two-pin cell: `drive` 'a' or 'b' carries the AC source, `other`
    'tied' (its DC source, AC 0) or 'float' (a 1 Tohm resistor to ground). Returns the imaginary
    parts of the two sources' currents divided by 2 pi f (F)."""
    work.mkdir(parents=True, exist_ok=True)
    echo = ["let ia = imag(i(va))", "echo RESULT ia $&ia"]
    if other == "float":
        vb = "RB b 0 1e12"
    else:
        vb = f"VB b 0 DC 0 AC {1 if drive == 'b' else 0}"
        echo += ["let ib = imag(i(vb))", "echo RESULT ib $&ib"]
    deck = work / f"{name}.spice"
    deck.write_text(AC_DECK.format(title=f"{top}: AC {name}", lib=kit.root() / "libs.tech/combined/sky130.lib.spice",
                                   corner=CORNER, net=Path(net).resolve(), va=vdc, aa=1 if drive == "a" else 0,
                                   vb=vb, top=top, f=f, echo="\n".join(echo)))
    spinit = kit.root() / "libs.tech/ngspice/spinit"
    if spinit.exists():
        write_spiceinit(work, spinit)
    p = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True)
    txt = p.stdout + p.stderr
    (work / f"{name}.log").write_text(txt)
    got = dict(re.findall(r"RESULT (\S+) (\S+)", txt))
    if p.returncode != 0 or "ia" not in got or re.search(r"singular|no convergence|^error", txt, re.I | re.M):
        raise RuntimeError(f"cellpex: ngspice AC {name} failed, see {work / (name + '.log')}")
    w = 2 * math.pi * f
    return {k: float(v) / w for k, v in got.items()}


def ac_caps(net: Path, top: str, work: Path, full: bool = True) -> dict:
    """C(A-B) with B at 0 V; with full, also C(A-gnd), C(B-gnd) (other pin tied) and the
    capacitance seen at A with B floating. Sign convention: ngspice's source current flows from
    + through the source, so the current into the cell at A is -i(va)."""
    r = ac_run(net, top, work, "ab", "a", "tied")
    out = {"C_AB": r["ib"]}                       # the current A -> B leaves through VB: +i(vb)
    if full:
        out["C_A_total"] = -r["ia"]
        out["C_A0"] = -r["ia"] - r["ib"]
        rb = ac_run(net, top, work, "b", "b", "tied")
        out["C_BA"] = rb["ia"]
        out["C_B0"] = -rb["ib"] - rb["ia"]
        rf = ac_run(net, top, work, "afloat", "a", "float")
        out["C_A_floatB"] = -rf["ia"]
    return out


def line_caps(text: str, pins: list[str], ground: str = "0") -> dict:
    """Sum of the netlist's C lines: to ground per net, and between the two pins."""
    g, _ = net_caps(text, ground)
    a, b = pins
    ab = 0.0
    for m in re.finditer(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)", text, re.M):
        if {_net(m.group(1)), _net(m.group(2))} == {a, b}:
            ab += _val(m.group(3))
    return {"C_A0": g.get(a, 0.0), "C_B0": g.get(b, 0.0), "C_AB": ab}


def _ff(c: float) -> str:
    return f"{c * 1e12:.4f} pF" if abs(c) >= 1e-12 else f"{c * 1e15:.2f} fF"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--gds", type=Path, required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--out", type=Path, default=None, help="C-only netlist (default build/pex/<top>.spice)")
    ap.add_argument("--work", type=Path, default=None)
    ap.add_argument("--substrate", default="0")
    ap.add_argument("--netlist", type=Path, default=None,
                    help="schematic netlist: its pin order, and its AC figure "
                         "(default build/netlist/<top>.spice if it exists)")
    ap.add_argument("--no-ac", action="store_true", help="skip the ngspice AC check")
    ap.add_argument("--no-r", default=None, metavar="NETS",
                    help="comma-separated nets the R+C extraction leaves without resistance (default: none; "
                         "with --as-block: the pump's, pex.NO_R_NETS, renamed to the cell's nets)")
    ap.add_argument("--reduce", action="store_true",
                    help="reduce the R+C netlist's wire network (reduce.py, as pex.py does for the pump)")
    ap.add_argument("--as-block", default=None, metavar="BLOCK",
                    help="the cell is the pump's block BLOCK (osc, trim) laid out alone: extract it as pex.py "
                         "extracts the pump (no R on pex.NO_R_NETS renamed to the cell's nets, --reduce)")
    a = ap.parse_args(argv)
    try:
        kit.root()
    except kit.KitError as e:
        print(f"cellpex: error: {e}", file=sys.stderr)
        return 2
    if not a.gds.exists():
        print(f"cellpex: no GDS at {a.gds}", file=sys.stderr)
        return 2
    out = a.out or ROOT / f"build/pex/{a.top}.spice"
    work = a.work or ROOT / "build/pex" / f"{a.top}_work"
    sch = a.netlist or (ROOT / f"build/netlist/{a.top}.spice")
    sch = sch if sch.exists() else None
    no_r: tuple = ()
    if a.as_block:
        if sch is None:
            print("cellpex: --as-block needs the schematic netlist (--netlist)", file=sys.stderr)
            return 2
        no_r = block_no_r(a.as_block, sch, a.top)
    if a.no_r is not None:
        no_r = tuple(n for n in a.no_r.split(",") if n)
    try:
        r = pex_cell(a.gds, a.top, out, work, a.substrate, sch, no_r=no_r, reduce=a.reduce or bool(a.as_block))
    except (GdsError, ValueError, RuntimeError) as e:
        print(f"cellpex: FAIL: {e}")
        return 1
    if "rc_extracted" in r["counts"]:
        nr, nc = r["counts"]["rc_extracted"]
        print(f"cellpex: {r['rc_extracted']} (R+C as extracted{', no R on ' + '/'.join(no_r) if no_r else ''}): "
              f"{nr} resistors, {nc} capacitors")
    for kind in ("c", "rc"):
        nr, nc = r["counts"][kind]
        print(f"cellpex: {r[kind]}: {nr} resistors, {nc} capacitors")
    if r["reduced"]:
        print(f"cellpex: {r['rc'].name} reduced: {r['reduced']}")
    for kind, rm in r["removed_mim"].items():
        print(f"cellpex: {kind}: MIM in-plate metal4/metal3 capacitance removed: "
              + ", ".join(f"{x}-{y} {_ff(c)}" for (x, y), c in sorted(rm.items())))
    worst, at = r["worst"]
    print(f"cellpex: R+C vs C-only per-net capacitance: worst {100 * worst:.2f} % ({at}) "
          f"{'ok' if r['ok'] else 'MISMATCH'}")
    ok = r["ok"]
    text = r["c"].read_text()
    pins = _ports(text, a.top)
    if len(pins) == 2 and not a.no_ac:
        lc = line_caps(text, pins, a.substrate)
        A, Bn = pins
        print(f"cellpex: C-only netlist, C lines summed: {A}-{Bn} {_ff(lc['C_AB'])} (parasitic, devices apart), "
              f"{A}-gnd {_ff(lc['C_A0'])}, {Bn}-gnd {_ff(lc['C_B0'])}")
        print(f"cellpex: ngspice AC {CORNER}, {AC_FREQ / 1e6:g} MHz, {A} at DC {AC_VDC} V, {Bn} at 0 V "
              f"(.lib {kit.root() / 'libs.tech/combined/sky130.lib.spice'} {CORNER}):")
        rows = []
        if sch is not None:
            rows.append(("schematic", sch, False))
        rows += [("C-only", r["c"], True), ("R+C", r["rc"], True)]
        for label, net, full in rows:
            try:
                c = ac_caps(net, a.top, work / "ac" / label.replace("+", "").replace("-", ""), full)
            except RuntimeError as e:
                print(f"cellpex:   {label}: {e}")
                ok = False
                continue
            line = f"cellpex:   {label:9s} C({A}-{Bn}) {_ff(c['C_AB'])}"
            if full:
                line += (f"; C({A}-gnd) {_ff(c['C_A0'])}, C({Bn}-gnd) {_ff(c['C_B0'])} (other pin tied); "
                         f"at {A} with {Bn} floating {_ff(c['C_A_floatB'])}; C({Bn}-{A}) from {Bn} {_ff(c['C_BA'])}")
            print(line)
    print(f"cellpex: {'PASS' if ok else 'FAIL'} ({r['t']:.1f} s extraction)")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
