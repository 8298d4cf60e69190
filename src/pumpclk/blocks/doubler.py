"""Two-phase cross-coupled voltage doubler.

  MN1/MN2  cross-coupled NMOS from VDD to the flying-cap top nodes T1/T2. Their gates reach
           2*VDD, so their body is an isolated p-well in deep n-well tied to VDD (their
           source): gate-to-body then stays <= VDD, and no junction is forward biased in
           operation. With the body at VSS the gate-body oxide would see 2*VDD.
  MP1/MP2  cross-coupled PMOS from T1/T2 to VOUT, n-well on VOUT, the highest node in
           operation, so their junctions stay reverse biased.
  CF1/CF2  flying caps, n_fly plates of cap_mim_m3_1 each; bottom plate (met3, the one with
           the larger parasitic to substrate) on the driven side P1/P2.
  COUT     n_out plates, top on VOUT, bottom on VSS.
"""
import hdl21 as h

from ..devices import mim, nfet, pfet
from .. import sizing
from .common import Builder, require

PINS = ["VDD", "VSS", "P1", "P2", "VOUT"]
_S = sizing.default()


@h.paramclass
class DoublerParams:
    n_fly = h.Param(dtype=int, desc="MIM plates per flying capacitor", default=_S.n_fly)
    n_out = h.Param(dtype=int, desc="MIM plates of the output capacitor", default=_S.n_out)
    mim_unit = h.Param(dtype=float, desc="Side of one MIM plate (um)", default=_S.choices.mim_unit)
    wn = h.Param(dtype=float, desc="MN1/MN2 width (um)", default=2.0)
    ln = h.Param(dtype=float, desc="MN1/MN2 length (um)", default=0.15)
    wp = h.Param(dtype=float, desc="MP1/MP2 width (um)", default=6.0)
    lp = h.Param(dtype=float, desc="MP1/MP2 length (um)", default=0.35)
    name = h.Param(dtype=str, desc="Subckt name", default="doubler")


@h.generator
def Doubler(p: DoublerParams) -> h.Module:
    require(p.n_fly >= 1 and p.n_out >= 1, f"n_fly/n_out must be >= 1, got {p.n_fly}/{p.n_out}")
    b = Builder(p.name, PINS)
    b.add("MN1", nfet(p.wn, p.ln, nf=2), d="T1", g="T2", s="VDD", b="VDD")
    b.add("MN2", nfet(p.wn, p.ln, nf=2), d="T2", g="T1", s="VDD", b="VDD")
    b.add("MP1", pfet(p.wp, p.lp, nf=2), d="T1", g="T2", s="VOUT", b="VOUT")
    b.add("MP2", pfet(p.wp, p.lp, nf=2), d="T2", g="T1", s="VOUT", b="VOUT")
    u = p.mim_unit
    for i in range(p.n_fly):
        b.add(f"CF1_{i}", mim(u, u), p="T1", n="P1")
        b.add(f"CF2_{i}", mim(u, u), p="T2", n="P2")
    for i in range(p.n_out):
        b.add(f"COUT_{i}", mim(u, u), p="VOUT", n="VSS")
    return b.m


def doubler(**overrides) -> h.Module:
    p = DoublerParams(**overrides)
    m = Doubler(p)
    m.name = p.name
    return m
