"""Release 2 as a whole: which cell-corners are published, the table, and (a) and (b) against (c)."""

import json
import math
import statistics
from pathlib import Path

from . import handover as handmod
from . import netlist
from . import report
from . import transient
from . import unseen


# The deepest master runs at the slow corner, where tau is near twice its tt value, must run at
# least this long after the clock edge.
SLOW_CORNER = "ss"
SLOW_STOP = 4e-9


Release2Error = report.Release2Error
_read = report.read_result


def failure_path(build, corner, cell, part):
    return Path(build) / "release2c" / corner / f"{cell}.{part}.failed"


def _failure(build, corner, cell, part):
    path = failure_path(build, corner, cell, part)
    return path.read_text(encoding="utf-8").strip() if path.is_file() else None


def collect(build, cells, corners, unseen_run=True):
    """Every cell-corner's parts from the build folder. The release-2 (a)(b) result must be there;
    a missing or failed part of (c) is kept as the reason it is missing."""
    build = Path(build)
    seconds = report.load_release2_ab(build / "release2ab", cells, corners)
    entries = []
    for second in seconds:
        cell, corner = second["cell"], second["corner"]
        folder = build / "release2c" / corner
        entry = {"cell": cell, "corner": corner, "kind": netlist.CELLS[cell].kind, "second": second,
                 "master": None, "unseen": None, "handover": None, "missing": {}}
        path = folder / f"{cell}.json"
        if path.is_file():
            master = _read(path, "release-2 (c) result")
            report.check_release2c(master, cell, corner, path)
            entry["master"] = master
        else:
            entry["missing"]["master"] = _failure(build, corner, cell, "release2c") or "not run"
        path = folder / f"{cell}.unseen.json"
        if path.is_file():
            checked = _read(path, "unseen-offset result")
            report.check_unseen(checked, cell, corner, path)
            entry["unseen"] = checked
        else:
            entry["missing"]["unseen"] = (_failure(build, corner, cell, "unseen")
                                          or ("not run" if unseen_run else "left out of this run"))
        if entry["kind"] == "flip-flop":
            path = folder / f"{cell}.handover.json"
            if path.is_file():
                hand = _read(path, "handover result")
                report.check_handover(hand, cell, corner, path)
                entry["handover"] = hand
            else:
                entry["missing"]["handover"] = _failure(build, corner, cell, "handover") or "not run"
        entries.append(entry)
    return entries


def reasons(entry):
    """Why a cell-corner is left out: every missing or failed part, with its measured error. An
    empty list publishes it."""
    found = [f"{part}: {why}" for part, why in entry["missing"].items()]
    master, checked, hand = entry["master"], entry["unseen"], entry["handover"]
    if master is not None and entry["corner"] == SLOW_CORNER:
        latest = max(fitted["latest_stop"] for fitted in master["edges"].values()) - transient.CLOCK_50
        if not latest >= SLOW_STOP:
            found.append(f"the latest master run stops {1e9 * latest:.2f} ns after the clock, short of "
                         f"{1e9 * SLOW_STOP:g} ns at {SLOW_CORNER}")
    for edge in transient.EDGES:
        if master is not None and edge not in master.get("edges", {}):
            found.append(f"no master pair for {edge} data")
        if checked is not None:
            if edge not in checked:
                found.append(f"no unseen-offset check of {edge} data")
            elif not checked[edge]["worst_pct"] <= unseen.BOUND_PCT:
                found.append(f"unseen-offset error {checked[edge]['worst_pct']:.2f}% on {edge} data, "
                             f"over {unseen.BOUND_PCT:g}%")
        if hand is not None:
            if edge not in hand.get("edges", {}):
                found.append(f"no handover of {edge} data")
                continue
            judged = hand["edges"][edge]
            if not judged["k_spread"] <= handmod.K_AGREE:
                found.append(f"K differs by {100 * judged['k_spread']:.1f}% between the edge times on {edge} data, "
                             f"over {100 * handmod.K_AGREE:g}%")
            if not abs(judged["tau_s_error"]) <= handmod.TAU_S_AGREE:
                found.append(f"tau_s misses the slave's tau_b by {100 * judged['tau_s_error']:+.2f}% on {edge} data, "
                             f"over {100 * handmod.TAU_S_AGREE:g}%")
    return found


