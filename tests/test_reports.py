"""Every report in reports/ is what its renderer writes from its committed data file (reports/data/),
and the mismatch statistics name the same worst run as the spec check."""
import copy
import json
import shutil

import pytest

from pumpclk import datasheet, flow, reports, signoff_report, spec
from conftest import CASES


@pytest.mark.parametrize("name", sorted(reports.FILES))
def test_committed_report_is_rendered_from_its_committed_data(name):
    md, js = reports.paths(name)
    assert js.exists(), f"{js} missing: run the target that writes {md.name} (make datasheet / hand / signoff-report)"
    want = reports.rendered(name)
    assert md.read_text() == want, (f"{md.name} differs from what reports/data/{js.name} renders to: "
                                    "re-render with `make reports`; a report is written only from its data")


def test_rendering_reads_no_kit_and_no_simulation(monkeypatch):
    """The hand analysis re-renders from its data with no kit installed (no ngspice, no model files)."""
    monkeypatch.setenv("PDK", "nokit")
    assert reports.rendered("hand") == reports.paths("hand")[0].read_text()


def test_check_catches_a_one_digit_edit(tmp_path):
    """The planted fault: one digit of a committed report changed outside the renderer."""
    rep = tmp_path / "reports"
    shutil.copytree(reports.REPORTS, rep, ignore=shutil.ignore_patterns("*.png"))
    assert reports.check(rep) == []
    md = rep / "datasheet.md"
    text = md.read_text()
    i = next(i for i, ch in enumerate(text) if ch.isdigit() and i > text.index("## Specification"))
    md.write_text(text[:i] + str((int(text[i]) + 1) % 10) + text[i + 1:])
    bad = reports.check(rep)
    assert len(bad) == 1 and bad[0].startswith("datasheet.md: differs"), bad


def test_save_renders_from_the_file_it_wrote(tmp_path):
    data = signoff_report.none_recorded("abc1234", "2026-12-17")
    md = reports.save("signoff", data, reports=tmp_path)
    assert json.loads((tmp_path / "data" / "signoff.json").read_text()) == data
    assert md.read_text() == reports.rendered("signoff", tmp_path)
    assert "No sign-off has been recorded for the circuit at commit abc1234" in md.read_text()


# --- the mismatch worst case: farthest from the target (VDD/2), as the spec row holds it ---------

MID_MV = [8, 9, 10, 11, 12, -7]  # mean 7.2 mV: farthest from the mean is -7, farthest from VDD/2 is +12
F_MHZ = [2.30, 2.25, 2.41, 2.28, 2.33, 2.36]


def _mc_results(conditions="signoff"):
    r = json.loads((CASES / "results_good.json").read_text())
    r["schematic"]["wfg_mc"] = {f"tt/27C/1.8V/mc{i + 1}": {"mid_err": m * 1e-3, "freq": f * 1e6}
                                for i, (m, f) in enumerate(zip(MID_MV, F_MHZ))}
    r["meta"] = {"schematic": {"conditions": conditions, "seconds": 60}}
    return r


def _mc_only(r):
    """The results with only the mismatch run: the midpoint row's worst is then the mismatch worst."""
    return {"schematic": {"wfg_mc": r["schematic"]["wfg_mc"]}}


def test_mismatch_worst_is_farthest_from_vdd_half_not_from_the_mean():
    r = _mc_results()
    sp = flow.load_spec()
    row = next(c for c in spec.check(sp, _mc_only(r), "schematic") if c.row["name"] == "midpoint")
    assert row.value == pytest.approx(12.0) and row.where.endswith("/mc5")
    data = datasheet.collect(r, CASES / "results_good.json", plots=False, date="2026-12-17", commit="abc1234")
    data = json.loads(reports.dumps(data))
    ms = datasheet.mismatch(data)
    assert ms["mid"]["worst"] * 1e3 == pytest.approx(row.value)  # the datasheet's worst is the spec row's
    assert ms["worst_run"] == "tt/27C/1.8V/mc5"
    assert abs(ms["mid"]["mean"] * 1e3 - (-7)) > abs(ms["mid"]["mean"] * 1e3 - 12)  # the mean would pick -7
    # the clock's spread: its lowest and highest run
    assert ms["freq"]["min"] == pytest.approx(2.25e6) and ms["freq"]["max"] == pytest.approx(2.41e6)
    text = datasheet.render(data)
    mc = text.split("## Mismatch (fixed seeds)")[1].split("##")[0]
    assert "| midpoint - VDD/2 (mV) | 6 | 7.17 |" in mc and mc.rstrip().splitlines()[-2].endswith("| 12.00 |")
    assert "| 2.2500 | 2.4100 | - |" in mc
    rec = signoff_report.render(json.loads(reports.dumps(
        signoff_report.collect(r, {}, "abc1234", "2026-12-17", sp))))
    assert "worst (farthest from VDD/2) 12.00 mV" in rec and "2.250-2.410 MHz" in rec


def test_signoff_record_refuses_a_ci_run():
    with pytest.raises(ValueError, match="not a sign-off set"):
        signoff_report.collect(_mc_results("ci"), {}, "abc1234", "2026-12-17")


