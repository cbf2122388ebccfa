"""Delay, output slew and input capacitance of the sequential cells, for the Liberty writer."""

import itertools
import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import kit as kitmod
from . import netlist
from . import spice

# Run numerics. The cells' node charges are a few fC, below ngspice's default chgtol of 10 fC, so
# with the defaults and no step limit the step control passed over their edges, and a 1 fF output
# behind a 2.5 ns clock ramp came out hundreds of ps late. At six points of every bench of both
# cells, from 1 fF to 0.3 pF and the first to the last slew, these settings stayed within 0.6 of
# the bound of 0.5% or 0.3 ps against runs with a 0.2 ps step limit and reltol 1e-6 (FINE).
STEP = 10e-12
MAX_STEP = 50e-12
RELTOL = 7e-5
TRTOL = 1
CHGTOL = 2e-16
FINE = {"step": 0.1e-12, "max_step": 0.2e-12, "reltol": 1e-6, "trtol": TRTOL, "chgtol": CHGTOL}

# Timeline
LEAD = 100e-12
# edges that set a state up; a faster one costs the step control as many points
SET_RAMP = 100e-12
# a latch's data moves this long after its closing edge ends
HOLD = 50e-12
# a flop's first clock edge stays high this long before the side state is set up
HIGH = 200e-12
SETUP = 500e-12
# outputs settle this long after the measured edge ends, 4.6 ns at 0.3 pF. At ss the clear of
# sg13g2_dfrbp_2 with CLK low takes 450 ps from the start of a fast RESET_B edge to Q's last trip
# point at 1 fF, past the 400 ps that this was first (doc/design_review.rst W8)
SETTLE = 1e-9
SETTLE_PER_FARAD = 12e3
# an output stands at a rail within this fraction of VDD
RAIL = 0.1

# Capacitance windows
CHARGE_SETTLE = 1e-9
CHARGE_GUARD = 10e-12

# Added grid points and the check between them
ROUNDS = 3
ADD_PCT = 3.0
ADD_SECONDS = 1.2e-12
BOUND_PCT = 5.0
BOUND_SECONDS = 2e-12
CHECKS = 4
# the accuracy we hold our own runs to
ACCURACY_PCT = 0.5
ACCURACY_SECONDS = 0.3e-12

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
_RECORD = re.compile(r"^\s*arc_(\w+)\s*=\s*(\S+)\s*$")


class ArcError(spice.SpiceError):
    pass


# Arc table

@dataclass(frozen=True)
class Arc:
    pin: str
    related: str
    timing_type: str
    timing_sense: str
    bench: str
    tables: tuple = TABLES


@dataclass(frozen=True)
class CellArcs:
    arcs: tuple
    # pins whose levels make the side states of the reset bench and of the capacitance runs
    state_pins: tuple = ()
    # the pin that clears Q; a flop with one starts its clock bench held in reset
    reset: str | None = None


FALL = ("cell_fall", "fall_transition")
RISE = ("cell_rise", "rise_transition")

# flip-flops with both outputs and an active-low clear
_FLOP = CellArcs((
    Arc("Q", "CLK", "rising_edge", "non_unate", "clock"),
    Arc("Q_N", "CLK", "rising_edge", "non_unate", "clock"),
    Arc("Q", "RESET_B", "clear", "positive_unate", "reset", FALL),
    Arc("Q_N", "RESET_B", "preset", "negative_unate", "reset", RISE),
), state_pins=("CLK", "D"), reset="RESET_B")

ARCS = {
    "sg13g2_dfrbp_1": _FLOP,
    "sg13g2_dfrbp_2": _FLOP,
    "sg13g2_dfrbpq_1": CellArcs((
        Arc("Q", "CLK", "rising_edge", "non_unate", "clock"),
        Arc("Q", "RESET_B", "clear", "positive_unate", "reset", FALL),
    ), state_pins=("CLK", "D"), reset="RESET_B"),
    # the scan flop's side benches keep SCE and SCD low, so D is the data they move
    "sg13g2_sdfrbp_1": _FLOP,
    "sg13g2_dlhq_1": CellArcs((
        Arc("Q", "GATE", "rising_edge", "non_unate", "clock"),
        Arc("Q", "D", "combinational", "positive_unate", "data"),
    ), state_pins=("GATE", "D")),
    # As in the kit's library, RESET_B also times Q's rise where it releases an open latch with D high.
    "sg13g2_dllrq_1": CellArcs((
        Arc("Q", "GATE_N", "falling_edge", "non_unate", "clock"),
        Arc("Q", "D", "combinational", "positive_unate", "data"),
        Arc("Q", "RESET_B", "clear", "positive_unate", "reset", FALL),
        Arc("Q", "RESET_B", "preset", "positive_unate", "release", RISE),
    ), state_pins=("GATE_N", "D"), reset="RESET_B"),
}


# Kit thresholds

def thresholds(corner, kit=kitmod.KIT):
    """Delay and slew trip points of the corner's kit Liberty, as fractions; sf and fs take tt's."""
    stem = kitmod.LIBERTY_STEMS.get(corner) or kitmod.LIBERTY_STEMS.get(kitmod.CONDITIONS_FROM.get(corner))
    if stem is None:
        raise kitmod.KitError(f"corner {corner} has no kit Liberty to take thresholds from")
    path = kitmod.kit_files(kit).liberty_dir / f"{stem}.lib"
    header = kitmod.read_liberty_header(path)
    points = {}
    for edge in ("rise", "fall"):
        points[edge] = {
            "input": header[f"input_threshold_pct_{edge}"] / 100,
            "output": header[f"output_threshold_pct_{edge}"] / 100,
            "lower": header[f"slew_lower_threshold_pct_{edge}"] / 100,
            "upper": header[f"slew_upper_threshold_pct_{edge}"] / 100,
        }
        values = points[edge]
        if not 0 <= values["lower"] < values["upper"] <= 1 or not 0 < values["input"] < 1 \
                or not 0 < values["output"] < 1:
            raise kitmod.KitError(f"{path}: {edge} thresholds {values} are out of order")
    derate = header["slew_derate_from_library"]
    if not derate > 0:
        raise kitmod.KitError(f"{path}: slew_derate_from_library {derate} is not positive")
    points["derate"] = derate
    points["liberty"] = str(path)
    return points


