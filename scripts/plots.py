import math
import os
import re
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
TABLES = os.path.join(ROOT, "runs", "datasheet")
PLOTS = os.path.join(ROOT, "doc", "plots")

BLACK = 0x000000
GREY = 0xc8c8c8
PAPER = 0xffffff
CORNER_COLORS = {"tt": 0x1f4e9c, "ss_hot": 0xc0392b, "ss_cold": 0x7d3c98, "ff_cold": 0x1e8449}
TRACK_COLOR = 0x1f4e9c
HOLD_COLOR = 0xc0392b
DESIGN_THRESHOLDS = (-12.0, -4.0, 4.0, 12.0)
THRESHOLD_COLUMNS = {"corner": str, "sample": str, "thr_m12_ua": float, "thr_m4_ua": float,
                     "thr_p4_ua": float, "thr_p12_ua": float}
THRESHOLD_COLUMNS_UA = ("thr_m12_ua", "thr_m4_ua", "thr_p4_ua", "thr_p12_ua")


class TableError(Exception):
    pass


# TABLES

def read_table(name, columns):
    """Source line and rows of a table, whose columns map each name to its type."""
    path = os.path.join(TABLES, name)
    where = os.path.relpath(path, ROOT)
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise TableError(f"cannot read {where}: {error.strerror}")
    if len(lines) < 3 or not lines[0].strip():
        raise TableError(f"{where} has no source line, column line and rows")
    names = list(columns)
    if lines[1].split() != names:
        raise TableError(f"{where} has the columns '{lines[1]}', expected '{' '.join(names)}'")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split()
        if len(fields) != len(names):
            raise TableError(f"{where} line {number} has {len(fields)} fields, expected {len(names)}")
        row = {}
        for field, (column, kind) in zip(fields, columns.items()):
            try:
                value = kind(field)
            except ValueError:
                raise TableError(f"{where} line {number}: '{field}' is not a {kind.__name__} ({column})")
            if kind is float and not math.isfinite(value):
                raise TableError(f"{where} line {number}: {column} is {field}")
            row[column] = value
        rows.append(row)
    return lines[0], rows


def ci_run(source, name):
    match = re.search(r"CI run of (\w+)", source)
    if not match:
        raise TableError(f"runs/datasheet/{name} does not name its CI run in its first line")
    return match.group(1)


# DRAWING
# One layout unit is one pixel, y up. Each colour is a layer of its own, and a later
# layer is drawn over an earlier one, so the grid comes first and the white behind
# the legends second. The texts share one layer whose frame is white, which hides
# KLayout's text origin mark.

