# Accuracy gates

import time
from dataclasses import dataclass
from pathlib import Path

from . import constraints, libread, ngspice, paths, tools, verify
from .contour import Arc, Tracer
from .deck import PS
from .errors import GateError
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
        for index, (kind, table_name) in enumerate((("setup_rising", setup_table), ("hold_rising", hold_table))):
            if (kind, table_name) not in written:
                raise GateError(f"{liberty_path}: no {kind} {table_name} on {cell}/{pin}")
            index_1, index_2, values = written[(kind, table_name)]
            table = bilinear(index_1, index_2, values, x, y) * time_unit / PS
            pair = bilinear(*pairs[(point["captured"], ("setup", "hold")[index])], x, y)
            rows.append({"arc": point["contour"]["arc"], "captured": point["captured"], "kind": kind,
                         "direct_ps": direct[index], "table_ps": table, "pair_table_ps": pair,
                         "gap_ps": table - direct[index], "pair_gap_ps": pair - direct[index]})
    if not rows:
        raise GateError(f"{cell}: no knee was checked off the grid")
    return rows


def offgrid_gate(cell, pin, rows, spec):
    """Written tables between grid points against the contour pair found there, margin included."""
    pct = spec["verify"]["interp_pct"]
    floor = spec["verify"]["interp_ps"]
    if not rows:
        raise GateError(f"{cell}/{pin}: no off-grid value to judge")
    failed = [r for r in rows if not within(r["direct_ps"], r["table_ps"], pct, floor)]
    worst = verify.worst([abs(r["gap_ps"]) for r in rows])
    return Gate(f"off-grid pairs {cell}/{pin}", worst, floor, "ps", not failed,
                f"worst gap over {len(rows)} values, margin included; bound is {pct:g}% or {floor:g} ps",
                key="checks:offgrid_pair")


def margin_gate(cell, pin, entry, rows, spec):
    """Margin, bracket and the worst passing-side bow must fit the bound of every written value."""
    pct = spec["verify"]["interp_pct"]
    floor = spec["verify"]["interp_ps"]
    tolerance = spec["contour"]["tolerance_ps"]
    if not rows:
        raise GateError(f"{cell}/{pin}: no off-grid value gives a bow")
    worst, least, failed = 0.0, float("inf"), []
    for point in entry["grid"]:
        summary = point["contour"]
        for index, kind in enumerate(("setup_rising", "hold_rising")):
            bows = [r["pair_gap_ps"] for r in rows if r["captured"] == point["captured"] and r["kind"] == kind]
            if not bows:
                raise GateError(f"{cell}/{pin}: no off-grid {kind} value for captured {point['captured']}")
            value = summary["written_ps"][index]
            error = (value - summary["pair_ps"][index]) + tolerance + max(0.0, max(bows))
            limit = tables.bound(value, pct, floor)
            worst, least = max(worst, error), min(least, limit)
            if error > limit:
                failed.append(f"{summary['arc']} {kind}")
    return Gate(f"margin budget {cell}/{pin}", worst, least, "ps", not failed,
                "margin, bracket and worst passing-side bow" + (": " + ", ".join(failed) if failed else ""),
                key="checks:margin")


def bow_gates(cell, pin, rows, spec, corner):
    """The contour-pair table may lie inside the contour by the spec's bow at most, and the margin covers it."""
    if not rows:
        raise GateError(f"{cell}/{pin}: no bow was measured")
    limit = spec["verify"]["bow_ps"]
    spread = spec["corner"][corner].get("spread_ps", spec["verify"]["spread_ps"])
    margin = spec["corner"][corner].get("margin_ps")
    if margin is None:
        raise GateError(f"corner {corner} has no margin_ps")
    inside = max(0.0, -min(r["bow_ps"] for r in rows))
    return [Gate(f"failing-side bow {cell}/{pin}", inside, limit, "ps", inside <= limit,
                 f"over {len(rows)} off-grid pairs, along each pair's own ray", key="checks:bow"),
            Gate(f"margin cover {cell}/{pin}", inside + spread, margin, "ps", inside + spread <= margin,
                 f"failing-side bow plus {spread:g} ps of testbench spread against the written margin",
                 key="checks:margin")]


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


