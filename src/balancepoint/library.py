"""The Liberty stage: which cells are written at each corner, and the figures each one carries."""

import json
import math
from pathlib import Path

from . import arcs as arcsmod
from . import characterise
from . import constraints as constraintsmod
from . import devices
from . import kit as kitmod
from . import liberty
from . import netlist
from . import power as powermod
from . import release2
from . import report
from . import transient

# the default run, which writes libraries/, and the CI sample of signoff/ci.toml
DEFAULT_CELLS = tuple(netlist.CELLS)
DEFAULT_CORNERS = kitmod.CORNERS
SAMPLE_CELLS = ("sg13g2_dfrbp_1", "sg13g2_dlhq_1")
SAMPLE_CORNERS = ("tt",)
PARTS = ("arcs", "constraints", "power")
# the bound that signoff holds every table to, between grid points as on them
ARC_BOUND_PCT = 5.0
ARC_BOUND_PS = 2.0


class LibraryError(ValueError):
    pass


def folder(build, corner):
    return Path(build) / "liberty" / corner


def library_path(build, corner):
    return Path(build) / "liberty" / f"balancepoint_{corner}.lib"


def result_path(build, corner, cell, part):
    return folder(build, corner) / f"{cell}.{part}.json"


def failure_path(build, corner, cell, part):
    return folder(build, corner) / f"{cell}.{part}.failed"


def prepare_part(part, cell, corner, build):
    """One bench of one cell at one corner, its inputs read from the kit: a call that runs the delay,
    slew and capacitance tables, the constraints, or leakage and internal power."""
    if part not in PARTS:
        raise ValueError(f"part {part!r} is not one of {', '.join(PARTS)}")
    setting = devices.Setting.from_kit(corner)
    source = characterise.kit_source(cell)
    header = liberty.kit_header(corner)
    runs = Path(build) / "runs" / "liberty" / corner / cell / part
    if part == "arcs":
        slews, loads = liberty.template_si(header, liberty.DELAY_TEMPLATE)
        return lambda: arcsmod.characterise(cell, setting, source, runs, slews, loads)
    if part == "power":
        return lambda: powermod.characterise(cell, setting, source, runs, header)
    slews, _ = liberty.template_si(header, liberty.CONSTRAINT_TEMPLATE)
    return lambda: constraintsmod.characterise(cell, setting, source, runs, slews)


# Metastability figures

def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibraryError(f"{what} is {value!r}, not a number")
    return float(value)


def _positive(value, what):
    value = _finite(value, what)
    if not value > 0:
        raise LibraryError(f"{what} is {value!r}, not above zero")
    return value


def k_growth(benches, tau):
    """K's relative growth for each tau of later edge time, from the two benches of one data edge, by
    K taken against the published master pair: (K_late / K_early) ** (tau / (t_late - t_early)) - 1."""
    if len(benches) != 2 or not all(isinstance(entry, dict) and {"t_high", "k_published_pair"} <= set(entry)
                                    for entry in benches):
        raise LibraryError(f"K's growth needs two benches with their edge time and K, not {benches!r}")
    early, late = sorted(benches, key=lambda entry: _finite(entry["t_high"], "edge time"))
    span = _finite(late["t_high"], "late edge time") - _finite(early["t_high"], "early edge time")
    if not span > 0:
        raise LibraryError(f"the two edge times are {early['t_high']!r} s and {late['t_high']!r} s")
    ratio = _positive(late["k_published_pair"], "late K") / _positive(early["k_published_pair"], "early K")
    return ratio ** (_positive(tau, "tau") / span) - 1


def metastability(master, hand, where):
    """The cell attributes of one cell-corner in SI: each data edge's pair, the quick-look pair of the
    edge that the choice rule picked, a flip-flop's handover per edge, and the bench's reference."""
    try:
        return _metastability(master, hand, where)
    except (KeyError, TypeError) as error:
        raise LibraryError(f"{where}: the release-2 (c) or handover result is incomplete ({error!r})") from None


def _metastability(master, hand, where):
    edges = {}
    for edge in transient.EDGES:
        entry = master["edges"][edge]
        edges[edge] = {"tau": _positive(entry["tau"], f"{where}: tau of {edge} data"),
                       "t0": _positive(entry["t0"], f"{where}: T0 of {edge} data")}
    chosen = master["quick_look"]["edge"]
    if chosen not in edges:
        raise LibraryError(f"{where}: quick-look edge {chosen!r}")
    slave = None
    if hand is not None:
        slave = {}
        for edge in transient.EDGES:
            if edge not in hand.get("edges", {}):
                raise LibraryError(f"{where}: the handover has no {edge} data edge")
            judged = hand["edges"][edge]
            slave[edge] = {"tau_s": _positive(judged["tau_s"], f"{where}: tau_s of {edge} data"),
                           "k": _positive(judged["k_published_pair"], f"{where}: K of {edge} data"),
                           "t_high": _positive(judged["t_high_given"], f"{where}: edge time of {edge} data"),
                           "k_growth": _finite(k_growth(judged["benches"], edges[edge]["tau"]),
                                               f"{where}: K's growth on {edge} data")}
    return {"tau": edges[chosen]["tau"], "t0": edges[chosen]["t0"], "quick_look": chosen, "edges": edges,
            "slave": slave, "reference_load": _positive(master["load"], f"{where}: reference load"),
            "reference_slew": _positive(master["slew"], f"{where}: reference slew")}


# Which cells are written

