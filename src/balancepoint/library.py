"""The Liberty stage: which cells are written at each corner, and the figures each one carries."""

import json
import math
from pathlib import Path

from . import arcs as arcsmod
from . import characterise
from . import constraints as constraintsmod
from . import devices
from . import liberty
from . import netlist
from . import power as powermod
from . import release2
from . import report
from . import transient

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
    its benches ran; an arc that misses its bound between grid points is left out by name."""
    written, left_out = [], {}
    for entry, reasons in _published(build, cells, corner):
        cell = entry["cell"]
        where = f"{cell} at {corner}"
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
        left_out.update(misses)
        left_out.update(leakage_left_out(results["power"], cell))
        written.append({"cell": cell, "kind": entry["kind"], "capacitance": results["arcs"]["capacitance"],
                        "arcs": kept, "constraints": results["constraints"]["constraints"],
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


def made_by(command):
    return f"Written by `{command}` at commit {report.commit()} from balancepoint's own ngspice runs."


# Report

SIGNOFF_REPORT = Path("build/signoff/ci/report.json")


def read_signoff(path):
    """signoff's verdict, its figures and the items of the checks that judge the library."""
    path = Path(path)
    if not path.is_file():
        raise LibraryError(f"signoff's report {path} is missing; run signoff on the library first")
    judged = _read(path, "signoff's report")
    try:
        checks = judged["checks"]
        found = {name: checks[name] for name in ("liberty", "arcs", "reference") if name in checks}
        missing = [name for name in ("liberty", "arcs", "reference") if name not in found]
        if missing:
            raise LibraryError(f"signoff's report {path} has no {', '.join(missing)} check")
        figures = {name: value["value"] if isinstance(value, dict) else value
                   for name, value in judged.get("figures", {}).items()}
        return {"verdict": judged["verdict"], "name": judged["name"], "version": judged.get("version"),
                "checks": found, "figures": figures, "goals": checks.get("goals")}
    except (KeyError, TypeError) as error:
        raise LibraryError(f"signoff's report {path} is incomplete ({error!r})") from None


def _ps(value):
    return f"{1e12 * value:.1f}"


def arc_rows(item):
    """One signoff item of a delay or slew table: its kind, arc, edge, whether it lies between grid
    points, the table's value, ngspice's span and the error against the nearer end of that span."""
    parts = item["name"].split("/")
    if len(parts) < 5 or parts[2] not in ("delay", "slew"):
        return None
    table, ngspice = item.get("table_ps"), item.get("ngspice_ps")
    if not isinstance(table, (int, float)) or not isinstance(ngspice, list) or not ngspice:
        raise LibraryError(f"signoff item {item['name']} has no table_ps and ngspice_ps")
    low, high = min(ngspice), max(ngspice)
    nearest = min(max(table, low), high)
    return {"cell": parts[0], "kind": parts[2], "arc": parts[3], "edge": parts[4],
            "between": len(parts) > 5 and parts[5] == "between", "table_ps": table, "low_ps": low,
            "high_ps": high, "error_ps": table - nearest, "error_pct": 100 * (table - nearest) / nearest,
            "status": item["status"]}


def _arc_name(arc):
    return f"{arc['related_pin']} to {arc['pin']} ({arc['timing_type']})"


def _where(where):
    return f"{where['table']} at {_ps(where['index_1'])} ps, {1e15 * where['index_2']:.1f} fF"


