# Accuracy gates

import math
import time
from dataclasses import dataclass
from pathlib import Path

from . import constraints, libread, ngspice, paths, tools, verify
from .contour import Arc, Tracer
from .deck import PS
from .errors import GateError
from .jobs import Job, LogLines, add_costs, run_all
from .liberty import CONSTRAINT_TABLES
from . import tables
from .tables import bilinear, within
from .verify import kit_error, median


@dataclass
class Gate:
    name: str
    figure: float
    limit: float
    unit: str
    passed: bool
    detail: str = ""
    key: str = ""

    def line(self):
        verdict = "pass" if self.passed else "MISS"
        return f"{verdict:4}  {self.name}: {self.figure:.3f} {self.unit} (limit {self.limit:g} {self.unit}) {self.detail}"


def contour_gate(cell, entry, spec):
    """Worst distance of a verification crossing from its traced contour, for every contour with verification rays."""
    limit = spec["verify"]["contour_ps"]
    gates = []
    for point in entry["grid"]:
        rows = point["verification"]
        if not rows:
            continue
        worst = verify.worst([row["error_ps"] for row in rows])
        gates.append(Gate(f"contour {point['contour']['arc']}", worst, limit, "ps", worst <= limit,
                          f"over {len(rows)} unseen rays", key="checks:contour"))
    if not gates:
        raise GateError(f"{cell}: no contour has verification rays")
    return gates


def written_gate(cell, entry):
    """Every written pair, and each of its values with the other skew relaxed, must capture in time."""
    failed = []
    count = 0
    for point in entry["grid"]:
        trials = point["written_trials"]
        if len(trials) != 3:
            raise GateError(f"{point['contour']['arc']}: {len(trials)} written-pair trials instead of 3")
        count += len(trials)
        failed += [f"{point['contour']['arc']} {t['trial']}" for t in trials if not t["passed"]]
    return Gate(f"written pairs {cell}", len(failed), 0, "failed trials", not failed,
                f"of {count}: " + ", ".join(failed) if failed else f"of {count}", key="checks:written_pair")


def timing_tables(library, cell, pin, related):
    """Tables of one pin's timing groups against a related pin, keyed by timing type and table kind."""
    group = library.one("cell", cell).one("pin", pin)
    tables = {}
    for timing in group.find("timing"):
        if timing.attributes.get("related_pin", "").strip('"') != related:
            continue
        for table in timing.groups:
            tables[(timing.attributes.get("timing_type"), table.kind)] = libread.table(table)
    return tables


def kit_median_gate(kit, cell, pin, related, entry, spec):
    """Independent setup and hold against the kit's own tables, as the median error."""
    floor = spec["verify"]["kit_floor_ps"] * PS
    limit = spec["verify"]["kit_median_pct"]
    tables = timing_tables(kit.library, cell, pin, related)
    errors = []
    rows = []
    for point in entry["grid"]:
        setup_table, hold_table = CONSTRAINT_TABLES[point["captured"]]
        summary = point["contour"]
        for kind, table_name, ours in (("setup_rising", setup_table, summary["s_ind_ps"]),
                                       ("hold_rising", hold_table, summary["h_ind_ps"])):
            if (kind, table_name) not in tables:
                raise GateError(f"kit Liberty has no {kind} {table_name} on {cell}/{pin}")
            index_1, index_2, values = tables[(kind, table_name)]
            reference = bilinear(index_1, index_2, values, point["constrained"], point["related"]) * kit.time_unit
            error = kit_error(ours * PS, reference, floor)
            errors.append(error)
            rows.append((summary["arc"], kind, table_name, ours, reference / PS, error * 100))
    figure = median(errors) * 100
    return Gate(f"kit median {cell}/{pin}", figure, limit, "%", figure <= limit,
                f"over {len(errors)} independent values", key="checks:kit_median"), rows


def written_tables(liberty_path, cell, pin, related):
    library = libread.read(liberty_path)
    return library, timing_tables(library, cell, pin, related)


