# Stored points, physical ranges, names and spec inputs

import copy
import json
import os
import time
import tomllib
from pathlib import Path

import pytest

from amtail import cli
from amtail import folders
from amtail import kit as kits
from amtail import results
from amtail import spec as specs
from amtail.errors import KitError, ResultsError, SpecError
from test_results import CASES, CELL, LOGIC, build, contour, edit, liberty

SPEC = Path("spec/amtail.toml")
POINT = f"{CELL}/D/c1/0.0186_0.0186"
EDITS = tomllib.loads((CASES / "spec_edits.toml").read_text())["edit"]
STORED = tomllib.loads((CASES / "stored_edits.toml").read_text())


def contour_file(build):
    return f"{build}/ci/results/tt/{CELL}/contour.json"


def refused(status, text, library, *expected):
    assert status == 2, "the command was not refused"
    assert not library, "a library was left behind"
    assert "Traceback" not in text
    for line in expected:
        assert line in text, f"the refusal lacks {line!r}"


def add_point(build, kind, change, source=0):
    """Append a copy of a stored point of the D pin, changed, and return its index in its list."""
    def apply(data):
        point = copy.deepcopy(data["D"][kind][source])
        change(point)
        data["D"][kind].append(point)
    edit(build, CELL, "contour.json", apply)
    return len(json.loads((build / "ci/results/tt" / CELL / "contour.json").read_text())["D"][kind]) - 1


def snapshot(folder):
    """Every file below a folder with its size and time of change, to see that a command left it alone."""
    folder = Path(folder)
    if not folder.exists():
        return None
    # every command takes the folder's lock first, which writes its process ID into the lock file
    return {str(path): (path.stat().st_size, path.stat().st_mtime_ns) for path in folder.rglob("*")
            if path.name != folders.LOCK}


def edited_spec(tmp_path, case):
    text = SPEC.read_text()
    assert case["find"] in text, f"{case['name']}: the spec no longer holds {case['find']!r}"
    path = tmp_path / "amtail.toml"
    path.write_text(text.replace(case["find"], case["replace"], 1))
    return path


# Stored points outside the profile

@pytest.mark.parametrize("case", STORED["point"], ids=lambda case: case["name"])
def test_copy_of_a_grid_point_off_the_grid_is_refused(build, capsys, case):
    def move(point):
        point.update(constrained=case["constrained"], unconverged=case["unconverged"])
        point["contour"]["pair_ps"] = point["contour"]["written_ps"] = list(case["pair_ps"])
    index = add_point(build, "grid", move)
    status, text, library = liberty(build, capsys)
    x = f"{case['constrained']:g}"
    refused(status, text, library, f"{contour_file(build)}: D.grid[{index}]: {CELL}/D/c1/{x}_0.0186 at "
                                   f"({x}, 0.0186) ns is not a point of the constraint grid of the profile")


def test_grid_point_on_the_grid_is_accepted(build, capsys):
    status, _, library = liberty(build, capsys)
    assert status == 0 and library


@pytest.mark.parametrize("kind", ["grid", "offgrid"])
def test_captured_value_of_2_is_refused(build, capsys, kind):
    index = add_point(build, kind, lambda point: point.update(captured=2))
    status, text, library = liberty(build, capsys)
    refused(status, text, library, f"{contour_file(build)}: D.{kind}[{index}].captured: 2 is not 0 or 1")


def test_point_given_twice_is_refused(build, capsys):
    index = add_point(build, "grid", lambda point: None)
    status, text, library = liberty(build, capsys)
    refused(status, text, library, f"{contour_file(build)}: D.grid[{index}]: {POINT} is stored twice, also as D.grid[0]")


@pytest.mark.parametrize("where, expected", [
    ((0.0290, 0.0284), "(0.029, 0.0284) ns is not one of the off-grid points of the profile"),
    ((0.0186, 0.0186), "(0.0186, 0.0186) ns is not one of the off-grid points of the profile"),
], ids=["between", "on the grid"])
def test_offgrid_point_of_no_profile_is_refused(build, capsys, where, expected):
    index = add_point(build, "offgrid", lambda point: point.update(constrained=where[0], related=where[1]))
    status, text, library = liberty(build, capsys)
    refused(status, text, library, f"{contour_file(build)}: D.offgrid[{index}]: ", expected)


