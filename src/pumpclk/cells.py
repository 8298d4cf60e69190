"""The oscillator `wfg` and the trim DAC `trimdac` signed off as blocks of their own.

    python -m pumpclk cells signoff           each cell laid out alone by the project's generator (with
                                              the floorplan choices of its block inside the pump), DRC on
                                              both decks, LVS with pins and port order, extraction
    python -m pumpclk cells sim [--set S] [--post]
                                              the cells' benches on the schematic at condition set S (ci:
                                              the CI points; signoff: every sign-off corner, temperature and
                                              supply, 50 mismatch seeds) and, with --post, on the extraction
                                              at the CI points -> build/cells.json
    python -m pumpclk cells check [--label L] every row of specs/wfg.yaml and specs/trimdac.yaml
    python -m pumpclk cells crosscheck [--set S]  every figure against its second method (ci: the
                                              schematic and post-layout runs; signoff: the sign-off's)
    python -m pumpclk cells report            reports/wfg.md, reports/trimdac.md (data: reports/data/)
    python -m pumpclk cells cace              cace/wfg.yaml, cace/trimdac.yaml from specs/

The oscillator's settings: IB4 = ib4_2mhz and ib4_200khz of the sizing (build/sizing.json), IB3 =
the sizing's ib3, from ideal current sources of the bench (benches/wfg_osc.spice). The DAC: its DC
bench (benches/trimdac_dc.spice) at every code. Besides the set's conditions the oscillator runs at
tt with 17 C and 37 C (its temperature coefficient at 27 C) and with 1.62 V and 1.98 V at 27 C (its
supply sensitivity).
"""
from __future__ import annotations

import argparse
import functools
import json
import math
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import yaml

from . import benches, flow, sim, spec as spec_mod, twomethod
from .sim import BUILD, Cond

ROOT = Path(__file__).resolve().parents[2]
RESULTS = BUILD / "cells.json"
NET = BUILD / "netlist"
S = benches.S
IB3 = S.choices.ib3
SETTINGS = {"wfg_2m": S.ib4_2mhz, "wfg_200k": S.ib4_200khz}
F_TARGET = {"wfg_2m": S.targets.f_nom, "wfg_200k": S.targets.f_min}
NOMINAL = Cond("tt", 27.0, 1.8)
# the oscillator's extra points: temperature coefficient at 27 C, supply sensitivity at 27 C
TC_POINTS = (Cond("tt", 17.0, 1.8), Cond("tt", 37.0, 1.8))
SUPPLY_POINTS = (Cond("tt", 27.0, 1.62), Cond("tt", 27.0, 1.98))


@dataclass
class Cell:
    name: str
    block: str            # its block inside the pump (the layout's floorplan choices)
    max_height: float     # um, the standalone layout's height bound
    pins: list
    post: str = "rc"      # the extraction its post-layout bench runs on: rc (R+C) or c (C only: a DC bench)

    @property
    def netlist(self) -> Path:
        return NET / f"{self.name}.spice"

    @property
    def spec(self) -> Path:
        return ROOT / "specs" / f"{self.name}.yaml"

    @property
    def gds(self) -> Path:
        return BUILD / "gds" / f"{self.name}.gds"

    @property
    def layout_json(self) -> Path:
        return BUILD / "cells" / self.name / f"{self.name}_layout.json"

    @property
    def pex(self) -> Path:
        return BUILD / "pex" / f"{self.name}.spice"

    @property
    def pex_rc(self) -> Path:
        return BUILD / "pex" / f"{self.name}_rc.spice"


def _cells() -> dict:
    from .blocks.trimdac import TrimdacParams, pins
    from .blocks.wfg import PINS
    return {"wfg": Cell("wfg", "osc", 120.0, list(PINS)),
            "trimdac": Cell("trimdac", "trim", 80.0, pins(TrimdacParams().bits), post="c")}


CELLS = _cells()


def load_spec(cell: str) -> dict:
    return yaml.safe_load(CELLS[cell].spec.read_text())


