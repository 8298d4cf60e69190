"""The fault runner: every planted fault and measurement bug is a patch file under tests/faults/,
applied to a copy of the project, never to the sources; the check named in the patch then runs
in that copy, on the copy's own code.

    python -m pumpclk faults [--check KIND,...] [--skip-check KIND,...] [--only NAME,...]

For each case the runner copies the project's tracked tree into build/faults/<name>/ (the files
`git ls-files` lists, or the copy's own list `.faults-tree` when run inside a copy), applies the
patch there (`git apply`, exact context), runs `python -m pumpclk.faults child` in the copy with
the copy's sources first on the Python path, and reads the verdicts the child writes. The first
case, `none`, is the copy without a patch: every check must pass on it, or "caught" means nothing.

A patch's header (the lines before its diff) says what it is:
    # DELIBERATE TEST BUG ...              (the first line, always)
    # fault: <name>                        (the file's stem)
    # changes: <what the patch changes>
    # check: <kind> [args] <FAIL|PASS>     (one line per check; FAIL: the check must fail)
    # figure: <the figure that shows it>
Check kinds (each runs in the copy):
    spec wfg|dac <rows>   the oscillator's bench (wfg_osc) or the DAC's DC bench (trimdac_dc) at the
                          CI points on the copy's schematic; the rows held with the spec's limits
    lvs                   the copy's layout, Magic extraction + netgen + port order and unit arrays
    drc_magic, drc_klayout  the copy's layout, each deck on its own
    post_spec <rows>      the copy's layout extracted (C only), the start-up bench at tt, the rows held
    crosscheck <suites>   method A of the copy measures the recorded runs of the project (build/sim)
                          again; the two-method comparison must find a difference (suites: wfg, dac,
                          start, load, toggle, tune; "stress" adds the oxide-stress search)
    runner <faults>       the copy's own fault runner on those faults (make faults in the copy):
                          it must fail, with each of them ESCAPED
    cell_lvs <cell>, cell_drc_magic <cell>, cell_drc_klayout <cell>
                          a cell signed off on its own (captile, captile_2x2, wfg, trimdac): the copy's
                          layout of it, LVS against the copy's schematic of it, each DRC deck on its own
Verdicts: a check expected to FAIL is CAUGHT when it fails on its figure and ESCAPED when it passes;
one expected to PASS is PASS or FAIL. A patch that does not apply, a check that crashes, gives no
verdict or leaves its figure unmeasured is an ERROR, never CAUGHT. The runner exits non-zero unless
every row is CAUGHT or PASS.
"""
from __future__ import annotations

import argparse
import contextlib
import io
import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .sim import BUILD, ROOT, workers

WORK = BUILD / "faults"
PATCHES = ROOT / "tests" / "faults"
MARK = "DELIBERATE TEST BUG"
TREE_LIST = ".faults-tree"     # a copy's own list of its files (a copy has no .git)
VERDICTS = "verdicts.json"     # what the child writes in its copy
KINDS = ("spec", "lvs", "drc_magic", "drc_klayout", "post_spec", "crosscheck", "runner",
         "cell_lvs", "cell_drc_magic", "cell_drc_klayout")
CELLS = ("captile", "captile_2x2", "wfg", "trimdac")
EXPECT = ("FAIL", "PASS")


class PatchError(ValueError):
    """A patch file whose header or body the runner cannot use."""


@dataclass
class Check:
    kind: str
    args: tuple
    expect: str

    def text(self) -> str:
        return " ".join((self.kind,) + self.args)


@dataclass
class Case:
    name: str
    patch: Path | None
    changes: str
    figure: str
    checks: list = field(default_factory=list)


