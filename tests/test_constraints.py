import json
import math
import shutil
import time
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from balancepoint import characterise, constraints, devices, liberty, netlist, spice

CASES = Path(__file__).resolve().parent / "cases" / "constraints"
RELEASE = CASES / "release2c"
TOY = CASES / "toy_cells.spice"
SLEW = 18.6e-12
VDD = 1.2

# Made-up cells. The flip-flop's Q crosses VDD/2 100 ps after the later of D and the clock, so a D
# that comes late pushes Q out by its lateness. D rising w before the latch's gate closes raises its
# Q by w / 10 ps tenths of VDD.
LINE = 100e-12
TOY_FLOP = netlist.CellSpec("toy_flop", "flip-flop", "CLK", 1, {}, "D", ("Q",))
TOY_LATCH = netlist.CellSpec("toy_latch", "latch", "GATE", 0, {}, "D", ("Q",))
TOY_SETTING = devices.Setting("tt", VDD, 25.0, "")
TOY_GROUPS = {"toy_flop": ("ff", (("next_state", "D"),)), "toy_latch": ("latch", (("data_in", "D"),))}


def toy(spec, ports):
    return SimpleNamespace(spec=spec, subckt=netlist.Subckt(spec.name, ports, [], str(TOY)))


def toy_point(tmp_path, monkeypatch, spec, ports, kind, low, high, halvings, width=None):
    # The made-up cells charge Q in straight lines, which give the truncation-error control nothing
    # to see, so their runs take a 1 ps step limit.
    monkeypatch.setattr(constraints, "MAX_STEP", 1e-12)
    monkeypatch.setattr(liberty, "STATE_GROUPS", {**liberty.STATE_GROUPS, **TOY_GROUPS})
    context = toy(spec, ports)
    bench = constraints.benches(spec, constraints.Check(kind, "D", spec.clock, constraints.EDGE_TABLES), "rise")[0]
    initial = constraints.States(context, TOY_SETTING, tmp_path).initial(bench)
    return constraints.run_point(context, TOY_SETTING, bench, initial, (SLEW, SLEW), low, high,
                                 width or high - low, halvings, tmp_path / "point", "toy point")


# The criteria, run by the deck on the made-up cells

def test_push_out_limit_is_found_where_q_is_late_by_a_tenth(tmp_path, monkeypatch):
    found = toy_point(tmp_path, monkeypatch, TOY_FLOP, ["Q", "CLK", "D", "VDD", "VSS"], "setup", -100e-12, 100e-12, 9)
    assert found["long"] == pytest.approx(LINE, abs=0.2e-12)
    assert found["value"] == pytest.approx(-0.1 * found["long"], abs=0.1e-12)


def test_push_out_just_inside_passes_and_just_past_fails(tmp_path, monkeypatch):
    found = toy_point(tmp_path, monkeypatch, TOY_FLOP, ["Q", "CLK", "D", "VDD", "VSS"], "setup",
                      -0.103 * LINE, -0.097 * LINE, 0)
    log = (tmp_path / "point" / "constraint.log").read_text()
    runs = constraints.parse_records(log, "toy")
    high, low = runs[1], runs[2]
    assert (high["pass"], low["pass"]) == (1, 0)
    assert high["metric"] == pytest.approx(0.097, abs=0.0015)
    assert low["metric"] == pytest.approx(0.103, abs=0.0015)
    assert found["value"] == pytest.approx(-0.1 * LINE, abs=0.1e-12)


def test_glitch_limit_is_found_where_q_rises_by_a_tenth(tmp_path, monkeypatch):
    found = toy_point(tmp_path, monkeypatch, TOY_LATCH, ["Q", "D", "GATE", "VDD", "VSS"], "hold", -100e-12, 100e-12, 9)
    assert found["long"] is None
    assert found["value"] == pytest.approx(-10e-12, abs=0.1e-12)


def test_glitch_just_inside_passes_and_just_past_fails(tmp_path, monkeypatch):
    toy_point(tmp_path, monkeypatch, TOY_LATCH, ["Q", "D", "GATE", "VDD", "VSS"], "hold", -10.3e-12, -9.7e-12, 0)
    runs = constraints.parse_records((tmp_path / "point" / "constraint.log").read_text(), "toy")
    high, low = runs
    assert (high["pass"], low["pass"]) == (1, 0)
    assert high["metric"] == pytest.approx(0.097, abs=0.0015)
    assert low["metric"] == pytest.approx(0.103, abs=0.0015)


def test_points_of_one_session_come_out_as_in_sessions_of_their_own(tmp_path, monkeypatch):
    wide = toy_point(tmp_path / "wide", monkeypatch, TOY_FLOP, ["Q", "CLK", "D", "VDD", "VSS"], "setup",
                     -100e-12, 100e-12, 9)
    narrow = toy_point(tmp_path / "narrow", monkeypatch, TOY_FLOP, ["Q", "CLK", "D", "VDD", "VSS"], "setup",
                       -14e-12, -12e-12, 0, width=2e-12)
    context = toy(TOY_FLOP, ["Q", "CLK", "D", "VDD", "VSS"])
    bench = constraints.benches(TOY_FLOP, constraints.Check("setup", "D", "CLK", constraints.EDGE_TABLES), "rise")[0]
    initial = constraints.States(context, TOY_SETTING, tmp_path).initial(bench)
    starts = [constraints.Start((SLEW, SLEW), -100e-12, 100e-12, 200e-12, 9),
              constraints.Start((SLEW, SLEW), -14e-12, -12e-12, 2e-12, 0)]
    both = constraints.run_points(context, TOY_SETTING, bench, initial, starts, tmp_path / "both", ["one", "two"])
    assert [found["value"] for found in both] == pytest.approx([wide["value"], narrow["value"]], abs=1e-15)
    assert [found["runs"] for found in both] == [wide["runs"], narrow["runs"]] and narrow["widened"] >= 1
    runs = constraints.parse_records((tmp_path / "both" / "constraint.log").read_text(), "toy")
    assert [run["point"] for run in runs] == [0] * wide["runs"] + [1] * narrow["runs"]
    with pytest.raises(constraints.ConstraintError, match="2 points to bisect, 1 names"):
        constraints.run_points(context, TOY_SETTING, bench, initial, starts, tmp_path / "bad", ["one"])
    with pytest.raises(constraints.ConstraintError, match="no point to bisect"):
        constraints.run_points(context, TOY_SETTING, bench, initial, [], tmp_path / "none", [])


