"""Cell names and process corners of the installed IHP SG13G2 kit."""

import copy
import functools
import os
import re
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString

KIT = "ihp-sg13g2"

CORNERS = ("tt", "ss", "ff", "sf", "fs")

# Liberty files the kit ships per corner
LIBERTY_STEMS = {
    "tt": "sg13g2_stdcell_typ_1p20V_25C",
    "ss": "sg13g2_stdcell_slow_1p08V_125C",
    "ff": "sg13g2_stdcell_fast_1p32V_m40C",
}

# The kit has no Liberty for the skewed corners, so they run at the
# supply and temperature of the typical library.
CONDITIONS_FROM = {"sf": "tt", "fs": "tt"}

_KIT_PATHS = {
    "celllist": "libs.ref/sg13g2_stdcell/doc/sg13g2_stdcell.celllist",
    "spice": "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
    "corner_lib": "libs.tech/ngspice/models/cornerMOSlv.lib",
    "spiceinit": "libs.tech/ngspice/.spiceinit",
    "liberty_dir": "libs.ref/sg13g2_stdcell/lib",
}

_IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
_CELL_GROUP = re.compile(r"^\s*cell\s*\(")
_UNIT = re.compile(r"(\d+(?:\.\d+)?)?([fpnum]?)", re.IGNORECASE)
_PREFIX_EXPONENT = {"": 0, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}

THRESHOLD_NAMES = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)
_HEADER_NUMBERS = ("nom_voltage", "nom_temperature", "slew_derate_from_library", *THRESHOLD_NAMES)


class KitError(Exception):
    pass


@dataclass(frozen=True)
class KitFiles:
    celllist: Path
    spice: Path
    corner_lib: Path
    spiceinit: Path
    liberty_dir: Path


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float
    liberty: Path | None
    kit_table: str | None


def check_pdk(environ=os.environ, kit=KIT) -> None:
    """PDK, where it is set, must name the kit we run on: a user who set it to another kit
    meant that kit, and would otherwise get ihp-sg13g2 figures under its name."""
    value = environ.get("PDK")
    if value and value != kit:
        raise KitError(f"PDK is set to {value}, but balancepoint runs only on kit {kit}; "
                       f"unset PDK or set it to {kit}")


def kit_root(kit=KIT, pdk_root=None) -> Path:
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError(f"kit {kit}: PDK_ROOT is not set")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise KitError(f"kit {kit} is not installed under {pdk_root}")
    return root


def kit_files(kit=KIT, pdk_root=None) -> KitFiles:
    root = kit_root(kit, pdk_root)
    paths = {}
    for field, relative in _KIT_PATHS.items():
        path = root / relative
        present = path.is_dir() if field == "liberty_dir" else path.is_file()
        if not present:
            raise KitError(f"kit {kit}: {path} is missing")
        paths[field] = path
    return KitFiles(**paths)


def _read_text(path) -> str:
    try:
        return Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"{path}: cannot be read ({error})") from error


def _cache_key(path) -> str:
    return str(Path(path).resolve())


# Cell listing

def read_celllist(path) -> list[str]:
    return list(_celllist(_cache_key(path)))


@functools.lru_cache(maxsize=None)
def _celllist(path) -> tuple[str, ...]:
    cells = {}
    for number, line in enumerate(_read_text(path).splitlines(), start=1):
        name = line.strip()
        if not _IDENTIFIER.fullmatch(name):
            raise KitError(f"{path}:{number}: {line!r} is not a cell name")
        if name in cells:
            raise KitError(f"{path}:{number}: cell {name} is listed again (first on line {cells[name]})")
        cells[name] = number
    if not cells:
        raise KitError(f"{path}: the cell listing is empty")
    return tuple(cells)


# SPICE netlist

