"""Clock conditioning: the wfg's square wave (VSQ, a few hundred mV about VDD/2) to the
rail-to-rail two-phase drive P1/P2 of the flying capacitors' bottom plates.

  Comparator  MC1 (VSQ) / MC2 (VTRI): a replica of STG1. VSQ - VTRI is +/- the full
              square-wave swing except at the instant the Schmitt trigger itself switches,
              so it needs no VDD/2 of its own and its offset only moves the edge by
              offset/slope (a few ns). Tail MCT and level-shift load MCL on line NB.
  MC5         PMOS common source: rail-to-rail square wave `cx` (high while VSQ is low).
  Phasing     cross-coupled NAND latch with a two-inverter delay in each feedback path:
              n1 and n2 are never low together, so the bottom plates are never both low
              (reason in reports/hand-analysis.md: both low lets the PMOS switches discharge
              VOUT into the flying capacitors; both high only wastes a little flying-cap charge).
  Drivers     NAND with EN (EN low holds both plates low), then three inverters tapered by
              `taper` to the final inverter (wn_drv/wp_drv).
  Q1/Q2       the doubler's switch phases (a four-phase clock with P1/P2): Q<k> = NOR(g<k>b,
              n<k>), the plate driver's second stage (low: it pulls plate <k> down two stages
              later) and the latch output. Q<k> rises with the plate driver's last two stages,
              and falls one gate after n<k> rises, while the plate driver's output takes four
              stages to move: the doubler's NMOS switch is off before its plate rises, and on again once
              the plate falls (a top node left below VDD for long loads the PMOS switch's oxide:
              with the phase two delay stages later, 2.15 V gate-drain after extraction at
              ff/-40 C/1.98 V during the start-up).
All logic at L = 0.35 um: PMOS at L = 0.15 leaks ~200 nA/um at ff/125 C.
"""
import hdl21 as h

from ..devices import nfet, pfet
from .common import Builder, known_params, require

PINS = ["VDD", "VSS", "EN", "NB", "NT", "VSQ", "VTRI", "P1", "P2", "Q1", "Q2"]


@h.paramclass
class ClkgenParams:
    nunit_w = h.Param(dtype=float, desc="NB mirror unit width (um), as bias.fast_w", default=1.0)
    nunit_l = h.Param(dtype=float, desc="NB mirror unit length (um), as bias.fast_l", default=2.0)
    tail_units = h.Param(dtype=int, desc="Comparator tail current in NB units", default=4)
    load_units = h.Param(dtype=int, desc="Level-shift load current in NB units", default=4)
    pair_w = h.Param(dtype=float, desc="Comparator pair width (um), as the wfg's STG1", default=4.0)
    pair_l = h.Param(dtype=float, desc="Comparator pair length (um)", default=0.5)
    wn_drv = h.Param(dtype=float, desc="Final driver NMOS width (um)", default=12.0)
    wp_drv = h.Param(dtype=float, desc="Final driver PMOS width (um)", default=30.0)
    taper = h.Param(dtype=float, desc="Driver chain taper factor", default=3.5)
    ss_w = h.Param(dtype=float, desc="Soft-start header width (um)", default=20.0)
    ss_cap = h.Param(dtype=float, desc="Side (W = L, um) of the soft-start ramp capacitor, an nfet_01v8 with "
                     "its gate on VDD (under the MIM array, no area of its own)", default=7.0)
    ss_keep = h.Param(dtype=float, desc="Side (W = L, um) of the nfet gate capacitor GSS-VSS that holds GSS "
                      "while the ramp capacitor is still off (0: none)", default=4.0)
    ss_sink_l = h.Param(dtype=float, desc="Length of the W=0.42 ramp current sink on line NT (ITUNE) (um)",
                        default=16.0)
    l_delay = h.Param(dtype=float, desc="Length of the latch's delay inverters (um): sets the plate overlap",
                      default=0.5)
    l_logic = h.Param(dtype=float, desc="Channel length of all logic (um)", default=0.35)
    wq_drv = h.Param(dtype=float, desc="Switch-phase driver NMOS width (um; PMOS 2.5x): it drives the "
                     "doubler's bootstrap capacitor (~0.14 pF)", default=1.0)
    q_hold = h.Param(dtype=bool, desc="While EN is low, both switch phases Q1 and Q2 high (Q<k> = NOT(g<k>b OR "
                     "(n<k> AND EN))): with the doubler's g_hold, both NMOS switches then hold their top nodes "
                     "at VDD (for flying caps with MOS capacitance, whose oxide sees T - P)", default=False)
    name = h.Param(dtype=str, desc="Subckt name", default="clkgen")


