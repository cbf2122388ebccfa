"""balancepoint command line."""

import argparse
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import characterise
from . import devices
from . import kit as kitmod
from . import netlist
from . import report
from . import spice
from . import transient
from . import unseen

DEFAULT_CELLS = tuple(netlist.CELLS)
DEFAULT_CORNERS = kitmod.CORNERS
LOOP_CELLS = ("sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_dlhq_1")
LOOP_LOADS = ("10f", "30f")
BUILD = Path("build")
REPORTS = Path("reports")


def report_path(args, name, default_run):
    """The committed report belongs to the default run alone; any other run writes under the build folder."""
    if args.report is not None:
        return args.report
    if default_run:
        return REPORTS / name
    path = args.build / "reports" / name
    if path.resolve() == (REPORTS / name).resolve():
        raise ValueError(f"this run is not the default one and would overwrite {REPORTS / name}; "
                         "name its report with --report")
    return path


def check_cells(cells):
    """Every cell must be in the kit's listing and in our cell table, and named once."""
    twice = sorted({cell for cell in cells if list(cells).count(cell) > 1})
    if twice:
        raise ValueError(f"cell {', '.join(twice)} is named more than once")
    for cell in cells:
        kitmod.check_cell(cell)
        if cell not in netlist.CELLS:
            raise netlist.NetlistError(f"cell {cell} of kit {kitmod.KIT} has no entry in balancepoint's cell table")


def check_corners(corners):
    """Every corner must be one of the kit's corner table."""
    table = kitmod.corner_table()
    twice = sorted({corner for corner in corners if list(corners).count(corner) > 1})
    if twice:
        raise ValueError(f"corner {', '.join(twice)} is named more than once")
    for corner in corners:
        if corner not in table:
            raise kitmod.KitError(f"corner {corner} is not one of {', '.join(table)} of kit {kitmod.KIT}")


LOAD_MAX = 1e-12  # F; far above any output load in the kit's own tables


def check_loads(loads):
    """Every load is a SPICE capacitance above zero and at most LOAD_MAX."""
    for load in loads:
        try:
            value = netlist.spice_number(load)
        except ValueError:
            raise ValueError(f"load {load!r} is not a SPICE value such as 10f") from None
        if not 0 < value <= LOAD_MAX:
            raise ValueError(f"load {load} is {value:g} F; a load must lie above 0 and at most {LOAD_MAX:g} F")


def positive_count(text):
    """argparse type of --jobs: a whole number of at least one."""
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} is below one; a run needs at least one worker")
    return value


STAGES = ("release1", "release2ab", "release2c")
REPORT_NAMES = {"release1": "release1.md", "release2ab": "release2_ab.md", "release2c": "release2_c.md"}
# the transient method runs on the CI sample until it is built for every cell and corner
TRANSIENT_CELLS = ("sg13g2_dfrbp_1", "sg13g2_dlhq_1")
STAGE_DEFAULTS = {"release1": (DEFAULT_CELLS, DEFAULT_CORNERS), "release2ab": (DEFAULT_CELLS, DEFAULT_CORNERS),
                  "release2c": (TRANSIENT_CELLS, ("tt",))}


def is_default(cells, corners, stage="release1"):
    default_cells, default_corners = STAGE_DEFAULTS[stage]
    return list(cells) == list(default_cells) and list(corners) == list(default_corners)


def job_list(stage, cells, corners):
    return [f"{stage} {cell} {corner}" for corner in corners for cell in cells]


def run_job(line, build=BUILD):
    """One job: one stage of one cell at one corner, in its own folder."""
    fields = line.split()
    if len(fields) != 3 or fields[0] not in STAGES:
        raise ValueError(f"job line '{line}' is not 'STAGE CELL CORNER' with STAGE one of {', '.join(STAGES)}")
    stage, cell, corner = fields
    check_cells([cell])
    check_corners([corner])
    start = time.monotonic()
    setting = devices.Setting.from_kit(corner)
    folder = build / "runs" / stage / corner / cell
    # a failed rerun must not leave the last run's result for the report to find
    saved = build / stage / corner / f"{cell}.json"
    saved.unlink(missing_ok=True)
    if stage == "release1":
        result = characterise.release1(cell, setting, characterise.kit_source(cell), folder)
    elif stage == "release2ab":
        first = report.load(build / "release1", [cell], [corner])[0]
        result = characterise.release2_ab(cell, setting, characterise.kit_source(cell), folder, first)
    else:
        result = characterise.release2c(cell, setting, characterise.kit_source(cell), folder)
    result["seconds"] = time.monotonic() - start
    result["commit"] = report.commit()
    characterise.save(result, saved)
    return line, result["seconds"]


