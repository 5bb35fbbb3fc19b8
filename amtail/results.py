# Stored results

import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import folders
from . import ngspice
from . import schema
from . import spec as speclib
from .contour import Arc, converged, from_summary
from .knee import written_pair
from .deck import PS, Point
from .errors import ContourError, ResultsError

FLOAT_MAX = int(sys.float_info.max)
GRID_KEYS = ("search", "constraint_index_1", "constraint_index_2", "offgrid")


def non_finite(value, where=""):
    """Path and value of the first number in a JSON tree that is NaN, infinite or too large for a float,
    else None."""
    if isinstance(value, float) and not math.isfinite(value):
        return where, value
    if isinstance(value, int) and not isinstance(value, bool) and abs(value) > FLOAT_MAX:
        return where, f"{str(value)[:12]}..."
    if isinstance(value, dict):
        items = ((f"{where}.{key}" if where else str(key), item) for key, item in value.items())
    elif isinstance(value, list):
        items = ((f"{where}[{index}]", item) for index, item in enumerate(value))
    else:
        return None
    for place, item in items:
        found = non_finite(item, place)
        if found:
            return found
    return None


def single_keys(pairs):
    """An object of a JSON file, refusing a key given twice, since json would keep only the last."""
    data = {}
    for key, value in pairs:
        if key in data:
            raise ValueError(f"key {key!r} is given twice")
        data[key] = value
    return data


