"""Runs ngspice benches: fills a bench template, runs decks in parallel, reads results.

A bench is an ngspice deck in benches/<name>.spice with @PLACEHOLDERS@. This module adds the
model library line, temperature, supply and fixed step controls, so that figures depend only on
the condition, never on the machine.
"""
from __future__ import annotations

import contextlib
import heapq
import itertools
import json
import os
import re
import shutil
import subprocess
import sys
import threading
import time
import traceback
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import kit, models, rawfile

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
BUILD = ROOT / "build"
PDK_ROOT = kit.pdk_root()


def lib() -> Path:
    """The combined model library of the kit (checked: kit.root())."""
    return models.full_lib()


_DEVICES: dict = {}


def model_line(section: str, netlist: str | Path | None, deck: str = "") -> str:
    """The deck's model line: the section of the kit's library with only what the netlist's devices
    need (pumpclk.models: the same figures, ~7-12 s less loading per run)."""
    devs: set = set()
    if netlist and Path(netlist).is_file():
        p = Path(netlist)
        key = (str(p), p.stat().st_mtime_ns)
        if key not in _DEVICES:
            _DEVICES[key] = models.devices_of(p.read_text(errors="replace"))
        devs = set(_DEVICES[key])
    devs |= models.devices_of(deck)
    return models.header(section, devs, BUILD / "models")


def spinit() -> Path:
    return kit.root() / "libs.tech/ngspice/spinit"

CORNERS = ("tt", "ss", "ff", "sf", "fs", "ll", "hh", "hl", "lh")


def write_spiceinit(d: Path, spinit_path: Path | None = None) -> None:
    """The kit's spinit beside a deck, plus one simulator thread per process.

    ngspice here is built with OpenMP and starts 2 device-evaluation threads by default,
    whatever OMP_NUM_THREADS says. The flow runs one ngspice process per CPU instead; with
    2 threads per process, 4 processes on 2 CPUs took 6.5 min for decks that take 6 s alone
    (the threads spin-wait for each other), so every deck gets `set num_threads=1`."""
    text = Path(spinit_path or spinit()).read_text()
    (Path(d) / ".spiceinit").write_text(text.rstrip("\n") + "\n* one thread per process (pumpclk.sim)\nset num_threads=1\n")


# messages of ngspice that mean the solution printed afterwards is not one
NONCONVERGED = ("source stepping failed", "Transient op failed", "timestep too small",
                "simulation(s) aborted", "iteration limit reached")


class SimError(RuntimeError):
    pass


@dataclass(frozen=True)
class Cond:
    """One simulation condition. seed set -> mismatch Monte Carlo (<corner>_mm section)."""
    corner: str = "tt"
    temp: float = 27.0
    vdd: float = 1.8
    seed: int | None = None

    def __post_init__(self):
        if self.corner not in CORNERS:
            raise ValueError(f"unknown corner {self.corner!r}; one of {', '.join(CORNERS)}")
        if not -55 <= self.temp <= 150:
            raise ValueError(f"temperature {self.temp} C is outside the models' -55..150 C")
        if not 1.2 <= self.vdd <= 2.2:
            raise ValueError(f"VDD {self.vdd} V is outside 1.2..2.2 V")

    @property
    def section(self) -> str:
        return f"{self.corner}_mm" if self.seed is not None else self.corner

    @property
    def tag(self) -> str:
        t = f"{self.corner}_{self.temp:g}C_{self.vdd:g}V"
        return t + (f"_mc{self.seed}" if self.seed is not None else "")

    def label(self) -> str:
        s = f"{self.corner}/{self.temp:g}C/{self.vdd:g}V"
        return s + (f"/mc{self.seed}" if self.seed is not None else "")


