# Contour geometry

import math

import numpy as np

from .deck import PS
from .errors import ContourError

MIN_SPACING_DEG = 0.05


def fan(count):
    """Angles in degrees spread evenly in the open quarter."""
    return [90.0 * i / (count + 1) for i in range(1, count + 1)]


def outer_distance(angle, spec):
    contour = spec["contour"]
    reach = (contour["anchor_offset_ps"] + contour["outer_margin_ps"]) * PS
    theta = math.radians(angle)
    return reach / min(math.cos(theta), math.sin(theta))


def angle_of(anchor, s, h):
    return math.degrees(math.atan2(h - anchor[1], s - anchor[0]))


def check_order(contour):
    """Traced points follow each other in angle, and the polyline does not cross itself."""
    points = contour.points()
    for (a1, s1, h1), (a2, s2, h2) in zip(points, points[1:]):
        if not angle_of(contour.anchor, s1, h1) < angle_of(contour.anchor, s2, h2):
            raise ContourError(f"{contour.arc.name}: points at {a1:.3f} and {a2:.3f} degrees are out of angular order")
    segments = [((s1, h1), (s2, h2)) for (_, s1, h1), (_, s2, h2) in zip(points, points[1:])]
    for i, first in enumerate(segments):
        for second in segments[i + 2:]:
            if segments_cross(first, second):
                raise ContourError(f"{contour.arc.name}: the traced contour crosses itself")


def segments_cross(first, second):
    (p1, p2), (q1, q2) = first, second

    def side(a, b, c):
        return (b[0] - a[0]) * (c[1] - a[1]) - (b[1] - a[1]) * (c[0] - a[0])

    d1, d2 = side(q1, q2, p1), side(q1, q2, p2)
    d3, d4 = side(p1, p2, q1), side(p1, p2, q2)
    return d1 * d2 < 0 and d3 * d4 < 0


def chord_gap(point, left, right):
    """Distance of a point from the chord between its neighbours."""
    (s, h), (s1, h1), (s2, h2) = point, left, right
    length = math.hypot(s2 - s1, h2 - h1)
    if length == 0:
        return math.hypot(s - s1, h - h1)
    return abs((s2 - s1) * (h1 - h) - (s1 - s) * (h2 - h1)) / length


def chord_distance(contour, angle):
    """Distance from the anchor along a ray to the chord between the traced points either side of it."""
    angles = sorted(contour.rays)
    left = max(a for a in angles if a < angle)
    right = min(a for a in angles if a > angle)
    (s1, h1), (s2, h2) = [(contour.rays[a][2], contour.rays[a][3]) for a in (left, right)]
    theta = math.radians(angle)
    ds, dh = math.cos(theta), math.sin(theta)
    # anchor + u (ds, dh) = P1 + t (P2 - P1)
    es, eh = s2 - s1, h2 - h1
    determinant = ds * (-eh) - dh * (-es)
    if abs(determinant) < 1e-30:
        return interpolate_distance(contour, angle)
    rs, rh = s1 - contour.anchor[0], h1 - contour.anchor[1]
    return (rs * (-eh) - rh * (-es)) / determinant


def covers(contour, angle, reach=0.0):
    """Whether a contour's rays reach an angle, or lie within reach times their own span of it."""
    if len(contour.rays) < 2:
        return False
    low, high = min(contour.rays), max(contour.rays)
    return low - reach * (high - low) <= angle <= high + reach * (high - low)


def interpolate_distance(contour, angle):
    """Distance from the anchor to a contour at an angle, linear in angle between traced rays."""
    angles = sorted(contour.rays)
    distances = [contour.rays[a][1] for a in angles]
    return float(np.interp(angle, angles, distances))


def extended_distance(contour, angle):
    """Distance to a contour at an angle, linear in angle between its rays and beyond its outermost two."""
    angles = sorted(contour.rays)
    if angles[0] <= angle <= angles[-1]:
        return interpolate_distance(contour, angle)
    a, b = angles[:2] if angle < angles[0] else angles[-2:]
    ua, ub = contour.rays[a][1], contour.rays[b][1]
    return ua + (ub - ua) * (angle - a) / (b - a)


def extrapolation(x, x1, x2):
    """Weights of the values at x1 (nearer) and x2 that extrapolate linearly to x."""
    if x1 == x2:
        raise ContourError(f"cannot extrapolate from two points at {x1}")
    r = (x - x1) / (x1 - x2)
    return (1.0 + r, -r)


def anchors_equal(first, second):
    return abs(first[0] - second[0]) < 1e-15 and abs(first[1] - second[1]) < 1e-15


def polyline_of(points, s_ind, h_ind, far):
    """Crossings given in order of angle, with the asymptotes continued to a far point, from the hold axis
    round to the setup axis."""
    return [(s_ind, far)] + [(s, h) for s, h in reversed(points)] + [(far, h_ind)]


def polyline(contour, far=1e-6):
    """Traced points with the asymptotes continued far out, from the hold axis round to the setup axis."""
    return polyline_of([(s, h) for _, s, h in contour.points()], contour.s_ind, contour.h_ind, far)


