"""reports/release1.md from the release-1 results in the build folder."""

import datetime
import json
import math
import subprocess
from pathlib import Path

import pandas

from . import characterise
from . import handmodel
from . import netlist
from . import unseen

# The first words of a report's method, on what the kit's cell netlist is and what that means for
# the figures; the README says the same.
PRE_LAYOUT = ("The kit's cell netlist is its schematic, which carries no layout parasitics, so every figure "
              "here is a pre-layout figure and does not hold for the laid-out cells. On them the flip-flops "
              "resolve more slowly and setup, hold and pin capacitances differ, so an MTBF from these figures "
              "is optimistic for a laid-out synchroniser. This was found in runs of the extracted cells made "
              "outside this project's benches. None of our runs simulates a laid-out cell, and no figure of one "
              "is given here.")


def _load_results(folder, cells, corners, what, stage, check):
    results = []
    for corner in corners:
        for cell in cells:
            path = Path(folder) / corner / f"{cell}.json"
            if not path.is_file():
                raise ValueError(f"{what} result {path} is missing; run {stage} for {cell} at {corner}")
            try:
                result = json.loads(path.read_text(encoding="utf-8"))
            except (json.JSONDecodeError, UnicodeDecodeError) as error:
                raise ValueError(f"{what} result {path} is garbled ({error})") from None
            check(result, cell, corner, path)
            results.append(result)
    return results


def _identity(result, cell, corner, path, what):
    if (result["cell"], result["corner"]) != (cell, corner):
        raise ValueError(f"{what} result {path} holds {result['cell']} at {result['corner']}")


def _number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def load(folder, cells, corners):
    return _load_results(folder, cells, corners, "release-1", "release1", check_result)


def check_result(result, cell, corner, path):
    """A result must be the cell and corner its file names, with every master device and finite figures."""
    try:
        _identity(result, cell, corner, path, "release-1")
        if not isinstance(result["netlist_sha256"], str):
            raise ValueError(f"release-1 result {path} names no netlist digest")
        for node in result["nodes"]:
            figures_of_node = result["node_capacitance"][node]
            if not _number(figures_of_node["summed"]):
                raise ValueError(f"release-1 result {path}: capacitance of {node} is {figures_of_node['summed']!r}")
        names = [row["device"] for row in result["devices"]]
        if not names or sorted(names) != sorted(result["master"]):
            raise ValueError(f"release-1 result {path} has devices {names} where the master latch has "
                             f"{result['master']}")
        figures = {"vbal": result["vbal"], "itie": result["itie"]}
        for row in result["devices"]:
            for key in ("gm_error_pct", "cgg_error_pct", "gm", "cgg"):
                figures[f"{row['device']} {key}"] = row[key]
        for name, value in figures.items():
            if not _number(value):
                raise ValueError(f"release-1 result {path}: {name} is {value!r}, not a number")
        characterise.worst(result["devices"])
    except (KeyError, TypeError) as error:
        raise ValueError(f"release-1 result {path} is incomplete ({error!r})") from None


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        # a run's own reports and libraries are not changes to what made them
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!reports",
                                ":!libraries"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"
    return head.stdout.strip() + (" with uncommitted changes" if dirty else "")


def _computed_at(results):
    """Where the results came from, when that is not the commit that writes the report."""
    made = list(dict.fromkeys(result.get("commit", "unknown") for result in results))
    if made == [commit()]:
        return []
    return [f"Its results were computed at commit {', '.join(made)}."]


def _f(value, scale, digits=3):
    return f"{value * scale:.{digits}g}"


def device_table(results):
    """Every master-latch device of every result, one row each."""
    rows = [{"cell": result["cell"], "corner": result["corner"], **row}
            for result in results for row in result["devices"]]
    if not rows:
        raise ValueError("no device rows to tabulate")
    return pandas.DataFrame(rows)


def plot_errors(results, path):
    """Hand-model gm and Cgg errors, a row of panels a cell, a bar a device and corner."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    table = device_table(results)
    cells = list(dict.fromkeys(table["cell"]))
    corners = list(dict.fromkeys(table["corner"]))
    colours = dict(zip(corners, ("tab:blue", "tab:red", "tab:green", "tab:orange", "tab:purple")))
    width = 0.8 / len(corners)
    figure, axes = pyplot.subplots(len(cells), 2, figsize=(11, 0.6 + 2.3 * len(cells)), squeeze=False)
    for row, cell in enumerate(cells):
        part = table[table["cell"] == cell]
        names = list(dict.fromkeys(part["device"]))
        for axis, (column, bound, label) in zip(axes[row], (("gm_error_pct", characterise.GM_BOUND_PCT, "gm"),
                                                            ("cgg_error_pct", characterise.CGG_BOUND_PCT, "Cgg"))):
            for k, corner in enumerate(corners):
                values = part[part["corner"] == corner].set_index("device")[column]
                offset = (k - (len(corners) - 1) / 2) * width
                axis.bar([i + offset for i in range(len(names))], [values.get(name, math.nan) for name in names],
                         width, color=colours.get(corner, "tab:grey"), label=corner)
            for level in (bound, -bound):
                axis.axhline(level, color="grey", linestyle="--", linewidth=0.8)
            axis.set_xticks(range(len(names)), names, fontsize=8)
            axis.set_ylabel(f"{label} error (%)", fontsize=8)
            axis.set_title(f"{cell}: {label}, {len(part)} points", fontsize=9)
    axes[0][1].legend(fontsize=7, ncol=len(corners), loc="upper right")
    figure.suptitle("Hand model against PSP at the balance-point bias (dashed: the bound)", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=72)
    pyplot.close(figure)


def counted(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def _made_by(title, results, command, wall, workers):
    """A report's title and the run that made it."""
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    cells = list(dict.fromkeys(result["cell"] for result in results))
    corners = list(dict.fromkeys(result["corner"] for result in results))
    lines = [f"# {title}", "",
             f"Made by `{command}` at commit {commit()}, {when}. It covers {len(results)} cell-corners: "
             f"{', '.join(cells)} at {', '.join(corners)}."]
    lines += _computed_at(results)
    if wall is not None:
        lines += [f"The run took {wall:.1f} s of wall time on {counted(workers, 'worker')}."]
    return lines


def _header(results, command, wall, workers):
    lines = _made_by("Release 1: balance point, device benches and hand model", results, command, wall, workers)
    lines += ["",
              "Each cell is held with its master loop closed (clock at its closed level, data low, reset "
              "inactive). The balance point ties the two master storage nodes through 0 V, and the saddle is "
              "the operating point without the tie, reached from a `.nodeset` of every net at its "
              "balance-point voltage. Every device of the master loop is then simulated alone at its "
              "balance-point bias."]
    return lines


