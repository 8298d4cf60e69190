"""The capacitor tile's datasheet (reports/captile.md, data reports/data/captile.json), its hand
values, the comparison of its two methods, and the hand analysis's section on the flying
capacitance a tiled doubler needs (reports/hand-analysis.md, 'Capacitor tiles').

Hand value of one tile: the MIM plate by the kit model's own area formula (devices.mim_cap) plus
the gate in accumulation, COX_ACC x W x L (the kit's documentation figure for pfet_01v8 with the
gate 1.62-1.98 V above its n-well, 8.4-8.5 fF/um2; the project's tool recipe, 'Device facts').

Flying capacitance needed (hand): VOUT(min) = 2 VDD - L0 - I / (2 f Cfly). L0 is what the loss
budget of the four-phase doubler holds apart from the delivery droop (recharge, plate swing, the
top-plate divider, the PMOS switch, the ripple below the mean), read at the pump's measured point
as L0 = 2 VDD - VOUT - I / (2 f Cfly) with its Cfly of MIM plates, on the schematic and on the
extraction. Then Cfly = I / (2 f (2 VDD - 3.2 V - L0)) at each supply, in tiles of the extracted
tile's capacitance, each taking the tile's pitch of silicon.
"""
from __future__ import annotations

import json
import math
from pathlib import Path

from . import reports
from .sim import BUILD

COX_ACC = 8.45e-15       # F/um2, pfet_01v8 gate in accumulation at 1.62-1.98 V (kit documentation figure)
ILOAD = 5e-6
VTARGET = 3.2
SUPPLIES = (1.62, 1.64, 1.66, 1.70, 1.80, 1.98)
# method A against method B: relative tolerance and an absolute floor (F)
TOL = {"c_tp": (0.005, 1e-15), "c_tsub": (0.02, 0.2e-15), "c_psub": (0.02, 0.5e-15)}


def hand_c(plate: float, nf: int, l: float, w: float) -> dict:
    from .devices import mim_cap
    cm = mim_cap(plate, plate)
    cg = COX_ACC * w * l
    return {"mim": cm, "mos": cg, "total": cm + cg}


def tile_params() -> dict:
    from .blocks.captile import CaptileParams
    p = CaptileParams()
    return {"plate": p.plate, "nf": p.nf, "l": p.l, "w": p.w}


# ------------------------------------------------------------------------------------ two methods
def crosscheck_rows(data: dict) -> list[dict]:
    out = []
    for lab in ("schematic", "post_layout"):
        for cond, r in data.get(lab, {}).get("captile_ac", {}).items():
            for fig, (rel, floor) in TOL.items():
                a, b = r.get(fig), r.get(f"m2_{fig}")
                if lab == "schematic" and fig != "c_tp":
                    continue   # no substrate in the schematic: both methods read ~0
                ok = a is not None and b is not None and abs(a - b) <= max(rel * abs(b), floor)
                out.append({"label": lab, "cond": cond, "figure": fig, "a": a, "b": b, "ok": ok})
    return out


def pump_diffs(data: dict) -> list:
    """The pump with tiles: every figure of its runs that the pump's two methods measure
    (twomethod.compare_results, the pump's tolerances)."""
    from . import twomethod
    return twomethod.compare_results(data, labels=("tiles",))


def crosscheck(data: dict) -> int:
    rows = crosscheck_rows(data)
    bad = [r for r in rows if not r["ok"]]
    for r in bad:
        print(f"captile crosscheck: {r['label']} {r['cond']} {r['figure']}: A {r['a']} B {r['b']} DISAGREE")
    if not rows:
        print("captile crosscheck: no figure to compare (no runs of the cell's bench)")
        return 1
    print(f"captile crosscheck: the cell: {len(rows) - len(bad)} of {len(rows)} figures agree")
    diffs = pump_diffs(data)
    pbad = [d for d in diffs if not d.ok]
    for d in pbad:
        print(f"captile crosscheck: tiles {d.bench} {d.cond} {d.fig}: A {d.a} B {d.b} (tolerance {d.tol}) "
              f"DISAGREE {d.note}")
    if not diffs:
        print("captile crosscheck: no figure of the pump with tiles to compare (no runs)")
        return 1
    print(f"captile crosscheck: the pump with tiles: {len(diffs) - len(pbad)} of {len(diffs)} figures agree")
    return 1 if bad or pbad else 0


