# Own checks and the Liberty writer

import math
from pathlib import Path

import pytest

from amtail import geometry
from amtail import knee
from amtail import spec as specs
from amtail import gates
from amtail import libread
from amtail import liberty
from amtail import measure
from amtail import report
from amtail import tables
from amtail import verify
from amtail.contour import Arc, Contour
from amtail.deck import PS, Evaluation, Mode
from amtail.errors import AmtailError, ContourError, GateError, LibertyError, SpecError
from amtail.tables import bilinear

ROOT = Path(__file__).resolve().parent.parent


def test_printed_figure_and_limit_compare_as_the_values_do():
    assert gates.shown(2.0, 2.0) == ("2.000", "2")
    assert gates.shown(2.0004, 2.0) == ("2.0004", "2")
    assert gates.shown(-0.01, 0.0) == ("-0.010", "0")
    assert gates.shown(9.53, 0.05 * 190.47) == ("9.530", "9.5235")
    line = gates.Gate("g", 2.0004, 2.0, "ps", False).line()
    assert line.startswith("MISS  g: 2.0004 ps (limit 2 ps)")
    line = gates.Gate("g", 2.0, 2.0, "ps", False, beyond=True).line()
    assert line.startswith("MISS  g: more than 2.000 ps (limit 2 ps)")


def decided_by_print(gate, at_least=False):
    """The printed figure and limit alone must give the verdict. A figure printed as "more than" decides
    only a miss, and only from the limit up."""
    print(gate.line())
    if gate.beyond:
        assert not at_least and gate.figure >= gate.limit and not gate.passed
        return gate
    assert gate.passed == (gate.figure >= gate.limit if at_least else gate.figure <= gate.limit)
    return gate


def test_kit_error_divides_by_size():
    assert verify.kit_error(-400.0, -414.72, 20.0) * 100 == pytest.approx(3.549, abs=0.01)
    assert verify.kit_error(5.0, 10.0, 20.0) * 100 == pytest.approx(25.0)
    assert verify.kit_error(10.0, 5.0, 20.0) * 100 == pytest.approx(25.0)


def test_worst_and_median_in_both_orders():
    assert verify.worst([0.5, 1.9]) == verify.worst([1.9, 0.5]) == 1.9
    assert verify.median([0.1, 0.3, 0.2]) == verify.median([0.3, 0.2, 0.1]) == pytest.approx(0.2)
    with pytest.raises(GateError, match="no value to judge"):
        verify.worst([])
    with pytest.raises(GateError, match="no value for a median"):
        verify.median([])

    # a NaN after the first value would be dropped by max, and before it would be taken
    for values in ([0.3, math.nan], [math.nan, 0.3], [0.3, math.inf], [0.3, "0.5"], [0.3, None], [True]):
        with pytest.raises(GateError, match="not a finite number"):
            verify.worst(values)
        with pytest.raises(GateError, match="not a finite number"):
            verify.median(values)


def verification_rows(errors):
    """Rows of verification rays at 0, 10, 20 degrees and on, an end name for a ray that missed."""
    rows = []
    for k, error in enumerate(errors):
        row = {"angle": 10.0 * k, "s_ps": 0.0, "h_ps": 0.0, "error_ps": error}
        if error in ("outer", "inner"):
            row.update(error_ps=None, miss=error)
        rows.append(row)
    return rows


def grid_entry(errors, trials=True):
    rows = verification_rows(errors)
    written = [{"trial": t, "passed": trials} for t in ("pair", "setup", "hold")]
    return {"grid": [{"contour": {"arc": "a"}, "verification": rows, "written_trials": written}]}


def test_contour_gate_limit(spec):
    limit = spec["verify"]["contour_ps"]
    gate = decided_by_print(gates.contour_gate("c", grid_entry([0.3, limit]), spec)[0])
    assert gate.passed and gate.figure == limit and gate.limit == limit
    for errors in ([limit + 0.001, 0.3], [0.3, limit + 0.001]):
        gate = decided_by_print(gates.contour_gate("c", grid_entry(errors), spec)[0])
        assert not gate.passed and gate.figure == pytest.approx(limit + 0.001)
    with pytest.raises(GateError, match="no contour has verification rays"):
        gates.contour_gate("c", {"grid": []}, spec)

    # a garbled error fails in either place
    for errors in ([0.3, math.nan], [math.nan, 0.3], [0.3, None]):
        with pytest.raises(GateError, match="error_ps"):
            gates.contour_gate("c", grid_entry(errors), spec)


def test_contour_gate_misses_on_a_ray_that_missed_its_bracket(spec):
    limit = spec["verify"]["contour_ps"]
    for errors in ([0.3, "outer"], ["outer", 0.3], [limit + 0.5, "inner"], ["inner", limit + 0.5]):
        gate = decided_by_print(gates.contour_gate("c", grid_entry(errors), spec)[0])
        assert gate.beyond and gate.figure == limit and not gate.passed
        assert "MISS  contour a: more than 2.000 ps (limit 2 ps)" in gate.line()
        missed = 10 * errors.index("outer" if "outer" in errors else "inner")
        assert f"1 of 2 unseen rays missed their bracket: {missed} (" in gate.detail
        assert f"worst measured error is {max(e for e in errors if not isinstance(e, str)):.3f} ps" in gate.detail

    # every ray missed
    gate = decided_by_print(gates.contour_gate("c", grid_entry(["inner", "outer"]), spec)[0])
    assert "2 of 2 unseen rays missed their bracket: 0 (inner end), 10 (outer end)" in gate.detail

    # a contour of its own per gate, and a ray that missed marks only its own
    entry = grid_entry([0.3])
    entry["grid"].append({"contour": {"arc": "b"}, "verification": verification_rows([0.2, "outer"])})
    first, second = gates.contour_gate("c", entry, spec)
    assert (first.passed, first.beyond, second.passed, second.beyond) == (True, False, False, True)


@pytest.mark.parametrize("change", [{"miss": "sideways"}, {"miss": "outer", "error_ps": 0.5}, {"miss": None},
                                    {"miss": "inner", "error_ps": math.nan}, "no error"])
def test_contour_gate_refuses_a_garbled_miss(spec, change):
    entry = grid_entry([0.3, "outer"])
    row = entry["grid"][0]["verification"][1]
    if change == "no error":
        del row["error_ps"]
    else:
        row.update(change)
    with pytest.raises(GateError, match="verification row at 10.0 degrees has the miss"):
        gates.contour_gate("c", entry, spec)


@pytest.mark.parametrize("row, where, reason", [
    ({"angle": 10.0, "s_ps": 1.0, "h_ps": 2.0, "error_ps": 0.4}, None, None),
    ({"angle": 10.0, "s_ps": 1.0, "h_ps": 2.0, "error_ps": None, "miss": "outer"}, None, None),
    ({"angle": 10.0, "s_ps": 1.0, "h_ps": 2.0, "error_ps": None, "miss": "inner"}, None, None),
    ({"angle": 10.0, "s_ps": 1.0, "h_ps": 2.0, "error_ps": None}, "error_ps", "expected a number, found null"),
    ({"angle": 10.0, "s_ps": 1.0, "h_ps": 2.0, "error_ps": 0.4, "miss": "outer"}, "error_ps", "expected null"),
    ({"angle": 10.0, "s_ps": 1.0, "h_ps": 2.0, "error_ps": None, "miss": "side"}, "miss",
     'expected "outer" or "inner", found str'),
    ({"angle": 10.0, "s_ps": 1.0, "h_ps": 2.0, "error_ps": None, "miss": None}, "miss", 'expected "outer"'),
    ({"angle": 10.0, "s_ps": 1.0, "error_ps": None, "miss": "outer"}, "h_ps", "missing"),
    ({"angle": 10.0, "s_ps": 1.0, "h_ps": 2.0, "miss": "outer"}, "error_ps", "missing"),
    ({"angle": 10.0, "s_ps": 1.0, "h_ps": 2.0, "error_ps": None, "miss": "outer", "note": ""}, "note",
     "unknown key")])
