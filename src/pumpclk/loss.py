"""The doubler's loss budget: where VOUT goes from the ideal 2*VDD, term by term, measured on the
start-up bench's steady window (its whole clock periods) of a schematic and an extracted run.

For each flying capacitor (top node T, driven plate P), over the rising edges of P in the window:
  recharge   VDD - T just before its plate rises: what the NMOS switch left uncharged
  plate      VDD - the plate's swing (its level over the phase after the edge - before it)
  coupling   T before the edge + the plate's swing - T's mean over the delivery (plate high) phase:
             the top-plate divider (the top node's other capacitance), the charge the NMOS switch
             passes backwards while its top node rises above VDD (reversion), and the droop of the
             delivery, I/(2 f Cfly) at the end of the phase (I/(4 f Cfly) on the mean)
  switch     T's mean over that phase - VOUT's mean: the PMOS switch's drop
  ripple     VOUT's mean - its minimum
These five add up to 2*VDD - VOUT (min) by construction. Two parts of `coupling` are estimated apart:
the reversion from the backward charge of the NMOS switch at its plate's rise (over Cfly), and
the clock's part of the droop from the clock (I / (4 f Cfly)); the rest is the divider. (The top
node's peak right after the edge is recorded but not used: with fast schematic edges the plate
overshoots VDD for a fraction of a ns and the peak with it.)
`budget` takes two runs (schematic, extraction at one condition) and gives each term's difference
in mV with their sum against the difference of VOUT.
"""
from __future__ import annotations

import numpy as np

from . import benches, doubler_meas
from .sim import Cond, read_run

TERMS = ("recharge", "plate", "coupling", "switch", "ripple")
WIN = 3e-6          # the start-up bench's steady window (benches: steady(3e-6))
SETTLE = 10e-9      # before a plate edge's mid-point: where the levels before it are read; and the
                    # part of the phase after it left out of the plate's high level
PEAK = 30e-9        # after the edge's mid-point: where the top node's peak is looked for


