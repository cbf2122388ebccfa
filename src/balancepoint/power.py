"""Leakage and internal power of the sequential cells, from the supply current of our own runs.

The energy of an event is the integral of VDD times the supply current over the event's window, less
the supply's share of the leakage times the window, less C_load VDD^2 for every output that rises in
the event and so charges its load from the supply. A rise_power or fall_power value is that energy. The leakage
of a state is the mean power that every source gives the cell once it has settled in that state: the
supply, and the inputs held at VDD, whose gate and junction leakage the cell dissipates too."""

import functools
import itertools
import re
import time
from collections import deque
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString

from . import arcs
from . import kit as kitmod
from . import liberty
from . import netlist
from . import spice

# Timeline
# a setup edge that moves no output needs only the cell's own nodes to settle
QUIET_WAIT = 400e-12
# the energy window runs this many output settling times past the measured ramp, so that less than
# 0.1% of the load's charge is still to come at 0.3 pF
WINDOW_SETTLES = 2
# Leakage: a wait after the last setup edge, then LEAKAGE_WINDOWS averaging windows in a row. Some
# nodes of both sample cells take microseconds to settle after an edge, so that at 30 ns the supply
# still draws twice its final current, and the run steps at most LEAKAGE_MAX_STEP. sg13g2_dllrq_1 at
# sf in the state !RESET_B*!Q*!D*GATE_N still drifted by 4.91% between the two windows after 10 us
# (doc/design_review.rst W9), so the run goes on for a fixed count of windows and the first two in a
# row that agree give the leakage.
LEAKAGE_LEAD = 10e-6
LEAKAGE_HALF = 5e-6
LEAKAGE_WINDOWS = 6
LEAKAGE_MAX_STEP = 200e-9
# two leakage windows in a row must agree this closely, or the cell has not settled
LEAKAGE_SETTLED_PCT = 2.0
# the DC operating point and the transient's mean power must agree this closely
LEAKAGE_CHECK_PCT = 2.0
# one table entry against a run with twice the window and tighter numerics; the arcs bench's FINE
# steps of 0.2 ps take minutes over the tens of nanoseconds of a power run
ENERGY_CHECK_PCT = 2.0
ENERGY_CHECK_J = 0.2e-15
CHECK_NUMERICS = {"step": 1e-12, "max_step": 5e-12, "reltol": 1e-6}

POWER_TABLE = "POWER_7x7ds1"
PASSIVE_TABLE = "passive_POWER_7x1ds1"
SCALAR = "scalar"
EDGES = ("rise", "fall")

# Leakage states of the kit that no input sequence can hold, left out with the reason. Any other state
# that the cell cannot hold fails the bench.
UNHOLDABLE = {
    ("sg13g2_sdfrbp_1", "!CLK&!D&!RESET_B&!SCD&!SCE&Q&!Q_N"): "RESET_B low clears Q",
}

_RECORD = re.compile(r"^\s*(op_\w+)\s*=\s*(\S+)\s*$")


class PowerError(spice.SpiceError):
    pass


# Boolean expressions of Liberty: when strings and the storage group's functions

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|(\S))")
_AND = ("&", "*")
_OR = ("|", "+")


def _tokens(text):
    tokens, position = [], 0
    text = text.rstrip()
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match:
            raise PowerError(f"expression {text!r}: cannot read past {text[position:]!r}")
        name, symbol = match.groups()
        if symbol is not None and symbol not in _AND + _OR + ("!", "(", ")", "'"):
            raise PowerError(f"expression {text!r}: {symbol!r} is not an operator we read")
        tokens.append(("name", name) if name else ("op", symbol))
        position = match.end()
    return tokens