def test_run_writer_refuses_a_point_off_the_grid(spec, kit, build):
    add_point(build, "grid", lambda point: point.update(related=0.0185))
    stored = results.load(build / "ci", "tt", specs.profile(spec, "ci"))
    with pytest.raises(ResultsError) as caught:
        cli.checked(spec, kit, "ci", "tt", stored, CASES / "pending_empty")
    print(caught.value)
    assert f"{CELL}/D/c1/0.0186_0.0185 at (0.0186, 0.0185) ns is not a point of the constraint grid" in str(caught.value)


# Physical ranges of stored values

def bounds(spec, name):
    """Values just past and just inside each end of a range, a ten-thousandth of its width from the end."""
    least, greatest = spec["ranges"][name]
    step = (greatest - least) * 1e-4
    return {"below": least - step, "least": least + step, "greatest": greatest - step, "above": greatest + step}


def set_capacitance(build, value):
    edit(build, LOGIC, "arcs.json", lambda data: data["pins"]["A"].__setitem__("rise_capacitance", value))
    return f"{build}/ci/results/tt/{LOGIC}/arcs.json: pins.A.rise_capacitance: "


def set_table(table):
    def change(build, value):
        edit(build, LOGIC, "arcs.json", lambda data: data["arcs"][0][table][0].__setitem__(0, value))
        return f"{build}/ci/results/tt/{LOGIC}/arcs.json: arcs[0].{table}[0][0]: "
    return change


def set_pair(skew):
    """Store the first grid point with its written pair moved so that one skew is exactly value ns."""
    def change(build, value):
        spec = specs.load()
        data = json.loads((build / "ci/results/tt" / CELL / "contour.json").read_text())
        point = data["D"]["grid"][0]
        written = point["contour"]["written_ps"]
        s, h = 100.0, 10.0 + point["captured"]
        shift = value * 1000.0 - written[0 if skew == "setup" else 1]
        s, h = (s + shift, h) if skew == "setup" else (s, h + shift)
        point["contour"] = contour(spec, point["captured"], point["constrained"], point["related"], s, h)
        edit(build, CELL, "contour.json", lambda stored: stored["D"]["grid"].__setitem__(0, point))
        place = 0 if skew == "setup" else 1
        return f"{contour_file(build)}: D.grid[0].contour.written_ps[{place}] ({POINT} {skew}): "
    return change


RANGED = {"pin_capacitance_pf": set_capacitance, "delay_ns": set_table("cell_rise"),
          "transition_ns": set_table("fall_transition"), "setup_ns": set_pair("setup"), "hold_ns": set_pair("hold")}


@pytest.mark.parametrize("name", RANGED)
@pytest.mark.parametrize("end", ["below", "least", "greatest", "above"])
def test_stored_value_at_each_end_of_its_range(spec, build, capsys, name, end):
    value = bounds(spec, name)[end]
    print(f"{name} = {value:.9g} ({end})")
    key = RANGED[name](build, value)
    status, text, library = liberty(build, capsys)
    if end in ("least", "greatest"):
        assert status == 0 and library, f"{value} inside ranges.{name} was refused"
        return
    unit = name.rsplit("_", 1)[1]
    least, greatest = spec["ranges"][name]
    refused(status, text, library,
            f"{key}{value:g} {unit} is outside ranges.{name} ({least:g} to {greatest:g} {unit})")


@pytest.mark.parametrize("name, value", [(case["range"], case["value"]) for case in STORED["value"]])
def test_unphysical_stored_value_is_refused(spec, build, capsys, name, value):
    key = RANGED[name](build, value)
    status, text, library = liberty(build, capsys)
    refused(status, text, library, f"{key}{value:g} ", f"is outside ranges.{name}")