def test_a_bracket_that_never_straddles_fails_naming_the_point(tmp_path, monkeypatch):
    monkeypatch.setattr(constraints, "WIDENINGS", 1)
    with pytest.raises(constraints.ConstraintError, match="toy point: the bracket does not straddle after 1 widen"):
        toy_point(tmp_path, monkeypatch, TOY_FLOP, ["Q", "CLK", "D", "VDD", "VSS"], "setup", 50e-12, 100e-12, 2,
                  width=10e-12)


# A table point of the kit cell, held against a plain transient of its own

PLAIN = ("long", "at", "short")


def plain_delays(tmp_path, context, setting, offsets):
    """Clock-to-Q of rising data at each offset, from one clock pulse and a plain transient."""
    ramp = constraints.ramp(SLEW)
    clock_start = 850e-12
    clock_50 = clock_start + ramp / 2
    fields = {"title": "setup", "header": setting.header, "netlist": context.subckt.source, "vdd": setting.vdd,
              "ramp": repr(ramp), "clock_start": repr(clock_start), "clock_end": repr(clock_start + ramp),
              "stop": repr(clock_50 + 600e-12)}
    fields.update({f"start_{name}": repr(clock_50 - offset - ramp / 2) for name, offset in zip(PLAIN, offsets)})
    measures = [f"q_{name}" for name in PLAIN] + [f"final_{name}" for name in PLAIN]
    deck = spice.Deck("plain", str(CASES / "plain_setup.sp"), fields, measures=tuple(measures), nominal_seconds=5.0)
    values = spice.run(deck, tmp_path / "plain", setting.kit).values
    for name in PLAIN:
        assert values[f"final_{name}"] == pytest.approx(setting.vdd, abs=0.05)
    return [values[f"q_{name}"] - clock_50 for name in PLAIN]


def test_setup_of_rising_data_holds_in_a_plain_transient(tmp_path):
    cell = "sg13g2_dfrbp_1"
    setting = devices.Setting.from_kit("tt")
    context = devices.CellContext.build(cell, characterise.kit_source(cell), tmp_path / "netlist")
    check = constraints.CHECKS[cell][0]
    bench = constraints.benches(context.spec, check, "rise")[0]
    initial = constraints.States(context, setting, tmp_path).initial(bench)
    found = constraints.run_point(context, setting, bench, initial, (SLEW, SLEW), 112e-12, 128e-12, 16e-12, 4,
                                  tmp_path / "point", "setup point")
    setup = found["value"]

    long, at, short = plain_delays(tmp_path, context, setting, (400e-12, setup, 0.95 * setup))
    assert at / long - 1 == pytest.approx(0.10, abs=0.004)
    assert short / long - 1 > 0.11


# Records and bisection

RECORD = """run_point = 0
run_index = 0
run_phase = 0
run_offset = 5e-10
run_stop = 1e-9
run_reached = 1e-9
run_start = 0.0
run_final = 1.2
run_delay = 1.8e-10
run_glitch = 1.2
run_excursion = 0.05
run_metric = 0
run_pass = 1
"""


def record(index, phase, offset, metric, delay=1.8e-10, point=0):
    passed = int(metric <= constraints.LIMIT)
    return {"point": point, "index": index, "phase": phase, "offset": offset, "stop": 1e-9, "reached": 1e-9, "start": 0.0,
            "final": 1.2, "delay": delay, "glitch": 1.2, "excursion": 0.05, "metric": metric, "pass": passed}


def as_text(runs):
    return "".join(f"run_{key} = {run[key]!r}\n" for run in runs for key in constraints.RECORD_KEYS)


def test_records_are_read():
    runs = constraints.parse_records(RECORD, "toy")
    assert runs[0]["phase"] == constraints.REFERENCE and runs[0]["pass"] == 1 and runs[0]["delay"] == 1.8e-10


@pytest.mark.parametrize("text, message", [
    (RECORD.replace("run_pass = 1\n", ""), "run record cut short"),
    (RECORD.replace("run_metric = 0", "run_metric = abc"), "is not a number"),
    (RECORD.replace("run_metric = 0", "run_metric = nan"), "is not finite"),
    (RECORD.replace("run_stop = 1e-9\n", ""), "incomplete run record"),
    (RECORD.replace("run_reached = 1e-9", "run_offset = 1e-9"), "repeats offset"),
    (RECORD.replace("run_index = 0", "run_index = 1"), "garbled run record"),
    (RECORD.replace("run_phase = 0", "run_phase = 5"), "garbled run record"),
    (RECORD.replace("run_point = 0", "run_point = 1"), "garbled run record"),
    (RECORD.replace("run_metric = 0", "run_metric = 0.2"), "is judged 1 with metric 0.2"),
])
def test_garbled_records_fail(text, message):
    with pytest.raises(constraints.ConstraintError, match=message):
        constraints.parse_records(text, "toy")


def test_replay_follows_widening_and_halvings():
    width = 10e-12
    runs = [record(0, 0, 5e-10, 0.0),
            record(1, 1, 20e-12, 0.02), record(2, 2, 10e-12, 0.05),
            # both pass: the bracket moves down by its width
            record(3, 2, 0.0, 0.4),
            record(4, 3, 5e-12, 0.08), record(5, 3, 2.5e-12, 0.12)]
    runs = constraints.parse_records(as_text(runs), "toy")
    final = constraints.replay(runs, 10e-12, 20e-12, width, 2, "long", "toy")
    assert (final["low"], final["high"]) == (2.5e-12, 5e-12)
    assert (final["low_metric"], final["high_metric"], final["widened"]) == (0.12, 0.08, 1)
    assert final["long"] == 1.8e-10

    up = [record(0, 1, 20e-12, 0.3), record(1, 2, 10e-12, 0.5), record(2, 1, 30e-12, 0.01)]
    final = constraints.replay(up, 10e-12, 20e-12, width, 0, None, "toy")
    assert (final["low"], final["high"], final["widened"]) == (20e-12, 30e-12, 1)


