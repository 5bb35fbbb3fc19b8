# Delay arcs and pin capacitance

import math
import time
from dataclasses import dataclass
from pathlib import Path

from . import deck as decks
from . import ngspice
from . import spec as specs
from . import tables
from .errors import AmtailError, NgspiceError
from .kit import subckt_ports

NS = 1e-9
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
DELAY_TAGS = ("ARC", "DONE")
CAPACITANCE_TAGS = ("CAP", "DONE")

# inputs start this long after the operating point
LEAD_NS = 0.1

# first output window after the measured input ramp, widened by doubling
WINDOW_NS = 0.3
WINDOW_OHMS = 20e3
EXTENSIONS = 3

# an output counts as settled within these fractions of the supply from its rail, before and after
NEAR_START = 0.02
NEAR = 0.1

# rest before each edge of the capacitance deck's chains
SETTLE_NS = 1.0

# cells without a spec entry, with the sense of each output against the related pin
COMBINATIONAL = {
    "sg13g2_inv_1": {"related": "A", "outputs": {"Y": True}},
}


@dataclass
class Output:
    pin: str
    net: str
    inverted: bool


@dataclass
class Setup:
    cell: str
    flop: bool
    related: str
    data: list
    held: dict
    outputs: list
    inputs: list
    ports: list
    timing_type: str
    timing_sense: str


def setup(kit, spec, cell):
    """Pins of one cell and how each is driven."""
    if cell not in kit.present:
        raise AmtailError(f"{cell}: not in the kit")
    ports = kit.present[cell]
    supplies = {"VDD", "VSS"}
    facts = spec["cells"].get(cell)
    if facts is not None and facts["kind"] == "flop":
        if facts["edge"] != "rising":
            raise AmtailError(f"{cell}: falling-edge cells are not built yet")
        outputs = []
        for pin in facts["outputs"]:
            state = facts["functions"][pin]
            if state not in facts["state"]:
                raise AmtailError(f"{cell}: output {pin} follows {state}, which is no state variable")
            outputs.append(Output(pin, pin.lower(), facts["state"].index(state) == 1))
        inputs = [p for p in ports if p not in supplies and p not in facts["outputs"]]
        for pin in inputs:
            if pin != facts["clock"] and pin not in facts["data"] and pin not in facts["held"]:
                raise AmtailError(f"{cell}: pin {pin} has no level in the spec")
        return Setup(cell, True, facts["clock"], list(facts["data"]), dict(facts["held"]), outputs, inputs,
                     ports, "rising_edge", "non_unate")

    # read the sense of a one-input gate from its function (Y = "!A")
    if facts is not None and facts["kind"] == "logic":
        senses, related = {}, set()
        for pin in facts["outputs"]:
            function = facts["functions"][pin].replace(" ", "")
            senses[pin] = function.startswith("!")
            related.add(function.lstrip("!"))
    elif facts is None and cell in COMBINATIONAL:
        senses = dict(COMBINATIONAL[cell]["outputs"])
        related = {COMBINATIONAL[cell]["related"]}
    else:
        raise AmtailError(f"{cell}: no spec entry that delay arcs can use")
    inputs = [p for p in ports if p not in supplies and p not in senses]
    if len(related) != 1 or inputs != list(related):
        raise AmtailError(f"{cell}: only one-input gates are handled yet")
    related = related.pop()
    if len(set(senses.values())) != 1:
        raise AmtailError(f"{cell}: outputs of mixed sense are not handled yet")
    outputs = [Output(pin, pin.lower(), inverted) for pin, inverted in senses.items()]
    sense = "negative_unate" if outputs[0].inverted else "positive_unate"
    return Setup(cell, False, related, [], {}, outputs, inputs, ports, "combinational", sense)


def corner_values(kit, spec, corner_name, cell):
    corner = spec["corner"][corner_name]
    return {
        "CELL": cell,
        "CORNER": corner_name,
        "MODELS": kit.model_library,
        "PROCESS": corner["process"],
        "NETLIST": kit.netlist,
        "TEMP": corner["temp"],
        "VDD": corner["vdd"],
    }