def _balance(results):
    lines = ["", "## Balance and saddle points", "",
             "| Cell | Corner | Vbal (V) | Tie current (uA) | Saddle node A (V) | Saddle node B (V) | Distance (mV) | Outputs at the saddle (V) |",
             "|---|---|---|---|---|---|---|---|"]
    for result in results:
        a, b = result["nodes"]
        saddle = result["saddle"]
        outputs = ", ".join(f"{pin} {value:.3f}" for pin, value in saddle["outputs"].items())
        lines.append(f"| {result['cell']} | {result['corner']} | {result['vbal']:.4f} | {1e6 * result['itie']:.3f} "
                     f"| {a} {saddle[a]:.4f} | {b} {saddle[b]:.4f} | {1e3 * saddle['distance']:.2f} | {outputs} |")
    return lines


def _shared_master(results):
    rows = characterise.shared_master(results)
    lines = ["", "## The flip-flops' shared master", ""]
    if not rows:
        return lines + ["Fewer than two flip-flops ran at every corner, so their balance points are not compared."]
    limit = characterise.SHARED_MASTER_MV
    lines += [f"The flip-flops share one master latch, so their balance voltages must agree within {limit:g} mV "
              "at each corner. The last column is the capacitance of the storage node that carries the slave's "
              "input through the open transmission gate, which is where each flip-flop's slave and output "
              "stage load the master.", "",
              "| Corner | Flip-flops | Lowest Vbal (V) | Highest Vbal (V) | Spread (uV) | Slave-side node (fF) |",
              "|---|---|---|---|---|---|"]
    by_key = {(result["cell"], result["corner"]): result for result in results}
    spans = []
    for row in rows:
        loads = {}
        for cell in row["cells"]:
            result = by_key[(cell, row["corner"])]
            node = result["nodes"][1]
            loads[cell] = (node, result["node_capacitance"][node]["summed"])
        light = min(loads, key=lambda cell: loads[cell][1])
        heavy = max(loads, key=lambda cell: loads[cell][1])
        spans.append((row, loads[light], loads[heavy], light, heavy))
        lines.append(f"| {row['corner']} | {len(row['cells'])} | {row['low'][1]:.7f} ({row['low'][0]}) "
                     f"| {row['high'][1]:.7f} ({row['high'][0]}) | {1e6 * row['spread']:.1f} "
                     f"| {loads[light][0]} {_f(loads[light][1], 1e15)} ({light}) to {_f(loads[heavy][1], 1e15)} ({heavy}) |")

    widest = max(row["spread"] for row in rows)
    lines += ["", f"The widest spread is {1e6 * widest:.1f} uV, within the {limit:g} mV bound."]
    row, light_load, heavy_load, light, heavy = max(spans, key=lambda span: span[2][1] - span[1][1])
    if widest == 0:
        moved = "The slave's load does not move the balance point to the 0.1 uV to which ngspice prints it"
    else:
        moved = f"The slave's load moves the balance point by at most {1e6 * widest:.1f} uV"
    if heavy_load[1] > light_load[1]:
        moved += (f", although it takes the slave-side node from {_f(light_load[1], 1e15)} fF in {light} "
                  f"to {_f(heavy_load[1], 1e15)} fF in {heavy} at {row['corner']}")
    lines += [f"{moved}. At DC the slave's input is gates and the drains of its own off feedback switches, "
              "so its load reaches the operating point only through leakage. It acts on the dynamics instead, "
              "which release 2 measures as tau."]
    return lines


def _node_capacitance(results):
    lines = ["", "## Storage-node capacitance", "",
             "The capacitance of each storage node is summed from the devices' own operating-point "
             "figures (intrinsic terms, overlaps and junctions), with the nets that a closed switch joins "
             "to it. Each device's figures go on the ends that PSP takes as drain and source, the end at "
             "the higher potential being an nMOS drain, whatever order the netlist names them in. The second simulation forces every other net at its balance-point voltage and reads "
             f"Im(I)/(omega V) at {characterise.devices.AC_FREQUENCY / 1e6:g} MHz. The check fails a run "
             f"beyond {characterise.NODE_CHECK_PCT:g}%.", "",
             "| Cell | Corner | Node | Nets | Summed (fF) | AC (fF) | Difference (%) |", "|---|---|---|---|---|---|---|"]
    for result in results:
        for node, entry in result["node_capacitance"].items():
            lines.append(f"| {result['cell']} | {result['corner']} | {node} | {' '.join(entry['group'])} "
                         f"| {_f(entry['summed'], 1e15)} | {_f(entry['ac'], 1e15)} | {entry['error_pct']:.2f} |")
    return lines


def _references(results):
    """The reference fits of each corner, taken from the first result at that corner."""
    seen = {}
    for result in results:
        seen.setdefault(result["corner"], result["reference"])
    return seen


def _device_figures(result):
    """The master-latch devices' biases and figures, without their names, to 0.1%."""
    return sorted(tuple(float(f"{row[key]:.3g}") for key in ("vgs", "vds", "vsb", "gm", "cgg"))
                  for row in result["devices"])


def _same_devices_as_first(results):
    """A sentence for the report where the other flip-flops at tt repeat sg13g2_dfrbp_1's devices."""
    at_tt = {result["cell"]: result for result in results if result["corner"] == "tt"}
    first = at_tt.get("sg13g2_dfrbp_1")
    others = [cell for cell, result in at_tt.items()
              if cell != "sg13g2_dfrbp_1" and netlist.CELLS[cell].kind == "flip-flop"]
    if first is None or not others:
        return ""
    same = [cell for cell in others if _device_figures(at_tt[cell]) == _device_figures(first)]
    if same != others:
        return ""
    return (" At tt the other flip-flops add no new test, because their master-latch devices give the "
            "figures of sg13g2_dfrbp_1 (the device table below).")