def ramp(slew, edge, trips):
    """Full straight ramp whose trip-point time is the index slew."""
    values = trips[edge]
    return slew * trips["derate"] / (values["upper"] - values["lower"])


def settle(load):
    return SETTLE + SETTLE_PER_FARAD * load


# Benches

class Timeline:
    """Piecewise-linear waves of every input, built edge by edge."""

    def __init__(self, levels, vdd):
        self.vdd = vdd
        self.time = LEAD
        self.waves = {pin: [(0.0, level * vdd)] for pin, level in levels.items()}
        self.windows = []

    def move(self, pin, level, length=SET_RAMP):
        wave = self.waves[pin]
        if self.time <= wave[-1][0]:
            raise ArcError(f"timeline: {pin} moves at {self.time!r} s, before its last edge ends")
        wave += [(self.time, wave[-1][1]), (self.time + length, level * self.vdd)]

    def wait(self, seconds):
        self.time += seconds

    def measure(self, pin, level, length, outputs, trips, load):
        """A measured edge: the window runs from its start until the outputs have settled."""
        edge = "rise" if level else "fall"
        start = self.time
        self.move(pin, level, length)
        fraction = trips[edge]["input"]
        middle = start + length * (fraction if level else 1 - fraction)
        end = start + length + settle(load)
        self.windows.append({"start": start, "end": end, "input": middle, "outputs": dict(outputs)})
        self.time = end

    @property
    def stop(self):
        # whole 10 ps, since $& hands tran six digits
        return 1e-11 * math.ceil(1e11 * self.time + 1)


@dataclass(frozen=True, eq=False)
class Bench:
    name: str
    related: str
    outputs: tuple
    # one entry a state: the side pins' levels at the measured edge
    states: tuple
    windows: int


def active_level(spec):
    """The clock level after the measured edge: a flop's capturing edge, a latch's opening edge."""
    return spec.closed if spec.kind == "flip-flop" else 1 - spec.closed


def timing_type(spec):
    return "rising_edge" if active_level(spec) else "falling_edge"


def benches(cell):
    """The benches that the cell's arcs need, with their side states."""
    spec = netlist.CELLS[cell]
    entry = ARCS[cell]
    outputs = tuple(spec.outputs)
    held = dict(spec.held)
    related = {"clock": spec.clock, "data": spec.data, "reset": entry.reset, "release": entry.reset}
    made = {}
    for arc in entry.arcs:
        where = f"cell {cell}: arc {arc.pin} from {arc.related}"
        if arc.bench not in related:
            raise ArcError(f"{where} names an unknown bench {arc.bench}")
        if arc.related != related[arc.bench] or arc.pin not in outputs:
            raise ArcError(f"{where} does not fit its {arc.bench} bench")
        if arc.bench == "clock" and arc.timing_type != timing_type(spec):
            raise ArcError(f"{where} is {arc.timing_type}, but the measured clock edge makes it {timing_type(spec)}")
        if arc.bench in made:
            continue
        if arc.bench == "clock":
            made["clock"] = Bench("clock", spec.clock, outputs, (held,), 2)
        elif arc.bench == "data":
            made["data"] = Bench("data", spec.data, outputs, ({**held, spec.clock: 1 - spec.closed},), 2)
        elif arc.bench == "release":
            # only an open latch passes its data on when the clear ends
            if spec.kind != "latch":
                raise ArcError(f"{where}: a {spec.kind} has no release bench")
            side = {pin: level for pin, level in held.items() if pin != entry.reset}
            made["release"] = Bench("release", entry.reset, outputs,
                                    ({**side, spec.clock: 1 - spec.closed, spec.data: 1},), 1)
        else:
            states = []
            # data high first, since its runs need one setup edge fewer
            for levels in itertools.product((1, 0), repeat=len(entry.state_pins)):
                state = {**held, **dict(zip(entry.state_pins, levels))}
                # a transparent latch with its data low already has Q low
                if spec.kind == "latch" and state[spec.clock] != spec.closed and state[spec.data] == 0:
                    continue
                states.append(state)
            made["reset"] = Bench("reset", entry.reset, outputs, tuple(states), 1)
    return made


def _moves(outputs, q_edge):
    other = "fall" if q_edge == "rise" else "rise"
    return {pin: q_edge if pin == "Q" else other for pin in outputs}