def parse_check(text: str) -> Check:
    tok = text.split()
    if len(tok) < 2 or tok[-1] not in EXPECT:
        raise PatchError(f"check {text!r}: '<kind> [args] FAIL|PASS'")
    kind, args, exp = tok[0], tuple(tok[1:-1]), tok[-1]
    if kind not in KINDS:
        raise PatchError(f"check {text!r}: unknown kind {kind!r}; one of {', '.join(KINDS)}")
    if kind == "spec" and (len(args) != 2 or args[0] not in ("wfg", "dac")):
        raise PatchError(f"check {text!r}: spec wfg|dac <rows>")
    if kind in ("post_spec", "crosscheck", "runner") and len(args) != 1:
        raise PatchError(f"check {text!r}: {kind} takes one comma-separated argument")
    if kind in ("lvs", "drc_magic", "drc_klayout") and args:
        raise PatchError(f"check {text!r}: {kind} takes no argument")
    if kind.startswith("cell_") and (len(args) != 1 or args[0] not in CELLS):
        raise PatchError(f"check {text!r}: {kind} takes one cell, one of {', '.join(CELLS)}")
    return Check(kind, args, exp)


def parse_patch(path: Path) -> Case:
    """A patch file's header and a first look at its diff (at least one file and one hunk)."""
    text = Path(path).read_text()
    lines = text.splitlines()
    head = []
    for ln in lines:
        if ln.startswith(("diff --git ", "--- ")):
            break
        head.append(ln)
    if not head or MARK not in head[0]:
        raise PatchError(f"{path.name}: the first line must say it is a {MARK}")
    meta: dict = {"check": []}
    for ln in head:
        m = re.match(r"#\s*(fault|changes|check|figure):\s*(.*\S)\s*$", ln)
        if m:
            if m.group(1) == "check":
                meta["check"].append(parse_check(m.group(2)))
            elif m.group(1) in meta:
                raise PatchError(f"{path.name}: '{m.group(1)}:' given twice")
            else:
                meta[m.group(1)] = m.group(2)
    for k in ("fault", "changes", "figure"):
        if k not in meta:
            raise PatchError(f"{path.name}: no '# {k}:' line in the header")
    if meta["fault"] != Path(path).stem:
        raise PatchError(f"{path.name}: 'fault: {meta['fault']}' is not the file's name")
    if not meta["check"]:
        raise PatchError(f"{path.name}: no '# check:' line")
    body = lines[len(head):]
    if not any(ln.startswith("+++ ") for ln in body) or not any(ln.startswith("@@") for ln in body):
        raise PatchError(f"{path.name}: no diff after the header")
    return Case(meta["fault"], Path(path), meta["changes"], meta["figure"], meta["check"])


def unfaulted() -> Case:
    """The copy without a patch: every check of the list must pass on it."""
    return Case("none", None, "nothing (the tracked tree as it is)", "every check's figure within its limit", [
        Check("spec", ("wfg", "osc_runs,midpoint"), "PASS"),
        Check("spec", ("dac", "dac_dnl,dac_monotonic"), "PASS"),
        Check("lvs", (), "PASS"), Check("drc_magic", (), "PASS"), Check("drc_klayout", (), "PASS"),
        Check("post_spec", ("vout,ripple,i_active",), "PASS"),
        Check("crosscheck", ("wfg,dac,load,start,toggle,tune,stress",), "PASS")]
        + [Check(k, (c,), "PASS") for c in CELLS for k in ("cell_lvs", "cell_drc_magic", "cell_drc_klayout")])


def cases(patch_dir: Path = PATCHES) -> list[Case]:
    """`none` and every patch of tests/faults/ (a header that cannot be read: PatchError)."""
    out = [unfaulted()]
    for p in sorted(Path(patch_dir).glob("*.patch")):
        out.append(parse_patch(p))
    return out


# ------------------------------------------------------------------ the copy
def tree_files(root: Path = ROOT) -> list[str]:
    """The project's tracked files (and new ones not ignored), relative to root."""
    if (root / ".git").exists():
        p = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], cwd=root,
                           capture_output=True, text=True, check=True)
        files = [f for f in p.stdout.split("\0") if f]
    elif (root / TREE_LIST).exists():
        files = (root / TREE_LIST).read_text().splitlines()
    else:
        raise RuntimeError(f"{root}: neither a git work tree nor a copy with {TREE_LIST}")
    return sorted(f for f in files if (root / f).is_file())


