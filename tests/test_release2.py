import copy
import json
import math
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from balancepoint import characterise, cli, devices, report
from balancepoint import tau as taumod

ROOT = Path(__file__).resolve().parents[1]
FLIPFLOP = "sg13g2_dfrbp_1"
LATCH = "sg13g2_dlhq_1"


@pytest.fixture(scope="module")
def setting():
    return devices.Setting.from_kit("tt")


@pytest.fixture(scope="module")
def flipflop(setting, tmp_path_factory):
    """Release 1 and release 2 (a)(b) of sg13g2_dfrbp_1 at tt."""
    folder = tmp_path_factory.mktemp("release2")
    source = characterise.kit_source(FLIPFLOP)
    first = characterise.release1(FLIPFLOP, setting, source, folder / "release1")
    second = characterise.release2_ab(FLIPFLOP, setting, source, folder / "release2ab", first)
    return SimpleNamespace(first=first, second=second, folder=folder, source=source)


@pytest.fixture(scope="module")
def master_points(setting, tmp_path_factory):
    """The master loop of sg13g2_dfrbp_1 at tt: its context, balance point and saddle."""
    folder = tmp_path_factory.mktemp("master")
    context = devices.CellContext.build(FLIPFLOP, characterise.kit_source(FLIPFLOP), folder / "netlist")
    balance = devices.balance_point(context, setting, folder)
    saddle = devices.saddle_point(context, setting, balance, folder)
    return SimpleNamespace(context=context, balance=balance, saddle=saddle, folder=folder)


def loop(result, name):
    return next(entry for entry in result["loops"] if entry["loop"] == name)


# Hand estimate against the printed release-1 figures

@pytest.mark.slow
def test_tau_a_by_hand_from_the_release1_report(flipflop):
    # Figures as reports/release1.md prints them for sg13g2_dfrbp_1 at tt: the summed
    # capacitance of net6 and of net4 with net5, and gm of the devices whose gates sit on
    # the other node (XN6 and XP5 in the clocked inverter onto net6, XN8 and XP8 onto net4).
    printed = (ROOT / "reports" / "release1.md").read_text()
    for row in (f"| {FLIPFLOP} | tt | net6 | net6 | 4.45 |", f"| {FLIPFLOP} | tt | net4 | net4 net5 | 14.1 |",
                f"| {FLIPFLOP} | tt | XN6 | saturation | 0.588 | 0.492 | 0.009 | 61.5 |",
                f"| {FLIPFLOP} | tt | XP5 | saturation | 0.603 | 0.478 | -0.000 | 44.6 |",
                f"| {FLIPFLOP} | tt | XN8 | saturation | 0.597 | 0.597 | 0.000 | 131 |",
                f"| {FLIPFLOP} | tt | XP8 | saturation | 0.603 | 0.603 | -0.000 | 119 |"):
        assert row in printed
    tau_net6 = 4.45e-15 / (61.5e-6 + 44.6e-6)
    tau_net4 = 14.1e-15 / (131e-6 + 119e-6)
    by_hand = math.sqrt(tau_net6 * tau_net4)

    master = loop(flipflop.second, "master")
    assert master["tau_a"]["nodes"]["net6"]["drivers"] == ["XN6", "XP5"]
    assert sorted(master["tau_a"]["nodes"]["net4"]["drivers"]) == ["XN8", "XP8"]
    assert master["tau_a"]["nodes"]["net6"]["tau"] == pytest.approx(tau_net6, rel=0.01)
    assert master["tau_a"]["nodes"]["net4"]["tau"] == pytest.approx(tau_net4, rel=0.01)
    assert master["tau_a"]["tau"] == pytest.approx(by_hand, rel=0.01)


# tau_b against the growth from the saddle

