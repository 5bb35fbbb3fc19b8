# Build folder

import fcntl
import os
import re
from contextlib import contextmanager
from pathlib import Path

from .errors import BuildError
from .kit import sha256

LOCK = "amtail.lock"

# names below the build folder that a profile folder must not take: the shared job cache, signoff's
# own folder and the folders that setuptools builds into
RESERVED = ("cache", "signoff", "lib")
PROFILE_NAME = re.compile(r"[A-Za-z0-9][A-Za-z0-9_-]*")


# Layout

def profile_folder(build, profile):
    if not PROFILE_NAME.fullmatch(profile) or profile in RESERVED or profile.startswith("bdist"):
        raise BuildError(f"profile {profile!r} cannot name a folder of its own below {build}")
    return Path(build) / profile


def cache_folder(build):
    return Path(build) / "cache"


def results_folder(build, profile, corner):
    return profile_folder(build, profile) / "results" / corner


def gates_path(build, profile, corner):
    return results_folder(build, profile, corner) / "gates.json"


def library_path(build, profile, corner):
    return profile_folder(build, profile) / "lib" / corner / f"amtail_{corner}.lib"


def report_folder(build, profile, corner):
    return profile_folder(build, profile) / "report" / corner


def runs_folder(build, profile, corner):
    return profile_folder(build, profile) / "runs" / corner


def checks_folder(build, profile, corner):
    return profile_folder(build, profile) / "paths" / corner


# One command a build folder

# descriptors of the locks this process holds
held = []

def holder(path):
    try:
        return path.read_text().strip() or "unknown"
    except (OSError, UnicodeDecodeError):
        return "unknown"


@contextmanager
def locked(build):
    """Hold the build folder's lock for one command, or refuse at once where another command holds it.

    The lock is an flock on an open file, so the kernel drops it once every process that holds the file has
    ended, however it ends. ngspice inherits the file (see ngspice.run), because a run killed with SIGKILL
    leaves its ngspice running in its deck folder, and no other command may use the folder until it ends."""
    folder = Path(build)
    path = folder / LOCK
    try:
        folder.mkdir(parents=True, exist_ok=True)
        descriptor = os.open(path, os.O_RDWR | os.O_CREAT | os.O_CLOEXEC, 0o644)
    except OSError as error:
        raise BuildError(f"{path}: cannot be opened ({error.strerror or error})") from error
    try:
        try:
            fcntl.flock(descriptor, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            raise BuildError(f"build folder {folder} is in use by another amtail command (process "
                             f"{holder(path)}); wait for it to end or give another --build") from None

        # Note the holder for a refused command's message. The note is left out on a full disk, because
        # the lock holds without it.
        try:
            os.ftruncate(descriptor, 0)
            os.pwrite(descriptor, f"{os.getpid()}\n".encode(), 0)
        except OSError:
            pass
        held.append(descriptor)
        yield path
    finally:
        if descriptor in held:
            held.remove(descriptor)
        os.close(descriptor)


# Whole files

def temporary_path(path):
    return Path(path).with_name(Path(path).name + ".tmp")


def replace(path, fill):
    """Write a file through a temporary beside it, so that a reader never finds half of it. fill(temporary)
    writes the content. Where that fails, the temporary is removed and the file is named in one line."""
    path = Path(path)
    temporary = temporary_path(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        fill(temporary)
        temporary.replace(path)
    except OSError as error:
        try:
            temporary.unlink(missing_ok=True)
        except OSError:
            pass
        raise BuildError(f"{path}: cannot be written ({error.strerror or error})") from error
    return path


def replace_text(path, text):
    return replace(path, lambda temporary: temporary.write_text(text))


# Files a verdict was given on

def relative(root, path):
    try:
        return Path(path).relative_to(root).as_posix()
    except ValueError:
        return Path(path).as_posix()


def digests(root, paths):
    """SHA-256 of each file, by its name below root."""
    found = {}
    for path in paths:
        try:
            found[relative(root, path)] = sha256(path)
        except OSError as error:
            raise BuildError(f"{path}: cannot be read ({error.strerror or error})") from error
    return found


def digest_problem(root, judge, judged, read):
    """Reason why the files read now are not the files that judge (a gates.json) gave its verdict on, else
    None. judged maps each file's name below root to its SHA-256, and read lists the files read now."""
    for name, digest in sorted(judged.items()):
        path = Path(root) / name
        if not path.is_file():
            return f"{path}: judged by {judge} and no longer there; run amtail run again"
        now = sha256(path)
        if now != digest:
            return (f"{path}: changed since {judge} judged it (sha256 {now[:12]}, judged {digest[:12]}); "
                    f"run amtail run again")
    for path in read:
        if relative(root, path) not in judged:
            return f"{path}: not judged by {judge}; run amtail run again"
    return None
