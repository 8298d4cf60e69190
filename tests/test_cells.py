"""The oscillator and the trim DAC as blocks of their own (issue 23): the figures derived from their
runs on made-up inputs (both orders where a least or greatest is taken), their rows' gates at an edge
and on missing runs, the two-method comparison, the DAC's supply current by Kirchhoff, and the
CACE-style datasheets read back against the spec (and held to what the exporter writes)."""
import copy
import math

import pytest
import yaml

from pumpclk import cace, cells, trim, twomethod


def _wfg_runs(f2m: dict, f200: dict | None = None, idd=50e-6):
    """Made-up oscillator runs: {condition label: clock} per setting (method B equal)."""
    out = {}
    for b, fs in (("wfg_2m", f2m), ("wfg_200k", f200 or {k: v / 10 for k, v in f2m.items()})):
        out[b] = {c: {"freq": f, "m2_freq": f, "idd": idd, "m2_idd": idd} for c, f in fs.items()}
    return out


BASE = {"tt/27C/1.8V": 2.0e6, "tt/17C/1.8V": 2.01e6, "tt/37C/1.8V": 1.99e6,
        "tt/27C/1.62V": 1.97e6, "tt/27C/1.98V": 2.03e6}


def test_derived_hand_values():
    d = cells.wfg_derived(_wfg_runs(BASE))
    assert d["wfg_2m_tc"] == pytest.approx((1.99e6 - 2.01e6) / (20 * 2.0e6) * 1e6)       # -500 ppm/C
    assert d["wfg_2m_supply"] == pytest.approx(100 * (2.03e6 - 1.97e6) / (0.36 * 2.0e6))  # +8.33 %/V
    assert d["wfg_2m_ua_per_mhz"] == pytest.approx(50e-6 * 1e6 / 2.0)                    # 25 uA/MHz
    assert d["wfg_2m_err_target"] == pytest.approx(0.0)
    assert d["wfg_2m_spread_max"] == pytest.approx(1.5) and d["wfg_2m_spread_min"] == pytest.approx(-1.5)


@pytest.mark.parametrize("order", [1, -1])
def test_spread_least_and_greatest_both_orders(order):
    f = dict(BASE)
    f["ss/125C/1.62V"] = 2.0e6 * (1 - 0.1 * order)
    f["ff/-40C/1.98V"] = 2.0e6 * (1 + 0.1 * order)
    d = cells.wfg_derived(_wfg_runs(f))
    assert d["wfg_2m_spread_max"] == pytest.approx(10.0)
    assert d["wfg_2m_spread_min"] == pytest.approx(-10.0)


def test_trimmed_spread_is_against_each_corners_own_27c():
    f = dict(BASE)
    f.update({"ss/27C/1.8V": 1.8e6, "ss/125C/1.62V": 1.8e6 * 0.95, "ss/-40C/1.98V": 1.8e6 * 1.02})
    d = cells.wfg_derived(_wfg_runs(f))
    assert d["wfg_2m_trimmed_min"] == pytest.approx(-5.0)
    assert d["wfg_2m_trimmed_max"] == pytest.approx(2.0)
    assert d["wfg_2m_spread_min"] == pytest.approx(100 * (1.8e6 * 0.95 / 2.0e6 - 1))   # untrimmed: against tt


def test_mismatch_statistics_two_methods():
    runs = _wfg_runs(BASE)
    fs = [2.0e6, 2.1e6, 1.9e6, 2.05e6]
    runs["wfg_mc"] = {f"tt/27C/1.8V/mc{i}": {"freq": f, "m2_freq": f, "mid_err": 1e-3 * i, "m2_mid_err": 1e-3 * i}
                      for i, f in enumerate(fs, 1)}
    a, b = cells.wfg_derived(runs), cells.wfg_derived(runs, m2=True)
    mu = sum(fs) / 4
    sd = math.sqrt(sum((x - mu) ** 2 for x in fs) / 3)
    assert a["mc_freq_sigma_pct"] == pytest.approx(100 * sd / mu) == pytest.approx(b["mc_freq_sigma_pct"])
    assert a["mc_mid_worst"] == pytest.approx(4e-3)