def _loop(second, name):
    for entry in second["loops"]:
        if entry["loop"] == name:
            return entry
    raise Release2Error(f"release-2 (a)(b) result of {second['cell']} at {second['corner']} has no {name} loop")


def rows(entry):
    """The table's rows of one cell-corner: each loop and data edge with tau_a, tau_b at the
    balance point and tau_c, all at the reference load where a load applies."""
    found = []
    master, hand, checked = entry["master"], entry["handover"], entry["unseen"]
    for edge in transient.EDGES:
        fitted = (master or {}).get("edges", {}).get(edge)
        judged = (hand or {}).get("edges", {}).get(edge)
        loop = _loop(entry["second"], "master")
        row = {"cell": entry["cell"], "corner": entry["corner"], "loop": "master", "edge": edge,
               "tau_a": loop["tau_a"]["tau"], "tau_b": loop["tau_b"]["reference"]["balance"],
               "tau_c": fitted["tau"] if fitted else None, "t0": fitted["t0"] if fitted else None,
               "unseen_pct": checked[edge]["worst_pct"] if checked and edge in checked else None,
               "tau_s": None, "k": None, "t_high": None}
        if judged:
            row.update({"tau_s": judged["tau_s"], "k": judged["k"], "t_high": judged["t_high"]})
        found.append(row)
        if entry["kind"] == "flip-flop":
            loop = _loop(entry["second"], "slave")
            found.append({**row, "loop": "slave", "tau_a": loop["tau_a"]["tau"],
                          "tau_b": loop["tau_b"]["reference"]["balance"],
                          "tau_c": judged["tau_s"] if judged else None, "t0": judged["t0_s"] if judged else None,
                          "unseen_pct": None})
    return found


def pair_timed(entries):
    """The data edges that Q could time, so that their slopes are compared, but whose master fit
    and unseen-offset check are both timed by the pair plus the master-to-Q delay, as (cell,
    corner, edge). The check times all its points one way, so one point whose clock-to-Q is not
    Q's own crossing shows that it took the pair."""
    found = []
    for entry in entries:
        for edge, fitted in ((entry["master"] or {}).get("edges") or {}).items():
            checked = (entry["unseen"] or {}).get(edge)
            if not (fitted.get("slopes") and fitted.get("timing") == "pair" and checked):
                continue
            try:
                # a list, so that every point is read and one without Q's entry fails
                by_pair = any([point["q"] is None or point["clock_to_q"] != point["q"]
                               for point in checked["points"]])
            except (KeyError, TypeError) as error:
                raise Release2Error(f"unseen-offset result of {entry['cell']} at {entry['corner']}, {edge} data, "
                                    f"is incomplete ({error!r})") from None
            if by_pair:
                found.append((entry["cell"], entry["corner"], edge))
    return found


def listing(edges):
    """(cell, corner, edge) triples as 'cell rise at tt, ss and fall at ss; cell2 ...', in the order given."""
    by_cell = {}
    for cell, corner, edge in edges:
        by_cell.setdefault(cell, {}).setdefault(edge, []).append(corner)
    return "; ".join(f"{cell} " + " and ".join(f"{edge} at {', '.join(corners)}" for edge, corners in by_edge.items())
                     for cell, by_edge in by_cell.items())


def error_pct(value, reference):
    if not (report._number(value) and report._number(reference) and reference > 0 and value > 0):
        raise Release2Error(f"tau {value!r} s against tau_c {reference!r} s")
    return 100 * (value - reference) / reference


def comparison(table):
    """Percentage errors of tau_a and tau_b against tau_c, by cell, over every row with tau_c."""
    by_cell = {}
    for row in table:
        if row["tau_c"] is None:
            continue
        by_cell.setdefault(row["cell"], []).append(
            {"corner": row["corner"], "loop": row["loop"], "edge": row["edge"],
             "a": error_pct(row["tau_a"], row["tau_c"]), "b": error_pct(row["tau_b"], row["tau_c"])})
    return by_cell


def summary(points):
    """Median and worst (largest magnitude, with its sign) of each method's errors."""
    if not points:
        raise Release2Error("no points to summarise")
    found = {"points": len(points)}
    for method in ("a", "b"):
        values = [point[method] for point in points]
        found[method] = {"median": statistics.median(values), "worst": max(values, key=abs)}
    return found


