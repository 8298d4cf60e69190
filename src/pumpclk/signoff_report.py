"""reports/signoff.md: the record of the last `make signoff`, written from build/results.json.

What ran (commit, condition sets, the points of each label, which post-layout points and why), how
long each stage took (build/stages.log) and where the time went (per label and bench: runs, summed
simulation wall and CPU seconds, from the results' meta), the spec table with the schematic and
post-layout columns, the verdict, the mismatch statistics, and the extracted pump under mismatch
against the schematic's oscillator (`mc_post` of signoff_post, results bench `pump_mc`). Written
before the strict check so that a failing sign-off is recorded too.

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
            "timing": {k: m["benches"] for k, m in meta.items() if isinstance(m, dict) and m.get("benches")},
            "reused": {k: m["reused_runs"] for k, m in meta.items() if isinstance(m, dict) and m.get("reused_runs")},
            "spec": spec_subset(sp, csets)}


def reused_text(reused: dict) -> str:
    """The runs taken from an earlier, interrupted run of the same decks (PUMPCLK_REUSE=1): measured
    again here, but their simulation time is not in the table."""
    if not reused:
        return ""
    parts = ", ".join(f"{n} of the {lab} runs" for lab, n in sorted(reused.items()))
    return (f"\n\n{parts} were taken from an interrupted run of the same decks on the same netlists "
            "(PUMPCLK_REUSE=1: identical deck text, netlist unchanged since): measured again here, their "
            "simulation time is not in this table nor in the stage times.")


def timing_table(timing: dict) -> str:
    """Where the time goes: per label and bench, the runs, the summed wall seconds of the simulator
    runs, the simulator's own CPU seconds and the measurement's (results meta, benches.run_plans),
    the benches of a label by CPU seconds, largest first."""
    if not timing:
        return "Not recorded (results of a flow that kept no per-bench times)."
    lines = ["| label | bench | runs | simulation wall s | simulator CPU s | CPU s per run | measurement s | share of the label's CPU |",
             "|---|---|---|---|---|---|---|---|"]
    for lab in sorted(timing):
        bs = timing[lab]
        cpu_all = sum(b.get("cpu_seconds", 0.0) for b in bs.values()) or 0.0
        for name, b in sorted(bs.items(), key=lambda kv: (-kv[1].get("cpu_seconds", 0.0), kv[0])):
            cpu = b.get("cpu_seconds", 0.0)
            share = f"{cpu / cpu_all * 100:.0f} %" if cpu_all else "-"
            lines.append(f"| {lab} | {name} | {b['runs']} | {b.get('sim_seconds', 0.0):.0f} | {cpu:.0f} | "
                         f"{cpu / max(b['runs'], 1):.0f} | {b.get('measure_seconds', 0.0):.0f} | {share} |")
        lines.append(f"| {lab} | all | {sum(b['runs'] for b in bs.values())} | "
                     f"{sum(b.get('sim_seconds', 0.0) for b in bs.values()):.0f} | {cpu_all:.0f} | - | "
                     f"{sum(b.get('measure_seconds', 0.0) for b in bs.values()):.0f} | 100 % |")
    return "\n".join(lines)


def _by_seed(runs: dict) -> dict[int, tuple[str, dict]]:
    """{seed: (condition without the seed, figures)} of a mismatch bench's runs ('tt/27C/1.8V/mc3')."""
    out = {}
    for k, r in runs.items():
        base, _, seed = k.rpartition("/mc")
        if base and seed.isdigit():
            out[int(seed)] = (base, r)
    return out


def _f(x, fmt: str, scale: float = 1.0) -> str:
    return "-" if x is None else format(x * scale, fmt)


def _shifts(r: dict, nom: dict) -> tuple[float | None, float | None]:
    """(relative clock shift, midpoint shift in V) of a mismatch run from the run without mismatch."""
    df = r["freq"] / nom["freq"] - 1 if r.get("freq") is not None and nom.get("freq") else None
    dm = r["mid_err"] - nom["mid_err"] if r.get("mid_err") is not None and nom.get("mid_err") is not None else None
    return df, dm


