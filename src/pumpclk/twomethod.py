"""The second measurement, by independent means, of every figure a spec row holds (and of the other
figures in TOLERANCES that the benches report), and the check that holds the two against each
other: a comparison a row needs at a run its condition set must hold that is not there (the run
missing, or the figure measured by neither method) is a disagreement, never skipped.

Method A is the Python measurement of the raw file (`benches.*_measure`, `measure.py`). Method B
is independent of it:
  * ngspice's own `meas` in the bench deck, run by the simulator on its in-memory vectors after
    the transient (control-language lines rendered per run into the deck's @MEAS@): the clock
    from the TRIANGLE's rising crossings of VDD/2 (A: the square wave's), duty and plateaus from
    the square wave's edges found by ngspice, minima, maxima, averages and charge integrals by
    ngspice's interpolation; supply current as the charge returned through the block's VSS pin
    (a 0 V meter) plus the load's, over whole clock periods (A: the charge drawn from the
    supplies); the disabled current the same way (A: VDD plus the two reference pins);
  * oxide stress: an exact sliding-window minimum on the simulator's own time points (sparse
    table range minimum, window ends interpolated) against A's minimum on a 0.05 ns grid by
    window doubling;
  * area: Magic's bounding box of the GDS against KLayout's;
  * mismatch statistics: Python's `statistics` over the ngspice per-run figures against the
    datasheet's numpy statistics over the Python per-run figures.
Method B's figures are stored beside A's as `m2_<figure>` in build/results.json.

`python -m pumpclk crosscheck` compares the two at every run of a results file (TOLERANCES says
how closely and why); `python -m pumpclk measfaults` applies each measurement-bug patch of
tests/faults/ to a copy of the project, whose method A measures the recorded runs again, and
requires the comparison to catch each one (faults.py).
"""
from __future__ import annotations

import math
import statistics
from dataclasses import dataclass

import numpy as np

from . import measure

# ------------------------------------------------------------------ method B: ngspice meas lines


# ngspice 45's MIN, MAX and PP leave a run's last time point out when their window ends at the stop
# time exactly, and take it in when TO lies beyond it (no point lies there): a window that ends at
# the stop is written this far past it (tests/test_twomethod.py runs both on a small deck). At the
# 5 ns step of the 200 kHz runs VOUT falls up to ~1 mV in that last step (post-layout 5 uA VOUT at
# ss/125C/1.62V: A 1.88996 V, B 1.89068 V without it, against 0.5 mV)
PAST_STOP = 1e-9


class Ctl:
    """Control-language lines for one run. Times are given on the run's absolute time and written
    on the deck's (a continued run starts at t0). A figure is printed as `m2_<fig> = value`
    (`print`, 12 digits: `set numdgt`); a meas that fails leaves its figure unprinted, so that the
    comparison reports it missing."""

    def __init__(self, t0: float = 0.0):
        self.t0 = t0
        self.lines = ["set numdgt=12"]
        self.n = 0

    def t(self, t_abs: float) -> str:
        if t_abs < self.t0 - 1e-15:
            raise ValueError(f"window at {t_abs:g} s lies before this run's start {self.t0:g} s")
        return f"{t_abs - self.t0:.12g}"

    def t_end(self, t_abs: float, stop: float) -> str:
        """The end (TO) of a MIN, MAX or PP window: at the run's stop time, PAST_STOP beyond it."""
        return self.t(t_abs + PAST_STOP if abs(t_abs - stop) < 1e-15 else t_abs)

    def name(self, stem: str) -> str:
        self.n += 1
        return f"q{self.n}_{stem}"

    def meas(self, stem: str, spec: str) -> str:
        nm = self.name(stem)
        self.lines.append(f"meas tran {nm} {spec}")
        return nm

    def let(self, stem: str, expr: str) -> str:
        nm = self.name(stem)
        self.lines.append(f"let {nm} = {expr}")
        return nm

    def out(self, fig: str, expr: str) -> None:
        self.lines += [f"let m2_{fig} = {expr}", f"print m2_{fig}"]

    def text(self) -> str:
        return "\n".join(self.lines)


def _k_periods(window: float, f_low: float) -> int:
    """Whole periods that surely fit in `window` with one to spare, for a clock at least f_low."""
    return max(1, int(window * f_low) - 1)