def vector(values):
    # compose makes a scalar of a single value, so pad every vector
    return " ".join(decks.number(v) for v in values) + " 0"


# Delay decks

def delay_values(kit, spec, corner_name, cells, tasks, name):
    corner = spec["corner"][corner_name]
    vdd = corner["vdd"]
    header = kit.header
    _, template = kit.template("delay")

    nets = []
    held = []
    for port in cells.ports:
        if port == cells.related:
            nets.append("clk")
        elif port in cells.data:
            nets.append("data")
        else:
            nets.append(port.lower())
        if port in cells.held:
            held.append(f"V_{port} {port.lower()} 0 {vdd if cells.held[port] else 0.0}")

    # both outputs carry the same load, so one transient serves the Q and Q_N tables at a point
    loads = [f"C_{o.pin} {o.net} 0 1e-15" for o in cells.outputs]
    alters = [f"  alter c_{o.net} = cl" for o in cells.outputs]

    checks, measures = [], []
    for number, output in enumerate(cells.outputs):
        n = output.net
        checks += [
            f"    let up_{n} = {'1 - value' if output.inverted else 'value'}",
            f"    meas tran s_{n} find v({n}) at=$&tm0",
            f"    if abs(s_{n} - (1 - up_{n})*supply) > nearstart*supply",
            "      let reached = 0",
            "    end",
            f"    if abs(v({n})[last] - up_{n}*supply) > near*supply",
            "      let reached = 0",
            "    end",
        ]
        measures += [
            f"      let t50_{n} = up_{n}*o50r + (1 - up_{n})*o50f",
            f"      let tl_{n} = up_{n}*olr + (1 - up_{n})*olf",
            f"      let tu_{n} = up_{n}*our + (1 - up_{n})*ouf",
            f"      meas tran c50_{n} when v({n})=$&t50_{n} cross=1 td=$&tm0",
            f"      meas tran cl_{n} when v({n})=$&tl_{n} cross=1 td=$&tm0",
            f"      meas tran cu_{n} when v({n})=$&tu_{n} cross=1 td=$&tm0",
            f"      let d_{n} = (c50_{n} - tm50)*1e12",
            f"      let l_{n} = (cl_{n} - tm50)*1e12",
            f"      let u_{n} = (cu_{n} - tm50)*1e12",
            f"      let di_{n} = floor(d_{n})",
            f"      let df_{n} = d_{n} - di_{n}",
            f"      let li_{n} = floor(l_{n})",
            f"      let lf_{n} = l_{n} - li_{n}",
            f"      let ui_{n} = floor(u_{n})",
            f"      let uf_{n} = u_{n} - ui_{n}",
            f'      echo "ARC $&k {number} $&up_{n} $&di_{n} $&df_{n} $&li_{n} $&lf_{n} $&ui_{n} $&uf_{n}"',
        ]

    data_ramp = decks.ramps(kit, template["index_1"][0])
    windows = [WINDOW_NS * NS + 0.5 * ramp + WINDOW_OHMS * load for ramp, load, _ in tasks]
    level = lambda key: decks.number(vdd * header[key] / 100.0)
    return {
        **corner_values(kit, spec, corner_name, cells.cell),
        "NAME": name,
        "DATA": "VDATA data 0 pwl(0 0 1 0)" if cells.flop else "",
        "HELD": "\n".join(held),
        "PORTS": " ".join(nets),
        "LOADS": "\n".join(loads),
        "ALTER_LOADS": "\n".join(alters),
        "CHECK_OUTPUTS": "\n".join(checks),
        "MEASURE_OUTPUTS": "\n".join(measures),
        "FLOP": 1 if cells.flop else 0,
        "RISE_FRACTION": decks.crossing_fraction(kit, True),
        "FALL_FRACTION": decks.crossing_fraction(kit, False),
        "DATA_RAMP": decks.number(data_ramp),
        "MARGIN": decks.number(spec["contour"]["relax_ns"] * NS),
        "CLOCK_HIGH": decks.number(spec["contour"]["clock_high_ns"] * NS),
        "CLOCK_LOW": decks.number(spec["contour"]["clock_low_ns"] * NS),
        "LEAD": decks.number(LEAD_NS * NS),
        "STEP": decks.number(spec["contour"]["step_ps"] * decks.PS),
        "EXTENSIONS": EXTENSIONS,
        "NEAR": NEAR,
        "NEAR_START": NEAR_START,
        "OUTPUT_RISE": level("output_threshold_pct_rise"),
        "OUTPUT_FALL": level("output_threshold_pct_fall"),
        "LOWER_RISE": level("slew_lower_threshold_pct_rise"),
        "LOWER_FALL": level("slew_lower_threshold_pct_fall"),
        "UPPER_RISE": level("slew_upper_threshold_pct_rise"),
        "UPPER_FALL": level("slew_upper_threshold_pct_fall"),
        "NTASK": len(tasks),
        "T_RAMP": vector([t[0] for t in tasks]),
        "T_LOAD": vector([t[1] for t in tasks]),
        "T_VALUE": vector([t[2] for t in tasks]),
        "T_WINDOW": vector(windows),
    }


