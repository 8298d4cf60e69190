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
                                    "re-render with `make reports`, never edit it by hand")


def test_rendering_reads_no_kit_and_no_simulation(monkeypatch):
    """The hand analysis re-renders from its data with no kit installed (no ngspice, no model files)."""
    monkeypatch.setenv("PDK", "nokit")
    assert reports.rendered("hand") == reports.paths("hand")[0].read_text()


def test_check_catches_a_one_digit_edit(tmp_path):
    """The planted fault: one digit of a committed report changed by hand."""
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
