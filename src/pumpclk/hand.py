"""Hand analysis (milestone 1): the equations behind every figure of the brief, with numbers.

`python -m pumpclk hand` writes reports/hand-analysis.md and the data it was rendered from,
reports/data/hand.json. The numbers come from the sizing code, the generators' device sizes, the
spec rows, the kit's R/C corner parameters, two small ngspice characterisation runs of the kit's
models (off-state leakage per um and the deep n-well junction; the comparator pair's Vgs), and the
named assumptions of ASSUMPTIONS below, each with its reason; nothing else is typed into the text.
render(data) reads only the data, so `python -m pumpclk reports` re-renders the text without ngspice.
"""
from __future__ import annotations

import math
import re
import subprocess
import tempfile
from pathlib import Path

from . import devices, kit, models, reports, sim, sizing
from .blocks import wfg as wfg_mod
from .captile_report import render_hand_section as tiles_section
from .loss import render_section as loss_section
from .sim import write_spiceinit

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "reports" / "hand-analysis.md"

# Named inputs of the hand analysis that neither the sizing code nor the kit gives: (value, unit, reason).
# They are estimates made before layout and simulation; the benches measure what they stand for.
ASSUMPTIONS = {
    "c_top": (0.20e-12, "pF", "top-plate parasitic of each flying capacitor: MN/MP junctions and gates, "
              "top-plate wiring (estimate before layout)"),
    "a_vt": (5e-3, "mV*um", "Pelgrom threshold-mismatch coefficient, order of magnitude for the kit's "
             "nfet_01v8 (pfet_01v8 similar)"),
    "vov": (0.24, "V", "overdrive of the IB3 mirror units (strong inversion, for matching)"),
    "mim_space": (0.84, "um", "cap_mim_m3_1 plate-to-plate spacing (kit rule), sets the MIM array's pitch"),
    "v_junction": (0.6, "V", "forward drop of MN's drain junction, which clamps the first boosted edge"),
    "vout_cold": (0.3, "V", "VOUT at a cold enable with the load on (the start-up bench measures it: "
                  "vout_disabled)"),
    "c_gate_n": (7.5e-15, "fF/um2", "nfet_01v8 gate capacitance in inversion, for the "
                 "soft-start capacitors CSS and CSSK"),
    "v_ss": (0.8, "V", "part of GSS's ramp over which the soft-start header MSS goes from off to carrying "
             "the drivers (a PMOS threshold plus overdrive below VDD)"),
    "c_bias": (0.2e-12, "pF", "capacitance of a bias line (mirror gates and wiring) that IREF charges at enable"),
    "n_off_um": (70.0, "um", "total width of the off devices that hold VDD when disabled (logic, switches)"),
    "dnw_area": (300.0, "um2", "deep n-well area (estimate before layout; the disabled bench takes the "
                 "layout's geometry)"),
    "iref_copies": (4, "x IREF", "branches of the bias chain that carry IREF"),
    "i_logic": (10e-6, "uA", "dynamic current of the clock logic and driver chain at the nominal clock"),
    "i_dbl_sw": (20e-6, "uA", "doubler switching loss: crossing currents and parasitic charge per cycle"),
}

# Characterisation points of the ngspice runs (conditions from the spec's operating range)
LEAK_CORNER = "ff"    # the leakiest MOS corner
VGS_CORNER = "ss"     # the highest threshold: the comparator pair's common-mode need
LEAK_L = {"n": (devices.MOS_LMIN, 0.5), "p": (devices.MOS_LMIN, 0.35)}  # um: the kit minimum and the lengths in use
DNW_PROBE = (100.0, 40.0)  # um2, um: area and perimeter of the probed deep n-well diode


def _models(corner: str, texts: list) -> str:
    """The model line of a deck of these devices (pumpclk.models: the kit's section, only what they need)."""
    return models.header(corner, models.devices_of(*texts), sim.BUILD / "models")


def _ngspice(deck: str) -> dict:
    with tempfile.TemporaryDirectory() as d:
        write_spiceinit(Path(d))
        (Path(d) / "x.spice").write_text(deck)
        p = subprocess.run(["ngspice", "-b", "x.spice"], cwd=d, capture_output=True, text=True)
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^R (\S+) (\S+)", p.stdout, re.M)}


def _um(x: float) -> str:
    return f"{x:g}".replace(".", "p")


def leakage(corner: str, temp: float, vdd: float) -> dict:
    """Off-state current per um of width (VDD across, gate off) at each length of LEAK_L, and the deep
    n-well to substrate junction (ps2dn diode model) of DNW_PROBE, at one condition."""
    lines, names = [], []
    for l in LEAK_L["n"]:
        n = f"n{_um(l)}"
        lines += [f"v{n} vdd {n} 0", f"x{n} {n} 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l={l:g}"]
        names.append(n)
    for l in LEAK_L["p"]:
        n = f"p{_um(l)}"
        lines += [f"v{n} {n} 0 0", f"x{n} {n} vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l={l:g}"]
        names.append(n)
    area, perim = DNW_PROBE
    deck = "\n".join([f"* leakage per um, {corner} {temp:g} C {vdd:g} V", _models(corner, lines + ["sky130_fd_pr__model__parasitic__diode_ps2dn"]), f".temp {temp:g}",
                      f"vdd vdd 0 {vdd:g}", *lines, f"vd dn 0 {vdd:g}",
                      f"xd 0 dn sky130_fd_pr__model__parasitic__diode_ps2dn area={area:g} perim={perim:g}",
                      ".option abstol=1e-15 reltol=1e-5", ".control", "op",
                      *[f"echo R {n} $&v{n}#branch" for n in names], "echo R dnw $&vd#branch", ".endc", ".end", ""])
    r = _ngspice(deck)
    return {k: abs(v) for k, v in r.items()}


def pair_vgs(corner: str, temp: float, w: float, l: float, nf: int, i: float) -> float:
    """Vgs of a diode-connected nfet_01v8 (the comparator pair) carrying i."""
    deck = f"""* comparator pair Vgs, {corner} {temp:g} C
{_models(corner, ["sky130_fd_pr__nfet_01v8"])}
.temp {temp:g}
ib 0 g {i:g}
xm g g 0 0 sky130_fd_pr__nfet_01v8 w={w:g} l={l:g} nf={nf}
.control
op
echo R vgs $&v(g)
.endc
.end
"""
    return _ngspice(deck)["vgs"]


def corner_factors() -> dict:
    """res_high_po sheet resistance and MIM capacitance of the kit's R/C corners (from the
    model parameter files), relative to nominal."""
    base = kit.root() / "libs.tech/combined/continuous"
    out = {}
    for name, fname, par in (("r", "parameters_res_{}.spice", "sw_sky130_fd_pr__res_high_po_rs"),
                             ("c", "parameters_cap_{}.spice", "sw_cap_mim_ca")):
        vals = {}
        for k in ("nom", "high", "low"):
            txt = (base / fname.format(k)).read_text()
            m = re.search(rf"\.param\s+{par}\s*=\s*\{{([-0-9.e+]+)\+corner_factor\*([-0-9.e+]+)\}}", txt)
            vals[k] = float(m.group(1)) + float(m.group(2))
        out[name] = {k: v / vals["nom"] for k, v in vals.items()}
    return out