# ------------------------------------------------------------------------------------ hand analysis
def need(pump_results: dict, cfly_pump: float, c_tile: float, pitch_area: float, circuits_um2: float | None) -> dict:
    """The flying capacitance per side needed at each supply for VOUT >= 3.2 V at 5 uA, from the
    pump's measured point (ss/125 C/1.62 V: the slowest clock with the lowest supply of the CI set)."""
    cond = "ss/125C/1.62V"
    out = {"cond": cond, "cfly_pump": cfly_pump, "c_tile": c_tile, "pitch_area_um2": pitch_area,
           "circuits_um2": circuits_um2, "sides": {}}
    for lab in ("schematic", "post_layout"):
        r = pump_results.get(lab, {}).get("pump_start", {}).get(cond)
        if not r or r.get("vout") is None or r.get("freq") is None:
            continue
        vdd, f = 1.62, r["freq"]
        droop = ILOAD / (2 * f * cfly_pump)
        l0 = 2 * vdd - r["vout"] - droop
        rows = []
        for v in SUPPLIES:
            head = 2 * v - VTARGET - l0
            if head <= 0:
                rows.append({"vdd": v, "cfly": None, "tiles": None, "area_um2": None})
                continue
            cf = ILOAD / (2 * f * head)
            n = math.ceil(cf / c_tile)
            rows.append({"vdd": v, "cfly": cf, "tiles": n, "area_um2": 2 * n * pitch_area})
        out["sides"][lab] = {"vout": r["vout"], "freq": f, "droop": droop, "l0": l0, "rows": rows}
    return out


def render_hand_section(t: dict) -> str:
    """The hand analysis's section on capacitor tiles (hand.json's `tiles`)."""
    u = lambda x, s=1e12, nd=1: "-" if x is None else f"{x * s:.{nd}f}"  # noqa: E731
    out = ["## Capacitor tiles: the flying capacitance 3.2 V needs",
           f"From the pump's start-up bench at {t['cond']} (5 uA, the nominal clock): L0 = 2 VDD - VOUT - "
           f"I/(2 f Cfly) with its Cfly of {t['cfly_pump'] * 1e12:.2f} pF (MIM), the loss budget's terms that do "
           "not scale with 1/Cfly; then Cfly = I / (2 f (2 VDD - 3.2 V - L0)) per flying capacitor at each supply "
           f"(the same clock), in tiles of {t['c_tile'] * 1e12:.3f} pF (the extracted tile, tt 27 C, T - P = 1.8 V), "
           f"each {t['pitch_area_um2']:.1f} um2 of silicon at the array's pitch (src/pumpclk/captile_report.py).", ""]
    for lab, s in t["sides"].items():
        out += [f"### {lab.replace('_', ' ')}: VOUT {s['vout']:.4f} V at {s['freq'] / 1e6:.3f} MHz; droop "
                f"I/(2 f Cfly) {s['droop'] * 1e3:.1f} mV, L0 {s['l0'] * 1e3:.1f} mV", "",
                "| VDD (V) | Cfly per side (pF) | tiles per side | tile area, both sides (mm2) |", "|---|---|---|---|"]
        for r in s["rows"]:
            if r["cfly"] is None:
                out.append(f"| {r['vdd']:g} | out of reach (2 VDD - 3.2 V <= L0) | - | - |")
            else:
                out.append(f"| {r['vdd']:g} | {r['cfly'] * 1e12:.1f} | {r['tiles']} | {r['area_um2'] / 1e6:.4f} |")
        out.append("")
    if t.get("circuits_um2"):
        ca = t["circuits_um2"]
        out += [f"The other circuits take {ca / 1e6:.4f} mm2 of silicon (the pump's layout: the sum of its blocks' "
                "boxes and the global channel below them; the MIM plates sit over them today). Tiles need silicon of "
                "their own (the MOS is under the plate), so a block with tiles takes the sum of the two, against the "
                "brief's 0.03 mm2 (the output capacitor, MIM only, can stay over the circuits). A sum within 0.03 mm2 is needed, not enough: the floorplan packs rectangles:", "",
                "| VDD (V) | " + " | ".join(f"{lab.replace('_', ' ')}: circuits + tiles (mm2)" for lab in t["sides"]) + " |",
                "|---|" + "---|" * len(t["sides"])]
        for i, v in enumerate(SUPPLIES):
            cells = []
            for s in t["sides"].values():
                r = s["rows"][i]
                cells.append("-" if r["area_um2"] is None else
                             f"{(ca + r['area_um2']) / 1e6:.4f}" + (" (<= 0.03)" if ca + r["area_um2"] <= 30000 else ""))
            out.append(f"| {v:g} | " + " | ".join(cells) + " |")
        out.append("")
    return "\n".join(out)


