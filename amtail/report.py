# Run report

import shutil
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import folders
from .errors import BuildError
from . import spec as speclib
from .contour import Arc
from .gates import shown
from .verify import OTHER_SKEW


def save(figure, path):
    try:
        figure.tight_layout()
        folders.replace(path, lambda temporary: figure.savefig(temporary, format="png"))
    finally:
        plt.close(figure)


def cpu_text(cost):
    """ngspice CPU seconds of a stage, or "cached" where every one of its decks came from the job cache."""
    if cost.get("decks") and cost.get("reused_decks") == cost["decks"]:
        return "cached"
    return f"{cost['ngspice_cpu_seconds']:.0f}"


def commit_note(identity):
    """A sentence for a run during which the checkout moved, else nothing."""
    after = identity.get("commit_at_end", identity["commit"])
    if after == identity["commit"]:
        return ""
    return (f" The checkout moved to {after} while the run went on, so later parts of it may have run other "
            f"code than that of {identity['commit']}.")


def contour_figure(path, entries, title):
    figure, axes = plt.subplots(figsize=(5.5, 4.2), dpi=90)
    for point in entries:
        summary = point["contour"]
        points = summary["points_ps"]
        label = f"captured {point['captured']}, {point['constrained']:g}/{point['related']:g} ns"
        line, = axes.plot([p[1] for p in points], [p[2] for p in points], ".-", lw=1, ms=3, label=label)
        rows = [r for r in point["verification"] if r["error_ps"] is not None]
        axes.plot([r["s_ps"] for r in rows], [r["h_ps"] for r in rows], "x", color=line.get_color(), ms=4)
        missed = [r for r in point["verification"] if r["error_ps"] is None]
        axes.plot([r["s_ps"] for r in missed], [r["h_ps"] for r in missed], "+", color=line.get_color(), ms=7)
        written = summary["written_ps"]
        axes.plot([written[0]], [written[1]], "o", mfc="none", color=line.get_color(), ms=8)
    # show the knee region, because the outer rays run far along the asymptotes
    all_s = [p[1] for point in entries for p in point["contour"]["points_ps"]]
    all_h = [p[2] for point in entries for p in point["contour"]["points_ps"]]
    if all_s:
        axes.set_xlim(min(all_s) - 20, min(all_s) + 300)
        axes.set_ylim(min(all_h) - 20, min(all_h) + 300)
    axes.set_xlabel("setup skew S (ps)")
    axes.set_ylabel("hold skew H (ps)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(figure, path)


def histogram_figure(path, errors, limit, title):
    figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=90)
    axes.hist(errors, bins=20, range=(0, max(limit, max(errors) if errors else limit)))
    axes.axvline(limit, color="red", lw=1)
    axes.set_xlabel("distance of an unseen-ray crossing from the traced contour (ps)")
    axes.set_ylabel("rays")
    axes.set_title(title, fontsize=9)
    save(figure, path)


SOURCES = {
    "overhead": "reference and anchor of each deck",
    "cold": "no prediction: the whole ray or axis",
    "chord": "chord of two traced rays of the same contour",
    "chain": "traced neighbour in the same deck plus the prediction's step",
    "asymptote": "the independent value's line, beyond the contour's outermost ray",
    "grid": "ray from earlier grid points (extrapolated in the predicted search)",
    "grid_axis": "independent value from earlier grid points",
    "corner": "ray at the first corner plus the corners' difference at the wave predecessor",
    "corner_axis": "independent value at the first corner plus the corners' difference at the wave predecessor",
    "scaled": "ray at the first corner, scaled by the reference delays",
    "scaled_axis": "independent value at the first corner, scaled by the reference delays",
}

# scope of the one transients-a-point figure
SEARCH_SCOPE = ("every grid and off-grid contour, with each deck's reference and anchor and without the "
                "verification rays and pair trials")


def source_counts(results):
    """Search transients, converged points and prediction errors by source, over every traced contour."""
    counts = {}
    for pins in results["cells"].values():
        for entry in pins.values():
            for point in entry["grid"] + entry["offgrid"]:
                for source, value in (point["contour"] or {}).get("sources", {}).items():
                    total = counts.setdefault(source, {"transients": 0, "points": 0, "errors_ps": []})
                    total["transients"] += value["transients"]
                    total["points"] += value["points"]
                    total["errors_ps"] += value["errors_ps"]
    return counts


