"""The reduction of the extracted wire network (pumpclk.layout.reduce) against quantities computed
independently of it: effective resistance between the remaining nodes (Laplacian pseudo-inverse of
the network before and after), total and coupling capacitance per net, the nodes it must keep."""
import re

import numpy as np
import pytest

from pumpclk.layout import reduce as rd
from pumpclk.layout.pex import net_caps


def _net(seed: int = 1) -> str:
    """A random extracted-style subckt: net A (a mesh of wire nodes A.nK between device terminals
    A.t0..A.t3 and the label A), net B (a chain), ground and coupling capacitors, two devices."""
    rng = np.random.default_rng(seed)
    lines = [".subckt top A B VSS", "X1 A.t0 B.t0 VSS VSS nfet w=1 l=1", "X2 A.t1 A.t2 A.t3 VSS pfet w=1 l=1"]
    a_nodes = ["A", "A.t0", "A.t1", "A.t2", "A.t3"] + [f"A.n{i}" for i in range(12)]
    k = 0
    for i, n in enumerate(a_nodes[1:], 1):  # a spanning tree plus random extra edges (a mesh)
        m = a_nodes[int(rng.integers(0, i))]
        lines.append(f"R{k} {n} {m} {rng.uniform(0.5, 80):.4g}")
        k += 1
    for _ in range(8):
        x, y = rng.choice(len(a_nodes), 2, replace=False)
        lines.append(f"R{k} {a_nodes[x]} {a_nodes[y]} {rng.uniform(0.5, 80):.4g}")
        k += 1
    b_nodes = ["B", "B.n0", "B.n1", "B.n2", "B.t0"]
    for x, y in zip(b_nodes, b_nodes[1:]):
        lines.append(f"R{k} {x} {y} {rng.uniform(1, 30):.4g}")
        k += 1
    c = 0
    for n in a_nodes + b_nodes:
        lines.append(f"C{c} {n} VSS {rng.uniform(0.1, 3):.4g}f")
        c += 1
    for _ in range(10):
        lines.append(f"C{c} {a_nodes[int(rng.integers(len(a_nodes)))]} {b_nodes[int(rng.integers(len(b_nodes)))]} "
                     f"{rng.uniform(0.01, 0.5):.4g}f")
        c += 1
    return "\n".join(lines + [".ends"]) + "\n"


def _reff(text: str, keep: list) -> dict:
    """Effective resistance between every pair of `keep` nodes (ohm), from the Laplacian."""
    edges = [(m.group(1), m.group(2), rd.value(m.group(3)))
             for m in re.finditer(r"^R\S*\s+(\S+)\s+(\S+)\s+(\S+)", text, re.M)]
    nodes = sorted({x for a, b, _ in edges for x in (a, b)})
    ix = {n: i for i, n in enumerate(nodes)}
    lap = np.zeros((len(nodes), len(nodes)))
    for a, b, r in edges:
        for x, y in ((a, b), (b, a)):
            lap[ix[x], ix[x]] += 1 / r
            lap[ix[x], ix[y]] -= 1 / r
    pinv = np.linalg.pinv(lap)
    out = {}
    for i, a in enumerate(keep):
        for b in keep[i + 1:]:
            e = np.zeros(len(nodes))
            e[ix[a]], e[ix[b]] = 1, -1
            out[(a, b)] = float(e @ pinv @ e)
    return out


def test_wire_nodes_go_and_dc_resistance_between_the_rest_is_exact():
    text = _net()
    red, st = rd.reduce(text, tau_max=1e-9, max_degree=30)
    assert st.eliminated == 15 and not re.search(r"\.n\d+\s", red)  # every wire node gone
    keep = ["A", "A.t0", "A.t1", "A.t2", "A.t3"]
    before, after = _reff(text, keep), _reff(red, keep)
    for k in before:
        assert after[k] == pytest.approx(before[k], rel=1e-5), k
    assert _reff(red, ["B", "B.t0"])[("B", "B.t0")] == pytest.approx(_reff(text, ["B", "B.t0"])[("B", "B.t0")], rel=1e-5)


def test_capacitance_of_every_net_and_between_nets_is_kept():
    text = _net(2)
    red, _ = rd.reduce(text, tau_max=1e-9, max_degree=30)
    g0, c0 = net_caps(text)
    g1, c1 = net_caps(red)
    for n in ("A", "B"):
        assert g1[n] == pytest.approx(g0[n], rel=1e-5, abs=0)
        assert c1[n] == pytest.approx(c0[n], rel=1e-5, abs=0)


def test_device_terminals_ports_and_labels_stay():
    red, _ = rd.reduce(_net(3), tau_max=1e-9, max_degree=30)
    for n in ("A", "A.t0", "A.t1", "A.t2", "A.t3", "B", "B.t0"):
        assert re.search(rf"\s{re.escape(n)}(\s|$)", red, re.M), n
    assert "X1 A.t0 B.t0 VSS VSS nfet w=1 l=1" in red


def test_time_constant_bound_and_fill_in_bound_keep_nodes():
    text = _net(4)
    _, none = rd.reduce(text, tau_max=1e-18, max_degree=30)  # every wire node is slower than 1 as
    assert none.eliminated == 0
    _, some = rd.reduce(text, tau_max=1e-9, max_degree=2)
    _, all_ = rd.reduce(text, tau_max=1e-9, max_degree=30)
    assert 0 < some.eliminated < all_.eliminated


def test_short_joins_below_the_bound_only_and_never_two_ports():
    text = ".subckt top P Q VSS\nX1 P.t0 Q.t0 VSS VSS nfet w=1 l=1\nR1 P P.t0 0.005\nR2 P Q 0.001\n" \
           "R3 Q Q.t0 0.02\nC1 P.t0 VSS 1f\nC2 Q VSS 1f\n.ends\n"
    red, st = rd.reduce(text, tau_max=1e-9, r_short=0.01)
    assert st.shorted == 1                                 # P.t0 into the port P
    assert "X1 P Q.t0 VSS VSS nfet w=1 l=1" in red and "P.t0" not in red
    assert re.search(r"^R\S* P Q 0.001$", red, re.M)       # two ports are never joined
    assert re.search(r"^R\S* Q Q.t0 0.02$", red, re.M)     # 20 milliohm is above the bound: stays


def test_merge_parallel_devices_exact_duplicates_only():
    from pumpclk.layout.reduce import merge_parallel
    text = "\n".join([
        ".subckt top a b VDD",
        "X1 a b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1",
        "X2 a b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1",
        "X3 a b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1",
        "X4 b b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1",      # other nodes
        "X5 a b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1",      # other size
        "X6 a b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 m=2",  # has its own m: left alone
        "R1 a b 10",
        ".ends top"])
    out, gone = merge_parallel(text)
    assert gone == 2
    lines = out.splitlines()
    assert "X1 a b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 m=3" in lines
    assert not any(ln.startswith(("X2 ", "X3 ")) for ln in lines)
    assert {ln.split()[0] for ln in lines if ln.startswith("X")} == {"X1", "X4", "X5", "X6"}
