"""A run continued from another's state (sim.Job.after) is that run: ngspice, the kit's models, a
ring oscillator (fast state) and a capacitor charged through a nonlinear device (slow state),
compared with the uninterrupted run over the continued part; and the comparison is shown to catch a
continuation that restores only part of the state."""
import numpy as np
import pytest

from conftest import CASES
from pumpclk import measure, sim

T_FROM = 6e-9
TSTOP = 12e-9


def _jobs():
    stim = {"kick_pwl": [(0, 0.0), (0.2e-9, 0.0), (0.3e-9, 1.8), (1e-9, 1.8), (1.1e-9, 0.0)],
            "ichg_pwl": [(0, 0.0), (2e-9, 0.0), (2.1e-9, 20e-6), (8e-9, 20e-6), (8.1e-9, -5e-6)]}
    p = {"tstep": 1e-12, "tstop": TSTOP, "tmax": 10e-12}
    whole = sim.Job("restart_ring", sim.Cond(), dict(p), name="whole", stim=stim)
    rest = sim.Job("restart_ring", sim.Cond(), dict(p), name="rest", stim=stim, after=whole, t_from=T_FROM)
    return whole, rest


def _difference(a: dict, b: dict) -> tuple[float, float]:
    """(largest difference of the slow node q after T_FROM, largest shift of the ring's rising edges
    on n1 after T_FROM; a voltage at a fixed time on a 20 V/ns edge would weigh 1 ps as 20 mV)."""
    tg = np.linspace(T_FROM + 0.05e-9, TSTOP, 2000)
    dv = float(np.abs(np.interp(tg, a["time"], a["q"]) - np.interp(tg, b["time"], b["q"])).max())
    ea = measure.crossings(a["time"], a["n1"], 0.9, True)
    eb = measure.crossings(b["time"], b["n1"], 0.9, True)
    ea, eb = ea[ea > T_FROM + 0.05e-9], eb[eb > T_FROM + 0.05e-9]
    assert len(ea) >= 3 and len(ea) == len(eb)
    return dv, float(np.abs(ea - eb).max())


@pytest.fixture(scope="module")
def ring(tmp_path_factory):
    """The uninterrupted run and its continuation, run once for the module."""
    mp = pytest.MonkeyPatch()
    mp.setattr(sim, "BUILD", tmp_path_factory.mktemp("ring"))
    mp.setattr(sim, "BENCHES", CASES)
    whole, rest = _jobs()
    res = sim.run_many([rest, whole])          # listed first, run second: it waits for `whole`
    yield whole, rest, res
    mp.undo()


def test_continued_run_is_the_uninterrupted_run(ring):
    whole, rest, res = ring
    assert res[0]["_t0"] == pytest.approx(T_FROM, abs=10e-12)
    w = sim.waves(whole)
    r = sim.waves(rest)                         # joined to `whole` before T_FROM
    assert r["time"][0] == 0 and np.all(np.diff(r["time"]) > 0)
    dv, dt = _difference(w, r)
    assert dv < 1e-3 and dt < 1e-12, (dv, dt)


def test_comparison_catches_a_partial_state(ring, monkeypatch):
    whole, rest, _ = ring
    monkeypatch.setattr(sim, "BENCHES", CASES)
    full = sim.state_at
    # a planted fault: the continued run restores the ring but not the slow capacitor node q
    monkeypatch.setattr(sim, "state_at", lambda raw, t, skip: (lambda t0, ic: (t0, [x for x in ic if "v(q)" not in x]))(*full(raw, t, skip)))
    partial = sim.Job(rest.bench, rest.cond, dict(rest.params), name="partial", stim=rest.stim, after=whole,
                      t_from=T_FROM)
    sim.run_one(partial)
    dv, _ = _difference(sim.waves(whole), sim.waves(partial))
    assert dv > 10e-3, dv


def test_a_continuation_must_share_the_stimulus_it_continues():
    from pumpclk import benches
    a = benches.PumpBench("a", 10e-6, [(1e-6, 1)], [(0, 5e-6)], [(0, 1e-6)], 2e6)
    b = benches.PumpBench("b", 10e-6, [(1e-6, 1)], [(0, 5e-6), (4e-6, 0.0)], [(0, 1e-6)], 2e6)
    assert benches.same_until(a.stim(1.8), b.stim(1.8), 4e-6)
    assert not benches.same_until(a.stim(1.8), b.stim(1.8), 4.5e-6)