def parse_delay(lines, tasks, outputs, source):
    """Crossing times per task and output: (rising, delay, lower, upper) in seconds after the input threshold."""
    found = {}

    def arc(fields):
        task, output, rising = (int(x) for x in fields[1:4])
        if not 0 <= task < len(tasks) or not 0 <= output < len(outputs) or rising not in (0, 1):
            raise ValueError("task, output or direction out of range")
        if (task, output) in found:
            raise ValueError("repeated")
        crossings = [decks.split_value(fields[i], fields[i + 1]) for i in (4, 6, 8)]
        found[(task, output)] = (bool(rising), *crossings)

    count = decks.read_lines(lines, source, {"ARC": (10, arc)})
    missing = [(t, o) for t in range(len(tasks)) for o in range(len(outputs)) if (t, o) not in found]
    if missing:
        raise NgspiceError(f"{source}: no result for task and output {missing[0]}")
    if count < len(tasks):
        raise NgspiceError(f"{source}: {count} transients for {len(tasks)} tasks")
    return found, count


def tables_at(kit, found, task, value, outputs, source):
    """Delay and transition of every output from one transient, in ns."""
    derate = kit.header["slew_derate_from_library"]
    result = {}
    for number, output in enumerate(outputs):
        rising, delay, lower, upper = found[(task, number)]
        if rising != (bool(value) != output.inverted):
            raise NgspiceError(f"{source}: task {task} output {output.pin} switched the wrong way")
        transition = (upper - lower) if rising else (lower - upper)
        if transition <= 0:
            raise NgspiceError(f"{source}: task {task} output {output.pin} crossed its slew thresholds out of order")
        edge = "rise" if rising else "fall"
        result[output.pin] = {f"cell_{edge}": delay / kit.time_unit,
                              f"{edge}_transition": transition / derate / kit.time_unit}
    return result


