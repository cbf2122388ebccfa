import dataclasses
import math

import pytest

from balancepoint import characterise, devices, kit, netlist, report

FLIP_FLOPS = ("sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_dfrbpq_1", "sg13g2_sdfrbp_1")


# growth time constant

def test_growth_tau_hand_value():
    tau = 60e-12
    t_small = 100e-12
    t_large = t_small + tau * math.log(10)
    assert devices.growth_tau(t_small, t_large) == pytest.approx(tau)
    assert devices.growth_tau(0.0, tau * math.log(4), 1e-3, 4e-3) == pytest.approx(tau)


@pytest.mark.parametrize("times, levels", [
    ((2e-10, 1e-10), (5e-3, 50e-3)),
    ((1e-10, 1e-10), (5e-3, 50e-3)),
    ((1e-10, 2e-10), (50e-3, 5e-3)),
    ((1e-10, 2e-10), (0.0, 5e-3)),
])
def test_growth_tau_refuses_non_growth(times, levels):
    with pytest.raises(ValueError, match="not a growth"):
        devices.growth_tau(*times, *levels)


# two-phase exponent

def test_two_phase_factor_of_the_review_case():
    # master 60 ps, slave 80 ps, 5 ns clock, t_resolve 4.9 ns: 81.7 against 71.7 e-foldings
    factor = report.two_phase_factor(60e-12, 80e-12, 5e-9, 4.9e-9)
    assert factor == pytest.approx(math.exp(10.0), rel=1e-9)


def test_two_phase_factor_in_both_orders():
    slower_slave = report.two_phase_factor(60e-12, 80e-12, 5e-9, 4.9e-9)
    faster_slave = report.two_phase_factor(80e-12, 60e-12, 5e-9, 4.9e-9)
    assert slower_slave > 1.0 > faster_slave
    assert report.two_phase_factor(70e-12, 70e-12, 5e-9, 4.9e-9) == pytest.approx(1.0)


# slave loop tracing

@pytest.mark.parametrize("cell", FLIP_FLOPS)
def test_slave_loop_traced_with_clock_low(cell):
    subckt = netlist.read_subckt(kit.kit_files().spice, cell)
    spec = dataclasses.replace(netlist.CELLS[cell], closed=0)
    assert netlist.trace_storage_nodes(subckt, spec) == ("net5", "net2")


# regeneration against a two-node hand estimate

def test_regeneration_against_hand_estimate(tmp_path):
    """The loop's growth rate s solves (s C1 + g1)(s C2 + g2) = gm1 gm2 for two nodes, each
    driven by the devices whose gates sit on the other node. The transient includes what this
    leaves out (stacks, Miller coupling), so the bound only has to catch a factor of 2."""
    cell = "sg13g2_dfrbp_1"
    setting = devices.Setting.from_kit("tt")
    result = characterise.loop_tau(cell, setting, characterise.kit_source(cell), tmp_path)
    context, point = result["context"], result["balance"]
    a, b = context.nodes

    def stage(node, other):
        capacitance, group = devices.node_capacitance(context, point, node, setting.vdd)
        gm = sum(abs(point["devices"][device.name]["gm"]) for device in context.subckt.devices
                 if device.gate == other and device.name in context.master)
        gds = sum(abs(point["devices"][device.name]["gds"]) for device in context.subckt.devices
                  if device.drain in group and device.gate == other)
        return capacitance, gm, gds

    c1, gm1, g1 = stage(a, b)
    c2, gm2, g2 = stage(b, a)
    quadratic = (c1 * c2, c1 * g2 + c2 * g1, g1 * g2 - gm1 * gm2)
    s = (-quadratic[1] + math.sqrt(quadratic[1] ** 2 - 4 * quadratic[0] * quadratic[2])) / (2 * quadratic[0])
    hand = 1 / s

    assert 40e-12 < hand < 80e-12
    assert result["tau"] == pytest.approx(hand, rel=0.35)
