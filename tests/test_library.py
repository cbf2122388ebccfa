import copy
import json
import math
from pathlib import Path

import pytest

from balancepoint import library, liberty

CASES = Path(__file__).resolve().parent / "cases" / "liberty"
FLIPFLOP = "sg13g2_dfrbp_1"
LATCH = "sg13g2_dlhq_1"


def bench(t_high, k):
    return {"t_high": t_high, "k_published_pair": k}


def master(tau_rise=64e-12, tau_fall=65e-12, chosen="fall"):
    return {"load": 1e-15, "slew": 18.6e-12, "quick_look": {"edge": chosen},
            "edges": {"rise": {"tau": tau_rise, "t0": 320e-12}, "fall": {"tau": tau_fall, "t0": 250e-12}}}


def handover():
    edges = {}
    for edge, (early, late) in {"rise": (0.6, 0.72), "fall": (0.5, 0.45)}.items():
        edges[edge] = {"tau_s": 88e-12, "k_published_pair": late, "t_high_given": 1.13e-9,
                       "benches": [bench(0.91e-9, early), bench(1.13e-9, late)]}
    return {"edges": edges}


# K's growth per tau

def test_k_growth_by_hand():
    # K from 0.6 to 0.72 over 220 ps at tau 55 ps: four tau, so 1.2 ** 0.25 - 1 = 4.66% a tau
    assert library.k_growth([bench(0.91e-9, 0.6), bench(1.13e-9, 0.72)], 55e-12) == pytest.approx(0.046635, rel=1e-4)


def test_k_growth_takes_the_benches_in_either_order():
    forward = library.k_growth([bench(0.91e-9, 0.6), bench(1.13e-9, 0.72)], 55e-12)
    backward = library.k_growth([bench(1.13e-9, 0.72), bench(0.91e-9, 0.6)], 55e-12)
    assert forward == backward > 0


def test_falling_k_gives_a_negative_growth():
    assert library.k_growth([bench(0.91e-9, 0.5), bench(1.13e-9, 0.45)], 55e-12) < 0


@pytest.mark.parametrize("benches", [
    [bench(0.91e-9, 0.6)],
    [bench(1e-9, 0.6), bench(1e-9, 0.7)],
    [bench(0.91e-9, 0.6), bench(1.13e-9, math.nan)],
    [bench(0.91e-9, 0.0), bench(1.13e-9, 0.7)],
    [bench(0.91e-9, 0.6), {"t_high": 1.13e-9}],
])
def test_k_growth_refuses_what_it_cannot_take(benches):
    with pytest.raises(library.LibraryError):
        library.k_growth(benches, 55e-12)


# Figures for the writer

@pytest.mark.parametrize("chosen", ["rise", "fall"])
def test_quick_look_pair_is_the_chosen_edge(chosen):
    figures = library.metastability(master(chosen=chosen), handover(), "case")
    assert figures["quick_look"] == chosen
    assert (figures["tau"], figures["t0"]) == (figures["edges"][chosen]["tau"], figures["edges"][chosen]["t0"])


def test_slave_figures_per_edge():
    figures = library.metastability(master(), handover(), "case")
    assert figures["slave"]["rise"]["k"] == 0.72
    assert figures["slave"]["fall"]["k"] == 0.45
    assert figures["slave"]["rise"]["k_growth"] > 0 > figures["slave"]["fall"]["k_growth"]
    assert figures["reference_load"] == 1e-15 and figures["reference_slew"] == 18.6e-12


def test_latch_has_no_slave_figures():
    assert library.metastability(master(), None, "case")["slave"] is None


@pytest.mark.parametrize("spoil", [
    lambda m, h: m["edges"]["rise"].update(tau=math.nan),
    lambda m, h: m["edges"]["fall"].update(t0=-1.0),
    lambda m, h: m["quick_look"].update(edge="both"),
    lambda m, h: h["edges"].pop("fall"),
    lambda m, h: h["edges"]["rise"].update(tau_s=math.inf),
    lambda m, h: m.update(load=None),
])
def test_a_missing_or_garbled_figure_is_refused(spoil):
    figures, hand = master(), handover()
    spoil(figures, hand)
    with pytest.raises(library.LibraryError):
        library.metastability(figures, hand, "case")


# Which cells are written

def writer_cells():
    return json.loads((CASES / "cells.json").read_text())["cells"]


