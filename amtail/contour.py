# Setup-hold contour

import math
from dataclasses import dataclass, field, replace

import numpy as np

from . import deck as decks
from . import ngspice
from .deck import PS, Task, FIXED, SINGLE, FROM_ANCHOR, NO_AXIS, SETUP_AXIS, HOLD_AXIS
from .errors import ContourError, NotConverged


@dataclass
class Arc:
    cell: str
    pin: str
    captured: int
    corner: str
    constrained: float
    related: float

    @property
    def name(self):
        return f"{self.cell}/{self.pin}/c{self.captured}/{self.constrained:g}_{self.related:g}"


@dataclass
class Contour:
    arc: Arc
    reference: float = 0.0
    s_ind: float = 0.0
    h_ind: float = 0.0
    anchor: tuple = (0.0, 0.0)
    rays: dict = field(default_factory=dict)       # angle -> (u_fail, u_pass, s_pass, h_pass, steps)
    axes: dict = field(default_factory=dict)       # axis -> (fail, pass, steps) along its own skew
    evaluations: list = field(default_factory=list)
    knee: tuple = None
    knee_angle: float = None
    written_angle: float = None
    pair: tuple = None
    written: tuple = None
    transients: int = 0
    search_transients: int = 0
    reused: int = 0
    decks: int = 0
    full: bool = True
    # source of prediction -> transients, converged points and distances of the found crossing from the
    # middle of the starting bracket
    sources: dict = field(default_factory=dict)

    def points(self):
        """Traced crossings (pass ends) in order of angle."""
        return [(angle, value[2], value[3]) for angle, value in sorted(self.rays.items())]

    def summary(self):
        return {
            "arc": self.arc.name,
            "reference_ps": self.reference / PS,
            "s_ind_ps": self.s_ind / PS,
            "h_ind_ps": self.h_ind / PS,
            "anchor_ps": [x / PS for x in self.anchor],
            "points_ps": [[a, s / PS, h / PS] for a, s, h in self.points()],
            "brackets_ps": [[a, v[0] / PS, v[1] / PS, v[4]] for a, v in sorted(self.rays.items())],
            "axis_brackets_ps": ([[v[0] / PS, v[1] / PS, v[2]] for v in (self.axes[SETUP_AXIS], self.axes[HOLD_AXIS])]
                                 if len(self.axes) == 2 else None),
            "knee_ps": [x / PS for x in self.knee] if self.knee else None,
            "knee_angle": self.knee_angle,
            "written_angle": self.written_angle,
            "pair_ps": [x / PS for x in self.pair] if self.pair else None,
            "written_ps": [x / PS for x in self.written] if self.written else None,
            "transients": self.search_transients,
            "all_transients": self.transients,
            "decks": self.decks,
            "full": self.full,
            "sources": self.sources,
        }


# Deck set-up

def evaluation_limit(count, max_steps, max_expansions):
    """Most evaluations a deck of count tasks may make: the reference and the anchor, then for each
    task both ends, every widening and every step, with one spare."""
    return 2 + count * (2 + max_expansions + max_steps + 1)


@dataclass
class AnalyticDelay:
    """A delay in seconds as a control-language expression of s and h, negative where nothing is
    captured, and a condition that holds where the output ends on the captured rail, for running the
    deck's search without a transient."""
    expression: str
    level: str = "1"