class Canvas:
    def __init__(self, width, height):
        self.width = width
        self.height = height
        self.layout = db.Layout()
        self.layout.dbu = 0.01
        self.cell = self.layout.create_cell("PLOT")
        self.layers = {}
        self.text_layer = self.layout.layer(1000, 0)
        self.layer(GREY)
        self.layer(PAPER)

    def layer(self, color):
        if color not in self.layers:
            self.layers[color] = self.layout.layer(len(self.layers) + 1, 0)
        return self.layers[color]

    def line(self, points, color, width=1.0):
        path = db.DPath([db.DPoint(x, y) for x, y in points], width)
        path.round = False
        self.cell.shapes(self.layer(color)).insert(path)

    def dashed(self, start, end, color, width=1.0, dash=5.0, gap=4.0):
        (x0, y0), (x1, y1) = start, end
        length = math.hypot(x1 - x0, y1 - y0)
        position = 0.0
        while position < length:
            stop = min(position + dash, length)
            self.line([(x0 + (x1 - x0)*position/length, y0 + (y1 - y0)*position/length),
                       (x0 + (x1 - x0)*stop/length, y0 + (y1 - y0)*stop/length)], color, width)
            position = stop + gap

    def marker(self, x, y, color, size=3.0, filled=True):
        if filled:
            self.cell.shapes(self.layer(color)).insert(db.DBox(x - size, y - size, x + size, y + size))
        else:
            self.line([(x - size, y - size), (x + size, y - size), (x + size, y + size),
                       (x - size, y + size), (x - size, y - size)], color, 1.2)

    def text(self, x, y, string, size=12, halign="left", valign="bottom", vertical=False):
        transform = db.DTrans(db.DTrans.R90 if vertical else db.DTrans.R0, db.DVector(x, y))
        text = db.DText(string, transform)
        text.size = size
        text.halign = {"left": db.HAlign.HAlignLeft, "center": db.HAlign.HAlignCenter,
                       "right": db.HAlign.HAlignRight}[halign]
        text.valign = {"bottom": db.VAlign.VAlignBottom, "center": db.VAlign.VAlignCenter,
                       "top": db.VAlign.VAlignTop}[valign]
        self.cell.shapes(self.text_layer).insert(text)

    def save(self, path):
        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-font", "2")
        view.set_config("text-color", "#000000")
        view.set_config("apply-text-trans", "true")
        view.set_config("text-lazy-rendering", "false")
        view.show_layout(self.layout, False)
        for color, index in self.layers.items():
            properties = lay.LayerProperties()
            properties.source = f"{self.layout.get_info(index).layer}/0@1"
            properties.fill_color = color
            properties.frame_color = color
            properties.dither_pattern = 0
            view.insert_layer(view.end_layers(), properties)
        properties = lay.LayerProperties()
        properties.source = "1000/0@1"
        properties.fill_color = 0xffffff
        properties.frame_color = 0xffffff
        view.insert_layer(view.end_layers(), properties)
        view.max_hier()
        view.zoom_box(db.DBox(0, 0, self.width, self.height))
        view.save_image(path, self.width, self.height)


class Axes:
    def __init__(self, canvas, box, xrange, yrange, xlog=False):
        self.canvas = canvas
        self.left, self.bottom, self.right, self.top = box
        self.xlog = xlog
        self.xrange = tuple(math.log10(x) for x in xrange) if xlog else xrange
        self.yrange = yrange

    def x(self, value):
        if self.xlog:
            value = math.log10(value)
        low, high = self.xrange
        return self.left + (value - low)/(high - low)*(self.right - self.left)

    def y(self, value):
        low, high = self.yrange
        return self.bottom + (value - low)/(high - low)*(self.top - self.bottom)

    def point(self, x, y):
        return self.x(x), self.y(y)

    def frame(self, xticks, yticks, xlabel, ylabel, xtick_labels=True):
        for value, label in xticks:
            self.canvas.line([(self.x(value), self.bottom), (self.x(value), self.top)], GREY, 0.6)
            if xtick_labels:
                self.canvas.text(self.x(value), self.bottom - 5, label, 11, "center", "top")
        for value, label in yticks:
            self.canvas.line([(self.left, self.y(value)), (self.right, self.y(value))], GREY, 0.6)
            self.canvas.text(self.left - 5, self.y(value), label, 11, "right", "center")
        self.canvas.line([(self.left, self.bottom), (self.right, self.bottom), (self.right, self.top),
                          (self.left, self.top), (self.left, self.bottom)], BLACK, 1.0)
        if xlabel:
            self.canvas.text((self.left + self.right)/2, self.bottom - 21, xlabel, 12, "center", "top")
        self.canvas.text(self.left - 48, (self.bottom + self.top)/2, ylabel, 12, "center", "bottom", vertical=True)

    def plot(self, xs, ys, color, width=1.2, markers=None, filled=True):
        points = [self.point(x, y) for x, y in zip(xs, ys)]
        if width:
            self.canvas.line(points, color, width)
        if markers:
            for x, y in points:
                self.canvas.marker(x, y, color, markers, filled)

    def legend(self, entries, x, y):
        """Entries (label, color, filled or None for a line) from the top left at x, y."""
        width = 30 + 0.9*11*max(len(label) for label, _, _ in entries)
        self.canvas.cell.shapes(self.canvas.layer(PAPER)).insert(
            db.DBox(x - 5, y - 16*len(entries) + 7, x + width, y + 9))
        for label, color, filled in entries:
            if filled is None:
                self.canvas.line([(x, y), (x + 18, y)], color, 1.5)
            else:
                self.canvas.marker(x + 9, y, color, 3.5, filled)
            self.canvas.text(x + 24, y, label, 11, "left", "center")
            y -= 16


