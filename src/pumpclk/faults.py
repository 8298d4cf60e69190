"""Planted faults: each is applied to a copy under build/faults/, never to the sources, by a
generator parameter or at layout generation, and must be caught by the check named for it.
The unfaulted layout, `midpoint_inside` (a symmetry-stage error just within the midpoint limit)
and `dac_unit_inside` (a trim DAC unit error just within the DNL limit) must pass instead: a check
that fails them would catch anything.

`python -m pumpclk faults` prints: fault, where planted, check, expected, actual, CAUGHT/ESCAPED
(PASS/FAIL for the rows expected to pass), and exits non-zero if any fault escapes or if a row
expected to pass fails.
PUMPCLK_DISABLE_CHECK=<check> replaces that check by a no-op (to show that the run then fails).
"""
from __future__ import annotations

import contextlib
import io
import json
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import benches, flow, spec, trim
from .sim import BUILD, Cond, workers

WORK = BUILD / "faults"


@dataclass
class Fault:
    name: str
    planted: str   # where and how
    check: str     # spec | lvs | drc_magic | drc_klayout | post_spec
    rows: tuple = ()  # spec rows that must fail (spec checks)


def _disabled(check: str) -> bool:
    return check in os.environ.get("PUMPCLK_DISABLE_CHECK", "").split(",")


# ------------------------------------------------------------------ checks
def spec_verdict(results: dict, label: str, rows: tuple) -> tuple[bool, str]:
    """True if the spec check fails on any of `rows` (the fault is seen)."""
    sp = flow.load_spec()
    checks = spec.check({"rows": [r for r in sp["rows"] if r["name"] in rows]}, results, label, stage="layout")
    bad = [c for c in checks if c.status != "PASS"]
    detail = "; ".join(f"{c.row['name']} {c.status} worst {c.value if c.value is None else round(c.value, 4)} "
                       f"{c.row.get('unit', '')} at {c.where}" for c in checks)
    return bool(bad), detail


def _label(name: str) -> str:
    """Results label (and simulation folder) of a schematic wfg fault."""
    return "fault_mirror" if name == "mirror_1to1" else f"fault_{name}"


def _schematic_faults(wfg_faults: dict, dac_faults: dict, conds: list[Cond]) -> dict:
    """Schematic faults: wfg ones {name: wfg generator overrides}, the oscillator bench at `conds`
    (no sweeps, no mismatch), and trim DAC ones {name: trimdac generator overrides}, the DAC's DC
    bench at `conds`; each on a netlist copy under build/faults/<name>/, all runs in one batch;
    {name: results} with results = {_label(name): {bench: {condition: figures}}}."""
    plans, names = [], []
    for name, params in wfg_faults.items():
        nl = flow.write_netlists(WORK / name / "netlist", wfg_params=params)
        nl.label = _label(name)
        plans.append(benches.wfg_plan(nl, conds, [], sweeps=False))
        names.append(name)
    for name, params in dac_faults.items():
        nl = flow.write_netlists(WORK / name / "netlist", trim_params=params)
        nl.label = _label(name)
        plans.append(trim.dac_plan(nl, conds))
        names.append(name)
    out = {}
    for name, res in zip(names, benches.run_plans(plans, label="schematic faults")):
        out[name] = {_label(name): res}
        (WORK / name / "results.json").write_text(json.dumps(out[name], indent=1))
    return out


def _wfg_faults(faults: dict, conds: list[Cond]) -> dict:
    """Schematic wfg faults only (see _schematic_faults)."""
    return _schematic_faults(faults, {}, conds)


def mirror_fault(conds: list[Cond], results: dict | None = None) -> tuple[bool, str]:
    """The 2:1 mirror of the symmetry stage set to 1:1 (wfg generator parameter sym_ratio=1)."""
    results = results or _wfg_faults({"mirror_1to1": {"sym_ratio": 1}}, conds)["mirror_1to1"]
    if _disabled("spec"):
        return False, "spec check disabled"
    return spec_verdict(results, "fault_mirror", ("midpoint",))


