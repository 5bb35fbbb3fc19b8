# Build folder tests

import errno
import json
import os
import shutil
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path
from types import SimpleNamespace

import matplotlib.figure
import pytest

from amtail import cli
from amtail import folders
from amtail import jobs
from amtail import ngspice
from amtail import report
from amtail import results
from amtail import schema
from amtail.errors import AmtailError, BuildError
from amtail.flow import Flow
import test_ngspice as ngspice_tests
from test_results import CASES, CELL, LOGIC, build, liberty

ROOT = Path(__file__).resolve().parent.parent
HOLDER = ROOT / "tests/cases/lock_holder.py"
PROFILE = Path("build/ci")
FULL = os.strerror(errno.ENOSPC)


def hold(folder):
    """A process that holds the lock of a build folder until it is killed."""
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    holder = subprocess.Popen([sys.executable, str(HOLDER), str(folder)], cwd=ROOT, env=env, text=True,
                              stdout=subprocess.PIPE)
    line = holder.stdout.readline()
    assert line.strip() == "holding", f"the holder did not take the lock: {line!r}"
    print(f"process {holder.pid} holds the lock of {folder}")
    return holder


def end(holder):
    holder.kill()
    holder.wait()
    holder.stdout.close()


def one_line(capsys):
    captured = capsys.readouterr()
    print((captured.out + captured.err).strip())
    lines = captured.err.strip().splitlines()
    assert len(lines) == 1, f"expected one line, found {lines}"
    return lines[0]


# One command a build folder

COMMANDS = {
    "run": ["run", "--jobs", "1"],
    "liberty": ["liberty"],
    "publish": ["publish", "--to", "reports-elsewhere"],
    "compare": ["compare", "--jobs", "1", "--to", "compare-elsewhere"],
    "probe": ["probe", "--point", "1", "0.05", "0.05"],
    "kit": ["kit"],
}


@pytest.mark.parametrize("command", list(COMMANDS))
def test_second_command_is_refused_at_once(tmp_path, capsys, command):
    folder = tmp_path / "build"
    holder = hold(folder)
    try:
        start = time.monotonic()
        status = cli.main(["--build", str(folder), *COMMANDS[command]])
        seconds = time.monotonic() - start
        line = one_line(capsys)
    finally:
        end(holder)
    print(f"{command} refused after {seconds:.2f} s")
    assert status == 2 and seconds < 2
    assert line == (f"amtail: error: build folder {folder} is in use by another amtail command (process "
                    f"{holder.pid}); wait for it to end or give another --build")
    assert sorted(p.name for p in folder.iterdir()) == [folders.LOCK]


def test_lock_of_a_killed_holder_is_free(tmp_path, capsys):
    folder = tmp_path / "build"
    holder = hold(folder)
    try:
        assert cli.main(["--build", str(folder), "kit"]) == 2
        assert "is in use by another amtail command" in one_line(capsys)
    finally:
        end(holder)
    print(f"killed process {holder.pid} with SIGKILL; the lock file stays behind")
    assert (folder / folders.LOCK).is_file()
    assert cli.main(["--build", str(folder), "kit"]) == 0
    assert (folder / "kit_tt.json").is_file()


def test_lock_lasts_while_the_ngspice_of_a_killed_command_runs(tmp_path, capsys, monkeypatch):
    folder = tmp_path / "build"
    child = tmp_path / "child.pid"
    monkeypatch.setenv("AMTAIL_CHILD_PID", str(child))
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    holder = subprocess.Popen([sys.executable, str(CASES / "lock_holder_with_ngspice.py"), str(folder),
                               str((CASES / "sleeping_ngspice.sh").resolve())], cwd=ROOT, env=env, text=True,
                              stdout=subprocess.PIPE)
    assert holder.stdout.readline().strip() == "holding"
    for _ in range(100):
        if child.is_file() and child.read_text().strip():
            break
        time.sleep(0.05)
    pid = int(child.read_text())
    end(holder)
    print(f"killed process {holder.pid} with SIGKILL while its ngspice stand-in {pid} runs")
    try:
        assert cli.main(["--build", str(folder), "kit"]) == 2
        assert "is in use by another amtail command" in one_line(capsys)
    finally:
        os.kill(pid, signal.SIGKILL)
    for _ in range(100):
        try:
            os.kill(pid, 0)
        except ProcessLookupError:
            break
        time.sleep(0.05)
    print(f"the stand-in {pid} has ended")
    assert cli.main(["--build", str(folder), "kit"]) == 0


