"""Cross-coupled voltage doubler with a four-phase clock.

  MN1/MN2  NMOS from VDD to the flying-cap top nodes T1/T2, their gates G1/G2 boosted above VDD
           by their own switch phases Q1/Q2 (from the clock generator) through CB1/CB2,
           recharged to VDD by MNA1/MNA2. Their body is an isolated
           p-well in deep n-well tied to VDD (their source): gate-to-body then stays below VDD,
           and no junction is forward biased in operation.
  MP1/MP2  cross-coupled PMOS from T1/T2 to VOUT, n-well on VOUT, the highest node in
           operation, so their junctions stay reverse biased.
  CF1/CF2  flying caps, n_fly plates of cap_mim_m3_1 each; bottom plate (met3, the one with
           the larger parasitic to substrate) on the driven side P1/P2. With fly = "tile", n_fly
           capacitor tiles each instead (blocks/captile.py: a MIM plate with a pfet in
           accumulation under it, gate on the top node T, source, drain and n-well on the plate P).
  COUT     n_out plates, top on VOUT, bottom on VSS.
  CM1/CM2  MOS capacitance added to each flying cap (n_mosf devices per side, none by default): a
           pfet_01v8 in accumulation, gate on the top node T (VDD..2*VDD), source, drain and n-well
           on the driven plate P (0..VDD): the oxide sees T - P = VDD, the n-well junction loads
           the plate driver, not T.
  CMO      MOS capacitance added to the output (n_moso devices): a pfet_01v8 with source, drain
           and n-well on VOUT and its gate on VDD (inverted channel, the oxide sees VOUT - VDD).
"""
import hdl21 as h

from ..devices import mim, nfet, pfet
from .. import sizing
from .captile import captile
from .common import Builder, known_params, require

PINS = ["VDD", "VSS", "P1", "P2", "Q1", "Q2", "VOUT"]
_S = sizing.default()


@h.paramclass
class DoublerParams:
    n_fly = h.Param(dtype=int, desc="MIM plates per flying capacitor", default=_S.n_fly)
    fly = h.Param(dtype=str, desc="Flying capacitors of MIM plates ('mim') or of capacitor tiles ('tile', "
                  "blocks/captile.py, with its default parameters)", default="mim")
    n_out = h.Param(dtype=int, desc="MIM plates of the output capacitor", default=_S.n_out)
    mim_unit = h.Param(dtype=float, desc="Side of one MIM plate (um)", default=_S.choices.mim_unit)
    wn = h.Param(dtype=float, desc="MN1/MN2 width (um)", default=4.0)
    nf_n = h.Param(dtype=int, desc="MN1/MN2 fingers (one: the deep n-well row holds four fingers with MNA1/MNA2, "
                   "as narrow as the block's other rows)", default=1)
    ln = h.Param(dtype=float, desc="MN1/MN2 length (um)", default=0.15)
    wp = h.Param(dtype=float, desc="MP1/MP2 width (um)", default=6.0)
    lp = h.Param(dtype=float, desc="MP1/MP2 length (um)", default=0.35)
    n_mosf = h.Param(dtype=int, desc="MOS capacitors (pfet in accumulation) per flying capacitor",
                     default=_S.choices.n_mosf)
    n_moso = h.Param(dtype=int, desc="MOS capacitors (pfet, gate on VDD) on the output (none: ripple is "
                     "not the binding loss, and its oxide would see VOUT when VDD collapses)", default=0)
    mosc_w = h.Param(dtype=float, desc="Total gate width of one MOS capacitor (um)", default=_S.choices.mosc_w)
    mosc_l = h.Param(dtype=float, desc="Gate length of one MOS capacitor (um)", default=_S.choices.mosc_l)
    mosc_nf = h.Param(dtype=int, desc="Fingers of one MOS capacitor", default=_S.choices.mosc_nf)
    cb_w = h.Param(dtype=float, desc="Side (W = L, um) of each switch gate's bootstrap capacitor CB, a "
                   "pfet_01v8 in accumulation (gate on G, source, drain and n-well on Q)", default=4.0)
    cg_w = h.Param(dtype=float, desc="Side (W = L, um) of each switch gate's capacitor CG to VDD (a pfet_01v8, "
                   "well on VDD): with CB a divider that boosts the gate by about half of VDD", default=4.0)
    wa = h.Param(dtype=float, desc="Width of the gate-recharge pair MNA1/MNA2 (um)", default=0.42)
    g_hold = h.Param(dtype=bool, desc="Each gate-recharge device MNA<k> returns to VDD through a pfet MPQ<k> "
                     "that its own phase Q<k> turns off: with both phases high (the clock generator's q_hold, "
                     "EN low) both gates stay boosted and both NMOS switches hold their top nodes at VDD", default=False)
    name = h.Param(dtype=str, desc="Subckt name", default="doubler")


