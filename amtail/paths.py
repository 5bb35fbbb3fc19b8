# Timed paths

import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import PACKAGE, deck, libread, ngspice
from .errors import LibertyError
from .kit import subckt_ports
from .tools import PATHS_SCRIPT, FlowError, executable, reject_complaints, run_tool, sta_command

DESIGN = PACKAGE / "designs/shift3.v"
TOP = "shift3"
CLOCK_PORT = "clk"
RESET_PORT = "rst_n"
DATA_PORT = "d"
MAP_SCRIPT = PACKAGE / "synth/map.tcl"

# clock edges, counted from one, that launch the rising and the falling data at depth zero
RISE_EDGE = 1
FALL_EDGE = 3

# The largest step is 5 ps because ngspice 45 aborts this deck, without saying why, at 1 or 2 ps.
SPICE_STEP = 1e-12
SPICE_MAX_STEP = 5e-12
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}


# mapped netlist

@dataclass
class Instance:
    cell: str
    name: str
    pins: dict


@dataclass
class Netlist:
    module: str
    ports: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)
    aliases: dict = field(default_factory=dict)


DECLARATION = re.compile(r"^(input|output|inout|wire)\s+(?:\[(\d+):(\d+)\]\s+)?([\w$]+)$")
INSTANCE = re.compile(r"^([\w$]+)\s+([\w$\\.\[\]]+)\s*\((.*)\)$", re.S)
CONNECTION = re.compile(r"^\.([\w$]+)\(\s*([^()]*?)\s*\)$")
NET = re.compile(r"^[\w$]+(\[\d+\])?$|^1'b[01]$")
ASSIGN = re.compile(r"^assign\s+(\S+)\s*=\s*(\S+)$")


def split_connections(text):
    parts, depth, current = [], 0, ""
    for character in text:
        if character == "(":
            depth += 1
        elif character == ")":
            depth -= 1
        if character == "," and depth == 0:
            parts.append(current.strip())
            current = ""
        else:
            current += character
    if current.strip():
        parts.append(current.strip())
    return parts


