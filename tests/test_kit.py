import pytest

from balancepoint.kit import (
    CORNERS,
    KIT,
    KitError,
    check_cell,
    check_pdk,
    corner_table,
    kit_files,
    kit_root,
    read_celllist,
    read_liberty_header,
)

SEQUENTIAL_CELLS = (
    "sg13g2_dfrbp_1",
    "sg13g2_dfrbp_2",
    "sg13g2_dfrbpq_1",
    "sg13g2_sdfrbp_1",
    "sg13g2_dlhq_1",
    "sg13g2_dllrq_1",
)

FAKE_CELLS = "sg13g2_inv_1\nsg13g2_dfrbp_1\n"

FAKE_NETLIST = """\
* fake cells
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.SUBCKT SG13G2_DFRBP_1 Q Q_N CLK D RESET_B VDD VSS
+ extra
.ENDS SG13G2_DFRBP_1
"""


def corner_sections(names):
    return "".join(f".LIB {name}\n.param p_{name} = 1\n.ENDL {name}\n" for name in names)


FAKE_CORNER_LIB = corner_sections(f"mos_{name}" for name in CORNERS)


def liberty_header(name, voltage, temperature, **changes):
    attributes = {
        "time_unit": '"1ns"',
        "voltage_unit": '"1V"',
        "nom_voltage": voltage,
        "nom_temperature": temperature,
        "slew_derate_from_library": 1,
        "input_threshold_pct_rise": 50,
        "input_threshold_pct_fall": 50,
        "output_threshold_pct_rise": 50,
        "output_threshold_pct_fall": 50,
        "slew_lower_threshold_pct_rise": 20,
        "slew_lower_threshold_pct_fall": 20,
        "slew_upper_threshold_pct_rise": 80,
        "slew_upper_threshold_pct_fall": 80,
        "default_operating_conditions": name,
    }
    attributes.update(changes)
    lines = [f"library ({name}) {{", "  capacitive_load_unit (1,pf);"]
    lines += [f"  {key} : {value};" for key, value in attributes.items() if value is not None]
    lines += [
        f"  operating_conditions ({name}) {{",
        f"    voltage : {voltage};",
        f"    temperature : {temperature};",
        "  }",
        "  cell (sg13g2_inv_1) {",
        "    area : 1;",
        "  }",
        "}",
    ]
    return "\n".join(lines) + "\n"


FAKE_LIBERTY = {
    "sg13g2_stdcell_typ_1p20V_25C": liberty_header("fake_typ", 1.25, 30),
    "sg13g2_stdcell_slow_1p08V_125C": liberty_header("fake_slow", 1.1, 100),
    "sg13g2_stdcell_fast_1p32V_m40C": liberty_header("fake_fast", 1.3, -20),
}


def make_kit(pdk_root, celllist=FAKE_CELLS, netlist=FAKE_NETLIST, corner_lib=FAKE_CORNER_LIB,
             liberty=FAKE_LIBERTY, spiceinit=True):
    root = pdk_root / KIT
    files = {
        "libs.ref/sg13g2_stdcell/doc/sg13g2_stdcell.celllist": celllist,
        "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice": netlist,
        "libs.tech/ngspice/models/cornerMOSlv.lib": corner_lib,
    }
    if spiceinit:
        files["libs.tech/ngspice/.spiceinit"] = "* fake\n"
    for stem, text in liberty.items():
        files[f"libs.ref/sg13g2_stdcell/lib/{stem}.lib"] = text
    (root / "libs.ref/sg13g2_stdcell/lib").mkdir(parents=True)
    for relative, text in files.items():
        path = root / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return pdk_root


# Installed kit

def test_installed_corners():
    table = corner_table()
    assert list(table) == ["tt", "ss", "ff", "sf", "fs"]

    expected = {"tt": (1.2, 25), "ss": (1.08, 125), "ff": (1.32, -40), "sf": (1.2, 25), "fs": (1.2, 25)}
    for name, (vdd, temp) in expected.items():
        corner = table[name]
        assert corner.name == name
        assert corner.section == f"mos_{name}"
        assert corner.vdd == pytest.approx(vdd)
        assert corner.temp == pytest.approx(temp)

    for name in ("tt", "ss", "ff"):
        assert table[name].liberty.is_file()
        assert table[name].kit_table == table[name].liberty.stem
    for name in ("sf", "fs"):
        assert table[name].liberty is None
        assert table[name].kit_table is None


