import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from balancepoint import kit, spice

DECKS = Path(__file__).parent / "cases" / "decks"

RC_FIELDS = {"resistance": "1k", "capacitance": "1n", "step": "10n", "stop": "5u", "target": 2}
RC_MEASURES = ("v_final", "t_half", "t_target")


def template(name):
    return str(DECKS / name)


def run(deck, tmp_path, spiceinit=False):
    return spice.run(deck, tmp_path / deck.name, times=spice.RunTimes(), spiceinit=spiceinit)


def log_of(deck, tmp_path):
    return tmp_path / deck.name / f"{deck.name}.log"


def judge_against(level, below):
    def judge(values):
        return "capture" if values["v_final"] > level else below
    return judge


def rc_deck(judge, may_fail=(), measures=RC_MEASURES):
    return spice.Deck("rc_step", template("rc_step.sp"), RC_FIELDS, measures=measures,
                      may_fail=may_fail, judge=judge)


def processes_in(folder):
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            if Path(os.readlink(entry / "cwd")) == folder.resolve():
                found.append(int(entry.name))
        except (FileNotFoundError, PermissionError, ProcessLookupError):
            continue
    return found


# Decks that err

# ngspice 45 answers an unknown control command with 'NAME: no such command available in
# ngspice' and exits 0, so the runner has to read that line as an error
@pytest.mark.parametrize("name", [
    "unknown_model",
    "bad_command",
])
def test_erring_deck_names_deck_and_log(tmp_path, name):
    deck = spice.Deck(name, template(f"{name}.sp"))
    with pytest.raises(spice.SpiceError) as caught:
        run(deck, tmp_path)
    assert f"deck {name}" in str(caught.value)
    assert str(log_of(deck, tmp_path)) in str(caught.value)


# Undefined measurements

def test_capture_with_undefined_measurement_fails(tmp_path):
    deck = rc_deck(judge_against(0.5, "fail"), may_fail=("t_target",))
    with pytest.raises(spice.SpiceError, match=r"deck rc_step: measurement t_target undefined \(judged capture\)"):
        run(deck, tmp_path)


def test_failing_run_may_leave_declared_measurement_undefined(tmp_path):
    result = run(rc_deck(judge_against(2.0, "fail"), may_fail=("t_target",)), tmp_path)
    assert result.outcome == "fail"
    assert result.values["t_target"] is None
    assert result.values["v_final"] == pytest.approx(0.993, abs=0.01)
    assert result.values["t_half"] == pytest.approx(0.693e-6, rel=0.02)


def test_failing_run_with_undeclared_undefined_measurement_fails(tmp_path):
    deck = rc_deck(judge_against(2.0, "fail"))
    with pytest.raises(spice.SpiceError, match=r"measurement t_target undefined \(judged fail\)"):
        run(deck, tmp_path)


def test_unresolved_run_with_undefined_measurement_fails(tmp_path):
    deck = rc_deck(judge_against(2.0, "unresolved"), may_fail=("t_target",))
    with pytest.raises(spice.SpiceError, match=r"measurement t_target undefined \(judged unresolved\)"):
        run(deck, tmp_path)


@pytest.mark.parametrize("answer", [None, "maybe", "Capture"])
def test_undecided_judge_fails(tmp_path, answer):
    deck = rc_deck(lambda values: answer, may_fail=("t_target",))
    with pytest.raises(spice.SpiceError, match=r"deck rc_step: undecided outcome"):
        run(deck, tmp_path)


def test_measurement_names_ignore_case(tmp_path):
    deck = rc_deck(judge_against(2.0, "fail"), may_fail=("T_target",), measures=("V_final", "T_target"))
    assert run(deck, tmp_path).values["t_target"] is None


# Watchdog

def test_watchdog_kills_hung_deck(tmp_path):
    deck = spice.Deck("endless", template("endless_loop.sp"), nominal_seconds=0.05)
    with pytest.raises(spice.SpiceError) as caught:
        run(deck, tmp_path)
    message = str(caught.value)
    assert "deck endless" in message
    assert "watchdog killed ngspice" in message
    assert "after 1.0 s" in message

    pid = int(re.search(r"\(pid (\d+)\)", message).group(1))
    with pytest.raises(ProcessLookupError):
        os.kill(pid, 0)
    assert processes_in(tmp_path / "endless") == []


def test_watchdog_limit_follows_class_median():
    times = spice.RunTimes()
    deck = spice.Deck("first", template("rc_step.sp"), nominal_seconds=0.5)
    assert times.limit(deck) == pytest.approx(10.0)

    for seconds in (1.0, 3.0, 2.0):
        times.record(deck, seconds)
    other = spice.Deck("second", template("rc_step.sp"), nominal_seconds=0.5)
    assert times.limit(other) == pytest.approx(40.0)


# One core a run