# ------------------------------------------------------------------------------------ conditions
def conditions(cset: str) -> tuple[list[Cond], list[Cond]]:
    """(PVT conditions, mismatch seeds) of the pump's condition set `cset` (specs/pump.yaml)."""
    pvt, mcs = _conditions(cset, flow.SPEC.stat().st_mtime_ns)
    return list(pvt), list(mcs)


@functools.lru_cache(maxsize=8)
def _conditions(cset: str, _mtime: int) -> tuple:
    pvt, extra, mcs = flow.conditions(cset, flow.load_spec(), results={})
    return tuple(dict.fromkeys(pvt + extra)), tuple(mcs)


def wfg_conditions(cset: str) -> list[Cond]:
    pvt, _ = conditions(cset)
    return list(dict.fromkeys(pvt + [NOMINAL] + list(TC_POINTS) + list(SUPPLY_POINTS)))


# ------------------------------------------------------------------------------------ plans
def _nl(path: Path, label: str) -> benches.Netlists:
    return benches.Netlists(path, wfg=path, trimdac=path, label=label)


def wfg_plan(path: Path, conds: list[Cond], mcs: list[Cond], label: str) -> benches.Plan:
    nl = _nl(path, f"cell_{label}")
    items = []
    for bench, ib4 in SETTINGS.items():
        for c in conds:
            items.append((benches.wfg_job(nl, c, IB3, ib4, name=bench.removeprefix("wfg_")), bench, c.label()))
    for c in mcs:
        items.append((benches.wfg_job(nl, c, IB3, SETTINGS["wfg_2m"], name="2m", periods=6), "wfg_mc", c.label()))
    return benches.Plan(items, benches.wfg_measure)


def dac_plan(path: Path, conds: list[Cond], label: str) -> benches.Plan:
    from . import trim
    return trim.dac_plan(_nl(path, f"cell_{label}"), conds)


def expected(cell: str, label: str, cset: str) -> dict:
    """{bench: [condition]}: the runs a label must hold (a missing one fails its rows)."""
    post = label == "post_layout"
    pvt, mcs = conditions("ci" if post else cset)
    if cell == "wfg":
        conds = [c.label() for c in (pvt if post else wfg_conditions(cset))]
        out = {b: list(conds) for b in SETTINGS}
        if not post:
            out["wfg_mc"] = [c.label() for c in mcs]
        out["wfg_derived"] = [NOMINAL.label()] if not post else []
        return out
    return {"trimdac_dc": [c.label() for c in pvt]}


# ------------------------------------------------------------------------------------ derived figures
def _pct(x: float) -> float:
    return 100.0 * x


