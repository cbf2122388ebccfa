"""Transient bisection of the data-to-clock offset and the clock-to-Q of every run."""

import math
import re
import warnings
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spice

EDGES = ("rise", "fall")

# Production setting: every bisection and every unseen run uses it unchanged. With a 2 ps step
# limit the falling edge of sg13g2_dlhq_1 at tt stopped growing past 770 ps of clock-to-Q, whatever
# the offset, which 1 ps and 1.5 ps do not show.
STEP = 1e-12
RELTOL = 1e-4

# the kit's first slew index, 18.6 ps from 20% to 80%, as a full linear ramp
SLEW = 18.6e-12
RAMP = SLEW / 0.6
# A first clock pulse, 300 ps long, stores the old data in a flip-flop's slave; 100 ps was too
# short for its slave to flip. The measured edge follows.
PRIME_START = 20e-12
PRIME_END = 320e-12
# The scan flip-flop's mux puts its metastable offset near 280 ps at ss, so the pilot reaches
# 450 ps of setup, and the data edge still comes after the first pulse.
CLOCK_DELAY = 850e-12
CLOCK_50 = CLOCK_DELAY + RAMP / 2

BRACKET = 200e-12
HALVINGS = 45
PILOT_HALVINGS = 16
PILOT_LOW = -200e-12
PILOT_HIGH = 450e-12
PILOT_STOP = CLOCK_50 + 2e-9
# the second edge's pilot only places its bracket
BRACKET_HALVINGS = 10
BRACKET_STOP = CLOCK_50 + 1.5e-9
# A run stops where a run this many tau deeper than its bracket would just resolve, with room
# for Q to follow; a run that deep by chance is unresolved and ends the bisection early.
STOP_DEPTH_TAU = 8
STOP_GUARD = 200e-12
STOP_SLOPE_MARGIN = 1.25

CAPTURE, FAIL, UNRESOLVED = 1, -1, 0
RESOLVED = 0.8
Q_FOLLOWS = 0.1
# The master-to-Q delay is taken at the shallowest capturing run this close to the metastable
# offset, inside the regenerative region of every cell; further out a transparent master resolves
# before the clock and Q's delay from it is no master-to-Q delay.
DELAY_AT = 1e-12

_RECORD = re.compile(r"^\s*run_(index|stop|offset|outcome|reached|separation)\s*=\s*(\S+)\s*$")
_POLARITY = re.compile(r"^\s*polarity\s*=\s*(\S+)\s*$")


class BisectionError(Exception):
    pass


@dataclass(frozen=True)
class Bench:
    """Where the cell comes from: the probe copy, whose storage nodes are ports, or the
    kit's own netlist, whose internal nets ngspice reaches by hierarchical name."""
    netlist: Path
    subckt: str
    extra_ports: tuple
    pair: tuple
    # waves written after the pair and the outputs, for a look at another loop
    extra: tuple = ()

    @classmethod
    def probe(cls, context):
        a, b = context.nodes
        return cls(Path(context.probe), context.probe_name, tuple(context.nodes), (f"v({a})", f"v({b})"))

    @classmethod
    def kit(cls, context, netlist):
        a, b = context.nodes
        return cls(Path(netlist).resolve(), context.subckt.name, (), (f"v(xdut.{a})", f"v(xdut.{b})"))


def levels(context, edge, vdd):
    """Clock from open to closed; data from old to new."""
    spec = context.spec
    closed = spec.closed * vdd
    clock = (vdd - closed, closed)
    data = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    return clock, data


