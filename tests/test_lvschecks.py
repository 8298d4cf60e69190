"""What LVS checks beyond netgen (layout/lvschecks.py): the port order of the top cell and every unit
of an array, on small netlists written here (no tool runs)."""
import os
from pathlib import Path

import pytest

from pumpclk.layout import lvschecks as L

PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"


def _write(tmp_path, name, text) -> Path:
    p = tmp_path / name
    p.write_text(text)
    return p


# ------------------------------------------------------------------ port order
def test_ports_read_with_continuation_lines(tmp_path):
    p = _write(tmp_path, "s.spice", ".SUBCKT other A B\n.ENDS\n.SUBCKT pump\n+ VDD VSS EN\n+ IREF ITUNE\n.ENDS\n")
    assert L.subckt_ports(p, "pump") == ["VDD", "VSS", "EN", "IREF", "ITUNE"]


def test_port_order_same_passes_and_a_swap_names_both_ports():
    sch = ["VDD", "VSS", "EN", "IREF", "ITUNE", "VOUT"]
    assert L.port_order(sch, list(sch)) == []
    lay = ["VDD", "VSS", "EN", "ITUNE", "IREF", "VOUT"]
    got = L.port_order(sch, lay)
    assert got == ["port 4: IREF in the schematic, ITUNE in the layout",
                   "port 5: ITUNE in the schematic, IREF in the layout"]
    # a single port out of place among the rest, at the end, and a port missing
    assert L.port_order(sch, sch[:-1] + ["TRIM0"]) == ["port 6: VOUT in the schematic, TRIM0 in the layout"]
    assert L.port_order(sch, sch[:-1]) == ["port 6: VOUT in the schematic, (none) in the layout"]
    assert L.port_order(sch[:-1], sch) == ["port 6: (none) in the schematic, VOUT in the layout"]


def test_no_subckt_line_or_no_file_cannot_be_checked(tmp_path):
    p = _write(tmp_path, "s.spice", ".subckt pumpx A B\n.ends\n")
    with pytest.raises(L.LvsCheckError, match="no .subckt pump"):
        L.subckt_ports(p, "pump")
    with pytest.raises(L.LvsCheckError, match="cannot read"):
        L.subckt_ports(tmp_path / "missing.spice", "pump")


# ------------------------------------------------------------------ unit arrays
def _schematic(tmp_path, m=4, extra=""):
    """An array of m single-finger pfet units (W 1, L 1) and a two-finger nfet, Hdl21 style."""
    return _write(tmp_path, "sch.spice", f""".SUBCKT dac VDD PT OUT
xMPD
+ PT PT VDD VDD
+ {PFET}
+ w='1' l='1' nf='1' m='{m}'
xMN
+ OUT PT VDD VDD
+ {NFET}
+ w='2' l='0.15' nf='2' m='1'
{extra}.ENDS
.SUBCKT top VDD PT OUT
xd
+ VDD PT OUT
+ dac
.ENDS
""")


def _layout(tmp_path, widths, ls=None, nf_w=(1, 1)):
    """Magic ext2spice style: each unit a device cell of its own, instantiated at the top."""
    ls = ls or [1] * len(widths)
    cells, insts = [], []
    for i, (w, l) in enumerate(zip(widths, ls)):
        cells.append(f".subckt {PFET}_C{i} a_0# a_1# w_2#\nX0 a_0# a_0# a_1# w_2# {PFET} ad=0.29 w={w} l={l}\n.ends\n")
        insts.append(f"Xxd_xmpd_f{i} pt VDD VDD {PFET}_C{i}")
    cells.append(f".subckt {NFET}_N a_0# a_1# a_2# VSUBS\nX0 a_0# a_1# a_2# VSUBS {NFET} w={nf_w[0]} l=0.15\n"
                 f"X1 a_0# a_1# a_2# VSUBS {NFET} w={nf_w[1]} l=0.15\n.ends\n")
    insts.append(f"Xxd_xmn OUT pt VDD VDD {NFET}_N")
    return _write(tmp_path, "lay.spice", "* NGSPICE file created from top.ext\n\n" + "".join(cells)
                  + ".subckt top VDD PT OUT\n" + "\n".join(insts) + "\n.ends\n")


def _check(tmp_path, widths, ls=None, m=4, tol=0.01, extra="", nf_w=(1, 1)):
    sch = L.mos_devices(_schematic(tmp_path, m, extra), "top")
    lay = L.mos_devices(_layout(tmp_path, widths, ls, nf_w), "top")
    return L.unit_arrays(sch, lay, tol)