def timeline(cell, bench, slew, load, state, trips, vdd, inputs):
    """Input waves and measured windows of one point of a bench.

    The cell starts from a known state without a clock edge where it can: a latch open with its
    data through, a flop held in reset for Q low. Each setup edge costs the step control about
    as much as a measured one, so a flop's clock returns and its data changes at the same moment,
    since its master is open then anyway. A latch's data waits HOLD after the latch closes."""
    spec = netlist.CELLS[cell]
    reset = ARCS[cell].reset
    active = active_level(spec)
    latch = spec.kind == "latch"
    levels = {pin: spec.held.get(pin, 0) for pin in inputs}
    levels.update(state)
    levels[spec.clock] = active if latch else 1 - active

    if bench.name == "clock":
        levels[spec.data] = 0
        released = latch or reset is None
        if not released:
            levels[reset] = 1 - spec.held[reset]
        line = Timeline(levels, vdd)
        if not latch and reset is None:
            line.move(spec.clock, active)
            line.wait(SET_RAMP + settle(load))
        length = ramp(slew, "rise" if active else "fall", trips)
        for new in (1, 0):
            line.move(spec.clock, 1 - active)
            if latch:
                line.wait(SET_RAMP + HOLD)
            if not released:
                line.move(reset, spec.held[reset])
                released = True
            line.move(spec.data, new)
            line.wait(SET_RAMP + SETUP)
            line.measure(spec.clock, active, length, _moves(bench.outputs, "rise" if new else "fall"), trips, load)
        return line

    if bench.name == "data":
        levels[spec.data] = 0
        line = Timeline(levels, vdd)
        for new in (1, 0):
            edge = "rise" if new else "fall"
            line.measure(spec.data, new, ramp(slew, edge, trips), _moves(bench.outputs, edge), trips, load)
        return line

    if bench.name == "reset":
        levels.update({spec.data: 1, bench.related: spec.held[bench.related]})
        line = Timeline(levels, vdd)
        # Q must be settled high when the measured edge starts; the side state is set up meanwhile
        settled = line.time
        if not latch:
            line.move(spec.clock, active)
            settled = line.time + SET_RAMP + settle(load)
            line.wait(SET_RAMP + HIGH)
        line.move(spec.clock, state[spec.clock])
        if latch:
            line.wait(SET_RAMP + HOLD)
        line.move(spec.data, state[spec.data])
        line.wait(SET_RAMP + SETUP)
        line.time = max(line.time, settled)
        asserted = 1 - spec.held[bench.related]
        length = ramp(slew, "rise" if asserted else "fall", trips)
        line.measure(bench.related, asserted, length, _moves(bench.outputs, "fall"), trips, load)
        return line

    if bench.name == "release":
        asserted = 1 - spec.held[bench.related]
        levels.update({spec.data: 1, bench.related: asserted})
        line = Timeline(levels, vdd)
        length = ramp(slew, "fall" if asserted else "rise", trips)
        line.measure(bench.related, 1 - asserted, length, _moves(bench.outputs, "rise"), trips, load)
        return line

    raise ArcError(f"cell {cell}: no timeline for bench {bench.name}")


def capacitance_timeline(pin, state, slew, trips, vdd, inputs, held):
    """The pin rises and falls twice with the other inputs still. The second pair is measured,
    since the first leaves the cell in the state that the second starts from."""
    levels = {name: held.get(name, 0) for name in inputs}
    levels.update(state)
    levels[pin] = 0
    line = Timeline(levels, vdd)
    windows = []
    for new in (1, 0, 1, 0):
        edge = "rise" if new else "fall"
        length = ramp(slew, edge, trips)
        start = line.time
        line.move(pin, new, length)
        line.wait(length + CHARGE_SETTLE)
        windows.append({"edge": edge, "from": start - CHARGE_GUARD, "to": line.time})
        line.wait(CHARGE_GUARD)
    line.windows = windows[2:]
    return line


# Decks

def _inputs(subckt, spec):
    outputs = {pin.lower() for pin in spec.outputs}
    return [port for port in subckt.ports
            if port.lower() not in outputs and port.lower() not in netlist.RAILS]


def _connections(subckt):
    return " ".join("vdd_supply" if port.upper() == "VDD" else "0" if port.upper() == "VSS" else port
                    for port in subckt.ports)


def _number(value):
    return repr(float(value))


def _compose(name, values):
    # compose takes a limited number of words a line
    if len(values) > 500:
        raise ArcError(f"vector {name} has {len(values)} values, more than one compose line takes")
    # one value would make a scalar, which takes no index
    if len(values) == 1:
        values = [values[0], values[0]]
    return f"compose {name} values " + " ".join(_number(value) for value in values)


def deck_fields(title, setting, source, subckt, spec, points, measures, numerics=None):
    """points: one dict a point with its timeline and load. measures: lines run after each tran,
    naming their results m_<key>; each key comes back as record arc_<key>."""
    numerics = {"step": STEP, "max_step": MAX_STEP, "reltol": RELTOL, "trtol": TRTOL, "chgtol": CHGTOL,
                **(numerics or {})}
    inputs = _inputs(subckt, spec)
    vectors, alters = [], []
    for number, pin in enumerate(inputs):
        for index, point in enumerate(points):
            values = [value for pair in point["line"].waves[pin] for value in pair]
            vectors.append(_compose(f"wave_{number}_{index}", values))
        alters += [f"  let wave = wave_{number}_{{$name}}", f"  alter @v_{pin.lower()}[pwl] = wave"]
    vectors.append(_compose("loads", [point["load"] for point in points]))
    vectors.append(_compose("stops", [point["line"].stop for point in points]))
    times = []
    for key in points[0]["times"]:
        vectors.append(_compose(f"{key}s", [point["times"][key] for point in points]))
        times.append(f"  let {key} = {key}s[index]")
    sources = "\n".join(f"V_{pin} {pin} 0 PWL(0 0 1 0)" for pin in inputs)
    loads = "\n".join(f"C_load_{pin} {pin} 0 1e-15" for pin in spec.outputs)
    keys = [line.split()[2][2:] for line in measures if line.startswith("meas ")]
    records = [f"  let arc_{key} = {{$run}}.m_{key}" for key in keys]
    records.append("  print " + " ".join(f"arc_{key}" for key in keys))
    return {
        "title": title, "header": setting.header, "netlist": Path(source).resolve(), "vdd": setting.vdd,
        "sources": sources, "connections": _connections(subckt), "subckt": subckt.name, "loads": loads,
        "reltol": numerics["reltol"], "trtol": numerics["trtol"], "chgtol": numerics["chgtol"],
        "step": numerics["step"], "max_step": numerics["max_step"], "count": len(points),
        "vectors": "\n".join(vectors), "alters": "\n".join(alters),
        "load_alters": "\n".join(f"  alter c_load_{pin.lower()} = load" for pin in spec.outputs),
        "times": "\n".join(times), "measures": "\n".join(f"  {line}" for line in measures),
        "records": "\n".join(records)}, keys


