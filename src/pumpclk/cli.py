"""pumpclk command line."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import netlist, sizing
from .sim import BUILD


def cmd_netlist(a) -> int:
    from .blocks.pump import pump
    from .blocks.wfg import wfg
    out = Path(a.out)
    wparams = {"sym_ratio": a.sym_ratio} if a.sym_ratio is not None else {}
    for name, mod in (("wfg", wfg(**wparams)), ("pump", pump(wfg_params=wparams))):
        used = netlist.write(mod, out / f"{name}.spice", writer=a.writer)
        print(f"netlist: {out / f'{name}.spice'} ({used} writer)")
    return 0


def cmd_sizing(a) -> int:
    s = sizing.default()
    BUILD.mkdir(exist_ok=True)
    s.write(BUILD / "sizing.json")
    print(f"sizing: {BUILD / 'sizing.json'}")
    for k in ("r", "r_eff", "rdiv", "cl", "ib3", "ib4_2mhz", "ib4_200khz", "cfly", "cout", "iref",
              "itune_2mhz", "itune_200khz"):
        print(f"  {k:14s} {s.as_dict()[k]:.4g}")
    return 0


def cmd_sim(a) -> int:
    from . import flow
    from .benches import Netlists
    if a.netlist:
        nl = Netlists(Path(a.netlist), None, label=a.label)
    else:
        nl = flow.write_netlists(wfg_params={"sym_ratio": a.sym_ratio} if a.sym_ratio else None)
        nl.label = a.label
    flow.run(a.set, nl, label=a.label, results=Path(a.results), wfg=not a.netlist)
    return 0


def cmd_check(a) -> int:
    import json
    from . import flow, spec
    results = json.loads(Path(a.results).read_text())
    sp = flow.load_spec()
    checks = spec.check(sp, results, a.label, stage=a.stage)
    post = spec.check(sp, results, a.post, stage="layout") if a.post and a.post in results else None
    print(spec.table(checks, post))
    bad = spec.failed(checks) + (spec.failed(post) if post else [])
    if bad:
        print(f"\nspec check: {len(bad)} row(s) FAIL or not measured: "
              + ", ".join(sorted({c.row['name'] for c in bad})))
        return 1
    print("\nspec check: every row PASS")
    return 0


def cmd_datasheet(a) -> int:
    import json
    from . import datasheet
    out = datasheet.write(Path(a.results))
    print(f"datasheet: {out}")
    print(datasheet.summary_table(json.loads(Path(a.results).read_text())))
    return 0


def cmd_hand(a) -> int:
    from . import hand
    print(f"hand analysis: {hand.write()}")
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="pumpclk", description=__doc__)
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("netlist", help="write build/netlist/{wfg,pump}.spice")
    p.add_argument("--out", default=str(BUILD / "netlist"))
    p.add_argument("--writer", choices=("hdl21", "plain"), default="hdl21")
    p.add_argument("--sym-ratio", type=int, default=None, help="M15:M14 (2; 1 is the planted fault)")
    p.set_defaults(func=cmd_netlist)
    p = sub.add_parser("sizing", help="write build/sizing.json")
    p.set_defaults(func=cmd_sizing)
    p = sub.add_parser("sim", help="run the benches at a condition set, results into build/results.json")
    p.add_argument("--set", default="ci", help="condition set of specs/pump.yaml (ci, signoff)")
    p.add_argument("--label", default="schematic", help="results label (schematic, post_layout, fault_...)")
    p.add_argument("--netlist", default=None, help="pump netlist to simulate instead of the schematic")
    p.add_argument("--sym-ratio", type=int, default=None)
    p.add_argument("--results", default=str(BUILD / "results.json"))
    p.set_defaults(func=cmd_sim)
    p = sub.add_parser("check", help="hold results against specs/pump.yaml; print the table")
    p.add_argument("--label", default="schematic")
    p.add_argument("--post", default=None, help="results label of the post-layout run, printed beside")
    p.add_argument("--stage", choices=("schematic", "layout"), default="schematic")
    p.add_argument("--results", default=str(BUILD / "results.json"))
    p.set_defaults(func=cmd_check)
    p = sub.add_parser("datasheet", help="write reports/datasheet.md and plots from build/results.json")
    p.add_argument("--results", default=str(BUILD / "results.json"))
    p.set_defaults(func=cmd_datasheet)
    p = sub.add_parser("hand", help="write reports/hand-analysis.md")
    p.set_defaults(func=cmd_hand)
    a = ap.parse_args(argv)
    try:
        return a.func(a)
    except (ValueError, KeyError) as e:
        print(f"pumpclk {a.cmd}: error: {e}", file=sys.stderr)
        return 2