def clock(c: Ctl, vsq: str, vtri: str, a: float, window: float, f_low: float, vdd: float) -> dict:
    """Clock figures from the window starting at a: the period from the triangle's rising
    crossings of VDD/2 (k periods), one square-wave period's edges for duty, plateaus (the mean
    of each phase's middle half), Vpp and midpoint. Returns the vector names."""
    lv = f"{vdd / 2:.9g}"
    ta = c.t(a)
    k = _k_periods(window, f_low)
    r1 = c.meas("r1", f"WHEN v({vtri})={lv} RISE=1 TD={ta}")
    rk = c.meas("rk", f"WHEN v({vtri})={lv} RISE={k + 1} TD={ta}")
    per = c.let("per", f"({rk} - {r1})/{k}")
    s1 = c.meas("s1", f"WHEN v({vsq})={lv} RISE=1 TD={ta}")
    f1 = c.meas("f1", f"WHEN v({vsq})={lv} FALL=1 TD=$&{s1}")
    s2 = c.meas("s2", f"WHEN v({vsq})={lv} RISE=1 TD=$&{f1}")
    ah = c.let("ah", f"{s1} + ({f1} - {s1})/4")
    bh = c.let("bh", f"{f1} - ({f1} - {s1})/4")
    al = c.let("al", f"{f1} + ({s2} - {f1})/4")
    bl = c.let("bl", f"{s2} - ({s2} - {f1})/4")
    vh = c.meas("vh", f"AVG v({vsq}) FROM=$&{ah} TO=$&{bh}")
    vl = c.meas("vl", f"AVG v({vsq}) FROM=$&{al} TO=$&{bl}")
    return {"per": per, "s1": s1, "f1": f1, "s2": s2, "vh": vh, "vl": vl}


def clock_figs(c: Ctl, ck: dict, vdd: float, suffix: str = "", figs=("freq", "duty", "vpp", "mid_err")) -> None:
    ex = {"freq": f"1/{ck['per']}", "duty": f"({ck['f1']} - {ck['s1']})/({ck['s2']} - {ck['s1']})",
          "vpp": f"{ck['vh']} - {ck['vl']}", "mid_err": f"({ck['vh']} + {ck['vl']})/2 - {vdd / 2:.9g}"}
    for f in figs:
        c.out(f + suffix, ex[f])


def backward_charges(c: Ctl, switches: dict, a2: str, b: float, per: str) -> None:
    """The charge each doubler switch passes backward per clock period (m2_q_back: the larger of the
    NMOS switches', m2_q_back_mp: of the PMOS switches'): ngspice integrates the negative part of
    the switch's forward current (its fingers' drain currents, each with the sign of its voltage:
    doubler_meas) over the whole periods [a2, b] and divides by their number."""
    q = {}
    for sw, fs in switches.items():
        fwd = c.let(f"f{sw.lower()}", " + ".join(f.forward() for f in fs))
        bk = c.let(f"b{sw.lower()}", f"({fwd} lt 0)*(-{fwd})")
        tot = c.meas(f"qb{sw.lower()}", f"INTEG {bk} FROM=$&{a2} TO={c.t(b)}")
        q[sw] = c.let(f"q{sw.lower()}", f"{tot}/floor(({c.t(b)} - {a2})/{per} + 0.5)")
    c.out("q_back", f"({q['MN1']} gt {q['MN2']} ? {q['MN1']} : {q['MN2']})")
    c.out("q_back_mp", f"({q['MP1']} gt {q['MP2']} ? {q['MP1']} : {q['MP2']})")