def output_measures(bench, moves, trips, vdd):
    """Trip-point crossings of every output in every window, and its level at the window's ends.
    moves[window][pin] is the output's edge in that window."""
    lines = []
    for window, outputs in enumerate(moves):
        for number, pin in enumerate(bench.outputs):
            edge = outputs[pin]
            for what in ("lower", "output", "upper"):
                level = trips[edge][what] * vdd
                lines.append(f"meas tran m_w{window}_o{number}_{what} when v({pin.lower()})={level!r} "
                             f"{edge}=1 td=$&start_{window}")
            lines += [f"meas tran m_w{window}_o{number}_before find v({pin.lower()}) at=$&start_{window}",
                      f"meas tran m_w{window}_o{number}_after find v({pin.lower()}) at=$&end_{window}"]
    return lines


def parse_records(text, keys, count, where):
    """The deck's record of each point, in order; anything missing or garbled fails."""
    points, current = [], None
    for line in text.splitlines():
        match = _RECORD.match(line)
        if not match:
            continue
        key, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise ArcError(f"{where}: record arc_{key} = {value!r} is not a number") from None
        if not math.isfinite(number):
            raise ArcError(f"{where}: record arc_{key} = {value} is not finite")
        if key == "index":
            if current is not None:
                raise ArcError(f"{where}: point {current['index']:g} has no record")
            if number != len(points):
                raise ArcError(f"{where}: point {number:g} comes where point {len(points)} was due")
            current = {"index": number}
            continue
        if current is None:
            raise ArcError(f"{where}: record arc_{key} outside a point")
        if key in current:
            raise ArcError(f"{where}: point {current['index']:g} records {key} twice")
        current[key] = number
        if len(current) == len(keys) + 1:
            missing = [name for name in keys if name not in current]
            if missing:
                raise ArcError(f"{where}: point {current['index']:g} lacks {', '.join(missing)}")
            points.append(current)
            current = None
    if current is not None:
        raise ArcError(f"{where}: point {current['index']:g} is cut short")
    if len(points) != count:
        raise ArcError(f"{where}: {len(points)} of {count} points recorded")
    return points


def _point_of(log):
    """The point during whose run the log prints its first error, or, where it prints none (a crash or
    a time-out), the last point that the session started. ngspice goes on past a failed measurement,
    so the last point started is not the failed one (doc/design_review.rst W8)."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError:
        return None
    current = None
    for line in text.splitlines():
        match = _RECORD.match(line)
        if match and match.group(1) == "index":
            current = int(float(match.group(2)))
        elif current is not None and (spice._MEASURE_ERROR.match(line) or spice._ERROR.match(line)
                                      or spice._DECK_FAULT.search(line)):
            return current
    return current


def session(name, fields, keys, points, folder, setting, describe):
    """One ngspice session over its points; a failure names the deck and the point."""
    deck = spice.Deck(name, str(spice.template("arc.sp")), fields, nominal_seconds=3.0 + 2.0 * len(points),
                      run_class=f"arcs {folder}")
    try:
        result = spice.run(deck, Path(folder), setting.kit)
    except spice.SpiceError as error:
        log = Path(folder) / f"{name}.log"
        index = _point_of(log)
        at = f" at point {index} ({describe(points[index])})" if index is not None and index < len(points) else ""
        raise ArcError(f"{error}{at}") from None
    records = parse_records(result.log.read_text(errors="replace"), keys, len(points), f"deck {name}, log {result.log}")
    return records, result


# Measurements

def judge_window(record, window, number, edge, vdd, trips, where):
    """The output's crossing of its delay trip point and its transition in one window, checked
    against its levels at the window's ends and the order of its crossings."""
    key = f"w{window}_o{number}"
    old, new = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    before, after = record[f"{key}_before"], record[f"{key}_after"]
    if abs(before - old) > RAIL * vdd:
        raise ArcError(f"{where}: the output stands at {before:.3f} V when the edge starts, not at {old:g} V")
    if abs(after - new) > RAIL * vdd:
        raise ArcError(f"{where}: the output reaches only {after:.3f} V by the window's end, not {new:g} V")
    lower, middle, upper = (record[f"{key}_{what}"] for what in ("lower", "output", "upper"))
    order = (lower, middle, upper) if edge == "rise" else (upper, middle, lower)
    if not order[0] <= order[1] <= order[2]:
        raise ArcError(f"{where}: the output crosses its trip points out of order {order}")
    return middle, abs(upper - lower) / trips["derate"]


def state_label(state):
    return " ".join(f"{pin}={level}" for pin, level in state.items())


