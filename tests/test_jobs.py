import json
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from balancepoint import characterise, cli, jobs, library, report

ROOT = Path(__file__).resolve().parents[1]
FLIPFLOP = "sg13g2_dfrbp_1"
LATCH = "sg13g2_dlhq_1"
POLLS = 600


# Processes under a command

def _parents():
    parents = {}
    for entry in Path("/proc").iterdir():
        if entry.name.isdigit():
            try:
                fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
            except OSError:
                continue
            parents[int(entry.name)] = (int(fields[1]), fields[0])
    return parents


def descendants(pid):
    """Every live process under pid, with its command name."""
    parents = _parents()
    found, frontier = {}, [pid]
    while frontier:
        parent = frontier.pop()
        for child, (ppid, _) in parents.items():
            if ppid == parent and child not in found:
                found[child] = Path(f"/proc/{child}/comm").read_text().strip() if Path(f"/proc/{child}").exists() else "?"
                frontier.append(child)
    return found


def alive(pid):
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except OSError:
        return False
    return state != "Z"


def start(build, *argv):
    environment = dict(os.environ, PDK="ihp-sg13g2")
    return subprocess.Popen([sys.executable, "-m", "balancepoint.cli", "--build", str(build), *argv],
                            cwd=ROOT, env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def wait_for_ngspice(command):
    for _ in range(POLLS):
        under = descendants(command.pid)
        if "ngspice" in under.values():
            return under
        assert command.poll() is None, f"the command ended before any ngspice started: {command.communicate()}"
        time.sleep(0.1)
    raise AssertionError("no ngspice started under the command")


def stop_and_check(command, number, results):
    under = wait_for_ngspice(command)
    time.sleep(1.0)
    under.update(descendants(command.pid))
    command.send_signal(number)
    _, err = command.communicate(timeout=120)
    assert command.returncode == 128 + number, err
    assert f"stopped by {signal.Signals(number).name}" in err
    left = {pid: name for pid, name in under.items() if alive(pid)}
    assert not left, f"still running after the command ended: {left}"

    # nothing is written once the command has ended
    for _ in range(20):
        assert not list(results.glob("*.json")), list(results.glob("*.json"))
        time.sleep(0.2)


@pytest.mark.parametrize("number", [signal.SIGTERM, signal.SIGINT])
def test_a_stopped_stage_leaves_no_worker_or_ngspice(number, tmp_path):
    command = start(tmp_path, "release1", "--cells", FLIPFLOP, LATCH, "--corners", "tt", "--jobs", "2",
                    "--report", str(tmp_path / "r.md"))
    stop_and_check(command, number, tmp_path / "release1" / "tt")
    assert not (tmp_path / "r.md").exists()


def test_a_stopped_job_leaves_no_ngspice(tmp_path):
    command = start(tmp_path, "job", f"fine {FLIPFLOP} tt")
    stop_and_check(command, signal.SIGTERM, tmp_path / "release2c" / "tt")


# Two runs of one folder

def test_a_second_run_of_one_folder_is_refused_naming_the_first(tmp_path):
    # The first run must still hold its folder when the second starts, so it is the fine job, which
    # runs for half an hour; a release-1 job could end first on a loaded machine.
    line = f"fine {FLIPFLOP} tt"
    first = start(tmp_path, "job", line)
    try:
        lock = tmp_path / "runs" / "fine" / "tt" / f"{FLIPFLOP}.lock"
        for _ in range(POLLS):
            if lock.is_file() and f"pid {first.pid}" in lock.read_text():
                break
            assert first.poll() is None, first.communicate()
            time.sleep(0.1)
        else:
            raise AssertionError("the first run never held its folder")
        second = start(tmp_path, "job", line)
        _, err = second.communicate(timeout=60)
        assert second.returncode == 1
        assert f"job '{line}' refused" in err
        assert f"pid {first.pid}" in err
        assert first.poll() is None

    finally:
        first.send_signal(signal.SIGTERM)
        first.communicate(timeout=120)


def test_a_stage_naming_a_held_folder_starts_no_job(tmp_path):
    folder = tmp_path / "runs" / "release1" / "ff" / "sg13g2_dfrbpq_1"
    holder = subprocess.Popen(
        [sys.executable, "-c", "import sys; from pathlib import Path; from balancepoint import jobs\n"
         f"with jobs.hold(Path({str(folder)!r}), 'release1 sg13g2_dfrbpq_1 ff'):\n"
         "    print('held', flush=True); sys.stdin.read()"],
        stdin=subprocess.PIPE, stdout=subprocess.PIPE, text=True)
    try:
        assert holder.stdout.readline().strip() == "held"
        stage = start(tmp_path, "release1", "--cells", "sg13g2_dlhq_1", "sg13g2_dfrbpq_1", "--corners", "ff",
                      "--report", str(tmp_path / "r.md"))
        _, err = stage.communicate(timeout=60)
        assert stage.returncode == 1
        assert "no job was started" in err and f"pid {holder.pid}" in err
        assert not (tmp_path / "runs" / "release1" / "ff" / "sg13g2_dlhq_1").exists()
    finally:
        holder.communicate("")


def test_a_held_folder_is_refused_in_process_and_freed_after(tmp_path):
    folder = tmp_path / "runs" / "release1" / "tt" / LATCH
    with jobs.hold(folder, f"release1 {LATCH} tt"):
        with pytest.raises(jobs.FolderBusy, match=f"pid {os.getpid()}"):
            jobs.check_free([folder])
    jobs.check_free([folder])
    with jobs.hold(folder, f"release1 {LATCH} tt"):
        pass


def test_a_garbled_lock_file_is_no_holder(tmp_path):
    folder = tmp_path / "runs" / "release1" / "tt" / LATCH
    folder.parent.mkdir(parents=True)
    folder.with_name(folder.name + ".lock").write_bytes(b"\xff\xfe garbage")
    jobs.check_free([folder])
    with jobs.hold(folder, f"release1 {LATCH} tt"):
        assert f"pid {os.getpid()}" in folder.with_name(folder.name + ".lock").read_text()


# A refused job deletes nothing

def _kept(path, text="{\"kept\": true}"):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


@pytest.mark.parametrize("line, saved", [
    ("release2ab sg13g2_dfrbpq_1 ff", "release2ab/ff/sg13g2_dfrbpq_1.json"),
    ("handover sg13g2_dfrbpq_1 ff", "release2c/ff/sg13g2_dfrbpq_1.handover.json"),
    ("unseen sg13g2_dfrbpq_1 ff", "release2c/ff/sg13g2_dfrbpq_1.unseen.json"),
])
def test_a_job_without_its_inputs_deletes_nothing(line, saved, tmp_path, capsys):
    kept = _kept(tmp_path / saved)
    failed = _kept(tmp_path / "release2c" / "ff" / f"sg13g2_dfrbpq_1.{line.split()[0]}.failed", "an older failure\n")
    assert cli.main(["--build", str(tmp_path), "job", line]) == 1
    assert "missing" in capsys.readouterr().err
    assert kept.read_text() == "{\"kept\": true}"
    assert failed.read_text() == "an older failure\n"


def test_a_liberty_job_whose_kit_header_fails_deletes_nothing(tmp_path, monkeypatch, capsys):
    kept = _kept(library.result_path(tmp_path, "tt", LATCH, "arcs"))

    def garbled(corner):
        raise library.liberty.LibertyError(f"the kit's Liberty at {corner} is garbled")

    monkeypatch.setattr(library.liberty, "kit_header", garbled)
    assert cli.main(["--build", str(tmp_path), "job", f"arcs {LATCH} tt"]) == 1
    assert "garbled" in capsys.readouterr().err
    assert kept.read_text() == "{\"kept\": true}"
    assert not library.failure_path(tmp_path, "tt", LATCH, "arcs").exists()


def test_a_failed_rerun_leaves_no_result_behind(tmp_path, monkeypatch, capsys):
    kept = _kept(tmp_path / "release2c" / "tt" / f"{FLIPFLOP}.fine.json")

    def planted(cell, setting, source, folder, edge="rise"):
        raise characterise.spice.SpiceError("planted failure of the fine setting")

    monkeypatch.setattr(characterise, "fine_setting", planted)
    assert cli.main(["--build", str(tmp_path), "job", f"fine {FLIPFLOP} tt"]) == 1
    assert not kept.exists()
    assert "planted failure" in (tmp_path / "release2c" / "tt" / f"{FLIPFLOP}.fine.failed").read_text()


# The fine setting's one cell-corner

@pytest.mark.parametrize("line", [f"fine {LATCH} tt", f"fine {FLIPFLOP} ss"])
def test_the_fine_setting_elsewhere_is_refused(line, tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "job", line]) == 1
    assert f"{FLIPFLOP} at tt alone" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


# Workers named in the report

def test_the_report_names_the_workers_started_not_jobs(tmp_path, monkeypatch):
    seen = {}
    monkeypatch.setattr(report, "load_release2_ab", lambda *args: [])
    monkeypatch.setattr(cli, "_pool_release2c", lambda *args: [])
    monkeypatch.setattr(cli, "load_results", lambda *args: [])
    monkeypatch.setattr(cli, "write_stage_report",
                        lambda stage, results, path, command, wall, workers, *args, **kwargs: seen.update(workers=workers))
    assert cli.main(["--build", str(tmp_path), "release2c", "--cells", LATCH, "--corners", "tt",
                     "--jobs", "1000000", "--report", str(tmp_path / "r.md")]) == 0
    assert seen["workers"] == 1