def res_tc() -> dict:
    """res_high_po's temperature coefficients as the kit's model has them (continuous/models_resistors.spice,
    subckt sky130_fd_pr__res_high_po): the body's tc1, tc2 and tnom, and the heads' (rhead_model; the kit
    gives them none, taken as 0)."""
    txt = (kit.root() / "libs.tech/combined/continuous/models_resistors.spice").read_text()
    sub = re.search(r"^\.subckt\s+sky130_fd_pr__res_high_po\s.*?^\.ends", txt, re.S | re.M).group(0)

    def model(name: str) -> str:
        return re.search(rf"^\.model\s+{name}\s+r\s*\n((?:\+.*\n)+)", sub, re.M).group(1)

    def value(m: str, key: str):
        got = re.search(rf"\b{key}\s*=\s*\{{?\s*([-\w.+]+)\s*\}}?", m)
        if got is None:
            return None
        v = got.group(1)
        try:
            return float(v)
        except ValueError:  # a parameter name
            return float(re.search(rf"^\.param\s+{re.escape(v)}\s*=\s*([-0-9.e+]+)", txt, re.M).group(1))
    body, head = model("rbody_model"), model("rhead_model")
    return {"tc1": value(body, "tc1"), "tc2": value(body, "tc2"), "tnom": value(body, "tnom"),
            "head_tc1": value(head, "tc1") or 0.0, "head_tc2": value(head, "tc2") or 0.0,
            "head_tnom": value(head, "tnom") or value(body, "tnom")}


SIGNOFF = reports.DATA / "signoff.json"


def signoff_clock(path: Path = SIGNOFF) -> dict | None:
    """The untrimmed clock of the last sign-off record (reports/data/signoff.json): pump_start's clock
    and Vpp ratio at every sign-off point of both netlists, the oscillator's clock under mismatch
    (wfg_mc) and the extracted pump's (pump_mc), with the commit and the condition sets."""
    import json
    if not Path(path).exists():
        return None
    d = json.loads(Path(path).read_text())
    if not d.get("recorded"):
        return None
    r = d["results"]
    out = {"commit": d.get("commit"), "date": d.get("date"),
           "conditions": {lab: m.get("conditions") for lab, m in r.get("meta", {}).items()}, "pump_start": {},
           # whether the recorded circuit had the trim DAC (its benches in the record): if not, its IB4 was ITUNE
           "trim_dac": any(b in r.get(lab, {}) for lab in ("schematic", "post_layout")
                           for b in ("trimdac_dc", "pump_trim"))}
    for lab in ("schematic", "post_layout"):
        out["pump_start"][lab] = {k: {f: v[f] for f in ("freq", "vpp_ratio") if v.get(f) is not None}
                                  for k, v in r.get(lab, {}).get("pump_start", {}).items()}
    out["wfg_mc"] = {k: v["freq"] for k, v in r.get("schematic", {}).get("wfg_mc", {}).items() if v.get("freq")}
    out["pump_mc"] = {k: v["freq"] for k, v in r.get("post_layout", {}).get("pump_mc", {}).items() if v.get("freq")}
    return out


def clock_exponents(s: sizing.Sizing) -> dict:
    """k = d ln f / d ln IB4 of the sizing equation at the 2 MHz IB4 (f ~ IB4^k near it), for the
    schematic and the laid-out block, and over the DAC's whole range (the secant from G(0) to G(max))."""
    ib = s.ib4_2mhz
    out = {}
    for name, lay in (("schematic", False), ("layout", True)):
        f = lambda x: s.f_for(x, layout=lay)  # noqa: E731
        out[name] = {"local": (math.log(f(ib * 1.001)) - math.log(f(ib / 1.001))) / (2 * math.log(1.001)),
                     "range": (math.log(f(ib * s.trim_gain_max)) - math.log(f(ib * s.trim_gain_min)))
                     / math.log(s.trim_gain_max / s.trim_gain_min),
                     "f_nom_ib4": f(ib)}
    return out


def collect() -> dict:
    """Everything the hand analysis shows: sizing, device sizes, spec rows, kit corners, ngspice
    characterisation and the assumptions (runs ngspice)."""
    from . import benches, flow, trim
    from .blocks.trimdac import TrimdacParams
    from .blocks.clkgen import ClkgenParams
    from .blocks.doubler import DoublerParams
    from .blocks.wfg import WfgParams
    s = sizing.default()
    sp = flow.load_spec()
    op = sp["operating"]
    tlo, thi, vlo, vhi = min(op["temps"]), max(op["temps"]), min(op["vdds"]), max(op["vdds"])
    wp, dp, cp, tp = WfgParams(), DoublerParams(), ClkgenParams(), TrimdacParams()
    i_pair = s.ib1 / 2
    return {
        "report": "hand",
        "kit": {"name": kit.name(), "corners": corner_factors(), "res_tc": res_tc()},
        "res_fit": {f"{w:g}": list(v) for w, v in sizing.RES_FIT.items()},
        "trim": {"temp": trim.TRIM_TEMP, "vdd": trim.TRIM_VDD, "f_target": trim.F_TARGET, "max": trim.TRIM_MAX,
                 "k": clock_exponents(s)},
        "signoff": signoff_clock(),
        "ngspice": {
            "leakage": {"corner": LEAK_CORNER, "temp": thi, "vdd": vhi, "lengths": LEAK_L, "dnw_probe": DNW_PROBE,
                        "i": leakage(LEAK_CORNER, thi, vhi)},
            "pair_vgs": {"corner": VGS_CORNER, "temp": tlo, "w": wp.pair_w, "l": wp.pair_l, "nf": 2, "i": i_pair,
                         "vgs": pair_vgs(VGS_CORNER, tlo, wp.pair_w, wp.pair_l, 2, i_pair)},
        },
        "sizing": {k: v for k, v in s.as_dict().items()},
        "generator": {"wfg": {"nunit_w": wp.nunit_w, "nunit_l": wp.nunit_l, "mirror_units": wfg_mod.SYM_RATIO},
                      "doubler": {"wn": dp.wn, "wp": dp.wp},
                      "clkgen": {"tail_units": cp.tail_units, "load_units": cp.load_units, "ss_cap": cp.ss_cap,
                                 "ss_keep": cp.ss_keep, "ss_sink_l": cp.ss_sink_l, "ss_sink_w": devices.MOS_WMIN},
                      "trim": {"tune_w": tp.tune_w, "tune_l": tp.tune_l}},
        "spec": {"rows": {r["name"]: {k: r[k] for k in ("limit", "unit", "brief", "scale") if k in r} for r in sp["rows"]},
                 "operating": op},
        "bench": {"itune_min": benches.ITUNE_MIN, "itune_low": benches.ITUNE_LOW, "itune_nom": benches.ITUNE_NOM,
                  "itune_max": benches.ITUNE_MAX, "iload_200k": benches.ILOAD_200K,
                  "stress_dwell": benches.STRESS_DWELL},
        "assumptions": {k: {"value": v, "unit": u, "reason": why} for k, (v, u, why) in ASSUMPTIONS.items()},
    }


def _cond(k: str) -> tuple[str, float, float]:
    c, t, v = k.split("/")[:3]
    return c, float(t[:-1]), float(v[:-1])


