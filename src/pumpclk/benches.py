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
  pump_200k_5u the 200 kHz ITUNE setting at the brief's 5 uA load
  pump_tune    clock at the ends of the ITUNE range (tuning range covers 200 kHz .. 2 MHz)
  pump_toggle  enable toggling at several periods/duty cycles, re-enable before VOUT decays
  pump_load    load steps 0 -> 5 uA -> 0 and 0 -> 1 uA: droop, recovery, ripple
  pump_off     disabled current from VDD, IREF and ITUNE (benches/pump_off.spice, .op)
"""
from __future__ import annotations

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import doubler_meas, measure, sizing, spicenet, twomethod
from .sim import BUILD, Cond, Job, run_many, waves

S = sizing.default()
TRIM_BITS = S.trim_bits
TRIM_MID = 2 ** (TRIM_BITS - 1)      # the untrimmed setting: G(mid) = 1, IB4 = ITUNE
TRIM_MAX = 2 ** TRIM_BITS - 1
PUMP_PORTS = {"VDD": "vdd", "VSS": "0", "EN": "en", "IREF": "iref", "ITUNE": "itune", "VOUT": "vout",
              **{f"TRIM{i}": f"trim{i}" for i in range(TRIM_BITS)}}


def trim_params(code: int, vdd: float, bits: int = TRIM_BITS) -> dict:
    """Deck values of a trim code: the DUT's code pins and a DC source on each (0 or VDD)."""
    if not 0 <= code < 2 ** bits:
        raise ValueError(f"trim code {code} is outside 0..{2 ** bits - 1}")
    src = "\n".join(f"VTRIM{i} trim{i} 0 {f'{vdd:g}' if code >> i & 1 else '0'}" for i in range(bits))
    return {"trimpins": " ".join(f"trim{i}" for i in range(bits)), "trimsrc": src, "code": code}

# Operating points of the tuning interface (datasheet): ITUNE for 2 MHz and 200 kHz from
# the sizing equations, and the ends of the ITUNE range that must bracket them at every corner.
ITUNE_NOM = S.itune_2mhz
ITUNE_LOW = S.itune_200khz
ITUNE_MAX = 2.2 * S.itune_2mhz
ITUNE_MIN = 0.6 * S.itune_200khz
ILOAD = 5e-6
ILOAD_200K = ILOAD * S.targets.f_min / S.targets.f_nom  # charge per cycle is fixed by Cfly
T_EN = 1e-6
# names of VSQ and VTRI inside the extracted pump netlist (labels kept by the layout)
POST_VSQ = "xdut.vsq"
POST_VTRI = "xdut.vtri"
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
    # an extraction of the layout (the sizing equation's layout terms apply)
    extracted: bool = False
    # netlist of the DC (disabled-current) bench; default: `pump`. For the R+C extraction this is
    # the C-only one: identical at DC (capacitors open, wiring R carrying nA), whereas the sub-0.01
    # ohm segments of the R network left ngspice's fA-accurate operating point unconverged
    dc: Path | None = None
    # the trim DAC alone (its DC bench; schematic only)
    trimdac: Path | None = None

    def __post_init__(self):
        self.pump = Path(self.pump).resolve()
        self.trimdac = Path(self.trimdac).resolve() if self.trimdac else None
        self.wfg = Path(self.wfg).resolve() if self.wfg else None
        self.dc = Path(self.dc).resolve() if self.dc else self.pump


TMAX = 2.5e-9
# The step limit of a pump run that goes at the 200 kHz setting only (a 200 kHz bench continuing the
# 2 MHz start-up from the ITUNE step on): 1/1000 of its 5 us period, twice the 2 MHz runs' 1/200.
# Between the clock edges (which the truncation-error control resolves either way) VOUT and the
# triangle move 10x slower than at 2 MHz. Against 2.5 ns, after extraction at tt and ss/125 C/
# 1.62 V (ngspice's meas, pump_200k and pump_200k_5u): VOUT within 0.4 mV, ripple within 0.04 mV at
# 0.5 uA and 0.4 mV at 5 uA (of 353-378 mV), the clock within 0.02 %, the supply current within
# 0.07 %; 1.4-2.5x less run time. At 10 ns the 5 uA ripple moved 0.85 mV (ss/125 C/1.62 V).
TMAX_SLOW = 5e-9
SLOW_WEIGHT = 0.25  # such a run's work per simulated second against a 2 MHz one (scheduling only)


def _tran_ctl(f: float, tstop: float) -> dict:
    """Fixed step controls: the largest step is 2.5 ns, 1/200 of the 2 MHz period (also in the
    parts of a 200 kHz bench that run at 2 MHz), whatever the bench's own clock. Against 1 ns
    it moved the post-layout start-up figures by < 0.2 % (frequency) and < 0.3 mV (ripple) and
    took 1.5-1.8x less time."""
    return {"tstep": 1e-9, "tstop": tstop, "tmax": min(TMAX, 1 / f / 200)}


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
    # the oscillator alone simulates ~3x faster per microsecond than the schematic pump;
    # the netlist's label in the run's folder: a fault's runs never share a folder with the design's
    return Job("wfg_osc", cond, p, name=f"{name}_{nl.label}" if name else nl.label, weight=0.3,
               meas=lambda t0: wfg_meas2(p, cond, t0))


