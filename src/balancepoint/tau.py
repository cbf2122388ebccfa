"""Regeneration time constants of a storage loop: the hand estimate tau_a, the linearised cell
tau_b, and the growth from the saddle that checks tau_b."""

import math
from pathlib import Path

import numpy as np
import scipy.linalg

from . import devices

# the first load index of the kit's clock-to-Q tables, on every output
REFERENCE_LOAD = 1e-15
LOADS = (("open", 0.0), ("reference", REFERENCE_LOAD))

# Linear growth from the saddle. Past about 5 mV the loop's own nonlinearity shows (up to
# 2.5% from 5 to 50 mV at tt), so the check times the growth from 0.5 to 5 mV.
LINEAR_START = 0.05e-3
LINEAR_SMALL = 0.5e-3
LINEAR_LARGE = 5e-3
GROWTH_STEP = 0.5e-12
GROWTH_SPAN = 15
GROWTH_CHECK_PCT = 2.0

# an eigenvalue counts as real when its imaginary part is below this fraction of its size
REAL_TOLERANCE = 1e-6


class TauError(ValueError):
    pass


# Hand estimate

def _voltage(point, net, vdd):
    if net == "VDD":
        return vdd
    if net == "VSS":
        return 0.0
    return point["nodes"][devices._safe(net)]


def _closed_switch(device, point, vdd):
    """A device held on by a clock phase or a held pin at this operating point."""
    gate = _voltage(point, device.gate, vdd)
    on = vdd if device.kind == "n" else 0.0
    return abs(gate - on) < 0.01 * vdd


def drivers(context, point, node, other, vdd):
    """Devices that drive node's group with their gates on the other node's group, directly or
    through the closed switches of a clocked stack."""
    group = devices.switch_group(context, point, node, vdd)
    gates = devices.switch_group(context, point, other, vdd)
    reach = set(group)
    changed = True
    while changed:
        changed = False
        for device in context.subckt.devices:
            ends = {device.drain, device.source}
            if ends & set(devices.RAILS) or not ends & reach or ends <= reach:
                continue
            if _closed_switch(device, point, vdd):
                reach |= ends
                changed = True
    found = [device for device in context.subckt.devices
             if device.gate in gates and {device.drain, device.source} & reach]
    kinds = {device.kind for device in found}
    if kinds != {"n", "p"}:
        names = ", ".join(device.name for device in found) or "none"
        raise TauError(f"{context.spec.name}: node {node} needs an nMOS and a pMOS driver gated by {other}, "
                       f"found {names}")
    return [device.name for device in found]


def hand_estimate(capacitance, transconductance, driven_by):
    """tau = C / (gm_n + gm_p) for each node, and the geometric mean of the two for the loop."""
    if len(capacitance) != 2 or set(capacitance) != set(driven_by):
        raise TauError(f"hand estimate needs two storage nodes, got {sorted(capacitance)} and {sorted(driven_by)}")
    nodes = {}
    for node, names in driven_by.items():
        missing = [name for name in names if name not in transconductance]
        if missing:
            raise TauError(f"node {node}: no gm for driver {', '.join(missing)}")
        gm = sum(transconductance[name] for name in names)
        farads = capacitance[node]
        if not (math.isfinite(farads) and farads > 0 and math.isfinite(gm) and gm > 0):
            raise TauError(f"node {node}: capacitance {farads!r} F and transconductance {gm!r} S "
                           "must both be positive")
        nodes[node] = {"capacitance": float(farads), "gm": float(gm), "drivers": list(names), "tau": float(farads / gm)}
    first, second = (entry["tau"] for entry in nodes.values())
    return {"nodes": nodes, "tau": math.sqrt(first * second)}


# Linearised cell

def small_signal(context, point, vdd, load=0.0):
    """Nodal G and C of the whole cell at an operating point, with inputs and supplies held and
    the given capacitance on every output. Every device contributes gm, gds and gmb, and its
    terminal capacitance matrix with overlaps and junctions."""
    held = set(context.inputs()) | set(devices.RAILS)
    nets = sorted({getattr(device, terminal) for device in context.subckt.devices
                   for terminal in ("drain", "gate", "source", "bulk")} - held)
    index = {net: k for k, net in enumerate(nets)}
    size = len(nets)
    conductance = np.zeros((size, size))
    capacitance = np.zeros((size, size))
    for device in context.subckt.devices:
        params = point["devices"][device.name]
        terminals = devices.terminals(device, point, vdd)
        drain, _, source, _ = terminals
        gm, gds, gmb = params["gm"], params["gds"], params["gmb"]

        # drain current's derivatives by d, g, s, b
        row = (gds, gm, -(gm + gds + gmb), gmb)
        for column, net in enumerate(terminals):
            if net not in index:
                continue
            if drain in index:
                conductance[index[drain], index[net]] += row[column]
            if source in index:
                conductance[index[source], index[net]] -= row[column]

        matrix = devices.capacitance_matrix(params)
        for i, first in enumerate(terminals):
            for j, second in enumerate(terminals):
                if first in index and second in index:
                    capacitance[index[first], index[second]] += matrix[i, j]
    for pin in context.spec.outputs:
        capacitance[index[pin], index[pin]] += load
    return nets, conductance, capacitance


def regenerative_root(conductance, capacitance, nets, where):
    """The one positive real root s of det(s C + G) = 0; the loop grows as exp(s t)."""
    conductance = np.asarray(conductance, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    size = len(nets)
    for name, matrix in (("G", conductance), ("C", capacitance)):
        if matrix.shape != (size, size):
            raise TauError(f"{where}: {name} is {matrix.shape}, not {size} by {size} for nets {nets}")
        if not np.all(np.isfinite(matrix)):
            raise TauError(f"{where}: {name} holds a value that is not a number")
    empty = [net for net, row in zip(nets, capacitance) if not np.any(row)]
    if empty:
        raise TauError(f"{where}: C is singular, net {', '.join(empty)} has no capacitance")

    roots = scipy.linalg.eigvals(-conductance, capacitance)
    if not np.all(np.isfinite(roots)):
        raise TauError(f"{where}: C is singular, so the eigenproblem has infinite roots")
    growing = [root for root in roots if root.real > 0]

    # a growing conjugate pair would also count as two roots; name it for what it is
    ringing = [root for root in growing if abs(root.imag) > REAL_TOLERANCE * abs(root)]
    if ringing:
        listed = ", ".join(f"{root:.4g}" for root in ringing)
        raise TauError(f"{where}: growing roots {listed} are complex, so the loop rings instead of regenerating")
    if len(growing) != 1:
        listed = ", ".join(f"{root:.4g}" for root in growing) or "none"
        raise TauError(f"{where}: {len(growing)} roots with a positive real part ({listed}), not exactly one")
    return float(growing[0].real)


def linearised(context, point, vdd, load, where):
    nets, conductance, capacitance = small_signal(context, point, vdd, load)
    return 1.0 / regenerative_root(conductance, capacitance, nets, where)


# Growth from the saddle

def linear_growth(context, setting, saddle, folder, tau_expected):
    """Time constant of the separation's growth from 0.5 mV to 5 mV, released 0.05 mV off the saddle."""
    return devices.regeneration(context, setting, saddle, Path(folder), stop=GROWTH_SPAN * tau_expected,
                                step=GROWTH_STEP, start=LINEAR_START, small=LINEAR_SMALL, large=LINEAR_LARGE)
