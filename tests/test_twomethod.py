"""The second measurement (twomethod.py): ngspice's meas lines on waveforms of known figures, the
exact stress window, and the comparison's tolerances at their edges."""
import subprocess

import numpy as np
import pytest

from pumpclk import measure, twomethod
from pumpclk.sim import write_spiceinit

VDD = 1.8


def _clock_deck(f: float, duty: float, vh: float, vl: float, t0: float = 0.0) -> str:
    """A square wave (vsq) and a triangle (vtri, crossing VDD/2 mid-slope) of known frequency,
    duty, levels; the meas lines of twomethod.clock over a window at 10 periods."""
    per = 1 / f
    th = duty * per
    sq = []
    tri = []
    for k in range(16):
        a = k * per
        sq += [(a, vl), (a + 1e-9, vh), (a + th, vh), (a + th + 1e-9, vl)]
        tri += [(a, VDD / 2 - 0.1), (a + th, VDD / 2 + 0.1)]
    pw = " ".join(f"{t:.12g} {v:.6g}" for t, v in sq)
    pt = " ".join(f"{t:.12g} {v:.6g}" for t, v in tri)
    c = twomethod.Ctl(t0)
    ck = twomethod.clock(c, "vsq", "vtri", 10 * per + 0.3 * per, 3 * per, 0.8 * f, VDD)
    twomethod.clock_figs(c, ck, VDD)
    a2 = twomethod.whole_periods(c, ck["per"], 10 * per + 0.3 * per, 14 * per)
    c.out("win", f"{c.t(14 * per)} - {a2}")
    return f"""* clock meas
vsq vsq 0 PWL({pw})
vtri vtri 0 PWL({pt})
r1 vsq 0 1k
r2 vtri 0 1k
.control
tran {per / 400:.6g} {16 * per:.6g} 0 {per / 400:.6g}
{c.text()}
.endc
.end
"""


def _run(tmp_path, deck: str) -> dict:
    write_spiceinit(tmp_path)
    (tmp_path / "d.sp").write_text(deck)
    p = subprocess.run(["ngspice", "-b", "d.sp"], cwd=tmp_path, capture_output=True, text=True)
    import re
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^m2_(\w+) = (\S+)", p.stdout, re.M)}


def test_clock_meas_lines_measure_a_known_square_and_triangle(tmp_path):
    f, duty, vh, vl = 1.7e6, 0.37, 1.07, 0.74
    r = _run(tmp_path, _clock_deck(f, duty, vh, vl))
    assert r["freq"] == pytest.approx(f, rel=1e-4)
    assert r["duty"] == pytest.approx(duty, abs=1e-3)  # a swapped edge would read 0.63
    assert r["vpp"] == pytest.approx(vh - vl, abs=1e-4)
    assert r["mid_err"] == pytest.approx((vh + vl) / 2 - VDD / 2, abs=1e-4)
    # the whole periods that end at the window's end: 3 periods of the 3.7-period window
    assert r["win"] == pytest.approx(3 / f, rel=1e-4)


def test_ctl_refuses_a_window_before_the_run_start():
    c = twomethod.Ctl(t0=9e-6)
    assert c.t(10e-6) == "1e-06"
    with pytest.raises(ValueError, match="before this run's start"):
        c.t(8.5e-6)


def _brute_sustained(t, y, dwell):
    """Max over a fine grid of window starts of the min over a fine grid of the window."""
    best = -1.0
    for a in np.linspace(t[0], t[-1] - dwell, 4001):
        s = np.linspace(a, a + dwell, 801)
        best = max(best, float(np.interp(s, t, y).min()))
    return best


