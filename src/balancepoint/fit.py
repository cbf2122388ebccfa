"""Fit of clock-to-Q against the log of the offset from the metastable point: tau and T0."""

import math

import lmfit
import numpy as np

from .transient import DELAY_AT

# fitted points stay this many final brackets away from the metastable offset
DEEPEST_BRACKETS = 1e4
REGION_SLOPE = 0.10
DEEP_POINTS = 5
LEAST_POINTS = 6
SLOPES_AGREE = 0.02
WINDOW_AT_TAU = 10


class FitError(ValueError):
    pass


def line(x, a, tau):
    return a - tau * x


def points(runs, timings, meta, bracket, deepest=DEEPEST_BRACKETS):
    """Capturing runs as (d, timing), deepest last, down to the floor: the first unresolved run or
    the first point that resolves no later than a shallower one."""
    captured = sorted(((run["offset"] - meta, timing) for run, timing in zip(runs, timings)
                       if run["outcome"] == 1), key=lambda entry: -entry[0])
    floor = min((run["offset"] - meta for run in runs if run["outcome"] == 0), default=None)
    kept = []
    for distance, timing in captured:
        if distance <= 0:
            raise FitError(f"a capturing run lies {distance:.3g} s from the metastable offset, on the failing side")
        if floor is not None and distance <= floor:
            break
        if kept and timing["pair"] is not None and kept[-1][1]["pair"] is not None \
                and timing["pair"] <= kept[-1][1]["pair"]:
            break
        kept.append((distance, timing))
    return [(distance, timing) for distance, timing in kept if distance >= deepest * bracket]


def choose_timing(candidates, q_follows):
    """Q's last crossing where Q follows the master (q_follows) and every point has it; otherwise
    the pair's 80% separation plus the master-to-Q delay at the shallowest point that has both."""
    if q_follows and all(timing["q"] is not None for _, timing in candidates):
        return "q", 0.0
    both = [timing for distance, timing in candidates
            if distance <= DELAY_AT and timing["q"] is not None and timing["pair"] is not None]
    if not both:
        raise FitError(f"no capturing run within {DELAY_AT:g} s of the metastable offset has both Q's crossing "
                       "and the pair's separation, so the master-to-Q delay is unknown")
    return "pair", both[0]["q"] - both[0]["pair"]


def clock_to_q(timing, kind, delay):
    if kind == "q":
        return timing["q"]
    if timing["pair"] is None:
        return None
    return timing["pair"] + delay


def region(distances, times):
    """Index of the first point whose local slope against ln d lies within 10% of the deep slope,
    as every later one does."""
    x = np.log(distances)
    if len(x) < LEAST_POINTS:
        raise FitError(f"{len(x)} points down to the floor, fewer than {LEAST_POINTS}")
    deep = -np.polyfit(x[-DEEP_POINTS:], times[-DEEP_POINTS:], 1)[0]
    if not deep > 0:
        raise FitError(f"the deepest points give a slope of {deep:.3g} s, so clock-to-Q does not grow")
    local = -np.diff(times) / np.diff(x)
    for start, slope in enumerate(local):
        if abs(slope - deep) <= REGION_SLOPE * deep and all(abs(later - deep) <= REGION_SLOPE * deep
                                                           for later in local[start:]):
            return start, deep
    raise FitError("no point has a local slope within 10% of the deep slope")


def fit_points(candidates, q_follows):
    """The log law through (d, timing) points, deepest last: the timing chosen, the regenerative
    region found, then a and tau fitted by least squares."""
    kind, delay = choose_timing(candidates, q_follows)
    usable = [(distance, clock_to_q(timing, kind, delay)) for distance, timing in candidates]
    usable = [(distance, value) for distance, value in usable if value is not None]
    distances = np.array([distance for distance, _ in usable])
    times = np.array([value for _, value in usable])
    start, deep = region(distances, times)
    distances, times = distances[start:], times[start:]
    if len(distances) < LEAST_POINTS:
        raise FitError(f"{len(distances)} points in the regenerative region, fewer than {LEAST_POINTS}")

    model = lmfit.Model(line)
    result = model.fit(times, model.make_params(a=float(times[0] + deep * math.log(distances[0])), tau=deep),
                       x=np.log(distances))
    a, tau = result.params["a"].value, result.params["tau"].value
    if not (math.isfinite(a) and math.isfinite(tau) and tau > 0):
        raise FitError(f"the fit gave a = {a!r} s and tau = {tau!r} s")
    residuals = times - line(np.log(distances), a, tau)
    return {"timing": kind, "delay": delay, "a": a, "tau": tau,
            "points": [[float(distance), float(value)] for distance, value in zip(distances, times)],
            "residual_rms": float(np.sqrt(np.mean(residuals ** 2))), "residual_max": float(np.max(np.abs(residuals))),
            "deep_slope": float(deep)}


def fit_edge(runs, timings, low, high, q_follows):
    """tau and T0 of one data edge from its bisection. q_follows says whether Q, left at the
    saddle, stays on the old data's side, so that its crossing is the master's doing."""
    meta = (low + high) / 2
    bracket = high - low
    candidates = points(runs, timings, meta, bracket)
    if len(candidates) < LEAST_POINTS:
        raise FitError(f"{len(candidates)} capturing points lie between the floor and 1e4 final brackets "
                       f"({DEEPEST_BRACKETS * bracket:.3g} s), fewer than {LEAST_POINTS}")
    fitted = fit_points(candidates, q_follows)
    return {"meta": meta, "bracket": bracket, **fitted, "t0": 2 * math.exp(fitted["a"] / fitted["tau"])}


def slopes(runs, timings, meta, bracket, shallowest):
    """Slopes of the two timings against ln d from the start of the fitted region down to the
    floor, over the points where both are defined, and their relative difference. The deepest
    points, left out of the fit for the uncertainty of their offsets, shift both timings alike."""
    both = [(distance, timing) for distance, timing in points(runs, timings, meta, bracket, deepest=0.0)
            if distance <= shallowest and timing["q"] is not None and timing["pair"] is not None]
    if len(both) < 3:
        return None
    x = np.log([distance for distance, _ in both])
    q = -np.polyfit(x, [timing["q"] for _, timing in both], 1)[0]
    pair = -np.polyfit(x, [timing["pair"] for _, timing in both], 1)[0]
    return {"q": float(q), "pair": float(pair), "difference": float(q / pair - 1), "points": len(both)}


def window(t0, tau, time):
    return t0 * math.exp(-time / tau)


def quick_look(edges):
    """The edge whose window is larger at its own long-offset clock-to-Q plus 10 tau."""
    if not edges:
        raise FitError("no edge to choose from")
    best = None
    for name, edge in edges.items():
        at = edge["long_clock_to_q"] + WINDOW_AT_TAU * edge["tau"]
        size = window(edge["t0"], edge["tau"], at)
        if not math.isfinite(size):
            raise FitError(f"edge {name}: window {size!r} at {at:.3g} s")
        if best is None or size > best[1]:
            best = (name, size, at)
    return {"edge": best[0], "window": best[1], "at": best[2]}
