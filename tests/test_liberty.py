import copy
import json
import math
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from balancepoint import liberty
from balancepoint.kit import corner_table, kit_files, kit_root
from balancepoint.liberty import LibertyError

CASES = Path(__file__).parent / "cases" / "liberty"
FLOP, LATCH = "sg13g2_dfrbp_1", "sg13g2_dlhq_1"
NANOSECOND, PICOFARAD = 1e-9, 1e-12

# Each metastability attribute, where its figure sits in the writer's input, and its unit
ATTRIBUTE_SOURCES = {
    "metastability_tau_ps": (("tau",), 1e-12),
    "metastability_t0_ps": (("t0",), 1e-12),
    "metastability_tau_rise_ps": (("edges", "rise", "tau"), 1e-12),
    "metastability_t0_rise_ps": (("edges", "rise", "t0"), 1e-12),
    "metastability_tau_fall_ps": (("edges", "fall", "tau"), 1e-12),
    "metastability_t0_fall_ps": (("edges", "fall", "t0"), 1e-12),
    "metastability_tau_slave_rise_ps": (("slave", "rise", "tau_s"), 1e-12),
    "metastability_k_rise": (("slave", "rise", "k"), 1.0),
    "metastability_t_high_rise_ps": (("slave", "rise", "t_high"), 1e-12),
    "metastability_k_growth_rise": (("slave", "rise", "k_growth"), 1.0),
    "metastability_tau_slave_fall_ps": (("slave", "fall", "tau_s"), 1e-12),
    "metastability_k_fall": (("slave", "fall", "k"), 1.0),
    "metastability_t_high_fall_ps": (("slave", "fall", "t_high"), 1e-12),
    "metastability_k_growth_fall": (("slave", "fall", "k_growth"), 1.0),
    "metastability_reference_load_ff": (("reference_load",), 1e-15),
    "metastability_reference_slew_ps": (("reference_slew",), 1e-12),
}
LATCH_ATTRIBUTES = [name for name, (keys, _) in ATTRIBUTE_SOURCES.items() if keys[0] != "slave"]


def fixture_cells():
    return json.loads((CASES / "cells.json").read_text())["cells"]


def by_cell(cells, name):
    return next(entry for entry in cells if entry["cell"] == name)


def lookup(mapping, keys):
    for key in keys:
        mapping = mapping[key]
    return mapping


@pytest.fixture(scope="module")
def header():
    return liberty.kit_header("tt")


def write(tmp_path, header, cells, corner="tt", name="balancepoint.lib"):
    return liberty.write(tmp_path / name, corner, header, cells, "made by test_liberty.py")


def parsed(path):
    return parse_liberty(Path(path).read_text())


def kit_header_group(path):
    text = Path(path).read_text()
    head = text[: re.search(r"^\s*cell\s*\(", text, re.MULTILINE).start()]
    return parse_liberty(head + "}\n")


def close(actual, expected):
    return actual == pytest.approx(expected, rel=1e-6, abs=0)


# Header from the kit

@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_header_equals_kit_file(corner):
    path = corner_table()[corner].liberty
    library = kit_header_group(path)
    header = liberty.kit_header(corner)

    assert header["source"] == str(path)
    assert header["note"] is None
    assert header["delay_model"] == str(library["delay_model"])
    for unit in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit"):
        assert header[unit] == library[unit].value
    value, name = library["capacitive_load_unit"]
    assert header["capacitive_load_unit"] == (value, name)
    for attribute in liberty.THRESHOLDS + liberty.NOMINALS:
        assert header[attribute] == library[attribute]

    default = str(library["default_operating_conditions"])
    conditions = library.get_group("operating_conditions", default)
    assert header["default_operating_conditions"] == default
    assert header["operating_conditions"] == {"name": default, "process": conditions["process"],
                                              "temperature": conditions["temperature"],
                                              "voltage": conditions["voltage"]}

    for template in ("TIMING_DELAY_7x7ds1", "CONSTRAINT_4x4", "mpw_CONSTRAINT_4x4"):
        group = library.get_group("lu_table_template", template)
        ours = header["templates"][template]
        count = len(ours["variables"])
        assert ours["variables"] == [str(group[f"variable_{n}"]) for n in range(1, count + 1)]
        assert ours["indices"] == [list(group.get_array(f"index_{n}")[0]) for n in range(1, count + 1)]
        assert f"variable_{count + 1}" not in group


@pytest.mark.parametrize("corner", ["sf", "fs"])
def test_skewed_corner_takes_tt_file_and_own_conditions(corner):
    header = liberty.kit_header(corner)
    typical = liberty.kit_header("tt")
    own = corner_table()[corner]
    assert header["source"] == typical["source"]
    assert header["templates"] == typical["templates"]
    assert header["time_unit"] == typical["time_unit"]
    assert header["operating_conditions"]["name"] == f"balancepoint_{corner}"
    assert header["operating_conditions"]["voltage"] == own.vdd
    assert header["operating_conditions"]["temperature"] == own.temp
    assert header["default_operating_conditions"] == f"balancepoint_{corner}"
    assert header["nom_voltage"] == own.vdd
    assert corner in header["note"] and Path(typical["source"]).name in header["note"]


