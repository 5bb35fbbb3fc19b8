# Capture testbench

import math
from pathlib import Path

from . import deck as decks
from . import ngspice
from .deck import PS
from .errors import ContourError, NgspiceError, NotBracketed, NotConverged

TEMPLATE = "capture.sp"
TAGS = ("CAPTURE",)
FIELDS = ("crossed", "reached", "delay_ps", "before_v", "final_v", "setup_ps", "hold_ps", "clock_shift_ps")
SUPPLIES = {"VDD": "vdd", "VSS": "0"}
NS = 1e-9

# Merge PWL corners closer than this, so that the times still strictly increase once written with
# twelve digits. A merged corner moves the waveform by less than a femtosecond, near a rail only.
MIN_GAP_S = 1e-15

# Keep the largest internal step this fraction below the step. Breakpoints an exact multiple of half a
# step apart, as the relaxed skews of a reference give, otherwise end the transient with "timestep too
# small" (5 of 12 such decks at 1 ps, none at 0.999 ps).
MAX_STEP_SHORTFALL = 1e-3

# The deck echoes six significant digits, so a measured skew is compared with this slack.
SKEW_SLACK_PS = 0.01

# outcomes of one transient
IN_TIME = "in time"
LATE = "late"
OFF_RAIL = "off rail"
MISSED = "missed"


def flop(spec, arc):
    cellspec = spec["cells"].get(arc.cell)
    if cellspec is None:
        raise ContourError(f"{arc.cell}: no cells entry in the spec")
    if cellspec.get("kind") != "flop":
        raise ContourError(f"{arc.cell}: the capture testbench takes flip-flops only, not {cellspec.get('kind')!r}")
    if cellspec["edge"] != "rising":
        raise ContourError(f"{arc.cell}: the capture testbench takes rising-edge flip-flops only")
    if arc.pin not in cellspec["data"]:
        raise ContourError(f"{arc.cell}: {arc.pin} is not a data pin")
    if arc.captured not in (0, 1):
        raise ContourError(f"{arc.name}: captured value must be 0 or 1")
    if cellspec["functions"].get(cellspec["measured"]) != cellspec["state"][0]:
        raise ContourError(f"{arc.cell}: {cellspec['measured']} does not follow the stored state")
    return cellspec


def pulse(first_s, second_s, ramp_s, first_fraction, second_fraction):
    """Corners of the data pulse as (time, swing) with swing 0 at the base and 1 at the peak.

    The first line crosses first_fraction of its ramp at first_s and the second line crosses
    second_fraction of its ramp at second_s. The pulse is the lower envelope of both, clipped."""
    rise_start = first_s - first_fraction * ramp_s
    rise_end = rise_start + ramp_s
    fall_start = second_s - second_fraction * ramp_s
    fall_end = fall_start + ramp_s

    # meet the two lines
    apex_s = (rise_start + fall_end) / 2
    apex = (apex_s - rise_start) / ramp_s

    # keep a plateau, a triangle or nothing
    if fall_start - rise_end >= MIN_GAP_S:
        return [(rise_start, 0.0), (rise_end, 1.0), (fall_start, 1.0), (fall_end, 0.0)]
    if min(apex, 1.0) * ramp_s >= MIN_GAP_S:
        return [(rise_start, 0.0), (apex_s, min(apex, 1.0)), (fall_end, 0.0)]
    return []


def pwl(points, source):
    """PWL text of (time, volts) points, refused unless the written times strictly increase."""
    words = []
    last = -math.inf
    for time, volts in points:
        written = decks.number(time)
        if not float(written) > last:
            raise ContourError(f"{source}: PWL time {written} does not follow {last}")
        last = float(written)
        words += [written, decks.number(volts)]
    return " ".join(words)


def level(kit, rising, output=False):
    """Crossing level of an edge as a fraction of vdd."""
    prefix = "output" if output else "input"
    return kit.header[f"{prefix}_threshold_pct_{'rise' if rising else 'fall'}"] / 100.0


