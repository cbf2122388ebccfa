import copy
import json
import math
from pathlib import Path

import pytest

from balancepoint import library, liberty, power, report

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
    checks = copy.deepcopy(cell_entry["constraints"])
    for check in checks:
        check["between"] = {name: {"passed": True, "worst_pct": 1.0, "worst_ps": 0.4, "share_of_bound": 0.2,
                                   "where": {"table": name, "index_1": 2.6748e-10, "index_2": 1.86e-11}}
                            for name in check["tables"]}
    return ({"cell": cell_entry["cell"], "corner": "tt", "capacitance": cell_entry["capacitance"], "arcs": arcs},
            {"cell": cell_entry["cell"], "corner": "tt", "constraints": checks})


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


def two_table_group(result):
    return next(group for group in result["constraints"] if len(group["tables"]) == 2)


@pytest.mark.parametrize("missed", [("rise_constraint",), ("fall_constraint",), ("rise_constraint", "fall_constraint")])
def test_a_constraint_table_that_misses_between_points_is_left_out_with_its_error(build, missed):
    path = library.result_path(build, "tt", LATCH, "constraints")
    result = json.loads(path.read_text())
    group = two_table_group(result)
    for name in missed:
        group["between"][name].update(passed=False, worst_pct=5.01, worst_ps=2.01)
    path.write_text(json.dumps(result))
    written, left_out = library.gather(build, [LATCH], "tt")
    kept = [entry for entry in written[0]["constraints"] if entry["timing_type"] == group["timing_type"]
            and entry["pin"] == group["pin"]]
    assert [sorted(entry["tables"]) for entry in kept] == ([] if len(missed) == 2 else
                                                           [sorted(set(group["tables"]) - set(missed))])
    assert len(written[0]["constraints"]) == len(result["constraints"]) - (len(missed) == 2)
    assert sorted(left_out) == sorted(f"{LATCH}/{group['related_pin']}-{group['pin']}/{group['timing_type']}/{name}"
                                      for name in missed)
    assert all("5.01%" in reason and "2.01 ps" in reason for (reason,) in left_out.values())


@pytest.mark.parametrize("spoil", [lambda group: group.pop("between"),
                                   lambda group: group["between"].pop("fall_constraint"),
                                   lambda group: group["between"]["rise_constraint"].pop("passed")])
def test_a_constraint_never_judged_between_points_is_refused(build, spoil):
    path = library.result_path(build, "tt", LATCH, "constraints")
    result = json.loads(path.read_text())
    spoil(two_table_group(result))
    path.write_text(json.dumps(result))
    with pytest.raises(library.LibraryError, match="no judged check between grid points for each table"):
        library.gather(build, [LATCH], "tt")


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


def stage_without_benches(monkeypatch, left_out):
    """The Liberty stage with release 2 (c)'s verdicts given and the pool and writer replaced: the bench
    lines it would run."""
    from balancepoint import cli
    ran = []
    monkeypatch.setattr(library, "unpublished", lambda build, cells, corner: {
        cell: why for cell, why in left_out.get(corner, {}).items() if cell in cells})
    monkeypatch.setattr(cli, "_pool", lambda function, lines, workers, build: ran.extend(lines) or [])
    monkeypatch.setattr(library, "write_corner", lambda build, corner, cells, first_line: (
        library.library_path(build, corner), [{"cell": cell} for cell in cells
                                              if cell not in left_out.get(corner, {})], left_out.get(corner, {})))
    monkeypatch.setattr(library, "cross_checks", lambda build, corner, cells: [])
    return ran


def test_stage_runs_no_bench_for_a_cell_release_2c_left_out(tmp_path, monkeypatch, capsys):
    from balancepoint import cli
    why = ["release 2 (c) K differs by 12.6% between the edge times on rise data, over 10%"]
    ran = stage_without_benches(monkeypatch, {"ss": {FLIPFLOP: why}})
    assert cli.main(["--build", str(tmp_path), "liberty", "--cells", FLIPFLOP, LATCH, "--corners", "tt", "ss",
                     "--build-only", "--jobs", "1"]) == 0
    assert ran == [line for line in library.bench_order([FLIPFLOP, LATCH], ["tt", "ss"])
                   if line.split()[1:] != [FLIPFLOP, "ss"]]
    assert len(ran) == 3 * 3
    out = capsys.readouterr().out
    assert f"no bench for {FLIPFLOP} at ss: {why[0]}" in out
    summary = json.loads((library.folder(tmp_path, "ss") / "summary.json").read_text())
    assert summary["written"] == [LATCH] and summary["left_out"] == {FLIPFLOP: why}