def circuits_area() -> float | None:
    """Silicon the pump's circuits take in its layout (um2): the sum of its blocks' boxes (their row
    stacks with their routing) and the global channel below them across the block's width."""
    p = BUILD / "layout" / "pump_layout.json"
    if not p.exists():
        return None
    d = json.loads(p.read_text())
    bx = d.get("blocks") or {}
    if not bx:
        return None
    boxes = sum((v[0][1] - v[0][0]) * (v[1][1] - v[1][0]) for v in bx.values())
    x0, x1 = min(v[0][0] for v in bx.values()), max(v[0][1] for v in bx.values())
    channel = (x1 - x0) * min(v[1][0] for v in bx.values())
    return boxes + channel


# ------------------------------------------------------------------------------------ datasheet
def summary(data: dict) -> dict:
    """The report's data: every figure it prints, from the results (build/captile.json)."""
    from . import captile_flow as cf
    tp = tile_params()
    h = hand_c(**tp)
    cks = cf.check(data)
    lay = data.get("layout") or {}
    out = {"commit": data.get("meta", {}).get("commit"), "params": tp, "hand": h,
           "layout": {k: lay.get(k) for k in ("pitch_um", "tile_pitch_area_um2", "nwell_area_um2", "nwell_perim_um",
                                              "gap_um", "met3_um", "mos_um")},
           "rows": [{"row": n, "label": l, "status": c.status, "worst": c.value, "margin": c.margin, "where": c.where,
                     "limit": c.row["limit"], "unit": c.row.get("unit", "")} for n, l, c in cks],
           "cell": {}, "pump": {}, "crosscheck": crosscheck_rows(data), "signoff": data.get("signoff", {})}
    diffs = pump_diffs(data)
    out["pump_crosscheck"] = [sum(1 for d in diffs if d.ok), len(diffs)]
    for lab in ("schematic", "post_layout"):
        for cond, r in data.get(lab, {}).get("captile_ac", {}).items():
            out["cell"].setdefault(cond, {})[lab] = {k: r.get(k) for k in ("c_tp", "m2_c_tp", "c_tsub", "c_psub",
                                                                          "c_range_min", "c_range_max")}
            if cond == "tt/27C/1.8V":
                out.setdefault("cv", {})[lab] = {k: v for k, v in r.items() if k.startswith("c_tp_")}
    for cond, r in data.get("tiles", {}).get("pump_start", {}).items():
        d = {k: r.get(k) for k in ("vout", "ripple", "t90", "i_active", "freq", "q_back", "dead_time", "stress", "stress_at")}
        for b in ("toggle", "ramp", "load", "200k", "200k_5u", "tune"):
            rr = data["tiles"].get(f"pump_{b}", {}).get(cond, {})
            d[f"stress_{b}"] = rr.get("stress")
            d[f"stress_at_{b}"] = rr.get("stress_at")
        d["t90_last"] = data["tiles"].get("pump_toggle", {}).get(cond, {}).get("t90_last")
        d["i_off"] = data["tiles"].get("pump_off", {}).get(cond, {}).get("i_off")
        d["vout_200k_5u"] = data["tiles"].get("pump_200k_5u", {}).get(cond, {}).get("vout")
        out["pump"][cond] = d
    return out