def wfg_meas2(p: dict, cond: Cond, t0: float) -> str:
    """Method B of the oscillator's figures (twomethod.py): ngspice's meas over the window that
    wfg_measure uses, the clock from the triangle, the current returned through VSS."""
    c = twomethod.Ctl(t0)
    f_exp = f_guess(p["ib4"])
    a = p["tstop"] - 6 / f_exp
    ck = twomethod.clock(c, "vsq", "vtri", a, 6 / f_exp, f_exp, cond.vdd)
    twomethod.clock_figs(c, ck, cond.vdd)
    c.out("vpp_ratio", f"m2_vpp/{2 * p['ib3'] * S.r_eff:.9g}")
    c.out("f_ratio", f"m2_freq/{S.f_for(p['ib4']):.9g}")
    a2 = twomethod.whole_periods(c, ck["per"], a, p["tstop"])
    qs = c.meas("qss", f"INTEG i(vmss) FROM=$&{a2} TO={c.t(p['tstop'])}")
    qb = c.meas("qbias", f"INTEG i(vddi) FROM=$&{a2} TO={c.t(p['tstop'])}")
    # VSS returns the block's supply current plus IB3 and IB4 (drawn from VDDI: i(vddi) < 0)
    c.out("idd", f"({qs} + {qb})/({c.t(p['tstop'])} - {a2})")
    ts = c.meas("tst", f"WHEN v(vsq)={cond.vdd / 2:.9g} RISE=2 TD={c.t(p['ten'])}")
    c.out("t_start", f"{ts} - {c.t(p['ten'])}")
    # the rising edges in the window, one meas each (RISE=k after its start): those found are
    # printed as m2_rise<k>, and wfg_measure counts them (m2_edges); a stopped oscillator prints none
    c.out("edges_from", c.t(a))   # printed always: the edge meas ran (a run that finds none prints only this)
    for k in range(1, EDGES_MAX + 1):
        c.out(f"rise{k}", c.meas(f"e{k}", f"WHEN v(vsq)={cond.vdd / 2:.9g} RISE={k} TD={c.t(a)}"))
    return c.text()


# rising VSQ edges counted in the oscillator's window (6 periods of f_guess, 10 of the sizing
# equation's clock), at most this many (a clock 1.6 x the equation's fills it)
EDGES_MAX = 16


def edge_counts(t, vsq, vdd: float, a: float, b: float, res: dict) -> dict:
    """The rising crossings of VDD/2 by VSQ in [a, b]: counted on the raw points (edges, method A)
    and as the number of ngspice meas RISE=k that found one (m2_edges, method B, from the run's
    m2_rise<k> figures, which are taken out of `res` with m2_edges_from), both up to EDGES_MAX.
    Measured again from a results record (no m2_edges_from: the log was read before), the
    recorded m2_edges stands."""
    up = measure.crossings(t, vsq, vdd / 2, True)
    n = int(np.count_nonzero((up >= a) & (up <= b)))
    out = {"edges": min(n, EDGES_MAX)}
    if res.pop("m2_edges_from", None) is not None:
        found = [k for k in range(1, EDGES_MAX + 1) if res.pop(f"m2_rise{k}", None) is not None]
        m2 = 0
        while m2 + 1 in found:
            m2 += 1
        out["m2_edges"] = m2
    return out


def wfg_measure(job: Job, res: dict) -> dict:
    w = waves(job)
    t = w["time"]
    p = job.params
    f_exp = f_guess(p["ib4"])
    tstop = p["tstop"]
    vdd = job.cond.vdd
    edges = edge_counts(t, w["vsq"], vdd, tstop - 6 / f_exp, tstop, res)
    try:
        m = measure.oscillation(t, w["vsq"], w["vtri"], tstop - 6 / f_exp, vdd / 2, min_periods=4)
    except measure.MeasureError as e:
        # a stopped oscillator: its edge count is measured, the clock's figures are not
        print(f"  {job.bench} {job.name} at {job.cond.label()}: {e}", file=sys.stderr)
        return {**edges, "error": str(e)}
    m.update(edges)
    k = t > tstop - 6 / f_exp
    m["mid_err"] = m["mid"] - vdd / 2
    m["idd"] = measure.tavg(t, -w["i(vdd)"], tstop - 6 / f_exp, tstop)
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


@dataclass
class Plan:
    """Runs of one suite: [(job, bench, condition key)] and the function that measures a run."""
    items: list
    measure: object


def run_plans(plans: list[Plan], label: str = "", timing: dict | None = None,
              failures: list | None = None) -> list[dict]:
    """Every run of several suites in one batch (the workers stay busy across suites), measured
    each by its own suite; per plan {bench: {condition key: figures}}. `timing`, when given, is
    filled with where the time went, per bench: {bench: {"runs", "sim_seconds" (wall),
    "cpu_seconds" (the simulator's own), "measure_seconds"}} (a run that continues another counts
    only its own part)."""
    items = [it for p in plans for it in p.items]
    how = {id(j): p.measure for p in plans for j, _, _ in p.items}
    res = iter(run_many([j for j, _, _ in items], lambda job, r: how[id(job)](job, r) if how[id(job)] else {},
                        label=label))
    outs = []
    for p in plans:
        out: dict = {}
        for (_, bench, key) in p.items:
            r = next(res)
            if r.get("_failed") and failures is not None:
                failures.append(f"{bench} at {key}: {r.get('error')}")
            if timing is not None:
                add_timing(timing, bench, r)
            out.setdefault(bench, {})[key] = _clean(r)
        outs.append(out)
    return outs


TIMING_KEYS = (("sim_seconds", "_seconds"), ("cpu_seconds", "_cpu_seconds"), ("measure_seconds", "_measure_seconds"))


