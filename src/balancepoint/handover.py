"""The handover bench of a flip-flop: the clock falls while the master is still unresolved, the
slave closes on what the master holds, and the slave loop resolves with its own tau_s.

With the design's own clock a run reaches the slave phase only from offsets far below the spacing
of doubles at the data edge (doc/design_review.rst, S1), so the bench places its falling edge at
the corner's long-offset clock-to-Q plus 11.5 and 15 tau of the master, where the bisection does
reach it. Each run is classified on the slave pair. The slave segment, the runs whose master is
still unresolved at the falling edge and whose slave pair resolves after it, is fitted on its own:

    clock-to-Q = a_s - tau_s ln d,  W_s(t) = 2 exp((a_s - t) / tau_s)

and the handover factor K = W_s(t_high) / W_master(t_high) carries the master's window across the
edge, so that W(t) = K T0 exp(-t_high / tau) exp(-(t - t_high) / tau_s) for any high time."""

import math
from pathlib import Path

import numpy as np

from . import devices
from . import fit as fitmod
from . import transient

# the falling edge's 50% point, in tau of the master after its long-offset clock-to-Q
EDGE_TAUS = (11.5, 15.0)
# The bracket starts this many master windows at the edge wide, so that its ends resolve in the
# master phase, and is halved down to the master bisection's final bracket.
START_WINDOWS = 100
FINAL_BRACKET = transient.BRACKET / 2 ** transient.HALVINGS
# Slave points stop 100 final brackets from the metastable offset, where the offset is known to
# half a percent and clock-to-Q to 0.005 tau_s; the master's fit stops at 1e4 only to leave room
# for the unseen points beyond it.
DEEPEST_BRACKETS = 100
# Bisection points are sparse wherever the halvings fall on the failing side several times in a
# row, so the slave segment is fitted on runs at evenly spaced ln d.
FILL_POINTS = 16
# After the edge the slave starts off its unstable direction and its slope approaches tau_s from
# above over several e-folds. The window is carried from here across tens of tau_s, so the fit
# starts at the first run from which the slope to the end lies within 1% of the deep slope. The
# slope between neighbouring runs is too noisy for that, at 1 ps in 0.4 e-folds.
SLAVE_REGION = 0.01
K_AGREE = 0.10
TAU_S_AGREE = 0.02


class HandoverError(ValueError):
    pass


def edge_times(master):
    """High times of the two benches: long-offset clock-to-Q plus EDGE_TAUS tau of the master."""
    return [master["long_clock_to_q"] + taus * master["tau"] for taus in EDGE_TAUS]


def master_window(master, t_high):
    """The master's window at t_high from its published pair, which places the handover bracket."""
    return master["t0"] * math.exp(-t_high / master["tau"])


def measured_window(master, t_high):
    """The master's window at t_high from its own runs, 2 d where the master pair's 80% separation
    comes at t_high, with ln d interpolated between the two runs around it. K is taken against this,
    not against the published pair, because a pair fitted from 0.1 ps of offset down is a few
    percent short of the deep slope (H7), and on the pair rather than Q, whose lead on the pair
    drifts with depth (J1). A result without the pair's points falls back on the fitted ones."""
    points = sorted(master.get("pair_points") or master["points"], key=lambda point: point[1])
    times = [time for _, time in points]
    if not times[0] <= t_high <= times[-1]:
        raise HandoverError(f"the master's fitted runs reach clock-to-Q from {1e12 * times[0]:.1f} ps to "
                            f"{1e12 * times[-1]:.1f} ps, not the edge at {1e12 * t_high:.1f} ps")
    log_distance = float(np.interp(t_high, times, [math.log(distance) for distance, _ in points]))
    return 2 * math.exp(log_distance)


def bench(context, slave_nodes):
    """The probe copy of the master, classified on the slave pair; the master pair is written too."""
    pair = tuple(devices.node_expression(context, node) for node in slave_nodes)
    extra = tuple(f"v({node})" for node in context.nodes)
    return transient.Bench(Path(context.probe), context.probe_name, tuple(context.nodes), pair, extra)


