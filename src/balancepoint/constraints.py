"""Setup, hold, recovery, removal and minimum pulse width tables by bisection in ngspice."""

import functools
import itertools
import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import arcs as arcsmod
from . import devices
from . import liberty
from . import netlist
from . import spice
from . import tau as taumod
from . import transient


LIMIT = 0.10
BAND = 0.10
HARD_FAIL = 1000.0
# Inside the final bracket we interpolate the metric only where the failing end is still a
# push-out or a partial glitch. A failing end beyond this has flipped or lost Q, and then the
# passing end is taken as it is.
INTERPOLATE_BELOW = 3 * LIMIT

# Numerics. A 200 ps step limit is safe only because chgtol is lowered from its default of 10 fC,
# which is more than the charge on any node of these cells and leaves the truncation-error control
# idle. With these settings the setup of rising data of sg13g2_dfrbp_1 came within 0.1 ps of runs
# at a 5 ps step limit and reltol 1e-4 at the first point, and within 2 ps at four slow points.
STEP = 20e-12
MAX_STEP = 200e-12
RELTOL = 1e-3
CHGTOL = 1e-17
TRTOL = 3

# Timeline
FIRST = 50e-12
LONG = 400e-12
SETTLE = 300e-12
SETTLE_REFERENCE = 1e-9
# A glitch bench fails where a storage loop released near its balance flips Q, which it may do
# late: a removal run of sg13g2_dfrbp_1 0.2 ps past its limit flipped Q between 0.3 and 1 ns after
# the last edge.
SETTLE_GLITCH = 1.5e-9

# Brackets: the first point of a table from the wide bracket of its check, a point with one finished
# neighbour centred on it, and every other point centred on the value extrapolated from its
# neighbours. Widths grow with the ramps of the point. A push-out is smooth in the offset, so the
# interpolation inside the final bracket does the rest; a glitch or a pulse fails at once past its
# limit and takes one halving more. Every bracket is then halved until it is no wider than
# FINAL_WIDTH or FINAL_SHARE of the value it is centred on, whichever is larger, and half of that
# where the bench fails at once: interpolated inside a final bracket of 5.3 ps, the setup of falling
# data of sg13g2_dlhq_1 at fs, with 2 ns on both pins, came out anywhere from -5.24 to -2.58 ps,
# against -5.24 ps from a final bracket of 0.23 ps.
FINAL_WIDTH = 1e-12
FINAL_SHARE = 0.01
HALVINGS_WIDE = 9
WIDTH_NEIGHBOUR = 256e-12
HALVINGS_NEIGHBOUR = 8
WIDTH_PREDICTED = 16e-12
HALVINGS_PREDICTED = 3
HALVINGS_SHARP = 4
WIDTH_RAMP_SCALE = 4e-9
WIDENINGS = 6
# A point between grid points starts from a bracket that spans the value its neighbours predict and
# the straight line between them, and no narrower than its final bracket. Where both are off, the
# bracket slides by its width as often as it takes to reach as far as a grid point's bracket does.
# The points of one check run in one ngspice session a bench, because loading the models took 0.4 s
# of the 1 s that a point's own session took.

_RECORD = re.compile(r"^\s*run_(point|index|phase|offset|stop|reached|start|final|delay|glitch|excursion|metric"
                     r"|pass)\s*=\s*(\S+)\s*$")
RECORD_KEYS = ("point", "index", "phase", "offset", "stop", "reached", "start", "final", "delay", "glitch", "excursion",
               "metric", "pass")
REFERENCE, HIGH, LOW, HALVING = 0, 1, 2, 3


class ConstraintError(ValueError):
    pass


# The checks of each cell

@dataclass(frozen=True)
class Check:
    kind: str
    pin: str
    related: str
    tables: tuple
    # levels of other inputs, one tuple of (pin, level) pairs a bench; the table takes the largest
    sides: tuple = ((),)

    def timing_type(self, spec):
        if self.kind == "pulse":
            return "min_pulse_width"
        return f"{self.kind}_{'rising' if spec.closed == 1 else 'falling'}"


EDGE_TABLES = (("rise_constraint", "rise"), ("fall_constraint", "fall"))
RELEASE_TABLE = (("rise_constraint", "release"),)
LOW_PULSE = (("fall_constraint", "low"),)

_FLOP = (
    Check("setup", "D", "CLK", EDGE_TABLES),
    Check("hold", "D", "CLK", EDGE_TABLES),
    Check("recovery", "RESET_B", "CLK", RELEASE_TABLE),
    Check("removal", "RESET_B", "CLK", RELEASE_TABLE),
    Check("pulse", "CLK", "CLK", (("rise_constraint", "high"), ("fall_constraint", "low"))),
    Check("pulse", "RESET_B", "RESET_B", LOW_PULSE),
)

# Scan flop side levels. D is timed with SCE low and SCD low, SCD with SCE high and D at either
# level. SCE is timed with D and SCD apart, both ways round, so that its edge changes what is
# captured and the table holds for storing either level.
_SCAN_DATA = ((("SCE", 1), ("D", 0)), (("SCE", 1), ("D", 1)))
_SCAN_SELECT = ((("D", 0), ("SCD", 1)), (("D", 1), ("SCD", 0)))

CHECKS = {
    "sg13g2_dfrbp_1": _FLOP,
    "sg13g2_dfrbp_2": _FLOP,
    "sg13g2_dfrbpq_1": _FLOP,
    # the kit's library gives CLK of the scan flop a high pulse width only
    "sg13g2_sdfrbp_1": (
        *_FLOP[:2],
        Check("setup", "SCD", "CLK", EDGE_TABLES, _SCAN_DATA),
        Check("hold", "SCD", "CLK", EDGE_TABLES, _SCAN_DATA),
        Check("setup", "SCE", "CLK", EDGE_TABLES, _SCAN_SELECT),
        Check("hold", "SCE", "CLK", EDGE_TABLES, _SCAN_SELECT),
        *_FLOP[2:4],
        Check("pulse", "CLK", "CLK", (("rise_constraint", "high"),)),
        _FLOP[5],
    ),
    "sg13g2_dlhq_1": (
        Check("setup", "D", "GATE", EDGE_TABLES),
        Check("hold", "D", "GATE", EDGE_TABLES),
        Check("pulse", "GATE", "GATE", (("rise_constraint", "high"),)),
    ),
    # GATE_N rising closes the latch; its pulse width is that of the open (low) pulse
    "sg13g2_dllrq_1": (
        Check("setup", "D", "GATE_N", EDGE_TABLES),
        Check("hold", "D", "GATE_N", EDGE_TABLES),
        Check("recovery", "RESET_B", "GATE_N", RELEASE_TABLE),
        Check("removal", "RESET_B", "GATE_N", RELEASE_TABLE),
        Check("pulse", "GATE_N", "GATE_N", LOW_PULSE),
        Check("pulse", "RESET_B", "RESET_B", LOW_PULSE),
    ),
}