def add_timing(timing: dict, bench: str, run: dict) -> None:
    """Add one run's time (the `_seconds`, `_cpu_seconds`, `_measure_seconds` of sim.run_one and
    sim.run_many's measurement) to `timing[bench]`."""
    t = timing.setdefault(bench, {"runs": 0, **{k: 0.0 for k, _ in TIMING_KEYS}})
    t["runs"] += 1
    for k, src in TIMING_KEYS:
        t[k] += float(run.get(src) or 0.0)


def rounded_timing(timing: dict) -> dict:
    """`timing` as results.json keeps it: seconds to 0.1 s."""
    return {b: {k: (round(v, 1) if isinstance(v, float) else v) for k, v in t.items()} for b, t in timing.items()}


def wfg_suite(nl: Netlists, conds: list[Cond], mc: list[Cond], sweeps: bool = True) -> dict:
    return run_plans([wfg_plan(nl, conds, mc, sweeps)], label="wfg")[0]


def wfg_points(conds: list[Cond], mc: list[Cond], sweeps: bool = True) -> list[tuple]:
    """The oscillator's runs: (bench, condition key, condition, IB3, IB4, run name, periods)."""
    pts = [("wfg_osc", c.label(), c, S.choices.ib3, ITUNE_NOM, "", 10) for c in conds]
    if sweeps:
        c0 = Cond()
        for ib3 in np.linspace(0.6, 1.4, 5) * S.choices.ib3:
            pts.append(("wfg_ib3", f"{c0.label()}/ib3={ib3 * 1e6:.2f}u", c0, float(ib3), ITUNE_NOM,
                        f"ib3_{ib3 * 1e9:.0f}n", 10))
        for ib4 in np.geomspace(ITUNE_LOW, ITUNE_NOM, 5):
            pts.append(("wfg_ib4", f"{c0.label()}/ib4={ib4 * 1e6:.3f}u", c0, S.choices.ib3, float(ib4),
                        f"ib4_{ib4 * 1e9:.0f}n", 6))
    pts += [("wfg_mc", c.label(), c, S.choices.ib3, ITUNE_NOM, "", 6) for c in mc]
    return pts


def wfg_plan(nl: Netlists, conds: list[Cond], mc: list[Cond], sweeps: bool = True) -> Plan:
    return Plan([(wfg_job(nl, c, ib3, ib4, name=name, periods=per), b, k)
                 for b, k, c, ib3, ib4, name, per in wfg_points(conds, mc, sweeps)], wfg_measure)


# ---------------------------------------------------------------- pump
def _steps(points, edge: float = 2e-9) -> list:
    """PWL of a piecewise-constant signal given as [(t, value), ...], 2 ns edges."""
    out = [(0.0, points[0][1])]
    cur = points[0][1]
    for t, v in points[1:]:
        out += [(t, cur), (t + edge, v)]
        cur = v
    return out


@dataclass
class PumpBench:
    """One pump transient: EN, load current and ITUNE as step lists [(t, value)].

    `after`, `t_from`: the bench is the bench `after` up to t_from (same stimuli, checked) and
    its own from there, so it does not simulate that part again: its run starts from the state
    of that bench's run at t_from and its waveforms are joined to that run's (sim.waves)."""
    name: str
    tstop: float
    en: list
    load: list
    itune: list
    f_clk: float  # sets the largest time step
    after: str | None = None
    t_from: float = 0.0
    code: int = TRIM_MID  # the trim code (the untrimmed mid code unless a bench trims)
    ramp: tuple = ()      # (t0, t1): the supply falls linearly from VDD to 0 V between them

    def stim(self, vdd: float) -> dict:
        en = _steps([(0, 0.0)] + [(t, v * vdd) for t, v in self.en])
        sup = [(0.0, vdd)]
        if self.ramp:
            t0, t1 = self.ramp
            sup = [(0.0, vdd), (t0, vdd), (t1, 0.0)]
            # EN is a CMOS input tied high: it follows the supply down (EN's level times the
            # supply's fraction, at every point of either)
            ts = sorted({t for t, _ in en} | {t0, t1})
            te, ve = zip(*en)
            ts_, vs_ = zip(*sup)
            en = [(t, float(np.interp(t, te, ve)) * float(np.interp(t, ts_, vs_)) / vdd) for t in ts]
        return {"en_pwl": en, "load_pwl": _steps(self.load), "itune_pwl": _steps(self.itune), "vdd_pwl": sup}

    def slow(self, t_from: float = 0.0) -> bool:
        """Does the run from t_from on go at the 200 kHz setting or below only (its ITUNE steps at
        or after t_from, and the one in effect there unless a step is at t_from itself)?"""
        own = [v for t, v in self.itune if t >= t_from]
        if not any(t == t_from for t, _ in self.itune):
            own += [v for t, v in self.itune if t < t_from][-1:]
        return max(own) <= ITUNE_LOW * (1 + 1e-9)

    def job(self, nl: Netlists, cond: Cond, after: Job | None = None) -> Job:
        p = {"netlist": str(nl.pump), "cell": "pump", "iref": S.iref, **trim_params(self.code, cond.vdd),
             "saves": doubler_meas.saves(switches(nl))}
        p.update(_tran_ctl(self.f_clk, self.tstop))
        t_from = self.t_from if after is not None else 0.0
        slow = self.slow(t_from)
        if slow:
            p["tmax"] = TMAX_SLOW
        return Job("pump_tran", cond, p, name=f"{self.name}_{nl.label}", stim=self.stim(cond.vdd),
                   after=after, t_from=t_from, weight=SLOW_WEIGHT if slow else 1.0,
                   meas=lambda t0: pump_meas2(self, nl, cond, t0))


