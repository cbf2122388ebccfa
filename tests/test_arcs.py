import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from balancepoint import arcs, characterise, devices, kit, netlist, spice

CASES = Path(__file__).parent / "cases" / "arcs"
FLIPFLOP = "sg13g2_dfrbp_1"
LATCH = "sg13g2_dlhq_1"
PS = 1e-12
FF = 1e-15


# Kit thresholds and ramps

def test_thresholds_come_from_the_kit_liberty():
    trips = arcs.thresholds("tt")
    assert trips["rise"] == {"input": 0.5, "output": 0.5, "lower": 0.2, "upper": 0.8}
    assert trips["fall"] == trips["rise"]
    assert trips["derate"] == 1.0
    assert arcs.ramp(18.6 * PS, "rise", trips) == pytest.approx(31 * PS)


def test_skewed_corners_take_the_typical_thresholds():
    assert arcs.thresholds("sf")["liberty"] == arcs.thresholds("tt")["liberty"]
    assert arcs.thresholds("ss")["liberty"] != arcs.thresholds("tt")["liberty"]


def test_unknown_corner_fails():
    with pytest.raises(kit.KitError, match="corner xx has no kit Liberty"):
        arcs.thresholds("xx")


# Timelines

def trips():
    return arcs.thresholds("tt")


def inputs(cell):
    return arcs._inputs(netlist.read_subckt(characterise.kit_source(cell), cell), netlist.CELLS[cell])


def test_clock_bench_of_a_flop_starts_in_reset_and_moves_q_both_ways():
    bench = arcs.benches(FLIPFLOP)["clock"]
    line = arcs.timeline(FLIPFLOP, bench, 0.6 * 1e-9, 23.4 * FF, bench.states[0], trips(), 1.2, inputs(FLIPFLOP))
    assert line.waves["RESET_B"][0] == (0.0, 0.0)
    assert [window["outputs"] for window in line.windows] == [{"Q": "rise", "Q_N": "fall"},
                                                            {"Q": "fall", "Q_N": "rise"}]
    clock = line.waves["CLK"]
    for window in line.windows:
        start = [k for k, point in enumerate(clock) if point[0] == window["start"]][0]
        assert clock[start + 1][0] - clock[start][0] == pytest.approx(1e-9)
        assert window["input"] == pytest.approx(window["start"] + 0.5e-9)
        assert window["end"] == pytest.approx(window["start"] + 1e-9 + arcs.settle(23.4 * FF))
    for wave in line.waves.values():
        assert all(b[0] > a[0] for a, b in zip(wave, wave[1:]))
    # data stands still from SETUP before each measured edge
    for window in line.windows:
        last = max(t for t, _ in line.waves["D"] if t <= window["start"])
        assert last == pytest.approx(window["start"] - arcs.SETUP)


def test_reset_bench_has_four_side_states_with_data_high_first():
    bench = arcs.benches(FLIPFLOP)["reset"]
    assert [arcs.state_label(state) for state in bench.states] == [
        "RESET_B=1 CLK=1 D=1", "RESET_B=1 CLK=1 D=0", "RESET_B=1 CLK=0 D=1", "RESET_B=1 CLK=0 D=0"]
    line = arcs.timeline(FLIPFLOP, bench, 18.6 * PS, 0.3e-12, bench.states[3], trips(), 1.2, inputs(FLIPFLOP))
    reset = line.waves["RESET_B"]
    assert reset[-1][1] == 0.0 and reset[-2][0] == line.windows[0]["start"]
    # Q has settled from the first clock edge before the reset edge starts
    assert line.windows[0]["start"] >= line.waves["CLK"][2][0] + arcs.settle(0.3e-12)


def test_latch_clock_bench_starts_open():
    bench = arcs.benches(LATCH)["clock"]
    line = arcs.timeline(LATCH, bench, 18.6 * PS, FF, bench.states[0], trips(), 1.2, inputs(LATCH))
    assert line.waves["GATE"][0] == (0.0, 1.2)
    assert line.waves["D"][0] == (0.0, 0.0)


