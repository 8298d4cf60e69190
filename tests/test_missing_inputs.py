"""No gate passes on missing input: each gate with its input removed, and with it garbled, fails
with a one-line reason (the spec check, the unmet verdict, the crosscheck, both DRC decks, LVS,
the datasheet, the PEX capacitance check; the fault runner's own cases are in test_faults.py)."""
import json
import shutil
import subprocess
from pathlib import Path

import pytest

from pumpclk import cli, flow, twomethod
from pumpclk.layout import signoff

SPEC = flow.load_spec()
PVT = ["tt/27C/1.8V", "ss/125C/1.62V", "ff/-40C/1.98V"]


def _full() -> dict:
    """Results with every run the CI set expects on both labels, every figure of every row passing
    and measured twice (the same value): the check and the crosscheck pass on it."""
    rows = SPEC["rows"]
    out: dict = {"meta": {}}
    good = {"min": 1.0, "above": 1.0, "max": -1.0, "below": -1.0}
    for lab in ("schematic", "post_layout"):
        keys = flow.expected_keys("ci", post=lab.startswith("post"), spec=SPEC, results=out)
        res: dict = {}
        for row in rows:
            lim = row["limit"]
            sc = float(row.get("scale", 1.0))
            for src in row["from"]:
                bench, fig = src.split(".")
                if bench == "layout":
                    continue
                for k in keys.get(bench, []):
                    vdd = float(k.split("/")[2][:-1])
                    if "absmax" in lim:
                        x = 0.0
                    else:
                        side = next(iter(lim))
                        from pumpclk import spec as spec_mod
                        x = spec_mod._limit(lim[side], vdd) + good[side] * 1e-3 * max(1.0, abs(spec_mod._limit(lim[side], vdd)))
                        if len(lim) == 2:  # min and max: the middle
                            x = (spec_mod._limit(lim["min"], vdd) + spec_mod._limit(lim["max"], vdd)) / 2
                    r = res.setdefault(bench, {}).setdefault(k, {})
                    r[fig] = x / sc
                    r[f"m2_{fig}"] = x / sc
        out[lab] = res
        out["meta"][lab] = {"conditions": "ci"}
    out["layout"] = {"area_mm2": 0.02, "m2_area_mm2": 0.02}
    return out


def _write(tmp_path, data, name="r.json") -> str:
    f = tmp_path / name
    f.write_text(json.dumps(data))
    return str(f)


@pytest.fixture
def full(monkeypatch):
    monkeypatch.setattr(flow, "LAYOUT_JSON", Path("/nonexistent/layout.json"))
    return _full()


def _one_line(capsys) -> str:
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1, err
    return err[0]


CHECK = ["check", "--stage", "layout", "--post", "post_layout", "--results"]


def test_the_spec_check_passes_on_whole_results(tmp_path, full, capsys):
    assert cli.main(CHECK + [_write(tmp_path, full)]) == 0, capsys.readouterr().out[-2000:]


@pytest.mark.parametrize("cut", ["post_layout", "schematic"])
def test_the_spec_check_fails_without_a_label(tmp_path, full, capsys, cut):
    del full[cut]
    assert cli.main(CHECK + [_write(tmp_path, full)]) == 2
    assert f"no results labelled {cut!r}" in _one_line(capsys)


def test_the_spec_check_fails_without_the_condition_set(tmp_path, full, capsys):
    del full["meta"]["post_layout"]
    assert cli.main(CHECK + [_write(tmp_path, full)]) == 2
    assert "records no condition set" in _one_line(capsys)


def test_a_condition_that_did_not_run_fails_even_for_a_listed_row(tmp_path, full, capsys):
    # the start-up bench's ss/125C/1.62V run gone from both labels: vout (on the unmet list) and
    # every other row reading that bench are not measured there
    for lab in ("schematic", "post_layout"):
        del full[lab]["pump_start"]["ss/125C/1.62V"]
    assert cli.main(CHECK + [_write(tmp_path, full)]) == 1
    out = capsys.readouterr().out
    assert "vout (schematic: FAIL, not measured at pump_start@ss/125C/1.62V; on the unmet list" in out


def test_a_listed_row_still_needs_its_figure(tmp_path, full, capsys):
    for lab in ("schematic", "post_layout"):
        for k in full[lab]["pump_start"]:
            full[lab]["pump_start"][k].pop("vout")
    assert cli.main(CHECK + [_write(tmp_path, full)]) == 1
    assert "vout (post-layout: FAIL, not measured" in capsys.readouterr().out