def plan(kit, spec, arc, setup_s, hold_s, settle_s):
    """Times and levels of one transient at the given skews, in seconds and volts."""
    cellspec = flop(spec, arc)
    if arc.corner not in spec["corner"]:
        raise ContourError(f"{arc.name}: no corner {arc.corner} in the spec")
    contour = spec["contour"]
    vdd = spec["corner"][arc.corner]["vdd"]
    clock_ramp = decks.ramps(kit, arc.related)
    data_ramp = decks.ramps(kit, arc.constrained)
    rising = arc.captured == 1
    clock_fraction = decks.crossing_fraction(kit, True)
    first_fraction = decks.crossing_fraction(kit, rising)
    second_fraction = decks.crossing_fraction(kit, not rising)
    bench = spec["testbench"]
    high = bench["clock_high_ns"] * NS
    low = bench["clock_low_ns"] * NS
    period = 2 * clock_ramp + high + low

    # place the preparatory cycles
    clock = [(0.0, 0.0)]
    for cycle in range(bench["cycles"]):
        rise = low + cycle * period
        clock += [(rise, 0.0), (rise + clock_ramp, vdd), (rise + clock_ramp + high, vdd),
                  (rise + 2 * clock_ramp + high, 0.0)]
    prepare_end = bench["cycles"] * period

    # Delay the measured edge when the setup skew is long, so that the data's first ramp starts
    # no earlier than the end of the last preparatory cycle.
    lead = setup_s + first_fraction * data_ramp - clock_fraction * clock_ramp
    clock_start = prepare_end + max(low, lead)
    clock_at = clock_start + clock_fraction * clock_ramp

    # place the data pulse and the window
    corners = pulse(clock_at - setup_s, clock_at + hold_s, data_ramp, first_fraction, second_fraction)
    data_end = (clock_at + hold_s) + (1 - second_fraction) * data_ramp
    window_end = max(clock_start + clock_ramp, data_end) + contour["settle_delays"] * settle_s

    # Stop between two points of the half-step grid, because a stop time on that grid can end
    # the run with "timestep too small".
    step = bench["step_ps"] * PS
    half = step / 2
    stop = (math.floor(window_end / half) + 1.5) * half

    base = 0.0 if rising else vdd
    peak = vdd - base
    clock += [(clock_start, 0.0), (clock_start + clock_ramp, vdd), (stop, vdd)]
    data = [(0.0, base)] + [(time, base + swing * (peak - base)) for time, swing in corners] + [(stop, base)]

    first_level = level(kit, rising) * vdd
    second_level = level(kit, not rising) * vdd
    return {
        "cell": cellspec, "vdd": vdd, "rising": rising, "step": step, "stop": stop,
        "clock": clock, "data": data, "clock_start": clock_start, "clock_at": clock_at,
        "window_end": window_end, "clock_level": level(kit, True) * vdd,
        "first_level": first_level, "second_level": second_level,
        "data_reach": max(first_level, second_level) if rising else min(first_level, second_level),
        "output_level": level(kit, rising, output=True) * vdd,
    }


