import json
import os
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from balancepoint import kit, liberty

ROOT = Path(__file__).parents[1]
DESIGNS = ROOT / "designs"
LIBRARIES = ROOT / "libraries"
CASES = Path(__file__).parent / "cases"
SCAN_PATTERN = CASES / "mapping" / "scan_flop.v"

# Storage functions, as a cell's ff or latch group gives them: clear, clock or enable, and data
FLOP = ("ff", "!RESET_B", "CLK", "D")
SCAN_FLOP = ("ff", "!RESET_B", "CLK", "(SCE*SCD)+(!SCE*D)")
LATCH_HIGH = ("latch", None, "GATE", "D")
LATCH_LOW = ("latch", "!RESET_B", "!GATE_N", "D")

# The functions each design must map to, and how many of each
EXPECTED = {
    "sync2": {FLOP: 2},
    "latch": {LATCH_HIGH: 1},
    "capture": {FLOP: 2, SCAN_FLOP: 1, LATCH_HIGH: 1, LATCH_LOW: 1},
}

SEQUENTIAL_GENERICS = ("$_DFF", "$_DLATCH", "$_SDFF", "$_ALDFF", "$_SR", "$_DFFSR", "$_DFFE")


class YosysFailed(Exception):
    pass


def storage_function(cell):
    """A cell's storage function from its ff or latch group, or None for a cell with neither or both."""
    found = []
    for group, keys in (("ff", ("clear", "clocked_on", "next_state")), ("latch", ("clear", "enable", "data_in"))):
        for storage in cell.get_groups(group):
            values = [storage[key] if key in storage else None for key in keys]
            found.append((group, *(None if value is None else str(value).strip('"') for value in values)))
    return found[0] if len(found) == 1 else None


def library_cells(path) -> dict[str, tuple | None]:
    """Each cell of a library with its storage function."""
    library = parse_liberty(Path(path).read_text(encoding="utf-8"))
    return {str(cell.args[0]): storage_function(cell) for cell in library.get_groups("cell")}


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
        raise YosysFailed(f"yosys failed ({result.returncode}) on {script}\n"
                          f"{result.stdout[-2000:]}{result.stderr[-2000:]}")


def mapped_types(netlist, top) -> list[str]:
    modules = json.loads(Path(netlist).read_text(encoding="utf-8"))["modules"]
    if top not in modules:
        pytest.fail(f"{netlist} has no module {top}")
    return [cell["type"] for cell in modules[top]["cells"].values()]


def map_design(library, top, folder) -> list[str]:
    """The cell types of the design after mapping onto the library. Yosys has no scan-flop inference,
    so extract replaces each mux feeding a cleared flop by the scan cell before dfflibmap."""
    design = DESIGNS / f"{top}.v"
    steps = [f"read_liberty -lib {library}", f"read_verilog {design}", f"synth -top {top}",
             f"extract -map {SCAN_PATTERN}", f"dfflibmap -liberty {library}", "opt_clean"]
    netlist = folder / f"{top}.json"
    run_yosys("; ".join(steps + [f"write_json {netlist}"]), folder)
    types = mapped_types(netlist, top)

    # Logic left beside the storage cells goes through abc. Our library has no
    # combinational cell, so whatever abc cannot map stays generic and fails the check.
    if any(kind.startswith("$") and not kind.startswith(SEQUENTIAL_GENERICS) for kind in types):
        run_yosys("; ".join(steps + [f"abc -liberty {library}", "opt_clean", f"write_json {netlist}"]), folder)
        types = mapped_types(netlist, top)
    return types


def mapping_problems(types, cells, expected) -> list[str]:
    problems = []
    functions = Counter()
    for kind in types:
        if kind.startswith("$"):
            problems.append(f"generic cell {kind} is left")
        elif kind not in cells:
            problems.append(f"cell {kind} is not one of the library's")
        else:
            functions[cells[kind]] += 1
    for function in sorted(set(expected) | set(functions), key=str):
        if functions[function] != expected.get(function, 0):
            problems.append(f"{functions[function]} cells of {function}, expected {expected.get(function, 0)}")
    return problems


def design_problems(library, top, folder) -> list[str]:
    try:
        types = map_design(library, top, folder)
    except YosysFailed as error:
        return [str(error)]
    return mapping_problems(types, library_cells(library), EXPECTED[top])


def fixture_cells():
    return json.loads((CASES / "mapping" / "cells.json").read_text())["cells"]


@pytest.fixture(scope="module")
def fixture_libraries(tmp_path_factory):
    """The six fixture cells written at every corner, with that corner's header."""
    folder = tmp_path_factory.mktemp("mapping")
    return {corner: liberty.write(folder / f"balancepoint_{corner}.lib", corner, liberty.kit_header(corner),
                                  fixture_cells(), "made by test_mapping.py") for corner in kit.CORNERS}


# Our written libraries

@pytest.mark.parametrize("corner", kit.CORNERS)
@pytest.mark.parametrize("top", sorted(EXPECTED))
def test_fixture_library_maps_design(fixture_libraries, tmp_path, corner, top):
    library = fixture_libraries[corner]
    assert design_problems(library, top, tmp_path) == []
    if top == "capture":
        types = set(mapped_types(tmp_path / "capture.json", "capture"))
        assert {"sg13g2_sdfrbp_1", "sg13g2_dlhq_1", "sg13g2_dllrq_1"} <= types


def test_fixture_holds_all_six_cells():
    assert [entry["cell"] for entry in fixture_cells()] == list(liberty.STATE_GROUPS)


