# Amtail command

import argparse
import datetime
import json
import subprocess
import sys
import time
from pathlib import Path

from . import gates as gatelib
from . import liberty
from . import ngspice
from . import spec as speclib
from .errors import AmtailError
from .flow import Flow, write_json
from .jobs import cores


def git_commit():
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    except OSError:
        return "unknown"
    if result.returncode != 0:
        return "unknown"
    return result.stdout.strip() + ("+changes" if dirty.stdout.strip() else "")


def log(text):
    print(text, flush=True)


def write_library(spec, kit, profile_name, corner, results, build):
    library = Path(build) / "lib" / corner / f"amtail_{corner}.lib"
    generator = (f"Written by amtail from the {profile_name} profile at commit {git_commit()} "
                 f"with {ngspice.version()} on {datetime.date.today().isoformat()}")
    liberty.write(library, kit, spec, corner, spec["profiles"][profile_name], results["cells"],
                  results["arcs"], generator)
    log(f"amtail: wrote {library}")
    return library


def run(arguments):
    from . import arcs as arcs_module
    from . import report as report_module

    spec = speclib.load(arguments.spec)
    if arguments.profile not in spec["profiles"]:
        raise AmtailError(f"{arguments.spec}: no profile {arguments.profile}")
    corners = arguments.corner or spec["profiles"][arguments.profile]["corners"]
    build = Path(arguments.build)
    started = time.time()
    status = 0
    for corner in corners:
        log(f"amtail: {arguments.profile}-{corner} with {arguments.jobs} jobs, build folder {build}")
        flow = Flow(spec, arguments.profile, corner, build, arguments.jobs, cache=not arguments.no_cache, log=log)
        results = flow.run(arcs_module)
        found, kit_rows = gatelib.judge_contours(spec, flow.kit, results)
        library = write_library(spec, flow.kit, arguments.profile, corner, results, build)
        more, rows = gatelib.judge_library(
            spec, flow.kit, corner, results, library, build / "paths" / corner, flow.stage_seconds, flow.cache)
        found += more

        # report
        identity = {"profile": arguments.profile, "corner": corner, "jobs": arguments.jobs,
                    "commit": git_commit(), "ngspice": ngspice.version(),
                    "date": datetime.date.today().isoformat(), "spec_digest": spec["digest"],
                    "cache": not arguments.no_cache, "decks": flow.decks, "reused_decks": flow.reused}
        summary = {"identity": identity, "gates": [g.__dict__ for g in found], "kit_rows": kit_rows, **rows,
                   "stage_seconds": flow.stage_seconds, "wall_seconds": time.time() - started,
                   "library": str(library)}
        write_json(build / "results" / corner / "gates.json", summary)
        report_module.write(build / "report" / corner, results, summary, spec)
        status = max(status, gatelib.verdict(found))
    return status


def read_result(path):
    if not path.is_file():
        raise AmtailError(f"{path}: no results; run amtail run first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise AmtailError(f"{path}: cannot be read: {error}") from error


def load_results(build, corner, profile):
    results = {"cells": {}, "arcs": {}}
    folder = Path(build) / "results" / corner
    for cell in profile["cells"]:
        results["cells"][cell] = read_result(folder / cell / "contour.json")
    for cell in profile["cells"] + profile["combinational"]:
        results["arcs"][cell] = read_result(folder / cell / "arcs.json")
    return results


def liberty_command(arguments):
    """Write the Liberty again from stored results, and judge what reads it."""
    from .kit import Kit

    spec = speclib.load(arguments.spec)
    profile = spec["profiles"][arguments.profile]
    status = 0
    for corner in arguments.corner or profile["corners"]:
        kit = Kit(spec["corner"][corner])
        results = load_results(arguments.build, corner, profile)
        library = write_library(spec, kit, arguments.profile, corner, results, arguments.build)
        if arguments.check:
            found, _ = gatelib.judge_library(spec, kit, corner, results, library,
                                             Path(arguments.build) / "paths" / f"{corner}-check", {},
                                             Path(arguments.build) / "cache")
            status = max(status, gatelib.verdict(found))
    return status


def publish_command(arguments):
    """Write the short report of the last run, with signoff's verdict and figures, to a committed folder."""
    from . import report as report_module

    spec = speclib.load(arguments.spec)
    profile = spec["profiles"][arguments.profile]
    for corner in arguments.corner or profile["corners"]:
        results = load_results(arguments.build, corner, profile)
        summary = read_result(Path(arguments.build) / "results" / corner / "gates.json")
        signoff = read_result(Path(arguments.build) / "signoff" / "amtail" / "report.json")
        summary["signoff"] = {"verdict": signoff["verdict"], "figures": signoff["figures"]}
        target = Path(arguments.to) / f"{arguments.profile}-{corner}"
        report_module.write(target, results, summary, spec)
        log(f"amtail: report written to {target}")
    return 0


def kit_command(arguments):
    from .kit import Kit, REQUIRED_CELLS
    spec = speclib.load(arguments.spec)
    for corner in arguments.corner or ["tt"]:
        kit = Kit(spec["corner"][corner], REQUIRED_CELLS + list(arguments.cell or []))
        path = Path(arguments.build) / f"kit_{corner}.json"
        kit.write(path)
        log(f"amtail: {corner}: {len(kit.present)} cells confirmed, written to {path}")
        for cell, reason in kit.absent.items():
            log(f"amtail: {corner}: {cell} is absent: {reason}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="amtail", description="Setup-hold contours of the SG13G2 sequential cells")
    parser.add_argument("--spec", default="spec/amtail.toml")
    parser.add_argument("--build", default="build")
    commands = parser.add_subparsers(dest="command", required=True)

    run_parser = commands.add_parser("run", help="characterise a profile and write its Liberty")
    run_parser.add_argument("--profile", default="ci")
    run_parser.add_argument("--corner", action="append")
    run_parser.add_argument("--jobs", type=int, default=cores())
    run_parser.add_argument("--no-cache", action="store_true")
    run_parser.set_defaults(handler=run)

    liberty_parser = commands.add_parser("liberty", help="write the Liberty again from stored results")
    liberty_parser.add_argument("--profile", default="ci")
    liberty_parser.add_argument("--corner", action="append")
    liberty_parser.add_argument("--check", action="store_true", help="also judge it with OpenSTA and Yosys")
    liberty_parser.set_defaults(handler=liberty_command)

    publish_parser = commands.add_parser("publish", help="write the short report with the sign-off figures")
    publish_parser.add_argument("--profile", default="ci")
    publish_parser.add_argument("--corner", action="append")
    publish_parser.add_argument("--to", default="reports")
    publish_parser.set_defaults(handler=publish_command)

    kit_parser = commands.add_parser("kit", help="confirm the cells in the kit and record its facts")
    kit_parser.add_argument("--corner", action="append")
    kit_parser.add_argument("--cell", action="append")
    kit_parser.set_defaults(handler=kit_command)

    arguments = parser.parse_args(argv)
    try:
        return arguments.handler(arguments)
    except AmtailError as error:
        print(f"amtail: error: {error}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        print("amtail: interrupted", file=sys.stderr)
        return 130


if __name__ == "__main__":
    sys.exit(main())
