import dataclasses
import json
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from balancepoint import characterise, cli, kit, netlist
from balancepoint.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ("ci.limits.toml", "library.limits.toml")
FLIPFLOP = "sg13g2_dfrbp_1"
LATCH = "sg13g2_dlhq_1"


@pytest.fixture
def no_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                 "SIGNOFF_DIR", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    return monkeypatch


# Limits file

def test_limits_match_committed_files(tmp_path):
    assert cli.main(["limits", "--folder", str(tmp_path)]) == 0
    for name in LIMITS:
        assert (tmp_path / name).read_text() == (ROOT / "signoff" / name).read_text()


def test_ci_limits_hold_tt_alone_and_the_release_every_corner(tmp_path):
    assert cli.main(["limits", "--folder", str(tmp_path)]) == 0
    corners = {name: re.findall(r'^name = "(\w+)"', (tmp_path / name).read_text(), re.MULTILINE) for name in LIMITS}
    assert corners == {"ci.limits.toml": ["tt"], "library.limits.toml": list(kit.CORNERS)}
    goals = {name: re.findall(r'^figure = "kit_median_error_(\w+)_constraints_pct"\nmax = (\d+)$',
                              (tmp_path / name).read_text(), re.MULTILINE) for name in LIMITS}
    assert goals == {"ci.limits.toml": [("tt", "25")],
                     "library.limits.toml": [("tt", "25"), ("ss", "25"), ("ff", "25")]}


def test_a_constraint_goal_at_a_corner_without_kit_tables_is_refused():
    with pytest.raises(kit.KitError, match="corner sf: the kit ships no Liberty"):
        cli.limits_text(kit.CORNERS, ("tt", "sf"))


def test_limits_to_a_missing_folder(tmp_path, capsys):
    target = tmp_path / "missing"
    assert cli.main(["limits", "--folder", str(target)]) == 1
    assert str(target) in capsys.readouterr().err


# Job list

def test_job_list(capsys):
    status = cli.main(["release1", "--cells", FLIPFLOP, LATCH, "--corners", "tt", "ss", "--job-list"])
    assert status == 0
    assert capsys.readouterr().out.splitlines() == [
        f"release1 {FLIPFLOP} tt", f"release1 {LATCH} tt", f"release1 {FLIPFLOP} ss", f"release1 {LATCH} ss"]


