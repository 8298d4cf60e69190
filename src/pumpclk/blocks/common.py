"""Small helpers shared by the generators."""
from __future__ import annotations

import hdl21 as h


class ParamError(ValueError):
    """A generator parameter set that cannot be built; the message says why."""


def known_params(cls, block: str, overrides: dict) -> None:
    """Refuse a parameter the block does not have: Hdl21's parameter classes drop an unknown
    keyword silently, so that a misspelt override would build the default block."""
    unknown = sorted(set(overrides) - set(cls.__params__))
    if unknown:
        raise ParamError(f"{block}: bad parameter: no parameter {unknown[0]!r}")


def require(cond: bool, msg: str) -> None:
    if not cond:
        raise ParamError(msg)


class Builder:
    """Builds an Hdl21 module from named devices and named nets.

    b = Builder("wfg", ["VDD", "VSS", ...]); b.add("M1", nfet(10, 1), d="a1", g="VSQ", s="t1", b="VSS")
    Nets are created on first use; ports keep the order given (the SPICE pin order).
    """

    def __init__(self, name: str, ports: list[str]):
        self.m = h.Module(name=name)
        for p in ports:
            setattr(self.m, p, h.Port(name=p))

    def net(self, name: str):
        sig = self.m.get(name)
        if sig is None:
            sig = h.Signal(name=name)
            setattr(self.m, name, sig)
        return sig

    def add(self, name: str, dev, **conns):
        inst = dev(**{k: self.net(v) for k, v in conns.items()})
        self.m.add(inst, name=name)
        return inst

    def inv(self, name: str, a: str, y: str, wn: float, wp: float, l: float,
            vdd: str = "VDD", vss: str = "VSS", nf: int = 1):
        """CMOS inverter from kit devices (flat, two instances)."""
        from ..devices import nfet, pfet
        self.add(f"{name}_n", nfet(wn, l, nf=nf), d=y, g=a, s=vss, b="VSS")
        self.add(f"{name}_p", pfet(wp, l, nf=nf), d=y, g=a, s=vdd, b="VDD")

    def nand2(self, name: str, a: str, b: str, y: str, wn: float, wp: float, l: float,
              a_bar: str | None = None):
        """2-input NAND; `a` drives the top of the NMOS stack. If `a_bar` (the complement of
        a) is given, a keeper holds the stack node at VSS while a is low, so that it never
        floats: a floating stack node is kicked below VSS by the gate edges and then holds the
        top device at more than VDD drain to source for a whole half period."""
        from ..devices import nfet, pfet
        mid = f"{name}_x"
        if a_bar is not None:
            self.add(f"{name}_nk", nfet(0.42, l), d=mid, g=a_bar, s="VSS", b="VSS")
        self.add(f"{name}_na", nfet(wn, l), d=y, g=a, s=mid, b="VSS")
        self.add(f"{name}_nb", nfet(wn, l), d=mid, g=b, s="VSS", b="VSS")
        self.add(f"{name}_pa", pfet(wp, l), d=y, g=a, s="VDD", b="VDD")
        self.add(f"{name}_pb", pfet(wp, l), d=y, g=b, s="VDD", b="VDD")

    def hold(self, prefix: str, en: str, bias_line: str, sink_w: float, sink_l: float) -> tuple[str, str]:
        """Start-up hold: returns nets (HOLD, HOLDB). HOLD is high while EN is low and for
        ~0.2 us after the bias line `bias_line` has come up (a unit current discharging a
        ~0.14 pF MOS capacitor), so that clamps on high-impedance nodes release only once
        the currents that define those nodes flow. HOLD = NAND(EN, ready): when EN falls it
        rises one gate delay later, before the bias lines collapse and kick those nodes."""
        from ..devices import nfet, pfet
        node, ready = f"{prefix}_hn", f"{prefix}_ready"
        hold, holdb, enb = f"{prefix}_HOLD", f"{prefix}_HOLDB", f"{prefix}_enb"
        self.add(f"{prefix}_HP", pfet(0.42, 0.5), d=node, g=en, s="VDD", b="VDD")
        self.add(f"{prefix}_HN", nfet(sink_w, sink_l), d=node, g=bias_line, s="VSS", b="VSS")
        self.add(f"{prefix}_HC", nfet(4, 4), d="VSS", g=node, s="VSS", b="VSS")
        self.inv(f"{prefix}_HI1", node, ready, wn=0.42, wp=0.84, l=0.35)
        self.inv(f"{prefix}_HIE", en, enb, wn=0.42, wp=0.84, l=0.35)
        self.nand2(f"{prefix}_HNA", en, ready, hold, wn=0.84, wp=0.84, l=0.35, a_bar=enb)
        self.inv(f"{prefix}_HI3", hold, holdb, wn=0.42, wp=0.84, l=0.35)
        return hold, holdb
