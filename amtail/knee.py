# Knee and written pair

import math

import numpy as np

from .deck import PS
from .errors import ContourError
from .geometry import fixed_skew_gaps, polyline

def knee_angle(points):
    """Angle of least S + H from a parabola through the three lowest traced points."""
    if len(points) < 3:
        raise ContourError("a knee needs three traced points")
    ordered = sorted(points, key=lambda p: (p[1] + p[2], p[0]))[:3]
    angles = np.array([p[0] for p in ordered])
    widths = np.array([(p[1] + p[2]) / PS for p in ordered])
    low, high = angles.min(), angles.max()
    coefficients = np.polyfit(angles, widths, 2)
    if coefficients[0] <= 0:
        return ordered[0][0]
    vertex = -coefficients[1] / (2 * coefficients[0])
    return float(min(max(vertex, low), high))


def safe_pair(knee, contour):
    """Setup and hold that hold together for every longer skew: the crossing pushed out of every dip.

    The pair is first raised to the independent values. While a traced point lies strictly above and
    beyond it, the coordinate that needs the smaller raise to clear that point is raised, so a dip on
    either side costs the least window. Every raise clears the point that it is taken from, so the
    loop ends."""
    s_written = max(knee[0], contour.s_ind)
    h_written = max(knee[1], contour.h_ind)
    inside = [(s, h) for _, s, h in contour.points() if s > s_written and h > h_written]
    while inside:
        raises = [(s - s_written, 0, s) for s, h in inside] + [(h - h_written, 1, h) for s, h in inside]
        _, axis, value = min(raises)
        if axis == 0:
            s_written = value
        else:
            h_written = value
        inside = [(s, h) for s, h in inside if s > s_written and h > h_written]
    return s_written, h_written


def with_margin(pair, angle, distance):
    """The pair moved a distance further out along the ray at its angle."""
    theta = math.radians(angle)
    return pair[0] + distance * math.cos(theta), pair[1] + distance * math.sin(theta)


# enough halvings to place the written pair far below a femtosecond
MARGIN_HALVINGS = 60


def written_pair(contour, angle, margin):
    """The crossing of the ray at an angle out of every dip, and that pair moved out along the same ray
    until both of its fixed-skew gaps to the traced contour are at least the margin.

    A timing tool reads the hold at the written setup and the setup at the written hold, so the margin is
    set in that frame. Near the knee one distance along the ray shows as up to 1.4 times as much in one
    skew, so the distance is found by bisection on the traced contour."""
    value = contour.rays[angle]
    pair = safe_pair((value[2], value[3]), contour)
    if margin <= 0.0:
        return pair, pair
    line = polyline(contour)

    def least(distance):
        return min(fixed_skew_gaps(contour, with_margin(pair, angle, distance), line))

    # bracket the distance, then halve it
    low, high = 0.0, margin
    for _ in range(MARGIN_HALVINGS):
        if least(high) >= margin:
            break
        low, high = high, 2 * high
    else:
        raise ContourError(f"{contour.arc.name}: no distance along the ray at {angle:g} degrees gives a "
                           f"fixed-skew margin of {margin / PS:g} ps")
    if least(low) >= margin:
        return pair, with_margin(pair, angle, low)
    for _ in range(MARGIN_HALVINGS):
        middle = (low + high) / 2
        if least(middle) >= margin:
            high = middle
        else:
            low = middle
    return pair, with_margin(pair, angle, high)
