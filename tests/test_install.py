# Installed package

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from amtail import PACKAGE, deck
from amtail.errors import AmtailError, NgspiceError

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec/amtail.toml"
DATA_FOLDERS = ("decks", "sta", "synth", "designs")
RUN_SECONDS = 600


def package_data():
    """Every data file of the package in this tree, relative to the package folder."""
    files = sorted(str(p.relative_to(PACKAGE)) for folder in DATA_FOLDERS
                   for p in (PACKAGE / folder).rglob("*") if p.is_file())
    assert files, f"no package data found under {PACKAGE}"
    return files


def environment():
    # the source tree must not reach the installed command through PYTHONPATH
    env = dict(os.environ)
    env.pop("PYTHONPATH", None)
    return env


def run(command, cwd, timeout=RUN_SECONDS):
    shown = " ".join(str(c) if len(str(c)) < 80 else str(c)[:60].split("\n")[0] + " ..." for c in command)
    print(f"install: running {shown}", flush=True)
    return subprocess.run([str(c) for c in command], cwd=cwd, env=environment(), capture_output=True,
                          text=True, stdin=subprocess.DEVNULL, timeout=timeout)


def tail(result, lines=15):
    return "\n".join((result.stdout + result.stderr).strip().splitlines()[-lines:])


# script run from outside the repository, reading only the installed package
INSTALLED_CHECK = r'''
import json
import math
import re
import sys
from pathlib import Path

import amtail
from amtail import arcs, deck, paths, tools
from amtail import kit as kits
from amtail import spec as specs
from amtail.errors import NgspiceError

installed, spec_path, work, expected = Path(sys.argv[1]), sys.argv[2], Path(sys.argv[3]), json.loads(sys.argv[4])
package = Path(amtail.__file__).resolve().parent
print(f"installed: amtail imported from {package}", flush=True)
assert package == installed, f"amtail came from {package}, not from the installed copy {installed}"
assert amtail.PACKAGE == package and deck.DECKS == package / "decks", (amtail.PACKAGE, deck.DECKS)

missing = [name for name in expected if not (package / name).is_file()]
assert not missing, f"package data missing from the installed package: {missing}"
print(f"installed: all {len(expected)} package data files present", flush=True)

# one template rendered with every placeholder it holds
template = "paths.sp"
names = sorted(set(re.findall(r"@([A-Z_0-9]+)@", (deck.DECKS / template).read_text())))
assert names, f"{template} has no placeholders"
text = deck.render(template, {name: f"<{name}>" for name in names})
assert all(f"<{name}>" in text for name in names) and not re.findall(r"@[A-Z_0-9]+@", text)
print(f"installed: rendered {template} with its {len(names)} placeholders", flush=True)

# a template that does not exist names itself
try:
    deck.render("no_such_deck.sp", {})
except NgspiceError as error:
    assert "no_such_deck.sp" in str(error) and str(package / "decks") in str(error), error
    print(f"installed: missing template refused: {error}", flush=True)
else:
    raise AssertionError("a missing template rendered")

spec = specs.load(spec_path)
kit = kits.Kit(spec["corner"]["tt"])

# one real ngspice deck from the installed copy
runner = arcs.Runner(kit, spec, "sg13g2_inv_1", "tt", work / "capacitance", cache=None)
pins = runner.chain_arrivals()
print(f"installed: arrivals at sg13g2_inv_1 through the capacitance chain {pins} in {runner.runs[0]['seconds']} s",
      flush=True)
assert list(pins) == ["A"], pins
for pin, values in pins.items():
    for name, value in values.items():
        assert math.isfinite(value) and value > 0, (pin, name, value)
assert not runner.runs[0]["reused"]

# the installed Tcl finds settings.tcl beside it, and the installed map script maps the installed design
tools.check_read(kit.liberty, work / "sta_read")
print("installed: OpenSTA read the kit Liberty through the installed sta/paths.tcl", flush=True)
paths.synthesize(kit.liberty, work / "synth")
print(f"installed: Yosys mapped {paths.DESIGN.name} through the installed synth/map.tcl", flush=True)
print(json.dumps(pins))
'''


@pytest.fixture(scope="module")
def installed(tmp_path_factory):
    """The copy of the package that `make setup` installed, run from a folder outside the repository."""
    tmp = tmp_path_factory.mktemp("install")
    found = run([sys.executable, "-c", "import amtail; print(amtail.__file__)"], tmp)
    assert found.returncode == 0, f"amtail is not installed; run make setup:\n{tail(found)}"
    package = Path(found.stdout.strip()).resolve().parent
    print(f"install: the installed package lies in {package}", flush=True)
    assert not package.is_relative_to(ROOT), f"{package} is the source tree, not an installed copy"

    # compare the installed copy with this tree, so a stale install cannot pass
    sources = sorted(str(p.relative_to(PACKAGE)) for p in PACKAGE.rglob("*")
                     if p.is_file() and "__pycache__" not in p.parts)
    differ = [name for name in sources if not (package / name).is_file()
              or (package / name).read_bytes() != (PACKAGE / name).read_bytes()]
    assert not differ, f"the installed amtail lacks or differs in {differ}; run make setup"
    script = Path(sys.executable).parent / "amtail"
    assert script.is_file(), f"{script}: the amtail command was not installed"
    return tmp, package, script


@pytest.mark.flow
def test_installed_kit_command_runs_from_another_folder(installed):
    tmp, _, script = installed
    build = tmp / "build"
    result = run([script, "--spec", SPEC, "--build", build, "kit"], tmp)
    print(result.stdout, end="", flush=True)
    assert result.returncode == 0, tail(result)
    facts = json.loads((build / "kit_tt.json").read_text())
    assert "sg13g2_inv_1" in facts["present"], facts["absent"]


@pytest.mark.flow
def test_installed_package_runs_its_own_data(installed):
    tmp, package, _ = installed
    work = tmp / "work"
    result = run([sys.executable, "-c", INSTALLED_CHECK, package, SPEC, work, json.dumps(package_data())], tmp)
    print(result.stdout, end="", flush=True)
    assert result.returncode == 0, tail(result, 30)
    pins = json.loads(result.stdout.strip().splitlines()[-1])
    assert pins["A"]["rise"] > 0 and pins["A"]["fall"] > 0
    # the deck ran in the tmp folder from the installed template, nothing was written beside the source
    assert (work / "capacitance").is_dir()


# negative case, without ngspice

def test_missing_template_is_named():
    with pytest.raises(NgspiceError, match=r"no_such_deck\.sp: no such deck template") as caught:
        deck.render("no_such_deck.sp", {})
    assert isinstance(caught.value, AmtailError)
    assert str(deck.DECKS / "no_such_deck.sp") in str(caught.value)
    assert "capacitance.sp" in str(caught.value)


def test_every_template_and_script_is_package_data():
    # what the code reads lies inside the package, so pip copies it
    from amtail import constraints, paths, tools

    for path in (deck.DECKS / "capacitance.sp", tools.PATHS_SCRIPT, constraints.CONSTRAINTS_SCRIPT,
                 paths.MAP_SCRIPT, paths.DESIGN):
        assert path.is_file(), path
        assert path.is_relative_to(PACKAGE), path
    text = (ROOT / "pyproject.toml").read_text()
    for folder in DATA_FOLDERS:
        assert f'"{folder}/' in text, f"pyproject.toml does not declare {folder}/ as package data"
