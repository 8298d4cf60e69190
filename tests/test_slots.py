"""sim.Slots: at most workers() simulator processes at once across batches run in threads, a freed
slot to the waiting run of the highest priority (the trim search beside the main batch)."""
from __future__ import annotations

import threading
import time

from pumpclk import sim


def test_never_more_than_the_workers_and_priority_first(monkeypatch):
    monkeypatch.setenv("PUMPCLK_JOBS", "2")
    slots = sim.Slots()
    busy, peak, order = [0], [0], []
    lock = threading.Lock()

    def run(name, prio, hold):
        with slots.slot(prio):
            with lock:
                busy[0] += 1
                peak[0] = max(peak[0], busy[0])
                order.append(name)
            time.sleep(hold)
            with lock:
                busy[0] -= 1

    first = [threading.Thread(target=run, args=(f"main{i}", 0, 0.3)) for i in range(2)]
    for t in first:
        t.start()
    time.sleep(0.1)  # both slots held; now three wait: two of the main batch, then one of the search
    late = [threading.Thread(target=run, args=(n, p, 0.05)) for n, p in (("main2", 0), ("main3", 0), ("trim", 1))]
    for t in late:
        t.start()
        time.sleep(0.02)
    for t in first + late:
        t.join()
    assert peak[0] == 2
    assert order[:2] == ["main0", "main1"] or order[:2] == ["main1", "main0"]
    assert order[2] == "trim"            # waited least, but of higher priority
    assert order[3:] == ["main2", "main3"]  # then in the order they came


def test_a_run_that_fails_gives_its_slot_back(monkeypatch):
    monkeypatch.setenv("PUMPCLK_JOBS", "1")
    slots = sim.Slots()
    try:
        with slots.slot():
            raise RuntimeError("planted")
    except RuntimeError:
        pass
    got = []
    t = threading.Thread(target=lambda: slots.slot().__enter__() and None or got.append(1))
    t.start()
    t.join(2)
    assert got == [1]


def test_cpus_and_memory_of_a_container(tmp_path, monkeypatch):
    """The cgroup's CPU quota and memory limit bound the simulator processes at once."""
    from pumpclk import sim
    (tmp_path / "cpu.max").write_text("250000 100000\n")
    assert sim.quota_cpus(tmp_path / "cpu.max") == 3       # 2.5 CPUs rounded up
    (tmp_path / "cpu.max").write_text("max 100000\n")
    assert sim.quota_cpus(tmp_path / "cpu.max") is None
    assert sim.quota_cpus(tmp_path / "none") is None
    (tmp_path / "cpu.max").write_text("garbled\n")
    assert sim.quota_cpus(tmp_path / "cpu.max") is None
    mi = tmp_path / "meminfo"
    mi.write_text("MemTotal:       24000000 kB\nMemAvailable:   20480000 kB\n")
    cg = tmp_path / "cg"
    cg.mkdir()
    assert sim.available_mb(mi, cg) == 20000                 # no cgroup limit: MemAvailable
    (cg / "memory.max").write_text(str(8 * 2**30) + "\n")
    (cg / "memory.current").write_text(str(2 * 2**30) + "\n")
    assert sim.available_mb(mi, cg) == 6144                  # the cgroup's 6 GiB left is less
    (cg / "memory.max").write_text("max\n")
    assert sim.available_mb(mi, cg) == 20000
    assert sim.available_mb(tmp_path / "none", tmp_path / "none") is None
    # workers: one per CPU as far as the memory allows MB_PER_WORKER each
    monkeypatch.delenv("PUMPCLK_JOBS", raising=False)
    for ncpu, mem, want in ((8, 20000, 8), (32, 20000, 20000 // sim.MB_PER_WORKER), (4, 100, 1), (6, None, 6)):
        monkeypatch.setattr(sim, "_WORKERS", [])
        monkeypatch.setattr(sim, "cpus", lambda n=ncpu: n)
        monkeypatch.setattr(sim, "available_mb", lambda m=mem: m)
        assert sim.workers() == want, (ncpu, mem)
    monkeypatch.setenv("PUMPCLK_JOBS", "3")
    assert sim.workers() == 3
