# Timed paths

import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import PACKAGE, deck, libread, ngspice
from . import spec as specs
from .errors import LibertyError
from .kit import subckt_ports
from .tools import PATHS_SCRIPT, FlowError, executable, reject_complaints, run_tool, sta_command

DESIGN = PACKAGE / "designs/shift3.v"
TOP = "shift3"
CHAIN_TOP = "chains"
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

# The chains' ports rise and fall, and their run stops, at these times in ns, with the clock held low. With a
# running clock, ngspice 45 stopped the run with "timestep too small" at a rising clock edge at a 1 ps step.
# Against a 0.1 ps step, a 1 ps step moved every chain of the CI libraries of commit e16af79 at ff by at most
# 0.02 ps and a 5 ps step by up to 0.30 ps (probe runs of the chain deck, with a running clock, that these
# values came with).
CHAIN_TIMES_NS = (0.5, 2.0, 3.5)
CHAIN_MAX_STEP = 1e-12

# The fanout paths' clock rises at these times in ns and falls 1 ns after each, the data rises and falls 0.75 ns
# before the second and the third rise, and the run stops 1 ns after the third. The first rise stores a 0
# whatever the flop held at the operating point, so the second launches a rising output and the third a falling.
# Their deck runs at the shift register's largest step, because at 1 ps ngspice 45 stopped it with "timestep too
# small" at a falling clock edge. A plain deck at a 0.5 ps step gave the open path at tt 0.23 ps less (probe run
# of the plain deck of tests/test_paths.py).
FANOUT_CLOCK_NS = (0.5, 2.5, 4.5)
FANOUT_SETUP_NS = 0.75
FANOUT_TAIL_NS = 1.0
FANOUT_TOP = "fanout"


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


def sta_settings(mode, liberty_path, netlist_path, spec, folder, top):
    """Settings of the OpenSTA paths script for one netlist."""
    return {
        "AMTAIL_MODE": mode,
        "AMTAIL_LIBERTY": str(Path(liberty_path).resolve()),
        "AMTAIL_NETLIST": str(Path(netlist_path).resolve()),
        "AMTAIL_TOP": top,
        "AMTAIL_CLOCK": CLOCK_PORT,
        "AMTAIL_PERIOD": deck.number(spec["paths"]["clock_period_ns"]),
        "AMTAIL_TRANSITION": deck.number(spec["paths"]["input_transition_ns"]),
        "AMTAIL_REPORT": str((Path(folder) / "report_checks.txt").resolve()),
    }


def sta_arrivals(liberty_path, netlist_path, spec, folder, top=TOP):
    env = sta_settings("paths", liberty_path, netlist_path, spec, folder, top)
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


def pwl(points):
    return "pwl(" + " ".join(f"{deck.number(t)} {deck.number(v)}" for t, v in points) + ")"


def clock_ramp(kit, spec):
    """Full ramp of the clock and of the shift register's data, with the clock's 50% check."""
    if abs(deck.crossing_fraction(kit, True) - 0.5) > 1e-9:
        raise FlowError("the clock threshold is not 50%; the clock ramp below assumes it")
    return deck.ramps(kit, spec["paths"]["input_transition_ns"])


def simulate_paths(kit, spec, netlist, instances, sources, measures, stop, count, folder, max_step=SPICE_MAX_STEP):
    """Run the timed-paths deck and read the delay in ns of each path and direction."""
    period = spec["paths"]["clock_period_ns"] * 1e-9
    text = deck.render("paths.sp", {
        "TOP": netlist.module,
        "CORNER": kit.corner["liberty"],
        "MODELS": kit.model_library,
        "PROCESS": kit.corner["process"],
        "NETLIST": kit.netlist,
        "TEMP": deck.number(kit.corner["temp"]),
        "VDD": deck.number(kit.corner["vdd"]),
        "SOURCES": "\n".join(sources),
        "INSTANCES": "\n".join(instances),
        "STEP": deck.number(SPICE_STEP),
        "MAX_STEP": deck.number(max_step),
        "STOP": deck.number(stop),
        "MEASURES": "\n".join(measures),
    })
    parse = lambda lines, source: read_paths(lines, count, period, source)
    measured, _, _ = ngspice.run(text, folder, kit.spiceinit, ("PATH",), files=kit.loaded_files(),
                                 file_digests=kit.digests(), cache=None, parse=parse)
    return measured


