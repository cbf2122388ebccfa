import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from balancepoint import characterise, cli, devices, fit, release2, report, spice, transient, unseen
from balancepoint import tau as taumod

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "release2c" / "tt"
FLIPFLOP = "sg13g2_dfrbp_1"
LATCH = "sg13g2_dlhq_1"


# Run records

RECORD = """polarity = -1.00000000000000000e+00
run_index = 0.0
run_stop = 1.4e-09
run_offset = 1.2e-10
run_outcome = 1.0
run_reached = 1.4e-09
run_separation = 1.2
run_index = 1.0
run_stop = 1.4e-09
run_offset = -8.0e-11
run_outcome = -1.0
run_reached = 1.4e-09
run_separation = -1.2
"""


def test_records_are_read_in_order():
    polarity, runs = transient.parse_records(RECORD, "toy")
    assert polarity == -1.0
    assert [run["outcome"] for run in runs] == [1, -1]
    assert runs[1]["offset"] == -8.0e-11


@pytest.mark.parametrize("text, message", [
    (RECORD.replace("run_separation = -1.2\n", ""), "run record cut short"),
    (RECORD.replace("run_outcome = -1.0", "run_outcome = 0.5"), "garbled run record"),
    (RECORD.replace("run_offset = -8.0e-11", "run_offset = abc"), "is not a number"),
    (RECORD.replace("polarity = -1.00000000000000000e+00\n", ""), "the polarity of new data is None"),
    (RECORD.replace("run_index = 1.0", "run_index = 3.0"), "garbled run record"),
])
def test_garbled_records_fail(text, message):
    with pytest.raises(transient.BisectionError, match=message):
        transient.parse_records(text, "toy")


# Timing of one run

def waves(path, time, first, second, q):
    table = np.column_stack([time, first, time, second, time, q])
    np.savetxt(path, table)
    return {"file": str(path)}


def test_timing_by_hand(tmp_path):
    time = np.linspace(0, 2e-9, 2001)
    # the pair separates linearly from -1.2 V at 0.7 ns to +1.2 V at 1.3 ns; Q rises through 0.6 V at 1.2 ns
    separation = np.clip(-1.2 + 2.4 * (time - 0.7e-9) / 0.6e-9, -1.2, 1.2)
    q = np.clip((time - 1.1e-9) / 0.2e-9, 0, 1) * 1.2
    run = waves(tmp_path / "run.txt", time, separation / 2, -separation / 2, q)
    timing = transient.timing(run, 1.0, 1.2, ("Q",), "rise")
    # separation reaches 0.96 V at 0.7 + 0.6 * 2.16 / 2.4 ns = 1.24 ns
    assert timing["pair"] == pytest.approx(1.24e-9 - transient.CLOCK_50, abs=1e-15)
    assert timing["q"] == pytest.approx(1.2e-9 - transient.CLOCK_50, abs=1e-15)


def test_q_before_the_master_leaves_balance_is_not_counted(tmp_path):
    time = np.linspace(0, 2e-9, 2001)
    separation = np.clip(-1.2 + 2.4 * (time - 1.5e-9) / 0.3e-9, -1.2, 1.2)
    q = np.clip((time - 1.0e-9) / 0.2e-9, 0, 1) * 1.2
    run = waves(tmp_path / "run.txt", time, separation / 2, -separation / 2, q)
    assert transient.timing(run, 1.0, 1.2, ("Q",), "rise")["q"] is None


@pytest.mark.parametrize("content", ["", "1 2 3\n", "garbled text\n"])
def test_unreadable_waveform_fails(tmp_path, content):
    path = tmp_path / "run.txt"
    path.write_text(content)
    with pytest.raises(transient.BisectionError, match="run.txt"):
        transient.timing({"file": str(path)}, 1.0, 1.2, ("Q",), "rise")


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(transient.BisectionError, match="absent.txt"):
        transient.timing({"file": str(tmp_path / "absent.txt")}, 1.0, 1.2, ("Q",), "rise")


# Fit

TAU, INTERCEPT = 65e-12, -1.43e-9