def post_mismatch(results: dict) -> dict | None:
    """The extracted pump under mismatch (post_layout pump_mc) beside the schematic's oscillator
    at the same seeds (schematic wfg_mc): per seed the clock and midpoint, their shift from the same
    netlist's run without mismatch at that condition (post: pump_start, schematic: wfg_osc), and
    that shift in sigmas of the schematic's whole mismatch run. None without a post-layout run."""
    post = _by_seed(results.get("post_layout", {}).get("pump_mc", {}))
    if not post:
        return None
    sch = _by_seed(results.get("schematic", {}).get("wfg_mc", {}))
    sch_nom = results.get("schematic", {}).get("wfg_osc", {})
    post_nom = results.get("post_layout", {}).get("pump_start", {})

    def spread(runs: dict, nom: dict):
        sh = [_shifts(r, nom.get(base, {})) for base, r in runs.values()]
        return _stats([d for d, _ in sh if d is not None]), _stats([d for _, d in sh if d is not None])
    sf, sm = spread(sch, sch_nom)
    pf, pm = spread(post, post_nom)
    rows = []
    for seed in sorted(post):
        base, r = post[seed]
        s_r = sch.get(seed, (base, {}))[1]
        df, dm = _shifts(r, post_nom.get(base, {}))
        rows.append({"seed": seed, "where": base, "sch_freq": s_r.get("freq"), "sch_mid": s_r.get("mid_err"),
                     "post_freq": r.get("freq"), "post_mid": r.get("mid_err"), "post_dfreq": df, "post_dmid": dm,
                     "z_freq": df / sf["sigma"] if df is not None and sf and sf["sigma"] else None,
                     "z_mid": dm / sm["sigma"] if dm is not None and sm and sm["sigma"] else None})
    return {"rows": rows, "sch_freq_shift": sf, "sch_mid_shift": sm, "post_freq_shift": pf, "post_mid_shift": pm}


def farthest_post_mid(rows: list[dict]) -> dict | None:
    """The seed whose post-layout midpoint lies farthest from VDD/2 (either sign); None if none."""
    return max((r for r in rows if r.get("post_mid") is not None), key=lambda r: abs(r["post_mid"]), default=None)