def deck_fields(context, setting, bench, edge, low, high, halvings, stop, stop_slope, load, title, listed=(),
                fall=None, stop_min=0.0, polarity_first=False, numerics=None, stops=()):
    """The deck's fields. fall, where given, is the time at which the clock starts back to its open
    level; stop_min is the earliest stop of any run; polarity_first takes the pair's polarity from
    the first run, which must capture. numerics is (step limit, reltol), the production setting
    unless given. stops, where given, holds each listed offset's own stop time."""
    step, reltol = numerics or (STEP, RELTOL)
    clock, data = levels(context, edge, setting.vdd)
    spec = context.spec
    held = [pin for pin in context.inputs() if pin not in (spec.clock, spec.data)]
    sources = "\n".join(f"V_{pin} {pin} 0 {context.level(pin) * setting.vdd}" for pin in held)
    loads = "\n".join(f"C_load_{pin} {pin} 0 {load}" for pin in spec.outputs) if load else ""
    connections = " ".join("vdd_supply" if port == "VDD" else "0" if port == "VSS" else port
                           for port in context.subckt.ports)
    waves = " ".join([*bench.pair, *(f"v({pin})" for pin in spec.outputs), *bench.extra])
    tail = "" if fall is None else f" {fall!r} {clock[1]} {fall + RAMP!r} {clock[0]}"
    return {"title": title, "header": setting.header, "netlist": bench.netlist, "vdd": setting.vdd,
            "sources": sources, "loads": loads,
            "connections": " ".join([connections, *bench.extra_ports]), "subckt": bench.subckt,
            "clock": spec.clock, "clock_from": clock[0], "clock_to": clock[1], "clock_delay": CLOCK_DELAY,
            "clock_edge": CLOCK_DELAY + RAMP, "prime_start": PRIME_START, "prime_closed": PRIME_START + RAMP,
            "prime_end": PRIME_END, "prime_open": PRIME_END + RAMP, "stop_slope": stop_slope,
            "clock_tail": tail, "stop_min": repr(float(stop_min)), "polarity_first": int(bool(polarity_first)),
            "data": spec.data, "data_old": data[0], "data_new": data[1],
            "data_delay": CLOCK_50 - high - RAMP / 2, "ramp": RAMP,
            "reltol": reltol, "step": step, "stop": stop, "low": repr(float(low)), "high": repr(float(high)),
            "halvings": halvings, "pair_a": bench.pair[0], "pair_b": bench.pair[1], "waves": waves,
            "listed": len(listed), "count": max(1, len(listed)),
            "offsets": "\n".join(f"let offsets[{k}] = {float(offset)!r}" for k, offset in enumerate(listed)),
            "stops": "\n".join(f"let stops[{k}] = {float(value)!r}" for k, value in enumerate(stops))}


def parse_records(text, where):
    """The deck's own record of each run, in order."""
    polarity = None
    runs, current = [], {}
    for line in text.splitlines():
        match = _POLARITY.match(line)
        if match:
            polarity = float(match.group(1))
            continue
        match = _RECORD.match(line)
        if not match:
            continue
        key, value = match.groups()
        try:
            current[key] = float(value)
        except ValueError:
            raise BisectionError(f"{where}: run record {key} = {value!r} is not a number") from None
        if key == "separation":
            if set(current) != {"index", "stop", "offset", "outcome", "reached", "separation"}:
                raise BisectionError(f"{where}: incomplete run record {current}")
            if current["outcome"] not in (CAPTURE, FAIL, UNRESOLVED) or current["index"] != int(current["index"]):
                raise BisectionError(f"{where}: garbled run record {current}")
            current["index"] = int(current["index"])
            current["outcome"] = int(current["outcome"])
            runs.append(current)
            current = {}
    if current:
        raise BisectionError(f"{where}: run record cut short {current}")
    if polarity not in (1.0, -1.0):
        raise BisectionError(f"{where}: the polarity of new data is {polarity}, so the master does not follow D")
    for position, run in enumerate(runs):
        if run["index"] != position or run["outcome"] not in (CAPTURE, FAIL, UNRESOLVED):
            raise BisectionError(f"{where}: garbled run record {run}")
    return polarity, runs


def bisect(context, setting, bench, edge, folder, low, high, halvings, stop, stop_slope, load, where, **clock):
    """One ngspice session: both bracket ends, then halvings until the count or an unresolved run.
    Each run stops at stop plus stop_slope for every e-fold by which the bracket has shrunk. clock
    holds deck_fields' fall, stop_min and polarity_first for the handover bench."""
    fields = deck_fields(context, setting, bench, edge, low, high, halvings, stop, stop_slope, load,
                         f"bisection {context.spec.name} {setting.corner} {edge}", **clock)
    # A bisection that meets its floor early is short, so each session is its own class and
    # the watchdog guards it at twenty times its nominal time.
    # a finer step limit and reltol take longer in proportion to the step, and three times that
    # again for reltol
    step, reltol = clock.get("numerics") or (STEP, RELTOL)
    slower = STEP / step * (3.0 if reltol < RELTOL else 1.0)
    deck = spice.Deck("bisect", str(spice.template("bisect.sp")), fields, nominal_seconds=3.0 * (halvings + 2) * slower,
                      run_class=f"bisect {folder}", aborts_allowed=True)
    result = spice.run(deck, Path(folder), setting.kit)
    polarity, runs = parse_records(result.log.read_text(errors="replace"), where)
    if len(runs) < 2:
        raise BisectionError(f"{where}: the bracket was not simulated; log {result.log}")
    first, second = runs[0], runs[1]
    if (first["outcome"], second["outcome"]) != (CAPTURE, FAIL):
        names = {CAPTURE: "capture", FAIL: "fail", UNRESOLVED: "unresolved"}
        raise BisectionError(
            f"{where}: the bracket does not straddle the metastable offset: {1e12 * high:.3f} ps gives "
            f"{names[first['outcome']]}, {1e12 * low:.3f} ps gives {names[second['outcome']]}; log {result.log}")
    for run in runs:
        run["file"] = str(Path(result.folder) / f"run_{run['index']}.txt")
    return {"polarity": polarity, "runs": runs, "low": low, "high": high, "stop": stop, "halvings": halvings,
            "folder": str(result.folder), "seconds": result.wall}