def test_stage_stops_where_release_2c_published_no_cell_of_a_corner(tmp_path, monkeypatch, capsys):
    from balancepoint import cli
    ran = stage_without_benches(monkeypatch, {"fs": {FLIPFLOP: ["release 2 (c) master: not run"],
                                                     LATCH: ["release 2 (c) master: not run"]}})
    assert cli.main(["--build", str(tmp_path), "liberty", "--cells", FLIPFLOP, LATCH, "--corners", "tt", "fs",
                     "--build-only", "--jobs", "1"]) == 1
    assert "published none of the cells at fs" in capsys.readouterr().err
    assert ran == []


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


# The stage's configurations

def toml(name):
    import tomllib
    return tomllib.loads((ROOT / "signoff" / name).read_text())


def test_release_configuration_judges_every_default_library_whole():
    from balancepoint import cli
    judged = toml("library.toml")
    assert "no_liberty" not in judged.get("models", {})
    assert judged["library"]["cells"] == list(library.DEFAULT_CELLS)
    assert [(entry["name"], entry["lib"]) for entry in judged["corner"]] == [
        (corner, [str(library.library_path(cli.BUILD, corner))]) for corner in library.DEFAULT_CORNERS]
    assert [(entry["committed"], entry["built"]) for entry in judged["rebuilt"]] == [
        (str(cli.LIBRARIES / library.library_path(cli.BUILD, corner).name), str(library.library_path(cli.BUILD, corner)))
        for corner in library.DEFAULT_CORNERS]
    unseen = [entry["command"] for entry in judged["bench"] if entry["name"].startswith("unseen_")]
    assert len(unseen) == len(library.DEFAULT_CELLS)
    assert all(command.endswith("--pairs-from liberty-where-written") for command in unseen)


def test_ci_configuration_judges_the_sample():
    import re
    judged = toml("ci.toml")
    assert judged["library"]["cells"] == list(library.SAMPLE_CELLS)
    assert [entry["name"] for entry in judged["corner"]] == list(library.SAMPLE_CORNERS)
    sample = re.search(r"^SAMPLE := (.*)$", (ROOT / "Makefile").read_text(), re.MULTILINE).group(1)
    assert sample == f"--cells {' '.join(library.SAMPLE_CELLS)} --corners {' '.join(library.SAMPLE_CORNERS)}"


def test_ci_holds_a_committed_library_to_its_sample_build_only_while_it_is_the_sample():
    # CI builds the sample alone, so a committed library that holds more cells can never equal it
    from liberty.parser import parse_liberty
    for entry in toml("ci.toml").get("rebuilt", []):
        committed = parse_liberty((ROOT / entry["committed"]).read_text())
        assert [str(cell.args[0]) for cell in committed.get_groups("cell")] == list(library.SAMPLE_CELLS), (
            f"{entry['committed']} holds more than the CI sample; drop its [[rebuilt]] from signoff/ci.toml")


def test_committed_libraries_are_one_a_corner_under_two_megabytes_and_name_their_run():
    # the committed files of the default run: five corners, each first line naming the command and
    # commit, each file holding only cells of the default run, and under 2 MB in all
    import re
    from liberty.parser import parse_liberty
    paths = sorted((ROOT / "libraries").glob("*"))
    assert [path.name for path in paths] == sorted(f"balancepoint_{corner}.lib" for corner in library.DEFAULT_CORNERS)
    assert sum(path.stat().st_size for path in paths) < 2e6
    for path in paths:
        text = path.read_text()
        assert re.fullmatch(r"/\* Written by `balancepoint liberty` at commit [0-9a-f]{7,40} from balancepoint's own "
                            r"ngspice runs\. \*/", text.splitlines()[0]), path.name
        cells = [str(cell.args[0]) for cell in parse_liberty(text).get_groups("cell")]
        assert cells and set(cells) <= set(library.DEFAULT_CELLS), path.name


