"""reports/signoff-trim.md: the sign-off record of the trim rows (`make signoff-trim`).

The trim of every process and R/C corner of the sign-off sets at its trim point (27 C, 1.8 V), the
trimmed clock at every sign-off condition of its corner, the 200 kHz setting with the same code, and
the DAC alone at every schematic sign-off point; on the schematic (set `signoff`) and on the
reduced R+C extraction (set `signoff_post`). collect() puts what the record shows into
reports/data/signoff_trim.json; render() writes the text from that file alone (reports.py).
"""
from __future__ import annotations

import datetime
import math
from pathlib import Path

from . import flow, reports, spec as spec_mod
from .trim import F200_TARGET, F_TARGET

ROWS = ("clock_trim", "clock_trimmed", "clock_trim_200k", "dac_dnl", "dac_monotonic")
BENCHES = ("pump_trim", "pump_trimmed", "pump_trim200", "trimdac_dc")
LABELS = ("schematic", "post_layout")


def collect(results: dict, commit: str, today: str, sp: dict | None = None,
            source: str = "build/results_trim.json") -> dict:
    sp = sp or flow.load_spec()
    rows = [r for r in sp["rows"] if r["name"] in ROWS]
    out = {"commit": commit, "date": today, "rows": rows, "labels": {}, "source": source}
    for lab in LABELS:
        res = results.get(lab, {})
        if not any(b in res for b in BENCHES):
            continue
        checks = spec_mod.check({"rows": rows}, results, lab, stage="post" if lab.startswith("post") else "schematic")
        keep = {b: {c: {k: v for k, v in figs.items() if k in (
            "code", "freq", "freq_err", "m2_freq", "steps", "codes", "freqs", "at_end", "f_step", "error",
            "gain_mid", "gain_min", "gain_max", "range", "lsb", "lsb_rel_max", "dnl_max", "dnl_at", "inl_max",
            "step_min", "step_min_at")} for c, figs in res.get(b, {}).items()} for b in BENCHES}
        meta = results.get("meta", {}).get(lab, {})
        out["labels"][lab] = {
            "conditions": meta.get("conditions"),
            "checks": [{"row": c.row["name"], "status": c.status, "value": c.value, "margin": c.margin,
                        "where": c.where, "n": c.n} for c in checks],
            "results": keep,
            "seconds": {b: meta.get("benches", {}).get(b) for b in BENCHES if meta.get("benches", {}).get(b)}}
    return out


def _f(x, fmt: str) -> str:
    return "-" if x is None or (isinstance(x, float) and math.isnan(x)) else format(x, fmt)


def render(data: dict) -> str:
    """The record's text from its data (reports/data/signoff_trim.json), nothing else."""
    rows = {r["name"]: r for r in data["rows"]}
    out = [f"# Sign-off record of the trim rows (`make signoff-trim`)", "",
           f"Written by `python -m pumpclk trim-record` on {data['date']} from `{data.get('source', 'build/results.json')}`; commit "
           f"{data['commit']}. The data it was rendered from is `reports/data/signoff_trim.json`.", "",
           "Each part is trimmed at 27 C, 1.8 V at its own process or R/C corner (the trim procedure of "
           "`src/pumpclk/trim.py`, `python -m pumpclk trim --corner <c>`: the clock at the mid code, the code "
           "it predicts, the code interpolated between the two and its neighbour across "
           f"{F_TARGET / 1e6:g} MHz, single steps until the clock is seen on both sides); the code is then "
           "held at every sign-off condition of that corner, and the "
           f"{F200_TARGET / 1e3:g} kHz ITUNE setting is run with it at the trim point.", ""]
    if not data["labels"]:
        out.append("No trim sign-off has run for this commit.")
        return "\n".join(out) + "\n"
    for lab, d in data["labels"].items():
        out += [f"## {lab.replace('_', '-')} (condition set `{d['conditions']}`)", "",
                "| row | brief | limit | unit | worst | margin | worst at | verdict | values |",
                "|---|---|---|---|---|---|---|---|---|"]
        for c in d["checks"]:
            r = rows[c["row"]]
            out.append(f"| {c['row']} | {r.get('brief', '-')} | {spec_mod.limit_text(r['limit'])} | "
                       f"{r.get('unit', '')} | {_f(c['value'], '.4g')} | {_f(c['margin'], '.3g')} | "
                       f"{c['where'] or '-'} | {c['status']} | {c['n']} |")
        out += ["", "Trim of each part at its trim point:", "",
                "| trim point | code | clock (MHz) | error | runs | codes tried: clock (MHz) | 200 kHz setting (kHz) | trimmed clock over its corner's conditions (MHz) |",
                "|---|---|---|---|---|---|---|---|"]
        res = d["results"]
        for cond, r in sorted(res.get("pump_trim", {}).items()):
            corner = cond.split("/")[0]
            tried = ", ".join(f"{c}: {f / 1e6:.4f}" for c, f in zip(r.get("codes", []), r.get("freqs", [])))
            r2 = res.get("pump_trim200", {}).get(cond, {})
            over = [v.get("freq") for k, v in res.get("pump_trimmed", {}).items()
                    if k.split("/")[0] == corner and v.get("freq") is not None]
            span = (f"{min(over) / 1e6:.4f} .. {max(over) / 1e6:.4f} ({len(over)} conditions)" if over else "-")
            err = r.get("freq_err")
            out.append(f"| {cond} | {r.get('code', '-')} | {_f(r.get('freq') and r['freq'] / 1e6, '.4f')} | "
                       f"{_f(err and 100 * err, '+.2f')} % | {r.get('steps', '-')} | {tried or r.get('error', '-')} | "
                       f"{_f(r2.get('freq') and r2['freq'] / 1e3, '.2f')} ({_f(r2.get('freq_err') and 100 * r2['freq_err'], '+.2f')} %) | {span} |")
        dac = res.get("trimdac_dc", {})
        if dac:
            g = [v for v in dac.values() if v.get("dnl_max") is not None]
            if g:
                out += ["", f"The DAC alone (`trimdac_dc`, every code) at {len(g)} conditions: gain at the mid code "
                        f"{min(v['gain_mid'] for v in g):.4f} .. {max(v['gain_mid'] for v in g):.4f}, range G(63)/G(0) "
                        f"{min(v['range'] for v in g):.4f} .. {max(v['range'] for v in g):.4f}, largest |DNL| "
                        f"{max(abs(v['dnl_max']) for v in g):.4f} LSB, smallest step {min(v['step_min'] for v in g):.4f} LSB, "
                        f"largest |INL| {max(abs(v['inl_max']) for v in g):.4f} LSB."]
        if d.get("seconds"):
            out += ["", "Simulation time: " + ", ".join(
                f"{b} {t['runs']} runs, {t['sim_seconds']:.0f} s wall" for b, t in d["seconds"].items()) + "."]
        out.append("")
    return "\n".join(out) + "\n"


def write(results_path=flow.RESULTS, reports_dir=reports.REPORTS) -> str:
    results = flow.load_results(results_path)
    try:
        src = str(Path(results_path).resolve().relative_to(reports.ROOT))
    except ValueError:
        src = str(results_path)
    data = collect(results, reports.commit(), datetime.date.today().isoformat(), source=src)
    return str(reports.save("signoff_trim", data, reports_dir))