def make_copy(dst: Path, root: Path = ROOT) -> None:
    files = tree_files(root)
    if dst.exists():
        shutil.rmtree(dst)
    for f in files:
        (dst / f).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(root / f, dst / f)
    (dst / TREE_LIST).write_text("\n".join(files) + "\n")


def apply_patch(patch: Path, dst: Path) -> tuple[bool, str]:
    """`git apply` in the copy (exact context, no fuzz); git must not take the copy for a part of
    an enclosing repository (GIT_CEILING_DIRECTORIES)."""
    env = dict(os.environ, GIT_CEILING_DIRECTORIES=str(dst.resolve().parent))
    for args in (["--check"], []):
        p = subprocess.run(["git", "apply", *args, str(patch.resolve())], cwd=dst, env=env,
                           capture_output=True, text=True)
        if p.returncode != 0:
            why = (p.stderr.strip().splitlines() or ["no message"])[0]
            return False, f"patch does not apply: {why}"
    return True, "applied"


def _link_runs(dst: Path, runs_from: Path) -> None:
    """The recorded runs of the project, read by a crosscheck child: its build/ holds links to them."""
    b = dst / "build"
    b.mkdir(parents=True, exist_ok=True)
    for name in ("sim", "netlist", "pex", "results.json"):
        src = runs_from / name
        if src.exists() and not (b / name).exists():
            (b / name).symlink_to(src.resolve())


def run_case(case: Case, work: Path = WORK, runs_from: Path = BUILD) -> list[dict]:
    """Copy, patch, run the child; one row per check."""
    t0 = time.time()
    dst = work / case.name

    def rows(actual: str, figure: str, detail: str) -> list[dict]:
        return [dict(fault=case.name, changes=case.changes, check=c.text(), expected=c.expect, actual=actual,
                     figure=figure, detail=detail) for c in case.checks]
    try:
        make_copy(dst)
    except (OSError, RuntimeError, subprocess.CalledProcessError) as e:
        return rows("ERROR", "", f"could not copy the tree: {e}")
    if case.patch is not None:
        ok, msg = apply_patch(case.patch, dst)
        if not ok:
            return rows("ERROR", "", msg)
    if any(c.kind == "crosscheck" for c in case.checks):
        _link_runs(dst, runs_from)
    spec_file = dst / "build" / "fault_case.json"
    spec_file.parent.mkdir(parents=True, exist_ok=True)
    spec_file.write_text(json.dumps({"name": case.name, "checks": [[c.kind, list(c.args), c.expect]
                                                                    for c in case.checks]}))
    env = dict(os.environ, PYTHONPATH=str((dst / "src").resolve()), PYTHONHASHSEED="0", PUMPCLK_JOBS="1")
    log = dst / "build" / "child.log"
    with open(log, "w") as fh:
        p = subprocess.run([sys.executable, "-m", "pumpclk.faults", "child", str(spec_file)], cwd=dst, env=env,
                           stdout=fh, stderr=subprocess.STDOUT)
    vfile = dst / "build" / VERDICTS
    got = {}
    if vfile.exists():
        try:
            got = {tuple(v["check"]): v for v in json.loads(vfile.read_text())}
        except (ValueError, KeyError, TypeError):
            got = {}
    out = []
    tail = ([ln for ln in log.read_text().splitlines() if ln.strip()] or ["(no output)"])[-1]
    for c in case.checks:
        key = (c.kind,) + c.args
        v = got.get(key)
        r = dict(fault=case.name, changes=case.changes, check=c.text(), expected=c.expect, seconds=0.0)
        if p.returncode != 0:
            r.update(actual="ERROR", figure="", detail=f"child exited {p.returncode}: {tail[:200]}")
        elif v is None:
            r.update(actual="ERROR", figure="", detail="the check gave no verdict")
        elif v.get("actual") not in EXPECT:
            r.update(actual="ERROR", figure=v.get("figure", ""), detail=v.get("detail", "no verdict"))
        elif not v.get("figure"):
            r.update(actual="ERROR", figure="", detail="the check left its figure missing: " + v.get("detail", ""))
        else:
            r.update(actual=v["actual"], figure=v["figure"], detail=v.get("detail", ""))
        r["seconds"] = round(time.time() - t0, 1)
        out.append(r)
    return out


