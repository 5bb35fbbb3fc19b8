# Specification file

import hashlib
import math
import re
import tomllib
from pathlib import Path

from .errors import SpecError

INF = float("inf")

# section -> key -> (type, least, greatest)
SCHEMA = {
    "criterion": {
        "pushout_pct": (float, 0.1, 100.0),
        "final_level_pct": (float, 0.1, 49.0),
    },
    "contour": {
        "tolerance_ps": (float, 0.001, 10.0),
        "max_steps": (int, 1, 60),
        "rays": (int, 3, 64),
        "max_rays": (int, 3, 128),
        "chord_ps": (float, 0.001, 100.0),
        "anchor_offset_ps": (float, 1.0, 1000.0),
        "outer_margin_ps": (float, 1.0, 5000.0),
        "warm_bracket_ps": (float, 0.1, 1000.0),
        "half_width_ps": (dict, None, None),
        "search": (str, None, None),
        "split_clamp": (float, 0.0, 0.5),
        "split_close": (float, 0.5, 1.0),
        "max_expansions": (int, 0, 30),
        "knee_rays": (int, 3, 9),
        "knee_iterations": (int, 1, 10),
        "knee_spread_deg": (float, 0.5, 40.0),
        "load_index": (int, 1, 20),
        "step_ps": (float, 0.1, 50.0),
        "relax_ns": (float, 0.1, 20.0),
        "clock_high_ns": (float, 0.05, 20.0),
        "clock_low_ns": (float, 0.05, 20.0),
        "settle_delays": (float, 1.0, 20.0),
    },
    "testbench": {
        "step_ps": (float, 0.1, 50.0),
        "clock_high_ns": (float, 0.05, 20.0),
        "clock_low_ns": (float, 0.05, 20.0),
        "cycles": (int, 1, 10),
        "bracket_ps": (float, 0.01, 100.0),
    },
    "verify": {
        "contour_ps": (float, 0.01, 100.0),
        "interp_pct": (float, 0.1, 100.0),
        "interp_ps": (float, 0.01, 100.0),
        "kit_median_pct": (float, 0.1, 100.0),
        "kit_floor_ps": (float, 0.1, 1000.0),
        "clearance_ps": (float, 0.0, 10.0),
        "bow_ps": (float, 0.0, 10.0),
        "gap_bracket_ps": (float, 0.1, 100.0),
        "spread_tolerance_ps": (float, 0.001, 1.0),
    },
    "arcs": {
        "max_refinements": (int, 0, 20),
        "delay_resolution_ps": (float, 0.0, 2.0),
        "transition_resolution_ps": (float, 0.0, 2.0),
        "capacitance_step_ps": (float, 0.001, 5.0),
        "capacitance_transition_ns": (float, 0.001, 10.0),
        "capacitance_driver": (str, None, None),
        "capacitance_stages": (int, 1, 20),
    },
    "paths": {
        "tolerance_pct": (float, 0.1, 100.0),
        "clock_period_ns": (float, 0.1, 1000.0),
        "input_transition_ns": (float, 0.001, 10.0),
        "chain_cells": (list, None, None),
        "chain_inverters": (list, 1, 20),
        "chain_transitions_ns": (list, 0.001, 10.0),
        "fanout": (int, 1, 64),
        "fanout_load_pf": (float, 0.0, 1.0),
        "clock_inverters": (int, 0, 20),
    },
}

# bracket sources of the predicted search, each with its starting half-width
HALF_WIDTH = {source: (float, 0.01, 1000.0) for source in
              ("chord", "asymptote", "chain", "grid", "grid_axis", "corner", "corner_axis", "scaled", "scaled_axis")}

CORNER = {
    "process": (str, None, None),
    "vdd": (float, 0.5, 5.0),
    "temp": (float, -60.0, 200.0),
    "liberty": (str, None, None),
    "margin_ps": (list, 0.0, 2.0),
    "spread_ps": (float, 0.0, 10.0),
}
# measured per corner from a run, and needed by the writer and the gates of that corner
MEASURED = ("margin_ps", "spread_ps")
CORNER_OPTIONAL = set(MEASURED)