def test_skewed_corner_file_says_so(tmp_path):
    path = write(tmp_path, liberty.kit_header("sf"), fixture_cells(), corner="sf")
    lines = path.read_text().splitlines()
    assert lines[1].startswith("/* The kit ships no Liberty at corner sf")
    assert "sg13g2_stdcell_typ_1p20V_25C.lib" in lines[1]
    library = parsed(path)
    assert library.args == ["balancepoint_sf"]
    assert str(library["default_operating_conditions"]) == "balancepoint_sf"


@pytest.mark.parametrize("corner", ["sf", "fs"])
def test_skewed_corner_writes_tt_header_with_own_conditions(tmp_path, monkeypatch, corner):
    # A corner table whose sf and fs lie away from tt in supply and temperature, so that conditions
    # taken from tt's file, or supply and temperature swapped, would show.
    from balancepoint import kit
    real = corner_table()
    table = dict(real, **{name: kit.Corner(name, f"mos_{name}", vdd, temp, None, None)
                          for name, vdd, temp in (("sf", 1.14, 80.0), ("fs", 1.26, -10.0))})
    monkeypatch.setattr(liberty, "corner_table", lambda kit=None, pdk_root=None: table)
    path = write(tmp_path, liberty.kit_header(corner), fixture_cells(), corner=corner)

    library, typical = parsed(path), parsed(real["tt"].liberty)
    vdd, temp = table[corner].vdd, table[corner].temp
    conditions = library.get_group("operating_conditions", f"balancepoint_{corner}")
    assert (conditions["voltage"], conditions["temperature"], conditions["process"]) == (vdd, temp, 1)
    assert (library["nom_voltage"], library["nom_temperature"], library["nom_process"]) == (vdd, temp, 1)
    assert library.get_attributes("voltage_map")[0] == ["VDD", vdd]
    for attribute in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "slew_derate_from_library",
                      *liberty.THRESHOLDS):
        assert library[attribute] == typical[attribute], attribute
    for template in liberty.TEMPLATES:
        ours, theirs = library.get_group("lu_table_template", template), typical.get_group("lu_table_template", template)
        assert ours.get_array("index_1").tolist() == theirs.get_array("index_1").tolist()
    note = path.read_text().splitlines()[1]
    assert f"section mos_{corner}, {vdd:g} V and {temp:g} C" in note
    assert "sg13g2_stdcell_typ_1p20V_25C.lib of corner tt" in note


def test_unknown_corner():
    with pytest.raises(LibertyError, match="has no corner xx"):
        liberty.kit_header("xx")


def kit_copy(tmp_path, pattern):
    """The kit's tt header with the lines matching pattern removed, and one cell to close it."""
    text = Path(corner_table()["tt"].liberty).read_text()
    head = text[: re.search(r"^\s*cell\s*\(", text, re.MULTILINE).start()]
    cut, count = re.subn(pattern, "", head, flags=re.MULTILINE | re.DOTALL)
    assert count == 1
    path = tmp_path / "cut.lib"
    path.write_text(cut + "  cell (filler) {\n    area : 1;\n  }\n}\n")
    return path


@pytest.mark.parametrize("pattern, missing", [
    (r"^\s*lu_table_template \(CONSTRAINT_4x4\) \{.*?\}\n", r"lu_table_template \(CONSTRAINT_4x4\)"),
    (r"^\s*lu_table_template \(mpw_CONSTRAINT_4x4\) \{.*?\}\n", r"lu_table_template \(mpw_CONSTRAINT_4x4\)"),
    (r"^\s*lu_table_template \(TIMING_DELAY_7x7ds1\) \{.*?\}\n", r"lu_table_template \(TIMING_DELAY_7x7ds1\)"),
    (r"^\s*time_unit : .*?\n", "time_unit"),
    (r"^\s*voltage_unit : .*?\n", "voltage_unit"),
    (r"^\s*current_unit : .*?\n", "current_unit"),
    (r"^\s*leakage_power_unit : .*?\n", "leakage_power_unit"),
    (r"^\s*capacitive_load_unit \(.*?\n", "capacitive_load_unit"),
    (r"^\s*pulling_resistance_unit : .*?\n", "pulling_resistance_unit"),
    (r"^\s*delay_model : .*?\n", "delay_model"),
    (r"^\s*nom_process : .*?\n", "nom_process"),
    (r"^\s*slew_derate_from_library : .*?\n", "slew_derate_from_library"),
    (r"^\s*default_operating_conditions : .*?\n", "default_operating_conditions"),
])
def test_missing_header_part_names_file(tmp_path, pattern, missing):
    path = kit_copy(tmp_path, pattern)
    with pytest.raises(LibertyError, match=rf"cut\.lib: {missing} is missing from the Liberty header"):
        liberty.read_header(path)


