"""The doubler's loss budget: where VOUT goes from the ideal 2*VDD, term by term, measured on the
start-up bench's steady window (its whole clock periods) of a schematic and an extracted run.

For each flying capacitor (top node T, driven plate P), over the rising edges of P in the window:
  recharge   VDD - T just before its plate rises: what the NMOS switch left uncharged
  plate      VDD - the plate's swing (P after the edge - P before)
  edge       the plate's swing - the top node's rise across the edge (to its peak): the top-plate divider
             (the top node's other capacitance) and the charge the NMOS switch passes backwards
             while its top node rises above VDD (reversion)
  delivery   the top node's peak after its edge - its mean over the delivery (plate high) phase: the
             charge the PMOS switch hands to VOUT, I/(2 f Cfly) at the end of the phase
  switch     the top node's mean over that phase - VOUT's mean: the PMOS switch's drop
  ripple     VOUT's mean - its minimum
These six add up to 2*VDD - VOUT (min) by construction. The reversion part of `edge` is estimated
apart from the backward charge the bench measures (q_back / Cfly), and the clock's part of
`delivery` from the clock (I / (4 f Cfly): the mean over the phase of a droop I/(2 f Cfly)).
`budget` takes two runs (schematic, extraction at one condition) and gives each term's difference
in mV with their sum against the difference of VOUT.
"""
from __future__ import annotations

import numpy as np

from . import benches, doubler_meas, spicenet
from .sim import Cond, read_run

TERMS = ("recharge", "plate", "edge", "delivery", "switch", "ripple")
WIN = 3e-6          # the start-up bench's steady window (benches: steady(3e-6))
SETTLE = 10e-9      # before a plate edge's mid-point: where the levels before it are read; and the
                    # part of the phase after it left out of the plate's high level
PEAK = 30e-9        # after the edge's mid-point: where the top node's peak is looked for


def nodes(nl: benches.Netlists) -> dict:
    """{side: (P node, T node)}: the terminals of the first plate of each flying capacitor, as the
    simulator names them (a cap between a dbl_t<k> net and a p<k> net)."""
    out = {}
    for d in benches._devs(nl):
        if spicenet.kind(d.cell) != "cap":
            continue
        top, bot = doubler_meas.canon(d.nets["c0"]), doubler_meas.canon(d.nets["c1"])
        for k in (1, 2):
            if top == f"dbl_t{k}" and bot == f"p{k}" and k not in out:
                out[k] = (d.nets["c1"].lower(), d.nets["c0"].lower())
    if set(out) != {1, 2}:
        raise ValueError(f"{nl.pump}: no flying capacitor between dbl_t<k> and p<k> for both sides")
    return out


def _at(t, y, x):
    return float(np.interp(x, t, y))


def _back(t, i, a, b) -> float:
    """The backward (negative) charge of the current i over [a, b] (C, >= 0)."""
    k = (t >= a) & (t <= b)
    return float(-np.trapezoid(np.minimum(i[k], 0.0), t[k]))


