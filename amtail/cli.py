# Amtail command

import argparse
import datetime
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import folders
from . import gates as gatelib
from . import kit as kits
from . import liberty
from . import measure
from . import ngspice
from . import results as stored
from . import schema
from . import spec as speclib
from .contour import Arc, from_summary
from .errors import AmtailError
from .flow import Flow
from .jobs import Job, LogLines, add_cost, cores, run_all, stop_on_terminate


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


def checked(spec, kit, profile_name, corner, results, pending):
    """The stored results that may be judged and written, less what the pending list names."""
    kept, omitted = stored.check(spec, kit, profile_name, results, gatelib.listed_rows(pending), corner=corner)
    for key in omitted:
        log(f"amtail: {corner}: {key} is on the pending list and left out of the library")
    return kept


def drop_library(build, profile_name, corner):
    """Remove a corner's library, so that none is left that its present results would not write."""
    library = folders.library_path(build, profile_name, corner)
    if library.is_file():
        library.unlink()
        log(f"amtail: {corner}: removed {library}")
    folders.temporary_path(library).unlink(missing_ok=True)


def drop_verdict(build, profile_name, corner):
    """Remove a corner's gates.json and report, so that no verdict is left beside results it did not judge."""
    gates = folders.gates_path(build, profile_name, corner)
    report = folders.report_folder(build, profile_name, corner)
    if gates.is_file():
        gates.unlink()
        log(f"amtail: {corner}: removed {gates}")
    if report.is_dir():
        shutil.rmtree(report)
        log(f"amtail: {corner}: removed {report}")


def write_library(spec, kit, profile_name, corner, kept, build, commit):
    library = folders.library_path(build, profile_name, corner)
    generator = (f"Written by amtail from the {profile_name} profile at commit {commit} "
                 f"with {ngspice.version()} on {datetime.date.today().isoformat()}")
    liberty.write(library, kit, spec, corner, speclib.profile(spec, profile_name, corner), kept["cells"],
                  kept["arcs"], generator)
    log(f"amtail: wrote {library}")
    return library


def chosen_corners(spec, profile, named):
    """Corners named on the command line, each once and each known to the spec, else the profile's."""
    corners = list(dict.fromkeys(named or profile["corners"]))
    for corner in corners:
        speclib.corner(spec, corner)
    return corners


def check_command_names(arguments):
    """Refuse a profile, corner or cell named on the command line that is not a plain name, before the spec
    is read."""
    for option, kind in (("profile", "profile"), ("corner", "corner"), ("cell", "cell")):
        given = getattr(arguments, option, None)
        for name in [given] if isinstance(given, str) else given or []:
            speclib.check_name(f"--{option}", kind, name)


def corner_kit(spec, profile_name, corner):
    """The kit read for a corner, with the profile's cells, pins and load checked against it."""
    kit = kits.for_corner(spec, corner)
    speclib.check_kit(spec, profile_name, kit, corner)
    return kit


def first_contours(spec, profile_name, corner, first, kit, folder):
    """Stored contours of the first corner for the brackets of a later one, with one line of log either
    way."""
    found = stored_contours(spec, profile_name, first, kit,
                            stored.load(folder, first, speclib.profile(spec, profile_name, first)))
    if found:
        log(f"amtail: {corner}: brackets start from {len(found)} stored contours of {first}")
    else:
        log(f"amtail: {corner}: brackets start cold because no stored contours of {first} were found that match "
            f"this spec, kit and ngspice in {folder / 'results' / first}")
    return found


def stored_contours(spec, profile_name, corner, kit, results):
    """Contours of one corner by arc key, for predicting the brackets of another corner. Entries made under
    another spec, grid, kit or ngspice are not used."""
    found = {}
    expected = stored.made_under(spec, kit, corner, profile_name)
    for cell, pins in results["cells"].items():
        for pin, entry in (pins or {}).items():
            if not isinstance(entry, dict) or stored.stamp_problem(entry.get("made_under"), expected):
                continue
            for kind in ("grid", "offgrid"):
                for point in entry.get(kind) or []:
                    if not point.get("contour"):
                        continue
                    arc = Arc.stored(cell, pin, corner, point)
                    found[arc.key] = from_summary(arc, point["contour"])
    return found


