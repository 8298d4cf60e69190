"""Every worst, least or greatest value that is judged or reported, on unequal inputs in both orders:
each test fails if a min and a max (or a first and a best) change places."""
import itertools
import math

import numpy as np
import pytest

from pumpclk import datasheet, flow, signoff_report, trim, twomethod, unmet
from pumpclk.layout import pex

CONDS = ["tt/27C/1.8V", "ss/125C/1.62V", "ff/-40C/1.98V"]
VOUT = {"name": "vout", "brief": "-", "from": ["pump_start.vout"], "unit": "V", "limit": {"min": 3.2}}
RIPPLE = {"name": "ripple", "brief": "-", "from": ["pump_start.ripple"], "unit": "mV", "scale": 1e3,
          "limit": {"below": 50}}
MID = {"name": "midpoint", "brief": "-", "from": ["pump_start.mid_err"], "unit": "mV", "scale": 1e3,
       "limit": {"absmax": 20}}


def _orders(vals):
    """Every assignment of the values to the three conditions."""
    for perm in itertools.permutations(vals):
        yield dict(zip(CONDS, perm))


# ------------------------------------------------------------------ flow.worst_conditions
@pytest.mark.parametrize("row,vals,worst", [(VOUT, (3.3, 3.25, 3.4), 3.25), (RIPPLE, (0.02, 0.045, 0.03), 0.045),
                                            (MID, (0.004, -0.012, 0.009), -0.012)])
def test_worst_conditions_takes_the_least_margin_first(row, vals, worst):
    for at in _orders(vals):
        res = {"pump_start": {c: {row["from"][0].split(".")[1]: v} for c, v in at.items()}}
        got = flow.worst_conditions({"rows": [row]}, res, per_row=1)
        want = next(c for c, v in at.items() if v == worst)
        assert [c.label() for c in got] == [want], at
        two = flow.worst_conditions({"rows": [row]}, res, per_row=2)
        assert two[0].label() == want and len(two) == 2


# ------------------------------------------------------------------ twomethod.worst_sides
@pytest.mark.parametrize("row,vals", [(VOUT, (3.3, 3.25, 3.4)), (RIPPLE, (0.02, 0.045, 0.03)),
                                      (MID, (0.004, -0.012, 0.009))])
def test_both_methods_name_the_same_worst_condition(row, vals):
    fig = row["from"][0].split(".")[1]
    for at in _orders(vals):
        res = {"schematic": {"pump_start": {c: {fig: v, f"m2_{fig}": v} for c, v in at.items()}}}
        d, = twomethod.worst_sides(res, {"rows": [row]}, ("schematic",))
        ca = flow.worst_conditions({"rows": [row]}, res["schematic"])[0].label()
        assert d.ok and d.cond == f"pump_start@{ca}"
        # B reporting its best for its worst at one condition: a disagreement, whichever it is
        worst_c = ca
        best_v = {VOUT["name"]: max, RIPPLE["name"]: min, MID["name"]: lambda v: min(v, key=abs)}[row["name"]](vals)
        bad = {k: dict(v) for k, v in res["schematic"]["pump_start"].items()}
        bad[worst_c][f"m2_{fig}"] = best_v
        d, = twomethod.worst_sides({"schematic": {"pump_start": bad}}, {"rows": [row]}, ("schematic",))
        assert not d.ok, (at, d)


# ------------------------------------------------------------------ mismatch statistics
def _mc(mids, freqs, m2=True):
    return {"schematic": {"wfg_mc": {f"tt/27C/1.8V/mc{i}": {"mid_err": m, "freq": f,
                                                           **({"m2_mid_err": m, "m2_freq": f} if m2 else {})}
                                     for i, (m, f) in enumerate(zip(mids, freqs), 1)}}}