def test_contour_file_takes_a_miss_row_and_refuses_a_garbled_one(row, where, reason):
    from amtail import schema

    point = {"captured": 1, "i": 0, "j": 0, "constrained": 0.0186, "related": 0.0186, "contour": None,
             "verification": [{"angle": 5.0, "s_ps": 1.0, "h_ps": 2.0, "error_ps": 0.1}, row], "written_trials": []}
    found = schema.problem(point, schema.GRID_POINT, "D.grid[0]")
    print(row, found)
    if where is None:
        assert found is None
    else:
        assert found[0] == f"D.grid[0].verification[1].{where}" and found[1].startswith(reason)


def test_gates_file_records_a_figure_given_as_more_than(spec):
    from amtail import schema

    gate = gates.contour_gate("c", grid_entry([0.3, "outer"]), spec)[0]
    shape = schema.GATES_FILE.keys["gates"]
    assert schema.problem([gate.__dict__], shape, "gates") is None
    assert gate.__dict__["beyond"] is True
    for change, reason in ((("beyond", "yes"), "expected true or false"), (("beyond", None), "expected true")):
        assert schema.problem([dict(gate.__dict__, **dict([change]))], shape, "gates")[1].startswith(reason)
    missing = dict(gate.__dict__)
    del missing["beyond"]
    assert schema.problem([missing], shape, "gates") == ("gates[0].beyond", "missing")


def test_written_gate():
    gate = decided_by_print(gates.written_gate("c", grid_entry([0.1])))
    assert gate.passed and gate.figure == 0 and gate.detail == "of 3"
    gate = decided_by_print(gates.written_gate("c", grid_entry([0.1], trials=False)))
    assert not gate.passed and gate.figure == 3
    broken = grid_entry([0.1])
    broken["grid"][0]["written_trials"].pop()
    with pytest.raises(GateError, match="2 written-pair trials instead of 3"):
        gates.written_gate("c", broken)
    with pytest.raises(GateError, match="no written pair"):
        gates.written_gate("c", {"grid": []})

    # a verdict that is not true or false is never taken as a pass
    garbled = grid_entry([0.1])
    garbled["grid"][0]["written_trials"][1]["passed"] = "false"
    with pytest.raises(GateError, match="not true or false"):
        gates.written_gate("c", garbled)


def sample_contour():
    contour = Contour(Arc("sg13g2_dfrbp_1", "D", 1, "tt", 0.0186, 0.0186))
    contour.anchor = (60 * PS, -80 * PS)
    contour.s_ind, contour.h_ind = 110 * PS, -30 * PS
    for angle, s, h in ((20, 200, -28), (45, 130, 0), (70, 112, 60)):
        contour.rays[angle] = (0.0, 1.0, s * PS, h * PS, 10)
    return contour


def test_verification_angles_avoid_traced_rays():
    contour = sample_contour()
    angles = verify.verification_angles(contour)
    assert angles == [10.0, 32.5, 57.5, 80.0]
    assert not set(angles) & set(contour.rays)


def test_clearance_from_search_points():
    contour = sample_contour()
    contour.evaluations = [Evaluation(0, 1, Mode.SPLIT, 70 * PS, -70 * PS, 1e-10, 1.2, True)]
    verify.check_clearance(contour, [30.0], 0.1 * PS)
    with pytest.raises(ContourError, match="verification ray"):
        verify.check_clearance(contour, [45.0], 0.1 * PS)


def test_contour_error_uses_asymptotes():
    contour = sample_contour()
    line = geometry.polyline(contour)
    # beyond the outermost points the line runs out to a far point of each asymptote
    assert geometry.distance_to_polyline((113 * PS, 500 * PS), line) / PS == pytest.approx(1.0, abs=0.01)
    assert geometry.distance_to_polyline((900 * PS, -27 * PS), line) / PS == pytest.approx(1.0, abs=0.01)
    assert geometry.distance_to_polyline((110 * PS, 9.5e5 * PS), line) / PS < 0.3


def written_entry(values):
    grid = []
    for (captured, i, j), (s, h) in values.items():
        grid.append({"captured": captured, "i": i, "j": j, "constrained": 0, "related": 0,
                     "contour": {"arc": f"c{captured}", "written_ps": [s, h]}})
    return {"grid": grid}


def test_writer_puts_picoseconds_into_library_units(kit, spec, tmp_path):
    print("writing a two-point library and reading it back")
    profile = {"cells": ["sg13g2_dfrbp_1"], "combinational": [], "constraint_index_1": [0.0186, 0.0966],
               "constraint_index_2": [0.0186]}
    values = {(1, 0, 0): (116.4, 13.8), (1, 1, 0): (179.7, -0.6),
              (0, 0, 0): (141.9, -1.2), (0, 1, 0): (194.6, -5.1)}
    table = [[0.2, 0.21], [0.25, 0.26]]
    arc = {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge", "timing_sense": "non_unate",
           "index_1": [0.0186, 0.1], "index_2": [0.001, 0.01], "cell_rise": table, "cell_fall": table,
           "rise_transition": table, "fall_transition": table}
    arcs = {"sg13g2_dfrbp_1": {"pins": {p: {"rise_capacitance": 0.001, "fall_capacitance": 0.002}
                                        for p in ("CLK", "D", "RESET_B")},
                               "arcs": [arc, dict(arc, pin="Q_N")]}}
    path = liberty.write(tmp_path / "test.lib", kit, spec, "tt", profile,
                         {"sg13g2_dfrbp_1": {"D": written_entry(values)}}, arcs, "test library")
    library, tables = measure.written_tables(path, "sg13g2_dfrbp_1", "D", "CLK")
    assert library.attributes["time_unit"] == "1ns"
    index_1, index_2, setup_rise = tables[("setup_rising", "rise_constraint")]
    assert index_1 == [0.0186, 0.0966] and index_2 == [0.0186]
    assert setup_rise == [[0.1164], [0.1797]]
    assert tables[("hold_rising", "fall_constraint")][2] == [[0.0138], [-0.0006]]
    assert tables[("setup_rising", "fall_constraint")][2] == [[0.1419], [0.1946]]
    assert tables[("hold_rising", "rise_constraint")][2] == [[-0.0012], [-0.0051]]
    cell = library.one("cell", "sg13g2_dfrbp_1")
    assert cell.one("ff").attributes["next_state"] == "D"
    assert cell.one("pin", "CLK").attributes["clock"] == "true"