class CornerRun:
    """One corner of amtail run: its flow, its library and its gates, as jobs on the run's one pool."""

    def __init__(self, arguments, spec, corner, corners, flow, started, commit):
        self.arguments = arguments
        self.spec = spec
        self.corner = corner
        self.corners = corners
        self.flow = flow
        self.started = started
        self.commit = commit
        self.found = []

    def jobs(self, arcs_module):
        """The corner's trace, verification and arc jobs, and one job that writes and judges the library
        once they are done."""
        jobs, planned = self.flow.jobs(arcs_module)
        library = Job(self.corner, "library", lambda _: self.write(jobs, planned), waits=jobs, follow=True)
        return jobs + [library]

    def write(self, jobs, planned):
        """Store the corner's results, write its library, and return the jobs that judge it."""
        arguments, spec, flow, corner = self.arguments, self.spec, self.flow, self.corner
        started = time.time()
        results = flow.finish(jobs, planned)
        self.read = [path for path in results["files"].values() if Path(path).is_file()]
        kept = checked(spec, flow.kit, arguments.profile, corner, results, arguments.pending)
        self.found, self.kit_rows = gatelib.judge_contours(spec, flow.kit, kept)
        self.library = write_library(spec, flow.kit, arguments.profile, corner, kept, flow.build, self.commit)
        self.kept = kept
        self.folder = folders.checks_folder(flow.build, arguments.profile, corner)
        checks, self.plan = measure.library_jobs(spec, flow.kit, corner, kept, self.library, self.folder, flow.cache,
                                                 flow.profile)
        add_cost(flow.stage_seconds, "library checks", time.time() - started, 0.0)
        return checks + [Job(corner, "gates", lambda _: self.judge(), waits=checks)]

    def judge(self):
        """Judge the written library and write the corner's gates.json and report."""
        from . import report

        arguments, spec, flow, corner = self.arguments, self.spec, self.flow, self.corner
        more, rows = measure.judge_measured(spec, flow.kit, corner, self.library, self.folder, self.plan,
                                            flow.stage_seconds)
        self.found += more
        identity = {"profile": arguments.profile, "corner": corner, "corners": self.corners, "jobs": arguments.jobs,
                    "commit": self.commit, "commit_at_end": git_commit(), "ngspice": ngspice.version(),
                    "date": datetime.date.today().isoformat(), "spec_digest": spec["digest"],
                    "cache": not arguments.no_cache, "decks": flow.decks, "reused_decks": flow.reused}
        summary = {"identity": identity, "made_under": stored.made_under(spec, flow.kit, corner, arguments.profile),
                   "gates": [g.__dict__ for g in self.found], "kit_rows": self.kit_rows, **rows,
                   "stage_seconds": flow.stage_seconds, "wall_seconds": time.time() - self.started,
                   "library": str(self.library), "judged": folders.digests(flow.root, self.read + [self.library])}
        stored.write(folders.gates_path(flow.build, arguments.profile, corner), summary)
        report.write(folders.report_folder(flow.build, arguments.profile, corner), self.kept, summary, spec)


