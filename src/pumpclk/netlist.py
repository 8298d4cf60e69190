"""Generators -> SPICE.

Two writers from the same elaborated Hdl21 module:
  * `hdl21`: Hdl21's own SPICE netlister (vlsirtools), the normal path;
  * `plain`: a short writer of this project that walks the module's instances itself, the
    fallback when the Hdl21 netlister is unavailable or fails.
Both write sky130_fd_pr__ device subckt calls, to be used with
`.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice <corner>`; tests check that both
describe the same circuit.
"""
from __future__ import annotations

import io
import sys
from pathlib import Path

import hdl21 as h
import sky130_hdl21

HEADER = ("* {name}: schematic netlist written by pumpclk ({writer} writer)\n"
          "* use with .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice <corner>\n")

# Parameters that carry information for simulation and LVS; the rest are kit defaults.
_KEEP = ("w", "l", "nf", "ad", "As", "pd", "ps", "nrd", "nrs", "m")


def _val(v) -> str:
    if isinstance(v, h.Literal):
        return v.text
    return f"{float(v):.6g}"


def _params(p) -> str:
    out = []
    for k in _KEEP:
        if hasattr(p, k):
            out.append(f"{k}={_val(getattr(p, k))}")
    return " ".join(out)


def _walk(m: h.Module, done: dict, order: list):
    for inst in m.instances.values():
        if isinstance(inst.of, h.Module) and inst.of.name not in done:
            _walk(inst.of, done, order)
    if m.name not in done:
        done[m.name] = m
        order.append(m)


def plain(top: h.Module) -> str:
    """This project's own SPICE writer (fallback)."""
    sky130_hdl21.compile(top)
    h.elaborate(top)
    order: list = []
    _walk(top, {}, order)
    out = io.StringIO()
    for m in order:
        ports = [p.name for p in m.ports.values()]
        out.write(f"\n.subckt {m.name} {' '.join(ports)}\n")
        for name, inst in m.instances.items():
            if isinstance(inst.of, h.Module):
                pins = [inst.conns[p].name for p in ports_of(inst.of)]
                out.write(f"x{name} {' '.join(pins)} {inst.of.name}\n")
            else:
                mod = inst.of.module
                pins = [inst.conns[p.name].name for p in mod.port_list]
                out.write(f"x{name} {' '.join(pins)} {mod.name} {_params(inst.of.params)}\n")
        out.write(f".ends {m.name}\n")
    return out.getvalue()


def ports_of(m: h.Module) -> list[str]:
    return [p.name for p in m.ports.values()]


def via_hdl21(top: h.Module) -> str:
    """Hdl21's netlister (the normal path)."""
    sky130_hdl21.compile(top)
    buf = io.StringIO()
    h.netlist(top, buf, fmt="spice")
    return buf.getvalue()


def write(top: h.Module, path: Path, writer: str = "hdl21") -> str:
    """Write `top` and everything under it to `path`; returns the writer actually used."""
    used = writer
    if writer == "hdl21":
        try:
            text = via_hdl21(top)
        except Exception as e:  # noqa: BLE001 - any netlister failure falls back
            print(f"netlist: Hdl21 netlister failed ({e}); using the plain writer", file=sys.stderr)
            text, used = plain(top), "plain"
    elif writer == "plain":
        text = plain(top)
    else:
        raise ValueError(f"unknown netlist writer {writer!r} (hdl21 or plain)")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    full = HEADER.format(name=top.name, writer=used) + text
    if path.exists() and path.read_text() == full:
        return used  # unchanged: its time stamp stays (finished runs on it stay reusable, sim._reusable)
    tmp = path.with_suffix(".tmp")
    tmp.write_text(full)
    tmp.replace(path)
    return used
