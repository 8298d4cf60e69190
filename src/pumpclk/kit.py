"""The process kit: $PDK (default sky130A) under $PDK_ROOT (default /opt/pdk).

The project's devices are the sky130 kit's (sky130_fd_pr nfet_01v8, pfet_01v8, cap_mim_m3_1,
res_high_po); any other name is refused with a one-line error before anything is written."""
from __future__ import annotations

import os
from pathlib import Path

SUPPORTED = ("sky130A",)


class KitError(ValueError):
    pass


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def name() -> str:
    return os.environ.get("PDK", "sky130A")


def root() -> Path:
    """The kit's folder, checked: a kit this project is not drawn for, or one not installed, is an error."""
    k, base = name(), pdk_root()
    if k not in SUPPORTED:
        raise KitError(f"kit {k!r} (PDK) is not one this project is drawn for ({', '.join(SUPPORTED)})")
    if not (base / k / "libs.tech").is_dir():
        have = sorted(p.name for p in base.iterdir() if (p / "libs.tech").is_dir()) if base.is_dir() else []
        raise KitError(f"kit {k!r} is not installed under PDK_ROOT={base}"
                       + (f" (it has {', '.join(have)})" if have else ""))
    return base / k
