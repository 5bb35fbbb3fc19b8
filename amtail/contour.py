# Setup-hold contour

import math
from dataclasses import dataclass, field, replace

from . import brackets
from . import deck as decks
from . import ngspice
from .deck import PS, FROM_ANCHOR, HOLD_AXIS, NO_AXIS, SETUP_AXIS, SINGLE, Mode, deck_values
from .errors import ContourError, NotConverged
from .geometry import MIN_SPACING_DEG, anchors_equal, check_order, fan, open_gaps, refinement_angles
from .knee import knee_angle, written_pair
from .spec import margin_ps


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

    @property
    def key(self):
        """The arc without its corner, to find the same arc at another corner."""
        return (self.cell, self.pin, self.captured, self.constrained, self.related)

    @classmethod
    def stored(cls, cell, pin, corner, point):
        """The arc of a grid or off-grid point of a stored contour file."""
        return cls(cell, pin, point["captured"], corner, point["constrained"], point["related"])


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


def count_sources(sources, result, tasks, anchor):
    """Add a deck's transients and converged points to their sources of prediction, with each point's
    distance from the middle of its starting bracket. The reference and the anchor count as overhead."""
    overhead = sources.setdefault("overhead", {"transients": 0, "points": 0, "errors_ps": []})
    overhead["transients"] += sum(1 for e in result.evaluations if e.mode in (Mode.REFERENCE, Mode.ANCHOR))
    for index, task in enumerate(tasks):
        entry = sources.setdefault(task.source, {"transients": 0, "points": 0, "errors_ps": []})
        entry["transients"] += sum(1 for e in result.evaluations
                                   if e.task == index and e.mode in (Mode.OUTER_END, Mode.INNER_END, Mode.SPLIT))
    for point in result.points:
        task = tasks[point.task]
        entry = sources[task.source]
        entry["points"] += 1
        start = (result.starts or {}).get(point.task)
        if start is not None and task.kind != SINGLE:
            s0, h0 = (0.0, 0.0) if task.axis != NO_AXIS else (anchor if task.kind == FROM_ANCHOR else (task.s0, task.h0))
            found = (point.s_pass - s0) * task.ds + (point.h_pass - h0) * task.dh
            entry["errors_ps"].append(round(abs(found - (start[0] + start[1]) / 2) / PS, 4))


