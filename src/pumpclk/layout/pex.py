"""Parasitic extraction of a GDS with Magic (R and C: ext2sim + extresist), then an ngspice
operating point of the extracted netlist with the same model library as the benches.

The top subckt keeps the contract pin order VDD VSS EN IREF ITUNE VOUT whatever order Magic
writes. Deep n-well junction diodes are not extracted by Magic (see FLOW.md).
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .magic import pdk_root
from .signoff import _gds_read, _magic

PIN_ORDER = ["VDD", "VSS", "EN", "IREF", "ITUNE", "VOUT"]
RES_TOL = 10   # extresist: nets whose resistive delay is below this tolerance keep a lumped node


def pex_tcl(gds: Path, top: str, out: Path) -> str:
    # .ext/.sim/.res.ext files land in the working directory (a fresh process loads the GDS)
    return _gds_read(gds, top) + f"""
extract all
ext2sim labels on
ext2sim
extresist tolerance {RES_TOL}
extresist all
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
.lib {lib} tt
.include {net}
.option klu
VVDD vdd 0 1.8
VEN en 0 1.8
IIREF vdd iref 1u
IITUNE vdd itune 4u
XDUT vdd 0 en iref itune vout pump
.control
op
echo RESULT vout $&v(vout)
echo RESULT i_vdd $&i(vvdd)
.endc
.end
"""


def op_check(net: Path, work: Path) -> tuple[bool, str]:
    lib = pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"
    deck = work / "pex_op.spice"
    deck.write_text(OP_DECK.format(lib=lib, net=net.resolve()))
    spinit = pdk_root() / "sky130A/libs.tech/ngspice/spinit"
    if spinit.exists():
        shutil.copy(spinit, work / ".spiceinit")
    p = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True, timeout=600)
    out = p.stdout + p.stderr
    (work / "pex_op.log").write_text(out)
    res = dict(re.findall(r"RESULT (\S+) (\S+)", out))
    ok = p.returncode == 0 and "vout" in res and not re.search(r"singular|no convergence|error", out, re.I)
    return ok, " ".join(f"{k}={v}" for k, v in res.items())


def c_only_tcl(gds: Path, top: str, out: Path) -> str:
    return _gds_read(gds, top) + f"""
extract all
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o {out.resolve()}
"""


def pex(gds: Path, top: str, out: Path, work: Path) -> int:
    """R+C netlist at `out`, C-only netlist beside it (<stem>_c.spice) for long transients."""
    t0 = time.time()
    work.mkdir(parents=True, exist_ok=True)
    out.parent.mkdir(parents=True, exist_ok=True)
    outs = {"rc": out, "c": out.with_name(out.stem + "_c.spice")}

    def one(kind, tcl):
        t1 = time.time()
        wd = work / kind
        wd.mkdir(exist_ok=True)
        raw = wd / f"{top}_raw.spice"
        raw.unlink(missing_ok=True)
        _magic(tcl(gds, top, raw), wd, f"pex_{kind}")
        text = reorder_pins(clean(raw.read_text()), top, PIN_ORDER)
        outs[kind].write_text(text)
        nr = len(re.findall(r"^R\S*\s", text, re.M))
        nc = len(re.findall(r"^C\S*\s", text, re.M))
        t_ext = time.time() - t1
        ok, res = op_check(outs[kind], wd)
        return (f"pex: {outs[kind]}: {nr} resistors, {nc} capacitors (extraction {t_ext:.1f} s); "
                f"ngspice op tt, VDD 1.8 V, EN high, IREF 1 uA, ITUNE 4 uA: {'ok' if ok else 'FAILED'} {res} "
                f"({time.time() - t1 - t_ext:.1f} s)"), ok

    with ThreadPoolExecutor(2) as ex:
        results = list(ex.map(lambda kv: one(*kv), (("rc", pex_tcl), ("c", c_only_tcl))))
    for msg, _ in results:
        print(msg)
    ok = all(r[1] for r in results)
    print(f"pex: {'PASS' if ok else 'FAIL'} ({time.time() - t0:.1f} s wall)")
    return 0 if ok else 1
