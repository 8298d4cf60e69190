"""Top cell `pump`: pins VDD VSS EN IREF ITUNE VOUT.

  bias    IREF -> IB3 for the wfg, line NB for the clock conditioning; ITUNE -> IB4 (1:1
          mirror; the seam where the next release's IB4 trim DAC plugs in) and line NT for
          the soft-start ramp.
  wfg     the oscillator; frequency follows IB4.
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
        "bias": (bias(**(bias_params or {})), dict(VDD="VDD", VSS="VSS", EN="EN", IREF="IREF", ITUNE="ITUNE",
                                                   IB3="ib3", IB4="ib4", NB="nb", NT="nt")),
        "osc": (wfg(**(wfg_params or {})), dict(VDD="VDD", VSS="VSS", EN="EN", IB3="ib3", IB4="ib4",
                                                 VSQ="vsq", VTRI="vtri")),
        "clk": (clkgen(**(clkgen_params or {})), dict(VDD="VDD", VSS="VSS", EN="EN", NB="nb", NT="nt", VSQ="vsq",
                                                      VTRI="vtri", P1="p1", P2="p2")),
        "dbl": (doubler(**(doubler_params or {})), dict(VDD="VDD", VSS="VSS", P1="p1", P2="p2", VOUT="VOUT")),
    }
    for iname, (mod, conns) in sub.items():
        b.m.add(mod(**{k: b.net(v) for k, v in conns.items()}), name=iname)
    return b.m
