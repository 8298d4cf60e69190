"""The waveform generator (wfg): OTA Schmitt trigger + gm-C integrator relaxation oscillator
with the symmetry stage of the waveform-generator paper (the tunable OTA Schmitt-trigger and
gm-C integrator WFG; section II.A, "Architecture of the proposed WFG", Fig. 1).

Device names follow the paper where it names them:
  STG1  M1/M2 NMOS differential pair (VIN+ = VSQ, VIN- = VTRI), M3/M4 PMOS mirror load,
        tail MB1 = IB1. Output o1 is high while VSQ > VTRI.
  STG2  M5 PMOS common source (gate o1), load MB2 = IB2; output X.
  STG3  the symmetry stage: M14 sinks IB3 from VSQ all the time; M15 (= SYM_RATIO x M14, two
        units) pulls 2*IB3 through the PMOS mirror M16/M17, and M6 (gate X) switches that 2*IB3
        into VSQ (M6B steers it to VSS in the other phase). Net current into R is +IB3 (M6 on) or -IB3 (M6 off), so
        VSQ = VDD/2 +/- IB3*R_eff: symmetric about VDD/2 only if the mirror is 2:1.
  Integrator  M7 (gate VSQ) / M8 (gate VMID) NMOS pair, M9/M10 PMOS mirror, tail M11 = IB4,
        into CL (a pfet_01v8 in accumulation): VTRI ramps at +/- IB4/CL between the Schmitt thresholds Vmax/Vmin.
  VDD/2 is made by the res_high_po divider RD1/RD2, switched off by MDIV when EN is low
  (VMID, VSQ, VTRI then sit at VSS).

Pins: VDD VSS EN IB3 IB4 VSQ VTRI. IB3 and IB4 are currents into the pins; EN low stops
every branch (series switches MSW3/MSW4 also block the pin currents).
"""

import hdl21 as h

from .. import sizing
from ..devices import nfet, pfet, res
from .common import Builder, ParamError, known_params, require

PINS = ["VDD", "VSS", "EN", "IB3", "IB4", "VSQ", "VTRI"]
SYM_RATIO = 2   # M15:M14, the symmetry stage's mirror: 2 x IB3 switched into VSQ against IB3 out of it
_S = sizing.default()


@h.paramclass
class WfgParams:
    """Parameters of the waveform generator. Lengths/widths in um."""
    r_seg_l = h.Param(dtype=float, desc="Length of each res_high_po_0p35 segment of R (um)",
                      default=_S.r_seg_l)
    r_segments = h.Param(dtype=int, desc="Number of series segments of R", default=_S.r_segments)
    rdiv_seg_l = h.Param(dtype=float, desc="Length of each res_high_po_0p69 segment of a VDD/2 divider leg (um)",
                         default=_S.rdiv_seg_l)
    rdiv_segments = h.Param(dtype=int, desc="Series segments per divider leg", default=_S.rdiv_segments)
    cl_w = h.Param(dtype=float, desc="Total width of CL, a pfet_01v8 in accumulation (um)", default=_S.cl_w)
    cl_l = h.Param(dtype=float, desc="Length of CL (um)", default=_S.cl_l)
    cl_nf = h.Param(dtype=int, desc="Fingers of CL", default=_S.cl_nf)
    ib1_ratio = h.Param(dtype=int, desc="IB1/IB3 (STG1 tail)", default=_S.choices.ib1_ratio)
    ib2_ratio = h.Param(dtype=int, desc="IB2/IB3 (STG2 load)", default=_S.choices.ib2_ratio)
    nunit_w = h.Param(dtype=float, desc="NMOS mirror unit width (um), one unit carries IB3", default=2.0)
    nunit_l = h.Param(dtype=float, desc="NMOS mirror unit length (um)", default=8.0)
    punit_w = h.Param(dtype=float, desc="PMOS mirror (M16/M17) unit width (um)", default=2.0)
    punit_l = h.Param(dtype=float, desc="PMOS mirror unit length (um)", default=8.0)
    fast_w = h.Param(dtype=float, desc="Tail/load mirror unit width (um), line nbd", default=1.0)
    fast_l = h.Param(dtype=float, desc="Tail/load mirror unit length (um): short, so that little channel "
                     "charge kicks their drains when the bias comes up", default=2.0)
    # small pairs (W/L = 8 in 2 um2): weak inversion like a 10/1 pair, a fifth of the gate
    # capacitance on VSQ and VTRI, which the loop delay and CL would otherwise carry
    pair_w = h.Param(dtype=float, desc="Width of M1/M2 and M7/M8 (um)", default=4.0)
    pair_l = h.Param(dtype=float, desc="Length of M1/M2 and M7/M8 (um)", default=0.5)
    pb1_cap = h.Param(dtype=float, desc="Side (W = L, um) of the PMOS gate capacitor from line pb1 to VDD "
                      "(0: none)", default=3.0)
    name = h.Param(dtype=str, desc="Subckt name", default="wfg")