def test_writer_refuses_a_missing_grid_point(kit, spec, tmp_path):
    profile = {"cells": ["sg13g2_dfrbp_1"], "combinational": [], "constraint_index_1": [0.0186, 0.0966],
               "constraint_index_2": [0.0186]}
    values = {(1, 0, 0): (116.4, 13.8), (0, 0, 0): (141.9, -1.2), (0, 1, 0): (194.6, -5.1)}
    arcs = {"sg13g2_dfrbp_1": {"pins": {p: {"rise_capacitance": 0.001, "fall_capacitance": 0.002}
                                        for p in ("CLK", "D", "RESET_B")}, "arcs": []}}
    with pytest.raises(LibertyError, match=r"grid point \(1, 0\) is missing"):
        liberty.write(tmp_path / "test.lib", kit, spec, "tt", profile,
                      {"sg13g2_dfrbp_1": {"D": written_entry(values)}}, arcs, "test library")


def two_by_two(margin=0.0):
    """Grid pairs whose four corners all differ, with the written pairs a margin beyond them in both skews."""
    grid = []
    for captured in (0, 1):
        for i, x in enumerate((0.0186, 0.0966)):
            for j, y in enumerate((0.0186, 0.0966)):
                pair = [100.0 + 40 * i + 10 * j + captured + 3 * i * j, -10.0 + 5 * i - 20 * j - 2 * i * j]
                grid.append({"captured": captured, "i": i, "j": j, "constrained": x, "related": y,
                             "contour": {"arc": f"c{captured}/{x:g}_{y:g}", "pair_ps": pair,
                                         "written_ps": [pair[0] + margin, pair[1] + margin]}})
    return {"grid": grid}


def write_two_by_two(kit, spec, tmp_path, entry):
    profile = {"cells": ["sg13g2_dfrbp_1"], "combinational": [], "constraint_index_1": [0.0186, 0.0966],
               "constraint_index_2": [0.0186, 0.0966]}
    arcs = {"sg13g2_dfrbp_1": {"pins": {p: {"rise_capacitance": 0.001, "fall_capacitance": 0.002}
                                        for p in ("CLK", "D", "RESET_B")}, "arcs": []}}
    return liberty.write(tmp_path / "test.lib", kit, spec, "tt", profile, {"sg13g2_dfrbp_1": {"D": entry}},
                         arcs, "test library")


def off_point(captured, pair, x=0.0576, y=0.0186):
    return {"captured": captured, "constrained": x, "related": y,
            "contour": {"arc": f"off{captured}", "pair_ps": pair, "written_ps": pair, "written_angle": 60.0}}


def test_offgrid_values_count_the_margin(kit, spec, tmp_path):
    print("writing a 2 x 2 library with a 0.5 ps margin and reading it between grid points")
    entry = two_by_two(margin=0.5)
    path = write_two_by_two(kit, spec, tmp_path, entry)

    # halfway along the data axis at the first clock value: (100 + 140) / 2 + 1 and (-10 - 5) / 2
    entry["offgrid"] = [off_point(1, [121.0, -7.5])]
    rows = measure.offgrid_values(path, "sg13g2_dfrbp_1", "D", "CLK", entry, kit.time_unit)
    assert [r["kind"] for r in rows] == ["setup_rising", "hold_rising"]
    assert rows[0]["table_ps"] == pytest.approx(121.5) and rows[0]["pair_table_ps"] == pytest.approx(121.0)
    assert rows[1]["gap_ps"] == pytest.approx(0.5) and rows[1]["pair_gap_ps"] == pytest.approx(0.0)

    # 0.5 ps in each skew along a ray at 60 degrees is 0.25 + 0.433 ps along it
    assert rows[0]["along_ray_ps"] == rows[1]["along_ray_ps"] == pytest.approx(0.6830, abs=1e-4)


def test_contour_tables_interpolate_off_the_grid_and_refuse_a_hole():
    entry = two_by_two()
    tables = measure.contour_tables(entry)
    index_1, index_2, values = tables[(1, "setup")]
    assert index_1 == [0.0186, 0.0966] and values == [[101.0, 111.0], [141.0, 154.0]]
    entry["grid"].pop()
    with pytest.raises(GateError, match="missing"):
        measure.contour_tables(entry)
    with pytest.raises(GateError, match="no pair_ps"):
        measure.contour_tables({"grid": [{"captured": 1, "constrained": 0, "related": 0, "contour": {"arc": "a"}}]})


def gap_row(gap, table="written", varied="hold", captured=1, value=10.0, arc=None):
    needed = None if gap is None else value - gap
    return {"arc": arc or f"a{gap}", "captured": captured, "table": table, "varied": varied, "fixed_ps": 120.0,
            "value_ps": value, "needed_ps": needed, "gap_ps": gap, "note": "" if gap is not None else "undecided"}


def test_offgrid_gate_just_past_its_bound(spec):
    # below 40 ps the bound is 2 ps, above it 5% of the needed value
    floor = spec["verify"]["interp_ps"]
    gate = decided_by_print(gates.offgrid_gate("c", "D", [gap_row(2.0), gap_row(-1.0)], spec))
    assert gate.passed and gate.figure == 2.0 and gate.limit == floor
    for rows in ([gap_row(0.5), gap_row(2.01)], [gap_row(2.01), gap_row(0.5)]):
        gate = decided_by_print(gates.offgrid_gate("c", "D", rows, spec))
        assert not gate.passed and gate.figure == pytest.approx(2.01) and gate.limit == floor
        assert "a2.01 hold" in gate.detail
    gate = decided_by_print(gates.offgrid_gate("c", "D", [gap_row(-2.01)], spec))
    assert not gate.passed and gate.figure == pytest.approx(2.01)

    # 9.5 ps under 200 ps needs 190.5 ps, whose bound is 9.525 ps
    gate = decided_by_print(gates.offgrid_gate("c", "D", [gap_row(9.5, value=200.0)], spec))
    assert gate.passed and gate.figure == 9.5 and gate.limit == pytest.approx(9.525)
    gate = decided_by_print(gates.offgrid_gate("c", "D", [gap_row(9.53, value=200.0)], spec))
    assert not gate.passed and gate.limit == pytest.approx(0.05 * 190.47)


def test_offgrid_gate_prints_the_value_nearest_its_own_bound(spec):
    print("a 9 ps gap at 200 ps passes within its own bound, so the 1.9 ps gap at 10 ps is printed")
    for rows in ([gap_row(1.9), gap_row(9.0, value=200.0)], [gap_row(9.0, value=200.0), gap_row(1.9)]):
        gate = decided_by_print(gates.offgrid_gate("c", "D", rows, spec))
        assert gate.passed and gate.figure == 1.9 and gate.limit == 2.0 and "a1.9 hold" in gate.detail

    # both past their bound, 12 ps over 9.4 ps lies further past than 2.5 ps over 2 ps
    for rows in ([gap_row(2.5), gap_row(12.0, value=200.0)], [gap_row(12.0, value=200.0), gap_row(2.5)]):
        gate = decided_by_print(gates.offgrid_gate("c", "D", rows, spec))
        assert not gate.passed and gate.figure == 12.0 and gate.limit == pytest.approx(9.4)
        assert "2 past their bound" in gate.detail

    # equal gaps print the same row in either order
    for rows in ([gap_row(1.0, arc="x"), gap_row(1.0, arc="y")], [gap_row(1.0, arc="y"), gap_row(1.0, arc="x")]):
        assert "y hold" in gates.offgrid_gate("c", "D", rows, spec).detail