def wfg_derived(runs: dict, m2: bool = False) -> dict:
    """Figures computed from the oscillator's runs of one label (method B's from the m2_ figures):
    spread of each setting over the label's PVT runs against tt/27C/1.8V (untrimmed), and after a
    continuous trim of each corner at 27 C/1.8 V (trimmed: each run's clock over its corner's at
    27C/1.8V); temperature coefficient at 27 C; supply sensitivity; current per MHz; mismatch
    statistics. Missing inputs leave their figure out."""
    k = "m2_freq" if m2 else "freq"
    out: dict = {}
    nom = NOMINAL.label()
    for b in SETTINGS:
        r = runs.get(b, {})
        f0 = (r.get(nom) or {}).get(k)
        if f0 is None:
            continue
        pts = {c: v.get(k) for c, v in r.items() if v.get(k) is not None}
        if pts:
            out[f"{b}_spread_max"] = _pct(max(pts.values()) / f0 - 1)
            out[f"{b}_spread_min"] = _pct(min(pts.values()) / f0 - 1)
            out[f"{b}_err_target"] = _pct(f0 / F_TARGET[b] - 1)
        trimmed = []
        for c, f in pts.items():
            corner = c.split("/")[0]
            ref = (r.get(f"{corner}/27C/1.8V") or {}).get(k)
            if ref:
                trimmed.append(f / ref - 1)
        if trimmed:
            out[f"{b}_trimmed_max"] = _pct(max(trimmed))
            out[f"{b}_trimmed_min"] = _pct(min(trimmed))
        lo, hi = (r.get(TC_POINTS[0].label()) or {}).get(k), (r.get(TC_POINTS[1].label()) or {}).get(k)
        if lo is not None and hi is not None:
            out[f"{b}_tc"] = (hi - lo) / ((TC_POINTS[1].temp - TC_POINTS[0].temp) * f0) * 1e6
        lo, hi = (r.get(SUPPLY_POINTS[0].label()) or {}).get(k), (r.get(SUPPLY_POINTS[1].label()) or {}).get(k)
        if lo is not None and hi is not None:
            out[f"{b}_supply"] = _pct((hi - lo) / ((SUPPLY_POINTS[1].vdd - SUPPLY_POINTS[0].vdd) * f0))
        idd = (r.get(nom) or {}).get("m2_idd" if m2 else "idd")
        if idd is not None:
            out[f"{b}_ua_per_mhz"] = idd * 1e6 / (f0 * 1e-6)
    mc = runs.get("wfg_mc", {})
    fs = [v.get(k) for v in mc.values() if v.get(k) is not None]
    ms = [v.get("m2_mid_err" if m2 else "mid_err") for v in mc.values()]
    ms = [x for x in ms if x is not None]
    if len(fs) >= 2:
        if m2:   # method B: Python's statistics module; method A: numpy
            mu, sd = statistics.fmean(fs), statistics.stdev(fs)
        else:
            mu, sd = float(np.mean(fs)), float(np.std(fs, ddof=1))
        out["mc_n"] = len(fs)
        out["mc_freq_mean"], out["mc_freq_sigma_pct"] = mu, _pct(sd / mu)
    if len(ms) >= 2:
        out["mc_mid_mean"] = statistics.fmean(ms) if m2 else float(np.mean(ms))
        out["mc_mid_sigma"] = statistics.stdev(ms) if m2 else float(np.std(ms, ddof=1))
        out["mc_mid_worst"] = max(ms, key=abs)
    return out


def derived(cell: str, label_runs: dict) -> dict:
    """{'wfg_derived': {nominal condition: figures with their m2_}} for the oscillator."""
    if cell != "wfg":
        return {}
    a, b = wfg_derived(label_runs), wfg_derived(label_runs, m2=True)
    figs = dict(a)
    figs.update({f"m2_{k}": v for k, v in b.items()})
    return {"wfg_derived": {NOMINAL.label(): figs}} if a else {}


# derived figures' tolerances between the two methods (beside twomethod.TOLERANCES)
DERIVED_TOL = {
    "spread_max": (0.1, 0), "spread_min": (0.1, 0), "err_target": (0.1, 0), "trimmed_max": (0.1, 0),
    "trimmed_min": (0.1, 0), "tc": (20.0, 0.02), "supply": (0.2, 0.02), "ua_per_mhz": (0.1, 0.02),
    "mc_freq_mean": (0, 0.002), "mc_freq_sigma_pct": (0.05, 0.05), "mc_mid_mean": (0.5e-3, 0),
    "mc_mid_sigma": (0.2e-3, 0.05), "mc_mid_worst": (0.5e-3, 0), "mc_n": (0, 0),
}


def derived_diffs(cell: str, data: dict) -> list:
    out = []
    for lab, runs in data.items():
        if lab in ("layout", "signoff_record"):
            continue
        for cond, r in runs.get("wfg_derived", {}).items():
            for k, a in r.items():
                if k.startswith("m2_"):
                    continue
                key = next((t for t in DERIVED_TOL if k.endswith(t)), None)
                b = r.get(f"m2_{k}")
                if key is None:
                    continue
                ab, rel = DERIVED_TOL[key]
                lim = ab + rel * max(abs(a), abs(b or 0))
                out.append(twomethod.Diff(lab, "wfg_derived", cond, k, a, b, lim,
                                          b is not None and abs(a - b) <= lim,
                                          "" if b is not None else "second method missing"))
    return out