def check(p: WfgParams) -> None:
    require(p.r_segments >= 1 and p.rdiv_segments >= 1, "resistor segment counts must be >= 1")
    require(1 <= p.ib1_ratio <= 16 and 1 <= p.ib2_ratio <= 16,
            f"ib1_ratio/ib2_ratio must be 1..16, got {p.ib1_ratio}/{p.ib2_ratio}")
    require(p.pair_l <= 4 and p.pair_w / p.pair_l >= 1,
            f"comparator pairs must be short and wide (W/L >= 1, L <= 4 um) to stay fast, got "
            f"W={p.pair_w} L={p.pair_l}")


@h.generator
def Wfg(p: WfgParams) -> h.Module:
    check(p)
    b = Builder(p.name, PINS)
    L_LOGIC = 0.35  # PMOS at L = 0.15 leaks ~200 nA/um at ff/125 C; 0.35 leaks ~4 pA/um
    nu = lambda k: nfet(k * p.nunit_w, p.nunit_l, nf=k)
    pu = lambda k: pfet(k * p.punit_w, p.punit_l, nf=k)
    fu = lambda k: nfet(k * p.fast_w, p.fast_l, nf=k)

    # enable
    b.inv("MEN", a="EN", y="ENB", wn=0.42, wp=0.84, l=L_LOGIC)

    # IB3 input: series switch, diode, gate-line pull-down
    # pin switches are transmission gates (as in bias): an NMOS alone is in weak inversion at
    # fs/ss -40 C 1.62 V with its source on a ~0.75 V diode, and the IB4 pin rose to 70 mV
    # below VDD, starving the integrator at the top of the ITUNE range
    b.add("MSW3", nfet(2, 0.5), d="IB3", g="EN", s="nb3", b="VSS")
    b.add("MSW3P", pfet(2, 0.5), d="IB3", g="ENB", s="nb3", b="VDD")
    b.add("MREF3", nu(1), d="nb3", g="nb3", s="VSS", b="VSS")
    b.add("MPD3", nfet(0.42, 0.5), d="nb3", g="ENB", s="VSS", b="VSS")

    # STG3, the symmetry stage
    b.add("M14", nu(1), d="VSQ", g="nb3", s="VSS", b="VSS")
    b.add("M15", nu(SYM_RATIO), d="p16", g="nb3", s="VSS", b="VSS")
    b.add("M16", pu(2), d="p16", g="p16", s="VDD", b="VDD")
    b.add("M17", pu(2), d="s17", g="p16", s="VDD", b="VDD")
    b.add("MPU16", pfet(0.42, 0.5), d="p16", g="EN", s="VDD", b="VDD")
    # M6 switches 2*IB3 into VSQ; M6B (gate XB = not X) takes it to VSS in the other phase,
    # so M17 stays in saturation and s17 is never left floating (a floating s17 dumps its
    # charge into VSQ at every rising edge and is kicked far below VSS at start-up).
    b.add("M6", pfet(2, L_LOGIC), d="VSQ", g="X", s="s17", b="VDD")
    b.add("M6B", pfet(2, L_LOGIC), d="VSS", g="XB", s="s17", b="VDD")
    b.inv("MXB", a="X", y="XB", wn=0.42, wp=0.84, l=L_LOGIC)
    # MCLP holds s17 above VMID - Vth: when the bias comes up at enable, p16 falls by ~1.3 V
    # and couples s17 through M17's gate-drain capacitance while neither M6 nor M6B conducts;
    # without it s17 is kicked ~3 V below VSS (M17 drain-source ~4.8 V). Off in operation
    # (s17 >= VSQ or >= |Vgs| of M6B, both above VMID - Vth).
    b.add("MCLP", nfet(0.42, 0.5), d="VDD", g="VMID", s="s17", b="VSS")
    for i in range(p.r_segments):
        a = "VSQ" if i == 0 else f"r{i}"
        z = "VMID" if i == p.r_segments - 1 else f"r{i + 1}"
        b.add(f"R{i}", res(p.r_seg_l, 0.35), p=a, n=z, b="VSS")

    # VDD/2 divider, switched at the VDD end: disabled, VMID, VSQ and every comparator input
    # sit at VSS, so no pair conducts and no tail node floats. The header's ~0.1 kohm in the
    # upper leg (2 x 20 kohm) shifts VDD/2 by ~-1 mV.
    b.add("MDIV", pfet(40, L_LOGIC, nf=8), d="nd", g="ENB", s="VDD", b="VDD")
    legs = [("RD1", "nd", "VMID"), ("RD2", "VMID", "VSS")]
    for leg, top, bot in legs:
        for i in range(p.rdiv_segments):
            a = top if i == 0 else f"{leg.lower()}_{i}"
            z = bot if i == p.rdiv_segments - 1 else f"{leg.lower()}_{i + 1}"
            b.add(f"{leg}_{i}", res(p.rdiv_seg_l, 0.69), p=a, n=z, b="VSS")

    # Copy of IB3 onto a second gate line (nbd) for the tail/load currents of STG1/STG2,
    # whose drains swing rail to rail: their Cgd kicks would otherwise disturb the precision
    # line nb3 of M14/M15 and shift the midpoint.
    b.add("MCP", nu(1), d="pb1", g="nb3", s="VSS", b="VSS")
    b.add("MPB1", pu(1), d="pb1", g="pb1", s="VDD", b="VDD")
    b.add("MPB2", pfet(0.5, 2), d="nbd", g="pb1", s="VDD", b="VDD")  # short: see bias.MPO3
    b.add("MPUB", pfet(0.42, 0.5), d="pb1", g="EN", s="VDD", b="VDD")
    # pb1 decoupled to VDD: at enable nb3 rises in a few ns and MCP's gate-drain capacitance
    # lifted the still floating pb1 above VDD (MCP drain-source 2.14 V at ff/125 C/1.98 V)
    if p.pb1_cap > 0:
        b.add("CPB1", pfet(p.pb1_cap, p.pb1_cap), d="VDD", g="pb1", s="VDD", b="VDD")
    b.add("MNBD", fu(1), d="nbd", g="nbd", s="VSS", b="VSS")
    b.add("MPDD", nfet(0.42, 0.5), d="nbd", g="ENB", s="VSS", b="VSS")

    # STG1
    b.add("MB1", fu(p.ib1_ratio), d="t1", g="nbd", s="VSS", b="VSS")
    b.add("M1", nfet(p.pair_w, p.pair_l, nf=2), d="a1", g="VSQ", s="t1", b="VSS")
    b.add("M2", nfet(p.pair_w, p.pair_l, nf=2), d="o1", g="VTRI", s="t1", b="VSS")
    b.add("M3", pfet(2, 1), d="a1", g="a1", s="VDD", b="VDD")
    b.add("M4", pfet(2, 1), d="o1", g="a1", s="VDD", b="VDD")

    # STG2
    b.add("M5", pfet(2, L_LOGIC), d="X", g="o1", s="VDD", b="VDD")
    b.add("MB2", fu(p.ib2_ratio), d="X", g="nbd", s="VSS", b="VSS")
    # X held at VSS and o1 at VDD while disabled and until the bias is up (Builder.hold): at
    # enable VSQ rises at once while STG1/STG2 have no current yet, and the tail's coupling
    # would push o1 above VDD. o1 at VDD also keeps M5 fully off when disabled (leakage:
    # 3.8 nA at ff/125 C when o1 floats one |Vth| below VDD and M5 fights MPDX).
    hold, holdb = b.hold("H", "EN", "nbd", p.fast_w, p.fast_l)
    b.add("MPDX", nfet(0.42, 0.5), d="X", g=hold, s="VSS", b="VSS")
    b.add("MPUO", pfet(0.42, 0.5), d="o1", g=holdb, s="VDD", b="VDD")

    # gm-C integrator, IB4 from its pin
    b.add("MSW4", nfet(2, 0.5), d="IB4", g="EN", s="nb4", b="VSS")
    b.add("MSW4P", pfet(2, 0.5), d="IB4", g="ENB", s="nb4", b="VDD")
    b.add("MREF4", nfet(4, 4), d="nb4", g="nb4", s="VSS", b="VSS")
    b.add("MPD4", nfet(0.42, 0.5), d="nb4", g="ENB", s="VSS", b="VSS")
    b.add("M11", nfet(4, 4), d="t4", g="nb4", s="VSS", b="VSS")
    b.add("M7", nfet(p.pair_w, p.pair_l, nf=2), d="a4", g="VSQ", s="t4", b="VSS")
    b.add("M8", nfet(p.pair_w, p.pair_l, nf=2), d="VTRI", g="VMID", s="t4", b="VSS")
    b.add("M9", pfet(2, 2), d="a4", g="a4", s="VDD", b="VDD")
    b.add("M10", pfet(2, 2), d="VTRI", g="a4", s="VDD", b="VDD")
    # CL: pfet_01v8 with source, drain and its own n-well on VSS and the gate on VTRI, which
    # stays 0.6-1.1 V above the well (accumulation: near the oxide capacitance, no threshold
    # in the way). Its capacitance does not follow the kit's R/C corners (sizing.Choices).
    b.add("CL", pfet(p.cl_w, p.cl_l, nf=p.cl_nf), d="VSS", g="VTRI", s="VSS", b="VSS")
    b.add("MPDT", nfet(0.42, 0.5), d="VTRI", g="ENB", s="VSS", b="VSS")
    return b.m


def wfg(**overrides) -> h.Module:
    """The wfg module with the sizing defaults, optionally overridden (e.g. cl_w=60)."""
    known_params(WfgParams, "wfg", overrides)
    try:
        params = WfgParams(**overrides)
    except (TypeError, ValueError) as e:  # pydantic validation
        raise ParamError(f"wfg: bad parameter: {e}") from None
    m = Wfg(params)
    m.name = params.name
    return m
