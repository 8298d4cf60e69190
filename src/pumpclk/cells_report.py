"""The datasheets of the oscillator `wfg` and the trim DAC `trimdac` as blocks of their own
(reports/wfg.md, reports/trimdac.md; data reports/data/wfg.json, trimdac.json), from the cells'
results (build/cells.json, src/pumpclk/cells.py).

The data holds the CI part (the runs of this commit at the CI points: schematic and extraction) and
the sign-off part (every sign-off corner, temperature and supply, 50 seeds: `make cells-signoff`).
A run of the CI set keeps the sign-off part of the committed data as it was (with its commit), so
that the datasheet always shows the last sign-off beside this commit's CI runs.
"""
from __future__ import annotations

import json
import math
from pathlib import Path

from . import reports

WFG_FIGS = ("freq", "m2_freq", "mid_err", "vpp", "duty", "idd", "edges")
DAC_FIGS = ("dnl_max", "m2_dnl_max", "inl_max", "step_min", "range", "gain_mid", "lsb", "idd_mid", "idd_max",
            "m2_idd_max")


def _runs(d: dict, lab: str, bench: str, figs) -> dict:
    return {c: {k: v.get(k) for k in figs} for c, v in sorted(d.get(lab, {}).get(bench, {}).items())}


def _part(cell: str, d: dict, labels) -> dict:
    out = {}
    for lab in labels:
        if lab not in d:
            continue
        if cell == "wfg":
            out[lab] = {b: _runs(d, lab, b, WFG_FIGS) for b in ("wfg_2m", "wfg_200k")}
            out[lab]["derived"] = (d[lab].get("wfg_derived") or {}).get("tt/27C/1.8V", {})
            out[lab]["mc"] = _runs(d, lab, "wfg_mc", ("freq", "m2_freq", "mid_err"))
        else:
            out[lab] = {"trimdac_dc": _runs(d, lab, "trimdac_dc", DAC_FIGS)}
            tt = (d[lab].get("trimdac_dc") or {}).get("tt/27C/1.8V", {})
            out[lab]["codes_tt"] = tt.get("ib4_codes")
    return out


def _diff(x) -> dict:
    return {"label": x.label, "bench": x.bench, "cond": x.cond, "figure": x.fig, "a": x.a, "b": x.b, "tol": x.tol,
            "note": x.note}


def _xc_text(part: dict, what: str) -> list[str]:
    xc = part.get("crosscheck")
    if not xc:
        return []
    o = [f"Two methods, {what}: {xc['agree']} of {xc['n']} figures agree within their tolerances "
         "(src/pumpclk/twomethod.py; the derived figures: cells.DERIVED_TOL)" + (":" if xc["disagree"] else ".")]
    for x in xc["disagree"]:
        o.append(f"* {x['bench']} {x['cond']} {x['figure']}: A {_g(x['a'], 6)}, B {_g(x['b'], 6)}, tolerance "
                 f"{_g(x['tol'], 3)} {x['note']}")
    return o + [""]


def summary(cell: str, d: dict, old: dict | None) -> dict:
    from . import cells
    meta = d.get("meta", {})
    s = {"cell": cell, "pins": cells.CELLS[cell].pins,
         "ci": {"commit": (meta.get("schematic") or {}).get("commit"), **_part(cell, d, ("schematic", "post_layout"))},
         "layout": {k: (d.get("layout") or {}).get(k) for k in ("bbox_um", "area_mm2", "m2_area_mm2", "m2_bbox_um")},
         "signoff_record": d.get("signoff_record", {})}
    if "signoff" in d:
        s["signoff"] = {"commit": (meta.get("signoff") or {}).get("commit"), **_part(cell, d, ("signoff",))}
    elif old and old.get("signoff"):
        s["signoff"] = old["signoff"]
    # the rows at the CI labels, and (from the sign-off part) at the sign-off
    rows = []
    for c, n, lab, ck in cells.check({cell: d}, ("schematic", "post_layout"), "ci"):
        if c == cell:
            rows.append({"row": n, "label": lab, "status": ck.status, "worst": ck.value, "where": ck.where,
                         "limit": ck.row["limit"], "unit": ck.row.get("unit", "")})
    s["rows"] = rows
    ds = cells.diffs(cell, {cell: d}, ("schematic", "post_layout"))
    s["ci"]["crosscheck"] = {"n": len(ds), "agree": sum(1 for x in ds if x.ok),
                             "disagree": [_diff(x) for x in ds if not x.ok]}
    if "signoff" in d:
        srows = []
        for c, n, lab, ck in cells.check({cell: d}, ("schematic",), "signoff"):
            if c == cell:
                srows.append({"row": n, "label": lab, "status": ck.status, "worst": ck.value, "where": ck.where,
                              "limit": ck.row["limit"], "unit": ck.row.get("unit", "")})
        s["signoff_rows"] = srows
    elif old and old.get("signoff_rows"):
        s["signoff_rows"] = old["signoff_rows"]
    if "signoff" in d:
        ds = cells.diffs(cell, {cell: d}, ("signoff",))
        s["signoff"]["crosscheck"] = {"n": len(ds), "agree": sum(1 for x in ds if x.ok),
                                      "disagree": [_diff(x) for x in ds if not x.ok]}
    return json.loads(json.dumps(s, default=float))