def read(path, shape=None, advice="run amtail run first"):
    """A stored JSON file, refused with the file and key named where it does not fit its shape."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: no results; {advice}")
    try:
        data = json.loads(path.read_text(), object_pairs_hook=single_keys)
    except (ValueError, RecursionError) as error:
        raise ResultsError(f"{path}: cannot be read: {error}") from error
    found = non_finite(data)
    if found:
        raise ResultsError(f"{path}: {found[0]}: {found[1]} is not a finite number")
    if shape is not None:
        miss = schema.problem(data, shape, "")
        if miss:
            where, reason = miss
            raise ResultsError(f"{path}: {where or 'the file'}: {reason}")
    return data


def write(path, data):
    """Write JSON through a temporary file, so an interrupted run keeps the last whole file."""
    path = Path(path)
    found = non_finite(data)
    if found:
        raise ResultsError(f"{path}: {found[0]}: {found[1]} is not a finite number and is not written")
    text = json.dumps(data, indent=1, allow_nan=False)
    folders.replace(path, lambda temporary: temporary.write_text(text))


def corner_record(spec, corner_name):
    corner = speclib.corner(spec, corner_name)
    return {"name": corner_name, **{key: corner[key] for key in ("process", "vdd", "temp", "liberty")}}


def made_under(spec, kit, corner_name, profile_name=None):
    """What a stored result depends on beyond its own inputs: the spec file, the corner, every kit file that
    the runs or the writer read, the simulator and, for contours, the search and the grid. The search is
    named apart because amtail compare changes it without editing the file."""
    stamp = {"spec_digest": spec["digest"],
             "corner": corner_record(spec, corner_name),
             "kit": {"name": kit.name, "files": kit.file_digests()},
             "ngspice": {"version": ngspice.version(), "executable_sha256": ngspice.executable_digest()}}
    if profile_name is not None:
        profile = speclib.profile(spec, profile_name, corner_name)
        stamp["profile"] = profile_name
        stamp["search"] = spec["contour"]["search"]
        stamp["constraint_index_1"] = list(profile["constraint_index_1"])
        stamp["constraint_index_2"] = list(profile["constraint_index_2"])
        stamp["offgrid"] = [list(p) for p in speclib.offgrid_points(profile)]
    return stamp


def load(build, corner, profile):
    results = {"cells": {}, "arcs": {}, "files": {}, "corner": corner}
    folder = Path(build) / "results" / corner
    for cell in profile["cells"]:
        path = folder / cell / "contour.json"
        results["files"][("contour", cell)] = path
        if path.is_file():
            results["cells"][cell] = read(path, schema.CONTOUR_FILE)
    for cell in profile["cells"] + profile["combinational"]:
        path = folder / cell / "arcs.json"
        results["files"][("arcs", cell)] = path
        if path.is_file():
            results["arcs"][cell] = read(path, schema.ARCS_FILE)
    return results


# Completeness

def point_name(cell, pin, captured, x, y):
    return Arc(cell, pin, captured, "", x, y).name


@dataclass
class Guard:
    """What the Liberty writer may use: the stored results less what the pending list names."""
    omitted: list = field(default_factory=list)
    problems: list = field(default_factory=list)

    def fail(self, text):
        self.problems.append(text)


def corner_of(spec, kit):
    """Name of the spec corner whose table the kit was made from, else None."""
    table = getattr(kit, "corner", None)
    if table is None:
        return None
    names = [name for name, entry in spec["corner"].items() if entry is table]
    if not names:
        names = [name for name, entry in spec["corner"].items() if entry == table]
    return names[0] if len(names) == 1 else None


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def written_problem(contour, spec, arc):
    """Reason why a summary's pair_ps and written_ps are not what its own points give at its written
    angle, else None."""
    if arc.corner is None:
        return "the corner of these results is not known, so the written pair cannot be checked"
    angle = contour.get("written_angle")
    if not number(angle):
        return "no written angle"

    # place the pair again from the stored points, as the tracer did
    try:
        traced = from_summary(arc, contour)
        if angle not in traced.rays:
            return f"written angle {angle:g} degrees has no traced point"
        made = written_pair(traced, angle, speclib.margin_ps(spec, arc.corner, arc.captured) * PS)
    except ContourError as error:
        return f"written pair cannot be placed again: {error}"
    except (KeyError, TypeError, ValueError, IndexError) as error:
        return f"contour summary cannot be read ({type(error).__name__}: {error})"

    # compare each skew within the bracket tolerance
    tolerance = spec["contour"]["tolerance_ps"]
    for key, expected in zip(("pair_ps", "written_ps"), made):
        stored = contour.get(key)
        if not isinstance(stored, list) or len(stored) != 2 or not all(number(x) for x in stored):
            return f"no {key}"
        expected = [x / PS for x in expected]
        for skew, value, wanted in zip(("setup", "hold"), stored, expected):
            if not abs(value - wanted) <= tolerance:
                return (f"{key} ({stored[0]:.6g}, {stored[1]:.6g}) ps differs in {skew} by more than "
                        f"{tolerance:g} ps from the ({expected[0]:.6g}, {expected[1]:.6g}) ps that its contour "
                        f"gives at {angle:g} degrees")
    return None


def bracket_problem(point, spec, arc):
    """Reason why a stored contour point is not a converged, written point, else None. arc names the
    point and carries the corner whose margin the written pair was placed with."""
    if point.get("unconverged"):
        return f"did not converge ({point['unconverged']})"
    contour = point.get("contour")
    if not isinstance(contour, dict):
        return "no contour summary"
    tolerance = spec["contour"]["tolerance_ps"] * PS
    max_steps = spec["contour"]["max_steps"]
    written = contour.get("written_ps")
    if not isinstance(written, list) or len(written) != 2:
        return "no written pair"
    axes = contour.get("axis_brackets_ps")
    rays = contour.get("brackets_ps")
    if not isinstance(axes, list) or len(axes) != 2 or not isinstance(rays, list) or not rays:
        return "no convergence brackets"

    # axis brackets hold (fail, pass, steps) along their own skew
    setup, hold = axes
    for name, (fail, passed, steps), bracket in (
            ("setup", setup, Point(0, setup[2], setup[0] * PS, 0.0, setup[1] * PS, 0.0)),
            ("hold", hold, Point(0, hold[2], 0.0, hold[0] * PS, 0.0, hold[1] * PS))):
        if not converged(bracket, tolerance, max_steps):
            return f"{name} bracket {fail:.4f} to {passed:.4f} ps after {steps} steps did not converge"

    # ray brackets hold (angle, fail, pass, steps) as distances along the ray
    for angle, fail, passed, steps in rays:
        along = (math.cos(math.radians(angle)) * PS, math.sin(math.radians(angle)) * PS)
        bracket = Point(0, steps, fail * along[0], fail * along[1], passed * along[0], passed * along[1])
        if not converged(bracket, tolerance, max_steps):
            return f"ray at {angle:g} degrees, bracket {fail:.4f} to {passed:.4f} ps after {steps} steps, did not converge"
    return written_problem(contour, spec, arc)


def short(digest):
    return str(digest)[:12]


def stamp_problem(stored, expected):
    """Which of the corner, kit, simulator or spec differs from the one the results were made under, else
    None."""
    if not isinstance(stored, dict):
        return "carries no record of the spec it was made under"

    # corner
    made, wanted = stored.get("corner"), expected["corner"]
    if not isinstance(made, dict):
        return "carries no record of its corner"
    if made.get("name") != wanted["name"]:
        return f"was made for corner {made.get('name')}, not for {wanted['name']}"
    for key in ("process", "vdd", "temp", "liberty"):
        if made.get(key) != wanted[key]:
            return f"was made with corner.{wanted['name']}.{key} = {made.get(key)!r}, the spec now has {wanted[key]!r}"

    # kit files
    made, wanted = stored.get("kit"), expected["kit"]
    if not isinstance(made, dict) or not isinstance(made.get("files"), dict):
        return "carries no record of the kit files it was made with"
    if made.get("name") != wanted["name"]:
        return f"was made with kit {made.get('name')}, not {wanted['name']}"
    for name in sorted(set(made["files"]) | set(wanted["files"])):
        then, now = made["files"].get(name), wanted["files"].get(name)
        if then is None:
            return f"was made without kit file {name}, which is now read"
        if now is None:
            return f"was made with kit file {name}, which is no longer read"
        if then != now:
            return f"was made with kit file {name} of sha256 {short(then)}, the kit's file now has {short(now)}"

    # simulator
    made, wanted = stored.get("ngspice"), expected["ngspice"]
    if not isinstance(made, dict):
        return "carries no record of the ngspice it was made with"
    if made.get("version") != wanted["version"]:
        return f"was made with {made.get('version')}, ngspice is now {wanted['version']}"
    if made.get("executable_sha256") != wanted["executable_sha256"]:
        return (f"was made with an ngspice executable of sha256 {short(made.get('executable_sha256'))}, "
                f"{ngspice.executable()} now has {short(wanted['executable_sha256'])}")

    # spec and grid
    for key in ("profile",) + GRID_KEYS:
        if key in expected and stored.get(key) != expected[key]:
            return f"was made with {key} = {stored.get(key)}, the spec now has {expected[key]}"
    if stored.get("spec_digest") != expected["spec_digest"]:
        return (f"was made under spec digest {short(stored.get('spec_digest'))}, "
                f"the spec's digest is now {short(expected['spec_digest'])}")
    return None


def outside(spec, name, value):
    """Reason why a value in the unit of a range lies outside it, else None."""
    least, greatest = spec["ranges"][name]
    if least <= value <= greatest:
        return None
    unit = name.rsplit("_", 1)[1]
    return f"{value:g} {unit} is outside ranges.{name} ({least:g} to {greatest:g} {unit})"


def stored_points(guard, spec, cell, pin, entry, path, grid, offgrid):
    """The stored points of one pin by kind and name. Every point must hold a captured value of 0 or 1, lie
    at a point of the profile's constraint grid or at one of its off-grid points, be stored once and give
    a pair inside the physical ranges of setup and hold, since the writer places each by its own indices."""
    points = {}
    seen = {}
    for kind, allowed, label in (("grid", grid, "a point of the constraint grid"),
                                 ("offgrid", set(offgrid), "one of the off-grid points")):
        for index, point in enumerate(entry.get(kind) or []):
            where = f"{pin}.{kind}[{index}]"
            captured, x, y = point.get("captured"), point.get("constrained"), point.get("related")
            if isinstance(captured, bool) or captured not in (0, 1):
                guard.fail(f"{path}: {where}.captured: {captured!r} is not 0 or 1")
                continue
            name = point_name(cell, pin, captured, x, y)
            if (x, y) not in allowed:
                guard.fail(f"{path}: {where}: {name} at ({x!r}, {y!r}) ns is not {label} of the profile")
                continue
            if (kind, captured, x, y) in seen:
                guard.fail(f"{path}: {where}: {name} is stored twice, also as {seen[(kind, captured, x, y)]}")
                continue
            seen[(kind, captured, x, y)] = where
            points[(kind, name)] = point

            # hold the pair to its physical ranges
            contour = point.get("contour") or {}
            for key in ("pair_ps", "written_ps"):
                pair = contour.get(key)
                if not isinstance(pair, list) or len(pair) != 2:
                    continue
                for place, (skew, value) in enumerate(zip(("setup", "hold"), pair)):
                    problem = outside(spec, f"{skew}_ns", value / 1000.0)
                    if problem:
                        guard.fail(f"{path}: {where}.contour.{key}[{place}] ({name} {skew}): {problem}")
    return points


def check_contours(guard, spec, kit, profile_name, cell, stored, path, pending, corner):
    profile = speclib.profile(spec, profile_name, corner)
    index_1 = profile["constraint_index_1"]
    index_2 = profile["constraint_index_2"]
    offgrid = speclib.offgrid_points(profile)
    grid = {(x, y) for x in index_1 for y in index_2}
    expected = made_under(spec, kit, corner, profile_name)
    kept = {}
    for pin in spec["cells"][cell]["data"]:
        key = f"cells:{cell}/{pin}"
        entry = stored.get(pin) if isinstance(stored, dict) else None
        if key in pending:
            if entry is not None:
                guard.fail(f"{path}: {pin}: stored and also on the pending list as {key}")
            else:
                guard.omitted.append(key)
            continue
        if not isinstance(entry, dict):
            guard.fail(f"{path}: {pin}: no stored contours for this pin")
            continue
        if entry.get("pin") != pin:
            guard.fail(f"{path}: {pin}: the entry holds pin {entry.get('pin')}")
            continue
        problem = stamp_problem(entry.get("made_under"), expected)
        if problem:
            guard.fail(f"{path}: {pin}: {problem}; run amtail run again")
            continue
        points = stored_points(guard, spec, cell, pin, entry, path, grid, offgrid)

        # grid points, each converged or pending
        dropped = set()
        for captured in (1, 0):
            for i, x in enumerate(index_1):
                for j, y in enumerate(index_2):
                    arc = Arc(cell, pin, captured, corner, x, y)
                    name = arc.name
                    point = points.get(("grid", name))
                    problem = "missing" if point is None else bracket_problem(point, spec, arc)
                    if point is not None and not problem and (point.get("i"), point.get("j")) != (i, j):
                        problem = f"stored at grid index ({point.get('i')}, {point.get('j')}), not ({i}, {j})"
                    if f"points:{name}" in pending:
                        if problem:
                            guard.omitted.append(f"points:{name}")
                            dropped.add(captured)
                        else:
                            guard.fail(f"{path}: {name}: converged and also on the pending list; remove the row")
                    elif problem:
                        guard.fail(f"{path}: {name}: {problem}")

        # off-grid points serve the accuracy checks, so none may be pending
        for captured in (1, 0):
            if captured in dropped:
                continue
            for x, y in offgrid:
                arc = Arc(cell, pin, captured, corner, x, y)
                name = arc.name
                point = points.get(("offgrid", name))
                problem = "missing" if point is None else bracket_problem(point, spec, arc)
                if f"points:{name}" in pending:
                    guard.fail(f"{path}: {name}: an off-grid check point cannot stand on the pending list")
                elif problem:
                    guard.fail(f"{path}: {name}: off-grid check point {problem}")

        if dropped == {0, 1}:
            continue
        kept[pin] = dict(entry, grid=[p for p in entry["grid"] if p["captured"] not in dropped],
                         offgrid=[p for p in entry["offgrid"] if p["captured"] not in dropped])
    return kept


def check_arcs(guard, spec, kit, cell, stored, path, pending, corner, profile):
    from .arcs import TABLES, delay_grid, setup

    cells = setup(kit, spec, cell)
    problem = stamp_problem(stored.get("made_under"), made_under(spec, kit, corner))
    if problem:
        guard.fail(f"{path}: {problem}; run amtail run again")
        return None
    for key, wanted in (("cell", cell), ("corner", corner)):
        if stored.get(key) != wanted:
            guard.fail(f"{path}: {key}: holds {stored.get(key)}, not {wanted}")
            return None

    # every table must fit its own increasing indices, refined from the profile's delay grid
    for number, arc in enumerate(stored["arcs"]):
        for axis, start in zip(("index_1", "index_2"), delay_grid(kit, profile)):
            values = arc[axis]
            if len(values) < 2 or any(b <= a for a, b in zip(values, values[1:])):
                guard.fail(f"{path}: arcs[{number}].{axis}: needs two or more increasing values")
                return None
            if values[0] != start[0] or values[-1] != start[-1] or not set(start) <= set(values):
                guard.fail(f"{path}: arcs[{number}].{axis}: {values} is not the profile's delay grid {start} "
                           f"or a refinement of it")
                return None
        if arc["timing_sense"] != cells.timing_sense:
            guard.fail(f"{path}: arcs[{number}].timing_sense: {arc['timing_sense']}, not {cells.timing_sense}")
            return None
        rows, columns = len(arc["index_1"]), len(arc["index_2"])
        for name in TABLES:
            if len(arc[name]) != rows or any(len(row) != columns for row in arc[name]):
                guard.fail(f"{path}: arcs[{number}].{name}: does not fit its {rows} x {columns} indices")
                return None
    pins = stored.get("pins") or {}
    for pin in cells.inputs:
        values = pins.get(pin) or {}
        for name in ("rise_capacitance", "fall_capacitance"):
            if not isinstance(values.get(name), (int, float)) or values[name] <= 0:
                guard.fail(f"{path}: pins.{pin}.{name}: missing or not positive")
            elif problem := outside(spec, "pin_capacitance_pf", values[name]):
                guard.fail(f"{path}: pins.{pin}.{name}: {problem}")

    # hold every table value to its range, from the kit's time unit
    in_ns = kit.time_unit / 1e-9
    for number, arc in enumerate(stored["arcs"]):
        for name in TABLES:
            problems = [(i, j, problem) for i, row in enumerate(arc[name]) for j, value in enumerate(row)
                        if (problem := outside(spec, "transition_ns" if "transition" in name else "delay_ns",
                                                value * in_ns))]
            for i, j, problem in problems[:1]:
                more = f", and {len(problems) - 1} more values of the table" if len(problems) > 1 else ""
                guard.fail(f"{path}: arcs[{number}].{name}[{i}][{j}]: {problem}{more}")
    arcs = []
    for output in cells.outputs:
        key = f"arcs:{cell}/{cells.related}/{output.pin}"
        found = [a for a in stored.get("arcs") or [] if a.get("pin") == output.pin
                 and a.get("related_pin") == cells.related and a.get("timing_type") == cells.timing_type]
        if len(found) > 1:
            guard.fail(f"{path}: {cells.related} to {output.pin} is stored {len(found)} times")
        elif key in pending:
            if found:
                guard.fail(f"{path}: {cells.related} to {output.pin}: stored and also on the pending list as {key}")
            else:
                guard.omitted.append(key)
        elif not found:
            guard.fail(f"{path}: {cells.related} to {output.pin}: no {cells.timing_type} arc")
        else:
            arcs.append(found[0])
    return dict(stored, arcs=arcs)


def check(spec, kit, profile_name, results, pending, corner=None):
    """Stored results that the writer may use, less what the pending list names.

    Every expected cell, pin, captured value, grid point and arc must be converged, finite and made
    under the same spec, corner, kit files and ngspice, or pending and absent, and every written pair must be the one its own contour
    gives with the corner's margin. Anything else stops the writer with the file named. The corner is
    found from the kit's corner table unless it is given."""
    if corner is None:
        corner = corner_of(spec, kit)
        if corner is None:
            raise ResultsError("the corner of the stored results is not known")
    elif kit.corner != speclib.corner(spec, corner):
        raise ResultsError(f"the kit given for corner {corner} was read for another corner")
    if results.get("corner", corner) != corner:
        raise ResultsError(f"results of corner {results['corner']} cannot be judged as corner {corner}")
    profile = speclib.profile(spec, profile_name, corner)
    guard = Guard()
    kept = {"cells": {}, "arcs": {}}
    for cell in profile["cells"] + profile["combinational"]:
        contour_path = Path(results["files"].get(("contour", cell)) or f"{cell}/contour.json")
        arcs_path = Path(results["files"].get(("arcs", cell)) or f"{cell}/arcs.json")
        stored_contours = results["cells"].get(cell)
        stored_arcs = results["arcs"].get(cell)
        if f"cells:{cell}" in pending:
            if stored_contours is not None or stored_arcs is not None:
                guard.fail(f"{arcs_path.parent}: {cell} is stored and also on the pending list as cells:{cell}")
            else:
                guard.omitted.append(f"cells:{cell}")
            continue
        if cell in profile["cells"]:
            if stored_contours is None:
                guard.fail(f"{contour_path}: no results; run amtail run first")
            else:
                kept["cells"][cell] = check_contours(guard, spec, kit, profile_name, cell, stored_contours,
                                                     contour_path, pending, corner)
        if stored_arcs is None:
            guard.fail(f"{arcs_path}: no results; run amtail run first")
        else:
            arcs = check_arcs(guard, spec, kit, cell, stored_arcs, arcs_path, pending, corner, profile)
            if arcs is not None:
                kept["arcs"][cell] = arcs
    if guard.problems:
        shown = guard.problems[:12]
        more = len(guard.problems) - len(shown)
        raise ResultsError("stored results cannot be written:\n  " + "\n  ".join(shown)
                           + (f"\n  and {more} more" if more else ""))
    return kept, guard.omitted