def _post_mc_text(results: dict, mid_row: dict | None) -> str:
    pm = post_mismatch(results)
    if pm is None:
        return "Not run (no `mc_post` in the post-layout condition set)."
    where = ", ".join(sorted({r["where"] for r in pm["rows"]}))
    lines = [f"The extracted pump's start-up bench at {where} under mismatch (`mc_post`, results bench `pump_mc`), "
             "beside the schematic oscillator cell's mismatch run (`wfg_mc`) at the same seed. A seed gives each "
             "device of a netlist its draw in netlist order, and the extraction orders and splits the devices "
             "differently: the same seed is not the same sample of mismatch, so the columns to compare are the "
             "shifts, each taken from its own netlist's run without mismatch at that condition, in sigmas of the "
             "schematic's whole run. The pump holds more than the oscillator cell: its bias mirrors make IB3 and "
             "IB4 from IREF and ITUNE, which the cell's bench takes from ideal sources, so the pump's clock may "
             "spread more than the cell's without any extraction effect.", "",
             "| seed | schematic wfg clock (MHz) | schematic wfg midpoint (mV) | post-layout clock (MHz) | "
             "post-layout midpoint (mV) | post clock shift (%) | post midpoint shift (mV) | post shifts in schematic sigmas (clock, midpoint) |",
             "|---|---|---|---|---|---|---|---|"]
    for r in pm["rows"]:
        lines.append(f"| {r['seed']} | {_f(r['sch_freq'], '.4f', 1e-6)} | {_f(r['sch_mid'], '.2f', 1e3)} | "
                     f"{_f(r['post_freq'], '.4f', 1e-6)} | {_f(r['post_mid'], '.2f', 1e3)} | {_f(r['post_dfreq'], '+.2f', 100)} | "
                     f"{_f(r['post_dmid'], '+.2f', 1e3)} | {_f(r['z_freq'], '+.1f')}, {_f(r['z_mid'], '+.1f')} |")
    sf, sm, pf, pmid = pm["sch_freq_shift"], pm["sch_mid_shift"], pm["post_freq_shift"], pm["post_mid_shift"]
    if sf and sm and pf and pmid:
        lines += ["", f"Spread of the shifts: schematic oscillator over {sf['n']} seeds clock sigma {sf['sigma'] * 100:.2f} %, "
                      f"midpoint sigma {sm['sigma'] * 1e3:.2f} mV; extracted pump over {pf['n']} seeds clock sigma "
                      f"{pf['sigma'] * 100:.2f} %, midpoint sigma {pmid['sigma'] * 1e3:.2f} mV (a rough estimate from "
                      f"{pf['n']} seeds)."]
    worst = farthest_post_mid(pm["rows"])
    if worst is not None and mid_row:
        lines += ["", f"After extraction the midpoint row holds these runs too (its post-layout column above): the "
                      f"farthest from VDD/2 is {worst['post_mid'] * 1e3:.2f} mV at seed {worst['seed']} (limit "
                      f"{spec.limit_text(mid_row['limit'])} {mid_row.get('unit', '')}); the clock_nominal row holds their clock."]
    return "\n".join(lines)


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
    bad_rows = sorted({c.row["name"] for c in bad})  # a row failing in both labels is one row
    verdict = ("every row PASS" if not bad else
               f"{len(bad_rows)} row(s) FAIL or not measured: " + ", ".join(bad_rows))
    cs_sch = meta.get("schematic", {}).get("conditions", "?")
    cs_post = meta.get("post_layout", {}).get("conditions", "?")
    sch_pts = [p for p in _points(results, "schematic") if "/mc" not in p]
    post_pts = _points(results, "post_layout")
    post_mc = sorted(results.get("post_layout", {}).get("pump_mc", {}))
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
    mc_sch = sorted(mc)
    mc_pts = (f"; the mismatch run: {len(mc_sch)} seeds at {', '.join(sorted({k.rsplit('/mc', 1)[0] for k in mc_sch}))}"
              if mc_sch else "")
    post_mc_line = (f"\n* Post-layout under mismatch (`mc_post`): the start-up bench at {len(post_mc)} seeds: "
                    f"{', '.join(post_mc)}." if post_mc else "")
    return f"""# Sign-off record (`make signoff`)

Written by `python -m pumpclk signoff-report` on {data['date']} from `build/results.json`; commit {data['commit']}.
The data it was rendered from is `reports/data/signoff.json` (`make reports` re-renders this text from it).
Seeds, corners and step controls are fixed: on another machine only the run times differ.

## What ran
* Schematic: condition set `{cs_sch}` (`specs/pump.yaml`): {len(sch_pts)} PVT and R/C-corner points, the pump
  benches at each ({bench_list(cs_sch)}) plus the disabled current, the oscillator benches at each, and
  the mismatch run; {secs.get('schematic', 0) / 60:.0f} min of simulation. The points: {', '.join(sch_pts) or 'none'}{mc_pts}.
* Post-layout (R+C extraction): condition set `{cs_post}`, the pump benches ({bench_list(cs_post)}) and
  the disabled current at {len(post_pts)} points: {', '.join(post_pts) or 'none'}{worst_of};
  {secs.get('post_layout', 0) / 60:.0f} min of simulation.{post_mc_line}
* Stage wall times: {times} ({total / 3600:.1f} h in all; the stages after this record, check, unmet
  list and datasheet, are not in it).

## Where the time goes

{timing_table(data.get('timing', {}))}{reused_text(data.get('reused', {}))}

## Result: {verdict}

{spec.table(sch, post)}

Rows marked N/A in the schematic columns are held after extraction only (the clock: the nominal
ITUNE is sized for the laid-out block, whose wiring the schematic lacks).

Mismatch: {mc_text}.

## Mismatch after extraction

{_post_mc_text(results, mid_row)}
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
