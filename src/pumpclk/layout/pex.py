"""Parasitic extraction of a GDS with Magic, flat (flatten, then ext2sim + extresist in a fresh
process), then an ngspice operating point of each extracted netlist with the benches' model library.
  <out>              the simulation netlist: <out>_rc.spice with its wire network reduced (reduce.py:
                     TICER elimination of the sub-ps wire nodes, exact at DC; ~5x fewer nodes)
  <out>_rc.spice     R+C without resistance on NO_R_NETS (VDD, VSS), as extracted (reference)
  <out>_c.spice      C only
  <out>_rcfull.spice R+C on every net (reference; ~20x slower to simulate)
Coupling capacitance double-counted by extresist is corrected (fix_coupling) and checked against
the C-only extraction. See layout/README.md for the numbers behind NO_R_NETS.

The top subckt keeps the contract pin order VDD VSS EN IREF ITUNE VOUT TRIM0.. whatever order Magic
writes. Deep n-well junction diodes are not extracted by Magic (see FLOW.md).
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import kit
from ..sim import write_spiceinit
from . import reduce as rc_reduce
from .signoff import _gds_read, _magic

from ..blocks.pump import PINS as PIN_ORDER   # VDD VSS EN IREF ITUNE VOUT TRIM0.. (the contract's order)
RES_TOL = 10   # extresist: nets whose resistive delay is below this tolerance keep a lumped node
# Nets extracted without resistance in the simulation netlist (C only). See layout/README.md for
# the numbers: the supply meshes are most of the resistors and change nothing measurable.
# (With MOS capacitors under the flying caps, doubler n_mosf > 0, the plate and top nodes p1, p2,
# dbl_t1, dbl_t2 get ~29k resistors of gate-poly and diffusion mesh: 5.5k nodes left after the
# reduction against 0.7k, every finger's terminals. Such a design would need them here too.)
# The trim DAC's unit nets (the PMOS diode line `pt`, the bit nodes, IB4) carry nA to uA at DC
# through ~2300 resistor points of the unit rows (a 50 mV-per-uA wire would be 0.01 ohm at these
# currents' scale: nothing measurable), and without resistance their 221 unit devices are
# parallel, merged into 8 by reduce.merge_parallel.
NO_R_NETS = ("VDD", "VSS", "trim_pt", "ib4") + tuple(f"trim_x{i}" for i in range(8))
MIM_FIX = True   # remove the in-device metal4/metal3 capacitance of MIM plates (see mim_artifact)
# Reduction of the simulation netlist (reduce.py). Wire nodes with a time constant below TAU_MAX
# are eliminated (the largest found is ~0.3 ps: the bound is never what stops it); a node joining
# more than MAX_DEGREE neighbours stays (fill-in). Resistors below R_SHORT are shorted: the largest
# current in the block, the plate drivers' edges (~13 pF at up to 5 V/ns, ~60 mA for < 1 ns), drops
# < 1 mV across one; and without it KLU stopped at a cold enable with "timestep too small" on the
# reduced netlist, whose few 1.4 milliohm resistors (700 S) then sit between ~fF nodes.
TAU_MAX = 10e-12
MAX_DEGREE = 6
R_SHORT = 0.01


def flatten_tcl(gds: Path, top: str, flat: str) -> str:
    """Flatten the GDS top into <flat>.mag (saved in the working directory). Extraction runs in a
    fresh process that loads the saved cell (FLOW.md: extraction right after `flatten` in the same
    process dropped devices)."""
    return _gds_read(gds, top) + f"""
flatten {flat}
load {flat}
save {flat}
"""


def rc_tcl(flat: str, out: Path, ignore: tuple = ()) -> str:
    """R+C of the flattened cell. Flat, because extresist on the hierarchical cell joins the devices
    (which sit in subcells) to the net's root node only: the resistor mesh then hangs off the net
    without any device current through it."""
    ign = "".join(f"extresist ignore {n}\n" for n in ignore)
    return f"""crashbackups stop
