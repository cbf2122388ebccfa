import json
import math
import re
import shutil
from pathlib import Path

import pytest

from balancepoint import characterise, cli, release2, report, transient, unseen

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CELL, LATCH = "sg13g2_dfrbp_1", "sg13g2_dlhq_1"


def master(edges=("rise", "fall")):
    taus = {"rise": 63.7e-12, "fall": 64.7e-12}
    t0s = {"rise": 325e-12, "fall": 322e-12}
    return {"cell": CELL, "corner": "tt", "edges": {edge: {"tau": taus[edge], "t0": t0s[edge], "a": 0.0,
                                                           "points": []} for edge in edges}}


def second(kind="flip-flop"):
    loops = [{"loop": "master", "tau_a": {"tau": 48.6e-12}, "tau_b": {"reference": {"balance": 65.2e-12}}}]
    if kind == "flip-flop":
        loops.append({"loop": "slave", "tau_a": {"tau": 41.8e-12}, "tau_b": {"reference": {"balance": 86.4e-12}}})
    return {"cell": CELL, "corner": "tt", "loops": loops}


def judged(spread=0.03, error=0.005):
    return {"tau_s": 88e-12, "k": 0.5, "t0_s": 1e-17, "t_high": [9e-10, 1.1e-9], "k_spread": spread,
            "tau_s_error": error, "tau_b_slave": 87.5e-12, "benches": []}


def entry(kind="flip-flop", edges=("rise", "fall"), worst=(0.5, 0.3), spread=(0.03, 0.03), error=(0.005, 0.005)):
    return {"cell": CELL, "corner": "tt", "kind": kind, "second": second(kind), "master": master(edges),
            "unseen": {"rise": {"worst_pct": worst[0]}, "fall": {"worst_pct": worst[1]}},
            "handover": {"edges": {"rise": judged(spread[0], error[0]), "fall": judged(spread[1], error[1])}}
            if kind == "flip-flop" else None, "missing": {}}


# Which cell-corners are published

def test_a_whole_cell_corner_is_published():
    assert release2.reasons(entry()) == []


def test_one_missing_edge_leaves_the_cell_corner_out():
    # With the falling edge gone, an MTBF built on the rising edge alone would use its window,
    # which at 10 tau past a 180 ps clock-to-Q is not the falling edge's: the ratio is not 1.
    whole = master()["edges"]
    at = 180e-12 + 10 * 64e-12
    ratio = (whole["fall"]["t0"] * math.exp(-at / whole["fall"]["tau"])
             / (whole["rise"]["t0"] * math.exp(-at / whole["rise"]["tau"])))
    assert abs(ratio - 1) > 0.05
    found = release2.reasons(entry(edges=("rise",)))
    assert found == ["no master pair for fall data"]


def test_a_missing_part_is_given_with_its_reason():
    case = entry()
    case["handover"] = None
    case["missing"]["handover"] = "sg13g2_dfrbp_1 at ss, rise data: slave segment: 4 points"
    assert release2.reasons(case) == ["handover: sg13g2_dfrbp_1 at ss, rise data: slave segment: 4 points"]


@pytest.mark.parametrize("worst, left", [((5.0, 0.1), False), ((5.01, 0.1), True), ((0.1, 5.01), True)])
def test_unseen_check_just_past_5_percent(worst, left):
    assert bool(release2.reasons(entry(worst=worst))) is left


@pytest.mark.parametrize("spread, error, left", [
    ((0.10, 0.0), (0.0, 0.0), False), ((0.1001, 0.0), (0.0, 0.0), True), ((0.0, 0.1001), (0.0, 0.0), True),
    ((0.0, 0.0), (0.02, -0.02), False), ((0.0, 0.0), (0.0201, 0.0), True), ((0.0, 0.0), (0.0, -0.0201), True)])
def test_handover_checks_just_past_their_limits(spread, error, left):
    assert bool(release2.reasons(entry(spread=spread, error=error))) is left


