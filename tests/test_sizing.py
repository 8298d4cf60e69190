"""Design equations: the numbers the generators are built from, held against the kit.

Where sizing computes a value from the kit's devices (the res_high_po fit, R and the VDD/2
divider as the wfg generator draws them, the doubler's MIM capacitors), the tests compare it
with one small ngspice run of the kit's own models on the generator's netlist (tt, 27 C), not
with the expression that computed it."""
import math

import pytest

from kitsim import drawn, run
from pumpclk import sizing
from pumpclk.blocks.doubler import doubler
from pumpclk.blocks.wfg import wfg

F_AC = 1e6  # Hz, where the MIM capacitance is read (an ideal capacitor in the kit's model)
# lone res_high_po segments for the fit: each width at a length below, between and above the fit's
# own points (10 and 100 um), so that neither term of slope*l + heads can be wrong unseen
FIT_L = (1.0, 25.0, 200.0)
RES_CELL = {0.35: "sky130_fd_pr__res_high_po_0p35", 0.69: "sky130_fd_pr__res_high_po_0p69",
            1.41: "sky130_fd_pr__res_high_po_1p41"}


@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    """One tt/27 C run: the wfg's resistors (R, the VDD/2 divider and its header MDIV, as drawn)
    with a test current into VSQ or VMID, lone res_high_po segments of each width, and the
    doubler's MIM plates (as drawn) by AC."""
    s = sizing.default()
    ib3, vdd = s.choices.ib3, s.targets.vdd
    body = [f"vdd VDD 0 {vdd}", "vss VSS 0 0", "venb ENB 0 0"]  # enabled: header MDIV on
    wfg_r = drawn(wfg(), lambda i: "res_high_po" in i.cell or i.name == "xMDIV")
    assert sum("xMDIV" in ln for ln in wfg_r) == 1, "the divider's header MDIV is not in the wfg netlist"
    body += wfg_r
    body += ["isq 0 VSQ dc 0", "imid 0 VMID dc 0"]  # currents into VSQ (the symmetry stage's) and VMID
    fits = []
    for w, cell in RES_CELL.items():
        for l in FIT_L:
            k = len(fits)
            body += [f"vf{k} f{k} 0 dc 1", f"xf{k} f{k} 0 0 {cell} l={l}"]
            fits.append((w, l))
    body += drawn(doubler(), lambda i: "cap_mim" in i.cell)
    body += ["vt1 T1 0 dc 0 ac 1", "vp1 P1 0 0", "vt2 T2 0 dc 0 ac 1", "vp2 P2 0 0", "vout VOUT 0 dc 0 ac 1"]
    ctl = [f"dc isq {-ib3} {ib3} {ib3}"]
    ctl += [f"let sq{j} = v(vsq)[{j}]" for j in range(3)] + [f"let md{j} = v(vmid)[{j}]" for j in range(3)]
    ctl += [f"echo KIT {n}{j} $&{n}{j}" for n in ("sq", "md") for j in range(3)]
    ctl += [f"dc imid {-ib3} {ib3} {ib3}", "let mi0 = v(vmid)[0]", "let mi2 = v(vmid)[2]",
            "echo KIT mi0 $&mi0", "echo KIT mi2 $&mi2", "op"]
    ctl += [f"let rf{k} = 1/abs(i(vf{k}))\necho KIT rf{k} $&rf{k}" for k in range(len(fits))]
    ctl += [f"ac lin 1 {F_AC} {F_AC}"]
    ctl += [f"let c_{v} = abs(imag(i({v})))/(2*pi*{F_AC})\necho KIT c_{v} $&c_{v}" for v in ("vt1", "vt2", "vout")]
    got = run(tmp_path_factory.mktemp("sizing_kit"), "\n".join(body), "\n".join(ctl))
    got["fits"] = fits
    return s, got


def test_vpp_of_the_drawn_network_is_the_chosen_vpp(kit):
    """Vpp = 2*IB3*R_eff: VSQ with +IB3 and with -IB3 into it (the symmetry stage's two phases),
    through R and the VDD/2 divider as drawn. Within 1 %: the kit gives 0.04 % here (fit and
    rounding of the lengths, the header's ~0.1 kohm); counting R_div whole instead of halved
    (R_eff = R + R_div) draws a divider of half the resistance and gives Vpp 6.7 % low, the
    0.35 um fit's head term left out 2.6 % high."""
    s, k = kit
    vpp = k["sq2"] - k["sq0"]
    assert vpp == pytest.approx(s.choices.vpp, rel=0.01, abs=0), (vpp, s.choices.vpp)
    assert vpp / (2 * s.choices.ib3) == pytest.approx(s.r_eff, rel=0.01, abs=0)


def test_r_as_drawn_is_sizing_r(kit):
    """R alone (VSQ to VMID, the current all through it): IB3*R is the integrator's drive v_int.
    Within 1 % (0.01 % here); a wrong segment count or a head term dropped moves it 3 % or more."""
    s, k = kit
    r = (k["sq2"] - k["md2"]) / s.choices.ib3
    assert r == pytest.approx(s.r, rel=0.01, abs=0), (r, s.r)
    assert r * s.choices.ib3 == pytest.approx(s.choices.v_int, rel=0.01, abs=0)