def simulate(cell, setting, source, folder, jobs, trips, sessions, label, numerics=None):
    """Run every job, {bench: [(slew, load, state), ...]}, in up to `sessions` ngspice sessions at
    once, and return the measurements keyed by bench name and job, with the run count and CPU time.
    A measurement is a list of windows, each {pin: {"edge", "delay", "transition"}}."""
    spec = netlist.CELLS[cell]
    subckt = netlist.read_subckt(source, cell)
    inputs = _inputs(subckt, spec)
    chunks = []
    for bench, keys in jobs.items():
        count = min(sessions, len(keys))
        chunks += [(bench, keys[part::count], part) for part in range(count)]
    chunks.sort(key=lambda chunk: -len(chunk[1]) * chunk[0].windows)

    def describe(bench, key):
        slew, load, state = key
        return f"slew {slew * 1e12:.6g} ps, load {load * 1e15:.6g} fF, {state_label(bench.states[state])}"

    def run(chunk):
        bench, keys, part = chunk
        points = []
        for key in keys:
            slew, load, state = key
            line = timeline(cell, bench, slew, load, bench.states[state], trips, setting.vdd, inputs)
            times = {}
            for index, window in enumerate(line.windows):
                times[f"start_{index}"] = window["start"]
                times[f"end_{index}"] = window["end"]
            points.append({"key": key, "line": line, "load": load, "times": times})
        moves = [window["outputs"] for window in points[0]["line"].windows]
        name = f"arc_{bench.name}"
        fields, names = deck_fields(f"{bench.name} bench {cell} {setting.corner} {label} {part}", setting, source,
                                    subckt, spec, points, output_measures(bench, moves, trips, setting.vdd),
                                    numerics)
        records, result = session(name, fields, names, points, Path(folder) / f"{bench.name}_{label}_{part}",
                                  setting, lambda point: describe(bench, point["key"]))
        measured = {}
        for point, record in zip(points, records):
            where = f"deck {name}, log {result.log}, point {int(record['index'])} ({describe(bench, point['key'])})"
            windows = []
            for index, window in enumerate(point["line"].windows):
                found = {}
                for pin, edge in window["outputs"].items():
                    crossing, transition = judge_window(record, index, bench.outputs.index(pin), edge,
                                                        setting.vdd, trips, f"{where}, {pin} {edge}")
                    found[pin] = {"edge": edge, "delay": crossing - window["input"], "transition": transition}
                windows.append(found)
            measured[point["key"]] = windows
        return bench, measured, result.cpu, len(points)

    with ThreadPoolExecutor(max_workers=max(1, sessions)) as pool:
        done = list(pool.map(run, chunks))
    results = {}
    stats = {"runs": 0, "cpu": 0.0, "sessions": 0}
    for bench, measured, cpu, count in done:
        results.setdefault(bench.name, {}).update(measured)
        stats["runs"] += count
        stats["cpu"] += cpu
        stats["sessions"] += 1
    return results, stats


# Tables and side states

def slowest(values):
    """The greatest of (state, value) pairs; the first one listed wins a tie."""
    if not values:
        raise ArcError("no side state to pick the slowest of")
    best = values[0]
    for entry in values[1:]:
        if entry[1] > best[1]:
            best = entry
    return best


def state_value(measured, arc, table):
    """One arc's delay or transition from the windows of one run."""
    edge = "rise" if "rise" in table else "fall"
    quantity = "delay" if table.startswith("cell_") else "transition"
    found = [window[arc.pin][quantity] for window in measured
             if arc.pin in window and window[arc.pin]["edge"] == edge]
    if len(found) != 1:
        raise ArcError(f"arc {arc.pin} from {arc.related}: {len(found)} windows give its {edge} edge")
    return found[0]


def table_entry(results, arc, table, slew, load, states):
    """The slowest of the given states at one point, as (state, value)."""
    values = []
    for state in states:
        if (slew, load, state) not in results:
            raise ArcError(f"arc {arc.pin} from {arc.related}: no run at slew {slew!r} s, load {load!r} F, "
                           f"state {state}")
        values.append((state, state_value(results[(slew, load, state)], arc, table)))
    return slowest(values)


def accuracy_bound(value):
    return max(ACCURACY_PCT / 100 * abs(value), ACCURACY_SECONDS)


def within_accuracy(a, b):
    """Two values of our own runs that agree to the accuracy we hold the runs to."""
    return abs(a - b) <= accuracy_bound(max(abs(a), abs(b)))


def state_classes(results, arcs, states, points):
    """Side states that agree within our accuracy in every table of the bench at every point,
    grouped; the first state of each group stands for it elsewhere."""
    classes = []
    for state in states:
        for group in classes:
            if all(within_accuracy(state_value(results[(*point, state)], arc, table),
                                   state_value(results[(*point, group[0])], arc, table))
                   for point in points for arc in arcs for table in arc.tables):
                group.append(state)
                break
        else:
            classes.append([state])
    return classes


def class_gaps(results, arcs, classes, points):
    """How much slower than its group's first state each other state ran, at the given points,
    in ps and as a share of the accuracy bound."""
    gaps = []
    for group in classes:
        for state in group[1:]:
            worst = {"state": state, "of": group[0], "gap_ps": -math.inf, "share": -math.inf}
            for point in points:
                for arc in arcs:
                    for table in arc.tables:
                        value = state_value(results[(*point, state)], arc, table)
                        kept = state_value(results[(*point, group[0])], arc, table)
                        share = (value - kept) / accuracy_bound(kept)
                        if share > worst["share"]:
                            worst.update({"gap_ps": 1e12 * (value - kept), "share": share,
                                          "where": {"table": f"{arc.pin} {table}", "index_1": point[0],
                                                    "index_2": point[1]}})
            gaps.append(worst)
    return gaps


# Interpolation and added points

def _interval(axis, x):
    if not axis[0] <= x <= axis[-1]:
        raise ArcError(f"{x!r} lies outside the index {axis[0]!r} to {axis[-1]!r}")
    for k in range(len(axis) - 1):
        if x <= axis[k + 1]:
            return k
    return len(axis) - 2


def bilinear(index_1, index_2, table, x, y):
    i, j = _interval(index_1, x), _interval(index_2, y)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j]
            + (1 - u) * v * table[i][j + 1] + u * v * table[i + 1][j + 1])


