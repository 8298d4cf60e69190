"""Planted measurement bugs: each is a one-line change of method A's code (measure.py or
benches.py, changed in memory only, never on disk), the recorded runs of the last bench run are
measured again with it, and the two-method comparison (twomethod.py) must catch it.

`python -m pumpclk measfaults` prints: bug, where planted, what changed, the first disagreement
found, CAUGHT/ESCAPED; and first the same re-measurement without a bug, which must agree. It
exits non-zero if a bug escapes or if the unchanged re-measurement disagrees.
"""
from __future__ import annotations

import contextlib
import inspect
import sys
import time
import types
from dataclasses import dataclass

from pathlib import Path

from . import benches, flow, measure, sim, trim, twomethod
from .sim import BUILD, Cond


@dataclass(frozen=True)
class Bug:
    name: str
    module: object
    old: str
    new: str
    what: str
    # the suites re-measured: "wfg" (wfg_osc at the CI points), or pump bench names
    suites: tuple
    stress: bool = False


BUGS = [
    Bug("ripple_half", measure, "        worst = max(worst, float(v.max() - v.min()))\n", "        worst = max(worst, float(v.max() - v.min()) / 2)\n",
        "measure.ripple: the peak-to-peak halved", ("start", "load")),
    Bug("edge_swap", measure, "idx = idx[(s[idx + 1] > s[idx]) == rising]",
        "idx = idx[(s[idx + 1] > s[idx]) != rising]",
        "measure.crossings: rising and falling edges swapped", ("wfg", "start")),
    Bug("t90_edge", benches, 'st["t90"] = float(up[0] - T_EN)', 'st["t90"] = float(up[0])',
        "pump_start t90: counted from time zero, not from the enable edge", ("start",)),
    Bug("t90_last_edge", benches, "t_last = _last_en(b)\n                final", "t_last = b.en[0][0]\n                final",
        "pump_toggle t90_last: from the first enable edge instead of the last", ("toggle",)),
    Bug("vout_max", benches, '"vout": float(vs.min())', '"vout": float(vs.max())',
        "steady VOUT: the maximum reported for the minimum", ("start",)),
    Bug("freq_half_period", measure, 'out = {"freq": 1 / period,', 'out = {"freq": 2 / period,',
        "measure.oscillation: the frequency from the half period (a factor of 2)", ("wfg", "tune")),
    Bug("stress_peak", measure, "out = np.minimum(out[:-w], out[w:])", "out = np.maximum(out[:-w], out[w:])",
        "measure.rolling_min: a max for the min (the held level becomes the peak)", ("start",), stress=True),
    Bug("i_active_vdd_only", benches, 'itot = -(w["i(vdd)"] + w["i(vddi)"])', 'itot = -w["i(vdd)"]',
        "pump i_active: the reference sources' current left out", ("start",)),
    Bug("dnl_sign", trim, "    dnl = steps - 1\n", "    dnl = 1 - steps\n",
        "trim.dac_figures: the DNL's sign swapped", ("dac",)),
    Bug("dac_step_pairs", trim, "    steps = np.diff(i) / lsb\n", "    steps = np.diff(i[::2]) / lsb\n",
        "trim.dac_figures: the steps taken between every other code (a factor of 2)", ("dac",)),
]


@contextlib.contextmanager
def planted(bug: Bug | None):
    """Every function of bug.module replaced by its planted version for the duration."""
    if bug is None:
        yield
        return
    src = inspect.getsource(bug.module)
    n = src.count(bug.old)
    if n != 1:
        raise RuntimeError(f"bug {bug.name}: the line to change occurs {n} times in {bug.module.__name__}")
    mod = types.ModuleType(bug.module.__name__ + "_planted")
    mod.__dict__.update({"__package__": bug.module.__package__, "__file__": bug.module.__file__})
    sys.modules[mod.__name__] = mod  # dataclasses look their module up while the source runs
    try:
        exec(compile(src.replace(bug.old, bug.new), bug.module.__file__, "exec"), mod.__dict__)
    finally:
        del sys.modules[mod.__name__]
    saved = {}
    for k, v in mod.__dict__.items():
        if isinstance(v, types.FunctionType) and k in bug.module.__dict__:
            saved[k] = bug.module.__dict__[k]
            setattr(bug.module, k, v)
    try:
        yield
    finally:
        for k, v in saved.items():
            setattr(bug.module, k, v)


@contextlib.contextmanager
def runs_read_once():
    """Every recorded run's waveforms read from disk once for all the bugs (sim.read_run cached for
    the duration). The arrays are read-only: a measurement that wrote into one would fail here
    rather than hand the next bug changed data."""
    orig = sim.read_run
    cache: dict = {}

    def read(d, name="out.raw"):
        key = (str(Path(d).resolve()), name)
        if key not in cache:
            w = orig(d, name)
            for a in w.values():
                a.setflags(write=False)
            cache[key] = w
        return dict(cache[key])
    sim.read_run = read
    try:
        yield
    finally:
        sim.read_run = orig


def _netlists(label: str) -> benches.Netlists:
    if label == "schematic":
        return benches.Netlists(BUILD / "netlist/pump.spice", BUILD / "netlist/wfg.spice")
    return benches.Netlists(BUILD / "pex/pump.spice", label=label, vsq=benches.POST_VSQ,
                            vtri=benches.POST_VTRI, extracted=True, dc=BUILD / "pex/pump_c.spice")


