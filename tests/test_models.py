"""The benches' model file (pumpclk.models): the kit's library section with only the subcircuits
the netlist's devices need gives the same figures as the kit's library itself."""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor

import pytest

from kitsim import run
from pumpclk import models, sim

DEVS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__cap_mim_m3_1",
        "sky130_fd_pr__res_high_po_0p35"}

# one device of each kind the project draws, a DC point and a short transient through the MIM cap
BODY = """vdd vdd 0 1.8
vg g 0 0.9
XN dn g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP dp g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=2
rn vdd dn 1k
rp dp 0 1k
XR vdd r2 0 sky130_fd_pr__res_high_po_0p35 l=3.5
rr r2 0 10k
vs s 0 pulse(0 1.8 1n 1n 1n 10n 20n)
rs s c 10k
XC c 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1
"""
CTL = """op
echo KIT dn $&v(dn)
echo KIT dp $&v(dp)
echo KIT r2 $&v(r2)
tran 0.1n 30n
meas tran vc FIND v(c) AT=12n
echo KIT vc $&vc"""


def _both(tmp_path, section, seed=None):
    body = (f".option seed={seed}\n" if seed is not None else "") + BODY
    line = models.header(section, DEVS, tmp_path / "models")
    with ThreadPoolExecutor(2) as ex:
        full = ex.submit(run, tmp_path / f"{section}_full", body, CTL, section)
        mine = ex.submit(run, tmp_path / f"{section}_pruned", body, CTL, section, models=line)
        return full.result(), mine.result()


@pytest.mark.parametrize("section,seed", [("ss", None), ("hl", None), ("tt_mm", 3)])
def test_pruned_section_gives_the_kits_figures(tmp_path, section, seed):
    full, mine = _both(tmp_path, section, seed)
    assert set(full) == {"dn", "dp", "r2", "vc"}
    assert mine == full  # the same models: the same numbers to the last digit printed


def test_the_comparison_sees_a_corner(tmp_path):
    """The figures above move with the section (the comparison is not blind): ss against ff."""
    a = run(tmp_path / "ss", BODY, CTL, "ss", models=models.header("ss", DEVS, tmp_path / "m"))
    b = run(tmp_path / "ff", BODY, CTL, "ff", models=models.header("ff", DEVS, tmp_path / "m"))
    assert abs(a["dn"] - b["dn"]) > 1e-3  # the FET corner moves the drain


def test_kept_lines_are_the_kits_in_order(tmp_path):
    """Every line of the written file is a line of the flattened section, in the same order, and
    every subcircuit block kept is whole; the 5 V/20 V/ESD FETs are left out."""
    full = [ln for s in models.flatten(models.full_lib(), "tt") for ln in s]
    lines, kept = models.prune(models.flatten(models.full_lib(), "tt"), DEVS)
    it = iter(full)
    assert all(any(ln == f for f in it) for ln in lines)  # an ordered subsequence
    assert DEVS <= kept and "sky130_fd_pr__nfet_20v0" not in kept and "sky130_fd_pr__pfet_01v8_hvt" not in kept
    opened = sum(1 for ln in lines if ln.lower().startswith(".subckt"))
    closed = sum(1 for ln in lines if ln.lower().startswith(".ends"))
    assert opened == closed == len(kept) and len(lines) < len(full) / 2


def test_a_device_the_section_lacks_is_refused(tmp_path):
    with pytest.raises(ValueError, match="defines no subcircuit or model sky130_fd_pr__nokit_fet"):
        models.header("tt", {"sky130_fd_pr__nokit_fet"}, tmp_path)


def test_a_dropped_block_that_is_needed_changes_the_deck(tmp_path):
    """Planted fault: a pruner that also drops the pfet's block leaves the deck unable to run."""
    lines, _ = models.prune(models.flatten(models.full_lib(), "tt"), DEVS - {"sky130_fd_pr__pfet_01v8"})
    f = tmp_path / "bad.spice"
    f.write_text("\n".join(lines) + "\n")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        run(tmp_path / "bad", BODY, CTL, "tt", models=f".include {f}")


def test_the_benches_use_it_unless_asked_for_the_full_library(monkeypatch):
    line = sim.model_line("ss", None, "X1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1")
    assert line.splitlines()[-1].startswith(".include ") and "section ss" in line
    monkeypatch.setenv("PUMPCLK_FULL_LIB", "1")
    assert sim.model_line("ss", None, "X1 sky130_fd_pr__nfet_01v8") == f".lib {sim.lib()} ss"