def unseen_job(line, build=BUILD):
    """The unseen-offset check of one cell and corner on the kit's own netlist."""
    cell, corner = line.split()
    setting = devices.Setting.from_kit(corner)
    source = characterise.kit_source(cell)
    pairs, deepest, shallowest = unseen.published(build / "release2c" / corner / f"{cell}.json", cell, corner)
    context = devices.CellContext.build(cell, source, build / "unseen" / corner / cell / "netlist")
    runs = unseen.kit_runs(context, setting, source, build / "unseen" / corner / cell, f"{cell} at {corner}")
    checked = unseen.check(pairs, deepest, runs, shallowest)
    characterise.save(checked, build / "release2c" / corner / f"{cell}.unseen.json")
    return line, max(edge["worst_pct"] for edge in checked.values())


def load_results(stage, build, cells, corners):
    if stage == "release1":
        return report.load(build / "release1", cells, corners)
    if stage == "release2ab":
        return report.load_release2_ab(build / "release2ab", cells, corners)
    return report.load_release2c(build / "release2c", cells, corners)


def write_stage_report(stage, results, path, command, wall, workers):
    if stage == "release1":
        report.write(results, path, command, wall, workers)
    elif stage == "release2ab":
        report.write_release2_ab(results, path, command, wall, workers)
    else:
        report.write_release2c(results, path, command, wall, workers)


def _pool(function, lines, workers, build):
    failures = []
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {line: pool.submit(function, line, build) for line in lines}
        for line, future in futures.items():
            try:
                _, figure = future.result()
                print(f"{line}: {figure:.1f} {'%' if function is unseen_job else 's'}")
            except Exception as error:  # every job's failure is reported under its own name
                failures.append(f"{line}: {error}")
                print(f"{line}: FAILED {error}", file=sys.stderr)
    return failures


def run_stage(args, stage):
    check_cells(args.cells)
    check_corners(args.corners)
    jobs = job_list(stage, args.cells, args.corners)
    if args.job_list:
        print("\n".join(jobs))
        return 0
    default_run = is_default(args.cells, args.corners, stage) and not getattr(args, "refit", False) \
        and not getattr(args, "no_unseen", False) \
        and tuple(getattr(args, "edges", transient.EDGES)) == transient.EDGES
    path = report_path(args, REPORT_NAMES[stage], default_run)
    if stage == "release2ab":
        # every job needs its cell's release-1 result, so a missing one stops the run before it starts
        report.load(args.build / "release1", args.cells, args.corners)

    start = time.monotonic()
    workers = min(args.jobs, len(jobs))
    partial = getattr(args, "refit", False) or tuple(getattr(args, "edges", transient.EDGES)) != transient.EDGES
    if partial:
        # a refit or a rerun of some edges works on one cell's kept bisections at a time
        failures = []
        for corner in args.corners:
            for cell in args.cells:
                folder = args.build / "runs" / stage / corner / cell
                result = characterise.release2c(cell, devices.Setting.from_kit(corner), characterise.kit_source(cell),
                                                folder, refit=args.refit, edges=tuple(args.edges))
                result["commit"] = report.commit()
                characterise.save(result, args.build / stage / corner / f"{cell}.json")
                print(f"{cell} {corner}: {'refitted' if args.refit else 'rerun ' + ' '.join(args.edges)}")
    else:
        failures = _pool(run_job, jobs, workers, args.build)
    if stage == "release2c" and not failures and not getattr(args, "no_unseen", False):
        failures = _pool(unseen_job, [f"{cell} {corner}" for corner in args.corners for cell in args.cells],
                         workers, args.build)
    wall = time.monotonic() - start
    print(f"{stage}: {len(jobs)} jobs on {workers} workers in {wall:.1f} s")
    if failures:
        return 1

    results = load_results(stage, args.build, args.cells, args.corners)
    command = f"balancepoint {stage}" + ("" if default_run else
                                         f" --cells {' '.join(args.cells)} --corners {' '.join(args.corners)}"
                                         + (" --refit" if getattr(args, "refit", False) else "")
                                         + (f" --edges {' '.join(args.edges)}"
                                            if tuple(getattr(args, "edges", transient.EDGES)) != transient.EDGES else "")
                                         + (" --no-unseen" if getattr(args, "no_unseen", False) else ""))
    write_stage_report(stage, results, path, f"{command} --jobs {workers}", wall, workers)
    print(f"wrote {path}")
    return 0


def release1(args):
    return run_stage(args, "release1")


def release2ab(args):
    return run_stage(args, "release2ab")


def release2c(args):
    return run_stage(args, "release2c")


def one_job(args):
    line, seconds = run_job(args.line, args.build)
    print(f"{line}: {seconds:.1f} s")
    return 0