def final_bracket(bisection):
    """The last capturing and failing offsets."""
    captures = [run["offset"] for run in bisection["runs"] if run["outcome"] == CAPTURE]
    fails = [run["offset"] for run in bisection["runs"] if run["outcome"] == FAIL]
    return min(fails and [max(fails)] or [bisection["low"]]), min(captures)


# Timing of a capturing run

def read_waves(path, count):
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BisectionError(f"waveform {path} cannot be read ({error})") from None
    if table.ndim != 2 or table.shape[1] != 2 * count or len(table) < 2:
        raise BisectionError(f"waveform {path} has shape {table.shape}, not {2 * count} columns")
    return table[:, 0], [table[:, 2 * k + 1] for k in range(count)]


def _last_crossing(time, values, level):
    side = values >= level
    changes = np.nonzero(side[1:] != side[:-1])[0]
    if not len(changes):
        return None
    k = changes[-1]
    return float(np.interp(level, sorted([values[k], values[k + 1]]),
                           [time[k], time[k + 1]] if values[k] < values[k + 1] else [time[k + 1], time[k]]))


def q_level(saddle_q, edge, vdd):
    """The level at which Q's last crossing times an edge, or None where Q cannot (R1). Where Q
    left at the saddle lies on the old data's side, it is VDD/2. Where it already lies on the new
    data's side (the latches hold Q at 0.96 V at tt), it is halfway from there to the new rail,
    which Q reaches only once the master resolves. Where Q sits within a tenth of VDD of the new
    rail (a flip-flop's slave pulls Q low on its own), Q cannot time the edge."""
    new = vdd if edge == "rise" else 0.0
    if (saddle_q > vdd / 2) == (edge == "fall"):
        return vdd / 2
    if abs(saddle_q - new) > 0.1 * vdd:
        return (saddle_q + new) / 2
    return None


def timing(run, polarity, vdd, outputs, edge, level=None, extra=0):
    """Clock-to-Q of a capturing run two ways: Q's last crossing of level (VDD/2 unless given),
    where Q ends at the new data and the master pair has left balance towards it, and the pair's
    80% separation. extra counts the waves written after the outputs."""
    time, waves = read_waves(run["file"], 2 + len(outputs) + extra)
    separation = polarity * (waves[0] - waves[1])
    # The last crossing, because a latch that closes while D is still moving swings its pair
    # through 80% and back before it settles; a transparent latch that resolves before the clock
    # gives a negative time.
    pair = _last_crossing(time, separation, RESOLVED * vdd) if separation[-1] >= RESOLVED * vdd else None
    q = waves[2]
    new = vdd if edge == "rise" else 0.0
    crossing = _last_crossing(time, q, vdd / 2 if level is None else level)
    q_time = None
    if crossing is not None and abs(q[-1] - new) < 0.1 * vdd:
        # Q counts only where the master has already left balance towards the new data; at
        # the saddle a flip-flop's slave can move Q on its own (falling data, R1)
        if np.interp(crossing, time, separation) >= Q_FOLLOWS * vdd:
            q_time = crossing - CLOCK_50
    return {"pair": None if pair is None else pair - CLOCK_50, "q": q_time}


