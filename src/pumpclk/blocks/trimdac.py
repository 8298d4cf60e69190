"""IB4 trim DAC `trimdac`: IB4 = ITUNE x G(code), a multiplying current DAC (the 2 MHz and the
200 kHz ITUNE settings are scaled by the same code).

  ITUNE -> MSWT/MSWTP (EN transmission gate) -> MTREF diode, line NT (also the soft-start ramp
  current in clkgen); MTO, a copy of MTREF, carries ITUNE into the PMOS diode MPD (N_D units) on
  line `pt`.
  Output: MPF (N0 units, always on) plus bit i: 2**i units MPB<i> into node x<i>, switched onto
  IB4 by a transmission gate MSN<i>/MSP<i> (TRIM<i> high: on; inverter MTI<i> makes its
  complement); MPX<i> holds an off bit's node at VDD. Every PMOS of the cell's ratio is one unit,
  a single finger unit_w x unit_l (a group of them one instance with m: drawn as m devices): in
  the kit's models a 1 um finger carries ~3x the current per um of a 4 um
  one (weak inversion), and a single finger ~1.45x the current per finger of an 8-finger device,
  so a ratio is exact only between identical devices. A division on the NMOS side (MTO as a
  stack of MTREF copies) was measured off by 11 % and moving 5 % over temperature: MTO is a copy.

      G(code) = (N0 + code) / N_D,  N_D = N0 + 2**(bits-1)  ->  G(mid code) = 1
      N0 = round((2**bits - 1) / (range - 1)),  range = G(max code) / G(0)

  The relative step is 1/(N0 + code): coarsest at code 0 (the fast parts), 1/N0.
EN low pulls NT to VSS and pt to VDD (no branch conducts, whatever the code) and IB4 to VSS; the
code pins are static CMOS inputs (gates only), at VSS or VDD they draw no current.
"""
import hdl21 as h

from ..devices import nfet, pfet
from .common import Builder, ParamError, known_params, require

BASE_PINS = ["VDD", "VSS", "EN", "ITUNE", "NT", "IB4"]


def pins(bits: int) -> list[str]:
    return BASE_PINS + [f"TRIM{i}" for i in range(bits)]


@h.paramclass
class TrimdacParams:
    bits = h.Param(dtype=int, desc="Code bits (TRIM0 the LSB)", default=6)
    range = h.Param(dtype=float, desc="G(max code) / G(0): the trim range as a ratio", default=2.0)
    unit_w = h.Param(dtype=float, desc="PMOS unit finger width (um)", default=1.0)
    unit_l = h.Param(dtype=float, desc="PMOS unit length (um)", default=1.0)
    tune_w = h.Param(dtype=float, desc="ITUNE NMOS mirror width (um): MTREF, MTO", default=4.0)
    tune_l = h.Param(dtype=float, desc="ITUNE NMOS mirror length (um)", default=4.0)
    swt_w = h.Param(dtype=float, desc="ITUNE series switch width (um)", default=2.0)
    swt_l = h.Param(dtype=float, desc="ITUNE series switch length (um)", default=0.5)
    # 2 um: at 0.42 um the MSB's gate (0.8 uA at the 2 MHz ITUNE) dropped enough at ss/-40 C/1.62 V
    # to take its units out of saturation: DNL -0.35 LSB at code 31 (-0.011 LSB at 2 um)
    sw_w = h.Param(dtype=float, desc="Bit switch width (um), NMOS and PMOS", default=2.0)
    sw_l = h.Param(dtype=float, desc="Bit switch length (um): long, for little leakage when off", default=0.5)
    l_logic = h.Param(dtype=float, desc="Code inverters' length (um)", default=0.35)
    name = h.Param(dtype=str, desc="Subckt name", default="trimdac")


def units(p: TrimdacParams) -> tuple[int, int]:
    """(N0, N_D) of a parameter set; ParamError with the reason if it cannot be built."""
    require(2 <= p.bits <= 8, f"trimdac: bits must be 2..8, got {p.bits}")
    require(1.05 <= p.range <= 4.0, f"trimdac: range (G(max)/G(0)) must be 1.05..4, got {p.range}")
    require(p.unit_w >= 0.42, f"trimdac: unit_w {p.unit_w} um is below the kit's 0.42 um finger")
    require(0.15 <= p.unit_l <= 20, f"trimdac: unit_l {p.unit_l} um is outside 0.15..20 um")
    n0 = round((2 ** p.bits - 1) / (p.range - 1))
    require(n0 >= 1, f"trimdac: range {p.range} with {p.bits} bits leaves no fixed part (N0 = {n0})")
    require(n0 <= 2000, f"trimdac: range {p.range} with {p.bits} bits needs N0 = {n0} units (> 2000): "
            "use fewer bits or a wider range")
    return n0, n0 + 2 ** (p.bits - 1)


