"""SKY130 drawing layers and the rectangle, square and label primitives of the block scripts."""
import gdstk

# layers (GDS layer, datatype)
NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
LICON, NPC, LI, MCON = (66, 44), (95, 20), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
CAPM, NSDM, PSDM, RPM, POLYRES = (89, 44), (93, 44), (94, 20), (86, 20), (66, 13)


class Cell:
    """A gdstk cell drawn in um. With a grid, every coordinate is rounded to it first."""

    def __init__(self, name, grid=None):
        self.cell = gdstk.Cell(name)
        self.grid = grid

    def snap(self, v):
        return v if self.grid is None else round(v / self.grid) * self.grid

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((self.snap(x0), self.snap(x1)))
        y0, y1 = sorted((self.snap(y0), self.snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        x, y = self.snap(x), self.snap(y)
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, text, layer, x, y):
        for purpose in (5, 16):
            self.cell.add(gdstk.Label(text, (self.snap(x), self.snap(y)), layer=layer[0], texttype=purpose))

    def contact_column(self, x, y, w, metal=True, met1_half=0.145):
        """Licons down a diffusion edge at x over height w, on li; with metal, mcons and a
        met1 strip too. Returns the first and last licon centre."""
        n = max(1, int((w - 0.12 - 0.17) / 0.34) + 1)
        first = self.snap(y + (w - 0.17 - 0.34 * (n - 1)) / 2 + 0.085)
        last = first + 0.34 * (n - 1)
        for k in range(n):
            self.square(LICON, x, first + 0.34 * k, 0.17)
        self.rect(LI, x - 0.085, first - 0.165, x + 0.085, last + 0.165)
        if metal:
            m = max(1, int((last - first) / 0.36) + 1)
            for k in range(m):
                self.square(MCON, x, first + 0.36 * k, 0.17)
            self.rect(MET1, x - met1_half, first - 0.145, x + met1_half, first + 0.36 * (m - 1) + 0.145)
        return first, last
