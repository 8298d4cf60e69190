"""Datasheet: reports/datasheet.md and its plots, from build/results.json and the waveforms of
the last bench run (no simulation of its own). `python -m pumpclk datasheet`."""
from __future__ import annotations

import json
import math
from pathlib import Path

import numpy as np

from . import benches, flow, sizing, spec
from .sim import BUILD, Cond, read_run

ROOT = Path(__file__).resolve().parents[2]
REPORTS = ROOT / "reports"
S = sizing.default()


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


def _raw(bench: str, cond: Cond, name: str) -> dict | None:
    d = BUILD / "sim" / bench / (cond.tag + (f"_{name}" if name else ""))
    return read_run(d) if (d / "out.raw").exists() else None


def plot_pump(label: str = "schematic") -> list[tuple[str, str]]:
    plt = _plt()
    out = []
    c = Cond()
    w = _raw("pump_tran", c, f"start_{label}")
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
        ax[1].set_xlabel("time after t=0 (us); EN rises at 1 us")
        ax[1].set_ylabel("V")
        ax[1].legend(loc="lower right", fontsize=7)
        fig.suptitle("Start-up from a cold enable, 5 uA load, tt 27 C 1.8 V")
        out.append(("Start-up from a cold enable", _save(fig, "plot_startup.png")))
    w = _raw("pump_tran", c, f"toggle_{label}")
    if w:
        t = w["time"] * 1e6
        fig, ax = plt.subplots(figsize=(6.4, 2.8))
        ax.plot(t, w["vout"], label="VOUT")
        ax.plot(t, w["en"], label="EN")
        ax.set_xlabel("time (us)")
        ax.set_ylabel("V")
        ax.legend(fontsize=7)
        ax.set_title("Enable toggling: off before VOUT decays, a 0.6 us pulse, re-enable (tt 27 C 1.8 V)")
        out.append(("Enable toggling", _save(fig, "plot_toggle.png")))
    w = _raw("pump_tran", c, f"load_{label}")
    if w:
        t = w["time"] * 1e6
        k = t > benches.T_LOAD * 1e6 - 2
        fig, ax = plt.subplots(2, 1, figsize=(6.4, 3.6), sharex=True, gridspec_kw={"height_ratios": [3, 1]})
        ax[0].plot(t[k], w["vout"][k])
        ax[0].set_ylabel("VOUT (V)")
        ax[1].plot(t[k], w["ild"][k] * 1e6, c="C1")
        ax[1].set_ylabel("load (uA)")
        ax[1].set_xlabel("time (us)")
        fig.suptitle("Load steps 0 -> 5 uA -> 0 -> 1 uA -> 0 (tt 27 C 1.8 V)")
        out.append(("Load step", _save(fig, "plot_load.png")))
    return out