drc off
load {flat}
select top cell
extract all
ext2sim labels on
ext2sim
extresist tolerance {RES_TOL}
{ign}extresist all
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -o {out.resolve()}
"""


def clean(text: str, substrate: str = "VSS") -> str:
    """Make Magic's output simulate: drop the '**FLOATING' remarks ngspice cannot parse, and
    name the substrate node (Magic writes it as '<first cell>/VSUBS', separate from the tap net)
    after the net its taps tie it to."""
    text = text.replace(" **FLOATING", "")
    return re.sub(r"(?<=\s)(?:[^\s/]+/)*VSUBS(?=\s|$)", substrate, text, flags=re.M)


def reorder_pins(text: str, top: str, order: list[str]) -> str:
    """Rewrite the .subckt line of `top` with its pins in `order` (all must be present)."""
    lines = text.splitlines()
    for i, line in enumerate(lines):
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == top:
            j = i + 1
            pins = tok[2:]
            while j < len(lines) and lines[j].startswith("+"):
                pins += lines[j][1:].split()
                j += 1
            missing = [p for p in order if p not in pins]
            if missing:
                raise ValueError(f"pex: top pins {missing} not in the extracted subckt ({pins})")
            extra = [p for p in pins if p not in order]
            lines[i:j] = [f".subckt {top} {' '.join(order + extra)}"]
            return "\n".join(lines) + "\n"
    raise ValueError(f"pex: no .subckt {top} in the extracted netlist")


OP_DECK = """* operating point of the extracted pump
{models}
.include {net}
.option klu
VVDD vdd 0 1.8
VEN en 0 1.8
IIREF vdd iref 1u
IITUNE vdd itune 4u
* the trim code at its mid code (MSB high)
{trimsrc}
XDUT vdd 0 en iref itune vout {trimpins} pump
.control
op
echo RESULT vout $&v(vout)
echo RESULT i_vdd $&i(vvdd)
.endc
.end
"""


def op_check(net: Path, work: Path) -> tuple[bool, str]:
    from .. import models
    # the kit's tt section with only what the netlist's devices need (pumpclk.models)
    from ..sim import BUILD
    lib = models.header("tt", models.devices_of(net.read_text()), BUILD / "models")
    deck = work / "pex_op.spice"
    from ..blocks.pump import PINS
    trim = [p for p in PINS if p.startswith("TRIM")]
    src = "\n".join(f"V{p} {p.lower()} 0 {1.8 if p == trim[-1] else 0}" for p in trim)
    deck.write_text(OP_DECK.format(models=lib, net=net.resolve(), trimsrc=src,
                                   trimpins=" ".join(p.lower() for p in trim)))
    spinit = kit.root() / "libs.tech/ngspice/spinit"
    if spinit.exists():
        write_spiceinit(work, spinit)
    p = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True)
    out = p.stdout + p.stderr
    (work / "pex_op.log").write_text(out)
    res = dict(re.findall(r"RESULT (\S+) (\S+)", out))
    ok = p.returncode == 0 and "vout" in res and not re.search(r"singular|no convergence|error", out, re.I)
    return ok, " ".join(f"{k}={v}" for k, v in res.items())


def c_only_tcl(flat: str, out: Path) -> str:
    return f"""crashbackups stop