@pytest.mark.parametrize("after, left", [(4.001e-9, False), (3.999e-9, True)])
def test_slow_corner_runs_reach_4_ns(after, left):
    case = entry()
    case["corner"] = "ss"
    for edge, fitted in case["master"]["edges"].items():
        fitted["latest_stop"] = transient.CLOCK_50 + (after if edge == "fall" else 1e-9)
    assert bool(release2.reasons(case)) is left
    case["corner"] = "tt"
    assert release2.reasons(case) == []


def test_a_latch_needs_no_handover():
    assert release2.reasons(entry(kind="latch")) == []


# The table and the comparison

def test_rows_of_a_flip_flop():
    table = release2.rows(entry())
    assert [(row["loop"], row["edge"]) for row in table] == [("master", "rise"), ("slave", "rise"),
                                                              ("master", "fall"), ("slave", "fall")]
    assert table[0]["tau_c"] == 63.7e-12 and table[1]["tau_c"] == 88e-12
    assert table[1]["tau_b"] == 86.4e-12 and table[1]["t0"] == 1e-17


def test_error_by_hand():
    # tau_a 48.6 ps against tau_c 63.7 ps is 23.7% short
    by_cell = release2.comparison(release2.rows(entry()))
    first = by_cell[CELL][0]
    assert first["a"] == pytest.approx(100 * (48.6 - 63.7) / 63.7)
    assert first["b"] == pytest.approx(100 * (65.2 - 63.7) / 63.7)


@pytest.mark.parametrize("values", [[-3.0, 10.0, 1.0], [10.0, 1.0, -3.0], [1.0, -12.0, 4.0, 5.0]])
def test_median_and_worst_in_any_order(values):
    points = [{"a": value, "b": -value} for value in values]
    found = release2.summary(points)
    ordered = sorted(values)
    middle = len(values) // 2
    median = ordered[middle] if len(values) % 2 else (ordered[middle - 1] + ordered[middle]) / 2
    assert found["a"]["median"] == pytest.approx(median)
    assert found["a"]["worst"] == max(values, key=abs)
    assert found["b"]["worst"] == -max(values, key=abs)


def test_garbled_tau_fails():
    with pytest.raises(release2.Release2Error):
        release2.error_pct(float("nan"), 63e-12)
    with pytest.raises(release2.Release2Error):
        release2.error_pct(60e-12, 0.0)


def test_histogram_of_a_cell_without_points_fails(tmp_path):
    by_cell = release2.comparison(release2.rows(entry()))
    with pytest.raises(release2.Release2Error, match=f"no points for a histogram of {LATCH}"):
        release2.plot_histograms(by_cell, [CELL, LATCH], tmp_path / "h.png")
    release2.plot_histograms(by_cell, [CELL], tmp_path / "h.png")
    assert (tmp_path / "h.png").stat().st_size > 1000


def test_summary_of_no_points_fails():
    with pytest.raises(release2.Release2Error, match="no points"):
        release2.summary([])


# Bad input on the command line

def test_release2c_without_release2ab_results_fails(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "release2c", "--cells", CELL, "--corners", "ss"]) == 1
    missing = tmp_path / "release2ab" / "ss" / f"{CELL}.json"
    assert f"release-2 (a)(b) result {missing} is missing; run release2ab for {CELL} at ss" in capsys.readouterr().err


def test_report_without_release2ab_results_fails(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "report", "--stage", "release2c", "--cells", CELL, "--corners", "ff",
                     "--report", str(tmp_path / "r.md")]) == 1
    assert "release-2 (a)(b) result" in capsys.readouterr().err


def test_garbled_handover_result_fails(tmp_path):
    folder = tmp_path / "release2c" / "tt"
    folder.mkdir(parents=True)
    (folder / f"{CELL}.handover.json").write_text("{")
    with pytest.raises(release2.Release2Error, match="is garbled"):
        release2._read(folder / f"{CELL}.handover.json", "handover result")


# Handover and unseen-offset results as read

def sample_build(tmp_path):
    """Release 2 (a)(b), (c) and the handover of sg13g2_dfrbp_1 at tt from the CI sample, without an
    unseen-offset result."""
    build = tmp_path / "build"
    shutil.copytree(CASES / "release2", build)
    return build


