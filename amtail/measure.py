# Library measurements

import copy
import math
import time

from . import constraints, gates, libread, ngspice, paths, tables, tools, verify
from .contour import Arc, Tracer
from .deck import PS
from .errors import GateError
from .jobs import Job, LogLines, add_cost, add_costs, run_all
from .liberty import CONSTRAINT_TABLES
from .tables import bilinear, within


def written_tables(liberty_path, cell, pin, related):
    library = libread.read(liberty_path)
    return library, libread.timing_tables(library, cell, pin, related)


def contour_tables(entry, name="pair_ps"):
    """Setup and hold tables of one pin from the stored grid, per captured value, in ps."""
    found = {}
    for point in entry["grid"]:
        values = point["contour"].get(name)
        if values is None:
            raise GateError(f"{point['contour']['arc']}: no {name}")
        for kind, value in zip(("setup", "hold"), values):
            found.setdefault((point["captured"], kind), {})[(point["constrained"], point["related"])] = value
    found_tables = {}
    for key, cells in found.items():
        index_1 = sorted({x for x, _ in cells})
        index_2 = sorted({y for _, y in cells})
        missing = [(x, y) for x in index_1 for y in index_2 if (x, y) not in cells]
        if missing:
            raise GateError(f"captured {key[0]} {key[1]}: grid point {missing[0]} is missing")
        found_tables[key] = (index_1, index_2, [[cells[(x, y)] for y in index_2] for x in index_1])
    return found_tables


def offgrid_values(liberty_path, cell, pin, related, entry, time_unit):
    """At each off-grid point: the written table, the contour-pair table and the direct pair, in ps."""
    _, written = written_tables(liberty_path, cell, pin, related)
    pairs = contour_tables(entry)
    rows = []
    for point in entry["offgrid"]:
        x, y = point["constrained"], point["related"]
        setup_table, hold_table = CONSTRAINT_TABLES[point["captured"]]
        direct = point["contour"]["pair_ps"]
        theta = math.radians(point["contour"]["written_angle"])
        along = []
        for index, (kind, table_name) in enumerate((("setup_rising", setup_table), ("hold_rising", hold_table))):
            if (kind, table_name) not in written:
                raise GateError(f"{liberty_path}: no {kind} {table_name} on {cell}/{pin}")
            index_1, index_2, values = written[(kind, table_name)]
            table = bilinear(index_1, index_2, values, x, y) * time_unit / PS
            pair = bilinear(*pairs[(point["captured"], ("setup", "hold")[index])], x, y)
            rows.append({"arc": point["contour"]["arc"], "captured": point["captured"], "kind": kind,
                         "direct_ps": direct[index], "table_ps": table, "pair_table_ps": pair,
                         "gap_ps": table - direct[index], "pair_gap_ps": pair - direct[index]})
            along.append((table - direct[index]) * (math.cos(theta), math.sin(theta))[index])
        for row in rows[-2:]:
            row["along_ray_ps"] = sum(along)
    if not rows:
        raise GateError(f"{cell}: no knee was checked off the grid")
    return rows


def constraint_points(entry):
    """Directly simulated written pairs at every grid point, for OpenSTA's reading of the tables."""
    points = []
    for point in entry["grid"]:
        written = point["contour"]["written_ps"]
        points.append({"constrained_ns": point["constrained"], "related_ns": point["related"],
                       "captured": point["captured"], "setup_ps": written[0], "hold_ps": written[1]})
    return points


def offgrid_searches(values, summary):
    """The fixed-skew searches of one off-grid point, for the written tables and for the contour-pair table:
    the hold needed at the table's setup and the setup needed at its hold, as (table, varied, fixed, value,
    predicted) in ps. The prediction is read from the point's own contour, and is None where the line
    never passes."""
    setup, hold = values
    found = []
    for table, key in (("written", "table_ps"), ("contour pair", "pair_table_ps")):
        s, h = setup[key], hold[key]
        for varied, fixed, value in (("hold", s, h), ("setup", h, s)):
            found.append((table, varied, fixed, value, verify.crossing_at(summary, varied, fixed)))
    return found


def gap_row(arc, table, varied, fixed, value, bracket, pct, floor):
    """One fixed-skew gap in ps; bracket is the converged (fail, pass) pair in seconds, or None where the
    search was not run."""
    row = {"arc": arc.name, "captured": arc.captured, "table": table, "varied": varied, "fixed_ps": fixed,
           "value_ps": value, "needed_ps": None, "fail_ps": None, "gap_ps": None,
           "bound_ps": tables.bound(value, pct, floor), "note": ""}
    if bracket is not None:
        fail, passed = (x / PS for x in bracket)
        row.update(needed_ps=passed, fail_ps=fail, gap_ps=value - passed, bound_ps=tables.bound(passed, pct, floor))
    return row