def test_installed_liberty_header():
    header = read_liberty_header(corner_table()["tt"].liberty)
    assert header["nom_voltage"] == pytest.approx(1.2)
    assert header["nom_temperature"] == pytest.approx(25)
    assert header["time_unit"] == "1ns"
    assert header["time_unit_s"] == pytest.approx(1e-9)
    assert header["capacitive_load_unit"] == (1.0, "pf")
    assert header["capacitive_load_unit_f"] == pytest.approx(1e-12)
    assert header["slew_lower_threshold_pct_rise"] == pytest.approx(20)
    assert header["slew_upper_threshold_pct_fall"] == pytest.approx(80)
    assert header["input_threshold_pct_rise"] == pytest.approx(50)
    assert header["output_threshold_pct_fall"] == pytest.approx(50)


def test_installed_files():
    files = kit_files()
    assert files.celllist.is_file()
    assert files.spice.is_file()
    assert files.corner_lib.is_file()
    assert files.spiceinit.is_file()
    assert files.liberty_dir.is_dir()
    assert "sg13g2_dfrbp_1" in read_celllist(files.celllist)


@pytest.mark.parametrize("cell", SEQUENTIAL_CELLS)
def test_sequential_cells_pass(cell):
    check_cell(cell)


def test_unknown_cell():
    with pytest.raises(KitError, match=r"sg13g2_nocell_1.*ihp-sg13g2 cell listing"):
        check_cell("sg13g2_nocell_1")


# Kit location

def test_missing_kit():
    for call in (kit_root, kit_files, corner_table):
        with pytest.raises(KitError, match="nokit"):
            call("nokit")
    with pytest.raises(KitError, match="nokit"):
        check_cell("sg13g2_dfrbp_1", kit="nokit")


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match=f"{KIT}.*PDK_ROOT"):
        kit_root()


def test_missing_kit_file(tmp_path):
    pdk_root = make_kit(tmp_path, spiceinit=False)
    with pytest.raises(KitError, match=rf"kit {KIT}: .*\.spiceinit is missing"):
        kit_files(pdk_root=pdk_root)


# Cells in the fake kit

def test_fake_cells_pass(tmp_path):
    pdk_root = make_kit(tmp_path)
    check_cell("sg13g2_inv_1", pdk_root=pdk_root)
    check_cell("sg13g2_dfrbp_1", pdk_root=pdk_root)


def test_cell_missing_from_netlist(tmp_path):
    pdk_root = make_kit(tmp_path, celllist=FAKE_CELLS + "sg13g2_dlhq_1\n")
    with pytest.raises(KitError, match=rf"sg13g2_dlhq_1 is in the {KIT} cell listing but has no "
                                       r"\.subckt in the SPICE netlist .*sg13g2_stdcell\.spice"):
        check_cell("sg13g2_dlhq_1", pdk_root=pdk_root)


def test_cell_missing_from_listing(tmp_path):
    pdk_root = make_kit(tmp_path, celllist="sg13g2_inv_1\n")
    with pytest.raises(KitError, match=rf"sg13g2_dfrbp_1 is not in the {KIT} cell listing"):
        check_cell("sg13g2_dfrbp_1", pdk_root=pdk_root)


@pytest.mark.parametrize("netlist, message", [
    (".subckt\n.ends\n", r":1: \.subckt without a name"),
    (FAKE_NETLIST + ".ends\n", r":7: \.ends without an open"),
    (FAKE_NETLIST + ".subckt sg13g2_dlhq_1 Q D GATE VDD VSS\n", r":7: subcircuit sg13g2_dlhq_1 has no \.ends"),
    (".subckt sg13g2_inv_1 Y A\n.ends sg13g2_inv_2\n", r":2: \.ends sg13g2_inv_2 closes subcircuit sg13g2_inv_1"),
    (FAKE_NETLIST + ".subckt sg13g2_inv_1 Y A\n.ends\n", r":7: subcircuit sg13g2_inv_1 is defined again"),
])
def test_garbled_netlist(tmp_path, netlist, message):
    pdk_root = make_kit(tmp_path, netlist=netlist)
    with pytest.raises(KitError, match=r"sg13g2_stdcell\.spice" + message):
        check_cell("sg13g2_inv_1", pdk_root=pdk_root)


# Cell listing

@pytest.mark.parametrize("text, line", [
    ("sg13g2_inv_1\nsg13g2_dfrbp_1\nsg13g2_a 21\n", 3),
    ("sg13g2_inv_1\n\nsg13g2_dfrbp_1\n", 2),
    ("sg13g2-inv_1\n", 1),
    ("sg13g2_inv_1\n9cell\n", 2),
    ("sg13g2_inv_1\nsg13g2_dfrbp_1\nsg13g2_inv_1\n", 3),
    ("\n", 1),
])
def test_garbled_listing(tmp_path, text, line):
    path = tmp_path / "cells.celllist"
    path.write_text(text)
    with pytest.raises(KitError, match=rf"cells\.celllist:{line}:"):
        read_celllist(path)


