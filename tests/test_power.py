import copy
import dataclasses
import json
import math
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from balancepoint import arcs, devices, liberty, netlist, power
from balancepoint.power import PowerError

CASES = Path(__file__).parent / "cases"
FLOP, LATCH = "sg13g2_dfrbp_1", "sg13g2_dlhq_1"


@pytest.fixture(scope="module")
def header():
    return liberty.kit_header("tt")


@pytest.fixture(scope="module")
def flop_structure():
    return power.kit_structure(FLOP, "tt")


@pytest.fixture(scope="module")
def latch_structure():
    return power.kit_structure(LATCH, "tt")


def near(value, rel=1e-9):
    # pytest.approx lets anything within 1e-12 pass, which is every energy and leakage in SI
    return pytest.approx(value, rel=rel, abs=0)


def flop_logic():
    return power.Logic.of(FLOP, ["CLK", "D", "RESET_B"])


def latch_logic():
    return power.Logic.of(LATCH, ["D", "GATE"])


# Expressions

@pytest.mark.parametrize("text, levels, expected", [
    ("A&B", {"A": 1, "B": 1}, 1),
    ("A*!B", {"A": 1, "B": 1}, 0),
    ("A|B&C", {"A": 0, "B": 1, "C": 0}, 0),
    ("(A+B)&C", {"A": 0, "B": 1, "C": 1}, 1),
    ("!(A * B)", {"A": 1, "B": 0}, 1),
    ("A'", {"A": 0}, 1),
    ("(SCE*SCD)+(!SCE*D)", {"SCE": 0, "SCD": 1, "D": 0}, 0),
])
def test_expression(text, levels, expected):
    assert power.evaluate(power.parse_expression(text), levels) == expected


@pytest.mark.parametrize("text", ["", "  ", "A &", "(A & B", "A B", "A ^ B", "A & 1", "&A", "A)"])
def test_garbled_expression_fails(text):
    with pytest.raises(PowerError):
        power.parse_expression(text)


def test_conjunction_of_kit_when():
    assert power.conjunction("!CLK&D&RESET_B&!Q*Q_N", {"CLK", "D", "RESET_B", "Q", "Q_N"}) == \
        {"CLK": 0, "D": 1, "RESET_B": 1, "Q": 0, "Q_N": 1}
    assert power.conjunction("(D * !RESET_B * !Q * Q_N)", {"CLK", "D", "RESET_B", "Q", "Q_N"}) == \
        {"D": 1, "RESET_B": 0, "Q": 0, "Q_N": 1}


@pytest.mark.parametrize("text, message", [
    ("CLK|D", "not a product"),
    ("!(CLK&D)", "not a product"),
    ("CLK&SCE", "not a pin"),
    ("CLK&!CLK", "twice"),
    ("CLK&&D", "expected a pin"),
])
def test_when_that_names_no_one_state_fails(text, message):
    with pytest.raises(PowerError, match=message):
        power.conjunction(text, {"CLK", "D", "RESET_B", "Q", "Q_N"})


# Logic and sequences

def test_flop_stores_by_clock_and_clears():
    logic = flop_logic()
    levels = {"CLK": 0, "D": 1, "RESET_B": 1}
    assert logic.move(levels, 0, "CLK", 1) == 1
    assert logic.move({**levels, "CLK": 1}, 1, "CLK", 0) == 1
    assert logic.move({**levels, "CLK": 1}, 0, "D", 0) == 0
    assert logic.move(levels, 1, "RESET_B", 0) == 0
    # a rising clock under reset stores nothing
    assert logic.move({**levels, "RESET_B": 0}, 0, "CLK", 1) == 0


def test_plan_stores_one_with_data_back_low():
    logic = flop_logic()
    moves = logic.plan({"CLK": 0, "D": 0, "RESET_B": 1}, None, {"CLK": 0, "D": 0, "RESET_B": 1}, 1)
    assert moves == [("D", 1), ("CLK", 1), ("CLK", 0), ("D", 0)]