@pytest.mark.parametrize("form", ["ci", "signoff"])
def test_every_continued_pump_bench_is_its_parent_up_to_where_it_continues(form):
    from pumpclk import benches
    bl = {b.name: b for b in benches.pump_benches(form)}
    cont = [b for b in bl.values() if b.after]
    assert {b.name for b in cont} >= {"200k", "toggle", "tune"}
    for b in cont:
        p = bl[b.after]
        assert p.after is None and 0 < b.t_from <= p.tstop < b.tstop
        for vdd in (1.62, 1.98):
            assert benches.same_until(p.stim(vdd), b.stim(vdd), b.t_from), b.name
            # and they part right after: a continuation that does not continue is a plain copy
            assert not benches.same_until(p.stim(vdd), b.stim(vdd), b.t_from + 3e-9), b.name


def test_a_continued_runs_stop_time_is_the_one_its_windows_end_at(monkeypatch):
    """The deck's tran stop time and the second measurement's window end are the same string: a
    window that ended past the run's last point lost that point in ngspice's meas. A MIN, MAX or PP
    window that ends at the stop ends PAST_STOP beyond it instead (ngspice leaves the last point out
    of those at TO = stop exactly; tests/test_twomethod.py), and no window ends later."""
    import re
    from pumpclk import benches, sim, twomethod
    from pumpclk.sim import Cond
    monkeypatch.setattr(sim, "BENCHES", sim.ROOT / "benches")  # the module's ring fixture points elsewhere
    nl = benches.Netlists("build/netlist/pump.spice")
    bl = {b.name: b for b in benches.pump_benches("ci")}
    parent = bl["start"].job(nl, Cond("ss", 125, 1.62))
    for name in ("200k", "200k_5u", "tune", "toggle"):
        j = bl[name].job(nl, Cond("ss", 125, 1.62), after=parent)
        t0 = 13.9986372542537e-6 if name != "toggle" else 8.99871234567e-6  # a state a little before t_from
        deck = sim.render(j, t0, [])
        stop = re.search(r"^tran \S+ (\S+)", deck, re.M).group(1)
        ends = {e for e in re.findall(r"(?:AVG|INTEG) .*TO=(\S+)", deck) if not e.startswith("$")}  # numbers
        if name != "tune":  # the tuning bench's windows end at vectors (the clock's crossings)
            assert stop in ends, (name, stop, sorted(ends)[-3:])
        assert all(float(e) <= float(stop) for e in ends), name
        past = f"{float(stop) + twomethod.PAST_STOP:.12g}"
        ext = {e for e in re.findall(r"(?:MIN|MAX|PP) .*TO=(\S+)", deck) if not e.startswith("$")}
        assert all(float(e) < float(stop) or e == past for e in ext), (name, sorted(ext)[-3:])
        if name in ("200k", "200k_5u"):
            assert past in ext, name


def test_only_runs_at_the_200khz_setting_take_the_longer_step_limit():
    """TMAX_SLOW only where the run's own part goes at the 200 kHz setting or below: the 200 kHz
    benches continuing the start-up, their cold start, the trim's 200 kHz run; never a run with a
    2 MHz (or the tuning range's top) part."""
    from pumpclk import benches, trim
    from pumpclk.sim import Cond
    nl = benches.Netlists("build/netlist/pump.spice")
    bl = {b.name: b for b in benches.pump_benches("signoff")}
    parent = bl["start"].job(nl, Cond())
    want = {"start": False, "load": False, "toggle": False, "tune": False, "200k": True, "200k_5u": True,
            "200k_cold": True}
    for name, expect in want.items():
        b = bl[name]
        j = b.job(nl, Cond(), after=parent if b.after else None)
        assert (j.params["tmax"] == benches.TMAX_SLOW) == expect, name
        assert (j.weight < 1) == expect, name
    assert trim.clk_job(nl, Cond(), 40, after=parent, f200=True).params["tmax"] == benches.TMAX_SLOW
    assert trim.clk_job(nl, Cond(), 40).params["tmax"] == benches.TMAX
    # a 200 kHz bench run from time zero (not continued) has its 2 MHz start-up: the short limit
    assert bl["200k"].job(nl, Cond()).params["tmax"] == benches.TMAX