@h.generator
def Doubler(p: DoublerParams) -> h.Module:
    require(p.n_fly >= 1 and p.n_out >= 1, f"n_fly/n_out must be >= 1, got {p.n_fly}/{p.n_out}")
    require(p.fly in ("mim", "tile"), f"fly = {p.fly!r}: 'mim' or 'tile'")
    require(p.n_mosf >= 0 and p.n_moso >= 0, f"n_mosf/n_moso must be >= 0, got {p.n_mosf}/{p.n_moso}")
    require(p.mosc_nf >= 1 and p.mosc_w / p.mosc_nf >= 0.42 and p.mosc_l >= 0.15,
            f"MOS capacitor W/nf = {p.mosc_w / max(p.mosc_nf, 1):.3g} um, L = {p.mosc_l} um: below the kit "
            "minimum (W/nf >= 0.42 um, L >= 0.15 um)")
    b = Builder(p.name, PINS)
    # The charge-transfer switches MN1/MN2 (VDD to T), their gates G1/G2 driven by their own switch
    # phases Q1/Q2 from the clock generator (a four-phase clock with the plates P1/P2): each switch
    # is off before its plate rises and conducts only after it has fallen, so it never passes
    # charge back from a top node above VDD. With the gates on the opposite top node, as before,
    # both switches conducted backwards while both plates were high: 0.55 pC a period each in the
    # schematic, 2.5 pC after extraction, whose plate edges are 3-7x slower (ss/125 C/1.62 V).
    # G<k> boosted from VDD by ~VDD * CB/(CB + CG) while Q<k> is high; the small cross-coupled pair
    # MNA1/MNA2 recharges each gate to VDD while the other is boosted (Q1 and Q2 are never high
    # together). Half a VDD of boost, not a whole one: at start-up a top node dips up to ~0.8 V
    # below VDD, and a gate at 2*VDD then held 2.24 V across MN's gate and drain (tt/27 C/1.8 V).
    b.add("MN1", nfet(p.wn, p.ln, nf=p.nf_n), d="T1", g="G1", s="VDD", b="VDD")
    b.add("MN2", nfet(p.wn, p.ln, nf=p.nf_n), d="T2", g="G2", s="VDD", b="VDD")
    if p.g_hold:
        # While disabled (both phases high) the top nodes must not float: with the plates low, the
        # top node whose switch is off was charged from VOUT through its PMOS switch to about
        # VDD + |Vtp| (2.33 V at ff/-40 C/1.98 V), across a MOS capacitor's oxide between T and P.
        # MPQ<k> (n-well on G<k>, never below its source or drain) opens MNA<k>'s path while Q<k>
        # is high; in operation MNA<k> conducts only while Q<k> is low, so nothing else changes.
        b.add("MNA1", nfet(p.wa, p.ln), d="G1", g="G2", s="A1", b="VDD")
        b.add("MNA2", nfet(p.wa, p.ln), d="G2", g="G1", s="A2", b="VDD")
        for k in (1, 2):
            b.add(f"MPQ{k}", pfet(p.wa, p.ln), d=f"A{k}", g=f"Q{k}", s="VDD", b=f"G{k}")
    else:
        b.add("MNA1", nfet(p.wa, p.ln), d="G1", g="G2", s="VDD", b="VDD")
        b.add("MNA2", nfet(p.wa, p.ln), d="G2", g="G1", s="VDD", b="VDD")
    for k in (1, 2):
        b.add(f"CB{k}", pfet(p.cb_w, p.cb_w), d=f"Q{k}", g=f"G{k}", s=f"Q{k}", b=f"Q{k}")
        b.add(f"CG{k}", pfet(p.cg_w, p.cg_w), d="VDD", g=f"G{k}", s="VDD", b="VDD")
    b.add("MP1", pfet(p.wp, p.lp, nf=2), d="T1", g="T2", s="VOUT", b="VOUT")
    b.add("MP2", pfet(p.wp, p.lp, nf=2), d="T2", g="T1", s="VOUT", b="VOUT")
    u = p.mim_unit
    tile = captile() if p.fly == "tile" else None
    for i in range(p.n_fly):
        if tile is not None:
            b.m.add(tile(T=b.net("T1"), P=b.net("P1")), name=f"CF1_{i}")
            b.m.add(tile(T=b.net("T2"), P=b.net("P2")), name=f"CF2_{i}")
        else:
            b.add(f"CF1_{i}", mim(u, u), p="T1", n="P1")
            b.add(f"CF2_{i}", mim(u, u), p="T2", n="P2")
    for i in range(p.n_out):
        b.add(f"COUT_{i}", mim(u, u), p="VOUT", n="VSS")
    for i in range(p.n_mosf):
        b.add(f"CM1_{i}", pfet(p.mosc_w, p.mosc_l, nf=p.mosc_nf), d="P1", g="T1", s="P1", b="P1")
        b.add(f"CM2_{i}", pfet(p.mosc_w, p.mosc_l, nf=p.mosc_nf), d="P2", g="T2", s="P2", b="P2")
    for i in range(p.n_moso):
        b.add(f"CMO_{i}", pfet(p.mosc_w, p.mosc_l, nf=p.mosc_nf), d="VOUT", g="VDD", s="VOUT", b="VOUT")
    return b.m


def doubler(**overrides) -> h.Module:
    known_params(DoublerParams, "doubler", overrides)
    p = DoublerParams(**overrides)
    m = Doubler(p)
    m.name = p.name
    return m
