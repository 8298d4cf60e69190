"""Top cell `pump`: pins VDD VSS EN IREF ITUNE VOUT.

  bias    IREF -> IB3 for the wfg, line NB for the clock conditioning.
  wfg     the oscillator; IB4 is the ITUNE pin current itself (IB4 follows ITUNE 1:1, the
          seam where the next release's IB4 trim DAC plugs in).
  clkgen  VSQ/VTRI -> two-phase rail-to-rail plate drive P1/P2, gated by EN.
  doubler cross-coupled doubler, VOUT ~ 2*VDD.
"""
import hdl21 as h

from .bias import bias
from .clkgen import clkgen
from .common import Builder
from .doubler import doubler
from .wfg import wfg

PINS = ["VDD", "VSS", "EN", "IREF", "ITUNE", "VOUT"]


def pump(wfg_params: dict | None = None, bias_params: dict | None = None,
         clkgen_params: dict | None = None, doubler_params: dict | None = None,
         name: str = "pump") -> h.Module:
    """The whole block. Each dict overrides that sub-block's generator parameters."""
    b = Builder(name, PINS)
    sub = {
        "bias": (bias(**(bias_params or {})), dict(VDD="VDD", VSS="VSS", EN="EN", IREF="IREF", IB3="ib3",
                                                   NB="nb")),
        "osc": (wfg(**(wfg_params or {})), dict(VDD="VDD", VSS="VSS", EN="EN", IB3="ib3", IB4="ITUNE",
                                                 VSQ="vsq", VTRI="vtri")),
        "clk": (clkgen(**(clkgen_params or {})), dict(VDD="VDD", VSS="VSS", EN="EN", NB="nb", VSQ="vsq",
                                                      VTRI="vtri", P1="p1", P2="p2")),
        "dbl": (doubler(**(doubler_params or {})), dict(VDD="VDD", VSS="VSS", P1="p1", P2="p2", VOUT="VOUT")),
    }
    for iname, (mod, conns) in sub.items():
        b.m.add(mod(**{k: b.net(v) for k, v in conns.items()}), name=iname)
    return b.m