def nodes(nl: benches.Netlists) -> dict:
    """{side: (P node, T node)} of the flying capacitors (doubler_meas.plates)."""
    return benches.plates(nl)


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
    out = {"recharge": vdd - m["t_before"], "plate": vdd - m["dp"],
           "coupling": m["t_before"] + m["dp"] - m["t_mean_high"], "switch": m["t_mean_high"] - v_mean,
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


# ------------------------------------------------------------------ the budget of a results file
def collect(results: dict, sch_label: str, post_label: str, post_netlist, sch_netlist, circuit: str) -> dict:
    """The terms of both labels' start-up runs at every condition both hold, and each condition's
    budget (extraction minus schematic): the data the hand analysis's 'Loss budget' renders."""
    from . import sizing
    s = sizing.default()
    nls = {"schematic": benches.Netlists(sch_netlist, label=sch_label),
           "extraction": benches.Netlists(post_netlist, label=post_label, vsq=benches.POST_VSQ,
                                          vtri=benches.POST_VTRI, extracted=True)}
    labels = {"schematic": sch_label, "extraction": post_label}
    conds = sorted(set(results[sch_label]["pump_start"]) & set(results[post_label]["pump_start"]))
    conds = [c for c in conds if c.count("/") == 2]
    if not conds:
        raise ValueError(f"no condition of the start-up bench in both {sch_label!r} and {post_label!r}")
    out = {"circuit": circuit, "labels": labels, "cfly": s.cfly, "iload": benches.ILOAD, "terms": {}, "budget": {}}
    for key, nl in nls.items():
        for c in conds:
            corner, t, v = c.split("/")
            cond = Cond(corner, float(t[:-1]), float(v[:-1]))
            r = measure_run(nl, cond, results[labels[key]]["pump_start"][c])
            r["q_back_rise"] = r["levels"]["q_back_rise"]
            out["terms"].setdefault(key, {})[c] = r
    for c in conds:
        sch, post = out["terms"]["schematic"][c], out["terms"]["extraction"][c]
        b = budget(sch, post, s.cfly, benches.ILOAD)
        b["reversion_rise_est"] = 1e3 * (post["q_back_rise"] - sch["q_back_rise"]) / s.cfly
        out["budget"][c] = b
    return out


def main(argv=None) -> int:
    import argparse
    import json
    from pathlib import Path
    from . import reports
    from .sim import BUILD
    ap = argparse.ArgumentParser(prog="pumpclk loss", description="the doubler's loss budget into the hand analysis")
    ap.add_argument("--results", default=str(BUILD / "results.json"))
    ap.add_argument("--sch-label", default="schematic")
    ap.add_argument("--post-label", default="post_layout")
    ap.add_argument("--sch-netlist", default=str(BUILD / "netlist" / "pump.spice"))
    ap.add_argument("--post-netlist", default=str(BUILD / "pex" / "pump.spice"))
    ap.add_argument("--key", default="now", help="the block of the hand analysis's data it goes to (now, before)")
    ap.add_argument("--circuit", default=None, help="what circuit the runs are of (default: this commit's)")
    a = ap.parse_args(argv)
    res = json.loads(Path(a.results).read_text())
    for lab in (a.sch_label, a.post_label):
        if "pump_start" not in res.get(lab, {}):
            raise ValueError(f"{a.results}: no start-up runs labelled {lab!r}")
    circuit = a.circuit or f"{reports.commit(reports.ROOT)} (this commit's circuit, runs of the CI set)"
    data = collect(res, a.sch_label, a.post_label, Path(a.post_netlist), Path(a.sch_netlist), circuit)
    _, js = reports.paths("hand")
    hand = json.loads(js.read_text())
    hand.setdefault("loss", {})[a.key] = data
    reports.save("hand", hand)
    for c, b in data["budget"].items():
        print(f"loss: {c}: extraction - schematic: " + ", ".join(f"{k} {b[k]:+.1f}" for k in TERMS)
              + f"; sum {b['sum']:+.1f} mV, VOUT {b['measured']:+.1f} mV; reversion at the rise (from q_back) "
              f"{b['reversion_rise_est']:+.1f} mV, clock {b['clock_est']:+.1f} mV")
    return 0


NAMES = {"recharge": "recharge: VDD - top node before its plate rises",
         "plate": "plate swing short of VDD",
         "coupling": "coupling: divider, reversion at the rise, delivery droop",
         "switch": "PMOS switch: top node's mean - VOUT's mean",
         "ripple": "VOUT's mean - its minimum"}
BLOCKS = {"before": "before: gates on the opposite top nodes (two-phase)", "now": "now: the four-phase clock"}


def render_section(loss: dict) -> str:
    """The hand analysis's 'Loss budget' section from its data (hand.json's `loss`)."""
    out = ["## Loss budget (schematic against extraction)",
           "Where VOUT goes from 2*VDD, measured on the start-up bench's steady window (5 uA, the nominal "
           "clock, the mid trim code) of the schematic and of the extraction (`python -m pumpclk loss`; "
           "src/pumpclk/loss.py says how each term is read). The terms of one run add up to 2*VDD - VOUT "
           "(min) by construction, so each difference column adds up to the schematic-to-extraction "
           "difference of VOUT exactly; what the table adds is where that difference sits. Two estimates "
           "stand beside it: the NMOS switches' backward charge at their plate's rise over Cfly "
           "(reversion) and I/(4 f Cfly) for the slower clock after extraction, both parts of `coupling`, "
           "whose rest is the top-plate divider.", ""]
    for key in [k for k in ("before", "now") if k in loss] + [k for k in loss if k not in ("before", "now")]:
        d = loss[key]
        out += [f"### {BLOCKS.get(key, key)}", f"Runs of {d['circuit']}; Cfly {d['cfly'] * 1e12:.2f} pF, load "
                f"{d['iload'] * 1e6:g} uA.", ""]
        conds = list(d["budget"])
        hdr = "| term (mV) | " + " | ".join(f"{c} sch | ext | ext - sch" for c in conds) + " |"
        out += [hdr, "|---|" + "---|" * (3 * len(conds))]
        for t in TERMS:
            cells = []
            for c in conds:
                s, e = d["terms"]["schematic"][c][t], d["terms"]["extraction"][c][t]
                cells += [f"{s * 1e3:.1f}", f"{e * 1e3:.1f}", f"{d['budget'][c][t]:+.1f}"]
            out.append(f"| {NAMES[t]} | " + " | ".join(cells) + " |")
        cells = []
        for c in conds:
            s, e = d["terms"]["schematic"][c], d["terms"]["extraction"][c]
            cells += [f"{(2 * s['vdd'] - s['vout_min']) * 1e3:.1f}", f"{(2 * e['vdd'] - e['vout_min']) * 1e3:.1f}",
                      f"{d['budget'][c]['sum']:+.1f}"]
        out.append("| sum: 2*VDD - VOUT (min) | " + " | ".join(cells) + " |")
        cells = []
        for c in conds:
            s, e = d["terms"]["schematic"][c], d["terms"]["extraction"][c]
            cells += [f"{s['q_back_rise'] * 1e12:.3f} pC", f"{e['q_back_rise'] * 1e12:.3f} pC",
                      f"{d['budget'][c]['reversion_rise_est']:+.1f}"]
        out.append("| backward charge of an NMOS switch at its plate's rise; its loss over Cfly | " + " | ".join(cells) + " |")
        cells = []
        for c in conds:
            s, e = d["terms"]["schematic"][c], d["terms"]["extraction"][c]
            cells += [f"{s['freq'] / 1e6:.3f} MHz", f"{e['freq'] / 1e6:.3f} MHz", f"{d['budget'][c]['clock_est']:+.1f}"]
        out.append("| clock; I/(4 f Cfly) | " + " | ".join(cells) + " |")
        cells = []
        for c in conds:
            s, e = d["terms"]["schematic"][c]["levels"], d["terms"]["extraction"][c]["levels"]
            cells += [f"{s['p_rise'] * 1e9:.2f} ns", f"{e['p_rise'] * 1e9:.2f} ns", ""]
        out.append("| plate rise, 10-90 % | " + " | ".join(cells) + " |")
        out.append("")
    return "\n".join(out)