# Milder symmetry-stage faults that keep the oscillator running, so that the midpoint row is
# judged on measured values (the 1:1 mirror stops the oscillator and is caught only as a missing
# figure): M15 drawn narrower than 2 x M14 (wfg m15_werr). Calibration, schematic wfg bench
# (wfg_osc, IB3 1 uA, ITUNE nominal), midpoint - VDD/2 in mV at the CI points:
#   m15_werr   tt/27C/1.8V  ss/125C/1.62V  ff/-40C/1.98V   worst
#    0           -3.70        -3.00          -5.23          5.23 ff (design)
#   -0.080      -17.04       -17.09         -18.09         18.09 ff   <- midpoint_inside
#   -0.085      -17.87       -17.97         -18.90         18.90 ff
#   -0.100      -20.37       -20.62         -21.31         21.31 ff
#   -0.1025     -20.79       -21.06         -21.71         21.71 ff
#   -0.105      -21.21       -21.51         -22.11         22.11 ff   <- midpoint_past
#   -0.110      -22.04       -22.39         -22.92         22.92 ff
#   +0.100      +12.96       +14.44         +10.86         14.44 ss
# (~1.6 mV per % of M15 width, ~m15_werr * IB3 * R_eff; Vpp 0.26-0.27 V at -0.105, 0.30 V at 0).
# The verdicts below hold the spec row's own limit, not these figures.
MIDPOINT_FAULTS = {
    # name: (m15_werr, expected verdict of row midpoint)
    "midpoint_past": (-0.105, "FAIL"),
    "midpoint_inside": (-0.080, "PASS"),
}


def row_verdict(results: dict, label: str, name: str, nd: int = 2) -> tuple[str, str]:
    """Spec row `name` on a fault's results: (actual, detail). actual is "PASS", "FAIL" (every
    condition measured, the worst beyond the limit), "FAIL (not measured)" (a condition without a
    figure: e.g. the oscillator stopped, a DC bench without its operating points) or the row's
    status (MISSING). Figures in the detail with `nd` decimals."""
    sp = flow.load_spec()
    row = [r for r in sp["rows"] if r["name"] == name]
    c = spec.check({"rows": row}, results, label, stage="layout")[0]
    vals = ", ".join(f"{w.split('@', 1)[1]} {'n/m' if x is None else f'{x:+.{nd}f}'}" for w, x, _ in c.values)
    unit = c.row.get("unit", "")
    detail = (f"{name} {c.status} worst {'n/m' if c.value is None else f'{c.value:+.{nd}f}'} {unit} at "
              f"{c.where or '-'} (limit {spec.limit_text(c.row['limit'])} {unit}; {vals or 'no figures'})")
    measured = c.n > 0 and c.value is not None and all(x is not None for _, x, _ in c.values)
    if c.status == "FAIL" and not measured:
        return "FAIL (not measured)", detail
    return c.status, detail


def midpoint_verdict(results: dict, label: str) -> tuple[str, str]:
    """The midpoint row on a wfg fault's results (row_verdict)."""
    return row_verdict(results, label, "midpoint")