def test_offgrid_pair_is_held_to_its_range(build, capsys):
    def far(data):
        data["D"]["offgrid"][0]["contour"]["written_ps"][1] = 1e6
    edit(build, CELL, "contour.json", far)
    status, text, library = liberty(build, capsys)
    refused(status, text, library, f"{contour_file(build)}: D.offgrid[0].contour.written_ps[1] "
                                   f"({CELL}/D/c1/0.0284_0.0284 hold): 1000 ns is outside ranges.hold_ns")


def test_every_table_value_is_held_to_its_range(build, capsys):
    def corner_value(data):
        data["arcs"][1]["rise_transition"][-1][-1] = 0.0
    edit(build, CELL, "arcs.json", corner_value)
    status, text, library = liberty(build, capsys)
    refused(status, text, library, "arcs[1].rise_transition[", "0 ns is outside ranges.transition_ns")


def test_ranges_hold_the_kit_liberty_values(spec, kit):
    """The kit's own values of the tt Liberty that these results are written at lie inside every range."""
    found = {"pin_capacitance_pf": [], "delay_ns": [], "transition_ns": [], "setup_ns": [], "hold_ns": []}

    def walk(group, timing_type=None):
        for child in group.groups:
            if child.kind == "pin":
                found["pin_capacitance_pf"] += [float(child.attributes[key]) for key in
                                                ("rise_capacitance", "fall_capacitance") if key in child.attributes]
            kind = child.attributes.get("timing_type", timing_type) if child.kind == "timing" else timing_type
            if "values" in child.complex:
                values = [float(v) for row in child.complex["values"][0] for v in row.split(",") if v.strip()]
                if child.kind in ("cell_rise", "cell_fall"):
                    found["delay_ns"] += values
                elif child.kind in ("rise_transition", "fall_transition"):
                    found["transition_ns"] += values
                elif kind and kind.startswith(("setup", "hold")):
                    found[f"{kind.split('_')[0]}_ns"] += values
            walk(child, kind)
    walk(kit.library)
    for name, values in found.items():
        least, greatest = spec["ranges"][name]
        print(f"{name}: kit {min(values):.6g} to {max(values):.6g}, range {least:g} to {greatest:g}")
        assert values and least <= min(values) and max(values) <= greatest


@pytest.mark.flow
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_ci_run_passes_the_guard(corner):
    from amtail import gates

    spec = specs.load()
    path = Path("build/ci/results") / corner / CELL / "contour.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run the CI profile first (make flow)")

    # judge the run as if made under this spec file, so that a run of an earlier one still shows its values
    spec["digest"] = json.loads(path.read_text())["D"]["made_under"]["spec_digest"]
    kit = cli.corner_kit(spec, "ci", corner)
    stored = results.load("build/ci", corner, specs.profile(spec, "ci"))
    kept, omitted = results.check(spec, kit, "ci", stored, gates.listed_rows("signoff/pending"), corner=corner)
    entry = kept["cells"][CELL]["D"]
    print(f"{corner}: {len(entry['grid'])} grid and {len(entry['offgrid'])} off-grid points accepted, "
          f"{len(omitted)} pending")
    assert entry["grid"] and entry["offgrid"]


# Spec inputs

def test_top_level_entry_that_is_no_table_is_refused(tmp_path):
    text = SPEC.read_text()
    path = tmp_path / "amtail.toml"
    path.write_text("cells = 3\n" + text[:text.index("[cells.sg13g2_dfrbp_1]")])
    with pytest.raises(SpecError) as caught:
        specs.load(path)
    print(caught.value)
    assert str(caught.value) == f"{path}: cells: expected a table, found a whole number 3"


# Measured margin and spread

MEASURED = [c for c in EDITS if c["stage"] == "measured"]


def commands(tmp_path, corner):
    return {"run": ["run", "--corner", corner, "--jobs", "1"],
            "liberty": ["liberty", "--corner", corner],
            "publish": ["publish", "--corner", corner, "--to", str(tmp_path / "reports")],
            "compare": ["compare", "--corner", corner, "--jobs", "1", "--to", str(tmp_path / "search")]}


