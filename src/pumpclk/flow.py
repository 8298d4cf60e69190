"""Runs the bench suites at a named condition set and writes build/results.json.

Condition sets (specs/pump.yaml, `conditions`):
  ci       short form: typical plus two extremes, short fixed-seed mismatch run
  signoff  full PVT (5 corners x 3 temperatures x 3 supplies), the R/C corners, longer
           fixed-seed mismatch run
  signoff_post  the sign-off benches on the extracted netlist at the PVT extremes (see
           specs/pump.yaml for why not the full set), and (`mc_post`) the pump's start-up bench
           at the first seeds of the mismatch run (results bench `pump_mc`)

Each run's time is kept in results['meta'][label]['benches']: per bench the number of runs and the
summed wall, simulator-CPU and measurement seconds (benches.run_plans), for the sign-off record.
"""
from __future__ import annotations

import json
import threading
import time
from pathlib import Path

import yaml

from . import benches, netlist, sim
from .sim import BUILD, Cond

ROOT = Path(__file__).resolve().parents[2]
SPEC = ROOT / "specs" / "pump.yaml"
RESULTS = BUILD / "results.json"


def load_spec(path: Path = SPEC) -> dict:
    return yaml.safe_load(Path(path).read_text())


def conditions(name: str, spec: dict | None = None, results: dict | None = None
               ) -> tuple[list[Cond], list[Cond], list[Cond]]:
    """(pump/wfg PVT conditions, wfg-only extra conditions, mismatch conditions). A set that takes
    the worst cases of another label's results (`worst_of`) reads them from `results` (default the
    results file build/results.json)."""
    spec = spec or load_spec()
    if name not in spec["conditions"]:
        raise ValueError(f"unknown condition set {name!r}; one of {', '.join(spec['conditions'])}")
    cs = spec["conditions"][name]
    pvt = [Cond(c, float(t), float(v)) for c in cs.get("corners", []) for t in cs.get("temps", [])
           for v in cs.get("vdds", [])]
    pvt += [Cond(c, float(t), float(v)) for c, t, v in cs.get("points", [])]
    if "worst_of" in cs:
        w = cs["worst_of"]
        data = results if results is not None else load_results()
        if w["label"] not in data:
            raise ValueError(f"condition set {name!r} takes the worst cases of the {w['label']!r} results: "
                             f"run that set first ({RESULTS} has none)")
        pvt += [c for c in worst_conditions(spec, data[w["label"]], w.get("per_row", 1)) if c not in pvt]
    pvt = list(dict.fromkeys(pvt))  # a condition named twice runs once
    extra: list[Cond] = []
    return pvt, extra, _mc(cs.get("mc"))


def _mc(mc: dict | None) -> list[Cond]:
    if mc is None:
        return []
    return [Cond(mc["corner"], float(mc["temp"]), float(mc["vdd"]), seed=s)
            for s in range(int(mc["first_seed"]), int(mc["first_seed"]) + int(mc["runs"]))]


def pump_mc_conditions(name: str, spec: dict | None = None) -> list[Cond]:
    """The mismatch conditions at which the set runs the pump's start-up bench (`mc_post`: the
    extracted pump at the first seeds of the schematic's mismatch run; results bench `pump_mc`)."""
    spec = spec or load_spec()
    if name not in spec["conditions"]:
        raise ValueError(f"unknown condition set {name!r}; one of {', '.join(spec['conditions'])}")
    return _mc(spec["conditions"][name].get("mc_post"))


def worst_conditions(spec: dict, res: dict, per_row: int = 1) -> list[Cond]:
    """The PVT conditions of each row's `per_row` worst cases in one label's results, in row order
    (mismatch seeds and sweep points are not PVT conditions and are skipped)."""
    from . import spec as spec_mod
    out: list[Cond] = []
    for row in spec["rows"]:
        if row.get("where"):
            continue  # held at one condition, which the sets name anyway
        ck = spec_mod.check_row(row, res)
        ranked = sorted((m, where) for where, _, m in ck.values if m is not None)
        taken = 0
        for _, where in ranked:
            if taken == per_row:
                break
            parts = where.split("@", 1)[-1].split("/")
            if len(parts) != 3 or not parts[1].endswith("C") or not parts[2].endswith("V"):
                continue
            c = Cond(parts[0], float(parts[1][:-1]), float(parts[2][:-1]))
            taken += 1
            if c not in out:
                out.append(c)
    return out


def expected_keys(cset: str, post: bool, spec: dict | None = None, results: dict | None = None
                  ) -> dict[str, list[str]]:
    """The runs a label of condition set `cset` must hold, {bench: [condition key]}: what `run` plans
    for it (the pump's benches and its disabled-current operating points at every PVT point, the
    pump's mismatch seeds, the trim of each corner at its trim point and the trimmed clock at every
    PVT point; on the schematic also the oscillator's bench, sweeps and mismatch seeds and the DAC's
    DC bench). The spec check reports a row's figure at an expected run that is not there as not
    measured, so that a condition of the set that did not run cannot pass."""
    from . import trim
    spec = spec or load_spec()
    pvt, extra, mcs = conditions(cset, spec, results)
    conds = pvt + extra
    labels = [c.label() for c in conds]
    out: dict[str, list[str]] = {}
    for b in benches.pump_benches(form_of(cset, spec)):
        out[f"pump_{b.name}"] = list(labels)
    for code in benches.OFF_CODES:
        out["pump_off" if code == benches.TRIM_MAX else f"pump_off_c{code}"] = list(labels)
    mcp = pump_mc_conditions(cset, spec)
    if mcp:
        out["pump_mc"] = [c.label() for c in mcp]
    points = [trim.trim_cond(k).label() for k in sorted({c.corner for c in pvt if c.seed is None})]
    out["pump_trim"] = list(points)
    out["pump_trim200"] = list(points)
    out["pump_trimmed"] = list(dict.fromkeys([c.label() for c in pvt if c.seed is None] + points))
    if not post:
        for bench, key, *_ in benches.wfg_points(conds, mcs):
            out.setdefault(bench, []).append(key)
        out["trimdac_dc"] = [c.label() for c in pvt]
    return out


