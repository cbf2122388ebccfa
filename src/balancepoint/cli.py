"""balancepoint command line."""

import argparse
import dataclasses
import json
import os
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty

from . import characterise
from . import devices
from . import handover
from . import jobs as job_control
from . import kit as kitmod
from . import liberty
from . import library
from . import netlist
from . import release2
from . import report
from . import spice
from . import tau as taumod
from . import transient
from . import unseen

DEFAULT_CELLS = tuple(netlist.CELLS)
DEFAULT_CORNERS = kitmod.CORNERS
LOOP_CELLS = ("sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_dlhq_1")
LOOP_LOADS = ("10f", "30f")
BUILD = Path("build")
REPORTS = Path("reports")
LIBRARIES = Path("libraries")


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
REPORT_NAMES = {"release1": "release1.md", "release2ab": "release2_ab.md", "release2c": "release2.md"}
STAGE_DEFAULTS = {"release1": (DEFAULT_CELLS, DEFAULT_CORNERS), "release2ab": (DEFAULT_CELLS, DEFAULT_CORNERS),
                  "release2c": (DEFAULT_CELLS, DEFAULT_CORNERS)}
# parts of release 2 (c) that run after a cell-corner's master bisections, and the fine setting
LATER_PARTS = ("handover", "fine")
# Failures of the method at one cell-corner leave it out of the table with the reason; any
# other failure stops the run.
METHOD_ERRORS = (transient.BisectionError, characterise.fitmod.FitError, handover.HandoverError, unseen.UnseenError)


def is_default(cells, corners, stage="release1"):
    default_cells, default_corners = STAGE_DEFAULTS[stage]
    return list(cells) == list(default_cells) and list(corners) == list(default_corners)


def job_list(stage, cells, corners):
    return [f"{stage} {cell} {corner}" for corner in corners for cell in cells]


def _saved(build, stage, cell, corner):
    if stage in LATER_PARTS:
        return build / "release2c" / corner / f"{cell}.{stage}.json"
    return build / stage / corner / f"{cell}.json"


def run_folder(build, line):
    """The run folder of a job line, which one run at a time may hold."""
    part, cell, corner = line.split()
    if part == "unseen":
        return build / "unseen" / corner / cell
    if part in library.PARTS:
        return build / "runs" / "liberty" / corner / cell / part
    return build / "runs" / part / corner / cell


def _inputs(stage, cell, corner, build):
    """The results that a job reads, loaded and checked before it touches any file."""
    if stage == "release2ab":
        return {"first": report.load(build / "release1", [cell], [corner])[0]}
    if stage == "handover":
        return {"master": report.load_release2c(build / "release2c", [cell], [corner])[0],
                "second": report.load_release2_ab(build / "release2ab", [cell], [corner])[0]}
    return {}