def test_divider_thevenin_resistance_as_drawn(kit):
    """The VDD/2 divider seen from VMID (two currents into it, VSQ open): R_div/2, the part of
    R_eff that sizing gives to it (r_th = R_eff - R). Within 1 % (0.2 % here, most of it the
    header); a divider counted whole draws half of it (-50 %). And VMID is VDD/2: within 5 mV
    (-1.8 mV here: the header in the upper leg), against 20 mV of the midpoint row."""
    s, k = kit
    r_th = (k["mi2"] - k["mi0"]) / (2 * s.choices.ib3)
    assert r_th == pytest.approx(s.r_th, rel=0.01, abs=0), (r_th, s.r_th)
    assert r_th == pytest.approx(s.rdiv / 2, rel=0.01, abs=0)
    assert abs(k["md1"] - s.targets.vdd / 2) < 5e-3, k["md1"]


def test_res_fit_is_the_kits_resistance(kit):
    """sizing.RES_FIT (R = slope*l + heads) against the kit's res_high_po of each width at 1, 25
    and 200 um: within 1 % (the model is linear in l with no voltage coefficient; the widths the
    design uses, 0.35 and 0.69 um, are within 0.07 % here, the unused 1.41 um within 0.6 %, its
    coefficients rounded). A head term of 0 is off by about half at 1 um, a slope of half by
    about half at 200 um."""
    _, k = kit
    assert set(RES_CELL) == set(sizing.RES_FIT)  # every width of the fit is measured
    for j, (w, l) in enumerate(k["fits"]):
        assert sizing.res_value(l, w) == pytest.approx(k[f"rf{j}"], rel=0.01, abs=0), (w, l, k[f"rf{j}"])


def test_doubler_capacitors_as_drawn_meet_the_targets(kit):
    """Cfly (each of CF1, CF2) and Cout as the doubler draws them, measured by AC on the kit's
    cap_mim_m3_1: within 0.1 % of sizing's (an ideal capacitor in the model; one plate of 8 more or
    less is 12 %, the model's 0.15 um edge left out 1.1 %). With the kit's capacitances the
    drop on R_out = 1/(2 f Cfly) and the ripple estimate stay within their design budgets."""
    s, k = kit
    t, c = s.targets, s.choices
    assert k["c_vt1"] == pytest.approx(s.cfly, rel=1e-3, abs=0), (k["c_vt1"], s.cfly)
    assert k["c_vt2"] == pytest.approx(s.cfly, rel=1e-3, abs=0), (k["c_vt2"], s.cfly)
    assert k["c_vout"] == pytest.approx(s.cout, rel=1e-3, abs=0), (k["c_vout"], s.cout)
    rout = 1 / (2 * t.f_nom * k["c_vt1"])
    assert rout == pytest.approx(s.rout, rel=1e-3, abs=0)
    assert rout * t.iload <= c.vdrop_rout
    ripple = t.iload / (2 * t.f_nom * (k["c_vout"] + k["c_vt1"]))
    assert ripple == pytest.approx(s.ripple_est, rel=1e-3, abs=0) and ripple <= c.ripple_design
    # the MIM area sizing counts is the plates the generator draws (no dw: drawn size)
    plates = drawn(doubler(), lambda i: "cap_mim" in i.cell)
    area = sum(float(ln.split("w=")[1].split()[0].strip("'")) * float(ln.split(" l=")[1].split()[0].strip("'"))
               for ln in plates)
    assert area == pytest.approx(s.mim_area_um2, rel=1e-9, abs=0)


def test_ib4_and_f_are_inverse():
    s = sizing.default()
    for f in (2e5, 5e5, 1e6, 2e6):
        assert math.isclose(s.f_for(s.ib4_for(f)), f, rel_tol=1e-9)
    assert s.ib4_200khz < s.ib4_2mhz


def test_paper_relation_is_the_limit_without_parasitics():
    s = sizing.default()
    # the paper's IB4/(2 CL Vpp) is faster than the sizing equation (parasitic C, delay)
    assert s.f_ideal(s.ib4_2mhz) > s.f_for(s.ib4_2mhz)


@pytest.mark.parametrize("kw,msg", [
    ({"vpp": 0.9}, "comparator inputs"),
    ({"v_int": 0.2}, "v_int"),
    ({"ib3": -1e-6}, "positive"),
])
def test_impossible_choices_are_refused(kw, msg):
    with pytest.raises(sizing.SizingError, match=msg):
        sizing.Sizing(choices=sizing.Choices(**kw))


def test_frequency_beyond_the_loop_delay_is_refused():
    s = sizing.default()
    with pytest.raises(sizing.SizingError):
        s.ib4_for(1 / (4 * s.choices.t_loop))


def test_sizing_json(tmp_path):
    import json
    s = sizing.default()
    p = tmp_path / "sizing.json"
    s.write(p)
    d = json.loads(p.read_text())
    for k in ("r", "cl", "ib3", "ib4_2mhz", "ib4_200khz", "iref", "itune_2mhz", "itune_200khz"):
        assert d[k] > 0
    assert 1e4 < d["r"] < 1e6 and 1e-13 < d["cl"] < 1e-11  # SI units
