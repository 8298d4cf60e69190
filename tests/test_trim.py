"""The trim procedure's search and the DAC's figures, on made-up data (no simulation)."""
import math

import numpy as np
import pytest

from pumpclk import trim
from pumpclk.benches import TRIM_MAX, TRIM_MID


def _run(f_of, max_rounds=trim.MAX_STEPS):
    """The search against a made-up clock f_of(code); returns (Search, rounds)."""
    s = trim.Search("tt")
    rounds = 0
    while rounds < max_rounds:
        todo = s.next_codes()
        if not todo:
            break
        for c in todo:
            s.tried[c] = f_of(c)
        rounds += 1
    return s, rounds


@pytest.mark.parametrize("f_mid,k", [(2.35e6, 0.87), (1.665e6, 0.87), (2.0e6, 1.0), (2.73e6, 0.8), (1.9e6, 1.2)])
def test_search_finds_the_code_nearest_2mhz(f_mid, k):
    # the clock goes as G(code)^k (sublinear in IB4 for k < 1), as the pump's does
    f_of = lambda c: f_mid * (trim.gain(c) / trim.gain(TRIM_MID)) ** k  # noqa: E731
    s, rounds = _run(f_of)
    best = min(range(TRIM_MAX + 1), key=lambda c: abs(f_of(c) - trim.F_TARGET))
    r = s.result()
    assert r["code"] == best
    assert abs(r["freq_err"]) <= 0.5 * (trim.gain(best + 1) / trim.gain(best)) ** k - 0.5 + 1e-12
    # the code found has been bracketed: a tried neighbour on the other side of 2 MHz
    lo = [c for c, f in s.tried.items() if f < trim.F_TARGET]
    hi = [c for c, f in s.tried.items() if f >= trim.F_TARGET]
    assert lo and hi and min(hi) - max(lo) == 1
    assert rounds <= 4 and len(s.tried) <= trim.MAX_STEPS


def test_search_stops_at_the_end_of_the_range():
    # a part too slow for the range: every code below 2 MHz; the search ends at the top code
    s, _ = _run(lambda c: 1.0e6 * trim.gain(c))
    r = s.result()
    assert r["code"] == TRIM_MAX and r["at_end"] and r["freq_err"] < -0.01
    assert len(s.tried) <= trim.MAX_STEPS


def test_search_is_bounded_by_a_count():
    # a clock that never crosses 2 MHz by one step at a time: the search stops after MAX_STEPS runs
    s = trim.Search("tt")
    n = 0
    while (todo := s.next_codes()) and n < 100:
        for c in todo:
            s.tried[c] = 1.5e6 + 1e3 * c  # crosses 2 MHz only beyond code 63
        n += 1
    assert len(s.tried) <= trim.MAX_STEPS + 1


def test_search_without_a_clock_ends():
    s = trim.Search("ss")
    s.failed = "code 32: no clock"
    assert s.next_codes() == [] and "error" in s.result()


def test_code_for_and_gain_are_inverse():
    for c in (0, 1, 31, 32, 62, 63):
        assert trim.code_for(trim.gain(c)) == c
    assert trim.code_for(0.1) == 0 and trim.code_for(10) == TRIM_MAX
    assert trim.gain(TRIM_MID) == pytest.approx(1.0)


def test_dac_figures_of_an_ideal_and_a_faulty_dac():
    n0, nd = 63, 95
    lsb = 2.9e-6 / nd
    ideal = np.array([(n0 + c) * lsb for c in range(64)])
    f = trim.dac_figures(ideal, 2.9e-6)
    assert f["gain_mid"] == pytest.approx(1.0) and f["range"] == pytest.approx(2.0)
    assert abs(f["dnl_max"]) < 1e-9 and f["step_min"] == pytest.approx(1.0)
    # the MSB 0.6 LSB short: the step 31 -> 32 is 0.4 LSB of the mean step
    bad = ideal.copy()
    bad[32:] -= 0.6 * lsb
    g = trim.dac_figures(bad, 2.9e-6)
    assert g["dnl_at"] == 31 and g["dnl_max"] == pytest.approx(0.4 * lsb / g["lsb"] - 1, rel=1e-9)
    assert g["dnl_max"] < -0.5 and 0 < g["step_min"] < 0.5
    # non-monotonic: the MSB 1.5 LSB short
    worse = ideal.copy()
    worse[32:] -= 1.5 * lsb
    assert trim.dac_figures(worse, 2.9e-6)["step_min"] < 0


