# Shapes of stored files

# A shape is a Python type (float takes any number), a one-item list for a list of that shape, a tuple for a
# list of exactly those shapes, a Table, a Map, a Maybe, a Choice, an Either or ANY.

import json

from .deck import MISSED_ENDS

ANY = object()


class Maybe:
    """A shape or null."""

    def __init__(self, shape):
        self.shape = shape


class Choice:
    """One of a few values, each of its own type (null, a string or a number)."""

    def __init__(self, *values):
        self.values = values


class Either:
    """One of two shapes, the first for an object that holds the key and the second for any other value."""

    def __init__(self, key, present, absent):
        self.key = key
        self.present = present
        self.absent = absent


class Map:
    """An object with any keys, each holding the same shape."""

    def __init__(self, shape):
        self.shape = shape


class Table:
    """An object with exactly these keys, less the optional ones; open tables take further keys."""

    def __init__(self, keys, optional=(), open=False):
        self.keys = keys
        self.optional = set(optional)
        self.open = open


NAMES = {float: "a number", int: "an integer", str: "a string", bool: "true or false"}


def found(value):
    text = repr(value) if not isinstance(value, (dict, list)) else type(value).__name__
    kind = {dict: "an object", list: "a list", type(None): "null"}.get(type(value))
    return kind if kind else f"{type(value).__name__} {text[:40]}"


def problem(value, shape, where):
    """(where, reason) of the first place that value does not fit shape, else None."""
    if shape is ANY:
        return None
    if isinstance(shape, Maybe):
        return None if value is None else problem(value, shape.shape, where)
    if isinstance(shape, Choice):
        if any(type(value) is type(choice) and value == choice for choice in shape.values):
            return None
        return where, f"expected {' or '.join(json.dumps(choice) for choice in shape.values)}, found {found(value)}"
    if isinstance(shape, Either):
        chosen = shape.present if isinstance(value, dict) and shape.key in value else shape.absent
        return problem(value, chosen, where)
    if isinstance(shape, type):
        if shape is float:
            fits = isinstance(value, (int, float)) and not isinstance(value, bool)
        else:
            fits = isinstance(value, shape) and (shape is bool or not isinstance(value, bool))
        return None if fits else (where, f"expected {NAMES[shape]}, found {found(value)}")
    if isinstance(shape, list):
        if not isinstance(value, list):
            return where, f"expected a list, found {found(value)}"
        for index, item in enumerate(value):
            miss = problem(item, shape[0], f"{where}[{index}]")
            if miss:
                return miss
        return None
    if isinstance(shape, tuple):
        if not isinstance(value, list) or len(value) != len(shape):
            count = (f"{len(value)} value" + ("s" if len(value) != 1 else "")) if isinstance(value, list) else found(value)
            return where, f"expected a list of {len(shape)} values, found {count}"
        for index, (item, part) in enumerate(zip(value, shape)):
            miss = problem(item, part, f"{where}[{index}]")
            if miss:
                return miss
        return None

    # objects
    if not isinstance(value, dict):
        return where, f"expected an object, found {found(value)}"
    prefix = f"{where}." if where else ""
    if isinstance(shape, Map):
        for key, item in value.items():
            miss = problem(item, shape.shape, f"{prefix}{key}")
            if miss:
                return miss
        return None
    for key, part in shape.keys.items():
        if key not in value:
            if key in shape.optional:
                continue
            return f"{prefix}{key}", "missing"
        miss = problem(value[key], part, f"{prefix}{key}")
        if miss:
            return miss
    if not shape.open:
        for key in value:
            if key not in shape.keys:
                return f"{prefix}{key}", "unknown key"
    return None


# Shared parts

STAMP = Table({
    "spec_digest": str,
    "corner": Table({"name": str, "process": str, "vdd": float, "temp": float, "liberty": str}),
    "kit": Table({"name": str, "files": Map(str)}),
    "ngspice": Table({"version": str, "executable_sha256": str}),
    "profile": str,
    "search": str,
    "constraint_index_1": [float],
    "constraint_index_2": [float],
    "offgrid": [(float, float)],
}, optional={"profile", "search", "constraint_index_1", "constraint_index_2", "offgrid"})

SOURCE = Table({"transients": int, "points": int, "errors_ps": [float]})

SUMMARY = Table({
    "arc": str,
    "reference_ps": float,
    "s_ind_ps": float,
    "h_ind_ps": float,
    "anchor_ps": (float, float),
    "points_ps": [(float, float, float)],
    "brackets_ps": [(float, float, float, int)],
    "axis_brackets_ps": Maybe(((float, float, int), (float, float, int))),
    "knee_ps": Maybe((float, float)),
    "knee_angle": Maybe(float),
    "written_angle": Maybe(float),
    "pair_ps": Maybe((float, float)),
    "written_ps": Maybe((float, float)),
    "transients": int,
    "all_transients": int,
    "decks": int,
    "full": bool,
    "sources": Map(SOURCE),
})