def test_template_without_index(tmp_path):
    path = kit_copy(tmp_path, r"(?<=variable_2 : related_pin_transition;\n)\s*index_1 [^\n]*\n")
    with pytest.raises(LibertyError, match=r"cut\.lib: lu_table_template \(CONSTRAINT_4x4\) has only one "
                                           r"of variable_1 and index_1"):
        liberty.read_header(path)


def test_missing_operating_conditions_group(tmp_path):
    path = kit_copy(tmp_path, r"^\s*operating_conditions \(.*?\}\n")
    with pytest.raises(LibertyError, match=r"cut\.lib: default_operating_conditions \S+ names 0 "
                                           r"operating_conditions groups"):
        liberty.read_header(path)


def test_template_si(header):
    slews, loads = liberty.template_si(header, "TIMING_DELAY_7x7ds1")
    indices = header["templates"]["TIMING_DELAY_7x7ds1"]["indices"]
    assert slews == pytest.approx([value * NANOSECOND for value in indices[0]], rel=1e-12)
    assert loads == pytest.approx([value * PICOFARAD for value in indices[1]], rel=1e-12)
    assert slews[0] == 1.86e-11
    (pulse,) = liberty.template_si(header, "mpw_CONSTRAINT_4x4")
    pulse_index = header["templates"]["mpw_CONSTRAINT_4x4"]["indices"][0]
    assert pulse == pytest.approx([value * NANOSECOND for value in pulse_index], rel=1e-12)


def test_template_si_refuses_unknown_template_or_variable(header):
    with pytest.raises(LibertyError, match=r"no lu_table_template \(POWER_7x7ds1\)"):
        liberty.template_si(header, "POWER_7x7ds1")
    changed = copy.deepcopy(header)
    changed["templates"]["CONSTRAINT_4x4"]["variables"][1] = "input_voltage"
    with pytest.raises(LibertyError, match="variable input_voltage has no unit we know"):
        liberty.template_si(changed, "CONSTRAINT_4x4")


# Area and pins from the kit

def test_lef_area():
    assert liberty.lef_area(FLOP) == pytest.approx(13.92 * 3.78, rel=1e-12)
    assert liberty.lef_area(LATCH) == pytest.approx(8.16 * 3.78, rel=1e-12)


def test_lef_missing_macro():
    with pytest.raises(LibertyError, match=r"sg13g2_stdcell\.lef: no MACRO sg13g2_nocell_1"):
        liberty.lef_area("sg13g2_nocell_1")


@pytest.mark.parametrize("size", ["SIZE 8.16 BY ;", "SIZE 8.16 3.78 ;", "SIZE x BY 3.78 ;"])
def test_lef_garbled_size(tmp_path, size):
    path = tmp_path / "garbled.lef"
    path.write_text(f"MACRO {LATCH}\n  CLASS CORE ;\n  {size}\nEND {LATCH}\n")
    with pytest.raises(LibertyError, match=r"garbled\.lef:3: cannot read"):
        liberty.lef_area(LATCH, lef=path)


def test_pins_agree_with_kit_verilog():
    spice, verilog = kit_files().spice, kit_root() / liberty.VERILOG
    assert liberty.cell_pins(FLOP, spice, verilog) == {
        "Q": "output", "Q_N": "output", "CLK": "input", "D": "input", "RESET_B": "input"}
    assert liberty.cell_pins(LATCH, spice, verilog) == {"Q": "output", "D": "input", "GATE": "input"}


@pytest.mark.parametrize("module, message", [
    ("module sg13g2_dlhq_1 (Q, D, GATE);\n output Q;\n input D;\n output GATE;\nendmodule\n",
     "the netlist gives Q output, D input, GATE input"),
    ("module sg13g2_dlhq_1 (Q, D, G);\n output Q;\n input D, G;\nendmodule\n", "has Q output, D input, G input"),
    ("module sg13g2_dlhq_1 (Q, D, GATE);\n output Q;\n input D;\nendmodule\n", "lists ports Q, D, GATE but declares"),
    ("module sg13g2_dlhq_2 (Q, D, GATE);\n output Q;\n input D, GATE;\nendmodule\n", "0 modules named sg13g2_dlhq_1"),
])
def test_pins_disagree_with_verilog(tmp_path, module, message):
    path = tmp_path / "cells.v"
    path.write_text(module)
    with pytest.raises(LibertyError, match=message):
        liberty.cell_pins(LATCH, kit_files().spice, path)


# Round trip

def timing_groups(pin):
    groups = {}
    for group in pin.get_groups("timing"):
        key = (str(group["related_pin"].value), str(group["timing_type"]))
        assert key not in groups
        groups[key] = group
    return groups


def check_table(group, name, template, expected_index, expected_values):
    table = group.get_group(name)
    assert table.args == [template]
    for number, (values, scale) in enumerate(expected_index, start=1):
        read = group.get_group(name).get_array(f"index_{number}")[0]
        assert close(list(read * scale), values)
    assert f"index_{len(expected_index) + 1}" not in table
    read = table.get_array("values")
    if isinstance(expected_values[0], list):
        assert read.shape == (len(expected_values), len(expected_values[0]))
        for row, expected_row in zip(read, expected_values):
            assert close(list(row * NANOSECOND), expected_row)
    else:
        assert close(list(read[0] * NANOSECOND), expected_values)