drc off
load {flat}
select top cell
extract all
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o {out.resolve()}
"""


_SUB = re.compile(r"^(.*)\.[nt]\d+$")
_SI = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}


def _net(node: str) -> str:
    m = _SUB.match(node)
    return m.group(1) if m else node


def _val(v: str) -> float:
    return float(v[:-1]) * _SI[v[-1]] if v[-1] in _SI else float(v)


def net_caps(text: str, ground: str = "VSS") -> tuple[dict, dict]:
    """Per net: capacitance to `ground` and coupling capacitance to other nets (F)."""
    g: dict[str, float] = {}
    c: dict[str, float] = {}
    for m in re.finditer(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)", text, re.M):
        a, b, v = _net(m.group(1)), _net(m.group(2)), _val(m.group(3))
        if a == b:
            continue
        for x, y in ((a, b), (b, a)):
            if y == ground:
                g[x] = g.get(x, 0.0) + v
            elif x != ground:
                c[x] = c.get(x, 0.0) + v
    return g, c


def fix_coupling(text: str, ground: str = "VSS") -> tuple[str, int]:
    """Undo extresist's double count of coupling capacitance (Magic issue #550): for a net with a
    resistor network, extresist puts the net's TOTAL capacitance (to ground plus coupling) on its
    nodes as capacitance to the substrate, and ext2spice still writes the coupling capacitors.
    The ground capacitors of each such net are scaled by (total - coupling) / total, so that every
    net keeps its true ground and coupling capacitance (checked against the C-only extraction)."""
    rnets = {_net(m.group(1)) for m in re.finditer(r"^R\S*\s+(\S+)\s+\S+\s+\S+", text, re.M)}
    g, c = net_caps(text, ground)
    k = {n: max(g.get(n, 0.0) - c.get(n, 0.0), 0.0) / g[n] for n in rnets if g.get(n)}

    def sub(m):
        name, a, b, v = m.group(1), m.group(2), m.group(3), m.group(4)
        na, nb = _net(a), _net(b)
        n = na if nb == ground else nb if na == ground else None
        if n not in k:
            return m.group(0)
        return f"{name} {a} {b} {_val(v) * k[n] * 1e15:.6g}f"
    return re.sub(r"^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)", sub, text, flags=re.M), len(k)


MIM_CELL = "sky130_fd_pr__cap_mim_m3_1"
_MIM = re.compile(rf"^X\S*\s+(\S+)\s+(\S+)\s+{MIM_CELL}\s+(.*)$", re.M)


def mim_artifact(sizes: set, work: Path) -> dict:
    """Top-to-bottom parasitic capacitance Magic extracts for one lone MIM plate of each size (w, l).

    The sky130A extraction rules count metal4 over metal3 (overlap and fringe) also inside the
    capm: the cap1 plane is not in the plane order between metal3 and metal4, so the top plate
    (capm, tied to the metal4 above it) does not shield it. Physically that field ends on the capm;
    the capm-to-metal3 capacitance (area and perimeter) is the device model's. The extra is
    ~69 fF per 28 x 28 um plate (4 % of the plate), on the plate's own two nets. Measured here on
    a generated plate alone, so the number follows the kit's rules and generator."""
    work.mkdir(parents=True, exist_ok=True)
    out = {}
    lines = ["crashbackups stop", "drc off"]
    for i, (w, l) in enumerate(sorted(sizes)):
        lines += [f"load mimcal{i} -silent", "box values 0 0 0 0",
                  f"magic::gencell sky130::{MIM_CELL} mim{i} w {w:g} l {l:g}", "select top cell",
                  f"flatten mimflat{i}", f"load mimflat{i}", "select top cell", "extract all",
                  "ext2spice cthresh 0", f"ext2spice -o mimflat{i}.spice"]
    _magic("\n".join(lines), work, "mim_cal")
    for i, (w, l) in enumerate(sorted(sizes)):
        text = (work / f"mimflat{i}.spice").read_text()
        dev = _MIM.search(text)
        if not dev:
            raise RuntimeError(f"pex: MIM calibration w={w} l={l}: no device extracted")
        a, b = dev.group(1), dev.group(2)
        c = 0.0
        for m in re.finditer(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)", text, re.M):
            if {m.group(1), m.group(2)} == {a, b}:
                c += _val(m.group(3))
        out[(w, l)] = c
    return out


def mim_sizes(text: str) -> set:
    sizes = set()
    for m in _MIM.finditer(text):
        p = dict(re.findall(r"(\w+)=(\S+)", m.group(3)))
        sizes.add((float(p["w"]), float(p["l"])))
    return sizes


