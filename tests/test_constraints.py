# OpenSTA reading of setup and hold

from pathlib import Path

import pytest

from amtail import constraints, libread, tables, tools
from amtail.errors import LibertyError
from amtail.tools import FlowError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
FLOP = CASES / "paths_flop.lib"
WARN = CASES / "paths_warn.lib"
OWN = ROOT / "build/ci/lib/tt/amtail_tt.lib"

# tables of paths_flop.lib, rows by constrained and columns by related transition
AXIS = (0.1, 0.5)
SETUP_RISE = ((0.100, 0.060), (0.180, 0.120))
SETUP_FALL = ((0.140, 0.090), (0.260, 0.200))
HOLD_RISE = ((-0.020, 0.030), (-0.070, -0.010))
HOLD_FALL = ((0.040, 0.080), (-0.050, 0.010))


def hand_point(constrained, related, captured):
    setup = SETUP_RISE if captured else SETUP_FALL
    hold = HOLD_FALL if captured else HOLD_RISE
    return {
        "constrained_ns": constrained,
        "related_ns": related,
        "captured": captured,
        "setup_ps": 1000 * tables.bilinear(AXIS, AXIS, setup, constrained, related),
        "hold_ps": 1000 * tables.bilinear(AXIS, AXIS, hold, constrained, related),
    }


def bounds(spec):
    return spec["verify"]["interp_pct"], spec["verify"]["interp_ps"]


def own_liberty():
    if not OWN.is_file():
        pytest.fail(f"{OWN} is missing; write the Liberty first")
    return OWN


# constraint rule

def test_constraint_rule_both_ways(spec):
    pct, floor = bounds(spec)
    print(f"checking the {pct:g}% or {floor:g} ps constraint rule of the spec")
    assert (pct, floor) == (5.0, 2.0), "the cases below sit just inside and just past 5% or 2 ps"
    assert tables.within(100.0, 104.9, pct, floor)
    assert not tables.within(100.0, 105.1, pct, floor)
    assert tables.within(-100.0, -95.1, pct, floor)
    assert not tables.within(-100.0, -94.9, pct, floor)
    assert tables.within(10.0, 11.9, pct, floor)
    assert not tables.within(10.0, 12.1, pct, floor)
    assert tables.within(0.0, -1.9, pct, floor)
    assert not tables.within(0.0, -2.1, pct, floor)
    assert tables.bound(-100.0, pct, floor) == pytest.approx(5.0)
    assert tables.bound(0.0, pct, floor) == pytest.approx(2.0)


def test_missing_library_check_is_an_error():
    print("a report without its hold section must not be read")
    lines = ["AMTAIL_POINT 0 setup", "Path Type: max", "  -0.100000   99.900000   library setup time", "AMTAIL_END"]
    with pytest.raises(FlowError):
        constraints.read_library_checks(lines, 1, "report")


# OpenSTA reading a Liberty

@pytest.mark.flow
def test_check_read_accepts_the_hand_library(tmp_path):
    print("OpenSTA reads the hand-made library")
    tools.check_read(FLOP, tmp_path)


@pytest.mark.flow
def test_check_read_fails_on_a_warning(tmp_path):
    print("OpenSTA warns about a short table row")
    with pytest.raises(FlowError, match="Warning"):
        tools.check_read(WARN, tmp_path)


def test_check_read_fails_on_a_missing_file(tmp_path):
    print("a missing Liberty must fail")
    with pytest.raises(LibertyError):
        tools.check_read(tmp_path / "absent.lib", tmp_path)


@pytest.mark.flow
def test_sta_constraints_on_and_off_the_grid(tmp_path, spec):
    print("OpenSTA's setup and hold against hand interpolation")
    pct, floor = bounds(spec)
    points = [
        hand_point(0.1, 0.1, 1),
        hand_point(0.5, 0.1, 0),
        hand_point(0.3, 0.2, 1),
        hand_point(0.2, 0.4, 0),
    ]
    assert points[2]["setup_ps"] == pytest.approx(127.5)
    assert points[2]["hold_ps"] == pytest.approx(7.5)
    rows = constraints.sta_constraints(FLOP, "test_dff", points, tmp_path / "exact", pct, floor)
    for row in rows:
        print(f"  {row['constrained_ns']} {row['related_ns']} captured {row['captured']}: "
              f"setup {row['sta_setup_ps']:.3f} ps, hold {row['sta_hold_ps']:.3f} ps")
        assert row["sta_setup_ps"] == pytest.approx(row["setup_ps"], abs=0.01)
        assert row["sta_hold_ps"] == pytest.approx(row["hold_ps"], abs=0.01)
        assert row["setup_bound_ps"] == pytest.approx(tables.bound(row["setup_ps"], pct, floor))
        assert row["hold_bound_ps"] == pytest.approx(tables.bound(row["hold_ps"], pct, floor))
        assert row["pass"]


@pytest.mark.flow
@pytest.mark.parametrize("fault", ["doubled", "negated", "swapped edge", "swapped axes"])
def test_sta_constraints_catch_a_wrong_table(tmp_path, spec, fault):
    print(f"a {fault} table must fail the constraint gate")
    points = []
    for constrained, related, captured in ((0.3, 0.2, 1), (0.2, 0.4, 0)):
        point = hand_point(constrained, related, captured)
        if fault == "doubled":
            point["setup_ps"] *= 2
            point["hold_ps"] *= 2
        elif fault == "negated":
            point["setup_ps"] *= -1
            point["hold_ps"] *= -1
        elif fault == "swapped edge":
            other = hand_point(constrained, related, 1 - captured)
            point["setup_ps"], point["hold_ps"] = other["setup_ps"], other["hold_ps"]
        else:
            other = hand_point(related, constrained, captured)
            point["setup_ps"], point["hold_ps"] = other["setup_ps"], other["hold_ps"]
        points.append(point)
    rows = constraints.sta_constraints(FLOP, "test_dff", points, tmp_path, *bounds(spec))
    assert not any(row["pass"] for row in rows)


# the project's own Liberty

@pytest.mark.flow
def test_sta_reads_the_written_tables(tmp_path, spec):
    liberty = own_liberty()
    print(f"OpenSTA's setup and hold against the table text of {liberty}")
    cell = libread.read(liberty).one("cell", "sg13g2_dfrbp_1")
    checks = {}
    for timing in cell.one("pin", "D").find("timing"):
        kind = timing.attributes["timing_type"].strip('"')
        for table in ("rise_constraint", "fall_constraint"):
            checks[(kind, table)] = libread.table(timing.one(table))
    index_1, index_2, _ = checks[("setup_rising", "rise_constraint")]
    points = []
    for row, constrained in ((0, index_1[0]), (len(index_1) - 1, index_1[-1])):
        for column, related in ((0, index_2[0]), (len(index_2) - 1, index_2[-1])):
            for captured in (0, 1):
                setup = "rise_constraint" if captured else "fall_constraint"
                hold = "fall_constraint" if captured else "rise_constraint"
                points.append({
                    "constrained_ns": constrained,
                    "related_ns": related,
                    "captured": captured,
                    "setup_ps": 1000 * checks[("setup_rising", setup)][2][row][column],
                    "hold_ps": 1000 * checks[("hold_rising", hold)][2][row][column],
                })
    rows = constraints.sta_constraints(liberty, "sg13g2_dfrbp_1", points, tmp_path, *bounds(spec))
    for row in rows:
        assert abs(row["setup_error_ps"]) < 0.01
        assert abs(row["hold_error_ps"]) < 0.01
