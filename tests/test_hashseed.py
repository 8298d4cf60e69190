"""The layout generator draws the same cell whatever Python's string-hash seed (it walks sets of
net names): two builds of one netlist under different PYTHONHASHSEED values write the same .mag,
and the channel draws its taps in net order whatever order they were found in."""
import os
import subprocess
import sys
from pathlib import Path

from pumpclk.layout.magic import Mag
from pumpclk.layout.route import Channel, Pin

ROOT = Path(__file__).resolve().parents[1]


def test_channel_taps_drawn_in_net_order():
    def draw(order):
        ch = Channel("c", 400)
        ch.pins = [Pin("a", 100, 0, via=False), Pin("b", 700, 0, via=False)]
        for n, xs in order:
            ch.taps[n] = list(xs)
        ch.assign()
        m = Mag("x")
        ch.draw(m)
        return dict(m.rects)
    assert draw([("a", [500, 300]), ("b", [900])]) == draw([("b", [900]), ("a", [300, 500])])


def test_two_hash_seeds_draw_the_same_layout(tmp_path):
    net = tmp_path / "pump.spice"
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    subprocess.run([sys.executable, "-m", "pumpclk", "netlist", "--out", str(tmp_path)], env=env, check=True,
                   capture_output=True)
    procs = []
    for seed in ("0", "7"):
        e = dict(env, PYTHONHASHSEED=seed)
        procs.append(subprocess.Popen([sys.executable, "-m", "pumpclk.layout.build", "--netlist", str(net),
                                       "--out", str(tmp_path / f"s{seed}"), "--gds", str(tmp_path / f"s{seed}.gds")],
                                      env=e, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL))
    assert [p.wait() for p in procs] == [0, 0]
    a, b = ((tmp_path / f"s{s}" / "pump.mag").read_text() for s in ("0", "7"))
    assert a == b and a.count("\nrect ") > 10000
