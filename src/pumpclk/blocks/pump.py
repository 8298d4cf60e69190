"""Top cell `pump`: pins VDD VSS EN IREF ITUNE VOUT TRIM0..TRIM<bits-1> (TRIM0 the LSB).

  bias    IREF -> IB3 for the wfg, line NB for the clock conditioning.
  trim    the IB4 trim DAC: ITUNE -> IB4 = ITUNE x G(code), and line NT (ITUNE's diode) for
          the soft-start ramp.
  wfg     the oscillator; frequency follows IB4.
  clkgen  VSQ/VTRI -> two-phase rail-to-rail plate drive P1/P2, gated by EN, and the
          doubler's switch phases Q1/Q2 (a four-phase clock).
  doubler cross-coupled doubler with a four-phase clock, VOUT ~ 2*VDD.
"""
import hdl21 as h

from .bias import bias
from .clkgen import clkgen
from .common import Builder
from .doubler import doubler
from .trimdac import TrimdacParams, trimdac
from .wfg import wfg

BASE_PINS = ["VDD", "VSS", "EN", "IREF", "ITUNE", "VOUT"]


def pins(bits: int | None = None) -> list[str]:
    """The pump's pins: the contract's six, then the trim code TRIM0.. (LSB first)."""
    bits = TrimdacParams().bits if bits is None else bits
    return BASE_PINS + [f"TRIM{i}" for i in range(bits)]


PINS = pins()


def pump(wfg_params: dict | None = None, bias_params: dict | None = None,
         clkgen_params: dict | None = None, doubler_params: dict | None = None,
         trim_params: dict | None = None, name: str = "pump") -> h.Module:
    """The whole block. Each dict overrides that sub-block's generator parameters."""
    tp = TrimdacParams(**(trim_params or {}))
    b = Builder(name, pins(tp.bits))
    tconn = dict(VDD="VDD", VSS="VSS", EN="EN", ITUNE="ITUNE", NT="nt", IB4="ib4")
    tconn.update({f"TRIM{i}": f"TRIM{i}" for i in range(tp.bits)})
    sub = {
        "bias": (bias(**(bias_params or {})), dict(VDD="VDD", VSS="VSS", EN="EN", IREF="IREF",
                                                   IB3="ib3", NB="nb")),
        "trim": (trimdac(**(trim_params or {})), tconn),
        "osc": (wfg(**(wfg_params or {})), dict(VDD="VDD", VSS="VSS", EN="EN", IB3="ib3", IB4="ib4",
                                                 VSQ="vsq", VTRI="vtri")),
        "clk": (clkgen(**(clkgen_params or {})), dict(VDD="VDD", VSS="VSS", EN="EN", NB="nb", NT="nt", VSQ="vsq",
                                                      VTRI="vtri", P1="p1", P2="p2", Q1="q1", Q2="q2")),
        "dbl": (doubler(**(doubler_params or {})), dict(VDD="VDD", VSS="VSS", P1="p1", P2="p2", Q1="q1", Q2="q2",
                                                                       VOUT="VOUT")),
    }
    for iname, (mod, conns) in sub.items():
        b.m.add(mod(**{k: b.net(v) for k, v in conns.items()}), name=iname)
    return b.m
