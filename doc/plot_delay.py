# Comparator delay against common mode

import glob
import os
import re
import sys

import klayout.db as db
import klayout.lay as lay

STEP = re.compile(r"^common mode ([0-9.]+) V, [+-][0-9.]+ mV: ([0-9.]+) ns$")
CORNERS = [("slow", 0xd62728), ("typical", 0x2ca02c), ("fast", 0x1f77b4)]
WIDTH, HEIGHT = 1000.0, 600.0
TOP_NS = 300.0

folder, png = sys.argv[1], sys.argv[2]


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


# Write a label at a point, in drawing units
def label(cell, layer, words, x, y):
    text = db.DText(words, db.DTrans(db.DVector(x, y)))
    text.size = 22
    cell.shapes(layer).insert(text)


# Map volts and nanoseconds onto the drawing, clipping delays above the top
def place(volts, vdd, ns):
    return db.DPoint(volts / vdd * WIDTH, min(ns, TOP_NS) / TOP_NS * HEIGHT)


layout = db.Layout()
layout.dbu = 0.01
top = layout.create_cell("delay")
frame = layout.layer(1, 0)
grid = layout.layer(2, 0)

# Draw the frame and a line every 50 ns
top.shapes(frame).insert(db.DPath([db.DPoint(0, HEIGHT), db.DPoint(0, 0), db.DPoint(WIDTH, 0)], 2))
for ns in range(50, int(TOP_NS) + 1, 50):
    y = ns / TOP_NS * HEIGHT
    top.shapes(grid).insert(db.DPath([db.DPoint(0, y), db.DPoint(WIDTH, y)], 1))
    label(top, frame, f"{ns} ns", -100, y - 10)
label(top, frame, "0", -5, -40)
label(top, frame, "VDD", WIDTH - 30, -40)
label(top, frame, "common mode", WIDTH / 2 - 70, -40)
label(top, frame, "x4 thick", WIDTH + 20, HEIGHT - 180)
label(top, frame, "x1 thin", WIDTH + 20, HEIGHT - 215)
label(top, frame, "limit grey", WIDTH + 20, HEIGHT - 250)

# Draw x4 solid and x1 thin for each corner, with the x4 limit dashed in grey
top.shapes(grid).insert(db.DPath([db.DPoint(0, 200 / TOP_NS * HEIGHT), db.DPoint(WIDTH, 200 / TOP_NS * HEIGHT)], 3))
colours = {}
for index, (corner, colour) in enumerate(CORNERS):
    for mode, width in ((0, 4), (1, 1.5)):
        paths = glob.glob(os.path.join(folder, f"{corner}_mode_{mode}*", "post.log"))
        if len(paths) != 1:
            sys.exit(f"expected one {corner} mode {mode} run in {folder}, found {len(paths)}")
        points = read_sweep(paths[0])
        vdd = {"slow": 1.0, "typical": 1.1, "fast": 1.2}[corner]
        layer = layout.layer(10 + index, mode)
        colours[layer] = colour
        line = [place(volts, vdd, ns) for volts, ns in points]
        top.shapes(layer).insert(db.DPath(line, width))
        print(f"{corner} x{4 if mode == 0 else 1}: {len(points)} steps, worst {max(ns for _, ns in points):.1f} ns")
    label(top, layout.layer(10 + index, 0), corner, WIDTH + 20, HEIGHT - 40 - 40 * index)

# Render with one colour a corner
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-font", "1")
view.set_config("apply-text-trans", "true")
view.set_config("text-lazy-rendering", "false")
view.set_config("default-text-size", "22")
index = view.create_layout(True)
view.cellview(index).layout().assign(layout)
view.cellview(index).cell_name = "delay"
view.add_missing_layers()
for node in view.each_layer():
    key = (node.source_layer, node.source_datatype)
    if key[0] >= 10:
        colour = CORNERS[key[0] - 10][1]
    elif key[0] == 2:
        colour = 0xbbbbbb
    else:
        colour = 0x000000
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 0
view.max_hier()
view.zoom_box(db.DBox(-130, -70, WIDTH + 270, HEIGHT + 20))
view.save_image(png, 1000, 520)
print(f"wrote {png} ({os.path.getsize(png)} bytes)")