def test_reset_latch_benches_and_their_states():
    cell = "sg13g2_dllrq_1"
    made = arcs.benches(cell)
    assert list(made) == ["clock", "data", "reset", "release"]
    # an open latch with D low already has Q low, so that state is left out
    assert [arcs.state_label(state) for state in made["reset"].states] == [
        "RESET_B=1 GATE_N=1 D=1", "RESET_B=1 GATE_N=1 D=0", "RESET_B=1 GATE_N=0 D=1"]
    line = arcs.timeline(cell, made["clock"], 18.6 * PS, FF, made["clock"].states[0], trips(), 1.2, inputs(cell))
    # the latch opens as GATE_N falls
    gate = line.waves["GATE_N"]
    assert gate[0] == (0.0, 0.0)
    for window in line.windows:
        start = [k for k, point in enumerate(gate) if point[0] == window["start"]][0]
        assert (gate[start][1], gate[start + 1][1]) == (1.2, 0.0)
    assert [window["outputs"] for window in line.windows] == [{"Q": "rise"}, {"Q": "fall"}]


def test_release_bench_lets_an_open_latch_take_its_data():
    cell = "sg13g2_dllrq_1"
    bench = arcs.benches(cell)["release"]
    assert bench.states == ({"GATE_N": 0, "D": 1},)
    line = arcs.timeline(cell, bench, 0.6 * 1e-9, FF, bench.states[0], trips(), 1.2, inputs(cell))
    assert line.waves["GATE_N"] == [(0.0, 0.0)] and line.waves["D"] == [(0.0, 1.2)]
    reset = line.waves["RESET_B"]
    assert reset[0] == (0.0, 0.0) and reset[-1][1] == 1.2
    assert reset[-1][0] - reset[-2][0] == pytest.approx(1e-9)
    assert [window["outputs"] for window in line.windows] == [{"Q": "rise"}]


def test_release_bench_of_a_flop_fails(monkeypatch):
    table = dict(arcs.ARCS)
    table[FLIPFLOP] = arcs.CellArcs((arcs.Arc("Q", "RESET_B", "preset", "positive_unate", "release", arcs.RISE),),
                                    ("CLK", "D"), "RESET_B")
    monkeypatch.setattr(arcs, "ARCS", table)
    with pytest.raises(arcs.ArcError, match="a flip-flop has no release bench"):
        arcs.benches(FLIPFLOP)


@pytest.mark.parametrize("cell, outputs", [("sg13g2_dfrbp_2", ("Q", "Q_N")), ("sg13g2_dfrbpq_1", ("Q",)),
                                           ("sg13g2_sdfrbp_1", ("Q", "Q_N"))])
def test_flop_benches_drive_every_output(cell, outputs):
    made = arcs.benches(cell)
    assert list(made) == ["clock", "reset"]
    assert all(bench.outputs == outputs for bench in made.values())
    # the scan flop's benches keep it in functional mode
    assert all(state.get("SCE", 0) == 0 for bench in made.values() for state in bench.states)
    line = arcs.timeline(cell, made["clock"], 18.6 * PS, FF, made["clock"].states[0], trips(), 1.2, inputs(cell))
    assert [set(window["outputs"]) for window in line.windows] == [set(outputs)] * 2


def test_arc_with_the_wrong_edge_fails(monkeypatch):
    table = dict(arcs.ARCS)
    table[LATCH] = arcs.CellArcs((arcs.Arc("Q", "GATE", "falling_edge", "non_unate", "clock"),), ("GATE", "D"))
    monkeypatch.setattr(arcs, "ARCS", table)
    with pytest.raises(arcs.ArcError, match="falling_edge.*rising_edge"):
        arcs.benches(LATCH)


# Interpolation

def corners_table():
    # f(x, y) = 1 + 2x + 3y + 4xy is bilinear, so every cell is exact; the corners all differ
    index_1, index_2 = [0.0, 1.0, 3.0], [0.0, 2.0, 5.0]
    table = [[1 + 2 * x + 3 * y + 4 * x * y for y in index_2] for x in index_1]
    return index_1, index_2, table


@pytest.mark.parametrize("x, y", [(0.4, 1.3), (2.2, 3.9), (3.0, 5.0), (0.0, 0.0), (1.0, 4.5)])
def test_bilinear_off_the_grid_and_in_the_last_interval(x, y):
    index_1, index_2, table = corners_table()
    assert arcs.bilinear(index_1, index_2, table, x, y) == pytest.approx(1 + 2 * x + 3 * y + 4 * x * y)