def same_until(a: dict, b: dict, t_end: float) -> bool:
    """Do two sets of PWL stimuli agree at every time up to t_end?"""
    for k in a:
        pts = sorted({t for t, _ in a[k] + b.get(k, [(0.0, 0.0)]) if t <= t_end} | {t_end})
        va = np.interp(pts, *zip(*a[k]))
        vb = np.interp(pts, *zip(*b[k])) if k in b else None
        if vb is None or not np.allclose(va, vb, rtol=0, atol=1e-15):
            return False
    return True


F_NOM, F_LOW = S.targets.f_nom, S.targets.f_min
# the 2 MHz start-up (soft start included) is over by then at every corner: t90 is up to ~9.6 us
# after extraction (ss/-40 C/1.62 V, enable at 1 us), and VOUT needs a few clock periods more to
# settle; at 9 us the ss/-40 C runs were still at 2.8 V and finished their start-up at 200 kHz, so
# the 200 kHz window saw the tail of the start-up as ripple (47.7 mV per period against 32.5 mV
# settled, schematic, ss/-40 C/1.8 V)
T_STEP = 14e-6
# the tuning bench's step from the top to the bottom of the ITUNE range: 2.5 us at the top
# (~10 periods at 4-5 MHz; the first threshold crossing after the step ends the one mixed period)
T_TUNE = T_STEP + 2.5e-6
T_START = 17e-6
T_LOAD = 10e-6  # the load bench's 0 -> 5 uA step
T_RAMP = 15e-6  # the supply-ramp bench: VDD from its value to 0 V from here, in 10 us
RECOVER_BAND = 5e-3  # recovered: VOUT within its settled ripple envelope +/- 5 mV


def pump_benches(form: str) -> list[PumpBench]:
    """The pump benches. form 'ci' is the short form, 'signoff' adds the long ones. A bench that
    begins as the start-up bench does continues that run (`after`) instead of simulating it again."""
    nom = [(0, ITUNE_NOM)]
    b = [
        # 17 us: at ss/125 C/1.62 V after extraction VOUT settles ~12 us; the steady window is the last 3 us
        PumpBench("start", T_START, [(T_EN, 1)], [(0, ILOAD)], nom, F_NOM),
        # 200 kHz: the start-up at the 2 MHz setting, then tune down and scale the load; steady state
        PumpBench("200k", T_STEP + 31e-6, [(T_EN, 1)], [(0, ILOAD), (T_STEP, ILOAD_200K)],
                  [(0, ITUNE_NOM), (T_STEP, ITUNE_LOW)], F_LOW, after="start", t_from=T_STEP),
        # 200 kHz with the brief's 5 uA load: VOUT falls by ~1 V (R_out = 1/(2 f Cfly) ~200 kohm)
        # with the output time constant of the 200 kHz setting (~6 us: the error shrinks ~0.42x a
        # period), so 36 us of settling to < 1 mV, then the 14 us window
        PumpBench("200k_5u", T_STEP + 50e-6, [(T_EN, 1)], [(0, ILOAD)], [(0, ITUNE_NOM), (T_STEP, ITUNE_LOW)],
                  F_LOW, after="start", t_from=T_STEP),
        # the ends of the ITUNE range: from the settled start-up (T_STEP), the top end for 2.5 us,
        # then the bottom end with the load scaled. It used to start cold at the top of the range
        # (11 us at 2.2x the clock, the most expensive part of the CI set after extraction): the
        # clock figures agree within 0.03 %; that cold start's stress was 1.2 mV above the nominal
        # cold start's (ff/-40 C/1.98 V, at the enable edge of the bias) and the bench's highest
        # VOUT differed by up to 4.2 mV (a figure no row or report reads)
        PumpBench("tune", T_TUNE + 27e-6, [(T_EN, 1)], [(0, ILOAD), (T_TUNE, ILOAD_200K)],
                  [(0, ITUNE_NOM), (T_STEP, ITUNE_MAX), (T_TUNE, ITUNE_MIN)], 0.6 * F_LOW,
                  after="start", t_from=T_STEP),
        # load steps 0 -> 5 uA -> 0 and 0 -> 1 uA -> 0, after a cold start unloaded (a start of its
        # own: the start-up bench runs at 5 uA). Not from a settled state: unloaded, VOUT still
        # creeps up at 9-10 us (~4.6 mV/us at tt), and the droop is measured from there; started
        # from the start-up bench's settled 5 uA state and unloaded for 3 us, the droop read
        # 5-6 mV different, as the unloaded level is not settled either way
        PumpBench("load", T_LOAD + 11e-6, [(T_EN, 1)], [(0, 0.0), (T_LOAD, ILOAD), (T_LOAD + 4e-6, 0.0),
                                                        (T_LOAD + 7e-6, 1e-6), (T_LOAD + 10e-6, 0.0)], nom, F_NOM),
    ]
    # the supply ramping down to 0 V in 10 us from the settled start-up, EN tied to it, the load on
    # (VOUT, charged to ~2 VDD, comes down through the switches and the load)
    b.append(PumpBench("ramp", T_RAMP + 14e-6, [(T_EN, 1)], [(0, ILOAD)], nom, F_NOM, after="start",
                       t_from=T_RAMP, ramp=(T_RAMP, T_RAMP + 10e-6)))
    if form == "ci":
        # enable toggling, short form: off before VOUT decays, a 0.6 us pulse, a last enable
        b.append(PumpBench("toggle", 21e-6, [(T_EN, 1), (9e-6, 0), (10e-6, 1), (10.6e-6, 0), (11e-6, 1)],
                           [(0, ILOAD)], nom, F_NOM, after="start", t_from=9e-6))
    else:
        b.append(PumpBench("toggle", 33e-6, [(T_EN, 1), (7e-6, 0), (9e-6, 1), (13e-6, 0), (13.5e-6, 1),
                                             (14e-6, 0), (14.3e-6, 1), (16e-6, 0), (16.1e-6, 1),
                                             (16.6e-6, 0), (21e-6, 1)], [(0, ILOAD)], nom, F_NOM,
                           after="start", t_from=7e-6))
        # cold start at the 200 kHz setting (stress; the soft start scales with ITUNE)
        b.append(PumpBench("200k_cold", 110e-6, [(T_EN, 1)], [(0, ILOAD_200K)], [(0, ITUNE_LOW)], F_LOW))
    return b


