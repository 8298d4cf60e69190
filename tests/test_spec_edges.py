"""Every row of specs/pump.yaml at the edges of its limit, generated from the spec file itself (a
new row gets these tests): for each side of each limit (min, max, below, above, |x|, expressions of
VDD at both supply extremes), a value just past it fails and a value just inside passes; the
inclusive sides pass at the limit itself and the strict ones ("under") fail there; `where` is
honoured; each row is judged at the stage it belongs to (schematic, post-layout, layout)."""
import math

import pytest

from pumpclk import flow, spec

SPEC = flow.load_spec()
ROWS = {r["name"]: r for r in SPEC["rows"]}


def _label(row: dict, vdd: float | None = None) -> str:
    w = row.get("where") or {}
    corner = w.get("corner", "tt")
    temp = float(w.get("temp", 27))
    v = float(w.get("vdd", vdd if vdd is not None else 1.8))
    return f"{corner}/{temp:g}C/{v:g}V"


def _results(row: dict, x_printed: float, label: str, result_label: str) -> dict:
    """Results holding value x (printed unit) for the row's first figure at one condition."""
    bench, fig = row["from"][0].split(".")
    v = x_printed / float(row.get("scale", 1.0))
    if bench == "layout":
        return {result_label: {}, "layout": {fig: v}}
    return {result_label: {bench: {label: {fig: v}}}}


def _stage(row: dict) -> tuple[str, str]:
    """(results label, check stage) a row is judged at: post rows after extraction, the others
    on the schematic (layout rows with the layout present)."""
    return ("post_layout", "layout") if row.get("stage") == "post" else ("schematic", "layout")


def _verdict(row: dict, x: float, vdd: float | None = None) -> str:
    label = _label(row, vdd)
    res_label, stage = _stage(row)
    res = _results(row, x, label, res_label)
    checks = spec.check({"rows": [row]}, res, res_label, stage=stage)
    return checks[0].status


def _exact(row: dict, x: float) -> bool:
    """Is x (printed unit) exactly what the check sees after its scale round trip?"""
    s = float(row.get("scale", 1.0))
    return (x / s) * s == x


def _edges():
    for name, row in ROWS.items():
        lim = row["limit"]
        exprs = any(isinstance(v, str) for v in lim.values())
        for vdd in ((1.62, 1.98) if exprs else (None,)):
            for side in lim:
                yield pytest.param(name, side, vdd, id=f"{name}-{side}" + (f"-{vdd}V" if vdd else ""))


@pytest.mark.parametrize("name,side,vdd", list(_edges()))
def test_each_side_of_each_limit(name, side, vdd):
    row = ROWS[name]
    lim_v = spec._limit(row["limit"][side], vdd if vdd is not None else spec._vdd_of(_label(row)))
    eps = 1e-6 * max(abs(lim_v), 1.0)
    if side in ("min", "above"):
        past, inside = lim_v - eps, lim_v + eps
    elif side in ("max", "below"):
        past, inside = lim_v + eps, lim_v - eps
    else:  # absmax: both signs
        for sgn in (1, -1):
            assert _verdict(row, sgn * (lim_v + eps), vdd) == "FAIL"
            assert _verdict(row, sgn * (lim_v - eps), vdd) == "PASS"
            if _exact(row, sgn * lim_v):
                assert _verdict(row, sgn * lim_v, vdd) == "PASS"  # "within" includes the limit
        return
    # the other sides of the same row, if any, are held at a value inside them
    other = {k: v for k, v in row["limit"].items() if k != side}
    if other:
        lo = [spec._limit(v, vdd or 1.8) for k, v in other.items() if k in ("min", "above")]
        hi = [spec._limit(v, vdd or 1.8) for k, v in other.items() if k in ("max", "below")]
        assert all(inside > x for x in lo) and all(inside < x for x in hi), "the sides overlap"
    assert _verdict(row, past, vdd) == "FAIL", (name, side, past)
    assert _verdict(row, inside, vdd) == "PASS", (name, side, inside)
    if _exact(row, lim_v):
        at = _verdict(row, lim_v, vdd)
        assert at == ("FAIL" if side in ("below", "above") else "PASS"), (name, side, "at the limit", at)