def search_figures(results, counts=None):
    """Transients and converged points of the whole search, references and anchors included."""
    counts = source_counts(results) if counts is None else counts
    transients = sum(c["transients"] for c in counts.values())
    points = sum(c["points"] for c in counts.values())
    return transients, points


def source_table(results):
    counts = source_counts(results)
    transients, points = search_figures(results, counts)
    rows = []
    for source in sorted(counts, key=lambda s: list(SOURCES).index(s) if s in SOURCES else len(SOURCES)):
        value = counts[source]
        errors = sorted(value["errors_ps"])
        rows.append([source, SOURCES.get(source, ""), value["transients"], value["points"],
                     f"{value['transients'] / value['points']:.1f}" if value["points"] else "",
                     f"{errors[len(errors) // 2]:.2f}" if errors else "", f"{errors[-1]:.2f}" if errors else ""])
    rows.append(["all", "", transients, points, f"{transients / points:.2f}" if points else "", "", ""])
    return table(["source", "bracket predicted from", "transients", "converged points", "transients a point",
                  "median prediction error (ps)", "worst prediction error (ps)"], rows)


def table(header, rows):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(c) for c in row) + " |" for row in rows]
    return out


def gate_row(gate):
    figure, limit = shown(gate["figure"], gate["limit"])
    more = "more than " if gate["beyond"] else ""
    return [gate["name"], f"{more}{figure} {gate['unit']}", f"{limit} {gate['unit']}",
            "pass" if gate["passed"] else "MISS", gate["detail"]]


def write(folder, results, summary, spec):
    """Write a corner's report into a new folder beside the target, then put it in the target's place, so
    that a failure never leaves new figures beside an old report."""
    folder = Path(folder)
    fresh = folder.with_name(folder.name + ".new")
    try:
        shutil.rmtree(fresh, ignore_errors=True)
        write_into(fresh, results, summary, spec)
        if folder.is_dir():
            shutil.rmtree(folder)
        fresh.rename(folder)
    except BuildError as error:
        shutil.rmtree(fresh, ignore_errors=True)
        raise BuildError(str(error).replace(str(fresh), str(folder))) from error
    except OSError as error:
        shutil.rmtree(fresh, ignore_errors=True)
        raise BuildError(f"{error.filename or folder}: cannot be written ({error.strerror or error})") from error
    except BaseException:
        shutil.rmtree(fresh, ignore_errors=True)
        raise
    return folder / "report.md"


