"""The one list of what the block does not yet meet: specs/unmet.yaml.

Entries:
  rows   a spec row not met at one or more stages (schematic, post-layout: the CI set after
         extraction, sign-off: the full set), with its best measured figure (value, condition,
         stage, commit), where its analysis is argued, and the attempts made (what, what it gave)
  cells  a cell of the brief not built yet (the next release's third pump stage; the IB4 trim DAC is built)
         with the rows its issue names
  faults a planted fault of the brief not planted yet

  met    rows that were listed for the sign-off only and have since passed at every point of a
         sign-off: kept with their analysis and attempts (a row that fails again comes back from
         here with them)

`python -m pumpclk unmet` prints it as a table; `make test` prints it last, also after a failure.
`make signoff` updates it from what the sign-off found (update_from_signoff(), `python -m pumpclk
unmet --update-from build/results.json`): every row that fails or is not measured anywhere in the
sign-off results is listed for stage sign-off with the worst case of each label (`signoff:`), a row
listed for the sign-off only that now passes everywhere moves to `met`; the file's comments and the
entries the update does not change are kept as they are written (write()).
The CI verdict (verdict()): a row that fails or is missing in the CI run and is not listed for that
stage fails CI; a listed row that passes in CI is printed as met in CI, to be confirmed at sign-off.
`python -m pumpclk release` refuses while a listed row lacks an analysis or three recorded attempts.
"""
from __future__ import annotations

import math
import re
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
    data.setdefault("met", [])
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
    for e in data["met"]:
        if "row" not in e:
            raise UnmetError(f"{path}: met entry {e} needs 'row'")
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
            if c.status != "PASS" and c.unmeasured:
                # a listed row still needs its figure: one not measured fails whatever the list says
                miss = c.unmeasured
                bad.append(f"{name} ({stage}: {c.status}, not measured at {', '.join(miss[:3])}"
                           f"{f' and {len(miss) - 3} more' if len(miss) > 3 else ''}"
                           f"{'; on the unmet list, which does not excuse a missing figure' if listed(data, name, stage) else ''})")
            elif c.status != "PASS":
                (known if listed(data, name, stage) else bad).append(f"{name} ({stage}: {c.status}{worst}{at})")
            elif listed(data, name, stage):
                met.append(f"{name} ({stage}{worst}{at})")
    return bad, known, met


def analyses(data: dict, spec: dict) -> tuple[list[str], list[str]]:
    """Each listed row's best figure with its analysis, one line each, and the rows that have none."""
    rows = {r["name"]: r for r in spec["rows"]}
    out, missing = [], []
    for e in data["rows"]:
        b = e["best"]
        unit = b.get("unit", rows.get(e["row"], {}).get("unit", ""))
        text = str(e.get("analysis", "")).strip()
        if not text:
            missing.append(e["row"])
        out.append(f"- {e['row']}: best {_fmt(b['value'])} {unit} at {b['where']} ({b['stage']}, {b['commit']}). "
                   f"Analysis: {text or '(none written: every listed row needs one)'}")
    return out, missing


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


# --- the update from a sign-off (make signoff) ---------------------------------------------------

# results label of a sign-off -> how the list names where a figure came from
SIGNOFF_LABELS = {"schematic": "schematic sign-off", "post_layout": "post-layout sign-off"}


def _num(x, digits: int = 4):
    """A figure as the list shows it: `digits` significant digits; None for none or not finite."""
    if x is None or not math.isfinite(x):
        return None
    return float(f"{x:.{digits}g}")


def _margin_of(row: dict, best: dict) -> float | None:
    """Margin of a recorded best figure (in the row's unit) to the row's limit at the supply its
    `where` names; None when it cannot be judged (no value, a supply-dependent limit without one)."""
    from . import spec as spec_mod
    v = best.get("value")
    if not isinstance(v, (int, float)):
        return None
    try:
        return spec_mod.margins(row["limit"], float(v), spec_mod._vdd_of(str(best.get("where", ""))))[0]
    except (ValueError, TypeError):
        return None