CELL = {
    "kind": (str, None, None),
    "clock": (str, None, None),
    "edge": (str, None, None),
    "data": (list, None, None),
    "outputs": (list, None, None),
    "measured": (str, None, None),
    "held": (dict, None, None),
    "state": (list, None, None),
    "next_state": (str, None, None),
    "clear": (str, None, None),
    "functions": (dict, None, None),
}
CELL_OPTIONAL = {"clear"}
LOGIC_CELL = {
    "kind": (str, None, None),
    "outputs": (list, None, None),
    "functions": (dict, None, None),
}

PROFILE = {
    "cells": (list, None, None),
    "combinational": (list, None, None),
    "corners": (list, None, None),
    "constraint_index_1": (list, 0.0, 100.0),
    "constraint_index_2": (list, 0.0, 100.0),
    "full_contours": ((list, str), None, None),
    "offgrid": ((list, str), None, None),
    "testbench_points": (list, None, None),
    "delay_grid": (int, 2, 20),
    "corner": (dict, None, None),
}
PROFILE_OPTIONAL = {"delay_grid", "corner"}

# what a profile may set apart for one of its corners
SAMPLE = {key: PROFILE[key] for key in ("constraint_index_1", "constraint_index_2", "full_contours", "offgrid",
                                        "testbench_points", "delay_grid")}

# physical range of each stored value that the writer puts into a library, as [least, greatest] in the unit
# of its name
RANGES = ("pin_capacitance_pf", "delay_ns", "transition_ns", "setup_ns", "hold_ns")

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SEARCHES = ("predicted", "halving")

# Corner, cell and profile names become folder and file names, so they are held to identifiers.
PLAIN_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")

WORDS = {float: "a number", int: "a whole number", str: "a string", list: "a list", dict: "a table"}


def kind_words(kind):
    kinds = kind if isinstance(kind, tuple) else (kind,)
    return " or ".join(WORDS[k] for k in kinds)


def described(value):
    """A found value in plain words, with the value itself where it is short."""
    if isinstance(value, bool):
        return "true" if value else "false"
    for kind in (int, float, str, list, dict):
        if isinstance(value, kind):
            shown = repr(value)
            return f"{WORDS[kind]} {shown}" if len(shown) <= 40 else WORDS[kind]
    return repr(value)


def check_name(where, kind, name):
    """Refuse a corner, cell or profile name that is not a plain identifier."""
    if not isinstance(name, str) or not PLAIN_NAME.fullmatch(name):
        raise SpecError(f"{where}: {name!r} is not a plain {kind} name (letters, digits and underscores, not "
                        f"starting with a digit)")
    return name


def check_value(where, value, rule):
    kind, least, greatest = rule
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if isinstance(value, bool) or not isinstance(value, kind):
        raise SpecError(f"{where}: expected {kind_words(kind)}, found {described(value)}")
    numbers = []
    if isinstance(value, (int, float)):
        numbers = [value]
    elif isinstance(value, list) and least is not None:
        for index, number in enumerate(value):
            if isinstance(number, bool) or not isinstance(number, (int, float)):
                raise SpecError(f"{where}: expected a list of numbers, found {described(number)} at [{index}]")
            numbers.append(float(number))
    for number in numbers:
        if not math.isfinite(number):
            raise SpecError(f"{where}: {number} is not a finite number")
        if least is not None and number < least or greatest is not None and number > greatest:
            raise SpecError(f"{where}: {number} is outside {least} to {greatest}")
    return value


def check_table(where, table, rules, optional=()):
    if not isinstance(table, dict):
        raise SpecError(f"{where}: expected a table")
    for key in table:
        if key not in rules:
            raise SpecError(f"{where}.{key}: unknown key")
    checked = {}
    for key, rule in rules.items():
        if key not in table:
            if key in optional:
                continue
            raise SpecError(f"{where}.{key}: missing")
        checked[key] = check_value(f"{where}.{key}", table[key], rule)
    return checked