def test_lock_is_free_after_a_failed_command(tmp_path, capsys, monkeypatch):
    def fail(arguments):
        raise AmtailError("planted failure")

    monkeypatch.setattr(cli, "kit_command", fail)
    assert cli.main(["--build", str(tmp_path), "kit"]) == 2
    assert one_line(capsys) == "amtail: error: planted failure"
    with folders.locked(tmp_path):
        print("the lock was taken again after the failed command")


def test_lock_that_cannot_be_made_is_one_line(tmp_path, capsys):
    # a build folder below a file cannot be made, whoever runs the test
    (tmp_path / "file").write_text("not a folder\n")
    folder = tmp_path / "file/build"
    assert cli.main(["--build", str(folder), "kit"]) == 2
    assert one_line(capsys) == f"amtail: error: {folder / folders.LOCK}: cannot be opened (Not a directory)"


@pytest.mark.parametrize("name, accepted", [("ci", True), ("overnight", True), ("night-2", True),
                                            ("cache", False), ("lib", False), ("signoff", False),
                                            ("bdist.linux-x86_64", False), ("../ci", False), ("", False)])
def test_profile_names_that_would_share_a_folder_are_refused(name, accepted):
    if accepted:
        assert folders.profile_folder("build", name) == Path("build") / name
        return
    with pytest.raises(BuildError, match="cannot name a folder of its own"):
        folders.profile_folder("build", name)


def inverter_deck(kit, spec, load_ff):
    return ngspice_tests.inverter_deck(kit, spec, load_ff, "FALL")


def fall_time(lines, source):
    if len(lines) != 1 or len(lines[0].split()) != 2:
        raise AmtailError(f"{source}: cannot read {lines}")
    return float(lines[0].split()[1])


def deck_run(kit, spec, load_ff, folder, cache):
    return ngspice.run(inverter_deck(kit, spec, load_ff), folder, kit.spiceinit, ("FALL",), kit.loaded_files(),
                       kit.digests(), cache, fall_time)