def text(kit, spec, arc, setup_s, hold_s, settle_s):
    """The deck of one evaluation and its plan."""
    timing = plan(kit, spec, arc, setup_s, hold_s, settle_s)
    cellspec = timing["cell"]
    corner = spec["corner"][arc.corner]
    vdd = timing["vdd"]
    source = f"{TEMPLATE} for {arc.name}"
    if arc.cell not in kit.present:
        raise ContourError(f"{arc.cell}: not in the kit")
    if kit.corner != corner:
        raise ContourError(f"{arc.name}: the kit was loaded for another corner than {arc.corner}")

    # name a node for every port
    nodes = {}
    held = []
    for pin in kit.present[arc.cell]:
        node = pin.lower()
        if pin in SUPPLIES:
            node = SUPPLIES[pin]
        elif pin in cellspec["held"]:
            held.append(f"vheld_{node} {node} 0 dc {decks.number(vdd if cellspec['held'][pin] else 0.0)}")
        elif pin in cellspec["data"] and pin != arc.pin:
            held.append(f"vheld_{node} {node} 0 dc {decks.number(0.0 if arc.captured else vdd)}")
        elif pin not in cellspec["outputs"] and pin not in (cellspec["clock"], arc.pin):
            raise ContourError(f"{arc.cell}: port {pin} is neither driven, held, loaded nor a supply")
        nodes[pin] = node

    # load every output
    _, template = kit.template("delay")
    load = template["index_2"][spec["contour"]["load_index"] - 1] * kit.load_unit
    loads = [f"cload_{nodes[pin]} {nodes[pin]} 0 {decks.number(load)}" for pin in cellspec["outputs"]]

    sign = 1 if timing["rising"] else -1
    values = {
        "MODEL_LIBRARY": kit.model_library,
        "PROCESS": corner["process"],
        "NETLIST": kit.netlist,
        "TEMP": decks.number(corner["temp"]),
        "VDD": decks.number(vdd),
        "PORTS": " ".join(nodes[pin] for pin in kit.present[arc.cell]),
        "CELL": arc.cell,
        "LOADS": "\n".join(loads),
        "HELD": "\n".join(held),
        "CLOCK_NODE": nodes[cellspec["clock"]],
        "DATA_NODE": nodes[arc.pin],
        "OUTPUT_NODE": nodes[cellspec["measured"]],
        "CLOCK_PWL": pwl(timing["clock"], source),
        "DATA_PWL": pwl(timing["data"], source),
        "STEP": decks.number(timing["step"]),
        "MAX_STEP": decks.number(timing["step"] * (1 - MAX_STEP_SHORTFALL)),
        "STOP": decks.number(timing["stop"]),
        "CLOCK_LEVEL": decks.number(timing["clock_level"]),
        "CLOCK_RISE": spec["testbench"]["cycles"] + 1,
        "CLOCK_START": decks.number(timing["clock_start"]),
        "CLOCK_AT": decks.number(timing["clock_at"]),
        "WINDOW_END": decks.number(timing["window_end"]),
        "PEAK": "max" if timing["rising"] else "min",
        "SIGN": sign,
        "TOWARD": "rise" if timing["rising"] else "fall",
        "AWAY": "fall" if timing["rising"] else "rise",
        "OUTPUT_LEVEL": decks.number(timing["output_level"]),
        "FIRST_LEVEL": decks.number(timing["first_level"]),
        "SECOND_LEVEL": decks.number(timing["second_level"]),
        "DATA_REACH": decks.number(timing["data_reach"]),
    }
    return decks.render(TEMPLATE, values), timing


def parse(lines, source):
    """The one CAPTURE line of a run, with every field a finite number and each flag 0 or 1."""
    if len(lines) != 1:
        raise NgspiceError(f"{source}: expected one CAPTURE line, found {len(lines)}")
    fields = lines[0].split()
    if fields[0] != "CAPTURE" or len(fields) != len(FIELDS) + 1:
        raise NgspiceError(f"{source}: cannot read line {lines[0]!r}")
    try:
        values = [float(field) for field in fields[1:]]
    except ValueError as error:
        raise NgspiceError(f"{source}: cannot read line {lines[0]!r} ({error})") from error
    result = dict(zip(FIELDS, values))
    if not all(math.isfinite(value) for value in values) or {result["crossed"], result["reached"]} - {0.0, 1.0}:
        raise NgspiceError(f"{source}: cannot read line {lines[0]!r}")
    result["crossed"] = bool(result["crossed"])
    result["reached"] = bool(result["reached"])
    return result


def slack(value_ps):
    return SKEW_SLACK_PS + 1e-5 * abs(value_ps)


def limit_ps(spec, reference_ps):
    return (1 + spec["criterion"]["pushout_pct"] / 100.0) * reference_ps


