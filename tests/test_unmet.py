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
    assert {"vout", "vout_200k", "ripple_200k"} <= rows
    assert {e["cell"] for e in data["cells"]} >= {"stage3", "trim_dac"}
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


def _results(tmp_path, vout: float) -> str:
    f = tmp_path / f"results_{vout}.json"
    one = {"pump_start": {"ss/125C/1.62V": {"vout": vout}}}
    f.write_text(json.dumps({"post_layout": one, "schematic": one}))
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
    assert "| vout |" in out and "cell trim_dac" in out and "cell stage3" in out
    assert cli.main(["release"]) == 1   # no release is cut today
    assert "release: refused:" in capsys.readouterr().out


def test_a_signoff_run_is_judged_against_the_signoff_stage(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(unmet, "UNMET", tmp_path / "u.yaml")
    (tmp_path / "u.yaml").write_text(yaml.safe_dump({"rows": [_entry("vout", ["sign-off"])]}))
    monkeypatch.setattr(flow, "load_spec", lambda path=None: {"rows": [r for r in SPEC["rows"] if r["name"] == "vout"],
                                                            "conditions": SPEC["conditions"]})
    one = {"pump_start": {"ss/125C/1.62V": {"vout": 3.04}}}
    f = tmp_path / "r.json"
    meta = {"schematic": {"conditions": "signoff"}, "post_layout": {"conditions": "signoff_post"}}
    f.write_text(json.dumps({"schematic": one, "post_layout": one, "meta": meta}))
    args = ["check", "--results", str(f), "--post", "post_layout", "--stage", "layout"]
    assert cli.main(args) == 0 and "on the unmet list: vout (sign-off" in capsys.readouterr().out
    f.write_text(json.dumps({"schematic": one, "post_layout": one}))        # the CI set: not listed there
    assert cli.main(args) == 1
