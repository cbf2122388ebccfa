from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from balancepoint import arcs, characterise, constraints, devices

ROOT = Path(__file__).resolve().parents[1]

# Points inside a grid cell of the kit's 4x4 index, where setup and hold bend most with the data
# slew, then points that are no midpoint of any index, then points where the flip-flops' hold bends
# with the clock slew at small data slews and where the latch's setup bends at ff and fs: (corner,
# cell, pin, timing_type, table, data slew, related slew). Each committed table must hold 5% or 2 ps
# there against a direct bisection of our own bench, started on the written value.
ROWS = [
    ("tt", "sg13g2_dfrbp_1", "D", "setup_rising", "rise_constraint", 0.2675e-9, 0.89e-9),
    ("tt", "sg13g2_dfrbp_1", "D", "hold_rising", "rise_constraint", 0.2675e-9, 0.89e-9),
    ("tt", "sg13g2_dfrbp_1", "D", "hold_rising", "fall_constraint", 0.2675e-9, 0.89e-9),
    ("tt", "sg13g2_sdfrbp_1", "D", "setup_rising", "rise_constraint", 0.2675e-9, 0.89e-9),
    ("tt", "sg13g2_dlhq_1", "D", "setup_falling", "fall_constraint", 0.2675e-9, 0.89e-9),
    ("tt", "sg13g2_dllrq_1", "D", "setup_rising", "rise_constraint", 0.2675e-9, 0.89e-9),
    ("ff", "sg13g2_dfrbp_1", "D", "hold_rising", "rise_constraint", 0.3e-9, 0.1e-9),
    ("tt", "sg13g2_dfrbp_1", "D", "setup_rising", "fall_constraint", 0.2e-9, 0.6e-9),
    ("tt", "sg13g2_dfrbp_1", "RESET_B", "recovery_rising", "rise_constraint", 0.7e-9, 0.2e-9),
    ("tt", "sg13g2_dlhq_1", "D", "setup_falling", "rise_constraint", 0.05e-9, 1.6e-9),
    ("tt", "sg13g2_sdfrbp_1", "SCE", "setup_rising", "fall_constraint", 0.4e-9, 0.3e-9),
    ("ss", "sg13g2_dfrbp_2", "D", "setup_rising", "fall_constraint", 1.0e-9, 0.1e-9),
    ("tt", "sg13g2_dfrbp_1", "D", "hold_rising", "fall_constraint", 0.05e-9, 0.17e-9),
    ("tt", "sg13g2_dfrbp_1", "D", "hold_rising", "rise_constraint", 0.05e-9, 0.17e-9),
    ("ff", "sg13g2_dfrbp_2", "D", "hold_rising", "fall_constraint", 0.26748e-9, 0.14304e-9),
    ("ff", "sg13g2_dfrbp_1", "D", "hold_rising", "fall_constraint", 0.3e-9, 0.1e-9),
    ("ff", "sg13g2_dlhq_1", "D", "setup_falling", "fall_constraint", 0.26748e-9, 0.08082e-9),
    ("fs", "sg13g2_dlhq_1", "D", "setup_falling", "fall_constraint", 2.0e-9, 2.0e-9),
]


def committed_table(corner, cell, pin, timing_type, table):
    """index_1, index_2 and values of one table of the committed library, in seconds, or None where
    the library leaves it out."""
    library = parse_liberty((ROOT / "libraries" / f"balancepoint_{corner}.lib").read_text())
    (group,) = library.get_groups("cell", cell)
    (pin_group,) = group.get_groups("pin", pin)
    for timing in pin_group.get_groups("timing"):
        if str(timing["timing_type"]) != timing_type:
            continue
        found = timing.get_groups(table)
        if not found:
            return None
        (values,) = found
        index_1 = [1e-9 * float(x) for x in values.get_array("index_1")[0]]
        index_2 = [1e-9 * float(x) for x in values.get_array("index_2")[0]]
        return index_1, index_2, [[1e-9 * float(x) for x in row] for row in values.get_array("values")]
    return None


@pytest.mark.slow
@pytest.mark.parametrize("corner, cell, pin, timing_type, table, data, related", ROWS,
                         ids=[f"{row[1]}-{row[3]}-{row[4]}-{row[0]}-{1e12 * row[5]:g}-{1e12 * row[6]:g}" for row in ROWS])
def test_committed_constraint_holds_inside_a_grid_cell(tmp_path, corner, cell, pin, timing_type, table, data,
                                                       related):
    setting = devices.Setting.from_kit(corner)
    context = devices.CellContext.build(cell, characterise.kit_source(cell), tmp_path / "netlist")
    check = next(check for check in constraints.CHECKS[cell]
                 if check.pin == pin and check.timing_type(context.spec) == timing_type)
    found = committed_table(corner, cell, pin, timing_type, table)
    if found is None:
        name = f"liberty:constraint_between:{cell}/{corner}/{check.related}-{pin}/{timing_type}/{table} "
        assert name in (ROOT / "signoff" / "pending").read_text(), "a table left out is listed with its error"
        return
    index_1, index_2, values = found
    written = arcs.bilinear(index_1, index_2, values, data, related)

    variant = dict(check.tables)[table]
    states = constraints.States(context, setting, tmp_path)
    measured = max(constraints.run_between(context, setting, bench, states.initial(bench), check.kind,
                                           [(data, related)], [written], [written], tmp_path / f"bench_{k}",
                                           "row")[0]["value"]
                   for k, bench in enumerate(constraints.benches(context.spec, check, variant)))
    bound = max(0.05 * abs(measured), 2e-12)
    assert abs(written - measured) <= bound, (
        f"written {1e12 * written:.2f} ps, direct bisection {1e12 * measured:.2f} ps, bound {1e12 * bound:.2f} ps")
