# Job control

import os
import signal
import sys
import time
import traceback
from concurrent.futures import ThreadPoolExecutor, FIRST_COMPLETED, wait

from . import ngspice
from .errors import AmtailError


# how often the waiting main thread wakes to take a signal
WAKE_SECONDS = 0.2


class JobFailed(AmtailError):
    pass


def cores():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


class Job:
    """One unit of work on the pool. It starts once after and every job of waits are done, and gets the
    result of after. A job with follow set returns a list of further jobs, which join the run."""

    def __init__(self, name, stage, function, after=None, waits=(), follow=False):
        self.name = name
        self.stage = stage
        self.function = function
        self.after = after
        self.waits = list(waits)
        self.follow = follow
        self.result = None
        self.seconds = 0.0
        self.cpu_seconds = 0.0
        self.decks = 0
        self.reused = 0

    def ready(self, done):
        if self.after is not None and id(self.after) not in done:
            return False
        return all(id(job) in done for job in self.waits)

    def __call__(self):
        # A job keeps its pool thread until it returns, so the change in the thread's
        # ngspice total is the CPU time of this job's own runs.
        start = time.time()
        spent = ngspice.cpu_seconds()
        decks, reused = ngspice.deck_counts()
        self.result = self.function(self.after.result if self.after is not None else None)
        self.seconds = time.time() - start
        self.cpu_seconds = ngspice.cpu_seconds() - spent
        self.decks = ngspice.deck_counts()[0] - decks
        self.reused = ngspice.deck_counts()[1] - reused
        return self


def interrupt(signum, frame):
    raise KeyboardInterrupt


def stop_on_terminate():
    """Treat SIGTERM as Ctrl-C, because ngspice runs in its own session and a terminated run must end it too."""
    signal.signal(signal.SIGTERM, interrupt)


def run_all(jobs, workers, log=sys.stdout):
    """Run jobs on one pool, each once the jobs it waits for are done; the first failure stops the run.

    Jobs start in the order given among those ready. A failure or an interrupt ends the ngspice runs in
    progress, and no queued job starts. Returns every job run, the followers included."""
    pending = list(jobs)
    every = list(jobs)
    done = set()
    running = {}
    total = len(jobs)
    finished = 0
    failure = None
    pool = ThreadPoolExecutor(max_workers=max(1, workers))
    try:
        while (pending or running) and failure is None:
            ready = [j for j in pending if j.ready(done)]
            for job in ready:
                pending.remove(job)
                running[pool.submit(job)] = job
            if not running:
                failure = JobFailed("jobs wait on predecessors that never run")
                break
            # Wake now and then, because a signal that the kernel hands to a worker thread is only acted on
            # when this thread runs again, and a wait without a timeout would last until a job ends.
            finished_now = set()
            while not finished_now:
                finished_now, _ = wait(list(running), timeout=WAKE_SECONDS, return_when=FIRST_COMPLETED)
            for future in finished_now:
                job = running.pop(future)
                error = future.exception()
                if error is not None:
                    print(f"[{finished + 1}/{total}] {job.stage} {job.name} FAILED: {error}", file=log, flush=True)
                    if not isinstance(error, AmtailError):
                        print("".join(traceback.format_exception(error)), file=log, flush=True)
                    failure = JobFailed(f"{job.stage} job {job.name} failed: {error}")
                    failure.__cause__ = error
                    break
                finished += 1
                done.add(id(job))
                print(f"[{finished}/{total}] {job.stage} {job.name} done in {job.seconds:.1f} s", file=log, flush=True)
                if job.follow:
                    followers = list(job.result or [])
                    pending += followers
                    every += followers
                    total += len(followers)
    except BaseException:
        # Kill ngspice before the pool is shut down, because shutdown waits for the jobs in progress.
        ngspice.stop()
        pool.shutdown(wait=True, cancel_futures=True)
        print(f"run interrupted after {finished} of {total} jobs", file=log, flush=True)
        raise
    if failure is not None:
        # End the other jobs' runs as an interrupt does, then let this process run ngspice again.
        stopped = sum(future.running() for future in running)
        ngspice.stop()
        pool.shutdown(wait=True, cancel_futures=True)
        ngspice.resume()
        print(f"run stopped after {finished} of {total} jobs, {stopped} others ended", file=log, flush=True)
        raise failure
    pool.shutdown(wait=True, cancel_futures=True)
    return every


def add_cost(stage_seconds, stage, wall_seconds, cpu_seconds, decks=0, reused=0):
    """Add wall and ngspice CPU seconds, and the decks run and reused from the cache, to a stage."""
    cost = stage_seconds.setdefault(stage, {"wall_seconds": 0.0, "ngspice_cpu_seconds": 0.0, "decks": 0,
                                            "reused_decks": 0})
    cost["wall_seconds"] += wall_seconds
    cost["ngspice_cpu_seconds"] += cpu_seconds
    cost["decks"] += decks
    cost["reused_decks"] += reused


def add_costs(stage_seconds, jobs):
    """Add the costs of finished jobs to their stages."""
    for job in jobs:
        add_cost(stage_seconds, job.stage, job.seconds, job.cpu_seconds, job.decks, job.reused)


class LogLines:
    """A file-like sink for run_all that hands each line to a log function."""

    def __init__(self, log):
        self.log = log

    def write(self, text):
        if text.strip():
            self.log(text.rstrip("\n"))

    def flush(self):
        pass