@dataclass(eq=False)
class Job:
    """One ngspice run. `stim`: piecewise-linear stimuli as [(t, value)] on the run's absolute time
    (rendered into the @KEY@ of the same name). `after`/`t_from`: the run continues another job's
    run from its state at t_from (see run_one); its stimulus up to t_from must be that job's."""
    bench: str
    cond: Cond
    params: dict = field(default_factory=dict)
    name: str = ""  # distinguishes jobs of one bench at one condition
    stim: dict = field(default_factory=dict)
    after: "Job | None" = None
    t_from: float = 0.0
    weight: float = 1.0  # work per simulated second, relative to the pump (scheduling only)
    # a waiting run of higher priority takes the next free simulator slot (SLOTS); the trim
    # search's rounds, a chain of short runs beside the main batch, go first
    priority: int = 0
    # the second measurement (twomethod.py): a function of the run's start time t0 giving the
    # control-language lines that go into the deck's @MEAS@ (ngspice's own meas after the analysis)
    meas: object = None

    @property
    def dir(self) -> Path:
        sub = self.cond.tag + (f"_{self.name}" if self.name else "")
        return BUILD / "sim" / self.bench / sub


# Integration and step control, the same for every bench.
# method=gear: trapezoidal rings point to point on the switched capacitive nodes.
# trtol=1 (default 7): with the default, the local-truncation-error control now and then stepped
# over a plate edge of the doubler in a few large steps (22 time points across the edge instead
# of ~50) and got the charge shared between the flying and output capacitors wrong: one edge
# in a 200 kHz run lifted VOUT by 48.9 mV against 37-40 mV at its neighbours, and the ripple read
# 49.6 mV (schematic, hl/125 C/1.98 V). With trtol=1, with reltol=1e-4 instead, and with a 0.5 ns
# step limit the same run gives 41.55 mV to 0.01 mV and every edge 38-40 mV; trtol=1 costs ~20 %
# more run time.
SIM_OPTIONS = "method=gear trtol=1"


def pwl(points, t0: float = 0.0) -> str:
    """ngspice PWL text of [(t, value)] seen from time t0 (a continued run starts at its t0): the
    value at t0 (linear between points), then the later points, shifted by -t0."""
    ts = [t for t, _ in points]
    vs = [v for _, v in points]
    out = [(0.0, float(np.interp(t0, ts, vs)))] + [(t - t0, v) for t, v in points if t > t0]
    return " ".join(f"{t:.9g} {v:.6g}" for t, v in out)


def render(job: Job, t0: float = 0.0, ic: list | None = None) -> str:
    """The deck of `job`; a continued run (t0 > 0) gets its stimuli and stop time shifted by -t0
    and `ic`, the .ic lines of the state it starts from."""
    tpl = (BENCHES / f"{job.bench}.spice").read_text()
    c = job.cond
    head = [model_line(c.section, job.params.get("netlist"), tpl), f".temp {c.temp:g}", f".option {SIM_OPTIONS}"]
    if c.seed is not None:
        head.insert(0, f".option seed={c.seed}")
    head += ic or []
    values = {"VDD": f"{c.vdd:g}", "HEADER": "\n".join(head), "RAW": "out.raw"}
    values.update({k.upper(): (f"{v:.6g}" if isinstance(v, float) else str(v)) for k, v in job.params.items()})
    values.update({k.upper(): pwl(v, t0) for k, v in job.stim.items()})
    values["MEAS"] = job.meas(t0) if job.meas is not None else "* (no second measurement)"
    values.setdefault("SAVES", "* (every node voltage)")
    if t0:
        # to the digits the second measurement writes its windows with (twomethod.Ctl.t): with
        # fewer, a window ending at the stop time ended a few fs past the run's last point, and
        # ngspice's meas left that point out (a 200 kHz VOUT minimum read 0.67 mV high at 5 ns steps)
        values["TSTOP"] = f"{job.params['tstop'] - t0:.12g}"

    def sub(m):
        key = m.group(1)
        if key not in values:
            raise SimError(f"bench {job.bench}: no value for @{key}@")
        return values[key]

    text = re.sub(r"@([A-Z0-9_]+)@", sub, tpl)
    return text


