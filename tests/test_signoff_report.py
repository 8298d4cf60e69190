"""reports/signoff.md: stage times, the points that ran, and a verdict that follows the spec check."""
import copy
import json

from pumpclk import signoff_report
from conftest import CASES

LOG = """=== stage netlist: 4 s (ok)
=== stage sim: 3115 s (ok)
=== stage sim: 3200 s (ok)
=== stage post: 5000 s (FAILED)
"""


def _res():
    r = json.loads((CASES / "results_good.json").read_text())
    r["meta"] = {"schematic": {"conditions": "signoff", "seconds": 600}}
    for fig in r["schematic"]["pump_start"].values():
        fig["mid_err"] = 0.002  # the case's start-up runs carry no midpoint
    return r


def test_stage_times_take_the_last_run_of_each_stage():
    assert signoff_report.stage_times(LOG) == {"netlist": 4, "sim": 3200, "post": 5000}


def _render(results, stages):
    return signoff_report.render(signoff_report.collect(results, stages, "abc1234", "2026-12-16"))


def test_record_names_the_points_and_its_verdict_follows_the_check():
    text = _render(_res(), {"sim": 60})
    assert "commit abc1234" in text and "condition set `signoff`" in text
    assert "`toggle` (long form), `200k_cold`" in text  # the sign-off form of the benches
    # the case lacks most benches (those rows are listed as not measured), but its midpoint passes
    assert "midpoint" not in text.split("## Result: ")[1].splitlines()[0]
    bad = copy.deepcopy(_res())
    bad["schematic"]["wfg_osc"]["tt/27C/1.8V"]["mid_err"] = 0.025
    t_bad = _render(bad, {})
    assert "midpoint" in t_bad.split("## Result: ")[1].splitlines()[0]
    assert "| midpoint |" in t_bad and "FAIL" in t_bad
