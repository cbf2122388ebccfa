import copy
import json
import os
import re
from concurrent.futures import ThreadPoolExecutor
from types import SimpleNamespace

import pytest

from balancepoint import characterise, devices, kit, netlist, report
from balancepoint.spice import SpiceError

FLIPFLOP = "sg13g2_dfrbp_1"
LATCH = "sg13g2_dlhq_1"


# Bound checks

@pytest.mark.parametrize("value", [1.0199, 0.9801])
def test_check_pct_inside(value):
    error = characterise.check_pct("gm of XN8", value, 1.0, 2.0, "cell at tt")
    assert error == pytest.approx(100 * (value - 1.0))


@pytest.mark.parametrize("value", [1.0201, 0.9799])
def test_check_pct_past(value):
    with pytest.raises(SpiceError, match="cell at tt: gm of XN8 .* over 2.0%"):
        characterise.check_pct("gm of XN8", value, 1.0, 2.0, "cell at tt")


def test_check_pct_zero_reference():
    with pytest.raises(ValueError, match="undefined"):
        characterise.check_pct("gm of XN8", 1.0, 0.0, 2.0, "cell at tt")


def row(device, gm_error, cgg_error):
    return {"device": device, "gm_error_pct": gm_error, "cgg_error_pct": cgg_error}


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_largest_magnitude(sign, reverse):
    rows = [row("XN5", sign * 3.0, sign * -12.0), row("XP8", sign * -9.0, sign * 4.0)]
    if reverse:
        rows.reverse()
    assert characterise.worst(rows) == {
        "gm": {"device": "XP8", "error_pct": sign * -9.0},
        "cgg": {"device": "XN5", "error_pct": sign * -12.0},
    }


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_refuses_a_missing_error(reverse):
    rows = [row("XN5", float("nan"), 3.0), row("XP8", 30.0, 4.0)]
    if reverse:
        rows.reverse()
    with pytest.raises(ValueError, match="gm error of XN5 is nan"):
        characterise.worst(rows)


def test_misses_count_a_missing_error():
    assert characterise.misses({"devices": [row("XN5", float("nan"), 3.0)]}) == [
        ("XN5", "gm", pytest.approx(float("nan"), nan_ok=True), 20.0)]


def test_worst_without_devices():
    with pytest.raises(ValueError, match="no master-latch device"):
        characterise.worst([])


def test_misses_at_each_bound():
    rows = [
        row("XN5", 19.99, 14.99),
        row("XN6", -19.99, -14.99),
        row("XN7", 20.01, 15.01),
        row("XN8", -20.01, -15.01),
    ]
    assert characterise.misses({"devices": rows}) == [
        ("XN7", "gm", 20.01, 20.0),
        ("XN7", "cgg", 15.01, 15.0),
        ("XN8", "gm", -20.01, 20.0),
        ("XN8", "cgg", -15.01, 15.0),
    ]


# Report

def device_row(device, gm_error, cgg_error):
    return {
        "device": device, "kind": device[1].lower(), "w": 740e-9, "l": 130e-9,
        "vgs": 0.597, "vds": 0.597, "vsb": 0.0, "region": "saturation",
        "gm": 1.31e-4, "gm_fd": 1.307e-4, "gds": 7.46e-6, "ids": 1.23e-5,
        "cgs": 0.73e-15, "cgd": 0.45e-15, "cgg": 1.18e-15, "cgg_ac": 1.18e-15, "cdb": 0.26e-15,
        "gm_hand": 1.31e-4 * (1 + gm_error / 100), "cgg_hand": 1.18e-15 * (1 + cgg_error / 100),
        "gm_error_pct": gm_error, "cgg_error_pct": cgg_error,
    }


def reference(kind):
    return {"params": {"kind": kind, "kp": 3e-4, "vt0": 0.35, "gamma": 0.3, "two_phi_f": 0.8,
                       "lam": 0.2, "theta": 0.5, "kappa": 0.5, "cox": 8e-3, "cov": 3e-10, "residual": 0.03},
            "junction": {"cj0": 0.3e-15, "phi": 0.7, "m": 0.4, "residual": 0.002, "swing": 1.2,
                         "k_fitted": 0.8, "k_half": 0.75, "k_third": 0.82, "cav_fitted": 0.24e-15,
                         "cav_half": 0.225e-15, "cav_third": 0.246e-15, "cav_measured": 0.241e-15,
                         "error_fitted_pct": -0.41, "error_half_pct": -6.64, "error_third_pct": 2.07},
            "w": 740e-9, "l": 130e-9}