def test_replay_rejects_a_session_that_strays():
    runs = [record(0, 1, 20e-12, 0.02), record(1, 2, 10e-12, 0.5), record(2, 3, 14e-12, 0.2)]
    with pytest.raises(constraints.ConstraintError, match="expected phase 3 at 15.0000 ps"):
        constraints.replay(runs, 10e-12, 20e-12, 10e-12, 1, None, "toy")
    with pytest.raises(constraints.ConstraintError, match="1 runs after the last halving"):
        constraints.replay(runs[:2] + [record(2, 3, 15e-12, 0.2), record(3, 3, 17.5e-12, 0.2)],
                           10e-12, 20e-12, 10e-12, 1, None, "toy")
    with pytest.raises(constraints.ConstraintError, match="reference run at 500.0 ps does not do the right thing"):
        constraints.replay([record(0, 0, 5e-10, constraints.HARD_FAIL)], 10e-12, 20e-12, 10e-12, 1, "long", "toy")


def test_a_wrong_starting_q_fails():
    bench = SimpleNamespace(q_start=1)
    with pytest.raises(constraints.ConstraintError, match="run 0 starts with Q at 0.000 V"):
        constraints.check_start([record(0, 1, 1e-11, 0.0)], bench, VDD, "toy")


# Interpolation inside the final bracket

def test_interpolation_inside_the_bracket():
    assert constraints.interpolate(10e-12, 11e-12, 0.14, 0.06) == pytest.approx(10.5e-12)
    assert constraints.interpolate(10e-12, 11e-12, 0.12, 0.02) == pytest.approx(10.2e-12)
    # a failing end that flipped Q is no push-out to interpolate
    assert constraints.interpolate(10e-12, 11e-12, constraints.INTERPOLATE_BELOW, 0.02) == 11e-12
    assert constraints.interpolate(10e-12, 11e-12, constraints.HARD_FAIL, 0.02) == 11e-12


@pytest.mark.parametrize("low_metric, high_metric", [(0.09, 0.02), (0.2, 0.11)])
def test_interpolation_needs_a_bracket_around_the_limit(low_metric, high_metric):
    with pytest.raises(constraints.ConstraintError, match="does not hold the limit"):
        constraints.interpolate(10e-12, 11e-12, low_metric, high_metric)


# Starting brackets

SLEWS = [0.0186e-9, 0.51636e-9, 1.263e-9, 2.5074e-9]
PUSH = SimpleNamespace(push=True)
GLITCH = SimpleNamespace(push=False)


def test_first_point_starts_from_the_wide_bracket():
    low, high, width, halvings, how = constraints.start((0, 0), {}, SLEWS, PUSH, "setup", (31e-12, 31e-12))
    assert (low, high, how) == (*constraints.WIDE["setup"], "wide")
    assert halvings == constraints.HALVINGS_WIDE + 1 and width / 2 ** halvings <= constraints.FINAL_WIDTH
    *_, sharp, _ = constraints.start((0, 0), {}, SLEWS, GLITCH, "hold", (31e-12, 31e-12))
    assert sharp == halvings + 1


def test_neighbour_bracket_is_centred_on_the_finished_neighbour():
    ramps = (860.6e-12, 31e-12)
    low, high, width, halvings, how = constraints.start((1, 0), {(0, 0): 120e-12}, SLEWS, PUSH, "setup", ramps)
    scale = 1 + sum(ramps) / constraints.WIDTH_RAMP_SCALE
    assert width == pytest.approx(constraints.WIDTH_NEIGHBOUR * scale)
    assert (low + high) / 2 == pytest.approx(120e-12)
    # the final bracket is a share of a large value, and FINAL_WIDTH near zero
    final = constraints.FINAL_SHARE * 120e-12
    assert how == "neighbour" and final / 2 < width / 2 ** halvings <= final
    low, high, width, halvings, how = constraints.start((1, 0), {(0, 0): 2e-12}, SLEWS, PUSH, "setup", ramps)
    assert constraints.FINAL_WIDTH / 2 < width / 2 ** halvings <= constraints.FINAL_WIDTH


def test_inner_points_start_from_the_sum_of_their_neighbours():
    values = {(0, 0): 120e-12, (0, 1): 47e-12, (1, 0): 282e-12}
    low, high, width, halvings, how = constraints.start((1, 1), values, SLEWS, PUSH, "setup", (1e-9, 1e-9))
    assert (low + high) / 2 == pytest.approx(209e-12)
    final = constraints.FINAL_SHARE * 209e-12
    assert how == "predicted" and final / 2 < width / 2 ** halvings <= final
    low, high, width, sharp, how = constraints.start((1, 1), values, SLEWS, GLITCH, "removal", (1e-9, 1e-9))
    assert sharp == halvings + 1


def test_halvings_reach_the_final_width_and_no_fewer_than_asked():
    final = 1e-12
    assert constraints.halvings_to_final(4 * final, final) == 2
    assert constraints.halvings_to_final(4.01 * final, final) == 3
    assert constraints.halvings_to_final(0.5 * final, final) == 0
    assert constraints.halvings_to_final(4 * final, final, least=5) == 5
    for width, end in ((0.0, final), (final, 0.0)):
        with pytest.raises(constraints.ConstraintError, match="bracket"):
            constraints.halvings_to_final(width, end)


def test_the_final_width_is_a_share_of_large_values_and_halved_for_a_glitch():
    share = constraints.FINAL_SHARE
    assert constraints.final_width(0.0, False) == constraints.FINAL_WIDTH
    assert constraints.final_width(-0.99 * constraints.FINAL_WIDTH / share, False) == constraints.FINAL_WIDTH
    assert constraints.final_width(-1.01 * constraints.FINAL_WIDTH / share, False) == pytest.approx(
        1.01 * constraints.FINAL_WIDTH)
    assert constraints.final_width(300e-12, True) == pytest.approx(share * 300e-12 / 2)


def test_a_point_between_starts_from_its_estimate_to_the_straight_line():
    start = constraints.start_between(PUSH, "setup", (SLEWS[0], 0.3e-9), 50e-12, 46e-12)
    assert (start.low, start.high) == pytest.approx((46e-12, 54e-12))
    assert start.width / 2 ** start.halvings <= constraints.FINAL_WIDTH < start.width / 2 ** (start.halvings - 1)
    assert start.width * start.widenings >= constraints.WIDTH_PREDICTED * constraints.WIDENINGS
    # no narrower than its final bracket where the two agree, and one halving more for a glitch
    start = constraints.start_between(PUSH, "setup", (SLEWS[0], 0.3e-9), 200e-12, 200e-12)
    assert start.width == pytest.approx(constraints.FINAL_SHARE * 200e-12) and start.halvings == 0
    start = constraints.start_between(GLITCH, "hold", (SLEWS[0], 0.3e-9), 200e-12, 200e-12)
    assert start.halvings == 1