def contour_tables(entry, name="pair_ps"):
    """Setup and hold tables of one pin from the stored grid, per captured value, in ps."""
    found = {}
    for point in entry["grid"]:
        values = point["contour"].get(name)
        if values is None:
            raise GateError(f"{point['contour']['arc']}: no {name}")
        for kind, value in zip(("setup", "hold"), values):
            found.setdefault((point["captured"], kind), {})[(point["constrained"], point["related"])] = value
    tables = {}
    for key, cells in found.items():
        index_1 = sorted({x for x, _ in cells})
        index_2 = sorted({y for _, y in cells})
        missing = [(x, y) for x in index_1 for y in index_2 if (x, y) not in cells]
        if missing:
            raise GateError(f"captured {key[0]} {key[1]}: grid point {missing[0]} is missing")
        tables[key] = (index_1, index_2, [[cells[(x, y)] for y in index_2] for x in index_1])
    return tables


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


def offgrid_gate(cell, pin, rows, spec):
    """Written tables between grid points as a timing tool reads them: the hold needed at the written setup
    against the written hold, and the setup needed at the written hold against the written setup."""
    pct = spec["verify"]["interp_pct"]
    floor = spec["verify"]["interp_ps"]
    written = [r for r in rows if r["table"] == "written"]
    if not written:
        raise GateError(f"{cell}/{pin}: no fixed-skew gap of the written tables to judge")
    open_rows = [r for r in written if r["needed_ps"] is None]
    decided = [r for r in written if r["needed_ps"] is not None]
    failed = [r for r in decided if not within(r["needed_ps"], r["value_ps"], pct, floor)]
    worst = verify.worst([abs(r["gap_ps"]) for r in decided]) if decided else 0.0
    detail = f"worst fixed-skew gap over {len(written)} values, margin included; bound is {pct:g}% or {floor:g} ps"
    named = [f"{r['arc']} {r['varied']} ({r['note']})" for r in open_rows]
    named += [f"{r['arc']} {r['varied']} {r['gap_ps']:+.3f} ps" for r in failed]
    if named:
        detail += ": " + ", ".join(named)
    return Gate(f"off-grid pairs {cell}/{pin}", worst, floor, "ps", not failed and not open_rows, detail,
                key="checks:offgrid_pair")


def passing_bows(rows, captured, varied):
    """Gaps of the contour-pair table on the passing side, for one captured value and one varied skew."""
    found = [r for r in rows if r["table"] == "contour pair" and r["captured"] == captured and r["varied"] == varied]
    if not found:
        raise GateError(f"no off-grid {varied} gap of the contour-pair table for captured {captured}")
    if any(r["needed_ps"] is None for r in found):
        raise GateError(f"an off-grid {varied} gap of the contour-pair table for captured {captured} is undecided")
    return max(0.0, max(r["gap_ps"] for r in found))


def margin_gate(cell, pin, entry, rows, spec):
    """At every grid point the written value's own fixed-skew gap to its contour, the bracket and the worst
    passing-side bow between grid points must fit the value's bound."""
    pct = spec["verify"]["interp_pct"]
    floor = spec["verify"]["interp_ps"]
    tolerance = spec["contour"]["tolerance_ps"]
    if not rows:
        raise GateError(f"{cell}/{pin}: no off-grid value gives a bow")
    worst, least, failed = 0.0, float("inf"), []
    for point in entry["grid"]:
        summary = point["contour"]
        written = summary["written_ps"]
        hold_gap, setup_gap = verify.summary_gaps(summary, written)
        for index, (kind, varied, gap) in enumerate((("setup_rising", "setup", setup_gap),
                                                     ("hold_rising", "hold", hold_gap))):
            if gap == -math.inf:
                raise GateError(f"{summary['arc']}: the written {verify.OTHER_SKEW[varied]} lies below its "
                                f"independent value")
            error = gap + tolerance + passing_bows(rows, point["captured"], varied)
            limit = tables.bound(written[index], pct, floor)
            worst, least = max(worst, error), min(least, limit)
            if error > limit:
                failed.append(f"{summary['arc']} {kind}")
    return Gate(f"margin budget {cell}/{pin}", worst, least, "ps", not failed,
                "fixed-skew gap of the written value at its grid point, bracket and worst passing-side bow"
                + (": " + ", ".join(failed) if failed else ""), key="checks:margin")


