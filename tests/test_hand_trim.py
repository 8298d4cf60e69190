"""The hand analysis's Trim section: R_eff's temperature drift against the kit's own resistors, and
the section's verdicts follow the data they are computed from."""
import copy
import json

import pytest

from kitsim import drawn, run
from pumpclk import hand, reports, sizing
from pumpclk.blocks.wfg import wfg


def test_r_eff_drift_is_the_kits(tmp_path):
    """Vpp = 2*IB3*R_eff of the wfg's resistor network as drawn (R, the VDD/2 divider and its header),
    simulated at the temperature extremes, moves as hand.r_eff_ratio says from the kit's parsed
    coefficients (body tc1/tc2 from tnom, heads without): within 0.05 % (0.04 % at 125 C here). The
    heads given the body's coefficients instead would be 0.13 % off at 125 C."""
    s = sizing.default()
    ib3, vdd = s.choices.ib3, s.targets.vdd
    body = [f"vdd VDD 0 {vdd}", "vss VSS 0 0", "venb ENB 0 0", "isq 0 VSQ dc 0"]
    body += drawn(wfg(), lambda i: "res_high_po" in i.cell or i.name == "xMDIV")
    ctl = [f"dc isq {-ib3} {ib3} {2 * ib3}", "let vpp = v(vsq)[1] - v(vsq)[0]", "echo KIT vpp $&vpp"]
    vpp = {t: run(tmp_path / f"t{t}", "\n".join(body), "\n".join(ctl), temp=t)["vpp"] for t in (-40, 27, 125)}
    data = {"sizing": s.as_dict(), "kit": {"res_tc": hand.res_tc()},
            "res_fit": {f"{w:g}": list(v) for w, v in sizing.RES_FIT.items()}}
    assert vpp[27] == pytest.approx(s.choices.vpp, rel=0.01)
    for t in (-40, 125):
        assert vpp[t] / vpp[27] == pytest.approx(hand.r_eff_ratio(data, t, 27), rel=5e-4, abs=0), t
    tc = data["kit"]["res_tc"]
    assert tc["tc1"] > 0 and tc["head_tc1"] == 0.0


def _data(drift_hot=0.90, drift_cold=1.045):
    """The committed hand data with a made-up sign-off record: tt and ss at 27 C, 1.8 V and at the
    temperature extremes (drift_* x the 27 C clock), the R/C corner hh at its trim point, extraction tt."""
    d = json.loads(reports.paths("hand")[1].read_text())
    ps = {}
    for corner, f0 in (("tt", 2.30e6), ("ss", 2.28e6)):
        ps[f"{corner}/27C/1.8V"] = {"freq": f0, "vpp_ratio": 0.98}
        ps[f"{corner}/125C/1.8V"] = {"freq": f0 * drift_hot, "vpp_ratio": 0.98 * 1.07}
        ps[f"{corner}/-40C/1.8V"] = {"freq": f0 * drift_cold, "vpp_ratio": 0.98 * 0.96}
    ps["hh/27C/1.8V"] = {"freq": 2.11e6, "vpp_ratio": 1.11}
    d["signoff"] = {"commit": "abc1234", "date": "2026-12-17",
                    "conditions": {"schematic": "signoff", "post_layout": "signoff_post"},
                    "pump_start": {"schematic": ps, "post_layout": {"tt/27C/1.8V": {"freq": 1.99e6}}},
                    "wfg_mc": {f"tt/27C/1.8V/mc{i}": f for i, f in enumerate((2.30e6, 2.35e6, 2.25e6))},
                    "pump_mc": {}}
    return d


def _section(d):
    return hand.render(json.loads(reports.dumps(d))).split("## Trim\n")[1].split("\n## ")[0]


def test_trim_section_from_the_signoff_data():
    d = _data()
    sec = _section(d)
    k_s = d["trim"]["k"]["schematic"]["local"]
    g = (2e6 / 2.11e6) ** (1 / k_s)
    assert f"| schematic | trim point, slowest part (hh/27C/1.8V) | 2.1100 | 1.0550 | {g:.4f} | {g * 95 - 63:.1f} |" in sec
    assert "| extraction | trim point (tt/27C/1.8V, the only one in the set) | 1.9900 |" in sec
    assert "commit abc1234" in sec and "IB4 = ITUNE, i.e. G = 1" in sec
    assert "**IB3 must track R.**" in sec and "-10.0 % (ss/125C/1.8V)" in sec
    assert "| 6 (chosen) | 63 | 95 | 1.59 % |" in sec


def test_a_signoff_of_the_trimmed_design_is_not_called_the_old_one():
    d = _data()
    d["signoff"]["trim_dac"] = True
    sec = _section(d)
    assert "IB4 = ITUNE, i.e. G = 1" not in sec and "measured at the trim DAC's mid code 32, G = 1 by design" in sec


def test_trim_verdict_follows_the_data():
    """A clock that barely drifts: IB3 need not track R for temperature alone."""
    sec = _section(_data(drift_hot=0.99, drift_cold=1.01))
    assert "IB3 must track R" not in sec and "IB3 need not track R for temperature alone" in sec


def test_trim_section_without_a_signoff_record():
    d = _data()
    d["signoff"] = None
    assert "(no sign-off record with the untrimmed clock" in _section(d)
    d = copy.deepcopy(d)
    del d["trim"]
    assert "made before the trim DAC" in hand.render(d)
