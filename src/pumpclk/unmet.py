"""The one list of what the block does not yet meet: specs/unmet.yaml.

Entries:
  rows   a spec row not met at one or more stages (schematic, post-layout: the CI set after
         extraction, sign-off: the full set), with its best measured figure (value, condition,
         stage, commit), where its analysis is argued, and the attempts made (what, what it gave)
  cells  a cell of the brief not built yet (the next release's third pump stage and IB4 trim DAC)
         with the rows its issue names
  faults a planted fault of the brief not planted yet

`python -m pumpclk unmet` prints it as a table; `make test` prints it last, also after a failure.
The CI verdict (verdict()): a row that fails or is missing in the CI run and is not listed for that
stage fails CI; a listed row that passes in CI is printed as met in CI, to be confirmed at sign-off.
`python -m pumpclk release` refuses while a listed row lacks an analysis or three recorded attempts.
"""
from __future__ import annotations

from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parents[2]
UNMET = ROOT / "specs" / "unmet.yaml"
STAGES = ("schematic", "post-layout", "sign-off")
ATTEMPTS_FOR_RELEASE = 3


class UnmetError(ValueError):
    pass


def load(path: Path | None = None, spec: dict | None = None) -> dict:
    """The list, checked: every row entry names a spec row and known stages, carries a best figure
    and its attempts; cells and faults have a name and what they are."""
    path = Path(path or UNMET)
    data = yaml.safe_load(path.read_text()) or {}
    data.setdefault("rows", [])
    data.setdefault("cells", [])
    data.setdefault("faults", [])
    names = {r["name"] for r in spec["rows"]} if spec else None
    seen = set()
    for e in data["rows"]:
        for key in ("row", "stages", "best", "analysis", "attempts"):
            if key not in e:
                raise UnmetError(f"{path}: row entry {e.get('row', '?')!r} has no {key!r}")
        if names is not None and e["row"] not in names:
            raise UnmetError(f"{path}: {e['row']!r} is not a row of specs/pump.yaml")
        if e["row"] in seen:
            raise UnmetError(f"{path}: row {e['row']!r} listed twice")
        seen.add(e["row"])
        bad = [s for s in e["stages"] if s not in STAGES]
        if bad or not e["stages"]:
            raise UnmetError(f"{path}: row {e['row']!r}: stage {bad[0] if bad else '(none)'!r}; one of {', '.join(STAGES)}")
        for key in ("value", "where", "stage", "commit"):
            if key not in e["best"]:
                raise UnmetError(f"{path}: row {e['row']!r}: best figure has no {key!r}")
    for kind, key in (("cells", "cell"), ("faults", "fault")):
        for e in data[kind]:
            if key not in e or "what" not in e:
                raise UnmetError(f"{path}: {kind} entry {e} needs {key!r} and 'what'")
    return data


def listed(data: dict, row: str, stage: str) -> bool:
    return any(e["row"] == row and stage in e["stages"] for e in data["rows"])


def empty(data: dict) -> bool:
    return not (data["rows"] or data["cells"] or data["faults"])


def _fmt(v) -> str:
    if v is None:
        return "-"
    return f"{v:.4g}" if isinstance(v, float) else str(v)


def table(data: dict, spec: dict) -> str:
    rows = {r["name"]: r for r in spec["rows"]}
    from .spec import limit_text
    out = ["| what | stage | brief figure | limit | best figure | where | attempts |", "|---|---|---|---|---|---|---|"]
    for e in data["rows"]:
        r = rows.get(e["row"], {})
        b = e["best"]
        att = e["attempts"]
        last = f" (last gave: {att[-1]['gave']})" if att else ""
        out.append(f"| {e['row']} | {', '.join(e['stages'])} | {r.get('brief', '-')} | "
                   f"{limit_text(r['limit']) if r else '-'} {r.get('unit', '')} | {_fmt(b['value'])} {b.get('unit', r.get('unit', ''))} | "
                   f"{b['where']} ({b['stage']}, {b['commit']}) | {len(att)}{last} |")
    for e in data["cells"]:
        out.append(f"| cell {e['cell']} | not built | {e.get('brief', '-')} | {'; '.join(e.get('rows', [])) or '-'} | - | "
                   f"{e['what']} | {len(e.get('attempts', []))} |")
    for e in data["faults"]:
        out.append(f"| fault {e['fault']} | not planted | - | - | - | {e['what']} | - |")
    if empty(data):
        out.append("| (empty: every row, cell and fault of the brief is built and met) | | | | | | |")
    return "\n".join(line.replace("\n", " ") for line in out)


def verdict(checks: dict, data: dict) -> tuple[list[str], list[str], list[str]]:
    """checks: {stage: [spec.Check]} of the CI run. Returns (failures not on the list: they fail CI,
    rows on the list that failed as listed, listed rows that passed in CI)."""
    bad, known, met = [], [], []
    for stage, cks in checks.items():
        for c in cks:
            name = c.row["name"]
            if c.status == "N/A":
                continue
            unit = c.row.get("unit", "")
            worst = "" if c.value is None else f", worst {c.value:.4g} {unit}"
            at = f" at {c.where}" if c.where else ""
            if c.status != "PASS":
                (known if listed(data, name, stage) else bad).append(f"{name} ({stage}: {c.status}{worst}{at})")
            elif listed(data, name, stage):
                met.append(f"{name} ({stage}{worst}{at})")
    return bad, known, met


def release_blockers(data: dict) -> list[str]:
    """Why no release may be cut: a listed row without an analysis or with fewer than three attempts."""
    out = []
    for e in data["rows"]:
        if not str(e.get("analysis", "")).strip():
            out.append(f"{e['row']}: no analysis")
        if len(e.get("attempts", [])) < ATTEMPTS_FOR_RELEASE:
            out.append(f"{e['row']}: {len(e.get('attempts', []))} recorded attempt(s), {ATTEMPTS_FOR_RELEASE} needed")
    for e in data["cells"]:
        out.append(f"cell {e['cell']}: not built")
    for e in data["faults"]:
        out.append(f"fault {e['fault']}: not planted")
    return out
