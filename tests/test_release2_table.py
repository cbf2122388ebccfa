import math

import pytest

from balancepoint import characterise, cli, release2, transient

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
    monkeypatch.setattr(release2, "write", lambda entries, path, command, wall, cores, fine: seen.update(fine=fine))
    fine = tmp_path / "release2c" / "tt" / f"{CELL}.fine.json"
    fine.parent.mkdir(parents=True)
    fine.write_text("{}")
    cli.write_stage_report("release2c", [], tmp_path / "r.md", "x", None, None, tmp_path)
    assert seen["fine"] is None
    cli.write_stage_report("release2c", [], tmp_path / "r.md", "x", None, None, tmp_path, with_fine=True)
    assert seen["fine"] == fine
