"""The two netlist writers describe the same circuit."""
from pumpclk import netlist, spicenet
from pumpclk.blocks.pump import pump


def _flat(text):
    subs = spicenet.parse(text)
    devs = spicenet.flatten(subs, "pump", "x", {})
    keep = ("w", "l", "nf", "m")
    return sorted((d.path, d.cell, tuple(sorted(d.nets.items())),
                   tuple(float(d.params[k].strip("'")) for k in keep if k in d.params)) for d in devs)


def test_hdl21_and_plain_writers_agree():
    a = _flat(netlist.via_hdl21(pump()))
    b = _flat(netlist.plain(pump()))
    assert len(a) > 100
    assert a == b


def test_write_falls_back_to_plain(tmp_path, monkeypatch):
    def boom(_):
        raise RuntimeError("netlister unavailable")
    monkeypatch.setattr(netlist, "via_hdl21", boom)
    used = netlist.write(pump(), tmp_path / "pump.spice")
    assert used == "plain"
    assert ".subckt pump VDD VSS EN IREF ITUNE VOUT" in (tmp_path / "pump.spice").read_text()


def test_spiceinit_one_thread(tmp_path):
    # two OpenMP threads per ngspice process on a CPU-bound parallel run: 25x slower (sim.py)
    from pumpclk.sim import write_spiceinit
    src = tmp_path / "spinit"
    src.write_text("set ngbehavior=hsa\n")
    write_spiceinit(tmp_path, src)
    text = (tmp_path / ".spiceinit").read_text()
    assert "set ngbehavior=hsa" in text and text.rstrip().endswith("set num_threads=1")