def deck_values(kit, spec, cell, arc, tasks, s_ind=0.0, h_ind=0.0, analytic=None, netlist=None,
                carried_reference=0.0):
    contour = spec["contour"]
    cellspec = spec["cells"][cell]
    corner = spec["corner"][arc.corner]
    ports = kit.present[cell]
    nets = []
    for port in ports:
        if port == cellspec["clock"]:
            nets.append("clk")
        elif port == arc.pin:
            nets.append("data")
        else:
            nets.append(port.lower())
    held = []
    for port in ports:
        if port in (cellspec["clock"], arc.pin, "VDD", "VSS") or port in cellspec["outputs"]:
            continue
        if port in cellspec["held"]:
            level = corner["vdd"] if cellspec["held"][port] else 0.0
        elif port in cellspec["data"]:
            level = 0.0 if arc.captured else corner["vdd"]
        else:
            raise ContourError(f"{cell}: pin {port} has no level in the spec")
        held.append(f"V_{port} {port.lower()} 0 {level}")
    _, template = kit.template("delay")
    load = template["index_2"][contour["load_index"] - 1] * kit.load_unit
    loads = [f"C_{port} {port.lower()} 0 {decks.number(load)}" for port in cellspec["outputs"]]

    clock_ramp = decks.ramps(kit, arc.related)
    data_ramp = decks.ramps(kit, arc.constrained)
    relax = max(clock_ramp, data_ramp) + contour["relax_ns"] * 1e-9
    rising = cellspec["edge"] == "rising"
    if not rising:
        raise ContourError(f"{cell}: falling-edge cells are not built yet")
    # compose reads "a -b" as a difference, so every entry is set on its own line
    lines = []
    for name in ("kind", "s0", "h0", "ds", "dh", "lo", "hi", "known", "axis", "secant", "scale", "base"):
        lines.append(f"let t_{name} = vector({len(tasks) + 1})")
        lines += [f"let t_{name}[{index}] = {decks.number(getattr(task, name))}" for index, task in enumerate(tasks)]
    for index, task in enumerate(tasks):
        if task.base >= index:
            raise ContourError(f"task {index} is counted from task {task.base}, which does not come before it")
    lines.append(f"let t_u = vector({len(tasks) + 1})")
    dry = 0
    if isinstance(analytic, AnalyticDelay):
        dry = 2
    elif analytic:
        dry = 1
    return {
        "CELL": cell,
        "CORNER": arc.corner,
        "CAPTURED": arc.captured,
        "MODELS": kit.model_library,
        "PROCESS": corner["process"],
        "NETLIST": netlist or kit.netlist,
        "TEMP": corner["temp"],
        "VDD": corner["vdd"],
        "HELD": "\n".join(held),
        "PORTS": " ".join(nets),
        "LOADS": "\n".join(loads),
        "OUTPUT": cellspec["measured"].lower(),
        "CLOCK_RAMP": decks.number(clock_ramp),
        "DATA_RAMP": decks.number(data_ramp),
        "CLOCK_FRACTION": decks.crossing_fraction(kit, True),
        "DATA_FRACTION_1": decks.crossing_fraction(kit, bool(arc.captured)),
        "DATA_FRACTION_2": decks.crossing_fraction(kit, not arc.captured),
        "OUTPUT_THRESHOLD": decks.number(corner["vdd"] * kit.header["output_threshold_pct_rise"] / 100.0),
        "RELAX": decks.number(relax),
        "CLOCK_HIGH": decks.number(contour["clock_high_ns"] * 1e-9),
        "CLOCK_LOW": decks.number(contour["clock_low_ns"] * 1e-9),
        "PUSHOUT": spec["criterion"]["pushout_pct"] / 100.0,
        "SETTLE": contour["settle_delays"],
        "FINAL_LEVEL": spec["criterion"]["final_level_pct"] / 100.0,
        "TOLERANCE": decks.number(contour["tolerance_ps"] * PS),
        "MAX_STEPS": contour["max_steps"],
        "MAX_EXPANSIONS": contour["max_expansions"],
        "MAX_EVALUATIONS": evaluation_limit(len(tasks), contour["max_steps"], contour["max_expansions"]),
        "STEP": decks.number(contour["step_ps"] * PS),
        "ANCHOR_OFFSET": decks.number(contour["anchor_offset_ps"] * PS),
        "DRY": dry,
        "ANALYTIC": analytic if dry == 1 else "0",
        "ANALYTIC_DELAY": analytic.expression if dry == 2 else "0",
        "ANALYTIC_LEVEL": analytic.level if dry == 2 else "1",
        "SPLIT_CLAMP": decks.number(contour["split_clamp"]),
        "CARRIED_REFERENCE": decks.number(carried_reference),
        "S_IND": decks.number(s_ind),
        "H_IND": decks.number(h_ind),
        "NTASK": len(tasks),
        "TASKS": "\n".join(lines),
    }, relax


