"""Where the time goes: the simulator's own CPU seconds per run (sim.ngspice), summed per bench by
benches.run_plans and kept by flow.run in results['meta'][label]['benches']."""
import json
import os
import stat
import sys
import time

import pytest

from pumpclk import benches, flow, sim


def _fake_ngspice(tmp_path, body: str):
    """An `ngspice` on PATH that runs `body` (Python) and exits with status 3."""
    exe = tmp_path / "bin" / "ngspice"
    exe.parent.mkdir()
    exe.write_text(f"#!{sys.executable}\nimport sys, time\n{body}\nprint('RESULT done 1')\nsys.exit(3)\n")
    exe.chmod(exe.stat().st_mode | stat.S_IEXEC)
    return str(exe.parent)


@pytest.mark.parametrize("busy", [True, False])
def test_ngspice_gives_the_childs_own_cpu_seconds_not_its_wall_time(tmp_path, monkeypatch, busy):
    spin = 0.3
    body = (f"t = time.process_time()\nwhile time.process_time() - t < {spin}: pass" if busy
            else f"time.sleep({spin})")
    monkeypatch.setenv("PATH", _fake_ngspice(tmp_path, body) + os.pathsep + os.environ["PATH"])
    (tmp_path / "run").mkdir()
    t0 = time.time()
    rc, cpu = sim.ngspice(tmp_path / "run", "deck.spice")
    wall = time.time() - t0
    assert rc == 3 and "RESULT done" in (tmp_path / "run" / "ngspice.log").read_text()
    assert cpu <= wall
    if busy:
        assert cpu >= spin
    else:  # sleeping costs no CPU: only the interpreter's start-up, well under the time slept
        assert wall >= spin and cpu < wall - spin / 2


def _runs(n, sec, cpu, meas):
    return [{"_seconds": sec, "_cpu_seconds": cpu, "_measure_seconds": meas, "_dir": "x", "vout": 3.0 + i}
            for i in range(n)]


def test_run_plans_sums_each_benchs_runs_and_seconds(monkeypatch):
    a = benches.Plan([(object(), "pump_start", f"c{i}") for i in range(3)], None)
    b = benches.Plan([(object(), "pump_mc", "c/mc1"), (object(), "pump_start", "c9")], None)
    fake = _runs(3, 10.0, 8.0, 1.0) + _runs(1, 40.0, 35.5, 2.5) + _runs(1, 12.0, 9.0, 1.5)
    monkeypatch.setattr(benches, "run_many", lambda jobs, measure, label="": fake[:len(jobs)])
    timing: dict = {}
    outs = benches.run_plans([a, b], timing=timing)
    assert timing == {"pump_start": {"runs": 4, "sim_seconds": 3 * 10.0 + 12.0, "cpu_seconds": 3 * 8.0 + 9.0,
                                     "measure_seconds": 3 * 1.0 + 1.5},
                      "pump_mc": {"runs": 1, "sim_seconds": 40.0, "cpu_seconds": 35.5, "measure_seconds": 2.5}}
    # the figures keep no timing keys
    assert outs[0]["pump_start"]["c0"] == {"vout": 3.0} and outs[1]["pump_mc"]["c/mc1"] == {"vout": 3.0}


def test_flow_run_keeps_the_times_and_runs_the_pump_mismatch_seeds_as_pump_mc(tmp_path, monkeypatch):
    sp = {"rows": [], "conditions": {"x": {"form": "signoff", "points": [["tt", 27, 1.8], ["ss", 125, 1.62]],
                                           "mc_post": {"corner": "tt", "temp": 27, "vdd": 1.8, "first_seed": 3,
                                                       "runs": 2}}}}
    monkeypatch.setattr(flow, "load_spec", lambda path=None: sp)
    planned = []

    def pump_plan(nl, conds, form="ci", only=None, off=True):
        planned.append((tuple(c.label() for c in conds), form, only, off))
        return benches.Plan([((c, "start"), "pump_start", c.label()) for c in conds], None)

    def run_plans(plans, label="", timing=None, failures=None):
        outs = []
        for p in plans:
            out = {}
            for job, bench, key in p.items:
                benches.add_timing(timing, bench, {"_seconds": 2.0, "_cpu_seconds": 1.25, "_measure_seconds": 0.5})
                out.setdefault(bench, {})[key] = {"freq": 2e6, "seed": job[0].seed}
            outs.append(out)
        return outs
    monkeypatch.setattr(benches, "pump_plan", pump_plan)
    monkeypatch.setattr(benches, "run_plans", run_plans)
    nl = benches.Netlists(tmp_path / "pump.spice", None, label="post_layout", extracted=True)
    res = tmp_path / "results.json"
    flow.run("x", nl, label="post_layout", results=res, wfg=False, trim=False)
    data = json.loads(res.read_text())
    assert planned == [(("tt/27C/1.8V", "ss/125C/1.62V"), "signoff", None, True),
                       (("tt/27C/1.8V/mc3", "tt/27C/1.8V/mc4"), "signoff", ("start",), False)]
    assert sorted(data["post_layout"]["pump_mc"]) == ["tt/27C/1.8V/mc3", "tt/27C/1.8V/mc4"]
    assert data["post_layout"]["pump_mc"]["tt/27C/1.8V/mc4"]["seed"] == 4
    assert sorted(data["post_layout"]["pump_start"]) == ["ss/125C/1.62V", "tt/27C/1.8V"]
    assert data["meta"]["post_layout"]["benches"] == {
        "pump_start": {"runs": 2, "sim_seconds": 4.0, "cpu_seconds": 2.5, "measure_seconds": 1.0},
        "pump_mc": {"runs": 2, "sim_seconds": 4.0, "cpu_seconds": 2.5, "measure_seconds": 1.0}}
    # --only without the start-up bench runs no mismatch seeds
    planned.clear()
    flow.run("x", nl, label="post_layout", results=res, wfg=False, only=("load",), trim=False)
    assert len(planned) == 1


def test_the_extracted_pumps_mismatch_seeds_are_seeds_of_the_schematic_run():
    sp = flow.load_spec()
    post = flow.pump_mc_conditions("signoff_post", sp)
    _, _, sch = flow.conditions("signoff", sp)
    assert post and all(c.seed is not None and c.section.endswith("_mm") for c in post)
    assert {c.label() for c in post} <= {c.label() for c in sch}
    assert flow.pump_mc_conditions("ci", sp) == []
    with pytest.raises(ValueError, match="unknown condition set"):
        flow.pump_mc_conditions("nosuch", sp)
