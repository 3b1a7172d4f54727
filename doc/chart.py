# Line and bar charts drawn as KLayout shapes and saved as PNG

import os

import klayout.db as db
import klayout.lay as lay

WIDTH, HEIGHT = 1000.0, 600.0
TEXT_SIZE = 22
GAP = 110.0


class Chart:
    """One chart: x and y ranges map onto a WIDTH by height frame, one layer a colour.
    A chart made under another joins its picture, below it."""

    def __init__(self, x_range, y_range, height=HEIGHT, under=None):
        self.x0, self.x1 = x_range
        self.y0, self.y1 = y_range
        self.height = height
        if under is None:
            self.layout = db.Layout()
            self.layout.dbu = 0.01
            self.top = self.layout.create_cell("chart")
            self.colours = {}
            self.charts = []
            self.bottom = 0.0
        else:
            self.layout, self.top, self.colours, self.charts = under.layout, under.top, under.colours, under.charts
            self.bottom = under.bottom - GAP - height
        self.charts.append(self)
        self.frame = self.layer(0x000000)
        self.grid = self.layer(0xbbbbbb)
        self.top.shapes(self.frame).insert(db.DPath(
            [db.DPoint(0, self.bottom + height), db.DPoint(0, self.bottom), db.DPoint(WIDTH, self.bottom)], 2))

    # One layer for each colour
    def layer(self, colour):
        for index, known in self.colours.items():
            if known == colour:
                return index
        index = self.layout.layer(len(self.colours) + 1, 0)
        self.colours[index] = colour
        return index

    # Data coordinates to drawing units, clipped to the frame
    def place(self, x, y):
        px = (x - self.x0) / (self.x1 - self.x0) * WIDTH
        py = (y - self.y0) / (self.y1 - self.y0) * self.height
        return db.DPoint(min(max(px, 0.0), WIDTH), self.bottom + min(max(py, 0.0), self.height))

    def label(self, words, x, y, colour=0x000000):
        text = db.DText(words, db.DTrans(db.DVector(x, y)))
        text.size = TEXT_SIZE
        self.top.shapes(self.layer(colour)).insert(text)

    # Horizontal grid lines with their values at the left
    def y_grid(self, values, unit):
        for value in values:
            y = self.place(self.x0, value).y
            self.top.shapes(self.grid).insert(db.DPath([db.DPoint(0, y), db.DPoint(WIDTH, y)], 1))
            self.label(f"{value:g} {unit}".strip(), -130, y - 10)

    # Labels under the x axis at data positions
    def x_labels(self, pairs):
        for value, words in pairs:
            self.label(words, self.place(value, self.y0).x - 10 * len(words) / 2, self.bottom - 40)

    def line(self, points, colour, width=3.0):
        self.top.shapes(self.layer(colour)).insert(
            db.DPath([self.place(x, y) for x, y in points], width))

    # A filled bar from y0 to the value, centred on x, width in data units
    def bar(self, x, value, width, colour, base=None):
        base = self.y0 if base is None else base
        low = self.place(x - width / 2, base)
        high = self.place(x + width / 2, value)
        self.top.shapes(self.layer(colour)).insert(db.DBox(low.x, low.y, high.x, high.y))

    def legend(self, entries):
        for index, (words, colour) in enumerate(entries):
            self.label(words, WIDTH + 20, self.bottom + self.height - 40 - 40 * index, colour)

    # The whole picture, every chart of a stack, 1000 pixels wide
    def save(self, png):
        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-font", "1")
        view.set_config("apply-text-trans", "true")
        view.set_config("text-lazy-rendering", "false")
        view.set_config("default-text-size", str(TEXT_SIZE))
        index = view.create_layout(True)
        view.cellview(index).layout().assign(self.layout)
        view.cellview(index).cell_name = "chart"
        view.add_missing_layers()
        for node in view.each_layer():
            layer = self.layout.find_layer(node.source_layer, node.source_datatype)
            colour = self.colours.get(layer, 0x000000)
            node.fill_color = colour
            node.frame_color = colour
            node.dither_pattern = 0
        view.max_hier()
        box = db.DBox(-150, self.charts[-1].bottom - 70, WIDTH + 270, self.charts[0].height + 20)
        view.zoom_box(box)
        view.save_image(png, 1000, round(520 * box.height() / (HEIGHT + 90)))
        print(f"wrote {png} ({os.path.getsize(png)} bytes)")