def simulate_pairs(spec, kit, corner, cell, pin, entry, offgrid, folder, cache):
    """Simulate the pair that the written tables give between grid points, as STA will use it, and measure
    how far the contour-pair table lies from the contour there."""
    pct = spec["verify"]["interp_pct"]
    floor = spec["verify"]["interp_ps"]
    rows, bows = [], []
    for point in entry["offgrid"]:
        arc = Arc(cell, pin, point["captured"], corner, point["constrained"], point["related"])
        values = [r for r in offgrid if r["arc"] == arc.name]
        if [r["kind"] for r in values] != ["setup_rising", "hold_rising"]:
            raise GateError(f"{arc.name}: the off-grid values hold no single setup and hold")
        s_pair, h_pair = (r["table_ps"] * PS for r in values)
        tracer = Tracer(kit, spec, cell, arc, folder / arc.name.replace("/", "_"), cache)

        # A table that misses the direct pair beyond its bound is wrong already, and a slipped unit
        # would make each transient hundreds of nanoseconds long, so its trials fail unsimulated.
        if not all(within(r["direct_ps"], r["table_ps"], pct, floor) for r in values):
            rows += [{"trial": trial, "s_ps": s_pair / PS, "h_ps": h_pair / PS, "passed": False, "delay_ps": None,
                      "reference_ps": None, "arc": arc.name} for trial in ("pair", "setup", "hold")]
        else:
            for row in verify.pair_trials(tracer, s_pair, h_pair, tracer.relax()):
                rows.append(dict(row, arc=arc.name))

        # bow of the contour-pair table
        pair = [r["pair_table_ps"] * PS for r in values]
        bows.append(dict(verify.bow(tracer, point["contour"], pair), arc=arc.name))
    if not rows:
        raise GateError(f"{cell}/{pin}: no off-grid point to simulate")
    return rows, bows


def judge_library(spec, kit, corner, results, library, folder, stage_seconds, cache=None):
    """Gates that read the written Liberty through the project's reader, OpenSTA, Yosys and ngspice."""
    started = time.time()
    spent = ngspice.cpu_seconds()
    found, offgrid_rows, sta_rows, pair_rows, bow_rows = [], [], [], [], []
    tools.check_read(library, folder / "read")
    for cell, pins in results["cells"].items():
        related = spec["cells"][cell]["clock"]
        for pin, entry in pins.items():
            rows = offgrid_values(library, cell, pin, related, entry, kit.time_unit)
            found.append(offgrid_gate(cell, pin, rows, spec))
            found.append(margin_gate(cell, pin, entry, rows, spec))
            offgrid_rows += rows
            rows, bows = simulate_pairs(spec, kit, corner, cell, pin, entry, rows, folder / "pairs", cache)
            found.append(pair_gate(cell, pin, rows))
            found += bow_gates(cell, pin, bows, spec, corner)
            pair_rows += rows
            bow_rows += bows
            sta = constraints.sta_constraints(library, cell, constraint_points(entry),
                                              folder / f"constraints_{cell}_{pin}",
                                              spec["verify"]["interp_pct"], spec["verify"]["interp_ps"])
            found.append(sta_gate(cell, pin, sta, spec))
            sta_rows += sta
    timed = paths.timed_paths(kit, spec, library, folder / "shift3")
    stage_seconds["library checks"] = {"wall_seconds": time.time() - started,
                                       "ngspice_cpu_seconds": ngspice.cpu_seconds() - spent}
    found.append(Gate("timed paths", timed["worst_error_pct"], spec["paths"]["tolerance_pct"], "%",
                      timed["passed"], f"worst on {timed['worst_path']}", key="checks:timed_paths"))
    return found, {"offgrid_rows": offgrid_rows, "sta_rows": sta_rows, "pair_rows": pair_rows,
                   "bow_rows": bow_rows, "timed": timed}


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
