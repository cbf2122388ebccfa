import math

import numpy as np
import pytest

from balancepoint import handover, transient

MASTER = {"tau": 64e-12, "t0": 320e-12, "meta": 93.6e-12, "long_clock_to_q": 180e-12}


def master_points(tau=64e-12, t0=320e-12):
    """A master whose fitted runs lie on its own pair, from 0.1 ps down to 1e-20 s."""
    return {"tau": tau, "t0": t0, "points": [[d, tau * math.log(t0 / (2 * d))] for d in np.geomspace(1e-13, 1e-20, 30)]}


# Edge times and the bisection's plan

def test_edge_times_are_3_5_tau_apart_within_10_to_15_tau():
    first, second = handover.edge_times(MASTER)
    assert first == pytest.approx(180e-12 + 11.5 * 64e-12)
    assert second - first == pytest.approx(3.5 * 64e-12)
    assert all(10 <= (value - 180e-12) / 64e-12 <= 15 for value in (first, second))


def test_plan_by_hand():
    t_high = 916e-12
    shape = handover.plan(MASTER, t_high, 88e-12)
    window = 320e-12 * math.exp(-916 / 64)
    assert shape["window"] == pytest.approx(window)
    assert shape["high"] - shape["low"] == pytest.approx(100 * window)
    assert (shape["high"] + 2 * shape["low"]) / 3 == pytest.approx(MASTER["meta"], rel=1e-12)
    assert 100 * window / 2 ** shape["halvings"] <= handover.FINAL_BRACKET < 100 * window / 2 ** (shape["halvings"] - 1)
    assert shape["fall"] + transient.RAMP / 2 == pytest.approx(transient.CLOCK_50 + t_high)
    assert shape["stop_min"] == pytest.approx(transient.CLOCK_50 + t_high + 8 * 88e-12 + 200e-12)
    # a bracket shrunk to the window at the edge stops at stop_min
    assert shape["stop"] + shape["stop_slope"] * math.log(100) == pytest.approx(shape["stop_min"])


# Which runs belong to the slave segment

def run(distance, outcome=transient.CAPTURE, fill=True):
    return {"offset": 1e-10 + distance, "outcome": outcome, "fill": fill}


def timing(pair, q=None, master=None):
    return {"pair": pair, "q": q, "master": master}


def test_slave_phase_needs_the_master_unresolved_at_the_edge():
    assert handover.in_slave_phase(timing(1.2e-9, master=None), 1.0e-9)
    assert handover.in_slave_phase(timing(1.2e-9, master=1.01e-9), 1.0e-9)
    assert not handover.in_slave_phase(timing(1.2e-9, master=0.99e-9), 1.0e-9)
    assert not handover.in_slave_phase(timing(0.99e-9), 1.0e-9)
    assert not handover.in_slave_phase(timing(None), 1.0e-9)


def test_slave_points_stop_at_the_floor_and_skip_the_master_phase():
    runs = [run(1e-16), run(1e-17), run(1e-18), run(1e-19), run(-1e-20, transient.FAIL, False),
            run(2e-21, transient.UNRESOLVED, False), run(1e-21), run(5e-19, fill=False)]
    timings = [timing(0.9e-9, master=0.8e-9), timing(1.1e-9, master=0.97e-9), timing(1.2e-9), timing(1.3e-9),
               None, None, timing(1.6e-9), timing(1.25e-9)]
    kept = handover.slave_points(runs, timings, 1e-10, 1e-25, 1.0e-9)
    # the first two resolved in the master, the bisection's own run is not a fill-in, and the
    # floor of the unresolved run cuts the deepest
    assert [round(math.log10(distance)) for distance, _ in kept] == [-18, -19]


def test_slave_points_stop_where_a_deeper_run_resolves_no_later():
    runs = [run(1e-17), run(1e-18), run(1e-19)]
    timings = [timing(1.2e-9), timing(1.3e-9), timing(1.29e-9)]
    assert len(handover.slave_points(runs, timings, 1e-10, 1e-25, 1.0e-9)) == 2