def test_derived_leaves_out_what_it_cannot_compute():
    runs = _wfg_runs({"tt/27C/1.8V": 2.0e6})
    d = cells.wfg_derived(runs)
    assert "wfg_2m_tc" not in d and "wfg_2m_supply" not in d
    assert cells.wfg_derived({}) == {}


# ------------------------------------------------------------------------ the rows
def _full(cset="ci", post=True):
    """Made-up results of every expected run, well inside every row."""
    data = {}
    for c in cells.CELLS:
        data[c] = {"layout": {"area_mm2": 0.005}}
        for lab in ("schematic", "post_layout") if post else ("schematic",):
            exp = cells.expected(c, lab, cset)
            d = {}
            for bench, conds in exp.items():
                for k in conds:
                    if c == "wfg":
                        r = {"edges": 10, "freq": 2.2e6 if bench != "wfg_200k" else 0.2e6, "mid_err": -3e-3,
                             "vpp_ratio": 1.0, "duty": 0.5, "idd": 50e-6, "mc_freq_sigma_pct": 1.5}
                    else:
                        r = {"dnl_max": 0.01, "inl_max": 0.01, "step_min": 0.99, "range": 2.0, "gain_mid": 1.01,
                             "idd_max": 7e-6}
                    d.setdefault(bench, {})[k] = r
            data[c][lab] = d
    return data


def _st(data, cell, row, lab):
    return {(c, n, l): ck for c, n, l, ck in cells.check(data)}[(cell, row, lab)].status


def test_made_up_full_results_pass_every_row():
    cks = cells.check(_full())
    assert cks and all(ck.status == "PASS" for *_, ck in cks), [(c, n, l, ck.status) for c, n, l, ck in cks if ck.status != "PASS"]


@pytest.mark.parametrize("f, status", [(2.8e6, "PASS"), (2.8001e6, "FAIL"), (1.5e6, "PASS"), (1.4999e6, "FAIL")])
def test_clock_row_edges_one_condition(f, status):
    d = _full()
    d["wfg"]["post_layout"]["wfg_2m"]["ss/125C/1.62V"]["freq"] = f
    assert _st(d, "wfg", "wfg_f_2m", "post_layout") == status
    assert _st(d, "wfg", "wfg_f_2m", "schematic") == "PASS"


@pytest.mark.parametrize("dnl, status", [(0.5, "PASS"), (-0.5, "PASS"), (0.501, "FAIL"), (-0.501, "FAIL")])
def test_dac_dnl_edges(dnl, status):
    d = _full()
    d["trimdac"]["schematic"]["trimdac_dc"]["ff/-40C/1.98V"]["dnl_max"] = dnl
    assert _st(d, "trimdac", "dac_dnl", "schematic") == status


def test_missing_runs_fail():
    d = _full()
    del d["trimdac"]["post_layout"]
    assert _st(d, "trimdac", "dac_dnl", "post_layout") == "FAIL"
    d = _full()
    del d["wfg"]["schematic"]["wfg_200k"]["tt/37C/1.8V"]
    assert _st(d, "wfg", "wfg_f_200k", "schematic") == "FAIL"
    d = _full()
    del d["wfg"]["layout"]
    assert _st(d, "wfg", "wfg_area", "post_layout") != "PASS"


def test_crosscheck_catches_a_factor_of_two_and_fails_on_nothing():
    d = _full()
    for c in d:
        for lab in ("schematic", "post_layout"):
            for bench, runs in d[c][lab].items():
                for r in runs.values():
                    r.update({f"m2_{k}": v for k, v in list(r.items()) if k in twomethod.TOLERANCES or k == "mc_freq_sigma_pct"})
        d[c]["layout"]["m2_area_mm2"] = d[c]["layout"]["area_mm2"]
    assert cells.crosscheck(d) == 0
    d["wfg"]["post_layout"]["wfg_2m"]["tt/27C/1.8V"]["m2_freq"] = 1.1e6
    assert cells.crosscheck(d) == 1
    assert cells.crosscheck({}) == 1


