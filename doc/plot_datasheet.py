#!/usr/bin/env python3
"""Datasheet curves of PARQ: small PNGs in doc/ from the files that a signoff run leaves."""

import argparse
import csv
import math
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
WIDTH, HEIGHT = 640, 400

WHITE = (255, 255, 255)
BLACK = (0, 0, 0)
GRID = (222, 222, 222)
GREY = (110, 110, 110)
LIMIT = (200, 40, 40)
CORNER_COLORS = {"tt": (20, 90, 180), "ss_cold": (0, 150, 150), "ff_hot": (210, 110, 0)}


class DataError(Exception):
    pass


# Reading the run

def read_columns(path, columns):
    if not path.is_file():
        raise DataError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != columns:
                raise DataError(f"{path}:{number}: expected {columns} columns, found {len(words)}")
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise DataError(f"{path}:{number}: not a number: {line.strip()}") from None
            if not all(map(math.isfinite, values)):
                raise DataError(f"{path}:{number}: not a finite number")
            rows.append(values)
    if len(rows) < 2:
        raise DataError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise DataError(f"{path}: the first column does not rise")
    return data


def read_values(run):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise DataError(f"{path}: missing")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DataError(f"{path}: no header with row, where and value")
        for number, record in enumerate(reader, 2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DataError(f"{path}:{number}: not a number: {record['value']}") from None
            values.setdefault(record["row"], []).append((record["where"], value))
    return values


def case_folder(run, bench, where):
    """The run's folder for one case: 'ss_cold vdd=3.3' runs in ss_cold_vdd_3.3."""
    return run / "spec" / bench / where.replace(" ", "_").replace("=", "_")


def corner_cases(values, row, bench, run):
    if row not in values:
        raise DataError(f"{run / 'spec' / 'values.csv'}: no row {row}")
    cases = {}
    for where, _ in values[row]:
        corner = where.split()[0]
        if corner in CORNERS and corner not in cases:
            cases[corner] = case_folder(run, bench, where)
    missing = [corner for corner in CORNERS if corner not in cases]
    if missing:
        raise DataError(f"{run / 'spec' / 'values.csv'}: row {row} has no figure at {', '.join(missing)}")
    return cases


def engineering(value, unit):
    for scale, prefix in ((1, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n")):
        if abs(value) >= scale * 0.999:
            return f"{value / scale:.3g} {prefix}{unit}"
    return f"{value:g} {unit}"


def case_words(where):
    """'ss_cold cout=2.2e-06 iload=0.0001' reads ss_cold, 2.2 uF, 100 uA."""
    units = {"iload": "A", "cout": "F", "esr": "Ohm", "vdd": "V"}
    corner, *settings = where.split()
    words = [corner]
    for setting in settings:
        name, _, value = setting.partition("=")
        words.append(engineering(float(value), units[name]) if name in units else setting)
    return ", ".join(words)


def netlist_source(folder):
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise DataError(f"{cells}: missing")
    text = cells.read_text()
    if "parq_core, extracted by Magic" in text:
        return "extracted core, other blocks as schematics"
    # the project's netlist is Magic's with the parallel fingers merged
    if "parq_core, extracted by the project" in text:
        return "extracted core with merged fingers, other blocks as schematics"
    return "schematics"


# Drawing

class Canvas:
    def __init__(self):
        self.pixels = np.full((HEIGHT, WIDTH, 3), 255, dtype=np.uint8)

    def dot(self, x, y, color, width=1):
        x = np.asarray(x, dtype=int)
        y = np.asarray(y, dtype=int)
        for dx in range(width):
            for dy in range(width):
                xs, ys = x + dx - width // 2, y + dy - width // 2
                keep = (xs >= 0) & (xs < WIDTH) & (ys >= 0) & (ys < HEIGHT)
                self.pixels[ys[keep], xs[keep]] = color

    def fill(self, left, top, right, bottom, color):
        self.pixels[int(top):int(bottom), int(left):int(right)] = color

    def line(self, xs, ys, color, width=1):
        xs, ys = np.asarray(xs, float), np.asarray(ys, float)
        for x0, y0, x1, y1 in zip(xs[:-1], ys[:-1], xs[1:], ys[1:]):
            steps = int(max(abs(x1 - x0), abs(y1 - y0)) * 2) + 1
            share = np.linspace(0, 1, steps + 1)
            self.dot(np.rint(x0 + share * (x1 - x0)), np.rint(y0 + share * (y1 - y0)), color, width)

    def dashed(self, xs, ys, color):
        for start in range(3):
            self.dot(np.rint(xs)[start::6], np.rint(ys)[start::6], color)

    def text(self, x, y, string, color=BLACK, scale=1.25, anchor="left", vertical=False):
        """Text in KLayout's own font, with (x, y) on its baseline at its start, middle or end."""
        # Glyphs are rasterized as coverage and blended, because the font has half-pixel corners
        region = db.TextGenerator.default_generator().text(string, 0.01)
        box = region.bbox()
        if box.empty():
            return
        pixel = round(10 / scale)
        columns, rows = box.right // pixel + 1, box.top // pixel + 1
        grid = region.rasterize(db.Point(0, 0), db.Vector(pixel, pixel), columns, rows)
        coverage = np.array(grid)[::-1] / pixel ** 2
        if vertical:
            coverage = np.rot90(coverage)
        height, width = coverage.shape
        length = height if vertical else width
        offset = {"left": 0, "middle": length // 2, "right": length}[anchor]
        if vertical:
            top, left = int(y) - height + offset, int(x) - width
        else:
            top, left = int(y) - height, int(x) - offset
        for row, col in zip(*np.nonzero(coverage > 0.05)):
            ys, xs = row + top, col + left
            if 0 <= xs < WIDTH and 0 <= ys < HEIGHT:
                share = min(coverage[row, col], 1.0)
                self.pixels[ys, xs] = np.rint(self.pixels[ys, xs] * (1 - share) + np.array(color) * share)

    def write_png(self, path):
        raw = b"".join(b"\x00" + row.tobytes() for row in self.pixels)
        def chunk(kind, body):
            return struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body))
        header = struct.pack(">IIBBBBB", WIDTH, HEIGHT, 8, 2, 0, 0, 0)
        with open(path, "wb") as handle:
            handle.write(b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header))
            handle.write(chunk(b"tEXt", b"Software\x00doc/plot_datasheet.py"))
            handle.write(chunk(b"IDAT", zlib.compress(raw, 9)) + chunk(b"IEND", b""))


def nice_ticks(low, high, count=6):
    step = 10 ** math.floor(math.log10((high - low) / count))
    for factor in (1, 2, 2.5, 5, 10):
        if (high - low) / (step * factor) <= count:
            step *= factor
            break
    first = math.ceil(low / step - 1e-9) * step
    return [first + index * step for index in range(int((high - first) / step + 1e-9) + 1)]


def tick_label(value):
    return f"{value:.6g}" if abs(value) >= 1e-9 else "0"


def frequency_label(value):
    # the font has capitals only, so nothing is labelled in millihertz
    for scale, suffix in ((1e6, "M"), (1e3, "k")):
        if value >= scale * 0.999:
            return f"{value / scale:g}{suffix}"
    return f"{value:g}"


class Axes:
    def __init__(self, canvas, box, x_range, y_range, log_x=False):
        self.canvas, self.log_x = canvas, log_x
        self.left, self.top, self.right, self.bottom = box
        self.x_range, self.y_range = x_range, y_range

    def x_pixel(self, x):
        low, high = self.x_range
        if self.log_x:
            x, low, high = np.log10(x), math.log10(low), math.log10(high)
        return self.left + (np.asarray(x) - low) / (high - low) * (self.right - self.left)

    def y_pixel(self, y):
        low, high = self.y_range
        return self.bottom - (np.asarray(y) - low) / (high - low) * (self.bottom - self.top)

    def frame(self, x_label, y_label, x_ticks=True, x_grid=True):
        canvas = self.canvas
        if self.log_x:
            decades = range(math.ceil(math.log10(self.x_range[0])), math.floor(math.log10(self.x_range[1])) + 1)
            xs = [10.0 ** decade for decade in decades]
            labels = [frequency_label(x) for x in xs]
        else:
            xs = nice_ticks(*self.x_range)
            labels = [tick_label(x) for x in xs]
        for x, label in zip(xs, labels):
            pixel = self.x_pixel(x)
            if x_grid:
                canvas.line([pixel, pixel], [self.top, self.bottom], GRID)
            if x_ticks:
                canvas.text(pixel, self.bottom + 12, label, anchor="middle")
        for y in nice_ticks(*self.y_range, count=5):
            pixel = self.y_pixel(y)
            canvas.line([self.left, self.right], [pixel, pixel], GRID)
            canvas.text(self.left - 5, pixel + 3, tick_label(y), anchor="right")
        canvas.line([self.left, self.right, self.right, self.left, self.left],
                    [self.top, self.top, self.bottom, self.bottom, self.top], BLACK)
        if x_label:
            canvas.text((self.left + self.right) / 2, self.bottom + 26, x_label, anchor="middle")
        canvas.text(self.left - 42, (self.top + self.bottom) / 2, y_label, anchor="middle", vertical=True)

    def curve(self, xs, ys, color, width=2):
        xs, ys = np.asarray(xs, float), np.asarray(ys, float)
        inside = (xs >= self.x_range[0]) & (xs <= self.x_range[1])
        inside &= (ys >= self.y_range[0]) & (ys <= self.y_range[1])
        breaks = np.flatnonzero(np.diff(inside.astype(int))) + 1
        for piece in np.split(np.arange(len(xs)), breaks):
            if len(piece) > 1 and inside[piece[0]]:
                self.canvas.line(self.x_pixel(xs[piece]), self.y_pixel(ys[piece]), color, width)

    def limit(self, y, label):
        pixel = float(self.y_pixel(y))
        xs = np.arange(self.left, self.right)
        self.canvas.dashed(xs, np.full(xs.shape, pixel), LIMIT)
        self.canvas.text(self.right - 4, pixel - 4, label, LIMIT, anchor="right")

    def legend(self, entries, corner="upper right"):
        x = self.right - 110 if corner.endswith("right") else self.left + 10
        top = self.top + 4 if corner.startswith("upper") else self.bottom - 13 * len(entries) - 12
        bottom = top + 13 * len(entries) + 6
        self.canvas.fill(x - 6, top, x + 100, bottom, WHITE)
        self.canvas.line([x - 6, x + 100, x + 100, x - 6, x - 6], [top, top, bottom, bottom, top], GRID)
        y = top + 14
        for label, color in entries:
            self.canvas.line([x, x + 20], [y - 3, y - 3], color, 2)
            self.canvas.text(x + 26, y, label, color)
            y += 13


def figure(title, footer):
    canvas = Canvas()
    canvas.text(WIDTH / 2, 22, title, scale=1.7, anchor="middle")
    canvas.text(WIDTH / 2, HEIGHT - 8, footer, GREY, anchor="middle")
    return canvas


PLOT_BOX = (80, 40, 615, 340)


def padded(low, high, share=0.08):
    margin = (high - low) * share or abs(high) * 0.01 or 1
    return low - margin, high + margin


# The curves

def plot_load_step(run, values, label):
    cases = corner_cases(values, "undershoot", "load_step", run)
    curves = {corner: read_columns(folder / "load_step_vout.txt", 2) for corner, folder in cases.items()}
    low = min(curve[:, 1].min() for curve in curves.values())
    high = max(curve[:, 1].max() for curve in curves.values())
    canvas = figure("Load step 10 uA to 30 mA, 1 us edge, 1 uF",
                    f"{netlist_source(cases['tt'])}, {label}")
    axes = Axes(canvas, PLOT_BOX, (90, 160), padded(low, high))
    axes.frame("time (us)", "vout (V)")
    for corner, curve in curves.items():
        axes.curve(curve[:, 0] * 1e6, curve[:, 1], CORNER_COLORS[corner])
    axes.legend([(corner, CORNER_COLORS[corner]) for corner in curves])
    return "parq_load_step.png", canvas


def plot_loop(run, values, label):
    if "phase_margin" not in values:
        raise DataError(f"{run / 'spec' / 'values.csv'}: no row phase_margin")
    where, margin = min(values["phase_margin"], key=lambda item: item[1])
    folder = case_folder(run, "loop", where)
    data = read_columns(folder / "loop_gain.txt", 3)
    frequency = data[:, 0]
    gain = data[:, 1] + 1j * data[:, 2]
    decibels = 20 * np.log10(np.maximum(np.abs(gain), 1e-300))
    phase = np.degrees(np.unwrap(np.angle(gain)))

    crossing = np.flatnonzero((decibels[:-1] > 0) & (decibels[1:] <= 0))
    if len(crossing) == 0:
        raise DataError(f"{folder / 'loop_gain.txt'}: the loop gain never crosses 0 dB")

    canvas = figure(f"Loop gain at {case_words(where)}", f"{netlist_source(folder)}, {label}")
    x_range = (1e-3, frequency[-1])
    upper = Axes(canvas, (80, 40, 615, 185), x_range, (-60, 80), log_x=True)
    upper.frame(None, "gain (dB)", x_ticks=False)
    upper.canvas.line([upper.left, upper.right], [upper.y_pixel(0)] * 2, GREY)
    upper.curve(frequency, decibels, CORNER_COLORS["tt"])
    lower = Axes(canvas, (80, 195, 615, 340), x_range, (-270, 30), log_x=True)
    lower.frame("frequency (Hz)", "phase (deg)")
    lower.limit(-180 + 45, "45 deg margin")
    lower.curve(frequency, phase, CORNER_COLORS["ff_hot"])
    for axes in (upper, lower):
        pixel = float(axes.x_pixel(frequency[crossing[0]]))
        axes.canvas.dashed(np.full(100, pixel), np.linspace(axes.top, axes.bottom, 100), GREY)
    lower.canvas.text(lower.left + 8, lower.bottom - 8, f"phase margin {margin:g} deg, the worst of its row")
    return "parq_loop.png", canvas


def plot_psrr(run, values, label):
    cases = corner_cases(values, "psrr_1k", "psrr", run)
    curves = {corner: read_columns(folder / "psrr_curve.txt", 2) for corner, folder in cases.items()}
    low = min(curve[:, 1].min() for curve in curves.values())
    high = max(curve[:, 1].max() for curve in curves.values())
    canvas = figure("Vin rejection at 1 mA, 1 uF", f"{netlist_source(cases['tt'])}, {label}")
    axes = Axes(canvas, PLOT_BOX, (10, curves["tt"][-1, 0]), padded(min(low, 20), high), log_x=True)
    axes.frame("frequency (Hz)", "rejection (dB)")
    axes.limit(45, "45 dB limit at 1 kHz")
    for corner, curve in curves.items():
        axes.curve(curve[:, 0], curve[:, 1], CORNER_COLORS[corner])
    axes.legend([(corner, CORNER_COLORS[corner]) for corner in curves], corner="lower left")
    return "parq_psrr.png", canvas


def plot_dropout(run, values, label):
    cases = corner_cases(values, "dropout", "dropout", run)
    curves = {}
    for corner, folder in cases.items():
        data = read_columns(folder / "dropout_curve.txt", 4)
        ramp = data[data[:, 0] >= 0.3e-3]
        if len(ramp) < 2:
            raise DataError(f"{folder / 'dropout_curve.txt'}: no points on the Vin ramp")
        curves[corner] = ramp[:, [1, 3]]
    canvas = figure("Dropout at 30 mA, Vbias 3.3 V", f"{netlist_source(cases['tt'])}, {label}")
    axes = Axes(canvas, PLOT_BOX, (1.0, 1.8), (0.8, 1.3))
    axes.frame("vin (V)", "vout (V)")
    for corner, curve in curves.items():
        axes.curve(curve[:, 0], curve[:, 1], CORNER_COLORS[corner])
    axes.legend([(corner, CORNER_COLORS[corner]) for corner in curves])
    return "parq_dropout.png", canvas


def plot_iq(run, values, label):
    if "iq" not in values:
        raise DataError(f"{run / 'spec' / 'values.csv'}: no row iq")
    figures = {where.split()[0]: value for where, value in values["iq"]}
    folder = case_folder(run, "iq", values["iq"][0][0])
    canvas = figure("Quiescent current at no load, Vbias plus Vin", f"{netlist_source(folder)}, {label}")
    axes = Axes(canvas, PLOT_BOX, (0, 3), (0, 2.5))
    axes.frame(None, "iq (uA)", x_ticks=False, x_grid=False)
    axes.limit(2.0, "2 uA limit")
    for index, corner in enumerate(CORNERS):
        middle = axes.x_pixel(index + 0.5)
        canvas.text(middle, axes.bottom + 14, corner, anchor="middle")
        if corner not in figures:
            canvas.text(middle, axes.bottom - 12, "not run", GREY, anchor="middle")
            continue
        top = float(axes.y_pixel(figures[corner]))
        canvas.fill(middle - 35, top, middle + 35, axes.bottom, CORNER_COLORS[corner])
        canvas.text(middle, top - 5, f"{figures[corner]:.3g} uA", anchor="middle")
    note = "The iq row runs at tt alone, as the specification asks."
    canvas.text(axes.right - 8, float(axes.y_pixel(1.65)), note, GREY, anchor="right")
    return "parq_iq.png", canvas


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default=str(ROOT / "build" / "signoff" / "parq"))
    parser.add_argument("--label", help="the run's name in each footer (default: its folder)")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args(argv)
    run, out = Path(arguments.run), Path(arguments.out)
    label = f"run {arguments.label or run}"
    values = read_values(run)
    pictures = [plot(run, values, label) for plot in (plot_load_step, plot_loop, plot_psrr, plot_dropout, plot_iq)]

    # nothing is written unless every curve was read
    for name, canvas in pictures:
        canvas.write_png(out / name)
        print(f"{out / name}: {(out / name).stat().st_size} bytes")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except DataError as error:
        print(f"plot_datasheet.py: {error}", file=sys.stderr)
        sys.exit(1)
