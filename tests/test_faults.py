"""The fault runner (faults.py) and the planted faults of tests/faults/: every patch is a deliberate
test bug that says so, names its checks and applies to the tree as it is; the fixed list holds the
cases the brief and the issues ask for; a patch that does not apply, a check that crashes, gives no
verdict or leaves its figure missing is an ERROR, never CAUGHT (each shown by running the runner on a
copy with a patch of tests/cases/ that breaks it so)."""
import subprocess
from pathlib import Path

import pytest

from pumpclk import faults, flow

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# the fixed list of the gate: a patch added, renamed or removed must change this list too
FIXED = {
    # schematic, the spec check
    "mirror_1to1", "midpoint_past", "midpoint_inside", "dac_msb_narrow", "dac_msb_inside",
    # layout: LVS, DRC, the post-layout spec check
    "open_cf", "spacing", "missize", "short", "open_bias", "no_dnw", "dac_unit", "trim_open",
    "lvs_w_past", "lvs_w_inside", "lvs_l_past", "lvs_l_inside", "lvs_ports_iref_itune", "lvs_ports_trim0_trim1",
    "lvs_mpd_unit", "lvs_mpf_unit",
    # method A's measurement: the two-method comparison
    "ripple_half", "edge_swap", "t90_edge", "t90_last_edge", "vout_max", "freq_half_period", "stress_peak",
    "i_active_vdd_only", "dnl_sign", "dac_step_pairs",
    # the runner itself can fail
    "runner_noop_spec",
    # the capacitor tile signed off alone: LVS W just past / inside, T shorted to P, the T island one step close
    "captile_lvs_w_past", "captile_lvs_w_inside", "captile_island_short", "captile_island_close",
    # the oscillator and the DAC laid out alone: two ports swapped, one unit of an array mis-sized
    "cells_wfg_ports_ib3_ib4", "cells_trimdac_mpd_unit",
}
PATCHES = sorted(faults.PATCHES.glob("*.patch"))


def test_the_fixed_list():
    assert {p.stem for p in PATCHES} == FIXED


def test_the_product_holds_no_fault_switch():
    # the names of the switches the planted faults used before they were patches
    import re
    pat = re.compile(r"sym_ratio|werr|FAULT_|plant_|DISABLE_CHECK")
    hits = [f"{p.relative_to(ROOT)}:{i}" for p in sorted((ROOT / "src").rglob("*.py"))
            for i, ln in enumerate(p.read_text().splitlines(), 1) if pat.search(ln)]
    assert hits == []


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_each_patch_says_what_it_is_and_names_its_checks(patch):
    case = faults.parse_patch(patch)
    first = patch.read_text().splitlines()[0]
    assert first.startswith("# DELIBERATE TEST BUG")
    assert case.name == patch.stem and case.changes and case.figure and case.checks
    # every line the patch adds to a Python file is under a header that says it is a test bug
    text = patch.read_text()
    assert "DELIBERATE TEST BUG" in text.split("\ndiff --git", 1)[0]


@pytest.fixture(scope="module")
def copy(tmp_path_factory):
    d = tmp_path_factory.mktemp("tree") / "copy"
    faults.make_copy(d)
    return d


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_each_patch_applies_to_the_tree_as_it_is(patch, copy):
    p = subprocess.run(["git", "apply", "--check", str(patch)], cwd=copy, capture_output=True, text=True,
                       env={"GIT_CEILING_DIRECTORIES": str(copy.parent), "PATH": "/usr/bin:/bin:/usr/local/bin"})
    assert p.returncode == 0, p.stderr


def _checks(name):
    return {(c.text(), c.expect) for c in faults.parse_patch(faults.PATCHES / f"{name}.patch").checks}


def test_each_pair_keeps_both_sides():
    for past, inside, check in (("midpoint_past", "midpoint_inside", "spec wfg midpoint"),
                                ("dac_msb_narrow", "dac_msb_inside", "spec dac dac_dnl,dac_monotonic"),
                                ("lvs_w_past", "lvs_w_inside", "lvs"), ("lvs_l_past", "lvs_l_inside", "lvs")):
        assert (check, "FAIL") in _checks(past), past
        assert (check, "PASS") in _checks(inside), inside


