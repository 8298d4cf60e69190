"""CACE-style datasheets of the blocks signed off alone (cace/<cell>.yaml), exported from specs/.

The field's YAML datasheet format (CACE, format 5.x: metadata, authorship, paths, pins,
default_conditions, parameters with a `spec` of minimum/typical/maximum, the `tool` that measures
them and their `conditions`). Each row of specs/<cell>.yaml becomes a parameter named after the
row, holding one result per figure the row reads (its bench and figure, e.g. `wfg_2m.freq`), with
the row's limits in the row's printed unit: `min`/`above` -> minimum, `max`/`below` -> maximum (the
strict kinds with `calculation`: above/below), `absmax` -> minimum -x and maximum x. The bench is
named by its ngspice deck (benches/*.spice); the conditions are the condition set's (the CI points
and the sign-off set of specs/pump.yaml). A typical value is recorded as `any` (measured, no target).
These files are written by `python -m pumpclk cells cace` and committed; tests/test_cells.py reads
each back and finds the spec's limits, and holds the committed file to what this writes.
"""
from __future__ import annotations

from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "cace"
BENCH_DECK = {"wfg_2m": "wfg_osc.spice", "wfg_200k": "wfg_osc.spice", "wfg_mc": "wfg_osc.spice",
              "wfg_derived": "wfg_osc.spice", "trimdac_dc": "trimdac_dc.spice", "layout": None}
DESCR = {"wfg": "OTA Schmitt-trigger + gm-C integrator relaxation oscillator with its symmetry stage "
                "(square wave VSQ about VDD/2, triangle VTRI), tuned by IB4",
         "trimdac": "IB4 trim DAC: IB4 = ITUNE x (63 + code)/95, 6 bits, a multiplying current DAC of "
                    "identical pfet units"}
PIN_INFO = {
    "VDD": ("Supply", "inout", "power", 1.62, 1.98), "VSS": ("Ground (substrate)", "inout", "ground", 0, 0),
    "EN": ("Enable, CMOS level; low: every branch off", "input", "digital", "VSS", "VDD"),
    "IB3": ("Square-wave amplitude current, into the pin (Vpp = 2 IB3 R_eff)", "input", "signal", "VSS", "VDD"),
    "IB4": ("Integrator current, into the pin (wfg); out of the pin (trimdac)", "inout", "signal", "VSS", "VDD"),
    "VSQ": ("Square wave about VDD/2", "output", "signal", "VSS", "VDD"),
    "VTRI": ("Triangle", "output", "signal", "VSS", "VDD"),
    "ITUNE": ("Tuning current, into the pin", "input", "signal", "VSS", "VDD"),
    "NT": ("ITUNE's diode line (for the pump's soft start)", "output", "signal", "VSS", "VDD"),
}


def _pin(name: str) -> dict:
    if name.startswith("TRIM"):
        return {"description": f"Trim code bit {name[4:]} (TRIM0 the LSB), CMOS level", "direction": "input",
                "type": "digital", "Vmin": "VSS", "Vmax": "VDD"}
    d, direc, typ, vmin, vmax = PIN_INFO[name]
    return {"description": d, "direction": direc, "type": typ, "Vmin": vmin, "Vmax": vmax}


def _limits(lim: dict) -> dict:
    """The spec's limit as CACE minimum/maximum entries (values in the row's unit)."""
    out = {"typical": {"value": "any"}}
    if "absmax" in lim:
        out["minimum"] = {"value": -float(lim["absmax"]), "fail": True}
        out["maximum"] = {"value": float(lim["absmax"]), "fail": True}
    if "min" in lim:
        out["minimum"] = {"value": float(lim["min"]), "fail": True}
    if "above" in lim:
        out["minimum"] = {"value": float(lim["above"]), "fail": True, "calculation": "minimum", "limit": "above"}
    if "max" in lim:
        out["maximum"] = {"value": float(lim["max"]), "fail": True}
    if "below" in lim:
        out["maximum"] = {"value": float(lim["below"]), "fail": True, "calculation": "maximum", "limit": "below"}
    return out