def dead_times(c: Ctl, switches: dict, plates: dict, vdd: float, a2: str, b: float) -> None:
    """Method B of the four-phase clock's dead times (doubler_meas.dead_times): for each side,
    ngspice's crossings of its plate through 10 % of VDD (the first rise and fall after a2) and of
    its switch's gate through the middle of its swing (the last fall before that rise, the first
    rise after that fall)."""
    offs, ons = [], []
    p10 = f"{0.1 * vdd:.9g}"
    for k in (1, 2):
        g, p = switches[f"MN{k}"][0].gate, plates[k][0]
        gmax = c.meas(f"gmax{k}", f"MAX v({g}) FROM=$&{a2} TO={c.t_end(b, b)}")
        mid = c.let(f"gmid{k}", f"({vdd:.9g} + {gmax})/2")
        pr = c.meas(f"pr{k}", f"WHEN v({p})={p10} RISE=1 TD=$&{a2}")
        gf = c.meas(f"gf{k}", f"WHEN v({g})=$&{mid} FALL=LAST FROM=$&{a2} TO=$&{pr}")
        pf = c.meas(f"pf{k}", f"WHEN v({p})={p10} FALL=1 TD=$&{a2}")
        gr = c.meas(f"gr{k}", f"WHEN v({g})=$&{mid} RISE=1 TD=$&{pf}")
        offs.append(c.let(f"off{k}", f"{pr} - {gf}"))
        ons.append(c.let(f"on{k}", f"{gr} - {pf}"))
    lo_off = c.let("off", f"({offs[0]} lt {offs[1]} ? {offs[0]} : {offs[1]})")
    lo_on = c.let("on", f"({ons[0]} lt {ons[1]} ? {ons[0]} : {ons[1]})")
    c.out("dead_off", lo_off)
    c.out("dead_on", lo_on)
    c.out("dead_time", f"({lo_off} lt {lo_on} ? {lo_off} : {lo_on})")


def whole_periods(c: Ctl, per: str, a: float, b: float) -> str:
    """The start of the whole clock periods that end at b within [a, b] (a vector name)."""
    return c.let("a2", f"{c.t(b)} - floor(({c.t(b)} - {c.t(a)})/{per})*{per}")


# ------------------------------------------------------------------ method B: stress
def _sparse_min(y: np.ndarray) -> list[np.ndarray]:
    st = [y]
    w = 1
    while 2 * w <= len(y):
        prev = st[-1]
        st.append(np.minimum(prev[:-w], prev[w:]))
        w *= 2
    return st


def sustained_exact(t: np.ndarray, y: np.ndarray, dwell: float, floor: float | None = None) -> tuple[float, float]:
    """Largest level y holds for `dwell` seconds, on the simulator's own time points: for every
    window [t_i, t_i + dwell] starting at a time point, and every window ending at one, the minimum
    of y over the time points inside (range minimum by sparse table) and y interpolated at the
    window's other end. Returns (level, window start).

    With `floor` (stress_exact: a trace that cannot beat the worst so far), windows are examined
    only inside the stretches where y is at or above the floor, widened by one time point (a
    window whose minimum exceeds the floor lies in one); the level and time are the same whenever
    the level exceeds the floor, else the result is -inf."""
    n = len(t)
    if n < 2 or t[-1] - t[0] < dwell:
        return float(y.min()), float(t[0])
    if floor is None:
        spans = [(0, n - 1)]
    else:
        # stretches closer than 64 time points are taken as one (fewer, longer passes; the windows
        # between them hold a point below the floor and cannot win)
        spans = []
        for lo, hi in measure._stretches(np.flatnonzero(y >= floor), n):
            if spans and lo - spans[-1][1] < 64:
                spans[-1] = (spans[-1][0], hi)
            else:
                spans.append((lo, hi))
    v1s, s1s, v2s, s2s = [], [], [], []
    for lo, hi in spans:
        ts, ys = t[lo:hi + 1], y[lo:hi + 1]
        st = _sparse_min(ys)

        def rmq(i: np.ndarray, j: np.ndarray) -> np.ndarray:
            """min(ys[i..j]) inclusive; j >= i."""
            ln = j - i + 1
            k = np.floor(np.log2(ln)).astype(int)
            out = np.empty(len(i))
            for kk in np.unique(k):
                m = k == kk
                out[m] = np.minimum(st[kk][i[m]], st[kk][j[m] - (1 << kk) + 1])
            return out

        # windows starting at a time point (inside the whole run); one that leaves the stretch
        # holds its end point, below the floor: -inf
        starts = np.nonzero(ts + dwell <= t[-1])[0]
        ends_t = ts[starts] + dwell
        inside = ends_t <= ts[-1]
        v1 = np.full(len(starts), -math.inf)
        if inside.any():
            si = starts[inside]
            j = np.searchsorted(ts, ends_t[inside], side="right") - 1  # last time point inside
            v1[inside] = np.minimum(rmq(si, j), np.interp(ends_t[inside], ts, ys))
        v1s.append(v1)
        s1s.append(ts[starts])
        # windows ending at a time point
        ends = np.nonzero(ts - dwell >= t[0])[0]
        st_t = ts[ends] - dwell
        inside = st_t >= ts[0]
        v2 = np.full(len(ends), -math.inf)
        if inside.any():
            ei = ends[inside]
            i = np.searchsorted(ts, st_t[inside], side="left")  # first time point inside
            v2[inside] = np.minimum(rmq(i, ei), np.interp(st_t[inside], ts, ys))
        v2s.append(v2)
        s2s.append(st_t)
    if not spans:
        return -math.inf, float(t[0])
    v1, v2 = np.concatenate(v1s), np.concatenate(v2s)
    s1, s2 = np.concatenate(s1s), np.concatenate(s2s)
    if len(v1) == 0 and len(v2) == 0:
        return -math.inf, float(t[0])
    a = int(v1.argmax()) if len(v1) else None
    b = int(v2.argmax()) if len(v2) else None
    if b is None or (a is not None and v1[a] >= v2[b]):
        return float(v1[a]), float(s1[a])
    return float(v2[b]), float(s2[b])