def corner_spread(spec, corner):
    value = spec["corner"][corner].get("spread_ps")
    if value is None:
        raise GateError(f"corner {corner} has no measured spread_ps")
    return value


def undecided(rows):
    return [f"{r['arc']} {r['varied']} ({r['note']})" for r in rows if r["needed_ps"] is None]


def bow_gates(cell, pin, rows, spec, corner):
    """The contour-pair table may lie inside the contour by the spec's bow at most, and every gap of the
    written tables must still be as wide as the testbench spread, both read at a fixed skew."""
    pairs = [r for r in rows if r["table"] == "contour pair"]
    written = [r for r in rows if r["table"] == "written"]
    if not pairs or not written:
        raise GateError(f"{cell}/{pin}: no fixed-skew gap was measured")
    limit = spec["verify"]["bow_ps"]
    spread = corner_spread(spec, corner)
    if spec["corner"][corner].get("margin_ps") is None:
        raise GateError(f"corner {corner} has no margin_ps")

    # failing-side bow
    open_pairs = undecided(pairs)
    inside = max([0.0] + [-r["gap_ps"] for r in pairs if r["needed_ps"] is not None])
    bow = Gate(f"failing-side bow {cell}/{pin}", inside, limit, "ps", inside <= limit and not open_pairs,
               f"over {len(pairs)} fixed-skew gaps of the contour-pair table"
               + (": undecided " + ", ".join(open_pairs) if open_pairs else ""), key="checks:bow")

    # margin cover
    open_written = undecided(written)
    decided = [r["gap_ps"] for r in written if r["needed_ps"] is not None]
    least = min(decided) - spread if decided else 0.0
    cover = Gate(f"margin cover {cell}/{pin}", least, 0.0, "ps", bool(decided) and least >= 0.0 and not open_written,
                 f"least fixed-skew gap of the written tables less {spread:g} ps of testbench spread"
                 + (": undecided " + ", ".join(open_written) if open_written else ""), key="checks:margin")
    return [bow, cover]


def spread_gate(cell, pin, rows, spec, corner):
    """The two testbenches at the same grid points must agree within the spread the margin is set from."""
    if not rows:
        raise GateError(f"{cell}/{pin}: the second testbench ran at no grid point")
    limit = corner_spread(spec, corner)
    worst = verify.worst([abs(r["difference_ps"]) for r in rows])
    return Gate(f"testbench spread {cell}/{pin}", worst, limit, "ps", worst <= limit,
                f"worst difference of the needed skews over {len(rows)} searches at {len({r['arc'] for r in rows})} "
                "grid points", key="checks:spread")


def trial_outcome(row):
    if row["delay_ps"] is None:
        return "not simulated, the table misses the direct pair"
    if row["delay_ps"] < 0:
        return "no capture"
    return f"{row['delay_ps'] / row['reference_ps'] * 100 - 100:.3f}% push-out"


def pair_gate(cell, pin, rows):
    """Every interpolated pair, and each of its values with the other skew relaxed, must capture in time."""
    if not rows:
        raise GateError(f"{cell}/{pin}: no interpolated pair was simulated")
    failed = [f"{r['arc']} {r['trial']} ({trial_outcome(r)})" for r in rows if not r["passed"]]
    return Gate(f"interpolated pairs {cell}/{pin}", len(failed), 0, "failed trials", not failed,
                f"of {len(rows)}: " + ", ".join(failed) if failed else f"of {len(rows)}",
                key="checks:interpolated_pair")


# the project's accuracy checks, which never stand on the pending list
ACCURACY_CHECKS = {
    "checks:contour": "contour against direct bisection along unseen rays",
    "checks:written_pair": "written pairs at grid points",
    "checks:interpolated_pair": "interpolated pairs at off-grid points",
    "checks:offgrid_pair": "written tables against the direct pair between grid points",
    "checks:bow": "failing-side bow of the contour-pair table",
    "checks:spread": "spread between the two testbenches",
    "checks:margin": "written margin against the bow and the accuracy bound",
    "checks:sta_constraints": "OpenSTA's reading of the written setup and hold",
    "checks:kit_median": "independent setup and hold against the kit's tables",
    "checks:delay_grid": "delay and slew tables between grid points",
    "checks:timed_paths": "timed paths of the mapped design",
}