def test_dac_measure_second_method_and_missing_codes():
    from pumpclk.sim import Cond, Job
    n0, nd = 63, 95
    lsb = 2.9e-6 / nd
    res = {f"ib4_c{c}": (n0 + c) * lsb for c in range(64)}
    # the supply current: the diode's constant current plus IB4
    res.update({f"idd_c{c}": 2.9e-6 + (n0 + c) * lsb for c in range(64)})
    job = Job("trimdac_dc", Cond(), {"itune": 2.9e-6})
    m = trim.dac_measure(job, res)
    assert m["m2_dnl_max"] == pytest.approx(m["dnl_max"], abs=1e-9) and m["m2_lsb"] == pytest.approx(lsb)
    del res["idd_c17"]
    assert "error" in trim.dac_measure(job, res)


def test_dac_codes_text_alters_only_changed_bits():
    t = trim.dac_codes_text(3, 1.8)
    assert t.count("\nop") + t.startswith("op") == 8
    lines = t.splitlines()
    # code 0 sets every bit; 3 -> 4 changes all three bits; 4 -> 5 only bit 0
    assert lines[:3] == ["alter vtrim0 = 0", "alter vtrim1 = 0", "alter vtrim2 = 0"]
    i4 = lines.index("echo RESULT itn_c3 $&it") + 1
    assert lines[i4:i4 + 3] == ["alter vtrim0 = 0", "alter vtrim1 = 0", "alter vtrim2 = 1.8"]
    i5 = lines.index("echo RESULT itn_c4 $&it") + 1
    assert lines[i5] == "alter vtrim0 = 1.8" and lines[i5 + 1] == "op"


def test_the_200khz_setting_carries_the_dacs_gain_at_low_current(tmp_path):
    # the sizing's dac_gain_200k against the DAC simulated again (kit models, tt 27 C 1.8 V): its gain
    # at the mid code at the 200 kHz ITUNE over that at the 2 MHz ITUNE
    from pumpclk import benches, netlist
    from pumpclk.blocks.trimdac import trimdac
    from pumpclk.sim import Cond, run_many
    p = tmp_path / "trimdac.spice"
    netlist.write(trimdac(), p)
    nl = benches.Netlists(tmp_path / "pump.spice", trimdac=p, label="test_gain")
    jobs = [trim.dac_job(nl, Cond(), itune=i, name=f"test_gain_{k}")
            for k, i in enumerate((benches.S.itune_2mhz, benches.S.ib4_200khz))]
    g = [r["gain_mid"] for r in run_many(jobs, trim.dac_measure, label="test")]
    assert g[1] / g[0] == pytest.approx(benches.S.choices.dac_gain_200k, rel=0.005)
    assert benches.S.itune_200khz == pytest.approx(benches.S.ib4_200khz / benches.S.choices.dac_gain_200k)


@pytest.mark.parametrize("scale", [0.85, 1.0, 1.17])
@pytest.mark.parametrize("layout", [False, True])
def test_a_clock_of_the_equations_shape_is_trimmed_in_two_rounds(scale, layout):
    """The prediction from the mid code (the sizing equation through the clock measured there) and
    its neighbour bracket 2 MHz: three runs in two rounds, the nearest code found."""
    from pumpclk.benches import ITUNE_NOM, S
    f_of = lambda c: scale * S.f_for(ITUNE_NOM * trim.gain(c), layout=layout)  # noqa: E731
    s = trim.Search("tt", layout=layout)
    rounds = 0
    while todo := s.next_codes():
        for c in todo:
            s.tried[c] = f_of(c)
        rounds += 1
    best = min(range(TRIM_MAX + 1), key=lambda c: abs(f_of(c) - trim.F_TARGET))
    assert s.result()["code"] == best and rounds == 2 and len(s.tried) <= 3
