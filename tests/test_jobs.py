# Job control tests

import os
import re
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from amtail import cli
from amtail.errors import AmtailError

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tests" / "cases" / "interrupted_run.py"


def processes_in(folder):
    """IDs of the processes whose working folder lies in folder."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            if Path(os.readlink(entry / "cwd")).is_relative_to(folder):
                found.append(int(entry.name))
        except OSError:
            continue
    return found


def default_interrupt():
    # A run started in the background from a script inherits SIGINT as ignored, so the child takes back
    # the default handling and the test judges the run rather than how CI was started.
    signal.signal(signal.SIGINT, signal.SIG_DFL)


def start(tmp_path, *mode):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.Popen([sys.executable, str(SCRIPT), str(tmp_path), *mode], cwd=ROOT, env=env, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, start_new_session=True,
                            preexec_fn=default_interrupt)


def clean_up(run, tmp_path):
    """Kill what the run left behind, and return the process IDs of the ngspice runs it left."""
    left = processes_in(tmp_path)
    for pid in left:
        os.kill(pid, signal.SIGKILL)
    if run.poll() is None:
        os.killpg(run.pid, signal.SIGKILL)
        run.wait()
    return left


@pytest.mark.flow
@pytest.mark.parametrize("number", [signal.SIGINT, signal.SIGTERM])
def test_interrupt_ends_the_run(tmp_path, number):
    run = start(tmp_path)
    try:
        # wait for the first deck to run, in the folder named by its job key
        deadline = time.monotonic() + 60
        while not (any((tmp_path / "job0" / "first").glob("*/ngspice.log")) and processes_in(tmp_path)):
            assert run.poll() is None, run.stdout.read()
            assert time.monotonic() < deadline, "the first deck did not start"
            time.sleep(0.1)
        print(f"ngspice {processes_in(tmp_path)} running, sending {number.name} to the run's process group")

        # signal the whole process group, as a terminal's Ctrl-C does
        os.killpg(run.pid, number)
        start_time = time.monotonic()
        output, _ = run.communicate(timeout=10)
        seconds = time.monotonic() - start_time
    finally:
        left = clean_up(run, tmp_path)
    print(output)
    print(f"run ended {seconds:.2f} s after the interrupt with exit code {run.returncode}")
    assert seconds < 5
    assert run.returncode != 0
    assert not left, f"ngspice {left} still running"
    assert "run interrupted after 0 of 4 jobs" in output
    assert "job0 second" in output and "the run was stopped" in output
    assert sorted(p.name for p in tmp_path.iterdir()) == ["job0"]
    assert sorted(p.name for p in (tmp_path / "job0").iterdir()) == ["first"]


@pytest.mark.flow
def test_failed_job_stops_the_others(tmp_path):
    run = start(tmp_path, "fail")
    try:
        output, _ = run.communicate(timeout=120)
    finally:
        left = clean_up(run, tmp_path)
    print(output)
    assert run.returncode == 2
    assert not left, f"ngspice {left} still running"
    assert "amtail: error: failing job job0 failed: planted failure" in output
    assert "run stopped after 0 of 3 jobs, 2 others ended" in output

    # the jobs' own lines can interleave, so count them by their ends
    stopped = re.findall(r"/first/[0-9a-f]{64}/ngspice.log: ngspice was stopped", output)
    assert len(stopped) == 2, "both running decks must be stopped"
    assert output.count("/second: not started, the run was stopped") == 2, "no later deck may start"
    for name in ("job1", "job2"):
        assert sorted(p.name for p in (tmp_path / name).iterdir()) == ["first"]


@pytest.mark.parametrize("error, shown", [(AmtailError("no deck"), "no deck"), (TypeError("bad value"), "bad value")])
def test_failed_job_is_named_and_ngspice_can_run_again(error, shown):
    from amtail import jobs, ngspice

    def fail(_):
        raise error

    lines = []
    work = [jobs.Job("good", "check", lambda _: 1), jobs.Job("bad", "check", fail)]
    with pytest.raises(jobs.JobFailed, match=f"check job bad failed: {shown}"):
        jobs.run_all(work, 1, log=jobs.LogLines(lines.append))
    print("\n".join(lines))
    assert not ngspice.stopped.is_set()
    assert any("Traceback" in line for line in lines) == isinstance(error, TypeError)


def raising(error):
    def handler(arguments):
        raise error

    return handler


def test_interrupt_exits_with_130(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(cli, "kit_command", raising(KeyboardInterrupt()))
    assert cli.main(["--build", str(tmp_path), "kit"]) == 130
    assert capsys.readouterr().err == "amtail: interrupted\n"


def test_failure_still_exits_with_2(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(cli, "kit_command", raising(AmtailError("no kit")))
    assert cli.main(["--build", str(tmp_path), "kit"]) == 2
    assert capsys.readouterr().err == "amtail: error: no kit\n"


# Corners side by side

def test_later_corner_waits_for_the_first_corners_contours(tmp_path, monkeypatch):
    import copy
    import shutil

    from amtail import jobs, ngspice
    from amtail import spec as specs
    from amtail.flow import Flow
    from test_contour import HYPERBOLA

    # Record every ngspice start and end through a wrapper around the real one. The version and digest
    # are cached first, so that later tests keep the real ngspice's job keys.
    ngspice.version(), ngspice.executable_digest()
    log = tmp_path / "runs.log"
    monkeypatch.setenv("AMTAIL_RUN_LOG", str(log))
    monkeypatch.setenv("AMTAIL_REAL_NGSPICE", shutil.which("ngspice"))
    monkeypatch.setattr(ngspice, "executable", lambda: ROOT / "tests/cases/recording_ngspice.sh")

    # one 2 x 2 grid at both corners, so every ss point reads tt's same point and its predecessor
    spec = copy.deepcopy(specs.load())
    sample = dict(constraint_index_1=[0.0381, 0.0576], constraint_index_2=[0.0576, 0.0966],
                  full_contours=[[0.0381, 0.0576]], offgrid=[[0.04785, 0.0771]],
                  testbench_points=[[0.0381, 0.0576], [0.0576, 0.0966]])
    spec["profiles"]["ci"].update(sample, corner={"ss": dict(sample)})
    tt = Flow(spec, "ci", "tt", tmp_path / "build", cache=False, log=print, analytic=HYPERBOLA)
    tt_jobs, _ = tt.jobs()
    ss = Flow(spec, "ci", "ss", tmp_path / "build", cache=False, log=print, analytic=HYPERBOLA,
              first_corner=tt.traced, first_jobs=tt.trace_jobs)
    ss_jobs, ss_plan = ss.jobs()

    # note when each tt trace job has stored its contour
    for job in tt_jobs:
        if job.stage == "contour":
            def noted(result, function=job.function, name=job.name):
                traced = function(result)
                with open(log, "a") as handle:
                    handle.write(f"stored {name}\n")
                return traced
            job.function = noted

    # give ss the first places on the pool, so that only the waits hold it back
    print(f"running {len(tt_jobs)} tt and {len(ss_jobs)} ss jobs on four workers")
    jobs.run_all(ss_jobs + tt_jobs, 4, log=jobs.LogLines(print))
    events = log.read_text().splitlines()
    checked = 0
    for job in [j for j in ss_jobs if j.stage == "contour"]:
        starts = [i for i, line in enumerate(events) if line.startswith(f"start {job.folder}/")]
        assert starts, f"{job.name} ran no deck"
        for wait in job.waits:
            stored = events.index(f"stored {wait.name}")
            print(f"{job.name}: first deck at event {starts[0]}, {wait.name} stored at event {stored}")
            assert stored < starts[0]
            checked += 1
    # the first point reads one tt contour, each other point and the off-grid point two
    assert checked == 2 * (1 + 2 + 2 + 2 + 2)

    # the corner rule was used where tt's contours were read
    found = ss.finish(ss_jobs, ss_plan)
    point = [p for p in found["cells"]["sg13g2_dfrbp_1"]["D"]["grid"] if (p["captured"], p["i"], p["j"]) == (1, 1, 0)]
    assert "corner" in point[0]["contour"]["sources"]


def test_signal_taken_by_a_worker_thread_still_stops_the_run():
    # The kernel may hand a process's SIGTERM to any thread. Send it to the worker itself, which then waits
    # for the stop that the main thread's handler brings, for at most 20 s.
    from amtail import jobs, ngspice

    def work(_):
        # let the main thread reach its wait first
        time.sleep(0.5)
        signal.pthread_kill(threading.get_ident(), signal.SIGTERM)
        return ngspice.stopped.wait(20)

    job = jobs.Job("worker", "signal", work)
    before = signal.getsignal(signal.SIGTERM)
    jobs.stop_on_terminate()
    started = time.monotonic()
    try:
        with pytest.raises(KeyboardInterrupt):
            jobs.run_all([job], 1, log=sys.stdout)
    finally:
        signal.signal(signal.SIGTERM, before)
        ngspice.resume()
    seconds = time.monotonic() - started
    print(f"the run stopped {seconds:.2f} s after it started, 0.5 s of which the worker slept")
    assert job.result is True
    assert seconds < 10


def test_every_cell_waits_for_the_capacitance_driver(tmp_path):
    # The arcs job of every cell but the driver takes the driver's result, and a profile without the driver is
    # refused before any job runs.
    import copy
    from types import SimpleNamespace

    from amtail import jobs
    from amtail import spec as specs
    from amtail.flow import Flow

    spec = copy.deepcopy(specs.load())
    handed = {}

    def characterise(kit, spec, cell, corner, folder, cache, grid, driver):
        handed[cell] = driver
        return {"cell": cell}

    stub = SimpleNamespace(characterise=characterise, delay_grid=lambda kit, profile: ([0.0186], [0.001]))
    flow = Flow(spec, "ci", "tt", tmp_path / "build", cache=False, log=print)
    found, (_, arc_jobs) = flow.jobs(stub)
    driver = spec["arcs"]["capacitance_driver"]
    print(f"arcs jobs in order: {list(arc_jobs)}")
    assert list(arc_jobs)[0] == driver and len(arc_jobs) == 2
    assert arc_jobs[driver].after is None
    assert all(job.after is arc_jobs[driver] for cell, job in arc_jobs.items() if cell != driver)
    jobs.run_all(list(arc_jobs.values()), 2)
    assert handed == {driver: None, "sg13g2_dfrbp_1": {"cell": driver}}

    spec["profiles"]["ci"]["combinational"] = []
    with pytest.raises(AmtailError, match=f"arcs.capacitance_driver: {driver} is not a cell of the profile ci"):
        Flow(spec, "ci", "tt", tmp_path / "other", cache=False, log=print).jobs(stub)
