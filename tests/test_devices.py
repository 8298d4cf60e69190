"""The kit's limits are enforced with a message that says why; the capacitors' models against the
kit (its parameter files read here, and ngspice runs of its models)."""
import re
from pathlib import Path

import pytest

from kitsim import drawn, run
from pumpclk import devices, sim


@pytest.mark.parametrize("fn,args,msg", [
    (devices.nfet, (0.3, 0.5), "below the kit minimum"),
    (devices.pfet, (2, 0.1), "outside the kit range"),
    (devices.nfet, (1, 0.5, 3), "finger width"),
    (devices.nfet, (1, 0.5, 0), "nf must be"),
    (devices.mim, (40, 10), "outside the kit range"),
    (devices.mim, (1, 10), "outside the kit range"),
    (devices.res, (0.2,), "below the kit minimum"),
    (devices.res, (10, 0.5), "not one of the kit widths"),
])
def test_refused(fn, args, msg):
    with pytest.raises(devices.DeviceSizeError, match=msg):
        fn(*args)


MIM_PLATES = [(2.0, 2.0), (2.0, 30.0), (7.5, 13.0), (28.0, 28.0), (30.0, 30.0)]
CL_BIAS = (0.65, 0.85, 1.05)  # V on VTRI: the triangle's range
F_AC = 1e6


def _kit_param_file(kind: str) -> Path:
    """The parameter file the combined library's tt section includes for `kind` (cap, res)."""
    lib = sim.lib()
    tt = re.search(r"^\.lib tt\b(.*?)^\.endl", lib.read_text(), re.M | re.S).group(1)
    inc = re.search(rf"^\.include (\S*parameters_{kind}_\w+\.spice)", tt, re.M).group(1)
    return lib.parent / inc


def _kit_value(text: str, name: str) -> float:
    """A parameter of the kit's file at its nominal value: `.param name = {a+corner_factor*b} + mc`,
    corner_factor = 1 in the tt section."""
    m = re.search(rf"^\.param {name} = \{{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}}", text, re.M)
    assert m, f"{name} not found in the kit's parameter file"
    return float(m.group(1)) + float(m.group(2))


def test_mim_model_is_the_kits():
    """devices.mim_cap against a hand value from the kit's own files: the area coefficient and the
    edge extension of cap_mim_m3_1 read from the parameter file the tt section includes, and the
    model's form C = ca*(w + dw)*(l + dw) read from models_capacitors.spice."""
    params = _kit_param_file("cap").read_text()
    ca = _kit_value(params, "sw_cap_mim_ca")  # F/um2
    dw = _kit_value(params, "sw_cap_mim_dw") * 1e6  # m -> um
    model = (sim.lib().parent / "continuous" / "models_capacitors.spice").read_text()
    sub = re.search(r"\.subckt\s+sky130_fd_pr__cap_mim_m3_1 .*?\.ends", model, re.S).group(0)
    assert "wc = {w+sw_cap_mim_dw*1e6}" in sub and "lc = {l+sw_cap_mim_dw*1e6}" in sub
    assert "carea = {sw_cap_mim_ca*wc*lc*" in sub and re.search(r"^c1 c0\s+c1 c = \{carea\}", sub, re.M)
    for w, l in MIM_PLATES:
        assert devices.mim_cap(w, l) == pytest.approx(ca * (w + dw) * (l + dw), rel=1e-9, abs=0), (w, l)


@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    """One tt/27 C run: CL as the wfg generator draws it, its gate at three points of the triangle's
    range, and lone cap_mim_m3_1 plates of several shapes (one of mim_square_for(1 pF)), by AC."""
    side = devices.mim_square_for(1e-12)
    plates = MIM_PLATES + [(side, side)]
    body = ["vss VSS 0 0", f"vtri VTRI 0 dc {CL_BIAS[0]} ac 1"] + _drawn_cl()
    for j, (w, l) in enumerate(plates):
        body += [f"vc{j} c{j} 0 dc 0 ac 1", f"xc{j} c{j} 0 sky130_fd_pr__cap_mim_m3_1 w={w:.6f} l={l:.6f}"]
    ctl = []
    for j, v in enumerate(CL_BIAS):
        ctl += [f"alter vtri dc = {v}", f"ac lin 1 {F_AC} {F_AC}",
                f"let cl{j} = abs(imag(i(vtri)))/(2*pi*{F_AC})", f"echo KIT cl{j} $&cl{j}"]
    ctl += [f"let mim{j} = abs(imag(i(vc{j})))/(2*pi*{F_AC})\necho KIT mim{j} $&mim{j}" for j in range(len(plates))]
    got = run(tmp_path_factory.mktemp("devices_tt"), "\n".join(body), "\n".join(ctl))
    return plates, got


def _drawn_cl() -> list[str]:
    from pumpclk.blocks.wfg import wfg
    cl = drawn(wfg(), lambda i: i.name == "xCL")
    assert len(cl) == 1 and " VTRI " in cl[0], "CL (gate on VTRI) is not in the wfg netlist"
    return cl


def test_mim_plates_against_ngspice(tt):
    """cap_mim_m3_1 plates of several shapes, AC on the kit's model, against devices.mim_cap: within
    0.1 % (an ideal capacitor in the model; 6 digits printed). The edge extension left out is 16 %
    off on the 2 x 2 um plate, 1.1 % on 28 x 28; and a square plate of mim_square_for(1 pF) is 1 pF."""
    plates, k = tt
    for j, (w, l) in enumerate(plates):
        assert devices.mim_cap(w, l) == pytest.approx(k[f"mim{j}"], rel=1e-3, abs=0), (w, l, k[f"mim{j}"])
    assert k[f"mim{len(plates) - 1}"] == pytest.approx(1e-12, rel=1e-3, abs=0)


def test_accumulation_cap_of_the_drawn_cl_matches_the_model(tt, tmp_path):
    """CL as the wfg generator draws it (pfet_01v8, source, drain and well on VSS), AC on the kit's
    model, averaged over the triangle's range at tt 27 C: within 3 % of sizing's CL (PMOS_CACC*W*L;
    7.54-8.07 fF/um2 across the range, 0.4 % above it here). A width counted per finger instead of
    in total, or the capacitance per um2 doubled, puts sizing's CL a factor 2 off the kit's."""
    from pumpclk import sizing
    s = sizing.default()
    _, k = tt
    vals = [k[f"cl{j}"] for j in range(len(CL_BIAS))]
    c = sum(vals) / len(vals)
    assert abs(c / s.cl - 1) < 0.03, (c, s.cl)
    # the reason it replaced a MIM CL: the kit's high-R/high-C corner does not move it
    hh = run(tmp_path, "\n".join(["vss VSS 0 0", f"vtri VTRI 0 dc {CL_BIAS[1]} ac 1"] + _drawn_cl()),
             f"ac lin 1 {F_AC} {F_AC}\nlet c = abs(imag(i(vtri)))/(2*pi*{F_AC})\necho KIT c $&c", corner="hh")
    assert abs(hh["c"] / vals[1] - 1) < 0.005
