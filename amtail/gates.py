# Accuracy gates

import math
from dataclasses import dataclass
from pathlib import Path

from . import libread, tables, verify
from . import spec as speclib
from .deck import MISSED_ENDS, PS
from .errors import GateError
from .liberty import CONSTRAINT_TABLES
from .tables import bilinear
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
    # true where the value lies beyond the figure, which is then printed as "more than" it
    beyond: bool = False

    def line(self):
        verdict = "pass" if self.passed else "MISS"
        figure, limit = shown(self.figure, self.limit)
        more = "more than " if self.beyond else ""
        return f"{verdict:4}  {self.name}: {more}{figure} {self.unit} (limit {limit} {self.unit}) {self.detail}"


def shown(figure, limit):
    """Figure and limit as printed, with three decimals or as many more as it takes for the printed
    values to compare as the values do, so that rounding never hides a miss."""
    exact = f"{limit:g}" if float(f"{limit:g}") == limit else None
    for places in range(3, 18):
        figure_text = f"{figure:.{places}f}"
        limit_text = exact or f"{limit:.{places}f}"
        printed = float(figure_text), float(limit_text)
        if (printed[0] <= printed[1]) == (figure <= limit) and (printed[0] >= printed[1]) == (figure >= limit):
            return figure_text, limit_text
    return repr(figure), repr(limit)


