"""The IB4 trim: the DAC's own DC bench, the production trim procedure, the trimmed benches.

  trimdac_dc    the cell `trimdac` alone (benches/trimdac_dc.spice): IB4 at every code, one
                operating point per code in one run: gain G(code) = IB4/ITUNE, the step (LSB),
                DNL and monotonicity; the steps measured twice (IB4's source, the supply current)
  pump_trim     the trim procedure on the pump (the simulated block, schematic or extracted) at
                the trim point of a part: 27 C, 1.8 V, the part's process or R/C corner. A short
                clock bench (`clk`) at the mid code, a code computed from the clock measured
                there (f follows IB4 = ITUNE x (N0 + code)/N_D), then the neighbouring codes until
                the clock has been seen on both sides of 2 MHz: the code nearest 2 MHz wins
  pump_trimmed  the clock bench with the part's code at every condition of the set (over
                temperature and supply)
  pump_trim200  the 200 kHz ITUNE setting with the same code at the trim point

Every search step is a run of its own folder; rounds run the corners' next steps in parallel.
The search is bounded by a count of steps (MAX_STEPS), never by time.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

from . import measure, twomethod
from .benches import (F_LOW, F_NOM, ILOAD, ILOAD_200K, ITUNE_LOW, ITUNE_NOM, S, T_EN, TRIM_BITS,
                      TRIM_MAX, TRIM_MID, Netlists, PumpBench, Plan, f_guess, run_plans, trim_params)
from .sim import Cond, Job, log_figures, run_many, waves

TRIM_TEMP, TRIM_VDD = 27.0, 1.8      # the production test condition of every part
F_TARGET = F_NOM
F200_TARGET = F_LOW
MAX_STEPS = 8                        # simulations per part, at most
# clock bench: enable at 1 us, window the last 4 us (~8 periods; method B's triangle over the first 3 of
# them). The clock settles over its first ~3 us: at ss/125 C/1.62 V after extraction the periods from
# the enable were 595, 578, 573, 572 ns, and a window from 3 us gave 0.5 % between the two methods.
# After that it still wanders from period to period with the doubler's start-up: at tt/27 C/1.8 V
# after extraction, code 31, 1.9905 to 1.9992 MHz over the five periods from 4.1 us (CI run of
# 5ff2e31), and with a 2 us window (B: its first period; A: the mean of four) the two methods read
# 0.16 % (fa24f0d) and 0.26 % (5ff2e31) apart, against a 0.2 % tolerance. Both over more periods
T_CLK = 8.5e-6
W_CLK = 4e-6
# 200 kHz from T_CLK (ITUNE stepped down), window the last 12 us, from 14 us after the step (as the
# 200 kHz bench's window starts 17 us after its step): with 4 us, at ss after extraction the square
# wave's period still moved 1.1 % from one period to the next and the two methods' clocks were
# 0.19-0.20 % apart (tolerance 0.2 %)
T_200 = T_CLK + 26e-6
W_200 = 12e-6
VIB4_DC = 0.74                       # IB4 pin level in the DAC's DC bench (the wfg's diode at tt)


def gain(code: int) -> float:
    """The designed G(code) = (N0 + code)/N_D."""
    return (S.trim_n0 + code) / S.trim_nd


def code_for(g: float) -> int:
    """The code whose designed gain is nearest g, within 0..max."""
    return int(min(TRIM_MAX, max(0, round(g * S.trim_nd - S.trim_n0))))


def trim_cond(corner: str) -> Cond:
    return Cond(corner, TRIM_TEMP, TRIM_VDD)


# ---------------------------------------------------------------- the DAC alone
def dac_codes_text(bits: int = TRIM_BITS, vdd: float = 1.8) -> str:
    """Control lines: every code from 0 up, an operating point each; the bits that change are
    altered. `ib4_c<k>`: IB4 through VIB4 (method A); `idd_c<k>`: the supply current (method B of the
    steps; method A of the supply current); `iss_c<k>`, `itn_c<k>`: the VSS return and the ITUNE pin's
    current (method B of the supply current: VSS + IB4 - ITUNE)."""
    out, prev = [], 0
    for code in range(2 ** bits):
        for i in range(bits):
            if (code ^ prev) >> i & 1 or code == 0:
                out.append(f"alter vtrim{i} = {vdd if code >> i & 1 else 0:g}")
        out += ["op", "let ia = vib4#branch", "let ib = -vdd#branch", "let is = vmss#branch", "let it = -vddi#branch",
                f"echo RESULT ib4_c{code} $&ia", f"echo RESULT idd_c{code} $&ib", f"echo RESULT iss_c{code} $&is",
                f"echo RESULT itn_c{code} $&it"]
        prev = code
    return "\n".join(out)


def dac_job(nl: Netlists, cond: Cond, itune: float = ITUNE_NOM, name: str = "") -> Job:
    p = {"netlist": str(nl.trimdac), "cell": "trimdac", "itune": itune, "vib4": VIB4_DC,
         **trim_params(0, cond.vdd), "codes": dac_codes_text(TRIM_BITS, cond.vdd)}
    return Job("trimdac_dc", cond, p, name=name or nl.label, weight=0.05)


def dac_figures(i: np.ndarray, itune: float) -> dict:
    """Gain, step and linearity of IB4 against the code (i[k]: IB4 at code k)."""
    n = len(i) - 1
    lsb = (i[-1] - i[0]) / n
    steps = np.diff(i) / lsb
    dnl = steps - 1
    inl = (i - (i[0] + lsb * np.arange(n + 1))) / lsb
    return {"gain_mid": float(i[TRIM_MID] / itune), "gain_min": float(i[0] / itune),
            "gain_max": float(i[-1] / itune), "range": float(i[-1] / i[0]),
            "lsb": float(lsb), "lsb_rel_max": float(lsb / i[0]),
            "dnl_max": float(dnl[np.argmax(np.abs(dnl))]), "dnl_at": int(np.argmax(np.abs(dnl))),
            "inl_max": float(inl[np.argmax(np.abs(inl))]), "step_min": float(steps.min()),
            "step_min_at": int(np.argmin(steps))}


def dac_measure(job: Job, res: dict) -> dict:
    n = 2 ** TRIM_BITS
    ia = np.array([res.get(f"ib4_c{k}", math.nan) for k in range(n)])
    ib = np.array([res.get(f"idd_c{k}", math.nan) for k in range(n)])
    if not (np.all(np.isfinite(ia)) and np.all(np.isfinite(ib))):
        return {"error": "trimdac_dc: a code's operating point is missing"}
    itune = job.params["itune"]
    m = dac_figures(ia, itune)
    # method B: the steps of the supply current (the diode's current is the same at every code),
    # computed here on its own (not by dac_figures: a bug there must not reach both methods)
    lsb_b = (ib[-1] - ib[0]) / (n - 1)
    sb = np.array([(ib[k + 1] - ib[k]) / lsb_b for k in range(n - 1)])
    m["m2_lsb"] = float(lsb_b)
    m["m2_step_min"] = float(sb.min())
    m["m2_dnl_max"] = float(max(sb - 1, key=abs))
    m["ib4_codes"] = [float(x) for x in ia]
    # the DAC's supply current at the mid and the top code (A: from VDD; B: VSS return + IB4 - ITUNE)
    m["idd_mid"], m["idd_max"] = float(ib[TRIM_MID]), float(ib[-1])
    iss = [res.get(f"iss_c{k}") for k in (TRIM_MID, n - 1)]
    itn = [res.get(f"itn_c{k}") for k in (TRIM_MID, n - 1)]
    if None not in iss + itn:
        m["m2_idd_mid"] = float(iss[0] + ia[TRIM_MID] - itn[0])
        m["m2_idd_max"] = float(iss[1] + ia[-1] - itn[1])
    return m


def read_results(job: Job) -> dict:
    """The figures of a finished run (its ngspice.log), as sim.run_one reads them."""
    return log_figures((job.dir / "ngspice.log").read_text(errors="replace"))


def dac_plan(nl: Netlists, conds: list[Cond]) -> Plan:
    return Plan([(dac_job(nl, c), "trimdac_dc", c.label()) for c in conds], dac_measure)


# ---------------------------------------------------------------- the clock benches
def clk_bench(code: int) -> PumpBench:
    return PumpBench("clk", T_CLK, [(T_EN, 1)], [(0, ILOAD)], [(0, ITUNE_NOM)], F_NOM, code=code)


def clk200_bench(code: int) -> PumpBench:
    return PumpBench("clk200", T_200, [(T_EN, 1)], [(0, ILOAD), (T_CLK, ILOAD_200K)],
                     [(0, ITUNE_NOM), (T_CLK, ITUNE_LOW)], F_LOW, after="clk", t_from=T_CLK, code=code)


def clk_meas2(b: PumpBench, nl: Netlists, cond: Cond, window: float, t0: float) -> str:
    """Method B of the clock bench: ngspice's meas, the clock from the triangle."""
    c = twomethod.Ctl(t0)
    ck = twomethod.clock(c, nl.vsq, nl.vtri, b.tstop - window, window, f_guess(b.itune[-1][1]), cond.vdd)
    twomethod.clock_figs(c, ck, cond.vdd, figs=("freq",))
    return c.text()


