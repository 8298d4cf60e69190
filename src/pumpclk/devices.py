"""The four kit devices this block may use, with the kit's own limits enforced.

Only nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po are allowed (brief). Each helper
returns an Hdl21 instance of the sky130-hdl21 primitive, in micrometres.

Netlist convention, decided once (see README "Netlists"): MOS source/drain areas and
perimeters are written as numbers computed here from the same 0.29 um contacted diffusion the
Magic device generator draws, so that junction capacitance and junction leakage are in the
schematic simulation; nrd/nrs are 0 because the extracted netlist carries no such series
resistance either, and netgen compares only W, L and nf.
"""
from __future__ import annotations

import math

import hdl21 as h
from sky130_hdl21 import primitives as prim

# Kit limits (sky130A Magic device generator defaults, libs.tech/magic/sky130A.tcl)
MOS_WMIN = 0.42  # um, per finger
MOS_LMIN = 0.15  # um
MOS_LMAX = 100.0
MIM_MIN = 2.0  # um, cap_mim_m3_1 w and l
MIM_MAX = 30.0
RES_LMIN = 0.50  # um, res_high_po body length
DIFF_LEN = 0.29  # um, contacted source/drain diffusion length used for ad/as/pd/ps

# cap_mim_m3_1 model: C = ca * (w + dw) * (l + dw), ca = 2 fF/um2, dw = 0.15 um
MIM_CA = 2.0e-15  # F/um2
MIM_DW = 0.15  # um

# res_high_po: rho 319.8 ohm/sq (kit), head resistance per end fitted to the combined model
RES_RHO = 319.8
RES_WIDTHS = {0.35: "PP_PREC_0p35", 0.69: "PP_PREC_0p69", 1.41: "PP_PREC_1p41",
              2.85: "PP_PREC_2p85", 5.73: "PP_PREC_5p73"}


class DeviceSizeError(ValueError):
    """A device size outside what the kit can draw or model."""


def _num(x) -> str:
    return f"{x:.6g}"


def _mos_params(w: float, l: float, nf: int, m: int, kind: str):
    if nf < 1 or int(nf) != nf:
        raise DeviceSizeError(f"{kind}: nf must be a positive integer, got {nf}")
    if m < 1 or int(m) != m:
        raise DeviceSizeError(f"{kind}: m must be a positive integer, got {m}")
    if w / nf < MOS_WMIN - 1e-9:
        raise DeviceSizeError(
            f"{kind}: finger width w/nf = {w / nf:.3g} um is below the kit minimum {MOS_WMIN} um")
    if not MOS_LMIN - 1e-9 <= l <= MOS_LMAX:
        raise DeviceSizeError(f"{kind}: l = {l:.3g} um is outside the kit range {MOS_LMIN}..{MOS_LMAX} um")
    wf = w / nf
    ndrain = (nf + 1) // 2
    nsource = (nf + 2) // 2
    return prim.MosParams(
        w=w, l=l, nf=int(nf), m=int(m), mult=1,
        ad=h.Literal(_num(ndrain * wf * DIFF_LEN)),
        As=h.Literal(_num(nsource * wf * DIFF_LEN)),
        pd=h.Literal(_num(2 * ndrain * (wf + DIFF_LEN))),
        ps=h.Literal(_num(2 * nsource * (wf + DIFF_LEN))),
        nrd=h.Literal("0"), nrs=h.Literal("0"),
    )


def nfet(w: float, l: float, nf: int = 1, m: int = 1):
    """sky130_fd_pr__nfet_01v8, total width w (um), length l (um). Ports d g s b."""
    return prim.NMOS_1p8V_STD(_mos_params(w, l, nf, m, "nfet_01v8"))


def pfet(w: float, l: float, nf: int = 1, m: int = 1):
    """sky130_fd_pr__pfet_01v8, total width w (um), length l (um). Ports d g s b."""
    return prim.PMOS_1p8V_STD(_mos_params(w, l, nf, m, "pfet_01v8"))


def mim(w: float, l: float):
    """sky130_fd_pr__cap_mim_m3_1, one plate w x l (um). Ports p (top, capm/met4) n (bottom, met3)."""
    for name, v in (("w", w), ("l", l)):
        if not MIM_MIN - 1e-9 <= v <= MIM_MAX + 1e-9:
            raise DeviceSizeError(
                f"cap_mim_m3_1: {name} = {v:.3g} um is outside the kit range {MIM_MIN}..{MIM_MAX} um")
    return prim.MIM_M3(prim.Sky130MimParams(w=w, l=l))


def mim_cap(w: float, l: float) -> float:
    """Model capacitance (F) of one cap_mim_m3_1 plate."""
    return MIM_CA * (w + MIM_DW) * (l + MIM_DW)


def res(l: float, w: float = 0.35):
    """sky130_fd_pr__res_high_po_<w>, body length l (um). Ports p n b (b = substrate)."""
    if w not in RES_WIDTHS:
        raise DeviceSizeError(f"res_high_po: width {w} um is not one of the kit widths {sorted(RES_WIDTHS)}")
    if l < RES_LMIN - 1e-9:
        raise DeviceSizeError(f"res_high_po: l = {l:.3g} um is below the kit minimum {RES_LMIN} um")
    cls = getattr(prim, RES_WIDTHS[w])
    return cls(prim.Sky130PrecResParams(l=l))


# pfet_01v8 as an accumulation-mode capacitor (gate on the signal, source, drain and n-well on
# VSS; gate 0.6-1.1 V above the well: accumulation). Capacitance per um2 of gate, overlap and
# fringe included, for W = 10 um fingers and L ~ 10 um: ngspice AC of the combined models,
# tt 27 C, averaged over gate 0.65-1.05 V (the triangle's range); 7.54-8.07 fF/um2 across
# it, ss/ff within 0.3 %, -3 % at 125 C, and not moved by the kit's R/C (hh/ll) corners, which
# move a MIM capacitor by +/-11 % (tests/test_devices.py measures it again).
PMOS_CACC = 7.85e-15  # F/um2
PMOS_CACC_W = 10.0     # um, finger width the figure was taken at


def pmos_cap(w: float, l: float) -> float:
    """Capacitance (F) of a pfet_01v8 of total width w, length l (um) in accumulation."""
    return PMOS_CACC * w * l


def mim_square_for(c: float) -> float:
    """Side (um) of a square cap_mim_m3_1 plate with capacitance c (F)."""
    return math.sqrt(c / MIM_CA) - MIM_DW
