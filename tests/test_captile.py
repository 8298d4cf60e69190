"""The capacitor tile `captile` (issue 22): its generator's refusals at the kit's edges, its
bench's figures on made-up runs, its rows' gates at their edges, the two methods' comparison, the
hand value and the hand analysis of the flying capacitance, and the spec's conditions against the
pump's (the kit's R/C corner pairs)."""
import math

import pytest
import yaml

from pumpclk import captile_flow as cf
from pumpclk import captile_report as cr
from pumpclk.blocks.captile import CaptileParams, captile, caparray, fits, mos_extent
from pumpclk.blocks.common import ParamError
from pumpclk import netlist

SPEC = cf.load_spec()


def test_default_tile_netlist():
    text = netlist.plain(captile())
    assert ".subckt captile T P" in text
    lines = [ln for ln in text.splitlines() if ln.startswith("x")]
    assert any("cap_mim_m3_1 w=28 l=28" in ln and ln.split()[1:3] == ["T", "P"] for ln in lines)
    # pfet: d g s b = P T P P
    assert any("pfet_01v8" in ln and ln.split()[1:5] == ["P", "T", "P", "P"] for ln in lines)
    arr = netlist.plain(caparray(nx=2, ny=2))
    assert ".subckt captile_2x2 T P" in arr and arr.count(" T P captile\n") == 4


@pytest.mark.parametrize("kw, ok", [
    (dict(plate=30.0, nf=1, l=20.2, w=26.0), True),      # the models' longest gate
    (dict(plate=30.0, nf=1, l=20.21, w=26.0), False),    # just past it
    (dict(plate=30.0), True),
    (dict(plate=30.01), False),                           # past the MIM generator's 30 um
    (dict(plate=3.0, nf=1, l=0.15, w=0.42), True),
    (dict(plate=2.0, nf=1, l=0.15, w=0.42), False),       # the pfet's ring (2.61 um along W) past the plate's met3
    (dict(plate=1.99, nf=1, l=0.15, w=0.42), False),      # below the MIM generator's 2 um
    (dict(w=0.84, nf=2), True),
    (dict(w=0.83, nf=2), False),                          # finger 0.415 um < 0.42
])
def test_generator_edges(kw, ok):
    if ok:
        captile(**kw)
    else:
        with pytest.raises(ParamError) as e:
            captile(**kw)
        assert "\n" not in str(e.value)


def test_fit_edge():
    # the pfet with its ring along W: finger + 2 x 1.095 against the plate's met3 (plate + 0.4)
    p = CaptileParams()
    wmax = (p.plate + 0.4 - 2 * 1.095) * p.nf
    assert fits(p.plate, p.nf, p.l, wmax - 0.01)[0]
    assert not fits(p.plate, p.nf, p.l, wmax + 0.01)[0]
    with pytest.raises(ParamError, match="does not fit"):
        captile(w=wmax + 0.02)
    x, y = mos_extent(2, 13.3, 52)
    assert x == pytest.approx(28.85) and y == pytest.approx(28.19)   # as the kit's generator draws it


def test_unknown_parameter_refused():
    with pytest.raises(ParamError, match="no parameter 'platee'"):
        captile(platee=20)


# ------------------------------------------------------------------------ the bench's figures
def _run(cvals: dict, tsub=1e-14, psub=2e-13):
    """A made-up run of the bench: C T-P per bias (F)."""
    r = {}
    for v in cf.BIASES:
        k = cf._bias_index(v)
        r[f"ac_t_{k}"] = cvals.get(v, 7.4e-12) + tsub
        r[f"ac_tsub_{k}"] = tsub
        r[f"ac_psub_{k}"] = psub
    r.update({"m2_c_tp": cvals.get(1.8, 7.4e-12), "m2_c_tsub": tsub, "m2_c_psub": psub})
    return r


def test_cell_figures():
    f = cf.cell_figures(_run({1.8: 7.5e-12}), 1.8)
    assert f["c_tp"] == pytest.approx(7.5e-12)
    assert f["c_tsub"] == pytest.approx(1e-14) and f["c_psub"] == pytest.approx(2e-13)


@pytest.mark.parametrize("lo_at, hi_at", [(1.2, 2.13), (2.13, 1.2)])
def test_range_least_and_greatest_both_orders(lo_at, hi_at):
    f = cf.cell_figures(_run({lo_at: 7.0e-12, hi_at: 7.8e-12, 1.8: 7.4e-12}), 1.8)
    assert f["c_range_min"] == pytest.approx(7.0 / 7.4)
    assert f["c_range_max"] == pytest.approx(7.8 / 7.4)
    # outside the range (0.9 V) is not held
    g = cf.cell_figures(_run({0.9: 1e-12, 1.8: 7.4e-12}), 1.8)
    assert g["c_range_min"] == pytest.approx(1.0)