def bench_results(cell_entry, passed=True):
    arcs = copy.deepcopy(cell_entry["arcs"])
    for arc in arcs:
        arc["between"] = {"passed": passed, "worst_pct": 1.0 if passed else 7.5, "worst_ps": 3.1,
                          "where": "slew 0.25 ns, load 0.1 pF"}
    return ({"cell": cell_entry["cell"], "corner": "tt", "capacitance": cell_entry["capacitance"], "arcs": arcs},
            {"cell": cell_entry["cell"], "corner": "tt", "constraints": cell_entry["constraints"]})


@pytest.fixture
def build(tmp_path, monkeypatch):
    """A build folder with the bench results of both fixture cells and release 2 (c) entries that
    publish them."""
    cells = {entry["cell"]: entry for entry in writer_cells()}
    for cell, entry in cells.items():
        arcs, constraints = bench_results(entry)
        leakage = {"cell": cell, "corner": "tt", "leakage": [{"when": "!D", "power": 3e-10}],
                   "cell_leakage_power": 3e-10, "internal_power": {}, "leakage_left_out": []}
        for part, result in (("arcs", arcs), ("constraints", constraints), ("power", leakage)):
            path = library.result_path(tmp_path, "tt", cell, part)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(result))

    def collect(build_folder, names, corners, unseen_run=True):
        return [{"cell": cell, "corner": "tt", "kind": cells[cell]["kind"], "master": master(),
                 "handover": handover() if cells[cell]["kind"] == "flip-flop" else None,
                 "unseen": None, "missing": {"unseen": "left out of this run"}} for cell in names]

    monkeypatch.setattr(library.release2, "collect", collect)
    monkeypatch.setattr(library.release2, "reasons", lambda entry: [f"{part}: {why}" for part, why
                                                                     in entry["missing"].items()])
    return tmp_path


def test_both_cells_are_written_when_all_is_there(build):
    written, left_out = library.gather(build, [FLIPFLOP, LATCH], "tt")
    assert [entry["cell"] for entry in written] == [FLIPFLOP, LATCH]
    assert left_out == {}


def test_a_missing_bench_leaves_the_cell_out_by_name(build):
    library.result_path(build, "tt", LATCH, "constraints").unlink()
    library.failure_path(build, "tt", LATCH, "constraints").write_text("bracket does not straddle\n")
    written, left_out = library.gather(build, [FLIPFLOP, LATCH], "tt")
    assert [entry["cell"] for entry in written] == [FLIPFLOP]
    assert left_out == {LATCH: ["constraints: bracket does not straddle"]}


def test_a_missing_power_bench_leaves_the_cell_out_by_name(build):
    library.result_path(build, "tt", FLIPFLOP, "power").unlink()
    written, left_out = library.gather(build, [FLIPFLOP, LATCH], "tt")
    assert [entry["cell"] for entry in written] == [LATCH]
    assert left_out == {FLIPFLOP: ["power: not run"]}
    assert written[0]["power"]["cell_leakage_power"] == 3e-10


def test_a_leakage_state_the_bench_left_out_is_listed(build):
    path = library.result_path(build, "tt", LATCH, "power")
    result = json.loads(path.read_text())
    result["leakage_left_out"] = [{"when": "D&!D", "reason": "made up"}]
    path.write_text(json.dumps(result))
    written, left_out = library.gather(build, [LATCH], "tt")
    assert [entry["cell"] for entry in written] == [LATCH]
    assert left_out == {f"{LATCH}/leakage/D&!D": ["made up"]}
    del result["leakage_left_out"]
    path.write_text(json.dumps(result))
    with pytest.raises(library.LibraryError, match="does not list the leakage states"):
        library.gather(build, [LATCH], "tt")


def test_an_arc_that_misses_between_points_is_left_out_with_its_error(build):
    arcs = json.loads(library.result_path(build, "tt", LATCH, "arcs").read_text())
    arcs["arcs"][0]["between"].update(passed=False, worst_pct=7.5, worst_ps=9.2)
    library.result_path(build, "tt", LATCH, "arcs").write_text(json.dumps(arcs))
    written, left_out = library.gather(build, [LATCH], "tt")
    assert len(written[0]["arcs"]) == len(arcs["arcs"]) - 1
    (name, (reason,)), = left_out.items()
    assert name.startswith(f"{LATCH}/{arcs['arcs'][0]['related_pin']}-Q/")
    assert "7.50%" in reason and "9.20 ps" in reason