def power_lines(results):
    """The power bench of each written cell: its runs and CPU time, cell_leakage_power, and its own two
    checks, the DC operating point of one state and the largest gap of an energy to its second run."""
    lines = ["## Leakage and internal power", "",
             "Leakage is the mean power of every source, the supply and the inputs held high, in each state "
             f"that the kit lists, after {1e6 * powermod.LEAKAGE_LEAD:g} us in that state, and cell_leakage_power "
             "is their mean. An event's energy is VDD times the supply's charge over its window, less the "
             "supply's leakage and less C_load VDD^2 for each output that rises. Each bench checks one state "
             f"against a DC operating point ({powermod.LEAKAGE_CHECK_PCT:g}%) and one table entry at the largest "
             "load against a run with twice the window and tighter numerics "
             f"({powermod.ENERGY_CHECK_PCT:g}% or {1e15 * powermod.ENERGY_CHECK_J:g} fJ).", "",
             "| Cell | Runs | CPU (s) | cell_leakage_power (pW) | States | DC check | Second energy run |",
             "|---|---|---|---|---|---|---|"]
    for cell, power in results.items():
        try:
            dc = power["checks"]["leakage_dc"]
            worst = max(power["checks"]["energy_fine"], key=lambda entry: abs(entry["error_j"]))
            lines.append(f"| {cell} | {power['runs']} | {power['cpu_seconds']:.0f} | "
                         f"{1e12 * power['cell_leakage_power']:.1f} | {len(power['leakage'])} | "
                         f"{dc['error_pct']:+.2f}% in {dc['when']} | {1e15 * worst['error_j']:+.3f} fJ of "
                         f"{1e15 * worst['again']:.2f} fJ |")
        except (KeyError, TypeError, ValueError) as error:
            raise LibraryError(f"the power result of {cell} is incomplete ({error!r})") from None
    return lines