def test_bilinear_by_hand():
    # last interval of both axes: corners 10, 20 (x=1) and 30, 70 (x=3)
    index_1, index_2, table = [0.0, 1.0, 3.0], [0.0, 2.0, 5.0], [[0, 0, 0], [0, 10, 20], [0, 30, 70]]
    # u = 0.5, v = 1/3: 10 * 1/3 + 30 * 1/3 + 20 * 1/6 + 70 * 1/6
    assert arcs.bilinear(index_1, index_2, table, 2.0, 3.0) == pytest.approx(10 / 3 + 10 + 20 / 6 + 70 / 6)


def test_bilinear_outside_the_grid_fails():
    index_1, index_2, table = corners_table()
    with pytest.raises(arcs.ArcError, match="outside the index"):
        arcs.bilinear(index_1, index_2, table, 3.5, 1.0)


# Midpoint predictor

def test_midpoint_error_of_a_quadratic_on_uneven_spacing():
    xs = [0.0, 1.0, 3.0, 7.0]
    ys = [x * x for x in xs]
    # middle of 1..3 is 2: line 5, quadratic 4
    assert arcs.midpoint_error(xs, ys, 1) == pytest.approx((-1.0, 4.0))
    # last interval 3..7 has only its left neighbour: line 29, quadratic 25
    assert arcs.midpoint_error(xs, ys, 2) == pytest.approx((-4.0, 25.0))
    assert arcs.midpoint_error(xs, ys, 0) == pytest.approx((-0.25, 0.25))


def test_midpoint_error_takes_the_larger_neighbour():
    # flat on the left, bent on the right of interval 1
    xs, ys = [0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 0.0, 4.0]
    error, value = arcs.midpoint_error(xs, ys, 1)
    # quadratic through 1, 2, 3: second divided difference 2, times (1.5 - 1)(1.5 - 2)
    assert error == pytest.approx(-0.5)


def test_midpoint_error_needs_three_points():
    with pytest.raises(arcs.ArcError, match="no third point"):
        arcs.midpoint_error([0.0, 1.0], [0.0, 1.0], 0)


@pytest.mark.parametrize("error, value, added", [
    (1.51 * PS, 50 * PS, True),     # 3.02% and past 1.2 ps
    (1.49 * PS, 50 * PS, False),    # 2.98%
    (1.21 * PS, 20 * PS, True),     # 6% and just past 1.2 ps
    (1.19 * PS, 20 * PS, False),    # 6% but short of 1.2 ps
    (-1.51 * PS, 50 * PS, True),
])
def test_limit_for_adding_a_point(error, value, added):
    assert arcs.needs_point(error, value) is added


def bent_table(base, bend):
    """Linear in slew, with a quadratic bend along loads that gives `bend` of predicted error at
    the middle of the first load interval, where the quadratic stands at base + bend."""
    index_1, index_2 = [0.0, 1.0, 2.0], [0.0, 2.0, 4.0]
    table = [[base + slew * PS + bend * z * z for z in index_2] for slew in index_1]
    return index_1, index_2, table


@pytest.mark.parametrize("base, bend, asked", [
    (30 * PS, 1.21 * PS, True),              # 3.9%, just past 1.2 ps
    (30 * PS, 1.19 * PS, False),             # 3.8%, short of 1.2 ps
    (3 * PS / 0.0301 - 3 * PS, 3 * PS, True),   # just past 3%
    (3 * PS / 0.0299 - 3 * PS, 3 * PS, False),  # just short of 3%
])
def test_proposals_just_past_and_short_of_the_limit(base, bend, asked):
    index_1, index_2, table = bent_table(base, bend)
    found = arcs.proposals(index_1, index_2, {("Q", "cell_rise"): table})
    assert not [entry for entry in found if entry["axis"] == "index_1"]
    first = [entry for entry in found if entry["axis"] == "index_2" and entry["value"] == 1.0]
    assert bool(first) is asked
    if asked:
        assert first[0]["table"] == ("Q", "cell_rise")
        assert first[0]["predicted_ps"] == pytest.approx(bend / PS)
        assert first[0]["predicted_pct"] == pytest.approx(100 * bend / (base + bend))