def listed_accuracy(pending_path):
    """Rows of the pending list that name one of the project's accuracy checks."""
    found = []
    for key in sorted(listed_rows(pending_path)):
        for check in ACCURACY_CHECKS:
            if key == check or key.startswith(check + ":") or key.startswith(check + "/"):
                found.append(key)
    return found


def listed_rows(pending_path):
    """Keys of the pending list."""
    path = Path(pending_path)
    if not path.is_file():
        raise GateError(f"{path}: no pending list")
    return {line.split()[0] for line in path.read_text().splitlines() if line.strip()}


def delay_gate(cell, result):
    """Delay and slew tables must interpolate within bound at every interval's middle, after refinement."""
    misses = result.get("misses")
    checks = result.get("checks")
    if misses is None or not checks:
        raise GateError(f"{cell}: the arc results hold no interval checks")
    return Gate(f"delay grid {cell}", len(misses), 0, "misses", not misses, f"after {len(checks)} interval checks",
                key="checks:delay_grid")


def sta_gate(cell, pin, rows, spec):
    """OpenSTA's reading of the written setup and hold against the directly simulated pairs."""
    if not rows:
        raise GateError(f"{cell}/{pin}: OpenSTA read no constraint point")
    worst = verify.worst([max(abs(r["setup_error_ps"]), abs(r["hold_error_ps"])) for r in rows])
    failed = [r for r in rows if not r["pass"]]
    return Gate(f"OpenSTA constraints {cell}/{pin}", worst, spec["verify"]["interp_ps"], "ps", not failed,
                f"worst gap over {len(rows)} points", key="checks:sta_constraints")


def constraint_points(entry):
    """Directly simulated written pairs at every grid point, for OpenSTA's reading of the tables."""
    points = []
    for point in entry["grid"]:
        written = point["contour"]["written_ps"]
        points.append({"constrained_ns": point["constrained"], "related_ns": point["related"],
                       "captured": point["captured"], "setup_ps": written[0], "hold_ps": written[1]})
    return points


def judge_contours(spec, kit, results):
    """Gates that need only the contour and arc results."""
    found = []
    kit_rows = []
    for cell, pins in results["cells"].items():
        related = spec["cells"][cell]["clock"]
        for pin, entry in pins.items():
            found += contour_gate(cell, entry, spec)
            found.append(written_gate(cell, entry))
            gate, rows = kit_median_gate(kit, cell, pin, related, entry, spec)
            found.append(gate)
            kit_rows += rows
    for cell, result in results["arcs"].items():
        found.append(delay_gate(cell, result))
    return found, kit_rows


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
    arc = Arc(cell, pin, point["captured"], corner, point["constrained"], point["related"])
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
    arc = Arc(cell, pin, point["captured"], corner, point["constrained"], point["related"])
    setup, hold = summary["written_ps"]
    searches = [("hold", setup, verify.crossing_at(summary, "hold", setup)),
                ("setup", hold, verify.crossing_at(summary, "setup", hold))]
    if any(predicted is None for _, _, predicted in searches):
        raise GateError(f"{arc.name}: a written value lies below its independent value")
    place = folder / arc.name.replace("/", "_")
    tracer = Tracer(kit, spec, cell, arc, place / "contour_deck", cache)
    brackets, _ = verify.needed_skews(tracer, [(v, f * PS, p * PS) for v, f, p in searches], half * PS)

    rows = []
    for (varied, fixed, predicted), (_, passed) in zip(searches, brackets):
        search = testbench.hold_at_setup if varied == "hold" else testbench.setup_at_hold
        second = search(kit, spec, arc, fixed * PS, (predicted - half) * PS, (predicted + half) * PS,
                        place / f"testbench_{varied}", cache)
        rows.append({"arc": arc.name, "captured": arc.captured, "varied": varied, "fixed_ps": fixed,
                     "contour_deck_ps": passed / PS, "testbench_ps": second["pass_ps"],
                     "difference_ps": second["pass_ps"] - passed / PS, "testbench_runs": second["runs"]})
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