def plot_histograms(by_cell, cells, path):
    """One panel a cell: the errors of tau_a and of tau_b against tau_c, each panel titled with its
    cell and number of points."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    for cell in cells:
        if not by_cell.get(cell):
            raise Release2Error(f"no points for a histogram of {cell}: it has no published tau_c")
    columns = min(3, len(cells))
    rows_count = math.ceil(len(cells) / columns)
    figure, axes = plt.subplots(rows_count, columns, figsize=(4.2 * columns, 3.2 * rows_count), squeeze=False)
    values = [point[method] for cell in cells for point in by_cell[cell] for method in ("a", "b")]
    low, high = math.floor(min(values) / 5) * 5, math.ceil(max(values) / 5) * 5
    bins = [low + 2.5 * k for k in range(int((high - low) / 2.5) + 1)] if high > low else [low - 2.5, low + 2.5]
    for axis in axes.flat[len(cells):]:
        axis.set_visible(False)
    for axis, cell in zip(axes.flat, cells):
        points = by_cell[cell]
        axis.hist([point["a"] for point in points], bins=bins, alpha=0.6, label="tau_a (hand)")
        axis.hist([point["b"] for point in points], bins=bins, alpha=0.6, label="tau_b (balance point)")
        axis.axvline(0, color="black", linewidth=0.8)
        axis.set_title(f"{cell} ({len(points)} points)", fontsize=9)
        axis.set_xlabel("error against tau_c (%)", fontsize=8)
        axis.set_ylabel("points", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.legend(fontsize=7)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)
    plt.close(figure)


def _ps(value, digits=2):
    return "-" if value is None else f"{1e12 * value:.{digits}f}"


def _stop_rows(entries):
    """The latest stop of any master run at each corner, after the clock edge."""
    found = {}
    for entry in entries:
        if entry["master"] is None:
            continue
        for edge, fitted in entry["master"]["edges"].items():
            latest = fitted.get("latest_stop")
            if latest is not None:
                corner = entry["corner"]
                found[corner] = max(found.get(corner, 0.0), latest - transient.CLOCK_50)
    return found


def plot_fits(entries, path):
    """Clock-to-Q against ln d with the fitted line: a panel a published cell-corner, both edges."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    shown = [entry for entry in entries if entry["master"] is not None]
    if not shown:
        raise Release2Error("no master fit to plot")
    cells = list(dict.fromkeys(entry["cell"] for entry in shown))
    corners = list(dict.fromkeys(entry["corner"] for entry in shown))
    figure, axes = plt.subplots(len(cells), len(corners), figsize=(3.0 * len(corners), 2.4 * len(cells)),
                                squeeze=False)
    for axis in axes.flat:
        axis.set_visible(False)
    for entry in shown:
        axis = axes[cells.index(entry["cell"])][corners.index(entry["corner"])]
        axis.set_visible(True)
        for edge, fitted in entry["master"]["edges"].items():
            x = [math.log(distance) for distance, _ in fitted["points"]]
            axis.plot(x, [1e12 * value for _, value in fitted["points"]], "o", markersize=2, label=f"{edge} runs")
            axis.plot(x, [1e12 * (fitted["a"] - fitted["tau"] * value) for value in x], "-", linewidth=0.8)
        axis.set_title(f"{entry['cell']} {entry['corner']}", fontsize=7)
        axis.tick_params(labelsize=6)
        axis.legend(fontsize=5)
    figure.supxlabel("ln(d / 1 s)", fontsize=8)
    figure.supylabel("clock-to-Q (ps)", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=60)
    plt.close(figure)