# Check points and the check between grid points

@pytest.mark.parametrize("reverse", [False, True])
def test_check_row_and_column_are_the_worst_in_either_order(reverse):
    index_1, index_2 = [0.0, 1.0, 2.0], [0.0, 1.0, 2.0]
    # row 2 bends along loads most; column 0 bends along slews most
    table = [[0.0, 0.0, 0.0], [0.0, 0.0, 0.0], [0.0, 0.0, 0.0]]
    table[2] = [0.0, 0.0, 10 * PS]
    table[1][0], table[2][0] = 0.0, 40 * PS
    if reverse:
        index_1, index_2 = [-x for x in reversed(index_1)], [-x for x in reversed(index_2)]
        table = [list(reversed(row)) for row in reversed(table)]
    points, row, column = arcs.check_points(index_1, index_2, {"t": table})
    assert row == index_1[0 if reverse else 2]
    assert column == index_2[2 if reverse else 0]
    assert len(points) == 4


def test_check_between_grid_points_finds_the_worst_in_either_order():
    index_1, index_2, table = corners_table()
    exact = 1 + 2 * 0.5 + 3 * 1.0 + 4 * 0.5
    for order in (1, -1):
        simulated = dict(list({(0.5, 1.0): {"t": exact + 1.0}, (2.0, 2.0): {"t": 99.0}}.items())[::order])
        verdict, misses = arcs.judge_between(index_1, index_2, {"t": table}, simulated)
        assert verdict["where"]["index_1"] == 2.0
        assert not verdict["passed"]
        assert {miss["axis"] for miss in misses} == {"index_1"}


@pytest.mark.parametrize("level, simulated, passed", [
    (100 * PS, 100 * PS / 1.049, True),      # 4.9% of the simulated value
    (100 * PS, 100 * PS / 1.051, False),     # 5.1%
    (10 * PS, 8.1 * PS, True),               # 1.9 ps
    (10 * PS, 7.9 * PS, False),              # 2.1 ps
])
def test_check_bound_is_five_percent_or_two_ps(level, simulated, passed):
    index_1, index_2 = [0.0, 1.0, 2.0], [0.0, 1.0, 2.0]
    table = [[level] * 3] * 3
    verdict, _ = arcs.judge_between(index_1, index_2, {"t": table}, {(1.0, 0.5): {"t": simulated}})
    assert verdict["passed"] is passed


def test_check_without_points_fails():
    index_1, index_2, table = corners_table()
    with pytest.raises(arcs.ArcError, match="no point between grid points"):
        arcs.judge_between(index_1, index_2, {"t": table}, {})


# Side states

def windows(delay):
    return [{"Q": {"edge": "fall", "delay": delay, "transition": 20 * PS}}]


CLEAR = arcs.Arc("Q", "RESET_B", "clear", "positive_unate", "reset", ("cell_fall", "fall_transition"))


@pytest.mark.parametrize("values, slowest", [
    ([(0, 1.0), (1, 2.0)], (1, 2.0)),
    ([(1, 2.0), (0, 1.0)], (1, 2.0)),
    ([(0, 2.0), (1, 2.0)], (0, 2.0)),
])
def test_slowest_side_state_in_both_orders(values, slowest):
    assert arcs.slowest(values) == slowest


@pytest.mark.parametrize("delays, state", [((200 * PS, 210 * PS), 1), ((210 * PS, 200 * PS), 0)])
def test_table_value_is_the_slowest_state(delays, state):
    results = {(1.0, 2.0, k): windows(delay) for k, delay in enumerate(delays)}
    assert arcs.table_entry(results, CLEAR, "cell_fall", 1.0, 2.0, [0, 1]) == (state, 210 * PS)


def test_table_value_without_its_run_fails():
    with pytest.raises(arcs.ArcError, match="no run"):
        arcs.table_entry({(1.0, 2.0, 0): windows(PS)}, CLEAR, "cell_fall", 1.0, 2.0, [0, 1])