def side_by_side(work):
    """Run each function on a thread of its own, all started together, and return their results."""
    found = [None] * len(work)
    barrier = threading.Barrier(len(work))

    def start(index):
        barrier.wait()
        found[index] = work[index]()

    threads = [threading.Thread(target=start, args=(index,)) for index in range(len(work))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert None not in found, "a thread failed"
    return found


@pytest.mark.flow
def test_two_decks_in_one_folder_keep_their_own_output(kit, spec, tmp_path):
    alone = {load: deck_run(kit, spec, load, tmp_path / f"alone{load}", None)[0] for load in (5, 20)}
    print(f"fall times run apart: {alone}")
    assert alone[5] != alone[20]

    # both decks in one folder at once, with the cache on
    shared = tmp_path / "shared"
    cache = tmp_path / "cache"
    found = side_by_side([lambda: deck_run(kit, spec, 5, shared, cache), lambda: deck_run(kit, spec, 20, shared, cache)])
    for load, (value, key, reused) in zip((5, 20), found):
        print(f"{load} fF in {shared / key}: {value}")
        assert value == alone[load] and not reused
        assert (shared / key / "deck.sp").read_text() == inverter_deck(kit, spec, load)
        stored = ngspice.check_output((cache / f"{key}.out").read_text(), ("FALL",), key)
        assert fall_time(stored, key) == value
    assert sorted(p.name for p in shared.iterdir()) == sorted(key for _, key, _ in found)

    # a rerun reads each deck's own value back from the cache
    for load in (5, 20):
        value, _, reused = deck_run(kit, spec, load, shared, cache)
        assert reused and value == alone[load]


@pytest.mark.flow
def test_same_deck_twice_in_one_folder_takes_turns(kit, spec, tmp_path):
    folder = tmp_path / "shared"
    cache = tmp_path / "cache"
    found = side_by_side([lambda: deck_run(kit, spec, 5, folder, cache), lambda: deck_run(kit, spec, 5, folder, cache)])
    print(f"two runs of one deck at once: {found}")
    assert sorted(reused for _, _, reused in found) == [False, True]
    assert found[0][0] == found[1][0] and found[0][1] == found[1][1]
    assert [p.name for p in folder.iterdir()] == [found[0][1]]


# Gates tied to what they judged

def verdict_files(build):
    gates = folders.gates_path(build, "ci", "tt")
    page = folders.report_folder(build, "ci", "tt") / "report.md"
    for path in (gates, page):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("from an earlier run\n")
    return gates, page


def stopped_run(monkeypatch, seen, check=lambda: None):
    """Stand in for the pool, noting the commits read so far, and stop the run before its first job."""
    commits = []

    def commit():
        commits.append(f"c{len(commits) + 1}")
        return commits[-1]

    def stop(work, workers, log):
        seen.append((list(commits), check()))
        raise AmtailError("stopped before the first job")

    monkeypatch.setattr(cli, "git_commit", commit)
    monkeypatch.setattr(cli, "run_all", stop)


def test_run_removes_the_earlier_verdict_and_reads_the_commit_before_the_first_job(build, capsys, monkeypatch):
    gates, page = verdict_files(build)
    library = folders.library_path(build, "ci", "tt")
    library.parent.mkdir(parents=True)
    library.write_text("library (earlier) {}\n")
    seen = []
    stopped_run(monkeypatch, seen, lambda: [p.exists() for p in (gates, page.parent, library)])
    status = cli.main(["--build", str(build), "--pending", str(CASES / "pending_empty"), "run", "--corner", "tt",
                       "--jobs", "1"])
    out = capsys.readouterr().out
    print(out)
    assert status == 2
    assert seen == [(["c1"], [False, False, False])]
    assert f"amtail: tt: removed {gates}" in out and f"amtail: tt: removed {page.parent}" in out
    assert "with 1 jobs at commit c1, build folder" in out


def test_gates_record_the_files_they_judged_and_the_commit_at_both_ends(build, spec, kit, monkeypatch):
    from amtail import measure

    root = folders.profile_folder(build, "ci")
    read = [folders.results_folder(build, "ci", "tt") / name
            for name in (f"{CELL}/contour.json", f"{CELL}/arcs.json", f"{LOGIC}/arcs.json")]
    library = folders.library_path(build, "ci", "tt")
    library.parent.mkdir(parents=True)
    library.write_text("library (amtail_tt) {}\n")

    # judge with no gates of the library and no report
    rows = {"offgrid_rows": [], "sta_rows": [], "pair_rows": [], "gap_rows": [], "spread_rows": [],
            "timed": {"passed": True, "worst_error_pct": 0.0, "rows": []}}
    monkeypatch.setattr(measure, "judge_measured", lambda *arguments: ([], rows))
    monkeypatch.setattr(report, "write", lambda *arguments: None)
    monkeypatch.setattr(cli, "git_commit", lambda: "bbb2222")
    flow = SimpleNamespace(kit=kit, build=build, root=root, decks=3, reused=3, stage_seconds={})
    arguments = SimpleNamespace(profile="ci", jobs=1, no_cache=False)
    run = cli.CornerRun(arguments, spec, "tt", ["tt"], flow, time.time(), "aaa1111")
    run.library, run.read, run.folder, run.plan, run.kit_rows, run.kept = library, read, build, [], [], {}
    run.judge()

    summary = results.read(folders.gates_path(build, "ci", "tt"), schema.GATES_FILE)
    print(json.dumps(summary["judged"], indent=1))
    assert summary["identity"]["commit"] == "aaa1111" and summary["identity"]["commit_at_end"] == "bbb2222"
    assert sorted(summary["judged"]) == sorted(folders.relative(root, path) for path in read + [library])
    assert "lib/tt/amtail_tt.lib" in summary["judged"]
    assert folders.digest_problem(root, "gates.json", summary["judged"], read + [library]) is None


def judged_files(tmp_path):
    root = tmp_path / "ci"
    paths = [root / "results/tt/cell/contour.json", root / "results/tt/cell/arcs.json", root / "lib/tt/x.lib"]
    for number, path in enumerate(paths):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"content {number}\n")
    return root, paths


