"""The kit's limits are enforced with a message that says why."""
import pytest

from pumpclk import devices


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


def test_mim_capacitance_model():
    # 2 fF/um2 on (w + 0.15)(l + 0.15), the kit's model
    assert abs(devices.mim_cap(28, 28) - 2e-15 * 28.15 ** 2) < 1e-18
    assert abs(devices.mim_cap(devices.mim_square_for(1e-12), devices.mim_square_for(1e-12)) - 1e-12) < 1e-18


def _acc_cap(tmp_path, corner: str, temp: float, vg: float, w: float, l: float, nf: int) -> float:
    """Small-signal gate capacitance (F) of a pfet_01v8 with S/D/well on 0 V, from ngspice AC."""
    import subprocess
    from pumpclk.sim import lib, write_spiceinit
    write_spiceinit(tmp_path)
    (tmp_path / "c.spice").write_text(
        f"* acc cap\n.lib {lib()} {corner}\n.temp {temp}\nvg g 0 dc {vg} ac 1\n"
        f"xc 0 g 0 0 sky130_fd_pr__pfet_01v8 w={w} l={l} nf={nf}\n"
        ".control\nac lin 1 1e6 1e6\nlet c = -imag(i(vg))/(2*pi*1e6)\necho R $&c\n.endc\n.end\n")
    p = subprocess.run(["ngspice", "-b", "c.spice"], cwd=tmp_path, capture_output=True, text=True, check=True)
    return float(next(ln.split()[1] for ln in p.stdout.splitlines() if ln.startswith("R ")))


def test_accumulation_cap_per_um2_matches_the_model(tmp_path):
    from pumpclk import sizing
    s = sizing.default()
    # average over the triangle's range at tt 27 C: within 3 % of the figure the sizing uses
    vals = [_acc_cap(tmp_path, "tt", 27, v, s.cl_w, s.cl_l, s.cl_nf) for v in (0.65, 0.85, 1.05)]
    c = sum(vals) / len(vals)
    assert abs(c / s.cl - 1) < 0.03, (c, s.cl)
    # the reason it replaced a MIM CL: the kit's high-R/high-C corner does not move it
    hh = _acc_cap(tmp_path, "hh", 27, 0.85, s.cl_w, s.cl_l, s.cl_nf)
    assert abs(hh / vals[1] - 1) < 0.005