def clk_job(nl: Netlists, cond: Cond, code: int, after: Job | None = None, f200: bool = False) -> Job:
    b = clk200_bench(code) if f200 else clk_bench(code)
    j = b.job(nl, cond, after=after)
    j.name = f"{b.name}_c{code}_{nl.label}"
    j.priority = 1  # the trim's runs are a chain of short rounds beside the main batch (sim.Slots)
    win = W_200 if f200 else W_CLK
    j.meas = lambda t0: clk_meas2(b, nl, cond, win, t0)
    j.params["window"] = win
    return j


def clk_measure(nl: Netlists):
    def meas(job: Job, res: dict) -> dict:
        w = waves(job)
        t = w["time"]
        vdd = job.cond.vdd
        a = job.params["tstop"] - job.params["window"]
        try:
            sq = measure.oscillation(t, w[nl.vsq], w[nl.vtri], a, vdd / 2, min_periods=1)
        except measure.MeasureError as e:
            return {"error": str(e)}
        # the clock only: these benches are short (the 200 kHz one starts 4 us after the ITUNE step,
        # where the square wave's duty still differs from period to period by ~0.2 %); duty,
        # midpoint and Vpp are the other benches' figures
        return {"freq": sq["freq"], "code": job.params["code"]}
    return meas


# ---------------------------------------------------------------- the trim procedure
@dataclass
class Search:
    """The trim search of one part (corner) at its trim point."""
    corner: str
    tried: dict = field(default_factory=dict)   # code -> clock (Hz)
    m2: dict = field(default_factory=dict)      # code -> the clock's second measurement (Hz)
    runs: dict = field(default_factory=dict)    # code -> the clk job (the 200 kHz run continues it)
    failed: str = ""
    layout: bool = False                        # the block is an extraction (the equation's layout terms)

    def predict(self, c0: int, f0: float) -> float:
        """The code (continuous) at which the clock would be 2 MHz, from the clock f0 measured at
        code c0: the sizing equation's f(IB4) (sublinear: the loop delay and the mirror's i_k)
        scaled to pass through f0, with IB4 = ITUNE x G(code)."""
        eq = lambda c: S.f_for(ITUNE_NOM * gain(c), layout=self.layout)  # noqa: E731
        g = S.ib4_for(F_TARGET * eq(c0) / f0, layout=self.layout) / ITUNE_NOM
        return g * S.trim_nd - S.trim_n0

    def next_codes(self) -> list[int]:
        """The codes to simulate next (empty when the search has ended): the mid code; then the
        code the clock there predicts (predict()) with its neighbour across the prediction, which
        end the search when the clock lies on both sides of 2 MHz at them; else single steps from
        the best code until the clock has been seen on both sides (with two codes tried and no
        pair, the code interpolated between them (secant) with its neighbour first)."""
        if self.failed:
            return []
        if not self.tried:
            return [TRIM_MID]
        if len(self.tried) >= MAX_STEPS:
            return []
        if len(self.tried) == 1:
            (c0, f0), = self.tried.items()
            try:
                x = min(TRIM_MAX + 0.49, max(-0.49, self.predict(c0, f0)))
            except ValueError:  # beyond what the equation can give: the range end towards it
                x = TRIM_MAX if f0 < F_TARGET else 0
            c = int(round(x))
            side = c + (1 if x > c else -1)
            out = [k for k in (c, side) if 0 <= k <= TRIM_MAX and k not in self.tried]
            return out or self._step()
        if len(self.tried) == 2:
            (ca, fa), (cb, fb) = sorted(self.tried.items())
            if fb != fa:
                x = ca + (F_TARGET - fa) * (cb - ca) / (fb - fa)
                c = int(min(TRIM_MAX, max(0, round(x))))
                side = c + (1 if x > c else -1)
                out = [k for k in (c, side) if 0 <= k <= TRIM_MAX and k not in self.tried]
                if out:
                    return out
        return self._step()

    def _step(self) -> list[int]:
        lo = [c for c, f in self.tried.items() if f < F_TARGET]
        hi = [c for c, f in self.tried.items() if f >= F_TARGET]
        if lo and hi and min(hi) - max(lo) == 1:
            return []   # the clock seen on both sides of 2 MHz at neighbouring codes
        best = self.best()
        nxt = best + (1 if self.tried[best] < F_TARGET else -1)
        if not 0 <= nxt <= TRIM_MAX or nxt in self.tried:
            return []
        return [nxt]

    def best(self) -> int:
        return min(self.tried, key=lambda c: (abs(self.tried[c] - F_TARGET), c))

    def result(self) -> dict:
        if not self.tried:
            return {"error": self.failed or "no clock measured"}
        c = self.best()
        f = self.tried[c]
        codes = sorted(self.tried)
        f2 = self.m2.get(c)
        r = {"code": c, "freq": f, "freq_err": f / F_TARGET - 1, "steps": len(self.tried),
             "m2_freq": f2, "m2_freq_err": None if f2 is None else f2 / F_TARGET - 1,
             "codes": codes, "freqs": [self.tried[k] for k in codes],
             "at_end": c in (0, TRIM_MAX)}
        # the clock's step at the code found (to a tried neighbour): the DAC seen through the clock
        for nb in (c + 1, c - 1):
            if nb in self.tried:
                r["f_step"] = (self.tried[max(c, nb)] / self.tried[min(c, nb)]) - 1
                r["f_step_codes"] = [min(c, nb), max(c, nb)]
                break
        return r