# Trim DAC faults: the units of one bit drawn narrower (trimdac unit_werr on werr_bit, the MSB:
# its 32 units enter together at code 31 -> 32, where the error is a DNL of about
# 32 x (the unit's current error) LSB). Calibration, the DAC's DC bench (trimdac_dc, ITUNE
# nominal: ~31 nA per unit, VIB4 0.74 V), dnl_max in LSB (always at code 31 -> 32) at the CI points:
#   unit_werr  tt/27C/1.8V  ss/125C/1.62V  ff/-40C/1.98V   worst
#    0           -0.009       -0.047         -0.003         0.047 ss (design)
#   -0.040       -0.336       -0.120         -0.304         0.336 tt
#   -0.050       -0.414       -0.135         -0.374         0.414 tt
#   -0.055       -0.454       -0.142         -0.409         0.454 tt   <- dac_unit_inside
#   -0.060       -0.492       -0.149         -0.443         0.492 tt
#   -0.065       -0.530       -0.155         -0.476         0.530 tt
#   -0.080       -0.643       -0.172         -0.572         0.643 tt
#   -0.100       -0.788       -0.189         -0.690         0.788 tt
#   -0.120       -0.926       -0.200         -0.796         0.926 tt   <- dac_unit
#   -0.160       -1.176       -0.204         -0.966         1.176 tt (step -0.18: not monotonic)
# The current follows the width weakly in the kit's models: a 1 um unit sits at the lower edge of
# the pfet_01v8 bin W 1.0-1.26 um; narrower units fall in bin 0.84-1.0 um, where (one unit at
# ~31 nA, L 1 um) W 0.88 carries 0.971 x the current of W 1.0 at tt, 0.996 x at ss/125 C, 0.975 x
# at ff/-40 C: ~0.25 x the width error at tt and ff, ~0.04 x at ss. Inside the unit's own bin the
# current falls as W grows (W 1.04: 0.987 x at tt, 0.959 x at ff; W 1.01 at ss: 1.015 x), so a wider
# error is not monotonic in its size (+1 %: +0.42 LSB at ss and -1.01 at ff, +4 %: +0.11 at ss):
# the planted errors are narrower. The verdicts below hold the spec rows' own limits, not these.
DAC_FAULTS = {
    # name: (unit_werr, werr_bit, expected verdict of rows dac_dnl and dac_monotonic)
    "dac_unit": (-0.12, -1, "FAIL"),
    "dac_unit_inside": (-0.055, -1, "PASS"),
}
DAC_ROWS = ("dac_dnl", "dac_monotonic")


def dac_verdict(results: dict, label: str) -> tuple[str, str]:
    """Rows dac_dnl and dac_monotonic on a DAC fault's results: (actual, detail). "FAIL" if either
    row fails on measured figures, "PASS" if both pass, else the first other status (a DC bench
    without figures is no measured failure)."""
    got = [row_verdict(results, label, r, nd=3) for r in DAC_ROWS]
    detail = "; ".join(d for _, d in got)
    acts = [a for a, _ in got]
    if "FAIL" in acts:
        return "FAIL", detail
    if all(a == "PASS" for a in acts):
        return "PASS", detail
    return next(a for a in acts if a not in ("PASS", "FAIL")), detail


def _layout():
    from .layout import signoff
    from .layout.build import build
    return build, signoff


def layout_fault(fault: str, checks: tuple, netlist: Path) -> dict:
    """Build the layout with `fault` planted; run each check; {check: (failed, detail)}."""
    build, so = _layout()
    d = WORK / (fault or "none")
    gds = d / "pump.gds"
    out = {}
    log = io.StringIO()
    with contextlib.redirect_stdout(log):
        build(netlist, "pump", d / "layout", gds=gds, fault=fault)
    for check in checks:
        if _disabled(check.split("_")[0]) or _disabled(check):
            out[check] = (False, "check disabled")
            continue
        buf = io.StringIO()
        with contextlib.redirect_stdout(buf):
            if check == "lvs":
                rc = so.lvs(gds, "pump", netlist, d / "lvs")
            elif check.startswith("drc"):
                rc = so.drc(gds, "pump", d / "drc")
            elif check == "post_spec":
                rc = _post_spec(gds, d)
            else:
                raise ValueError(check)
        text = buf.getvalue()
        if check == "drc_magic":
            failed = "magic drc(full): 0 error" not in text
        elif check == "drc_klayout":
            failed = "feol+beol+offgrid: 0 errors" not in text
        else:
            failed = rc != 0
        last = [ln for ln in text.splitlines() if ln.strip()][-1:] or [""]
        out[check] = (failed, last[0].strip())
    return out


