"""The benches: which deck, which stimulus, which figures. Results are plain dicts
{bench: {condition label: {figure: value}}} collected into build/results.json.

Oscillator (cell wfg, benches/wfg_osc.spice):
  wfg_osc   free-running at the 2 MHz IB4 setting, enable from cold at 0.2 us:
            freq, vpp, duty, mid_err, triangle thresholds, idd, t_start (first full period)
  wfg_ib3   IB3 swept: vpp against 2*IB3*R_eff
  wfg_ib4   IB4 swept from the 200 kHz to the 2 MHz setting: freq against the sizing equation
  wfg_mc    wfg_osc under mismatch (tt_mm, fixed seeds): mid_err, freq
Pump (cell pump, benches/pump_tran.spice):
  pump_start   cold enable with the 5 uA load, 2 MHz ITUNE: t90, overshoot, steady VOUT,
               ripple, supply current, clock freq and midpoint inside the pump, oxide stress
  pump_200k    the 200 kHz ITUNE setting, load scaled with frequency (0.5 uA)
  pump_tune    clock at the ends of the ITUNE range (tuning range covers 200 kHz .. 2 MHz)
  pump_toggle  enable toggling at several periods/duty cycles, re-enable before VOUT decays
  pump_load    load steps 0 -> 5 uA -> 0 and 0 -> 1 uA: droop, recovery, ripple
  pump_off     disabled current from VDD, IREF and ITUNE (benches/pump_off.spice, .op)
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, sizing, spicenet
from .sim import BUILD, Cond, Job, run_many, waves

S = sizing.default()
PUMP_PORTS = {"VDD": "vdd", "VSS": "0", "EN": "en", "IREF": "iref", "ITUNE": "itune", "VOUT": "vout"}

# Operating points of the tuning interface (datasheet): ITUNE for 2 MHz and 200 kHz from
# the sizing equations, and the ends of the ITUNE range that must bracket them at every corner.
ITUNE_NOM = S.itune_2mhz
ITUNE_LOW = S.itune_200khz
ITUNE_MAX = 1.5 * S.itune_2mhz
ITUNE_MIN = 0.6 * S.itune_200khz
ILOAD = 5e-6
ILOAD_200K = ILOAD * S.targets.f_min / S.targets.f_nom  # charge per cycle is fixed by Cfly
T_EN = 1e-6
STRESS_DWELL = 1e-9


@dataclass
class Netlists:
    """Which netlists the benches run: schematic or extracted."""
    pump: Path
    wfg: Path | None = None
    label: str = "schematic"
    # node names inside the pump for VSQ/VTRI (schematic: xdut.vsq)
    vsq: str = "xdut.vsq"
    vtri: str = "xdut.vtri"

    def __post_init__(self):
        self.pump = Path(self.pump).resolve()
        self.wfg = Path(self.wfg).resolve() if self.wfg else None


def _tran_ctl(f: float, tstop: float) -> dict:
    # fixed step controls: the largest step is a fixed fraction of the clock period
    return {"tstep": 1e-9, "tstop": tstop, "tmax": min(1e-9, 1 / f / 400)}


# ---------------------------------------------------------------- oscillator
def f_guess(ib4: float) -> float:
    """A frequency safely below the expected one: sets simulation lengths and windows, so that
    a clock up to ~40 % slow than the sizing equation still gets its full window."""
    return 0.6 * S.f_for(ib4)


def wfg_job(nl: Netlists, cond: Cond, ib3: float, ib4: float, name: str = "", periods: int = 10) -> Job:
    f = f_guess(ib4)
    tstop = 0.2e-6 + 1.5 / f + periods / f
    p = {"netlist": str(nl.wfg), "cell": "wfg", "ib3": ib3, "ib4": ib4, "ten": 0.2e-6}
    p.update(_tran_ctl(f, tstop))
    return Job("wfg_osc", cond, p, name=name)


def wfg_measure(job: Job, res: dict) -> dict:
    w = waves(job)
    t = w["time"]
    p = job.params
    f_exp = f_guess(p["ib4"])
    tstop = p["tstop"]
    vdd = job.cond.vdd
    m = measure.oscillation(t, w["vsq"], w["vtri"], tstop - 6 / f_exp, vdd / 2, min_periods=4)
    k = t > tstop - 6 / f_exp
    m["mid_err"] = m["mid"] - vdd / 2
    m["idd"] = float(-w["i(vdd)"][k].mean())
    up = measure.crossings(t, w["vsq"], vdd / 2, True)
    up = up[up > p["ten"]]
    m["t_start"] = float(up[1] - p["ten"]) if len(up) > 1 else float("nan")
    m["ib3"], m["ib4"] = p["ib3"], p["ib4"]
    m["vpp_eq"] = 2 * p["ib3"] * S.r_eff
    m["vpp_ratio"] = m["vpp"] / m["vpp_eq"]
    m["f_eq"] = S.f_for(p["ib4"])
    m["f_paper"] = S.f_ideal(p["ib4"], m["vpp"])
    m["f_ratio"] = m["freq"] / m["f_eq"]
    return m


def wfg_suite(nl: Netlists, conds: list[Cond], mc: list[Cond], sweeps: bool = True) -> dict:
    jobs, keys = [], []
    for c in conds:
        jobs.append(wfg_job(nl, c, S.choices.ib3, ITUNE_NOM))
        keys.append(("wfg_osc", c.label()))
    if sweeps:
        c0 = Cond()
        for ib3 in np.linspace(0.6, 1.4, 5) * S.choices.ib3:
            jobs.append(wfg_job(nl, c0, float(ib3), ITUNE_NOM, name=f"ib3_{ib3 * 1e9:.0f}n"))
            keys.append(("wfg_ib3", f"{c0.label()}/ib3={ib3 * 1e6:.2f}u"))
        for ib4 in np.geomspace(ITUNE_LOW, ITUNE_NOM, 5):
            jobs.append(wfg_job(nl, c0, S.choices.ib3, float(ib4), name=f"ib4_{ib4 * 1e9:.0f}n", periods=6))
            keys.append(("wfg_ib4", f"{c0.label()}/ib4={ib4 * 1e6:.3f}u"))
    for c in mc:
        jobs.append(wfg_job(nl, c, S.choices.ib3, ITUNE_NOM, periods=6))
        keys.append(("wfg_mc", c.label()))
    out: dict = {}
    for (bench, key), r in zip(keys, run_many(jobs, wfg_measure, label="wfg")):
        out.setdefault(bench, {})[key] = _clean(r)
    return out


# ---------------------------------------------------------------- pump
def _pwl(points) -> str:
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def en_pwl(vdd: float, edges: list[tuple[float, int]]) -> str:
    pts = [(0.0, 0.0)]
    level = 0
    for t, new in edges:
        pts += [(t, level * vdd), (t + 2e-9, new * vdd)]
        level = new
    return _pwl(pts)


def pump_job(nl: Netlists, cond: Cond, bench: str, itune: float, tstop: float, en_edges, load_pts,
             f_clk: float) -> Job:
    p = {"netlist": str(nl.pump), "cell": "pump", "iref": S.iref, "itune": itune,
         "en_pwl": en_pwl(cond.vdd, en_edges), "load_pwl": _pwl(load_pts)}
    p.update(_tran_ctl(f_clk, tstop))
    return Job("pump_tran", cond, p, name=f"{bench}_{nl.label}")


def pump_jobs(nl: Netlists, cond: Cond) -> list[tuple[str, Job]]:
    f = S.targets.f_nom
    out = [
        ("pump_start", pump_job(nl, cond, "start", ITUNE_NOM, 16e-6, [(T_EN, 1)], [(0, ILOAD)], f)),
        ("pump_200k", pump_job(nl, cond, "200k", ITUNE_LOW, 70e-6, [(T_EN, 1)], [(0, ILOAD_200K)],
                               S.targets.f_min)),
        ("pump_tune_max", pump_job(nl, cond, "tmax", ITUNE_MAX, 6e-6, [(T_EN, 1)], [(0, ILOAD)], 1.5 * f)),
        ("pump_tune_min", pump_job(nl, cond, "tmin", ITUNE_MIN, 40e-6, [(T_EN, 1)], [(0, ILOAD_200K)],
                                   0.6 * S.targets.f_min)),
    ]
    # enable toggling: long on, short off, re-enable before VOUT decays, very short pulses
    tog = [(1e-6, 1), (7e-6, 0), (9e-6, 1), (13e-6, 0), (13.5e-6, 1), (14e-6, 0), (14.3e-6, 1),
           (16e-6, 0), (16.1e-6, 1), (16.6e-6, 0), (21e-6, 1)]
    out.append(("pump_toggle", pump_job(nl, cond, "toggle", ITUNE_NOM, 33e-6, tog, [(0, ILOAD)], f)))
    load = [(0, 0), (9e-6, 0), (9.01e-6, ILOAD), (15e-6, ILOAD), (15.01e-6, 0), (21e-6, 0), (21.01e-6, 1e-6),
            (26e-6, 1e-6), (26.01e-6, 0)]
    out.append(("pump_load", pump_job(nl, cond, "load", ITUNE_NOM, 31e-6, [(T_EN, 1)], load, f)))
    return out


def _devs(nl: Netlists):
    subs = spicenet.parse_file(nl.pump)
    return spicenet.flatten(subs, "pump", "xdut", PUMP_PORTS)


def _settled(t, y, a, b):
    k = (t >= a) & (t <= b)
    return y[k]


def pump_measure_factory(nl: Netlists):
    devs = _devs(nl)

    def meas(job: Job, res: dict) -> dict:
        w = waves(job)
        t = w["time"]
        vdd = job.cond.vdd
        tstop = job.params["tstop"]
        bench = job.name.rsplit("_", 1)[0]
        vout = w["vout"]
        m = {}
        st = measure.stress(devs, w, dwell=STRESS_DWELL, limit=1.98)
        m["stress"] = st["vmax"]
        m["stress_at"] = f"{st['device']}:{st['pair']}@{st['t'] * 1e6:.3f}us"
        pk = measure.stress(devs, w, dwell=0.0)
        m["stress_peak"] = pk["vmax"]
        m["stress_peak_at"] = f"{pk['device']}:{pk['pair']}@{pk['t'] * 1e6:.3f}us"
        m["vout_max"] = float(vout.max())
        itot = -(w["i(vdd)"] + w["i(vddi)"])
        if bench in ("start", "200k", "tmax", "tmin"):
            f_exp = {"start": 2e6, "200k": 2e5, "tmax": 3e6, "tmin": 1.2e5}[bench]
            a = tstop - max(4.5 / f_exp, 2.5e-6)
            sq = measure.oscillation(t, w[nl.vsq], w[nl.vtri], a, vdd / 2, min_periods=2)
            m["freq"], m["mid_err"], m["duty"] = sq["freq"], sq["mid"] - vdd / 2, sq["duty"]
            # steady state over whole clock periods at the end
            n = max(1, int((tstop - a) * sq["freq"]))
            a2 = tstop - n / sq["freq"]
            vs = _settled(t, vout, a2, tstop)
            m["vout"] = float(vs.min())
            m["vout_mean"] = float(vs.mean())
            m["ripple"] = float(vs.max() - vs.min())
            m["i_active"] = float(np.mean(_settled(t, itot, a2, tstop)))
            if bench == "start":
                final = m["vout_mean"]
                up = measure.crossings(t, vout, 0.9 * final, True)
                up = up[up > T_EN]
                m["t90"] = float(up[0] - T_EN) if len(up) else float("nan")
                m["overshoot"] = float(vout[t > T_EN].max() - final)
        elif bench == "toggle":
            # every enable must bring VOUT back; after the last enable it must reach 90 % of
            # the steady value within 10 us and oscillate normally
            final = float(_settled(t, vout, tstop - 2e-6, tstop).mean())
            m["vout_final"] = final
            up = measure.crossings(t, vout, 0.9 * final, True)
            up = up[up > 21e-6]
            m["t90_last"] = float(up[0] - 21e-6) if len(up) else float("nan")
            m["vout_on1"] = float(_settled(t, vout, 6e-6, 7e-6).mean())
            m["vout_on2"] = float(_settled(t, vout, 12e-6, 13e-6).mean())
            m["vout_off_min"] = float(_settled(t, vout, 7e-6, 9e-6).min())
        elif bench == "load":
            pre = float(_settled(t, vout, 8e-6, 9e-6).mean())
            during = _settled(t, vout, 9e-6, 15e-6)
            m["droop"] = float(pre - during.min())
            end5 = _settled(t, vout, 13e-6, 15e-6)
            m["vout_5u"] = float(end5.mean())
            m["ripple_5u"] = float(end5.max() - end5.min())
            # recovery: time after the load step until VOUT stays within 10 mV of its loaded level
            tt, vv = t[(t >= 9e-6) & (t <= 15e-6)], during
            bad = np.nonzero(np.abs(vv - m["vout_5u"]) > max(0.01, m["ripple_5u"]))[0]
            m["t_recover"] = float(tt[bad[-1]] - 9e-6) if len(bad) else 0.0
            m["droop_1u"] = float(float(_settled(t, vout, 20e-6, 21e-6).mean()) - _settled(t, vout, 21e-6, 26e-6).min())
            m["overshoot_unload"] = float(_settled(t, vout, 15e-6, 21e-6).max() - m["vout_5u"])
        return m

    return meas


def pump_off_job(nl: Netlists, cond: Cond) -> Job:
    return Job("pump_off", cond, {"netlist": str(nl.pump), "cell": "pump", "iref": S.iref,
                                  "itune": ITUNE_NOM}, name=f"off_{nl.label}")


def pump_suite(nl: Netlists, conds: list[Cond], benches: tuple = ("pump_start", "pump_200k", "pump_tune_max",
               "pump_tune_min", "pump_toggle", "pump_load")) -> dict:
    jobs, keys = [], []
    for c in conds:
        for bench, job in pump_jobs(nl, c):
            if bench in benches:
                jobs.append(job)
                keys.append((bench, c.label()))
    out: dict = {}
    meas = pump_measure_factory(nl)
    for (bench, key), r in zip(keys, run_many(jobs, meas, label=f"pump {nl.label}")):
        out.setdefault(bench, {})[key] = _clean(r)
    offs = run_many([pump_off_job(nl, c) for c in conds], None, label=f"pump_off {nl.label}")
    for c, r in zip(conds, offs):
        out.setdefault("pump_off", {})[c.label()] = _clean(r)
    return out


def _clean(r: dict) -> dict:
    out = {}
    for k, v in r.items():
        if k.startswith("_"):
            continue
        if isinstance(v, (float, np.floating)):
            v = float(v)
            if math.isnan(v):
                v = None
        out[k] = v
    return out
