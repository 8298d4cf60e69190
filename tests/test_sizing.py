"""Design equations: the numbers the generators are built from."""
import math

import pytest

from pumpclk import devices, sizing


def test_vpp_is_two_ib3_reff():
    s = sizing.default()
    assert math.isclose(2 * s.choices.ib3 * s.r_eff, s.choices.vpp, rel_tol=1e-12)
    # R_eff = R + R_div/2: the divider's Thevenin resistance carries IB3 too
    assert math.isclose(s.r + s.rdiv / 2, s.r_eff, rel_tol=1e-12)


def test_ib4_and_f_are_inverse():
    s = sizing.default()
    for f in (2e5, 5e5, 1e6, 2e6):
        assert math.isclose(s.f_for(s.ib4_for(f)), f, rel_tol=1e-9)
    assert s.ib4_200khz < s.ib4_2mhz


def test_paper_relation_is_the_limit_without_parasitics():
    s = sizing.default()
    # the paper's IB4/(2 CL Vpp) is faster than the sizing equation (parasitic C, delay)
    assert s.f_ideal(s.ib4_2mhz) > s.f_for(s.ib4_2mhz)


def test_doubler_sizing_meets_its_own_targets():
    s = sizing.default()
    t, c = s.targets, s.choices
    assert s.rout * t.iload <= c.vdrop_rout + 1e-12
    assert s.ripple_est <= c.ripple_design + 1e-12
    assert s.cfly == s.n_fly * devices.mim_cap(c.mim_unit, c.mim_unit)


def test_resistor_lengths_round_trip():
    s = sizing.default()
    r = s.r_segments * sizing.res_value(s.r_seg_l, s.r_w)
    assert abs(r - s.r) / s.r < 0.01


@pytest.mark.parametrize("kw,msg", [
    ({"vpp": 0.9}, "comparator inputs"),
    ({"v_int": 0.2}, "v_int"),
    ({"ib3": -1e-6}, "positive"),
])
def test_impossible_choices_are_refused(kw, msg):
    with pytest.raises(sizing.SizingError, match=msg):
        sizing.Sizing(choices=sizing.Choices(**kw))


def test_frequency_beyond_the_loop_delay_is_refused():
    s = sizing.default()
    with pytest.raises(sizing.SizingError):
        s.ib4_for(1 / (4 * s.choices.t_loop))


def test_sizing_json(tmp_path):
    import json
    s = sizing.default()
    p = tmp_path / "sizing.json"
    s.write(p)
    d = json.loads(p.read_text())
    for k in ("r", "cl", "ib3", "ib4_2mhz", "ib4_200khz", "iref", "itune_2mhz", "itune_200khz"):
        assert d[k] > 0
    assert 1e4 < d["r"] < 1e6 and 1e-13 < d["cl"] < 1e-11  # SI units