def _post_spec(gds: Path, d: Path) -> int:
    """Extract the faulty layout, run the start-up bench at tt on it, hold vout/ripple."""
    from .layout.pex import pex
    pnet = d / "pex" / "pump.spice"
    rc = pex(gds, "pump", pnet, d / "pex", kinds=("c",))
    # The C-only extraction: an open flying capacitor halves the pump's charge per cycle, a gross
    # failure that needs no wiring R to be seen (and C-only runs ~3x faster). pex's own
    # operating-point check fails on this fault (the opened top plate is a node with capacitors
    # only: singular matrix); that is not the spec check. The netlists are written before that
    # check; a copy with a 1 Tohm shunt from every node (.option rshunt: ~2 pA per node) gives
    # the floating plate a DC path so that the start-up bench can run and be judged.
    cnet = pnet.with_name("pump_c.spice")
    if not cnet.exists():
        print(f"post_spec: extraction wrote no netlist (pex rc {rc})")
        return 1
    shunted = pnet.with_name("pump_c_rshunt.spice")
    shunted.write_text("* the C-only extraction with a DC path from every node (planted-fault bench only)\n"
                       ".option rshunt=1e12\n" + cnet.read_text())
    label = f"fault_post_{d.name}"  # own simulation folders per layout (they run side by side)
    nl = benches.Netlists(shunted, label=label, vsq=benches.POST_VSQ, vtri=benches.POST_VTRI,
                          extracted=True)
    res = benches.pump_suite(nl, [Cond()], form="ci", only=("start",), off=False)
    results = {label: res}
    (d / "results.json").write_text(json.dumps(results, indent=1))
    failed, detail = spec_verdict(results, label, ("vout", "ripple", "i_active"))
    print(f"post_spec: {detail}")
    return 1 if failed else 0


LAYOUT_FAULTS = {
    # name: (how it is planted, checks that must fail, rows for the post-layout spec check)
    "open_cf": ("layout: flying capacitor CF2 left unconnected at its top plate", ("lvs", "post_spec")),
    "spacing": ("layout: two met1 shapes moved closer than the met1 spacing rule", ("drc_magic", "drc_klayout")),
    "missize": ("layout: doubler switch MN1 drawn at a different width", ("lvs",)),
    "short": ("layout: the two flying-cap top nodes T1/T2 shorted", ("lvs",)),
    "open_bias": ("layout: the wfg's IB3 mirror gate line cut", ("lvs",)),
    "no_dnw": ("layout: the deep n-well under MN1/MN2 removed", ("lvs",)),
    "dac_unit": ("layout: one trim DAC unit (MSB unit MPB5_3) drawn at 1.5 x its width", ("lvs",)),
    "trim_open": ("layout: code pin TRIM3 cut from the DAC (its global track opened beside the port)", ("lvs",)),
}


def _layout_fault_safe(fault: str | None, checks: tuple, netlist: Path) -> dict:
    try:
        return layout_fault(fault, checks, netlist)
    except Exception as e:  # noqa: BLE001 - a fault that cannot be planted is not caught
        if fault is None:  # the unfaulted layout that cannot be built fails every check
            return {c: (True, f"could not build/check: {str(e).splitlines()[0]}") for c in checks}
        return {c: (False, f"could not plant/check: {str(e).splitlines()[0]}") for c in checks}


def verdict(expected: str, ok: bool) -> str:
    """A row expected to fail is CAUGHT or ESCAPED; one expected to pass (the unfaulted design, a
    fault within the limit) PASSes or FAILs."""
    if expected == "FAIL":
        return "CAUGHT" if ok else "ESCAPED"
    return "PASS" if ok else "FAIL"


