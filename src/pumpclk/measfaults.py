"""Method A again on recorded runs: the figures of the runs that a results file records, measured
once more by this tree's measurement code (measure.py, benches.py, trim.py) with no simulation.

The fault runner (faults.py, check kind `crosscheck`) uses it in a copy of the project that a
measurement-bug patch of tests/faults/ has changed: the copy measures the project's recorded runs
again, and the two-method comparison (twomethod.py) must find the difference.
"""
from __future__ import annotations

from . import benches, flow, measure, trim
from .sim import BUILD, Cond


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