def plot_wfg(res: dict) -> list[tuple[str, str]]:
    plt = _plt()
    out = []
    c = Cond()
    w = _raw("wfg_osc", c, "schematic")
    if w:
        t = w["time"]
        k = t > t[-1] - 1.2e-6
        fig, ax = plt.subplots(figsize=(6.4, 2.8))
        ax.plot(t[k] * 1e6, w["vsq"][k], label="VSQ (square)")
        ax.plot(t[k] * 1e6, w["vtri"][k], label="VTRI (triangle)")
        ax.axhline(0.9, c="k", ls="--", lw=0.7, label="VDD/2")
        ax.set_xlabel("time (us)")
        ax.set_ylabel("V")
        ax.legend(fontsize=7, loc="upper right")
        ax.set_title("wfg at the 2 MHz setting, tt 27 C 1.8 V")
        out.append(("VSQ and VTRI", _save(fig, "plot_wfg.png")))
    sw = res.get("wfg_ib4", {})
    if sw:
        ib4 = np.array([r["ib4"] for r in sw.values()])
        f = np.array([r["freq"] for r in sw.values()])
        o = np.argsort(ib4)
        ib4, f = ib4[o], f[o]
        x = np.geomspace(ib4.min() * 0.8, ib4.max() * 1.25, 60)
        fig, ax = plt.subplots(figsize=(5.2, 3.2))
        ax.loglog(ib4 * 1e6, f / 1e6, "o", label="simulated (wfg, tt 27 C)")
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
        ax.plot(ib3[o] * 1e6, vpp[o], "o", label="simulated (wfg, tt 27 C)")
        x = np.linspace(ib3.min() * 0.9, ib3.max() * 1.1, 10)
        ax.plot(x * 1e6, 2 * x * S.r_eff, "-", label="2 * IB3 * R_eff")
        ax.set_xlabel("IB3 (uA)")
        ax.set_ylabel("Vpp of VSQ (V)")
        ax.legend(fontsize=7)
        out.append(("Vpp against IB3", _save(fig, "plot_vpp_ib3.png")))
    mc = res.get("wfg_mc", {})
    if mc:
        mid = np.array([r["mid_err"] for r in mc.values() if r.get("mid_err") is not None]) * 1e3
        fig, ax = plt.subplots(figsize=(5.2, 3.0))
        ax.hist(mid, bins=max(5, len(mid) // 3))
        for x in (-20, 20):
            ax.axvline(x, c="r", ls="--", lw=0.8)
        ax.set_xlabel("VSQ midpoint - VDD/2 (mV)")
        ax.set_ylabel("runs")
        from matplotlib.ticker import MaxNLocator
        ax.yaxis.set_major_locator(MaxNLocator(integer=True))
        ax.set_title(f"Mismatch, {len(mid)} fixed-seed runs (tt_mm, 27 C, 1.8 V); limit +/-20 mV")
        out.append(("Midpoint under mismatch", _save(fig, "plot_mc_mid.png")))
    return out


def _stats(vals):
    v = np.array([x for x in vals if x is not None])
    if not len(v):
        return None
    return {"n": len(v), "mean": float(v.mean()), "sigma": float(v.std(ddof=1)) if len(v) > 1 else 0.0,
            "worst": float(v[np.argmax(np.abs(v - v.mean()))])}


def render(results: dict, plots: bool = True, release: str | None = None) -> str:
    from . import unmet
    sp = flow.load_spec()
    todo = unmet.load(spec=sp)
    sch = spec.check(sp, results, "schematic", stage="layout" if "layout" in results else "schematic")
    post = spec.check(sp, results, "post_layout", stage="layout") if "post_layout" in results else None
    res = results.get("schematic", {})
    typ = {}
    for row in sp["rows"]:
        for src in row["from"]:
            b, fig = src.split(".")
            v = res.get(b, {}).get("tt/27C/1.8V", {}).get(fig)
            if v is not None and row["name"] not in typ:
                typ[row["name"]] = v * float(row.get("scale", 1))
        if row["name"] == "area" and "layout" in results:
            typ["area"] = results["layout"].get("area_mm2")

    def hr(pin):
        """Smallest VDD - V(pin) seen in the start-up benches: the compliance a source needs."""
        vals = [(r.get(f"{pin}_headroom"), k) for lab in ("schematic", "post_layout")
                for k, r in results.get(lab, {}).get("pump_start", {}).items()]
        vals = [(v, k) for v, k in vals if v is not None]
        if not vals:
            return "headroom to VDD (not measured)"
        v, k = min(vals)
        return f"to work down to VDD - {v:.2f} V (smallest headroom, at {k})"

    def vout_off():
        """VOUT with EN low: unloaded (disabled-current bench) and with the 5 uA load on (before the
        enable of the start-up bench), at tt 27 C 1.8 V."""
        r = results.get("schematic", {})
        free = r.get("pump_off", {}).get("tt/27C/1.8V", {}).get("vout_off")
        loaded = r.get("pump_start", {}).get("tt/27C/1.8V", {}).get("vout_disabled")
        if free is None or loaded is None:
            return "not driven when disabled (not measured)"
        return (f"not driven when disabled: unloaded it stays at ~VDD ({free:.2f} V, junction leakage), a load pulls "
                f"it down to two junction drops below VDD ({loaded:.2f} V at 5 uA); re-enable restarts the pump from there "
                "(t90 below covers the cold start and the last re-enable of the toggling bench)")

    def f(x, n=4):
        return "-" if x is None else (f"{x:.{n}g}" if isinstance(x, (int, float)) and math.isfinite(x) else "n/m")

    lines = ["| parameter | brief | limit | unit | typical (tt 27 C 1.8 V) | worst (schematic) | margin | at "
             + ("| worst post-layout | post margin " if post else "") + "| verdict |",
             "|---|---|---|---|---|---|---|---|" + ("---|---|" if post else "") + "---|"]
    pmap = {c.row["name"]: c for c in post} if post else {}
    for c in sch:
        r = c.row
        verdict = c.status
        cells = [r["name"], r.get("brief", "-"), spec.limit_text(r["limit"]), r.get("unit", ""),
                 f(typ.get(r["name"])), f(c.value), f(c.margin, 3), c.where or "-"]
        if post:
            p = pmap[r["name"]]
            cells += [f(p.value), f(p.margin, 3)]
            if p.status not in ("PASS", "N/A") or verdict == "N/A":
                verdict = p.status  # a row held after extraction only takes the post-layout verdict
        if verdict not in ("PASS", "N/A") and any(e["row"] == r["name"] for e in todo["rows"]):
            verdict += " (unmet list)"
        cells.append(verdict)
        lines.append("| " + " | ".join(cells) + " |")
    table = "\n".join(lines)
    mc = res.get("wfg_mc", {})
    ms_mid = _stats([r.get("mid_err") for r in mc.values()])
    ms_f = _stats([r.get("freq") for r in mc.values()])
    mc_tab = "(no mismatch run)"
    if ms_mid:
        mc_tab = ("| figure | runs | mean | sigma | worst |\n|---|---|---|---|---|\n"
                  f"| midpoint - VDD/2 (mV) | {ms_mid['n']} | {ms_mid['mean'] * 1e3:.2f} | {ms_mid['sigma'] * 1e3:.2f} | "
                  f"{ms_mid['worst'] * 1e3:.2f} |\n"
                  f"| frequency (MHz) | {ms_f['n']} | {ms_f['mean'] / 1e6:.4f} | {ms_f['sigma'] / 1e6:.4f} | "
                  f"{ms_f['worst'] / 1e6:.4f} |")
    # frequency against ITUNE: the sizing equation for the schematic cell and for the laid-out
    # block (its layout terms), the wfg cell simulated, the laid-out pump simulated (R+C)
    pres = results.get("post_layout", {})
    post_f = {benches.ITUNE_NOM: pres.get("pump_start", {}).get("tt/27C/1.8V", {}).get("freq"),
              benches.ITUNE_LOW: pres.get("pump_200k", {}).get("tt/27C/1.8V", {}).get("freq")}
    tune = ["| ITUNE (uA) | f, equation, schematic (MHz) | f, equation, laid out (MHz) | "
            "f, wfg cell simulated (MHz) | f, laid-out pump simulated (MHz) |", "|---|---|---|---|---|"]
    for r in sorted(res.get("wfg_ib4", {}).values(), key=lambda r: r["ib4"]):
        tune.append(f"| {r['ib4'] * 1e6:.3f} | {S.f_for(r['ib4']) / 1e6:.4f} | {S.f_for(r['ib4'], layout=True) / 1e6:.4f} "
                    f"| {r['freq'] / 1e6:.4f} | - |")
    for name, it in (("range low end", benches.ITUNE_MIN), ("200 kHz setting", benches.ITUNE_LOW),
                     ("2 MHz setting", benches.ITUNE_NOM), ("range high end", benches.ITUNE_MAX)):
        pf = post_f.get(it)
        tune.append(f"| {it * 1e6:.3f} ({name}) | {S.f_for(it) / 1e6:.4f} | {S.f_for(it, layout=True) / 1e6:.4f} | - "
                    f"| {f(pf / 1e6) if pf else '-'} |")
    st = res.get("wfg_osc", {}).get("tt/27C/1.8V", {})
    pst = res.get("pump_start", {}).get("tt/27C/1.8V", {})
    paper = f"""| | paper (Table I, this work) | this block (tt 27 C 1.8 V) |
|---|---|---|
| technology | UMC 180 nm CMOS | SKY130 (1.8 V devices only) |
| supply | 1.8 V | 1.62-1.98 V |
| amplitude Vpp = 2*IB3*R | 1.2 Vpp (IB3 = 15-60 uA, R = 10 kohm) | {f(st.get('vpp'))} V (IB3 = {S.choices.ib3 * 1e6:g} uA, R_eff = {S.r_eff / 1e3:g} kohm) |
| symmetric about VDD/2 | yes | midpoint {f((st.get('mid_err') or 0) * 1e3, 3)} mV from VDD/2 |
| core frequency | 25 kHz | {f((st.get('freq') or 0) / 1e6)} MHz (ITUNE = {benches.ITUNE_NOM * 1e6:.2f} uA) |
| tuning range | 6.3-2700 kHz (IB4 50 nA-59 uA, CL 10 pF) | 200 kHz-2 MHz guaranteed over PVT (ITUNE {benches.ITUNE_MIN * 1e6:.2f}-{benches.ITUNE_MAX * 1e6:.2f} uA, CL {S.cl * 1e12:.2f} pF) |
| type of circuit | 2 OTA | 2 OTA (STG1, gm-C) + symmetry stage |
| resistors | 1 | R (4 segments) + VDD/2 divider (made inside) |
| capacitor | 10 pF | {S.cl * 1e12:.2f} pF |
| power | 329 uW | wfg {f((st.get('idd') or 0) * 1.8e6)} uW; whole pump {f((pst.get('i_active') or 0) * 1.8e6)} uW at 5 uA load |
| area | 0.022 mm2 (WFG) | {f(results.get('layout', {}).get('area_mm2'))} mm2 (whole pump, MIM over the circuits) |"""
    plots = (plot_pump() + plot_wfg(res)) if plots else []
    figs = "\n\n".join(f"**{cap}**\n\n![{cap}]({png})" for cap, png in plots)
    meta = results.get("meta", {})
    runs = ", ".join(f"{k}: {v.get('conditions')}" for k, v in sorted(meta.items()) if isinstance(v, dict))
    return f"""# pump: boosted gate rail for SKY130 (datasheet)

Charge-pump gate rail (~2*VDD) for the analog switches of a duty-cycled sensor front end, clocked
by an on-chip OTA Schmitt-trigger + gm-C relaxation oscillator with a symmetry stage that keeps
its square wave centred on VDD/2. 1.8 V devices only (nfet_01v8, pfet_01v8, cap_mim_m3_1,
res_high_po). Generated by `make datasheet` from `build/results.json` (runs: {runs or 'none'}).

## Pins
| pin | direction | description |
|---|---|---|
| VDD | supply | 1.62-1.98 V |
| VSS | ground | substrate |
| EN | input | high: run; low: every branch off, < 10 nA, plates held low |
| IREF | current in | 1 uA reference into the pin (sets IB3 and all internal bias); the source needs {hr('iref')} |
| ITUNE | current in | sets IB4 1:1, hence the clock frequency (see Tuning); the source needs {hr('itune')} |
| VOUT | output | boosted rail, ~2*VDD minus load drop; {vout_off()} |

Oscillator cell `wfg`: VDD VSS EN IB3 IB4 VSQ VTRI (IB3/IB4 currents into the pins).

## Operating conditions
VDD 1.62-1.98 V; -40 to 125 C; IREF 1 uA; ITUNE {benches.ITUNE_MIN * 1e6:.2f}-{benches.ITUNE_MAX * 1e6:.2f} uA
({benches.ITUNE_NOM * 1e6:.2f} uA for 2 MHz, {benches.ITUNE_LOW * 1e6:.3f} uA for 200 kHz, typical); load 0-5 uA at
2 MHz; at 200 kHz the charge per cycle, fixed by the flying caps, carries ~0.5 uA (the brief's 5 uA
there is on the unmet list). VOUT after a cold
enable: 90 % in under 10 us at the 2 MHz setting (soft start scales with ITUNE).
Change ITUNE once VOUT has settled: a step down to the bottom of the range during the start-up
leaves the rest of the start-up to full-swing plate edges at the low clock, which put 2.01 V
gate-drain on the doubler's NMOS at ss/-40 C/1.8 V (schematic; 1.98 V allowed).

## Specification
Limits from `specs/pump.yaml`: the brief's own figures (beside each), unchanged; rows with brief "-"
are the project's own. Worst case over every condition of the run, with where it occurred.

{table}

## Not yet met
The one list (`specs/unmet.yaml`; `make unmet`): every row, cell and fault of the brief not yet met
or built, with its best measured figure and the attempts made; the reasoning is in
`reports/hand-analysis.md`.{release or ""}

{unmet.table(todo, sp)}

## Mismatch (fixed seeds)
{mc_tab}

## Tuning the frequency
The clock follows IB4 = ITUNE. Sizing equation (`src/pumpclk/sizing.py`):
1/f = 2*Vpp*(CL + C_par)*(1 + IB4/i_k)/IB4 + 4*t_loop, with Vpp = 2*IB3*R_eff = {S.choices.vpp} V,
CL = {S.cl * 1e12:.2f} pF, C_par = {S.choices.cl_par * 1e12:.2f} pF, i_k = {S.choices.i_k * 1e6:g} uA, t_loop = {S.choices.t_loop * 1e9:g} ns;
for the laid-out block t_loop grows by t_wire = {S.choices.t_wire * 1e9:g} ns and C by c_wire = {S.choices.c_wire * 1e15:g} fF
(wiring on VSQ, VTRI and the comparator outputs, back-annotated from the extraction): the ITUNE
settings below are those of the laid-out block. CL is a pfet_01v8 in accumulation, so the kit's MIM
corner does not move f; its resistor corner (Vpp = 2*IB3*R_eff) moves it by about -12/+17 %, and
temperature by about -10 % at 125 C: trim ITUNE for an exact frequency (the next release's IB4 DAC
does it on chip).

{chr(10).join(tune)}

## Against the waveform-generator paper
{paper}

## Plots
{figs}
"""


def write(results_path: Path = flow.RESULTS, release: str | None = None) -> Path:
    results = flow.load_results(Path(results_path))
    REPORTS.mkdir(exist_ok=True)
    out = REPORTS / "datasheet.md"
    out.write_text(render(results, release=release))
    return out


def summary_table(results: dict) -> str:
    """The datasheet's spec table alone (printed by make run)."""
    text = render(results, plots=False)
    start = text.index("| parameter |")
    end = text.index("\n\n", start)
    return text[start:end]