def test_transparent_latch_holds_only_its_data():
    logic = latch_logic()
    assert logic.plan({"D": 0, "GATE": 0}, None, {"D": 0, "GATE": 1}, 1) is None
    with pytest.raises(PowerError, match="cannot hold"):
        power.leakage_event(logic, "!D&GATE&Q")


def test_state_of_refuses_outputs_that_disagree():
    with pytest.raises(PowerError, match="no stored value"):
        power.state_of(flop_logic(), {"CLK": 0, "Q": 1, "Q_N": 1}, "Q&Q_N")


def test_flop_under_reset_cannot_hold_one():
    with pytest.raises(PowerError, match="cannot hold"):
        power.leakage_event(flop_logic(), "!CLK&!D&!RESET_B&Q&!Q_N")


def test_leakage_state_must_set_every_input():
    with pytest.raises(PowerError, match="open"):
        power.leakage_event(flop_logic(), "CLK&D&Q")


def test_output_events_of_the_flop():
    logic = flop_logic()
    rise = power.output_event(logic, "CLK", None, 1)
    assert (rise.before(), rise.q, rise.pin, rise.level) == ({"CLK": 0, "D": 1, "RESET_B": 1}, 0, "CLK", 1)
    clear = power.output_event(logic, "RESET_B", None, 0)
    assert (clear.before(), clear.q, clear.level) == ({"CLK": 0, "D": 0, "RESET_B": 1}, 1, 0)
    assert power.output_event(logic, "RESET_B", None, 1) is None


def test_input_event_of_a_switching_clock_edge():
    logic = flop_logic()
    event = power.input_event(logic, "CLK", "(D * RESET_B * !Q * Q_N)", "rise")
    assert power.switches(logic, event)
    event = power.input_event(logic, "CLK", "(D * RESET_B * !Q * Q_N)", "fall")
    assert not power.switches(logic, event)


def test_when_of_input_may_not_set_the_pin():
    with pytest.raises(PowerError, match="sets the pin itself"):
        power.input_event(flop_logic(), "CLK", "CLK & D", "rise")


def test_forced_state_is_the_first_one_the_inputs_force():
    logic = latch_logic()
    states = [power.leakage_event(logic, when) for when in ("!D&!GATE&Q", "D&GATE&Q", "!D&GATE&!Q")]
    assert power.forced_state(logic, states) == 1
    assert power.forced_state(logic, states[:1]) is None


def test_forcing_state_of_the_scan_flop_is_its_reset_with_every_input_low():
    # none of the kit's holdable states of sg13g2_sdfrbp_1 is forced (W7)
    logic = scan_logic()
    event = power.forcing_state(logic)
    assert event.before() == {"CLK": 0, "D": 0, "RESET_B": 0, "SCD": 0, "SCE": 0}
    assert event.q == 0 and event.pin is None


def test_forcing_state_of_the_latch_opens_it_with_the_fewest_inputs_high():
    event = power.forcing_state(latch_logic())
    assert event.before() == {"D": 0, "GATE": 1} and event.q == 0


def test_cell_that_no_input_forces_fails():
    logic = dataclasses.replace(flop_logic(), clear=None)
    with pytest.raises(PowerError, match="no input levels force"):
        power.forcing_state(logic)


# Kit structure

def test_kit_structure_of_the_flop(flop_structure):
    assert len(flop_structure["leakage"]) == 12
    assert [entry["related_pin"] for entry in flop_structure["outputs"]["Q"]] == ["CLK", "RESET_B"]
    assert flop_structure["outputs"]["Q"][1]["tables"]["rise"]["template"] == "scalar"
    assert flop_structure["outputs"]["Q_N"][1]["tables"]["fall"]["template"] == "scalar"
    assert [entry["when"] for entry in flop_structure["inputs"]["D"]] == ["CLK", "(!CLK * RESET_B)",
                                                                        "(!CLK * !RESET_B)", None]


