"""Layout of the V_RES block vres_block, written as GDS with gdstk.

python3 layout/vres_block.py build/layout/vres_block.gds
"""
import sys

import gdstk

import gds_cell
from gds_cell import (NWELL, DIFF, TAP, POLY, LICON, NPC, LI, MCON, MET1, VIA1, MET2, VIA2,
                      MET3, VIA3, MET4, CAPM, NSDM, PSDM, RPM, POLYRES)

GRID = 0.005


# strips
END = 0.285             # contact end of a strip: 0.06 + licon + 0.055
MID = 0.28              # contact between two gates
PAD = 0.35              # gate pad centre above the diffusion
BUS_FIRST = 0.85        # first bus above the diffusion
BUS_PITCH = 0.5
TAP_GAP = 0.35          # diffusion to the tap rail below it
TAP_H = 0.41

# poly resistors
RES_PITCH = 0.83
HEAD = 2.08             # contact slot of 2.0 and its end


def snap(v):
    return round(v / GRID) * GRID


class Cell(gds_cell.Cell):
    def __init__(self, name):
        super().__init__(name, grid=GRID)

    def via1(self, x, y):
        self.square(VIA1, x, y, 0.15)
        self.rect(MET1, x - 0.13, y - 0.17, x + 0.13, y + 0.17)
        self.rect(MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.2)
        self.rect(MET2, x - 0.185, y - 0.16, x + 0.185, y + 0.16)
        self.rect(MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def contact_column(c, x, y, w):
    c.contact_column(x, y, w, met1_half=0.115)


class Row:
    """One row of devices: a tap rail, the strips on it, their gate pads and the met2 buses
    above. Nodes on the rail's net go down to the rail, every other node and gate goes up
    to its bus."""

    def __init__(self, c, y_rail, w_max, rail, buses, well=False):
        self.c = c
        self.rail = rail
        self.well = well
        self.y_rail = y_rail
        self.y0 = y_rail + TAP_H + TAP_GAP
        self.bus = {net: self.y0 + w_max + BUS_FIRST + BUS_PITCH * k for k, net in enumerate(buses)}
        self.reach = {net: [] for net in buses}
        self.x_min, self.x_max = None, None
        self.top = max(self.bus.values()) + 0.16

    def extent(self, x0, x1):
        self.x_min = x0 if self.x_min is None else min(self.x_min, x0)
        self.x_max = x1 if self.x_max is None else max(self.x_max, x1)

    def up(self, net, x, y_from):
        y = self.bus[net]
        self.c.rect(MET1, x - 0.115, y_from, x + 0.115, y)
        self.c.via1(x, y)
        # fill the notch where a diode's drain and gate land side by side
        for other in self.reach[net]:
            if abs(other - x) < 0.6:
                self.c.rect(MET1, min(other, x) - 0.13, y - 0.17, max(other, x) + 0.13, y + 0.17)
        self.reach[net].append(x)

    def down(self, x, y_from):
        self.c.rect(MET1, x - 0.115, self.y_rail + 0.2, x + 0.115, y_from)

    def strip(self, x0, w, l, nodes, gates, exit_side=1):
        """Diffusion with contacted nodes and vertical gates. Gates of one net next to each
        other share a pad row in li. Gates of 0.15 um, and the rail's own dummies, leave
        sideways (exit_side) past the strip's end."""
        c = self.c
        y0 = self.y0
        xs, gx = [], []
        x = x0
        for k, net in enumerate(nodes):
            end = k in (0, len(nodes) - 1)
            width = END if end else MID
            centre = snap(x + (0.145 if k == 0 else width - 0.145 if end else width / 2))
            xs.append(centre)
            contact_column(c, centre, y0, w)
            x += width
            if k < len(gates):
                gx.append((x, x + l))
                x += l
        c.rect(DIFF, x0, y0, x, y0 + w)
        c.rect(PSDM if self.well else NSDM, x0 - 0.125, y0 - 0.125, x + 0.125, y0 + w + 0.125)
        self.extent(x0, x)

        # nodes
        for net, xn in zip(nodes, xs):
            if net == self.rail:
                self.down(xn, y0 + w - 0.1)
            else:
                self.up(net, xn, y0 + 0.1)

        # gates and their pads
        yp = y0 + w + PAD
        for a, b in gx:
            xm = (a + b) / 2
            half = max((b - a) / 2, 0.135)
            c.rect(POLY, a, y0 - 0.13, b, yp)
            c.rect(POLY, xm - half, yp - 0.165, xm + half, yp + 0.165)
            c.square(LICON, xm, yp, 0.17)
        c.rect(NPC, (gx[0][0] + gx[0][1]) / 2 - 0.2, yp - 0.185, (gx[-1][0] + gx[-1][1]) / 2 + 0.2, yp + 0.185)
        runs = []
        for k, net in enumerate(gates):
            if runs and runs[-1][0] == net and runs[-1][2] == k - 1:
                runs[-1][2] = k
            else:
                runs.append([net, k, k])
        for net, first, last in runs:
            xa = (gx[first][0] + gx[first][1]) / 2
            xb = (gx[last][0] + gx[last][1]) / 2
            sideways = l < 0.5 or net == self.rail
            if sideways:
                side = exit_side
                if net == self.rail and len(gates) > 1:
                    side = 1 if last == len(gates) - 1 else -1
                xo = x + 0.3 if side > 0 else x0 - 0.3
                c.rect(LI, min(xa, xo) - 0.165, yp - 0.085, max(xb, xo) + 0.165, yp + 0.085)
                c.square(MCON, xo, yp, 0.17)
                c.rect(MET1, xo - 0.115, yp - 0.145, xo + 0.115, yp + 0.145)
                if net == self.rail:
                    self.down(xo, yp)
                else:
                    self.up(net, xo, yp)
                self.extent(min(xo, x0), max(xo, x))
            else:
                c.rect(LI, xa - 0.165, yp - 0.085, xb + 0.165, yp + 0.085)
                k = (first + last) // 2
                xg = (gx[k][0] + gx[k][1]) / 2
                c.square(MCON, xg, yp, 0.17)
                c.rect(MET1, xg - 0.115, yp - 0.145, xg + 0.115, yp + 0.145)
                self.up(net, xg, yp)
        return xs, gx, x

    def finish(self, x_left):
        """Tap rail under the whole row, the buses, and the rail out to x_left."""
        c = self.c
        x0, x1 = self.x_min - 0.3, self.x_max + 0.3
        y = self.y_rail
        c.rect(TAP, x0, y, x1, y + TAP_H)
        c.rect(NSDM if self.well else PSDM, x0 - 0.125, y - 0.125, x1 + 0.125, y + TAP_H + 0.125)
        c.rect(LI, x0, y + 0.12, x1, y + 0.29)
        xc = x0 + 0.25
        while xc < x1 - 0.25:
            c.square(LICON, xc, y + 0.205, 0.17)
            c.square(MCON, xc, y + 0.205, 0.17)
            xc += 0.51
        c.rect(MET1, x_left, y + 0.025, x1, y + 0.385)
        if self.well:
            c.rect(NWELL, x0 - 0.2, y - 0.2, x1 + 0.2, self.y0 + max_w(self) + 0.2)
        for net, xs in self.reach.items():
            if xs:
                yb = self.bus[net]
                c.rect(MET2, min(xs) - 0.13, yb - 0.16, max(xs) + 0.13, yb + 0.16)


def max_w(row):
    return row.bus[next(iter(row.bus))] - row.y0 - BUS_FIRST


def resistor(c, x, y, length, w=0.35):
    """A res_high_po body from y, its heads below and above. Returns the centres of the
    bottom and top contacts."""
    top = y + length
    c.rect(POLY, x - w / 2, y - HEAD, x + w / 2, top + HEAD)
    c.rect(POLYRES, x - w / 2, y, x + w / 2, top)
    c.rect(NPC, x - w / 2 - 0.095, y - HEAD - 0.095, x + w / 2 + 0.095, top + HEAD + 0.095)
    slots = max(1, int((w - 0.16) / 0.6))
    ends = []
    for a, b in ((y - 2.0, y), (top, top + 2.0)):
        for k in range(slots):
            xs = x + 0.6 * (k - (slots - 1) / 2)
            c.rect(LICON, xs - 0.095, a, xs + 0.095, b)
        c.rect(LI, x - w / 2, a - 0.08, x + w / 2, b + 0.08)
        for k in range(6):
            c.square(MCON, x, a + 0.095 + 0.36 * k, 0.17)
        c.rect(MET1, x - 0.145, a - 0.055, x + 0.145, b + 0.05)
        ends.append((x, (a + b) / 2))
    return ends


def resistor_group(c, x0, y, length, count, w=0.35):
    """count resistors side by side, their implant and marker around them."""
    pitch = RES_PITCH + w - 0.35
    xs = [x0 + pitch * k for k in range(count)]
    ends = [resistor(c, x, y, length, w) for x in xs]
    c.rect(RPM, xs[0] - w / 2 - 0.46, y - HEAD - 0.2, xs[-1] + w / 2 + 0.46, y + length + HEAD + 0.2)
    c.rect(PSDM, xs[0] - w / 2 - 0.11, y - HEAD - 0.11, xs[-1] + w / 2 + 0.11, y + length + HEAD + 0.11)
    return ends


def link(c, a, b):
    """met1 between two neighbouring resistor heads."""
    (xa, ya), (xb, _) = a, b
    c.rect(MET1, xa - 0.145, ya - 0.15, xb + 0.145, ya + 0.15)


def capacitor(c, x0, y0, side):
    """MIM: met3 bottom plate, capm top plate up to met4 through a grid of via3."""
    c.rect(MET3, x0 - 0.14, y0 - 0.14, x0 + side + 0.14, y0 + side + 0.14)
    c.rect(CAPM, x0, y0, x0 + side, y0 + side)
    c.rect(MET4, x0, y0, x0 + side, y0 + side)
    y = y0 + 1.0
    while y < y0 + side - 0.9:
        x = x0 + 1.0
        while x < x0 + side - 0.9:
            c.square(VIA3, x, y, 0.2)
            x += 2.0
        y += 2.0


# channel of vertical met3 joins at the left, one track a net
CHANNEL = ["vss", "vdd", "vref", "bias_en", "vres", "nbias", "tap", "n12", "rb", "tail",
           "s1", "s2", "d1", "out1", "bias_en_b", "a1", "a2"]
PORTS = ["vss", "vdd", "vref", "bias_en", "vres", "nbias"]
X_CHANNEL = {net: -1.2 - 0.8 * k for k, net in enumerate(CHANNEL)}
X_LEFT = min(X_CHANNEL.values()) - 0.4
Y_BOTTOM = -1.2


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    c = Cell("vres_block")
    joins = {net: [] for net in CHANNEL}

    # resistor row: buses below the heads, tap rail under them
    bus_low = {"tap": 0.9, "rb": 1.4, "tail": 1.9, "vdd": 2.4}
    y_body = 2.9 + HEAD
    low_reach = {net: [] for net in bus_low}

    # divider, a dummy at each end; heads alternate so the units run as a serpentine
    div = resistor_group(c, 0.0, y_body, 15.76, 14)
    for dummy in (div[0], div[-1]):
        (xb, yb), (_, yt) = dummy
        c.rect(MET1, xb - 0.145, yb, xb + 0.145, yt)
        c.rect(MET1, xb - 0.115, 0.2, xb + 0.115, yb)
    units = div[1:-1]
    for k in range(0, 12, 2):
        link(c, units[k][0], units[k + 1][0])
    for k in range(1, 11, 2):
        link(c, units[k][1], units[k + 1][1])
    top_reach = {"vref": [], "n12": [], "s1": [], "s2": [], "a1": [], "a2": []}
    y_top_bus = {"vref": 23.3, "n12": 23.8, "s1": 24.3, "s2": 24.8, "a1": 22.8, "a2": 22.3}

    def to_top(net, end):
        x, y = end
        c.rect(MET1, x - 0.115, y, x + 0.115, y_top_bus[net])
        c.via1(x, y_top_bus[net])
        top_reach[net].append(x)

    def to_low(net, end):
        x, y = end
        c.rect(MET1, x - 0.115, bus_low[net], x + 0.115, y)
        c.via1(x, bus_low[net])
        low_reach[net].append(x)

    to_top("vref", units[0][1])
    to_low("tap", units[0][0])
    to_top("n12", units[11][1])

    # bias resistor in three segments
    x_bias = div[-1][0][0] + 2.8
    bias = resistor_group(c, x_bias, y_body, 13.95, 3)
    to_top("vref", bias[0][1])
    link(c, bias[0][0], bias[1][0])
    link(c, bias[1][1], bias[2][1])
    to_low("rb", bias[2][0])

    # source resistors between two dummies
    x_source = bias[-1][0][0] + 2.8 + 1.25
    source = resistor_group(c, x_source, y_body, 11.89, 4, w=2.85)
    for dummy in (source[0], source[-1]):
        (xb, yb), (_, yt) = dummy
        c.rect(MET1, xb - 0.145, yb, xb + 0.145, yt)
        c.rect(MET1, xb - 0.115, 0.2, xb + 0.115, yb)
    to_top("s1", source[1][1])
    to_top("s2", source[2][1])
    link(c, source[1][0], source[2][0])
    to_low("tail", source[1][0])

    # the load's source resistors, the same way
    x_load = source[-1][0][0] + 4.6
    load = resistor_group(c, x_load, y_body, 16.14, 4, w=1.41)
    for dummy in (load[0], load[-1]):
        (xb, yb), (_, yt) = dummy
        c.rect(MET1, xb - 0.145, yb, xb + 0.145, yt)
        c.rect(MET1, xb - 0.115, 0.2, xb + 0.115, yb)
    to_top("a1", load[1][1])
    to_top("a2", load[2][1])
    to_low("vdd", load[1][0])
    to_low("vdd", load[2][0])

    # substrate taps under the resistor row
    x_res_end = load[-1][0][0] + 1.25
    c.rect(TAP, -0.6, 0.0, x_res_end, TAP_H)
    c.rect(PSDM, -0.725, -0.125, x_res_end + 0.125, TAP_H + 0.125)
    c.rect(LI, -0.6, 0.12, x_res_end, 0.29)
    xt = -0.35
    while xt < x_res_end - 0.25:
        c.square(LICON, xt, 0.205, 0.17)
        c.square(MCON, xt, 0.205, 0.17)
        xt += 0.51
    c.rect(MET1, X_CHANNEL["vss"] - 0.2, 0.025, x_res_end, 0.385)
    joins["vss"].append(0.205)

    for net, xs in low_reach.items():
        x_ch = X_CHANNEL[net]
        c.rect(MET2, x_ch - 0.2, bus_low[net] - 0.16, max(xs) + 0.13, bus_low[net] + 0.16)
        c.via2(x_ch, bus_low[net])
        joins[net].append(bus_low[net])
    for net, xs in top_reach.items():
        x_ch = X_CHANNEL[net]
        c.rect(MET2, x_ch - 0.2, y_top_bus[net] - 0.16, max(xs) + 0.13, y_top_bus[net] + 0.16)
        c.via2(x_ch, y_top_bus[net])
        joins[net].append(y_top_bus[net])

    rows = []

    # bias row: diode, tail and sink fingers interleaved by drain pairs, a dummy at each end
    order = "3T3T3D3T3D3T3T33"
    drain = {"3": "vres", "T": "tail", "D": "nbias"}
    r1 = Row(c, 25.4, 2.625, "vss", ["nbias", "tail", "vres"])
    nodes = ["vss", "vss"]
    for ch in order:
        nodes += [drain[ch], "vss"]
    nodes.append("vss")
    gates = ["vss"] + ["nbias"] * 32 + ["vss"]
    r1.strip(0.0, 2.625, 1.0, nodes, gates)
    rows.append(r1)

    # input quad: two rows with the sides on the diagonals, dummies at the ends
    quad_buses = ["d1", "out1", "s1", "s2", "vres", "tap"]
    side_a = (["s1", "d1"], "vres")
    side_b = (["s2", "out1"], "tap")
    y_rail = r1.top + 0.45
    for pattern in ((side_a, side_b), (side_b, side_a)):
        row = Row(c, y_rail, 4.0, "vss", quad_buses)
        x = 6.0
        row.strip(x, 4.0, 2.0, ["vss", "vss"], ["vss"], exit_side=-1)
        x += 3.2
        for nodes_of, gate in pattern:
            row.strip(x, 4.0, 2.0, nodes_of, [gate])
            x += 3.2
        row.strip(x, 4.0, 2.0, ["vss", "vss"], ["vss"])
        rows.append(row)
        y_rail = row.top + 0.45

    # switches and clamps
    r4 = Row(c, y_rail, 2.0, "vss", ["n12", "rb", "nbias", "vres", "bias_en", "bias_en_b"])
    x = 1.0
    _, _, x = r4.strip(x, 2.0, 0.15, ["n12", "vss"], ["bias_en"])
    _, _, x = r4.strip(x + 1.5, 2.0, 0.5, ["rb", "nbias", "rb", "nbias", "rb"], ["bias_en"] * 4)
    _, _, x = r4.strip(x + 1.5, 0.42, 0.15, ["nbias", "vss"], ["bias_en_b"])
    _, _, x = r4.strip(x + 1.5, 0.84, 0.15, ["vres", "vss"], ["bias_en_b"])
    _, _, x = r4.strip(x + 1.5, 0.42, 0.15, ["bias_en_b", "vss"], ["bias_en"])
    rows.append(r4)
    y_rail = r4.top + 0.7

    # pfets in one well: the load's fingers ABBA between dummies, the clamps, the output stage
    r5 = Row(c, y_rail, 12.0, "vdd", ["d1", "out1", "vres", "bias_en", "bias_en_b", "a1", "a2"], well=True)
    x = 1.0
    _, _, x = r5.strip(x, 12.0, 0.5, ["vdd", "vdd"], ["vdd"], exit_side=-1)
    _, _, x = r5.strip(x + 0.7, 12.0, 0.5, ["a1", "d1"], ["d1"])
    _, _, x = r5.strip(x + 0.7, 12.0, 0.5, ["out1", "a2", "out1"], ["d1"] * 2)
    _, _, x = r5.strip(x + 0.7, 12.0, 0.5, ["d1", "a1"], ["d1"])
    _, _, x = r5.strip(x + 0.7, 12.0, 0.5, ["vdd", "vdd"], ["vdd"])
    _, _, x = r5.strip(x + 1.5, 0.42, 0.15, ["d1", "vdd"], ["bias_en"])
    _, _, x = r5.strip(x + 1.5, 0.42, 0.15, ["out1", "vdd"], ["bias_en"])
    _, _, x = r5.strip(x + 1.5, 0.84, 0.15, ["bias_en_b", "vdd"], ["bias_en"])
    _, _, x = r5.strip(x + 1.5, 4.3, 0.5, ["vdd", "vres", "vdd", "vres", "vdd", "vres", "vdd", "vres"], ["out1"] * 7)
    rows.append(r5)

    # second stage's compensation beside it: the out1 bus up to met4, the nulling resistor
    # from the vres bus down to the Miller capacitor's bottom plate
    x_m4 = x + 1.0
    y_out1 = r5.bus["out1"]
    r5.reach["out1"].append(x_m4)
    c.via2(x_m4, y_out1)
    c.square(VIA3, x_m4, y_out1, 0.2)
    c.rect(MET3, x_m4 - 0.3, y_out1 - 0.3, x_m4 + 0.3, y_out1 + 0.3)
    x_null = x_m4 + 1.2
    x_cap, side = x_null + 1.6, 17.88
    y_cap = y_out1 + 0.25 - side
    capacitor(c, x_cap, y_cap, side)
    (null_low, null_top), = resistor_group(c, x_null, y_cap + 1.5, 8.83, 1)
    xz, yz = null_top
    c.rect(MET1, xz - 0.115, yz, xz + 0.115, r5.bus["vres"])
    c.via1(xz, r5.bus["vres"])
    r5.reach["vres"].append(xz)
    xz, yz = null_low
    c.via1(xz, yz)
    c.via2(xz, yz)
    c.rect(MET3, xz - 0.2, yz - 0.2, x_cap, yz + 0.2)
    c.rect(MET4, x_m4 - 0.25, y_out1 - 0.25, x_cap + 1.0, y_out1 + 0.25)

    for row in rows:
        row.finish(X_CHANNEL[row.rail] - 0.2)
        joins[row.rail].append(row.y_rail + 0.205)
        for net, xs in row.reach.items():
            if not xs:
                continue
            x_ch = X_CHANNEL[net]
            yb = row.bus[net]
            c.rect(MET2, x_ch - 0.2, yb - 0.16, min(xs), yb + 0.16)
            c.via2(x_ch, yb)
            joins[net].append(yb)
    for row in rows:
        x_ch = X_CHANNEL[row.rail]
        c.via1(x_ch, row.y_rail + 0.205)
        c.via2(x_ch, row.y_rail + 0.205)
    c.via1(X_CHANNEL["vss"], 0.205)
    c.via2(X_CHANNEL["vss"], 0.205)

    # the channel, ports down to the bottom edge
    for net, ys in joins.items():
        if not ys:
            continue
        x = X_CHANNEL[net]
        low = Y_BOTTOM if net in PORTS else min(ys) - 0.2
        c.rect(MET3, x - 0.2, low, x + 0.2, max(ys) + 0.2)
        if net in PORTS:
            c.label(net, MET3, x, Y_BOTTOM + 0.2)

    lib.add(c.cell)
    lib.write_gds(argv[1])


if __name__ == "__main__":
    main(sys.argv)