def test_round_trip(tmp_path, header):
    cells = fixture_cells()
    library = parsed(write(tmp_path, header, cells))
    assert library.args == ["balancepoint_tt"]
    assert [str(value) for value in library.get_attributes("voltage_map")[0]] == ["VDD", "1.2"]
    assert [str(value) for value in library.get_attributes("voltage_map")[1]] == ["VSS", "0"]
    for template, content in header["templates"].items():
        group = library.get_group("lu_table_template", template)
        for number, index in enumerate(content["indices"], start=1):
            assert list(group.get_array(f"index_{number}")[0]) == index

    for entry in cells:
        cell = library.get_group("cell", entry["cell"])
        assert close(cell["area"], liberty.lef_area(entry["cell"]))
        rails = {str(group.args[0]): (str(group["pg_type"]), str(group["voltage_name"]))
                 for group in cell.get_groups("pg_pin")}
        assert rails == {"VDD": ("primary_power", "VDD"), "VSS": ("primary_ground", "VSS")}

        pins = {str(group.args[0]): group for group in cell.get_groups("pin")}
        outputs = [pin for pin, group in pins.items() if str(group["direction"]) == "output"]
        assert set(entry["capacitance"]) == set(pins) - set(outputs)
        for pin, group in pins.items():
            assert str(group["related_power_pin"]) == "VDD"
            assert str(group["related_ground_pin"]) == "VSS"
        for pin, figures in entry["capacitance"].items():
            group = pins[pin]
            assert str(group["direction"]) == "input"
            assert ("clock" in group) == (pin in ("CLK", "GATE"))
            for edge in ("rise", "fall"):
                assert close(group[f"{edge}_capacitance"] * PICOFARAD, figures[edge])
                low, high = group[f"{edge}_capacitance_range"]
                assert close([low * PICOFARAD, high * PICOFARAD], figures[f"{edge}_range"])
            assert close(group["capacitance"] * PICOFARAD, (figures["rise"] + figures["fall"]) / 2)

        written = 0
        for arc in entry["arcs"]:
            group = timing_groups(pins[arc["pin"]])[(arc["related_pin"], arc["timing_type"])]
            assert str(group["timing_sense"]) == arc["timing_sense"]
            for name, values in arc["tables"].items():
                check_table(group, name, "TIMING_DELAY_7x7ds1",
                            [(arc["index_1"], NANOSECOND), (arc["index_2"], PICOFARAD)], values)
            assert len(group.groups) == len(arc["tables"])
            written += 1
        for constraint in entry["constraints"]:
            group = timing_groups(pins[constraint["pin"]])[(constraint["related_pin"], constraint["timing_type"])]
            assert "timing_sense" not in group
            pulse = constraint["timing_type"] == "min_pulse_width"
            index = [(constraint["index_1"], NANOSECOND)]
            if not pulse:
                index.append((constraint["index_2"], NANOSECOND))
            for name, values in constraint["tables"].items():
                check_table(group, name, "mpw_CONSTRAINT_4x4" if pulse else "CONSTRAINT_4x4", index, values)
            assert len(group.groups) == len(constraint["tables"])
            written += 1
        assert sum(len(group.get_groups("timing")) for group in pins.values()) == written


def test_storage_groups_and_functions(tmp_path, header):
    library = parsed(write(tmp_path, header, fixture_cells()))
    flop = library.get_group("cell", FLOP)
    state = flop.get_group("ff")
    assert state.args == ["IQ", "IQN"]
    assert {key: state[key].value for key in ("clear", "clocked_on", "next_state")} == {
        "clear": "!RESET_B", "clocked_on": "CLK", "next_state": "D"}
    assert flop.get_groups("latch") == []
    latch = library.get_group("cell", LATCH)
    state = latch.get_group("latch")
    assert {key: state[key].value for key in ("enable", "data_in")} == {"enable": "GATE", "data_in": "D"}
    functions = {(cell.args[0], str(pin.args[0])): pin["function"].value
                 for cell in (flop, latch) for pin in cell.get_groups("pin") if "function" in pin}
    assert functions == {(FLOP, "Q"): "IQ", (FLOP, "Q_N"): "IQN", (LATCH, "Q"): "IQ"}


def test_first_line_is_the_callers_comment(tmp_path, header):
    path = liberty.write(tmp_path / "a.lib", "tt", header, fixture_cells(), "Written by `balancepoint x` at abc123")
    assert path.read_text().splitlines()[0] == "/* Written by `balancepoint x` at abc123 */"


@pytest.mark.parametrize("first_line", ["two\nlines", "ends */ early", " "])
def test_first_line_that_cannot_be_a_comment(tmp_path, header, first_line):
    with pytest.raises(LibertyError, match="cannot be written as one comment line"):
        liberty.write(tmp_path / "a.lib", "tt", header, fixture_cells(), first_line)