@pytest.mark.parametrize("argv", [CHECK, XC_ARGS := ["crosscheck", "--results"], ["datasheet", "--results"]])
def test_garbled_results_fail_with_one_line(tmp_path, capsys, argv):
    f = tmp_path / "r.json"
    f.write_text("{ this is not json")
    assert cli.main(argv + [str(f)]) == 2
    assert "error:" in _one_line(capsys)


def test_a_garbled_figure_fails_the_spec_check_and_the_crosscheck(tmp_path, full, capsys):
    full["post_layout"]["pump_start"]["tt/27C/1.8V"]["vout"] = "3.4 V"   # not a number
    assert cli.main(CHECK + [_write(tmp_path, full)]) != 0
    capsys.readouterr()
    assert cli.main(["crosscheck", "--labels", "schematic,post_layout", "--table", str(tmp_path / "t.md"),
                     "--results", _write(tmp_path, full, "r2.json")]) != 0


# ------------------------------------------------------------------ the crosscheck
XC = ["crosscheck", "--labels", "schematic,post_layout", "--results"]


def test_the_crosscheck_passes_on_whole_results(tmp_path, full, capsys):
    assert cli.main(XC + [_write(tmp_path, full), "--table", str(tmp_path / "t.md")]) == 0, capsys.readouterr().out[-1500:]


def test_the_crosscheck_fails_on_empty_labels(tmp_path, full, capsys):
    full["schematic"], full["post_layout"] = {}, {}
    assert cli.main(XC + [_write(tmp_path, full), "--table", str(tmp_path / "t.md")]) == 1
    assert "DISAGREE" in capsys.readouterr().out


def test_the_crosscheck_fails_without_a_label_or_its_set(tmp_path, full, capsys):
    g = dict(full)
    del g["post_layout"]
    assert cli.main(XC + [_write(tmp_path, g), "--table", str(tmp_path / "t.md")]) == 2
    assert "no results labelled 'post_layout'" in _one_line(capsys)
    del full["meta"]["schematic"]
    assert cli.main(XC + [_write(tmp_path, full), "--table", str(tmp_path / "t.md")]) == 2
    assert "records no condition set" in _one_line(capsys)


def test_the_crosscheck_fails_when_a_required_figure_is_measured_by_neither(tmp_path, full, capsys):
    r = full["post_layout"]["pump_start"]["tt/27C/1.8V"]
    r.pop("vout"), r.pop("m2_vout")
    assert cli.main(XC + [_write(tmp_path, full), "--table", str(tmp_path / "t.md")]) == 1
    assert "not compared: measured by neither method" in capsys.readouterr().out


def test_required_comparisons_follow_the_rows_and_the_runs():
    req = twomethod.required(SPEC, {"post_layout": flow.expected_keys("ci", post=True, spec=SPEC)})
    assert ("post_layout", "pump_start", "ss/125C/1.62V", "vout") in req
    assert not any(b in ("wfg_osc", "trimdac_dc") for _, b, _, _ in req)  # the schematic's cells only


# ------------------------------------------------------------------ the datasheet
def test_the_datasheet_writes_nothing_without_results(tmp_path, capsys, monkeypatch):
    from pumpclk import datasheet, reports
    monkeypatch.setattr(reports, "REPORTS", tmp_path / "reports")
    monkeypatch.setattr(datasheet, "REPORTS", tmp_path / "reports")
    assert cli.main(["datasheet", "--results", str(tmp_path / "none.json")]) == 2
    assert "no results file" in _one_line(capsys)
    f = tmp_path / "r.json"
    f.write_text(json.dumps({"schematic": {"pump_start": {}}, "meta": {}}))
    assert cli.main(["datasheet", "--results", str(f)]) == 2
    assert "no 'post_layout' results" in _one_line(capsys)
    assert not (tmp_path / "reports").exists()


