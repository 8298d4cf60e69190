"""Planted symmetry-stage faults: the midpoint verdict on measured figures (no simulation here;
`python -m pumpclk faults` simulates them) and the planted values the generator must accept."""
import math

from pumpclk import faults, flow
from pumpclk.blocks.wfg import wfg


def _limit_v() -> float:
    """The midpoint row's limit in volts (the figure mid_err is in volts), from the spec."""
    row = [r for r in flow.load_spec()["rows"] if r["name"] == "midpoint"][0]
    return float(row["limit"]["absmax"]) / float(row.get("scale", 1.0))


def _res(errs: list) -> dict:
    """Results of the wfg_osc bench at the CI points with the given mid_err (V) per point."""
    pvt, _, _ = flow.conditions("ci")
    return {"fault_x": {"wfg_osc": {c.label(): {"mid_err": e} for c, e in zip(pvt, errs)}}}


def test_inside_the_limit_passes_and_just_past_fails_with_a_value():
    lim = _limit_v()
    act, det = faults.midpoint_verdict(_res([-0.95 * lim, 0.9 * lim, -0.99 * lim]), "fault_x")
    assert act == "PASS", det
    act, det = faults.midpoint_verdict(_res([-0.95 * lim, 0.9 * lim, -1.01 * lim]), "fault_x")
    assert act == "FAIL", det
    assert f"{-1.01 * lim * 1e3:+.2f}" in det  # the measured worst value is reported


def test_an_unmeasured_point_is_not_a_measured_failure():
    # a stopped oscillator (no midpoint at one point) fails the row, but not as a measured FAIL:
    # midpoint_past must not be "caught" that way
    lim = _limit_v()
    act, det = faults.midpoint_verdict(_res([-1.1 * lim, math.nan, -1.1 * lim]), "fault_x")
    assert act == "FAIL (not measured)", det
    act, _ = faults.midpoint_verdict({"fault_x": {}}, "fault_x")
    assert act not in ("PASS", "FAIL")


def test_planted_values_are_buildable_and_ordered():
    exp = {name: e for name, (_, e) in faults.MIDPOINT_FAULTS.items()}
    assert exp == {"midpoint_past": "FAIL", "midpoint_inside": "PASS"}
    past, inside = (faults.MIDPOINT_FAULTS[n][0] for n in ("midpoint_past", "midpoint_inside"))
    # the same error, milder for the one expected to pass; the default (0) is not a fault
    assert past * inside > 0 and abs(inside) < abs(past)
    for v in (past, inside):
        wfg(m15_werr=v, name="wfg")  # on the grid, drawable


def test_rows_expected_to_pass_are_reported_pass_or_fail():
    assert [faults.verdict("FAIL", ok) for ok in (True, False)] == ["CAUGHT", "ESCAPED"]
    assert [faults.verdict("PASS", ok) for ok in (True, False)] == ["PASS", "FAIL"]