# The report over several corners

def signoff_item(cell, corner, kind, arc, edge, table, ngspice, between=False, status="pass"):
    name = f"{cell}/{corner}/{kind}/{arc}/{edge}" + ("/between" if between else "")
    return {"name": name, "status": status, "text": "case", "table_ps": table, "ngspice_ps": ngspice}


@pytest.fixture
def judged_build(build, monkeypatch):
    """The fixture cells written at tt and sf, the latch left out at sf, and a signoff report on both."""
    cells = {entry["cell"]: entry for entry in writer_cells()}
    for cell, entry in cells.items():
        arcs, constraints = bench_results(entry)
        for arc in arcs["arcs"]:
            arc["between"]["where"] = {"table": "cell_rise", "index_1": 2.5e-10, "index_2": 1e-13}
        arcs["arcs"][0]["added"] = [{"axis": "index_1", "value": 1e-10, "table": "cell_rise", "pin": arcs["arcs"][0]["pin"]},
                                    {"axis": "index_2", "value": 3e-14, "table": "fall_transition", "pin": "Q_N"}]
        power = dict(power_result([0.0]), cell=cell, leakage=[{"when": "!D", "power": 3e-10, "settled_after_s": 10e-6}], cell_leakage_power=3e-10, internal_power={"Q": [{"related_pin": "CLK" if cell == FLIPFLOP else "GATE",
                                                       "rise": {"template": "scalar", "value": 2e-14, "note": "case"},
                                                       "fall": {"template": "scalar", "value": 1e-14, "note": "case"}}]},
                     leakage_left_out=[])
        for corner in ("tt", "sf"):
            for part, result in (("arcs", arcs), ("constraints", constraints), ("power", power)):
                result = dict(result, corner=corner, runs=10, seconds=12.0, cpu_seconds=11.0, commit="abc1234")
                path = library.result_path(build, corner, cell, part)
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text(json.dumps(result))
    for corner, names in (("tt", [FLIPFLOP, LATCH]), ("sf", [FLIPFLOP])):
        _, written, left_out = library.write_corner(build, corner, names, "test library")
        if corner == "sf":
            left_out[LATCH] = ["release 2 (c) master: bracket does not straddle"]
        summary = {"corner": corner, "command": "balancepoint liberty", "commit": "abc1234", "wall": 60.0, "stage_wall": 90.0,
                   "workers": 1, "jobs": 4, "written": [entry["cell"] for entry in written], "left_out": left_out,
                   "cross_checks": []}
        (library.folder(build, corner) / "summary.json").write_text(json.dumps(summary))
        (build / "release2c" / corner).mkdir(parents=True, exist_ok=True)
        for cell in names:
            (build / "release2c" / corner / f"{cell}.json").write_text(json.dumps({"commit": "def5678"}))

    # unequal errors in both orders, so that the worst is the largest in size and keeps its sign
    items = [signoff_item(FLIPFLOP, "tt", "delay", "CLK-Q", "rise", 101.0, [100.0]),
             signoff_item(FLIPFLOP, "tt", "slew", "CLK-Q", "rise", 97.0, [100.0]),
             signoff_item(FLIPFLOP, "tt", "delay", "CLK-Q", "fall", 103.0, [100.0], between=True),
             signoff_item(FLIPFLOP, "tt", "delay", "CLK-Q_N", "fall", 100.0, [98.0, 100.5], between=True),
             signoff_item(FLIPFLOP, "tt", "delay", "RESET_B-Q", "fall", 94.0, [100.0], status="fail"),
             signoff_item(LATCH, "tt", "delay", "D-Q", "rise", 50.0, [50.0]),
             signoff_item(FLIPFLOP, "sf", "delay", "CLK-Q", "rise", 100.0, [102.0]),
             signoff_item(FLIPFLOP, "sf", "delay", "CLK-Q", "rise", 100.0, [99.0], between=True),
             {"name": f"{FLIPFLOP}/tt/setup/CLK-D/rise", "status": "fail", "text": "disturbed"}]
    present = {"name": f"{LATCH}/sf/present", "status": "fail", "text": f"{LATCH} is not in the lib of corner sf"}
    judged = {"name": "library", "version": "1.6c", "verdict": "PARTIAL",
              "figures": {"kit_median_error_tt_plain_pct": {"value": 2.5}, "kit_median_error_tt_constraints_pct": 7.25},
              "checks": {"liberty": {"status": "fail", "items": [present]}, "arcs": {"status": "fail", "items": items},
                         "reference": {"status": "pass", "items": [{"name": "tt/plain", "status": "pass", "text": "2.5 %"}]},
                         "goals": {"status": "pass", "items": [{"name": "kit_median_error_tt_constraints_pct",
                                                                "status": "pass", "text": "7.25 (at most 25)"}]}}}
    path = build / "signoff" / "report.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(judged))
    return build, path, judged