def signoff_figures(results: dict, sp: dict) -> dict:
    """Per spec row, the sign-off's verdict: {row: {"fails": bool, "passes": bool,
    label: {value, unit, where, margin, status}, "best": {...}}}. The results must hold both labels
    of a sign-off (schematic at a `signoff*` set, post_layout at a `signoff*` set)."""
    from . import spec as spec_mod
    meta = results.get("meta", {})
    for lab in SIGNOFF_LABELS:
        cs = str(meta.get(lab, {}).get("conditions", "")) if isinstance(meta.get(lab), dict) else ""
        if lab not in results or not cs.startswith("signoff"):
            what = "missing" if lab not in results else f"of condition set {cs or 'unknown'!r}"
            raise ValueError(f"the results' {lab!r} label is {what}, not a sign-off run: the unmet list is "
                             "updated from the results of `make signoff` only")
    checks = {lab: {c.row["name"]: c for c in spec_mod.check(sp, results, lab, stage="layout")}
              for lab in SIGNOFF_LABELS}
    out = {}
    for row in sp["rows"]:
        name, unit = row["name"], row.get("unit", "")
        r: dict = {}
        judged = []
        for lab, stage in SIGNOFF_LABELS.items():
            c = checks[lab][name]
            r[lab] = {"value": _num(c.value), "unit": unit, "where": c.where or "-",
                      "margin": _num(c.margin, 3), "status": c.status}
            if c.status != "N/A":
                judged.append((lab, stage, c))
        r["fails"] = any(c.status != "PASS" for _, _, c in judged)
        r["passes"] = bool(judged) and not r["fails"]
        # the better of the labels' worst cases: the largest margin (a figure not measured has none)
        measured = [(c.margin, lab, stage, c) for lab, stage, c in judged if c.value is not None and c.margin is not None
                    and math.isfinite(c.margin)]
        if measured:
            _, lab, stage, c = max(measured, key=lambda m: m[0])
        else:
            lab, stage, c = judged[0] if judged else next(iter((lab, st, checks[lab][name]) for lab, st in SIGNOFF_LABELS.items()))
        r["best"] = {"value": _num(c.value), "unit": unit, "where": c.where or "not measured", "stage": stage,
                     "commit": str(meta[lab].get("commit", "unknown"))}
        out[name] = r
    return out


def update_from_signoff(results: dict, sp: dict, data: dict) -> tuple[dict, list[str]]:
    """The list after a sign-off: (new data, what changed, one line each). Merges, never drops a field
    the file holds (analysis, attempts, worst, any other key):

    * a row that fails or is not measured at any sign-off point (schematic label at the `signoff`
      set, post_layout at `signoff_post`) is listed for stage `sign-off`: a new entry, or `sign-off`
      added to its stages, or brought back from `met` with its analysis and attempts;
    * its `signoff` key (written by this update alone) holds each label's worst case (value, unit,
      condition, margin, verdict), the commit and condition sets of the results;
    * its `best` becomes the better of the two labels' worst cases (the larger margin to the limit:
      value, condition, stage `schematic sign-off` or `post-layout sign-off`, and the commit the
      results were simulated at, from their meta) unless the figure recorded before has the larger
      margin (`best` is the best measured so far, with the commit of the circuit it came from);
    * a row listed for the sign-off only that now passes at every sign-off point moves to `met`
      (kept with its analysis and attempts, and its `signoff` figures);
    * a row that passes at every sign-off point but is listed for other stages too stays as it is
      listed (those stages are the CI set's, with their own benches): only its `signoff` figures
      are brought up to date, and the change says so.
    """
    import copy
    data = copy.deepcopy(data)
    for key in ("rows", "cells", "faults", "met"):
        data.setdefault(key, [])
    figs = signoff_figures(results, sp)
    meta = results.get("meta", {})
    commits = " / ".join(dict.fromkeys(str(meta[lab].get("commit", "unknown")) for lab in SIGNOFF_LABELS))
    csets = " / ".join(str(meta[lab]["conditions"]) for lab in SIGNOFF_LABELS)
    rows = {r["name"]: r for r in sp["rows"]}
    changes: list[str] = []

    def block(name: str) -> dict:
        f = figs[name]
        return {"commit": commits, "conditions": csets, **{lab: f[lab] for lab in SIGNOFF_LABELS}}

    def fig_text(b: dict) -> str:
        v = "not measured" if b["value"] is None else f"{b['value']:g} {b['unit']}"
        return f"{v} at {b['where']} ({b['stage']}, {b['commit']})"

    kept = []
    for e in data["rows"]:
        name = e["row"]
        f = figs.get(name)
        if f is None:
            kept.append(e)
            continue
        if f["passes"]:
            if list(e["stages"]) == ["sign-off"]:
                e["signoff"] = block(name)
                data["met"] = [m for m in data["met"] if m["row"] != name] + [e]
                changes.append(f"{name}: passes at every sign-off point: off the list (kept under met: with its "
                               f"analysis and {len(e.get('attempts', []))} attempt(s))")
                continue
            if "sign-off" in e["stages"]:
                others = [s for s in e["stages"] if s != "sign-off"]
                changes.append(f"{name}: passes at every sign-off point, listed for {', '.join(others)} too: "
                               "left listed (to be taken off the file once the CI set passes)")
            e["signoff"] = block(name)
            kept.append(e)
            continue
        if f["fails"]:
            if "sign-off" not in e["stages"]:
                e["stages"] = [s for s in STAGES if s in e["stages"] or s == "sign-off"]
                changes.append(f"{name}: listed for sign-off too")
            e["signoff"] = block(name)
            old = _margin_of(rows[name], e.get("best", {}))
            new = _margin_of(rows[name], f["best"])
            if old is None or (new is not None and new >= old):
                if e.get("best") != f["best"]:
                    changes.append(f"{name}: best figure {fig_text(f['best'])}")
                e["best"] = dict(f["best"])
        kept.append(e)
    listed_now = {e["row"] for e in kept}
    for name, f in figs.items():
        if not f["fails"] or name in listed_now:
            continue
        back = next((m for m in data["met"] if m["row"] == name), None)
        if back is not None:
            data["met"] = [m for m in data["met"] if m["row"] != name]
            e = dict(back, stages=["sign-off"], best=dict(f["best"]), signoff=block(name))
            changes.append(f"{name}: fails at sign-off again: back on the list from met (with its analysis and "
                           f"{len(e.get('attempts', []))} attempt(s)); best {fig_text(f['best'])}")
        else:
            e = {"row": name, "stages": ["sign-off"], "best": dict(f["best"]), "analysis": "", "attempts": [],
                 "signoff": block(name)}
            changes.append(f"{name}: new on the list for sign-off: {fig_text(f['best'])} is its better worst case "
                           "(no analysis or attempt yet)")
        kept.append(e)
    data["rows"] = kept
    return data, changes