def test_exact_sustained_level_against_a_brute_force_and_method_a():
    rng = np.random.default_rng(7)
    t = np.sort(rng.uniform(0, 20e-9, 400))
    # smooth between the time points, as a simulated waveform is (A's 0.05 ns grid would miss
    # the minima of white noise sampled at random instants)
    y = 1.2 + 0.5 * np.sin(t / 3e-9) + 0.05 * np.sin(t / 0.4e-9)
    y[150:160] = 2.3  # a plateau ~0.5 ns: shorter than the 1 ns dwell, so not held
    b, _ = twomethod.sustained_exact(t, y, 1e-9)
    assert b == pytest.approx(_brute_sustained(t, y, 1e-9), abs=2e-3)
    a, _ = measure.sustained_max(t, y, 1e-9)
    assert a == pytest.approx(b, abs=twomethod.TOLERANCES["stress"].abs)
    assert b < 2.2  # the short plateau is not a held level
    assert twomethod.sustained_exact(t, y, 0.0)[0] == pytest.approx(y.max())


@pytest.mark.parametrize("fig,a,b,ok", [
    ("freq", 2.0e6, 2.0e6 * 1.0019, True), ("freq", 2.0e6, 2.0e6 * 1.0021, False), ("freq", 2e6, 4e6, False),
    ("duty", 0.499, 0.4994, True), ("duty", 0.499, 0.501, False), ("duty", 0.40, 0.60, False),
    ("stress", 1.900, 1.9049, True), ("stress", 1.900, 1.9051, False),
    ("vout", 3.300, 3.3004, True), ("vout", 3.300, 3.3006, False),
    ("ripple", 0.020, 0.0208, True), ("ripple", 0.020, 0.010, False),
    ("t90", 6.0e-6, 6.0e-6 + 49e-9, True), ("t90", 6.0e-6, 7.0e-6, False),
    ("i_active", 85e-6, 85.5e-6, True), ("i_active", 85e-6, 170e-6, False),
    ("i_off", 1.45e-10, 1.46e-10, True), ("i_off", 1.45e-10, 2.9e-10, False),
    ("mid_err", -3.6e-3, -3.2e-3, True), ("mid_err", -3.6e-3, 3.6e-3, False),
])
def test_tolerances_at_their_edges(fig, a, b, ok):
    d = twomethod.compare_run("schematic", "pump_start", "tt/27C/1.8V", {fig: a, f"m2_{fig}": b})
    assert len(d) == 1 and d[0].ok is ok


def test_a_missing_second_measurement_fails():
    d = twomethod.compare_run("schematic", "pump_start", "tt/27C/1.8V", {"vout": 3.3})
    assert len(d) == 1 and not d[0].ok and "missing" in d[0].note


def _spec():
    return {"rows": [{"name": "vout", "from": ["pump_start.vout"], "limit": {"min": 3.2}},
                     {"name": "ripple", "from": ["pump_start.ripple"], "scale": 1e3, "limit": {"below": 50}}]}


def test_worst_case_same_condition_and_side():
    res = {"schematic": {"pump_start": {
        "a": {"vout": 3.30, "m2_vout": 3.30, "ripple": 0.020, "m2_ripple": 0.020},
        "b": {"vout": 3.25, "m2_vout": 3.25, "ripple": 0.030, "m2_ripple": 0.030}}}}
    w = twomethod.worst_sides(res, _spec())
    assert all(d.ok for d in w) and {d.cond for d in w} == {"pump_start@b"}
    # method B reports the max of VOUT at one condition: its worst moves and disagrees
    res["schematic"]["pump_start"]["b"]["m2_vout"] = 3.33
    bad = [d for d in twomethod.worst_sides(res, _spec()) if not d.ok]
    assert [d.bench for d in bad] == ["vout"] and "B's worst at" in bad[0].note


def _stop_deck(stop: float, to: str) -> str:
    """An RC discharge whose lowest point is the run's last; MIN, MAX and PP over a window ending at `to`."""
    return f"""* the run's last point
v1 a 0 PWL(0 1 {stop:.12g} 0)
r1 a b 1k
c1 b 0 1p
.control
set numdgt=12
tran 1e-9 {stop:.12g} 0 5e-09
meas tran q1 MIN v(b) FROM=0.5e-6 TO={to}
meas tran q2 PP v(b) FROM=0.9e-6 TO={to}
let m2_min = q1
let m2_pp = q2
let m2_last = v(b)[length(time)-1]
let m2_first = v(b)[0]
print m2_min
print m2_pp
print m2_last
print m2_first
.endc
.end
"""


