"""The capacitor tile `captile` as a cell of its own, and the pump with tiles as its flying
capacitors (schematic), held against specs/captile.yaml.

    python -m pumpclk captile netlist       build/netlist/captile.spice, captile_2x2.spice, pump_tiles.spice
    python -m pumpclk captile signoff       layout of the tile and a 2x2 array (layout/captile.py), DRC on both
                                            decks and LVS of each, extraction of the tile (layout/cellpex.py);
                                            verdicts into build/captile.json (non-zero unless every one passes)
    python -m pumpclk captile sim [--post]  the cell's bench (schematic; --post: the extraction too) and the
                                            pump with tiles at the set's conditions -> build/captile.json
    python -m pumpclk captile check         every row of specs/captile.yaml (non-zero on a FAIL or MISSING)
    python -m pumpclk captile report        reports/captile.md from the results (and reports/data/captile.json)

The cell's bench (benches/captile_ac.spice) measures at each T - P bias (P at 0 V) the capacitance
T-P, T-substrate and P-substrate by AC at 1 MHz (method A) and by the charge of 20 mV ramps in a
transient (method B). Every figure's two methods are compared (`crosscheck`).

The pump with tiles (`pump_tiles`): the doubler's flying capacitors are N_TILES tiles each, its
switches TILE_SWITCH x wider, and while EN is low both NMOS switches hold their top nodes at VDD
(clkgen q_hold, doubler g_hold): with the plates low, a top node left floating was charged from VOUT
through its PMOS switch to VDD + |Vtp| (2.33 V across the tile's gate oxide at ff/-40 C/1.98 V in
the toggling bench, 2.11 V at tt/27 C/1.8 V).
"""
from __future__ import annotations

import argparse
import json
import math
import sys
from pathlib import Path

import yaml

from . import benches, netlist, sim, spec as spec_mod
from .sim import BUILD, Cond, Job

ROOT = Path(__file__).resolve().parents[2]
SPEC = ROOT / "specs" / "captile.yaml"
RESULTS = BUILD / "captile.json"
NET = BUILD / "netlist"
CELL_NETLIST = NET / "captile.spice"
ARRAY_NETLIST = NET / "captile_2x2.spice"
PUMP_NETLIST = NET / "pump_tiles.spice"
PEX_CELL = BUILD / "pex" / "captile.spice"
LAYOUT_JSON = BUILD / "cells" / "captile" / "captile_layout.json"
REPORT = ROOT / "reports" / "captile.md"
DATA = ROOT / "reports" / "data" / "captile.json"

# the pump with tiles: tiles per flying capacitor and the switch widths against the pump's
N_TILES = 8
TILE_SWITCH = 2.0
# T - P biases of the cell's bench (V): from 0 through the specified range to the stress limit at
# the highest supply (max(1.98, VDD + 0.15) = 2.13 V)
BIASES = (0.0, 0.3, 0.6, 0.9, 1.2, 1.5, 1.62, 1.8, 1.98, 2.13)
STEP = 0.02         # method B's ramp (V)
F_AC = 1e6          # method A's frequency (Hz)


def load_spec(path: Path = SPEC) -> dict:
    return yaml.safe_load(Path(path).read_text())


# ------------------------------------------------------------------------------------ netlists
def pump_tiles_module():
    """The pump with capacitor tiles as its flying capacitors (blocks/pump.py with the doubler's
    fly = 'tile'), the four-phase clock holding both top nodes at VDD while disabled."""
    from .blocks.doubler import DoublerParams
    from .blocks.pump import pump
    d = DoublerParams()
    dp = dict(fly="tile", n_fly=N_TILES, wn=d.wn * TILE_SWITCH, wp=d.wp * TILE_SWITCH, g_hold=True)
    return pump(doubler_params=dp, clkgen_params=dict(q_hold=True))


def write_netlists(out: Path = NET) -> dict:
    from .blocks.captile import caparray, captile
    paths = {"captile": out / "captile.spice", "captile_2x2": out / "captile_2x2.spice",
             "pump_tiles": out / "pump_tiles.spice"}
    netlist.write(captile(), paths["captile"])
    netlist.write(caparray(nx=2, ny=2), paths["captile_2x2"])
    netlist.write(pump_tiles_module(), paths["pump_tiles"])
    return paths