def run(arguments):
    from . import arcs as arcs_module

    spec = speclib.load(arguments.spec)
    profile = speclib.profile(spec, arguments.profile)
    corners = chosen_corners(spec, profile, arguments.corner)
    speclib.check_measured(spec, corners)

    # read the kit of every corner before the first job
    corner_kits = {corner: corner_kit(spec, arguments.profile, corner)
                   for corner in dict.fromkeys(profile["corners"] + corners)}
    build = Path(arguments.build)
    root = folders.profile_folder(build, arguments.profile)
    for corner in corners:
        drop_library(build, arguments.profile, corner)
        drop_verdict(build, arguments.profile, corner)
    started = time.time()
    first = profile["corners"][0]

    # Read the commit before the first deck, because the checkout may move while the run goes on.
    commit = git_commit()
    log(f"amtail: {arguments.profile} at {', '.join(corners)} with {arguments.jobs} jobs at commit {commit}, "
        f"build folder {root}")

    # The later corners start their brackets from the first corner's contours: those of this run, each
    # waited for by the jobs that read it, or else the stored ones. The first corner's jobs are therefore
    # made first, and they also start first.
    ordered = sorted(corners, key=lambda corner: corner != first)
    runs = {}
    jobs = []
    for corner in ordered:
        first_corner, first_jobs = None, None
        if corner != first and first in runs:
            first_corner, first_jobs = runs[first].flow.traced, runs[first].flow.trace_jobs
        elif corner != first:
            first_corner = first_contours(spec, arguments.profile, corner, first, corner_kits[first], root)
        flow = Flow(spec, arguments.profile, corner, build, arguments.jobs, cache=not arguments.no_cache, log=log,
                    first_corner=first_corner, kit=corner_kits[corner], first_jobs=first_jobs)
        runs[corner] = CornerRun(arguments, spec, corner, corners, flow, started, commit)
        jobs += runs[corner].jobs(arcs_module)

    # one pool for every corner
    run_all(jobs, arguments.jobs, log=LogLines(log))

    status = 0
    for corner in corners:
        log(f"amtail: {arguments.profile}-{corner}: gates")
        missed = gatelib.verdict(runs[corner].found, arguments.pending)
        if missed:
            log(f"amtail: {corner}: accuracy gates missed")
        status = max(status, missed)
    return status


def liberty_command(arguments):
    """Write the Liberty again from stored results, and judge what reads it."""
    spec = speclib.load(arguments.spec)
    profile = speclib.profile(spec, arguments.profile)
    corners = chosen_corners(spec, profile, arguments.corner)
    speclib.check_measured(spec, corners)
    root = folders.profile_folder(arguments.build, arguments.profile)
    commit = git_commit()
    status = 0
    written, refused = [], []

    # Remove the earlier libraries first, so that neither a refusal nor a crash leaves one behind, and the
    # verdicts that judged them.
    for corner in corners:
        drop_library(arguments.build, arguments.profile, corner)
        drop_verdict(arguments.build, arguments.profile, corner)
    for corner in corners:
        try:
            kit = corner_kit(spec, arguments.profile, corner)
            kept = checked(spec, kit, arguments.profile, corner, stored.load(root, corner, profile),
                           arguments.pending)
        except AmtailError as error:
            log(f"amtail: {corner}: refused, no library of {corner} is left")
            refused.append(f"{corner}: {error}")
            continue
        library = write_library(spec, kit, arguments.profile, corner, kept, arguments.build, commit)
        written.append(str(library))
        if arguments.check:
            found, _ = measure.judge_library(spec, kit, corner, kept, library,
                                             folders.checks_folder(arguments.build, arguments.profile,
                                                                   f"{corner}-check"), {},
                                             folders.cache_folder(arguments.build),
                                             speclib.profile(spec, arguments.profile, corner), cores())
            status = max(status, gatelib.verdict(found, arguments.pending))
    log(f"amtail: wrote {len(written)} of {len(corners)} libraries: {', '.join(written) or 'none'}")
    if refused:
        raise AmtailError("\n".join(refused))
    return status


