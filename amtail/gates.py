# Accuracy gates

import time
from dataclasses import dataclass
from pathlib import Path

from . import constraints, libread, ngspice, paths, tools, verify
from .contour import Arc, Tracer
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
    listed: str = ""

    def line(self):
        verdict = "pass" if self.passed else ("MISS" if not self.listed else "MISS, listed")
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
                          f"over {len(rows)} unseen rays"))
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
                f"of {count}: " + ", ".join(failed) if failed else f"of {count}")


def kit_constraint_tables(kit, cell, pin, related):
    group = kit.library.one("cell", cell).one("pin", pin)
    tables = {}
    for timing in group.find("timing"):
        if timing.attributes.get("related_pin", "").strip('"') != related:
            continue
        kind = timing.attributes.get("timing_type")
        for table in timing.groups:
            tables[(kind, table.kind)] = libread.table(table)
    return tables


def kit_median_gate(kit, cell, pin, related, entry, spec):
    """Independent setup and hold against the kit's own tables, as the median error."""
    floor = spec["verify"]["kit_floor_ps"] * PS
    limit = spec["verify"]["kit_median_pct"]
    tables = kit_constraint_tables(kit, cell, pin, related)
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
                f"over {len(errors)} independent values"), rows


def written_tables(liberty_path, cell, pin, related):
    library = libread.read(liberty_path)
    group = library.one("cell", cell).one("pin", pin)
    tables = {}
    for timing in group.find("timing"):
        if timing.attributes.get("related_pin", "").strip('"') != related:
            continue
        for table in timing.groups:
            tables[(timing.attributes.get("timing_type"), table.kind)] = libread.table(table)
    return library, tables


def offgrid_gate(liberty_path, cell, pin, related, entry, spec, time_unit):
    """Knees found directly between grid points against the written table's interpolation."""
    pct = spec["verify"]["interp_pct"]
    floor = spec["verify"]["interp_ps"]
    _, tables = written_tables(liberty_path, cell, pin, related)
    rows = []
    for point in entry["offgrid"]:
        setup_table, hold_table = CONSTRAINT_TABLES[point["captured"]]
        written = point["contour"]["written_ps"]
        for kind, table_name, direct in (("setup_rising", setup_table, written[0]),
                                         ("hold_rising", hold_table, written[1])):
            if (kind, table_name) not in tables:
                raise GateError(f"{liberty_path}: no {kind} {table_name} on {cell}/{pin}")
            index_1, index_2, values = tables[(kind, table_name)]
            estimate = bilinear(index_1, index_2, values, point["constrained"], point["related"]) * time_unit / PS
            rows.append((point["contour"]["arc"], kind, direct, estimate, abs(estimate - direct),
                         within(direct, estimate, pct, floor)))
    if not rows:
        raise GateError(f"{cell}: no knee was checked off the grid")
    failed = [r for r in rows if not r[5]]
    worst = verify.worst([r[4] for r in rows])
    return Gate(f"off-grid pairs {cell}/{pin}", worst, floor, "ps", not failed,
                f"worst gap over {len(rows)} values; bound is {pct:g}% or {floor:g} ps"), rows


def interpolated_pairs(liberty_path, cell, pin, related, entry, time_unit):
    """The setup and hold pair that the written tables give at each off-grid check point."""
    _, tables = written_tables(liberty_path, cell, pin, related)
    pairs = []
    for point in entry["offgrid"]:
        setup_table, hold_table = CONSTRAINT_TABLES[point["captured"]]
        values = []
        for kind, table_name in (("setup_rising", setup_table), ("hold_rising", hold_table)):
            if (kind, table_name) not in tables:
                raise GateError(f"{liberty_path}: no {kind} {table_name} on {cell}/{pin}")
            index_1, index_2, table = tables[(kind, table_name)]
            values.append(bilinear(index_1, index_2, table, point["constrained"], point["related"]) * time_unit)
        pairs.append((point, values[0], values[1]))
    if not pairs:
        raise GateError(f"{cell}: no off-grid point to simulate")
    return pairs