def midpoint_error(xs, ys, k):
    """Predicted error of linear interpolation at the middle of interval k: the quadratic through
    the interval's ends and one neighbour, less the straight line, the larger of the two neighbours.
    Returns (error, value), value being the quadratic's at the middle."""
    middle = (xs[k] + xs[k + 1]) / 2
    line = (ys[k] + ys[k + 1]) / 2
    slope = (ys[k + 1] - ys[k]) / (xs[k + 1] - xs[k])
    worst = None
    for other in (k - 1, k + 2):
        if not 0 <= other < len(xs):
            continue
        second = ((ys[other] - ys[k]) / (xs[other] - xs[k]) - slope) / (xs[other] - xs[k + 1])
        error = second * (middle - xs[k]) * (middle - xs[k + 1])
        if worst is None or abs(error) > abs(worst):
            worst = error
    if worst is None:
        raise ArcError(f"an index of {len(xs)} values has no third point for a quadratic")
    return worst, line + worst


def needs_point(error, value):
    """Past both limits: ADD_PCT of the value and ADD_SECONDS."""
    return abs(error) > ADD_SECONDS and abs(error) > ADD_PCT / 100 * abs(value)


def _lines(table, axis, count):
    """The table's lines along an axis: its columns for index_1, its rows for index_2."""
    return [[row[j] for row in table] for j in range(count)] if axis == "index_1" else list(table)


def proposals(index_1, index_2, tables):
    """Midpoints that the tables ask for, each with the table and the prediction behind it."""
    asked = {}
    for name, table in tables.items():
        for axis, xs in (("index_1", index_1), ("index_2", index_2)):
            for ys in _lines(table, axis, len(index_2)):
                for k in range(len(xs) - 1):
                    error, value = midpoint_error(xs, ys, k)
                    if not needs_point(error, value):
                        continue
                    pct = 100 * abs(error) / abs(value) if value else math.inf
                    if (axis, k) not in asked or pct > asked[(axis, k)]["predicted_pct"]:
                        asked[(axis, k)] = {"axis": axis, "value": (xs[k] + xs[k + 1]) / 2, "predicted_pct": pct,
                                            "predicted_ps": 1e12 * abs(error), "table": name}
    return [asked[key] for key in sorted(asked)]


def check_points(index_1, index_2, tables, row=None, column=None):
    """Midpoints of every load interval in one slew row and of every slew interval in one load
    column. Unless given, the row and the column are those whose predicted midpoint error takes
    the largest share of the limit for adding a point."""
    if row is None or column is None:
        score = {"index_1": [0.0] * len(index_2), "index_2": [0.0] * len(index_1)}
        for table in tables.values():
            for axis, xs in (("index_1", index_1), ("index_2", index_2)):
                for line, ys in enumerate(_lines(table, axis, len(index_2))):
                    for k in range(len(xs) - 1):
                        error, value = midpoint_error(xs, ys, k)
                        share = abs(error) / max(ADD_PCT / 100 * abs(value), ADD_SECONDS)
                        score[axis][line] = max(score[axis][line], share)
        column = index_2[max(range(len(index_2)), key=lambda j: (score["index_1"][j], -j))]
        row = index_1[max(range(len(index_1)), key=lambda i: (score["index_2"][i], -i))]
    if row not in index_1 or column not in index_2:
        raise ArcError(f"the check row {row!r} s or column {column!r} F is not on the grid")
    points = [(row, (a + b) / 2) for a, b in zip(index_2, index_2[1:])]
    points += [((a + b) / 2, column) for a, b in zip(index_1, index_1[1:])]
    return points, row, column


def judge_between(index_1, index_2, tables, simulated):
    """Simulated values between grid points, {(slew, load): {table: value}}, against bilinear
    interpolation. The worst point is the one with the largest share of the bound of BOUND_PCT or
    BOUND_SECONDS, whichever is larger; misses are the points past the limit for adding one."""
    if not simulated:
        raise ArcError("no point between grid points was simulated")
    worst, passed, count, misses = None, True, 0, []
    for (slew, load), values in simulated.items():
        for name, value in values.items():
            guess = bilinear(index_1, index_2, tables[name], slew, load)
            error = guess - value
            share = abs(error) / max(BOUND_PCT / 100 * abs(value), BOUND_SECONDS)
            passed = passed and share <= 1
            count += 1
            pct = 100 * abs(error) / abs(value) if value else math.inf
            if needs_point(error, value):
                axis = "index_2" if slew in index_1 else "index_1"
                misses.append({"axis": axis, "value": load if axis == "index_2" else slew, "measured_pct": pct,
                               "measured_ps": 1e12 * abs(error), "table": name})
            if worst is None or share > worst["share_of_bound"]:
                worst = {"worst_pct": pct, "worst_ps": 1e12 * abs(error), "share_of_bound": share,
                         "where": {"table": name, "index_1": slew, "index_2": load, "simulated": value,
                                   "interpolated": guess}}
    return {**worst, "points": len(simulated), "values": count, "passed": passed}, misses


# Capacitance