def r_eff_ratio(data: dict, temp: float, ref: float) -> float:
    """R_eff(temp)/R_eff(ref) from the kit's res_high_po temperature coefficients: the body follows
    1 + tc1*dT + tc2*dT^2 from tnom, the heads their own (none in the kit's model); the body and head
    parts of R (segments of res_high_po_0p35) and of the divider's Thevenin half (res_high_po_0p69)
    from the sizing's fit R = slope*l + heads."""
    sz, tc, fit = data["sizing"], data["kit"]["res_tc"], data["res_fit"]
    s35, h35 = fit["0.35"]
    s69, h69 = fit["0.69"]
    body = sz["r_segments"] * s35 * sz["r_seg_l"] + sz["rdiv_segments"] * s69 * sz["rdiv_seg_l"] / 2
    head = sz["r_segments"] * h35 + sz["rdiv_segments"] * h69 / 2

    def r(t):
        db, dh = t - tc["tnom"], t - tc["head_tnom"]
        return (body * (1 + tc["tc1"] * db + tc["tc2"] * db ** 2)
                + head * (1 + tc["head_tc1"] * dh + tc["head_tc2"] * dh ** 2))
    return r(temp) / r(ref)


def trim_section(data: dict) -> str:
    """The Trim section: the DAC's range and step from the untrimmed clock of the last sign-off
    record, and the trimmed clock's temperature drift (res_high_po against the outside IREF)."""
    tr, sz, rows = data.get("trim"), data["sizing"], data["spec"]["rows"]
    so = data.get("signoff")
    if not tr:
        return "(this analysis's data has no trim: it was made before the trim DAC)"
    c = sz["choices"]
    n0, nd, mid, top, bits = sz["trim_n0"], sz["trim_nd"], sz["trim_mid"], tr["max"], sz["trim_bits"]
    ft = tr["f_target"]
    ft_t = f"{ft / 1e6:g} MHz"
    trow = rows["clock_trim"]
    band = float(trow["limit"]["absmax"]) / float(trow.get("scale", 1))
    crow = rows["clock_trimmed"]
    cs = float(crow.get("scale", 1))
    lo5, hi5 = float(crow["limit"]["min"]) / cs / ft - 1, float(crow["limit"]["max"]) / cs / ft - 1
    op = data["spec"]["operating"]
    tlo, thi = min(op["temps"]), max(op["temps"])
    t0, v0 = tr["temp"], tr["vdd"]
    kk = {"schematic": tr["k"]["schematic"]["local"], "post_layout": tr["k"]["layout"]["local"]}
    name = {"schematic": "schematic", "post_layout": "extraction"}

    def g_need(f, lab):
        return (ft / f) ** (1 / kk[lab])

    def code(g):
        return g * nd - n0
    k_l, k_s = kk["post_layout"], kk["schematic"]
    g0, gmax = n0 / nd, (n0 + top) / nd
    design = (f"IB4 = ITUNE x G(code), G = (N0 + code)/N_D with N0 = round((2^bits - 1)/(range - 1)) = {n0} and "
              f"N_D = N0 + 2^(bits-1) = {nd} ({bits} bits, range G({top})/G(0) = {gmax / g0:.3f}): G(0) = {g0:.4f}, "
              f"G({mid}) = 1 (the untrimmed setting), G({top}) = {gmax:.4f}.")
    kline = (f"The clock is sublinear in IB4 (the i_k and loop-delay terms of the sizing equation): near the {ft_t} "
             f"IB4, f ~ IB4^k with k = d ln f/d ln IB4 = {k_l:.3f} for the laid-out block and {k_s:.3f} for the "
             f"schematic (over the whole range G(0)..G({top}) the secant gives {tr['k']['layout']['range']:.3f} and "
             f"{tr['k']['schematic']['range']:.3f}), so a clock f at G = 1 needs G = ({ft_t}/f)^(1/k), "
             "more than the ratio itself.")
    if not so:
        return design + "\n\n" + kline + "\n\n(no sign-off record with the untrimmed clock: reports/data/signoff.json)"

    ps = so["pump_start"]
    # --- the spread to cover
    lines = [f"| netlist | where | untrimmed clock (MHz) | f/{ft_t} | G needed | code needed |", "|---|---|---|---|---|---|"]
    need = {}

    def row(lab, what, f):
        g = g_need(f, lab)
        need.setdefault(lab, []).append(g)
        lines.append(f"| {name[lab]} | {what} | {f / 1e6:.4f} | {f / ft:.4f} | {g:.4f} | {code(g):.1f} |")
        return g
    mc = list(so.get("wfg_mc", {}).values())
    sig = None
    if len(mc) > 1:
        mean = sum(mc) / len(mc)
        sig = math.sqrt(sum((x - mean) ** 2 for x in mc) / (len(mc) - 1)) / mean
    for lab in ("schematic", "post_layout"):
        pts = {k: v["freq"] for k, v in ps.get(lab, {}).items() if _cond(k)[1:] == (t0, v0) and v.get("freq")}
        if len(pts) == 1:
            (k1, f1), = pts.items()
            row(lab, f"trim point ({k1}, the only one in the set)", f1)
        elif pts:
            klo, khi = min(pts, key=pts.get), max(pts, key=pts.get)
            row(lab, f"trim point, slowest part ({klo})", pts[klo])
            row(lab, f"trim point, fastest part ({khi})", pts[khi])
        if lab == "schematic" and pts and sig is not None:
            # the oscillator's mismatch (schematic seeds) on top of the corners' extremes
            row(lab, "trim point, slowest part - 3 sigma of mismatch", min(pts.values()) * (1 - 3 * sig))
            row(lab, "trim point, fastest part + 3 sigma of mismatch", max(pts.values()) * (1 + 3 * sig))
    tp_text = " and ".join(
        f"{', '.join(sorted(_cond(k)[0] for k, v in ps.get(lab, {}).items() if _cond(k)[1:] == (t0, v0))) or 'no corner'} ({name[lab]})"
        for lab in ("schematic", "post_layout"))
    trim_need = {lab: (min(v), max(v)) for lab, v in need.items()}
    for lab in ("schematic", "post_layout"):
        pts = {k: v["freq"] for k, v in ps.get(lab, {}).items() if v.get("freq")}
        if pts:
            klo, khi = min(pts, key=pts.get), max(pts, key=pts.get)
            row(lab, f"every sign-off point ({len(pts)}), slowest: {klo}", pts[klo])
            row(lab, f"every sign-off point, fastest: {khi}", pts[khi])
    spread_tab = "\n".join(lines)
    all_g = [g for v in need.values() for g in v]
    tp_g = [g for v in trim_need.values() for g in v]

    def spare(gs):
        lo, hi = code(min(gs)), code(max(gs))
        return lo, hi, lo >= 1 and hi <= top - 1
    tlo_c, thi_c, t_ok = spare(tp_g)
    alo_c, ahi_c, a_ok = spare(all_g)
    pmc = list(so.get("pump_mc", {}).values())
    mc_text = (f"; the oscillator's clock under mismatch (wfg_mc, {len(mc)} seeds at the nominal point) has sigma "
               f"{sig * 100:.2f} %" if sig is not None else "")
    if pmc:
        mc_text += (f", the extracted pump's {len(pmc)} seeds (pump_mc) {min(pmc) / 1e6:.4f}-{max(pmc) / 1e6:.4f} MHz")

    # --- the step
    steps = [f"| bits | N0 | N_D | IB4 step at code 0, 1/N0 | clock step at code 0, k/N0 | worst error after the trim, half a step | within +/-{band * 100:g} % |",
             "|---|---|---|---|---|---|---|"]
    r_design = gmax / g0
    for b in range(max(2, bits - 2), bits + 2):
        nb = round((2 ** b - 1) / (r_design - 1))
        half = k_l / (2 * nb)
        steps.append(f"| {b}{' (chosen)' if b == bits else ''} | {nb} | {nb + 2 ** (b - 1)} | {100 / nb:.2f} % | "
                     f"{k_l * 100 / nb:.2f} % | {half * 100:.2f} % | {'yes' if half <= band else 'no'} |")
    step_tab = "\n".join(steps)
    n0_min = k_l / (2 * band)
    r_max = 1 + (2 ** bits - 1) / n0_min
    r_need = max(all_g) / min(all_g)

    # --- the temperature drift
    m_l = -(1 - 4 * (c["t_loop"] + c["t_wire"]) * ft)
    f_sch = tr["k"]["schematic"]["f_nom_ib4"]
    m_s = -(1 - 4 * c["t_loop"] * f_sch)
    r_lo, r_hi = r_eff_ratio(data, tlo, t0), r_eff_ratio(data, thi, t0)
    tc = data["kit"]["res_tc"]
    sch = ps.get("schematic", {})
    temp_rows, vdd_rows, all_rows = [], [], []
    for k, v in sch.items():
        cn, t, vv = _cond(k)
        ref = sch.get(f"{cn}/{t0:g}C/{vv:g}V")
        if t != t0 and ref and v.get("freq"):
            fr = v["freq"] / ref["freq"]
            vr = v["vpp_ratio"] / ref["vpp_ratio"] if v.get("vpp_ratio") and ref.get("vpp_ratio") else None
            rr = r_eff_ratio(data, t, t0)
            temp_rows.append((fr, fr / rr ** m_s, vr, rr, k))
        trp = sch.get(f"{cn}/{t0:g}C/{v0:g}V")
        if trp and v.get("freq"):
            fr = v["freq"] / trp["freq"]
            all_rows.append((fr, fr / r_eff_ratio(data, t, t0) ** m_s, k))
            if t == t0 and vv != v0:
                vdd_rows.append((fr, k))
    drift = ""
    if temp_rows:
        lo_t, hi_t = min(temp_rows), max(temp_rows)
        res_lo = min(temp_rows, key=lambda x: x[1])
        res_hi = max(temp_rows, key=lambda x: x[1])
        corners_t = sorted({_cond(x[4])[0] for x in temp_rows})
        vpp_hot = [x[2] for x in temp_rows if _cond(x[4])[1] == thi and x[2]]
        vpp_cold = [x[2] for x in temp_rows if _cond(x[4])[1] == tlo and x[2]]
        must = min(lo_t[0] - 1, 0) < lo5 or max(hi_t[0] - 1, 0) > hi5
        tracked_ok = res_lo[1] - 1 >= lo5 and res_hi[1] - 1 <= hi5
        lo_a, hi_a = min(all_rows), max(all_rows)
        tr_lo, tr_hi = min(all_rows, key=lambda x: x[1]), max(all_rows, key=lambda x: x[1])
        all_ok = tr_lo[1] - 1 >= lo5 and tr_hi[1] - 1 <= hi5
        vl, vh = (min(vdd_rows), max(vdd_rows)) if vdd_rows else (None, None)
        verdict = (f"**IB3 must track R.** With IB3 = IREF from outside, temperature alone takes the trimmed clock to "
                   f"{(lo_t[0] - 1) * 100:+.1f} % ({lo_t[4]}) and {(hi_t[0] - 1) * 100:+.1f} % ({hi_t[4]}), outside the "
                   f"{lo5 * 100:+.0f}/{hi5 * 100:+.0f} % of clock_trimmed" if must else
                   f"Temperature alone moves the trimmed clock {(lo_t[0] - 1) * 100:+.1f}/{(hi_t[0] - 1) * 100:+.1f} %, "
                   f"within {lo5 * 100:+.0f}/{hi5 * 100:+.0f} %: IB3 need not track R for temperature alone")
        verdict += (f". With IB3 made proportional to 1/R_eff (a reference voltage across a res_high_po of the same "
                    f"kind, so that Vpp = 2*IB3*R_eff is a ratio of resistors), what is left of the temperature drift "
                    f"is {(res_lo[1] - 1) * 100:+.1f} % ({res_lo[4]}) to {(res_hi[1] - 1) * 100:+.1f} % ({res_hi[4]}): "
                    + ("within the limit." if tracked_ok else "still outside the limit."))
        if vl:
            verdict += (f" The supply is a second, separate drift: at {t0:g} C the clock moves "
                        f"{(vl[0] - 1) * 100:+.1f} % ({vl[1]}) to {(vh[0] - 1) * 100:+.1f} % ({vh[1]}) from its trim point "
                        "(the comparator delays). Over every sign-off point of each corner against its own trim point "
                        f"the untracked clock spans {(lo_a[0] - 1) * 100:+.1f} % ({lo_a[2]}) to {(hi_a[0] - 1) * 100:+.1f} % "
                        f"({hi_a[2]}); with IB3 tracking R_eff {(tr_lo[1] - 1) * 100:+.1f} % ({tr_lo[2]}) to "
                        f"{(tr_hi[1] - 1) * 100:+.1f} % ({tr_hi[2]})"
                        + (": within the limit." if all_ok else
                           f": tracking R is needed but not enough; the rest (worst at {tr_lo[2] if 1 - tr_lo[1] > tr_hi[1] - 1 else tr_hi[2]}) "
                           f"is the clock's dependence on the supply and on temperature beyond R (the comparator loop's "
                           f"delay), which a trim at {t0:g} C, {v0:g} V does not see."))
        drift = f"""f = IB4/(2*C_eff*Vpp) with Vpp = 2*IB3*R_eff, and IB3 = IREF, a current from outside the block: the
code, found at {t0:g} C, fixes IB4/ITUNE, and nothing holds IB3*R_eff, so the trimmed clock keeps res_high_po's
temperature drift (C_eff, a MOS capacitor in accumulation, and the outside ITUNE and IREF do not follow it).
The kit's res_high_po model gives the body tc1 = {tc['tc1']:.4g}/K, tc2 = {tc['tc2']:.4g}/K2 from tnom = {tc['tnom']:g} C and the
heads tc1 = {tc['head_tc1']:g}; with the heads' share of R_eff from the sizing's fit, R_eff is x{r_lo:.4f} at {tlo:g} C and
x{r_hi:.4f} at {thi:g} C against {t0:g} C. The period's ramp share scales with Vpp, the loop delay's does not: d ln f/d ln Vpp
= -(1 - 4*t_loop*f) = {m_l:.3f} for the laid-out block ({m_s:.3f} for the schematic at its {f_sch / 1e6:.3f} MHz), so R alone moves
the trimmed clock by {(r_lo ** m_l - 1) * 100:+.1f} % at {tlo:g} C and {(r_hi ** m_l - 1) * 100:+.1f} % at {thi:g} C (laid out;
{(r_lo ** m_s - 1) * 100:+.1f}/{(r_hi ** m_s - 1) * 100:+.1f} % schematic).

Measured in the sign-off record (schematic, {len(temp_rows)} points of the corners {', '.join(corners_t)} against the same
corner and supply at {t0:g} C, G = 1; the ratio a trimmed part keeps, since the code multiplies IB4 alike at every
temperature): the clock moves {(lo_t[0] - 1) * 100:+.1f} % ({lo_t[4]}) to {(hi_t[0] - 1) * 100:+.1f} % ({hi_t[4]}); Vpp moves
{(min(vpp_cold) - 1) * 100:+.1f}..{(max(vpp_cold) - 1) * 100:+.1f} % at {tlo:g} C and {(min(vpp_hot) - 1) * 100:+.1f}..{(max(vpp_hot) - 1) * 100:+.1f} % at {thi:g} C
(vpp_ratio), against R_eff's {(r_lo - 1) * 100:+.1f} and {(r_hi - 1) * 100:+.1f} %.

{verdict}"""

    return f"""{design}

**The spread to cover.** The untrimmed clock at the nominal ITUNE, from the sign-off record
(`reports/data/signoff.json`, commit {so['commit']}, {so['date']}: {', '.join(f'{name[k]} set {v}' for k, v in sorted(so['conditions'].items()))}).
{f"It was measured at the trim DAC's mid code {mid}, G = 1 by design" if so.get('trim_dac') else f"It was measured on the design before the trim DAC, whose IB4 = ITUNE, i.e. G = 1 (today's mid code {mid})"}{mc_text}.
The trim points are at {t0:g} C, {v0:g} V; the record has them for {tp_text}; the extraction's clock runs
below the schematic's by construction (the nominal ITUNE is sized for the laid-out wiring).

{kline}

{spread_tab}

The trim points, with 3 sigma of mismatch, need codes {tlo_c:.1f} to {thi_c:.1f}
({'inside 1..' + str(top - 1) + ': one step to spare at each end' if t_ok else 'not inside 1..' + str(top - 1) + ': no step to spare at an end'}).
The whole untrimmed spread of both netlists at every sign-off point needs G = {min(all_g):.4f} to {max(all_g):.4f}
(a ratio of {r_need:.3f}), codes {alo_c:.1f} to {ahi_c:.1f}
({'inside 1..' + str(top - 1) + ': one step to spare at each end' if a_ok else 'not inside 1..' + str(top - 1) + ': no step to spare at an end'}).
{'The range ' + format(r_design, '.3f') + ' covers that whole spread, not only the trim points: a part can be trimmed at any condition of the operating range, and the schematic benches, whose clock runs fast by construction, trim with the same DAC.' if a_ok else 'The range ' + format(r_design, '.3f') + ' covers the trim points, not the whole spread.'}

**The step.** One code moves IB4 by 1/(N0 + code): {100 / n0:.2f} % at code 0 to {100 / (n0 + top):.2f} % at code {top},
the clock by k times that. The code nearest {ft_t} leaves at most half a step, which must stay inside clock_trim's
+/-{band * 100:g} %: N0 >= k/(2*{band:g}) = {n0_min:.1f}, so {bits} bits reach a range of at most {r_max:.2f}; the
chosen range {r_design:.3f} gives N0 = {n0}:

{step_tab}

**Temperature drift of the trimmed clock.** {drift}"""