# wide brackets of the first point of a table, low end failing and high end passing
WIDE = {"setup": (-200e-12, 400e-12), "hold": (-300e-12, 300e-12), "recovery": (-200e-12, 400e-12),
        "removal": (-300e-12, 300e-12), "pulse": (10e-12, 510e-12)}


@dataclass(frozen=True)
class Bench:
    """One table of one check in one state of the cell. Levels are logic levels at time zero; the
    related edge moves its pin to the other level, and the moving edge follows or leads it by the
    offset (sign +1 or -1). Q starts at q_start, and a push-out bench must end at q_target. With
    data_edge, the history brings D to its level by an edge shortly before the bench starts."""
    name: str
    levels: tuple
    related: str
    moving: str
    sign: int
    from_moving: bool
    q_start: int
    q_target: int
    push: bool
    reference: str | None
    data_edge: bool = False

    def level(self, pin):
        return dict(self.levels)[pin]


def _levels(spec, **given):
    levels = {pin: level for pin, level in spec.held.items()}
    levels[spec.clock] = 1 - spec.closed
    levels.update(given)
    return tuple(sorted(levels.items()))


def logic(expression, levels):
    """A Liberty function of pins, with !, *, + and parentheses, at the given levels."""
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[!*+()]|\S", expression)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        token = peek()
        if token is None:
            raise ConstraintError(f"function {expression!r} ends early")
        position += 1
        return token

    def term():
        token = take()
        if token == "!":
            return 1 - term()
        if token == "(":
            value = either()
            if take() != ")":
                raise ConstraintError(f"function {expression!r} has an unclosed parenthesis")
            return value
        if token not in levels:
            raise ConstraintError(f"function {expression!r}: {token!r} is not a pin with a level")
        return levels[token]

    def both():
        value = term()
        while peek() == "*":
            take()
            value &= term()
        return value

    def either():
        value = both()
        while peek() == "+":
            take()
            value |= both()
        return value

    value = either()
    if peek() is not None:
        raise ConstraintError(f"function {expression!r} has {peek()!r} left over")
    return value


def captured(spec, levels):
    """The level that the cell stores at its closing edge: next_state of a flip-flop, data_in of a latch."""
    functions = dict(liberty.STATE_GROUPS[spec.name][1])
    return logic(functions["next_state" if spec.kind == "flip-flop" else "data_in"], levels)


def benches(spec, check, variant):
    """The benches of one table; where there are several, the table takes the largest value."""
    clock, data = spec.clock, spec.data
    flop = spec.kind == "flip-flop"
    name = f"{check.kind} {check.pin} {variant}"
    if check.kind in ("setup", "hold"):
        new = 1 if variant == "rise" else 0
        made = []
        # An open latch leaves the floating node inside its clocked feedback stack where D's last
        # edge put it, so its setup and hold are each timed after two histories: D at its level from
        # time zero, and D brought to it by an edge shortly before the closing edge. A flip-flop's
        # history clocks it once.
        histories = (False,) if flop else (False, True)
        for side in check.sides:
            levels = _levels(spec, **dict(side), **{check.pin: 1 - new})
            old_q, new_q = captured(spec, dict(levels)), captured(spec, {**dict(levels), check.pin: new})
            label = name + "".join(f" {pin}={level}" for pin, level in side)
            if old_q == new_q:
                raise ConstraintError(f"{spec.name}: bench {label} moves {check.pin}, but the cell stores "
                                      f"{new_q} either way")
            for data_edge in histories:
                named = label + (f" after a {data} edge" if data_edge else "")
                if check.kind == "setup":
                    # the new level is captured; Q starts at the old
                    made.append(Bench(named, levels, clock, check.pin, -1, not flop, old_q, new_q, True, "long",
                                      data_edge))
                elif flop:
                    # the old level is captured and Q starts at the new
                    made.append(Bench(named, levels, clock, check.pin, +1, False, new_q, old_q, True, "far"))
                else:
                    # a latch's Q must not move at all
                    made.append(Bench(named, levels, clock, check.pin, +1, False, old_q, old_q, False, None,
                                      data_edge))
        return made
    if check.kind in ("recovery", "removal"):
        asserted = 1 - spec.held[check.pin]
        reset_q = 0
        levels = _levels(spec, **{check.pin: asserted, data: 1 - reset_q})
        if check.kind == "recovery":
            # an open latch passes D once the clear ends, so its push-out runs from that edge
            return [Bench(name, levels, clock, check.pin, -1, not flop, reset_q, 1 - reset_q, True, "long")]
        # Removal: the clock edge must capture nothing, which we take as Q showing no glitch above
        # 10% of VDD
        return [Bench(name, levels, clock, check.pin, +1, False, reset_q, reset_q, False, None)]
    if check.kind == "pulse" and check.pin == clock:
        start = 0 if variant == "high" else 1
        return [_pulse(spec, f"{name} {data}={new}", start, new, flop) for new in (1, 0)]
    if check.kind == "pulse":
        # A reset pulse from each clock level with D at 1. Q must reach 0 with at most 10% push-out
        # of its delay from the leading edge, and hold it. An open latch takes D back after the
        # pulse, so a latch is pulsed closed only.
        levels = (0, 1) if flop else (spec.closed,)
        return [Bench(f"{name} {clock}={level}", _levels(spec, **{clock: level, data: 1}), check.pin, check.pin,
                      +1, False, 1, 0, True, "far") for level in levels]
    raise ConstraintError(f"{spec.name}: no bench for {check.kind} of {check.pin}")


def _pulse(spec, name, start, new, flop):
    """A clock pulse from level start and back. A flip-flop's high pulse and a latch's open pulse are
    timed from their leading edge; a flip-flop's low pulse lets the master take the data and is timed
    from the rising edge that ends it."""
    levels = _levels(spec, **{spec.clock: start, spec.data: new})
    from_moving = flop and start == 1
    reference = "long" if from_moving else "far"
    return Bench(name, levels, spec.clock, spec.clock, +1, from_moving, 1 - new, new, True, reference)


# One table point: one ngspice session

def ramp(slew):
    return slew / 0.6


def _connections(context):
    return " ".join("vdd_supply" if port == "VDD" else "0" if port == "VSS" else port
                    for port in context.subckt.ports)


def _loads(context):
    return "\n".join(f"C_load_{pin} {pin} 0 {taumod.REFERENCE_LOAD!r}" for pin in context.spec.outputs)


def _inputs(context):
    return [port for port in context.subckt.ports if port not in ("VDD", "VSS") and port not in context.spec.outputs]


