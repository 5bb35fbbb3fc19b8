# ngspice batch runs

import functools
import hashlib
import os
import re
import shutil
import signal
import subprocess
import threading
from pathlib import Path

from .errors import AmtailError, NgspiceError
from .kit import KIT, sha256

# lines that ngspice prints on the way and that mean nothing is wrong
HARMLESS = [
    re.compile(r"^\s*$"),
    re.compile(r"^Note: "),
    re.compile(r"^Circuit: "),
    re.compile(r"^Doing analysis at TEMP"),
    re.compile(r"^Using SPARSE"),
    re.compile(r"^Initial Transient Solution"),
    re.compile(r"^-+$"),
    re.compile(r"^Node\s+Voltage"),
    re.compile(r"^----\s+-------"),
    re.compile(r"^\S+\s+[-+0-9.eE]+$"),
    re.compile(r"^ Reference value"),
    re.compile(r"^No\. of Data Rows"),
    re.compile(r"^\S+\s+=\s+[-+0-9.eE]+(\s+(at|from|targ|trig)=\s*[-+0-9.eE]+)*\s*$"),
    re.compile(r"^ngspice-\S+ done"),
    re.compile(r"^\s*Reference value"),
    re.compile(r"^Warning: .*has no DC value"),
    re.compile(r"^Supplies reduced|^Source Stepping|^Transient op started|^Transient op finished"),
    re.compile(r"^(Trying|gmin|Gmin|Starting|Completed) "),
]
# "not available" is the only line ngspice prints when a condition reads an unknown vector
FATAL = re.compile(r"error|fatal|abort|too small|singular|not found|no such|cannot|failed|invalid|unknown"
                   r"|not available", re.I)

# ngspice CPU seconds of the runs made by each thread
usage = threading.local()

# ngspice processes started and not yet reaped, by process ID
started = {}
started_lock = threading.Lock()
stopped = threading.Event()


@functools.cache
def executable():
    path = shutil.which("ngspice")
    if not path:
        raise NgspiceError("ngspice is not on PATH; install ngspice 45")
    return Path(path)


@functools.cache
def version():
    result = subprocess.run([str(executable()), "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    match = re.search(r"ngspice-(\d+)", result.stdout + result.stderr)
    if not match:
        raise NgspiceError("cannot read the ngspice version")
    return f"ngspice-{match.group(1)}"


@functools.cache
def executable_digest():
    return sha256(executable())


def job_key(deck, files, file_digests=None):
    """Digest of everything a run depends on: the deck, every file it reads, and the simulator."""
    digest = hashlib.sha256()
    digest.update(deck.encode())
    digest.update(version().encode())
    digest.update(executable_digest().encode())
    known = file_digests or {}
    for path in sorted(str(p) for p in files):
        digest.update(path.encode())
        digest.update((known.get(path) or sha256(path)).encode())
    return digest.hexdigest()


def environment():
    env = dict(os.environ)
    env["PDK"] = KIT
    env["OMP_NUM_THREADS"] = "1"
    return env


def check_output(text, tags, source):
    """Protocol lines of the deck, with every other line harmless or a reason to fail."""
    lines = []
    finished = False
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        head = stripped.split(" ", 1)[0]
        if head in tags:
            lines.append(stripped)
            continue
        if head == "AMTAIL_END":
            finished = True
            continue
        if head == "AMTAIL_ERROR":
            raise NgspiceError(f"{source}:{number}: the deck stopped: {stripped}")
        if FATAL.search(stripped) and not any(p.match(line) for p in HARMLESS[:1]):
            raise NgspiceError(f"{source}:{number}: {stripped}")
    if not finished:
        raise NgspiceError(f"{source}: the deck did not reach its end")
    return lines


def cpu_seconds():
    """User and system seconds of every ngspice run that the calling thread has made."""
    return getattr(usage, "seconds", 0.0)


def kill(pid):
    try:
        os.killpg(pid, signal.SIGKILL)
    except ProcessLookupError:
        pass


def stop():
    """End every ngspice process that is still running and refuse to start another in this process."""
    with started_lock:
        stopped.set()
        for pid in started:
            kill(pid)


def resume():
    """Let ngspice start again after stop(), once every job that ran it has ended."""
    with started_lock:
        stopped.clear()


def reuse(stored, tags, parse):
    """Lines or parsed result of a cache entry; an entry that cannot be read is deleted."""
    try:
        lines = check_output(stored.read_text(), tags, str(stored))
        return parse(lines, str(stored)) if parse else lines
    except (AmtailError, UnicodeDecodeError) as error:
        stored.unlink(missing_ok=True)
        raise NgspiceError(f"{stored}: cache entry dropped, the next run simulates again ({error})") from error


def run(deck, folder, spiceinit, tags, files=(), file_digests=None, cache=None, parse=None):
    """Run one deck in its own folder, reusing a finished run with the same key.

    parse(lines, source) turns the protocol lines into the result. Without it the lines are returned."""
    folder = Path(folder)
    if stopped.is_set():
        raise NgspiceError(f"{folder}: not started, the run was stopped")
    key = job_key(deck, files, file_digests)
    if cache is not None:
        stored = Path(cache) / f"{key}.out"
        if stored.is_file():
            return reuse(stored, tags, parse), key, True
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    shutil.copyfile(spiceinit, folder / ".spiceinit")

    # Start ngspice in its own session, because in batch mode it takes SIGINT as the end of
    # one transient and carries on with the deck. A Ctrl-C then reaches only Python, whose stop() kills it.
    log = folder / "ngspice.log"
    with open(log, "w") as handle:
        with started_lock:
            if stopped.is_set():
                raise NgspiceError(f"{folder}: not started, the run was stopped")
            process = subprocess.Popen([str(executable()), "-b", "deck.sp"], cwd=folder, env=environment(),
                                       stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                       start_new_session=True)
            started[process.pid] = process

        # Wait for the exit without reaping, and leave the registry before reaping, so that stop()
        # never signals a process ID that is free again. Reap with wait4 rather than through Popen,
        # because only wait4 returns the resource usage of that one process.
        try:
            os.waitid(os.P_PID, process.pid, os.WEXITED | os.WNOWAIT)
        except BaseException:
            kill(process.pid)
            with started_lock:
                del started[process.pid]
            process.wait()
            raise
        with started_lock:
            del started[process.pid]
        _, status, resources = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    usage.seconds = cpu_seconds() + resources.ru_utime + resources.ru_stime

    # check the output
    text = log.read_text()
    if process.returncode < 0 and stopped.is_set():
        raise NgspiceError(f"{log}: ngspice was stopped")
    if process.returncode != 0:
        tail = " | ".join(text.strip().splitlines()[-3:])
        raise NgspiceError(f"{log}: ngspice exited with {process.returncode}: {tail}")
    lines = check_output(text, tags, str(log))
    result = parse(lines, str(log)) if parse else lines

    # store only output that was read without fault
    if cache is not None:
        Path(cache).mkdir(parents=True, exist_ok=True)
        temporary = Path(cache) / f"{key}.tmp{os.getpid()}.{threading.get_ident()}"
        temporary.write_text(text)
        temporary.replace(Path(cache) / f"{key}.out")
    return result, key, False