def _hand_model(results):
    lines = ["", "## Hand model", "",
             f"The bound is {characterise.GM_BOUND_PCT:g}% for gm and {characterise.CGG_BOUND_PCT:g}% for Cgg, "
             "the figures we started from. We keep them because tau_a = C/(gm_n + gm_p) inherits the gm error "
             "one for one, and a hand estimate of tau that is off by more than a fifth no longer tells the "
             "designer which cell is faster. The model is the square law with body effect, channel-length "
             "modulation, mobility degradation and velocity saturation (VDSAT = kappa (VGS - Vt), with "
             "Idsat (2 - x) x below it, x = VDS/VDSAT), fitted on one reference device of each type "
             f"(W {characterise.devices.REFERENCE_WIDTH['n']} nMOS, W {characterise.devices.REFERENCE_WIDTH['p']} pMOS, "
             f"L {characterise.devices.REFERENCE_LENGTH}) biased at Vgs = Vds = VDD/2. Its gate, linear-region, "
             "drain and body sweeps (the body to VDD/2 of reverse bias) are fitted above "
             f"{100 * characterise.STRONG_INVERSION:g}% of the largest current, where a square law can hold. "
             "The reference device is simulated on its own, so no cell device is fitted at its own bias, but "
             "the forward inverters of sg13g2_dfrbp_1 (XN8, XP8) share its size and lie within 10 mV of its "
             "bias at tt.", "",
             "The velocity-saturation term and the body sweep to VDD/2 were added after the first run of "
             "sg13g2_dfrbp_1 and sg13g2_dlhq_1 at tt, which gave gm errors up to 33% (XN6) with neither. The "
             "model has not changed since, and the corners ss, ff, sf and fs were first run after that change, "
             "so they test it on biases it was not shaped on." + _same_devices_as_first(results), "",
             "| Corner | Type | k' (uA/V^2) | Vt0 (V) | gamma (V^0.5) | lambda (1/V) | theta (1/V) | kappa | Cox (fF/um^2) | Cov (fF/um) | Current fit rms (%) |",
             "|" + "---|" * 11]
    for corner, reference in _references(results).items():
        for kind, entry in reference.items():
            params = entry["params"]
            lines.append(f"| {corner} | {kind}MOS | {_f(params['kp'], 1e6)} | {params['vt0']:.3f} "
                         f"| {params['gamma']:.3f} | {params['lam']:.3f} | {params['theta']:.3f} | {params['kappa']:.3f} "
                         f"| {_f(params['cox'], 1e3)} | {_f(params['cov'], 1e9)} | {100 * params['residual']:.1f} |")

    lines += ["", "The model's equations follow \"Semiconductor Devices and Models\" (sections \"Small Signal Model of "
              "MOSFETs in Saturation\" and \"Mobility Degradation\") with the linear region of \"CMOS VLSI Design, "
              "Lecture 02 (MOS transistor theory)\". Its tests work the document's NMOS example (\"Example—Small Signal "
              "Model\") and differ from the document in two places, because the document's printed values do not "
              "follow from its own inputs:", "",
              "| Quantity | Printed | Recomputed from the printed inputs | Cause |", "|---|---|---|---|",
              "| Cdb | 1.85 fF | 0.78 fF | junction law with Cdb0 = 1.125 fF, VDB = 0.75 V, psi0 = 0.69 V |",
              "| rds | 22.2 kOhm | 4.50 kOhm | 1/(lambda IDS) with lambda = 2.22 1/V and IDS = 100 uA; 22.2 kOhm belongs to lambda = 0.45 1/V |"]
    return lines


def _junction(results):
    lines = ["", "## Drain junction", "",
             "The junction law Cj = Cj0/(1 + V/phi)^m of \"Semiconductor Devices and Models\" (section \"Junction "
             "Capacitance\") is fitted to PSP's drain junction capacitance cjd of each reference device, swept over "
             "seven reverse biases from 0 to VDD. \"F5: Models for estimating R, C and L in CMOS processes\" "
             "(translated title, the slides on depletion capacitance) averages such a junction over a logic swing "
             "as K Cj0, and gives K for m = 1/2 (abrupt) and m = 1/3 (graded). We evaluate its K at the fitted m and "
             "at both of the document's exponents, with the fitted Cj0 and phi, over 0 to VDD of reverse bias. "
             "The measured average is a second simulation: the drain of the reference device, its channel off, is "
             f"ramped across the same swing in {1e12 * characterise.devices.JUNCTION_RAMP:g} ps, and the charge "
             "delivered by the bulk is divided by VDD. That charge also carries PSP's small intrinsic drain-bulk "
             "term, which the junction law leaves out, so the law reads slightly low against it. A run fails when "
             f"K at the fitted m misses the measured average by more than {characterise.JUNCTION_CHECK_PCT:g}%.", "",
             "| Corner | Type | Cj0 (fF) | phi (V) | m | Fit rms (%) | K at m | K 1/3 | K 1/2 | K Cj0 at m (fF) | Measured average (fF) | Error at m (%) | Error with K 1/3 (%) | Error with K 1/2 (%) |",
             "|" + "---|" * 14]
    for corner, reference in _references(results).items():
        for kind, entry in reference.items():
            law = entry["junction"]
            lines.append(f"| {corner} | {kind}MOS | {_f(law['cj0'], 1e15)} | {law['phi']:.3f} | {law['m']:.3f} "
                         f"| {100 * law['residual']:.3f} | {law['k_fitted']:.4f} | {law['k_third']:.4f} "
                         f"| {law['k_half']:.4f} | {_f(law['cav_fitted'], 1e15, 4)} | {_f(law['cav_measured'], 1e15, 4)} "
                         f"| {law['error_fitted_pct']:.2f} | {law['error_third_pct']:.2f} | {law['error_half_pct']:.2f} |")
    return lines


def _devices(results):
    lines = ["", "## Master-latch devices", "",
             "Measured figures are PSP's operating point at the balance-point bias, with Cgg = cgg + cgsol + cgdol, "
             "Cgs = cgs + cgsol, Cgd = cgd + cgdol and Cdb the drain junction cjd. Each figure is checked in the "
             "same session by a second simulation, which fails the run when it disagrees: gm and gds against "
             f"central differences of Id (within {characterise.GM_CHECK_PCT:g}%), Cgg, Cgs and Cgd against the AC gate "
             "current with AC on the gate, source or drain, and the drain junction against the AC drain current "
             f"with AC on the bulk, which also carries PSP's small intrinsic drain-bulk term (within "
             f"{characterise.CAPACITANCE_CHECK_PCT:g}%).", "",
             "| Cell | Corner | Device | Region | Vgs (V) | Vds (V) | Vsb (V) | gm (uA/V) | gm by difference | gds (uA/V) "
             "| Cgs (fF) | Cgd (fF) | Cgg (fF) | Cgg by AC | Cdb (fF) | gm hand | gm error (%) | Cgg hand | Cgg error (%) |",
             "|" + "---|" * 19]
    for result in results:
        for row in result["devices"]:
            lines.append(
                f"| {result['cell']} | {result['corner']} | {row['device']} | {row['region']} | {row['vgs']:.3f} "
                f"| {row['vds']:.3f} | {row['vsb']:.3f} | {_f(row['gm'], 1e6)} | {_f(row['gm_fd'], 1e6)} "
                f"| {_f(row['gds'], 1e6)} | {_f(row['cgs'], 1e15)} | {_f(row['cgd'], 1e15)} | {_f(row['cgg'], 1e15)} "
                f"| {_f(row['cgg_ac'], 1e15)} | {_f(row['cdb'], 1e15)} | {_f(row['gm_hand'], 1e6)} "
                f"| {row['gm_error_pct']:.1f} | {_f(row['cgg_hand'], 1e15)} | {row['cgg_error_pct']:.1f} |")
    return lines