def test_mismatch_worst_min_and_max_in_every_order():
    mids, freqs = (0.003, -0.015, 0.012, 0.001), (2.1e6, 1.9e6, 2.3e6, 2.0e6)
    for pm, pf in zip(itertools.permutations(mids), itertools.permutations(freqs)):
        res = _mc(pm, pf)
        ds = datasheet.mismatch({"results": res})
        assert ds["mid"]["worst"] == -0.015 and ds["freq"]["min"] == 1.9e6 and ds["freq"]["max"] == 2.3e6
        assert ds["mid"]["min"] == -0.015 and ds["mid"]["max"] == 0.012
        diffs = {(d.fig, d.cond.split(" ")[0]): d for d in twomethod.mismatch_stats(res)}
        assert diffs[("mid_err", "worst")].b == -0.015 and diffs[("freq", "min")].b == 1.9e6
        assert diffs[("freq", "max")].b == 2.3e6 and all(d.ok for d in diffs.values())


def test_stats_worst_is_the_farthest_from_the_target_either_side():
    for vals in itertools.permutations((0.3, -0.5, 0.45)):
        s = datasheet._stats(list(vals), target=0.0)
        assert (s["worst"], s["min"], s["max"]) == (-0.5, -0.5, 0.45)
        s = datasheet._stats(list(vals), target=-0.2)
        assert s["worst"] == 0.45  # 0.65 from the target against 0.3 for -0.5


# ------------------------------------------------------------------ the datasheet's smallest headroom
def test_smallest_headroom_over_both_labels_in_every_order():
    vals = (0.41, 0.27, 0.35, 0.5)
    for perm in itertools.permutations(vals):
        res = {"schematic": {"pump_start": {CONDS[0]: {"iref_headroom": perm[0]}, CONDS[1]: {"iref_headroom": perm[1]}}},
               "post_layout": {"pump_start": {CONDS[0]: {"iref_headroom": perm[2]}, CONDS[2]: {"iref_headroom": perm[3]}}}}
        v, where = datasheet.smallest_headroom(res, "iref")
        assert v == 0.27
        i = perm.index(0.27)
        assert where == [f"{CONDS[0]} (schematic)", f"{CONDS[1]} (schematic)", f"{CONDS[0]} (post-layout)",
                         f"{CONDS[2]} (post-layout)"][i]
    assert datasheet.smallest_headroom({}, "iref") is None


# ------------------------------------------------------------------ the sign-off record's post-layout worst
def test_signoff_record_names_the_seed_farthest_from_vdd2():
    for perm in itertools.permutations((0.004, -0.011, 0.009)):
        rows = [{"seed": i, "post_mid": m} for i, m in enumerate(perm, 1)] + [{"seed": 9, "post_mid": None}]
        assert signoff_report.farthest_post_mid(rows)["post_mid"] == -0.011
    assert signoff_report.farthest_post_mid([{"seed": 1, "post_mid": None}]) is None


# ------------------------------------------------------------------ the unmet list's best of the labels
def _signoff_results(sch: float, post: float) -> dict:
    return {"schematic": {"pump_start": {CONDS[1]: {"vout": sch}}},
            "post_layout": {"pump_start": {CONDS[1]: {"vout": post}}},
            "meta": {"schematic": {"conditions": "signoff", "commit": "aaa"},
                     "post_layout": {"conditions": "signoff_post", "commit": "bbb"}}}


def test_signoff_best_is_the_label_with_the_larger_margin_in_both_orders():
    sp = {"rows": [VOUT]}
    for sch, post, best_label in ((3.10, 3.05, "schematic sign-off"), (3.05, 3.10, "post-layout sign-off")):
        r = unmet.signoff_figures(_signoff_results(sch, post), sp)["vout"]
        assert r["best"]["value"] == max(sch, post) and r["best"]["stage"] == best_label, (sch, post, r)
        assert r["fails"] and not r["passes"]


