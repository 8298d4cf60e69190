"""Datasheet: reports/datasheet.md and its plots, from build/results.json and the waveforms of
the last bench run (no simulation of its own). `python -m pumpclk datasheet`.

collect() gathers what the datasheet shows into one dict, written as reports/data/datasheet.json:
the figures it uses from build/results.json and the layout facts, the spec rows and the unmet list
as they were, the sizing equation's values, the kit's resistor corners, the plots it made, the
commit the results came from and the date. render(data) writes the text from that dict alone, so
`python -m pumpclk reports` reproduces the committed datasheet without simulation (reports.py)."""
from __future__ import annotations

import json
import math
from pathlib import Path

import numpy as np

from . import benches, flow, reports, sizing, spec
from .sim import BUILD, Cond, read_run

ROOT = Path(__file__).resolve().parents[2]
REPORTS = ROOT / "reports"
S = sizing.default()

# figures the datasheet's text reads beyond those the spec rows name (bench -> figures)
EXTRA = {
    "pump_start": ("freq", "i_active", "iref_headroom", "itune_headroom", "vout_disabled"),
    "pump_200k": ("freq",),
    "pump_off": ("vout_off",),
    "wfg_osc": ("freq", "vpp", "mid_err", "idd"),
    "wfg_ib4": ("ib4", "freq"),
    "wfg_ib3": ("ib3", "vpp"),
    "wfg_mc": ("mid_err", "freq"),
    # the trim (trim.py): the search at each part's trim point, the trimmed clock, the 200 kHz
    # setting with the same code, and the DAC alone
    "pump_trim": ("code", "freq", "freq_err", "m2_freq", "m2_freq_err", "codes", "freqs", "steps", "at_end",
                  "f_step", "f_step_codes"),
    "pump_trimmed": ("freq", "code"),
    "pump_trim200": ("freq", "freq_err", "code"),
    "trimdac_dc": ("gain_mid", "gain_min", "gain_max", "range", "lsb", "lsb_rel_max", "dnl_max", "dnl_at",
                   "inl_max", "step_min", "step_min_at"),
}
LABELS = ("schematic", "post_layout")


def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "figure.dpi": 90, "axes.grid": True, "grid.alpha": 0.3,
                         "lines.linewidth": 1.0})
    return plt


def _save(fig, name: str) -> str:
    path = REPORTS / name
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    import matplotlib.pyplot as plt
    plt.close(fig)
    return name


def _raw(sim_dir: Path, bench: str, cond: Cond, name: str) -> dict | None:
    d = Path(sim_dir) / bench / (cond.tag + (f"_{name}" if name else ""))
    return read_run(d) if (d / "out.raw").exists() else None


def _nominal(sp: dict) -> Cond:
    c, t, v = sp["operating"]["nominal"]
    return Cond(c, float(t), float(v))


def _cond_text(c: Cond) -> str:
    return f"{c.corner} {c.temp:g} C {c.vdd:g} V"


def plot_pump(sim_dir: Path = BUILD / "sim", cond: Cond | None = None,
              label: str = "schematic") -> list[tuple[str, str]]:
    plt = _plt()
    out = []
    c = cond or Cond()
    w = _raw(sim_dir, "pump_tran", c, f"start_{label}")
    if w:
        t = w["time"] * 1e6
        fig, ax = plt.subplots(2, 1, figsize=(6.4, 4.0), sharex=True)
        ax[0].plot(t, w["vout"], label="VOUT")
        ax[0].plot(t, w["xdut.xdbl.t1"], lw=0.5, alpha=0.6, label="T1 (flying-cap top)")
        ax[0].axhline(0.9 * float(np.mean(w["vout"][t > t[-1] - 2])), ls="--", c="k", lw=0.6, label="90 %")
        ax[0].set_ylabel("V")
        ax[0].legend(loc="lower right", fontsize=7)
        ax[1].plot(t, w["en"], label="EN")
        ax[1].plot(t, w["xdut.xclk.vdrv"], label="driver supply (soft start)")
        ax[1].set_xlabel(f"time (us); EN rises at {benches.T_EN * 1e6:g} us")
        ax[1].set_ylabel("V")
        ax[1].legend(loc="lower right", fontsize=7)
        fig.suptitle(f"Start-up from a cold enable, {benches.ILOAD * 1e6:g} uA load, {_cond_text(c)}")
        out.append(("Start-up from a cold enable", _save(fig, "plot_startup.png")))
    w = _raw(sim_dir, "pump_tran", c, f"toggle_{label}")
    if w:
        t = w["time"] * 1e6
        fig, ax = plt.subplots(figsize=(6.4, 2.8))
        ax.plot(t, w["vout"], label="VOUT")
        ax.plot(t, w["en"], label="EN")
        ax.set_xlabel("time (us)")
        ax.set_ylabel("V")
        ax.legend(fontsize=7)
        ax.set_title(f"Enable toggling, re-enabled before VOUT decays ({_cond_text(c)})")
        out.append(("Enable toggling", _save(fig, "plot_toggle.png")))
    w = _raw(sim_dir, "pump_tran", c, f"load_{label}")
    if w:
        t = w["time"] * 1e6
        k = t > benches.T_LOAD * 1e6 - 2
        fig, ax = plt.subplots(2, 1, figsize=(6.4, 3.6), sharex=True, gridspec_kw={"height_ratios": [3, 1]})
        ax[0].plot(t[k], w["vout"][k])
        ax[0].set_ylabel("VOUT (V)")
        ax[1].plot(t[k], w["ild"][k] * 1e6, c="C1")
        ax[1].set_ylabel("load (uA)")
        ax[1].set_xlabel("time (us)")
        fig.suptitle(f"Load steps ({_cond_text(c)})")
        out.append(("Load step", _save(fig, "plot_load.png")))
    return out