def pump_meas2(b: PumpBench, nl: Netlists, cond: Cond, t0: float) -> str:
    """Method B of the pump's figures (twomethod.py): ngspice's meas over the windows that
    pump_measure_factory uses; the clock from the triangle inside the pump; the supply current
    as the charge returned through VSS plus the load's."""
    c = twomethod.Ctl(t0)
    vdd = cond.vdd
    tstop = b.tstop
    vsq, vtri = nl.vsq, nl.vtri
    T = c.t

    def f_low(itune):
        return f_guess(itune)

    def steady(window):
        a = tstop - window
        ck = twomethod.clock(c, vsq, vtri, a, window, f_low(b.itune[-1][1]), vdd)
        twomethod.clock_figs(c, ck, vdd)
        a2 = twomethod.whole_periods(c, ck["per"], a, tstop)
        if b.name == "start" and len(switches(nl)) == 4 and len(plates(nl)) == 2:
            twomethod.backward_charges(c, switches(nl), a2, tstop, ck["per"])
            twomethod.dead_times(c, switches(nl), plates(nl), vdd, a2, tstop)
        c.out("vout", c.meas("vmin", f"MIN v(vout) FROM={T(a)} TO={c.t_end(tstop, tstop)}"))
        lp = c.let("lp", f"{T(tstop)} - {ck['per']}")
        c.out("ripple", c.meas("pp", f"PP v(vout) FROM=$&{lp} TO={c.t_end(tstop, tstop)}"))
        mean = c.meas("vmean", f"AVG v(vout) FROM=$&{a2} TO={T(tstop)}")
        qs = c.meas("qss", f"INTEG i(vmss) FROM=$&{a2} TO={T(tstop)}")
        ql = c.meas("qld", f"INTEG i(vmld) FROM=$&{a2} TO={T(tstop)}")
        c.out("i_active", f"({qs} - {ql})/({T(tstop)} - {a2})")
        for pin in ("iref", "itune"):
            c.out(f"{pin}_headroom", f"{vdd:.9g} - " + c.meas(pin, f"AVG v({pin}) FROM=$&{a2} TO={T(tstop)}"))
        c.out("vpp_ratio", f"m2_vpp/{2 * S.iref * S.r_eff:.9g}")
        c.out("f_ratio", f"m2_freq/{S.f_for(b.itune[-1][1], layout=nl.extracted):.9g}")
        return mean

    def t90_from(level_of, t_en):
        v90 = c.let("v90", f"0.9*{level_of}")
        return c.meas("t90", f"WHEN v(vout)=$&{v90} RISE=1 TD={T(t_en)}")

    if b.name == "start":
        mean = steady(3e-6)
        c.out("t90", f"{t90_from(mean, T_EN)} - {T(T_EN)}")
        c.out("overshoot", c.meas("vmax", f"MAX v(vout) FROM={T(T_EN)} TO={c.t_end(tstop, tstop)}") + f" - {mean}")
        c.out("vout_disabled", c.meas("voff", f"AVG v(vout) FROM={T(T_EN - 0.2e-6)} TO={T(T_EN)}"))
    elif b.name in ("200k", "200k_5u", "200k_cold"):
        steady(14e-6)
    elif b.name == "tune":
        hi = twomethod.clock(c, vsq, vtri, T_TUNE - 2e-6, 2e-6, f_low(ITUNE_MAX), vdd)
        twomethod.clock_figs(c, hi, vdd, "_max", figs=("freq",))
        lo = twomethod.clock(c, vsq, vtri, tstop - 22e-6, 22e-6, f_low(ITUNE_MIN), vdd)
        twomethod.clock_figs(c, lo, vdd, "_min", figs=("freq", "mid_err"))
    elif b.name == "toggle":
        t_last = _last_en(b)
        fin = c.meas("vfin", f"AVG v(vout) FROM={T(tstop - 2e-6)} TO={T(tstop)}")
        c.out("vout_final", fin)
        c.out("t90_last", f"{t90_from(fin, t_last)} - {T(t_last)}")
    elif b.name == "load":
        t1 = T_LOAD
        n = int(2e-6 * F_NOM * 0.9)
        e5 = t1 + 4e-6 - n / F_NOM  # the settled 5 uA window [e5, t1 + 4 us]
        pre = c.meas("pre", f"AVG v(vout) FROM={T(t1 - 1e-6)} TO={T(t1)}")
        c.out("droop", f"{pre} - " + c.meas("dmin", f"MIN v(vout) FROM={T(t1)} TO={c.t_end(t1 + 4e-6, tstop)}"))
        c.out("vout_5u", c.meas("v5", f"MIN v(vout) FROM={T(e5)} TO={c.t_end(t1 + 4e-6, tstop)}"))
        ck = twomethod.clock(c, vsq, vtri, t1 + 2e-6, 2e-6, f_low(ITUNE_NOM), vdd)
        lp = c.let("lp", f"{T(t1 + 4e-6)} - {ck['per']}")
        rip = c.meas("pp5", f"PP v(vout) FROM=$&{lp} TO={c.t_end(t1 + 4e-6, tstop)}")
        c.out("ripple_5u", rip)
        # recovery: the last crossing of the settled window's envelope widened by RECOVER_BAND
        # after the step (0 if VOUT never leaves it)
        mn5 = c.meas("mn5", f"MIN v(vout) FROM={T(e5)} TO={c.t_end(t1 + 4e-6, tstop)}")
        mx5 = c.meas("mx5", f"MAX v(vout) FROM={T(e5)} TO={c.t_end(t1 + 4e-6, tstop)}")
        lo = c.let("lo", f"{mn5} - {RECOVER_BAND}")
        hi = c.let("hi", f"{mx5} + {RECOVER_BAND}")
        xl = c.let("xl", T(t1))
        xh = c.let("xh", T(t1))
        c.lines.append(f"meas tran {xl} WHEN v(vout)=$&{lo} CROSS=LAST FROM={T(t1)} TO={T(t1 + 4e-6)}")
        c.lines.append(f"meas tran {xh} WHEN v(vout)=$&{hi} CROSS=LAST FROM={T(t1)} TO={T(t1 + 4e-6)}")
        c.out("t_recover", f"({xl} gt {xh} ? {xl} : {xh}) - {T(t1)}")
        c.out("overshoot_unload", c.meas("mxu", f"MAX v(vout) FROM={T(t1 + 4e-6)} TO={c.t_end(t1 + 7e-6, tstop)}") + f" - {mx5}")
        c.out("droop_1u", c.meas("pre1", f"AVG v(vout) FROM={T(t1 + 6e-6)} TO={T(t1 + 7e-6)}") + " - "
              + c.meas("min1", f"MIN v(vout) FROM={T(t1 + 7e-6)} TO={c.t_end(t1 + 10e-6, tstop)}"))
    return c.text()