def remeasure(results: dict, label: str, suites: tuple, stress: bool = False) -> dict:
    """Method A again on the recorded runs of `label` (no simulation), method B's figures kept
    from the results. Returns {bench: {condition: figures}}."""
    meta = results.get("meta", {}).get(label, {})
    nl = _netlists(label)
    old = results.get(label, {})
    out: dict = {}

    def conds(bench):
        # the conditions the recorded run holds ('tt/27C/1.8V'; mismatch seeds are not re-measured)
        return [Cond(*(lambda c, t, v: (c, float(t[:-1]), float(v[:-1])))(*k.split("/")))
                for k in sorted(old.get(bench, {})) if k.count("/") == 2]
    if "wfg" in suites:
        plan = benches.wfg_plan(nl, conds("wfg_osc"), [], sweeps=False)
        for job, bench, key in plan.items:
            r = {k: v for k, v in old.get(bench, {}).get(key, {}).items() if k.startswith("m2_")}
            try:
                r.update(plan.measure(job, r))
            except measure.MeasureError as e:
                r["error"] = str(e)
            out.setdefault(bench, {})[key] = benches._clean(r)
    if "dac" in suites:
        # the DAC's DC runs: their RESULT lines measured again (nl.trimdac: the schematic's)
        nl_d = benches.Netlists(BUILD / "netlist/pump.spice", trimdac=BUILD / "netlist/trimdac.spice", label=label)
        for c in conds("trimdac_dc"):
            job = trim.dac_job(nl_d, c)
            r = {k: v for k, v in old.get("trimdac_dc", {}).get(c.label(), {}).items() if k.startswith("m2_")}
            r.update({k: v for k, v in trim.dac_measure(job, trim.read_results(job)).items()
                      if not k.startswith("m2_")})
            out.setdefault("trimdac_dc", {})[c.label()] = benches._clean(r)
    pump = tuple(s for s in suites if s not in ("wfg", "dac"))
    if pump:
        plan = benches.pump_plan(nl, conds("pump_start"), flow.form_of(meta.get("conditions", "ci")), only=pump,
                                 off=False)
        meas = benches.pump_measure_factory(nl, {b.name: b for b in benches.pump_benches(
            flow.form_of(meta.get("conditions", "ci")))}, stress=stress)
        for job, bench, key in plan.items:
            if bench.removeprefix("pump_") not in pump:
                continue
            r = {k: v for k, v in old.get(bench, {}).get(key, {}).items()
                 if k.startswith("m2_") or (not stress and k.startswith("stress"))}
            try:
                r.update(meas(job, r))
            except measure.MeasureError as e:
                r["error"] = str(e)
            out.setdefault(bench, {})[key] = benches._clean(r)
    return out


def main(label: str = "schematic", path=None) -> int:
    t0 = time.time()
    results = flow.load_results(path or flow.RESULTS)
    if label not in results:
        print(f"measfaults: {flow.RESULTS} has no {label!r} results: run the benches first (make sim)", file=sys.stderr)
        return 2
    sp = flow.load_spec()
    rows = []
    every = tuple(sorted({s for b in BUGS for s in b.suites}))
    with runs_read_once():
        for bug in [None] + BUGS:
            suites = every if bug is None else bug.suites
            try:
                with planted(bug):
                    res = remeasure(results, label, suites, stress=(bug is None or bug.stress))
            except Exception as e:  # noqa: BLE001 - a bug that cannot be planted is not caught
                rows.append((bug.name if bug else "none", "-", bug.what if bug else "-",
                             f"could not plant or measure: {str(e).splitlines()[0]}", False))
                continue
            diffs = twomethod.check({label: res}, sp, labels=(label,))
            bad = [d for d in diffs if not d.ok]
            first = (f"{bad[0].fig} {bad[0].bench} {bad[0].cond}: A {twomethod._fmt(bad[0].a)} B {twomethod._fmt(bad[0].b)}"
                     f"{' ' + bad[0].note if bad[0].note else ''} (+{len(bad) - 1} more)") if bad else \
                f"all {len(diffs)} comparisons agree"
            if bug is None:
                rows.append(("none", "-", "method A unchanged, measured again", first, not bad))
            else:
                rows.append((bug.name, bug.module.__name__.split(".")[-1] + ".py", bug.what, first, bool(bad)))
            print(f"measfaults: {rows[-1][0]} done ({time.time() - t0:.0f} s)", file=sys.stderr)
    print("| bug | planted in | change | first disagreement | verdict |\n|---|---|---|---|---|")
    for name, where, what, first, ok in rows:
        verdict = ("PASS" if ok else "FAIL") if name == "none" else ("CAUGHT" if ok else "ESCAPED")
        print(f"| {name} | {where} | {what} | {first} | {verdict} |")
    escaped = [r[0] for r in rows if not r[4]]
    print(f"\nmeasfaults: {len(rows) - len(escaped)}/{len(rows)} as expected ({time.time() - t0:.0f} s)")
    if escaped:
        print(f"measfaults: ESCAPED or failing: {', '.join(escaped)}")
        return 1
    return 0