# A run is limited by a count, never by seconds: ngspice stops at this many time points per
# microsecond of simulated time (`stop after`); the benches take 900-1500 at their 2.5 ns step
# limit, so only a run that has lost its way (steps far below the step limit) reaches it.
POINTS_PER_US = 10000


def max_points(tstop: float) -> int:
    return int(POINTS_PER_US * tstop * 1e6) + 10000


def _driven(deck: str) -> set:
    """Nodes of the bench deck that voltage sources hold (no .ic there)."""
    out = {"0", "gnd"}
    for line in deck.splitlines():
        tok = line.split()
        if len(tok) >= 3 and tok[0][0] in "Vv":
            out.add(tok[1].lower())
    return out


def state_at(raw: Path, t_from: float, skip: set) -> tuple[float, list[str]]:
    """(t0, .ic lines): every node voltage of a finished run at its last time point at or before
    t_from. A circuit of capacitors and MOS devices (quasi-static) has no other state: a run
    started from these voltages continues the first one (checked in tests/test_restart.py)."""
    # the one time point is read from the mapped file (the whole run is not copied)
    t0, row = rawfile.row_at(raw, t_from * (1 + 1e-12))
    if t0 is None:
        raise SimError(f"{raw}: no time point before {t_from:g} s to continue from")
    ic = [f".ic v({k})={v:.12g}" for k, v in row.items()
          if k != "time" and "#" not in k and not k.startswith("i(") and k not in skip]
    return t0, ic


def ngspice(d: Path, deck: str) -> tuple[int, float]:
    """Run `ngspice -b deck` in folder d, its output into d/ngspice.log: (exit status, CPU seconds
    of the ngspice process, user + system, from its own resource usage)."""
    with open(Path(d) / "ngspice.log", "w") as log:
        p = subprocess.Popen(["ngspice", "-b", deck], cwd=d, stdout=log, stderr=subprocess.STDOUT)
        try:
            _, status, ru = os.wait4(p.pid, 0)
        except BaseException:
            p.kill()
            p.wait()
            raise
        p.returncode = os.waitstatus_to_exitcode(status)
    return p.returncode, ru.ru_utime + ru.ru_stime


_REUSED = [0]


def reused_count() -> int:
    """Runs of this process taken from their folders instead of simulated (PUMPCLK_REUSE=1)."""
    return _REUSED[0]


def _reusable(d: Path, deck: str, job: Job) -> bool:
    """PUMPCLK_REUSE=1 only (never in make test): the run's folder holds a finished run of the very
    same deck (text identical: condition, stimuli, step controls, the .ic state it continues from),
    on a netlist not written since, with its waveforms. Simulation is deterministic, so it is that
    run; it lets an interrupted long batch (make signoff) go on without simulating again."""
    if os.environ.get("PUMPCLK_REUSE") != "1":
        return False
    log, raw, old = d / "ngspice.log", d / "out.raw", d / "deck.spice"
    if not (log.exists() and raw.exists() and old.exists()) or old.read_text() != deck:
        return False
    net = Path(str(job.params.get("netlist", "")))
    if net.is_file() and net.stat().st_mtime >= log.stat().st_mtime:
        return False
    return "RESULT done" in log.read_text(errors="replace")


