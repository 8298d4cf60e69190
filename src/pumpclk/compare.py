"""Two sets of bench results, figure by figure, against stated tolerances.

    python -m pumpclk compare NEW.json[:label] OLD.json[:label] [--benches pump_start,...]

For every bench, condition and figure that both hold: the difference and its tolerance. Used to show
that a change to how the benches run (solver, netlist reduction, a run continued from another's
state) moves no figure beyond its tolerance. Exit status 1 if any figure moves beyond it or is
missing on one side.

Each tolerance is far below what the spec table can resolve (the limits and typical margins are
given beside) and above the numerical noise of the step controls (trtol=1 against reltol=1e-4 or a
0.5 ns step limit moved ripple by 0.01-0.1 mV; the KLU solver moved VOUT by 0.02 mV).
"""
from __future__ import annotations

import json
import math
from pathlib import Path

# figure: (tolerance, relative?, why)
TOL = {
    # VOUT levels: 1 mV, 1/40 of the 40 mV that the brief's 3.2 V leaves an ideal doubler at 1.62 V
    **{k: (1e-3, False, "VOUT level") for k in ("vout", "vout_mean", "vout_max", "vout_5u", "vout_final",
                                                 "vout_before_first_off", "vout_disabled", "vout_off")},
    "ripple": (0.5e-3, False, "1 % of the 50 mV limit"),
    "ripple_5u": (0.5e-3, False, "1 % of the 50 mV limit"),
    "vout_drift": (0.5e-3, False, "settling left in the steady window"),
    **{k: (1e-3, False, "VOUT step response") for k in ("droop", "droop_1u", "overshoot", "overshoot_unload")},
    # a settling time read as the last excursion beyond max(10 mV, ripple): one clock period
    "t_recover": (0.5e-6, False, "one 2 MHz clock period"),
    **{k: (0.002, True, "1/25 of clock_typical's +/-5 % window") for k in ("freq", "freq_max", "freq_min")},
    "f_ratio": (0.002, False, "1/50 of the +/-10 % window"),
    "vpp_ratio": (0.002, False, "1/50 of the +/-10 % window"),
    "vpp": (1e-3, False, "1/300 of the 0.3 V swing"),
    "duty": (0.002, False, "0.2 % of the period"),
    "mid_err": (0.5e-3, False, "1/40 of the 20 mV limit"),
    "mid_err_min": (0.5e-3, False, "1/40 of the 20 mV limit"),
    "i_active": (0.005, True, "0.5 % (margin ~35 %)"),
    "t90": (50e-9, False, "0.5 % of the 10 us limit"),
    "t90_last": (50e-9, False, "0.5 % of the 10 us limit"),
    "stress": (5e-3, False, "1/16 of the ~80 mV margin at 1.98 V"),
    "stress_peak": (10e-3, False, "sub-ns spikes (reported, not a row)"),
    "iref_headroom": (1e-3, False, "pin voltage"),
    "itune_headroom": (1e-3, False, "pin voltage"),
    # the oscillator alone (wfg benches)
    "idd": (0.005, True, "0.5 % of the supply current"),
    "mid": (0.5e-3, False, "1/40 of the 20 mV midpoint limit"),
    **{k: (1e-3, False, "1/300 of the 0.3 V swing") for k in ("vmax", "vmin", "tri_max", "tri_min")},
    "period_jitter": (1e-3, False, "0.1 % of the period (deterministic runs: ~1e-4)"),
    "t_start": (20e-9, False, "4 % of the first period"),
    "f_paper": (0.005, True, "the paper's f from the measured Vpp"),
    # the bench's own settings and what the sizing equations give for them: they must not change
    **{k: (1e-9, True, "a setting of the bench") for k in ("ib3", "ib4", "f_eq", "vpp_eq")},
    "stress_named": (5e-3, False, "the stress at the device method A named, as stress"),
    # the trim (trim.py): the code found, its clock's error, the DAC alone
    "code": (0, False, "the trim code found: a step of the DAC is 1.6 % of the clock"),
    "freq_err": (0.002, False, "1/25 of clock_typical's +/-5 % window, as freq"),
    **{k: (0.001, True, "0.1 % of a gain: 1/16 of the DAC's ~1.6 % step") for k in
       ("gain_mid", "gain_min", "gain_max", "range")},
    "lsb": (0.005, True, "0.5 % of the DAC step"),
    "lsb_rel_max": (0.001, False, "0.1 % of a gain"),
    **{k: (0.02, False, "1/25 of the 0.5 LSB DNL limit") for k in ("dnl_max", "inl_max", "step_min")},
    **{k: (0.001, True, "0.1 % of a code's current") for k in
       ("ib4_codes", *(f"{a}_c{i}" for a in ("ib4", "idd") for i in range(256)))},
    # disabled currents (pA-nA): 2 % relative, or 1 pA where the current is near zero
    **{k: (0.02, True, "2 % of a leakage current") for k in ("i_off", "i_vdd", "i_iref", "i_itune")},
}
FLOOR = {"i_off": 1e-12, "i_vdd": 1e-12, "i_iref": 1e-12, "i_itune": 1e-12}
# the trim search's record of its own path (which codes it tried, their clocks, how many runs): the
# procedure, not the block; its result (code, freq, freq_err) is compared
SKIP = {"done", "error", "codes", "freqs", "steps", "f_step", "f_step_codes", "at_end",
        # where the DAC's largest DNL and smallest step lie (a code number; their sizes are compared)
        "dnl_at", "step_min_at"}