def test_states_group_within_our_accuracy_and_no_further():
    points = [(1.0, 1.0), (2.0, 2.0)]
    # 0.5% of the slower of 500 ps and 502.49 ps is 2.512 ps; 502.53 ps lies 2.53 ps off
    delays = {0: 500 * PS, 1: 502.49 * PS, 2: 502.53 * PS, 3: 520 * PS}
    results = {(*point, state): windows(delay) for point in points for state, delay in delays.items()}
    assert arcs.state_classes(results, [CLEAR], [0, 1, 2, 3], points) == [[0, 1], [2], [3]]
    assert arcs.state_classes(results, [CLEAR], [3, 2, 1, 0], points) == [[3], [2, 1], [0]]
    gaps = arcs.class_gaps(results, [CLEAR], [[0, 1], [2], [3]], points)
    assert gaps[0]["gap_ps"] == pytest.approx(2.49)
    assert gaps[0]["share"] == pytest.approx(2.49 / 2.5)


@pytest.mark.parametrize("value, offset, within", [
    (10 * PS, 0.29 * PS, True),     # 0.3 ps rules below 60 ps
    (10 * PS, 0.31 * PS, False),
    (200 * PS, 0.99 * PS, True),    # 0.5% of 200 ps is 1 ps
    (200 * PS, 1.01 * PS, False),
])
def test_accuracy_bound_is_half_a_percent_or_three_tenths_of_a_ps(value, offset, within):
    assert arcs.within_accuracy(value, value + offset) is within
    assert arcs.within_accuracy(value + offset, value) is within


# Records

KEYS = ["w0_o0_output", "w0_o0_before"]
RECORD = """arc_index = 0.0
m_w0_o0_output = 1.5e-10
arc_w0_o0_output = 1.5e-10
arc_w0_o0_before = 0.0
arc_index = 1.0
arc_w0_o0_output = 1.6e-10
arc_w0_o0_before = 1e-3
"""


def test_records_are_read_in_order():
    points = arcs.parse_records(RECORD, KEYS, 2, "toy")
    assert [point["w0_o0_output"] for point in points] == [1.5e-10, 1.6e-10]


@pytest.mark.parametrize("text, count, message", [
    (RECORD, 3, "2 of 3 points recorded"),
    (RECORD.replace("arc_w0_o0_before = 1e-3\n", ""), 2, "point 1 is cut short"),
    (RECORD.replace("arc_w0_o0_before = 0.0\n", ""), 2, "point 0 has no record"),
    (RECORD.replace("1.6e-10", "abc"), 2, "is not a number"),
    (RECORD.replace("1.6e-10", "nan"), 2, "is not finite"),
    (RECORD.replace("arc_index = 1.0", "arc_index = 2.0"), 2, "point 2 comes where point 1 was due"),
    (RECORD.replace("arc_w0_o0_before = 0.0", "arc_w0_o0_output = 0.0"), 2, "records w0_o0_output twice"),
    (RECORD.replace("arc_index = 0.0\n", ""), 2, "outside a point"),
    ("", 1, "0 of 1 points recorded"),
])
def test_garbled_or_missing_records_fail(text, count, message):
    with pytest.raises(arcs.ArcError, match=message):
        arcs.parse_records(text, KEYS, count, "toy")


def crossing_record(before=0.0, after=1.2, crossings=(100, 110, 120)):
    record = {"w0_o0_before": before, "w0_o0_after": after}
    record.update({f"w0_o0_{what}": value * PS for what, value in zip(("lower", "output", "upper"), crossings)})
    return record


def test_failed_point_is_the_one_whose_run_printed_the_first_error(tmp_path):
    # ngspice goes on after a failed measurement, so points 2 and 3 follow the failure in point 1
    log = tmp_path / "arc_reset.log"
    log.write_text("arc_index = 0.0e+00\nm_w0_o0_lower = 1.4e-09\narc_index = 1.0e+00\n"
                   "Error: measure  m_w0_o0_lower  when(WHEN) : out of interval\n"
                   "arc_index = 2.0e+00\nm_w0_o0_lower = 1.4e-09\n"
                   "Warning from checkvalid: vector tran1.m_w0_o0_lower is not available or has zero length.\n"
                   "arc_index = 3.0e+00\n")
    assert arcs._point_of(log) == 1


