"""Design equations as code.

Everything the generators need is computed here from the brief's targets and a handful of
design choices, each with its reason. `python -m pumpclk sizing` writes build/sizing.json.

Oscillator (the waveform-generator paper, section II):
  Vmax/Vmin = VDD/2 +/- IB3*R_eff           (symmetry stage, 2:1 mirror)
  Vpp       = 2*IB3*R_eff
  slope     = k*IB4/C_eff                   (gm-C integrator; k: switched fraction)
  f         = 1 / (2*Vpp*C_eff*(1 + IB4/i_k)/IB4 + 4*t_loop) -> IB4/(2*CL*Vpp) without parasitics
R_eff is the resistance between VSQ and an ideal VDD/2: the resistor R plus the Thevenin
resistance R_div/2 of the on-chip divider that makes VDD/2 (the current IB3 flows into it too).

Doubler (two-phase cross-coupled, ideal output 2*VDD):
  R_out     = 1/(2*f*Cfly)                  (two half-cycles deliver per period)
  ripple    ~ I_load/(2*f*(Cout + Cfly))    (one flying cap stays on the output each half)
"""
from __future__ import annotations

import json
import math
from dataclasses import asdict, dataclass, field

from . import devices


class SizingError(ValueError):
    """A set of targets or choices that no circuit of this topology can meet."""


# res_high_po, combined model, tt 27 C: R = slope*l + heads (fit of l = 10 and 100 um)
RES_FIT = {0.35: (994.9, 964.0), 0.69: (471.0, 525.0), 1.41: (230.0, 281.0)}


def res_length(r: float, w: float) -> float:
    """Body length (um) of a res_high_po of width w giving r ohms (tt, 27 C)."""
    slope, heads = RES_FIT[w]
    l = (r - heads) / slope
    if l < devices.RES_LMIN:
        raise SizingError(f"res_high_po_{w}: {r:.4g} ohm needs l = {l:.3g} um, below the kit minimum "
                          f"{devices.RES_LMIN} um")
    return round(l, 2)


def res_value(l: float, w: float) -> float:
    slope, heads = RES_FIT[w]
    return slope * l + heads


@dataclass(frozen=True)
class Targets:
    """The brief's figures (limits in force live in specs/pump.yaml)."""
    vdd: float = 1.8
    vdd_min: float = 1.62
    f_nom: float = 2.0e6
    f_min: float = 200e3
    iload: float = 5e-6
    ripple: float = 0.05
    vout_min: float = 3.2
    i_active: float = 150e-6
    area: float = 0.03e-6  # m2