def good_unseen():
    pairs = {"rise": (63.7e-12, 325e-12), "fall": (64.7e-12, 322e-12)}
    distances = (1e-13, 1e-15, 1e-17, 1e-19, 1e-21, 1e-23)
    runs = {edge: {"points": [{"distance": distance, "q": None, "pair": None,
                               "clock_to_q": 1.01 * unseen.predict(tau, t0, distance)} for distance in distances]}
            for edge, (tau, t0) in pairs.items()}
    return unseen.check(pairs, {"rise": 1e-22, "fall": 1e-22}, runs)


def written(build, part, result):
    path = build / "release2c" / "tt" / f"{CELL}.{part}.json"
    path.write_text(result if isinstance(result, str) else json.dumps(result))
    return path


def test_good_handover_and_unseen_results_are_read(tmp_path):
    build = sample_build(tmp_path)
    written(build, "unseen", good_unseen())
    found, = release2.collect(build, [CELL], ["tt"])
    assert found["missing"] == {}
    assert found["handover"]["edges"]["rise"]["k"] == pytest.approx(0.5453714602020798)
    assert found["unseen"]["fall"]["worst_pct"] == pytest.approx(1.0, rel=1e-6)
    assert release2.reasons(found) == []

    # a K spread of exactly zero is a figure, not a fault
    path = build / "release2c" / "tt" / f"{CELL}.handover.json"
    hand = json.loads(path.read_text())
    hand["edges"]["fall"]["k_spread"] = 0.0
    written(build, "handover", hand)
    assert release2.collect(build, [CELL], ["tt"])[0]["handover"]["edges"]["fall"]["k_spread"] == 0.0


@pytest.mark.parametrize("change, message", [
    (lambda hand: hand["edges"]["rise"].update(k=float("nan")), "rise data k is nan, not a positive number"),
    (lambda hand: hand["edges"]["fall"].update(tau_s=float("nan")), "fall data tau_s is nan, not a positive number"),
    (lambda hand: hand["edges"]["rise"]["benches"][1].update(k_published_pair=float("inf")),
     "rise data bench 1 k_published_pair is inf"),
    (lambda hand: hand["edges"]["fall"].update(t0_s=0.0), "fall data t0_s is 0.0, not a positive number"),
    (lambda hand: hand["edges"]["rise"].update(k_spread=-0.01), "rise data k_spread is -0.01, not a non-negative"),
    (lambda hand: hand["edges"]["fall"].pop("k_spread"), "is incomplete (KeyError('k_spread'))"),
    (lambda hand: hand["edges"].pop("fall"), "is incomplete (KeyError('fall'))"),
    (lambda hand: hand.update(cell="sg13g2_dfrbp_2"), "holds sg13g2_dfrbp_2 at tt, not sg13g2_dfrbp_1 at tt"),
    (lambda hand: hand.update(corner="ss"), "holds sg13g2_dfrbp_1 at ss, not sg13g2_dfrbp_1 at tt"),
    (lambda hand: hand["edges"]["rise"].update(passed="yes"), "rise data passed is 'yes', not true or false"),
    (lambda hand: hand["edges"]["rise"].update(t_high=9e-10), "rise data t_high is 9e-10, not a list"),
    (lambda hand: hand["edges"]["rise"]["benches"].pop(), "rise data benches has 1 entries, not 2"),
    (lambda hand: hand["edges"]["fall"]["benches"][0].update(fill=True), "fall data bench 0 fill is True"),
    (lambda hand: hand["edges"]["fall"]["benches"][0]["points"][2].pop(), "fall data bench 0 point has 1 entries"),
])
def test_bad_handover_result_is_refused_with_its_path(tmp_path, change, message):
    build = sample_build(tmp_path)
    path = build / "release2c" / "tt" / f"{CELL}.handover.json"
    hand = json.loads(path.read_text())
    change(hand)
    written(build, "handover", hand)
    with pytest.raises(release2.Release2Error, match=re.escape(f"handover result {path}")) as caught:
        release2.collect(build, [CELL], ["tt"], unseen_run=False)
    assert message in str(caught.value)


