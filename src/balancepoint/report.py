"""reports/release1.md from the release-1 results in the build folder."""

import datetime
import json
import math
import subprocess
from pathlib import Path

import pandas

from . import characterise


def load(folder, cells, corners):
    results = []
    for corner in corners:
        for cell in cells:
            path = Path(folder) / corner / f"{cell}.json"
            if not path.is_file():
                raise ValueError(f"release-1 result {path} is missing; run release1 for {cell} at {corner}")
            try:
                results.append(json.loads(path.read_text()))
            except json.JSONDecodeError as error:
                raise ValueError(f"release-1 result {path} is garbled ({error})") from None
    return results


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"
    return head.stdout.strip() + (" with uncommitted changes" if dirty else "")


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
    """Hand-model gm and Cgg errors of every device, a panel a figure, with the bounds."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    table = device_table(results)
    labels = [f"{row.cell.removeprefix('sg13g2_')} {row.corner}\n{row.device}" for row in table.itertuples()]
    figure, axes = pyplot.subplots(2, 1, figsize=(max(6, 0.45 * len(table)), 5), sharex=True)
    for axis, (column, bound, name) in zip(axes, (("gm_error_pct", characterise.GM_BOUND_PCT, "gm"),
                                                  ("cgg_error_pct", characterise.CGG_BOUND_PCT, "Cgg"))):
        colours = ["tab:red" if abs(value) > bound else "tab:blue" for value in table[column]]
        axis.bar(range(len(table)), table[column], color=colours)
        for level in (bound, -bound):
            axis.axhline(level, color="grey", linestyle="--", linewidth=0.8)
        axis.set_ylabel(f"{name} error (%)")
    axes[-1].set_xticks(range(len(table)), labels, rotation=90, fontsize=7)
    axes[0].set_title("Hand model against PSP at the balance-point bias")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    pyplot.close(figure)


def write(results, path, command, wall, workers):
    lines = ["# Release 1: balance point, device benches and hand model", ""]
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines += [f"Made by `{command}` at commit {commit()}, {when}."]
    if wall is not None:
        lines += [f"The run took {wall:.1f} s of wall time on {workers} workers."]
    lines += ["",
              "Each cell is held with its master loop closed (clock at its closed level, data low, reset "
              "inactive). The balance point ties the two master storage nodes through 0 V; the saddle is "
              "the operating point reached from `.nodeset` at Vbal without the tie. Every device of the "
              "master loop is then simulated alone at its balance-point bias.",
              "",
              "## Balance and saddle points", "",
              "| Cell | Corner | Vbal (V) | Tie current (uA) | Saddle node A (V) | Saddle node B (V) | Distance (mV) | Outputs at the saddle (V) |",
              "|---|---|---|---|---|---|---|---|"]
    for result in results:
        a, b = result["nodes"]
        saddle = result["saddle"]
        outputs = ", ".join(f"{pin} {value:.3f}" for pin, value in saddle["outputs"].items())
        lines.append(f"| {result['cell']} | {result['corner']} | {result['vbal']:.4f} | {1e6 * result['itie']:.3f} "
                     f"| {a} {saddle[a]:.4f} | {b} {saddle[b]:.4f} | {1e3 * saddle['distance']:.2f} | {outputs} |")

    lines += ["", "## Storage-node capacitance", "",
              "The capacitance of each storage node is summed from the devices' own operating-point "
              "figures (intrinsic terms, overlaps and junctions), with the nets that a closed switch joins "
              "to it. The second simulation forces every other net at its balance-point voltage and reads "
              f"Im(I)/(omega V) at {characterise.devices.AC_FREQUENCY / 1e6:g} MHz. The check fails a run "
              f"beyond {characterise.NODE_CHECK_PCT:g}%.", "",
              "| Cell | Corner | Node | Nets | Summed (fF) | AC (fF) | Difference (%) |", "|---|---|---|---|---|---|---|"]
    for result in results:
        for node, entry in result["node_capacitance"].items():
            lines.append(f"| {result['cell']} | {result['corner']} | {node} | {' '.join(entry['group'])} "
                         f"| {_f(entry['summed'], 1e15)} | {_f(entry['ac'], 1e15)} | {entry['error_pct']:.2f} |")

    lines += ["", "## Hand model", "",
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
              "bias.", "",
              "Note that the velocity-saturation term and the body sweep to VDD/2 were added after the first "
              "run of these two cells at tt, which gave gm errors up to 33% (XN6) with neither. The devices "
              "below are therefore no unseen test of those two choices; the other four cells and four corners "
              "of release 1 will be the first.", "",
              "| Corner | Type | k' (uA/V^2) | Vt0 (V) | gamma (V^0.5) | lambda (1/V) | theta (1/V) | kappa | Cox (fF/um^2) | Cov (fF/um) | Current fit rms (%) | Cj0 (fF) | phi (V) | m | Junction fit rms (%) |",
              "|" + "---|" * 15]
    seen = set()
    for result in results:
        if result["corner"] in seen:
            continue
        seen.add(result["corner"])
        for kind, entry in result["reference"].items():
            params, junction = entry["params"], entry["junction"]
            lines.append(f"| {result['corner']} | {kind}MOS | {_f(params['kp'], 1e6)} | {params['vt0']:.3f} "
                         f"| {params['gamma']:.3f} | {params['lam']:.3f} | {params['theta']:.3f} | {params['kappa']:.3f} "
                         f"| {_f(params['cox'], 1e3)} | {_f(params['cov'], 1e9)} | {100 * params['residual']:.1f} "
                         f"| {_f(junction['cj0'], 1e15)} | {junction['phi']:.3f} | {junction['m']:.3f} "
                         f"| {100 * junction['residual']:.2f} |")

    lines += ["", "The model's equations follow \"Semiconductor Devices and Models\" (sections \"Small Signal Model of "
              "MOSFETs in Saturation\" and \"Mobility Degradation\") with the linear region of \"CMOS VLSI Design, "
              "Lecture 02 (MOS transistor theory)\". Its tests work the document's NMOS example (\"Example—Small Signal "
              "Model\") and differ from the document in two places, because the document's printed values do not "
              "follow from its own inputs:", "",
              "| Quantity | Printed | Recomputed from the printed inputs | Cause |", "|---|---|---|---|",
              "| Cdb | 1.85 fF | 0.78 fF | junction law with Cdb0 = 1.125 fF, VDB = 0.75 V, psi0 = 0.69 V |",
              "| rds | 22.2 kOhm | 4.50 kOhm | 1/(lambda IDS) with lambda = 2.22 1/V and IDS = 100 uA; 22.2 kOhm belongs to lambda = 0.45 1/V |"]

    lines += ["", "## Master-latch devices", "",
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

    lines += ["", "## Worst errors and misses", "",
              "| Cell | Corner | Worst gm error (%) | Device | Worst Cgg error (%) | Device |", "|---|---|---|---|---|---|"]
    for result in results:
        worst = result["worst"]
        lines.append(f"| {result['cell']} | {result['corner']} | {worst['gm']['error_pct']:.1f} | {worst['gm']['device']} "
                     f"| {worst['cgg']['error_pct']:.1f} | {worst['cgg']['device']} |")
    found = [(result, miss) for result in results for miss in characterise.misses(result)]
    lines += [""]
    if found:
        lines += ["Each figure below misses the bound and stands in signoff/pending with its error.", "",
                  "| Cell | Corner | Device | Figure | Error (%) | Bound (%) |", "|---|---|---|---|---|---|"]
        for result, (device, figure, error, bound) in found:
            lines.append(f"| {result['cell']} | {result['corner']} | {device} | {figure} | {error:.1f} | {bound:g} |")
    else:
        lines.append("Every device meets the bound.")
    plot = Path(path).with_name(Path(path).stem + "_errors.png")
    lines += ["", f"![hand-model errors]({plot.name})"]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    plot_errors(results, plot)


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
