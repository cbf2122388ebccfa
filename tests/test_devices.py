import math
import re
from pathlib import Path

import numpy as np
import pytest

from balancepoint import characterise, devices
from balancepoint.kit import KitError
from balancepoint.netlist import Device, NetlistError, Subckt
from balancepoint.spice import SpiceError

F = 1e-15


def figures(**values):
    """Operating-point figures of one device, zero unless given."""
    params = dict.fromkeys(devices.PARAMS, 0.0)
    params.update(values)
    return params


def nmos(name, drain, gate, source, bulk="VSS"):
    line = f"{name} {drain} {gate} {source} {bulk} sg13_lv_nmos w=740n l=130n"
    return Device(name, drain, gate, source, bulk, "sg13_lv_nmos", {"w": "740n", "l": "130n"}, "n", line)


# Corner settings

def test_setting_from_kit_tt():
    setting = devices.Setting.from_kit("tt")
    assert (setting.corner, setting.vdd, setting.temp) == ("tt", 1.2, 25)
    assert setting.header == ".lib cornerMOSlv.lib mos_tt\n.temp 25.0"
    assert setting.kit == "ihp-sg13g2"


def test_setting_unknown_corner():
    with pytest.raises(KitError, match="corner nocorner .* of kit ihp-sg13g2"):
        devices.Setting.from_kit("nocorner")


def test_setting_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        devices.Setting.from_kit("tt", kit="nokit")


SIGNOFF = {"SIGNOFF_HEADER": "/signoff/models.lib", "SIGNOFF_CORNER": "tt",
           "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25"}


def test_setting_from_signoff():
    setting = devices.Setting.from_signoff(SIGNOFF)
    assert (setting.corner, setting.vdd, setting.temp) == ("tt", 1.2, 25.0)
    assert setting.header == ".include /signoff/models.lib\n.temp 25"


@pytest.mark.parametrize("name", sorted(SIGNOFF))
def test_setting_from_signoff_missing_variable(name):
    environ = {key: value for key, value in SIGNOFF.items() if key != name}
    with pytest.raises(SpiceError, match=name):
        devices.Setting.from_signoff(environ)


# Cell context

def test_context_of_dfrbp(tmp_path):
    cell = "sg13g2_dfrbp_1"
    context = devices.CellContext.build(cell, characterise.kit_source(cell), tmp_path / "netlist")
    assert context.nodes == ("net6", "net4")
    assert context.master == ["XN5", "XN6", "XN7", "XN8", "XP5", "XP6", "XP8"]
    assert context.probe == (tmp_path / "netlist" / f"{cell}.spice").resolve()
    assert context.probe.is_file()
    assert context.inputs() == ["CLK", "D", "RESET_B"]
    assert [context.level(pin) for pin in context.inputs()] == [1, 0, 1]


def test_context_cell_without_table_entry(tmp_path):
    with pytest.raises(NetlistError, match="sg13g2_inv_1"):
        devices.CellContext.build("sg13g2_inv_1", characterise.kit_source("sg13g2_inv_1"), tmp_path)


# Capacitance matrix

def test_matrix_gate_only_intrinsic():
    params = figures(cgg=1.0 * F, cgsol=0.2 * F, cgdol=0.3 * F, cjd=0.4 * F, cjs=0.5 * F)
    expected = np.array([
        [0.7, -0.3, 0.0, -0.4],
        [-0.3, 1.5, -0.2, 0.0],
        [0.0, -0.2, 0.7, -0.5],
        [-0.4, 0.0, -0.5, 0.9],
    ]) * F
    matrix = devices.capacitance_matrix(params)
    assert matrix[1, 1] == pytest.approx(params["cgg"] + params["cgsol"] + params["cgdol"], rel=1e-12)
    np.testing.assert_allclose(matrix, expected, rtol=0, atol=1e-24)


# Made-up intrinsic figures whose rows and columns balance, as PSP's do
CONSERVING = {
    "cdd": 0.52, "cdg": 0.2, "cds": 0.3, "cdb": 0.02,
    "cgd": 0.1, "cgg": 0.65, "cgs": 0.5, "cgb": 0.05,
    "csd": 0.4, "csg": 0.35, "css": 0.83, "csb": 0.08,
    "cbd": 0.02, "cbg": 0.1, "cbs": 0.03, "cbb": 0.15,
}