def test_slave_points_stop_at_100_final_brackets():
    runs = [run(1e-20), run(1.5e-22), run(0.9e-22)]
    timings = [timing(1.2e-9), timing(1.3e-9), timing(1.4e-9)]
    assert len(handover.slave_points(runs, timings, 1e-10, 1e-24, 1.0e-9)) == 2


def test_delay_is_taken_at_the_deepest_point():
    candidates = [(1e-18, timing(1.2e-9, q=1.16e-9)), (1e-20, timing(1.6e-9, q=1.49e-9)), (1e-21, timing(1.7e-9))]
    assert handover.deep_delay(candidates) == pytest.approx(-110e-12)
    # in either order
    assert handover.deep_delay(list(reversed(candidates))) == pytest.approx(-110e-12)
    with pytest.raises(handover.HandoverError, match="has both"):
        handover.deep_delay([(1e-18, timing(1.2e-9))])


def test_failing_side_is_counted_away_from_the_metastable_offset():
    runs = [run(-1e-18, transient.FAIL), run(-1e-19, transient.FAIL), run(1e-19)]
    timings = [timing(1.2e-9), timing(1.3e-9), timing(1.25e-9)]
    kept = handover.slave_points(runs, timings, 1e-10, 1e-25, 1.0e-9, transient.FAIL)
    assert [round(math.log10(distance)) for distance, _ in kept] == [-18, -19]


def test_a_slave_pair_that_never_closes_fails():
    runs = [run(1e-18), run(1e-19)]
    timings = [timing(None), timing(None)]
    bisection = {"runs": [run(1e-12), run(-1e-12, transient.FAIL, False), *runs], "low": 1e-10 - 1e-12}
    bisection["runs"][0]["fill"] = False
    with pytest.raises(handover.HandoverError, match="no fill-in run has its slave pair close after the falling edge"):
        handover.segment(bisection, [timing(0.5e-9), None, *timings], 1.0e-9, "toy")


# The slave segment's fit, by hand

def slave_line(a, tau, distances, delay=-110e-12):
    """Runs and timings whose pair plus delay lies on a - tau ln d."""
    runs = [run(distance) for distance in distances]
    timings = [timing(a - tau * math.log(distance) - delay, q=a - tau * math.log(distance), master=None)
               for distance in distances]
    return runs, timings


def bench_points(a, tau, t_high):
    distances = np.geomspace(1e-18, 1e-21, 10)
    runs, timings = slave_line(a, tau, distances)
    bisection = {"runs": [{"offset": 1e-10 + 1e-24, "outcome": transient.CAPTURE},
                          {"offset": 1e-10 - 1e-24, "outcome": transient.FAIL}, *runs], "low": 0.0}
    return handover.segment(bisection, [timing(0.1e-9), None, *timings], t_high, "toy")


def test_tau_s_t0_s_and_k_by_hand():
    tau_s, master = 88e-12, master_points()
    first, second = 916e-12, 1140e-12
    # K = 0.5 at both edge times: the slave's window just after each edge is half the master's.
    # The offsets sit near 100 ps, where doubles are 1.3e-26 s apart, hence 1e-5.
    benches = []
    for t_high in (first, second):
        t0_s = 0.5 * 320e-12 * math.exp(-t_high / 64e-12)
        a = t_high + tau_s * math.log(t0_s / 2)
        benches.append(bench_points(a, tau_s, t_high))
    judged = handover.judge(benches, master, 87e-12)
    assert judged["tau_s"] == pytest.approx(tau_s, rel=1e-5)
    assert [entry["k"] for entry in benches] == pytest.approx([0.5, 0.5], rel=1e-5)
    assert judged["t0_s"] == pytest.approx(0.5 * 320e-12 * math.exp(-first / 64e-12), rel=1e-5)
    assert judged["k_spread"] == pytest.approx(0, abs=1e-5)
    assert judged["tau_s_error"] == pytest.approx(88 / 87 - 1, rel=1e-3)
    assert judged["passed"]


