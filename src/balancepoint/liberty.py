"""Our Liberty library, with the kit's header and templates and our own tables and metastability figures."""

import copy
import functools
import math
import os
import re
from decimal import Decimal
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString

from . import netlist
from .kit import CONDITIONS_FROM, KIT, THRESHOLD_NAMES, KitError, _header_text, _unit_scale, corner_table, \
    kit_files, kit_root, read_liberty_header

LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
VERILOG = "libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"

DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
CONSTRAINT_TEMPLATE = "CONSTRAINT_4x4"
PULSE_TEMPLATE = "mpw_CONSTRAINT_4x4"
TEMPLATES = (DELAY_TEMPLATE, CONSTRAINT_TEMPLATE, PULSE_TEMPLATE)

# The variables our tables are measured against, for each template
TEMPLATE_VARIABLES = {
    DELAY_TEMPLATE: ("input_net_transition", "total_output_net_capacitance"),
    CONSTRAINT_TEMPLATE: ("constrained_pin_transition", "related_pin_transition"),
    PULSE_TEMPLATE: ("constrained_pin_transition",),
}
VARIABLE_SCALES = {
    "input_net_transition": "time_unit_s",
    "constrained_pin_transition": "time_unit_s",
    "related_pin_transition": "time_unit_s",
    "total_output_net_capacitance": "capacitive_load_unit_f",
    "input_transition_time": "time_unit_s",
}

UNITS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "capacitive_load_unit",
         "pulling_resistance_unit")
THRESHOLDS = THRESHOLD_NAMES
NOMINALS = ("slew_derate_from_library", "nom_process", "nom_voltage", "nom_temperature")
CONDITIONS = ("process", "temperature", "voltage")

POWER, GROUND = "VDD", "VSS"

DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
ARC_TYPES = frozenset({"rising_edge", "falling_edge", "clear", "preset", "combinational"})
CONSTRAINT_TYPES = frozenset({
    "setup_rising", "setup_falling", "hold_rising", "hold_falling",
    "recovery_rising", "recovery_falling", "removal_rising", "removal_falling", "min_pulse_width",
})
SENSES = frozenset({"positive_unate", "negative_unate", "non_unate"})

# Storage group and output functions of each cell
STATE_GROUPS = {
    "sg13g2_dfrbp_1": ("ff", (("clear", "!RESET_B"), ("clocked_on", "CLK"), ("next_state", "D"))),
    "sg13g2_dfrbp_2": ("ff", (("clear", "!RESET_B"), ("clocked_on", "CLK"), ("next_state", "D"))),
    "sg13g2_dfrbpq_1": ("ff", (("clear", "!RESET_B"), ("clocked_on", "CLK"), ("next_state", "D"))),
    "sg13g2_sdfrbp_1": ("ff", (("clear", "!RESET_B"), ("clocked_on", "CLK"),
                               ("next_state", "(SCE*SCD)+(!SCE*D)"))),
    "sg13g2_dlhq_1": ("latch", (("enable", "GATE"), ("data_in", "D"))),
    "sg13g2_dllrq_1": ("latch", (("clear", "!RESET_B"), ("enable", "!GATE_N"), ("data_in", "D"))),
}
GROUP_KINDS = {"ff": "flip-flop", "latch": "latch"}
FUNCTIONS = {"Q": "IQ", "Q_N": "IQN"}

EDGES = ("rise", "fall")
PICOSECOND = 1e-12
FEMTOFARAD = 1e-15

MASTER_ATTRIBUTES = (
    "metastability_tau_ps",
    "metastability_t0_ps",
    "metastability_tau_rise_ps",
    "metastability_t0_rise_ps",
    "metastability_tau_fall_ps",
    "metastability_t0_fall_ps",
)
SLAVE_ATTRIBUTES = tuple(
    name
    for edge in EDGES
    for name in (f"metastability_tau_slave_{edge}_ps", f"metastability_k_{edge}",
                 f"metastability_t_high_{edge}_ps", f"metastability_k_growth_{edge}")
)
REFERENCE_ATTRIBUTES = ("metastability_reference_load_ff", "metastability_reference_slew_ps")
METASTABILITY_ATTRIBUTES = MASTER_ATTRIBUTES + SLAVE_ATTRIBUTES + REFERENCE_ATTRIBUTES

_IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
_MODULE = re.compile(r"\bmodule\s+([A-Za-z_][A-Za-z0-9_$]*)\s*\(([^)]*)\)\s*;")
_DECLARATION = re.compile(r"^\s*(input|output|inout)\b([^;]*);", re.MULTILINE)


class LibertyError(Exception):
    pass


def _is_number(value) -> bool:
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def _scaled(value, scale) -> float:
    # Decimal keeps 0.0966 ns as 9.66e-11 s rather than 9.660000000000001e-11
    return float(Decimal(repr(float(value))) * Decimal(repr(float(scale))))


def _text(value) -> str:
    return value.value if isinstance(value, EscapedString) else str(value)


# Kit header

def _one(path, group, attribute, where="the Liberty header"):
    values = group.get_attributes(attribute)
    if len(values) != 1:
        found = "is missing from" if not values else f"appears {len(values)} times in"
        raise LibertyError(f"{path}: {attribute} {found} {where}")
    return values[0]


