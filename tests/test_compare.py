"""pumpclk compare: a figure moved just past its tolerance is caught, just inside passes."""
import json

import pytest

from pumpclk import compare


def _res(**figs):
    return {"pump_start": {"tt/27C/1.8V": dict(figs)}}


@pytest.mark.parametrize("fig,base,inside,outside", [
    ("vout", 3.2, 3.2 + 0.99e-3, 3.2 + 1.01e-3),          # absolute, 1 mV
    ("ripple", 0.030, 0.030 - 0.49e-3, 0.030 - 0.51e-3),  # absolute, 0.5 mV, either sense
    ("freq", 2.0e6, 2.0e6 * 1.00199, 2.0e6 * 1.00201),    # relative, 0.2 %
    ("i_off", 5e-9, 5e-9 * 0.981, 5e-9 * 0.979),          # relative, 2 %
])
def test_edges_of_each_tolerance(fig, base, inside, outside):
    assert all(r["ok"] for r in compare.compare(_res(**{fig: inside}), _res(**{fig: base})))
    assert not any(r["ok"] for r in compare.compare(_res(**{fig: outside}), _res(**{fig: base})))


def test_near_zero_leakage_is_held_to_the_floor():
    ok = compare.compare(_res(i_iref=1.5e-12), _res(i_iref=1.0e-13))   # 1.4 pA apart: beyond 1 pA
    assert not ok[0]["ok"]
    assert compare.compare(_res(i_iref=0.9e-12), _res(i_iref=1.0e-13))[0]["ok"]


def test_missing_figure_condition_and_unknown_figure_are_not_passed():
    assert not compare.compare(_res(vout=None), _res(vout=3.2))[0]["ok"]
    assert not compare.compare(_res(newfig=1.0), _res(newfig=1.0))[0]["ok"]  # no stated tolerance
    other = {"pump_start": {"ss/125C/1.62V": {"vout": 3.2}}}
    assert not any(r["ok"] for r in compare.compare(other, _res(vout=3.2)))


def test_strings_and_bookkeeping_are_skipped():
    rows = compare.compare(_res(vout=3.2, stress_at="x", done=1, _seconds=5.0),
                           _res(vout=3.2, stress_at="y", done=1, _seconds=9.0))
    assert [r["figure"] for r in rows] == ["vout"]


def test_command_exit_status(tmp_path, capsys):
    a, b = tmp_path / "a.json", tmp_path / "b.json"
    a.write_text(json.dumps({"post_layout": _res(vout=3.2)}))
    b.write_text(json.dumps({"post_layout": _res(vout=3.2015)}))
    assert compare.main(str(a), str(a)) == 0
    assert compare.main(str(a), f"{b}:post_layout") == 1
    assert "MOVED" in capsys.readouterr().out
    with pytest.raises(ValueError, match="no results labelled 'nope'"):
        compare.main(f"{a}:nope", str(b))


def test_second_measurement_lists_and_the_search_path():
    """m2_<figure> is held to its figure's tolerance; a per-code list by its largest difference; the
    trim search's own path (codes tried, their clocks, the run count) is not a figure; the code
    found must not move at all."""
    assert compare.compare(_res(m2_vout=3.2 + 0.99e-3), _res(m2_vout=3.2))[0]["ok"]
    assert not compare.compare(_res(m2_vout=3.2 + 1.01e-3), _res(m2_vout=3.2))[0]["ok"]
    codes = [1e-6 * (63 + k) / 95 for k in range(64)]
    moved = list(codes)
    moved[40] *= 1.0011
    assert all(r["ok"] for r in compare.compare(_res(ib4_codes=codes), _res(ib4_codes=list(codes))))
    assert not compare.compare(_res(ib4_codes=moved), _res(ib4_codes=codes))[0]["ok"]
    assert compare.compare(_res(codes=[32, 16, 15], freqs=[1, 2, 3], steps=3),
                           _res(codes=[32, 18, 16, 15], freqs=[1, 2, 3, 4], steps=4)) == []
    assert not compare.compare(_res(code=34), _res(code=33))[0]["ok"]
    assert compare.compare(_res(code=34), _res(code=34))[0]["ok"]