def _worst(results, plot):
    lines = ["", "## Worst errors and misses", "",
             "Each cell's worst error over the corners of this run:", "",
             "| Cell | Worst gm error (%) | Device and corner | Worst Cgg error (%) | Device and corner |",
             "|---|---|---|---|---|"]
    for cell in dict.fromkeys(result["cell"] for result in results):
        own = [result for result in results if result["cell"] == cell]
        cells = []
        for figure in ("gm", "cgg"):
            result = max(own, key=lambda entry: abs(entry["worst"][figure]["error_pct"]))
            worst = result["worst"][figure]
            cells += [f"{worst['error_pct']:.1f}", f"{worst['device']} at {result['corner']}"]
        lines.append(f"| {cell} | " + " | ".join(cells) + " |")

    lines += ["", "| Cell | Corner | Worst gm error (%) | Device | Worst Cgg error (%) | Device |", "|---|---|---|---|---|---|"]
    for result in results:
        worst = result["worst"]
        lines.append(f"| {result['cell']} | {result['corner']} | {worst['gm']['error_pct']:.1f} | {worst['gm']['device']} "
                     f"| {worst['cgg']['error_pct']:.1f} | {worst['cgg']['device']} |")

    found = [(result, miss) for result in results for miss in characterise.misses(result)]
    lines += [""]
    if found:
        counts = {}
        for result, _ in found:
            counts[result["corner"]] = counts.get(result["corner"], 0) + 1
        lines += [f"{len(found)} figures miss the bound ("
                  + ", ".join(f"{count} at {corner}" for corner, count in counts.items())
                  + "). The overdrive below is Vgs less the model's own threshold at the device's Vsb. A square "
                  "law is weakest near threshold, where moderate inversion begins, and deep in the linear "
                  "region, where gm is a small difference of large terms. signoff judges the same worst errors "
                  "on the kit's own netlist (signoff/library.toml), and the cells that miss there stand in "
                  "signoff/pending with their errors.", "",
                  "| Cell | Corner | Device | Region | Vgs (V) | Vds (V) | Vsb (V) | Overdrive (V) | Figure | Error (%) | Bound (%) |",
                  "|---|---|---|---|---|---|---|---|---|---|---|"]
        rows = {(result["cell"], result["corner"], row["device"]): row
                for result in results for row in result["devices"]}
        for result, (device, figure, error, bound) in found:
            row = rows[(result["cell"], result["corner"], device)]
            params = result["reference"][row["kind"]]["params"]
            overdrive = row["vgs"] - float(handmodel._threshold(params["vt0"], params["gamma"],
                                                                 params["two_phi_f"], row["vsb"]))
            lines.append(f"| {result['cell']} | {result['corner']} | {device} | {row['region']} | {row['vgs']:.3f} "
                         f"| {row['vds']:.3f} | {row['vsb']:.3f} | {overdrive:.3f} | {figure} | {error:.1f} | {bound:g} |")
    else:
        lines.append("Every device meets the bound.")
    lines += ["", f"![hand-model errors per cell]({plot.name})"]
    return lines


def write(results, path, command, wall, workers):
    if not results:
        raise ValueError("no release-1 result to report")
    characterise.check_shared_master(characterise.shared_master(results))
    path = Path(path)
    plot = path.with_name(path.stem + "_errors.png")
    lines = (_header(results, command, wall, workers) + _balance(results) + _shared_master(results)
             + _node_capacitance(results) + _hand_model(results) + _junction(results) + _devices(results)
             + _worst(results, plot))
    path.parent.mkdir(parents=True, exist_ok=True)
    plot_errors(results, plot)
    path.write_text("\n".join(lines) + "\n")


def two_phase_factor(tau_master, tau_slave, period, resolve):
    """How many times a master-only exponent overstates MTBF when the slave resolves after the
    falling edge of a 50% clock."""
    high = period / 2
    master_only = resolve / tau_master
    two_phase = high / tau_master + (resolve - high) / tau_slave
    return math.exp(master_only - two_phase)


def write_loops(rows, path, command, corner):
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = ["# Regeneration of the master and slave loops", "",
             f"Made by `{command}` at commit {commit()}, {when}.", "",
             "Each loop is held closed (the master with the clock at its closed level, a flip-flop's slave "
             "with the clock at the other level), its balance point and saddle are found as in release 1, and "
             "the loop is released from the saddle with 0.2 mV of imbalance. The time constant is the time "
             "the separation of the two storage nodes takes to grow from 5 mV to 50 mV, divided by ln 10. "
             "This is the linear growth around the saddle, not one of the three tau methods of release 2.", "",
             "| Cell | Loop | Load on each output | Nodes | Vbal (V) | Saddle (V) | tau (ps) |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['cell']} | {row['loop']} | {row['load'] or 'none'} | {' '.join(row['nodes'])} "
                     f"| {row['vbal']:.4f} | {row['saddle'][0]:.4f}, {row['saddle'][1]:.4f} | {1e12 * row['tau']:.2f} |")
    pairs = {}
    for row in rows:
        if row["load"] is None:
            pairs.setdefault(row["cell"], {})[row["loop"]] = row["tau"]
    flip_flops = [(cell, taus) for cell, taus in pairs.items() if "slave" in taus]
    if flip_flops:
        lines += ["", f"With a 5 ns clock at 50% duty and t_resolve = 4.9 ns at {corner}, a master-only exponent "
                  "overstates the MTBF of each flip-flop by the factor below against "
                  "t_high/tau_master + (t_resolve - t_high)/tau_slave.", "",
                  "| Cell | tau master (ps) | tau slave (ps) | MTBF overstated by |", "|---|---|---|---|"]
        for cell, taus in flip_flops:
            factor = two_phase_factor(taus["master"], taus["slave"], 5e-9, 4.9e-9)
            lines.append(f"| {cell} | {1e12 * taus['master']:.1f} | {1e12 * taus['slave']:.1f} | {factor:.3g} |")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


# Release 2 (a) and (b)

def load_release2_ab(folder, cells, corners):
    return _load_results(folder, cells, corners, "release-2 (a)(b)", "release2ab", check_release2_ab)