def judge_library(spec, kit, corner, results, library, folder, stage_seconds, cache, profile, workers):
    """Gates that read the written Liberty through the project's reader, OpenSTA, Yosys and ngspice."""
    started = time.time()
    spent = ngspice.cpu_seconds()
    found, offgrid_rows, sta_rows, pair_rows, gap_rows, spread_rows = [], [], [], [], [], []
    tools.check_read(library, folder / "read")

    # simulations of every pin, run as jobs
    jobs, plan = [], []
    for cell, pins in results["cells"].items():
        related = spec["cells"][cell]["clock"]
        for pin, entry in pins.items():
            rows = offgrid_values(library, cell, pin, related, entry, kit.time_unit)
            offgrid_rows += rows
            offgrid = []
            for point in entry["offgrid"]:
                values = [r for r in rows if r["arc"] == point["contour"]["arc"]]
                offgrid.append(Job(point["contour"]["arc"], "off-grid checks",
                                   lambda _, p=point, v=values, c=cell, n=pin: check_offgrid_point(
                                       spec, kit, corner, c, n, p, v, folder / "pairs", cache)))
            spread = [Job(point["contour"]["arc"], "testbench", lambda _, p=point, c=cell, n=pin: spread_point(
                spec, kit, corner, c, n, p, folder / "testbench", cache)) for point in testbench_points(profile, entry)]
            jobs += offgrid + spread
            plan.append((cell, pin, entry, rows, offgrid, spread))
    simulated = time.time()
    run_all(jobs, workers, log=LogLines(lambda text: log("amtail: " + text)))
    started += time.time() - simulated
    add_costs(stage_seconds, jobs)

    # gates of every pin
    for cell, pin, entry, rows, offgrid, spread in plan:
        trials = [row for job in offgrid for row in job.result[0]]
        gaps = [row for job in offgrid for row in job.result[1]]
        found.append(offgrid_gate(cell, pin, gaps, spec))
        found.append(margin_gate(cell, pin, entry, gaps, spec))
        found.append(pair_gate(cell, pin, trials))
        found += bow_gates(cell, pin, gaps, spec, corner)
        measured = [row for job in spread for row in job.result]
        found.append(spread_gate(cell, pin, measured, spec, corner))
        spread_rows += measured
        pair_rows += trials
        gap_rows += gaps
        sta = constraints.sta_constraints(library, cell, constraint_points(entry), folder / f"constraints_{cell}_{pin}",
                                          spec["verify"]["interp_pct"], spec["verify"]["interp_ps"])
        found.append(sta_gate(cell, pin, sta, spec))
        sta_rows += sta
    timed = paths.timed_paths(kit, spec, library, folder / "shift3")
    stage_seconds["library checks"] = {"wall_seconds": time.time() - started,
                                       "ngspice_cpu_seconds": ngspice.cpu_seconds() - spent}
    found.append(Gate("timed paths", timed["worst_error_pct"], spec["paths"]["tolerance_pct"], "%",
                      timed["passed"], f"worst on {timed['worst_path']}", key="checks:timed_paths"))
    return found, {"offgrid_rows": offgrid_rows, "sta_rows": sta_rows, "pair_rows": pair_rows,
                   "gap_rows": gap_rows, "spread_rows": spread_rows, "timed": timed}


def log(text):
    print(text, flush=True)


def verdict(found, pending="signoff/pending"):
    """Every accuracy gate must pass, and none may stand on the pending list."""
    for gate in found:
        log("amtail: " + gate.line())
    strangers = [g.name for g in found if g.key not in ACCURACY_CHECKS]
    if strangers:
        raise GateError(f"gates without a known check key: {strangers}")
    listed = listed_accuracy(pending)
    for key in listed:
        log(f"amtail: {pending} names the accuracy check {key}, which can never stand there")
    missed = [g for g in found if not g.passed]
    if missed or listed:
        log(f"amtail: {len(missed)} accuracy gates missed, {len(listed)} accuracy checks on the pending list")
        return 1
    log(f"amtail: all {len(found)} accuracy gates passed")
    return 0
