"""Capacitor tile `captile`: MOS capacitance under a MIM plate, between T (top) and P (plate).

  C1  cap_mim_m3_1, one square plate `plate` x `plate`: top (capm/met4) on T, bottom (met3) on P.
  M1  pfet_01v8 under the plate, `nf` fingers of length `l`, total width `w`: gate on T; source,
      drain and n-well on P. Used with T above P (a flying capacitor of the doubler: T swings
      VDD..2*VDD, P 0..VDD, T - P ~ VDD), the n-type surface under the gate is in accumulation
      and the gate gives about Cox (8.4-8.5 fF/um2) on top of the MIM's ~2 fF/um2 of plate.
      The n-well's junction to the substrate loads P (the driven plate), not T.
Ports: T P (the order of the subckt line). The layout (layout/captile.py) draws the pfet inside
the plate's footprint and abuts tiles in arrays.

What the kit cannot draw or model is refused, one line each: the MIM generator draws plates of
2..30 um; the pfet_01v8 models are binned up to L = 20.2 um (a longer gate does not simulate);
the pfet with its tap ring must fit under the plate's met3 (layout/captile.py `fits`).
"""

import hdl21 as h

from ..devices import MIM_MAX, MIM_MIN, MOS_LMIN, MOS_WMIN, mim, pfet
from .common import Builder, known_params, require

PINS = ["T", "P"]
PFET_LMAX = 20.2      # um: the longest gate of the kit's pfet_01v8 model bins (combined models, lmax 2.02e-5)
# footprint of the pfet drawn with its tap ring (Magic's sky130 generator, guard 1), um: the n-well
# extends past the gate stack by ENC_X on each side along L, and past the finger by ENC_Y along W
SD_PITCH = 0.29       # a contacted source/drain strip (0.17 contact + 2 x 0.06)
RING_X = 0.69         # outer source/drain strip to the n-well's edge, each side (tap ring included)
RING_Y = 1.095        # finger end to the n-well's edge, each side (gate contact row and tap ring)
MET3_ENC = 0.93       # the MIM generator's met3 bottom plate past its capm on each side (x); y 0.2
FINGER_MIN = 0.19     # with nf > 1 the generator spaces fingers as if L were at least this (gate contacts)


@h.paramclass
class CaptileParams:
    plate = h.Param(dtype=float, desc="Side of the square cap_mim_m3_1 plate (um)", default=28.0)
    nf = h.Param(dtype=int, desc="Fingers of the pfet under the plate", default=2)
    l = h.Param(dtype=float, desc="Gate length of each finger (um)", default=13.3)
    w = h.Param(dtype=float, desc="Total gate width, all fingers (um)", default=52.0)
    name = h.Param(dtype=str, desc="Subckt name", default="captile")


def mos_extent(nf: int, l: float, w: float) -> tuple[float, float]:
    """(x, y) extent in um of the pfet with its tap ring as the kit's generator draws it: x along
    the gate length (the fingers side by side), y along the finger width."""
    x = nf * (max(l, FINGER_MIN) if nf > 1 else l) + (nf + 1) * SD_PITCH + 2 * RING_X
    y = w / nf + 2 * RING_Y
    return x, y


def fits(plate: float, nf: int, l: float, w: float) -> tuple[bool, str]:
    """Does the pfet with its ring fit inside the plate's met3 footprint? (ok, why not)."""
    x, y = mos_extent(nf, l, w)
    mx, my = plate + 2 * MET3_ENC, plate + 0.4
    if x > mx + 1e-9 or y > my + 1e-9:
        return False, (f"the pfet with its tap ring ({x:.3g} x {y:.3g} um) does not fit under the plate's "
                       f"met3 ({mx:.3g} x {my:.3g} um)")
    return True, ""


def check(p: CaptileParams) -> None:
    require(MIM_MIN - 1e-9 <= p.plate <= MIM_MAX + 1e-9,
            f"captile: plate {p.plate:g} um is outside what the kit's MIM generator draws ({MIM_MIN:g}..{MIM_MAX:g} um)")
    require(p.nf >= 1, f"captile: nf = {p.nf}: at least one finger")
    require(MOS_LMIN - 1e-9 <= p.l <= PFET_LMAX + 1e-9,
            f"captile: l = {p.l:g} um is outside the pfet_01v8 models' range ({MOS_LMIN:g}..{PFET_LMAX:g} um)")
    require(p.w / p.nf >= MOS_WMIN - 1e-9,
            f"captile: finger width w/nf = {p.w / p.nf:.3g} um is below the kit minimum {MOS_WMIN:g} um")
    ok, why = fits(p.plate, p.nf, p.l, p.w)
    require(ok, f"captile: {why}")


@h.generator
def Captile(p: CaptileParams) -> h.Module:
    check(p)
    b = Builder(p.name, PINS)
    b.add("C1", mim(p.plate, p.plate), p="T", n="P")
    b.add("M1", pfet(p.w, p.l, nf=p.nf), d="P", g="T", s="P", b="P")
    return b.m


def captile(**overrides) -> h.Module:
    known_params(CaptileParams, "captile", overrides)
    p = CaptileParams(**overrides)
    m = Captile(p)
    m.name = p.name
    return m


@h.paramclass
class CaparrayParams:
    nx = h.Param(dtype=int, desc="Tiles along x", default=2)
    ny = h.Param(dtype=int, desc="Tiles along y", default=2)
    name = h.Param(dtype=str, desc="Subckt name", default="captile_2x2")


def caparray(tile: dict | None = None, **overrides) -> h.Module:
    """nx x ny tiles in parallel (T to T, P to P), as they abut in the layout."""
    known_params(CaparrayParams, "caparray", overrides)
    p = CaparrayParams(**overrides)
    require(p.nx >= 1 and p.ny >= 1, f"caparray: {p.nx} x {p.ny} tiles")
    t = captile(**(tile or {}))
    b = Builder(p.name, PINS)
    for j in range(p.ny):
        for i in range(p.nx):
            b.m.add(t(T=b.net("T"), P=b.net("P")), name=f"xt{j}_{i}")
    return b.m