def plan(master, t_high, tau_slave):
    """Bracket, halvings and stop times of one handover bisection. A run stops no earlier than
    STOP_DEPTH_TAU tau_s and STOP_GUARD after the edge, and 1.25 tau_s later for every e-fold by
    which the bracket has shrunk below the master's window at the edge."""
    window = master_window(master, t_high)
    span = START_WINDOWS * window
    halvings = max(1, math.ceil(math.log2(span / FINAL_BRACKET)))
    slope = transient.STOP_SLOPE_MARGIN * tau_slave
    stop_min = transient.CLOCK_50 + t_high + transient.STOP_DEPTH_TAU * tau_slave + transient.STOP_GUARD
    return {"low": master["meta"] - span / 3, "high": master["meta"] + 2 * span / 3, "halvings": halvings,
            "fall": transient.CLOCK_50 + t_high - transient.RAMP / 2, "stop_min": stop_min,
            "stop": stop_min + slope * math.log(window / span), "stop_slope": slope, "window": window}


def check_first_run(bisection, vdd, edge, outputs, where):
    """The slave pair's polarity comes from the first run, so Q there must end at the new data."""
    time, waves = transient.read_waves(bisection["runs"][0]["file"], 2 + len(outputs) + 2)
    new = vdd if edge == "rise" else 0.0
    if abs(waves[2][-1] - new) >= 0.1 * vdd:
        raise HandoverError(f"{where}: the bracket's capturing end leaves Q at {waves[2][-1]:.3f} V, not at the new "
                            f"data's {new:g} V, so the slave pair's polarity from it is not the new data's")


def master_resolved(run, vdd, outputs):
    """When the master pair first comes within 20% of VDD of a rail either way, from the clock
    edge, or None if it never does before the falling edge reopens it."""
    time, waves = transient.read_waves(run["file"], 2 + len(outputs) + 2)
    separation = np.abs(waves[-2] - waves[-1])
    reached = np.nonzero(separation >= transient.RESOLVED * vdd)[0]
    after = reached[time[reached] > transient.CLOCK_50]
    return None if not len(after) else float(time[after[0]]) - transient.CLOCK_50


def timed(run, polarity, setting, outputs, edge, level):
    entry = transient.timing(run, polarity, setting.vdd, outputs, edge, level, extra=2)
    entry["master"] = master_resolved(run, setting.vdd, outputs)
    return entry


def in_slave_phase(timing, t_high):
    """The slave pair resolves after the edge and the master had not resolved before it."""
    return (timing["pair"] is not None and timing["pair"] > t_high
            and (timing["master"] is None or timing["master"] > t_high))


def slave_points(runs, timings, meta, bracket, t_high, side=transient.CAPTURE):
    """Fill-in runs of one side of the metastable offset in the slave phase, as (d, timing) with d
    counted away from it on that side, deepest last, down to the floor: the bisection's first
    unresolved run, the first run that resolves no later than a shallower one, or DEEPEST_BRACKETS
    final brackets."""
    floor = min((abs(run["offset"] - meta) for run in runs if run["outcome"] == transient.UNRESOLVED), default=None)
    chosen = sorted(((side * (run["offset"] - meta), timing) for run, timing in zip(runs, timings)
                     if run["outcome"] == side and run.get("fill")), key=lambda entry: -entry[0])
    kept = []
    for distance, timing in chosen:
        if distance <= 0:
            raise HandoverError(f"a fill-in run lies {distance:.3g} s from the metastable offset, on the other side")
        if floor is not None and distance <= floor or distance < DEEPEST_BRACKETS * bracket:
            break
        if not in_slave_phase(timing, t_high):
            continue
        if kept and timing["pair"] <= kept[-1][1]["pair"]:
            break
        kept.append((distance, timing))
    return kept


def deep_delay(candidates):
    """Q's lead or lag on the slave pair's 80% separation at the deepest run that has both. The
    pair's slope settles within an e-fold or two of the edge, while Q's crossing still drifts
    against it for several, so the slave segment is timed by the pair plus this delay."""
    both = [timing for _, timing in sorted(candidates, key=lambda entry: -entry[0])
            if timing["q"] is not None and timing["pair"] is not None]
    if not both:
        raise HandoverError("no run of the slave segment has both Q's crossing and the slave pair's separation")
    return both[-1]["q"] - both[-1]["pair"]