def test_empty_listing(tmp_path):
    path = tmp_path / "cells.celllist"
    path.write_text("")
    with pytest.raises(KitError, match=r"cells\.celllist: the cell listing is empty"):
        read_celllist(path)


def test_missing_listing(tmp_path):
    with pytest.raises(KitError, match=r"absent\.celllist: cannot be read"):
        read_celllist(tmp_path / "absent.celllist")


def test_listing_tolerates_surrounding_spaces(tmp_path):
    path = tmp_path / "cells.celllist"
    path.write_text("  sg13g2_inv_1 \r\nsg13g2_dfrbp_1\n")
    assert read_celllist(path) == ["sg13g2_inv_1", "sg13g2_dfrbp_1"]


# Corner table of the fake kit

def test_corners_follow_liberty_headers(tmp_path):
    table = corner_table(pdk_root=make_kit(tmp_path))
    expected = {"tt": (1.25, 30), "ss": (1.1, 100), "ff": (1.3, -20), "sf": (1.25, 30), "fs": (1.25, 30)}
    assert {name: (corner.vdd, corner.temp) for name, corner in table.items()} == expected
    assert table["ss"].kit_table == "fake_slow"
    assert table["ss"].liberty.name == "sg13g2_stdcell_slow_1p08V_125C.lib"


def test_corner_lib_without_mos_ss(tmp_path):
    names = [f"mos_{name}" for name in CORNERS if name != "ss"] + ["mos_ss_mismatch", "mos_ss_stat"]
    corner_lib = corner_sections(names) + ".LIB mos_tt_ref\n.lib cornerMOSlv.lib mos_ss\n.ENDL mos_tt_ref\n"
    pdk_root = make_kit(tmp_path, corner_lib=corner_lib)
    with pytest.raises(KitError, match=rf"kit {KIT}: section mos_ss is missing from .*cornerMOSlv\.lib"):
        corner_table(pdk_root=pdk_root)


@pytest.mark.parametrize("tail, message", [
    (".LIB mos_extra\n", r":16: section mos_extra has no \.endl"),
    (".ENDL mos_fs\n", r":16: \.endl without an open"),
    (".LIB mos_extra\n.LIB mos_more\n", r":17: section mos_more opens inside section mos_extra"),
    (".LIB mos_extra\n.ENDL mos_other\n", r":17: \.endl mos_other closes section mos_extra"),
])
def test_garbled_corner_lib(tmp_path, tail, message):
    pdk_root = make_kit(tmp_path, corner_lib=FAKE_CORNER_LIB + tail)
    with pytest.raises(KitError, match=r"cornerMOSlv\.lib" + message):
        corner_table(pdk_root=pdk_root)


def test_missing_corner_liberty(tmp_path):
    liberty = {stem: text for stem, text in FAKE_LIBERTY.items() if "fast" not in stem}
    pdk_root = make_kit(tmp_path, liberty=liberty)
    with pytest.raises(KitError, match=rf"kit {KIT}: Liberty .*sg13g2_stdcell_fast_1p32V_m40C\.lib "
                                       r"for corner ff is missing"):
        corner_table(pdk_root=pdk_root)


# Liberty header

def test_header_units(tmp_path):
    path = tmp_path / "units.lib"
    text = liberty_header("units", 1.2, 25, time_unit='"100ps"', voltage_unit='"1mV"')
    path.write_text(text.replace("(1,pf)", "(10,ff)"))
    header = read_liberty_header(path)
    assert header["time_unit_s"] == pytest.approx(1e-10)
    assert header["voltage_unit_v"] == pytest.approx(1e-3)
    assert header["capacitive_load_unit"] == (10.0, "ff")
    assert header["capacitive_load_unit_f"] == pytest.approx(1e-14)


def test_header_copy_is_own(tmp_path):
    path = tmp_path / "copy.lib"
    path.write_text(liberty_header("copy", 1.2, 25))
    read_liberty_header(path)["operating_conditions"]["copy"]["voltage"] = 0.0
    assert read_liberty_header(path)["operating_conditions"]["copy"]["voltage"] == 1.2


