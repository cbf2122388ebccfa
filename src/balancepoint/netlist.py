"""Cell netlists, master storage nodes and the probe copy our testbenches include.

We read one subcircuit from the kit's SPICE netlist and find the master loop by
switch-level reasoning only. The clock is held at the level that closes the master
loop, the internal clock phases are derived from it, and the cross-coupled pair that
survives among the devices not switched off is the master latch. The probe copy is
the same subcircuit with those two nodes brought out as extra ports.
"""

import hashlib
import re
from dataclasses import dataclass, field
from pathlib import Path

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
RAILS = {"vdd": 1, "vss": 0}

_NUMBER = re.compile(
    r"[+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?(meg|mil|[tgkmunpf])?", re.IGNORECASE
)
_SCALE = {
    None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
}


class NetlistError(Exception):
    pass


def spice_number(text: str) -> float:
    text = text.strip()
    match = _NUMBER.fullmatch(text)
    if match is None:
        raise ValueError(f"not a SPICE number: {text!r}")
    scale = match.group(1)
    mantissa = text[: match.start(1)] if scale else text
    return float(mantissa) * _SCALE[scale.lower() if scale else None]


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: dict[str, str]
    kind: str
    line: str

    def _param(self, key: str) -> str:
        for name, value in self.params.items():
            if name.lower() == key:
                return value
        raise NetlistError(f"device {self.name} has no {key}= parameter")

    @property
    def width(self) -> float:
        return spice_number(self._param("w"))

    @property
    def length(self) -> float:
        return spice_number(self._param("l"))


@dataclass
class Subckt:
    name: str
    ports: list[str]
    devices: list[Device]
    source: str = field(default="<text>", compare=False)

    def digest(self) -> str:
        """SHA-256 of the cell's ports and device lines, to tell one netlist of a cell from another."""
        text = "\n".join([" ".join(self.ports), *(device.line for device in self.devices)])
        return hashlib.sha256(text.encode()).hexdigest()

    def device(self, name: str) -> Device:
        for device in self.devices:
            if device.name == name:
                return device
        raise NetlistError(f"{self.source}: cell {self.name} has no device {name}")


@dataclass(frozen=True)
class CellSpec:
    name: str
    kind: str
    clock: str
    closed: int
    held: dict[str, int] = field(hash=False)
    data: str
    outputs: tuple[str, ...]


CELLS = {
    spec.name: spec
    for spec in (
        CellSpec("sg13g2_dfrbp_1", "flip-flop", "CLK", 1, {"RESET_B": 1}, "D", ("Q", "Q_N")),
        CellSpec("sg13g2_dfrbp_2", "flip-flop", "CLK", 1, {"RESET_B": 1}, "D", ("Q", "Q_N")),
        CellSpec("sg13g2_dfrbpq_1", "flip-flop", "CLK", 1, {"RESET_B": 1}, "D", ("Q",)),
        CellSpec(
            "sg13g2_sdfrbp_1", "flip-flop", "CLK", 1,
            {"RESET_B": 1, "SCE": 0, "SCD": 0}, "D", ("Q", "Q_N"),
        ),
        CellSpec("sg13g2_dlhq_1", "latch", "GATE", 0, {}, "D", ("Q",)),
        CellSpec("sg13g2_dllrq_1", "latch", "GATE_N", 1, {"RESET_B": 1}, "D", ("Q",)),
    )
}


# Parsing

def read_subckt(path, cell: str) -> Subckt:
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: cannot read netlist for cell {cell}: {error}") from error
    return parse_subckt_text(text, cell, source=str(path))


def _logical_lines(text: str, source: str) -> list[tuple[int, str, list[str]]]:
    """Join continuation lines, keeping the first line number and the raw lines."""
    lines: list[tuple[int, str, list[str]]] = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}, line {number}: continuation line with nothing to continue")
            first, joined, raws = lines[-1]
            lines[-1] = (first, joined + " " + stripped[1:], raws + [raw])
        else:
            lines.append((number, stripped, [raw]))
    return lines


