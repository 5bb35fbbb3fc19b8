# Accuracy gates

import math
from dataclasses import dataclass
from pathlib import Path

from . import libread, tables, verify
from .deck import PS
from .errors import GateError
from .liberty import CONSTRAINT_TABLES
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


def kit_median_gate(kit, cell, pin, related, entry, spec):
    """Independent setup and hold against the kit's own tables, as the median error."""
    floor = spec["verify"]["kit_floor_ps"] * PS
    limit = spec["verify"]["kit_median_pct"]
    tables = libread.timing_tables(kit.library, cell, pin, related)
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