@dataclass(frozen=True)
class Choices:
    """Design choices, each with its reason."""
    # Square-wave amplitude: small enough that both comparator inputs stay above an NMOS
    # pair's Vgs + tail headroom at VDD = 1.62 V (VDD/2 - Vpp/2 >= 0.66 V), large enough
    # against comparator offset and delay.
    vpp: float = 0.30
    # IB3: the symmetry stage's current; IB3*R sets Vpp. 1 uA keeps the divider current low
    # (R_th must be small against R) and the mirror devices in strong inversion (matching).
    ib3: float = 1.0e-6
    # Integrator drive at the switching threshold: IB3*R across the gm-C pair must switch it
    # fully (> ~3 n Ut at 125 C); the rest of IB3*R_eff drops on the divider.
    v_int: float = 0.13
    # Integrator capacitor: large against the ~0.2 pF of parasitics on VTRI, small enough
    # that IB4 at 2 MHz stays a few uA. Made of pfet_01v8 in accumulation (gate VTRI, well
    # VSS), not MIM: f ~ 1/(R*C) and the kit's R/C corners move res_high_po by +/-14 % and the
    # MIM by +/-11 % together (hh/ll), which took the untrimmed clock to -28 % (1.45 MHz after
    # extraction at hh/125 C/1.62 V against the 1.5 MHz floor). The gate oxide does not follow
    # the R/C corners, varies < 0.3 % over the MOS corners, and falls ~3 % at 125 C, which
    # offsets a little of res_high_po's positive temperature coefficient (Vpp +7 % at 125 C).
    # It also frees one MIM slot of the array for the output capacitor. Fingers W = 10 um
    # (the width PMOS_CACC was taken at); L from the capacitance.
    cl_target: float = 1.6e-12
    # MOS capacitance under the flying caps' MIM: pfet_01v8 in accumulation, gate on the top node
    # T, source/drain/n-well on the driven plate P (the oxide sees VDD in steady state). The most
    # that fits the doubler's column of silicon under the flying caps within the 0.03 mm2 outline
    # is 24 per side of W = 16 um (4 fingers of 4 um), L = 4 um (~12 pF a side: a block 84 um wide,
    # outline 254.15 x 117.75 um; 26, wider fingers or longer gates, or plates moved from the
    # output to the flying caps, push it past 0.03 mm2). Not used (n_mosf = 0): it raised the
    # schematic VOUT at 1.62 V by 54-56 mV (still below 3.2 V), but put 2.42 V on the MOS gate
    # oxide at a re-enable (T still charged, P held low) and grew the deep n-well with the block
    # (disabled current 10.6 nA at ss/125 C/1.62 V); specs/unmet.yaml (vout) has the attempts.
    n_mosf: int = 0
    mosc_w: float = 16.0
    mosc_l: float = 4.0
    mosc_nf: int = 4
    cl_w: float = 10.0
    cl_nf: int = 2
    # Parasitic capacitance on VTRI: gates of STG1's M2 and the clock comparator's MC2
    # (2 x 10 um2 x 8.5 fF/um2), drains of M8/M10, wiring.
    cl_par: float = 0.16e-12
    # The integrator pair (W/L = 10/1) is in weak inversion at the 200 kHz setting and
    # approaches moderate inversion at a few uA: its output current at +/- IB3*R falls
    # below IB4 as C_eff*(1 + IB4/i_k). Fitted to bench wfg_ib4 (pump context), tt 27 C.
    i_k: float = 23e-6
    # Comparator loop delay (STG1 + STG2 + STG3 settling): the triangle overshoots the
    # thresholds by slope*t_loop at each end. From bench wfg_osc, tt 27 C.
    t_loop: float = 8e-9
    # Layout parasitics, back-annotated from the extracted pump (R+C, tt 27 C 1.8 V) with CL as
    # a MOS capacitor: bench pump_start at ITUNE = 2.766 uA gave 1.924 MHz and pump_200k at
    # 0.2165 uA gave 194.0 kHz, against 2.000 MHz and 200.0 kHz of the equation without them.
    # Solving both for the two terms: c_wire = 53 fF on VTRI (its wiring, and the MOS CL's
    # excess over the C_acc*W*L estimate, which the schematic benches share) and t_wire = 11.7 ns
    # per threshold crossing (wiring on VSQ and on the comparator outputs o1/X, charged by uA
    # currents). Used for the nominal ITUNE (f_for(..., layout=True)); the schematic benches are
    # held against the equation without them.
    c_wire: float = 53e-15
    t_wire: float = 11.7e-9
    # The trim DAC's gain G = IB4/ITUNE at the mid code is 4.2 % higher at the 200 kHz ITUNE than at
    # the 2 MHz one (its mirrors in weak inversion: at ~2 nA a unit, the diodes' and the outputs'
    # drain voltages differ more): trimdac_dc at tt 27 C 1.8 V gave 1.0568 at 0.223 uA against 1.0146
    # at 2.91 uA (ss/125 C/1.62 V 1.0394x, ff/-40 C/1.98 V 1.0475x). The 200 kHz ITUNE is set lower by
    # it, so that the two settings stay 10:1 in frequency whatever code a part is trimmed to; with the
    # 1:1 setting, the 200 kHz clock at the 2 MHz trim code was +3.3..+5.4 % after extraction
    # (tests/test_sizing.py simulates the DAC again and holds this figure).
    dac_gain_200k: float = 1.0416
    # Bias ratios inside the wfg, from IB3
    ib1_ratio: int = 8  # STG1 tail: speed of the comparator (its output o1 and X carry wiring)
    ib2_ratio: int = 8  # STG2 load
    # Doubler: drop budget of the 5 uA load on R_out, and ripple target with margin for the
    # untrimmed frequency spread (slowest corner ~15 % below nominal)
    vdrop_rout: float = 0.10
    ripple_design: float = 0.035
    mim_unit: float = 28.0  # um, side of one MIM plate (kit max 30)
    # Plates in the MIM array over the circuits: 4 rows x 8 columns at a ~28.8 um pitch is
    # 0.0266 mm2 of the 0.03 mm2 budget, the rest is the array's edge and the global channel
    mim_plates: int = 32
    iref: float = 1.0e-6