def parse_subckt_text(text: str, cell: str, source: str = "<text>") -> Subckt:
    lines = _logical_lines(text, source)

    starts = [
        index for index, (_, joined, _) in enumerate(lines)
        if joined.split()[0].lower() == ".subckt"
        and len(joined.split()) > 1 and joined.split()[1].lower() == cell.lower()
    ]
    if not starts:
        raise NetlistError(f"{source}: no subcircuit named {cell}")
    if len(starts) > 1:
        numbers = ", ".join(str(lines[index][0]) for index in starts)
        raise NetlistError(f"{source}: cell {cell} is defined more than once (lines {numbers})")

    start = starts[0]
    number, joined, _ = lines[start]
    header = joined.split()
    name, ports = header[1], header[2:]
    for port in ports:
        if "=" in port or port.lower() == "params:":
            raise NetlistError(f"{source}, line {number}: cell {cell} has subcircuit parameters, which we do not read")

    devices: list[Device] = []
    seen: set[str] = set()
    for number, joined, raws in lines[start + 1:]:
        keyword = joined.split()[0].lower()
        if keyword == ".ends":
            words = joined.split()
            if len(words) > 1 and words[1].lower() != name.lower():
                raise NetlistError(f"{source}, line {number}: cell {cell} is closed by .ends {words[1]}")
            return Subckt(name, ports, devices, source)
        if keyword == ".subckt":
            break
        # The kit wraps its MOS models in subcircuits, so only X instances are valid.
        if keyword[0] != "x":
            raise NetlistError(f"{source}, line {number}: cell {cell}: cannot read {joined!r}, expected a MOS device")
        device = _parse_device(joined, "\n".join(raws), f"{source}, line {number}: cell {cell}")
        if device.name.lower() in seen:
            raise NetlistError(f"{source}, line {number}: cell {cell}: device {device.name} appears twice")
        seen.add(device.name.lower())
        devices.append(device)

    raise NetlistError(f"{source}, line {lines[start][0]}: cell {cell} has no .ends")


def _parse_device(joined: str, raw: str, where: str) -> Device:
    words = joined.split()
    fields = [word for word in words if "=" not in word]
    if len(fields) != 6 or any("=" in word for word in words[:6]):
        raise NetlistError(
            f"{where}: device {words[0]} has {len(fields)} fields besides its parameters, "
            "expected 6 (name, drain, gate, source, bulk, model)"
        )
    name, drain, gate, source, bulk, model = fields
    if model.lower() not in MODELS:
        raise NetlistError(f"{where}: device {name} uses unknown model {model}")

    params: dict[str, str] = {}
    for word in words[6:]:
        key, value = word.split("=", 1)
        if not key or not value or "=" in value:
            raise NetlistError(f"{where}: device {name} has a garbled parameter {word!r}")
        if key.lower() in {existing.lower() for existing in params}:
            raise NetlistError(f"{where}: device {name} sets {key} twice")
        params[key] = value

    device = Device(name, drain, gate, source, bulk, model, params, MODELS[model.lower()], raw)
    for key, label in (("w", "width"), ("l", "length")):
        try:
            size = spice_number(device._param(key))
        except (NetlistError, ValueError) as error:
            raise NetlistError(f"{where}: device {name} has no usable {label}: {error}") from error
        if size <= 0:
            raise NetlistError(f"{where}: device {name} has a {label} of {size:g} m")
    return device


# Switch-level tracing