def sources(context, bench, vdd):
    """Each input at its level, the related and moving edges as steps in series with it. A pulse is
    the sum of its two edges, so one narrower than its ramp has a flat top at its width over the
    ramp, and its 50% points still lie the width apart."""
    lines = []
    for pin in _inputs(context):
        if pin not in dict(bench.levels):
            raise ConstraintError(f"{context.spec.name}: bench {bench.name} gives no level for input {pin}")
        edges = [name for name, on in (("related", bench.related), ("moving", bench.moving)) if on == pin]
        nodes = [f"{pin}_{k}" for k in range(len(edges))] + [pin]
        lines.append(f"V_{pin} {nodes[0]} 0 {bench.level(pin) * vdd!r}")
        for k, name in enumerate(edges):
            lines.append(f"V_{name} {nodes[k + 1]} {nodes[k]} 0")
    return "\n".join(lines)


def steps(bench, vdd):
    """The voltage step of the related and of the moving edge."""
    related = (1 - 2 * bench.level(bench.related)) * vdd
    if bench.moving == bench.related:
        return related, -related
    return related, (1 - 2 * bench.level(bench.moving)) * vdd


def reference_offset(bench, ramp_moving, ramp_related):
    if bench.reference == "long":
        return (ramp_moving + ramp_related) / 2 + LONG
    return 0.0


def _numerics():
    return {"reltol": RELTOL, "chgtol": CHGTOL, "trtol": TRTOL, "step": STEP, "max_step": MAX_STEP}


class Start(NamedTuple):
    """One point of a session: the slews of the moving and the related edge, and its starting bracket."""
    slews: tuple
    low: float
    high: float
    width: float
    halvings: int
    widenings: int = WIDENINGS


def point_fields(context, setting, bench, initial, starts, title):
    """The deck's fields for a session that bisects each of `starts` in turn."""
    related_step, moving_step = steps(bench, setting.vdd)
    vdd = setting.vdd
    fields = {"title": title, "header": setting.header, "netlist": Path(context.subckt.source).resolve(),
              "vdd": vdd, "sources": sources(context, bench, vdd), "connections": _connections(context),
              "subckt": context.subckt.name, "loads": _loads(context), "initial": initial,
              "output": context.spec.outputs[0], **_numerics()}
    timeline = {"first": FIRST, "related_step": related_step, "moving_step": moving_step,
                "settle": SETTLE if bench.push else SETTLE_GLITCH, "settle_reference": SETTLE_REFERENCE}
    judged = {"q_start": bench.q_start * vdd, "q_target": bench.q_target * vdd, "limit": LIMIT, "band": BAND * vdd,
              "hard_fail": HARD_FAIL}
    flags = {"sign": bench.sign, "from_moving": bench.from_moving, "rising": bench.q_target > bench.q_start,
             "push": bench.push, "reference": bench.reference is not None, "reference_far": bench.reference == "far"}
    fields.update({name: repr(float(value)) for name, value in {**timeline, **judged}.items()})
    fields.update({name: int(value) for name, value in flags.items()})
    lines = []
    for number, start in enumerate(starts):
        ramp_moving, ramp_related = (ramp(slew) for slew in start.slews)
        values = {"ramp_related": ramp_related, "ramp_moving": ramp_moving,
                  "reference_offset": reference_offset(bench, ramp_moving, ramp_related), "high": start.high,
                  "low": start.low, "width": start.width}
        lines += [f"let point_{name}[{number}] = {float(value)!r}" for name, value in values.items()]
        lines.append(f"let point_halvings[{number}] = {int(start.halvings)}")
        lines.append(f"let point_widenings[{number}] = {int(start.widenings)}")
    fields.update({"points": len(starts), "point_values": "\n".join(lines)})
    return fields


def parse_records(text, where):
    runs, current = [], {}
    for line in text.splitlines():
        match = _RECORD.match(line)
        if not match:
            continue
        key, value = match.groups()
        if key in current:
            raise ConstraintError(f"{where}: run record repeats {key} before it ends {current}")
        try:
            current[key] = float(value)
        except ValueError:
            raise ConstraintError(f"{where}: run record {key} = {value!r} is not a number") from None
        if not math.isfinite(current[key]):
            raise ConstraintError(f"{where}: run record {key} = {value!r} is not finite")
        if key == "pass":
            if set(current) != set(RECORD_KEYS):
                raise ConstraintError(f"{where}: incomplete run record {current}")
            runs.append(current)
            current = {}
    if current:
        raise ConstraintError(f"{where}: run record cut short {current}")
    for position, run in enumerate(runs):
        # points come in turn from the first
        points = (runs[position - 1]["point"], runs[position - 1]["point"] + 1) if position else (0,)
        if (run["index"] != position or run["phase"] not in (REFERENCE, HIGH, LOW, HALVING)
                or run["pass"] not in (0, 1) or run["point"] not in points):
            raise ConstraintError(f"{where}: garbled run record {run}")
        run["point"], run["index"] = int(run["point"]), int(run["index"])
        run["phase"], run["pass"] = int(run["phase"]), int(run["pass"])
        if run["pass"] != int(run["metric"] <= LIMIT):
            raise ConstraintError(f"{where}: run {position} is judged {run['pass']} with metric {run['metric']}")
    return runs


def replay(runs, low, high, width, halvings, reference, where, widenings=None):
    """The deck's own bisection followed from its records: the final bracket with the metric at
    each end, and the widenings, or an error naming the point."""
    position = 0

    def take(phase, offset):
        nonlocal position
        if position >= len(runs):
            raise ConstraintError(f"{where}: the session ended after {len(runs)} runs, before its run at "
                                  f"{1e12 * offset:.3f} ps")
        run = runs[position]
        if run["phase"] != phase or not math.isclose(run["offset"], offset, rel_tol=1e-9, abs_tol=1e-18):
            raise ConstraintError(f"{where}: run {position} is phase {run['phase']} at "
                                  f"{1e12 * run['offset']:.4f} ps, expected phase {phase} at {1e12 * offset:.4f} ps")
        position += 1
        return run

    long = None
    if reference is not None:
        run = runs[0] if runs else None
        if run is None or run["phase"] != REFERENCE:
            raise ConstraintError(f"{where}: the session has no reference run")
        take(REFERENCE, run["offset"])
        if not run["pass"]:
            raise ConstraintError(f"{where}: the reference run at {1e12 * run['offset']:.1f} ps does not do the "
                                  f"right thing (Q ends at {run['final']:.3f} V)")
        long = run["delay"]
    high_run = take(HIGH, high)
    low_run = take(LOW, low)
    widened = 0
    while not (high_run["pass"] and not low_run["pass"]):
        if widened >= (WIDENINGS if widenings is None else widenings):
            raise ConstraintError(
                f"{where}: the bracket does not straddle after {widened} widenings: {1e12 * high:.2f} ps "
                f"{'passes' if high_run['pass'] else 'fails'}, {1e12 * low:.2f} ps "
                f"{'passes' if low_run['pass'] else 'fails'}")
        widened += 1
        if not high_run["pass"]:
            low, low_run, high = high, high_run, high + width
            high_run = take(HIGH, high)
        else:
            high, high_run, low = low, low_run, low - width
            low_run = take(LOW, low)
    for _ in range(halvings):
        run = take(HALVING, (low + high) / 2)
        if run["pass"]:
            high, high_run = run["offset"], run
        else:
            low, low_run = run["offset"], run
    if position != len(runs):
        raise ConstraintError(f"{where}: {len(runs) - position} runs after the last halving")
    return {"low": low, "high": high, "low_metric": low_run["metric"], "high_metric": high_run["metric"],
            "long": long, "widened": widened}