def search(nl: Netlists, corners: list[str], label: str = "", progress: bool = True,
           timing: dict | None = None) -> dict:
    """Run the trim search of each part (corner) in parallel rounds; {corner: Search}."""
    from .benches import add_timing
    parts = {c: Search(c, layout=nl.extracted) for c in corners}
    meas = clk_measure(nl)
    for rnd in range(MAX_STEPS):
        todo = [(s, c) for s in parts.values() for c in s.next_codes()]
        if not todo:
            break
        jobs = [clk_job(nl, trim_cond(s.corner), c) for s, c in todo]
        res = run_many(jobs, lambda j, r: meas(j, r), label=f"trim {label} round {rnd + 1}")
        for (s, c), j, r in zip(todo, jobs, res):
            if timing is not None:
                add_timing(timing, "pump_trim", r)
            f = r.get("freq")
            if f is None or not math.isfinite(f):
                # no clock at this code: the search of this part ends with what it has
                s.failed = f"code {c}: {r.get('error', 'no clock')}"
                continue
            s.tried[c] = f
            s.m2[c] = r.get("m2_freq")
            s.runs[c] = j
        if progress:
            print(f"trim [{label}] round {rnd + 1}: " + ", ".join(
                f"{s.corner} code {c} {s.tried.get(c, math.nan) / 1e6:.4f} MHz" for s, c in todo))
    return parts