def _f(x, scale=1.0, nd=3):
    if x is None or (isinstance(x, float) and (math.isnan(x) or math.isinf(x))):
        return "-"
    return f"{x * scale:.{nd}f}"


def _g(x, nd=4):
    if x is None or (isinstance(x, float) and (math.isnan(x) or math.isinf(x))):
        return "-"
    return f"{x:.{nd}g}"


def _rows_table(rows) -> list[str]:
    from .spec import limit_text
    out = ["| row | at | limit | unit | worst | worst at | verdict |", "|---|---|---|---|---|---|---|"]
    for r in rows:
        out.append(f"| {r['row']} | {r['label']} | {limit_text(r['limit'])} | {r['unit']} | {_g(r['worst'])} | "
                   f"{r['where'] or '-'} | {r['status']} |")
    return out


def _layout(s: dict) -> list[str]:
    lay, rec = s["layout"], s.get("signoff_record") or {}
    o = ["## Layout"]
    if lay.get("bbox_um"):
        o.append(f"Laid out alone by the project's generator (src/pumpclk/layout/build.py, with the floorplan choices "
                 f"of its block inside the pump): {lay['bbox_um'][0]:g} x {lay['bbox_um'][1]:g} um = "
                 f"{lay['area_mm2']:.6f} mm2 (KLayout), {_g(lay.get('m2_area_mm2'), 6)} mm2 (Magic's bounding box).")
    else:
        o.append("Not built.")
    if rec:
        o.append(f"DRC (Magic drc(full) and KLayout sky130A_mr, feol, beol, offgrid): {rec.get('drc')}; LVS (netgen, "
                 f"with pins, port order and unit arrays): {rec.get('lvs')}; extraction (C only and R+C): {rec.get('pex')}.")
    return o + [""]


