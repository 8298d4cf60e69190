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


def _insts(mod):
    return {i.name: i for i in _subs(mod)[mod.name].insts}


def test_symmetry_mirror_is_two_to_one():
    # M15 is two mirror units (SYM_RATIO) of M14's unit: the same finger, twice the fingers
    from pumpclk.blocks import wfg as wfg_mod
    ins = _insts(wfg())
    m14, m15 = ins["xM14"].params, ins["xM15"].params
    assert wfg_mod.SYM_RATIO == 2
    assert float(m15["w"]) == 2 * float(m14["w"]) and int(m15["nf"]) == 2 * int(m14["nf"])
    assert m15["l"] == m14["l"]


def test_no_generator_parameter_plants_a_fault():
    # the product holds no switch that builds a faulty block: planted faults are patches
    # (tests/faults/) applied to a copy by the fault runner
    from pumpclk.blocks.trimdac import TrimdacParams
    from pumpclk.blocks.wfg import WfgParams
    for cls, gone in ((WfgParams, ("sym_ratio", "m15_werr")), (TrimdacParams, ("unit_werr", "werr_bit"))):
        assert not set(gone) & set(cls.__params__)
    from pumpclk.blocks.trimdac import trimdac
    assert {i.params["w"] for n, i in _insts(trimdac()).items() if n.upper().startswith("XMPB")} == {"1"}


@pytest.mark.parametrize("kw,msg", [
    ({"sym_ratio": 1}, "bad parameter"),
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