def capacitance(cell, setting, source, folder, slew, load, trips, pins=None, numerics=None):
    """Charge over swing on a rising and a falling edge of every input (or of `pins`), in every
    state of the cell's other state pins, with every output loaded by `load`. Returns per pin the
    means over states, their ranges and each state's own, with the run count and CPU time."""
    spec = netlist.CELLS[cell]
    subckt = netlist.read_subckt(source, cell)
    inputs = _inputs(subckt, spec)
    entry = ARCS[cell]
    points = []
    for pin in pins or inputs:
        if pin not in inputs:
            raise ArcError(f"cell {cell} has no input {pin}")
        others = [name for name in entry.state_pins if name != pin]
        for levels in itertools.product((0, 1), repeat=len(others)):
            state = dict(zip(others, levels))
            line = capacitance_timeline(pin, state, slew, trips, setting.vdd, inputs, spec.held)
            times = {}
            for index, window in enumerate(line.windows):
                times[f"from_{index}"] = window["from"]
                times[f"to_{index}"] = window["to"]
            points.append({"pin": pin, "state": state, "line": line, "load": load, "times": times})
    # Charge is read off the running integral of the source current. ngspice's own meas integ
    # came out 5% high when its start fell in a long step ahead of an edge.
    measures = []
    for number, pin in enumerate(inputs):
        measures.append(f"let charge_{number} = integ(i(v_{pin.lower()}))")
        for index in range(2):
            measures += [f"meas tran m_p{number}_e{index}_{end} find charge_{number} at=$&{end}_{index}"
                         for end in ("from", "to")]
    name = "arc_capacitance"
    fields, keys = deck_fields(f"input capacitance {cell} {setting.corner}", setting, source, subckt, spec,
                               points, measures, numerics)

    def describe(point):
        return f"{point['pin']} with {state_label(point['state']) or 'no other state pin'}"

    records, result = session(name, fields, keys, points, Path(folder) / "capacitance", setting, describe)
    found = {}
    for point, record in zip(points, records):
        number = inputs.index(point["pin"])
        where = f"deck {name}, log {result.log}, point {int(record['index'])} ({describe(point)})"
        entry = found.setdefault(point["pin"], {"rise": [], "fall": [], "states": {}})
        own = {}
        for index, window in enumerate(point["line"].windows):
            charge = record[f"p{number}_e{index}_to"] - record[f"p{number}_e{index}_from"]
            # the source's current counts into its positive terminal, so a rising pin draws a negative one
            moved = -charge if window["edge"] == "rise" else charge
            farads = moved / setting.vdd
            if not farads > 0:
                raise ArcError(f"{where}: the {window['edge']} edge moved {moved!r} C into the pin")
            entry[window["edge"]].append(farads)
            own[window["edge"]] = farads
        entry["states"][state_label(point["state"])] = own
    pins_out = {}
    for pin, entry in found.items():
        pins_out[pin] = {"rise": sum(entry["rise"]) / len(entry["rise"]),
                         "fall": sum(entry["fall"]) / len(entry["fall"]),
                         "rise_range": [min(entry["rise"]), max(entry["rise"])],
                         "fall_range": [min(entry["fall"]), max(entry["fall"])], "states": entry["states"]}
    return pins_out, {"runs": len(points), "cpu": result.cpu, "sessions": 1}


# The whole cell