def render_wfg(s: dict) -> str:
    ci, so = s["ci"], s.get("signoff") or {}
    o = ["# wfg: the OTA Schmitt-trigger + gm-C relaxation oscillator, a block of its own", "",
         f"Generated by `python -m pumpclk cells report` from build/cells.json: the CI part from the runs of commit "
         f"{ci.get('commit')}, the sign-off part from the runs of commit {so.get('commit', '(none yet)')} "
         "(`make cells-signoff`); do not edit. Rows: specs/wfg.yaml; CACE-style datasheet: cace/wfg.yaml.", "",
         f"Pins {' '.join(s['pins'])}. IB3 and IB4 are currents into their pins (the pump makes IB3 from IREF and IB4 with "
         "the trim DAC); the square wave VSQ is centred on VDD/2 by the symmetry stage; the triangle VTRI ramps at "
         "IB4/CL. Settings of this datasheet: IB4 = the sizing's ib4_2mhz (the 2 MHz setting) and ib4_200khz, IB3 = "
         "its ib3 (build/sizing.json); the sizing is for the laid-out pump, so the schematic runs fast.", ""]
    o += _layout(s)
    o += ["## Rows at the CI points (specs/wfg.yaml)", ""] + _rows_table(s["rows"]) + [""]
    if s.get("signoff_rows"):
        o += ["## Rows at the sign-off (schematic, every sign-off condition)", ""] + _rows_table(s["signoff_rows"]) + [""]
    o += ["## The clock at the CI points (schematic and extraction)", "",
          "| setting | condition | f sch (MHz) | method B | f ext (MHz) | method B | ext/sch | midpoint ext (mV) | Vpp ext (mV) | duty ext | I ext (uA) |",
          "|---|---|---|---|---|---|---|---|---|---|---|"]
    for b in ("wfg_2m", "wfg_200k"):
        sch, ext = (ci.get("schematic") or {}).get(b, {}), (ci.get("post_layout") or {}).get(b, {})
        for c in ext or sch:
            a, e = sch.get(c, {}), ext.get(c, {})
            ratio = e.get("freq") / a["freq"] if a.get("freq") and e.get("freq") else None
            o.append(f"| {b[4:]} | {c} | {_f(a.get('freq'), 1e-6, 4)} | {_f(a.get('m2_freq'), 1e-6, 4)} | "
                     f"{_f(e.get('freq'), 1e-6, 4)} | {_f(e.get('m2_freq'), 1e-6, 4)} | {_f(ratio, 1, 4)} | "
                     f"{_f(e.get('mid_err'), 1e3, 2)} | {_f(e.get('vpp'), 1e3, 1)} | {_f(e.get('duty'), 1, 4)} | "
                     f"{_f(e.get('idd'), 1e6, 2)} |")
    for part, title in ((ci.get("schematic"), "this commit's CI runs (schematic)"),
                        (so.get("signoff"), "the sign-off (schematic, every sign-off condition)")):
        if not part:
            continue
        dv = part.get("derived", {})
        o += ["", f"## Figures from {title}", "",
              "| figure | 2 MHz setting | method B | 200 kHz setting | method B |", "|---|---|---|---|---|"]
        for key, name, nd in (("err_target", "clock at tt/27C/1.8V against the setting's target (%)", 2),
                              ("spread_min", "untrimmed spread, lowest against tt/27C/1.8V (%)", 2),
                              ("spread_max", "untrimmed spread, highest (%)", 2),
                              ("trimmed_min", "trimmed spread, lowest: each corner trimmed at 27 C, 1.8 V (%)", 2),
                              ("trimmed_max", "trimmed spread, highest (%)", 2),
                              ("tc", "temperature coefficient at 27 C, 17-37 C (ppm/C)", 0),
                              ("supply", "supply sensitivity at 27 C, 1.62-1.98 V (%/V)", 2),
                              ("ua_per_mhz", "supply current per MHz at tt/27C/1.8V (uA/MHz)", 2)):
            o.append(f"| {name} | " + " | ".join(
                _f(dv.get(f"{p}wfg_{b}_{key}"), 1, nd) for b in ("2m", "200k") for p in ("", "m2_")) + " |")
        if dv.get("mc_n"):
            o += ["", f"Mismatch at tt/27C/1.8V, 2 MHz setting, {dv['mc_n']:.0f} fixed seeds: clock mean "
                  f"{_f(dv.get('mc_freq_mean'), 1e-6, 4)} MHz (B {_f(dv.get('m2_mc_freq_mean'), 1e-6, 4)}), sigma "
                  f"{_f(dv.get('mc_freq_sigma_pct'), 1, 2)} % (B {_f(dv.get('m2_mc_freq_sigma_pct'), 1, 2)} %); midpoint "
                  f"mean {_f(dv.get('mc_mid_mean'), 1e3, 2)} mV, sigma {_f(dv.get('mc_mid_sigma'), 1e3, 2)} mV "
                  f"(B {_f(dv.get('m2_mc_mid_sigma'), 1e3, 2)} mV), worst {_f(dv.get('mc_mid_worst'), 1e3, 2)} mV."]
    if so.get("signoff"):
        p = so["signoff"]
        o += ["", "## The clock at every sign-off condition (schematic)", "",
              "| condition | f 2 MHz setting (MHz) | f 200 kHz setting (kHz) | midpoint (mV) | Vpp (mV) | duty | I (uA) |",
              "|---|---|---|---|---|---|---|"]
        for c, a in p.get("wfg_2m", {}).items():
            b = p.get("wfg_200k", {}).get(c, {})
            o.append(f"| {c} | {_f(a.get('freq'), 1e-6, 4)} | {_f(b.get('freq'), 1e-3, 2)} | {_f(a.get('mid_err'), 1e3, 2)} | "
                     f"{_f(a.get('vpp'), 1e3, 1)} | {_f(a.get('duty'), 1, 4)} | {_f(a.get('idd'), 1e6, 2)} |")
    o += [""] + _xc_text(ci, "this commit's CI runs") + _xc_text(so, "the sign-off's runs")
    o += ["Method B of each figure: ngspice's own meas in the deck (the clock from the triangle's crossings against "
          "the square wave's in method A; the current from the VSS return), src/pumpclk/twomethod.py; the figures "
          "derived from them computed again from method B's (mismatch statistics with Python's statistics module "
          "against numpy). `python -m pumpclk cells crosscheck` holds each pair.", ""]
    return "\n".join(o)