class Runner:
    """Runs the decks of one cell and counts what they cost."""

    def __init__(self, kit, spec, cell, corner_name, folder, cache=None):
        self.kit = kit
        self.spec = spec
        self.cell = cell
        self.corner_name = corner_name
        self.folder = folder
        self.cache = cache
        self.cells = setup(kit, spec, cell)
        self.files = kit.loaded_files()
        self.digests = kit.digests()
        self.runs = []

    def run(self, template, values, name, tags, parse):
        text = decks.render(template, values)
        start = time.perf_counter()
        result, key, reused = ngspice.run(text, self.folder / name, self.kit.spiceinit, tags,
                                          self.files, self.digests, self.cache, parse)
        seconds = time.perf_counter() - start
        return result, {"deck": name, "key": key, "reused": reused, "seconds": round(seconds, 3)}

    def points(self, points, name):
        """Every table of every output at each (transition ns, load pF) point."""
        tasks = []
        for x, y in points:
            for value in (1, 0):
                tasks.append((decks.ramps(self.kit, x), y * self.kit.load_unit, value))
        values = delay_values(self.kit, self.spec, self.corner_name, self.cells, tasks, name)
        parse = lambda lines, source: parse_delay(lines, tasks, self.cells.outputs, source)
        (found, count), record = self.run("delay.sp", values, name, DELAY_TAGS, parse)
        source = str(self.folder / name)
        record.update({"points": len(points), "transients": count})
        self.runs.append(record)

        results = {}
        for number, point in enumerate(points):
            merged = {o.pin: {} for o in self.cells.outputs}
            for task in (2 * number, 2 * number + 1):
                for pin, values in tables_at(self.kit, found, task, tasks[task][2], self.cells.outputs, source).items():
                    merged[pin].update(values)
            results[grid_key(point)] = merged
        return results

    def chain_arrivals(self):
        """Arrival in ns at every input pin, rising and falling, at the end of a chain of the spec's driver."""
        kit = self.kit
        cells = self.cells
        settings = self.spec["arcs"]
        vdd = self.spec["corner"][self.corner_name]["vdd"]
        _, template = kit.template("delay")
        driver = settings["capacitance_driver"]
        source, output = specs.inverter_pins(self.spec, driver, "arcs.capacitance_driver")
        driver_ports = subckt_ports(kit.netlist_text, driver)
        if sorted(driver_ports) != sorted([source, output, "VDD", "VSS"]):
            raise AmtailError(f"arcs.capacitance_driver: {driver} has ports {driver_ports}, not one input and one "
                              f"output")
        stages = settings["capacitance_stages"]

        # the port rises and falls once, each edge after the chains have come to rest
        ramp = decks.ramps(kit, settings["capacitance_transition_ns"])
        step = settings["capacitance_step_ps"] * decks.PS
        rise_at = LEAD_NS * NS
        fall_at = rise_at + ramp + SETTLE_NS * NS
        stop = (math.ceil((fall_at + ramp + SETTLE_NS * NS) / step) + 0.37) * step
        sources = [f"VPORT port 0 pwl(0 0 {decks.number(rise_at)} 0 {decks.number(rise_at + ramp)} {vdd} "
                   f"{decks.number(fall_at)} {vdd} {decks.number(fall_at + ramp)} 0)"]
        for pin in cells.inputs:
            level = vdd if cells.held.get(pin) else 0.0
            sources.append(f"V_{pin.lower()} level_{pin.lower()} 0 {level}")

        instances, loads, measures = [], [], []
        load = decks.number(template["index_2"][0] * kit.load_unit)
        for number, pin in enumerate(cells.inputs):
            net = "port"
            for stage in range(1, stages + 1):
                nodes = {source: net, output: f"c{number}_{stage}", "VDD": "vdd", "VSS": "vss"}
                instances.append(f"XD{number}_{stage} {' '.join(nodes[p] for p in driver_ports)} {driver}")
                net = f"c{number}_{stage}"
            nodes = []
            for port in cells.ports:
                if port == pin:
                    nodes.append(net)
                elif port in ("VDD", "VSS"):
                    nodes.append(port.lower())
                elif port in cells.inputs:
                    nodes.append(f"level_{port.lower()}")
                else:
                    nodes.append(f"o{number}_{port.lower()}")
                    loads.append(f"C{number}_{port} o{number}_{port.lower()} 0 {load}")
            instances.append(f"XDUT{number} {' '.join(nodes)} {cells.cell}")
            for edge in ("rise", "fall"):
                pin_rising = edge == "rise"
                port_rising = pin_rising == (stages % 2 == 0)
                measures += decks.span_measures(
                    f"{number}_{edge}", f"CAP {number} {edge}",
                    ("port", decks.crossing_fraction(kit, port_rising) * vdd, "rise" if port_rising else "fall", 1),
                    (net, decks.crossing_fraction(kit, pin_rising, output=True) * vdd, edge, 1))
        values = {
            **corner_values(kit, self.spec, self.corner_name, self.cell),
            "SOURCES": "\n".join(sources),
            "INSTANCES": "\n".join(instances),
            "LOADS": "\n".join(loads),
            "STEP": decks.number(step),
            "STOP": decks.number(stop),
            "MEASURES": "\n".join(measures),
        }
        parse = lambda lines, source_name: parse_arrivals(lines, cells.inputs, source_name)
        (arrivals, count), record = self.run("capacitance.sp", values, "capacitance", CAPACITANCE_TAGS, parse)
        record.update({"points": len(cells.inputs), "transients": count})
        self.runs.append(record)
        return arrivals