def test_lvs_alone_fails_the_damaged_copies_of_the_real_block():
    for name in ("lvs_w_past", "lvs_l_past", "lvs_ports_iref_itune", "lvs_ports_trim0_trim1", "lvs_mpd_unit",
                 "lvs_mpf_unit"):
        assert _checks(name) == {("lvs", "FAIL"), ("drc_magic", "PASS"), ("drc_klayout", "PASS")}, name
    for name in ("lvs_w_inside", "lvs_l_inside"):
        assert _checks(name) == {("lvs", "PASS"), ("drc_magic", "PASS"), ("drc_klayout", "PASS")}, name


def test_the_briefs_faults_are_held_by_the_spec_lvs_and_drc():
    assert ("spec wfg osc_runs,midpoint", "FAIL") in _checks("mirror_1to1")
    assert _checks("open_cf") == {("lvs", "FAIL"), ("post_spec vout,ripple,i_active", "FAIL")}
    assert _checks("spacing") == {("drc_magic", "FAIL"), ("drc_klayout", "FAIL")}
    assert faults.unfaulted().name == "none" and all(c.expect == "PASS" for c in faults.unfaulted().checks)
    # the unfaulted copy passes every kind of check the faults use
    kinds = {c.kind for p in PATCHES for c in faults.parse_patch(p).checks} - {"runner"}
    assert kinds <= {c.kind for c in faults.unfaulted().checks}


# ------------------------------------------------------------------ headers the runner refuses
GOOD = ("# DELIBERATE TEST BUG: x\n# fault: {name}\n# changes: c\n# check: lvs FAIL\n# figure: f\n"
        "diff --git a/x b/x\n--- a/x\n+++ b/x\n@@ -1 +1 @@\n-a\n+b\n")


@pytest.mark.parametrize("edit,msg", [
    (lambda t: t.replace("# DELIBERATE TEST BUG: x\n", ""), "first line"),
    (lambda t: "# a fault\n" + t, "first line"),
    (lambda t: t.replace("# figure: f\n", ""), "figure"),
    (lambda t: t.replace("# changes: c\n", ""), "changes"),
    (lambda t: t.replace("# check: lvs FAIL\n", ""), "no '# check:'"),
    (lambda t: t.replace("lvs FAIL", "lvs MAYBE"), "FAIL|PASS"),
    (lambda t: t.replace("lvs FAIL", "lsv FAIL"), "unknown kind"),
    (lambda t: t.replace("lvs FAIL", "lvs extra FAIL"), "no argument"),
    (lambda t: t.replace("lvs FAIL", "spec pump vout FAIL"), "spec wfg|dac"),
    (lambda t: t.replace("# fault: f1", "# fault: other"), "not the file's name"),
    (lambda t: t.split("diff --git")[0], "no diff"),
    (lambda t: t.replace("# figure: f\n", "# figure: f\n# figure: g\n"), "given twice"),
])
def test_a_header_the_runner_cannot_use_is_refused(tmp_path, edit, msg):
    p = tmp_path / "f1.patch"
    p.write_text(GOOD.format(name="f1"))
    faults.parse_patch(p)
    p.write_text(edit(GOOD.format(name="f1")))
    with pytest.raises(faults.PatchError, match=msg):
        faults.parse_patch(p)


def test_verdicts():
    assert [faults.verdict("FAIL", a) for a in ("FAIL", "PASS", "ERROR")] == ["CAUGHT", "ESCAPED", "ERROR"]
    assert [faults.verdict("PASS", a) for a in ("PASS", "FAIL", "ERROR")] == ["PASS", "FAIL", "ERROR"]


# ------------------------------------------------------------------ rows held on measured figures
def _res(bench, fig, vals):
    pvt, _, _ = flow.conditions("ci")
    return {"f": {bench: {c.label(): ({fig: v} if v is not None else {"error": "not oscillating"})
                          for c, v in zip(pvt, vals)}}}, pvt