def _header_number(path, group, attribute, where="the Liberty header"):
    value = _one(path, group, attribute, where)
    if not _is_number(value):
        raise LibertyError(f"{path}: {attribute} {value} in {where} is not a number")
    return float(value)


def _template(path, library, name, kind="lu_table_template"):
    groups = library.get_groups(kind, name)
    if len(groups) != 1:
        found = "is missing from" if not groups else f"appears {len(groups)} times in"
        raise LibertyError(f"{path}: {kind} ({name}) {found} the Liberty header")
    group = groups[0]
    where = f"{kind} ({name})"

    variables, indices = [], []
    for number in (1, 2, 3):
        has_variable = f"variable_{number}" in group
        has_index = f"index_{number}" in group
        if not has_variable and not has_index:
            break
        if not (has_variable and has_index):
            raise LibertyError(f"{path}: {where} has only one of variable_{number} and index_{number}")
        variables.append(_text(_one(path, group, f"variable_{number}", where)))
        try:
            row = group.get_array(f"index_{number}")
        except (ValueError, TypeError, AttributeError) as error:
            raise LibertyError(f"{path}: {where} index_{number} is not a list of numbers ({error})") from None
        if row.ndim != 2 or row.shape[0] != 1:
            raise LibertyError(f"{path}: {where} index_{number} is not one row of numbers")
        indices.append([float(value) for value in row[0]])
    if not variables:
        raise LibertyError(f"{path}: {where} has no variable_1")
    return {"variables": variables, "indices": indices}


@functools.lru_cache(maxsize=None)
def _header(path) -> dict:
    # Only the text before the first cell group is parsed, as in kit.py, because the
    # whole kit library takes seconds.
    try:
        library = parse_liberty(_header_text(path))
    except (KitError, LibertyParserError) as error:
        raise LibertyError(f"{path}: Liberty header cannot be read ({error})") from error

    header = {"source": path, "library": str(library.args[0]) if library.args else ""}
    header["delay_model"] = _text(_one(path, library, "delay_model"))
    for unit in UNITS:
        value = _one(path, library, unit)
        if unit == "capacitive_load_unit":
            if not isinstance(value, list) or len(value) != 2 or not _is_number(value[0]):
                raise LibertyError(f"{path}: capacitive_load_unit {value} is not (value, unit)")
            header[unit] = (float(value[0]), _text(value[1]))
        else:
            header[unit] = _text(value)
    for attribute in THRESHOLDS + NOMINALS:
        header[attribute] = _header_number(path, library, attribute)

    default = _text(_one(path, library, "default_operating_conditions"))
    groups = library.get_groups("operating_conditions", default)
    if len(groups) != 1:
        raise LibertyError(f"{path}: default_operating_conditions {default} names "
                           f"{len(groups)} operating_conditions groups, not one")
    where = f"operating_conditions ({default})"
    header["operating_conditions"] = {"name": default}
    for key in CONDITIONS:
        header["operating_conditions"][key] = _header_number(path, groups[0], key, where)
    header["default_operating_conditions"] = default

    header["templates"] = {name: _template(path, library, name) for name in TEMPLATES}
    header["power_templates"] = _power_templates(path, library)
    header["leakage_power_unit_w"] = _leakage_scale(path, header["leakage_power_unit"])

    try:
        scales = read_liberty_header(path)
    except KitError as error:
        raise LibertyError(str(error)) from error
    for scale in ("time_unit_s", "voltage_unit_v", "capacitive_load_unit_f"):
        header[scale] = scales[scale]
    return header


def read_header(path) -> dict:
    """The header attributes, operating conditions and templates of one Liberty file, as written there."""
    return copy.deepcopy(_header(str(Path(path).resolve())))


def kit_header(corner, kit=KIT, pdk_root=None) -> dict:
    table = corner_table(kit, pdk_root)
    if corner not in table:
        raise LibertyError(f"kit {kit} has no corner {corner}")
    source_corner = corner if table[corner].liberty is not None else CONDITIONS_FROM[corner]
    header = read_header(table[source_corner].liberty)
    header["corner"] = corner
    header["source_corner"] = source_corner
    header["note"] = None

    # The skewed corners borrow tt's file for everything but the operating point. Liberty's process
    # is a derating factor, 1 in every library of the kit, and is kept; the skew itself is in the
    # models of the corner's section.
    if source_corner != corner:
        own = table[corner]
        voltage = own.vdd / header["voltage_unit_v"]
        name = f"balancepoint_{corner}"
        header["nom_voltage"] = voltage
        header["nom_temperature"] = own.temp
        header["operating_conditions"] = {"name": name, "process": header["nom_process"],
                                          "temperature": own.temp, "voltage": voltage}
        header["default_operating_conditions"] = name
        header["note"] = (f"The kit ships no Liberty at corner {corner}, so the units, thresholds, templates and "
                          f"index grids come from {Path(header['source']).name} of corner {source_corner}. The "
                          f"operating conditions are {corner}'s own from the kit's corner table: process "
                          f"{_format(header['nom_process'])} with the models of section {own.section}, "
                          f"{_format(own.vdd)} V and {_format(own.temp)} C.")
    return header