def render(s: dict) -> str:
    f = lambda x, sc=1.0, nd=3: "-" if x is None else f"{x * sc:.{nd}f}"  # noqa: E731
    p, h, lay = s["params"], s["hand"], s["layout"]
    o = [f"# captile: MOS capacitance under a MIM plate",
         "",
         f"Generated by `python -m pumpclk captile report` from build/captile.json (runs of commit {s['commit']}); "
         "do not edit. The cell: blocks/captile.py (schematic), layout/captile.py (layout), specs/captile.yaml (rows).",
         "",
         f"One cap_mim_m3_1 plate {p['plate']:g} x {p['plate']:g} um (top plate, met4, on T; bottom plate, met3, on P) "
         f"with one pfet_01v8 under it: nf {p['nf']}, L {p['l']:g} um, W {p['w']:g} um in all; gate on T, source, drain "
         "and n-well (with its tap ring) on P. Used with T above P by 1.2..2.13 V (a doubler's flying capacitor: "
         "the gate surface in accumulation). The gate reaches the top plate through a met3 island in the gap between "
         "plates; tiles abut on their pitch, P joining on met3 and T on met4.",
         "",
         "## Layout",
         f"Pitch {lay['pitch_um'][0]:g} x {lay['pitch_um'][1]:g} um = {lay['tile_pitch_area_um2']:.1f} um2 per tile; "
         f"the pfet with its ring {lay['mos_um'][0]:g} x {lay['mos_um'][1]:g} um under the plate's met3 "
         f"{lay['met3_um'][0]:g} x {lay['met3_um'][1]:g} um; n-well {lay['nwell_area_um2']:.1f} um2, "
         f"perimeter {lay['nwell_perim_um']:.1f} um." if lay.get("pitch_um") else "## Layout\nNot built.",
         ""]
    if s.get("signoff"):
        o += ["| cell | DRC errors, Magic drc(full) and KLayout sky130A_mr (feol, beol, offgrid) | LVS (netgen, port order) | extraction |",
              "|---|---|---|---|"]
        for cell, v in s["signoff"].items():
            o.append(f"| {cell} | {v.get('drc', '-')} | {v.get('lvs', '-')} | {v.get('pex', '-')} |")
        o.append("")
    o += ["## Rows (specs/captile.yaml)", "", "| row | at | limit | unit | worst | margin | worst at | verdict |",
          "|---|---|---|---|---|---|---|---|"]
    from .spec import limit_text
    def num(x, nd):
        return "-" if x is None or (isinstance(x, float) and math.isinf(x)) else f"{x:.{nd}g}"
    for r in s["rows"]:
        o.append(f"| {r['row']} | {r['label']} | {limit_text(r['limit'])} | {r['unit']} | {num(r['worst'], 4)} | "
                 f"{num(r['margin'], 3)} | {r['where'] or '-'} | {r['status']} |")
    o += ["", "## Hand value",
          f"MIM {h['mim'] * 1e12:.3f} pF (the kit model's 2 fF/um2 x (side + 0.15 um)^2) + gate {h['mos'] * 1e12:.3f} pF "
          f"({COX_ACC * 1e15:.2f} fF/um2 x {p['w']:g} x {p['l']:g} um) = {h['total'] * 1e12:.3f} pF.", "",
          "## The cell over conditions (T - P = the condition's supply, P at 0 V)", "",
          "| condition | C T-P sch (pF) | method B | C T-P ext (pF) | method B | T-sub ext (fF) | P-sub ext (fF) | C over 1.2..2.13 V / C, least..greatest (ext) |",
          "|---|---|---|---|---|---|---|---|"]
    for cond, v in s["cell"].items():
        a, b = v.get("schematic", {}), v.get("post_layout", {})
        o.append(f"| {cond} | {f(a.get('c_tp'), 1e12)} | {f(a.get('m2_c_tp'), 1e12)} | {f(b.get('c_tp'), 1e12)} | "
                 f"{f(b.get('m2_c_tp'), 1e12)} | {f(b.get('c_tsub'), 1e15, 2)} | {f(b.get('c_psub'), 1e15, 1)} | "
                 f"{f(b.get('c_range_min'))}..{f(b.get('c_range_max'))} |")
    if s.get("cv"):
        o += ["", "C-V at tt 27 C (T - P in V, C T-P in pF):", "",
              "| T - P | " + " | ".join(lab for lab in s["cv"]) + " |", "|---|" + "---|" * len(s["cv"])]
        keys = sorted(next(iter(s["cv"].values())))
        for k in keys:
            o.append(f"| {int(k[-3:]) / 100:.2f} | " + " | ".join(f(v.get(k), 1e12) for v in s["cv"].values()) + " |")
    o += ["", "## The pump with tiles as its flying capacitors (schematic)",
          "`pump_tiles` (captile_flow.pump_tiles_module): 8 tiles per flying capacitor, the doubler's switches twice as "
          "wide, and while EN is low both switch phases high with the gate-recharge pair cut, so that both NMOS "
          "switches hold their top nodes at VDD (a floating top node rose to VDD + |Vtp| with its plate low: 2.33 V "
          "across the tile's oxide at ff/-40 C/1.98 V). The tiles' n-well junctions are not in this schematic "
          "(~0.13 pF per tile at 0 V on P, ~1.7 % of the plate driver's load).", "",
          "| condition | VOUT (V) | ripple (mV) | t90 (us) | t90 last enable (us) | I active (uA) | I disabled (nA) | clock (MHz) | q_back (pC) | dead time (ns) | VOUT 200 kHz 5 uA (V) |",
          "|---|---|---|---|---|---|---|---|---|---|---|"]
    for cond, d in s["pump"].items():
        o.append(f"| {cond} | {f(d['vout'], 1, 4)} | {f(d['ripple'], 1e3, 1)} | {f(d['t90'], 1e6, 2)} | {f(d['t90_last'], 1e6, 2)} | "
                 f"{f(d['i_active'], 1e6, 1)} | {f(d['i_off'], 1e9, 2)} | {f(d['freq'], 1e-6, 3)} | {f(d['q_back'], 1e12, 4)} | "
                 f"{f(d['dead_time'], 1e9, 2)} | {f(d['vout_200k_5u'], 1, 4)} |")
    o += ["", "Largest voltage held >= 1 ns across a terminal pair, per bench (V; where):", "",
          "| condition | start-up | toggling | supply ramp | load | 200 kHz | 200 kHz 5 uA | tuning |", "|---|---|---|---|---|---|---|---|"]
    for cond, d in s["pump"].items():
        def one(v, at):
            return "-" if v is None else f"{f(v)} ({at})"
        cells = [one(d["stress"], d["stress_at"])] + [one(d[f"stress_{b}"], d[f"stress_at_{b}"])
                                                      for b in ("toggle", "ramp", "load", "200k", "200k_5u", "tune")]
        o.append(f"| {cond} | " + " | ".join(cells) + " |")
    n_ok = sum(1 for r in s["crosscheck"] if r["ok"])
    pd = s.get("pump_crosscheck", [0, 0])
    o += ["", "## Two methods", f"Each capacitance by AC (method A) and by the charge of a 20 mV ramp (method B): "
          f"{n_ok} of {len(s['crosscheck'])} figures agree within their tolerance "
          "(c_tp 0.5 %, c_tsub 2 % or 0.2 fF, c_psub 2 % or 0.5 fF). The pump with tiles: its runs measured by the "
          f"pump's two methods (src/pumpclk/twomethod.py, the pump's tolerances): {pd[0]} of {pd[1]} figures agree."
          if s["crosscheck"] else "## Two methods\nNo runs.", ""]
    return "\n".join(o)