def test_crashed_session_names_the_last_point_it_started(tmp_path):
    log = tmp_path / "arc_reset.log"
    log.write_text("arc_index = 0.0e+00\nm_w0_o0_lower = 1.4e-09\narc_index = 1.0e+00\n")
    assert arcs._point_of(log) == 1
    assert arcs._point_of(tmp_path / "missing.log") is None


def test_window_gives_delay_and_transition():
    crossing, transition = arcs.judge_window(crossing_record(), 0, 0, "rise", 1.2, trips(), "toy")
    assert crossing == pytest.approx(110 * PS)
    assert transition == pytest.approx(20 * PS)


@pytest.mark.parametrize("before, after", [(0.119, 1.081), (0.0, 1.2)])
def test_output_within_a_tenth_of_vdd_of_its_rails_passes(before, after):
    arcs.judge_window(crossing_record(before=before, after=after), 0, 0, "rise", 1.2, trips(), "toy")


@pytest.mark.parametrize("record, edge, message", [
    (crossing_record(before=0.121), "rise", "the output stands at 0.121 V when the edge starts"),
    (crossing_record(after=1.079), "rise", "the output reaches only 1.079 V"),
    (crossing_record(before=0.5), "rise", "the output stands at 0.500 V when the edge starts"),
    (crossing_record(after=1.0), "rise", "the output reaches only 1.000 V"),
    (crossing_record(crossings=(120, 110, 100)), "rise", "out of order"),
    (crossing_record(), "fall", "stands at 0.000 V when the edge starts, not at 1.2 V"),
])
def test_window_that_does_not_move_as_expected_fails(record, edge, message):
    with pytest.raises(arcs.ArcError, match=message):
        arcs.judge_window(record, 0, 0, edge, 1.2, trips(), "toy")


# ngspice runs

@pytest.fixture(scope="module")
def setting():
    return devices.Setting.from_kit("tt")


def test_accuracy_against_a_much_finer_run(setting, tmp_path):
    # the latch's data bench at 1 fF and the first slew, where the output edge is fastest
    bench = arcs.benches(LATCH)["data"]
    key = (18.6 * PS, FF, 0)
    source = characterise.kit_source(LATCH)
    runs = {}
    for label, numerics in (("production", None), ("fine", arcs.FINE)):
        measured, stats = arcs.simulate(LATCH, setting, source, tmp_path, {bench: [key]}, trips(), 1, label, numerics)
        runs[label] = measured["data"][key]
        assert stats["runs"] == 1
    assert [list(window.values())[0]["edge"] for window in runs["production"]] == ["rise", "fall"]
    for production, fine in zip(runs["production"], runs["fine"]):
        for quantity in ("delay", "transition"):
            value, reference = production["Q"][quantity], fine["Q"][quantity]
            assert abs(value - reference) <= max(arcs.ACCURACY_PCT / 100 * abs(reference), arcs.ACCURACY_SECONDS)


def test_failed_measurement_names_the_deck_and_point(setting, tmp_path, monkeypatch):
    # with no time to settle, Q has not reached 80% when the run stops
    monkeypatch.setattr(arcs, "SETTLE", 1 * PS)
    bench = arcs.benches(LATCH)["data"]
    with pytest.raises(arcs.ArcError, match=r"deck arc_data: .* at point 0 \(slew 18.6 ps, load 1 fF, GATE=1\)"):
        arcs.simulate(LATCH, setting, characterise.kit_source(LATCH), tmp_path, {bench: [(18.6 * PS, FF, 0)]},
                      trips(), 1, "short")


@pytest.mark.slow
def test_reset_bench_at_ss_settles_at_the_fastest_and_slowest_points(tmp_path):
    # W8: sg13g2_dfrbp_2 at ss with CLK low, at the first and last slews of the kit's ss index, the
    # smallest and the largest load; Q fell past its window at the first slew and 1 fF with SETTLE 400 ps
    cell = "sg13g2_dfrbp_2"
    bench = arcs.benches(cell)["reset"]
    states = [number for number, state in enumerate(bench.states) if state["CLK"] == 0]
    assert states
    keys = [(slew * PS, load * FF, state) for slew, load in ((18.6, 1), (2507.4, 300)) for state in states]
    measured, stats = arcs.simulate(cell, devices.Setting.from_kit("ss"), characterise.kit_source(cell), tmp_path,
                                    {bench: keys}, arcs.thresholds("ss"), 1, "ss")
    assert stats["runs"] == len(keys)
    for key in keys:
        (window,) = measured["reset"][key]
        assert window["Q"]["edge"] == "fall" and window["Q_N"]["edge"] == "rise"
        assert 0 < window["Q"]["delay"] < arcs.settle(key[1])