def form_of(cset: str, spec: dict | None = None) -> str:
    """Bench form of a condition set (its `form`, default 'ci'): 'signoff' adds long toggling and the
    cold 200 kHz start."""
    spec = spec or load_spec()
    return spec["conditions"][cset].get("form", "ci")


def write_netlists(out: Path = BUILD / "netlist", wfg_params: dict | None = None,
                   trim_params: dict | None = None) -> benches.Netlists:
    from .blocks.pump import pump
    from .blocks.trimdac import trimdac
    from .blocks.wfg import wfg
    wp, tp = wfg_params or {}, trim_params or {}
    netlist.write(wfg(**wp), out / "wfg.spice")
    netlist.write(trimdac(**tp), out / "trimdac.spice")
    netlist.write(pump(wfg_params=wp, trim_params=tp), out / "pump.spice")
    return benches.Netlists(out / "pump.spice", out / "wfg.spice", trimdac=out / "trimdac.spice")


def run(cset: str, nl: benches.Netlists, label: str = "schematic", results: Path = RESULTS,
        pump: bool = True, wfg: bool = True, only: tuple | None = None, trim: bool = True,
        merge: bool = False) -> dict:
    """Run the suites at condition set `cset` on netlists `nl`; merge into results[label]."""
    spec = load_spec()
    pvt, extra, mcs = conditions(cset, spec)
    t0 = time.time()
    plans = []
    if wfg and nl.wfg is not None:
        plans.append(benches.wfg_plan(nl, pvt + extra, mcs))
    if pump:
        plans.append(benches.pump_plan(nl, pvt + extra, form=form_of(cset, spec), only=only))
        mcp = pump_mc_conditions(cset, spec)
        if mcp and (only is None or "start" in only):
            # the start-up bench at the mismatch seeds, kept apart from the PVT runs as the
            # oscillator's are (wfg_mc beside wfg_osc): the rows that read it name `pump_mc`
            st = benches.pump_plan(nl, mcp, form=form_of(cset, spec), only=("start",), off=False)
            plans.append(benches.Plan([(j, "pump_mc", k) for j, _, k in st.items], st.measure))
    if (pump or trim) and only is None and nl.trimdac is not None:
        # the trim DAC alone at every PVT point of the set (its DC bench: one run of every code)
        from . import trim as trim_mod
        plans.append(trim_mod.dac_plan(nl, pvt))
    timing: dict = {}
    failures: list = []
    trim_box: dict = {}
    th = None
    if trim and only is None:
        # the trim procedure of each process and R/C corner of the set at its trim point, then the
        # trimmed clock at the set's conditions and the 200 kHz setting with the same code: in a
        # thread beside the main batch (the search is a chain of short rounds; its runs take the
        # next free simulator slot first, sim.SLOTS), so that every CPU stays busy to the end
        from . import trim as trim_mod

        def _trim():
            t1 = time.time()
            try:
                trim_box["out"] = trim_mod.run_trim(nl, pvt, label=nl.label, timing=timing, failures=failures)
            except BaseException as e:  # noqa: BLE001 - raised again in the main thread
                trim_box["error"] = e
            print(f"trim on {nl.label}: {time.time() - t1:.0f} s", flush=True)
        th = threading.Thread(target=_trim, name="trim")
        th.start()
    try:
        out = {k: v for part in benches.run_plans(plans, label=nl.label, timing=timing, failures=failures)
               for k, v in part.items()}
        print(f"benches on {nl.label}: {sum(len(p.items) for p in plans)} runs in {time.time() - t0:.0f} s")
    finally:
        if th is not None:
            th.join()
    if "error" in trim_box:
        raise trim_box["error"]
    out.update(trim_box.get("out", {}))
    data = json.loads(results.read_text()) if results.exists() else {}
    if merge:
        # a partial run (--trim-only) adds its benches to the label's earlier results
        data.setdefault(label, {}).update(out)
    else:
        data[label] = out
    from .reports import commit  # the circuit the figures are of: the datasheet and sign-off record name it
    data.setdefault("meta", {})[label] = {"conditions": cset, "netlist": str(nl.pump),
                                          "seconds": round(time.time() - t0, 1), "commit": commit(ROOT),
                                          "benches": benches.rounded_timing(timing),
                                          "failed_runs": failures, "reused_runs": sim.reused_count()}
    results.parent.mkdir(parents=True, exist_ok=True)
    results.write_text(json.dumps(data, indent=1, sort_keys=True))
    if failures:
        # the results are written (the failed runs' figures are missing), then the stage fails
        raise sim.SimError(f"{len(failures)} of {sum(len(p.items) for p in plans)} runs failed on {nl.label}; "
                           f"first: {failures[0]}")
    return data


LAYOUT_JSON = BUILD / "layout" / "pump_layout.json"


def load_results(path: Path = RESULTS) -> dict:
    """build/results.json with the layout facts (area, DNW) of the last `make layout` merged in."""
    data = json.loads(Path(path).read_text()) if Path(path).exists() else {}
    if LAYOUT_JSON.exists():
        data["layout"] = json.loads(LAYOUT_JSON.read_text())
    return data