def report_lines(build, signoff, corners=("tt", "sf")):
    path, plot = library.write_report(build, list(corners), [signoff], build / "reports" / "liberty.md", "case")
    return path.read_text().splitlines(), plot


def test_report_gives_the_worst_error_per_corner_and_class(judged_build):
    build, signoff, _ = judged_build
    lines, plot = report_lines(build, signoff)
    assert "| tt | clock to output | 2 | -3.00% (-3.00 ps) | 2 | +3.00% (+3.00 ps) | 0 |" in lines
    assert "| tt | reset to output | 1 | -6.00% (-6.00 ps) | 0 | none | 1 |" in lines
    assert "| tt | data to output | 1 | +0.00% (+0.00 ps) | 0 | none | 0 |" in lines
    assert "| sf | clock to output | 1 | -1.96% (-2.00 ps) | 1 | +1.01% (+1.00 ps) | 0 |" in lines
    assert plot.is_file() and plot.stat().st_size < 200_000


def test_report_method_says_the_figures_are_pre_layout(judged_build):
    build, signoff, _ = judged_build
    lines, _ = report_lines(build, signoff)
    method = lines[lines.index("## Method") + 2]
    assert method.startswith("Every table comes from our own ngspice runs on the kit's cell netlist at the corner's "
                             f"supply and temperature. {report.PRE_LAYOUT} The header")
    assert "in every state of the clock (or gate) and D, with RESET_B high and SCE and SCD low;" in method


@pytest.mark.parametrize("worse", ["rise_constraint", "fall_constraint"])
def test_report_gives_each_constraint_groups_grid_and_its_worse_table(judged_build, worse):
    build, signoff, _ = judged_build
    path = library.result_path(build, "tt", FLIPFLOP, "constraints")
    result = json.loads(path.read_text())
    group = two_table_group(result)
    group["index_1"] = group["index_1"] + [3e-9]
    group["added"] = [{"axis": "index_1", "value": 3e-9, "table": worse, "check": 1, "measured_pct": 4.0,
                       "measured_ps": 3.0}]
    group["between"][worse].update(passed=False, worst_pct=6.5, worst_ps=2.6, share_of_bound=1.3,
                                   where={"table": worse, "index_1": 2.6748e-10, "index_2": 1.86e-11})
    path.write_text(json.dumps(result))
    lines, _ = report_lines(build, signoff)
    name = f"{group['related_pin']} to {group['pin']} ({group['timing_type']})"
    row = next(line for line in lines if line.startswith(f"| tt | {FLIPFLOP} | {name} |"))
    grid = f"{len(group['index_1'])} x {len(group['index_2'])}"
    assert row.rstrip(" |").split(" | ")[3:9] == [grid, "1", "0", f"{worse} 1",
                                                  f"6.50% (2.60 ps), {worse} at 267.5 ps and 18.6 ps",
                                                  f"missed by {worse}"]


def test_report_gives_kit_medians_where_the_kit_has_tables(judged_build):
    build, signoff, _ = judged_build
    lines, _ = report_lines(build, signoff)
    assert "| tt | 2.50% | 7.25% | pass, 7.25 (at most 25) |" in lines
    assert "| sf | no kit table | no kit table | none |" in lines


