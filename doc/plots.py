#!/usr/bin/env python3

import re
import struct
import sys
import zlib
from pathlib import Path

import numpy as np

DOC = Path(__file__).resolve().parent

# FONT
# 5 x 7 glyphs for tick and lane labels, since matplotlib is not installed here.
GLYPHS = {
    "F": "11111 10000 10000 11110 10000 10000 10000",
    "H": "10001 10001 10001 11111 10001 10001 10001",
    "L": "10000 10000 10000 10000 10000 10000 11111",
    "0": "01110 10001 10011 10101 11001 10001 01110",
    "1": "00100 01100 00100 00100 00100 00100 01110",
    "2": "01110 10001 00001 00010 00100 01000 11111",
    "3": "11110 00001 00001 01110 00001 00001 11110",
    "4": "00010 00110 01010 10010 11111 00010 00010",
    "5": "11111 10000 11110 00001 00001 10001 01110",
    "6": "00110 01000 10000 11110 10001 10001 01110",
    "7": "11111 00001 00010 00100 01000 01000 01000",
    "8": "01110 10001 10001 01110 10001 10001 01110",
    "9": "01110 10001 10001 01111 00001 00010 01100",
    ".": "00000 00000 00000 00000 00000 01100 01100",
    "-": "00000 00000 00000 11111 00000 00000 00000",
    " ": "00000 00000 00000 00000 00000 00000 00000",
    "A": "01110 10001 10001 11111 10001 10001 10001",
    "B": "11110 10001 10001 11110 10001 10001 11110",
    "C": "01110 10001 10000 10000 10000 10001 01110",
    "D": "11110 10001 10001 10001 10001 10001 11110",
    "E": "11111 10000 10000 11110 10000 10000 11111",
    "G": "01110 10001 10000 10111 10001 10001 01111",
    "I": "01110 00100 00100 00100 00100 00100 01110",
    "K": "10001 10010 10100 11000 10100 10010 10001",
    "M": "10001 11011 10101 10101 10001 10001 10001",
    "N": "10001 11001 10101 10011 10001 10001 10001",
    "O": "01110 10001 10001 10001 10001 10001 01110",
    "P": "11110 10001 10001 11110 10000 10000 10000",
    "R": "11110 10001 10001 11110 10100 10010 10001",
    "S": "01111 10000 10000 01110 00001 00001 11110",
    "T": "11111 00100 00100 00100 00100 00100 00100",
    "U": "10001 10001 10001 10001 10001 10001 01110",
    "V": "10001 10001 10001 10001 10001 01010 00100",
    "m": "00000 00000 11010 10101 10101 10101 10101",
    "s": "00000 00000 01111 10000 01110 00001 11110",
    "u": "00000 00000 10001 10001 10001 10011 01101",
}

BLACK = (0, 0, 0)
GREY = (200, 200, 200)
BLUE = (31, 94, 168)
RED = (190, 40, 40)


# CANVAS

class Canvas:
    def __init__(self, width, height):
        self.pixels = np.full((height, width, 3), 255, dtype=np.uint8)

    def fill(self, x0, y0, x1, y1, colour):
        height, width, _ = self.pixels.shape
        x0, x1 = sorted((int(round(x0)), int(round(x1))))
        y0, y1 = sorted((int(round(y0)), int(round(y1))))
        self.pixels[max(y0, 0):min(y1 + 1, height), max(x0, 0):min(x1 + 1, width)] = colour

    def line(self, x0, y0, x1, y1, colour):
        steps = int(max(abs(x1 - x0), abs(y1 - y0))) + 1
        for t in np.linspace(0, 1, steps + 1):
            self.fill(x0 + t * (x1 - x0), y0 + t * (y1 - y0), x0 + t * (x1 - x0), y0 + t * (y1 - y0), colour)

    def polyline(self, xs, ys, colour):
        for i in range(len(xs) - 1):
            self.line(xs[i], ys[i], xs[i + 1], ys[i + 1], colour)

    def text(self, x, y, string, colour=BLACK, scale=2, anchor="left"):
        width = len(string) * 6 * scale
        if anchor == "centre":
            x -= width / 2
        elif anchor == "right":
            x -= width
        for index, char in enumerate(string):
            rows = GLYPHS[char].split()
            for row, bits in enumerate(rows):
                for column, bit in enumerate(bits):
                    if bit == "1":
                        left = x + (index * 6 + column) * scale
                        top = y + row * scale
                        self.fill(left, top, left + scale - 1, top + scale - 1, colour)

    def save(self, path):
        height, width, _ = self.pixels.shape
        raw = b"".join(b"\x00" + self.pixels[row].tobytes() for row in range(height))

        def chunk(kind, data):
            return (struct.pack(">I", len(data)) + kind + data
                    + struct.pack(">I", zlib.crc32(kind + data) & 0xFFFFFFFF))

        header = struct.pack(">IIBBBBB", width, height, 8, 2, 0, 0, 0)
        Path(path).write_bytes(b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header)
                               + chunk(b"IDAT", zlib.compress(raw, 9)) + chunk(b"IEND", b""))