def made_up_result(gm_error):
    rows = [device_row("XN8", gm_error, -3.0), device_row("XP8", 4.0, 2.0)]
    return {
        "cell": FLIPFLOP, "corner": "tt", "vdd": 1.2, "temp": 25.0, "netlist_sha256": "0" * 64,
        "nodes": ["net6", "net4"], "master": ["XN8", "XP8"],
        "vbal": 0.597, "itie": -7.4e-7,
        "saddle": {"net6": 0.6004, "net4": 0.5891, "distance": 0.0113, "outputs": {"Q": 0.0003, "Q_N": 0.88}},
        "node_capacitance": {
            "net6": {"summed": 4.51e-15, "ac": 4.46e-15, "group": ["net6"], "error_pct": 1.03},
            "net4": {"summed": 14.10e-15, "ac": 14.12e-15, "group": ["net4", "net5"], "error_pct": -0.12},
        },
        "reference": {"n": reference("n"), "p": reference("p")},
        "devices": rows,
        "worst": characterise.worst(rows),
    }


# Shared master of the flip-flops

def flip_flop(cell, corner, vbal):
    return {"cell": cell, "corner": corner, "vbal": vbal}


@pytest.mark.parametrize("reverse", [False, True])
def test_shared_master_spread_in_both_orders(reverse):
    results = [flip_flop("sg13g2_dfrbp_1", "tt", 0.5970), flip_flop("sg13g2_dfrbp_2", "tt", 0.5975),
               flip_flop("sg13g2_dfrbpq_1", "tt", 0.5968), flip_flop(LATCH, "tt", 0.5000)]
    if reverse:
        results.reverse()
    [row] = characterise.shared_master(results)
    assert row["low"] == ("sg13g2_dfrbpq_1", 0.5968)
    assert row["high"] == ("sg13g2_dfrbp_2", 0.5975)
    assert row["spread"] == pytest.approx(0.7e-3)
    assert LATCH not in row["cells"]


def test_shared_master_needs_two_flip_flops():
    results = [flip_flop("sg13g2_dfrbp_1", "tt", 0.597), flip_flop("sg13g2_dfrbp_2", "ss", 0.538),
               flip_flop(LATCH, "ss", 0.54)]
    assert characterise.shared_master(results) == []


@pytest.mark.parametrize("other, fails", [(0.597 + 0.999e-3, False), (0.597 + 1.001e-3, True),
                                          (0.597 - 1.001e-3, True)])
def test_shared_master_bound(other, fails):
    rows = characterise.shared_master([flip_flop("sg13g2_dfrbp_1", "ss", 0.597),
                                       flip_flop("sg13g2_sdfrbp_1", "ss", other)])
    if fails:
        with pytest.raises(ValueError, match="flip-flops at ss: Vbal of .* over 1 mV"):
            characterise.check_shared_master(rows)
    else:
        characterise.check_shared_master(rows)


@pytest.mark.parametrize("reverse", [False, True])
def test_shared_master_garbled_voltage(reverse):
    results = [flip_flop("sg13g2_dfrbp_1", "tt", 0.597), flip_flop("sg13g2_dfrbp_2", "tt", float("nan"))]
    if reverse:
        results.reverse()
    with pytest.raises(ValueError, match="sg13g2_dfrbp_2 at tt: Vbal nan is not a voltage"):
        characterise.shared_master(results)


