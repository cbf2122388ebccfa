"""Release 1 and release 2 of one cell at one corner."""

import dataclasses
import json
import math
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import devices
from . import handmodel
from . import handover as handmod
from . import kit as kitmod
from . import netlist
from . import spice
from . import tau as taumod
from . import fit as fitmod
from . import transient
from .netlist import spice_number

GM_BOUND_PCT = 20.0
CGG_BOUND_PCT = 15.0
GM_CHECK_PCT = 2.0
CAPACITANCE_CHECK_PCT = 5.0
NODE_CHECK_PCT = 5.0
JUNCTION_CHECK_PCT = 5.0
# the four flip-flops share one master latch
SHARED_MASTER_MV = 1.0
# release 2 reruns release 1's balance point, which must come out as before
RELEASE1_VBAL_UV = 10.0
MODELS = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}

# The square law has no subthreshold region, so the fit takes only points above 2% of the
# largest current; below that the relative residuals of near-threshold points swamp the rest.
STRONG_INVERSION = 0.02


def reference(setting, folder):
    """Fit the hand model on the reference device of each type at this corner."""
    fitted = {}
    for kind, model in MODELS.items():
        bias = devices.reference_bias(kind, setting.vdd)
        bench = devices.device_bench(devices.reference_line(kind), model, bias, setting,
                                     Path(folder) / f"reference_{kind}", f"reference_{kind}", reference=True)
        points = devices.sweep_points(bench, bias, kind, setting.vdd)
        keep = points[:, 3] > STRONG_INVERSION * points[:, 3].max()
        width = spice_number(devices.REFERENCE_WIDTH[kind])
        length = spice_number(devices.REFERENCE_LENGTH)
        params = handmodel.fit_reference(kind, width, length, points[keep, 0], points[keep, 1],
                                         points[keep, 2], points[keep, 3], bench["cgg"], bench["cgg_linear"])
        junction = junction_law(bench, setting, Path(folder) / f"junction_{kind}", kind, model)
        fitted[kind] = {"params": params, "bench": bench, "junction": junction, "width": width, "length": length}
    return fitted


def junction_law(bench, setting, folder, kind, model):
    """The junction law fitted to the drain-junction sweep, and its average over the logic swing
    by the K factors of F5 (translated title) against the charge that a drain ramp moves."""
    cj0, phi, m, residual = handmodel.fit_junction(bench["junction"]["v_reverse"], bench["junction"]["cj"])
    measured = devices.junction_average(devices.reference_line(kind), model, setting, folder, f"reference_{kind}")
    law = {"cj0": cj0, "phi": phi, "m": m, "residual": residual, "swing": setting.vdd, "cav_measured": measured}
    for label, grading in (("fitted", m), ("half", 0.5), ("third", 1 / 3)):
        factor = handmodel.average_factor(0.0, setting.vdd, phi, grading)
        law[f"k_{label}"] = factor
        law[f"cav_{label}"] = factor * cj0
        law[f"error_{label}_pct"] = 100 * devices.relative_error(factor * cj0, measured)
    check_pct(f"{kind}MOS junction average by K", law["cav_fitted"], measured, JUNCTION_CHECK_PCT,
              f"reference devices at {setting.corner}")
    return law


def check_pct(name, value, reference_value, bound, where):
    error = 100 * devices.relative_error(value, reference_value)
    if abs(error) > bound:
        raise spice.SpiceError(
            f"{where}: {name} {value:.4g} against the second simulation's {reference_value:.4g} "
            f"differs by {error:.2f}%, over {bound}%")
    return error