def test_cell_figures_refuse_garbled_runs():
    r = _run({})
    del r["ac_tsub_120"]
    with pytest.raises(ValueError, match="1.2 V"):
        cf.cell_figures(r, 1.8)
    r = _run({})
    del r["m2_c_tp"]
    with pytest.raises(ValueError, match="m2_c_tp"):
        cf.cell_figures(r, 1.8)
    with pytest.raises(ValueError, match="1.7 V"):
        cf.cell_figures(_run({}), 1.7)      # not one of the biases


# ------------------------------------------------------------------------ rows at their edges
def _data(c_tp: dict | None = None, labels=("schematic", "post_layout")):
    conds = [c.label() for c in cf.cell_conditions(SPEC)]
    d = {}
    for lab in labels:
        d[lab] = {"captile_ac": {c: {"c_tp": 7.4e-12, "c_range_min": 0.98, "c_range_max": 1.0,
                                     "c_tsub": 1e-14, "c_psub": 2e-13} for c in conds}}
        for c, v in (c_tp or {}).items():
            d[lab]["captile_ac"][c]["c_tp"] = v
    d["layout"] = {"tile_pitch_area_um2": 921.6}
    return d


def _status(data, row, label):
    return {(n, l): c for n, l, c in cf.check(data)}[(row, label)]


@pytest.mark.parametrize("val, status", [(7.0e-12, "PASS"), (6.999e-12, "FAIL"), (7.9e-12, "PASS"), (7.901e-12, "FAIL")])
def test_c_tile_edges_one_condition(val, status):
    # one condition (ss/125 C/1.62 V) at the edge, every other well inside
    d = _data({"ss/125C/1.62V": val})
    assert _status(d, "c_tile", "schematic").status == status
    assert _status(d, "c_tile", "post_layout").status == status


def test_missing_condition_or_label_fails():
    d = _data()
    del d["post_layout"]["captile_ac"]["hh/27C/1.8V"]
    c = _status(d, "c_tile", "post_layout")
    assert c.status == "FAIL" and any("hh/27C/1.8V" in w for w in c.unmeasured)
    assert _status(d, "c_tile", "schematic").status == "PASS"
    d = _data(labels=("schematic",))
    assert _status(d, "c_tile", "post_layout").status == "FAIL"     # expected runs not there
    assert _status(d, "tiles_vout", "tiles").status == "FAIL"


@pytest.mark.parametrize("ratio, status", [(0.97, "PASS"), (0.969, "FAIL"), (1.03, "PASS"), (1.031, "FAIL")])
def test_c_hand_edges(ratio, status):
    ch = cr.hand_c(**cr.tile_params())["total"]
    d = _data({"tt/27C/1.8V": ratio * ch})
    assert _status(d, "c_hand", "schematic").status == status


def test_c_density_needs_the_layout():
    d = _data()
    del d["layout"]
    assert _status(d, "c_density", "post_layout").status != "PASS"


@pytest.mark.parametrize("lo, hi, status", [(0.95, 1.05, "PASS"), (0.949, 1.0, "FAIL"), (0.96, 1.051, "FAIL")])
def test_c_range_edges(lo, hi, status):
    d = _data()
    r = d["post_layout"]["captile_ac"]["ff/125C/1.98V"]
    r["c_range_min"], r["c_range_max"] = lo, hi
    assert _status(d, "c_range", "post_layout").status == status


# ------------------------------------------------------------------------ two methods
@pytest.mark.parametrize("b_over_a, ok", [(1.0, True), (1.0049, True), (1.006, False), (2.0, False), (0.5, False)])
def test_crosscheck_c_tp(b_over_a, ok):
    d = {"post_layout": {"captile_ac": {"tt/27C/1.8V": {"c_tp": 7.4e-12, "m2_c_tp": 7.4e-12 * b_over_a,
                                                        "c_tsub": 1e-14, "m2_c_tsub": 1e-14,
                                                        "c_psub": 2e-13, "m2_c_psub": 2e-13}}}}
    rows = cr.crosscheck_rows(d)
    assert {r["figure"]: r["ok"] for r in rows}["c_tp"] is ok
    d["tiles"] = {"pump_start": {"tt/27C/1.8V": {"vout": 3.5, "m2_vout": 3.5}}}
    assert cr.crosscheck(d) == (0 if ok else 1)