def test_plan_agrees_with_the_kits_scalars(flop_structure, latch_structure):
    for cell, logic, structure in ((FLOP, flop_logic(), flop_structure), (LATCH, latch_logic(), latch_structure)):
        planned = power.plan(logic, structure)
        for pin, items in planned["inputs"].items():
            groups = {entry["when"]: entry for entry in structure["inputs"][pin]}
            for when, edge, _, moves in items:
                assert moves == (groups[when]["tables"][edge]["template"] == "scalar"), (cell, pin, when, edge)


def test_garbled_kit_when_fails_before_any_run(flop_structure):
    broken = copy.deepcopy(flop_structure)
    broken["leakage"][3] = "CLK&D&!RESET_B&(!Q"
    with pytest.raises(PowerError, match="bracket"):
        power.plan(flop_logic(), broken)
    broken = copy.deepcopy(flop_structure)
    broken["inputs"]["D"][1]["when"] = "(!CLK + RESET_B)"
    with pytest.raises(PowerError, match="not a product"):
        power.plan(flop_logic(), broken)


def test_kit_cell_that_is_missing_fails(tmp_path):
    path = tmp_path / "kit.lib"
    path.write_text("library (x) {\n  cell (other) {\n  }\n}\n")
    with pytest.raises(PowerError, match="0 cell groups"):
        power._kit_cell_group(str(path), FLOP)


# Figures

def test_energy_by_hand():
    # 25 fC from a 1.2 V supply over 5 ns with 300 pW of leakage, and one output charging 10 fF
    value = power.energy(25e-15, 1.2, 300e-12, 5e-9, 10e-15, ["Q"])
    assert value == near(30e-15 - 1.5e-18 - 14.4e-15)
    assert power.energy(25e-15, 1.2, 300e-12, 5e-9, 10e-15, []) == near(30e-15 - 1.5e-18)


@pytest.mark.parametrize("halves", [(300e-12, 305.97e-12), (305.97e-12, 300e-12)])
def test_leakage_halves_just_inside(halves):
    value, spread, first = power.leakage_power(list(halves), "test")
    assert spread == pytest.approx(1.99, abs=1e-6)
    assert value == near(302.985e-12)
    assert first == 0


@pytest.mark.parametrize("halves", [(300e-12, 306.03e-12), (306.03e-12, 300e-12)])
def test_leakage_halves_just_past(halves):
    with pytest.raises(PowerError, match="not settled"):
        power.leakage_power(list(halves), "test")


@pytest.mark.parametrize("windows", [(340e-12, 320e-12, 306.03e-12, 300e-12, 299e-12, 298.9e-12),
                                     (260e-12, 280e-12, 294.1e-12, 300e-12, 301e-12, 301.1e-12)])
def test_leakage_takes_the_first_two_windows_in_a_row_that_agree(windows):
    # falling and rising drifts: 320 to 306.03 and 294.1 to 300 are each just past 2%
    value, spread, first = power.leakage_power(list(windows), "test")
    assert first == 3
    assert value == near((windows[3] + windows[4]) / 2)


def test_leakage_that_never_settles_fails():
    with pytest.raises(PowerError, match="no two leakage windows in a row of the 4 agree"):
        power.leakage_power([400e-12, 360e-12, 330e-12, 310e-12], "test")


@pytest.mark.parametrize("windows", [[], [300e-12]])
def test_leakage_of_fewer_than_two_windows_fails(windows):
    with pytest.raises(PowerError, match="fewer than the two"):
        power.leakage_power(windows, "test")


def test_leakage_that_is_not_positive_fails():
    with pytest.raises(PowerError, match="positive"):
        power.leakage_power([-1e-12, 1e-12], "test")


@pytest.mark.parametrize("volts, level", [(0.119, 0), (1.081, 1)])
def test_output_level_inside(volts, level):
    assert power.output_level(volts, 1.2, "test") == level


@pytest.mark.parametrize("volts", [0.121, 1.079, -0.121, 1.321])
def test_output_level_just_past(volts):
    with pytest.raises(PowerError, match="within"):
        power.output_level(volts, 1.2, "test")