# ------------------------------------------------------------------------------------ conditions
def _conds(points) -> list[Cond]:
    return [Cond(c, float(t), float(v)) for c, t, v in points]


def cell_conditions(spec: dict | None = None) -> list[Cond]:
    spec = spec or load_spec()
    return _conds(spec["conditions"]["cell"]["points"])


def pump_conditions(spec: dict | None = None) -> list[Cond]:
    """The conditions of every pump bench with tiles."""
    spec = spec or load_spec()
    return _conds(spec["conditions"]["pump"]["points"])


def start_conditions(spec: dict | None = None) -> list[Cond]:
    """The further conditions of the start-up bench alone (VOUT at the other 1.62 V points)."""
    spec = spec or load_spec()
    return _conds(spec["conditions"]["pump"].get("start_points", []))


# ------------------------------------------------------------------------------------ the cell's bench
def _bias_index(v: float) -> str:
    return f"{round(v * 100):03d}"


def control(vdd: float) -> str:
    """The bench's control lines: AC at every bias (both configurations), then the transient of
    method B at the condition's bias (T - P = VDD)."""
    w = 2 * math.pi * F_AC
    lines = []
    for v in BIASES:
        k = _bias_index(v)
        lines += [f"alter vt dc = {v:g}", "alter vp dc = 0", "alter @vp[acmag] = 0",
                  f"ac lin 1 {F_AC:g} {F_AC:g}",
                  f"let c_t = -imag(i(vt))/{w:.10g}",
                  f"echo RESULT ac_t_{k} $&c_t",
                  "alter @vp[acmag] = 1",
                  f"ac lin 1 {F_AC:g} {F_AC:g}",
                  f"let c_ts = -imag(i(vt))/{w:.10g}",
                  f"let c_ps = -imag(i(vp))/{w:.10g}",
                  f"echo RESULT ac_tsub_{k} $&c_ts",
                  f"echo RESULT ac_psub_{k} $&c_ps"]
    # method B: T alone stepped by STEP from 1 to 2 us, then T and P together from 4 to 5 us
    # each charge over its ramp and the 0.1 us around it, less what the source carries in steady state
    # (at 125 C the n-well junction conducts ~1e-10 A at its +/-10 mV: a few % of the charge), read
    # as the mean current over 1 us before the ramp and over 1 us after it, linear across the ramp
    base = lambda b, a: f"({b}*0.1e-6 + ({b}+{a})*0.5e-6 + {a}*0.1e-6)"  # noqa: E731
    lines += ["tran 2n 7u 0 5n",
              "meas tran q_tp integ i(vp) from=0.9u to=2.1u",
              "meas tran b_tp avg i(vp) from=0.4u to=0.9u",
              "meas tran a_tp avg i(vp) from=2.9u to=3.9u",
              "meas tran q_ts integ i(vt) from=3.9u to=5.1u",
              "meas tran b_ts avg i(vt) from=2.9u to=3.9u",
              "meas tran a_ts avg i(vt) from=5.9u to=6.9u",
              "meas tran q_ps integ i(vp) from=3.9u to=5.1u",
              "meas tran b_ps avg i(vp) from=2.9u to=3.9u",
              "meas tran a_ps avg i(vp) from=5.9u to=6.9u",
              f"let m2_tp = (q_tp - {base('b_tp', 'a_tp')})/{STEP:g}",
              f"let m2_ts = -(q_ts - {base('b_ts', 'a_ts')})/{STEP:g}",
              f"let m2_ps = -(q_ps - {base('b_ps', 'a_ps')})/{STEP:g}",
              "echo RESULT m2_c_tp $&m2_tp",
              "echo RESULT m2_c_tsub $&m2_ts",
              "echo RESULT m2_c_psub $&m2_ps"]
    return "\n".join(lines)