@dataclass
class Sizing:
    targets: Targets = field(default_factory=Targets)
    choices: Choices = field(default_factory=Choices)

    def __post_init__(self):
        t, c = self.targets, self.choices
        if c.vpp <= 0 or c.ib3 <= 0 or c.cl_target <= 0:
            raise SizingError("vpp, ib3 and cl_target must be positive")
        if c.vpp / 2 >= t.vdd_min / 2 - 0.55:
            raise SizingError(f"Vpp = {c.vpp} V leaves the comparator inputs below VDD/2 - Vpp/2 = "
                              f"{t.vdd_min / 2 - c.vpp / 2:.2f} V at VDD = {t.vdd_min} V; an NMOS pair "
                              f"needs >= 0.6 V")
        if not 0 < c.v_int < c.vpp / 2:
            raise SizingError("v_int (IB3*R) must be positive and below Vpp/2")
        # --- oscillator ---
        self.r_eff = c.vpp / (2 * c.ib3)
        self.r = c.v_int / c.ib3
        self.r_th = self.r_eff - self.r
        self.rdiv = 2 * self.r_th  # each leg of the VDD/2 divider
        self.idiv = t.vdd / (2 * self.rdiv)
        # CL: pfet_01v8 in accumulation, nf fingers of cl_w, length from the capacitance
        self.cl_w = c.cl_w * c.cl_nf
        self.cl_nf = c.cl_nf
        self.cl_l = round(c.cl_target / (devices.PMOS_CACC * self.cl_w), 1)
        if not devices.MOS_LMIN <= self.cl_l <= devices.MOS_LMAX:
            raise SizingError(f"CL = {c.cl_target:.3g} F needs L = {self.cl_l} um at W = {self.cl_w} um, outside "
                              f"the kit's {devices.MOS_LMIN}..{devices.MOS_LMAX} um")
        self.cl = devices.pmos_cap(self.cl_w, self.cl_l)
        # the nominal settings are for the laid-out block (layout parasitics included)
        self.ib4_2mhz = self.ib4_for(t.f_nom, layout=True)
        self.ib4_200khz = self.ib4_for(t.f_min, layout=True)
        self.ib1 = c.ib1_ratio * c.ib3
        self.ib2 = c.ib2_ratio * c.ib3
        # --- doubler ---
        cfly_min = t.iload / (2 * t.f_nom * c.vdrop_rout)
        unit = devices.mim_cap(c.mim_unit, c.mim_unit)
        self.mim_unit_c = unit
        self.n_fly = math.ceil(cfly_min / unit)
        self.cfly = self.n_fly * unit
        cout_min = t.iload / (2 * t.f_nom * c.ripple_design) - self.cfly
        n_out_min = max(1, math.ceil(cout_min / unit))
        if 2 * self.n_fly + n_out_min > c.mim_plates:
            raise SizingError(f"{2 * self.n_fly} flying + {n_out_min} output plates of {c.mim_unit} um do not fit "
                              f"the {c.mim_plates}-plate MIM array (area)")
        # the plates left in the array go to the output capacitor (ripple, VOUT at slow corners)
        self.n_out = c.mim_plates - 2 * self.n_fly
        self.cout = self.n_out * unit
        self.rout = 1 / (2 * t.f_nom * self.cfly)
        # MOS capacitance added to each flying cap (accumulation, C_acc of devices.py)
        self.n_mosf = c.n_mosf
        self.cfly_mos = c.n_mosf * devices.pmos_cap(c.mosc_w, c.mosc_l)
        self.cfly_total = self.cfly + self.cfly_mos
        self.rout_total = 1 / (2 * t.f_nom * self.cfly_total)
        self.ripple_est = t.iload / (2 * t.f_nom * (self.cout + self.cfly))
        # MIM area (plates only, model area incl. dw)
        self.mim_area_um2 = (2 * self.n_fly + self.n_out) * (c.mim_unit ** 2)
        # --- bias pins ---
        self.iref = c.iref
        # the trim DAC (blocks/trimdac.py): IB4 = ITUNE x (N0 + code)/N_D, 1 at the mid code
        from .blocks.trimdac import TrimdacParams, units
        tp = TrimdacParams()
        self.trim_bits = tp.bits
        self.trim_n0, self.trim_nd = units(tp)
        self.trim_mid = 2 ** (tp.bits - 1)
        self.trim_gain_min = self.trim_n0 / self.trim_nd
        self.trim_gain_max = (self.trim_n0 + 2 ** tp.bits - 1) / self.trim_nd
        self.trim_step_max = 1 / self.trim_n0  # relative step at code 0 (the coarsest)
        self.itune_2mhz = self.ib4_2mhz  # IB4 = ITUNE at the mid code (the untrimmed setting)
        self.itune_200khz = self.ib4_200khz / c.dac_gain_200k  # the DAC's gain rises at low current
        # resistor geometries
        self.r_w = 0.35
        self.r_segments = 4
        self.r_seg_l = res_length(self.r / self.r_segments, self.r_w)
        self.rdiv_w = 0.69
        self.rdiv_segments = 2
        self.rdiv_seg_l = res_length(self.rdiv / self.rdiv_segments, self.rdiv_w)

    def _c_over_k(self, ib4: float, layout: bool = False) -> float:
        c = self.choices
        return (self.cl + c.cl_par + (c.c_wire if layout else 0.0)) * (1 + ib4 / c.i_k)

    def _t_loop(self, layout: bool) -> float:
        c = self.choices
        return c.t_loop + (c.t_wire if layout else 0.0)

    def f_for(self, ib4: float, layout: bool = False) -> float:
        """Clock frequency (Hz) from IB4 (A):
        1/f = 2*Vpp*C_eff*(1 + IB4/i_k)/IB4 + 4*t_loop, C_eff = CL + C_par (+ C_wire)."""
        if ib4 <= 0:
            raise SizingError(f"IB4 must be positive, got {ib4}")
        c = self.choices
        return 1 / (2 * c.vpp * self._c_over_k(ib4, layout) / ib4 + 4 * self._t_loop(layout))

    def ib4_for(self, f: float, layout: bool = False) -> float:
        """IB4 (A) for clock frequency f (Hz): the inverse of f_for."""
        c = self.choices
        t_ramp = 1 / f - 4 * self._t_loop(layout) if f > 0 else -1
        if f <= 0 or t_ramp <= 0:
            raise SizingError(f"f = {f:.3g} Hz is beyond what the comparator loop delay "
                              f"({self._t_loop(layout):.2g} s) allows")
        # t_ramp = 2*Vpp*C*(1/IB4 + 1/i_k)  ->  IB4 = 1/(t_ramp/(2*Vpp*C) - 1/i_k)
        cc = self.cl + c.cl_par + (c.c_wire if layout else 0.0)
        a = t_ramp / (2 * c.vpp * cc) - 1 / c.i_k
        if a <= 0:
            raise SizingError(f"f = {f:.3g} Hz needs more integrator current than the pair can switch "
                              f"(IB4 -> i_k = {c.i_k:.2g} A)")
        return 1 / a

    def f_ideal(self, ib4: float, vpp: float | None = None) -> float:
        """The paper's relation without parasitics or loop delay: IB4/(2*CL*Vpp)."""
        return ib4 / (2 * self.cl * (vpp if vpp is not None else self.choices.vpp))

    def as_dict(self) -> dict:
        d = {k: v for k, v in self.__dict__.items() if k not in ("targets", "choices")}
        d["ib3"] = self.choices.ib3
        d["vpp"] = self.choices.vpp
        d["targets"] = asdict(self.targets)
        d["choices"] = asdict(self.choices)
        return d

    def write(self, path) -> None:
        with open(path, "w") as f:
            json.dump(self.as_dict(), f, indent=2, sort_keys=True)
            f.write("\n")


def default() -> Sizing:
    return Sizing()
