# Yosys and OpenSTA runs

import os
import re
import shutil
import subprocess
from pathlib import Path

from . import PACKAGE
from .errors import AmtailError, LibertyError

PATHS_SCRIPT = PACKAGE / "sta/paths.tcl"
TOOL_TIMEOUT = 1800
COMPLAINT = re.compile(r"\b(warning|error)\b", re.I)


class FlowError(AmtailError):
    """Yosys or OpenSTA failed, complained, or printed something that cannot be read."""


def executable(name):
    path = shutil.which(name)
    if not path:
        raise FlowError(f"{name} is not on PATH")
    return path


def run_tool(command, folder, env, log_name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    merged = dict(os.environ)
    merged.update(env)
    try:
        result = subprocess.run(
            command, cwd=folder, env=merged, capture_output=True, text=True,
            stdin=subprocess.DEVNULL, timeout=TOOL_TIMEOUT,
        )
    except subprocess.TimeoutExpired as error:
        raise FlowError(f"{command[0]} ran past {TOOL_TIMEOUT} s in {folder}") from error
    text = result.stdout + result.stderr
    log = folder / log_name
    log.write_text(text)
    if result.returncode != 0:
        tail = " | ".join(text.strip().splitlines()[-3:])
        raise FlowError(f"{log}: {Path(command[0]).name} exited with {result.returncode}: {tail}")
    lines = text.splitlines()
    if "AMTAIL_END" not in (line.strip() for line in lines):
        raise FlowError(f"{log}: the script did not reach its end")
    return lines, log


def sta_command(script):
    return [executable("sta"), "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)]


def reject_complaints(lines, log):
    found = [line.strip() for line in lines if COMPLAINT.search(line)]
    if found:
        raise FlowError(f"{log}: OpenSTA complained: {found[0]}" + (f" (and {len(found) - 1} more)" if len(found) > 1 else ""))


def check_read(liberty_path, folder):
    """Have OpenSTA read one Liberty alone, failing on any warning or error."""
    liberty_path = Path(liberty_path)
    if not liberty_path.is_file():
        raise LibertyError(f"{liberty_path}: no such Liberty file")
    env = {"AMTAIL_MODE": "read", "AMTAIL_LIBERTY": str(liberty_path.resolve())}
    lines, log = run_tool(sta_command(PATHS_SCRIPT), folder, env, "sta_read.log")
    reject_complaints(lines, log)
    return {"liberty": str(liberty_path), "log": str(log)}