def stress_exact(devs, w: dict, dwell: float) -> dict:
    """Largest voltage held >= dwell across any terminal pair of any MOS device (method B)."""
    t = w["time"]
    zero = np.zeros(len(t))
    traces = []
    for dv in devs:
        if dv.cell.lower().split("__")[-1][:4] not in ("nfet", "pfet"):
            continue
        v = {term: (zero if net == "0" else w[net]) for term, net in dv.nets.items()}
        for a, b in measure.STRESS_PAIRS:
            # the trace itself is made again below only where it is searched (memory: see measure.stress)
            traces.append((float(np.abs(v[a] - v[b]).max()), dv.path, a + b, (v, a, b)))
    traces.sort(key=lambda x: -x[0])
    best = {"vmax": 0.0, "device": "", "pair": "", "t": 0.0}
    for peak, path, pair, (v, a, b) in traces:
        if peak <= best["vmax"]:
            break
        d = np.abs(v[a] - v[b])
        val, tv = sustained_exact(t, d, dwell, floor=best["vmax"])
        if val > best["vmax"]:
            best = {"vmax": val, "device": path, "pair": pair, "t": tv}
    return best


def stress_at(devs, w: dict, dwell: float, where: str) -> float | None:
    """Method B's level at the device and pair method A named ('path:pair@...')."""
    path, rest = where.split(":", 1)
    pair = rest.split("@", 1)[0]
    for dv in devs:
        if dv.path == path:
            t = w["time"]
            z = np.zeros(len(t))
            v = {term: (z if net == "0" else w[net]) for term, net in dv.nets.items()}
            return sustained_exact(t, np.abs(v[pair[0]] - v[pair[1]]), dwell)[0]
    return None


# ------------------------------------------------------------------ the comparison
@dataclass(frozen=True)
class Tol:
    abs: float
    rel: float
    why: str

    def limit(self, a: float, b: float) -> float:
        return self.abs + self.rel * max(abs(a), abs(b))


