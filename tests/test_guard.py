# Written pairs in the writer's guard

import copy
import json

import pytest

from amtail import kit as kits
from amtail import results
from amtail import spec as specs
from amtail.errors import AmtailError, ResultsError
from test_results import CELL, build, edit, liberty

POINT = f"{CELL}/D/c1/0.0186_0.0186"
OFFGRID = f"{CELL}/D/c0/0.0284_0.0284"


def change_point(build, change, name=POINT):
    def apply(data):
        points = data["D"]["grid"] + data["D"]["offgrid"]
        found = [p for p in points if results.point_name(CELL, "D", p["captured"], p["constrained"],
                                                         p["related"]) == name]
        assert len(found) == 1, f"{name} is not stored once in the fixture"
        change(found[0]["contour"])
    edit(build, CELL, "contour.json", apply)


def guard(spec, kit, build, **options):
    stored = results.load(build / "ci", "tt", specs.profile(spec, "ci"))
    return results.check(spec, kit, "ci", stored, set(), **options)


def refused(spec, kit, build, name=POINT, **options):
    with pytest.raises(ResultsError) as caught:
        guard(spec, kit, build, **options)
    text = str(caught.value)
    print(text)
    prefix = f"{build}/ci/results/tt/{CELL}/contour.json: {name}: "
    assert prefix in text, "the refusal does not name the file and the point"
    return text.split(prefix, 1)[1].splitlines()[0]


def test_consistent_pairs_are_accepted(spec, kit, build):
    kept, omitted = guard(spec, kit, build)
    print(f"accepted {len(kept['cells'][CELL]['D']['grid'])} grid points")
    assert not omitted


@pytest.mark.parametrize("key", ["pair_ps", "written_ps"])
@pytest.mark.parametrize("value", [-5000.0, 1e300])
def test_far_pair_is_refused(spec, kit, build, key, value):
    change_point(build, lambda contour: contour.__setitem__(key, [value, value]))
    problem = refused(spec, kit, build)
    assert problem.startswith(f"{key} ({value:.6g}, {value:.6g}) ps differs in setup by more than 0.1 ps")
    assert problem.endswith("that its contour gives at 45 degrees")


@pytest.mark.parametrize("key", ["pair_ps", "written_ps"])
@pytest.mark.parametrize("skew, index", [("setup", 0), ("hold", 1)])
@pytest.mark.parametrize("moved, accepted", [(1.01, False), (0.99, True)], ids=["over", "under"])
def test_pair_moved_about_the_tolerance(spec, kit, build, key, skew, index, moved, accepted):
    step = moved * spec["contour"]["tolerance_ps"]
    print(f"moving {key} by {step:.3f} ps in {skew}")

    def move(contour):
        contour[key][index] += step
    change_point(build, move)
    if accepted:
        guard(spec, kit, build)
    else:
        problem = refused(spec, kit, build)
        assert problem.startswith(f"{key} (") and f"differs in {skew} by more than 0.1 ps" in problem


def test_offgrid_pair_is_refused_by_name(spec, kit, build):
    change_point(build, lambda contour: contour["written_ps"].__setitem__(1, -5000.0), OFFGRID)
    assert "off-grid check point written_ps" in refused(spec, kit, build, OFFGRID)


def test_written_angle_without_a_traced_point_is_refused(spec, kit, build):
    change_point(build, lambda contour: contour.__setitem__("written_angle", 50.0))
    assert refused(spec, kit, build) == "written angle 50 degrees has no traced point"


@pytest.mark.parametrize("key, value, expected", [
    ("written_angle", None, "no written angle"),
    ("pair_ps", None, "no pair_ps"),
], ids=["angle", "pair"])
def test_missing_summary_entry_is_refused(spec, kit, build, key, value, expected):
    change_point(build, lambda contour: contour.__setitem__(key, value))
    assert refused(spec, kit, build).startswith(expected)


@pytest.mark.parametrize("key, value, expected", [
    ("written_ps", [1.0], "expected a list of 2 values, found 1 value"),
    ("points_ps", "30 45 60", "expected a list, found str '30 45 60'"),
    ("anchor_ps", None, "expected a list of 2 values, found null"),
], ids=["written", "points", "anchor"])
def test_garbled_summary_is_refused_when_read(spec, kit, build, key, value, expected):
    change_point(build, lambda contour: contour.__setitem__(key, value))
    with pytest.raises(ResultsError) as caught:
        guard(spec, kit, build)
    print(caught.value)
    assert str(caught.value) == f"{build}/ci/results/tt/{CELL}/contour.json: D.grid[0].contour.{key}: {expected}"


def foreign(kit):
    """The kit with a corner table that is none of the spec's."""
    other = copy.copy(kit)
    other.corner = dict(kit.corner, temp=-273.0)
    return other


def restamp(spec, build, corner):
    """Move the tt fixture to another corner's folder, stamped as made there, with tt's written pairs and
    only the points of that corner's sample, whose grid starts as tt's does."""
    kit = kits.for_corner(spec, corner)
    sample = specs.profile(spec, "ci", corner)
    grid = {(x, y) for x in sample["constraint_index_1"] for y in sample["constraint_index_2"]}
    offgrid = set(specs.offgrid_points(sample))
    source, target = build / "ci/results/tt", build / f"ci/results/{corner}"
    target.mkdir(parents=True)
    for path in source.glob("*/*.json"):
        data = json.loads(path.read_text())
        if path.name == "contour.json":
            for entry in data.values():
                entry["made_under"] = results.made_under(spec, kit, corner, "ci")
                entry["grid"] = [p for p in entry["grid"] if (p["constrained"], p["related"]) in grid]
                entry["offgrid"] = [p for p in entry["offgrid"] if (p["constrained"], p["related"]) in offgrid]
        else:
            data.update(corner=corner, made_under=results.made_under(spec, kit, corner))
        (target / path.parent.name).mkdir(exist_ok=True)
        (target / path.parent.name / path.name).write_text(json.dumps(data))
    return kit


def test_margin_is_that_of_the_results_corner(spec, kit, build):
    # the fixture is written with tt's margin, and ff's is made 0.2 ps smaller here
    spec = copy.deepcopy(spec)
    spec["corner"]["ff"]["margin_ps"] = [value - 0.2 for value in spec["corner"]["tt"]["margin_ps"]]
    guard(spec, kit, build, corner="tt")
    fast = restamp(spec, build, "ff")
    with pytest.raises(ResultsError) as caught:
        results.check(spec, fast, "ci", results.load(build / "ci", "ff", specs.profile(spec, "ci")), set(), corner="ff")
    print(caught.value)
    assert f"results/ff/{CELL}/contour.json: {POINT}: written_ps" in str(caught.value)
    with pytest.raises(AmtailError, match="corner.nosuch: no such corner"):
        guard(spec, kit, build, corner="nosuch")


def test_unknown_corner_is_refused(spec, kit, build):
    with pytest.raises(ResultsError, match="the corner of the stored results is not known"):
        guard(spec, foreign(kit), build)


def test_liberty_command_finds_the_corner(build, capsys):
    change_point(build, lambda contour: contour.__setitem__("pair_ps", [-5000.0, -5000.0]))
    status, text, library = liberty(build, capsys)
    assert status == 2 and not library
    assert f"contour.json: {POINT}: pair_ps (-5000, -5000) ps differs in setup" in text
