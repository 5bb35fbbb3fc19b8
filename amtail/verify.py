# Contour verification

import math

import numpy as np

from . import brackets
from . import geometry
from .deck import FIXED, PS, SINGLE, Mode, Task
from .errors import ContourError, GateError


def verification_angles(contour):
    """Angles midway between traced rays, and one beyond each outermost ray."""
    angles = sorted(contour.rays)
    middles = [(a + b) / 2 for a, b in zip(angles, angles[1:])]
    return [round(angles[0] / 2, 6)] + [round(a, 6) for a in middles] + [round((angles[-1] + 90.0) / 2, 6)]


def distance_to_ray(anchor, angle, point):
    theta = math.radians(angle)
    ds, dh = math.cos(theta), math.sin(theta)
    vs, vh = point[0] - anchor[0], point[1] - anchor[1]
    along = vs * ds + vh * dh
    if along < 0:
        return math.hypot(vs, vh)
    return abs(vs * dh - vh * ds)


def nearest_search_point(contour, angle):
    """The search evaluation closest to a ray from the anchor, the shared anchor aside."""
    best = (float("inf"), None)
    for evaluation in contour.evaluations:
        if evaluation.mode in (Mode.REFERENCE, Mode.ANCHOR):
            continue
        gap = distance_to_ray(contour.anchor, angle, (evaluation.s, evaluation.h))
        best = min(best, (gap, evaluation), key=lambda item: item[0])
    return best


def check_clearance(contour, angles, clearance):
    """No point the search evaluated may lie on a verification ray."""
    for angle in angles:
        gap, evaluation = nearest_search_point(contour, angle)
        if gap < clearance:
            raise ContourError(
                f"{contour.arc.name}: search point ({evaluation.s / PS:.3f}, {evaluation.h / PS:.3f}) ps "
                f"lies {gap / PS:.4f} ps from verification ray {angle}")


