import itertools
import math
from types import SimpleNamespace

import numpy as np
import pytest

from balancepoint import devices, tau
from balancepoint.netlist import parse_subckt_text
from balancepoint.tau import TauError

F = 1e-15
U = 1e-6
VDD = 1.2

N = "sg13_lv_nmos w=740n l=130n"
P = "sg13_lv_pmos w=1u l=130n"


def figures(**values):
    """Operating-point figures of one device, zero unless given."""
    params = dict.fromkeys(devices.PARAMS, 0.0)
    params.update(values)
    return params


# Regenerative root

def pair(c1=4 * F, c2=14 * F, g1=20 * U, g2=35 * U, gm12=300 * U, gm21=150 * U):
    """Nodal G and C of two cross-coupled nodes, with the roots of det(s C + G) by hand."""
    conductance = np.array([[g1, gm12], [gm21, g2]])
    capacitance = np.diag([c1, c2])
    a = c1 * c2
    b = c1 * g2 + c2 * g1
    c = g1 * g2 - gm12 * gm21
    root = math.sqrt(b * b - 4 * a * c)
    return conductance, capacitance, ((-b + root) / (2 * a), (-b - root) / (2 * a))


def test_root_of_a_symmetric_pair():
    g, gm, c = 20 * U, 300 * U, 4 * F
    conductance = np.array([[g, gm], [gm, g]])
    capacitance = np.diag([c, c])
    growing = (gm - g) / c
    assert tau.regenerative_root(conductance, capacitance, ["a", "b"], "toy at tt") == pytest.approx(growing, rel=1e-9)


def test_root_of_an_unequal_pair_by_hand():
    conductance, capacitance, (growing, decaying) = pair()
    assert growing > 0 > decaying
    assert tau.regenerative_root(conductance, capacitance, ["a", "b"], "toy at tt") == pytest.approx(growing, rel=1e-9)


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_root_does_not_depend_on_net_order(order):
    # The output net hangs off node a and does not feed back, so it only adds -g/C.
    loop_conductance, loop_capacitance, (growing, _) = pair()
    conductance = np.zeros((3, 3))
    capacitance = np.zeros((3, 3))
    conductance[:2, :2] = loop_conductance
    capacitance[:2, :2] = loop_capacitance
    conductance[2, 0] = 80 * U
    conductance[2, 2] = 50 * U
    capacitance[2, 2] = 6 * F
    nets = np.array(["a", "b", "out"])

    order = list(order)
    root = tau.regenerative_root(conductance[np.ix_(order, order)], capacitance[np.ix_(order, order)],
                                 list(nets[order]), "toy at tt")
    assert root == pytest.approx(growing, rel=1e-9)


def test_no_growing_root():
    conductance, capacitance, _ = pair(gm12=10 * U, gm21=15 * U)
    with pytest.raises(TauError, match="toy at tt: 0 roots with a positive real part"):
        tau.regenerative_root(conductance, capacitance, ["a", "b"], "toy at tt")


def test_two_growing_roots():
    loop_conductance, loop_capacitance, _ = pair()
    conductance = np.zeros((4, 4))
    capacitance = np.zeros((4, 4))
    for k in (0, 2):
        conductance[k:k + 2, k:k + 2] = loop_conductance
        capacitance[k:k + 2, k:k + 2] = loop_capacitance
    with pytest.raises(TauError, match="2 roots with a positive real part"):
        tau.regenerative_root(conductance, capacitance, ["a", "b", "c", "d"], "toy at tt")


def ringing(imaginary=3e10):
    """A pair whose roots are 1e10 +- j imaginary per second: it grows while it rings."""
    c = 4 * F
    real = 1e10
    conductance = c * np.array([[-real, imaginary], [-imaginary, -real]])
    return conductance, np.diag([c, c])


def test_ringing_loop_is_refused():
    with pytest.raises(TauError, match="toy at tt"):
        tau.regenerative_root(*ringing(), ["a", "b"], "toy at tt")