def fix_mim(text: str, per_plate: dict) -> tuple[str, dict]:
    """Remove the MIM plates' in-device metal4/metal3 capacitance (see mim_artifact) from the
    capacitors between each plate's two nets, all of them scaled by the same factor. Returns the
    netlist and {(net a, net b): removed F}."""
    want: dict = {}
    for m in _MIM.finditer(text):
        p = dict(re.findall(r"(\w+)=(\S+)", m.group(3)))
        key = frozenset((_net(m.group(1)), _net(m.group(2))))
        want[key] = want.get(key, 0.0) + per_plate[(float(p["w"]), float(p["l"]))]
    have: dict = {}
    for m in re.finditer(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)", text, re.M):
        key = frozenset((_net(m.group(1)), _net(m.group(2))))
        if key in want:
            have[key] = have.get(key, 0.0) + _val(m.group(3))
    k = {key: max(have[key] - want[key], 0.0) / have[key] for key in want if have.get(key)}

    def sub(m):
        key = frozenset((_net(m.group(2)), _net(m.group(3))))
        if key not in k:
            return m.group(0)
        return f"{m.group(1)} {m.group(2)} {m.group(3)} {_val(m.group(4)) * k[key] * 1e15:.6g}f"
    text = re.sub(r"^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)", sub, text, flags=re.M)
    return text, {tuple(sorted(key)): min(want[key], have.get(key, 0.0)) for key in want}


def compare_caps(a: str, b: str, ground: str = "VSS", floor: float = 1e-15) -> tuple[float, str]:
    """Largest relative difference of per-net total capacitance between two netlists (nets with
    more than `floor`)."""
    ga, ca = net_caps(a, ground)
    gb, cb = net_caps(b, ground)
    for name, g, c in (("the first", ga, ca), ("the second", gb, cb)):
        if not (g or c):
            raise ValueError(f"{name} netlist holds no capacitor: nothing to compare")
    worst, at = 0.0, ""
    for n in sorted(set(ga) | set(ca) | set(gb) | set(cb)):
        ta = ga.get(n, 0) + ca.get(n, 0)
        tb = gb.get(n, 0) + cb.get(n, 0)
        if ta > floor:
            d = abs(tb - ta) / ta
        elif tb > floor:
            d = 1.0  # a net the first netlist does not carry
        else:
            continue
        if d > worst:
            worst, at = d, f"{n} {ta * 1e15:.2f} fF vs {tb * 1e15:.2f} fF"
    return worst, at


def rename_top(text: str, flat: str, top: str) -> str:
    return re.sub(rf"(?im)^(\.subckt|\.ends)\s+{re.escape(flat)}(?=\s|$)", lambda m: f"{m.group(1)} {top}", text)


def variants(out: Path) -> dict:
    """kind -> (netlist, description, nets without resistance or None for C only). The simulation
    netlist `out` is the reduction of the "rc" one (see pex())."""
    return {
        "rc": (out.with_name(out.stem + "_rc.spice"), f"R+C, no R on {'/'.join(NO_R_NETS)}, as extracted", NO_R_NETS),
        "c": (out.with_name(out.stem + "_c.spice"), "C only", None),
        "rcfull": (out.with_name(out.stem + "_rcfull.spice"), "R+C on every net (reference)", ()),
    }