def run_job(line, build=BUILD):
    """One job: one stage of one cell at one corner, in its own folder."""
    fields = line.split()
    if len(fields) != 3 or fields[0] not in STAGES + LATER_PARTS:
        # every kind of job line that `job` takes, the unseen-offset check's and the Liberty benches' too
        raise ValueError(f"job line '{line}' is not 'STAGE CELL CORNER' with STAGE one of "
                         f"{', '.join(STAGES + LATER_PARTS + ('unseen',) + tuple(library.PARTS))}")
    stage, cell, corner = fields
    check_cells([cell])
    check_corners([corner])
    if stage == "handover" and netlist.CELLS[cell].kind != "flip-flop":
        raise ValueError(f"{cell} is a {netlist.CELLS[cell].kind}; only a flip-flop hands over to a slave loop")
    if stage == "fine" and (cell, corner) != (characterise.FINE_CELL, characterise.FINE_CORNER):
        raise ValueError(f"the fine-setting comparison is made on {characterise.FINE_CELL} at "
                         f"{characterise.FINE_CORNER} alone, which the report holds against the production run; "
                         f"not on {cell} at {corner}")
    start = time.monotonic()
    setting = devices.Setting.from_kit(corner)
    source = characterise.kit_source(cell)
    folder = run_folder(build, line)
    with job_control.hold(folder, line):
        inputs = _inputs(stage, cell, corner, build)

        # a failed rerun must not leave the last run's result for the report to find
        saved = _saved(build, stage, cell, corner)
        saved.unlink(missing_ok=True)
        failed = release2.failure_path(build, corner, cell, stage)
        failed.unlink(missing_ok=True)
        try:
            if stage == "release1":
                result = characterise.release1(cell, setting, source, folder)
            elif stage == "release2ab":
                result = characterise.release2_ab(cell, setting, source, folder, inputs["first"])
            elif stage == "release2c":
                result = characterise.release2c(cell, setting, source, folder)
            elif stage == "handover":
                result = characterise.handover(cell, setting, source, folder, inputs["master"], inputs["second"])
            else:
                result = characterise.fine_setting(cell, setting, source, folder)
        except Exception as error:  # the report names every part that failed, and why
            if stage in STAGES[2:] + LATER_PARTS:
                failed.parent.mkdir(parents=True, exist_ok=True)
                failed.write_text(f"{error}\n", encoding="utf-8")
            raise
        result["seconds"] = time.monotonic() - start
        result["commit"] = report.commit()
        characterise.save(result, saved)
    return line, result["seconds"]


def unseen_job(line, build=BUILD):
    """The unseen-offset check of one cell and corner on the kit's own netlist: 'unseen CELL CORNER'."""
    fields = line.split()
    if len(fields) != 3 or fields[0] != "unseen":
        raise ValueError(f"job line '{line}' is not 'unseen CELL CORNER'")
    _, cell, corner = fields
    check_cells([cell])
    check_corners([corner])
    setting = devices.Setting.from_kit(corner)
    source = characterise.kit_source(cell)
    folder = run_folder(build, line)
    with job_control.hold(folder, line):
        pairs, deepest, shallowest = unseen.published(build / "release2c" / corner / f"{cell}.json", cell, corner)

        saved = build / "release2c" / corner / f"{cell}.unseen.json"
        saved.unlink(missing_ok=True)
        failed = release2.failure_path(build, corner, cell, "unseen")
        failed.unlink(missing_ok=True)
        try:
            context = devices.CellContext.build(cell, source, folder / "netlist")
            runs = unseen.kit_runs(context, setting, source, folder, f"{cell} at {corner}")
            checked = unseen.check(pairs, deepest, runs, shallowest)
        except Exception as error:  # the report names every part that failed, and why
            failed.parent.mkdir(parents=True, exist_ok=True)
            failed.write_text(f"{error}\n", encoding="utf-8")
            raise
        characterise.save(checked, saved)
    return line, max(edge["worst_pct"] for edge in checked.values())


def liberty_job(line, build=BUILD):
    """One bench of the Liberty stage: 'PART CELL CORNER' with PART one of library.PARTS."""
    fields = line.split()
    if len(fields) != 3 or fields[0] not in library.PARTS:
        raise ValueError(f"job line '{line}' is not 'PART CELL CORNER' with PART one of {', '.join(library.PARTS)}")
    part, cell, corner = fields
    check_cells([cell])
    check_corners([corner])
    start = time.monotonic()
    with job_control.hold(run_folder(build, line), line):
        bench = library.prepare_part(part, cell, corner, build)
        saved = library.result_path(build, corner, cell, part)
        failed = library.failure_path(build, corner, cell, part)
        try:
            result = bench()
        except Exception as error:  # the library lists every part that failed, and why
            failed.parent.mkdir(parents=True, exist_ok=True)
            failed.write_text(f"{error}\n", encoding="utf-8")
            saved.unlink(missing_ok=True)
            raise
        if part == "constraints":
            # the bench gives its ngspice CPU time as seconds, which the job's wall time takes over
            result["cpu_seconds"] = result["seconds"]
        result["seconds"] = time.monotonic() - start
        result["commit"] = report.commit()
        failed.unlink(missing_ok=True)
        characterise.save(result, saved)
    return line, result["seconds"]


