# Comparator delay against common mode

import glob
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from chart import Chart  # noqa: E402

STEP = re.compile(r"^common mode ([0-9.]+) V, [+-][0-9.]+ mV: ([0-9.]+) ns$")
CORNERS = [("slow", 0xd62728, 1.0), ("typical", 0x2ca02c, 1.1), ("fast", 0x1f77b4, 1.2)]
TOP_NS = 300.0


# Read every step of one sweep run, failing on a run that printed none
def read_sweep(path):
    points = []
    with open(path) as log:
        for line in log:
            match = STEP.match(line.strip())
            if match:
                points.append((float(match.group(1)), float(match.group(2))))
    if not points:
        sys.exit(f"no timed step in {path}")
    return points


def main(folder, png):
    # Common mode as a share of VDD, delay clipped at the top
    chart = Chart((0.0, 1.0), (0.0, TOP_NS))
    chart.y_grid(range(50, int(TOP_NS) + 1, 50), "ns")
    chart.x_labels([(0.0, "0"), (0.5, "common mode"), (0.97, "VDD")])
    chart.line([(0.0, 200.0), (1.0, 200.0)], 0xbbbbbb, 3)

    # x4 thick and x1 thin for each corner
    for corner, colour, vdd in CORNERS:
        for mode, width in ((0, 4), (1, 1.5)):
            paths = glob.glob(os.path.join(folder, f"{corner}_mode_{mode}*", "post.log"))
            if len(paths) != 1:
                sys.exit(f"expected one {corner} mode {mode} run in {folder}, found {len(paths)}")
            points = read_sweep(paths[0])
            chart.line([(volts / vdd, ns) for volts, ns in points], colour, width)
            print(f"{corner} x{4 if mode == 0 else 1}: {len(points)} steps, worst {max(ns for _, ns in points):.1f} ns")
    chart.legend([(corner, colour) for corner, colour, _ in CORNERS]
                 + [("x4 thick", 0x000000), ("x1 thin", 0x000000), ("limit grey", 0x000000)])
    chart.save(png)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