def verdict(expected: str, actual: str) -> str:
    """A check expected to fail is CAUGHT or ESCAPED; one expected to pass PASSes or FAILs; an
    ERROR stays an ERROR."""
    if actual not in EXPECT:
        return "ERROR"
    if expected == "FAIL":
        return "CAUGHT" if actual == "FAIL" else "ESCAPED"
    return "PASS" if actual == "PASS" else "FAIL"


# order of the work: the longest first, so that the CPUs stay busy to the end
COST = {"post_spec": 200, "lvs": 60, "drc_magic": 20, "drc_klayout": 20, "runner": 40, "spec": 15, "crosscheck": 15,
        "cell_lvs": 5, "cell_drc_magic": 5, "cell_drc_klayout": 5}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="pumpclk faults", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--check", default=None, help="only cases with a check of these kinds (comma-separated)")
    ap.add_argument("--skip-check", default=None, help="leave out cases whose checks are all of these kinds")
    ap.add_argument("--only", default=None, help="only these faults (comma-separated names; none is the unfaulted)")
    a = ap.parse_args(argv)
    t0 = time.time()
    try:
        every = cases()
    except PatchError as e:
        print(f"faults: ERROR: {e}")
        return 1
    sel = every
    want = set(a.check.split(",")) if a.check else None
    skip = set(a.skip_check.split(",")) if a.skip_check else set()
    for k in (want or set()) | skip:
        if k not in KINDS:
            print(f"faults: unknown check kind {k!r}; one of {', '.join(KINDS)}")
            return 2
    if a.only:
        names = a.only.split(",")
        unknown = [n for n in names if n not in {c.name for c in every}]
        if unknown:
            print(f"faults: no fault {unknown[0]!r} in {PATCHES}")
            return 2
        sel = [c for c in sel if c.name in names]
    # the checks of a case that the selection keeps (`none` keeps those of the kinds selected)
    kept = []
    for c in sel:
        cks = [k for k in c.checks if (want is None or k.kind in want) and k.kind not in skip]
        if cks:
            kept.append(Case(c.name, c.patch, c.changes, c.figure, cks))
    if not kept:
        print("faults: ERROR: the selection holds no case")
        return 1
    if any(k.kind == "crosscheck" for c in kept for k in c.checks) and not (BUILD / "results.json").exists():
        print(f"faults: ERROR: the measurement bugs re-measure the recorded runs, and {BUILD / 'results.json'} "
              "is missing: run the benches first (make sim)")
        return 1
    WORK.mkdir(parents=True, exist_ok=True)
    order = sorted(kept, key=lambda c: -sum(COST[k.kind] for k in c.checks))
    print(f"faults: {len(kept)} cases, {sum(len(c.checks) for c in kept)} checks, each on a copy under {WORK} "
          f"({workers()} at a time)", file=sys.stderr)
    rows: dict = {}
    with ThreadPoolExecutor(max(1, min(workers(), len(order)))) as ex:
        futs = {ex.submit(run_case, c): c for c in order}
        for f, c in futs.items():
            rows[c.name] = f.result()
            print(f"faults: {c.name} done ({time.time() - t0:.0f} s)", file=sys.stderr)
    table = [r for c in kept for r in rows[c.name]]
    for r in table:
        r["verdict"] = verdict(r["expected"], r["actual"])
    print("\n| fault | changes | check | expected | actual | verdict | figure | detail |\n|---|---|---|---|---|---|---|---|")
    for r in table:
        print(f"| {r['fault']} | {r['changes']} | {r['check']} | {r['expected']} | {r['actual']} | {r['verdict']} | "
              f"{r['figure']} | {r['detail']} |")
    (WORK / "faults.json").write_text(json.dumps(table, indent=1) + "\n")
    bad = [f"{r['fault']}/{r['check']} {r['verdict']}" for r in table if r["verdict"] not in ("CAUGHT", "PASS")]
    print(f"\nfaults: {len(table) - len(bad)}/{len(table)} as expected (caught, or passed where expected to pass) "
          f"({time.time() - t0:.0f} s)")
    if bad:
        print(f"faults: NOT AS EXPECTED: {', '.join(bad)}")
        return 1
    return 0