def write(data: dict) -> Path:
    s = json.loads(json.dumps(summary(data), default=float))
    md = reports.save("captile", s)
    # the hand analysis's section on tiles
    from .blocks.doubler import DoublerParams
    from .devices import mim_cap
    res = json.loads((BUILD / "results.json").read_text()) if (BUILD / "results.json").exists() else {}
    d = DoublerParams()
    cfly = d.n_fly * mim_cap(d.mim_unit, d.mim_unit)
    c_tile = (data.get("post_layout", {}).get("captile_ac", {}).get("tt/27C/1.8V", {}) or {}).get("c_tp")
    area = (data.get("layout") or {}).get("tile_pitch_area_um2")
    if not (c_tile and area and res):
        raise ValueError("the hand analysis's section on tiles needs the extracted tile at tt/27C/1.8V, the layout's "
                         f"pitch and the pump's runs ({BUILD / 'results.json'}): "
                         + ", ".join(n for n, v in (("tile", c_tile), ("pitch", area), ("pump runs", res)) if not v) + " missing")
    _, js = reports.paths("hand")
    hand = json.loads(js.read_text())
    hand["tiles"] = need(res, cfly, c_tile, area, circuits_area())
    if not hand["tiles"]["sides"]:
        raise ValueError(f"no start-up run of the pump at {hand['tiles']['cond']} in {BUILD / 'results.json'}")
    reports.save("hand", hand)
    print(f"captile report: {md}")
    return md