def test_one_tau_s_for_both_benches():
    # two lines of one slope with different intercepts give that slope and both intercepts
    benches = [{"points": [[d, 2e-9 - 88e-12 * math.log(d)] for d in np.geomspace(1e-18, 1e-21, 8)]},
               {"points": [[d, 2.3e-9 - 88e-12 * math.log(d)] for d in np.geomspace(1e-19, 1e-22, 8)]}]
    tau_s, intercepts = handover.joint_fit(benches)
    assert tau_s == pytest.approx(88e-12, rel=1e-9)
    assert intercepts == pytest.approx([2e-9, 2.3e-9], rel=1e-9)


def test_k_is_taken_against_the_master_s_own_runs():
    # runs that grow 3% faster than the published pair says: K follows the runs
    master = {**master_points(tau=66e-12), "tau": 64e-12}
    t_high = 1e-9
    assert handover.measured_window(master, t_high) == pytest.approx(320e-12 * math.exp(-1000 / 66), rel=1e-6)
    assert handover.master_window(master, t_high) == pytest.approx(320e-12 * math.exp(-1000 / 64))
    with pytest.raises(handover.HandoverError, match="not the edge"):
        handover.measured_window(master, 5e-9)


# Limits, in both orders

@pytest.mark.parametrize("values, spread", [([1.0, 1.1], 0.1), ([1.1, 1.0], 0.1), ([0.5, 0.45], 0.5 / 0.45 - 1)])
def test_k_spread_is_the_same_in_both_orders(values, spread):
    assert handover.k_spread(values) == pytest.approx(spread)


def judged_with(tau_s, tau_b):
    line = [[d, 2e-9 - tau_s * math.log(d)] for d in np.geomspace(1e-18, 1e-21, 8)]
    benches = [{"points": line, "t_high": 1e-9}, {"points": line, "t_high": 1e-9}]
    return handover.judge(benches, master_points(), tau_b)


def test_tau_s_just_past_2_percent_fails_either_side():
    assert judged_with(88e-12, 88e-12 / 1.0199)["passed"]
    assert not judged_with(88e-12, 88e-12 / 1.0201)["passed"]
    assert judged_with(88e-12, 88e-12 / 0.9801)["passed"]
    assert not judged_with(88e-12, 88e-12 / 0.9799)["passed"]


def test_k_just_past_10_percent_fails():
    for ratio, passed in ((1.0999, True), (1.1001, False), (1 / 1.1001, False)):
        benches = [{"points": [[d, 2e-9 - 88e-12 * math.log(d)] for d in np.geomspace(1e-18, 1e-21, 8)],
                    "t_high": 1e-9},
                   {"points": [[d, 2e-9 + 88e-12 * math.log(ratio) - 88e-12 * math.log(d)]
                               for d in np.geomspace(1e-18, 1e-21, 8)], "t_high": 1e-9}]
        assert handover.judge(benches, master_points(), 88e-12)["passed"] is passed


@pytest.mark.parametrize("values", [[1.0], [1.0, 0.0], [1.0, float("nan")], [-1.0, 1.0]])
def test_k_spread_needs_two_positive_values(values):
    with pytest.raises(handover.HandoverError, match="two positive values"):
        handover.k_spread(values)


@pytest.mark.parametrize("tau_s, tau_b", [(0.0, 88e-12), (88e-12, float("nan")), (88e-12, -1.0)])
def test_garbled_tau_fails(tau_s, tau_b):
    with pytest.raises(handover.HandoverError):
        handover.tau_s_error(tau_s, tau_b)


