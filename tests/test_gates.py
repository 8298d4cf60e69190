"""The DRC gate's cases and its reading of each deck (layout/gates.py; the decks themselves run in
make gates): every layer the layout uses has a width and a spacing case on each side of its rule,
and a deck that gives no count or fails without naming the rule is an ERROR, never a verdict."""
import pytest

from pumpclk.layout import gates

OUT = """drc: magic drc(full): 2 error boxes (0.8 s)
drc:   2\tMetal1 spacing < 0.14um (met1.2)
drc:   \t(0, 0)
drc: klayout sky130A_mr.drc feol+beol+offgrid: 1 errors (2.0 s)
drc:   1\tm1.2
drc: FAIL (2.0 s wall)
"""


def test_every_layer_has_both_rules_on_both_sides():
    cases = gates.drc_cases()
    for layer in ("li1", "met1", "met2", "met3", "met4", "poly", "diff", "nwell", "capm"):
        for rule in ("width", "spacing"):
            mine = [c for c in cases if c["top"].startswith(f"g_{layer}_{rule}_")]
            assert {c["top"].rsplit("_", 1)[1] for c in mine} == {"under", "at"}, (layer, rule)
            under = next(c for c in mine if c["top"].endswith("under"))
            assert under["expect"] == {"magic": "FAIL", "klayout": "FAIL"}
    assert any(c["expect"] == {"magic": "FAIL", "klayout": "PASS"} for c in cases)   # one deck only
    assert any("via1" in c["top"] for c in cases)


def test_the_cases_are_one_grid_step_past_and_at_the_rule():
    for layer, (w, s, *_rest) in gates.RULES.items():
        names = {c["top"]: c["name"] for c in gates.drc_cases()}
        assert f"{w - gates.STEP:g} um" in names[f"g_{layer}_width_under"]
        assert f"{w:g} um" in names[f"g_{layer}_width_at"]
        assert f"{s - gates.STEP:g} um" in names[f"g_{layer}_spacing_under"]


def test_each_decks_count_and_rules_are_read():
    got = gates.deck_results(OUT)
    assert got == {"magic": (2, ["Metal1 spacing < 0.14um (met1.2)"]), "klayout": (1, ["m1.2"])}


@pytest.mark.parametrize("text,why", [
    (OUT.replace("drc: magic drc(full): 2 error boxes (0.8 s)\n", ""), "magic gave no error count"),
    (OUT.replace("feol+beol+offgrid: 1 errors", "feol: 1 errors"), "klayout gave no error count"),
    (OUT.replace("(met1.2)", "(met1.1)"), "without naming (met1.2)"),
])
def test_a_deck_without_its_count_or_its_rule_is_an_error(monkeypatch, tmp_path, text, why):
    case = next(c for c in gates.drc_cases() if c["top"] == "g_met1_spacing_under")
    case = dict(case, gds=str(tmp_path / "x.gds"))

    def fake(*a):
        print(text)
        return 1
    monkeypatch.setattr(gates, "drc", fake)
    actual, detail, _ = gates.judge_drc(case, tmp_path)
    assert actual == "ERROR" and why in detail, detail


def test_verdicts_per_deck(monkeypatch, tmp_path):
    case = dict(next(c for c in gates.drc_cases() if c["top"] == "g_met1_spacing_under"), gds=str(tmp_path / "x.gds"))

    def fake_with(text, rc):
        def fake(*a):
            print(text)
            return rc
        return fake
    monkeypatch.setattr(gates, "drc", fake_with(OUT, 1))
    assert gates.judge_drc(case, tmp_path)[:1] == ("FAIL",)
    only = OUT.replace("1 errors", "0 errors").replace("drc:   1\tm1.2\n", "")
    monkeypatch.setattr(gates, "drc", fake_with(only, 1))
    actual, _, expected = gates.judge_drc(case, tmp_path)
    assert (actual, expected) == ("FAIL (magic only)", "FAIL")   # a deck that missed it: WRONG in the table
    clean = "drc: magic drc(full): 0 error boxes (1 s)\ndrc: klayout sky130A_mr.drc feol+beol+offgrid: 0 errors (1 s)\n"
    monkeypatch.setattr(gates, "drc", fake_with(clean, 0))
    assert gates.judge_drc(case, tmp_path)[0] == "PASS"
    monkeypatch.setattr(gates, "drc", fake_with(clean, 1))  # an exit status against the counts
    assert gates.judge_drc(case, tmp_path)[0] == "ERROR"