def ticks(low, high, count=6):
    span = high - low
    step = 10 ** np.floor(np.log10(span / count))
    for factor in (1, 2, 5, 10):
        if span / (step * factor) <= count:
            step *= factor
            break
    first = np.ceil(low / step - 1e-9) * step
    return [round(value, 10) for value in np.arange(first, high + step / 2, step) if value <= high + 1e-12]


def label(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


# OFFSET DISTRIBUTION

def offsets(run_folder):
    logs = sorted(Path(run_folder).glob("spec/offset/*_sample_*/run.log"))
    if len(logs) < 2:
        raise SystemExit(f"{run_folder} holds {len(logs)} offset samples")
    values = []
    for log in logs:
        found = re.findall(r"^offset_mv = (\S+)$", log.read_text(), re.M)
        if len(found) != 1:
            raise SystemExit(f"{log} prints offset_mv {len(found)} times")
        values.append(float(found[0]))
    return np.array(values)


def offset_plot(values, path):
    canvas = Canvas(560, 360)
    left, right, top, bottom = 70, 530, 20, 300
    bins = np.linspace(-0.15, 0.15, 13)
    if values.min() < bins[0] or values.max() > bins[-1]:
        limit = np.ceil(np.abs(values).max() / 0.025) * 0.025
        bins = np.linspace(-limit, limit, int(round(2 * limit / 0.025)) + 1)
    counts, _ = np.histogram(values, bins)
    peak = max(counts.max(), 1)

    def x_of(value):
        return left + (value - bins[0]) / (bins[-1] - bins[0]) * (right - left)

    def y_of(count):
        return bottom - count / (peak + 1) * (bottom - top)

    for count in range(0, peak + 2):
        canvas.line(left, y_of(count), right, y_of(count), GREY)
        canvas.text(left - 8, y_of(count) - 7, str(count), anchor="right")
    for index, count in enumerate(counts):
        if count:
            canvas.fill(x_of(bins[index]) + 2, y_of(count), x_of(bins[index + 1]) - 2, bottom, BLUE)
    sigma = values.std(ddof=1)
    for edge in (-sigma, sigma):
        canvas.line(x_of(edge), top, x_of(edge), bottom, RED)
    canvas.line(left, bottom, right, bottom, BLACK)
    canvas.line(left, top, left, bottom, BLACK)
    for value in ticks(bins[0], bins[-1]):
        canvas.line(x_of(value), bottom, x_of(value), bottom + 5, BLACK)
        canvas.text(x_of(value), bottom + 12, label(value), anchor="centre")
    canvas.text((left + right) / 2, bottom + 36, "mV", anchor="centre")
    canvas.save(path)
    return sigma


# WAKE-UP WAVEFORM

def waveform(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 12:
        raise SystemExit(f"{path} does not hold six vectors")
    time = data[:, 0]
    vectors = {name: data[:, 2 * index + 1]
               for index, name in enumerate(("PD", "STROBE", "DEC", "SIGN", "TA", "TB"))}
    return time, vectors


def wake_plot(time, vectors, path, start=1.0e-6, stop=7.0e-6):
    window = (time >= start) & (time <= stop)
    time = time[window]
    lanes = [("PD", vectors["PD"][window]),
             ("STROBE", vectors["STROBE"][window]),
             ("DEC", vectors["DEC"][window]),
             ("SIGN", vectors["SIGN"][window]),
             ("TA-TB", (vectors["TA"] - vectors["TB"])[window])]
    canvas = Canvas(640, 400)
    left, right, top, bottom = 100, 620, 15, 350
    height = (bottom - top) / len(lanes)

    def x_of(seconds):
        return left + (seconds - start) / (stop - start) * (right - left)

    for value in ticks(start * 1e6, stop * 1e6):
        canvas.line(x_of(value * 1e-6), top, x_of(value * 1e-6), bottom, GREY)
        canvas.text(x_of(value * 1e-6), bottom + 10, label(value), anchor="centre")
    canvas.text((left + right) / 2, bottom + 30, "us", anchor="centre")
    for index, (name, trace) in enumerate(lanes):
        low, high = trace.min(), trace.max()
        span = high - low if high > low else 1.0
        lane_top = top + index * height + 6
        lane_bottom = top + (index + 1) * height - 6
        ys = lane_bottom - (trace - low) / span * (lane_bottom - lane_top)
        step = max(1, len(time) // 4000)
        canvas.polyline([x_of(t) for t in time[::step]], ys[::step], BLUE if index < 4 else RED)
        canvas.text(left - 8, (lane_top + lane_bottom) / 2 - 7, name, anchor="right")
    canvas.line(left, bottom, right, bottom, BLACK)
    canvas.save(path)


# MODEL FIGURES AT EACH CORNER

CORNERS = [("tt", "TT"), ("ss_cold", "SS"), ("ff_hot", "FF"), ("ff_hot_low", "FF 1.08")]


def model_values(path):
    values = {}
    for line in Path(path).read_text().splitlines()[1:]:
        row, where, value = line.split(",")[:3]
        if row in ("intra_hd", "stable") and where in dict(CORNERS):
            values[row, where] = float(value)
    missing = [(row, corner) for row in ("intra_hd", "stable") for corner, _ in CORNERS if (row, corner) not in values]
    if missing:
        raise ValueError(f"{path}: no value for {missing}")
    return values


def bar_panel(canvas, values, row, left, right, top, bottom, high, step):
    def y_of(value):
        return bottom - value / high * (bottom - top)

    value = 0.0
    while value <= high + 1e-9:
        canvas.line(left, y_of(value), right, y_of(value), GREY)
        canvas.text(left - 8, y_of(value) - 7, label(value), anchor="right")
        value += step
    width = (right - left) / len(CORNERS)
    for index, (corner, name) in enumerate(CORNERS):
        x0 = left + index * width
        canvas.fill(x0 + width * 0.25, y_of(values[row, corner]), x0 + width * 0.75, bottom, BLUE)
        canvas.text(x0 + width / 2, bottom + 12, name, anchor="centre")
    canvas.line(left, bottom, right, bottom, BLACK)
    canvas.line(left, top, left, bottom, BLACK)


def model_plot(values, path):
    canvas = Canvas(560, 600)
    bar_panel(canvas, values, "intra_hd", 80, 530, 20, 250, 0.8, 0.2)
    canvas.text(305, 282, "INTRA HD", anchor="centre")
    bar_panel(canvas, values, "stable", 80, 530, 320, 550, 100.0, 20.0)
    canvas.text(305, 582, "STABLE", anchor="centre")
    canvas.save(path)


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: plots.py OFFSET_RUN_FOLDER WAKE_WAVEFORM_TXT [SPEC_VALUES_CSV]", file=sys.stderr)
        return 2
    if len(argv) == 4:
        model_plot(model_values(argv[3]), DOC / "model_corners.png")
        print("model: intra_hd and stable at four corners")
    values = offsets(argv[1])
    sigma = offset_plot(values, DOC / "offset_tt.png")
    print(f"offset: {len(values)} samples, sigma {sigma:.4f} mV")
    time, vectors = waveform(argv[2])
    wake_plot(time, vectors, DOC / "wake_ss_cold.png")
    print(f"wake: {len(time)} points")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