# --- writing the list back: its comments and unchanged entries as they are written -----------------

class _Dumper(yaml.SafeDumper):
    def increase_indent(self, flow=False, indentless=False):  # lists indented under their key
        return super().increase_indent(flow, False)


_PLAIN = re.compile(r"[A-Za-z0-9_][A-Za-z0-9_.+/-]*")


def _str(d, s: str):
    style = None if _PLAIN.fullmatch(s) else ("|" if "\n" in s else '"')
    return d.represent_scalar("tag:yaml.org,2002:str", s, style=style)


def _list(d, v: list):
    flow = all(not isinstance(x, (dict, list)) for x in v) and len(repr(v)) < 80
    return d.represent_sequence("tag:yaml.org,2002:seq", v, flow_style=flow)


def _dict(d, v: dict):
    flow = all(not isinstance(x, (dict, list)) for x in v.values()) and len(repr(v)) < 200
    return d.represent_mapping("tag:yaml.org,2002:map", v.items(), flow_style=flow)


_Dumper.add_representer(str, _str)
_Dumper.add_representer(list, _list)
_Dumper.add_representer(dict, _dict)


def dump_entry(e: dict, indent: str = "  ") -> str:
    """One entry of a list section as the file writes it (`  - row: ...`, keys in their order)."""
    text = yaml.dump([e], Dumper=_Dumper, sort_keys=False, width=10 ** 6, allow_unicode=True, indent=2)
    return "".join(indent + line if line.strip() else line for line in text.splitlines(keepends=True))


_TOP = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*):(.*)$")

MET_COMMENT = ("# met: rows that were listed for the sign-off only and passed at every point of a later sign-off\n"
               "#      (python -m pumpclk unmet --update-from), kept with their analysis and attempts.\n")