def nwell() -> dict:
    """The tile's n-well (area um2, perimeter um): the layout's (build/cells/captile/captile_layout.json),
    else the generator's footprint of the pfet with its ring (blocks/captile.mos_extent)."""
    if LAYOUT_JSON.is_file():
        d = json.loads(LAYOUT_JSON.read_text())
        return {"area": d["nwell_area_um2"], "perim": d["nwell_perim_um"], "source": "the layout's n-well"}
    from .blocks.captile import CaptileParams, mos_extent
    p = CaptileParams()
    x, y = mos_extent(p.nf, p.l, p.w)
    return {"area": x * y, "perim": 2 * (x + y), "source": "the generator's footprint, no layout yet"}


def cell_job(net: Path, cond: Cond, label: str) -> Job:
    vb = cond.vdd
    nw = nwell()
    # method B's steps centred on the bias: T from vb - h to vb + h (P at -h), then T and P together
    # by STEP, P from -h to +h about its 0 V (the n-well junction's capacitance is not linear: a step
    # from 0 to +20 mV read its chord 2 % below the capacitance at 0 V, ss/125 C)
    h = STEP / 2
    tpwl = [(0.0, vb - h), (1e-6, vb - h), (2e-6, vb + h), (4e-6, vb + h), (5e-6, vb + h + STEP), (7e-6, vb + h + STEP)]
    ppwl = [(0.0, -h), (4e-6, -h), (5e-6, h), (7e-6, h)]
    return Job("captile_ac", cond, {"netlist": str(Path(net).resolve()), "cell": "captile",
                                     "bias_list": " ".join(f"{v:g}" for v in BIASES), "p_ac": "0",
                                     "control": control(vb), "tstop": 7e-6, "nw_area": f"{nw['area']:.6g}",
                                     "nw_perim": f"{nw['perim']:.6g}", "nw_source": nw["source"]},
               name=label, stim={"t_pwl": tpwl, "p_pwl": ppwl})


def cell_figures(res: dict, vdd: float) -> dict:
    """Figures of one run of the cell's bench (F; ratios)."""
    out: dict = {}
    for v in BIASES:
        k = _bias_index(v)
        need = [f"ac_t_{k}", f"ac_tsub_{k}", f"ac_psub_{k}"]
        if any(n not in res for n in need):
            raise ValueError(f"the bench printed no capacitance at T - P = {v:g} V")
        out[f"c_tp_{k}"] = res[f"ac_t_{k}"] - res[f"ac_tsub_{k}"]
    kb = _bias_index(vdd)
    if f"c_tp_{kb}" not in out:
        raise ValueError(f"T - P = {vdd:g} V is not one of the bench's biases")
    out["c_tp"] = out[f"c_tp_{kb}"]
    out["c_tsub"] = res[f"ac_tsub_{kb}"]
    out["c_psub"] = res[f"ac_psub_{kb}"]
    # the specified range (T - P from RANGE[0] to RANGE[1]): the least and greatest capacitance over
    # it against the capacitance at the condition's supply
    inside = [out[f"c_tp_{_bias_index(v)}"] for v in BIASES if RANGE[0] - 1e-9 <= v <= RANGE[1] + 1e-9]
    out["c_range_min"] = min(inside) / out["c_tp"]
    out["c_range_max"] = max(inside) / out["c_tp"]
    for k in ("m2_c_tp", "m2_c_tsub", "m2_c_psub"):
        if k not in res:
            raise ValueError(f"the bench printed no {k}")
        out[k] = res[k]
    return out


RANGE = (1.2, 2.13)   # T - P over which the tile is specified (V)


def cell_plan(net: Path, conds: list[Cond], label: str) -> benches.Plan:
    items = [(cell_job(net, c, label), "captile_ac", c.label()) for c in conds]

    def meas(job, res):
        return cell_figures(res, job.cond.vdd)
    return benches.Plan(items, meas)