@pytest.mark.parametrize("change, refusal", [
    ("none", None),
    ("one byte", "results/tt/cell/contour.json: changed since gates.json judged it"),
    ("removed", "lib/tt/x.lib: judged by gates.json and no longer there"),
    ("unjudged", "results/tt/cell/arcs.json: not judged by gates.json"),
])
def test_digest_check_names_the_file_that_moved(tmp_path, change, refusal):
    root, paths = judged_files(tmp_path)
    judged = folders.digests(root, paths)
    if change == "one byte":
        paths[0].write_text("content 9\n")
    elif change == "removed":
        paths[2].unlink()
    elif change == "unjudged":
        del judged["results/tt/cell/arcs.json"]
    problem = folders.digest_problem(root, "gates.json", judged, paths[:2])
    print(f"{change}: {problem}")
    if refusal is None:
        assert problem is None
    else:
        assert problem.startswith(f"{root}/{refusal}") and problem.endswith("run amtail run again")


def published(tmp_path, change, corners=("tt",)):
    """Publish the CI run's tt results from a copy, with one change made to the copy first."""
    if not (PROFILE / "results/tt/gates.json").is_file():
        pytest.fail(f"{PROFILE}/results/tt/gates.json is missing: run the CI profile first (make flow)")
    target = tmp_path / "build"
    shutil.copytree(PROFILE / "results/tt", target / "ci/results/tt")
    shutil.copytree(PROFILE / "lib/tt", target / "ci/lib/tt")
    signoff = target / "signoff/amtail/report.json"
    signoff.parent.mkdir(parents=True)
    signoff.write_text(json.dumps({"verdict": "SIGNOFF PASS", "figures": {}}))
    change(target / "ci")
    chosen = [argument for corner in corners for argument in ("--corner", corner)]
    return cli.main(["--build", str(target), "--pending", str(CASES / "pending_empty"), "publish", *chosen,
                     "--to", str(tmp_path / "reports")])


def restored(path):
    """The same contours stored again, as a new run of the same decks would store them."""
    path.write_text(json.dumps(json.loads(path.read_text())))


def unjudged(root):
    path = root / "results/tt/gates.json"
    summary = json.loads(path.read_text())
    del summary["judged"][f"results/tt/{LOGIC}/arcs.json"]
    path.write_text(json.dumps(summary))


@pytest.mark.flow
@pytest.mark.parametrize("change, refusal", [
    (lambda root: None, None),
    (lambda root: restored(root / f"results/tt/{CELL}/contour.json"), f"results/tt/{CELL}/contour.json: changed"),
    (lambda root: restored(root / f"results/tt/{LOGIC}/arcs.json"), f"results/tt/{LOGIC}/arcs.json: changed"),
    (lambda root: (root / "lib/tt/amtail_tt.lib").open("a").write("\n"), "lib/tt/amtail_tt.lib: changed"),
    (lambda root: (root / "lib/tt/amtail_tt.lib").unlink(), "lib/tt/amtail_tt.lib: judged by"),
    (unjudged, f"results/tt/{LOGIC}/arcs.json: not judged by"),
], ids=["same", "new contour", "new arcs", "library", "no library", "unjudged"])
def test_publish_refuses_files_that_changed_since_they_were_judged(tmp_path, capsys, change, refusal):
    status = published(tmp_path, change)
    if refusal is None:
        capsys.readouterr()
        assert status == 0 and (tmp_path / "reports/ci-tt/report.md").is_file()
        return
    line = one_line(capsys)
    assert status == 2 and f"/build/ci/{refusal}" in line and "run amtail run again" in line
    assert not (tmp_path / "reports").exists()


@pytest.mark.flow
def test_publish_of_two_corners_writes_nothing_when_the_second_is_refused(tmp_path, capsys):
    status = published(tmp_path, lambda root: None, ("tt", "ss"))
    err = capsys.readouterr().err
    print(err.strip())
    assert status == 2 and "ci/results/ss/sg13g2_dfrbp_1/contour.json: no results" in err
    assert not (tmp_path / "reports").exists(), "the tt report was written before ss was refused"


def later(path, than):
    stamp = than.stat().st_mtime + 5
    os.utime(path, (stamp, stamp))