SCALE = {"uA": 1e6, "nA": 1e9, "pA": 1e12, "mV": 1e3, "V": 1, "kohm": 1e-3, "pF": 1e12, "us": 1e6, "ns": 1e9,
         "MHz": 1e-6, "kHz": 1e-3, "mm2": 1, "um2": 1, "um": 1, "fF/um2": 1e15, "mV*um": 1e3, "x IREF": 1}


def render(data: dict) -> str:
    """The hand analysis's text from its data (reports/data/hand.json), nothing else."""
    from .spec import _limit, limit_text
    sz, g, rows = data["sizing"], data["generator"], data["spec"]["rows"]
    t, c = sz["targets"], sz["choices"]
    a = {k: v["value"] for k, v in data["assumptions"].items()}
    lkd = data["ngspice"]["leakage"]
    lk = lkd["i"]
    vg = data["ngspice"]["pair_vgs"]
    cf = data["kit"]["corners"]
    bn = data["bench"]
    op = data["spec"]["operating"]
    vhi = max(op["vdds"])

    def u(x, unit, n=3):
        return f"{x * SCALE[unit]:.{n}g} {unit}"

    def small(x):
        return u(x, "nA") if x >= 1e-9 else u(x, "pA")

    def brief(name):
        return rows[name].get("brief", "-")

    def lim(name):
        r = rows[name]
        return f"{limit_text(r['limit'])} {r.get('unit', '')}".strip()

    f_nom, f_min = t["f_nom"], t["f_min"]
    iload = t["iload"]
    iload_t = u(iload, "uA")
    fnom_t, fmin_t = u(f_nom, "MHz"), u(f_min, "kHz")
    # --- VOUT at the lowest supply ---
    low_t = f"VDD - {(1 - t['vdd_min'] / t['vdd']) * 100:.0f} %"
    c_top = a["c_top"]
    cfly_mim, cout = sz["cfly"], sz["cout"]
    cfly_mos = sz.get("cfly_mos", 0.0)  # MOS capacitance under the flying caps' MIM
    cfly = cfly_mim + cfly_mos
    rout = 1 / (2 * f_nom * cfly)
    mos_text = (f" plus {sz.get('n_mosf', 0)} pfet_01v8 in accumulation under them ({u(cfly_mos, 'pF')}; gate on the "
                "top node, source/drain/n-well on the driven plate)" if cfly_mos else
                " (no MOS capacitance under them: sizing.py n_mosf and specs/unmet.yaml say why)")
    k = cfly / (cfly + c_top)
    drop_rout = iload * rout
    ripple = sz["ripple_est"]
    v_low = 2 * t["vdd_min"] - drop_rout - (1 - k) * t["vdd_min"] - ripple / 2
    v_nom = 2 * t["vdd"] - drop_rout - (1 - k) * t["vdd"] - ripple / 2
    headroom = 2 * t["vdd_min"] - t["vout_min"]
    # --- 200 kHz ---
    rout200 = 1 / (2 * f_min * cfly)
    cfly_200 = iload / (2 * f_min * c["vdrop_rout"])
    ctot_200 = iload / (2 * f_min * t["ripple"])
    area_200 = (2 * cfly_200 + max(0.0, ctot_200 - cfly_200)) / devices.MIM_CA / 1e6
    area_mm2 = t["area"] * 1e6
    # --- area ---
    plates = 2 * sz["n_fly"] + sz["n_out"]
    pitch = c["mim_unit"] + a["mim_space"]
    plate_area = plates * pitch ** 2 / 1e6
    # --- start-up stress ---
    tau_hc = 1 / math.log((cout + cfly) / cout)  # half cycles per e-fold of VOUT's deficit
    first_edge = t["vdd"] + 2 * k * t["vdd"] - a["vout_cold"]
    clamped = k * t["vdd"] + a["v_junction"]
    steady = k * t["vdd"] + drop_rout
    st_lim = rows["stress"]["limit"]
    st_at = {v: _limit(st_lim["max"], v) for v in (t["vdd"], vhi)} if "max" in st_lim else {}
    # --- t90 ---
    t_bias = a["c_bias"] * t["vdd"] / (2 * sz["iref"])
    t_osc = sz["cl"] * (t["vdd"] / 2 + c["vpp"] / 2) / sz["ib4_2mhz"]
    cg = g["clkgen"]
    i_ramp = sz["itune_2mhz"] * (cg["ss_sink_w"] / cg["ss_sink_l"]) / (g["trim"]["tune_w"] / g["trim"]["tune_l"])
    c_ss = a["c_gate_n"] * (cg["ss_cap"] ** 2 + cg["ss_keep"] ** 2)
    t_ss = c_ss * a["v_ss"] / i_ramp
    t_settle = 3 * tau_hc / (2 * f_nom)
    t_est = t_bias + t_osc + t_ss + t_settle
    # --- disabled current ---
    n_l, p_l = lkd["lengths"]["n"], lkd["lengths"]["p"]
    i_n = {l: lk[f"n{_um(l)}"] for l in n_l}
    i_p = {l: lk[f"p{_um(l)}"] for l in p_l}
    dnw_probe_area = lkd["dnw_probe"][0]
    i_dnw = lk["dnw"] * a["dnw_area"] / dnw_probe_area
    l_off = min(max(p_l), max(n_l))  # the shortest length in use that the runs show holds the budget
    i_sub = a["n_off_um"] * max(i_p[max(p_l)], i_n[max(n_l)])
    # --- current budget ---
    sym = g["wfg"]["mirror_units"]
    ib3_branches = 1 + sym + 1 + 1 + 1  # MREF3, M15 (SYM_RATIO units), M14, MCP, MNBD copy
    i_div = t["vdd"] / (2 * sz["rdiv"])
    i_ib3 = c["ib3"] * ib3_branches
    i_osc = i_div + i_ib3 + sz["ib1"] + sz["ib2"] + 2 * sz["ib4_2mhz"]
    i_bias = a["iref_copies"] * sz["iref"]
    i_cmp = (cg["tail_units"] + cg["load_units"]) * sz["iref"]
    i_clk = i_cmp + a["i_logic"]
    i_dbl = 2 * iload + a["i_dbl_sw"]
    i_tot = i_osc + i_bias + i_clk + i_dbl
    # --- frequency spread ---
    f_rh, f_rl = 1 / cf["r"]["high"], 1 / cf["r"]["low"]
    # --- midpoint ---
    wfg = g["wfg"]
    unit_area = wfg["nunit_w"] * wfg["nunit_l"]
    sig_i = (2 / a["vov"]) * a["a_vt"] / math.sqrt(unit_area)  # sigma(dI/I) of a unit pair
    sig_mid = c["vpp"] / 2 * sig_i * math.sqrt(2)
    # --- STG1 common mode ---
    cm = t["vdd_min"] / 2 - c["vpp"] / 2
    half_period = 1 / (2 * f_nom)

    assumptions = "\n".join(f"| {name} | {u(v['value'], v['unit'])} | {v['reason']} |"
                            for name, v in data["assumptions"].items())
    lk_cond = f"{lkd['corner']}, {lkd['temp']:g} C, {lkd['vdd']:g} V"

    return f"""# Hand analysis: milestone 1

Generated by `python -m pumpclk hand` from the sizing code (`src/pumpclk/sizing.py`), the generators'
device sizes, the spec rows, the kit's R/C corner parameters and two small ngspice characterisation
runs of the kit's models (off-state leakage per um with the deep n-well junction at {lk_cond}; the
comparator pair's Vgs at {vg['corner']}, {vg['temp']:g} C); the data it was rendered from is
`reports/data/hand.json` (`make reports` re-renders this text from it). Estimates that neither the
code nor the kit gives are the named assumptions of the table below, each with its reason. Every
figure of the brief is examined. The limits in `specs/pump.yaml` are the brief's own figures,
unchanged; where the analysis shows a figure is hard to hold, the reasoning is here and the row stands
on `specs/unmet.yaml` (the one list of what is not met) with its best measured figure and the attempts
made.

## Assumptions
| name | value | reason |
|---|---|---|
{assumptions}

## Architecture in one paragraph
The waveform generator (wfg) is the paper's OTA Schmitt trigger (STG1 pair, STG2 common source)
with the symmetry stage STG3 ({sym}:1 mirror M15:M14 into M16/M17, switched by M6), and the gm-C
integrator (M7/M8, CL). Its square wave VSQ = VDD/2 +/- IB3*R_eff is turned into two rail-to-rail
plate drives (clkgen: a replica of STG1 comparing VSQ with VTRI, a level shifter, a NAND latch,
tapered drivers with a soft-start header). The cross-coupled doubler (MN1/MN2 in an isolated
p-well on VDD inside deep n-well, MP1/MP2 in an n-well on VOUT) pumps VOUT to ~2*VDD.

## Oscillator sizing (as code)
| quantity | equation | value |
|---|---|---|
| Vpp | 2*IB3*R_eff | {u(c['vpp'], 'V')} |
| IB3 | choice (mirror devices in strong inversion, Vov ~ {u(a['vov'], 'V')}) | {u(c['ib3'], 'uA')} |
| R_eff | Vpp/(2 IB3) = R + R_div/2 | {u(sz['r_eff'], 'kohm')} |
| R (res_high_po_0p35, {sz['r_segments']} x {sz['r_seg_l']} um) | v_int/IB3, v_int = IB3*R across the integrator | {u(sz['r'], 'kohm')} |
| R_div (each leg, res_high_po_0p69) | 2*(R_eff - R) | {u(sz['rdiv'], 'kohm')} |
| CL (pfet_01v8 in accumulation, W = {sz['cl_w']:g} um, L = {sz['cl_l']:g} um) | C_acc*W*L, C_acc = {devices.PMOS_CACC * 1e15:.2f} fF/um2 | {u(sz['cl'], 'pF')} |
| slope | k*IB4/(CL + C_par), k = switched fraction of the gm-C pair | C_par = {u(c['cl_par'], 'pF')} |
| f | 1/(2*Vpp*(CL+C_par)*(1+IB4/i_k)/IB4 + 4*t_loop) | i_k = {u(c['i_k'], 'uA')}, t_loop = {u(c['t_loop'], 'ns')} |
| IB4 = ITUNE for {fnom_t} | inverse of the above | {u(sz['ib4_2mhz'], 'uA')} |
| IB4 = ITUNE for {fmin_t} | | {u(sz['ib4_200khz'], 'uA')} |
| paper's IB4/(2 CL Vpp) at the {fnom_t} IB4 | no parasitics, no loop delay | {u(sz['ib4_2mhz'] / (2 * sz['cl'] * c['vpp']), 'MHz')} |

The input common mode of STG1 reaches VDD/2 - Vpp/2 = {cm:.2f} V at VDD = {t['vdd_min']:g} V. The STG1 pair
(W/L = {vg['w']:g}/{vg['l']:g} um, {vg['nf']} fingers) at IB1/2 = {u(vg['i'], 'uA')} needs Vgs = {vg['vgs']:.3f} V at
{vg['corner']}/{vg['temp']:g} C (ngspice, source on VSS: no body effect), which leaves {cm - vg['vgs']:+.2f} V for its tail
{'there' if cm - vg['vgs'] > 0 else 'there: at the bottom of the swing the tail leaves saturation at that corner, and the benches at the lowest supply are what show the comparator still switches'};
a larger Vpp takes more (sizing.py refuses a larger one on its own Vgs estimate). VDD/2 comes from a
res_high_po divider whose Thevenin resistance R_div/2 = {u(sz['r_th'], 'kohm')} carries IB3 too, hence
R_eff = R + R_div/2.

## {fnom_t} nominal, tunable down to {fmin_t}
Frequency spread untrimmed: f ~ 1/(R*C) (Vpp ~ R, slope ~ 1/C). The kit's corners give
res_high_po x{cf['r']['high']:.3f}/x{cf['r']['low']:.3f} and MIM x{cf['c']['high']:.3f}/x{cf['c']['low']:.3f}. CL is a pfet_01v8 in accumulation, not
a MIM plate: the gate oxide does not follow the kit's R/C corners, so only res_high_po's corner is
left, f x{f_rh:.2f} (high R) to x{f_rl:.2f} (low R), i.e. {(f_rh - 1) * 100:+.0f}/{(f_rl - 1) * 100:+.0f} %. Temperature moves it as well (R's
temperature coefficient, the integrator's switched fraction); the sign-off holds the spread at every
condition. The brief's "{rows['clock_typical'].get('brief', '')}" is held at typical after extraction (clock_typical,
{lim('clock_typical')}); the untrimmed spread is the project's own row clock_nominal, {lim('clock_nominal')};
the trim DAC centres each part at its trim point (Trim, below).
**Tunability:** ITUNE sets IB4 1:1 at the trim DAC's mid code; the ITUNE range of the datasheet, {bn['itune_min'] / bn['itune_low']:.2g}x the {fmin_t} setting to
{bn['itune_max'] / bn['itune_nom']:.2g}x the {fnom_t} setting, must reach the brief's ends at every corner (rows clock_tune_low,
{lim('clock_tune_low')}, and clock_tune_high, {lim('clock_tune_high')}); f rises sub-linearly with IB4 (the i_k term).

## Trim
{trim_section(data)}

## Square-wave midpoint {brief('midpoint')}
Midpoint = VDD/2 + R_eff*(I17/2 - I14): only the ratio of the {sym}:1 mirror and the divider's match
move it; comparator and integrator offsets shift the triangle, not VSQ. Pelgrom with
A_vt = {u(a['a_vt'], 'mV*um')} on the {wfg['nunit_w']:g} x {wfg['nunit_l']:g} um units at Vov = {u(a['vov'], 'V')}:
sigma(dI/I) ~ {sig_i * 100:.1f} % per mirror, two mirrors in the path: sigma(midpoint) ~ {u(sig_mid, 'mV', 2)};
3 sigma ~ {u(3 * sig_mid, 'mV', 2)}. Systematic: the divider's header switch adds its on-resistance to one
leg only. The limit stays the brief's ({lim('midpoint')}). Two layout rules follow: the precision gate
line nb3 drives only M14/M15/MCP (the switching tail/load devices sit on a copied line), and M6B steers
2*IB3 to VSS in the other phase so M17 never leaves saturation.

## VOUT {brief('vout')}, ripple {brief('ripple')} (VOUT at {low_t})
Two-phase doubler: R_out = 1/(2 f Cfly); Cfly = {sz['n_fly']} MIM plates ({u(cfly_mim, 'pF')}){mos_text} = {u(cfly, 'pF')}: R_out = {u(rout, 'kohm')},
drop at {iload_t} = {u(drop_rout, 'mV')}. Top-plate parasitic (c_top = {u(c_top, 'pF')}) divides the plate swing by
k = {k:.3f}: loss (1-k)*VDD. Ripple ~ I/(2 f (Cout + Cfly)) with Cout = {sz['n_out']} plates = {u(cout, 'pF')}:
{u(ripple, 'mV')}; VOUT's minimum sits ripple/2 below its mean.

| VDD | 2*VDD | - R_out*I | - (1-k)*VDD | - ripple/2 | VOUT min (hand) | limit |
|---|---|---|---|---|---|---|
| {t['vdd_min']:.2f} V | {2 * t['vdd_min']:.2f} V | {drop_rout:.3f} | {(1 - k) * t['vdd_min']:.3f} | {ripple / 2:.3f} | {v_low:.2f} V | {lim('vout')} |
| {t['vdd']:.2f} V | {2 * t['vdd']:.2f} V | {drop_rout:.3f} | {(1 - k) * t['vdd']:.3f} | {ripple / 2:.3f} | {v_nom:.2f} V | {lim('vout')} |

At {low_t} an ideal doubler gives only {2 * t['vdd_min']:.2f} V; the {u(headroom, 'mV')} left would need
R_out*I + ripple/2 + (1-k)*VDD below it, i.e. far more flying and output capacitance per area than MIM
alone gives. The limit stays the brief's; `vout` is on specs/unmet.yaml with its best figure and
attempts. Ripple at {fnom_t}: {u(ripple, 'mV')} estimated (designed for {u(c['ripple_design'], 'mV')}, margin for the slow
corners), against {lim('ripple')}.

## ... and at the {fmin_t} end ({fmin_t} at {iload_t})
R_out = {u(rout200, 'kohm')}: {iload_t} would drop {iload * rout200:.2f} V. Holding {u(c['vdrop_rout'], 'V')} drop and
{u(t['ripple'], 'mV')} ripple at {fmin_t} and {iload_t} needs Cfly >= {u(cfly_200, 'pF')} and Cout + Cfly >= {u(ctot_200, 'pF')}:
about {area_200:.2f} mm2 of MIM, {area_200 / area_mm2:.0f} times the area budget. The charge a doubler delivers per
cycle is Cfly*dV whatever the clock, so the deliverable load scales with frequency. The limits stay the
brief's ({lim('vout_200k')} and {lim('ripple_200k')} at {iload_t}); `vout_200k` and `ripple_200k` are on
specs/unmet.yaml. The project's own rows `vout_200k_0u5` and `ripple_200k_0u5` hold the rail at
{u(bn['iload_200k'], 'uA')} there ({iload_t} x {fmin_t} / {fnom_t}).

## Area: {brief('area')}
{plates} MIM plates of {c['mim_unit']:g} um ({2 * sz['n_fly']} flying, {sz['n_out']} output; CL is a MOS capacitor under them) at a
pitch of {pitch:.2f} um (plate + mim_space): {plate_area:.4f} mm2 of the {area_mm2:g} mm2. The circuits sit under the
plates (MIM is met3/capm/met4; the circuits route in li/met1/met2), so the block is the MIM array plus
its edge, with little to spare; the soft-start capacitor is an nfet gate capacitor for that reason.

## Oxide stress of the 1.8 V devices
The project's row stress holds every terminal pair to {lim('stress')} for at least
{u(bn['stress_dwell'], 'ns')}{f" ({st_at[t['vdd']]:.2f} V at VDD = {t['vdd']:g} V, {st_at[vhi]:.2f} V at {vhi:g} V)" if st_at else ""}. In steady
state every terminal pair of the doubler sees k*VDD plus the flying cap's droop I/(2 f Cfly) =
{u(drop_rout, 'mV')}: {steady:.2f} V at VDD = {t['vdd']:g} V. At a cold enable VOUT starts near vout_cold = {u(a['vout_cold'], 'V')}
(load on): the first boosted plate puts T_high - T_low = VDD + 2*k*VDD - VOUT ~ {first_edge:.1f} V across MN's
gate and drain, clamped only by MN's drain junction (T_low >= VDD - v_junction): k*VDD + v_junction =
{clamped:.2f} V for the time MN needs to recharge the cap. VOUT's deficit decays by Cout/(Cout + Cfly) per half
cycle ({tau_hc:.1f} half cycles per e-fold), so the plate swing must grow slowly against it: a soft start of
the drivers' supply (below), with its ramp current taken from ITUNE so it lasts the same number of
clock cycles at any setting. The supply header conducts only once its gate GSS is a threshold below
VDD, so the ramp must spend its time there: the ramp capacitor is an nfet with its channel on GSS and
its gate on VDD, off (small) above that point and inverted (full) below it.

## {brief('t90')}
| phase | equation | time |
|---|---|---|
| bias start | c_bias*VDD/(2*IREF) | {u(t_bias, 'us')} |
| oscillator start (CL from VSS to Vmax) | CL*(VDD/2 + Vpp/2)/IB4 | {u(t_osc, 'us')} |
| soft start | (CSS + CSSK)*v_ss/I_ramp, I_ramp = ITUNE*(W/L)_MSSI/(W/L)_MTREF = {u(i_ramp, 'nA')}, CSS + CSSK = {u(c_ss, 'pF')} | {u(t_ss, 'us')} ({t_ss * 2 * f_nom:.0f} half cycles) |
| VOUT closes 95 % of its last deficit | 3 e-folds of {tau_hc:.1f} half cycles | {u(t_settle, 'us')} |
| **estimate** | | **{u(t_est, 'us')}** |

The limit stays the brief's, at the {fnom_t} setting; the soft start scales with ITUNE, so at {fmin_t} it
is {bn['itune_nom'] / bn['itune_low']:.0f} times longer, which the brief does not ask.

## {brief('i_active')}
| branch | equation | current |
|---|---|---|
| VDD/2 divider | VDD/(2 R_div) | {u(i_div, 'uA')} |
| IB3 paths (MREF3, M15 x{sym}, M14, MCP, MNBD copy) | {ib3_branches} x IB3 | {u(i_ib3, 'uA')} |
| STG1 tail, STG2 load | IB1 + IB2 | {u(sz['ib1'] + sz['ib2'], 'uA')} |
| integrator + ITUNE mirror | 2 x IB4 | {u(2 * sz['ib4_2mhz'], 'uA')} |
| bias (IREF chain) | iref_copies x IREF | {u(i_bias, 'uA')} |
| clock comparator tail + level shift, logic | ({cg['tail_units']} + {cg['load_units']}) x IREF + i_logic | {u(i_clk, 'uA')} |
| doubler | 2 x I_load + i_dbl_sw | {u(i_dbl, 'uA')} |
| **total** | | **{u(i_tot, 'uA')}** |

The limit stays the brief's. The oscillator takes {i_osc / i_tot * 100:.0f} % of it, most in the divider (R_div small
against R keeps the integrator switched).

## {brief('i_disabled')}
Off-state current per um at {lk_cond} (ngspice): NMOS {', '.join(f'L={l:g} {small(i_n[l])}/um' for l in n_l)};
PMOS {', '.join(f'L={l:g} {small(i_p[l])}/um' for l in p_l)}. Hence every device that holds VDD off when
disabled has L >= {l_off:g} um; n_off_um = {a['n_off_um']:g} um of them: {u(i_sub, 'nA')}. The deep n-well to substrate junction
(ps2dn model) leaks {u(lk['dnw'], 'nA')} per {dnw_probe_area:g} um2 at {lk_cond}: with dnw_area = {a['dnw_area']:g} um2,
{u(i_dnw, 'nA')}; it is not extracted, so the disabled bench adds it from the layout's DNW geometry. Every bias
line is pulled off, the IREF and ITUNE pins are blocked by series switches, VDD/2 is switched at its VDD
end. Estimate {u(i_sub + i_dnw, 'nA')}: the limit stays the brief's. (The load's own current is not the
block's: the disabled bench has none.)

## The doubler's phase relation
Both plates low (underlap): T1 = T2 ~ VDD and both PMOS switches (gate on the opposite top node)
conduct from VOUT back into the caps (VOUT droops, ripple grows); so the plates overlap (both
high) for a short interval (the NAND latch's delay inverters) and never underlap. With both plates
high, T1 = T2 ~ 2*VDD: an NMOS switch whose gate were on the opposite top node (as before the
four-phase clock) conducts backwards then, from its top node above VDD into VDD, just as its
plate has risen: the charge is lost before the delivery (the Loss budget below: 55-106 mV after
extraction, whose plate edges are 3-7x slower). So each NMOS switch has its own phase Q (a
four-phase clock with the plates): it is off one gate after its plate is commanded high, four
stages before the plate moves, and on again with the plate driver's last two stages as the plate
falls; its gate is boosted by ~VDD/2 (CB/CG), enough to pass VDD to a top node at the load's
current (MN {g['doubler']['wn']:g} um, MP {g['doubler']['wp']:g} um, against a {u(half_period, 'ns')} half period at {fnom_t}).
Measured in bench pump_start: the backward charge per period of each switch (q_back) and the dead
times (dead_time, the spec row).

## The brief's figures that are hard to hold (rows of specs/unmet.yaml)
| row | brief (the limit) | why it is hard |
|---|---|---|
| vout | {lim('vout')} at {iload_t} | 2*VDD is only {2 * t['vdd_min']:.2f} V at {low_t}: {u(headroom, 'mV')} for R_out = 1/(2 f Cfly), the top-plate divider, edges and switches together |
| vout_200k, ripple_200k | {lim('vout_200k')} and {lim('ripple_200k')} at {iload_t}, {fmin_t} | the charge per cycle is fixed by Cfly: R_out and ripple are {f_nom / f_min:.0f}x those at {fnom_t} |
| clock_typical | {rows['clock_typical'].get('brief', '')} | held at typical after extraction; untrimmed, the res_high_po corners move f by {(f_rh - 1) * 100:+.0f}/{(f_rl - 1) * 100:+.0f} % (clock_nominal, the project's spread row, {lim('clock_nominal')}); the trim DAC centres each part (Trim) |

Project rows (brief "-") keep their own limits: clock_nominal {lim('clock_nominal')} untrimmed; vout_200k_0u5
({lim('vout_200k_0u5')}) and ripple_200k_0u5 ({lim('ripple_200k_0u5')}) at the load scaled with the clock
({u(bn['iload_200k'], 'uA')}); stress {lim('stress')}, held >= {u(bn['stress_dwell'], 'ns')}.
""" + ("\n" + loss_section(data["loss"]) if data.get("loss") else "") + (
    "\n" + tiles_section(data["tiles"]) if data.get("tiles") else "")


def write() -> Path:
    """reports/hand-analysis.md and reports/data/hand.json (runs the characterisation). The loss
    budget (`python -m pumpclk loss`, from the bench runs) is kept as it was."""
    data = collect()
    _, js = reports.paths("hand")
    if js.exists():
        import json
        old = json.loads(js.read_text())
        for k in ("loss", "tiles"):   # written by `pumpclk loss` and `pumpclk captile report`
            if k in old:
                data[k] = old[k]
    return reports.save("hand", data)
