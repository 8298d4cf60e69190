"""Wall time of a pump transient on extracted (and schematic) netlists, with the project's bench.

    python -m pumpclk.layout.pextime [--tstop 2e-6] NETLIST [NETLIST ...]

benches/pump_tran.spice as the benches render it (combined lib, tt, 27 C, Gear, tmax 1 ns):
VDD 1.8 V, EN rising at 0.1 us (--ten; a cold enable), IREF 1 uA, ITUNE 2.9 uA, 5 uA load on VOUT.
One ngspice process per netlist, run one after the other so that the times compare.
"""
from __future__ import annotations

import argparse
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from .. import kit
from ..sim import write_spiceinit

ROOT = Path(__file__).resolve().parents[3]


def deck(netlist: Path, tstop: float, ten: float = 0.1e-6, nodes: str | None = None, raw: str = "out.raw") -> str:
    tpl = (ROOT / "benches/pump_tran.spice").read_text()
    lib = kit.root() / "libs.tech/combined/sky130.lib.spice"
    v = {"HEADER": f".lib {lib} tt\n.temp 27\n.option method=gear", "NETLIST": str(netlist.resolve()),
         "VDD": "1.8", "EN_PWL": f"0 0 {ten:g} 0 {ten + 1e-9:g} 1.8", "IREF": "1e-06", "ITUNE": "2.9e-06", "ITUNE_PWL": "0 2.9e-06",
         "LOAD_PWL": "0 5e-06", "CELL": "pump", "TSTEP": "1e-09", "TSTOP": f"{tstop:g}", "TMAX": "1e-09",
         "RAW": raw}
    text = re.sub(r"@([A-Z0-9_]+)@", lambda m: v.get(m.group(1), m.group(0)), tpl)
    if nodes:   # write only these vectors (long runs of big netlists); the bench writes all
        text = re.sub(r"^write (\S+) all .*$", lambda m: f"write {m.group(1)} {nodes}", text, flags=re.M)
    left = sorted(set(re.findall(r"@([A-Z0-9_]+)@", text)))
    if left:
        raise ValueError(f"benches/pump_tran.spice: no value for {left}")
    # the final VOUT for a sanity comparison between netlists
    return text.replace("echo RESULT done 1", "echo RESULT done 1\nlet npts = length(time)\n"
                        "let ve = v(vout)[npts - 1]\necho RESULT vout_end $&ve\necho RESULT points $&npts")


def run(netlist: Path, tstop: float, work: Path, ten: float = 0.1e-6, nodes: str | None = None) -> dict:
    work.mkdir(parents=True, exist_ok=True)
    write_spiceinit(work, kit.root() / "libs.tech/ngspice/spinit")
    (work / "deck.spice").write_text(deck(netlist, tstop, ten, nodes))
    t0 = time.time()
    p = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=work, capture_output=True, text=True)
    dt = time.time() - t0
    out = p.stdout + p.stderr
    (work / "ngspice.log").write_text(out)
    res = dict(re.findall(r"RESULT (\S+) (\S+)", out))
    nr = len(re.findall(r"^R\S*\s", netlist.read_text(), re.M))
    return dict(netlist=str(netlist), resistors=nr, seconds=round(dt, 1), ok=p.returncode == 0 and "done" in res,
                **res)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("netlists", nargs="+", type=Path)
    ap.add_argument("--tstop", type=float, default=2e-6)
    ap.add_argument("--ten", type=float, default=0.1e-6, help="EN rising edge")
    ap.add_argument("--nodes", default=None, help="vectors to write instead of all (e.g. 'vout xdut.vsq')")
    ap.add_argument("--work", type=Path, default=ROOT / "build/pex/tran")
    a = ap.parse_args(argv)
    ok = True
    for n in a.netlists:
        r = run(n, a.tstop, a.work / n.stem, a.ten, a.nodes)
        ok &= r["ok"]
        print(f"pextime: {n}: {r['resistors']} R, tran {a.tstop * 1e6:g} us: {r['seconds']} s wall, "
              f"{r.get('points', '?')} points, vout(end) {r.get('vout_end', '?')} V{'' if r['ok'] else ' FAILED'}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
