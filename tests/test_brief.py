"""The brief's own figures (../shared/BRIEF.md, kept verbatim in tests/fixtures/BRIEF.md) against
the limits of specs/pump.yaml: every figure of the brief's table is a row's limit, unchanged, and
the brief's strict words ("under") are strict limits."""
import re
from pathlib import Path

import pytest

from conftest import ROOT
from pumpclk import benches, flow

FIXTURE = ROOT / "tests" / "fixtures" / "BRIEF.md"
SHARED = ROOT.parent / "shared" / "BRIEF.md"
SPEC = flow.load_spec()
ROWS = {r["name"]: r for r in SPEC["rows"]}
SI = {"MHz": 1e6, "kHz": 1e3, "mV": 1e-3, "V": 1.0, "µA": 1e-6, "uA": 1e-6, "nA": 1e-9, "µs": 1e-6,
      "us": 1e-6, "mm²": 1.0, "mm2": 1.0}
NUM = r"([0-9]+(?:\.[0-9]+)?)\s*"


def _brief() -> str:
    return FIXTURE.read_text()


def test_fixture_is_the_brief_verbatim():
    assert SHARED.exists(), f"{SHARED}: the shared folder belongs beside the repository (README)"
    assert FIXTURE.read_text() == SHARED.read_text(), "tests/fixtures/BRIEF.md differs from ../shared/BRIEF.md: make fixtures"


def _fig(pattern: str) -> tuple[float, str]:
    m = re.search(pattern, _brief())
    assert m, f"the brief no longer says {pattern!r}"
    return float(m.group(1)), m.group(2)


def _limit(row: str, kind: str) -> float:
    r = ROWS[row]
    assert kind in r["limit"], f"{row}: limit {r['limit']} has no {kind!r} side"
    return float(r["limit"][kind]) / float(r.get("scale", 1.0))


# (what the brief says, its pattern, the rows and limit side that hold it)
FIGURES = [
    ("2 MHz nominal clock", NUM + r"(MHz) nominal clock", [("clock_typical", "nominal"), ("clock_trimmed", "nominal")]),
    ("tunable down to 200 kHz", r"tunable down to " + NUM + r"(kHz)", [("clock_tune_low", "max")]),
    ("within 20 mV of VDD/2", r"within " + NUM + r"(mV) of VDD/2", [("midpoint", "absmax")]),
    ("at least 3.2 V", r"at least " + NUM + r"(V) at a", [("vout", "min"), ("vout_200k", "min")]),
    ("ripple under 50 mV", r"ripple under " + NUM + r"(mV)", [("ripple", "below"), ("ripple_200k", "below")]),
    ("90% within 10 us", r"within " + NUM + r"(µs)", [("t90", "max")]),
    ("under 150 uA active", r"under " + NUM + r"(µA) active", [("i_active", "below")]),
    ("under 10 nA disabled", r"under " + NUM + r"(nA) disabled", [("i_disabled", "below")]),
    ("fit in 0.03 mm2", r"fit in " + NUM + r"(mm²)", [("area", "max")]),
]


@pytest.mark.parametrize("what,pattern,rows", FIGURES, ids=[f[0] for f in FIGURES])
def test_each_figure_of_the_brief_is_a_limit_unchanged(what, pattern, rows):
    val, unit = _fig(pattern)
    si = val * SI[unit]
    for row, kind in rows:
        r = ROWS[row]
        assert r.get("brief", "-") != "-", f"{row} holds a brief figure: its brief column must quote it"
        if kind == "nominal":  # "2 MHz nominal": held in a window around the figure at typical
            lo, hi = _limit(row, "min"), _limit(row, "max")
            assert lo < si < hi and abs((lo + hi) / 2 - si) < 1e-9 * si
            continue
        assert _limit(row, kind) == pytest.approx(si, rel=1e-12, abs=0), (row, r["limit"], si)


def test_the_load_of_the_brief_is_the_benches_load():
    val, unit = _fig(NUM + r"(µA) load")
    assert benches.ILOAD == pytest.approx(val * SI[unit])
    b = {x.name: x for x in benches.pump_benches("ci")}
    assert all(v == benches.ILOAD for _, v in b["200k_5u"].load)   # the brief's load at 200 kHz
    assert b["200k_5u"].itune[-1][1] == benches.ITUNE_LOW


def test_every_brief_row_quotes_the_brief():
    text = re.sub(r"\s+", " ", _brief())
    for r in SPEC["rows"]:
        b = r.get("brief", "-")
        if b == "-":
            continue
        for num in re.findall(r"[0-9]+(?:\.[0-9]+)?", b):
            assert num in text, (r["name"], b)