def spice_paths(kit, spec, netlist, arrivals, folder):
    """Clock-to-D time of every register-to-register path of the shift register, for a rising and a falling
    launch."""
    vdd = kit.corner["vdd"]
    period = spec["paths"]["clock_period_ns"] * 1e-9
    ramp = clock_ramp(kit, spec)
    clock_level = deck.crossing_fraction(kit, True) * vdd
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
    clock = (f"VCLK {node(CLOCK_PORT, names)} 0 pulse(0 {deck.number(vdd)} {deck.number(edge(1) - 0.5 * ramp)} "
             f"{deck.number(ramp)} {deck.number(ramp)} {deck.number(0.5 * period - ramp)} {deck.number(period)})")
    sources = [
        clock,
        f"VRST {node(RESET_PORT, names)} 0 {pwl([(0.0, 0.0), (reset_start, 0.0), (reset_start + ramp, vdd)])}",
        f"VDATA {node(DATA_PORT, names)} 0 {pwl(data_pwl)}",
    ]

    # from the launching clock edge to the capturing D pin
    measures = []
    for index, arrival in enumerate(arrivals):
        start = next(i for i in netlist.instances if i.name == arrival["start"])
        net = node(resolve(netlist, start.pins[arrival["start_pin"]]), names)
        for rising, launch in ((True, RISE_EDGE), (False, FALL_EDGE)):
            count = launch + level[arrival["start"]]
            threshold = deck.crossing_fraction(kit, rising, output=True) * vdd
            direction = "rise" if rising else "fall"
            measures += deck.span_measures(f"{index}_{direction}", f"PATH {index} {direction} {count}",
                                      (node(CLOCK_PORT, names), clock_level, "rise", count),
                                      (net, threshold, direction, 1))
    return simulate_paths(kit, spec, netlist, instances, sources, measures, stop, len(arrivals), folder)


# inverter chains into a flop's data pin

@dataclass
class Chain:
    port: str
    inverters: int
    transition_ns: float
    flop: str
    pin: str

    @property
    def name(self):
        return f"{self.inverters} inverters from {self.transition_ns:g} ns"