# ================================================================== the child (runs in the copy)
def _result(kind, args, actual, figure, detail) -> dict:
    return {"check": [kind, *args], "actual": actual, "figure": figure, "detail": detail}


def _fmt(x, nd: int) -> str:
    return "n/m" if x is None else f"{x:+.{nd}f}"


def rows_verdict(results: dict, label: str, rows: list[str], conds: list, bench: str, nd: int = 3) -> tuple:
    """Rows held on measured figures: (actual, figure, detail). FAIL when a row has a measured value
    past its limit; PASS when every row is measured at every condition of `conds` on `bench` and within
    its limit; otherwise ERROR (a figure missing and none failing)."""
    from . import flow, spec
    sp = flow.load_spec()
    by = {r["name"]: r for r in sp["rows"]}
    unknown = [r for r in rows if r not in by]
    if unknown:
        return "ERROR", "", f"no spec row {unknown[0]!r}"
    res = results.get(label, {})
    fails, missing, figs = [], [], []
    for name in rows:
        row = by[name]
        c = spec.check_row(row, res)
        lim = row["limit"]
        got = {w.split("@", 1)[1]: x for w, x, _ in c.values if w.startswith(bench + "@")}
        for cond in conds:
            lab = cond.label()
            if got.get(lab) is None:
                err = res.get(bench, {}).get(lab, {}).get("error", "no run" if lab not in res.get(bench, {}) else "no value")
                missing.append(f"{name} at {lab} ({err})")
                continue
            m, strict = spec.margins(lim, got[lab], spec._vdd_of(lab))
            if not spec.passes(m, strict):
                fails.append(f"{name} {got[lab]:+.{nd}g} at {lab}")
        vals = [got.get(cd.label()) for cd in conds]
        if any(v is not None for v in vals):
            figs.append(f"{name} " + ", ".join(f"{cd.label()} {_fmt(v, nd)}" for cd, v in zip(conds, vals))
                        + f" {row.get('unit', '')} (limit {spec.limit_text(lim)})")
    figure = "; ".join(figs)
    if fails:
        return "FAIL", figure, "past the limit: " + "; ".join(fails) + ("; not measured: " + "; ".join(missing)
                                                                        if missing else "")
    if missing:
        return "ERROR", figure, "not measured: " + "; ".join(missing)
    return "PASS", figure, "every row within its limit at every condition"


def _child_spec(args: tuple) -> dict:
    from . import benches, flow, trim
    suite, rows = args[0], args[1].split(",")
    pvt, _, _ = flow.conditions("ci")
    nl = flow.write_netlists()
    nl.label = "fault"
    if suite == "wfg":
        plan, bench = benches.wfg_plan(nl, pvt, [], sweeps=False), "wfg_osc"
    else:
        plan, bench = trim.dac_plan(nl, pvt), "trimdac_dc"
    res = benches.run_plans([plan], label=f"fault {suite}")[0]
    (BUILD / "fault_results.json").write_text(json.dumps({"fault": res}, indent=1, default=str))
    return rows_verdict({"fault": res}, "fault", rows, pvt, bench)