def check_offgrid_point(spec, kit, corner, cell, pin, point, values, folder, cache):
    """Simulate the pair that the written tables give at one off-grid point, as a timing tool will use it,
    and find the skews needed at each value of the written and of the contour-pair table."""
    pct = spec["verify"]["interp_pct"]
    floor = spec["verify"]["interp_ps"]
    half = spec["verify"]["gap_bracket_ps"] * PS
    arc = Arc.stored(cell, pin, corner, point)
    if [r["kind"] for r in values] != ["setup_rising", "hold_rising"]:
        raise GateError(f"{arc.name}: the off-grid values hold no single setup and hold")
    s_pair, h_pair = (r["table_ps"] * PS for r in values)
    tracer = Tracer(kit, spec, cell, arc, folder / arc.name.replace("/", "_"), cache)

    # A table that misses the direct pair beyond its bound is wrong already, and a slipped unit
    # would make each transient hundreds of nanoseconds long, so its trials fail unsimulated.
    trusted = all(within(r["direct_ps"], r["table_ps"], pct, floor) for r in values)
    if not trusted:
        trials = [{"trial": trial, "s_ps": s_pair / PS, "h_ps": h_pair / PS, "passed": False, "delay_ps": None,
                   "reference_ps": None, "arc": arc.name} for trial in ("pair", "setup", "hold")]
    else:
        trials = [dict(row, arc=arc.name) for row in verify.pair_trials(tracer, s_pair, h_pair, tracer.relax())]

    # fixed-skew searches
    searches = offgrid_searches(values, point["contour"])
    chosen = [index for index, (table, _, _, _, predicted) in enumerate(searches)
              if predicted is not None and (trusted or table != "written")]
    brackets = {}
    if chosen:
        found, _ = verify.needed_skews(tracer, [(searches[i][1], searches[i][2] * PS, searches[i][4] * PS)
                                                for i in chosen], half)
        brackets = dict(zip(chosen, found))
    gaps = []
    for index, (table, varied, fixed, value, predicted) in enumerate(searches):
        row = gap_row(arc, table, varied, fixed, value, brackets.get(index), pct, floor)
        if index not in brackets:
            row["note"] = ("not simulated, the table misses the direct pair" if predicted is not None
                           else f"no {varied} captures at this {verify.OTHER_SKEW[varied]}")
        gaps.append(row)
    return trials, gaps


def testbench_points(profile, entry):
    """Grid points of one pin at which both testbenches find the needed skews, for every captured value
    that the library holds."""
    wanted = [tuple(p) for p in profile["testbench_points"]]
    found = []
    for captured in sorted({p["captured"] for p in entry["grid"]}, reverse=True):
        points = {(p["constrained"], p["related"]): p for p in entry["grid"] if p["captured"] == captured}
        missing = [p for p in wanted if p not in points]
        if missing:
            raise GateError(f"captured {captured}: testbench point {missing[0]} is not a stored grid point")
        found += [points[p] for p in wanted]
    return found


def spread_point(spec, kit, corner, cell, pin, point, folder, cache):
    """The hold needed at the written setup and the setup needed at the written hold of one grid point,
    found by the contour deck and by the second testbench."""
    from . import testbench

    half = spec["verify"]["gap_bracket_ps"]
    summary = point["contour"]
    arc = Arc.stored(cell, pin, corner, point)
    fine = copy.deepcopy(spec)
    fine["contour"]["tolerance_ps"] = spec["verify"]["spread_tolerance_ps"]
    setup, hold = summary["written_ps"]
    searches = [("hold", setup, verify.crossing_at(summary, "hold", setup)),
                ("setup", hold, verify.crossing_at(summary, "setup", hold))]
    if any(predicted is None for _, _, predicted in searches):
        raise GateError(f"{arc.name}: a written value lies below its independent value")
    place = folder / arc.name.replace("/", "_")
    tracer = Tracer(kit, fine, cell, arc, place / "contour_deck", cache)
    brackets, _ = verify.needed_skews(tracer, [(v, f * PS, p * PS) for v, f, p in searches], half * PS)

    rows = []
    for (varied, fixed, _), (failed, passed) in zip(searches, brackets, strict=True):
        search = testbench.hold_at_setup if varied == "hold" else testbench.setup_at_hold
        second = search(kit, spec, arc, fixed * PS, passed, place / f"testbench_{varied}", cache)
        rows.append({"arc": arc.name, "captured": arc.captured, "varied": varied, "fixed_ps": fixed,
                     "contour_deck_ps": passed / PS, "testbench_ps": second["pass_ps"],
                     "difference_ps": second["pass_ps"] - passed / PS,
                     "bracket_ps": max(passed / PS - failed / PS, second["pass_ps"] - second["fail_ps"]),
                     "testbench_runs": second["runs"]})
    return rows