def title(canvas, text, *tables):
    canvas.text(canvas.width/2, canvas.height - 8, text, 13, "center", "top")
    sources = "runs/datasheet/" + ", ".join(tables)
    canvas.text(6, 4, f"generated by scripts/plots.py from {sources}", 9, "left", "bottom")


def ticks(values, form="{:g}"):
    return [(value, form.format(value)) for value in values]


# PLOTS

def ramp_plot(path):
    source, rows = read_table("ramp.txt", {"conversion": int, "level_ua": float, "code": int})
    _, samples = read_table("threshold_samples.txt", THRESHOLD_COLUMNS)
    if [row["conversion"] for row in rows] != list(range(len(rows))):
        raise TableError("runs/datasheet/ramp.txt does not list its conversions in order from 0")
    if any(not 0 <= row["code"] <= 4 for row in rows):
        raise TableError("runs/datasheet/ramp.txt holds a code outside 0 to 4")
    levels = [row["level_ua"] for row in rows]
    turn = levels.index(max(levels))
    if len(rows) < 3 or turn != len(rows)//2 or levels != levels[::-1]:
        raise TableError("runs/datasheet/ramp.txt is not a ramp up and back down the same levels")
    nominal = [row for row in samples if row["corner"] == "tt" and row["sample"] == "nominal"]

    canvas = Canvas(600, 400)
    low, high = 4*math.floor(min(levels)/4), 4*math.ceil(max(levels)/4)
    axes = Axes(canvas, (70, 70, 580, 360), (low - 1, high + 1), (-0.4, 4.4))
    axes.frame(ticks(range(low, high + 1, 4)), ticks(range(5)), "Input current (uA)", "Registered code")
    if nominal:
        for column in THRESHOLD_COLUMNS_UA:
            level = nominal[0][column]
            canvas.dashed(axes.point(level, -0.4), axes.point(level, 4.4), 0x909090, 0.8)
    up, down = rows[:turn + 1], rows[turn:]
    axes.plot([row["level_ua"] for row in up], [row["code"] for row in up], CORNER_COLORS["tt"], 0.8, 1.6)
    axes.plot([row["level_ua"] for row in down], [row["code"] for row in down], HOLD_COLOR, 0.8, 2.8, False)
    entries = [("going up", CORNER_COLORS["tt"], True), ("going down", HOLD_COLOR, False)]
    if nominal:
        entries.append(("thresholds at tt", 0x909090, None))
    axes.legend(entries, 82, 345)
    step = abs(levels[1] - levels[0])
    title(canvas, f"Ramp at tt, {step:g} uA a conversion, CI run of {ci_run(source, 'ramp.txt')}", "ramp.txt",
          "threshold_samples.txt")
    canvas.save(path)