def ray_crossing(anchor, angle, line):
    """Distance along a ray from the anchor to its nearest crossing with a polyline, and the angle in
    degrees, from 0 to 90, between the ray and the segment that it crosses."""
    theta = math.radians(angle)
    ds, dh = math.cos(theta), math.sin(theta)
    found = []
    for (s1, h1), (s2, h2) in zip(line, line[1:]):
        # anchor + u (ds, dh) = P1 + t (P2 - P1)
        es, eh = s2 - s1, h2 - h1
        length = math.hypot(es, eh)
        determinant = es * dh - eh * ds
        if length == 0 or abs(determinant) < 1e-12 * length:
            continue
        rs, rh = s1 - anchor[0], h1 - anchor[1]
        u = (es * rh - eh * rs) / determinant
        t = (ds * rh - dh * rs) / determinant
        if u > 0 and 0.0 <= t <= 1.0:
            found.append((u, math.degrees(math.asin(min(1.0, abs(determinant) / length)))))
    if not found:
        raise ContourError(f"the ray at {angle} degrees crosses no segment of the contour")
    return min(found)


def distance_to_polyline(point, line):
    best = float("inf")
    x, y = point
    for (x1, y1), (x2, y2) in zip(line, line[1:]):
        dx, dy = x2 - x1, y2 - y1
        length = dx * dx + dy * dy
        t = 0.0 if length == 0 else max(0.0, min(1.0, ((x - x1) * dx + (y - y1) * dy) / length))
        best = min(best, math.hypot(x - (x1 + t * dx), y - (y1 + t * dy)))
    return best


def crossing_at(line, varied, fixed, independent):
    """Where a polyline of the contour meets a line of one fixed skew: the hold needed at a setup, or the
    setup needed at a hold, in the line's own unit.

    The crossing farthest out is taken, because every point beyond it along the line passes. A line that
    stays below the independent value of its fixed skew never passes, so it gives None."""
    if varied == "hold":
        along, across = 0, 1
    elif varied == "setup":
        along, across = 1, 0
    else:
        raise ContourError(f"{varied!r} is neither setup nor hold")
    if fixed < independent:
        return None
    found = []
    for first, second in zip(line, line[1:]):
        low, high = sorted((first[along], second[along]))
        if not low <= fixed <= high:
            continue
        if first[along] == second[along]:
            found.append(max(first[across], second[across]))
        else:
            share = (fixed - first[along]) / (second[along] - first[along])
            found.append(first[across] + share * (second[across] - first[across]))
    return max(found) if found else None


def gaps_on(line, s_ind, h_ind, pair):
    """Hold of a pair less the hold needed at its setup, and setup less the setup needed at its hold, read
    from a polyline of the contour. A value below its independent value has no gap, and gives minus infinity."""
    needed_hold = crossing_at(line, "hold", pair[0], s_ind)
    needed_setup = crossing_at(line, "setup", pair[1], h_ind)
    return (-math.inf if needed_hold is None else pair[1] - needed_hold,
            -math.inf if needed_setup is None else pair[0] - needed_setup)


def fixed_skew_gaps(contour, pair, line=None):
    """The fixed-skew gaps of a pair to a traced contour, in seconds."""
    return gaps_on(line or polyline(contour), contour.s_ind, contour.h_ind, pair)


def open_gaps(points, s_ind, h_ind, chord):
    """Crossings by angle that lie more than chord off the chord of their neighbours, or for the outermost
    two off their asymptote, as (distance, angle, side) with side "chord", "hold" or "setup"."""
    ordered = sorted(points)
    gaps = []
    for left, angle, right in zip(ordered, ordered[1:], ordered[2:]):
        gap = chord_gap(points[angle], points[left], points[right])
        if gap > chord:
            gaps.append((gap, angle, "chord"))
    low, high = ordered[0], ordered[-1]
    if abs(points[low][1] - h_ind) > chord:
        gaps.append((abs(points[low][1] - h_ind), low, "hold"))
    if abs(points[high][0] - s_ind) > chord:
        gaps.append((abs(points[high][0] - s_ind), high, "setup"))
    return gaps


def refinement_angles(points, gaps, room):
    """New rays for open gaps, at most room of them, widest gap first: either side of an off-chord point,
    and halfway from an outermost ray to its axis."""
    ordered = sorted(points)
    wanted = {}
    for gap, angle, side in gaps:
        if side == "chord":
            index = ordered.index(angle)
            for a, b in ((ordered[index - 1], angle), (angle, ordered[index + 1])):
                if b - a >= 2 * MIN_SPACING_DEG:
                    middle = round((a + b) / 2, 6)
                    wanted[middle] = max(wanted.get(middle, 0.0), gap)
        elif side == "hold" and angle >= 2 * MIN_SPACING_DEG:
            wanted[round(angle / 2, 6)] = float("inf")
        elif side == "setup" and 90.0 - angle >= 2 * MIN_SPACING_DEG:
            wanted[round((angle + 90.0) / 2, 6)] = float("inf")
    return sorted(wanted, key=lambda a: (-wanted[a], a))[:max(room, 0)]