@pytest.mark.slow
@pytest.mark.parametrize("name", ["master", "slave"])
@pytest.mark.parametrize("label", ["open", "reference"])
def test_saddle_tau_b_matches_the_linear_growth(flipflop, name, label):
    entry = loop(flipflop.second, name)
    assert entry["tau_b"][label]["saddle"] == pytest.approx(entry["growth"][label]["tau"],
                                                            rel=taumod.GROWTH_CHECK_PCT / 100)
    assert entry["growth"][label]["error_pct"] == pytest.approx(
        100 * (entry["tau_b"][label]["saddle"] / entry["growth"][label]["tau"] - 1))


@pytest.mark.slow
def test_slave_loop_is_its_own(flipflop):
    master, slave = loop(flipflop.second, "master"), loop(flipflop.second, "slave")
    assert master["nodes"] == ["net6", "net4"]
    assert slave["nodes"] == ["net5", "net2"]
    # the slave regenerates more slowly than the master, by the growth as well as by tau_b
    assert slave["growth"]["open"]["tau"] > 1.2 * master["growth"]["open"]["tau"]
    assert slave["tau_b"]["open"]["saddle"] > 1.2 * master["tau_b"]["open"]["saddle"]


@pytest.mark.slow
def test_load_moves_tau(flipflop):
    # 1 fF on Q and Q_N speeds the slave up by several percent, in tau_b and in the growth alike,
    # so a tau is a figure only with its load
    slave = loop(flipflop.second, "slave")
    for figure in (slave["tau_b"]["open"]["saddle"] / slave["tau_b"]["reference"]["saddle"],
                   slave["growth"]["open"]["tau"] / slave["growth"]["reference"]["tau"]):
        assert 1.03 < figure < 1.08


@pytest.mark.slow
@pytest.mark.parametrize("dropped, low, high", [(("cjd", "cjs"), 0.7, 0.92), (("cgsol", "cgdol"), 0.1, 0.5)])
def test_matrix_without_junctions_or_overlaps_misses_the_growth(master_points, setting, monkeypatch,
                                                                dropped, low, high):
    full = taumod.linearised(master_points.context, master_points.saddle, setting.vdd, 0.0, "full")
    growth = taumod.linear_growth(master_points.context, setting, master_points.saddle,
                                  master_points.folder / "growth", full)
    assert full == pytest.approx(growth, rel=0.02)

    original = devices.capacitance_matrix
    monkeypatch.setattr(devices, "capacitance_matrix",
                        lambda params: original({key: 0.0 if key in dropped else value
                                                 for key, value in params.items()}))
    assert low < taumod.linearised(master_points.context, master_points.saddle, setting.vdd, 0.0, "dropped") / growth < high


@pytest.mark.slow
def test_load_is_added_to_the_outputs_as_in_the_deck(master_points, setting):
    # the analytic load on C against a growth run with the capacitors in the deck
    context = copy.copy(master_points.context)
    context.loads = {pin: 10e-15 for pin in context.spec.outputs}
    loaded = taumod.linearised(master_points.context, master_points.saddle, setting.vdd, 10e-15, "10 fF")
    growth = taumod.linear_growth(context, setting, master_points.saddle, master_points.folder / "growth_10f", loaded)
    assert loaded == pytest.approx(growth, rel=0.02)
    assert loaded < 0.99 * taumod.linearised(master_points.context, master_points.saddle, setting.vdd, 0.0, "open")


# Bad input

@pytest.mark.slow
def test_release1_result_of_another_cell_is_refused(flipflop, setting, tmp_path):
    first = dict(flipflop.first, cell=LATCH)
    with pytest.raises(ValueError, match=f"the release-1 result given is {LATCH} at tt"):
        characterise.release2_ab(FLIPFLOP, setting, flipflop.source, tmp_path, first)