def test_mean_table():
    assert power.mean_table([[1.0, 2.0], [3.0, 6.0]]) == [2.0, 4.0]
    with pytest.raises(PowerError):
        power.mean_table([])
    with pytest.raises(PowerError):
        power.mean_table([[1.0], [1.0, 2.0]])


# Tables as the kit structures them

def fake_measured(structure, events, header):
    slews, loads = power._index_si({}, header, power.POWER_TABLE)
    measured = {}
    for (related, when), found in events["outputs"].items():
        for q_after, event in found.items():
            if event is not None:
                measured[(related, when, q_after)] = {"event": event, "index": (slews, loads),
                                                      "values": [[1e-14 * (q_after + 1)] * len(loads)] * len(slews)}
    return measured


def test_output_tables_follow_the_kit(flop_structure, header):
    logic = flop_logic()
    events = power.plan(logic, flop_structure)
    tables = power.output_tables(flop_structure, events["outputs"], fake_measured(flop_structure, events, header), header)
    clock, reset = tables["Q"]
    assert clock["rise"]["values"][0][0] == 2e-14 and clock["fall"]["values"][0][0] == 1e-14
    # Q_N's rise is the event that stores 0, so its energy is Q's fall
    assert tables["Q_N"][0]["rise"]["values"][0][0] == 1e-14
    assert reset["rise"] == {"template": "scalar", "value": 0.0, "note": "no edge of RESET_B makes Q rise"}
    assert reset["fall"]["template"] == power.POWER_TABLE


def test_output_table_for_an_edge_that_cannot_happen_fails(flop_structure, header):
    broken = copy.deepcopy(flop_structure)
    broken["outputs"]["Q"][1]["tables"]["rise"] = {"template": power.POWER_TABLE}
    events = power.plan(flop_logic(), broken)
    with pytest.raises(PowerError, match="no edge of RESET_B"):
        power.output_tables(broken, events["outputs"], fake_measured(broken, events, header), header)


def test_output_scalar_for_an_edge_we_measure_fails(flop_structure, header):
    broken = copy.deepcopy(flop_structure)
    broken["outputs"]["Q"][0]["tables"]["rise"] = {"template": "scalar"}
    events = power.plan(flop_logic(), broken)
    with pytest.raises(PowerError, match="scalar"):
        power.output_tables(broken, events["outputs"], fake_measured(broken, events, header), header)


def test_input_tables_book_switching_edges_to_the_output(flop_structure, header):
    events = power.plan(flop_logic(), flop_structure)
    measured = {(pin, when, edge): [float(number)] * 7 for pin, items in events["inputs"].items()
                for number, (when, edge, _, moves) in enumerate(items) if not moves}
    tables = power.input_tables(flop_structure, measured, header)
    clock = {entry["when"]: entry for entry in tables["CLK"]}
    assert clock["(D * RESET_B * !Q * Q_N)"]["rise"]["value"] == 0.0
    assert clock["(D * RESET_B * !Q * Q_N)"]["fall"]["values"] == [3.0] * 7
    whens = [entry["when"] for entry in flop_structure["inputs"]["CLK"] if entry["when"]]
    rises = [measured[("CLK", when, "rise")][0] for when in whens if ("CLK", when, "rise") in measured]
    assert clock[None]["rise"]["values"] == [sum(rises) / len(rises)] * 7
    assert clock[None]["rise"]["state"] == f"mean of {len(rises)} when states"


def test_default_events_come_from_every_state_of_the_cell():
    # SCD of the scan flop: 16 levels of the other four inputs, each stored value the cell holds there
    logic = scan_logic()
    events = power.default_events(logic, "SCD")
    states = {(event.levels, event.q) for event in events}
    assert len(states) == len(events)
    for event in events:
        levels = event.before()
        assert logic.stable(levels, event.q) and levels["SCD"] == 1 - event.level
    # with RESET_B low only 0 is held: 8 levels x 1 value + 8 levels x 2 values, for each edge
    assert len(events) == 2 * (8 * 1 + 8 * 2)
    assert {event.level for event in events} == {0, 1}
    # a data pin of a flip-flop moves no output
    assert not any(power.switches(logic, event) for event in events)


