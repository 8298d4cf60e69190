"""reports/signoff.md: stage times, the points that ran, and a verdict that follows the spec check."""
import copy
import json

from pumpclk import signoff_report
from conftest import CASES

LOG = """=== stage netlist: 4 s (ok)
=== stage sim: 3115 s (ok)
=== stage sim: 3200 s (ok)
=== stage post: 5000 s (FAILED)
"""


def _res():
    r = json.loads((CASES / "results_good.json").read_text())
    r["meta"] = {"schematic": {"conditions": "signoff", "seconds": 600}}
    for fig in r["schematic"]["pump_start"].values():
        fig["mid_err"] = 0.002  # the case's start-up runs carry no midpoint
    return r


def test_stage_times_take_the_last_run_of_each_stage():
    assert signoff_report.stage_times(LOG) == {"netlist": 4, "sim": 3200, "post": 5000}


def _render(results, stages):
    return signoff_report.render(signoff_report.collect(results, stages, "abc1234", "2026-12-16"))


def test_record_names_the_points_and_its_verdict_follows_the_check():
    text = _render(_res(), {"sim": 60})
    assert "commit abc1234" in text and "condition set `signoff`" in text
    assert "`toggle` (long form), `200k_cold`" in text  # the sign-off form of the benches
    # the case lacks most benches (those rows are listed as not measured), but its midpoint passes
    assert "midpoint" not in text.split("## Result: ")[1].splitlines()[0]
    bad = copy.deepcopy(_res())
    bad["schematic"]["wfg_osc"]["tt/27C/1.8V"]["mid_err"] = 0.025
    t_bad = _render(bad, {})
    assert "midpoint" in t_bad.split("## Result: ")[1].splitlines()[0]
    assert "| midpoint |" in t_bad and "FAIL" in t_bad


# --- where the time goes, the points per label, the extracted pump under mismatch -----------------

SCH_MC = {1: (5.0, 2.31), 2: (-3.0, 2.28), 3: (8.0, 2.35), 4: (1.0, 2.29), 5: (-6.0, 2.26), 6: (2.0, 2.33)}
POST_MC = {1: (7.0, 2.02), 2: (-1.0, 1.97), 3: (12.5, 2.05), 4: (0.5, 1.99)}  # mV, MHz
SCH_NOM = (1.0, 2.30)
POST_NOM = (2.0, 2.00)
TIMING = {"schematic": {"pump_start": {"runs": 65, "sim_seconds": 7000.0, "cpu_seconds": 6500.0, "measure_seconds": 300.0},
                        "wfg_mc": {"runs": 50, "sim_seconds": 900.0, "cpu_seconds": 800.0, "measure_seconds": 40.0}},
          "post_layout": {"pump_start": {"runs": 14, "sim_seconds": 9000.0, "cpu_seconds": 8400.0, "measure_seconds": 500.0},
                          "pump_mc": {"runs": 4, "sim_seconds": 2600.0, "cpu_seconds": 2400.0, "measure_seconds": 100.0}}}


def _full(post_mid3=POST_MC[3][0]):
    mc = {**POST_MC, 3: (post_mid3, POST_MC[3][1])}
    sch = {"wfg_osc": {"tt/27C/1.8V": {"mid_err": SCH_NOM[0] * 1e-3, "freq": SCH_NOM[1] * 1e6}},
           "wfg_mc": {f"tt/27C/1.8V/mc{s}": {"mid_err": m * 1e-3, "freq": f * 1e6} for s, (m, f) in SCH_MC.items()},
           "pump_start": {"tt/27C/1.8V": {"vout": 3.45, "freq": 2.25e6, "mid_err": 0.002},
                          "ss/125C/1.62V": {"vout": 3.11, "freq": 2.0e6, "mid_err": 0.003}}}
    post = {"pump_start": {"tt/27C/1.8V": {"vout": 3.39, "freq": POST_NOM[1] * 1e6, "mid_err": POST_NOM[0] * 1e-3},
                           "ss/125C/1.62V": {"vout": 3.04, "freq": 1.8e6, "mid_err": 0.004}},
            "pump_mc": {f"tt/27C/1.8V/mc{s}": {"mid_err": m * 1e-3, "freq": f * 1e6} for s, (m, f) in mc.items()}}
    meta = {lab: {"conditions": cs, "commit": "abc1234", "seconds": 60, "benches": TIMING[lab]}
            for lab, cs in (("schematic", "signoff"), ("post_layout", "signoff_post"))}
    return {"schematic": sch, "post_layout": post, "meta": meta}