# ------------------------------------------------------------------ DRC and LVS on a GDS that does not read
@pytest.fixture(scope="module")
def gds_cases(tmp_path_factory):
    from pumpclk.layout import gates
    d = tmp_path_factory.mktemp("gds")
    good = gates.met1_width(d / "good", 0.14)
    out = {"good": good}
    (d / "empty.gds").write_bytes(b"")
    out["empty"] = d / "empty.gds"
    data = good.read_bytes()
    (d / "truncated.gds").write_bytes(data[: len(data) // 2])
    out["truncated"] = d / "truncated.gds"
    g = bytearray(data)
    g[8:40] = b"\xff" * 32
    (d / "garbled.gds").write_bytes(bytes(g))
    out["garbled"] = d / "garbled.gds"
    return out


def _drc(gds, top, work, capsys):
    rc = signoff.drc(gds, top, work)
    return rc, capsys.readouterr().out


@pytest.mark.parametrize("case", ["empty", "truncated", "garbled"])
def test_each_drc_deck_fails_on_a_gds_that_does_not_read(gds_cases, tmp_path, capsys, case):
    top = gds_cases["good"].stem
    rc, out = _drc(gds_cases["good"], top, tmp_path / "ok", capsys)
    assert rc == 0 and "magic drc(full): 0 error boxes" in out
    rc, out = _drc(gds_cases[case], top, tmp_path / case, capsys)
    assert rc == 1
    assert "drc: magic could not check:" in out and "the GDS does not read" in out, out
    assert "drc: klayout failed" in out or "klayout's report cannot be read" in out, out


def test_magic_alone_fails_a_gds_without_the_top_cell(gds_cases, tmp_path, capsys):
    rc, out = _drc(gds_cases["good"], "nosuchcell", tmp_path / "x", capsys)
    assert rc == 1 and "no cell nosuchcell" in out


def test_lvs_fails_on_a_schematic_netlist_it_cannot_read(tmp_path, capsys):
    # the LVS gate's one-transistor cell passes against its schematic, then the schematic garbled
    # and missing fail
    from pumpclk.layout import gates
    gds, _ = gates.nfet_cell(tmp_path / "layout")
    net = gates._schematic(tmp_path / "n.spice", gates.W_DRAWN)
    args = ["lvs", "--gds", str(gds), "--top", "gate_nfet", "--netlist", str(net)]
    assert signoff.main(args + ["--work", str(tmp_path / "ok")]) == 0, capsys.readouterr().out
    capsys.readouterr()
    for text in ("\x00\x01 not spice", ".subckt gate_nfet D G S B\nX0 D G S B sky130_fd_pr__nfet_01v8 w=abc l=0.15\n.ends\n",
                 None):
        if text is None:
            net.unlink()
        else:
            net.write_text(text)
        rc = signoff.main(args + ["--work", str(tmp_path / "bad")])
        out = capsys.readouterr().out
        assert rc == 1 and "lvs: FAIL" in out, out


def test_lvs_fails_on_a_gds_that_does_not_read(gds_cases, tmp_path, capsys):
    net = tmp_path / "n.spice"
    net.write_text(".subckt gate_met1_w140\n.ends\n")
    for case in ("empty", "garbled"):
        rc = signoff.main(["lvs", "--gds", str(gds_cases[case]), "--top", "gate_met1_w140", "--netlist", str(net),
                           "--work", str(tmp_path / f"lvs_{case}")])
        out = capsys.readouterr().out
        assert rc == 1 and "lvs: FAIL: magic extract: the GDS does not read" in out, out


@pytest.mark.parametrize("text,msg", [
    ("", "no element found"),
    ("<report-database><categories/></report-database>", "categories and items"),
    ("<report-database><items/></report-database>", "categories and items"),
    ("<other><categories/><items/></other>", "categories and items"),
    ("<report-database><categories/><items><item><category>'m1.2'</category></item>", "no element found"),
])
def test_a_klayout_report_without_its_sections_cannot_be_counted(tmp_path, text, msg):
    f = tmp_path / "r.lyrdb"
    f.write_text(text)
    with pytest.raises(ValueError, match=msg):
        signoff.klayout_count(f)


def test_a_klayout_report_counts_its_items(tmp_path):
    f = tmp_path / "r.lyrdb"
    f.write_text("<report-database><categories/><items><item><category>'m1.2'</category></item>"
                 "<item><category>'m1.2'</category></item><item><category>'li.1'</category></item></items>"
                 "</report-database>")
    assert signoff.klayout_count(f) == (3, {"m1.2": 2, "li.1": 1})
    f.write_text("<report-database><categories/><items/></report-database>")
    assert signoff.klayout_count(f) == (0, {})


def test_git_is_there_for_the_fault_runner():
    assert shutil.which("git") and subprocess.run(["git", "--version"], capture_output=True).returncode == 0


# ------------------------------------------------------------------ the extraction's capacitance check
def test_the_capacitance_check_cannot_pass_on_an_empty_or_garbled_netlist():
    from pumpclk.layout import pex
    good = ".subckt t VSS a b\nC0 a VSS 10f\nC1 b VSS 20f\nC2 a b 1f\n.ends\n"
    assert pex.compare_caps(good, good)[0] == 0.0
    for bad in ("", "* nothing here\n", "garbage ### \x00\x01"):
        with pytest.raises(ValueError, match="no capacitor"):
            pex.compare_caps(good, bad)
        with pytest.raises(ValueError, match="no capacitor"):
            pex.compare_caps(bad, good)
    # a net the first netlist does not carry counts as a full difference
    assert pex.compare_caps(good, good.replace(".ends", "C3 c VSS 5f\n.ends"))[0] == 1.0