@functools.lru_cache(maxsize=None)
def _subckt_names(path) -> frozenset[str]:
    names = {}
    open_subckts = []
    for number, line in enumerate(_read_text(path).splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()

        if keyword == ".subckt":
            if len(words) < 2:
                raise KitError(f"{path}:{number}: .subckt without a name")
            name = words[1].lower()
            if not open_subckts:
                if name in names:
                    raise KitError(f"{path}:{number}: subcircuit {words[1]} is defined again "
                                   f"(first on line {names[name]})")
                names[name] = number
            open_subckts.append((name, number))

        elif keyword == ".ends":
            if not open_subckts:
                raise KitError(f"{path}:{number}: .ends without an open .subckt")
            name, _ = open_subckts.pop()
            if len(words) > 1 and words[1].lower() != name:
                raise KitError(f"{path}:{number}: .ends {words[1]} closes subcircuit {name}")

    if open_subckts:
        name, number = open_subckts[-1]
        raise KitError(f"{path}:{number}: subcircuit {name} has no .ends")
    return frozenset(names)


def check_cell(cell, kit=KIT, pdk_root=None) -> None:
    files = kit_files(kit, pdk_root)
    if cell not in _celllist(_cache_key(files.celllist)):
        raise KitError(f"cell {cell} is not in the {kit} cell listing {files.celllist}")
    if cell.lower() not in _subckt_names(_cache_key(files.spice)):
        raise KitError(f"cell {cell} is in the {kit} cell listing but has no .subckt "
                       f"in the SPICE netlist {files.spice}")


# Corner library sections

@functools.lru_cache(maxsize=None)
def _library_sections(path) -> frozenset[str]:
    sections = set()
    current = None
    for number, line in enumerate(_read_text(path).splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()

        # A .lib line with a file and a section is a reference, not a definition
        if keyword == ".lib" and len(words) == 2:
            if current is not None:
                raise KitError(f"{path}:{number}: section {words[1]} opens inside section "
                               f"{current[0]} (line {current[1]})")
            current = (words[1].lower(), number)

        elif keyword == ".endl":
            if current is None:
                raise KitError(f"{path}:{number}: .endl without an open .lib section")
            if len(words) > 1 and words[1].lower() != current[0]:
                raise KitError(f"{path}:{number}: .endl {words[1]} closes section {current[0]}")
            sections.add(current[0])
            current = None

    if current is not None:
        raise KitError(f"{path}:{current[1]}: section {current[0]} has no .endl")
    return frozenset(sections)


# Liberty header

def _unit_scale(path, attribute, text, base) -> float:
    match = _UNIT.fullmatch(text[: -len(base)]) if text.lower().endswith(base.lower()) else None
    if match is None:
        raise KitError(f"{path}: {attribute} {text!r} is not a unit of {base}")
    multiplier = Decimal(match.group(1) or "1")
    return float(multiplier.scaleb(_PREFIX_EXPONENT[match.group(2).lower()]))


def _number(path, attribute, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise KitError(f"{path}: {attribute} {value} is not a number")
    return float(value)


def _text(value) -> str:
    return value.value if isinstance(value, EscapedString) else str(value)


def _single(path, group, attribute):
    values = group.get_attributes(attribute)
    if len(values) != 1:
        found = "is missing" if not values else f"appears {len(values)} times"
        raise KitError(f"{path}: {attribute} {found} in the Liberty header")
    return values[0]


def _header_text(path) -> str:
    lines = []
    try:
        with open(path, encoding="utf-8") as stream:
            for line in stream:
                if _CELL_GROUP.match(line):
                    return "".join(lines) + "}\n"
                lines.append(line)
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"{path}: cannot be read ({error})") from error
    raise KitError(f"{path}: no cell group, so the Liberty header has no end")


def read_liberty_header(path) -> dict:
    return copy.deepcopy(_liberty_header(_cache_key(path)))


@functools.lru_cache(maxsize=None)
def _liberty_header(path) -> dict:
    # Parse only the text before the first cell group. The parser takes
    # about two seconds for a whole library, and the cells are not needed here.
    try:
        library = parse_liberty(_header_text(path))
    except LibertyParserError as error:
        line = getattr(error, "line_num", None)
        where = f"{path}:{line + 1}" if line is not None else path
        raise KitError(f"{where}: Liberty header does not parse ({error})") from error
    if library.group_name != "library" or len(library.args) != 1:
        raise KitError(f"{path}: Liberty header does not open with a library group")

    header = {"library": str(library.args[0])}
    for attribute in _HEADER_NUMBERS:
        header[attribute] = _number(path, attribute, _single(path, library, attribute))

    time_unit = _text(_single(path, library, "time_unit"))
    voltage_unit = _text(_single(path, library, "voltage_unit"))
    header["time_unit"] = time_unit
    header["time_unit_s"] = _unit_scale(path, "time_unit", time_unit, "s")
    header["voltage_unit"] = voltage_unit
    header["voltage_unit_v"] = _unit_scale(path, "voltage_unit", voltage_unit, "V")

    load_unit = _single(path, library, "capacitive_load_unit")
    if not isinstance(load_unit, list) or len(load_unit) != 2:
        raise KitError(f"{path}: capacitive_load_unit {load_unit} is not (value, unit)")
    load_value = _number(path, "capacitive_load_unit", load_unit[0])
    load_name = _text(load_unit[1])
    header["capacitive_load_unit"] = (load_value, load_name)
    header["capacitive_load_unit_f"] = load_value * _unit_scale(
        path, "capacitive_load_unit", load_name, "f")

    conditions = {}
    for group in library.get_groups("operating_conditions"):
        name = str(group.args[0]) if group.args else ""
        if name in conditions:
            raise KitError(f"{path}: operating_conditions ({name}) appears twice")
        conditions[name] = {
            key: _number(path, f"operating_conditions ({name}) {key}", _single(path, group, key))
            for key in ("voltage", "temperature")
        }
    header["operating_conditions"] = conditions

    # The default operating point must agree with the nominal one, because
    # corners take their supply and temperature from the nominal values.
    default = None
    if "default_operating_conditions" in library:
        default = _text(_single(path, library, "default_operating_conditions"))
        chosen = conditions.get(default)
        if chosen is None:
            raise KitError(f"{path}: default_operating_conditions {default} "
                           f"names no operating_conditions group")
        for key in ("voltage", "temperature"):
            if chosen[key] != header[f"nom_{key}"]:
                raise KitError(f"{path}: operating_conditions ({default}) {key} "
                               f"{chosen[key]:g} differs from nom_{key} {header[f'nom_{key}']:g}")
    header["default_operating_conditions"] = default
    return header


# Corner table

def corner_table(kit=KIT, pdk_root=None) -> dict[str, Corner]:
    files = kit_files(kit, pdk_root)
    sections = _library_sections(_cache_key(files.corner_lib))
    for name in CORNERS:
        if f"mos_{name}" not in sections:
            raise KitError(f"kit {kit}: section mos_{name} is missing from {files.corner_lib}")

    table = {}
    for name in CORNERS:
        source = name if name in LIBERTY_STEMS else CONDITIONS_FROM[name]
        liberty = files.liberty_dir / f"{LIBERTY_STEMS[source]}.lib"
        if not liberty.is_file():
            raise KitError(f"kit {kit}: Liberty {liberty} for corner {source} is missing")
        header = read_liberty_header(liberty)
        own = source == name
        table[name] = Corner(
            name=name,
            section=f"mos_{name}",
            vdd=header["nom_voltage"] * header["voltage_unit_v"],
            temp=header["nom_temperature"],
            liberty=liberty if own else None,
            kit_table=header["library"] if own else None,
        )
    return table