def check_ranges(where, table):
    """Physical ranges of the stored values, each a [least, greatest] pair of finite numbers."""
    if not isinstance(table, dict):
        raise SpecError(f"{where}: expected a table, found {described(table) if table is not None else 'none'}")
    for key in table:
        if key not in RANGES:
            raise SpecError(f"{where}.{key}: unknown key")
    ranges = {}
    for key in RANGES:
        if key not in table:
            raise SpecError(f"{where}.{key}: missing")
        value = table[key]
        if not isinstance(value, list) or len(value) != 2:
            raise SpecError(f"{where}.{key}: expected a list of the least and the greatest value, found "
                            f"{described(value)}")
        for number in value:
            if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
                raise SpecError(f"{where}.{key}: {number!r} is not a finite number")
        least, greatest = float(value[0]), float(value[1])
        if not least < greatest:
            raise SpecError(f"{where}.{key}: the least value {least:g} is not below the greatest {greatest:g}")
        ranges[key] = (least, greatest)
    return ranges


def point_list(where, value):
    if not isinstance(value, list) or any(not isinstance(p, list) or len(p) != 2 for p in value):
        raise SpecError(f"{where}: expected a list of [constrained, related] pairs")
    points = []
    for x, y in value:
        for number in (x, y):
            if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
                raise SpecError(f"{where}: {number!r} is not a finite number")
        points.append((float(x), float(y)))
    return points


def offgrid_points(profile):
    """Off-grid check points of a profile, the middles of each axis's intervals or a list of its own."""
    index_1 = profile["constraint_index_1"]
    index_2 = profile["constraint_index_2"]
    if profile["offgrid"] == "middles":
        points = [((a + b) / 2, index_2[0]) for a, b in zip(index_1, index_1[1:])]
        points += [(index_1[0], (a + b) / 2) for a, b in zip(index_2, index_2[1:])]
        return points
    return point_list("offgrid", profile["offgrid"])


def check_coverage(index_1, index_2, points):
    """Every interval of each axis must hold an off-grid check point inside it."""
    for x, y in points:
        if not (index_1[0] <= x <= index_1[-1] and index_2[0] <= y <= index_2[-1]):
            raise SpecError(f"off-grid point ({x}, {y}) lies outside the constraint grid")
        if x in index_1 and y in index_2:
            raise SpecError(f"off-grid point ({x}, {y}) lies on the constraint grid")
    # A point near either end of an interval shows little of its bow, so each interval needs one in its
    # middle half.
    for axis, index, values in ((1, index_1, [p[0] for p in points]), (2, index_2, [p[1] for p in points])):
        for low, high in zip(index, index[1:]):
            quarter = (high - low) / 4 - 1e-9
            if not any(low + quarter <= value <= high - quarter for value in values):
                raise SpecError(f"no off-grid point lies in the middle half of {low} to {high} ns on constraint "
                                f"axis {axis}")


def check_points(where, profile):
    """Off-grid points and listed full contours must fit the profile's constraint grid."""
    for key in ("offgrid", "full_contours"):
        value = profile[key]
        if isinstance(value, str) and value != {"offgrid": "middles", "full_contours": "kit"}[key]:
            raise SpecError(f"{where}.{key}: {value!r} is not a known choice")
    try:
        check_coverage(profile["constraint_index_1"], profile["constraint_index_2"], offgrid_points(profile))
    except SpecError as error:
        raise SpecError(f"{where}.offgrid: {error}") from error
    points = point_list(f"{where}.testbench_points", profile["testbench_points"])
    index_1, index_2 = profile["constraint_index_1"], profile["constraint_index_2"]
    for x, y in points:
        if x not in index_1 or y not in index_2:
            raise SpecError(f"{where}.testbench_points: ({x}, {y}) is not on the constraint grid")
    for name, corner in (("fastest", (index_1[0], index_2[0])), ("slowest", (index_1[-1], index_2[-1]))):
        if corner not in points:
            raise SpecError(f"{where}.testbench_points: the {name} grid point {corner} is missing")
    if isinstance(profile["full_contours"], list):
        for x, y in point_list(f"{where}.full_contours", profile["full_contours"]):
            if x not in profile["constraint_index_1"] or y not in profile["constraint_index_2"]:
                raise SpecError(f"{where}.full_contours: ({x}, {y}) is not on the constraint grid")


def check_names(where, value):
    if not isinstance(value, list) or any(not isinstance(v, str) or not v for v in value):
        raise SpecError(f"{where}: expected a list of pin names")
    if not value:
        raise SpecError(f"{where}: needs one or more pins")
    if len(set(value)) != len(value):
        raise SpecError(f"{where}: names a pin twice")
    return value


