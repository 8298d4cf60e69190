"""reports/signoff.md: the record of the last `make signoff`, written from build/results.json.

What ran (condition sets, how many points, which post-layout points and why), how long each stage
took (build/stages.log), the spec table with the schematic and post-layout columns, the verdict and
the mismatch statistics. Written before the strict check so that a failing sign-off is recorded too.

collect() puts what the record shows into reports/data/signoff.json (the figures the rows read, the
spec rows and condition sets as they were, stage times, commit, date); render(data) writes the text
from it alone. Only a run of the sign-off condition sets is recorded; when the circuit has changed
since the last one, `python -m pumpclk signoff-report --none` records that no sign-off of the
circuit at this commit exists yet (the same renderer says so).
"""
from __future__ import annotations

import re
from pathlib import Path

from . import flow, reports, spec
from .datasheet import _stats, load, needed, spec_subset, subset
from .sim import BUILD

STAGES = BUILD / "stages.log"


def _commit() -> str:
    return reports.commit(flow.ROOT)


def stage_times(text: str) -> dict[str, int]:
    """The last wall time of each stage in build/stages.log ('=== stage NAME: N s (ok)')."""
    out: dict[str, int] = {}
    for m in re.finditer(r"^=== stage (\S+): (\d+) s", text, re.M):
        out[m.group(1)] = int(m.group(2))
    return out


def _points(results: dict, label: str) -> list[str]:
    return sorted(results.get(label, {}).get("pump_start", {}))


def collect(results: dict, stages: dict[str, int], commit: str, today: str, sp: dict | None = None) -> dict:
    """The record's data from the results of a sign-off run (refused for another condition set)."""
    sp = sp or flow.load_spec()
    meta = results.get("meta", {})
    cs = str(meta.get("schematic", {}).get("conditions", ""))
    if not cs.startswith("signoff"):
        raise ValueError(f"the schematic results are of condition set {cs or 'unknown'!r}, not a sign-off set: "
                         "reports/signoff.md records `make signoff` only")
    csets = sorted({m.get("conditions") for m in meta.values() if isinstance(m, dict)} - {None})
    return {"report": "signoff", "recorded": True, "date": today, "commit": commit, "stages": stages,
            "results": subset(results, needed(sp)),
            "seconds": {k: m.get("seconds", 0) for k, m in meta.items() if isinstance(m, dict)},
            "spec": spec_subset(sp, csets)}


def none_recorded(commit: str, today: str) -> dict:
    """The data of a record that says no sign-off of the circuit at `commit` exists yet."""
    return {"report": "signoff", "recorded": False, "date": today, "commit": commit}


def _render_none(data: dict) -> str:
    return f"""# Sign-off record (`make signoff`)

No sign-off has been recorded for the circuit at commit {data['commit']} yet (noted on {data['date']}).

`make signoff` runs the full condition sets (`signoff` on the schematic, `signoff_post` on the
extraction, `specs/pump.yaml`) and writes this record with its data, `reports/data/signoff.json`,
before the strict check. Until then the figures of the circuit are those of the CI set in
`reports/datasheet.md`; earlier sign-off records, of earlier circuits, are in the history of this file.
"""