class _Layout:
    """The copy's layout, built once per child from the copy's own schematic netlist."""
    def __init__(self):
        self.gds = None

    def get(self) -> Path:
        if self.gds is None:
            from . import flow
            from .layout.build import build
            nl = flow.write_netlists()
            self.netlist = nl.pump
            gds = BUILD / "gds" / "pump.gds"
            with contextlib.redirect_stdout(io.StringIO()):
                build(nl.pump, "pump", BUILD / "layout", gds=gds)
            self.gds = gds
        return self.gds


def _captured(fn, *a) -> tuple[int, str]:
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        rc = fn(*a)
    text = buf.getvalue()
    print(text)
    return rc, text


def _child_lvs(lay: _Layout) -> tuple:
    gds = lay.get()
    return _lvs_verdict(gds, "pump", lay.netlist, BUILD / "lvs")


def _lvs_verdict(gds: Path, top: str, net: Path, work: Path) -> tuple:
    from .layout import signoff
    rc, text = _captured(signoff.lvs, gds, top, net, work)
    final = re.search(r"^lvs:\s+Final result: (.*)$", text, re.M)
    order = re.search(r"^lvs:\s+port order: (.*)$", text, re.M)
    units = re.search(r"^lvs:\s+unit arrays: (.*)$", text, re.M)
    verdict_ = re.search(r"^lvs: (PASS|FAIL.*)$", text, re.M)
    if not (final and order and units and verdict_):
        return "ERROR", "", "LVS gave no netgen result, port-order or unit-array line: " + text.strip()[-200:]
    figure = f"netgen: {final.group(1).strip()}; port order: {order.group(1)}; unit arrays: {units.group(1)}"
    if rc == 0 and verdict_.group(1) == "PASS":
        return "PASS", figure, "lvs: PASS"
    if rc != 0 and verdict_.group(1).startswith("FAIL"):
        return "FAIL", figure, "lvs: " + verdict_.group(1)
    return "ERROR", figure, f"LVS exit {rc} against its verdict line {verdict_.group(1)!r}"


def _child_drc(lay: _Layout, memo: dict) -> dict:
    """Both decks once: {deck: (actual, figure, detail)}."""
    if "drc" not in memo:
        memo["drc"] = _drc_verdicts(lay.get(), "pump", BUILD / "drc")
    return memo["drc"]


def _drc_verdicts(gds: Path, top: str, work: Path) -> dict:
    """Both decks on one GDS: {deck: (actual, figure, detail)}."""
    from .layout import signoff
    rc, text = _captured(signoff.drc, gds, top, work)
    out = {}
    mg = re.search(r"magic drc\(full\): (-?\d+) error boxes", text)
    kl = re.search(r"klayout sky130A_mr\.drc feol\+beol\+offgrid: (-?\d+) errors", text)
    rules_m = [ln.split("\t", 1)[1].strip() for ln in text.splitlines()
               if re.match(r"drc:\s+\d+\t", ln) and not ln.startswith("drc:   \t")]
    for deck, m, rules in (("drc_magic", mg, [r for r in rules_m]), ("drc_klayout", kl, [])):
        if m is None or int(m.group(1)) < 0:
            out[deck] = ("ERROR", "", f"{deck}: no error count in the DRC output")
            continue
        n = int(m.group(1))
        out[deck] = ("FAIL" if n > 0 else "PASS", f"{n} errors", "; ".join(rules[:3]) if n else "0 errors")
    # the KLayout categories (printed after its count)
    kcat = re.findall(r"^drc:\s+(\d+)\t(\S+)$", text.split("klayout sky130A_mr.drc", 1)[-1], re.M)
    if "drc_klayout" in out and out["drc_klayout"][0] == "FAIL":
        out["drc_klayout"] = (out["drc_klayout"][0], out["drc_klayout"][1],
                              "; ".join(f"{n} {c}" for n, c in kcat[:3]))
    if "drc_magic" in out and out["drc_magic"][0] == "FAIL":
        mrules = re.findall(r"^drc:\s+(\d+)\t(.+)$", text.split("klayout sky130A_mr.drc", 1)[0], re.M)
        out["drc_magic"] = (out["drc_magic"][0], out["drc_magic"][1],
                            "; ".join(f"{n} {w}" for n, w in mrules[:3]))
    return out