def bisection_of(distances, meta=9.3e-11, bracket=5.7e-24, shallow_bend=0.0, unresolved=None):
    """Capturing runs at the given distances on the exact log law, with failing runs between."""
    runs, timings = [], []
    for distance in distances:
        clock_to_q = INTERCEPT - TAU * math.log(distance) + shallow_bend * distance / 1e-11
        runs.append({"offset": meta + distance, "outcome": 1})
        timings.append({"pair": clock_to_q, "q": clock_to_q + 3e-12})
        runs.append({"offset": meta - distance, "outcome": -1})
        timings.append(None)
    if unresolved is not None:
        runs.append({"offset": meta + unresolved, "outcome": 0})
        timings.append(None)
    return runs, timings, meta - bracket / 2, meta + bracket / 2


def test_fit_recovers_the_law():
    runs, timings, low, high = bisection_of([1e-11 * 0.25 ** k for k in range(14)])
    edge = fit.fit_edge(runs, timings, low, high, q_follows=False)
    assert edge["tau"] == pytest.approx(TAU, rel=1e-9)
    # the pair's time plus the master-to-Q delay of the shallowest run, 3 ps here
    assert edge["timing"] == "pair" and edge["delay"] == pytest.approx(3e-12)
    assert edge["a"] == pytest.approx(INTERCEPT + 3e-12, rel=1e-9)
    # T0 by hand from a and tau
    assert edge["t0"] == pytest.approx(2 * math.exp((INTERCEPT + 3e-12) / TAU), rel=1e-9)


def test_fit_with_q_adds_no_delay():
    runs, timings, low, high = bisection_of([1e-11 * 0.25 ** k for k in range(14)])
    edge = fit.fit_edge(runs, timings, low, high, q_follows=True)
    assert edge["timing"] == "q" and edge["delay"] == 0.0
    assert edge["a"] == pytest.approx(INTERCEPT + 3e-12, rel=1e-9)


def test_fit_stops_at_the_floor_and_at_1e4_brackets():
    distances = [1e-11 * 0.25 ** k for k in range(30)]
    runs, timings, low, high = bisection_of(distances, unresolved=3e-18)
    edge = fit.fit_edge(runs, timings, low, high, q_follows=False)
    deepest = min(point[0] for point in edge["points"])
    assert deepest > 3e-18
    assert all(point[0] >= fit.DEEPEST_BRACKETS * (high - low) for point in edge["points"])


def test_fit_leaves_out_the_shallow_bend():
    distances = [4e-11 * 0.5 ** k for k in range(20)]
    runs, timings, low, high = bisection_of(distances, shallow_bend=10e-12)
    edge = fit.fit_edge(runs, timings, low, high, q_follows=False)
    assert edge["points"][0][0] < 4e-11
    assert edge["tau"] == pytest.approx(TAU, rel=0.01)


def test_fit_stops_where_clock_to_q_stops_growing():
    runs, timings, low, high = bisection_of([1e-11 * 0.25 ** k for k in range(16)])
    # the 12th capture resolves no later than the 11th
    timings[2 * 11]["pair"] = timings[2 * 10]["pair"] - 1e-12
    edge = fit.fit_edge(runs, timings, low, high, q_follows=False)
    assert len(edge["points"]) <= 11


def test_fit_with_too_few_points_fails():
    runs, timings, low, high = bisection_of([1e-11 * 0.25 ** k for k in range(5)])
    with pytest.raises(fit.FitError, match="fewer than 6"):
        fit.fit_edge(runs, timings, low, high, q_follows=False)


def test_capture_on_the_failing_side_fails():
    runs, timings, low, high = bisection_of([1e-11 * 0.25 ** k for k in range(10)])
    runs[0]["offset"] = low - 1e-12
    with pytest.raises(fit.FitError, match="on the failing side"):
        fit.fit_edge(runs, timings, low, high, q_follows=False)


@pytest.mark.parametrize("order", [1, -1])
def test_quick_look_takes_the_larger_window_in_both_orders(order):
    small = {"tau": 60e-12, "t0": 1e-10, "long_clock_to_q": 200e-12}
    large = {"tau": 65e-12, "t0": 1e-10, "long_clock_to_q": 200e-12}
    edges = dict(list({"rise": small, "fall": large}.items())[::order])
    chosen = fit.quick_look(edges)
    assert chosen["edge"] == "fall"
    at = 200e-12 + 10 * 65e-12
    assert chosen["window"] == pytest.approx(1e-10 * math.exp(-at / 65e-12))


def test_slopes_by_hand():
    runs, timings, low, high = bisection_of([1e-11 * 0.25 ** k for k in range(14)])
    for timing in timings:
        if timing is not None:
            timing["q"] = timing["pair"] * 1.01
    slopes = fit.slopes(runs, timings, (low + high) / 2, high - low, 1e-11)
    assert slopes["difference"] == pytest.approx(0.01, rel=1e-6)