def _last_en(b: PumpBench) -> float:
    return max(t for t, v in b.en if v)


def stress_figures(devs, w: dict) -> dict:
    """Oxide stress of one run: method A (held >= STRESS_DWELL, and the sub-dwell peak) and
    method B (twomethod.py), with B's level at the device and pair that A named."""
    m = {}
    st = measure.stress(devs, w, dwell=STRESS_DWELL)
    m["stress"] = st["vmax"]
    m["stress_at"] = f"{st['device']}:{st['pair']}@{st['t'] * 1e6:.3f}us"
    # method B of the stress (twomethod.py): the exact window minimum on the simulator's points,
    # its worst, and its level at the device and pair that method A named
    b2 = twomethod.stress_exact(devs, w, STRESS_DWELL)
    m["m2_stress"] = b2["vmax"]
    m["m2_stress_at"] = f"{b2['device']}:{b2['pair']}@{b2['t'] * 1e6:.3f}us"
    m["m2_stress_named"] = twomethod.stress_at(devs, w, STRESS_DWELL, m["stress_at"])
    pk = measure.stress(devs, w, dwell=0.0)
    m["stress_peak"] = pk["vmax"]
    m["stress_peak_at"] = f"{pk['device']}:{pk['pair']}@{pk['t'] * 1e6:.3f}us"
    return m


