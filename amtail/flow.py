# Characterisation flow

import csv
import json
from dataclasses import dataclass, field
from pathlib import Path

from . import folders
from . import kit as kits
from . import results as stored
from . import spec as speclib
from . import verify
from .brackets import Prediction
from .contour import Arc, Tracer, from_summary
from .geometry import extrapolation
from .deck import PS
from .errors import AmtailError, NotConverged
from .jobs import Job, LogLines, add_costs, run_all


@dataclass
class Traced:
    contour: object
    tracer: object = None
    unconverged: str = None
    # the same corner's contour at the wave predecessor
    predecessor: object = None


@dataclass
class Checked:
    contour: object
    verification: list = field(default_factory=list)
    trials: list = field(default_factory=list)
    unconverged: str = None


def grid_points(profile):
    index_1 = profile["constraint_index_1"]
    index_2 = profile["constraint_index_2"]
    return [(i, j) for i in range(len(index_1)) for j in range(len(index_2))]


def predecessor(i, j):
    if i > 0:
        return (i - 1, j)
    if j > 0:
        return (i, j - 1)
    return None


def whole_points(profile, kit):
    index_1 = profile["constraint_index_1"]
    index_2 = profile["constraint_index_2"]
    if profile["full_contours"] == "kit":
        _, template = kit.template("constraint")
        wanted = [(x, y) for x in template["index_1"] for y in template["index_2"]]
    else:
        wanted = [tuple(p) for p in profile["full_contours"]]
    points = set()
    for x, y in wanted:
        if x not in index_1 or y not in index_2:
            raise AmtailError(f"full contour at ({x}, {y}) is not on the profile's constraint grid")
        points.add((index_1.index(x), index_2.index(y)))
    return points


def offgrid_predecessor(profile, x, y):
    index_1 = profile["constraint_index_1"]
    index_2 = profile["constraint_index_2"]
    i = max(k for k, value in enumerate(index_1) if value <= x)
    j = max(k for k, value in enumerate(index_2) if value <= y)
    return i, j