def _rv(bench, row, fig, vals, scale=1.0):
    res, pvt = _res(bench, fig, [None if v is None else v / scale for v in vals])
    return faults.rows_verdict(res, "f", [row], pvt, bench)


def _lim(name):
    row = [r for r in flow.load_spec()["rows"] if r["name"] == name][0]
    return row["limit"], float(row.get("scale", 1.0))


def test_absmax_row_one_condition_just_past_among_passing_ones_fails_on_either_sign():
    lim, sc = _lim("midpoint")
    x = float(lim["absmax"])
    for k in range(3):
        for sign in (1, -1):
            vals = [0.5 * x, -0.9 * x, 0.99 * x]
            vals[k] = sign * 1.01 * x
            act, fig, det = _rv("wfg_osc", "midpoint", "mid_err", vals, sc)
            assert act == "FAIL", (vals, det)
            assert fig and "past the limit" in det
            vals[k] = sign * 0.99 * x
            assert _rv("wfg_osc", "midpoint", "mid_err", vals, sc)[0] == "PASS"


def test_min_row_one_condition_just_below_among_passing_ones_fails():
    lim, _ = _lim("osc_runs")
    m = float(lim["min"])
    for k in range(3):
        vals = [m + 6, m + 4, m]
        assert _rv("wfg_osc", "osc_runs", "edges", vals)[0] == "PASS"
        vals[k] = m - 1
        assert _rv("wfg_osc", "osc_runs", "edges", vals)[0] == "FAIL"


def test_above_row_is_strict():
    lim, _ = _lim("dac_monotonic")
    a = float(lim["above"])
    assert _rv("trimdac_dc", "dac_monotonic", "step_min", [a + 0.5, a + 0.01, a + 0.3])[0] == "PASS"
    assert _rv("trimdac_dc", "dac_monotonic", "step_min", [a + 0.5, a, a + 0.3])[0] == "FAIL"


def test_a_missing_figure_is_an_error_unless_another_fails_on_its_figure():
    lim, sc = _lim("midpoint")
    x = float(lim["absmax"])
    act, fig, det = _rv("wfg_osc", "midpoint", "mid_err", [0.5 * x, None, 0.5 * x], sc)
    assert act == "ERROR" and "not measured" in det
    act, fig, det = _rv("wfg_osc", "midpoint", "mid_err", [None, None, None], sc)
    assert act == "ERROR" and fig == ""
    act, fig, det = _rv("wfg_osc", "midpoint", "mid_err", [1.5 * x, None, 0.5 * x], sc)
    assert act == "FAIL" and "not measured" in det
    # a condition that did not run at all is missing too
    res, pvt = _res("wfg_osc", "mid_err", [0.0, 0.0, 0.0])
    del res["f"]["wfg_osc"][pvt[1].label()]
    assert faults.rows_verdict(res, "f", ["midpoint"], pvt, "wfg_osc")[0] == "ERROR"
    assert faults.rows_verdict(res, "f", ["nosuchrow"], pvt, "wfg_osc")[0] == "ERROR"


# ------------------------------------------------------------------ the child's parsers
def _fake(monkeypatch, module, name, text, rc):
    def fn(*a, **k):
        print(text)
        return rc
    monkeypatch.setattr(module, name, fn)


class _Lay:
    netlist = Path("x")

    def get(self):
        return Path("x.gds")


LVS_OK = ("lvs:   Final result: Circuits match uniquely.\nlvs:   port order: the schematic order\n"
          "lvs:   unit arrays: 7 arrays\nlvs: PASS\n")


def test_lvs_verdict_needs_each_of_its_lines(monkeypatch):
    from pumpclk.layout import signoff
    _fake(monkeypatch, signoff, "lvs", LVS_OK, 0)
    assert faults._child_lvs(_Lay())[0] == "PASS"
    _fake(monkeypatch, signoff, "lvs", LVS_OK.replace("lvs: PASS", "lvs: FAIL: property errors"), 1)
    assert faults._child_lvs(_Lay())[0] == "FAIL"
    for line in LVS_OK.splitlines():
        _fake(monkeypatch, signoff, "lvs", LVS_OK.replace(line + "\n", ""), 1)
        assert faults._child_lvs(_Lay())[0] == "ERROR", line
    # an exit status against the verdict line
    _fake(monkeypatch, signoff, "lvs", LVS_OK, 1)
    assert faults._child_lvs(_Lay())[0] == "ERROR"


