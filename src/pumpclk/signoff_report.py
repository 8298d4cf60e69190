"""reports/signoff.md: the record of the last `make signoff`, written from build/results.json.

What ran (condition sets, how many points, which post-layout points and why), how long each stage
took (build/stages.log), the spec table with the schematic and post-layout columns, the verdict and
the mismatch statistics. Written before the strict check so that a failing sign-off is recorded too.
"""
from __future__ import annotations

import datetime
import re
import subprocess
from pathlib import Path

from . import flow, spec
from .datasheet import REPORTS, _stats
from .sim import BUILD

STAGES = BUILD / "stages.log"


def _commit() -> str:
    try:
        rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=flow.ROOT, capture_output=True,
                             text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", "src", "specs",
                                "benches", "Makefile", "mk"], cwd=flow.ROOT, capture_output=True, text=True).stdout
        return rev + (" with uncommitted changes" if dirty.strip() else "")
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def stage_times(text: str) -> dict[str, int]:
    """The last wall time of each stage in build/stages.log ('=== stage NAME: N s (ok)')."""
    out: dict[str, int] = {}
    for m in re.finditer(r"^=== stage (\S+): (\d+) s", text, re.M):
        out[m.group(1)] = int(m.group(2))
    return out


def _points(results: dict, label: str) -> list[str]:
    return sorted(results.get(label, {}).get("pump_start", {}))


def render(results: dict, stages: dict[str, int], commit: str, today: str) -> str:
    sp = flow.load_spec()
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
        form = flow.form_of(cset, sp) if cset in sp["conditions"] else "ci"
        return ("start-up, 200 kHz, tuning range, load steps, "
                + ("long enable toggling, cold start at 200 kHz" if form == "signoff" else "enable toggling"))
    worst_of = ""
    if cs_post in sp["conditions"] and "worst_of" in sp["conditions"][cs_post]:
        worst_of = (f"; {len(added)} of them ({', '.join(added) or 'none'}) are where a row had its worst case in "
                    "the schematic run (`worst_of`)")
    mc = results.get("schematic", {}).get("wfg_mc", {})
    ms_mid = _stats([r.get("mid_err") for r in mc.values()])
    ms_f = _stats([r.get("freq") for r in mc.values()])
    mc_text = "no mismatch run"
    if ms_mid and ms_f:
        mc_text = (f"{ms_mid['n']} fixed-seed runs at tt 27 C 1.8 V: midpoint - VDD/2 mean {ms_mid['mean'] * 1e3:.2f} mV, "
                   f"sigma {ms_mid['sigma'] * 1e3:.2f} mV, worst {ms_mid['worst'] * 1e3:.2f} mV (limit 20 mV); clock of the "
                   f"wfg cell mean {ms_f['mean'] / 1e6:.3f} MHz, sigma {ms_f['sigma'] / ms_f['mean'] * 100:.1f} %")
    times = ", ".join(f"{k} {v} s" for k, v in stages.items()) or "not recorded"
    total = sum(v for k, v in stages.items() if k not in ("run", "test"))  # these two wrap the others
    return f"""# Sign-off record (`make signoff`)

Written by `python -m pumpclk signoff-report` on {today} from `build/results.json`; commit {commit}.
Seeds, corners and step controls are fixed: on another machine only the run times differ.

## What ran
* Schematic: condition set `{cs_sch}` (`specs/pump.yaml`): {len(sch_pts)} PVT and R/C-corner points, the pump
  benches at each ({bench_list(cs_sch)}) plus the disabled current, the oscillator benches at each, and
  the mismatch run; {meta.get('schematic', {}).get('seconds', 0) / 60:.0f} min of simulation.
* Post-layout (R+C extraction): condition set `{cs_post}`, the pump benches ({bench_list(cs_post)}) and
  the disabled current at {len(post_pts)} points: {', '.join(post_pts) or 'none'}{worst_of};
  {meta.get('post_layout', {}).get('seconds', 0) / 60:.0f} min of simulation.
* Stage wall times: {times} ({total / 3600:.1f} h in all).

## Result: {verdict}

{spec.table(sch, post)}

Rows marked N/A in the schematic columns are held after extraction only (the clock: the nominal
ITUNE is sized for the laid-out block, whose wiring the schematic lacks).

Mismatch: {mc_text}.
"""


def write(results_path: Path = flow.RESULTS, stages_log: Path = STAGES, out: Path = REPORTS / "signoff.md") -> Path:
    results = flow.load_results(Path(results_path))
    stages = stage_times(Path(stages_log).read_text()) if Path(stages_log).exists() else {}
    out.write_text(render(results, stages, _commit(), datetime.date.today().isoformat()))
    return out