def liberty_stage(args):
    """The benches of every cell and corner, then one library a corner from them and from release 2 (c)."""
    check_cells(args.cells)
    check_corners(args.corners)
    jobs = library.bench_order(args.cells, args.corners)
    if args.job_list:
        print("\n".join(jobs))
        return 0
    default_run = (list(args.cells) == list(library.DEFAULT_CELLS) and list(args.corners) == list(library.DEFAULT_CORNERS)
                   and not args.rewrite and not args.build_only)

    # A cell-corner that release 2 (c) left out cannot be written, so its benches are not run, and no
    # bench runs for a corner at which none of the cells was published.
    left = {corner: library.unpublished(args.build, args.cells, corner) for corner in args.corners}
    for corner, cells in left.items():
        if len(cells) == len(args.cells):
            raise library.LibraryError(f"release 2 (c) published none of the cells at {corner}, so no library can be "
                                       "written: " + "; ".join(f"{cell}: {', '.join(why)}" for cell, why in cells.items()))
        for cell, why in cells.items():
            print(f"no bench for {cell} at {corner}: {'; '.join(why)}")
    jobs = [line for line in jobs if line.split()[1] not in left[line.split()[2]]]

    start = time.monotonic()
    failures = []
    workers = 0
    if not args.rewrite:
        job_control.check_free(run_folder(args.build, line) for line in jobs)
        workers = min(args.jobs, len(jobs))
        failures = _pool(liberty_job, jobs, workers, args.build)
    wall = time.monotonic() - start
    command = "balancepoint liberty" + ("" if default_run else
                                        f" --cells {' '.join(args.cells)} --corners {' '.join(args.corners)}"
                                        + (" --rewrite" if args.rewrite else "")
                                        + (" --build-only" if args.build_only else ""))
    made = []
    for corner in args.corners:
        path, written, left_out = library.write_corner(args.build, corner, args.cells, library.made_by(command))
        checks = library.cross_checks(args.build, corner, [entry["cell"] for entry in written])
        made.append((corner, path, written, left_out, checks))
    # the whole stage: the benches, then the libraries and the cross-checks' own runs
    stage_wall = time.monotonic() - start
    for corner, path, written, left_out, checks in made:
        summary = {"corner": corner, "command": command, "commit": report.commit(), "wall": wall,
                   "stage_wall": stage_wall, "workers": workers, "jobs": len(jobs),
                   "written": [entry["cell"] for entry in written],
                   "left_out": left_out, "default_run": default_run, "cross_checks": checks}
        characterise.save(summary, library.folder(args.build, corner) / "summary.json")
        print(f"wrote {path}: {', '.join(summary['written'])}")
        for name, reasons in left_out.items():
            print(f"left out {name}: {'; '.join(reasons)}")
        for check in checks:
            difference = "" if check["difference"] is None else f", {1e12 * check['difference']:+.2f} ps from release 2 (c)"
            if "push_out_at_setup" in check:
                push = check["push_out_at_setup"]
                difference += (", where release 2 (c)'s bench does not capture" if push is None else
                               f", where release 2 (c)'s bench gives {100 * push:.2f}% push-out")
            print(f"setup of {check['cell']} {check['edge']} data at the reference slews: "
                  f"{1e12 * check['setup']:.2f} ps{difference}, {'passed' if check['passed'] else 'MISSED'}")
        if default_run:
            LIBRARIES.mkdir(exist_ok=True)
            committed = LIBRARIES / path.name
            committed.write_text(path.read_text())
            print(f"wrote {committed}")
    print(f"liberty: {report.counted(len(jobs), 'job')} on {report.counted(workers, 'worker')} in {wall:.1f} s, "
          f"the stage with its cross-checks in {stage_wall:.1f} s" if not args.rewrite else
          "liberty: written again from the kept bench results; no bench ran")
    if failures:
        print(f"liberty: {len(failures)} {'bench' if len(failures) == 1 else 'benches'} failed: "
              + "; ".join(f"{line}: {error}" for line, error in failures), file=sys.stderr)
        return 1
    return 0