def evaluate(kit, spec, arc, setup_s, hold_s, reference_s, folder, cache=None):
    """One transient at the given skews, judged against the reference delay.

    reference_s is None for the reference run itself, whose window is sized from relax_ns."""
    contour = spec["contour"]
    settle_s = contour["relax_ns"] * NS if reference_s is None else reference_s
    deck, timing = text(kit, spec, arc, setup_s, hold_s, settle_s)
    measured, key, reused = ngspice.run(deck, folder, kit.spiceinit, TAGS, kit.loaded_files(), kit.digests(),
                                        cache, parse)
    source = str(ngspice.output_path(folder, key, cache, reused))

    # check the deck against its plan
    setup_ps = setup_s / PS
    hold_ps = hold_s / PS
    if abs(measured["clock_shift_ps"]) > SKEW_SLACK_PS:
        raise ContourError(f"{source}: clock edge measured {measured['clock_shift_ps']} ps off its plan")
    if measured["reached"] and (abs(measured["setup_ps"] - setup_ps) > slack(setup_ps)
                                or abs(measured["hold_ps"] - hold_ps) > slack(hold_ps)):
        raise ContourError(f"{source}: skews measured {measured['setup_ps']} and {measured['hold_ps']} ps "
                           f"for {setup_ps:.4f} and {hold_ps:.4f} ps written")

    # check the preparatory capture
    vdd = timing["vdd"]
    fraction = spec["criterion"]["final_level_pct"] / 100.0
    opposite = 0.0 if arc.captured else vdd
    if abs(measured["before_v"] - opposite) > fraction * vdd:
        raise ContourError(f"{source}: the preparatory cycles left the output at {measured['before_v']} V, "
                           f"not at {opposite} V")

    # judge the capture
    rail = vdd - opposite
    if not measured["crossed"]:
        outcome = MISSED
    elif abs(measured["final_v"] - rail) > fraction * vdd:
        outcome = OFF_RAIL
    elif reference_s is not None and measured["delay_ps"] > limit_ps(spec, reference_s / PS):
        outcome = LATE
    else:
        outcome = IN_TIME
    return {
        "s_ps": setup_ps,
        "h_ps": hold_ps,
        "delay_ps": measured["delay_ps"] if measured["crossed"] else None,
        "final_v": measured["final_v"],
        "outcome": outcome,
        "passed": outcome == IN_TIME,
        "cached": reused,
    }


def tolerance(spec):
    return spec["verify"]["spread_tolerance_ps"] * PS


def falsi(fail, passed, weights, reference_ps, limit):
    """Where the line through both ends' reciprocal push-out meets the limit, or None where an end does
    not allow it.

    Near the contour the push-out beyond the reference falls roughly as the inverse of the distance from a
    pole in the skew, so its reciprocal is close to linear. The fail end must have captured late and the
    pass end later than the reference."""
    (fail_s, fail_run), (pass_s, pass_run) = fail, passed
    if fail_run["outcome"] != LATE or pass_run["outcome"] != IN_TIME or not pass_run["delay_ps"] > reference_ps:
        return None

    def distance(run):
        return 1 / (limit - reference_ps) - 1 / (run["delay_ps"] - reference_ps)

    # the fail end lies above zero and the pass end at or below it
    fail_value = distance(fail_run) * weights[0]
    pass_value = distance(pass_run) * weights[1]
    return (fail_s * pass_value - pass_s * fail_value) / (pass_value - fail_value)


def split(fail, passed, weights, reference_ps, limit, spec):
    """The next trial inside a bracket, and whether it came from the push-out or is the midpoint."""
    contour = spec["contour"]
    fail_s, pass_s = fail[0], passed[0]
    trial = falsi(fail, passed, weights, reference_ps, limit)
    if trial is None:
        return (fail_s + pass_s) / 2, False

    # keep the trial inside the bracket
    clamp = min(contour["split_clamp"] * tolerance(spec), (pass_s - fail_s) / 2)
    trial = min(max(trial, fail_s + clamp), pass_s - clamp)

    # A trial close to the pass end moves in to where a failure closes the bracket. Near the fail end it
    # stays at the clamp, because a pass there would be returned beyond the crossing.
    close = contour["split_close"] * tolerance(spec)
    if pass_s - trial < close and trial - fail_s > close:
        trial = pass_s - close
    return trial, True