# ------------------------------------------------------------------------------------ running
def run(cset: str = "ci", post: bool = False, results: Path = RESULTS, only: tuple = ("wfg", "trimdac")) -> dict:
    flow.write_netlists()
    pvt, mcs = conditions(cset)
    label = "schematic" if cset == "ci" else cset
    plans, keys = [], []
    for c in only:
        if c == "wfg":
            plans.append(wfg_plan(CELLS[c].netlist, wfg_conditions(cset), mcs, label))
        else:
            plans.append(dac_plan(CELLS[c].netlist, pvt, label))
        keys.append((c, label))
        if post:
            ci, _ = conditions("ci")
            p = CELLS[c].pex_rc if CELLS[c].post == "rc" else CELLS[c].pex
            if not p.is_file():
                raise FileNotFoundError(f"no extraction of {c} at {p} (python -m pumpclk cells signoff)")
            plans.append(wfg_plan(p, ci, [], "post_layout") if c == "wfg" else dac_plan(p, ci, "post_layout"))
            keys.append((c, "post_layout"))
    failures: list = []
    outs = benches.run_plans(plans, label="cells", failures=failures)
    data = json.loads(results.read_text()) if results.exists() else {}
    from .reports import commit
    for (c, lab), out in zip(keys, outs):
        out.update(derived(c, out))
        data.setdefault(c, {})[lab] = out
        data[c].setdefault("meta", {})[lab] = {"conditions": "ci" if lab == "post_layout" else cset,
                                               "commit": commit(ROOT)}
    for c in only:
        if CELLS[c].layout_json.is_file():
            data[c]["layout"] = json.loads(CELLS[c].layout_json.read_text())
    results.parent.mkdir(parents=True, exist_ok=True)
    results.write_text(json.dumps(data, indent=1, sort_keys=True))
    if failures:
        raise sim.SimError(f"{len(failures)} runs failed; first: {failures[0]}")
    return data


def signoff(results: Path = RESULTS, only: tuple = ("wfg", "trimdac")) -> int:
    """Layout, DRC (both decks), LVS and extraction of each cell alone."""
    from .layout import build, cellpex, signoff as so
    flow.write_netlists()
    data = json.loads(results.read_text()) if results.exists() else {}
    ok = True
    for c in only:
        cell = CELLS[c]
        rec = {"drc": "not run", "lvs": "not run", "pex": "not run"}
        rc = build.main(["--netlist", str(cell.netlist), "--top", c, "--out", str(BUILD / "cells" / c),
                         "--gds", str(cell.gds), "--as-block", cell.block, "--max-height", f"{cell.max_height:g}"])
        if rc == 0 and cell.gds.is_file():
            rec["drc"] = "0 (both decks)" if so.drc(cell.gds, c, BUILD / "drc" / c) == 0 else "FAIL"
            try:
                rec["lvs"] = "match" if so.lvs(cell.gds, c, cell.netlist, BUILD / "lvs" / c) == 0 else "FAIL"
            except so.GdsError as e:
                print(f"cells lvs {c}: {e}")
                rec["lvs"] = "FAIL"
            prc = cellpex.main(["--gds", str(cell.gds), "--top", c, "--out", str(cell.pex), "--netlist",
                                str(cell.netlist), "--substrate", "VSS", "--as-block", cell.block, "--no-ac"])
            rec["pex"] = "written" if prc == 0 else "FAIL"
        c_ok = rc == 0 and rec["drc"].startswith("0") and rec["lvs"] == "match" and rec["pex"] == "written"
        ok = ok and c_ok
        data.setdefault(c, {})["signoff_record"] = rec
        if cell.layout_json.is_file():
            data[c]["layout"] = json.loads(cell.layout_json.read_text())
        print(f"cells signoff {c}: DRC {rec['drc']}, LVS {rec['lvs']}, extraction {rec['pex']}: "
              f"{'PASS' if c_ok else 'FAIL'}")
    results.parent.mkdir(parents=True, exist_ok=True)
    results.write_text(json.dumps(data, indent=1, sort_keys=True))
    return 0 if ok else 1