def characterise(cell, setting, source, folder, slews, loads, sessions=1, rounds=ROUNDS, checks=CHECKS):
    """Delay and transition tables of every arc of the cell, with grid points added where linear
    interpolation would miss, the check between grid points, and the input capacitances.

    The arcs of one bench share their index values. A bench with side states runs all of them at
    the grid's four corners, states that agree there within our accuracy form a group, and the
    first state of each group stands for it elsewhere. Each check between grid points runs every
    state at its slew midpoints, and a state that runs slower there than its group's first by more
    than our accuracy undoes the groups, so that every state then runs at every point. After the
    rounds of predicted points, a check whose measured midpoint error is past the limit for adding
    a point adds that midpoint, `checks` times at most.

    Returns the dict of the Liberty writer's contract: per arc its index values, tables (the
    slowest state's value at each point), the added points, the last check between grid points
    and, under side_state, the state behind each value, the groups and how far their other states
    lay from the first; per input pin its capacitance; and the run count, wall and CPU seconds."""
    started = time.monotonic()
    if cell not in ARCS:
        raise ArcError(f"cell {cell} has no arc table")
    for name, values in (("slews", slews), ("loads", loads)):
        if len(values) < 3 or any(b <= a for a, b in zip(values, values[1:])) or not values[0] > 0:
            raise ArcError(f"{name} {list(values)} are not three or more rising positive values")
    trips = thresholds(setting.corner, setting.kit)
    folder = Path(folder)
    made = benches(cell)
    arcs = ARCS[cell].arcs
    own_arcs = {name: [arc for arc in arcs if arc.bench == name] for name in made}
    every = {name: list(range(len(bench.states))) for name, bench in made.items()}
    several = [name for name in made if len(every[name]) > 1]
    kept = dict(every)
    classes = {name: [[state] for state in every[name]] for name in made}
    broken = {}
    axes = {name: (list(slews), list(loads)) for name in made}
    added = {name: [] for name in made}
    results = {name: {} for name in made}
    totals = {"runs": 0, "cpu": 0.0, "sessions": 0}

    def run(label, wanted):
        """wanted: {bench name: [(slew, load, state), ...]}; runs what has not run yet."""
        jobs = {}
        for name, keys in wanted.items():
            keys = [key for key in dict.fromkeys(keys) if key not in results[name]]
            if keys:
                jobs[made[name]] = keys
        if not jobs:
            return
        measured, stats = simulate(cell, setting, source, folder, jobs, trips, sessions, label)
        for name, values in measured.items():
            results[name].update(values)
        for key in totals:
            totals[key] += stats[key]

    def fill(label):
        run(label, {name: [(slew, load, state) for slew, load in itertools.product(*axes[name])
                           for state in kept[name]] for name in made})

    def ran(name, slew, load):
        """The states run at a point, which must hold every group's first."""
        states = [state for state in every[name] if (slew, load, state) in results[name]]
        missing = [state for state in kept[name] if state not in states]
        if missing:
            raise ArcError(f"bench {name}: no run of state {missing[0]} at slew {slew!r} s, load {load!r} F")
        return states

    def tables_of(name):
        """Every table of the bench's arcs, keyed by pin and table, and the state of each value."""
        index_1, index_2 = axes[name]
        tables, labels = {}, {}
        for arc in own_arcs[name]:
            for table in arc.tables:
                entries = [[table_entry(results[name], arc, table, slew, load, ran(name, slew, load))
                            for load in index_2] for slew in index_1]
                tables[(arc.pin, table)] = [[value for _, value in row] for row in entries]
                labels[(arc.pin, table)] = [[state_label(made[name].states[state]) for state, _ in row]
                                            for row in entries]
        return tables, labels

    def grow(name, axis_name, value, entry):
        axis = axes[name][0 if axis_name == "index_1" else 1]
        axis.append(value)
        axis.sort()
        added[name].append(entry)

    # side states at the corners
    corners = list(itertools.product((slews[0], slews[-1]), (loads[0], loads[-1])))
    verified = {name: list(corners) for name in several}
    run("corners", {name: [(*point, state) for point in corners for state in every[name]] for name in several})
    for name in several:
        classes[name] = state_classes(results[name], own_arcs[name], every[name], corners)
        kept[name] = [group[0] for group in classes[name]]
    fill("grid")

    number, checked = 0, {}
    for check in range(1, checks + 1):
        while number < rounds:
            asked = False
            for name in made:
                for proposal in proposals(*axes[name], tables_of(name)[0]):
                    pin, table = proposal.pop("table")
                    grow(name, proposal["axis"], proposal["value"],
                         {**proposal, "table": table, "pin": pin, "round": number + 1})
                    asked = True
            if not asked:
                break
            number += 1
            fill(f"added{number}")

        # the row and column of the first check stay, so that later checks rerun only new intervals
        wanted = {}
        for name in made:
            row, column = (checked[name]["row"], checked[name]["column"]) if name in checked else (None, None)
            points, row, column = check_points(*axes[name], tables_of(name)[0], row, column)
            checked[name] = {"points": points, "row": row, "column": column}
            wanted[name] = [(*point, state) for point in points for state in kept[name]]
        # Every state runs at the column's slew midpoints, and the corners hold the loads' ends.
        # A side state acts ahead of the output stage, so its effect follows the input slew.
        for name in several:
            verified[name] += [point for point in checked[name]["points"]
                               if point[0] not in axes[name][0] and point not in verified[name]]
            wanted[name] += [(*point, state) for point in verified[name] for state in every[name]]
        run(f"check{check}", wanted)

        for name in several:
            gaps = class_gaps(results[name], own_arcs[name], classes[name], verified[name])
            if any(gap["share"] > 1 for gap in gaps) and kept[name] != every[name]:
                broken[name] = check
                kept[name] = every[name]
        if any(broken.get(name) == check for name in several):
            fill(f"all{check}")

        misses = {}
        for name in made:
            tables, _ = tables_of(name)
            simulated = {point: {(arc.pin, table): table_entry(results[name], arc, table, *point, ran(name, *point))[1]
                                 for arc in own_arcs[name] for table in arc.tables}
                         for point in checked[name]["points"]}
            for miss in judge_between(*axes[name], tables, simulated)[1]:
                pin, table = miss.pop("table")
                key = (miss["axis"], miss["value"])
                if key not in misses.setdefault(name, {}) or miss["measured_pct"] > misses[name][key]["measured_pct"]:
                    misses[name][key] = {**miss, "table": table, "pin": pin, "check": check, "predicted_pct": None}
        misses = {name: found for name, found in misses.items() if found}
        if not misses or check == checks:
            break
        for name, found in misses.items():
            for (axis_name, value), miss in sorted(found.items()):
                grow(name, axis_name, value, miss)
        fill(f"measured{check}")

    out = []
    for arc in arcs:
        name = arc.bench
        bench = made[name]
        index_1, index_2 = axes[name]
        tables, labels = tables_of(name)
        own = {table: tables[(arc.pin, table)] for table in arc.tables}
        simulated = {point: {table: table_entry(results[name], arc, table, *point, ran(name, *point))[1]
                             for table in arc.tables} for point in checked[name]["points"]}
        verdict, _ = judge_between(index_1, index_2, own, simulated)
        verdict.update({"row": checked[name]["row"], "column": checked[name]["column"]})
        side = {"states": [state_label(state) for state in bench.states]}
        if name in several:
            label = {state: state_label(bench.states[state]) for state in every[name]}
            side.update({
                "groups": [[label[state] for state in group] for group in classes[name]],
                "group_gaps": [{**gap, "state": label[gap["state"]], "of": label[gap["of"]]}
                               for gap in class_gaps(results[name], [arc], classes[name], verified[name])],
                "groups_checked_at": verified[name],
                "groups_undone_at_check": broken.get(name)})
        side.update({table: labels[(arc.pin, table)] for table in arc.tables})
        out.append({"pin": arc.pin, "related_pin": arc.related, "timing_type": arc.timing_type,
                    "timing_sense": arc.timing_sense, "index_1": index_1, "index_2": index_2, "tables": own,
                    "added": added[name], "between": verdict, "side_state": side})

    pins, stats = capacitance(cell, setting, source, folder, slews[0], loads[0], trips)
    for key in totals:
        totals[key] += stats[key]
    return {"cell": cell, "corner": setting.corner, "vdd": setting.vdd, "temp": setting.temp,
            "thresholds": {edge: trips[edge] for edge in ("rise", "fall")}, "capacitance": pins, "arcs": out,
            "seconds": time.monotonic() - started, "runs": totals["runs"], "cpu_seconds": totals["cpu"],
            "sessions": totals["sessions"]}