def test_offgrid_gate_leaves_undecided_searches_to_their_own_gate(spec):
    rows = [gap_row(0.5), gap_row(None)]
    gate = decided_by_print(gates.offgrid_gate("c", "D", rows, spec))
    assert gate.passed and gate.figure == 0.5 and "over 1 decided values" in gate.detail
    searches = decided_by_print(gates.search_gate("c", "D", rows))
    assert not searches.passed and searches.figure == 1 and searches.limit == 0
    assert "aNone written hold (undecided)" in searches.detail
    assert decided_by_print(gates.search_gate("c", "D", [gap_row(0.5), gap_row(0.1, table="contour pair")])).passed
    with pytest.raises(GateError, match="no fixed-skew search was run"):
        gates.search_gate("c", "D", [])

    # with no decided value the gate misses on the count of undecided searches, and the run goes on
    gate = decided_by_print(gates.offgrid_gate("c", "D", [gap_row(None), gap_row(0.5, table="contour pair")], spec))
    assert not gate.passed and gate.figure == 1 and gate.limit == 0 and gate.unit == "undecided searches"
    assert "no fixed-skew search of the written tables was decided: aNone" in gate.detail

    # the contour-pair rows are not judged here
    gate = gates.offgrid_gate("c", "D", [gap_row(0.5), gap_row(-5.0, table="contour pair")], spec)
    assert gate.passed and gate.figure == 0.5
    with pytest.raises(GateError, match="no fixed-skew gap of the written tables"):
        gates.offgrid_gate("c", "D", [gap_row(0.5, table="contour pair")], spec)


@pytest.mark.parametrize("key, value", [("gap_ps", math.nan), ("gap_ps", None), ("gap_ps", "0.5"),
                                        ("needed_ps", math.inf)])
def test_offgrid_gate_refuses_a_garbled_gap(spec, key, value):
    for rows in ([gap_row(0.5), dict(gap_row(0.1), **{key: value})], [dict(gap_row(0.1), **{key: value}), gap_row(0.5)]):
        with pytest.raises(GateError, match=key):
            gates.offgrid_gate("c", "D", rows, spec)


def knee_line():
    """A contour along S + H = 140 ps near its knee, with its asymptotes further out."""
    return {"arc": "c1/knee", "s_ind_ps": 105.0, "h_ind_ps": -15.0,
            "points_ps": [[70.0, 110.0, 30.0], [20.0, 150.0, -10.0], [45.0, 130.0, 10.0]]}


def test_crossing_at_reads_the_contour_at_a_fixed_skew():
    summary = knee_line()
    assert verify.crossing_at(summary, "hold", 130.5) == pytest.approx(9.5)
    assert verify.crossing_at(summary, "setup", 10.5) == pytest.approx(129.5)
    assert verify.crossing_at(summary, "hold", 112.0) == pytest.approx(28.0)

    # beyond the outermost point the line runs out to a far point of the asymptote, and below it nothing passes
    assert verify.crossing_at(summary, "setup", -12.0) == pytest.approx(150.0 + 0.4 * (1e6 - 150.0))
    assert verify.crossing_at(summary, "hold", 107.0) > 30.0
    assert verify.crossing_at(summary, "hold", 104.9) is None
    assert verify.crossing_at(summary, "setup", -15.1) is None
    with pytest.raises(GateError, match="'width' is neither setup nor hold"):
        verify.crossing_at(summary, "width", 120.0)


def test_margin_budget_just_past_its_limit(spec):
    tolerance = spec["contour"]["tolerance_ps"]
    # a written pair 0.5 ps out in both skews from the line S + H = 140 is 1 ps away at a fixed skew
    entry = {"grid": [{"captured": 1, "contour": dict(knee_line(), written_ps=[130.5, 10.5])}]}
    room = 2.0 - 1.0 - tolerance
    rows = [gap_row(room, table="contour pair", varied=v) for v in ("setup", "hold")]
    lower = [gap_row(room - 1.0, table="contour pair", varied=v) for v in ("setup", "hold")]
    for found in (rows + lower, lower + rows):
        gate = decided_by_print(gates.margin_gate("c", "D", entry, found, spec))
        assert gate.passed and gate.figure == pytest.approx(2.0) and gate.limit == pytest.approx(2.0)
        assert "c1/knee hold_rising" in gate.detail
    past = [gap_row(room + 0.01, table="contour pair", varied="hold"), gap_row(-3.0, table="contour pair", varied="setup")]
    for found in (past, past[::-1]):
        gate = decided_by_print(gates.margin_gate("c", "D", entry, found, spec))
        assert not gate.passed and gate.figure == pytest.approx(2.01) and gate.limit == 2.0

    # a failing-side bow adds nothing to the budget
    failing = [gap_row(-1.5, table="contour pair", varied=v) for v in ("setup", "hold")]
    assert gates.margin_gate("c", "D", entry, failing, spec).figure == pytest.approx(1.0 + tolerance)
    with pytest.raises(GateError, match="no off-grid value gives a bow"):
        gates.margin_gate("c", "D", entry, [], spec)
    with pytest.raises(GateError, match="no off-grid setup gap of the contour-pair table for captured 1"):
        gates.margin_gate("c", "D", entry, [gap_row(0.1, table="contour pair", captured=0)], spec)
    with pytest.raises(GateError, match="undecided"):
        gates.margin_gate("c", "D", entry, rows + [gap_row(None, table="contour pair")], spec)
    below = {"grid": [{"captured": 1, "contour": dict(knee_line(), written_ps=[104.0, 10.5])}]}
    with pytest.raises(GateError, match="below its independent value"):
        gates.margin_gate("c", "D", below, rows, spec)
    with pytest.raises(GateError, match="no value to judge"):
        gates.margin_gate("c", "D", {"grid": []}, rows, spec)
    with pytest.raises(GateError, match="gap_ps"):
        gates.margin_gate("c", "D", entry, [rows[0], dict(rows[1], gap_ps=math.nan)], spec)


def test_margin_budget_prints_the_value_nearest_its_own_bound(spec):
    tolerance = spec["contour"]["tolerance_ps"]
    entry = {"grid": [{"captured": 1, "contour": dict(knee_line(), written_ps=[130.5, 10.5])}]}
    # the written setup of 130.5 ps has a bound of 6.525 ps, the written hold of 10.5 ps one of 2 ps
    bound = tables.bound(130.5, spec["verify"]["interp_pct"], spec["verify"]["interp_ps"])
    setup_room = bound - 1.0 - tolerance
    print(f"a setup bow of {setup_room:.3f} ps fills the setup's own bound while the hold keeps 0.9 ps")
    for found in ([gap_row(setup_room, table="contour pair", varied="setup"), gap_row(0.0, table="contour pair")],
                  [gap_row(0.0, table="contour pair"), gap_row(setup_room, table="contour pair", varied="setup")]):
        gate = decided_by_print(gates.margin_gate("c", "D", entry, found, spec))
        assert gate.passed and gate.figure == pytest.approx(bound) and gate.limit == bound == pytest.approx(6.525)
        assert "c1/knee setup_rising" in gate.detail
    gate = decided_by_print(gates.margin_gate("c", "D", entry, [
        gap_row(setup_room + 0.01, table="contour pair", varied="setup"), gap_row(0.0, table="contour pair")], spec))
    assert not gate.passed and gate.limit == pytest.approx(6.525) and "1 past their bound" in gate.detail