@pytest.mark.parametrize("change, message", [
    (lambda checked: checked["rise"].update(worst_pct=float("nan")), "rise data worst_pct is nan"),
    (lambda checked: checked["fall"]["points"][3].update(error_pct=float("nan")), "fall data point 3 error_pct is nan"),
    (lambda checked: checked["rise"].update(worst_pct=0.5), "rise data worst_pct is 0.5, not the largest error"),
    (lambda checked: checked["fall"]["points"].pop(), "fall data points has 5 entries, not at least 6"),
    (lambda checked: checked["rise"]["points"][0].pop("predicted"), "is incomplete (KeyError('predicted'))"),
    (lambda checked: checked.pop("fall"), "is incomplete (KeyError('fall'))"),
    (lambda checked: checked["fall"].update(beyond_deepest=0), "fall data beyond_deepest is 0"),
    (lambda checked: checked.update(cell=LATCH, corner="tt"), f"holds {LATCH} at tt, not {CELL} at tt"),
])
def test_bad_unseen_result_is_refused_with_its_path(tmp_path, change, message):
    build = sample_build(tmp_path)
    checked = good_unseen()
    change(checked)
    path = written(build, "unseen", checked)
    with pytest.raises(release2.Release2Error, match=re.escape(f"unseen-offset result {path}")) as caught:
        release2.collect(build, [CELL], ["tt"])
    assert message in str(caught.value)


def test_release2c_stage_report_checks_the_unseen_result(tmp_path):
    build = sample_build(tmp_path)
    checked = good_unseen()
    path = written(build, "unseen", checked)
    assert report.load_release2c(build / "release2c", [CELL], ["tt"])[0]["unseen"] == checked
    checked["fall"].update(worst_pct=float("nan"))
    written(build, "unseen", checked)
    with pytest.raises(release2.Release2Error, match=re.escape(f"unseen-offset result {path}: fall data worst_pct is nan")):
        report.load_release2c(build / "release2c", [CELL], ["tt"])


@pytest.mark.parametrize("part", ["handover", "unseen"])
@pytest.mark.parametrize("text, message", [("{", "is garbled"), ("[]", "is incomplete"), ("null", "is incomplete")])
def test_garbled_handover_or_unseen_result_is_refused(tmp_path, part, text, message):
    build = sample_build(tmp_path)
    path = written(build, part, text)
    with pytest.raises(release2.Release2Error, match=re.escape(f"{path} {message}")):
        release2.collect(build, [CELL], ["tt"])


# Edges that Q could time but the pair times, at the unseen offsets as in the fit

def timed_entry(cell, corner, edge, timing, slopes, by_q):
    """One cell-corner whose given edge has the master fit's timing and slopes, and unseen points
    timed by Q's crossing (by_q) or without one."""
    points = [{"distance": 1e-13 / 10 ** n, "q": 60e-12 + n * 1e-12 if by_q else None, "pair": 50e-12,
               "clock_to_q": 60e-12 + n * 1e-12} for n in range(6)]
    fitted = {"timing": timing, "slopes": {"q": 50e-12, "pair": 60e-12, "difference": -0.2, "points": 6}
              if slopes else None}
    return {"cell": cell, "corner": corner, "master": {"edges": {edge: fitted}},
            "unseen": {edge: {"points": points, "worst_pct": 0.3}}}


def test_pair_timed_edges_are_those_q_could_time_and_the_pair_times():
    entries = [timed_entry(LATCH, "tt", "rise", "pair", True, False),
               timed_entry(LATCH, "ss", "fall", "pair", True, False),
               timed_entry("sg13g2_dllrq_1", "ss", "rise", "pair", True, False),
               # timed by Q in the fit and at the unseen offsets
               timed_entry(LATCH, "tt", "fall", "q", True, True),
               # Q at the saddle already at the new rail: no slopes, so Q could not time it
               timed_entry(CELL, "tt", "fall", "pair", False, False),
               # the fit takes the pair but every unseen point is Q's crossing
               timed_entry(LATCH, "ff", "rise", "pair", True, True),
               {"cell": LATCH, "corner": "sf", "master": None, "unseen": None}]
    found = release2.pair_timed(entries)
    assert found == [(LATCH, "tt", "rise"), (LATCH, "ss", "fall"), ("sg13g2_dllrq_1", "ss", "rise")]
    assert release2.listing(found) == f"{LATCH} rise at tt and fall at ss; sg13g2_dllrq_1 rise at ss"
    # one unseen point off Q's crossing shows that the check took the pair
    changed = timed_entry(LATCH, "ff", "rise", "pair", True, True)
    changed["unseen"]["rise"]["points"][3]["clock_to_q"] += 1e-12
    assert release2.pair_timed([changed]) == [(LATCH, "ff", "rise")]