def test_report_round_trip(tmp_path):
    characterise.save(made_up_result(25.0), tmp_path / "tt" / f"{FLIPFLOP}.json")
    results = report.load(tmp_path, [FLIPFLOP], ["tt"])
    path = tmp_path / "release1.md"
    report.write(results, path, "balancepoint report", None, None)
    text = path.read_text()

    for heading in ("## Balance and saddle points", "## Storage-node capacitance", "## Hand model",
                    "## Master-latch devices", "## Worst errors and misses"):
        assert heading in text
    assert f"| {FLIPFLOP} | tt | 0.5970 | -0.740 | net6 0.6004 | net4 0.5891 | 11.30 | Q 0.000, Q_N 0.880 |" in text
    assert f"| {FLIPFLOP} | tt | net4 | net4 net5 | 14.1 | 14.1 | -0.12 |" in text
    assert f"| {FLIPFLOP} | tt | 25.0 | XN8 | -3.0 | XN8 |" in text
    # overdrive by hand: Vgs 0.597 V less vt0 0.35 V at Vsb 0
    assert f"| {FLIPFLOP} | tt | XN8 | saturation | 0.597 | 0.597 | 0.000 | 0.247 | gm | 25.0 | 20 |" in text
    assert "Every device meets the bound." not in text
    plot = tmp_path / "release1_errors.png"
    assert plot.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert "![hand-model errors per cell](release1_errors.png)" in text
    assert "| tt | nMOS | 0.3 | 0.700 | 0.400 | 0.200 | 0.8000 | 0.8200 | 0.7500 | 0.24 | 0.241 | -0.41 | 2.07 | -6.64 |" in text
    assert "Fewer than two flip-flops ran at every corner" in text


SAME_DEVICES = "At tt the other flip-flops add no new test"


@pytest.mark.parametrize("order", [1, -1])
def test_same_devices_sentence_follows_the_run(order):
    first, second = made_up_result(5.0), made_up_result(5.0)
    second["cell"] = "sg13g2_dfrbp_2"
    assert SAME_DEVICES in report._same_devices_as_first([first, second][::order])
    # one device figure differs by 1%, so the sentence is not true of this run
    second["devices"][1]["gm"] *= 1.01
    assert report._same_devices_as_first([first, second][::order]) == ""
    # without sg13g2_dfrbp_1, or without another flip-flop, there is nothing to say
    assert report._same_devices_as_first([second]) == ""
    assert report._same_devices_as_first([first]) == ""


def test_report_shared_master(tmp_path):
    second = made_up_result(5.0)
    second["cell"] = "sg13g2_dfrbp_2"
    second["vbal"] = 0.5971
    second["node_capacitance"]["net4"]["summed"] = 16.0e-15
    path = tmp_path / "release1.md"
    report.write([made_up_result(5.0), second], path, "balancepoint report", None, None)
    text = path.read_text()
    assert ("| tt | 2 | 0.5970000 (sg13g2_dfrbp_1) | 0.5971000 (sg13g2_dfrbp_2) | 100.0 "
            "| net4 14.1 (sg13g2_dfrbp_1) to 16 (sg13g2_dfrbp_2) |") in text
    assert "The widest spread is 100.0 uV, within the 1 mV bound." in text
    assert "moves the balance point by at most 100.0 uV" in text


def test_report_equal_loads(tmp_path):
    second = made_up_result(5.0)
    second["cell"] = "sg13g2_dfrbp_2"
    path = tmp_path / "release1.md"
    report.write([made_up_result(5.0), second], path, "balancepoint report", None, None)
    text = path.read_text()
    assert "does not move the balance point to the 0.1 uV to which ngspice prints it. At DC" in text
    assert "although" not in text


def test_report_refuses_a_split_master(tmp_path):
    second = made_up_result(5.0)
    second["cell"] = "sg13g2_dfrbp_2"
    second["vbal"] = 0.5970 + 1.01e-3
    path = tmp_path / "release1.md"
    with pytest.raises(ValueError, match="over 1 mV"):
        report.write([made_up_result(5.0), second], path, "balancepoint report", None, None)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("change, message", [
    (lambda result: result.update(cell="sg13g2_dfrbp_2"), "holds sg13g2_dfrbp_2 at tt"),
    (lambda result: result.update(corner="ss"), "holds sg13g2_dfrbp_1 at ss"),
    (lambda result: result.update(devices=[]), "has devices"),
    (lambda result: result["devices"].pop(), "has devices"),
    (lambda result: result.update(vbal=float("nan")), "vbal is nan, not a number"),
    (lambda result: result["devices"][1].update(cgg_error_pct=None), "XP8 cgg_error_pct is None"),
    (lambda result: result.pop("itie"), "is incomplete"),
])
def test_report_refuses_a_bad_result(tmp_path, change, message):
    result = made_up_result(5.0)
    change(result)
    characterise.save(result, tmp_path / "tt" / f"{FLIPFLOP}.json")
    with pytest.raises(ValueError, match=message):
        report.load(tmp_path, [FLIPFLOP], ["tt"])