@h.generator
def Clkgen(p: ClkgenParams) -> h.Module:
    require(p.l_logic >= 0.35, f"l_logic {p.l_logic} um: logic below L = 0.35 um leaks beyond the "
            "disabled-current budget at ff/125 C")
    require(p.taper >= 2, f"taper {p.taper} must be >= 2")
    require(p.wp_drv >= p.wn_drv, "the final PMOS should be at least as wide as the NMOS")
    b = Builder(p.name, PINS)
    L = p.l_logic
    nu = lambda k: nfet(k * p.nunit_w, p.nunit_l, nf=k)
    # comparator (replica of the wfg's STG1)
    b.add("MCT", nu(p.tail_units), d="ct", g="NB", s="VSS", b="VSS")
    b.add("MC1", nfet(p.pair_w, p.pair_l, nf=2), d="ca", g="VSQ", s="ct", b="VSS")
    b.add("MC2", nfet(p.pair_w, p.pair_l, nf=2), d="co", g="VTRI", s="ct", b="VSS")
    b.add("MC3", pfet(2, 1), d="ca", g="ca", s="VDD", b="VDD")
    b.add("MC4", pfet(2, 1), d="co", g="ca", s="VDD", b="VDD")
    # level shift to rail to rail
    b.add("MC5", pfet(2, L), d="cx", g="co", s="VDD", b="VDD")
    b.add("MCL", nu(p.load_units), d="cx", g="NB", s="VSS", b="VSS")
    # cx held at VSS and co at VDD while disabled and until the bias has come up (Builder.hold):
    # at enable NB rises and VSQ/VTRI move while these nodes are held by nothing else, and
    # gate-drain coupling (MCL, MC1/MC2 through the tail) would kick them beyond the rails.
    # co at VDD also keeps MC5 fully off when disabled (leakage).
    hold, holdb = b.hold("H", "EN", "NB", p.nunit_w, p.nunit_l)
    b.add("MPDX", nfet(0.42, 0.5), d="cx", g=hold, s="VSS", b="VSS")
    b.add("MPUO", pfet(0.42, 0.5), d="co", g=holdb, s="VDD", b="VDD")
    # three inverters sharpen cx (the level shifter's edges are slow) before the latch
    b.inv("IA", "cx", "cxa", wn=0.42, wp=1.0, l=L)
    b.inv("IAB", "cxa", "cxb", wn=0.42, wp=1.0, l=L)
    b.inv("IAC", "cxb", "cka", wn=0.84, wp=2.0, l=L)
    b.inv("IB", "cka", "ckb", wn=0.84, wp=2.0, l=L)
    # NAND latch: n1/n2 never both low -> plates never both low. A keeper on each NMOS
    # stack node (see Builder.nand2) keeps it from floating.
    b.nand2("NL1", "cka", "d2", "n1", wn=0.84, wp=1.0, l=L, a_bar="ckb")
    b.nand2("NL2", "ckb", "d1", "n2", wn=0.84, wp=1.0, l=L, a_bar="cka")
    # delay d1/d2: three long inverters (L = 1 um, ~2 ns in all) then a normal one, so that
    # the latch inputs are driven hard (a weak driver lets the NAND's coupling push its
    # gate above VDD)
    for k in (1, 2):
        chain = [f"n{k}", f"d{k}a", f"d{k}b", f"d{k}c", f"d{k}"]
        for j in range(4):
            last = j == 3
            b.inv(f"ID{k}{'ABCD'[j]}", chain[j], chain[j + 1], wn=0.84 if last else 0.42,
                  wp=2.0 if last else 1.0, l=L if last else p.l_delay)
    # drivers: NAND(EN) + three inverters -> P = n AND EN
    for k, n in ((1, "n1"), (2, "n2")):
        # EN at the bottom of the stack (static while running); the keeper (gate d_a = not n)
        # holds the stack node when EN falls under a low n
        b.nand2(f"NE{k}", n, "EN", f"g{k}a", wn=0.84, wp=1.0, l=L, a_bar=f"d{k}a")
        wn3, wp3 = p.wn_drv, p.wp_drv
        wn2, wp2 = max(0.42, wn3 / p.taper), max(0.42, wp3 / p.taper)
        wn1, wp1 = max(0.42, wn2 / p.taper), max(0.42, wp2 / p.taper)
        b.inv(f"D{k}A", f"g{k}a", f"g{k}b", wn=round(wn1, 2), wp=round(wp1, 2), l=L)
        b.inv(f"D{k}B", f"g{k}b", f"g{k}c", wn=round(wn2, 2), wp=round(wp2, 2), l=L)
        nf = max(1, round(wp3 / 5))
        b.inv(f"D{k}C", f"g{k}c", f"P{k}", wn=wn3, wp=wp3, l=L, nf=nf, vdd="VDRV")
    # the switch phases Q1/Q2 (doubler.py: they boost the NMOS switches' gates): Q<k> =
    # NOR(g<k>b, n<k>), one gate driving the doubler's bootstrap capacitor. g<k>b is the plate
    # driver's second stage (low: the driver pulls plate <k> down two stages later); the keeper
    # (gate g<k>b: on while the top PMOS is off) holds the PMOS stack node at VSS
    for k in (1, 2):
        x = f"q{k}_x"
        b.add(f"QA{k}_pa", pfet(2.5 * p.wq_drv, L), d=x, g=f"g{k}b", s="VDD", b="VDD")
        b.add(f"QA{k}_pb", pfet(2.5 * p.wq_drv, L), d=f"Q{k}", g=f"n{k}", s=x, b="VDD")
        b.add(f"QA{k}_na", nfet(0.42, L), d=f"Q{k}", g=f"g{k}b", s="VSS", b="VSS")
        if not p.q_hold:
            b.add(f"QA{k}_nb", nfet(p.wq_drv, L), d=f"Q{k}", g=f"n{k}", s="VSS", b="VSS")
            b.add(f"QA{k}_nk", nfet(0.42, L), d=x, g=f"g{k}b", s="VSS", b="VSS")
        else:
            b.add(f"QA{k}_nk", nfet(0.42, L), d=x, g=f"g{k}b", s="VSS", b="VSS")
            # AOI21: the n<k> pull-down only while EN is high; EN low pulls Q<k> up through QA<k>_pe.
            # EN at the top of the stack: while EN is low it cuts Q<k> from the stack node, which the
            # keeper QA<k>_ny (gate H_enb, EN inverted by the hold block) holds at VSS (left
            # floating, EN's falling edge kicked it below VSS)
            b.add(f"QA{k}_pe", pfet(2.5 * p.wq_drv, L), d=f"Q{k}", g="EN", s=x, b="VDD")
            b.add(f"QA{k}_ne", nfet(p.wq_drv, L), d=f"Q{k}", g="EN", s=f"q{k}_y", b="VSS")
            b.add(f"QA{k}_nb", nfet(p.wq_drv, L), d=f"q{k}_y", g=f"n{k}", s="VSS", b="VSS")
            b.add(f"QA{k}_ny", nfet(0.42, L), d=f"q{k}_y", g="H_enb", s="VSS", b="VSS")
    # soft start: the final drivers' supply VDRV comes through header MSS, whose gate GSS
    # ramps from VDD to VSS after enable (sink MSSI, a fraction of ITUNE, into CSS, so the ramp
    # lasts a fixed number of clock cycles at any ITUNE setting); while the header is
    # weak the plate edges are current limited and VOUT follows the plates, so no device
    # sees the start-up difference between a boosted plate and a lagging VOUT.
    b.add("MSS", pfet(p.ss_w, L, nf=max(1, round(p.ss_w / 5))), d="VDRV", g="GSS", s="VDD", b="VDD")
    b.add("MSSU", pfet(0.42, 0.5), d="GSS", g="EN", s="VDD", b="VDD")
    b.add("MSSI", nfet(0.42, p.ss_sink_l), d="GSS", g="NT", s="VSS", b="VSS")
    # The ramp capacitor CSS is an nfet whose channel is GSS and whose gate is VDD: it is off
    # (overlap capacitance only) while GSS is within a threshold of VDD, where the header MSS is
    # off too, and inverted (full gate capacitance) below. So GSS drops quickly to where MSS
    # starts to conduct and spends the ramp where the plate swing grows. With the gate on GSS
    # (channel on VSS) it was the other way round: most of the ramp was spent with MSS still
    # off, and the plate swing then grew over a few cycles at the end, faster than VOUT could
    # follow; the doubler's NMOS saw 1.98 V gate-drain at sf/-40 C/1.8 V (cold start at 200 kHz),
    # against 1.86 V now, and t90 was 8.6 us against 7.9 us now (ss/-40 C/1.62 V, schematic).
    # CSSK (gate GSS) holds GSS while CSS is off: the sink MSSI, a long device, draws part of its
    # channel charge through GSS when ITUNE's line NT comes up at enable and kicked GSS 0.17 V
    # above VDD without it.
    b.add("CSS", nfet(p.ss_cap, p.ss_cap), d="GSS", g="VDD", s="GSS", b="VSS")
    if p.ss_keep > 0:
        b.add("CSSK", nfet(p.ss_keep, p.ss_keep), d="VSS", g="GSS", s="VSS", b="VSS")
    return b.m


def clkgen(**overrides) -> h.Module:
    known_params(ClkgenParams, "clkgen", overrides)
    p = ClkgenParams(**overrides)
    m = Clkgen(p)
    m.name = p.name
    return m