def test_edge_points_extrapolate_along_the_root_of_the_slew():
    values = {(0, 0): 120e-12, (0, 1): 47e-12}
    low, high, *_ = constraints.start((0, 2), values, SLEWS, PUSH, "setup", (31e-12, 2.1e-9))
    root = [math.sqrt(slew) for slew in SLEWS[:3]]
    expected = 47e-12 + (47e-12 - 120e-12) * (root[2] - root[1]) / (root[1] - root[0])
    assert (low + high) / 2 == pytest.approx(expected)


def test_pulses_extrapolate_along_the_slew_and_start_no_shorter_than_half_their_ramp():
    values = {(0,): 110e-12, (1,): 541e-12}
    ramp = constraints.ramp(SLEWS[2])
    low, high, width, *_ = constraints.start((2,), values, SLEWS, PUSH, "pulse", (ramp, ramp))
    expected = 541e-12 + (541e-12 - 110e-12) * (SLEWS[2] - SLEWS[1]) / (SLEWS[1] - SLEWS[0])
    assert (low + high) / 2 == pytest.approx(expected)
    ramp = constraints.ramp(SLEWS[1])
    low, high, width, *_ = constraints.start((1,), {(0,): 110e-12}, SLEWS, PUSH, "pulse", (ramp, ramp))
    assert low == pytest.approx(ramp / 2) and high - low == pytest.approx(width)


def test_worst_takes_the_larger_value_in_either_order():
    first = {(0,): 1e-10, (1,): 5e-10}
    second = {(0,): 2e-10, (1,): 4e-10}
    assert constraints.worst([first, second]) == {(0,): 2e-10, (1,): 5e-10}
    assert constraints.worst([second, first]) == {(0,): 2e-10, (1,): 5e-10}
    with pytest.raises(constraints.ConstraintError, match="different points"):
        constraints.worst([first, {(0,): 1e-10}])


# Benches of the sample cells

def test_benches_of_the_flip_flop():
    spec = netlist.CELLS["sg13g2_dfrbp_1"]
    setup, hold, recovery, removal, clock, reset = constraints.CHECKS["sg13g2_dfrbp_1"]
    bench = constraints.benches(spec, setup, "fall")[0]
    assert dict(bench.levels) == {"CLK": 0, "D": 1, "RESET_B": 1}
    assert (bench.sign, bench.q_start, bench.q_target, bench.push) == (-1, 1, 0, True)
    bench = constraints.benches(spec, hold, "rise")[0]
    # hold of rising D: 0 is captured and Q starts at 1, as the data ends
    assert (dict(bench.levels)["D"], bench.q_start, bench.q_target, bench.sign) == (0, 1, 0, 1)
    bench = constraints.benches(spec, removal, "release")[0]
    assert (dict(bench.levels)["RESET_B"], bench.q_start, bench.push, bench.reference) == (0, 0, False, None)
    assert constraints.steps(bench, VDD) == (VDD, VDD)
    low = constraints.benches(spec, clock, "low")
    assert [dict(bench.levels)["D"] for bench in low] == [1, 0]
    assert all(bench.from_moving and constraints.steps(bench, VDD) == (-VDD, VDD) for bench in low)
    assert [dict(bench.levels)["CLK"] for bench in constraints.benches(spec, reset, "low")] == [0, 1]
    # a flip-flop's history clocks it once, with no second history
    assert [bench.data_edge for bench in constraints.benches(spec, hold, "rise")] == [False]
    assert setup.timing_type(spec) == "setup_rising" and clock.timing_type(spec) == "min_pulse_width"


def test_benches_of_the_latch():
    spec = netlist.CELLS["sg13g2_dlhq_1"]
    setup, hold, gate = constraints.CHECKS["sg13g2_dlhq_1"]
    bench = constraints.benches(spec, setup, "rise")[0]
    assert (dict(bench.levels)["GATE"], bench.from_moving, constraints.steps(bench, VDD)) == (1, True, (-VDD, VDD))
    assert hold.timing_type(spec) == "hold_falling"
    bench = constraints.benches(spec, hold, "fall")[0]
    assert (bench.q_start, bench.q_target, bench.push) == (1, 1, False)
    # each is timed after D static from time zero and after D brought to its level by an edge
    for check in (setup, hold):
        found = constraints.benches(spec, check, "fall")
        assert [bench.data_edge for bench in found] == [False, True]
        assert len({bench.name for bench in found}) == 2
        assert len({bench.levels for bench in found}) == 1


@pytest.mark.parametrize("variant, level", [("rise", 0), ("fall", 1)])
def test_latch_history_brings_d_to_its_level_by_an_edge(monkeypatch, variant, level):
    monkeypatch.setattr(liberty, "STATE_GROUPS", {**liberty.STATE_GROUPS, **TOY_GROUPS})
    context = toy(TOY_LATCH, ["Q", "GATE", "D", "VDD", "VSS"])
    hold = constraints.Check("hold", "D", "GATE", constraints.EDGE_TABLES)
    static, edge = constraints.benches(TOY_LATCH, hold, variant)
    text, _ = constraints.history(context, static, VDD)
    assert f"V_D D 0 {level * VDD!r}" in text.splitlines()
    text, stop = constraints.history(context, edge, VDD)
    (line,) = [line for line in text.splitlines() if line.startswith("V_D ")]
    values = [float(field) for field in line.split("PWL(")[1].rstrip(")").split()]
    times, levels = values[0::2], values[1::2]
    assert (levels[0], levels[-1]) == ((1 - level) * VDD, level * VDD)
    assert stop - times[-1] == pytest.approx(constraints.HISTORY_SETTLE)


def test_scan_function_at_every_level():
    for sce, scd, d in np.ndindex(2, 2, 2):
        levels = {"SCE": sce, "SCD": scd, "D": d}
        assert constraints.logic("(SCE*SCD)+(!SCE*D)", levels) == (scd if sce else d)
    assert constraints.logic("!(A+B)*C", {"A": 0, "B": 0, "C": 1}) == 1
    assert constraints.logic("!(A+B)*C", {"A": 0, "B": 1, "C": 1}) == 0