def release1(cell, setting, source, folder, fitted=None):
    """Everything release 1 measures on one cell at one corner, as a dict. What is measured is
    written to partial.json in the run folder as it comes, so a later failure loses nothing."""
    folder = Path(folder)
    context = devices.CellContext.build(cell, source, folder / "netlist")
    where = f"{cell} at {setting.corner}"
    a, b = context.nodes
    result = {"cell": cell, "corner": setting.corner, "vdd": setting.vdd, "temp": setting.temp,
              "netlist_sha256": context.subckt.digest(), "nodes": [a, b], "master": context.master}
    partial = folder / "partial.json"

    balance = devices.balance_point(context, setting, folder)
    result.update(vbal=balance["vbal"], itie=balance["itie"])
    save(result, partial)
    saddle = devices.saddle_point(context, setting, balance, folder)
    result["saddle"] = {a: saddle["va"], b: saddle["vb"], "distance": saddle["distance"],
                        "outputs": saddle["outputs"]}
    save(result, partial)

    result["node_capacitance"] = nodes = {}
    for node in context.nodes:
        summed, group = devices.node_capacitance(context, balance, node, setting.vdd)
        measured = devices.node_capacitance_ac(context, setting, balance, node, group, folder)
        nodes[node] = {"summed": summed, "ac": measured, "group": group}
        save(result, partial)
        nodes[node]["error_pct"] = check_pct(f"capacitance of {node}", summed, measured, NODE_CHECK_PCT, where)

    if fitted is None:
        fitted = reference(setting, folder / "reference")
    result["reference"] = {kind: {"params": vars(entry["params"]), "junction": entry["junction"],
                                  "w": entry["width"], "l": entry["length"]}
                           for kind, entry in fitted.items()}

    result["devices"] = rows = []
    for name in context.master:
        device = context.subckt.device(name)
        bias = devices.bias_of(device, balance["nodes"], setting.vdd)
        bench = devices.device_bench(devices.device_line(device), device.model, bias, setting,
                                     folder / "devices" / name, f"{cell}_{name}")
        kind = device.kind
        vgs, vds, vsb = devices.terminal_magnitudes(bias, kind)
        predicted = handmodel.predict(fitted[kind]["params"], device.width, device.length, vgs, vds, vsb)
        rows.append({
            "device": name, "kind": kind, "w": device.width, "l": device.length,
            "vgs": vgs, "vds": vds, "vsb": vsb, "region": predicted["region"],
            "gm": bench["gm"], "gm_fd": bench["gm_fd"], "gds": bench["gds"], "gds_fd": bench["gds_fd"],
            "ids": bench["ids"], "cgs": bench["cgs"], "cgs_ac": bench["cgs_ac"], "cgd": bench["cgd"],
            "cgd_ac": bench["cgd_ac"], "cgg": bench["cgg"], "cgg_ac": bench["cgg_ac"],
            "cdb": bench["cdb"], "cdb_ac": bench["cdb_ac"],
            "gm_hand": predicted["gm"], "cgg_hand": predicted["cgg"],
            "gm_error_pct": 100 * devices.relative_error(predicted["gm"], abs(bench["gm"])),
            "cgg_error_pct": 100 * devices.relative_error(predicted["cgg"], bench["cgg"]),
        })
        save(result, partial)

        check_pct(f"gm of {name}", bench["gm"], bench["gm_fd"], GM_CHECK_PCT, where)
        check_pct(f"gds of {name}", bench["gds"], bench["gds_fd"], GM_CHECK_PCT, where)
        for figure in ("cgg", "cgs", "cgd"):
            check_pct(f"{figure} of {name}", bench[figure], bench[f"{figure}_ac"], CAPACITANCE_CHECK_PCT, where)
        # AC from the bulk sees PSP's intrinsic drain-bulk term beside the junction
        check_pct(f"drain junction of {name}", bench["cdb"] + bench["cdb_intrinsic"], bench["cdb_ac"],
                  CAPACITANCE_CHECK_PCT, where)

    result["worst"] = worst(rows)
    save(result, partial)
    return result


def worst(rows):
    """Largest absolute hand-model errors over the devices, with the device that gives each."""
    result = {}
    for figure in ("gm", "cgg"):
        key = f"{figure}_error_pct"
        if not rows:
            raise ValueError("no master-latch device to judge")
        for entry in rows:
            if not math.isfinite(entry[key]):
                raise ValueError(f"{figure} error of {entry['device']} is {entry[key]}, not a number")
        row = max(rows, key=lambda entry: abs(entry[key]))
        result[figure] = {"device": row["device"], "error_pct": row[key]}
    return result