def threshold_plot(path):
    source, rows = read_table("threshold_samples.txt", THRESHOLD_COLUMNS)
    corners = []
    for row in rows:
        if row["sample"] != "nominal" and row["corner"] not in corners:
            corners.append(row["corner"])
    if not corners:
        raise TableError("runs/datasheet/threshold_samples.txt has no mismatch samples")
    nominal = {row["corner"]: row for row in rows if row["sample"] == "nominal"}
    counts = {corner: sum(1 for row in rows if row["corner"] == corner and row["sample"] != "nominal")
              for corner in corners}
    if len(set(counts.values())) != 1 or min(counts.values()) < 2:
        raise TableError(f"runs/datasheet/threshold_samples.txt has unequal sample counts {counts}")

    reach = max(2, math.ceil(max(abs(row[name] - design) for row in rows
                                 for name, design in zip(THRESHOLD_COLUMNS_UA, DESIGN_THRESHOLDS))))

    canvas = Canvas(600, 400)
    axes = Axes(canvas, (70, 70, 400, 360), (0.5, 4.5), (-reach, reach))
    axes.frame([(n + 1, f"{value:+g}") for n, value in enumerate(DESIGN_THRESHOLDS)], ticks(range(-reach, reach + 1)),
               "Threshold, design value (uA)", "Threshold - design value (uA)")
    spread = 0.34/max(1, len(corners))
    entries = []
    for index, corner in enumerate(corners):
        color = CORNER_COLORS.get(corner, BLACK)
        samples = [row for row in rows if row["corner"] == corner and row["sample"] != "nominal"]
        centre = (index - (len(corners) - 1)/2)*spread
        for column, design in enumerate(DESIGN_THRESHOLDS):
            name = THRESHOLD_COLUMNS_UA[column]
            values = [row[name] - design for row in samples]
            for number, value in enumerate(values):
                jitter = ((number % 7) - 3)*0.012
                canvas.marker(*axes.point(column + 1 + centre + jitter, value), color, 1.8)
            mean = sum(values)/len(values)
            sigma = math.sqrt(sum((value - mean)**2 for value in values)/(len(values) - 1))
            canvas.text(axes.x(column + 1 + centre), axes.y(-reach + 0.5 - 0.25*index), f"{sigma:.2f}", 10, "center", "center")
            if corner in nominal:
                level = nominal[corner][name] - design
                axes.plot([column + 1 + centre - 0.1, column + 1 + centre + 0.1], [level, level], BLACK, 2.0)
        entries.append((corner, color, True))
    for corner in nominal:
        entries.append((f"nominal at {corner}", BLACK, None))
    axes.legend(entries, 412, 345)
    notes = [f"{counts[corners[0]]} samples a corner", "", "Under each cluster:", "sample sigma (uA)"]
    for line, text in enumerate(notes):
        canvas.text(412, axes.y(-reach + 1.0) - 16*line, text, 11, "left", "center")
    title(canvas, f"Threshold mismatch, CI run of {ci_run(source, 'threshold_samples.txt')}",
          "threshold_samples.txt")
    canvas.save(path)


def hold_plot(path):
    columns = {"corner": str, "conversion": int, "sampled_ua": float, "hold_end_ua": float, "error_ua": float}
    source, rows = read_table("hold_error.txt", columns)
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    conversions = [sorted(row["conversion"] for row in rows if row["corner"] == corner) for corner in corners]
    if any(found != conversions[0] for found in conversions):
        raise TableError("runs/datasheet/hold_error.txt does not hold the same conversions at every corner")
    if any(row["error_ua"] < 0 for row in rows):
        raise TableError("runs/datasheet/hold_error.txt holds a negative error, where a magnitude is expected")
    top = max(0.2, math.ceil(max(row["error_ua"] for row in rows)/0.05)*0.05)

    canvas = Canvas(600, 400)
    axes = Axes(canvas, (70, 70, 440, 360), (-20, 20), (0.0, top))
    axes.frame(ticks(range(-16, 17, 8)), ticks([n*0.05 for n in range(round(top/0.05) + 1)], "{:.2f}"),
               "Input current held (uA)", "Held-current error (uA)")
    entries = []
    for corner in corners:
        color = CORNER_COLORS.get(corner, BLACK)
        steady = sorted((row for row in rows if row["corner"] == corner and row["sampled_ua"] == row["hold_end_ua"]),
                        key=lambda row: row["sampled_ua"])
        axes.plot([row["sampled_ua"] for row in steady], [row["error_ua"] for row in steady], color, 1.2, 3.0)
        for row in rows:
            if row["corner"] == corner and row["sampled_ua"] != row["hold_end_ua"]:
                canvas.marker(*axes.point(row["sampled_ua"], row["error_ua"]), color, 4.5, False)
        entries.append((corner, color, True))
    axes.legend(entries, 452, 345)
    steps = sorted({(row["sampled_ua"], row["hold_end_ua"]) for row in rows if row["sampled_ua"] != row["hold_end_ua"]})
    for number, (sampled, hold_end) in enumerate(steps):
        notes = ["Open squares:", f"{sampled:g} uA sampled,", f"input at {hold_end:g} uA", "during the hold"]
        for line, text in enumerate(notes):
            canvas.text(452, 240 - 16*line - 70*number, text, 11, "left", "center")
    title(canvas, f"Held-current error, CI run of {ci_run(source, 'hold_error.txt')}", "hold_error.txt")
    canvas.save(path)