def load_results(stage, build, cells, corners, unseen_run=True):
    if stage == "release1":
        return report.load(build / "release1", cells, corners)
    if stage == "release2ab":
        return report.load_release2_ab(build / "release2ab", cells, corners)
    return release2.collect(build, cells, corners, unseen_run)


def write_stage_report(stage, results, path, command, wall, workers, build=BUILD, with_fine=False):
    """with_fine: the run is the default one, whose job list holds the fine-setting comparison, so
    its result belongs to the same run as the table."""
    if stage == "release1":
        report.write(results, path, command, wall, workers)
    elif stage == "release2ab":
        report.write_release2_ab(results, path, command, wall, workers)
    else:
        fine = build / "release2c" / characterise.FINE_CORNER / f"{characterise.FINE_CELL}.fine.json"
        # the (a)(b) report of a run over the same cells and corners
        cells = list(dict.fromkeys(entry["cell"] for entry in results))
        corners = list(dict.fromkeys(entry["corner"] for entry in results))
        ab_report = (REPORTS if is_default(cells, corners, "release2ab") else build / "reports") / REPORT_NAMES["release2ab"]
        release2.write(results, path, command, wall, workers, fine if with_fine and fine.is_file() else None, ab_report)


def _print(function, line, figure):
    print(f"{line}: {figure:.1f} {'%' if function is unseen_job else 's'}", flush=True)


def _pool(function, lines, workers, build):
    failures = []
    with ProcessPoolExecutor(max_workers=workers, initializer=job_control.worker_start,
                             initargs=(os.getpid(),)) as pool:
        futures = {line: pool.submit(function, line, build) for line in lines}
        for line, future in futures.items():
            try:
                _, figure = future.result()
                _print(function, line, figure)
            except Exception as error:  # every job's failure is reported under its own name
                failures.append((line, error))
                print(f"{line}: FAILED {error}", file=sys.stderr, flush=True)
    return failures


def later_lines(lines, with_unseen):
    """The handover and unseen-offset jobs that follow release 2 (c)'s master bisections."""
    later = []
    for line in lines:
        stage, cell, corner = line.split()
        if stage == "release2c":
            if netlist.CELLS[cell].kind == "flip-flop":
                later.append(f"handover {cell} {corner}")
            if with_unseen:
                later.append(f"unseen {cell} {corner}")
    return later


def _pool_release2c(lines, extra, workers, build, with_unseen):
    """Master bisections first, and each cell-corner's handover and unseen-offset check as soon as
    its master result is written, in the same pool; extra lines run alongside."""
    failures = []
    with ProcessPoolExecutor(max_workers=workers, initializer=job_control.worker_start,
                             initargs=(os.getpid(),)) as pool:
        pending = {}

        def submit(function, line):
            pending[pool.submit(function, line, build)] = (function, line)

        for line in [*extra, *lines]:
            submit(run_job, line)
        while pending:
            done, _ = wait(pending, return_when=FIRST_COMPLETED)
            for future in done:
                function, line = pending.pop(future)
                try:
                    _, figure = future.result()
                except Exception as error:  # every job's failure is reported under its own name
                    failures.append((line, error))
                    print(f"{line}: FAILED {error}", file=sys.stderr, flush=True)
                    continue
                _print(function, line, figure)
                for later in later_lines([line], with_unseen):
                    submit(unseen_job if later.startswith("unseen") else run_job, later)
    return failures