def pump_measure_factory(nl: Netlists, benches_by_name: dict, stress: bool = True):
    """The measurement (method A, plus method B of the stress) of the pump runs; stress=False
    leaves the stress figures out (measfaults.py measures runs again for other figures)."""
    devs = _devs(nl)
    sws = switches(nl)
    pls = plates(nl)

    def meas(job: Job, res: dict) -> dict:
        w = waves(job)
        t = w["time"]
        vdd = job.cond.vdd
        b = benches_by_name[job.name.removesuffix(f"_{nl.label}")]
        tstop = b.tstop
        vout = w["vout"]
        m = {}
        if stress:
            m.update(stress_figures(devs, w))

        m["vout_max"] = float(vout.max())
        itot = -(w["i(vdd)"] + w["i(vddi)"])

        def clock(a, bnd, _f=None):
            # one full period suffices in a deterministic simulation (no noise to average)
            sq = measure.oscillation(t[t <= bnd], w[nl.vsq][t <= bnd], w[nl.vtri][t <= bnd], a, vdd / 2,
                                     min_periods=1)
            return sq

        def switch_charges(a2: float, n: int) -> dict:
            """Per clock period, the charge each doubler switch passes forward and backward, and the
            largest backward charge of the NMOS (q_back) and of the PMOS switches (q_back_mp)."""
            out = {}
            missing = [n for n, *_ in doubler_meas.SWITCHES if n not in sws] + [f"plate {k}" for k in (1, 2) if k not in pls]
            if missing:
                return {"switch_error": f"the netlist has no doubler {', '.join(missing)}"}
            for sw, fs in sws.items():
                if not all(f.vector in w for f in fs):
                    return {"switch_error": f"the run saved no drain current of doubler switch {sw}"}
                qf, qb = doubler_meas.charges(t, doubler_meas.switch_current(w, fs), a2, tstop, n)
                out[f"q_fwd_{sw.lower()}"], out[f"q_back_{sw.lower()}"] = qf, qb
            out["q_back"] = max(out["q_back_mn1"], out["q_back_mn2"])
            out["q_back_mp"] = max(out["q_back_mp1"], out["q_back_mp2"])
            try:
                out.update(doubler_meas.dead_times(t, w, sws, pls, vdd, a2, tstop))
            except ValueError as e:  # the dead times alone are missing then (the row reads them)
                out["dead_time_error"] = str(e)
            return out

        def steady(window):
            a = tstop - window
            sq = clock(a, tstop, None)
            n = max(1, int((tstop - a) * sq["freq"]))
            a2 = tstop - n / sq["freq"]  # whole clock periods
            vs = measure.window_vals(t, vout, a2, tstop)
            if b.name == "start":  # the doubler's switches: the start-up bench's steady window (rows q_back, dead_time)
                m.update(switch_charges(a2, n))
            return sq, {"freq": sq["freq"], "mid_err": sq["mid"] - vdd / 2, "duty": sq["duty"],
                        "vout": float(vs.min()), "vout_mean": measure.tavg(t, vout, a2, tstop),
                        "ripple": measure.ripple(t, vout, a2, tstop, sq["freq"]),
                        "i_active": measure.tavg(t, itot, a2, tstop), "vpp": sq["vpp"],
                        # settling left in the window: mean VOUT of its last period minus its first
                        "vout_drift": measure.tavg(t, vout, tstop - 1 / sq["freq"], tstop)
                        - measure.tavg(t, vout, a2, a2 + 1 / sq["freq"]),
                        # headroom the external reference sources need: VDD - pin voltage
                        "iref_headroom": vdd - measure.tavg(t, w["iref"], a2, tstop),
                        "itune_headroom": vdd - measure.tavg(t, w["itune"], a2, tstop),
                        # the sizing relations at the pump's own operating point: Vpp against
                        # 2*IB3*R_eff (IB3 = IREF) and f against f(IB4 = ITUNE), with the layout
                        # terms of the equation on an extracted netlist
                        "vpp_ratio": sq["vpp"] / (2 * S.iref * S.r_eff),
                        "f_ratio": sq["freq"] / S.f_for(b.itune[-1][1], layout=nl.extracted)}

        # each group of figures is measured on its own: one that cannot be measured is
        # reported missing (and fails its row) without hiding the others
        def group(fn):
            try:
                m.update(fn())
            except measure.MeasureError as e:
                m.setdefault("error", str(e))

        if b.name == "start":
            def start():
                _, st = steady(3e-6)
                final = st["vout_mean"]
                up = measure.crossings(t, vout, 0.9 * final, True)
                up = up[up > T_EN]
                st["t90"] = float(up[0] - T_EN) if len(up) else float("nan")
                st["overshoot"] = float(vout[t > T_EN].max() - final)
                # where a disabled VOUT sits with the load on (the start-up begins there)
                st["vout_disabled"] = measure.tavg(t, vout, T_EN - 0.2e-6, T_EN)
                return st
            group(start)
        elif b.name in ("200k", "200k_5u", "200k_cold"):
            group(lambda: steady(14e-6)[1])
        elif b.name == "tune":
            group(lambda: {"freq_max": clock(T_TUNE - 2e-6, T_TUNE)["freq"]})

            def low():
                lo = clock(tstop - 22e-6, tstop)
                return {"freq_min": lo["freq"], "mid_err_min": lo["mid"] - vdd / 2}
            group(low)
        elif b.name == "toggle":
            def tog():
                t_last = _last_en(b)
                final = measure.tavg(t, vout, tstop - 2e-6, tstop)
                up = measure.crossings(t, vout, 0.9 * final, True)
                up = up[up > t_last]
                ends = [tt for tt, v in b.en if not v]
                return {"vout_final": final, "t90_last": float(up[0] - t_last) if len(up) else float("nan"),
                        "vout_before_first_off": measure.tavg(t, vout, ends[0] - 0.5e-6, ends[0])}
            group(tog)
        elif b.name == "load":
            def load():
                t1 = T_LOAD  # 0 -> 5 uA; 5 uA -> 0 at t1 + 4 us; 0 -> 1 uA at t1 + 7 us; -> 0 at t1 + 10 us
                r = {}
                pre = measure.tavg(t, vout, t1 - 1e-6, t1)
                during = measure.window_vals(t, vout, t1, t1 + 4e-6)
                r["droop"] = float(pre - during.min())
                n = int(2e-6 * F_NOM * 0.9)
                end5 = measure.window_vals(t, vout, t1 + 4e-6 - n / F_NOM, t1 + 4e-6)
                r["vout_5u"] = float(end5.min())
                f5 = clock(t1 + 2e-6, t1 + 4e-6)["freq"]
                r["ripple_5u"] = measure.ripple(t, vout, t1 + 4e-6 - int(2e-6 * f5) / f5, t1 + 4e-6, f5)
                tt, vv = t[(t >= t1) & (t <= t1 + 4e-6)], during
                # settling after the step: the last time VOUT is outside the settled window's
                # envelope (its min and max) widened by RECOVER_BAND. (It used to be a band of
                # max(10 mV, ripple) around the settled window's median: the ripple is a sawtooth
                # whose median sits ~12 mV below its mean, so the peaks grazed that band's edge
                # and the figure moved by 1.3 us with median against mean.)
                bad = np.nonzero((vv < end5.min() - RECOVER_BAND) | (vv > end5.max() + RECOVER_BAND))[0]
                r["t_recover"] = float(tt[bad[-1]] - t1) if len(bad) else 0.0
                r["overshoot_unload"] = float(measure.window_vals(t, vout, t1 + 4e-6, t1 + 7e-6).max() - end5.max())
                r["droop_1u"] = float(measure.tavg(t, vout, t1 + 6e-6, t1 + 7e-6)
                                      - measure.window_vals(t, vout, t1 + 7e-6, t1 + 10e-6).min())
                return r
            group(load)
        return m

    return meas