@pytest.mark.flow
def test_publish_refuses_a_signoff_verdict_older_than_the_library(tmp_path, capsys):
    status = published(tmp_path, lambda root: None)
    capsys.readouterr()
    assert status == 0
    shutil.rmtree(tmp_path / "reports")
    library = tmp_path / "build/ci/lib/tt/amtail_tt.lib"
    later(library, tmp_path / "build/signoff/amtail/report.json")
    status = cli.main(["--build", str(tmp_path / "build"), "--pending", str(CASES / "pending_empty"), "publish",
                       "--corner", "tt", "--to", str(tmp_path / "reports")])
    line = one_line(capsys)
    assert status == 2 and f"older than {library}" in line
    assert not (tmp_path / "reports").exists()


def test_liberty_removes_the_verdict_of_the_library_it_replaces(build, capsys):
    gates = build / "ci/results/tt/gates.json"
    report = build / "ci/report/tt"
    gates.write_text("{}")
    report.mkdir(parents=True)
    (report / "report.md").write_text("earlier verdict\n")
    status, text, library = liberty(build, capsys)
    assert status == 0 and library
    assert not gates.exists() and not report.exists(), "a verdict of the earlier library was left"


# A folder per profile

def test_each_profile_keeps_a_folder_of_its_own(spec, kit, tmp_path):
    flows = {name: Flow(spec, name, "tt", tmp_path, kit=kit, log=lambda _: None) for name in ("ci", "overnight")}
    for name, flow in flows.items():
        print(f"{name}: results {flow.results}, runs {flow.runs}, cache {flow.cache}")
        assert flow.results == tmp_path / name / "results/tt" and flow.runs == tmp_path / name / "runs/tt"
    assert flows["ci"].cache == flows["overnight"].cache == tmp_path / "cache"
    assert folders.library_path(tmp_path, "overnight", "ss") == tmp_path / "overnight/lib/ss/amtail_ss.lib"
    assert folders.report_folder(tmp_path, "ci", "ff") == tmp_path / "ci/report/ff"


def test_liberty_of_one_profile_leaves_the_other_alone(build, capsys):
    status, _, library = liberty(build, capsys)
    assert status == 0 and library
    assert not (build / "lib").exists()
    status = cli.main(["--build", str(build), "--pending", str(CASES / "pending_empty"), "liberty", "--profile",
                       "overnight", "--corner", "tt"])
    err = capsys.readouterr().err
    print(err.strip())
    assert status == 2 and f"{build}/overnight/results/tt/" in err and "no results" in err
    assert (build / "ci/lib/tt/amtail_tt.lib").read_text() == library


# Files that cannot be written