# ------------------------------------------------------------------ the DAC's DNL and smallest step
@pytest.mark.parametrize("big,small", [(0.3, -0.2), (-0.3, 0.2)])
def test_dac_dnl_is_the_signed_step_error_of_largest_size_wherever_it_lies(big, small):
    n = 64
    for at_big, at_small in ((10, 40), (40, 10)):
        steps = np.ones(n - 1)
        steps[at_big] += big
        steps[at_small] += small
        steps[50] -= big + small  # the full scale unchanged: the LSB stays 1
        i = np.concatenate([[1.0], 1.0 + np.cumsum(steps)]) * 1e-7
        f = trim.dac_figures(i, itune=1e-7 * 32)
        dnl = np.diff(i) / f["lsb"] - 1
        assert f["dnl_max"] == pytest.approx(dnl[np.argmax(np.abs(dnl))])
        assert f["dnl_max"] == pytest.approx(big, abs=1e-9) and f["dnl_at"] == at_big
        assert f["step_min"] == pytest.approx(1 + min(big, small, -(big + small)), abs=1e-9)


# ------------------------------------------------------------------ extracted capacitance against the R+C's
def _cap_net(caps: dict) -> str:
    return ".subckt t VSS " + " ".join(caps) + "\n" + "".join(
        f"C{i} {n} VSS {c}f\n" for i, (n, c) in enumerate(caps.items())) + ".ends\n"


def test_compare_caps_reports_the_largest_relative_difference_in_both_orders():
    a = {"n1": 10.0, "n2": 20.0, "n3": 40.0}
    for order in itertools.permutations(a):
        aa = {n: a[n] for n in order}
        bb = {"n1": 11.0, "n2": 26.0, "n3": 38.0}  # +10 %, +30 %, -5 %
        worst, at = pex.compare_caps(_cap_net(aa), _cap_net({n: bb[n] for n in order}))
        assert worst == pytest.approx(0.30) and at.startswith("n2 ")
        worst, at = pex.compare_caps(_cap_net({n: bb[n] for n in order}), _cap_net(aa))
        assert worst == pytest.approx(6 / 26) and at.startswith("n2 ")


# ------------------------------------------------------------------ a single item among good ones
def test_one_crosscheck_run_disagreeing_among_agreeing_ones_fails():
    base = {c: {"vout": 3.3, "m2_vout": 3.3} for c in CONDS}
    assert all(d.ok for d in twomethod.compare_results({"schematic": {"pump_start": base}}, ("schematic",)))
    for c in CONDS:
        for delta in (+0.0006, -0.0006):
            runs = {k: dict(v) for k, v in base.items()}
            runs[c]["m2_vout"] = 3.3 + delta
            bad = [d for d in twomethod.compare_results({"schematic": {"pump_start": runs}}, ("schematic",)) if not d.ok]
            assert [(d.cond, d.fig) for d in bad] == [(c, "vout")]
            runs[c]["m2_vout"] = 3.3 + delta * 0.8  # 0.48 mV: inside the 0.5 mV tolerance
            assert all(d.ok for d in twomethod.compare_results({"schematic": {"pump_start": runs}}, ("schematic",)))


def test_a_figure_present_only_in_the_second_method_is_compared():
    d, = twomethod.compare_run("schematic", "pump_start", CONDS[0], {"m2_vout": 3.3})
    assert not d.ok and d.note == "first measurement missing"


def test_stress_worst_over_several_devices():
    from pumpclk import measure
    t = np.linspace(0, 100e-9, 2001)
    levels = {"x1.mn1": 1.90, "x1.mn2": 1.95, "x1.mp1": 1.70}

    class Dev:
        def __init__(self, n):
            self.path, self.cell = n, "sky130_fd_pr__nfet_01v8"
            self.nets = {"d": f"{n}_d", "g": "0", "s": "0", "b": "0"}
    for order in itertools.permutations(levels):
        devs = [Dev(n) for n in order]
        w = {"time": t, **{f"{n}_d": np.full_like(t, levels[n]) for n in order}}
        for dwell in (0.0, 1e-9):
            got = measure.stress(devs, w, dwell=dwell)
            assert got["vmax"] == pytest.approx(1.95, abs=1e-6) and got["device"] == "x1.mn2", got
        # one device past the limit among several within it
        w["x1.mp1_d"] = np.full_like(t, 2.2)
        got = measure.stress(devs, w, dwell=1e-9)
        assert got["vmax"] == pytest.approx(2.2, abs=1e-6) and got["device"] == "x1.mp1"
    assert math.isfinite(got["vmax"])