def test_default_events_of_a_transparent_latch_hold_only_its_data():
    # with GATE high only Q = D is held, so D's edges from there all move Q
    logic = latch_logic()
    events = power.default_events(logic, "D")
    assert {(event.before()["GATE"], event.q) for event in events} == {(0, 0), (0, 1), (1, 0), (1, 1)}
    assert all(power.switches(logic, event) == (event.before()["GATE"] == 1) for event in events)


def test_default_group_is_the_mean_over_the_cells_states(header):
    # unequal values in both orders; the when state's value stays in its own group
    structure = power.kit_structure(SCAN_FLOP, "tt")
    events = power.plan(scan_logic(), structure)
    measured = {(pin, when, edge): [float(number + 1)] * 7 for pin, items in events["inputs"].items()
                for number, (when, edge, _, moves) in enumerate(items) if not moves}
    for values in ([[2.0] * 7, [7.0] * 7], [[7.0] * 7, [2.0] * 7]):
        defaults = {"SCD": {"rise": {"planned": 3, "tables": values}, "fall": {"planned": 0, "tables": []}},
                    "SCE": {"rise": {"planned": 2, "tables": []}, "fall": {"planned": 2, "tables": values[:1]}}}
        tables = power.input_tables(structure, measured, header, defaults)
        scd = {entry["when"]: entry for entry in tables["SCD"]}
        assert scd[None]["rise"]["values"] == [4.5] * 7
        assert scd[None]["rise"]["state"] == "mean of 2 states of the cell"
        # no fall edge planned: the when state's mean
        assert scd[None]["fall"]["values"] == measured[("SCD", "(!CLK * RESET_B * SCE)", "fall")]
        assert scd["(!CLK * RESET_B * SCE)"]["rise"]["values"] == measured[("SCD", "(!CLK * RESET_B * SCE)", "rise")]
        # each planned rise of SCE moves an output, so the output's group holds the energy
        sce = {entry["when"]: entry for entry in tables["SCE"]}
        assert sce[None]["rise"]["values"] == [0.0] * 7
        assert sce[None]["rise"]["state"].startswith("0: each of the 2 edges")
        assert sce[None]["fall"]["values"] == values[0]


def test_input_table_for_a_switching_edge_fails(flop_structure, header):
    broken = copy.deepcopy(flop_structure)
    group = next(entry for entry in broken["inputs"]["CLK"] if entry["when"] == "(D * RESET_B * !Q * Q_N)")
    group["tables"]["rise"] = {"template": power.PASSIVE_TABLE}
    with pytest.raises(PowerError, match="moves an output"):
        power.input_tables(broken, {}, header)


# Units and the writer

def test_units_by_hand(header):
    # 1 pF times (1 V) squared is 1 pJ, and the kit's leakage unit is 1 pW
    assert liberty.energy_unit_j(header) == near(1e-12)
    assert header["leakage_power_unit_w"] == near(1e-12)
    assert header["power_templates"][power.POWER_TABLE]["variables"] == ["input_transition_time",
                                                                         "total_output_net_capacitance"]


def power_input(header):
    slews, loads = power._index_si({}, header, power.POWER_TABLE)
    grid = [[3e-14 + 1e-16 * (row * 7 + column) for column in range(7)] for row in range(7)]
    passive = [2e-15 + 1e-17 * number for number in range(7)]
    states = [{"when": "!D&!GATE&!Q", "power": 300e-12}, {"when": "D&GATE&Q", "power": 400e-12}]
    return {
        "leakage": states, "cell_leakage_power": 350e-12,
        "internal_power": {
            "Q": [{"related_pin": "GATE", "when": None,
                   "rise": {"template": power.POWER_TABLE, "index_1": slews, "index_2": loads, "values": grid},
                   "fall": {"template": "scalar", "value": 0.0}}],
            "D": [{"related_pin": None, "when": "(!GATE * Q)",
                   "rise": {"template": power.PASSIVE_TABLE, "index_1": slews, "values": passive},
                   "fall": {"template": power.PASSIVE_TABLE, "index_1": slews, "values": passive}}],
        },
    }