def _conditions(cset: str) -> dict:
    from . import cells
    pvt, mcs = cells.conditions(cset)
    return {"corner": {"enumerate": sorted({c.corner for c in pvt})},
            "temperature": {"enumerate": sorted({c.temp for c in pvt})},
            "vdd": {"enumerate": sorted({c.vdd for c in pvt})},
            "points": {"description": "the (corner, temperature, vdd) triples run, of the sets above",
                       "enumerate": [f"{c.corner} {c.temp:g} {c.vdd:g}" for c in pvt]},
            **({"mismatch_seeds": {"minimum": mcs[0].seed, "maximum": mcs[-1].seed}} if mcs else {})}


def datasheet(cell: str) -> dict:
    from . import cells
    sp = cells.load_spec(cell)
    params = {}
    for row in sp["rows"]:
        spec = {}
        for src in row["from"]:
            bench, fig = src.split(".")
            spec[src.replace(".", "__")] = {"display": row["name"], "description": row["desc"],
                                            "unit": row.get("unit", ""), **_limits(row["limit"])}
        benches_ = sorted({s.split(".")[0] for s in row["from"]})
        decks = sorted({BENCH_DECK[b] for b in benches_ if BENCH_DECK.get(b)})
        tool = ({"ngspice": {"template": [f"benches/{d}" for d in decks], "format": "ascii",
                             "variables": [s.split(".")[1] for s in row["from"]],
                             "measured_by": "src/pumpclk/benches.py, src/pumpclk/trim.py, src/pumpclk/cells.py"}}
                if decks else {"klayout_area": {"measured_by": "src/pumpclk/layout/build.py (KLayout; Magic's bounding box as method B)"}})
        params[row["name"]] = {
            "display": row["name"], "description": row["desc"], "unit": row.get("unit", ""),
            "spec": spec, "tool": tool,
            "netlist_source": [{"schematic": "schematic", "post_layout": "rcx" if cells.CELLS[cell].post == "rc" else "pex"}[lab]
                               for lab in row["labels"]],
            "conditions": _conditions("ci")}
    return {
        "name": cell, "description": DESCR[cell], "PDK": "sky130A", "cace_format": 5.2,
        "authorship": {"designer": "fourphase-pump-clock", "creation_date": "2026-12-17", "license": "Apache 2.0"},
        "paths": {"root": "..", "netlist": "build/netlist", "layout": "build/gds", "documentation": "reports"},
        "pins": {p: _pin(p) for p in cells.CELLS[cell].pins},
        "default_conditions": {
            "corner": {"display": "Corner", "description": "the kit's process (and R/C) corner", "typical": "tt",
                       "enumerate": ["tt", "ss", "ff", "sf", "fs", "hh", "ll", "hl", "lh"]},
            "temperature": {"display": "Temperature", "unit": "C", "minimum": -40, "typical": 27, "maximum": 125},
            "vdd": {"display": "VDD", "unit": "V", "minimum": 1.62, "typical": 1.8, "maximum": 1.98}},
        "signoff_conditions": _conditions("signoff"),
        "parameters": params,
    }


def dumps(d: dict) -> str:
    return ("# CACE-style datasheet (format 5.2), exported from specs/ by `python -m pumpclk cells cace`\n"
            "# (src/pumpclk/cace.py); do not edit: the rows' limits live in specs/.\n"
            + yaml.safe_dump(d, sort_keys=False, width=110))


def write_all(out: Path = OUT) -> list[Path]:
    out.mkdir(parents=True, exist_ok=True)
    paths = []
    for cell in ("wfg", "trimdac"):
        p = out / f"{cell}.yaml"
        p.write_text(dumps(datasheet(cell)))
        paths.append(p)
    return paths


def read_limits(path: Path) -> dict:
    """{(row, bench.figure): spec entry} of a CACE datasheet (the reading test's view)."""
    d = yaml.safe_load(Path(path).read_text())
    out = {}
    for name, p in d["parameters"].items():
        for res, ent in p["spec"].items():
            out[(name, res.replace("__", "."))] = ent
    return out