def misses(result):
    """Device figures outside the hand model's bound."""
    found = []
    for row in result["devices"]:
        for figure, bound in (("gm", GM_BOUND_PCT), ("cgg", CGG_BOUND_PCT)):
            error = row[f"{figure}_error_pct"]
            if not abs(error) <= bound:
                found.append((row["device"], figure, error, bound))
    return found


def shared_master(results):
    """Spread of the balance voltage over the flip-flops at each corner where two or more ran."""
    groups = {}
    for result in results:
        if netlist.CELLS[result["cell"]].kind == "flip-flop":
            if not math.isfinite(result["vbal"]):
                raise ValueError(f"{result['cell']} at {result['corner']}: Vbal {result['vbal']} is not a voltage")
            groups.setdefault(result["corner"], []).append(result)
    rows = []
    for corner, group in groups.items():
        if len(group) < 2:
            continue
        low = min(group, key=lambda entry: entry["vbal"])
        high = max(group, key=lambda entry: entry["vbal"])
        rows.append({"corner": corner, "cells": [entry["cell"] for entry in group],
                     "low": (low["cell"], low["vbal"]), "high": (high["cell"], high["vbal"]),
                     "spread": high["vbal"] - low["vbal"]})
    return rows


def check_shared_master(rows, limit_mv=SHARED_MASTER_MV):
    for row in rows:
        if not row["spread"] <= limit_mv * 1e-3:
            (low, v_low), (high, v_high) = row["low"], row["high"]
            raise ValueError(f"flip-flops at {row['corner']}: Vbal of {high} ({v_high:.6f} V) and {low} "
                             f"({v_low:.6f} V) differ by {1e3 * row['spread']:.3f} mV, over {limit_mv:g} mV")


def save(result, path):
    """Write a result whole or not at all: a stop in the middle leaves only a temporary file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{path.name}.{os.getpid()}.partial")
    partial.write_text(json.dumps(result, indent=1, default=float))
    os.replace(partial, path)


def kit_source(cell, kit=kitmod.KIT):
    kitmod.check_cell(cell, kit)
    return kitmod.kit_files(kit).spice


def loop_tau(cell, setting, source, folder, closed=None, load=None):
    """Balance point, saddle and regeneration time constant of one loop of a cell: the master
    (clock at its closed level) or, with the clock at the other level, a flip-flop's slave."""
    spec = netlist.CELLS[cell]
    if closed is not None:
        spec = dataclasses.replace(spec, closed=closed)
    context = devices.CellContext.build(cell, source, Path(folder) / "netlist", spec=spec)
    if load is not None:
        context.loads = {pin: load for pin in spec.outputs}
    balance = devices.balance_point(context, setting, folder)
    saddle = devices.saddle_point(context, setting, balance, folder)
    tau = devices.regeneration(context, setting, saddle, folder)
    return {"cell": cell, "corner": setting.corner, "nodes": list(context.nodes), "load": load,
            "vbal": balance["vbal"], "saddle": [saddle["va"], saddle["vb"]], "tau": tau,
            "balance": balance, "saddle_point": saddle, "context": context}


def loops_of(cell):
    """The master loop at the clock's closed level, and a flip-flop's slave at the other."""
    spec = netlist.CELLS[cell]
    found = [("master", spec.closed)]
    if spec.kind == "flip-flop":
        found.append(("slave", 1 - spec.closed))
    return found