def latch_entry(header):
    cells = json.loads((CASES / "liberty" / "cells.json").read_text())["cells"]
    entry = next(cell for cell in cells if cell["cell"] == LATCH)
    return {**entry, "power": power_input(header)}


def test_writer_round_trip(tmp_path, header):
    path = liberty.write(tmp_path / "power.lib", "tt", header, [latch_entry(header)], "made by test_power.py")
    library = parse_liberty(path.read_text())
    templates = {str(group.args[0]) for group in library.get_groups("power_lut_template")}
    assert {power.POWER_TABLE, power.PASSIVE_TABLE} <= templates
    cell = library.get_groups("cell", LATCH)[0]
    assert cell["cell_leakage_power"] == pytest.approx(350.0)
    states = [(group["when"].value, group["value"]) for group in cell.get_groups("leakage_power")]
    assert states == [("!D&!GATE&!Q", pytest.approx(300.0)), ("D&GATE&Q", pytest.approx(400.0))]
    output = cell.get_groups("pin", "Q")[0].get_groups("internal_power")[0]
    assert output["related_pin"].value == "GATE"
    rise = output.get_groups("rise_power")[0]
    # 30 fJ is 0.03 pJ; the row is the slew and the column the load
    assert rise.get_array("values")[0][0] == pytest.approx(0.03)
    assert rise.get_array("values")[1][2] == pytest.approx(0.03 + 9e-4)
    assert rise.get_array("index_1")[0][0] == pytest.approx(0.0186)
    assert rise.get_array("index_2")[0][-1] == pytest.approx(0.3)
    assert output.get_groups("fall_power")[0].args[0] == "scalar"
    data = cell.get_groups("pin", "D")[0].get_groups("internal_power")[0]
    assert data["when"].value == "(!GATE * Q)"
    assert data.get_groups("rise_power")[0].get_array("values")[0][6] == pytest.approx(0.00206)


def test_writer_refuses_leakage_that_is_not_the_mean(tmp_path, header):
    entry = latch_entry(header)
    entry["power"]["cell_leakage_power"] = 351e-12
    with pytest.raises(liberty.LibertyError, match="not the mean"):
        liberty.write(tmp_path / "power.lib", "tt", header, [entry], "made by test_power.py")


@pytest.mark.parametrize("change, message", [
    (lambda given: given["internal_power"]["Q"][0].update(related_pin="Q"), "related_pin"),
    (lambda given: given["internal_power"]["Q"][0]["rise"].update(template="POWER_9x9"), "POWER_9x9"),
    (lambda given: given["internal_power"]["Q"][0]["rise"]["values"].pop(), "rows"),
    (lambda given: given["internal_power"]["D"][0]["fall"].update(values=[math.nan] * 7), "finite"),
    (lambda given: given["leakage"][0].update(power=0.0), "not above zero"),
    (lambda given: given["leakage"].clear(), "no leakage state"),
    (lambda given: given["internal_power"].update(GATE_N=[]), "not a pin"),
])
def test_writer_refuses_garbled_power(tmp_path, header, change, message):
    entry = latch_entry(header)
    change(entry["power"])
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.write(tmp_path / "power.lib", "tt", header, [entry], "made by test_power.py")


# The toy cell against a hand CV^2