def bench(args):
    """Release-1 and release-2 (a)(b) bench under signoff: kit netlist and models as signoff hands them over."""
    setting = devices.Setting.from_signoff()
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST"):
        if name not in os.environ:
            raise spice.SpiceError(f"signoff bench: environment variable {name} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    source = Path(os.environ["SIGNOFF_NETLIST"])
    result = characterise.release1(args.cell, setting, source, folder / "release1")
    characterise.save(result, folder / "release1.json")
    a, b = result["nodes"]
    print(f"vbal_v = {result['vbal']:.6g}")
    print(f"itie_ua = {1e6 * result['itie']:.6g}")
    print(f"saddle_{a}_v = {result['saddle'][a]:.6g}")
    print(f"saddle_{b}_v = {result['saddle'][b]:.6g}")
    for figure in ("gm", "cgg"):
        worst = result["worst"][figure]
        print(f"{figure}_worst_err_pct = {abs(worst['error_pct']):.4g}", flush=True)

    second = characterise.release2_ab(args.cell, setting, source, folder / "release2ab", result)
    characterise.save(second, folder / "release2ab.json")
    for entry in second["loops"]:
        loop = entry["loop"]
        print(f"{loop}_tau_a_ps = {1e12 * entry['tau_a']['tau']:.5g}")
        for label, _ in characterise.taumod.LOADS:
            for point in ("balance", "saddle"):
                print(f"{loop}_tau_b_{point}_{label}_ps = {1e12 * entry['tau_b'][label][point]:.5g}")
            print(f"{loop}_tau_growth_{label}_ps = {1e12 * entry['growth'][label]['tau']:.5g}")
        worst = max(abs(growth["error_pct"]) for growth in entry["growth"].values())
        print(f"{loop}_saddle_growth_err_pct = {worst:.4g}")
    return 0


def unseen_bench(args):
    """The unseen-offset check under signoff: the kit netlist and models as signoff hands them over,
    against the pair that release2c published for the corner."""
    setting = devices.Setting.from_signoff()
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST"):
        if name not in os.environ:
            raise spice.SpiceError(f"signoff bench: environment variable {name} is not set")
    source = Path(os.environ["SIGNOFF_NETLIST"])
    pairs, deepest, shallowest = unseen.published(args.build / "release2c" / setting.corner / f"{args.cell}.json",
                                                  args.cell, setting.corner)
    keep = args.build / "unseen" / "signoff" / setting.corner / args.cell
    context = devices.CellContext.build(args.cell, source, Path(os.environ["SIGNOFF_DIR"]) / "netlist")
    runs = unseen.kit_runs(context, setting, source, keep, f"{args.cell} at {setting.corner}")
    checked = unseen.check(pairs, deepest, runs, shallowest)
    characterise.save(checked, Path(os.environ["SIGNOFF_DIR"]) / "unseen.json")
    for edge, entry in checked.items():
        print(f"{edge}_unseen_worst_err_pct = {entry['worst_pct']:.4g}")
        print(f"{edge}_unseen_points = {len(entry['points'])}")
        print(f"{edge}_unseen_beyond_deepest = {entry['beyond_deepest']}")
        print(f"{edge}_tau_ps = {1e12 * pairs[edge][0]:.5g}")
    return 0


def limits(args):
    """signoff/balancepoint.limits.toml from the kit's corner table."""
    lines = ["# Written by `balancepoint limits` from the kit's corner table; do not edit by hand.",
             'kind = "models"', f'kit = "{kitmod.KIT}"']
    for corner in kitmod.corner_table().values():
        lines += ["", "[[corner]]", f'name = "{corner.name}"', f'process = "{corner.name}"',
                  f"vdd = {corner.vdd:g}", f"temp = {corner.temp:g}"]
        if corner.kit_table is None:
            lines.append(f'unlike_kit = "the kit ships no Liberty at {corner.name}, so no table is compared"')
    text = "\n".join(lines) + "\n"
    if args.output:
        Path(args.output).write_text(text)
    else:
        print(text, end="")
    return 0


def loops(args):
    """Regeneration time constants of the master and slave loops, for the review cases."""
    check_cells(args.cells)
    check_corners([args.corner])
    check_loads(args.loads)
    setting = devices.Setting.from_kit(args.corner)
    default_run = args.corner == "tt" and list(args.cells) == list(LOOP_CELLS) and list(args.loads) == list(LOOP_LOADS)
    path = report_path(args, "loops.md", default_run)
    rows = []
    for cell in args.cells:
        source = characterise.kit_source(cell)
        spec = netlist.CELLS[cell]
        folder = args.build / "runs" / "loops" / args.corner / cell
        cases = [("master", None, None)]
        if spec.kind == "flip-flop":
            cases.append(("slave", 1 - spec.closed, None))
        cases += [("master", None, load) for load in args.loads]
        for loop, closed, load in cases:
            name = f"{loop}_{load or 'unloaded'}"
            result = characterise.loop_tau(cell, setting, source, folder / name, closed, load)
            rows.append({"cell": cell, "loop": loop, "load": load, "nodes": result["nodes"],
                         "vbal": result["vbal"], "saddle": result["saddle"], "tau": result["tau"]})
            print(f"{cell} {loop} {load or ''}: tau {1e12 * result['tau']:.2f} ps")
    command = "balancepoint loops" + ("" if default_run else
                                      f" --corner {args.corner} --cells {' '.join(args.cells)} --loads {' '.join(args.loads)}")
    report.write_loops(rows, path, command, args.corner)
    print(f"wrote {path}")
    return 0


def write_report(args):
    args.cells = args.cells or list(STAGE_DEFAULTS[args.stage][0])
    args.corners = args.corners or list(STAGE_DEFAULTS[args.stage][1])
    check_cells(args.cells)
    check_corners(args.corners)
    default_run = is_default(args.cells, args.corners, args.stage)
    path = report_path(args, REPORT_NAMES[args.stage], default_run)
    results = load_results(args.stage, args.build, args.cells, args.corners)
    command = f"balancepoint report --stage {args.stage}" + ("" if default_run else
                                                             f" --cells {' '.join(args.cells)} --corners {' '.join(args.corners)}")
    write_stage_report(args.stage, results, path, command, None, None)
    print(f"wrote {path}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="balancepoint")
    parser.add_argument("--build", type=Path, default=BUILD)
    commands = parser.add_subparsers(dest="command", required=True)

    for stage, handler, about in (("release1", release1, "balance point, device benches and hand model"),
                                  ("release2ab", release2ab,
                                   "tau by hand estimate and by the linearised cell, from release-1 results"),
                                  ("release2c", release2c,
                                   "tau and T0 by transient bisection and fit, with the unseen-offset check")):
        command = commands.add_parser(stage, help=about)
        command.add_argument("--cells", nargs="+", default=list(STAGE_DEFAULTS[stage][0]))
        command.add_argument("--corners", nargs="+", default=list(STAGE_DEFAULTS[stage][1]))
        if stage == "release2c":
            command.add_argument("--refit", action="store_true", help="fit the kept bisections again, simulating nothing")
            command.add_argument("--no-unseen", action="store_true", help="leave out the unseen-offset check")
            command.add_argument("--edges", nargs="+", choices=transient.EDGES, default=list(transient.EDGES),
                                 help="bisect these data edges again and refit the others from the kept runs")
        command.add_argument("--jobs", type=positive_count, default=os.cpu_count() or 1)
        command.add_argument("--report", type=Path,
                             help=f"default: reports/{REPORT_NAMES[stage]} for the default run, else under --build")
        command.add_argument("--job-list", action="store_true", help="print the job list and stop")
        command.set_defaults(handler=handler)

    command = commands.add_parser("job", help="run one line of the job list")
    command.add_argument("line")
    command.set_defaults(handler=one_job)

    command = commands.add_parser("bench", help="release-1 bench of one cell under signoff")
    command.add_argument("cell")
    command.set_defaults(handler=bench)

    command = commands.add_parser("unseen", help="unseen-offset check of one cell under signoff")
    command.add_argument("cell")
    command.set_defaults(handler=unseen_bench)

    command = commands.add_parser("report", help="write a stage's report from the build folder")
    command.add_argument("--stage", choices=STAGES, default="release1")
    command.add_argument("--cells", nargs="+", help="default: the stage's own")
    command.add_argument("--corners", nargs="+", help="default: the stage's own")
    command.add_argument("--report", type=Path, help="default: the stage's report in reports/ for the default run, else under --build")
    command.set_defaults(handler=write_report)

    command = commands.add_parser("loops", help="regeneration time constants of master and slave loops")
    command.add_argument("--cells", nargs="+", default=list(LOOP_CELLS))
    command.add_argument("--corner", default="tt")
    command.add_argument("--loads", nargs="*", default=list(LOOP_LOADS), help="loads on every output, as SPICE values")
    command.add_argument("--report", type=Path, help="default: reports/loops.md for the default run, else under --build")
    command.set_defaults(handler=loops)

    command = commands.add_parser("limits", help="write the signoff limits file from the kit")
    command.add_argument("--output", type=Path)
    command.set_defaults(handler=limits)

    args = parser.parse_args(argv)
    try:
        kitmod.check_pdk()
        return args.handler(args)
    except (spice.SpiceError, kitmod.KitError, netlist.NetlistError, transient.BisectionError, ValueError,
            OSError) as error:
        print(f"balancepoint: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