def test_report_lists_what_was_left_out_and_the_points_added(judged_build):
    build, signoff, _ = judged_build
    lines, _ = report_lines(build, signoff)
    assert f"- sf, {LATCH}: release 2 (c) master: bracket does not straddle" in lines
    assert "- tt: nothing" in lines
    assert f"- {LATCH}/sf/present: {LATCH} is not in the lib of corner sf" in lines
    added = [line for line in lines if line.startswith(f"| sf | {FLIPFLOP} | ") and "| 1 | 1 |" in line]
    assert len(added) == 1 and "cell_rise 1, fall_transition of Q_N 1" in added[0]
    assert f"- {FLIPFLOP}/tt/setup/CLK-D/rise: disturbed" in lines
    assert "## Leakage and internal power" in lines
    assert f"| sf | {FLIPFLOP} | 10 | 11 | 12 | 10 | 11 | 12 | 10 | 11 | 12 |" in lines


@pytest.mark.parametrize("spoil, message", [
    (lambda judged: judged["figures"].pop("kit_median_error_tt_plain_pct"), "no kit median figures at tt"),
    (lambda judged: judged["checks"]["arcs"].update(items=[item for item in judged["checks"]["arcs"]["items"]
                                                           if "/sf/" not in item["name"]]),
     "judged no delay or slew table at sf"),
    (lambda judged: judged["checks"].pop("reference"), "has no reference check"),
    (lambda judged: judged["checks"]["arcs"]["items"].append(
        signoff_item(LATCH, "tt", "delay", "GATE-Q_N", "rise", 1.0, [1.0])), "which no bench of ours measured"),
    (lambda judged: judged["checks"]["arcs"]["items"][0].pop("table_ps"), "has no table_ps"),
])
def test_report_refuses_an_incomplete_judgement(judged_build, spoil, message):
    build, signoff, judged = judged_build
    spoil(judged)
    signoff.write_text(json.dumps(judged))
    with pytest.raises(library.LibraryError, match=message):
        report_lines(build, signoff)


def test_report_without_signoff_or_summary_fails(judged_build):
    build, signoff, _ = judged_build
    with pytest.raises(library.LibraryError, match="is missing"):
        report_lines(build, build / "absent.json")
    with pytest.raises(library.LibraryError, match="summary at ff"):
        report_lines(build, signoff, corners=("tt", "ff"))


def test_reports_of_separate_corners_combine_and_must_agree(judged_build, tmp_path):
    build, signoff, judged = judged_build
    tt, sf = copy.deepcopy(judged), copy.deepcopy(judged)
    tt["checks"]["arcs"]["items"] = [item for item in judged["checks"]["arcs"]["items"] if "/sf/" not in item["name"]]
    sf["checks"]["arcs"]["items"] = [item for item in judged["checks"]["arcs"]["items"] if "/sf/" in item["name"]]
    sf["figures"] = {}
    paths = [tmp_path / "tt.json", tmp_path / "sf.json"]
    for path, text in zip(paths, (tt, sf)):
        path.write_text(json.dumps(text))
    merged = library.read_signoff(paths)
    assert len(merged["checks"]["arcs"]["items"]) == len(judged["checks"]["arcs"]["items"])
    assert merged["figures"]["kit_median_error_tt_plain_pct"] == 2.5
    sf["figures"] = {"kit_median_error_tt_plain_pct": 3.0}
    paths[1].write_text(json.dumps(sf))
    with pytest.raises(library.LibraryError, match="kit_median_error_tt_plain_pct as 2.5 and 3.0"):
        library.read_signoff(paths)


def test_every_arc_type_we_write_has_a_class():
    assert set(library.ARC_CLASSES) == set(liberty.ARC_TYPES)


