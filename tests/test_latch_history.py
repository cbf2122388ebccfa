from pathlib import Path

import pytest
from test_constraint_rows import committed_table

from balancepoint import characterise, constraints, devices, spice

ROOT = Path(__file__).resolve().parents[1]
DECK = Path(__file__).resolve().parent / "cases" / "latch_history" / "hold.sp"

# A latch's hold at the first point of its table (18.6 ps on D and on the gate, 1 fF on Q), timed
# directly on the kit's netlist in a deck of its own: the gate open, D brought to its kept level by
# a 50 ps edge 0.8 ns before the closing edge, then moved the offset after it. The hold is the
# earliest offset at which Q stays within 10% of VDD of its kept level. Each committed table must
# hold 5% or 2 ps there: (corner, cell, timing_type, table).
ROWS = [
    ("tt", "sg13g2_dllrq_1", "hold_rising", "rise_constraint"),
    ("tt", "sg13g2_dllrq_1", "hold_rising", "fall_constraint"),
    ("tt", "sg13g2_dlhq_1", "hold_falling", "rise_constraint"),
    ("tt", "sg13g2_dlhq_1", "hold_falling", "fall_constraint"),
    ("ss", "sg13g2_dllrq_1", "hold_rising", "rise_constraint"),
    ("ss", "sg13g2_dlhq_1", "hold_falling", "fall_constraint"),
    ("ff", "sg13g2_dllrq_1", "hold_rising", "rise_constraint"),
    ("ff", "sg13g2_dlhq_1", "hold_falling", "fall_constraint"),
]

SLEW = 18.6e-12
D_EDGE = 50e-12
D_LEAD = 0.8e-9
CLOSE = 1.0e-9
SETTLE = 1.5e-9
MAX_STEP = 2e-12
BRACKET = 15e-12
HALVINGS = 8


def _wave(points, vdd):
    return "PWL(" + " ".join(f"{when!r} {level * vdd!r}" for when, level in points) + ")"


def hold_sources(context, kept, new, offset, vdd):
    """Each input's source: the gate open until it closes at CLOSE, D at the other level until its
    edge D_LEAD before that, then at the kept level until it moves the offset after the closing
    edge, every other input at its held level."""
    spec = context.spec
    ramp = constraints.ramp(SLEW)
    closed, opened = spec.closed, 1 - spec.closed
    moved = CLOSE + offset
    waves = {
        spec.clock: [(0.0, opened), (CLOSE - ramp / 2, opened), (CLOSE + ramp / 2, closed)],
        spec.data: [(0.0, 1 - kept), (CLOSE - D_LEAD - D_EDGE / 2, 1 - kept), (CLOSE - D_LEAD + D_EDGE / 2, kept),
                    (moved - ramp / 2, kept), (moved + ramp / 2, new)],
    }
    lines = []
    for pin in constraints._inputs(context):
        if pin in waves:
            lines.append(f"V_{pin} {pin} 0 {_wave(waves[pin], vdd)}")
        else:
            lines.append(f"V_{pin} {pin} 0 {spec.held[pin] * vdd!r}")
    return "\n".join(lines)


def excursion(context, setting, kept, new, offset, folder):
    """Q's largest distance from its kept level, in volts, from the start of D's move on."""
    vdd = setting.vdd
    window = CLOSE + offset - constraints.ramp(SLEW) / 2
    fields = {"title": f"direct hold {context.spec.name} {setting.corner} {1e12 * offset:.4f} ps",
              "header": setting.header, "netlist": Path(context.subckt.source).resolve(), "vdd": vdd,
              "sources": hold_sources(context, kept, new, offset, vdd),
              "connections": constraints._connections(context), "subckt": context.subckt.name,
              "loads": constraints._loads(context), "output": context.spec.outputs[0], "step": "1e-12",
              "stop": repr(CLOSE + SETTLE), "max_step": repr(MAX_STEP), "window": repr(window)}
    deck = spice.Deck("direct_hold", str(DECK), fields, measures=("q_high", "q_low"), nominal_seconds=5.0)
    values = spice.run(deck, folder, setting.kit).values
    return max(values["q_high"] - kept * vdd, kept * vdd - values["q_low"])


def direct_hold(context, setting, kept, new, written, folder):
    """The earliest offset at which Q stays within 10% of VDD, bisected from the written value."""
    limit = constraints.LIMIT * setting.vdd
    low, high = written - BRACKET, written + BRACKET
    runs = 0

    def passes(offset):
        nonlocal runs
        runs += 1
        return excursion(context, setting, kept, new, offset, Path(folder) / f"run_{runs}") <= limit

    assert not passes(low), f"D moved {1e12 * low:.2f} ps after the closing edge does not upset Q"
    assert passes(high), f"D moved {1e12 * high:.2f} ps after the closing edge still upsets Q"
    for _ in range(HALVINGS):
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


@pytest.mark.slow
@pytest.mark.parametrize("corner, cell, timing_type, table", ROWS,
                         ids=[f"{row[1]}-{row[3]}-{row[0]}" for row in ROWS])
def test_committed_latch_hold_holds_after_a_d_edge(tmp_path, corner, cell, timing_type, table):
    setting = devices.Setting.from_kit(corner)
    context = devices.CellContext.build(cell, characterise.kit_source(cell), tmp_path / "netlist")
    found = committed_table(corner, cell, "D", timing_type, table)
    if found is None:
        name = f"liberty:constraint_between:{cell}/{corner}/{context.spec.clock}-D/{timing_type}/{table} "
        assert name in (ROOT / "signoff" / "pending").read_text(), "a table left out is listed with its error"
        return
    index_1, index_2, values = found
    assert (index_1[0], index_2[0]) == pytest.approx((SLEW, SLEW), rel=1e-3)
    written = values[0][0]
    new = 1 if table == "rise_constraint" else 0
    measured = direct_hold(context, setting, 1 - new, new, written, tmp_path / "runs")
    bound = max(0.05 * abs(measured), 2e-12)
    assert abs(written - measured) <= bound, (
        f"written {1e12 * written:.2f} ps, direct run {1e12 * measured:.2f} ps, bound {1e12 * bound:.2f} ps")
