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