def _template_of(header, name):
    templates = header.get("templates", {})
    if name not in templates:
        raise LibertyError(f"{header.get('source')}: the header has no lu_table_template ({name})")
    return templates[name]


def power_template(header, name):
    templates = header.get("power_templates", {})
    if name not in templates:
        raise LibertyError(f"{header.get('source')}: the header has no power_lut_template ({name})")
    return templates[name]


def template_si(header, name) -> tuple[list[float], ...]:
    """Each index of a template in seconds or farads, one list per variable."""
    template = _template_of(header, name)
    converted = []
    for variable, index in zip(template["variables"], template["indices"]):
        if variable not in VARIABLE_SCALES:
            raise LibertyError(f"{header.get('source')}: lu_table_template ({name}) variable {variable} "
                               f"has no unit we know")
        scale = header[VARIABLE_SCALES[variable]]
        converted.append([_scaled(value, scale) for value in index])
    return tuple(converted)


# Kit layout and Verilog

@functools.lru_cache(maxsize=None)
def _lef_sizes(path) -> dict:
    try:
        lines = Path(path).read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot be read ({error})") from error
    sizes, macro = {}, None
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words:
            continue
        if words[0] == "MACRO" and len(words) == 2:
            macro = words[1]
        elif words[0] == "END" and len(words) == 2 and words[1] == macro:
            macro = None
        elif words[0] == "SIZE" and macro is not None:
            if len(words) != 5 or words[2] != "BY" or words[4] != ";":
                raise LibertyError(f"{path}:{number}: cannot read {line.strip()!r}")
            try:
                width, height = float(words[1]), float(words[3])
            except ValueError:
                raise LibertyError(f"{path}:{number}: cannot read {line.strip()!r}") from None
            if macro in sizes:
                raise LibertyError(f"{path}:{number}: macro {macro} has a second SIZE")
            sizes[macro] = (width, height)
    return sizes


def lef_area(cell, kit=KIT, pdk_root=None, lef=None) -> float:
    """The cell's area in square micrometres, from SIZE W BY H of its macro."""
    path = Path(lef) if lef is not None else kit_root(kit, pdk_root) / LEF
    sizes = _lef_sizes(str(path.resolve()))
    if cell not in sizes:
        raise LibertyError(f"{path}: no MACRO {cell} with a SIZE")
    width, height = sizes[cell]
    return width * height


def verilog_ports(path, cell) -> dict[str, str]:
    """The ports of the cell's module in header order, each with its direction."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot be read ({error})") from error
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.DOTALL)

    modules = [match for match in _MODULE.finditer(text) if match.group(1) == cell]
    if len(modules) != 1:
        raise LibertyError(f"{path}: {len(modules)} modules named {cell}, not one")
    module = modules[0]
    end = text.find("endmodule", module.end())
    if end < 0:
        raise LibertyError(f"{path}: module {cell} has no endmodule")
    ports = [port.strip() for port in module.group(2).split(",")]
    if not all(_IDENTIFIER.fullmatch(port) for port in ports):
        raise LibertyError(f"{path}: cannot read the port list of module {cell}: {module.group(2)!r}")

    directions = {}
    for declaration in _DECLARATION.finditer(text[module.end():end]):
        for name in (word.strip() for word in declaration.group(2).split(",")):
            if not _IDENTIFIER.fullmatch(name):
                raise LibertyError(f"{path}: module {cell}: cannot read {declaration.group(0).strip()!r}")
            if name in directions:
                raise LibertyError(f"{path}: module {cell} declares {name} twice")
            directions[name] = declaration.group(1)
    if set(directions) != set(ports):
        raise LibertyError(f"{path}: module {cell} lists ports {', '.join(ports)} but declares "
                           f"{', '.join(directions)}")
    return {port: directions[port] for port in ports}


def cell_pins(cell, spice, verilog) -> dict[str, str]:
    """The signal pins of the cell in netlist order with their directions, held to the kit's Verilog."""
    if cell not in netlist.CELLS:
        raise LibertyError(f"cell {cell} is not one of ours ({', '.join(netlist.CELLS)})")
    try:
        ports = netlist.read_subckt(spice, cell).ports
    except netlist.NetlistError as error:
        raise LibertyError(str(error)) from error
    for rail in (POWER, GROUND):
        if rail not in ports:
            raise LibertyError(f"{spice}: cell {cell} has no {rail} port")
    outputs = netlist.CELLS[cell].outputs
    signals = [port for port in ports if port not in (POWER, GROUND)]
    for output in outputs:
        if output not in signals:
            raise LibertyError(f"{spice}: cell {cell} has no output {output}")
    pins = {port: "output" if port in outputs else "input" for port in signals}

    module = verilog_ports(verilog, cell)
    if module != pins:
        ours = ", ".join(f"{pin} {direction}" for pin, direction in pins.items())
        theirs = ", ".join(f"{pin} {direction}" for pin, direction in module.items())
        raise LibertyError(f"cell {cell}: the netlist gives {ours}, but module {cell} of {verilog} "
                           f"has {theirs}")
    return pins


# Checks on the writer's input

def _figure(value, where):
    if not _is_number(value):
        raise LibertyError(f"{where} is {value!r}, not a finite number")
    return float(value)


