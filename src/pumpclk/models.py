"""The kit's model library as the benches load it: one section of the combined library, its
includes resolved, without the subcircuits of devices the simulated netlist does not use.

ngspice spends ~7 s of every run reading the whole section of
`libs.tech/combined/sky130.lib.spice` (models_fet.spice alone is 42,000 lines, mostly the 5 V,
20 V, ESD and low/high-Vt FETs); the pump's post-layout start-up bench loaded for 12.3 s and
simulated for 76 s. This module writes the section as one file (build/models/) in which every line
is the kit's, in the kit's order: each `.include` and `.lib file section` is replaced by the file's
statements, and a `.subckt ... .ends` block is left out when no device the netlist instantiates
needs it (directly, or through another kept block). Top-level statements (parameters, models,
comments) are all kept, so every parameter and every random draw of a mismatch section is what
the full library gives: the figures are the same to the last digit (tests/test_models.py runs
each device kind at several sections both ways). The file loads in ~0.1-0.7 s.

PUMPCLK_FULL_LIB=1 makes the benches load the kit's library itself (`.lib file section`).
"""
from __future__ import annotations

import hashlib
import os
import re
from pathlib import Path

from . import kit

DEVICE = re.compile(r"\bsky130_fd_pr__[a-z0-9_]+", re.I)


def full_lib() -> Path:
    """The combined model library of the kit (checked: kit.root())."""
    return kit.root() / "libs.tech/combined/sky130.lib.spice"


def _statements(path: Path) -> list[list[str]]:
    """A file's statements: a line and the `+` continuation lines after it."""
    out: list[list[str]] = []
    for ln in path.read_text(errors="replace").splitlines():
        if ln.startswith("+") and out:
            out[-1].append(ln)
        else:
            out.append([ln])
    return out


def _words(stmt: list[str]) -> list[str]:
    return stmt[0].split()


def flatten(path: Path, section: str | None = None, depth: int = 0) -> list[list[str]]:
    """The statements of `path` (of its `.lib section` only, when given) with every `.include`
    and `.lib file section` replaced by that file's statements, recursively."""
    if depth > 20:
        raise ValueError(f"{path}: includes nested deeper than 20")
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"model file {path} (included by the kit's library) does not exist")
    st = _statements(path)
    if section is not None:
        sel, inside = [], False
        for s in st:
            w = _words(s)
            key = w[0].lower() if w else ""
            if key == ".lib" and len(w) == 2 and w[1].lower() == section.lower():
                inside = True
            elif key == ".endl" and inside:
                break
            elif inside:
                sel.append(s)
        if not inside:
            raise ValueError(f"{path} has no section {section!r}")
        st = sel
    out: list[list[str]] = []
    for s in st:
        w = _words(s)
        key = w[0].lower() if w else ""
        if key in (".include", ".inc") and len(w) >= 2:
            out += flatten(path.parent / w[1].strip("\"'"), None, depth + 1)
        elif key == ".lib" and len(w) == 3:
            out += flatten(path.parent / w[1].strip("\"'"), w[2], depth + 1)
        else:
            out.append(s)
    return out


def prune(stmts: list[list[str]], devices: set[str]) -> tuple[list[str], set[str]]:
    """(lines, kept subcircuit names): the statements without the `.subckt` blocks that neither
    `devices` nor a kept block names. Top-level statements are all kept."""
    items: list[tuple[str, list[list[str]]]] = []   # (subckt name or "", statements)
    cur: tuple[str, list] | None = None
    for s in stmts:
        w = _words(s)
        key = w[0].lower() if w else ""
        if cur is None and key == ".subckt" and len(w) >= 2:
            cur = (w[1].lower(), [s])
        elif cur is not None:
            cur[1].append(s)
            if key == ".ends":
                items.append(cur)
                cur = None
        else:
            items.append(("", [s]))
    if cur is not None:
        raise ValueError(f"subcircuit {cur[0]} has no .ends")
    names = {n for n, _ in items if n}
    bodies: dict[str, list[str]] = {}
    for n, body in items:
        if n:
            bodies.setdefault(n, []).append(" ".join(" ".join(s) for s in body[1:]).lower())
    need = {d.lower() for d in devices} & names
    todo = list(need)
    while todo:
        for text in bodies[todo.pop()]:
            for m in set(re.findall(r"[a-z0-9_.]+", text)) & names:
                if m not in need:
                    need.add(m)
                    todo.append(m)
    lines = [ln for n, body in items if not n or n in need for s in body for ln in s]
    return lines, need


def devices_of(*texts: str) -> set[str]:
    """The kit's device names a netlist (and its deck) instantiate."""
    return {m.lower() for t in texts for m in DEVICE.findall(t)}


def header(section: str, devices: set[str], out: Path) -> str:
    """The model line of a deck: `.include` of the section written for `devices` (once; the file
    name carries the section and a hash of the device set), or the kit's `.lib` line when
    PUMPCLK_FULL_LIB=1."""
    lib = full_lib()
    if os.environ.get("PUMPCLK_FULL_LIB") == "1" or not devices:
        return f".lib {lib} {section}"
    key = hashlib.sha1((str(lib) + section + " ".join(sorted(devices))).encode()).hexdigest()[:10]
    path = Path(out) / f"sky130_{section}_{key}.spice"
    if not path.exists():
        stmts = flatten(lib, section)
        lines, kept = prune(stmts, devices)
        cards = {s[0].split()[1].lower() for s in stmts if s[0].lower().startswith(".model") and len(s[0].split()) > 1}
        missing = sorted(d for d in devices if d not in kept and d not in cards)
        if missing:
            raise ValueError(f"the kit's section {section} defines no subcircuit or model {', '.join(missing)}")
        head = [f"* {lib} section {section}: its includes resolved, only the subcircuits that",
                f"* {', '.join(sorted(devices))} need (pumpclk.models); every line is the kit's"]
        path.parent.mkdir(parents=True, exist_ok=True)
        tmp = path.with_suffix(f".{os.getpid()}.{id(lines)}.tmp")
        tmp.write_text("\n".join(head + lines) + "\n")
        os.replace(tmp, path)  # runs in threads and processes may write it at once: whole or nothing
    return f"* models: {lib} section {section} (pumpclk.models)\n.include {path}"
