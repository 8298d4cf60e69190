"""How much does the wiring resistance of the extraction matter? Numbers, not an assumption.

`make pex` writes two simulation netlists of the same layout: R+C (every signal net split into
its resistor network, no R on VDD/VSS) and C only; the R+C one simulates ~3x slower. `make pexr`
runs the start-up bench (cold enable, 5 uA load, 2 MHz setting) on both at tt 27 C 1.8 V and
compares every figure the spec table takes from it against a tolerance. Measured once: the
wiring R adds a ~6 mV dip on VOUT at each charge transfer (ripple), beyond its 3 mV tolerance,
so the post-layout benches run on the R+C netlist; only the DC bench, where the R network carries
nA, uses the C-only one. Exit status 0; the verdict is in the table and in results.json.
"""
from __future__ import annotations

import json
from pathlib import Path

from . import benches, flow
from .sim import Cond, run_many

# figure: (tolerance, unit scale for printing, unit)
TOL = {
    "vout": (0.010, 1.0, "V"),
    "ripple": (0.003, 1e3, "mV"),
    "freq": (0.01, None, "rel"),      # relative
    "mid_err": (0.002, 1e3, "mV"),
    "i_active": (0.02, None, "rel"),  # relative
    "t90": (0.3e-6, 1e6, "us"),
    "stress": (0.02, 1.0, "V"),
}
CONDS = [Cond("tt", 27.0, 1.8)]


def _measure(nets: dict):
    by_label = {nl.label: benches.pump_measure_factory(nl, {b.name: b for b in benches.pump_benches("ci")})
                for nl in nets.values()}

    def meas(job, res):
        return by_label[job.name.split("_", 1)[1]](job, res)
    return meas


def compare(rc: dict, c: dict) -> list[tuple[str, float, float, float, float, bool]]:
    """[(figure, R+C, C-only, difference, tolerance, ok)] ; relative figures as fractions."""
    rows = []
    for k, (tol, _, unit) in TOL.items():
        a, b = rc.get(k), c.get(k)
        if a is None or b is None:
            rows.append((k, a, b, float("nan"), tol, False))
            continue
        d = (b - a) / a if unit == "rel" else b - a
        rows.append((k, a, b, d, tol, bool(abs(d) <= tol)))
    return rows


def main(rc_path: Path, c_path: Path, results: Path = flow.RESULTS) -> int:
    nets = {"rc": benches.Netlists(rc_path, label="pexr_rc", vsq=benches.POST_VSQ, vtri=benches.POST_VTRI,
                                  extracted=True),
            "c": benches.Netlists(c_path, label="pexr_c", vsq=benches.POST_VSQ, vtri=benches.POST_VTRI,
                                 extracted=True)}
    b = next(b for b in benches.pump_benches("ci") if b.name == "start")
    jobs, keys = [], []
    for k, nl in nets.items():
        for cond in CONDS:
            jobs.append(b.job(nl, cond))
            keys.append((k, cond.label()))
    res = run_many(jobs, _measure(nets), label="pex R vs C")
    out = {k: {"pump_start": {}} for k in nets}
    for (k, lab), r in zip(keys, res):
        out[k]["pump_start"][lab] = r
    ok = True
    table = {}
    print("| figure | condition | R+C | C only | difference | tolerance | |\n|---|---|---|---|---|---|---|")
    for cond in CONDS:
        lab = cond.label()
        rc, c = out["rc"]["pump_start"][lab], out["c"]["pump_start"][lab]
        for k, a, b, d, tol, good in compare(rc, c):
            good = bool(good)
            ok &= good
            _, sc, unit = TOL[k]
            if unit == "rel":
                txt = (f"{a:.5g}", f"{b:.5g}", f"{d * 100:+.2f} %", f"{tol * 100:g} %")
            else:
                txt = (f"{a * sc:.4g}", f"{b * sc:.4g}", f"{d * sc:+.3g} {unit}", f"{tol * sc:g} {unit}")
            print(f"| {k} | {lab} | " + " | ".join(txt) + f" | {'ok' if good else 'R MATTERS'} |")
            table.setdefault(lab, {})[k] = {"rc": a, "c": b, "diff": d, "tol": tol, "ok": good, "unit": unit}
    data = json.loads(results.read_text()) if results.exists() else {}
    data["pex_r"] = {"netlists": {"rc": str(rc_path), "c": str(c_path)}, "figures": table, "ok": ok}
    results.parent.mkdir(parents=True, exist_ok=True)
    results.write_text(json.dumps(data, indent=1, sort_keys=True))
    print("pexr: " + ("wiring R changes no compared figure beyond its tolerance" if ok else
                      "wiring R changes a figure beyond its tolerance: post-layout benches need the R+C netlist"))
    return 0
