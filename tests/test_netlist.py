import csv
import os
import re
from pathlib import Path

import pytest

from balancepoint.netlist import (
    CELLS,
    CellSpec,
    NetlistError,
    master_devices,
    parse_subckt_text,
    read_subckt,
    spice_number,
    trace_storage_nodes,
    write_probe_copy,
)

CASES = Path(__file__).parent / "cases"
KIT_NETLIST = (
    Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
)


def rows(name):
    with open(CASES / name, newline="") as handle:
        return list(csv.DictReader(handle))


STORAGE = {row["cell"]: row for row in rows("storage_nodes.csv")}
MASTER = {}
for row in rows("master_devices.csv"):
    MASTER.setdefault(row["cell"], []).append(row["device"])

N = "sg13_lv_nmos w=740n l=130n"
P = "sg13_lv_pmos w=1u l=130n"

# Transparent-high latch. The input gate feeds s, sb is its inverse, and a
# clocked inverter closes the loop while G is low.
LATCH_BODY = f"""\
XP0 gb G VDD VDD {P}
XN0 gb G VSS VSS {N}
XN1 s G D VSS {N}
XP1 s gb D VDD {P}
XP2 sb s VDD VDD {P}
XN2 sb s VSS VSS {N}
XP3 f1 sb VDD VDD {P}
XP4 s G f1 VDD {P}
XN4 s gb f2 VSS {N}
XN3 f2 sb VSS VSS {N}
XP5 Q sb VDD VDD {P}
XN5 Q sb VSS VSS {N}
"""
LATCH = f"* toy latch\n.subckt toy_latch Q D G VDD VSS\n{LATCH_BODY}.ends\n"
LATCH_SPEC = CellSpec("toy_latch", "latch", "G", 0, {}, "D", ("Q",))


def rename(text, nets):
    """Rename nets by whole words, and devices by a suffix so that copies can share a cell."""
    lines = []
    for line in text.splitlines():
        name, *rest = line.split()
        lines.append(" ".join([name + "_copy", *(nets.get(word, word) for word in rest)]))
    return "\n".join(lines) + "\n"


def kit_lines(cell):
    """Raw lines of a kit cell from its .subckt line up to its .ends."""
    lines = KIT_NETLIST.read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", cell])
    end = next(i for i in range(start, len(lines)) if lines[i].strip() == ".ends")
    return lines[start:end + 1]