def check_functions(where, functions, outputs):
    for pin, function in functions.items():
        if pin not in outputs:
            raise SpecError(f"{where}.functions.{pin}: is not one of its outputs {outputs}")
        if not isinstance(function, str) or not function.strip():
            raise SpecError(f"{where}.functions.{pin}: expected a function as a string, found {function!r}")
    for pin in outputs:
        if pin not in functions:
            raise SpecError(f"{where}.functions: output {pin} has no function")


def held_value(function, levels):
    """Value of a Liberty function whose pins are all held, else None. Only !, &, | and brackets are read."""
    names = re.findall(r"[A-Za-z_][A-Za-z0-9_]*", function)
    if not names or any(name not in levels for name in names):
        return None
    text = re.sub(r"[A-Za-z_][A-Za-z0-9_]*", lambda match: str(bool(levels[match.group(0)])), function)
    text = text.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    if re.search(r"[^A-Za-z ()]", text):
        return None
    try:
        return bool(eval(text, {"__builtins__": {}}))
    except SyntaxError:
        return None


def check_flop(where, cell):
    """Pins of a sequential cell: each in one role, every held level 0 or 1, every output a state variable."""
    if not cell["clock"]:
        raise SpecError(f"{where}.clock: needs a pin name")
    check_names(f"{where}.data", cell["data"])
    check_names(f"{where}.outputs", cell["outputs"])
    if cell["measured"] not in cell["outputs"]:
        raise SpecError(f"{where}.measured: {cell['measured']!r} is not one of its outputs {cell['outputs']}")
    state = cell["state"]
    if len(state) != 2 or any(not isinstance(v, str) or not v for v in state):
        raise SpecError(f"{where}.state: expected the two state variables, found {state!r}")
    for pin, level in cell["held"].items():
        if isinstance(level, bool) or level not in (0, 1):
            raise SpecError(f"{where}.held.{pin}: expected 0 or 1, found {level!r}")
    check_functions(where, cell["functions"], cell["outputs"])
    for pin, function in cell["functions"].items():
        if function not in state:
            raise SpecError(f"{where}.functions.{pin}: {function!r} is not one of its state variables {state}")

    # the decks judge capture on an output that follows the stored state itself
    if cell["functions"][cell["measured"]] != state[0]:
        raise SpecError(f"{where}.measured: {cell['measured']} follows {cell['functions'][cell['measured']]}, "
                        f"not the stored state {state[0]}")

    # a held pin must leave the cell free to capture
    if "clear" in cell and held_value(cell["clear"], cell["held"]):
        raise SpecError(f"{where}.held: the held levels assert clear {cell['clear']!r}")

    # one role a pin
    roles = [("clock", [cell["clock"]]), ("data", cell["data"]), ("held", list(cell["held"])),
             ("outputs", cell["outputs"])]
    seen = {}
    for role, pins in roles:
        for pin in pins:
            if pin in seen:
                raise SpecError(f"{where}.{role}: {pin} is also named in {seen[pin]}")
            seen[pin] = role