@pytest.mark.parametrize("stage_default, expected", [(True, "reports"), (False, "build")])
def test_only_libraries_of_the_default_run_make_the_committed_report(tmp_path, monkeypatch, stage_default, expected):
    from balancepoint import cli
    for corner in library.DEFAULT_CORNERS:
        library.folder(tmp_path, corner).mkdir(parents=True)
        (library.folder(tmp_path, corner) / "summary.json").write_text(json.dumps(
            {"written": [FLIPFLOP], "default_run": stage_default or corner != "sf"}))
    written = []
    monkeypatch.setattr(library, "write_report", lambda build, corners, signoff, path, command: (
        written.append(Path(path)) or (path, path)))
    assert cli.main(["--build", str(tmp_path), "report", "--stage", "liberty"]) == 0
    assert written == [cli.REPORTS / "liberty.md" if expected == "reports" else tmp_path / "reports" / "liberty.md"]


@pytest.mark.parametrize("part, bench, cpu", [
    ("constraints", {"seconds": 123.0, "runs": 5}, 123.0),
    ("arcs", {"seconds": 456.0, "cpu_seconds": 78.0, "runs": 5}, 78.0),
])
def test_a_bench_keeps_its_cpu_time_beside_the_jobs_wall_time(tmp_path, monkeypatch, part, bench, cpu):
    from balancepoint import cli
    monkeypatch.setattr(library, "prepare_part", lambda *args: lambda: dict(bench, cell=LATCH, corner="tt"))
    cli.liberty_job(f"{part} {LATCH} tt", tmp_path)
    saved = json.loads(library.result_path(tmp_path, "tt", LATCH, part).read_text())
    assert saved["cpu_seconds"] == cpu
    assert saved["seconds"] < 60


def test_report_refuses_a_bench_without_its_cpu_time(judged_build):
    build, signoff, _ = judged_build
    path = library.result_path(build, "sf", FLIPFLOP, "constraints")
    result = json.loads(path.read_text())
    del result["cpu_seconds"]
    path.write_text(json.dumps(result))
    with pytest.raises(library.LibraryError, match=f"constraints result of {FLIPFLOP} at sf has no CPU time"):
        report_lines(build, signoff)

def power_result(errors, settled=(10e-6,) * 5 + (15e-6,)):
    return {"runs": 119, "cpu_seconds": 65.4, "cell_leakage_power": 343.8e-12,
            "leakage": [{"settled_after_s": value} for value in settled],
            "checks": {"leakage_dc": {"when": "!D&GATE&!Q", "error_pct": 0.03},
                       "energy_fine": [{"error_j": error, "again": 20e-15} for error in errors]}}


@pytest.mark.parametrize("errors", [(-0.064e-15, 0.09e-15), (0.09e-15, -0.064e-15)])
def test_power_lines_give_the_largest_energy_gap(errors):
    lines = library.power_lines({"tt": {LATCH: {"power": power_result(errors)}}})
    assert lines[-1] == f"| tt | {LATCH} | 119 | 65 | 343.8 | 6 | 15 | +0.03% in !D&GATE&!Q | +0.090 fJ of 20.00 fJ |"


@pytest.mark.parametrize("settled", [(15e-6, 10e-6, 20e-6, 10e-6), (20e-6, 10e-6, 15e-6, 10e-6)])
def test_power_lines_give_the_latest_settling(settled):
    lines = library.power_lines({"tt": {LATCH: {"power": power_result([0.0], settled)}}})
    assert lines[-1].split(" | ")[5:7] == ["4", "20"]


def test_power_lines_refuse_an_incomplete_result():
    result = power_result([0.0])
    del result["checks"]["leakage_dc"]
    with pytest.raises(library.LibraryError, match="incomplete"):
        library.power_lines({"tt": {LATCH: {"power": result}}})


def test_report_gives_the_stage_time(judged_build):
    build, signoff, _ = judged_build
    text, _ = report_lines(build, signoff)
    assert "The stage ran 4 benches on 1 worker: 1.0 minutes of benches, and 1.5 minutes in all" in "\n".join(text)


def test_report_refuses_summaries_of_two_stages(judged_build):
    build, signoff, _ = judged_build
    path = library.folder(build, "sf") / "summary.json"
    summary = json.loads(path.read_text())
    summary["stage_wall"] = 91.0
    path.write_text(json.dumps(summary))
    with pytest.raises(library.LibraryError, match="do not give one stage"):
        report_lines(build, signoff)
    del summary["stage_wall"]
    path.write_text(json.dumps(summary))
    with pytest.raises(library.LibraryError, match="do not give one stage"):
        report_lines(build, signoff)