def interpolate(low, high, low_metric, high_metric, limit=LIMIT):
    """The offset where the metric meets the limit inside the final bracket, or the passing end
    where the failing end is no longer a push-out or partial glitch."""
    if not low < high or not high_metric <= limit < low_metric:
        raise ConstraintError(f"bracket {low!r} to {high!r} with metrics {low_metric!r} and {high_metric!r} "
                              f"does not hold the limit {limit}")
    if low_metric >= INTERPOLATE_BELOW:
        return high
    return low + (high - low) * (low_metric - limit) / (low_metric - high_metric)


def check_start(runs, bench, vdd, where):
    for run in runs:
        if abs(run["start"] - bench.q_start * vdd) > BAND * vdd:
            raise ConstraintError(f"{where}: run {run['index']} starts with Q at {run['start']:.3f} V, "
                                  f"not at {bench.q_start * vdd:.3f} V")


def run_points(context, setting, bench, initial, starts, folder, places):
    """Each of `starts` bisected in turn in one ngspice session, `places` naming them. The session's
    CPU and wall time are shared among the points by their counts of runs."""
    if not starts:
        raise ConstraintError(f"{folder}: a session with no point to bisect")
    if len(places) != len(starts):
        raise ConstraintError(f"{len(starts)} points to bisect, {len(places)} names for them")
    title = places[0] if len(starts) == 1 else f"{places[0]} and {len(starts) - 1} more"
    fields = point_fields(context, setting, bench, initial, starts, title)
    nominal = sum(start.halvings + start.widenings + 4 for start in starts)
    deck = spice.Deck("constraint", str(spice.template("constraint.sp")), fields, nominal_seconds=1.0 * nominal,
                      run_class=f"constraint {folder}")
    result = spice.run(deck, Path(folder), setting.kit)
    runs = parse_records(result.log.read_text(errors="replace"), title)
    found = []
    for number, (start, where) in enumerate(zip(starts, places)):
        own = [run for run in runs if run["point"] == number]
        check_start(own, bench, setting.vdd, where)
        final = replay(own, start.low, start.high, start.width, start.halvings, bench.reference, where,
                       start.widenings)
        value = interpolate(final["low"], final["high"], final["low_metric"], final["high_metric"])
        share = len(own) / len(runs)
        found.append({"value": value, **final, "runs": len(own), "seconds": share * result.cpu,
                      "wall": share * result.wall, "start": [start.low, start.high], "width": start.width,
                      "halvings": start.halvings})
    if any(run["point"] >= len(starts) for run in runs):
        raise ConstraintError(f"{title}: the session ran points past its {len(starts)}")
    return found


def run_point(context, setting, bench, initial, slews, low, high, width, halvings, folder, where,
              widenings=None):
    """One point bisected in its own ngspice session."""
    start = Start(tuple(slews), low, high, width, halvings, WIDENINGS if widenings is None else widenings)
    (found,) = run_points(context, setting, bench, initial, [start], folder, [where])
    return found


# The state at time zero

# A flip-flop is clocked once to store Q's starting value, as it would be in use, because the
# floating nodes inside its clocked stacks keep what that cycle left on them. From a plain operating
# point the node between the master's feedback devices of sg13g2_dfrbp_1 sat at 1.16 V against
# 0.85 V after a clock pulse, and the setup of falling data at the first point came out 1.7 ps
# shorter.
HISTORY_EDGE = 20e-12
HISTORY_PULSE = 250e-12
HISTORY_SPACING = 150e-12
HISTORY_SETTLE = 400e-12


def nets(context):
    """The outputs and every inner net of the cell, as ngspice names them from the test bench."""
    inner = sorted({getattr(device, terminal) for device in context.subckt.devices
                    for terminal in ("drain", "gate", "source", "bulk")} - set(context.subckt.ports),
                   key=str.lower)
    return [f"v({pin})" for pin in context.spec.outputs] + [f"v(xdut.{net})" for net in inner]


def history(context, bench, vdd):
    """The inputs' waves that leave the cell in the bench's state, and the time they end: a
    flip-flop clocked once with D at Q's starting value, then the clock and held pins, then D, moved
    to the bench's levels. With the bench's data_edge, D starts at the other level of the bench's, so
    that its last edge comes HISTORY_SETTLE before the bench."""
    spec = context.spec
    ramp_fast = ramp(transient.SLEW)
    open_level = 1 - spec.closed
    start = {pin: spec.held.get(pin, 0) for pin in _inputs(context)}
    start[spec.clock] = open_level
    start[spec.data] = 1 - bench.level(spec.data) if bench.data_edge else bench.q_start
    moves = {pin: [] for pin in start}
    t = HISTORY_EDGE
    if spec.kind == "flip-flop":
        moves[spec.clock] += [(t, spec.closed), (t + HISTORY_PULSE, open_level)]
        t += HISTORY_PULSE
    t += HISTORY_SPACING
    for pin in start:
        if pin != spec.data and bench.level(pin) != start[pin]:
            moves[pin].append((t, bench.level(pin)))
    t += HISTORY_SPACING
    if bench.level(spec.data) != start[spec.data]:
        moves[spec.data].append((t, bench.level(spec.data)))
    lines = []
    for pin, level in start.items():
        if not moves[pin]:
            lines.append(f"V_{pin} {pin} 0 {level * vdd!r}")
            continue
        points = [(0.0, level)]
        for when, to in moves[pin]:
            points += [(when, points[-1][1]), (when + ramp_fast, to)]
        wave = " ".join(f"{when!r} {value * vdd!r}" for when, value in points)
        lines.append(f"V_{pin} {pin} 0 PWL({wave})")
    return "\n".join(lines), t + ramp_fast + HISTORY_SETTLE


def starting_state(context, setting, bench, folder):
    """Every output and inner net at the end of the bench's history, as an .ic line."""
    vdd = setting.vdd
    named = nets(context)
    sources_text, stop = history(context, bench, vdd)
    prints = [f"let node_{k} = {vector}[last]" for k, vector in enumerate(named)]
    prints += [f"print node_{k}" for k in range(len(named))]
    fields = {"title": f"history {context.spec.name} {setting.corner} {bench.name}", "header": setting.header,
              "netlist": Path(context.subckt.source).resolve(), "vdd": vdd, "sources": sources_text,
              "connections": _connections(context), "subckt": context.subckt.name, "loads": _loads(context),
              **_numerics(), "stop": repr(stop), "prints": "\n".join(prints)}
    deck = spice.Deck("history", str(spice.template("constraint_state.sp")), fields,
                      measures=tuple(f"node_{k}" for k in range(len(named))), nominal_seconds=2.0,
                      run_class=f"constraint history {folder}")
    result = spice.run(deck, Path(folder), setting.kit)
    state = {vector: result.values[f"node_{k}"] for k, vector in enumerate(named)}
    q = state[named[0]]
    if abs(q - bench.q_start * vdd) > BAND * vdd:
        raise ConstraintError(f"{context.spec.name}: the history of bench {bench.name} leaves Q at {q:.3f} V, "
                              f"not at {bench.q_start * vdd:.3f} V")
    return ".ic " + " ".join(f"{vector}={value!r}" for vector, value in state.items()), result.cpu