# Greatest slew and load

def written_pins(path, cell):
    return {str(group.args[0]): group for group in parsed(path).get_group("cell", cell).get_groups("pin")}


@pytest.mark.parametrize("reset_load, clock_load", [(3.2e-13, 3e-13), (3e-13, 3.2e-13)])
def test_max_capacitance_is_greatest_load(tmp_path, header, reset_load, clock_load):
    cells = fixture_cells()
    arcs = by_cell(cells, FLOP)["arcs"]
    arcs[0]["index_2"][-1] = clock_load
    arcs[1]["index_2"][-1] = reset_load
    pins = written_pins(write(tmp_path, header, cells), FLOP)
    assert close(pins["Q"]["max_capacitance"] * PICOFARAD, max(reset_load, clock_load))
    assert close(pins["Q_N"]["max_capacitance"] * PICOFARAD, 3e-13)


@pytest.mark.parametrize("arc_slew, pulse_slew", [(1.5e-9, 1.2e-9), (1.2e-9, 1.5e-9)])
def test_max_transition_is_greatest_slew(tmp_path, header, arc_slew, pulse_slew):
    cells = fixture_cells()
    flop = by_cell(cells, FLOP)
    flop["arcs"][0]["index_1"][-1] = arc_slew
    flop["constraints"][4]["index_1"][-1] = pulse_slew
    pins = written_pins(write(tmp_path, header, cells), FLOP)
    assert close(pins["CLK"]["max_transition"] * NANOSECOND, max(arc_slew, pulse_slew))
    assert close(pins["D"]["max_transition"] * NANOSECOND, 5e-10)
    assert close(pins["RESET_B"]["max_transition"] * NANOSECOND, 1.2e-9)


def test_constraint_related_slew_counts_for_max_transition(tmp_path, header):
    cells = fixture_cells()
    setup = by_cell(cells, FLOP)["constraints"][0]
    setup["index_2"][-1] = 2e-9
    pins = written_pins(write(tmp_path, header, cells), FLOP)
    assert close(pins["CLK"]["max_transition"] * NANOSECOND, 2e-9)
    assert close(pins["D"]["max_transition"] * NANOSECOND, 5e-10)


def test_output_without_arc_is_refused(tmp_path, header):
    cells = fixture_cells()
    flop = by_cell(cells, FLOP)
    flop["arcs"] = [arc for arc in flop["arcs"] if arc["pin"] != "Q_N"]
    with pytest.raises(LibertyError, match=f"cell {FLOP} pin Q_N: max_capacitance has no figure"):
        write(tmp_path, header, cells)


# Metastability attributes

def test_metastability_attributes_in_ps(tmp_path, header):
    cells = fixture_cells()
    library = parsed(write(tmp_path, header, cells))
    for entry in cells:
        cell = library.get_group("cell", entry["cell"])
        names = list(ATTRIBUTE_SOURCES) if entry["kind"] == "flip-flop" else LATCH_ATTRIBUTES
        written = {attribute.name for attribute in cell.attributes if attribute.name.startswith("metastability_")}
        assert written == set(names)
        for name in names:
            keys, unit = ATTRIBUTE_SOURCES[name]
            assert close(cell[name], lookup(entry["metastability"], keys) / unit), name


def test_quick_look_pair_is_the_named_edge(tmp_path, header):
    cells = fixture_cells()
    library = parsed(write(tmp_path, header, cells))
    assert {entry["metastability"]["quick_look"] for entry in cells} == {"rise", "fall"}
    for entry in cells:
        cell = library.get_group("cell", entry["cell"])
        edge = entry["metastability"]["quick_look"]
        other = "fall" if edge == "rise" else "rise"
        assert cell["metastability_tau_ps"] == cell[f"metastability_tau_{edge}_ps"]
        assert cell["metastability_t0_ps"] == cell[f"metastability_t0_{edge}_ps"]
        assert cell["metastability_t0_ps"] != cell[f"metastability_t0_{other}_ps"]


@pytest.mark.parametrize("key", ["tau", "t0"])
def test_quick_look_pair_off_its_edge_is_refused(tmp_path, header, key):
    cells = fixture_cells()
    meta = by_cell(cells, FLOP)["metastability"]
    meta[key] *= 1 + 1e-12
    with pytest.raises(LibertyError, match=f"cell {FLOP}: the quick-look {key} .* is not the rise edge's"):
        write(tmp_path, header, cells)


def test_quick_look_edge_must_be_named(tmp_path, header):
    cells = fixture_cells()
    by_cell(cells, LATCH)["metastability"]["quick_look"] = "both"
    with pytest.raises(LibertyError, match=f"cell {LATCH}: quick_look is 'both'"):
        write(tmp_path, header, cells)


def test_defines_declared_once(tmp_path, header):
    library = parsed(write(tmp_path, header, fixture_cells()))
    declared = [(define.attribute_name, define.group_name, define.attribute_type) for define in library.defines]
    assert sorted(declared) == sorted((name, "cell", "float") for name in ATTRIBUTE_SOURCES)
    assert len(declared) == len(set(declared))