@pytest.mark.parametrize("cells", [[LATCH, "sg13g2_sdfrbp_1", FLIPFLOP, "sg13g2_dllrq_1"],
                                   ["sg13g2_dllrq_1", FLIPFLOP, "sg13g2_sdfrbp_1", LATCH]])
def test_benches_start_with_the_cell_of_most_inputs(cells):
    lines = library.bench_order(cells, ["tt", "ss"])
    assert list(dict.fromkeys(line.split()[1] for line in lines)) == ["sg13g2_sdfrbp_1", FLIPFLOP, "sg13g2_dllrq_1",
                                                                      LATCH]
    assert lines[:3] == ["constraints sg13g2_sdfrbp_1 tt", "constraints sg13g2_sdfrbp_1 ss", f"constraints {FLIPFLOP} tt"]
    assert all(line.startswith("constraints ") for line in lines[:8])
    assert lines[8:11] == ["power sg13g2_sdfrbp_1 tt", "power sg13g2_sdfrbp_1 ss", "arcs sg13g2_sdfrbp_1 tt"]
    assert len(lines) == len(set(lines)) == 4 * 3 * 2


def test_libraries_table_counts_arcs_and_leakage_states_apart(judged_build):
    # a leakage state of the kit that the cell cannot hold is no arc
    build, signoff, _ = judged_build
    path = library.folder(build, "tt") / "summary.json"
    summary = json.loads(path.read_text())
    summary["left_out"].update({f"{FLIPFLOP}/leakage/!CLK&!D&!RESET_B&Q": ["RESET_B low clears Q"],
                                f"{FLIPFLOP}/RESET_B-Q_N/preset": ["between grid points 6.1%"],
                                f"{FLIPFLOP}/CLK-Q/rising_edge": ["between grid points 5.2%"],
                                f"{FLIPFLOP}/CLK-D/hold_rising/rise_constraint": ["between grid points 7.0%"]})
    path.write_text(json.dumps(summary))
    text, _ = report_lines(build, signoff)
    row = next(line for line in text if line.startswith("| tt | "))
    assert row.split(" | ")[2:6] == ["none", "2", "1", "1"]
    row = next(line for line in text if line.startswith("| sf | "))
    assert row.split(" | ")[2:6] == [LATCH, "0", "0", "0"]



def kit_cell_figures(cell, corner):
    # the kit's own numbers for the test, read here from its text with a plain search
    import re
    from balancepoint import kit
    text = kit.corner_table()[corner].liberty.read_text()
    start = re.search(r'cell \("?' + cell + r'"?\)', text).start()
    return float(re.search(r"cell_leakage_power : ([0-9.]+);", text[start:]).group(1)) * 1e-12


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_kit_power_lines_give_both_sides_and_the_difference(scale):
    # ours at half and at twice the kit's: -50.0% and +100.0%, so a swapped ratio or unit shows
    kit = power.kit_figures(FLIPFLOP, "tt", "CLK")
    assert kit["cell_leakage_power"] == pytest.approx(kit_cell_figures(FLIPFLOP, "tt"), rel=1e-12)
    each = scale * kit["clock_energy"] / 2
    result = {"cell": FLIPFLOP, "cell_leakage_power": scale * kit["cell_leakage_power"],
              "internal_power": {"Q": [{"related_pin": "CLK", "rise": {"template": "POWER_7x7ds1", "values": [[each]]},
                                        "fall": {"template": "POWER_7x7ds1", "values": [[each]]}}]}}
    lines = library.kit_power_lines({"tt": {FLIPFLOP: {"power": result}}, "sf": {FLIPFLOP: {"power": result}}})
    row = lines[-2].split(" | ")
    assert row[4] == row[7].rstrip(" |") == f"{100 * (scale - 1):+.1f}%"
    assert float(row[2]) == pytest.approx(scale * 1e12 * kit["cell_leakage_power"], abs=0.06)
    assert lines[-1] == f"| sf | {FLIPFLOP} | | | no kit table | | | no kit table |"