def chain_netlist(spec):
    """Verilog of every chain of the spec, each from an input port of its own through its inverters into the
    data pin of a flop of its own, with the flop's held pins tied to their levels and its outputs open."""
    inverter, flop = spec["paths"]["chain_cells"]
    entry = spec["cells"][flop]
    source, output = specs.inverter_pins(spec, inverter)
    data = entry["data"][0]
    chains, lines = [], []
    for count in spec["paths"]["chain_inverters"]:
        for transition in spec["paths"]["chain_transitions_ns"]:
            chains.append(Chain(f"in_{len(chains)}", count, transition, f"r_{len(chains)}", data))
    ports = [CLOCK_PORT] + [chain.port for chain in chains]
    lines.append(f"module {CHAIN_TOP} ({', '.join(ports)});")
    lines += [f"  input {port};" for port in ports]
    for number, chain in enumerate(chains):
        net = chain.port
        for stage in range(1, chain.inverters + 1):
            driven = f"n_{number}_{stage}"
            lines.append(f"  wire {driven};")
            lines.append(f"  {inverter} u_{number}_{stage} (.{source}({net}), .{output}({driven}));")
            net = driven
        pins = [f".{entry['clock']}({CLOCK_PORT})", f".{data}({net})"]
        pins += [f".{pin}(1'b{level})" for pin, level in entry["held"].items()]
        pins += [f".{pin}()" for pin in entry["outputs"]]
        lines.append(f"  {flop} {chain.flop} ({', '.join(pins)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n", chains


def sta_chains(liberty_path, netlist_path, spec, chains, folder, top=CHAIN_TOP):
    """OpenSTA's arrival, rise and fall, at the end of each chain."""
    env = sta_settings("chains", liberty_path, netlist_path, spec, folder, top)
    env["AMTAIL_CHAINS"] = " ".join(f"{c.port} {deck.number(c.transition_ns)} {c.flop}/{c.pin}" for c in chains)
    lines, log = run_tool(sta_command(PATHS_SCRIPT), folder, env, "sta_chains.log")
    return read_port_arrivals(lines, log, "AMTAIL_CHAIN", [c.port for c in chains])


def read_port_arrivals(lines, log, tag, wanted):
    """Arrival, rise and fall, of each wanted port from the tag's lines of OpenSTA, printed as port, pin, rise
    and fall."""
    pattern = re.compile(rf"^{tag} (\S+) (\S+)/(\S+) (-?\d+\.\d+) (-?\d+\.\d+)$")
    reject_complaints(lines, log)
    found = {}
    for line in lines:
        if not line.startswith(tag):
            continue
        match = pattern.match(line.strip())
        if not match:
            raise FlowError(f"{log}: cannot read {line!r}")
        port, _, _, rise, fall = match.groups()
        if port in found:
            raise FlowError(f"{log}: {port} is reported twice")
        found[port] = {"rise": float(rise), "fall": float(fall)}
    if sorted(found) != sorted(wanted):
        raise FlowError(f"{log}: arrivals of {sorted(found)}, expected {sorted(wanted)}")
    return [found[port] for port in wanted]


def spice_chains(kit, spec, netlist, chains, folder):
    """Time from each port's crossing to the crossing of the chain's end, for a rising and a falling end. The
    clock is held low, so that the flop's data pin loads its chain as it loads the capacitance deck's ramp."""
    vdd = kit.corner["vdd"]
    instances, names = spice_instances(kit, netlist)
    rise_at, fall_at, stop = (time_ns * 1e-9 for time_ns in CHAIN_TIMES_NS)
    sources, measures = [f"VCLK {node(CLOCK_PORT, names)} 0 0"], []
    for index, chain in enumerate(chains):
        if chain.port not in netlist.ports:
            raise FlowError(f"{netlist.module}: no port {chain.port}")
        ramp = deck.ramps(kit, chain.transition_ns)
        port = node(chain.port, names)
        sources.append(f"V{port} {port} 0 " + pwl([(0.0, 0.0), (rise_at, 0.0), (rise_at + ramp, vdd),
                                                  (fall_at, vdd), (fall_at + ramp, 0.0)]))
        flop = next(i for i in netlist.instances if i.name == chain.flop)
        end = node(resolve(netlist, flop.pins[chain.pin]), names)
        for rising in (True, False):
            direction = "rise" if rising else "fall"
            port_rising = rising == (chain.inverters % 2 == 0)
            measures += deck.span_measures(
                f"{index}_{direction}", f"PATH {index} {direction} 1",
                (port, deck.crossing_fraction(kit, port_rising) * vdd, "rise" if port_rising else "fall", 1),
                (end, deck.crossing_fraction(kit, rising, output=True) * vdd, direction, 1))
    return simulate_paths(kit, spec, netlist, instances, sources, measures, stop, len(chains), folder,
                          CHAIN_MAX_STEP)


def chain_paths(kit, spec, liberty_path, folder):
    """Rows of every inverter chain, OpenSTA against ngspice."""
    text, chains = chain_netlist(spec)
    return netlist_rows(kit, spec, liberty_path, folder, "inverter chains", CHAIN_TOP, text, chains, sta_chains,
                        spice_chains)


def netlist_rows(kit, spec, liberty_path, folder, what, top, text, items, sta, spice):
    """Rows of the paths of one generated netlist, each timed by sta and simulated by spice."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist_path = folder / f"{top}.v"
    netlist_path.write_text(text)
    netlist = parse_netlist(text, str(netlist_path))
    missing = sorted({i.cell for i in netlist.instances} - liberty_cells(liberty_path))
    if missing:
        raise FlowError(f"{liberty_path}: the {what} need {missing}, which it lacks")
    print(f"paths: timing {len(items)} {what} with OpenSTA", flush=True)
    arrivals = sta(liberty_path, netlist_path, spec, items, folder / "sta")
    print(f"paths: simulating {len(items)} {what} with ngspice", flush=True)
    measured = spice(kit, spec, netlist, items, folder / "spice")
    rows = []
    for index, item in enumerate(items):
        for direction in ("rise", "fall"):
            rows.append(path_row(item.name, direction, arrivals[index][direction], measured[(index, direction)],
                                 spec["paths"]["tolerance_pct"]))
    return rows, netlist_path


# a register's output into many inverters

@dataclass
class Fanout:
    port: str
    flop: str
    end: str
    output: str
    inverters: int
    loaded: bool

    @property
    def name(self):
        return f"{self.output} into {self.inverters} inverters, the others {'loaded' if self.loaded else 'open'}"


def fanout_netlist(spec):
    """Verilog of the fanout paths of the spec. Each runs from the clock port through clock_inverters inverters
    into CLK of a flop of its own, whose Q drives fanout inverters. The first of them drives one more inverter
    into an output port. The others drive one more inverter each in the loaded path and nothing in the open
    one. Every flop shares the data port, has its held pins tied to their levels and its other outputs open."""
    inverter, flop = spec["paths"]["chain_cells"]
    entry = spec["cells"][flop]
    source, output = specs.inverter_pins(spec, inverter)
    count = spec["paths"]["fanout"]
    fanouts = [Fanout(f"out_{number}", f"r_{number}", f"u_{number}_out/{output}", entry["measured"], count, loaded)
               for number, loaded in enumerate((False, True))]
    ports = [CLOCK_PORT, DATA_PORT] + [f.port for f in fanouts]
    lines = [f"module {FANOUT_TOP} ({', '.join(ports)});"]
    lines += [f"  input {port};" for port in ports[:2]] + [f"  output {f.port};" for f in fanouts]
    inverter_line = lambda name, a, y: f"  {inverter} {name} (.{source}({a}), .{output}({y}));"
    for number, fanout in enumerate(fanouts):
        net = CLOCK_PORT
        for stage in range(1, spec["paths"]["clock_inverters"] + 1):
            lines += [f"  wire c_{number}_{stage};", inverter_line(f"u_{number}_c{stage}", net, f"c_{number}_{stage}")]
            net = f"c_{number}_{stage}"
        q = f"q_{number}"
        pins = [f".{entry['clock']}({net})", f".{entry['data'][0]}({DATA_PORT})"]
        pins += [f".{pin}(1'b{level})" for pin, level in entry["held"].items()]
        pins += [f".{pin}({q if pin == entry['measured'] else ''})" for pin in entry["outputs"]]
        lines += [f"  wire {q};", f"  {flop} {fanout.flop} ({', '.join(pins)});"]
        for branch in range(1, count + 1):
            lines += [f"  wire f_{number}_{branch};", inverter_line(f"u_{number}_f{branch}", q, f"f_{number}_{branch}")]
            if branch == 1:
                lines.append(inverter_line(fanout.end.split("/")[0], f"f_{number}_{branch}", fanout.port))
            elif fanout.loaded:
                lines += [f"  wire g_{number}_{branch};",
                          inverter_line(f"u_{number}_g{branch}", f"f_{number}_{branch}", f"g_{number}_{branch}")]
    lines.append("endmodule")
    return "\n".join(lines) + "\n", fanouts


def sta_fanouts(liberty_path, netlist_path, spec, fanouts, folder):
    """OpenSTA's arrival, rise and fall, at the output port of each fanout path, from the clock port's edge
    through the propagated clock."""
    env = sta_settings("fanout", liberty_path, netlist_path, spec, folder, FANOUT_TOP)
    env["AMTAIL_DATA"] = DATA_PORT
    env["AMTAIL_OUTPUT_LOAD"] = deck.number(spec["paths"]["fanout_load_pf"])
    env["AMTAIL_OUTPUTS"] = " ".join(f"{f.port} {f.end}" for f in fanouts)
    lines, log = run_tool(sta_command(PATHS_SCRIPT), folder, env, "sta_fanout.log")
    return read_port_arrivals(lines, log, "AMTAIL_FANOUT", [f.port for f in fanouts])


def spice_fanouts(kit, spec, netlist, fanouts, folder):
    """Time from the clock port's second and third rise to the last rise and the last fall of each output
    port, which carries a capacitor of fanout_load_pf."""
    vdd = kit.corner["vdd"]
    ramp = clock_ramp(kit, spec)
    instances, names = spice_instances(kit, netlist)
    for port in [CLOCK_PORT, DATA_PORT] + [f.port for f in fanouts]:
        if port not in netlist.ports:
            raise FlowError(f"{netlist.module}: no port {port}")
    # the clock port crosses its threshold at each time of FANOUT_CLOCK_NS
    clock = [(0.0, 0.0)]
    for rise_ns in FANOUT_CLOCK_NS:
        rise, fall = rise_ns * 1e-9 - 0.5 * ramp, (rise_ns + 1.0) * 1e-9 - 0.5 * ramp
        clock += [(rise, 0.0), (rise + ramp, vdd), (fall, vdd), (fall + ramp, 0.0)]
    data_rise, data_fall = ((FANOUT_CLOCK_NS[k] - FANOUT_SETUP_NS) * 1e-9 for k in (1, 2))
    data = [(0.0, 0.0), (data_rise, 0.0), (data_rise + ramp, vdd), (data_fall, vdd), (data_fall + ramp, 0.0)]
    load = spec["paths"]["fanout_load_pf"] * 1e-12
    sources = [f"VCLK {node(CLOCK_PORT, names)} 0 {pwl(clock)}", f"VDATA {node(DATA_PORT, names)} 0 {pwl(data)}"]
    sources += [f"C{node(f.port, names)} {node(f.port, names)} 0 {deck.number(load)}" for f in fanouts]
    clock_level = deck.crossing_fraction(kit, True) * vdd
    measures = []
    for index, fanout in enumerate(fanouts):
        for rising, edge in ((True, 2), (False, 3)):
            direction = "rise" if rising else "fall"
            measures += deck.span_measures(
                f"{index}_{direction}", f"PATH {index} {direction} {edge}",
                (node(CLOCK_PORT, names), clock_level, "rise", edge),
                (node(fanout.port, names), deck.crossing_fraction(kit, rising, output=True) * vdd, direction, "LAST"))
    stop = (FANOUT_CLOCK_NS[-1] + FANOUT_TAIL_NS) * 1e-9
    return simulate_paths(kit, spec, netlist, instances, sources, measures, stop, len(fanouts), folder)


def fanout_paths(kit, spec, liberty_path, folder):
    """Rows of every fanout path, OpenSTA against ngspice."""
    text, fanouts = fanout_netlist(spec)
    return netlist_rows(kit, spec, liberty_path, folder, "fanout paths", FANOUT_TOP, text, fanouts, sta_fanouts,
                        spice_fanouts)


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
        if (index, direction) in measured:
            raise FlowError(f"{source}: path {index} {direction} is measured twice")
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


def path_row(name, direction, sta_ns, spice_ns, tolerance):
    error = path_error_pct(sta_ns, spice_ns)
    print(f"paths: {name} {direction}: OpenSTA {sta_ns:.4f} ns, ngspice {spice_ns:.4f} ns, {error:+.2f}%", flush=True)
    return {"path": name, "edge": direction, "sta_ns": sta_ns, "spice_ns": spice_ns, "error_pct": error,
            "pass": path_passes(sta_ns, spice_ns, tolerance)}


def timed_paths(kit, spec, liberty_path, folder):
    """OpenSTA's arrivals against ngspice on the register-to-register paths of the mapped shift register, on
    the inverter chains into a flop's data pin and on the fanout paths from a clock port to an output port."""
    folder = Path(folder)
    liberty_path = Path(liberty_path)
    if not liberty_path.is_file():
        raise LibertyError(f"{liberty_path}: no such Liberty file")
    tolerance = spec["paths"]["tolerance_pct"]
    seconds = {}

    # map, time and simulate the shift register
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

    rows = []
    for index, arrival in enumerate(arrivals):
        name = f"{label(netlist, arrival['start'])}->{label(netlist, arrival['end'])}"
        for direction in ("rise", "fall"):
            rows.append(path_row(name, direction, arrival[direction], measured[(index, direction)], tolerance))

    # the inverter chains
    clock = time.monotonic()
    chain_rows, chain_netlist_path = chain_paths(kit, spec, liberty_path, folder / "chains")
    rows += chain_rows
    seconds["chains"] = time.monotonic() - clock

    # a register's output into many inverters
    clock = time.monotonic()
    fanout_rows, fanout_netlist_path = fanout_paths(kit, spec, liberty_path, folder / "fanout")
    rows += fanout_rows
    seconds["fanout"] = time.monotonic() - clock

    worst = worst_row(rows)
    return {
        "liberty": str(liberty_path),
        "netlist": str(netlist_path),
        "chain_netlist": str(chain_netlist_path),
        "fanout_netlist": str(fanout_netlist_path),
        "cells": sorted({i.cell for i in netlist.instances}),
        "yosys_warnings": warnings,
        "rows": rows,
        "worst_error_pct": worst["error_pct"],
        "worst_path": f"{worst['path']} {worst['edge']}",
        "tolerance_pct": tolerance,
        "passed": all(row["pass"] for row in rows),
        "seconds": seconds,
    }