@pytest.mark.parametrize("expression, message", [
    ("(SCE*SCD SCE", "unclosed parenthesis"), ("(SCE*SCD", "ends early"), ("SCE*", "ends early"), ("SCE*SCX", "'SCX' is not a pin"),
    ("SCE SCD", "'SCD' left over"), ("SCE^SCD", "'\\^' left over"), ("", "ends early")])
def test_garbled_function_fails(expression, message):
    with pytest.raises(constraints.ConstraintError, match=message):
        constraints.logic(expression, {"SCE": 1, "SCD": 0})


def test_benches_of_the_scan_flop():
    spec = netlist.CELLS["sg13g2_sdfrbp_1"]
    checks = {(check.kind, check.pin): check for check in constraints.CHECKS["sg13g2_sdfrbp_1"]}
    # D in functional mode
    bench, = constraints.benches(spec, checks[("setup", "D")], "rise")
    assert dict(bench.levels) == {"CLK": 0, "D": 0, "RESET_B": 1, "SCD": 0, "SCE": 0}
    # SCD in scan mode with D at either level
    found = constraints.benches(spec, checks[("setup", "SCD")], "fall")
    assert [(dict(bench.levels)["SCE"], dict(bench.levels)["D"], bench.moving) for bench in found] == [
        (1, 0, "SCD"), (1, 1, "SCD")]
    assert all((bench.q_start, bench.q_target) == (1, 0) for bench in found)
    # SCE rising selects SCD: with D low and SCD high Q is to rise, with them swapped to fall
    found = constraints.benches(spec, checks[("setup", "SCE")], "rise")
    assert [(dict(bench.levels)["D"], dict(bench.levels)["SCD"], dict(bench.levels)["SCE"]) for bench in found] == [
        (0, 1, 0), (1, 0, 0)]
    assert [(bench.q_start, bench.q_target) for bench in found] == [(0, 1), (1, 0)]
    # the hold of a falling SCE captures the scan data still, and Q starts at what D would give
    found = constraints.benches(spec, checks[("hold", "SCE")], "fall")
    assert [(bench.q_start, bench.q_target, bench.sign) for bench in found] == [(0, 1, 1), (1, 0, 1)]
    assert len({bench.name for bench in found}) == 2
    timing = {(check.pin, check.timing_type(spec)) for check in checks.values()}
    assert {("SCD", "setup_rising"), ("SCE", "hold_rising"), ("CLK", "min_pulse_width")} <= timing


def test_bench_whose_edge_changes_nothing_fails():
    spec = netlist.CELLS["sg13g2_sdfrbp_1"]
    # with SCE low the flop stores D, so an SCD edge is not seen
    check = constraints.Check("setup", "SCD", "CLK", constraints.EDGE_TABLES, ((("SCE", 0), ("D", 1)),))
    with pytest.raises(constraints.ConstraintError, match="stores 1 either way"):
        constraints.benches(spec, check, "rise")


def test_benches_of_the_reset_latch():
    spec = netlist.CELLS["sg13g2_dllrq_1"]
    setup, hold, recovery, removal, gate, reset = constraints.CHECKS["sg13g2_dllrq_1"]
    assert [check.timing_type(spec) for check in (setup, hold, recovery, removal)] == [
        "setup_rising", "hold_rising", "recovery_rising", "removal_rising"]
    bench, _ = constraints.benches(spec, setup, "rise")
    # open with GATE_N low, closed by its rising edge; push-out runs from the D edge
    assert (dict(bench.levels)["GATE_N"], bench.from_moving, constraints.steps(bench, VDD)) == (0, True, (VDD, VDD))
    bench, = constraints.benches(spec, recovery, "release")
    assert (dict(bench.levels)["RESET_B"], bench.from_moving, bench.q_start, bench.q_target) == (0, True, 0, 1)
    bench, = constraints.benches(spec, removal, "release")
    assert (bench.sign, bench.push, bench.q_start, bench.q_target) == (1, False, 0, 0)
    # the open pulse starts closed
    found = constraints.benches(spec, gate, "low")
    assert [dict(bench.levels)["GATE_N"] for bench in found] == [1, 1]
    assert all(constraints.steps(bench, VDD) == (-VDD, VDD) and not bench.from_moving for bench in found)
    # an open latch would take D back after the pulse, so the reset pulse is taken closed only
    assert [dict(bench.levels)["GATE_N"] for bench in constraints.benches(spec, reset, "low")] == [1]


def test_flop_tables_follow_the_kit_outputs():
    assert constraints.CHECKS["sg13g2_dfrbp_2"] == constraints.CHECKS["sg13g2_dfrbp_1"]
    assert constraints.CHECKS["sg13g2_dfrbpq_1"] == constraints.CHECKS["sg13g2_dfrbp_1"]
    clock = [check for check in constraints.CHECKS["sg13g2_sdfrbp_1"] if check.kind == "pulse" and check.pin == "CLK"]
    assert [check.tables for check in clock] == [(("rise_constraint", "high"),)]


def reference_job(pin, table, k, value):
    check = constraints.Check("setup", pin, "CLK", constraints.EDGE_TABLES)
    point = {"value": value, "long": 2e-10, "low": value - 1e-12, "high": value + 1e-12}
    later = {**point, "value": value + 1e-11}
    made = SimpleNamespace(axes=[SLEWS[:2], SLEWS[:2]],
                           points={(table, k): {(SLEWS[1], SLEWS[0]): later, (SLEWS[0], SLEWS[0]): point}})
    return check, made


@pytest.mark.parametrize("order", [False, True])
def test_reference_setup_is_that_of_d(order):
    spec = netlist.CELLS["sg13g2_sdfrbp_1"]
    given = [reference_job("D", "rise_constraint", 0, 30e-12), reference_job("SCD", "rise_constraint", 0, 50e-12),
             reference_job("SCE", "fall_constraint", 1, 70e-12), reference_job("D", "fall_constraint", 0, 40e-12)]
    if order:
        given.reverse()
    checks, found = zip(*given)
    edges = constraints.reference_setups(spec, checks, found)
    assert {edge: entry["setup"] for edge, entry in edges.items()} == {"rise": 30e-12, "fall": 40e-12}
    with pytest.raises(constraints.ConstraintError, match="two setups of D"):
        constraints.reference_setups(spec, *zip(*given, reference_job("D", "rise_constraint", 0, 1e-12)))