def test_bow_gates_just_past_their_limits(spec):
    spec = dict(spec, corner={"tt": {"margin_ps": [0.8, 0.8], "spread_ps": 0.26}}, verify=dict(spec["verify"], bow_ps=0.5))

    def rows(pairs, written):
        return [gap_row(g, table="contour pair") for g in pairs] + [gap_row(g) for g in written]

    bow, cover = gates.bow_gates("c", "D", rows([0.3, -0.5], [0.8, 0.26]), spec, "tt")
    decided_by_print(bow)
    decided_by_print(cover, at_least=True)
    assert bow.passed and bow.figure == pytest.approx(0.5) and cover.passed and cover.figure == pytest.approx(0.0)
    for pairs in ([-0.501, 0.3], [0.3, -0.501]):
        bow, _ = gates.bow_gates("c", "D", rows(pairs, [0.8]), spec, "tt")
        assert not decided_by_print(bow).passed and bow.figure == pytest.approx(0.501) and "a-0.501 hold" in bow.detail
    for written in ([0.8, 0.25], [0.25, 0.8]):
        _, cover = gates.bow_gates("c", "D", rows([0.1], written), spec, "tt")
        decided_by_print(cover, at_least=True)
        assert not cover.passed and cover.figure == pytest.approx(-0.01) and "a0.25 hold" in cover.detail

    # a table wholly outside the contour has no failing-side bow
    bow, _ = gates.bow_gates("c", "D", rows([0.7], [0.8]), spec, "tt")
    assert bow.figure == 0.0 and bow.passed and "none on the failing side" in bow.detail

    # undecided searches are judged by their own gate, and a table with none decided misses on their count
    bow, cover = gates.bow_gates("c", "D", rows([0.1, None], [0.8, None]), spec, "tt")
    assert bow.passed and cover.passed
    assert not gates.search_gate("c", "D", rows([0.1, None], [0.8, None])).passed
    bow, cover = gates.bow_gates("c", "D", rows([None], [0.8]), spec, "tt")
    assert decided_by_print(bow) is bow and decided_by_print(cover, at_least=True) is cover
    assert not bow.passed and bow.figure == 1 and "contour-pair table was decided" in bow.detail and cover.passed
    bow, cover = gates.bow_gates("c", "D", rows([0.1], [None]), spec, "tt")
    assert bow.passed and decided_by_print(cover) is cover
    assert not cover.passed and cover.figure == 1 and "written tables was decided" in cover.detail
    with pytest.raises(GateError, match="no fixed-skew gap was measured"):
        gates.bow_gates("c", "D", rows([], [0.8]), spec, "tt")
    with pytest.raises(GateError, match="gap_ps"):
        gates.bow_gates("c", "D", rows([0.1], [0.8]) + [dict(gap_row(0.5), gap_ps=math.nan)], spec, "tt")
    with pytest.raises(SpecError, match="corner.tt.margin_ps: no measured margin"):
        gates.bow_gates("c", "D", rows([0.1], [0.8]), dict(spec, corner={"tt": {"spread_ps": 0.26}}), "tt")
    with pytest.raises(GateError, match="spread_ps"):
        gates.bow_gates("c", "D", rows([0.1], [0.8]), dict(spec, corner={"tt": {"margin_ps": [0.8, 0.8]}}), "tt")


def test_testbench_points_follow_the_captured_values_held():
    profile = {"testbench_points": [[0.0186, 0.0186], [0.0966, 0.0966]]}
    entry = two_by_two()
    found = measure.testbench_points(profile, entry)
    assert [(p["captured"], p["constrained"], p["related"]) for p in found] == [
        (1, 0.0186, 0.0186), (1, 0.0966, 0.0966), (0, 0.0186, 0.0186), (0, 0.0966, 0.0966)]

    # a captured value left out of the library has no testbench points
    entry["grid"] = [p for p in entry["grid"] if p["captured"] == 1]
    assert len(measure.testbench_points(profile, entry)) == 2
    entry["grid"] = [p for p in entry["grid"] if (p["constrained"], p["related"]) != (0.0966, 0.0966)]
    with pytest.raises(GateError, match="not a stored grid point"):
        measure.testbench_points(profile, entry)


def spread_row(difference, varied="hold"):
    return {"arc": "a", "varied": varied, "difference_ps": difference}


def test_spread_gate_takes_the_worst_difference_in_both_orders(spec):
    spec = dict(spec, corner={"ss": {"margin_ps": [0.7, 0.7], "spread_ps": 0.26}})
    gate = decided_by_print(gates.spread_gate("c", "D", [spread_row(0.2), spread_row(-0.26, "setup")], spec, "ss"))
    assert gate.passed and gate.figure == 0.26 and gate.limit == 0.26 and gate.detail.endswith("at a setup")
    for rows in ([spread_row(0.1), spread_row(-0.27, "setup")], [spread_row(-0.27, "setup"), spread_row(0.1)]):
        gate = decided_by_print(gates.spread_gate("c", "D", rows, spec, "ss"))
        assert not gate.passed and gate.figure == pytest.approx(0.27) and gate.detail.endswith("at a setup")
    with pytest.raises(GateError, match="ran at no grid point"):
        gates.spread_gate("c", "D", [], spec, "ss")
    for rows in ([spread_row(0.1), spread_row(math.nan)], [spread_row(None), spread_row(0.1)]):
        with pytest.raises(GateError, match="difference_ps"):
            gates.spread_gate("c", "D", rows, spec, "ss")
    with pytest.raises(GateError, match="no measured spread_ps"):
        gates.spread_gate("c", "D", [spread_row(0.1)], dict(spec, corner={"ss": {}}), "ss")


def test_written_pair_moves_out_along_its_ray(spec):
    # 0.5 ps at 60 degrees is 0.25 ps of setup and 0.433 ps of hold
    s, h = knee.with_margin((100 * PS, 20 * PS), 60.0, 0.5 * PS)
    assert s / PS == pytest.approx(100.25) and h / PS == pytest.approx(20.4330, abs=1e-4)
    margins = dict(spec, corner={"tt": {"margin_ps": [0.7, 0.4]}})
    assert specs.margin_ps(margins, "tt", 0) == pytest.approx(0.7)
    assert specs.margin_ps(margins, "tt", 1) == pytest.approx(0.4)
    with pytest.raises(SpecError, match="corner.ss.margin_ps: no measured margin"):
        specs.margin_ps(dict(spec, corner={"ss": {}}), "ss", 1)


def line_contour(slope):
    """A contour through (130, 10) ps with dH/dS = -slope near it, traced at 30, 45 and 60 degrees."""
    contour = Contour(Arc("sg13g2_dfrbp_1", "D", 1, "tt", 0.0186, 0.0186))
    contour.anchor = (80 * PS, -40 * PS)
    contour.s_ind, contour.h_ind = 100 * PS, -20 * PS
    for angle in (30.0, 45.0, 60.0):
        theta = math.radians(angle)
        # meet H - 10 = -slope (S - 130) along the ray from the anchor
        distance = (10 + slope * 130 - (-40) - slope * 80) / (math.sin(theta) + slope * math.cos(theta))
        s, h = 80 + distance * math.cos(theta), -40 + distance * math.sin(theta)
        contour.rays[angle] = (distance - 0.05, distance, s * PS, h * PS, 9)
    return contour