def release2_ab(cell, setting, source, folder, first):
    """tau_a and tau_b of every loop of one cell at one corner, with the growth from the saddle
    that checks tau_b. first is the cell's release-1 result at the same corner."""
    folder = Path(folder)
    where = f"{cell} at {setting.corner}"
    given = {key: first.get(key) for key in ("cell", "corner", "vdd", "temp")}
    if given != {"cell": cell, "corner": setting.corner, "vdd": setting.vdd, "temp": setting.temp}:
        raise ValueError(f"{where}: the release-1 result given is {given['cell']} at {given['corner']}, "
                         f"{given['vdd']} V, {given['temp']} C, not {setting.vdd:g} V, {setting.temp:g} C")
    result = {"cell": cell, "corner": setting.corner, "vdd": setting.vdd, "temp": setting.temp,
              "loads": dict(taumod.LOADS), "loops": []}
    partial = folder / "partial.json"

    for loop, closed in loops_of(cell):
        spec = dataclasses.replace(netlist.CELLS[cell], closed=closed)
        context = devices.CellContext.build(cell, source, folder / loop / "netlist", spec=spec)
        a, b = context.nodes
        balance = devices.balance_point(context, setting, folder / loop)
        saddle = devices.saddle_point(context, setting, balance, folder / loop)
        entry = {"loop": loop, "nodes": [a, b], "vbal": balance["vbal"], "itie": balance["itie"],
                 "saddle": {a: saddle["va"], b: saddle["vb"], "distance": saddle["distance"]}}
        result["loops"].append(entry)
        save(result, partial)

        # The master's figures are release 1's own; the slave has no device benches, so its gm
        # comes from the same operating-point figures at its balance point.
        driven_by = {a: taumod.drivers(context, balance, a, b, setting.vdd),
                     b: taumod.drivers(context, balance, b, a, setting.vdd)}
        if loop == "master":
            if first.get("netlist_sha256") != context.subckt.digest():
                raise ValueError(f"{where}: the release-1 result was made from another netlist of {cell} "
                                 f"than {source}; run release1 again")
            if list(first["nodes"]) != [a, b]:
                raise ValueError(f"{where}: master nodes {a}, {b} differ from release 1's {first['nodes']}")
            shift = abs(balance["vbal"] - first["vbal"])
            if not shift <= RELEASE1_VBAL_UV * 1e-6:
                raise ValueError(f"{where}: Vbal {balance['vbal']:.6f} V differs from release 1's "
                                 f"{first['vbal']:.6f} V by {1e6 * shift:.1f} uV, over {RELEASE1_VBAL_UV:g} uV")
            capacitance = {node: first["node_capacitance"][node]["summed"] for node in (a, b)}
            transconductance = {row["device"]: row["gm"] for row in first["devices"]}
            missing = sorted(set(sum(driven_by.values(), [])) - set(transconductance))
            if missing:
                raise ValueError(f"{where}: release 1 has no device bench for driver {', '.join(missing)}")
        else:
            capacitance = {node: devices.node_capacitance(context, balance, node, setting.vdd)[0] for node in (a, b)}
            transconductance = {name: params["gm"] for name, params in balance["devices"].items()}
        entry["tau_a"] = taumod.hand_estimate(capacitance, transconductance, driven_by)
        entry["gm_source"] = "release-1 device benches" if loop == "master" else "balance-point operating point"
        save(result, partial)

        entry["tau_b"], entry["growth"] = {}, {}
        for label, load in taumod.LOADS:
            at = f"{where}, {loop} loop, {label} outputs"
            entry["tau_b"][label] = {
                "balance": taumod.linearised(context, balance, setting.vdd, load, f"{at}, balance point"),
                "saddle": taumod.linearised(context, saddle, setting.vdd, load, f"{at}, saddle")}
            context.loads = {pin: load for pin in spec.outputs} if load else {}
            growth = taumod.linear_growth(context, setting, saddle, folder / loop / f"growth_{label}",
                                          entry["tau_b"][label]["saddle"])
            entry["growth"][label] = {"tau": growth,
                                      "error_pct": 100 * devices.relative_error(entry["tau_b"][label]["saddle"], growth)}
            save(result, partial)
    return result


def growth_misses(result):
    """Loops and loads where tau_b at the saddle misses the linear growth."""
    found = []
    for entry in result["loops"]:
        for label, growth in entry["growth"].items():
            if not abs(growth["error_pct"]) <= taumod.GROWTH_CHECK_PCT:
                found.append((entry["loop"], label, growth["error_pct"]))
    return found