def test_ringing_loop_is_named_complex():
    with pytest.raises(TauError, match="complex"):
        tau.regenerative_root(*ringing(), ["a", "b"], "toy at tt")


@pytest.mark.parametrize("factor, message", [(2.0, "complex"), (0.5, "2 roots")])
def test_ringing_just_past_the_real_tolerance(factor, message):
    imaginary = factor * tau.REAL_TOLERANCE * 1e10
    with pytest.raises(TauError, match=message):
        tau.regenerative_root(*ringing(imaginary), ["a", "b"], "toy at tt")


def test_hand_estimate_refuses_a_driver_without_gm():
    with pytest.raises(TauError, match="node a: no gm for driver XN9"):
        tau.hand_estimate({"a": 4e-15, "b": 14e-15}, {"XN1": 1e-4, "XP1": 1e-4},
                          {"a": ["XN9", "XP1"], "b": ["XN1", "XP1"]})


@pytest.mark.parametrize("which", ["G", "C"])
@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_root_refuses_a_value_that_is_not_a_number(which, value):
    conductance, capacitance, _ = pair()
    matrix = conductance if which == "G" else capacitance
    matrix[1, 0] = value
    with pytest.raises(TauError, match=f"toy at tt: {which} holds a value that is not a number"):
        tau.regenerative_root(conductance, capacitance, ["a", "b"], "toy at tt")


@pytest.mark.parametrize("which", ["G", "C"])
def test_root_refuses_a_wrong_shape(which):
    conductance, capacitance, _ = pair()
    if which == "G":
        conductance = conductance[:, :1]
    else:
        capacitance = np.zeros((3, 3))
    shape = r"\(2, 1\)" if which == "G" else r"\(3, 3\)"
    with pytest.raises(TauError, match=f"{which} is {shape}, not 2 by 2"):
        tau.regenerative_root(conductance, capacitance, ["a", "b"], "toy at tt")


def test_root_refuses_a_net_without_capacitance():
    conductance, capacitance, _ = pair()
    capacitance[1, 1] = 0.0
    with pytest.raises(TauError, match="C is singular, net b has no capacitance"):
        tau.regenerative_root(conductance, capacitance, ["a", "b"], "toy at tt")


def test_root_refuses_a_singular_capacitance():
    conductance, _, _ = pair()
    capacitance = 4 * F * np.array([[1.0, -1.0], [-1.0, 1.0]])
    with pytest.raises(TauError, match="C is singular"):
        tau.regenerative_root(conductance, capacitance, ["a", "b"], "toy at tt")


# Hand estimate

HAND_CAPACITANCE = {"s": 4 * F, "sb": 14 * F}
HAND_DRIVERS = {"s": ["XN1", "XP1"], "sb": ["XN2", "XP2"]}
HAND_GM = {"XN1": 30 * U, "XP1": 20 * U, "XN2": 100 * U, "XP2": 40 * U}


def test_hand_estimate_by_hand():
    estimate = tau.hand_estimate(HAND_CAPACITANCE, HAND_GM, HAND_DRIVERS)
    tau_s = 4e-15 / 50e-6
    tau_sb = 14e-15 / 140e-6
    assert estimate["nodes"]["s"]["tau"] == pytest.approx(tau_s, rel=1e-12)
    assert estimate["nodes"]["sb"]["tau"] == pytest.approx(tau_sb, rel=1e-12)
    assert estimate["nodes"]["s"]["gm"] == pytest.approx(50e-6, rel=1e-12)
    assert estimate["nodes"]["sb"]["capacitance"] == 14e-15
    assert estimate["nodes"]["sb"]["drivers"] == ["XN2", "XP2"]
    assert estimate["tau"] == pytest.approx(math.sqrt(80e-12 * 100e-12), rel=1e-12)