def _index(values, where):
    if not isinstance(values, (list, tuple)) or not values:
        raise LibertyError(f"{where} is {values!r}, not a list of numbers")
    numbers = [_figure(value, f"{where} point {number}") for number, value in enumerate(values)]
    if numbers[0] <= 0:
        raise LibertyError(f"{where} starts at {numbers[0]!r}, not above zero")
    for number in range(1, len(numbers)):
        if numbers[number] <= numbers[number - 1]:
            raise LibertyError(f"{where} does not rise at point {number}: {numbers}")
    return numbers


def _table(values, rows, columns, where):
    if columns is None:
        if not isinstance(values, (list, tuple)) or len(values) != rows:
            raise LibertyError(f"{where} is not a list of {rows} numbers")
        return [_figure(value, f"{where}[{row}]") for row, value in enumerate(values)]
    if not isinstance(values, (list, tuple)) or len(values) != rows:
        raise LibertyError(f"{where} does not have {rows} rows")
    table = []
    for row, line in enumerate(values):
        if not isinstance(line, (list, tuple)) or len(line) != columns:
            raise LibertyError(f"{where} row {row} does not have {columns} values")
        table.append([_figure(value, f"{where}[{row}][{column}]") for column, value in enumerate(line)])
    return table


def _field(entry, key, where):
    if not isinstance(entry, dict) or key not in entry:
        raise LibertyError(f"{where} has no {key}")
    return entry[key]


# Writing

def _format(value) -> str:
    return f"{value:.10g}"


def _quoted_row(values) -> str:
    return '"' + ", ".join(_format(value) for value in values) + '"'


def _check_template_variables(header, name):
    template = _template_of(header, name)
    if tuple(template["variables"]) != TEMPLATE_VARIABLES[name]:
        raise LibertyError(f"{header.get('source')}: lu_table_template ({name}) varies "
                           f"{', '.join(template['variables'])}, but our tables vary "
                           f"{', '.join(TEMPLATE_VARIABLES[name])}")


def _library_lines(corner, header, defines) -> list[str]:
    lines = [f"library (balancepoint_{corner}) {{", f"  delay_model : {header['delay_model']};"]
    for unit in UNITS:
        if unit == "capacitive_load_unit":
            value, name = header[unit]
            lines.append(f"  capacitive_load_unit ({_format(value)}, {name});")
        else:
            lines.append(f'  {unit} : "{header[unit]}";')
    for attribute in THRESHOLDS + NOMINALS:
        lines.append(f"  {attribute} : {_format(header[attribute])};")

    conditions = header["operating_conditions"]
    lines.append(f"  voltage_map ({POWER}, {_format(conditions['voltage'])});")
    lines.append(f"  voltage_map ({GROUND}, 0);")
    lines.append(f"  operating_conditions ({conditions['name']}) {{")
    lines += [f"    {key} : {_format(conditions[key])};" for key in CONDITIONS]
    lines.append("  }")
    lines.append(f"  default_operating_conditions : {header['default_operating_conditions']};")

    for name in TEMPLATES:
        template = _template_of(header, name)
        lines.append(f"  lu_table_template ({name}) {{")
        for number, variable in enumerate(template["variables"], start=1):
            lines.append(f"    variable_{number} : {variable};")
        for number, index in enumerate(template["indices"], start=1):
            lines.append(f"    index_{number} ({_quoted_row(index)});")
        lines.append("  }")
    lines += _power_template_lines(header)

    lines += [f"  define ({name}, cell, float);" for name in defines]
    return lines


def _table_lines(name, template, index_1, index_2, values, indent) -> list[str]:
    lines = [f"{indent}{name} ({template}) {{", f"{indent}  index_1 ({_quoted_row(index_1)});"]
    if index_2 is None:
        lines.append(f"{indent}  values ({_quoted_row(values)});")
    else:
        lines.append(f"{indent}  index_2 ({_quoted_row(index_2)});")
        rows = [_quoted_row(row) for row in values]
        lines.append(f"{indent}  values ( \\")
        lines += [f"{indent}    {row}, \\" for row in rows[:-1]]
        lines.append(f"{indent}    {rows[-1]} \\")
        lines.append(f"{indent}  );")
    lines.append(f"{indent}}}")
    return lines