def parse_netlist(text, source="<netlist>"):
    """Ports, instances and net aliases of a flat netlist written by Yosys."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    statements = [s.strip() for s in text.split(";") if s.strip()]
    netlist = None
    for statement in statements:
        statement = " ".join(statement.split()) if not statement.startswith("module") else statement
        if statement.startswith("module"):
            match = re.match(r"module\s+([\w$]+)\s*\(", statement)
            if not match or netlist is not None:
                raise FlowError(f"{source}: cannot read {statement[:40]!r}: one flat module is expected")
            netlist = Netlist(match.group(1))
            continue
        if netlist is None:
            raise FlowError(f"{source}: {statement[:40]!r} comes before the module")
        if statement == "endmodule":
            continue
        if statement.startswith("endmodule"):
            statement = statement[len("endmodule"):].strip()
            if statement:
                raise FlowError(f"{source}: text after the module: {statement[:40]!r}")
            continue
        match = DECLARATION.match(statement)
        if match:
            kind, high, low, name = match.groups()
            if kind != "wire":
                width = abs(int(high) - int(low)) + 1 if high is not None else 1
                netlist.ports[name] = (kind, width)
            continue
        match = ASSIGN.match(statement)
        if match:
            target, value = match.groups()
            if not NET.match(target) or not NET.match(value):
                raise FlowError(f"{source}: only plain net aliases can be read: {statement!r}")
            netlist.aliases[target] = value
            continue
        match = INSTANCE.match(statement)
        if match:
            cell, name, body = match.groups()
            pins = {}
            for part in split_connections(body):
                connection = CONNECTION.match(part)
                if not connection:
                    raise FlowError(f"{source}: {name}: cannot read the connection {part!r}")
                pin, net = connection.groups()
                if net and not NET.match(net):
                    raise FlowError(f"{source}: {name}.{pin}: cannot read the net {net!r}")
                pins[pin] = net or None
            netlist.instances.append(Instance(cell, name.lstrip("\\"), pins))
            continue
        raise FlowError(f"{source}: cannot read {statement[:60]!r}")
    if netlist is None:
        raise FlowError(f"{source}: no module")
    return netlist


def resolve(netlist, net):
    seen = set()
    while net in netlist.aliases:
        if net in seen:
            raise FlowError(f"{netlist.module}: assignment loop at {net}")
        seen.add(net)
        net = netlist.aliases[net]
    return net


def liberty_cells(liberty_path):
    return {group.args[0] for group in libread.read(liberty_path).find("cell")}


def synthesize(liberty_path, folder, design=DESIGN, top=TOP):
    """Map a design to the cells of one Liberty with Yosys, failing on any cell left unmapped."""
    folder = Path(folder)
    netlist_path = folder / f"{top}_mapped.v"
    env = {
        "TMPDIR": "/tmp",
        "AMTAIL_DESIGN": str(Path(design).resolve()),
        "AMTAIL_TOP": top,
        "AMTAIL_LIBERTY": str(Path(liberty_path).resolve()),
        "AMTAIL_NETLIST": str(netlist_path.resolve()),
    }
    folder.mkdir(parents=True, exist_ok=True)
    command = [executable("yosys"), "-q", "-l", "yosys.log", "-c", str(MAP_SCRIPT)]
    lines, log = run_tool(command, folder, env, "yosys.out")
    errors = [line for line in lines if "ERROR" in line]
    if errors:
        raise FlowError(f"{log}: {errors[0]}")
    netlist = parse_netlist(netlist_path.read_text(), str(netlist_path))
    known = liberty_cells(liberty_path)
    strangers = sorted({i.cell for i in netlist.instances if i.cell not in known})
    if strangers:
        raise FlowError(f"{netlist_path}: cells not in {liberty_path}: {strangers}")
    if not netlist.instances:
        raise FlowError(f"{netlist_path}: no cells")
    warnings = [line.strip() for line in lines if line.startswith("Warning")]
    return netlist, netlist_path, warnings


# OpenSTA arrivals

ARRIVAL = re.compile(r"^AMTAIL_ARRIVAL (\S+)/(\S+) (\S+)/(\S+) (-?\d+\.\d+) (-?\d+\.\d+)$")


def sta_arrivals(liberty_path, netlist_path, spec, folder, top=TOP):
    env = {
        "AMTAIL_MODE": "paths",
        "AMTAIL_LIBERTY": str(Path(liberty_path).resolve()),
        "AMTAIL_NETLIST": str(Path(netlist_path).resolve()),
        "AMTAIL_TOP": top,
        "AMTAIL_CLOCK": CLOCK_PORT,
        "AMTAIL_PERIOD": deck.number(spec["paths"]["clock_period_ns"]),
        "AMTAIL_TRANSITION": deck.number(spec["paths"]["input_transition_ns"]),
        "AMTAIL_REPORT": str((Path(folder) / "report_checks.txt").resolve()),
    }
    lines, log = run_tool(sta_command(PATHS_SCRIPT), folder, env, "sta_paths.log")
    reject_complaints(lines, log)
    arrivals = []
    for line in lines:
        if not line.startswith("AMTAIL_ARRIVAL"):
            continue
        match = ARRIVAL.match(line.strip())
        if not match:
            raise FlowError(f"{log}: cannot read {line!r}")
        start, start_pin, end, end_pin, rise, fall = match.groups()
        arrivals.append({"start": start, "start_pin": start_pin, "end": end, "end_pin": end_pin,
                         "rise": float(rise), "fall": float(fall)})
    if not arrivals:
        raise FlowError(f"{log}: no arrival reported")
    return arrivals


# ngspice run of the mapped netlist

def node(net, names):
    if net not in names:
        name = re.sub(r"[^A-Za-z0-9_]", "_", net).strip("_")
        name = ("n_" + name) if not name or not name[0].isalpha() else name
        while name in names.values() or name in SUPPLIES.values():
            name += "_"
        names[net] = name
    return names[net]


def spice_instances(kit, netlist):
    names = {}
    lines = []
    for instance in netlist.instances:
        ports = subckt_ports(kit.netlist_text, instance.cell)
        if not ports:
            raise FlowError(f"{instance.name}: {instance.cell} has no subcircuit in {kit.netlist}")
        extra = set(instance.pins) - set(ports)
        if extra:
            raise FlowError(f"{instance.name}: pins {sorted(extra)} are not ports of {instance.cell}")
        nodes = []
        for port in ports:
            if port in instance.pins:
                net = instance.pins[port]
                if net is None:
                    nodes.append(node(f"{instance.name}.{port}.open", names))
                elif net in ("1'b0", "1'b1"):
                    nodes.append("vss" if net == "1'b0" else "vdd")
                else:
                    nodes.append(node(resolve(netlist, net), names))
            elif port in SUPPLIES:
                nodes.append(SUPPLIES[port])
            else:
                raise FlowError(f"{instance.name}: {instance.cell}.{port} is not connected")
        lines.append(f"X{node(instance.name, {})} {' '.join(nodes)} {instance.cell}")
    return lines, names


def depths(arrivals):
    """Distance of every flop from the data input, following the register-to-register paths."""
    starts = {a["start"] for a in arrivals}
    ends = {a["end"] for a in arrivals}
    driver = {}
    for arrival in arrivals:
        if arrival["end"] in driver:
            raise FlowError(f"{arrival['end']}: more than one register drives its data pin")
        driver[arrival["end"]] = arrival["start"]
    found = {}
    for flop in starts | ends:
        depth, current = 0, flop
        while current in driver:
            current = driver[current]
            depth += 1
            if depth > len(driver):
                raise FlowError("register paths form a loop")
        found[flop] = depth
    return found


def label(netlist, instance_name):
    instance = next((i for i in netlist.instances if i.name == instance_name), None)
    if instance is None:
        raise FlowError(f"{instance_name}: not in the mapped netlist")
    output = resolve(netlist, instance.pins.get("Q") or "")
    match = re.fullmatch(r"[\w$]+\[(\d+)\]", output)
    return f"r{match.group(1)}" if match else instance_name


def spice_paths(kit, spec, netlist, arrivals, folder):
    vdd = kit.corner["vdd"]
    period = spec["paths"]["clock_period_ns"] * 1e-9
    ramp = deck.ramps(kit, spec["paths"]["input_transition_ns"])
    clock_fraction = deck.crossing_fraction(kit, True)
    if abs(clock_fraction - 0.5) > 1e-9:
        raise FlowError("the clock threshold is not 50%; the clock ramp below assumes it")
    instances, names = spice_instances(kit, netlist)
    for port in (CLOCK_PORT, RESET_PORT, DATA_PORT):
        if port not in netlist.ports:
            raise FlowError(f"{netlist.module}: no port {port}")
    level = depths(arrivals)
    deepest = max(level.values())

    # clock edges at whole periods, with the reset released half a period before the first
    edge = lambda k: k * period
    reset_start = 0.5 * period
    data_rise = edge(RISE_EDGE) - 0.5 * period
    data_fall = edge(FALL_EDGE) - 0.5 * period
    stop = edge(FALL_EDGE + deepest + 1)
    data_pwl = [(0.0, 0.0), (data_rise, 0.0), (data_rise + ramp, vdd), (data_fall, vdd), (data_fall + ramp, 0.0)]

    # measures in ps, split so that echo keeps every digit
    measures = []
    for index, arrival in enumerate(arrivals):
        start = next(i for i in netlist.instances if i.name == arrival["start"])
        net = node(resolve(netlist, start.pins[arrival["start_pin"]]), names)
        for rising, launch in ((True, RISE_EDGE), (False, FALL_EDGE)):
            count = launch + level[arrival["start"]]
            threshold = deck.crossing_fraction(kit, rising, output=True) * vdd
            direction = "rise" if rising else "fall"
            tag = f"{index}_{direction}"
            measures += [
                f"meas tran c_{tag} when v({node(CLOCK_PORT, names)})={deck.number(clock_fraction * vdd)} rise={count}",
                f"meas tran t_{tag} when v({net})={deck.number(threshold)} {direction}=1",
                f"let x_{tag} = (t_{tag} - c_{tag})*1e12",
                f"let xi_{tag} = floor(x_{tag})",
                f"let xf_{tag} = x_{tag} - xi_{tag}",
                f'echo "PATH {index} {direction} {count} $&xi_{tag} $&xf_{tag}"',
            ]
    text = deck.render("paths.sp", {
        "TOP": netlist.module,
        "CORNER": kit.corner["liberty"],
        "MODELS": kit.model_library,
        "PROCESS": kit.corner["process"],
        "NETLIST": kit.netlist,
        "TEMP": deck.number(kit.corner["temp"]),
        "VDD": deck.number(vdd),
        "CLOCK": node(CLOCK_PORT, names),
        "CLOCK_DELAY": deck.number(edge(1) - clock_fraction * ramp),
        "RAMP": deck.number(ramp),
        "CLOCK_WIDTH": deck.number(0.5 * period - ramp),
        "PERIOD": deck.number(period),
        "RESET": node(RESET_PORT, names),
        "RESET_START": deck.number(reset_start),
        "RESET_END": deck.number(reset_start + ramp),
        "DATA": node(DATA_PORT, names),
        "DATA_PWL": " ".join(f"{deck.number(t)} {deck.number(v)}" for t, v in data_pwl),
        "INSTANCES": "\n".join(instances),
        "STEP": deck.number(SPICE_STEP),
        "MAX_STEP": deck.number(SPICE_MAX_STEP),
        "STOP": deck.number(stop),
        "MEASURES": "\n".join(measures),
    })
    parse = lambda lines, source: read_paths(lines, len(arrivals), period, source)
    measured, _, _ = ngspice.run(text, folder, kit.spiceinit, ("PATH",), files=kit.loaded_files(),
                                 file_digests=kit.digests(), cache=None, parse=parse)
    return measured


def read_paths(lines, count, period, source):
    """Delay in ns of each path and direction from the PATH lines of the deck."""
    measured = {}
    for line in lines:
        fields = line.split()
        try:
            if len(fields) != 6:
                raise ValueError("field count")
            index, direction = int(fields[1]), fields[2]
            delay = deck.split_value(fields[4], fields[5]) * 1e9
        except ValueError as error:
            raise FlowError(f"{source}: cannot read {line!r} ({error})") from error
        if not 0 < delay < period * 1e9:
            raise FlowError(f"{source}: path {index} {direction}: {delay} ns is outside one period")
        measured[(index, direction)] = delay
    wanted = {(i, d) for i in range(count) for d in ("rise", "fall")}
    if set(measured) != wanted:
        raise FlowError(f"{source}: measured {sorted(measured)}, expected {sorted(wanted)}")
    return measured


# the path gate

def path_error_pct(sta_ns, spice_ns):
    if spice_ns <= 0:
        raise FlowError(f"simulated arrival {spice_ns} ns is not positive")
    return (sta_ns - spice_ns) / spice_ns * 100.0


def path_passes(sta_ns, spice_ns, tolerance_pct):
    return abs(path_error_pct(sta_ns, spice_ns)) <= tolerance_pct


def worst_row(rows):
    """The path whose error is largest in size, whatever its sign."""
    if not rows:
        raise FlowError("no register-to-register path to judge")
    return max(rows, key=lambda row: abs(row["error_pct"]))


def timed_paths(kit, spec, liberty_path, folder):
    """OpenSTA's register-to-register arrivals in the shift register against ngspice."""
    folder = Path(folder)
    liberty_path = Path(liberty_path)
    if not liberty_path.is_file():
        raise LibertyError(f"{liberty_path}: no such Liberty file")
    tolerance = spec["paths"]["tolerance_pct"]
    seconds = {}

    # map, time and simulate
    clock = time.monotonic()
    print(f"paths: mapping {DESIGN.name} to {liberty_path}", flush=True)
    netlist, netlist_path, warnings = synthesize(liberty_path, folder / "synth")
    seconds["yosys"] = time.monotonic() - clock

    clock = time.monotonic()
    print("paths: timing with OpenSTA", flush=True)
    arrivals = sta_arrivals(liberty_path, netlist_path, spec, folder / "sta")
    seconds["sta"] = time.monotonic() - clock

    clock = time.monotonic()
    print(f"paths: simulating {len(arrivals)} paths with ngspice", flush=True)
    measured = spice_paths(kit, spec, netlist, arrivals, folder / "spice")
    seconds["ngspice"] = time.monotonic() - clock

    # compare
    rows = []
    for index, arrival in enumerate(arrivals):
        name = f"{label(netlist, arrival['start'])}->{label(netlist, arrival['end'])}"
        for direction in ("rise", "fall"):
            sta_ns = arrival[direction]
            spice_ns = measured[(index, direction)]
            error = path_error_pct(sta_ns, spice_ns)
            rows.append({"path": name, "edge": direction, "sta_ns": sta_ns, "spice_ns": spice_ns,
                         "error_pct": error, "pass": abs(error) <= tolerance})
            print(f"paths: {name} {direction}: OpenSTA {sta_ns:.4f} ns, ngspice {spice_ns:.4f} ns, "
                  f"{error:+.2f}%", flush=True)
    worst = worst_row(rows)
    return {
        "liberty": str(liberty_path),
        "netlist": str(netlist_path),
        "cells": sorted({i.cell for i in netlist.instances}),
        "yosys_warnings": warnings,
        "rows": rows,
        "worst_error_pct": worst["error_pct"],
        "worst_path": f"{worst['path']} {worst['edge']}",
        "tolerance_pct": tolerance,
        "passed": all(row["pass"] for row in rows),
        "seconds": seconds,
    }