class _Circuit:
    """Net names folded to lower case, because SPICE nets are case-insensitive."""

    def __init__(self, subckt: Subckt, spec: CellSpec):
        self.subckt = subckt
        self.spec = spec
        self.spelling: dict[str, str] = {}
        for net in subckt.ports:
            self.spelling.setdefault(net.lower(), net)
        for device in subckt.devices:
            for net in (device.drain, device.gate, device.source, device.bulk):
                self.spelling.setdefault(net.lower(), net)

        where = f"{subckt.source}: cell {subckt.name}"
        ports = {port.lower() for port in subckt.ports}
        pins = [spec.clock, spec.data, *spec.held, *spec.outputs]
        for pin in [*pins, *RAILS]:
            if pin.lower() not in ports:
                raise NetlistError(f"{where}: no port {pin}")
        if spec.closed not in (0, 1) or any(level not in (0, 1) for level in spec.held.values()):
            raise NetlistError(f"{where}: clock and held levels must be 0 or 1")
        if spec.clock.lower() in {pin.lower() for pin in spec.held}:
            raise NetlistError(f"{where}: clock {spec.clock} is also a held pin")

        # Every input port is a terminal. Those without a level (data) stay unknown.
        outputs = {pin.lower() for pin in spec.outputs}
        self.inputs = ports - outputs - set(RAILS)

    def levels(self, clock: int) -> dict[str, int]:
        spec = self.spec
        fixed = dict(RAILS)
        fixed[spec.clock.lower()] = clock
        fixed.update({pin.lower(): level for pin, level in spec.held.items()})
        terminals = set(fixed) | self.inputs

        values = dict(fixed)
        while True:
            conducting = [d for d in self.subckt.devices if _state(d, values) == "on"]
            possible = [d for d in self.subckt.devices if _state(d, values) != "off"]
            found = {}
            for net in self.spelling:
                if net in values:
                    continue
                strong = {values[t] for t in _reach(net, conducting, terminals) if t in values}
                weak = {values.get(t) for t in _reach(net, possible, terminals)}
                if len(strong) == 1 and weak == strong:
                    found[net] = strong.pop()
            if not found:
                return values
            values.update(found)

    def name(self, net: str) -> str:
        return self.spelling[net]


def _state(device: Device, values: dict[str, int]) -> str:
    level = values.get(device.gate.lower())
    if level is None:
        return "unknown"
    return "on" if level == (1 if device.kind == "n" else 0) else "off"


def _channel(device: Device) -> tuple[str, str]:
    return device.drain.lower(), device.source.lower()


def _reach(start: str, devices: list[Device], terminals: set[str]) -> set[str]:
    """Terminals reachable from start through the channels of devices, stopping at terminals."""
    neighbours: dict[str, set[str]] = {}
    for device in devices:
        drain, source = _channel(device)
        neighbours.setdefault(drain, set()).add(source)
        neighbours.setdefault(source, set()).add(drain)
    reached, stack, seen = set(), [start], {start}
    while stack:
        for other in neighbours.get(stack.pop(), ()):
            if other in seen:
                continue
            seen.add(other)
            if other in terminals:
                reached.add(other)
            else:
                stack.append(other)
    return reached


def _kept(circuit: _Circuit, values: dict[str, int]) -> list[Device]:
    return [d for d in circuit.subckt.devices if _state(d, values) != "off"]


def trace_storage_nodes(subckt: Subckt, spec: CellSpec) -> tuple[str, str]:
    circuit = _Circuit(subckt, spec)
    where = f"{subckt.source}: cell {subckt.name}"
    closed = circuit.levels(spec.closed)
    kept = _kept(circuit, closed)

    # Channel-connected components
    parent: dict[str, str] = {}

    def root(net: str) -> str:
        while parent.setdefault(net, net) != net:
            net = parent[net]
        return net

    for device in kept:
        drain, source = _channel(device)
        for net in (drain, source):
            if net not in RAILS:
                root(net)
        if drain not in RAILS and source not in RAILS:
            parent[root(drain)] = root(source)

    gates: dict[str, set[str]] = {}
    for device in kept:
        for net in _channel(device):
            if net not in RAILS:
                gates.setdefault(root(net), set()).add(device.gate.lower())

    # Cross-coupled pairs
    pairs = set()
    for b in parent:
        for a in gates.get(root(b), ()):
            if a in RAILS or a not in parent or root(a) == root(b):
                continue
            if b in gates.get(root(a), ()):
                pairs.add(frozenset((a, b)))

    level = f"{spec.clock}={spec.closed}"
    if not pairs:
        raise NetlistError(f"{where}: no cross-coupled pair with {level}")
    if len(pairs) > 1:
        listed = ", ".join(
            "/".join(sorted(circuit.name(net) for net in pair)) for pair in sorted(pairs, key=sorted)
        )
        raise NetlistError(f"{where}: {len(pairs)} cross-coupled pairs with {level} ({listed})")
    pair = sorted(pairs.pop())

    # A held pin at its active level (reset asserted) drives a storage node to a rail
    # through switches that are on whatever the loop does. Such a loop is forced and
    # has neither balance point nor saddle, so the cell table entry is wrong.
    forced = [net for net in pair if net in closed]
    if forced:
        held = ", ".join(f"{pin}={level}" for pin, level in spec.held.items())
        states = " and ".join(f"{circuit.name(net)} at {closed[net]}" for net in forced)
        raise NetlistError(
            f"{where}: with {level} and held pins {held or 'none'} the loop is forced ({states}), "
            "so it has no balance point; check the held levels of the cell table"
        )

    # The input switch is off while the loop is closed and conducts when the clock
    # opens it. Devices held off by reset alone do not count, because the reset
    # pull-up of sg13g2_dllrq_1 sits on the other storage node.
    opened = circuit.levels(1 - spec.closed)
    switched = [
        d for d in subckt.devices
        if _state(d, closed) == "off" and _state(d, opened) == "on"
    ]
    fed = [net for net in pair if any(net in _channel(d) for d in switched)]
    if len(fed) != 1:
        names = " and ".join(circuit.name(net) for net in pair)
        raise NetlistError(
            f"{where}: cannot order storage nodes {names}, "
            f"{len(fed)} of them are fed by a clocked input switch"
        )
    first = fed[0]
    second = pair[1] if pair[0] == first else pair[0]
    return circuit.name(first), circuit.name(second)