def test_pair_timed_edge_without_q_in_its_unseen_points_fails():
    garbled = timed_entry(LATCH, "tt", "rise", "pair", True, False)
    del garbled["unseen"]["rise"]["points"][2]["q"]
    message = f"unseen-offset result of {LATCH} at tt, rise data, is incomplete"
    with pytest.raises(release2.Release2Error, match=message):
        release2.pair_timed([garbled])


def test_report_names_the_pair_timed_edges_under_the_table(tmp_path):
    build = sample_build(tmp_path)
    written(build, "unseen", good_unseen())
    entries = release2.collect(build, [CELL], ["tt"])
    release2.write(entries, tmp_path / "r.md", "balancepoint report --stage release2c", None, None)
    assert "data edges that Q could time" not in (tmp_path / "r.md").read_text()
    entries[0]["master"]["edges"]["rise"]["timing"] = "pair"
    release2.write(entries, tmp_path / "r.md", "balancepoint report --stage release2c", None, None)
    text = (tmp_path / "r.md").read_text()
    sentence = (f"For the 1 data edge that Q could time (The two timings gives their slopes) but that the master fit "
                f"and the unseen-offset check both time by the pair plus the master-to-Q delay, because Q does not "
                f"cross its level at every point ({CELL} rise at tt), the worst unseen figure is that of the pair's "
                "timing, not of Q's own crossing.")
    assert sentence in text
    assert text.index("| Published |") < text.index(sentence) < text.index("## Left out")
    assert text.index(f"as it lies. {report.PRE_LAYOUT}") < text.index("tau_a is the hand estimate")


# The written report

def test_report_into_a_fresh_folder_with_nothing_published(tmp_path):
    entries = release2.collect(sample_build(tmp_path), [CELL], ["tt"], unseen_run=False)
    assert release2.reasons(entries[0]) == ["unseen: left out of this run"]
    path = tmp_path / "fresh" / "reports" / "release2.md"
    release2.write(entries, path, "balancepoint report --stage release2c", None, None)
    text = path.read_text()
    assert "No cell-corner is published, so there is nothing to compare." in text
    assert (path.parent / "release2_fits.png").stat().st_size > 1000
    assert not (path.parent / "release2_histograms.png").exists()


@pytest.mark.parametrize("wall, workers, sentence", [
    (600.0, 5, "The run took 10.0 minutes of wall time on 5 workers."),
    (90.0, 3, "The run took 1.5 minutes of wall time on 3 workers."),
    (90.0, 1, "The run took 1.5 minutes of wall time on 1 worker."),
])
def test_run_time_is_given_with_the_workers_started(tmp_path, wall, workers, sentence):
    entries = release2.collect(sample_build(tmp_path), [CELL], ["tt"], unseen_run=False)
    release2.write(entries, tmp_path / "r.md", "balancepoint release2c", wall, workers)
    text = (tmp_path / "r.md").read_text()
    assert sentence in text
    assert "cores" not in text


def test_a_run_of_other_cells_names_the_ab_report_of_its_own_kind(tmp_path, capsys):
    build = sample_build(tmp_path)
    assert cli.main(["--build", str(build), "report", "--stage", "release2c", "--cells", CELL, "--corners", "tt"]) == 0
    text = (build / "reports" / "release2.md").read_text()
    assert f"release 2 (a)(b) at the same corner ({build / 'reports' / 'release2_ab.md'})" in text
    assert "(reports/release2_ab.md)" not in text


def bench(t_high, k, pair):
    return {"t_high": t_high, "k": k, "k_published_pair": pair}


