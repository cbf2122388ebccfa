import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from balancepoint import liberty

ROOT = Path(__file__).parents[1]
DESIGNS = ROOT / "designs"
CASES = Path(__file__).parent / "cases" / "liberty"
RELEASED = ROOT / "libraries" / "balancepoint_tt.lib"

# The storage group each design's cells must carry, and how many cells it maps to
EXPECTED = {"sync2": ("ff", 2), "latch": ("latch", 1)}

SEQUENTIAL_GENERICS = ("$_DFF", "$_DLATCH", "$_SDFF", "$_ALDFF", "$_SR", "$_DFFSR", "$_DFFE")


def library_cells(path) -> dict[str, str | None]:
    """Each cell of a library with its storage group (ff or latch), or None for a cell without one."""
    library = parse_liberty(Path(path).read_text(encoding="utf-8"))
    cells = {}
    for cell in library.get_groups("cell"):
        groups = [group for group in ("ff", "latch") if cell.get_groups(group)]
        cells[str(cell.args[0])] = groups[0] if len(groups) == 1 else None
    return cells


def run_yosys(script, folder):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH, so the mapping cannot be checked")
    # abc hangs under a long TMPDIR, so yosys gets the short one
    environment = dict(os.environ, TMPDIR="/tmp")
    try:
        result = subprocess.run(["yosys", "-q", "-l", str(folder / "yosys.log"), "-p", script],
                                cwd=folder, env=environment, capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired:
        pytest.fail(f"yosys did not finish within 120 s: {script}")
    if result.returncode != 0:
        pytest.fail(f"yosys failed ({result.returncode}) on {script}\n{result.stdout[-2000:]}{result.stderr[-2000:]}")


def mapped_types(netlist, top) -> list[str]:
    modules = json.loads(Path(netlist).read_text(encoding="utf-8"))["modules"]
    if top not in modules:
        pytest.fail(f"{netlist} has no module {top}")
    return [cell["type"] for cell in modules[top]["cells"].values()]


def map_design(library, top, folder) -> list[str]:
    """The cell types of the design after mapping onto the library."""
    design = DESIGNS / f"{top}.v"
    steps = [f"read_liberty -lib {library}", f"read_verilog {design}", f"synth -top {top}",
             f"dfflibmap -liberty {library}", "opt_clean"]
    netlist = folder / f"{top}.json"
    run_yosys("; ".join(steps + [f"write_json {netlist}"]), folder)
    types = mapped_types(netlist, top)

    # Logic left beside the storage cells goes through abc. Our library has no
    # combinational cell, so whatever abc cannot map stays generic and fails the check.
    if any(kind.startswith("$") and not kind.startswith(SEQUENTIAL_GENERICS) for kind in types):
        run_yosys("; ".join(steps + [f"abc -liberty {library}", "opt_clean", f"write_json {netlist}"]), folder)
        types = mapped_types(netlist, top)
    return types


def mapping_problems(types, cells, group, count) -> list[str]:
    problems = []
    for kind in types:
        if kind.startswith("$"):
            problems.append(f"generic cell {kind} is left")
        elif kind not in cells:
            problems.append(f"cell {kind} is not one of the library's")
        elif cells[kind] != group:
            problems.append(f"cell {kind} has no {group} group")
    if len(types) != count:
        problems.append(f"{len(types)} cells, expected {count}")
    return problems


def check_design(library, top, folder):
    group, count = EXPECTED[top]
    cells = library_cells(library)
    types = map_design(library, top, folder)
    assert mapping_problems(types, cells, group, count) == []


@pytest.fixture(scope="module")
def fixture_library(tmp_path_factory):
    cells = json.loads((CASES / "cells.json").read_text())["cells"]
    path = tmp_path_factory.mktemp("mapping") / "balancepoint_tt.lib"
    return liberty.write(path, "tt", liberty.kit_header("tt"), cells, "made by test_mapping.py")


@pytest.mark.parametrize("top", sorted(EXPECTED))
def test_fixture_library_maps_design(fixture_library, tmp_path, top):
    check_design(fixture_library, top, tmp_path)
    expected = {"sync2": "sg13g2_dfrbp_1", "latch": "sg13g2_dlhq_1"}[top]
    assert set(mapped_types(tmp_path / f"{top}.json", top)) == {expected}


@pytest.mark.parametrize("top", sorted(EXPECTED))
def test_released_library_maps_design(tmp_path, top):
    assert RELEASED.is_file(), f"{RELEASED} is missing"
    check_design(RELEASED, top, tmp_path)


def test_library_without_latch_fails_mapping(tmp_path):
    cells = json.loads((CASES / "cells.json").read_text())["cells"]
    flops_only = liberty.write(tmp_path / "flops.lib", "tt", liberty.kit_header("tt"),
                               [cell for cell in cells if cell["kind"] == "flip-flop"], "made by test_mapping.py")
    with pytest.raises(pytest.fail.Exception, match=r"(?s)yosys failed .*\$_DLATCH_P_.*cannot be legalized"):
        check_design(flops_only, "latch", tmp_path)


# The check itself

CELLS = {"sg13g2_dfrbp_1": "ff", "sg13g2_dlhq_1": "latch"}


def test_check_passes_our_cells():
    assert mapping_problems(["sg13g2_dfrbp_1", "sg13g2_dfrbp_1"], CELLS, "ff", 2) == []


@pytest.mark.parametrize("types, problem", [
    (["sg13g2_dfrbp_1", "sg13g2_dfrbp_2"], "cell sg13g2_dfrbp_2 is not one of the library's"),
    (["sg13g2_dfrbp_1", "$_DFF_PN0_"], "generic cell $_DFF_PN0_ is left"),
    (["sg13g2_dfrbp_1", "$_NOT_"], "generic cell $_NOT_ is left"),
    (["sg13g2_dfrbp_1", "sg13g2_dlhq_1"], "cell sg13g2_dlhq_1 has no ff group"),
    (["sg13g2_dfrbp_1"], "1 cells, expected 2"),
    (["sg13g2_dfrbp_1"] * 3, "3 cells, expected 2"),
])
def test_check_fails_foreign_or_generic_cells(types, problem):
    assert problem in mapping_problems(types, CELLS, "ff", 2)


def test_missing_yosys_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="yosys is not on PATH"):
        run_yosys("help", tmp_path)


def test_yosys_error_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="yosys failed"):
        run_yosys(f"read_liberty -lib {tmp_path / 'absent.lib'}", tmp_path)