def segment(bisection, timings, t_high, where, side=transient.CAPTURE):
    """The fitted part of one bench's slave segment, on one side of the metastable offset:
    (d, clock-to-Q) from the run where the slope has settled."""
    low, high = transient.final_bracket(bisection)
    meta, bracket = (low + high) / 2, high - low
    candidates = slave_points(bisection["runs"], timings, meta, bracket, t_high, side)
    if not candidates:
        raise HandoverError(f"{where}: no fill-in run has its slave pair close after the falling edge at "
                            f"{1e12 * t_high:.1f} ps with the master still unresolved there, so the handover "
                            "was not reached")
    try:
        delay = deep_delay(candidates)
    except HandoverError as error:
        raise HandoverError(f"{where}: {error}") from None
    distances = np.array([distance for distance, _ in candidates])
    times = np.array([timing["pair"] + delay for _, timing in candidates])
    start, deep = settled(distances, times, where)
    return {"t_high": t_high, "meta": meta, "bracket": bracket, "side": side, "delay": delay,
            "deep_slope": float(deep), "segment": len(candidates),
            "points": [[float(d), float(t)] for d, t in zip(distances[start:], times[start:])],
            "floor": next((run["offset"] - meta for run in bisection["runs"]
                           if run["outcome"] == transient.UNRESOLVED), None)}


def settled(distances, times, where):
    """Index of the first run from which the least-squares slope to the end of the segment lies
    within SLAVE_REGION of the deep slope, over at least LEAST_POINTS runs, and the deep slope."""
    x = np.log(distances)
    if len(x) < fitmod.LEAST_POINTS:
        raise HandoverError(f"{where}: {len(x)} runs in the slave segment, fewer than {fitmod.LEAST_POINTS}")
    deep = -np.polyfit(x[-fitmod.DEEP_POINTS:], times[-fitmod.DEEP_POINTS:], 1)[0]
    if not deep > 0:
        raise HandoverError(f"{where}: the deepest runs give a slope of {deep:.3g} s, so clock-to-Q does not grow")
    for start in range(len(x) - fitmod.LEAST_POINTS + 1):
        slope = -np.polyfit(x[start:], times[start:], 1)[0]
        if abs(slope - deep) <= SLAVE_REGION * deep:
            return start, float(deep)
    raise HandoverError(f"{where}: no {fitmod.LEAST_POINTS} or more of the deepest runs of the slave segment have "
                        f"a slope within {100 * SLAVE_REGION:g}% of the deep slope")


def joint_fit(benches):
    """clock-to-Q = a_k - tau_s ln d with one tau_s for every bench and an intercept a_k each, by
    least squares. A slope error shared by the benches then moves every K alike."""
    sxy = sxx = 0.0
    means = []
    for entry in benches:
        points = np.array(entry["points"])
        x, y = np.log(points[:, 0]), points[:, 1]
        means.append((x.mean(), y.mean()))
        sxy += float(np.sum((x - x.mean()) * (y - y.mean())))
        sxx += float(np.sum((x - x.mean()) ** 2))
    if not sxx > 0:
        raise HandoverError("the slave segments have no spread in ln d")
    tau_s = -sxy / sxx
    if not tau_s > 0:
        raise HandoverError(f"the slave segments give tau_s = {tau_s:.3g} s, so clock-to-Q does not grow")
    return tau_s, [y_mean + tau_s * x_mean for x_mean, y_mean in means]


def k_spread(values):
    """The larger K over the smaller, less one: the same whichever edge time comes first."""
    values = list(values)
    if len(values) < 2 or not all(math.isfinite(value) and value > 0 for value in values):
        raise HandoverError(f"K at the edge times is {values}; the check needs two positive values")
    return max(values) / min(values) - 1


def tau_s_error(tau_s, tau_b):
    if not (math.isfinite(tau_s) and tau_s > 0 and math.isfinite(tau_b) and tau_b > 0):
        raise HandoverError(f"tau_s {tau_s!r} s against the slave's tau_b {tau_b!r} s")
    return tau_s / tau_b - 1


def judge(benches, master, tau_b):
    """tau_s, T0_s and K of one data edge from its benches at the edge times, and the checks: K
    within 10% at the edge times, tau_s within 2% of the slave's tau_b at the same loads."""
    tau_s, intercepts = joint_fit(benches)
    for entry, a_s in zip(benches, intercepts):
        entry["a_s"] = a_s
        entry["t0_s"] = 2 * math.exp((a_s - entry["t_high"]) / tau_s)
        entry["master_window"] = measured_window(master, entry["t_high"])
        entry["k"] = entry["t0_s"] / entry["master_window"]
        entry["k_published_pair"] = entry["t0_s"] / master_window(master, entry["t_high"])
        residuals = [t - (a_s - tau_s * math.log(d)) for d, t in entry["points"]]
        entry["residual_max"] = max(abs(value) for value in residuals)
    spread = k_spread([entry["k"] for entry in benches])
    error = tau_s_error(tau_s, tau_b)
    # the larger K of the two edge times is given (doc/design_review.rst, J2)
    chosen = max(benches, key=lambda entry: entry["k"])
    return {"tau_s": tau_s, "k": chosen["k"], "k_published_pair": chosen["k_published_pair"],
            "t0_s": chosen["t0_s"], "t_high_given": chosen["t_high"],
            "t_high": [entry["t_high"] for entry in benches], "k_spread": spread, "tau_b_slave": tau_b,
            "tau_s_error": error, "passed": spread <= K_AGREE and abs(error) <= TAU_S_AGREE}