def write(tmp_path, text, name="cell.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


# Kit cells

def test_tables_cover_the_cells():
    assert set(STORAGE) == set(CELLS)
    assert set(MASTER) == set(CELLS)


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_cell_spec_matches_table(cell):
    row, spec = STORAGE[cell], CELLS[cell]
    held = dict(item.split("=") for item in row["held"].split())
    assert spec.name == cell
    assert spec.kind == row["kind"]
    assert spec.clock == row["clock"]
    assert spec.closed == int(row["closed"])
    assert spec.held == {pin: int(level) for pin, level in held.items()}
    assert spec.outputs == tuple(row["outputs"].split())
    assert row["capturing_edge"] == ("rising" if spec.closed else "falling")


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_storage_nodes(cell):
    subckt = read_subckt(KIT_NETLIST, cell)
    expected = (STORAGE[cell]["node_a"], STORAGE[cell]["node_b"])
    assert trace_storage_nodes(subckt, CELLS[cell]) == expected


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_master_devices(cell):
    subckt = read_subckt(KIT_NETLIST, cell)
    nodes = trace_storage_nodes(subckt, CELLS[cell])
    assert master_devices(subckt, CELLS[cell], nodes) == sorted(MASTER[cell])


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_probe_copy(cell, tmp_path):
    subckt = read_subckt(KIT_NETLIST, cell)
    nodes = trace_storage_nodes(subckt, CELLS[cell])
    path = tmp_path / f"{cell}_probe.spice"

    name = write_probe_copy(subckt, nodes, path)

    assert name == f"{cell}_probe"
    probe = read_subckt(path, name)
    assert probe.ports == subckt.ports + list(nodes)
    source = kit_lines(cell)
    written = path.read_text().splitlines()
    start = written.index(" ".join([".subckt", name, *subckt.ports, *nodes]))
    assert written[start + 1:] == source[1:]


def test_device_fields():
    device = read_subckt(KIT_NETLIST, "sg13g2_dfrbp_1").device("XP8")
    assert (device.drain, device.gate, device.source, device.bulk) == ("net4", "net6", "VDD", "VDD")
    assert device.model == "sg13_lv_pmos" and device.kind == "p"
    assert device.params["w"] == "1.000u" and device.params["ad"] == "3.4e-13"
    assert device.width == pytest.approx(1e-6)
    assert device.length == pytest.approx(130e-9)
    assert device.line in kit_lines("sg13g2_dfrbp_1")


def test_missing_device_is_named():
    subckt = read_subckt(KIT_NETLIST, "sg13g2_dfrbp_1")
    with pytest.raises(NetlistError, match="XN99"):
        subckt.device("XN99")


# Toy circuits

def test_toy_latch():
    subckt = parse_subckt_text(LATCH, "toy_latch")
    nodes = trace_storage_nodes(subckt, LATCH_SPEC)
    assert nodes == ("s", "sb")
    assert master_devices(subckt, LATCH_SPEC, nodes) == ["XN2", "XN3", "XN4", "XP2", "XP3", "XP4"]


def test_order_follows_the_input_switch_not_the_names():
    renamed = f".subckt toy_latch Q D G VDD VSS\n{rename(LATCH_BODY, {'s': 'zz'})}.ends\n"
    nodes = trace_storage_nodes(parse_subckt_text(renamed, "toy_latch"), LATCH_SPEC)
    assert nodes == ("zz", "sb")


def test_keywords_and_nets_ignore_case(tmp_path):
    text = LATCH.replace(".subckt", ".SUBCKT").replace(".ends", ".ENDS").replace("XN2 sb s VSS", "XN2 SB s vss")
    subckt = read_subckt(write(tmp_path, text), "TOY_LATCH")
    assert subckt.name == "toy_latch"
    assert trace_storage_nodes(subckt, LATCH_SPEC) == ("s", "sb")


def test_continuation_line_is_kept(tmp_path):
    text = LATCH.replace("XP2 sb s VDD VDD sg13_lv_pmos w=1u l=130n", "XP2 sb s VDD VDD sg13_lv_pmos\n+ w=1u l=130n")
    subckt = read_subckt(write(tmp_path, text), "toy_latch")
    device = subckt.device("XP2")
    assert device.line == "XP2 sb s VDD VDD sg13_lv_pmos\n+ w=1u l=130n"
    assert device.width == pytest.approx(1e-6)

    write_probe_copy(subckt, ("s", "sb"), tmp_path / "probe.spice")
    assert "XP2 sb s VDD VDD sg13_lv_pmos\n+ w=1u l=130n\n" in (tmp_path / "probe.spice").read_text()


def test_no_loop_names_the_cell():
    chain = f""".subckt toy_chain Y D CLK VDD VSS
XP0 n1 D VDD VDD {P}
XN0 n1 D VSS VSS {N}
XP1 Y n1 VDD VDD {P}
XN1 Y n1 VSS VSS {N}
.ends
"""
    spec = CellSpec("toy_chain", "latch", "CLK", 0, {}, "D", ("Y",))
    with pytest.raises(NetlistError, match="toy_chain.*no cross-coupled pair"):
        trace_storage_nodes(parse_subckt_text(chain, "toy_chain"), spec)


def test_two_loops_fail():
    second = rename(LATCH_BODY, {"s": "t", "sb": "tb", "gb": "hb", "f1": "g1", "f2": "g2", "Q": "R"})
    text = f".subckt toy_latch Q R D G VDD VSS\n{LATCH_BODY}{second}.ends\n"
    spec = CellSpec("toy_latch", "latch", "G", 0, {}, "D", ("Q", "R"))
    with pytest.raises(NetlistError, match="toy_latch: 2 cross-coupled pairs"):
        trace_storage_nodes(parse_subckt_text(text, "toy_latch"), spec)


def test_order_needs_exactly_one_fed_node():
    both = LATCH.replace(".ends", f"XN6 sb G D VSS {N}\nXP6 sb gb D VDD {P}\n.ends")
    with pytest.raises(NetlistError, match="toy_latch: cannot order.*2 of them"):
        trace_storage_nodes(parse_subckt_text(both, "toy_latch"), LATCH_SPEC)

    neither = LATCH.replace("XN1 s G D", "XN1 x G D").replace("XP1 s gb D", "XP1 x gb D")
    with pytest.raises(NetlistError, match="toy_latch: cannot order.*0 of them"):
        trace_storage_nodes(parse_subckt_text(neither, "toy_latch"), LATCH_SPEC)


def test_spec_pin_missing_from_cell():
    spec = CellSpec("toy_latch", "latch", "GATE", 0, {}, "D", ("Q",))
    with pytest.raises(NetlistError, match="toy_latch: no port GATE"):
        trace_storage_nodes(parse_subckt_text(LATCH, "toy_latch"), spec)


def test_master_devices_rejects_unknown_nodes():
    subckt = parse_subckt_text(LATCH, "toy_latch")
    with pytest.raises(NetlistError, match="toy_latch"):
        master_devices(subckt, LATCH_SPEC, ("s", "nowhere"))
    with pytest.raises(NetlistError, match="toy_latch"):
        master_devices(subckt, LATCH_SPEC, ("s", "s"))


def test_probe_copy_rejects_bad_nodes(tmp_path):
    subckt = parse_subckt_text(LATCH, "toy_latch")
    for nodes, message in ((("s", "Q"), "Q is already a port"), (("s", "nowhere"), "no net nowhere"),
                           (("s", "s"), "two distinct nodes")):
        with pytest.raises(NetlistError, match=message):
            write_probe_copy(subckt, nodes, tmp_path / "probe.spice")
    assert not (tmp_path / "probe.spice").exists()


# Bad input

def test_missing_cell_names_cell_and_file():
    with pytest.raises(NetlistError, match=f"{re.escape(str(KIT_NETLIST))}.*nocell"):
        read_subckt(KIT_NETLIST, "nocell")


def test_missing_file_is_named(tmp_path):
    with pytest.raises(NetlistError, match="absent.spice"):
        read_subckt(tmp_path / "absent.spice", "toy_latch")


# Line 7 of LATCH is XP2, the fifth device.
GARBLED = {
    "missing field": ("XP2 sb s VDD VDD", "XP2 sb s VDD", "has 5 fields"),
    "extra field": ("XP2 sb s VDD VDD", "XP2 sb s VDD VDD VDD", "has 7 fields"),
    "unknown model": ("XP2 sb s VDD VDD sg13_lv_pmos", "XP2 sb s VDD VDD nomos", "unknown model nomos"),
    "unparsable width": ("XP2 sb s VDD VDD sg13_lv_pmos w=1u", "XP2 sb s VDD VDD sg13_lv_pmos w=1.0.0u", "width"),
    "zero width": ("XP2 sb s VDD VDD sg13_lv_pmos w=1u", "XP2 sb s VDD VDD sg13_lv_pmos w=0", "width of 0"),
    "missing length": ("XP2 sb s VDD VDD sg13_lv_pmos w=1u l=130n", "XP2 sb s VDD VDD sg13_lv_pmos w=1u", "length"),
    "empty parameter": ("XP2 sb s VDD VDD sg13_lv_pmos w=1u", "XP2 sb s VDD VDD sg13_lv_pmos w=1u ng=", "ng="),
    "spaced parameter": ("XP2 sb s VDD VDD sg13_lv_pmos w=1u", "XP2 sb s VDD VDD sg13_lv_pmos w = 1u", "has 8 fields"),
    "repeated parameter": ("l=130n\nXN2", "l=130n W=2u\nXN2", "sets W twice"),
    "other element": ("XP2 sb s VDD VDD sg13_lv_pmos w=1u l=130n", "R2 sb s 1k", "expected a MOS device"),
    "bare MOS card": ("XP2 sb s VDD VDD", "MP2 sb s VDD VDD", "expected a MOS device"),
    "repeated device": ("XN2 sb s VSS", "XP2 sb s VSS", "XP2 appears twice"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_device_names_file_and_line(case, tmp_path):
    old, new, message = GARBLED[case]
    assert old in LATCH
    path = write(tmp_path, LATCH.replace(old, new, 1))
    line = 7 if case != "repeated device" else 8
    with pytest.raises(NetlistError, match=f"{re.escape(str(path))}, line {line}: cell toy_latch.*{message}"):
        read_subckt(path, "toy_latch")


def test_no_ends_at_end_of_file(tmp_path):
    path = write(tmp_path, LATCH.replace(".ends\n", ""))
    with pytest.raises(NetlistError, match=f"{re.escape(str(path))}, line 2: cell toy_latch has no .ends"):
        read_subckt(path, "toy_latch")


def test_no_ends_before_next_subckt(tmp_path):
    path = write(tmp_path, LATCH.replace(".ends\n", ".subckt other A VDD VSS\n.ends\n"))
    with pytest.raises(NetlistError, match=f"{re.escape(str(path))}, line 2: cell toy_latch has no .ends"):
        read_subckt(path, "toy_latch")


def test_wrong_ends_name(tmp_path):
    path = write(tmp_path, LATCH.replace(".ends", ".ends other"))
    with pytest.raises(NetlistError, match=f"{re.escape(str(path))}, line 15: cell toy_latch is closed by .ends other"):
        read_subckt(path, "toy_latch")


def test_cell_defined_twice(tmp_path):
    path = write(tmp_path, LATCH + LATCH)
    with pytest.raises(NetlistError, match=f"{re.escape(str(path))}: cell toy_latch is defined more than once"):
        read_subckt(path, "toy_latch")


def test_stray_continuation(tmp_path):
    path = write(tmp_path, "+ w=1u\n" + LATCH)
    with pytest.raises(NetlistError, match=f"{re.escape(str(path))}, line 1: continuation"):
        read_subckt(path, "toy_latch")


@pytest.mark.parametrize(
    "text, value",
    [("130n", 130e-9), ("1.000u", 1e-6), ("2MEG", 2e6), ("1e-6", 1e-6), ("3.4e-13", 3.4e-13), ("1mil", 25.4e-6)],
)
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u1", "1.0.0n", "1e", "1x", "n"])
def test_spice_number_rejects(text):
    with pytest.raises(ValueError):
        spice_number(text)


# Unreadable netlists and wrong held levels (cases 6 and 7 of the repairs review)

def test_non_utf8_netlist_is_named(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_bytes(b".subckt sg13g2_dfrbp_1 D\n\xff\n.ends\n")
    with pytest.raises(NetlistError, match=re.escape(f"{path}: cannot read netlist for cell sg13g2_dfrbp_1")):
        read_subckt(path, "sg13g2_dfrbp_1")


@pytest.mark.parametrize("cell, forced", [
    ("sg13g2_dfrbp_1", "net4 at 0 and net6 at 1"),
    ("sg13g2_sdfrbp_1", "net4 at 0 and net6 at 1"),
    ("sg13g2_dllrq_1", "qint at 0 and qint_b at 1"),
])
def test_reset_held_active_forces_the_loop(cell, forced):
    spec = CELLS[cell]
    wrong = CellSpec(spec.name, spec.kind, spec.clock, spec.closed, {**spec.held, "RESET_B": 0},
                     spec.data, spec.outputs)
    subckt = read_subckt(KIT_NETLIST, cell)
    with pytest.raises(NetlistError, match=re.escape(f"the loop is forced ({forced})")):
        trace_storage_nodes(subckt, wrong)
    # the table's own level still traces the pair
    assert trace_storage_nodes(subckt, spec) == (STORAGE[cell]["node_a"], STORAGE[cell]["node_b"])