def test_matrix_conserves_charge():
    intrinsic = figures(**{key: value * F for key, value in CONSERVING.items()})
    full = dict(intrinsic, cgsol=0.2 * F, cgdol=0.3 * F, cjd=0.4 * F, cjs=0.5 * F)

    for params in (intrinsic, full):
        matrix = devices.capacitance_matrix(params)
        np.testing.assert_allclose(matrix.sum(axis=1), 0.0, atol=1e-24)
        np.testing.assert_allclose(matrix.sum(axis=0), 0.0, atol=1e-24)

    matrix = devices.capacitance_matrix(full)
    assert matrix[1, 1] == pytest.approx((0.65 + 0.2 + 0.3) * F)
    assert matrix[1, 2] == pytest.approx(-(0.5 + 0.2) * F)
    assert matrix[2, 1] == pytest.approx(-(0.35 + 0.2) * F)
    assert matrix[0, 3] == pytest.approx(-(0.02 + 0.4) * F)
    assert matrix[3, 0] == pytest.approx(-(0.02 + 0.4) * F)
    assert matrix[3, 3] == pytest.approx((0.15 + 0.4 + 0.5) * F)


def test_matrix_missing_figure():
    params = figures()
    del params["cjs"]
    with pytest.raises(KeyError, match="cjs"):
        devices.capacitance_matrix(params)


# Node capacitance on a made-up point
#
# XS is a clocked switch between nets a and b. XA and XB are gate loads on a and b.

SWITCH_CELL = Subckt("toy_switch", ["a", "b", "clk", "y", "z", "VDD", "VSS"], [
    nmos("XS", "a", "clk", "b"),
    nmos("XA", "y", "a", "VSS"),
    nmos("XB", "z", "b", "VSS"),
])
SWITCH_CONTEXT = devices.CellContext(None, SWITCH_CELL, ("a", "b"), Path("toy_switch.spice"), "toy_switch", [])


def switch_point(clock, gds, vb):
    return {
        "nodes": {"a": 0.6, "b": vb, "clk": clock, "y": 0.6, "z": 0.6},
        "devices": {
            "XS": figures(gds=gds, cdd=0.05 * F, cds=0.05 * F, css=0.05 * F, csd=0.05 * F,
                          cgdol=0.1 * F, cgsol=0.1 * F, cjd=0.4 * F, cjs=0.5 * F),
            "XA": figures(cgg=1.0 * F, cgsol=0.2 * F, cgdol=0.3 * F),
            "XB": figures(cgg=2.0 * F, cgsol=0.25 * F, cgdol=0.25 * F),
        },
    }


@pytest.mark.parametrize("node", ["a", "b"])
def test_node_capacitance_closed_switch(node):
    # XA 1.5 fF, XB 2.5 fF, XS overlaps and junctions 1.1 fF; cds inside the group cancels
    point = switch_point(clock=1.2, gds=1e-4, vb=0.6)
    total, group = devices.node_capacitance(SWITCH_CONTEXT, point, node, 1.2)
    assert group == ["a", "b"]
    assert total == pytest.approx(5.1 * F, rel=1e-12)


@pytest.mark.parametrize("clock, gds, vb", [
    (0.0, 1e-12, 0.6),   # switch off
    (1.2, 1e-4, 0.55),   # switch on but carrying current
    (0.6, 1e-4, 0.6),    # gate not at a rail
])
def test_node_capacitance_open_switch(clock, gds, vb):
    # XA 1.5 fF, XS drain side cdd + cgdol + cjd = 0.55 fF
    point = switch_point(clock, gds, vb)
    total, group = devices.node_capacitance(SWITCH_CONTEXT, point, "a", 1.2)
    assert group == ["a"]
    assert total == pytest.approx(2.05 * F, rel=1e-12)


# Relative error

@pytest.mark.parametrize("measured", [0.0, math.nan, math.inf, -math.inf])
def test_relative_error_bad_measurement(measured):
    with pytest.raises(ValueError, match="undefined"):
        devices.relative_error(1.0, measured)


@pytest.mark.parametrize("predicted", [math.nan, math.inf])
def test_relative_error_bad_prediction(predicted):
    with pytest.raises(ValueError, match="undefined"):
        devices.relative_error(predicted, 1.0)