# Geometry

MIN_SPACING_DEG = 0.05

def fan(count):
    """Angles in degrees spread evenly in the open quarter."""
    return [90.0 * i / (count + 1) for i in range(1, count + 1)]


def outer_distance(angle, spec):
    contour = spec["contour"]
    reach = (contour["anchor_offset_ps"] + contour["outer_margin_ps"]) * PS
    theta = math.radians(angle)
    return reach / min(math.cos(theta), math.sin(theta))


def converged(point, tolerance, max_steps):
    width_s = abs(point.s_pass - point.s_fail)
    width_h = abs(point.h_pass - point.h_fail)
    return width_s <= tolerance * (1 + 1e-9) and width_h <= tolerance * (1 + 1e-9) and point.steps <= max_steps


def check_point(point, evaluations, tolerance, max_steps, source):
    """Python's own check: both ends simulated, inner failed, outer passed, narrow enough."""
    close = lambda e, s, h: abs(e.s - s) < 2e-18 + 1e-9 * abs(s) and abs(e.h - h) < 2e-18 + 1e-9 * abs(h)
    failing = [e for e in evaluations if close(e, point.s_fail, point.h_fail) and not e.passed]
    passing = [e for e in evaluations if close(e, point.s_pass, point.h_pass) and e.passed]
    if not failing:
        raise ContourError(f"{source}: task {point.task}: inner end ({point.s_fail / PS:.3f}, {point.h_fail / PS:.3f}) ps was not simulated failing")
    if not passing:
        raise ContourError(f"{source}: task {point.task}: outer end ({point.s_pass / PS:.3f}, {point.h_pass / PS:.3f}) ps was not simulated passing")
    if not converged(point, tolerance, max_steps):
        raise NotConverged(
            f"{source}: task {point.task} did not converge: bracket {abs(point.s_pass - point.s_fail) / PS:.4f} x "
            f"{abs(point.h_pass - point.h_fail) / PS:.4f} ps after {point.steps} steps")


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


@dataclass
class Prior:
    """Earlier contours a new one is predicted from, nearest first. Two contours of one grid line are
    extrapolated linearly with the weights given; a contour of another corner is scaled in the deck by the
    ratio of the reference delays."""
    contours: list
    weights: tuple = (1.0,)
    source: str = "grid"
    # how far beyond its rays, in spans of its own angles, a contour still predicts
    reach: float = 0.0

    @property
    def first(self):
        return self.contours[0]

    @property
    def scale(self):
        return 1 if self.source == "corner" else 0

    @property
    def reference(self):
        return self.first.reference if self.source == "corner" else 0.0

    def value(self, get):
        values = [get(c) for c in self.contours]
        if len(values) == len(self.weights) and all(v is not None for v in values):
            return sum(w * v for w, v in zip(self.weights, values))
        return values[0]

    def covers(self, angle):
        return covers(self.first, angle, self.reach)

    def distance(self, angle):
        return self.value(lambda c: extended_distance(c, angle) if covers(c, angle, self.reach) else None)


def polyline_of(points, s_ind, h_ind, far):
    """Crossings given in order of angle, with the asymptotes continued to a far point, from the hold axis
    round to the setup axis."""
    return [(s_ind, far)] + [(s, h) for s, h in reversed(points)] + [(far, h_ind)]


def polyline(contour, far=1e-6):
    """Traced points with the asymptotes continued far out, from the hold axis round to the setup axis."""
    return polyline_of([(s, h) for _, s, h in contour.points()], contour.s_ind, contour.h_ind, far)