def _timed(bisection, context, setting, edge, level):
    return [transient.timing(run, bisection["polarity"], setting.vdd, context.spec.outputs, edge, level)
            if run["outcome"] == transient.CAPTURE else None for run in bisection["runs"]]


def fit_bisection(bisection, timings, q_follows, where):
    """Fit one edge's kept bisection; the long-offset clock-to-Q is the bracket's capturing end."""
    low, high = transient.final_bracket(bisection)
    try:
        edge = fitmod.fit_edge(bisection["runs"], timings, low, high, q_follows)
    except fitmod.FitError as error:
        raise fitmod.FitError(f"{where}: {error}") from None
    # Q's own crossing at the bracket's capturing end, where the master settles long before Q moves
    edge["long_clock_to_q"] = timings[0]["q"] if timings[0]["q"] is not None else \
        fitmod.clock_to_q(timings[0], edge["timing"], edge["delay"])
    edge["slopes"] = (fitmod.slopes(bisection["runs"], timings, edge["meta"], edge["bracket"], edge["points"][0][0])
                      if q_follows else None)
    return edge


def release2c(cell, setting, source, folder, refit=False, edges=transient.EDGES):
    """tau and T0 of both data edges of one cell by transient bisection and fit, on the probe copy
    at the reference load. With refit, the kept bisections are fitted again and nothing is simulated;
    edges other than those named are taken from the kept bisections as well."""
    folder = Path(folder)
    where = f"{cell} at {setting.corner}"
    kept = folder / "bisections.json"
    if refit or tuple(edges) != transient.EDGES:
        if not kept.is_file():
            raise ValueError(f"{where}: no kept bisections in {kept}; run release2c first")
        try:
            bisections = json.loads(kept.read_text())
        except json.JSONDecodeError as error:
            raise ValueError(f"{where}: kept bisections {kept} are garbled ({error})") from None
    if not refit:
        context = devices.CellContext.build(cell, source, folder / "netlist")
        bench = transient.Bench.probe(context)
        balance = devices.balance_point(context, setting, folder / "saddle")
        context.loads = {pin: taumod.REFERENCE_LOAD for pin in context.spec.outputs}
        saddle = devices.saddle_point(context, setting, balance, folder / "saddle")
        if tuple(edges) == transient.EDGES:
            bisections = {"nodes": list(context.nodes), "outputs": list(context.spec.outputs), "edges": {}}
        bisections["saddle_q"] = saddle["outputs"]["Q"]
        fresh = transient.bisect_edges(context, setting, bench, tuple(edges), folder, taumod.REFERENCE_LOAD, where)
        for edge, bisection in fresh.items():
            bisection["q_level"] = transient.q_level(saddle["outputs"]["Q"], edge, setting.vdd)
            bisection["timings"] = _timed(bisection, context, setting, edge, bisection["q_level"])
            bisections["edges"][edge] = bisection
        save(bisections, kept)

    result = {"cell": cell, "corner": setting.corner, "vdd": setting.vdd, "temp": setting.temp,
              "load": taumod.REFERENCE_LOAD, "slew": transient.SLEW, "step": transient.STEP,
              "reltol": transient.RELTOL, "halvings": transient.HALVINGS, "bracket": transient.BRACKET,
              "nodes": bisections["nodes"], "saddle_q": bisections["saddle_q"], "edges": {}}
    for edge in transient.EDGES:
        if edge not in bisections["edges"]:
            raise ValueError(f"{where}: the kept bisections lack the {edge} edge")
        bisection = bisections["edges"][edge]
        follows = bisection["q_level"] is not None
        fitted = fit_bisection(bisection, bisection["timings"], follows, f"{where}, {edge} data")
        fitted["q_follows"] = follows
        fitted["q_level"] = bisection["q_level"]
        # the master pair's own timing over the fitted range, for the handover's window at its edge
        deepest = fitmod.DEEPEST_BRACKETS * fitted["bracket"]
        fitted["pair_points"] = sorted(
            ([run["offset"] - fitted["meta"], timing["pair"]] for run, timing in zip(bisection["runs"], bisection["timings"])
             if run["outcome"] == transient.CAPTURE and timing["pair"] is not None
             and run["offset"] - fitted["meta"] >= deepest), key=lambda point: -point[0])
        fitted["runs"] = len(bisection["runs"])
        fitted["floor"] = next((run["offset"] - fitted["meta"] for run in bisection["runs"]
                                if run["outcome"] == transient.UNRESOLVED), None)
        fitted["seconds"] = bisection["seconds"]
        fitted["pilot_seconds"] = bisection["pilot"]["seconds"]
        fitted["stop"] = bisection["stop"]
        fitted["latest_stop"] = max(run["stop"] for run in bisection["runs"])
        result["edges"][edge] = fitted
    result["quick_look"] = fitmod.quick_look(result["edges"])
    return result