def test_every_unit_at_its_size_passes(tmp_path):
    problems, summary = _check(tmp_path, [1, 1, 1, 1])
    assert problems == [] and "1 arrays" in summary and "4 drawn units" in summary


def test_one_unit_wide_fails_and_is_located(tmp_path):
    # one unit of four 1.5 x wide: the merged W moves 12.5 %, here the count and the group say it
    for k in range(4):
        w = [1, 1, 1, 1]
        w[k] = 1.5
        problems, _ = _check(tmp_path, w)
        assert any("3 drawn within 1 %, 4 in the schematic" in p for p in problems), problems
        assert any("1 x W 1.5 L 1" in p and f"Xxd_xmpd_f{k}" in p for p in problems), problems


def test_unit_just_inside_and_just_past_the_tolerance(tmp_path):
    assert _check(tmp_path, [1, 1, 1.005, 1])[0] == []          # 0.5 %
    assert _check(tmp_path, [1, 1, 0.995, 1])[0] == []
    assert _check(tmp_path, [1, 1, 1.015, 1])[0] != []          # 1.5 %
    assert _check(tmp_path, [1, 0.985, 1, 1])[0] != []
    assert _check(tmp_path, [1, 1, 1, 1], ls=[1, 1, 1.015, 1])[0] != []   # L
    assert _check(tmp_path, [1, 1, 1, 1], ls=[1, 1, 0.995, 1])[0] == []


def test_compensating_units_and_a_missing_or_extra_unit_fail(tmp_path):
    # the merged W unchanged (1.5 + 0.5): netgen's sum would pass, each unit is off
    assert _check(tmp_path, [1.5, 0.5, 1, 1])[0] != []
    assert _check(tmp_path, [1, 1, 1])[0] != []
    assert _check(tmp_path, [1, 1, 1, 1, 1])[0] != []


def test_fingers_of_a_device_that_is_no_array_are_left_to_netgen(tmp_path):
    # MN (nf 2, m 1) is no array: one finger 2.5 % off is netgen's to judge on the merged W
    assert _check(tmp_path, [1, 1, 1, 1], nf_w=(1.025, 1))[0] == []


def test_an_array_unit_size_shared_by_another_device_is_counted_with_it(tmp_path):
    # a single device of the unit's size elsewhere in the schematic: counted on both sides
    extra = f"xMX\n+ OUT OUT VDD VDD\n+ {PFET}\n+ w='1' l='1' nf='1' m='1'\n"
    sch = L.mos_devices(_schematic(tmp_path, 4, extra), "top")
    lay_ok = L.mos_devices(_layout(tmp_path, [1, 1, 1, 1, 1]), "top")
    assert L.unit_arrays(sch, lay_ok, 0.01)[0] == []


def test_unreadable_netlists_cannot_be_checked(tmp_path):
    bad = _write(tmp_path, "bad.spice", f".subckt top A\nX0 A A A A {PFET} w=abc l=1\n.ends\n")
    with pytest.raises(L.LvsCheckError, match="not a number"):
        L.mos_devices(bad, "top")
    nol = _write(tmp_path, "nol.spice", f".subckt top A\nX0 A A A A {PFET} w=1\n.ends\n")
    with pytest.raises(L.LvsCheckError, match="no l="):
        L.mos_devices(nol, "top")
    with pytest.raises(L.LvsCheckError, match="no .subckt top"):
        L.mos_devices(_write(tmp_path, "x.spice", ".subckt other A\n.ends\n"), "top")
    with pytest.raises(L.LvsCheckError, match="cannot read"):
        L.mos_devices(tmp_path / "none.spice", "top")


def test_tolerance_is_the_kits_own():
    setup = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/netgen/sky130A_setup.tcl"
    assert L.kit_mos_tolerance(setup) == 0.01


def test_a_setup_without_one_mos_tolerance_cannot_be_read(tmp_path):
    with pytest.raises(L.LvsCheckError, match="not one figure"):
        L.kit_mos_tolerance(_write(tmp_path, "s.tcl", "set devices {}\nlappend devices sky130_fd_pr__nfet_01v8\n"))
    two = ("set devices {}\nlappend devices sky130_fd_pr__nfet_01v8\n"
           "property x tolerance {l 0.01} {w 0.02}\n")
    with pytest.raises(L.LvsCheckError, match="not one figure"):
        L.kit_mos_tolerance(_write(tmp_path, "t.tcl", two))
    with pytest.raises(L.LvsCheckError, match="cannot read"):
        L.kit_mos_tolerance(tmp_path / "none.tcl")