def write_into(folder, results, summary, spec):
    identity = summary["identity"]
    limit = spec["verify"]["contour_ps"]
    margin = [speclib.margin_ps(spec, identity["corner"], captured) for captured in (0, 1)]
    lines = [f"# Amtail run {identity['profile']}-{identity['corner']}", "",
             f"This report was made at the {identity['corner']} corner by `amtail run --profile {identity['profile']} "
             f"--jobs {identity['jobs']}`, which ran the corners {', '.join(identity.get('corners', [identity['corner']]))}, "
             f"at commit {identity['commit']} on {identity['date']}, "
             f"with {identity['ngspice']} and the job cache {'on' if identity['cache'] else 'off'} "
             f"({identity.get('reused_decks', 0)} of {identity.get('decks', 0)} contour decks reused). "
             f"The library is `{summary['library']}`.{commit_note(identity)}", "", "## Gates", "",
             "A gate passes when its figure is within its limit. Where every value has a bound of its own, the "
             "figure and limit are those of the value furthest past or nearest to its bound, named in the note. "
             "The margin cover's figure is a slack, which must not be negative.", ""]
    lines += table(["gate", "figure", "limit", "verdict", "note"], [gate_row(g) for g in summary["gates"]])

    lines += ["", "## Contours", ""]
    errors = []
    misses = 0
    for cell, pins in results["cells"].items():
        for pin, entry in pins.items():
            full = [p for p in entry["grid"] if p["verification"]]
            name = f"contour_{cell}_{pin}.png"
            contour_figure(folder / name, full, f"{cell} {pin} at {identity['corner']}")
            lines += [f"![{cell} {pin}]({name})", "",
                      "Lines are the traced contours, crosses the crossings of the unseen verification rays "
                      "and circles the written setup and hold pairs. An upright cross marks the end of an unseen "
                      "ray's bracket that missed.", ""]
            rows = []
            for point in entry["grid"]:
                contour = point["contour"]
                measured = [r["error_ps"] for r in point["verification"] if r["error_ps"] is not None]
                missed = len(point["verification"]) - len(measured)
                worst = f"{max(measured):.3f}" if measured else ""
                if missed:
                    worst = f"more than {limit:g}"
                errors += measured
                misses += missed
                rays = len(contour["points_ps"]) + 2
                rows.append([contour["arc"], "full" if contour["full"] else "local",
                             f"{contour['s_ind_ps']:.2f}", f"{contour['h_ind_ps']:.2f}",
                             "" if contour["knee_ps"] is None else
                             f"{contour['knee_ps'][0]:.2f} / {contour['knee_ps'][1]:.2f}",
                             f"{contour['written_angle']:.2f}",
                             "" if contour["knee_ps"] is None else
                             f"{sum(contour['written_ps']) - sum(contour['knee_ps']):.2f}",
                             f"{contour['written_ps'][0]:.2f} / {contour['written_ps'][1]:.2f}",
                             worst, missed if point["verification"] else "", contour["transients"], rays])
            lines += table(["arc", "traced", "S_ind (ps)", "H_ind (ps)", "knee S / H (ps)", "written angle (deg)",
                            "written window over the knee's (ps)", "written S / H (ps)",
                            "worst unseen-ray error (ps)", "unseen rays missed", "transients", "converged points"],
                           rows)
            lines.append("")
    histogram_figure(folder / "contour_errors.png", errors, limit,
                     f"verification errors, {identity['corner']}, {len(errors)} measured rays")
    lines += ["![verification errors](contour_errors.png)", ""]
    if errors:
        lines.append(f"The worst measured contour error is {max(errors):.3f} ps over {len(errors)} unseen rays "
                     f"(the limit is {limit:g} ps).")
    lines.append(f"The bracket of each unseen ray ends {limit:g} ps either side of the traced contour. "
                 + (f"{misses} of the {misses + len(errors)} unseen rays missed their bracket, so they lie more "
                    f"than {limit:g} ps off and are left out of the histogram." if misses
                    else "No unseen ray missed its bracket."))
    search = spec["contour"]["search"]
    spent, points = search_figures(results)
    lines += ["", "## Search cost by source of prediction", "",
              f"The search is `{search}`. It spent {spent} transients on {points} converged points, "
              f"{spent / points if points else float('nan'):.2f} transients a point, over {SEARCH_SCOPE}. The "
              "prediction error is the distance of the found crossing from the middle of its starting bracket, "
              "along the ray or axis.", ""]
    lines += source_table(results)

    lines += ["", "## Independent setup and hold against the kit", ""]
    lines += table(["arc", "timing type", "table", "ours (ps)", "kit (ps)", "error (%)"],
                   [[a, k, t, f"{o:.2f}", f"{r:.2f}", f"{e:.1f}"] for a, k, t, o, r, e in summary["kit_rows"]])
    spread = spec["corner"][identity["corner"]].get("spread_ps")
    bounds = spec["verify"]
    lines += ["", f"The error is divided by the kit value or {bounds['kit_floor_ps']:g} ps, whichever is larger "
              "in size.", "",
              "## Written pairs between grid points", "",
              "A timing tool reads a setup and hold pair one value at a time, so the written tables are judged at "
              "a fixed skew. At each off-grid check point the hold needed at the table's setup and the setup needed "
              "at the table's hold are bisected on the kit netlist. The gap is the table value less the needed "
              f"value, positive on the passing side, and must lie within {bounds['interp_pct']:g}% of the needed "
              f"value or {bounds['interp_ps']:g} ps, whichever is larger. The same searches at the "
              "contour-pair table, which interpolates the grid's pairs without the margin, give the bow of the "
              "contour between grid points.", ""]
    lines += table(["arc", "table", "needed", "at (ps)", "table value (ps)", "needed (ps)", "gap (ps)", "bound (ps)"],
                   [[r["arc"], r["table"], f"{r['varied']} at the {OTHER_SKEW[r['varied']]}",
                     f"{r['fixed_ps']:.2f}", f"{r['value_ps']:.2f}",
                     r["note"] if r["needed_ps"] is None else f"{r['needed_ps']:.2f}",
                     "" if r["gap_ps"] is None else f"{r['gap_ps']:+.3f}", f"{r['bound_ps']:.2f}"]
                    for r in summary.get("gap_rows", [])])
    lines += ["", f"For reference, the written tables are also compared with the contour pair found directly at each "
              f"off-grid point, in each skew and along the written ray. The written pair of every grid point lies "
              f"out along its ray until its lesser fixed-skew gap is the margin ({margin[0]:g} ps for captured 0, "
              f"{margin[1]:g} ps for captured 1), so the margin counts in these gaps.", ""]
    lines += table(["arc", "timing type", "direct pair (ps)", "written table (ps)", "gap (ps)", "gap along the ray (ps)"],
                   [[r["arc"], r["kind"], f"{r['direct_ps']:.2f}", f"{r['table_ps']:.2f}", f"{r['gap_ps']:+.2f}",
                     f"{r['along_ray_ps']:+.2f}"] for r in summary["offgrid_rows"]])
    lines += ["", "## Spread between two testbenches", "",
              "At the testbench points of the profile, the hold needed at the written setup and the setup needed "
              "at the written hold are found twice: by the contour deck, and by the second testbench, a deck of "
              "its own with fixed sources for every transient, a search driven from Python and a time step of "
              f"{spec['testbench']['step_ps']:g} ps. Both bracket "
              f"the value to {spec['verify']['spread_tolerance_ps']:g} ps. The worst difference is the corner's "
              f"measured spread, which the spec's {spread} ps must cover.", ""]
    lines += table(["arc", "needed", "at (ps)", "contour deck (ps)", "second testbench (ps)", "difference (ps)",
                    "wider bracket (ps)", "testbench runs"],
                   [[r["arc"], f"{r['varied']} at the {OTHER_SKEW[r['varied']]}",
                     f"{r['fixed_ps']:.2f}", f"{r['contour_deck_ps']:.3f}", f"{r['testbench_ps']:.3f}",
                     f"{r['difference_ps']:+.3f}", f"{r['bracket_ps']:.3f}", r["testbench_runs"]]
                    for r in summary.get("spread_rows", [])])
    lines += ["", "## Interpolated pairs between grid points", "",
              "Each pair is read from the written tables at an off-grid check point and simulated, alone and "
              "with the other skew relaxed. It passes when the output captures within the criterion.", ""]
    lines += table(["arc", "trial", "S (ps)", "H (ps)", "delay (ps)", "reference (ps)", "verdict"],
                   [[r["arc"], r["trial"], f"{r['s_ps']:.2f}", f"{r['h_ps']:.2f}",
                     "not simulated" if r["delay_ps"] is None else f"{r['delay_ps']:.2f}",
                     "" if r["reference_ps"] is None else f"{r['reference_ps']:.2f}", "pass" if r["passed"] else "MISS"]
                    for r in summary.get("pair_rows", [])])
    lines += ["", "## OpenSTA reading of the written constraints", ""]
    lines += table(["point", "captured", "setup direct / STA (ps)", "hold direct / STA (ps)", "verdict"],
                   [[f"{r['constrained_ns']:g}/{r['related_ns']:g}", r["captured"],
                     f"{r['setup_ps']:.2f} / {r['sta_setup_ps']:.2f}", f"{r['hold_ps']:.2f} / {r['sta_hold_ps']:.2f}",
                     "pass" if r["pass"] else "MISS"] for r in summary["sta_rows"]])
    lines += ["", "## Timed paths", ""]
    lines += table(["path", "edge", "OpenSTA (ns)", "ngspice (ns)", "error (%)", "verdict"],
                   [[r["path"], r["edge"], f"{r['sta_ns']:.4f}", f"{r['spice_ns']:.4f}", f"{r['error_pct']:.2f}",
                     "pass" if r["pass"] else "MISS"] for r in summary["timed"]["rows"]])
    signoff = summary.get("signoff")
    if signoff:
        lines += ["", "## Sign-off", "",
                  f"`signoff run signoff/amtail.toml` ended with {signoff['verdict']} on this build.", ""]
        lines += table(["figure", "value"], [[k, f"{v:.2f}"] for k, v in sorted(signoff["figures"].items())])
        lines += ["", "The constraint median compares the written joint values with the kit's tables, whose setup and "
                  "hold are defined differently, so it is a figure and not a gate."]
    lines += ["", "## Cost", ""]
    lines += table(["stage", "wall seconds (summed over jobs)", "ngspice CPU seconds"],
                   [[stage, f"{cost['wall_seconds']:.0f}", cpu_text(cost)]
                    for stage, cost in summary["stage_seconds"].items()])
    lines += ["", "The wall column adds up the elapsed time of every job of a stage, and the CPU column holds the "
              "user and system time of the stage's ngspice processes alone, without Yosys and OpenSTA. A stage "
              "whose every deck came from the job cache is marked cached.",
              "", f"The run took {summary['wall_seconds']:.0f} s of wall time.", ""]
    return folders.replace_text(folder / "report.md", "\n".join(lines))


