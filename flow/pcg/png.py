"""A tiny line-plot PNG writer (zlib + struct only): matplotlib is not installed on the machine.

plot(path, t, traces, ...) draws traces (list of (label, values)) against t with horizontal
reference lines, tick labels in a 3x5 pixel font, and a legend.
"""
import struct
import zlib

COLORS = [(31, 119, 180), (214, 39, 40), (44, 160, 44), (148, 103, 189), (255, 127, 14)]
# 3x5 glyphs, one string of 15 bits per character (rows top to bottom)
FONT = {
    "0": "111101101101111", "1": "010110010010111", "2": "111001111100111", "3": "111001111001111",
    "4": "101101111001001", "5": "111100111001111", "6": "111100111101111", "7": "111001001001001",
    "8": "111101111101111", "9": "111101111001111", ".": "000000000000010", "-": "000000111000000",
    " ": "000000000000000", "V": "101101101101010", "u": "000000101101111", "s": "000111100001111",
    "P": "111101111100100", "C": "111100100100111", "t": "010111010010011", "M": "101111111101101",
    "H": "101101111101101", "z": "000111001100111", "f": "011100110100100", "=": "000111000111000",
    "r": "000110101100100", "e": "000111111100011", "g": "000111101011110", "a": "000011101101011",
    "p": "000111101111100", "l": "110010010010111", "m": "000110111101101", "o": "000111101101111",
    "c": "000111100100111", "i": "010000010010010", "n": "000110101101101", "y": "000101111001110",
    "d": "001001111101111", "k": "100101110101101", "h": "100100111101101", "b": "100100111101111",
    "S": "111100111001111", "T": "111010010010010", "L": "100100100100111", "(": "010100100100010",
    ")": "010001001001010", ",": "000000000010100", ":": "000010000010000", "/": "001001010100100",
}


class Canvas:
    def __init__(self, w, h):
        self.w, self.h = w, h
        self.px = bytearray(b"\xff" * (w * h * 3))

    def set(self, x, y, c):
        if 0 <= x < self.w and 0 <= y < self.h:
            i = (y * self.w + x) * 3
            self.px[i:i + 3] = bytes(c)

    def line(self, x0, y0, x1, y1, c, thick=1, dash=0):
        dx, dy = abs(x1 - x0), -abs(y1 - y0)
        sx, sy = (1 if x0 < x1 else -1), (1 if y0 < y1 else -1)
        err, n = dx + dy, 0
        while True:
            if not dash or (n // dash) % 2 == 0:
                for a in range(thick):
                    for b in range(thick):
                        self.set(x0 + a, y0 + b, c)
            n += 1
            if x0 == x1 and y0 == y1:
                return
            e2 = 2 * err
            if e2 >= dy:
                err += dy
                x0 += sx
            if e2 <= dx:
                err += dx
                y0 += sy

    def text(self, x, y, s, c=(0, 0, 0), scale=2):
        for ch in s:
            g = FONT.get(ch, FONT[" "])
            for r in range(5):
                for k in range(3):
                    if g[r * 3 + k] == "1":
                        for a in range(scale):
                            for b in range(scale):
                                self.set(x + k * scale + a, y + r * scale + b, c)
            x += 4 * scale

    def save(self, path):
        raw = b"".join(b"\x00" + bytes(self.px[y * self.w * 3:(y + 1) * self.w * 3]) for y in range(self.h))

        def chunk(tag, data):
            return struct.pack(">I", len(data)) + tag + data + struct.pack(">I", zlib.crc32(tag + data) & 0xffffffff)
        png = b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", struct.pack(">IIBBBBB", self.w, self.h, 8, 2, 0, 0, 0))
        png += chunk(b"IDAT", zlib.compress(raw, 9)) + chunk(b"IEND", b"")
        with open(path, "wb") as f:
            f.write(png)


def plot(path, t, traces, ylo, yhi, hlines=(), xlabel="t us", title="", w=900, h=420):
    """t in seconds (shown in us from the first sample); traces = [(label, values)]."""
    c = Canvas(w, h)
    L, R, T, B = 60, w - 15, 30, h - 40
    X = lambda x: int(L + (x - t[0]) / (t[-1] - t[0]) * (R - L))
    Y = lambda y: int(B - (y - ylo) / (yhi - ylo) * (B - T))
    for v in hlines:  # rails: dashed grey, labelled
        c.line(L, Y(v), R, Y(v), (150, 150, 150), 1, 4)
        c.text(8, Y(v) - 5, "%.2fV" % v if v else "0V")
    span = (t[-1] - t[0]) * 1e6
    step = 0.1 if span < 1.2 else 0.2 if span < 2.5 else 0.5 if span < 6 else 1.0
    k = 0
    while k * step <= span + 1e-9:  # x ticks in us from the window start
        x = X(t[0] + k * step * 1e-6)
        c.line(x, B, x, B + 5, (0, 0, 0))
        c.text(x - 8, B + 9, ("%.1f" % (k * step)).rstrip("0").rstrip(".") or "0")
        k += 1
    c.text(R - 40, B + 24, xlabel)
    c.line(L, T, L, B, (0, 0, 0))
    c.line(L, B, R, B, (0, 0, 0))
    for n, (lab, v) in enumerate(traces):
        col = COLORS[n % len(COLORS)]
        pts = [(X(a), Y(b)) for a, b in zip(t, v)]
        for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
            c.line(x0, y0, x1, y1, col, 2)
        c.line(L + 10 + 90 * n, 12, L + 30 + 90 * n, 12, col, 3)
        c.text(L + 36 + 90 * n, 7, lab, col)
    if title:
        c.text(L + 380, 7, title)
    c.save(path)