def _cell(name: str, memo: dict) -> tuple[Path, Path]:
    """(GDS, schematic netlist) of a cell drawn in the copy, once per child."""
    key = ("cell", name)
    if key not in memo:
        if name in ("captile", "captile_2x2"):
            from . import captile_flow
            from .layout import captile as lay
            paths = captile_flow.write_netlists()
            with contextlib.redirect_stdout(io.StringIO()):
                rc = lay.main(["--out", str(BUILD / "cells" / "captile"), "--netlist-dir", ""])
            if rc != 0:
                raise RuntimeError(f"the layout of {name} was not drawn (exit {rc})")
            for c in ("captile", "captile_2x2"):
                memo[("cell", c)] = (BUILD / "gds" / f"{c}.gds", paths[c])
        elif name in ("wfg", "trimdac"):
            from . import cells, flow
            from .layout import build
            flow.write_netlists()
            cell = cells.CELLS[name]
            with contextlib.redirect_stdout(io.StringIO()):
                rc = build.main(["--netlist", str(cell.netlist), "--top", name, "--out", str(BUILD / "cells" / name),
                                 "--gds", str(cell.gds), "--as-block", cell.block, "--max-height", f"{cell.max_height:g}"])
            if rc != 0:
                raise RuntimeError(f"the layout of {name} was not drawn (exit {rc})")
            memo[key] = (cell.gds, cell.netlist)
        else:
            raise ValueError(f"no cell {name!r}")
    return memo[key]


def _child_cell(kind: str, name: str, memo: dict) -> tuple:
    gds, net = _cell(name, memo)
    if kind == "cell_lvs":
        return _lvs_verdict(gds, name, net, BUILD / "lvs" / name)
    key = ("celldrc", name)
    if key not in memo:
        memo[key] = _drc_verdicts(gds, name, BUILD / "drc" / name)
    return memo[key][kind.removeprefix("cell_")]


def _child_post_spec(lay: _Layout, rows: list[str]) -> tuple:
    """The layout extracted (C only), the start-up bench at tt on it, the rows held."""
    from . import benches
    from .layout.pex import pex
    from .sim import Cond
    gds = lay.get()
    pnet = BUILD / "pex" / "pump.spice"
    with contextlib.redirect_stdout(io.StringIO()):
        rc = pex(gds, "pump", pnet, BUILD / "pex", kinds=("c",))
    # The C-only extraction. pex's own operating-point check fails when a node has capacitors
    # only (an opened plate: a singular matrix); that is not the spec check, so its exit status is
    # not the verdict. The netlist is written before that check; a copy with a 1 Tohm shunt from
    # every node (.option rshunt: ~2 pA per node) gives such a node a DC path, so that the start-up
    # bench runs and is judged on its figures.
    cnet = pnet.with_name("pump_c.spice")
    if not cnet.exists():
        return "ERROR", "", f"the extraction wrote no netlist (pex exit {rc})"
    shunted = pnet.with_name("pump_c_rshunt.spice")
    shunted.write_text("* the C-only extraction with a DC path from every node (planted-fault bench only)\n"
                       ".option rshunt=1e12\n" + cnet.read_text())
    nl = benches.Netlists(shunted, label="fault_post", vsq=benches.POST_VSQ, vtri=benches.POST_VTRI, extracted=True)
    res = benches.pump_suite(nl, [Cond()], form="ci", only=("start",), off=False)
    (BUILD / "fault_results.json").write_text(json.dumps({"fault_post": res}, indent=1, default=str))
    return rows_verdict({"fault_post": res}, "fault_post", rows, [Cond()], "pump_start")