# ------------------------------------------------------------------------------------ check
def check(data: dict, labels: tuple = ("schematic", "post_layout"), cset: str = "ci") -> list:
    """[(cell, row, label, Check)] for every row of each cell's spec at each of `labels` the row names."""
    out = []
    for c in CELLS:
        sp = load_spec(c)
        d = data.get(c, {})
        for row in sp["rows"]:
            for lab in row["labels"]:
                lab_key = lab if lab != "schematic" or cset == "ci" else cset
                if lab not in labels:
                    continue
                res = dict(d.get(lab_key, {}))
                if "layout" in d:
                    res["layout"] = d["layout"]
                exp = expected(c, lab, cset)
                out.append((c, row["name"], lab_key, spec_mod.check_row(row, res, exp)))
    return out


def table(checks) -> str:
    lines = ["| cell | row | label | limit | unit | worst | margin | worst at | verdict |",
             "|---|---|---|---|---|---|---|---|---|"]

    def fmt(x):
        return "-" if x is None or (isinstance(x, float) and math.isinf(x)) else f"{x:.4g}"
    for c, n, lab, ck in checks:
        lines.append(f"| {c} | {n} | {lab} | {spec_mod.limit_text(ck.row['limit'])} | {ck.row.get('unit', '')} | "
                     f"{fmt(ck.value)} | {fmt(ck.margin)} | {ck.where or '-'} | {ck.status} |")
    return "\n".join(lines)


def diffs(cell: str, data: dict, labels: tuple | None = None) -> list:
    """Every figure of one cell's results against its second method (twomethod's tolerances; the
    derived figures' DERIVED_TOL), at the given labels (default: all)."""
    d = {k: v for k, v in data.get(cell, {}).items() if k not in ("meta", "signoff_record")
         and (labels is None or k in labels or k == "layout")}
    labs = tuple(k for k in d if k != "layout") + (("layout",) if "layout" in d else ())
    return twomethod.compare_results(d, labels=labs) + derived_diffs(cell, d)


def crosscheck(data: dict, labels: tuple | None = None) -> int:
    """The two methods at the given labels (default all); non-zero on a disagreement or nothing to compare."""
    n_all, bad = 0, []
    for c in CELLS:
        ds = diffs(c, data, labels)
        n_all += len(ds)
        bad += [(c, x) for x in ds if not x.ok]
    for c, x in bad:
        print(f"cells crosscheck: {c} {x.label} {x.bench} {x.cond} {x.fig}: A {x.a} B {x.b} (tolerance {x.tol}) "
              f"DISAGREE {x.note}")
    if n_all == 0:
        print("cells crosscheck: no figure to compare (no runs)")
        return 1
    print(f"cells crosscheck: {n_all - len(bad)} of {n_all} figures agree")
    return 1 if bad else 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="pumpclk cells", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("what", choices=["signoff", "sim", "check", "crosscheck", "report", "cace"])
    ap.add_argument("--set", default="ci", help="sim/check: condition set of the schematic runs (ci, signoff)")
    ap.add_argument("--post", action="store_true", help="sim: the extraction at the CI points too")
    ap.add_argument("--results", type=Path, default=RESULTS)
    a = ap.parse_args(argv)
    if a.what == "signoff":
        return signoff(a.results)
    if a.what == "sim":
        run(a.set, a.post, a.results)
        return 0
    if a.what == "cace":
        from .cace import write_all
        for p in write_all():
            print(f"cells cace: {p}")
        return 0
    if not a.results.is_file():
        print(f"cells {a.what}: no results at {a.results} (python -m pumpclk cells sim)", file=sys.stderr)
        return 1
    data = json.loads(a.results.read_text())
    if a.what == "check":
        labels = ("schematic", "post_layout") if a.set == "ci" else ("schematic",)
        cks = check(data, labels, a.set)
        print(table(cks))
        bad = [x for x in cks if x[3].status != "PASS"]
        for c, n, lab, ck in bad:
            print(f"cells check: {c} {n} at {lab}: {ck.status}"
                  + (f" (not measured: {', '.join(ck.unmeasured[:4])})" if ck.unmeasured else ""))
        print(f"cells check: {len(cks) - len(bad)} of {len(cks)} row/label pairs PASS")
        return 1 if bad else 0
    if a.what == "crosscheck":
        return crosscheck(data, ("schematic", "post_layout") if a.set == "ci" else (a.set,))
    from .cells_report import write
    write(data)
    return 0


if __name__ == "__main__":
    sys.exit(main())