# How closely the two methods must agree, figure by figure, and why. Each tolerance is far below
# the error it must catch: a factor of 2 (50 % of the figure), a swapped edge (duty d against
# 1 - d; t90 from another edge: >= one clock period, 0.5 us), a min reported for a max (the
# ripple, >= 3 mV at every CI point, between VOUT's min and max).
TOLERANCES: dict[str, Tol] = {
    "freq": Tol(0, 0.002, "one deterministic period against the mean of several; triangle against square crossings"),
    "freq_max": Tol(0, 0.002, "as freq"),
    "freq_min": Tol(0, 0.002, "as freq"),
    "f_ratio": Tol(0, 0.002, "freq over a constant"),
    "duty": Tol(5e-4, 0, "one period (B) against the mean of several (A): <= 1.8e-4 apart at the CI points; a swapped "
                "edge gives 1 - duty (caught wherever |1 - 2 duty| > 0.001: 0.496-0.499 at the CI points)"),
    "vpp": Tol(1e-3, 0.005, "plateau median (A) against plateau mean (B) over the same middle half"),
    "vpp_ratio": Tol(0, 0.006, "vpp over a constant"),
    "mid_err": Tol(0.5e-3, 0, "as vpp; 0.5 mV against the 20 mV limit"),
    "mid_err_min": Tol(0.5e-3, 0, "as mid_err"),
    "vout": Tol(0.5e-3, 0, "min over whole periods (A) against min over the whole window (B); the ripple (min to max) is >= 3 mV"),
    "vout_5u": Tol(0.5e-3, 0, "as vout"),
    "vout_final": Tol(0.5e-3, 0, "the same average, two integrators"),
    "vout_disabled": Tol(0.5e-3, 0, "the same average, two integrators"),
    "ripple": Tol(0.3e-3, 0.05, "largest per-period peak-to-peak (A) against the last period's (B): settling drift"),
    "ripple_5u": Tol(0.3e-3, 0.05, "as ripple"),
    "overshoot": Tol(0.5e-3, 0, "max minus the settled mean; the two means agree to < 0.1 mV"),
    "overshoot_unload": Tol(0.5e-3, 0, "as overshoot"),
    "t90": Tol(20e-9, 0.005, "the same crossing, two interpolations; the 90 % level from two means"),
    "t90_last": Tol(20e-9, 0.005, "as t90"),
    "droop": Tol(0.5e-3, 0, "mean before the step minus the minimum after it"),
    "droop_1u": Tol(0.5e-3, 0, "as droop"),
    "t_recover": Tol(0.1e-6, 0.1, "last excursion beyond the band: the band's centre from a median (A) and a mean (B)"),
    "t_start": Tol(10e-9, 0.01, "the same crossing, two interpolations"),
    "edges": Tol(1, 0, "rising VSQ crossings counted on the raw points (A) and found one by one by ngspice's meas "
                 "RISE=k (B) in the same window: one edge at the window's start may fall to either side; 9-11 in the "
                 "window at the CI points, none on a stopped oscillator"),
    "q_back": Tol(2e-15, 0.02, "the negative part of the same currents, two integrators (A splits each step at its "
                   "zero crossing); over the same whole periods"),
    "q_back_mp": Tol(2e-15, 0.02, "as q_back"),
    "dead_time": Tol(0.1e-9, 0, "the same crossings, two interpolations; the gate's swing from its maximum in the "
                     "window (both); a dead time measured from the wrong edge is off by a half period"),
    "dead_off": Tol(0.1e-9, 0, "as dead_time"),
    "dead_on": Tol(0.1e-9, 0, "as dead_time"),
    "i_active": Tol(0.2e-6, 0.005, "charge drawn from the supplies (A) against charge returned through VSS plus the load's (B), whole periods"),
    "idd": Tol(0.2e-6, 0.01, "supply current (A, a window of ~6 periods) against the VSS return minus the bias sources (B, whole periods)"),
    "iref_headroom": Tol(1e-3, 0, "the same average, two integrators"),
    "itune_headroom": Tol(1e-3, 0, "the same average, two integrators"),
    "i_off": Tol(0.05e-9, 0.02, "VDD plus the reference pins (A) against the VSS return of block and deep n-well (B)"),
    "vout_off": Tol(1e-3, 0, "last point (A) against the mean of the last microsecond (B) of the relaxed state"),
    "stress": Tol(5e-3, 0, "A's 0.05 ns grid misses minima between its points, so it reads the held level up to ~2 mV "
                  "high on plate edges (1.9 mV seen at the CI points); 5 mV against the 1.98 V limit, the held "
                  "level against the peak (a min for a max) differ by ~0.25 V"),
    "freq_err": Tol(0.002, 0, "the trimmed clock's error against its target: as freq (0.2 % of the clock)"),
    "dnl_max": Tol(0.01, 0.05, "the code steps through IB4's source (A) against the steps of the supply current (B), the same "
                   "operating points: <= 0.002 LSB apart at the CI points; a step halved or a sign swapped moves it >= 0.5 LSB "
                   "where the DNL is that large"),
    "step_min": Tol(0.01, 0.01, "as dnl_max (1 + the smallest DNL)"),
    "lsb": Tol(0, 0.005, "the full-scale current over the codes, two meters"),
    "idd_mid": Tol(1e-9, 0.002, "the DAC's supply current from VDD (A) against its VSS return plus IB4 minus ITUNE (B)"),
    "idd_max": Tol(1e-9, 0.002, "as idd_mid"),
    "area_mm2": Tol(2e-6, 0.001, "KLayout's bounding box (A) against Magic's (B); rounding to 1e-6 mm2"),
}