def test_fill_in_runs_span_the_slave_phase():
    runs = [run(1e-15, fill=False), run(4e-18, fill=False), run(-1e-20, transient.FAIL, False)]
    timings = [timing(0.8e-9, master=0.7e-9), timing(1.1e-9), None]
    distances = handover.fill_offsets(runs, timings, 1e-10, 1e-24, 1.0e-9)
    assert len(distances) == handover.FILL_POINTS
    assert distances[0] == pytest.approx(4e-18)
    assert distances[-1] > 100 * 1e-24
    ratios = np.diff(np.log(distances))
    assert np.allclose(ratios, ratios[0])


def test_fit_starts_where_the_slope_has_settled():
    distances = np.geomspace(1e-17, 1e-21, 16)
    x = np.log(distances)
    # 20% steeper over the first three e-folds after the edge, then 88 ps
    times = np.where(x > x[0] - 3, 2e-9 - 105.6e-12 * (x - x[0]), 0.0)
    knee = 2e-9 - 105.6e-12 * (-3)
    times = np.where(x > x[0] - 3, times, knee - 88e-12 * (x - (x[0] - 3)))
    start, deep = handover.settled(distances, times, "toy")
    assert deep == pytest.approx(88e-12)
    assert start > 0
    slope = -np.polyfit(x[start:], times[start:], 1)[0]
    assert abs(slope / 88e-12 - 1) <= handover.SLAVE_REGION
    with pytest.raises(handover.HandoverError, match="fewer than 6"):
        handover.settled(distances[:5], times[:5], "toy")


def test_measured_window_interpolates_ln_d_off_the_runs_and_in_the_last_interval():
    # four runs whose steps in ln d all differ, so that a wrong interval gives a wrong window
    points = [[1e-15, 500e-12], [1e-17, 800e-12], [2e-19, 1050e-12], [1e-20, 1250e-12]]
    master = {"points": points}
    # between the last two runs, a quarter of the way along
    t_high = 1050e-12 + 0.25 * 200e-12
    expected = 2 * math.exp(math.log(2e-19) + 0.25 * (math.log(1e-20) - math.log(2e-19)))
    assert handover.measured_window(master, t_high) == pytest.approx(expected, rel=1e-12)
    # between the first two, off the runs
    t_high = 500e-12 + 0.6 * 300e-12
    expected = 2 * math.exp(math.log(1e-15) + 0.6 * (math.log(1e-17) - math.log(1e-15)))
    assert handover.measured_window(master, t_high) == pytest.approx(expected, rel=1e-12)
    # in any order of the runs
    assert handover.measured_window({"points": points[::-1]}, t_high) == pytest.approx(expected, rel=1e-12)


def test_master_window_is_taken_on_the_pair_where_it_is_kept():
    # Q's lead on the pair drifts with depth, so the pair's own points give the window
    pair = [[d, 60e-12 * math.log(320e-12 / (2 * d)) + 20e-12] for d in np.geomspace(1e-13, 1e-20, 20)]
    master = {**master_points(), "pair_points": pair}
    t_high = 1e-9
    expected = 320e-12 * math.exp(-(1e-9 - 20e-12) / 60e-12)
    assert handover.measured_window(master, t_high) == pytest.approx(expected, rel=1e-6)


def test_the_larger_k_is_given():
    # K grows with the edge time, and the later bench's K, T0_s and t_high are given, in either order
    master = master_points()
    line = [[d, 2e-9 - 88e-12 * math.log(d)] for d in np.geomspace(1e-18, 1e-21, 8)]
    later = [[d, 2e-9 + 88e-12 * math.log(1.08) - 88e-12 * math.log(d)] for d in np.geomspace(1e-18, 1e-21, 8)]
    for order in (1, -1):
        benches = [{"points": line, "t_high": 1e-9}, {"points": later, "t_high": 1e-9}][::order]
        judged = handover.judge(benches, master, 88e-12)
        assert judged["k"] == pytest.approx(max(entry["k"] for entry in benches))
        assert judged["k"] / min(entry["k"] for entry in benches) == pytest.approx(1.08, rel=1e-6)