# ------------------------------------------------------------------------------------ running
def expected(spec: dict | None = None) -> dict:
    """{label: {bench: [condition]}}: the runs each label must hold."""
    spec = spec or load_spec()
    cell = [c.label() for c in cell_conditions(spec)]
    pump = [c.label() for c in pump_conditions(spec)]
    pb = {f"pump_{b.name}": list(pump) for b in benches.pump_benches("ci")}
    pb["pump_start"] += [c.label() for c in start_conditions(spec)]
    pb["pump_off"] = list(pump)
    return {"schematic": {"captile_ac": cell}, "post_layout": {"captile_ac": cell}, "tiles": pb}


def run(post: bool = False, pump: bool = True, results: Path = RESULTS) -> dict:
    spec = load_spec()
    paths = write_netlists()
    plans, labels = [], []
    plans.append(cell_plan(paths["captile"], cell_conditions(spec), "schematic"))
    labels.append("schematic")
    if post:
        if not PEX_CELL.is_file():
            raise FileNotFoundError(f"no extraction of the cell at {PEX_CELL} (make captile-layout)")
        plans.append(cell_plan(PEX_CELL, cell_conditions(spec), "post_layout"))
        labels.append("post_layout")
    if pump:
        nl = benches.Netlists(paths["pump_tiles"], label="tiles")
        p = benches.pump_plan(nl, pump_conditions(spec), form="ci", off=False)
        st = benches.pump_plan(nl, start_conditions(spec), form="ci", only=("start",), off=False)
        offs = [(benches.pump_off_job(nl, c), "pump_off", c.label()) for c in pump_conditions(spec)]
        plans.append(benches.Plan(p.items + st.items + offs,
                                  lambda job, res, _m=p.measure: {} if job.bench == "pump_off" else _m(job, res)))
        labels.append("tiles")
    failures: list = []
    outs = benches.run_plans(plans, label="captile", failures=failures)
    data = json.loads(results.read_text()) if results.exists() else {}
    for lab, out in zip(labels, outs):
        data[lab] = out
    if LAYOUT_JSON.is_file():
        data["layout"] = json.loads(LAYOUT_JSON.read_text())
    from .reports import commit
    data["meta"] = {"commit": commit(ROOT), "labels": labels, "failed_runs": failures}
    if post and "signoff" not in data:
        print("captile sim: no sign-off record in the results (python -m pumpclk captile signoff first)")
    results.parent.mkdir(parents=True, exist_ok=True)
    results.write_text(json.dumps(data, indent=1, sort_keys=True))
    if failures:
        raise sim.SimError(f"{len(failures)} runs failed; first: {failures[0]}")
    return data


# ------------------------------------------------------------------------------------ sign-off
def signoff(results: Path = RESULTS) -> int:
    """Layout, DRC (both decks), LVS of the tile and of a 2x2 array, extraction of the tile."""
    from .layout import captile as lay, cellpex
    from .layout import signoff as so
    paths = write_netlists()
    rc = lay.main(["--out", str(BUILD / "cells" / "captile"), "--netlist-dir", ""])
    rec: dict = {}
    ok = rc == 0
    for cell in ("captile", "captile_2x2"):
        gds = BUILD / "gds" / f"{cell}.gds"
        r = {"drc": "not run", "lvs": "not run"}
        if ok and gds.is_file():
            r["drc"] = "0 (both decks)" if so.drc(gds, cell, BUILD / "drc" / cell) == 0 else "FAIL"
            try:
                r["lvs"] = "match" if so.lvs(gds, cell, paths[cell], BUILD / "lvs" / cell) == 0 else "FAIL"
            except so.GdsError as e:
                print(f"captile lvs {cell}: {e}")
                r["lvs"] = "FAIL"
        rec[cell] = r
        ok = ok and r["drc"] != "FAIL" and r["lvs"] == "match" and r["drc"] != "not run"
    prc = cellpex.main(["--gds", str(BUILD / "gds" / "captile.gds"), "--top", "captile", "--out", str(PEX_CELL),
                        "--netlist", str(paths["captile"]), "--no-ac"]) if ok else 1
    rec["captile"]["pex"] = "written" if prc == 0 else "FAIL"
    ok = ok and prc == 0
    data = json.loads(results.read_text()) if results.exists() else {}
    data["signoff"] = rec
    results.parent.mkdir(parents=True, exist_ok=True)
    results.write_text(json.dumps(data, indent=1, sort_keys=True))
    print("captile signoff: " + "; ".join(f"{c}: DRC {r['drc']}, LVS {r['lvs']}" for c, r in rec.items())
          + f": {'PASS' if ok else 'FAIL'}")
    return 0 if ok else 1


