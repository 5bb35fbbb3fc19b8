# Deck rendering and parsing

import math
import re
from dataclasses import dataclass, field
from enum import IntEnum

from . import PACKAGE
from .errors import ContourError, NgspiceError

DECKS = PACKAGE / "decks"
PS = 1e-12


class Mode(IntEnum):
    """What an evaluation of the contour deck simulates."""
    REFERENCE = 0
    OUTER_END = 1
    INNER_END = 2
    SPLIT = 3
    ANCHOR = 4


class Next(IntEnum):
    """What the contour deck does after judging an evaluation."""
    JUDGE = 0
    FIRST_TASK = 1
    AGAIN = 2
    TASK = 3


class Kind(IntEnum):
    """Where a task of the contour deck searches: along a line from a fixed origin, at a single point, or
    along a ray from the anchor."""
    FIXED = 0
    SINGLE = 1
    FROM_ANCHOR = 2


class Axis(IntEnum):
    """The independent value that a task of the contour deck finds, if any."""
    NONE = 0
    SETUP = 1
    HOLD = 2


class Dry(IntEnum):
    """What the contour deck takes a point's delay and final level from."""
    TRANSIENT = 0
    CONDITION = 1
    DELAY = 2


# short names of the task kinds and axes
FIXED, SINGLE, FROM_ANCHOR = Kind.FIXED, Kind.SINGLE, Kind.FROM_ANCHOR
NO_AXIS, SETUP_AXIS, HOLD_AXIS = Axis.NONE, Axis.SETUP, Axis.HOLD

# prefix of each named state in the deck, after the vector that holds it
STATE_VECTORS = {"mode": Mode, "next": Next, "kind": Kind, "axis": Axis, "dry": Dry}


def state_lines():
    """A let line for every named state of the contour deck, such as mode_split, from the enums."""
    return "\n".join(f"let {vector}_{state.name.lower()} = {state.value}"
                     for vector, states in STATE_VECTORS.items() for state in states)


def render(template, values):
    path = DECKS / template
    if not path.is_file():
        known = sorted(p.name for p in DECKS.glob("*.sp"))
        raise NgspiceError(f"{path}: no such deck template (the package holds {known})")
    text = path.read_text()
    for key, value in values.items():
        if isinstance(value, float) and not math.isfinite(value):
            raise NgspiceError(f"{template}: {key} is {value}, which a deck cannot take")
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_0-9]+@", text)
    if left:
        raise ValueError(f"{template}: placeholders left unset: {sorted(set(left))}")
    return text


def number(value):
    # ngspice takes "nan" or "inf" for an unknown vector, reports it and runs on without the assignment
    if not math.isfinite(value):
        raise NgspiceError(f"{value} cannot be written into a deck")
    return f"{value:.12g}"


def ramps(kit, transition):
    """Full 0-100% ramp time in seconds for a table transition in library units."""
    header = kit.header
    lower = header["slew_lower_threshold_pct_rise"]
    upper = header["slew_upper_threshold_pct_rise"]
    if (lower, upper) != (header["slew_lower_threshold_pct_fall"], header["slew_upper_threshold_pct_fall"]):
        raise NgspiceError("rise and fall slew thresholds differ; straight ramps cannot serve both")
    return transition * kit.time_unit * header["slew_derate_from_library"] / ((upper - lower) / 100.0)


def span_measures(tag, label, start, end):
    """ngspice lines that echo the label and the time in ps from the start crossing to the end crossing, split
    so that echo keeps every digit. Each crossing is (node, level, rise or fall, which crossing of that
    direction)."""
    lines = []
    for name, (net, level, sense, which) in (("s", start), ("t", end)):
        lines.append(f"meas tran {name}_{tag} when v({net})={number(level)} {sense}={which}")
    return lines + [
        f"let x_{tag} = (t_{tag} - s_{tag})*1e12",
        f"let xi_{tag} = floor(x_{tag})",
        f"let xf_{tag} = x_{tag} - xi_{tag}",
        f'echo "{label} $&xi_{tag} $&xf_{tag}"',
    ]


def crossing_fraction(kit, rising, output=False):
    prefix = "output" if output else "input"
    if rising:
        return kit.header[f"{prefix}_threshold_pct_rise"] / 100.0
    return 1.0 - kit.header[f"{prefix}_threshold_pct_fall"] / 100.0


@dataclass
class Task:
    kind: Kind
    s0: float
    h0: float
    ds: float
    dh: float
    lo: float
    hi: float
    known: int = 0
    axis: Axis = NO_AXIS
    angle: float = float("nan")
    # 1 where the split may come from the push-out of the two ends, 0 for the midpoint only
    secant: int = 1
    # 1 where the bracket's middle is scaled by the ratio of this deck's reference delay to the first corner's
    scale: int = 0
    # index of an earlier task of the same deck whose pass end the bracket is counted from, or -1
    base: int = -1
    # where the bracket came from: cold, chord, asymptote, chain, grid, corner, or bound for a verification ray
    source: str = "cold"
    # 1 where a bracket that does not straddle the contour widens, 0 where the deck reports the end that missed
    widen: int = 1