def test_side_by_side_runs_use_one_core_each(tmp_path):
    fields = {"corner": "mos_tt", "netlist": kit.kit_files().spice, "vdd": 1.2, "step": "1p", "stop": "6n"}
    decks = [spice.Deck(name, template("inverter_chain.sp"), fields, measures=("v_final",), nominal_seconds=10.0)
             for name in ("left", "right")]
    times = spice.RunTimes()

    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(spice.run, deck, tmp_path / deck.name, times=times, spiceinit=True)
                   for deck in decks]
        results = [future.result() for future in futures]

    for result in results:
        # Below a second the start-up dominates and the ratio says little.
        assert result.wall >= 1.0, f"deck {result.deck} ran {result.wall:.2f} s, too short to judge"
        assert result.cpu <= 1.2 * result.wall, f"deck {result.deck}: {result.cpu:.2f} s CPU in {result.wall:.2f} s"


NETLIST = "* two resistors\nV1 a 0 1\nR1 a 0 1k\n.control\n{threads}op\nprint v(a)\n.endc\n.end\n"


@pytest.mark.parametrize("threads", ["", "set num_threads=4\n", "* set num_threads=1\n"])
def test_render_refuses_deck_without_one_thread(threads):
    with pytest.raises(spice.SpiceError, match=r"deck resistors: .*num_threads=1"):
        spice.render(NETLIST.replace("{threads}", threads), {}, "resistors")


def test_render_takes_deck_with_one_thread():
    text = spice.render(NETLIST.replace("{threads}", "set num_threads=1\n"), {}, "resistors")
    assert "set num_threads=1" in text


# Convergence

def test_singular_operating_point_fails(tmp_path):
    # ngspice 45 exits 0 here and prints a value, after singular matrix warnings.
    deck = spice.Deck("singular_node", template("singular_node.sp"), measures=("v_a",))
    with pytest.raises(spice.SpiceError, match=r"deck singular_node: no convergence \(singular matrix\)"):
        run(deck, tmp_path)


def test_convergence_failure_found_in_log_text(tmp_path):
    deck = spice.Deck("vanishing_root", template("vanishing_root.sp"), {"step": "10n", "stop": "2u"},
                      measures=("v_final",))
    with pytest.raises(spice.SpiceError):
        run(deck, tmp_path)

    # ngspice 45 exits 1 here, so judge again as if it had exited 0.
    log = log_of(deck, tmp_path)
    with pytest.raises(spice.SpiceError, match=r"no convergence \(Timestep too small\)"):
        spice.judge(deck, log.read_text(), 0, log)


# Values from the log

@pytest.mark.parametrize("line", [
    "v_final = 9.93e-01V",
    "v_final = 1.2.3",
    "v_final = nan",
    "v_final =",
    "v_final = 1e",
    "v_final = 0.99 1.01",
    "v_final: 0.99",
])
def test_garbled_value_line_is_not_a_value(tmp_path, line):
    assert "v_final" not in spice.parse_values(line)

    deck = spice.Deck("garbled", template("rc_step.sp"), measures=("v_final",))
    with pytest.raises(spice.SpiceError, match=r"measurement v_final undefined"):
        spice.judge(deck, f"No. of Data Rows : 516\n{line}\n", 0, tmp_path / "garbled.log")


def test_value_lines_are_read():
    values = spice.parse_values("v_final = 9.932590e-01\nT_half              =  6.936531e-07\nv_neg = -1.5\n")
    assert values == {"v_final": pytest.approx(0.993259), "t_half": pytest.approx(6.936531e-07), "v_neg": -1.5}


def test_required_measurement_missing_from_log_fails(tmp_path):
    deck = spice.Deck("missing", template("rc_step.sp"), measures=("v_final", "t_settle"),
                      judge=judge_against(0.5, "fail"))
    with pytest.raises(spice.SpiceError, match=r"deck missing: measurement t_settle undefined"):
        spice.judge(deck, "v_final = 9.932590e-01\n", 0, tmp_path / "missing.log")


# Template fields

def test_field_without_value_is_named(tmp_path):
    fields = {name: value for name, value in RC_FIELDS.items() if name != "target"}
    with pytest.raises(spice.SpiceError, match=r"deck rc_step: template fields without a value: target$"):
        spice.render(template("rc_step.sp"), fields, "rc_step")

    deck = spice.Deck("rc_step", template("rc_step.sp"), fields)
    with pytest.raises(spice.SpiceError, match=r"without a value: target$"):
        run(deck, tmp_path)
    assert not log_of(deck, tmp_path).exists()


def test_records_stay_whole_between_notes_on_stderr(tmp_path):
    # gmin stepping's notes go to stderr between the records that go to stdout; each record line
    # must come out whole and in its place (W10)
    deck = spice.Deck("notes_between_records", template("notes_between_records.sp"), nominal_seconds=5.0)
    result = run(deck, tmp_path)
    text = result.log.read_text()
    assert text.count("Note: Starting dynamic gmin stepping") >= 40
    records = [line for line in text.splitlines() if line.startswith("rec_")]
    assert len(records) == 40 * 13
    assert all(re.fullmatch(r"rec_(index|value_\d+) = [-+0-9.e]+", line) for line in records), \
        [line for line in records if not re.fullmatch(r"rec_(index|value_\d+) = [-+0-9.e]+", line)][:3]
    point = -1
    for line in records:
        name, value = line.split(" = ")
        if name == "rec_index":
            point += 1
            assert float(value) == point
        else:
            assert float(value) == pytest.approx(point * 100 + int(name.split("_")[-1]) + 0.123456789)