def test_an_arc_never_judged_between_points_is_refused(build):
    arcs = json.loads(library.result_path(build, "tt", LATCH, "arcs").read_text())
    del arcs["arcs"][0]["between"]
    library.result_path(build, "tt", LATCH, "arcs").write_text(json.dumps(arcs))
    with pytest.raises(library.LibraryError, match="no judged check between grid points"):
        library.gather(build, [LATCH], "tt")


def test_a_result_of_another_cell_is_refused(build):
    path = library.result_path(build, "tt", LATCH, "arcs")
    result = json.loads(path.read_text())
    result["cell"] = FLIPFLOP
    path.write_text(json.dumps(result))
    with pytest.raises(library.LibraryError, match="holds sg13g2_dfrbp_1"):
        library.gather(build, [LATCH], "tt")


def test_a_garbled_result_is_refused(build):
    library.result_path(build, "tt", LATCH, "arcs").write_text("{ not json")
    with pytest.raises(library.LibraryError, match="cannot be read"):
        library.gather(build, [LATCH], "tt")


def test_written_library_carries_the_release_2c_pairs(build):
    path, written, _ = library.write_corner(build, "tt", [FLIPFLOP, LATCH], "test library")
    read = liberty.read_metastability(path, FLIPFLOP)
    assert read["edges"]["rise"]["t0"] == pytest.approx(320e-12, rel=1e-9)
    assert read["t0"] == pytest.approx(250e-12, rel=1e-9)
    assert read["slave"]["rise"]["k"] == pytest.approx(0.72, rel=1e-9)


def test_no_cell_to_write_is_an_error(build):
    for part in library.PARTS:
        library.result_path(build, "tt", LATCH, part).unlink()
    with pytest.raises(library.LibraryError, match="no cell can be written at tt"):
        library.write_corner(build, "tt", [LATCH], "test library")


# The unseen-offset check reads what a user reads

def test_unseen_check_takes_each_edge_pair_from_the_written_library(build):
    from balancepoint import unseen
    path, _, _ = library.write_corner(build, "tt", [FLIPFLOP], "test library")
    pairs = unseen.written_pairs(path, FLIPFLOP)
    assert pairs["rise"] == pytest.approx((64e-12, 320e-12), rel=1e-9)
    assert pairs["fall"] == pytest.approx((65e-12, 250e-12), rel=1e-9)

    # T0 written in ns under a ps name reaches the check a thousand times small
    text = path.read_text().replace("metastability_t0_rise_ps : 320;", "metastability_t0_rise_ps : 0.32;")
    assert text != path.read_text()
    path.write_text(text)
    assert unseen.written_pairs(path, FLIPFLOP)["rise"][1] == pytest.approx(0.32e-12, rel=1e-9)


def test_unseen_check_without_a_library_names_it(tmp_path):
    from balancepoint import unseen
    with pytest.raises(unseen.UnseenError, match="balancepoint_tt.lib"):
        unseen.written_pairs(tmp_path / "liberty" / "balancepoint_tt.lib", FLIPFLOP)


def test_unseen_check_of_a_cell_left_out_of_the_library_fails(build):
    from balancepoint import unseen
    path, _, _ = library.write_corner(build, "tt", [LATCH], "test library")
    with pytest.raises(unseen.UnseenError, match=FLIPFLOP):
        unseen.written_pairs(path, FLIPFLOP)


# The commit a library names

def test_a_runs_own_reports_and_libraries_leave_its_commit_clean(tmp_path, monkeypatch):
    import subprocess
    from balancepoint import report

    def git(*words):
        subprocess.run(["git", *words], cwd=tmp_path, check=True, capture_output=True)

    git("init", "-q")
    for name in ("reports/liberty.md", "libraries/balancepoint_tt.lib", "src/code.py"):
        (tmp_path / name).parent.mkdir(exist_ok=True)
        (tmp_path / name).write_text("first\n")
    git("add", ".")
    git("-c", "user.name=ci", "-c", "user.email=ci@localhost", "commit", "-q", "-m", "first")
    monkeypatch.chdir(tmp_path)
    for name in ("reports/liberty.md", "libraries/balancepoint_tt.lib"):
        (tmp_path / name).write_text("rewritten\n")
    assert "uncommitted" not in report.commit()
    (tmp_path / "src/code.py").write_text("changed\n")
    assert report.commit().endswith("with uncommitted changes")