def check_release2_ab(result, cell, corner, path):
    """Every loop of the cell, each with tau_a, tau_b at both loads and points, and the growth."""
    try:
        _identity(result, cell, corner, path, "release-2 (a)(b)")
        loops = [entry["loop"] for entry in result["loops"]]
        expected = [loop for loop, _ in characterise.loops_of(cell)]
        if loops != expected:
            raise ValueError(f"release-2 (a)(b) result {path} has loops {loops}, not {expected}")
        loads = dict(characterise.taumod.LOADS)
        if result["loads"] != loads:
            raise ValueError(f"release-2 (a)(b) result {path} was made at loads {result['loads']}, not {loads}")
        for entry in result["loops"]:
            figures = {"tau_a": entry["tau_a"]["tau"], "vbal": entry["vbal"]}
            for node in entry["nodes"]:
                figures[f"saddle {node}"] = entry["saddle"][node]
                for key in ("tau", "capacitance", "gm"):
                    figures[f"tau_a {node} {key}"] = entry["tau_a"]["nodes"][node][key]
                if not entry["tau_a"]["nodes"][node]["drivers"]:
                    raise ValueError(f"release-2 (a)(b) result {path}: {entry['loop']} node {node} has no drivers")
            for label, _ in characterise.taumod.LOADS:
                figures[f"tau_b {label} balance"] = entry["tau_b"][label]["balance"]
                figures[f"tau_b {label} saddle"] = entry["tau_b"][label]["saddle"]
                figures[f"growth {label}"] = entry["growth"][label]["tau"]
                figures[f"growth error {label}"] = entry["growth"][label]["error_pct"]
            for name, value in figures.items():
                if not _number(value):
                    raise ValueError(f"release-2 (a)(b) result {path}: {entry['loop']} {name} is {value!r}, not a number")
    except (KeyError, TypeError) as error:
        raise ValueError(f"release-2 (a)(b) result {path} is incomplete ({error!r})") from None


def _ps(seconds):
    return f"{1e12 * seconds:.2f}"


def _loop_rows(results):
    for result in results:
        for entry in result["loops"]:
            yield result, entry


def plot_tau(results, path):
    """tau_a and tau_b against corner, a panel a cell."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    cells = list(dict.fromkeys(result["cell"] for result in results))
    corners = list(dict.fromkeys(result["corner"] for result in results))
    columns = min(3, len(cells))
    rows = math.ceil(len(cells) / columns)
    figure, axes = pyplot.subplots(rows, columns, figsize=(4.2 * columns, 0.6 + 3.0 * rows), squeeze=False)
    styles = {"master": "tab:blue", "slave": "tab:red"}
    for k, cell in enumerate(cells):
        axis = axes[k // columns][k % columns]
        points = 0
        for loop, colour in styles.items():
            entries = {result["corner"]: entry for result, entry in _loop_rows(results)
                       if result["cell"] == cell and entry["loop"] == loop}
            if not entries:
                continue
            x = [corners.index(corner) for corner in entries]
            for label, key, marker in (("tau_a", None, "o"), ("tau_b, balance, open", "open", "s"),
                                       ("tau_b, balance, reference load", "reference", "^")):
                if key is None:
                    values = [1e12 * entry["tau_a"]["tau"] for entry in entries.values()]
                    line = "--"
                else:
                    values = [1e12 * entry["tau_b"][key]["balance"] for entry in entries.values()]
                    line = "-"
                points += len(values)
                axis.plot(x, values, line, marker=marker, color=colour, label=f"{loop} {label}", markersize=4)
        axis.set_xticks(range(len(corners)), corners, fontsize=8)
        axis.set_ylabel("tau (ps)", fontsize=8)
        axis.set_title(f"{cell}, {points} points", fontsize=9)
        axis.legend(fontsize=6)
    for k in range(len(cells), rows * columns):
        axes[k // columns][k % columns].set_visible(False)
    figure.suptitle("Regeneration time constant by hand estimate (a) and linearised cell (b)", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=72)
    pyplot.close(figure)


def _ratio_span(values):
    # adding 0.0 turns a rounded -0.0 into 0.0
    low, high = (round(100 * (value - 1), 1) + 0.0 for value in (min(values), max(values)))
    return f"{low:+.1f}% to {high:+.1f}%"


def _rank_order(results):
    """Corners at which tau_a ranks the cells' master loops otherwise than tau_b."""
    by_corner = {}
    for result, entry in _loop_rows(results):
        if entry["loop"] == "master":
            by_corner.setdefault(result["corner"], []).append((result["cell"], entry))
    swapped = []
    for corner, entries in by_corner.items():
        for first, one in entries:
            for second, other in entries:
                hand = one["tau_a"]["tau"] - other["tau_a"]["tau"]
                linear = one["tau_b"]["open"]["balance"] - other["tau_b"]["open"]["balance"]
                if hand < 0 < linear:
                    swapped.append((corner, first, second, one, other))
    if not swapped:
        return ["- tau_a ranks the master loops of the cells in the order of tau_b at every corner of this run."]
    corner, first, second, one, other = max(
        swapped, key=lambda case: case[4]["tau_a"]["tau"] / case[3]["tau_a"]["tau"])
    corners = list(dict.fromkeys(case[0] for case in swapped))
    return [f"- tau_a ranks the master loops in another order than tau_b at {len(corners)} of {len(by_corner)} "
            f"corners ({', '.join(corners)}), so it cannot tell which cell regenerates faster. The widest case is "
            f"{first} against {second} at {corner}: tau_a {_ps(one['tau_a']['tau'])} against "
            f"{_ps(other['tau_a']['tau'])} ps, tau_b {_ps(one['tau_b']['open']['balance'])} against "
            f"{_ps(other['tau_b']['open']['balance'])} ps."]