def test_report_needs_results(tmp_path):
    with pytest.raises(ValueError, match="no release-1 result"):
        report.write([], tmp_path / "release1.md", "balancepoint report", None, None)


def test_device_table_needs_rows():
    result = made_up_result(5.0)
    result["devices"] = []
    with pytest.raises(ValueError, match="no device rows"):
        report.device_table([result])


def test_report_without_misses(tmp_path):
    path = tmp_path / "release1.md"
    report.write([made_up_result(19.0)], path, "balancepoint report", 3.2, 2)
    text = path.read_text()
    assert "The run took 3.2 s of wall time on 2 workers." in text
    assert "Every device meets the bound." in text
    assert "| Figure |" not in text


def test_report_missing_result(tmp_path):
    path = tmp_path / "tt" / f"{LATCH}.json"
    with pytest.raises(ValueError, match=re.escape(str(path)) + " is missing"):
        report.load(tmp_path, [LATCH], ["tt"])


def test_report_garbled_result(tmp_path):
    path = tmp_path / "tt" / f"{FLIPFLOP}.json"
    path.parent.mkdir()
    path.write_text(json.dumps(made_up_result(5.0))[:200])
    with pytest.raises(ValueError, match=re.escape(str(path)) + " is garbled"):
        report.load(tmp_path, [FLIPFLOP], ["tt"])


# ngspice at tt

@pytest.fixture(scope="module")
def setting():
    return devices.Setting.from_kit("tt")


@pytest.fixture(scope="module")
def balanced(tmp_path_factory, setting):
    """Context and balance point of a cell at tt, simulated once a module."""
    runs = {}

    def get(cell):
        if cell not in runs:
            folder = tmp_path_factory.mktemp(cell)
            context = devices.CellContext.build(cell, characterise.kit_source(cell), folder / "netlist")
            runs[cell] = SimpleNamespace(context=context, folder=folder,
                                         point=devices.balance_point(context, setting, folder))
        return runs[cell]
    return get


@pytest.fixture(scope="module")
def xn8_bench(balanced, setting):
    run = balanced(FLIPFLOP)
    device = run.context.subckt.device("XN8")
    bias = devices.bias_of(device, run.point["nodes"], setting.vdd)
    return devices.device_bench(devices.device_line(device), device.model, bias, setting,
                                run.folder / "devices" / "XN8", f"{FLIPFLOP}_XN8")


@pytest.mark.parametrize("cell, q_high", [(FLIPFLOP, False), (LATCH, True)])
def test_saddle_beside_balance_point(balanced, setting, cell, q_high):
    run = balanced(cell)
    vbal = run.point["vbal"]
    assert 0.4 * setting.vdd < vbal < 0.6 * setting.vdd
    assert abs(run.point["itie"]) < 10e-6

    saddle = devices.saddle_point(run.context, setting, run.point, run.folder)
    assert abs(saddle["va"] - vbal) < 0.05
    assert abs(saddle["vb"] - vbal) < 0.05
    assert (saddle["outputs"]["Q"] > setting.vdd / 2) == q_high


def test_gate_capacitance_needs_overlaps(xn8_bench):
    op = xn8_bench["op"]
    assert xn8_bench["cgg"] == pytest.approx(op["cgg"] + op["cgsol"] + op["cgdol"], rel=1e-12)
    assert abs(devices.relative_error(xn8_bench["cgg"], xn8_bench["cgg_ac"])) < 0.05
    assert op["cgg"] < 0.5 * xn8_bench["cgg_ac"]


def test_node_capacitance_needs_overlaps_and_junctions(balanced, setting):
    run = balanced(FLIPFLOP)
    summed, group = devices.node_capacitance(run.context, run.point, "net4", setting.vdd)
    assert group == ["net4", "net5"]
    measured = devices.node_capacitance_ac(run.context, setting, run.point, "net4", group, run.folder)
    assert abs(devices.relative_error(summed, measured)) < 0.05

    intrinsic = copy.deepcopy(run.point)
    for params in intrinsic["devices"].values():
        params.update(cgsol=0.0, cgdol=0.0, cjd=0.0, cjs=0.0)
    alone, _ = devices.node_capacitance(run.context, intrinsic, "net4", setting.vdd)
    assert abs(devices.relative_error(alone, measured)) > 0.25