@pytest.mark.slow
@pytest.mark.parametrize("shift_uv, fails", [(9.0, False), (11.0, True)])
def test_release1_vbal_must_agree(flipflop, setting, tmp_path, shift_uv, fails):
    first = copy.deepcopy(flipflop.first)
    first["vbal"] += shift_uv * 1e-6
    if fails:
        with pytest.raises(ValueError, match=r"differs from release 1's .* by 11.0 uV, over 10 uV"):
            characterise.release2_ab(FLIPFLOP, setting, flipflop.source, tmp_path, first)
        # what was computed before the check stays on disk
        assert (tmp_path / "master" / "balance" / "balance.log").is_file()
    else:
        assert characterise.release2_ab(FLIPFLOP, setting, flipflop.source, tmp_path, first)["loops"]


@pytest.mark.slow
def test_release1_result_of_another_netlist_is_refused(flipflop, setting, tmp_path):
    # sg13g2_dfrbp_2 shares the master and its Vbal to the last digit, so only the digest tells them apart
    first = dict(flipflop.first, netlist_sha256="0" * 64)
    with pytest.raises(ValueError, match="the release-1 result was made from another netlist of sg13g2_dfrbp_1"):
        characterise.release2_ab(FLIPFLOP, setting, flipflop.source, tmp_path, first)
    # the balance point and saddle computed before the refusal are kept
    kept = json.loads((tmp_path / "partial.json").read_text())
    assert kept["loops"][0]["vbal"] == pytest.approx(flipflop.first["vbal"], abs=1e-6)


def test_release1_result_at_another_supply_is_refused(setting, tmp_path):
    first = {"cell": FLIPFLOP, "corner": "tt", "vdd": 1.08, "temp": 25.0}
    with pytest.raises(ValueError, match="the release-1 result given is sg13g2_dfrbp_1 at tt, 1.08 V, 25.0 C, not 1.2 V, 25 C"):
        characterise.release2_ab(FLIPFLOP, setting, Path("unused.spice"), tmp_path, first)
    assert not (tmp_path / "partial.json").exists()


@pytest.mark.slow
def test_drain_and_source_named_the_other_way_round(flipflop, setting, tmp_path):
    # The same circuit with the clock switches of both clocked inverters written source first.
    # PSP takes the higher end as an nMOS drain, so tau_b must not move.
    text = Path(flipflop.source).read_text()
    start = text.index(f".subckt {FLIPFLOP} ")
    cell = text[start:text.index(".ends", start) + len(".ends")]
    lines = []
    for line in cell.splitlines():
        fields = line.split()
        if fields and fields[0] in ("XN5", "XP6", "XN10", "XP11"):
            fields[1], fields[3] = fields[3], fields[1]
        lines.append(" ".join(fields))
    turned = tmp_path / "turned.spice"
    turned.write_text("\n".join(lines) + "\n")

    for name, closed in characterise.loops_of(FLIPFLOP):
        spec = characterise.dataclasses.replace(characterise.netlist.CELLS[FLIPFLOP], closed=closed)
        context = devices.CellContext.build(FLIPFLOP, turned, tmp_path / name / "netlist", spec=spec)
        balance = devices.balance_point(context, setting, tmp_path / name)
        saddle = devices.saddle_point(context, setting, balance, tmp_path / name)
        entry = loop(flipflop.second, name)
        assert taumod.linearised(context, saddle, setting.vdd, 0.0, name) == pytest.approx(
            entry["tau_b"]["open"]["saddle"], rel=1e-3)
        assert taumod.linearised(context, balance, setting.vdd, 0.0, name) == pytest.approx(
            entry["tau_b"]["open"]["balance"], rel=1e-3)


def test_release2ab_without_release1_results(tmp_path, capsys):
    status = cli.main(["--build", str(tmp_path), "release2ab", "--cells", FLIPFLOP, "--corners", "tt",
                       "--report", str(tmp_path / "r.md")])
    assert status == 1
    missing = tmp_path / "release1" / "tt" / f"{FLIPFLOP}.json"
    assert f"release-1 result {missing} is missing; run release1 for {FLIPFLOP} at tt" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()
    assert not (tmp_path / "r.md").exists()