def pex(gds: Path, top: str, out: Path, work: Path, kinds: tuple | None = None) -> int:
    """Flat extraction of `gds`: R+C at `out` (the simulation netlist), C-only and full R+C beside it
    (`kinds`: a subset of rc, c, rcfull; default all)."""
    t0 = time.time()
    work.mkdir(parents=True, exist_ok=True)
    out.parent.mkdir(parents=True, exist_ok=True)
    flat = f"{top}_flat"
    fdir = work / "flat"
    (fdir / f"{flat}.mag").unlink(missing_ok=True)
    _magic(flatten_tcl(gds, top, flat), fdir, "flatten")
    if not (fdir / f"{flat}.mag").exists():
        print(f"pex: flattening failed, see {fdir / 'flatten.log'}")
        return 1
    t_flat = time.time() - t0
    print(f"pex: {gds} flattened to {flat} ({t_flat:.1f} s)")
    per_plate: dict = {}
    removed_all: dict = {}
    lock = threading.Lock()

    def one(kind):
        path, what, no_r = variants(out)[kind]
        t1 = time.time()
        wd = work / kind
        wd.mkdir(exist_ok=True)
        shutil.copy(fdir / f"{flat}.mag", wd / f"{flat}.mag")
        raw = wd / f"{top}_raw.spice"
        raw.unlink(missing_ok=True)
        tcl = c_only_tcl(flat, raw) if no_r is None else rc_tcl(flat, raw, no_r)
        _magic(tcl, wd, f"pex_{kind}")
        text = reorder_pins(rename_top(clean(raw.read_text()), flat, top), top, PIN_ORDER)
        if no_r is not None:
            text, nfix = fix_coupling(text)
        if MIM_FIX and mim_sizes(text):
            with lock:
                need = mim_sizes(text) - set(per_plate)
                if need:
                    per_plate.update(mim_artifact(need, work / "mimcal"))
            text, removed = fix_mim(text, per_plate)
            removed_all[kind] = removed
        if no_r is None:
            # C only: a device's fingers share their nets, so most are identical parallel devices;
            # one with m per group (exact: ngspice scales one evaluation) runs the DC bench and the
            # planted-fault start-up bench faster
            text, npar_c = rc_reduce.merge_parallel(text)
            what = f"{what}, {npar_c} identical parallel devices merged into m"
        path.write_text(f"* {top}: {what}; flat Magic extraction of {gds}\n" + text)
        nr = len(re.findall(r"^R\S*\s", text, re.M))
        nc = len(re.findall(r"^C\S*\s", text, re.M))
        t_ext = time.time() - t1
        ok, res = op_check(path, wd)
        msg = (f"pex: {path} ({what}): {nr} resistors, {nc} capacitors (extraction {t_ext:.1f} s); "
               f"ngspice op tt, VDD 1.8 V, EN high, IREF 1 uA, ITUNE 4 uA: {'ok' if ok else 'FAILED'} {res} "
               f"({time.time() - t1 - t_ext:.1f} s)")
        if kind == "rc":
            red, st = rc_reduce.reduce(text, tau_max=TAU_MAX, max_degree=MAX_DEGREE, r_short=R_SHORT)
            red, npar = rc_reduce.merge_parallel(red)
            out.write_text(f"* {top}: {what}, wire network reduced (pumpclk.layout.reduce: {st.line()}; "
                           f"{npar} identical parallel devices merged into m); "
                           f"flat Magic extraction of {gds}\n" + red)
            (wd / "red").mkdir(exist_ok=True)
            ok2, res2 = op_check(out, wd / "red")
            ok &= ok2
            msg += (f"\npex: {out} (the simulation netlist): reduced: {st.line()}; {npar} parallel devices "
                    f"merged; ngspice op "
                    f"{'ok' if ok2 else 'FAILED'} {res2}")
        return msg, ok

    kinds = [k for k in variants(out) if kinds is None or k in kinds]
    with ThreadPoolExecutor(len(kinds)) as ex:
        results = list(ex.map(one, kinds))
    for msg, _ in results:
        print(msg)
    if removed_all.get("c"):
        rm = removed_all["c"]
        print("pex: MIM plates: Magic's metal4/metal3 capacitance inside the capm removed (in the device "
              "model already; per plate " + ", ".join(f"{w:g}x{l:g} um {c * 1e15:.1f} fF" for (w, l), c
                                                      in sorted(per_plate.items())) + "): "
              + ", ".join(f"{a}-{b} {c * 1e15:.1f} fF" for (a, b), c in sorted(rm.items())))
    ok = all(r[1] for r in results)
    # every net must carry the same capacitance in the R+C netlists as in the C-only one
    ref = variants(out)["c"][0].read_text() if "c" in kinds else ""
    checked = [(k, path, no_r) for k, (path, _, no_r) in variants(out).items()]
    if "rc" in kinds:
        checked.append(("rc", out, NO_R_NETS))
    for kind, path, no_r in checked:
        if no_r is None or kind not in kinds or "c" not in kinds:
            continue
        try:
            worst, at = compare_caps(ref, path.read_text() if path.exists() else "")
        except ValueError as e:
            ok = False
            print(f"pex: {path.name}: per-net capacitance vs C-only cannot be compared: {e}")
            continue
        good = worst < 0.01
        ok &= good
        print(f"pex: {path.name}: per-net capacitance vs C-only: worst {100 * worst:.2f} % ({at}) "
              f"{'ok' if good else 'MISMATCH'}")
    print(f"pex: {'PASS' if ok else 'FAIL'} ({time.time() - t0:.1f} s wall)")
    return 0 if ok else 1
