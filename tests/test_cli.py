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
    (["netlist", "--param", "wfg.sym_ratio=5"], "sym_ratio must be 2"),
    (["netlist", "--param", "wfg.m15_werr=-0.9"], "below the kit minimum"),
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


@pytest.mark.parametrize("argv", [["sim", "--set", "ci"], ["bench"], ["hand"]])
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