def test_gm_against_difference(xn8_bench):
    where = f"{FLIPFLOP} at tt"
    error = characterise.check_pct("gm of XN8", xn8_bench["gm"], xn8_bench["gm_fd"],
                                   characterise.GM_CHECK_PCT, where)
    assert abs(error) < characterise.GM_CHECK_PCT

    # a planted factor of 2 on the figure must not pass
    with pytest.raises(SpiceError, match="gm of XN8"):
        characterise.check_pct("gm of XN8", 2 * xn8_bench["gm"], xn8_bench["gm_fd"],
                               characterise.GM_CHECK_PCT, where)


def test_partial_results_survive_a_failed_bench(tmp_path, monkeypatch):
    cell = "sg13g2_dfrbp_1"
    calls = []
    bench = devices.device_bench

    def second_fails(*args, **kwargs):
        if args[-1].startswith(cell):
            calls.append(args[-1])
        if len(calls) == 2:
            raise SpiceError(f"deck {args[-1]}: planted failure")
        return bench(*args, **kwargs)

    monkeypatch.setattr(devices, "device_bench", second_fails)
    setting = devices.Setting.from_kit("tt")
    with pytest.raises(SpiceError, match="planted failure"):
        characterise.release1(cell, setting, characterise.kit_source(cell), tmp_path)

    partial = json.loads((tmp_path / "partial.json").read_text())
    assert 0.4 * setting.vdd < partial["vbal"] < 0.6 * setting.vdd
    assert set(partial["node_capacitance"]) == {"net6", "net4"}
    assert [row["device"] for row in partial["devices"]] == ["XN5"]
    assert "worst" not in partial


@pytest.mark.slow
def test_flip_flops_share_one_balance_point(tmp_path):
    flip_flops = [cell for cell, spec in netlist.CELLS.items() if spec.kind == "flip-flop"]
    assert len(flip_flops) == 4

    def balance(cell, corner):
        setting = devices.Setting.from_kit(corner)
        folder = tmp_path / corner / cell
        context = devices.CellContext.build(cell, characterise.kit_source(cell), folder / "netlist")
        return {"cell": cell, "corner": corner, "vbal": devices.balance_point(context, setting, folder)["vbal"]}

    jobs = [(cell, corner) for corner in kit.CORNERS for cell in flip_flops]
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        results = list(pool.map(lambda job: balance(*job), jobs))
    rows = characterise.shared_master(results)
    assert [row["corner"] for row in rows] == list(kit.CORNERS)
    characterise.check_shared_master(rows)


# Drain junction at tt

@pytest.fixture(scope="module")
def references(tmp_path_factory, setting):
    return characterise.reference(setting, tmp_path_factory.mktemp("reference"))


@pytest.mark.parametrize("kind", ["n", "p"])
def test_junction_average_by_k(references, setting, kind):
    law = references[kind]["junction"]
    assert law["swing"] == setting.vdd
    assert 0.1e-15 < law["cav_measured"] < law["cj0"]
    assert law["cav_fitted"] == pytest.approx(law["k_fitted"] * law["cj0"], rel=1e-12)
    assert abs(law["error_fitted_pct"]) < characterise.JUNCTION_CHECK_PCT
    # the document's abrupt exponent misses a junction whose fitted grading is near 1/3
    assert law["m"] < 0.4
    assert law["error_half_pct"] < law["error_third_pct"] < 0


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_junction_average_catches_a_factor_of_two(references, setting, monkeypatch, tmp_path, factor):
    bench = references["n"]["bench"]
    measured = references["n"]["junction"]["cav_measured"]
    monkeypatch.setattr(devices, "junction_average", lambda *args: factor * measured)
    with pytest.raises(SpiceError, match="nMOS junction average by K"):
        characterise.junction_law(bench, setting, tmp_path, "n", characterise.MODELS["n"])


def test_junction_average_refuses_the_wrong_sense(setting, monkeypatch, tmp_path):
    def reversed_charge(deck, folder, kit):
        return SimpleNamespace(values={"q_bulk": -3.1e-16})

    monkeypatch.setattr(devices.spice, "run", reversed_charge)
    with pytest.raises(SpiceError, match="which is no junction charge"):
        devices.junction_average(devices.reference_line("n"), "sg13_lv_nmos", setting, tmp_path, "reference_n")