def write_comparison(folder, found, identity, spec):
    """Costs and results of the same contours traced with each search, side by side."""
    folder = Path(folder)
    lines = [f"# Contour search compared: {identity['profile']}-{identity['corner']}", "",
             f"This report was made by `amtail compare --profile {identity['profile']} --corner {identity['corner']} "
             f"--jobs {identity['jobs']}` at commit {identity['commit']} on {identity['date']}, with "
             f"{identity['ngspice']}.{commit_note(identity)} One run traced every grid and off-grid contour of the profile once with each "
             "search, from the same spec and with the job cache off. The full contours were then bisected along "
             "unseen rays, as in a run, and every written pair was simulated.", "",
             "- `halving`: every warm bracket starts warm_bracket_ps either side of the nearest earlier value "
             "(the contour's own rays, else the earlier grid point), and every split is the midpoint. This is "
             "the search that CI ran before the predicted one.",
             "- `predicted`: brackets by source of prediction, and the split from the two ends' push-out "
             "where they straddle the limit (see the README).", "",
             f"Transients a point count {SEARCH_SCOPE}.", ""]
    rows = []
    values = {}
    for search, (results, stages) in found.items():
        transients, points = search_figures(results)
        rays = [r for pins in results["cells"].values() for entry in pins.values()
                for point in entry["grid"] for r in point["verification"]]
        errors = [r["error_ps"] for r in rays if r["error_ps"] is not None]
        worst = f"{max(errors):.3f}" if errors else ""
        if len(errors) < len(rays):
            worst = f"more than {spec['verify']['contour_ps']:g} ({len(rays) - len(errors)} missed)"
        cost = stages.get("contour", {})
        rows.append([search, transients, points, f"{transients / points:.2f}" if points else "",
                     worst, len(rays), f"{cost.get('ngspice_cpu_seconds', 0):.0f}"])
        values[search] = {Arc.stored(cell, pin, None, p).key: p["contour"]
                          for cell, pins in results["cells"].items() for pin, entry in pins.items()
                          for p in entry["grid"] + entry["offgrid"] if p["contour"]}
    lines += table(["search", "search transients", "converged points", "transients a point",
                    "worst unseen-ray error (ps)", "unseen rays", "ngspice CPU seconds of the search"], rows)
    if len(found) == 2 and all(r[2] for r in rows):
        ratio = (rows[1][1] / rows[1][2]) / (rows[0][1] / rows[0][2])
        lines += ["", f"Transients a point, {rows[1][0]} over {rows[0][0]}: {ratio:.2f}."]

    # agreement of the values both searches converged
    names = list(values)
    if len(names) == 2:
        first, second = (values[n] for n in names)
        shared = sorted(set(first) & set(second))
        gaps = {"S_ind (ps)": [], "H_ind (ps)": [], "written angle (deg)": [], "written S (ps)": [],
                "written H (ps)": []}
        for key in shared:
            a, b = first[key], second[key]
            gaps["S_ind (ps)"].append(abs(a["s_ind_ps"] - b["s_ind_ps"]))
            gaps["H_ind (ps)"].append(abs(a["h_ind_ps"] - b["h_ind_ps"]))
            if a["written_ps"] and b["written_ps"]:
                gaps["written angle (deg)"].append(abs(a["written_angle"] - b["written_angle"]))
                gaps["written S (ps)"].append(abs(a["written_ps"][0] - b["written_ps"][0]))
                gaps["written H (ps)"].append(abs(a["written_ps"][1] - b["written_ps"][1]))
        lines += ["", "## Agreement", "", f"The largest gaps over the {len(shared)} contours traced by both:", ""]
        lines += table(["value", "largest gap", "contours"],
                       [[k, f"{max(v):.3f}" if v else "", len(v)] for k, v in gaps.items()])
        lines += ["", f"Each value is a converged bracket of at most {spec['contour']['tolerance_ps']:g} ps, so the "
                  "independent values of two searches may differ by up to twice that. The knee angle comes from a "
                  "parabola through traced points, so it moves with them, and every written pair of the table moves "
                  "along with it."]
    for search, (results, _) in found.items():
        lines += ["", f"## {search}: transients by source of prediction", ""]
        lines += source_table(results)
    return folders.replace_text(folder / "report.md", "\n".join(lines) + "\n")