def full_disk(monkeypatch, method="write_text"):
    """Make every Path.write_text write half its text and then fail as a full disk does."""
    def half(self, text, *arguments, **options):
        with open(self, "w") as handle:
            handle.write(text[:len(text) // 2])
        raise OSError(errno.ENOSPC, FULL, str(self))

    monkeypatch.setattr(Path, method, half)


def test_full_disk_keeps_the_last_whole_results_file(tmp_path, monkeypatch):
    path = tmp_path / "results/tt/cell/contour.json"
    results.write(path, {"D": {"written_ps": [1.0, 2.0]}})
    before = path.read_text()
    full_disk(monkeypatch)
    with pytest.raises(BuildError) as caught:
        results.write(path, {"D": {"written_ps": [3.0, 4.0]}})
    print(caught.value)
    assert str(caught.value) == f"{path}: cannot be written ({FULL})"
    assert path.read_text() == before and [p.name for p in path.parent.iterdir()] == ["contour.json"]


def test_full_disk_in_a_job_ends_the_run_without_a_traceback(tmp_path, monkeypatch):
    path = tmp_path / "results/tt/cell/contour.json"
    full_disk(monkeypatch)
    lines = []
    work = [jobs.Job("tt", "library", lambda _: results.write(path, {"D": {}}))]
    with pytest.raises(jobs.JobFailed) as caught:
        jobs.run_all(work, 1, log=jobs.LogLines(lines.append))
    print("\n".join(lines))
    assert str(caught.value) == f"library job tt failed: {path}: cannot be written ({FULL})"
    assert not any("Traceback" in line for line in lines)
    assert list(path.parent.iterdir()) == []


def test_read_only_library_folder_is_one_line(build, capsys, monkeypatch):
    folder = build / "ci/lib/tt"
    folder.mkdir(parents=True)
    if os.geteuid() == 0:
        # chmod does not stop root from writing, so a stand-in write fails as a full disk does
        print("running as root: the library write is refused by a stand-in that raises ENOSPC")
        full_disk(monkeypatch)
        reason = FULL
    else:
        folder.chmod(0o555)
        reason = os.strerror(errno.EACCES)
    try:
        status = cli.main(["--build", str(build), "--pending", str(CASES / "pending_empty"), "liberty", "--corner",
                           "tt"])
        line = one_line(capsys)
    finally:
        folder.chmod(0o755)
    assert status == 2
    assert line == f"amtail: error: {folder}/amtail_tt.lib: cannot be written ({reason})"
    assert list(folder.iterdir()) == []


def report_summary():
    identity = {"profile": "ci", "corner": "tt", "jobs": 1, "commit": "abc1234", "commit_at_end": "abc1234",
                "date": "today", "ngspice": "ngspice-45", "cache": False}
    return {"identity": identity, "library": "test.lib", "gates": [], "kit_rows": [], "offgrid_rows": [],
            "sta_rows": [], "timed": {"rows": []}, "stage_seconds": {}, "wall_seconds": 1.0}


def test_report_that_cannot_be_written_leaves_no_partial_file(spec, tmp_path, monkeypatch):
    def half_figure(self, path, **options):
        Path(path).write_bytes(b"\x89PNG half")
        raise OSError(errno.ENOSPC, FULL, str(path))

    # the figure
    with monkeypatch.context() as patch:
        patch.setattr(matplotlib.figure.Figure, "savefig", half_figure)
        with pytest.raises(BuildError) as caught:
            report.write(tmp_path / "figure", {"cells": {}}, report_summary(), spec)
    print(caught.value)
    assert str(caught.value) == f"{tmp_path}/figure/contour_errors.png: cannot be written ({FULL})"
    assert sorted(p.name for p in tmp_path.iterdir()) == []

    # the page, over an earlier report that must stay whole
    page = tmp_path / "page"
    report.write(page, {"cells": {}}, report_summary(), spec)
    before = {p.name: p.read_bytes() for p in page.iterdir()}
    full_disk(monkeypatch)
    with pytest.raises(BuildError) as caught:
        report.write(page, {"cells": {}}, report_summary(), spec)
    print(caught.value)
    assert str(caught.value) == f"{tmp_path}/page/report.md: cannot be written ({FULL})"
    assert {p.name: p.read_bytes() for p in page.iterdir()} == before
    assert sorted(p.name for p in tmp_path.iterdir()) == ["page"]


def test_os_error_in_a_command_is_one_line(tmp_path, capsys, monkeypatch):
    def fail(arguments):
        raise OSError(errno.ENOSPC, FULL, str(tmp_path / "kit_tt.json"))

    monkeypatch.setattr(cli, "kit_command", fail)
    assert cli.main(["--build", str(tmp_path), "kit"]) == 2
    assert one_line(capsys) == f"amtail: error: {tmp_path}/kit_tt.json: {FULL}"


# Lesser cases

@pytest.mark.parametrize("command", ["publish", "compare"])
def test_report_to_a_file_is_refused(tmp_path, capsys, command):
    target = tmp_path / "reports"
    target.write_text("a file\n")
    status = cli.main(["--build", str(tmp_path / "build"), command, "--to", str(target)])
    assert status == 2
    assert one_line(capsys) == f"amtail: error: {target}: is a file, not a folder; give --to a folder"
    assert target.read_text() == "a file\n"


@pytest.mark.flow
@pytest.mark.parametrize("kept", [0.5, 0.0])
def test_cut_off_cache_entry_is_simulated_again(kit, spec, tmp_path, capsys, kept):
    cache = tmp_path / "cache"
    value, key, reused = deck_run(kit, spec, 5, tmp_path / "first", cache)
    entry = cache / f"{key}.out"
    text = entry.read_text()
    entry.write_text(text[:int(len(text) * kept)])
    print(f"cache entry cut to {int(len(text) * kept)} of {len(text)} characters")

    capsys.readouterr()
    again, _, reused = deck_run(kit, spec, 5, tmp_path / "second", cache)
    out = capsys.readouterr().out
    print(out.strip())
    assert not reused and again == value
    assert out.startswith(f"ngspice: {entry}: the deck did not reach its end; the cache entry is dropped")
    assert out.count("\n") == 1
    third, _, reused = deck_run(kit, spec, 5, tmp_path / "third", cache)
    assert reused and third == value


def test_later_corner_says_where_its_brackets_start(build, spec, kit, capsys):
    root = folders.profile_folder(build, "ci")
    entry = json.loads((root / f"results/tt/{CELL}/contour.json").read_text())["D"]
    count = len(entry["grid"]) + len(entry["offgrid"])
    assert len(cli.first_contours(spec, "ci", "ss", "tt", kit, root)) == count
    assert cli.first_contours(spec, "ci", "ss", "tt", kit, build / "none") == {}
    out = capsys.readouterr().out
    print(out.strip())
    assert out.splitlines() == [
        f"amtail: ss: brackets start from {count} stored contours of tt",
        "amtail: ss: brackets start cold because no stored contours of tt were found that match this spec, kit and "
        f"ngspice in {build}/none/results/tt"]


def test_run_and_compare_of_a_later_corner_say_they_start_cold(tmp_path, capsys, monkeypatch):
    build = tmp_path / "build"
    seen = []
    stopped_run(monkeypatch, seen)
    assert cli.main(["--build", str(build), "run", "--corner", "ss", "--jobs", "1"]) == 2
    out = capsys.readouterr().out
    print(out.strip())
    assert (f"amtail: ss: brackets start cold because no stored contours of tt were found that match this spec, "
            f"kit and ngspice in {build}/ci/results/tt") in out

    def stop(flow):
        raise AmtailError("stopped before the first job")

    monkeypatch.setattr(Flow, "run", stop)
    assert cli.main(["--build", str(build), "compare", "--corner", "ss", "--jobs", "1"]) == 2
    out = capsys.readouterr().out
    print(out.strip())
    assert (f"amtail: ss: brackets start cold because no stored contours of tt were found that match this spec, "
            f"kit and ngspice in {build}/ci/compare/predicted/results/tt") in out


@pytest.mark.parametrize("after, note", [("abc1234", False), ("def5678", True), ("abc1234+changes", True)])
def test_report_says_when_the_checkout_moved(spec, tmp_path, after, note):
    summary = report_summary()
    summary["identity"]["commit_at_end"] = after
    text = report.write(tmp_path, {"cells": {}}, summary, spec).read_text()
    corners = report.write_corners(tmp_path / "corners.md", {"tt": ({"cells": {}}, summary)}, "ci").read_text()
    sentence = f"The checkout moved to {after} while the run went on"
    print(f"{after}: {sentence in text}")
    assert (sentence in text) == note and (sentence in corners) == note
    assert "at commit abc1234" in text


@pytest.mark.parametrize("decks, reused, shown", [(12, 12, "cached"), (12, 11, "3"), (0, 0, "3")])
def test_corner_table_marks_a_stage_run_from_the_cache(tmp_path, decks, reused, shown):
    summary = report_summary()
    cost = {"wall_seconds": 5.0, "ngspice_cpu_seconds": 3.0 if reused < decks or not decks else 0.0, "decks": decks,
            "reused_decks": reused}
    summary["stage_seconds"] = {stage: dict(cost) for stage in ("arcs", "contour", "verify", "off-grid checks",
                                                                "testbench", "library checks")}
    text = report.write_corners(tmp_path / "corners.md", {"tt": ({"cells": {}}, summary)}, "ci").read_text()
    row = next(line for line in text.splitlines() if line.startswith("| tt |"))
    print(row)
    assert f"| {' / '.join([shown] * 6)} |" in row


def test_jobs_count_their_decks_and_those_reused():
    def work(_):
        for reused in (True, False, True):
            ngspice.count_deck(reused)

    done = jobs.run_all([jobs.Job("decks", "contour", work)], 1, log=jobs.LogLines(print))
    stages = {}
    jobs.add_costs(stages, done)
    print(stages)
    assert (done[0].decks, done[0].reused) == (3, 2)
    assert stages["contour"]["decks"] == 3 and stages["contour"]["reused_decks"] == 2