class States:
    """Each bench's state at time zero, kept by its levels, Q's starting value and D's history."""

    def __init__(self, context, setting, folder):
        self.context, self.setting, self.folder = context, setting, Path(folder)
        self.known = {}
        self.seconds = 0.0

    def initial(self, bench):
        key = (bench.levels, bench.q_start, bench.data_edge)
        if key not in self.known:
            self.known[key], seconds = starting_state(self.context, self.setting, bench,
                                                      self.folder / "states" / f"state_{len(self.known)}")
            self.seconds += seconds
        return self.known[key]


# Tables: order of the points and their starting brackets

def grid(shape):
    """Row by row from the smallest slews."""
    if len(shape) == 1:
        return [(i,) for i in range(shape[0])]
    return [(i, j) for i in range(shape[0]) for j in range(shape[1])]


def _extrapolate(values, axis, point, slews, power):
    """Linear extrapolation along one axis from the two finished points before this one, in the
    slew raised to the given power."""
    i = point[axis]
    one, two = list(point), list(point)
    one[axis], two[axis] = i - 1, i - 2
    x0, x1, x2 = (slews[k] ** power for k in (i - 2, i - 1, i))
    v1, v2 = values[tuple(one)], values[tuple(two)]
    return v1 + (v1 - v2) * (x2 - x1) / (x1 - x0)


def final_width(centre, sharp):
    """The widest final bracket of a bisection centred on this value: FINAL_WIDTH or FINAL_SHARE of
    the value, whichever is larger, and half of that for a bench that fails at once past its limit."""
    return max(FINAL_WIDTH, FINAL_SHARE * abs(centre)) / (2 if sharp else 1)


def halvings_to_final(width, final, least=0):
    """The halvings that bring a bracket of this width to the final width or less, and no fewer than
    least."""
    if not width > 0 or not final > 0:
        raise ConstraintError(f"a bracket {width!r} s wide cannot end {final!r} s wide")
    return max(least, math.ceil(math.log2(width / final) - 1e-9))


def start(point, values, slews, bench, kind, ramps):
    """The starting bracket, width and halvings of a point from the finished points before it.
    Setup, hold, recovery and removal bend least along the square root of the slew, and a pulse
    grows in proportion to its ramps."""
    pulse = kind == "pulse"
    sharp = pulse or not bench.push
    scale = 1 + sum(ramps) / WIDTH_RAMP_SCALE
    if all(k == 0 for k in point):
        low, high = WIDE[kind]
        width, halvings, how = high - low, HALVINGS_WIDE, "wide"
        centre = 0.0
    else:
        if len(point) == 2 and point[0] > 0 and point[1] > 0:
            i, j = point
            centre = values[(i, j - 1)] + values[(i - 1, j)] - values[(i - 1, j - 1)]
            how = "predicted"
        else:
            axis = next(k for k, index in enumerate(point) if index > 0)
            if point[axis] == 1:
                previous = list(point)
                previous[axis] -= 1
                centre = values[tuple(previous)]
                how = "neighbour"
            else:
                centre = _extrapolate(values, axis, point, slews, 1.0 if pulse else 0.5)
                how = "predicted"
        if how == "neighbour":
            width, halvings = WIDTH_NEIGHBOUR * scale, HALVINGS_NEIGHBOUR
        else:
            width, halvings = WIDTH_PREDICTED * scale, HALVINGS_SHARP if sharp else HALVINGS_PREDICTED
        low, high = centre - width / 2, centre + width / 2
    if pulse and low < ramps[0] / 2:
        # a pulse shorter than half its ramp never reaches the middle
        low, high = ramps[0] / 2, ramps[0] / 2 + (high - low)
    return low, high, width, halvings_to_final(width, final_width(centre, sharp), halvings), how


def run_table(context, setting, bench, states, check, slews, folder, where):
    """Every point of one bench's table on the kit's grid, each from the bracket its finished
    neighbours give, keyed by the point's slews."""
    two_d = check.kind != "pulse"
    shape = (len(slews), len(slews)) if two_d else (len(slews),)
    initial = states.initial(bench)
    values, points = {}, {}
    for point in grid(shape):
        point_slews = tuple(slews[k] for k in point)
        ramps = tuple(ramp(slew) for slew in (point_slews if two_d else point_slews * 2))
        low, high, width, halvings, how = start(point, values, slews, bench, check.kind, ramps)
        label = "_".join(str(k) for k in point)
        found = run_point(context, setting, bench, initial, point_slews if two_d else point_slews * 2, low, high,
                          width, halvings, Path(folder) / f"point_{label}", _at(where, bench, point_slews))
        found["how"] = how
        values[point] = found["value"]
        points[point_slews] = found
    return points


def _at(where, bench, point_slews):
    return f"{where}, {bench.name}, at {', '.join(f'{1e12 * s:.1f} ps' for s in point_slews)}"


# Points between the grid's

def along(xs, ys, x):
    """A value between points of one line: the line through the interval's ends, bent by the mean of
    the quadratics through them and each neighbour."""
    if x in xs:
        return ys[xs.index(x)]
    if not xs[0] < x < xs[-1]:
        raise ConstraintError(f"{x!r} lies outside the index {xs[0]!r} to {xs[-1]!r}")
    k = max(i for i in range(len(xs) - 1) if xs[i] < x)
    slope = (ys[k + 1] - ys[k]) / (xs[k + 1] - xs[k])
    line = ys[k] + slope * (x - xs[k])
    bends = [((ys[other] - ys[k]) / (xs[other] - xs[k]) - slope) / (xs[other] - xs[k + 1])
             for other in (k - 1, k + 2) if 0 <= other < len(xs)]
    if not bends:
        return line
    return line + sum(bends) / len(bends) * (x - xs[k]) * (x - xs[k + 1])


def estimate(axes, values, point):
    """A point's value from a finished table over axes, {point: value}: along index_1 in each column,
    then along index_2."""
    if len(axes) == 1:
        return along(axes[0], [values[(x,)] for x in axes[0]], point[0])
    column = [along(axes[0], [values[(x, y)] for x in axes[0]], point[0]) for y in axes[1]]
    return along(axes[1], column, point[1])