@pytest.mark.parametrize("changes, message", [
    ({"nom_voltage": None}, "nom_voltage is missing"),
    ({"slew_upper_threshold_pct_rise": None}, "slew_upper_threshold_pct_rise is missing"),
    ({"nom_voltage": "high"}, "nom_voltage high is not a number"),
    ({"time_unit": '"1furlong"'}, "time_unit '1furlong' is not a unit of s"),
    ({"voltage_unit": '"1A"'}, "voltage_unit '1A' is not a unit of V"),
    ({"default_operating_conditions": "other"}, "default_operating_conditions other names no operating"),
])
def test_garbled_header_attributes(tmp_path, changes, message):
    path = tmp_path / "garbled.lib"
    path.write_text(liberty_header("garbled", 1.2, 25, **changes))
    with pytest.raises(KitError, match=rf"garbled\.lib: {message}"):
        read_liberty_header(path)


@pytest.mark.parametrize("old, new", [("voltage : 1.2", "voltage : 1.21"), ("voltage : 1.2", "voltage : 1.19")])
def test_operating_conditions_disagree(tmp_path, old, new):
    path = tmp_path / "disagree.lib"
    path.write_text(liberty_header("disagree", 1.2, 25).replace(f"    {old};", f"    {new};"))
    with pytest.raises(KitError, match=r"disagree\.lib: operating_conditions \(disagree\) voltage "
                                       r"1\.\d+ differs from nom_voltage 1\.2"):
        read_liberty_header(path)


def test_header_syntax_error(tmp_path):
    path = tmp_path / "syntax.lib"
    path.write_text(liberty_header("syntax", 1.2, 25).replace("nom_voltage :", "nom_voltage"))
    line = path.read_text().splitlines().index("  nom_voltage 1.2;") + 1
    with pytest.raises(KitError, match=rf"syntax\.lib:{line}: Liberty header does not parse"):
        read_liberty_header(path)


def test_header_duplicate_attribute(tmp_path):
    path = tmp_path / "twice.lib"
    text = liberty_header("twice", 1.2, 25)
    path.write_text(text.replace("  nom_voltage : 1.2;", "  nom_voltage : 1.2;\n  nom_voltage : 1.3;"))
    with pytest.raises(KitError, match=r"twice\.lib: nom_voltage appears 2 times"):
        read_liberty_header(path)


def test_header_duplicate_operating_conditions(tmp_path):
    path = tmp_path / "conditions.lib"
    text = liberty_header("conditions", 1.2, 25)
    group = "  operating_conditions (conditions) {\n    voltage : 1.2;\n    temperature : 25;\n  }\n"
    path.write_text(text.replace(group, group + group))
    with pytest.raises(KitError, match=r"conditions\.lib: operating_conditions \(conditions\) appears twice"):
        read_liberty_header(path)


def test_header_without_cell_group(tmp_path):
    path = tmp_path / "nocell.lib"
    path.write_text("library (nocell) {\n  nom_voltage : 1.2;\n}\n")
    with pytest.raises(KitError, match=r"nocell\.lib: no cell group"):
        read_liberty_header(path)


def test_header_closed_early(tmp_path):
    path = tmp_path / "early.lib"
    text = liberty_header("early", 1.2, 25)
    path.write_text(text.replace("  nom_voltage : 1.2;", "}\n  nom_voltage : 1.2;"))
    with pytest.raises(KitError, match=r"early\.lib:\d+: Liberty header does not parse"):
        read_liberty_header(path)


def test_garbled_kit_header_fails_corner_table(tmp_path):
    liberty = dict(FAKE_LIBERTY)
    liberty["sg13g2_stdcell_typ_1p20V_25C"] = liberty_header("fake_typ", 1.25, 30, nom_temperature=None)
    pdk_root = make_kit(tmp_path, liberty=liberty)
    with pytest.raises(KitError, match=r"sg13g2_stdcell_typ_1p20V_25C\.lib: nom_temperature is missing"):
        corner_table(pdk_root=pdk_root)


# PDK in the environment (case 4 of the repairs review)

@pytest.mark.parametrize("environ", [{}, {"PDK": ""}, {"PDK": "ihp-sg13g2"}])
def test_pdk_unset_or_ours_goes_on(environ):
    check_pdk(environ)


def test_pdk_of_another_kit_is_refused():
    with pytest.raises(KitError, match="PDK is set to nokit, but balancepoint runs only on kit ihp-sg13g2"):
        check_pdk({"PDK": "nokit"})


# The name must match exactly, in case and spacing. The made-up kit nokit stands in for ours,
# so that no near-miss of a real kit name appears here.
@pytest.mark.parametrize("value", ["NOKIT", "Nokit", "nokitx", "nokit ", " nokit"])
def test_pdk_must_name_the_kit_exactly(value):
    check_pdk({"PDK": "nokit"}, kit="nokit")
    with pytest.raises(KitError, match=f"PDK is set to {value}, but balancepoint runs only on kit nokit"):
        check_pdk({"PDK": value}, kit="nokit")