def test_hand_estimate_in_both_orders():
    forward = tau.hand_estimate(HAND_CAPACITANCE, HAND_GM, HAND_DRIVERS)
    backward = tau.hand_estimate(dict(reversed(HAND_CAPACITANCE.items())), HAND_GM,
                                 dict(reversed(HAND_DRIVERS.items())))
    assert backward["tau"] == pytest.approx(forward["tau"], rel=1e-12)
    assert backward["nodes"] == forward["nodes"]


@pytest.mark.parametrize("value", [0.0, -4 * F, math.nan])
def test_hand_estimate_refuses_a_bad_capacitance(value):
    capacitance = dict(HAND_CAPACITANCE, sb=value)
    with pytest.raises(TauError, match="node sb: capacitance"):
        tau.hand_estimate(capacitance, HAND_GM, HAND_DRIVERS)


@pytest.mark.parametrize("gm", [(0.0, 0.0), (-100 * U, 40 * U), (math.nan, 40 * U)])
def test_hand_estimate_refuses_a_bad_transconductance(gm):
    transconductance = dict(HAND_GM, XN2=gm[0], XP2=gm[1])
    with pytest.raises(TauError, match="node sb: .* must both be positive"):
        tau.hand_estimate(HAND_CAPACITANCE, transconductance, HAND_DRIVERS)


@pytest.mark.parametrize("capacitance, driven_by", [
    ({"s": 4 * F, "sb": 14 * F}, {"s": ["XN1"], "x": ["XN2"]}),
    ({"s": 4 * F}, {"s": ["XN1", "XP1"]}),
    ({"s": 4 * F, "sb": 14 * F, "q": 2 * F}, {"s": ["XN1"], "sb": ["XN2"], "q": ["XP1"]}),
])
def test_hand_estimate_refuses_other_nodes(capacitance, driven_by):
    with pytest.raises(TauError, match="two storage nodes"):
        tau.hand_estimate(capacitance, HAND_GM, driven_by)


# Small-signal matrices

PAIR = f"""\
* two inverters, an input switch and two output stages
.subckt toy_pair Q QN D G VDD VSS
XN0 s G D VSS {N}
XP1 sb s VDD VDD {P}
XN1 sb s VSS VSS {N}
XP2 s sb VDD VDD {P}
XN2 s sb m VSS {N}
XN3 m G VSS VSS {N}
XP4 Q sb VDD VDD {P}
XN4 Q sb VSS VSS {N}
XP5 QN Q VDD VDD {P}
XN5 QN Q VSS VSS {N}
* XN6 sits in its own p-well, so all four of its terminals are nets
XN6 QN s Q pw {N}
.ends
"""


VDD = 1.2


def pair_context():
    subckt = parse_subckt_text(PAIR, "toy_pair")
    return SimpleNamespace(subckt=subckt, spec=SimpleNamespace(name="toy_pair", outputs=("Q", "QN")),
                           inputs=lambda: ["D", "G"])


def pair_point(context, **given):
    return {"devices": {device.name: figures(**given.get(device.name, {})) for device in context.subckt.devices},
            "nodes": {"s": 0.6, "sb": 0.6, "m": 0.05, "q": 0.6, "qn": 0.6, "pw": 0.0, "d": 0.0, "g": 0.0}}


def test_small_signal_nets():
    context = pair_context()
    nets, conductance, capacitance = tau.small_signal(context, pair_point(context), VDD)
    assert nets == ["Q", "QN", "m", "pw", "s", "sb"]
    assert not set(nets) & {"D", "G", "VDD", "VSS"}
    assert conductance.shape == capacitance.shape == (6, 6)


def test_small_signal_stamp_of_a_stacked_device():
    gm, gds, gmb = 300 * U, 20 * U, 60 * U
    context = pair_context()
    nets, conductance, _ = tau.small_signal(context, pair_point(context, XN2={"gm": gm, "gds": gds, "gmb": gmb}), VDD)
    s, sb, m = (nets.index(net) for net in ("s", "sb", "m"))

    expected = np.zeros((6, 6))
    expected[s, s] = gds
    expected[s, sb] = gm
    expected[s, m] = -(gm + gds + gmb)
    expected[m, s] = -gds
    expected[m, sb] = -gm
    expected[m, m] = gm + gds + gmb
    np.testing.assert_allclose(conductance, expected, rtol=1e-15, atol=0)