def start_between(bench, kind, point, centre, straight):
    """The starting bracket of a point off the finished grid: centred on its estimate, reaching the
    straight line between its neighbours, and no narrower than a push-out's final bracket."""
    point_slews = point if len(point) == 2 else point * 2
    ramps = tuple(ramp(slew) for slew in point_slews)
    final = final_width(centre, kind == "pulse" or not bench.push)
    width = max(final_width(centre, False), 2 * abs(centre - straight))
    reach = WIDENINGS * WIDTH_PREDICTED * (1 + sum(ramps) / WIDTH_RAMP_SCALE)
    low, high = centre - width / 2, centre + width / 2
    if kind == "pulse" and low < ramps[0] / 2:
        low, high = ramps[0] / 2, ramps[0] / 2 + width
    return Start(tuple(point_slews), low, high, width, halvings_to_final(width, final),
                 max(WIDENINGS, math.ceil(reach / width)))


def straight(axes, values, point):
    """A point's value on the straight lines between the finished grid's points: linear for one slew,
    bilinear for two."""
    if len(axes) == 1:
        return _linear(axes[0], [values[(x,)] for x in axes[0]], point[0])
    return arcsmod.bilinear(*axes, [[values[(x, y)] for y in axes[1]] for x in axes[0]], *point)


def run_between(context, setting, bench, initial, kind, points, centres, straights, folder, where):
    """Points off the finished grid, each from the bracket that its estimate and the straight line
    give, in one session; a list of results in their order."""
    starts = [start_between(bench, kind, point, centre, straight)
              for point, centre, straight in zip(points, centres, straights, strict=True)]
    found = run_points(context, setting, bench, initial, starts, folder,
                       [_at(where, bench, point) for point in points])
    for entry in found:
        entry["how"] = "between"
    return found


def centres(index_1, index_2):
    """The centre of every cell of a grid over two slews."""
    if len(index_1) < 2 or len(index_2) < 2:
        raise ConstraintError(f"a grid of {len(index_1)} x {len(index_2)} points has no cell")
    return [((a + b) / 2, (c + d) / 2) for a, b in zip(index_1, index_1[1:]) for c, d in zip(index_2, index_2[1:])]


def sides(index_1, index_2, centre):
    """The middle of each side of the grid cell around a centre: two on its rows, along index_2, and
    two on its columns, along index_1."""
    x, y = centre
    i = [k for k in range(len(index_1) - 1) if index_1[k] < x < index_1[k + 1]]
    j = [k for k in range(len(index_2) - 1) if index_2[k] < y < index_2[k + 1]]
    if len(i) != 1 or len(j) != 1 or x != (index_1[i[0]] + index_1[i[0] + 1]) / 2 \
            or y != (index_2[j[0]] + index_2[j[0] + 1]) / 2:
        raise ConstraintError(f"{centre!r} is not the centre of a cell of the grid")
    (i,), (j,) = i, j
    return [(index_1[i], y), (index_1[i + 1], y), (x, index_2[j]), (x, index_2[j + 1])]


def missed(index_1, index_2, tables, simulated):
    """The points, of {point: {table: value}}, where bilinear interpolation of some table errs past the
    limit for adding a point: {point: the table that errs most there, with its error}."""
    found = {}
    for point, values in simulated.items():
        for name, value in values.items():
            error = arcsmod.bilinear(index_1, index_2, tables[name], *point) - value
            pct = 100 * abs(error) / abs(value) if value else math.inf
            if arcsmod.needs_point(error, value) and (point not in found or pct > found[point]["measured_pct"]):
                found[point] = {"table": name, "measured_pct": pct, "measured_ps": 1e12 * abs(error)}
    return found


def judge_line(xs, tables, simulated):
    """judge_between for tables of one axis: simulated is {(slew,): {table: value}}."""
    if not simulated:
        raise ConstraintError("no point between grid points was simulated")
    found, passed, count, misses = None, True, 0, []
    for (x,), values in simulated.items():
        for name, value in values.items():
            guess = _linear(xs, tables[name], x)
            error = guess - value
            share = abs(error) / max(arcsmod.BOUND_PCT / 100 * abs(value), arcsmod.BOUND_SECONDS)
            passed = passed and share <= 1
            count += 1
            pct = 100 * abs(error) / abs(value) if value else math.inf
            if arcsmod.needs_point(error, value):
                misses.append({"axis": "index_1", "value": x, "measured_pct": pct, "measured_ps": 1e12 * abs(error),
                               "table": name})
            if found is None or share > found["share_of_bound"]:
                found = {"worst_pct": pct, "worst_ps": 1e12 * abs(error), "share_of_bound": share,
                         "where": {"table": name, "index_1": x, "simulated": value, "interpolated": guess}}
    return {**found, "points": len(simulated), "values": count, "passed": passed}, misses


def _linear(xs, ys, x):
    if not xs[0] <= x <= xs[-1]:
        raise ConstraintError(f"{x!r} lies outside the index {xs[0]!r} to {xs[-1]!r}")
    k = max(i for i in range(len(xs) - 1) if xs[i] <= x) if x < xs[-1] else len(xs) - 2
    return ys[k] + (ys[k + 1] - ys[k]) * (x - xs[k]) / (xs[k + 1] - xs[k])


class Refined:
    """The benches of one check on a grid that grows: the kit's index first, then points added
    where interpolation would miss, and the check between grid points."""

    def __init__(self, context, setting, states, check, benches_of, slews, folder, where):
        self.context, self.setting, self.states, self.check = context, setting, states, check
        self.benches = benches_of
        self.folder, self.where = Path(folder), where
        self.axes = [list(slews), list(slews)] if check.kind != "pulse" else [list(slews)]
        self.points = {key: {} for key in benches_of}
        self.added, self.sessions = [], {}

    def names(self):
        return list(dict.fromkeys(table for table, _ in self.benches))

    def own(self, key, axes=None):
        axes = axes or self.axes
        return {point: self.points[key][point]["value"] for point in itertools.product(*axes)}

    def tables(self):
        """Each table over the grid, the largest value over its benches at every point."""
        made = {}
        for name in self.names():
            values = worst([self.own(key) for key in self.benches if key[0] == name])
            if len(self.axes) == 1:
                made[name] = [values[(x,)] for x in self.axes[0]]
            else:
                made[name] = [[values[(x, y)] for y in self.axes[1]] for x in self.axes[0]]
        return made

    def run(self, wanted, finished):
        """Every bench at the wanted points that it has not run, each started from its own table over
        the finished axes, in one session a bench, the benches at once."""
        sessions = []
        for key, bench in self.benches.items():
            table, k = key
            own = self.own(key, finished)
            points = [point for point in dict.fromkeys(wanted) if point not in self.points[key]]
            if not points:
                continue
            self.sessions[key] = self.sessions.get(key, 0) + 1
            sessions.append((key, points, functools.partial(
                run_between, self.context, self.setting, bench, self.states.initial(bench), self.check.kind,
                points, [estimate(finished, own, point) for point in points],
                [straight(finished, own, point) for point in points],
                self.folder / f"{table}_{k}" / f"between_{self.sessions[key]}", self.where)))
        for (key, points, _), found in zip(sessions, at_once([call for *_, call in sessions])):
            self.points[key].update(zip(points, found))

    def grow(self, entry):
        axis = self.axes[0 if entry["axis"] == "index_1" else 1]
        if entry["value"] in axis:
            return False
        finished = [list(axis) for axis in self.axes]
        axis.append(entry["value"])
        axis.sort()
        self.added.append(entry)
        self.run(list(itertools.product(*self.axes)), finished)
        return True

    def between(self):
        """The points that a check bisects first: the middle of every interval of a pulse width's index,
        and the centre of every cell of a table over two slews."""
        if len(self.axes) == 1:
            return [((a + b) / 2,) for a, b in zip(self.axes[0], self.axes[0][1:])]
        return centres(*self.axes)

    def simulated(self, points, names):
        return {point: {name: max(self.points[key][point]["value"] for key in self.benches if key[0] == name)
                        for name in names} for point in points}

    def sides(self, points):
        """The middle of each side of every cell whose centre, among points, misses the limit for adding
        a point, in the order of the grid."""
        tables = self.tables()
        wrong = missed(*self.axes, tables, self.simulated(points, list(tables)))
        return sorted({side for centre in wrong for side in sides(*self.axes, centre)}), wrong

    def judge(self, points, names=None):
        tables = self.tables()
        names = names or list(tables)
        simulated = self.simulated(points, names)
        tables = {name: tables[name] for name in names}
        if len(self.axes) == 1:
            return judge_line(self.axes[0], tables, simulated)
        return arcsmod.judge_between(*self.axes, tables, simulated)


