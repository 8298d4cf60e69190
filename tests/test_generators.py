"""Generators: contract pins, the planted-fault variant, refusals."""
import pytest

from pumpclk import netlist, spicenet
from pumpclk.blocks.common import ParamError
from pumpclk.blocks.pump import pump
from pumpclk.blocks.wfg import wfg


def _subs(mod):
    return spicenet.parse(netlist.plain(mod))


def test_wfg_pins_in_contract_order():
    s = _subs(wfg())
    assert s["wfg"].ports == ["VDD", "VSS", "EN", "IB3", "IB4", "VSQ", "VTRI"]


def test_pump_pins_in_contract_order():
    # the contract's six, then the trim code (issue: pins added later come after these, in order)
    s = _subs(pump())
    assert s["pump"].ports == ["VDD", "VSS", "EN", "IREF", "ITUNE", "VOUT",
                               "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "TRIM5"]
    assert _subs(pump(trim_params={"bits": 3}))["pump"].ports[6:] == ["TRIM0", "TRIM1", "TRIM2"]


def test_trimdac_pins_and_units():
    from pumpclk.blocks.trimdac import TrimdacParams, trimdac, units
    s = _subs(trimdac())["trimdac"]
    assert s.ports == ["VDD", "VSS", "EN", "ITUNE", "NT", "IB4"] + [f"TRIM{i}" for i in range(6)]
    n0, nd = units(TrimdacParams())
    # range 2: N0 = 63/(2 - 1) = 63 always-on units, N_D = N0 + 32: G(mid) = 1, G(63)/G(0) = 2
    assert (n0, nd) == (63, 95)
    pf = [i for i in s.insts if i.cell == "sky130_fd_pr__pfet_01v8"]
    # every unit the same device (one finger, unit_w x unit_l), m of them in parallel, by output node
    unit = [i for i in pf if i.nets[1] == "pt"]
    assert {(i.params["w"], i.params["l"], i.params["nf"]) for i in unit} == {("1", "1", "1")}
    assert {i.nets[0]: int(i.params["m"]) for i in unit} == {"pt": 95, "IB4": 63, **{f"x{k}": 2 ** k for k in range(6)}}
    # each bit's transmission gate: NMOS gate on TRIMk, PMOS gate on its complement
    sw = {i.name.upper().lstrip("X"): i for i in s.insts}
    for k in range(6):
        assert sw[f"MSN{k}"].nets[:3] == [f"x{k}", f"TRIM{k}", "IB4"]
        assert sw[f"MSP{k}"].nets[:3] == [f"x{k}", f"tb{k}", "IB4"]


@pytest.mark.parametrize("kw,msg", [({"bits": 1}, "bits must be 2..8"), ({"bits": 9}, "bits must be 2..8"),
                                    ({"range": 1.0}, "range"), ({"range": 5}, "range"),
                                    ({"unit_w": 0.3}, "0.42"), ({"unit_l": 0.1}, "unit_l"),
                                    ({"bits": 8, "range": 1.1}, "N0 = 2550")])
def test_impossible_trimdac_is_refused(kw, msg):
    from pumpclk.blocks.trimdac import trimdac
    with pytest.raises(ParamError, match=msg):
        trimdac(**kw)


def test_only_the_four_allowed_devices():
    s = _subs(pump())
    devs = spicenet.flatten(s, "pump", "x", {})
    cells = {d.cell for d in devs}
    assert cells <= {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__cap_mim_m3_1",
                     "sky130_fd_pr__res_high_po_0p35", "sky130_fd_pr__res_high_po_0p69"}


def test_symmetry_mirror_is_two_to_one_and_the_fault_is_one_to_one():
    def w_of(mod, dev):
        inst = [i for i in _subs(mod)[mod.name].insts if i.name == dev][0]
        return float(inst.params["w"])

    m15_w = lambda m: w_of(m, "xM15")  # noqa: E731
    m14_w = lambda m: w_of(m, "xM14")  # noqa: E731

    good, bad = wfg(), wfg(sym_ratio=1, name="wfg_fault")
    assert m15_w(good) == 2 * m14_w(good)
    assert m15_w(bad) == m14_w(bad)


def _insts(mod):
    return {i.name: i for i in _subs(mod)[mod.name].insts}


def test_m15_width_error_default_is_todays_netlist():
    # the default and an explicit zero error write the same netlist, with M15 = sym_ratio x M14
    assert netlist.plain(wfg(m15_werr=0.0)) == netlist.plain(wfg())
    # M15 is written exactly as the mirror unit's two-finger device (nu(2) before m15_werr)
    from pumpclk.blocks.common import Builder
    from pumpclk.blocks.wfg import WfgParams
    from pumpclk.devices import nfet
    p = WfgParams()
    ref = Builder("ref", ["d", "g", "s", "b"])
    ref.add("M15", nfet(2 * p.nunit_w, p.nunit_l, nf=2), d="d", g="g", s="s", b="b")
    assert _insts(wfg())["xM15"].params == _insts(ref.m)["xM15"].params


@pytest.mark.parametrize("werr", [-0.105, -0.08, 0.05])
def test_m15_width_error_moves_m15_only(werr):
    base, bad = _insts(wfg()), _insts(wfg(m15_werr=werr, name="wfg"))
    assert {n for n in base if base[n].params != bad[n].params or base[n].nets != bad[n].nets} == {"xM15"}
    assert float(bad["xM15"].params["w"]) == pytest.approx(float(base["xM15"].params["w"]) * (1 + werr), abs=1e-9)
    assert bad["xM15"].params["nf"] == base["xM15"].params["nf"]


def test_dac_unit_width_error_default_is_todays_netlist():
    # the default and an explicit zero error (on any bit) write the same netlist, byte for byte,
    # with every ratio unit unit_w wide; in the pump too
    from pumpclk.blocks.trimdac import trimdac
    ref = netlist.plain(trimdac())
    for bit in (-1, 0, 5):
        assert netlist.plain(trimdac(unit_werr=0.0, werr_bit=bit)) == ref
    assert netlist.plain(pump(trim_params={"unit_werr": 0.0})) == netlist.plain(pump())
    assert {i.params["w"] for n, i in _insts(trimdac()).items() if n.upper().startswith("XMPB")} == {"1"}


@pytest.mark.parametrize("werr,bit", [(-0.12, -1), (-0.055, 5), (0.04, 0), (-0.1, 3)])
def test_dac_unit_width_error_moves_that_bits_units_only(werr, bit):
    from pumpclk.blocks.trimdac import trimdac
    base, bad = _insts(trimdac()), _insts(trimdac(unit_werr=werr, werr_bit=bit))
    k = bit % 6
    changed = {n for n in base if base[n].params != bad[n].params or base[n].nets != bad[n].nets}
    assert changed == {f"xMPB{k}"}   # the bit's units: one instance with m = 2**k
    for n in changed:
        assert float(bad[n].params["w"]) == pytest.approx(float(base[n].params["w"]) * (1 + werr), abs=1e-9)
        assert bad[n].params["nf"] == base[n].params["nf"] == "1"
        assert bad[n].params["m"] == base[n].params["m"] == str(2 ** k)


@pytest.mark.parametrize("kw,msg", [
    ({"unit_werr": -0.6}, "below the kit minimum"),
    ({"unit_werr": 0.0001}, "whole 5 nm grid steps"),
    ({"unit_werr": float("nan")}, "whole 5 nm grid steps"),
    ({"unit_werr": -0.1, "werr_bit": 6}, "werr_bit 6"),
    ({"unit_werr": -0.1, "werr_bit": -7}, "werr_bit -7"),
])
def test_impossible_dac_unit_error_is_refused(kw, msg):
    from pumpclk.blocks.trimdac import trimdac
    with pytest.raises(ParamError, match=msg):
        trimdac(**kw)


@pytest.mark.parametrize("kw,msg", [
    ({"sym_ratio": 3}, "sym_ratio must be 2"),
    ({"m15_werr": -0.9}, "below the kit minimum"),
    ({"m15_werr": 0.0001}, "whole 5 nm grid steps"),
    ({"m15_werr": float("nan")}, "whole 5 nm grid steps"),
    ({"m15_werr": float("inf")}, "whole 5 nm grid steps"),
    ({"pair_l": 6.0}, "comparator pairs"),
    ({"ib1_ratio": 40}, "ib1_ratio"),
    ({"cl_l": 120.0}, "outside the kit range"),
    ({"r_seg_l": 0.1}, "below the kit minimum"),
])
def test_impossible_wfg_is_refused(kw, msg):
    with pytest.raises((ParamError, ValueError), match=msg):
        wfg(name="wfg_bad", **kw)


def test_doubler_mos_capacitors_off_by_default_and_wired_as_drawn():
    from pumpclk.blocks.doubler import doubler
    assert not [i for i in _subs(doubler())["doubler"].insts if i.name.upper().startswith(("XCM", "CM"))]
    s = _subs(doubler(n_mosf=2, n_moso=1))["doubler"]
    cm = {i.name.upper().removeprefix("X"): i for i in s.insts if i.name.upper().lstrip("X").startswith("CM")}
    assert sorted(cm) == ["CM1_0", "CM1_1", "CM2_0", "CM2_1", "CMO_0"]
    # pfet ports d g s b: gate on the top node, the rest on the driven plate; output: gate on VDD
    assert cm["CM1_0"].nets == ["P1", "T1", "P1", "P1"] and cm["CM2_1"].nets == ["P2", "T2", "P2", "P2"]
    assert cm["CMO_0"].nets == ["VOUT", "VDD", "VOUT", "VOUT"]


@pytest.mark.parametrize("kw,msg", [({"n_mosf": -1}, "n_mosf"), ({"mosc_w": 1.0, "mosc_nf": 4}, "kit")])
def test_impossible_doubler_is_refused(kw, msg):
    from pumpclk.blocks.doubler import doubler
    with pytest.raises(ParamError, match=msg):
        doubler(**kw)