def test_small_signal_stamp_of_a_device_with_every_terminal_a_net():
    params = {"gm": 250 * U, "gds": 15 * U, "gmb": 45 * U, "cgg": 1.1 * F, "cgd": 0.3 * F, "cgs": 0.6 * F,
              "cdd": 0.9 * F, "css": 1.3 * F, "cbb": 0.7 * F, "cgsol": 0.2 * F, "cgdol": 0.2 * F,
              "cjd": 0.4 * F, "cjs": 0.5 * F}
    context = pair_context()
    nets, conductance, capacitance = tau.small_signal(context, pair_point(context, XN6=params), VDD)

    np.testing.assert_allclose(conductance.sum(axis=1), 0.0, atol=1e-20)
    np.testing.assert_allclose(conductance.sum(axis=0), 0.0, atol=1e-20)

    terminals = [nets.index(net) for net in ("QN", "s", "Q", "pw")]
    expected = np.zeros((6, 6))
    expected[np.ix_(terminals, terminals)] = devices.capacitance_matrix(figures(**params))
    np.testing.assert_array_equal(capacitance, expected)


def test_small_signal_stamp_of_a_device_named_the_other_way_round():
    # m above s: PSP takes m as XN2's drain, so its figures belong to the swapped ends
    gm, gds, gmb = 300 * U, 20 * U, 60 * U
    context = pair_context()
    point = pair_point(context, XN2={"gm": gm, "gds": gds, "gmb": gmb})
    point["nodes"]["m"] = 0.9
    nets, conductance, _ = tau.small_signal(context, point, VDD)
    s, sb, m = (nets.index(net) for net in ("s", "sb", "m"))

    expected = np.zeros((6, 6))
    expected[m, m] = gds
    expected[m, sb] = gm
    expected[m, s] = -(gm + gds + gmb)
    expected[s, m] = -gds
    expected[s, sb] = -gm
    expected[s, s] = gm + gds + gmb
    np.testing.assert_allclose(conductance, expected, rtol=1e-15, atol=0)


@pytest.mark.parametrize("kind, drain, source, swapped", [
    ("n", 0.7, 0.6, False), ("n", 0.6, 0.7, True), ("p", 0.6, 0.7, False), ("p", 0.7, 0.6, True)])
def test_terminals_follow_the_potentials(kind, drain, source, swapped):
    model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    device = parse_subckt_text(f".subckt one a b g\nX1 a g b VSS {model} w=1u l=130n\n.ends\n", "one").devices[0]
    order = devices.terminals(device, {"nodes": {"a": drain, "b": source, "g": 0.6}}, VDD)
    assert order == (("b", "g", "a", "VSS") if swapped else ("a", "g", "b", "VSS"))


def test_small_signal_load_lands_on_the_outputs_only():
    load = tau.REFERENCE_LOAD
    context = pair_context()
    given = {device.name: {"gm": (k + 1) * 10 * U, "gds": (k + 1) * U, "gmb": (k + 1) * 2 * U,
                           "cgg": (k + 1) * 0.1 * F, "cdd": 0.5 * F, "cgd": 0.2 * F, "cjd": 0.3 * F}
             for k, device in enumerate(context.subckt.devices)}
    point = pair_point(context, **given)
    nets, open_conductance, open_capacitance = tau.small_signal(context, point, VDD)
    loaded_nets, conductance, capacitance = tau.small_signal(context, point, VDD, load)

    outputs = np.zeros((6, 6))
    for pin in ("Q", "QN"):
        outputs[nets.index(pin), nets.index(pin)] = load
    assert loaded_nets == nets
    np.testing.assert_array_equal(conductance, open_conductance)
    np.testing.assert_array_equal(capacitance, open_capacitance + outputs)


