"""Waveform measurements on synthetic signals, and the raw-file reader on a real ngspice run."""
import subprocess

import numpy as np
import pytest

from pumpclk import measure, rawfile, spicenet


def square(f=1e6, vmax=1.05, vmin=0.75, duty=0.5, n=10, pts=2000):
    t = np.linspace(0, n / f, n * pts)
    ph = (t * f) % 1
    return t, np.where(ph < duty, vmax, vmin)


def test_oscillation_figures():
    t, y = square(duty=0.4)
    m = measure.oscillation(t, y, None, 1e-6, 0.9)
    assert abs(m["freq"] - 1e6) < 1e3
    assert abs(m["duty"] - 0.4) < 0.01
    assert abs(m["mid"] - 0.9) < 1e-9 and abs(m["vpp"] - 0.3) < 1e-9


def test_not_oscillating_raises():
    t = np.linspace(0, 1e-5, 1000)
    with pytest.raises(measure.MeasureError):
        measure.oscillation(t, np.full_like(t, 0.9), None, 0, 0.9)


def test_time_average_is_not_fooled_by_dense_points():
    t = np.concatenate([np.linspace(0, 1, 11), np.linspace(1.0001, 1.001, 1000), [2.0]])
    y = np.where((t > 1) & (t < 1.0005), 100.0, 1.0)
    assert measure.tavg(t, y, 0, 2) < 1.2  # a 1 ms spike among 2 s
    assert y.mean() > 40  # the naive sample mean is


def test_stress_dwell_filters_spikes_but_not_plateaus():
    t = np.linspace(0, 100e-9, 10001)
    d = np.where((t > 10e-9) & (t < 10.2e-9), 2.5, 1.8) + np.where((t > 50e-9) & (t < 60e-9), 0.3, 0)
    w = {"time": t, "a": d, "b": np.zeros_like(t)}
    devs = [spicenet.FlatDev("x.m1", "sky130_fd_pr__nfet_01v8", {"d": "a", "g": "b", "s": "b", "b": "b"}, {})]
    assert abs(measure.stress(devs, w, dwell=0)["vmax"] - 2.5) < 1e-9
    assert abs(measure.stress(devs, w, dwell=1e-9)["vmax"] - 2.1) < 1e-6
    # from 20 ns on: the spike is before, the plateau is held
    late = measure.stress(devs, w, t_from=20e-9, dwell=0)
    assert abs(late["vmax"] - 2.1) < 1e-9 and late["t"] >= 20e-9
    # the worst of two devices, in both orders (the device named is the one that sets it)
    w["c"] = 0.5 * d
    other = spicenet.FlatDev("x.m2", "sky130_fd_pr__pfet_01v8", {"d": "c", "g": "b", "s": "b", "b": "b"}, {})
    for ds in ([devs[0], other], [other, devs[0]]):
        r = measure.stress(ds, w, dwell=1e-9)
        assert r["device"] == "x.m1" and abs(r["vmax"] - 2.1) < 1e-6


def _rc_run(tmp_path, vectors: str = "v(b) i(v1)"):
    """An RC step response run by ngspice, its raw file tmp_path/out.raw with `vectors`."""
    (tmp_path / "rc.spice").write_text(
        "* rc\nv1 a 0 pulse(0 1 0 1n 1n 1u 2u)\nr1 a b 1k\nc1 b 0 1n\n"
        f".control\ntran 10n 3u\nwrite out.raw {vectors}\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", "rc.spice"], cwd=tmp_path, check=True, capture_output=True)
    return tmp_path / "out.raw"


def test_rawfile_reads_an_ngspice_run(tmp_path):
    _rc_run(tmp_path)
    w = rawfile.read(tmp_path / "out.raw")
    t, vb = w["time"], w["b"]
    i = np.searchsorted(t, 1e-6)
    assert abs(vb[i] - (1 - np.exp(-1))) < 0.02  # one time constant
    assert "i(v1)" in w


def test_ripple_per_period_ignores_drift():
    import numpy as np
    from pumpclk import measure
    f = 1e6
    t = np.linspace(0, 10e-6, 20001)
    saw = 0.02 * ((t * f) % 1.0)          # 20 mV sawtooth per period
    drift = 0.1 * t / 10e-6               # 100 mV slow settling across the window
    assert abs(measure.ripple(t, saw + drift, 2e-6, 10e-6, f) - 0.03) < 2e-3
    # a single cycle with a larger excursion is the worst one
    y = saw.copy()
    y[(t > 5.2e-6) & (t < 5.3e-6)] += 0.05
    assert measure.ripple(t, y, 2e-6, 10e-6, f) > 0.05