class Tracer:
    """Runs contour decks for one arc, round after round, and keeps what they found.

    The predicted search takes each bracket from its source in the brackets module and splits it from the
    two ends' push-out where they straddle the limit. The halving search, kept for comparison, starts every
    warm bracket warm_bracket_ps either side of the nearest earlier value and splits at the midpoint."""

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

    def run(self, tasks, s_ind=0.0, h_ind=0.0, prediction=None):
        if not self.predicted:
            tasks = [replace(task, secant=0) for task in tasks]
        first_reference = prediction.reference if prediction is not None else 0.0
        values, relax = deck_values(self.kit, self.spec, self.cell, self.arc, tasks, s_ind, h_ind,
                                    self.analytic, self.netlist, first_reference)
        text = decks.render("contour.sp", values)
        folder = self.folder / f"round{self.round}"
        self.round += 1
        result, key, reused = ngspice.run(text, folder, self.kit.spiceinit, decks.CONTOUR_TAGS,
                                          self.files, self.digests, self.cache, decks.parse_contour)
        self.contour.reused += reused
        contour = self.spec["contour"]
        anchor_evals = [e for e in result.evaluations if e.mode == Mode.ANCHOR]
        for point in result.points:
            check_point(point, result.evaluations, contour["tolerance_ps"] * PS,
                        contour["max_steps"], str(folder))
        if anchor_evals and anchor_evals[0].passed:
            raise ContourError(f"{folder}: anchor passes")
        for task, end in result.misses.items():
            if not 0 <= task < len(tasks):
                raise ContourError(f"{folder}: task {task} reports a missed {end} end, but the deck has no "
                                   f"task {task}")
            if tasks[task].widen:
                raise ContourError(f"{folder}: task {task} reports a missed {end} end, but it may widen")
        self.contour.transients += result.count
        self.contour.decks += 1
        self.contour.evaluations += result.evaluations
        return result, relax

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
        count_sources(self.contour.sources, result, tasks, self.contour.anchor)

    def half_width(self, source):
        """Starting half-width of a bracket in seconds, by source of prediction."""
        contour = self.spec["contour"]
        if not self.predicted:
            return contour["warm_bracket_ps"] * PS
        return contour["half_width_ps"][source] * PS

    def axis_tasks(self, relax, prediction=None):
        if prediction is None:
            return [brackets.cold_axis(axis, relax) for axis in (SETUP_AXIS, HOLD_AXIS)]
        half = self.half_width(f"{prediction.source}_axis")
        return [brackets.predicted_axis(prediction, axis, relax, half) for axis in (SETUP_AXIS, HOLD_AXIS)]

    def ray_tasks(self, angles, prediction=None, first=0, root=None):
        """Rays with brackets from this contour's own rays (the chord of the two either side, or beyond the
        outermost one the asymptote of that side), else from the prediction, else cold. first is the index
        of the first ray task in the deck."""
        own = sorted(self.contour.rays)
        planned = {}
        predicted = []
        for angle in angles:
            if len(own) >= 2 and own[0] < angle < own[-1]:
                within = brackets.chord if self.predicted else brackets.between
                planned[angle] = within(self.contour, angle, self.half_width("chord"))
            elif self.predicted and own and len(self.contour.axes) == 2:
                planned[angle] = brackets.asymptote(self.contour, angle, self.half_width("asymptote"), own[0])
            elif prediction is not None and prediction.covers(angle):
                predicted.append(angle)
            else:
                planned[angle] = brackets.cold_ray(angle, self.spec)
        tasks = [planned[angle] for angle in sorted(planned)]
        if not predicted:
            return tasks
        half = self.half_width(prediction.source)
        if not self.predicted:
            return tasks + [brackets.predicted_ray(prediction, angle, half) for angle in predicted]

        # the root, then outwards on either side, each counted from its neighbour
        predicted = sorted(predicted)
        centre = root if root is not None else prediction.first.written_angle
        if centre is None:
            centre = predicted[len(predicted) // 2]
        start = min(range(len(predicted)), key=lambda i: (abs(predicted[i] - centre), predicted[i]))
        index = {predicted[start]: first + len(tasks)}
        tasks.append(brackets.predicted_ray(prediction, predicted[start], half))
        for side in (range(start + 1, len(predicted)), range(start - 1, -1, -1)):
            neighbour = predicted[start]
            for i in side:
                angle = predicted[i]
                index[angle] = first + len(tasks)
                tasks.append(brackets.chained(prediction, angle, neighbour, index[neighbour], self.half_width("chain")))
                neighbour = angle
        return tasks

    def relax(self):
        _, relax = deck_values(self.kit, self.spec, self.cell, self.arc, [decks.ray(45, 0, 1)])
        return relax

    def first_round(self, angles, prediction=None, root=None):
        axes = self.axis_tasks(self.relax(), prediction)
        tasks = axes + self.ray_tasks(angles, prediction, len(axes), root)
        result, _ = self.run(tasks, prediction=prediction)
        self.record(result, tasks)

    def more_rays(self, angles, prediction=None):
        if not angles:
            return
        tasks = self.ray_tasks(angles, prediction)
        result, _ = self.run(tasks, self.contour.s_ind, self.contour.h_ind, prediction)
        if result.anchor is not None and not anchors_equal(result.anchor, self.contour.anchor):
            raise ContourError(f"{self.arc.name}: anchor moved between rounds")
        self.record(result, tasks)

    def refine(self, prediction=None):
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
            room = contour_spec["max_rays"] - len(points)
            new = refinement_angles(points, gaps, room)
            if new:
                self.more_rays(sorted(new), prediction)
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

    def place_knee(self, prediction=None):
        """Rays at the parabola's vertex until it lands on a traced ray, up to the spec's count."""
        angle = None
        for _ in range(self.spec["contour"]["knee_iterations"]):
            angle = round(knee_angle(self.contour.points()), 6)
            traced = [a for a in self.contour.rays if abs(a - angle) < MIN_SPACING_DEG]
            if traced:
                angle = traced[0]
                break
            self.more_rays([angle], prediction)
        value = self.contour.rays[angle]
        self.contour.knee = (value[2], value[3])
        self.contour.knee_angle = angle

    def place_written(self, angle=None, prediction=None):
        """The written pair lies on the ray at the table's written angle, else at this contour's knee, out
        of any dip."""
        if angle is None:
            angle = self.contour.knee_angle
        if angle not in self.contour.rays:
            self.more_rays([angle], prediction)
        self.contour.written_angle = angle
        distance = margin_ps(self.spec, self.arc.corner, self.arc.captured) * PS
        self.contour.pair, self.contour.written = written_pair(self.contour, angle, distance)

    def trace_whole(self, table_angle=None, prediction=None):
        """The whole contour, its knee and its written pair on the table's written angle if one is given."""
        # Every whole contour starts from the same fan and is refined on its own. Starting from an earlier
        # contour's refined angles would fill max_rays at once and leave no ray for the refinement that
        # the chord and asymptote rules ask for.
        self.first_round(fan(self.spec["contour"]["rays"]), prediction)
        self.refine(prediction)
        check_order(self.contour)
        self.place_knee(prediction)
        self.place_written(table_angle, prediction)
        check_order(self.contour)
        self.contour.search_transients = self.contour.transients
        return self.contour

    def trace_knee(self, table_angle, prediction=None):
        """Independent values and the rays either side of the table's written angle."""
        spread = self.spec["contour"]["knee_spread_deg"]
        count = self.spec["contour"]["knee_rays"]
        angles = [table_angle + spread * (i - (count - 1) / 2) / ((count - 1) / 2) for i in range(count)]
        angles = sorted(set(round(min(max(a, 1.0), 89.0), 6) for a in angles) | {table_angle})
        self.first_round(angles, prediction, root=table_angle)
        self.contour.full = False
        check_order(self.contour)
        self.place_written(table_angle, prediction)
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