def run_one(job: Job) -> dict:
    d = job.dir
    t0, ic = 0.0, None
    if job.after is not None:
        t0, ic = state_at(job.after.dir / "out.raw", job.t_from, _driven(render(job)))
    deck = render(job, t0, ic)
    tstop = float(job.params.get("tstop", 0.0)) - t0
    if tstop > 0:
        # the time-point bound (see POINTS_PER_US): set before the analysis, in the deck's .control
        npts = max_points(tstop)
        deck = re.sub(r"(?im)^(\.control\s*\n)", rf"\1stop after {npts}\n", deck, count=1)
    reuse = _reusable(d, deck, job)
    if not reuse:
        if d.exists():
            shutil.rmtree(d)
        d.mkdir(parents=True)
        write_spiceinit(d)
        if job.after is not None:
            (d / "continues.json").write_text(json.dumps({"after": str(job.after.dir), "t_from": job.t_from,
                                                          "t0": t0}))
        (d / "deck.spice").write_text(deck)
    if reuse:
        _REUSED[0] += 1
        rc, cpu, wall = 0, 0.0, 0.0
    else:
        with SLOTS.slot(job.priority):
            t_start = time.time()  # the run's own wall time, not its wait for a slot
            rc, cpu = ngspice(d, "deck.spice")
            wall = time.time() - t_start
    out = (d / "ngspice.log").read_text(errors="replace")
    # wall and CPU seconds of the simulator (CPU: its own user + system time, what the run costs
    # whatever else the machine is doing); benches.run_plans sums them per bench
    res = {"_dir": str(d), "_seconds": wall, "_cpu_seconds": cpu, "_t0": t0}
    res.update(log_figures(out))
    if "condition met: stop" in out:
        raise SimError(f"{job.bench} at {job.cond.label()}: stopped after {npts} time points before "
                       f"{tstop:.4g} s (a run that lost its way); see {d}/ngspice.log")
    bad = [m for m in NONCONVERGED if m in out]
    if bad == ["source stepping failed"] and "Transient op finished successfully" in out:
        # gmin and source stepping failed, then ngspice's transient operating point (optran)
        # converged: a solution (first seen at tt/27 C/1.98 V, the load bench's unloaded cold start)
        bad = []
    if bad:
        # ngspice goes on after a failed operating point and prints the last iterate: never a result
        raise SimError(f"{job.bench} at {job.cond.label()}: no converged solution ({bad[0]}); see {d}/ngspice.log")
    if rc != 0 or "RESULT done" not in out:
        tail = "\n".join(out.splitlines()[-15:])
        raise SimError(f"{job.bench} at {job.cond.label()} failed (see {d}/ngspice.log):\n{tail}")
    return res


def log_figures(text: str) -> dict:
    """The figures a run's ngspice log gives: `RESULT name value` lines (a RESULT line whose value is
    missing gives no figure; one that is not a number gives nan), and the second measurement's
    `m2_<figure> = value` (ngspice `print`)."""
    res: dict = {}
    for m in re.finditer(r"^RESULT[ \t]+(\S+)[ \t]+(\S+)[ \t]*$", text, re.M):
        try:
            res[m.group(1)] = float(m.group(2))
        except ValueError:
            res[m.group(1)] = float("nan")
    for m in re.finditer(r"^(m2_[a-z0-9_]+) = (\S+)[ \t]*$", text, re.M):
        try:
            res[m.group(1)] = float(m.group(2))
        except ValueError:
            pass
    return res


def waves(job: Job, name: str = "out.raw") -> dict:
    return read_run(job.dir, name)


def read_run(d: Path, name: str = "out.raw") -> dict:
    """The waveforms of the run in folder d on its absolute time: a run that continued another
    (continues.json, written by run_one) is joined to it: that run's points up to the state it
    took, then its own after its first point (the restored state itself)."""
    d = Path(d)
    w = rawfile.read(d / name)
    link = d / "continues.json"
    if not link.exists():
        return w
    c = json.loads(link.read_text())
    p = read_run(Path(c["after"]), name)
    t0 = float(c["t0"])
    i = int(np.searchsorted(p["time"], t0 * (1 + 1e-12), side="right"))
    # joined vector by vector, each part freed as soon as it is joined (a post-layout run and the
    # one it continues hold 1700 vectors each)
    out = {"time": np.concatenate([p.pop("time")[:i], w.pop("time")[1:] + t0])}
    for k in list(w):
        a, b = p.pop(k, None), w.pop(k)
        if a is not None:
            out[k] = np.concatenate([a[:i], b[1:]])
    return out


CGROUP = Path("/sys/fs/cgroup")


def cpus() -> int:
    """CPUs this process may run on: a CI container or taskset may allow fewer than
    os.cpu_count(), by the CPUs it may run on or by its cgroup's CPU quota (cpu.max)."""
    try:
        n = len(os.sched_getaffinity(0))
    except AttributeError:
        n = os.cpu_count() or 2
    q = quota_cpus(CGROUP / "cpu.max")
    return max(1, min(n, q)) if q else n