def write_release2_ab(results, path, command, wall, workers):
    if not results:
        raise ValueError("no release-2 (a)(b) result to report")
    path = Path(path)
    plot = path.with_name(path.stem + "_tau.png")
    load_ff = 1e15 * characterise.taumod.REFERENCE_LOAD
    lines = _made_by("Release 2 (a) and (b): tau by hand estimate and by the linearised cell", results, command,
                     wall, workers)
    lines += ["",
              "Each loop is held closed: the master with the clock at its closed level, and a flip-flop's slave "
              "with the clock at the other level, its storage nodes found by the same tracer. Its balance point "
              "and saddle are found as in release 1.", "",
              "The hand estimate (a) gives each storage node tau = C / (gm_n + gm_p), with C the node's total "
              "capacitance summed from the devices' operating-point figures (overlaps and junctions included, "
              "with the nets that a closed switch joins to it) and gm of the devices that drive the node with "
              "their gates on the other node. In a clocked inverter those are the data devices. We count each "
              "data device's own gm at its bias in the stack, and the clock switch between it and the node "
              "adds nothing, so the source degeneration of the stack is not counted. The loop's tau_a is the "
              "geometric mean of the two nodes' figures. For the master loop, C and gm are release 1's own "
              "figures (the summed node capacitance and the device benches); the slave has no device benches, "
              "so its gm is PSP's operating-point gm at its balance point, which is the figure that the device "
              "benches reproduce.", "",
              "The linearised cell (b) assembles the nodal matrices G and C of the whole cell from PSP's "
              "operating-point figures of every device: gm, gds and gmb, and the 4 by 4 terminal capacitance "
              "matrix with the overlaps cgsol and cgdol and the junctions cjd and cjs added. Inputs and supplies "
              "are held, and the balance point's tie is left out. Each device's figures are stamped on the ends "
              "that PSP takes as drain and source, the one at the higher potential being an nMOS drain, "
              "whatever order the netlist names them in. We chose the operating-point figures over AC runs "
              "because one operating point gives every device of the cell, so the eigenproblem needs no "
              "further simulation. Release 1 holds the master devices' gm and gds against finite differences "
              "and their gate capacitances and drain junctions against AC; gmb, the drain and source charge "
              "rows and the devices outside the master latch are PSP's figures as it reports them, and the "
              "growth from the saddle below is their check. "
              "The one root of det(s C + G) = 0 with a positive real part gives tau_b = 1/s, and a run fails "
              "when there is none, more than one, or a complex one. It is solved at the balance point and at "
              f"the saddle, with the outputs open and with {load_ff:g} fF on every output (Q, and Q_N where the "
              "cell has it). That reference load is the first load index of the kit's clock-to-Q tables, and "
              "the transient method of release 2 (c) is to use it too.", "",
              "The second simulation releases the loop from the saddle with "
              f"{1e3 * characterise.taumod.LINEAR_START:g} mV of imbalance and times the separation of the "
              f"storage nodes from {1e3 * characterise.taumod.LINEAR_SMALL:g} mV to "
              f"{1e3 * characterise.taumod.LINEAR_LARGE:g} mV, where the growth is still linear. tau_b at the "
              f"saddle must lie within {characterise.taumod.GROWTH_CHECK_PCT:g}% of it at the same load.", "",
              "## Time constants", "",
              "All times in ps. Open: no load on the outputs. Ref: "
              f"{load_ff:g} fF on every output.", "",
              "| Cell | Corner | Loop | Nodes | Vbal (V) | Saddle (V) | tau_a node A | tau_a node B | tau_a | "
              "tau_b balance open | tau_b balance ref | tau_b saddle open | tau_b saddle ref | growth open | "
              "growth ref | saddle against growth, open (%) | ref (%) |",
              "|" + "---|" * 17]
    for result, entry in _loop_rows(results):
        a, b = entry["nodes"]
        nodes = entry["tau_a"]["nodes"]
        tau_b, growth = entry["tau_b"], entry["growth"]
        lines.append(f"| {result['cell']} | {result['corner']} | {entry['loop']} | {a} {b} | {entry['vbal']:.4f} "
                     f"| {entry['saddle'][a]:.4f}, {entry['saddle'][b]:.4f} | {_ps(nodes[a]['tau'])} "
                     f"| {_ps(nodes[b]['tau'])} | {_ps(entry['tau_a']['tau'])} "
                     f"| {_ps(tau_b['open']['balance'])} | {_ps(tau_b['reference']['balance'])} "
                     f"| {_ps(tau_b['open']['saddle'])} | {_ps(tau_b['reference']['saddle'])} "
                     f"| {_ps(growth['open']['tau'])} | {_ps(growth['reference']['tau'])} "
                     f"| {growth['open']['error_pct']:+.2f} | {growth['reference']['error_pct']:+.2f} |")

    lines += ["", "## Hand estimate by node", "",
              "| Cell | Corner | Loop | Node | C (fF) | Drivers | gm_n + gm_p (uA/V) | tau (ps) |",
              "|---|---|---|---|---|---|---|---|"]
    for result, entry in _loop_rows(results):
        for node in entry["nodes"]:
            figure = entry["tau_a"]["nodes"][node]
            lines.append(f"| {result['cell']} | {result['corner']} | {entry['loop']} | {node} "
                         f"| {_f(figure['capacitance'], 1e15)} | {' '.join(figure['drivers'])} "
                         f"| {_f(figure['gm'], 1e6)} | {_ps(figure['tau'])} |")

    lines += ["", "## Where the methods part", ""]
    for loop in ("master", "slave"):
        entries = [entry for _, entry in _loop_rows(results) if entry["loop"] == loop]
        if not entries:
            continue
        hand = [entry["tau_a"]["tau"] / entry["tau_b"]["open"]["balance"] for entry in entries]
        loaded = [entry["tau_b"]["reference"]["balance"] / entry["tau_b"]["open"]["balance"] for entry in entries]
        saddle = [entry["tau_b"]["open"]["saddle"] / entry["tau_b"]["open"]["balance"] for entry in entries]
        lines.append(f"- {loop.capitalize()} loops ({len(entries)}): tau_a differs from tau_b at the balance point "
                     f"(outputs open) by {_ratio_span(hand)}. The reference load moves tau_b by {_ratio_span(loaded)}, "
                     f"and tau_b at the saddle differs from the balance point's by {_ratio_span(saddle)}.")
    lines += _rank_order(results)
    lines += ["", "The hand estimate leaves out the output conductance of each stage and the feedback "
              "through the transcapacitances, and takes a stacked data device's gm as if the clock switch "
              "between it and the node were a short. tau_b keeps all of them, so the table above, not tau_a, is the "
              "reference that the transient method is judged beside."]

    found = [(result, miss) for result in results for miss in characterise.growth_misses(result)]
    lines += ["", "## The saddle against the growth", ""]
    if found:
        lines += [f"{len(found)} comparisons miss the {characterise.taumod.GROWTH_CHECK_PCT:g}% bound:", "",
                  "| Cell | Corner | Loop | Load | Error (%) |", "|---|---|---|---|---|"]
        for result, (loop, label, error) in found:
            lines.append(f"| {result['cell']} | {result['corner']} | {loop} | {label} | {error:+.2f} |")
    else:
        worst = max((abs(growth["error_pct"]) for _, entry in _loop_rows(results)
                     for growth in entry["growth"].values()))
        lines.append(f"Every loop meets the {characterise.taumod.GROWTH_CHECK_PCT:g}% bound at both loads; "
                     f"the largest difference is {worst:.2f}%.")
    lines += ["", f"![tau_a and tau_b against corner]({plot.name})"]

    path.parent.mkdir(parents=True, exist_ok=True)
    plot_tau(results, plot)
    path.write_text("\n".join(lines) + "\n")


# Release 2 (c)

def check_release2c(result, cell, corner, path):
    """Both data edges, each with its fit, and the quick-look pair."""
    try:
        _identity(result, cell, corner, path, "release-2 (c)")
        for edge in characterise.transient.EDGES:
            entry = result["edges"][edge]
            for name in ("tau", "t0", "a", "meta", "bracket", "residual_rms"):
                value = entry[name]
                if not _number(value):
                    raise ValueError(f"release-2 (c) result {path}: {edge} {name} is {value!r}, not a number")
            if len(entry["points"]) < characterise.fitmod.LEAST_POINTS:
                raise ValueError(f"release-2 (c) result {path}: {edge} has {len(entry['points'])} fitted points")
        if result["quick_look"]["edge"] not in characterise.transient.EDGES:
            raise ValueError(f"release-2 (c) result {path}: quick-look edge {result['quick_look']['edge']!r}")
    except (KeyError, TypeError) as error:
        raise ValueError(f"release-2 (c) result {path} is incomplete ({error!r})") from None