def run_stage(args, stage):
    check_cells(args.cells)
    check_corners(args.corners)
    jobs = job_list(stage, args.cells, args.corners)
    if args.job_list:
        # the default release 2 (c) holds the fine-setting comparison too
        fine = [f"fine {characterise.FINE_CELL} {characterise.FINE_CORNER}"] \
            if stage == "release2c" and is_default(args.cells, args.corners, stage) else []
        print("\n".join(jobs + fine))
        return 0
    refit = getattr(args, "refit", False)
    no_unseen = getattr(args, "no_unseen", False)
    edges = tuple(getattr(args, "edges", transient.EDGES))
    default_run = is_default(args.cells, args.corners, stage) and not refit and not no_unseen \
        and edges == transient.EDGES
    path = report_path(args, REPORT_NAMES[stage], default_run)
    if stage == "release2ab":
        # every job needs its cell's release-1 result, so a missing one stops the run before it starts
        report.load(args.build / "release1", args.cells, args.corners)
    if stage == "release2c" and not (getattr(args, "refit", False) or edges != transient.EDGES):
        # the handover and the report need release 2 (a)(b) of every cell-corner
        report.load_release2_ab(args.build / "release2ab", args.cells, args.corners)

    partial = refit or edges != transient.EDGES
    fine = [f"fine {characterise.FINE_CELL} {characterise.FINE_CORNER}"] \
        if stage == "release2c" and default_run else []
    job_control.check_free(run_folder(args.build, line) for line in jobs + fine + later_lines(jobs, not no_unseen))

    start = time.monotonic()
    if stage != "release2c":
        workers = min(args.jobs, len(jobs))
        failures = _pool(run_job, jobs, workers, args.build)
    elif partial:
        # a refit or a rerun of some edges works on one cell's kept bisections at a time
        workers = 1
        failures = []
        for corner in args.corners:
            for cell in args.cells:
                line = f"{stage} {cell} {corner}"
                with job_control.hold(run_folder(args.build, line), line):
                    result = characterise.release2c(cell, devices.Setting.from_kit(corner),
                                                    characterise.kit_source(cell), run_folder(args.build, line),
                                                    refit=refit, edges=edges)
                    result["commit"] = report.commit()
                    characterise.save(result, args.build / stage / corner / f"{cell}.json")
                    print(f"{cell} {corner}: {'refitted' if refit else 'rerun ' + ' '.join(edges)}")
                    kept = args.build / stage / corner / f"{cell}.handover.json"
                    if refit and kept.is_file():
                        fitted = characterise.rejudge_handover(release2._read(kept, "handover result"), result)
                        characterise.save(fitted, kept)
                        print(f"{cell} {corner}: handover refitted")
    else:
        # every job runs at most two ngspice sessions at once
        workers = max(1, min(args.jobs // 2, len(jobs))) + len(fine)
        failures = _pool_release2c(jobs, fine, workers, args.build, not no_unseen)
    wall = time.monotonic() - start
    print(f"{stage}: {report.counted(len(jobs), 'job')} on {report.counted(workers, 'worker')} in {wall:.1f} s")
    stopped = [(line, error) for line, error in failures
               if stage != "release2c" or not isinstance(error, METHOD_ERRORS)]
    if stopped and stage != "release2c":
        return 1
    if failures:
        print(f"{stage}: {len(failures)} parts failed and are left out with their reasons")

    results = load_results(stage, args.build, args.cells, args.corners, not no_unseen)
    command = f"balancepoint {stage}" + ("" if default_run else
                                         f" --cells {' '.join(args.cells)} --corners {' '.join(args.corners)}"
                                         + (" --refit" if refit else "")
                                         + (f" --edges {' '.join(edges)}" if edges != transient.EDGES else "")
                                         + (" --no-unseen" if no_unseen else ""))
    write_stage_report(stage, results, path, f"{command} --jobs {args.jobs}", wall, workers, args.build,
                       with_fine=default_run)
    print(f"wrote {path}")
    if stopped:
        # a crash, a time-out or an ngspice error is no method's result, so the run fails
        print(f"{stage}: {len(stopped)} parts failed other than by the method: "
              + "; ".join(f"{line}: {error}" for line, error in stopped), file=sys.stderr)
        return 1
    return 0


def release1(args):
    return run_stage(args, "release1")


def release2ab(args):
    return run_stage(args, "release2ab")


def release2c(args):
    return run_stage(args, "release2c")


def one_job(args):
    first = args.line.split()[:1]
    function = unseen_job if first == ["unseen"] else liberty_job if first and first[0] in library.PARTS else run_job
    line, figure = function(args.line, args.build)
    _print(function, line, figure)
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
    # each edge's pair as a user reads it from the Liberty; the fitted range comes from release 2 (c)
    published, deepest, shallowest = unseen.published(
        args.build / "release2c" / setting.corner / f"{args.cell}.json", args.cell, setting.corner)
    written = args.liberty or library.library_path(args.build, setting.corner)
    source_of_pairs = args.pairs_from
    if source_of_pairs == "liberty-where-written":
        source_of_pairs = "liberty" if library_holds(written, args.cell) else "release2c"
        read_from = written if source_of_pairs == "liberty" else f"release 2 (c), since {written} leaves it out"
        print(f"{args.cell} at {setting.corner}: tau, T0 and tau_s read from {read_from}", file=sys.stderr)
    pairs = published if source_of_pairs == "release2c" else unseen.written_pairs(written, args.cell)
    keep = args.build / "unseen" / "signoff" / setting.corner / args.cell
    context = devices.CellContext.build(args.cell, source, Path(os.environ["SIGNOFF_DIR"]) / "netlist")
    runs = unseen.kit_runs(context, setting, source, keep, f"{args.cell} at {setting.corner}")
    checked = unseen.check(pairs, deepest, runs, shallowest)
    characterise.save(checked, Path(os.environ["SIGNOFF_DIR"]) / "unseen.json")
    for edge, entry in checked.items():
        print(f"{edge}_unseen_worst_err_pct = {entry['worst_pct']:.4g}")
        print(f"{edge}_unseen_points = {len(entry['points'])}")
        print(f"{edge}_unseen_beyond_deepest = {entry['beyond_deepest']}", flush=True)
        print(f"{edge}_tau_ps = {1e12 * pairs[edge][0]:.5g}")
    if netlist.CELLS[args.cell].kind == "flip-flop":
        handover_figures(args, setting, source, None if source_of_pairs == "release2c" else written)
    return 0


def library_holds(path, cell):
    """Whether a written library holds the cell; a missing or unreadable library is an error, not a no."""
    try:
        parsed = parse_liberty(Path(path).read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, LibertyParserError) as error:
        raise liberty.LibertyError(f"written library {path} cannot be read ({error})") from None
    return len(parsed.get_groups("cell", cell)) == 1


def handover_figures(args, setting, source, written):
    """tau_s as the library gives it (release 2 (c)'s where written is None) against the slave's
    tau_b, linearised afresh at its saddle on the netlist that signoff hands over, at the reference
    load on every output, and the spread of K between the handover bench's two edge times."""
    path = args.build / "release2c" / setting.corner / f"{args.cell}.handover.json"
    if not path.is_file():
        raise ValueError(f"published handover {path} is missing; run release2c for {args.cell} at {setting.corner}")
    published = release2._read(path, "published handover")
    spec = netlist.CELLS[args.cell]
    slave = devices.CellContext.build(args.cell, source, Path(os.environ["SIGNOFF_DIR"]) / "slave" / "netlist",
                                      spec=dataclasses.replace(spec, closed=1 - spec.closed))
    folder = Path(os.environ["SIGNOFF_DIR"]) / "slave"
    balance = devices.balance_point(slave, setting, folder)
    slave.loads = {pin: taumod.REFERENCE_LOAD for pin in spec.outputs}
    saddle = devices.saddle_point(slave, setting, balance, folder)
    tau_b = taumod.linearised(slave, saddle, setting.vdd, taumod.REFERENCE_LOAD, f"{args.cell} slave saddle")
    print(f"slave_tau_b_ps = {1e12 * tau_b:.5g}")
    slave_figures = None if written is None else liberty.read_metastability(written, args.cell)["slave"]
    for edge in transient.EDGES:
        if edge not in published.get("edges", {}):
            raise ValueError(f"published handover {path} has no {edge} data edge")
        judged = published["edges"][edge]
        tau_s = judged["tau_s"] if slave_figures is None else slave_figures[edge]["tau_s"]
        print(f"{edge}_tau_s_ps = {1e12 * tau_s:.5g}")
        print(f"{edge}_tau_s_err_pct = {100 * abs(handover.tau_s_error(tau_s, tau_b)):.4g}")
        print(f"{edge}_k_spread_pct = {100 * judged['k_spread']:.4g}")


# The median error of the constraints against the kit's tables. A wider bound, at most 50%, needs a
# measured reason, which is then written beside the goal.
CONSTRAINT_MEDIAN_PCT = 25
CONSTRAINT_MEDIAN_REASON = None
# Each file's corners, and the corners whose constraint median it bounds: every corner at which the
# kit ships a Liberty.
LIMITS_FILES = {"ci.limits.toml": (library.SAMPLE_CORNERS, library.SAMPLE_CORNERS),
                "library.limits.toml": (kitmod.CORNERS, tuple(name for name in kitmod.CORNERS
                                                               if name in kitmod.LIBERTY_STEMS))}


def limits_text(corners, goals=()):
    """A limits file for signoff: the kit, the corners from the kit's corner table, and the goal on the
    constraints' median error at each corner of goals, which must be one whose kit ships a Liberty."""
    lines = ["# Written by `balancepoint limits` from the kit's corner table; do not edit by hand.",
             'kind = "models"', f'kit = "{kitmod.KIT}"']
    table = kitmod.corner_table()
    for name in corners:
        corner = table[name]
        lines += ["", "[[corner]]", f'name = "{corner.name}"', f'process = "{corner.name}"',
                  f"vdd = {corner.vdd:g}", f"temp = {corner.temp:g}"]
        if corner.kit_table is None:
            lines.append(f'unlike_kit = "the kit ships no Liberty at {corner.name}, so no table is compared"')
    for name in goals:
        if table[name].kit_table is None:
            raise kitmod.KitError(f"corner {name}: the kit ships no Liberty there to bound a median against")
        lines += ["", "[[goal]]", f'figure = "kit_median_error_{name}_constraints_pct"', f"max = {CONSTRAINT_MEDIAN_PCT}"]
        if CONSTRAINT_MEDIAN_REASON:
            lines.insert(-2, f"# {CONSTRAINT_MEDIAN_REASON}")
    return "\n".join(lines) + "\n"


def limits(args):
    """signoff/ci.limits.toml (tt, the CI sample's corner) and signoff/library.limits.toml (every corner)."""
    for name, (corners, goals) in LIMITS_FILES.items():
        path = Path(args.folder) / name
        path.write_text(limits_text(corners, goals))
        print(f"wrote {path}")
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


def write_liberty_report(args):
    """reports/liberty.md from the Liberty stage's results and signoff's judgement of the libraries."""
    args.cells = args.cells or list(library.DEFAULT_CELLS)
    args.corners = args.corners or list(library.DEFAULT_CORNERS)
    check_cells(args.cells)
    check_corners(args.corners)
    stage_runs = []
    for corner in args.corners:
        summary = library.folder(args.build, corner) / "summary.json"
        if summary.is_file():
            summary = json.loads(summary.read_text(encoding="utf-8"))
            stage_runs.append(summary.get("default_run") is True)
            if not set(summary.get("written", [])) <= set(args.cells):
                raise ValueError(f"the library at {corner} holds {', '.join(summary['written'])}, not the cells named")
    # the committed report belongs to libraries that the default stage run wrote
    default_run = (list(args.cells) == list(library.DEFAULT_CELLS) and list(args.corners) == list(library.DEFAULT_CORNERS)
                   and list(args.signoff) == [library.SIGNOFF_REPORT] and all(stage_runs))
    path = report_path(args, "liberty.md", default_run)
    command = "balancepoint report --stage liberty" + ("" if default_run else
                                                        f" --cells {' '.join(args.cells)} --corners {' '.join(args.corners)}"
                                                        f" --signoff {' '.join(map(str, args.signoff))}")
    written, plot = library.write_report(args.build, args.corners, args.signoff, path, command)
    print(f"wrote {written} and {plot}")
    return 0


def write_report(args):
    if args.stage == "liberty":
        return write_liberty_report(args)
    args.cells = args.cells or list(STAGE_DEFAULTS[args.stage][0])
    args.corners = args.corners or list(STAGE_DEFAULTS[args.stage][1])
    check_cells(args.cells)
    check_corners(args.corners)
    default_run = is_default(args.cells, args.corners, args.stage)
    path = report_path(args, REPORT_NAMES[args.stage], default_run)
    results = load_results(args.stage, args.build, args.cells, args.corners)
    command = f"balancepoint report --stage {args.stage}" + ("" if default_run else
                                                             f" --cells {' '.join(args.cells)} --corners {' '.join(args.corners)}")
    write_stage_report(args.stage, results, path, command, None, None, args.build, with_fine=default_run)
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
        command.add_argument("--jobs", type=positive_count, default=len(os.sched_getaffinity(0)) or 1)
        command.add_argument("--report", type=Path,
                             help=f"default: reports/{REPORT_NAMES[stage]} for the default run, else under --build")
        command.add_argument("--job-list", action="store_true", help="print the job list and stop")
        command.set_defaults(handler=handler)

    command = commands.add_parser("liberty", help="delay, slew, capacitance and constraint tables, and one "
                                  "Liberty library a corner with the release-2 (c) figures")
    command.add_argument("--cells", nargs="+", default=list(library.DEFAULT_CELLS))
    command.add_argument("--corners", nargs="+", default=list(library.DEFAULT_CORNERS))
    command.add_argument("--jobs", type=positive_count, default=len(os.sched_getaffinity(0)) or 1)
    command.add_argument("--rewrite", action="store_true",
                         help="write the libraries again from the kept bench results, simulating nothing")
    command.add_argument("--build-only", action="store_true",
                         help=f"write under the build folder only, leaving {LIBRARIES}/ as it is")
    command.add_argument("--job-list", action="store_true", help="print the job list and stop")
    command.set_defaults(handler=liberty_stage)

    command = commands.add_parser("job", help="run one line of the job list")
    command.add_argument("line")
    command.set_defaults(handler=one_job)

    command = commands.add_parser("bench", help="release-1 bench of one cell under signoff")
    command.add_argument("cell")
    command.set_defaults(handler=bench)

    command = commands.add_parser("unseen", help="unseen-offset check of one cell under signoff")
    command.add_argument("cell")
    command.add_argument("--liberty", type=Path, help="the library to read tau and T0 from; default: the "
                         "corner's library under the build folder")
    command.add_argument("--pairs-from", choices=("liberty", "release2c", "liberty-where-written"), default="liberty",
                         help="read tau, T0 and tau_s from the library (default) or from release 2 (c)'s results, "
                         "where no library is written yet; liberty-where-written reads the library where it holds "
                         "the cell and release 2 (c) where the cell is left out at that corner")
    command.set_defaults(handler=unseen_bench)

    command = commands.add_parser("report", help="write a stage's report from the build folder")
    command.add_argument("--stage", choices=(*STAGES, "liberty"), default="release1")
    command.add_argument("--signoff", type=Path, nargs="+", default=[library.SIGNOFF_REPORT],
                         help="signoff's report.json on the libraries, or one a corner, for --stage liberty")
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

    command = commands.add_parser("limits", help="write the signoff limits files from the kit")
    command.add_argument("--folder", type=Path, default=Path("signoff"))
    command.set_defaults(handler=limits)

    args = parser.parse_args(argv)
    before = job_control.on_stop()
    try:
        kitmod.check_pdk()
        return args.handler(args)
    except (spice.SpiceError, kitmod.KitError, netlist.NetlistError, transient.BisectionError, ValueError,
            liberty.LibertyError, OSError) as error:
        print(f"balancepoint: {error}", file=sys.stderr)
        return 1
    finally:
        job_control.restore(before)


if __name__ == "__main__":
    sys.exit(main())