def terms(t: np.ndarray, w: dict, nd: dict, vdd: float, freq: float, tstop: float, sws: dict | None = None) -> dict:
    """The six terms (V) averaged over both sides and every plate edge of the whole periods in the
    window, the levels they come from, and the edge durations (s, 10-90 %)."""
    n = max(1, int(WIN * freq))
    a = tstop - n / freq
    vout = w["vout"]
    k = (t >= a) & (t <= tstop)
    v_mean = float(np.trapezoid(vout[k], t[k]) / (t[k][-1] - t[k][0]))
    v_min = float(vout[k].min())
    per = {name: [] for name in ("t_before", "dp", "dt", "t_after", "t_mean_high", "p_rise", "t_rise", "p_fall",
                                 "t_peak_at", "q_back_rise", "q_back_fall")}
    for side, (pn, tn) in nd.items():
        p, top = w[pn], w[tn]
        ups = [x for x in _crossings(t, p, vdd / 2, True) if a + 20e-9 < x < tstop - 0.45 / freq]
        dns = _crossings(t, p, vdd / 2, False)
        for tr in ups:
            td = next((x for x in dns if x > tr), None)
            if td is None:
                continue
            kk = (t >= tr + SETTLE) & (t <= td - SETTLE)
            # before the edge: both levels settled; after it: the plate's high level (its median over
            # the phase) and the top node's peak (the edge may take ns after extraction, and the
            # PMOS switch starts to deliver as soon as the top node passes VOUT)
            p_b, t_b = _at(t, p, tr - SETTLE), _at(t, top, tr - SETTLE)
            p_a = float(np.median(p[kk]))
            kp = (t >= tr) & (t <= tr + PEAK)
            i_pk = int(np.argmax(top[kp]))
            t_a = float(top[kp][i_pk])
            per["t_before"].append(t_b)
            per["dp"].append(p_a - p_b)
            per["dt"].append(t_a - t_b)
            per["t_after"].append(t_a)
            per["t_mean_high"].append(float(np.trapezoid(top[kk], t[kk]) / (t[kk][-1] - t[kk][0])))
            per["p_rise"].append(_edge(t, p, tr, p_b, p_a))
            per["t_rise"].append(_edge(t, top, tr, t_b, t_a))
            per["t_peak_at"].append(float(t[kp][i_pk] - tr))
            if sws is not None:
                # the NMOS switch's backward charge at its own plate's rise (it lowers the level the
                # top node delivers at) and at its fall (returned to VDD after the delivery)
                i_mn = doubler_meas.switch_current(w, sws[f"MN{side}"])
                per["q_back_rise"].append(_back(t, i_mn, tr - SETTLE, tr + PEAK))
                per["q_back_fall"].append(_back(t, i_mn, td - SETTLE, td + PEAK))
        for tf in [x for x in dns if a + 20e-9 < x < tstop - 20e-9]:
            per["p_fall"].append(_edge(t, p, tf, _at(t, p, tf - SETTLE), _at(t, p, tf + SETTLE)))
    if not per["dp"]:
        raise ValueError("no whole plate period in the window")
    m = {key: float(np.mean(v)) for key, v in per.items() if v}
    out = {"recharge": vdd - m["t_before"], "plate": vdd - m["dp"], "edge": m["dp"] - m["dt"],
           "delivery": m["t_after"] - m["t_mean_high"], "switch": m["t_mean_high"] - v_mean,
           "ripple": v_mean - v_min}
    out.update(levels=m, vout_mean=v_mean, vout_min=v_min, vdd=vdd, edges=len(per["dp"]))
    return out


def _crossings(t, y, level, rising):
    s = y - level
    idx = np.nonzero((s[:-1] < 0) != (s[1:] < 0))[0]
    idx = idx[(s[idx + 1] > s[idx]) == rising]
    return list(t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx]))


def _edge(t, y, tm, lo, hi) -> float:
    """10-90 % duration of the edge of y through tm between levels lo and hi (either direction)."""
    a, b = lo + 0.1 * (hi - lo), lo + 0.9 * (hi - lo)
    k = (t >= tm - 20e-9) & (t <= tm + 20e-9)
    tk, yk = t[k], y[k]
    rising = hi > lo
    ca = [x for x in _crossings(tk, yk, a, rising)]
    cb = [x for x in _crossings(tk, yk, b, rising)]
    if not ca or not cb:
        return float("nan")
    ta = min(ca, key=lambda x: abs(x - tm))
    tb = min(cb, key=lambda x: abs(x - tm))
    return abs(tb - ta)


def measure_run(nl: benches.Netlists, cond: Cond, res: dict) -> dict:
    """The terms of the start-up bench's run of `nl` at `cond` (its results `res`: freq, q_back)."""
    b = next(x for x in benches.pump_benches("ci") if x.name == "start")
    job = b.job(nl, cond)
    w = read_run(job.dir)
    out = terms(w["time"], w, nodes(nl), cond.vdd, res["freq"], b.tstop, benches.switches(nl))
    out.update(freq=res["freq"], q_back=res.get("q_back"), q_back_mp=res.get("q_back_mp"),
               vout=res.get("vout"), label=nl.label, cond=cond.label())
    return out


def budget(sch: dict, post: dict, cfly: float, iload: float) -> dict:
    """Each term's difference, extraction minus schematic (mV at VOUT, a loss when positive), their
    sum against VOUT's difference, and the model estimates of the reversion and the clock parts:
    {term: mV, 'sum', 'measured', 'reversion_est', 'clock_est'}."""
    d = {name: 1e3 * (post[name] - sch[name]) for name in TERMS}
    d["sum"] = sum(d[name] for name in TERMS)
    d["measured"] = 1e3 * (sch["vout_min"] - post["vout_min"])
    if sch.get("q_back") is not None and post.get("q_back") is not None:
        d["reversion_est"] = 1e3 * (post["q_back"] - sch["q_back"]) / cfly
    d["clock_est"] = 1e3 * iload / (4 * cfly) * (1 / post["freq"] - 1 / sch["freq"])
    return d
