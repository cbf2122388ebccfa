"""The unseen-offset check: clock-to-Q simulated afresh on the kit's own netlist, at offsets that
no fit saw, against tau ln(T0 / (2 d)) from the published tau and T0 alone.

This module reads the written results and never calls the fitting code, so a fault in the fit
cannot cancel itself here."""

import hashlib
import json
import math
from pathlib import Path

from . import characterise
from . import devices
from . import kit as kitmod
from . import spice
from . import tau as taumod
from . import transient

BOUND_PCT = 5.0
FLOOR = 2e-12
# Midpoints between the kit bisection's own capturing runs, taken from 1e4 final brackets up to
# 0.1 ps. Every published fit must reach that far out, because further out the latches' clock-to-Q
# still bends away from the log law.
SHALLOWEST = 1e-13
DEEPEST_BRACKETS = 1e4
MIDPOINTS = 4
# and beyond the deepest fitted point, between 1e3 and 1e4 final brackets
BEYOND = (2e3, 5e3)
LEAST_POINTS = 6


class UnseenError(ValueError):
    pass


def predict(tau, t0, distance):
    return tau * math.log(t0 / (2 * distance))


def error_pct(measured, predicted):
    """The error as a percentage of the prediction, counted against no less than 40 ps, so that a
    5% bound is the larger of 5% and 2 ps."""
    return 100 * abs(measured - predicted) / max(predicted, FLOOR * 100 / BOUND_PCT)


def published(path, cell, corner):
    """tau and T0 of each data edge, as written."""
    path = Path(path)
    if not path.is_file():
        raise UnseenError(f"published result {path} is missing; run release2c for {cell} at {corner}")
    try:
        result = json.loads(path.read_text(encoding="utf-8"))
        if (result["cell"], result["corner"]) != (cell, corner):
            raise UnseenError(f"published result {path} holds {result['cell']} at {result['corner']}")
        pairs = {edge: (float(result["edges"][edge]["tau"]), float(result["edges"][edge]["t0"]))
                 for edge in transient.EDGES}
        deepest = {edge: min(point[0] for point in result["edges"][edge]["points"]) for edge in transient.EDGES}
        shallowest = {edge: max(point[0] for point in result["edges"][edge]["points"]) for edge in transient.EDGES}
    except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError, ValueError) as error:
        if isinstance(error, UnseenError):
            raise
        raise UnseenError(f"published result {path} is garbled or incomplete ({error!r})") from None
    for edge, (tau, t0) in pairs.items():
        if not (math.isfinite(tau) and tau > 0 and math.isfinite(t0) and t0 > 0):
            raise UnseenError(f"published result {path}: {edge} edge has tau {tau!r} and T0 {t0!r}")
    return pairs, deepest, shallowest


def written_pairs(path, cell):
    """tau and T0 of each data edge as the Liberty gives them."""
    from . import liberty
    try:
        figures = liberty.read_metastability(path, cell)
    except liberty.LibertyError as error:
        raise UnseenError(f"written library: {error}") from None
    pairs = {edge: (figures["edges"][edge]["tau"], figures["edges"][edge]["t0"]) for edge in transient.EDGES}
    for edge, (tau, t0) in pairs.items():
        if not (math.isfinite(tau) and tau > 0 and math.isfinite(t0) and t0 > 0):
            raise UnseenError(f"written library {path}: {cell} {edge} edge has tau {tau!r} and T0 {t0!r}")
    return pairs


def _header_text(header, models=None):
    """The model header with the text of each file it includes or reads a library from in place of
    its path, which differs between a run and signoff's copy of it."""
    lines = []
    for line in header.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() in (".include", ".lib"):
            path = Path(fields[1])
            if not path.is_absolute() and models is not None:
                path = models / path
            if path.is_file():
                lines.append(path.read_text(errors="replace") + " ".join(fields[2:]))
                continue
        lines.append(line)
    return "\n".join(lines)


def key(context, setting):
    """What the kit-netlist runs depend on: the cell's netlist, the deck, the setting."""
    parts = [context.subckt.digest(), spice.template("bisect.sp").read_text(), _header_text(setting.header, kitmod.kit_files(setting.kit).corner_lib.parent),
             kitmod.kit_files(setting.kit).spiceinit.read_text(errors="replace"), spice.version(),
             repr((setting.vdd, setting.temp, transient.STEP, transient.RELTOL, transient.RAMP,
                   transient.CLOCK_DELAY, transient.HALVINGS, transient.BRACKET, transient.DELAY_AT, transient.Q_FOLLOWS,
                   transient.RESOLVED, taumod.REFERENCE_LOAD,
                   SHALLOWEST, DEEPEST_BRACKETS, MIDPOINTS, BEYOND))]
    return hashlib.sha256("\n".join(parts).encode()).hexdigest()[:16]


def choose_offsets(bisection, timings):
    """Unseen distances from the kit bisection alone: midpoints between its capturing runs, and two
    points deeper than 1e4 final brackets."""
    low, high = transient.final_bracket(bisection)
    meta, bracket = (low + high) / 2, high - low
    captured = sorted(run["offset"] - meta for run, timing in zip(bisection["runs"], timings)
                      if run["outcome"] == transient.CAPTURE and DEEPEST_BRACKETS * bracket <= run["offset"] - meta
                      <= SHALLOWEST)
    middles = [math.sqrt(first * second) for first, second in zip(captured, captured[1:])]
    if len(middles) < MIDPOINTS:
        raise UnseenError(f"{len(middles)} gaps between capturing runs from 1e4 brackets to 1 ps, "
                          f"fewer than {MIDPOINTS}")
    step = (len(middles) - 1) / (MIDPOINTS - 1)
    chosen = [middles[round(k * step)] for k in range(MIDPOINTS)]
    chosen += [factor * bracket for factor in BEYOND]
    return meta, bracket, sorted(chosen, reverse=True)