@pytest.mark.parametrize("predicted, measured, error", [
    (1.1, 1.0, 0.1),
    (0.9, 1.0, -0.1),
    (-0.9, -1.0, 0.1),
    (-1.1, -1.0, -0.1),
])
def test_relative_error_sign(predicted, measured, error):
    assert devices.relative_error(predicted, measured) == pytest.approx(error)


# Terminal magnitudes

@pytest.mark.parametrize("bias, kind, expected", [
    ({"d": 0.8, "g": 0.7, "s": 0.1, "b": 0.0}, "n", (0.6, 0.7, 0.1)),
    ({"d": 0.3, "g": 0.5, "s": 1.2, "b": 1.2}, "p", (0.7, 0.9, 0.0)),
    ({"d": 0.3, "g": 0.5, "s": 1.0, "b": 1.2}, "p", (0.5, 0.7, 0.2)),
    # drain below source: the nMOS conducts backwards
    ({"d": 0.1, "g": 1.2, "s": 0.8, "b": 0.0}, "n", (1.1, 0.7, 0.1)),
    # drain above source: the pMOS conducts backwards
    ({"d": 1.0, "g": 0.0, "s": 0.4, "b": 1.2}, "p", (1.0, 0.6, 0.2)),
])
def test_terminal_magnitudes(bias, kind, expected):
    assert devices.terminal_magnitudes(bias, kind) == pytest.approx(expected, abs=1e-12)


# Sweep points of the reference device

@pytest.mark.parametrize("kind, bench, expected", [
    ("n", {"gate_full": {"x": [0.6, 1.2], "i": [2e-5, 1e-4]},
           "linear_sweep": {"x": [1.2], "i": [3e-5]},
           "drain_sweep": {"x": [0.2], "i": [4e-5]},
           "body_sweep": {"x": [-0.3], "i": [5e-6]}},
     [[0.6, 0.6, 0.0, 2e-5], [1.2, 0.6, 0.0, 1e-4], [1.2, 0.05, 0.0, 3e-5],
      [0.6, 0.2, 0.0, 4e-5], [0.6, 0.6, 0.3, 5e-6]]),
    ("p", {"gate_full": {"x": [0.0], "i": [-1e-4]},
           "linear_sweep": {"x": [0.3], "i": [-2e-5]},
           "drain_sweep": {"x": [0.2], "i": [-3e-5]},
           "body_sweep": {"x": [1.4], "i": [-4e-6]}},
     [[1.2, 0.6, 0.0, 1e-4], [0.9, 0.05, 0.0, 2e-5], [0.6, 1.0, 0.0, 3e-5], [0.6, 0.6, 0.2, 4e-6]]),
])
def test_sweep_points(kind, bench, expected):
    rows = devices.sweep_points(bench, devices.reference_bias(kind, 1.2), kind, 1.2)
    np.testing.assert_allclose(rows, expected, atol=1e-12)


# Sweep files

def test_read_sweep(tmp_path):
    path = tmp_path / "gate_sweep.txt"
    path.write_text(" 3.0e-01  3.2e-08 \n 3.1e-01  4.3e-08 \n 3.2e-01  5.7e-08 \n")
    sweep = devices._read_sweep(path, "xn8")
    assert sweep == {"x": [0.3, 0.31, 0.32], "i": [3.2e-8, 4.3e-8, 5.7e-8]}


def test_read_sweep_missing_file(tmp_path):
    with pytest.raises(SpiceError, match="deck xn8: sweep file gate_sweep.txt was not written"):
        devices._read_sweep(tmp_path / "gate_sweep.txt", "xn8")


@pytest.mark.parametrize("text", [
    "0.30 3.2e-08\n0.31 garbage\n0.32 5.7e-08\n",
    "0.30 3.2e-08\n0.31 4.3e-08\n",
    "0.30 3.2e-08\n0.31 nan\n0.32 5.7e-08\n",
    "0.30 3.2e-08 1\n0.31 4.3e-08 1\n0.32 5.7e-08 1\n",
], ids=["garbled", "two rows", "nan", "three columns"])
def test_read_sweep_bad_file(tmp_path, text):
    path = tmp_path / "gate_sweep.txt"
    path.write_text(text)
    with pytest.raises(SpiceError, match=re.escape(str(path))):
        devices._read_sweep(path, "xn8")