# Drivers of a storage node

# Transparent while CLK is low. s is driven by an inverter from sb, and sb by a clocked
# inverter from s that CLK at 1 closes. The clock switches sit next to sb or next to the rails.
SWITCH_AT_OUTPUT = f"""\
XP3 p1 s VDD VDD {P}
XP4 sb cb p1 VDD {P}
XN4 sb CLK n1 VSS {N}
XN3 n1 s VSS VSS {N}
"""
SWITCH_AT_RAIL = f"""\
XP3 sb s p1 VDD {P}
XP4 p1 cb VDD VDD {P}
XN4 n1 CLK VSS VSS {N}
XN3 sb s n1 VSS {N}
"""


def clocked_text(feedback):
    return (".subckt toy_clocked Q D CLK VDD VSS\n"
            f"XP0 cb CLK VDD VDD {P}\nXN0 cb CLK VSS VSS {N}\n"
            f"XN5 s cb D VSS {N}\n"
            f"XP1 s sb VDD VDD {P}\nXN1 s sb VSS VSS {N}\n"
            f"{feedback}"
            f"XP2 Q sb VDD VDD {P}\nXN2 Q sb VSS VSS {N}\n"
            ".ends\n")


def clocked_context(feedback):
    subckt = parse_subckt_text(clocked_text(feedback), "toy_clocked")
    return SimpleNamespace(subckt=subckt, spec=SimpleNamespace(name="toy_clocked", outputs=("Q",)),
                           inputs=lambda: ["D", "CLK"])


def clocked_point(context, p1, n1):
    """A saddle with the clock switches closed and the input switch open."""
    nodes = {"s": 0.6, "sb": 0.6, "q": 0.6, "cb": 0.0, "clk": VDD, "d": 0.0, "p1": p1, "n1": n1}
    conductances = {"XP4": 50 * U, "XN4": 50 * U, "XN5": 1e-12}
    table = {device.name: figures(gm=100 * U, gds=conductances.get(device.name, 5 * U))
             for device in context.subckt.devices}
    return {"devices": table, "nodes": {devices._safe(net): value for net, value in nodes.items()}}


@pytest.mark.parametrize("feedback, p1, n1", [
    (SWITCH_AT_OUTPUT, 0.603, 0.597),
    (SWITCH_AT_RAIL, VDD - 0.004, 0.004),
], ids=["switch at sb", "switch at rail"])
def test_drivers_are_the_data_devices_of_the_clocked_inverter(feedback, p1, n1):
    context = clocked_context(feedback)
    point = clocked_point(context, p1, n1)
    assert sorted(tau.drivers(context, point, "sb", "s", VDD)) == ["XN3", "XP3"]
    assert tau.drivers(context, point, "s", "sb", VDD) == ["XP1", "XN1"]


def test_drivers_through_a_clock_switch_with_a_drop():
    # 20 mV across the clock switches keeps them out of the switch group, so only the
    # clock's level joins p1 and n1 to sb.
    context = clocked_context(SWITCH_AT_OUTPUT)
    point = clocked_point(context, 0.62, 0.58)
    assert devices.switch_group(context, point, "sb", VDD) == {"sb"}
    assert sorted(tau.drivers(context, point, "sb", "s", VDD)) == ["XN3", "XP3"]


def test_drivers_refuse_a_node_without_a_pmos_driver():
    # sb is pulled up only by a pMOS that CLK at 1 holds off.
    feedback = f"XP3 sb CLK VDD VDD {P}\nXN3 sb s VSS VSS {N}\n"
    context = clocked_context(feedback)
    point = clocked_point(context, 0.6, 0.6)
    point["devices"]["XP3"]["gds"] = 1e-12
    with pytest.raises(TauError, match="toy_clocked: node sb needs an nMOS and a pMOS driver gated by s, found XN3"):
        tau.drivers(context, point, "sb", "s", VDD)