@pytest.mark.parametrize("slope, governs", [(1.0, None), (2.0, "setup"), (0.5, "hold")])
def test_written_pair_takes_its_margin_at_a_fixed_skew(slope, governs):
    contour = line_contour(slope)
    pair, written = knee.written_pair(contour, 45.0, 0.5 * PS)
    hold_gap, setup_gap = (g / PS for g in geometry.fixed_skew_gaps(contour, written))
    print(f"slope {slope}: hold gap {hold_gap:.4f} ps, setup gap {setup_gap:.4f} ps")

    # along 45 degrees a distance d gives d (sin + slope cos) in hold and slope times less in setup
    along = math.hypot(written[0] - pair[0], written[1] - pair[1]) / PS
    expected = 0.5 / min(1.0, 1.0 / slope) / (math.sin(math.pi / 4) * (1 + slope))
    assert along == pytest.approx(expected, rel=1e-6)
    assert min(hold_gap, setup_gap) == pytest.approx(0.5, abs=1e-6)
    if governs == "setup":
        assert hold_gap == pytest.approx(2 * setup_gap, rel=1e-6)
    elif governs == "hold":
        assert setup_gap == pytest.approx(2 * hold_gap, rel=1e-6)
    assert knee.written_pair(contour, 45.0, 0.0) == (pair, pair)


def test_fixed_skew_gap_below_the_independent_value_is_open():
    contour = line_contour(1.0)
    assert geometry.fixed_skew_gaps(contour, (99 * PS, 50 * PS))[0] == -math.inf
    assert geometry.fixed_skew_gaps(contour, (150 * PS, -21 * PS))[1] == -math.inf
    with pytest.raises(ContourError, match="'width' is neither setup nor hold"):
        geometry.crossing_at(geometry.polyline(contour), "width", 1e-10, 0.0)


def test_offgrid_points_must_sample_every_interval():
    index_1, index_2 = [0.0186, 0.0966, 0.174], [0.0186, 0.0576, 0.0966, 0.174]
    specs.check_coverage(index_1, index_2, [(0.0576, 0.0381), (0.129, 0.0771), (0.0186, 0.1353)])
    with pytest.raises(AmtailError, match="middle half of 0.0966 to 0.174 ns on constraint axis 1"):
        specs.check_coverage(index_1, index_2, [(0.0576, 0.0186), (0.0186, 0.0381), (0.0186, 0.0771),
                                               (0.0186, 0.1353)])
    with pytest.raises(AmtailError, match="axis 2"):
        specs.check_coverage(index_1, index_2, [(0.0576, 0.0381), (0.129, 0.0771)])
    with pytest.raises(AmtailError, match="outside"):
        specs.check_coverage(index_1, index_2, [(0.2, 0.0381)])
    with pytest.raises(AmtailError, match="on the constraint grid"):
        specs.check_coverage(index_1, index_2, [(0.0966, 0.0576)])


def test_offgrid_point_must_lie_in_the_middle_half_of_its_interval():
    # the middle half of 0.0966 to 0.174 ns runs from 0.11595 to 0.15465 ns
    index_1, index_2 = [0.0186, 0.0966, 0.174], [0.0186, 0.0576]
    others = [(0.0576, 0.0381)]
    for x in (0.11595, 0.15465):
        specs.check_coverage(index_1, index_2, others + [(x, 0.0381)])
    for x in (0.1159, 0.1547):
        with pytest.raises(AmtailError, match="middle half of 0.0966 to 0.174 ns on constraint axis 1"):
            specs.check_coverage(index_1, index_2, others + [(x, 0.0381)])


def test_verification_ray_turns_off_a_search_point():
    contour = sample_contour()
    contour.evaluations = [Evaluation(0, 1, Mode.SPLIT, 1060 * PS, 920 * PS, 1e-10, 1.2, True)]
    angles = verify.clear_angles(contour, [45.0, 30.0], 0.1 * PS)
    assert angles[1] == 30.0
    assert angles[0] != 45.0 and abs(angles[0] - 45.0) <= 0.2
    verify.check_clearance(contour, angles, 0.1 * PS)


def pair_rows(passed):
    return [{"arc": "a", "trial": "pair", "passed": passed, "delay_ps": 240.17, "reference_ps": 218.33}]


def test_pair_miss_fails_even_when_listed(tmp_path):
    gate = decided_by_print(gates.pair_gate("c", "D", pair_rows(True)))
    assert gate.passed and gate.figure == 0 and gate.limit == 0
    missed = decided_by_print(gates.pair_gate("c", "D", pair_rows(False)))
    # 240.17 / 218.33 is a push-out of 10.003%
    assert not missed.passed and "10.003% push-out" in missed.detail
    pending = tmp_path / "pending"
    pending.write_text("checks:interpolated_pair  listed with its measured case\n")
    assert gates.verdict([missed], pending) == 1
    pending.write_text("other  row\n")
    assert gates.verdict([missed], pending) == 1
    with pytest.raises(GateError, match="no pending list"):
        gates.verdict([missed], tmp_path / "none")
    with pytest.raises(GateError, match="no interpolated pair"):
        gates.pair_gate("c", "D", [])
    with pytest.raises(GateError, match="not true or false"):
        gates.pair_gate("c", "D", pair_rows(True) + [dict(pair_rows(True)[0], passed=None)])