class Flow:
    def __init__(self, spec, profile_name, corner_name, build="build", workers=1, cache=True, log=print, analytic=None,
                 first_corner=None, kit=None, first_jobs=None, root=None):
        self.analytic = analytic
        self.spec = spec
        self.profile_name = profile_name
        self.profile = speclib.profile(spec, profile_name, corner_name)
        # The first corner's contours by arc key, which this corner's brackets start from: stored ones, or
        # those that the first corner's trace jobs of the same run fill in. first_jobs then maps each arc
        # key to the trace job that this corner's jobs must wait for.
        self.first_corner = first_corner if first_corner is not None else {}
        self.first_jobs = first_jobs or {}
        # this corner's converged contours and trace jobs by arc key, as a later corner reads them
        self.traced = {}
        self.trace_jobs = {}
        self.corner_name = corner_name
        # The profile's own folder holds its runs and results, and root moves them elsewhere (amtail compare).
        # The job cache is keyed by content, so every profile shares it.
        self.build = Path(build)
        self.root = Path(root) if root is not None else folders.profile_folder(build, profile_name)
        self.workers = workers
        if cache is True:
            self.cache = folders.cache_folder(build)
        else:
            self.cache = Path(cache) if cache else None
        self.log = log
        speclib.corner(spec, corner_name)
        self.kit = kit if kit is not None else kits.for_corner(spec, corner_name)
        self.runs = self.root / "runs" / corner_name
        self.results = self.root / "results" / corner_name
        self.stage_seconds = {}

    def arc(self, cell, pin, captured, x, y):
        return Arc(cell, pin, captured, self.corner_name, x, y)

    def prediction(self, arc, traced):
        """What the brackets of an arc are predicted from. traced is the wave predecessor's result at this
        corner, or None at the first point.

        At a later corner of the predicted search this is the first corner's value at the same point plus
        the difference between the two corners at the wave predecessor, and the first point is the first
        corner's value scaled by the reference delays. Within the first corner, where the first corner has
        no stored contour, and in the halving search, it is the grid rule."""
        predicted = self.spec["contour"]["search"] == "predicted"
        # the predicted search also extrapolates an earlier contour one span of its angles beyond its rays
        reach = 1.0 if predicted else 0.0
        grid = self.grid_prediction(arc, traced, predicted, reach)
        same = self.first_corner.get(arc.key)
        if not predicted or same is None:
            return grid
        scaled = Prediction([same], (1.0,), "scaled", reach)
        if traced is None or traced.contour is None:
            return scaled
        here = traced.contour
        there = self.first_corner.get(here.arc.key)
        if there is None:
            return scaled
        return Prediction([same, here, there], (1.0, 1.0, -1.0), "corner", reach, fallback=grid)

    def grid_prediction(self, arc, traced, predicted, reach):
        """The two earlier points of the arc's grid line extrapolated, else the one earlier point."""
        if traced is None or traced.contour is None:
            return None
        nearer, farther = traced.contour, traced.predecessor
        single = Prediction([nearer], reach=reach)
        if predicted and farther is not None:
            a, b = nearer.arc, farther.arc
            if arc.related == a.related == b.related and a.constrained != b.constrained:
                weights = extrapolation(arc.constrained, a.constrained, b.constrained)
                return Prediction([nearer, farther], weights, reach=reach, fallback=single)
            if arc.constrained == a.constrained == b.constrained and a.related != b.related:
                weights = extrapolation(arc.related, a.related, b.related)
                return Prediction([nearer, farther], weights, reach=reach, fallback=single)
        return single

    def waits(self, arc, before):
        """The first corner's trace jobs whose contours the brackets of an arc read: the same point, and the
        point (x, y) of the arc's wave predecessor."""
        keys = [arc.key] + ([self.arc(arc.cell, arc.pin, arc.captured, *before).key] if before is not None else [])
        return [self.first_jobs[key] for key in keys if key in self.first_jobs]

    def trace_job(self, cell, pin, captured, x, y, whole, tag, after=None, before=None):
        arc = self.arc(cell, pin, captured, x, y)
        folder = self.runs / cell / f"{tag}_c{captured}_{x:g}_{y:g}"

        def work(traced):
            tracer = Tracer(self.kit, self.spec, cell, arc, folder, self.cache, analytic=self.analytic)
            predecessor = traced.contour if traced is not None else None
            prediction = self.prediction(arc, traced)

            # A point that does not converge is stored with its bracket and without a pair, so the rest of
            # the corner goes on. The writer refuses it unless the pending list names it.
            try:
                table_angle = predecessor.written_angle if predecessor is not None else None
                if whole or predecessor is None:
                    contour = tracer.trace_whole(table_angle, prediction)
                else:
                    contour = tracer.trace_knee(table_angle, prediction)
            except NotConverged as error:
                self.log(f"contour: {arc.name} is stored without a pair: {error}")
                return Traced(None, tracer, str(error), predecessor)

            # A later corner reads the contour as it would read it back from contour.json, so that its
            # decks are the same whether the first corner ran in this run or before it.
            self.traced[arc.key] = from_summary(arc, json.loads(json.dumps(contour.summary())))
            return Traced(contour, tracer, predecessor=predecessor)

        job = Job(f"{self.corner_name} {cell} {arc.name}", "contour", work, after, self.waits(arc, before))
        job.folder = folder
        self.trace_jobs[arc.key] = job
        return job

    def check_job(self, trace, verify_rays):
        def work(traced):
            tracer, contour = traced.tracer, traced.contour
            if contour is None:
                return Checked(None, unconverged=traced.unconverged)
            rows = verify.verify_contour(tracer, contour, self.spec) if verify_rays else []
            trials = verify.check_written(tracer, contour, tracer.relax())
            return Checked(contour, rows, trials)

        return Job(trace.name, "verify", work, trace)

    def contour_jobs(self, cell, pin):
        """Trace jobs in fixed waves: each grid point starts from its fixed predecessor."""
        profile = self.profile
        index_1 = profile["constraint_index_1"]
        index_2 = profile["constraint_index_2"]
        whole = whole_points(profile, self.kit)
        traces, checks, offgrid = {}, {}, {}
        for captured in (1, 0):
            for i, j in sorted(grid_points(profile), key=lambda p: (p[0] + p[1], p)):
                before = predecessor(i, j)
                after = traces[(captured, before)] if before is not None else None
                point = (index_1[before[0]], index_2[before[1]]) if before is not None else None
                job = self.trace_job(cell, pin, captured, index_1[i], index_2[j], (i, j) in whole, "grid", after,
                                     point)
                traces[(captured, (i, j))] = job
                checks[(captured, (i, j))] = self.check_job(job, (i, j) in whole)
            for x, y in speclib.offgrid_points(profile):
                i, j = offgrid_predecessor(profile, x, y)
                job = self.trace_job(cell, pin, captured, x, y, False, "offgrid", traces[(captured, (i, j))],
                                     (index_1[i], index_2[j]))
                offgrid[(captured, (x, y))] = job
        return traces, checks, offgrid

    def jobs(self, arcs_module=None):
        """The trace, verification and arc jobs of this corner, and the plan that collect reads."""
        self.kit.write(self.root / f"kit_{self.corner_name}.json")
        for cell, reason in self.kit.absent.items():
            self.log(f"kit: {cell} is absent ({reason})")

        jobs = []
        plan = {}
        for cell in self.profile["cells"]:
            if cell not in self.kit.present:
                raise AmtailError(f"{self.spec['path']}: profiles.{self.profile_name}.cells: {cell} is absent from "
                                  f"the kit ({self.kit.absent.get(cell, 'not confirmed')})")
            for pin in self.spec["cells"][cell]["data"]:
                traces, checks, offgrid = self.contour_jobs(cell, pin)
                plan[(cell, pin)] = (traces, checks, offgrid)
                jobs += list(traces.values()) + list(checks.values()) + list(offgrid.values())
        arc_jobs = {}
        if arcs_module is not None:
            # every other cell's capacitances are fitted on the tables and capacitance of the driver
            driver = self.spec["arcs"]["capacitance_driver"]
            cells = self.profile["cells"] + self.profile["combinational"]
            if driver not in cells:
                raise AmtailError(f"{self.spec['path']}: arcs.capacitance_driver: {driver} is not a cell of the "
                                  f"profile {self.profile_name}")
            for cell in [driver] + [c for c in cells if c != driver]:
                folder = self.runs / cell / "arcs"
                arc_jobs[cell] = Job(f"{self.corner_name} {cell}", "arcs", lambda fitted, c=cell, f=folder:
                                     arcs_module.characterise(self.kit, self.spec, c, self.corner_name, f, self.cache,
                                                              arcs_module.delay_grid(self.kit, self.profile),
                                                              fitted),
                                     after=arc_jobs.get(driver))
            jobs = list(arc_jobs.values()) + jobs
        return jobs, (plan, arc_jobs)

    def finish(self, jobs, planned):
        """Count the decks and costs of this corner's finished jobs and store their results."""
        self.decks = 0
        self.reused = 0
        add_costs(self.stage_seconds, jobs)
        for job in jobs:
            contour = getattr(job.result, "contour", None)
            if contour is not None and job.stage == "contour":
                self.decks += contour.decks
                self.reused += contour.reused
        return self.collect(*planned)

    def run(self, arcs_module=None):
        """Run this corner's jobs on a pool of its own and store their results."""
        jobs, planned = self.jobs(arcs_module)
        run_all(jobs, self.workers, log=LogLines(self.log))
        return self.finish(jobs, planned)

    def stamp(self, profile_name=None):
        return stored.made_under(self.spec, self.kit, self.corner_name, profile_name)

    def collect(self, plan, arc_jobs):
        results = {"cells": {}, "arcs": {}, "files": {}, "corner": self.corner_name}
        for (cell, pin), (traces, checks, offgrid) in plan.items():
            entry = {"pin": pin, "made_under": self.stamp(self.profile_name), "grid": [], "offgrid": []}
            for (captured, (i, j)), job in sorted(checks.items()):
                checked = job.result
                point = {"captured": captured, "i": i, "j": j, "constrained": self.profile["constraint_index_1"][i],
                         "related": self.profile["constraint_index_2"][j],
                         "contour": checked.contour.summary() if checked.contour else None,
                         "verification": checked.verification, "written_trials": checked.trials}
                if checked.unconverged:
                    point["unconverged"] = checked.unconverged
                entry["grid"].append(point)
            for (captured, (x, y)), job in sorted(offgrid.items()):
                traced = job.result
                point = {"captured": captured, "constrained": x, "related": y,
                         "contour": traced.contour.summary() if traced.contour else None}
                if traced.unconverged:
                    point["unconverged"] = traced.unconverged
                entry["offgrid"].append(point)
            results["cells"].setdefault(cell, {})[pin] = entry
            folder = self.results / cell
            stored.write(folder / "contour.json", results["cells"][cell])
            results["files"][("contour", cell)] = folder / "contour.json"
            self.write_evaluations(folder / "evaluations.csv", list(traces.values()) + list(offgrid.values()))
        for cell, job in arc_jobs.items():
            results["arcs"][cell] = dict(job.result, made_under=self.stamp())
            stored.write(self.results / cell / "arcs.json", results["arcs"][cell])
            results["files"][("arcs", cell)] = self.results / cell / "arcs.json"
        return results

    def write_evaluations(self, path, jobs):
        def fill(temporary):
            with open(temporary, "w", newline="") as handle:
                writer = csv.writer(handle)
                writer.writerow(["arc", "task", "step", "mode", "s_ps", "h_ps", "delay_ps", "final_v", "pass"])
                for job in jobs:
                    contour = job.result.contour or job.result.tracer.contour
                    for e in contour.evaluations:
                        writer.writerow([contour.arc.name, e.task, e.step, e.mode, f"{e.s / PS:.4f}",
                                         f"{e.h / PS:.4f}", f"{e.delay / PS:.4f}", f"{e.final:.4f}", int(e.passed)])

        folders.replace(path, fill)
