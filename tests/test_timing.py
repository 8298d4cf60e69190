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