@pytest.mark.parametrize("saddle_q, edge, level", [
    (0.0003, "rise", 0.6), (0.96, "fall", 0.6), (0.59, "rise", 0.6), (0.61, "fall", 0.6),
    (0.96, "rise", 1.08), (0.61, "rise", 0.905), (0.0003, "fall", None), (1.19, "rise", None),
    (0.119, "fall", None), (0.121, "fall", 0.0605)])
def test_q_level_by_the_saddle(saddle_q, edge, level):
    if level is None:
        assert transient.q_level(saddle_q, edge, 1.2) is None
    else:
        assert transient.q_level(saddle_q, edge, 1.2) == pytest.approx(level)


# Unseen-offset prediction

def test_prediction_uses_the_natural_log():
    tau, t0, distance = 65e-12, 3e-10, 1e-15
    assert unseen.predict(tau, t0, distance) == pytest.approx(tau * (math.log(t0 / 2) - math.log(distance)))
    # ln(3e-10 / 2 / 1e-15) = ln(1.5e5) = 11.9184
    assert unseen.predict(tau, t0, distance) == pytest.approx(65e-12 * 11.9184, rel=1e-5)


@pytest.mark.parametrize("measured, predicted, inside", [
    (1.0499e-9, 1e-9, True), (1.0501e-9, 1e-9, False), (0.9501e-9, 1e-9, True), (0.9499e-9, 1e-9, False),
    (31.99e-12, 30e-12, True), (32.01e-12, 30e-12, False), (27.99e-12, 30e-12, False)])
def test_error_bound_is_5_percent_or_2_ps(measured, predicted, inside):
    assert (unseen.error_pct(measured, predicted) <= unseen.BOUND_PCT) == inside


def published_result(path, cell=FLIPFLOP, corner="tt", **change):
    edges = {edge: {"tau": 65e-12, "t0": 3e-10, "points": [[1e-12, 4e-10], [1e-19, 1.4e-9]]}
             for edge in transient.EDGES}
    result = {"cell": cell, "corner": corner, "edges": edges, **change}
    path.write_text(json.dumps(result))
    return path


def test_published_pair_is_read(tmp_path):
    pairs, deepest, shallowest = unseen.published(published_result(tmp_path / "r.json"), FLIPFLOP, "tt")
    assert pairs["rise"] == (65e-12, 3e-10) and deepest["fall"] == 1e-19 and shallowest["rise"] == 1e-12


@pytest.mark.parametrize("write, message", [
    (lambda path: None, "is missing"),
    (lambda path: path.write_text("{"), "garbled or incomplete"),
    (lambda path: path.write_bytes(b"\xff\xfe"), "garbled or incomplete"),
    (lambda path: published_result(path, edges={"rise": {}}), "garbled or incomplete"),
    (lambda path: published_result(path, cell=LATCH), "holds sg13g2_dlhq_1 at tt"),
    (lambda path: published_result(path, edges={edge: {"tau": -1, "t0": 3e-10, "points": [[1e-12, 0]]}
                                                 for edge in transient.EDGES}), "tau -1.0"),
])
def test_bad_published_result_fails(tmp_path, write, message):
    path = tmp_path / "r.json"
    write(path)
    with pytest.raises(unseen.UnseenError, match=message):
        unseen.published(path, FLIPFLOP, "tt")


@pytest.mark.parametrize("order", [1, -1])
def test_check_judges_the_worst_point_in_both_orders(order):
    tau, t0 = 65e-12, 3e-10
    points = [{"distance": distance, "clock_to_q": unseen.predict(tau, t0, distance) * factor}
              for distance, factor in ((1e-13, 1.01), (1e-14, 1.0), (1e-15, 1.0), (1e-16, 1.04), (1e-17, 1.0),
                                       (1e-20, 0.999))][::order]
    runs = {edge: {"points": points} for edge in transient.EDGES}
    checked = unseen.check({edge: (tau, t0) for edge in transient.EDGES},
                           {edge: 1e-19 for edge in transient.EDGES}, runs)
    assert checked["rise"]["worst_pct"] == pytest.approx(4.0, rel=1e-6)
    assert checked["fall"]["beyond_deepest"] == 1


