"""Bias: every internal current from IREF (a current into the pin).

  IREF -> MSWR/MSWRP (EN transmission gate, blocks the pin when disabled) -> MREF diode, line `nref`.
  nref drives only MO1, whose drain sits on the PMOS diode MPO1 (a steady node), so the
  precision line is never kicked by a switching drain:
    MPO2  sources IB3 (= IREF x ib3_ratio) into the wfg's IB3 pin;
    MPO3  feeds the NMOS diode MND that sets line NB, the 1-unit gate line for the clock
          conditioning (comparator tail, level-shift load) and the soft-start current, whose
          drains swing rail to rail.
  ITUNE -> IB4 and line NT are the trim DAC's (blocks/trimdac.py).
EN low pulls nref and NB to VSS and pb to VDD: no branch conducts.
"""
import hdl21 as h

from ..devices import nfet, pfet
from .common import Builder, known_params, require

PINS = ["VDD", "VSS", "EN", "IREF", "IB3", "NB"]


@h.paramclass
class BiasParams:
    nunit_w = h.Param(dtype=float, desc="NMOS mirror unit width (um); one unit carries IREF", default=2.0)
    nunit_l = h.Param(dtype=float, desc="NMOS mirror unit length (um)", default=8.0)
    punit_w = h.Param(dtype=float, desc="PMOS mirror unit width (um)", default=2.0)
    punit_l = h.Param(dtype=float, desc="PMOS mirror unit length (um)", default=8.0)
    fast_w = h.Param(dtype=float, desc="NB line unit width (um)", default=1.0)
    fast_l = h.Param(dtype=float, desc="NB line unit length (um)", default=2.0)
    # MSWR/MSWRP are small (W/L = 0.42): at enable they let the IREF pin's charge (the source sat
    # at VDD while disabled) into the diode over a few tens of ns instead of as a spike that
    # drives pb far down; the PMOS half keeps the pin's compliance at cold, low VDD
    swr_w = h.Param(dtype=float, desc="IREF series switch width (um)", default=0.42)
    swr_l = h.Param(dtype=float, desc="IREF series switch length (um)", default=1.0)
    ib3_ratio = h.Param(dtype=int, desc="IB3 / IREF", default=1)
    pb_cap = h.Param(dtype=float, desc="Side (W = L, um) of the PMOS gate capacitor from line pb to VDD "
                     "(0: none)", default=5.0)
    name = h.Param(dtype=str, desc="Subckt name", default="bias")


@h.generator
def Bias(p: BiasParams) -> h.Module:
    require(1 <= p.ib3_ratio <= 8, f"ib3_ratio must be 1..8, got {p.ib3_ratio}")
    b = Builder(p.name, PINS)
    nu = lambda k: nfet(k * p.nunit_w, p.nunit_l, nf=k)
    pu = lambda k: pfet(k * p.punit_w, p.punit_l, nf=k)
    b.inv("MEN", a="EN", y="ENB", wn=0.42, wp=0.84, l=0.35)
    # the pin switches are transmission gates: an NMOS alone (gate at VDD, source on a diode
    # at ~0.7 V, body effect) is in weak inversion at ss/fs -40 C 1.62 V and pushed the IREF
    # pin to within 20 mV of VDD, where no real current source has headroom (IB3 fell to 1/3)
    b.add("MSWR", nfet(p.swr_w, p.swr_l), d="IREF", g="EN", s="nref", b="VSS")
    b.add("MSWRP", pfet(p.swr_w, p.swr_l), d="IREF", g="ENB", s="nref", b="VDD")
    b.add("MREF", nu(1), d="nref", g="nref", s="VSS", b="VSS")
    b.add("MPDR", nfet(0.42, 0.5), d="nref", g="ENB", s="VSS", b="VSS")
    b.add("MO1", nu(1), d="pb", g="nref", s="VSS", b="VSS")
    b.add("MPO1", pu(1), d="pb", g="pb", s="VDD", b="VDD")
    b.add("MPUB", pfet(0.42, 0.5), d="pb", g="EN", s="VDD", b="VDD")
    # pb decoupled to VDD (its reference): at enable the IREF pin's charge lifts nref by ~1 V
    # in a few ns, and MO1's gate-drain capacitance coupled that onto pb, ~0.16 V above VDD
    # (MPO3 gate-drain 2.16 V at ff/125 C/1.98 V); the capacitor divides that kick down
    if p.pb_cap > 0:
        b.add("CPB", pfet(p.pb_cap, p.pb_cap), d="VDD", g="pb", s="VDD", b="VDD")
    b.add("MPO2", pu(p.ib3_ratio), d="IB3", g="pb", s="VDD", b="VDD")
    # IB3 output pulled to VSS while disabled: when EN falls the wfg's pin switch opens while pb
    # rises, and MPO2's channel charge would lift the floating output above VDD
    b.add("MPDI3", nfet(0.42, 0.5), d="IB3", g="ENB", s="VSS", b="VSS")
    # MPO3 is short (W/L = 0.5/2, about the same W/L as a 2/8 unit): at enable pb swings
    # down hard while IREF's pin charge settles, and a long device's channel charge would
    # kick NB ~0.2 V below VSS
    b.add("MPO3", pfet(0.5, 2), d="NB", g="pb", s="VDD", b="VDD")
    b.add("MND", nfet(p.fast_w, p.fast_l), d="NB", g="NB", s="VSS", b="VSS")
    b.add("MPDN", nfet(0.42, 0.5), d="NB", g="ENB", s="VSS", b="VSS")
    return b.m


def bias(**overrides) -> h.Module:
    known_params(BiasParams, "bias", overrides)
    p = BiasParams(**overrides)
    m = Bias(p)
    m.name = p.name
    return m