def test_job_of_release2ab_without_release1_result(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "job", f"release2ab {LATCH} ss"]) == 1
    assert f"release-1 result {tmp_path / 'release1' / 'ss' / f'{LATCH}.json'} is missing" in capsys.readouterr().err


def test_report_of_release2ab_without_results(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "report", "--stage", "release2ab", "--cells", LATCH,
                     "--corners", "tt", "--report", str(tmp_path / "r.md")]) == 1
    assert "release-2 (a)(b) result" in capsys.readouterr().err


@pytest.mark.parametrize("argv, message", [
    (["release2ab", "--cells", LATCH, LATCH], "cell sg13g2_dlhq_1 is named more than once"),
    (["release1", "--corners", "tt", "ss", "tt"], "corner tt is named more than once"),
    (["report", "--stage", "release2ab", "--cells", FLIPFLOP, LATCH, FLIPFLOP], "cell sg13g2_dfrbp_1 is named more than once"),
])
def test_a_name_given_twice_is_refused(argv, message, tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), *argv, "--report", str(tmp_path / "r.md")]) == 1
    assert message in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_job_list_of_release2ab(capsys):
    assert cli.main(["release2ab", "--cells", FLIPFLOP, LATCH, "--corners", "tt", "ss", "--job-list"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        f"release2ab {FLIPFLOP} tt", f"release2ab {LATCH} tt", f"release2ab {FLIPFLOP} ss", f"release2ab {LATCH} ss"]


# Report

def made_up(cell=FLIPFLOP, corner="tt", error=0.7):
    def entry(name, nodes, scale):
        return {"loop": name, "nodes": nodes, "vbal": 0.597, "itie": -7.4e-7,
                "saddle": {nodes[0]: 0.6004, nodes[1]: 0.5891, "distance": 0.0113},
                "tau_a": {"tau": 48.9e-12 * scale, "nodes": {
                    nodes[0]: {"capacitance": 4.51e-15, "gm": 106.1e-6, "drivers": ["XN6", "XP5"], "tau": 42.5e-12 * scale},
                    nodes[1]: {"capacitance": 14.1e-15, "gm": 250.4e-6, "drivers": ["XN8", "XP8"], "tau": 56.3e-12 * scale}}},
                "gm_source": "release-1 device benches",
                "tau_b": {"open": {"balance": 65.9e-12 * scale, "saddle": 66.2e-12 * scale},
                          "reference": {"balance": 65.5e-12 * scale, "saddle": 65.8e-12 * scale}},
                "growth": {"open": {"tau": 65.7e-12 * scale, "error_pct": error},
                           "reference": {"tau": 65.4e-12 * scale, "error_pct": 0.6}}}
    loops = [entry("master", ["net6", "net4"], 1.0)]
    if cell != LATCH:
        loops.append(entry("slave", ["net5", "net2"], 1.4))
    return {"cell": cell, "corner": corner, "vdd": 1.2, "temp": 25.0, "loads": dict(taumod.LOADS), "loops": loops}


def test_report_round_trip(tmp_path):
    for corner in ("tt", "ss"):
        characterise.save(made_up(corner=corner), tmp_path / corner / f"{FLIPFLOP}.json")
    results = report.load_release2_ab(tmp_path, [FLIPFLOP], ["tt", "ss"])
    path = tmp_path / "release2_ab.md"
    report.write_release2_ab(results, path, "balancepoint release2ab", 12.5, 2)
    text = path.read_text()
    assert ("| sg13g2_dfrbp_1 | tt | master | net6 net4 | 0.5970 | 0.6004, 0.5891 | 42.50 | 56.30 | 48.90 "
            "| 65.90 | 65.50 | 66.20 | 65.80 | 65.70 | 65.40 | +0.70 | +0.60 |") in text
    assert "| sg13g2_dfrbp_1 | ss | slave | net5 | 4.51 | XN6 XP5 | 106 | 59.50 |" in text
    assert "The run took 12.5 s of wall time on 2 workers." in text
    # tau_a / tau_b = 48.9 / 65.9 for the master, the same ratio for the slave
    assert "Master loops (2): tau_a differs from tau_b at the balance point (outputs open) by -25.8% to -25.8%" in text
    assert "Every loop meets the 2% bound at both loads; the largest difference is 0.70%." in text
    plot = tmp_path / "release2_ab_tau.png"
    assert plot.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("error, listed", [(2.01, True), (-2.01, True), (1.99, False)])
def test_report_lists_a_growth_miss(tmp_path, error, listed):
    characterise.save(made_up(cell=LATCH, error=error), tmp_path / "tt" / f"{LATCH}.json")
    results = report.load_release2_ab(tmp_path, [LATCH], ["tt"])
    report.write_release2_ab(results, tmp_path / "r.md", "balancepoint release2ab", None, None)
    text = (tmp_path / "r.md").read_text()
    assert (f"| {LATCH} | tt | master | open | {error:+.2f} |" in text) == listed
    assert characterise.growth_misses(results[0]) == ([("master", "open", error)] if listed else [])


def ranked(cell, hand, linear):
    result = made_up(cell=LATCH)
    result["cell"] = cell
    result["loops"][0]["tau_a"]["tau"] = hand
    result["loops"][0]["tau_b"]["open"]["balance"] = linear
    return result


@pytest.mark.parametrize("order", [1, -1])
def test_rank_order_of_the_hand_estimate(order):
    same = [ranked(FLIPFLOP, 48.9e-12, 65.9e-12), ranked(LATCH, 31.0e-12, 66.9e-12)][::order]
    assert "in another order than tau_b at 1 of 1 corners (tt)" in report._rank_order(same)[0]
    assert ("sg13g2_dlhq_1 against sg13g2_dfrbp_1 at tt: tau_a 31.00 against 48.90 ps, "
            "tau_b 66.90 against 65.90 ps") in report._rank_order(same)[0]
    agreeing = [ranked(FLIPFLOP, 48.9e-12, 65.9e-12), ranked(LATCH, 31.0e-12, 64.9e-12)][::order]
    assert report._rank_order(agreeing) == [
        "- tau_a ranks the master loops of the cells in the order of tau_b at every corner of this run."]


@pytest.mark.parametrize("change, message", [
    (lambda result: result["loops"].pop(), "has loops ['master'], not ['master', 'slave']"),
    (lambda result: result.update(loads={"open": 0.0, "reference": 1e-14}), "was made at loads"),
    (lambda result: result["loops"][0].pop("saddle"), "is incomplete"),
    (lambda result: result["loops"][1]["tau_a"]["nodes"].pop("net2"), "is incomplete"),
    (lambda result: result["loops"][0]["tau_a"]["nodes"]["net4"].update(drivers=[]), "master node net4 has no drivers"),
    (lambda result: result["loops"][0]["tau_b"]["open"].update(saddle=float("nan")), "tau_b open saddle is nan"),
    (lambda result: result["loops"][1]["growth"].pop("reference"), "is incomplete"),
    (lambda result: result.update(corner="ss"), "holds sg13g2_dfrbp_1 at ss"),
])
def test_report_refuses_a_bad_result(tmp_path, change, message):
    result = made_up()
    change(result)
    path = tmp_path / "tt" / f"{FLIPFLOP}.json"
    characterise.save(result, path)
    with pytest.raises(ValueError, match=re.escape(message)):
        report.load_release2_ab(tmp_path, [FLIPFLOP], ["tt"])


def test_report_garbled_result(tmp_path):
    path = tmp_path / "tt" / f"{FLIPFLOP}.json"
    path.parent.mkdir(parents=True)
    path.write_text("{")
    with pytest.raises(ValueError, match="is garbled"):
        report.load_release2_ab(tmp_path, [FLIPFLOP], ["tt"])
    path.write_text(json.dumps([]))
    with pytest.raises(ValueError, match="is incomplete"):
        report.load_release2_ab(tmp_path, [FLIPFLOP], ["tt"])