def publish_command(arguments):
    """Write the short report of the last run, with signoff's verdict and figures, to a committed folder."""
    from . import report as report_module

    spec = speclib.load(arguments.spec)
    profile = speclib.profile(spec, arguments.profile)
    corners = chosen_corners(spec, profile, arguments.corner)
    speclib.check_measured(spec, corners)
    outside_folder(arguments.to)
    root = folders.profile_folder(arguments.build, arguments.profile)
    signoff_path = Path(arguments.build) / "signoff" / "amtail" / "report.json"
    signoff = stored.read(signoff_path, schema.SIGNOFF_REPORT, "run signoff run signoff/amtail.toml first")

    # check every corner before any report is written, so that a refusal leaves the target as it was
    found = {}
    for corner in corners:
        kit = corner_kit(spec, arguments.profile, corner)
        loaded = stored.load(root, corner, profile)
        results = checked(spec, kit, arguments.profile, corner, loaded, arguments.pending)
        path = folders.gates_path(arguments.build, arguments.profile, corner)
        summary = stored.read(path, schema.GATES_FILE)
        problem = stored.stamp_problem(summary["made_under"], stored.made_under(spec, kit, corner, arguments.profile))
        for key, wanted in (("corner", corner), ("profile", arguments.profile)):
            if not problem and summary["identity"][key] != wanted:
                problem = f"identity.{key}: holds {summary['identity'][key]}, not {wanted}"
        if problem:
            raise AmtailError(f"{path}: {problem}; run amtail run again")

        # the files judged must be the files published
        read = [p for p in loaded["files"].values() if Path(p).is_file()]
        library = folders.library_path(arguments.build, arguments.profile, corner)
        problem = folders.digest_problem(root, path, summary["judged"], read + [library])
        if problem:
            raise AmtailError(problem)

        # signoff's verdict must come from a run that read this library
        if signoff_path.stat().st_mtime_ns < library.stat().st_mtime_ns:
            raise AmtailError(f"{signoff_path}: older than {library}, so its verdict is not of this library; "
                              f"run signoff run signoff/amtail.toml again")
        summary["signoff"] = {"verdict": signoff["verdict"], "figures": signoff["figures"]}
        found[corner] = (results, summary)

    for corner, (results, summary) in found.items():
        target = Path(arguments.to) / f"{arguments.profile}-{corner}"
        report_module.write(target, results, summary, spec)
        log(f"amtail: report written to {target}")
    path = report_module.write_corners(Path(arguments.to) / f"{arguments.profile}-corners.md", found, arguments.profile)
    log(f"amtail: table across the corners written to {path}")
    return 0


def outside_folder(path):
    """Refuse a target folder that is a file, before anything is written."""
    if Path(path).exists() and not Path(path).is_dir():
        raise AmtailError(f"{path}: is a file, not a folder; give --to a folder")


def compare_command(arguments):
    """Trace the contours of one corner with each search, check both, and write their costs side by side."""
    import copy

    from . import report as report_module

    spec = speclib.load(arguments.spec)
    profile = speclib.profile(spec, arguments.profile)
    speclib.check_measured(spec, [arguments.corner])
    kit = corner_kit(spec, arguments.profile, arguments.corner)
    first = profile["corners"][0]
    first_kit = corner_kit(spec, arguments.profile, first) if arguments.corner != first else None
    build = Path(arguments.build)
    root = folders.profile_folder(build, arguments.profile)
    target = Path(arguments.to) if arguments.to else root / "report" / "search"
    outside_folder(target)
    commit = git_commit()
    found = {}
    for search in speclib.SEARCHES:
        chosen = copy.deepcopy(spec)
        chosen["contour"]["search"] = search
        folder = root / "compare" / search
        log(f"amtail: {arguments.profile}-{arguments.corner} with the {search} search at commit {commit}, "
            f"build folder {folder}")

        # a later corner starts from the first corner's contours that the same search stored here
        first_corner = None
        if arguments.corner != first:
            first_corner = first_contours(chosen, arguments.profile, arguments.corner, first, first_kit, folder)

        # every deck is simulated, so both CPU figures count
        flow = Flow(chosen, arguments.profile, arguments.corner, build, arguments.jobs, cache=False, log=log, kit=kit,
                    first_corner=first_corner, root=folder)
        found[search] = (flow.run(), flow.stage_seconds)
    identity = {"profile": arguments.profile, "corner": arguments.corner, "jobs": arguments.jobs,
                "commit": commit, "commit_at_end": git_commit(), "ngspice": ngspice.version(),
                "date": datetime.date.today().isoformat()}
    path = report_module.write_comparison(target, found, identity, spec)
    log(f"amtail: comparison written to {path}")
    return 0


