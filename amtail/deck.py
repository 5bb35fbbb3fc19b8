# Deck rendering and parsing

import math
import re
from dataclasses import dataclass

from . import PACKAGE
from .errors import NgspiceError

DECKS = PACKAGE / "decks"
PS = 1e-12

# task kinds of the contour deck
FIXED = 0
SINGLE = 1
FROM_ANCHOR = 2

# axis marks of the contour deck
NO_AXIS = 0
SETUP_AXIS = 1
HOLD_AXIS = 2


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


def crossing_fraction(kit, rising, output=False):
    prefix = "output" if output else "input"
    if rising:
        return kit.header[f"{prefix}_threshold_pct_rise"] / 100.0
    return 1.0 - kit.header[f"{prefix}_threshold_pct_fall"] / 100.0


@dataclass
class Task:
    kind: int
    s0: float
    h0: float
    ds: float
    dh: float
    lo: float
    hi: float
    known: int = 0
    axis: int = NO_AXIS
    angle: float = float("nan")
    # 1 where the split may come from the push-out of the two ends, 0 for the midpoint only
    secant: int = 1
    # 1 where the bracket's middle is scaled by the ratio of this deck's reference delay to the carried one
    scale: int = 0
    # index of an earlier task of the same deck whose pass end the bracket is counted from, or -1
    base: int = -1
    # where the bracket came from: cold, chord, asymptote, chain, grid or corner
    source: str = "cold"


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
    mode: int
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


@dataclass
class ContourRun:
    reference: float
    evaluations: list
    points: list
    anchor: tuple
    count: int
    waveforms: list
    starts: dict = None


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

    def evaluation(fields):
        task, step, mode = (int(float(x)) for x in fields[1:4])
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
    return ContourRun(found["reference"], evaluations, points, found.get("anchor"), count, waveforms, starts)


CONTOUR_TAGS = ("EVAL", "POINT", "REF", "ANCHOR", "DONE", "PWL", "PWLPOINT", "TASK")
