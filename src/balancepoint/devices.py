"""Balance point, saddle point and the device benches of release 1."""

import math
import os
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import kit as kitmod
from . import netlist
from . import spice

PARAMS = ("ids", "gm", "gds", "gmb", "vth", "cgg", "cgd", "cgs", "cgb", "cdd", "cdg", "cds", "cdb",
          "csd", "csg", "css", "csb", "cbd", "cbg", "cbs", "cbb", "cgsol", "cgdol", "cjd", "cjs")
TERMINALS = ("d", "g", "s", "b")
RAILS = ("VDD", "VSS")
AC_FREQUENCY = 10e6
FD_STEP = 1e-3
REFERENCE_WIDTH = {"n": "740n", "p": "1u"}
REFERENCE_LENGTH = "130n"
JUNCTION_RAMP = 100e-12


@dataclass
class Setting:
    """Where the models come from and the corner's supply and temperature."""
    corner: str
    vdd: float
    temp: float
    header: str
    kit: str = kitmod.KIT

    @classmethod
    def from_kit(cls, corner, kit=kitmod.KIT):
        table = kitmod.corner_table(kit)
        if corner not in table:
            raise kitmod.KitError(f"corner {corner} is not one of {', '.join(table)} of kit {kit}")
        entry = table[corner]
        return cls(corner, entry.vdd, entry.temp,
                   f".lib cornerMOSlv.lib {entry.section}\n.temp {entry.temp}", kit)

    @classmethod
    def from_signoff(cls, environ=os.environ):
        values = {}
        for name in ("SIGNOFF_HEADER", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
            if name not in environ:
                raise spice.SpiceError(f"signoff bench: environment variable {name} is not set")
            values[name] = environ[name]
        temp = values["SIGNOFF_TEMP"]
        for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
            try:
                values[name] = float(values[name])
            except ValueError:
                raise spice.SpiceError(f"signoff bench: {name}={values[name]!r} is not a number") from None
        return cls(values["SIGNOFF_CORNER"], values["SIGNOFF_VDD"], values["SIGNOFF_TEMP"],
                   f".include {values['SIGNOFF_HEADER']}\n.temp {temp}")


@dataclass
class CellContext:
    spec: netlist.CellSpec
    subckt: netlist.Subckt
    nodes: tuple
    probe: Path
    probe_name: str
    master: list
    loads: dict = field(default_factory=dict)

    @classmethod
    def build(cls, cell, source, folder, spec=None):
        """Read the cell from a SPICE file, trace it and write the probe copy."""
        if spec is None:
            if cell not in netlist.CELLS:
                raise netlist.NetlistError(f"cell {cell} has no entry in the cell table")
            spec = netlist.CELLS[cell]
        subckt = netlist.read_subckt(source, cell)
        nodes = netlist.trace_storage_nodes(subckt, spec)
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        probe = folder / f"{cell}.spice"
        name = netlist.write_probe_copy(subckt, nodes, probe)
        return cls(spec, subckt, nodes, probe.resolve(), name,
                   netlist.master_devices(subckt, spec, nodes))

    def inputs(self):
        return [port for port in self.subckt.ports
                if port not in RAILS and port not in self.spec.outputs]

    def level(self, pin):
        if pin == self.spec.clock:
            return self.spec.closed
        return self.spec.held.get(pin, 0)


def instance(prefix, device):
    return f"n.{prefix}.{device.name.lower()}.n{device.model.lower()}"


def node_expression(context, node):
    if node == "VSS":
        return "0"
    if node == "VDD":
        return "v(vdd_supply)"
    if node in context.subckt.ports or node in context.nodes:
        return f"v({node})"
    return f"v(xdut.{node})"


def _safe(name):
    return name.lower().replace(".", "_")


def _pins(context, setting, extra_ports):
    """Held input sources, output loads, and the instance's connections with extra ports."""
    sources = "\n".join(f"V_{pin} {pin} 0 {context.level(pin) * setting.vdd}" for pin in context.inputs())
    sources += "".join(f"\nC_load_{pin} {pin} 0 {farads}" for pin, farads in context.loads.items())
    connections = " ".join("vdd_supply" if port == "VDD" else "0" if port == "VSS" else port
                           for port in context.subckt.ports)
    return sources, connections + " " + " ".join(extra_ports)


def _cell_deck(context, setting, title, tie, extra_prints=()):
    sources, connections = _pins(context, setting, context.nodes)
    nets = sorted({getattr(device, terminal) for device in context.subckt.devices
                   for terminal in ("drain", "gate", "source", "bulk")} | set(context.nodes))
    prints = [f"let v_{_safe(net)} = {node_expression(context, net)}" for net in nets]
    for device in context.subckt.devices:
        for name in PARAMS:
            prints.append(f"let {_safe(device.name)}_{name} = @{instance('xdut', device)}[{name}]")
    prints += list(extra_prints)
    names = [line.split()[1] for line in prints]
    prints += [f"print {name}" for name in names]
    return {"title": title, "header": setting.header, "netlist": context.probe,
            "vdd": setting.vdd, "sources": sources,
            "connections": connections, "subckt": context.probe_name, "tie": tie,
            "prints": "\n".join(prints)}


def _devices_from(values, context):
    table = {}
    for device in context.subckt.devices:
        table[device.name] = {name: values[f"{_safe(device.name)}_{name}"] for name in PARAMS}
    return table


def _nodes_from(values, context):
    return {key[2:]: value for key, value in values.items() if key.startswith("v_")}


def balance_point(context, setting, folder):
    """Operating point with the two storage nodes tied through 0 V."""
    a, b = context.nodes
    fields = _cell_deck(context, setting, f"balance point {context.spec.name} {setting.corner}",
                        f"Vtie {a} {b} 0", ["let vbal = v(%s)" % a, "let itie = i(vtie)"])
    deck = spice.Deck("balance", str(spice.template("balance.sp")), fields,
                      measures=("vbal", "itie"), nominal_seconds=1.0)
    result = spice.run(deck, Path(folder) / "balance", setting.kit)
    return {"vbal": result.values["vbal"], "itie": result.values["itie"],
            "nodes": _nodes_from(result.values, context),
            "devices": _devices_from(result.values, context)}


def saddle_point(context, setting, balance, folder):
    """Operating point without the tie, started from the balance point: the loop's unstable
    equilibrium. Every net is nodeset at its balance-point voltage, because from the two
    storage nodes alone the solver can fall into a stable state (the slave of sg13g2_sdfrbp_1 at fs)."""
    a, b = context.nodes
    nets = sorted({getattr(device, terminal) for device in context.subckt.devices
                   for terminal in ("drain", "gate", "source", "bulk")} - set(RAILS) - set(context.inputs()))
    starts = " ".join(f"{node_expression(context, net)}={balance['nodes'][_safe(net)]:.9g}" for net in nets)
    fields = _cell_deck(context, setting, f"saddle point {context.spec.name} {setting.corner}",
                        f".nodeset {starts}",
                        [f"let va = v({a})", f"let vb = v({b})"])
    deck = spice.Deck("saddle", str(spice.template("balance.sp")), fields,
                      measures=("va", "vb"), nominal_seconds=1.0, run_class="balance")
    result = spice.run(deck, Path(folder) / "saddle", setting.kit)
    va, vb = result.values["va"], result.values["vb"]
    for node, value in ((a, va), (b, vb)):
        if not 0.1 * setting.vdd < value < 0.9 * setting.vdd:
            raise spice.SpiceError(
                f"deck saddle of {context.spec.name} at {setting.corner}: {node} settled at {value:.3f} V, "
                f"a stable state, not the saddle; log {result.log}")
    nodes = _nodes_from(result.values, context)
    outputs = {pin: nodes[_safe(pin)] for pin in context.spec.outputs}
    return {"va": va, "vb": vb, "distance": va - vb, "outputs": outputs, "nodes": nodes,
            "devices": _devices_from(result.values, context)}


GROWTH_SMALL = 5e-3
GROWTH_LARGE = 50e-3
GROWTH_START = 0.2e-3


def growth_tau(t_small, t_large, small=GROWTH_SMALL, large=GROWTH_LARGE):
    """Time constant of an exponential growth seen at two separations."""
    if not (0 < small < large) or not t_large > t_small:
        raise ValueError(f"growth from {small} V at {t_small} s to {large} V at {t_large} s is not a growth")
    return (t_large - t_small) / math.log(large / small)


def regeneration(context, setting, saddle, folder, stop=1.5e-9, step=0.2e-12,
                 start=GROWTH_START, small=GROWTH_SMALL, large=GROWTH_LARGE):
    """Regeneration time constant of the closed loop: release it from the saddle with a small
    imbalance and time the separation's growth from small to large."""
    a, b = context.nodes
    fields = _cell_deck(context, setting, f"regeneration {context.spec.name} {setting.corner}", "")
    del fields["tie"], fields["prints"]
    fields.update({"node_a": a, "node_b": b, "distance": saddle["distance"],
                   "start_a": saddle["va"] + start / 2, "start_b": saddle["vb"] - start / 2,
                   "small": small, "large": large, "step": step, "stop": stop})
    deck = spice.Deck("growth", str(spice.template("growth.sp")), fields,
                      measures=("t_small", "t_large", "v_final_a", "v_final_b"), nominal_seconds=3.0)
    values = spice.run(deck, Path(folder) / "growth", setting.kit).values
    return growth_tau(values["t_small"], values["t_large"], small, large)


def capacitance_matrix(params):
    """Terminal charge derivatives dQi/dVj in the order d, g, s, b, overlaps and junctions included."""
    matrix = np.zeros((4, 4))
    for i, row in enumerate(TERMINALS):
        for j, column in enumerate(TERMINALS):
            value = params[f"c{row}{column}"]
            matrix[i, j] = value if i == j else -value
    for (i, j), value in (((1, 2), params["cgsol"]), ((1, 0), params["cgdol"]),
                          ((0, 3), params["cjd"]), ((2, 3), params["cjs"])):
        matrix[i, i] += value
        matrix[j, j] += value
        matrix[i, j] -= value
        matrix[j, i] -= value
    return matrix


def terminals(device, point, vdd):
    """Drain, gate, source and bulk nets in the order in which PSP reports the device's figures.
    PSP takes the end at the higher potential as an nMOS drain (the lower one for a pMOS), so
    where the netlist names the ends the other way round its figures belong to swapped ends."""
    drain, source = device.drain, device.source

    def voltage(net):
        if net in RAILS:
            return vdd if net == "VDD" else 0.0
        return point["nodes"][_safe(net)]

    reversed_ends = voltage(drain) < voltage(source) if device.kind == "n" else voltage(drain) > voltage(source)
    if reversed_ends:
        drain, source = source, drain
    return drain, device.gate, source, device.bulk


def switch_group(context, point, node, vdd):
    """The node and the nets joined to it through closed clocked switches."""
    nodes = point["nodes"]
    group = {node}
    changed = True
    while changed:
        changed = False
        for device in context.subckt.devices:
            ends = {device.drain, device.source}
            if ends & set(RAILS) or device.gate in group or not ends & group or ends <= group:
                continue
            gate = nodes[_safe(device.gate)] if device.gate not in RAILS else (vdd if device.gate == "VDD" else 0.0)
            params = point["devices"][device.name]
            at_rail = min(abs(gate), abs(gate - vdd)) < 0.01 * vdd
            if at_rail and abs(params["gds"]) > 1e-6 and abs(nodes[_safe(device.drain)] - nodes[_safe(device.source)]) < 0.01:
                group |= ends
                changed = True
    return group


def node_capacitance(context, point, node, vdd):
    """Total capacitance of a net from the devices' own figures at an operating point."""
    group = switch_group(context, point, node, vdd)
    total = 0.0
    for device in context.subckt.devices:
        inside = [k for k, net in enumerate(terminals(device, point, vdd)) if net in group]
        if inside:
            matrix = capacitance_matrix(point["devices"][device.name])
            total += matrix[np.ix_(inside, inside)].sum()
    return total, sorted(group)


def node_capacitance_ac(context, setting, point, node, group, folder):
    """Second simulation of a net's capacitance: every net outside its group forced at its
    operating-point voltage, AC on the net itself, so that no Miller gain reaches it."""
    folder = Path(folder) / f"node_ac_{node}"
    nets = sorted({getattr(device, terminal) for device in context.subckt.devices
                   for terminal in ("drain", "gate", "source", "bulk")} - set(context.subckt.ports))
    folder.mkdir(parents=True, exist_ok=True)
    exposed = (folder / "exposed.spice").resolve()
    name = f"{context.subckt.name}_exposed"
    exposed.write_text("\n".join([f"* {context.subckt.name} with every internal net as a port",
                                   " ".join([".subckt", name, *context.subckt.ports, *nets]),
                                   *(device.line for device in context.subckt.devices), ".ends"]) + "\n")

    voltages = point["nodes"]
    sources, connections = _pins(context, setting, nets)
    forced = [f"Vforce_{_safe(net)} {net} 0 dc {voltages[_safe(net)]} ac {1 if net == node else 0}"
              for net in nets + list(context.spec.outputs) if net == node or net not in group]
    fields = {"title": f"node capacitance {context.spec.name} {node} {setting.corner}",
              "header": setting.header, "netlist": exposed, "vdd": setting.vdd,
              "sources": sources, "connections": connections, "subckt": name,
              "tie": "\n".join(forced),
              "prints": (f"ac lin 1 {AC_FREQUENCY} {AC_FREQUENCY}\n"
                         f"let cnode_ac = -imag(i(vforce_{_safe(node)})) / (2 * pi * {AC_FREQUENCY})\n"
                         "print cnode_ac")}
    deck = spice.Deck("node_ac", str(spice.template("balance.sp")), fields,
                      measures=("cnode_ac",), nominal_seconds=1.0, run_class="balance")
    return spice.run(deck, folder / "run", setting.kit).values["cnode_ac"]


def bias_of(device, nodes, vdd):
    def voltage(net):
        if net == "VDD":
            return vdd
        if net == "VSS":
            return 0.0
        return nodes[_safe(net)]
    return {terminal: voltage(getattr(device, name))
            for terminal, name in zip(TERMINALS, ("drain", "gate", "source", "bulk"))}


def _sweep(start, stop, step):
    count = int(round((stop - start) / step))
    return start, start + count * step, step


def device_bench(device_line, model, bias, setting, folder, name, reference=False):
    """One ngspice session for one device at its bias: op figures, second simulations and sweeps."""
    vdd = setting.vdd
    inst = f"n.xdev.n{model.lower()}"
    op_prints = [f"let op_{p} = @{inst}[{p}]" for p in PARAMS]
    op_prints += [f"print op_{p}" for p in PARAMS]

    gate = _sweep(max(0.0, bias["g"] - 0.3), min(vdd, bias["g"] + 0.3), 0.01)
    drain = _sweep(0.0, vdd, 0.02)
    pmos = "pmos" in model
    junction = np.linspace(0.0, vdd, 7)
    extra = []
    for k, vd in enumerate(junction):
        extra += [f"alter vd dc = {vd:.6g}", "op", f"let cj_{k} = @{inst}[cjd]", f"print cj_{k}"]
    extra.append(f"alter vd dc = {bias['d']}")
    if reference:
        extra += reference_sweeps(bias, vdd, pmos, inst)

    fields = {"title": f"device bench {name} {setting.corner}", "header": setting.header,
              "vd": bias["d"], "vg": bias["g"], "vs": bias["s"], "vb": bias["b"],
              "model": model, "params": device_line, "instance": inst,
              "op_prints": "\n".join(op_prints),
              "vg_up": bias["g"] + FD_STEP, "vg_down": bias["g"] - FD_STEP, "dv": FD_STEP, "dv2": 2 * FD_STEP,
              "vd_up": bias["d"] + FD_STEP, "vd_down": bias["d"] - FD_STEP,
              "freq": AC_FREQUENCY,
              "vg_start": gate[0], "vg_stop": gate[1], "vg_step": gate[2],
              "vd_start": drain[0], "vd_stop": drain[1], "vd_step": drain[2],
              "extra": "\n".join(extra)}
    measures = tuple(f"op_{p}" for p in PARAMS) + ("gm_fd", "gds_fd", "cgg_ac", "cgs_ac", "cgd_ac", "cdb_ac") + tuple(f"cj_{k}" for k in range(len(junction)))
    deck = spice.Deck(_safe(name), str(spice.template("device.sp")), fields, measures=measures,
                      nominal_seconds=2.0, run_class="device")
    result = spice.run(deck, Path(folder), setting.kit)
    values = result.values
    op = {p: values[f"op_{p}"] for p in PARAMS}
    reverse = (vdd - junction) if pmos else junction
    bench = {
        "bias": bias, "op": op,
        "gm": op["gm"], "gds": op["gds"], "ids": op["ids"],
        "cgs": op["cgs"] + op["cgsol"], "cgd": op["cgd"] + op["cgdol"],
        "cgg": op["cgg"] + op["cgsol"] + op["cgdol"], "cdb": op["cjd"],
        "gm_fd": values["gm_fd"], "gds_fd": values["gds_fd"], "cgg_ac": values["cgg_ac"],
        "cgs_ac": values["cgs_ac"], "cgd_ac": values["cgd_ac"],
        "cdb_ac": values["cdb_ac"], "cdb_intrinsic": op["cdb"],
        "junction": {"v_reverse": reverse.tolist(),
                     "cj": [values[f"cj_{k}"] for k in range(len(junction))]},
        "gate_sweep": _read_sweep(result.folder / "gate_sweep.txt", deck.name),
        "drain_sweep": _read_sweep(result.folder / "drain_sweep.txt", deck.name),
    }
    if reference:
        bench.update(_reference_results(values, result.folder, deck.name))
    return bench


def junction_average(device_line, model, setting, folder, name):
    """Average drain-junction capacitance over the logic swing, as the charge that the bulk
    delivers while the drain ramps from zero to VDD of reverse bias, over VDD."""
    vdd = setting.vdd
    pmos = "pmos" in model
    rail = vdd if pmos else 0.0
    start, stop = (vdd, 0.0) if pmos else (0.0, vdd)
    fields = {"title": f"junction charge {name} {setting.corner}", "header": setting.header,
              "v_start": start, "v_stop": stop, "ramp": JUNCTION_RAMP, "stop": 2 * JUNCTION_RAMP,
              "step": JUNCTION_RAMP / 200, "v_off": rail, "v_bulk": rail, "model": model,
              "params": device_line}
    deck = spice.Deck(_safe(name), str(spice.template("junction.sp")), fields, measures=("q_bulk",),
                      nominal_seconds=1.0, run_class="junction")
    charge = spice.run(deck, Path(folder), setting.kit).values["q_bulk"]
    average = charge / (stop - start)
    if not average > 0:
        raise spice.SpiceError(f"deck {deck.name}: the bulk delivered {charge:.4g} C over the swing, "
                               f"which is no junction charge; log {Path(folder) / (deck.name + '.log')}")
    return average


def reference_sweeps(bias, vdd, pmos, inst):
    """Extra sweeps of the reference device: linear-region gate sweep, body sweep, Cgg at Vds = 0."""
    small = bias["s"] - 0.05 if pmos else bias["s"] + 0.05
    lines = [f"alter vd dc = {small:.6g}", f"dc vg 0 {vdd} 0.01", "wrdata linear_sweep.txt -i(vd)",
             "destroy all", f"alter vd dc = {bias['d']}"]
    # stacked master devices sit up to about VDD/2 above their bulk, so the body sweep goes that far
    body = (bias["b"], bias["b"] + vdd / 2) if pmos else (bias["b"] - vdd / 2, bias["b"])
    lines += [f"dc vb {body[0]:.6g} {body[1]:.6g} 0.02", "wrdata body_sweep.txt -i(vd)", "destroy all"]
    lines += [f"dc vg 0 {vdd} 0.01", "wrdata gate_full.txt -i(vd)", "destroy all"]
    lines += [f"alter vd dc = {bias['s']}", "op",
              f"let cgg_linear = @{inst}[cgg] + @{inst}[cgsol] + @{inst}[cgdol]",
              "print cgg_linear", f"alter vd dc = {bias['d']}"]
    return lines


def _reference_results(values, folder, name):
    return {"cgg_linear": values["cgg_linear"],
            "linear_sweep": _read_sweep(folder / "linear_sweep.txt", name),
            "body_sweep": _read_sweep(folder / "body_sweep.txt", name),
            "gate_full": _read_sweep(folder / "gate_full.txt", name)}


def _read_sweep(path, name):
    if not path.is_file():
        raise spice.SpiceError(f"deck {name}: sweep file {path.name} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise spice.SpiceError(f"deck {name}: sweep file {path} is garbled ({error})") from None
    if data.shape[0] < 3 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise spice.SpiceError(f"deck {name}: sweep file {path} holds {data.shape[0]} rows, not a sweep")
    return {"x": data[:, 0].tolist(), "i": data[:, 1].tolist()}


def device_line(device):
    return " ".join(f"{key}={value}" for key, value in device.params.items())


def reference_line(kind):
    return f"w={REFERENCE_WIDTH[kind]} l={REFERENCE_LENGTH} ng=1 m=1"


def reference_bias(kind, vdd):
    half = vdd / 2
    if kind == "n":
        return {"d": half, "g": half, "s": 0.0, "b": 0.0}
    return {"d": half, "g": half, "s": vdd, "b": vdd}


def sweep_points(bench, bias, kind, vdd):
    """Reference sweeps as (|Vgs|, |Vds|, Vsb, |Id|) rows for the hand model's fit."""
    rows = []

    def add(x, currents, vgs, vds, vsb):
        for value, current in zip(x, currents):
            rows.append((vgs(value), vds(value), vsb(value), abs(current)))

    s = bias["s"]
    sign = -1.0 if kind == "p" else 1.0
    vds_bias = sign * (bias["d"] - s)
    vgs_bias = sign * (bias["g"] - s)
    vsb_bias = sign * (s - bias["b"])
    add(bench["gate_full"]["x"], bench["gate_full"]["i"],
        lambda x: sign * (x - s), lambda x: vds_bias, lambda x: vsb_bias)
    add(bench["linear_sweep"]["x"], bench["linear_sweep"]["i"],
        lambda x: sign * (x - s), lambda x: 0.05, lambda x: vsb_bias)
    add(bench["drain_sweep"]["x"], bench["drain_sweep"]["i"],
        lambda x: vgs_bias, lambda x: sign * (x - s), lambda x: vsb_bias)
    add(bench["body_sweep"]["x"], bench["body_sweep"]["i"],
        lambda x: vgs_bias, lambda x: vds_bias, lambda x: sign * (s - x))
    return np.array(rows)


def terminal_magnitudes(bias, kind):
    """|Vgs|, |Vds|, Vsb of a device, with drain and source swapped where the current runs backwards."""
    sign = -1.0 if kind == "p" else 1.0
    drain, source = bias["d"], bias["s"]
    if sign * (drain - source) < 0:
        drain, source = source, drain
    return sign * (bias["g"] - source), sign * (drain - source), sign * (source - bias["b"])


def relative_error(predicted, measured):
    if not math.isfinite(predicted) or not math.isfinite(measured) or measured == 0:
        raise ValueError(f"relative error of {predicted} against {measured} is undefined")
    return (predicted - measured) / abs(measured)