def render(data: dict) -> str:
    """The sign-off record's text from its data (reports/data/signoff.json), nothing else."""
    if not data.get("recorded"):
        return _render_none(data)
    sp, results, stages = data["spec"], data["results"], data["stages"]
    meta = results.get("meta", {})
    sch = spec.check(sp, results, "schematic", stage="layout")
    post = spec.check(sp, results, "post_layout", stage="layout") if "post_layout" in results else None
    bad = spec.failed(sch) + (spec.failed(post) if post else [])
    verdict = ("every row PASS" if not bad else
               f"{len(bad)} row(s) FAIL or not measured: " + ", ".join(sorted({c.row['name'] for c in bad})))
    cs_sch = meta.get("schematic", {}).get("conditions", "?")
    cs_post = meta.get("post_layout", {}).get("conditions", "?")
    sch_pts = [p for p in _points(results, "schematic") if "/mc" not in p]
    post_pts = _points(results, "post_layout")
    fixed = set()
    if cs_post in sp["conditions"]:
        fixed = {f"{c}/{float(t):g}C/{float(v):g}V" for c, t, v in sp["conditions"][cs_post].get("points", [])}
    added = [p for p in post_pts if p not in fixed]

    def bench_list(cset: str) -> str:
        form = sp["conditions"][cset].get("form", "ci") if cset in sp["conditions"] else "ci"
        return ("`start`, `200k`, `200k_5u`, `tune`, `load`, "
                + ("`toggle` (long form), `200k_cold`" if form == "signoff" else "`toggle`"))
    worst_of = ""
    if cs_post in sp["conditions"] and "worst_of" in sp["conditions"][cs_post]:
        worst_of = (f"; {len(added)} of them ({', '.join(added) or 'none'}) are where a row had its worst case in "
                    "the schematic run (`worst_of`)")
    mc = results.get("schematic", {}).get("wfg_mc", {})
    ms_mid = _stats([r.get("mid_err") for r in mc.values()], target=0.0)
    ms_f = _stats([r.get("freq") for r in mc.values()])
    mid_row = next((r for r in sp["rows"] if r["name"] == "midpoint"), None)
    mc_text = "no mismatch run"
    if ms_mid and ms_f:
        where = ", ".join(sorted({k.rsplit("/mc", 1)[0] for k in mc}))
        lim = f" (limit {spec.limit_text(mid_row['limit'])} {mid_row.get('unit', '')})" if mid_row else ""
        mc_text = (f"{ms_mid['n']} fixed-seed runs at {where}: midpoint - VDD/2 mean {ms_mid['mean'] * 1e3:.2f} mV, "
                   f"sigma {ms_mid['sigma'] * 1e3:.2f} mV, worst (farthest from VDD/2) {ms_mid['worst'] * 1e3:.2f} mV{lim}; "
                   f"clock of the wfg cell {ms_f['min'] / 1e6:.3f}-{ms_f['max'] / 1e6:.3f} MHz, mean {ms_f['mean'] / 1e6:.3f} MHz, "
                   f"sigma {ms_f['sigma'] / ms_f['mean'] * 100:.1f} %")
    times = ", ".join(f"{k} {v} s" for k, v in stages.items()) or "not recorded"
    total = sum(v for k, v in stages.items() if k not in ("run", "test"))  # these two wrap the others
    secs = data.get("seconds", {})
    return f"""# Sign-off record (`make signoff`)

Written by `python -m pumpclk signoff-report` on {data['date']} from `build/results.json`; commit {data['commit']}.
The data it was rendered from is `reports/data/signoff.json` (`make reports` re-renders this text from it).
Seeds, corners and step controls are fixed: on another machine only the run times differ.

## What ran
* Schematic: condition set `{cs_sch}` (`specs/pump.yaml`): {len(sch_pts)} PVT and R/C-corner points, the pump
  benches at each ({bench_list(cs_sch)}) plus the disabled current, the oscillator benches at each, and
  the mismatch run; {secs.get('schematic', 0) / 60:.0f} min of simulation.
* Post-layout (R+C extraction): condition set `{cs_post}`, the pump benches ({bench_list(cs_post)}) and
  the disabled current at {len(post_pts)} points: {', '.join(post_pts) or 'none'}{worst_of};
  {secs.get('post_layout', 0) / 60:.0f} min of simulation.
* Stage wall times: {times} ({total / 3600:.1f} h in all).

## Result: {verdict}

{spec.table(sch, post)}

Rows marked N/A in the schematic columns are held after extraction only (the clock: the nominal
ITUNE is sized for the laid-out block, whose wiring the schematic lacks).

Mismatch: {mc_text}.
"""


def write(results_path: Path = flow.RESULTS, stages_log: Path = STAGES, reports_dir: Path = reports.REPORTS,
          none: bool = False) -> Path:
    """reports/signoff.md and reports/data/signoff.json from the results of `make signoff`; with none,
    the record that no sign-off of the circuit at this commit exists yet."""
    if none:
        data = none_recorded(_commit(), reports.today())
    else:
        results = load(Path(results_path))
        stages = stage_times(Path(stages_log).read_text()) if Path(stages_log).exists() else {}
        data = collect(results, stages, reports.results_commit(results, Path(results_path)), reports.today())
    return reports.save("signoff", data, reports=Path(reports_dir))