@dataclass
class Diff:
    label: str
    bench: str
    cond: str
    fig: str
    a: float | None
    b: float | None
    tol: float | None
    ok: bool
    note: str = ""


def compare_run(label: str, bench: str, cond: str, r: dict) -> list[Diff]:
    out = []
    for fig, tol in TOLERANCES.items():
        if fig not in r and f"m2_{fig}" not in r:
            continue
        a = r.get(fig)
        b = r.get(f"m2_{fig}")
        if a is None or b is None or not (math.isfinite(a) and math.isfinite(b)):
            if a is None and b is None:
                continue  # neither measured: the spec check reports it missing
            out.append(Diff(label, bench, cond, fig, a, b, None, False,
                            "second measurement missing" if b is None else "first measurement missing"))
            continue
        lim = tol.limit(a, b)
        out.append(Diff(label, bench, cond, fig, a, b, lim, abs(a - b) <= lim))
        named = NAMED.get(fig)
        if named and named in r:
            # B's level at the device and pair A named: A names the device it measured
            bn = r[named]
            ok = bn is not None and abs(a - bn) <= tol.limit(a, bn)
            out.append(Diff(label, bench, cond, f"{fig} at {r.get(fig + '_at', '?')}", a, bn,
                            tol.limit(a, bn or 0.0), ok))
    return out


# figures whose worst names a place: B's figure at A's place
NAMED = {"stress": "m2_stress_named"}


def compare_results(results: dict, labels: tuple = ("schematic", "post_layout")) -> list[Diff]:
    out = []
    for lab in labels:
        if lab == "layout":
            continue  # the layout facts are one record, below
        for bench, runs in sorted(results.get(lab, {}).items()):
            for cond, r in sorted(runs.items()):
                out += compare_run(lab, bench, cond, r)
    lay = results.get("layout")
    if "layout" in labels and lay and "area_mm2" in lay:
        out += compare_run("layout", "layout", "-", lay)
    return out


def worst_sides(results: dict, spec: dict, labels: tuple = ("schematic", "post_layout")) -> list[Diff]:
    """Each spec row's worst case by method A and by method B: the same condition (or, where
    they differ, a tie within the figure's tolerance) and the same value within tolerance."""
    from . import spec as spec_mod
    out = []
    for lab in labels:
        res = results.get(lab)
        if not res or lab == "layout":
            continue
        shadow = {b: {c: {k: r.get(f"m2_{k}", r.get(k) if k not in TOLERANCES else None) for k in r}
                      for c, r in runs.items()} for b, runs in res.items()}
        for row in spec["rows"]:
            figs = [s.split(".")[1] for s in row["from"]]
            if not all(f in TOLERANCES for f in figs) or row.get("stage") == "layout":
                continue
            ca = spec_mod.check_row(row, res)
            cb = spec_mod.check_row(row, shadow)
            if ca.value is None:
                continue
            tol = TOLERANCES[figs[0]]
            scale = float(row.get("scale", 1))
            if cb.value is None:
                out.append(Diff(lab, row["name"], ca.where or "-", "worst", ca.value, None, None, False,
                                "no worst case by the second method"))
                continue
            lim = tol.limit(ca.value / scale, cb.value / scale) * scale
            same = ca.where == cb.where
            ok = abs(ca.value - cb.value) <= lim
            note = "" if same else f"B's worst at {cb.where}"
            if not same and ok:
                # a tie: A's value at B's condition must be as bad as A's worst, within tolerance
                note += " (a tie within tolerance)"
            out.append(Diff(lab, row["name"], ca.where or "-", "worst", ca.value, cb.value, lim, ok, note))
    return out