def write_report(build, corner, signoff_path, path, command):
    """reports/liberty.md: what the library holds, the grid points added, our own check between grid
    points, signoff's comparison with ngspice and with the kit, the setup against release 2 (c), and
    what was left out."""
    summary = _read(folder(build, corner) / "summary.json", "the Liberty stage's summary")
    judged = read_signoff(signoff_path)
    results = {cell: {part: _part(build, corner, cell, part)[0] for part in PARTS} for cell in summary["written"]}
    library_file = library_path(build, corner)
    made = list(dict.fromkeys(result["commit"] for parts in results.values() for result in parts.values()))
    release = [_read(Path(build) / "release2c" / corner / f"{cell}.json", "release-2 (c) result")
               for cell in summary["written"]]
    lines = [f"# Liberty: {', '.join(summary['written'])} at {corner}", "",
             f"Made by `{command}` at commit {report.commit()}. The library {library_file.name} was written by "
             f"`{summary['command']}` at commit {summary['commit']}, whose benches ran at commit "
             f"{', '.join(made)} and took {summary['wall']:.0f} s of wall time on {summary['workers']} workers. "
             f"Its metastability attributes come from release 2 (c) results made at commit "
             f"{', '.join(dict.fromkeys(entry.get('commit', 'unknown') for entry in release))}. signoff "
             f"{judged['version']} judged the library in the run `{judged['name']}` whose report is "
             f"{signoff_path}, and gave {judged['verdict']}.", ""]

    lines += ["## Method", "",
              "Every table comes from our own ngspice runs on the kit's cell netlist at the corner's supply "
              "and temperature. The header, its units, thresholds and operating conditions and the table "
              "templates are read from the kit's Liberty of the corner, and cell areas from the kit's LEF. "
              "Input edges are straight ramps whose 20% to 80% time is the index slew, delays run from 50% "
              "to 50%, output slews from 20% to 80%, and every output carries the point's load at once. A "
              "clear or preset arc takes the slowest of its side states (CLK and D each at 0 and 1) at every "
              "point. Input capacitance is the charge that each edge moves, over the swing, in every state of "
              "the other inputs; the Liberty gives the mean over states and the range.", "",
              "After the kit's 7x7 grid of input slew and load, a grid point is added in the middle of an "
              "interval where the quadratic through three neighbouring points predicts, or a simulated "
              "midpoint shows, more than 3% and 1.2 ps of interpolation error. Each arc is then simulated at "
              "the middle of every interval of one slew row and one load column and compared with bilinear "
              f"interpolation; an arc that misses {ARC_BOUND_PCT:g}% or {ARC_BOUND_PS:g} ps there is left out.",
              "",
              "Constraints are bisected on the kit's 4x4 index, one ngspice session a point, from the bracket "
              "that the neighbouring point found, with a fixed count of halvings and the measured push-out "
              "interpolated in the final bracket. Every output carries 1 fF. A flip-flop's setup and hold, and "
              "its recovery, are the offsets at which clock-to-Q is pushed out 10% over its long-offset value "
              "with the right value captured; removal and the latch's hold are the offsets at which Q shows a "
              "glitch larger than 10% of VDD; the latch's setup is a 10% push-out of D to Q. A minimum pulse "
              "width is the narrowest pulse after which the cell still does the right thing within the same "
              "10% push-out.", ""]

    lines += ["## Contents", "", "| Cell | Arc | Grid (slew x load) | Points added | Our worst error between points |",
              "|---|---|---|---|---|"]
    for cell, parts in results.items():
        for arc in parts["arcs"]["arcs"]:
            between = arc["between"]
            lines.append(f"| {cell} | {_arc_name(arc)} | {len(arc['index_1'])} x {len(arc['index_2'])} | "
                         f"{len(arc.get('added', []))} | {between['worst_pct']:.2f}% ({between['worst_ps']:.2f} ps), "
                         f"{_where(between['where'])} |")
    lines += ["", "| Cell | Constraint | Constrained pin | Related pin | Grid |", "|---|---|---|---|---|"]
    for cell, parts in results.items():
        for entry in parts["constraints"]["constraints"]:
            grid = f"{len(entry['index_1'])}" + (f" x {len(entry['index_2'])}" if entry.get("index_2") else "")
            lines.append(f"| {cell} | {entry['timing_type']} ({', '.join(entry['tables'])}) | {entry['pin']} | "
                         f"{entry['related_pin']} | {grid} |")
    lines += ["", "The benches' own run counts: " + "; ".join(
        f"{cell} {parts['arcs']['runs']} delay and capacitance runs in {parts['arcs']['seconds']:.0f} s, "
        f"{parts['constraints']['runs']} constraint runs in {parts['constraints']['seconds']:.0f} s"
        for cell, parts in results.items()) + "."]

    lines += ["", "## Grid points added", ""]
    added = [(cell, arc, point) for cell, parts in results.items() for arc in parts["arcs"]["arcs"]
             for point in arc.get("added", [])]
    if added:
        lines += ["| Cell | Arc | Axis | Value | Asked for by | Error that asked for it |", "|---|---|---|---|---|---|"]
        for cell, arc, point in added:
            value = f"{1e15 * point['value']:.2f} fF" if point["axis"] == "index_2" else f"{_ps(point['value'])} ps"
            if point.get("predicted_pct") is not None:
                why = f"{point['predicted_pct']:.2f}% predicted"
            else:
                why = f"{point['measured_pct']:.2f}% ({point['measured_ps']:.2f} ps) simulated"
            lines.append(f"| {cell} | {_arc_name(arc)} | {point['axis']} | {value} | {point['table']} of "
                         f"{point.get('pin', arc['pin'])} | {why} |")
    else:
        lines.append("No point was added.")

    arcs_items = judged["checks"]["arcs"].get("items", [])
    rows = [row for row in (arc_rows(item) for item in arcs_items) if row]
    lines += ["", "## signoff against ngspice", "",
              f"signoff's arcs check gave {judged['checks']['arcs']['status']}: "
              f"{sum(item['status'] == 'pass' for item in arcs_items)} of {len(arcs_items)} items passed. Its "
              "delay and slew items, each at one grid point and one point between grid points, with the error "
              "of the table against the nearer end of ngspice's span:", "",
              "| Cell | Arc | Edge | Kind | Point | Table (ps) | ngspice (ps) | Error | Result |",
              "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        span = f"{row['low_ps']:.1f}" if row["low_ps"] == row["high_ps"] else f"{row['low_ps']:.1f} to {row['high_ps']:.1f}"
        lines.append(f"| {row['cell']} | {row['arc']} | {row['edge']} | {row['kind']} | "
                     f"{'between' if row['between'] else 'grid'} | {row['table_ps']:.1f} | {span} | "
                     f"{row['error_pct']:+.2f}% ({row['error_ps']:+.2f} ps) | {row['status']} |")
    others = [item for item in arcs_items if not arc_rows(item)]
    if others:
        lines += ["", "Its constraint, capacitance, leakage and energy items:", ""]
        lines += [f"- {item['name']}: {item['status']}, {item['text']}" for item in others]

    lines += [""] + power_lines({cell: parts["power"] for cell, parts in results.items()})

    figures = judged["figures"]
    plain = figures.get(f"kit_median_error_{corner}_plain_pct")
    constrained = figures.get(f"kit_median_error_{corner}_constraints_pct")
    lines += ["", "## Against the kit's tables", ""]
    if plain is None or constrained is None:
        raise LibraryError(f"signoff's report {signoff_path} has no kit median figures at {corner}")
    reference_items = judged["checks"]["reference"].get("items", [])
    lines.append(f"signoff's median error against the kit's {corner} tables is {plain:.2f}% for delays and slews "
                 f"(bound 25%) and {constrained:.2f}% for the constraints (our goal, 25%). "
                 + " ".join(f"Its item {item['name']}: {item['text']}." for item in reference_items))

    lines += ["", "## Setup against release 2 (c)", "",
              "At the reference slews (18.6 ps on both pins) and 1 fF, each setup must lie above the metastable "
              "offset of release 2 (c) for the same data edge, and for the flip-flop within 2 ps of the offset at "
              "which the clock-to-Q of release 2 (c)'s own capturing runs, interpolated linearly in ln d, reaches "
              "the 10% push-out. For the flip-flop, release 2 (c)'s bench is also run afresh at our setup and at its "
              "bracket's capturing end, and the last column gives the push-out between the two.", "",
              "| Cell | Data edge | Setup (ps) | Metastable offset (ps) | Offset from release 2 (c)'s runs (ps) | "
              "Difference (ps) | Result | Push-out of release 2 (c)'s bench at our setup |",
              "|---|---|---|---|---|---|---|---|"]
    for check in summary["cross_checks"]:
        crossing = "" if check["crossing_offset"] is None else _ps(check["crossing_offset"])
        difference = "" if check["difference"] is None else f"{1e12 * check['difference']:+.2f}"
        push = "" if "push_out_at_setup" not in check else "no capture" if check["push_out_at_setup"] is None \
            else f"{100 * check['push_out_at_setup']:.2f}%"
        lines.append(f"| {check['cell']} | {check['edge']} | {1e12 * check['setup']:.2f} | {_ps(check['meta'])} | "
                     f"{crossing} | {difference} | {'passed' if check['passed'] else 'missed'} | {push} |")

    lines += ["", "## Metastability attributes", "",
              "| Cell | Edge | tau (ps) | T0 (ps) | tau_s (ps) | K | t_high (ps) | K's growth a tau |",
              "|---|---|---|---|---|---|---|---|"]
    for cell in summary["written"]:
        read = liberty.read_metastability(library_file, cell)
        for edge in transient.EDGES:
            slave = (read["slave"] or {}).get(edge)
            extra = (f"{_ps(slave['tau_s'])} | {slave['k']:.4g} | {_ps(slave['t_high'])} | "
                     f"{100 * slave['k_growth']:+.2f}%") if slave else " | | | "
            lines.append(f"| {cell} | {edge}{' (quick look)' if read['tau'] == read['edges'][edge]['tau'] and read['t0'] == read['edges'][edge]['t0'] else ''} | "
                         f"{_ps(read['edges'][edge]['tau'])} | {_ps(read['edges'][edge]['t0'])} | {extra} |")

    lines += ["", "## Left out", ""]
    if summary["left_out"]:
        lines += [f"- {name}: {'; '.join(reasons)}" for name, reasons in summary["left_out"].items()]
    else:
        lines.append("Nothing was left out.")
    Path(path).write_text("\n".join(lines) + "\n")