@pytest.mark.parametrize("order", [1, -1])
def test_k_trend_counts_each_way(order):
    # K rises on rising data and falls on falling data, as in sg13g2_dfrbpq_1 at fs (0.754 to 0.684);
    # K against the published pair rises on one edge only
    case = entry()
    case["handover"]["edges"]["rise"]["benches"] = [bench(9.0e-10, 0.50, 0.60), bench(1.1e-9, 0.55, 0.70)][::order]
    case["handover"]["edges"]["fall"]["benches"] = [bench(9.0e-10, 0.754, 0.998), bench(1.1e-9, 0.684, 0.964)][::order]
    text = release2.k_trend([case, entry(kind="latch")])
    assert text.startswith("Of the 2 data edges with a handover at both edge times, K at the later edge time is "
                           "larger on 1 and smaller on 1. K against the published pair is larger at the later edge "
                           "time on 1 of them. The table gives T0_s and K of the edge time with the larger K, "
                           "whichever that is")
    assert "grows" not in text

    falling = entry()
    for judged in falling["handover"]["edges"].values():
        judged["benches"] = [bench(9.0e-10, 0.754, 0.998), bench(1.1e-9, 0.684, 0.964)][::order]
    assert "is larger on 0 and smaller on 2." in release2.k_trend([falling])


def test_k_trend_of_equal_k_and_of_bad_benches():
    case = entry()
    case["handover"]["edges"]["rise"]["benches"] = [bench(9.0e-10, 0.5, 0.6), bench(1.1e-9, 0.5, 0.7)]
    case["handover"]["edges"]["fall"]["benches"] = [bench(9.0e-10, 0.5, 0.6), bench(1.1e-9, 0.55, 0.7)]
    assert "is larger on 1 and smaller on 0, and equal on 1." in release2.k_trend([case])
    assert release2.k_trend([entry(kind="latch")]) == "No data edge of this run has a handover."

    case["handover"]["edges"]["fall"]["benches"] = [bench(9.0e-10, 0.5, 0.6)]
    with pytest.raises(release2.Release2Error, match="fall data: the handover has 1 benches, not 2"):
        release2.k_trend([case])
    case["handover"]["edges"]["fall"]["benches"] = [bench(9.0e-10, 0.5, 0.6), bench(9.0e-10, 0.55, 0.7)]
    with pytest.raises(release2.Release2Error, match="fall data: both benches have their edge at 9e-10 s"):
        release2.k_trend([case])


@pytest.mark.parametrize("order", [1, -1])
def test_k_trend_counts_where_the_chosen_bench_has_the_smaller_pair_k(order):
    # as in sg13g2_dfrbpq_1 at ff, rising data: K 0.483 then 0.478, against the pair 1.01 then 1.09
    case = entry()
    case["handover"]["edges"]["rise"]["benches"] = [bench(5.05e-10, 0.483, 1.01), bench(6.29e-10, 0.478, 1.09)][::order]
    case["handover"]["edges"]["fall"]["benches"] = [bench(5.10e-10, 0.421, 0.90), bench(6.36e-10, 0.429, 0.908)][::order]
    text = release2.k_trend([case])
    assert "is larger on 1 and smaller on 1." in text
    assert "K against the published pair is larger at the later edge time on 2 of them." in text
    assert "On 1 of the edges that bench has the smaller of the two K against the published pair." in text


