# Run report

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def contour_figure(path, entries, title):
    figure, axes = plt.subplots(figsize=(5.5, 4.2), dpi=90)
    for point in entries:
        summary = point["contour"]
        points = summary["points_ps"]
        label = f"captured {point['captured']}, {point['constrained']:g}/{point['related']:g} ns"
        line, = axes.plot([p[1] for p in points], [p[2] for p in points], ".-", lw=1, ms=3, label=label)
        rows = point["verification"]
        axes.plot([r["s_ps"] for r in rows], [r["h_ps"] for r in rows], "x", color=line.get_color(), ms=4)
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
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def histogram_figure(path, errors, limit, title):
    figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=90)
    axes.hist(errors, bins=20, range=(0, max(limit, max(errors) if errors else limit)))
    axes.axvline(limit, color="red", lw=1)
    axes.set_xlabel("distance of an unseen-ray crossing from the traced contour (ps)")
    axes.set_ylabel("rays")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def table(header, rows):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(c) for c in row) + " |" for row in rows]
    return out


def write(folder, results, summary, spec):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    identity = summary["identity"]
    limit = spec["verify"]["contour_ps"]
    margin = spec["corner"][identity["corner"]]["margin_ps"]
    lines = [f"# Amtail run {identity['profile']}-{identity['corner']}", "",
             f"This report was made by `amtail run --profile {identity['profile']} --corner {identity['corner']} "
             f"--jobs {identity['jobs']}` at commit {identity['commit']} on {identity['date']}, "
             f"with {identity['ngspice']} and the job cache {'on' if identity['cache'] else 'off'} "
             f"({identity.get('reused_decks', 0)} of {identity.get('decks', 0)} contour decks reused). "
             f"The library is `{summary['library']}`.", "", "## Gates", ""]
    lines += table(["gate", "figure", "limit", "verdict", "note"],
                   [[g["name"], f"{g['figure']:.3f} {g['unit']}", f"{g['limit']:g} {g['unit']}",
                     "pass" if g["passed"] else "MISS", g["detail"]]
                    for g in summary["gates"]])

    lines += ["", "## Contours", ""]
    errors = []
    transients = []
    converged = 0
    for cell, pins in results["cells"].items():
        for pin, entry in pins.items():
            full = [p for p in entry["grid"] if p["verification"]]
            name = f"contour_{cell}_{pin}.png"
            contour_figure(folder / name, full, f"{cell} {pin} at {identity['corner']}")
            lines += [f"![{cell} {pin}]({name})", "",
                      "Lines are the traced contours, crosses the crossings of the unseen verification rays "
                      "and circles the written setup and hold pairs.", ""]
            rows = []
            for point in entry["grid"]:
                contour = point["contour"]
                worst = max((r["error_ps"] for r in point["verification"]), default=None)
                errors += [r["error_ps"] for r in point["verification"]]
                rays = len(contour["points_ps"]) + 2
                transients.append(contour["transients"])
                converged += rays
                rows.append([contour["arc"], "full" if contour["full"] else "local",
                             f"{contour['s_ind_ps']:.2f}", f"{contour['h_ind_ps']:.2f}",
                             "" if contour["knee_ps"] is None else
                             f"{contour['knee_ps'][0]:.2f} / {contour['knee_ps'][1]:.2f}",
                             f"{contour['written_angle']:.2f}",
                             "" if contour["knee_ps"] is None else
                             f"{sum(contour['written_ps']) - sum(contour['knee_ps']):.2f}",
                             f"{contour['written_ps'][0]:.2f} / {contour['written_ps'][1]:.2f}",
                             "" if worst is None else f"{worst:.3f}", contour["transients"], rays])
            lines += table(["arc", "traced", "S_ind (ps)", "H_ind (ps)", "knee S / H (ps)", "written angle (deg)",
                            "written window over the knee's (ps)", "written S / H (ps)",
                            "worst unseen-ray error (ps)", "transients", "converged points"], rows)
            lines.append("")
    histogram_figure(folder / "contour_errors.png", errors, limit,
                     f"verification errors, {identity['corner']}, {len(errors)} rays")
    lines += ["![verification errors](contour_errors.png)", ""]
    if errors:
        lines.append(f"The worst contour error is {max(errors):.3f} ps over {len(errors)} unseen rays "
                     f"(the limit is {limit:g} ps).")
    if converged:
        lines.append(f"The search spent {sum(transients)} transients on {converged} converged points, "
                     f"{sum(transients) / converged:.1f} transients a point, references and anchors included.")

    lines += ["", "## Independent setup and hold against the kit", ""]
    lines += table(["arc", "timing type", "table", "ours (ps)", "kit (ps)", "error (%)"],
                   [[a, k, t, f"{o:.2f}", f"{r:.2f}", f"{e:.1f}"] for a, k, t, o, r, e in summary["kit_rows"]])
    lines += ["", "The error is divided by the kit value or 20 ps, whichever is larger in size.", "",
              "## Written pairs between grid points", "",
              f"The written pair of every grid point lies {margin:g} ps beyond the contour along its ray. At each "
              "off-grid check point the written tables are compared with the contour pair found there directly, "
              "so the margin counts against the bound. The contour-pair column interpolates the grid's pairs "
              "without the margin, and its gap is the bow of the table between grid points.", ""]
    lines += table(["arc", "timing type", "direct pair (ps)", "written table (ps)", "gap (ps)",
                    "contour-pair table (ps)", "bow (ps)"],
                   [[r["arc"], r["kind"], f"{r['direct_ps']:.2f}", f"{r['table_ps']:.2f}", f"{r['gap_ps']:+.2f}",
                     f"{r['pair_table_ps']:.2f}", f"{r['pair_gap_ps']:+.2f}"] for r in summary["offgrid_rows"]])
    lines += ["", "## Bow of the contour between grid points", "",
              "The contour-pair table is read at each off-grid check point, and a ray from that point's own "
              "anchor through the pair is bisected on the kit netlist. A negative bow means the table lies "
              "inside the contour, on the failing side.", ""]
    lines += table(["arc", "angle (deg)", "table pair S / H (ps)", "crossing S / H (ps)", "bow (ps)"],
                   [[r["arc"], f"{r['angle']:.2f}", f"{r['s_ps']:.2f} / {r['h_ps']:.2f}",
                     f"{r['crossing_s_ps']:.2f} / {r['crossing_h_ps']:.2f}", f"{r['bow_ps']:+.3f}"]
                    for r in summary.get("bow_rows", [])])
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
                   [[stage, f"{cost['wall_seconds']:.0f}", f"{cost['ngspice_cpu_seconds']:.0f}"]
                    for stage, cost in summary["stage_seconds"].items()])
    lines += ["", "The wall column adds up the elapsed time of every job of a stage, and the CPU column holds the "
              "user and system time of the stage's ngspice processes alone, without Yosys and OpenSTA.",
              "", f"The run took {summary['wall_seconds']:.0f} s of wall time.", ""]
    (folder / "report.md").write_text("\n".join(lines))
    return folder / "report.md"
