"""What the wiring resistance and its reduction change, measured (`make pexr`).

`make pex` writes the R+C extraction as Magic gives it (`pump_rc.spice`: every signal net a resistor
mesh, ~3300 nodes), its reduction (`pump.spice`, the simulation netlist: the sub-ps wire nodes
eliminated, exact at DC, ~700 nodes; layout/reduce.py) and the C-only extraction (`pump_c.spice`).
This runs every pump bench of the CI form at tt 27 C 1.8 V on all three and holds the reduced
netlist's figures against the unreduced one's with the tolerances of `pumpclk compare` (the
reduction must change nothing measurable). The C-only figures are printed beside: where they
differ beyond the tolerance, the wiring R matters and the R+C netlist is the one to simulate.
Exit status 1 if a figure of the reduced netlist moves beyond its tolerance.
"""
from __future__ import annotations

import json
from pathlib import Path

from . import benches, compare, flow
from .sim import Cond

CONDS = [Cond("tt", 27.0, 1.8)]


def main(red_path: Path, rc_path: Path, c_path: Path, results: Path = flow.RESULTS) -> int:
    paths = {"reduced": red_path, "rc": rc_path, "c": c_path}
    nets = {k: benches.Netlists(p, label=f"pexr_{k}", vsq=benches.POST_VSQ, vtri=benches.POST_VTRI,
                                extracted=True) for k, p in paths.items()}
    plans = [benches.pump_plan(nl, CONDS, "ci", off=False) for nl in nets.values()]
    out = dict(zip(nets, benches.run_plans(plans, label="pexr")))
    rows = compare.compare(out["reduced"], out["rc"])
    bad = [r for r in rows if not r["ok"]]
    cref = {(r["bench"], r["cond"], r["figure"]): r for r in compare.compare(out["c"], out["rc"])}
    print("| bench | condition | figure | reduced | R+C as extracted | difference | tolerance | | C only | C only vs R+C |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for r in rows:
        c = cref.get((r["bench"], r["cond"], r["figure"]), {})
        fmt = (lambda v: "-" if v is None else f"{v:.6g}")
        rel = r.get("rel")
        d = "-" if r["diff"] is None else (f"{100 * r['diff']:+.3f} %" if rel else f"{r['diff']:+.3g}")
        t = "-" if r["tol"] is None else (f"{100 * r['tol']:g} %" if rel else f"{r['tol']:g}")
        cd = "-" if c.get("diff") is None else (f"{100 * c['diff']:+.3f} %" if c.get("rel") else f"{c['diff']:+.3g}")
        print(f"| {r['bench']} | {r['cond']} | {r['figure']} | {fmt(r['new'])} | {fmt(r['old'])} | {d} | {t} | "
              f"{'ok' if r['ok'] else 'MOVED'} | {fmt(c.get('new'))} | {cd}{'' if c.get('ok', True) else ' (beyond)'} |")
    data = json.loads(results.read_text()) if results.exists() else {}
    data["pex_r"] = {"netlists": {k: str(p) for k, p in paths.items()}, "results": out,
                     "moved": [f"{r['bench']}@{r['cond']}.{r['figure']}" for r in bad], "ok": not bad}
    results.parent.mkdir(parents=True, exist_ok=True)
    results.write_text(json.dumps(data, indent=1, sort_keys=True))
    n_c = sum(1 for r in cref.values() if not r["ok"])
    print(f"pexr: reduced against R+C as extracted: {len(rows) - len(bad)}/{len(rows)} figures within tolerance; "
          f"C only against R+C: {n_c} figures beyond it (the wiring R {'matters' if n_c else 'changes nothing'})")
    return 1 if bad else 0