def pilot(context, setting, bench, edge, folder, load, where, shape=None, numerics=None):
    """A short bisection from a wide bracket: the production bracket around its metastable offset,
    and the stop times from its slope. Given the shape of an earlier pilot of the same cell, it
    only places the bracket, with fewer halvings and a shorter stop."""
    halvings, stop = (PILOT_HALVINGS, PILOT_STOP) if shape is None else (BRACKET_HALVINGS, BRACKET_STOP)
    run = bisect(context, setting, bench, edge, folder, PILOT_LOW, PILOT_HIGH, halvings, stop, 0.0,
                 load, f"{where} pilot", numerics=numerics)
    final_low, final_high = final_bracket(run)
    meta = (final_low + final_high) / 2

    # A bracket centred on the pilot's estimate would put the first halving right on the
    # metastable offset; a third of the way along, each halving lands about a third of its
    # bracket away until the pilot's own uncertainty is reached.
    low, high = meta - BRACKET / 3, meta + 2 * BRACKET / 3
    if shape is not None:
        return {"low": low, "high": high, "meta": meta, "seconds": run["seconds"]}
    # Failing runs resolve as fast as capturing ones at the same distance, and the halvings can
    # fall on one side for several steps in a row, so both sides give points.
    points = []
    for entry in run["runs"]:
        distance = abs(entry["offset"] - meta)
        if entry["outcome"] in (CAPTURE, FAIL) and 30 * (final_high - final_low) <= distance <= 1e-11:
            times = timing(entry, run["polarity"] * entry["outcome"], setting.vdd, context.spec.outputs, edge)
            if times["pair"] is not None:
                points.append((math.log(distance), times["pair"]))
    if len(points) < 2:
        raise BisectionError(f"{where} pilot: {len(points)} resolved runs between 30 brackets and 10 ps "
                             "of the metastable offset, too few for a slope")
    x, y = np.array(points).T
    slope, intercept = np.polyfit(x, y, 1)
    tau_pilot = -slope
    if not tau_pilot > 0:
        raise BisectionError(f"{where} pilot: clock-to-Q does not grow towards the metastable offset")
    stop = (CLOCK_50 + intercept - tau_pilot * math.log(BRACKET) + STOP_DEPTH_TAU * tau_pilot + STOP_GUARD)
    # The pilot reaches only a few e-folds past the bend, where the slope is still up to a quarter
    # short of the deep one, so the stop times grow a quarter faster than it.
    return {"low": low, "high": high, "tau": STOP_SLOPE_MARGIN * tau_pilot, "stop": stop, "meta": meta,
            "seconds": run["seconds"]}


def run_offsets(context, setting, bench, edge, folder, offsets, stop, load, where, **clock):
    """One ngspice session that runs the given offsets as they are."""
    fields = deck_fields(context, setting, bench, edge, 0.0, BRACKET, 0, stop, 0.0, load,
                         f"offsets {context.spec.name} {setting.corner} {edge}", listed=offsets, **clock)
    deck = spice.Deck("offsets", str(spice.template("bisect.sp")), fields, nominal_seconds=4.0 * len(offsets),
                      run_class=f"offsets {folder}", aborts_allowed=True)
    result = spice.run(deck, Path(folder), setting.kit)
    polarity, runs = parse_records(result.log.read_text(errors="replace"), where)
    if len(runs) != len(offsets):
        raise BisectionError(f"{where}: {len(runs)} of {len(offsets)} offsets ran; log {result.log}")
    for run in runs:
        run["file"] = str(Path(result.folder) / f"run_{run['index']}.txt")
    return {"polarity": polarity, "runs": runs, "folder": str(result.folder), "seconds": result.wall}


def bisect_edges(context, setting, bench, edges, folder, load, where, numerics=None):
    """Pilot and bisection of each edge. The first edge's pilot sets the stop times of all, and
    then the edges run side by side, each ngspice session in its own thread and folder.
    numerics is (step limit, reltol), the production setting unless given."""
    first = edges[0]
    shape = pilot(context, setting, bench, first, Path(folder) / first / "pilot", load, f"{where}, {first} data",
                  numerics=numerics)

    def one(edge):
        at = f"{where}, {edge} data"
        placed = shape if edge == first else pilot(context, setting, bench, edge, Path(folder) / edge / "pilot",
                                                   load, at, shape, numerics=numerics)
        run = bisect(context, setting, bench, edge, Path(folder) / edge / "bisection", placed["low"],
                     placed["high"], HALVINGS, shape["stop"], shape["tau"], load, at, numerics=numerics)
        run["pilot"] = placed
        return run

    with ThreadPoolExecutor(max_workers=len(edges)) as pool:
        runs = list(pool.map(one, edges))
    return dict(zip(edges, runs))