@pytest.mark.parametrize("case", MEASURED, ids=lambda case: case["name"])
@pytest.mark.parametrize("command", ["run", "liberty", "publish", "compare"])
def test_corner_without_its_measurements_is_refused_before_any_job(build, tmp_path, capsys, case, command):
    path = edited_spec(tmp_path, case)
    corner = case["corner"]
    stale = build / f"ci/lib/{corner}/amtail_{corner}.lib"
    stale.parent.mkdir(parents=True)
    stale.write_text("library (stale) {}\n")
    before = snapshot(build)
    start = time.monotonic()
    arguments = commands(tmp_path, corner)[command]
    status = cli.main(["--spec", str(path), "--build", str(build), "--pending", str(CASES / "pending_empty"),
                       *arguments])
    out, err = capsys.readouterr()
    print(f"{command}: {err.strip()} after {time.monotonic() - start:.1f} s")
    assert status == 2 and err.strip() == f"amtail: error: {path}: {case['refusal']}"
    assert not out, "the command reported work before the refusal"
    assert snapshot(build) == before, "the build folder was changed"
    assert not (tmp_path / "reports").exists() and not (tmp_path / "search").exists()


def test_corner_with_its_measurements_is_written_when_another_lacks_them(build, tmp_path, capsys):
    case = next(c for c in MEASURED if c["corner"] == "ss")
    path = edited_spec(tmp_path, case)
    status = cli.main(["--spec", str(path), "--build", str(build), "--pending", str(CASES / "pending_empty"),
                       "liberty", "--corner", "tt"])
    err = capsys.readouterr().err
    print(err.strip())

    # the edit changes the spec digest, so the fixture's results are refused after the check, not by it
    assert status == 2 and "spec digest" in err and "margin_ps" not in err
    spec = specs.load(path)
    specs.check_measured(spec, ["tt", "ff"])
    with pytest.raises(SpecError, match=r"corner.ss.margin_ps: missing"):
        specs.check_measured(spec, ["tt", "ss"])


# Names on the command line

@pytest.mark.parametrize("arguments, expected", [
    (["liberty", "--corner", "../../../escape"], "--corner: '../../../escape' is not a plain corner name"),
    (["run", "--corner", "tt", "--corner", "tt/x"], "--corner: 'tt/x' is not a plain corner name"),
    (["publish", "--profile", "ci-2"], "--profile: 'ci-2' is not a plain profile name"),
    (["probe", "--corner", "2tt", "--draw", "1"], "--corner: '2tt' is not a plain corner name"),
    (["kit", "--cell", ""], "--cell: '' is not a plain cell name"),
    (["kit", "--cell", "sg13g2 inv_1"], "--cell: 'sg13g2 inv_1' is not a plain cell name"),
])
def test_name_that_is_not_plain_is_refused(tmp_path, capsys, arguments, expected):
    build = tmp_path / "build"
    status = cli.main(["--build", str(build), *arguments])
    err = capsys.readouterr().err
    print(err.strip())
    assert status == 2 and expected in err and len(err.strip().splitlines()) == 1
    assert not build.exists() and not (tmp_path / "escape").exists()


def test_plain_names_pass_the_name_check(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "kit", "--corner", "tt", "--cell", "sg13g2_inv_1"]) == 0
    assert cli.main(["--build", str(tmp_path), "kit", "--cell", "_nokit2"]) == 1
    assert "_nokit2 is absent" in capsys.readouterr().out


# PDK_ROOT

def test_relative_pdk_root_is_refused(build, capsys, monkeypatch):
    relative = os.path.relpath("/opt/pdk")
    monkeypatch.setenv("PDK_ROOT", relative)
    with pytest.raises(KitError) as caught:
        kits.pdk_root()
    print(caught.value)
    assert str(caught.value) == (f"PDK_ROOT={relative} is a relative path; give the absolute path of the folder "
                                 f"that holds ihp-sg13g2")
    status, text, library = liberty(build, capsys)
    refused(status, text, library, f"PDK_ROOT={relative} is a relative path")


def test_absolute_pdk_root_is_taken(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    assert kits.pdk_root() == Path("/opt/pdk") / kits.KIT
