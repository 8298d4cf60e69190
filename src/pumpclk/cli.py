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
    a = ap.parse_args(argv)
    try:
        return a.func(a)
    except (ValueError, KeyError) as e:
        print(f"pumpclk {a.cmd}: error: {e}", file=sys.stderr)
        return 2