# Checks between grid points. After four, the side at 80.8 ps of the cell at the smallest slews of
# five tables at tt still missed, among them the hold of sg13g2_dfrbp_1 by 3 ps: setup and hold bend
# there within intervals of 30 to 60 ps, five halvings of the kit's first interval of 498 ps.
CONSTRAINT_CHECKS = 6

# Points are added only where a bisected point between grid points asks for one. The quadratic that
# adds the delays' points carries the sharp bend of setup and hold below 0.5 ns into the intervals
# beyond it, and on the committed tt tables it asks for 4 to 22 ps in every interval of both slews.
# Every cell is bisected at its centre, because the bend differs from row to row: the hold of
# sg13g2_dfrbp_1 at tt bends with the clock slew below 267 ps at small data slews only. A cell whose
# centre misses is bisected at the middle of each side, and a side that misses adds its middle to
# the index along which it lies; where no side misses, the errors of the two slews add up at the
# centre, and the cell is split in both. The middles of the sides lie on grid lines, so a point
# added there has been bisected already.

def refine(context, setting, states, check, benches_of, slews, folder, where, checks):
    """One check's tables: the grid, then checks between grid points, each adding the points that the
    measured errors ask for, `checks` times at most. The verdict is on the points of the last check."""
    made = Refined(context, setting, states, check, benches_of, slews, folder, where)
    keys = list(benches_of)
    grids = at_once([functools.partial(run_table, context, setting, benches_of[key], states, check, slews,
                                       Path(folder) / f"{key[0]}_{key[1]}", where) for key in keys])
    made.points.update(zip(keys, grids))
    for number in range(1, checks + 1):
        points = made.between()
        made.run(points, [list(axis) for axis in made.axes])
        _, misses = made.judge(points)
        if misses and len(made.axes) == 2:
            # the centres say which cells miss; their sides say along which slew
            edges, wrong = made.sides(points)
            made.run(edges, [list(axis) for axis in made.axes])
            _, misses = made.judge(edges)
            tables = made.tables()
            sided = set(missed(*made.axes, tables, made.simulated(edges, list(tables))))
            for (x, y), miss in wrong.items():
                if not sided & set(sides(*made.axes, (x, y))):
                    misses += [{"axis": "index_1", "value": x, **miss, "at_centre": True},
                               {"axis": "index_2", "value": y, **miss, "at_centre": True}]
            points = points + edges
        if not misses or number == checks:
            break
        kept = {}
        for miss in misses:
            key = (miss["axis"], miss["value"])
            if key not in kept or miss["measured_pct"] > kept[key]["measured_pct"]:
                kept[key] = {**miss, "check": number}
        for key in sorted(kept):
            made.grow(kept[key])
    verdicts = {}
    for name in made.names():
        verdict, _ = made.judge(points, [name])
        verdicts[name] = verdict
    return made, points, verdicts


def at_once(calls):
    """The results of the calls, in their order, each run in a thread of its own: the benches of one
    check are independent ngspice sessions."""
    if len(calls) < 2:
        return [call() for call in calls]
    with ThreadPoolExecutor(max_workers=len(calls)) as pool:
        return list(pool.map(lambda call: call(), calls))


def worst(tables):
    """The largest value of each point over the benches of one table."""
    if not tables:
        raise ConstraintError("no bench to take the largest value from")
    keys = set(tables[0])
    if any(set(table) != keys for table in tables):
        raise ConstraintError("the benches of one table cover different points")
    return {key: max(table[key] for table in tables) for key in keys}


def reference_setups(spec, checks, found):
    """The setup of the data pin at the first point of each edge's table, where release 2 (c)'s
    bench sets it up: the largest over the table's benches, with that bench's long delay and
    bracket. A scan flop's SCD and SCE setups are not compared."""
    edges = {}
    for check, made in zip(checks, found):
        if check.kind != "setup" or check.pin != spec.data:
            continue
        for table in dict.fromkeys(name for name, _ in made.points):
            edge = "rise" if table == "rise_constraint" else "fall"
            if edge in edges:
                raise ConstraintError(f"{spec.name}: two setups of {check.pin} give the reference of its {edge} edge")
            firsts = [points[(made.axes[0][0], made.axes[1][0])] for (name, _), points in made.points.items()
                      if name == table]
            first = max(firsts, key=lambda point: point["value"])
            edges[edge] = {"setup": first["value"], "long_delay": first["long"],
                           "bracket": [first["low"], first["high"]]}
    return edges


