# Inverter tables of the CI libraries with direct runs between their grid points
#
# Writes tests/cases/delay_cell_middles.toml. Run it from the repository root with PDK_ROOT set:
#     python3 tests/cases/cell_middles.py

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from amtail import arcs
from amtail import kit as kits
from amtail import spec as specs

CELL = "sg13g2_inv_1"
TARGET = Path(__file__).with_name("delay_cell_middles.toml")

# the refined A->Y grids of the CI libraries that checked interval middles only
GRIDS = {
    "tt": ([0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074],
           [0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]),
    "ss": ([0.0186, 0.0576, 0.0966, 0.174], [0.001, 0.0066, 0.0122, 0.0234, 0.039]),
    "ff": ([0.0186, 0.0576, 0.0966, 0.174], [0.001, 0.0066, 0.0122, 0.0234, 0.039]),
}


def numbers(values):
    return "[" + ", ".join(repr(round(v, 9)) for v in values) + "]"


def main():
    spec = specs.load("spec/amtail.toml")
    lines = [
        "# Written by tests/cases/cell_middles.py: the sg13g2_inv_1 A->Y grids of the CI libraries that checked",
        "# interval middles only, with every grid point and check point simulated by the delay deck. Each point",
        "# is [index_1 ns, index_2 pF, cell_rise, cell_fall, rise_transition, fall_transition], times in ns.",
    ]
    for corner, (index_1, index_2) in GRIDS.items():
        kit = kits.for_corner(spec, corner)

        # simulate the grid and every check point in one deck
        runner = arcs.Runner(kit, spec, CELL, corner, Path("build/cases") / corner)
        points = [(x, y) for x in index_1 for y in index_2] + [p for _, p in arcs.check_points(index_1, index_2)]
        print(f"{corner}: simulating {len(points)} points", flush=True)
        results = runner.points(points, "cell_middles")

        lines += ["", f"[{corner}]", f"index_1 = {numbers(index_1)}", f"index_2 = {numbers(index_2)}", "points = ["]
        for point in points:
            values = results[arcs.grid_key(point)]["Y"]
            lines.append(f"  {numbers([*point, *(values[name] for name in arcs.TABLES)])},")
        lines.append("]")
    TARGET.write_text("\n".join(lines) + "\n")
    print(f"wrote {TARGET}")


if __name__ == "__main__":
    main()