def write_corners(path, found, profile_name):
    """One table across the corners of a run: the fastest point's values, the gates' worst figures and
    the search's cost. found maps each corner to its checked results and its run summary."""
    path = Path(path)
    corners = list(found)
    commits = sorted({summary["identity"]["commit"] for _, summary in found.values()})
    moved = "".join(f" At {corner}:{commit_note(summary['identity'])}" for corner, (_, summary) in found.items()
                    if commit_note(summary["identity"]))
    lines = [f"# Amtail {profile_name} profile across its corners", "",
             f"Made by `amtail publish --profile {profile_name}` from the runs of commit {', '.join(commits)}; "
             f"each corner's own report lies beside this file.{moved}", "", "## The fastest grid point", ""]
    rows = []
    for corner, (results, _) in found.items():
        for cell, pins in results["cells"].items():
            for pin, entry in pins.items():
                for point in sorted(entry["grid"], key=lambda p: -p["captured"]):
                    if (point["i"], point["j"]) != (0, 0):
                        continue
                    c = point["contour"]
                    rows.append([corner, f"{cell}/{pin}", point["captured"], f"{c['reference_ps']:.2f}",
                                 f"{c['s_ind_ps']:.2f}", f"{c['h_ind_ps']:.2f}",
                                 f"{c['written_ps'][0]:.2f} / {c['written_ps'][1]:.2f}", f"{c['written_angle']:.2f}"])
    lines += table(["corner", "pin", "captured", "reference delay (ps)", "S_ind (ps)", "H_ind (ps)",
                    "written S / H (ps)", "written angle (deg)"], rows)

    lines += ["", "## Gates and cost", ""]
    rows = []
    for corner, (results, summary) in found.items():
        gates = summary["gates"]
        contour = [g for g in gates if g["key"] == "checks:contour"]
        worst = ""
        if contour:
            gate = max(contour, key=lambda g: (g["figure"], g["beyond"]))
            worst = ("more than " if gate["beyond"] else "") + f"{gate['figure']:.3f}"
        median = [g["figure"] for g in gates if g["key"] == "checks:kit_median"]
        gaps = [g for g in gates if g["key"] == "checks:offgrid_pair"]
        nearest = max(gaps, key=lambda g: (g["figure"] > g["limit"], g["figure"] / g["limit"]), default=None)
        spread = [g["figure"] for g in gates if g["key"] == "checks:spread"]
        missed = [g["name"] for g in gates if not g["passed"]]
        transients, points = search_figures(results)
        stages = summary["stage_seconds"]
        rows.append([corner, worst, f"{max(median):.2f}" if median else "",
                     " / ".join(shown(nearest["figure"], nearest["limit"])) if nearest else "",
                     f"{max(spread):.3f}" if spread else "",
                     f"{transients / points:.2f}" if points else "", points,
                     " / ".join(cpu_text(stages[s]) if s in stages else "-"
                                for s in ("arcs", "contour", "verify", "off-grid checks", "testbench", "library checks")),
                     f"{summary['wall_seconds']:.0f}", ", ".join(missed) or "none"])
    lines += table(["corner", "worst contour error (ps)", "kit median (%)",
                    "off-grid gap nearest its bound / bound (ps)",
                    "measured spread (ps)", "transients a point", "converged points",
                    "ngspice CPU s: arcs / contour / verify / off-grid checks / testbench / library checks", "wall s since the run began",
                    "gates missed"], rows)

    lines += ["", "## Transients a point by source of prediction", ""]
    sources = list(SOURCES)
    counts = {corner: source_counts(results) for corner, (results, _) in found.items()}
    rows = []
    for source in sources:
        row = [source]
        for corner in corners:
            value = counts[corner].get(source)
            row.append("" if not value else
                       f"{value['transients']} / {value['points']}" + (
                           f" = {value['transients'] / value['points']:.1f}" if value["points"] else ""))
        rows.append(row)
    lines += table(["source"] + [f"{c}: transients / points" for c in corners], rows)
    lines += ["", f"Transients a point count {SEARCH_SCOPE}. The wall time of each corner counts from the start "
              "of the run, so the last corner's figure is the run's whole flow time. A stage whose every deck "
              "came from the job cache is marked cached rather than given its CPU seconds."]
    return folders.replace_text(path, "\n".join(lines) + "\n")