def _timing_groups(cell, entry, pins, header):
    """Each pin's timing groups in library units, and the slews and loads the cell was measured at."""
    time = header["time_unit_s"]
    load = header["capacitive_load_unit_f"]
    groups = {pin: [] for pin in pins}
    slews = {pin: [] for pin in pins}
    loads = {pin: [] for pin in pins}
    seen = set()

    arcs = _field(entry, "arcs", f"cell {cell}")
    constraints = _field(entry, "constraints", f"cell {cell}")
    if not isinstance(arcs, list) or not isinstance(constraints, list):
        raise LibertyError(f"cell {cell}: arcs and constraints must be lists")

    for part, items in (("arc", arcs), ("constraint", constraints)):
        for number, item in enumerate(items):
            where = f"cell {cell} {part} {number}"
            pin = _field(item, "pin", where)
            related = _field(item, "related_pin", where)
            kind = _field(item, "timing_type", where)
            where = f"cell {cell} {part} {related} to {pin} ({kind})"
            if (pin, related, kind) in seen:
                raise LibertyError(f"{where} appears twice")
            seen.add((pin, related, kind))

            wanted = "output" if part == "arc" else "input"
            if pins.get(pin) != wanted:
                raise LibertyError(f"{where}: {pin} is not an {wanted} of the cell")
            if pins.get(related) != "input":
                raise LibertyError(f"{where}: {related} is not an input of the cell")
            if kind not in (ARC_TYPES if part == "arc" else CONSTRAINT_TYPES):
                raise LibertyError(f"{where}: timing_type {kind} is not one we write for an {part}")
            sense = item.get("timing_sense")
            if sense is not None and sense not in SENSES:
                raise LibertyError(f"{where}: timing_sense {sense} is not one of {', '.join(sorted(SENSES))}")

            pulse = kind == "min_pulse_width"
            if pulse and related != pin:
                raise LibertyError(f"{where}: a min_pulse_width group relates a pin to itself")
            index_1 = _index(_field(item, "index_1", where), f"{where} index_1")
            index_2 = None
            if not pulse:
                index_2 = _index(_field(item, "index_2", where), f"{where} index_2")
            elif item.get("index_2") is not None:
                raise LibertyError(f"{where}: a min_pulse_width table has index_1 alone")

            if part == "arc":
                template, names = DELAY_TEMPLATE, DELAY_TABLES
                slews[related] += index_1
                loads[pin] += index_2
                second = [value / load for value in index_2]
            else:
                template = PULSE_TEMPLATE if pulse else CONSTRAINT_TEMPLATE
                names = CONSTRAINT_TABLES
                slews[pin] += index_1
                if not pulse:
                    slews[related] += index_2
                second = None if pulse else [value / time for value in index_2]
            _check_template_variables(header, template)

            tables = _field(item, "tables", where)
            if not isinstance(tables, dict) or not tables:
                raise LibertyError(f"{where} has no tables")
            unknown = sorted(set(tables) - set(names))
            if unknown:
                raise LibertyError(f"{where}: table {', '.join(unknown)} is not one of {', '.join(names)}")
            written = []
            for name in names:
                if name not in tables:
                    continue
                table = _table(tables[name], len(index_1), None if pulse else len(index_2), f"{where} {name}")
                if pulse:
                    written.append((name, [value / time for value in table]))
                else:
                    written.append((name, [[value / time for value in row] for row in table]))

            groups[pin].append({
                "related_pin": related, "timing_type": kind, "timing_sense": sense, "template": template,
                "index_1": [value / time for value in index_1], "index_2": second, "tables": written,
            })
    return groups, slews, loads


def _capacitance(cell, entry, pins, header):
    load = header["capacitive_load_unit_f"]
    given = _field(entry, "capacitance", f"cell {cell}")
    inputs = [pin for pin, direction in pins.items() if direction == "input"]
    if not isinstance(given, dict):
        raise LibertyError(f"cell {cell}: capacitance is not a table of pins")
    extra = sorted(set(given) - set(inputs))
    if extra:
        raise LibertyError(f"cell {cell}: capacitance given for {', '.join(extra)}, which is not an input")

    written = {}
    for pin in inputs:
        where = f"cell {cell} pin {pin}"
        figures = _field(given, pin, f"cell {cell} capacitance")
        pin_values = {}
        for edge in EDGES:
            value = _figure(_field(figures, edge, f"{where} capacitance"), f"{where} {edge}_capacitance")
            if value <= 0:
                raise LibertyError(f"{where} {edge}_capacitance is {value!r}, not above zero")
            bounds = _field(figures, f"{edge}_range", f"{where} capacitance")
            if not isinstance(bounds, (list, tuple)) or len(bounds) != 2:
                raise LibertyError(f"{where} {edge}_capacitance_range is {bounds!r}, not two numbers")
            low = _figure(bounds[0], f"{where} {edge}_capacitance_range low")
            high = _figure(bounds[1], f"{where} {edge}_capacitance_range high")
            if not low <= value <= high:
                raise LibertyError(f"{where} {edge}_capacitance {value!r} lies outside its range "
                                   f"({low!r}, {high!r})")
            pin_values[edge] = value / load
            pin_values[f"{edge}_range"] = (low / load, high / load)
        written[pin] = pin_values
    return written


