# OpenSTA reading of setup and hold

import re
from pathlib import Path

from . import PACKAGE, deck, libread
from .errors import LibertyError
from .tables import bound, within
from .tools import FlowError, reject_complaints, run_tool, sta_command

CONSTRAINTS_SCRIPT = PACKAGE / "sta/constraints.tcl"
LIBRARY_CHECK = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+library (setup|hold) time\s*$")
POINT = re.compile(r"^AMTAIL_POINT (\d+) (setup|hold)$")


def flop_pins(liberty_path, cell):
    """Clock, constrained data pin and every other pin of one flop cell."""
    library = libread.read(liberty_path)
    found = library.find("cell", cell)
    if len(found) != 1:
        raise LibertyError(f"{liberty_path}: {len(found)} cells named {cell}")
    inputs, outputs, clock, data = [], [], None, None
    for pin in found[0].find("pin"):
        name = pin.args[0]
        direction = pin.attributes.get("direction", "").strip('"')
        if direction == "input":
            inputs.append(name)
        elif direction == "output":
            outputs.append(name)
        else:
            raise LibertyError(f"{liberty_path}: {cell}.{name} has direction {direction!r}")
        if pin.attributes.get("clock", "").strip('"') == "true":
            clock = name
        kinds = {t.attributes.get("timing_type", "").strip('"') for t in pin.find("timing")}
        if {"setup_rising", "hold_rising"} <= kinds:
            if data is not None:
                raise LibertyError(f"{liberty_path}: {cell} has more than one pin with setup and hold")
            data = name
    if clock is None or data is None:
        raise LibertyError(f"{liberty_path}: {cell} has no clock pin or no pin with setup_rising and hold_rising")
    return clock, data, inputs, outputs


def capture_netlist(cell, clock, data, inputs, outputs):
    ports = {name: name.lower() for name in inputs + outputs}
    if len(set(ports.values())) != len(ports):
        raise FlowError(f"{cell}: pin names clash when lowered")
    declarations = [f"  input {ports[name]};" for name in inputs] + [f"  output {ports[name]};" for name in outputs]
    connections = ", ".join(f".{name}({ports[name]})" for name in inputs + outputs)
    text = "\n".join([
        f"module capture({', '.join(ports.values())});",
        *declarations,
        f"  {cell} flop ({connections});",
        "endmodule",
        "",
    ])
    return text, ports[clock], ports[data], f"flop/{data}"


def read_library_checks(lines, count, log):
    """Library setup and hold times, in ns as OpenSTA prints them, keyed by point."""
    printed = {}
    current = None
    for line in lines:
        stripped = line.strip()
        marker = POINT.match(stripped)
        if marker:
            current = (int(marker.group(1)), marker.group(2))
            if current in printed:
                raise FlowError(f"{log}: point {current} reported twice")
            printed[current] = []
            continue
        if stripped == "AMTAIL_END":
            current = None
            continue
        if current is not None:
            printed[current].append(line)
    checks = {}
    for index in range(count):
        for kind in ("setup", "hold"):
            section = printed.get((index, kind))
            if section is None:
                raise FlowError(f"{log}: no {kind} report for point {index}")
            found = [LIBRARY_CHECK.match(line) for line in section]
            found = [m for m in found if m and m.group(3) == kind]
            if len(found) != 1:
                raise FlowError(f"{log}: point {index}: {len(found)} 'library {kind} time' lines")
            wanted = "max" if kind == "setup" else "min"
            if not any(line.strip() == f"Path Type: {wanted}" for line in section):
                raise FlowError(f"{log}: point {index}: the {kind} report is not a {wanted} path")
            checks[(index, kind)] = (float(found[0].group(1)), section)
    return checks


def data_edge(section, pin):
    for line in section:
        match = re.match(rf"^.*\s([\^v])\s+{re.escape(pin)}\s", line)
        if match:
            return "rise" if match.group(1) == "^" else "fall"
    raise FlowError(f"no arrival line for {pin} in an OpenSTA report")


def sta_constraints(liberty_path, cell, points, folder, pct, floor_ps):
    """OpenSTA's library setup and hold at given transitions against directly simulated values."""
    folder = Path(folder)
    liberty_path = Path(liberty_path)
    if not liberty_path.is_file():
        raise LibertyError(f"{liberty_path}: no such Liberty file")
    if not points:
        raise FlowError("no points to check")
    folder.mkdir(parents=True, exist_ok=True)

    # one-flop netlist and the point list
    clock, data, inputs, outputs = flop_pins(liberty_path, cell)
    text, clock_port, data_port, data_pin = capture_netlist(cell, clock, data, inputs, outputs)
    (folder / "capture.v").write_text(text)
    rows = []
    for index, point in enumerate(points):
        if point["captured"] not in (0, 1):
            raise FlowError(f"point {index}: captured must be 0 or 1, not {point['captured']!r}")
        rows.append(f"{index} {deck.number(point['constrained_ns'])} {deck.number(point['related_ns'])} {point['captured']}")
    (folder / "points.txt").write_text("\n".join(rows) + "\n")

    # report and read
    env = {
        "AMTAIL_LIBERTY": str(liberty_path.resolve()),
        "AMTAIL_NETLIST": str((folder / "capture.v").resolve()),
        "AMTAIL_TOP": "capture",
        "AMTAIL_CLOCK": clock_port,
        "AMTAIL_DATA": data_port,
        "AMTAIL_PIN": data_pin,
        "AMTAIL_POINTS": str((folder / "points.txt").resolve()),
    }
    print(f"constraints: OpenSTA reads {cell} at {len(points)} points of {liberty_path}", flush=True)
    lines, log = run_tool(sta_command(CONSTRAINTS_SCRIPT), folder, env, "sta_constraints.log")
    reject_complaints(lines, log)
    checks = read_library_checks(lines, len(points), log)

    # OpenSTA prints setup as a cut from the required time, and hold as an addition to it
    results = []
    for index, point in enumerate(points):
        setup_edge = "rise" if point["captured"] else "fall"
        hold_edge = "fall" if point["captured"] else "rise"
        setup_ns, setup_section = checks[(index, "setup")]
        hold_ns, hold_section = checks[(index, "hold")]
        if data_edge(setup_section, data_pin) != setup_edge or data_edge(hold_section, data_pin) != hold_edge:
            raise FlowError(f"{log}: point {index}: OpenSTA reported another data edge than asked")
        sta_setup = -setup_ns * 1000.0
        sta_hold = hold_ns * 1000.0
        setup_error = sta_setup - point["setup_ps"]
        hold_error = sta_hold - point["hold_ps"]
        passed = (within(point["setup_ps"], sta_setup, pct, floor_ps)
                  and within(point["hold_ps"], sta_hold, pct, floor_ps))
        results.append({
            **point,
            "sta_setup_ps": sta_setup,
            "sta_hold_ps": sta_hold,
            "setup_error_ps": setup_error,
            "hold_error_ps": hold_error,
            "setup_bound_ps": bound(point["setup_ps"], pct, floor_ps),
            "hold_bound_ps": bound(point["hold_ps"], pct, floor_ps),
            "pass": passed,
        })
        print(f"constraints: point {index} captured {point['captured']}: setup {sta_setup:.2f} ps "
              f"({setup_error:+.2f}), hold {sta_hold:.2f} ps ({hold_error:+.2f})", flush=True)
    return results