def check_kit(spec, profile_name, kit, corner_name):
    """Cells, pins and the load index of a profile against the kit read for one corner."""
    where = f"{spec['path']}: "
    chosen = profile(spec, profile_name)
    for key in ("cells", "combinational"):
        for cell in chosen[key]:
            if cell not in kit.present:
                raise SpecError(f"{where}profiles.{profile_name}.{key}: {cell} is absent from the kit "
                                f"({kit.absent.get(cell, 'not confirmed')})")
            ports = kit.present[cell]
            signals = [p for p in ports if p not in ("VDD", "VSS")]
            entry = spec["cells"][cell]
            if entry["kind"] == "logic":
                named = {"outputs": entry["outputs"]}
                for pin, function in entry["functions"].items():
                    match = re.fullmatch(r"\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*", function)
                    if not match:
                        raise SpecError(f"{where}cells.{cell}.functions.{pin}: {function!r} is not an input or its "
                                        f"complement, the only logic cells built yet")
                    if match.group(2) not in signals or match.group(2) in entry["outputs"]:
                        raise SpecError(f"{where}cells.{cell}.functions.{pin}: {match.group(2)} is no input of the "
                                        f"kit's {cell} (ports {' '.join(ports)})")
            else:
                named = {"clock": [entry["clock"]], "data": entry["data"], "held": list(entry["held"]),
                         "outputs": entry["outputs"]}
            for role, pins in named.items():
                for pin in pins:
                    if pin not in signals:
                        key_name = f"{role}.{pin}" if role == "held" else role
                        raise SpecError(f"{where}cells.{cell}.{key_name}: the kit's {cell} has no pin {pin} "
                                        f"(ports {' '.join(ports)})")
            if entry["kind"] != "logic":
                for pin in signals:
                    if not any(pin in pins for pins in named.values()):
                        raise SpecError(f"{where}cells.{cell}: pin {pin} of the kit's cell is neither clock, data, "
                                        f"held nor an output")

                # the written functions name inputs of the cell
                inputs = [p for p in signals if p not in entry["outputs"]]
                for key in ("next_state", "clear"):
                    function = entry.get(key)
                    if function is None:
                        continue
                    names = re.findall(r"[A-Za-z_][A-Za-z0-9_]*", function)
                    if not names or re.search(r"[^A-Za-z0-9_!&|^()' \t]", function) or \
                            function.count("(") != function.count(")"):
                        raise SpecError(f"{where}cells.{cell}.{key}: {function!r} is not a Liberty function of its pins")
                    for name in names:
                        if name not in inputs:
                            raise SpecError(f"{where}cells.{cell}.{key}: {name} is no input of the kit's {cell} "
                                            f"(ports {' '.join(ports)})")

    # the delay grid is a part of the kit's delay template
    name, template = kit.template("delay")
    size = profile(spec, profile_name, corner_name).get("delay_grid")
    if size is not None and size > min(len(template["index_1"]), len(template["index_2"])):
        own = "delay_grid" in chosen["corner"].get(corner_name, {})
        key = f"profiles.{profile_name}" + (f".corner.{corner_name}" if own else "")
        raise SpecError(f"{where}{key}.delay_grid: {size} is past the kit's delay template {name}, "
                        f"{len(template['index_1'])} x {len(template['index_2'])}")

    # the output load is one of the kit's delay template loads
    loads = len(template["index_2"])
    index = spec["contour"]["load_index"]
    if index > loads:
        raise SpecError(f"{where}contour.load_index: {index} is past the {loads} loads of the kit's delay "
                        f"template {name} in corner.{corner_name}.liberty")


def profile(spec, name, corner_name=None):
    """One profile of a loaded spec, or an error naming the key. With a corner, the profile's sample at that
    corner: its own entries of the profile's corner table in place of the profile's."""
    profiles = spec.get("profiles", {})
    if name not in profiles:
        known = ", ".join(sorted(profiles)) or "none"
        raise SpecError(f"{spec['path']}: profiles.{name}: no such profile (the spec has {known})")
    chosen = profiles[name]
    if corner_name is None:
        return chosen
    return sample(chosen, corner_name)


def sample(chosen, corner_name):
    """A profile's entries at one corner, those of its corner table in place of its own."""
    merged = {**chosen, **chosen.get("corner", {}).get(corner_name, {})}
    merged.pop("corner", None)
    return merged


def corner(spec, name):
    """One corner of a loaded spec, or an error naming the key."""
    if name not in spec["corner"]:
        known = ", ".join(sorted(spec["corner"])) or "none"
        raise SpecError(f"{spec['path']}: corner.{name}: no such corner (the spec has {known})")
    return spec["corner"][name]


def inverter_pins(spec, cell, where="paths.chain_cells"):
    """Input and output pin of an inverter, read from its single function in the spec."""
    entry = spec["cells"].get(cell)
    if entry is None or entry["kind"] != "logic" or len(entry["functions"]) != 1:
        raise SpecError(f"{where}: {cell} is not a logic cell of the spec with one output")
    (output, function), = entry["functions"].items()
    match = re.fullmatch(r"\s*!\s*([A-Za-z_]\w*)\s*", function)
    if not match:
        raise SpecError(f"{where}: {cell} is not an inverter ({output} = {function})")
    return match.group(1), output