def _read(path, what):
    try:
        return json.loads(Path(path).read_text(encoding="utf-8"))
    except (OSError, json.JSONDecodeError, UnicodeDecodeError) as error:
        raise LibraryError(f"{what} {path} cannot be read ({error})") from None


def _part(build, corner, cell, part):
    """A bench result, or the reason it is missing."""
    path = result_path(build, corner, cell, part)
    if path.is_file():
        result = _read(path, f"{part} result")
        if (result.get("cell"), result.get("corner")) != (cell, corner):
            raise LibraryError(f"{part} result {path} holds {result.get('cell')} at {result.get('corner')}")
        return result, None
    failed = failure_path(build, corner, cell, part)
    return None, (failed.read_text(encoding="utf-8").strip() if failed.is_file() else "not run")


def _arc_misses(arc):
    between = arc.get("between")
    if not isinstance(between, dict) or not isinstance(between.get("passed"), bool):
        raise LibraryError(f"arc {arc.get('related_pin')} to {arc.get('pin')} has no judged check between "
                           "grid points")
    if between["passed"]:
        return None
    return (f"{arc['related_pin']} to {arc['pin']} ({arc['timing_type']}) misses {ARC_BOUND_PCT:g}% or "
            f"{ARC_BOUND_PS:g} ps between grid points by {between['worst_pct']:.2f}% "
            f"({between['worst_ps']:.2f} ps) at {between['where']}")


def constraint_misses(entry):
    """A constraint group with the tables that hold their bound between grid points, or None where
    none does, and the reason for each table left out, keyed by its name."""
    between = entry.get("between")
    tables = entry.get("tables")
    if (not isinstance(between, dict) or not isinstance(tables, dict)
            or any(not isinstance(between.get(name), dict) or not isinstance(between[name].get("passed"), bool)
                   for name in tables)):
        raise LibraryError(f"constraint {entry.get('related_pin')} to {entry.get('pin')} "
                           f"({entry.get('timing_type')}) has no judged check between grid points for each table")
    kept, misses = {}, {}
    for name, table in tables.items():
        verdict = between[name]
        if verdict["passed"]:
            kept[name] = table
            continue
        misses[name] = (f"{entry['related_pin']} to {entry['pin']} ({entry['timing_type']}, {name}) misses "
                        f"{ARC_BOUND_PCT:g}% or {ARC_BOUND_PS:g} ps between grid points by {verdict['worst_pct']:.2f}% "
                        f"({verdict['worst_ps']:.2f} ps) at {verdict['where']}")
    return ({**entry, "tables": kept} if kept else None), misses


def _published(build, cells, corner):
    """Each cell's release-2 (c) entry with the reasons it was not published: a missing or failed part,
    or a measured miss. The unseen-offset check counts only where it ran."""
    found = []
    for entry in release2.collect(build, cells, [corner], unseen_run=False):
        if entry["missing"].get("unseen") == "left out of this run":
            del entry["missing"]["unseen"]
        found.append((entry, [f"release 2 (c) {reason}" for reason in release2.reasons(entry)]))
    return found


def unpublished(build, cells, corner):
    """The cells that release 2 (c) did not publish at a corner, with the reasons."""
    return {entry["cell"]: reasons for entry, reasons in _published(build, cells, corner) if reasons}


def gather(build, cells, corner):
    """Each cell's input to the writer, or why it is left out. A cell is written only where release 2 (c)
    published it (both data edges, a flip-flop's handover, and the unseen-offset check where it ran) and
    its benches ran; an arc or a constraint table that misses its bound between grid points is left out by
    name."""
    written, left_out = [], {}
    for entry, reasons in _published(build, cells, corner):
        cell = entry["cell"]
        where = f"{cell} at {corner}"
        if reasons:
            left_out[cell] = reasons
            continue
        results = {}
        for part in PARTS:
            result, missing = _part(build, corner, cell, part)
            if missing is not None:
                reasons.append(f"{part}: {missing}")
            results[part] = result
        if reasons:
            left_out[cell] = reasons
            continue
        kept, misses = [], {}
        for arc in results["arcs"]["arcs"]:
            miss = _arc_misses(arc)
            if miss:
                misses[f"{cell}/{arc['related_pin']}-{arc['pin']}/{arc['timing_type']}"] = [miss]
            else:
                kept.append(arc)
        # an output with no arc left cannot be timed, so its cell goes whole
        bare = [pin for pin in netlist.CELLS[cell].outputs if not any(arc["pin"] == pin for arc in kept)]
        if bare:
            left_out[cell] = [f"no arc of {', '.join(bare)} is left"] + [reason for reasons in misses.values()
                                                                          for reason in reasons]
            continue
        checks = []
        for group in results["constraints"]["constraints"]:
            held, missed = constraint_misses(group)
            if held:
                checks.append(held)
            for name, reason in missed.items():
                misses[f"{cell}/{group['related_pin']}-{group['pin']}/{group['timing_type']}/{name}"] = [reason]
        left_out.update(misses)
        left_out.update(leakage_left_out(results["power"], cell))
        written.append({"cell": cell, "kind": entry["kind"], "capacitance": results["arcs"]["capacitance"],
                        "arcs": kept, "constraints": checks,
                        "power": {key: results["power"][key] for key in ("leakage", "cell_leakage_power",
                                                                          "internal_power")},
                        "metastability": metastability(entry["master"], entry["handover"], where)})
    return written, left_out


