# ngspice batch runs

import contextlib
import functools
import hashlib
import os
import re
import shutil
import signal
import subprocess
import threading
from pathlib import Path

from . import folders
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


def deck_counts():
    """Decks that the calling thread has asked for, and how many of them came from the cache."""
    return getattr(usage, "decks", 0), getattr(usage, "reused", 0)


def count_deck(reused):
    usage.decks = getattr(usage, "decks", 0) + 1
    usage.reused = getattr(usage, "reused", 0) + reused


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
    """(True, lines or parsed result) of a cache entry. An entry that cannot be read is deleted with one
    line of log, and (False, None) is returned, so that the deck is simulated again."""
    try:
        lines = check_output(stored.read_text(), tags, str(stored))
        return True, (parse(lines, str(stored)) if parse else lines)
    except (AmtailError, UnicodeDecodeError, OSError) as error:
        with contextlib.suppress(OSError):
            stored.unlink(missing_ok=True)
        reason = error if isinstance(error, AmtailError) else f"{stored}: {error}"
        print(f"ngspice: {reason}; the cache entry is dropped and the deck simulated again", flush=True)
        return False, None


def deck_folder(folder, key):
    """The folder a deck runs in: its job key below the folder given, so that two decks never share one."""
    return Path(folder) / key


def output_path(folder, key, cache, reused):
    """The file that holds a run's output: its cache entry where it was reused, else its ngspice.log."""
    if reused:
        return Path(cache) / f"{key}.out"
    return deck_folder(folder, key) / "ngspice.log"


# deck folders in use in this process, each with its lock and the count of runs that wait for it
claims = {}
claims_lock = threading.Lock()


@contextlib.contextmanager
def claimed(folder):
    """Hold a deck folder for one run, so that two threads that run the same deck in the same folder take
    turns, and the second one reuses the first one's output where the cache is on."""
    name = str(folder)
    with claims_lock:
        entry = claims.setdefault(name, [threading.Lock(), 0])
        entry[1] += 1
    try:
        with entry[0]:
            yield
    finally:
        with claims_lock:
            entry[1] -= 1
            if not entry[1]:
                del claims[name]


def run(deck, folder, spiceinit, tags, files=(), file_digests=None, cache=None, parse=None):
    """Run one deck in a folder of its own, named by its job key below folder, reusing a finished run with
    the same key.

    parse(lines, source) turns the protocol lines into the result. Without it the lines are returned."""
    folder = Path(folder)
    if stopped.is_set():
        raise NgspiceError(f"{folder}: not started, the run was stopped")
    key = job_key(deck, files, file_digests)
    place = deck_folder(folder, key)
    with claimed(place):
        result, reused = simulate(deck, place, spiceinit, tags, key, cache, parse)
    count_deck(reused)
    return result, key, reused


def prepare(deck, place, spiceinit):
    try:
        place.mkdir(parents=True, exist_ok=True)
        (place / "deck.sp").write_text(deck)
        shutil.copyfile(spiceinit, place / ".spiceinit")
    except OSError as error:
        raise NgspiceError(f"{error.filename or place}: cannot be written ({error.strerror or error})") from error


def simulate(deck, place, spiceinit, tags, key, cache, parse):
    if cache is not None:
        stored = Path(cache) / f"{key}.out"
        if stored.is_file():
            found, result = reuse(stored, tags, parse)
            if found:
                return result, True
    prepare(deck, place, spiceinit)

    # Start ngspice in its own session, because in batch mode it takes SIGINT as the end of
    # one transient and carries on with the deck. A Ctrl-C then reaches only Python, whose stop() kills it.
    log = place / "ngspice.log"
    try:
        handle = open(log, "w")
    except OSError as error:
        raise NgspiceError(f"{log}: cannot be written ({error.strerror or error})") from error
    with handle:
        with started_lock:
            if stopped.is_set():
                raise NgspiceError(f"{place}: not started, the run was stopped")
            process = subprocess.Popen([str(executable()), "-b", "deck.sp"], cwd=place, env=environment(),
                                       stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                       start_new_session=True, pass_fds=tuple(folders.held))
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
        entry = Path(cache) / f"{key}.out"
        temporary = Path(cache) / f"{key}.tmp{os.getpid()}.{threading.get_ident()}"
        try:
            Path(cache).mkdir(parents=True, exist_ok=True)
            temporary.write_text(text)
            temporary.replace(entry)
        except OSError as error:
            with contextlib.suppress(OSError):
                temporary.unlink(missing_ok=True)
            raise NgspiceError(f"{entry}: cannot be written ({error.strerror or error})") from error
    return result, False