def clear_angles(contour, angles, clearance, step=0.02, tries=20):
    """Turn a verification ray by small steps until no search point lies on it."""
    cleared = []
    for angle in angles:
        for k in range(tries + 1):
            candidate = round(angle + step * ((k + 1) // 2) * (1 if k % 2 else -1), 6) if k else angle
            if nearest_search_point(contour, candidate)[0] >= clearance:
                cleared.append(candidate)
                break
        else:
            raise ContourError(f"{contour.arc.name}: no clear verification ray near {angle} degrees")
    return cleared


def missed_end(result, index, end, name, angle):
    """The end on which a verification ray missed, checked against what the deck simulated for it: a
    failing outer end alone, or a passing outer end and then a passing inner end."""
    searched = (Mode.OUTER_END, Mode.INNER_END, Mode.SPLIT)
    simulated = [(e.mode, e.passed) for e in result.evaluations if e.task == index and e.mode in searched]
    expected = {"outer": [(Mode.OUTER_END, False)],
                "inner": [(Mode.OUTER_END, True), (Mode.INNER_END, True)]}[end]
    if simulated != expected:
        raise ContourError(f"{name}: verification ray {angle} missed on its {end} end, but the deck simulated "
                           f"{[(Mode(mode).name.lower(), passed) for mode, passed in simulated]}")
    return [e for e in result.evaluations if e.task == index and e.mode == expected[-1][0]][0]


def verify_contour(tracer, contour, spec):
    """Bisect fresh rays from the same anchor and measure the distance of each crossing from the traced
    contour. Each bracket ends contour_ps either side of the contour, so a ray whose bracket does not
    straddle its crossing lies further off and is reported as a miss, never widened."""
    name = contour.arc.name
    clearance = spec["verify"]["clearance_ps"] * PS
    angles = clear_angles(contour, verification_angles(contour), clearance)
    check_clearance(contour, angles, clearance)
    tasks = [brackets.bound(contour, angle, spec["verify"]["contour_ps"] * PS) for angle in angles]
    result, _ = tracer.run(tasks, contour.s_ind, contour.h_ind)
    if result.anchor is None or not geometry.anchors_equal(result.anchor, contour.anchor):
        raise ContourError(f"{name}: verification anchor differs from the search anchor")

    # every ray gives one point or one miss
    found = {}
    for point in result.points:
        if point.task in found:
            raise ContourError(f"{name}: verification ray {angles[point.task]} gave two points")
        found[point.task] = point
    both = [angles[index] for index in sorted(set(found) & set(result.misses))]
    if both:
        raise ContourError(f"{name}: verification rays {both} gave a point and a miss")
    missing = [angle for index, angle in enumerate(angles) if index not in found and index not in result.misses]
    if missing:
        raise ContourError(f"{name}: verification rays {missing} gave no point")

    # distance of each crossing from the traced polyline
    line = geometry.polyline(contour)
    rows = []
    for index, angle in enumerate(angles):
        if index in found:
            s, h = found[index].s_pass, found[index].h_pass
            error = geometry.distance_to_polyline((s, h), line)
            rows.append({"angle": angle, "s_ps": s / PS, "h_ps": h / PS, "error_ps": error / PS})
        else:
            end = result.misses[index]
            simulated = missed_end(result, index, end, name, angle)
            rows.append({"angle": angle, "s_ps": simulated.s / PS, "h_ps": simulated.h / PS, "error_ps": None,
                         "miss": end})
    return rows


def pair_trials(tracer, s_pair, h_pair, relax):
    """A setup and hold pair must capture in time, and so must each value with the other skew relaxed."""
    trials = [("pair", s_pair, h_pair), ("setup", s_pair, relax), ("hold", relax, h_pair)]
    tasks = [Task(SINGLE, s, h, 0.0, 0.0, 0.0, 0.0) for _, s, h in trials]
    result, _ = tracer.run(tasks)
    rows = []
    for index, (name, s, h) in enumerate(trials):
        found = [e for e in result.evaluations if e.task == index and e.mode == Mode.OUTER_END]
        if len(found) != 1:
            raise ContourError(f"{tracer.arc.name}: pair trial {name} was not simulated once")
        rows.append({"trial": name, "s_ps": s / PS, "h_ps": h / PS, "passed": found[0].passed,
                     "delay_ps": found[0].delay / PS, "reference_ps": result.reference / PS})
    return rows


# the skew held while the other is searched
OTHER_SKEW = {"hold": "setup", "setup": "hold"}


def summary_line(summary):
    """The polyline of a stored contour in ps, its asymptotes continued far out."""
    points = [(s, h) for _, s, h in sorted(summary["points_ps"])]
    return geometry.polyline_of(points, summary["s_ind_ps"], summary["h_ind_ps"], 1e6)


def crossing_at(summary, varied, fixed_ps):
    """Where a stored contour meets a line of one fixed skew, in ps: the hold needed at a setup, or the
    setup needed at a hold. None where the line never passes."""
    if varied not in OTHER_SKEW:
        raise GateError(f"{varied!r} is neither setup nor hold")
    independent = summary["s_ind_ps"] if varied == "hold" else summary["h_ind_ps"]
    return geometry.crossing_at(summary_line(summary), varied, fixed_ps, independent)


def summary_gaps(summary, pair_ps):
    """Hold gap and setup gap of a pair to a stored contour, in ps, minus infinity where none exists."""
    return geometry.gaps_on(summary_line(summary), summary["s_ind_ps"], summary["h_ind_ps"], pair_ps)


def fixed_skew_task(varied, fixed, predicted, half_width):
    """A search along one skew with the other held: the hold needed at a setup, or the setup needed at a hold."""
    if varied == "hold":
        return Task(FIXED, fixed, 0.0, 0.0, 1.0, predicted - half_width, predicted + half_width, source="fixed")
    if varied == "setup":
        return Task(FIXED, 0.0, fixed, 1.0, 0.0, predicted - half_width, predicted + half_width, source="fixed")
    raise GateError(f"{varied!r} is neither setup nor hold")


def needed_skews(tracer, searches, half_width):
    """Bisect each (varied, fixed, predicted) search of one arc in one deck, all in seconds.

    Returns for each search its converged bracket (fail end, pass end) along the varied skew and the
    deck's reference delay. The pass end is the value needed."""
    if not searches:
        raise GateError(f"{tracer.arc.name}: no fixed-skew search to run")
    tasks = [fixed_skew_task(varied, fixed, predicted, half_width) for varied, fixed, predicted in searches]
    result, _ = tracer.run(tasks)
    found = {}
    for point in result.points:
        varied = searches[point.task][0]
        if point.task in found:
            raise ContourError(f"{tracer.arc.name}: fixed-skew search {point.task} gave two points")
        found[point.task] = ((point.h_fail, point.h_pass) if varied == "hold" else (point.s_fail, point.s_pass))
    missing = [index for index in range(len(searches)) if index not in found]
    if missing:
        raise ContourError(f"{tracer.arc.name}: fixed-skew searches {missing} gave no point")
    return [found[index] for index in range(len(searches))], result.reference


def check_written(tracer, contour, relax):
    return pair_trials(tracer, *contour.written, relax)


def finite(values):
    """Refuse a value that is not a finite number, because max() keeps or drops a NaN by its position."""
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise GateError(f"{value!r} is not a finite number to judge")
    return values


def worst(values):
    if not values:
        raise GateError("no value to judge")
    return max(finite(values))


def kit_error(ours, kit, floor):
    """Relative error against the kit, divided by the kit value or the floor, whichever is larger in size."""
    return abs(ours - kit) / max(abs(kit), floor)


def median(values):
    if not values:
        raise GateError("no value for a median")
    return float(np.median(finite(values)))