def parse_arrivals(lines, inputs, source):
    """Arrival in ns at each input pin, by edge, from the CAP lines of the capacitance deck."""
    found = {}

    def arrival(fields):
        number, edge = int(fields[1]), fields[2]
        if not 0 <= number < len(inputs) or edge not in ("rise", "fall") or (number, edge) in found:
            raise ValueError("pin or edge out of range, or repeated")
        value = decks.split_value(fields[3], fields[4]) / NS
        if not value > 0:
            raise ValueError("arrival is not positive")
        found[(number, edge)] = value

    count = decks.read_lines(lines, source, {"CAP": (5, arrival)})
    missing = [(inputs[n], e) for n in range(len(inputs)) for e in ("rise", "fall") if (n, e) not in found]
    if missing:
        raise NgspiceError(f"{source}: no arrival at {missing[0][0]} {missing[0][1]}")
    return {pin: {edge: found[(n, edge)] for edge in ("rise", "fall")} for n, pin in enumerate(inputs)}, count


# Input capacitance from the chains

def driver_tables(result):
    """Delay and transition tables of the driver's one arc, from its characterisation result."""
    if len(result["arcs"]) != 1:
        raise AmtailError(f"{result['cell']}: a capacitance driver needs one arc, not {len(result['arcs'])}")
    return result["arcs"][0]


def chain_arrival(tables_of, transition, loads, pin_edge):
    """Arrival in ns at the end of a chain of inverters from a ramp of transition ns, each stage's delay and
    output transition looked up at its input transition and its load, as OpenSTA does. loads[k][edge] is the
    load in pF on stage k's output when that output moves in edge, and the last stage's output moves in
    pin_edge."""
    flip = {"rise": "fall", "fall": "rise"}
    edge = pin_edge if len(loads) % 2 == 0 else flip[pin_edge]
    arrival, slew = 0.0, transition
    for load in loads:
        edge = flip[edge]
        lookup = lambda name: tables.bilinear(tables_of["index_1"], tables_of["index_2"], tables_of[name], slew,
                                             load[edge], extrapolate=True)
        arrival, slew = arrival + lookup(f"cell_{edge}"), lookup(f"{edge}_transition")
    return arrival


def fit_capacitance(model, measured, bounds, tolerance_ns=1e-7, tries=40):
    """Rise and fall capacitance in pF with which model(rise, fall) gives the measured arrivals of a rising and
    a falling pin, by Newton's method from the middle of the bounds in the logarithm of each capacitance."""
    low, high = (math.log(b) for b in bounds)
    point = [(low + high) / 2] * 2
    residual = lambda at: [model(math.exp(at[0]), math.exp(at[1]))[e] - measured[e] for e in ("rise", "fall")]
    for _ in range(tries):
        now = residual(point)
        if max(abs(r) for r in now) <= tolerance_ns:
            return {"rise_capacitance": math.exp(point[0]), "fall_capacitance": math.exp(point[1])}
        jacobian = []
        for axis in (0, 1):
            moved = list(point)
            moved[axis] += 1e-6
            jacobian.append([(a - b) / 1e-6 for a, b in zip(residual(moved), now)])
        # columns by capacitance, rows by edge
        (a, c), (b, d) = jacobian
        determinant = a * d - b * c
        if not math.isfinite(determinant) or determinant == 0:
            break
        step = [(d * now[0] - b * now[1]) / determinant, (a * now[1] - c * now[0]) / determinant]
        point = [min(max(p - s, low), high) for p, s in zip(point, step)]
    raise AmtailError(f"no capacitance within {bounds} pF gives the measured arrivals {measured} ns")