def unity_crossing(rows, magnitude, phase):
    """Frequency and phase where the gain first falls through 0 dB, linear in frequency as ngspice's meas."""
    for low, high in zip(rows[:-1], rows[1:]):
        m0, m1 = 10**(low[magnitude]/20), 10**(high[magnitude]/20)
        if m0 >= 1.0 > m1:
            fraction = (m0 - 1.0)/(m0 - m1)
            frequency = low["frequency_hz"] + (high["frequency_hz"] - low["frequency_hz"])*fraction
            return frequency, low[phase] + (high[phase] - low[phase])*fraction
    raise TableError("runs/datasheet/cmfb_loop.txt: the loop gain never falls through 0 dB")


def cmfb_plot(path):
    columns = {"frequency_hz": float, "track_db": float, "track_deg": float, "hold_db": float, "hold_deg": float}
    source, rows = read_table("cmfb_loop.txt", columns)
    match = re.search(r"^Hand rerun at (\w+) .*CI run of (\w+).*phase margin ([-0-9.]+) deg in track"
                      r".* and ([-0-9.]+) deg in hold", source)
    if not match:
        raise TableError("runs/datasheet/cmfb_loop.txt does not give its corner, run and margins in its first line")
    corner, commit = match.group(1), match.group(2)
    margins = {"track": float(match.group(3)), "hold": float(match.group(4))}
    frequencies = [row["frequency_hz"] for row in rows]
    if frequencies != sorted(frequencies) or frequencies[0] <= 0:
        raise TableError("runs/datasheet/cmfb_loop.txt does not rise in frequency")
    for state in ("track", "hold"):
        if min(row[f"{state}_deg"] for row in rows) > -180:
            raise TableError(f"runs/datasheet/cmfb_loop.txt ends before the {state} phase reaches -180 deg")
    crossings = {}
    for state in ("track", "hold"):
        crossings[state] = unity_crossing(rows, f"{state}_db", f"{state}_deg")
        own = 180 + crossings[state][1]
        if abs(own - margins[state]) > 0.05:
            raise TableError(f"runs/datasheet/cmfb_loop.txt: the {state} curve gives a margin of {own:.2f} deg,"
                             f" its first line {margins[state]}")

    canvas = Canvas(600, 480)
    decades = range(round(math.log10(frequencies[0])), round(math.log10(frequencies[-1])) + 1)
    names = {5: "100k", 6: "1M", 7: "10M", 8: "100M", 9: "1G", 10: "10G", 11: "100G", 4: "10k", 3: "1k"}
    xticks = [(10.0**decade, names.get(decade, f"1e{decade}")) for decade in decades]
    xrange = (frequencies[0], frequencies[-1])
    floor_db = 20*math.floor(min(min(row["track_db"], row["hold_db"]) for row in rows)/20)
    ceiling_db = 20*math.ceil(max(max(row["track_db"], row["hold_db"]) for row in rows)/20)
    floor_deg = 90*math.floor(min(min(row["track_deg"], row["hold_deg"]) for row in rows)/90)
    ceiling_deg = 90*math.ceil(max(max(row["track_deg"], row["hold_deg"]) for row in rows)/90)
    gain = Axes(canvas, (75, 260, 580, 440), xrange, (floor_db, ceiling_db), xlog=True)
    gain.frame(xticks, ticks(range(floor_db, ceiling_db + 1, 20)), None, "Loop gain (dB)", xtick_labels=False)
    phase = Axes(canvas, (75, 70, 580, 240), xrange, (floor_deg, ceiling_deg), xlog=True)
    phase.frame(xticks, ticks(range(floor_deg, ceiling_deg + 1, 90)), "Frequency (Hz)", "Loop phase (deg)")
    for state, color in (("track", TRACK_COLOR), ("hold", HOLD_COLOR)):
        gain.plot(frequencies, [row[f"{state}_db"] for row in rows], color, 1.4)
        phase.plot(frequencies, [row[f"{state}_deg"] for row in rows], color, 1.4)
        frequency, angle = crossings[state]
        canvas.dashed(phase.point(frequency, angle), gain.point(frequency, 0), color, 0.8)
        canvas.marker(*gain.point(frequency, 0), color, 3.0)
        canvas.marker(*phase.point(frequency, angle), color, 3.0)
    gain.plot(xrange, (0, 0), BLACK, 0.8)
    phase.plot(xrange, (-180, -180), BLACK, 0.8)
    entries = [(f"{state} (hold={index}): margin {margins[state]:.1f} deg at {crossings[state][0]/1e6:.2f} MHz",
                color, None) for index, (state, color) in enumerate((("track", TRACK_COLOR), ("hold", HOLD_COLOR)))]
    phase.legend(entries, 87, 120)
    title(canvas, f"CMFB loop gain at {corner}, rerun of CI deck {commit}", "cmfb_loop.txt")
    canvas.save(path)