def _metastability(cell, kind, meta) -> dict[str, float]:
    """The cell's metastability attributes in ps and fF, from the SI figures."""
    def figure(attribute, *keys, positive=True):
        value = meta
        for key in keys:
            if not isinstance(value, dict) or key not in value:
                raise LibertyError(f"cell {cell}: {attribute} has no figure ({'/'.join(keys)} is missing)")
            value = value[key]
        if not _is_number(value):
            raise LibertyError(f"cell {cell}: {attribute} is {value!r}, not a finite number")
        if positive and value <= 0:
            raise LibertyError(f"cell {cell}: {attribute} is {value!r}, not above zero")
        return float(value)

    if not isinstance(meta, dict):
        raise LibertyError(f"cell {cell}: metastability is missing")
    quick = meta.get("quick_look")
    if quick not in EDGES:
        raise LibertyError(f"cell {cell}: quick_look is {quick!r}, not one of {', '.join(EDGES)}")
    for key in ("tau", "t0"):
        chosen = figure(f"metastability_{key}_ps", key)
        edge = figure(f"metastability_{key}_{quick}_ps", "edges", quick, key)
        if chosen != edge:
            raise LibertyError(f"cell {cell}: the quick-look {key} {chosen!r} s is not the {quick} edge's "
                               f"{edge!r} s")

    written = {}
    written["metastability_tau_ps"] = figure("metastability_tau_ps", "tau") / PICOSECOND
    written["metastability_t0_ps"] = figure("metastability_t0_ps", "t0") / PICOSECOND
    written["metastability_tau_rise_ps"] = figure("metastability_tau_rise_ps", "edges", "rise", "tau") / PICOSECOND
    written["metastability_t0_rise_ps"] = figure("metastability_t0_rise_ps", "edges", "rise", "t0") / PICOSECOND
    written["metastability_tau_fall_ps"] = figure("metastability_tau_fall_ps", "edges", "fall", "tau") / PICOSECOND
    written["metastability_t0_fall_ps"] = figure("metastability_t0_fall_ps", "edges", "fall", "t0") / PICOSECOND

    if kind == "flip-flop":
        for edge in EDGES:
            tau_s, k = f"metastability_tau_slave_{edge}_ps", f"metastability_k_{edge}"
            t_high, growth = f"metastability_t_high_{edge}_ps", f"metastability_k_growth_{edge}"
            written[tau_s] = figure(tau_s, "slave", edge, "tau_s") / PICOSECOND
            written[k] = figure(k, "slave", edge, "k")
            written[t_high] = figure(t_high, "slave", edge, "t_high") / PICOSECOND
            written[growth] = figure(growth, "slave", edge, "k_growth", positive=False)
    elif meta.get("slave") is not None:
        raise LibertyError(f"cell {cell}: a latch has no slave loop, but slave figures were given")

    written["metastability_reference_load_ff"] = (
        figure("metastability_reference_load_ff", "reference_load") / FEMTOFARAD)
    written["metastability_reference_slew_ps"] = (
        figure("metastability_reference_slew_ps", "reference_slew") / PICOSECOND)
    return written


def _cell_lines(entry, pins, area, header) -> list[str]:
    cell = entry["cell"]
    kind = netlist.CELLS[cell].kind
    group, functions = STATE_GROUPS[cell]
    time = header["time_unit_s"]
    load = header["capacitive_load_unit_f"]

    metastability = _metastability(cell, kind, entry.get("metastability"))
    capacitance = _capacitance(cell, entry, pins, header)
    timing, slews, loads = _timing_groups(cell, entry, pins, header)

    power = _power(cell, entry.get("power"), pins, header)
    lines = [f"  cell ({cell}) {{", f"    area : {_format(area)};"]
    lines += [f"    {name} : {_format(value)};" for name, value in metastability.items()]
    lines += _leakage_lines(power)
    for rail, kind_of_rail in ((POWER, "primary_power"), (GROUND, "primary_ground")):
        lines += [f"    pg_pin ({rail}) {{", f"      pg_type : {kind_of_rail};",
                  f"      voltage_name : {rail};", "    }"]
    lines.append(f"    {group} (IQ, IQN) {{")
    lines += [f'      {key} : "{value}";' for key, value in functions]
    lines.append("    }")

    for pin, direction in pins.items():
        where = f"cell {cell} pin {pin}"
        lines += [f"    pin ({pin}) {{", f"      direction : {direction};",
                  f"      related_power_pin : {POWER};", f"      related_ground_pin : {GROUND};"]
        if direction == "input":
            if pin == netlist.CELLS[cell].clock:
                lines.append("      clock : true;")
            figures = capacitance[pin]
            lines.append(f"      capacitance : {_format((figures['rise'] + figures['fall']) / 2)};")
            for edge in EDGES:
                low, high = figures[f"{edge}_range"]
                lines.append(f"      {edge}_capacitance : {_format(figures[edge])};")
                lines.append(f"      {edge}_capacitance_range ({_format(low)}, {_format(high)});")
            if not slews[pin]:
                raise LibertyError(f"{where}: max_transition has no figure, since no table was "
                                   f"measured at a slew on {pin}")
            lines.append(f"      max_transition : {_format(max(slews[pin]) / time)};")
        else:
            if pin not in FUNCTIONS:
                raise LibertyError(f"{where}: output {pin} has no function we know")
            lines.append(f'      function : "{FUNCTIONS[pin]}";')
            if not loads[pin]:
                raise LibertyError(f"{where}: max_capacitance has no figure, since no arc drives {pin}")
            lines.append(f"      max_capacitance : {_format(max(loads[pin]) / load)};")

        for timing_group in timing[pin]:
            lines += ["      timing () {", f'        related_pin : "{timing_group["related_pin"]}";',
                      f"        timing_type : {timing_group['timing_type']};"]
            if timing_group["timing_sense"] is not None:
                lines.append(f"        timing_sense : {timing_group['timing_sense']};")
            for name, values in timing_group["tables"]:
                lines += _table_lines(name, timing_group["template"], timing_group["index_1"],
                                      timing_group["index_2"], values, "        ")
            lines.append("      }")
        lines += _internal_power_lines(power, pin)
        lines.append("    }")
    lines.append("  }")
    return lines


# Power