def test_latch_library_declares_no_slave_attributes(tmp_path, header):
    library = parsed(write(tmp_path, header, [by_cell(fixture_cells(), LATCH)]))
    assert sorted(define.attribute_name for define in library.defines) == sorted(LATCH_ATTRIBUTES)


def test_read_metastability_gives_si(tmp_path, header):
    cells = fixture_cells()
    path = write(tmp_path, header, cells)
    for entry in cells:
        read = liberty.read_metastability(path, entry["cell"])
        names = list(ATTRIBUTE_SOURCES) if entry["kind"] == "flip-flop" else LATCH_ATTRIBUTES
        for name in names:
            keys, _ = ATTRIBUTE_SOURCES[name]
            assert close(lookup(read, keys), lookup(entry["metastability"], keys)), name
        assert (read["slave"] is None) == (entry["kind"] == "latch")


@pytest.mark.parametrize("edit, message", [
    (lambda text: re.sub(r"\n *metastability_k_fall : [^;]*;", "", text),
     "metastability_k_fall is missing from cell sg13g2_dfrbp_1"),
    (lambda text: text.replace("  define (metastability_t0_ps, cell, float);\n", ""),
     "metastability_t0_ps of cell sg13g2_dfrbp_1 is not declared by define"),
    (lambda text: text.replace(f"cell ({FLOP})", "cell (sg13g2_dfrbp_2)"), f"0 cells named {FLOP}"),
    (lambda text: text.replace("ff (IQ, IQN)", "statetable (IQ, IQN)"), "has neither an ff nor a latch group"),
    (lambda text: re.sub(r"metastability_t0_ps : [^;]*;", "metastability_t0_ps : fast;", text),
     "metastability_t0_ps fast in cell sg13g2_dfrbp_1 is not a number"),
    (lambda text: text.replace("library (balancepoint_tt) {", "library (balancepoint_tt) {{"),
     "does not parse as Liberty"),
])
def test_read_metastability_refuses_garbled_library(tmp_path, header, edit, message):
    path = write(tmp_path, header, fixture_cells())
    text = path.read_text()
    edited = edit(text)
    assert edited != text
    path.write_text(edited)
    with pytest.raises(LibertyError, match=message):
        liberty.read_metastability(path, FLOP)


def test_read_metastability_missing_file(tmp_path):
    with pytest.raises(LibertyError, match=r"absent\.lib: cannot be read"):
        liberty.read_metastability(tmp_path / "absent.lib", FLOP)


# Refused input

@pytest.mark.parametrize("cell, keys, value, attribute", [
    (FLOP, ("tau",), math.nan, "metastability_tau_ps"),
    (FLOP, ("edges", "fall", "t0"), math.inf, "metastability_t0_fall_ps"),
    (FLOP, ("slave", "fall", "k"), math.nan, "metastability_k_fall"),
    (FLOP, ("slave", "rise", "k_growth"), math.nan, "metastability_k_growth_rise"),
    (FLOP, ("reference_load",), "10f", "metastability_reference_load_ff"),
    (LATCH, ("reference_slew",), None, "metastability_reference_slew_ps"),
    (LATCH, ("edges", "rise", "tau"), 0.0, "metastability_tau_rise_ps"),
])
def test_non_finite_figure_refused(tmp_path, header, cell, keys, value, attribute):
    cells = fixture_cells()
    lookup(by_cell(cells, cell)["metastability"], keys[:-1])[keys[-1]] = value
    with pytest.raises(LibertyError, match=f"cell {cell}: {attribute} is"):
        write(tmp_path, header, cells)
    assert not (tmp_path / "balancepoint.lib").exists()


@pytest.mark.parametrize("cell, keys, attribute", [
    (FLOP, ("t0",), "metastability_t0_ps"),
    (FLOP, ("edges", "rise"), "metastability_tau_rise_ps"),
    (FLOP, ("slave", "fall", "t_high"), "metastability_t_high_fall_ps"),
    (FLOP, ("slave",), "metastability_tau_slave_rise_ps"),
    (LATCH, ("reference_load",), "metastability_reference_load_ff"),
])
def test_missing_figure_refused(tmp_path, header, cell, keys, attribute):
    cells = fixture_cells()
    del lookup(by_cell(cells, cell)["metastability"], keys[:-1])[keys[-1]]
    with pytest.raises(LibertyError, match=f"cell {cell}: {attribute} (has no figure|is)"):
        write(tmp_path, header, cells)


def test_flip_flop_without_slave_refused(tmp_path, header):
    cells = fixture_cells()
    by_cell(cells, FLOP)["metastability"]["slave"] = None
    with pytest.raises(LibertyError, match=f"cell {FLOP}: metastability_tau_slave_rise_ps has no figure"):
        write(tmp_path, header, cells)