def write(entries, path, command, wall, workers, fine_path=None, ab_report=Path("reports/release2_ab.md")):
    """reports/release2.md: the whole table, the cell-corners left out, the handover, the fine
    setting, and (a) and (b) against (c)."""
    if not entries:
        raise Release2Error("no release-2 result to report")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    histograms = path.with_name(path.stem + "_histograms.png")
    fits = path.with_name(path.stem + "_fits.png")
    table = [row for entry in entries for row in rows(entry)]
    left = {(entry["cell"], entry["corner"]): reasons(entry) for entry in entries}
    published = [entry for entry in entries if not left[(entry["cell"], entry["corner"])]]
    results = [entry["master"] or {"cell": entry["cell"], "corner": entry["corner"]} for entry in entries]
    lines = report._made_by("Release 2: tau and T0 three ways, and the handover into the slave loop", results,
                            command, None, None)
    if wall is not None:
        lines.append(f"The run took {wall / 60:.1f} minutes of wall time on {report.counted(workers, 'worker')}.")
    first = next((entry["master"] for entry in entries if entry["master"]), None)
    lines += ["", "Every run is on the kit's cell netlist, as a copy with the master storage nodes as extra ports "
              f"or, in the unseen-offset check, as it lies. {report.PRE_LAYOUT}", "",
              "tau_a is the hand estimate and tau_b the linearised cell at its balance point, from "
              f"release 2 (a)(b) at the same corner ({ab_report}). tau_c is fitted on transient "
              "bisections of each data edge (method (c)); a flip-flop's slave loop gets its tau_c, tau_s, from "
              "the handover bench. tau_b and tau_c are taken with 1 fF on every output; tau_a has no load term."]
    if first:
        lines.append("")
        lines.append(f"Every run but those of the fine-setting comparison uses a {1e12 * first['step']:g} ps step limit, reltol "
                     f"{first['reltol']:g}, {1e15 * first['load']:g} fF on every output and linear clock and data "
                     f"ramps of {1e12 * first['slew']:g} ps from 20% to 80% of VDD. The master bench holds the clock "
                     f"at its closed level to each run's stop time, bisects {first['halvings']} times from a "
                     f"{1e12 * first['bracket']:g} ps bracket placed by a pilot, and fits clock-to-Q = a - tau ln d "
                     "from the start of the regenerative region down to 1e4 final brackets. T0 = 2 exp(a / tau).")
    lines += ["", "The handover bench lets the clock fall back at t_high after the clock edge, where t_high is the "
              f"long-offset clock-to-Q plus {handmod.EDGE_TAUS[0]:g} and plus {handmod.EDGE_TAUS[1]:g} tau of the "
              "master fit of the same data edge. Its runs are classified on the slave pair and bisected from a "
              f"bracket {handmod.START_WINDOWS} master windows wide around the master's metastable offset; "
              f"{handmod.FILL_POINTS} runs at evenly spaced ln d, down to {handmod.DEEPEST_BRACKETS} final "
              "brackets, then fill the slave segment: the runs whose master had not resolved before the edge "
              "and whose slave pair resolves after it. They lie on the capturing side where Q times the slave, "
              "and on the failing side where Q with the slave at its saddle already sits at the new data's rail "
              "(falling data in the flip-flops), because only there does Q move. Clock-to-Q is the slave pair's "
              "80% crossing plus Q's lead on it at the deepest run. Each segment is fitted from the first run from "
              "which the slope "
              f"to its end lies within {100 * handmod.SLAVE_REGION:g}% of the deep slope, and the two benches of "
              "an edge share one tau_s with an intercept a_s each. T0_s = 2 exp((a_s - t_high) / tau_s) is the "
              "window just after the edge, and K = T0_s / W_m(t_high), where W_m(t_high) is the master's window "
              "measured on its own runs, where the master pair's 80% separation comes at t_high, so that "
              "W(t) = K W_m(t_high) exp(-(t - t_high) / tau_s). The handover section also gives K against the "
              "published pair, T0_s / (T0 exp(-t_high / tau)), which is the one to multiply by that pair. "
              f"K must agree at the two edge times within {100 * handmod.K_AGREE:g}%, and tau_s within "
              f"{100 * handmod.TAU_S_AGREE:g}% of tau_b of the slave loop at its saddle with 1 fF on every output.",
              "", k_trend(entries)]

    lines += ["", "## The table", "",
              "A cell is published at a corner only when both data edges have a master pair that passes the "
              f"unseen-offset check ({unseen.BOUND_PCT:g}% or 2 ps at the worst point) and, for a flip-flop, both "
              "data edges have a handover that passes its checks. The rows of a cell-corner left out are "
              "marked and listed below with the reason.", "",
              "| Cell | Corner | Loop | Edge | tau_a (ps) | tau_b (ps) | tau_c (ps) | T0 (ps) | Worst unseen (%) "
              "| tau_s (ps) | K | t_high (ps) | Published |",
              "|" + "---|" * 13]
    for row in table:
        key = (row["cell"], row["corner"])
        t_high = "-" if row["t_high"] is None else ", ".join(f"{1e12 * value:.0f}" for value in row["t_high"])
        lines.append(f"| {row['cell']} | {row['corner']} | {row['loop']} | {row['edge']} | {_ps(row['tau_a'])} "
                     f"| {_ps(row['tau_b'])} | {_ps(row['tau_c'])} "
                     f"| {'-' if row['t0'] is None else format(1e12 * row['t0'], '.4g')} "
                     f"| {'-' if row['unseen_pct'] is None else format(row['unseen_pct'], '.2f')} "
                     f"| {_ps(row['tau_s'])} | {'-' if row['k'] is None else format(row['k'], '.3g')} | {t_high} "
                     f"| {'no' if left[key] else 'yes'} |")

    timed = pair_timed(entries)
    if timed:
        lines += ["", f"For the {report.counted(len(timed), 'data edge')} that Q could time (The two timings "
                  "gives their slopes) but that the master fit and the unseen-offset check both time by the pair "
                  "plus the master-to-Q delay, because Q does not cross its level at every point "
                  f"({listing(timed)}), the worst unseen figure is that of the pair's timing, not of Q's own "
                  "crossing."]

    lines += ["", "## Left out", ""]
    missing = [(key, why) for key, why in left.items() if why]
    if not missing:
        lines.append(f"None: all {len(entries)} cell-corners are published.")
    else:
        lines.append(f"{len(missing)} of {len(entries)} cell-corners are left out whole:")
        lines.append("")
        lines += [f"* {cell} at {corner}: {'; '.join(why)}." for (cell, corner), why in missing]

    lines += ["", "## Range of tau_c over corners", "", "| Cell | Loop | Least tau_c (ps) | Greatest tau_c (ps) |",
              "|---|---|---|---|"]
    for cell in dict.fromkeys(row["cell"] for row in table):
        for loop in ("master", "slave"):
            values = [(row["tau_c"], row["corner"], row["edge"]) for row in table
                      if row["cell"] == cell and row["loop"] == loop and row["tau_c"] is not None]
            if values:
                least, greatest = min(values), max(values)
                lines.append(f"| {cell} | {loop} | {_ps(least[0])} ({least[1]}, {least[2]}) "
                             f"| {_ps(greatest[0])} ({greatest[1]}, {greatest[2]}) |")

    lines += ["", "## Master fits", "",
              "Timing is Q's last crossing of its level where Q can time the edge and crosses that level at "
              "every fitted point, otherwise the master pair's 80% separation plus the master-to-Q delay (R1 of "
              "doc/design_review.rst).", "",
              "| Cell | Corner | Edge | Timing | Points | d from (s) | d to (s) | Residual rms (ps) | Residual max (ps) "
              "| Long-offset clock-to-Q (ps) | Runs | Bisection (s) |", "|" + "---|" * 12]
    for entry in entries:
        for edge, fitted in ((entry["master"] or {}).get("edges") or {}).items():
            lines.append(f"| {entry['cell']} | {entry['corner']} | {edge} "
                         f"| {'Q' if fitted['timing'] == 'q' else 'pair + delay'} | {len(fitted['points'])} "
                         f"| {fitted['points'][0][0]:.3g} | {fitted['points'][-1][0]:.3g} "
                         f"| {1e12 * fitted['residual_rms']:.2f} | {1e12 * fitted['residual_max']:.2f} "
                         f"| {1e12 * fitted['long_clock_to_q']:.1f} | {fitted['runs']} | {fitted['seconds']:.0f} |")

    stops = _stop_rows(entries)
    if stops:
        lines += ["", "## Stop times", "", "The latest stop of any master run, counted from the clock edge's 50% "
                  "point. Each run's stop grows with the depth of its bracket from the pilot's slope.", "",
                  "| Corner | Latest stop (ns) |", "|---|---|"]
        lines += [f"| {corner} | {1e9 * value:.2f} |" for corner, value in stops.items()]

    lines += ["", "## Handover", "",
              "tau_s is fitted on both edge times of a data edge together; the deep slope is that of each bench's "
              "five deepest runs alone.", "",
              "| Cell | Corner | Edge | t_high (ps) | tau_s (ps) | Deep slope (ps) | K | K against the published pair "
              "| T0_s (s) | Fitted runs | Fill-in runs | K spread (%) | tau_b slave (ps) | tau_s error (%) |",
              "|" + "---|" * 14]
    for entry in entries:
        for edge, judged in ((entry["handover"] or {}).get("edges") or {}).items():
            for bench in judged["benches"]:
                lines.append(f"| {entry['cell']} | {entry['corner']} | {edge} | {1e12 * bench['t_high']:.0f} "
                             f"| {_ps(judged['tau_s'])} | {_ps(bench['deep_slope'])} | {bench['k']:.3g} "
                             f"| {bench['k_published_pair']:.3g} | {bench['t0_s']:.3g} | {len(bench['points'])} "
                             f"| {bench['fill']} | {100 * judged['k_spread']:.1f} | {_ps(judged['tau_b_slave'])} "
                             f"| {100 * judged['tau_s_error']:+.2f} |")

    lines += ["", "## Fine setting", ""]
    if fine_path is None:
        lines.append("The fine-setting comparison was not part of this run.")
    else:
        from . import characterise
        fine = _read(fine_path, "fine-setting result")
        production = next((entry["master"] for entry in entries
                           if (entry["cell"], entry["corner"]) == (fine["cell"], fine["corner"])), None)
        if production is None:
            raise Release2Error(f"the fine-setting result is for {fine['cell']} at {fine['corner']}, which this run "
                                "has no master result for")
        difference = characterise.fine_difference(fine, production)
        verdict = "within" if abs(difference) <= characterise.FINE_AGREE else "outside"
        lines.append(f"{fine['cell']} at {fine['corner']}, {fine['edge']} data, was bisected and fitted again at a "
                     f"{1e12 * fine['step']:g} ps step limit and reltol {fine['reltol']:g}, with its own pilot "
                     f"({fine['runs']} bisection runs, {fine['points']} fitted points, {fine['seconds'] / 60:.0f} "
                     f"minutes). tau is {_ps(fine['tau'])} ps there against {_ps(production['edges'][fine['edge']]['tau'])} "
                     f"ps at the production setting, a difference of {100 * difference:+.2f}%, {verdict} the "
                     f"{100 * characterise.FINE_AGREE:g}% bound. T0 is {1e12 * fine['t0']:.4g} ps against "
                     f"{1e12 * production['edges'][fine['edge']]['t0']:.4g} ps.")

    lines += ["", "## (a) and (b) against (c)", ""]
    by_cell = comparison([row for row in table if not left[(row["cell"], row["corner"])]])
    cells = [cell for cell in dict.fromkeys(row["cell"] for row in table) if by_cell.get(cell)]
    if not cells:
        lines.append("No cell-corner is published, so there is nothing to compare.")
    else:
        plot_histograms(by_cell, cells, histograms)
        lines += ["The error is 100 (tau_x - tau_c) / tau_c over the published cell-corners, each loop and data "
                  "edge. The worst is the error of largest magnitude, with its sign.", "",
                  f"![errors of tau_a and tau_b against tau_c]({histograms.name})", "",
                  "| Cell | Points | tau_a median (%) | tau_a worst (%) | tau_b median (%) | tau_b worst (%) |",
                  "|---|---|---|---|---|---|"]
        summaries = {cell: summary(by_cell[cell]) for cell in cells}
        for cell, found in summaries.items():
            lines.append(f"| {cell} | {found['points']} | {found['a']['median']:+.1f} | {found['a']['worst']:+.1f} "
                         f"| {found['b']['median']:+.1f} | {found['b']['worst']:+.1f} |")
        lines += ["", "The values the histograms are drawn from:", "",
                  "| Cell | Corner | Loop | Edge | tau_a error (%) | tau_b error (%) |", "|---|---|---|---|---|---|"]
        for cell in cells:
            for point in by_cell[cell]:
                lines.append(f"| {cell} | {point['corner']} | {point['loop']} | {point['edge']} | {point['a']:+.1f} "
                             f"| {point['b']:+.1f} |")
        lines += ["", *discussion(by_cell, summaries)]

    lines += ["", "## The two timings", "",
              "Where Q can time an edge (Q left at the saddle lies more than a tenth of VDD from the new data's "
              "rail), the slopes of Q's crossing and of the master pair's 80% separation against ln d are "
              "compared over the fitted region where both are defined.", "",
              "| Cell | Corner | Edge | Points | Slope of Q (ps) | Slope of the pair (ps) | Difference (%) |",
              "|---|---|---|---|---|---|---|"]
    for entry in entries:
        for edge, fitted in ((entry["master"] or {}).get("edges") or {}).items():
            slopes = fitted.get("slopes")
            if slopes:
                lines.append(f"| {entry['cell']} | {entry['corner']} | {edge} | {slopes['points']} "
                             f"| {_ps(slopes['q'])} | {_ps(slopes['pair'])} | {100 * slopes['difference']:+.2f} |")

    lines += ["", f"![clock-to-Q against ln d]({fits.name})"]
    plot_fits(entries, fits)
    path.write_text("\n".join(lines) + "\n")