def probe_command(arguments):
    """Fixed-skew gaps of the last written library at chosen or randomly drawn points, as a score."""
    import random

    spec = speclib.load(arguments.spec)
    corner = arguments.corner
    profile = speclib.profile(spec, arguments.profile, corner)
    kit = corner_kit(spec, arguments.profile, corner)
    library = folders.library_path(arguments.build, arguments.profile, corner)
    if not library.is_file():
        raise AmtailError(f"{library}: no library; run amtail run first")
    index_1, index_2 = profile["constraint_index_1"], profile["constraint_index_2"]
    points = []
    for captured, x, y in arguments.point or []:
        try:
            points.append((int(captured), float(x), float(y)))
        except ValueError as error:
            raise AmtailError(f"probe: --point {captured} {x} {y}: {error}") from error
        if points[-1][0] not in (0, 1):
            raise AmtailError(f"probe: --point {captured} {x} {y}: the captured value must be 0 or 1")

    # draw points inside the grid, rounded to 0.1 ps of transition
    draw = random.Random(arguments.seed)
    for _ in range(arguments.draw):
        points.append((draw.choice((0, 1)), round(draw.uniform(index_1[0], index_1[-1]), 4),
                       round(draw.uniform(index_2[0], index_2[-1]), 4)))
    if not points:
        raise AmtailError("probe: give --point CAPTURED X Y or --draw N")
    failed = 0
    for cell in profile["cells"]:
        for pin in spec["cells"][cell]["data"]:
            for captured, x, y in points:
                rows = measure.probe_point(spec, kit, corner, cell, pin, captured, x, y, library,
                                           folders.profile_folder(arguments.build, arguments.profile) / "probe"
                                           / corner, folders.cache_folder(arguments.build))
                for row in rows:
                    failed += not row["passed"]
                    log(f"amtail: probe {row['arc']} {corner}: {row['varied']} needed at {row['fixed_ps']:.2f} ps is "
                        f"{row['needed_ps']:.2f} ps, the table gives {row['value_ps']:.2f} ps, gap {row['gap_ps']:+.3f} ps "
                        f"(bound {row['bound_ps']:.2f} ps) {'pass' if row['passed'] else 'MISS'}")
    log(f"amtail: probe {corner}: {failed} of {2 * len(points)} fixed-skew gaps past their bound")
    return 0


def kit_command(arguments):
    spec = speclib.load(arguments.spec)
    status = 0
    for corner in arguments.corner or ["tt"]:
        kit = kits.for_corner(spec, corner, kits.REQUIRED_CELLS + list(arguments.cell or []))
        path = kit.write(Path(arguments.build) / f"kit_{corner}.json")
        log(f"amtail: {corner}: {len(kit.present)} cells confirmed, written to {path}")
        for cell, reason in kit.absent.items():
            log(f"amtail: {corner}: {cell} is absent: {reason}")
            status = 1
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(prog="amtail", description="Setup-hold contours of the SG13G2 sequential cells")
    parser.add_argument("--spec", default="spec/amtail.toml")
    parser.add_argument("--build", default="build")
    parser.add_argument("--pending", default="signoff/pending", help="the pending list")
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

    compare_parser = commands.add_parser("compare", help="trace one corner with each search and compare their costs")
    compare_parser.add_argument("--profile", default="ci")
    compare_parser.add_argument("--corner", default="tt")
    compare_parser.add_argument("--jobs", type=int, default=cores())
    compare_parser.add_argument("--to", help="the report's folder, by default report/search in the profile's folder")
    compare_parser.set_defaults(handler=compare_command)

    probe_parser = commands.add_parser("probe", help="fixed-skew gaps of the written library at chosen or drawn points")
    probe_parser.add_argument("--profile", default="ci")
    probe_parser.add_argument("--corner", default="tt")
    probe_parser.add_argument("--point", nargs=3, action="append", metavar=("CAPTURED", "X", "Y"))
    probe_parser.add_argument("--draw", type=int, default=0)
    probe_parser.add_argument("--seed", type=int, default=1)
    probe_parser.set_defaults(handler=probe_command)

    kit_parser = commands.add_parser("kit", help="confirm the cells in the kit and record its facts")
    kit_parser.add_argument("--corner", action="append")
    kit_parser.add_argument("--cell", action="append")
    kit_parser.set_defaults(handler=kit_command)

    arguments = parser.parse_args(argv)
    stop_on_terminate()
    try:
        check_command_names(arguments)
        with folders.locked(arguments.build):
            return arguments.handler(arguments)
    except AmtailError as error:
        print(f"amtail: error: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"amtail: error: {error.filename or arguments.build}: {error.strerror or error}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        print("amtail: interrupted", file=sys.stderr)
        return 130


if __name__ == "__main__":
    sys.exit(main())