def _sections(text: str) -> tuple[str, list]:
    """(the text before the first top-level key, [(key, key line, the section's lines)])."""
    lines = text.splitlines(keepends=True)
    starts = [i for i, ln in enumerate(lines) if _TOP.match(ln)]
    head = "".join(lines[:starts[0]]) if starts else text
    out = []
    for k, i in enumerate(starts):
        j = starts[k + 1] if k + 1 < len(starts) else len(lines)
        out.append((_TOP.match(lines[i]).group(1), lines[i], lines[i + 1:j]))
    return head, out


def _entries(body: list) -> tuple[str, list]:
    """A list section's lines: (what precedes its first item, [the text of each item, its trailing
    blank and comment lines included])."""
    first = next((i for i, ln in enumerate(body) if re.match(r"^\s*- ", ln)), None)
    if first is None:
        return "".join(body), []
    ind = re.match(r"^(\s*)- ", body[first]).group(1)
    starts = [i for i, ln in enumerate(body) if ln.startswith(ind + "- ")]
    items = ["".join(body[i:(starts[k + 1] if k + 1 < len(starts) else len(body))]) for k, i in enumerate(starts)]
    return "".join(body[:first]), items


def _split_tail(item: str) -> tuple[str, str]:
    """An item's text without the blank and comment lines that close it, and those lines."""
    lines = item.splitlines(keepends=True)
    n = len(lines)
    while n > 1 and (not lines[n - 1].strip() or lines[n - 1].lstrip().startswith("#")):
        n -= 1
    return "".join(lines[:n]), "".join(lines[n:])


def _name(e) -> str | None:
    """What names an entry of a list section: its row, cell or fault."""
    if not isinstance(e, dict):
        return None
    return next((f"{k}:{e[k]}" for k in ("row", "cell", "fault") if k in e), None)


def render_text(old_text: str, data: dict) -> str:
    """The list's new text: the old text's header and comments kept verbatim, a section whose
    content is unchanged kept as written, and in a changed one each entry whose content is unchanged
    kept as written, changed and new entries written by dump_entry(), removed ones left out;
    sections the old text lacks (met) appended. Checked: it reads back as `data`."""
    head, secs = _sections(old_text)
    out = [head]
    seen = set()
    for key, line, body in secs:
        seen.add(key)
        new = data.get(key)
        try:
            old = (yaml.safe_load(line + "".join(body)) or {}).get(key)
        except yaml.YAMLError:
            old = None
        if old == new or key not in data:
            out += [line, *body]
            continue
        pre, items = _entries(body)
        names = {_name(e) for e in new or []}
        written: dict = {}  # name -> [content, text, the blank and comment lines after it]
        last = None
        for it in items:
            body_text, tail = _split_tail(it)
            val = (yaml.safe_load(body_text) or [None])[0]
            if _name(val) in names:
                last = written[_name(val)] = [val, body_text, tail]
                continue
            # a removed entry: the comments after it stay, after the entry before it
            comments = "".join(ln for ln in tail.splitlines(keepends=True) if ln.lstrip().startswith("#"))
            if last is not None:
                last[2] += comments
            else:
                pre += comments
        out += [f"{key}:\n" if line.split(":", 1)[1].strip() else line, pre]
        for e in new or []:
            old_e = written.get(_name(e))
            if old_e is None:
                out += [dump_entry(e), "\n"]
            else:
                out += [old_e[1] if old_e[0] == e else dump_entry(e), old_e[2]]
    for key in data:
        if key not in seen and data[key]:
            text = "".join(out).rstrip("\n") + "\n\n"
            out = [text, MET_COMMENT if key == "met" else "", f"{key}:\n"]
            for e in data[key]:
                out += [dump_entry(e), "\n"]
    text = "".join(out).rstrip("\n") + "\n"
    back = yaml.safe_load(text) or {}
    if any((back.get(k) or []) != (v or []) for k, v in data.items()):
        raise UnmetError("the rewritten unmet list does not read back as its data (a bug of unmet.render_text)")
    return text


def write(data: dict, path: Path | None = None) -> Path:
    path = Path(path or UNMET)
    path.write_text(render_text(path.read_text() if path.exists() else "", data))
    return path


def update_file(results: dict, sp: dict, path: Path | None = None) -> list[str]:
    """Update the list file from sign-off results (update_from_signoff); the changes, one a line."""
    path = Path(path or UNMET)
    data = load(path, spec=sp)
    new, changes = update_from_signoff(results, sp, data)
    if new != data:
        write(new, path)
        load(path, spec=sp)  # what was written is a valid list
    return changes