def ray(angle_deg, lo, hi, known=0, origin=None, **options):
    theta = math.radians(angle_deg)
    kind = FROM_ANCHOR if origin is None else FIXED
    s0, h0 = origin if origin is not None else (0.0, 0.0)
    return Task(kind, s0, h0, math.cos(theta), math.sin(theta), lo, hi, known, NO_AXIS, angle_deg, **options)


def split_value(integer, fraction):
    return (float(integer) + float(fraction)) * PS


@dataclass
class Evaluation:
    task: int
    step: int
    mode: Mode
    s: float
    h: float
    delay: float
    final: float
    passed: bool
    secant: bool = False


@dataclass
class Point:
    task: int
    steps: int
    s_fail: float
    h_fail: float
    s_pass: float
    h_pass: float


# ends that a task without widening can miss on: the outer end failed, or the inner end passed
MISSED_ENDS = ("outer", "inner")


@dataclass
class ContourRun:
    reference: float
    evaluations: list
    points: list
    anchor: tuple
    count: int
    waveforms: list
    starts: dict = None
    # task -> the end it missed on, for tasks without widening
    misses: dict = field(default_factory=dict)


def read_lines(lines, source, handlers):
    """Hand each protocol line to the handler of its tag and return the closing count.

    handlers maps a tag to (field count, function of the fields). A line of another tag or length, a
    handler that raises ValueError or IndexError, a second closing count or none at all fails."""
    count = None
    for line in lines:
        fields = line.split()
        try:
            if fields[0] == "DONE" and len(fields) == 2 and count is None:
                count = int(float(fields[1]))
            elif fields[0] in handlers and len(fields) == handlers[fields[0]][0]:
                handlers[fields[0]][1](fields)
            else:
                raise ValueError("unknown form")
        except (ValueError, IndexError) as error:
            raise NgspiceError(f"{source}: cannot read line {line!r} ({error})") from error
    if count is None:
        raise NgspiceError(f"{source}: no closing count")
    return count