@pytest.mark.slow
def test_toy_cell_energy_and_leakage_by_hand(tmp_path):
    setting = devices.Setting.from_kit("tt")
    source = CASES / "power" / "toy_buffer.sp"
    # the netlist reader takes MOS cells only, so the toy's ports are given here
    subckt = netlist.Subckt("toy_buffer", ["Y", "A", "VDD", "VSS"], [], str(source))
    spec = netlist.CellSpec("toy_buffer", "latch", "A", 0, {}, "A", ("Y",))
    load, vdd = 20e-15, setting.vdd
    trips = arcs.thresholds("tt")

    line = arcs.Timeline({"A": 0}, vdd)
    line.wait(200e-12)
    windows = []
    for level in (1, 0):
        start = line.time
        line.move("A", level, arcs.ramp(100e-12, "rise" if level else "fall", trips))
        line.wait(1e-9)
        windows.append({"start": start, "end": line.time})
    line.windows = windows
    quiet = arcs.Timeline({"A": 1}, vdd)
    quiet.wait(1e-6)
    quiet.windows = [{"start": quiet.time, "end": quiet.time + 1e-6}, {"start": quiet.time + 1e-6,
                                                                        "end": quiet.time + 2e-6}]
    quiet.wait(2.1e-6)

    found, _ = power.run_points("toy_buffer", spec, subckt, setting, source, tmp_path, "leakage",
                                [{"label": "quiet", "line": quiet, "load": load}], quiet=True)
    leakage, _, _ = power.leakage_power([window["power"] for window in found[0]], "toy")
    # A held high leaks through its own 2 Gohm, which counts as the cell's
    assert leakage == near(vdd ** 2 / 1e9 + vdd ** 2 / 2e9, rel=1e-3)
    supply_leakage = found[0][1]["supply"]
    assert supply_leakage == near(vdd ** 2 / 1e9, rel=1e-3)

    found, _ = power.run_points("toy_buffer", spec, subckt, setting, source, tmp_path, "edges",
                                [{"label": "edges", "line": line, "load": load}])
    rise, fall = found[0]
    assert rise["levels"]["end"]["Y"] == pytest.approx(vdd, abs=1e-3)
    # The supply charges the 10 fF node and the 20 fF load, and only the node is internal. A's own
    # leakage comes from A's source, not the supply, so it is not taken out of the energy.
    assert power.energy(rise["charge"], vdd, supply_leakage, rise["seconds"], load, ["Y"]) == \
        near(10e-15 * vdd ** 2, rel=0.01)
    assert abs(power.energy(fall["charge"], vdd, supply_leakage, fall["seconds"], load, [])) < 0.01 * 10e-15 * vdd ** 2


@pytest.mark.parametrize("table, again", [(20.39e-15, 20e-15), (19.61e-15, 20e-15), (1.19e-15, 1.0e-15),
                                          (0.81e-15, 1.0e-15)])
def test_energy_check_just_inside(table, again):
    assert power.energy_check(table, again, "test")["error_j"] == near(table - again)


@pytest.mark.parametrize("table, again", [(20.41e-15, 20e-15), (19.59e-15, 20e-15), (1.21e-15, 1.0e-15),
                                          (0.79e-15, 1.0e-15)])
def test_energy_check_just_past(table, again):
    with pytest.raises(PowerError, match="differ"):
        power.energy_check(table, again, "test")


@pytest.mark.parametrize("transient", [509.9e-12, 490.1e-12])
def test_leakage_check_just_inside(transient):
    assert abs(power.leakage_check(transient, 500e-12, "test")["error_pct"]) == pytest.approx(1.98)


@pytest.mark.parametrize("transient", [510.1e-12, 489.9e-12])
def test_leakage_check_just_past(transient):
    with pytest.raises(PowerError, match="apart"):
        power.leakage_check(transient, 500e-12, "test")


def test_common_index_of_tables(header):
    table = {"template": power.POWER_TABLE, "index_2": [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.6]}
    slews, loads = power.common_index([table, {"template": "scalar"}, dict(table)], header, "test")
    assert loads[-1] == near(0.6e-12)
    assert power.common_index([{"template": "scalar"}], header, "test") is None
    for tables in ([table, {"template": power.POWER_TABLE}], [{"template": power.POWER_TABLE}, table]):
        with pytest.raises(PowerError, match="different indices"):
            power.common_index(tables, header, "test")