def slave_tau_b(second, cell, setting):
    """The slave loop's tau_b at its saddle with the reference load on every output, from the
    release-2 (a)(b) result of the same cell and corner."""
    where = f"{cell} at {setting.corner}"
    given = {key: second.get(key) for key in ("cell", "corner", "vdd", "temp")}
    if given != {"cell": cell, "corner": setting.corner, "vdd": setting.vdd, "temp": setting.temp}:
        raise ValueError(f"{where}: the release-2 (a)(b) result given is {given['cell']} at {given['corner']}, "
                         f"{given['vdd']} V, {given['temp']} C")
    loops = {entry["loop"]: entry for entry in second.get("loops", [])}
    if "slave" not in loops:
        raise ValueError(f"{where}: the release-2 (a)(b) result has no slave loop")
    return loops["slave"]["nodes"], loops["slave"]["tau_b"]["reference"]["saddle"]


def handover(cell, setting, source, folder, master, second, edges=transient.EDGES):
    """The handover bench of a flip-flop at one corner: for each data edge, a bisection with the
    clock falling at each of the two edge times, classified on the slave pair, and the slave
    segment's tau_s and K. master is the cell's release-2 (c) result and second its release-2
    (a)(b) result at the same corner."""
    folder = Path(folder)
    where = f"{cell} at {setting.corner}"
    spec = netlist.CELLS[cell]
    if spec.kind != "flip-flop":
        raise ValueError(f"{where}: {cell} is a {spec.kind}; only a flip-flop hands over to a slave loop")
    given = {key: master.get(key) for key in ("cell", "corner", "vdd", "temp")}
    if given != {"cell": cell, "corner": setting.corner, "vdd": setting.vdd, "temp": setting.temp}:
        raise ValueError(f"{where}: the release-2 (c) result given is {given['cell']} at {given['corner']}, "
                         f"{given['vdd']} V, {given['temp']} C")
    slave_nodes, tau_b = slave_tau_b(second, cell, setting)

    context = devices.CellContext.build(cell, source, folder / "netlist")
    if list(context.nodes) != list(master["nodes"]):
        raise ValueError(f"{where}: master nodes {context.nodes} differ from release 2 (c)'s {master['nodes']}")
    slave_spec = dataclasses.replace(spec, closed=1 - spec.closed)
    slave = devices.CellContext.build(cell, source, folder / "slave" / "netlist", spec=slave_spec)
    if list(slave.nodes) != list(slave_nodes):
        raise ValueError(f"{where}: slave nodes {slave.nodes} differ from release 2 (a)(b)'s {slave_nodes}")
    balance = devices.balance_point(slave, setting, folder / "slave")
    slave.loads = {pin: taumod.REFERENCE_LOAD for pin in spec.outputs}
    saddle_q = devices.saddle_point(slave, setting, balance, folder / "slave")["outputs"]["Q"]

    cases = [(edge, k, t_high) for edge in edges for k, t_high in enumerate(handmod.edge_times(master["edges"][edge]))]

    def one(case):
        edge, k, t_high = case
        return handmod.run_edge(context, setting, slave.nodes, master["edges"][edge], edge, t_high, tau_b,
                                saddle_q, folder / edge / f"edge_{k}",
                                taumod.REFERENCE_LOAD, f"{where}, {edge} data, handover at {1e12 * t_high:.0f} ps")

    # two ngspice sessions at a time, as every other job of the pool
    with ThreadPoolExecutor(max_workers=2) as pool:
        fitted = list(pool.map(one, cases))
    result = {"cell": cell, "corner": setting.corner, "vdd": setting.vdd, "temp": setting.temp,
              "load": taumod.REFERENCE_LOAD, "slave_nodes": list(slave.nodes), "saddle_q": saddle_q,
              "tau_b_slave": tau_b, "edge_taus": list(handmod.EDGE_TAUS), "edges": {}}
    for edge in edges:
        benches = [entry for (name, _, _), entry in zip(cases, fitted) if name == edge]
        result["edges"][edge] = {"benches": benches, **handmod.judge(benches, master["edges"][edge], tau_b)}
    return result