def render_trimdac(s: dict) -> str:
    ci, so = s["ci"], s.get("signoff") or {}
    o = ["# trimdac: the IB4 trim DAC, a block of its own", "",
         f"Generated by `python -m pumpclk cells report` from build/cells.json: the CI part from the runs of commit "
         f"{ci.get('commit')}, the sign-off part from the runs of commit {so.get('commit', '(none yet)')}; do not edit. "
         "Rows: specs/trimdac.yaml; CACE-style datasheet: cace/trimdac.yaml.", "",
         f"Pins {' '.join(s['pins'])}. IB4 = ITUNE x (N0 + code)/N_D with N0 = 63, N_D = 95 (a multiplying current DAC, "
         "every ratio between identical single-finger pfet units); TRIM0 the LSB, static CMOS levels; NT is ITUNE's "
         "diode line (the pump's soft start uses it). Bench: an operating point at every code, ITUNE at the 2 MHz "
         "setting, IB4 into 0.74 V (the oscillator's diode at tt).", ""]
    o += _layout(s)
    o += ["## Rows at the CI points (specs/trimdac.yaml)", ""] + _rows_table(s["rows"]) + [""]
    if s.get("signoff_rows"):
        o += ["## Rows at the sign-off (schematic, every sign-off condition)", ""] + _rows_table(s["signoff_rows"]) + [""]
    for title, part in (("At the CI points", ci), ("At every sign-off condition", so)):
        for lab in ("schematic", "post_layout", "signoff"):
            runs = (part.get(lab) or {}).get("trimdac_dc")
            if not runs:
                continue
            o += [f"## {title}: {lab.replace('_', ' ')}", "",
                  "| condition | DNL max (LSB) | method B | INL max (LSB) | smallest step (LSB) | range G(63)/G(0) | G(32) | LSB (nA) | supply current, code 32 / 63 (uA) | method B, 63 |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
            for c, r in runs.items():
                o.append(f"| {c} | {_f(r.get('dnl_max'), 1, 4)} | {_f(r.get('m2_dnl_max'), 1, 4)} | {_f(r.get('inl_max'), 1, 4)} | "
                         f"{_f(r.get('step_min'), 1, 4)} | {_f(r.get('range'), 1, 4)} | {_f(r.get('gain_mid'), 1, 4)} | "
                         f"{_f(r.get('lsb'), 1e9, 3)} | {_f(r.get('idd_mid'), 1e6, 3)} / {_f(r.get('idd_max'), 1e6, 3)} | "
                         f"{_f(r.get('m2_idd_max'), 1e6, 3)} |")
            o.append("")
    codes = (ci.get("schematic") or {}).get("codes_tt")
    if codes:
        o += ["IB4 at tt/27C/1.8V (schematic), every 8th code (uA): " + ", ".join(
            f"{k}: {codes[k] * 1e6:.4f}" for k in range(0, len(codes), 8)) + f", {len(codes) - 1}: {codes[-1] * 1e6:.4f}.", ""]
    o += _xc_text(ci, "this commit's CI runs") + _xc_text(so, "the sign-off's runs")
    o += ["Method B: the code steps from the DAC's supply current (the diode's current does not change with the code) "
          "against IB4's source; the supply current from the VSS return plus IB4 minus ITUNE against the VDD source.", ""]
    return "\n".join(o)


def write(data: dict) -> list[Path]:
    out = []
    for cell in ("wfg", "trimdac"):
        d = data.get(cell)
        if not d or "schematic" not in d:
            raise ValueError(f"no runs of {cell} in the results (python -m pumpclk cells sim)")
        _, js = reports.paths(cell)
        old = json.loads(js.read_text()) if js.exists() else None
        out.append(reports.save(cell, summary(cell, d, old)))
        print(f"cells report: {out[-1]}")
    return out