def test_wrong_table_is_not_simulated(kit, spec, tmp_path, monkeypatch):
    point = {"captured": 1, "constrained": 0.0576, "related": 0.0186,
             "contour": dict(knee_line(), arc="sg13g2_dfrbp_1/D/c1/0.0576_0.0186")}
    trials, searched = [], []
    monkeypatch.setattr(measure.verify, "pair_trials", lambda tracer, s, h, relax: trials.append((s / PS, h / PS)) or [
        {"trial": t, "s_ps": s / PS, "h_ps": h / PS, "passed": True, "delay_ps": 250.0, "reference_ps": 240.0}
        for t in ("pair", "setup", "hold")])

    def needed(tracer, searches, half):
        searched.append([(v, f / PS, p / PS) for v, f, p in searches])
        return [(p - 0.05 * PS, p) for _, _, p in searches], 240e-12
    monkeypatch.setattr(measure.verify, "needed_skews", needed)
    name = point["contour"]["arc"]

    def values(hold_table):
        return [{"arc": name, "kind": "setup_rising", "direct_ps": 130.0, "table_ps": 130.5, "pair_table_ps": 130.2},
                {"arc": name, "kind": "hold_rising", "direct_ps": 10.0, "table_ps": hold_table, "pair_table_ps": 10.2}]

    # a table within its bound is simulated at its own values and searched at both tables
    pairs, gaps = measure.check_offgrid_point(spec, kit, "tt", "sg13g2_dfrbp_1", "D", point, values(10.5), tmp_path, None)
    assert trials == [pytest.approx((130.5, 10.5))] and all(r["passed"] for r in pairs)
    assert [(r["table"], r["varied"]) for r in gaps] == [("written", "hold"), ("written", "setup"),
                                                         ("contour pair", "hold"), ("contour pair", "setup")]
    assert searched[0][0] == ("hold", pytest.approx(130.5), pytest.approx(9.5))
    assert gaps[0]["gap_ps"] == pytest.approx(1.0) and gaps[3]["gap_ps"] == pytest.approx(130.2 - 129.8)

    # one value past its bound fails the three trials and its written searches without a simulation
    trials.clear()
    searched.clear()
    pairs, gaps = measure.check_offgrid_point(spec, kit, "tt", "sg13g2_dfrbp_1", "D", point, values(12.01), tmp_path, None)
    assert trials == [] and len(pairs) == 3 and not any(r["passed"] for r in pairs)
    assert len(searched[0]) == 2 and [r["needed_ps"] is None for r in gaps] == [True, True, False, False]
    gate = gates.pair_gate("c", "D", pairs)
    print(gate.line())
    assert not gate.passed and "not simulated" in gate.detail
    searches = decided_by_print(gates.search_gate("c", "D", gaps))
    assert not searches.passed and searches.figure == 2 and "not simulated" in searches.detail
    missed = decided_by_print(gates.offgrid_gate("c", "D", gaps, spec))
    assert not missed.passed and missed.figure == 2 and "written tables was decided" in missed.detail
    no_capture = gates.pair_gate("c", "D", [dict(pair_rows(False)[0], delay_ps=-1.0)])
    assert "no capture" in no_capture.detail

    # a written setup below the independent setup leaves its hold search undecided
    searched.clear()
    low = [dict(values(10.5)[0], table_ps=104.0), values(10.5)[1]]
    _, gaps = measure.check_offgrid_point(spec, kit, "tt", "sg13g2_dfrbp_1", "D", point, low, tmp_path, None)
    assert gaps[0]["needed_ps"] is None and "no hold captures" in gaps[0]["note"]

    # off-grid values that lack the hold row cannot be simulated
    with pytest.raises(GateError, match="single setup and hold"):
        measure.check_offgrid_point(spec, kit, "tt", "sg13g2_dfrbp_1", "D", point, values(10.5)[:1], tmp_path, None)


def test_pending_list_may_name_no_accuracy_check(tmp_path):
    passing = [gates.Gate("contour a", 1.0, 2.0, "ps", True, key="checks:contour")]
    real = ROOT / "signoff/pending"
    print(f"the real list {real} holds {len(real.read_text().splitlines())} rows")
    assert gates.listed_accuracy(real) == []
    assert gates.verdict(passing, real) == 0

    # a copy of the real list with one accuracy row added, for each check
    for key in sorted(gates.ACCURACY_CHECKS):
        for row in (key, key + ":sg13g2_dfrbp_1/D", key + "/tt"):
            copy = tmp_path / "pending"
            copy.write_text(real.read_text() + f"{row}  measured case of the last run\n")
            assert gates.listed_accuracy(copy) == [row]
            assert gates.verdict(passing, copy) == 1

    # a key that merely starts with the same letters is another row
    copy.write_text("checks:contours_plot  a figure of the report\n")
    assert gates.listed_accuracy(copy) == []


def test_gate_without_a_known_key_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("")
    with pytest.raises(GateError, match="known check key"):
        gates.verdict([gates.Gate("new gate", 0.0, 1.0, "ps", True)], pending)


def sta_row(setup_error, hold_error, setup=120.0, hold=10.0):
    return {"constrained_ns": 0.0186, "related_ns": 0.0186, "captured": 1, "setup_ps": setup, "hold_ps": hold,
            "setup_error_ps": setup_error, "hold_error_ps": hold_error, "pass": True}


def test_sta_gate_takes_the_worst_gap_in_both_orders(spec):
    # a setup of 120 ps has a bound of 6 ps, a hold of 10 ps one of 2 ps
    first = [sta_row(0.5, -1.5), sta_row(-0.2, 0.1)]
    for rows in (first, first[::-1]):
        gate = decided_by_print(gates.sta_gate("c", "D", rows, spec))
        assert gate.passed and gate.figure == 1.5 and gate.limit == 2.0 and "over 2 points" in gate.detail
    gate = decided_by_print(gates.sta_gate("c", "D", [sta_row(0.1, 0.1), sta_row(0.0, -2.0)], spec))
    assert gate.passed and gate.figure == 2.0 and gate.limit == 2.0
    for rows in ([sta_row(0.1, 0.1), sta_row(0.0, 2.01)], [sta_row(0.0, 2.01), sta_row(0.1, 0.1)]):
        gate = decided_by_print(gates.sta_gate("c", "D", rows, spec))
        assert not gate.passed and gate.figure == 2.01 and "hold" in gate.detail


def test_sta_gate_prints_the_value_nearest_its_own_bound(spec):
    print("a 4 ps setup gap lies further inside its 6 ps bound than the 1.5 ps hold gap inside 2 ps")
    for rows in ([sta_row(4.0, 0.2), sta_row(0.1, 1.5)], [sta_row(0.1, 1.5), sta_row(4.0, 0.2)]):
        gate = decided_by_print(gates.sta_gate("c", "D", rows, spec))
        assert gate.passed and gate.figure == 1.5 and gate.limit == 2.0
    for rows in ([sta_row(6.0, 0.2), sta_row(0.1, 1.5)], [sta_row(0.1, 1.5), sta_row(6.0, 0.2)]):
        gate = decided_by_print(gates.sta_gate("c", "D", rows, spec))
        assert gate.passed and gate.figure == 6.0 and gate.limit == 6.0 and "setup" in gate.detail
    gate = decided_by_print(gates.sta_gate("c", "D", [sta_row(-6.01, 0.2), sta_row(0.1, 1.5)], spec))
    assert not gate.passed and gate.figure == 6.01 and gate.limit == 6.0

    # the gate judges by its own figure, whatever the row's verdict says
    assert gates.sta_gate("c", "D", [dict(sta_row(0.1, 0.1), **{"pass": False})], spec).passed


def test_sta_gate_refuses_missing_or_garbled_rows(spec):
    with pytest.raises(GateError, match="read no constraint point"):
        gates.sta_gate("c", "D", [], spec)
    for broken in (dict(sta_row(0.1, 0.1), hold_error_ps=math.nan), dict(sta_row(0.1, 0.1), setup_ps=None)):
        for rows in ([sta_row(0.1, 0.1), broken], [broken, sta_row(0.1, 0.1)]):
            with pytest.raises(GateError, match="not a finite number"):
                gates.sta_gate("c", "D", rows, spec)
    row = sta_row(0.1, 0.1)
    del row["hold_ps"]
    with pytest.raises(GateError, match="hold_ps is None"):
        gates.sta_gate("c", "D", [row], spec)


def test_delay_gate_needs_its_checks():
    gate = decided_by_print(gates.delay_gate("c", {"misses": [], "checks": [{}]}))
    assert gate.passed and gate.figure == 0 and gate.limit == 0
    assert not decided_by_print(gates.delay_gate("c", {"misses": [{}], "checks": [{}]})).passed
    for result in ({"misses": [], "checks": []}, {}, {"misses": "none", "checks": [{}]}, {"misses": [], "checks": {}}):
        with pytest.raises(GateError, match="no interval checks"):
            gates.delay_gate("c", result)