def narrow(judge, start_s, reference_ps, spec, label):
    """Fail end and pass end, each a (skew, run) pair, of a bracket around start_s no wider than the
    tolerance. The pass end is the larger skew, and judge(skew) simulates one transient."""
    contour = spec["contour"]
    half = spec["testbench"]["bracket_ps"] * PS
    limit = limit_ps(spec, reference_ps)

    # simulate both ends
    low = (start_s - half, judge(start_s - half))
    high = (start_s + half, judge(start_s + half))

    # widen where the ends do not straddle the crossing
    widenings = 0
    while low[1]["passed"] or not high[1]["passed"]:
        if low[1]["passed"] and not high[1]["passed"]:
            raise ContourError(f"{label}: passes at {low[0] / PS:g} ps and fails at {high[0] / PS:g} ps above it")
        if widenings == contour["max_expansions"]:
            side = "failing" if low[1]["passed"] else "passing"
            raise NotBracketed(f"{label}: no {side} skew in [{low[0] / PS:g}, {high[0] / PS:g}] ps after "
                               f"{widenings} widenings")
        width = high[0] - low[0]
        if low[1]["passed"]:
            high = low
            low = (high[0] - 2 * width, judge(high[0] - 2 * width))
            direction = "inwards"
        else:
            low = high
            high = (low[0] + 2 * width, judge(low[0] + 2 * width))
            direction = "outwards"
        widenings += 1
        print(f"{label}: widened {direction} to [{low[0] / PS:g}, {high[0] / PS:g}] ps", flush=True)

    # Close in on the crossing. The Illinois correction halves the weight of an end kept twice in a row.
    weights = [1.0, 1.0]
    moved = None
    steps = 0
    interpolated = 0
    while high[0] - low[0] > tolerance(spec) * (1 + 1e-9):
        if steps == contour["max_steps"]:
            raise NotConverged(f"{label}: bracket [{low[0] / PS:g}, {high[0] / PS:g}] ps is still wider than "
                               f"{tolerance(spec) / PS:g} ps after {steps} steps")
        trial, interpolating = split(low, high, weights, reference_ps, limit, spec)
        run = judge(trial)
        if run["passed"]:
            high = (trial, run)
            weights = [weights[0] / 2 if moved == "pass" else weights[0], 1.0]
            moved = "pass"
        else:
            low = (trial, run)
            weights = [1.0, weights[1] / 2 if moved == "fail" else weights[1]]
            moved = "fail"
        steps += 1
        interpolated += interpolating
    return {"fail": low, "pass": high, "widenings": widenings, "steps": steps, "interpolated": interpolated}


def search(kit, spec, arc, varied, fixed_s, start_s, folder, cache=None):
    flop(spec, arc)
    folder = Path(folder)
    other = "setup" if varied == "hold" else "hold"
    label = f"{arc.name} {varied} at {other} {fixed_s / PS:g} ps"
    evaluations = []
    cached = 0

    def run(setup_s, hold_s, reference_s):
        nonlocal cached
        result = evaluate(kit, spec, arc, setup_s, hold_s, reference_s, folder / f"eval{len(evaluations)}", cache)
        cached += result.pop("cached", False)
        evaluations.append(result)
        return result

    # run the reference with both skews relaxed
    relaxed = max(decks.ramps(kit, arc.related), decks.ramps(kit, arc.constrained)) + spec["contour"]["relax_ns"] * NS
    reference = run(relaxed, relaxed, None)
    if not reference["passed"]:
        raise ContourError(f"{label}: the reference at {relaxed / PS:g} ps setup and hold did not capture "
                           f"({folder / 'eval0'})")
    reference_s = reference["delay_ps"] * PS
    print(f"{label}: reference delay {reference['delay_ps']:.3f} ps", flush=True)

    def judge(skew_s):
        if varied == "hold":
            return run(fixed_s, skew_s, reference_s)
        return run(skew_s, fixed_s, reference_s)

    found = narrow(judge, start_s, reference["delay_ps"], spec, label)
    fail_s, pass_s = found["fail"][0], found["pass"][0]
    print(f"{label}: needs {pass_s / PS:.3f} ps, fails at {fail_s / PS:.3f} ps, {len(evaluations)} runs "
          f"({cached} from the cache, {found['interpolated']} of {found['steps']} splits from the push-out)",
          flush=True)
    return {
        "varied": varied,
        "fixed_ps": fixed_s / PS,
        "fail_ps": fail_s / PS,
        "pass_ps": pass_s / PS,
        "reference_ps": reference["delay_ps"],
        "step_ps": spec["testbench"]["step_ps"],
        "widenings": found["widenings"],
        "steps": found["steps"],
        "runs": len(evaluations),
        "evaluations": evaluations,
    }


def hold_at_setup(kit, spec, arc, setup_s, start_s, folder, cache=None):
    """Hold skew needed at a fixed setup skew, searched from bracket_ps either side of start_s in seconds."""
    return search(kit, spec, arc, "hold", setup_s, start_s, folder, cache)


def setup_at_hold(kit, spec, arc, hold_s, start_s, folder, cache=None):
    """Setup skew needed at a fixed hold skew, searched from bracket_ps either side of start_s in seconds."""
    return search(kit, spec, arc, "setup", hold_s, start_s, folder, cache)