def number(row, key, where):
    """A finite number of a measured row."""
    value = row.get(key) if isinstance(row, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise GateError(f"{where}: {key} is {value!r}, not a finite number")
    return float(value)


def flag(row, key, where):
    value = row.get(key) if isinstance(row, dict) else None
    if not isinstance(value, bool):
        raise GateError(f"{where}: {key} is {value!r}, not true or false")
    return value


def nearest_bound(judged, where):
    """Of (name, figure, bound, ...) values, the one furthest past its own bound, else the one nearest to it.

    A value past its bound always ranks first, so the value printed decides the gate. Ties go to the
    larger figure and then to the later name, so the choice never follows the order of the rows."""
    if not judged:
        raise GateError(f"{where}: no value to judge")
    for name, figure, bound, *_ in judged:
        if not math.isfinite(figure):
            raise GateError(f"{where}: {name} has the figure {figure}")
        if not (math.isfinite(bound) and bound > 0):
            raise GateError(f"{where}: {name} has the bound {bound}")
    return max(judged, key=lambda value: (value[1] > value[2], value[1] / value[2], value[1], value[0]))


def verification_row(row, where):
    """The measured error of a verification ray, or None where its bracket missed on the named end."""
    if not isinstance(row, dict):
        raise GateError(f"{where}: verification row {row!r} is not an object")
    if "miss" not in row:
        return number(row, "error_ps", where)
    if row["miss"] not in MISSED_ENDS or "error_ps" not in row or row["error_ps"] is not None:
        raise GateError(f"{where}: verification row at {row.get('angle')!r} degrees has the miss {row['miss']!r} "
                        f"and the error {row.get('error_ps')!r}")
    return None


def contour_gate(cell, entry, spec):
    """Worst distance of a verification crossing from its traced contour, for every contour with
    verification rays. A ray that missed lies more than the limit off, so its contour misses."""
    limit = spec["verify"]["contour_ps"]
    gates = []
    for point in entry["grid"]:
        rows = point["verification"]
        if not rows:
            continue
        arc = point["contour"]["arc"]
        errors = [verification_row(row, arc) for row in rows]
        measured = [error for error in errors if error is not None]
        missed = [f"{row['angle']:g} ({row['miss']} end)" for row, error in zip(rows, errors) if error is None]
        if missed:
            detail = f"{len(missed)} of {len(rows)} unseen rays missed their bracket: " + ", ".join(missed)
            if measured:
                detail += f", and the worst measured error is {verify.worst(measured):.3f} ps"
            gates.append(Gate(f"contour {arc}", limit, limit, "ps", False, detail, key="checks:contour", beyond=True))
            continue
        worst = verify.worst(measured)
        gates.append(Gate(f"contour {arc}", worst, limit, "ps", worst <= limit,
                          f"over {len(rows)} unseen rays", key="checks:contour"))
    if not gates:
        raise GateError(f"{cell}: no contour has verification rays")
    return gates


def written_gate(cell, entry):
    """Every written pair, and each of its values with the other skew relaxed, must capture in time."""
    failed = []
    count = 0
    for point in entry["grid"]:
        arc = point["contour"]["arc"]
        trials = point["written_trials"]
        if len(trials) != 3:
            raise GateError(f"{arc}: {len(trials)} written-pair trials instead of 3")
        count += len(trials)
        failed += [f"{arc} {t['trial']}" for t in trials if not flag(t, "passed", arc)]
    if not count:
        raise GateError(f"{cell}: no written pair was simulated")
    return Gate(f"written pairs {cell}", len(failed), 0, "failed trials", not failed,
                f"of {count}: " + ", ".join(failed) if failed else f"of {count}", key="checks:written_pair")


def kit_median_gate(kit, cell, pin, related, entry, spec):
    """Independent setup and hold against the kit's own tables, as the median error."""
    floor_ps = spec["verify"]["kit_floor_ps"]
    limit = spec["verify"]["kit_median_pct"]
    kit_tables = libread.timing_tables(kit.library, cell, pin, related)
    errors = []
    rows = []
    for point in entry["grid"]:
        setup_table, hold_table = CONSTRAINT_TABLES[point["captured"]]
        summary = point["contour"]
        for kind, table_name, key in (("setup_rising", setup_table, "s_ind_ps"),
                                      ("hold_rising", hold_table, "h_ind_ps")):
            ours = number(summary, key, summary["arc"])
            if (kind, table_name) not in kit_tables:
                raise GateError(f"kit Liberty has no {kind} {table_name} on {cell}/{pin}")
            index_1, index_2, values = kit_tables[(kind, table_name)]
            reference = bilinear(index_1, index_2, values, point["constrained"], point["related"]) * kit.time_unit
            error = kit_error(ours * PS, reference, floor_ps * PS)
            errors.append(error)
            rows.append((summary["arc"], kind, table_name, ours, reference / PS, error * 100))
    figure = median(errors) * 100
    return Gate(f"kit median {cell}/{pin}", figure, limit, "%", figure <= limit,
                f"over {len(errors)} independent values, each error divided by the kit value or {floor_ps:g} ps, "
                "whichever is larger in size", key="checks:kit_median"), rows


def undecided(rows):
    return [f"{r['arc']} {r['table']} {r['varied']} ({r['note']})" for r in rows if r["needed_ps"] is None]


def decided_gaps(rows):
    """(name, gap, row) of every decided fixed-skew search of one table; none_decided judges a table
    without any."""
    found = [(f"{r['arc']} {r['varied']}", r) for r in rows if r["needed_ps"] is not None]
    return [(name, number(row, "gap_ps", name), row) for name, row in found]


def none_decided(name, rows, table, key):
    """A gate whose table has rows but no decided search misses on the count of undecided ones, so the
    run goes on to its other gates."""
    if any(r["needed_ps"] is not None for r in rows):
        return None
    names = undecided(rows)
    return Gate(name, float(len(names)), 0.0, "undecided searches", False,
                f"no fixed-skew search of the {table} was decided: " + ", ".join(names), key=key)


def offgrid_gate(cell, pin, rows, spec):
    """Written tables between grid points as a timing tool reads them: the hold needed at the written setup
    against the written hold, and the setup needed at the written hold against the written setup.

    Each gap is judged against its own bound, and the gate prints the gap and bound of the value furthest
    past or nearest to its bound. Undecided searches are judged by search_gate."""
    pct = spec["verify"]["interp_pct"]
    floor = spec["verify"]["interp_ps"]
    written = [r for r in rows if r["table"] == "written"]
    if not written:
        raise GateError(f"{cell}/{pin}: no fixed-skew gap of the written tables to judge")
    missed = none_decided(f"off-grid pairs {cell}/{pin}", written, "written tables", "checks:offgrid_pair")
    if missed:
        return missed
    judged = [(name, abs(gap), tables.bound(number(row, "needed_ps", name), pct, floor), row)
              for name, gap, row in decided_gaps(written)]
    name, figure, limit, row = nearest_bound(judged, f"off-grid pairs {cell}/{pin}")
    detail = (f"gap nearest its own bound over {len(judged)} decided values, margin included: {name} needed "
              f"{row['needed_ps']:.2f} ps, gap {row['gap_ps']:+.3f} ps, bound {pct:g}% of the needed value or "
              f"{floor:g} ps, whichever is larger")
    failed = [n for n, gap, bound, _ in judged if gap > bound]
    if failed:
        detail += f", {len(failed)} past their bound: " + ", ".join(failed)
    return Gate(f"off-grid pairs {cell}/{pin}", figure, limit, "ps", figure <= limit, detail,
                key="checks:offgrid_pair")


def search_gate(cell, pin, rows):
    """Every fixed-skew search between grid points, of the written and of the contour-pair table, must
    end with the needed value found."""
    if not rows:
        raise GateError(f"{cell}/{pin}: no fixed-skew search was run")
    open_rows = undecided(rows)
    return Gate(f"undecided searches {cell}/{pin}", len(open_rows), 0, "searches", len(open_rows) <= 0,
                f"of {len(rows)}" + (": " + ", ".join(open_rows) if open_rows else ""),
                key="checks:fixed_skew_search")


def passing_bows(rows, captured, varied):
    """Gaps of the contour-pair table on the passing side, for one captured value and one varied skew."""
    found = [r for r in rows if r["table"] == "contour pair" and r["captured"] == captured and r["varied"] == varied]
    if not found:
        raise GateError(f"no off-grid {varied} gap of the contour-pair table for captured {captured}")
    if any(r["needed_ps"] is None for r in found):
        raise GateError(f"an off-grid {varied} gap of the contour-pair table for captured {captured} is undecided")
    return max(0.0, max(number(r, "gap_ps", r["arc"]) for r in found))


def margin_gate(cell, pin, entry, rows, spec):
    """At every grid point the written value's own fixed-skew gap to its contour, the bracket and the worst
    passing-side bow between grid points must fit the value's bound. The gate prints the sum and bound of
    the value furthest past or nearest to its bound."""
    pct = spec["verify"]["interp_pct"]
    floor = spec["verify"]["interp_ps"]
    tolerance = spec["contour"]["tolerance_ps"]
    if not rows:
        raise GateError(f"{cell}/{pin}: no off-grid value gives a bow")
    judged = []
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
            judged.append((f"{summary['arc']} {kind}", error, tables.bound(written[index], pct, floor)))
    name, figure, limit = nearest_bound(judged, f"margin budget {cell}/{pin}")
    failed = [n for n, error, bound in judged if error > bound]
    return Gate(f"margin budget {cell}/{pin}", figure, limit, "ps", figure <= limit,
                "fixed-skew gap of the written value at its grid point, bracket and worst passing-side bow, "
                f"for the value nearest its own bound over {len(judged)} values: {name}, bound {pct:g}% of the "
                f"written value or {floor:g} ps, whichever is larger"
                + (f", {len(failed)} past their bound: " + ", ".join(failed) if failed else ""), key="checks:margin")


def corner_spread(spec, corner):
    value = spec["corner"][corner].get("spread_ps")
    if value is None:
        raise GateError(f"corner {corner} has no measured spread_ps")
    return value


def bow_gates(cell, pin, rows, spec, corner):
    """The contour-pair table may lie inside the contour by the spec's bow at most, and every gap of the
    written tables must still be as wide as the testbench spread, both read at a fixed skew."""
    pairs = [r for r in rows if r["table"] == "contour pair"]
    written = [r for r in rows if r["table"] == "written"]
    if not pairs or not written:
        raise GateError(f"{cell}/{pin}: no fixed-skew gap was measured")
    limit = spec["verify"]["bow_ps"]
    spread = corner_spread(spec, corner)
    # a corner without a measured margin has nothing to judge
    speclib.margin_ps(spec, corner, 0)

    # failing-side bow
    bow = none_decided(f"failing-side bow {cell}/{pin}", pairs, "contour-pair table", "checks:bow")
    if bow is None:
        found = decided_gaps(pairs)
        name, deepest, _ = min(found, key=lambda item: (item[1], item[0]))
        inside = max(0.0, -deepest)
        bow = Gate(f"failing-side bow {cell}/{pin}", inside, limit, "ps", inside <= limit,
                   f"deepest failing-side gap over {len(found)} decided fixed-skew gaps of the contour-pair table"
                   + (f": {name} {deepest:+.3f} ps" if inside > 0 else ", none on the failing side"), key="checks:bow")

    # margin cover
    cover = none_decided(f"margin cover {cell}/{pin}", written, "written tables", "checks:margin")
    if cover is None:
        found = decided_gaps(written)
        name, least, _ = min(found, key=lambda item: (item[1], item[0]))
        slack = least - spread
        cover = Gate(f"margin cover {cell}/{pin}", slack, 0.0, "ps", slack >= 0.0,
                     f"slack of the least fixed-skew gap of the written tables over {spread:g} ps of testbench "
                     f"spread, which must not be negative, over {len(found)} decided gaps: {name} {least:+.3f} ps",
                     key="checks:margin")
    return [bow, cover]


def spread_gate(cell, pin, rows, spec, corner):
    """The two testbenches at the same grid points must agree within the spread the margin is set from."""
    if not rows:
        raise GateError(f"{cell}/{pin}: the second testbench ran at no grid point")
    limit = corner_spread(spec, corner)
    judged = []
    for row in rows:
        name = f"{row.get('arc')} {row.get('varied', '')}".strip()
        judged.append((abs(number(row, "difference_ps", name)), name))
    worst, name = max(judged)
    return Gate(f"testbench spread {cell}/{pin}", worst, limit, "ps", worst <= limit,
                f"worst difference of the needed skews over {len(rows)} searches at {len({r['arc'] for r in rows})} "
                f"grid points, at {name}", key="checks:spread")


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
    failed = [f"{r['arc']} {r['trial']} ({trial_outcome(r)})" for r in rows if not flag(r, "passed", r["arc"])]
    return Gate(f"interpolated pairs {cell}/{pin}", len(failed), 0, "failed trials", not failed,
                f"of {len(rows)}: " + ", ".join(failed) if failed else f"of {len(rows)}",
                key="checks:interpolated_pair")


def pin_gates(cell, pin, entry, gaps, trials, spread_rows, spec, corner):
    """Gates of one pin from its off-grid searches, interpolated pairs and second testbench."""
    return [offgrid_gate(cell, pin, gaps, spec), search_gate(cell, pin, gaps),
            margin_gate(cell, pin, entry, gaps, spec), pair_gate(cell, pin, trials),
            *bow_gates(cell, pin, gaps, spec, corner), spread_gate(cell, pin, spread_rows, spec, corner)]


# the project's accuracy checks, which never stand on the pending list
ACCURACY_CHECKS = {
    "checks:contour": "contour against direct bisection along unseen rays",
    "checks:written_pair": "written pairs at grid points",
    "checks:interpolated_pair": "interpolated pairs at off-grid points",
    "checks:offgrid_pair": "written tables against the direct pair between grid points",
    "checks:fixed_skew_search": "fixed-skew searches between grid points that found no needed value",
    "checks:bow": "failing-side bow of the contour-pair table",
    "checks:spread": "spread between the two testbenches",
    "checks:margin": "written margin against the bow and the accuracy bound",
    "checks:sta_constraints": "OpenSTA's reading of the written setup and hold",
    "checks:kit_median": "independent setup and hold against the kit's tables",
    "checks:delay_grid": "delay and slew tables between grid points",
    "checks:timed_paths": "timed paths of the mapped design and the inverter chains",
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
    """Delay and slew tables must interpolate within bound at the middle of every interval and of every grid
    cell, after refinement."""
    misses = result.get("misses")
    checks = result.get("checks")
    if not isinstance(misses, list) or not isinstance(checks, list) or not checks:
        raise GateError(f"{cell}: the arc results hold no interval checks")
    return Gate(f"delay grid {cell}", len(misses), 0, "misses", not misses,
                f"after {len(checks)} checks at interval and cell middles", key="checks:delay_grid")


def sta_gate(cell, pin, rows, spec):
    """OpenSTA's reading of the written setup and hold against the directly simulated pairs. Each value is
    judged against its own bound, and the gate prints the gap and bound of the value furthest past or
    nearest to its bound."""
    pct = spec["verify"]["interp_pct"]
    floor = spec["verify"]["interp_ps"]
    if not rows:
        raise GateError(f"{cell}/{pin}: OpenSTA read no constraint point")
    judged = []
    for row in rows:
        point = f"{row.get('constrained_ns')}/{row.get('related_ns')} captured {row.get('captured')}"
        for kind in ("setup", "hold"):
            name = f"{point} {kind}"
            judged.append((name, abs(number(row, f"{kind}_error_ps", name)),
                           tables.bound(number(row, f"{kind}_ps", name), pct, floor)))
    name, figure, limit = nearest_bound(judged, f"OpenSTA constraints {cell}/{pin}")
    failed = [n for n, gap, bound in judged if gap > bound]
    return Gate(f"OpenSTA constraints {cell}/{pin}", figure, limit, "ps", figure <= limit,
                f"gap nearest its own bound over {len(rows)} points: {name}, bound {pct:g}% of the direct value "
                f"or {floor:g} ps, whichever is larger"
                + (f", {len(failed)} past their bound: " + ", ".join(failed) if failed else ""),
                key="checks:sta_constraints")


def timed_gate(timed, spec):
    """OpenSTA's arrivals against ngspice on the shift register and the inverter chains, judged by the error
    largest in size."""
    limit = spec["paths"]["tolerance_pct"]
    rows = timed.get("rows") if isinstance(timed, dict) else None
    if not isinstance(rows, list) or not rows:
        raise GateError("no path was timed")
    judged = []
    for row in rows:
        name = f"{row.get('path')} {row.get('edge')}" if isinstance(row, dict) else repr(row)
        error = number(row, "error_pct", name)
        judged.append((abs(error), name, error))
    figure, name, error = max(judged)
    return Gate("timed paths", figure, limit, "%", figure <= limit,
                f"worst of {len(rows)} paths, in size, on {name} ({error:+.2f}%)", key="checks:timed_paths")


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