def _power_templates(path, library):
    names = [_text(group.args[0]) for group in library.get_groups("power_lut_template") if group.args]
    return {name: _template(path, library, name, "power_lut_template") for name in names}


def _leakage_scale(path, text):
    try:
        return _unit_scale(path, "leakage_power_unit", text, "W")
    except KitError as error:
        raise LibertyError(str(error)) from error


def energy_unit_j(header) -> float:
    """The unit of internal_power tables: capacitive_load_unit times voltage_unit squared."""
    return header["capacitive_load_unit_f"] * header["voltage_unit_v"] ** 2


def _power_template_lines(header) -> list[str]:
    lines = []
    for name, template in header.get("power_templates", {}).items():
        lines.append(f"  power_lut_template ({name}) {{")
        for number, variable in enumerate(template["variables"], start=1):
            lines.append(f"    variable_{number} : {variable};")
        for number, index in enumerate(template["indices"], start=1):
            lines.append(f"    index_{number} ({_quoted_row(index)});")
        lines.append("  }")
    return lines


def _power_table(table, header, where):
    """One rise_power or fall_power table in library units: (template, index_1, index_2, values)."""
    template = _field(table, "template", where)
    energy = energy_unit_j(header)
    if template == "scalar":
        return template, None, None, [_figure(_field(table, "value", where), f"{where} value") / energy]
    variables = power_template(header, template)["variables"]
    scales = [header[VARIABLE_SCALES[variable]] for variable in variables if variable in VARIABLE_SCALES]
    if len(scales) != len(variables):
        raise LibertyError(f"{where}: power_lut_template ({template}) varies {', '.join(variables)}, "
                           "not only slews and loads")
    index_1 = _index(_field(table, "index_1", where), f"{where} index_1")
    index_2 = None
    if len(variables) == 2:
        index_2 = _index(_field(table, "index_2", where), f"{where} index_2")
    elif table.get("index_2") is not None:
        raise LibertyError(f"{where}: power_lut_template ({template}) has one variable, but the table two indices")
    values = _table(_field(table, "values", where), len(index_1), None if index_2 is None else len(index_2), where)
    if index_2 is None:
        values = [value / energy for value in values]
    else:
        values = [[value / energy for value in row] for row in values]
        index_2 = [value / scales[1] for value in index_2]
    return template, [value / scales[0] for value in index_1], index_2, values


def _power(cell, power, pins, header):
    """The cell's leakage and internal power in library units, or None where the input has none."""
    if power is None:
        return None
    where = f"cell {cell} power"
    unit = header.get("leakage_power_unit_w")
    if not unit:
        raise LibertyError(f"{header.get('source')}: the header has no leakage_power_unit")
    states = _field(power, "leakage", where)
    if not isinstance(states, list) or not states:
        raise LibertyError(f"{where}: no leakage state")
    leakage = []
    for number, state in enumerate(states):
        when = _field(state, "when", f"{where} leakage state {number}")
        value = _figure(_field(state, "power", f"{where} leakage state {number}"), f"{where} leakage {when}")
        if not isinstance(when, str) or not when.strip() or '"' in when:
            raise LibertyError(f"{where}: leakage state {number} has the when string {when!r}")
        if value <= 0:
            raise LibertyError(f"{where}: leakage {when} is {value!r} W, not above zero")
        leakage.append((when, value / unit))
    mean = _figure(_field(power, "cell_leakage_power", where), f"{where} cell_leakage_power")
    expected = sum(value for _, value in leakage) / len(leakage) * unit
    if not math.isclose(mean, expected, rel_tol=1e-9):
        raise LibertyError(f"{where}: cell_leakage_power {mean!r} W is not the mean of its states, {expected!r} W")

    groups = {pin: [] for pin in pins}
    given = _field(power, "internal_power", where)
    if not isinstance(given, dict):
        raise LibertyError(f"{where}: internal_power is not a table of pins")
    for pin, entries in given.items():
        if pin not in pins:
            raise LibertyError(f"{where}: internal power given for {pin}, which is not a pin of the cell")
        for number, entry in enumerate(entries):
            place = f"{where} pin {pin} internal_power group {number}"
            related, when = entry.get("related_pin"), entry.get("when")
            if pins[pin] == "output" and pins.get(related) != "input":
                raise LibertyError(f"{place}: related_pin {related!r} is not an input of the cell")
            if pins[pin] == "input" and related is not None:
                raise LibertyError(f"{place}: an input's internal power has no related_pin")
            if when is not None and (not isinstance(when, str) or not when.strip() or '"' in when):
                raise LibertyError(f"{place}: when {when!r} cannot be written")
            tables = [(f"{edge}_power", _power_table(_field(entry, edge, place), header, f"{place} {edge}_power"))
                      for edge in EDGES]
            groups[pin].append({"related_pin": related, "when": when, "tables": tables})
    return {"leakage": leakage, "cell": mean / unit, "groups": groups}


def _leakage_lines(power) -> list[str]:
    if power is None:
        return []
    lines = [f"    cell_leakage_power : {_format(power['cell'])};"]
    for when, value in power["leakage"]:
        lines += ["    leakage_power () {", f"      value : {_format(value)};", f'      when : "{when}";', "    }"]
    return lines