def test_release2_report_of_the_ci_sample_in_a_build_of_its_own(tmp_path):
    # The CI sample's results are copied into a build folder that holds no unseen-offset result,
    # so that both cells are left out and say why even where a release build sits in build/.
    build = tmp_path / "build"
    for stage, names in (("release2ab", (CELL, LATCH)), ("release2c", (CELL, LATCH, f"{CELL}.handover"))):
        (build / stage / "tt").mkdir(parents=True)
        for name in names:
            shutil.copy(ROOT / "build" / stage / "tt" / f"{name}.json", build / stage / "tt")
    entries = release2.collect(build, [CELL, LATCH], ["tt"], unseen_run=False)
    path = tmp_path / "release2.md"
    release2.write(entries, path, "balancepoint release2c --cells ... --no-unseen", 10.0, 2)
    text = path.read_text()
    for heading in ("## The table", "## Left out", "## Master fits", "## Handover", "## Fine setting",
                    "## (a) and (b) against (c)", "## The two timings"):
        assert heading in text
    assert f"* {CELL} at tt: unseen: left out of this run" in text
    assert f"* {LATCH} at tt: unseen: left out of this run" in text
    assert "No cell-corner is published, so there is nothing to compare." in text
    assert "Of the 2 data edges with a handover at both edge times" in text
    assert (tmp_path / "release2_fits.png").stat().st_size > 1000
    for edge in transient.EDGES:
        assert entries[0]["handover"]["edges"][edge]["tau_s"] > 0
        assert len(entries[0]["handover"]["edges"][edge]["benches"]) == 2



# The fine setting and the refit of a kept handover

def test_fine_difference_by_hand():
    production = {"cell": CELL, "corner": "tt", "vdd": 1.2, "temp": 25.0, "edges": {"rise": {"tau": 63.7e-12}}}
    fine = {"cell": CELL, "corner": "tt", "vdd": 1.2, "temp": 25.0, "edge": "rise", "tau": 64.0e-12}
    assert characterise.fine_difference(fine, production) == pytest.approx(63.7 / 64.0 - 1)
    with pytest.raises(ValueError, match="the fine-setting result is"):
        characterise.fine_difference({**fine, "corner": "ss"}, production)
    with pytest.raises(ValueError, match="at the fine one"):
        characterise.fine_difference({**fine, "tau": float("nan")}, production)


def test_rejudged_handover_follows_the_master():
    line = [[d, 2e-9 - 88e-12 * math.log(d)] for d in (1e-18, 1e-19, 1e-20, 1e-21, 1e-22, 1e-23)]
    benches = [{"points": line, "t_high": 1e-9}, {"points": line, "t_high": 1e-9}]
    kept = {"cell": CELL, "corner": "tt", "tau_b_slave": 88e-12,
            "edges": {"rise": {"benches": benches, "k": 0.0, "tau_s": 0.0}}}
    points = [[d, 64e-12 * math.log(320e-12 / (2 * d))] for d in (1e-13, 1e-15, 1e-17, 1e-19)]
    refitted = {"cell": CELL, "corner": "tt", "edges": {"rise": {"tau": 64e-12, "t0": 320e-12, "points": points}}}
    found = characterise.rejudge_handover(kept, refitted)["edges"]["rise"]
    assert found["tau_s"] == pytest.approx(88e-12)
    assert found["k"] == pytest.approx(found["t0_s"] / (320e-12 * math.exp(-1e-9 / 64e-12)), rel=1e-9)
    with pytest.raises(ValueError, match="the handover result is"):
        characterise.rejudge_handover(kept, {**refitted, "corner": "ss"})


def test_job_line_of_the_unseen_check_is_checked(capsys):
    assert cli.main(["job", "unseen sg13g2_dfrbp_1"]) == 1
    assert "is not 'unseen CELL CORNER'" in capsys.readouterr().err


def test_a_latch_has_no_handover_job(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "job", f"handover {LATCH} tt"]) == 1
    assert f"{LATCH} is a latch; only a flip-flop hands over" in capsys.readouterr().err


def test_a_run_without_the_fine_job_leaves_its_result_out(tmp_path, monkeypatch):
    # a fine-setting result from an earlier run is not compared with this run's table
    seen = {}
    monkeypatch.setattr(release2, "write", lambda entries, path, command, wall, workers, fine, ab_report: seen.update(fine=fine))
    fine = tmp_path / "release2c" / "tt" / f"{CELL}.fine.json"
    fine.parent.mkdir(parents=True)
    fine.write_text("{}")
    cli.write_stage_report("release2c", [], tmp_path / "r.md", "x", None, None, tmp_path)
    assert seen["fine"] is None
    cli.write_stage_report("release2c", [], tmp_path / "r.md", "x", None, None, tmp_path, with_fine=True)
    assert seen["fine"] == fine