def _devs(nl: Netlists):
    subs = spicenet.parse_file(nl.pump)
    return spicenet.flatten(subs, "pump", "xdut", PUMP_PORTS)


_SWITCHES: dict = {}


def switches(nl: Netlists) -> dict:
    """The doubler's switches in the pump netlist (doubler_meas.find), read once per netlist file."""
    p = Path(nl.pump)
    key = (str(p.resolve()), p.stat().st_mtime_ns if p.exists() else None)
    if key not in _SWITCHES:
        devs = _devs(nl)
        _SWITCHES[key] = (doubler_meas.find(devs), doubler_meas.plates(devs))
    return _SWITCHES[key][0]


def plates(nl: Netlists) -> dict:
    """The flying capacitors' plate and top nodes (doubler_meas.plates), read once per netlist file."""
    switches(nl)
    p = Path(nl.pump)
    return _SWITCHES[(str(p.resolve()), p.stat().st_mtime_ns if p.exists() else None)][1]


LAYOUT_JSON = BUILD / "layout" / "pump_layout.json"
# until a layout exists: a deep n-well of 20 x 15 um around MN1/MN2 (estimate)
DNW_ESTIMATE = {"dnw_area_um2": 300.0, "dnw_perim_um": 70.0}


def dnw_geometry() -> dict:
    """Deep n-well area/perimeter from the layout (build/layout/pump_layout.json) if it exists."""
    import json
    if LAYOUT_JSON.exists():
        d = json.loads(LAYOUT_JSON.read_text())
        # the outer outline (deep n-well plus its n-well ring) bounds the junction to the substrate
        if "dnw_outer_area_um2" in d:
            return {"dnw_area_um2": d["dnw_outer_area_um2"], "dnw_perim_um": d["dnw_outer_perim_um"],
                    "source": "layout"}
        if "dnw_area_um2" in d:
            return {"dnw_area_um2": d["dnw_area_um2"], "dnw_perim_um": d["dnw_perim_um"], "source": "layout"}
    return dict(DNW_ESTIMATE, source="estimate")


# the disabled current is held at both ends of the code: all ones switches every DAC bit onto IB4
# (the units' off-state leakage then reaches VSS through the IB4 pull-down), all zeros leaves the
# bit nodes floating; EN low must turn every branch off with any code
OFF_CODES = (TRIM_MAX, 0)


def pump_off_job(nl: Netlists, cond: Cond, code: int = TRIM_MAX) -> Job:
    g = dnw_geometry()
    return Job("pump_off", cond, {"netlist": str(nl.dc), "cell": "pump", "iref": S.iref,
                                  "itune": ITUNE_NOM, "dnw_area": g["dnw_area_um2"],
                                  "dnw_perim": g["dnw_perim_um"], **trim_params(code, cond.vdd)},
               name=f"off_{nl.label}" if code == TRIM_MAX else f"off{code}_{nl.label}")


def pump_suite(nl: Netlists, conds: list[Cond], form: str = "ci", only: tuple | None = None,
               off: bool = True) -> dict:
    return run_plans([pump_plan(nl, conds, form, only, off)], label=f"pump {nl.label}")[0]


def pump_plan(nl: Netlists, conds: list[Cond], form: str = "ci", only: tuple | None = None,
              off: bool = True) -> Plan:
    every = {b.name: b for b in pump_benches(form)}
    bl = [b for b in every.values() if only is None or b.name in only]
    # a bench that continues another needs that one's run (run and reported too)
    bl += [every[b.after] for b in list(bl) if b.after and every[b.after] not in bl]
    by_name = {b.name: b for b in bl}
    jobs, keys = [], []
    for c in conds:
        mine: dict = {}
        for b in sorted(bl, key=lambda b: b.after is not None):
            parent = None
            if b.after:
                pb = by_name[b.after]
                if not same_until(pb.stim(c.vdd), b.stim(c.vdd), b.t_from):
                    raise ValueError(f"bench {b.name}: its stimuli differ from {pb.name}'s before "
                                     f"{b.t_from * 1e6:g} us, so it cannot continue that run")
                parent = mine[pb.name]
            mine[b.name] = b.job(nl, c, after=parent)
            jobs.append(mine[b.name])
            keys.append((f"pump_{b.name}", c.label()))
    if off:  # the disabled-current operating points, in the same batch (they keep a CPU busy at the end)
        for c in conds:
            for code in OFF_CODES:
                jobs.append(pump_off_job(nl, c, code))
                keys.append(("pump_off" if code == TRIM_MAX else f"pump_off_c{code}", c.label()))
    tran = pump_measure_factory(nl, by_name)

    def meas(job, res):
        return {} if job.bench == "pump_off" else tran(job, res)
    return Plan([(j, b, k) for j, (b, k) in zip(jobs, keys)], meas)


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