def trimmed_plan(nl: Netlists, codes: dict, pvt: list[Cond], parts: dict) -> tuple[Plan, Plan]:
    """The clock bench with each part's code at the set's conditions (`pump_trimmed`), and the
    200 kHz setting at the trim point continuing the search's run at the code found (`pump_trim200`)."""
    meas = clk_measure(nl)
    items = []
    for c in pvt:
        if c.corner not in codes or c.seed is not None:
            continue
        if (c.temp, c.vdd) == (TRIM_TEMP, TRIM_VDD) and codes[c.corner] in parts[c.corner].runs:
            continue  # the trim point itself: the search's run at that code (added by run_trim)
        items.append((clk_job(nl, c, codes[c.corner]), "pump_trimmed", c.label()))
    p200 = []
    for corner, code in codes.items():
        s = parts[corner]
        parent = s.runs.get(code)
        p200.append((clk_job(nl, trim_cond(corner), code, after=parent, f200=True), "pump_trim200",
                     trim_cond(corner).label()))
    return Plan(items, meas), Plan(p200, meas)


def run_trim(nl: Netlists, pvt: list[Cond], label: str, timing: dict | None = None,
             failures: list | None = None) -> dict:
    """The trim of every process/R-C corner of `pvt` at its trim point, then the trimmed benches;
    results {bench: {condition: figures}} for results.json."""
    corners = sorted({c.corner for c in pvt if c.seed is None})
    parts = search(nl, corners, label, timing=timing)
    out: dict = {"pump_trim": {}, "pump_trimmed": {}, "pump_trim200": {}}
    codes = {}
    for corner, s in parts.items():
        r = s.result()
        out["pump_trim"][trim_cond(corner).label()] = r
        if "code" in r:
            codes[corner] = r["code"]
        elif failures is not None:
            failures.append(f"pump_trim at {trim_cond(corner).label()}: {r.get('error')}")
    p1, p2 = trimmed_plan(nl, codes, pvt, parts)
    got = run_plans([p1, p2], label=f"trimmed {label}", timing=timing, failures=failures)
    for part in got:
        for bench, runs in part.items():
            out[bench].update(runs)
    # the trim point of each part in pump_trimmed too: the search's own run at the code found
    for corner, code in codes.items():
        s = parts[corner]
        out["pump_trimmed"].setdefault(trim_cond(corner).label(), {"freq": s.tried[code], "m2_freq": s.m2.get(code),
                                                                   "code": code})
    for k, r in out["pump_trim200"].items():
        for a in ("", "m2_"):
            if r.get(a + "freq") is not None:
                r[a + "freq_err"] = r[a + "freq"] / F200_TARGET - 1
    return out