@pytest.mark.parametrize("m2, rc", [(3.5, 0), (3.4, 1), (None, 1)])
def test_crosscheck_pump_with_tiles(m2, rc):
    d = {"post_layout": {"captile_ac": {"tt/27C/1.8V": {"c_tp": 7.4e-12, "m2_c_tp": 7.4e-12, "c_tsub": 1e-14,
                                                        "m2_c_tsub": 1e-14, "c_psub": 2e-13, "m2_c_psub": 2e-13}}},
         "tiles": {"pump_start": {"tt/27C/1.8V": {"vout": 3.5, "m2_vout": m2}}}}
    assert cr.crosscheck(d) == rc
    del d["tiles"]
    assert cr.crosscheck(d) == 1          # no runs of the pump with tiles: cannot compare


def test_crosscheck_fails_on_a_missing_method_or_no_runs():
    d = {"post_layout": {"captile_ac": {"tt/27C/1.8V": {"c_tp": 7.4e-12, "c_tsub": 1e-14, "m2_c_tsub": 1e-14,
                                                        "c_psub": 2e-13, "m2_c_psub": 2e-13}}}}
    assert cr.crosscheck(d) == 1
    assert cr.crosscheck({}) == 1


# ------------------------------------------------------------------------ hand values
def test_hand_value():
    h = cr.hand_c(plate=28.0, nf=2, l=13.3, w=52.0)
    assert h["mim"] == pytest.approx(2e-15 * 28.15 ** 2)
    assert h["mos"] == pytest.approx(8.45e-15 * 52 * 13.3)
    assert h["total"] == pytest.approx(7.4297e-12, rel=1e-4)


def test_flying_capacitance_needed_hand_case():
    # made-up pump point: VOUT 3.137 V at 2 MHz with 12.7 pF a side at 1.62 V
    res = {"schematic": {"pump_start": {"ss/125C/1.62V": {"vout": 3.137, "freq": 2.0e6}}}}
    t = cr.need(res, 12.7e-12, 7.5e-12, 900.0, 20000.0)
    s = t["sides"]["schematic"]
    droop = 5e-6 / (2 * 2e6 * 12.7e-12)                 # 98.4 mV
    assert s["l0"] == pytest.approx(3.24 - 3.137 - droop)
    r180 = next(r for r in s["rows"] if r["vdd"] == 1.8)
    head = 3.6 - 3.2 - s["l0"]
    assert r180["cfly"] == pytest.approx(5e-6 / (2 * 2e6 * head))
    assert r180["tiles"] == math.ceil(r180["cfly"] / 7.5e-12)
    assert r180["area_um2"] == pytest.approx(2 * r180["tiles"] * 900.0)
    # a supply whose 2 VDD - 3.2 V is below L0 is out of reach, not a negative capacitance
    res = {"schematic": {"pump_start": {"ss/125C/1.62V": {"vout": 3.0, "freq": 2.0e6}}}}
    t = cr.need(res, 12.7e-12, 7.5e-12, 900.0, None)
    assert t["sides"]["schematic"]["rows"][0]["cfly"] is None


# ------------------------------------------------------------------------ the spec's conditions
def test_cell_conditions_hold_the_kit_rc_pairs_and_extremes():
    pump = yaml.safe_load((cf.ROOT / "specs" / "pump.yaml").read_text())
    pts = {(c.corner, c.temp, c.vdd) for c in cf.cell_conditions(SPEC)}
    for rc in pump["rc_corners"]:
        assert any(p[0] == rc for p in pts), rc
    op = pump["operating"]
    for corner in ("ss", "ff"):
        for t in op["temps"]:
            for v in op["vdds"]:
                assert (corner, float(t), float(v)) in pts
    assert ("tt", 27.0, 1.8) in pts
    ci = {tuple(p) for p in pump["conditions"]["ci"]["points"]}
    got = {(c.corner, int(c.temp), c.vdd) for c in cf.pump_conditions(SPEC) + cf.start_conditions(SPEC)}
    assert ci <= got
    for p in (("ss", -40, 1.62), ("tt", 27, 1.62)):
        assert p in got


def test_rows_carry_the_brief_limits_for_the_pump_with_tiles():
    pump = {r["name"]: r for r in yaml.safe_load((cf.ROOT / "specs" / "pump.yaml").read_text())["rows"]}
    mine = {r["name"]: r for r in SPEC["rows"]}
    for mine_row, pump_row in (("tiles_vout", "vout"), ("tiles_ripple", "ripple"), ("tiles_t90", "t90"),
                               ("tiles_i_active", "i_active"), ("tiles_i_disabled", "i_disabled"),
                               ("tiles_stress", "stress"), ("tiles_q_back", "q_back"), ("tiles_dead_time", "dead_time")):
        assert mine[mine_row]["limit"] == pump[pump_row]["limit"], mine_row