def fill_offsets(runs, timings, meta, bracket, t_high):
    """Distances for the fill-in runs: evenly spaced in ln d from the shallowest capturing run
    of the slave phase down to DEEPEST_BRACKETS final brackets."""
    reached = [run["offset"] - meta for run, timing in zip(runs, timings)
               if run["outcome"] == transient.CAPTURE and in_slave_phase(timing, t_high)]
    if not reached:
        return []
    top, bottom = max(reached), DEEPEST_BRACKETS * bracket
    if not top > bottom:
        return []
    return [float(value) for value in np.geomspace(top, bottom, FILL_POINTS + 1)[:-1]]


def run_edge(context, setting, slave_nodes, master, edge, t_high, tau_slave, saddle_q, folder, load, where):
    """One handover bisection, its fill-in runs and its slave segment. saddle_q is Q with the slave
    at its saddle. Where Q there already sits at the new data's rail (falling data), a capturing run
    never moves Q, so the fill-in runs go on the failing side, whose Q returns to the old data (J4)."""
    folder = Path(folder)
    level = transient.q_level(saddle_q, edge, setting.vdd)
    other = "fall" if edge == "rise" else "rise"
    side = transient.CAPTURE if level is not None else transient.FAIL
    shape = plan(master, t_high, tau_slave)
    clock = {"fall": shape["fall"], "stop_min": shape["stop_min"], "polarity_first": True}
    outputs = context.spec.outputs
    bisection = transient.bisect(context, setting, bench(context, slave_nodes), edge, folder / "bisection",
                                 shape["low"], shape["high"], shape["halvings"], shape["stop"], shape["stop_slope"],
                                 load, where, **clock)
    check_first_run(bisection, setting.vdd, edge, outputs, where)
    runs = bisection["runs"]
    polarity = bisection["polarity"]
    timings = [timed(run, polarity, setting, outputs, edge, level)
               if run["outcome"] == transient.CAPTURE else None for run in runs]

    low, high = transient.final_bracket(bisection)
    meta = (low + high) / 2
    distances = fill_offsets(runs, timings, meta, high - low, t_high)
    if not distances:
        raise HandoverError(f"{where}: no capturing run of the bisection has its slave pair close after the falling "
                            f"edge at {1e12 * t_high:.1f} ps, so there is no slave segment to fill")
    # each fill-in run stops where a bisection run twice its distance deep would
    stops = [max(shape["stop_min"], shape["stop"] + shape["stop_slope"] * math.log((shape["high"] - shape["low"])
                                                                                   / (2 * distance)))
             for distance in distances]
    fill = transient.run_offsets(context, setting, bench(context, slave_nodes), edge, folder / "fill",
                                 [meta + side * distance for distance in distances], max(run["stop"] for run in runs),
                                 load, f"{where}, fill-in runs", stops=stops, **clock)
    # the fill-in session takes the pair's polarity from its own first run, which lies on the chosen side
    flip = int(fill["polarity"] * polarity)
    if side == transient.CAPTURE:
        side_timing = (edge, level)
    else:
        side_timing = (other, transient.q_level(saddle_q, other, setting.vdd))
    for distance, run in zip(distances, fill["runs"]):
        run["outcome"] = run["outcome"] * flip
        if run["outcome"] != side:
            raise HandoverError(f"{where}: the fill-in run at d = {side * distance:.3g} s did not resolve to the "
                                f"{'new' if side == transient.CAPTURE else 'old'} data, as the bisection's final "
                                "bracket says it must")
        run["index"] = len(runs)
        run["fill"] = True
        runs.append(run)
        timings.append(timed(run, polarity * side, setting, outputs, *side_timing))
    found = segment({**bisection, "runs": runs}, timings, t_high, where, side)
    found.update({"runs": len(runs), "fill": len(distances), "seconds": bisection["seconds"] + fill["seconds"],
                  "plan": shape, "latest_stop": max(run["stop"] for run in runs)})
    return found