def test_failed_run_fails_the_runs_continuing_it_and_not_the_others(tmp_path, monkeypatch):
    from pumpclk import sim
    monkeypatch.setattr(sim, "BUILD", tmp_path)

    def fake_run(job):
        if job.name == "bad":
            raise sim.SimError("bad run")
        return {"ok": 1.0}
    monkeypatch.setattr(sim, "run_one", fake_run)
    bad = sim.Job("b", sim.Cond(), {"tstop": 1e-6}, name="bad")
    kid = sim.Job("b", sim.Cond(), {"tstop": 2e-6}, name="kid", after=bad, t_from=0.5e-6)
    other = sim.Job("b", sim.Cond("ss"), {"tstop": 1e-6}, name="other")
    res = sim.run_many([bad, kid, other])
    assert res[0]["_failed"] and res[1]["_failed"] and "continues failed" in res[1]["error"]
    assert res[2] == {"ok": 1.0}
    assert len(sim.failed(res)) == 2


def test_reuse_only_when_asked_and_the_deck_is_the_same(tmp_path, monkeypatch):
    from pumpclk import sim
    d = tmp_path / "run"
    d.mkdir()
    (d / "deck.spice").write_text("deck A")
    (d / "out.raw").write_text("x")
    (d / "ngspice.log").write_text("RESULT done 1\n")
    job = sim.Job("b", sim.Cond(), {"netlist": str(tmp_path / "none.spice")})
    monkeypatch.delenv("PUMPCLK_REUSE", raising=False)
    assert not sim._reusable(d, "deck A", job)
    monkeypatch.setenv("PUMPCLK_REUSE", "1")
    assert sim._reusable(d, "deck A", job)
    assert not sim._reusable(d, "deck B", job)
    net = tmp_path / "net.spice"
    net.write_text("*")  # a netlist written after the run: not reused
    import os
    st = (d / "ngspice.log").stat().st_mtime
    os.utime(net, (st + 10, st + 10))
    assert not sim._reusable(d, "deck A", sim.Job("b", sim.Cond(), {"netlist": str(net)}))


def test_a_crash_other_than_the_simulators_is_a_failed_run_with_its_cause(tmp_path, monkeypatch, capsys):
    """A run whose measurement raises something else than SimError (a raw file cut short, memory
    exhausted, a measurement bug) fails that run and those continuing it, named with the error's
    type; the batch goes on and its caller fails the stage (flow.run: failures)."""
    from pumpclk import sim
    monkeypatch.setattr(sim, "BUILD", tmp_path)
    monkeypatch.setattr(sim, "run_one", lambda job: {"ok": 1.0})

    def meas(job, res):
        if job.name == "bad":
            raise MemoryError("Unable to allocate 300. MiB")
        if job.name == "worse":
            raise ValueError("raw file ends before its 10 points")
        return {"v": 2.0}
    bad = sim.Job("b", sim.Cond(), {"tstop": 1e-6}, name="bad")
    kid = sim.Job("b", sim.Cond(), {"tstop": 2e-6}, name="kid", after=bad, t_from=0.5e-6)
    worse = sim.Job("b", sim.Cond("ff"), {"tstop": 1e-6}, name="worse")
    other = sim.Job("b", sim.Cond("ss"), {"tstop": 1e-6}, name="other")
    res = sim.run_many([bad, kid, worse, other], meas)
    assert res[0]["_failed"] and res[0]["error"].startswith("MemoryError: Unable to allocate")
    assert res[1]["_failed"] and "continues failed" in res[1]["error"]
    assert res[2]["_failed"] and res[2]["error"].startswith("ValueError: raw file ends")
    assert res[3]["v"] == 2.0 and not res[3].get("_failed")
    assert len(sim.failed(res)) == 3
    assert "Traceback" in capsys.readouterr().err