def k_trend(entries):
    """K at the later edge time against K at the earlier one, counted over the data edges with a
    handover, and the rule that picks the edge time given."""
    later = {name: {"larger": 0, "smaller": 0, "equal": 0} for name in ("k", "k_published_pair")}
    crossed = 0
    for entry in entries:
        for edge, judged in ((entry["handover"] or {}).get("edges") or {}).items():
            if len(judged["benches"]) != 2:
                raise Release2Error(f"{entry['cell']} at {entry['corner']}, {edge} data: the handover has "
                                    f"{len(judged['benches'])} benches, not 2")
            early, late = sorted(judged["benches"], key=lambda bench: bench["t_high"])
            if not late["t_high"] > early["t_high"]:
                raise Release2Error(f"{entry['cell']} at {entry['corner']}, {edge} data: both benches have their "
                                    f"edge at {early['t_high']!r} s")
            for name, counts in later.items():
                if late[name] > early[name]:
                    counts["larger"] += 1
                elif late[name] < early[name]:
                    counts["smaller"] += 1
                else:
                    counts["equal"] += 1
            # the same choice as handover.judge makes
            chosen = max(judged["benches"], key=lambda bench: bench["k"])
            crossed += chosen["k_published_pair"] < max(bench["k_published_pair"] for bench in judged["benches"])
    counts = later["k"]
    total = sum(counts.values())
    if not total:
        return "No data edge of this run has a handover."
    tied = f", and equal on {counts['equal']}" if counts["equal"] else ""
    return (f"Of the {total} data edges with a handover at both edge times, K at the later edge time is larger "
            f"on {counts['larger']} and smaller on {counts['smaller']}{tied}. K against the published pair is "
            f"larger at the later edge time on {later['k_published_pair']['larger']} of them. The table gives T0_s and K of the edge time "
            "with the larger K, whichever that is, and the library takes K against the published pair and t_high "
            f"from that same bench. On {crossed} of the edges that bench has the smaller of the two K against "
            "the published pair. Where K is larger at the later edge time, a design whose high time is longer "
            "can see a larger K than the one given, and K beyond the later edge time is not measured "
            "(doc/design_review.rst, J2). Rows J3, J5 and J6 there are not fixed either.")