def test_unseen_point_outside_the_fit_fails():
    points = [{"distance": 10.0 ** -(12 + k), "clock_to_q": 1e-9} for k in range(8)]
    with pytest.raises(unseen.UnseenError, match="the published fit starts at 1e-13 s"):
        unseen.check({"rise": (65e-12, 3e-10)}, {"rise": 1e-18}, {"rise": {"points": points}}, {"rise": 1e-13})


@pytest.mark.parametrize("count, deepest", [(5, 1e-19), (6, 1e-21)])
def test_check_needs_six_points_and_one_beyond(count, deepest):
    points = [{"distance": 10.0 ** -(13 + k), "clock_to_q": 1e-9} for k in range(count)]
    with pytest.raises(unseen.UnseenError, match="the check needs 6, and one beyond"):
        unseen.check({"rise": (65e-12, 3e-10)}, {"rise": deepest}, {"rise": {"points": points}})


def test_offsets_are_chosen_between_and_beyond():
    runs, timings, low, high = bisection_of([1e-11 * 0.5 ** k for k in range(40)], bracket=5.7e-24)
    bisection = {"runs": runs, "low": low, "high": high}
    meta, bracket, distances = unseen.choose_offsets(bisection, timings)
    assert len(distances) == unseen.MIDPOINTS + 2
    captured = sorted(run["offset"] - meta for run in runs if run["outcome"] == 1)
    assert not set(distances) & set(captured)
    assert sorted(distances)[:2] == pytest.approx([2e3 * bracket, 5e3 * bracket])


# ngspice: a bracket that does not straddle

@pytest.mark.slow
def test_bracket_that_does_not_straddle_fails(tmp_path):
    setting = devices.Setting.from_kit("tt")
    context = devices.CellContext.build(LATCH, characterise.kit_source(LATCH), tmp_path / "netlist")
    bench = transient.Bench.probe(context)
    with pytest.raises(transient.BisectionError,
                       match=r"sg13g2_dlhq_1 at tt, rise: the bracket does not straddle the metastable offset: "
                             r"250.000 ps gives capture, 200.000 ps gives capture"):
        transient.bisect(context, setting, bench, "rise", tmp_path / "run", 200e-12, 250e-12, 3, 1.5e-9, 0.0,
                         taumod.REFERENCE_LOAD, "sg13g2_dlhq_1 at tt, rise")
    # both ends ran, and nothing past them
    assert sorted(path.name for path in (tmp_path / "run").glob("run_*.txt")) == ["run_0.txt", "run_1.txt"]


@pytest.mark.slow
def test_stalled_bisection_is_killed(tmp_path, monkeypatch):
    setting = devices.Setting.from_kit("tt")
    context = devices.CellContext.build(LATCH, characterise.kit_source(LATCH), tmp_path / "netlist")
    monkeypatch.setattr(spice, "WATCHDOG_FACTOR", 0.02)
    with pytest.raises(spice.SpiceError, match="watchdog killed ngspice"):
        transient.bisect(context, setting, transient.Bench.probe(context), "rise", tmp_path / "run", -100e-12,
                         200e-12, 45, 3e-9, 60e-12, taumod.REFERENCE_LOAD, "stall")


# The CI sample's build (make transient, before the unit tests)

def built(cell):
    path = BUILD / f"{cell}.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make transient` (the test command does) before these tests")
    result = json.loads(path.read_text())
    report.check_release2c(result, cell, "tt", path)
    return result


# Listed in signoff/pending (tau:r1_slopes): Q's crossing of 1.08 V and the pair's separation
# differ in slope by about 20% where both are defined on this edge.
SLOPE_MISS = pytest.mark.xfail(strict=True, reason="sg13g2_dlhq_1 rising: Q's and the pair's slopes differ by 20%")


@pytest.mark.parametrize("cell, edge", [(FLIPFLOP, "rise"), (FLIPFLOP, "fall"),
                                        pytest.param(LATCH, "rise", marks=SLOPE_MISS), (LATCH, "fall")])
def test_two_timings_agree_where_both_are_defined(cell, edge):
    entry = built(cell)["edges"][edge]
    if entry["q_follows"]:
        assert entry["slopes"] is not None
        assert abs(entry["slopes"]["difference"]) <= fit.SLOPES_AGREE
    else:
        # Q left at the saddle crosses on its own, so only the pair times this edge
        assert entry["slopes"] is None and entry["timing"] == "pair"