def path_row(error, path="a->b", edge="rise"):
    return {"path": path, "edge": edge, "sta_ns": 0.3, "spice_ns": 0.3, "error_pct": error, "pass": True}


def test_timed_gate_judges_the_error_largest_in_size(spec):
    limit = spec["paths"]["tolerance_pct"]
    gate = decided_by_print(gates.timed_gate({"rows": [path_row(limit - 0.01), path_row(-limit, edge="fall")]}, spec))
    assert gate.passed and gate.figure == limit and gate.limit == limit and "a->b fall" in gate.detail

    # a slow path below the limit in sign is still past it in size
    first = [path_row(5.0), path_row(-(limit + 0.01), path="b->c")]
    for rows in (first, first[::-1]):
        gate = decided_by_print(gates.timed_gate({"rows": rows}, spec))
        assert not gate.passed and gate.figure == pytest.approx(limit + 0.01) and "b->c rise" in gate.detail
    gate = decided_by_print(gates.timed_gate({"rows": [path_row(limit + 0.01)], "passed": True}, spec))
    assert not gate.passed

    for timed, message in (({}, "no path was timed"), ({"rows": []}, "no path was timed"),
                           ({"rows": [path_row(1.0), path_row(math.nan)]}, "error_pct is nan"),
                           ({"rows": [path_row(None)]}, "error_pct is None")):
        with pytest.raises(GateError, match=message):
            gates.timed_gate(timed, spec)


def kit_entry(kit, setup_scale, hold_scale):
    """One grid point whose independent values are the kit's own, scaled."""
    found = libread.timing_tables(kit.library, "sg13g2_dfrbp_1", "D", "CLK")
    x, y = 0.0186, 0.0186
    setup = bilinear(*found[("setup_rising", "rise_constraint")], x, y) * kit.time_unit / PS
    hold = bilinear(*found[("hold_rising", "fall_constraint")], x, y) * kit.time_unit / PS
    print(f"kit setup {setup:.2f} ps and hold {hold:.2f} ps at {x} / {y} ns")
    return {"grid": [{"captured": 1, "constrained": x, "related": y,
                      "contour": {"arc": "c1", "s_ind_ps": setup * setup_scale, "h_ind_ps": hold * hold_scale}}]}


def test_kit_median_gate_at_and_past_its_limit(kit, spec):
    entry = kit_entry(kit, 1.3, 1.0)
    gate, rows = gates.kit_median_gate(kit, "sg13g2_dfrbp_1", "D", "CLK", entry, spec)
    decided_by_print(gate)
    assert len(rows) == 2 and gate.figure == pytest.approx(sum(r[5] for r in rows) / 2)
    at = dict(spec, verify=dict(spec["verify"], kit_median_pct=gate.figure, kit_floor_ps=33.0))
    gate, _ = gates.kit_median_gate(kit, "sg13g2_dfrbp_1", "D", "CLK", entry, at)
    assert decided_by_print(gate).passed and "or 33 ps" in gate.detail
    past = dict(spec, verify=dict(spec["verify"], kit_median_pct=gate.figure * (1 - 1e-9)))
    assert not decided_by_print(gates.kit_median_gate(kit, "sg13g2_dfrbp_1", "D", "CLK", entry, past)[0]).passed

    # a garbled independent value fails, and so does a pin without a grid
    for value in (math.nan, None, "12"):
        broken = kit_entry(kit, 1.0, 1.0)
        broken["grid"][0]["contour"]["h_ind_ps"] = value
        with pytest.raises(GateError, match="h_ind_ps"):
            gates.kit_median_gate(kit, "sg13g2_dfrbp_1", "D", "CLK", broken, spec)
    with pytest.raises(GateError, match="no value for a median"):
        gates.kit_median_gate(kit, "sg13g2_dfrbp_1", "D", "CLK", {"grid": []}, spec)


def summary_of(arc, s_ind):
    return {"arc": arc, "points_ps": [[30.0, s_ind + 60.0, 5.0], [60.0, s_ind + 5.0, 40.0]], "s_ind_ps": s_ind,
            "h_ind_ps": -20.0, "knee_ps": [s_ind + 20.0, 12.0], "written_angle": 45.0,
            "written_ps": [s_ind + 21.0, 13.0], "full": True, "transients": 40, "sources": {}}


def test_report_counts_the_missed_rays_of_each_contour(spec, tmp_path, monkeypatch):
    print("writing a report whose contours have rays that missed their bracket")
    identity = {"profile": "ci", "corner": "tt", "jobs": 1, "commit": "abc1234", "date": "today",
                "ngspice": "ngspice-45", "cache": False}
    entry = {"grid": [], "offgrid": []}
    for captured, errors in ((1, [0.3, "outer", "inner"]), (0, [0.5, 0.2])):
        entry["grid"].append({"captured": captured, "constrained": 0.0186, "related": 0.0186, "i": 0, "j": 0,
                              "contour": summary_of(f"c{captured}", 110.0), "verification": verification_rows(errors)})
    found = gates.contour_gate("c", entry, spec)
    summary = {"identity": identity, "library": "test.lib", "gates": [g.__dict__ for g in found], "kit_rows": [],
               "offgrid_rows": [], "sta_rows": [], "timed": {"rows": []}, "stage_seconds": {}, "wall_seconds": 1.0}
    drawn = []
    original = report.histogram_figure
    monkeypatch.setattr(report, "histogram_figure", lambda path, errors, *rest: drawn.append(list(errors)) or
                        original(path, errors, *rest))
    text = report.write(tmp_path, {"cells": {"sg13g2_dfrbp_1": {"D": entry}}}, summary, spec).read_text()
    assert "| contour c1 | more than 2.000 ps | 2 ps | MISS |" in text
    assert "| contour c0 | 0.500 ps | 2 ps | pass |" in text
    assert "| more than 2 | 2 | 40 |" in text and "| 0.500 | 0 | 40 |" in text
    assert "2 of the 5 unseen rays missed their bracket" in text
    assert drawn == [[0.3, 0.5, 0.2]]


def test_report_reads_its_bounds_from_the_spec(spec, tmp_path):
    print("writing a report from a spec whose bounds differ from the committed ones")
    changed = dict(spec, verify=dict(spec["verify"], kit_floor_ps=33.0, interp_pct=7.0, interp_ps=3.0))
    identity = {"profile": "ci", "corner": "tt", "jobs": 1, "commit": "abc1234", "date": "today",
                "ngspice": "ngspice-45", "cache": False}
    gate = gates.Gate("off-grid pairs c/D", 1.5, 3.0, "ps", True, "detail", key="checks:offgrid_pair")
    summary = {"identity": identity, "library": "test.lib", "gates": [gate.__dict__], "kit_rows": [],
               "offgrid_rows": [], "sta_rows": [], "timed": {"rows": []}, "stage_seconds": {}, "wall_seconds": 1.0}
    text = report.write(tmp_path, {"cells": {}}, summary, changed).read_text()
    assert "the kit value or 33 ps" in text and "within 7% of the needed value or 3 ps" in text
    assert "20 ps" not in text and "5%" not in text
    assert "| off-grid pairs c/D | 1.500 ps | 3 ps | pass | detail |" in text
