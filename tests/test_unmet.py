"""The one list of what is not met (specs/unmet.yaml): what it must hold, CI's verdict with it,
the strict check of named rows, and the release it refuses."""
import json

import pytest
import yaml

from pumpclk import cli, flow, spec, unmet

SPEC = flow.load_spec()


def _entry(row="vout", stages=("post-layout",), attempts=1, analysis="reports/hand-analysis.md"):
    return {"row": row, "stages": list(stages), "analysis": analysis,
            "best": {"value": 3.04, "unit": "V", "where": "pump_start@ss/125C/1.62V", "stage": "post-layout",
                     "commit": "abc1234"},
            "attempts": [{"what": f"attempt {i}", "gave": "3.0 V"} for i in range(attempts)]}


def _write(tmp_path, data) -> str:
    p = tmp_path / "unmet.yaml"
    p.write_text(yaml.safe_dump(data))
    return str(p)


def test_the_committed_list_holds_what_is_not_met_and_not_built():
    data = unmet.load(spec=SPEC)
    rows = {e["row"] for e in data["rows"]}
    assert {"vout", "vout_200k", "ripple_200k", "clock_trimmed"} <= rows
    # the trim DAC is built (issue 15): its unmet row stays, the cell leaves; the third stage is not
    assert {e["cell"] for e in data["cells"]} == {"stage3"}
    assert not unmet.empty(data)
    for e in data["rows"]:
        assert e["best"]["value"] is not None and e["best"]["where"] and e["best"]["commit"]


@pytest.mark.parametrize("bad,msg", [
    ({"rows": [dict(_entry(), row="nosuch")]}, "not a row"),
    ({"rows": [dict(_entry(), stages=["tapeout"])]}, "stage 'tapeout'"),
    ({"rows": [{k: v for k, v in _entry().items() if k != "best"}]}, "has no 'best'"),
    ({"rows": [_entry(), _entry()]}, "listed twice"),
    ({"cells": [{"cell": "stage3"}]}, "needs 'cell' and 'what'"),
])
def test_a_malformed_list_is_refused(bad, msg, tmp_path):
    with pytest.raises(unmet.UnmetError, match=msg):
        unmet.load(_write(tmp_path, bad), spec=SPEC)


def _checks(vout: float, ripple: float = 0.03) -> dict:
    res = {"post_layout": {"pump_start": {"ss/125C/1.62V": {"vout": vout, "ripple": ripple}}}}
    rows = [r for r in SPEC["rows"] if r["name"] in ("vout", "ripple")]
    return {"post-layout": spec.check({"rows": rows}, res, "post_layout", stage="layout")}


def test_verdict_excuses_a_listed_row_at_its_stage_only():
    listed = {"rows": [_entry("vout", ["post-layout"])], "cells": [], "faults": []}
    bad, known, met = unmet.verdict(_checks(3.04), listed)
    assert not bad and len(known) == 1 and known[0].startswith("vout (post-layout: FAIL")
    other_stage = {"rows": [_entry("vout", ["sign-off"])], "cells": [], "faults": []}
    bad, _, _ = unmet.verdict(_checks(3.04), other_stage)
    assert bad and bad[0].startswith("vout")
    bad, _, _ = unmet.verdict(_checks(3.30, ripple=0.06), listed)   # an unlisted row fails
    assert [b.split()[0] for b in bad] == ["ripple"]
    _, _, met = unmet.verdict(_checks(3.21), listed)                  # a listed row that passes
    assert met and met[0].startswith("vout (post-layout")


def test_release_needs_analysis_and_three_attempts_for_every_row():
    three = {"rows": [_entry(attempts=3)], "cells": [], "faults": []}
    assert unmet.release_blockers(three) == []
    two = {"rows": [_entry(attempts=2)], "cells": [], "faults": []}
    assert "2 recorded attempt(s), 3 needed" in unmet.release_blockers(two)[0]
    bare = {"rows": [_entry(attempts=3, analysis=" ")], "cells": [], "faults": []}
    assert "no analysis" in unmet.release_blockers(bare)[0]
    cell = {"rows": [], "cells": [{"cell": "trim_dac", "what": "x"}], "faults": []}
    assert "not built" in unmet.release_blockers(cell)[0]