@pytest.mark.parametrize("order", [False, True])
def test_reference_setup_is_the_larger_of_a_latchs_two_histories(order):
    spec = netlist.CELLS["sg13g2_dlhq_1"]
    (check, static), (_, edge) = reference_job("D", "rise_constraint", 0, 30e-12), reference_job("D", "rise_constraint", 1, 35e-12)
    points = {**static.points, **edge.points} if not order else {**edge.points, **static.points}
    made = SimpleNamespace(axes=static.axes, points=points)
    (found,) = constraints.reference_setups(spec, [check], [made]).values()
    assert found["setup"] == 35e-12 and found["bracket"] == pytest.approx([34e-12, 36e-12])


def test_characterise_refuses_what_it_cannot_run(tmp_path):
    setting = devices.Setting.from_kit("tt")
    with pytest.raises(constraints.ConstraintError, match="sg13g2_inv_1 has no constraint checks"):
        constraints.characterise("sg13g2_inv_1", setting, TOY, tmp_path, SLEWS)
    with pytest.raises(constraints.ConstraintError, match="not a rising index"):
        constraints.characterise("sg13g2_dlhq_1", setting, TOY, tmp_path, SLEWS[::-1])
    with pytest.raises(constraints.ConstraintError, match="at least three"):
        constraints.characterise("sg13g2_dlhq_1", setting, TOY, tmp_path, SLEWS[:2])


# Points between the grid's

def bent(x, y=0.0):
    """A table whose corners all differ: quadratic in each slew, with a cross term."""
    return 1e-10 + 0.3 * x - 2e7 * x * x - 0.05 * y + 4e6 * y * y + 1e7 * x * y


def test_along_is_exact_on_a_quadratic_inside_and_in_the_last_interval():
    values = [bent(x) for x in SLEWS]
    for x in (0.2675e-9, 0.9e-9, 2.0e-9):
        assert constraints.along(SLEWS, values, x) == pytest.approx(bent(x), rel=1e-9)
    assert constraints.along(SLEWS, values, SLEWS[2]) == values[2]
    assert constraints.along(SLEWS[:2], values[:2], 0.3e-9) == pytest.approx(
        values[0] + (values[1] - values[0]) * (0.3e-9 - SLEWS[0]) / (SLEWS[1] - SLEWS[0]))
    with pytest.raises(constraints.ConstraintError, match="outside the index"):
        constraints.along(SLEWS, values, 3e-9)


@pytest.mark.parametrize("point", [(0.2675e-9, 0.89e-9), (2.0e-9, 2.2e-9), (2.0e-9, SLEWS[1]), (SLEWS[0], 2.2e-9)])
def test_estimate_is_exact_off_the_grid_in_both_axes(point):
    axes = [SLEWS, SLEWS]
    values = {(x, y): bent(x, y) for x in SLEWS for y in SLEWS}
    assert len(set(values[(x, y)] for x in (SLEWS[0], SLEWS[-1]) for y in (SLEWS[0], SLEWS[-1]))) == 4
    assert constraints.estimate(axes, values, point) == pytest.approx(bent(*point), rel=1e-9)
    line = {(x,): bent(x) for x in SLEWS}
    assert constraints.estimate([SLEWS], line, point[:1]) == pytest.approx(bent(point[0]), rel=1e-9)


def test_a_pulse_width_is_judged_by_straight_lines_between_its_points():
    table = [100e-12, 500e-12, 1000e-12, 2000e-12]
    middle = (SLEWS[2] + SLEWS[3]) / 2
    straight = 1500e-12
    inside, _ = constraints.judge_line(SLEWS, {"low": table}, {(middle,): {"low": straight / 1.0499}})
    past, misses = constraints.judge_line(SLEWS, {"low": table}, {(middle,): {"low": straight / 1.0501}})
    assert inside["passed"] and not past["passed"]
    assert misses and misses[0]["value"] == middle and misses[0]["axis"] == "index_1"
    small, _ = constraints.judge_line(SLEWS, {"low": [0.0, 0.0, 0.0, 0.0]}, {(middle,): {"low": 1.99e-12}})
    large, _ = constraints.judge_line(SLEWS, {"low": [0.0, 0.0, 0.0, 0.0]}, {(middle,): {"low": 2.01e-12}})
    assert small["passed"] and not large["passed"]
    with pytest.raises(constraints.ConstraintError, match="no point"):
        constraints.judge_line(SLEWS, {"low": table}, {})


def fake_points(monkeypatch, value, seen):
    def run_points(context, setting, bench, initial, starts, folder, places):
        found = []
        for start in starts:
            found.append(value(bench, start.slews))
            seen.append((Path(folder).name, (start.low + start.high) / 2, found[-1], start.width, start.halvings,
                         start.widenings))
        return [{"value": one, "runs": 6, "seconds": 1.0, "long": 2e-10, "low": one - 1e-12, "high": one + 1e-12}
                for one in found]
    monkeypatch.setattr(constraints, "run_points", run_points)


def refined(checks=4, check=constraints.Check("setup", "D", "CLK", constraints.EDGE_TABLES), names=("rise", "fall")):
    benches = {(table, 0): SimpleNamespace(name=name, push=True) for (table, _), name in zip(check.tables, names)}
    states = SimpleNamespace(initial=lambda bench: "")
    return constraints.refine(None, None, states, check, benches, SLEWS, Path("unused"), "case", checks)


def test_a_flat_table_is_checked_at_the_centre_of_every_cell_and_gains_nothing(monkeypatch):
    seen = []
    fake_points(monkeypatch, lambda bench, slews: 1e-10 + 0.1 * slews[0] - 0.02 * slews[1], seen)
    made, points, verdicts = refined()
    assert made.axes == [SLEWS, SLEWS] and made.added == []
    middles = [(a + b) / 2 for a, b in zip(SLEWS, SLEWS[1:])]
    assert set(points) == {(x, y) for x in middles for y in middles} and len(seen) == 2 * (16 + 9)
    between = [entry for entry in seen if entry[0].startswith("between_")]
    assert len(between) == 18 and all(centre == pytest.approx(found, rel=1e-9) for _, centre, found, *_ in between)
    assert all(verdict["passed"] and verdict["points"] == 9 for verdict in verdicts.values())


