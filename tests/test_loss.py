"""The doubler's loss budget (loss.py) on a small made-up case whose terms follow in closed form: square
plates, top nodes that follow them through a divider k and droop linearly while they deliver."""
import numpy as np
import pytest

from pumpclk import loss


def _case(vdd=1.8, k=0.98, droop=0.10, vout=3.40, f=2e6, periods=8, edge=1e-9):
    t = np.linspace(0, periods / f, periods * 4000 + 1)
    half = 0.5 / f
    out = {"time": t, "vout": np.full_like(t, vout)}
    for side, phase in ((1, 0.0), (2, half)):
        tp = (t - phase) % (1 / f)                       # time into this side's period
        high = (tp >= edge) & (tp < half)
        p = np.where(high, vdd, 0.0)
        ramp_up = tp < edge
        p = np.where(ramp_up, vdd * tp / edge, p)         # the rise
        fall = (tp >= half) & (tp < half + edge)
        p = np.where(fall, vdd * (1 - (tp - half) / edge), p)
        s = np.clip((tp - edge) / (half - edge), 0, 1)    # 0..1 over the delivery phase
        top = np.where(high, vdd + k * vdd - droop * s, vdd + k * p)
        out[f"p{side}"], out[f"t{side}"] = p, top
    return t, out


def test_terms_of_a_known_case():
    vdd, k, droop, vout = 1.8, 0.98, 0.10, 3.40
    t, w = _case(vdd, k, droop, vout)
    got = loss.terms(t, w, {1: ("p1", "t1"), 2: ("p2", "t2")}, vdd, 2e6, t[-1])
    assert got["recharge"] == pytest.approx(0.0, abs=1e-6)
    assert got["plate"] == pytest.approx(0.0, abs=1e-6)
    # in closed form: the top node's mean while delivering is VDD + k*VDD - droop/2 (a linear droop,
    # averaged over the phase less 10 ns at each end: symmetric)
    assert got["coupling"] == pytest.approx(vdd * (1 - k) + droop / 2, abs=2e-4)
    assert got["switch"] == pytest.approx(vdd + k * vdd - droop / 2 - vout, abs=2e-4)
    assert got["ripple"] == pytest.approx(0.0, abs=1e-9)
    assert sum(got[n] for n in loss.TERMS) == pytest.approx(2 * vdd - vout, abs=1e-9)
    assert got["levels"]["p_rise"] == pytest.approx(0.8e-9, rel=0.02)   # 10-90 % of a 1 ns ramp


def test_budget_differences_and_estimates():
    vdd = 1.8
    t, w = _case(vdd, 0.98, 0.10, 3.40)
    sch = loss.terms(t, w, {1: ("p1", "t1"), 2: ("p2", "t2")}, vdd, 2e6, t[-1])
    t2, w2 = _case(vdd, 0.96, 0.10, 3.30)
    ext = loss.terms(t2, w2, {1: ("p1", "t1"), 2: ("p2", "t2")}, vdd, 2e6, t2[-1])
    for r, f in ((sch, 2.0e6), (ext, 1.8e6)):
        r.update(freq=f, q_back=None)
    b = loss.budget(sch, ext, 12e-12, 5e-6)
    assert b["coupling"] == pytest.approx(1e3 * vdd * 0.02, abs=0.3)   # the divider's 2 % of VDD
    assert b["sum"] == pytest.approx(b["measured"], abs=1e-9) and b["measured"] == pytest.approx(100.0, abs=1e-6)
    assert b["clock_est"] == pytest.approx(1e3 * 5e-6 / (4 * 12e-12) * (1 / 1.8e6 - 1 / 2.0e6), rel=1e-9)
