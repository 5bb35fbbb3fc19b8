# Starting brackets

import math
from dataclasses import dataclass

from . import deck as decks
from .deck import FIXED, SETUP_AXIS, HOLD_AXIS, Task
from .errors import ContourError
from .geometry import (chord_distance, covers, extended_distance, interpolate_distance, outer_distance, polyline,
                       ray_crossing)


@dataclass
class Prediction:
    """Earlier contours whose weighted sum predicts a new contour, nearest first.

    source names the rule: grid (two earlier points of one grid line extrapolated, or the one earlier
    point), corner (the first corner's value at this point plus the difference between this corner and the
    first at the point's wave predecessor) or scaled (the first corner's value, scaled in the deck by the
    ratio of the reference delays). An angle that not every contour reaches goes to the fallback."""
    contours: list
    weights: tuple = (1.0,)
    source: str = "grid"
    # how far beyond its rays, in spans of its own angles, a contour still predicts
    reach: float = 0.0
    fallback: object = None

    @property
    def first(self):
        return self.contours[0]

    @property
    def scale(self):
        return 1 if self.source == "scaled" else 0

    @property
    def reference(self):
        return self.first.reference if self.source == "scaled" else 0.0

    def value(self, get):
        return sum(weight * get(contour) for weight, contour in zip(self.weights, self.contours))

    def reaches(self, angle):
        return all(covers(contour, angle, self.reach) for contour in self.contours)

    def covers(self, angle):
        if self.reaches(angle):
            return True
        return self.fallback is not None and self.fallback.covers(angle)

    def distance(self, angle):
        if self.reaches(angle):
            return self.value(lambda contour: extended_distance(contour, angle))
        return self.fallback.distance(angle)


def axis(which, relax, lo, hi, **options):
    """A search along one skew with the other relaxed."""
    if which == SETUP_AXIS:
        return Task(FIXED, 0.0, relax, 1.0, 0.0, lo, hi, 0, SETUP_AXIS, **options)
    return Task(FIXED, relax, 0.0, 0.0, 1.0, lo, hi, 0, HOLD_AXIS, **options)


def cold_axis(which, relax):
    """An independent value searched over the whole relaxed range."""
    return axis(which, relax, -relax, relax)


def predicted_axis(prediction, which, relax, half):
    """An independent value half either side of its prediction."""
    value = prediction.value(lambda contour: contour.s_ind if which == SETUP_AXIS else contour.h_ind)
    return axis(which, relax, value - half, value + half, scale=prediction.scale, source=f"{prediction.source}_axis")


def cold_ray(angle, spec):
    """A ray from the anchor, which fails, to its outer end."""
    return decks.ray(angle, 0.0, outer_distance(angle, spec), known=1)


def bound(contour, angle, distance):
    """A verification ray either side of where it crosses the traced contour, each end the distance from
    the contour in the plane. The deck reports an end that misses instead of widening the bracket."""
    try:
        u, alpha = ray_crossing(contour.anchor, angle, polyline(contour))
    except ContourError as error:
        raise ContourError(f"{contour.arc.name}: {error}") from error

    # an end close to the contour along a ray that runs nearly parallel to it is far along the ray
    width = distance / math.sin(math.radians(alpha))
    if u - width <= 0:
        raise ContourError(f"{contour.arc.name}: the inner end of the verification ray at {angle} degrees falls "
                           f"at or behind the anchor ({(u - width) / decks.PS:.3f} ps along the ray)")
    return decks.ray(angle, u - width, u + width, widen=0, source="bound")


def chord(contour, angle, half):
    """A ray between two traced rays, half either side of their chord."""
    u = chord_distance(contour, angle)
    return decks.ray(angle, u - half, u + half, source="chord")


def between(contour, angle, half):
    """A ray between two traced rays, half either side of the distance interpolated in angle."""
    u = interpolate_distance(contour, angle)
    return decks.ray(angle, u - half, u + half, source="chord")


def asymptote(contour, angle, half, outermost):
    """A ray beyond the outermost traced one, where it meets that side's asymptote, half either side in
    the skew that the asymptote fixes."""
    theta = math.radians(angle)
    if angle < outermost:
        u = (contour.h_ind - contour.anchor[1]) / math.sin(theta)
        width = half / math.sin(theta)
    else:
        u = (contour.s_ind - contour.anchor[0]) / math.cos(theta)
        width = half / math.cos(theta)
    return decks.ray(angle, u - width, u + width, source="asymptote")


def predicted_ray(prediction, angle, half):
    """A ray half either side of its predicted distance."""
    u = prediction.distance(angle)
    return decks.ray(angle, u - half, u + half, scale=prediction.scale, source=prediction.source)


def chained(prediction, angle, neighbour, base, half):
    """A ray counted in the deck from its neighbour's crossing, plus the prediction's step between the two
    angles, half either side."""
    step = prediction.distance(angle) - prediction.distance(neighbour)
    return decks.ray(angle, step - half, step + half, base=base, scale=prediction.scale, source="chain")