def main() -> int:
    t0 = time.time()
    rows = []
    nlp = BUILD / "netlist" / "pump.spice"
    if not nlp.exists():
        flow.write_netlists()
    pvt, _, _ = flow.conditions("ci")
    print("faults: symmetry stage (schematic: mirror 1:1, M15 width errors) and trim DAC (unit width "
          "errors) ...", file=sys.stderr)
    wfg_res = _schematic_faults({"mirror_1to1": {"sym_ratio": 1},
                                 **{n: {"m15_werr": v} for n, (v, _) in MIDPOINT_FAULTS.items()}},
                                {n: {"unit_werr": v, "werr_bit": b} for n, (v, b, _) in DAC_FAULTS.items()},
                                pvt)
    caught, detail = mirror_fault(pvt, wfg_res["mirror_1to1"])
    rows.append(("mirror_1to1", "schematic: wfg generator sym_ratio=1 (M15 = M14)", "spec (midpoint)", "FAIL",
                 "FAIL" if caught else "PASS", caught, detail))
    for name, (werr, exp) in MIDPOINT_FAULTS.items():
        how = (f"schematic: wfg generator m15_werr={werr:g} (M15 {abs(werr) * 100:g} % "
               f"{'narrower' if werr < 0 else 'wider'} than 2 x M14)")
        if _disabled("spec"):
            act, det = "PASS", "spec check disabled"  # a no-op check sees nothing
        else:
            act, det = midpoint_verdict(wfg_res[name], _label(name))
        rows.append((name, how, "spec (midpoint)", exp, act, act == exp, det))
    for name, (werr, bit, exp) in DAC_FAULTS.items():
        how = (f"schematic: trimdac generator unit_werr={werr:g} werr_bit={bit} (the "
               f"{'MSB' if bit == -1 else f'bit {bit}'}'s units {abs(werr) * 100:g} % "
               f"{'narrower' if werr < 0 else 'wider'})")
        if _disabled("spec"):
            act, det = "PASS", "spec check disabled"
        else:
            act, det = dac_verdict(wfg_res[name], _label(name))
        rows.append((name, how, f"spec ({', '.join(DAC_ROWS)})", exp, act, act == exp, det))
    try:
        _layout()
        have_layout = True
    except ImportError as e:
        have_layout = False
        print(f"faults: no layout flow ({e})", file=sys.stderr)
    if have_layout:
        # the unfaulted design must pass the same checks (else "caught" means nothing). Each
        # layout (unfaulted, then one per fault) is built and checked in a process of its own,
        # one per CPU: the checks' output is captured per process.
        base_checks = ("lvs", "drc_magic", "drc_klayout", "post_spec")
        todo = [(None, "unfaulted layout", base_checks)] + [(f, how, c) for f, (how, c) in LAYOUT_FAULTS.items()]
        with ProcessPoolExecutor(max(1, min(workers(), len(todo)))) as ex:
            futs = [ex.submit(_layout_fault_safe, f, c, nlp) for f, _, c in todo]
            for (fault, how, checks), fut in zip(todo, futs):
                res = fut.result()
                print(f"faults: {fault or 'unfaulted layout'} done ({time.time() - t0:.0f} s)", file=sys.stderr)
                for check, (failed, det) in res.items():
                    if fault is None:
                        rows.append(("none", how, check, "PASS", "FAIL" if failed else "PASS", not failed, det))
                    else:
                        rows.append((fault, how, check, "FAIL", "FAIL" if failed else "PASS", failed, det))
    print("\n| fault | planted | check | expected | actual | verdict | detail |\n|---|---|---|---|---|---|---|")
    for name, how, check, exp, act, ok, det in rows:
        print(f"| {name} | {how} | {check} | {exp} | {act} | {verdict(exp, ok)} | {det} |")
    escaped = [r[0] + "/" + r[2] for r in rows if not r[5] and r[3] == "FAIL"]
    failed = [r[0] + "/" + r[2] for r in rows if not r[5] and r[3] != "FAIL"]
    (WORK / "faults.json").write_text(json.dumps([dict(zip(("fault", "planted", "check", "expected", "actual",
                                                             "caught", "detail"), r)) for r in rows], indent=1))
    print(f"\nfaults: {sum(r[5] for r in rows)}/{len(rows)} as expected (caught, or passed where expected to "
          f"pass) ({time.time() - t0:.0f} s)")
    if escaped:
        print(f"faults: ESCAPED: {', '.join(escaped)}")
    if failed:
        print(f"faults: FAILED where expected to pass: {', '.join(failed)}")
    if escaped or failed:
        return 1
    if not have_layout:
        return 1
    return 0