def distance_to_polyline(point, line):
    best = float("inf")
    x, y = point
    for (x1, y1), (x2, y2) in zip(line, line[1:]):
        dx, dy = x2 - x1, y2 - y1
        length = dx * dx + dy * dy
        t = 0.0 if length == 0 else max(0.0, min(1.0, ((x - x1) * dx + (y - y1) * dy) / length))
        best = min(best, math.hypot(x - (x1 + t * dx), y - (y1 + t * dy)))
    return best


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
    either side costs the least window."""
    s_written = max(knee[0], contour.s_ind)
    h_written = max(knee[1], contour.h_ind)
    points = [(s, h) for _, s, h in contour.points()]
    for _ in range(len(points) + 1):
        inside = [(s, h) for s, h in points if s > s_written and h > h_written]
        if not inside:
            return s_written, h_written
        raises = [(s - s_written, 0, s) for s, h in inside] + [(h - h_written, 1, h) for s, h in inside]
        _, axis, value = min(raises)
        if axis == 0:
            s_written = value
        else:
            h_written = value
    raise ContourError(f"{contour.arc.name}: the written pair did not settle outside the contour")


def margin(spec, corner, captured):
    """Written margin of a corner and captured value in seconds, the lesser fixed-skew gap of every written
    pair. A corner without a measured margin cannot be written."""
    values = spec["corner"][corner].get("margin_ps")
    if values is None:
        raise ContourError(f"{spec.get('path', 'spec')}: corner.{corner}.margin_ps: no measured margin for this corner")
    return values[captured] * PS


def with_margin(pair, angle, distance):
    """The pair moved a distance further out along the ray at its angle."""
    theta = math.radians(angle)
    return pair[0] + distance * math.cos(theta), pair[1] + distance * math.sin(theta)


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


# Runs

class Tracer:
    """Runs contour decks for one arc, round after round, and keeps what they found.

    Brackets are predicted as the spec's search asks. With search = "predicted" a ray between two traced
    rays of this contour starts chord_bracket_ps either side of their chord, a ray beyond its outermost
    one starts on that side's asymptote, a ray next to one traced in the same deck starts chord_bracket_ps
    either side of it plus the step of the prior contour between the two angles, and a value carried from
    another grid point or corner starts warm_bracket_ps either side;
    the split point comes from the two ends' push-out where they straddle the limit. With search =
    "halving" every warm bracket starts warm_bracket_ps either side of the nearest earlier value, as
    before the predicted search, and every split is the midpoint."""

    def __init__(self, kit, spec, cell, arc, folder, cache, netlist=None, files=None, analytic=None):
        self.kit = kit
        self.analytic = analytic
        self.spec = spec
        self.cell = cell
        self.arc = arc
        self.folder = folder
        self.cache = cache
        self.netlist = netlist
        self.files = files if files is not None else kit.loaded_files()
        self.digests = kit.digests() if files is None else None
        self.contour = Contour(arc)
        self.round = 0
        self.predicted = spec["contour"]["search"] == "predicted"

    def run(self, tasks, s_ind=0.0, h_ind=0.0, prior=None):
        if not self.predicted:
            tasks = [replace(task, secant=0) for task in tasks]
        carried_reference = prior.reference if prior is not None else 0.0
        values, relax = deck_values(self.kit, self.spec, self.cell, self.arc, tasks, s_ind, h_ind,
                                    self.analytic, self.netlist, carried_reference)
        text = decks.render("contour.sp", values)
        folder = self.folder / f"round{self.round}"
        self.round += 1
        result, key, reused = ngspice.run(text, folder, self.kit.spiceinit, decks.CONTOUR_TAGS,
                                          self.files, self.digests, self.cache, decks.parse_contour)
        self.contour.reused += reused
        contour = self.spec["contour"]
        anchor_evals = [e for e in result.evaluations if e.mode == 4]
        for point in result.points:
            check_point(point, result.evaluations, contour["tolerance_ps"] * PS,
                        contour["max_steps"], str(folder))
        if anchor_evals and anchor_evals[0].passed:
            raise ContourError(f"{folder}: anchor passes")
        self.contour.transients += result.count
        self.contour.decks += 1
        self.contour.evaluations += result.evaluations
        return result, relax

    def count_sources(self, result, tasks):
        """Transients and converged points by source of prediction; the reference and the anchor are
        counted as overhead."""
        sources = self.contour.sources
        overhead = sources.setdefault("overhead", {"transients": 0, "points": 0, "errors_ps": []})
        overhead["transients"] += sum(1 for e in result.evaluations if e.mode in (0, 4))
        for index, task in enumerate(tasks):
            entry = sources.setdefault(task.source, {"transients": 0, "points": 0, "errors_ps": []})
            entry["transients"] += sum(1 for e in result.evaluations if e.task == index and e.mode in (1, 2, 3))
        for point in result.points:
            task = tasks[point.task]
            entry = sources[task.source]
            entry["points"] += 1
            start = (result.starts or {}).get(point.task)
            if start is not None and task.kind != SINGLE:
                s0, h0 = (0.0, 0.0) if task.axis != NO_AXIS else (
                    self.contour.anchor if task.kind == FROM_ANCHOR else (task.s0, task.h0))
                found = (point.s_pass - s0) * task.ds + (point.h_pass - h0) * task.dh
                entry["errors_ps"].append(round(abs(found - (start[0] + start[1]) / 2) / PS, 4))

    def record(self, result, tasks):
        if result.anchor is not None:
            self.contour.anchor = result.anchor
        for point in result.points:
            task = tasks[point.task]
            if task.axis == SETUP_AXIS:
                self.contour.s_ind = point.s_pass
                self.contour.axes[SETUP_AXIS] = (point.s_fail, point.s_pass, point.steps)
            elif task.axis == HOLD_AXIS:
                self.contour.h_ind = point.h_pass
                self.contour.axes[HOLD_AXIS] = (point.h_fail, point.h_pass, point.steps)
            else:
                s0, h0 = self.contour.anchor if task.kind == FROM_ANCHOR else (task.s0, task.h0)
                u_fail = math.hypot(point.s_fail - s0, point.h_fail - h0)
                u_pass = math.hypot(point.s_pass - s0, point.h_pass - h0)
                self.contour.rays[task.angle] = (u_fail, u_pass, point.s_pass, point.h_pass, point.steps)
        self.contour.reference = result.reference
        self.count_sources(result, tasks)

    def axis_tasks(self, relax, prior=None):
        warm = self.spec["contour"]["warm_bracket_ps"] * PS
        if prior is None:
            setup = Task(FIXED, 0.0, relax, 1.0, 0.0, -relax, relax, 0, SETUP_AXIS)
            hold = Task(FIXED, relax, 0.0, 0.0, 1.0, -relax, relax, 0, HOLD_AXIS)
        else:
            s_ind, h_ind = prior.value(lambda c: c.s_ind), prior.value(lambda c: c.h_ind)
            options = {"scale": prior.scale, "source": prior.source}
            setup = Task(FIXED, 0.0, relax, 1.0, 0.0, s_ind - warm, s_ind + warm, 0, SETUP_AXIS, **options)
            hold = Task(FIXED, relax, 0.0, 0.0, 1.0, h_ind - warm, h_ind + warm, 0, HOLD_AXIS, **options)
        return [setup, hold]

    def ray_tasks(self, angles, prior=None, first=0, root=None):
        """Rays with brackets from this contour's own rays (the chord of the two either side, or beyond the
        outermost one the asymptote of that side), else from the prior, else cold.

        In the predicted search, rays that only the prior covers are chained: the one nearest the root
        angle starts from the prior, and each further one from its traced neighbour in the same deck plus
        the prior's step between the two angles. first is the index of the first ray task in the deck."""
        contour = self.spec["contour"]
        warm = contour["warm_bracket_ps"] * PS
        chord = contour["chord_bracket_ps"] * PS if self.predicted else warm
        own = sorted(self.contour.rays)
        planned = {}
        carried = []
        for angle in angles:
            if len(own) >= 2 and own[0] < angle < own[-1]:
                u = chord_distance(self.contour, angle) if self.predicted else interpolate_distance(self.contour, angle)
                planned[angle] = decks.ray(angle, u - chord, u + chord, source="chord")
            elif self.predicted and own and len(self.contour.axes) == 2:
                # beyond this contour's outermost ray: where the ray meets the asymptote of that side, 2 ps
                # either side in the skew that the asymptote fixes
                theta = math.radians(angle)
                if angle < own[0]:
                    u = (self.contour.h_ind - self.contour.anchor[1]) / math.sin(theta)
                    width = chord / math.sin(theta)
                else:
                    u = (self.contour.s_ind - self.contour.anchor[0]) / math.cos(theta)
                    width = chord / math.cos(theta)
                planned[angle] = decks.ray(angle, u - width, u + width, source="asymptote")
            elif prior is not None and prior.covers(angle):
                carried.append(angle)
            else:
                planned[angle] = decks.ray(angle, 0.0, outer_distance(angle, self.spec), known=1)
        order = sorted(planned)
        tasks = [planned[a] for a in order]
        if not carried:
            return tasks
        options = {"scale": prior.scale, "source": prior.source}
        if not self.predicted:
            for angle in carried:
                u = prior.distance(angle)
                tasks.append(decks.ray(angle, u - warm, u + warm, **options))
            return tasks

        # the root, then outwards on either side, each counted from its neighbour
        carried = sorted(carried)
        centre = root if root is not None else prior.first.written_angle
        if centre is None:
            centre = carried[len(carried) // 2]
        start = min(range(len(carried)), key=lambda i: (abs(carried[i] - centre), carried[i]))
        u = prior.distance(carried[start])
        index = {carried[start]: first + len(tasks)}
        tasks.append(decks.ray(carried[start], u - warm, u + warm, **options))
        for side in (range(start + 1, len(carried)), range(start - 1, -1, -1)):
            neighbour = carried[start]
            for i in side:
                angle = carried[i]
                step = prior.distance(angle) - prior.distance(neighbour)
                index[angle] = first + len(tasks)
                tasks.append(decks.ray(angle, step - chord, step + chord, base=index[neighbour],
                                       scale=prior.scale, source="chain"))
                neighbour = angle
        return tasks

    def relax(self):
        _, relax = deck_values(self.kit, self.spec, self.cell, self.arc, [decks.ray(45, 0, 1)])
        return relax

    def first_round(self, angles, prior=None, root=None):
        axes = self.axis_tasks(self.relax(), prior)
        tasks = axes + self.ray_tasks(angles, prior, len(axes), root)
        result, _ = self.run(tasks, prior=prior)
        self.record(result, tasks)

    def more_rays(self, angles, prior=None):
        if not angles:
            return
        tasks = self.ray_tasks(angles, prior)
        result, _ = self.run(tasks, self.contour.s_ind, self.contour.h_ind, prior)
        if result.anchor is not None and not anchors_equal(result.anchor, self.contour.anchor):
            raise ContourError(f"{self.arc.name}: anchor moved between rounds")
        self.record(result, tasks)

    def refine(self, prior=None):
        """Rays either side of every point that lies off its neighbours' chord, and towards an axis
        until its asymptote holds. A gap still open when max_rays or the spacing floor stops the rays
        leaves the contour unconverged."""
        contour_spec = self.spec["contour"]
        chord = contour_spec["chord_ps"] * PS
        while True:
            # check what was traced
            points = {a: (v[2], v[3]) for a, v in self.contour.rays.items()}
            if not points:
                raise ContourError(f"{self.arc.name}: no traced ray to refine")
            values = [x for point in points.values() for x in point] + [self.contour.s_ind, self.contour.h_ind]
            if not all(math.isfinite(x) for x in values):
                raise ContourError(f"{self.arc.name}: a traced crossing or independent value is not a number")

            # ask for rays either side of an off-chord point and halfway to an axis
            gaps = open_gaps(points, self.contour.s_ind, self.contour.h_ind, chord)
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
            room = contour_spec["max_rays"] - len(points)
            new = sorted(wanted, key=lambda a: (-wanted[a], a))[:max(room, 0)]
            if new:
                self.more_rays(sorted(new), prior)
                continue

            # refuse a contour left with an open gap
            if gaps:
                gap, angle, side = max(gaps)
                what = "chord gap" if side == "chord" else f"distance from the {side} asymptote"
                limit = (f"max_rays = {contour_spec['max_rays']}" if room <= 0
                         else f"the {MIN_SPACING_DEG:g} degree spacing floor")
                raise NotConverged(
                    f"{self.arc.name}: refinement stopped by {limit} at {len(points)} rays with a {what} of "
                    f"{gap / PS:.3f} ps at {angle:g} degrees, above chord_ps = {contour_spec['chord_ps']:g}")
            return

    def place_knee(self, prior=None):
        """Rays at the parabola's vertex until it lands on a traced ray, up to the spec's count."""
        angle = None
        for _ in range(self.spec["contour"]["knee_iterations"]):
            angle = round(knee_angle(self.contour.points()), 6)
            traced = [a for a in self.contour.rays if abs(a - angle) < MIN_SPACING_DEG]
            if traced:
                angle = traced[0]
                break
            self.more_rays([angle], prior)
        value = self.contour.rays[angle]
        self.contour.knee = (value[2], value[3])
        self.contour.knee_angle = angle

    def place_written(self, previous=None, prior=None):
        """The written pair lies on the ray at the knee angle of the table's first point, out of any dip."""
        angle = previous.written_angle if previous is not None else self.contour.knee_angle
        if angle not in self.contour.rays:
            self.more_rays([angle], prior)
        self.contour.written_angle = angle
        distance = margin(self.spec, self.arc.corner, self.arc.captured)
        self.contour.pair, self.contour.written = written_pair(self.contour, angle, distance)

    def full(self, previous=None, prior=None):
        """The whole contour. previous is the table's earlier point of this corner, whose written angle
        this one takes; prior is what the brackets are predicted from."""
        # Every full contour starts from the same fan and is refined on its own. Starting from an earlier
        # contour's refined angles would fill max_rays at once and leave no ray for the refinement that
        # the chord and asymptote rules ask for.
        self.first_round(fan(self.spec["contour"]["rays"]), prior)
        self.refine(prior)
        check_order(self.contour)
        self.place_knee(prior)
        self.place_written(previous, prior)
        check_order(self.contour)
        self.contour.search_transients = self.contour.transients
        return self.contour

    def local(self, previous, prior=None):
        """Independent values and the rays either side of the written angle, without a whole contour."""
        spread = self.spec["contour"]["knee_spread_deg"]
        count = self.spec["contour"]["knee_rays"]
        centre = previous.written_angle
        angles = [centre + spread * (i - (count - 1) / 2) / ((count - 1) / 2) for i in range(count)]
        angles = sorted(set(round(min(max(a, 1.0), 89.0), 6) for a in angles) | {centre})
        self.first_round(angles, prior, root=centre)
        self.contour.full = False
        check_order(self.contour)
        self.place_written(previous, prior)
        self.contour.search_transients = self.contour.transients
        return self.contour


def from_summary(arc, summary):
    """A stored contour summary as a contour that later brackets can be predicted from."""
    contour = Contour(arc)
    contour.reference = summary["reference_ps"] * PS
    contour.s_ind = summary["s_ind_ps"] * PS
    contour.h_ind = summary["h_ind_ps"] * PS
    contour.anchor = tuple(x * PS for x in summary["anchor_ps"])
    points = {angle: (s, h) for angle, s, h in summary["points_ps"]}
    for angle, u_fail, u_pass, steps in summary["brackets_ps"]:
        s, h = points[angle]
        contour.rays[angle] = (u_fail * PS, u_pass * PS, s * PS, h * PS, steps)
    contour.written_angle = summary["written_angle"]
    contour.full = summary["full"]
    return contour


def anchors_equal(first, second):
    return abs(first[0] - second[0]) < 1e-15 and abs(first[1] - second[1]) < 1e-15


def interpolate_distance(contour, angle):
    """Distance from the anchor to a contour at an angle, linear in angle between traced rays."""
    angles = sorted(contour.rays)
    distances = [contour.rays[a][1] for a in angles]
    return float(np.interp(angle, angles, distances))