def _delay(bisection, timings, meta):
    """Master-to-Q delay at the shallowest capturing run within DELAY_AT that has both timings."""
    both = sorted((run["offset"] - meta, timing) for run, timing in zip(bisection["runs"], timings)
                  if run["outcome"] == transient.CAPTURE and run["offset"] - meta <= transient.DELAY_AT
                  and timing["q"] is not None and timing["pair"] is not None)
    if not both:
        raise UnseenError(f"no capturing run of the kit bisection within {transient.DELAY_AT:g} s of the metastable "
                          "offset has both Q's crossing and the pair's separation")
    return both[-1][1]["q"] - both[-1][1]["pair"]


def kit_runs(context, setting, netlist, folder, where):
    """The kit netlist's own pilot, bisection and unseen runs of both edges, kept under folder by key."""
    folder = Path(folder) / key(context, setting)
    kept = folder / "unseen.json"
    if kept.is_file():
        return json.loads(kept.read_text())
    bench = transient.Bench.kit(context, netlist)
    balance = devices.balance_point(context, setting, folder / "saddle")
    context.loads = {pin: taumod.REFERENCE_LOAD for pin in context.spec.outputs}
    saddle_q = devices.saddle_point(context, setting, balance, folder / "saddle")["outputs"]["Q"]
    runs = {}
    bisections = transient.bisect_edges(context, setting, bench, transient.EDGES, folder, taumod.REFERENCE_LOAD,
                                        f"{where}, kit netlist")
    shape = bisections[transient.EDGES[0]]["pilot"]
    for edge, bisection in bisections.items():
        at = f"{where}, {edge} data, kit netlist"
        pilot = bisection["pilot"]
        # an early floor leaves the metastable offset too loose for points 2e3 brackets deep
        if len(bisection["runs"]) != transient.HALVINGS + 2:
            raise UnseenError(f"{at}: the bisection ended after {len(bisection['runs'])} runs, before its "
                              f"{transient.HALVINGS} halvings, so the unseen offsets cannot be placed")
        level = transient.q_level(saddle_q, edge, setting.vdd)
        timings = [transient.timing(run, bisection["polarity"], setting.vdd, context.spec.outputs, edge, level)
                   if run["outcome"] == transient.CAPTURE else None for run in bisection["runs"]]
        meta, bracket, distances = choose_offsets(bisection, timings)
        delay = _delay(bisection, timings, meta)
        stop = shape["stop"] + shape["tau"] * math.log(transient.BRACKET / (DEEPEST_BRACKETS * bracket))
        fresh = transient.run_offsets(context, setting, bench, edge, folder / edge / "unseen",
                                      [meta + distance for distance in distances], stop, taumod.REFERENCE_LOAD, at)
        fresh_timings = []
        for distance, run in zip(distances, fresh["runs"]):
            if run["outcome"] != transient.CAPTURE:
                raise UnseenError(f"{at}: the unseen run at d = {distance:.3g} s did not capture")
            fresh_timings.append(transient.timing(run, fresh["polarity"], setting.vdd, context.spec.outputs, edge,
                                                  level))

        # As in the fit, Q times the edge only where it has a crossing at every point; otherwise
        # every point is timed by the pair, so that both sides use one event.
        ranged = [timing for run, timing in zip(bisection["runs"], timings)
                  if run["outcome"] == transient.CAPTURE
                  and DEEPEST_BRACKETS * bracket <= run["offset"] - meta <= SHALLOWEST]
        by_q = level is not None and all(timing["q"] is not None for timing in ranged + fresh_timings)
        points = [{"distance": distance, "q": timing["q"], "pair": timing["pair"],
                   "clock_to_q": timing["q"] if by_q else timing["pair"] + delay}
                  for distance, timing in zip(distances, fresh_timings)]
        runs[edge] = {"meta": meta, "bracket": bracket, "delay": delay, "points": points, "saddle_q": saddle_q,
                      "timing": "q" if by_q else "pair",
                      "seconds": pilot["seconds"] + bisection["seconds"] + fresh["seconds"]}
    folder.mkdir(parents=True, exist_ok=True)
    kept.write_text(json.dumps(runs, indent=1))
    return runs


def check(pairs, deepest, runs, shallowest=None):
    """Every unseen point against the published pair of its edge; the worst error is judged. No
    unseen point may lie further out than the published fit reaches."""
    edges = {}
    for edge, (tau, t0) in pairs.items():
        if shallowest is not None and max(point["distance"] for point in runs[edge]["points"]) > shallowest[edge]:
            raise UnseenError(f"{edge} edge: the published fit starts at {shallowest[edge]:.3g} s, nearer the "
                              f"metastable offset than the unseen point at "
                              f"{max(point['distance'] for point in runs[edge]['points']):.3g} s")
        rows = []
        for point in runs[edge]["points"]:
            predicted = predict(tau, t0, point["distance"])
            rows.append({**point, "predicted": predicted, "error_pct": error_pct(point["clock_to_q"], predicted)})
        beyond = [row for row in rows if row["distance"] < deepest[edge]]
        if len(rows) < LEAST_POINTS or not beyond:
            raise UnseenError(f"{edge} edge: {len(rows)} unseen points, {len(beyond)} beyond the deepest fitted "
                              f"point at {deepest[edge]:.3g} s; the check needs {LEAST_POINTS}, and one beyond")
        edges[edge] = {"points": rows, "worst_pct": max(row["error_pct"] for row in rows),
                       "beyond_deepest": len(beyond)}
    return edges