# The fine setting against which the production one is held: a tenth of the step limit and
# reltol 1e-6, on one cell and data edge at tt.
FINE = (transient.STEP / 10, 1e-6)
FINE_CELL, FINE_CORNER, FINE_EDGE = "sg13g2_dfrbp_1", "tt", "rise"
FINE_AGREE = 0.02


def fine_setting(cell, setting, source, folder, edge=FINE_EDGE):
    """tau and T0 of one data edge by the production method at the fine setting: its own pilot,
    bisection and fit."""
    folder = Path(folder)
    where = f"{cell} at {setting.corner}, fine setting"
    context = devices.CellContext.build(cell, source, folder / "netlist")
    bench = transient.Bench.probe(context)
    balance = devices.balance_point(context, setting, folder / "saddle")
    context.loads = {pin: taumod.REFERENCE_LOAD for pin in context.spec.outputs}
    saddle_q = devices.saddle_point(context, setting, balance, folder / "saddle")["outputs"]["Q"]
    bisection = transient.bisect_edges(context, setting, bench, (edge,), folder, taumod.REFERENCE_LOAD, where,
                                       numerics=FINE)[edge]
    level = transient.q_level(saddle_q, edge, setting.vdd)
    timings = _timed(bisection, context, setting, edge, level)
    fitted = fit_bisection(bisection, timings, level is not None, f"{where}, {edge} data")
    return {"cell": cell, "corner": setting.corner, "vdd": setting.vdd, "temp": setting.temp, "edge": edge,
            "step": FINE[0], "reltol": FINE[1], "load": taumod.REFERENCE_LOAD, "tau": fitted["tau"],
            "t0": fitted["t0"], "timing": fitted["timing"], "points": len(fitted["points"]),
            "runs": len(bisection["runs"]), "seconds": bisection["seconds"] + bisection["pilot"]["seconds"]}


def fine_difference(fine, production):
    """The production tau over the fine one, less one, on the same cell, corner and edge."""
    same = [(fine.get(key), production.get(key)) for key in ("cell", "corner", "vdd", "temp")]
    if any(a != b for a, b in same):
        raise ValueError(f"the fine-setting result is {fine.get('cell')} at {fine.get('corner')}, the production one "
                         f"{production.get('cell')} at {production.get('corner')}")
    tau_fine = fine["tau"]
    tau = production["edges"][fine["edge"]]["tau"]
    if not (math.isfinite(tau_fine) and tau_fine > 0 and math.isfinite(tau) and tau > 0):
        raise ValueError(f"tau {tau!r} s at the production setting against {tau_fine!r} s at the fine one")
    return tau / tau_fine - 1


def rejudge_handover(result, master):
    """Fit the kept slave segments of a handover result again against a refitted master,
    simulating nothing."""
    from . import handover as handmod
    if (result.get("cell"), result.get("corner")) != (master.get("cell"), master.get("corner")):
        raise ValueError(f"the handover result is {result.get('cell')} at {result.get('corner')}, the master "
                         f"{master.get('cell')} at {master.get('corner')}")
    for edge, judged in result["edges"].items():
        judged.update(handmod.judge(judged["benches"], master["edges"][edge], result["tau_b_slave"]))
    return result