DRC = ("drc: magic drc(full): {m} error boxes (1 s)\ndrc:   {m}\tMetal1 spacing < 0.14um (met1.2)\n"
       "drc: klayout sky130A_mr.drc feol+beol+offgrid: {k} errors (1 s)\ndrc:   {k}\tm1.2\n")


def test_drc_verdict_per_deck(monkeypatch):
    from pumpclk.layout import signoff
    for m, k in ((0, 0), (2, 0), (0, 1), (3, 1)):
        _fake(monkeypatch, signoff, "drc", DRC.format(m=m, k=k), 1 if m or k else 0)
        got = faults._child_drc(_Lay(), {})
        assert got["drc_magic"][0] == ("FAIL" if m else "PASS")
        assert got["drc_klayout"][0] == ("FAIL" if k else "PASS")
    _fake(monkeypatch, signoff, "drc", "drc: klayout failed (rc 1)\n", 1)
    got = faults._child_drc(_Lay(), {})
    assert got["drc_magic"][0] == got["drc_klayout"][0] == "ERROR"


# ------------------------------------------------------------------ the runner on copies
def _case(tmp_path, patch, checks=("spec wfg midpoint FAIL",)):
    return faults.Case(patch.stem, patch, "a broken copy", "-", [faults.parse_check(c) for c in checks])


@pytest.mark.parametrize("patch,why", [
    ("runner_no_apply.patch", "patch does not apply"),
    ("runner_child_crash.patch", "child exited"),
    ("runner_no_verdict.patch", "gave no verdict"),
    ("runner_no_figure.patch", "figure missing"),
])
def test_a_check_that_cannot_give_its_figure_is_an_error(tmp_path, patch, why):
    rows = faults.run_case(_case(tmp_path, CASES / patch), work=tmp_path)
    assert [r["actual"] for r in rows] == ["ERROR"]
    assert why in rows[0]["detail"], rows[0]
    assert faults.verdict(rows[0]["expected"], rows[0]["actual"]) == "ERROR"


def test_the_runner_judges_the_childs_verdict(tmp_path):
    # a copy whose child reports FAIL with a figure: CAUGHT; PASS with a figure: ESCAPED
    rows = faults.run_case(_case(tmp_path, CASES / "runner_reports_fail.patch"), work=tmp_path)
    assert [(r["actual"], faults.verdict(r["expected"], r["actual"])) for r in rows] == [("FAIL", "CAUGHT")]
    rows = faults.run_case(_case(tmp_path, CASES / "runner_reports_pass.patch"), work=tmp_path)
    assert [(r["actual"], faults.verdict(r["expected"], r["actual"])) for r in rows] == [("PASS", "ESCAPED")]


def test_the_copy_holds_the_tracked_tree_and_its_own_list(tmp_path):
    d = tmp_path / "c"
    faults.make_copy(d)
    files = faults.tree_files(ROOT)
    assert "src/pumpclk/faults.py" in files and not any(f.startswith("build/") for f in files)
    assert faults.tree_files(d) == files  # a copy lists itself (it has no .git)
    assert (d / "tests/faults/mirror_1to1.patch").read_bytes() == (ROOT / "tests/faults/mirror_1to1.patch").read_bytes()


def test_runner_selection_errors(capsys):
    assert faults.main(["--only", "nosuch"]) == 2
    assert faults.main(["--check", "nosuchkind"]) == 2
    assert faults.main(["--only", "mirror_1to1", "--check", "lvs"]) == 1  # nothing selected
    out = capsys.readouterr().out
    assert "no fault 'nosuch'" in out and "selection holds no case" in out


def test_a_measurement_bug_needs_the_recorded_runs(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(faults, "BUILD", tmp_path)
    assert faults.main(["--only", "vout_max"]) == 1
    assert "results.json is missing" in capsys.readouterr().out