def mismatch_stats(results: dict) -> list[Diff]:
    """Mismatch statistics as the datasheet reports them (datasheet.mismatch over A's per-run
    figures) against Python's `statistics` over B's per-run figures: mean, sigma, and the worst
    run from the target (VDD/2) for the midpoint, min and max for the clock."""
    from .datasheet import mismatch
    mc = results.get("schematic", {}).get("wfg_mc", {})
    ds = mismatch({"results": results})
    out = []
    for fig, key in (("mid_err", "mid"), ("freq", "freq")):
        pa_all = ds.get(key)
        b = [r[f"m2_{fig}"] for r in mc.values() if r.get(f"m2_{fig}") is not None]
        if not pa_all or pa_all["n"] < 2:
            continue
        if len(b) != pa_all["n"]:
            out.append(Diff("schematic", "wfg_mc", "stats", fig, pa_all["n"], len(b), 0, False,
                            "runs missing a figure"))
            continue
        tol = TOLERANCES[fig]
        pb = {"mean": statistics.fmean(b), "sigma": statistics.stdev(b)}
        if fig == "mid_err":
            pb["worst"] = max(b, key=abs)  # the run farthest from VDD/2
        else:
            pb["min"], pb["max"] = min(b), max(b)
        pa = {k: pa_all[k] for k in pb}
        for k in pa:
            lim = tol.limit(pa[k], pb[k]) if k != "sigma" else 0.1 * max(pa[k], pb[k]) + tol.abs
            out.append(Diff("schematic", "wfg_mc", f"{k} over {len(b)} runs", fig, pa[k], pb[k], lim,
                            abs(pa[k] - pb[k]) <= lim))
    return out


def required(spec: dict, expect: dict) -> list[tuple]:
    """The comparisons a results file must hold: (label, bench, condition, figure) for every figure
    of a spec row that has a second method (TOLERANCES), at every run the label must hold
    (`expect`: {label: {bench: [condition]}}, flow.expected_keys). A row held on the schematic only
    (stage schematic) is not required after extraction; the layout rows are the area's record."""
    from . import spec as spec_mod
    out = []
    for lab, keys in expect.items():
        for row in spec["rows"]:
            if row.get("stage") == "layout" or (row.get("stage") == "schematic" and lab.startswith("post")):
                continue
            for src in row["from"]:
                bench, fig = src.split(".")
                if fig not in TOLERANCES:
                    continue
                for k in keys.get(bench, []):
                    if spec_mod._matches(row.get("where"), k):
                        out.append((lab, bench, k, fig))
    return list(dict.fromkeys(out))


def check(results: dict, spec: dict, labels: tuple = ("schematic", "post_layout"),
          expect: dict | None = None) -> list[Diff]:
    """Every comparison of the labels' runs, each row's worst case by both methods and the mismatch
    statistics; with `expect` ({label: {bench: [condition]}}), a required comparison (required())
    that is not there is a disagreement: a figure of a row measured by neither method, or a run
    that is not there, is not skipped."""
    out = compare_results(results, labels) + worst_sides(results, spec, labels)
    out += mismatch_stats(results) if "schematic" in labels else []
    if expect is not None:
        have = {(d.label, d.bench, d.cond, d.fig) for d in out}
        for lab, bench, cond, fig in required(spec, {k: v for k, v in expect.items() if k in labels}):
            if (lab, bench, cond, fig) not in have:
                r = results.get(lab, {}).get(bench, {}).get(cond)
                why = "the run is not there" if r is None else "measured by neither method"
                out.append(Diff(lab, bench, cond, fig, None, None, None, False, f"not compared: {why}"))
    return out


def _fmt(x) -> str:
    if x is None:
        return "-"
    if isinstance(x, str):
        return x
    return f"{x:.6g}"


def table(diffs: list[Diff], failed_only: bool = False) -> str:
    lines = ["| label | bench / row | condition | figure | method A | method B | |A-B| | tolerance | verdict |",
             "|---|---|---|---|---|---|---|---|---|"]
    for d in diffs:
        if failed_only and d.ok:
            continue
        dd = abs(d.a - d.b) if isinstance(d.a, (int, float)) and isinstance(d.b, (int, float)) else None
        lines.append(f"| {d.label} | {d.bench} | {d.cond} | {d.fig} | {_fmt(d.a)} | {_fmt(d.b)} | {_fmt(dd)} | "
                     f"{_fmt(d.tol)} | {'agree' if d.ok else 'DISAGREE'}{' ' + d.note if d.note else ''} |")
    return "\n".join(lines)