def test_datasheet_data_is_the_subset_it_uses():
    r = _mc_results("ci")
    r["schematic"]["pump_off"]["ff/125C/1.98V"]["unread_figure"] = 1.0
    data = datasheet.collect(copy.deepcopy(r), CASES / "results_good.json", plots=False, date="d", commit="c")
    assert "unread_figure" not in data["results"]["schematic"]["pump_off"]["ff/125C/1.98V"]
    assert data["results"]["schematic"]["pump_off"]["ff/125C/1.98V"]["i_off"] == r["schematic"]["pump_off"]["ff/125C/1.98V"]["i_off"]
    assert data["results"]["layout"] == {"area_mm2": r["layout"]["area_mm2"]}


# --- the Trim section: every figure from the results data ---------------------------------------

def _trim_results():
    """results_good with made-up trim benches, made by the trim module's own code: the search driven by
    a clock model f = f_mid x G(code)**0.8 at each part, the DAC's figures from a made-up IB4 per code."""
    import numpy as np
    from pumpclk import trim
    r = json.loads((CASES / "results_good.json").read_text())
    f_mid = {"tt": 2.30e6, "ss": 2.10e6, "hh": 1.70e6}
    out = {"pump_trim": {}, "pump_trimmed": {}, "pump_trim200": {}, "trimdac_dc": {}}
    for corner, f0 in f_mid.items():
        s = trim.Search(corner)
        while True:
            todo = s.next_codes()
            if not todo:
                break
            for c in todo:
                s.tried[c] = f0 * trim.gain(c) ** 0.8
                s.m2[c] = s.tried[c] * 1.0002
        res = s.result()
        k = trim.trim_cond(corner).label()
        out["pump_trim"][k] = res
        out["pump_trimmed"][k] = {"freq": res["freq"], "code": res["code"]}
        out["pump_trimmed"][f"{corner}/125C/1.62V"] = {"freq": res["freq"] * 0.91, "code": res["code"]}
        out["pump_trim200"][k] = {"freq": 203.1e3, "freq_err": 0.0155, "code": res["code"]}
    itune = 2.912e-6
    ib4 = itune * (63 + np.arange(64)) / 95 * (1 + 0.001 * np.sin(np.arange(64)))
    out["trimdac_dc"]["tt/27C/1.8V"] = trim.dac_figures(ib4, itune)
    r["schematic"].update(out)
    return r, out


def test_datasheet_trim_section_from_the_data(monkeypatch, tmp_path):
    from pumpclk import trim
    r, out = _trim_results()
    monkeypatch.setattr(datasheet, "REPORTS", tmp_path)
    data = datasheet.collect(r, CASES / "results_good.json", plots=True, sim_dir=tmp_path / "nosim",
                             date="2026-12-17", commit="abc1234")
    data = json.loads(reports.dumps(data))
    assert ["Clock against the trim code", "plot_trim.png"] in data["plots"] and (tmp_path / "plot_trim.png").exists()
    text = datasheet.render(data)
    pins = text.split("## Pins")[1].split("##")[0]
    assert "| TRIM0..TRIM5 | input | trim code, TRIM0 the LSB: static CMOS inputs" in pins
    assert "untrimmed = the mid code 32" in pins and "N0 = 63, N_D = 95" in pins
    sec = text.split("## Trim\n")[1].split("\n## ")[0]
    hh = out["pump_trim"]["hh/27C/1.8V"]
    tried = ", ".join(f"{c}: {f / 1e6:.4f}" for c, f in zip(hh["codes"], hh["freqs"]))
    assert f"| hh/27C/1.8V | schematic | {tried} | {hh['code']} |" in sec
    assert f"{hh['freq_err'] * 100:+.2f} %" in sec and abs(hh["freq_err"]) < 0.01
    assert "![Clock against the trim code](plot_trim.png)" in sec and "plot_trim.png" not in text.split("## Plots")[1]
    # the trimmed clock: the 125 C point of each part at its code
    ss = out["pump_trimmed"]["ss/125C/1.62V"]
    assert f"| ss/125C/1.62V | {ss['code']} | {ss['freq'] / 1e6:.4f} | {(ss['freq'] / 2e6 - 1) * 100:+.2f} % |" in sec
    assert "| tt/27C/1.8V | " in sec.split("### The 200 kHz")[1] and "203.1 | +1.55 %" in sec
    d = out["trimdac_dc"]["tt/27C/1.8V"]
    assert f"| tt/27C/1.8V | schematic | {d['gain_mid']:.4f} | {d['gain_min']:.4f} | {d['gain_max']:.4f} |" in sec
    assert f"{d['dnl_max']:+.3f} ({d['dnl_at']})" in sec and "| yes |" in sec
    assert f"{trim.TRIM_TEMP:g} C, {trim.TRIM_VDD:g} V" in sec
    # the search's table does not hold an error typed in: one changed figure changes the text
    data["results"]["schematic"]["pump_trim"]["hh/27C/1.8V"]["freq_err"] = 0.0123
    assert "+1.23 %" in datasheet.render(data).split("## Trim\n")[1].split("\n## ")[0]


def test_datasheet_without_trim_results_says_so():
    r = json.loads((CASES / "results_good.json").read_text())
    data = json.loads(reports.dumps(datasheet.collect(r, CASES / "results_good.json", plots=False, date="d", commit="c")))
    sec = datasheet.render(data).split("## Trim\n")[1].split("\n## ")[0]
    assert "(no trim in the results)" in sec and "(no trimmed clock in the results)" in sec
    del data["trim"]  # a datasheet made before the trim DAC
    assert "made before the trim DAC" in datasheet.render(data)
