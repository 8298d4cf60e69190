"""Runs ngspice benches: fills a bench template, runs decks in parallel, reads results.

A bench is an ngspice deck in benches/<name>.spice with @PLACEHOLDERS@. This module adds the
model library line, temperature, supply and fixed step controls, so that figures depend only on
the condition, never on the machine.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from . import rawfile

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
BUILD = ROOT / "build"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIB = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
SPINIT = PDK_ROOT / "sky130A/libs.tech/ngspice/spinit"

CORNERS = ("tt", "ss", "ff", "sf", "fs", "ll", "hh", "hl", "lh")


def write_spiceinit(d: Path, spinit: Path = SPINIT) -> None:
    """The kit's spinit beside a deck, plus one simulator thread per process.

    ngspice here is built with OpenMP and starts 2 device-evaluation threads by default,
    whatever OMP_NUM_THREADS says. The flow runs one ngspice process per CPU instead; with
    2 threads per process, 4 processes on 2 CPUs took 6.5 min for decks that take 6 s alone
    (the threads spin-wait for each other), so every deck gets `set num_threads=1`."""
    text = Path(spinit).read_text()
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


@dataclass
class Job:
    bench: str
    cond: Cond
    params: dict = field(default_factory=dict)
    name: str = ""  # distinguishes jobs of one bench at one condition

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


def render(job: Job) -> str:
    tpl = (BENCHES / f"{job.bench}.spice").read_text()
    c = job.cond
    head = [f".lib {LIB} {c.section}", f".temp {c.temp:g}", f".option {SIM_OPTIONS}"]
    if c.seed is not None:
        head.insert(0, f".option seed={c.seed}")
    values = {"VDD": f"{c.vdd:g}", "HEADER": "\n".join(head), "RAW": "out.raw"}
    values.update({k.upper(): (f"{v:.6g}" if isinstance(v, float) else str(v)) for k, v in job.params.items()})

    def sub(m):
        key = m.group(1)
        if key not in values:
            raise SimError(f"bench {job.bench}: no value for @{key}@")
        return values[key]

    text = re.sub(r"@([A-Z0-9_]+)@", sub, tpl)
    return text


def timeout_s() -> float:
    """Wall-time limit of one ngspice run (PUMPCLK_TIMEOUT, s). The R+C extraction's 110 us cold
    start at 200 kHz takes ~30 min on an idle CPU and several times that on a loaded machine."""
    return float(os.environ.get("PUMPCLK_TIMEOUT", 4 * 3600))


def run_one(job: Job, timeout: float | None = None) -> dict:
    d = job.dir
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    write_spiceinit(d)
    (d / "deck.spice").write_text(render(job))
    t0 = time.time()
    with open(d / "ngspice.log", "w") as log:
        try:
            p = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=d, stdout=log, stderr=subprocess.STDOUT,
                               timeout=timeout or timeout_s())
        except subprocess.TimeoutExpired as e:
            raise SimError(f"{job.bench} at {job.cond.label()}: ngspice still running after {e.timeout:.0f} s "
                           f"(PUMPCLK_TIMEOUT); see {d}/ngspice.log") from None
    out = (d / "ngspice.log").read_text(errors="replace")
    res = {"_dir": str(d), "_seconds": time.time() - t0}
    for m in re.finditer(r"^RESULT\s+(\S+)\s+(\S+)", out, re.M):
        try:
            res[m.group(1)] = float(m.group(2))
        except ValueError:
            res[m.group(1)] = float("nan")
    bad = [m for m in NONCONVERGED if m in out]
    if bad:
        # ngspice goes on after a failed operating point and prints the last iterate: never a result
        raise SimError(f"{job.bench} at {job.cond.label()}: no converged solution ({bad[0]}); see {d}/ngspice.log")
    if p.returncode != 0 or "RESULT done" not in out:
        tail = "\n".join(out.splitlines()[-15:])
        raise SimError(f"{job.bench} at {job.cond.label()} failed (see {d}/ngspice.log):\n{tail}")
    return res


def waves(job: Job, name: str = "out.raw") -> dict:
    return rawfile.read(job.dir / name)


def cpus() -> int:
    """CPUs this process may run on (a CI container or taskset may allow fewer than os.cpu_count())."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 2


def workers() -> int:
    return max(1, int(os.environ.get("PUMPCLK_JOBS", cpus())))



def run_many(jobs: list[Job], measure=None, label: str = "") -> list:
    """Run jobs in parallel; `measure(job, results)` turns one finished job into figures.
    Prints progress: which run of how many, and the time left."""
    n = len(jobs)
    out = [None] * n
    t0 = time.time()
    done = 0
    with ThreadPoolExecutor(max_workers=workers()) as ex:
        futs = {ex.submit(_run_measure, j, measure): i for i, j in enumerate(jobs)}
        for f in as_completed(futs):
            i = futs[f]
            try:
                out[i] = f.result()
            except BaseException as e:
                # say so at once and drop the runs not yet started (the running ones still finish)
                print(f"  [{label or jobs[i].bench}] {jobs[i].cond.label()}: {e}; cancelling the "
                      f"{sum(not g.done() for g in futs)} runs not finished", file=sys.stderr, flush=True)
                ex.shutdown(wait=False, cancel_futures=True)
                raise
            done += 1
            el = time.time() - t0
            left = el / done * (n - done)
            print(f"  [{label or jobs[i].bench}] {done}/{n} {jobs[i].cond.label()} "
                  f"({el:.0f} s, ~{left:.0f} s left)", file=sys.stderr, flush=True)
    return out


def _run_measure(job: Job, measure):
    res = run_one(job)
    if measure is not None:
        from .measure import MeasureError
        try:
            res.update(measure(job, res))
        except MeasureError as e:  # a figure that cannot be measured is a failed figure
            print(f"  {job.bench} {job.name} at {job.cond.label()}: {e}", file=sys.stderr)
            res["error"] = str(e)
    return res