def _full(vout: float, csets=("ci", "ci"), at: str = "ss/125C/1.62V") -> dict:
    """Results of the start-up bench at every run the condition sets expect: VOUT `vout` at `at`,
    3.5 V elsewhere, with the sets named in the meta."""
    out: dict = {"meta": {}}
    for lab, cs in zip(("schematic", "post_layout"), csets):
        keys = flow.expected_keys(cs, post=lab.startswith("post"), spec=SPEC, results=out)["pump_start"]
        out[lab] = {"pump_start": {k: {"vout": vout if k == at else 3.5} for k in keys}}
        out["meta"][lab] = {"conditions": cs}
    return out


def _results(tmp_path, vout: float) -> str:
    f = tmp_path / f"results_{vout}.json"
    f.write_text(json.dumps(_full(vout)))
    return str(f)


def test_check_command_ci_verdict_and_strict_rows(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(unmet, "UNMET", tmp_path / "u.yaml")
    (tmp_path / "u.yaml").write_text(yaml.safe_dump({"rows": [_entry("vout", ["post-layout", "schematic"])]}))
    monkeypatch.setattr(flow, "load_spec", lambda path=None: {"rows": [r for r in SPEC["rows"] if r["name"] == "vout"],
                                                            "conditions": SPEC["conditions"]})
    f = _results(tmp_path, 3.04)
    assert cli.main(["check", "--results", f, "--label", "schematic", "--post", "post_layout", "--stage", "layout"]) == 0
    assert "on the unmet list: vout (post-layout: FAIL" in capsys.readouterr().out
    # held strictly, the list does not excuse it
    assert cli.main(["check", "--results", f, "--post", "post_layout", "--stage", "layout", "--rows", "vout"]) == 1
    assert cli.main(["check", "--results", _results(tmp_path, 3.2), "--post", "post_layout", "--stage", "layout",
                     "--rows", "vout"]) == 0
    # not listed: CI fails
    (tmp_path / "u.yaml").write_text(yaml.safe_dump({"rows": []}))
    assert cli.main(["check", "--results", f, "--post", "post_layout", "--stage", "layout"]) == 1
    assert "not on specs/unmet.yaml" in capsys.readouterr().out


def test_unmet_and_release_commands(capsys):
    assert cli.main(["unmet"]) == 0
    out = capsys.readouterr().out
    assert "| what | stage | brief figure | limit | best figure | where | attempts |" in out
    assert "| vout |" in out and "| clock_trimmed |" in out and "cell stage3" in out
    assert cli.main(["release"]) == 1   # no release is cut today
    assert "release: refused:" in capsys.readouterr().out


def test_a_signoff_run_is_judged_against_the_signoff_stage(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(unmet, "UNMET", tmp_path / "u.yaml")
    (tmp_path / "u.yaml").write_text(yaml.safe_dump({"rows": [_entry("vout", ["sign-off"])]}))
    monkeypatch.setattr(flow, "load_spec", lambda path=None: {"rows": [r for r in SPEC["rows"] if r["name"] == "vout"],
                                                            "conditions": SPEC["conditions"]})
    f = tmp_path / "r.json"
    f.write_text(json.dumps(_full(3.04, ("signoff", "signoff_post"))))
    args = ["check", "--results", str(f), "--post", "post_layout", "--stage", "layout"]
    assert cli.main(args) == 0 and "on the unmet list: vout (sign-off" in capsys.readouterr().out
    f.write_text(json.dumps(_full(3.04)))        # the CI set: not listed there
    assert cli.main(args) == 1


# --- the update from a sign-off (make signoff): specs/unmet.yaml from what the sign-off found ------

ROWS5 = ("vout", "ripple", "t90", "midpoint", "clock_nominal", "i_active")
SP5 = {"rows": [r for r in SPEC["rows"] if r["name"] in ROWS5], "conditions": SPEC["conditions"]}
COMMIT = "abc1234"


def _signoff_results(mid_post=0.025, ripple=0.030, commit=COMMIT):
    """Made-up sign-off results: vout fails in both labels (better in the schematic), the midpoint
    fails after extraction only (a mismatch seed), i_active is not measured after extraction, ripple,
    t90 and clock_nominal pass."""
    sch = {"pump_start": {"ss/125C/1.62V": {"vout": 3.11, "ripple": 0.02, "t90": 5e-6, "i_active": 90e-6,
                                            "freq": 2.2e6, "mid_err": 0.002},
                          "tt/27C/1.8V": {"vout": 3.45, "ripple": 0.01, "t90": 3e-6, "i_active": 80e-6,
                                          "freq": 2.3e6, "mid_err": 0.001}},
           "pump_load": {"tt/27C/1.8V": {"ripple_5u": 0.011}},
           "wfg_mc": {"tt/27C/1.8V/mc1": {"mid_err": 0.008}}}
    post = {"pump_start": {"ss/125C/1.62V": {"vout": 3.04, "ripple": ripple, "t90": 6e-6, "freq": 1.9e6,
                                             "mid_err": 0.003},
                           "tt/27C/1.8V": {"vout": 3.39, "ripple": 0.012, "t90": 4e-6, "freq": 2.0e6,
                                           "mid_err": 0.002}},
            "pump_load": {"tt/27C/1.8V": {"ripple_5u": 0.013}},
            "pump_mc": {"tt/27C/1.8V/mc1": {"mid_err": mid_post, "freq": 2.02e6}}}
    meta = {"schematic": {"conditions": "signoff", "commit": commit},
            "post_layout": {"conditions": "signoff_post", "commit": commit}}
    return {"schematic": sch, "post_layout": post, "meta": meta}


def _listed_before():
    """The list before the sign-off: vout for the CI stages with its attempts and a worse best; ripple
    for the sign-off only; t90 for the schematic and the sign-off."""
    vout = _entry("vout", ["schematic", "post-layout"], attempts=2)
    vout["best"]["value"] = 3.039
    vout["worst"] = "a note written into the file"
    ripple = _entry("ripple", ["sign-off"], attempts=1, analysis="why the ripple was listed")
    ripple["best"].update(value=55.0, unit="mV", where="pump_load@ff/-40C/1.98V")
    t90 = _entry("t90", ["schematic", "sign-off"], attempts=1)
    t90["best"].update(value=9.5, unit="us", where="pump_start@ss/-40C/1.62V")
    return {"rows": [vout, ripple, t90], "cells": [{"cell": "stage3", "what": "x"}], "faults": [], "met": []}


def _row(data, name):
    return next(e for e in data["rows"] if e["row"] == name)


def test_signoff_lists_each_failing_row_with_both_labels_worst_cases():
    new, changes = unmet.update_from_signoff(_signoff_results(), SP5, _listed_before())
    assert {e["row"] for e in new["rows"]} == {"vout", "t90", "midpoint", "i_active"}
    # vout: sign-off added to its stages; best = the better worst case (schematic 3.11 V > post 3.04 V),
    # which beats the recorded 3.039 V; the file's other fields are kept as they were
    v = _row(new, "vout")
    assert v["stages"] == ["schematic", "post-layout", "sign-off"]
    assert v["best"] == {"value": 3.11, "unit": "V", "where": "pump_start@ss/125C/1.62V",
                         "stage": "schematic sign-off", "commit": COMMIT}
    assert v["signoff"]["post_layout"]["value"] == 3.04 and v["signoff"]["post_layout"]["status"] == "FAIL"
    assert v["signoff"]["schematic"]["where"] == "pump_start@ss/125C/1.62V"
    assert v["signoff"]["commit"] == COMMIT and v["signoff"]["conditions"] == "signoff / signoff_post"
    before = _row(_listed_before(), "vout")
    assert v["attempts"] == before["attempts"] and v["analysis"] == before["analysis"] and v["worst"] == "a note written into the file"
    # the midpoint: new, for the sign-off; it fails after extraction (a mismatch seed), and its best is
    # the schematic's worst case, which passes (8 mV)
    m = _row(new, "midpoint")
    assert m["stages"] == ["sign-off"] and m["attempts"] == [] and m["analysis"] == ""
    assert m["signoff"]["post_layout"]["where"] == "pump_mc@tt/27C/1.8V/mc1"
    assert m["signoff"]["post_layout"]["value"] == pytest.approx(25.0)
    assert m["best"]["stage"] == "schematic sign-off" and m["best"]["value"] == pytest.approx(8.0)
    # not measured after extraction: listed, with the schematic's figure as its best
    i = _row(new, "i_active")
    assert i["signoff"]["post_layout"]["status"] == "FAIL" and i["signoff"]["post_layout"]["value"] is None
    assert "not measured" in i["signoff"]["post_layout"]["where"]
    assert i["best"]["stage"] == "schematic sign-off"
    # clock_nominal passes after extraction (N/A in the schematic): not listed
    assert "clock_nominal" not in {e["row"] for e in new["rows"]}
    assert any(c.startswith("midpoint: new on the list") for c in changes)


def test_a_passing_signoff_only_row_leaves_and_other_stages_rows_stay():
    new, changes = unmet.update_from_signoff(_signoff_results(), SP5, _listed_before())
    assert "ripple" not in {e["row"] for e in new["rows"]}
    met = {e["row"]: e for e in new["met"]}
    assert met["ripple"]["attempts"] == _row(_listed_before(), "ripple")["attempts"]
    assert met["ripple"]["analysis"] == "why the ripple was listed"
    # t90 passes everywhere but is listed for the schematic too: kept as listed, its figures brought up to date
    t = _row(new, "t90")
    assert t["stages"] == ["schematic", "sign-off"] and t["signoff"]["post_layout"]["status"] == "PASS"
    assert any(c.startswith("t90: passes at every sign-off point, listed for schematic too") for c in changes)
    assert new["cells"] == _listed_before()["cells"]
    # a later sign-off where the ripple fails again brings it back with the fields the file held
    again, changes = unmet.update_from_signoff(_signoff_results(ripple=0.06), SP5, new)
    r = _row(again, "ripple")
    assert r["stages"] == ["sign-off"] and r["analysis"] == "why the ripple was listed"
    assert r["attempts"] == met["ripple"]["attempts"] and not again["met"]
    assert r["signoff"]["post_layout"]["value"] == pytest.approx(60.0)
    assert r["best"]["value"] == pytest.approx(20.0) and r["best"]["stage"] == "schematic sign-off"


def test_a_better_recorded_best_is_kept():
    before = _listed_before()
    _row(before, "vout")["best"].update(value=3.15, where="pump_start@ff/-40C/1.98V")
    new, _ = unmet.update_from_signoff(_signoff_results(), SP5, before)
    assert _row(new, "vout")["best"] == _row(before, "vout")["best"]
    assert _row(new, "vout")["signoff"]["schematic"]["value"] == 3.11


def test_only_signoff_results_update_the_list():
    r = _signoff_results()
    r["meta"]["post_layout"]["conditions"] = "ci"
    with pytest.raises(ValueError, match="not a sign-off run"):
        unmet.update_from_signoff(r, SP5, _listed_before())
    del r["post_layout"]
    with pytest.raises(ValueError, match="missing"):
        unmet.update_from_signoff(r, SP5, _listed_before())


def test_the_file_keeps_its_comments_and_unchanged_entries_as_written(tmp_path):
    """The committed list updated: its header comments, the entries of rows the made-up sign-off does
    not hold, and the cells stay byte for byte; changed and new entries read back as their data."""
    committed = unmet.UNMET.read_text()
    f = tmp_path / "unmet.yaml"
    f.write_text(committed)
    new, _ = unmet.update_from_signoff(_signoff_results(), SP5, unmet.load(f, spec=SPEC))
    unmet.write(new, f)
    text = f.read_text()
    assert text.startswith(committed[:committed.index("\nrows:")])
    untouched = [e["row"] for e in yaml.safe_load(committed)["rows"] if e["row"] not in ROWS5]
    assert untouched
    for name in untouched:  # each such entry's text, as written
        a = committed.index(f"  - row: {name}\n")
        assert committed[a:committed.index("\n\n", a)] in text, name
    assert committed[committed.index("\ncells:"):committed.index("\nfaults:")] in text
    back = unmet.load(f, spec=SPEC)
    assert back["rows"] == new["rows"] and back["met"] == new["met"] and back["cells"] == new["cells"]
    assert "# met: rows that were listed" in text  # the section it added says what it is


def test_update_command_writes_the_list_and_a_second_update_changes_nothing(tmp_path, monkeypatch, capsys):
    f = tmp_path / "unmet.yaml"
    f.write_text("# the list's own header\n\nrows:\n" + unmet.dump_entry(_row(_listed_before(), "ripple"))
                 + "\n# a comment between entries\n" + unmet.dump_entry(_row(_listed_before(), "vout"))
                 + "\ncells: []\n\nfaults: []\n")
    res = tmp_path / "results.json"
    res.write_text(json.dumps(_signoff_results()))
    monkeypatch.setattr(flow, "load_spec", lambda path=None: SP5)
    monkeypatch.setattr(flow, "LAYOUT_JSON", tmp_path / "no_layout.json")
    # the rows new on the list have no analysis yet: the list is written, and the command fails
    assert cli.main(["unmet", "--file", str(f), "--update-from", str(res)]) == 1
    out = capsys.readouterr().out
    assert "unmet: midpoint: new on the list" in out and "Met at a sign-off since listed" in out
    assert "2 listed row(s) without an analysis: midpoint, i_active" in out
    text = f.read_text()
    assert text.startswith("# the list's own header\n") and "# a comment between entries\n  - row: vout" in text
    data = unmet.load(f, spec=SP5)
    assert [e["row"] for e in data["rows"]] == ["vout", "midpoint", "i_active"]
    assert [e["row"] for e in data["met"]] == ["ripple"]
    assert cli.main(["unmet", "--file", str(f), "--update-from", str(res)]) == 1
    assert "unchanged by the sign-off results" in capsys.readouterr().out and f.read_text() == text
    res.write_text(json.dumps(dict(_signoff_results(), meta={"schematic": {"conditions": "ci"}})))
    assert cli.main(["unmet", "--file", str(f), "--update-from", str(res)]) == 2 and f.read_text() == text


def test_make_unmet_prints_each_rows_analysis_and_fails_on_a_row_without_one(tmp_path, capsys):
    assert cli.main(["unmet"]) == 0
    out = capsys.readouterr().out
    data = unmet.load(spec=SPEC)
    for e in data["rows"]:
        assert f"- {e['row']}: best " in out and str(e["analysis"]).strip()[:40] in out, e["row"]
    f = tmp_path / "u.yaml"
    bare = dict(_entry("vout", ["schematic"]), analysis="")
    f.write_text(yaml.safe_dump({"rows": [bare]}))
    assert cli.main(["unmet", "--file", str(f)]) == 1
    assert "without an analysis: vout" in capsys.readouterr().out
