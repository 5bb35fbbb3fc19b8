# What stored results were made under, and spec values against the kit

import json
import shutil
import time
import tomllib
from pathlib import Path

import pytest

from amtail import cli
from amtail import folders
from amtail import kit as kits
from amtail import ngspice
from amtail import results
from amtail import spec as specs
from amtail.errors import KitError, SpecError
from test_results import CASES, CELL, LOGIC, build, edit, liberty

KIT_FILES = ["libs.tech/ngspice/.spiceinit", "libs.tech/ngspice/osdi", "libs.tech/ngspice/models",
             "libs.ref/sg13g2_stdcell/spice", "libs.ref/sg13g2_stdcell/lef",
             "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"]
MODEL = "libs.tech/ngspice/models/sg13g2_moslv_mod.lib"


def copy_kit(target):
    """The parts of the kit that a tt run and the writer read, copied below target."""
    source = kits.pdk_root()
    for name in KIT_FILES:
        path, copy = source / name, target / kits.KIT / name
        copy.parent.mkdir(parents=True, exist_ok=True)
        if path.is_dir():
            shutil.copytree(path, copy)
        else:
            shutil.copyfile(path, copy)
    return target / kits.KIT


def refusal(text):
    """The refusal of the last line of a command's output."""
    return text.strip().splitlines()[-1]


# Kit drop (case 1)

def test_copied_kit_with_the_same_files_is_accepted(build, capsys, tmp_path, monkeypatch):
    copy_kit(tmp_path / "pdk")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    status, text, library = liberty(build, capsys)
    assert status == 0 and "cell (sg13g2_dfrbp_1)" in library


@pytest.mark.parametrize("name", [MODEL, "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
                                  "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"],
                         ids=["model", "lef", "liberty"])
