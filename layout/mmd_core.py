"""Layout of the detector core mmd_core, written as GDS with gdstk.

python3 layout/mmd_core.py build/layout/mmd_core.gds
"""
import sys

import gdstk

# layers (GDS layer, datatype)
NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
LICON, NPC, LI, MCON = (66, 44), (95, 20), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
CAPM, NSDM, PSDM = (89, 44), (93, 44), (94, 20)

# finger
W_FINGER = 0.42
L_SWITCH = 0.15
L_RES = 0.4
GAP_INT = 0.30          # internal node, room for a contact on the dummies and a gate pad beside it
END = 0.285             # contact end of a strip: 0.06 + licon + 0.055
MID = 0.28              # shared contact between two gates
ROW_PITCH = 1.7        # gate pads above and below a strip
COL_PITCH = 3.5         # a p-tap strip between columns


class Cell:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, text, layer, x, y):
        for purpose in (5, 16):
            self.cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=purpose))

    # contacts with their landing pads
    def licon_diff(self, x, y):
        self.square(LICON, x, y, 0.17)
        self.rect(LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)

    def licon_poly(self, x, y, upright=False):
        self.square(LICON, x, y, 0.17)
        if upright:
            self.rect(POLY, x - 0.135, y - 0.165, x + 0.135, y + 0.165)
        else:
            self.rect(POLY, x - 0.165, y - 0.135, x + 0.165, y + 0.135)
        self.rect(NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.rect(LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)

    def mcon(self, x, y):
        self.square(MCON, x, y, 0.17)
        self.rect(MET1, x - 0.145, y - 0.115, x + 0.145, y + 0.115)

    def via1(self, x, y):
        self.square(VIA1, x, y, 0.15)
        self.rect(MET1, x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        self.rect(MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.2)
        self.rect(MET2, x - 0.185, y - 0.14, x + 0.185, y + 0.14)
        self.rect(MET3, x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def pair_geometry():
    """x of each feature of a mirrored finger pair, from the strip's left end."""
    g = {}
    x = 0.0
    g["outer_l"] = x + 0.145
    x += END
    g["res_l"] = (x, x + L_RES)
    x += L_RES + GAP_INT
    g["sw_l"] = (x, x + L_SWITCH)
    x += L_SWITCH
    g["mid"] = x + MID / 2
    x += MID
    g["sw_r"] = (x, x + L_SWITCH)
    x += L_SWITCH + GAP_INT
    g["res_r"] = (x, x + L_RES)
    x += L_RES
    g["outer_r"] = x + END - 0.145
    g["length"] = x + END
    return g


PAIR = pair_geometry()

Y_MID = W_FINGER / 2            # contact row of a strip
Y_PAD_UP = W_FINGER + 0.295     # gate pad above a strip
Y_PAD_DOWN = -0.295             # gate pad below a strip
X_TRACK_L, X_TRACK_R = 0.6, 1.95


def pair(c, x0, y0, gates, dummy=False):
    """One strip of two fingers mirrored about a shared contact.

    gates: "u" joins both switch gates to one pad above, "split" takes the left gate to
    a pad above and the right one to a pad below, "vdd" ties them to the resistor gates.
    The resistor gates are the column's vertical poly lines, drawn by column().
    Returns the centres of the contacts and pads."""
    g = PAIR
    c.rect(DIFF, x0, y0, x0 + g["length"], y0 + W_FINGER)
    for name in ("sw_l", "sw_r"):
        a, b = g[name]
        top = y0 + W_FINGER + 0.13
        bottom = y0 - 0.13
        if gates in ("u", "vdd"):
            top = y0 + W_FINGER + 0.28
        if gates == "split":
            if name == "sw_l":
                top = y0 + Y_PAD_UP
            else:
                bottom = y0 + Y_PAD_DOWN
        c.rect(POLY, x0 + a, bottom, x0 + b, top)
    found = {"outer_l": (x0 + g["outer_l"], y0 + Y_MID), "mid": (x0 + g["mid"], y0 + Y_MID),
             "outer_r": (x0 + g["outer_r"], y0 + Y_MID)}
    bar = (y0 + W_FINGER + 0.13, y0 + W_FINGER + 0.28)
    if gates == "u":
        c.rect(POLY, x0 + g["sw_l"][0], bar[0], x0 + g["sw_r"][1], bar[1])
        found["pad"] = (x0 + g["mid"], y0 + Y_PAD_UP)
        c.licon_poly(*found["pad"])
    elif gates == "vdd":
        c.rect(POLY, x0 + g["res_l"][0], bar[0], x0 + g["res_r"][1], bar[1])
    else:
        # Each pad sits 0.21 from the nearest foreign gate, so the two are off centre.
        found["pad"] = (x0 + g["res_l"][1] + 0.21 + 0.135, y0 + Y_PAD_UP)
        found["pad_down"] = (x0 + g["res_r"][0] - 0.21 - 0.135, y0 + Y_PAD_DOWN)
        c.licon_poly(*found["pad"], upright=True)
        c.licon_poly(*found["pad_down"], upright=True)
    for name in ("outer_l", "mid", "outer_r"):
        c.licon_diff(*found[name])
    if dummy:
        for name, (a, b) in (("int_l", (g["res_l"][1], g["sw_l"][0])), ("int_r", (g["sw_r"][1], g["res_r"][0]))):
            found[name] = (x0 + (a + b) / 2, y0 + Y_MID)
            c.licon_diff(*found[name])
    return found


def half(c, x0, y0):
    """The left finger of a pair alone, gates tied to the resistor gate (replica branch 7)."""
    g = PAIR
    end = g["mid"] + 0.145
    c.rect(DIFF, x0, y0, x0 + end, y0 + W_FINGER)
    a, b = g["sw_l"]
    c.rect(POLY, x0 + a, y0 - 0.13, x0 + b, y0 + W_FINGER + 0.28)
    c.rect(POLY, x0 + g["res_l"][0], y0 + W_FINGER + 0.13, x0 + b, y0 + W_FINGER + 0.28)
    found = {"outer_l": (x0 + g["outer_l"], y0 + Y_MID), "mid": (x0 + g["mid"], y0 + Y_MID)}
    for name in ("outer_l", "mid"):
        c.licon_diff(*found[name])
    return found


def column(c, x0, y0, rows, tracks):
    """A column of finger strips, row 0 at the bottom.

    rows: dicts with gates, mid (net of the shared contact), outer ("vss", or a pair of
    replica nodes), pad and pad_down (gate nets), dummy, half. tracks: the nets of the left
    and right vertical met2 tracks. Returns the gate pads that need a wire, by net."""
    g = PAIR
    top = y0 + (len(rows) - 1) * ROW_PITCH
    wires = []

    # resistor gates, vdd, contacted below the column
    for a, b in (g["res_l"], g["res_r"]):
        c.rect(POLY, x0 + a, y0 - 0.9, x0 + b, top + W_FINGER + 0.5)
        c.licon_poly(x0 + (a + b) / 2, y0 - 0.75)
        c.mcon(x0 + (a + b) / 2, y0 - 0.75)
        c.via1(x0 + (a + b) / 2, y0 - 0.75)
    c.rect(NSDM, x0 - 0.125, y0 - 0.125, x0 + g["length"] + 0.125, top + W_FINGER + 0.125)

    # vertical met2 tracks
    for x in (X_TRACK_L, X_TRACK_R):
        c.rect(MET2, x0 + x - 0.13, y0 - 0.3, x0 + x + 0.13, top + W_FINGER + 1.2)

    rails = tracks[1] != "vss"
    if rails:
        c.rect(MET1, x0, y0 - 0.3, x0 + 0.29, top + W_FINGER + 0.3)
        c.rect(MET1, x0 + g["length"] - 0.29, y0 - 0.3, x0 + g["length"], top + W_FINGER + 0.3)

    for k, row in enumerate(rows):
        y = y0 + k * ROW_PITCH
        if row.get("half"):
            found = half(c, x0, y)
        else:
            found = pair(c, x0, y, row["gates"], dummy=row.get("dummy", False))
        ym = y + Y_MID

        if row.get("dummy"):
            # every contact on vss, and the bar reaches the taps beside a column with no rails
            reach = 0 if rails else 0.3
            c.rect(MET1, x0 - reach, ym - 0.115, x0 + g["length"] + reach, ym + 0.115)
            for name in ("outer_l", "int_l", "mid", "int_r", "outer_r"):
                c.square(MCON, *found[name], 0.17)
            if not rails:
                c.via1(x0 + X_TRACK_R, ym)
        else:
            # shared contact to its track
            xm = found["mid"][0]
            xt = x0 + (X_TRACK_L if row["mid"] == tracks[0] else X_TRACK_R)
            c.mcon(xm, ym)
            c.rect(MET1, min(xm, xt), ym - 0.115, max(xm, xt), ym + 0.115)
            c.via1(xt, ym)
            # outer contacts on the rails, or replica nodes joined on li to the row above
            if row["outer"] == "vss":
                for name in ("outer_l", "outer_r"):
                    c.mcon(*found[name])
            elif row.get("join_up"):
                for name in ("outer_l", "outer_r"):
                    if name in found:
                        x, _ = found[name]
                        c.rect(LI, x - 0.085, ym, x + 0.085, ym + ROW_PITCH)

        # gate pads
        for name in ("pad", "pad_down"):
            if name not in found:
                continue
            net = row[name]
            x, yp = found[name]
            c.mcon(x, yp)
            if net == "vss" and rails:
                edge = x0 + (0.145 if name == "pad" else g["length"] - 0.145)
                c.rect(MET1, min(x, edge), yp - 0.115, max(x, edge), yp + 0.115)
            elif net == "vss":
                c.rect(MET1, x, yp - 0.115, x0 + X_TRACK_R, yp + 0.115)
                c.via1(x0 + X_TRACK_R, yp)
            else:
                xv = x0 + g["mid"]
                c.rect(MET1, min(x, xv), yp - 0.115, max(x, xv), yp + 0.115)
                c.via1(xv, yp)
                c.via2(xv, yp)
                wires.append((net, xv, yp))
    return wires


def finger_rows():
    """Rows of the three columns: match and reference pairs in a checkerboard on both
    sides of the replica, a dummy at each end of every column."""
    dummy = {"gates": "u", "pad": "vss", "dummy": True}
    outer = []
    for side in (0, 1):
        rows = [dummy]
        word = side
        for k in range(1, 17):
            if k % 2 != side:
                rows.append({"gates": "u", "mid": "mml", "outer": "vss", "pad": f"match{word}"})
                word += 2
            elif side == 1 and k == 7:
                rows.append({"gates": "u", "mid": "rmml", "outer": "vss", "pad": "ref_en"})
            elif side == 1 and k == 9:
                rows.append({"gates": "split", "mid": "rmml", "outer": "vss", "pad": "ref_en", "pad_down": "vss"})
            else:
                rows.append({"gates": "u", "mid": "rmml", "outer": "vss", "pad": "vss"})
        rows.append(dummy)
        outer.append(rows)
    replica = [dummy]
    for k in range(3):
        replica.append({"gates": "vdd", "mid": "vss", "outer": "rp", "join_up": True})
        replica.append({"gates": "vdd", "mid": "repl", "outer": "rp"})
    replica.append({"half": True, "mid": "vss", "outer": "rp", "join_up": True})
    replica.append({"half": True, "mid": "repl", "outer": "rp"})
    replica.append(dummy)
    replica = [dummy] * 4 + replica + [dummy] * 4
    return outer[0], replica, outer[1]


def tap_strip(c, x, y0, y1):
    """Vertical p-tap strip, 0.41 wide from x, on vss met1."""
    c.rect(TAP, x, y0, x + 0.41, y1)
    c.rect(PSDM, x - 0.125, y0 - 0.125, x + 0.535, y1 + 0.125)
    c.rect(LI, x + 0.12, y0, x + 0.29, y1)
    y = y0 + 0.25
    while y < y1 - 0.25:
        c.square(LICON, x + 0.205, y, 0.17)
        c.square(MCON, x + 0.205, y, 0.17)
        y += 0.51
    c.rect(MET1, x + 0.025, y0, x + 0.385, y1)


def array(c):
    """The finger array, its taps and its supply straps; returns the gate wires."""
    left, replica, right = finger_rows()
    top = (len(left) - 1) * ROW_PITCH + W_FINGER
    wires = column(c, 0, 0, left, ("mml", "rmml"))
    wires += column(c, COL_PITCH, 0, replica, ("repl", "vss"))
    wires += column(c, 2 * COL_PITCH, 0, right, ("mml", "rmml"))
    length = PAIR["length"]
    taps = [-0.68] + [k * COL_PITCH + length + 0.27 for k in range(3)]
    for x in taps:
        tap_strip(c, x, -0.3, top + 0.3)
    # rails joined to the taps beside them
    c.rect(MET1, taps[0] + 0.025, -0.3, 0.29, top + 0.3)
    c.rect(MET1, length - 0.29, -0.3, taps[1] + 0.385, top + 0.3)
    c.rect(MET1, taps[2] + 0.025, -0.3, 2 * COL_PITCH + 0.29, top + 0.3)
    c.rect(MET1, 2 * COL_PITCH + length - 0.29, -0.3, taps[3] + 0.385, top + 0.3)
    # vdd on met2 along the resistor gate contacts, vss on met1 below it
    c.rect(MET2, taps[0], -0.91, taps[3] + 0.41, -0.59)
    c.rect(MET1, taps[0], -1.6, taps[3] + 0.41, -1.2)
    for x in taps:
        c.rect(MET1, x + 0.025, -1.6, x + 0.385, -0.3)
    return wires




def contact_column(c, x, y, w):
    """Licons, li, mcons and a met1 strip down a diffusion edge at x, over height w."""
    n = max(1, int((w - 0.12 - 0.17) / 0.34) + 1)
    first = y + (w - 0.17 - 0.34 * (n - 1)) / 2 + 0.085
    last = first + 0.34 * (n - 1)
    for k in range(n):
        c.square(LICON, x, first + 0.34 * k, 0.17)
    c.rect(LI, x - 0.085, first - 0.165, x + 0.085, last + 0.165)
    m = max(1, int((last - first) / 0.36) + 1)
    for k in range(m):
        c.square(MCON, x, first + 0.36 * k, 0.17)
    c.rect(MET1, x - 0.145, first - 0.145, x + 0.145, max(last, first + 0.36 * (m - 1)) + 0.145)
    return first, last


def mos(c, x, y, w, parts, mid=MID):
    """Horizontal strip with vertical gates: parts alternate contacted nodes and gate
    lengths (node, l, node, l, node). Returns the x of each node and each gate's span."""
    nodes, gates = [], []
    pos = x
    for k, part in enumerate(parts):
        if k % 2 == 0:
            end = k in (0, len(parts) - 1)
            width = END if end else mid
            centre = pos + (0.145 if k == 0 else width - 0.145 if end else width / 2)
            nodes.append(centre)
            contact_column(c, centre, y, w)
            pos += width
        else:
            gates.append((pos, pos + part))
            c.rect(POLY, pos, y - 0.13, pos + part, y + w + 0.13)
            pos += part
    c.rect(DIFF, x, y, pos, y + w)
    return nodes, gates, pos


def via_stack(c, x, y, top=3):
    """met1 up to met3 (or met4) at one point."""
    c.via1(x, y)
    c.via2(x, y)
    if top == 4:
        c.square(VIA3, x, y, 0.2)
        c.rect(MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        c.rect(MET4, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def drop(c, x, y_from, y_to, top=3):
    """A met1 strip from a contact to a met3 bus, with the vias at the bus."""
    c.rect(MET1, x - 0.145, min(y_from, y_to) - 0.13, x + 0.145, max(y_from, y_to) + 0.13)
    via_stack(c, x, y_to, top)


def bus(c, y, x0, x1):
    c.rect(MET3, min(x0, x1) - 0.165, y - 0.15, max(x0, x1) + 0.165, y + 0.15)


# analog rows above the array
Y_BUS_A = {"repl": 30.8, "mml": 31.5, "rmml": 32.2}
Y_PASS = 33.0
W_PASS, L_PASS = 2.0, 0.5
PASS_X, PASS_PITCH = 0.8, 1.4
PASS_ORDER = ["dummy", "pbias", "rmmsp", "mmsp", "mmsp", "rmmsp", "pbias", "dummy"]
PASS_SOURCE = {"pbias": "repl", "mmsp": "mml", "rmmsp": "rmml"}
W_RESET = 0.84
Y_BUS_B = {"pbias": 36.0, "rmmsp": 36.65, "mmsp": 37.3, "vss": 37.95, "race_rst": 38.6}
Y_PAD_VRES = 35.3


def pass_row(c):
    """Pass transistors at V_RES in one common-centroid row with a dummy at each end, and
    the four resets beside them. Returns the x of the V_RES pad and the row's ends."""
    tracks = {"mml": [X_TRACK_L, 2 * COL_PITCH + X_TRACK_L], "rmml": [X_TRACK_R, 2 * COL_PITCH + X_TRACK_R],
              "repl": [COL_PITCH + X_TRACK_L]}
    reach = {name: [] for name in Y_BUS_A}
    for net, xs in tracks.items():
        for x in xs:
            c.rect(MET2, x - 0.13, 30.0, x + 0.13, Y_BUS_A[net] + 0.16)
            c.via2(x, Y_BUS_A[net])
            reach[net].append(x)
    up = {name: [] for name in Y_BUS_B}
    gates = []
    c.rect(NSDM, PASS_X - 0.125, Y_PASS - 0.125, PASS_X + 7 * PASS_PITCH + 1.07 + 0.125, Y_PASS + W_PASS + 0.125)
    for k, drain in enumerate(PASS_ORDER):
        x = PASS_X + k * PASS_PITCH
        (xd, xs), (gate,), _ = mos(c, x, Y_PASS, W_PASS, [drain, L_PASS, drain])
        if drain == "dummy":
            # gate pad below, every terminal on vss, joined to the array's top dummy row
            c.rect(POLY, gate[0], Y_PASS - 0.3, gate[1], Y_PASS)
            c.licon_poly((gate[0] + gate[1]) / 2, Y_PASS - 0.4)
            c.mcon((gate[0] + gate[1]) / 2, Y_PASS - 0.4)
            c.rect(MET1, xd - 0.145, Y_PASS - 0.55, xs + 0.145, Y_PASS + 0.3)
            continue
        gates.append(gate)
        source = PASS_SOURCE[drain]
        near = [t for t in tracks[source] if abs(t - xs) < 0.7]
        if near:
            # land on the track's own via instead of beside it
            yb = Y_BUS_A[source]
            c.rect(MET1, xs - 0.145, yb - 0.13, xs + 0.145, Y_PASS + 0.43)
            c.rect(MET1, min(xs, near[0]) - 0.145, yb - 0.13, max(xs, near[0]) + 0.145, yb + 0.13)
            c.via1(near[0], yb)
        else:
            drop(c, xs, Y_PASS + 0.3, Y_BUS_A[source])
            reach[source].append(xs)
        drop(c, xd, Y_PASS + W_PASS - 0.3, Y_BUS_B[drain])
        up[drain].append(xd)
    # V_RES on every pass gate, through a bar above the row
    left, right = gates[0][0], gates[-1][1] + 0.6
    c.rect(POLY, left, Y_PASS + W_PASS + 0.13, right, Y_PASS + W_PASS + 0.43)
    x_vres = right - 0.165
    c.licon_poly(x_vres, Y_PAD_VRES)
    c.mcon(x_vres, Y_PAD_VRES)
    via_stack(c, x_vres, Y_PAD_VRES, top=4)

    # dummies to vss: the left one onto the first column's top dummy, the right one onto
    # the tap beside the third column
    x_first = PASS_X
    c.rect(MET1, x_first + 0.2, 28.99, x_first + 0.5, Y_PASS - 0.4)
    x_last = PASS_X + 7 * PASS_PITCH
    tap_right = 2 * COL_PITCH + PAIR["length"] + 0.27
    c.rect(MET1, tap_right + 0.025, 29.3, x_last + 0.5, 29.6)
    c.rect(MET1, x_last + 0.2, 29.3, x_last + 0.5, Y_PASS - 0.4)
    c.rect(MET1, x_first + 0.145 - 0.145, Y_PASS, x_first + 0.145 + 0.145, Y_BUS_B["vss"])
    via_stack(c, x_first + 0.145, Y_BUS_B["vss"])
    up["vss"].append(x_first + 0.145)

    # resets, line on one side and sensing point on the other of a shared vss contact
    for side, x in (("m", PASS_X - 0.4 - 1.15), ("r", x_last + 1.07 + 0.4)):
        line, point = ("mml", "mmsp") if side == "m" else ("rmml", "rmmsp")
        parts = [line, L_SWITCH, "vss", L_SWITCH, point] if side == "m" else [point, L_SWITCH, "vss", L_SWITCH, line]
        # a wider shared contact keeps the three vertical straps apart
        nodes, gates2, end = mos(c, x, Y_PASS, W_RESET, parts, mid=0.36)
        c.rect(NSDM, min(x, x_last) - 0.125, Y_PASS - 0.125, max(end, PASS_X) + 0.125, Y_PASS + W_RESET + 0.125)
        x_line, x_vss, x_point = (nodes[0], nodes[1], nodes[2]) if side == "m" else (nodes[2], nodes[1], nodes[0])
        drop(c, x_line, Y_PASS + 0.3, Y_BUS_A[line])
        reach[line].append(x_line)
        drop(c, x_point, Y_PASS + 0.5, Y_BUS_B[point])
        up[point].append(x_point)
        c.rect(POLY, gates2[0][0], Y_PASS + W_RESET + 0.13, gates2[1][1], Y_PASS + W_RESET + 0.43)
        c.licon_poly(x_vss, Y_PASS + W_RESET + 0.46)
        c.mcon(x_vss, Y_PASS + W_RESET + 0.46)
        drop(c, x_vss, Y_PASS + W_RESET + 0.46, Y_BUS_B["race_rst"])
        up["race_rst"].append(x_vss)
        if side == "m":
            c.rect(MET1, x_vss - 0.145, 29.3, x_vss + 0.145, Y_PASS + 0.5)
            c.rect(MET1, x_vss - 0.145, 29.3, 0.29, 29.75)
        else:
            c.rect(MET1, x_last + 0.2, Y_PASS - 0.55, x_vss + 0.145, Y_PASS - 0.25)
            c.rect(MET1, x_vss - 0.145, Y_PASS - 0.55, x_vss + 0.145, Y_PASS + 0.5)

    for net, xs in reach.items():
        bus(c, Y_BUS_A[net], min(xs), max(xs))
    return x_vres, up


X_AXIS = PASS_X + (7 * PASS_PITCH + 1.07) / 2
Y_INV = 39.3
W_INV_N, W_INV_P = 1.68, 0.42
Y_PFET = 41.5
Y_OUT = 41.2
W_CASCODE = 2.0
Y_VDD_C = 44.0
Y_BUS_C = {"csm": 44.5, "csr": 45.15, "rc": 45.8}
Y_SRC = 46.6
W_SRC, L_SRC = 6.4, 1.0
SRC_PITCH = 1.84
SRC_ROWS = (["dummy", "csm", "csr", "rc", "csr", "rc", "csm", "rc", "csm", "csr", "dummy"],
            ["dummy", "rc", "csm", "rc", "csr", "csr", "csm", "csr", "csm", "dummy"])
Y_BUS_D = {"csm": 61.6, "csr": 62.25, "rc": 62.9}
X_LEFT, Y_BOTTOM = -6.0, -2.0
X_PBIAS, X_VDD = -5.5, -4.8


def n_tap(c, x0, y0, x1, y1):
    """n-tap in the n-well, licons along its length, on met1."""
    c.rect(TAP, x0, y0, x1, y1)
    c.rect(NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    vertical = y1 - y0 > x1 - x0
    xm, ym = (x0 + x1) / 2, (y0 + y1) / 2
    if vertical:
        c.rect(LI, xm - 0.085, y0, xm + 0.085, y1)
        y = y0 + 0.25
        while y < y1 - 0.25:
            c.square(LICON, xm, y, 0.17)
            c.square(MCON, xm, y, 0.17)
            y += 0.51
        c.rect(MET1, xm - 0.145, y0, xm + 0.145, y1)
    else:
        c.rect(LI, x0, ym - 0.085, x1, ym + 0.085)
        x = x0 + 0.25
        while x < x1 - 0.25:
            c.square(LICON, x, ym, 0.17)
            c.square(MCON, x, ym, 0.17)
            x += 0.51
        c.rect(MET1, x0, ym - 0.145, x1, ym + 0.145)


def sensing(c, up):
    """Sensing inverters, mirrored about the axis, with their gate pads below."""
    ends = {}
    for side in ("m", "r"):
        point, out = ("mmsp", "mm_b") if side == "m" else ("rmmsp", "rm_b")
        x = X_AXIS - 3.0 - 0.72 if side == "m" else X_AXIS + 3.0
        parts = ["vss", L_SWITCH, out] if side == "m" else [out, L_SWITCH, "vss"]
        n_nodes, (gate,), end = mos(c, x, Y_INV, W_INV_N, parts)
        c.rect(NSDM, x - 0.125, Y_INV - 0.125, end + 0.125, Y_INV + W_INV_N + 0.125)
        p_parts = ["vdd", L_SWITCH, out] if side == "m" else [out, L_SWITCH, "vdd"]
        p_nodes, _, _ = mos(c, x, Y_PFET, W_INV_P, p_parts)
        c.rect(POLY, gate[0], Y_INV + W_INV_N, gate[1], Y_PFET)
        x_vss, x_out = (n_nodes[0], n_nodes[1]) if side == "m" else (n_nodes[1], n_nodes[0])
        x_vdd = p_nodes[0] if side == "m" else p_nodes[1]

        # gate pad below, down to the sensing point's bus
        xg = (gate[0] + gate[1]) / 2
        c.rect(POLY, gate[0], Y_INV - 0.55, gate[1], Y_INV)
        c.licon_poly(xg, Y_INV - 0.55)
        c.mcon(xg, Y_INV - 0.55)
        drop(c, xg, Y_INV - 0.55, Y_BUS_B[point])
        up[point].append(xg)

        # source out and away from the gate pad, then down to vss
        away = -0.46 if side == "m" else 0.46
        c.rect(MET1, min(x_vss, x_vss + away) - 0.145, Y_INV + 0.05, max(x_vss, x_vss + away) + 0.145, Y_INV + 0.5)
        drop(c, x_vss + away, Y_INV + 0.3, Y_BUS_B["vss"])
        up["vss"].append(x_vss + away)

        # output joined up to the pfet, and out on met3 to the edge
        c.rect(MET1, x_out - 0.145, Y_INV + 1.0, x_out + 0.145, Y_PFET + 0.3)
        via_stack(c, x_out, Y_OUT)
        ends[out] = x_out
        # pfet source up to the vdd rail
        c.rect(MET1, x_vdd - 0.145, Y_PFET + 0.2, x_vdd + 0.145, Y_VDD_C)
        c.via1(x_vdd, Y_VDD_C)
    return ends


def cascodes(c, up):
    """The three grounded-gate cascodes about the axis and the pbias pull-up; returns the
    points each source net leaves upwards, and the bias_en pad."""
    rise = {name: [] for name in Y_BUS_C}
    placed = [("m", X_AXIS - 1.8 - 0.72, ["mmsp", L_SWITCH, "csm"]),
              ("b", X_AXIS - 0.36, ["pbias", L_SWITCH, "rc"]),
              ("r", X_AXIS + 1.8, ["csr", L_SWITCH, "rmmsp"])]
    gates = []
    for _, x, parts in placed:
        nodes, (gate,), end = mos(c, x, Y_PFET, W_CASCODE, parts)
        gates.append(gate)
        for net, xn in zip(parts[::2], nodes):
            if net in Y_BUS_C:
                drop(c, xn, Y_PFET + W_CASCODE - 0.3, Y_BUS_C[net])
                rise[net].append(xn)
            else:
                drop(c, xn, Y_PFET + 0.3, Y_BUS_B[net])
                up[net].append(xn)

    # gates to vss through one bar above and a pad between the left and middle cascodes
    top = Y_PFET + W_CASCODE + 0.13
    x_pad = (placed[0][1] + 0.72 + placed[1][1]) / 2
    c.rect(POLY, gates[0][0], top, gates[-1][1], top + 0.3)
    c.licon_poly(x_pad, top + 0.15, upright=True)
    c.mcon(x_pad, top + 0.15)
    drop(c, x_pad, top + 0.15, Y_BUS_B["vss"])
    up["vss"].append(x_pad)

    # pbias pull-up, off while awake
    x = X_AXIS + 4.77
    nodes, (gate,), end = mos(c, x, Y_PFET, W_INV_P, ["pbias", L_SWITCH, "vdd"])
    c.rect(PSDM, X_AXIS - 3.72 - 0.125, Y_PFET - 0.125, end + 0.125, Y_PFET + W_CASCODE + 0.125)
    drop(c, nodes[0], Y_PFET + 0.2, Y_BUS_B["pbias"])
    up["pbias"].append(nodes[0])
    # source out to the right first, clear of the gate pad above
    x_up = nodes[1] + 0.52
    c.rect(MET1, nodes[1] - 0.145, Y_PFET + 0.065, x_up + 0.145, Y_PFET + 0.355)
    c.rect(MET1, x_up - 0.145, Y_PFET + 0.065, x_up + 0.145, Y_VDD_C)
    c.via1(x_up, Y_VDD_C)
    xg = (gate[0] + gate[1]) / 2
    c.rect(POLY, gate[0], Y_PFET + W_INV_P, gate[1], Y_PFET + W_INV_P + 0.5)
    c.licon_poly(xg, Y_PFET + W_INV_P + 0.55)
    c.mcon(xg, Y_PFET + W_INV_P + 0.55)
    via_stack(c, xg, Y_PFET + W_INV_P + 0.55)
    return rise, (xg, Y_PFET + W_INV_P + 0.55), end


def sources(c, rise):
    """Diode and race sources as unit pfets in two rows about the axis, D facing out and
    the gates and sources meeting between the rows."""
    reach = {"C": {n: list(v) for n, v in rise.items()}, "D": {n: [] for n in Y_BUS_D}}
    y_rows = (Y_SRC, Y_SRC + W_SRC + 1.5)
    rail = Y_SRC + W_SRC + 0.75
    dummy_gates, real_gates, x_ends = [], [], []
    for row, y in zip(SRC_ROWS, y_rows):
        start = X_AXIS - len(row) * SRC_PITCH / 2 + 0.135
        flipped = y != Y_SRC
        for k, net in enumerate(row):
            x = start + k * SRC_PITCH
            nodes, (gate,), end = mos(c, x, y, W_SRC, [net, L_SRC, "vdd"])
            xd, xs = nodes
            if net == "dummy":
                # gate, drain and source on vdd
                dummy_gates.append(gate)
                gy = y - 0.55 if not flipped else y + W_SRC + 0.55
                c.rect(POLY, gate[0], min(y, gy), gate[1], max(y + W_SRC, gy))
                c.licon_poly((gate[0] + gate[1]) / 2, gy, upright=True)
                c.mcon((gate[0] + gate[1]) / 2, gy)
                c.rect(MET1, xd - 0.145, gy - 0.145, xs + 0.145, gy + 0.145)
                for xc in (xd, xs):
                    c.rect(MET1, xc - 0.145, min(gy, y + W_SRC / 2), xc + 0.145, max(gy, y + W_SRC / 2))
            else:
                real_gates.append(gate)
                if not flipped:
                    drop(c, xd, y + 0.3, Y_BUS_C[net])
                    reach["C"][net].append(xd)
                else:
                    drop(c, xd, y + W_SRC - 0.3, Y_BUS_D[net])
                    reach["D"][net].append(xd)
            # source to the vdd rail between the rows
            c.rect(MET1, xs - 0.145, min(rail, y + W_SRC / 2), xs + 0.145, max(rail, y + W_SRC / 2))
        x_ends.append((start, start + len(row) * SRC_PITCH - 0.27))
        c.rect(PSDM, start - 0.125, y - 0.125, x_ends[-1][1] + 0.125, y + W_SRC + 0.125)

    # pbias on every real gate through a plate between the rows, clear of the dummies,
    # and a neck out to the left past them
    left = max(g[1] for g in dummy_gates if g[1] < X_AXIS) + 0.21
    right = min(g[0] for g in dummy_gates if g[0] > X_AXIS) - 0.21
    c.rect(POLY, left, Y_SRC + W_SRC + 0.13, right, y_rows[1] - 0.13)
    c.rect(POLY, X_PBIAS - 0.2, rail - 0.2, left + 0.1, rail + 0.2)
    c.licon_poly(X_PBIAS, rail, upright=True)
    c.mcon(X_PBIAS, rail)
    c.via1(X_PBIAS, rail)

    # vdd rail between the rows, n-taps at both ends of each row
    x0 = min(a for a, _ in x_ends)
    x1 = max(b for _, b in x_ends)
    c.rect(MET1, x0 - 0.8, rail - 0.15, x1 + 0.8, rail + 0.15)
    for y in y_rows:
        for xt in (x0 - 0.8, x1 + 0.39):
            n_tap(c, xt, y, xt + 0.41, y + W_SRC)
            c.rect(MET1, xt + 0.06, min(y, rail), xt + 0.35, max(y + W_SRC, rail))
    for xt in (x0 - 0.8, x1 + 0.39):
        c.rect(MET1, xt + 0.06, Y_VDD_C - 0.145, xt + 0.35, Y_SRC + 0.5)
        c.via1(xt + 0.205, Y_VDD_C)
    c.rect(NWELL, x0 - 1.0, Y_PFET - 0.18, x1 + 1.0, y_rows[1] + W_SRC + 0.3)
    return reach, (x0 - 0.8, x1 + 0.8)


def capacitor(c, x0, y0, side):
    """V_RES decoupling: met3 bottom plate on vss, capm top plate up to met4."""
    c.rect(MET3, x0 - 0.14, y0 - 0.14, x0 + side + 0.14, y0 + side + 0.14)
    c.rect(CAPM, x0, y0, x0 + side, y0 + side)
    c.rect(MET4, x0, y0, x0 + side, y0 + side)
    step = 2.0
    y = y0 + 1.0
    while y < y0 + side - 0.9:
        x = x0 + 1.0
        while x < x0 + side - 0.9:
            c.square(VIA3, x, y, 0.2)
            x += step
        y += step


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    c = Cell("mmd_core")
    wires = array(c)
    x_vres, up = pass_row(c)
    outputs = sensing(c, up)
    rise, bias_en, x_right = cascodes(c, up)
    reach, (x_src0, x_src1) = sources(c, rise)

    # buses above the pass row, pbias also up to the plate of the sources
    up["pbias"].append(X_PBIAS)
    c.rect(MET2, X_PBIAS - 0.13, Y_BUS_B["pbias"], X_PBIAS + 0.13, Y_SRC + W_SRC + 0.75)
    c.via2(X_PBIAS, Y_BUS_B["pbias"])
    up["race_rst"].append(X_LEFT)
    for net, xs in up.items():
        bus(c, Y_BUS_B[net], min(xs), max(xs))
    # source nets on both sides of the rows, joined at the right
    x_join = x_src1 + 0.9
    for k, net in enumerate(Y_BUS_C):
        xj = x_join + 0.6 * k
        for buses in (Y_BUS_C, Y_BUS_D):
            reach["C" if buses is Y_BUS_C else "D"][net].append(xj)
            c.via2(xj, buses[net])
        c.rect(MET2, xj - 0.13, Y_BUS_C[net], xj + 0.13, Y_BUS_D[net])
    for level, buses in (("C", Y_BUS_C), ("D", Y_BUS_D)):
        for net, xs in reach[level].items():
            bus(c, buses[net], min(xs), max(xs))

    # vdd: the rail over the cascodes, down the left side to the strap under the array
    c.rect(MET2, X_VDD - 0.15, Y_VDD_C - 0.15, x_src1, Y_VDD_C + 0.15)
    c.rect(MET2, X_VDD - 0.15, -0.91, X_VDD + 0.15, Y_VDD_C + 0.15)
    c.rect(MET2, X_LEFT, -0.91, -0.59, -0.59)
    c.rect(MET1, X_LEFT, -1.6, -0.59, -1.2)

    # decoupling capacitor beside the array, vss from the tap of the third column
    side = 31.5
    x_cap = x_right + 6.0
    capacitor(c, x_cap, 0.3, side)
    tap = 2 * COL_PITCH + PAIR["length"] + 0.27 + 0.205
    via_stack(c, tap, 25.0)
    c.rect(MET3, tap, 24.85, x_cap, 25.15)
    c.rect(MET4, x_vres - 0.3, Y_PAD_VRES - 0.3, x_cap + 2.0, Y_PAD_VRES + 0.3)
    c.rect(MET4, x_cap + 1.0, 0.3 + side - 1.0, x_cap + 2.0, Y_PAD_VRES + 0.3)

    # ports at the edges
    x_edge = x_cap + side + 0.14
    for net, x, y in wires:
        if net == "ref_en":
            c.rect(MET3, x, y - 0.15, 3 * COL_PITCH + 0.2, y + 0.15)
        else:
            c.rect(MET3, X_LEFT, y - 0.15, x, y + 0.15)
            c.label(net, MET3, X_LEFT + 0.2, y)
    ref = [y for net, _, y in wires if net == "ref_en"]
    c.rect(MET3, 3 * COL_PITCH - 0.1, Y_BOTTOM, 3 * COL_PITCH + 0.2, max(ref) + 0.15)
    c.label("ref_en", MET3, 3 * COL_PITCH + 0.05, Y_BOTTOM + 0.2)
    bus(c, Y_BUS_B["race_rst"], X_LEFT, X_LEFT)
    c.label("race_rst", MET3, X_LEFT + 0.2, Y_BUS_B["race_rst"])
    c.rect(MET3, X_LEFT, Y_OUT - 0.15, outputs["mm_b"], Y_OUT + 0.15)
    c.label("mm_b", MET3, X_LEFT + 0.2, Y_OUT)
    c.rect(MET3, outputs["rm_b"], Y_OUT - 0.15, x_edge, Y_OUT + 0.15)
    c.label("rm_b", MET3, x_edge - 0.2, Y_OUT)
    c.rect(MET3, bias_en[0], bias_en[1] - 0.15, x_edge, bias_en[1] + 0.15)
    c.label("bias_en", MET3, x_edge - 0.2, bias_en[1])
    c.label("vres", MET4, x_edge - 1.0, 15.0)
    c.label("vdd", MET2, X_LEFT + 0.2, -0.75)
    c.label("vss", MET1, X_LEFT + 0.2, -1.4)

    lib.add(c.cell)
    lib.write_gds(argv[1])


if __name__ == "__main__":
    main(sys.argv)