def master_devices(subckt: Subckt, spec: CellSpec, nodes: tuple[str, str]) -> list[str]:
    circuit = _Circuit(subckt, spec)
    where = f"{subckt.source}: cell {subckt.name}"
    keys = [node.lower() for node in nodes]
    if len(keys) != 2 or keys[0] == keys[1] or any(key not in circuit.spelling for key in keys):
        raise NetlistError(f"{where}: {', '.join(nodes)} are not two distinct nets of the cell")

    kept = _kept(circuit, circuit.levels(spec.closed))
    neighbours: dict[str, list[tuple[Device, str]]] = {}
    for device in kept:
        drain, source = _channel(device)
        if drain != source:
            neighbours.setdefault(drain, []).append((device, source))
            neighbours.setdefault(source, []).append((device, drain))

    # Every simple channel path from a node to a rail, avoiding the other node.
    # Paths end at any terminal, but only the rails count.
    terminals = set(RAILS) | circuit.inputs
    found: set[str] = set()

    def walk(net: str, avoid: str, visited: set[str], path: list[str]) -> None:
        for device, other in neighbours.get(net, ()):
            if other == avoid or other in visited:
                continue
            if other in RAILS:
                found.update(path + [device.name])
            elif other not in terminals:
                walk(other, avoid, visited | {other}, path + [device.name])

    walk(keys[0], keys[1], {keys[0]}, [])
    walk(keys[1], keys[0], {keys[1]}, [])
    return sorted(found)


# Probe copy

def write_probe_copy(subckt: Subckt, nodes: tuple[str, str], path) -> str:
    where = f"{subckt.source}: cell {subckt.name}"
    nets = {port.lower() for port in subckt.ports}
    for device in subckt.devices:
        nets.update(net.lower() for net in (device.drain, device.gate, device.source, device.bulk))
    keys = [node.lower() for node in nodes]
    if len(keys) != 2 or keys[0] == keys[1]:
        raise NetlistError(f"{where}: a probe copy needs two distinct nodes, got {', '.join(nodes)}")
    for node in nodes:
        if node.lower() not in nets:
            raise NetlistError(f"{where}: no net {node}")
        if node.lower() in {port.lower() for port in subckt.ports}:
            raise NetlistError(f"{where}: {node} is already a port")

    name = f"{subckt.name}_probe"
    lines = [
        f"* {subckt.name} with storage nodes {nodes[0]} and {nodes[1]} as extra ports",
        " ".join([".subckt", name, *subckt.ports, *nodes]),
        *(device.line for device in subckt.devices),
        ".ends",
    ]
    Path(path).write_text("\n".join(lines) + "\n")
    return name