def check_chains(where, spec):
    """The timed inverter chains: an inverter and a flop of the spec's cells, whole counts of inverters and one
    or more input transitions."""
    paths = spec["paths"]
    cells = paths["chain_cells"]
    if len(cells) != 2 or any(not isinstance(cell, str) for cell in cells):
        raise SpecError(f"{where}.chain_cells: expected the names of an inverter and a flop")
    for cell, kind in zip(cells, ("logic", "flop")):
        if cell not in spec["cells"] or spec["cells"][cell]["kind"] != kind:
            raise SpecError(f"{where}.chain_cells: {cell} is not a cell of kind {kind!r} in the spec")
    # a function that is not a pin or its complement is refused with the kit, by its own key
    functions = list(spec["cells"][cells[0]]["functions"].values())
    if len(functions) != 1 or re.fullmatch(r"\s*[A-Za-z_]\w*\s*", functions[0]):
        raise SpecError(f"{where}.chain_cells: {cells[0]} is not an inverter")
    for key in ("chain_inverters", "chain_transitions_ns"):
        if not paths[key] or len(set(paths[key])) != len(paths[key]):
            raise SpecError(f"{where}.{key}: needs one or more values, each once")
    if any(not isinstance(count, int) for count in paths["chain_inverters"]):
        raise SpecError(f"{where}.chain_inverters: expected whole numbers")


def check_driver(where, spec):
    """The capacitance driver: a logic cell of the spec with one output whose function is not a bare pin. A
    function that is not a pin or its complement is refused with the kit, by its own key."""
    driver = spec["arcs"]["capacitance_driver"]
    entry = spec["cells"].get(driver)
    if entry is None or entry["kind"] != "logic" or len(entry["functions"]) != 1:
        raise SpecError(f"{where}: {driver} is not a logic cell of the spec with one output")
    if re.fullmatch(r"\s*[A-Za-z_]\w*\s*", next(iter(entry["functions"].values()))):
        raise SpecError(f"{where}: {driver} is not an inverter")