# ------------------------------------------------------------------------------------ check
def derived(data: dict) -> dict:
    """Figures computed from others: the capacitance per um2 of the tile's pitch (needs the layout)."""
    from .captile_report import hand_c, tile_params
    lay = data.get("layout") or {}
    a = lay.get("tile_pitch_area_um2")
    ch = hand_c(**tile_params())["total"]
    out = {}
    for lab in ("schematic", "post_layout"):
        rows = data.get(lab, {}).get("captile_ac", {})
        out[lab] = {}
        for k, v in rows.items():
            c = v.get("c_tp")
            out[lab][k] = {"c_hand_ratio": c / ch if c is not None else None,
                           "c_density": c / a if (c is not None and a) else None}
    return out


def check(data: dict, spec: dict | None = None) -> list[tuple[str, str, spec_mod.Check]]:
    """Every row at every label it names: [(row, label, Check)]."""
    spec = spec or load_spec()
    exp = expected(spec)
    der = derived(data)
    out = []
    for row in spec["rows"]:
        for lab in row["labels"]:
            res = dict(data.get(lab, {}))
            if lab in der:
                res["captile_derived"] = der[lab]
            e = dict(exp.get(lab, {}))
            if any(s.startswith("captile_derived.") for s in row["from"]):
                e["captile_derived"] = exp.get(lab, {}).get("captile_ac", [])
            if "layout" in data:
                res["layout"] = data["layout"]
            out.append((row["name"], lab, spec_mod.check_row(row, res, e)))
    return out


def table(checks) -> str:
    lines = ["| row | label | limit | unit | worst | margin | worst at | verdict |", "|---|---|---|---|---|---|---|---|"]
    for name, lab, c in checks:
        fmt = lambda x: "-" if x is None else (f"{x:.4g}" if not (isinstance(x, float) and math.isinf(x)) else "n/m")
        lines.append(f"| {name} | {lab} | {spec_mod.limit_text(c.row['limit'])} | {c.row.get('unit', '')} | "
                     f"{fmt(c.value)} | {fmt(c.margin)} | {c.where or '-'} | {c.status} |")
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="pumpclk captile", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("what", choices=["netlist", "signoff", "sim", "check", "report", "crosscheck"])
    ap.add_argument("--post", action="store_true", help="sim: the extraction of the cell too")
    ap.add_argument("--no-pump", action="store_true", help="sim: the cell only")
    ap.add_argument("--results", type=Path, default=RESULTS)
    a = ap.parse_args(argv)
    if a.what == "netlist":
        for k, p in write_netlists().items():
            print(f"captile: {p}")
        return 0
    if a.what == "signoff":
        return signoff(a.results)
    if a.what == "sim":
        run(post=a.post, pump=not a.no_pump, results=a.results)
        return 0
    if not a.results.is_file():
        print(f"captile {a.what}: no results at {a.results} (python -m pumpclk captile sim)", file=sys.stderr)
        return 1
    data = json.loads(a.results.read_text())
    if a.what == "check":
        cks = check(data)
        print(table(cks))
        bad = [(n, l, c) for n, l, c in cks if c.status != "PASS"]
        for n, l, c in bad:
            print(f"captile check: {n} at {l}: {c.status}" + (f" (not measured: {', '.join(c.unmeasured)})" if c.unmeasured else ""))
        print(f"captile check: {len(cks) - len(bad)} of {len(cks)} row/label pairs PASS")
        return 1 if bad else 0
    if a.what == "crosscheck":
        from .captile_report import crosscheck
        return crosscheck(data)
    from .captile_report import write
    write(data)
    return 0


if __name__ == "__main__":
    sys.exit(main())
