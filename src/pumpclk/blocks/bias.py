"""Bias: every internal current from IREF (a current into the pin).

  IREF -> MSWR (EN series switch, blocks the pin when disabled) -> MREF diode, line `nref`.
  nref drives only MO1, whose drain sits on the PMOS diode MPO1 (a steady node), so the
  precision line is never kicked by a switching drain:
    MPO2  sources IB3 (= IREF x ib3_ratio) into the wfg's IB3 pin;
    MPO3  feeds the NMOS diode MND that sets line NB, the 1-unit gate line for the clock
          conditioning (comparator tail, level-shift load) and the soft-start current, whose
          drains swing rail to rail.
EN low pulls nref and NB to VSS and pb to VDD: no branch conducts.
"""
import hdl21 as h

from ..devices import nfet, pfet
from .common import Builder, require

PINS = ["VDD", "VSS", "EN", "IREF", "IB3", "NB"]


@h.paramclass
class BiasParams:
    nunit_w = h.Param(dtype=float, desc="NMOS mirror unit width (um); one unit carries IREF", default=2.0)
    nunit_l = h.Param(dtype=float, desc="NMOS mirror unit length (um)", default=8.0)
    punit_w = h.Param(dtype=float, desc="PMOS mirror unit width (um)", default=2.0)
    punit_l = h.Param(dtype=float, desc="PMOS mirror unit length (um)", default=8.0)
    fast_w = h.Param(dtype=float, desc="NB line unit width (um)", default=1.0)
    fast_l = h.Param(dtype=float, desc="NB line unit length (um)", default=2.0)
    ib3_ratio = h.Param(dtype=int, desc="IB3 / IREF", default=1)
    name = h.Param(dtype=str, desc="Subckt name", default="bias")


@h.generator
def Bias(p: BiasParams) -> h.Module:
    require(1 <= p.ib3_ratio <= 8, f"ib3_ratio must be 1..8, got {p.ib3_ratio}")
    b = Builder(p.name, PINS)
    nu = lambda k: nfet(k * p.nunit_w, p.nunit_l, nf=k)
    pu = lambda k: pfet(k * p.punit_w, p.punit_l, nf=k)
    b.inv("MEN", a="EN", y="ENB", wn=0.42, wp=0.84, l=0.35)
    b.add("MSWR", nfet(2, 0.5), d="IREF", g="EN", s="nref", b="VSS")
    b.add("MREF", nu(1), d="nref", g="nref", s="VSS", b="VSS")
    b.add("MPDR", nfet(0.42, 0.5), d="nref", g="ENB", s="VSS", b="VSS")
    b.add("MO1", nu(1), d="pb", g="nref", s="VSS", b="VSS")
    b.add("MPO1", pu(1), d="pb", g="pb", s="VDD", b="VDD")
    b.add("MPUB", pfet(0.42, 0.5), d="pb", g="EN", s="VDD", b="VDD")
    b.add("MPO2", pu(p.ib3_ratio), d="IB3", g="pb", s="VDD", b="VDD")
    b.add("MPO3", pu(1), d="NB", g="pb", s="VDD", b="VDD")
    b.add("MND", nfet(p.fast_w, p.fast_l), d="NB", g="NB", s="VSS", b="VSS")
    b.add("MPDN", nfet(0.42, 0.5), d="NB", g="ENB", s="VSS", b="VSS")
    return b.m


def bias(**overrides) -> h.Module:
    p = BiasParams(**overrides)
    m = Bias(p)
    m.name = p.name
    return m
