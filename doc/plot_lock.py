#!/usr/bin/env python3
"""Draws the lock transient of the closed loop (T1 - T0 per reference cycle) as a small PNG."""

import pathlib
import struct
import subprocess
import sys
import zlib

WIDTH, HEIGHT = 640, 360
LEFT, RIGHT, TOP, BOTTOM = 60, 20, 30, 40

# 3x5 glyphs, one string of 15 bits a character
FONT = {
    "0": "111101101101111", "1": "010110010010111", "2": "111001111100111", "3": "111001111001111",
    "4": "101101111001001", "5": "111100111001111", "6": "111100111101111", "7": "111001001001001",
    "8": "111101111101111", "9": "111101111001111", "-": "000000111000000", ".": "000000000000010",
    "T": "111010010010010", "t": "010111010010011", "i": "010000010010010", "m": "000111111101101",
    "e": "000111111100111", "n": "000110101101101", "s": "000011110011110", "p": "000111101111100",
    "l": "010010010010010", "o": "000111101101111", "c": "000111100100111", "k": "100101110101101",
    "d": "001001111101111", " ": "000000000000000", "(": "010100100100010", ")": "010001001001010",
    "y": "101101111001111", "u": "000101101101111", "h": "100111101101101", "w": "000101101111111",
    "b": "100111101101111", "v": "000101101101010", "L": "100100100100111", "N": "101111111111101",
    "a": "000011101101011", "r": "000011100100100", "g": "000111101011110", "f": "011100110100100",
}


def png(pixels):
    raw = b"".join(b"\x00" + bytes(row) for row in pixels)

    def chunk(kind, data):
        return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data) & 0xFFFFFFFF)

    header = struct.pack(">IIBBBBB", WIDTH, HEIGHT, 8, 0, 0, 0, 0)
    return b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header) + chunk(b"IDAT", zlib.compress(raw, 9)) + chunk(b"IEND", b"")


def text(pixels, x, y, string, scale=2, shade=0):
    for character in string:
        glyph = FONT.get(character, FONT[" "])
        for bit, on in enumerate(glyph):
            if on == "1":
                for dy in range(scale):
                    for dx in range(scale):
                        px, py = x + (bit % 3) * scale + dx, y + (bit // 3) * scale + dy
                        if 0 <= px < WIDTH and 0 <= py < HEIGHT:
                            pixels[py][px] = shade
        x += 4 * scale


def line(pixels, x0, y0, x1, y1, shade):
    steps = max(abs(x1 - x0), abs(y1 - y0), 1)
    for step in range(steps + 1):
        x = round(x0 + (x1 - x0) * step / steps)
        y = round(y0 + (y1 - y0) * step / steps)
        if 0 <= x < WIDTH and 0 <= y < HEIGHT:
            pixels[y][x] = shade


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_lock.py RINFT_MEAS LOOP_WAVE OUT.png")
    meas, wave, out = sys.argv[1:]
    result = subprocess.run([meas, "t1t0", "--wave", wave, "--n", "16"], capture_output=True, text=True)
    if result.returncode == 2:
        sys.exit("plot_lock: " + result.stderr.strip())
    points = []
    for row in result.stdout.splitlines():
        words = row.split()
        if len(words) >= 3 and not row.startswith("#") and words[2] != "nan":
            points.append((float(words[0]), float(words[2])))
    if len(points) < 2:
        sys.exit("plot_lock: fewer than two reference cycles with a right count")

    pixels = [[255] * WIDTH for _ in range(HEIGHT)]
    t_end = points[-1][0]
    span = max(20.0, min(100.0, max(abs(value) for _, value in points)))

    def x_of(t_ns):
        return LEFT + (WIDTH - LEFT - RIGHT) * t_ns / t_end

    def y_of(ps):
        return TOP + (HEIGHT - TOP - BOTTOM) * (span - max(-span, min(span, ps))) / (2 * span)

    # AXES, LIMITS AND LABELS
    line(pixels, LEFT, TOP, LEFT, HEIGHT - BOTTOM, 0)
    line(pixels, LEFT, HEIGHT - BOTTOM, WIDTH - RIGHT, HEIGHT - BOTTOM, 0)
    line(pixels, LEFT, round(y_of(0)), WIDTH - RIGHT, round(y_of(0)), 200)
    for limit in (8.0, -8.0):
        for x in range(LEFT, WIDTH - RIGHT, 6):
            line(pixels, x, round(y_of(limit)), x + 2, round(y_of(limit)), 120)
    for value in (-span, 0.0, span):
        text(pixels, 4, round(y_of(value)) - 5, f"{value:.0f}")
    for fraction in (0.0, 0.5, 1.0):
        t_ns = fraction * t_end
        text(pixels, round(x_of(t_ns)) - 12, HEIGHT - BOTTOM + 8, f"{t_ns:.0f}")
    text(pixels, LEFT + 10, 6, "T1-T0 (ps) per reference cycle")
    text(pixels, WIDTH // 2 - 40, HEIGHT - 14, "time (ns)")

    # DATA
    previous = None
    for t_ns, value in points:
        x, y = round(x_of(t_ns)), round(y_of(value))
        if previous:
            line(pixels, previous[0], previous[1], x, y, 0)
        for dx in (-1, 0, 1):
            for dy in (-1, 0, 1):
                if 0 <= x + dx < WIDTH and 0 <= y + dy < HEIGHT:
                    pixels[y + dy][x + dx] = 0
        previous = (x, y)

    pathlib.Path(out).write_bytes(png(pixels))


if __name__ == "__main__":
    main()
