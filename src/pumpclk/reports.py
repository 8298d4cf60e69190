"""The reports in reports/, each rendered from a data file beside it, so that the committed text can be
reproduced without simulation.

| report                       | data                          | written by                     |
|------------------------------|-------------------------------|--------------------------------|
| reports/datasheet.md         | reports/data/datasheet.json   | `make datasheet`               |
| reports/hand-analysis.md     | reports/data/hand.json        | `make hand`                    |
| reports/signoff.md           | reports/data/signoff.json     | `make signoff-report`          |
| reports/signoff-trim.md      | reports/data/signoff_trim.json| `make signoff-trim`            |

A data file holds everything its report shows: the measured figures it uses (a subset of
build/results.json and the layout facts), the ngspice characterisation numbers, the sizing values,
the spec rows and the unmet list as they were, the commit the figures came from and the date. The
renderers (`render(data)` of datasheet.py, hand.py, signoff_report.py) read nothing else: a report is
a function of its data file and the renderer's code. `python -m pumpclk reports` re-renders every
report from its committed data (`make reports`); `--check` only compares, and
tests/test_reports.py fails when a report in git differs from what its data renders to (text only;
the plots are not re-rendered).
"""
from __future__ import annotations

import datetime
import json
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
REPORTS = ROOT / "reports"
DATA = REPORTS / "data"

# report name -> (markdown file, data file) under reports/
FILES = {"datasheet": ("datasheet.md", "datasheet.json"),
         "hand": ("hand-analysis.md", "hand.json"),
         "signoff": ("signoff.md", "signoff.json"),
         "signoff_trim": ("signoff-trim.md", "signoff_trim.json"),
         "captile": ("captile.md", "captile.json"),
         "wfg": ("wfg.md", "wfg.json"),
         "trimdac": ("trimdac.md", "trimdac.json")}


def _renderer(name: str):
    if name == "datasheet":
        from .datasheet import render
    elif name == "hand":
        from .hand import render
    elif name == "signoff":
        from .signoff_report import render
    elif name == "signoff_trim":
        from .trimrecord import render
    elif name == "captile":
        from .captile_report import render
    elif name == "wfg":
        from .cells_report import render_wfg as render
    elif name == "trimdac":
        from .cells_report import render_trimdac as render
    else:
        raise ValueError(f"unknown report {name!r}; one of {', '.join(FILES)}")
    return render


def paths(name: str, reports: Path = REPORTS) -> tuple[Path, Path]:
    md, js = FILES[name]
    return reports / md, reports / "data" / js


def dumps(data: dict) -> str:
    """The data file's text: sorted keys, one key a line; floats as Python writes them (exact)."""
    return json.dumps(data, indent=1, sort_keys=True, default=str) + "\n"


def save(name: str, data: dict, reports: Path = REPORTS) -> Path:
    """Write the data file and the report rendered from what was written (not from `data` itself:
    a re-render from the file gives the same text byte for byte)."""
    md, js = paths(name, reports)
    js.parent.mkdir(parents=True, exist_ok=True)
    text = dumps(data)
    js.write_text(text)
    md.write_text(_renderer(name)(json.loads(text)))
    return md


def rendered(name: str, reports: Path = REPORTS) -> str | None:
    """What the report's committed data renders to (None without a data file)."""
    _, js = paths(name, reports)
    if not js.exists():
        return None
    return _renderer(name)(json.loads(js.read_text()))


def check(reports: Path = REPORTS) -> list[str]:
    """Reports whose text differs from what their data file renders to (or that lack one)."""
    bad = []
    for name in FILES:
        md, js = paths(name, reports)
        want = rendered(name, reports)
        if want is None:
            bad.append(f"{md.name}: no data file {js.relative_to(reports.parent) if js.is_relative_to(reports.parent) else js}")
        elif not md.exists():
            bad.append(f"{md.name}: missing (its data file exists)")
        elif md.read_text() != want:
            got = md.read_text().splitlines()
            exp = want.splitlines()
            n = next((i for i, (a, b) in enumerate(zip(got, exp)) if a != b), min(len(got), len(exp)))
            bad.append(f"{md.name}: differs from its data from line {n + 1}: "
                       f"{(got[n] if n < len(got) else '(end of file)')[:120]!r} against "
                       f"{(exp[n] if n < len(exp) else '(end of file)')[:120]!r}")
    return bad


def rerender(reports: Path = REPORTS) -> list[Path]:
    out = []
    for name in FILES:
        md, _ = paths(name, reports)
        text = rendered(name, reports)
        if text is not None:
            md.write_text(text)
            out.append(md)
    return out


def commit(root: Path = ROOT) -> str:
    """Short commit of the git checkout holding `root`, marked when the circuit's sources differ from it."""
    try:
        rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                             text=True, check=True).stdout.strip()
        top = subprocess.run(["git", "rev-parse", "--show-toplevel"], cwd=root, capture_output=True,
                             text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", "src", "specs",
                                "benches", "Makefile", "mk", "layout"], cwd=top, capture_output=True,
                               text=True).stdout
        return rev + (" with uncommitted changes" if dirty.strip() else "")
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def today() -> str:
    return datetime.datetime.now(datetime.timezone.utc).date().isoformat()


def results_commit(results: dict, results_path: Path, labels=("schematic", "post_layout")) -> str:
    """The commit the results were simulated at: recorded by the flow in their meta, else the checkout
    that holds the results file."""
    meta = results.get("meta", {})
    seen = [meta[k]["commit"] for k in labels if isinstance(meta.get(k), dict) and meta[k].get("commit")]
    if seen:
        return " / ".join(dict.fromkeys(seen))
    return commit(Path(results_path).resolve().parent)


def main(check_only: bool) -> int:
    if check_only:
        bad = check()
        for line in bad:
            print(f"reports: {line}")
        if bad:
            print("reports: re-render with `make reports` (text from the committed data) or regenerate the data "
                  "(make datasheet / hand / signoff-report)")
            return 1
        print(f"reports: {', '.join(FILES[n][0] for n in FILES)} match their data files")
        return 0
    for p in rerender():
        print(f"reports: {p.relative_to(ROOT)} re-rendered from its data file")
    return 0