def discussion(by_cell, summaries):
    """A few sentences on where (a) and (b) miss, every number from the tables above them."""
    text = []
    for loop in ("master", "slave"):
        points = [point for values in by_cell.values() for point in values if point["loop"] == loop]
        if not points:
            continue
        for method, name in (("a", "tau_a"), ("b", "tau_b")):
            values = [point[method] for point in points]
            text.append(f"Over the {len(points)} {loop}-loop points, {name} lies from {min(values):+.1f}% to "
                        f"{max(values):+.1f}% of tau_c, {statistics.median(values):+.1f}% at the median.")
    short = all(point["a"] < 0 for values in by_cell.values() for point in values)
    if short:
        text.append("tau_a is short of tau_c at every point. It counts only the gm of the two data devices that "
                    "drive each storage node and that node's capacitance. The clocked switch stacked on each "
                    "feedback device degenerates its gm, and the output conductance and the coupling between the "
                    "two nodes are left out, so we expect the loop to be slower than tau_a says.")
    master_b = [point["b"] for values in by_cell.values() for point in values if point["loop"] == "master"]
    if master_b and statistics.median(master_b) > 0:
        text.append("tau_b of the master lies above tau_c at the median. We attribute that to the fit: tau_b is "
                    "the loop's small-signal time constant, which the deepest runs approach, while tau_c is fitted "
                    "from 0.1 ps of offset down, where clock-to-Q grows more slowly than in the deepest runs "
                    "(doc/design_review.rst, H7).")
    slave_b = [point["b"] for values in by_cell.values() for point in values if point["loop"] == "slave"]
    if slave_b:
        text.append("In the slave loop tau_c is tau_s from the handover bench, fitted only where the slope has "
                    "settled, and tau_s itself is held against tau_b at the slave's saddle within 2%.")
    return [" ".join(text)]