# A verification ray whose bracket missed names the end and has no error.
VERIFICATION_ROW = Either(
    "miss",
    Table({"angle": float, "s_ps": float, "h_ps": float, "error_ps": Choice(None), "miss": Choice(*MISSED_ENDS)}),
    Table({"angle": float, "s_ps": float, "h_ps": float, "error_ps": float}))

GRID_POINT = Table({
    "captured": int, "i": int, "j": int, "constrained": float, "related": float,
    "contour": Maybe(SUMMARY),
    "verification": [VERIFICATION_ROW],
    "written_trials": [Table({"trial": str, "s_ps": float, "h_ps": float, "passed": bool, "delay_ps": float,
                              "reference_ps": float})],
    "unconverged": str,
}, optional={"unconverged"})

OFFGRID_POINT = Table({"captured": int, "constrained": float, "related": float, "contour": Maybe(SUMMARY),
                       "unconverged": str}, optional={"unconverged"})

# Files

CONTOUR_FILE = Map(Table({"pin": str, "made_under": STAMP, "grid": [GRID_POINT], "offgrid": [OFFGRID_POINT]}))

ARC = Table({
    "pin": str, "related_pin": str, "timing_type": str, "timing_sense": str,
    "index_1": [float], "index_2": [float],
    "cell_rise": [[float]], "cell_fall": [[float]], "rise_transition": [[float]], "fall_transition": [[float]],
})

ARCS_FILE = Table({
    "cell": str,
    "corner": str,
    "pins": Map(Table({"rise_capacitance": float, "fall_capacitance": float})),
    "arcs": [ARC],
    "checks": [Table({"round": int, "pin": str, "table": str, "interval_1": Maybe(int), "interval_2": Maybe(int),
                      "index_1": float, "index_2": float, "direct": float, "interpolated": float, "error": float,
                      "limit": float, "pass": bool})],
    "misses": [ANY],
    "transients": int,
    "decks": int,
    "runs": [Table({"deck": str, "key": str, "reused": bool, "seconds": float, "points": int,
                    "transients": int})],
    "made_under": STAMP,
})

GATES_FILE = Table({
    "identity": Table({"profile": str, "corner": str, "corners": [str], "jobs": int, "commit": str,
                       "commit_at_end": str, "ngspice": str, "date": str, "spec_digest": str, "cache": bool,
                       "decks": int, "reused_decks": int}),
    "made_under": STAMP,
    "gates": [Table({"name": str, "key": str, "figure": float, "limit": float, "unit": str, "passed": bool,
                     "detail": str, "beyond": bool})],
    "kit_rows": [(str, str, str, float, float, float)],
    "gap_rows": [Table({"arc": str, "captured": int, "table": str, "varied": str, "fixed_ps": float,
                        "needed_ps": float, "value_ps": float, "gap_ps": float, "bound_ps": float,
                        "fail_ps": float, "note": str})],
    "offgrid_rows": [Table({"arc": str, "captured": int, "kind": str, "direct_ps": float, "table_ps": float,
                            "gap_ps": float, "pair_table_ps": float, "pair_gap_ps": float,
                            "along_ray_ps": float})],
    "spread_rows": [Table({"arc": str, "captured": int, "varied": str, "fixed_ps": float,
                           "contour_deck_ps": float, "testbench_ps": float, "difference_ps": float,
                           "bracket_ps": float, "testbench_runs": int})],
    "pair_rows": [Table({"arc": str, "trial": str, "s_ps": float, "h_ps": float, "passed": bool,
                         "delay_ps": float, "reference_ps": float})],
    "sta_rows": [Table({"captured": int, "constrained_ns": float, "related_ns": float, "setup_ps": float,
                        "hold_ps": float, "sta_setup_ps": float, "sta_hold_ps": float, "setup_error_ps": float,
                        "hold_error_ps": float, "setup_bound_ps": float, "hold_bound_ps": float,
                        "pass": bool})],
    "timed": Table({"passed": bool, "worst_error_pct": float, "rows": [
        Table({"path": str, "edge": str, "spice_ns": float, "sta_ns": float, "error_pct": float, "pass": bool})]},
        open=True),
    "stage_seconds": Map(Table({"wall_seconds": float, "ngspice_cpu_seconds": float, "decks": int,
                                "reused_decks": int})),
    "wall_seconds": float,
    "library": str,
    "judged": Map(str),
})

# signoff's own report, of which only the verdict and the figures are read
SIGNOFF_REPORT = Table({"verdict": str, "figures": Map(float)}, open=True)