def test_capacitance_against_an_ac_sweep(setting, tmp_path):
    # charge over swing of CLK with D low against the small-signal capacitance integrated from 0 to VDD
    source = characterise.kit_source(FLIPFLOP)
    pins, stats = arcs.capacitance(FLIPFLOP, setting, source, tmp_path, 18.6 * PS, FF, trips(), pins=["CLK"])
    assert stats["runs"] == 2
    measured = pins["CLK"]["states"]["D=0"]

    spec = netlist.CELLS[FLIPFLOP]
    subckt = netlist.read_subckt(source, FLIPFLOP)
    levels = {"CLK": None, "D": 0, "RESET_B": 1}
    sources = "\n".join(f"V_{pin} {pin} 0 DC 0 AC 1" if level is None else f"V_{pin} {pin} 0 {level * setting.vdd}"
                        for pin, level in levels.items())
    count = 61
    fields = {"title": "CLK small-signal capacitance", "header": setting.header, "netlist": source,
              "vdd": setting.vdd, "sources": sources, "connections": arcs._connections(subckt),
              "subckt": FLIPFLOP, "loads": "\n".join(f"C_load_{pin} {pin} 0 {FF}" for pin in spec.outputs),
              "pin": "clk", "count": count, "frequency": 1e6}
    result = spice.run(spice.Deck("pin_ac", str(CASES / "pin_ac.sp"), fields), tmp_path / "ac", setting.kit)
    farads = [float(value) for value in re.findall(r"^arc_farads = (\S+)", result.log.read_text(), re.MULTILINE)]
    assert len(farads) == count and min(farads) > 0
    swept = np.trapezoid(farads, dx=setting.vdd / (count - 1)) / setting.vdd
    assert 1e-15 < swept < 10e-15
    for edge in ("rise", "fall"):
        assert measured[edge] == pytest.approx(swept, rel=0.03)


@pytest.mark.parametrize("charges, message", [
    ((0.0, 0.0), "the rise edge moved -?0.0 C into the pin"),
    ((-2e-15, -1e-15), "the fall edge moved -1e-15 C into the pin"),
])
def test_pin_without_a_charge_fails(setting, tmp_path, monkeypatch, charges, message):
    # the rising pin's current counts negative, so -2e-15 C is a charge of 2e-15 C into the pin,
    # while the falling pin must give its charge back
    def session(name, fields, keys, points, folder, setting, describe):
        record = {"index": 0.0}
        for key in keys:
            edge = int(key.split("_e")[1][0])
            record[key] = charges[edge] if key.endswith("_to") else 0.0
        return [dict(record, index=float(k)) for k in range(len(points))], SimpleNamespace(log="toy.log", cpu=0.0)

    monkeypatch.setattr(arcs, "session", session)
    with pytest.raises(arcs.ArcError, match=message):
        arcs.capacitance(LATCH, setting, characterise.kit_source(LATCH), tmp_path, 18.6 * PS, FF, trips(),
                         pins=["D"])


def test_unknown_pin_fails(setting, tmp_path):
    with pytest.raises(arcs.ArcError, match="has no input GATE"):
        arcs.capacitance(FLIPFLOP, setting, characterise.kit_source(FLIPFLOP), tmp_path, 18.6 * PS, FF, trips(),
                         pins=["GATE"])


def test_characterise_refuses_a_short_index(setting, tmp_path):
    with pytest.raises(arcs.ArcError, match="three or more rising"):
        arcs.characterise(LATCH, setting, characterise.kit_source(LATCH), tmp_path, [1 * PS, 2 * PS], [FF, 2 * FF, 3 * FF])
    with pytest.raises(arcs.ArcError, match="no arc table"):
        arcs.characterise("sg13g2_inv_1", setting, characterise.kit_source(LATCH), tmp_path,
                          [1 * PS, 2 * PS, 3 * PS], [FF, 2 * FF, 3 * FF])