def load_release2c(folder, cells, corners):
    results = _load_results(folder, cells, corners, "release-2 (c)", "release2c", check_release2c)
    for result in results:
        path = Path(folder) / result["corner"] / f"{result['cell']}.unseen.json"
        if path.is_file():
            checked = read_result(path, "unseen-offset result")
            check_unseen(checked, result["cell"], result["corner"], path)
            result["unseen"] = checked
    return results


# Handover and unseen-offset results

class Release2Error(ValueError):
    pass


def read_result(path, what):
    try:
        return json.loads(Path(path).read_text(encoding="utf-8"))
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise Release2Error(f"{what} {path} is garbled ({error})") from None


def _figure(value, where, sign=None):
    fits = _number(value) and (sign is None or (value > 0 if sign == "positive" else value >= 0))
    if not fits:
        raise Release2Error(f"{where} is {value!r}, not a {sign + ' ' if sign else ''}number")


def _list(value, where, length=None, least=0):
    if not isinstance(value, list):
        raise Release2Error(f"{where} is {value!r}, not a list")
    if len(value) < least or (length is not None and len(value) != length):
        wanted = length if length is not None else f"at least {least}"
        raise Release2Error(f"{where} has {len(value)} entries, not {wanted}")
    return value


def check_handover(result, cell, corner, path):
    """Both data edges of a handover result, with every figure that the report, the library and
    signoff read from it."""
    where = f"handover result {path}"
    try:
        if (result["cell"], result["corner"]) != (cell, corner):
            raise Release2Error(f"{where} holds {result['cell']} at {result['corner']}, not {cell} at {corner}")
        _figure(result["tau_b_slave"], f"{where}: tau_b_slave", sign="positive")
        for edge in characterise.transient.EDGES:
            judged = result["edges"][edge]
            at = f"{where}: {edge} data"
            for name in ("tau_s", "k", "k_published_pair", "t0_s", "t_high_given", "tau_b_slave"):
                _figure(judged[name], f"{at} {name}", sign="positive")
            _figure(judged["k_spread"], f"{at} k_spread", sign="non-negative")
            _figure(judged["tau_s_error"], f"{at} tau_s_error")
            if not isinstance(judged["passed"], bool):
                raise Release2Error(f"{at} passed is {judged['passed']!r}, not true or false")
            benches = _list(judged["benches"], f"{at} benches", length=len(characterise.handmod.EDGE_TAUS))
            for value in _list(judged["t_high"], f"{at} t_high", length=len(benches)):
                _figure(value, f"{at} t_high", sign="positive")
            for index, bench in enumerate(benches):
                for name in ("t_high", "deep_slope", "k", "k_published_pair", "t0_s"):
                    _figure(bench[name], f"{at} bench {index} {name}", sign="positive")
                if not (isinstance(bench["fill"], int) and not isinstance(bench["fill"], bool) and bench["fill"] >= 0):
                    raise Release2Error(f"{at} bench {index} fill is {bench['fill']!r}, not a count of runs")
                for point in _list(bench["points"], f"{at} bench {index} points", least=1):
                    _list(point, f"{at} bench {index} point", length=2)
                    _figure(point[0], f"{at} bench {index} point distance", sign="positive")
                    _figure(point[1], f"{at} bench {index} point clock-to-Q")
    except (KeyError, TypeError, IndexError) as error:
        raise Release2Error(f"{where} is incomplete ({error!r})") from None


def check_unseen(result, cell, corner, path):
    """Both data edges of an unseen-offset result, each with its points and its worst error. The
    result names no cell or corner of its own unless it was written with them, so its file name is
    what ties it to the cell-corner."""
    where = f"unseen-offset result {path}"
    try:
        if ("cell" in result or "corner" in result) and (result.get("cell"), result.get("corner")) != (cell, corner):
            raise Release2Error(f"{where} holds {result.get('cell')} at {result.get('corner')}, not {cell} at {corner}")
        for edge in characterise.transient.EDGES:
            checked = result[edge]
            at = f"{where}: {edge} data"
            points = _list(checked["points"], f"{at} points", least=unseen.LEAST_POINTS)
            for index, point in enumerate(points):
                _figure(point["distance"], f"{at} point {index} distance", sign="positive")
                _figure(point["clock_to_q"], f"{at} point {index} clock_to_q")
                _figure(point["predicted"], f"{at} point {index} predicted")
                _figure(point["error_pct"], f"{at} point {index} error_pct", sign="non-negative")
            _figure(checked["worst_pct"], f"{at} worst_pct", sign="non-negative")
            largest = max(point["error_pct"] for point in points)
            if checked["worst_pct"] != largest:
                raise Release2Error(f"{at} worst_pct is {checked['worst_pct']!r}, not the largest error of its "
                                    f"points, {largest!r}")
            beyond = checked["beyond_deepest"]
            if not (isinstance(beyond, int) and not isinstance(beyond, bool) and beyond >= 1):
                raise Release2Error(f"{at} beyond_deepest is {beyond!r}; the check needs a point beyond the "
                                    "deepest fitted one")
    except (KeyError, TypeError, IndexError, AttributeError) as error:
        raise Release2Error(f"{where} is incomplete ({error!r})") from None