def leakage_left_out(result, cell):
    """The kit's leakage states that the power bench left out, each with its reason."""
    states = result.get("leakage_left_out")
    if not isinstance(states, list) or not all(isinstance(state, dict) and {"when", "reason"} <= set(state)
                                               for state in states):
        raise LibraryError(f"the power result of {cell} does not list the leakage states it left out")
    return {f"{cell}/leakage/{state['when']}": [state["reason"]] for state in states}


def write_corner(build, corner, cells, first_line):
    """The library of one corner under the build folder, and what was left out of it."""
    written, left_out = gather(build, cells, corner)
    if not written:
        raise LibraryError(f"no cell can be written at {corner}: "
                           + "; ".join(f"{cell}: {', '.join(why)}" for cell, why in left_out.items()))
    path = library_path(build, corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    liberty.write(path, corner, liberty.kit_header(corner), written, first_line)
    return path, written, left_out


def push_out_at(cell, corner, edge, offset, build):
    """Clock-to-Q of release 2 (c)'s own bench at one offset over that at its bracket's capturing end,
    less one, both run afresh in one session: a check where its kept runs lie too far apart to
    interpolate. An offset at which that bench does not capture gives None, which is a measured miss."""
    result = _read(Path(build) / "release2c" / corner / f"{cell}.json", "release-2 (c) result")
    kept = _read(Path(build) / "runs" / "release2c" / corner / cell / "bisections.json", "release 2 (c)'s bisections")
    where = f"{cell} at {corner}, {edge} data, release 2 (c)'s bench at our setup"
    long_offset = kept["edges"][edge]["runs"][0]["offset"]
    setting = devices.Setting.from_kit(corner)
    runs = Path(build) / "runs" / "liberty" / corner / cell / f"setup_{edge}"
    context = devices.CellContext.build(cell, characterise.kit_source(cell), runs / "netlist")
    fresh = transient.run_offsets(context, setting, transient.Bench.probe(context), edge, runs / "run",
                                  [long_offset, offset], result["edges"][edge]["stop"], result["load"], where)
    long_run, run = fresh["runs"]
    if long_run["outcome"] != transient.CAPTURE:
        raise LibraryError(f"{where}: the run at the bracket's capturing end, {1e12 * long_offset:.2f} ps, does not "
                           "capture")
    if run["outcome"] != transient.CAPTURE:
        return None
    times = []
    for entry in (long_run, run):
        timing = transient.timing(entry, fresh["polarity"], setting.vdd, context.spec.outputs, edge)
        if timing["q"] is None:
            raise LibraryError(f"{where}: Q does not cross VDD/2 in the run at {1e12 * entry['offset']:.2f} ps")
        times.append(timing["q"])
    return times[1] / times[0] - 1


def cross_checks(build, corner, cells):
    """Our setup at the reference slews against release 2 (c)'s runs of the same data edge, for every
    written cell, and for a flip-flop the push-out that release 2 (c)'s bench gives at our setup; a
    result or run that is missing stops the stage."""
    found = []
    for cell in cells:
        ours = _read(result_path(build, corner, cell, "constraints"), "constraints result")
        for edge in transient.EDGES:
            checked = constraintsmod.setup_cross_check(
                ours, edge, Path(build) / "release2c" / corner / f"{cell}.json",
                Path(build) / "runs" / "release2c" / corner / cell / "bisections.json", root=Path.cwd())
            if checked["crossing_offset"] is not None:
                checked["push_out_at_setup"] = push_out_at(cell, corner, edge, checked["setup"], build)
            found.append({"cell": cell, **checked})
    return found


# Bench parts in the order they start: the constraint benches of every cell, then the others cell by cell
PART_ORDER = ("constraints", "power", "arcs")


def bench_order(cells, corners):
    """Every bench of the cells at the corners, the longest first, so that the pool's last benches
    are short ones: the constraint benches of every cell, then each cell's other parts, cells by their
    count of inputs, most first, and flip-flops before latches of the same count, each part at every
    corner in turn. The order is fixed by the cells alone. A constraint bench bisects every point that
    its tables gain between the kit's, and that of sg13g2_sdfrbp_1, with five inputs, is the longest."""
    if sorted(PART_ORDER) != sorted(PARTS):
        raise LibraryError(f"the bench order names {PART_ORDER}, the parts are {PARTS}")

    def rank(cell):
        functions = dict(liberty.STATE_GROUPS[cell][1]).values()
        inputs = set().union(*(powermod.pins_of(powermod.parse_expression(text)) for text in functions))
        return (-len(inputs), netlist.CELLS[cell].kind != "flip-flop")

    ordered = sorted(cells, key=lambda cell: (rank(cell), list(cells).index(cell)))
    first, *others = PART_ORDER
    return ([f"{first} {cell} {corner}" for cell in ordered for corner in corners]
            + [f"{part} {cell} {corner}" for cell in ordered for part in others for corner in corners])


def made_by(command):
    return f"Written by `{command}` at commit {report.commit()} from balancepoint's own ngspice runs."


# Report

SIGNOFF_REPORT = Path("build/signoff/library/report.json")
JUDGING_CHECKS = ("liberty", "arcs", "reference")
ARC_CLASSES = {"rising_edge": "clock to output", "falling_edge": "clock to output", "clear": "reset to output",
               "preset": "reset to output", "combinational": "data to output"}
CONSTRAINT_MEDIAN_BOUND_PCT = 25
PLAIN_MEDIAN_BOUND_PCT = 25


def read_signoff(paths):
    """signoff's verdicts, figures and the items of the checks that judge the libraries, from one report
    or several (one a corner, say). A figure that two reports give must agree."""
    runs, figures, goals = [], {}, []
    checks = {name: {"status": [], "items": []} for name in JUDGING_CHECKS}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise LibraryError(f"signoff's report {path} is missing; run signoff on the library first")
        judged = _read(path, "signoff's report")
        try:
            found = judged["checks"]
            missing = [name for name in JUDGING_CHECKS if name not in found]
            if missing:
                raise LibraryError(f"signoff's report {path} has no {', '.join(missing)} check")
            for name in JUDGING_CHECKS:
                checks[name]["status"].append(found[name]["status"])
                checks[name]["items"] += found[name].get("items", [])
            for name, value in judged.get("figures", {}).items():
                value = value["value"] if isinstance(value, dict) else value
                if name in figures and figures[name] != value:
                    raise LibraryError(f"signoff's reports give {name} as {figures[name]!r} and {value!r}")
                figures[name] = value
            if "goals" in found:
                goals += found["goals"].get("items", [])
            runs.append({"path": str(path), "name": judged["name"], "version": judged.get("version"),
                         "verdict": judged["verdict"]})
        except (KeyError, TypeError) as error:
            raise LibraryError(f"signoff's report {path} is incomplete ({error!r})") from None
    if not runs:
        raise LibraryError("no signoff report was named")
    return {"runs": runs, "checks": checks, "figures": figures, "goals": goals}


def _ps(value):
    return f"{1e12 * value:.1f}"


def arc_rows(item):
    """One signoff item of a delay or slew table: its cell, corner, kind, arc, edge, whether it lies
    between grid points, the table's value, ngspice's span and the error against the nearer end of that
    span."""
    parts = item["name"].split("/")
    if len(parts) < 5 or parts[2] not in ("delay", "slew"):
        return None
    table, ngspice = item.get("table_ps"), item.get("ngspice_ps")
    if not isinstance(table, (int, float)) or not isinstance(ngspice, list) or not ngspice:
        raise LibraryError(f"signoff item {item['name']} has no table_ps and ngspice_ps")
    low, high = min(ngspice), max(ngspice)
    nearest = min(max(table, low), high)
    return {"cell": parts[0], "corner": parts[1], "kind": parts[2], "arc": parts[3], "edge": parts[4],
            "between": len(parts) > 5 and parts[5] == "between", "table_ps": table, "low_ps": low,
            "high_ps": high, "error_ps": table - nearest, "error_pct": 100 * (table - nearest) / nearest,
            "status": item["status"]}


def arc_class(results, row):
    """The class of the arc that a signoff item names, from our bench result of that cell and corner."""
    related, _, pin = row["arc"].partition("-")
    arcs = results.get(row["corner"], {}).get(row["cell"], {}).get("arcs", {}).get("arcs", [])
    kinds = [arc["timing_type"] for arc in arcs if (arc["related_pin"], arc["pin"]) == (related, pin)]
    if not kinds:
        raise LibraryError(f"signoff judged {row['arc']} of {row['cell']} at {row['corner']}, which no bench of "
                           "ours measured")
    return ARC_CLASSES[kinds[0]]


def _item_corner(item):
    parts = item["name"].split("/")
    return parts[1] if len(parts) > 1 else None


def _arc_name(arc):
    return f"{arc['related_pin']} to {arc['pin']} ({arc['timing_type']})"


def _where(where):
    return f"{where['table']} at {_ps(where['index_1'])} ps, {1e15 * where['index_2']:.1f} fF"


def _constraint_where(where):
    """A constraint's point: the constrained pin's slew, then the related pin's where the table has two."""
    slews = [where["index_1"]] + ([where["index_2"]] if "index_2" in where else [])
    return f"{' and '.join(f'{_ps(slew)} ps' for slew in slews)}"


def _worst(rows):
    if not rows:
        return "none"
    worst = max(rows, key=lambda row: abs(row["error_pct"]))
    return f"{worst['error_pct']:+.2f}% ({worst['error_ps']:+.2f} ps)"


def added_counts(arc):
    """The grid points added to one arc's tables, by axis, and the tables whose error asked for them."""
    points = arc.get("added", [])
    asked = {}
    for point in points:
        table = point["table"] if point.get("pin", arc["pin"]) == arc["pin"] else f"{point['table']} of {point['pin']}"
        asked[table] = asked.get(table, 0) + 1
    return (sum(point["axis"] == "index_1" for point in points), sum(point["axis"] == "index_2" for point in points),
            asked)


def plot_arc_errors(rows, cells, corners, path):
    """One panel a cell: signoff's errors of the delay and slew tables against ngspice, on and between
    grid points, stacked by corner."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    columns = min(3, len(cells))
    count = math.ceil(len(cells) / columns)
    figure, axes = plt.subplots(count, columns, figsize=(3.6 * columns, 2.6 * count), squeeze=False)
    bins = [-6 + 0.5 * step for step in range(25)]
    for axis in axes.flat[len(cells):]:
        axis.set_visible(False)
    for axis, cell in zip(axes.flat, cells):
        # errors past the bound are drawn in the outer bins, which the bound's lines mark
        stacks = [[min(max(row["error_pct"], -5.75), 5.75) for row in rows if row["cell"] == cell and row["corner"] == corner]
                  for corner in corners]
        axis.hist(stacks, bins=bins, stacked=True, label=list(corners))
        for bound in (-ARC_BOUND_PCT, ARC_BOUND_PCT):
            axis.axvline(bound, color="black", linewidth=0.8, linestyle="--")
        axis.set_title(f"{cell} ({sum(map(len, stacks))} items)", fontsize=9)
        axis.set_xlabel("table against ngspice (%)", fontsize=8)
        axis.set_ylabel("items", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.legend(fontsize=6)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=72)
    plt.close(figure)


def kit_power_lines(results):
    """Our cell_leakage_power and the energy of Q from the clock against the kit's tables of the same
    corner, where the kit ships a Liberty. The energy is the mean over the groups of Q related to the
    clock of rise plus fall at the first slew and load; the conventions differ (doc/design_review.rst
    W4), so this is a comparison, not a bound."""
    lines = ["### Against the kit's tables", "",
             "The kit's cell_leakage_power, and its energy of Q from the clock (rise plus fall, at the first slew "
             "and load of the table, the mean over its groups of Q related to the clock), beside ours. The kit "
             "ships no Liberty at sf and fs. The kit's output tables grow by half of C_load VDD^2 on every edge "
             "and ours do not (doc/design_review.rst W4); at the first load, 1 fF, that is 0.58 fJ an edge at "
             "1.08 V, 0.72 fJ at 1.20 V and 0.87 fJ at 1.32 V.", "",
             "| Corner | Cell | cell_leakage_power (pW) | Kit (pW) | Difference | Q from the clock (fJ) | Kit (fJ) | "
             "Difference |", "|---|---|---|---|---|---|---|---|"]
    for corner, cells in results.items():
        for cell, parts in cells.items():
            clock = netlist.CELLS[cell].clock
            kit = powermod.kit_figures(cell, corner, clock)
            if kit is None:
                lines.append(f"| {corner} | {cell} | | | no kit table | | | no kit table |")
                continue
            ours = parts["power"]
            leakage, energy = ours["cell_leakage_power"], powermod.our_clock_energy(ours, clock)
            lines.append(f"| {corner} | {cell} | {1e12 * leakage:.1f} | {1e12 * kit['cell_leakage_power']:.1f} | "
                         f"{100 * (leakage / kit['cell_leakage_power'] - 1):+.1f}% | {1e15 * energy:.2f} | "
                         f"{1e15 * kit['clock_energy']:.2f} | {100 * (energy / kit['clock_energy'] - 1):+.1f}% |")
    return lines


def power_lines(results):
    """The power bench of each written cell at each corner: its runs and CPU time, cell_leakage_power, and
    its own two checks, the DC operating point of one state and the largest gap of an energy to its
    second run."""
    lines = ["## Leakage and internal power", "",
             "Leakage is the mean power of every source, the supply and the inputs held high, in each state "
             f"that the kit lists: after {1e6 * powermod.LEAKAGE_LEAD:g} us in that state the run takes "
             f"{powermod.LEAKAGE_WINDOWS} windows of {1e6 * powermod.LEAKAGE_HALF:g} us, and the first two in a row "
             f"that agree within {powermod.LEAKAGE_SETTLED_PCT:g}% give the state's leakage (the column Settled "
             "gives the latest start of such a pair over the cell's states). cell_leakage_power "
             "is their mean. An event's energy is VDD times the supply's charge over its window, less the "
             "supply's leakage and less C_load VDD^2 for each output that rises. Each bench checks one state "
             f"against a DC operating point ({powermod.LEAKAGE_CHECK_PCT:g}%), a kit state that the inputs force "
             "or, where the kit lists none, the forced state with the fewest inputs high, and one table entry at "
             "the largest load against a run with twice the window and tighter numerics "
             f"({powermod.ENERGY_CHECK_PCT:g}% or {1e15 * powermod.ENERGY_CHECK_J:g} fJ).", "",
             "| Corner | Cell | Runs | CPU (s) | cell_leakage_power (pW) | States | Settled (us) | DC check | "
             "Second energy run |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner, cell, power in ((corner, cell, parts["power"]) for corner, cells in results.items()
                                for cell, parts in cells.items()):
        try:
            dc = power["checks"]["leakage_dc"]
            worst = max(power["checks"]["energy_fine"], key=lambda entry: abs(entry["error_j"]))
            lines.append(f"| {corner} | {cell} | {power['runs']} | {power['cpu_seconds']:.0f} | "
                         f"{1e12 * power['cell_leakage_power']:.1f} | {len(power['leakage'])} | "
                         f"{1e6 * max(state['settled_after_s'] for state in power['leakage']):g} | "
                         f"{dc['error_pct']:+.2f}% in {dc['when']} | {1e15 * worst['error_j']:+.3f} fJ of "
                         f"{1e15 * worst['again']:.2f} fJ |")
        except (KeyError, TypeError, ValueError) as error:
            raise LibraryError(f"the power result of {cell} at {corner} is incomplete ({error!r})") from None
    return lines


def write_report(build, corners, signoff_paths, path, command):
    """reports/liberty.md and its plot of arc errors: what each corner's library holds, signoff's
    comparison with ngspice and with the kit, the grid points added, the setup against release 2 (c), and
    what was left out."""
    path = Path(path)
    summaries = {corner: _read(folder(build, corner) / "summary.json", f"the Liberty stage's summary at {corner}")
                 for corner in corners}
    judged = read_signoff(signoff_paths)
    results = {corner: {cell: {part: _part(build, corner, cell, part)[0] for part in PARTS}
                        for cell in summary["written"]} for corner, summary in summaries.items()}
    cells = list(dict.fromkeys(cell for summary in summaries.values() for cell in summary["written"]))
    made = list(dict.fromkeys(result["commit"] for corner in results.values() for parts in corner.values()
                              for result in parts.values()))
    release = [_read(Path(build) / "release2c" / corner / f"{cell}.json", "release-2 (c) result")
               for corner, summary in summaries.items() for cell in summary["written"]]
    stage_runs = list(dict.fromkeys(f"`{summary['command']}` at commit {summary['commit']}"
                                    for summary in summaries.values()))
    verdicts = "; ".join(f"`{run['name']}` ({run['path']}) gave {run['verdict']}" for run in judged["runs"])
    plot = path.with_name(f"{path.stem}_errors.png")

    lines = [f"# Liberty: {len(cells)} cells at {', '.join(corners)}", "",
             f"Made by `{command}` at commit {report.commit()}. The libraries were written by "
             f"{'; '.join(stage_runs)}, from benches run at commit {', '.join(made)}. Their metastability "
             f"attributes come from release 2 (c) results made at commit "
             f"{', '.join(dict.fromkeys(entry.get('commit', 'unknown') for entry in release))}. signoff "
             f"{', '.join(dict.fromkeys(str(run['version']) for run in judged['runs']))} judged them: {verdicts}.", ""]

    lines += ["## Method", "",
              "Every table comes from our own ngspice runs on the kit's cell netlist at the corner's supply "
              f"and temperature. {report.PRE_LAYOUT} The header, its units, thresholds and operating "
              "conditions and the table templates are read from the kit's Liberty of the corner, and cell "
              "areas from the kit's LEF. The "
              "kit ships no Liberty at sf and fs, so those two libraries take tt's units, thresholds, templates "
              "and index grids with their own operating conditions, and say so in a comment under the first "
              "line. Input edges are straight ramps whose 20% to 80% time is the index slew, delays run from 50% "
              "to 50%, output slews from 20% to 80%, and every output carries the point's load at once. A "
              "clear or preset arc takes the slowest of its side states at every point. Input capacitance is "
              "the charge that each edge moves, over the swing, in every state of the clock (or gate) and D, "
              "with RESET_B high and SCE and SCD low; the Liberty gives the mean over states and the range.", "",
              "After the kit's 7x7 grid of input slew and load, a grid point is added in the middle of an "
              "interval where the quadratic through three neighbouring points predicts, or a simulated "
              "midpoint shows, more than 3% and 1.2 ps of interpolation error. Each arc is then simulated at "
              "the middle of every interval of one slew row and one load column and compared with bilinear "
              f"interpolation; an arc that misses {ARC_BOUND_PCT:g}% or {ARC_BOUND_PS:g} ps there is left out.",
              "",
              "Constraints are bisected on the kit's 4x4 index with 1 fF on every output. A flip-flop's setup "
              "and hold, and its recovery, are the offsets at which clock-to-Q is pushed out 10% over its "
              "long-offset value with the right value captured; removal and a latch's hold are the offsets at "
              "which Q shows a glitch larger than 10% of VDD; a latch's setup is a 10% push-out of D to Q. A "
              "minimum pulse width is the narrowest pulse after which the cell still does the right thing "
              "within the same 10% push-out. Every run starts from the state that a history leaves: a "
              "flip-flop is clocked once, and a latch's setup and hold take the larger value of two "
              "histories, D at its level from time zero and D brought to it by an edge that ends "
              f"{1e9 * constraintsmod.HISTORY_SETTLE:g} ns before the run starts, about 0.5 ns before the "
              "closing edge. Each table is then bisected at the centre of every cell of its grid (at the "
              "middle of every interval, for a pulse width) and compared with bilinear interpolation. A cell "
              "whose centre errs by more than 3% and 1.2 ps is bisected at the middle of each side; a side "
              "that errs as much is added to the index along which it lies, and a cell none of whose sides "
              f"does is split in both slews. The new cells are checked in turn, {constraintsmod.CONSTRAINT_CHECKS} "
              f"checks at most, the last adding nothing. A table that still misses {ARC_BOUND_PCT:g}% or "
              f"{ARC_BOUND_PS:g} ps is left out. Each point's bisection starts from a "
              "bracket that its finished neighbours give, and between grid points from one that spans the "
              "value they predict and the straight line between them. Every bracket is halved until it is no "
              f"wider than {1e12 * constraintsmod.FINAL_WIDTH:g} ps or {100 * constraintsmod.FINAL_SHARE:g}% of "
              "its value, whichever is larger, and half that for a glitch or a pulse width.", "",
              "A cell is written at a corner only where release 2 (c) published it; where it did not, the "
              "cell's benches are not run.", ""]

    lines += ["## Libraries", "", "| Corner | Written | Left out | Arcs left out | Constraint tables left out | "
              "Kit leakage states left out | Grid points added to arcs | Grid points added to constraints |",
              "|---|---|---|---|---|---|---|---|"]
    for corner, summary in summaries.items():
        whole = [name for name in summary["left_out"] if "/" not in name]
        states_out = [name for name in summary["left_out"] if name.split("/")[1:2] == ["leakage"]]
        tables_out = [name for name in summary["left_out"] if name.count("/") == 3]
        arcs_out = [name for name in summary["left_out"] if name.count("/") == 2 and name not in states_out]
        added = sum(len(arc.get("added", [])) for parts in results[corner].values() for arc in parts["arcs"]["arcs"])
        constrained = sum(len(group.get("added", [])) for parts in results[corner].values()
                          for group in parts["constraints"]["constraints"])
        lines.append(f"| {corner} | {', '.join(summary['written'])} | {', '.join(whole) or 'none'} | "
                     f"{len(arcs_out)} | {len(tables_out)} | {len(states_out)} | {added} | {constrained} |")

    listed = [item for item in judged["checks"]["liberty"]["items"] if item["status"] != "pass"]
    lines += ["", f"signoff's liberty check, which reads each library with OpenSTA and Yosys and holds its pins, "
              f"conditions and cells to the other views, gave {', '.join(judged['checks']['liberty']['status'])}"
              + (". Its failed items:" if listed else ".")]
    if listed:
        lines += [""] + [f"- {item['name']}: {item['text']}" for item in listed]

    rows = [row for row in (arc_rows(item) for item in judged["checks"]["arcs"]["items"]) if row]
    rows = [row for row in rows if row["corner"] in corners]
    for row in rows:
        row["class"] = arc_class(results, row)
    unjudged = [corner for corner in corners if not any(row["corner"] == corner for row in rows)]
    if unjudged:
        raise LibraryError(f"signoff judged no delay or slew table at {', '.join(unjudged)}")
    lines += ["", "## signoff against ngspice", "",
              f"signoff re-simulates each delay and slew table at one grid point and at one point between grid "
              f"points, and holds it to {ARC_BOUND_PCT:g}% or {ARC_BOUND_PS:g} ps. The error is that of the "
              "table against the nearer end of ngspice's span over the side states, and the worst of each "
              "group is given. signoff's arcs check gave "
              f"{', '.join(judged['checks']['arcs']['status'])}.", "",
              "| Corner | Arc class | Items on grid points | Worst on grid points | Items between grid points | "
              "Worst between grid points | Items failed |", "|---|---|---|---|---|---|---|"]
    classes = list(dict.fromkeys(ARC_CLASSES.values()))
    for corner in corners:
        for name in classes:
            group = [row for row in rows if (row["corner"], row["class"]) == (corner, name)]
            if not group:
                continue
            grid = [row for row in group if not row["between"]]
            between = [row for row in group if row["between"]]
            lines.append(f"| {corner} | {name} | {len(grid)} | {_worst(grid)} | {len(between)} | {_worst(between)} | "
                         f"{sum(row['status'] != 'pass' for row in group)} |")
    plot_arc_errors(rows, cells, corners, plot)
    lines += ["", f"![signoff's delay and slew errors per cell]({plot.name})", ""]
    others = [item for item in judged["checks"]["arcs"]["items"]
              if not arc_rows(item) and _item_corner(item) in corners]
    failed = [item for item in others if item["status"] != "pass"]
    lines.append(f"Its constraint, capacitance, leakage and energy items: {len(others)}, of which {len(failed)} failed"
                 + (":" if failed else "."))
    if failed:
        lines += [""] + [f"- {item['name']}: {item['text']}" for item in failed]

    figures = judged["figures"]
    goals = {item["name"]: item for item in judged["goals"]}
    lines += ["", "## Against the kit's tables", "",
              f"signoff takes the median error of our delays and slews against the kit's tables of the same corner "
              f"(bound {PLAIN_MEDIAN_BOUND_PCT}%), and that of the constraints, which our goal bounds at "
              f"{CONSTRAINT_MEDIAN_BOUND_PCT}%. The kit ships no Liberty at sf and fs, so nothing is compared "
              "there.", "", "| Corner | Delays and slews | Constraints | Goal |", "|---|---|---|---|"]
    for corner in corners:
        if corner not in kitmod.LIBERTY_STEMS:
            lines.append(f"| {corner} | no kit table | no kit table | none |")
            continue
        plain = figures.get(f"kit_median_error_{corner}_plain_pct")
        constrained = figures.get(f"kit_median_error_{corner}_constraints_pct")
        if plain is None or constrained is None:
            raise LibraryError(f"signoff's reports have no kit median figures at {corner}")
        goal = goals.get(f"kit_median_error_{corner}_constraints_pct")
        lines.append(f"| {corner} | {plain:.2f}% | {constrained:.2f}% | "
                     f"{'not judged in this run' if goal is None else goal['status'] + ', ' + goal['text']} |")
    reference_items = [item for item in judged["checks"]["reference"]["items"] if item["name"].split("/")[0] in corners]
    if reference_items:
        lines += [""] + [f"- {item['name']}: {item['status']}, {item['text']}" for item in reference_items]

    lines += ["", "## Grid points and our check between them", "",
              "Each arc's tables share one grid, so a point asked for by one table is added to all of them. The "
              "last column is our own check between grid points.", "",
              "| Corner | Cell | Arc | Grid (slew x load) | Slews added | Loads added | Asked for by | "
              "Our worst error between points |", "|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        for cell, parts in results[corner].items():
            for arc in parts["arcs"]["arcs"]:
                slews, loads, asked = added_counts(arc)
                between = arc["between"]
                lines.append(f"| {corner} | {cell} | {_arc_name(arc)} | {len(arc['index_1'])} x {len(arc['index_2'])} "
                             f"| {slews} | {loads} | {', '.join(f'{table} {count}' for table, count in asked.items())} | "
                             f"{between['worst_pct']:.2f}% ({between['worst_ps']:.2f} ps), {_where(between['where'])} |")

    lines += ["", "## Constraint grid points and our check between them", "",
              "A constraint group's tables share one grid, so a point asked for by one table is added to both. "
              "Each table is bisected at the centre of every cell, and at the middle of each side of a cell "
              "whose centre errs by more than 3% and 1.2 ps (at the middle of every interval, for a pulse "
              "width), and compared with bilinear interpolation. The error given is the "
              "worst of the two tables, at the constrained pin's slew and then the related pin's.", "",
              "| Corner | Cell | Constraint | Grid | Constrained slews added | Related slews added | "
              "Asked for by | Our worst error between points | Result |", "|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        for cell, parts in results[corner].items():
            for group in parts["constraints"]["constraints"]:
                slews, related, asked = added_counts(group)
                verdicts = group["between"]
                worst = max(verdicts.values(), key=lambda verdict: verdict["share_of_bound"])
                grid = f"{len(group['index_1'])}" + (f" x {len(group['index_2'])}" if "index_2" in group else "")
                missed = [name for name, verdict in verdicts.items() if not verdict["passed"]]
                lines.append(f"| {corner} | {cell} | {_arc_name(group)} | {grid} | {slews} | {related} | "
                             f"{', '.join(f'{table} {count}' for table, count in asked.items()) or 'none'} | "
                             f"{worst['worst_pct']:.2f}% ({worst['worst_ps']:.2f} ps), {worst['where']['table']} at "
                             f"{_constraint_where(worst['where'])} | "
                             f"{'missed by ' + ', '.join(missed) if missed else 'passed'} |")

    lines += ["", "## Setup against release 2 (c)", "",
              "At the reference slews (18.6 ps on both pins) and 1 fF, each setup must lie above the metastable "
              "offset of release 2 (c) for the same data edge, and for a flip-flop within 2 ps of the offset at "
              "which the clock-to-Q of release 2 (c)'s own capturing runs, interpolated linearly in ln d, reaches "
              "the 10% push-out. For a flip-flop, release 2 (c)'s bench is also run afresh at our setup, and the "
              "last column gives its push-out there.", "",
              "| Corner | Cell | Data edge | Setup (ps) | Metastable offset (ps) | Offset from release 2 (c)'s runs "
              "(ps) | Difference (ps) | Result | Push-out of release 2 (c)'s bench at our setup |",
              "|---|---|---|---|---|---|---|---|---|"]
    for corner, summary in summaries.items():
        for check in summary["cross_checks"]:
            crossing = "" if check["crossing_offset"] is None else _ps(check["crossing_offset"])
            difference = "" if check["difference"] is None else f"{1e12 * check['difference']:+.2f}"
            push = "" if "push_out_at_setup" not in check else "no capture" if check["push_out_at_setup"] is None \
                else f"{100 * check['push_out_at_setup']:.2f}%"
            lines.append(f"| {corner} | {check['cell']} | {check['edge']} | {1e12 * check['setup']:.2f} | "
                         f"{_ps(check['meta'])} | {crossing} | {difference} | "
                         f"{'passed' if check['passed'] else 'missed'} | {push} |")

    lines += ["", "## Metastability attributes", "",
              "| Corner | Cell | Edge | tau (ps) | T0 (ps) | tau_s (ps) | K | t_high (ps) | K's growth a tau |",
              "|---|---|---|---|---|---|---|---|---|"]
    for corner, summary in summaries.items():
        for cell in summary["written"]:
            read = liberty.read_metastability(library_path(build, corner), cell)
            for edge in transient.EDGES:
                slave = (read["slave"] or {}).get(edge)
                extra = (f"{_ps(slave['tau_s'])} | {slave['k']:.4g} | {_ps(slave['t_high'])} | "
                         f"{100 * slave['k_growth']:+.2f}%") if slave else " | | | "
                quick = read["tau"] == read["edges"][edge]["tau"] and read["t0"] == read["edges"][edge]["t0"]
                lines.append(f"| {corner} | {cell} | {edge}{' (quick look)' if quick else ''} | "
                             f"{_ps(read['edges'][edge]['tau'])} | {_ps(read['edges'][edge]['t0'])} | {extra} |")

    lines += [""] + power_lines(results)
    lines += [""] + kit_power_lines(results)

    lines += ["", "## Left out", ""]
    for corner, summary in summaries.items():
        if summary["left_out"]:
            lines += [f"- {corner}, {name}: {'; '.join(reasons)}" for name, reasons in summary["left_out"].items()]
        else:
            lines.append(f"- {corner}: nothing")

    timings = {(summary.get("jobs"), summary.get("workers"), summary.get("wall"), summary.get("stage_wall"))
               for summary in summaries.values()}
    if len(timings) != 1 or None in next(iter(timings)):
        raise LibraryError("the summaries of the corners do not give one stage's jobs, workers and times; write "
                           "the libraries again with balancepoint liberty")
    jobs, workers, wall, stage_wall = next(iter(timings))
    lines += ["", "## Benches", "",
              f"The stage ran {jobs} bench{'' if jobs == 1 else 'es'} on {report.counted(workers, 'worker')}: "
              f"{wall / 60:.1f} minutes of benches, and {stage_wall / 60:.1f} minutes in all with the libraries "
              "written and the setup cross-checks' own runs. The CPU time is that of the bench's ngspice runs, and "
              "the wall time that of the job.",
              "", "| Corner | Cell | Delay and capacitance runs | CPU (s) | Wall (s) | Constraint runs | CPU (s) | "
              "Wall (s) | Power runs | CPU (s) | Wall (s) |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        for cell, parts in results[corner].items():
            figures = []
            for part in PARTS:
                if "cpu_seconds" not in parts[part]:
                    raise LibraryError(f"the {part} result of {cell} at {corner} has no CPU time; run its bench again")
                figures.append(f"{parts[part]['runs']} | {parts[part]['cpu_seconds']:.0f} | {parts[part]['seconds']:.0f}")
            lines.append(f"| {corner} | {cell} | {' | '.join(figures)} |")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path, plot