def capacitances(spec, cell, cells, arrivals, own, driver):
    """Rise and fall capacitance in pF of every input pin: the values with which OpenSTA's lookup of the
    driver's tables, over a chain of capacitance_stages drivers from capacitance_transition_ns, reaches the
    pin when ngspice does. Each driver before the last carries the driver's own input capacitance, so the
    driver's pin is fitted on every stage at once and every other pin on the last stage alone."""
    settings = spec["arcs"]
    stages = settings["capacitance_stages"]
    if cell == settings["capacitance_driver"]:
        if driver is not None:
            raise AmtailError(f"{cell}: the capacitance driver is fitted on its own tables")
        tables_of, before = driver_tables(own), None
    else:
        if driver is None:
            raise AmtailError(f"{cell}: its capacitances need the result of {settings['capacitance_driver']}")
        (driver_pin,) = driver["pins"]
        fitted = driver["pins"][driver_pin]
        tables_of = driver_tables(driver)
        before = [{"rise": fitted["rise_capacitance"], "fall": fitted["fall_capacitance"]}] * (stages - 1)

    def model(rise, fall):
        pin = {"rise": rise, "fall": fall}
        loads = [pin] * stages if before is None else before + [pin]
        return {edge: chain_arrival(tables_of, settings["capacitance_transition_ns"], loads, edge)
                for edge in ("rise", "fall")}

    return {pin: fit_capacitance(model, arrivals[pin], spec["ranges"]["pin_capacitance_pf"]) for pin in cells.inputs}


# Grid refinement

def grid_key(point):
    return (round(point[0], 9), round(point[1], 9))


def middles(index):
    return [(a + b) / 2 for a, b in zip(index, index[1:])]


def check_points(index_1, index_2):
    """Middle of every interval of each axis against every value of the other axis, and the middle of
    every grid cell. Each point comes with the intervals it lies in, None where it is on a grid value."""
    points = []
    for i, x in enumerate(middles(index_1)):
        points += [((i, None), (x, y)) for y in index_2]
    for j, y in enumerate(middles(index_2)):
        points += [((None, j), (x, y)) for x in index_1]
    for i, x in enumerate(middles(index_1)):
        points += [((i, j), (x, y)) for j, y in enumerate(middles(index_2))]
    return points


def table(results, index_1, index_2, pin, name):
    return [[results[grid_key((x, y))][pin][name] for y in index_2] for x in index_1]


def judge(results, index_1, index_2, outputs, spec, round_number, time_unit):
    """Every check point of the grid against its direct run. A check passes when its error plus the
    resolution of the direct run is within its bound, because the direct run shares the step of the table."""
    pct = spec["verify"]["interp_pct"]
    floor = spec["verify"]["interp_ps"] * decks.PS / time_unit
    resolution = {name: spec["arcs"][("transition" if "transition" in name else "delay") + "_resolution_ps"]
                  * decks.PS / time_unit for name in TABLES}
    values = {(pin, name): table(results, index_1, index_2, pin, name) for pin in outputs for name in TABLES}
    checks = []
    for (interval_1, interval_2), point in check_points(index_1, index_2):
        for pin in outputs:
            for name in TABLES:
                direct = results[grid_key(point)][pin][name]
                interpolated = tables.bilinear(index_1, index_2, values[(pin, name)], *point)
                error = abs(interpolated - direct)
                limit = tables.bound(direct, pct, floor)
                checks.append({
                    "round": round_number, "pin": pin, "table": name,
                    "interval_1": interval_1, "interval_2": interval_2,
                    "index_1": point[0], "index_2": point[1],
                    "direct": direct, "interpolated": interpolated, "error": error, "limit": limit,
                    "pass": error + resolution[name] <= limit,
                })
    return checks


def signed_errors(found):
    """Signed error of every check, by pin, table and point."""
    return {(c["pin"], c["table"], grid_key((c["index_1"], c["index_2"]))): c["interpolated"] - c["direct"]
            for c in found}