def residue_plot(path):
    columns = {"corner": str, "direction": str, "step_ua": float, "residue_ua": float}
    source, rows = read_table("step_residue.txt", columns)
    if any(row["direction"] not in ("up", "down") for row in rows):
        raise TableError("runs/datasheet/step_residue.txt has a direction other than up or down")
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    steps = sorted({row["step_ua"] for row in rows})
    for corner in corners:
        found = sorted((row["direction"], row["step_ua"]) for row in rows if row["corner"] == corner)
        if found != sorted((direction, step) for direction in ("up", "down") for step in steps):
            raise TableError(f"runs/datasheet/step_residue.txt lacks a step, up or down, at {corner}")
    reach = max(1.0, math.ceil(max(abs(row["residue_ua"]) for row in rows)))

    canvas = Canvas(600, 400)
    axes = Axes(canvas, (70, 70, 580, 360), (0, max(steps)*1.1), (-reach, reach))
    axes.frame(ticks(steps), ticks(range(-int(reach), int(reach) + 1)), "Input step (uA)",
               "Residue in the copy (uA)")
    axes.plot((0, max(steps)*1.1), (0, 0), BLACK, 0.8)
    entries = []
    for corner in corners:
        color = CORNER_COLORS.get(corner, BLACK)
        for direction, filled in (("up", True), ("down", False)):
            line = sorted((row for row in rows if row["corner"] == corner and row["direction"] == direction),
                          key=lambda row: row["step_ua"])
            axes.plot([row["step_ua"] for row in line], [row["residue_ua"] for row in line], color, 1.2,
                      3.0 if filled else 4.0, filled)
        entries.append((corner, color, None))
    entries += [("filled: step up", BLACK, True), ("open: step down", BLACK, False)]
    axes.legend(entries, 82, 345)
    title(canvas, f"Step residue, CI run of {ci_run(source, 'step_residue.txt')}", "step_residue.txt")
    canvas.save(path)


# MAIN

def main():
    os.makedirs(PLOTS, exist_ok=True)
    plots = {"ramp.png": ramp_plot, "thresholds.png": threshold_plot, "hold_error.png": hold_plot,
             "cmfb_loop.png": cmfb_plot, "step_residue.png": residue_plot}
    for name, plot in plots.items():
        path = os.path.join(PLOTS, name)
        try:
            plot(path)
        except (TableError, KeyError, ValueError, ZeroDivisionError) as error:
            sys.exit(f"plots: {name}: {error}")
        print(f"wrote {os.path.relpath(path, ROOT)}")


if __name__ == "__main__":
    main()