KIT_CELL = """library (kit) {
  cell (sg13g2_dlhq_1) {
    leakage_power () {
      value : 1;
      when : "!D&!GATE&!Q";
    }
    pin (Q) {
      direction : output;
      internal_power () {
        related_pin : "GATE";
        rise_power (POWER_7x7ds1) {
          values ("1");
        }
        fall_power (scalar) {
          values ("0");
        }
      }
    }
    pin (D) {
      direction : input;
      internal_power () {
        when : "(!GATE * Q)";
        rise_power (passive_POWER_7x1ds1) {
          values ("1");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("1");
        }
      }
    }
  }
}
"""


def test_structure_of_a_small_kit_cell(tmp_path):
    path = tmp_path / "kit.lib"
    path.write_text(KIT_CELL)
    found = power.structure_of(path, LATCH)
    assert found["leakage"] == ["!D&!GATE&!Q"]
    assert found["outputs"]["Q"] == [{"related_pin": "GATE", "when": None,
                                      "tables": {"rise": {"template": power.POWER_TABLE},
                                                 "fall": {"template": "scalar"}}}]
    assert found["inputs"]["D"][0]["when"] == "(!GATE * Q)"


@pytest.mark.parametrize("old, new, message", [
    ('      when : "!D&!GATE&!Q";\n', "", "0 when strings"),
    ('        related_pin : "GATE";\n', "", "has no related_pin"),
    ('        when : "(!GATE * Q)";\n', '        when : "(!GATE * Q)";\n        related_pin : "GATE";\n', "has a related_pin"),
    ("        fall_power (scalar) {", "        rise_power (scalar) {", "2 rise_power"),
    ("direction : input;", "direction : inout;", "direction inout"),
    ("    leakage_power () {", "    leakage_power () {\n      when : \"D\";", "2 when strings"),
])
def test_garbled_kit_cell_fails(tmp_path, old, new, message):
    assert old in KIT_CELL
    path = tmp_path / "kit.lib"
    path.write_text(KIT_CELL.replace(old, new, 1))
    with pytest.raises(PowerError, match=message):
        power.structure_of(path, LATCH)


SCAN_FLOP = "sg13g2_sdfrbp_1"


def scan_logic():
    return power.Logic.of(SCAN_FLOP, ["CLK", "D", "RESET_B", "SCD", "SCE"])


def test_listed_unholdable_state_is_left_out_with_its_reason():
    structure = {"leakage": ["!CLK&!D&!RESET_B&!SCD&!SCE&Q&!Q_N", "CLK&D&RESET_B&!SCD&!SCE&Q&!Q_N"],
                 "outputs": {}, "inputs": {}}
    planned = power.plan(scan_logic(), structure)
    assert [when for when, _ in planned["leakage"]] == ["CLK&D&RESET_B&!SCD&!SCE&Q&!Q_N"]
    assert planned["left_out"] == [{"when": "!CLK&!D&!RESET_B&!SCD&!SCE&Q&!Q_N", "reason": "RESET_B low clears Q"}]


def test_unlisted_unholdable_state_fails():
    structure = {"leakage": ["CLK&!D&!RESET_B&!SCD&!SCE&Q&!Q_N"], "outputs": {}, "inputs": {}}
    with pytest.raises(PowerError, match="cannot hold"):
        power.plan(scan_logic(), structure)


def test_listed_state_that_can_be_held_fails(monkeypatch):
    monkeypatch.setitem(power.UNHOLDABLE, (SCAN_FLOP, "CLK&D&RESET_B&!SCD&!SCE&Q&!Q_N"), "made up")
    structure = {"leakage": ["CLK&D&RESET_B&!SCD&!SCE&Q&!Q_N"], "outputs": {}, "inputs": {}}
    with pytest.raises(PowerError, match="but it can"):
        power.plan(scan_logic(), structure)


def test_scan_flop_stores_through_the_scan_path():
    logic = scan_logic()
    event = power.output_event(logic, "CLK", "SCE", 1)
    assert event.before() == {"CLK": 0, "D": 0, "RESET_B": 1, "SCD": 1, "SCE": 1}
    assert logic.move(event.before(), 0, "CLK", 1) == 1