def probe_point(spec, kit, corner, cell, pin, captured, x, y, library, folder, cache):
    """Fixed-skew gaps of a written library at any point inside its grid, with no contour traced there.

    Each search starts at the table value less the bracket, and widens where that misses."""
    pct = spec["verify"]["interp_pct"]
    floor = spec["verify"]["interp_ps"]
    half = spec["verify"]["gap_bracket_ps"]
    related = spec["cells"][cell]["clock"]
    _, written = written_tables(library, cell, pin, related)
    values = []
    for kind, table_name in zip(("setup_rising", "hold_rising"), CONSTRAINT_TABLES[captured]):
        if (kind, table_name) not in written:
            raise GateError(f"{library}: no {kind} {table_name} on {cell}/{pin}")
        values.append(bilinear(*written[(kind, table_name)], x, y) * kit.time_unit / PS)
    arc = Arc(cell, pin, captured, corner, x, y)
    tracer = Tracer(kit, spec, cell, arc, folder / arc.name.replace("/", "_"), cache)
    searches = [("hold", values[0], values[1]), ("setup", values[1], values[0])]
    brackets, reference = verify.needed_skews(tracer, [(v, f * PS, (w - half) * PS) for v, f, w in searches],
                                              2 * half * PS)
    rows = []
    for (varied, fixed, value), bracket in zip(searches, brackets):
        row = gap_row(arc, "written", varied, fixed, value, bracket, pct, floor)
        rows.append(dict(row, passed=within(row["needed_ps"], value, pct, floor), reference_ps=reference / PS))
    return rows


def library_jobs(spec, kit, corner, results, library, folder, cache, profile):
    """The simulations that judge a written library (off-grid points and the second testbench) as jobs,
    after the library has been read by OpenSTA and Yosys, and the plan that judge_measured reads."""
    tools.check_read(library, folder / "read")
    jobs, plan = [], []
    for cell, pins in results["cells"].items():
        related = spec["cells"][cell]["clock"]
        for pin, entry in pins.items():
            rows = offgrid_values(library, cell, pin, related, entry, kit.time_unit)
            offgrid = []
            for point in entry["offgrid"]:
                values = [r for r in rows if r["arc"] == point["contour"]["arc"]]
                offgrid.append(Job(f"{corner} {point['contour']['arc']}", "off-grid checks",
                                   lambda _, p=point, v=values, c=cell, n=pin: check_offgrid_point(
                                       spec, kit, corner, c, n, p, v, folder / "pairs", cache)))
            spread = [Job(f"{corner} {point['contour']['arc']}", "testbench", lambda _, p=point, c=cell, n=pin:
                          spread_point(spec, kit, corner, c, n, p, folder / "testbench", cache))
                      for point in testbench_points(profile, entry)]
            jobs += offgrid + spread
            plan.append((cell, pin, entry, rows, offgrid, spread))
    return jobs, plan


def judge_measured(spec, kit, corner, library, folder, plan, stage_seconds):
    """Gates of a written library from its finished simulation jobs, OpenSTA's reading of its constraints
    and the timed paths of the mapped design and the inverter chains."""
    started = time.time()
    spent = ngspice.cpu_seconds()
    decks, reused = ngspice.deck_counts()
    found, offgrid_rows, sta_rows, pair_rows, gap_rows, spread_rows = [], [], [], [], [], []
    for cell, pin, entry, rows, offgrid, spread in plan:
        add_costs(stage_seconds, offgrid + spread)
        trials = [row for job in offgrid for row in job.result[0]]
        gaps = [row for job in offgrid for row in job.result[1]]
        measured = [row for job in spread for row in job.result]
        found += gates.pin_gates(cell, pin, entry, gaps, trials, measured, spec, corner)
        offgrid_rows += rows
        spread_rows += measured
        pair_rows += trials
        gap_rows += gaps
        sta = constraints.sta_constraints(library, cell, constraint_points(entry), folder / f"constraints_{cell}_{pin}",
                                          spec["verify"]["interp_pct"], spec["verify"]["interp_ps"])
        found.append(gates.sta_gate(cell, pin, sta, spec))
        sta_rows += sta
    timed = paths.timed_paths(kit, spec, library, folder / "paths")
    add_cost(stage_seconds, "library checks", time.time() - started, ngspice.cpu_seconds() - spent,
             ngspice.deck_counts()[0] - decks, ngspice.deck_counts()[1] - reused)
    found.append(gates.timed_gate(timed, spec))
    return found, {"offgrid_rows": offgrid_rows, "sta_rows": sta_rows, "pair_rows": pair_rows,
                   "gap_rows": gap_rows, "spread_rows": spread_rows, "timed": timed}


def judge_library(spec, kit, corner, results, library, folder, stage_seconds, cache, profile, workers):
    """Gates that read the written Liberty through the project's reader, OpenSTA, Yosys and ngspice, with the
    simulations on a pool of their own."""
    started = time.time()
    spent = ngspice.cpu_seconds()
    decks, reused = ngspice.deck_counts()
    jobs, plan = library_jobs(spec, kit, corner, results, library, folder, cache, profile)
    add_cost(stage_seconds, "library checks", time.time() - started, ngspice.cpu_seconds() - spent,
             ngspice.deck_counts()[0] - decks, ngspice.deck_counts()[1] - reused)
    run_all(jobs, workers, log=LogLines(lambda text: gates.log("amtail: " + text)))
    return judge_measured(spec, kit, corner, library, folder, plan, stage_seconds)