def test_fixture_is_its_generators_output():
    import importlib.util
    spec = importlib.util.spec_from_file_location("make_cells", CASES / "mapping" / "make_cells.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    assert generator.text() == (CASES / "mapping" / "cells.json").read_text()


COMMITTED = sorted(LIBRARIES.glob("balancepoint_*.lib"))


def test_the_typical_library_is_committed():
    assert LIBRARIES / "balancepoint_tt.lib" in COMMITTED


@pytest.mark.parametrize("path", COMMITTED, ids=[path.name for path in COMMITTED])
@pytest.mark.parametrize("top", sorted(EXPECTED))
def test_committed_library_maps_design(tmp_path, path, top):
    cells = library_cells(path)
    problems = design_problems(path, top, tmp_path)
    missing = sorted(set(EXPECTED[top]) - set(cells.values()), key=str)
    if not missing:
        assert problems == []
        return
    # A cell left out at this corner leaves the design unmappable; the check must see that.
    assert problems, f"{path.name} has no cell for {missing}, yet {top} mapped cleanly"
    pytest.xfail(f"{path.name} holds no cell for {missing}: {problems[0]}")


# The check itself

CELLS = {"sg13g2_dfrbp_1": FLOP, "sg13g2_dlhq_1": LATCH_HIGH, "sg13g2_sdfrbp_1": SCAN_FLOP,
         "sg13g2_dllrq_1": LATCH_LOW}


def test_check_passes_our_cells():
    assert mapping_problems(["sg13g2_dfrbp_1", "sg13g2_dfrbp_1"], CELLS, {FLOP: 2}) == []


@pytest.mark.parametrize("types, problem", [
    (["sg13g2_dfrbp_1", "sg13g2_dfrbp_2"], "cell sg13g2_dfrbp_2 is not one of the library's"),
    (["sg13g2_dfrbp_1", "$_DFF_PN0_"], "generic cell $_DFF_PN0_ is left"),
    (["sg13g2_dfrbp_1", "$_NOT_"], "generic cell $_NOT_ is left"),
    (["sg13g2_dfrbp_1", "$_MUX_"], "generic cell $_MUX_ is left"),
    (["sg13g2_dfrbp_1", "sg13g2_dlhq_1"], f"1 cells of {FLOP}, expected 2"),
    (["sg13g2_dfrbp_1", "sg13g2_dlhq_1"], f"1 cells of {LATCH_HIGH}, expected 0"),
    (["sg13g2_dfrbp_1"], f"1 cells of {FLOP}, expected 2"),
    (["sg13g2_dfrbp_1"] * 3, f"3 cells of {FLOP}, expected 2"),
])
def test_check_fails_foreign_or_generic_cells(types, problem):
    assert problem in mapping_problems(types, CELLS, {FLOP: 2})


def test_check_fails_a_scan_cell_of_another_function():
    # SCE's sense swapped in the library: the scan cell's instance is there, its function is not
    swapped = dict(CELLS, sg13g2_sdfrbp_1=("ff", "!RESET_B", "CLK", "(!SCE*SCD)+(SCE*D)"))
    types = ["sg13g2_dfrbp_1", "sg13g2_dfrbp_1", "sg13g2_sdfrbp_1", "sg13g2_dlhq_1", "sg13g2_dllrq_1"]
    assert mapping_problems(types, CELLS, EXPECTED["capture"]) == []
    assert f"0 cells of {SCAN_FLOP}, expected 1" in mapping_problems(types, swapped, EXPECTED["capture"])


def test_storage_function_reads_each_group(fixture_libraries):
    cells = library_cells(fixture_libraries["tt"])
    assert cells == {"sg13g2_dfrbp_1": FLOP, "sg13g2_dfrbp_2": FLOP, "sg13g2_dfrbpq_1": FLOP,
                     "sg13g2_sdfrbp_1": SCAN_FLOP, "sg13g2_dlhq_1": LATCH_HIGH, "sg13g2_dllrq_1": LATCH_LOW}


# Without a latch of its own, dfflibmap legalises the latch onto the other one with inverters, which
# abc cannot map onto a library without a combinational cell.
@pytest.mark.parametrize("left_out, problem", [
    ("sg13g2_sdfrbp_1", "cell sg13g2_sdfrbp_1 is not one of the library's"),
    ("sg13g2_dllrq_1", "ABC script did not complete"),
    ("sg13g2_dlhq_1", "ABC script did not complete"),
])
def test_library_without_a_cell_fails_mapping(tmp_path, left_out, problem):
    cells = [entry for entry in fixture_cells() if entry["cell"] != left_out]
    library = liberty.write(tmp_path / "five.lib", "tt", liberty.kit_header("tt"), cells, "made by test_mapping.py")
    problems = design_problems(library, "capture", tmp_path)
    assert any(problem in text for text in problems), problems


def test_library_without_latch_fails_mapping(tmp_path):
    cells = [entry for entry in fixture_cells() if entry["kind"] == "flip-flop"]
    flops_only = liberty.write(tmp_path / "flops.lib", "tt", liberty.kit_header("tt"), cells, "made by test_mapping.py")
    with pytest.raises(YosysFailed, match=r"(?s)\$_DLATCH_P_.*cannot be legalized"):
        map_design(flops_only, "latch", tmp_path)


def test_missing_yosys_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="yosys is not on PATH"):
        run_yosys("help", tmp_path)


def test_yosys_error_fails(tmp_path):
    with pytest.raises(YosysFailed, match="yosys failed"):
        run_yosys(f"read_liberty -lib {tmp_path / 'absent.lib'}", tmp_path)