def parse_expression(text):
    """A Liberty Boolean expression as nested tuples: ("pin", name), ("not", x), ("and", x, y),
    ("or", x, y). Juxtaposition, xor and constants are refused, since no cell of ours needs them."""
    if isinstance(text, EscapedString):
        text = text.value
    if not isinstance(text, str) or not text.strip():
        raise PowerError(f"expression {text!r} is empty")
    tokens = _tokens(text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else (None, None)

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def either():
        node = both()
        while peek() in (("op", "|"), ("op", "+")):
            take()
            node = ("or", node, both())
        return node

    def both():
        node = factor()
        while peek() in (("op", "&"), ("op", "*")):
            take()
            node = ("and", node, factor())
        return node

    def factor():
        kind, value = peek()
        if (kind, value) == ("op", "!"):
            take()
            node = ("not", factor())
        elif (kind, value) == ("op", "("):
            take()
            node = either()
            if peek() != ("op", ")"):
                raise PowerError(f"expression {text!r}: a bracket is not closed")
            take()
        elif kind == "name":
            take()
            node = ("pin", value)
        else:
            raise PowerError(f"expression {text!r}: expected a pin, '!' or '(' at {value!r}")
        while peek() == ("op", "'"):
            take()
            node = ("not", node)
        return node

    node = either()
    if position != len(tokens):
        raise PowerError(f"expression {text!r}: {tokens[position][1]!r} follows a whole expression")
    return node


def evaluate(node, levels):
    kind = node[0]
    if kind == "pin":
        if node[1] not in levels:
            raise PowerError(f"pin {node[1]} has no level")
        return levels[node[1]]
    if kind == "not":
        return 1 - evaluate(node[1], levels)
    first, second = evaluate(node[1], levels), evaluate(node[2], levels)
    return first & second if kind == "and" else first | second


def pins_of(node):
    return {node[1]} if node[0] == "pin" else set().union(*(pins_of(part) for part in node[1:]))


def conjunction(text, pins):
    """The levels that a when string sets: it must be a product of pins or their complements, each
    pin one of the cell's and named once."""
    node = parse_expression(text)
    levels = {}

    def walk(part):
        if part[0] == "and":
            walk(part[1])
            walk(part[2])
            return
        level = 1
        while part[0] == "not":
            level, part = 1 - level, part[1]
        if part[0] != "pin":
            raise PowerError(f"when {text!r} is not a product of pins, so it names no one state")
        name = part[1]
        if name not in pins:
            raise PowerError(f"when {text!r} names {name}, which is not a pin of the cell")
        if name in levels:
            raise PowerError(f"when {text!r} names {name} twice")
        levels[name] = level

    walk(node)
    return levels


# Cell logic from the storage group

@dataclass(frozen=True)
class Logic:
    """The storage group of one cell: a flip-flop captures next_state on the rising edge of
    clocked_on, a latch follows data_in while enable is true, and clear wins over both."""
    cell: str
    kind: str
    inputs: tuple
    outputs: tuple
    held: dict
    clear: tuple | None
    trigger: tuple
    data: tuple

    @classmethod
    def of(cls, cell, inputs):
        if cell not in liberty.STATE_GROUPS or cell not in netlist.CELLS:
            raise PowerError(f"cell {cell} has no storage group we know")
        group, functions = liberty.STATE_GROUPS[cell]
        functions = dict(functions)
        spec = netlist.CELLS[cell]
        for name in spec.outputs:
            if name not in liberty.FUNCTIONS:
                raise PowerError(f"cell {cell}: output {name} has no function we know")
        trigger, data = ("clocked_on", "next_state") if group == "ff" else ("enable", "data_in")
        unknown = set(functions) - {"clear", trigger, data}
        if unknown:
            raise PowerError(f"cell {cell}: storage group {group} has {', '.join(sorted(unknown))}, which we do not model")
        parsed = {key: parse_expression(value) for key, value in functions.items()}
        for key, node in parsed.items():
            if not pins_of(node) <= set(inputs):
                raise PowerError(f"cell {cell}: {key} {functions[key]!r} names a pin that is not an input")
        return cls(cell, group, tuple(inputs), tuple(spec.outputs), dict(spec.held), parsed.get("clear"),
                   parsed[trigger], parsed[data])

    def default(self, pin):
        return self.held.get(pin, 0)

    def settle(self, levels, q):
        """The stored value once the inputs stand at levels: None while it is still unknown."""
        if self.clear is not None and evaluate(self.clear, levels):
            return 0
        if self.kind == "latch" and evaluate(self.trigger, levels):
            return evaluate(self.data, levels)
        return q

    def move(self, levels, q, pin, level):
        """The stored value after one input moves."""
        new = {**levels, pin: level}
        if self.kind == "ff" and not evaluate(self.trigger, levels) and evaluate(self.trigger, new) \
                and not (self.clear is not None and evaluate(self.clear, new)):
            q = evaluate(self.data, levels)
        return self.settle(new, q)

    def outputs_of(self, q):
        return {pin: (q if liberty.FUNCTIONS[pin] == "IQ" else 1 - q) for pin in self.outputs}

    def stable(self, levels, q):
        return self.settle(levels, q) == q

    def plan(self, levels, q, target, target_q):
        """The shortest list of single-pin moves from (levels, q) to (target, target_q), or None where
        the stored value cannot be held at the target levels. Pins move one at a time, so a flip-flop
        is written by one clock edge and a latch by opening and closing it."""
        start = (tuple(levels[pin] for pin in self.inputs), q)
        goal = (tuple(target[pin] for pin in self.inputs), target_q)
        seen = {start: None}
        queue = deque([start])
        while queue:
            state = queue.popleft()
            if state == goal:
                moves = []
                while seen[state] is not None:
                    state, move = seen[state]
                    moves.append(move)
                return moves[::-1]
            now = dict(zip(self.inputs, state[0]))
            for pin in self.inputs:
                level = 1 - now[pin]
                after = self.move(now, state[1], pin, level)
                key = (tuple(level if name == pin else now[name] for name in self.inputs), after)
                if key not in seen:
                    seen[key] = (state, (pin, level))
                    queue.append(key)
        return None


def state_of(logic, levels, when_text=None):
    """Input levels and stored value from a when string's levels, the rest at their resting levels.
    A stored value that the when string leaves open is the first of 0 and 1 that the inputs can hold."""
    inputs = {pin: levels.get(pin, logic.default(pin)) for pin in logic.inputs}
    stored = set()
    for pin in logic.outputs:
        if pin in levels:
            stored.add(levels[pin] if liberty.FUNCTIONS[pin] == "IQ" else 1 - levels[pin])
    if len(stored) > 1:
        raise PowerError(f"when {when_text!r} gives the outputs levels that no stored value makes")
    for q in sorted(stored) if stored else (0, 1):
        if logic.stable(inputs, q):
            return inputs, q
    raise PowerError(f"cell {logic.cell}: when {when_text!r} is a state that the cell cannot hold")


# Kit structure

def _text(value):
    return value.value if isinstance(value, EscapedString) else str(value)


@functools.lru_cache(maxsize=None)
def _kit_cell_group(path, cell):
    try:
        lines = Path(path).read_text(encoding="utf-8").splitlines(keepends=True)
    except (OSError, UnicodeDecodeError) as error:
        raise PowerError(f"{path}: cannot be read ({error})") from None
    opening = re.compile(r"^\s*cell\s*\(\s*\"?" + re.escape(cell) + r"\"?\s*\)")
    found = [number for number, line in enumerate(lines) if opening.match(line)]
    if len(found) != 1:
        raise PowerError(f"{path}: {len(found)} cell groups named {cell}, not one")
    depth, taken = 0, []
    for line in lines[found[0]:]:
        taken.append(line)
        depth += line.count("{") - line.count("}")
        if depth == 0 and "}" in line:
            break
    else:
        raise PowerError(f"{path}: cell {cell} has no closing brace")
    try:
        library = parse_liberty("library (kit) {\n" + "".join(taken) + "}\n")
    except LibertyParserError as error:
        raise PowerError(f"{path}: cell {cell} does not parse ({error})") from None
    return library.get_groups("cell")[0]


def _power_tables(path, group, where):
    tables = {}
    for edge in EDGES:
        found = group.get_groups(f"{edge}_power")
        if len(found) != 1:
            raise PowerError(f"{path}: {where} has {len(found)} {edge}_power tables, not one")
        table = found[0]
        template = _text(table.args[0]) if table.args else ""
        entry = {"template": template}
        for index in ("index_1", "index_2"):
            if index in table:
                entry[index] = [float(value) for value in table.get_array(index)[0]]
        tables[edge] = entry
    return tables


def kit_structure(cell, corner, kit=kitmod.KIT):
    """The power groups of the cell in the kit's Liberty of the corner (tt's for sf and fs): the
    leakage states' when strings, each output's internal_power groups with their related pin, and
    each input's with their when string, with the template of every table. No value is read."""
    table = kitmod.corner_table(kit)
    if corner not in table:
        raise PowerError(f"kit {kit} has no corner {corner}")
    source = corner if table[corner].liberty is not None else kitmod.CONDITIONS_FROM[corner]
    return structure_of(str(table[source].liberty), cell)


def kit_figures(cell, corner, clock, kit=kitmod.KIT):
    """The kit's cell_leakage_power, and the mean over its internal_power groups of Q related to the
    clock of rise plus fall energy at the first slew and load of the table, both in SI, for the
    report's comparison; None at a corner whose kit Liberty is not shipped. Read, never written."""
    table = kitmod.corner_table(kit)
    if corner not in table:
        raise PowerError(f"kit {kit} has no corner {corner}")
    if table[corner].liberty is None:
        return None
    path = str(table[corner].liberty)
    group = _kit_cell_group(path, cell)
    header = liberty.kit_header(corner, kit)
    leakages = group.get_attributes("cell_leakage_power")
    if len(leakages) != 1:
        raise PowerError(f"{path}: cell {cell} has {len(leakages)} cell_leakage_power attributes")
    energies = []
    for pin in group.get_groups("pin"):
        if _text(pin.args[0]) != "Q":
            continue
        for entry in pin.get_groups("internal_power"):
            if [_text(value) for value in entry.get_attributes("related_pin")] != [clock]:
                continue
            energies.append(sum(float(entry.get_groups(f"{edge}_power")[0].get_array("values")[0][0]) for edge in EDGES))
    if not energies:
        raise PowerError(f"{path}: cell {cell} has no internal_power of Q related to {clock}")
    return {"cell_leakage_power": float(leakages[0]) * header["leakage_power_unit_w"],
            "clock_energy": sum(energies) / len(energies) * liberty.energy_unit_j(header)}


def our_clock_energy(result, clock):
    """The same figure as kit_figures' clock_energy from our power result, in SI."""
    energies = []
    for group in result["internal_power"].get("Q", []):
        if group["related_pin"] != clock:
            continue
        total = 0.0
        for edge in EDGES:
            table = group[edge]
            total += table["value"] if table["template"] == SCALAR else table["values"][0][0]
        energies.append(total)
    if not energies:
        raise PowerError(f"the power result of {result.get('cell')} has no internal_power of Q related to {clock}")
    return sum(energies) / len(energies)


def structure_of(path, cell):
    """The power structure of one cell of a Liberty file, as kit_structure gives it."""
    group = _kit_cell_group(str(path), cell)
    pins = {}
    for pin in group.get_groups("pin"):
        name = _text(pin.args[0])
        directions = pin.get_attributes("direction")
        if len(directions) != 1:
            raise PowerError(f"{path}: pin {name} of {cell} has {len(directions)} directions")
        pins[name] = (_text(directions[0]), pin)

    leakage = []
    for number, entry in enumerate(group.get_groups("leakage_power")):
        whens = entry.get_attributes("when")
        if len(whens) != 1:
            raise PowerError(f"{path}: leakage_power group {number} of {cell} has {len(whens)} when strings")
        leakage.append(_text(whens[0]))
    if not leakage:
        raise PowerError(f"{path}: cell {cell} lists no leakage state")

    outputs, inputs = {}, {}
    for name, (direction, pin) in pins.items():
        groups = []
        for number, entry in enumerate(pin.get_groups("internal_power")):
            where = f"internal_power group {number} of {cell} pin {name}"
            related = entry.get_attributes("related_pin")
            whens = entry.get_attributes("when")
            if len(related) > 1 or len(whens) > 1:
                raise PowerError(f"{path}: {where} has more than one related_pin or when")
            groups.append({"related_pin": _text(related[0]) if related else None,
                           "when": _text(whens[0]) if whens else None,
                           "tables": _power_tables(path, entry, where)})
        if direction == "output":
            for entry in groups:
                if entry["related_pin"] is None:
                    raise PowerError(f"{path}: an internal_power group of output {name} of {cell} has no related_pin")
            outputs[name] = groups
        elif direction == "input":
            for entry in groups:
                if entry["related_pin"] is not None:
                    raise PowerError(f"{path}: an internal_power group of input {name} of {cell} has a related_pin")
            inputs[name] = groups
        else:
            raise PowerError(f"{path}: pin {name} of {cell} has direction {direction}")
    return {"source": path, "leakage": leakage, "outputs": outputs, "inputs": inputs}


# Events

@dataclass(frozen=True)
class Event:
    """One measured input edge from a stored state, or a quiet wait (pin None) for leakage."""
    levels: tuple
    q: int
    pin: str | None = None
    level: int | None = None

    def before(self):
        return dict(self.levels)


def output_event(logic, related, when, q_after):
    """The input state nearest the resting levels from which one edge of the related pin stores
    q_after, with the group's when string true before the edge; None where no such edge exists."""
    if related not in logic.inputs:
        raise PowerError(f"cell {logic.cell}: related pin {related} is not an input")
    condition = parse_expression(when) if when else None
    others = [pin for pin in logic.inputs if pin != related]
    candidates = []
    for values in itertools.product((0, 1), repeat=len(logic.inputs)):
        levels = dict(zip(logic.inputs, values))
        moved = sum(levels[pin] != logic.default(pin) for pin in others)
        candidates.append((moved, values, levels))
    for _, _, levels in sorted(candidates, key=lambda entry: (entry[0], entry[1])):
        q = 1 - q_after
        if not logic.stable(levels, q):
            continue
        if condition is not None and not evaluate(condition, {**levels, **logic.outputs_of(q)}):
            continue
        if logic.move(levels, q, related, 1 - levels[related]) == q_after:
            return Event(tuple(sorted(levels.items())), q, related, 1 - levels[related])
    return None


def input_event(logic, pin, when, edge):
    """The edge of an input pin from the state of its when string."""
    levels = conjunction(when, set(logic.inputs) | set(logic.outputs)) if when else {}
    if pin in levels:
        raise PowerError(f"when {when!r} of pin {pin} sets the pin itself")
    start = 0 if edge == "rise" else 1
    inputs, q = state_of(logic, {**levels, pin: start}, when)
    return Event(tuple(sorted(inputs.items())), q, pin, 1 - start)


def default_events(logic, pin):
    """The edges of an input pin, both ways, from every state of the cell: each level of the other
    inputs and each stored value that the cell holds there, in a fixed order. The internal_power
    group without when is what a tool takes where it evaluates no when string, so it holds the mean
    over every state, as cell_leakage_power is the mean of the leakage states (doc/design_review.rst
    W11)."""
    others = [name for name in logic.inputs if name != pin]
    events = []
    for values in itertools.product((0, 1), repeat=len(others)):
        levels = dict(zip(others, values))
        for q in (0, 1):
            for edge in EDGES:
                start = 0 if edge == "rise" else 1
                before = {**levels, pin: start}
                if logic.stable(before, q):
                    events.append(Event(tuple(sorted(before.items())), q, pin, 1 - start))
    return events


def leakage_event(logic, when):
    levels = conjunction(when, set(logic.inputs) | set(logic.outputs))
    missing = [pin for pin in logic.inputs if pin not in levels]
    if missing:
        raise PowerError(f"leakage state {when!r} leaves {', '.join(missing)} open")
    inputs, q = state_of(logic, levels, when)
    return Event(tuple(sorted(inputs.items())), q)


def switches(logic, event):
    return logic.move(event.before(), event.q, event.pin, event.level) != event.q


# Timelines

def window_settle(load, settles=WINDOW_SETTLES):
    return settles * arcs.settle(load)


def timeline(logic, events, slew, load, trips, vdd, settles=WINDOW_SETTLES):
    """Input waves that store each event's state in turn and then make its edge, with one energy
    window an edge, or LEAKAGE_WINDOWS quiet windows in a row for a leakage state. Each window carries the
    stored value before and after, as the logic predicts."""
    levels = {pin: logic.default(pin) for pin in logic.inputs}
    q = None
    line = arcs.Timeline(levels, vdd)
    windows = []
    for event in events:
        target = event.before()
        moves = logic.plan(levels, q, target, event.q)
        if moves is None:
            raise PowerError(f"cell {logic.cell}: no sequence stores {event.q} at {arcs.state_label(target)}")
        for pin, level in moves:
            after = logic.move(levels, q, pin, level)
            line.move(pin, level)
            changed = after != q
            levels[pin], q = level, after
            line.wait(arcs.SET_RAMP + (window_settle(load, settles) if changed else QUIET_WAIT))
        if event.pin is None:
            line.wait(LEAKAGE_LEAD)
            for _ in range(LEAKAGE_WINDOWS):
                windows.append({"start": line.time, "end": line.time + LEAKAGE_HALF, "q": (q, q)})
                line.wait(LEAKAGE_HALF)
            line.wait(QUIET_WAIT)
            continue
        edge = "rise" if event.level else "fall"
        length = arcs.ramp(slew, edge, trips)
        start = line.time
        line.move(event.pin, event.level, length)
        after = logic.move(levels, q, event.pin, event.level)
        line.time = start + length + window_settle(load, settles)
        windows.append({"start": start, "end": line.time, "q": (q, after)})
        levels[event.pin], q = event.level, after
        line.wait(QUIET_WAIT)
    line.windows = windows
    return line


# Runs

def measures(outputs, count, inputs=None):
    """Every output's level at both ends of each window, with the running supply charge there, or,
    given the inputs, for a quiet window the mean power of every source over it. meas prints seven
    digits, too few for the difference of two charges that a leakage current moves."""
    quiet = inputs is not None
    lines = ["let supply_charge = integ(i(vdd))"]
    if quiet:
        # each source's current counts into its positive terminal, so the power it gives is -v i
        lines.append("let supply_power = -v(vdd_supply)*i(vdd)")
        lines.append("let source_power = supply_power" + "".join(f" - v({pin.lower()})*i(v_{pin.lower()})"
                                                                 for pin in inputs))
    for window in range(count):
        if quiet:
            for name, value in (("power", "source_power"), ("supply", "supply_power")):
                lines.append(f"meas tran m_w{window}_{name} avg {value} from=$&start_{window} to=$&end_{window}")
        for end in ("start", "end"):
            if not quiet:
                lines.append(f"meas tran m_w{window}_{end} find supply_charge at=$&{end}_{window}")
            for number, pin in enumerate(outputs):
                lines.append(f"meas tran m_w{window}_o{number}_{end} find v({pin.lower()}) at=$&{end}_{window}")
    return lines


def run_points(cell, spec, subckt, setting, source, folder, name, points, quiet=False, numerics=None):
    """One ngspice session over points of the same window count; each point is a dict with its
    timeline and load. Returns per point per window the charge the supply gives, or for quiet windows
    the mean power of every source, and the output levels."""
    count = len(points[0]["line"].windows)
    for point in points:
        if len(point["line"].windows) != count:
            raise PowerError(f"deck {name}: points with {count} and {len(point['line'].windows)} windows")
        point["times"] = {f"{end}_{index}": window[end] for index, window in enumerate(point["line"].windows)
                          for end in ("start", "end")}
    fields, keys = arcs.deck_fields(f"power {name} {cell} {setting.corner}", setting, source, subckt, spec, points,
                                    measures(spec.outputs, count, arcs._inputs(subckt, spec) if quiet else None),
                                    {"max_step": LEAKAGE_MAX_STEP} if quiet else numerics)
    records, result = arcs.session(name, fields, keys, points, Path(folder) / name, setting,
                                   lambda point: point["label"])
    found = []
    for point, record in zip(points, records):
        windows = []
        for index, window in enumerate(point["line"].windows):
            levels = {edge: {pin: record[f"w{index}_o{number}_{edge}"] for number, pin in enumerate(spec.outputs)}
                      for edge in ("start", "end")}
            entry = {"seconds": window["end"] - window["start"], "levels": levels}
            if quiet:
                entry["power"] = record[f"w{index}_power"]
                entry["supply"] = record[f"w{index}_supply"]
            else:
                # the source's current counts into its positive terminal, so the charge it gives is its negative
                entry["charge"] = record[f"w{index}_start"] - record[f"w{index}_end"]
            windows.append(entry)
        found.append(windows)
    return found, result.cpu


def output_level(value, vdd, where):
    if abs(value) <= arcs.RAIL * vdd:
        return 0
    if abs(value - vdd) <= arcs.RAIL * vdd:
        return 1
    raise PowerError(f"{where}: an output stands at {value:.3f} V, not within {arcs.RAIL:.0%} of a rail")


def check_levels(logic, window, measured, vdd, where):
    """The outputs at each end of a window as the logic predicts; returns the outputs that rose."""
    before, after = (logic.outputs_of(value) for value in window["q"])
    for end, expected in (("start", before), ("end", after)):
        for pin, level in expected.items():
            if output_level(measured["levels"][end][pin], vdd, f"{where}, {pin} at the window's {end}") != level:
                raise PowerError(f"{where}: {pin} stands at {measured['levels'][end][pin]:.3f} V at the window's "
                                 f"{end}, where the stored value gives {level}")
    return [pin for pin in logic.outputs if before[pin] == 0 and after[pin] == 1]


def energy(charge, vdd, leakage, seconds, load, rising):
    """Energy of one event, as the module's first lines define it."""
    return vdd * charge - leakage * seconds - len(rising) * load * vdd ** 2


def leakage_power(powers, where):
    """The mean of the first two windows in a row whose powers agree within LEAKAGE_SETTLED_PCT, with
    their spread and the number of the first of them."""
    if len(powers) < 2:
        raise PowerError(f"{where}: {len(powers)} leakage window, fewer than the two that must agree")
    if not all(power > 0 for power in powers):
        raise PowerError(f"{where}: the supply gives {powers} W, not a positive leakage")
    spreads = []
    for first, pair in enumerate(zip(powers, powers[1:])):
        spread = 100 * (max(pair) - min(pair)) / min(pair)
        if spread <= LEAKAGE_SETTLED_PCT:
            return sum(pair) / 2, spread, first
        spreads.append(spread)
    raise PowerError(f"{where}: no two leakage windows in a row of the {len(powers)} agree within "
                     f"{LEAKAGE_SETTLED_PCT:g}% (the last two differ by {spreads[-1]:.2f}%), so the cell has not "
                     "settled")


def leakage_check(transient, dc, where):
    """A state's leakage from the transient against its DC operating point, within LEAKAGE_CHECK_PCT."""
    error = 100 * (transient - dc) / dc
    if abs(error) > LEAKAGE_CHECK_PCT:
        raise PowerError(f"{where} is {transient!r} W from the transient and {dc!r} W at DC, {error:+.2f}% apart")
    return {"transient": transient, "dc": dc, "error_pct": error}


def energy_check(table, again, where):
    """A table entry against its second run: within ENERGY_CHECK_PCT of the second, or ENERGY_CHECK_J."""
    error = table - again
    if abs(error) > max(ENERGY_CHECK_PCT / 100 * abs(again), ENERGY_CHECK_J):
        raise PowerError(f"{where}: the table's {table!r} J and the second run's {again!r} J differ by "
                         f"{1e15 * error:+.3f} fJ")
    return {"table": table, "again": again, "error_j": error}


def mean_table(tables):
    """Entry-wise mean of equal-sized lists."""
    if not tables:
        raise PowerError("no table to take the mean of")
    if any(len(table) != len(tables[0]) for table in tables):
        raise PowerError("tables of different sizes")
    return [sum(values) / len(values) for values in zip(*tables)]


# DC check of one leakage state



def forced_state(logic, states):
    """The first leakage state whose stored value the inputs force, with no history."""
    for number, event in enumerate(states):
        levels = event.before()
        if all(logic.settle(levels, q) == event.q for q in (0, 1)):
            return number
    return None


def forcing_state(logic):
    """Input levels that force the stored value whatever it was, as a leakage Event: of all the
    input levels that do, the one with the fewest inputs high, and of those the first in the order
    of the cell's inputs. Used for the DC check of a cell none of whose kit states is forced, such as
    sg13g2_sdfrbp_1, all of whose holdable states keep Q with RESET_B high (W7)."""
    for count in range(len(logic.inputs) + 1):
        for high in itertools.combinations(logic.inputs, count):
            levels = {pin: int(pin in high) for pin in logic.inputs}
            stored = {logic.settle(levels, q) for q in (0, 1)}
            if len(stored) == 1:
                return Event(tuple(sorted(levels.items())), stored.pop())
    raise PowerError(f"cell {logic.cell}: no input levels force the stored value, so no state can be checked at DC")


def operating_point(cell, spec, subckt, setting, source, folder, event):
    """Leakage of a state from a DC operating point, the power of every source, with the outputs' levels."""
    levels = event.before()
    sources = "\n".join(f"V_{pin} {pin} 0 {levels[pin] * setting.vdd!r}" for pin in levels)
    total = "let op_power = -v(vdd_supply)*i(vdd)" + "".join(f" - v({pin.lower()})*i(v_{pin.lower()})" for pin in levels)
    prints = "\n".join(f"let op_o{number} = v({pin.lower()})\nprint op_o{number}"
                       for number, pin in enumerate(spec.outputs))
    fields = {"cell": cell, "corner": setting.corner, "header": setting.header, "netlist": Path(source).resolve(),
              "vdd": setting.vdd, "sources": sources, "connections": arcs._connections(subckt), "subckt": subckt.name,
              "power": total, "prints": prints}
    deck = spice.Deck("leakage_op", str(spice.template("leakage_op.sp")), fields, nominal_seconds=2.0,
                      run_class=f"power op {cell}")
    result = spice.run(deck, Path(folder) / "leakage_op", setting.kit)
    values = {}
    for line in result.log.read_text(errors="replace").splitlines():
        match = _RECORD.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise PowerError(f"{result.log}: {line.strip()!r} is not a number") from None
    wanted = ["op_power"] + [f"op_o{number}" for number in range(len(spec.outputs))]
    missing = [key for key in wanted if key not in values]
    if missing:
        raise PowerError(f"{result.log}: no {', '.join(missing)}")
    outputs = {pin: values[f"op_o{number}"] for number, pin in enumerate(spec.outputs)}
    return values["op_power"], outputs, result.cpu


# The whole cell

def _scalar(value, note):
    return {"template": SCALAR, "value": value, "note": note}


def _index_si(kit_table, header, name):
    """A table's index in seconds and farads: the kit table's own where it gives one, else its template's."""
    template = liberty.power_template(header, name)
    found = []
    for number, variable in enumerate(template["variables"], start=1):
        if variable not in liberty.VARIABLE_SCALES:
            raise PowerError(f"power template {name} varies {variable}, which has no unit we know")
        values = kit_table.get(f"index_{number}", template["indices"][number - 1])
        found.append([liberty._scaled(value, header[liberty.VARIABLE_SCALES[variable]]) for value in values])
    return found


def common_index(tables, header, where):
    """The one index in SI of the given kit tables, scalars aside; tables on different indices fail,
    since one run serves them all."""
    found = [_index_si(table, header, table["template"]) for table in tables if table["template"] != SCALAR]
    if not found:
        return None
    if any(index != found[0] for index in found[1:]):
        raise PowerError(f"{where}: the kit's tables lie on different indices")
    return found[0]


def _q_after(pin, edge):
    """The stored value after an edge of an output: Q rises as it stores 1, Q_N as it stores 0."""
    return int((edge == "rise") == (liberty.FUNCTIONS[pin] == "IQ"))


def plan(logic, structure):
    """Every event that the kit's structure asks for, found before any run, so that a when string
    we cannot read or a state the cell cannot hold stops the bench at once.

    outputs: {(related_pin, when): {stored value after: Event or None}}, both stored values, so that
    one run of a related pin serves Q's rise and Q_N's fall alike. inputs: {pin: [(when, edge, Event,
    whether it moves an output)]}, the when states of the pin, or its resting state where it has none.
    leakage: [(when, Event)] of the states we measure, and left_out: the states of UNHOLDABLE."""
    leakage, left_out = [], []
    for when in structure["leakage"]:
        reason = UNHOLDABLE.get((logic.cell, when))
        if reason is None:
            leakage.append((when, leakage_event(logic, when)))
            continue
        try:
            leakage_event(logic, when)
        except PowerError:
            left_out.append({"when": when, "reason": reason})
            continue
        raise PowerError(f"cell {logic.cell}: leakage state {when} is listed as one the cell cannot hold, but it can")
    if not leakage:
        raise PowerError(f"cell {logic.cell}: no leakage state is left to measure")
    outputs = {}
    for pin, groups in structure["outputs"].items():
        if pin not in logic.outputs:
            raise PowerError(f"cell {logic.cell}: the kit gives internal power for output {pin}, which we do not model")
        for entry in groups:
            key = (entry["related_pin"], entry["when"])
            if key not in outputs:
                outputs[key] = {q: output_event(logic, entry["related_pin"], entry["when"], q) for q in (1, 0)}
    inputs, defaults = {}, {}
    for pin, groups in structure["inputs"].items():
        if pin not in logic.inputs:
            raise PowerError(f"cell {logic.cell}: the kit gives internal power for {pin}, which is not an input")
        whens = [entry["when"] for entry in groups if entry["when"] is not None]
        inputs[pin] = []
        for when in whens or [None]:
            for edge in EDGES:
                event = input_event(logic, pin, when, edge)
                inputs[pin].append((when, edge, event, switches(logic, event)))
        if whens and any(entry["when"] is None for entry in groups):
            defaults[pin] = [(event, switches(logic, event)) for event in default_events(logic, pin)]
    return {"leakage": leakage, "left_out": left_out, "outputs": outputs, "inputs": inputs, "defaults": defaults}


def output_tables(structure, events, measured, header):
    """Each output's internal_power groups as the kit structures them. measured: {(related_pin, when,
    stored value after): {"event", "index", "values"}}. An edge that no edge of the related pin makes
    is a scalar 0 where the kit has a scalar, and fails where it has a table."""
    written = {}
    for pin, groups in structure["outputs"].items():
        written[pin] = []
        for entry in groups:
            group = {"related_pin": entry["related_pin"], "when": entry["when"]}
            for edge in EDGES:
                kit_table = entry["tables"][edge]
                q_after = _q_after(pin, edge)
                where = f"pin {pin} {edge}_power related to {entry['related_pin']}"
                exists = events[(entry["related_pin"], entry["when"])][q_after] is not None
                if kit_table["template"] == SCALAR:
                    if exists:
                        raise PowerError(f"{where}: the kit gives a scalar for an edge that one {entry['related_pin']} "
                                         "edge makes, which we measure as a table")
                    group[edge] = _scalar(0.0, f"no edge of {entry['related_pin']} makes {pin} {edge}")
                    continue
                if not exists:
                    raise PowerError(f"{where}: no edge of {entry['related_pin']} makes {pin} {edge}, but the kit "
                                     "gives a table")
                found = measured[(entry["related_pin"], entry["when"], q_after)]
                index = _index_si(kit_table, header, kit_table["template"])
                if index != [list(axis) for axis in found["index"]]:
                    raise PowerError(f"{where}: the kit table's index differs from the one we ran")
                group[edge] = {"template": kit_table["template"], "index_1": index[0], "index_2": index[1],
                               "values": found["values"], "state": arcs.state_label(found["event"].before()),
                               "stored_before": found["event"].q}
            written[pin].append(group)
    return written


def input_tables(structure, measured, header, defaults=None):
    """Each input's internal_power groups as the kit structures them. measured: {(pin, when, edge):
    values over the slews}, for the edges that move no output. defaults: {pin: {edge: {"planned": count,
    "tables": [values]}}}, the pin's edges from every state of the cell (default_events): how many
    there are, and the values of those that move no output. The group without a when string holds,
    for each edge, the mean of those values; 0 where every such edge moves an output, since the
    output's group holds that energy; and the mean of the pin's when states where the pin has no
    such edges planned. Where the kit has a scalar, an edge that moves an
    output gives 0, because the output's group holds that event's energy, and any other our value
    at the first slew; where the kit has a table, an edge that moves an output fails."""
    defaults = defaults or {}
    written = {}
    for pin, groups in structure["inputs"].items():
        whens = [entry["when"] for entry in groups if entry["when"] is not None]
        written[pin] = []
        for entry in groups:
            group = {"related_pin": None, "when": entry["when"]}
            for edge in EDGES:
                kit_table = entry["tables"][edge]
                where = f"pin {pin} {edge}_power when {entry['when']!r}"
                default = defaults.get(pin, {}).get(edge, {"planned": 0, "tables": []})
                if entry["when"] is None and default["tables"]:
                    tables = default["tables"]
                    values, state = mean_table(tables), (f"mean of {len(tables)} state{'' if len(tables) == 1 else 's'} "
                                                        "of the cell")
                elif entry["when"] is None and default["planned"]:
                    # every edge from the states of the default group moves an output
                    count = len(_index_si(kit_table, header, kit_table["template"])[0]) \
                        if kit_table["template"] != SCALAR else 1
                    values, state = [0.0] * count, (f"0: each of the {default['planned']} edges from the cell's states "
                                                    "moves an output, whose group holds its energy")
                elif entry["when"] is None and whens:
                    tables = [measured[(pin, when, edge)] for when in whens if (pin, when, edge) in measured]
                    if not tables:
                        raise PowerError(f"{where}: no when state of {pin} has a {edge} edge that moves no output")
                    values, state = mean_table(tables), f"mean of {len(tables)} when states"
                else:
                    values, state = measured.get((pin, entry["when"], edge)), entry["when"]
                if kit_table["template"] == SCALAR:
                    group[edge] = (_scalar(0.0, "the edge moves an output, whose group holds its energy")
                                   if values is None else _scalar(values[0], "our value at the first slew"))
                    continue
                if values is None:
                    raise PowerError(f"{where}: the edge moves an output, but the kit gives the pin a table")
                index = _index_si(kit_table, header, kit_table["template"])
                if len(index) != 1 or len(index[0]) != len(values):
                    raise PowerError(f"{where}: the kit table's index differs from the one we ran")
                group[edge] = {"template": kit_table["template"], "index_1": index[0], "index_2": None,
                               "values": values, "state": state}
            written[pin].append(group)
    return written


def characterise(cell, setting, source, folder, header, structure=None):
    """Leakage in every state the kit lists, and every internal_power table of the kit's structure,
    from our own runs. Returns the Liberty writer's power input in SI, with the run count and CPU time."""
    started = time.monotonic()
    structure = structure or kit_structure(cell, setting.corner, setting.kit)
    spec = netlist.CELLS[cell]
    subckt = netlist.read_subckt(source, cell)
    logic = Logic.of(cell, arcs._inputs(subckt, spec))
    trips = arcs.thresholds(setting.corner, setting.kit)
    vdd = setting.vdd
    folder = Path(folder)
    events = plan(logic, structure)
    used = {entry["tables"][edge]["template"] for groups in list(structure["outputs"].values())
            + list(structure["inputs"].values()) for entry in groups for edge in EDGES} - {SCALAR}
    unknown = used - {POWER_TABLE, PASSIVE_TABLE}
    if unknown:
        raise PowerError(f"cell {cell}: tables on {', '.join(sorted(unknown))}, which we do not run")
    slews, loads = _index_si({}, header, POWER_TABLE)
    passive_slews = _index_si({}, header, PASSIVE_TABLE)[0]
    # inputs and leakage see the smallest load of the index on every output
    smallest = loads[0]
    totals = {"runs": 0, "cpu": 0.0, "sessions": 0}
    session_cpu = {}

    def session(name, points, quiet=False, numerics=None):
        found, cpu = run_points(cell, spec, subckt, setting, source, folder, name, points, quiet, numerics)
        totals["runs"] += len(points)
        totals["cpu"] += cpu
        totals["sessions"] += 1
        session_cpu[name] = cpu
        return found

    # leakage, and the state of the DC check where the kit lists no state that the inputs force
    states = [event for _, event in events["leakage"]]
    forced = forced_state(logic, states)
    checked = list(events["leakage"])
    if forced is None:
        extra = forcing_state(logic)
        checked.append((f"{arcs.state_label(extra.before())} (forced state, not a kit state)", extra))
    points = [{"label": f"leakage {when}", "line": timeline(logic, [event], passive_slews[0], smallest, trips, vdd),
               "load": smallest} for when, event in checked]
    leakage = []
    for (when, event), point, windows in zip(checked, points, session("leakage", points, quiet=True)):
        where = f"cell {cell} leakage state {when}"
        for window, measured in zip(point["line"].windows, windows):
            check_levels(logic, window, measured, vdd, where)
        power, spread, first = leakage_power([found["power"] for found in windows], where)
        supply = sum(found["supply"] for found in windows[first:first + 2]) / 2
        leakage.append({"when": when, "power": power, "supply_power": supply, "windows_spread_pct": spread,
                        "settled_after_s": LEAKAGE_LEAD + first * LEAKAGE_HALF,
                        "levels": event.before(), "stored": event.q})
    if forced is None:
        forced, check_state = len(leakage) - 1, leakage.pop()
    else:
        check_state = leakage[forced]
    # the kit's cell_leakage_power is the mean of its states, and so is ours
    cell_leakage = sum(entry["power"] for entry in leakage) / len(leakage)
    # an event's energy comes from the supply alone, so its leakage is the supply's share
    supply_leakage = sum(entry["supply_power"] for entry in leakage) / len(leakage)

    # one state against a DC operating point
    event = checked[forced][1]
    dc, dc_outputs, cpu = operating_point(cell, spec, subckt, setting, source, folder, event)
    totals["cpu"] += cpu
    session_cpu["leakage_op"] = cpu
    for pin, level in logic.outputs_of(event.q).items():
        if output_level(dc_outputs[pin], vdd, f"cell {cell} DC check, {pin}") != level:
            raise PowerError(f"cell {cell} DC check: {pin} stands at {dc_outputs[pin]:.3f} V")
    when = check_state["when"]
    checks = {"leakage_dc": {"when": when, **leakage_check(check_state["power"], dc,
                                                           f"cell {cell}: leakage in state {when}")}}

    def measure(name, chosen, slews, loads, settles=WINDOW_SETTLES, numerics=None):
        """Every event at every (slew, load), all of a point's events in one run, as {(event number,
        slew, load): energy}."""
        grid = list(itertools.product(slews, loads))
        points = [{"label": f"{name} slew {1e12 * slew:.6g} ps load {1e15 * load:.6g} fF",
                   "line": timeline(logic, chosen, slew, load, trips, vdd, settles), "load": load}
                  for slew, load in grid]
        values = {}
        for (slew, load), point, windows in zip(grid, points, session(name, points, numerics=numerics)):
            for number, (window, found) in enumerate(zip(point["line"].windows, windows)):
                rising = check_levels(logic, window, found, vdd, f"cell {cell} {point['label']} event {number}")
                values[(number, slew, load)] = energy(found["charge"], vdd, supply_leakage, found["seconds"], load,
                                                      rising)
        return values

    # outputs: one session a related pin and when string, both stored values in each run
    measured = {}
    for (related, when), found in events["outputs"].items():
        chosen = [(q_after, event) for q_after, event in sorted(found.items(), reverse=True) if event is not None]
        if not chosen:
            continue
        name = f"output_{related}" + (f"_{re.sub(r'[^A-Za-z0-9]+', '_', when).strip('_')}" if when else "")
        # the kit gives a cell of larger drive its own loads
        index = common_index([entry["tables"][edge] for groups in structure["outputs"].values() for entry in groups
                              if (entry["related_pin"], entry["when"]) == (related, when) for edge in EDGES],
                             header, f"cell {cell} internal power related to {related}")
        group_slews, group_loads = index or (slews, loads)
        values = measure(name, [event for _, event in chosen], group_slews, group_loads)
        for number, (q_after, event) in enumerate(chosen):
            measured[(related, when, q_after)] = {
                "event": event, "index": [group_slews, group_loads],
                "values": [[values[(number, slew, load)] for load in group_loads] for slew in group_slews]}
    internal = output_tables(structure, events["outputs"], measured, header)

    # the first output events again at the first slew and the largest load, where the load's charge
    # comes last, with twice the window and tighter numerics
    (related, when), found = next((key, found) for key, found in events["outputs"].items()
                                  if any(event is not None for event in found.values()))
    chosen = [(q_after, event) for q_after, event in sorted(found.items(), reverse=True) if event is not None]
    group_slews, group_loads = measured[(related, when, chosen[0][0])]["index"]
    fine = measure("energy_check", [event for _, event in chosen], group_slews[:1], group_loads[-1:],
                   2 * WINDOW_SETTLES, CHECK_NUMERICS)
    checks["energy_fine"] = []
    for number, (q_after, event) in enumerate(chosen):
        table = measured[(related, when, q_after)]["values"][0][-1]
        again = fine[(number, group_slews[0], group_loads[-1])]
        checks["energy_fine"].append(energy_check(table, again, f"cell {cell}: the {related} edge that stores {q_after}"))

    # inputs: one session a pin, both edges of every when state in each run, and one session a pin
    # for its edges from every state of the cell, the default group's
    def slews_of(pin):
        index = common_index([entry["tables"][edge] for entry in structure["inputs"][pin] for edge in EDGES], header,
                             f"cell {cell} pin {pin} internal power")
        return index[0] if index else passive_slews

    measured = {}
    for pin, planned in events["inputs"].items():
        quiet = [item for item in planned if not item[3]]
        if not quiet:
            continue
        pin_slews = slews_of(pin)
        values = measure(f"input_{pin}", [item[2] for item in quiet], pin_slews, [smallest])
        for number, (when, edge, _, _) in enumerate(quiet):
            measured[(pin, when, edge)] = [values[(number, slew, smallest)] for slew in pin_slews]
    defaults = {}
    for pin, planned in events["defaults"].items():
        defaults[pin] = {edge: {"planned": sum((event.level == 1) == (edge == "rise") for event, _ in planned),
                                "tables": []} for edge in EDGES}
        quiet = [event for event, moves in planned if not moves]
        if not quiet:
            continue
        pin_slews = slews_of(pin)
        values = measure(f"default_{pin}", quiet, pin_slews, [smallest])
        for number, event in enumerate(quiet):
            defaults[pin]["rise" if event.level else "fall"]["tables"].append(
                [values[(number, slew, smallest)] for slew in pin_slews])
    internal.update(input_tables(structure, measured, header, defaults))

    return {"cell": cell, "corner": setting.corner, "vdd": vdd, "temp": setting.temp,
            "kit_structure": structure["source"], "leakage": leakage, "leakage_left_out": events["left_out"],
            "cell_leakage_power": cell_leakage,
            "supply_leakage_power": supply_leakage,
            "internal_power": internal, "checks": checks, "seconds": time.monotonic() - started,
            "runs": totals["runs"], "cpu_seconds": totals["cpu"], "sessions": totals["sessions"],
            "session_cpu_seconds": session_cpu}