def characterise(cell, setting, source, folder, slews, sessions=1, checks=CONSTRAINT_CHECKS):
    """The constraint tables of one cell at one corner, in seconds, from the kit's SPICE netlist, with
    grid points added where bilinear interpolation would miss and the check between grid points.
    sessions is how many checks run at once; seconds is the CPU time of every ngspice session, runs
    their transient runs, each history included."""
    if cell not in CHECKS:
        raise ConstraintError(f"cell {cell} has no constraint checks")
    slews = [float(slew) for slew in slews]
    if len(slews) < 3 or any(not slew > 0 for slew in slews) or sorted(slews) != slews:
        raise ConstraintError(f"{cell}: slews {slews} are not a rising index of at least three")
    folder = Path(folder)
    where = f"{cell} at {setting.corner}"
    context = devices.CellContext.build(cell, source, folder / "netlist")
    spec = context.spec
    states = States(context, setting, folder)

    # the benches of each check, and their histories first so that the sessions do not race for them
    checks_of = []
    for check in CHECKS[cell]:
        benches_of = {}
        for table, variant in check.tables:
            for k, bench in enumerate(benches(spec, check, variant)):
                benches_of[(table, k)] = bench
                states.initial(bench)
        checks_of.append((check, benches_of))

    def one(job):
        check, benches_of = job
        name = f"{check.kind}_{check.pin}"
        return refine(context, setting, states, check, benches_of, slews, folder / name, where, checks)

    with ThreadPoolExecutor(max_workers=max(1, int(sessions))) as pool:
        found = list(pool.map(one, checks_of))

    constraints, runs, seconds, kept = [], len(states.known), states.seconds, {}
    for (check, benches_of), (made, points, verdicts) in zip(checks_of, found):
        entry = {"pin": check.pin, "related_pin": check.related, "timing_type": check.timing_type(spec),
                 "index_1": list(made.axes[0]), "tables": made.tables(), "added": made.added,
                 "between": verdicts, "between_points": [list(point) for point in points]}
        if len(made.axes) == 2:
            entry["index_2"] = list(made.axes[1])
        for (table, k), bench in benches_of.items():
            for detail in made.points[(table, k)].values():
                runs += detail["runs"]
                seconds += detail["seconds"]
            kept[f"{check.kind} {check.pin} {table} {k}"] = {
                "bench": bench.name,
                "points": {"_".join(f"{1e12 * slew:.2f}" for slew in point): detail
                           for point, detail in made.points[(table, k)].items()}}
        constraints.append(entry)

    reference = {"slew": slews[0], "load": taumod.REFERENCE_LOAD,
                 "edges": reference_setups(spec, [check for check, _ in checks_of], [made for made, _, _ in found])}
    (folder / "points.json").write_text(json.dumps(kept, indent=1, default=float))
    return {"cell": cell, "corner": setting.corner, "vdd": setting.vdd, "temp": setting.temp,
            "constraints": constraints, "reference": reference, "seconds": seconds, "runs": runs}


# The cross-check against release 2 (c)

CROSS_CHECK = 2e-12


def _read_json(path, what):
    path = Path(path)
    if not path.is_file():
        raise ConstraintError(f"{what} {path} is missing")
    try:
        return json.loads(path.read_text(encoding="utf-8"))
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ConstraintError(f"{what} {path} is garbled ({error})") from None


def last_crossing(time_axis, values, level, rising):
    """The last time the wave crosses level in the given direction, or None."""
    side = values >= level if rising else values <= level
    changes = np.nonzero(side[1:] & ~side[:-1])[0]
    if not len(changes):
        return None
    k = changes[-1]
    return float(time_axis[k] + (level - values[k]) * (time_axis[k + 1] - time_axis[k]) / (values[k + 1] - values[k]))


def run_clock_to_q(path, count, edge, vdd, where):
    """Q's last 50% crossing towards the new data in one kept run of release 2 (c), from its clock's
    50% point."""
    try:
        time_axis, waves = transient.read_waves(path, count)
    except transient.BisectionError as error:
        raise ConstraintError(f"{where}: {error}") from None
    q = waves[2]
    new = vdd if edge == "rise" else 0.0
    if abs(q[-1] - new) > BAND * vdd:
        raise ConstraintError(f"{where}: Q ends at {q[-1]:.3f} V in the capturing run {path}")
    crossing = last_crossing(time_axis, q, vdd / 2, edge == "rise")
    if crossing is None:
        raise ConstraintError(f"{where}: Q does not cross VDD/2 in the capturing run {path}")
    return crossing - transient.CLOCK_50


def push_out_distance(points, limit):
    """The distance from the metastable offset at which clock-to-Q first reaches limit, coming in
    from the shallow side, interpolated in ln d between the two runs around it."""
    ordered = sorted(points, key=lambda point: -point[0])
    for (far, far_q), (near, near_q) in zip(ordered, ordered[1:]):
        if far_q <= limit < near_q:
            fraction = (limit - far_q) / (near_q - far_q)
            return math.exp(math.log(far) + fraction * (math.log(near) - math.log(far)))
    return None


def setup_cross_check(result, edge, release, bisections, root):
    """Our setup at the reference slew and load against release 2 (c) for the same data edge: above
    its metastable offset, and, for a flip-flop, within 2 ps of the offset at which the clock-to-Q
    of its own capturing runs, interpolated in ln d, reaches a 10% push-out over its long-offset
    clock-to-Q. release is its result file, bisections its kept bisections; run files named there
    relative to root."""
    cell = result["cell"]
    where = f"{cell} at {result['corner']}, {edge} data"
    published = _read_json(release, f"{where}: release 2 (c) result")
    if (published.get("cell"), published.get("corner")) != (cell, result["corner"]):
        raise ConstraintError(f"{where}: release 2 (c) result {release} holds {published.get('cell')} "
                              f"at {published.get('corner')}")
    if edge not in published.get("edges", {}):
        raise ConstraintError(f"{where}: release 2 (c) result {release} has no {edge} edge")
    reference = result.get("reference", {})
    if edge not in reference.get("edges", {}):
        raise ConstraintError(f"{where}: our result has no reference setup for the {edge} edge")
    for name in ("slew", "load"):
        if not math.isclose(float(reference[name]), float(published[name]), rel_tol=1e-6):
            raise ConstraintError(f"{where}: our reference {name} {reference[name]!r} is not release 2 (c)'s "
                                  f"{published[name]!r}")
    setup = float(reference["edges"][edge]["setup"])
    entry = published["edges"][edge]
    meta = float(entry["meta"])
    found = {"edge": edge, "setup": setup, "meta": meta, "crossing_offset": None, "difference": None,
             "passed": setup > meta}
    if netlist.CELLS[cell].kind != "flip-flop":
        return found

    kept = _read_json(bisections, f"{where}: release 2 (c) bisections")
    if edge not in kept.get("edges", {}):
        raise ConstraintError(f"{where}: release 2 (c) bisections {bisections} have no {edge} edge")
    count = 2 + len(kept["outputs"])
    points = []
    for run in kept["edges"][edge]["runs"]:
        if run["outcome"] != transient.CAPTURE:
            continue
        path = Path(run["file"])
        path = path if path.is_absolute() else Path(root) / path
        points.append((run["offset"] - meta, run_clock_to_q(path, count, edge, float(published["vdd"]), where)))
    limit = (1 + LIMIT) * float(entry["long_clock_to_q"])
    distance = push_out_distance([point for point in points if point[0] > 0], limit)
    if distance is None:
        raise ConstraintError(f"{where}: no two capturing runs of release 2 (c) lie around a clock-to-Q of "
                              f"{1e12 * limit:.2f} ps")
    found["crossing_offset"] = meta + distance
    found["difference"] = setup - found["crossing_offset"]
    found["passed"] = setup > meta and abs(found["difference"]) <= CROSS_CHECK
    return found