def pair_gate(cell, pin, rows):
    """Every interpolated pair, and each of its values with the other skew relaxed, must capture in time."""
    if not rows:
        raise GateError(f"{cell}/{pin}: no interpolated pair was simulated")
    failed = [f"{r['arc']} {r['trial']} ({r['delay_ps'] / r['reference_ps'] * 100 - 100:.3f}% push-out)"
              for r in rows if not r["passed"]]
    return Gate(f"interpolated pairs {cell}/{pin}", len(failed), 0, "failed trials", not failed,
                f"of {len(rows)}: " + ", ".join(failed) if failed else f"of {len(rows)}",
                listed="checks:interpolated_pair")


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
    return Gate(f"delay grid {cell}", len(misses), 0, "misses", not misses, f"after {len(checks)} interval checks")


def sta_gate(cell, pin, rows, spec):
    """OpenSTA's reading of the written setup and hold against the directly simulated pairs."""
    if not rows:
        raise GateError(f"{cell}/{pin}: OpenSTA read no constraint point")
    worst = verify.worst([max(abs(r["setup_error_ps"]), abs(r["hold_error_ps"])) for r in rows])
    failed = [r for r in rows if not r["pass"]]
    return Gate(f"OpenSTA constraints {cell}/{pin}", worst, spec["verify"]["interp_ps"], "ps", not failed,
                f"worst gap over {len(rows)} points")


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


def simulate_pairs(spec, kit, corner, cell, pin, related, entry, library, folder, cache):
    """Simulate the pair that the written tables give between grid points, as STA will use it."""
    rows = []
    for point, s_pair, h_pair in interpolated_pairs(library, cell, pin, related, entry, kit.time_unit):
        arc = Arc(cell, pin, point["captured"], corner, point["constrained"], point["related"])
        tracer = Tracer(kit, spec, cell, arc, folder / arc.name.replace("/", "_"), cache)
        for row in verify.pair_trials(tracer, s_pair, h_pair, tracer.relax()):
            rows.append(dict(row, arc=arc.name))
    return rows


def judge_library(spec, kit, corner, results, library, folder, stage_seconds, cache=None):
    """Gates that read the written Liberty through the project's reader, OpenSTA, Yosys and ngspice."""
    started = time.time()
    spent = ngspice.cpu_seconds()
    found, offgrid_rows, sta_rows, pair_rows = [], [], [], []
    tools.check_read(library, folder / "read")
    for cell, pins in results["cells"].items():
        related = spec["cells"][cell]["clock"]
        for pin, entry in pins.items():
            gate, rows = offgrid_gate(library, cell, pin, related, entry, spec, kit.time_unit)
            found.append(gate)
            offgrid_rows += rows
            rows = simulate_pairs(spec, kit, corner, cell, pin, related, entry, library, folder / "pairs", cache)
            found.append(pair_gate(cell, pin, rows))
            pair_rows += rows
            sta = constraints.sta_constraints(library, cell, constraint_points(entry),
                                              folder / f"constraints_{cell}_{pin}",
                                              spec["verify"]["interp_pct"], spec["verify"]["interp_ps"])
            found.append(sta_gate(cell, pin, sta, spec))
            sta_rows += sta
    timed = paths.timed_paths(kit, spec, library, folder / "shift3")
    stage_seconds["library checks"] = {"wall_seconds": time.time() - started,
                                       "ngspice_cpu_seconds": ngspice.cpu_seconds() - spent}
    found.append(Gate("timed paths", timed["worst_error_pct"], spec["paths"]["tolerance_pct"], "%",
                      timed["passed"], f"worst on {timed['worst_path']}"))
    return found, offgrid_rows, sta_rows, pair_rows, timed


def log(text):
    print(text, flush=True)


def verdict(found, pending="signoff/pending"):
    """Every accuracy gate must pass; a miss of one of the project's further checks must stand on the pending list."""
    for gate in found:
        log("amtail: " + gate.line())
    missed = [g for g in found if not g.passed and not g.listed]
    keys = listed_rows(pending)
    unlisted = [g for g in found if not g.passed and g.listed and g.listed not in keys]
    for gate in unlisted:
        log(f"amtail: {gate.name} missed and {gate.listed} is not on {pending}")
    if missed or unlisted:
        log(f"amtail: {len(missed)} accuracy gates missed, {len(unlisted)} misses not listed")
        return 1
    listed = [g for g in found if not g.passed]
    log("amtail: every accuracy gate passed" + (f"; {len(listed)} listed misses" if listed else ""))
    return 0