def test_kit_drop_with_one_byte_added_is_refused(build, capsys, tmp_path, monkeypatch, name):
    kit = copy_kit(tmp_path / "pdk")
    with open(kit / name, "ab") as handle:
        handle.write(b"\n")
    print(f"one byte added to {kit / name}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    status, text, library = liberty(build, capsys)
    assert status == 2 and not library
    assert f"was made with kit file {kits.KIT}/{name} of sha256 " in text
    assert "the kit's file now has" in text


@pytest.mark.parametrize("name, value, expected", [
    ("version", "ngspice-44", "was made with ngspice-45, ngspice is now ngspice-44"),
    ("executable_digest", "0" * 64, "was made with an ngspice executable of sha256 "),
])
def test_other_ngspice_is_refused(build, capsys, monkeypatch, name, value, expected):
    monkeypatch.setattr(ngspice, name, lambda: value)
    status, text, library = liberty(build, capsys)
    assert status == 2 and not library and expected in text


def test_results_of_another_kit_name_are_refused(build, capsys):
    edit(build, LOGIC, "arcs.json", lambda data: data["made_under"]["kit"].__setitem__("name", "nokit"))
    status, text, _ = liberty(build, capsys)
    assert status == 2 and f"{LOGIC}/arcs.json: was made with kit nokit, not {kits.KIT}" in text


def test_carried_brackets_skip_results_of_another_kit(spec, kit, build):
    profile = specs.profile(spec, "ci")
    found = cli.stored_contours(spec, "ci", "tt", kit, results.load(build / "ci", "tt", profile))
    edit(build, CELL, "contour.json", lambda data: data["D"]["made_under"]["kit"]["files"].__setitem__(
        f"{kits.KIT}/{MODEL}", "0" * 64))
    stale = cli.stored_contours(spec, "ci", "tt", kit, results.load(build / "ci", "tt", profile))
    print(f"{len(found)} contours carried from the fixture, {len(stale)} after its model digest changed")
    grid = len(profile["constraint_index_1"]) * len(profile["constraint_index_2"])
    assert len(found) == 2 * (grid + len(specs.offgrid_points(profile))) and not stale


# Corner of the results (case 2)

def test_results_of_tt_stored_under_ss_are_refused(build, capsys):
    shutil.copytree(build / "ci/results/tt", build / "ci/results/ss")
    status = cli.main(["--build", str(build), "--pending", str(CASES / "pending_empty"), "liberty", "--profile",
                       "ci", "--corner", "ss"])
    text = capsys.readouterr()
    print(text.out + text.err)
    assert status == 2 and not (build / "ci/lib/ss/amtail_ss.lib").exists()
    assert f"results/ss/{CELL}/contour.json: D: was made for corner tt, not for ss" in text.err
    assert f"results/ss/{LOGIC}/arcs.json: was made for corner tt, not for ss" in text.err


@pytest.mark.parametrize("key, value", [("vdd", 1.08), ("temp", 125.0), ("process", "ss")])
def test_results_of_another_corner_setting_are_refused(build, capsys, key, value):
    edit(build, LOGIC, "arcs.json", lambda data: data["made_under"]["corner"].__setitem__(key, value))
    status, text, _ = liberty(build, capsys)
    assert status == 2 and f"was made with corner.tt.{key} = {value!r}, the spec now has" in text


def test_arcs_file_of_another_corner_is_refused(build, capsys):
    edit(build, LOGIC, "arcs.json", lambda data: data.__setitem__("corner", "ss"))
    status, text, _ = liberty(build, capsys)
    assert status == 2 and f"{LOGIC}/arcs.json: corner: holds ss, not tt" in text


# Stored files of the wrong shape (case 3)

GARBLED = tomllib.loads((CASES / "garbled_results.toml").read_text())["garbled"]


def set_path(data, path, value, delete):
    if not path:
        return value
    place = data
    for key in path[:-1]:
        place = place[key]
    if delete:
        del place[path[-1]]
    else:
        place[path[-1]] = value
    return data


@pytest.mark.parametrize("case", GARBLED, ids=[case["name"] for case in GARBLED])
def test_garbled_results_are_one_line(build, capsys, case):
    cell, name = case["file"].split("/")
    value = None if case.get("delete") else json.loads(case["value"])
    edit(build, cell, name, lambda data: set_path(data, case["path"], value, case.get("delete", False)))
    status, text, library = liberty(build, capsys)
    error = [line for line in text.splitlines() if line.startswith("amtail: error:")]
    assert status == 2 and not library
    assert error == [f"amtail: error: tt: {build}/ci/results/tt/{case['file']}: {case['refusal']}"]


GUARDED = tomllib.loads((CASES / "garbled_results.toml").read_text())["guarded"]


@pytest.mark.parametrize("case", GUARDED, ids=[case["name"] for case in GUARDED])
def test_stored_values_the_guard_refuses(build, capsys, case):
    cell, name = case["file"].split("/")
    edit(build, cell, name, lambda data: set_path(data, case["path"], json.loads(case["value"]), False))
    status, text, library = liberty(build, capsys)
    assert status == 2 and not library
    assert f"  {build}/ci/results/tt/{case['file']}: {case['refusal']}" in text.splitlines()


@pytest.mark.parametrize("name, text, refusal", [
    ("a key given twice", '{"D": {}, "D": {}}', "cannot be read: key 'D' is given twice"),
    ("an integer too large for a float", '{"D": ' + "9" * 400 + "}", "D: 999999999999... is not a finite number"),
    ("an integer of 5000 digits", '{"D": ' + "9" * 5000 + "}", "cannot be read: Exceeds the limit"),
    ("lists nested 3000 deep", '{"D": ' + "[" * 3000 + "]" * 3000 + "}", "cannot be read: maximum recursion depth"),
], ids=["twice", "large", "digits", "deep"])
def test_unreadable_json_is_one_line(build, capsys, name, text, refusal):
    path = build / f"ci/results/tt/{CELL}/contour.json"
    path.write_text(text)
    status, out, library = liberty(build, capsys)
    error = [line for line in out.splitlines() if line.startswith("amtail: error:")]
    assert status == 2 and not library
    assert len(error) == 1 and error[0].startswith(f"amtail: error: tt: {path}: {refusal}")


def test_delay_table_that_does_not_fit_its_indices_is_refused(build, capsys):
    def cut(data):
        del data["arcs"][0]["cell_fall"][-1]
    edit(build, LOGIC, "arcs.json", cut)
    status, text, _ = liberty(build, capsys)
    assert status == 2 and f"{LOGIC}/arcs.json: arcs[0].cell_fall: does not fit its 7 x 7 indices" in text


# Spec values against the loader and the kit (cases 4, 5 and 8)

EDITS = tomllib.loads((CASES / "spec_edits.toml").read_text())["edit"]


def edited_spec(tmp_path, case):
    text = Path("spec/amtail.toml").read_text()
    assert case["find"] in text, f"{case['name']}: the spec no longer holds {case['find']!r}"
    path = tmp_path / "amtail.toml"
    path.write_text(text.replace(case["find"], case["replace"], 1))
    return path


@pytest.mark.parametrize("case", [c for c in EDITS if c["stage"] == "load"], ids=lambda case: case["name"])
def test_spec_loader_refuses_by_key(tmp_path, case):
    path = edited_spec(tmp_path, case)
    if not case["refusal"]:
        specs.load(path)
        return
    with pytest.raises(SpecError) as caught:
        specs.load(path)
    print(caught.value)
    assert str(caught.value) == f"{path}: {case['refusal']}"
    assert "<class" not in str(caught.value)


@pytest.mark.parametrize("case", [c for c in EDITS if c["stage"] == "kit"], ids=lambda case: case["name"])
def test_spec_is_read_against_the_kit_before_any_job(tmp_path, capsys, case):
    path = edited_spec(tmp_path, case)
    spec = specs.load(path)
    if not case["refusal"]:
        for corner in spec["profiles"]["ci"]["corners"]:
            cli.corner_kit(spec, "ci", corner)
        return
    build = tmp_path / "build"
    start = time.monotonic()
    status = cli.main(["--spec", str(path), "--build", str(build), "run", "--profile", "ci", "--jobs", "1"])
    err = capsys.readouterr().err
    print(f"{err.strip()} after {time.monotonic() - start:.1f} s")
    assert status == 2 and f"{path}: {case['refusal']}" in err
    assert len(err.strip().splitlines()) == 1
    # the lock is taken before the spec is read, so that a second command is refused at once
    left = sorted(p.name for p in build.iterdir())
    assert left == [folders.LOCK], f"the run wrote {left} to its build folder before the spec was refused"


def test_probe_refuses_a_captured_value_of_2_or_a_binary_library(build, capsys):
    assert liberty(build, capsys)[0] == 0
    arguments = ["--build", str(build), "probe", "--corner", "tt", "--point"]
    assert cli.main(arguments + ["2", "0.05", "0.05"]) == 2
    assert "the captured value must be 0 or 1" in capsys.readouterr().err
    assert cli.main(arguments + ["x", "0.05", "0.05"]) == 2
    assert "invalid literal" in capsys.readouterr().err
    (build / "ci/lib/tt/amtail_tt.lib").write_bytes(b"\xff\xfe library")
    assert cli.main(arguments + ["1", "0.05", "0.05"]) == 2
    assert "amtail_tt.lib: not a text file" in capsys.readouterr().err


# Refused corners leave no library (case 6)

def test_refused_corners_leave_no_library(build, capsys):
    shutil.copytree(build / "ci/results/tt", build / "ci/results/ss")
    for corner in ("ss", "ff"):
        stale = build / f"ci/lib/{corner}/amtail_{corner}.lib"
        stale.parent.mkdir(parents=True)
        stale.write_text("library (stale) {}\n")
    status = cli.main(["--build", str(build), "--pending", str(CASES / "pending_empty"), "liberty", "--profile",
                       "ci"])
    text = capsys.readouterr()
    print(text.out + text.err)
    assert status == 2
    assert (build / "ci/lib/tt/amtail_tt.lib").is_file()
    assert not (build / "ci/lib/ss/amtail_ss.lib").exists() and not (build / "ci/lib/ff/amtail_ff.lib").exists()
    assert f"amtail: wrote 1 of 3 libraries: {build}/ci/lib/tt/amtail_tt.lib" in text.out
    assert "amtail: ss: refused, no library of ss is left" in text.out
    errors = text.err.strip().splitlines()
    assert errors[0].startswith("amtail: error: ss: stored results cannot be written:")
    assert "ff: stored results cannot be written:" in errors
    assert f"  {build}/ci/results/ff/{CELL}/contour.json: no results; run amtail run first" in errors


def test_crash_in_a_later_corner_leaves_no_library(build, capsys, monkeypatch):
    for corner in ("ss", "ff"):
        stale = build / f"ci/lib/{corner}/amtail_{corner}.lib"
        stale.parent.mkdir(parents=True)
        stale.write_text("library (stale) {}\n")

    def crash(*arguments, **options):
        raise RuntimeError("planted crash")
    monkeypatch.setattr(results, "load", crash)
    with pytest.raises(RuntimeError, match="planted crash"):
        cli.main(["--build", str(build), "--pending", str(CASES / "pending_empty"), "liberty", "--profile", "ci"])
    print(capsys.readouterr().out)
    assert not list((build / "ci/lib").glob("*/*.lib"))


def test_corner_named_twice_is_written_once(build, capsys):
    status, text, library = liberty(build, capsys, "pending_empty", "--corner", "tt")
    assert status == 0 and library
    assert f"amtail: wrote 1 of 1 libraries: {build}/ci/lib/tt/amtail_tt.lib" in text


def test_kit_without_its_lef_is_refused_when_read(tmp_path, monkeypatch):
    kit = copy_kit(tmp_path / "pdk")
    (kit / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef").unlink()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(KitError, match=r"sg13g2_stdcell.lef: kit file is missing"):
        kits.for_corner(specs.load(), "tt")