def test_default_job_list_is_every_cell_at_every_corner(capsys):
    assert cli.main(["release1", "--job-list"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 30
    assert lines[0] == f"release1 {FLIPFLOP} tt"
    assert lines[-1] == "release1 sg13g2_dllrq_1 fs"
    assert {line.split()[1] for line in lines} == set(netlist.CELLS)
    assert {line.split()[2] for line in lines} == set(kit.CORNERS)


def test_default_liberty_run_is_every_cell_at_every_corner(capsys):
    assert cli.main(["liberty", "--job-list"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3 * 30
    # the longest benches first: every constraint bench, then the other parts, the scan flip-flop's,
    # then the flip-flops', the latch with reset's and the plain latch's, each part at every corner in turn
    assert lines[:6] == [f"constraints sg13g2_sdfrbp_1 {corner}" for corner in kit.CORNERS] + \
        [f"constraints {FLIPFLOP} tt"]
    assert all(line.startswith("constraints ") for line in lines[:30])
    assert lines[30:32] == ["power sg13g2_sdfrbp_1 tt", "power sg13g2_sdfrbp_1 ss"]
    cells = list(dict.fromkeys(line.split()[1] for line in lines))
    assert cells == ["sg13g2_sdfrbp_1", FLIPFLOP, "sg13g2_dfrbp_2", "sg13g2_dfrbpq_1", "sg13g2_dllrq_1", LATCH]
    assert lines[-1] == f"arcs {LATCH} fs"
    assert {tuple(line.split()[1:]) for line in lines} == {(cell, corner) for cell in netlist.CELLS
                                                           for corner in kit.CORNERS}


@pytest.mark.parametrize("cells, corners, expected", [
    (cli.DEFAULT_CELLS, cli.DEFAULT_CORNERS, "reports/release1.md"),
    ([FLIPFLOP], cli.DEFAULT_CORNERS, "build/reports/release1.md"),
    (cli.DEFAULT_CELLS, ["tt"], "build/reports/release1.md"),
    (list(reversed(cli.DEFAULT_CELLS)), cli.DEFAULT_CORNERS, "build/reports/release1.md"),
])
def test_only_the_default_run_writes_the_committed_report(cells, corners, expected):
    args = SimpleNamespace(report=None, build=Path("build"))
    default_run = cli.is_default(cells, corners)
    assert cli.report_path(args, "release1.md", default_run) == Path(expected)
    args.report = Path("elsewhere.md")
    assert cli.report_path(args, "release1.md", default_run) == Path("elsewhere.md")


def test_build_in_the_project_folder_keeps_the_committed_report(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "reports").mkdir()
    status = cli.main(["--build", ".", "report", "--cells", FLIPFLOP, "--corners", "tt"])
    assert status == 1
    assert "would overwrite reports/release1.md" in capsys.readouterr().err
    assert list((tmp_path / "reports").iterdir()) == []
    # the job list writes no report, so it is still given
    assert cli.main(["--build", ".", "release1", "--cells", FLIPFLOP, "--job-list"]) == 0


def test_job_list_unknown_cell(capsys):
    assert cli.main(["release1", "--cells", FLIPFLOP, "sg13g2_nocell", "--job-list"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "cell sg13g2_nocell is not in the ihp-sg13g2 cell listing" in captured.err


def test_job_list_unknown_corner(capsys):
    assert cli.main(["release1", "--corners", "tt", "nocorner", "--job-list"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "corner nocorner is not one of tt, ss, ff, sf, fs of kit ihp-sg13g2" in captured.err


def test_job_list_cell_without_table_entry(capsys):
    assert cli.main(["release1", "--cells", "sg13g2_inv_1", "--job-list"]) == 1
    assert "sg13g2_inv_1" in capsys.readouterr().err


@pytest.mark.parametrize("line", [FLIPFLOP, f"{FLIPFLOP} tt", f"release3 {FLIPFLOP} tt", f"release1 {FLIPFLOP} tt x"])
def test_job_line_garbled(line, capsys):
    assert cli.main(["job", line]) == 1
    assert f"job line '{line}' is not 'STAGE CELL CORNER' with STAGE one of release1, release2ab" in capsys.readouterr().err


def test_job_line_of_one_word_names_every_kind_of_job(capsys):
    assert cli.main(["job", "power_sg13g2_dlhq_1_tt"]) == 1
    assert ("with STAGE one of release1, release2ab, release2c, handover, fine, unseen, arcs, constraints, power"
            in capsys.readouterr().err)


# Failed jobs

@pytest.mark.slow
def test_failed_job_keeps_finished_results(tmp_path, monkeypatch, capsys):
    # The pool forks, so the workers see this patch and the latch fails without running ngspice.
    release1 = characterise.release1

    def planted(cell, setting, source, folder, fitted=None):
        if cell == LATCH:
            raise SpiceError(f"planted failure of {cell}")
        return release1(cell, setting, source, folder, fitted)

    monkeypatch.setattr(characterise, "release1", planted)
    summary = tmp_path / "r.md"
    status = cli.main(["--build", str(tmp_path), "release1", "--cells", FLIPFLOP, LATCH,
                       "--corners", "tt", "--jobs", "2", "--report", str(summary)])
    assert status == 1
    captured = capsys.readouterr()
    assert f"{LATCH} tt: FAILED planted failure of {LATCH}" in captured.err
    assert f"{FLIPFLOP} tt: " in captured.out
    assert not summary.exists()

    kept = tmp_path / "release1" / "tt" / f"{FLIPFLOP}.json"
    result = json.loads(kept.read_text())
    assert result["cell"] == FLIPFLOP
    assert len(result["devices"]) == 7
    assert not (tmp_path / "release1" / "tt" / f"{LATCH}.json").exists()

    # the kept result is enough for the report on its own
    assert cli.main(["--build", str(tmp_path), "report", "--cells", FLIPFLOP, "--corners", "tt",
                     "--report", str(summary)]) == 0
    assert f"| {FLIPFLOP} | tt | " in summary.read_text()


def test_unexpected_job_error_names_job(tmp_path, monkeypatch, capsys):
    def planted(cell, setting, source, folder, fitted=None):
        if cell == LATCH:
            raise KeyError("vbal")
        return {"cell": cell}

    monkeypatch.setattr(characterise, "release1", planted)
    status = cli.main(["--build", str(tmp_path), "release1", "--cells", FLIPFLOP, LATCH,
                       "--corners", "tt", "--jobs", "2", "--report", str(tmp_path / "r.md")])
    assert status == 1
    assert f"{LATCH} tt: FAILED" in capsys.readouterr().err


def test_report_without_results(tmp_path, capsys):
    status = cli.main(["--build", str(tmp_path), "report", "--cells", FLIPFLOP,
                       "--report", str(tmp_path / "r.md")])
    assert status == 1
    missing = tmp_path / "release1" / "tt" / f"{FLIPFLOP}.json"
    assert f"release-1 result {missing} is missing" in capsys.readouterr().err
    assert not (tmp_path / "r.md").exists()


# Signoff bench

def test_bench_without_signoff(no_signoff, capsys):
    assert cli.main(["bench", FLIPFLOP]) == 1
    assert "environment variable SIGNOFF_HEADER is not set" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_NETLIST"])
def test_bench_without_folder_or_netlist(no_signoff, capsys, tmp_path, name):
    settings = {"SIGNOFF_HEADER": str(tmp_path / "models.lib"), "SIGNOFF_CORNER": "tt",
                "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25",
                "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": str(tmp_path / "cell.spice")}
    del settings[name]
    for key, value in settings.items():
        no_signoff.setenv(key, value)
    assert cli.main(["bench", FLIPFLOP]) == 1
    assert f"environment variable {name} is not set" in capsys.readouterr().err


def test_bench_garbled_supply(no_signoff, capsys, tmp_path):
    for key, value in {"SIGNOFF_HEADER": str(tmp_path / "models.lib"), "SIGNOFF_CORNER": "tt",
                       "SIGNOFF_VDD": "1.2V", "SIGNOFF_TEMP": "25"}.items():
        no_signoff.setenv(key, value)
    assert cli.main(["bench", FLIPFLOP]) == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err


# Repairs from the first review, case by case

@pytest.mark.slow
def test_readme_example_keeps_the_committed_reports(tmp_path, monkeypatch, capsys):
    # Case 1: the README's example for other cells and corners, run as written there.
    example = re.search(r"`\.venv/bin/balancepoint (release1 --cells [^`]+)`", (ROOT / "README.md").read_text())
    assert example, "the README names no release1 example with --cells"
    argv = example.group(1).split()
    monkeypatch.chdir(tmp_path)
    shutil.copytree(ROOT / "reports", tmp_path / "reports")
    before = {path.name: path.read_bytes() for path in (tmp_path / "reports").iterdir()}
    assert cli.main([*argv, "--jobs", "2"]) == 0
    assert {path.name: path.read_bytes() for path in (tmp_path / "reports").iterdir()} == before

    written = (tmp_path / "build" / "reports" / "release1.md").read_text()
    cells = argv[argv.index("--cells") + 1:argv.index("--corners")]
    corners = argv[argv.index("--corners") + 1:]
    assert f"`balancepoint {' '.join(argv)} --jobs 2`" in written
    assert f"It covers {len(cells) * len(corners)} cell-corners: {', '.join(cells)} at {', '.join(corners)}." in written
    rows = re.findall(r"^\| (sg13g2_\w+) \| (\w+) \|", written, re.MULTILINE)
    assert rows and {cell for cell, _ in rows} == set(cells)
    # a sentence that holds only when sg13g2_dfrbp_1 is in the run
    assert "(the device table below)" not in written
    assert (tmp_path / "build" / "reports" / "release1_errors.png").is_file()


@pytest.mark.parametrize("argv", [
    ["loops", "--cells", "sg13g2_dlhr_1"],
    ["report", "--cells", "sg13g2_dlhr_1"],
    ["release1", "--cells", "sg13g2_dlhr_1", "--job-list"],
    ["job", "release1 sg13g2_dlhr_1 tt"],
])
def test_cell_outside_the_table_is_refused_by_every_command(argv, tmp_path, capsys):
    # Case 2: the same clear error from every command, before anything runs.
    if argv[0] in ("report", "loops"):
        argv = [*argv, "--report", str(tmp_path / "out" / "r.md")]
    assert cli.main(["--build", str(tmp_path), *argv]) == 1
    captured = capsys.readouterr()
    assert "cell sg13g2_dlhr_1 of kit ihp-sg13g2 has no entry in balancepoint's cell table" in captured.err
    assert "Traceback" not in captured.err
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("argv", [
    ["report", "--corners", "xx"],
    ["report", "--corners", "tt", "xx"],
    ["loops", "--corner", "xx"],
    ["job", f"release2ab {FLIPFLOP} xx"],
])
def test_unknown_corner_is_refused_as_such(argv, tmp_path, capsys):
    # Case 3: an unknown corner is named as unknown, not as a missing result.
    if argv[0] in ("report", "loops"):
        argv = [*argv, "--report", str(tmp_path / "r.md")]
    assert cli.main(["--build", str(tmp_path), *argv]) == 1
    error = capsys.readouterr().err
    assert "corner xx is not one of tt, ss, ff, sf, fs of kit ihp-sg13g2" in error
    assert "missing" not in error


@pytest.mark.parametrize("command", [["release1", "--job-list"], ["limits"], ["report"], ["loops"]])
def test_pdk_of_another_kit_is_refused_by_every_command(command, monkeypatch, tmp_path, capsys):
    # Case 4: PDK=nokit is refused with its name; unset and ihp-sg13g2 go on. Every report goes
    # to tmp_path, so a regression here cannot touch the committed reports.
    monkeypatch.setenv("PDK", "nokit")
    if command[0] in ("report", "loops"):
        command = [*command, "--report", str(tmp_path / "r.md")]
    if command[0] == "limits":
        command = [*command, "--folder", str(tmp_path)]
    assert cli.main(["--build", str(tmp_path), *command]) == 1
    captured = capsys.readouterr()
    assert "PDK is set to nokit, but balancepoint runs only on kit ihp-sg13g2" in captured.err
    assert captured.out == ""


@pytest.mark.parametrize("value", [None, "ihp-sg13g2"])
def test_pdk_unset_or_ours_goes_on(value, monkeypatch, capsys):
    if value is None:
        monkeypatch.delenv("PDK", raising=False)
    else:
        monkeypatch.setenv("PDK", value)
    assert cli.main(["release1", "--cells", FLIPFLOP, "--corners", "tt", "--job-list"]) == 0
    assert capsys.readouterr().out == f"release1 {FLIPFLOP} tt\n"


@pytest.mark.parametrize("value, message", [
    ("0", "0 is below one"), ("-3", "-3 is below one"), ("two", "'two' is not a whole number"), ("1.5", "'1.5' is not")])
def test_jobs_below_one_is_refused(value, message, capsys):
    # Case 5: a worker count below one is refused by the parser.
    with pytest.raises(SystemExit) as stop:
        cli.main(["release1", "--jobs", value, "--job-list"])
    assert stop.value.code == 2
    assert message in capsys.readouterr().err


def test_one_job_is_accepted(capsys):
    assert cli.main(["release1", "--cells", LATCH, "--corners", "tt", "--jobs", "1", "--job-list"]) == 0


def test_bench_netlist_not_utf8_is_named(no_signoff, capsys, tmp_path):
    # Case 6: signoff hands over a netlist that is not UTF-8.
    netlist_path = tmp_path / "cell.spice"
    netlist_path.write_bytes(b".subckt sg13g2_dfrbp_1 D CLK\n* \xff\xfe\n.ends\n")
    header = tmp_path / "models.lib"
    header.write_text("* models\n")
    for key, value in {"SIGNOFF_HEADER": str(header), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2",
                       "SIGNOFF_TEMP": "25", "SIGNOFF_DIR": str(tmp_path / "run"),
                       "SIGNOFF_NETLIST": str(netlist_path)}.items():
        no_signoff.setenv(key, value)
    assert cli.main(["bench", FLIPFLOP]) == 1
    error = capsys.readouterr().err
    assert f"{netlist_path}: cannot read netlist for cell {FLIPFLOP}" in error
    assert "can't decode byte 0xff" in error


def test_result_not_utf8_is_named(tmp_path, capsys):
    path = tmp_path / "release1" / "tt" / f"{FLIPFLOP}.json"
    path.parent.mkdir(parents=True)
    path.write_bytes(b'{"cell": "\xff"}')
    assert cli.main(["--build", str(tmp_path), "report", "--cells", FLIPFLOP, "--corners", "tt",
                     "--report", str(tmp_path / "r.md")]) == 1
    assert f"release-1 result {path} is garbled" in capsys.readouterr().err


def test_release1_of_a_cell_held_in_reset_fails_clearly(tmp_path, monkeypatch, capsys):
    # Case 7: a wrong table entry holds RESET_B at 0; the run stops at the tracer, before ngspice.
    wrong = dataclasses.replace(netlist.CELLS[FLIPFLOP], held={"RESET_B": 0})
    monkeypatch.setitem(netlist.CELLS, FLIPFLOP, wrong)
    status = cli.main(["--build", str(tmp_path), "release1", "--cells", FLIPFLOP, "--corners", "tt",
                       "--jobs", "1", "--report", str(tmp_path / "r.md")])
    assert status == 1
    error = capsys.readouterr().err
    assert (f"{FLIPFLOP} tt: FAILED" in error and "with CLK=1 and held pins RESET_B=0 the loop is forced "
            "(net4 at 0 and net6 at 1), so it has no balance point" in error)
    assert not (tmp_path / "runs" / "release1" / "tt" / FLIPFLOP / "balance").exists()
    assert not (tmp_path / "r.md").exists()


@pytest.mark.parametrize("load, message", [
    ("abc", "load 'abc' is not a SPICE value such as 10f"),
    ("10fF", "load '10fF' is not a SPICE value"),
    ("0", "load 0 is 0 F"),
    ("-10f", "load -10f is -1e-14 F"),
    ("1.001p", "load 1.001p is 1.001e-12 F"),
])
def test_loops_refuses_a_bad_load(load, message, tmp_path, capsys):
    # Found by running the README's loops example with a bad load: ngspice failed after the first runs.
    status = cli.main(["--build", str(tmp_path), "loops", "--cells", LATCH, f"--loads={load}",
                       "--report", str(tmp_path / "r.md")])
    assert status == 1
    assert message in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_loops_takes_a_load_at_the_limit():
    cli.check_loads(["1p", "1e-12", "0.1f"])


# Which library the unseen-offset bench reads

def test_library_holds_the_cells_it_was_written_with(tmp_path):
    from balancepoint import liberty
    cells = json.loads((ROOT / "tests" / "cases" / "liberty" / "cells.json").read_text())["cells"]
    path = liberty.write(tmp_path / "latch.lib", "tt", liberty.kit_header("tt"),
                         [entry for entry in cells if entry["cell"] == LATCH], "made by test_cli.py")
    assert cli.library_holds(path, LATCH)
    assert not cli.library_holds(path, FLIPFLOP)


@pytest.mark.parametrize("text", [None, "library (x) { cell (", b"\xff\xfe"])
def test_library_holds_refuses_a_missing_or_garbled_library(tmp_path, text):
    from balancepoint import liberty
    path = tmp_path / "balancepoint_tt.lib"
    if isinstance(text, bytes):
        path.write_bytes(text)
    elif text is not None:
        path.write_text(text)
    with pytest.raises(liberty.LibertyError, match="balancepoint_tt.lib cannot be read"):
        cli.library_holds(path, LATCH)


@pytest.mark.parametrize("written, expected", [(True, "liberty"), (False, "release2c")])
def test_unseen_bench_reads_the_library_where_it_holds_the_cell(no_signoff, monkeypatch, tmp_path, capsys,
                                                                  written, expected):
    # The library's pair and release 2 (c)'s differ, so the pair the check was given shows its source.
    from balancepoint import liberty, unseen
    cells = json.loads((ROOT / "tests" / "cases" / "liberty" / "cells.json").read_text())["cells"]
    path = liberty.write(tmp_path / "balancepoint_ss.lib", "ss", liberty.kit_header("ss"),
                         [entry for entry in cells if entry["cell"] == LATCH or written], "made by test_cli.py")
    for name, value in {"SIGNOFF_HEADER": str(tmp_path / "models.lib"), "SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "1.08",
                        "SIGNOFF_TEMP": "125", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": str(tmp_path)}.items():
        no_signoff.setenv(name, value)
    published = {"rise": (1e-12, 2e-12), "fall": (3e-12, 4e-12)}
    given = []
    monkeypatch.setattr(unseen, "published", lambda *args: (published, 1e-12, 1e-10))
    monkeypatch.setattr(cli.devices.CellContext, "build", lambda *args, **kwargs: None)
    monkeypatch.setattr(unseen, "kit_runs", lambda *args: None)
    monkeypatch.setattr(unseen, "check", lambda pairs, *args: given.append(pairs) or {
        edge: {"worst_pct": 0.0, "points": [], "beyond_deepest": False} for edge in pairs})
    monkeypatch.setattr(cli, "handover_figures", lambda *args: given.append(args[-1]))
    assert cli.main(["unseen", FLIPFLOP, "--liberty", str(path), "--pairs-from", "liberty-where-written"]) == 0
    library_pair = liberty.read_metastability(path, FLIPFLOP)["edges"]["rise"] if written else None
    if expected == "liberty":
        assert given[0]["rise"] == pytest.approx((library_pair["tau"], library_pair["t0"]))
        assert given[1] == path
    else:
        assert given == [published, None]
        assert f"release 2 (c), since {path} leaves it out" in capsys.readouterr().err