def plot_fits(results, path):
    """Clock-to-Q against ln d with the fitted line, a panel a cell and edge."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    panels = [(result, edge) for result in results for edge in result["edges"]]
    figure, axes = pyplot.subplots(1, len(panels), figsize=(4.2 * len(panels), 3.6), squeeze=False)
    for axis, (result, edge) in zip(axes[0], panels):
        entry = result["edges"][edge]
        x = [math.log(distance) for distance, _ in entry["points"]]
        y = [1e12 * value for _, value in entry["points"]]
        axis.plot(x, y, "o", markersize=3, label="fitted runs")
        axis.plot(x, [1e12 * (entry["a"] - entry["tau"] * value) for value in x], "-", label="a - tau ln d")
        axis.set_xlabel("ln(d / 1 s)", fontsize=8)
        axis.set_ylabel("clock-to-Q (ps)", fontsize=8)
        axis.set_title(f"{result['cell']} {result['corner']} {edge}, {len(x)} points", fontsize=9)
        axis.legend(fontsize=7)
    figure.suptitle("Transient bisection: clock-to-Q against the offset from the metastable point", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=72)
    pyplot.close(figure)


def write_release2c(results, path, command, wall, workers):
    if not results:
        raise ValueError("no release-2 (c) result to report")
    path = Path(path)
    plot = path.with_name(path.stem + "_fits.png")
    first = results[0]
    lines = _made_by("Release 2 (c): tau and T0 by transient bisection and fit", results, command, wall, workers)
    lines += ["",
              "Each data edge is bisected in one ngspice session on the probe copy of the cell: both ends of a "
              f"{1e12 * first['bracket']:g} ps bracket first, which must capture and fail, then "
              f"{first['halvings']} halvings. A first clock pulse stores the old data, and the measured clock "
              "edge then holds the master closed to the stop time. A run captures or fails when the master pair "
              "has resolved to within 20% of VDD of the new or the old data at its stop time, and is unresolved "
              "otherwise or when it stops early; an unresolved run ends the bisection and marks the floor. A "
              "short pilot bisection of each edge places the bracket, and the first edge's pilot sets the stop "
              "time of every run from its slope, later for deeper runs.", "",
              f"The setting is fixed: a {1e12 * first['step']:g} ps step limit, reltol {first['reltol']:g}, "
              f"{1e15 * first['load']:g} fF on every output (Q, and Q_N where the cell has it), and linear clock "
              f"and data ramps of {1e12 * first['slew']:g} ps from 20% to 80% of VDD. The offset d is counted "
              "from the midpoint of the final bracket.", "",
              "Clock-to-Q is Q's last crossing of its level (below) where Q ends at the new data and the master "
              "pair has already moved a tenth of VDD towards it. Otherwise it is the pair's last 80% separation plus the master-to-Q delay of the shallowest run "
              "within 1 ps of the metastable offset that has both. The fit t = a - tau ln(d / 1 s) is made with "
              "lmfit from the first point whose local slope lies within 10% of the deep slope down to the floor, "
              "and no fitted point lies nearer the metastable offset than 1e4 final brackets. "
              "T0 = 2 exp(a / tau).", "",
              "## Fits", "",
              "Q at the saddle is Q's level with the master held at its saddle (1 fF on the outputs). It sets "
              "the level at which Q times an edge: VDD/2 where Q at the saddle lies on the old data's side; "
              "halfway from there to the new rail where it already lies on the new data's side, because Q "
              "reaches that only once the master resolves; and no level where Q sits within a tenth of VDD of "
              "the new rail, because then Q gets there without the master and the pair times the edge.", "",
              "| Cell | Corner | Edge | Q at the saddle (V) | Q level (V) | Metastable offset (ps) | Final bracket (s) "
              "| Timing | Master-to-Q (ps) "

              "| Points | d from (s) | d to (s) | tau (ps) | T0 (ps) | Residual rms (ps) | Residual max (ps) "
              "| Long-offset clock-to-Q (ps) | Runs | Pilot (s) | Bisection (s) |",
              "|" + "---|" * 20]
    for result in results:
        for edge, entry in result["edges"].items():
            delay = f"{1e12 * entry['delay']:.1f}" if entry["timing"] == "pair" else "-"
            lines.append(
                f"| {result['cell']} | {result['corner']} | {edge} | {result['saddle_q']:.3f} "
                f"| {'-' if entry['q_level'] is None else format(entry['q_level'], '.3f')} | {1e12 * entry['meta']:.4f} "
                f"| {entry['bracket']:.3g} | {'Q' if entry['timing'] == 'q' else 'pair + delay'} | {delay} "
                f"| {len(entry['points'])} | {entry['points'][0][0]:.3g} | {entry['points'][-1][0]:.3g} "
                f"| {_ps(entry['tau'])} | {1e12 * entry['t0']:.4g} | {1e12 * entry['residual_rms']:.2f} "
                f"| {1e12 * entry['residual_max']:.2f} | {1e12 * entry['long_clock_to_q']:.1f} | {entry['runs']} "
                f"| {entry['pilot_seconds']:.0f} | {entry['seconds']:.0f} |")

    lines += ["", "## The two timings", "",
              "Where both are defined, the slopes of Q's crossing and of the pair's separation against ln d "
              f"must agree within {100 * characterise.fitmod.SLOPES_AGREE:g}%.", "",
              "| Cell | Corner | Edge | Points | Slope of Q (ps) | Slope of the pair (ps) | Difference (%) |",
              "|---|---|---|---|---|---|---|"]
    for result in results:
        for edge, entry in result["edges"].items():
            slopes = entry["slopes"]
            if slopes is None:
                lines.append(f"| {result['cell']} | {result['corner']} | {edge} | fewer than 3 | - | - | - |")
            else:
                lines.append(f"| {result['cell']} | {result['corner']} | {edge} | {slopes['points']} "
                             f"| {_ps(slopes['q'])} | {_ps(slopes['pair'])} | {100 * slopes['difference']:+.2f} |")

    lines += ["", "## Unseen offsets", "",
              "clock-to-Q is simulated afresh on the kit's own cell netlist at offsets that no fit saw: midpoints "
              "between the capturing runs of the kit netlist's own bisection (from 1e4 final brackets to "
              f"{1e12 * unseen.SHALLOWEST:g} ps), timed by Q or by the pair as its fit is, "
              "and two points between 1e3 and 1e4 final brackets, beyond the deepest fitted point. d is counted "
              "from that bisection's metastable offset. Each must lie within 5% or 2 ps, whichever is larger, of "
              "tau ln(T0 / (2 d)) from the published tau and T0 alone; the error below is a percentage of the "
              "prediction counted against no less than 40 ps, so the bound is 5 throughout.", ""]
    checked = [result for result in results if "unseen" in result]
    if not checked:
        lines.append("The unseen-offset check was left out of this run.")
    else:
        lines += ["| Cell | Corner | Edge | d (s) | Simulated (ps) | Predicted (ps) | Error (%) |",
                  "|---|---|---|---|---|---|---|"]
        for result in checked:
            for edge, entry in result["unseen"].items():
                for point in entry["points"]:
                    lines.append(f"| {result['cell']} | {result['corner']} | {edge} | {point['distance']:.3g} "
                                 f"| {1e12 * point['clock_to_q']:.1f} | {1e12 * point['predicted']:.1f} "
                                 f"| {point['error_pct']:.2f} |")
        worst = max((entry["worst_pct"], result["cell"], edge) for result in checked
                    for edge, entry in result["unseen"].items())
        lines += ["", f"The worst error is {worst[0]:.2f} ({worst[1]}, {worst[2]} data), against a bound of "
                  f"{unseen.BOUND_PCT:g}."]
        missing = [result["cell"] for result in results if "unseen" not in result]
        if missing:
            lines.append(f"The check was not run for {', '.join(missing)}.")

    lines += ["", "## Quick-look pair", "",
              "The cell's pair for a quick look is that of the edge with the larger window at its own long-offset "
              "clock-to-Q plus 10 tau.", "", "| Cell | Corner | Edge | At (ps) | Window (s) |", "|---|---|---|---|---|"]
    for result in results:
        quick = result["quick_look"]
        lines.append(f"| {result['cell']} | {result['corner']} | {quick['edge']} | {1e12 * quick['at']:.1f} "
                     f"| {quick['window']:.3g} |")
    lines += ["", f"![clock-to-Q against ln d]({plot.name})"]
    path.parent.mkdir(parents=True, exist_ok=True)
    plot_fits(results, plot)
    path.write_text("\n".join(lines) + "\n")
