import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from balancepoint import characterise, cli, kit, netlist
from balancepoint.spice import SpiceError

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "balancepoint.limits.toml"
FLIPFLOP = "sg13g2_dfrbp_1"
LATCH = "sg13g2_dlhq_1"


@pytest.fixture
def no_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                 "SIGNOFF_DIR", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    return monkeypatch


# Limits file

def test_limits_match_committed_file(tmp_path):
    written = tmp_path / "balancepoint.limits.toml"
    assert cli.main(["limits", "--output", str(written)]) == 0
    assert written.read_text() == LIMITS.read_text()


def test_limits_to_a_missing_folder(tmp_path, capsys):
    target = tmp_path / "missing" / "balancepoint.limits.toml"
    assert cli.main(["limits", "--output", str(target)]) == 1
    assert str(target) in capsys.readouterr().err


# Job list

def test_job_list(capsys):
    status = cli.main(["release1", "--cells", FLIPFLOP, LATCH, "--corners", "tt", "ss", "--job-list"])
    assert status == 0
    assert capsys.readouterr().out.splitlines() == [
        f"{FLIPFLOP} tt", f"{LATCH} tt", f"{FLIPFLOP} ss", f"{LATCH} ss"]


def test_default_job_list_is_every_cell_at_every_corner(capsys):
    assert cli.main(["release1", "--job-list"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 30
    assert lines[0] == f"{FLIPFLOP} tt"
    assert lines[-1] == "sg13g2_dllrq_1 fs"
    assert {line.split()[0] for line in lines} == set(netlist.CELLS)
    assert {line.split()[1] for line in lines} == set(kit.CORNERS)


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


def test_job_line_garbled(capsys):
    assert cli.main(["job", FLIPFLOP]) == 1
    assert f"job line '{FLIPFLOP}' is not 'CELL CORNER'" in capsys.readouterr().err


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