def test_latch_with_slave_refused(tmp_path, header):
    cells = fixture_cells()
    by_cell(cells, LATCH)["metastability"]["slave"] = by_cell(cells, FLOP)["metastability"]["slave"]
    with pytest.raises(LibertyError, match=f"cell {LATCH}: a latch has no slave loop"):
        write(tmp_path, header, cells)


def arc_of(cells, cell, number):
    return by_cell(cells, cell)["arcs"][number]


@pytest.mark.parametrize("change, message", [
    (lambda cells: arc_of(cells, FLOP, 0)["tables"]["cell_rise"][1].__setitem__(2, math.nan),
     r"cell sg13g2_dfrbp_1 arc CLK to Q \(rising_edge\) cell_rise\[1\]\[2\] is nan"),
    (lambda cells: arc_of(cells, FLOP, 0)["tables"]["cell_fall"].pop(),
     r"cell_fall does not have 2 rows"),
    (lambda cells: arc_of(cells, LATCH, 1)["tables"].pop("cell_rise") and
     arc_of(cells, LATCH, 1)["tables"].__setitem__("cell_rice", [[1e-10] * 3] * 2),
     r"table cell_rice is not one of"),
    (lambda cells: arc_of(cells, FLOP, 2)["index_1"].reverse(), r"Q_N \(rising_edge\) index_1 does not rise"),
    (lambda cells: arc_of(cells, FLOP, 1)["index_2"].__setitem__(0, 0.0), r"index_2 starts at 0.0, not above zero"),
    (lambda cells: arc_of(cells, FLOP, 1).__setitem__("related_pin", "Q"), r"Q is not an input of the cell"),
    (lambda cells: arc_of(cells, FLOP, 1).__setitem__("timing_sense", "unate"), "timing_sense unate is not"),
    (lambda cells: arc_of(cells, FLOP, 3).__setitem__("timing_type", "preset_rising"),
     "timing_type preset_rising is not one we write"),
    (lambda cells: by_cell(cells, FLOP)["arcs"].append(copy.deepcopy(arc_of(cells, FLOP, 0))),
     r"arc CLK to Q \(rising_edge\) appears twice"),
    (lambda cells: by_cell(cells, FLOP)["constraints"][4].__setitem__("related_pin", "RESET_B"),
     "a min_pulse_width group relates a pin to itself"),
    (lambda cells: by_cell(cells, FLOP)["constraints"][0].pop("index_2"), r"setup_rising\) has no index_2"),
    (lambda cells: by_cell(cells, FLOP)["constraints"][5].__setitem__("index_2", [2e-11]),
     "a min_pulse_width table has index_1 alone"),
    (lambda cells: by_cell(cells, LATCH)["capacitance"].pop("GATE"), f"cell {LATCH} capacitance has no GATE"),
    (lambda cells: by_cell(cells, LATCH)["capacitance"].__setitem__("Q", {}), "Q, which is not an input"),
    (lambda cells: by_cell(cells, LATCH)["capacitance"]["D"].__setitem__("fall", math.nan),
     f"cell {LATCH} pin D fall_capacitance is nan"),
    (lambda cells: by_cell(cells, LATCH)["capacitance"]["D"].__setitem__("rise", 2.5e-15 * (1 + 1e-9)),
     "rise_capacitance .* lies outside its range"),
    (lambda cells: by_cell(cells, LATCH)["capacitance"]["D"].__setitem__("fall", 2.0e-15 * (1 - 1e-9)),
     "fall_capacitance .* lies outside its range"),
    (lambda cells: by_cell(cells, LATCH).__setitem__("kind", "flip-flop"), "is a latch, but its input says"),
    (lambda cells: cells.append(copy.deepcopy(cells[0])), f"cell {FLOP} is given twice"),
    (lambda cells: by_cell(cells, LATCH).__setitem__("cell", "sg13g2_inv_1"), "cell sg13g2_inv_1 is not one we"),
])
def test_garbled_input_refused(tmp_path, header, change, message):
    cells = fixture_cells()
    change(cells)
    with pytest.raises(LibertyError, match=message):
        write(tmp_path, header, cells)


def test_capacitance_on_its_range_edges_is_written(tmp_path, header):
    cells = fixture_cells()
    by_cell(cells, LATCH)["capacitance"]["D"]["rise"] = 2.5e-15
    by_cell(cells, LATCH)["capacitance"]["D"]["fall"] = 2.0e-15
    write(tmp_path, header, cells)


def test_header_of_another_corner_refused(tmp_path, header):
    with pytest.raises(LibertyError, match="the header is that of corner tt, not ss"):
        write(tmp_path, header, fixture_cells(), corner="ss")


def test_template_that_varies_otherwise_refused(tmp_path, header):
    changed = copy.deepcopy(header)
    changed["templates"]["CONSTRAINT_4x4"]["variables"].reverse()
    with pytest.raises(LibertyError, match=r"lu_table_template \(CONSTRAINT_4x4\) varies related_pin_transition"):
        write(tmp_path, changed, fixture_cells())