def test_run_beyond_its_time_point_bound_is_an_error(tmp_path, monkeypatch):
    """Runs are bounded by a count of time points, never by seconds (sim.max_points)."""
    from pumpclk import sim
    monkeypatch.setattr(sim, "BUILD", tmp_path)
    # a deck that needs ~1e7 time points (1 ms of a 1 GHz sine) where the bound allows 1010
    monkeypatch.setattr(sim, "render", lambda job, t0=0.0, ic=None: (
        "* slow\nv1 a 0 sin(0 1 1g)\nr1 a b 1k\nc1 b 0 1p\n"
        ".control\ntran 1f 1m\necho RESULT done 1\n.endc\n.end\n"))
    monkeypatch.setattr(sim, "max_points", lambda tstop: 1010)
    job = sim.Job("slow", sim.Cond("tt", 27.0, 1.8), {"tstop": 1e-3})
    with pytest.raises(sim.SimError, match="stopped after 1010 time points"):
        sim.run_one(job)
    # run_many records it as a failed run (no figures), goes on with the others, and its caller
    # reports it (sim.failed; flow.run then fails the stage after writing the results)
    res = sim.run_many([job, sim.Job("slow", sim.Cond("ss", 27.0, 1.8), {"tstop": 1e-3})])
    assert [r["_failed"] for r in res] == [True, True]
    assert len(sim.failed(res)) == 2 and "stopped after 1010 time points" in sim.failed(res)[0]
    # the same deck within its bound passes
    monkeypatch.setattr(sim, "render", lambda job, t0=0.0, ic=None: (
        "* quick\nv1 a 0 sin(0 1 1g)\nr1 a b 1k\nc1 b 0 1p\n"
        ".control\ntran 20p 2n\necho RESULT done 1\n.endc\n.end\n"))
    assert sim.run_one(sim.Job("quick", sim.Cond(), {"tstop": 2e-9}))["done"] == 1


@pytest.mark.parametrize("n", [1, 2, 3, 7, 16, 21, 33])
def test_rolling_min_is_the_sliding_window_min(n):
    rng = np.random.default_rng(n)
    y = rng.normal(size=500)
    want = np.lib.stride_tricks.sliding_window_view(y, n).min(axis=1)
    assert np.array_equal(measure.rolling_min(y, n), want)


def _traces(seed, count=300):
    rng = np.random.default_rng(seed)
    for k in range(count):
        n = int(rng.integers(3, 300))
        t = np.cumsum(rng.uniform(0.01e-9, 3e-9, n))
        t -= t[0]
        if k % 3 == 0:
            y = np.abs(rng.normal(1, 0.5, n))
        elif k % 3 == 1:  # plateaus: ties between windows
            y = np.round(np.abs(np.sin(t * rng.uniform(1e8, 5e9))) * 4) / 4
        else:
            y = np.abs(np.sin(t * rng.uniform(1e8, 5e9)) + rng.normal(0, 0.05, n))
        yield t, y, float(rng.choice([0.3e-9, 1e-9, 2e-9]))


@pytest.mark.parametrize("method,seed", [("A", 1), ("B", 2)])
def test_sustained_level_above_a_floor_is_the_whole_searchs_result(method, seed):
    """stress() (method A, measure.sustained_max) and stress_exact() (method B,
    twomethod.sustained_exact) ask only for a level above the worst so far: the answer is the same
    level and time as the search of the whole trace whenever that exceeds the floor, and never above
    the floor otherwise (a trace that cannot win)."""
    from pumpclk import twomethod
    fn = measure.sustained_max if method == "A" else twomethod.sustained_exact
    for t, y, dwell in _traces(seed):
        full = fn(t, y, dwell)
        for fl in (0.0, full[0] * 0.9, full[0] - 1e-12, full[0], full[0] * 1.01):
            got = fn(t, y, dwell, floor=fl)
            if full[0] > fl:
                assert got == full
            else:
                assert got[0] <= fl


def test_rawfile_refuses_a_cut_short_or_empty_file(tmp_path):
    _rc_run(tmp_path)
    whole = (tmp_path / "out.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(whole[:-100])           # its points cut short
    (tmp_path / "head.raw").write_bytes(whole[:whole.index(b"Variables:") + 5])  # inside the header
    (tmp_path / "empty.raw").write_bytes(b"")
    for name in ("cut.raw", "head.raw", "empty.raw"):
        with pytest.raises(ValueError):
            rawfile.read(tmp_path / name)
    assert len(rawfile.read(tmp_path / "out.raw")["time"]) > 10


def test_rawfile_row_at_is_the_vectors_at_that_point(tmp_path):
    _rc_run(tmp_path, "v(a) v(b) i(v1)")
    w = rawfile.read(tmp_path / "out.raw")
    for t in (0.0, 1.234e-6, 2.9e-6, 5e-6):
        i = int(np.searchsorted(w["time"], t, side="right")) - 1
        t0, row = rawfile.row_at(tmp_path / "out.raw", t)
        assert t0 == w["time"][i] and row == {k: float(v[i]) for k, v in w.items()}
    assert rawfile.row_at(tmp_path / "out.raw", -1e-9) == (None, {})