def _rec(results):
    from pumpclk import reports
    return signoff_report.render(json.loads(reports.dumps(signoff_report.collect(results, {"sim": 60}, "abc1234",
                                                                                    "2026-12-18"))))


def test_record_shows_where_the_time_goes_per_label_and_bench():
    text = _rec(_full())
    part = text.split("## Where the time goes")[1].split("##")[0]
    for lab, bs in TIMING.items():
        cpu_all = sum(b["cpu_seconds"] for b in bs.values())
        for name, b in bs.items():
            assert (f"| {lab} | {name} | {b['runs']} | {b['sim_seconds']:.0f} | {b['cpu_seconds']:.0f} | "
                    f"{b['cpu_seconds'] / b['runs']:.0f} | {b['measure_seconds']:.0f} | "
                    f"{b['cpu_seconds'] / cpu_all * 100:.0f} % |") in part, (lab, name)
        assert f"| {lab} | all | {sum(b['runs'] for b in bs.values())} |" in part
    no_times = _full()
    for m in no_times["meta"].values():
        del m["benches"]
    assert "Not recorded" in _rec(no_times).split("## Where the time goes")[1].split("##")[0]


def test_record_names_every_point_of_each_label():
    text = _rec(_full())
    ran = text.split("## What ran")[1].split("##")[0]
    assert "The points: ss/125C/1.62V, tt/27C/1.8V; the mismatch run: 6 seeds at tt/27C/1.8V." in ran
    assert "the start-up bench at 4 seeds: " + ", ".join(f"tt/27C/1.8V/mc{s}" for s in POST_MC) in ran
    # the mismatch seeds are not PVT points of the post-layout run
    assert "at 2 points: ss/125C/1.62V, tt/27C/1.8V" in ran


def test_record_sets_the_extracted_pump_under_mismatch_beside_the_schematic_seeds():
    text = _rec(_full())
    part = text.split("## Mismatch after extraction")[1]
    import statistics
    sig_f = statistics.stdev(f / SCH_NOM[1] - 1 for _, f in SCH_MC.values())
    sig_m = statistics.stdev(m - SCH_NOM[0] for m, _ in SCH_MC.values())
    for s, (m, f) in POST_MC.items():
        df, dm = f / POST_NOM[1] - 1, m - POST_NOM[0]
        sm, sf = SCH_MC[s]
        assert (f"| {s} | {sf:.4f} | {sm:.2f} | {f:.4f} | {m:.2f} | {df * 100:+.2f} | {dm:+.2f} | "
                f"{df / sig_f:+.1f}, {dm / sig_m:+.1f} |") in part, s
    assert f"clock sigma {sig_f * 100:.2f} %, midpoint sigma {sig_m:.2f} mV" in part
    worst = max(POST_MC, key=lambda s: abs(POST_MC[s][0]))
    assert f"the farthest from VDD/2 is {POST_MC[worst][0]:.2f} mV at seed {worst}" in part
    # after extraction the midpoint row holds the pump's mismatch runs: one beyond the limit fails it
    bad = _rec(_full(post_mid3=25.0))
    assert "| pump_mc@tt/27C/1.8V/mc3 | FAIL |" in bad and "midpoint" in bad.split("## Result: ")[1].splitlines()[0]
    without = _full()
    del without["post_layout"]["pump_mc"]
    assert "Not run (no `mc_post`" in _rec(without)


def test_verdict_counts_rows_not_labels():
    text = _rec(_full())
    line = text.split("## Result: ")[1].splitlines()[0]
    names = line.split(": ", 1)[1].split(", ")
    assert line.startswith(f"{len(names)} row(s) FAIL") and "vout" in names