def test_midpoints_start_from_their_own_table_and_reach_as_far_as_a_grid_point(monkeypatch):
    seen = []
    fake_points(monkeypatch, lambda bench, slews: 1e-10 + 0.1 * slews[0] - 0.02 * slews[1], seen)
    refined()
    between = [entry for entry in seen if entry[0].startswith("between_")]
    for _, centre, found, width, halvings, widenings in between:
        # a flat table: the estimate, the straight line and the value agree
        assert centre == pytest.approx(found, rel=1e-9) and halvings == 0
        assert width * widenings >= constraints.WIDTH_PREDICTED * constraints.WIDENINGS


def test_centres_and_sides_of_the_cells():
    assert constraints.centres(SLEWS[:2], SLEWS[:3]) == [((SLEWS[0] + SLEWS[1]) / 2, (SLEWS[0] + SLEWS[1]) / 2),
                                                         ((SLEWS[0] + SLEWS[1]) / 2, (SLEWS[1] + SLEWS[2]) / 2)]
    for axes in ((SLEWS[:1], SLEWS), (SLEWS, [])):
        with pytest.raises(constraints.ConstraintError, match="no cell"):
            constraints.centres(*axes)
    x, y = (SLEWS[2] + SLEWS[3]) / 2, (SLEWS[0] + SLEWS[1]) / 2
    assert constraints.sides(SLEWS, SLEWS, (x, y)) == [(SLEWS[2], y), (SLEWS[3], y), (x, SLEWS[0]), (x, SLEWS[1])]
    for point in ((x, SLEWS[1]), (x + 1e-12, y), (3e-9, y)):
        with pytest.raises(constraints.ConstraintError, match="not the centre"):
            constraints.sides(SLEWS, SLEWS, point)


def test_a_point_is_missed_just_past_the_limit_for_adding_one():
    table = [[10e-12] * 4 for _ in SLEWS]
    near = {(SLEWS[0], 0.3e-9): {"t": 10e-12 + 1.19e-12}, (SLEWS[1], 0.3e-9): {"t": 10e-12 - 1.21e-12}}
    assert list(constraints.missed(SLEWS, SLEWS, {"t": table}, near)) == [(SLEWS[1], 0.3e-9)]
    large = [[100e-12] * 4 for _ in SLEWS]
    assert constraints.missed(SLEWS, SLEWS, {"t": large}, {(SLEWS[0], 0.3e-9): {"t": 102.9e-12}}) == {}
    assert list(constraints.missed(SLEWS, SLEWS, {"t": large}, {(SLEWS[0], 0.3e-9): {"t": 103.2e-12}})) == [
        (SLEWS[0], 0.3e-9)]


@pytest.mark.parametrize("order", [False, True])
def test_a_missed_point_names_the_table_that_errs_most_in_either_order(order):
    tables = {"a": [[10e-12] * 4 for _ in SLEWS], "b": [[10e-12] * 4 for _ in SLEWS]}
    values = {"a": 12e-12, "b": 15e-12}
    if order:
        tables, values = dict(reversed(tables.items())), dict(reversed(values.items()))
    found = constraints.missed(SLEWS, SLEWS, tables, {(SLEWS[0], 0.3e-9): values})
    assert found[(SLEWS[0], 0.3e-9)]["table"] == "b"
    assert found[(SLEWS[0], 0.3e-9)]["measured_ps"] == pytest.approx(5.0)


def test_a_centre_that_misses_where_no_side_does_splits_its_cell_in_both_slews(monkeypatch):
    # quadratic in both slews: each side errs by 1.15 ps, under the limit, and the centre by 2.3 ps
    fake_points(monkeypatch, lambda bench, slews: 10e-12 + 2.97e-12 * ((slews[0] / 1e-9) ** 2 + (slews[1] / 1e-9) ** 2),
                [])
    made, points, verdicts = refined(checks=2)
    centre = ((SLEWS[2] + SLEWS[3]) / 2, (SLEWS[2] + SLEWS[3]) / 2)
    added = {(entry["axis"], entry["value"]) for entry in made.added}
    assert ("index_1", centre[0]) in added and ("index_2", centre[1]) in added


@pytest.mark.parametrize("row", [0, 2])
def test_a_bend_on_one_row_off_the_most_bent_line_adds_a_point(monkeypatch, row):
    # a table that bends along the related slew on one row only, in its first interval, and another
    # row with a kink on a grid point, which the quadratic through neighbouring points takes for the
    # larger bend although it is straight between points
    bend_at, kink_at = SLEWS[row], SLEWS[row + 1]

    def value(bench, slews):
        x, y = slews
        bump = 4e-12 * math.sin(math.pi * y / SLEWS[1]) if x == bend_at and y < SLEWS[1] else 0.0
        kink = 0.1 * abs(y - SLEWS[1]) if x == kink_at else 0.0
        return 1e-11 + 5e-11 * math.sqrt(x / 1e-9) + bump + kink
    fake_points(monkeypatch, value, [])
    made, points, verdicts = refined(checks=2)
    middle = (SLEWS[0] + SLEWS[1]) / 2
    assert any(entry["axis"] == "index_2" and entry["value"] == middle for entry in made.added)


def test_a_table_that_bends_gains_points_until_it_holds(monkeypatch):
    seen = []
    fake_points(monkeypatch, lambda bench, slews: 1e-10 + 2.5e-10 * math.sqrt(slews[0] / 1e-9)
                - 4e-11 * math.sqrt(slews[1] / 1e-9) + (1e-12 if bench.name == "fall" else 0.0), seen)
    made, points, verdicts = refined()
    assert 0.26748e-9 in made.axes[0] and len(made.axes[0]) > 4
    assert all(verdict["passed"] for verdict in verdicts.values())
    assert made.tables()["fall_constraint"][0][0] - made.tables()["rise_constraint"][0][0] == pytest.approx(1e-12)


def test_a_table_that_misses_at_its_last_check_is_judged_missed(monkeypatch):
    seen = []
    grid = set(SLEWS)

    def value(bench, slews):
        on_grid = all(slew in grid for slew in slews)
        return 1e-11 + (0.0 if on_grid or bench.name == "rise" else 2.5e-12)
    fake_points(monkeypatch, value, seen)
    made, points, verdicts = refined(checks=1)
    assert verdicts["rise_constraint"]["passed"]
    assert not verdicts["fall_constraint"]["passed"]
    assert verdicts["fall_constraint"]["worst_ps"] == pytest.approx(2.5)
    assert made.added == [] and made.axes == [SLEWS, SLEWS]
    made, points, verdicts = refined(checks=2)
    assert all(verdict["passed"] for verdict in verdicts.values())
    assert {entry["check"] for entry in made.added} == {1} and len(made.added) == 6


