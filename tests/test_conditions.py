"""The condition sets against what specs/pump.yaml says of them: the operating range, the MOS
corners, and the kit's resistor/capacitor corner pairs, simulated from the kit (a res_high_po and a
cap_mim_m3_1 at each R/C corner against tt), not assumed."""
import re
import subprocess

import pytest

from pumpclk import flow, sim

SPEC = flow.load_spec()
OP = SPEC["operating"]
MOS = {"tt", "ss", "ff", "sf", "fs"}


def _kit_rc(corner: str, tmp_path) -> tuple[float, float]:
    d = tmp_path / corner
    d.mkdir()
    sim.write_spiceinit(d)
    (d / "rc.spice").write_text(f"""* res_high_po and MIM at corner {corner}
.lib {sim.lib()} {corner}
v1 a 0 dc 1
xr a 0 0 sky130_fd_pr__res_high_po_0p35 l=10
v2 b 0 dc 0 ac 1
xc b 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.control
op
let r = 1/abs(i(v1))
echo RC r $&r
ac lin 1 1e6 1e6
let c = abs(imag(i(v2)))/(2*pi*1e6)
echo RC c $&c
.endc
.end
""")
    out = subprocess.run(["ngspice", "-b", "rc.spice"], cwd=d, capture_output=True, text=True, check=True).stdout
    v = dict(re.findall(r"^RC (\w) (\S+)", out, re.M))
    return float(v["r"]), float(v["c"])


def test_rc_corner_pairs_are_what_the_kit_gives(tmp_path):
    from concurrent.futures import ThreadPoolExecutor
    names = ["tt"] + list(SPEC["rc_corners"])
    with ThreadPoolExecutor(sim.workers()) as ex:
        got = dict(zip(names, ex.map(lambda c: _kit_rc(c, tmp_path), names)))
    r0, c0 = got["tt"]
    assert 5e3 < r0 < 20e3 and 150e-15 < c0 < 260e-15  # 10/0.35 squares of ~330 ohm; 100 um2 of ~2 fF/um2
    for corner, (r_side, c_side) in SPEC["rc_corners"].items():
        r, c = got[corner]
        assert (r > r0 * 1.02) == (r_side == "high") and (r < r0 * 0.98) == (r_side == "low"), (corner, r, r0)
        assert (c > c0 * 1.02) == (c_side == "high") and (c < c0 * 0.98) == (c_side == "low"), (corner, c, c0)


def test_rc_corners_are_named_for_both_letters():
    assert set(SPEC["rc_corners"]) == {"hh", "hl", "lh", "ll"}
    for name, sides in SPEC["rc_corners"].items():
        assert [{"h": "high", "l": "low"}[ch] for ch in name] == sides


def _points(cs: str) -> set:
    pvt, _, _ = flow.conditions(cs, SPEC)
    return {(c.corner, c.temp, c.vdd) for c in pvt}


def test_signoff_covers_every_corner_temperature_and_supply():
    s = SPEC["conditions"]["signoff"]
    assert set(s["corners"]) == MOS
    assert min(s["temps"]) == OP["temps"][0] and max(s["temps"]) == OP["temps"][1] and 27 in s["temps"]
    assert min(s["vdds"]) == OP["vdds"][0] and max(s["vdds"]) == OP["vdds"][1] and 1.8 in s["vdds"]
    pts = _points("signoff")
    for c in MOS:
        for t in s["temps"]:
            for v in s["vdds"]:
                assert (c, float(t), float(v)) in pts
    # every R/C corner at the nominal point and at every temperature and supply extreme
    for rc in SPEC["rc_corners"]:
        assert (rc, 27.0, 1.8) in pts
        for t in OP["temps"]:
            for v in OP["vdds"]:
                assert (rc, float(t), float(v)) in pts, (rc, t, v)
    assert s["mc"]["runs"] >= 30


def test_ci_is_typical_and_at_least_two_extremes():
    pts = _points("ci")
    corner, t, v = OP["nominal"]
    assert (corner, float(t), float(v)) in pts
    extremes = [p for p in pts if p[0] in MOS - {"tt"} and p[1] in map(float, OP["temps"])
                and p[2] in map(float, OP["vdds"])]
    assert len(extremes) >= 2
    # a slow, hot, low-supply point and a fast, cold, high-supply one
    assert any(p[0] == "ss" and p[2] == OP["vdds"][0] for p in extremes)
    assert any(p[0] == "ff" and p[2] == OP["vdds"][1] for p in extremes)
    mc = SPEC["conditions"]["ci"]["mc"]
    assert mc["runs"] >= 5 and isinstance(mc["first_seed"], int)


def test_a_condition_named_twice_runs_once():
    sp = {"conditions": {"x": {"points": [["tt", 27, 1.8], ["tt", 27.0, 1.80], ["ss", 125, 1.62]]}}, "rows": []}
    pvt, _, _ = flow.conditions("x", sp)
    assert [c.label() for c in pvt] == ["tt/27C/1.8V", "ss/125C/1.62V"]


@pytest.mark.parametrize("bad", [["xx", 27, 1.8], ["tt", 200, 1.8], ["tt", 27, 3.3]])
def test_a_bad_condition_is_refused(bad):
    sp = {"conditions": {"x": {"points": [bad]}}, "rows": []}
    with pytest.raises(ValueError):
        flow.conditions("x", sp)