def _child_crosscheck(args: tuple) -> tuple:
    from . import flow, measfaults, twomethod
    suites = tuple(s for s in args[0].split(",") if s != "stress")
    stress = "stress" in args[0].split(",")
    results = flow.load_results(BUILD / "results.json")
    if "schematic" not in results:
        return "ERROR", "", "the recorded results have no schematic label"
    res = measfaults.remeasure(results, "schematic", suites, stress=stress)
    diffs = twomethod.check({"schematic": res}, flow.load_spec(), labels=("schematic",))
    bad = [d for d in diffs if not d.ok]
    if not diffs:
        return "ERROR", "", "no figure compared"
    if bad:
        d = bad[0]
        return "FAIL", (f"{d.fig} {d.bench} {d.cond}: A {twomethod._fmt(d.a)} B {twomethod._fmt(d.b)}"
                        f"{' ' + d.note if d.note else ''}"), f"{len(bad)} of {len(diffs)} comparisons disagree"
    return "PASS", f"all {len(diffs)} comparisons agree", "method A measured again agrees with method B"


def _child_runner(args: tuple) -> tuple:
    """This copy's own fault runner on the named faults: it must fail, with each ESCAPED."""
    names = args[0].split(",")
    p = subprocess.run([sys.executable, "-m", "pumpclk", "faults", "--only", ",".join(names)], cwd=ROOT,
                       capture_output=True, text=True)
    print(p.stdout[-3000:] + p.stderr[-2000:])
    table = WORK / "faults.json"
    if not table.exists():
        return "ERROR", "", f"the copy's runner wrote no table (exit {p.returncode})"
    rows = json.loads(table.read_text())
    got = {r["fault"]: r["verdict"] for r in rows}
    figure = f"the copy's runner exited {p.returncode}; " + ", ".join(f"{r['fault']}/{r['check']} {r['verdict']}"
                                                                      for r in rows)
    if any(got.get(n) is None for n in names) or any(v == "ERROR" for v in got.values()):
        return "ERROR", figure, "a fault of the copy's runner gave no verdict or an ERROR"
    if p.returncode != 0 and all(got[n] == "ESCAPED" for n in names):
        return "FAIL", figure, "the runner failed: the no-op check let the faults escape"
    if p.returncode == 0:
        return "PASS", figure, "the runner passed"
    return "ERROR", figure, "the runner failed for another reason"


def child(spec_file: Path) -> int:
    """Run a case's checks in this copy (the current directory): build/verdicts.json."""
    case = json.loads(Path(spec_file).read_text())
    lay, memo, out = _Layout(), {}, []
    for kind, args, _ in case["checks"]:
        args = tuple(args)
        try:
            if kind == "spec":
                r = _child_spec(args)
            elif kind == "lvs":
                r = _child_lvs(lay)
            elif kind in ("drc_magic", "drc_klayout"):
                r = _child_drc(lay, memo)[kind]
            elif kind == "post_spec":
                r = _child_post_spec(lay, args[0].split(","))
            elif kind == "crosscheck":
                r = _child_crosscheck(args)
            elif kind == "runner":
                r = _child_runner(args)
            elif kind.startswith("cell_"):
                r = _child_cell(kind, args[0], memo)
            else:
                r = ("ERROR", "", f"unknown check kind {kind!r}")
        except Exception as e:  # noqa: BLE001 - a check that crashes is an ERROR, with its reason
            import traceback
            traceback.print_exc()
            r = ("ERROR", "", f"{type(e).__name__}: {str(e).splitlines()[0] if str(e) else ''}")
        out.append(_result(kind, args, *r))
        print(f"child: {kind} {' '.join(args)}: {r[0]} ({r[1]})", flush=True)
    (BUILD / VERDICTS).write_text(json.dumps(out, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "child":
        sys.exit(child(Path(sys.argv[2])))
    sys.exit(main(sys.argv[1:]))