def test_dac_supply_current_by_kirchhoff():
    n = 2 ** trim.TRIM_BITS
    res = {}
    for k in range(n):
        ib4 = 1e-6 * (63 + k) / 95
        res[f"ib4_c{k}"] = ib4
        res[f"idd_c{k}"] = 3e-6 + ib4
        res[f"itn_c{k}"] = 1e-6
        res[f"iss_c{k}"] = 3e-6 + 1e-6          # VDD + ITUNE in = VSS + IB4 out
    job = type("J", (), {"params": {"itune": 1e-6}})()
    m = trim.dac_measure(job, res)
    assert m["idd_max"] == pytest.approx(3e-6 + 126e-6 / 95)
    assert m["m2_idd_max"] == pytest.approx(m["idd_max"])
    assert m["m2_idd_mid"] == pytest.approx(m["idd_mid"])


# ------------------------------------------------------------------------ the CACE datasheets
def _expected_entry(lim: dict) -> dict:
    out = {}
    if "absmax" in lim:
        out["minimum"], out["maximum"] = -float(lim["absmax"]), float(lim["absmax"])
    for k, side in (("min", "minimum"), ("above", "minimum"), ("max", "maximum"), ("below", "maximum")):
        if k in lim:
            out[side] = float(lim[k])
    return out


def _compare(path, cell) -> list[str]:
    """Differences between a CACE file's limits and the spec's rows (an empty list: the same)."""
    got = cace.read_limits(path)
    bad = []
    for row in cells.load_spec(cell)["rows"]:
        for src in row["from"]:
            ent = got.get((row["name"], src))
            if ent is None:
                bad.append(f"{row['name']} {src}: not in the datasheet")
                continue
            want = _expected_entry(row["limit"])
            have = {s: ent[s]["value"] for s in ("minimum", "maximum") if s in ent}
            if have != want:
                bad.append(f"{row['name']} {src}: {have} against {want}")
            strict = {"above": "minimum", "below": "maximum"}
            for k, side in strict.items():
                if k in row["limit"] and ent[side].get("limit") != k:
                    bad.append(f"{row['name']} {src}: {side} not strict")
    n_rows = sum(len(r["from"]) for r in cells.load_spec(cell)["rows"])
    if len(got) != n_rows:
        bad.append(f"{len(got)} results in the datasheet, {n_rows} in the spec")
    return bad


@pytest.mark.parametrize("cell", ["wfg", "trimdac"])
def test_cace_reads_back_the_specs_limits(cell):
    path = cace.OUT / f"{cell}.yaml"
    assert _compare(path, cell) == []
    d = yaml.safe_load(path.read_text())
    assert d["name"] == cell and d["PDK"] == "sky130A" and str(d["cace_format"]).startswith("5")
    assert list(d["pins"]) == cells.CELLS[cell].pins


@pytest.mark.parametrize("cell", ["wfg", "trimdac"])
def test_committed_cace_is_what_the_exporter_writes(cell):
    assert (cace.OUT / f"{cell}.yaml").read_text() == cace.dumps(cace.datasheet(cell))


def test_a_changed_limit_in_the_datasheet_is_found(tmp_path):
    d = yaml.safe_load((cace.OUT / "trimdac.yaml").read_text())
    d2 = copy.deepcopy(d)
    d2["parameters"]["dac_dnl"]["spec"]["trimdac_dc__dnl_max"]["maximum"]["value"] = 0.6
    p = tmp_path / "trimdac.yaml"
    p.write_text(yaml.safe_dump(d2))
    assert any("dac_dnl" in x for x in _compare(p, "trimdac"))
    d3 = copy.deepcopy(d)
    del d3["parameters"]["dac_monotonic"]
    p.write_text(yaml.safe_dump(d3))
    assert any("dac_monotonic" in x for x in _compare(p, "trimdac"))