def test_a_window_ending_at_the_stop_takes_the_runs_last_point(tmp_path):
    stop = 1.00015723972e-06
    c = twomethod.Ctl(0.0)
    at = _run(tmp_path, _stop_deck(stop, c.t(stop)))
    past = _run(tmp_path, _stop_deck(stop, c.t_end(stop, stop)))
    # ngspice 45 leaves the last point out at TO = stop (the reason for PAST_STOP) ...
    assert at["min"] > at["last"] + 1e-6
    # ... and takes it in at the end Ctl.t_end writes
    assert past["min"] == pytest.approx(past["last"], abs=1e-9)  # meas keeps ~7 digits
    assert past["pp"] == pytest.approx(at["pp"] + (at["min"] - past["min"]), abs=1e-6)
    # an interior end is written as it is
    assert c.t_end(0.7e-6, stop) == c.t(0.7e-6)


def test_edge_counts_both_methods_and_a_recorded_count_stands():
    from pumpclk import benches
    f = 2e6
    t = np.linspace(0, 10 / f, 20001)
    vsq = VDD / 2 + 0.15 * np.sign(np.sin(2 * np.pi * f * t + 0.1))
    a, b = 2.05 / f, 10 / f
    ups = [k / f - 0.1 / (2 * np.pi * f) for k in range(11)]
    n = sum(1 for u in ups if a <= u <= b)
    res = {"m2_edges_from": a, **{f"m2_rise{k}": 0.0 for k in range(1, n + 1)}}
    got = benches.edge_counts(t, vsq, VDD, a, b, res)
    assert got == {"edges": n, "m2_edges": n} and n == 8
    assert not any(k.startswith("m2_rise") or k == "m2_edges_from" for k in res)
    # a gap in B's edges counts up to the gap; a stopped oscillator has none in both
    res = {"m2_edges_from": a, "m2_rise1": 0.0, "m2_rise2": 0.0, "m2_rise4": 0.0}
    assert benches.edge_counts(t, vsq, VDD, a, b, res)["m2_edges"] == 2
    flat = np.full_like(t, VDD / 2 + 0.15)
    assert benches.edge_counts(t, flat, VDD, a, b, {"m2_edges_from": a}) == {"edges": 0, "m2_edges": 0}
    # measured again from a record (no m2_edges_from): B's recorded count is not touched
    assert benches.edge_counts(t, vsq, VDD, a, b, {"m2_edges": 7}) == {"edges": n}


def test_mismatch_worst_is_from_the_target_in_both_methods():
    """Made-up runs whose mean (+5.3 mV) is far from VDD/2: the worst is +12 mV (farthest from 0),
    not -7 mV (farthest from the mean); both methods agree, and a datasheet worst taken from the
    mean would disagree with method B."""
    vals = [8e-3, 9e-3, 10e-3, 11e-3, 12e-3, -7e-3]
    mc = {f"tt/27C/1.8V/mc{i}": {"mid_err": v, "m2_mid_err": v, "freq": 2e6 + i, "m2_freq": 2e6 + i}
          for i, v in enumerate(vals)}
    res = {"schematic": {"wfg_mc": mc}}
    d = {(x.fig, x.cond.split(" ")[0]): x for x in twomethod.mismatch_stats(res)}
    assert d[("mid_err", "worst")].a == pytest.approx(12e-3) and d[("mid_err", "worst")].ok
    from pumpclk import datasheet
    orig = datasheet._stats

    def from_mean(vals, target=None):
        out = orig(vals, target)
        if out and target is not None:
            v = np.array([x for x in vals if x is not None])
            out["worst"] = float(v[np.argmax(np.abs(v - v.mean()))])
        return out
    datasheet._stats = from_mean
    try:
        bad = [x for x in twomethod.mismatch_stats(res) if not x.ok]
    finally:
        datasheet._stats = orig
    assert [(x.fig, x.a) for x in bad] == [("mid_err", pytest.approx(-7e-3))]

