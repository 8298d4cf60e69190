"""The command line: bad inputs get a one-line error, exit code 2, and nothing half-written."""
import pytest

from pumpclk import cli


@pytest.mark.parametrize("argv,msg", [
    (["bench", "--itune=-1u"], "give a positive value"),
    (["bench", "--corner", "xx"], "unknown corner"),
    (["bench", "--vdd", "3.3"], "outside 1.2..2.2 V"),
    (["bench", "--iref=abc"], "is not a number"),
    (["bench", "--load", "7"], "outside"),
    (["netlist", "--param", "wfg.nunit_w=0.2"], "below the kit minimum"),
    (["netlist", "--param", "wfg.sym_ratio=1"], "has no parameter 'sym_ratio'"),
    (["netlist", "--param", "trimdac.unit_werr=-0.1"], "has no parameter 'unit_werr'"),
    (["netlist", "--param", "doubler.nosuch=3"], "has no parameter"),
    (["netlist", "--param", "foo.x=1"], "unknown block"),
    (["sim", "--set", "nosuch"], "unknown condition set"),
    (["sim", "--only", "start,nosuch"], "unknown bench 'nosuch'"),
])
def test_bad_input(argv, msg, capsys, tmp_path):
    if argv[0] == "netlist":
        argv = argv + ["--out", str(tmp_path / "nl")]
    rc = cli.main(argv)
    err = capsys.readouterr().err.strip().splitlines()
    assert rc == 2
    assert len(err) == 1 and msg in err[0], err
    assert not (tmp_path / "nl").exists()


def test_si_suffixes():
    assert cli.si("2.86u") == pytest.approx(2.86e-6)
    assert cli.si("5e-6") == pytest.approx(5e-6)
    assert cli.si("1meg") == pytest.approx(1e6)
    assert cli.si("3uA") == pytest.approx(3e-6)


@pytest.mark.parametrize("argv", [["sim", "--set", "ci"], ["bench"], ["hand"], ["trim", "--corner", "hh"]])
def test_unknown_kit_is_one_line_and_writes_nothing(argv, capsys, monkeypatch, tmp_path):
    from pumpclk import sim
    monkeypatch.setenv("PDK", "nokit")
    monkeypatch.setattr(sim, "BUILD", tmp_path / "build")
    rc = cli.main(argv)
    err = capsys.readouterr().err.strip().splitlines()
    assert rc == 2 and len(err) == 1 and "kit 'nokit'" in err[0], err
    assert not (tmp_path / "build").exists()


def test_kit_not_installed_is_one_line(capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    rc = cli.main(["sim", "--set", "ci"])
    err = capsys.readouterr().err.strip().splitlines()
    assert rc == 2 and len(err) == 1 and "not installed under PDK_ROOT" in err[0], err


def test_rows_held_strictly_name_real_rows(capsys, tmp_path):
    import json
    f = tmp_path / "r.json"
    f.write_text(json.dumps({"schematic": {}}))
    rc = cli.main(["check", "--results", str(f), "--rows", "vout,nosuchrow"])
    err = capsys.readouterr().err.strip().splitlines()
    assert rc == 2 and len(err) == 1 and "no row 'nosuchrow'" in err[0], err


@pytest.mark.parametrize("argv,msg", [
    (["trim", "--corner", "xx"], "unknown corner 'xx'; one of tt, ss, ff, sf, fs, ll, hh, hl, lh"),
    (["trim", "--corner", "TT"], "unknown corner 'TT'"),
    (["trim", "--corner", "hh", "--netlist", "/nonexistent/pump.spice"], "--netlist /nonexistent/pump.spice: no such file"),
    (["trim", "--corner", "tt", "--label", "a/b"], "--label 'a/b'"),
])
def test_trim_bad_arguments_one_line_nothing_written(argv, msg, capsys, monkeypatch, tmp_path):
    """The trim command refuses a corner sim.Cond does not know (the process and R/C corners are
    its only valid ones), a missing netlist and a label that cannot name a folder: one line, exit 2,
    before any netlist is written or any simulation starts."""
    from pumpclk import flow, trim
    monkeypatch.setattr(cli, "BUILD", tmp_path / "build")
    monkeypatch.setattr(flow, "write_netlists", lambda *a, **k: pytest.fail("a netlist was written"))
    monkeypatch.setattr(trim, "search", lambda *a, **k: pytest.fail("a simulation was started"))
    rc = cli.main(argv)
    err = capsys.readouterr().err.strip().splitlines()
    assert rc == 2 and len(err) == 1 and msg in err[0], err
    assert not (tmp_path / "build").exists()


def test_trim_netlist_choice(monkeypatch, tmp_path):
    """Default netlist: the extraction if there is one, else the schematic (written when missing)."""
    from pumpclk import flow
    build = tmp_path / "build"
    monkeypatch.setattr(cli, "BUILD", build)
    written = []

    def fake_write(out, *a, **k):
        written.append(out)
        out.mkdir(parents=True, exist_ok=True)
        (out / "pump.spice").write_text("* pump\n")
    monkeypatch.setattr(flow, "write_netlists", fake_write)
    nl, kind = cli.trim_netlist(None, None)
    assert written == [build / "netlist"] and kind.endswith("schematic netlist (build/netlist/pump.spice, written "
                                                            "from the generators)")
    assert nl.pump == (build / "netlist" / "pump.spice").resolve() and nl.label == "cli_schematic"
    # an existing schematic netlist is checked against the generators (written again if they changed)
    nl, kind = cli.trim_netlist(None, "mine")
    assert len(written) == 2 and "checked against the generators" in kind and nl.label == "mine"
    (build / "pex").mkdir()
    (build / "pex" / "pump.spice").write_text("* extracted\n")
    nl, kind = cli.trim_netlist(None, None)
    assert "extracted" in kind and nl.extracted and nl.label == "cli_post_layout"
    assert nl.pump == (build / "pex" / "pump.spice").resolve()


def test_trim_prints_the_code_found_and_the_codes_tried(capsys, monkeypatch, tmp_path):
    """The trim command's report, from a search stood in for (no simulation)."""
    from pumpclk import trim
    build = tmp_path / "build"
    (build / "pex").mkdir(parents=True)
    (build / "pex" / "pump.spice").write_text("* extracted\n")
    monkeypatch.setattr(cli, "BUILD", build)

    def fake_search(nl, corners, label="", **k):
        s = trim.Search(corners[0])
        s.tried = {32: 1.80e6, 45: 1.995e6, 46: 2.012e6}
        s.m2 = {45: 1.996e6}
        return {corners[0]: s}
    monkeypatch.setattr(trim, "search", fake_search)
    rc = cli.main(["trim", "--corner", "hh"])
    out = capsys.readouterr().out
    assert rc == 0
    assert "hh/27C/1.8V on the extracted netlist" in out
    assert "| 45 (found) | " in out and "| 32 (untrimmed) | 1.0000 | 1.8000 | -10.00 % |" in out
    assert "code 45 (TRIM5..TRIM0 = 101101), clock 1.9950 MHz, error -0.25 %" in out
    # outside the spec row's +/-1 %: said, and a non-zero exit
    monkeypatch.setattr(trim, "search", lambda nl, corners, label="", **k: {corners[0]: trim.Search(
        corners[0], tried={63: 1.90e6})})
    assert cli.main(["trim", "--corner", "hh"]) == 1
    out = capsys.readouterr().out
    assert "outside +/-1 % (spec row clock_trim) (the code is at an end of the range)" in out