def test_the_brief_words_map_to_limit_kinds():
    """"under" is strict, "at least" and "within" include the limit."""
    assert set(ROWS["ripple"]["limit"]) == {"below"} and set(ROWS["ripple_200k"]["limit"]) == {"below"}
    assert set(ROWS["i_active"]["limit"]) == {"below"} and set(ROWS["i_disabled"]["limit"]) == {"below"}
    assert ROWS["vout"]["limit"] == {"min": 3.2} and ROWS["vout_200k"]["limit"] == {"min": 3.2}
    assert ROWS["t90"]["limit"] == {"max": 10} and ROWS["midpoint"]["limit"] == {"absmax": 20}
    assert _verdict(ROWS["ripple"], 50.0) == "FAIL" and _verdict(ROWS["ripple"], 49.999) == "PASS"
    assert _verdict(ROWS["i_active"], 150.0) == "FAIL" and _verdict(ROWS["i_disabled"], 10.0) == "FAIL"
    assert _verdict(ROWS["vout"], 3.2) == "PASS" and _verdict(ROWS["t90"], 10.0) == "PASS"
    assert _verdict(ROWS["midpoint"], 20.0) == "PASS" and _verdict(ROWS["midpoint"], -20.0) == "PASS"


def test_where_is_honoured():
    row = ROWS["clock_typical"]  # held at tt/27C/1.8V only
    assert row.get("where")
    res = {"post_layout": {"pump_start": {"tt/27C/1.8V": {"freq": 2.0e6}, "ss/125C/1.62V": {"freq": 1.0e6}}}}
    assert spec.check({"rows": [row]}, res, "post_layout", stage="layout")[0].status == "PASS"
    res = {"post_layout": {"pump_start": {"ss/125C/1.62V": {"freq": 2.0e6}}}}
    assert spec.check({"rows": [row]}, res, "post_layout", stage="layout")[0].status == "MISSING"


def test_stages():
    post = ROWS["clock_typical"]    # held after extraction only
    assert post.get("stage") == "post"
    res = {"schematic": {"pump_start": {"tt/27C/1.8V": {"freq": 9e6}}}}
    assert spec.check({"rows": [post]}, res, "schematic", stage="layout")[0].status == "N/A"
    sch = ROWS["dac_dnl"]           # the cell's own bench, on its schematic only
    assert sch.get("stage") == "schematic"
    res = {"post_layout": {"trimdac_dc": {"tt/27C/1.8V": {"dnl_max": 0.9}}},
           "schematic": {"trimdac_dc": {"tt/27C/1.8V": {"dnl_max": 0.9}}}}
    assert spec.check({"rows": [sch]}, res, "post_layout", stage="layout")[0].status == "N/A"
    assert spec.check({"rows": [sch]}, {"post_layout": {}}, "post_layout", stage="layout")[0].status == "N/A"
    assert spec.check({"rows": [sch]}, res, "schematic", stage="layout")[0].status == "FAIL"
    area = ROWS["area"]             # needs the layout
    assert area.get("stage") == "layout"
    assert spec.check({"rows": [area]}, {"schematic": {}}, "schematic", stage="schematic")[0].status == "N/A"
    assert spec.check({"rows": [area]}, {"schematic": {}}, "schematic", stage="layout")[0].status == "MISSING"
    assert spec.check({"rows": [area]}, {"schematic": {}, "layout": {"area_mm2": 0.031}}, "schematic",
                      stage="layout")[0].status == "FAIL"


def test_an_unknown_limit_kind_is_refused():
    row = dict(ROWS["vout"], limit={"atleast": 3.2})
    with pytest.raises(ValueError, match="unknown kind 'atleast'"):
        spec.check_row(row, {"pump_start": {"tt/27C/1.8V": {"vout": 3.3}}})


def test_a_nan_or_missing_figure_fails():
    row = ROWS["vout"]
    assert spec.check_row(row, {"pump_start": {"tt/27C/1.8V": {"vout": math.nan}}}).status == "FAIL"
    assert spec.check_row(row, {"pump_start": {"tt/27C/1.8V": {"error": "x"}}}).status == "FAIL"


# ------------------------------------------------------------------ one condition among several
LOW, HIGH = 1.62, 1.98


def _multi(name, side):
    """Conditions for a row over several points: (label, vdd) three of them, the supply extremes both
    in (an expression is judged at each condition's own supply); a row held at one condition
    (`where`) has one."""
    row = ROWS[name]
    if row.get("where") or row["from"][0].startswith("layout."):
        return [(_label(row), None)]
    return [("tt/27C/1.8V", 1.8), (f"ss/125C/{LOW:g}V", LOW), (f"ff/-40C/{HIGH:g}V", HIGH)]