@pytest.mark.parametrize("order", [False, True])
def test_the_check_takes_the_larger_bench_in_either_order(monkeypatch, order):
    # two benches of one table: the table and the midpoints both take the larger
    check = constraints.Check("setup", "SCE", "CLK", (("rise_constraint", "rise"),))
    names = ("low", "high") if order else ("high", "low")
    benches = {("rise_constraint", k): SimpleNamespace(name=name, push=True) for k, name in enumerate(names)}
    grid = set(SLEWS)

    def value(bench, slews):
        on_grid = all(slew in grid for slew in slews)
        return 1e-11 + (3e-12 if bench.name == "high" and not on_grid else 0.0)
    fake_points(monkeypatch, value, [])
    made, points, verdicts = constraints.refine(None, None, SimpleNamespace(initial=lambda bench: ""), check,
                                                benches, SLEWS, Path("unused"), "case", 1)
    assert verdicts["rise_constraint"]["worst_ps"] == pytest.approx(3.0)
    assert not verdicts["rise_constraint"]["passed"]


# The cross-check against release 2 (c)

def result(cell, setup, edge="rise", slew=SLEW):
    return {"cell": cell, "corner": "tt",
            "reference": {"slew": slew, "load": 1e-15, "edges": {edge: {"setup": setup}}}}


def cross(setup, edge="rise", cell="sg13g2_dfrbp_1", **given):
    return constraints.setup_cross_check(result(cell, setup, edge, **given), edge, RELEASE / f"{cell}.json",
                                         RELEASE / "bisections.json", root=RELEASE)


def test_cross_check_passes_within_2_ps_and_misses_past_it():
    crossing = cross(120e-12)["crossing_offset"]
    # between the runs at 127.0 ps and 102.0 ps, in ln d
    assert 102e-12 < crossing < 127e-12
    for setup, passed in ((crossing + 1.99e-12, True), (crossing - 1.99e-12, True),
                          (crossing + 2.01e-12, False), (crossing - 2.01e-12, False)):
        found = cross(setup)
        assert found["passed"] is passed
        assert found["difference"] == pytest.approx(setup - crossing)
        assert found["edge"] == "rise" and found["meta"] == pytest.approx(93.66137417861083e-12)


def test_cross_check_interpolates_in_ln_d():
    points = [(133e-12, 179e-12), (33e-12, 192e-12), (8e-12, 230e-12), (2e-12, 295e-12)]
    distance = constraints.push_out_distance(points, 197e-12)
    assert math.log(distance) == pytest.approx(math.log(33e-12) + 5 / 38 * math.log(8 / 33))
    # in the last interval, and in any order
    distance = constraints.push_out_distance(points[::-1], 260e-12)
    assert math.log(distance) == pytest.approx(math.log(8e-12) + 30 / 65 * math.log(2 / 8))
    assert constraints.push_out_distance(points, 300e-12) is None


def test_q_crossing_is_the_last_one_towards_the_new_data():
    time_axis = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    wave = np.array([0.0, 1.2, 0.2, 0.4, 1.0, 1.2])
    assert constraints.last_crossing(time_axis, wave, 0.6, True) == pytest.approx(3 + 0.2 / 0.6)
    assert constraints.last_crossing(time_axis, wave, 0.6, False) == pytest.approx(1 + 0.6 / 1.0)
    assert constraints.last_crossing(time_axis, np.full(6, 0.1), 0.6, True) is None


def test_cross_check_fails_without_its_data(tmp_path):
    with pytest.raises(constraints.ConstraintError, match="has no fall edge"):
        cross(120e-12, edge="fall")
    with pytest.raises(constraints.ConstraintError, match="is missing"):
        constraints.setup_cross_check(result("sg13g2_dfrbp_1", 120e-12), "rise", tmp_path / "none.json",
                                      RELEASE / "bisections.json", root=RELEASE)
    (tmp_path / "garbled.json").write_text("{")
    with pytest.raises(constraints.ConstraintError, match="is garbled"):
        constraints.setup_cross_check(result("sg13g2_dfrbp_1", 120e-12), "rise", tmp_path / "garbled.json",
                                      RELEASE / "bisections.json", root=RELEASE)
    with pytest.raises(constraints.ConstraintError, match="reference slew"):
        cross(120e-12, slew=2 * SLEW)
    # a capturing run whose waves are gone
    copy = tmp_path / "release"
    shutil.copytree(RELEASE, copy)
    (copy / "rise" / "run_4.txt").unlink()
    with pytest.raises(constraints.ConstraintError, match="run_4.txt"):
        constraints.setup_cross_check(result("sg13g2_dfrbp_1", 120e-12), "rise", copy / "sg13g2_dfrbp_1.json",
                                      copy / "bisections.json", root=copy)
    kept = json.loads((RELEASE / "bisections.json").read_text())
    del kept["edges"]["rise"]
    (tmp_path / "bisections.json").write_text(json.dumps(kept))
    with pytest.raises(constraints.ConstraintError, match="bisections .* have no rise edge"):
        constraints.setup_cross_check(result("sg13g2_dfrbp_1", 120e-12), "rise", RELEASE / "sg13g2_dfrbp_1.json",
                                      tmp_path / "bisections.json", root=RELEASE)


def test_cross_check_of_the_latch_asks_only_for_the_metastable_offset():
    meta = 38.01805660254349e-12
    above = cross(meta + 0.1e-12, edge="fall", cell="sg13g2_dlhq_1")
    below = cross(meta - 0.1e-12, edge="fall", cell="sg13g2_dlhq_1")
    assert (above["passed"], below["passed"]) == (True, False)
    assert above["crossing_offset"] is None and above["difference"] is None


def test_calls_at_once_come_back_in_their_order_and_a_failure_fails():
    def later(value, wait):
        def call():
            time.sleep(wait)
            return value
        return call
    assert constraints.at_once([later(1, 0.05), later(2, 0.0)]) == [1, 2]
    assert constraints.at_once([later(2, 0.0), later(1, 0.05)]) == [2, 1]
    assert constraints.at_once([later(3, 0.0)]) == [3] and constraints.at_once([]) == []

    def broken():
        raise constraints.ConstraintError("a bench failed")
    with pytest.raises(constraints.ConstraintError, match="a bench failed"):
        constraints.at_once([later(1, 0.0), broken])