def gain(p: TrimdacParams, code: int) -> float:
    """The designed G(code) = (N0 + code)/N_D."""
    n0, nd = units(p)
    if not 0 <= code < 2 ** p.bits:
        raise ParamError(f"trim code {code} is outside 0..{2 ** p.bits - 1}")
    return (n0 + code) / nd


def _group(b: Builder, name: str, n_units: int, uw: float, ul: float, d: str, g: str):
    """n_units identical single-finger PMOS units in parallel: one instance with m = n_units (the
    simulator evaluates one device and scales it, exactly; the layout draws n_units devices, and
    netgen adds their widths)."""
    b.add(name, pfet(uw, ul, m=n_units), d=d, g=g, s="VDD", b="VDD")


@h.generator
def Trimdac(p: TrimdacParams) -> h.Module:
    n0, nd = units(p)
    b = Builder(p.name, pins(p.bits))
    L = p.l_logic
    b.inv("MEN", a="EN", y="ENB", wn=0.42, wp=0.84, l=L)
    # ITUNE input (moved here from bias: the DAC is a current-in, current-out cell)
    b.add("MSWT", nfet(p.swt_w, p.swt_l), d="ITUNE", g="EN", s="NT", b="VSS")
    b.add("MSWTP", pfet(p.swt_w, p.swt_l), d="ITUNE", g="ENB", s="NT", b="VDD")
    b.add("MTREF", nfet(p.tune_w, p.tune_l), d="NT", g="NT", s="VSS", b="VSS")
    b.add("MPDT", nfet(0.42, 0.5), d="NT", g="ENB", s="VSS", b="VSS")
    b.add("MTO", nfet(p.tune_w, p.tune_l), d="pt", g="NT", s="VSS", b="VSS")
    # PMOS diode of N_D units and the always-on part of N0 units
    _group(b, "MPD", nd, p.unit_w, p.unit_l, d="pt", g="pt")
    b.add("MPUT", pfet(0.42, 0.5), d="pt", g="EN", s="VDD", b="VDD")
    _group(b, "MPF", n0, p.unit_w, p.unit_l, d="IB4", g="pt")
    # the bits: 2**i unit fingers each, a transmission gate onto IB4
    for i in range(p.bits):
        x, tb = f"x{i}", f"tb{i}"
        _group(b, f"MPB{i}", 2 ** i, p.unit_w, p.unit_l, d=x, g="pt")
        b.inv(f"MTI{i}", a=f"TRIM{i}", y=tb, wn=0.42, wp=0.84, l=L)
        b.add(f"MSN{i}", nfet(p.sw_w, p.sw_l), d=x, g=f"TRIM{i}", s="IB4", b="VSS")
        b.add(f"MSP{i}", pfet(p.sw_w, p.sw_l), d=x, g=tb, s="IB4", b="VDD")
        # an off bit's node held at VDD (its units then carry nothing): left floating, it was
        # kicked above VDD through the units' gate-drain capacitance when EN fell and pt rose,
        # and held there: 2.37 V across MSN4's gate oxide until the next enable (toggling
        # bench, ff/-40 C/1.98 V, code 32)
        b.add(f"MPX{i}", pfet(0.42, 0.5), d=x, g=f"TRIM{i}", s="VDD", b="VDD")
    # IB4 pulled to VSS while disabled (the wfg's pin switch opens while pt rises: the units'
    # channel charge would lift the floating output above VDD)
    b.add("MPDI4", nfet(0.42, 0.5), d="IB4", g="ENB", s="VSS", b="VSS")
    return b.m


def trimdac(**overrides) -> h.Module:
    known_params(TrimdacParams, "trimdac", overrides)
    p = TrimdacParams(**overrides)
    m = Trimdac(p)  # units(p) first thing: a parameter set that cannot be built is refused with its reason
    m.name = p.name
    return m