def _internal_power_lines(power, pin) -> list[str]:
    if power is None:
        return []
    lines = []
    for group in power["groups"][pin]:
        lines.append("      internal_power () {")
        if group["related_pin"] is not None:
            lines.append(f'        related_pin : "{group["related_pin"]}";')
        if group["when"] is not None:
            lines.append(f'        when : "{group["when"]}";')
        for name, (template, index_1, index_2, values) in group["tables"]:
            if template == "scalar":
                lines += [f"        {name} (scalar) {{", f"          values ({_quoted_row(values)});", "        }"]
            else:
                lines += _table_lines(name, template, index_1, index_2, values, "        ")
        lines.append("      }")
    return lines


def write(path, corner, header, cells, first_line, kit=KIT, pdk_root=None) -> Path:
    """One library balancepoint_<corner> of the given cells, each as the writer's input in SI."""
    if not isinstance(first_line, str) or "\n" in first_line or "*/" in first_line or not first_line.strip():
        raise LibertyError(f"the first line {first_line!r} cannot be written as one comment line")
    if header.get("corner") != corner:
        raise LibertyError(f"the header is that of corner {header.get('corner')}, not {corner}")
    if not _IDENTIFIER.fullmatch(corner):
        raise LibertyError(f"corner {corner!r} cannot name a library")
    if not cells:
        raise LibertyError(f"no cell to write at {corner}")

    files = kit_files(kit, pdk_root)
    verilog = kit_root(kit, pdk_root) / VERILOG
    names = []
    body = []
    for entry in cells:
        cell = _field(entry, "cell", "a cell of the library")
        if cell not in STATE_GROUPS or cell not in netlist.CELLS:
            raise LibertyError(f"cell {cell} is not one we describe ({', '.join(STATE_GROUPS)})")
        if cell in names:
            raise LibertyError(f"cell {cell} is given twice")
        names.append(cell)
        kind = netlist.CELLS[cell].kind
        if entry.get("kind") != kind:
            raise LibertyError(f"cell {cell} is a {kind}, but its input says {entry.get('kind')!r}")
        if GROUP_KINDS[STATE_GROUPS[cell][0]] != kind:
            raise LibertyError(f"cell {cell} is a {kind}, but is described with a {STATE_GROUPS[cell][0]} group")
        pins = cell_pins(cell, files.spice, verilog)
        body += _cell_lines(entry, pins, lef_area(cell, kit, pdk_root), header)

    flip_flops = any(netlist.CELLS[cell].kind == "flip-flop" for cell in names)
    defines = MASTER_ATTRIBUTES + (SLAVE_ATTRIBUTES if flip_flops else ()) + REFERENCE_ATTRIBUTES

    lines = [f"/* {first_line} */"]
    if header.get("note"):
        lines.append(f"/* {header['note']} */")
    lines += _library_lines(corner, header, defines) + body + ["}"]

    # The library is whole or absent, so a reader never meets half of one.
    path = Path(path)
    partial = path.with_name(path.name + ".partial")
    partial.write_text("\n".join(lines) + "\n", encoding="utf-8")
    os.replace(partial, path)
    return path


# Reading back

def read_metastability(path, cell) -> dict:
    """The cell's metastability attributes as a user's tool reads them, in seconds and farads."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot be read ({error})") from error
    try:
        library = parse_liberty(text)
    except LibertyParserError as error:
        raise LibertyError(f"{path}: does not parse as Liberty ({error})") from error

    groups = library.get_groups("cell", cell)
    if len(groups) != 1:
        raise LibertyError(f"{path}: {len(groups)} cells named {cell}, not one")
    group = groups[0]
    flip_flop = bool(group.get_groups("ff"))
    if flip_flop:
        names = METASTABILITY_ATTRIBUTES
    elif group.get_groups("latch"):
        names = MASTER_ATTRIBUTES + REFERENCE_ATTRIBUTES
    else:
        raise LibertyError(f"{path}: cell {cell} has neither an ff nor a latch group")

    declared = {define.attribute_name for define in library.defines}
    read = {}
    for name in names:
        if name not in declared:
            raise LibertyError(f"{path}: {name} of cell {cell} is not declared by define()")
        read[name] = _header_number(path, group, name, f"cell {cell}")

    def si(name, scale):
        return _scaled(read[name], scale)

    figures = {
        "tau": si("metastability_tau_ps", PICOSECOND),
        "t0": si("metastability_t0_ps", PICOSECOND),
        "edges": {edge: {"tau": si(f"metastability_tau_{edge}_ps", PICOSECOND),
                         "t0": si(f"metastability_t0_{edge}_ps", PICOSECOND)} for edge in EDGES},
        "slave": None,
        "reference_load": si("metastability_reference_load_ff", FEMTOFARAD),
        "reference_slew": si("metastability_reference_slew_ps", PICOSECOND),
    }
    if flip_flop:
        figures["slave"] = {
            edge: {"tau_s": si(f"metastability_tau_slave_{edge}_ps", PICOSECOND),
                   "k": read[f"metastability_k_{edge}"],
                   "t_high": si(f"metastability_t_high_{edge}_ps", PICOSECOND),
                   "k_growth": read[f"metastability_k_growth_{edge}"]}
            for edge in EDGES
        }
    return figures
