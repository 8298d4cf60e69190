"""The spec check: worst case, margins, expression limits, and that it fails when it must."""
import copy
import json

from pumpclk import flow, spec
from conftest import CASES

ROWS = {
    "midpoint": {"name": "midpoint", "brief": "20 mV", "from": ["wfg_osc.mid_err"], "scale": 1e3,
                 "limit": {"absmax": 20}},
    "vout": {"name": "vout", "brief": ">= 3.2 V", "from": ["pump_start.vout"],
             "limit": {"min": "min(3.2, 2*vdd - 0.25)"}},
    "i_off": {"name": "i_off", "brief": "10 nA", "from": ["pump_off.i_off"], "scale": 1e9, "limit": {"max": 10}},
    "area": {"name": "area", "brief": "0.03", "from": ["layout.area_mm2"], "limit": {"max": 0.03}, "stage": "layout"},
}


def _res():
    return json.loads((CASES / "results_good.json").read_text())


def test_worst_case_and_condition():
    c = spec.check_row(ROWS["midpoint"], _res()["schematic"])
    assert c.status == "PASS"
    assert abs(c.value - (-12)) < 1e-9 and abs(c.margin - 8) < 1e-9
    assert c.where == "wfg_osc@ss/125C/1.62V"


def test_expression_limit_uses_the_supply_of_each_condition():
    c = spec.check_row(ROWS["vout"], _res()["schematic"])
    # 1.62 V: limit 2.99 V -> margin 0.06; 1.8 V: limit 3.2 -> margin 0.25
    assert c.status == "PASS" and abs(c.margin - 0.06) < 1e-9


def test_fails_on_a_planted_value():
    r = copy.deepcopy(_res())
    r["schematic"]["wfg_osc"]["tt/27C/1.8V"]["mid_err"] = 0.025
    c = spec.check_row(ROWS["midpoint"], r["schematic"])
    assert c.status == "FAIL" and c.margin < 0


def test_missing_figure_fails():
    r = copy.deepcopy(_res())
    r["schematic"]["pump_off"]["ff/125C/1.98V"] = {"error": "did not converge"}
    assert spec.check_row(ROWS["i_off"], r["schematic"]).status == "FAIL"
    assert spec.check_row(ROWS["i_off"], {}).status == "MISSING"


def test_layout_rows():
    sp = {"rows": [ROWS["area"]]}
    assert spec.check(sp, {"schematic": {}}, "schematic", stage="schematic")[0].status == "N/A"
    assert spec.check(sp, _res(), "schematic", stage="layout")[0].status == "PASS"
    assert spec.check(sp, {"schematic": {}}, "schematic", stage="layout")[0].status == "MISSING"


def test_table_prints_brief_beside_limit():
    checks = spec.check({"rows": list(ROWS.values())[:3]}, _res())
    t = spec.table(checks)
    assert "| midpoint | 20 mV | -20 <= x <= 20 |" in t
    assert spec.failed(checks) == []


def test_project_spec_has_every_brief_row():
    sp = flow.load_spec()
    briefs = " ".join(r.get("brief", "") for r in sp["rows"])
    for fig in ("2 MHz", "200 kHz", "20 mV", "3.2 V at 5 uA", "50 mV", "10 us", "150 uA", "10 nA", "0.03 mm2"):
        assert fig in briefs, fig
    for r in sp["rows"]:
        if r.get("brief", "-") != "-" and "revised" not in r:
            # unrevised brief rows keep a limit that is the brief's figure (tests/test_brief.py holds
            # each to ../shared/BRIEF.md); here: every row has a limit and a source
            assert r["limit"] and r["from"]


def test_worst_conditions_names_each_rows_worst_pvt_point():
    # midpoint's worst is a mismatch seed (skipped: not a PVT point), then ss/125C/1.62V;
    # i_off's worst is ff/125C/1.98V
    sp = {"rows": [ROWS["midpoint"], ROWS["i_off"], ROWS["area"]]}
    res = {"wfg_osc": {"tt/27C/1.8V": {"mid_err": 0.001}, "ss/125C/1.62V": {"mid_err": -0.012}},
           "wfg_mc": {"tt/27C/1.8V/mc3": {"mid_err": 0.015}},
           "pump_off": {"tt/27C/1.8V": {"i_off": 1e-10}, "ff/125C/1.98V": {"i_off": 6e-9}}}
    sp["rows"][0] = dict(ROWS["midpoint"], **{"from": ["wfg_osc.mid_err", "wfg_mc.mid_err"]})
    got = flow.worst_conditions(sp, res)
    assert [c.label() for c in got] == ["ss/125C/1.62V", "ff/125C/1.98V"]
    two = flow.worst_conditions(sp, res, per_row=2)
    assert [c.label() for c in two] == ["ss/125C/1.62V", "tt/27C/1.8V", "ff/125C/1.98V"]