def quota_cpus(path: Path) -> int | None:
    """The CPUs a cgroup v2 `cpu.max` ("quota period", or "max period") allows, rounded up; None
    without a quota or without the file."""
    try:
        quota, period = path.read_text().split()[:2]
        return None if quota == "max" else max(1, -(-int(quota) // int(period)))
    except (OSError, ValueError):
        return None


# Memory a simulator slot may take: an extracted pump run's ngspice holds every vector of the run
# (~0.5 GB at its end) and its measurement ~0.3 GB more. (The CI of 95d4043 on the machine that
# lands changes stopped in the post stage with a traceback through run_many, the trim's batch ending
# in the same second; its cause was not in the output kept. Memory or disk running out would do it.)
MB_PER_WORKER = 1500


def available_mb(meminfo: Path = Path("/proc/meminfo"), cgroup: Path = CGROUP) -> int | None:
    """Memory this process may still use, in MB: MemAvailable, and below its cgroup's memory.max
    less memory.current when it has one; None when neither can be read."""
    out = None
    try:
        m = re.search(r"^MemAvailable:\s+(\d+) kB", meminfo.read_text(), re.M)
        out = int(m.group(1)) // 1024 if m else None
    except OSError:
        pass
    try:
        lim = (cgroup / "memory.max").read_text().strip()
        if lim != "max":
            left = (int(lim) - int((cgroup / "memory.current").read_text())) // 2**20
            out = left if out is None else min(out, left)
    except (OSError, ValueError):
        pass
    return out


_WORKERS: list = []


def workers() -> int:
    """Simulator processes at once: PUMPCLK_JOBS when set, else one per CPU (cpus()) as far as the
    memory available when first asked allows MB_PER_WORKER each. Which runs are made and their
    figures do not depend on it, only the order they finish in."""
    if os.environ.get("PUMPCLK_JOBS"):
        return max(1, int(os.environ["PUMPCLK_JOBS"]))
    if not _WORKERS:
        n, mem = cpus(), available_mb()
        _WORKERS.append(max(1, n if mem is None else min(n, mem // MB_PER_WORKER)))
    return _WORKERS[0]



def cost(job: Job) -> float:
    """Work of a run, for the order only: its simulated time (every bench has the same 2.5 ns step
    limit) times its netlist's weight."""
    return job.weight * max(float(job.params.get("tstop", 0.0)) - (job.t_from if job.after is not None else 0.0), 0.0)


class Slots:
    """At most workers() ngspice processes at once in this process, whichever batches they belong
    to: the trim search runs in a thread of its own beside the main batch (flow.run), and the two
    share the CPUs. A freed slot goes to the waiting run of the highest priority, then the one that
    has waited longest."""

    def __init__(self):
        self._cv = threading.Condition()
        self._busy = 0
        self._queue: list = []
        self._seq = itertools.count()

    @contextlib.contextmanager
    def slot(self, priority: int = 0):
        with self._cv:
            me = (-priority, next(self._seq))
            heapq.heappush(self._queue, me)
            while self._busy >= workers() or self._queue[0] != me:
                self._cv.wait()
            heapq.heappop(self._queue)
            self._busy += 1
            self._cv.notify_all()  # the next in the queue may take another free slot
        try:
            yield
        finally:
            with self._cv:
                self._busy -= 1
                self._cv.notify_all()


SLOTS = Slots()


def run_many(jobs: list[Job], measure=None, label: str = "") -> list:
    """Run jobs in parallel, one ngspice process per worker; `measure(job, results)` turns one
    finished job into figures. A job that continues another (`after`) starts when that one has
    finished. Order: the longest chain of work first (a run's own simulated time plus that of
    the runs waiting on it), so that the workers stay busy to the end. Prints progress: which run
    of how many, and the time left."""
    n = len(jobs)
    out = [None] * n
    index = {id(j): i for i, j in enumerate(jobs)}
    kids: dict = {i: [] for i in range(n)}
    for i, j in enumerate(jobs):
        if j.after is not None:
            if id(j.after) not in index:
                # a run of an earlier batch (the trim search's): it must have finished
                if not (j.after.dir / "out.raw").exists():
                    raise SimError(f"{j.bench} {j.name}: the run it continues is not in this batch "
                                   f"and has not run ({j.after.dir})")
                continue
            kids[index[id(j.after)]].append(i)
    chain: dict = {}

    def chain_of(i):
        if i not in chain:
            chain[i] = cost(jobs[i]) + max((chain_of(k) for k in kids[i]), default=0.0)
        return chain[i]

    ready = sorted((i for i, j in enumerate(jobs) if j.after is None or id(j.after) not in index),
                   key=lambda i: -chain_of(i))
    t0 = time.time()
    done = 0
    work = sum(cost(j) for j in jobs) or 1.0
    work_done = 0.0
    with ThreadPoolExecutor(max_workers=workers()) as ex:
        running: dict = {}
        while ready or running:
            while ready and len(running) < workers():
                i = ready.pop(0)
                running[ex.submit(_run_measure, jobs[i], measure)] = i
            fin, _ = wait(running, return_when=FIRST_COMPLETED)
            for f in fin:
                i = running.pop(f)
                try:
                    out[i] = f.result()
                    ready = sorted(ready + kids[i], key=lambda k: -chain_of(k))
                except Exception as e:  # noqa: BLE001 - recorded as the run's failure, never dropped
                    # a run that failed gives no figures (the spec check reports them missing) and
                    # the runs continuing it cannot run; the others go on, so that a long batch is
                    # not lost to one run; run_many's caller reports the failures (failed()). An
                    # error other than the simulator's own (a raw file that does not read, a
                    # measurement that crashed) is a failed run too, named with its traceback
                    why = str(e)
                    if not isinstance(e, SimError):
                        why = f"{type(e).__name__}: {e}"
                        print("".join(traceback.format_exception(e)), file=sys.stderr, flush=True)
                    print(f"  [{label or jobs[i].bench}] {jobs[i].cond.label()} {jobs[i].name}: FAILED: {why}",
                          file=sys.stderr, flush=True)
                    out[i] = {"error": (why.splitlines() or [type(e).__name__])[0], "_failed": True}
                    stack = list(kids[i])
                    while stack:
                        k = stack.pop()
                        out[k] = {"error": f"the run it continues failed ({jobs[i].bench} {jobs[i].name})",
                                  "_failed": True}
                        done += 1
                        stack += kids[k]
                done += 1
                work_done += cost(jobs[i])
                el = time.time() - t0
                left = el / max(work_done, 1e-12) * (work - work_done) if work_done else float("nan")
                print(f"  [{label or jobs[i].bench}] {done}/{n} {jobs[i].cond.label()} {jobs[i].name} "
                      f"({el:.0f} s, ~{left:.0f} s left)", file=sys.stderr, flush=True)
    return out


def failed(results: list) -> list[str]:
    """The errors of the runs of a run_many batch that failed."""
    return [r["error"] for r in results if isinstance(r, dict) and r.get("_failed")]


# Measurements at once in this process, whatever the number of simulator slots: each holds a run's
# waveforms (a post-layout run: ~0.3 GB while measured), so that this process's memory stays bounded
# on a machine of many CPUs; a measurement takes seconds against the minutes of its run
MEASURING = threading.BoundedSemaphore(4)


def _run_measure(job: Job, measure):
    res = run_one(job)
    if measure is not None:
        from .measure import MeasureError
        with MEASURING:
            t_meas = time.time()
            try:
                res.update(measure(job, res))
            except MeasureError as e:  # a figure that cannot be measured is a failed figure
                print(f"  {job.bench} {job.name} at {job.cond.label()}: {e}", file=sys.stderr)
                res["error"] = str(e)
            res["_measure_seconds"] = time.time() - t_meas
    return res