def load(path="spec/amtail.toml"):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path}: no such specification file")
    raw = path.read_bytes()
    try:
        data = tomllib.loads(raw.decode())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: {error}") from error
    known = set(SCHEMA) | {"ranges", "corner", "cells", "profiles"}
    for key in data:
        if key not in known:
            raise SpecError(f"{path}: {key}: unknown key")
    for key in ("corner", "cells", "profiles"):
        if not isinstance(data.get(key, {}), dict):
            raise SpecError(f"{path}: {key}: expected a table, found {described(data[key])}")

    spec = {}
    for section, rules in SCHEMA.items():
        spec[section] = check_table(f"{path}: {section}", data.get(section), rules)
    spec["contour"]["half_width_ps"] = check_table(f"{path}: contour.half_width_ps", spec["contour"]["half_width_ps"],
                                                   HALF_WIDTH)
    spec["ranges"] = check_ranges(f"{path}: ranges", data.get("ranges"))

    spec["corner"] = {}
    for name, table in data.get("corner", {}).items():
        check_name(f"{path}: corner", "corner", name)
        corner = check_table(f"{path}: corner.{name}", table, CORNER, CORNER_OPTIONAL)
        if "margin_ps" in corner and len(corner["margin_ps"]) != 2:
            raise SpecError(f"{path}: corner.{name}.margin_ps: give one margin for captured 0 and one for captured 1")
        if corner["process"] not in PROCESSES:
            raise SpecError(f"{path}: corner.{name}.process: {corner['process']!r} is not one of {PROCESSES}")
        spec["corner"][name] = corner

    spec["cells"] = {}
    for name, table in data.get("cells", {}).items():
        check_name(f"{path}: cells", "cell", name)
        if isinstance(table, dict) and table.get("kind") == "logic":
            cell = check_table(f"{path}: cells.{name}", table, LOGIC_CELL)
            check_names(f"{path}: cells.{name}.outputs", cell["outputs"])
            check_functions(f"{path}: cells.{name}", cell["functions"], cell["outputs"])
            spec["cells"][name] = cell
            continue
        cell = check_table(f"{path}: cells.{name}", table, CELL, CELL_OPTIONAL)
        if cell["kind"] not in ("flop",):
            raise SpecError(f"{path}: cells.{name}.kind: {cell['kind']!r} is not built yet")
        if cell["edge"] != "rising":
            raise SpecError(f"{path}: cells.{name}.edge: {cell['edge']!r} is not built yet")
        check_flop(f"{path}: cells.{name}", cell)
        spec["cells"][name] = cell

    spec["profiles"] = {}
    for name, table in data.get("profiles", {}).items():
        check_name(f"{path}: profiles", "profile", name)
        profile = check_table(f"{path}: profiles.{name}", table, PROFILE, PROFILE_OPTIONAL)
        for key in ("cells", "combinational", "corners"):
            if any(not isinstance(item, str) for item in profile[key]):
                raise SpecError(f"{path}: profiles.{name}.{key}: expected a list of names")
        if not profile["corners"]:
            raise SpecError(f"{path}: profiles.{name}.corners: needs one or more corners")
        if len(set(profile["corners"])) != len(profile["corners"]):
            raise SpecError(f"{path}: profiles.{name}.corners: names a corner twice")
        if not profile["cells"] and not profile["combinational"]:
            raise SpecError(f"{path}: profiles.{name}.cells: needs one or more cells or combinational cells")
        for key, kinds in (("cells", ("flop",)), ("combinational", ("logic",))):
            for cell in profile[key]:
                if cell not in spec["cells"]:
                    raise SpecError(f"{path}: profiles.{name}.{key}: {cell} has no cells entry")
                if spec["cells"][cell]["kind"] not in kinds:
                    raise SpecError(f"{path}: profiles.{name}.{key}: {cell} is of kind "
                                    f"{spec['cells'][cell]['kind']!r}")
            if len(set(profile[key])) != len(profile[key]):
                raise SpecError(f"{path}: profiles.{name}.{key}: names a cell twice")
        for corner in profile["corners"]:
            if corner not in spec["corner"]:
                raise SpecError(f"{path}: profiles.{name}.corners: {corner} has no corner entry")
        samples = {}
        for corner, given in profile.get("corner", {}).items():
            if corner not in profile["corners"]:
                raise SpecError(f"{path}: profiles.{name}.corner.{corner}: is not one of the profile's corners")
            samples[corner] = check_table(f"{path}: profiles.{name}.corner.{corner}", given, SAMPLE, set(SAMPLE))
        profile["corner"] = samples
        for corner in [None] + list(samples):
            where = f"{path}: profiles.{name}" + (f".corner.{corner}" if corner else "")
            chosen = sample(profile, corner) if corner else profile
            for axis in ("constraint_index_1", "constraint_index_2"):
                values = chosen[axis]
                if len(values) < 2 or any(b <= a for a, b in zip(values, values[1:])):
                    raise SpecError(f"{where}.{axis}: needs two or more increasing values")
            check_points(where, chosen)
        spec["profiles"][name] = profile

    check_chains(f"{path}: paths", spec)
    check_driver(f"{path}: arcs.capacitance_driver", spec)
    contour = spec["contour"]
    if contour["search"] not in SEARCHES:
        raise SpecError(f"{path}: contour.search: {contour['search']!r} is not one of {SEARCHES}")
    if contour["max_rays"] < contour["rays"]:
        raise SpecError(f"{path}: contour.max_rays: {contour['max_rays']} is below contour.rays")
    spec["digest"] = hashlib.sha256(raw).hexdigest()
    spec["path"] = str(path)
    return spec


def check_measured(spec, corners):
    """Refuse a chosen corner that lacks the measured margin or spread that its library and gates need."""
    for name in corners:
        entry = corner(spec, name)
        for key in MEASURED:
            if key not in entry:
                raise SpecError(f"{spec['path']}: corner.{name}.{key}: missing, and the library and gates of "
                                f"corner {name} need it")


def margin_ps(spec, corner, captured):
    """Written margin of a corner and captured value, the lesser fixed-skew gap of every written pair. A
    corner without a measured margin cannot be written."""
    values = spec["corner"][corner].get("margin_ps")
    if values is None:
        raise SpecError(f"{spec.get('path', 'spec')}: corner.{corner}.margin_ps: no measured margin for this corner")
    return values[captured]