def test_no_cells_refused(tmp_path, header):
    with pytest.raises(LibertyError, match="no cell to write at tt"):
        write(tmp_path, header, [])


def test_cell_descriptions_cover_our_cells():
    from balancepoint import netlist
    assert set(liberty.STATE_GROUPS) == set(netlist.CELLS)
    for cell, (group, _) in liberty.STATE_GROUPS.items():
        assert liberty.GROUP_KINDS[group] == netlist.CELLS[cell].kind


# Every cell's timing groups from our arc and check tables, against the kit's library

def kit_cell(cell):
    """The kit's cell group alone, sliced from its tt library, since the whole file takes seconds."""
    text = Path(liberty.kit_header("tt")["source"]).read_text()
    start = re.search(rf"^\s*cell\s*\(\"?{cell}\"?\)\s*{{", text, re.MULTILINE).start()
    depth, end = 0, start
    for end in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0:
            break
    return parse_liberty("library (kit) {\n" + text[start:end + 1] + "\n}\n").get_group("cell", cell)


def timing_structure(cell_group):
    """Each pin's timing groups by related pin, type, sense and tables; groups that differ only in
    their when condition count once."""
    found = set()
    for pin in cell_group.get_groups("pin"):
        for group in pin.get_groups("timing"):
            sense = str(group["timing_sense"]) if "timing_sense" in group else None
            tables = tuple(sorted(table.group_name for table in group.groups
                                  if table.group_name in liberty.DELAY_TABLES + liberty.CONSTRAINT_TABLES))
            found.add((str(pin.args[0]), str(group["related_pin"].value), str(group["timing_type"]), sense, tables))
    return found


def made_up_entry(cell):
    """A writer's input for the cell with the arcs and checks of our tables, in made-up figures that
    differ from point to point."""
    from balancepoint import arcs, constraints, netlist
    spec = netlist.CELLS[cell]
    sample = by_cell(fixture_cells(), FLOP if spec.kind == "flip-flop" else LATCH)
    pins = liberty.cell_pins(cell, kit_files().spice, kit_root() / liberty.VERILOG)
    capacitance = {pin: {"rise": 2e-15 + k * 1e-16, "fall": 2.1e-15, "rise_range": [1.9e-15, 2.9e-15],
                         "fall_range": [2e-15, 2.2e-15]}
                   for k, pin in enumerate(pin for pin, direction in pins.items() if direction == "input")}
    slews, loads = [2e-11, 1e-10, 5e-10], [1e-15, 6e-14, 3e-13]
    delay = [[1e-10 + i * 1e-11 + j * 1e-12 for j in range(3)] for i in range(3)]
    found = [{"pin": arc.pin, "related_pin": arc.related, "timing_type": arc.timing_type,
              "timing_sense": arc.timing_sense, "index_1": slews, "index_2": loads,
              "tables": {table: delay for table in arc.tables}} for arc in arcs.ARCS[cell].arcs]
    checks = []
    for check in constraints.CHECKS[cell]:
        pulse = check.kind == "pulse"
        values = [5e-11 + i * 1e-12 for i in range(4)] if pulse else \
            [[5e-11 + i * 1e-12 + j * 1e-13 for j in range(4)] for i in range(4)]
        entry = {"pin": check.pin, "related_pin": check.related, "timing_type": check.timing_type(spec),
                 "index_1": [1e-11, 1e-10, 5e-10, 1e-9], "tables": {table: values for table, _ in check.tables}}
        if not pulse:
            entry["index_2"] = entry["index_1"]
        checks.append(entry)
    return {"cell": cell, "kind": spec.kind, "capacitance": capacitance, "arcs": found, "constraints": checks,
            "metastability": sample["metastability"]}


def test_every_cell_is_written_with_the_kit_timing_groups(tmp_path, header):
    from balancepoint import netlist
    cells = list(netlist.CELLS)
    library = parsed(write(tmp_path, header, [made_up_entry(cell) for cell in cells]))
    for cell in cells:
        written = library.get_group("cell", cell)
        assert timing_structure(written) == timing_structure(kit_cell(cell)), cell
        pins = {str(pin.args[0]): pin for pin in written.get_groups("pin")}
        assert {pin for pin, group in pins.items() if "clock" in group} == {netlist.CELLS[cell].clock}
        assert {pin for pin, group in pins.items() if str(group["direction"]) == "output"} == set(
            netlist.CELLS[cell].outputs)


def test_reset_latch_and_scan_flop_storage(tmp_path, header):
    library = parsed(write(tmp_path, header, [made_up_entry("sg13g2_dllrq_1"), made_up_entry("sg13g2_sdfrbp_1")]))
    latch = library.get_group("cell", "sg13g2_dllrq_1").get_group("latch")
    assert {key: latch[key].value for key in ("clear", "enable", "data_in")} == {
        "clear": "!RESET_B", "enable": "!GATE_N", "data_in": "D"}
    flop = library.get_group("cell", "sg13g2_sdfrbp_1").get_group("ff")
    assert flop["next_state"].value == "(SCE*SCD)+(!SCE*D)"

