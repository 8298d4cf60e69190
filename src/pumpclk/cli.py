"""pumpclk command line."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import kit, netlist, sizing
from .sim import BUILD, ROOT as ROOT_DIR


# commands that run the kit's models or tools (checked before anything is written)
NEEDS_KIT = {"sim", "bench", "hand", "faults", "pexr", "trim", "captile", "cells"}

SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "M": 1e6, "": 1.0}


def si(text: str) -> float:
    """'2.86u' -> 2.86e-6 (SPICE-style suffixes; a trailing unit letter such as A or V is ignored)."""
    import re
    m = re.fullmatch(r"\s*([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*(meg|[fpnumkM]?)[a-zA-Z]?\s*", text)
    if not m:
        raise ValueError(f"{text!r} is not a number (e.g. 2.86u, 5e-6, 1.8)")
    return float(m.group(1)) * SI[m.group(2)]


def _param_names(block: str) -> set:
    from .blocks import bias, clkgen, doubler, trimdac, wfg
    cls = {"wfg": wfg.WfgParams, "bias": bias.BiasParams, "clkgen": clkgen.ClkgenParams,
           "doubler": doubler.DoublerParams, "trimdac": trimdac.TrimdacParams}[block]
    return set(cls.__params__) - {"name"}


def _params(items: list[str]) -> dict:
    """--param block.name=value -> {block_params: {name: value}} for blocks.pump.pump()."""
    blocks = {"wfg": "wfg_params", "bias": "bias_params", "clkgen": "clkgen_params", "doubler": "doubler_params",
              "trimdac": "trim_params"}
    out: dict = {}
    for it in items or []:
        if "=" not in it or "." not in it.split("=")[0]:
            raise ValueError(f"--param {it!r}: use block.name=value, block one of {', '.join(blocks)}")
        key, val = it.split("=", 1)
        blk, name = key.split(".", 1)
        if blk not in blocks:
            raise ValueError(f"--param {it!r}: unknown block {blk!r}; one of {', '.join(blocks)}")
        known = _param_names(blk)
        if name not in known:
            raise ValueError(f"--param {it!r}: {blk} has no parameter {name!r}; it has {', '.join(sorted(known))}")
        v: object
        try:
            v = int(val)
        except ValueError:
            try:
                v = float(val)
            except ValueError:
                v = val
        out.setdefault(blocks[blk], {})[name] = v
    return out


def _build(params: dict):
    """Generate wfg, trimdac and pump with overrides; any refusal surfaces before a file is written."""
    from .blocks.pump import pump
    from .blocks.trimdac import trimdac
    from .blocks.wfg import wfg
    from .blocks.common import ParamError
    try:
        mods = (("wfg", wfg(**params.get("wfg_params", {}))), ("trimdac", trimdac(**params.get("trim_params", {}))),
                ("pump", pump(**params)))
        for _, m in mods:  # elaborate now: size errors raise here, not half-way through writing
            netlist.plain(m)
    except TypeError as e:
        raise ParamError(f"bad parameter: {e}") from None
    return mods


def cmd_netlist(a) -> int:
    out = Path(a.out)
    params = _params(a.param)
    for name, mod in _build(params):
        used = netlist.write(mod, out / f"{name}.spice", writer=a.writer)
        print(f"netlist: {out / f'{name}.spice'} ({used} writer)")
    return 0


def cmd_bench(a) -> int:
    """One pump bench at a chosen condition and operating point; prints its figures."""
    from . import benches
    from .sim import Cond
    iref, itune, load = si(a.iref), si(a.itune), si(a.load)
    for name, v, lo, hi in (("IREF", iref, 0.2e-6, 5e-6), ("ITUNE", itune, 0.05e-6, 10e-6),
                            ("load", load, 0.0, 50e-6)):
        if not lo <= v <= hi:
            raise ValueError(f"{name} = {v:.3g} A is outside {lo:.3g}..{hi:.3g} A"
                             + (" (currents flow into the pin: give a positive value)" if v < 0 else ""))
    cond = Cond(a.corner, a.temp, a.vdd)
    params = _params(a.param)
    out = BUILD / "bench"
    path = out / "pump.spice"
    for name, mod in _build(params):
        if name == "pump":
            netlist.write(mod, path)
    nl = benches.Netlists(path, label="cli")
    f = max(1e5, benches.S.f_for(itune))
    b = benches.PumpBench(a.bench, a.tstop or {"start": 14e-6, "200k": 40e-6}.get(a.bench, 14e-6),
                          [(benches.T_EN, 1)], [(0, load)], [(0, itune)], f)
    job = b.job(nl, cond)
    job.params["iref"] = iref
    from .sim import run_many
    res = run_many([job], benches.pump_measure_factory(nl, {b.name: b}), label="bench")[0]
    print(f"bench {a.bench} at {cond.label()}, IREF {iref:.3g} A, ITUNE {itune:.3g} A, load {load:.3g} A:")
    for k, v in sorted(res.items()):
        if not k.startswith("_") and k != "done":
            print(f"  {k:14s} {v:.5g}" if isinstance(v, float) else f"  {k:14s} {v}")
    print(f"  waveforms: {job.dir / 'out.raw'}")
    return 0


def trim_netlist(path: str | None, label: str | None):
    """The pump netlist the trim command simulates: --netlist, else the extraction
    build/pex/pump.spice if there is one, else the schematic build/netlist/pump.spice (written by
    flow.write_netlists first). (Netlists, which one it is in words)."""
    from . import flow
    from .benches import POST_VSQ, POST_VTRI, Netlists
    pex, sch = BUILD / "pex" / "pump.spice", BUILD / "netlist" / "pump.spice"
    if path is not None:
        p = Path(path)
        if not p.is_file():
            raise ValueError(f"--netlist {path}: no such file")
        extracted = p.resolve() != sch.resolve()
        kind = "the given netlist" + (" (taken as an extraction)" if extracted else " (the schematic)")
    elif pex.is_file():
        p, extracted, kind = pex, True, "the extracted netlist (build/pex/pump.spice)"
    else:
        # written from the generators every time (flow.write_netlists keeps a file whose text is
        # unchanged): a netlist left from older sources would be trimmed silently otherwise
        p, extracted = sch, False
        kind = ("the schematic netlist (build/netlist/pump.spice, " + ("checked against" if sch.is_file() else "written from")
                + " the generators)")
        flow.write_netlists(sch.parent)
    lab = label or ("cli_post_layout" if extracted else "cli_schematic")
    if extracted:
        nl = Netlists(p, None, label=lab, vsq=POST_VSQ, vtri=POST_VTRI, extracted=True)
    else:
        nl = Netlists(p, None, label=lab)
    return nl, kind


def cmd_trim(a) -> int:
    """The production trim of one part (a process or R/C corner) at its trim point on the simulated
    pump (trim.search): the code found, the clock there, its error against 2 MHz, the codes tried."""
    from . import flow, trim
    from .sim import Cond
    cond = Cond(a.corner, trim.TRIM_TEMP, trim.TRIM_VDD)  # a bad corner: ValueError, nothing written
    if a.label is not None and not a.label.replace("_", "").replace("-", "").isalnum():
        raise ValueError(f"--label {a.label!r}: letters, digits, '_' and '-' only (it names the run folders)")
    nl, kind = trim_netlist(a.netlist, a.label)
    row = next((r for r in flow.load_spec()["rows"] if r["name"] == "clock_trim"), None)
    lim = row["limit"].get("absmax") / float(row.get("scale", 1)) if row and "absmax" in row["limit"] else None
    print(f"trim: part {a.corner} at its trim point {cond.label()} on {kind}: {nl.pump}; runs labelled {nl.label!r} "
          f"under {BUILD / 'sim' / 'pump_tran'}")
    print(f"trim: IB4 = ITUNE x (N0 + code)/N_D, N0 = {trim.S.trim_n0}, N_D = {trim.S.trim_nd}; "
          f"mid code {trim.TRIM_MID} (untrimmed), codes 0..{trim.TRIM_MAX}; ITUNE {trim.ITUNE_NOM * 1e6:.4g} uA, "
          f"target {trim.F_TARGET / 1e6:g} MHz, at most {trim.MAX_STEPS} runs")
    r = trim.search(nl, [a.corner], label=nl.label)[a.corner].result()
    if "code" not in r:
        print(f"trim: {cond.label()}: no code found: {r.get('error')}")
        return 1
    print(f"\n| code | G = (N0 + code)/N_D | clock (MHz) | error against {trim.F_TARGET / 1e6:g} MHz |")
    print("|---|---|---|---|")
    for c, f in zip(r["codes"], r["freqs"]):
        mark = " (found)" if c == r["code"] else (" (untrimmed)" if c == trim.TRIM_MID else "")
        print(f"| {c}{mark} | {trim.gain(c):.4f} | {f / 1e6:.4f} | {(f / trim.F_TARGET - 1) * 100:+.2f} % |")
    m2 = (f"; second measurement {r['m2_freq'] / 1e6:.4f} MHz ({r['m2_freq_err'] * 100:+.2f} %)"
          if r.get("m2_freq") is not None else "")
    step = (f"; the clock's step to the neighbouring code {r['f_step'] * 100:.2f} % "
            f"(codes {r['f_step_codes'][0]}-{r['f_step_codes'][1]})" if "f_step" in r else "")
    print(f"\ntrim: {cond.label()}: code {r['code']} (TRIM5..TRIM0 = {r['code']:0{trim.TRIM_BITS}b}), clock "
          f"{r['freq'] / 1e6:.4f} MHz, error {r['freq_err'] * 100:+.2f} % against {trim.F_TARGET / 1e6:g} MHz "
          f"after {r['steps']} runs{m2}{step}")
    if lim is not None and abs(r["freq_err"]) > lim:
        why = " (the code is at an end of the range)" if r.get("at_end") else ""
        print(f"trim: the error is outside +/-{lim * 100:g} % (spec row clock_trim){why}")
        return 1
    return 0


def cmd_sizing(a) -> int:
    s = sizing.default()
    BUILD.mkdir(exist_ok=True)
    s.write(BUILD / "sizing.json")
    print(f"sizing: {BUILD / 'sizing.json'}")
    for k in ("r", "r_eff", "rdiv", "cl", "ib3", "ib4_2mhz", "ib4_200khz", "cfly", "cout", "iref",
              "itune_2mhz", "itune_200khz"):
        print(f"  {k:14s} {s.as_dict()[k]:.4g}")
    return 0


def cmd_sim(a) -> int:
    from . import flow
    from .benches import Netlists
    only = None
    if a.only:
        from .benches import pump_benches
        known = {b.name for b in pump_benches("signoff")}
        only = tuple(x.strip() for x in a.only.split(","))
        bad = [x for x in only if x not in known]
        if bad:
            raise ValueError(f"unknown bench {bad[0]!r} in --only; one of {', '.join(sorted(known))}")
    if a.netlist:
        nl = Netlists(Path(a.netlist), None, label=a.label, vsq=a.vsq, vtri=a.vtri, extracted=True,
                      dc=Path(a.dc_netlist) if a.dc_netlist else None)
    else:
        nl = flow.write_netlists()
        nl.label = a.label
    if a.trim_only:
        if only:
            raise ValueError("--trim-only and --only exclude each other")
        flow.run(a.set, nl, label=a.label, results=Path(a.results), pump=False, wfg=False, trim=True, merge=True)
        return 0
    flow.run(a.set, nl, label=a.label, results=Path(a.results), wfg=not a.netlist and only is None, only=only)
    return 0


def cmd_check(a) -> int:
    """The spec table; then either the named rows held strictly (--rows), or CI's verdict: a row that
    fails or is missing and is not on the unmet list (specs/unmet.yaml) for that stage fails."""
    from . import flow, spec, unmet
    results = flow.load_results(Path(a.results))
    sp = flow.load_spec()
    if a.rows:
        unknown = [n.strip() for n in a.rows.split(",") if n.strip() and n.strip() not in {r["name"] for r in sp["rows"]}]
        if unknown:
            raise ValueError(f"--rows: no row {unknown[0]!r} in specs/pump.yaml; rows: "
                             f"{', '.join(sorted(r['name'] for r in sp['rows']))}")
    meta = results.get("meta", {})
    expect = {}
    for lab in [a.label] + ([a.post] if a.post else []):
        # every label asked for must be there, with the condition set it ran: what it must hold
        if lab not in results:
            raise ValueError(f"{a.results} has no results labelled {lab!r}: run the benches first (make sim)")
        cset = meta.get(lab, {}).get("conditions")
        if not cset:
            raise ValueError(f"{a.results}: label {lab!r} records no condition set (meta.{lab}.conditions)")
        expect[lab] = flow.expected_keys(cset, post=lab.startswith("post"), spec=sp, results=results)
    checks = spec.check(sp, results, a.label, stage=a.stage, expect=expect[a.label])
    post = spec.check(sp, results, a.post, stage="layout", expect=expect[a.post]) if a.post else None
    print(spec.table(checks, post))
    # which stage of the unmet list a run is: the CI set (schematic, post-layout) or the sign-off

    def stage_of(label: str, ci_name: str) -> str:
        return "sign-off" if str(meta.get(label, {}).get("conditions", "")).startswith("signoff") else ci_name
    stages = {stage_of(a.label, "schematic"): checks}
    if post:
        stages.setdefault(stage_of(a.post, "post-layout"), [])
        stages[stage_of(a.post, "post-layout")] = stages[stage_of(a.post, "post-layout")] + post
    if a.rows:
        names = [x.strip() for x in a.rows.split(",") if x.strip()]
        known = {r["name"] for r in sp["rows"]}
        bad = [n for n in names if n not in known]
        if bad:
            raise ValueError(f"--rows: no row {bad[0]!r} in specs/pump.yaml; rows: {', '.join(sorted(known))}")
        failed = [f"{c.row['name']} ({st}: {c.status})" for st, cks in stages.items() for c in cks
                  if c.row["name"] in names and c.status not in ("PASS", "N/A")]
        held = [c for cks in stages.values() for c in cks if c.row["name"] in names and c.status == "PASS"]
        for n in names:
            if not any(c.row["name"] == n for c in held) and not any(f.startswith(n + " ") for f in failed):
                failed.append(f"{n} (not held at any stage of these results)")
        if failed:
            print(f"\nspec check, rows held strictly: {len(failed)} FAIL or missing: " + "; ".join(failed))
            return 1
        print(f"\nspec check, rows held strictly: {', '.join(names)} PASS")
        return 0
    data = unmet.load(spec=sp)
    bad, known_bad, met = unmet.verdict(stages, data)
    for line in known_bad:
        print(f"spec check: on the unmet list: {line}")
    for line in met:
        print(f"spec check: met in CI, confirm at sign-off: {line}")
    if bad:
        print(f"\nspec check: {len(bad)} row(s) FAIL or not measured and not on specs/unmet.yaml: " + "; ".join(bad))
        return 1
    print("\nspec check: every row PASS or on the unmet list" if known_bad else "\nspec check: every row PASS")
    return 0


def cmd_unmet(a) -> int:
    """Print the list; with --update-from, first update it from the results of `make signoff`."""
    from . import flow, unmet
    sp = flow.load_spec()
    shown = Path(a.file).resolve()
    shown = shown.relative_to(ROOT_DIR) if shown.is_relative_to(ROOT_DIR) else shown
    if a.update_from:
        if not Path(a.update_from).exists():
            raise ValueError(f"{a.update_from}: no results to update the list from (run make signoff)")
        changes = unmet.update_file(flow.load_results(Path(a.update_from)), sp, Path(a.file))
        for line in changes:
            print(f"unmet: {line}")
        print(f"unmet: {shown} {'updated from' if changes else 'unchanged by'} the sign-off results {a.update_from}\n")
    data = unmet.load(Path(a.file), spec=sp)
    print(f"The one list of what is not met ({shown}):\n")
    print(unmet.table(data, sp))
    lines, missing = unmet.analyses(data, sp)
    if lines:
        print("\nEach listed row's analysis, with its best figure:\n" + "\n".join(lines))
    if data["met"]:
        print("\nMet at a sign-off since listed (kept with their attempts, under met:): "
              + ", ".join(e["row"] for e in data["met"]))
    if missing:
        print(f"\nunmet: {len(missing)} listed row(s) without an analysis: {', '.join(missing)}")
        return 1
    return 0


def cmd_release(a) -> int:
    """A release: refused, with the reasons, while the unmet list holds a row without an analysis
    and three recorded attempts (or a cell or fault of the brief not built)."""
    from . import datasheet, flow, unmet
    sp = flow.load_spec()
    data = unmet.load(spec=sp)
    why = unmet.release_blockers(data)
    if why:
        print("release: refused: " + "; ".join(why))
        return 1
    out = datasheet.write(Path(a.results), release=" Release: every row left on it has its analysis and three recorded attempts.")
    print(f"release: datasheet {out}")
    return 0


def cmd_datasheet(a) -> int:
    import json
    from . import datasheet, flow
    out = datasheet.write(Path(a.results))
    print(f"datasheet: {out} (its data: reports/data/datasheet.json)")
    print(datasheet.summary_table(out.read_text()))
    return 0


def cmd_signoff_report(a) -> int:
    from . import signoff_report
    print(f"sign-off record: {signoff_report.write(Path(a.results), Path(a.stages), none=a.none)}")
    return 0


def cmd_trim_record(a) -> int:
    from . import trimrecord
    print(f"trim sign-off record: {trimrecord.write(Path(a.results))}")
    return 0


def cmd_reports(a) -> int:
    from . import reports
    return reports.main(check_only=a.check)


def cmd_faults(a) -> int:
    from . import faults
    argv = []
    for k in ("check", "skip_check", "only"):
        if getattr(a, k):
            argv += [f"--{k.replace('_', '-')}", getattr(a, k)]
    return faults.main(argv)


def cmd_pexr(a) -> int:
    from . import pexr
    return pexr.main(Path(a.reduced), Path(a.rc), Path(a.c), Path(a.results))


def cmd_compare(a) -> int:
    from . import compare
    return compare.main(a.new, a.old, a.benches, a.all)


def cmd_crosscheck(a) -> int:
    """Every figure measured twice (twomethod.py): the disagreements, and the whole table in a file."""
    from . import flow, twomethod
    results = flow.load_results(Path(a.results))
    labels = tuple(x for x in a.labels.split(",") if x)
    missing = [lab for lab in labels if lab not in results]
    if missing:
        raise ValueError(f"{a.results} has no results labelled {missing[0]!r}: run the benches first")
    sp = flow.load_spec()
    meta = results.get("meta", {})
    expect = {}
    for lab in labels:
        if lab == "layout":
            continue
        cset = meta.get(lab, {}).get("conditions")
        if not cset:
            raise ValueError(f"{a.results}: label {lab!r} records no condition set (meta.{lab}.conditions)")
        expect[lab] = flow.expected_keys(cset, post=lab.startswith("post"), spec=sp, results=results)
    diffs = twomethod.check(results, sp, labels, expect=expect)
    if "layout" in labels and not any(d.label == "layout" for d in diffs):
        raise ValueError("no layout facts with the second area measurement: run make layout first")
    if not diffs:
        raise ValueError("no figure was compared")
    out = Path(a.table)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("# Every figure measured twice (python -m pumpclk crosscheck)\n\n" + twomethod.table(diffs) + "\n")
    bad = [d for d in diffs if not d.ok]
    per: dict = {}
    for d in diffs:
        per.setdefault((d.label, d.bench), [0, 0])[0 if d.ok else 1] += 1
    for (lab, bench), (ok, nok) in sorted(per.items()):
        print(f"crosscheck: {lab:11s} {bench:14s} {ok + nok:4d} comparisons, {nok} disagree")
    print(f"crosscheck: the whole table: {out}")
    if bad:
        print(twomethod.table(bad))
        print(f"\ncrosscheck: {len(bad)} of {len(diffs)} figures DISAGREE between the two methods")
        return 1
    print(f"crosscheck: all {len(diffs)} figures agree between the two methods")
    return 0


def cmd_loss(a) -> int:
    from . import loss
    argv = []
    for k in ("results", "sch_label", "post_label", "sch_netlist", "post_netlist", "key", "circuit"):
        if getattr(a, k) is not None:
            argv += [f"--{k.replace('_', '-')}", getattr(a, k)]
    return loss.main(argv)


def cmd_measfaults(a) -> int:
    from . import faults
    return faults.main(["--check", "crosscheck"])


def cmd_hand(a) -> int:
    from . import hand
    print(f"hand analysis: {hand.write()}")
    return 0


def cmd_cells(a) -> int:
    from . import cells
    return cells.main(a.rest)


def cmd_captile(a) -> int:
    from . import captile_flow
    return captile_flow.main(a.rest)


def main(argv=None) -> int:
    from .sim import SimError
    ap = argparse.ArgumentParser(prog="pumpclk", description=__doc__)
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("netlist", help="write build/netlist/{wfg,pump}.spice")
    p.add_argument("--out", default=str(BUILD / "netlist"))
    p.add_argument("--writer", choices=("hdl21", "plain"), default="hdl21")
    p.add_argument("--param", action="append", help="generator override block.name=value, e.g. doubler.n_out=14")
    p.set_defaults(func=cmd_netlist)
    p = sub.add_parser("bench", help="run one pump bench at a chosen corner, temperature, supply and operating point")
    p.add_argument("--bench", choices=("start", "200k"), default="start",
                   help="start: cold enable, steady state; 200k: same with the 200 kHz-style window")
    p.add_argument("--corner", default="tt")
    p.add_argument("--temp", type=float, default=27.0)
    p.add_argument("--vdd", type=float, default=1.8)
    p.add_argument("--iref", default="1u")
    p.add_argument("--itune", default=f"{sizing.default().itune_2mhz:.4g}")
    p.add_argument("--load", default="5u")
    p.add_argument("--tstop", type=float, default=None, help="simulation length (s)")
    p.add_argument("--param", action="append", help="generator override block.name=value")
    p.set_defaults(func=cmd_bench)
    p = sub.add_parser("trim", help="the trim procedure of one part (process or R/C corner) at its trim point "
                       "(27 C, 1.8 V) on the simulated pump: the code found and the clock there")
    p.add_argument("--corner", default="tt", help="the part's corner: tt ss ff sf fs (process) or hh hl lh ll (R/C)")
    p.add_argument("--netlist", default=None,
                   help="pump netlist (default: build/pex/pump.spice if it exists, else the schematic "
                        "build/netlist/pump.spice, written first from the generators)")
    p.add_argument("--label", default=None,
                   help="names the run folders (default cli_post_layout or cli_schematic)")
    p.set_defaults(func=cmd_trim)
    p = sub.add_parser("sizing", help="write build/sizing.json")
    p.set_defaults(func=cmd_sizing)
    p = sub.add_parser("sim", help="run the benches at a condition set, results into build/results.json")
    p.add_argument("--set", default="ci", help="condition set of specs/pump.yaml (ci, signoff)")
    p.add_argument("--label", default="schematic", help="results label (schematic, post_layout, fault_...)")
    p.add_argument("--netlist", default=None, help="pump netlist to simulate instead of the schematic")
    p.add_argument("--dc-netlist", default=None,
                   help="netlist of the disabled-current (DC) bench, e.g. the C-only extraction (default: --netlist)")
    p.add_argument("--vsq", default="xdut.vsq", help="ngspice name of VSQ inside the pump netlist")
    p.add_argument("--vtri", default="xdut.vtri", help="ngspice name of VTRI inside the pump netlist")
    p.add_argument("--only", default=None,
                   help="comma-separated pump benches to run (start,200k,tune,load,toggle,200k_cold); default all")
    p.add_argument("--trim-only", action="store_true",
                   help="only the trim: the DAC's DC bench (schematic), the trim search of each corner and the "
                        "trimmed benches; added to the label's earlier results")
    p.add_argument("--results", default=str(BUILD / "results.json"))
    p.set_defaults(func=cmd_sim)
    p = sub.add_parser("check", help="hold results against specs/pump.yaml; print the table")
    p.add_argument("--rows", default=None,
                   help="comma-separated rows held strictly (the unmet list does not excuse them)")
    p.add_argument("--label", default="schematic")
    p.add_argument("--post", default=None, help="results label of the post-layout run, printed beside")
    p.add_argument("--stage", choices=("schematic", "layout"), default="schematic")
    p.add_argument("--results", default=str(BUILD / "results.json"))
    p.set_defaults(func=cmd_check)
    p = sub.add_parser("unmet", help="print the one list of what is not met (specs/unmet.yaml)")
    p.add_argument("--file", default=str(ROOT_DIR / "specs" / "unmet.yaml"))
    p.add_argument("--update-from", default=None, metavar="RESULTS",
                   help="first update the list from the results of `make signoff` (build/results.json): rows that "
                        "fail at sign-off listed with their figures, sign-off-only rows that pass moved to met")
    p.set_defaults(func=cmd_unmet)
    p = sub.add_parser("release", help="the datasheet with the unmet list, or the reason no release is cut")
    p.add_argument("--results", default=str(BUILD / "results.json"))
    p.set_defaults(func=cmd_release)
    p = sub.add_parser("datasheet", help="write reports/datasheet.md and plots from build/results.json")
    p.add_argument("--results", default=str(BUILD / "results.json"))
    p.set_defaults(func=cmd_datasheet)
    p = sub.add_parser("signoff-report", help="write reports/signoff.md (what ran, stage times, the spec table)")
    p.add_argument("--results", default=str(BUILD / "results.json"))
    p.add_argument("--stages", default=str(BUILD / "stages.log"), help="stage wall times (scripts/stage)")
    p.add_argument("--none", action="store_true",
                   help="record that no sign-off of the circuit at this commit exists yet (the circuit changed)")
    p.set_defaults(func=cmd_signoff_report)
    p = sub.add_parser("trim-record", help="write reports/signoff-trim.md (the sign-off record of the trim rows)")
    p.add_argument("--results", default=str(BUILD / "results.json"))
    p.set_defaults(func=cmd_trim_record)
    p = sub.add_parser("reports", help="re-render reports/*.md from their data files reports/data/*.json (no simulation)")
    p.add_argument("--check", action="store_true",
                   help="only compare: non-zero if a report differs from what its data file renders to")
    p.set_defaults(func=cmd_reports)
    p = sub.add_parser("faults", help="each patch of tests/faults/ on a copy of the project; its check must catch it")
    p.add_argument("--check", default=None, help="only cases with checks of these kinds (comma-separated)")
    p.add_argument("--skip-check", default=None, help="leave out the checks of these kinds")
    p.add_argument("--only", default=None, help="only these faults (comma-separated; none: the unfaulted copy)")
    p.set_defaults(func=cmd_faults)
    p = sub.add_parser("pexr", help="every pump bench at tt on the reduced, the unreduced R+C and the C-only extraction")
    p.add_argument("--reduced", default=str(BUILD / "pex" / "pump.spice"))
    p.add_argument("--rc", default=str(BUILD / "pex" / "pump_rc.spice"))
    p.add_argument("--c", default=str(BUILD / "pex" / "pump_c.spice"))
    p.add_argument("--results", default=str(BUILD / "results.json"))
    p.set_defaults(func=cmd_pexr)
    p = sub.add_parser("compare", help="two results files figure by figure against stated tolerances")
    p.add_argument("new", help="results file[:label] (label default post_layout)")
    p.add_argument("old", help="results file[:label] to compare against")
    p.add_argument("--benches", default=None, help="comma-separated benches (default all both hold)")
    p.add_argument("--all", action="store_true", help="print every figure, not only those beyond tolerance")
    p.set_defaults(func=cmd_compare)
    p = sub.add_parser("crosscheck", help="every figure against its second, independent measurement")
    p.add_argument("--results", default=str(BUILD / "results.json"))
    p.add_argument("--labels", default="schematic,post_layout,layout",
                   help="comma-separated results labels (layout: the area)")
    p.add_argument("--table", default=str(BUILD / "crosscheck.md"), help="where the whole table is written")
    p.set_defaults(func=cmd_crosscheck)
    p = sub.add_parser("measfaults", help="the measurement-bug patches of tests/faults/ on copies; the crosscheck "
                       "must catch each (faults --check crosscheck)")
    p.set_defaults(func=cmd_measfaults)
    p = sub.add_parser("loss", help="the doubler's loss budget (schematic against extraction) into the hand analysis")
    for k in ("results", "sch-label", "post-label", "sch-netlist", "post-netlist", "key", "circuit"):
        p.add_argument(f"--{k}", default=None)
    p.set_defaults(func=cmd_loss)
    p = sub.add_parser("hand", help="write reports/hand-analysis.md")
    p.set_defaults(func=cmd_hand)
    p = sub.add_parser("captile", help="the capacitor tile cell and the pump with tiles (captile_flow.py): "
                       "netlist | sim [--post] | check | crosscheck | report")
    p.add_argument("rest", nargs=argparse.REMAINDER)
    p.set_defaults(func=cmd_captile)
    p = sub.add_parser("cells", help="the oscillator wfg and the trim DAC signed off alone (cells.py): "
                       "signoff | sim [--set S] [--post] | check | crosscheck | report | cace")
    p.add_argument("rest", nargs=argparse.REMAINDER)
    p.set_defaults(func=cmd_cells)
    a = ap.parse_args(argv)
    try:
        if a.cmd in NEEDS_KIT:
            kit.root()
        return a.func(a)
    except (ValueError, KeyError, TypeError, SimError) as e:
        msg = str(e).splitlines()[0] if str(e) else type(e).__name__
        print(f"pumpclk {a.cmd}: error: {msg}", file=sys.stderr)
        return 2
