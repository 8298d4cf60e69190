"""Small ngspice runs of the kit's own devices, for tests that hold the design's numbers (sizing,
devices) against the kit rather than against the code that computed them.

`drawn` takes device instances out of a generator's netlist (the Hdl21 netlister, as `make netlist`
writes it), so a deck measures the devices at the size the generator draws, with their own nets;
`run` runs one deck on the kit's combined models and returns the figures it echoes as
`KIT <name> <value>` lines."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

from pumpclk import netlist, sim, spicenet


def drawn(module, keep) -> list[str]:
    """Instance lines of `module`'s own subckt for which keep(inst) is true, nets as the generator
    names them (a deck ties them to sources at the top level)."""
    subs = spicenet.parse(netlist.via_hdl21(module))
    out = []
    for i in subs[module.name].insts:
        if keep(i):
            params = " ".join(f"{k}={v}" for k, v in i.params.items())
            out.append(f"{i.name} {' '.join(i.nets)} {i.cell} {params}")
    return out


def run(d: Path, body: str, control: str, corner: str = "tt", temp: float = 27.0,
        models: str | None = None) -> dict[str, float]:
    """Run `body` (elements) and `control` (a .control block that echoes `KIT name value` lines) on
    the kit's models at `corner`/`temp` in folder d; one simulator thread (sim.write_spiceinit).
    `models`: the model line (default: the kit's combined library itself, `.lib file corner`)."""
    d = Path(d)
    d.mkdir(parents=True, exist_ok=True)
    sim.write_spiceinit(d)
    lib = models or f".lib {sim.lib()} {corner}"
    (d / "kit.spice").write_text(f"* kit devices\n{lib}\n.temp {temp}\n{body}\n"
                                 f".control\n{control}\n.endc\n.end\n")
    p = subprocess.run(["ngspice", "-b", "kit.spice"], cwd=d, capture_output=True, text=True)
    got = {k: float(v) for k, v in re.findall(r"^KIT (\S+) (\S+)", p.stdout, re.M)}
    if p.returncode != 0 or not got:
        raise RuntimeError(f"ngspice failed in {d} (rc {p.returncode}):\n{p.stdout[-2000:]}\n{p.stderr[-2000:]}")
    return got