def worse_axis(check, signed, index_1, index_2):
    """Axis whose interval a failing grid cell middle splits: the one whose interval middles on the cell's
    edges interpolate worse, in the mean of their signed errors. Bilinear interpolation is exact for the
    cross term, so the error in the middle of a cell is about the sum of these two means."""
    i, j = check["interval_1"], check["interval_2"]
    error = lambda x, y: signed[(check["pin"], check["table"], grid_key((x, y)))]
    x, y = middles(index_1)[i], middles(index_2)[j]
    along_1 = (error(x, index_2[j]) + error(x, index_2[j + 1])) / 2
    along_2 = (error(index_1[i], y) + error(index_1[i + 1], y)) / 2
    return "index_1" if abs(along_1) >= abs(along_2) else "index_2"


def splits(failed, found, index_1, index_2):
    """Intervals of index_1 and of index_2 that the failing checks split."""
    signed = signed_errors(found)
    rows, columns = set(), set()
    for check in failed:
        i, j = check["interval_1"], check["interval_2"]
        if i is not None and j is not None:
            if worse_axis(check, signed, index_1, index_2) == "index_1":
                j = None
            else:
                i = None
        if i is not None:
            rows.add(i)
        if j is not None:
            columns.add(j)
    return sorted(rows), sorted(columns)


def refine(runner, index_1, index_2):
    """Simulate the grid, then split every interval that interpolates badly, in its middle or in the middle
    of a grid cell."""
    spec = runner.spec
    outputs = [o.pin for o in runner.cells.outputs]
    index_1, index_2 = list(index_1), list(index_2)
    results = runner.points([(x, y) for x in index_1 for y in index_2], "table")

    checks = []
    misses = []
    for round_number in range(spec["arcs"]["max_refinements"] + 1):
        wanted = [(x, y) for x in index_1 for y in index_2] + [p for _, p in check_points(index_1, index_2)]
        missing = list(dict.fromkeys(p for p in wanted if grid_key(p) not in results))
        if missing:
            results.update(runner.points(missing, f"round{round_number}"))
        found = judge(results, index_1, index_2, outputs, spec, round_number, runner.kit.time_unit)
        checks += found
        failed = [c for c in found if not c["pass"]]
        if not failed:
            break
        if round_number == spec["arcs"]["max_refinements"]:
            misses = failed
            break
        rows, columns = splits(failed, found, index_1, index_2)
        index_1 = sorted(index_1 + [middles(index_1)[i] for i in rows])
        index_2 = sorted(index_2 + [middles(index_2)[j] for j in columns])
    return index_1, index_2, results, checks, misses


# Cell characterisation

def delay_grid(kit, profile):
    """The transitions and loads of the kit's delay template that a profile's arcs start from: all of them,
    or the first delay_grid of each."""
    _, template = kit.template("delay")
    size = profile.get("delay_grid")
    return template["index_1"][:size], template["index_2"][:size]


def characterise(kit, spec, cell, corner_name, folder, cache=None, grid=None, driver=None):
    """Delay arcs, their interpolation checks and input pin capacitance of one cell at one corner, on the
    kit's delay grid or on the given part of it. driver is the result of the spec's capacitance driver at the
    same corner, which every other cell's capacitances are fitted on."""
    runner = Runner(kit, spec, cell, corner_name, Path(folder), cache)
    cells = runner.cells
    _, template = kit.template("delay")
    index_1, index_2 = grid if grid is not None else (template["index_1"], template["index_2"])

    arrivals = runner.chain_arrivals()
    index_1, index_2, results, checks, misses = refine(runner, index_1, index_2)

    arcs = []
    for output in cells.outputs:
        arc = {
            "pin": output.pin,
            "related_pin": cells.related,
            "timing_type": cells.timing_type,
            "timing_sense": cells.timing_sense,
            "index_1": index_1,
            "index_2": index_2,
        }
        for name in TABLES:
            arc[name] = table(results, index_1, index_2, output.pin, name)
        arcs.append(arc)

    pins = capacitances(spec, cell, cells, arrivals, {"cell": cell, "arcs": arcs}, driver)
    return {
        "cell": cell,
        "corner": corner_name,
        "pins": pins,
        "arcs": arcs,
        "checks": checks,
        "misses": misses,
        "transients": sum(r["transients"] for r in runner.runs),
        "decks": len(runner.runs),
        "runs": runner.runs,
    }