def plot_wfg(res: dict, sim_dir: Path = BUILD / "sim", cond: Cond | None = None,
             mid_limit: float | None = None) -> list[tuple[str, str]]:
    plt = _plt()
    out = []
    c = cond or Cond()
    w = _raw(sim_dir, "wfg_osc", c, "schematic")
    if w:
        t = w["time"]
        k = t > t[-1] - 1.2e-6
        fig, ax = plt.subplots(figsize=(6.4, 2.8))
        ax.plot(t[k] * 1e6, w["vsq"][k], label="VSQ (square)")
        ax.plot(t[k] * 1e6, w["vtri"][k], label="VTRI (triangle)")
        ax.axhline(c.vdd / 2, c="k", ls="--", lw=0.7, label="VDD/2")
        ax.set_xlabel("time (us)")
        ax.set_ylabel("V")
        ax.legend(fontsize=7, loc="upper right")
        ax.set_title(f"wfg at the {S.targets.f_nom / 1e6:g} MHz setting, {_cond_text(c)}")
        out.append(("VSQ and VTRI", _save(fig, "plot_wfg.png")))
    sw = res.get("wfg_ib4", {})
    if sw:
        ib4 = np.array([r["ib4"] for r in sw.values()])
        f = np.array([r["freq"] for r in sw.values()])
        o = np.argsort(ib4)
        ib4, f = ib4[o], f[o]
        x = np.geomspace(ib4.min() * 0.8, ib4.max() * 1.25, 60)
        fig, ax = plt.subplots(figsize=(5.2, 3.2))
        ax.loglog(ib4 * 1e6, f / 1e6, "o", label=f"simulated (wfg, {_cond_text(c)})")
        ax.loglog(x * 1e6, [S.f_for(i) / 1e6 for i in x], "-", label="sizing equation f(IB4)")
        ax.loglog(x * 1e6, [S.f_ideal(i) / 1e6 for i in x], ":", label="paper: IB4/(2 CL Vpp)")
        # readable ticks on the log axes (matplotlib labels only the decades otherwise)
        from matplotlib.ticker import FixedLocator, NullLocator, ScalarFormatter
        for axis, ticks in ((ax.xaxis, [0.2, 0.3, 0.5, 1, 2, 3, 5]), (ax.yaxis, [0.1, 0.2, 0.3, 0.5, 1, 2, 3, 5])):
            axis.set_major_locator(FixedLocator(ticks))
            axis.set_minor_locator(NullLocator())
            axis.set_major_formatter(ScalarFormatter())
        ax.grid(True, which="major", alpha=0.3)
        ax.set_xlabel("IB4 = ITUNE (uA)")
        ax.set_ylabel("frequency (MHz)")
        ax.legend(fontsize=7)
        out.append(("Frequency against IB4", _save(fig, "plot_f_ib4.png")))
    sw = res.get("wfg_ib3", {})
    if sw:
        ib3 = np.array([r["ib3"] for r in sw.values()])
        vpp = np.array([r["vpp"] for r in sw.values()])
        o = np.argsort(ib3)
        fig, ax = plt.subplots(figsize=(5.2, 3.2))
        ax.plot(ib3[o] * 1e6, vpp[o], "o", label=f"simulated (wfg, {_cond_text(c)})")
        x = np.linspace(ib3.min() * 0.9, ib3.max() * 1.1, 10)
        ax.plot(x * 1e6, 2 * x * S.r_eff, "-", label="2 * IB3 * R_eff")
        ax.set_xlabel("IB3 (uA)")
        ax.set_ylabel("Vpp of VSQ (V)")
        ax.legend(fontsize=7)
        out.append(("Vpp against IB3", _save(fig, "plot_vpp_ib3.png")))
    mc = res.get("wfg_mc", {})
    if mc:
        mid = np.array([r["mid_err"] for r in mc.values() if r.get("mid_err") is not None]) * 1e3
        where = sorted({k.rsplit("/mc", 1)[0] for k in mc})
        fig, ax = plt.subplots(figsize=(5.2, 3.0))
        ax.hist(mid, bins=max(5, len(mid) // 3))
        if mid_limit is not None:
            for x in (-mid_limit, mid_limit):
                ax.axvline(x, c="r", ls="--", lw=0.8)
        ax.set_xlabel("VSQ midpoint - VDD/2 (mV)")
        ax.set_ylabel("runs")
        from matplotlib.ticker import MaxNLocator
        ax.yaxis.set_major_locator(MaxNLocator(integer=True))
        lim = f"; limit +/-{mid_limit:g} mV" if mid_limit is not None else ""
        ax.set_title(f"Mismatch, {len(mid)} fixed-seed runs ({', '.join(where)}){lim}")
        out.append(("Midpoint under mismatch", _save(fig, "plot_mc_mid.png")))
    return out


def trim_band(sp: dict) -> float | None:
    """The trimmed clock's band around its target as a fraction (spec row clock_trim, +/- limit)."""
    row = next((r for r in sp["rows"] if r["name"] == "clock_trim"), None)
    if row is None or "absmax" not in row["limit"]:
        return None
    return float(row["limit"]["absmax"]) / float(row.get("scale", 1))


def plot_trim(results: dict, band: float | None) -> list[tuple[str, str]]:
    """The clock against the code at each part's trim point (the codes the search tried), schematic
    and post-layout, with the target band: reports/plot_trim.png."""
    from . import trim
    runs = [(lab, k, r) for lab in LABELS for k, r in sorted(results.get(lab, {}).get("pump_trim", {}).items())
            if isinstance(r, dict) and r.get("codes")]
    if not runs:
        return []
    plt = _plt()
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    f0 = trim.F_TARGET / 1e6
    if band:
        ax.axhspan(f0 * (1 - band), f0 * (1 + band), color="0.6", alpha=0.3,
                   label=f"{f0:g} MHz +/- {band * 100:g} % (clock_trim)")
    ax.axhline(f0, c="0.4", lw=0.6)
    ax.axvline(trim.TRIM_MID, c="k", ls=":", lw=0.7, label=f"mid code {trim.TRIM_MID} (untrimmed)")
    corners = sorted({k.split("/")[0] for _, k, _ in runs})
    style = {"schematic": ("o", "-"), "post_layout": ("s", "--")}
    for lab, k, r in runs:
        col = f"C{corners.index(k.split('/')[0]) % 10}"
        mk, ls = style.get(lab, ("^", "-."))
        f = [x / 1e6 for x in r["freqs"]]
        ax.plot(r["codes"], f, ls=ls, marker=mk, ms=3.5, c=col, mfc="none",
                label=f"{k.split('/')[0]} ({lab.replace('_', '-')})")
        if r.get("code") is not None and r.get("freq") is not None:
            ax.plot([r["code"]], [r["freq"] / 1e6], marker=mk, ms=6, c=col)
    ax.set_xlim(-1, trim.TRIM_MAX + 1)
    ax.set_xlabel(f"trim code (TRIM5..TRIM0); filled: the code found")
    ax.set_ylabel("clock (MHz)")
    c = trim.trim_cond("tt")
    ax.set_title(f"Trim search at each part's trim point ({c.temp:g} C, {c.vdd:g} V, the 2 MHz ITUNE)")
    ax.legend(fontsize=6.5, ncol=2)
    return [("Clock against the trim code", _save(fig, "plot_trim.png"))]


def trim_design() -> dict:
    """The trim DAC's design and the trim procedure's settings (sizing.py, trim.py, blocks/trimdac.py)."""
    from . import trim
    from .blocks import trimdac
    return {"bits": S.trim_bits, "n0": S.trim_n0, "nd": S.trim_nd, "mid": S.trim_mid, "max": trim.TRIM_MAX,
            "gain_min": S.trim_gain_min, "gain_max": S.trim_gain_max, "step_max": S.trim_step_max,
            "temp": trim.TRIM_TEMP, "vdd": trim.TRIM_VDD, "f_target": trim.F_TARGET, "f200_target": trim.F200_TARGET,
            "max_steps": trim.MAX_STEPS, "t_clk": trim.T_CLK, "w_clk": trim.W_CLK, "t_200": trim.T_200,
            "w_200": trim.W_200, "vib4_dc": trim.VIB4_DC, "pins": trimdac.pins(S.trim_bits)}


def smallest_headroom(results: dict, pin: str) -> tuple[float, str] | None:
    """Smallest VDD - V(pin) seen in the start-up benches of both labels, and where: the compliance
    a reference source needs (None when no run measured it)."""
    vals = [(r.get(f"{pin}_headroom"), f"{k} ({lab.replace('_', '-')})") for lab in LABELS
            for k, r in results.get(lab, {}).get("pump_start", {}).items()]
    vals = [(v, k) for v, k in vals if v is not None]
    return min(vals) if vals else None


def _stats(vals, target: float | None = None) -> dict | None:
    """n, mean, sigma, min and max of a mismatch run; with a target, also `worst`: the run farthest
    from the target (for the midpoint error the target is 0, i.e. VDD/2; the spec row holds |x|)."""
    v = np.array([x for x in vals if x is not None], dtype=float)
    if not len(v):
        return None
    out = {"n": len(v), "mean": float(v.mean()), "sigma": float(v.std(ddof=1)) if len(v) > 1 else 0.0,
           "min": float(v.min()), "max": float(v.max())}
    if target is not None:
        out["worst"] = float(v[np.argmax(np.abs(v - target))])
    return out


# --- collecting the data --------------------------------------------------------------------

def load(results_path: Path = flow.RESULTS) -> dict:
    """build/results.json with the layout facts of the same build folder (build/layout/pump_layout.json)."""
    results_path = Path(results_path)
    data = json.loads(results_path.read_text()) if results_path.exists() else {}
    lay = results_path.parent / "layout" / "pump_layout.json"
    if lay.exists():
        data["layout"] = json.loads(lay.read_text())
    return data


def needed(sp: dict) -> dict[str, set]:
    """bench -> the figures the datasheet and the spec rows read."""
    need = {b: set(f) for b, f in EXTRA.items()}
    for row in sp["rows"]:
        for src in row["from"]:
            b, fig = src.split(".")
            need.setdefault(b, set()).add(fig)
    return need


def subset(results: dict, need: dict[str, set], labels=LABELS) -> dict:
    """The part of a results dict that `need` names (per label, bench, condition), the error text of a
    run that failed kept; the layout facts the rows read."""
    out: dict = {}
    for lab in labels:
        if lab not in results:
            continue
        out[lab] = {}
        for b, runs in results[lab].items():
            if b not in need or not isinstance(runs, dict):
                continue
            out[lab][b] = {cond: {k: v for k, v in figs.items() if k in need[b] or k == "error"}
                           for cond, figs in runs.items() if isinstance(figs, dict)}
    if "layout" in results:
        out["layout"] = {k: results["layout"][k] for k in sorted(need.get("layout", ())) if k in results["layout"]}
    if "meta" in results:
        out["meta"] = {lab: {k: v for k, v in m.items() if k in ("conditions", "commit")}
                       for lab, m in results["meta"].items() if lab in labels and isinstance(m, dict)}
    return out


def spec_subset(sp: dict, csets=()) -> dict:
    """The spec as the reports need it: rows, the operating range, the named condition sets."""
    return {"rows": sp["rows"], "operating": sp["operating"],
            "conditions": {k: sp["conditions"][k] for k in csets if k in sp["conditions"]}}


def kit_corners() -> dict:
    """res_high_po and MIM of the kit's R/C corners relative to nominal (hand.corner_factors)."""
    from . import hand
    return hand.corner_factors()


def _tuning(res: dict, pres: dict, nom: str) -> list[dict]:
    """The tuning table: the sizing equation (schematic, laid out), the wfg cell and the laid-out pump."""
    rows = []
    for r in sorted(res.get("wfg_ib4", {}).values(), key=lambda r: r["ib4"]):
        rows.append({"itune": r["ib4"], "name": None, "f_eq": S.f_for(r["ib4"]),
                     "f_eq_layout": S.f_for(r["ib4"], layout=True), "f_wfg": r.get("freq"), "f_post": None})
    post_f = {benches.ITUNE_NOM: pres.get("pump_start", {}).get(nom, {}).get("freq"),
              benches.ITUNE_LOW: pres.get("pump_200k", {}).get(nom, {}).get("freq")}
    for name, it in (("range low end", benches.ITUNE_MIN), (f"{S.targets.f_min / 1e3:g} kHz setting", benches.ITUNE_LOW),
                     (f"{S.targets.f_nom / 1e6:g} MHz setting", benches.ITUNE_NOM), ("range high end", benches.ITUNE_MAX)):
        rows.append({"itune": it, "name": name, "f_eq": S.f_for(it), "f_eq_layout": S.f_for(it, layout=True),
                     "f_wfg": None, "f_post": post_f.get(it)})
    return rows


def collect(results: dict, results_path: Path = flow.RESULTS, plots: bool = True, release: str | None = None,
            sim_dir: Path | None = None, date: str | None = None, commit: str | None = None) -> dict:
    """Everything the datasheet shows, from a results dict (with its layout facts). Makes the plots
    (from the waveforms under sim_dir, default the results' build/sim) when asked."""
    from . import unmet
    sp = flow.load_spec()
    todo = unmet.load(spec=sp)
    nomc = _nominal(sp)
    nom = nomc.label()
    res = results.get("schematic", {})
    pres = results.get("post_layout", {})
    mid_row = next((r for r in sp["rows"] if r["name"] == "midpoint"), None)
    mid_limit = mid_row["limit"].get("absmax") if mid_row else None
    made = []
    if plots:
        sd = Path(sim_dir) if sim_dir else Path(results_path).parent / "sim"
        made = plot_pump(sd, nomc) + plot_wfg(res, sd, nomc, mid_limit) + plot_trim(results, trim_band(sp))
    csets = sorted({m.get("conditions") for m in results.get("meta", {}).values() if isinstance(m, dict)} - {None})
    c = S.choices
    return {
        "report": "datasheet",
        "date": date or reports.today(),
        "commit": commit or reports.results_commit(results, results_path),
        "results_file": _shown(results_path),
        "results": subset(results, needed(sp)),
        "spec": spec_subset(sp, csets),
        "unmet": todo,
        "sizing": {"targets": {"f_nom": S.targets.f_nom, "f_min": S.targets.f_min, "iload": S.targets.iload},
                   "iref": S.iref, "ib3": c.ib3, "vpp": c.vpp, "r_eff": S.r_eff, "r_segments": S.r_segments,
                   "cl": S.cl, "cl_par": c.cl_par, "i_k": c.i_k, "t_loop": c.t_loop, "t_wire": c.t_wire,
                   "c_wire": c.c_wire},
        "bench": {"itune_nom": benches.ITUNE_NOM, "itune_low": benches.ITUNE_LOW, "itune_min": benches.ITUNE_MIN,
                  "itune_max": benches.ITUNE_MAX, "iload": benches.ILOAD, "iload_200k": benches.ILOAD_200K,
                  "t_step": benches.T_STEP, "t_en": benches.T_EN},
        "tuning": _tuning(res, pres, nom),
        "trim": trim_design(),
        "kit": {"corners": kit_corners()},
        "plots": [list(p) for p in made],
        "release": release,
    }


def _shown(p: Path) -> str:
    """The results file as the flow names it (build/results.json), wherever the build folder is."""
    p = Path(p).resolve()
    return str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else f"{p.parent.name}/{p.name}"


# --- rendering ------------------------------------------------------------------------------

def _sc(x, k):
    return None if x is None else x * k


def _f(x, n=4):
    return "-" if x is None else (f"{x:.{n}g}" if isinstance(x, (int, float)) and math.isfinite(x) else "n/m")


def mismatch(data: dict) -> dict:
    """Statistics of the mismatch run: the midpoint's worst is the run farthest from VDD/2 (as the
    spec row holds it), the clock's spread is its min, max and sigma."""
    mc = data["results"].get("schematic", {}).get("wfg_mc", {})
    mid = _stats([r.get("mid_err") for r in mc.values()], target=0.0)
    return {"mid": mid, "freq": _stats([r.get("freq") for r in mc.values()]),
            "where": sorted({k.rsplit("/mc", 1)[0] for k in mc}),
            "worst_run": next((k for k, r in sorted(mc.items()) if mid and r.get("mid_err") == mid["worst"]), None)}


def _mc_table(data: dict) -> str:
    ms = mismatch(data)
    mid, fr = ms["mid"], ms["freq"]
    if not mid:
        return "(no mismatch run)"
    lines = [f"{mid['n']} fixed-seed runs at {', '.join(ms['where'])}. The midpoint's worst is the run farthest "
             f"from VDD/2 ({ms['worst_run']}), as the spec row `midpoint` holds it; the clock's spread is its "
             "lowest and highest run.", "",
             "| figure | runs | mean | sigma | min | max | worst (farthest from target) |", "|---|---|---|---|---|---|---|",
             f"| midpoint - VDD/2 (mV) | {mid['n']} | {mid['mean'] * 1e3:.2f} | {mid['sigma'] * 1e3:.2f} | "
             f"{mid['min'] * 1e3:.2f} | {mid['max'] * 1e3:.2f} | {mid['worst'] * 1e3:.2f} |"]
    if fr:
        lines.append(f"| frequency (MHz) | {fr['n']} | {fr['mean'] / 1e6:.4f} | {fr['sigma'] / 1e6:.4f} | "
                     f"{fr['min'] / 1e6:.4f} | {fr['max'] / 1e6:.4f} | - |")
    return "\n".join(lines)


def _pct(x, n=2):
    return "-" if x is None else f"{x * 100:+.{n}f} %"


def _code_clock_table(R: dict, labs: list, name: dict, bench: str, first: str, unit: str, fmt,
                      target: float) -> str:
    """A table of a trim bench's runs (condition rows; per label the code, the clock, its error
    from the target); "" when no label has the bench."""
    keys = sorted({k for lab in labs for k in R[lab].get(bench, {})})
    if not keys:
        return ""
    rows = [f"| {first} | " + " | ".join(f"code ({name[lab]}) | {name[lab]} ({unit}) | error" for lab in labs) + " |",
            "|---|" + "---|---|---|" * len(labs)]
    for k in keys:
        cells = []
        for lab in labs:
            r = R[lab].get(bench, {}).get(k, {})
            f = r.get("freq")
            cells += [str(r.get("code", "-")), fmt(f) if f else "-", _pct(f / target - 1 if f else None)]
        rows.append(f"| {k} | " + " | ".join(cells) + " |")
    return "\n".join(rows)


def trim_section(data: dict, chk: dict, pchk: dict) -> str:
    """The Trim section: the procedure, the trim table, the trimmed clock, the 200 kHz setting with
    the same code and the DAC's own figures, all from the data."""
    td = data.get("trim")
    if not td:
        return "(the data of this datasheet has no trim: it was made before the trim DAC)"
    R, bn, tg = data["results"], data["bench"], data["sizing"]["targets"]
    rows = {r["name"]: r for r in data["spec"]["rows"]}
    labs = [lab for lab in LABELS if lab in R]
    name = {"schematic": "schematic", "post_layout": "post-layout"}
    ft = f"{td['f_target'] / 1e6:g} MHz"
    n0, nd, mid, top = td["n0"], td["nd"], td["mid"], td["max"]

    def lim(row):
        r = rows.get(row)
        return f"{spec.limit_text(r['limit'])} {r.get('unit', '')}".strip() if r else "-"

    def worst(row):
        """'value unit at where (stage)' of a row's check after extraction if there is one, else the schematic's."""
        out = []
        for lab, ck in (("schematic", chk), ("post-layout", pchk)):
            c = ck.get(row)
            if c is not None and c.value is not None:
                out.append(f"{lab} {c.value:.4g} {rows[row].get('unit', '')} at {c.where} ({c.status if c.status != 'N/A' else 'reference'})")
        return "; ".join(out) if out else "not measured"

    proc = (f"Each part is trimmed once, at its trim point: {td['temp']:g} C, {td['vdd']:g} V, ITUNE at the {ft} "
            f"setting ({bn['itune_nom'] * 1e6:.3f} uA), EN high, {bn['iload'] * 1e6:g} uA load. The code on "
            f"TRIM{td['bits'] - 1}..TRIM0 scales IB4 = ITUNE x (N0 + code)/N_D, N0 = {n0}, N_D = {nd}: G = 1 at the mid "
            f"code {mid} (the untrimmed setting), {td['gain_min']:.4f} at code 0 and {td['gain_max']:.4f} at code {top} "
            f"(range {td['gain_max'] / td['gain_min']:.3f}); one code moves IB4 by 1/(N0 + code), "
            f"{td['step_max'] * 100:.2f} % at code 0 to {100 / (n0 + top):.2f} % at code {top}. The search: the clock "
            f"is measured at the mid code; next at the code whose gain would bring it to {ft} were f proportional to "
            "IB4; then at the code interpolated between the two nearest codes measured, with its neighbour across "
            f"{ft}; then in single steps from the best code until the clock has been seen on both sides of {ft} at "
            f"neighbouring codes. The code nearest {ft} is kept, at most {td['max_steps']} measurements a part; "
            f"each measures the clock over the last {td['w_clk'] * 1e6:g} us of a {td['t_clk'] * 1e6:g} us run "
            f"(EN rising at {bn['t_en'] * 1e6:g} us). The code is then held on the TRIM pins by the system. "
            "`python -m pumpclk trim --corner C` runs the search on one simulated part (the extraction if built); "
            "the flow runs it for every process and R/C corner of its condition set (results bench `pump_trim`), "
            "then the clock with each part's code at every condition of the set (`pump_trimmed`) and the "
            f"{tg['f_min'] / 1e3:g} kHz setting with the same code at the trim point (`pump_trim200`).")

    # the trim table: clock against code at each part's trim point
    tt = [f"| part (trim point) | netlist | clock at the codes tried (code: MHz) | code found | G | clock (MHz) | "
          f"error against {ft} | second measurement | clock step to the neighbouring code | runs |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for lab in labs:
        for k, r in sorted(R[lab].get("pump_trim", {}).items()):
            if r.get("code") is None:
                tt.append(f"| {k} | {name[lab]} | {r.get('error', 'no code found')} | - | - | - | - | - | - | - |")
                continue
            tried = ", ".join(f"{c}: {f / 1e6:.4f}" for c, f in zip(r.get("codes", []), r.get("freqs", [])))
            step = (f"{r['f_step'] * 100:.2f} % ({r['f_step_codes'][0]}-{r['f_step_codes'][1]})"
                    if r.get("f_step") is not None else "-")
            end = " (range end)" if r.get("at_end") else ""
            tt.append(f"| {k} | {name[lab]} | {tried} | {r['code']}{end} | {(n0 + r['code']) / nd:.4f} | "
                      f"{r['freq'] / 1e6:.4f} | {_pct(r.get('freq_err'))} | {_pct(r.get('m2_freq_err'))} | {step} | "
                      f"{r.get('steps', '-')} |")
    trim_tab = "\n".join(tt) if len(tt) > 2 else "(no trim in the results)"

    # the trimmed clock over the run's conditions; the 200 kHz setting with the code found at 2 MHz
    f2t = f"{td['f200_target'] / 1e3:g} kHz"
    trimmed_tab = _code_clock_table(R, labs, name, "pump_trimmed", "condition", "MHz",
                                    lambda f: f"{f / 1e6:.4f}", td["f_target"]) \
        or "(no trimmed clock in the results)"
    t200_tab = _code_clock_table(R, labs, name, "pump_trim200", "part (trim point)", "kHz",
                                 lambda f: _f(f / 1e3), td["f200_target"]) \
        or f"(no {f2t} run with the trim code in the results)"

    # the DAC alone
    dac = ["| condition | netlist | G(mid code) | G(0) | G(max code) | range G(max)/G(0) | LSB (nA) | largest relative "
           "step | DNL, largest (LSB, at code) | INL, largest (LSB) | smallest step (LSB, at code) | monotonic |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|",
           f"| designed | - | 1.0000 | {td['gain_min']:.4f} | {td['gain_max']:.4f} | {td['gain_max'] / td['gain_min']:.4f} | "
           f"{bn['itune_nom'] / nd * 1e9:.3f} | {td['step_max'] * 100:.3f} % | 0 | 0 | 1 | yes |"]
    for lab in labs:
        for k, r in sorted(R[lab].get("trimdac_dc", {}).items()):
            if r.get("gain_mid") is None:
                dac.append(f"| {k} | {name[lab]} | {r.get('error', 'not measured')} |" + " - |" * 9)
                continue
            mono = "yes" if r["step_min"] > 0 else "NO"
            dac.append(f"| {k} | {name[lab]} | {r['gain_mid']:.4f} | {r['gain_min']:.4f} | {r['gain_max']:.4f} | "
                       f"{r['range']:.4f} | {r['lsb'] * 1e9:.3f} | {r['lsb_rel_max'] * 100:.3f} % | "
                       f"{r['dnl_max']:+.3f} ({r.get('dnl_at', '-')}) | {r['inl_max']:+.3f} | "
                       f"{r['step_min']:.3f} ({r.get('step_min_at', '-')}) | {mono} |")
    dac_tab = "\n".join(dac)
    plot = next((f"![{cap}]({png})" for cap, png in data["plots"] if png == "plot_trim.png"), "")

    return f"""{proc}

### The search at each part's trim point
Clock against code (every code the search measured), the code found and its error; the row
clock_trim holds the error after extraction ({lim('clock_trim')}): {worst('clock_trim')}.

{trim_tab}

{plot}

### The trimmed clock over the run's conditions
Each part's code (found at its trim point) at every condition of its corner in the run, ITUNE at the {ft}
setting; row clock_trimmed ({lim('clock_trimmed')}): {worst('clock_trimmed')}. The code fixes
IB4/ITUNE only: the clock keeps the drift of Vpp = 2*IB3*R_eff with temperature (IB3 is IREF, from outside)
and of the comparator's delay with the supply (`reports/hand-analysis.md`, Trim).

{trimmed_tab}

### The {f2t} setting with the same code
ITUNE at the {f2t} setting ({bn['itune_low'] * 1e6:.4f} uA), the code found at {ft}, at the trim point; the DAC scales
both settings by the same G. Row clock_trim_200k ({lim('clock_trim_200k')}): {worst('clock_trim_200k')}.

{t200_tab}

### The trim DAC (cell `trimdac` alone)
DC bench `trimdac_dc`: ITUNE = {bn['itune_nom'] * 1e6:.3f} uA, the IB4 pin held at {td['vib4_dc']:g} V, every code in one run;
G = IB4/ITUNE, LSB = (IB4(max code) - IB4(0))/{top}, DNL and INL against that straight line. Rows dac_dnl
({lim('dac_dnl')}): {worst('dac_dnl')}; dac_monotonic ({lim('dac_monotonic')}): {worst('dac_monotonic')}.

{dac_tab}"""


def render(data: dict) -> str:
    """The datasheet's text from its data (reports/data/datasheet.json), nothing else."""
    from . import unmet
    sp, todo, R = data["spec"], data["unmet"], data["results"]
    sz, bn, tg = data["sizing"], data["bench"], data["sizing"]["targets"]
    op = sp["operating"]
    nomc = Cond(op["nominal"][0], float(op["nominal"][1]), float(op["nominal"][2]))
    nom = nomc.label()
    vlo, vhi = min(op["vdds"]), max(op["vdds"])
    tlo, thi = min(op["temps"]), max(op["temps"])
    rows = {r["name"]: r for r in sp["rows"]}
    sch = spec.check(sp, R, "schematic", stage="layout" if "layout" in R else "schematic")
    post = spec.check(sp, R, "post_layout", stage="layout") if "post_layout" in R else None
    chk = {c.row["name"]: c for c in sch}
    pchk = {c.row["name"]: c for c in post} if post else {}
    res = R.get("schematic", {})
    pres = R.get("post_layout", {})
    f_nom_t = f"{tg['f_nom'] / 1e6:g} MHz"
    f_min_t = f"{tg['f_min'] / 1e3:g} kHz"
    iload_t = f"{bn['iload'] * 1e6:g} uA"
    typ = {}
    for row in sp["rows"]:
        for src in row["from"]:
            b, fig = src.split(".")
            v = res.get(b, {}).get(nom, {}).get(fig)
            if v is not None and row["name"] not in typ:
                typ[row["name"]] = v * float(row.get("scale", 1))
        if row["name"] == "area" and "layout" in R:
            typ["area"] = R["layout"].get("area_mm2")

    def best(name: str):
        """A row's check after extraction when there is one, else the schematic's."""
        c = pchk.get(name)
        return c if c is not None and c.value is not None else chk.get(name)

    def hr(pin):
        got = smallest_headroom(R, pin)
        if got is None:
            return "headroom to VDD (not measured)"
        v, k = got
        return f"to work down to VDD - {v:.2f} V (smallest headroom of the start-up benches, at {k})"

    def vout_off():
        """VOUT with EN low: unloaded (disabled-current bench) and with the load on (before the enable
        of the start-up bench), at the nominal condition."""
        free = res.get("pump_off", {}).get(nom, {}).get("vout_off")
        loaded = res.get("pump_start", {}).get(nom, {}).get("vout_disabled")
        if free is None or loaded is None:
            return "not driven when disabled (not measured)"
        return (f"not driven when disabled: at {_cond_text(nomc)} it stays at {free:.2f} V unloaded (disabled-current "
                f"bench) and falls to {loaded:.2f} V with the {iload_t} load on (start-up bench, before the enable); "
                "re-enable restarts the pump from there (t90 below covers the cold start and the last re-enable of "
                "the toggling bench)")

    lines = ["| parameter | brief | limit | unit | typical (" + _cond_text(nomc) + ") | worst (schematic) | margin | at "
             + ("| worst post-layout | post margin " if post else "") + "| verdict |",
             "|---|---|---|---|---|---|---|---|" + ("---|---|" if post else "") + "---|"]
    for c in sch:
        r = c.row
        verdict = c.status
        cells = [r["name"], r.get("brief", "-"), spec.limit_text(r["limit"]), r.get("unit", ""),
                 _f(typ.get(r["name"])), _f(c.value), _f(c.margin, 3), c.where or "-"]
        if post:
            p = pchk[r["name"]]
            cells += [_f(p.value), _f(p.margin, 3)]
            if p.status not in ("PASS", "N/A") or verdict == "N/A":
                verdict = p.status  # a row held after extraction only takes the post-layout verdict
        if verdict not in ("PASS", "N/A") and any(e["row"] == r["name"] for e in todo["rows"]):
            verdict += " (unmet list)"
        cells.append(verdict)
        lines.append("| " + " | ".join(cells) + " |")
    table = "\n".join(lines)

    # the clock at the nominal ITUNE at every condition of the run (start-up bench)
    conds = sorted({k for lab in LABELS for k in R.get(lab, {}).get("pump_start", {})})
    clock = [f"| condition | schematic (MHz) | post-layout (MHz) |", "|---|---|---|"]
    for k in conds:
        a = res.get("pump_start", {}).get(k, {}).get("freq")
        b = pres.get("pump_start", {}).get(k, {}).get("freq")
        clock.append(f"| {k} | {_f(a / 1e6 if a else None)} | {_f(b / 1e6 if b else None)} |")
    clock_tab = "\n".join(clock) if conds else "(no start-up bench in the results)"

    tune = ["| ITUNE (uA) | f, equation, schematic (MHz) | f, equation, laid out (MHz) | "
            "f, wfg cell simulated (MHz) | f, laid-out pump simulated (MHz) |", "|---|---|---|---|---|"]
    for t in data["tuning"]:
        it = f"{t['itune'] * 1e6:.3f}" + (f" ({t['name']})" if t["name"] else "")
        tune.append(f"| {it} | {t['f_eq'] / 1e6:.4f} | {t['f_eq_layout'] / 1e6:.4f} | "
                    f"{_f(t['f_wfg'] / 1e6) if t['f_wfg'] else '-'} | {_f(t['f_post'] / 1e6) if t['f_post'] else '-'} |")

    kc = data["kit"]["corners"]["r"]
    f_r_lo, f_r_hi = 1 / kc["high"] - 1, 1 / kc["low"] - 1  # f ~ 1/Vpp ~ 1/R at a fixed IB3

    st = res.get("wfg_osc", {}).get(nom, {})
    pst = res.get("pump_start", {}).get(nom, {})
    lo_ck, hi_ck = best("clock_tune_low"), best("clock_tune_high")
    tune_reach = "not measured"
    if lo_ck and hi_ck and lo_ck.value is not None and hi_ck.value is not None:
        stage = "post-layout" if pchk.get("clock_tune_low") and pchk["clock_tune_low"].value is not None else "schematic"
        tune_reach = (f"ITUNE {bn['itune_min'] * 1e6:.2f}-{bn['itune_max'] * 1e6:.2f} uA reaches "
                      f"{lo_ck.value:.4g} {rows['clock_tune_low'].get('unit', '')} and "
                      f"{hi_ck.value:.4g} {rows['clock_tune_high'].get('unit', '')} at the worst condition of the run "
                      f"({stage})")
    area = R.get("layout", {}).get("area_mm2")
    paper = f"""| (rows of the paper's Table I) | this block ({_cond_text(nomc)}) |
|---|---|
| technology | SKY130, nfet_01v8 / pfet_01v8 / cap_mim_m3_1 / res_high_po only |
| supply | {vlo:g}-{vhi:g} V |
| amplitude Vpp = 2*IB3*R | {_f(st.get('vpp'))} V (IB3 = {sz['ib3'] * 1e6:g} uA, R_eff = {sz['r_eff'] / 1e3:g} kohm) |
| symmetric about VDD/2 | midpoint {_f(_sc(st.get('mid_err'), 1e3), 3)} mV from VDD/2 |
| core frequency | {_f(_sc(st.get('freq'), 1e-6))} MHz (ITUNE = {bn['itune_nom'] * 1e6:.2f} uA) |
| tuning range | {tune_reach} |
| type of circuit | OTA Schmitt trigger (STG1) and gm-C integrator, plus the symmetry stage |
| resistors | R ({sz['r_segments']} segments) and the VDD/2 divider (made inside) |
| capacitor | CL = {sz['cl'] * 1e12:.2f} pF (pfet_01v8 in accumulation) |
| power | wfg {_f(_sc(st.get('idd'), nomc.vdd * 1e6))} uW; whole pump {_f(_sc(pst.get('i_active'), nomc.vdd * 1e6))} uW at {iload_t} load |
| area | {_f(area)} mm2 (whole pump, MIM over the circuits) |"""
    figs = "\n\n".join(f"**{cap}**\n\n![{cap}]({png})" for cap, png in data["plots"] if png != "plot_trim.png")
    td = data.get("trim")
    if td:
        ib4_text = (f"sets IB4 = ITUNE x (N0 + code)/N_D (N0 = {td['n0']}, N_D = {td['nd']}; 1:1 at the mid code "
                    f"{td['mid']}), hence the clock frequency (see Tuning and Trim)")
        trim_pins = (f"\n| TRIM0..TRIM{td['bits'] - 1} | input | trim code, TRIM0 the LSB: static CMOS inputs (gates only) at "
                     f"VSS/VDD levels, held while the block runs; IB4 = ITUNE x (N0 + code)/N_D; untrimmed = the mid "
                     f"code {td['mid']} (TRIM{td['bits'] - 1} high, the others low); the code of each part comes from "
                     "the trim procedure (see Trim) |")
        cells = (f"\nTrim DAC cell `trimdac`: {' '.join(td['pins'])} (ITUNE current in, IB4 current out to the wfg; NT "
                 "the ITUNE mirror's gate line, which the soft start copies).")
        follows = (f"The clock follows IB4 = ITUNE x G(code), G = (N0 + code)/N_D = 1 at the mid code {td['mid']} "
                   "(the untrimmed setting, at which the table below is)")
        trim_ref = "the trim DAC centres each part at its trim point (see Trim)"
    else:
        ib4_text = "sets IB4 1:1, hence the clock frequency (see Tuning)"
        trim_pins = cells = ""
        follows = "The clock follows IB4 = ITUNE"
        trim_ref = "trim ITUNE for an exact frequency"
    runs = ", ".join(f"{k}: {v.get('conditions')}" for k, v in sorted(R.get("meta", {}).items()))
    load_200k = ""
    on_list = [r for r in ("vout_200k", "ripple_200k") if any(e["row"] == r for e in todo["rows"])]
    if on_list:
        load_200k = f"; the brief's {iload_t} there is not met ({', '.join(on_list)}: the unmet list)"
    t90 = best("t90")
    t90_text = (f"the worst t90 of the run is {t90.value:.3g} {rows['t90'].get('unit', '')} at {t90.where} "
                f"(limit {spec.limit_text(rows['t90']['limit'])} {rows['t90'].get('unit', '')})") if t90 and t90.value is not None else "t90 not measured"
    return f"""# pump: boosted gate rail for SKY130 (datasheet)

Charge-pump gate rail (~2*VDD) for the analog switches of a duty-cycled sensor front end, clocked
by an on-chip OTA Schmitt-trigger + gm-C relaxation oscillator with a symmetry stage that keeps
its square wave centred on VDD/2. Devices: nfet_01v8, pfet_01v8, cap_mim_m3_1, res_high_po.
Generated by `make datasheet` on {data['date']} from `{data['results_file']}` of commit {data['commit']}
(runs: {runs or 'none'}); the data it was rendered from is `reports/data/datasheet.json`
(`make reports` re-renders this text from it).

## Pins
| pin | direction | description |
|---|---|---|
| VDD | supply | {vlo:g}-{vhi:g} V |
| VSS | ground | substrate |
| EN | input | high: run; low: every branch off, plates held low (supply current: row i_disabled) |
| IREF | current in | {sz['iref'] * 1e6:g} uA reference into the pin (sets IB3 and all internal bias); the source needs {hr('iref')} |
| ITUNE | current in | {ib4_text}; the source needs {hr('itune')} |
| VOUT | output | boosted rail, ~2*VDD minus load drop; {vout_off()} |{trim_pins}

Oscillator cell `wfg`: VDD VSS EN IB3 IB4 VSQ VTRI (IB3/IB4 currents into the pins).{cells}

## Operating conditions
VDD {vlo:g}-{vhi:g} V; {tlo:g} to {thi:g} C; IREF {sz['iref'] * 1e6:g} uA; ITUNE {bn['itune_min'] * 1e6:.2f}-{bn['itune_max'] * 1e6:.2f} uA
({bn['itune_nom'] * 1e6:.2f} uA for {f_nom_t}, {bn['itune_low'] * 1e6:.3f} uA for {f_min_t}: the sizing equation of the
laid-out block, typical); load 0-{iload_t} at {f_nom_t}; at {f_min_t} the charge per cycle, fixed by the flying caps,
carries {bn['iload_200k'] * 1e6:.2g} uA, the load scaled with the clock{load_200k}. From a cold enable at the
{f_nom_t} setting {t90_text}; the soft start's ramp current comes from ITUNE, so it lasts longer at a lower setting.
The benches change ITUNE only once VOUT has settled ({(bn['t_step'] - bn['t_en']) * 1e6:g} us after the enable): a change
during the start-up is not characterised.

## Specification
Limits from `specs/pump.yaml`: the brief's own figures (beside each), unchanged; rows with brief "-"
are the project's own. Worst case over every condition of the run, with where it occurred.

{table}

## Not yet met
The one list (`specs/unmet.yaml`; `make unmet`): every row, cell and fault of the brief not yet met
or built, with its best measured figure and the attempts made; the reasoning is in
`reports/hand-analysis.md`.{data.get('release') or ''}

{unmet.table(todo, sp)}

## Mismatch (fixed seeds)
{_mc_table(data)}

## Clock at the nominal ITUNE over the run's conditions
Start-up bench, ITUNE = {bn['itune_nom'] * 1e6:.2f} uA{f", mid code {td['mid']} (untrimmed)" if td else ""} (the schematic lacks the laid-out wiring the setting is sized for):

{clock_tab}

## Tuning the frequency
{follows}. Sizing equation (`src/pumpclk/sizing.py`):
1/f = 2*Vpp*(CL + C_par)*(1 + IB4/i_k)/IB4 + 4*t_loop, with Vpp = 2*IB3*R_eff = {sz['vpp']:g} V,
CL = {sz['cl'] * 1e12:.2f} pF, C_par = {sz['cl_par'] * 1e12:.2f} pF, i_k = {sz['i_k'] * 1e6:g} uA, t_loop = {sz['t_loop'] * 1e9:g} ns;
for the laid-out block t_loop grows by t_wire = {sz['t_wire'] * 1e9:g} ns and C by c_wire = {sz['c_wire'] * 1e15:g} fF
(wiring on VSQ, VTRI and the comparator outputs, back-annotated from the extraction): the ITUNE
settings below are those of the laid-out block. CL is a pfet_01v8 in accumulation, so the kit's MIM
corner does not move f; its resistor corner moves Vpp = 2*IB3*R_eff and so f ~ 1/R by
{f_r_lo * 100:+.0f}/{f_r_hi * 100:+.0f} % (res_high_po x{kc['high']:.3f}/x{kc['low']:.3f} in the kit's high/low corner), and
temperature moves it too (the clock over the run's conditions is above): {trim_ref}.

{chr(10).join(tune)}

## Trim
{trim_section(data, chk, pchk)}

## Against the waveform-generator paper
The rows of the waveform-generator paper's Table I ("Performance comparison", section IV, "This work"), filled in for this block; the
paper's own figures are in the paper.

{paper}

## Plots
{figs or '(no plots: no waveforms in the run)'}
"""


def write(results_path: Path = flow.RESULTS, release: str | None = None, sim_dir: Path | None = None) -> Path:
    """reports/datasheet.md and reports/data/datasheet.json (and the plots) from a results file. A
    results file without the schematic and post-layout runs or the layout facts writes nothing: the
    committed datasheet is not replaced by one of missing figures."""
    if not Path(results_path).is_file():
        raise ValueError(f"no results file {results_path}: run the benches first (make sim post)")
    results = load(Path(results_path))
    empty = [lab for lab in ("schematic", "post_layout") if not results.get(lab)]
    if empty:
        raise ValueError(f"{results_path} has no {' and no '.join(repr(e) for e in empty)} results: the datasheet "
                         "needs both (make sim post)")
    if not results.get("layout", {}).get("area_mm2"):
        raise ValueError("no layout facts (build/layout/pump_layout.json): run make layout first")
    REPORTS.mkdir(exist_ok=True)
    return reports.save("datasheet", collect(results, Path(results_path), release=release, sim_dir=sim_dir))


def summary_table(text: str) -> str:
    """The datasheet's spec table alone (printed by make run), from its rendered text."""
    start = text.index("| parameter |")
    end = text.index("\n\n", start)
    return text[start:end]