def parse_contour(lines, source):
    evaluations, points, waveforms = [], [], []
    found = {}
    starts = {}
    misses = {}

    def evaluation(fields):
        task, step, mode = (int(float(x)) for x in fields[1:4])
        mode = Mode(mode)
        s = split_value(fields[4], fields[5])
        h = split_value(fields[6], fields[7])
        delay = split_value(fields[8], fields[9])
        passed = int(float(fields[11]))
        secant = int(float(fields[12]))
        if passed not in (0, 1) or secant not in (0, 1):
            raise ValueError("flag")
        evaluations.append(Evaluation(task, step, mode, s, h, delay, float(fields[10]), bool(passed), bool(secant)))

    def start(fields):
        task = int(float(fields[1]))
        if task in starts:
            raise ValueError("second start of a task")
        starts[task] = (split_value(fields[2], fields[3]), split_value(fields[4], fields[5]))

    def miss(fields):
        task = int(float(fields[1]))
        if fields[2] not in MISSED_ENDS:
            raise ValueError(f"no end named {fields[2]!r}")
        if task in misses:
            raise ValueError("second miss of a task")
        misses[task] = fields[2]

    def point(fields):
        values = [split_value(fields[i], fields[i + 1]) for i in (3, 5, 7, 9)]
        points.append(Point(int(float(fields[1])), int(float(fields[2])), *values))

    def waveform_point(fields):
        if not waveforms:
            raise ValueError("waveform point before its waveform")
        waveforms[-1][2].append((split_value(fields[1], fields[2]), float(fields[3])))

    handlers = {
        "EVAL": (13, evaluation),
        "TASK": (6, start),
        "POINT": (11, point),
        "MISS": (3, miss),
        "REF": (3, lambda f: found.update(reference=split_value(f[1], f[2]))),
        "ANCHOR": (5, lambda f: found.update(anchor=(split_value(f[1], f[2]), split_value(f[3], f[4])))),
        "PWL": (4, lambda f: waveforms.append((int(float(f[2])), int(float(f[3])) // 2, []))),
        "PWLPOINT": (4, waveform_point),
    }
    count = read_lines(lines, source, handlers)
    if "reference" not in found:
        raise NgspiceError(f"{source}: no reference delay")
    if count != len(evaluations):
        raise NgspiceError(f"{source}: {len(evaluations)} evaluations read, {count} made")
    for index, size, points_read in waveforms:
        if len(points_read) != size:
            raise NgspiceError(f"{source}: waveform {index} has {len(points_read)} of {size} points")
    return ContourRun(found["reference"], evaluations, points, found.get("anchor"), count, waveforms, starts,
                      misses)


CONTOUR_TAGS = ("EVAL", "POINT", "REF", "ANCHOR", "DONE", "PWL", "PWLPOINT", "TASK", "MISS")


# Contour deck values


def evaluation_limit(count, max_steps, max_expansions):
    """Most evaluations a deck of count tasks may make: the reference and the anchor, then for each
    task both ends, every widening and every step, with one spare."""
    return 2 + count * (2 + max_expansions + max_steps + 1)


@dataclass
class AnalyticDelay:
    """A delay in seconds as a control-language expression of s and h, negative where nothing is
    captured, and a condition that holds where the output ends on the captured rail, for running the
    deck's search without a transient."""
    expression: str
    level: str = "1"


def deck_values(kit, spec, cell, arc, tasks, s_ind=0.0, h_ind=0.0, analytic=None, netlist=None,
                first_reference=0.0):
    contour = spec["contour"]
    cellspec = spec["cells"][cell]
    corner = spec["corner"][arc.corner]
    ports = kit.present[cell]
    nets = []
    for port in ports:
        if port == cellspec["clock"]:
            nets.append("clk")
        elif port == arc.pin:
            nets.append("data")
        else:
            nets.append(port.lower())
    held = []
    for port in ports:
        if port in (cellspec["clock"], arc.pin, "VDD", "VSS") or port in cellspec["outputs"]:
            continue
        if port in cellspec["held"]:
            level = corner["vdd"] if cellspec["held"][port] else 0.0
        elif port in cellspec["data"]:
            level = 0.0 if arc.captured else corner["vdd"]
        else:
            raise ContourError(f"{cell}: pin {port} has no level in the spec")
        held.append(f"V_{port} {port.lower()} 0 {level}")
    _, template = kit.template("delay")
    load = template["index_2"][contour["load_index"] - 1] * kit.load_unit
    loads = [f"C_{port} {port.lower()} 0 {number(load)}" for port in cellspec["outputs"]]

    clock_ramp = ramps(kit, arc.related)
    data_ramp = ramps(kit, arc.constrained)
    relax = max(clock_ramp, data_ramp) + contour["relax_ns"] * 1e-9
    rising = cellspec["edge"] == "rising"
    if not rising:
        raise ContourError(f"{cell}: falling-edge cells are not built yet")
    # compose reads "a -b" as a difference, so every entry is set on its own line
    lines = []
    for name in ("kind", "s0", "h0", "ds", "dh", "lo", "hi", "known", "axis", "secant", "scale", "base", "widen"):
        lines.append(f"let t_{name} = vector({len(tasks) + 1})")
        lines += [f"let t_{name}[{index}] = {number(getattr(task, name))}" for index, task in enumerate(tasks)]
    for index, task in enumerate(tasks):
        if task.base >= index:
            raise ContourError(f"task {index} is counted from task {task.base}, which does not come before it")
    lines.append(f"let t_u = vector({len(tasks) + 1})")
    dry = Dry.TRANSIENT
    if isinstance(analytic, AnalyticDelay):
        dry = Dry.DELAY
    elif analytic:
        dry = Dry.CONDITION
    return {
        "CELL": cell,
        "CORNER": arc.corner,
        "CAPTURED": arc.captured,
        "MODELS": kit.model_library,
        "PROCESS": corner["process"],
        "NETLIST": netlist or kit.netlist,
        "TEMP": corner["temp"],
        "VDD": corner["vdd"],
        "HELD": "\n".join(held),
        "PORTS": " ".join(nets),
        "LOADS": "\n".join(loads),
        "OUTPUT": cellspec["measured"].lower(),
        "CLOCK_RAMP": number(clock_ramp),
        "DATA_RAMP": number(data_ramp),
        "CLOCK_FRACTION": crossing_fraction(kit, True),
        "DATA_FRACTION_1": crossing_fraction(kit, bool(arc.captured)),
        "DATA_FRACTION_2": crossing_fraction(kit, not arc.captured),
        "OUTPUT_THRESHOLD": number(corner["vdd"] * kit.header["output_threshold_pct_rise"] / 100.0),
        "RELAX": number(relax),
        "CLOCK_HIGH": number(contour["clock_high_ns"] * 1e-9),
        "CLOCK_LOW": number(contour["clock_low_ns"] * 1e-9),
        "PUSHOUT": spec["criterion"]["pushout_pct"] / 100.0,
        "SETTLE": contour["settle_delays"],
        "FINAL_LEVEL": spec["criterion"]["final_level_pct"] / 100.0,
        "TOLERANCE": number(contour["tolerance_ps"] * PS),
        "MAX_STEPS": contour["max_steps"],
        "MAX_EXPANSIONS": contour["max_expansions"],
        "MAX_EVALUATIONS": evaluation_limit(len(tasks), contour["max_steps"], contour["max_expansions"]),
        "STEP": number(contour["step_ps"] * PS),
        "ANCHOR_OFFSET": number(contour["anchor_offset_ps"] * PS),
        "STATES": state_lines(),
        "DRY": int(dry),
        "ANALYTIC": analytic if dry == Dry.CONDITION else "0",
        "ANALYTIC_DELAY": analytic.expression if dry == Dry.DELAY else "0",
        "ANALYTIC_LEVEL": analytic.level if dry == Dry.DELAY else "1",
        "SPLIT_CLAMP": number(contour["split_clamp"]),
        "SPLIT_CLOSE": number(contour["split_close"]),
        "FIRST_REFERENCE": number(first_reference),
        "S_IND": number(s_ind),
        "H_IND": number(h_ind),
        "NTASK": len(tasks),
        "TASKS": "\n".join(lines),
    }, relax