@pytest.mark.parametrize("cell", [FLIPFLOP, LATCH])
def test_t0_by_hand(cell):
    for entry in built(cell)["edges"].values():
        assert entry["t0"] == pytest.approx(2 * math.exp(entry["a"] / entry["tau"]), rel=1e-12)
        distance, clock_to_q = entry["points"][len(entry["points"]) // 2]
        assert clock_to_q == pytest.approx(entry["tau"] * math.log(entry["t0"] / (2 * distance)), abs=10e-12)


@pytest.mark.slow
def test_tau_c_lies_near_tau_b_at_the_saddle(tmp_path):
    # sg13g2_dfrbp_1 at tt, rising data, both at 1 fF on Q and Q_N
    setting = devices.Setting.from_kit("tt")
    context = devices.CellContext.build(FLIPFLOP, characterise.kit_source(FLIPFLOP), tmp_path / "netlist")
    balance = devices.balance_point(context, setting, tmp_path)
    saddle = devices.saddle_point(context, setting, balance, tmp_path)
    tau_b = taumod.linearised(context, saddle, setting.vdd, taumod.REFERENCE_LOAD, "saddle")
    result = built(FLIPFLOP)
    assert result["load"] == taumod.REFERENCE_LOAD
    assert result["edges"]["rise"]["tau"] == pytest.approx(tau_b, rel=0.05)


# Command line

def test_default_job_list_is_every_cell_and_corner(capsys):
    assert cli.main(["release2c", "--job-list"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 31 and f"release2c {FLIPFLOP} tt" in lines and "release2c sg13g2_dllrq_1 fs" in lines
    assert lines[-1] == f"fine {FLIPFLOP} tt"


def test_refit_without_kept_bisections_fails(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "release2c", "--cells", FLIPFLOP, "--corners", "tt", "--refit",
                     "--no-unseen"]) == 1
    kept = tmp_path / "runs" / "release2c" / "tt" / FLIPFLOP / "bisections.json"
    assert f"no kept bisections in {kept}; run release2c first" in capsys.readouterr().err


def test_garbled_kept_bisections_fail(tmp_path, capsys):
    kept = tmp_path / "runs" / "release2c" / "tt" / FLIPFLOP / "bisections.json"
    kept.parent.mkdir(parents=True)
    kept.write_text("{")
    assert cli.main(["--build", str(tmp_path), "release2c", "--cells", FLIPFLOP, "--corners", "tt", "--refit",
                     "--no-unseen"]) == 1
    assert "are garbled" in capsys.readouterr().err


def test_unseen_bench_without_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert cli.main(["unseen", FLIPFLOP]) == 1
    assert "environment variable SIGNOFF_HEADER is not set" in capsys.readouterr().err


def test_unseen_bench_without_published_result(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    for key, value in {"SIGNOFF_HEADER": str(header), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2",
                       "SIGNOFF_TEMP": "25", "SIGNOFF_DIR": str(tmp_path / "run"),
                       "SIGNOFF_NETLIST": str(characterise.kit_source(FLIPFLOP))}.items():
        monkeypatch.setenv(key, value)
    assert cli.main(["--build", str(tmp_path), "unseen", FLIPFLOP]) == 1
    missing = tmp_path / "release2c" / "tt" / f"{FLIPFLOP}.json"
    assert f"published result {missing} is missing; run release2c for {FLIPFLOP} at tt" in capsys.readouterr().err


def test_report_of_release2c_without_results(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "report", "--stage", "release2c", "--report", str(tmp_path / "r.md")]) == 1
    assert "release-2 (a)(b) result" in capsys.readouterr().err


@pytest.mark.slow
def test_listed_offsets_stop_where_told(tmp_path):
    # without stop times of their own every listed run stops at the session's; with them, at its own
    setting = devices.Setting.from_kit("tt")
    context = devices.CellContext.build(LATCH, characterise.kit_source(LATCH), tmp_path / "netlist")
    bench = transient.Bench.probe(context)
    plain = transient.run_offsets(context, setting, bench, "rise", tmp_path / "plain", [100e-12, 90e-12, 80e-12],
                                  1.2e-9, taumod.REFERENCE_LOAD, "listed")
    assert [run["stop"] for run in plain["runs"]] == pytest.approx([1.21e-9] * 3)
    own = transient.run_offsets(context, setting, bench, "rise", tmp_path / "own", [100e-12, 90e-12], 1.2e-9,
                                taumod.REFERENCE_LOAD, "listed", stops=[1.3e-9, 1.5e-9])
    assert [run["stop"] for run in own["runs"]] == pytest.approx([1.31e-9, 1.51e-9])
