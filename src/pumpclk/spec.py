"""Holds measured figures against the specification table (specs/pump.yaml).

For each row: every figure the row names, at every condition it was measured at, is held
against the limit in force; the worst margin is reported with its condition. The table shows
the brief's figure beside the limit, and a post-layout column when results have one.
Exit status (cli): non-zero if any row fails or has no measurement.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field

SAFE = {"min": min, "max": max, "abs": abs}


@dataclass
class Check:
    row: dict
    value: float | None = None  # worst value, in the printed unit
    where: str = ""
    margin: float | None = None
    status: str = "MISSING"
    n: int = 0
    values: list = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return self.status == "PASS"

    @property
    def unmeasured(self) -> list[str]:
        """Where a figure of the row is not measured (a bench that ran and could not measure it, or
        an expected run that is not there); every condition when the row has no figure at all."""
        if self.status == "MISSING":
            return ["every condition"]
        return [w for w, x, _ in self.values if x is None]


def _vdd_of(label: str) -> float | None:
    m = re.search(r"/([0-9.]+)V", label)
    return float(m.group(1)) if m else None


def _cond_of(label: str) -> dict:
    parts = label.split("/")
    d = {"corner": parts[0]} if parts else {}
    for p in parts[1:]:
        if p.endswith("C"):
            d["temp"] = float(p[:-1])
        elif p.endswith("V"):
            d["vdd"] = float(p[:-1])
    return d


def _limit(expr, vdd: float | None):
    if expr is None:
        return None
    if isinstance(expr, (int, float)):
        return float(expr)
    if vdd is None:
        raise ValueError(f"limit {expr!r} needs the supply of the condition")
    return float(eval(str(expr), {"__builtins__": {}}, dict(SAFE, vdd=vdd)))  # noqa: S307 - spec file


# limit kinds: min (x >= min: "at least"), max (x <= max: "within", "at most"), below (x < below:
# "under", strict: the limit itself fails), above (x > above), absmax (|x| <= absmax: "within +/-")
KINDS = ("min", "max", "below", "above", "absmax")


def limit_text(lim: dict) -> str:
    if "absmax" in lim:  # written without pipes: the tables are Markdown
        return f"-{lim['absmax']} <= x <= {lim['absmax']}"
    parts = []
    for k, op in (("min", ">="), ("above", ">"), ("max", "<="), ("below", "<")):
        if k in lim:
            parts.append(f"{op} {lim[k]}")
    return " and ".join(parts)


def margins(lim: dict, x: float, vdd: float | None) -> tuple[float, bool]:
    """(the smallest margin of x to the limit's sides, whether that side is strict). A margin of
    0 passes an inclusive side (min, max, absmax) and fails a strict one (below, above)."""
    unknown = set(lim) - set(KINDS)
    if unknown:
        raise ValueError(f"limit {lim}: unknown kind {sorted(unknown)[0]!r}; one of {', '.join(KINDS)}")
    out = []
    if "absmax" in lim:
        out.append((_limit(lim["absmax"], vdd) - abs(x), False))
    if "min" in lim:
        out.append((x - _limit(lim["min"], vdd), False))
    if "above" in lim:
        out.append((x - _limit(lim["above"], vdd), True))
    if "max" in lim:
        out.append((_limit(lim["max"], vdd) - x, False))
    if "below" in lim:
        out.append((_limit(lim["below"], vdd) - x, True))
    return min(out, key=lambda m: (m[0], not m[1]))


def passes(margin: float, strict: bool) -> bool:
    return margin > 0 if strict else margin >= 0


def _matches(where: dict | None, label: str) -> bool:
    if not where:
        return True
    c = _cond_of(label)
    for k, v in where.items():
        if k == "corner":
            if c.get("corner") != v:
                return False
        elif k in c and not math.isclose(c[k], float(v)):
            return False
        elif k not in c:
            return False
    return True


def check_row(row: dict, res: dict, expect: dict | None = None) -> Check:
    """The row held over every figure it names at every condition its benches ran at; with `expect`
    ({bench: [condition key]}, flow.expected_keys), a run that should be there and is not counts as
    a figure not measured (the row fails, or is MISSING when nothing was measured)."""
    ck = Check(row)
    lim = row["limit"]
    scale = float(row.get("scale", 1.0))
    worst = None
    for src in row["from"]:
        bench, fig = src.split(".")
        if bench == "layout":
            val = res.get("layout", {}).get(fig)
            items = [("layout", {fig: val})] if val is not None else []
        else:
            items = list(res.get(bench, {}).items())
            have = res.get(bench, {})
            items += [(k, {"error": "did not run"}) for k in (expect or {}).get(bench, []) if k not in have]
        for label, figs in items:
            if not _matches(row.get("where"), label):
                continue
            v = figs.get(fig)
            if v is None or (isinstance(v, float) and math.isnan(v)):
                # a bench that ran but could not measure this figure is a failure
                ck.values.append((f"{bench}@{label}", None, None))
                worst = (-math.inf, None, f"{bench}@{label} (not measured: {figs.get('error', 'no value')})", False)
                continue
            x = float(v) * scale
            m, strict = margins(lim, x, _vdd_of(label))
            ck.values.append((f"{bench}@{label}", x, m))
            if worst is None or (m, not strict) < (worst[0], not worst[3]):
                worst = (m, x, f"{bench}@{label}", strict)
    ck.n = len(ck.values)
    if worst is None:
        ck.status = "MISSING"
        return ck
    ck.margin, ck.value, ck.where = worst[:3]
    ck.status = "PASS" if worst[0] != -math.inf and passes(worst[0], worst[3]) else "FAIL"
    return ck


def check(spec: dict, results: dict, label: str = "schematic", stage: str = "schematic",
          expect: dict | None = None) -> list[Check]:
    res = dict(results.get(label, {}))
    if "layout" in results:
        res["layout"] = results["layout"]
    out = []
    for row in spec["rows"]:
        if row.get("stage") == "layout" and stage == "schematic" and "layout" not in res:
            c = Check(row, status="N/A")
            out.append(c)
            continue
        c = check_row(row, res, expect)
        if row.get("stage") == "post" and not label.startswith("post"):
            c.status = "N/A"  # held after extraction only; the schematic value is shown for reference
        if row.get("stage") == "schematic" and label.startswith("post"):
            c.status = "N/A"  # a cell's own bench on its schematic (the row says why that is enough)
        out.append(c)
    return out


def _fmt(x, nd=4) -> str:
    if x is None:
        return "-"
    if isinstance(x, float) and (math.isinf(x) or math.isnan(x)):
        return "n/m"
    return f"{x:.{nd}g}"


def table(checks: list[Check], post: list[Check] | None = None) -> str:
    """The spec table as Markdown: row, brief figure, limit in force, worst case, margin,
    condition of the worst case, verdict (post-layout columns beside when given)."""
    hdr = ["row", "brief", "limit", "unit", "worst", "margin", "worst at", "verdict"]
    if post:
        hdr += ["post-layout worst", "post margin", "post worst at", "post verdict"]
    lines = ["| " + " | ".join(hdr) + " |", "|" + "---|" * len(hdr)]
    pmap = {c.row["name"]: c for c in post} if post else {}
    for c in checks:
        r = c.row
        cells = [r["name"], r.get("brief", "-"), limit_text(r["limit"]), r.get("unit", ""), _fmt(c.value),
                 _fmt(c.margin, 3), c.where or "-", c.status]
        if post:
            p = pmap.get(r["name"])
            cells += [_fmt(p.value), _fmt(p.margin, 3), p.where or "-", p.status] if p else ["-"] * 4
        lines.append("| " + " | ".join(str(x) for x in cells) + " |")
    return "\n".join(lines)


def failed(checks: list[Check], allow: tuple = ("N/A",)) -> list[Check]:
    return [c for c in checks if c.status not in ("PASS",) + tuple(allow)]