def _inside_past(row, side, vdd):
    lim = spec._limit(row["limit"][side], vdd if vdd is not None else 1.8)
    eps = 1e-6 * max(abs(lim), 1.0)
    if side in ("min", "above"):
        return lim + 10 * eps, lim - eps
    if side in ("max", "below"):
        return lim - 10 * eps, lim + eps
    return lim - 10 * eps, lim + eps  # absmax, either sign (the caller sets it)


def _single():
    for name, row in ROWS.items():
        for side in row["limit"]:
            signs = (1, -1) if side == "absmax" else (1,)
            for sgn in signs:
                yield pytest.param(name, side, sgn, id=f"{name}-{side}{'-neg' if sgn < 0 else ''}")


@pytest.mark.parametrize("name,side,sgn", list(_single()))
def test_one_condition_just_past_among_passing_ones_fails(name, side, sgn):
    """At every position: the other conditions just inside the same side (at their own supply),
    one just past; the row FAILs at the one past and names it; all inside, it PASSes. Each row at
    the stage it belongs to."""
    row = ROWS[name]
    conds = _multi(name, side)
    res_label, stage = _stage(row)
    bench, fig = row["from"][0].split(".")
    sc = float(row.get("scale", 1.0))

    def results(vals):
        if bench == "layout":
            return {res_label: {}, "layout": {fig: vals[0] / sc}}
        return {res_label: {bench: {lab: {fig: v / sc} for (lab, _), v in zip(conds, vals)}}}
    inside = [sgn * _inside_past(row, side, vdd)[0] for _, vdd in conds]
    c = spec.check({"rows": [row]}, results(inside), res_label, stage=stage)[0]
    assert c.status == "PASS", (name, side, inside, c.where)
    for k, (lab, vdd) in enumerate(conds):
        vals = list(inside)
        vals[k] = sgn * _inside_past(row, side, vdd)[1]
        c = spec.check({"rows": [row]}, results(vals), res_label, stage=stage)[0]
        assert c.status == "FAIL" and (bench == "layout" or c.where.endswith(lab)), (name, side, k, vals, c.where)


def test_an_expected_run_that_is_not_there_is_not_measured():
    """A condition of the set that did not run: the row fails with that condition not measured (the
    others measured and passing); a row whose bench did not run at all is MISSING."""
    row = ROWS["vout"]
    expect = {"pump_start": ["tt/27C/1.8V", "ss/125C/1.62V", "ff/-40C/1.98V"]}
    res = {"pump_start": {"tt/27C/1.8V": {"vout": 3.5}, "ff/-40C/1.98V": {"vout": 3.6}}}
    assert spec.check_row(row, res).status == "PASS"
    c = spec.check_row(row, res, expect)
    assert c.status == "FAIL" and c.unmeasured == ["pump_start@ss/125C/1.62V"]
    res["pump_start"]["ss/125C/1.62V"] = {"vout": 3.4}
    assert spec.check_row(row, res, expect).status == "PASS"
    assert spec.check_row(row, {}, expect).status == "FAIL"
    assert spec.check_row(row, {}).status == "MISSING" and spec.check_row(row, {}).unmeasured == ["every condition"]


def test_the_expected_runs_of_the_ci_set():
    pvt = ["tt/27C/1.8V", "ss/125C/1.62V", "ff/-40C/1.98V"]
    sch = flow.expected_keys("ci", post=False)
    post = flow.expected_keys("ci", post=True)
    for b in ("pump_start", "pump_200k", "pump_200k_5u", "pump_load", "pump_toggle", "pump_tune", "pump_off",
              "pump_off_c0"):
        assert sch[b] == pvt and post[b] == pvt, b
    assert sch["wfg_osc"] == pvt and sch["trimdac_dc"] == pvt and len(sch["wfg_mc"]) == 8
    assert "wfg_osc" not in post and "trimdac_dc" not in post
    assert sorted(sch["pump_trim"]) == ["ff/27C/1.8V", "ss/27C/1.8V", "tt/27C/1.8V"]
    assert set(sch["pump_trimmed"]) == set(pvt) | set(sch["pump_trim"])