def test_a_cell_release_2c_did_not_publish_is_named_with_its_reason(build, monkeypatch):
    collect = library.release2.collect

    def without_master(build_folder, names, corners, unseen_run=True):
        entries = collect(build_folder, names, corners, unseen_run)
        entries[0]["missing"]["master"] = "bracket does not straddle"
        return entries

    monkeypatch.setattr(library.release2, "collect", without_master)
    assert library.unpublished(build, [FLIPFLOP, LATCH], "tt") == {
        FLIPFLOP: ["release 2 (c) master: bracket does not straddle"]}
    written, left_out = library.gather(build, [FLIPFLOP, LATCH], "tt")
    assert [entry["cell"] for entry in written] == [LATCH]
    assert left_out == {FLIPFLOP: ["release 2 (c) master: bracket does not straddle"]}


def test_liberty_stage_without_release_2_runs_no_bench(tmp_path, capsys):
    from balancepoint import cli
    assert cli.main(["--build", str(tmp_path), "liberty", "--jobs", "1"]) == 1
    assert "release-2 (a)(b) result" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


# Release 2 (c)'s bench at our setup

ROOT = Path(__file__).resolve().parents[1]


def test_release_2c_bench_at_our_setup_pushes_clock_to_q_out_by_a_tenth():
    # The setup of rising data at the reference slews, from the CI sample's Liberty build that
    # `make test` runs first, against a second simulation on release 2 (c)'s own bench: a factor of 2
    # in the setup or a swapped edge would move the push-out far from 10%.
    ours = json.loads((ROOT / "build" / "liberty" / "tt" / f"{FLIPFLOP}.constraints.json").read_text())
    setup = ours["reference"]["edges"]["rise"]["setup"]
    assert library.push_out_at(FLIPFLOP, "tt", "rise", setup, ROOT / "build") == pytest.approx(0.10, abs=0.005)


def test_no_capture_at_our_setup_is_a_measured_miss(monkeypatch, tmp_path):
    for name, text in ((f"release2c/tt/{FLIPFLOP}.json", {"load": 1e-15, "edges": {"rise": {"stop": 2e-9}}}),
                       (f"runs/release2c/tt/{FLIPFLOP}/bisections.json",
                        {"edges": {"rise": {"runs": [{"offset": 2.27e-10}]}}})):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(json.dumps(text))
    runs = [{"offset": 2.27e-10, "outcome": 1}, {"offset": 8e-11, "outcome": -1}]
    monkeypatch.setattr(library.transient, "run_offsets", lambda *args, **kwargs: {"runs": runs, "polarity": 1.0})
    assert library.push_out_at(FLIPFLOP, "tt", "rise", 8e-11, tmp_path) is None
    runs[0]["outcome"] = -1
    with pytest.raises(library.LibraryError, match="capturing end"):
        library.push_out_at(FLIPFLOP, "tt", "rise", 8e-11, tmp_path)


def test_a_cell_whose_output_keeps_no_arc_is_left_out_whole(build):
    path = library.result_path(build, "tt", LATCH, "arcs")
    arcs = json.loads(path.read_text())
    for arc in arcs["arcs"]:
        arc["between"].update(passed=False, worst_pct=6.0, worst_ps=4.0)
    path.write_text(json.dumps(arcs))
    written, left_out = library.gather(build, [FLIPFLOP, LATCH], "tt")
    assert [entry["cell"] for entry in written] == [FLIPFLOP]
    assert left_out[LATCH][0] == "no arc of Q is left"
    assert len(left_out[LATCH]) == 1 + len(arcs["arcs"])


def power_result(errors):
    return {"runs": 119, "cpu_seconds": 65.4, "cell_leakage_power": 343.8e-12, "leakage": [{}] * 6,
            "checks": {"leakage_dc": {"when": "!D&GATE&!Q", "error_pct": 0.03},
                       "energy_fine": [{"error_j": error, "again": 20e-15} for error in errors]}}


@pytest.mark.parametrize("errors", [(-0.064e-15, 0.09e-15), (0.09e-15, -0.064e-15)])
def test_power_lines_give_the_largest_energy_gap(errors):
    lines = library.power_lines({LATCH: power_result(errors)})
    assert lines[-1] == f"| {LATCH} | 119 | 65 | 343.8 | 6 | +0.03% in !D&GATE&!Q | +0.090 fJ of 20.00 fJ |"


def test_power_lines_refuse_an_incomplete_result():
    result = power_result([0.0])
    del result["checks"]["leakage_dc"]
    with pytest.raises(library.LibraryError, match="incomplete"):
        library.power_lines({LATCH: result})