def load(spec: str) -> tuple[dict, str]:
    """'file.json[:label]' -> (results of that label, name)."""
    path, _, label = spec.partition(":")
    data = json.loads(Path(path).read_text())
    label = label or "post_layout"
    if label not in data:
        raise ValueError(f"{path} has no results labelled {label!r}; it has {', '.join(sorted(data))}")
    return data[label], f"{path}:{label}"


def compare(new: dict, old: dict, benches: tuple | None = None) -> list[dict]:
    rows = []
    for bench in sorted(set(new) & set(old)):
        if benches and bench not in benches:
            continue
        for cond in sorted(set(new[bench]) | set(old[bench])):
            a, b = new[bench].get(cond), old[bench].get(cond)
            if a is None or b is None:
                rows.append({"bench": bench, "cond": cond, "figure": "-", "new": None, "old": None,
                             "diff": None, "tol": None, "ok": False, "why": "condition on one side only"})
                continue
            for fig in sorted(set(a) | set(b)):
                if fig in SKIP or fig.startswith("_") or isinstance(a.get(fig, b.get(fig)), str):
                    continue
                x, y = a.get(fig), b.get(fig)
                if isinstance(x, list) or isinstance(y, list):
                    # per-code figures (the DAC's IB4 at every code): the largest difference
                    if isinstance(x, list) and isinstance(y, list) and len(x) == len(y):
                        k = max(range(len(x)), key=lambda i: abs(x[i] - y[i]))
                        x, y = x[k], y[k]
                    else:
                        x, y = (None, y) if not isinstance(x, list) else (x, None)
                # the second measurement (m2_<figure>, twomethod.py) moves within its figure's tolerance
                tol = TOL.get(fig.removeprefix("m2_"))
                row = {"bench": bench, "cond": cond, "figure": fig, "new": x, "old": y}
                if x is None or y is None or (isinstance(x, float) and math.isnan(x)):
                    row.update(diff=None, tol=tol and tol[0], ok=x is None and y is None, why="missing")
                elif tol is None:
                    row.update(diff=x - y, tol=None, ok=False, why="no stated tolerance")
                else:
                    t, rel, why = tol
                    d = (x - y) / abs(y) if rel and abs(y) > FLOOR.get(fig, 0.0) else x - y
                    if rel and abs(y) <= FLOOR.get(fig, 0.0):
                        t, rel = FLOOR[fig], False
                    row.update(diff=d, tol=t, rel=rel, ok=abs(d) <= t, why=why)
                rows.append(row)
    return rows


def table(rows: list[dict], only_bad: bool = False) -> str:
    out = ["| bench | condition | figure | new | old | difference | tolerance | |", "|---|---|---|---|---|---|---|---|"]
    for r in rows:
        if only_bad and r["ok"]:
            continue
        rel = r.get("rel")
        f = (lambda v: "-" if v is None else f"{v:.6g}")
        d = "-" if r["diff"] is None else (f"{100 * r['diff']:+.3f} %" if rel else f"{r['diff']:+.3g}")
        t = "-" if r["tol"] is None else (f"{100 * r['tol']:g} %" if rel else f"{r['tol']:g}")
        out.append(f"| {r['bench']} | {r['cond']} | {r['figure']} | {f(r['new'])} | {f(r['old'])} | {d} | {t} | "
                   f"{'ok' if r['ok'] else 'MOVED: ' + r['why']} |")
    return "\n".join(out)


def main(new_spec: str, old_spec: str, benches: str | None = None, all_rows: bool = False) -> int:
    new, nn = load(new_spec)
    old, on = load(old_spec)
    rows = compare(new, old, tuple(benches.split(",")) if benches else None)
    bad = [r for r in rows if not r["ok"]]
    print(f"compare {nn} against {on}: {len(rows)} figures, {len(bad)} beyond tolerance")
    print(table(rows, only_bad=not all_rows))
    worst = {}
    for r in rows:
        if r["diff"] is not None and r["tol"]:
            k = r["figure"]
            q = abs(r["diff"]) / r["tol"]
            if q > worst.get(k, (0, None))[0]:
                worst[k] = (q, r)
    print("\nlargest move of each figure, as a fraction of its tolerance:")
    for k, (q, r) in sorted(worst.items(), key=lambda kv: -kv[1][0]):
        print(f"  {k:22s} {q:6.2f}  ({r['bench']} {r['cond']})")
    return 1 if bad else 0
