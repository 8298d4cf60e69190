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


# ------------------------------------------------------------------ trim DAC faults
def _dac_limit() -> float:
    row = [r for r in flow.load_spec()["rows"] if r["name"] == "dac_dnl"][0]
    return float(row["limit"]["absmax"])


def _dac_res(dnls: list, steps: list | None = None) -> dict:
    """Results of the trimdac_dc bench at the CI points with the given dnl_max (and step_min)."""
    pvt, _, _ = flow.conditions("ci")
    steps = steps or [1 + d for d in dnls]
    return {"fault_x": {"trimdac_dc": {c.label(): {"dnl_max": d, "step_min": s}
                                       for c, d, s in zip(pvt, dnls, steps)}}}


def test_dac_inside_the_limit_passes_and_past_fails_with_a_value():
    lim = _dac_limit()
    act, det = faults.dac_verdict(_dac_res([-0.9 * lim, -0.3 * lim, -0.99 * lim]), "fault_x")
    assert act == "PASS", det
    act, det = faults.dac_verdict(_dac_res([-0.9 * lim, -0.3 * lim, -1.01 * lim]), "fault_x")
    assert act == "FAIL", det
    assert f"{-1.01 * lim:+.3f}" in det  # the measured worst value is reported
    # a non-monotonic step fails dac_monotonic even where dac_dnl alone would not say so
    act, det = faults.dac_verdict(_dac_res([-0.1, -0.1, -0.1], [0.9, 0.9, 0.0]), "fault_x")
    assert act == "FAIL" and "dac_monotonic FAIL" in det, det


def test_a_dac_bench_without_figures_is_not_a_measured_failure():
    # as for the midpoint: a point without figures (its operating points missing) is no measured
    # failure, even where the other points fail: the fault must be seen at every point
    act, det = faults.dac_verdict(_dac_res([-1.2, math.nan, -1.2], [-0.2, math.nan, -0.2]), "fault_x")
    assert act == "FAIL (not measured)", det
    act, _ = faults.dac_verdict(_dac_res([math.nan] * 3, [math.nan] * 3), "fault_x")
    assert act == "FAIL (not measured)"
    act, _ = faults.dac_verdict({"fault_x": {}}, "fault_x")
    assert act not in ("PASS", "FAIL")


def test_dac_planted_values_are_buildable_and_ordered():
    from pumpclk.blocks.trimdac import trimdac
    exp = {name: e for name, (_, _, e) in faults.DAC_FAULTS.items()}
    assert exp == {"dac_unit": "FAIL", "dac_unit_inside": "PASS"}
    (past, bp, _), (inside, bi, _) = (faults.DAC_FAULTS[n] for n in ("dac_unit", "dac_unit_inside"))
    # the same error on the same bit, milder for the one expected to pass; 0 is not a fault
    assert bp == bi and past * inside > 0 and abs(inside) < abs(past)
    for v in (past, inside):
        trimdac(unit_werr=v, werr_bit=bp)  # on the grid, drawable


# ------------------------------------------------------------------ layout faults
def test_new_layout_faults_are_registered_with_the_checks_that_catch_them():
    from pumpclk.layout import build, signoff
    for f in ("dac_unit", "trim_open"):
        assert f in build.FAULTS and f in faults.LAYOUT_FAULTS
    assert signoff.FAULT_CHECK["dac_unit"] == ("lvs_property",)  # a size error: a property error
    assert signoff.FAULT_CHECK["trim_open"] == ("lvs",)
    assert faults.LAYOUT_FAULTS["dac_unit"][1] == faults.LAYOUT_FAULTS["trim_open"][1] == ("lvs",)
    assert set(signoff.FAULT_CHECK) == set(build.FAULTS) == set(faults.LAYOUT_FAULTS)


def test_dac_unit_missizes_exactly_one_unit_of_the_pump(tmp_path):
    from pumpclk import netlist
    from pumpclk.blocks.pump import pins, pump
    from pumpclk.layout import build, devices
    path = tmp_path / "pump.spice"
    netlist.write(pump(), path)
    devs, ports = devices.from_netlist(path, "pump")
    blk, local, k, unit = build.FAULT_DAC_UNIT
    bad = build._missize(devs, build.FAULT_DAC_UNIT)
    changed = [(a, b) for a, b in zip(devs, bad) if a.gen != b.gen]
    assert [(b.block, b.local, b.name.rsplit(".", 1)[-1]) for _, b in changed] == [(blk, local, f"f{unit}")]
    (a, b), = changed
    assert b.gen["w"] == round(a.gen["w"] * k, 3) and b.gen["nf"] == a.gen["nf"] == 1
    # netgen merges the bit's parallel units and compares the summed W to 1 %: the one unit's
    # error must show on the sum
    group = [d for d in devs if d.block == blk and d.local == local]
    assert len(group) == 32 and abs(k - 1) / len(group) > 0.01
    assert build.FAULT_PIN in ports and build.FAULT_PIN in pins()


def _channel(port_x: int, others: dict):
    from pumpclk.layout.build import FAULT_PIN
    from pumpclk.layout.route import Channel, Pin
    ch = Channel("global", 400)
    ch.pins.append(Pin(FAULT_PIN, port_x, 0, via=False))
    ch.pins.append(Pin("VDD", 100, 0, via=False))
    ch.taps = {FAULT_PIN: others.get("taps", []), "VDD": [2500]}
    ch.pins += [Pin(FAULT_PIN, x, 0, via=False) for x in others.get("pins", [])]
    ch.assign()
    return ch


def _met1_covers(m, x: int, y: int) -> bool:
    return any(a <= x <= c and b <= y <= d for a, b, c, d in m.rects["metal1"])


def test_trim_open_cuts_the_port_off_its_track():
    from pumpclk.layout.build import FAULT_PIN, open_port
    from pumpclk.layout.magic import Mag
    for port_x, tap in ((1000, 700), (700, 1000)):
        ch = _channel(port_x, {"taps": [tap]})
        t = ch.tracks[FAULT_PIN]
        intact = Mag("x")
        ch.draw(intact)
        xc = open_port(ch, FAULT_PIN)
        assert min(port_x, tap) + 32 < t.cut[0] < t.cut[1] < max(port_x, tap) - 32  # clear of both pads
        m = Mag("x")
        ch.draw(m)
        assert _met1_covers(intact, xc, t.yc) and not _met1_covers(m, xc, t.yc)
        assert _met1_covers(m, port_x, t.yc) and _met1_covers(m, tap, t.yc)


def test_trim_open_refuses_a_port_one_cut_cannot_open():
    import pytest
    from pumpclk.layout.build import FAULT_PIN, open_port
    with pytest.raises(ValueError, match="both sides"):
        open_port(_channel(1000, {"taps": [700], "pins": [1300]}), FAULT_PIN)
    with pytest.raises(ValueError, match="too close"):
        open_port(_channel(1000, {"taps": [900]}), FAULT_PIN)
